* jabsar preamplifier gain and net load conductance
* ------------------------------------------------------------------------
* preamp.sp  preamplifier stage gains and net load conductance
* ------------------------------------------------------------------------
.include benches/top_binary.inc
.include benches/preamp.inc
.end
