* jabsar preamplifier gain and net load conductance, split DAC
* ------------------------------------------------------------------------
* preamp_split.sp  preamplifier stage gains and net load conductance, split DAC
* ------------------------------------------------------------------------
.include benches/top_split.inc
.include benches/preamp.inc
.end
