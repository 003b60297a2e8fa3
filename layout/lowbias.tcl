source [file join [file dirname [info script]] draw.tcl]

# ONE ROW OF SINGLE-FINGER DEVICES
# Every finger has its source on the left. Sources and drains rise on metal1 to
# the metal2 tracks above the row, gates fall to the tracks below.
# fingers: source, drain and gate net of each finger
# above, below: nets of the tracks, nearest the row first
# Returns the height of each track (above,NET and below,NET) and the row's ends.
proc finger_row {cell x0 y pitch fingers above below} {
    lassign [layer_box $cell pdiff,ndiff,pdiffc,ndiffc] - - dx1 dy1
    lassign [layer_box $cell polycont] - py0 - py1
    set strip [expr {$dx1 - 0.145}]
    set left [expr {$x0 - $pitch / 2.0}]
    set right [expr {$x0 + ([llength $fingers] - 0.5) * $pitch}]
    set rows [dict create left $left right $right]
    foreach net $above k [lsearch -all $above *] {
        set yt [expr {$y + $dy1 + 0.75 + $k * 0.8}]
        dict set rows above,$net $yt
        rect m2 $left [expr {$yt - 0.2}] $right [expr {$yt + 0.2}]
    }
    foreach net $below k [lsearch -all $below *] {
        set yt [expr {$y + $py0 - 0.75 - $k * 0.8}]
        dict set rows below,$net $yt
        rect m2 $left [expr {$yt - 0.2}] $right [expr {$yt + 0.2}]
    }

    set xc $x0
    foreach finger $fingers {
        lassign $finger source drain gate
        place $cell "" $xc $y

        # source and drain strips, their vias moved outwards clear of the other strip
        foreach net [list $source $drain] side {-1 1} {
            set xs [expr {$xc + $side * $strip}]
            set yt [dict get $rows above,$net]
            rect m1 [expr {$xs - 0.115}] [expr {$y + $dy1 - 0.2}] [expr {$xs + 0.115}] [expr {$yt + 0.13}]
            via via1 [expr {$xs + $side * 0.065}] $yt
        }

        set yt [dict get $rows below,$gate]
        rect m1 [expr {$xc - 0.15}] [expr {$yt - 0.13}] [expr {$xc + 0.15}] [expr {$y + $py1}]
        via via1 $xc $yt
        set xc [expr {$xc + $pitch}]
    }
    return $rows
}

# Metal3 jumper between metal2 tracks at x
proc jumper {x heights} {
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach yt $heights {via via2 $x $yt}
}

# Metal1 over one side of a guard ring, centre line x or y
proc ring_metal {x0 y0 x1 y1} {
    if {$x0 == $x1} {
        setbox [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x0 + 0.085}] [expr {$y1 - 0.3}]
        sky130::mcon_draw vert
    } else {
        setbox [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y0 + 0.085}]
        sky130::mcon_draw
    }
}

load lowbias
select top cell
erase *
set ::gen_count 0

# DEVICE CELLS
# mim_unit returns to the cell that Magic names as current, and a placed unit
# becomes that cell, so both MIM units are made before anything is placed.
set pin [gen_cell lowbias sky130_fd_pr__pfet_01v8 w 5 l 1 nf 1 m 1 guard 0 topc 0 botc 1]
set plvt [gen_cell lowbias sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 1 m 1 guard 0 topc 0 botc 1]
set nmirror [gen_cell lowbias sky130_fd_pr__nfet_01v8 w 0.5 l 2 nf 1 m 1 guard 0 topc 0 botc 1]
set nsink [gen_cell lowbias sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 m 1 guard 0 topc 0 botc 1]
set nswitch [gen_cell lowbias sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 m 1 guard 0 topc 0 botc 1]
set pswitch [gen_cell lowbias sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 m 1 guard 0 topc 0 botc 1]
set rdivider [gen_cell lowbias sky130_fd_pr__res_high_po_0p35 w 0.35 l 240 nx 15 guard 0]
set rmiller [gen_cell lowbias sky130_fd_pr__res_high_po_0p35 w 0.35 l 225 nx 2 guard 0]
set c2 14.0
set c2unit [mim_unit lowbias_c2 $c2 $c2]
set c1w 169.1  ;# the area of 70 x 70 um in one unit as high as the amplifier
set c1l 28.98
set c1unit [mim_unit lowbias_c1 $c1w $c1l]

