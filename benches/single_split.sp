jabsar split-DAC converter, single-shot conversions after a long idle
* ------------------------------------------------------------------------
* single_split.sp  single-shot mode, controller in d_cosim
* ------------------------------------------------------------------------
.include cells/jabsar_split_adc.spice
.include cells/jabsar_comparator.spice

.include benches/converter.inc
.include benches/pins_split.inc
.include benches/single_shot.inc

* ------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------
* Vrefpin and Vcmpin read the pins' own currents, which leave out the
* recharge of the pins' decoupling after a conversion (1 us time constants).
Vrefpin  vref     vref_pin 0
Vcmpin   vcm      vcm_pin  0
xadc vdd 0 vref_pin vcm_pin vinp vinn ibias sample_pin strobe_pin bias_en_pin
+ dp9_pin dp8_pin dp7_pin dp6_pin dp5_pin dp4_pin dp3_pin dp2_pin dp1_pin dp0_pin
+ comp jabsar_split_adc

* The longest step is 40 ns, against 10 ns in the free-running decks,
* because idle cycles would otherwise take a third of the run. Against 10 ns
* it moved the top plates at every strobe of a run by 6 uV at most.
.control
set num_threads=1
save v(vdd) v(vref) v(vcm) i(vdd) i(vrefpin) i(vcmpin) i(vpin)
+ v(par_vd) v(par_vref) v(vinp) v(vinn) v(ibias) v(bias_en) v(busy)
+ v(xadc.s1) v(xadc.s2) v(xadc.rst) v(xadc.trk) v(xadc.en)
+ v(sample) v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 36.25u 0 40n
set wr_singlescale
set wr_vecnames
wrdata single.dat v(vdd) v(vref) v(vcm) i(vdd) i(vrefpin) i(vcmpin) i(vpin)
+ v(par_vd) v(par_vref) v(vinp) v(vinn) v(ibias) v(bias_en) v(busy)
+ v(xadc.s1) v(xadc.s2) v(xadc.rst) v(xadc.trk) v(xadc.en)
+ v(sample) v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
