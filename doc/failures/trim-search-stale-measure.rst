Trim search read a stale f0
===========================

On the extracted core at ff_hot the trim search printed the same f0 for codes 7 and 8, and the
worst step came out at 6.5 %. The measurement of code 8 had failed, and ngspice's ``meas`` left the
previous code's value in place.

The search now sets the f0 vector to zero before each measurement, so a failed measurement reads
as zero and the search fails with that code named.

The same f0 came back a second time at the ss_passive_low crossing (ss devices, rppd and MIM at
their low ends), where codes 14 and 15 both read 14.467 MHz and the least step came out at zero.
There the operating point of code 15 at 1.2 V and 27 C did not converge (gmin stepping, source
stepping and the transient operating point all failed), so the AC sweep never ran. The previous
code's plot stayed current, and the search measured it again, zeroed vector and all.

Every code's sweep now starts on a new, empty plot (``setplot new``), so a sweep that does not run
leaves nothing to measure, f0 reads as zero and the search fails with the code named. The trim
procedure's tests run a resonator whose operating point fails at one code, in the full search and
on the bisection's path.

The same hazard reached past the search. At ss_hot (ss, 1.08 V, 105 C, code 14) the operating point
of the cp100f testbench's own sweep failed after gmin stepping, source stepping and the transient
operating point, so that sweep never ran, and the testbench measured the search's last sweep as its
f0: 10.106 MHz, the f0 of code 14 at 1.2 V and 27 C. The testbench failed only on the next figure.
The search now leaves an empty plot current once it has applied the code, so a testbench analysis
that does not run leaves nothing to measure, and its first figure fails.
