Common-mode sense gates on node 4
=================================

The first common-mode amplifiers used 4 um long sense pairs for a low offset. On node 4 their
gates added about 90 fF a side, and the gyrator testbench read 278 fF a side and a resonance of
86 MHz at ff_hot on the extracted core, against 175 fF and 100 MHz.

Node 4's amplifier now takes 1 um pairs of the least useful width. The schematic then gives
150 fF a side at tt. The extracted wiring on node 4 still adds about 55 fF, which the layout must
bring down (see ``signoff/pending``).
