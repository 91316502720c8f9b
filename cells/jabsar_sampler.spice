* ------------------------------------------------------------------------
* jabsar_sampler.spice  bottom-plate input switches, one gate a bit
* ------------------------------------------------------------------------
.subckt jabsar_sampler vdd vss vin trk trkb bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0
+ bott

cvin     vin    vss    100f    ; estimate: input route along the array
ctrk     trk    vss    50f     ; estimate: gate line along the array
ctrkb    trkb   vss    50f     ; estimate: gate line along the array

* transmission gates
* The MSB pfet is twice the nfet to fill the conductance dip near 0.9 V at ss_cold, which
* holds the spread of R_on*C near 0.8 ns. Smaller bits scale with their capacitors down to
* the minimum width.
xmn9     vin    trk    bot9   vss   sky130_fd_pr__nfet_01v8_lvt   w=64    l=1    ad=18.56  as=18.56  pd=128.58 ps=128.58
xmp9     vin    trkb   bot9   vdd   sky130_fd_pr__pfet_01v8_lvt   w=128   l=0.35 ad=37.12  as=37.12  pd=256.58 ps=256.58
xmn8     vin    trk    bot8   vss   sky130_fd_pr__nfet_01v8_lvt   w=32    l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58
xmp8     vin    trkb   bot8   vdd   sky130_fd_pr__pfet_01v8_lvt   w=64    l=0.35 ad=18.56  as=18.56  pd=128.58 ps=128.58
xmn7     vin    trk    bot7   vss   sky130_fd_pr__nfet_01v8_lvt   w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58
xmp7     vin    trkb   bot7   vdd   sky130_fd_pr__pfet_01v8_lvt   w=32    l=0.35 ad=9.28   as=9.28   pd=64.58  ps=64.58
xmn6     vin    trk    bot6   vss   sky130_fd_pr__nfet_01v8_lvt   w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
xmp6     vin    trkb   bot6   vdd   sky130_fd_pr__pfet_01v8_lvt   w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmn5     vin    trk    bot5   vss   sky130_fd_pr__nfet_01v8_lvt   w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmp5     vin    trkb   bot5   vdd   sky130_fd_pr__pfet_01v8_lvt   w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xmn4     vin    trk    bot4   vss   sky130_fd_pr__nfet_01v8_lvt   w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xmp4     vin    trkb   bot4   vdd   sky130_fd_pr__pfet_01v8_lvt   w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmn3     vin    trk    bot3   vss   sky130_fd_pr__nfet_01v8_lvt   w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmp3     vin    trkb   bot3   vdd   sky130_fd_pr__pfet_01v8_lvt   w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmn2     vin    trk    bot2   vss   sky130_fd_pr__nfet_01v8_lvt   w=0.5   l=1    ad=0.145  as=0.145  pd=1.58   ps=1.58
xmp2     vin    trkb   bot2   vdd   sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn1     vin    trk    bot1   vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmp1     vin    trkb   bot1   vdd   sky130_fd_pr__pfet_01v8_lvt   w=0.5   l=0.35 ad=0.145  as=0.145  pd=1.58   ps=1.58
xmn0     vin    trk    bot0   vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmp0     vin    trkb   bot0   vdd   sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmnt     vin    trk    bott   vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmpt     vin    trkb   bott   vdd   sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

.ends jabsar_sampler
