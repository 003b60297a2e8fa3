# CLOCK
# The radio's 26 MHz reference
set period 38.46
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The flow sources this file again once the tree is built, and then the
# registers see the clock as it arrives through the tree and the clock gate.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# PORT ELECTRICAL
set inputs [get_ports {rst_n tx_en rx_en sleep}]
set outputs [all_outputs]
set lines [get_ports {tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias}]
set pin_outputs [get_ports {low_en ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat [get_ports clk] $inputs]
set_load 0.005 $outputs  ;# first inverter of a gate or bias driver, 1.5 um of gate, and its wire

# ASYNCHRONOUS INPUTS
# tx_en, rx_en and sleep come from the radio with no timing to clk, and rst_n
# clears the synchronisers directly. A 4 ns bound with no hold check only keeps
# their wires short and even, and the synchronisers take care of the rest.
set_max_delay -ignore_clock_latency 4.0 -from $inputs
set_false_path -hold -from $inputs

# OUTPUTS
# The drivers capture nothing, so the six lines only need to settle within
# half a cycle of the gated clock's edge.
set_output_delay -clock clk -max [expr {0.5 * $period}] $lines
set_output_delay -clock clk -min 0.0 $lines

# low_en follows the sleep pin, and ready the pins, the falling-edge
# synchronisers and the gated flops. The radio reads both without clk, so
# they get the inputs' 4 ns bound from every start point and no output delay,
# which a path from a pin could never meet.
set_max_delay 4.0 -to $pin_outputs

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
