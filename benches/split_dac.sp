split DAC bottom-plate settling and break-before-make after trial edges
* ------------------------------------------------------------------------
* split_dac.sp  bottom-plate settling and switch gaps, split DAC
* ------------------------------------------------------------------------
.include cells/jabsar_split_dac.spice
.include cells/jabsar_split_array.spice
.include cells/jabsar_split_sampler.spice
.include cells/jabsar_comparator.spice

* ------------------------------------------------------------------------
* Supplies and reference pins
* ------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vrefs  vrefs  0      {vref}
rref   vrefs  vref   10
cref   vref   0      100n
vcms   vcms   0      {vcm}
rcm    vcms   vcm    100
ccm    vcm    0      10n
ibias  vdd    ibias  2u
rbias  vdd    ibias  10meg

* ------------------------------------------------------------------------
* Controls in the bit cycles
* ------------------------------------------------------------------------
* The top plates are reset until 40 ns and then float, the samplers are
* open and the main switches enabled, as after release.
vrst   rst    0      pwl(0 {vdd} 40n {vdd} 41n 0)
vrstb  rstb   0      pwl(0 0 40n 0 41n {vdd})
ven    en     0      {vdd}
vtrk   trk    0      0
vtrkb  trkb   0      {vdd}
vs1    s1     0      0
vs1b   s1b    0      {vdd}
vs2    s2     0      0
vs2b   s2b    0      {vdd}
vstb   strobe 0      0

* ------------------------------------------------------------------------
* Trial codes
* ------------------------------------------------------------------------
* Each edge changes bits both ways: 1000000000, then 0100000000 at 100 ns,
* 1000000000 at 300 ns, 0111111111 at 500 ns, where every bit changes but
* the top plates move by one LSB, and 1000000000 at 700 ns. The bits reach
* the DAC through the kit's buf_2, as from the controller's outputs.
vc9    c9     0      pwl(0 {vdd} 100n {vdd} 101n 0 300n 0 301n {vdd} 500n {vdd} 501n 0 700n 0 701n {vdd})
vc8    c8     0      pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0 500n 0 501n {vdd} 700n {vdd} 701n 0)
vlow   clow   0      pwl(0 0 500n 0 501n {vdd} 700n {vdd} 701n 0)
xb9    c9     0 0 vdd vdd dp9 sky130_fd_sc_hd__buf_2
xb8    c8     0 0 vdd vdd dp8 sky130_fd_sc_hd__buf_2
xb7    clow   0 0 vdd vdd dp7 sky130_fd_sc_hd__buf_2
xb6    clow   0 0 vdd vdd dp6 sky130_fd_sc_hd__buf_2
xb5    clow   0 0 vdd vdd dp5 sky130_fd_sc_hd__buf_2
xb4    clow   0 0 vdd vdd dp4 sky130_fd_sc_hd__buf_2
xb3    clow   0 0 vdd vdd dp3 sky130_fd_sc_hd__buf_2
xb2    clow   0 0 vdd vdd dp2 sky130_fd_sc_hd__buf_2
xb1    clow   0 0 vdd vdd dp1 sky130_fd_sc_hd__buf_2
xb0    clow   0 0 vdd vdd dp0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------
* DAC and its neighbours
* ------------------------------------------------------------------------
xdac vdd 0 vref vcm top_p top_n rst rstb en dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpt
+ botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnt jabsar_split_dac
xarray vdd 0 vref rst rstb
+ top_p va_p botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpt
+ top_n va_n botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnt
+ jabsar_split_array
xsp vdd 0 vinp trk trkb botp9 botp8 botp7 botp6 botp5 botpt jabsar_split_sampler
xsn vdd 0 vinn trk trkb botn9 botn8 botn7 botn6 botn5 botnt jabsar_split_sampler
vinp   vinps  0      {vin_cm}
rinp   vinps  vinp   1k
vinn   vinns  0      {vin_cm}
rinn   vinns  vinn   1k
xcomp vdd 0 top_n top_p vcm ibias s1 s1b s2 s2b strobe comp jabsar_comparator
ccomp  comp   0      10f

.control
set num_threads=1
save v(vrefs) v(top_p) v(top_n)
+ v(botp9) v(botp8) v(botp7) v(botp6) v(botp5) v(botp4) v(botp3) v(botp2) v(botp1) v(botp0)
+ v(botn9) v(botn8) v(botn7) v(botn6) v(botn5) v(botn4) v(botn3) v(botn2) v(botn1) v(botn0)
+ v(xdac.xp9.gp) v(xdac.xp9.gn) v(xdac.xp8.gp) v(xdac.xp8.gn)
+ v(xdac.xp7.gp) v(xdac.xp7.gn) v(xdac.xp6.gp) v(xdac.xp6.gn)
+ v(xdac.xp5.gp) v(xdac.xp5.gn) v(xdac.xp4.gp) v(xdac.xp4.gn)
+ v(xdac.xp3.gp) v(xdac.xp3.gn) v(xdac.xp2.gp) v(xdac.xp2.gn)
+ v(xdac.xp1.gp) v(xdac.xp1.gn) v(xdac.xp0.gp) v(xdac.xp0.gn)
+ v(xdac.xn9.gp) v(xdac.xn9.gn) v(xdac.xn8.gp) v(xdac.xn8.gn)
+ v(xdac.xn7.gp) v(xdac.xn7.gn) v(xdac.xn6.gp) v(xdac.xn6.gn)
+ v(xdac.xn5.gp) v(xdac.xn5.gn) v(xdac.xn4.gp) v(xdac.xn4.gn)
+ v(xdac.xn3.gp) v(xdac.xn3.gn) v(xdac.xn2.gp) v(xdac.xn2.gn)
+ v(xdac.xn1.gp) v(xdac.xn1.gn) v(xdac.xn0.gp) v(xdac.xn0.gn)
tran 0.05n 895n 0 0.1n

