* ------------------------------------------------------------------------
* comparator_fixture.inc  comparator with DAC-like top plates and controls
* ------------------------------------------------------------------------

* The including deck drives stbsrc, botpsrc and botnsrc and sets pa1_shift.

* ------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------
vdd vdd 0 {vdd}

vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
ccm vcm 0 10n

ibias vdd ibias 2u
rbias vdd ibias 10meg

* ------------------------------------------------------------------------
* Controls, 1 ns edges through 1 kOhm
* ------------------------------------------------------------------------
* Release order as in the converter: S1, S2 3 ns later, then the top-plate
* reset. jabsar_timing spaces S1 and S2 by 9 ns or more at every corner, so
* these benches store less of S1's injection than the converter does.
vs1  s1src  0 pwl(0 {vdd} 20n {vdd} 21n 0)
vs1b s1bsrc 0 pwl(0 0 20n 0 21n {vdd})
vs2  s2src  0 pwl(0 {vdd} 23n {vdd} 24n 0)
vs2b s2bsrc 0 pwl(0 0 23n 0 24n {vdd})
vrst  rstsrc  0 pwl(0 {vdd} 26n {vdd} 27n 0)
vrstb rstbsrc 0 pwl(0 0 26n 0 27n {vdd})
rs1  s1src  s1  1k
rs1b s1bsrc s1b 1k
rs2  s2src  s2  1k
rs2b s2bsrc s2b 1k
rrst  rstsrc  rst  1k
rrstb rstbsrc rstb 1k
rstb stbsrc strobe 1k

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

* ------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------
.include cells/jabsar_comparator.spice
xdut vdd 0 inp inn vcm ibias s1 s1b s2 s2b strobe comp jabsar_comparator
cload comp 0 10f
