Logic testbench and a checkout path with capitals
=================================================

A fresh-clone ``.ci/run`` in ``/tmp/ci.VkN4`` lost logic_bench and logic_reset: ngspice
lowercases the netlist, the d_cosim model's ``sim_args`` included, so Icarus was asked for
``/tmp/ci.vkn4/.../wake_flag.vvp``, which does not exist. The planted edge-clocked flag could then
catch nothing. The deck now names the image as ``../wake_flag.vvp`` from the run's folder, and the
testbench stops if the image lies anywhere else.
