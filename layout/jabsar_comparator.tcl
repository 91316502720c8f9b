# ------------------------------------------------------------------------
# jabsar_comparator.tcl  comparator core layout from the kit generators
# ------------------------------------------------------------------------

cellname rename (UNNAMED) jabsar_comparator
snap internal

# ------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------
# Each parameter set is generated once, then placed with its diffusion
# centred on the given point. A gate contacted on one side only shifts
# the generator's origin off the diffusion centre.

proc mos {type x y w l nf topc botc {orient 0}} {
    global devices
    set key [list $type $w $l $nf $topc $botc]
    if {![info exists devices($key)]} {
        lassign [generate $type \
            [list w $w l $l nf $nf topc $topc botc $botc guard 0] \
            jabsar_comparator \
            [expr {[string match *pfet* $type] ? "pdiff" : "ndiff"}]] \
            cell diffusion
        set devices($key) [list $cell \
            [expr {([lindex $diffusion 1] + [lindex $diffusion 3]) / 2}]]
    }
    lassign $devices($key) cell offset
    if {$orient eq "v"} { set offset [expr {-$offset}] }
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] \
        [format %di [expr {round($y * 200) - $offset}]]
}

proc mim {x y orient} {
    global devices
    if {![info exists devices(mim)]} {
        set devices(mim) [generate sky130_fd_pr__cap_mim_m3_1 {w 7 l 7} \
            jabsar_comparator]
    }
    box 0 0 0 0
    getcell $devices(mim) $orient child 0 0 parent [um $x] [um $y]
}

# ------------------------------------------------------------------------
# Preamplifier
# ------------------------------------------------------------------------
# Rows from the bottom: tail units, input pair with a clamp at each side,
# diode loads, cross-coupled loads. Every matched row is A B B A with end
# dummies, A gates contacted on top and B gates below, so both devices see
# the same surroundings. The two load rows share one column grid, and the
# cross-coupled B gates land on the diode row's outn bar.

set pair_pitch  0.79
set load_pitch  1.29

