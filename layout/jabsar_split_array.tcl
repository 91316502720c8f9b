# ------------------------------------------------------------------------
# jabsar_split_array.tcl  split capacitor arrays from the kit generators
# ------------------------------------------------------------------------

cellname rename (UNNAMED) jabsar_split_array
snap internal

# Bridge capacitor as generated. It is placed turned by a quarter, so the
# extractor reports this l as its w and this w as its l.
set bridge_w 2.38
set bridge_l 2.72

# ------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------
# Each side is drawn in its own x, which runs from the outer edge towards
# the block axis at x = axis. The p side lies left of the axis and the n
# side is its mirror image. The shared helpers take the block's x; those
# below take the side's x, and replace the shared ones of the same name.

source [file join [file dirname [info script]] draw.tcl]

set axis 44.3
set side -1

proc at {x} { return [expr {$::side * ($::axis - $x)}] }

proc wire {layer x1 y1 x2 y2} { rect $layer [at $x1] $y1 [at $x2] $y2 }

proc hwire {layer x1 x2 y width} {
    wire $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc vwire {layer x y1 y2 width} {
    wire $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc centred {x y w h} {
    set x [at $x]
    box [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]] \
        [um [expr {$x + $w / 2.0}]] [um [expr {$y + $h / 2.0}]]
}

# via1 with its metal1 pad stretched vertically, beside other strips
proc via1 {x y} {
    centred $x $y 0.26 0.26
    paint via1
    centred $x $y 0.26 0.36
    paint m1
    paint m2
}

# metal2 up to metal4
proc lift {x y} {
    via2 $x $y
    via3 $x $y
    centred $x $y 0.5 0.5
    paint m3
}


# ------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------
# Every capacitor is placed by the centre of its capm plate. The generator
# draws the metal3 plate 0.2 um round the capm and a contact strip on one
# side that lifts the metal3 plate to metal4. facing names where that strip
# points: towards the axis, away from it, or up.

proc mim_cell {w l} {
    global cells
    set key [list $w $l]
    if {![info exists cells($key)]} {
        lassign [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] \
            jabsar_split_array mimcap] cell plate
        set shift [expr {-([lindex $plate 0] + [lindex $plate 2]) / 2}]
        set cells($key) [list $cell $shift]
    }
    return $cells($key)
}

proc capacitor {x y facing {w 2.5} {l 2.5}} {
    global side
    lassign [mim_cell $w $l] cell shift
    set shift [expr {$shift / 200.0}]
    switch $facing {
        axis { set orient [expr {$side < 0 ? "0" : "h"}]; set x [expr {$x + $shift}] }
        out  { set orient [expr {$side < 0 ? "h" : "0"}]; set x [expr {$x - $shift}] }
        up   { set orient 270; set y [expr {$y + $shift}] }
    }
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um [at $x]] [um $y]
}

# +1 where the contact strip points towards the axis
proc direction {facing} { return [expr {$facing eq "axis" ? 1 : -1}] }

proc unit {x y facing} { capacitor $x $y $facing }

# A dummy has both plates tied by one metal4 sheet, from the far edge of
# the top plate's metal4 to the far edge of the contact strip's.
proc dummy {x y facing} {
    capacitor $x $y $facing
    set d [direction $facing]
    wire m4 [expr {$x - $d * 1.055}] [expr {$y - 1.39}] [expr {$x + $d * 2.89}] [expr {$y + 1.39}]
}

# ------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------
# Columns alternate so that contact strips face each other in pairs and
# top plates face each other between pairs. Column -1 and column 8 are
# the ring, and each side's column 8 meets the other side's at the axis.
# The wider gap above the bridge row holds the top link, the vss pads and
# a metal3 shield, which must keep 1.2 um from every MIM bottom plate
# (capm.2b).

set columns {-4.1 out  0 axis  6.2 out  10.3 axis  16.5 out  20.6 axis
             26.8 out  30.9 axis  37.1 out  41.2 axis}
set ring_x      [lrange $columns 0 1]
set inner_x     [lrange $columns 18 19]
set array_x     [lrange $columns 2 17]
set array_right 37.6
set ring_left   -6.99
set ring_right  44.0

set ring_top    0
set main_rows   {-4.1 -8.2 -12.3 -16.4}
set bridge_y    -23.5
set bridge_x    16.3
set bridge_col  16.5
set spare_col   20.6
set shield_y    -26.35
set sub_rows    {-29.2 -33.3 -37.4 -41.5}
set ring_bottom -45.6

# Bits by column and row, x for the mixed column. Bits 9 and 8 sit
# symmetrically about the array's centre, and d is a dummy.
set main_bits {9 8 9 7 x 9 8 9}
set main_mixed {6 5 t 6}
set sub_bits {4 3 4 2 x 4 3 4}
set sub_mixed {d 1 0 1}

