# GATED CLOCK
# TritonCTS puts a root and two leaf buffers on every net it is given, even
# on 14 sinks within 50 um. The clock gate drives them itself within its slew
# and capacitance limits, so those buffers are taken out again.
set tree_buffers {}
set clock_nets [list [get_nets gated_clk]]
while {[llength $clock_nets]} {
  set net [lindex $clock_nets 0]
  set clock_nets [lrange $clock_nets 1 end]
  foreach pin [get_pins -of_objects $net -filter "direction == input"] {
    set inst [[sta::sta_to_db_pin $pin] getInst]
    if {[string match sky130_fd_sc_hd__clkbuf_* [[$inst getMaster] getName]]} {
      lappend tree_buffers [$inst getName]
      lappend clock_nets [get_nets -of_objects [get_pins [$inst getName]/X]]
    }
  }
}
# remove_buffers with no instance found takes out every buffer of the design.
if {[llength $tree_buffers]} {
  remove_buffers {*}$tree_buffers
}

# FREE-RUNNING CLOCK
# Every femtofarad here is charged at 26 MHz in every mode, so the six
# falling-edge flops and the clock gate share one clkbuf_1 at their centre.
set sinks [get_pins -of_objects [get_nets clk] -filter "direction == input"]
if {[llength $sinks] != 7} {
  error "post_cts: the free clock has [llength $sinks] sinks, not the six synchroniser flops and the clock gate"
}
set x 0
set y 0
foreach pin $sinks {
  set box [[[sta::sta_to_db_pin $pin] getInst] getBBox]
  set x [expr {$x + ([$box xMin] + [$box xMax]) / 2.0}]
  set y [expr {$y + ([$box yMin] + [$box yMax]) / 2.0}]
}
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
set centre [list [expr {$x / 7 / $dbu}] [expr {$y / 7 / $dbu}]]
insert_buffer -net clk -buffer_cell sky130_fd_sc_hd__clkbuf_1 -location $centre \
  -buffer_name clkbuf_free -net_name clk_free

# insert_buffer numbers the names it is given, so both are named again here.
set free_net [[sta::sta_to_db_pin [lindex $sinks 0]] getNet]
$free_net rename clk_free
[[$free_net getFirstOutput] getInst] rename clkbuf_free

# TIMING REPAIR WITH THE TREE
set ::clock_tree_built 1
source $::env(ANTSW_SDC)
source [file join [file dirname [info script]] padding.tcl]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
