# ------------------------------------------------------------------------
# jabsar_split_sampler.tcl  main-array input switches of one side
# ------------------------------------------------------------------------
# Six transmission gates in one row, bit 9 on the left and the terminating
# unit on the right. The nfets stand on a substrate tap strip with their
# gates on trk below them, the pfets hang from an n-well tap strip with
# their gates on trkb above them, and vin runs on metal1 between the two
# rows. Each gate's output rises on metal2 along its column to the top
# edge, which faces the array's bus ends; vin leaves through the bottom.

cellname rename (UNNAMED) jabsar_split_sampler
snap internal

# ------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------
# Each parameter set is generated once, then placed centred on x with the
# gate side of its diffusion on y: the bottom edge of an nfet, whose gates
# are contacted below, and the top edge of a pfet, contacted above. The
# generator puts the source and drain strips of finger i at
# (i - nf / 2) * (l + 0.29) from the centre, and each gate's contact pad
# 0.275 um below an nfet's diffusion or 0.32 um above a pfet's.

proc mos {type x y w l nf} {
    global devices
    set pfet [string match *pfet* $type]
    set key [list $type $w $l $nf]
    if {![info exists devices($key)]} {
        lassign [generate $type \
            [list w $w l $l nf $nf topc $pfet botc [expr {!$pfet}] guard 0] \
            jabsar_split_sampler [expr {$pfet ? "pdiff" : "ndiff"}]] \
            cell diffusion
        set devices($key) [list $cell [lindex $diffusion [expr {$pfet ? 3 : 1}]]]
    }
    lassign $devices($key) cell edge
    box 0 0 0 0
    getcell $cell 0 child 0 0 parent [um $x] [format %di [expr {round($y * 200) - $edge}]]
}

# ------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------
# Sizes as in the schematic, as finger width, length and fingers. No
# finger is wider than 2 um, so that both rows stay 2 um high.

set gates {
    9 {2    1 2} {2   0.35 4}
    8 {2    1 1} {2   0.35 2}
    7 {1    1 1} {2   0.35 1}
    6 {0.5  1 1} {1   0.35 1}
    5 {0.42 1 1} {0.5 0.35 1}
    t {0.42 1 1} {0.5 0.35 1}
}

# Column axes, where each output rises. A gate of one finger sits half a
# pitch to the left so that its drain strip is on the axis. The pitch is
# set by the nfets' diffusions, 0.27 um apart.
set columns {0 3.14 4.99 6.84 8.69 10.54}

set left    -1.6
set right   10.985
set y_vss   0
set y_trk   0.45
set y_nmos  0.725
set y_vin   3.075
set w_vin   0.3
set y_pmos  5.425
set y_trkb  5.745
set y_vdd   6.195
# lowest n-well edge of the generated pfets, 0.31 um under a 2 um
# diffusion, and 0.39 um clear of the tallest nfet's diffusion
set nwell_bottom 3.115

# ------------------------------------------------------------------------
# Transmission gates
# ------------------------------------------------------------------------
# Even strips of a gate are vin and odd strips the output. Source strips
# run on metal1 to the vin line. Drain strips drop a via1 each, joined on
# metal2 across the device, and the column's metal2 carries the output
# from the nfet's drain up through the pfet's to the top edge.

proc gate {xc nmos pmos top} {
    global y_nmos y_pmos y_vin w_vin
    set y_drains {}
    foreach {type spec y dir} [list \
            sky130_fd_pr__nfet_01v8_lvt $nmos $y_nmos 1 \
            sky130_fd_pr__pfet_01v8_lvt $pmos $y_pmos -1] {
        lassign $spec w l nf
        set pitch [expr {$l + 0.29}]
        set xd [expr {$nf % 2 ? $xc - $pitch / 2.0 : $xc}]
        mos $type $xd $y $w $l $nf
        set far [expr {$y + $dir * $w}]
        set yd [expr {$y + $dir * $w / 2.0}]
        set drains {}
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$xd + ($i - $nf / 2.0) * $pitch}]
            if {$i % 2 == 0} {
                vwire m1 $x $far [expr {$y_vin - $dir * $w_vin / 2.0}] 0.23
            } else {
                via1 $x $yd
                lappend drains $x
            }
        }
        if {[llength $drains] > 1} {
            hwire m2 [expr {[lindex $drains 0] - 0.13}] [expr {[lindex $drains end] + 0.13}] $yd 0.36
        }
        lappend y_drains $yd
    }
    vwire m2 $xc [expr {[lindex $y_drains 0] - 0.18}] $top 0.3
}

# ------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------

set top [expr {$y_vdd + 0.265}]
foreach {bit nmos pmos} $gates xc $columns {
    gate $xc $nmos $pmos $top
}

# gate lines along the rows, through every gate pad
hwire m1 $left $right $y_trk 0.23
hwire m1 $left $right $y_trkb 0.23

# vin between the rows, out through the bottom edge between bits 9 and 8
set x_vin [expr {[lindex $columns 1] - 1.29}]
hwire m1 $left $right $y_vin $w_vin
via1 $x_vin $y_vin
set bottom [expr {$y_vss - 0.115}]
vwire m2 $x_vin $bottom [expr {$y_vin + 0.18}] 0.3

# substrate tap below the nfets, n-well with its tap above the pfets
tap_strip $left $right $y_vss p
tap_strip $left $right $y_vdd n
rect nwell [expr {$left - 0.18}] $nwell_bottom [expr {$right + 0.18}] $top

# ------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------
# Port numbers follow the schematic's port order.

set index 0
foreach {name layer x y} [list \
        vdd   metal1 [expr {$left + 0.1}] $y_vdd \
        vss   metal1 [expr {$left + 0.1}] $y_vss \
        vin   metal2 $x_vin [expr {$bottom + 0.1}] \
        trk   metal1 [expr {$left + 0.1}] $y_trk \
        trkb  metal1 [expr {$left + 0.1}] $y_trkb] {
    mark $name $layer $x $y [incr index]
}
foreach {bit nmos pmos} $gates xc $columns {
    mark bot$bit metal2 $xc [expr {$top - 0.1}] [incr index]
}

select top cell
gds write jabsar_split_sampler
quit -noprompt