# connector rows between plates, and the bus rows outside the ring
set top_end     -1.69
set top_link    -19.96
set pad_y       -19.21
set va_link     -35.35
# top risers midway between facing top plates, the last one out to the pin
set risers      {}
foreach {x1 f1 x2 f2} $columns { lappend risers [expr {($x1 + $x2) / 2.0}] }
set exit_x      [lindex $risers end]
set main_bus    {9 2.8  8 3.5  7 4.2  6 4.9  5 5.6  t 6.3}
set sub_bus     {4 -48.4  3 -49.1  2 -49.8  1 -50.5  0 -51.2}
set bus_start   -6.9

# reset device
set device_x    -9.6
set device_y    -36.4
set stack_x     -7.7

# ------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------

proc mos {type x y w l} {
    global devices
    set key [list $type $w $l]
    if {![info exists devices($key)]} {
        lassign [generate $type [list w $w l $l nf 1 topc 1 botc 0 guard 0] \
            jabsar_split_array \
            [list [expr {[string match *pfet* $type] ? "pdiff" : "ndiff"}] \
            polycont]] cell diffusion contact
        set centre [expr {([lindex $diffusion 1] + [lindex $diffusion 3]) / 2}]
        set gate [expr {([lindex $contact 1] + [lindex $contact 3]) / 2 - $centre}]
        set devices($key) [list $cell $centre [expr {$gate / 200.0}]]
    }
    lassign $devices($key) cell centre gate
    box 0 0 0 0
    getcell $cell 0 child 0 0 parent [um [at $x]] \
        [format %di [expr {round($y * 200) - $centre}]]
    return $gate
}

# tap ring by its centreline in the side's x
proc side_ring {x1 y1 x2 y2 well} { ring [at $x1] $y1 [at $x2] $y2 $well }

# ------------------------------------------------------------------------
# Array of one side
# ------------------------------------------------------------------------

# bottom-plate lines of one column on metal2, under the contact strips
proc bottom_lines {x facing rows bits buses downwards} {
    global bus_end
    set d [direction $facing]

    # The line that passes most units runs farthest from the top plates,
    # because a line couples to top a little at every unit it passes.
    set reach {}
    foreach bit $bits {
        if {$bit eq "d" || [lsearch -index 0 $reach $bit] >= 0} { continue }
        if {$downwards} {
            set passed [expr {[llength $bits] - [lsearch $bits $bit]}]
        } else {
            set passed [expr {[lindex [lsearch -all $bits $bit] end] + 1}]
        }
        lappend reach [list $bit $passed]
    }
    set order {}
    foreach pair [lsort -integer -index 1 $reach] { lappend order [lindex $pair 0] }
    set offsets [dict get {1 {1.85} 2 {1.75 2.35} 3 {1.65 2.15 2.65}} [llength $order]]
    foreach bit $order offset $offsets {
        set xl [expr {$x + $d * $offset}]
        set ys {}
        foreach y $rows b $bits {
            if {$b eq $bit} { via2 $xl $y; lappend ys $y }
        }
        set yb [dict get $buses $bit]
        if {$downwards} {
            vwire m2 $xl [expr {$yb - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] 0.28
        } else {
            vwire m2 $xl [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$yb + 0.2}] 0.28
        }
        via2 $xl $yb
        set bus_end($bit) [expr {max([info exists bus_end($bit)] ? $bus_end($bit) : -100, $xl)}]
    }
}

