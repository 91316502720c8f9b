* ------------------------------------------------------------------------
* jabsar_preamp.spice  open-loop preamplifier with diode and cross-coupled loads
* ------------------------------------------------------------------------
.subckt jabsar_preamp vdd vss inp inn outp outn vbn

* input pair
* Wide and short for gm/Id near 26 at ss_cold, so the pair still has 0.23 V across it there
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, four units of the 2 uA reference leg
xm3a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3c tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3d tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode loads
* W*L = 8 um2 for matching, narrow enough that the stage settles near 10 ns
xm4 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled loads
* W_x / W_d = 0.7 gives about 19 dB and keeps g_d - g_x near a quarter of g_d
xm6 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xm7 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

.ends jabsar_preamp
