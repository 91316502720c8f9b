* ------------------------------------------------------------------------
* offset.inc  comparator offset search, shared by the offset benches
* ------------------------------------------------------------------------

* The input steps 13 ns after the top-plate reset opens, and the strobe
* follows 80 ns later. Against the 200 ns wait of the half-cycle, that moved
* no sample's threshold by more than 4 uV, an eighth of the resolution.
* Each run ends 30 ns after the strobe. S1 opens 1 ns after the operating
* point, as nothing moves before it.
.param vd=0
.param t_release=1n
.param tstep={t_release+20n} tstrobe={t_release+100n}
.csparam shift_v={pa1_shift}
.csparam t_read={t_release+99n}
.csparam t_stop={t_release+130n}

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
* Search
* ------------------------------------------------------------------------
* The first run decides at zero. Later runs step away from zero on the
* side the decisions point to, to 0.125, 0.25, 0.75, 1.75, 3.75 and
* 7.75 mV, until two runs decide apart, and then bisect between them down
* to 31.25 uV. Both final ends are runs that decided as the search left
* them. Every step lies on the bisection's grid, so the search ends on the
* same two inputs whichever step finds the bracket, and the 0.125 mV step
* saves a run wherever the offset lies within it.
* An offset beyond 7.75 mV leaves one end unrun and prints 1000 mV. Values
* live in variables, because reset clears vectors.
set ends = ( 0.125e-3 0.25e-3 0.75e-3 1.75e-3 3.75e-3 7.75e-3 )
set probe = 0
set lo_run = 0
set hi_run = 0
set done = 0
set runs = ( )
while $done eq 0
  alterparam vd = $probe
  reset
  tran 0.1n $&t_stop
  set runs = ( $runs x )
  let vdiff = v(inp) - v(inn)
  meas tran vin_strobe find vdiff at=$&t_read
  let last = length(v(comp)) - 1
  if v(comp)[last] gt 0.5*v(vdd)[last]
    set hi = $probe
    set vin_high = "$&vin_strobe"
    set hi_run = 1
    set toward = -1
  else
    set lo = $probe
    set vin_low = "$&vin_strobe"
    set lo_run = 1
    set toward = 1
  end

  let both = $lo_run*$hi_run
  if both ne 0
    let width = $hi - $lo
    if width le 47e-6
      set done = 1
    else
      let mid = ($lo + $hi)/2
      set probe = "$&mid"
    end
  else
    if $#ends eq 0
      set done = 1
    else
      let next = $toward*$ends[1]
      set probe = "$&next"
      shift ends
    end
  end
end

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
* vos_mv is the top-plate difference at the strobe, which leaves out what
* the reset gates injected on release because that charge belongs to the
* DAC. vos_step_mv is the bottom-plate step itself.
let vos_step_mv = 1000
let vos_mv = 1000
let both = $lo_run*$hi_run
if both ne 0
  let vos_step_mv = 500*($lo + $hi)
  let vos_mv = 500*($vin_low + $vin_high) - 1000*shift_v
end
echo "offset search: $#runs runs"
echo "vos_step_mv = $&vos_step_mv"
echo "vos_mv = $&vos_mv"
.endc
