* ------------------------------------------------------------------------
* jabsar_split_timing.spice  switch release sequencer and strobe buffer,
*                            split DAC variant
* ------------------------------------------------------------------------
.subckt jabsar_split_timing vdd vss sample bias_en strobe s1 s1b s2 s2b rst rstb trk trkb
+ en strobe_buf ibias

* The circuit of jabsar_timing with the drivers of rst, trk and en sized for the split
* arrays and no wire estimates, since the wires are extracted. Gate area of the loads:
*   rst   both top resets (nfet_01v8_lvt 16/0.15) and the p va reset      5.0 um2
*   rstb  both top resets (pfet_01v8_lvt 8/0.35) and the n va reset       6.0 um2
*   trk   both samplers' nfets, 16.7 um at L = 1 um                       16.7 um2
*   trkb  both samplers' pfets, 31 um at L = 0.35 um                      10.9 um2
*   en    the DAC's enable inverter (2 and 6 um) and twelve slices        5.7 um2
* against 36, 42, 257, 179 and 9.5 um2 on the binary arrays, where en also carried
* 90 fF of estimated wire. Each last stage shrinks by less than its load, which leaves
* room for the routes of the top cell, and the stage before it keeps a fan-out near
* four. The edges at tt stay near the binary drivers' on the binary arrays: 0.1 to
* 0.2 ns, and 0.3 ns on en.

* Logic pfets are hvt at 1.5 times the width of a standard pfet. A standard pfet at
* L = 0.15 um leaks about 57 nA/um at ff and 85 C, which the idle block would draw.

* ------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------
xmi1n    sampleb sample vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi1p    sampleb sample vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmi2n    d0     sampleb vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmi2p    d0     sampleb vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62

* ------------------------------------------------------------------------
* Release chain
* ------------------------------------------------------------------------
* Each cell delays a falling edge by about 3 ns at ff and -40 C and 8 ns at ss_cold on the
* schematic, as in jabsar_timing, and about twice that as drawn (17 ns at ss_cold): the
* wiring of the slow node, with its coupling to the cell's input and output, about equals
* the next gate's load. The long pfet sets the falling delay, and the rising edge passes
* about four times faster.
* cell 1
xmd0sn   y0     d0     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd0sp   y0     d0     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd0c    vss    y0     vss    vss   sky130_fd_pr__nfet_01v8       w=1.5   l=1.5  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmd0fn   d1     y0     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd0fp   d1     y0     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
* cell 2
xmd1sn   y1     d1     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd1sp   y1     d1     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd1fn   d2     y1     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd1fp   d2     y1     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
* cell 3
xmd2sn   y2     d2     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd2sp   y2     d2     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd2fn   d3     y2     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd2fp   d3     y2     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
* cell 4
xmd3sn   y3     d3     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd3sp   y3     d3     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd3fn   d4     y3     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd3fp   d4     y3     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* ------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------
* With bias_en low the bias node is held at vss, and hold keeps S1, S2 and the top-plate
* reset closed. hold is a NOR latch set by power-down and cleared by d3, the sampler's
* closing edge, so the switches stay closed through the wake cycle and are handed to
* the sample path only once d0 to d2 have risen. Free-running, the first sample clears
* whichever state the latch powers up in.
xmpdn    pd     bias_en vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmpdp    pd     bias_en vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmbpd    ibias  pd     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42 ; long, so it leaks no bias current when off
xmhan    hold   d3     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmhbn    hold   holdb  vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmhap    holdw  d3     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xmhbp    hold   holdb  holdw  vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xmhcn    holdb  pd     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmhdn    holdb  hold   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmhcp    holdx  pd     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xmhdp    holdb  hold   holdx  vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62

* ------------------------------------------------------------------------
* Complementary drivers
* ------------------------------------------------------------------------
* The true output passes a transmission gate where the complement passes an inverter, so
* both see three stages and switch together. The last two stages are sized for the load.
* The middle stages are NOR (true) and NAND (complement) gates with hold.

* s1 and s1b
xms1tn   s1u    vdd    d0     vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms1tp   s1u    vss    d0     vdd   sky130_fd_pr__pfet_01v8_hvt   w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84   ps=1.84
xms1an   s1v    s1u    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms1ahn  s1v    hold   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms1ahp  s1w    hold   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62 ; series pair at twice the width
xms1ap   s1v    s1u    s1w    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xms1bn   s1     s1v    vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms1bp   s1     s1v    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xms1cn   s1x    d0     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms1cp   s1x    d0     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xms1dn   s1y    s1x    s1z    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26 ; series pair at twice the width
xms1dhn  s1z    holdb  vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms1dp   s1y    s1x    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xms1dhp  s1y    holdb  vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xms1en   s1b    s1y    vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms1ep   s1b    s1y    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62