# RESISTOR ARRAY
# Rows from the bottom: dummy, R1 to R13, dummy, the two halves of R14, all
# horizontal. The divider snakes from pb at the right end of R1 to vss at the
# left end of R13, so ref (R11 to R12) comes out on the left beside the amplifier.
set rpitch 0.83
set xa0 4.8
set ya0 4.275
set xring0 [expr {$xa0 - 1.5}]
set yring0 [expr {$ya0 - 1.675}]
set yring1 [expr {$ya0 + 16 * $rpitch + 1.675}]
for {set i 0} {$i <= 16} {incr i} {set yr($i) [expr {$ya0 + $i * $rpitch}]}
set divider_end [expr {$xa0 + 240 + 4.16}]
set miller_end [expr {$xa0 + 225 + 4.16}]
set xring1 [expr {$divider_end + 1.5}]
place $rdivider 90 [expr {$xa0 + 122.08}] [expr {$ya0 + 7 * $rpitch}]
place $rmiller 90 [expr {$xa0 + 114.58}] [expr {$ya0 + 15.5 * $rpitch}]

setbox $xring0 $yring0 $xring1 $yring1
sky130::subconn_guard_draw
ring_metal $xring0 $yring0 $xring0 $yring1
ring_metal $xring1 $yring0 $xring1 $yring1
ring_metal $xring0 $yring0 $xring1 $yring0
ring_metal $xring0 $yring1 $xring1 $yring1

# series links at the heads
proc ::link {x0 x1 row} {
    rect m1 $x0 [expr {$::yr($row) - 0.125}] $x1 [expr {$::yr([expr {$row + 1}]) + 0.125}]
}
for {set i 1} {$i <= 11} {incr i 2} {link [expr {$xa0 + 0.03}] [expr {$xa0 + 0.45}] $i}
for {set i 2} {$i <= 12} {incr i 2} {link [expr {$divider_end - 0.45}] [expr {$divider_end - 0.03}] $i}
link [expr {$miller_end - 0.45}] [expr {$miller_end - 0.03}] 15

# dummies to the ring
foreach row {0 14} {
    rect m1 [expr {$xring0 - 0.115}] [expr {$yr($row) - 0.125}] [expr {$xa0 + 0.5}] [expr {$yr($row) + 0.125}]
}
foreach row {0 14} {
    rect m1 [expr {$divider_end - 0.5}] [expr {$yr($row) - 0.125}] [expr {$xring1 + 0.115}] [expr {$yr($row) + 0.125}]
}

# taps out of the array on metal2, nested so that none crosses another
set xref 0.5
set xdrive 1.3
set xmiller 2.1
set xpb [expr {$xring1 + 1.0}]
set yref [expr {($yr(11) + $yr(12)) / 2.0}]
via via1 [expr {$xa0 + 0.24}] $yref
rect m2 [expr {$xref - 0.2}] [expr {$yref - 0.2}] [expr {$xa0 + 0.37}] [expr {$yref + 0.2}]
foreach net {drive miller} row {15 16} {
    via via1 [expr {$xa0 + 1.0}] $yr($row)
    rect m2 [expr {[set x$net] - 0.2}] [expr {$yr($row) - 0.2}] [expr {$xa0 + 1.13}] [expr {$yr($row) + 0.2}]
}
via via1 [expr {$divider_end - 1.0}] $yr(1)
rect m2 [expr {$divider_end - 1.13}] [expr {$yr(1) - 0.2}] [expr {$xpb + 0.2}] [expr {$yr(1) + 0.2}]

# foot of the divider out to the left margin, up on metal3 and along the top of the ring to the switch
set xfoot 2.9
set yfoot [expr {$yring1 + 0.4}]
via via1 [expr {$xa0 + 0.24}] $yr(13)
rect m2 [expr {$xfoot - 0.2}] [expr {$yr(13) - 0.2}] [expr {$xa0 + 0.37}] [expr {$yr(13) + 0.2}]
via via2 $xfoot $yr(13)
rect m3 [expr {$xfoot - 0.2}] [expr {$yr(13) - 0.2}] [expr {$xfoot + 0.2}] [expr {$yfoot + 0.2}]

# CHANNEL ABOVE THE ARRAY
set ymiller [expr {$yring1 + 1.0}]
set ypb [expr {$yring1 + 1.8}]

