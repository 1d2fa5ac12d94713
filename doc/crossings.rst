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

Every figure below comes from the schematic. The core's testbenches (gmcell, bias_trim, trim,
cmfb) ran on commit 85bdec5, the threshold chain's (postamp, detector, comparator, threshold) on
commit 6a60e33, and wake_2m5 on commit 4cea6b5.

Results
-------

===================================  ============  ==========  ==============  ===============
Figure                               ss_cold_high  ff_hot_low  ss_passive_low  ff_passive_high
===================================  ============  ==========  ==============  ===============
trim: f0 after trim (MHz)            **11.25**     **8.60**    9.57            **9.40**
trim: drift from trim point (%)      **+12.0**     **-13.5**   **-5.2**        **-4.7**
trim: code                           15            1           5               11
trim: Qp                             2.03          1.68        2.01            1.69
trim: gain at f0                     1.06          0.90        1.05            0.90
trim: worst node common mode (mV)    2.4           -4.2        2.3             -4.4
cmfb: least phase margin (deg)       **44.7**      86.9        50.5            64.7
gmcell: A0                           138           24          109             47
gmcell: common-mode error (mV)       2.4           -12.1       2.1             0.6
bias_trim: low and high ratio        0.74, 1.30    0.76, 1.19  0.74, 1.30      0.76, 1.26
postamp: gain at 10 MHz (dB)         28.6          23.5        24.1            27.7
postamp: 40 MHz rejection (dB)       12.1          7.3         7.3             11.9
detector: time constant (us)         0.54          0.38        0.37            0.56
comparator: hysteresis (mV)          5.0 to 7.2    2.4 to 7.7  3.7 to 5.9      6.6 to 9.4
threshold: upper trip (mV)           11.4          15.6        15.6            11.9
threshold: lower trip (mV)           10.2          13.5        14.0            10.5
threshold: lower trip over
interferer (dB)                      4.1           9.5         10.1            4.1
===================================  ============  ==========  ==============  ===============

wake_2m5 at ff_hot_low keeps the flag at 9.0e-6 of the supply with the replica 20.7 mV over the
detector, code 1.

Figures in bold miss the limit that applies at the sign-off corners. The threshold chain holds its
trip window at every crossing, because the threshold is a ratio of the supply and the post-amp
gain falls where the supply does.

Misses
------

The trimmed f0 misses at three crossings and the drift from the trim point is far over its
2.8 % budget at all four. The cause is the constant-gm bias core: the trimmed f0 follows the
supply by about 6 % over 1.08 to 1.32 V at tt and falls with temperature (see
``doc/failures/bias-supply-sensitivity.rst``). At the sign-off corners the two effects partly
cancel. The gm cell's A0 falls to 24 at the fast, hot, low-supply crossing, under the 50 the
porting note assumes, and Qp falls to 1.68 there. The common-mode loop of node 2 has 44.7 degrees
at ss_cold_high. Each miss is listed in ``signoff/pending``.
