jabsar converter, one conversion from reset of a held input
* ------------------------------------------------------------------------
* converter.sp  whole converter, controller in d_cosim
* ------------------------------------------------------------------------
.include cells/jabsar_adc.spice
.include cells/jabsar_comparator.spice

.include benches/converter.inc
.include benches/free_running.inc

* ------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------
xadc vdd 0 vref vcm vinp vinn ibias sample strobe bias_en
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 comp jabsar_adc

.control
set num_threads=1
save v(vdd) v(vref_src) v(vcm_src) i(vdd) i(vref) i(vcm) v(par_vd) v(par_vref)
+ v(xadc.xcomparator.latp) v(xadc.xcomparator.latn)
+ v(sample) v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 5.5u 0 40n
set wr_singlescale
set wr_vecnames
wrdata converter.dat v(vdd) v(vref_src) v(vcm_src) i(vdd) i(vref) i(vcm)
+ v(par_vd) v(par_vref) v(sample) v(valid)
+ v(xadc.xcomparator.latp) v(xadc.xcomparator.latn)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
