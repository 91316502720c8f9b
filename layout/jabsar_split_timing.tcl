# ------------------------------------------------------------------------
# jabsar_split_timing.tcl  split variant's switch sequencer from the kit
#                          generators
# ------------------------------------------------------------------------

cellname rename (UNNAMED) jabsar_split_timing
snap internal

# Two rows of gates, each an nfet row and a pfet row facing a routing
# channel, share the vdd rail and the n well between them. The lower row
# holds the drivers, with s1, s1b, s2, s2b and strobe_buf leaving on the
# left edge towards the comparator, and rst, rstb, trk, trkb and en on the
# right edge towards the DACs and samplers. The upper row holds the input,
# the release chain, the power-down and the hold latch.
#
# Every gate is a column: the nfet and the pfet share the column's centre,
# their gate pads face the channel and are strapped on metal1 when they
# share a gate. A source on a rail runs on metal1 to the tap strip. Every
# other terminal rises on metal2 to its net's metal3 track in the channel,
# and a gate reaches its track through a metal1 tab to a via lane beside
# the column, on its right unless it is a delay cell's. Nets between the
# rows drop on metal4. A check at the end prints any two nets that would
# share a stretch of track or of metal2.

# ------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------
# Each parameter set is generated once and measured: the diffusion, the
# contact columns and the gate pad. The gate pad faces the channel: above
# the diffusion when face is 1, below it when face is -1.

proc device {type w l nf face} {
    global devices
    set key [list $type $w $l $nf $face]
    if {![info exists devices($key)]} {
        set topc [expr {$face > 0 ? 1 : 0}]
        set p [string match *pfet* $type]
        set boxes [lassign [generate $type \
            [list w $w l $l nf $nf topc $topc botc [expr {1 - $topc}] guard 0] \
            jabsar_split_timing [list [expr {$p ? "pdiff" : "ndiff"}] \
            [expr {$p ? "pdiffc" : "ndiffc"}] polycont]] cell]
        foreach name {diff cont pad} box $boxes {
            set bb($name) [lmap v $box {expr {$v / 200.0}}]
        }
        lassign $bb(cont) c1 c2 c3 c4
        set pitch [expr {($c3 - $c1 - 0.17) / $nf}]
        set contacts {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend contacts [expr {$c1 + 0.085 + $k * $pitch}]
        }
        set devices($key) [list $cell $bb(diff) $contacts $bb(pad)]
    }
    return $devices($key)
}

# ------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------
# A row is given by dir (1: nfets below the channel, -1: above), the y of
# its vss rail and of its vdd rail, its diffusion edges next to the rails,
# and its first track. Tracks step by 0.7 um from the nfet side.

set pitch_track 0.7
set lane_gap    0.5

proc track_y {row index} {
    global rows pitch_track
    dict with rows($row) {}
    return [expr {$t0 + $dir * $index * $pitch_track}]
}

# Terminal of a device at contact k: even contacts take the first net.
# Rails go on metal1 to the tap strip; other nets get a via and a metal2
# stub to the track, and several contacts of one net a metal2 joiner.
proc terminals {row kind x dev nets} {
    global rows stubs
    dict with rows($row) {}
    lassign $dev cell diff contacts pad
    lassign $nets first second
    foreach net [list $first $second] parity {0 1} {
        set xs {}
        set k 0
        foreach c $contacts {
            if {$k % 2 == $parity} { lappend xs [expr {$x + $c}] }
            incr k
        }
        if {[llength $xs] == 0} { continue }
        set yc [dev_mid $row $kind $dev]
        if {$net eq "vss" || $net eq "vdd"} {
            set yr [expr {$net eq "vss" ? $vss : $vdd}]
            foreach xc $xs {
                rect m1 [expr {$xc - 0.115}] [expr {min($yr, $yc)}] \
                    [expr {$xc + 0.115}] [expr {max($yr, $yc)}]
            }
            continue
        }
        foreach xc $xs { via1v $xc $yc }
        if {[llength $xs] > 1} {
            hwire m2 [lindex $xs 0] [lindex $xs end] $yc 0.26
        }
        set xt [lindex $xs end]
        set yt [track_y $row [net_track $row $net]]
        vwire m2 $xt $yc $yt 0.26
        via2 $xt $yt
        reach $row $net $xt
        lappend stubs($row) [list $net $xt [expr {min($yc, $yt) - 0.2}] \
            [expr {max($yc, $yt) + 0.2}]]
    }
}

