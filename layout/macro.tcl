source [file join [file dirname [info script]] draw.tcl]

# Subcells are read as GDS and written back unchanged, so the kit cells of the
# sequencer and the stacks' resistor markers keep their layers.
gds readonly true
foreach cell {tx_stack rx_stack shunt_stack} {
    gds read $cell.gds
}

# PLACEMENT
# Place a cell so that its lower-left corner lands at x y; returns its bbox in
# um and keeps its orientation and origin for to_macro
proc place_ll {cell orient x y} {
    place $cell $orient 0 0
    set b [box values]
    select cell
    delete
    set ox [expr {$x - [lindex $b 0] / 200.0}]
    set oy [expr {$y - [lindex $b 1] / 200.0}]
    place $cell $orient $ox $oy
    set ::placed($cell) [list $orient $ox $oy]
    return [lmap v [box values] {expr {$v / 200.0}}]
}

# A point of a placed cell in macro um
proc to_macro {cell x y} {
    lassign $::placed($cell) orient ox oy
    switch -- $orient {
        ""  {return [list [expr {$ox + $x}] [expr {$oy + $y}]]}
        90h {return [list [expr {$ox - $y}] [expr {$oy - $x}]]}
        90v {return [list [expr {$ox + $y}] [expr {$oy + $x}]]}
    }
    error "no transform for orientation $orient"
}

# Centre of a port label in its own cell's um
proc label_at {cell name} {
    load $cell
    select top cell
    findlabel $name
    set b [box values]
    load antsw_macro
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}]]
}

