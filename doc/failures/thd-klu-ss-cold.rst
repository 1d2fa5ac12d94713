thd found no operating point at ss_cold with KLU
================================================

With ``option klu`` before its transient, the thd testbench gave no value at ss_cold (sign-off
run with the KLU change, before commit 3036e2c): "Transient op failed, timestep too small",
trouble at xbias.f0. The core's operating point at ss_cold comes from ngspice's transient
fallback with the default solver too, and that fallback runs to its end with Sparse 1.3 (THD
-54.7 dB, as before), but stops on a time step with KLU.

Cause: numerical, in the fallback's own transient under KLU. Nothing in the circuit changed.

Fix: thd keeps the default solver. The whole-receiver testbenches keep KLU, because their
transient starts from a supply ramp, whose operating point at zero supply needs no fallback.
