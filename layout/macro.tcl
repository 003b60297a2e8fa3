source [file join [file dirname [info script]] draw.tcl]

# Subcells are read as GDS and written back unchanged, so the kit cells of the
# sequencer and the stacks' resistor markers keep their layers.
gds readonly true
foreach cell {tx_stack rx_stack shunt_stack driver lowbias line_filters} {
    gds read $cell.gds
}
gds read $env(SEQUENCER_GDS)

# PLACEMENT
# Place a cell so that its lower-left corner lands at x y; returns its bbox in
# um and keeps its orientation and origin for to_macro
proc place_ll {cell orient x y} {
    load $cell
    select top cell
    set b [lmap v [box values] {expr {$v / 200.0}}]
    load antsw_macro
    set ::placed($cell) [list $orient 0 0]
    set xs {}; set ys {}
    foreach {cx cy} [list [lindex $b 0] [lindex $b 1] [lindex $b 2] [lindex $b 3] [lindex $b 0] [lindex $b 3] [lindex $b 2] [lindex $b 1]] {
        lassign [to_macro $cell $cx $cy] tx ty
        lappend xs $tx; lappend ys $ty
    }
    set ox [expr {$x - [tcl::mathfunc::min {*}$xs]}]
    set oy [expr {$y - [tcl::mathfunc::min {*}$ys]}]
    place $cell $orient $ox $oy
    set ::placed($cell) [list $orient $ox $oy]
    return [list $x $y [expr {$x + [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}] \
        [expr {$y + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]]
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

# Metal3 from a point down or up to a metal4 line, with via3 there
proc drop_to {x y line} {
    rect m3 [expr {$x - 0.4}] [expr {min($line, $y) - 0.4}] [expr {$x + 0.4}] [expr {max($line, $y) + 0.4}]
    via via3 m3 m4 [expr {$x - 0.2}] [expr {$line - 0.2}] [expr {$x + 0.2}] [expr {$line + 0.2}]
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

# DIGITAL REGION
# A strip of metal4 lines, one a net, runs above the TX stack: the drivers'
# outputs go left to the TX stack's drops and right to the line column.
set strip_nets {vss vdd low tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias}
foreach net $strip_nets {
    set strip($net) [expr {$tx_y1 + 2.5 + 2.0 * [lsearch $strip_nets $net]}]
}
set strip_top [expr {$strip(sh_bias) + 0.5}]

set start [lindex [bus_line tx_stack gate] 0]
set k 0
foreach {bus net} {gate tx_gate bias tx_bias vdd vdd vss vss} {
    set x [expr {$start + 3.0 + 2.5 * $k}]
    drop $x $strip($net) [lindex [bus_line tx_stack $bus] 1]
    set reach($net) $x
    incr k
}

foreach net {rx_gate rx_bias sh_gate sh_bias} {
    set x $up($net)
    rect m3 [expr {$x - 0.4}] [expr {$line($net) - 0.4}] [expr {$x + 0.4}] [expr {$strip($net) + 0.4}]
    via via3 m3 m4 [expr {$x - 0.2}] [expr {$strip($net) - 0.2}] [expr {$x + 0.2}] [expr {$strip($net) + 0.2}]
    set reach($net) $x
}

# DRIVERS
# One row, 4 um apart, in the sequencer's output order. Pads outside each
# cell take its in, out and low pins (met2) up to metal3. The outputs of the
# lines with a filter go to the filter instead of their strip line: up to a
# metal4 track of their own in the row, ordered so that the tracks and the
# risers to the filter never cross.
array set filtered {rx_bias {rxb 2.0} tx_gate {txg 3.2} rx_gate {rxg 5.8} sh_gate {shg 7.2}}
set driver_w 11.59
set pitch [expr {$driver_w + 4.0}]
set drivers {tx_gate tx_bias rx_gate rx_bias sh_gate sh_bias}
set row_x0 [expr {$tx_x1 - 3.0 - 6 * $pitch}]
set row_y0 [expr {$strip_top + 3.0}]
set k 0
foreach net $drivers {
    set x [expr {$row_x0 + $k * $pitch}]
    set y $row_y0
    place_ll driver "" $x $y

    set input($net) [list [expr {$x - 0.7}] [expr {$y + 4.45}]]
    rect m2 [expr {$x - 1.0}] [expr {$y + 4.3}] [expr {$x + 0.3}] [expr {$y + 4.6}]
    via via2 m2 m3 [expr {$x - 0.9}] [expr {$y + 4.25}] [expr {$x - 0.5}] [expr {$y + 4.65}]

    set xo [expr {$x + $driver_w + 0.6}]
    rect m2 [expr {$xo - 0.9}] [expr {$y + 4.3}] $xo [expr {$y + 4.6}]
    via via2 m2 m3 [expr {$xo - 0.2}] [expr {$y + 4.25}] [expr {$xo + 0.2}] [expr {$y + 4.65}]
    set output($net) $xo
    if {![info exists filtered($net)]} {
        drop_to $xo [expr {$y + 4.45}] $strip($net)
        set reach($net,driver) $xo
    }

    set low_net [expr {$net eq "tx_bias" || $net eq "sh_bias" ? "low" : "vss"}]
    set xl [expr {$x + $driver_w + 1.9}]
    rect m2 [expr {$x + $driver_w - 0.3}] [expr {$y + 1.0}] $xl [expr {$y + 1.3}]
    via via2 m2 m3 [expr {$xl - 0.2}] [expr {$y + 0.95}] [expr {$xl + 0.2}] [expr {$y + 1.35}]
    drop_to $xl [expr {$y + 1.15}] $strip($low_net)
    lappend reach($low_net,driver) $xl
    incr k
}
set row_x1 [expr {$row_x0 + 6 * $pitch - 4.0}]

# SEQUENCER
# Above the driver row. Its outputs (met2, bottom edge) come down to one
# metal3 track each and across to their driver's input; its inputs (met2, top
# edge) run up to the macro's top edge as pins. The flow draws its pins on the
# pin purpose only, which Magic does not take as metal, so each wire runs on
# through the pin into the flow's own wire behind it.
# Its left edge is chosen near the row's centre so that no output pin lines up
# with a driver input, whose wires run on the same metal2 tracks.
load antsw_seq
select top cell
set seq_box [lmap v [box values] {expr {$v / 200.0}}]
load antsw_macro
foreach net [concat low_en $drivers] {
    lappend offsets [expr {[lindex [label_at antsw_seq $net] 0] - [lindex $seq_box 0]}]
}
set centre [expr {($row_x0 + $row_x0 + 6 * $pitch - 4.0 - [lindex $seq_box 2] + [lindex $seq_box 0]) / 2.0}]
set best -1
for {set step -80} {$step <= 80} {incr step} {
    set x [expr {$centre + 0.1 * $step}]
    set nearest 1e9
    foreach offset $offsets {
        foreach net $drivers {
            set nearest [expr {min($nearest, abs($x + $offset - [lindex $input($net) 0]))}]
        }
    }
    if {$nearest > $best + 1e-6} {set best $nearest; set seq_x0 $x}
}
set seq_y0 [expr {$row_y0 + 9.2 + 9.0}]
lassign [place_ll antsw_seq "" $seq_x0 $seq_y0] - - seq_x1 seq_y1
set k 0
foreach net $drivers {
    lassign [to_macro antsw_seq {*}[label_at antsw_seq $net]] xp
    lassign $input($net) xi yi
    set track [expr {$row_y0 + 9.2 + 1.5 + 1.0 * $k}]
    rect m2 [expr {$xp - 0.15}] [expr {$track - 0.2}] [expr {$xp + 0.15}] $seq_y0
    rect m2 [expr {$xp - 0.07}] $seq_y0 [expr {$xp + 0.07}] [expr {$seq_y0 + 0.6}]
    rect m2 [expr {$xi - 0.15}] [expr {$yi - 0.15}] [expr {$xi + 0.15}] [expr {$track + 0.2}]
    rect m3 [expr {min($xp, $xi) - 0.2}] [expr {$track - 0.2}] [expr {max($xp, $xi) + 0.2}] [expr {$track + 0.2}]
    foreach x [list $xp $xi] {
        rect via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
        rect m2 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]
    }
    incr k
}
set index 6
foreach net {clk rst_n tx_en rx_en sleep ready} {
    lassign [to_macro antsw_seq {*}[label_at antsw_seq $net]] xp
    rect m2 [expr {$xp - 0.07}] [expr {$seq_y1 - 0.6}] [expr {$xp + 0.07}] $seq_y1
    rect m2 [expr {$xp - 0.15}] $seq_y1 [expr {$xp + 0.15}] $height
    portlabel $net metal2 [expr {$xp - 0.15}] [expr {$height - 0.5}] [expr {$xp + 0.15}] $height $index
    incr index
}

# rails joined across the row, and down to the strip at its left end
rect m1 $row_x0 $row_y0 $row_x1 [expr {$row_y0 + 0.75}]
rect m1 $row_x0 [expr {$row_y0 + 8.45}] $row_x1 [expr {$row_y0 + 9.2}]
foreach {net yr dx} [list vss [expr {$row_y0 + 0.375}] 2.0 vdd [expr {$row_y0 + 8.825}] 4.0] {
    set x [expr {$row_x0 - $dx}]
    rect m1 [expr {$x - 0.3}] [expr {$yr - 0.375}] $row_x0 [expr {$yr + 0.375}]
    via via1 m1 m2 [expr {$x - 0.2}] [expr {$yr - 0.2}] [expr {$x + 0.2}] [expr {$yr + 0.2}]
    via via2 m2 m3 [expr {$x - 0.2}] [expr {$yr - 0.2}] [expr {$x + 0.2}] [expr {$yr + 0.2}]
    drop_to $x $yr $strip($net)
    lappend reach($net,driver) $x
}

# Sequencer supply straps (met5) out to the right of its die and down to the row's rails
foreach {net label dx rail} [list vdd VDD 3.1 [expr {$row_y0 + 8.825}] vss VSS 4.4 [expr {$row_y0 + 0.375}]] {
    set x [expr {$row_x1 + $dx}]
    set ys [lindex [to_macro antsw_seq {*}[label_at antsw_seq $label]] 1]
    rect m5 [expr {$seq_x1 - 6.0}] [expr {$ys - 0.8}] [expr {$x + 0.8}] [expr {$ys + 0.8}]
    via via4 m4 m5 [expr {$x - 0.6}] [expr {$ys - 0.6}] [expr {$x + 0.6}] [expr {$ys + 0.6}]
    via via3 m3 m4 [expr {$x - 0.3}] [expr {$ys - 0.3}] [expr {$x + 0.3}] [expr {$ys + 0.3}]
    rect m3 [expr {$x - 0.4}] [expr {$rail - 0.4}] [expr {$x + 0.4}] [expr {$ys + 0.4}]
    via via2 m2 m3 [expr {$x - 0.2}] [expr {$rail - 0.2}] [expr {$x + 0.2}] [expr {$rail + 0.2}]
    via via1 m1 m2 [expr {$x - 0.2}] [expr {$rail - 0.2}] [expr {$x + 0.2}] [expr {$rail + 0.2}]
    rect m1 [expr {$row_x1 - 1.0}] [expr {$rail - 0.375}] [expr {$x + 0.3}] [expr {$rail + 0.375}]
}

# VSS guard ring round the sequencer and the drivers, tied to the row's vss rail
set g_x0 [expr {$row_x0 - 6.5}]
set g_x1 [expr {$row_x1 + 6.0}]
set g_y0 [expr {$row_y0 - 1.5}]
set g_y1 [expr {$seq_y1 + 1.5}]
setbox $g_x0 $g_y0 $g_x1 $g_y1
sky130::subconn_guard_draw
setbox [expr {$g_x0 + 0.3}] [expr {$g_y0 - 0.085}] [expr {$g_x1 - 0.3}] [expr {$g_y0 + 0.085}]
sky130::mcon_draw
foreach x [list [expr {$g_x0 + 1.0}] [expr {$g_x1 - 1.0}]] {
    rect m1 [expr {$x - 0.3}] [expr {$g_y0 - 0.2}] [expr {$x + 0.3}] [expr {$row_y0 + 0.75}]
}
rect m1 [expr {$g_x0 + 0.7}] $row_y0 $row_x0 [expr {$row_y0 + 0.75}]
rect m1 [expr {$row_x1 + 4.4}] $row_y0 [expr {$g_x1 - 0.7}] [expr {$row_y0 + 0.75}]

# LOW BIAS
# Left of the drivers over the TX stack, its sense pin tied to low at the cell
set lb [place_ll lowbias "" [expr {$ring + 10.0}] [expr {$strip_top + 3.0}]]
lassign $lb lb_x0 lb_y0 lb_x1 lb_y1
set x [expr {$lb_x0 - 2.0}]
lassign [label_at lowbias low] - ylow
lassign [label_at lowbias sense] - ysense
set ylow [expr {$lb_y0 + $ylow}]
set ysense [expr {$lb_y0 + $ysense}]
rect m3 [expr {$x - 0.4}] [expr {$ysense - 0.2}] [expr {$lb_x0 + 1.0}] [expr {$ysense + 0.2}]
rect m3 [expr {$x - 0.4}] [expr {$ylow - 0.2}] [expr {$lb_x0 + 1.0}] [expr {$ylow + 0.2}]
drop_to $x $ylow $strip(low)
lappend reach(low,driver) $x

# LINE FILTERS
# Above the low bias, right end against the guard ring, with their ports on
# the bottom edge over the free column between the low bias and the ring
set filters_x1 [expr {$g_x0 - 1.5}]
load line_filters
select top cell
set filters_w [expr {([lindex [box values] 2] - [lindex [box values] 0]) / 200.0}]
load antsw_macro
lassign [place_ll line_filters "" [expr {$filters_x1 - $filters_w}] [expr {$lb_y1 + 1.3}]] lf_x0 lf_y0 lf_x1 lf_y1

# driver outputs: metal3 from the pad to the row track, metal4 to below the
# drive port, then down to its metal2
foreach net [array names filtered] {
    lassign $filtered($net) section dy
    set yt [expr {$row_y0 + $dy}]
    set xo $output($net)
    set yp [expr {$row_y0 + 4.45}]
    rect m3 [expr {$xo - 0.4}] [expr {min($yt, $yp) - 0.4}] [expr {$xo + 0.4}] [expr {max($yt, $yp) + 0.4}]
    via via3 m3 m4 [expr {$xo - 0.2}] [expr {$yt - 0.2}] [expr {$xo + 0.2}] [expr {$yt + 0.2}]
    lassign [to_macro line_filters {*}[label_at line_filters ${section}_in]] xd
    set ytop [expr {$lf_y0 - 1.2}]
    rect m4 [expr {$xd - 0.3}] [expr {$yt - 0.3}] [expr {$xo + 0.3}] [expr {$yt + 0.3}]
    rect m4 [expr {$xd - 0.3}] [expr {$yt - 0.3}] [expr {$xd + 0.3}] [expr {$ytop + 0.3}]
    via via3 m3 m4 [expr {$xd - 0.2}] [expr {$ytop - 0.2}] [expr {$xd + 0.2}] [expr {$ytop + 0.2}]
    via via2 m2 m3 [expr {$xd - 0.2}] [expr {$ytop - 0.2}] [expr {$xd + 0.2}] [expr {$ytop + 0.2}]
    rect m2 [expr {$xd - 0.3}] [expr {$ytop - 0.3}] [expr {$xd + 0.3}] [expr {$lf_y0 + 0.5}]

    # the line, down to its strip line
    lassign [to_macro line_filters {*}[label_at line_filters $section]] xl
    drop_to $xl [expr {$lf_y0 + 0.2}] $strip($net)
    set reach($net,driver) $xl
}
lassign [to_macro line_filters {*}[label_at line_filters vss]] xv
drop_to $xv [expr {$lf_y0 + 0.2}] $strip(vss)
lappend reach(vss,driver) $xv

# Enable from the sequencer's first output: a track below the sequencer, up
# inside the guard ring left of the sequencer, along the top over the line
# filters and down over the low bias's top edge to its en pin
lassign [to_macro antsw_seq {*}[label_at antsw_seq low_en]] xp
lassign [to_macro lowbias {*}[label_at lowbias en]] xe ye
set en_track [expr {$row_y0 + 9.2 + 1.5 + 1.0 * [llength $drivers]}]
set en_column [expr {$row_x0 - 3.0}]
set over [expr {($lf_y1 + $height - 5.0) / 2.0}]
rect m2 [expr {$xp - 0.15}] [expr {$en_track - 0.2}] [expr {$xp + 0.15}] $seq_y0
rect m2 [expr {$xp - 0.07}] $seq_y0 [expr {$xp + 0.07}] [expr {$seq_y0 + 0.6}]
rect via2 [expr {$xp - 0.14}] [expr {$en_track - 0.14}] [expr {$xp + 0.14}] [expr {$en_track + 0.14}]
rect m2 [expr {$xp - 0.2}] [expr {$en_track - 0.2}] [expr {$xp + 0.2}] [expr {$en_track + 0.2}]
rect m3 [expr {$en_column - 0.2}] [expr {$en_track - 0.2}] [expr {$xp + 0.2}] [expr {$en_track + 0.2}]
rect m3 [expr {$en_column - 0.2}] [expr {$en_track - 0.2}] [expr {$en_column + 0.2}] [expr {$over + 0.2}]
rect m3 [expr {$xe - 0.2}] [expr {$over - 0.2}] [expr {$en_column + 0.2}] [expr {$over + 0.2}]
rect m3 [expr {$xe - 0.2}] [expr {$lb_y1 - 1.0}] [expr {$xe + 0.2}] [expr {$over + 0.2}]

# vss strap (bottom edge) and vdd strap (top edge) down to the strip
foreach {net y dx} [list vss [expr {$lb_y0 + 1.0}] 4.0 vdd [expr {$lb_y1 - 1.0}] 6.0] {
    set x [expr {$lb_x0 - $dx}]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.8}] [expr {$lb_x0 + 1.0}] [expr {$y + 0.8}]
    via via2 m2 m3 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.5}]
    drop_to $x $y $strip($net)
    lappend reach($net,driver) $x
}