# AMPLIFIER AND SINK (p+ ring) AND MIRROR (n-well ring)
# Left column: the input pair over the NMOS mirror, both ABBA with a dummy at
# each end. Right column: the PMOS mirror over the sink. The PMOS mirror is
# in units of 4/1, M1 centred on M0: M7 M1 M7 M0 M7 M1 between dummies.
set xleft 4.0
set xright 54.0
set xjdrive 5.0
set xjmirror 5.8
set xjlow 34.5
set xjpb 45.0

# diffusion tops in line, the sink's gate track one pitch above the pb track
lassign [layer_box $nsink ndiff,ndiffc] - - - sinktop
lassign [layer_box $nsink polycont] - sinkgate
set ytop [expr {$ypb + 0.8 + 0.75 + $sinktop - $sinkgate}]
lassign [layer_box $nmirror ndiff,ndiffc] - - - top
set dummy {vss vss vss}
set m4 {vss mirror mirror}
set m5 {vss drive mirror}
set n1 [finger_row $nmirror 8.3 [expr {$ytop - $top}] 3.0 [list $dummy $m4 $m5 $m5 $m4 $dummy] \
    {vss mirror drive} {mirror vss}]
set n2 [finger_row $nsink 31.0 [expr {$ytop - $sinktop}] 1.5 {{vss low drive} {vss low drive}} \
    {vss low} {drive}]

# enable switches right of the sink: line clamp and the sink's gate, then the
# divider's foot and the inverter
lassign [layer_box $nswitch ndiff,ndiffc] - - - top
set n3 [finger_row $nswitch 36.5 [expr {$ytop - $top}] 1.5 {{vss low enb} {vss drive enb}} \
    {vss low drive} {enb}]
set n4 [finger_row $nswitch 48.0 [expr {$ytop - $top}] 1.5 {{vss foot en} {vss foot en} {vss enb en}} \
    {vss foot enb} {en}]
set nbottom [expr {$ytop - $sinktop + $sinkgate - 1.25}]
set ntop [expr {[dict get $n1 above,drive] + 0.8}]

# the pair's lowest gate track 0.8 um above the n-well ring
set yp [expr {$ntop + 2.2}]
lassign [layer_box $pin pdiff,pdiffc] - - - top
lassign [layer_box $pin polycont] - gate
set ytop [expr {$yp + 0.8 + 0.75 + 2 * 0.8 + $top - $gate}]
set dummy {vdd vdd vdd}
set m2 {tail drive ref}
set m3 {tail mirror sense}
set p2 [finger_row $pin 7.8 [expr {$ytop - $top}] 2.0 [list $dummy $m2 $m3 $m3 $m2 $dummy] \
    {vdd tail drive mirror} {ref sense vdd}]
lassign [layer_box $plvt pdiff,pdiffc] - - - top
set m0 {vdd pb pb}
set m1 {vdd tail pb}
set m7 {vdd low pb}
set p1 [finger_row $plvt 27.0 [expr {$ytop - $top}] 2.0 [list $dummy $m7 $m1 $m7 $m0 $m7 $m1 $dummy] \
    {vdd tail low pb} {pb vdd}]
# pb pull-up and the inverter's PMOS, under the n-well ring's widened end
lassign [layer_box $pswitch pdiff,pdiffc] - - - top
set p3 [finger_row $pswitch 48.0 [expr {$ytop - $top}] 1.5 {{vdd pb en} {vdd enb en}} \
    {vdd enb pb} {en}]
set ptop [expr {[dict get $p1 above,pb] + 0.8}]

# rings
setbox $xleft $nbottom $xright $ntop
sky130::subconn_guard_draw
ring_metal $xleft $nbottom $xleft $ntop
ring_metal $xright $nbottom $xright $ntop
setbox $xleft $yp $xright $ptop
sky130::nwell_draw
ring_metal $xleft $yp $xleft $ptop
ring_metal $xright $yp $xright $ptop
foreach x [list $xleft $xright] {
    rect m1 [expr {$x - 0.115}] $yring1 [expr {$x + 0.115}] [expr {$nbottom + 0.5}]
}

