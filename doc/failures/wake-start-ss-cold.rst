Wake testbenches find no operating point at ss_cold
===================================================

wake_tone, wake_2m5 and wake_40m start their transient from the operating point at the corner's
supply and temperature. At ss_cold (1.08 V, -40 C, code 14) that operating point does not
converge, and the run stops: source stepping fails, ngspice's transient fallback stops with
"Transient op failed, timestep too small", and the transient does not run (wake_tone, signoff sim
at ss_cold, commit efc11d6, schematic with the extracted gyrator core). tt, ss_hot and ff_hot
converge by source stepping.

Cause
-----

The starting point, not a missing solution. An operating point on that corner's own deck with
every node set by .nodeset to its value after a 1 us supply ramp and 3 us of clear converges in
Newton's first steps, within 3 s. The include's nodesets hold the bias cores at their typical values,
which lie far from ss_cold's (vbc_f 0.85 V against 0.67 V, pg_f 0.61 V under the supply against
0.56 V, cm1 and cm4 0.61 V under the supply against 0.69 V). Each of these failed
at ss_cold:

- the include's nodesets alone, with and without gmin stepping
- the include's nodesets set to ss_cold's values
- ss_cold's values on the receiver's top-level nets, alone or with the bias block, or with the
  biquad and post-amplifier, or with all three
- ss_cold's values on the bias block alone
- ss_cold's values on the detectors, comparator, flag and input network
- tt's values on every node
- 1000 iterations (itl1, itl6) or 200 source steps

Fix
---

None found. The wake testbenches keep their supply ramp and the 3 us clear at every corner, as
wake_idle does, and the start from the operating point was dropped with its start figures and
its fallback check. The speed comes from the 2 ns step limit, the KLU solver and the trim
search's operating points instead (see the testbench speed note). An operating point that
converges at ss_cold needs a start near ss_cold's own state on nodes of more than one block,
which nodesets chosen by corner would give, or a bias core that source stepping can follow.

The same failure at a crossing
------------------------------

At the ss_passive_low crossing (ss, bcs passives, -40 C, 1.08 V) the trim and cmfb testbenches of
the core give no value (``make crossings`` on commit 3036e2c). Their search at 1.2 V and 27 C
converges, but the operating point at the crossing is found neither by source stepping nor by
the transient fallback, which stops on a time step at the trimmed bias core's top node
(xbias.f0), as in the whole receiver at ss_cold. They ran there on commit ab90660. The earlier
nodeset values and ngspice's full stepping sequence, each tried alone, did not bring it back. No
fix yet.
