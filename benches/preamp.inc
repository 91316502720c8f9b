* ------------------------------------------------------------------------
* preamp.inc  preamplifier stage gains and net load conductance
* ------------------------------------------------------------------------

.param vd=0.5m
.param tstep=70n
.param pa1_shift=0
.param t_release=20n

* ------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------
* The strobe stays low, so the latch never kicks the second stage.
vstb stbsrc 0 0
vbotp botpsrc 0 pwl(0 {vin_cm} {tstep} {vin_cm} {tstep+1n} {vin_cm+vd/2})
vbotn botnsrc 0 pwl(0 {vin_cm} {tstep} {vin_cm} {tstep+1n} {vin_cm-vd/2})

.include benches/comparator_fixture.inc

.control
set num_threads=1

* ------------------------------------------------------------------------
* Operating point in the storage state
* ------------------------------------------------------------------------
op
let vout1_cm = (v(xdut.out1p) + v(xdut.out1n))/2
let vout2_cm = (v(xdut.out2p) + v(xdut.out2n))/2
let vds1_pair = vout1_cm - v(xdut.xpa1.tail)
let vds2_pair = vout2_cm - v(xdut.xpa2.tail)
let imbalance1_mv = 1000*abs(v(xdut.out1p) - v(xdut.out1n))
let imbalance2_mv = 1000*abs(v(xdut.out2p) - v(xdut.out2n))
echo "vout1_cm = $&vout1_cm"
echo "vout2_cm = $&vout2_cm"
echo "vds1_pair = $&vds1_pair"
echo "vds2_pair = $&vds2_pair"
echo "imbalance1_mv = $&imbalance1_mv"
echo "imbalance2_mv = $&imbalance2_mv"
set imbalance1 = "$&imbalance1_mv"
set imbalance2 = "$&imbalance2_mv"

* ------------------------------------------------------------------------
* Net load conductance
* ------------------------------------------------------------------------
* .tf gives the differential output resistance R. A differential current
* sees half of R on each side, so the net conductance of one output node,
* g_d - g_x plus the g_ds of the node, is 2/R.
tf v(xdut.out1p,xdut.out1n) vcmsrc
let rout = "output_impedance_at_v(xdut.out1p,xdut.out1n)"
set rout1 = "$&rout"
tf v(xdut.out2p,xdut.out2n) vcmsrc
let rout = "output_impedance_at_v(xdut.out2p,xdut.out2n)"
set rout2 = "$&rout"

* ------------------------------------------------------------------------
* Gain from steps of both signs
* ------------------------------------------------------------------------
* Each stage's gain is the change of its output over the change of its own
* input between the step and 200 ns later, so Cos1 is not counted in either.
set sign = ( pos neg )
set wr_singlescale
set wr_vecnames
foreach amplitude 0.5m -0.5m
  alterparam vd = $amplitude
  reset
  tran 0.1n 270n
  let din = v(inp) - v(inn)
  let din2 = v(xdut.in2p) - v(xdut.in2n)
  let dout1 = v(xdut.out1p) - v(xdut.out1n)
  let dout2 = v(xdut.out2p) - v(xdut.out2n)
  meas tran din_a find din at=69n
  meas tran din_b find din at=269n
  meas tran din2_a find din2 at=69n
  meas tran din2_b find din2 at=269n
  meas tran dout1_a find dout1 at=69n
  meas tran dout1_b find dout1 at=269n
  meas tran dout2_a find dout2 at=69n
  meas tran dout2_b find dout2 at=269n
  let g1 = (dout1_b - dout1_a)/(din_b - din_a)
  let g2 = (dout2_b - dout2_a)/(din2_b - din2_a)
  set g1_$sign[1] = "$&g1"
  set g2_$sign[1] = "$&g2"
  wrdata preamp_step_$sign[1].dat v(inp) v(inn) v(xdut.in2p) v(xdut.in2n)
  + v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
  shift sign
end

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
* A gain that is negative, or that differs by more than 1 dB between the
* two signs, prints as 0 dB. An unbalanced stage prints -1000 uS, because
* .tf reads a positive conductance at a latched operating point too.
let gain1_db = 0
let gain2_db = 0
if $g1_pos gt 0 and $g1_neg gt 0
  let up = 20*log10($g1_pos)
  let down = 20*log10($g1_neg)
  if abs(up - down) le 1
    let gain1_db = up
    if down lt up
      let gain1_db = down
    end
  end
end
if $g2_pos gt 0 and $g2_neg gt 0
  let up = 20*log10($g2_pos)
  let down = 20*log10($g2_neg)
  if abs(up - down) le 1
    let gain2_db = up
    if down lt up
      let gain2_db = down
    end
  end
end
let gnet1_us = 2e6/$rout1
let gnet2_us = 2e6/$rout2
if $imbalance1 gt 5
  let gnet1_us = -1000
end
if $imbalance2 gt 5
  let gnet2_us = -1000
end
echo "gain1_pos = $g1_pos"
echo "gain1_neg = $g1_neg"
echo "gain2_pos = $g2_pos"
echo "gain2_neg = $g2_neg"
echo "gain1_db = $&gain1_db"
echo "gain2_db = $&gain2_db"
echo "gnet1_us = $&gnet1_us"
echo "gnet2_us = $&gnet2_us"
.endc
