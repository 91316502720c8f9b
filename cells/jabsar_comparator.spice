* ------------------------------------------------------------------------
* jabsar_comparator.spice  two-stage offset-cancelled comparator core
* ------------------------------------------------------------------------
.include "jabsar_preamp.spice"
.include "jabsar_latch.spice"

.subckt jabsar_comparator vdd vss inp inn vcm ibias s1 s1b s2 s2b strobe comp

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
* reference leg, 2 uA in from the ibias pin
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------
xpa1 vdd vss inp inn out1p out1n ibias jabsar_preamp

* storage capacitors Cos1, bottom plate on the driven side
xcos1p in2p out1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcos1n in2n out1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* S1 with half-size dummies
* W = 2 um is ample for 100 fF and keeps the injected charge near 1 fC
xms1p in2p s1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1n in2n s1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1p in2p s1b in2p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1n in2n s1b in2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------
xpa2 vdd vss in2p in2n out2p out2n ibias jabsar_preamp

* storage capacitors Cos2
xcos2p latp out2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcos2n latn out2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* S2 with half-size dummies
xms2p latp s2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2n latn s2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2p latp s2b latp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2n latn s2b latn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------
xlatch vdd vss latp latn strobe comp jabsar_latch

.ends jabsar_comparator