proc preamp {y0} {
    global pair_pitch load_pitch
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8

    # tail units and their dummies
    set yt [expr {$y0 + 2.1}]
    mos $nfet 0 $yt 2 1 4 0 1
    foreach side {-1 1} {
        mos $nfet [expr {$side * 3.85}] $yt 2 1 1 1 1
        rect m1 [expr {$side * 3.09}] [expr {$yt - 1.39}] [expr {$side * 5.35}] [expr {$yt + 1.39}]
    }
    rect m1 -2.415 [expr {$yt - 1.45}] 2.415 [expr {$yt - 1.16}]
    hwire m2 -5.35 5.35 [expr {$yt - 0.4}] 0.36
    foreach x {-5.35 -2.58 0 2.58 5.35} { via1 $x [expr {$yt - 0.4}] }
    hwire m2 -1.29 1.29 [expr {$yt + 0.4}] 0.36
    foreach x {-1.29 1.29} { via1 $x [expr {$yt + 0.4}] }
    stack 0 [expr {$yt - 1.305}] 3

    # input pair
    set yp [expr {$y0 + 6.35}]
    foreach side {-1 1} {
        mos $nlvt [expr {$side * 3 * $pair_pitch}] $yp 2.5 0.5 2 1 0
        mos $nlvt [expr {$side * $pair_pitch}] $yp 2.5 0.5 2 0 1
        mos $nlvt [expr {$side * 4.2}] $yp 2.5 0.5 1 1 1
        rect m1 [expr {$side * 3.69}] [expr {$yp - 1.64}] [expr {$side * 5.35}] [expr {$yp + 1.64}]
    }
    rect m1 -2.995 [expr {$yp + 1.41}] 2.995 [expr {$yp + 1.70}]
    rect m1 -1.415 [expr {$yp - 1.70}] 1.415 [expr {$yp - 1.41}]
    hwire m2 -3.16 3.16 [expr {$yp - 0.7}] 0.36
    foreach k {0 2 4 6 8} { via1 [expr {($k - 4) * $pair_pitch}] [expr {$yp - 0.7}] }
    hwire m2 -8.7 6.285 $yp 0.36
    foreach k {3 5} { via1 [expr {($k - 4) * $pair_pitch}] $yp }
    hwire m2 -6.285 8.7 [expr {$yp + 0.7}] 0.36
    foreach k {1 7} { via1 [expr {($k - 4) * $pair_pitch}] [expr {$yp + 0.7}] }
    vwire m2 0 [expr {$yt + 0.4}] [expr {$yp - 0.7}] 0.3
    via1 -2.8 [expr {$yp + 1.555}]
    via1 1.2 [expr {$yp - 1.555}]
    ring -5.35 $y0 5.35 [expr {$y0 + 8.5}] p

    # output swing clamp beside the pair, on the output lines
    foreach side {-1 1} { clamp $side [expr {$yp + 0.35}] }

    # diode loads, A4 B4 B4 A4
    set yd [expr {$y0 + 11.23}]
    foreach side {-1 1} {
        mos $pfet [expr {$side * 6 * $load_pitch}] $yd 1 1 4 1 0
        mos $pfet [expr {$side * 2 * $load_pitch}] $yd 1 1 4 0 1
        mos $pfet [expr {$side * 11.56}] $yd 1 1 1 0 1
        foreach c {1 3} {
            set x [expr {$side * (8 - $c) * $load_pitch}]
            rect m1 [expr {$x - 0.115}] [expr {$yd + 0.4}] [expr {$x + 0.115}] [expr {$yd + 0.8}]
        }
        foreach c {5 7} {
            set x [expr {$side * (8 - $c) * $load_pitch}]
            rect m1 [expr {$x - 0.115}] [expr {$yd - 0.8}] [expr {$x + 0.115}] [expr {$yd - 0.4}]
        }
    }
    rect m1 -4.995 [expr {$yd - 0.995}] 4.995 [expr {$yd - 0.705}]
    rect m1 -10.155 [expr {$yd + 0.705}] 10.155 [expr {$yd + 1.145}]
    hwire m2 -12.91 12.91 $yd 0.36
    foreach c {0 2 4 6 8 10 12 14 16} { via1 [expr {($c - 8) * $load_pitch}] $yd }
    foreach x {-12.91 12.91} { via1 $x $yd }

    # cross-coupled loads, A3 B3 B3 A3, drains at the even columns
    set yx [expr {$yd + 1.85}]
    foreach side {-1 1} {
        mos $pfet [expr {$side * 4.5 * $load_pitch}] $yx 1 1 3 1 0
        mos $pfet [expr {$side * 1.5 * $load_pitch}] $yx 1 1 3 0 1
        mos $pfet [expr {$side * 8.98}] $yx 1 1 1 1 0
        foreach c {0 2} {
            set x [expr {$side * (6 - $c) * $load_pitch}]
            rect m1 [expr {$x - 0.115}] [expr {$yd + 1.05}] [expr {$x + 0.115}] [expr {$yx - 0.4}]
        }
        set x [expr {$side * 2 * $load_pitch}]
        rect m1 [expr {$x - 0.115}] [expr {$yx + 0.4}] [expr {$x + 0.115}] [expr {$yx + 0.8}]
        rect m1 [expr {$side * 10.8}] [expr {$yd - 0.935}] [expr {$side * 12.91}] [expr {$yx + 0.935}]
        rect m1 [expr {$side * 8.22}] [expr {$yx - 0.5}] [expr {$side * 10.8}] [expr {$yx + 0.935}]
    }
    rect m1 -0.115 [expr {$yx + 0.4}] 0.115 [expr {$yx + 0.8}]
    rect m1 -7.575 [expr {$yx + 0.705}] 7.575 [expr {$yx + 0.995}]
    hwire m2 -12.91 12.91 $yx 0.36
    foreach c {1 3 5 7 9 11} { via1 [expr {($c - 6) * $load_pitch}] $yx }
    foreach x {-12.91 -8.98 8.98 12.91} { via1 $x $yx }
    ring -12.91 [expr {$yd - 1.43}] 12.91 [expr {$yx + 1.39}] n

    # load outputs to the side trunks
    via1 -2.2 [expr {$yd - 0.85}]
    hwire m2 -8.7 -2.07 [expr {$yd - 0.85}] 0.36
    via1 4.8 [expr {$yd + 0.925}]
    hwire m2 4.67 8.7 [expr {$yd + 0.925}] 0.36
    via1 -4.8 [expr {$yx + 0.85}]
    hwire m2 -8.7 -4.67 [expr {$yx + 0.85}] 0.36
    foreach y [list $yp [expr {$yd - 0.85}] [expr {$yx + 0.85}]] { via2 -8.7 $y }
    foreach y [list [expr {$yp + 0.7}] [expr {$yd + 0.925}]] { via2 8.7 $y }
    vwire m3 -8.7 [expr {$yp - 0.2}] [expr {$yx + 1.05}] 0.4
    vwire m3 8.7 [expr {$yp + 0.5}] [expr {$yd + 1.125}] 0.4
}

