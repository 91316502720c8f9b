* ------------------------------------------------------------------------
* jabsar_split_array.spice  split capacitor arrays of both sides, drawn
* ------------------------------------------------------------------------
.subckt jabsar_split_array vdd vss vref rst rstb
+ top_p va_p botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpt
+ top_n va_n botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnt

* 2.5 um x 2.5 um units (14.0 fF), mult equal to m so that each bit's mismatch
* averages over its units. The top (capm) plate comes first.

* ------------------------------------------------------------------------
* p side
* ------------------------------------------------------------------------
* main array, 32 LSB a unit
xcp9     top_p  botp9  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=16 mult=16
xcp8     top_p  botp8  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=8 mult=8
xcp7     top_p  botp7  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=4 mult=4
xcp6     top_p  botp6  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=2 mult=2
xcp5     top_p  botp5  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=1 mult=1
xcpt     top_p  botpt  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=1 mult=1

* sub-array, 1 LSB a unit through the bridge
xcp4     va_p   botp4  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=16 mult=16
xcp3     va_p   botp3  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=8 mult=8
xcp2     va_p   botp2  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=4 mult=4
xcp1     va_p   botp1  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=2 mult=2
xcp0     va_p   botp0  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=1 mult=1

* Cb is sized on the extracted array so that the sub-array's 31 units and
* va's own parasitic weigh exactly one main unit, wiring to top included
* (about 1.06 fF a unit). Its metal3 plate faces top, where parasitic only
* attenuates.
xcbp     va_p   top_p  sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.38

* va reset to the p side's bit-0 level, long for a low off current at ff_hot
xmvap    va_p   rst    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------
* n side
* ------------------------------------------------------------------------
xcn9     top_n  botn9  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=16 mult=16
xcn8     top_n  botn8  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=8 mult=8
xcn7     top_n  botn7  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=4 mult=4
xcn6     top_n  botn6  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=2 mult=2
xcn5     top_n  botn5  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=1 mult=1
xcnt     top_n  botnt  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=1 mult=1

xcn4     va_n   botn4  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=16 mult=16
xcn3     va_n   botn3  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=8 mult=8
xcn2     va_n   botn2  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=4 mult=4
xcn1     va_n   botn1  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=2 mult=2
xcn0     va_n   botn0  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=1 mult=1

xcbn     va_n   top_n  sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.38

* va reset to vref, the n side's bit-0 level. The well sits on vdd, so the
* device is reverse biased by vdd - vref and leaks less.
xmvan    va_n   rstb   vref   vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

.ends jabsar_split_array
