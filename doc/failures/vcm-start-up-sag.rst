Reference common mode held low after power-up
=============================================

At ss_cold the whole receiver's wake_tone testbench gave a delay of 3.6 us and a detector 2.8 mV
under its replica (schematic, code 15), while the threshold testbench alone met its trips with
4.6 dB of overdrive. The core's common modes were still swinging by 300 to 450 mV between 3.5
and 7 us, 3 us into the tone.

The 5 pF coupling capacitors of in3 charged from vcm through 100 kOhm. The bias block's
300 kOhm divider cannot supply that charge quickly, so vcm stayed up to 200 mV low for about
2 us. Every common-mode amplifier and the inputs in1 and in2 are referred to vcm, so the core
followed it, and nodes 1 and 2 starved each other's tails in turn.

in3 now takes its bias from a 60 kOhm divider of its own (vcm3), and two pmos switches hold in3
on vcm3 while clr_n is low. From the same supply ramp every node then settles within 2 us of the
supply reaching its value.
