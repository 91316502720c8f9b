* ------------------------------------------------------------------------
* jabsar_split_sampler.spice  main-array input switches, one gate a bit
* ------------------------------------------------------------------------
.subckt jabsar_split_sampler vdd vss vin trk trkb bot9 bot8 bot7 bot6 bot5 bott

* transmission gates
* Each gate scales with its capacitor, at the conductance per farad of the binary
* array's bit 5, and the pfet is twice the nfet to fill the conductance dip near
* 0.9 V at ss_cold. Bit 5 and the terminating unit sit at the minimum width.
xmn9     vin    trk    bot9   vss   sky130_fd_pr__nfet_01v8_lvt   w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmp9     vin    trkb   bot9   vdd   sky130_fd_pr__pfet_01v8_lvt   w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xmn8     vin    trk    bot8   vss   sky130_fd_pr__nfet_01v8_lvt   w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xmp8     vin    trkb   bot8   vdd   sky130_fd_pr__pfet_01v8_lvt   w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmn7     vin    trk    bot7   vss   sky130_fd_pr__nfet_01v8_lvt   w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmp7     vin    trkb   bot7   vdd   sky130_fd_pr__pfet_01v8_lvt   w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmn6     vin    trk    bot6   vss   sky130_fd_pr__nfet_01v8_lvt   w=0.5   l=1    ad=0.145  as=0.145  pd=1.58   ps=1.58
xmp6     vin    trkb   bot6   vdd   sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn5     vin    trk    bot5   vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmp5     vin    trkb   bot5   vdd   sky130_fd_pr__pfet_01v8_lvt   w=0.5   l=0.35 ad=0.145  as=0.145  pd=1.58   ps=1.58
xmnt     vin    trk    bott   vss   sky130_fd_pr__nfet_01v8_lvt   w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmpt     vin    trkb   bott   vdd   sky130_fd_pr__pfet_01v8_lvt   w=0.5   l=0.35 ad=0.145  as=0.145  pd=1.58   ps=1.58

.ends jabsar_split_sampler
