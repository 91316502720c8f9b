* ------------------------------------------------------------------------
* jabsar_split_dac.spice  split DAC switches, drivers and top-plate reset
* ------------------------------------------------------------------------
.subckt jabsar_split_dac vdd vss vref vcm top rst rstb en b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt
+ bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 bott

* Logic pfets are hvt at 1.5 times the width of a standard pfet. A standard pfet at
* L = 0.15 um leaks about 57 nA/um at ff and 85 C, which the idle block would draw.

* ------------------------------------------------------------------------
* Top-plate reset
* ------------------------------------------------------------------------
* The nfet alone reads about 700 ohm at vcm at ss_cold, inside the 1.2 kOhm that
* keeps a near-Nyquist input's shift on PA1 under 0.5 mV with 0.46 pF on top.
* The pfet takes the kick above vcm and returns part of the nfet's channel
* charge on release.
xmrn     top    rst    vcm    vss   sky130_fd_pr__nfet_01v8_lvt   w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmrp     top    rstb   vcm    vdd   sky130_fd_pr__pfet_01v8_lvt   w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
ctop     top    vss    5f      ; estimate: stub from the array to the reset gate

* ------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------
xmen     enb    en     vss    vss   sky130_fd_pr__nfet_01v8       w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmep     enb    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
cen      en     vss    10f     ; estimate: en route along the drivers
cvref    vref   vss    30f     ; estimate: vref rail along the switches

* ------------------------------------------------------------------------
* Main array switches and drivers
* ------------------------------------------------------------------------
* The main bits carry 16 units of 14 fF at most, which small switches settle
* in a few ns at ss_cold. The long nfet slows a falling plate to the pace of
* a rising one: while one bit falls and the next rises, the rising plate
* floats for the break-before-make gap, and a fast fall then dragged it and
* va 0.7 V below vss. The vref pfet has its well on vref for the full 1.2 V
* of Vsg. gp = nand(en, b, not gn) and
* gn = nor(enb, b, not gp), so neither switch closes before the other has
* opened, and both stay open while the sampler drives the plate.

* bit 9, 16 units
xmp9     bot9   gp9    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn9     bot9   gn9    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma9     gp9    en     na9    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmb9     na9    b9     nb9    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmc9     nb9    gnb9   vss    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmd9     gp9    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme9     gp9    b9     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmf9     gp9    gnb9   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg9     gn9    enb    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh9     gn9    b9     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi9     gn9    gpb9   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj9     gn9    enb    pa9    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk9     pa9    b9     pb9    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xml9     pb9    gpb9   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm9     gnb9   gn9    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo9     gnb9   gn9    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq9     gpb9   gp9    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr9     gpb9   gp9    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit 8, 8 units
xmp8     bot8   gp8    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn8     bot8   gn8    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma8     gp8    en     na8    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmb8     na8    b8     nb8    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmc8     nb8    gnb8   vss    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmd8     gp8    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme8     gp8    b8     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmf8     gp8    gnb8   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg8     gn8    enb    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh8     gn8    b8     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi8     gn8    gpb8   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj8     gn8    enb    pa8    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk8     pa8    b8     pb8    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xml8     pb8    gpb8   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm8     gnb8   gn8    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo8     gnb8   gn8    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq8     gpb8   gp8    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr8     gpb8   gp8    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit 7, 4 units
xmp7     bot7   gp7    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn7     bot7   gn7    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma7     gp7    en     na7    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmb7     na7    b7     nb7    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmc7     nb7    gnb7   vss    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmd7     gp7    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme7     gp7    b7     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmf7     gp7    gnb7   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg7     gn7    enb    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh7     gn7    b7     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi7     gn7    gpb7   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj7     gn7    enb    pa7    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk7     pa7    b7     pb7    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xml7     pb7    gpb7   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm7     gnb7   gn7    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo7     gnb7   gn7    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq7     gpb7   gp7    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr7     gpb7   gp7    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit 6, 2 units
xmp6     bot6   gp6    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn6     bot6   gn6    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma6     gp6    en     na6    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmb6     na6    b6     nb6    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmc6     nb6    gnb6   vss    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmd6     gp6    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme6     gp6    b6     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmf6     gp6    gnb6   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg6     gn6    enb    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh6     gn6    b6     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi6     gn6    gpb6   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj6     gn6    enb    pa6    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk6     pa6    b6     pb6    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xml6     pb6    gpb6   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm6     gnb6   gn6    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo6     gnb6   gn6    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq6     gpb6   gp6    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr6     gpb6   gp6    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit 5, 1 unit
xmp5     bot5   gp5    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn5     bot5   gn5    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma5     gp5    en     na5    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmb5     na5    b5     nb5    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmc5     nb5    gnb5   vss    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmd5     gp5    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme5     gp5    b5     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmf5     gp5    gnb5   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg5     gn5    enb    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh5     gn5    b5     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi5     gn5    gpb5   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj5     gn5    enb    pa5    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk5     pa5    b5     pb5    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xml5     pb5    gpb5   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm5     gnb5   gn5    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo5     gnb5   gn5    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq5     gpb5   gp5    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr5     gpb5   gp5    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit t, 1 unit
xmpt     bott   gpt    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmnt     bott   gnt    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmat     gpt    en     nat    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmbt     nat    bt     nbt    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmct     nbt    gnbt   vss    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmdt     gpt    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmet     gpt    bt     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmft     gpt    gnbt   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmgt     gnt    enb    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmht     gnt    bt     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmit     gnt    gpbt   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmjt     gnt    enb    pat    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmkt     pat    bt     pbt    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmlt     pbt    gpbt   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmmt     gnbt   gnt    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmot     gnbt   gnt    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmqt     gpbt   gpt    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmrt     gpbt   gpt    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* ------------------------------------------------------------------------
* Sub-array switches and drivers
* ------------------------------------------------------------------------
* The sub-array never samples. Its plates stay on their switches, at the
* level of the trial code's bit 0 while sampling, so its drivers have no
* enable: gp = nand(b, not gn) and gn = nor(b, not gp). The switches are
* those of the main bits.

