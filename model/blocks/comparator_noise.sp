jabsar comparator input noise in the amplifying state
* ------------------------------------------------------------------------
* comparator_noise.sp  .noise of both preamplifiers, storage switches open
* ------------------------------------------------------------------------

* The including script sets cos1_w, cos1_l, cos2_w and cos2_l from the
* comparator's netlist.

* ------------------------------------------------------------------------
* Supplies, bias and controls
* ------------------------------------------------------------------------
vdd   vdd    0 {vdd}
vcms  vcms   0 {vcm}
rcm   vcms   vcm 100
ccm   vcm    0 10n
ibias vdd    ibias 2u
rbias vdd    ibias 10meg
vs1   s1     0 0
vs1b  s1b    0 {vdd}
vs2   s2     0 0
vs2b  s2b    0 {vdd}
vstb  strobe 0 0

* ------------------------------------------------------------------------
* Comparator, inputs at vcm
* ------------------------------------------------------------------------
* S1 and S2 are held just below conduction, so that they set the DC level
* of the PA2 and latch inputs at vcm and open the path above a few kHz.
* Fully off, they lose to junction leakage at -40 C and the inputs drift
* to ground. The control section finds the lowest gate level that holds
* both inputs within 10 mV of vcm with the high-pass corner out of band.
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}
xdut vdd 0 inp inn vcm ibias s1 s1b s2 s2b strobe comp jabsar_comparator
cload comp 0 10f

* ------------------------------------------------------------------------
* Storage capacitors as drawn
* ------------------------------------------------------------------------
xcos1 c1 0 sky130_fd_pr__cap_mim_m3_1 w={cos1_w} l={cos1_l}
xcos2 c2 0 sky130_fd_pr__cap_mim_m3_1 w={cos2_w} l={cos2_l}
vc1 c1 0 dc 0 ac 1
vc2 c2 0 dc 0 ac 1

.control
set num_threads=1

* ------------------------------------------------------------------------
* Weak storage switches
* ------------------------------------------------------------------------
op
let vcm_level = v(vcm)
set vcm_level = "$&vcm_level"
set found = 0
set weak_level = 0
foreach level 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
  if $found eq 0
    let gate = $vcm_level + $level
    alter vs1 dc = $&gate
    alter vs2 dc = $&gate
    op
    let in2_cm = (v(xdut.in2p) + v(xdut.in2n))/2
    let lat_cm = (v(xdut.latp) + v(xdut.latn))/2
    let drift = abs(in2_cm - $vcm_level)
    if abs(lat_cm - $vcm_level) gt drift
      let drift = abs(lat_cm - $vcm_level)
    end
    set in2_cm = "$&in2_cm"
    set lat_cm = "$&lat_cm"
    set drift = "$&drift"
    ac lin 1 20k 20k
    let gain_low = abs(v(xdut.latp) - v(xdut.latn))
    set gain_low = "$&gain_low"
    ac lin 1 100k 100k
    let gain = abs(v(xdut.latp) - v(xdut.latn))
    let flatness = $gain_low/gain
    set gain = "$&gain"
    set flatness = "$&flatness"
    echo "switch gate at vcm + $level V: drift $drift V, gain $gain, 20 kHz / 100 kHz $flatness"
    if $drift lt 0.01 and $flatness gt 0.98
      set found = 1
      set weak_level = $level
    end
  end
end
if $found eq 0
  echo "no switch gate level holds both inputs at vcm"
  set gain = 0
end
echo "weak_gate_v = $weak_level"
echo "in2_cm_v = $in2_cm"
echo "lat_cm_v = $lat_cm"
echo "gain_total = $gain"

* ------------------------------------------------------------------------
* Storage capacitors
* ------------------------------------------------------------------------
let cos1 = abs(imag(i(vc1)))/(2*pi*100k)
let cos2 = abs(imag(i(vc2)))/(2*pi*100k)
echo "cos1_f = $&cos1"
echo "cos2_f = $&cos2"

* ------------------------------------------------------------------------
* Output noise at the latch inputs, 100 kHz to 10 GHz
* ------------------------------------------------------------------------
* Offset storage cancels noise far below the conversion rate, so the band
* starts at 100 kHz.
noise v(xdut.latp, xdut.latn) vinp dec 20 100k 10g
let output_rms = onoise_total
let noise_v = output_rms/$gain
echo "output_noise_v = $&output_rms"
echo "noise_v = $&noise_v"
.endc
.end
