* jabsar comparator input offset after storage, split DAC
* ------------------------------------------------------------------------
* offset_split.sp  comparator input offset on the split DAC's top plates
* ------------------------------------------------------------------------
.param pa1_shift=0
.include benches/top_split.inc
.include benches/offset.inc
.end