* bit 4, 16 units
xmp4     bot4   gp4    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn4     bot4   gn4    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma4     gp4    b4     na4    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmb4     na4    gnb4   vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmd4     gp4    b4     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme4     gp4    gnb4   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg4     gn4    b4     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh4     gn4    gpb4   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj4     gn4    b4     pa4    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk4     pa4    gpb4   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm4     gnb4   gn4    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo4     gnb4   gn4    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq4     gpb4   gp4    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr4     gpb4   gp4    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit 3, 8 units
xmp3     bot3   gp3    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn3     bot3   gn3    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma3     gp3    b3     na3    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmb3     na3    gnb3   vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmd3     gp3    b3     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme3     gp3    gnb3   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg3     gn3    b3     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh3     gn3    gpb3   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj3     gn3    b3     pa3    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk3     pa3    gpb3   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm3     gnb3   gn3    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo3     gnb3   gn3    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq3     gpb3   gp3    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr3     gpb3   gp3    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit 2, 4 units
xmp2     bot2   gp2    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn2     bot2   gn2    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma2     gp2    b2     na2    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmb2     na2    gnb2   vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmd2     gp2    b2     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme2     gp2    gnb2   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg2     gn2    b2     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh2     gn2    gpb2   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj2     gn2    b2     pa2    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk2     pa2    gpb2   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm2     gnb2   gn2    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo2     gnb2   gn2    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq2     gpb2   gp2    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr2     gpb2   gp2    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit 1, 2 units
xmp1     bot1   gp1    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn1     bot1   gn1    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma1     gp1    b1     na1    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmb1     na1    gnb1   vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmd1     gp1    b1     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme1     gp1    gnb1   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg1     gn1    b1     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh1     gn1    gpb1   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj1     gn1    b1     pa1    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk1     pa1    gpb1   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm1     gnb1   gn1    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo1     gnb1   gn1    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq1     gpb1   gp1    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr1     gpb1   gp1    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit 0, 1 unit
xmp0     bot0   gp0    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn0     bot0   gn0    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma0     gp0    b0     na0    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmb0     na0    gnb0   vss    vss   sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmd0     gp0    b0     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme0     gp0    gnb0   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg0     gn0    b0     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh0     gn0    gpb0   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj0     gn0    b0     pa0    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk0     pa0    gpb0   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm0     gnb0   gn0    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo0     gnb0   gn0    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq0     gpb0   gp0    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr0     gpb0   gp0    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

.ends jabsar_split_dac
