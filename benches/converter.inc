* ------------------------------------------------------------------------
* converter.inc  supplies, held input, clock and controller of a conversion
* ------------------------------------------------------------------------

* The including deck places the converter as xadc, on the nets below, and
* drives single, start and ibias: free_running.inc for the free-running
* mode, single_shot.inc for the single-shot mode. Rising clock edges fall
* at whole clock periods, the first one after reset at one period
* (cycle 0).

* KLU solves the whole converter's matrix about a third faster than the
* default solver and reads the same codes. .noise decks keep the default,
* which KLU breaks.
.option klu

* ------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vref     vref_src 0  {vref}
Rref     vref_src vref 10
Cref     vref     0  100n
Vcm      vcm_src  0  {vcm}
Rcm      vcm_src  vcm 100
Ccm      vcm      0  10n

* ------------------------------------------------------------------------
* Held differential input
* ------------------------------------------------------------------------
Vinp     vinp_src 0  {vin_cm + vd/2}
Rinp     vinp_src vinp 1k
Vinn     vinn_src 0  {vin_cm - vd/2}
Rinn     vinn_src vinn 1k

* parameters carried into the data file for the post-processing
Vpar_vd   par_vd   0 {vd}
Vpar_vref par_vref 0 {vref}

* ------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------
* An event-driven clock: an AND gate whose output feeds its own inverted
* input after half a period, started by clk_en, which rises half a period
* before cycle 0. Its edges keep exact half periods at any time step,
* where a pulse source read through a bridge put a strobe up to 3.3 ns
* late at a 40 ns step (doc/failures.rst, section 3.5).
.param period=416.667n
Vclk_en  clk_en   0  pwl(0 0 {period/2} 0 {period/2+1n} {vdd})
Vrst     rst_n    0  pulse(0 {vdd} 200n 1n 1n 1 2)

* ------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_analog  dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model sar        d_cosim simulation="$ROOT/build/jabsar_sar.so" delay=0.1n

* The output vector is {sample, strobe, dac_p[9:0], data[9:0], valid, busy,
* bias_en}. The n-side bits are the inverted p-side bits, taken at the
* bridge, and so is bias_en_b, which gates the bench's bias generator.
abridge_in  [clk_en rst_n comp single start] [clk_en_d rst_n_d comp_d single_d start_d] to_digital
aclock      [clk_en_d ~clk_d] clk_d half_period
.model half_period d_and(rise_delay={period/2} fall_delay={period/2})
acontroller [clk_d rst_n_d comp_d single_d start_d]
+ [sample_d strobe_d
+  dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d busy_d bias_en_d] sar
abridge_out
+ [sample_d strobe_d
+  dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  ~dp9_d ~dp8_d ~dp7_d ~dp6_d ~dp5_d ~dp4_d ~dp3_d ~dp2_d ~dp1_d ~dp0_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d busy_d bias_en_d ~bias_en_d]
+ [sample strobe
+  dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+  dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid busy bias_en bias_en_b] to_analog

* output pin loads
Cd9 d9 0 10f
Cd8 d8 0 10f
Cd7 d7 0 10f
Cd6 d6 0 10f
Cd5 d5 0 10f
Cd4 d4 0 10f
Cd3 d3 0 10f
Cd2 d2 0 10f
Cd1 d1 0 10f
Cd0 d0 0 10f
Cvalid valid 0 10f
Cbusy  busy  0 10f