# Output clamp of one side, in a p-tap ring that shares a side with the
# pair's ring. The outer column is the drain, strapped to the gate, and
# each column drops a via onto its own output line (outp at y - 0.35,
# outn at y + 0.35).
proc clamp {side y} {
    set xc [expr {$side * 6.55}]
    mos sky130_fd_pr__nfet_01v8_lvt $xc $y 1 0.5 1 1 0
    set xo [expr {$xc + $side * 0.395}]
    set xi [expr {$xc - $side * 0.395}]
    rect m1 [expr {$xo - 0.115}] [expr {$y + 0.4}] [expr {$xo + 0.115}] [expr {$y + 0.89}]
    rect m1 $xc [expr {$y + 0.66}] [expr {$xo + $side * 0.115}] [expr {$y + 0.89}]
    set drain [expr {$side < 0 ? -0.35 : 0.35}]
    via1 $xo [expr {$y + $drain}]
    via1 $xi [expr {$y - $drain}]
    ring [expr {$side * 5.35}] [expr {$y - 1.1}] [expr {$side * 7.75}] [expr {$y + 1.2}] p
}

# ------------------------------------------------------------------------
# Offset switch with its half-size dummy
# ------------------------------------------------------------------------
# Drawn for the right side and mirrored by side = -1. The storage node is
# a metal1 bar on top of both devices, lifted to metal3 at yc, where it
# meets the capacitor's top plate. Gates are contacted below and leave
# downwards on metal2, away from the storage node.

proc sampling_switch {side yc link} {
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set xd [expr {$side * 10.7}]
    set xs [expr {$side * 11.9}]
    mos $nlvt $xd [expr {$yc - 0.95}] 1 0.15 1 0 1
    mos $nlvt $xs [expr {$yc - 1.45}] 2 0.15 1 0 1
    foreach x [list [expr {$xd - 0.22}] [expr {$xd + 0.22}] [expr {$xs - $side * 0.22}]] {
        rect m1 [expr {$x - 0.115}] [expr {$yc - 0.5}] [expr {$x + 0.115}] $yc
    }
    rect m1 [expr {$side * 10.365}] [expr {$yc - 0.15}] [expr {$side * 11.795}] [expr {$yc + 0.15}]
    stack [expr {$side * 11.3}] $yc 3

    # source to the vcm riser
    set xo [expr {$xs + $side * 0.22}]
    via1 $xo [expr {$yc - 1.45}]
    hwire m2 $xo [expr {$side * 13.6}] [expr {$yc - 1.45}] 0.36

    # gate pads lifted to metal2
    rect m1 [expr {$xs - 0.145}] [expr {$yc - 2.9}] [expr {$xs + 0.145}] [expr {$yc - 2.61}]
    via1 $xs [expr {$yc - 2.755}]
    rect m1 [expr {$xd - 0.145}] [expr {$yc - 1.9}] [expr {$xd + 0.145}] [expr {$yc - 1.61}]
    via1 $xd [expr {$yc - 1.755}]

    ring [expr {$side * 9.9}] [expr {$yc - 3.3}] [expr {$side * 12.75}] [expr {$yc + 0.6}] p
    if {$link} {
        via1 [expr {$side * 9.9}] [expr {$yc - 3.3}]
        via1 [expr {$side * 5.35}] [expr {$yc - 3.3}]
        hwire m2 [expr {$side * 5.35}] [expr {$side * 9.9}] [expr {$yc - 3.3}] 0.36
    }
}