proc array_side {} {
    global axis ring_x inner_x array_x array_right ring_left ring_right \
        ring_top main_rows bridge_y bridge_x bridge_col spare_col shield_y sub_rows \
        ring_bottom main_bits main_mixed sub_bits sub_mixed top_end top_link pad_y \
        va_link main_bus sub_bus bus_start bus_end bridge_w bridge_l stack_x risers exit_x
    array unset bus_end

    # dummy ring
    set all_rows [concat $ring_top $main_rows $bridge_y $sub_rows $ring_bottom]
    foreach {x facing} [concat $ring_x $inner_x] {
        foreach y $all_rows { dummy $x $y $facing }
    }
    foreach {x facing} $array_x {
        dummy $x $ring_top $facing
        dummy $x $ring_bottom $facing
    }

    # main array, bridge row and sub-array
    foreach {x facing} $array_x bit $main_bits {
        foreach y $main_rows { unit $x $y $facing }
    }
    foreach {x facing} $array_x bit $sub_bits {
        if {$bit eq "x"} {
            foreach y $sub_rows b $sub_mixed {
                if {$b eq "d"} { dummy $x $y $facing } else { unit $x $y $facing }
            }
        } else {
            foreach y $sub_rows { unit $x $y $facing }
        }
        if {$x != $bridge_col} { dummy $x $bridge_y $facing }
    }
    capacitor $bridge_x $bridge_y up $bridge_w $bridge_l

    # top plates on metal4
    # Every main unit must see the same top wiring, because wiring between
    # top and a bottom plate adds to that bit alone. So each column runs
    # the full height, and a riser sits in every gap where top plates face,
    # the ring's two included. They meet in a link below the main array,
    # where no bottom line passes, and the last riser leaves through the
    # ring beyond the ends of the buses.
    foreach {x facing} $array_x {
        set yl $top_link
        if {$x == $bridge_col} { set yl [expr {$bridge_y + $bridge_w / 2.0 + 1.4}] }
        vwire m4 $x $top_end $yl 1.0
    }
    foreach x $risers { vwire m4 $x $top_end $top_link 0.6 }
    hwire m4 [expr {[lindex $risers 0] - 0.3}] [expr {$exit_x + 0.3}] $top_link 0.3
    vwire m4 $exit_x $top_link 6.65 0.6

    # vss pads between the bottom row's contact strips and the link
    foreach {x1 f1 x2 f2} $array_x {
        set xc [expr {($x1 + $x2) / 2.0}]
        hwire m4 [expr {$xc - 1.9}] [expr {$xc + 1.9}] $pad_y 0.6
        foreach dx {-1.2 0 1.2} { via3 [expr {$xc + $dx}] $pad_y }
    }

    # va on metal4, out through the ring to the reset device
    foreach {x facing} $array_x bit $sub_bits {
        set yt [lindex $sub_rows 0]
        if {$bit eq "x"} { set yt [lindex $sub_rows 1] }
        if {$x == $bridge_col} { set yt $bridge_y }
        vwire m4 $x $yt [lindex $sub_rows end] 0.4
    }
    hwire m4 [expr {$stack_x - 0.25}] $array_right $va_link 0.3

    # bottom plates
    foreach {x facing} $array_x bit $main_bits {
        set bits [expr {$bit eq "x" ? $main_mixed : [lrepeat 4 $bit]}]
        bottom_lines $x $facing $main_rows $bits $main_bus 0
    }
    foreach {bit y} $main_bus { hwire m3 $bus_start [expr {$bus_end($bit) + 0.2}] $y 0.3 }
    array unset bus_end
    foreach {x facing} $array_x bit $sub_bits {
        set bits [expr {$bit eq "x" ? $sub_mixed : [lrepeat 4 $bit]}]
        bottom_lines $x $facing $sub_rows $bits $sub_bus 1
    }
    foreach {bit y} $sub_bus { hwire m3 $bus_start [expr {$bus_end($bit) + 0.2}] $y 0.3 }

    # vss on metal4: ring rows, ring columns, bridge row and the spare
    # dummy. The ring is opened where top and va leave, and the bridge row
    # stops short of the bridge capacitor.
    set left_of_exit  [expr {$exit_x - 0.75}]
    set right_of_exit [expr {$exit_x + 0.75}]
    set left_of_bridge [expr {$bridge_col - 3.31}]
    set right_of_bridge [expr {$spare_col - 1.055}]
    wire m4 $ring_left [expr {$ring_top - 1.0}] $left_of_exit [expr {$ring_top + 1.0}]
    wire m4 $right_of_exit [expr {$ring_top - 1.0}] $axis [expr {$ring_top + 1.0}]
    wire m4 $ring_left [expr {$ring_bottom - 1.0}] $axis [expr {$ring_bottom + 1.0}]
    wire m4 $ring_left [expr {$bridge_y - 1.0}] $left_of_bridge [expr {$bridge_y + 1.0}]
    wire m4 $right_of_bridge [expr {$bridge_y - 1.0}] $axis [expr {$bridge_y + 1.0}]
    set xr [lindex $ring_x 0]
    vwire m4 $xr [lindex $sub_rows 1] $ring_top 2.0
    vwire m4 $xr $ring_bottom [lindex $sub_rows 2] 2.0
    vwire m4 [lindex $inner_x 0] $ring_bottom $ring_top 2.0
    foreach y $all_rows { wire m4 $ring_right [expr {$y - 1.0}] $axis [expr {$y + 1.0}] }
    vwire m4 $spare_col [lindex $sub_rows 0] $bridge_y 1.0

    # Shields on both sides of the bridge row, so that no array plate sees
    # the bridge capacitor's metal3 plate, which is top. The upper one also
    # ties the pads.
    foreach y [list $shield_y $pad_y] {
        hwire m3 [expr {$xr - 1.0}] $axis $y 0.3
        via3 $xr $y
        via3 [lindex $inner_x 0] $y
    }
}