# strip lines between the farthest points each net reaches
foreach net $strip_nets {
    set points [list]
    foreach key [array names reach $net] {lappend points $reach($key)}
    foreach key [array names reach $net,driver] {lappend points {*}$reach($key)}
    if {$net eq "vss"} {lappend points 1.0}
    if {$net eq "vdd"} {lappend points 4.0}
    set x0 [tcl::mathfunc::min {*}$points]
    set x1 [tcl::mathfunc::max {*}$points]
    rect m4 [expr {$x0 - 0.5}] [expr {$strip($net) - 0.5}] [expr {$x1 + 0.5}] [expr {$strip($net) + 0.5}]
}
foreach {net x} {vss 1.0 vdd 4.0} {
    via via3 m3 m4 [expr {$x - 0.5}] [expr {$strip($net) - 0.3}] [expr {$x + 0.5}] [expr {$strip($net) + 0.3}]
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
portlabel vdd metal4 [expr {$width / 2.0 - 1.0}] [expr {$height - 5.0}] [expr {$width / 2.0 + 1.0}] [expr {$height - 3.0}] 4
portlabel vss metal4 [expr {$width / 2.0 - 1.0}] [expr {$height - 2.0}] [expr {$width / 2.0 + 1.0}] $height 5

select top cell
save antsw_macro
puts "MACRO bbox [box values] width $width height $height area [expr {$width * $height}]"
gds write antsw_macro.gds
lef write antsw_macro -hide
quit -noprompt
