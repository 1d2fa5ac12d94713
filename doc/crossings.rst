Crossings of the operating ranges
=================================

The sign-off runs four corners (tt, ss_cold, ss_hot, ff_hot) and f0 and Qp at the four supply and
temperature ends of each process. ``make crossings`` runs what the sign-off leaves out, once,
outside CI: the block testbenches with the passives against the transistors and at fast and cold,
the whole receiver (wake_tone and wake_2m5) at the hot, low-supply and the cold, high-supply end
of each process and at the passive crossings, and wake_tone with eight mismatch samples at
ss_passive_low_hot. The corners and that crossing's rows are defined in
``benches/crossings.toml``.

==================  =======  ======  ======  ==============  ==================================
Crossing            Process  Supply  Temp.   rppd and MIM    Testbenches
==================  =======  ======  ======  ==============  ==================================
ss_passive_low      ss       1.08 V  -40 C   bcs             blocks
ss_passive_low_hot  ss       1.08 V  105 C   bcs             blocks, wake_tone, wake_2m5,
                                                             wake_tone under mismatch
ff_passive_high     ff       1.32 V  105 C   wcs             blocks, wake_tone, wake_2m5
ff_cold_high        ff       1.32 V  -40 C   bcs             blocks, wake_tone, wake_2m5
tt_hot_low          tt       1.08 V  105 C   typical         wake_tone, wake_2m5
tt_cold_high        tt       1.32 V  -40 C   typical         wake_tone, wake_2m5
ss_hot_low          ss       1.08 V  105 C   wcs             wake_tone, wake_2m5
ss_cold_high        ss       1.32 V  -40 C   wcs             wake_tone, wake_2m5
ff_hot_low          ff       1.08 V  105 C   bcs             wake_tone, wake_2m5
==================  =======  ======  ======  ==============  ==================================

The figures of the sections Blocks, Whole receiver and Misses come from ``make crossings`` on
commit 3036e2c, with the gyrator core extracted from its drawn layout and every other block as
schematic, as in the sign-off.

Blocks
------

==========================================  ==============  ===============  ============
Figure                                      ss_passive_low  ff_passive_high  ff_cold_high
==========================================  ==============  ===============  ============
trim: f0 after trim (MHz)                   **no value**    9.51             **10.61**
trim: code                                                  12               3
trim: Qp                                                    **1.66**         2.05
trim: drift from trim point (%)                             **-3.7**         **+4.5**
trim: gain at f0                                            0.89             1.09
trim: worst node common mode (mV)                           -6.9             2.6
steps: largest and least step (%)           3.95, 2.91      3.79, 3.68       3.81, 3.54
cmfb: least phase margin (deg)              **no value**    62.7             47.7
gmcell: A0                                  105             **42**           125
bias_trim: low and high ratio               0.72, 1.33      0.74, 1.30       0.74, 1.32
postamp: gain at 10 MHz (dB)                25.2            26.7             27.8
comparator: hysteresis (mV)                 3.8 to 6.0      6.6 to 9.3       5.6 to 7.4
threshold: upper and lower trip (mV)        13.5, 12.0      13.4, 11.8       12.4, 11.1
threshold: lower trip over interferer (dB)  8.8             5.2              8.1
==========================================  ==============  ===============  ============

Whole receiver
--------------

==============================  ===========  ============  ==========  ============  ==========  ============
Figure                          tt_hot_low   tt_cold_high  ss_hot_low  ss_cold_high  ff_hot_low  ff_cold_high
==============================  ===========  ============  ==========  ============  ==========  ============
code                            8            8             14          14            3           3
wake delay, 25 mV tone (us)     1.20         0.58          **4**       0.73          0.64        0.49
detector over replica (mV)      18.7         49.5          **-12.4**   40.8          17.0        51.2
flag back after a clear         0.999        0.999         **2e-7**    0.999         0.999       0.999
flag after the tone and clear   2e-6         2e-8          2e-7        5e-9          9e-6        7e-8
flag with 2.5 MHz               2e-6         2e-8          **1.0**     5e-9          9e-6        7e-8
replica over detector (mV)      21.0         41.2          **-15.0**   39.5          20.5        40.3
==============================  ===========  ============  ==========  ============  ==========  ============

A figure in bold misses the limit that applies at the sign-off corners. A delay of 4 us is the
tone's whole length: the flag did not rise. At the two cold, high-supply ends wake_2m5 took 434 s
(tt) and 792 s (ff) under ngspice's own step control, against 60 to 90 s elsewhere, because the
step there falls well under 2 ns.

