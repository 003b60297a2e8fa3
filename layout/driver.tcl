source [file join [file dirname [info script]] draw.tcl]

# THE DRIVER
# Two inverters side by side between a vdd rail along the top edge and a vss
# rail along the bottom edge, both met1 over the full width, so that the hard
# macro stacks six cells in a column, every other one flipped, with shared rails.
# Left column: the input inverter (M1, M2). Right column: the output inverter
# (M3 and M4), whose NMOS sources go to low on met2.
# Each device is a kit generator cell with its own guard ring: n-taps to vdd in
# the n-well, p-taps to vss under the NMOS. in reaches the left edge on met2,
# out and low the right edge.

# via1 with its metal1 and metal2 pads, centred on x y
proc via12 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# mcons from a guard ring's horizontal li side (centre line y) to the rail above or below it
proc ringtap {x0 x1 y} {
    setbox $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    sky130::mcon_draw
}

# Source and drain strip s of a device at x: metal1 widened for via1, and a via1
# over the part of the strip given by y0 y1 (0 for none)
proc strip {x ylo yhi {y0 0} {y1 0}} {
    rect m1 [expr {$x - 0.145}] $ylo [expr {$x + 0.145}] $yhi
    if {$y1 > $y0} {
        rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
        rect m2 [expr {$x - 0.145}] [expr {$y0 - 0.03}] [expr {$x + 0.145}] [expr {$y1 + 0.03}]
    }
}

