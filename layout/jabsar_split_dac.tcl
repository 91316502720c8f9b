# ------------------------------------------------------------------------
# jabsar_split_dac.tcl  split DAC bit slices, n-side inverters and top
#                       resets from the kit generators
# ------------------------------------------------------------------------

cellname rename (UNNAMED) jabsar_split_dac
snap internal

# ------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# via1 with metal1 stretched sideways, on a gate bar
proc via1h {x y} {
    centred $x $y 0.26 0.26
    paint via1
    centred $x $y 0.36 0.26
    paint m1
    centred $x $y 0.26 0.36
    paint m2
}

# ------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------
# Each parameter set is generated once, then placed with its diffusion
# centred on (x, y); orient v turns it upside down.

proc mos {type w l nf topc botc x y {orient 0}} {
    global devices here
    set key [list $type $w $l $nf $topc $botc]
    if {![info exists devices($key)]} {
        lassign [generate $type \
            [list w $w l $l nf $nf topc $topc botc $botc guard 0] $here \
            [expr {[string match *pfet* $type] ? "pdiff" : "ndiff"}]] \
            cell diffusion
        set devices($key) [list $cell \
            [expr {([lindex $diffusion 0] + [lindex $diffusion 2]) / 2}] \
            [expr {([lindex $diffusion 1] + [lindex $diffusion 3]) / 2}]]
    }
    lassign $devices($key) cell xc yc
    if {$orient eq "v"} { set yc [expr {-$yc}] }
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent \
        [format %di [expr {round($x * 200) - $xc}]] \
        [format %di [expr {round($y * 200) - $yc}]]
}

