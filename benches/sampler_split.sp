sampler R_on times C over the input range, split DAC
* ------------------------------------------------------------------------
* sampler_split.sp  main-array sampler R_on(vin) times bit capacitance
* ------------------------------------------------------------------------

.include cells/jabsar_split_sampler.spice
.include cells/jabsar_split_array.spice
.include cells/jabsar_split_dac.spice

* ------------------------------------------------------------------------
* Supplies and reference pins
* ------------------------------------------------------------------------
vdd   vdd   0     {vdd}
vrefs vrefs 0     {vref}
rref  vrefs vref  10
cref  vref  0     100n
vcms  vcms  0     {vcm}
rcm   vcms  vcm   100
ccm   vcm   0     10n

* ------------------------------------------------------------------------
* Sampler, tracking
* ------------------------------------------------------------------------
* Every bottom plate is held 1 mV above the input, so each source's current
* reads its gate's conductance at that input level.
vins  vins  0     0
rin   vins  vin   1k
vtrk  trk   0     {vdd}
vtrkb trkb  0     0
xs vdd 0 vin trk trkb bot9 bot8 bot7 bot6 bot5 bott jabsar_split_sampler
vb9   bot9  vin   1m
vb8   bot8  vin   1m
vb7   bot7  vin   1m
vb6   bot6  vin   1m
vb5   bot5  vin   1m
vbt   bott  vin   1m

* ------------------------------------------------------------------------
* Array and DAC cell, top plate and va in reset, main switches open
* ------------------------------------------------------------------------
* Each main bottom plate is driven at 100 kHz, so its current reads the
* bit's capacitance together with the switch junctions on that plate. The
* n side's plates sit on their own switches.
vrst  rst   0     {vdd}
vrstb rstb  0     0
ven   en    0     0
vbit  bit   0     0
xarray vdd 0 vref rst rstb
+ top_p va_p cb9 cb8 cb7 cb6 cb5 sub4 sub3 sub2 sub1 sub0 cbt
+ top_n va_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt jabsar_split_array
xd vdd 0 vref vcm top_p top_n rst rstb en bit bit bit bit bit bit bit bit bit bit
+ cb9 cb8 cb7 cb6 cb5 sub4 sub3 sub2 sub1 sub0 cbt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt jabsar_split_dac
vc9   cb9   0     dc {vin_cm} ac 1
vc8   cb8   0     dc {vin_cm} ac 1
vc7   cb7   0     dc {vin_cm} ac 1
vc6   cb6   0     dc {vin_cm} ac 1
vc5   cb5   0     dc {vin_cm} ac 1
vct   cbt   0     dc {vin_cm} ac 1

.control
set bits = ( 9 8 7 6 5 t )
.endc
.include benches/sampler.inc
.end
