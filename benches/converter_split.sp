jabsar split-DAC converter, one conversion from reset of a held input
* ------------------------------------------------------------------------
* converter_split.sp  whole split-DAC converter, controller in d_cosim
* ------------------------------------------------------------------------
.include cells/jabsar_split_adc.spice
.include cells/jabsar_comparator.spice

.include benches/converter.inc
.include benches/pins_split.inc
.include benches/free_running.inc

* ------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------
xadc vdd 0 vref vcm vinp vinn ibias sample_pin strobe_pin bias_en_pin
+ dp9_pin dp8_pin dp7_pin dp6_pin dp5_pin dp4_pin dp3_pin dp2_pin dp1_pin dp0_pin
+ comp jabsar_split_adc

.control
set num_threads=1
save v(vdd) v(vref_src) v(vcm_src) i(vdd) i(vref) i(vcm) v(par_vd) v(par_vref)
+ v(xadc.xcomparator.latp) v(xadc.xcomparator.latn) v(xadc.va_p) v(xadc.va_n)
+ v(sample) v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 5.5u 0 40n
set wr_singlescale
set wr_vecnames
wrdata converter.dat v(vdd) v(vref_src) v(vcm_src) i(vdd) i(vref) i(vcm)
+ v(par_vd) v(par_vref) v(sample) v(valid)
+ v(xadc.xcomparator.latp) v(xadc.xcomparator.latn) v(xadc.va_p) v(xadc.va_n)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
