Drawn gyrator core
==================

The gyrator core (g6, g7, g8, C3 and node 4) is drawn by ``layout/gyrator.tcl`` from the kit's
Magic device generators. ``layout/devices.tcl`` holds the shared helpers: a device from the kit's
generator, its placement, the via stacks from a contact column or gate strap to a track, a tap
strip, a wire and a port label. ``make layout`` writes ``build/layout/gyrator.gds``, runs the
project's own rule measure on it and plots it, and ``make plots`` renews ``doc/gyrator.png``.

.. image:: gyrator.png

The drawn core is 250.6 um by 204.4 um (51,200 um\ :sup:`2`).

Layout script
-------------

The script begins with three tables: the device sizes from the schematics, the Metal5 buses of the
top cell with their heights and the cell spines they join, and the origins of g6, g7 and g8. Each
row of a cell is then one call of ``row`` with its well, the left end and centre line of its
devices, the height of its tap strip and the height of every Metal3 track below and above it.
Devices in a row stand 0.6 um apart. Every contact column drops to its net's track below the row,
or rises to the track above where the net has none below, and every gate rises to its track
above. ``spines`` then runs each track to its net's Metal4 spine at the x given for that net, and
each spine over its tracks and on to its buses.

A device entry names the net of its outer contact columns first (the first, third and further
from the left), so you can read from the row which net gets the inner, shorter columns. When you
change a size, check the row's width and height in the script's progress lines (``layout:   row
...``) against the tracks and spines beside it, because nothing moves on its own.

Floorplan
---------

g6 sits on the left. g7 and g8 are one gm cell placed twice, side by side in one orientation, so
the gain at f0, which holds g8/g7, sees matched cells. Every input pair (g6's two included) is
drawn ABBA with a dummy finger at each end, each device in two halves (three fingers a half in
the gm cell, two in g6). The cascodes below each pair are drawn ABBA in halves too, and in g6
n4p's halves take the ends of the row. The gm cell's tail stands in six parts of eight
fingers over three rows, and g6's two tails in 16-finger halves over four rows. The gm cell's
load bias pair (xpbr1, xpbr2) stands at the left end of the input pair's row. Each side of C3
is a 2 x 2 array of 28.85 um MIM cells, and the two arrays sit side by side under the
transistors. A substrate or N-well tap strip runs under every row. Each port is labelled on
Metal5 in the top cell.

g6 has a load bias half cell for each input pair. The four pair devices (xg6ra1, xg6ra2, xg6rb1,
xg6rb2) stand at the right end of the pair row, and the two tail devices (xg6psa, xg6psb) at the
right ends of the two upper tail rows, each joined to its pair devices by a short spine over
them. Each load row holds one half cell's diode (xg6pda or xg6pdb) and the two loads on its gate,
one on each side of node 4. The two rows are crossed, so n4p and n4n each get one load of each
half cell and the same drains.

Node 4
------

Node 4's capacitance sets the resonance with the gyrator's inductance, so n4p and n4n take the
tracks next to the devices at a 2.5 um pitch, spines 3 um apart, one Via1 a contact column, short
contact columns on g6's drains, and buses on g7's and g8's input tracks. In the kit's extraction
most of a line's capacitance is fringe to the substrate and the N-wells, so the length of node 4's
metal matters and its spacing hardly does. The extracted netlist gives node 4 25.2 fF of
wiring capacitance on n4p and 26.0 fF on n4n, 5.0 fF of it between the two. n4n's spines stand
3 um further from the devices than n4p's, and n4p's cascode halves at the ends of g6's cascode
row make up most of that difference. The gyrator testbench gives the extracted core these figures
(gyrator sign-off run of commit 61b7d4c):

======= ====================== ===============
Corner  Node 4 a side (fF)     Resonance (MHz)
======= ====================== ===============
tt      197.5                  123.9
ss_cold 199.2                  125.9
ss_hot  222.1                  119.0
ff_hot  216.3                  115.5
======= ====================== ===============

Node 4 is over the plan's 175 fF a side, mostly from the gates of g7's and g8's six-unit input
pairs, and the resonance keeps 15 % or more over its 100 MHz.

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
* At L of 0.4 um and less, a Metal2 stripe rising from a contact column comes 0.19 um from a gate
  stripe over the neighbouring gate (M2.b asks 0.21 um). A device with a rising column therefore
  lifts its gate over its first column that drops.
* Magic exits 0 after a script error, so ``make layout`` removes ``build/layout`` first and fails
  when no GDS appears.
