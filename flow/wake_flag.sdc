# Wake flag constraints

current_design wake_flag

# gate clock
# cmp is timed as a clock of 25 ns, the period of the 40 MHz interferer, which is the fastest
# signal at the receiver's pins. In use the detector averages over about 0.4 us, so cmp moves far
# more slowly. The clear is checked for recovery and removal against the gate's closing edge.
set gate_period 25.0
create_clock -name cmp -period $gate_period [get_ports cmp]
set_input_transition 0.3 [get_ports cmp]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# clear from the data path
# clr_n is asynchronous to cmp. Its release is timed as arriving 40% of the period after cmp
# rises, so recovery is checked against the gate's closing edge 2.5 ns later.
set_input_delay -clock cmp -max [expr {0.4 * $gate_period}] [get_ports clr_n]
set_input_delay -clock cmp -min 0.0 [get_ports clr_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports clr_n]

# flag to the data path
# The set path from cmp to wake must settle within 60% of the period.
set_output_delay -clock cmp -max [expr {0.4 * $gate_period}] [get_ports wake]
set_output_delay -clock cmp -min 0.0 [get_ports wake]
set_load 0.02 [get_ports wake]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