# horizontal tap strip, x1 to x2, with contacts kept 0.3 um inside its
# ends so that strips of abutting cells join without crowding the cuts;
# an n tap also keeps its diffusion inside the well at the cell's edge
proc slice_tap {x1 x2 y well} {
    set tap [expr {$well eq "n" ? "nsd" : "psd"}]
    set cut [expr {$well eq "n" ? "nsc" : "psc"}]
    set inset [expr {$well eq "n" ? 0.18 : 0}]
    rect $tap [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
    rect $cut [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# ------------------------------------------------------------------------
# Bit slice
# ------------------------------------------------------------------------
# Drawn with its trial-bit edge at y = 0 and its bottom-plate edge at
# y = H. From the bottom: vdd tap, logic pfets, a channel of five metal3
# tracks, logic nfets, vss tap, the vss switch, and the vref switch in its
# own n-well on vref under the metal4 vref trunk. Metal4 trunks for vdd
# and vss lie over their rails, strapped to them in every slice.
#
# The logic stands in eight columns 1.3 um apart, each an nfet over a
# pfet with one poly gate between them, contacted once below the nfet.
# Each column has three metal2 lanes: its left and right source/drain
# strips and a lane 0.65 um right of the gate, which the gate bar reaches.
#
#   column  gate  nfet (left, right)  pfet (left, right)
#   1       gnb   xmc (vss, nb)       xmf (vdd, gp)
#   2       b     xmb (nb, na)        xme (gp, vdd)
#   3       en    xma (na, gp)        xmd (vdd, gp)
#   4       enb   xmg (vss, gn)       xmj (gn, pa)
#   5       b     xmh (gn, vss)       xmk (pa, pb)
#   6       gpb   xmi (vss, gn)       xml (pb, vdd)
#   7       gn    xmm (vss, gnb)      xmo (vdd, gnb)
#   8       gp    xmq (gpb, vss)      xmr (gpb, vdd)

set slice_w 10.4
set slice_h 10.8

proc col {k} { return [expr {0.5 + 1.3 * ($k - 1)}] }
proc lane {k side} {
    set x [col $k]
    switch $side {
        L { return [expr {$x - 0.22}] }
        R { return [expr {$x + 0.22}] }
        M { return [expr {$x + 0.65}] }
    }
}

proc slice {} {
    global slice_w slice_h here
    set W $slice_w
    set H $slice_h
    set nfet sky130_fd_pr__nfet_01v8
    set phvt sky130_fd_pr__pfet_01v8_hvt

    # rails and wells
    rect nwell 0 0 $W 3.6
    slice_tap 0 $W 0.45 n
    slice_tap 0 $W 6.75 p
    rect nwell 0 8.0 $W 10.55
    slice_tap 0 $W 10.25 n

    # logic: pfet bottoms at 1.2, nfet bottoms at 4.8
    set pw {1.26 1.26 1.26 1.89 1.89 1.89 1.26 1.26}
    set nw {1.26 1.26 1.26 0.42 0.42 0.42 0.42 0.42}
    foreach k {1 2 3 4 5 6 7 8} p $pw n $nw {
        set x [col $k]
        mos $phvt $p 0.15 1 0 0 $x [expr {1.2 + $p / 2.0}]
        mos $nfet $n 0.15 1 0 1 $x [expr {4.8 + $n / 2.0}]
        # one gate for both, contacted below the nfet
        vwire poly $x [expr {1.2 + $p + 0.08}] 4.5 0.15
        rect m1 [expr {$x - 0.145}] 4.41 [expr {[lane $k M] + 0.18}] 4.64
        via1h [lane $k M] 4.525
    }

    # pfet strips to vdd, and links at 0.85
    foreach {k side} {1 L 2 R 3 L 6 R 7 L 8 R} {
        vwire m1 [lane $k $side] 0.45 1.25 0.23
    }
    foreach {k1 k2} {1 2 4 5 5 6} {
        rect m1 [expr {[lane $k1 R] - 0.115}] 0.735 [expr {[lane $k2 L] + 0.115}] 0.965
        vwire m1 [lane $k1 R] 0.735 1.25 0.23
        vwire m1 [lane $k2 L] 0.735 1.25 0.23
    }

    # nfet strips to vss, and links above the nfets
    foreach {k side top} {1 L 6.0 4 L 5.17 5 R 5.17 6 L 5.17 7 L 5.17 8 R 5.17} {
        vwire m1 [lane $k $side] $top 6.75 0.23
    }
    foreach {k1 k2 y top} {1 2 6.3 6.0 2 3 6.3 6.0 4 5 5.5 5.17} {
        rect m1 [expr {[lane $k1 R] - 0.115}] [expr {$y - 0.115}] \
            [expr {[lane $k2 L] + 0.115}] [expr {$y + 0.115}]
        vwire m1 [lane $k1 R] $top [expr {$y + 0.115}] 0.23
        vwire m1 [lane $k2 L] $top [expr {$y + 0.115}] 0.23
    }

    # source and drain vias
    foreach {k side y} {3 R 1.6 2 L 1.6 4 L 2.9 7 R 2.2 8 L 2.25} { via1v [lane $k $side] $y }
    foreach {k side y} {3 R 5.4 5 L 5.01 6 R 5.01 7 R 5.01 8 L 5.01} { via1v [lane $k $side] $y }

    # channel tracks on metal3 and the lanes that reach them
    set T(gp) 1.6
    set T(gpb) 2.25
    set T(gn) 2.9
    set T(gnb) 3.55
    set T(b) 4.2
    foreach {net points} [list \
            gp  [list [lane 2 L] [lane 3 R] [lane 8 M]] \
            gpb [list [lane 6 M] [lane 8 L]] \
            gn  [list [lane 4 L] [lane 5 L] [lane 6 R] [lane 7 M]] \
            gnb [list [lane 1 M] [lane 7 R]] \
            b   [list [lane 2 M] [lane 5 M]]] {
        set xs [lsort -real $points]
        hwire m3 [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}] $T($net) 0.3
        foreach x $xs { via2 $x $T($net) }
    }
    foreach {x y1 y2} [list \
            [lane 3 R] $T(gp) 5.4 \
            [lane 7 R] 2.2 5.01 \
            [lane 8 L] $T(gpb) 5.01 \
            [lane 5 L] $T(gn) 5.01 \
            [lane 6 R] $T(gn) 5.01 \
            [lane 1 M] $T(gnb) 4.525 \
            [lane 2 M] 0 4.525 \
            [lane 3 M] 0 4.525 \
            [lane 4 M] 0 4.525 \
            [lane 5 M] $T(b) 4.525 \
            [lane 6 M] $T(gpb) 4.525 \
            [lane 7 M] $T(gn) 7.895 \
            [lane 8 M] $T(gp) 9.62] {
        vwire m2 $x $y1 $y2 0.2
    }

    # vss switch, gate from lane 7M
    mos $nfet 0.42 1 1 1 0 5.2 7.41
    vwire m1 4.555 6.75 7.25 0.23
    rect m1 4.72 7.78 [expr {[lane 7 M] + 0.18}] 8.01
    via1h [lane 7 M] 7.895

    # vref switch, gate from lane 8M, source up to the trunk
    mos sky130_fd_pr__pfet_01v8_lvt 1 0.35 1 1 0 6.6 8.8
    rect m1 6.445 9.505 [expr {[lane 8 M] + 0.18}] 9.735
    via1h [lane 8 M] 9.62
    stack 6.92 8.8 4 via1v

    # bottom plate: both drains, then up to the edge
    via1v 5.845 7.41
    via1v 6.28 8.8
    vwire m2 5.845 7.3 8.95 0.2
    rect m2 5.745 8.65 6.53 8.95
    rect m2 6.03 8.65 6.53 $H

    # vref well tap and trunk
    foreach x {1.0 3.5 8.5} { stack $x 10.25 4 via1v }
    rect m4 0 8.4 $W $H

    # vdd and vss trunks on metal4, over the rails they strap
    foreach x [list [lane 2 R] [lane 7 L]] { stack $x 0.45 4 via1v }
    rect m4 0 0 $W 2.4
    foreach x {1.5 3.0 7.5} { stack $x 6.75 4 via1v }
    rect m4 0 5.4 $W 8.0

    # ports, in the order of the schematic's slice
    set index 0
    foreach {name layer x y} [list \
            vdd  metal4 2.0          1.2 \
            vss  metal4 2.0          6.7 \
            vref metal4 2.0          9.6 \
            en   metal2 [lane 3 M]   0.1 \
            enb  metal2 [lane 4 M]   0.1 \
            b    metal2 [lane 2 M]   0.1 \
            bot  metal2 6.28         [expr {$H - 0.1}]] {
        mark $name $layer $x $y [incr index]
    }
}

set here jabsar_split_slice
load jabsar_split_slice
slice
set here jabsar_split_dac
load jabsar_split_dac

# ------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------
# The n row lies upside down below the p row, so that both rows' trial
# bits face the middle band and their bottom plates leave on the outer
# edges: botn on the bottom edge, botp on the top edge. Columns hold the
# same bit in both rows, in the order below; the middle band holds the
# inverters dn = not dp under each bit's column, the trunks for en and
# enb, the dp tracks, and the reset trunks on metal4. The two top-plate
# resets stand mirrored at the left end. dp, en, vref and the supply
# joins meet the right end, next to the most significant bits, which
# draw the most from vref: at the MSB trial five n plates step at once.

set bits    {0 1 2 3 4 t 5 6 7 8 9}
set y_n     10.8
set y_p     19.7
set y_mid   [expr {($y_n + $y_p) / 2.0}]
set top     [expr {$y_p + $slice_h}]
set x_end   [expr {[llength $bits] * $slice_w}]

# middle band, from y_n
set y_en    [expr {$y_n + 1.4}]
set y_enb   [expr {$y_n + 2.05}]
set y_vss   [expr {$y_n + 3.5}]
set y_rst   [expr {$y_mid - 0.65}]
set y_vcm   $y_mid
set y_rstb  [expr {$y_mid + 0.65}]

# right end
set x_ref   118.0
set x_vdd   120.4
set x_vss   121.3
set x_edge  122.0
set x_trunk 116.4

proc column_x {c} { global slice_w; return [expr {$c * $slice_w}] }

# ------------------------------------------------------------------------
# Slices
# ------------------------------------------------------------------------

foreach bit $bits c [lsearch -all $bits *] {
    box 0 0 0 0
    getcell jabsar_split_slice 0 child 0 0 parent [um [column_x $c]] [um $y_p]
    identify xp$bit
    box 0 0 0 0
    getcell jabsar_split_slice v child 0 0 parent [um [column_x $c]] [um $y_n]
    identify xn$bit
}

# ------------------------------------------------------------------------
# Middle band
# ------------------------------------------------------------------------

# inverter pfets share the n row's vdd well; one vss tap for the band
rect nwell 0 $y_n [expr {$x_vdd - 0.3}] [expr {$y_n + 2.05}]
slice_tap 0 [expr {$x_ref + 1.5}] $y_vss p
rect m1 [expr {$x_ref + 1.5}] [expr {$y_vss - 0.115}] [expr {$x_vss + 0.25}] [expr {$y_vss + 0.115}]

# one inverter with its gate on lane gx, drains on lane dx, its nfet's
# bottom yn above y_n; the nfet's source rises to the band's vss tap,
# the pfet's falls to the n row's vdd tap
proc inverter {x wn wp {yn 2.4}} {
    global y_n y_vss
    set yn [expr {$y_n + $yn}]
    set yp [expr {$y_n + 0.35}]
    mos sky130_fd_pr__nfet_01v8 $wn 0.15 1 0 1 $x [expr {$yn + $wn / 2.0}]
    mos sky130_fd_pr__pfet_01v8_hvt $wp 0.15 1 0 0 $x [expr {$yp + $wp / 2.0}]
    vwire poly $x [expr {$yp + $wp + 0.08}] [expr {$yn - 0.3}] 0.15
    set gx [expr {$x - 0.65}]
    rect m1 [expr {$gx - 0.18}] [expr {$yn - 0.39}] [expr {$x + 0.145}] [expr {$yn - 0.16}]
    via1h $gx [expr {$yn - 0.275}]
    set sx [expr {$x - 0.22}]
    set dx [expr {$x + 0.22}]
    vwire m1 $sx [expr {$yn + $wn - 0.05}] $y_vss 0.23
    vwire m1 $sx [expr {$y_n - 0.45}] [expr {$yp + 0.05}] 0.23
    set ynd [expr {$yn + $wn / 2.0}]
    set ypd [expr {$yp + 0.55}]
    via1v $dx $ynd
    via1v $dx $ypd
    vwire m2 $dx $ypd $ynd 0.2
    return [list $gx [expr {$yn - 0.275}] $dx $ypd $ynd]
}

set track 0
foreach bit $bits c [lsearch -all $bits *] {
    set x0 [column_x $c]
    set m2x [expr {$x0 + [lane 2 M]}]
    set m3x [expr {$x0 + [lane 3 M]}]
    set m4x [expr {$x0 + [lane 4 M]}]

    if {$bit eq "t"} {
        # p: b = vss at the band's tap; n: b = vdd inside the slice
        vwire m2 $m2x $y_vss $y_p 0.2
        via1v $m2x $y_vss
        via1v $m2x [expr {$y_n - 0.45}]
    } else {
        set y [expr {$y_n + 2.7 + 0.65 * $track}]
        set dp($bit) $y
        incr track
        lassign [inverter [expr {$x0 + 1.2}] 0.42 1.26] gx gy dx ypd
        # dp to the p slice and the inverter's gate
        vwire m2 $m2x $y $y_p 0.2
        via2 $m2x $y
        vwire m2 $gx $gy $y 0.2
        via2 $gx $y
        hwire m3 [expr {$gx - 0.19}] $x_edge $y 0.3
        # dn to the n slice
        rect m2 $dx [expr {$ypd - 0.1}] [expr {$m2x + 0.1}] [expr {$ypd + 0.1}]
        vwire m2 $m2x $y_n [expr {$ypd + 0.1}] 0.2
    }

    if {[lsearch {9 8 7 6 5 t} $bit] >= 0} {
        # enabled: en and enb from their trunks
        vwire m2 $m3x $y_n $y_p 0.2
        via2 $m3x $y_en
        vwire m2 $m4x $y_n $y_p 0.2
        via2 $m4x $y_enb
    } else {
        # sub-array: en tied to vdd and enb to vss
        via1v $m3x [expr {$y_p + 0.45}]
        via1v $m3x [expr {$y_n - 0.45}]
        vwire m2 $m4x $y_n $y_p 0.2
        via1v $m4x $y_vss
    }
}

# enable inverter, four columns in parallel (nfet 4 x 0.5, pfet 4 x 1.5)
# The taller pfets' own wells reach 12.96 above y_n: the band's well
# covers them there, and the nfets stand higher.
rect nwell $x_end [expr {$y_n + 2.0}] [expr {$x_vdd - 0.3}] [expr {$y_n + 2.2}]
set enb_right 0
foreach j {0 1 2 3} {
    set x [expr {$x_end + 1.0 + 1.3 * $j}]
    lassign [inverter $x 0.5 1.5 2.55] gx gy dx ypd ynd
    vwire m2 $gx $y_en $gy 0.2
    via2 $gx $y_en
    via2 $dx $y_enb
    set enb_right $dx
}
set first [column_x [lsearch $bits t]]
hwire m3 [expr {$first + [lane 3 M] - 0.19}] $x_edge $y_en 0.3
hwire m3 [expr {$first + [lane 4 M] - 0.19}] [expr {$enb_right + 0.19}] $y_enb 0.3

# reset trunks on metal4, from the resets to the right end
foreach y [list $y_rst $y_vcm $y_rstb] { hwire m4 -8.3 $x_trunk $y 0.3 }

# ------------------------------------------------------------------------
# Right end: supplies and vref
# ------------------------------------------------------------------------

vwire m2 $x_vdd 0 $top 0.5
vwire m2 $x_vss 0 $top 0.5
foreach y [list [expr {$y_n - 0.45}] [expr {$y_p + 0.45}]] {
    rect m1 $x_end [expr {$y - 0.115}] [expr {$x_vdd + 0.25}] [expr {$y + 0.115}]
    via1v $x_vdd $y
}
foreach y [list [expr {$y_n - 6.75}] $y_vss [expr {$y_p + 6.75}]] {
    rect m1 $x_end [expr {$y - 0.115}] [expr {$x_vss + 0.25}] [expr {$y + 0.115}]
    via1v $x_vss $y
}
foreach {y1 y2 rail} [list \
        [expr {$y_n - 2.4}] $y_n [expr {$y_n - 0.45}] \
        $y_p [expr {$y_p + 2.4}] [expr {$y_p + 0.45}] \
        [expr {$y_n - 8.0}] [expr {$y_n - 5.4}] [expr {$y_n - 6.75}] \
        [expr {$y_p + 5.4}] [expr {$y_p + 8.0}] [expr {$y_p + 6.75}]] {
    rect m4 $x_end $y1 [expr {$x_ref - 1.4}] $y2
    foreach x {115.2 116.0} { stack $x $rail 4 via1v }
}
rect m4 $x_end 0 [expr {$x_ref + 1.0}] 2.4
rect m4 $x_end [expr {$top - 2.4}] [expr {$x_ref + 1.0}] $top
rect m4 [expr {$x_ref - 1.0}] 0 [expr {$x_ref + 1.0}] $top

# ------------------------------------------------------------------------
# Top-plate resets
# ------------------------------------------------------------------------
# The p gate stands above the band's axis and the n gate is its mirror
# image below, each an nfet (4 fingers of 4 um) in a p-tap ring beside a
# pfet (2 fingers of 4 um) in an n-well ring on vdd. Top takes the two
# inner nfet strips and the middle pfet strip, vcm the others, and top
# leaves on metal3 to the left edge.

proc reset_gate {s} {
    global y_mid y_n y_p y_rst y_vcm y_rstb
    set y [expr {$y_mid + $s * 5.6}]
    set o [expr {$s > 0 ? "0" : "v"}]
    set xn -6.6
    set xp -2.6
    mos sky130_fd_pr__nfet_01v8_lvt 4 0.15 4 1 1 $xn $y $o
    mos sky130_fd_pr__pfet_01v8_lvt 4 0.35 2 1 1 $xp $y $o

    # gate bars above and below each device, joined at the side
    foreach d {-1 1} {
        set yb [expr {$y + $d * 2.275}]
        hwire m1 -8.215 [expr {$xn + 1.105}] $yb 0.23
        hwire m1 [expr {$xp - 0.785}] -1.285 $yb 0.23
    }
    vwire m1 -8.1 [expr {$y - 2.39}] [expr {$y + 2.39}] 0.23
    vwire m1 -1.4 [expr {$y - 2.39}] [expr {$y + 2.39}] 0.23

    # top and vcm bars on metal2
    set yt [expr {$y + $s * 1.0}]
    set yv [expr {$y - $s * 1.0}]
    foreach x [list -7.08 -6.12 -2.6] { via1v $x $yt }
    hwire m2 -7.21 -2.47 $yt 0.3
    foreach x [list -7.56 -6.6 -5.64 -3.24 -1.96] { via1v $x $yv }
    hwire m2 -7.69 -1.83 $yv 0.3

    # top out to the left edge on metal3
    via2 -7.08 $yt
    hwire m3 -9.2 -6.9 $yt 0.5

    # vcm, rst and rstb down to their trunks on metal3
    via2 -4.2 $yv
    vwire m3 -4.2 $yv $y_vcm 0.3
    via3 -4.2 $y_vcm
    stack -8.1 $y 3 via1v
    vwire m3 -8.1 $y $y_rst 0.3
    via3 -8.1 $y_rst
    stack -1.4 $y 3 via1v
    vwire m3 -1.4 $y $y_rstb 0.3
    via3 -1.4 $y_rstb

    # rings: vss round the nfet, vdd round the pfet, whose well joins the
    # row's vdd well
    ring -8.55 [expr {$y - 2.85}] -4.65 [expr {$y + 2.85}] p
    ring -4.0 [expr {$y - 2.85}] -0.8 [expr {$y + 2.85}] n
    set yr [expr {$s > 0 ? $y_p + 0.45 : $y_n - 0.45}]
    hwire m1 -0.8 0.2 $yr 0.23
    set far [expr {$s > 0 ? $y_p + 3.6 : $y_n - 3.6}]
    set near [expr {$s > 0 ? $y + 2.85 - 0.265 - 5.7 : $y_n + 2.05}]
    rect nwell -0.535 $near 0 $far
}

reset_gate 1
reset_gate -1
vwire m1 -6.6 [expr {$y_mid - 2.75}] [expr {$y_mid + 2.75}] 0.23
hwire m1 -6.6 0.2 $y_vss 0.23

# ------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------
# Port numbers follow the schematic's port order.

set index 0
foreach {name layer x y} [list \
        vdd   metal4 [expr {$x_ref - 1.7}] [expr {$y_p + 1.2}] \
        vss   metal4 [expr {$x_ref - 1.7}] [expr {$y_p + 6.7}] \
        vref  metal4 $x_ref  $y_mid \
        vcm   metal4 [expr {$x_trunk - 0.2}] $y_vcm \
        top_p metal3 -9.0    [expr {$y_mid + 6.6}] \
        top_n metal3 -9.0    [expr {$y_mid - 6.6}] \
        rst   metal4 [expr {$x_trunk - 0.2}] $y_rst \
        rstb  metal4 [expr {$x_trunk - 0.2}] $y_rstb \
        en    metal3 [expr {$x_edge - 0.2}] $y_en] {
    mark $name $layer $x $y [incr index]
}
foreach bit {9 8 7 6 5 4 3 2 1 0} {
    mark dp$bit metal3 [expr {$x_edge - 0.2}] $dp($bit) [incr index]
}
foreach {suffix y} [list p [expr {$top - 0.1}] n 0.1] {
    foreach bit {9 8 7 6 5 4 3 2 1 0 t} {
        set c [lsearch $bits $bit]
        mark bot$suffix$bit metal2 [expr {[column_x $c] + 6.28}] $y [incr index]
    }
}

select top cell
gds write jabsar_split_dac
quit -noprompt
