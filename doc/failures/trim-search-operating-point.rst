Trim search without an operating point
======================================

In the whole receiver, every operating point of the trim search fell back to gmin and source
stepping (about 4 s each), and on one mismatch sample at typical the source stepping failed at
code 5, so the search lost that code and the testbench failed. Newton's first steps drove the top
of the bias block's tap string to NaN inside the rppd model, and the start-up latch, the
comparator and the flag latch give the DC problem more than one solution.

The testbench includes set the bias block's running state with .nodeset, and ngspice runs with
rshunt=1e12, which puts 1 TOhm on every node (1 pA at 1 V). Source stepping then completes on every
code, corner and sample of the sign-off run. Each operating point still takes a few seconds, so a
trim search costs about a minute of every testbench that uses it.
