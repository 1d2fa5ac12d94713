Drawn gyrator core
==================

The gyrator core (g6, g7, g8, C3 and node 4) is drawn by ``layout/gyrator.tcl`` from the kit's
Magic device generators, with helpers in ``layout/devices.tcl``. Every device size sits in one
table at the top of the script. ``make layout`` writes ``build/layout/gyrator.gds``, runs the
project's own rule measure on it and plots it; ``make plots`` renews ``doc/gyrator.png``.

.. image:: gyrator.png

Floorplan
---------

g6 sits on the left. g7 and g8 are one gm cell placed twice, side by side in one orientation, so
the gain at f0, which holds g8/g7, sees matched cells. Every input pair (g6's two included) is
drawn ABBA with a dummy finger at each end. Each side of C3 is a 2 x 2 array of 28.85 um MIM
cells, and the two arrays sit side by side under the transistors. A substrate tie strip runs under
every row. Each port is labelled on Metal5 in the top cell.

Node 4
------

Node 4's capacitance sets the resonance with the gyrator's inductance, so n4p and n4n take the
tracks next to the devices, a wider pitch, one Via1 a contact column, and buses on g7's and g8's
input tracks. In the kit's extraction most of a line's capacitance is fringe to the substrate and
the N-wells, so the length of node 4's metal matters and its spacing hardly does. In the gyrator
testbench at tt, the extracted core's node 4 carries 127.0 fF a side against the schematic's
102.3 fF, so wiring and drawn junctions add about 25 fF (gyrator sign-off run of commit a81d2a8
and a schematic run of the same core).

Kit rules measured by the project
---------------------------------

``layout/rules.py`` (KLayout's Python) reads a GDS and its top cell and prints the largest
distance from any point of an N+ area outside an N-well to a substrate tie (LU.b, at most 20 um),
and the least spacing beside wide lines for each tier of the wide-metal rule. Layer numbers and
rule values are read from the kit's own rule files at run time. It exits 1 on a violation and 2
when it cannot run. It stands beside the kit's KLayout deck in the sign-off and does not call it.
The kit deck's wide-metal checks are shielded by the wide line they are derived from and report
nothing on the planted cases of ``tests/rules.test``, so this script is the only measure of that
rule here.

Traps met
---------

* Magic's generators take ``w`` per finger in um, and a value written as ``2u`` is read as 2e-6 um.
* Magic's ``cap_cmim`` generator limits a side to 30 um, so C3 is an array. Magic's own DRC reports
  MIM.e at the generator's tabs, and the kit's KLayout deck passes the same cell.
* Magic exits 0 after a script error, so ``make layout`` removes ``build/layout`` first and fails
  when no GDS appears.