# supply tracks to the rings
proc ::track {rows key x0 x1} {
    set yt [dict get $rows $key]
    rect m2 $x0 [expr {$yt - 0.2}] $x1 [expr {$yt + 0.2}]
    return $yt
}
foreach x [list $xleft $xright] {
    via via1 $x [track $n1 above,vss $xleft $xright]
    via via1 $x [track $p2 above,vdd $xleft $xright]
}
via via1 $xleft [track $n1 below,vss $xleft [dict get $n1 left]]
via via1 $xleft [track $p2 below,vdd $xleft [dict get $p2 left]]
via via1 $xright [track $p1 below,vdd [dict get $p1 right] $xright]
track $p2 above,tail [dict get $p2 left] [dict get $p1 right]

# signal jumpers
set x0 [expr {$xjdrive - 0.2}]
jumper $xjdrive [list [track $n2 below,drive [expr {$xdrive - 0.2}] [dict get $n2 right]] \
    [track $n1 above,drive $x0 [dict get $n1 right]] [track $p2 above,drive $x0 [dict get $p2 right]]]
set x0 [expr {$xjmirror - 0.2}]
jumper $xjmirror [list [track $n1 below,mirror $x0 [dict get $n1 right]] \
    [track $n1 above,mirror $x0 [dict get $n1 right]] [track $p2 above,mirror $x0 [dict get $p2 right]]]
set x1 [expr {$xjpb + 0.2}]
jumper $xjpb [list [track $p1 below,pb [dict get $p1 left] $x1] [track $p1 above,pb [dict get $p1 left] $x1]]
set ylow [expr {$ptop + 0.8}]
jumper $xjlow [list [track $n2 above,low [dict get $n2 left] [expr {$xjlow + 0.2}]] [dict get $p1 above,low]]
rect m3 [expr {$xjlow - 0.2}] [dict get $p1 above,low] [expr {$xjlow + 0.2}] [expr {$ylow + 0.2}]

# taps from the array: ref and drive join their tracks, pb and miller run along the channel
set yt [track $p2 below,ref [expr {$xref - 0.2}] [dict get $p2 left]]
rect m2 [expr {$xref - 0.2}] $yref [expr {$xref + 0.2}] $yt
set yt [dict get $n2 below,drive]
rect m2 [expr {$xdrive - 0.2}] $yr(15) [expr {$xdrive + 0.2}] $yt
rect m2 [expr {$xmiller - 0.2}] $yr(16) [expr {$xmiller + 0.2}] [expr {$ymiller + 0.2}]
rect m2 [expr {$xpb - 0.2}] $yr(1) [expr {$xpb + 0.2}] [expr {$ypb + 0.2}]
rect m2 [expr {$xjpb - 0.2}] [expr {$ypb - 0.2}] [expr {$xpb + 0.2}] [expr {$ypb + 0.2}]
jumper $xjpb [list $ypb [dict get $p1 below,pb]]

# ENABLE WIRING
# enb joins the inverter's two drains to the switches' gate track between
# the rows, clear of the tail track and the pb jumper. The switches' low and
# drive tracks run left into the sink's and the mirror's, and the foot comes
# in on metal3 from the left margin.
set xjenb 43.5
set xjfoot 46.4
set xjen 52.5
track $n3 above,low 34.5 [dict get $n3 right]
track $n3 above,drive [dict get $n1 right] [dict get $n3 right]
jumper $xjenb [list [track $n3 below,enb [dict get $n3 left] [expr {$xjenb + 0.2}]] \
    [track $n4 above,enb [expr {$xjenb - 0.2}] [dict get $n4 right]] \
    [track $p3 above,enb [expr {$xjenb - 0.2}] [dict get $p3 right]]]
set yt [track $n4 above,foot [expr {$xjfoot - 0.2}] [dict get $n4 right]]
rect m3 [expr {$xfoot - 0.2}] [expr {$yfoot - 0.2}] [expr {$xjfoot + 0.2}] [expr {$yfoot + 0.2}]
rect m3 [expr {$xjfoot - 0.2}] [expr {$yfoot - 0.2}] [expr {$xjfoot + 0.2}] [expr {$yt + 0.2}]
via via2 $xjfoot $yt
set yt [track $p3 above,pb [expr {$xjpb - 0.2}] [dict get $p3 right]]
via via2 $xjpb $yt

# en from the top edge down to both gate tracks
set x1 [expr {$xjen + 0.2}]
jumper $xjen [list [track $n4 below,en [dict get $n4 left] $x1] [track $p3 below,en [dict get $p3 left] $x1]]

