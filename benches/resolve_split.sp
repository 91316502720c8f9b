* jabsar comparator recovery after a full-scale decision, split DAC
* ------------------------------------------------------------------------
* resolve_split.sp  comparator recovery from full scale to 0.9 mV, split DAC
* ------------------------------------------------------------------------
.include benches/top_split.inc
.include benches/resolve.inc
.end
