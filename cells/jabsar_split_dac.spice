* ------------------------------------------------------------------------
* jabsar_split_dac.spice  split DAC bit slices, n-side inverters, top resets
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Bit slice
* ------------------------------------------------------------------------
* One slice serves every bit of both sides. The vref pfet has its well on
* vref for the full 1.2 V of Vsg. The long nfet slows a falling plate to the
* pace of a rising one: while one bit falls and the next rises, the rising
* plate floats for the break-before-make gap, and a fast fall then dragged it
* and va 0.7 V below vss. gp = nand(en, b, not gn) and gn = nor(enb, b, not gp),
* so neither switch closes before the other has opened, and both stay open
* while the sampler drives the plate. Logic pfets are hvt at 1.5 times the
* width of a standard pfet, because a standard pfet at L = 0.15 um leaks about
* 57 nA/um at ff and 85 C, which the idle block would draw.
.subckt jabsar_split_slice vdd vss vref en enb b bot

* switches, 16 units of 14 fF at most
xmp      bot    gp     vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn      bot    gn     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* vref switch driver, nand
xma      gp     en     na     vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    ; three in series at three times the width
xmb      na     b      nb     vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmc      nb     gnb    vss    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmd      gp     en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme      gp     b      vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmf      gp     gnb    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* vss switch driver, nor
xmg      gn     enb    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh      gn     b      vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi      gn     gpb    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj      gn     enb    pa     vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36   ; three in series at 1.5 times the width
xmk      pa     b      pb     vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xml      pb     gpb    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36

* interlock inverters
xmm      gnb    gn     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo      gnb    gn     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq      gpb    gp     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr      gpb    gp     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

.ends jabsar_split_slice

* ------------------------------------------------------------------------
* Both sides' switches
* ------------------------------------------------------------------------
* The n side takes the inverted trial bits and a terminating unit released
* to vref, so both top plates move in opposite directions around vcm. The
* sub-array never samples, so its slices have their enable tied high and
* hold the trial code's bit 0 level while sampling.
.subckt jabsar_split_dac vdd vss vref vcm top_p top_n rst rstb en
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpt
+ botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnt

* ------------------------------------------------------------------------
* Top-plate resets
* ------------------------------------------------------------------------
* The nfet alone reads about 700 ohm at vcm at ss_cold, inside the 1.2 kOhm that
* keeps a near-Nyquist input's shift on PA1 under 0.5 mV with 0.46 pF on top.
* The pfet takes the kick above vcm and returns part of the nfet's channel
* charge on release.
xmrpn    top_p  rst    vcm    vss   sky130_fd_pr__nfet_01v8_lvt   w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmrpp    top_p  rstb   vcm    vdd   sky130_fd_pr__pfet_01v8_lvt   w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xmrnn    top_n  rst    vcm    vss   sky130_fd_pr__nfet_01v8_lvt   w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmrnp    top_n  rstb   vcm    vdd   sky130_fd_pr__pfet_01v8_lvt   w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58

* ------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------
* enb drives the twelve enabled slices of both sides
xmen     enb    en     vss    vss   sky130_fd_pr__nfet_01v8       w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmep     enb    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=6     l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58

* ------------------------------------------------------------------------
* n-side inverters
* ------------------------------------------------------------------------
xmi9n    dn9    dp9    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi9p    dn9    dp9    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmi8n    dn8    dp8    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi8p    dn8    dp8    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmi7n    dn7    dp7    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi7p    dn7    dp7    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmi6n    dn6    dp6    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi6p    dn6    dp6    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmi5n    dn5    dp5    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi5p    dn5    dp5    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmi4n    dn4    dp4    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi4p    dn4    dp4    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmi3n    dn3    dp3    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi3p    dn3    dp3    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmi2n    dn2    dp2    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi2p    dn2    dp2    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmi1n    dn1    dp1    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi1p    dn1    dp1    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmi0n    dn0    dp0    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi0p    dn0    dp0    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt   w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* ------------------------------------------------------------------------
* p side slices
* ------------------------------------------------------------------------
xp9      vdd vss vref en  enb dp9 botp9 jabsar_split_slice
xp8      vdd vss vref en  enb dp8 botp8 jabsar_split_slice
xp7      vdd vss vref en  enb dp7 botp7 jabsar_split_slice
xp6      vdd vss vref en  enb dp6 botp6 jabsar_split_slice
xp5      vdd vss vref en  enb dp5 botp5 jabsar_split_slice
xpt      vdd vss vref en  enb vss botpt jabsar_split_slice
xp4      vdd vss vref vdd vss dp4 botp4 jabsar_split_slice
xp3      vdd vss vref vdd vss dp3 botp3 jabsar_split_slice
xp2      vdd vss vref vdd vss dp2 botp2 jabsar_split_slice
xp1      vdd vss vref vdd vss dp1 botp1 jabsar_split_slice
xp0      vdd vss vref vdd vss dp0 botp0 jabsar_split_slice

* ------------------------------------------------------------------------
* n side slices
* ------------------------------------------------------------------------
xn9      vdd vss vref en  enb dn9 botn9 jabsar_split_slice
xn8      vdd vss vref en  enb dn8 botn8 jabsar_split_slice
xn7      vdd vss vref en  enb dn7 botn7 jabsar_split_slice
xn6      vdd vss vref en  enb dn6 botn6 jabsar_split_slice
xn5      vdd vss vref en  enb dn5 botn5 jabsar_split_slice
xnt      vdd vss vref en  enb vdd botnt jabsar_split_slice
xn4      vdd vss vref vdd vss dn4 botn4 jabsar_split_slice
xn3      vdd vss vref vdd vss dn3 botn3 jabsar_split_slice
xn2      vdd vss vref vdd vss dn2 botn2 jabsar_split_slice
xn1      vdd vss vref vdd vss dn1 botn1 jabsar_split_slice
xn0      vdd vss vref vdd vss dn0 botn0 jabsar_split_slice

.ends jabsar_split_dac
