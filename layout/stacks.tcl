source [file join [file dirname [info script]] draw.tcl]

# ONE STACK
# fingers: fingers of each of the four rows of one device
# pitch: vertical pitch of the three devices
# extra: bootstrap (TX body capacitors), feedforward (RX) or none
# sides: sides of the extra capacitors in um (bootstrap: one; feedforward:
#   n1-n2, n2-n3, n1-g1, n2-g2, n4-g3)
# wellcap: side of the deep n-well capacitor to vss in um, 0 for none
# wellres: length of the deep n-well resistor to vdd in um
proc draw_stack {name fingers pitch extra sides wellcap wellres} {
    load $name
    select top cell
    erase *
    set ::gen_count 0

    set rows 4
    set rowpitch 8.0
    set half [expr {$fingers * 0.24}]
    set xs0 [expr {-$half}]
    set xs1 $half
    set xbus0 [expr {$xs0 - 0.145}]
    set xbus1 [expr {$xs1 + 0.145}]

    set nfet [gen_cell $name sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf $fingers m 1 guard 0]
    set rgate [gen_cell $name sky130_fd_pr__res_high_po_0p35 w 0.35 l 9.08 guard 0]
    set rbias [gen_cell $name sky130_fd_pr__res_high_po_0p35 w 0.35 l 19.13 guard 0]
    set rwell [gen_cell $name sky130_fd_pr__res_high_po_0p35 w 0.35 l $wellres guard 0]
    set cblock [mim_unit ${name}_cblock 61.15 61.15]

    # DEVICE ROWS
    # Bottom row centre of device k (1 at the a end)
    for {set k 1} {$k <= 3} {incr k} {
        set base($k) [expr {(3 - $k) * $pitch}]
    }
    set ncol [expr {$fingers > 30 ? ($fingers > 40 ? 6 : 4) : 2}]
    set colgap 0.5
    set colw [expr {(($xbus1 - $xbus0) - ($ncol - 1) * $colgap) / $ncol}]

    for {set k 1} {$k <= 3} {incr k} {
        set y0 $base($k)
        for {set r 0} {$r < $rows} {incr r} {
            set yc [expr {$y0 + $r * $rowpitch}]
            place $nfet "" 0 $yc

            # strips: even strips are drains, which leave even rows upwards
            for {set s 0} {$s <= $fingers} {incr s} {
                set xc [expr {$xs0 + $s * 0.48}]
                rect m1 [expr {$xc - 0.145}] [expr {$yc - 2.5}] [expr {$xc + 0.145}] [expr {$yc + 2.5}]
                rect via1 [expr {$xc - 0.13}] [expr {$yc - 2.35}] [expr {$xc + 0.13}] [expr {$yc + 2.35}]
                set up [expr {(($s % 2) == 0) == (($r % 2) == 0)}]
                if {$up} {
                    rect m2 [expr {$xc - 0.145}] [expr {$yc - 2.4}] [expr {$xc + 0.145}] [expr {$yc + 2.7}]
                } else {
                    rect m2 [expr {$xc - 0.145}] [expr {$yc - 2.7}] [expr {$xc + 0.145}] [expr {$yc + 2.4}]
                }
            }

            # gate bars above and below the row
            rect m1 [expr {$xs0 - 0.8}] [expr {$yc + 2.66}] [expr {$xs1 + 0.8}] [expr {$yc + 2.89}]
            rect m1 [expr {$xs0 - 0.8}] [expr {$yc - 2.89}] [expr {$xs1 + 0.8}] [expr {$yc - 2.66}]
        }

        # gate spines at both ends of the rows
        set ytop [expr {$y0 + ($rows - 1) * $rowpitch}]
        rect m1 [expr {$xs0 - 0.8}] [expr {$y0 - 2.89}] [expr {$xs0 - 0.5}] [expr {$ytop + 2.89}]
        rect m1 [expr {$xs1 + 0.5}] [expr {$y0 - 2.89}] [expr {$xs1 + 0.8}] [expr {$ytop + 2.89}]
        portlabel g$k metal1 [expr {$xs0 - 0.8}] [expr {$y0}] [expr {$xs0 - 0.5}] [expr {$y0 + 0.3}]

        # drain and source buses between rows (m2) and the columns above them (m3)
        # Gaps between rows alternate drain and source; the outer gaps are source.
        for {set g 0} {$g <= $rows} {incr g} {
            set ylow [expr {$y0 + ($g - 1) * $rowpitch}]
            if {$g == 0} {
                set b0 [expr {$y0 - 3.8}]; set b1 [expr {$y0 - 2.6}]
            } elseif {$g == $rows} {
                set b0 [expr {$ylow + 2.6}]; set b1 [expr {$ylow + 3.8}]
            } else {
                set b0 [expr {$ylow + 2.6}]; set b1 [expr {$ylow + 5.4}]
            }
            rect m2 $xbus0 $b0 $xbus1 $b1
            set drain [expr {($g % 2) == 1}]
            for {set c 0} {$c < $ncol} {incr c} {
                if {(($c % 2) == 0) != $drain} continue
                set cx0 [expr {$xbus0 + $c * ($colw + $colgap)}]
                rect via2 [expr {$cx0 + 0.1}] [expr {$b0 + 0.1}] [expr {$cx0 + $colw - 0.1}] [expr {$b1 - 0.1}]
            }
        }
        for {set c 0} {$c < $ncol} {incr c} {
            set cx0 [expr {$xbus0 + $c * ($colw + $colgap)}]
            if {($c % 2) == 0} {
                rect m3 $cx0 [expr {$y0 + 2.6}] [expr {$cx0 + $colw}] [expr {$ytop + 4.3}]
            } else {
                rect m3 $cx0 [expr {$y0 - 3.8}] [expr {$cx0 + $colw}] [expr {$ytop + 3.8}]
            }
        }

        # body ring and its p-well
        setbox [expr {$xs0 - 1.6}] [expr {$y0 - 4.2}] [expr {$xs1 + 1.6}] [expr {$ytop + 4.2}]
        sky130::subconn_guard_draw
        set pw($k) [list [expr {$y0 - 4.9}] [expr {$ytop + 4.9}]]
    }

    # WELLS
    set wx0 [expr {$xs0 - 2.3}]
    set wx1 [expr {$xs1 + 2.3}]
    set dnx0 [expr {$wx0 - 1.03}]
    set dnx1 [expr {$wx1 + 1.03}]
    set dny0 [expr {[lindex $pw(3) 0] - 1.03}]
    set dny1 [expr {[lindex $pw(1) 1] + 1.03}]
    setbox $dnx0 $dny0 $dnx1 $dny1
    sky130::deep_nwell_draw
    for {set k 1} {$k <= 3} {incr k} {
        rect pwell $wx0 [lindex $pw($k) 0] $wx1 [lindex $pw($k) 1]
    }
    for {set k 1} {$k <= 2} {incr k} {
        set next [expr {$k + 1}]
        rect nwell $wx0 [lindex $pw($next) 1] $wx1 [lindex $pw($k) 0]
    }

    # RF NODE BARS (m3)
    # n1 above device 1, n4 below device 3, n2 and n3 between devices
    set ytop1 [expr {$base(1) + 24}]
    set bar(1) [list [expr {$ytop1 + 4.3}] [expr {$ytop1 + 8.3}]]
    set bar(2) [list [expr {$base(2) + 24 + 4.3}] [expr {$base(1) - 3.8}]]
    set bar(3) [list [expr {$base(3) + 24 + 4.3}] [expr {$base(2) - 3.8}]]
    set bar(4) [list [expr {$base(3) - 7.8}] [expr {$base(3) - 3.8}]]

    # RESISTORS (left of the deep n-well)
    set xres [expr {$dnx0 - 30.0}]
    set xconn [expr {$dnx0 - 4.0}]
    set bus(vss) [expr {$xres - 9.0}]
    set bus(vdd) [expr {$xres - 7.0}]
    set bus(gate) [expr {$xres - 5.0}]
    set bus(bias) [expr {$xres - 3.0}]
    set ybus0 [expr {[lindex $bar(4) 0] - 2.0}]
    set ybus1 [expr {[lindex $bar(1) 1] + 2.0}]
    foreach net {vss vdd gate bias} {
        rect m2 [expr {$bus($net) - 0.5}] $ybus0 [expr {$bus($net) + 0.5}] $ybus1
    }
    rect m2 [expr {$bus(vdd) - 0.5}] $ybus1 [expr {$bus(vdd) + 0.5}] [expr {$ybus1 + 3.3}]
    portlabel gate metal2 [expr {$bus(gate) - 0.5}] [expr {$ybus1 - 1}] [expr {$bus(gate) + 0.5}] $ybus1 3
    portlabel bias metal2 [expr {$bus(bias) - 0.5}] [expr {$ybus1 - 1}] [expr {$bus(bias) + 0.5}] $ybus1 4
    portlabel vdd metal2 [expr {$bus(vdd) - 0.5}] [expr {$ybus1 - 1}] [expr {$bus(vdd) + 0.5}] $ybus1 5
    portlabel vss metal2 [expr {$bus(vss) - 0.5}] [expr {$ybus1 - 1}] [expr {$bus(vss) + 0.5}] $ybus1 6

    # substrate tap beside the vss bus
    setbox [expr {$bus(vss) - 2.2}] $ybus0 [expr {$bus(vss) - 1.9}] $ybus1
    sky130::subconn_draw
    setbox [expr {$bus(vss) - 2.2}] [expr {$ybus0 + 0.3}] [expr {$bus(vss) - 1.9}] [expr {$ybus1 - 0.3}]
    sky130::mcon_draw vert
    for {set y [expr {$ybus0 + 1.0}]} {$y < $ybus1 - 2.0} {set y [expr {$y + 10.0}]} {
        rect m1 [expr {$bus(vss) - 2.2}] $y [expr {$bus(vss) + 0.4}] [expr {$y + 0.8}]
        rect via1 [expr {$bus(vss) - 0.3}] [expr {$y + 0.1}] [expr {$bus(vss) + 0.3}] [expr {$y + 0.7}]
    }

    # left pad of a resistor to its bus: metal1 stub, via1 on the bus
    proc ::leftpad {busx x y} {
        set x0 [expr {min($busx - 0.4, $x + 1.0)}]
        set x1 [expr {max($busx + 0.4, $x + 1.0)}]
        rect m1 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
        rect via1 [expr {$busx - 0.3}] [expr {$y - 0.13}] [expr {$busx + 0.3}] [expr {$y + 0.13}]
    }

    for {set k 1} {$k <= 3} {incr k} {
        set y0 $base($k)
        # gate resistor, wire to the left gate spine
        set yg [expr {$y0 + 10.0}]
        set xr [resistor $rgate 9.08 $xres $yg]
        leftpad $bus(gate) $xres $yg
        rect m1 [expr {$xr - 1.0}] [expr {$yg - 0.15}] [expr {$xs0 - 0.5}] [expr {$yg + 0.15}]

        # body resistor, wire to a tapped piece of the ring
        set yb [expr {$y0 + 18.0}]
        set xr [resistor $rgate 9.08 $xres $yb]
        leftpad $bus(vss) $xres $yb
        rect m1 [expr {$xr - 1.0}] [expr {$yb - 0.15}] [expr {$xs0 - 1.515}] [expr {$yb + 0.15}]
        setbox [expr {$xs0 - 1.685}] [expr {$yb - 1.0}] [expr {$xs0 - 1.515}] [expr {$yb + 1.0}]
        sky130::mcon_draw vert
        portlabel b$k metal1 [expr {$xr - 1.0}] [expr {$yb - 0.15}] [expr {$xr}] [expr {$yb + 0.15}] [expr {6 + $k}]
    }

    # bias resistors to the node bars
    for {set j 1} {$j <= 4} {incr j} {
        set yn [expr {([lindex $bar($j) 0] + [lindex $bar($j) 1]) / 2.0}]
        set xr [resistor $rbias 19.13 $xres $yn]
        leftpad $bus(bias) $xres $yn
        rect m1 [expr {$xr - 1.0}] [expr {$yn - 0.3}] [expr {$xr + 0.2}] [expr {$yn + 0.3}]
        rect via1 [expr {$xr - 0.5}] [expr {$yn - 0.13}] [expr {$xr + 0.1}] [expr {$yn + 0.13}]
        rect m2 [expr {$xr - 0.6}] [expr {$yn - 0.3}] [expr {$xconn + 0.6}] [expr {$yn + 0.3}]
        rect via2 [expr {$xconn - 0.5}] [expr {$yn - 0.2}] [expr {$xconn + 0.5}] [expr {$yn + 0.2}]
    }

    # deep n-well resistor to a tapped piece of the n-well ring
    # Its right end stays at the same place whatever its length; the pad runs from the vdd bus.
    set yw [expr {$base(1) + 22.0}]
    set xw [expr {$xres - 20.0 + 39.24 - $wellres}]
    set xr [resistor $rwell $wellres $xw [expr {$ybus1 + 3.0}]]
    leftpad $bus(vdd) $xw [expr {$ybus1 + 3.0}]
    rect m1 [expr {$xr - 1.0}] [expr {$ybus1 + 2.85}] [expr {$xconn - 1.0}] [expr {$ybus1 + 3.15}]
    rect m1 [expr {$xconn - 1.3}] [expr {$yw - 0.15}] [expr {$xconn - 1.0}] [expr {$ybus1 + 3.15}]
    rect m1 [expr {$xconn - 1.3}] [expr {$yw - 0.15}] [expr {$dnx0 + 0.115}] [expr {$yw + 0.15}]
    setbox [expr {$dnx0 - 0.055}] [expr {$yw - 1.0}] [expr {$dnx0 + 0.115}] [expr {$yw + 1.0}]
    sky130::mcon_draw vert
    portlabel dnw metal1 [expr {$xconn - 1.3}] [expr {$yw - 0.15}] [expr {$xconn - 1.0}] [expr {$yw + 0.15}] 10

    # DEEP N-WELL CAPACITOR
    # Above the well resistor: bottom plate to the well wire at its corner, top plate to the vss bus.
    if {$wellcap > 0} {
        set cwell [mim_unit ${name}_cwell $wellcap $wellcap]
        set xv [expr {$xconn - 1.15}]
        set yv [expr {$ybus1 + 3.4}]
        set cx [expr {$xv - 2.0 - $wellcap / 2.0 - 1.66}]
        set cy [expr {$yv - 0.3 + $wellcap / 2.0 + 0.2}]
        mim_place $cwell $wellcap $wellcap $cx $cy 0
        set wellcap_top [expr {$cy + $wellcap / 2.0 + 0.2}]

        # well wire up to the plate
        rect m1 [expr {$xv - 0.3}] [expr {$ybus1 + 2.85}] [expr {$xv + 0.3}] [expr {$yv + 0.3}]
        rect via1 [expr {$xv - 0.2}] [expr {$yv - 0.2}] [expr {$xv + 0.2}] [expr {$yv + 0.2}]
        rect m2 [expr {$xv - 1.0}] [expr {$yv - 0.3}] [expr {$xv + 0.3}] [expr {$yv + 0.3}]
        rect via2 [expr {$xv - 0.9}] [expr {$yv - 0.2}] [expr {$xv - 0.5}] [expr {$yv + 0.2}]
        rect m3 [expr {$xv - 2.2}] [expr {$yv - 0.3}] [expr {$xv - 0.4}] [expr {$yv + 0.3}]

        # vss bus up to a metal4 strap onto the top plate
        set xs $bus(vss)
        rect m2 [expr {$xs - 0.5}] $ybus1 [expr {$xs + 0.5}] [expr {$cy + 0.6}]
        rect via2 [expr {$xs - 0.2}] [expr {$cy - 0.2}] [expr {$xs + 0.2}] [expr {$cy + 0.2}]
        rect m3 [expr {$xs - 0.3}] [expr {$cy - 0.3}] [expr {$xs + 1.3}] [expr {$cy + 0.3}]
        rect via3 [expr {$xs + 0.7}] [expr {$cy - 0.2}] [expr {$xs + 1.1}] [expr {$cy + 0.2}]
        rect m4 [expr {$xs + 0.6}] [expr {$cy - 1.0}] $cx [expr {$cy + 1.0}]
    }

    # BAR EXTENSIONS
    set xright [expr {$dnx1 + 3.0}]
    set barx1 $xbus1
    if {$extra eq "bootstrap"} {set barx1 [expr {$xright + 2 * 42.0}]}
    if {$extra eq "feedforward"} {set barx1 [expr {$xright + 26.0}]}
    for {set j 1} {$j <= 4} {incr j} {
        set x1 $barx1
        if {$extra eq "feedforward" && $j == 1} {set x1 [expr {$xright + 10.0}]}
        if {$extra eq "feedforward" && $j == 4} {set x1 [expr {$xright + 8.0}]}
        if {$extra eq "bootstrap" && $j == 1} {set x1 [expr {$xright + 41.0}]}
        rect m3 [expr {$xconn - 0.6}] [lindex $bar($j) 0] $x1 [lindex $bar($j) 1]
        portlabel n$j metal3 [expr {$xconn - 0.6}] [lindex $bar($j) 0] [expr {$xconn + 0.6}] [lindex $bar($j) 1]
    }

    # EXTRA CAPACITORS
    set top_extra [lindex $bar(1) 1]
    if {$wellcap > 0} {set top_extra [expr {max($top_extra, $wellcap_top)}]}
    set bottom_extra [lindex $bar(4) 0]
    if {$extra eq "bootstrap"} {
        # body k to n_k in the near column and to n_k+1 in the far column
        set side [lindex $sides 0]
        set boot [mim_unit ${name}_cboot $side $side]
        set xa [expr {$xright + 20.0}]
        set xb [expr {$xright + 62.0}]
        for {set k 1} {$k <= 3} {incr k} {
            set y0 $base($k)
            set ya [expr {$y0 + 24 + 10.25}]
            set yb [expr {$y0 - 9.75}]
            mim_place $boot $side $side $xa $ya 0
            mim_place $boot $side $side $xb $yb 0
            set top_extra [expr {max($top_extra, $ya + $side / 2.0 + 0.2)}]
            set bottom_extra [expr {min($bottom_extra, $yb - $side / 2.0 - 0.2)}]

            # body wire (m4) between the two capacitors
            set yw0 [expr {$y0 + 11.4}]
            set yw1 [expr {$y0 + 13.1}]
            setbox [expr {$xs1 + 1.515}] [expr {$yw0}] [expr {$xs1 + 1.685}] [expr {$yw1}]
            sky130::mcon_draw vert
            rect m1 [expr {$xs1 + 1.5}] $yw0 [expr {$xs1 + 2.6}] $yw1
            stack14 [expr {$xs1 + 2.4}] [expr {$yw0 + 0.1}] [expr {$yw1 - 0.1}]
            rect m4 [expr {$xs1 + 3.8}] $yw0 [expr {$xb + 5.0}] $yw1
            rect m4 [expr {$xa - 5.0}] $yw0 [expr {$xa + 5.0}] [expr {$ya - 19.0}]
            rect m4 [expr {$xb - 5.0}] [expr {$yb + 19.0}] [expr {$xb + 5.0}] $yw1
        }
    }
    if {$extra eq "feedforward"} {
        # n1-n2 at the n2 bar, n1-g1 beside device 1, both under the n1 spine;
        # n2-n3 at the n3 bar and n2-g2 beside device 2, under the n2 spine;
        # n4-g3 beside device 3 on an n4 spine from the n4 bar
        lassign $sides s12 s23 s1g s2g s3g
        set xa [expr {$xright + 5.0}]
        set xb [expr {$xright + 19.0}]
        set c12 [mim_unit ${name}_cff12 $s12 $s12]
        set c23 [mim_unit ${name}_cff23 $s23 $s23]
        set c1g [mim_unit ${name}_cff1g $s1g $s1g]
        set c2g [mim_unit ${name}_cff2g $s2g $s2g]
        set c3g [mim_unit ${name}_cff3g $s3g $s3g]
        set y12 [expr {([lindex $bar(2) 0] + [lindex $bar(2) 1]) / 2.0}]
        set y23 [expr {([lindex $bar(3) 0] + [lindex $bar(3) 1]) / 2.0}]
        mim_place $c12 $s12 $s12 $xa $y12 0
        mim_place $c23 $s23 $s23 $xb $y23 0
        set gatecaps [list 1 $c1g $s1g $xa 2 $c2g $s2g $xb 3 $c3g $s3g $xa]
        foreach {k cell side x} $gatecaps {
            set y [expr {$base($k) + 12.0}]
            mim_place $cell $side $side $x $y 0

            # gate spine to the bottom plate
            set yg0 [expr {$y - 0.6}]
            set yg1 [expr {$y + 0.6}]
            rect m1 [expr {$xs1 + 0.5}] $yg0 [expr {$xs1 + 1.2}] $yg1
            rect via1 [expr {$xs1 + 0.6}] [expr {$yg0 + 0.1}] [expr {$xs1 + 1.0}] [expr {$yg1 - 0.1}]
            rect m2 [expr {$xs1 + 0.5}] $yg0 [expr {$xs1 + 2.2}] $yg1
            rect via2 [expr {$xs1 + 1.7}] [expr {$yg0 + 0.1}] [expr {$xs1 + 2.1}] [expr {$yg1 - 0.1}]
            rect m3 [expr {$xs1 + 1.6}] $yg0 [expr {$x - $side / 2.0 + 0.5}] $yg1
        }

        # n1 spine
        set ybar1 [lindex $bar(1) 0]
        rect via3 [expr {$xa - 3.0}] [expr {$ybar1 + 0.4}] [expr {$xa + 3.0}] [expr {$ybar1 + 3.6}]
        rect m4 [expr {$xa - 3.2}] [expr {$y12}] [expr {$xa + 3.2}] [expr {$ybar1 + 3.8}]

        # n2 spine
        set ybar2 [lindex $bar(2) 0]
        rect via3 [expr {$xb - 2.0}] [expr {$ybar2 + 0.4}] [expr {$xb + 2.0}] [expr {$ybar2 + 2.4}]
        rect m4 [expr {$xb - 2.2}] [expr {$y23}] [expr {$xb + 2.2}] [expr {$ybar2 + 2.6}]

        # n4 spine
        set ybar4 [lindex $bar(4) 1]
        rect via3 [expr {$xa - 1.0}] [expr {$ybar4 - 3.6}] [expr {$xa + 1.0}] [expr {$ybar4 - 0.4}]
        rect m4 [expr {$xa - 1.2}] [expr {$ybar4 - 3.8}] [expr {$xa + 1.2}] [expr {$base(3) + 12.0}]
    }

    # BLOCKING CAPACITORS
    # Four units in a square for each end, bottom contacts outwards so the top plates join in the middle
    set unit 61.15
    set gap 3.0
    set span [expr {2 * $unit + $gap}]
    set xc 0.0
    set ya0 [expr {max($ybus1 + 6.0, $top_extra + 3.0)}]
    set yb1 [expr {min($ybus0 - 3.0, $bottom_extra - 3.0)}]
    foreach {end ylow} [list a $ya0 b [expr {$yb1 - $span}]] {
        set cy0 [expr {$ylow + $unit / 2.0}]
        set cy1 [expr {$ylow + $unit * 1.5 + $gap}]
        set cxl [expr {$xc - $unit / 2.0 - $gap / 2.0}]
        set cxr [expr {$xc + $unit / 2.0 + $gap / 2.0}]
        foreach cy [list $cy0 $cy1] {
            mim_place $cblock $unit $unit $cxl $cy 1
            mim_place $cblock $unit $unit $cxr $cy 0
        }
        # bottom plates: one metal3 sheet
        rect m3 [expr {$xc - $span / 2.0 - 2.0}] [expr {$ylow - 0.2}] [expr {$xc + $span / 2.0 + 2.0}] [expr {$ylow + $span + 0.2}]
        # top plates: a metal4 cross over the gaps
        rect m4 [expr {$xc - $gap / 2.0 - 2.0}] [expr {$ylow + 1.0}] [expr {$xc + $gap / 2.0 + 2.0}] [expr {$ylow + $span - 1.0}]
        rect m4 [expr {$xc - $span / 2.0 + 1.0}] [expr {$ylow + $unit - 2.0}] [expr {$xc + $span / 2.0 - 1.0}] [expr {$ylow + $unit + $gap + 2.0}]
        if {$end eq "a"} {
            portlabel a metal3 [expr {$xc - 1.0}] [expr {$ylow + $span - 1.0}] [expr {$xc + 1.0}] [expr {$ylow + $span}] 1
        } else {
            portlabel b metal3 [expr {$xc - 1.0}] [expr {$ylow}] [expr {$xc + 1.0}] [expr {$ylow + 1.0}] 2
        }
    }

    # RF straps: node bar, via3, metal4 to the top plates
    set strap0 [expr {$xbus0 - 2.0}]
    set strap1 [expr {$xbus1 + 2.0}]
    set yb [lindex $bar(1) 0]
    rect via3 [expr {$strap0 + 0.3}] [expr {$yb + 0.3}] [expr {$strap1 - 0.3}] [expr {$yb + 3.7}]
    rect m4 $strap0 $yb $strap1 [expr {$ya0 + 10.0}]
    set yb [lindex $bar(4) 1]
    rect via3 [expr {$strap0 + 0.3}] [expr {$yb - 3.7}] [expr {$strap1 - 0.3}] [expr {$yb - 0.3}]
    rect m4 $strap0 [expr {$yb1 - 10.0}] $strap1 $yb

    select top cell
    save $name
    puts "STACK $name bbox [box values]"
}

# STACKS
# Magic drops the resistor marker from a kit cell that a second GDS of the same session writes again,
# so the Makefile draws each stack in its own run, named by the variable STACK.
# The TX well resistor is 10 kOhm, so that the well's mean returns to VDD
# within the RF settling under the bodies' full swing; the others are 40 kOhm.
set stacks {
    tx_stack 46 44.0 bootstrap {38.7} 15 9.08
    rx_stack 23 36.2 feedforward {8 4 10.5 5 3} 0 39.24
    shunt_stack 15 36.2 none {} 0 39.24
}
foreach {cell fingers pitch extra sides wellcap wellres} $stacks {
    if {[info exists env(STACK)] && $env(STACK) ne $cell} continue
    draw_stack $cell $fingers $pitch $extra $sides $wellcap $wellres
    gds write $cell.gds
}
quit -noprompt