# storage capacitor pair, top plates facing the amplifier
proc capacitors {yc} {
    mim -18.03 $yc h
    mim 18.03 $yc 0
    foreach side {-1 1} {
        set xe [expr {$side * 12.25}]
        rect m4 [expr {$side * 14.0}] [expr {$yc - 1.0}] [expr {$xe}] [expr {$yc + 1.0}]
        centred $xe $yc 0.32 0.32
        sky130::via3_draw
        hwire m3 $xe [expr {$side * 9.6}] $yc 0.3
    }
}

# route from a capacitor node at yc to a gate bar via at (xg, yg)
proc gate_route {side yc yg xg layer} {
    set xr [expr {$side * 9.6}]
    vwire m3 $xr [expr {$yc - 0.15}] [expr {$yg + 0.15}] 0.3
    vwire m3 $xr [expr {$yc + 0.15}] [expr {$yg - 0.15}] 0.3
    if {$layer == 2} {
        via2 $xr $yg
        hwire m2 $xr $xg $yg 0.36
    } else {
        hwire m3 $xr $xg $yg 0.3
    }
}

# ------------------------------------------------------------------------
# Bias reference
# ------------------------------------------------------------------------

proc bias {} {
    set nfet sky130_fd_pr__nfet_01v8
    set ym -3.3
    mos $nfet 0 $ym 2 1 1 0 1
    foreach side {-1 1} {
        mos $nfet [expr {$side * 1.88}] $ym 2 1 1 1 1
        rect m1 [expr {$side * 1.12}] [expr {$ym - 1.39}] [expr {$side * 4.7}] [expr {$ym + 1.39}]
    }
    rect m1 -0.76 [expr {$ym - 1.39}] -0.3 [expr {$ym - 0.95}]
    rect m1 -0.48 [expr {$ym - 1.45}] 0.48 [expr {$ym - 1.16}]
    stack 0 [expr {$ym - 1.305}] 3
    via1 0.645 $ym
    hwire m2 0.645 4.7 $ym 0.36
    via1 4.7 $ym
    ring -4.7 -5.4 4.7 -1.0 p
}

# ------------------------------------------------------------------------
# Latch
# ------------------------------------------------------------------------
# StrongARM core on the axis, the set side on the left and the reset side
# on the right. Row R holds the upper nfets with gates on top, row Q the
# pfets with gates below, and the gate straps and the metal3 tracks share
# the channel between them.

set track(xp)     8.9
set track(setb)   9.6
set track(rstb)   10.3
set track(strobe) 11.0
set track(set)    11.7
set track(q)      12.4
set track(qb)     13.1

set row_r  8.0
set row_q  14.1

proc upper_n {y0 x w} {
    global row_r
    mos sky130_fd_pr__nfet_01v8 $x [expr {$y0 + $row_r - $w / 2.0}] $w 0.15 1 1 0
}
proc upper_p {y0 x w} {
    global row_q
    mos sky130_fd_pr__pfet_01v8 $x [expr {$y0 + $row_q + $w / 2.0}] $w 0.15 1 0 1
}