# diffusion edge next to the rail, and extent towards the channel
proc dev_span {row kind dev} {
    global rows
    dict with rows($row) {}
    lassign $dev cell diff contacts pad
    set h [expr {[lindex $diff 3] - [lindex $diff 1]}]
    set side [expr {$kind eq "n" ? -$dir : $dir}]
    set edge [expr {$kind eq "n" ? $yn : $yp}]
    set other [expr {$edge - $side * $h}]
    return [list [expr {min($edge, $other)}] [expr {max($edge, $other)}]]
}
proc dev_mid {row kind dev} {
    lassign [dev_span $row $kind $dev] lo hi
    return [expr {($lo + $hi) / 2.0}]
}

# place the device with its diffusion on the row edge; returns the pad's
# centre y and its edge towards the channel
proc place {row kind x dev} {
    global rows
    dict with rows($row) {}
    lassign $dev cell diff contacts pad
    lassign [dev_span $row $kind $dev] lo hi
    set dy [expr {$lo - [lindex $diff 1]}]
    box 0 0 0 0
    getcell $cell 0 child 0 0 parent [um $x] [um $dy]
    set pc [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0 + $dy}]
    return $pc
}

# track bookkeeping
proc net_track {row net} {
    global tracks
    if {![dict exists $tracks($row) $net]} { error "no track for $net in row $row" }
    return [dict get $tracks($row) $net]
}
proc reach {row net x} {
    global spans
    set key [list $row $net]
    if {![info exists spans($key)]} { set spans($key) [list $x $x] }
    lassign $spans($key) a b
    set spans($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

# ------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------
# n and p are {type w l nf gate first second} or {}; returns the column's
# right edge. A gate on a rail is strapped to that rail.

proc column {row xleft n p {lane right}} {
    global rows lane_gap gatevias
    dict with rows($row) {}
    set devs {}
    set left 0
    set right 0
    foreach kind {n p} spec [list $n $p] {
        if {$spec eq ""} { continue }
        lassign $spec type w l nf gate first second
        set face [expr {$kind eq "n" ? $dir : -$dir}]
        set dev [device $type $w $l $nf $face]
        lappend devs $kind $dev $gate $first $second
        set left [expr {max($left, -[lindex $dev 1 0], -[lindex $dev 2 0] + 0.2)}]
        set right [expr {max($right, [lindex $dev 1 2], [lindex $dev 2 end] + 0.2)}]
    }
    if {$lane eq "left"} {
        set xg [expr {$xleft + 0.15}]
        set x [expr {$xg + $lane_gap + $left}]
    } else {
        set x [expr {$xleft + $left}]
        set xg [expr {$x + $right + $lane_gap}]
    }
    set pads {}
    foreach {kind dev gate first second} $devs {
        set pc [place $row $kind $x $dev]
        lappend pads $kind $gate $pc
        terminals $row $kind $x $dev [list $first $second]
    }
    # gates
    set gates [dict create]
    foreach {kind gate pc} $pads { dict lappend gates $gate $pc }
    dict for {gate ys} $gates {
        if {$gate eq "vss" || $gate eq "vdd"} {
            set yr [expr {$gate eq "vss" ? $vss : $vdd}]
            foreach y $ys { vwire m1 $x $y $yr 0.26 }
            continue
        }
        set yt [track_y $row [net_track $row $gate]]
        set lo [expr {min($yt, [tcl::mathfunc::min {*}$ys])}]
        set hi [expr {max($yt, [tcl::mathfunc::max {*}$ys])}]
        vwire m1 $x $lo $hi 0.26
        hwire m1 $x [expr {$xg + ($xg > $x ? 0.13 : -0.13)}] $yt 0.26
        via1 $xg $yt
        via2 $xg $yt
        reach $row $gate $xg
        lappend gatevias($row) [list $gate $xg $yt]
    }
    return [expr {max($xg, $x + $right) + 0.45}]
}

# ------------------------------------------------------------------------
# Device kinds
# ------------------------------------------------------------------------

set N  sky130_fd_pr__nfet_01v8
set P  sky130_fd_pr__pfet_01v8
set PH sky130_fd_pr__pfet_01v8_hvt

# Inverter of nfet wn and pfet wp at L = 0.15, drawn as copies columns
# side by side. The kit's generator contacts fingers of L = 0.15 um on
# alternate sides, so a wide device is split into columns, not fingers.
proc inv {row x in out wn wp {copies 1} {lane right}} {
    global N PH
    for {set k 0} {$k < $copies} {incr k} {
        set x [column $row $x [list $N $wn 0.15 1 $in vss $out] \
            [list $PH $wp 0.15 1 $in vdd $out] $lane]
    }
    return $x
}

# ------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------
# Driver row below, dir 1: vss rail at 0, nfet diffusions from 0.6 up,
# twelve tracks from 2.45, pfet diffusions down from 13.85, vdd at 14.45.
# Chain row above, dir -1, mirrored about the shared vdd rail: pfet
# diffusions up from 15.05, seven tracks down from 22.5, nfet diffusions
# down from 24.75, vss rail at 25.35.

set y_vdd 14.45
set y_top 25.35
set rows(b) [dict create dir 1 vss 0.0 vdd $y_vdd yn 0.6 yp 13.85 t0 2.45]
set rows(a) [dict create dir -1 vss $y_top vdd $y_vdd yn 24.75 yp 15.05 t0 22.5]

# Tracks by net. Nets of one track lie side by side along the row.
set tracks(b) [dict create \
    hold 0  holdb 1  d0 2 \
    s2 3  rst 3  s2b 4  rstb 4 \
    s1 5  s1z 5  s2z 5  rsty 5  trk 5 \
    s1b 6  rstz 6  trkb 6 \
    strobe 7  s1v 7  s2v 7  rstv 7  trky 7  en 7 \
    strobex 8  s1w 8  s1x 8  s2w 8  s2x 8  rstx 8  trkv 8  eny 8 \
    strobe_buf 9  s1y 9  s2y 9  rstw 9  trkx 9  enx 9 \
    s1u 10  s2u 10  rstu 10  trku 10  enp 10 \
    d1 11  d2 11  d3 11  d4 11]
# The slow nodes y0 to y3 have the first track to themselves, two tracks
# away from the d nets, because coupling to the cell's input and output
# adds to the slow node as Miller capacitance.
set tracks(a) [dict create \
    sample 0  y0 0  y1 0  y2 0  y3 0  bias_en 0  ibias 0 \
    sampleb 1  pd 1 \
    d0 2  d2 2  d4 2 \
    d1 3  d3 3  hold 4  holdb 5  holdw 6  holdx 6]

# ------------------------------------------------------------------------
# Driver row
# ------------------------------------------------------------------------

# Complementary driver of one switch pair, drawn with its outputs on the
# left (s1, s2) or on the right (rst): a transmission gate, the NOR with
# hold and its output inverter for the true side, the inverter, the NAND
# with holdb and its output inverter for the complement.
proc pair_parts {x d o wn wp copies} {
    global N PH
    set parts [dict create]
    dict set parts true  [list inv b $x ${o}v $o $wn $wp $copies]
    dict set parts comp  [list inv b $x ${o}y ${o}b $wn $wp $copies]
    dict set parts nor_a [list column b $x [list $N 0.42 0.15 1 ${o}u vss ${o}v] \
        [list $PH 2.52 0.15 1 ${o}u ${o}w ${o}v]]
    dict set parts nor_b [list column b $x [list $N 0.42 0.15 1 hold ${o}v vss] \
        [list $PH 2.52 0.15 1 hold vdd ${o}w]]
    dict set parts nand_a [list column b $x [list $N 0.84 0.15 1 ${o}x ${o}z ${o}y] \
        [list $PH 1.26 0.15 1 ${o}x vdd ${o}y]]
    dict set parts nand_b [list column b $x [list $N 0.84 0.15 1 holdb vss ${o}z] \
        [list $PH 1.26 0.15 1 holdb ${o}y vdd]]
    dict set parts inv_c [list inv b $x $d ${o}x 0.42 1.26]
    dict set parts tg_n  [list column b $x [list $N 0.42 0.15 1 vdd $d ${o}u] {}]
    dict set parts tg_p  [list column b $x {} [list $PH 0.63 0.15 1 vss $d ${o}u]]
    return $parts
}

proc pair {x d o wn wp copies order} {
    foreach part $order {
        set cmd [dict get [pair_parts $x $d $o $wn $wp $copies] $part]
        set x [{*}[lreplace $cmd 2 2 $x]]
    }
    return $x
}

set edge_left  -1.0
set x 0.0

# strobe buffer
set x [inv b $x strobe strobex 0.42 1.26]
set x [inv b $x strobex strobe_buf 1 3]
set x [expr {$x + 0.3}]

# s1 and s2, outputs to the left
set left_order {true comp nor_a nor_b nand_a nand_b inv_c tg_n tg_p}
set x [pair $x d0 s1 0.84 2.52 1 $left_order]
set x [expr {$x + 0.3}]
set x [pair $x d1 s2 0.84 2.52 1 $left_order]
set x [expr {$x + 0.3}]

# rst, outputs to the right
set x [pair $x d2 rst 0.75 2.25 2 {tg_n tg_p inv_c nor_a nor_b nand_a nand_b true comp}]
set x [expr {$x + 0.3}]

# trk and trkb
set x [column b $x [list $N 0.42 0.15 1 vdd d3 trku] {}]
set x [column b $x {} [list $PH 0.63 0.15 1 vss d3 trku]]
set x [inv b $x d3 trkx 0.42 1.26]
set x [inv b $x trku trkv 0.5 1.5]
set x [inv b $x trkx trky 0.5 1.5]
set x [inv b $x trkv trk 1 3 2]
set x [inv b $x trky trkb 1 3 2]
set x [expr {$x + 0.3}]

# enable: NOR of d0 and d4, then two inverters
set x [column b $x [list $N 0.42 0.15 1 d0 vss enx] [list $PH 2.52 0.15 1 d0 vdd enp]]
set x [column b $x [list $N 0.42 0.15 1 d4 enx vss] [list $PH 2.52 0.15 1 d4 enp enx]]
set x [inv b $x enx eny 0.42 1.26]
set x [inv b $x eny en 0.5 1.5]
set right_b $x

# ------------------------------------------------------------------------
# Chain row
# ------------------------------------------------------------------------

set x 0.0
set x [inv a $x sample sampleb 0.42 1.26]
set x [inv a $x sampleb d0 0.84 2.52]
set drop(d0) [expr {$x - 0.45}]
# Each delay cell takes its gate lanes on the left, so that the slow node
# runs only from the slow drains to the next gate.
foreach k {0 1 2 3} {
    set d d$k
    set y y$k
    set x [column a $x [list $N 0.42 2 1 $d vss $y] [list $P 0.42 8 1 $d vdd $y] left]
    if {$k == 0} {
        set x [column a $x [list $N 1.5 1.5 1 y0 vss vss] {} left]
    }
    set x [inv a $x $y d[expr {$k + 1}] 0.42 1.26 1 left]
    set drop(d[expr {$k + 1}]) [expr {$x - 0.45}]
}
set x [expr {$x + 0.3}]

# power-down: bias_en inverted to pd, which pulls the bias node low
set x [inv a $x bias_en pd 0.42 1.26]
set x [column a $x [list $N 0.42 0.5 1 pd vss ibias] {}]

# hold latch: hold = nor(d3, holdb), holdb = nor(pd, hold)
set x [column a $x [list $N 0.42 0.15 1 d3 hold vss] [list $PH 2.52 0.15 1 d3 vdd holdw]]
set x [column a $x [list $N 0.42 0.15 1 holdb vss hold] [list $PH 2.52 0.15 1 holdb holdw hold]]
set drop(hold) [expr {$x - 0.45}]
set x [column a $x [list $N 0.42 0.15 1 hold holdb vss] [list $PH 2.52 0.15 1 hold holdx holdb]]
set x [column a $x [list $N 0.42 0.15 1 pd vss holdb] [list $PH 2.52 0.15 1 pd vdd holdx]]
set drop(holdb) [expr {$x - 0.45}]
set right_a $x

set edge_right [expr {max($right_a, $right_b) + 0.5}]

# ------------------------------------------------------------------------
# Nets between the rows, on metal4
# ------------------------------------------------------------------------
# d0, hold and holdb drop at the via lane of the gate that drives them in
# the chain row, and their driver row tracks reach over to them. d1 to d4
# drop at their first gate in the driver row, where their chain row
# tracks reach over.

foreach net {d1 d2 d3 d4} { set drop($net) [lindex $spans([list b $net]) 0] }
foreach net {d0 d1 d2 d3 d4 hold holdb} {
    set xd $drop($net)
    reach a $net $xd
    reach b $net $xd
    set ya [track_y a [net_track a $net]]
    set yb [track_y b [net_track b $net]]
    via3 $xd $ya
    via3 $xd $yb
    vwire m4 $xd $yb $ya 0.3
}

# outputs run out to their edges
foreach net {s1 s1b s2 s2b strobe_buf} { reach b $net $edge_left }
foreach net {rst rstb trk trkb en} { reach b $net $edge_right }

# ------------------------------------------------------------------------
# Tracks, with a check that no two nets share a stretch of one track
# ------------------------------------------------------------------------

set clashes {}
foreach row {a b} {
    set used {}
    foreach key [array names spans [list $row *]] {
        set net [lindex $key 1]
        lassign $spans($key) x1 x2
        set t [net_track $row $net]
        set y [track_y $row $t]
        if {$x2 - $x1 < 0.35} {
            # a short piece is widened to the minimum area
            hwire m3 [expr {$x1 - 0.31}] [expr {$x2 + 0.31}] $y 0.4
        } else {
            hwire m3 [expr {$x1 - 0.19}] [expr {$x2 + 0.19}] $y 0.34
        }
        foreach other $used {
            lassign $other n2 t2 a2 b2
            if {$t2 == $t && $x1 < $b2 + 0.8 && $a2 < $x2 + 0.8} {
                lappend clashes "track $row $t: $net and $n2"
            }
        }
        lappend used [list $net $t $x1 $x2]
    }
    # metal2 stubs and gate vias of different nets must keep apart
    set items $stubs($row)
    foreach g $gatevias($row) {
        lassign $g net xg yt
        lappend items [list $net $xg [expr {$yt - 0.25}] [expr {$yt + 0.25}] $xg]
    }
    set n [llength $items]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $items $i] n1 x1 lo1 hi1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $items $j] n2 x2 lo2 hi2
            if {$n1 ne $n2 && abs($x1 - $x2) < 0.43 && $lo1 < $hi2 && $lo2 < $hi1} {
                lappend clashes "metal2 $row: $n1 at $x1 and $n2 at $x2"
            }
        }
    }
}
if {[llength $clashes]} {
    puts "CLASHES:"
    foreach c $clashes { puts "  $c" }
}