meas tran vref_value find v(vrefs) at=20n

* switch gates, named once so that the extracted nets are found too
let gp_p9 = v(xdac.xp9.gp)
let gn_p9 = v(xdac.xp9.gn)
let gp_p8 = v(xdac.xp8.gp)
let gn_p8 = v(xdac.xp8.gn)
let gp_p7 = v(xdac.xp7.gp)
let gn_p7 = v(xdac.xp7.gn)
let gp_p6 = v(xdac.xp6.gp)
let gn_p6 = v(xdac.xp6.gn)
let gp_p5 = v(xdac.xp5.gp)
let gn_p5 = v(xdac.xp5.gn)
let gp_p4 = v(xdac.xp4.gp)
let gn_p4 = v(xdac.xp4.gn)
let gp_p3 = v(xdac.xp3.gp)
let gn_p3 = v(xdac.xp3.gn)
let gp_p2 = v(xdac.xp2.gp)
let gn_p2 = v(xdac.xp2.gn)
let gp_p1 = v(xdac.xp1.gp)
let gn_p1 = v(xdac.xp1.gn)
let gp_p0 = v(xdac.xp0.gp)
let gn_p0 = v(xdac.xp0.gn)
let gp_n9 = v(xdac.xn9.gp)
let gn_n9 = v(xdac.xn9.gn)
let gp_n8 = v(xdac.xn8.gp)
let gn_n8 = v(xdac.xn8.gn)
let gp_n7 = v(xdac.xn7.gp)
let gn_n7 = v(xdac.xn7.gn)
let gp_n6 = v(xdac.xn6.gp)
let gn_n6 = v(xdac.xn6.gn)
let gp_n5 = v(xdac.xn5.gp)
let gn_n5 = v(xdac.xn5.gn)
let gp_n4 = v(xdac.xn4.gp)
let gn_n4 = v(xdac.xn4.gn)
let gp_n3 = v(xdac.xn3.gp)
let gn_n3 = v(xdac.xn3.gn)
let gp_n2 = v(xdac.xn2.gp)
let gn_n2 = v(xdac.xn2.gn)
let gp_n1 = v(xdac.xn1.gp)
let gn_n1 = v(xdac.xn1.gn)
let gp_n0 = v(xdac.xn0.gp)
let gn_n0 = v(xdac.xn0.gn)


* ------------------------------------------------------------------------
* Settling and gaps, every plate that changes at an edge
* ------------------------------------------------------------------------
* A plate has settled once its distance from its final level, scaled by
* its bit's weight in LSB against vref, stays within 0.1. A switch counts as
* off with its gate within 0.3 V of its source (vss for the nfet, vref for
* the pfet), so the gap is the time for which both conduct less than that.
* The edges' mid points are 0.5 ns after their starts.
let settle = 0
let bbm = 1
let failed = 0
let changes = 0
foreach edge 100 300 500 700
  let t0 = $edge*1e-9 + 0.5e-9
  let t1 = $edge*1e-9 + 195e-9
  foreach side p n
    foreach k 9 8 7 6 5 4 3 2 1 0
      let vstart = -100
      let vfinal = -100
      meas tran vstart find v(bot$side$k) at=$&t0
      meas tran vfinal find v(bot$side$k) at=$&t1
      if vstart lt -10 or vfinal lt -10
        let failed = 1
      end
      let step = abs(vfinal - vstart)
      if step gt vref_value/2
        let changes = changes + 1
        let rising = 0
        if vfinal gt vstart
          let rising = 1
        end

        * settling
        let error = abs(v(bot$side$k) - vfinal)*2^$k/vref_value
        let tlast = 0
        meas tran tlast when error=0.1 fall=last from=$&t0 to=$&t1
        if tlast le t0
          let failed = 1
        end
        if tlast - t0 gt settle
          let settle = tlast - t0
        end

        * break-before-make
        let poff = vref_value - 0.3
        let topen = 0
        let tclose = 0
        if rising eq 1
          meas tran topen when gn_{$side}{$k}=0.3 fall=1 from=$&t0 to=$&t1
          meas tran tclose when gp_{$side}{$k}=poff fall=1 from=$&t0 to=$&t1
        else
          meas tran topen when gp_{$side}{$k}=poff rise=1 from=$&t0 to=$&t1
          meas tran tclose when gn_{$side}{$k}=0.3 rise=1 from=$&t0 to=$&t1
        end
        if topen le t0 or tclose le t0
          let failed = 1
        end
        let gap = tclose - topen
        if gap lt bbm
          let bbm = gap
        end
        echo "edge $edge ns, bot$side$k: settled after $&tlast s, gap $&gap s"
      end
    end
  end
end

* Forty-eight plate changes are expected: bits 9 and 8 of both sides at every
* edge, the other bits of both sides at the last two.
if changes ne 48
  let failed = 1
end
let settle_ns = settle*1e9
let bbm_ns = bbm*1e9

* 1000 and -1000 mark figures that could not be measured
if failed ne 0
  let settle_ns = 1000
  let bbm_ns = -1000
end
echo "changes = $&changes"
echo "settle_ns = $&settle_ns"
echo "bbm_ns = $&bbm_ns"
.endc
.end