# supply strips: nfet sources down to the tap at 6.5, pfet sources up to 16.7
proc to_vss {y0 x} {
    global row_r
    rect m1 [expr {$x - 0.115}] [expr {$y0 + 6.5}] [expr {$x + 0.115}] [expr {$y0 + $row_r - 0.2}]
}
proc to_vdd {y0 x} {
    global row_q
    rect m1 [expr {$x - 0.115}] [expr {$y0 + $row_q + 0.2}] [expr {$x + 0.115}] [expr {$y0 + 16.7}]
}

# gate strap between a row R pad and a row Q pad
proc strap {y0 x} {
    global row_r row_q
    rect m1 [expr {$x - 0.145}] [expr {$y0 + $row_r + 0.16}] [expr {$x + 0.145}] [expr {$y0 + $row_q - 0.205}]
}

# metal1 tab from a strap to a via stack on a track
proc tab {y0 x xv net} {
    global track
    set y [expr {$y0 + $track($net)}]
    rect m1 $x [expr {$y - 0.13}] [expr {$xv + ($xv > $x ? 0.13 : -0.13)}] [expr {$y + 0.13}]
    via1v $xv $y
    via2 $xv $y
}

# metal2 riser from a strip at ys to a track
proc riser {y0 x ys net} {
    global track
    set y [expr {$y0 + $track($net)}]
    via1v $x [expr {$y0 + $ys}]
    vwire m2 $x [expr {$y0 + $ys}] $y 0.26
    via2 $x $y
}

