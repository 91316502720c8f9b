jabsar split-DAC converter, a conversion straight after one of the opposite full scale
* ------------------------------------------------------------------------
* back_to_back_split.sp  two free-running conversions of the split DAC
* ------------------------------------------------------------------------
.include cells/jabsar_split_adc.spice
.include cells/jabsar_comparator.spice

.include benches/converter.inc
.include benches/pins_split.inc
.include benches/free_running.inc
.include benches/back_to_back.inc

* ------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------
xadc vdd 0 vref vcm vinp vinn ibias sample_pin strobe_pin bias_en_pin
+ dp9_pin dp8_pin dp7_pin dp6_pin dp5_pin dp4_pin dp3_pin dp2_pin dp1_pin dp0_pin
+ comp jabsar_split_adc

* The top plates, va, the PA2 inputs (Cos1) and the latch inputs (Cos2)
* are written to trace a residue of the first conversion into the second.
.control
set num_threads=1
save v(vdd) v(par_vd) v(par_vref) v(vinp) v(vinn) v(sample) v(valid) v(comp)
+ v(xadc.top_p) v(xadc.top_n) v(xadc.va_p) v(xadc.va_n)
+ v(xadc.xcomparator.in2p) v(xadc.xcomparator.in2n)
+ v(xadc.xcomparator.latp) v(xadc.xcomparator.latn)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 10.5u 0 40n
set wr_singlescale
set wr_vecnames
wrdata back_to_back.dat v(vdd) v(par_vd) v(par_vref) v(vinp) v(vinn)
+ v(sample) v(valid) v(comp) v(xadc.top_p) v(xadc.top_n) v(xadc.va_p) v(xadc.va_n)
+ v(xadc.xcomparator.in2p) v(xadc.xcomparator.in2n)
+ v(xadc.xcomparator.latp) v(xadc.xcomparator.latn)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