Misses
------

ss_hot_low is the sign-off's ss_hot corner, where the core collapses, and its figures equal the
sign-off's. At tt_hot_low the receiver still wakes, but its delay doubles to 1.20 us and the
detector sits only 18.7 mV over the replica, because f0 has drifted to 8.83 MHz and Qp to 1.60.
The trimmed f0 at ff_cold_high and its drift repeat what the sign-off's twelve points show.

At ss_passive_low the trim and cmfb testbenches give no value. After the search, whose operating
points at 1.2 V and 27 C converge, the core's operating point at -40 C and 1.08 V is found neither
by source stepping nor by ngspice's transient fallback, which stops on a time step at the trimmed
bias core's top node (xbias.f0). The same testbenches ran there on commit ab90660, before the
search on the phase, the one set of nodesets and the skipped gmin stepping. The earlier nodeset
values and ngspice's full stepping sequence, each tried alone, did not bring it back. It is the same
failure as the whole receiver's operating point at ss_cold (``doc/failures/wake-start-ss-cold.rst``)
and stands in ``signoff/pending``.

The gm cell's A0 is 42 at ff_passive_high, under the 50 that the porting note assumes, and Qp
falls to 1.66 there (``doc/failures/gmcell-a0-fast-hot.rst``).

Redesigned core
---------------

The tables above come from the first cut of the core. On the redesigned core only the two
testbenches that gave no value at ss_passive_low were run again (``signoff sim
benches/crossings.toml trim cmfb --corner ss_passive_low`` on commit a30cb13, with the gyrator
core extracted from its drawn layout and every other block as schematic). Both now give values:

==========================================  ==============
Figure                                      ss_passive_low
==========================================  ==============
trim: f0 after trim (MHz)                   9.72
trim: code                                  4
trim: Qp                                    1.99
trim: drift from trim point (%)             -1.99
trim: gain at f0                            1.04
trim: worst node common mode (mV)           2.3
cmfb: least phase margin (deg)              47.3
==========================================  ==============

The other crossings were not run again on the redesigned core.

Post-amplifier at the passive crossings
---------------------------------------

At ss with rppd and MIM at their low end, 105 C and 1.08 V (ss_passive_low_hot) the untrimmed
core's current is highest, and the three-stage post-amplifier gave 21.5 dB at 10 MHz. The
crossing rows of ``benches/crossings.toml`` run wake_tone there with eight fixed-seed mismatch
samples, each trimmed by the search in its own run (``signoff sim benches/crossings.toml
wake_tone --corner ss_passive_low_hot``, extracted gyrator core, schematic elsewhere):

==========================================  ======================  ======================
Figure, eight samples                       three stages, 6a21142   two stages, 91cce1f
==========================================  ======================  ======================
wake delay, 25 mV tone (us), at most 2      **1.14 to 2.44**        0.53 to 0.57
detector over replica (mV), at least 10     **0.74 to 3.42**        26.8 to 30.7
margin three sigma under the mean (mV)                              25.0
==========================================  ======================  ======================

On the three-stage post-amplifier samples 6 and 7 woke after 2 us and every sample's margin
was under 10 mV. The two-stage post-amplifier's figures at the four passive crossings, from
``signoff sim benches/crossings.toml threshold postamp`` and ``wake_tone wake_2m5 --samples 0``
on commit 21b2c35:

===================================================  ==============  ==================  ===============  ============
Figure                                               ss_passive_low  ss_passive_low_hot  ff_passive_high  ff_cold_high
===================================================  ==============  ==================  ===============  ============
postamp: gain at 10 MHz (dB)                         25.67           25.41               26.78            25.87
threshold: upper and lower trip (mV)                 13.2, 11.8      12.9, 10.9          13.5, 12.0       16.4, 14.7
threshold: lower trip over interferer (dB)           5.7             4.9                 4.4              7.6
wake_tone: delay (us), detector over replica (mV)                    0.54, 29.4          0.73, 37.3
wake_2m5: replica over detector (mV)                                 19.6                29.2
===================================================  ==============  ==================  ===============  ============

Every figure meets the limit that applies at the sign-off corners. The gain misses 26 dB within
0.5 dB at ss_passive_low_hot and ff_passive_high (``signoff/pending``).