# ------------------------------------------------------------------------
# va reset devices
# ------------------------------------------------------------------------
# Each sits just outside its ring, level with its sub-array, and va goes
# up from the drain to the metal4 line through the ring.

proc reset_p {} {
    global device_x device_y stack_x va_link
    set x $device_x
    set y $device_y
    set gate [mos sky130_fd_pr__nfet_01v8 $x $y 0.42 0.5]

    # source to the ring, drain down to its via
    wire m1 [expr {$x - 0.51}] [expr {$y - 1.0}] [expr {$x - 0.28}] $y
    wire m1 [expr {$x + 0.28}] [expr {$y - 0.6}] [expr {$x + 0.51}] $y
    via1 [expr {$x + 0.395}] [expr {$y - 0.45}]
    hwire m2 [expr {$x + 0.395}] $stack_x [expr {$y - 0.45}] 0.3
    lift $stack_x [expr {$y - 0.45}]
    vwire m4 $stack_x [expr {$y - 0.45}] $va_link 0.5

    # gate out to the pin
    via1 $x [expr {$y + $gate}]
    hwire m2 $x -11.8 [expr {$y + $gate}] 0.3

    side_ring [expr {$x - 1.2}] [expr {$y - 1.0}] [expr {$x + 1.2}] [expr {$y + 1.2}] p

    # ring to the vss sheet of the ring dummy next to it
    set xv [expr {$x + 0.8}]
    via1 $xv [expr {$y - 1.0}]
    lift $xv [expr {$y - 1.0}]
    wire m4 [expr {$xv - 0.2}] [expr {$y - 1.5}] -6.5 [expr {$y - 1.1}]
    vwire m4 $xv [expr {$y - 1.5}] [expr {$y - 1.0}] 0.4
    return $gate
}

proc reset_n {} {
    global device_x device_y stack_x va_link
    set x $device_x
    set y $device_y
    set gate [mos sky130_fd_pr__pfet_01v8 $x $y 0.84 0.5]

    # drain to va, source out to vref
    wire m1 [expr {$x + 0.28}] [expr {$y - 0.68}] [expr {$x + 0.51}] $y
    wire m1 [expr {$x - 0.51}] [expr {$y - 0.68}] [expr {$x - 0.28}] $y
    via1 [expr {$x + 0.395}] [expr {$y - 0.5}]
    hwire m2 [expr {$x + 0.395}] $stack_x [expr {$y - 0.5}] 0.3
    lift $stack_x [expr {$y - 0.5}]
    vwire m4 $stack_x [expr {$y - 0.5}] $va_link 0.5
    via1 [expr {$x - 0.395}] [expr {$y - 0.5}]
    hwire m2 [expr {$x - 0.395}] -11.8 [expr {$y - 0.5}] 0.3

    # gate and well tap out to their pins
    via1 $x [expr {$y + $gate}]
    hwire m2 $x -11.8 [expr {$y + $gate}] 0.3
    side_ring [expr {$x - 1.3}] [expr {$y - 1.1}] [expr {$x + 1.3}] [expr {$y + 1.4}] n
    via1 [expr {$x - 1.3}] [expr {$y + 1.4}]
    hwire m2 [expr {$x - 1.3}] -11.8 [expr {$y + 1.4}] 0.3
    return $gate
}

# ------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------

set side -1
array_side
set gate_p [reset_p]
set side 1
array_side
set gate_n [reset_n]

# ------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------
# Port numbers follow the schematic's port order.

set index 0
foreach {name side layer x y} [list \
        vdd   1  metal2 -11.6 [expr {$device_y + 1.4}] \
        vss   1  metal4 $axis $ring_top \
        vref  1  metal2 -11.6 [expr {$device_y - 0.5}] \
        rst   -1 metal2 -11.6 [expr {$device_y + $gate_p}] \
        rstb  1  metal2 -11.6 [expr {$device_y + $gate_n}]] {
    mark $name $layer $x $y [incr index]
}
foreach {side suffix} {-1 p 1 n} {
    mark top_$suffix metal4 $exit_x 6.5 [incr index]
    mark va_$suffix metal4 -7.0 $va_link [incr index]
    foreach bit {9 8 7 6 5} {
        mark bot$suffix$bit metal3 [expr {$bus_start + 0.2}] [dict get $main_bus $bit] [incr index]
    }
    foreach bit {4 3 2 1 0} {
        mark bot$suffix$bit metal3 [expr {$bus_start + 0.2}] [dict get $sub_bus $bit] [incr index]
    }
    mark bot${suffix}t metal3 [expr {$bus_start + 0.2}] [dict get $main_bus t] [incr index]
}

select top cell
gds write jabsar_split_array
quit -noprompt
