* ------------------------------------------------------------------------
* jabsar_preamp.spice  open-loop preamplifier with diode and cross-coupled loads
* ------------------------------------------------------------------------
.subckt jabsar_preamp vdd vss inp inn outp outn vbn

* Every device is listed a finger an instance, as drawn, because the kit's
* models are binned on finger width and each finger draws its own mismatch.

* ------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------
* 10 um a side, wide and short for gm/Id near 26 at ss_cold, so the pair
* still has 0.23 V across it there
xm1a outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm1b outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm1c outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm1d outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2a outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2b outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2c outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2d outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------
* four units of the 2 uA reference leg
xm3a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3c tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3d tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------
* Diode loads
* ------------------------------------------------------------------------
* Eight 1 um fingers a side, W*L = 8 um2 for matching. The cross-coupled
* pair below uses the same finger, so r is a count of fingers.
xm4a outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4c outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4e outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4f outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4g outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4h outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5a outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5b outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5c outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5d outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5e outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5f outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5g outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5h outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------
* Cross-coupled loads
* ------------------------------------------------------------------------
* Six fingers against the diode's eight, r = 0.75, gives about 19 dB and
* leaves g_d - g_x at a quarter of g_d before the g_ds of the node
xm6a outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6b outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6c outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6d outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6e outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6f outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7a outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7b outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7c outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7d outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7e outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7f outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------
* Output swing clamp
* ------------------------------------------------------------------------
* Anti-parallel lvt diodes hold a saturated stage's outputs within about
* 0.8 V of each other and are off at balance. Without them the high side
* rises to vdd, and the storage capacitor after the stage carries that
* step above the supply.
xm8 outp outp outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 outn outn outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends jabsar_preamp
