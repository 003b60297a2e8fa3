source [file join [file dirname [info script]] draw.tcl]

# THE LINE FILTERS
# One long strip: the capacitors side by side on one vss bottom-plate sheet,
# their top plates up to a metal4 channel along the top edge, and the
# resistors in a column group at the right end. Every port is on the bottom
# edge at the right end: the drive side of each resistor on metal2, the line
# on metal3, vss on metal3.
# sections: name, resistor width, resistor length, capacitor width, in the
# order of the capacitors from the left
proc draw_filters {name sections height} {
    load $name
    select top cell
    erase *
    set ::gen_count 0

    # DEVICE CELLS
    # All made before anything is placed (a placed MIM unit becomes Magic's current cell)
    set cap_l [expr {$height - 6.9}]
    foreach {section rw rl cw} $sections {
        set res($section) [gen_cell $name sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $rw]] w $rw l $rl guard 0]
        set cap($section) [mim_unit ${name}_$section $cw $cap_l]
    }
    load $name

    # CAPACITORS
    # Unflipped units, bottom contact on the right, 4 um apart
    set gap 4.0
    set cy [expr {0.9 + $cap_l / 2.0}]
    set x 1.2
    set k 0
    set count [expr {[llength $sections] / 4}]
    foreach {section rw rl cw} $sections {
        lassign [mim_place $cap($section) $cw $cap_l [expr {$x + $cw / 2.0}] $cy 0] cx0 cy0 cx1 cy1
        # top plate up to its channel track; the leftmost capacitor takes the highest track
        set track($section) [expr {$height - 1.0 - 1.0 * $k}]
        set xs [expr {($cx0 + $cx1) / 2.0}]
        rect m4 [expr {$xs - 1.0}] [expr {$cy1 - 2.0}] [expr {$xs + 1.0}] [expr {$track($section) + 0.3}]
        set stub($section) $xs
        set x [expr {$cx1 + 1.9 + $gap}]
        incr k
    }
    set sheet_x1 [expr {$x - $gap + 0.2}]

    # vss: one metal3 sheet under every bottom plate, with a tab down the right end
    rect m3 0.5 0.5 $sheet_x1 [expr {$cap_l + 1.3}]
    set zone [expr {$sheet_x1 + 3.0}]
    rect m3 $sheet_x1 0 [expr {$zone + 1.0}] 2.0
    portlabel vss metal3 $zone 0 [expr {$zone + 1.0}] 0.5 [expr {2 * $count + 1}]

    # substrate tap under the tab, for the resistors' bodies
    setbox [expr {$zone - 2.0}] 0.6 [expr {$zone + 0.6}] 0.9
    sky130::subconn_draw
    setbox [expr {$zone - 1.8}] 0.6 [expr {$zone + 0.4}] 0.9
    sky130::mcon_draw
    rect m1 [expr {$zone - 2.0}] 0.5 [expr {$zone + 0.8}] 1.0
    rect via1 [expr {$zone + 0.2}] 0.6 [expr {$zone + 0.6}] 0.9
    rect m2 [expr {$zone - 0.1}] 0.5 [expr {$zone + 0.9}] 1.0
    rect via2 [expr {$zone + 0.2}] 0.6 [expr {$zone + 0.6}] 0.9

    # RESISTORS
    # Vertical, one every 12 um, the line end at the top. The line runs down a
    # metal3 column on the right to its port and up to its channel track; the
    # drive end goes down a metal2 column on the left to its port.
    set k 0
    set top_pad [expr {$height - 5.0}]
    foreach {section rw rl cw} $sections {
        set xr [expr {$zone + 6.0 + 12.0 * $k}]
        load $res($section)
        select top cell
        set half [expr {([lindex [box values] 3] - [lindex [box values] 1]) / 400.0}]
        load $name
        set yc [expr {$top_pad + 0.45 - $half}]
        place $res($section) "" $xr $yc
        set ytop [expr {$yc + $half - 0.45}]
        set ybot [expr {$yc - $half + 0.45}]
        set padw [expr {max(0.125, $rw / 2.0 - 0.05)}]

        # line end
        set xl [expr {$xr + $padw + 1.4}]
        rect m1 [expr {$xr - $padw}] [expr {$ytop - 0.2}] [expr {$xl + 0.3}] [expr {$ytop + 0.2}]
        rect via1 [expr {$xl - 0.13}] [expr {$ytop - 0.13}] [expr {$xl + 0.13}] [expr {$ytop + 0.13}]
        rect m2 [expr {$xl - 0.3}] [expr {$ytop - 0.3}] [expr {$xl + 0.3}] [expr {$ytop + 0.3}]
        rect via2 [expr {$xl - 0.14}] [expr {$ytop - 0.14}] [expr {$xl + 0.14}] [expr {$ytop + 0.14}]
        rect m3 [expr {$xl - 0.4}] 0 [expr {$xl + 0.4}] [expr {$track($section) + 0.4}]
        rect via3 [expr {$xl - 0.2}] [expr {$track($section) - 0.2}] [expr {$xl + 0.2}] [expr {$track($section) + 0.2}]
        rect m4 [expr {$stub($section) - 1.0}] [expr {$track($section) - 0.3}] [expr {$xl + 0.4}] [expr {$track($section) + 0.3}]
        portlabel $section metal3 [expr {$xl - 0.4}] 0 [expr {$xl + 0.4}] 0.5 [expr {2 * $k + 2}]

        # drive end
        set xd [expr {$xr - $padw - 1.4}]
        rect m1 [expr {$xd - 0.3}] [expr {$ybot - 0.2}] [expr {$xr + $padw}] [expr {$ybot + 0.2}]
        rect via1 [expr {$xd - 0.13}] [expr {$ybot - 0.13}] [expr {$xd + 0.13}] [expr {$ybot + 0.13}]
        rect m2 [expr {$xd - 0.3}] 0 [expr {$xd + 0.3}] [expr {$ybot + 0.3}]
        portlabel ${section}_in metal2 [expr {$xd - 0.3}] 0 [expr {$xd + 0.3}] 0.5 [expr {2 * $k + 1}]
        incr k
    }

    select top cell
    save $name
    puts "FILTERS $name bbox [box values]"
}

# SECTIONS
# Gate lines: 20 kOhm (the bias resistor's segment) and 1.35 pF, so the
# driver's drain sees under 1% of the line's RF. RX bias line: 0.5 kOhm and
# 3.8 pF, because a larger resistor would slow the RX stack's end nodes past
# the settling budget.
draw_filters line_filters {
    rxb 1.41 1.0 85.0
    txg 0.35 19.13 30.0
    rxg 0.35 19.13 30.0
    shg 0.35 19.13 30.0
} 28.9
gds write line_filters.gds
quit -noprompt
