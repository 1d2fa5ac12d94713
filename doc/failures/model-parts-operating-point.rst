Model parts testbench fell back to a transient operating point
==============================================================

The first cut of the model's parts testbench (unit cells, common-mode amplifiers, three copies of
the gyrator core and the capacitors at the trimmed code) had no node sets. The operating point
failed, ngspice fell back to a transient one with the 1 F probe capacitors in the circuit, and the
run took 4 minutes 24 s at tt with every admittance read as noise.

The testbench now sets every cell output to the core's common mode and every load gate and
integrator to its running level, and it runs one AC analysis without a separate operating point.
The operating point then converges by source stepping and the run takes 37 s.
