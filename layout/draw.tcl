if {[info exists env(LAYOUT_DIR)]} {set outdir $env(LAYOUT_DIR)} else {set outdir build/layout}
file mkdir $outdir
cd $outdir
snap internal

# GRID AND PAINT HELPERS
proc grid {v} {return [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc setbox {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc portlabel {name layer x1 y1 x2 y2 {index 0}} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

proc place {cell orient x y} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    } else {
        getcell $cell $orient child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    }
}

# Via with the kit's enclosures centred on x y: via1, via2 or via3
proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    setbox [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# Bounding box in um of some paint types in a cell, to wire to a generated device
proc layer_box {cell types} {
    set saved [cellname list window]
    load $cell
    select top cell
    select clear
    select area $types
    set found [select bbox]
    select clear
    load $saved
    return [lmap value $found {expr {$value / 200.0}}]
}

# Staggered vias from metal1 up to metal4, rising to the right from x
proc stack14 {x y1 y2} {
    rect m1 [expr {$x - 0.1}] [expr {$y1 - 0.1}] [expr {$x + 0.5}] [expr {$y2 + 0.1}]
    rect via1 $x $y1 [expr {$x + 0.4}] $y2
    rect m2 [expr {$x - 0.1}] [expr {$y1 - 0.1}] [expr {$x + 1.2}] [expr {$y2 + 0.1}]
    rect via2 [expr {$x + 0.7}] $y1 [expr {$x + 1.1}] $y2
    rect m3 [expr {$x + 0.6}] [expr {$y1 - 0.1}] [expr {$x + 2.0}] [expr {$y2 + 0.1}]
    rect via3 [expr {$x + 1.5}] $y1 [expr {$x + 1.9}] $y2
    rect m4 [expr {$x + 1.4}] [expr {$y1 - 0.1}] [expr {$x + 2.0}] [expr {$y2 + 0.1}]
}

# DEVICE CELLS FROM THE KIT GENERATORS
# The MIM generator's dialog check stops at 30 um, so the large units call its draw procedure directly.
proc mim_unit {name w l} {
    set saved [cellname list self]
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $l]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    property gencell sky130_fd_pr__cap_mim_m3_1
    property library sky130
    property parameters $parameters
    save $name
    load $saved
    return $name
}

proc gen_cell {top device args} {
    box values 0 0 0 0
    set before [cellname list children $top]
    magic::gencell sky130::$device tmp_[incr ::gen_count] {*}$args
    set cell ""
    foreach child [cellname list children $top] {
        if {[lsearch $before $child] < 0} {set cell $child}
    }
    select cell tmp_$::gen_count
    delete
    return $cell
}

# MIM unit placed by its capacitor centre; flipped units put their bottom contact on the left
# Returns capm x1 y1 x2 y2 of the placed unit
proc mim_place {cell w l cx cy flip} {
    set offset 0.73
    if {$flip} {
        place $cell 180 [expr {$cx - $offset}] $cy
    } else {
        place $cell "" [expr {$cx + $offset}] $cy
    }
    return [list [expr {$cx - $w / 2.0}] [expr {$cy - $l / 2.0}] [expr {$cx + $w / 2.0}] [expr {$cy + $l / 2.0}]]
}

# Horizontal res_high_po with its left pad at x; returns the right pad's x
proc resistor {cell length x y} {
    set half [expr {($length - 0.16) / 2.0 + 2.16}]
    place $cell 90 [expr {$x + $half}] $y
    return [expr {$x + 2 * $half}]
}
