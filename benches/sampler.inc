* ------------------------------------------------------------------------
* sampler.inc  gate R_on(vin) times bit capacitance, every sampled bit
* ------------------------------------------------------------------------

* The including deck lists its sampled bits in the variable bits, MSB first,
* with a source vb<bit> holding each bottom plate 1 mV above the input and a
* source vc<bit> driving each plate of the DAC in reset.

.control
set num_threads=1

* bit capacitances
ac lin 1 100k 100k
let caps = vector($#bits)
let j = 0
foreach k $bits
  let caps[j] = -imag(i(vc$k))/(2*pi*100k)
  let j = j + 1
end
set acplot = $curplot

* gate resistance over the input range
dc vins 0 1.2 0.05
let caps = {$acplot}.caps
let points = length(v(vin))
let failed = 0
if points ne 25
  let failed = 1
end

* 1000 marks a figure that could not be measured
let spread = 0
let j = 0
foreach k $bits
  let ron = -1m/i(vb$k)
  let cbit = caps[j]
  let rmin = vecmin(ron)
  let rmax = vecmax(ron)
  if cbit le 0 or rmin le 0
    let failed = 1
  end
  let tau = ron*cbit*1e9
  let tspread = vecmax(tau) - vecmin(tau)
  echo "bit $k: C = $&cbit F, R_on $&rmin to $&rmax ohm, spread $&tspread ns"
  echo "tau_table $k ns: $&tau"
  if tspread gt spread
    let spread = tspread
  end
  let j = j + 1
end

echo "tau_table volts: $&v(vin)"

* MSB gate, R_on(v)
let ron = -1m/i(vb$bits[1])
let rmin = vecmin(ron)
let rmax = vecmax(ron)
let vmax = -1
let j = 0
while j lt points
  if ron[j] eq rmax
    let vmax = v(vin)[j]
  end
  let vpoint = v(vin)[j]
  let rpoint = ron[j]
  echo "msb R_on at $&vpoint V: $&rpoint ohm"
  let j = j + 1
end
if vmax lt 0
  let failed = 1
end

if failed ne 0
  let spread = 1000
  let rmin = 1000
  let rmax = 1000
  let vmax = 1000
end
echo "tau_spread_ns = $&spread"
echo "ron_msb_min_ohm = $&rmin"
echo "ron_msb_max_ohm = $&rmax"
echo "ron_msb_vmax_v = $&vmax"
.endc