# ------------------------------------------------------------------------
# Rails, wells and the vss link
# ------------------------------------------------------------------------

set xl [expr {$edge_left + 0.3}]
set xr [expr {$edge_right - 0.3}]
tap_strip $xl $xr 0.0 p 0.23
tap_strip $xl $xr $y_top p 0.23
tap_strip $xl $xr $y_vdd n 0.23
box [um [expr {$edge_left - 0.2}]] [um 10.3] [um [expr {$edge_right + 0.2}]] [um 18.15]
paint nwell

# the two vss rails meet at both ends on metal2
foreach xe [list [expr {$xl + 0.1}] [expr {$xr - 0.1}]] {
    foreach y [list 0.0 $y_top] { via1 $xe $y }
    vwire m2 $xe 0.0 $y_top 0.3
}

# ------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------
# Port numbers follow the schematic's port order.

proc track_label {row net x} {
    return [list metal3 $x [track_y $row [net_track $row $net]]]
}
set index 0
foreach {name place} [list \
        vdd        [list metal1 $xl $y_vdd] \
        vss        [list metal1 $xl 0.0] \
        sample     [track_label a sample [lindex $spans([list a sample]) 0]] \
        bias_en    [track_label a bias_en [lindex $spans([list a bias_en]) 0]] \
        strobe     [track_label b strobe [lindex $spans([list b strobe]) 0]] \
        s1         [track_label b s1 $edge_left] \
        s1b        [track_label b s1b $edge_left] \
        s2         [track_label b s2 $edge_left] \
        s2b        [track_label b s2b $edge_left] \
        rst        [track_label b rst $edge_right] \
        rstb       [track_label b rstb $edge_right] \
        trk        [track_label b trk $edge_right] \
        trkb       [track_label b trkb $edge_right] \
        en         [track_label b en $edge_right] \
        strobe_buf [track_label b strobe_buf $edge_left] \
        ibias      [track_label a ibias [lindex $spans([list a ibias]) 0]]] {
    lassign $place layer x y
    mark $name $layer $x $y [incr index]
}

# the hold latch's outputs, for probes and initial conditions
foreach net {hold holdb} {
    lassign [track_label b $net [lindex $spans([list b $net]) 0]] layer x y
    mark $net $layer $x $y
}

puts "SIZE [expr {$edge_right - $edge_left + 0.4}] x [expr {$y_top + 0.46}]"
select top cell
gds write jabsar_split_timing
quit -noprompt