* s2 and s2b
xms2tn   s2u    vdd    d1     vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms2tp   s2u    vss    d1     vdd   sky130_fd_pr__pfet_01v8_hvt   w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84   ps=1.84
xms2an   s2v    s2u    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms2ahn  s2v    hold   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms2ahp  s2w    hold   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xms2ap   s2v    s2u    s2w    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xms2bn   s2     s2v    vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms2bp   s2     s2v    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xms2cn   s2x    d1     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms2cp   s2x    d1     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xms2dn   s2y    s2x    s2z    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms2dhn  s2z    holdb  vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms2dp   s2y    s2x    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xms2dhp  s2y    holdb  vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xms2en   s2b    s2y    vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms2ep   s2b    s2y    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62

* rst and rstb
xmrsttn  rstu   vdd    d2     vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmrsttp  rstu   vss    d2     vdd   sky130_fd_pr__pfet_01v8_hvt   w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84   ps=1.84
xmrstan  rstv   rstu   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 ; binary 1.5: a fan-out of four into the smaller last stage
xmrstahn rstv   hold   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmrstahp rstw   hold   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62 ; series pair at twice the width; binary 9
xmrstap  rstv   rstu   rstw   vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xmrstbn  rst    rstv   vss    vss   sky130_fd_pr__nfet_01v8       w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58 ; binary 6/18: reset gates a seventh of the binary's
xmrstbp  rst    rstv   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=4.5   l=0.15 ad=1.305  as=1.305  pd=9.58   ps=9.58
xmrstcn  rstx   d2     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmrstcp  rstx   d2     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmrstdn  rsty   rstx   rstz   vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26 ; series pair at twice the width; binary 3
xmrstdhn rstz   holdb  vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmrstdp  rsty   rstx   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1 ; binary 4.5
xmrstdhp rsty   holdb  vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmrsten  rstb   rsty   vss    vss   sky130_fd_pr__nfet_01v8       w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58 ; binary 6/18: reset gates a seventh of the binary's
xmrstep  rstb   rsty   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=4.5   l=0.15 ad=1.305  as=1.305  pd=9.58   ps=9.58

* trk and trkb
xmtrktn  trku   vdd    d3     vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 ; binary 1/1.5: drives a fifth of the binary load
xmtrktp  trku   vss    d3     vdd   sky130_fd_pr__pfet_01v8_hvt   w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84   ps=1.84
xmtrkan  trkv   trku   vss    vss   sky130_fd_pr__nfet_01v8       w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58 ; binary 5/15: a fan-out of four into the last stage
xmtrkap  trkv   trku   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xmtrkbn  trk    trkv   vss    vss   sky130_fd_pr__nfet_01v8       w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58 ; binary 24/72: sampler nfet gates a fifteenth of the binary's
xmtrkbp  trk    trkv   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=6     l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58
xmtrkcn  trkx   d3     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 ; binary 1/3, as the transmission gate above
xmtrkcp  trkx   d3     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmtrkdn  trky   trkx   vss    vss   sky130_fd_pr__nfet_01v8       w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58 ; binary 4/12: a fan-out of four into the last stage
xmtrkdp  trky   trkx   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xmtrken  trkb   trky   vss    vss   sky130_fd_pr__nfet_01v8       w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58 ; binary 20/60: sampler pfet gates a sixteenth of the binary's
xmtrkep  trkb   trky   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=6     l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58

* ------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------
* en rises one cell after trk falls and falls as soon as sample rises, so the bottom-plate
* switches never close while the sampler is on.
xmen1    enx    d0     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmen2    enx    d4     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmep1    enp    d0     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xmep2    enx    d4     enp    vdd   sky130_fd_pr__pfet_01v8_hvt   w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62   ps=5.62
xmenan   eny    enx    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmenap   eny    enx    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmenbn   en     eny    vss    vss   sky130_fd_pr__nfet_01v8       w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58 ; binary 1.5/4.5: enable gates 0.6 times the binary's, without its 90 fF of estimates
xmenbp   en     eny    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58

* ------------------------------------------------------------------------
* Strobe
* ------------------------------------------------------------------------
xmstan   strobex strobe vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmstap   strobex strobe vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmstbn   strobe_buf strobex vss    vss   sky130_fd_pr__nfet_01v8       w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmstbp   strobe_buf strobex vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58

.ends jabsar_split_timing
