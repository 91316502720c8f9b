* ------------------------------------------------------------------------
* offset.inc  comparator offset bisection, shared by the offset benches
* ------------------------------------------------------------------------

* The control section reads the input at 269 ns and the decision at 320 ns.
.param vd=0
.param tstep=70n tstrobe=270n
.csparam shift_v={pa1_shift}

* ------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------
vstb stbsrc 0 pwl(0 0 {tstrobe} 0 {tstrobe+1n} {vdd})
vbotp botpsrc 0 pwl(0 {vin_cm} {tstep} {vin_cm} {tstep+1n} {vin_cm+vd/2})
vbotn botnsrc 0 pwl(0 {vin_cm} {tstep} {vin_cm} {tstep+1n} {vin_cm-vd/2})

.include benches/comparator_fixture.inc

.control
set num_threads=1
save v(comp) v(vdd) v(inp) v(inn)

* ------------------------------------------------------------------------
* Bracket
* ------------------------------------------------------------------------
* The bracket is wider than the specification's limit, and an offset
* outside it prints 1000 mV.
set lo = -4e-3
set hi = 4e-3
set repeat_failed = 0

* ------------------------------------------------------------------------
* Bisection, 8 mV down to 31 uV
* ------------------------------------------------------------------------
repeat 8
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vd = $mid
  reset
  tran 0.1n 320n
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
* Both ends must decide as the bisection left them. An offset beyond the
* bracket leaves one end where it started, deciding the wrong way, so it
* fails the figure like any run that disagrees. The figure is the
* top-plate difference at the strobe, which leaves out what the reset
* gates injected on release because that charge belongs to the DAC.
* vos_step_mv is the bottom-plate step itself.
alterparam vd = $lo
reset
tran 0.1n 320n
let last = length(v(comp)) - 1
if v(comp)[last] gt 0.5*v(vdd)[last]
  set repeat_failed = 1
end
let vdiff = v(inp) - v(inn)
meas tran vin_low find vdiff at=269n
set vin_low = "$&vin_low"

alterparam vd = $hi
reset
tran 0.1n 320n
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
echo "vos_step_mv = $&vos_step_mv"
echo "vos_mv = $&vos_mv"
.endc