# sense from the left edge
set xsense 3.3
set ysense [track $p2 below,sense [expr {$xsense - 0.2}] [dict get $p2 left]]
via via2 $xsense $ysense
rect m3 0 [expr {$ysense - 0.2}] [expr {$xsense + 0.2}] [expr {$ysense + 0.2}]

# CAPACITORS
# Both top plates on low. C2 stays clear of the widened rings, and C1 still
# ends inside the array's width.
set c2x 62.0
set c2y [expr {$ypb + 1.0}]
set c1x [expr {$c2x + $c2 + 1.66 + 1.5 + 0.2}]
set c1y [expr {$yring1 + 0.8}]
mim_place $c2unit $c2 $c2 [expr {$c2x + $c2 / 2.0}] [expr {$c2y + $c2 / 2.0}] 0
mim_place $c1unit $c1w $c1l [expr {$c1x + $c1w / 2.0}] [expr {$c1y + $c1l / 2.0}] 0

# C2 bottom plate down to the miller track
rect m2 [expr {$xmiller - 0.2}] [expr {$ymiller - 0.2}] [expr {$c2x + 1.5}] [expr {$ymiller + 0.2}]
rect m3 [expr {$c2x + 0.8}] [expr {$ymiller - 0.25}] [expr {$c2x + 1.5}] $c2y
via via2 [expr {$c2x + 1.15}] $ymiller

# C1 bottom plate down to the ring under it
set yv1 $yring1
set yv2 [expr {$yring1 + 0.4}]
rect m2 $c1x [expr {$yv1 - 0.18}] [expr {$c1x + $c1w}] [expr {$yv2 + 0.18}]
rect m3 $c1x [expr {$yv2 - 0.25}] [expr {$c1x + $c1w}] $c1y
for {set x [expr {$c1x + 1.0}]} {$x < $c1x + $c1w - 1.0} {set x [expr {$x + 5.0}]} {
    via via1 $x $yv1
    via via2 [expr {$x + 0.6}] $yv2
}

# low: metal3 to the left edge, metal4 to the top plates
rect m3 0 [expr {$ylow - 0.2}] [expr {$xjlow + 0.2}] [expr {$ylow + 0.2}]
via via3 $xjlow $ylow
rect m4 [expr {$xjlow - 0.3}] [expr {$ylow - 0.3}] [expr {$c1x + 3.0}] [expr {$ylow + 0.3}]
rect m4 [expr {$c2x + 0.5}] [expr {$c2y + $c2 - 2.0}] [expr {$c2x + 3.0}] [expr {$ylow + 0.3}]
rect m4 [expr {$c1x + 0.5}] [expr {$c1y + $c1l - 2.0}] [expr {$c1x + 3.0}] [expr {$ylow + 0.3}]

# STRAPS AND PORTS
set width [expr {$xpb + 0.54}]
set height [expr {max($ylow + 1.5, $c1y + $c1l + 0.5) + 2.0}]
rect m1 0 0 $width 2.0
rect m2 0 0 $width 2.0
rect via1 0.2 0.3 [expr {$width - 0.2}] 1.7
rect m1 [expr {$xring0 - 0.115}] 1.9 [expr {$xring1 + 0.115}] $yring0
set ystrap [expr {$height - 2.0}]
rect m1 0 $ystrap $width $height
rect m2 0 $ystrap $width $height
rect via1 0.2 [expr {$ystrap + 0.3}] [expr {$width - 0.2}] [expr {$height - 0.3}]
foreach x [list $xleft $xright] {
    rect m1 [expr {$x - 0.115}] [expr {$ptop - 0.5}] [expr {$x + 0.115}] [expr {$ystrap + 0.1}]
}

portlabel vdd metal2 0 $ystrap $width $height 1
portlabel vss metal2 0 0 $width 2.0 2
portlabel low metal3 0 [expr {$ylow - 0.2}] 1.0 [expr {$ylow + 0.2}] 3
portlabel sense metal3 0 [expr {$ysense - 0.2}] 1.0 [expr {$ysense + 0.2}] 4
set yt [dict get $p3 below,en]
rect m3 [expr {$xjen - 0.2}] $yt [expr {$xjen + 0.2}] $height
portlabel en metal3 [expr {$xjen - 0.2}] [expr {$height - 1.0}] [expr {$xjen + 0.2}] $height 5

select top cell
save lowbias
puts "LOWBIAS bbox [box values]"
gds write lowbias.gds
quit -noprompt