proc latch {y0} {
    global track row_r row_q
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt

    # clocked tail
    set yt [expr {$y0 + 1.5}]
    foreach side {-1 1} { mos $nfet [expr {$side * 0.55}] $yt 1 0.15 1 0 1 }
    rect m1 -0.695 [expr {$yt - 0.95}] 0.695 [expr {$yt - 0.66}]
    hwire m2 -9.9 9.9 [expr {$yt - 0.25}] 0.36
    foreach x {-9.9 -0.77 0.77 9.9} { via1 $x [expr {$yt - 0.25}] }
    hwire m2 -0.59 0.59 [expr {$yt + 0.25}] 0.36
    foreach x {-0.33 0.33} { via1 $x [expr {$yt + 0.25}] }
    stack 0 [expr {$yt - 0.805}] 4
    vwire m4 0 [expr {$yt - 0.805}] [expr {$y0 + $track(strobe) + 0.2}] 0.4
    via3 0 [expr {$y0 + $track(strobe)}]

    # input pair, A B B A in single fingers with end dummies
    set yp [expr {$y0 + 4.4}]
    foreach side {-1 1} {
        mos $nlvt [expr {$side * 0.885}] $yp 2 0.3 1 1 0
        mos $nlvt [expr {$side * 0.295}] $yp 2 0.3 1 0 1
        mos $nlvt [expr {$side * 2.1}] $yp 2 0.3 1 1 1
        rect m1 [expr {$side * 1.69}] $y0 [expr {$side * 2.7}] [expr {$yp + 1.39}]
        vwire m2 [expr {$side * 0.3}] [expr {$yt + 0.25}] [expr {$yp - 0.6}] 0.3
    }
    rect m1 -1.5 [expr {$yp + 1.16}] 1.03 [expr {$yp + 1.45}]
    rect m1 -0.44 [expr {$yp - 1.45}] 1.5 [expr {$yp - 1.16}]
    hwire m2 -0.59 0.59 [expr {$yp - 0.6}] 0.36
    foreach x {-0.59 0.59} { via1 $x [expr {$yp - 0.6}] }
    via1 0 $yp
    hwire m2 0 1.62 $yp 0.36
    hwire m2 -1.62 1.18 [expr {$yp + 0.6}] 0.36
    foreach x {-1.18 1.18} { via1 $x [expr {$yp + 0.6}] }
    stack -1.0 [expr {$yp + 1.305}] 3
    stack 1.0 [expr {$yp - 1.305}] 3
    ring -9.9 $y0 9.9 [expr {$y0 + 6.5}] p

    # StrongARM upper devices
    foreach side {-1 1} {
        upper_n $y0 [expr {$side * 1.4}] 1
        upper_p $y0 [expr {$side * 1.4}] 1
        upper_p $y0 [expr {$side * 2.8}] 1
        upper_p $y0 [expr {$side * 4.0}] 1
        strap $y0 [expr {$side * 1.4}]
        to_vdd $y0 [expr {$side * 1.62}]
        to_vdd $y0 [expr {$side * 3.02}]
        to_vdd $y0 [expr {$side * 4.22}]
        # pair drain to the regenerative source, and on to the precharge
        set ys [expr {$side < 0 ? 5.0 : 4.4}]
        vwire m2 [expr {$side * 1.62}] [expr {$y0 + $ys}] [expr {$y0 + $track(xp)}] 0.26
        via1v [expr {$side * 1.62}] [expr {$y0 + $row_r - 0.5}]
        via2 [expr {$side * 1.62}] [expr {$y0 + $track(xp)}]
        riser $y0 [expr {$side * 3.78}] [expr {$row_q + 0.5}] xp
        hwire m3 [expr {$side * 1.62}] [expr {$side * 3.78}] [expr {$y0 + $track(xp)}] 0.3
        # regeneration node through both rows
        set node [expr {$side < 0 ? "setb" : "rstb"}]
        set other [expr {$side < 0 ? "rstb" : "setb"}]
        via1v [expr {$side * 1.18}] [expr {$y0 + $row_r - 0.5}]
        via1v [expr {$side * 1.18}] [expr {$y0 + $row_q + 0.5}]
        vwire m2 [expr {$side * 1.18}] [expr {$y0 + $row_r - 0.5}] [expr {$y0 + $row_q + 0.5}] 0.26
        via2 [expr {$side * 1.18}] [expr {$y0 + $track($node)}]
        riser $y0 [expr {$side * 2.58}] [expr {$row_q + 0.5}] $node
        tab $y0 [expr {$side * 1.4}] [expr {$side * 2.0}] $other
        # precharge gates
        rect m1 [expr {$side * 2.655}] [expr {$y0 + $row_q - 0.435}] [expr {$side * 4.145}] [expr {$y0 + $row_q - 0.205}]
        rect m1 [expr {$side * 3.17}] [expr {$y0 + $row_q - 0.45}] [expr {$side * 3.43}] [expr {$y0 + $row_q - 0.19}]
        via1v [expr {$side * 3.3}] [expr {$y0 + $row_q - 0.32}]
        vwire m2 [expr {$side * 3.3}] [expr {$y0 + $row_q - 0.32}] [expr {$y0 + $track(strobe)}] 0.26
        via2 [expr {$side * 3.3}] [expr {$y0 + $track(strobe)}]

        # isolation inverter
        set x [expr {$side * 5.4}]
        upper_n $y0 $x 0.5
        upper_p $y0 $x 1
        strap $y0 $x
        to_vss $y0 [expr {$side * 5.62}]
        to_vdd $y0 [expr {$side * 5.62}]
        via1v [expr {$side * 5.18}] [expr {$y0 + $row_r - 0.25}]
        via1v [expr {$side * 5.18}] [expr {$y0 + $row_q + 0.5}]
        vwire m2 [expr {$side * 5.18}] [expr {$y0 + $row_r - 0.25}] [expr {$y0 + $row_q + 0.5}] 0.26
        via2 [expr {$side * 5.18}] [expr {$y0 + $track(set)}]
        tab $y0 $x [expr {$side * 6.0}] $node

        # NOR gate, input column then cross-coupled column
        foreach x [list [expr {$side * 6.9}] [expr {$side * 7.95}]] {
            upper_n $y0 $x 0.5
            upper_p $y0 $x 2
            strap $y0 $x
        }
        to_vss $y0 [expr {$side * 6.68}]
        to_vss $y0 [expr {$side * 8.17}]
        to_vdd $y0 [expr {$side * 6.68}]
        rect m1 [expr {$side * 7.005}] [expr {$y0 + $row_q + 1.9}] [expr {$side * 7.845}] [expr {$y0 + $row_q + 2.3}]
        rect m1 [expr {$side * 7.005}] [expr {$y0 + $row_r - 0.8}] [expr {$side * 7.845}] [expr {$y0 + $row_r - 0.4}]
        set out [expr {$side < 0 ? "qb" : "q"}]
        set fed [expr {$side < 0 ? "q" : "qb"}]
        riser $y0 [expr {$side * 7.12}] [expr {$row_r - 0.25}] $out
        riser $y0 [expr {$side * 8.17}] [expr {$row_q + 0.5}] $out
        tab $y0 [expr {$side * 6.9}] [expr {$side * 6.3}] set
        tab $y0 [expr {$side * 7.95}] [expr {$side * 8.65}] $fed
    }
    hwire m3 -3.3 3.3 [expr {$y0 + $track(strobe)}] 0.3
    hwire m3 -6.0 2.0 [expr {$y0 + $track(setb)}] 0.3
    hwire m3 -2.0 6.0 [expr {$y0 + $track(rstb)}] 0.3
    hwire m3 -6.3 -5.18 [expr {$y0 + $track(set)}] 0.3
    hwire m3 5.18 6.3 [expr {$y0 + $track(set)}] 0.3
    hwire m3 -8.65 8.17 [expr {$y0 + $track(q)}] 0.3
    hwire m3 -9.9 8.65 [expr {$y0 + $track(qb)}] 0.3

    # output buffer
    upper_n $y0 -9.3 1
    upper_p $y0 -9.3 2
    strap $y0 -9.3
    to_vss $y0 -9.52
    to_vdd $y0 -9.52
    via1v -9.08 [expr {$y0 + $row_r - 0.5}]
    via1v -9.08 [expr {$y0 + $row_q + 0.5}]
    vwire m2 -9.08 [expr {$y0 + $row_r - 0.5}] [expr {$y0 + $row_q + 0.5}] 0.26
    tab $y0 -9.3 -9.9 qb

    # taps
    tap_strip -9.9 9.9 [expr {$y0 + 6.5}] p
    box [um -10.4] [um [expr {$y0 + 13.1}]] [um 10.4] [um [expr {$y0 + 17.2}]]
    paint nwell
    tap_strip -9.9 9.9 [expr {$y0 + 16.7}] n
}