# nfp, nfn: fingers of 2 um of the output PMOS and NMOS, both even
proc draw_driver {name nfp nfn} {
    load $name
    select top cell
    erase *
    set ::gen_count 0

    # Output devices centred on xo, their rings 0.4 um clear of the input inverter's
    set H 9.2
    set xi 1.4
    set hp [expr {$nfp * 0.24}]
    set hn [expr {$nfn * 0.24}]
    set xo [expr {$xi + 2.37 + $hp}]
    set W [expr {$xo + $hp + 1.1}]

    set m1 [gen_cell $name sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 m 1 topc 0 botc 1]
    set m2 [gen_cell $name sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 m 1 topc 1 botc 0]
    set m3 [gen_cell $name sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf $nfp m 1]
    set m4 [gen_cell $name sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf $nfn m 1]

    # DEVICES
    # Guard ring centre lines 0.5 um inside the top and bottom edges
    set yp1 [expr {$H - 0.5 - 1.155}]
    set yp3 [expr {$H - 0.5 - 1.83}]
    set yn2 [expr {0.5 + 0.88}]
    set yn4 [expr {0.5 + 1.785}]
    place $m1 "" $xi $yp1
    place $m3 "" $xo $yp3
    place $m2 "" $xi $yn2
    place $m4 "" $xo $yn4

    # one n-well over both PMOS rings, up to the top edge where a flipped neighbour's joins it
    rect nwell [expr {$xi - 1.055}] [expr {$yp3 - 2.095}] [expr {$xo + $hp + 0.835}] $H

    # RAILS
    rect m1 0 [expr {$H - 0.75}] $W $H
    rect m1 0 0 $W 0.75
    set yt [expr {$H - 0.5}]
    ringtap [expr {$xi - 0.6}] [expr {$xi + 0.6}] $yt
    ringtap [expr {$xo - $hp - 0.34}] [expr {$xo - $hp - 0.19}] $yt
    for {set s 0} {$s < $nfp} {incr s 2} {
        set x [expr {$xo - $hp + 0.48 * $s}]
        ringtap [expr {$x + 0.21}] [expr {$x + 0.71}] $yt
    }
    ringtap [expr {$xo + $hp + 0.19}] [expr {$xo + $hp + 0.34}] $yt
    ringtap [expr {$xi - 0.6}] [expr {$xi + 0.6}] 0.5
    ringtap [expr {$xo - $hn - 0.42}] [expr {$xo + $hn + 0.42}] 0.5
    portlabel vdd metal1 0 [expr {$H - 0.75}] 0.5 $H 3
    portlabel vss metal1 0 0 0.5 0.75 4

    # INPUT INVERTER
    # M1: source (left) straight up to vdd, drain (right) on met2 down to M2's drain
    strip [expr {$xi - 0.22}] [expr {$yp1 - 0.32}] [expr {$H - 0.75}]
    strip [expr {$xi + 0.22}] [expr {$yp1 - 0.32}] [expr {$yp1 + 0.68}] [expr {$yp1 - 0.2}] [expr {$yp1 + 0.55}]
    # M2: source (left) straight down to vss, drain (right) on met2
    strip [expr {$xi - 0.22}] 0.75 [expr {$yn2 + 0.095}]
    strip [expr {$xi + 0.22}] [expr {$yn2 - 0.405}] [expr {$yn2 + 0.095}] [expr {$yn2 - 0.3}] [expr {$yn2 - 0.04}]
    # inb: the drains joined on met2
    rect m2 [expr {$xi + 0.075}] [expr {$yn2 - 0.33}] [expr {$xi + 0.365}] [expr {$yp1 + 0.58}]

    # in: gate pads joined by a metal1 column, a stub to the left and met2 to the left edge
    set yc 4.45
    rect m1 [expr {$xi - 0.145}] [expr {$yn2 + 0.255}] [expr {$xi + 0.145}] [expr {$yp1 - 0.525}]
    rect m1 [expr {$xi - 0.9}] [expr {$yc - 0.16}] $xi [expr {$yc + 0.16}]
    via12 [expr {$xi - 0.74}] $yc
    rect m2 0 [expr {$yc - 0.15}] [expr {$xi - 0.74}] [expr {$yc + 0.15}]
    portlabel in metal2 0 [expr {$yc - 0.15}] 0.3 [expr {$yc + 0.15}] 1

    # OUTPUT INVERTER
    # Gate contacts sit below even fingers and above odd ones. Bars over them
    # join at a metal1 spine on the left that takes inb.
    set xs [expr {$xo - $hp - 0.425}]
    set top_p [expr {$xo + $hp - 0.24 + 0.145}]
    set bottom_p [expr {$xo + $hp - 0.72 + 0.145}]
    set top_n [expr {$xo + $hn - 0.24 + 0.145}]
    set bottom_n [expr {$xo + $hn - 0.72 + 0.145}]
    rect m1 [expr {$xs - 0.115}] [expr {$yn4 - 1.39}] [expr {$xs + 0.115}] [expr {$yp3 + 1.435}]
    rect m1 [expr {$xs - 0.115}] [expr {$yp3 + 1.205}] $top_p [expr {$yp3 + 1.435}]
    rect m1 [expr {$xs - 0.115}] [expr {$yp3 - 1.435}] $bottom_p [expr {$yp3 - 1.205}]
    rect m1 [expr {$xs - 0.115}] [expr {$yn4 + 1.16}] $top_n [expr {$yn4 + 1.39}]
    rect m1 [expr {$xs - 0.115}] [expr {$yn4 - 1.39}] $bottom_n [expr {$yn4 - 1.16}]
    via12 $xs $yc
    rect m2 [expr {$xi + 0.075}] [expr {$yc - 0.15}] $xs [expr {$yc + 0.15}]

    # M3: sources (even strips) up to the vdd rail on met2, drains down to the out bar
    for {set s 0} {$s <= $nfp} {incr s} {
        set x [expr {$xo - $hp + 0.48 * $s}]
        if {$s % 2 == 0} {
            strip $x [expr {$yp3 - 1.0}] [expr {$yp3 + 1.0}] [expr {$yp3 + 0.1}] [expr {$yp3 + 0.9}]
            rect m2 [expr {$x - 0.145}] [expr {$yp3 + 0.9}] [expr {$x + 0.145}] [expr {$H - 0.4}]
            rect via1 [expr {$x - 0.13}] [expr {$H - 0.7}] [expr {$x + 0.13}] [expr {$H - 0.44}]
        } else {
            strip $x [expr {$yp3 - 1.0}] [expr {$yp3 + 1.0}] [expr {$yp3 - 0.9}] [expr {$yp3 - 0.1}]
            rect m2 [expr {$x - 0.145}] [expr {$yc - 0.15}] [expr {$x + 0.145}] [expr {$yp3 - 0.9}]
        }
    }

    # M4: drains (odd strips) up to the out bar, sources down to the low bar
    set yl 1.15
    for {set s 0} {$s <= $nfn} {incr s} {
        set x [expr {$xo - $hn + 0.48 * $s}]
        if {$s % 2 == 1} {
            strip $x [expr {$yn4 - 1.0}] [expr {$yn4 + 1.0}] [expr {$yn4 + 0.1}] [expr {$yn4 + 0.9}]
            rect m2 [expr {$x - 0.145}] [expr {$yn4 + 0.9}] [expr {$x + 0.145}] [expr {$yc + 0.15}]
        } else {
            strip $x [expr {$yn4 - 1.0}] [expr {$yn4 + 1.0}] [expr {$yn4 - 0.9}] [expr {$yn4 - 0.1}]
            rect m2 [expr {$x - 0.145}] [expr {$yl - 0.15}] [expr {$x + 0.145}] [expr {$yn4 - 0.9}]
        }
    }

    # out and low bars to the right edge
    set first [expr {min($xo - $hp + 0.48, $xo - $hn + 0.48)}]
    rect m2 [expr {$first - 0.145}] [expr {$yc - 0.15}] $W [expr {$yc + 0.15}]
    rect m2 [expr {$xo - $hn - 0.145}] [expr {$yl - 0.15}] $W [expr {$yl + 0.15}]
    portlabel out metal2 [expr {$W - 0.3}] [expr {$yc - 0.15}] $W [expr {$yc + 0.15}] 2
    portlabel low metal2 [expr {$W - 0.3}] [expr {$yl - 0.15}] $W [expr {$yl + 0.15}] 5

    select top cell
    save $name
    puts "DRIVER $name bbox [box values]"
}

draw_driver driver 14 6
gds write driver.gds
quit -noprompt
