* ------------------------------------------------------------------------
* top_binary.inc  binary DAC top plates and reset gates for the fixture
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------
* Each input sees one side of the DAC, 1024 units, stepped from its bottom
* plates, and is reset to vcm through the DAC cell's lvt transmission gate.
* pa1_shift holds the top plates apart during storage, as the current of a
* moving input does through the reset gates, and the charge keeps that
* difference after release.
rbotp botpsrc botp 200
rbotn botnsrc botn 200
xdacp inp botp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1024 mult=1024
xdacn inn botn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1024 mult=1024

vshiftp vcmp vcm {pa1_shift/2}
vshiftn vcmn vcm {-pa1_shift/2}
xrstpn inp rst  vcmp 0   sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
xrstpp inp rstb vcmp vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xrstnn inn rst  vcmn 0   sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
xrstnp inn rstb vcmn vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