# ------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------

set y_pa2   18.57
set y_latch 37.64

bias
preamp 0
preamp $y_pa2
latch $y_latch

# first stage inputs to the bottom edge
via2 -9.6 7.905
hwire m2 -9.6 -2.93 7.905 0.36
vwire m3 -9.6 -5.4 8.055 0.3
via2 9.6 4.795
hwire m2 1.07 9.6 4.795 0.36
vwire m3 9.6 -5.4 4.945 0.3

# Cos1 and S1 beside the second stage
set yc1 [expr {$y_pa2 + 6.35}]
capacitors $yc1
foreach side {-1 1} { sampling_switch $side $yc1 1 }
gate_route -1 $yc1 [expr {$y_pa2 + 7.905}] -2.93 2
gate_route 1 $yc1 [expr {$y_pa2 + 4.795}] 1.07 2

# Cos2 and S2 beside the latch
set yc2 [expr {$y_latch + 4.4}]
capacitors $yc2
foreach side {-1 1} { sampling_switch $side $yc2 0 }
gate_route -1 $yc2 [expr {$y_latch + 5.705}] -1.0 3
gate_route 1 $yc2 [expr {$y_latch + 3.095}] 1.0 3

# bias line on the axis
vwire m3 0 -4.8 [expr {$y_pa2 + 0.95}] 0.3

