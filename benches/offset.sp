* jabsar comparator input offset after storage
* ------------------------------------------------------------------------
* offset.sp  comparator input offset with a still input during storage
* ------------------------------------------------------------------------
.param pa1_shift=0
.include benches/top_binary.inc
.include benches/offset.inc
.end