# Via of any kind over a rectangle, with both metals around it
proc via {kind lower upper x1 y1 x2 y2} {
    rect $lower [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $upper [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $kind $x1 $y1 $x2 $y2
}

load antsw_macro
select top cell
erase *

# FLOORPLAN
# RF edge at the bottom: TX pin, TX stack, ANT, RX stack, RX pin. The shunt
# lies above the RX stack with its RX end over the RX pin, and the digital
# region (low bias, sequencer, drivers) above the TX stack.
set ring 6.5       ;# two 2 um rings and clearance to the blocks
set gap 12.0       ;# between the TX and RX stack ends: ANT join and the line column
set channel 15.0   ;# between the RX stack and the shunt: their gate, bias and supply lines
set sheet 125.7    ;# length of a blocking capacitor's bottom-plate sheet at a stack end

# Series stacks with the capacitor ends left and right and the resistor column on top
set tx [place_ll tx_stack 90h $ring $ring]
set tx_x0 [lindex $tx 0]; set tx_y0 [lindex $tx 1]; set tx_x1 [lindex $tx 2]; set tx_y1 [lindex $tx 3]
set rx [place_ll rx_stack 90h [expr {$tx_x1 + $gap}] $ring]
set rx_x0 [lindex $rx 0]; set rx_y0 [lindex $rx 1]; set rx_x1 [lindex $rx 2]; set rx_y1 [lindex $rx 3]
set sh [place_ll shunt_stack 90v $rx_x0 [expr {$rx_y1 + $channel}]]
set sh_x0 [lindex $sh 0]; set sh_y0 [lindex $sh 1]; set sh_x1 [lindex $sh 2]; set sh_y1 [lindex $sh 3]

# RF axes: the capacitor sheets are 129.3 um wide about each stack's axis
set tx_axis [expr {$tx_y1 - 64.65}]
set rx_axis [expr {$rx_y0 + 64.65}]
set sh_axis [expr {$sh_y0 + 64.65}]
set width [expr {$rx_x1 + $ring}]
set height [expr {$sh_y1 + $ring}]

# RF STRAPS
# All on metal3, the layer of the bottom-plate sheets. Pin straps are 40 um wide.
set pin_half 20.0

# TX: from the TX stack's outer sheet to the bottom edge
set cx [expr {$tx_x0 + $sheet / 2.0}]
rect m3 [expr {$cx - $pin_half}] 0 [expr {$cx + $pin_half}] [expr {$tx_axis - 63.0}]
portlabel tx metal3 [expr {$cx - $pin_half}] 0 [expr {$cx + $pin_half}] 1.0 1

# ANT: the TX stack's inner sheet and the RX stack's outer sheet, joined where
# they face each other and again by the pin strap below the TX sheet
set low [expr {max($tx_axis, $rx_axis) - 63.0}]
set high [expr {min($tx_axis, $rx_axis) + 63.0}]
rect m3 [expr {$tx_x1 - 5.0}] $low [expr {$rx_x0 + 5.0}] $high
rect m3 [expr {$tx_x1 - $pin_half}] 0 [expr {$rx_x0 + $pin_half}] [expr {$tx_axis - 63.0}]
portlabel ant metal3 [expr {$tx_x1 - $pin_half}] 0 [expr {$rx_x0 + $pin_half}] 1.0 2

# RX: the RX stack's inner sheet to the bottom edge, and up across the channel
# to the shunt's RX sheet
set cx [expr {$rx_x1 - $sheet / 2.0}]
rect m3 [expr {$cx - $pin_half}] 0 [expr {$cx + $pin_half}] [expr {$rx_axis - 63.0}]
portlabel rx metal3 [expr {$cx - $pin_half}] 0 [expr {$cx + $pin_half}] 1.0 3
rect m3 [expr {$rx_x1 - $sheet + 2.0}] [expr {$rx_axis + 63.0}] [expr {$rx_x1 - 2.0}] [expr {$sh_axis - 63.0}]

# Shunt ground: its outer sheet up to the VSS ring
rect m3 [expr {$sh_x0 + 2.0}] [expr {$sh_axis + 63.0}] [expr {$sh_x0 + $sheet - 2.0}] [expr {$height - 0.1}]
for {set x [expr {$sh_x0 + 4.0}]} {$x < $sh_x0 + $sheet - 6.0} {set x [expr {$x + 4.0}]} {
    rect via3 $x [expr {$height - 1.7}] [expr {$x + 2.0}] [expr {$height - 0.3}]
}

# STACK LINES
# Each stack's gate, bias, vdd and vss buses (metal2, along its resistor
# column) are reached by metal3 drops from a metal4 line outside the stack.
proc drop {x line bus} {
    rect m3 [expr {$x - 0.4}] [expr {min($line, $bus) - 0.4}] [expr {$x + 0.4}] [expr {max($line, $bus) + 0.4}]
    via via3 m3 m4 [expr {$x - 0.2}] [expr {$line - 0.2}] [expr {$x + 0.2}] [expr {$line + 0.2}]
    via via2 m2 m3 [expr {$x - 0.2}] [expr {$bus - 0.2}] [expr {$x + 0.2}] [expr {$bus + 0.2}]
}

# Bus centre line of a net in macro y, and the x where its bus begins
proc bus_line {cell net} {
    return [to_macro $cell {*}[label_at $cell $net]]
}

# Channel between the RX stack and the shunt, one metal4 line a net
set nets {rx_gate rx_bias vdd vss sh_gate sh_bias}
foreach net $nets {
    set line($net) [expr {$rx_y1 + 2.5 + 2.0 * [lsearch $nets $net]}]
}
set column [expr {$tx_x1 + 2.0}]
foreach {cell prefix step} {rx_stack rx 1 shunt_stack sh -1} {
    set start [lindex [bus_line $cell gate] 0]
    set k 0
    foreach {bus net} [list gate ${prefix}_gate bias ${prefix}_bias vdd vdd vss vss] {
        set x [expr {$start + $step * (3.0 + 2.5 * $k)}]
        drop $x $line($net) [lindex [bus_line $cell $bus] 1]
        set reach($cell,$net) $x
        incr k
    }
}

set k 0
foreach net {rx_gate rx_bias sh_gate sh_bias} {
    set x [expr {$column + 2.0 * $k}]
    set far [expr {max([lindex [array get reach *,$net] 1], [lindex [array get reach *,$net] end])}]
    rect m4 [expr {$x - 0.5}] [expr {$line($net) - 0.5}] [expr {$far + 0.5}] [expr {$line($net) + 0.5}]
    via via3 m3 m4 [expr {$x - 0.2}] [expr {$line($net) - 0.2}] [expr {$x + 0.2}] [expr {$line($net) + 0.2}]
    set up($net) $x
    incr k
}
foreach {net edge} [list vdd [expr {$width - 4.0}] vss [expr {$width - 1.0}]] {
    set near [expr {min($reach(rx_stack,$net), $reach(shunt_stack,$net))}]
    rect m4 [expr {$near - 0.5}] [expr {$line($net) - 0.5}] [expr {$edge + 0.9}] [expr {$line($net) + 0.5}]
    via via3 m3 m4 [expr {$edge - 0.6}] [expr {$line($net) - 0.3}] [expr {$edge + 0.6}] [expr {$line($net) + 0.3}]
}

# SUPPLY RINGS
# VSS outside, VDD inside. Horizontal sides on metal4 and vertical sides on
# metal3, so the RF and digital pin straps (metal3) pass under the rings.
foreach {net inset} {vss 0.0 vdd 3.0} {
    set x0 $inset; set y0 $inset
    set x1 [expr {$width - $inset}]; set y1 [expr {$height - $inset}]
    rect m4 $x0 $y0 $x1 [expr {$y0 + 2.0}]
    rect m4 $x0 [expr {$y1 - 2.0}] $x1 $y1
    rect m3 $x0 $y0 [expr {$x0 + 2.0}] $y1
    rect m3 [expr {$x1 - 2.0}] $y0 $x1 $y1
    foreach {cx cy} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
        set vx [expr {$cx == $x0 ? $x0 + 0.4 : $x1 - 1.6}]
        set vy [expr {$cy == $y0 ? $y0 + 0.4 : $y1 - 1.6}]
        rect via3 $vx $vy [expr {$vx + 1.2}] [expr {$vy + 1.2}]
    }
}
portlabel vss metal4 [expr {$width / 2.0 - 1.0}] [expr {$height - 2.0}] [expr {$width / 2.0 + 1.0}] $height 4
portlabel vdd metal4 [expr {$width / 2.0 - 1.0}] [expr {$height - 5.0}] [expr {$width / 2.0 + 1.0}] [expr {$height - 3.0}] 5

select top cell
save antsw_macro
puts "MACRO bbox [box values] width $width height $height area [expr {$width * $height}]"
gds write antsw_macro.gds
quit -noprompt
