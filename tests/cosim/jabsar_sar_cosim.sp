jabsar_sar d_cosim bit order test
* ------------------------------------------------------------------------
* jabsar_sar_cosim.sp  controller library bit-order check in ngspice
* ------------------------------------------------------------------------

* The library path is relative, so the deck runs from the project root.

.param vdd    = 1.8
.param period = {1/2.4e6}

* ------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------

* Rising clock edges come at (n + 0.5) periods. Reset is released before
* the first one, which starts cycle 0, and is pulsed again in the ninth
* conversion. A third pulse selects the single-shot mode, whose start is
* seen at the edge at 121.5 periods. The held input is given in LSB (1 V a
* code step) and changes a quarter period into each sampling cycle.
Vvdd    vdd    0  {vdd}
Vclk    clk    0  PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
Vrst    rst_n  0  PWL(0 0 100n 0 101n {vdd}
+                     {101.75*period} {vdd} {101.75*period+1n} 0
+                     {103.25*period} 0     {103.25*period+1n} {vdd}
+                     {116.75*period} {vdd} {116.75*period+1n} 0
+                     {117.75*period} 0     {117.75*period+1n} {vdd})
Vsingle single 0  PWL(0 0 {117.25*period} 0 {117.25*period+1n} {vdd})
Vstart  start  0  PWL(0 0 {120.75*period} 0 {120.75*period+1n} {vdd}
+                     {121.75*period} {vdd} {121.75*period+1n} 0)
Vinput  input  0  PWL(0 1023.5
+                     {0.75*period+12*1*period}  1023.5 {0.75*period+12*1*period+1n}    0.5
+                     {0.75*period+12*2*period}     0.5 {0.75*period+12*2*period+1n}  682.5
+                     {0.75*period+12*3*period}   682.5 {0.75*period+12*3*period+1n}  341.5
+                     {0.75*period+12*4*period}   341.5 {0.75*period+12*4*period+1n}  512.5
+                     {0.75*period+12*5*period}   512.5 {0.75*period+12*5*period+1n}  511.5
+                     {0.75*period+12*6*period}   511.5 {0.75*period+12*6*period+1n}    1.5
+                     {0.75*period+12*7*period}     1.5 {0.75*period+12*7*period+1n}  700.5
+                     {0.75*period+12*8*period}   700.5 {0.75*period+12*8*period+1n}  300.5
+                     {122.75*period}             300.5 {122.75*period+1n}            437.5)

* Ideal comparator against the p-side trial code
Btrial trial 0 V = 512*v(p9) + 256*v(p8) + 128*v(p7) + 64*v(p6) + 32*v(p5)
+                + 16*v(p4) + 8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0)
Bcomp  comp  0 V = v(input) > v(trial) ? {vdd} : 0

* ------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_level   dac_bridge out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n
.model ctl        d_cosim simulation="build/jabsar_sar.so" delay=0.1n

Ain    [clk rst_n comp single start] [clk_d rst_n_d comp_d single_d start_d] to_digital
Actl   [clk_d rst_n_d comp_d single_d start_d]
+      [sample_d strobe_d
+       dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+       data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+       valid_d busy_d bias_en_d] ctl

* ------------------------------------------------------------------------
* Readout
* ------------------------------------------------------------------------

Aflags [sample_d strobe_d valid_d busy_d bias_en_d] [sample strobe valid busy bias_en] to_level
Ap     [dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0]
+      [p9 p8 p7 p6 p5 p4 p3 p2 p1 p0] to_level

* n-side bits through inverted bridge inputs
An     [~dac_p9 ~dac_p8 ~dac_p7 ~dac_p6 ~dac_p5 ~dac_p4 ~dac_p3 ~dac_p2 ~dac_p1 ~dac_p0]
+      [n9 n8 n7 n6 n5 n4 n3 n2 n1 n0] to_level

Adata  [data9 data8 data7 data6 data5 data4 data3 data2 data1 data0]
+      [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] to_level

* Codes as voltages in LSB
Bcode_n code_n 0 V = 512*v(n9) + 256*v(n8) + 128*v(n7) + 64*v(n6) + 32*v(n5)
+                  + 16*v(n4) + 8*v(n3) + 4*v(n2) + 2*v(n1) + v(n0)
Bdata   data   0 V = 512*v(d9) + 256*v(d8) + 128*v(d7) + 64*v(d6) + 32*v(d5)
+                  + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)

