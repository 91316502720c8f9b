sampler R_on times C over the input range
* ------------------------------------------------------------------------
* sampler.sp  sampler R_on(vin) times bit capacitance
* ------------------------------------------------------------------------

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
* Every bottom plate is held 1 mV above the input, so each source's current reads its gate's
* conductance at that input level.
vins  vins  0     0
rin   vins  vin   1k
vtrk  trk   0     {vdd}
vtrkb trkb  0     0
xs vdd 0 vin trk trkb bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 bott jabsar_sampler
vb9   bot9  vin   1m
vb8   bot8  vin   1m
vb7   bot7  vin   1m
vb6   bot6  vin   1m
vb5   bot5  vin   1m
vb4   bot4  vin   1m
vb3   bot3  vin   1m
vb2   bot2  vin   1m
vb1   bot1  vin   1m
vb0   bot0  vin   1m
vbt   bott  vin   1m

* ------------------------------------------------------------------------
* DAC, top plate in reset and bottom switches open
* ------------------------------------------------------------------------
* Each bottom plate is driven at 100 kHz, so its current reads the bit's capacitance
* together with the switch junctions on that plate.
vrst  rst   0     {vdd}
vrstb rstb  0     0
ven   en    0     0
vbit  bit   0     0
xd vdd 0 vref vcm top rst rstb en bit bit bit bit bit bit bit bit bit bit bit
+ cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 cbt jabsar_dac
vc9   cb9   0     dc {vin_cm} ac 1
vc8   cb8   0     dc {vin_cm} ac 1
vc7   cb7   0     dc {vin_cm} ac 1
vc6   cb6   0     dc {vin_cm} ac 1
vc5   cb5   0     dc {vin_cm} ac 1
vc4   cb4   0     dc {vin_cm} ac 1
vc3   cb3   0     dc {vin_cm} ac 1
vc2   cb2   0     dc {vin_cm} ac 1
vc1   cb1   0     dc {vin_cm} ac 1
vc0   cb0   0     dc {vin_cm} ac 1
vct   cbt   0     dc {vin_cm} ac 1

.control
set bits = ( 9 8 7 6 5 4 3 2 1 0 t )
.endc
.include benches/sampler.inc
.end
