* ------------------------------------------------------------------------
* offset.inc  comparator offset bisection, shared by the offset benches
* ------------------------------------------------------------------------

* The control section reads the input at 269 ns and the decision at 380 ns.
.param vd=0
.param tstep=70n tstrobe=270n
.csparam shift_v={pa1_shift}

* ------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------
vdd vdd 0 {vdd}

vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
ccm vcm 0 10n

ibias vdd ibias 2u
rbias vdd ibias 10meg

* ------------------------------------------------------------------------
* Controls, 1 ns edges through 1 kOhm
* ------------------------------------------------------------------------
* Release order as in the converter: S1, S2 3 ns later, then the top-plate
* reset. jabsar_timing spaces S1 and S2 by 9 ns or more at every corner, so
* the bench stores less of S1's injection than the converter does.
vs1  s1src  0 pwl(0 {vdd} 20n {vdd} 21n 0)
vs1b s1bsrc 0 pwl(0 0 20n 0 21n {vdd})
vs2  s2src  0 pwl(0 {vdd} 23n {vdd} 24n 0)
vs2b s2bsrc 0 pwl(0 0 23n 0 24n {vdd})
vrst  rstsrc  0 pwl(0 {vdd} 26n {vdd} 27n 0)
vrstb rstbsrc 0 pwl(0 0 26n 0 27n {vdd})
vstb stbsrc 0 pwl(0 0 {tstrobe} 0 {tstrobe+1n} {vdd})
rs1  s1src  s1  1k
rs1b s1bsrc s1b 1k
rs2  s2src  s2  1k
rs2b s2bsrc s2b 1k
rrst  rstsrc  rst  1k
rrstb rstbsrc rstb 1k
rstb stbsrc strobe 1k

* ------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------
* Each input sees one side of the DAC, 1024 units, stepped from its bottom
* plates, and is reset to vcm through an lvt transmission gate of about 100 Ohm
* at ss_cold. pa1_shift holds the top plates apart during storage, as the
* current of a moving input does through the reset gates, and the charge keeps
* that difference after release.
vbotp botpsrc 0 pwl(0 {vin_cm} {tstep} {vin_cm} {tstep+1n} {vin_cm+vd/2})
vbotn botnsrc 0 pwl(0 {vin_cm} {tstep} {vin_cm} {tstep+1n} {vin_cm-vd/2})
rbotp botpsrc botp 200
rbotn botnsrc botn 200
xdacp inp botp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1024 mult=1024
xdacn inn botn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1024 mult=1024

vshiftp vcmp vcm {pa1_shift/2}
vshiftn vcmn vcm {-pa1_shift/2}
xrstpn inp rst  vcmp 0   sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xrstpp inp rstb vcmp vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
xrstnn inn rst  vcmn 0   sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xrstnp inn rstb vcmn vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58

* ------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------
.include cells/jabsar_comparator.spice
xdut vdd 0 inp inn vcm ibias s1 s1b s2 s2b strobe comp jabsar_comparator
cload comp 0 10f

.control
set num_threads=1
save v(comp) v(vdd) v(inp) v(inn)

* ------------------------------------------------------------------------
* Bracket
* ------------------------------------------------------------------------
* The bracket is wider than the specification's limit, so an offset outside
* it fails as +-1000 mV.
set lo = -4e-3
set hi = 4e-3
set failed = 0
set repeat_failed = 0

alterparam vd = $lo
reset
tran 0.1n 380n
let last = length(v(comp)) - 1
if v(comp)[last] gt 0.5*v(vdd)[last]
  set failed = -1000
end

alterparam vd = $hi
reset
tran 0.1n 380n
let last = length(v(comp)) - 1
if v(comp)[last] lt 0.5*v(vdd)[last]
  set failed = 1000
end

* ------------------------------------------------------------------------
* Bisection, 8 mV down to 8 uV
* ------------------------------------------------------------------------
repeat 10
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vd = $mid
  reset
  tran 0.1n 380n
  let last = length(v(comp)) - 1
  if v(comp)[last] gt 0.5*v(vdd)[last]
    set hi = $mid
  else
    set lo = $mid
  end
end

* ------------------------------------------------------------------------
* Repeat both ends
* ------------------------------------------------------------------------
* Both ends were decided once already, so a second run that disagrees
* fails the figure. The figure is the top-plate difference at the strobe,
* which leaves out what the reset gates injected on release because that
* charge belongs to the DAC. vos_step_mv is the bottom-plate step itself.
alterparam vd = $lo
reset
tran 0.1n 380n
let last = length(v(comp)) - 1
if v(comp)[last] gt 0.5*v(vdd)[last]
  set repeat_failed = 1
end
let vdiff = v(inp) - v(inn)
meas tran vin_low find vdiff at=269n
set vin_low = "$&vin_low"

alterparam vd = $hi
reset
tran 0.1n 380n
let last = length(v(comp)) - 1
if v(comp)[last] lt 0.5*v(vdd)[last]
  set repeat_failed = 1
end
let vdiff = v(inp) - v(inn)
meas tran vin_high find vdiff at=269n
set vin_high = "$&vin_high"

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
let vos_step_mv = 500*($lo + $hi)
let vos_mv = 500*($vin_low + $vin_high) - 1000*shift_v
if $repeat_failed ne 0
  let vos_mv = 1000
end
if $failed ne 0
  let vos_mv = $failed
end
echo "vos_step_mv = $&vos_step_mv"
echo "vos_mv = $&vos_mv"
.endc
