Crossings of the operating ranges
=================================

The sign-off corners pair slow with cold and low supply, and fast with hot and high supply. The
specification's ranges also allow the crossings below, which ``make crossings`` runs once, outside
CI, with every block testbench and the trim and common-mode testbenches of the core. wake_2m5 runs
at the fast, hot, low-supply crossing, where the 2.5 MHz interferer comes closest to the lower
trip. The corners are defined in ``benches/crossings.toml``.

==================  =======  ======  ======  ==============
Crossing            Process  Supply  Temp.   rppd and MIM
==================  =======  ======  ======  ==============
ss_cold_high        ss       1.32 V  -40 C   wcs
ff_hot_low          ff       1.08 V  105 C   bcs
ss_passive_low      ss       1.08 V  -40 C   bcs
ff_passive_high     ff       1.32 V  105 C   wcs
==================  =======  ======  ======  ==============

Every figure below comes from the schematic. The block testbenches of the core (gmcell, trim and
cmfb) ran in ``make crossings`` on commit ab90660, with node 4's smaller devices and node 2's
slower common-mode amplifier. The post-amplifier, detector, comparator, bias_trim and threshold
testbenches and wake_2m5 ran again on commit 243f888, after the untrimmed bias twin grew, with
``signoff sim benches/crossings.toml``. The twin feeds none of the core's testbenches.

Results
-------

===================================  ============  ==========  ==============  ===============
Figure                               ss_cold_high  ff_hot_low  ss_passive_low  ff_passive_high
===================================  ============  ==========  ==============  ===============
trim: f0 after trim (MHz)            **10.57**     **9.35**    9.73            9.52
trim: drift from trim point (%)      **+4.4**      **-8.0**    -2.4            **-3.7**
trim: code                           14            3           4               12
trim: Qp                             2.04          **1.63**    2.02            **1.66**
trim: gain at f0                     1.06          0.88        1.05            0.88
trim: least step (%)                 3.74          3.53        2.90            3.68
trim: worst node common mode (mV)    2.8           -10.1       2.9             -6.9
cmfb: least phase margin (deg)       49.1          72.5        52.7            63.7
gmcell: A0                           141           22          105             42
gmcell: common-mode error (mV)       2.4           -14.8       2.0             1.0
bias_trim: low and high ratio        0.73, 1.32    0.74, 1.27  0.72, 1.33      0.74, 1.30
postamp: gain at 10 MHz (dB)         27.5          23.8        25.2            26.7
postamp: 40 MHz rejection (dB)       12.2          7.3         7.3             12.0
comparator: hysteresis (mV)          5.0 to 7.1    2.2 to 7.7  3.8 to 6.0      6.6 to 9.3
threshold: upper trip (mV)           13.1          15.1        13.5            13.4
threshold: lower trip (mV)           11.8          13.1        12.0            11.8
threshold: lower trip over
interferer (dB)                      5.3           9.2         8.8             5.2
===================================  ============  ==========  ==============  ===============

wake_2m5 at ff_hot_low keeps the flag at 8.8e-6 of the supply with the replica 20.8 mV over the
detector, code 3.

Figures in bold miss the limit that applies at the sign-off corners. The threshold chain holds its
trip window at every crossing. The cmfb testbench printed 428 degrees for node 4's loop at
ss_passive_low, a phase that was not wrapped; the least margin there is node 1's.

Misses
------

The trimmed f0 misses at two crossings, by 0.07 MHz at ss_cold_high and 0.15 MHz at ff_hot_low,
and the drift from the trim point is over its 2.8 % budget at three. The bias core no longer moves
with the supply (doc/failures/bias-supply-sensitivity.rst, attempt 3). What remains is the gm
cells' own supply and temperature terms, which partly cancel at the sign-off corners, where the
cold corner has the low supply, and add at the crossings. Qp falls to 1.63 at ff_hot_low and 1.66
at ff_passive_high, because the gm cell's A0 falls to 22 and 42 there, under the 50 the porting
note assumes (doc/failures/gmcell-a0-fast-hot.rst).

Node 2's common-mode loop had 44.0 degrees at ss_cold_high in the run of commit 52a6254. Its
amplifier now has narrower sense pairs and a larger integrating capacitor, and the loop has 49.1
degrees there (doc/failures/cmfb-margin-nodes-1-2.rst).

At ss_passive_low the trim testbench first read the same f0, 14.467 MHz, at codes 14 and 15 at
1.2 V and 27 C, so its least step came out at zero. The operating point of code 15 had not
converged there, and the search measured code 14's plot again. The search now fails with the code
named in such a case (doc/failures/trim-search-stale-measure.rst), and the testbenches of the core
start from the bias cores' running state, with which code 15 converges there
(doc/failures/trim-search-operating-point.rst).

The earlier run of these crossings, on the bias core without its cascode, gave f0 of 11.25 MHz at
ss_cold_high, 8.60 MHz at ff_hot_low and 9.40 MHz at ff_passive_high (drift +12.0, -13.5, -5.2
and -4.7 %), and 44.7 degrees at ss_cold_high.
