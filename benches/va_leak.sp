jabsar split array va reset off current
* ------------------------------------------------------------------------
* va_leak.sp  off current of both va resets at the far end of va
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies and controls in the bit-cycle state
* ------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vref   vref   0 {vref}
vrst   rst    0 0
vrstb  rstb   0 {vdd}

* ------------------------------------------------------------------------
* Array with va held at the far end of its swing
* ------------------------------------------------------------------------
* Code 31 puts va_p at 31/32 of vref and va_n at 1/32, the largest drop
* across each off reset inside the rails. The array's capacitors carry no
* DC, so the holding sources read the resets' channel and junction leakage.
xarray vdd 0 vref rst rstb
+ top_p va_p 0 0 0 0 0 vref vref vref vref vref 0
+ top_n va_n vref vref vref vref vref 0 0 0 0 0 vref jabsar_split_array
vtopp  top_p  0 {vcm}
vtopn  top_n  0 {vcm}
vvap   va_p   0 {vref*31/32}
vvan   va_n   0 {vref/32}
.csparam va_high={vref + 0.15}

.control
set num_threads=1

* ------------------------------------------------------------------------
* Inside the rails, code 31
* ------------------------------------------------------------------------
op
let leak_p_na = abs(i(vvap))*1e9
let leak_n_na = abs(i(vvan))*1e9
set leak_p_na = "$&leak_p_na"
set leak_n_na = "$&leak_n_na"

* ------------------------------------------------------------------------
* Beyond the rails
* ------------------------------------------------------------------------
* While bits change, va_p dips below vss and va_n rises above vref, which
* turns each off reset round and forward-biases its junction. The points
* are the limits of the rows va_low and va_high, 0.15 V beyond vss and
* vref.
alter vvap dc = -0.15
alter vvan dc = $&va_high
op
let beyond_p_na = abs(i(vvap))*1e9
let beyond_n_na = abs(i(vvan))*1e9

let va_leak_na = $leak_p_na
if $leak_n_na gt va_leak_na
  let va_leak_na = $leak_n_na
end
if beyond_p_na gt va_leak_na
  let va_leak_na = beyond_p_na
end
if beyond_n_na gt va_leak_na
  let va_leak_na = beyond_n_na
end
echo "leak_p_na = $leak_p_na"
echo "leak_n_na = $leak_n_na"
echo "beyond_p_na = $&beyond_p_na"
echo "beyond_n_na = $&beyond_n_na"
echo "va_leak_na = $&va_leak_na"
.endc
.end
