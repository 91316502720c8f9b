* jabsar comparator recovery after a full-scale decision
* ------------------------------------------------------------------------
* resolve.sp  comparator recovery from full scale to 0.9 mV
* ------------------------------------------------------------------------
.include benches/top_binary.inc
.include benches/resolve.inc
.end
