Tails mirrored across channel lengths
=====================================

After the gm cell tails moved to 8/2 um, the bias block still generated vbn_f on a 4/1 um diode.
The tails then ran about 27 % above the reference current and the mid-scale f0 rose to 11.15 MHz
at typical. A mirror between different lengths does not hold its ratio over process and
temperature, so the vbn_f diode now matches the tails (8/2 um per 13 uA), and vbn_u keeps the
4/1 um unit that the post-amplifier, detectors and comparator use. rmid was then lowered to put the
mid-scale f0 near 10 MHz.