.control
set num_threads=1
save trial code_n data sample strobe valid busy bias_en
tran 1n 56.875u 0 2n

let period = 1/2.4e6
let passed = 0
let failed = 0

* ------------------------------------------------------------------------
* First conversion after reset
* ------------------------------------------------------------------------

let probe = 0.75*period
let found = -1000
meas tran found find v(sample) at=$&probe
if found gt 0.5
  let passed = passed + 1
else
  echo "FAIL sample low in the first cycle 0"
  let failed = failed + 1
end
let found = -1000
meas tran found find v(trial) at=$&probe
if abs(found - 512) lt 0.01
  let passed = passed + 1
else
  echo "FAIL trial code $&found in the first cycle 0, 512 expected"
  let failed = failed + 1
end
let found = -1000
meas tran found find v(valid) at=$&probe
if abs(found) lt 0.01
  let passed = passed + 1
else
  echo "FAIL valid $&found in the first cycle 0, 0 expected"
  let failed = failed + 1
end

let probe = 2.75*period
let found = -1000
meas tran found find v(strobe) at=$&probe
if found gt 0.5
  let passed = passed + 1
else
  echo "FAIL strobe low in the first half of cycle 2"
  let failed = failed + 1
end
let probe = 3.25*period
let found = -1000
meas tran found find v(strobe) at=$&probe
if abs(found) lt 0.01
  let passed = passed + 1
else
  echo "FAIL strobe high in the second half of cycle 2"
  let failed = failed + 1
end

* ------------------------------------------------------------------------
* Output words
* ------------------------------------------------------------------------

* Each word shows with valid in the cycle 0 after its conversion
compose expected values 1023 0 682 341 512 511 1 700
let index = 0
repeat 8
  let probe = 0.75*period + 12*(index + 1)*period
  let want = expected[index]
  let found = -1000
  meas tran found find v(data) at=$&probe
  if abs(found - want) lt 0.01
    let passed = passed + 1
  else
    echo "FAIL conversion $&index: data $&found, $&want expected"
    let failed = failed + 1
  end
  let found = -1000
  meas tran found find v(valid) at=$&probe
  if found gt 0.5
    let passed = passed + 1
  else
    echo "FAIL conversion $&index: valid low in cycle 0"
    let failed = failed + 1
  end
  let probe = probe + period
  let found = -1000
  meas tran found find v(valid) at=$&probe
  if abs(found) lt 0.01
    let passed = passed + 1
  else
    echo "FAIL conversion $&index: valid high in cycle 1"
    let failed = failed + 1
  end
  let index = index + 1
end

* The inverted n-side bits complement the p-side trial code (cycle 5 of the
* third conversion, trial 672 for 682)
let probe = 1.25*period + 12*2*period + 5*period
let found = -1000
meas tran found find v(trial) at=$&probe
let other = -1000
meas tran other find v(code_n) at=$&probe
if abs(found - 672) lt 0.01 and abs(other - 351) lt 0.01
  let passed = passed + 1
else
  echo "FAIL p code $&found and n code $&other, 672 and 351 expected"
  let failed = failed + 1
end

* ------------------------------------------------------------------------
* Reset pulse in the ninth conversion
* ------------------------------------------------------------------------

let probe = 102.25*period
let found = -1000
meas tran found find v(sample) at=$&probe
let other = -1000
meas tran other find v(strobe) at=$&probe
if abs(found) lt 0.01 and abs(other) lt 0.01
  let passed = passed + 1
else
  echo "FAIL sample $&found or strobe $&other high during reset"
  let failed = failed + 1
end
let found = -1000
meas tran found find v(valid) at=$&probe
let other = -1000
meas tran other find v(data) at=$&probe
if abs(found) lt 0.01 and abs(other) lt 0.01
  let passed = passed + 1
else
  echo "FAIL valid $&found or data $&other not cleared by reset"
  let failed = failed + 1
end
let found = -1000
meas tran found find v(trial) at=$&probe
if abs(found) lt 0.01
  let passed = passed + 1
else
  echo "FAIL trial code $&found during reset, 0 expected"
  let failed = failed + 1
end

* The first rising edge after release starts cycle 0 again
let probe = 103.75*period
let found = -1000
meas tran found find v(sample) at=$&probe
let other = -1000
meas tran other find v(valid) at=$&probe
if found gt 0.5 and abs(other) lt 0.01
  let passed = passed + 1
