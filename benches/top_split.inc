* ------------------------------------------------------------------------
* top_split.inc  split DAC top plates and reset gates for the fixture
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------
* Each input sees one side of the split array. The main array's bottom
* plates are stepped together through 200 ohm, the sub-array's plates sit at
* their bit-0 level, and top resets to vcm through the DAC cell's lvt
* transmission gate. The switch drivers are left out, because they are
* static here and would multiply the run time. inp takes the side whose
* sub-array sits at vref, as top_n does in the converter. pa1_shift holds
* the top plates apart during storage, as the current of a moving input
* does through the reset gates, and the charge keeps that difference after
* release.
vrefsrc vrefsrc 0 {vref}
rref    vrefsrc vref 10
cref    vref 0 100n

rbotp botpsrc botp 200
rbotn botnsrc botn 200

xarray vdd 0 vref rst rstb
+ inn valow botn botn botn botn botn 0 0 0 0 0 botn
+ inp vahigh botp botp botp botp botp vref vref vref vref vref botp
+ jabsar_split_array

vshiftp vcmp vcm {pa1_shift/2}
vshiftn vcmn vcm {-pa1_shift/2}
xrstpn inp rst  vcmp 0   sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrstpp inp rstb vcmp vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrstnn inn rst  vcmn 0   sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrstnp inn rstb vcmn vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* route estimates of jabsar_split_dac and jabsar_split_adc
cwirep inp 0 25f
cwiren inn 0 25f
