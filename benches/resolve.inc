* ------------------------------------------------------------------------
* resolve.inc  comparator recovery from full scale to 0.9 mV
* ------------------------------------------------------------------------

.param vbig=-1.2 vsmall=0.9m interval=200n
.param pa1_shift=0
.param t_release=20n

* ------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------
* A full-scale decision, then the small input at 480 ns, strobed after the interval
vstb stbsrc 0 pwl(0 0 270n 0 271n {vdd} 478n {vdd} 479n 0 {480n+interval} 0 {481n+interval} {vdd})
vbotp botpsrc 0 pwl(0 {vin_cm} 70n {vin_cm} 71n {vin_cm+vbig/2} 480n {vin_cm+vbig/2} 481n {vin_cm+vsmall/2})
vbotn botnsrc 0 pwl(0 {vin_cm} 70n {vin_cm} 71n {vin_cm-vbig/2} 480n {vin_cm-vbig/2} 481n {vin_cm-vsmall/2})

.include benches/comparator_fixture.inc

.control
set num_threads=1
save v(comp) v(strobe) v(vdd) v(inp) v(inn)
+ v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(xdut.latp) v(xdut.latn)
set wr_singlescale
set wr_vecnames
set recorded = 0

* ------------------------------------------------------------------------
* Shortest interval for each sign
* ------------------------------------------------------------------------
* A run decides correctly when comp, 150 ns after the second strobe, has
* the sign of the small input. The interval is bisected between 0 and
* 400 ns down to 1.6 ns, and the delay from the strobe to comp is read on
* the last run that decided correctly. A sign prints 1000 when 400 ns
* fails or when the first decision did not have the opposite sign.
set worst = 0
set small = ( 0.9m -0.9m )
foreach big -1.2 1.2
  alterparam vbig = $big
  alterparam vsmall = $small[1]
  set want = 1
  if $big gt 0
    set want = 0
  end
  set lo = 0
  set hi = 400e-9
  set found = 1
  set delay = 1

  * the longest interval must work
  alterparam interval = $hi
  reset
  let tstop = 631e-9 + $hi
  tran 0.1n $&tstop
  let last = length(v(comp)) - 1
  let got = v(comp)[last] gt 0.5*v(vdd)[last]
  if got ne $want
    set found = 0
  end
  meas tran held find v(comp) at=470n

  * waveforms of the first run, for the datasheet
  if $recorded eq 0
    wrdata recovery.dat v(inp) v(inn) v(xdut.out1p) v(xdut.out1n)
    + v(xdut.out2p) v(xdut.out2n) v(xdut.latp) v(xdut.latn) v(strobe) v(comp)
    set recorded = 1
  end
  let first = held gt 0.5*v(vdd)[last]
  if first eq $want
    set found = 0
  end

  if $found eq 1
    let half = 0.5*v(vdd)[last]
    let tstart = 475e-9 + $hi
    meas tran delay_hi trig v(strobe) val=$&half td=$&tstart rise=1 targ v(comp) val=$&half td=$&tstart cross=1
    set delay = "$&delay_hi"
    repeat 8
      let mid = ($lo + $hi)/2
      set mid = "$&mid"
      alterparam interval = $mid
      reset
      let tstop = 631e-9 + $mid
      tran 0.1n $&tstop
      let last = length(v(comp)) - 1
      let got = v(comp)[last] gt 0.5*v(vdd)[last]
      if got eq $want
        set hi = $mid
        let half = 0.5*v(vdd)[last]
        let tstart = 475e-9 + $mid
        meas tran delay_mid trig v(strobe) val=$&half td=$&tstart rise=1 targ v(comp) val=$&half td=$&tstart cross=1
        set delay = "$&delay_mid"
      else
        set lo = $mid
      end
    end
  end

  let t = 1000
  if $found eq 1
    let t = 1e9*($hi + $delay)
  end
  echo "t_ns_$want = $&t"
  if $&t gt $worst
    set worst = "$&t"
  end
  shift small
end

echo "t_ns = $worst"
.endc