else
  echo "FAIL sample $&found and valid $&other after reset, 1 and 0 expected"
  let failed = failed + 1
end
let probe = 115.75*period
let found = -1000
meas tran found find v(data) at=$&probe
let other = -1000
meas tran other find v(valid) at=$&probe
if abs(found - 300) lt 0.01 and other gt 0.5
  let passed = passed + 1
else
  echo "FAIL data $&found and valid $&other after reset, 300 and 1 expected"
  let failed = failed + 1
end

* ------------------------------------------------------------------------
* Single-shot mode
* ------------------------------------------------------------------------

* Free-running, bias_en is high and busy low (cycle 4 of the fifth conversion)
let probe = 52.75*period
let found = -1000
meas tran found find v(busy) at=$&probe
let other = -1000
meas tran other find v(bias_en) at=$&probe
if abs(found) lt 0.01 and other gt 0.5
  let passed = passed + 1
else
  echo "FAIL busy $&found and bias_en $&other free-running, 0 and 1 expected"
  let failed = failed + 1
end

* Idle after the first edge of the single-shot reset
let probe = 119.75*period
let found = -1000
meas tran found find v(sample) at=$&probe
let other = -1000
meas tran other find v(trial) at=$&probe
if abs(found) lt 0.01 and abs(other) lt 0.01
  let passed = passed + 1
else
  echo "FAIL sample $&found and trial code $&other while idle, 0 and 0 expected"
  let failed = failed + 1
end
let found = -1000
meas tran found find v(busy) at=$&probe
let other = -1000
meas tran other find v(bias_en) at=$&probe
if abs(found) lt 0.01 and abs(other) lt 0.01
  let passed = passed + 1
else
  echo "FAIL busy $&found and bias_en $&other while idle, 0 and 0 expected"
  let failed = failed + 1
end

* Wake cycle: busy and bias_en high, nothing else changed
let probe = 121.75*period
let found = -1000
meas tran found find v(busy) at=$&probe
let other = -1000
meas tran other find v(bias_en) at=$&probe
if found gt 0.5 and other gt 0.5
  let passed = passed + 1
else
  echo "FAIL busy $&found and bias_en $&other in the wake cycle, 1 and 1 expected"
  let failed = failed + 1
end
let found = -1000
meas tran found find v(sample) at=$&probe
let other = -1000
meas tran other find v(valid) at=$&probe
if abs(found) lt 0.01 and abs(other) lt 0.01
  let passed = passed + 1
else
  echo "FAIL sample $&found and valid $&other in the wake cycle, 0 and 0 expected"
  let failed = failed + 1
end

* Cycle 0 after the wake cycle
let probe = 122.75*period
let found = -1000
meas tran found find v(sample) at=$&probe
let other = -1000
meas tran other find v(trial) at=$&probe
if found gt 0.5 and abs(other - 512) lt 0.01
  let passed = passed + 1
else
  echo "FAIL sample $&found and trial code $&other after the wake cycle, 1 and 512 expected"
  let failed = failed + 1
end

* The word 13 edges after the start edge, busy and bias_en low again
let probe = 134.75*period
let found = -1000
meas tran found find v(data) at=$&probe
let other = -1000
meas tran other find v(valid) at=$&probe
if abs(found - 437) lt 0.01 and other gt 0.5
  let passed = passed + 1
else
  echo "FAIL single-shot data $&found and valid $&other, 437 and 1 expected"
  let failed = failed + 1
end
let found = -1000
meas tran found find v(busy) at=$&probe
let other = -1000
meas tran other find v(bias_en) at=$&probe
if abs(found) lt 0.01 and abs(other) lt 0.01
  let passed = passed + 1
else
  echo "FAIL busy $&found and bias_en $&other with the single-shot word, 0 and 0 expected"
  let failed = failed + 1
end
let probe = 135.75*period
let found = -1000
meas tran found find v(sample) at=$&probe
let other = -1000
meas tran other find v(trial) at=$&probe
if abs(found) lt 0.01 and abs(other) lt 0.01
  let passed = passed + 1
else
  echo "FAIL sample $&found and trial code $&other after the single-shot word, 0 and 0 expected"
  let failed = failed + 1
end

echo "cosim_failures = $&failed"
echo "$&passed passed, $&failed failed"
if failed gt 0
  quit 1
end
quit 0
.endc

.end