# stage outputs to the bottom plates
foreach {y0 yj top} [list 0 [expr {$y_pa2 - 2.8}] [expr {$yc1 - 3.5}] \
        $y_pa2 [expr {$y_latch - 3.3}] [expr {$yc2 - 3.5}]] {
    foreach side {-1 1} {
        set xt [expr {$side * 8.7}]
        vwire m3 $xt [expr {$y0 + 12}] [expr {$yj + 0.2}] 0.4
        hwire m3 $xt [expr {$side * 15.5}] $yj 0.4
        vwire m3 [expr {$side * 15.5}] [expr {$yj - 0.2}] $top 0.4
    }
}

# switch controls and vcm
foreach {yc yb ys} [list $yc1 [expr {$y_pa2 - 1.0}] [expr {$y_pa2 - 1.6}] \
        $yc2 [expr {$y_latch - 1.1}] [expr {$y_latch - 1.7}]] {
    foreach side {-1 1} {
        vwire m2 [expr {$side * 10.7}] $yb [expr {$yc - 1.755}] 0.3
        vwire m2 [expr {$side * 11.9}] $ys [expr {$yc - 2.755}] 0.3
    }
    hwire m2 -10.85 10.85 $yb 0.3
    hwire m2 -12.05 12.05 $ys 0.3
}
foreach side {-1 1} {
    vwire m2 [expr {$side * 13.6}] [expr {$y_pa2 - 2.35}] [expr {$yc2 - 1.27}] 0.3
}
hwire m2 -13.75 13.75 [expr {$y_pa2 - 2.2}] 0.3

# supply straps
foreach side {-1 1} {
    set xs [expr {$side * 4.0}]
    set xd [expr {$side * 5.0}]
    vwire m4 $xs -5.4 [expr {$y_latch + 17}] 0.6
    vwire m4 $xd 9.5 [expr {$y_latch + 17}] 0.6
    foreach y [list -5.4 -1.0 0 8.5 $y_pa2 [expr {$y_pa2 + 8.5}] $y_latch [expr {$y_latch + 6.5}]] {
        stack $xs $y 4
    }
    foreach y [list 9.8 14.47 [expr {$y_pa2 + 9.8}] [expr {$y_pa2 + 14.47}] [expr {$y_latch + 16.7}]] {
        stack $xd $y 4
    }
}

# ------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------

set index 0
foreach {name layer x y} [list \
        vdd    metal4  5.0    [expr {$y_latch + 16.7}] \
        vss    metal4  4.0    -5.0 \
        inp    metal3  -9.6   -5.2 \
        inn    metal3  9.6    -5.2 \
        vcm    metal2  0      [expr {$y_pa2 - 2.2}] \
        ibias  metal3  0      -4.6 \
        s1     metal2  0      [expr {$y_pa2 - 1.6}] \
        s1b    metal2  0      [expr {$y_pa2 - 1.0}] \
        s2     metal2  0      [expr {$y_latch - 1.7}] \
        s2b    metal2  0      [expr {$y_latch - 1.1}] \
        strobe metal4  0      [expr {$y_latch + 2.0}] \
        comp   metal2  -9.08  [expr {$y_latch + 11.0}]] {
    mark $name $layer $x $y [incr index]
}
foreach {name layer x y} [list \
        out1p  metal3  -8.7   10.0 \
        out1n  metal3  8.7    10.0 \
        in2p   metal3  -10.5  $yc1 \
        in2n   metal3  10.5   $yc1 \
        out2p  metal3  -8.7   [expr {$y_pa2 + 10.0}] \
        out2n  metal3  8.7    [expr {$y_pa2 + 10.0}] \
        latp   metal3  -10.5  $yc2 \
        latn   metal3  10.5   $yc2] {
    mark $name $layer $x $y
}

select top cell
gds write jabsar_comparator
quit -noprompt
