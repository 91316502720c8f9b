* jabsar comparator input offset with PA1 shifted during storage
* ------------------------------------------------------------------------
* offset_shift.sp  comparator input offset under a moving input
* ------------------------------------------------------------------------

* pa1_shift comes from the row. A full-scale sine near Nyquist drives about
* 4.3 uA through each top-plate reset gate at ss_cold with cap high, which
* leaves about 0.45 mV on each side at 100 Ohm.
.include benches/top_binary.inc
.include benches/offset.inc
.end
