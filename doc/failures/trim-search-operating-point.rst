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

Code 15 at the ss_passive_low crossing
--------------------------------------

At the ss_passive_low crossing (ss devices, rppd and MIM at their low ends) the operating point of
code 15 at 1.2 V and 27 C still failed, after gmin stepping, source stepping and the transient
operating point, so that crossing's trim run failed with the code named. To find out whether code
15 has no operating point there or only fails to converge, three starting points were tried on
that corner's trim deck (schematic, commit a6260cf):

==========================================================  =================================
Starting point for code 15                                  Result
==========================================================  =================================
every node at code 14's operating point (.nodeset)          converges at once, f0 14.93 MHz
the two bias cores' foot and mirror drain nodes only        fails after 95 s, as before
the two bias cores' twelve internal nodes                   converges at once, f0 14.93 MHz
==========================================================  =================================

Code 15 has an operating point there, 3.2 % above code 14's 14.47 MHz, so the failure was only the
starting point. The biquad, post-amplifier and detector nodes alone, at code 14's values, also
converge, so more than one part of the circuit can lead Newton astray from the zero start.

The core testbenches' include now sets the twelve internal nodes of both bias cores, at values
near the ss operating point with the mirror gates following the supply. With it the trim
testbench completes at every crossing. At ss_passive_low it picks code 4 (9.73 MHz, drift
-2.4 %, Qp 2.02), with a least step of 3.21 % and a largest step of 3.96 %, and the other three
crossings give the figures they gave before (trim testbench through ``signoff sim`` with
``benches/crossings.toml``, schematic, the include of commit ef2186d).

Mismatch sample 8 at ss_cold
----------------------------

After the untrimmed bias twin grew, the sign-off run of commit 243f888 lost one mismatch sample:
at ss_cold, sample 8's trim search in wake_tone and wake_2m5 found no operating point at code 14,
and the wake rows at the ends reported no value for it. The wake testbenches' include now sets
the twelve internal nodes of both bias cores too, at their typical values. Run again from the
sign-off's own decks with that include, sample 8 picks code 14 and gives a delay of 0.69 us
(wake_tone) and a flag of 4e-9 with the 2.5 MHz interferer (wake_2m5), and wake_tone at tt gives
exactly the figures of the sign-off run.

Gmin stepping at the trim point
-------------------------------

At 1.2 V and 27 C on tt and ff, Newton's direct iteration and then dynamic and true gmin stepping
failed on every code of the trim testbench's search, and source stepping found the operating
point, about 13 s a code at tt. Every configuration now skips gmin stepping (``gminsteps=0`` in
its spice options), which gives the same operating point in about 3 s. Two codes still have no
operating point by stepping, with or without gmin stepping, and ngspice falls back to a transient
run: code 7 on ff (trim testbench at ff_hot), and code 7 of the whole receiver on ss (idd at
ss_hot). Both lie far from their bracket (f0 about 12 MHz and 7.7 MHz), so the picks do not rest
on them, but the fallback cannot be seen from the search's log, because ngspice's notes and the
search's lines reach the log out of order. A start that converges at those codes is still open.

Points that only gmin stepping solves
-------------------------------------

With the redesigned core and the two-stage post-amplifier, three operating points failed under
source stepping and ngspice's transient fallback ('timestep too small' at the trimmed core's top
node or at vcore): code 5 of mismatch sample 1 and codes 3 and 4 of sample 8 at ss with
low-resistance passives (crossing rows), samples 4 and 8 at ss_cold (wake_tone and wake_2m5; 8 had
left wake_assert_mc_ends and quiet_2m5_mc_ends without a value), and the trim testbench's corner
at tt, -40 C, 1.32 V after the search. Each solves with gmin stepping. Turning gmin stepping on
everywhere costs 2.4 to 5.4 s on every operating point that Newton alone does not solve, so only
a failed point is retried: the search and the sweeps run a point whose phase or f0 reads zero
once more with ``gminsteps=10``, and the trim deck's ``@operating-point`` marker solves the
corner before its analyses the same way. A point with no DC solution still stops the run.
