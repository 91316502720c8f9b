jabsar split DAC bit capacitances and top-plate attenuation
* ------------------------------------------------------------------------
* dac_weights_split.sp  split DAC bit capacitances and top-plate parasitic
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies, bias and controls in the bit-cycle state
* ------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vref  vref  0 {vref}
vcm   vcm   0 {vcm}
ibias vdd   ibias 2u
rbias vdd   ibias 10meg
vrst  rst   0 0
vrstb rstb  0 {vdd}
ven   en    0 0
vbit  bit   0 0
vs1   s1    0 {vdd}
vs1b  s1b   0 0
vs2   s2    0 {vdd}
vs2b  s2b   0 0
vstb  strobe 0 0

* ------------------------------------------------------------------------
* Arrays with their bottom plates driven
* ------------------------------------------------------------------------
* Each top plate is either held at vcm through rhold (its current reads the
* array's capacitance) or left floating (its voltage reads a bit's share of
* the whole top-plate capacitance). The va resets inside the array are off.
xarray vdd 0 vref rst rstb
+ top_p va_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ top_n va_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt jabsar_split_array

* The main switches are open with en low. The sub-array slices have their
* enable tied high and one of each pair is always on, so the sub outputs are left
* on nets of their own and the sub plates follow their sources alone. Those
* switches load only the bottom plates, which the sources hold, so leaving
* them off the plates changes no share.
xdac vdd 0 vref vcm top_p top_n rst rstb en bit bit bit bit bit bit bit bit bit bit
+ bp9 bp8 bp7 bp6 bp5 subp4 subp3 subp2 subp1 subp0 bpt
+ bn9 bn8 bn7 bn6 bn5 subn4 subn3 subn2 subn1 subn0 bnt jabsar_split_dac

* Every plate sits at its side's bit-0 level, so va sits where the reset
* leaves it in operation.
vbp9 bp9 0 dc 0 ac 0
vbp8 bp8 0 dc 0 ac 0
vbp7 bp7 0 dc 0 ac 0
vbp6 bp6 0 dc 0 ac 0
vbp5 bp5 0 dc 0 ac 0
vbp4 bp4 0 dc 0 ac 0
vbp3 bp3 0 dc 0 ac 0
vbp2 bp2 0 dc 0 ac 0
vbp1 bp1 0 dc 0 ac 0
vbp0 bp0 0 dc 0 ac 0
vbpt bpt 0 dc 0 ac 0
vbn9 bn9 0 dc {vref} ac 0
vbn8 bn8 0 dc {vref} ac 0
vbn7 bn7 0 dc {vref} ac 0
vbn6 bn6 0 dc {vref} ac 0
vbn5 bn5 0 dc {vref} ac 0
vbn4 bn4 0 dc {vref} ac 0
vbn3 bn3 0 dc {vref} ac 0
vbn2 bn2 0 dc {vref} ac 0
vbn1 bn1 0 dc {vref} ac 0
vbn0 bn0 0 dc {vref} ac 0
vbnt bnt 0 dc {vref} ac 0

* With its reset off, va_n floats up to vdd in the operating point on the
* leakage of the pfet's drain. 1 Gohm to each side's bit-0 level holds va
* there. At 100 kHz its current is in quadrature with, and some 300 times
* below, that of va's capacitance, so no share moves.
rvap va_p 0      1g
rvan va_n vref   1g

* ------------------------------------------------------------------------
* Top-plate load as in the converter
* ------------------------------------------------------------------------
* The 20 fF per side is the route estimate of jabsar_split_adc.
xcomparator vdd 0 top_n top_p vcm ibias s1 s1b s2 s2b strobe comp jabsar_comparator
cload   comp  0 10f
cwirep  top_p 0 20f
cwiren  top_n 0 20f

.include model/blocks/dac_weights.inc
.end
