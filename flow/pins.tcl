# PIN ROWS
# The inputs and ready face the macro's digital pins on the top edge, and the
# outputs face the drivers on the bottom edge in the drivers' order from left
# to right, low_en first because the low bias lies left of the drivers. Each
# row is spread evenly over the die on the vertical pin layer.
set pin_layer [lindex $::env(ANTSW_PIN_LAYER) 0]
set inputs {clk rst_n tx_en rx_en sleep ready}
set outputs {low_en tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias}

proc place_pin_row {pins edge layer} {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set die [$block getDieArea]
  set grid [$block findTrackGrid [[ord::get_db_tech] findLayer $layer]]
  if {$grid eq "NULL"} {
    error "pins.tcl: no track grid on $layer"
  }
  set tracks [$grid getGridX]
  set y [expr {$edge eq "top" ? [$die yMax] : [$die yMin]}]
  set width [expr {[$die xMax] - [$die xMin]}]
  set count [llength $pins]
  set used {}

  # Each pin takes the track nearest the middle of its own share of the edge.
  foreach pin $pins index [lsearch -all $pins *] {
    set target [expr {[$die xMin] + ($index + 0.5) * $width / $count}]
    set best ""
    foreach track $tracks {
      if {$best eq "" || abs($track - $target) < abs($best - $target)} {
        set best $track
      }
    }
    if {$best in $used} {
      error "pins.tcl: $pin and another pin fall on the track at [expr {double($best) / $dbu}] um"
    }
    lappend used $best
    place_pin -pin_name $pin -layer $layer \
      -location [list [expr {double($best) / $dbu}] [expr {double($y) / $dbu}]] \
      -force_to_die_boundary
  }
}

place_pin_row $inputs top $pin_layer
place_pin_row $outputs bottom $pin_layer
