timing release order and break-before-make with the split DAC loads
* ------------------------------------------------------------------------
* timing_split.sp  release order and break-before-make, split DAC
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies, reference pins and inputs
* ------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vrefs  vrefs  0      {vref}
rref   vrefs  vref   10
cref   vref   0      100n
vcms   vcms   0      {vcm}
rcm    vcms   vcm    100
ccm    vcm    0      10n
ibias  vdd    ibias  2u
rbias  vdd    ibias  10meg
vinps  vinps  0      {vin_cm+0.3}
rinp   vinps  vinp   1k
vinns  vinns  0      {vin_cm-0.3}
rinn   vinns  vinn   1k

* ------------------------------------------------------------------------
* Controller outputs
* ------------------------------------------------------------------------
* sample is high for one clock cycle, then strobe pulses once, each through
* the kit's buf_2 as the controller's routed outputs drive them
vsample samples 0    pulse(0 {vdd} 20n 1n 1n 416n 1000n)
xbuf_sample samples 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
vstrobe strobes 0    pulse(0 {vdd} 540n 1n 1n 40n 1000n)
xbuf_strobe strobes 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
vone   one    0      {vdd}

* ------------------------------------------------------------------------
* Timing cell and its loads
* ------------------------------------------------------------------------
xtiming vdd 0 sample one strobe s1 s1b s2 s2b rst rstb trk trkb en strobe_buf ibias
+ jabsar_split_timing

* The power-down latch has two stable states at the operating point, where
* sample and bias_en leave both its inputs low. Free-running, the first
* sample clears it, so the run starts from the cleared state.
.ic v(xtiming.hold)=0

* p side holds the MSB trial code, n side its complement
xarray vdd 0 vref rst rstb
+ top_p va_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ top_n va_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt jabsar_split_array
xsp vdd 0 vinp trk trkb bp9 bp8 bp7 bp6 bp5 bpt jabsar_split_sampler
xdac vdd 0 vref vcm top_p top_n rst rstb en one 0 0 0 0 0 0 0 0 0
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt jabsar_split_dac
xsn vdd 0 vinn trk trkb bn9 bn8 bn7 bn6 bn5 bnt jabsar_split_sampler

.include cells/jabsar_split_array.spice
.include cells/jabsar_split_sampler.spice
.include cells/jabsar_split_dac.spice
.include cells/jabsar_comparator.spice
xcomp vdd 0 top_n top_p vcm ibias s1 s1b s2 s2b strobe_buf comp jabsar_comparator
ccomp  comp   0      10f

.include benches/timing.inc
.end
