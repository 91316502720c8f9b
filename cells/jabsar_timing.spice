* ------------------------------------------------------------------------
* jabsar_timing.spice  switch release sequencer and strobe buffer
* ------------------------------------------------------------------------
.subckt jabsar_timing vdd vss sample strobe s1 s1b s2 s2b rst rstb trk trkb en strobe_buf

* ------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------
xmi1n    sampleb sample vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi1p    sampleb sample vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmi2n    d0     sampleb vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmi2p    d0     sampleb vdd    vdd   sky130_fd_pr__pfet_01v8       w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* ------------------------------------------------------------------------
* Release chain
* ------------------------------------------------------------------------
* Each cell delays a falling edge by about 3 ns at ff and -40 C and 8 ns at ss_cold. The
* long pfet sets the falling delay, and the rising edge passes about four times faster.
* cell 1
xmd0sn   y0     d0     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd0sp   y0     d0     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd0c    vss    y0     vss    vss   sky130_fd_pr__nfet_01v8       w=1.5   l=1.5  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmd0fn   d1     y0     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd0fp   d1     y0     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
* cell 2
xmd1sn   y1     d1     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd1sp   y1     d1     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd1fn   d2     y1     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd1fp   d2     y1     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
* cell 3
xmd2sn   y2     d2     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd2sp   y2     d2     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd2fn   d3     y2     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd2fp   d3     y2     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
* cell 4
xmd3sn   y3     d3     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd3sp   y3     d3     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd3fn   d4     y3     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmd3fp   d4     y3     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* ------------------------------------------------------------------------
* Complementary drivers
* ------------------------------------------------------------------------
* The true output passes a transmission gate where the complement passes an inverter, so
* both see three stages and switch together. The last two stages are sized for the load.

* s1 and s1b
xms1tn   s1u    vdd    d0     vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms1tp   s1u    vss    d0     vdd   sky130_fd_pr__pfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms1an   s1v    s1u    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms1ap   s1v    s1u    vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms1bn   s1     s1v    vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms1bp   s1     s1v    vdd    vdd   sky130_fd_pr__pfet_01v8       w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xms1cn   s1x    d0     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms1cp   s1x    d0     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms1dn   s1y    s1x    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms1dp   s1y    s1x    vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms1en   s1b    s1y    vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms1ep   s1b    s1y    vdd    vdd   sky130_fd_pr__pfet_01v8       w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* s2 and s2b
xms2tn   s2u    vdd    d1     vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms2tp   s2u    vss    d1     vdd   sky130_fd_pr__pfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms2an   s2v    s2u    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms2ap   s2v    s2u    vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms2bn   s2     s2v    vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms2bp   s2     s2v    vdd    vdd   sky130_fd_pr__pfet_01v8       w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xms2cn   s2x    d1     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms2cp   s2x    d1     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms2dn   s2y    s2x    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xms2dp   s2y    s2x    vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms2en   s2b    s2y    vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xms2ep   s2b    s2y    vdd    vdd   sky130_fd_pr__pfet_01v8       w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* rst and rstb
xmrsttn  rstu   vdd    d2     vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmrsttp  rstu   vss    d2     vdd   sky130_fd_pr__pfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmrstan  rstv   rstu   vss    vss   sky130_fd_pr__nfet_01v8       w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xmrstap  rstv   rstu   vdd    vdd   sky130_fd_pr__pfet_01v8       w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmrstbn  rst    rstv   vss    vss   sky130_fd_pr__nfet_01v8       w=6     l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58
xmrstbp  rst    rstv   vdd    vdd   sky130_fd_pr__pfet_01v8       w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xmrstcn  rstx   d2     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmrstcp  rstx   d2     vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmrstdn  rsty   rstx   vss    vss   sky130_fd_pr__nfet_01v8       w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xmrstdp  rsty   rstx   vdd    vdd   sky130_fd_pr__pfet_01v8       w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmrsten  rstb   rsty   vss    vss   sky130_fd_pr__nfet_01v8       w=6     l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58
xmrstep  rstb   rsty   vdd    vdd   sky130_fd_pr__pfet_01v8       w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58

* trk and trkb
xmtrktn  trku   vdd    d3     vss   sky130_fd_pr__nfet_01v8       w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmtrktp  trku   vss    d3     vdd   sky130_fd_pr__pfet_01v8       w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmtrkan  trkv   trku   vss    vss   sky130_fd_pr__nfet_01v8       w=5     l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58
xmtrkap  trkv   trku   vdd    vdd   sky130_fd_pr__pfet_01v8       w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmtrkbn  trk    trkv   vss    vss   sky130_fd_pr__nfet_01v8       w=24    l=0.15 ad=6.96   as=6.96   pd=48.58  ps=48.58
xmtrkbp  trk    trkv   vdd    vdd   sky130_fd_pr__pfet_01v8       w=48    l=0.15 ad=13.92  as=13.92  pd=96.58  ps=96.58
xmtrkcn  trkx   d3     vss    vss   sky130_fd_pr__nfet_01v8       w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmtrkcp  trkx   d3     vdd    vdd   sky130_fd_pr__pfet_01v8       w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmtrkdn  trky   trkx   vss    vss   sky130_fd_pr__nfet_01v8       w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmtrkdp  trky   trkx   vdd    vdd   sky130_fd_pr__pfet_01v8       w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xmtrken  trkb   trky   vss    vss   sky130_fd_pr__nfet_01v8       w=20    l=0.15 ad=5.8    as=5.8    pd=40.58  ps=40.58
xmtrkep  trkb   trky   vdd    vdd   sky130_fd_pr__pfet_01v8       w=40    l=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58

* ------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------
* en rises one cell after trk falls and falls as soon as sample rises, so the bottom-plate
* switches never close while the sampler is on.
xmen1    enx    d0     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmen2    enx    d4     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmep1    enp    d0     vdd    vdd   sky130_fd_pr__pfet_01v8       w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xmep2    enx    d4     enp    vdd   sky130_fd_pr__pfet_01v8       w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xmenan   eny    enx    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmenap   eny    enx    vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmenbn   en     eny    vss    vss   sky130_fd_pr__nfet_01v8       w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xmenbp   en     eny    vdd    vdd   sky130_fd_pr__pfet_01v8       w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58

* ------------------------------------------------------------------------
* Strobe
* ------------------------------------------------------------------------
xmstan   strobex strobe vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmstap   strobex strobe vdd    vdd   sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmstbn   strobe_buf strobex vss    vss   sky130_fd_pr__nfet_01v8       w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmstbp   strobe_buf strobex vdd    vdd   sky130_fd_pr__pfet_01v8       w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------
cws1     s1     vss    20f     ; estimate: route to the comparator
cws1b    s1b    vss    20f     ; estimate: route to the comparator
cws2     s2     vss    20f     ; estimate: route to the comparator
cws2b    s2b    vss    20f     ; estimate: route to the comparator
cwrst    rst    vss    100f    ; estimate: route to both DAC sides
cwrstb   rstb   vss    100f    ; estimate: route to both DAC sides
cwtrk    trk    vss    100f    ; estimate: route to both samplers
cwtrkb   trkb   vss    100f    ; estimate: route to both samplers
cwen     en     vss    50f     ; estimate: route to both DAC sides
cwstr    strobe_buf vss 20f    ; estimate: route to the latch

.ends jabsar_timing
