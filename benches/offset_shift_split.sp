* jabsar comparator input offset with PA1 shifted during storage, split DAC
* ------------------------------------------------------------------------
* offset_shift_split.sp  comparator input offset under a moving input
* ------------------------------------------------------------------------

* pa1_shift comes from the row. A full-scale sine near Nyquist drives about
* 0.17 uA through each top-plate reset gate with 0.46 pF on top, which leaves
* about 0.2 mV on each side at 1.2 kOhm.
.include benches/top_split.inc
.include benches/offset.inc
.end
