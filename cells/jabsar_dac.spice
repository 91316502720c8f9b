* ------------------------------------------------------------------------
* jabsar_dac.spice  binary capacitor array with switch drivers and reset
* ------------------------------------------------------------------------
.subckt jabsar_dac vdd vss vref vcm top rst rstb en b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt
+ bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 bott

* Logic pfets are hvt at 1.5 times the width of a standard pfet. A standard pfet at
* L = 0.15 um leaks about 57 nA/um at ff and 85 C, which the idle block would draw.

* ------------------------------------------------------------------------
* Capacitor array
* ------------------------------------------------------------------------
* 2 um x 2 um units, mult equal to m so that each bit's mismatch averages over its units
xc9       top    bot9   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512
xc8       top    bot8   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256 mult=256
xc7       top    bot7   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128 mult=128
xc6       top    bot6   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64 mult=64
xc5       top    bot5   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 mult=32
xc4       top    bot4   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16
xc3       top    bot3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xc2       top    bot2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4
xc1       top    bot1   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
xc0       top    bot0   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xct       top    bott   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
ctop     top    vss    200f    ; estimate: top plate route over the array and to the comparator

* ------------------------------------------------------------------------
* Top-plate reset
* ------------------------------------------------------------------------
* The nfet carries the reset at 0.8 V, 91 ohm alone at ss_cold. The pfet takes over when
* the sampling kick lifts the top plate towards the supply.
xmrn     top    rst    vcm    vss   sky130_fd_pr__nfet_01v8_lvt   w=120   l=0.15 ad=34.8   as=34.8   pd=240.58 ps=240.58
xmrp     top    rstb   vcm    vdd   sky130_fd_pr__pfet_01v8_lvt   w=60    l=0.35 ad=17.4   as=17.4   pd=120.58 ps=120.58

* ------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------
xmen     enb    en     vss    vss   sky130_fd_pr__nfet_01v8       w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmep     enb    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
cen      en     vss    20f     ; estimate: en route along the drivers
cvref    vref   vss    100f    ; estimate: vref rail along the switches

* ------------------------------------------------------------------------
* Bottom-plate switches and drivers
* ------------------------------------------------------------------------
* Each bit's switches scale with its capacitor, so every bit settles with one time constant,
* and bits below the minimum width are simply faster. The vref pfet has its well on vref
* for the full 1.2 V of Vsg. gp = nand(en, b, not gn) and gn = nor(enb, b, not gp), so
* neither switch closes before the other has opened.

* bit 9, 512 units
xmp9     bot9   gp9    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xmn9     bot9   gn9    vss    vss   sky130_fd_pr__nfet_01v8       w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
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

* bit 8, 256 units
xmp8     bot8   gp8    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmn8     bot8   gn8    vss    vss   sky130_fd_pr__nfet_01v8       w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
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

* bit 7, 128 units
xmp7     bot7   gp7    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmn7     bot7   gn7    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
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

* bit 6, 64 units
xmp6     bot6   gp6    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmn6     bot6   gn6    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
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

* bit 5, 32 units
xmp5     bot5   gp5    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=0.5   l=0.35 ad=0.145  as=0.145  pd=1.58   ps=1.58
xmn5     bot5   gn5    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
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

* bit 4, 16 units
xmp4     bot4   gp4    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmn4     bot4   gn4    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma4     gp4    en     na4    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmb4     na4    b4     nb4    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmc4     nb4    gnb4   vss    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmd4     gp4    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme4     gp4    b4     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmf4     gp4    gnb4   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg4     gn4    enb    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh4     gn4    b4     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi4     gn4    gpb4   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj4     gn4    enb    pa4    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk4     pa4    b4     pb4    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xml4     pb4    gpb4   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm4     gnb4   gn4    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo4     gnb4   gn4    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq4     gpb4   gp4    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr4     gpb4   gp4    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit 3, 8 units
xmp3     bot3   gp3    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmn3     bot3   gn3    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma3     gp3    en     na3    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmb3     na3    b3     nb3    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmc3     nb3    gnb3   vss    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmd3     gp3    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme3     gp3    b3     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmf3     gp3    gnb3   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg3     gn3    enb    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh3     gn3    b3     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi3     gn3    gpb3   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj3     gn3    enb    pa3    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk3     pa3    b3     pb3    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xml3     pb3    gpb3   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm3     gnb3   gn3    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo3     gnb3   gn3    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq3     gpb3   gp3    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr3     gpb3   gp3    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit 2, 4 units
xmp2     bot2   gp2    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmn2     bot2   gn2    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma2     gp2    en     na2    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmb2     na2    b2     nb2    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmc2     nb2    gnb2   vss    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmd2     gp2    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme2     gp2    b2     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmf2     gp2    gnb2   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg2     gn2    enb    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh2     gn2    b2     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi2     gn2    gpb2   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj2     gn2    enb    pa2    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk2     pa2    b2     pb2    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xml2     pb2    gpb2   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm2     gnb2   gn2    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo2     gnb2   gn2    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq2     gpb2   gp2    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr2     gpb2   gp2    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit 1, 2 units
xmp1     bot1   gp1    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmn1     bot1   gn1    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma1     gp1    en     na1    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmb1     na1    b1     nb1    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmc1     nb1    gnb1   vss    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmd1     gp1    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme1     gp1    b1     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmf1     gp1    gnb1   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg1     gn1    enb    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh1     gn1    b1     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi1     gn1    gpb1   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj1     gn1    enb    pa1    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk1     pa1    b1     pb1    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xml1     pb1    gpb1   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm1     gnb1   gn1    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo1     gnb1   gn1    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq1     gpb1   gp1    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr1     gpb1   gp1    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit 0, 1 unit
xmp0     bot0   gp0    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmn0     bot0   gn0    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xma0     gp0    en     na0    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmb0     na0    b0     nb0    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmc0     nb0    gnb0   vss    vss   sky130_fd_pr__nfet_01v8       w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmd0     gp0    en     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xme0     gp0    b0     vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmf0     gp0    gnb0   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmg0     gn0    enb    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmh0     gn0    b0     vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi0     gn0    gpb0   vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmj0     gn0    enb    pa0    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmk0     pa0    b0     pb0    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xml0     pb0    gpb0   vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.89  l=0.15 ad=0.5481 as=0.5481 pd=4.36   ps=4.36
xmm0     gnb0   gn0    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmo0     gnb0   gn0    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xmq0     gpb0   gp0    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmr0     gpb0   gp0    vdd    vdd   sky130_fd_pr__pfet_01v8_hvt      w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* bit t, 1 unit
xmpt     bott   gpt    vref   vref  sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmnt     bott   gnt    vss    vss   sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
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

.ends jabsar_dac
