# ------------------------------------------------------------------------
# draw.tcl  drawing helpers shared by the layout scripts
# ------------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {x y w h} {
    box [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]] \
        [um [expr {$x + $w / 2.0}]] [um [expr {$y + $h / 2.0}]]
}

proc via1 {x y} { centred $x $y 0.26 0.26; sky130::via1_draw }

proc via2 {x y} { centred $x $y 0.28 0.28; sky130::via2_draw }

proc via3 {x y} { centred $x $y 0.32 0.32; sky130::via3_draw }

# via1 with both metals stretched vertically, for strips 0.44 um apart
proc via1v {x y} {
    centred $x $y 0.26 0.26
    paint via1
    centred $x $y 0.26 0.36
    paint m1
    paint m2
}

# horizontal and vertical wires by centreline
proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc mark {name layer x y {port 0}} {
    centred $x $y 0.1 0.1
    label $name c $layer
    if {$port > 0} { port make $port }
}

# Tap ring by its centreline. Metal1 runs all round on top of the kit's tap
# ring, so wires and dummies join it anywhere.
proc ring {x1 y1 x2 y2 well} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    if {$well eq "n"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
}

# via stack from metal1 up to metal 2, 3 or 4, starting with the given via1
proc stack {x y top {first via1}} {
    $first $x $y
    if {$top >= 3} { via2 $x $y }
    if {$top >= 4} {
        via3 $x $y
        centred $x $y 0.5 0.5
        paint m3
    }
}

# horizontal tap strip with the same build-up as a ring side, its metal1
# half as wide as given
proc tap_strip {x1 x2 y well {metal 0.115}} {
    set tap [expr {$well eq "n" ? "nsd" : "psd"}]
    set cut [expr {$well eq "n" ? "nsc" : "psc"}]
    rect $tap $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $cut [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y - $metal}] [expr {$x2 + 0.115}] [expr {$y + $metal}]
}

# ------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------
# Generates a device of the kit, with the given parameters over its
# defaults, into a cell of its own, and returns the cell's name followed by
# the bounding box, in internal units, of each layer asked for. parent is
# the cell being drawn, which is loaded again at the end.
proc generate {type params parent {layers {}}} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type generated {*}[dict merge \
        [sky130::${type}_defaults] $params]
    set cell [instance list celldef generated]
    select cell generated
    delete
    set boxes {}
    if {[llength $layers] > 0} {
        load $cell
        foreach layer $layers {
            box values -100000 -100000 100000 100000
            select area $layer
            lappend boxes [select bbox]
            select clear
        }
        load $parent
    }
    return [list $cell {*}$boxes]
}
