* ------------------------------------------------------------------------
* comparator_fixture.inc  comparator with DAC-like top plates and controls
* ------------------------------------------------------------------------

* The including deck drives stbsrc, botpsrc and botnsrc, sets pa1_shift and
* t_release, when S1 opens, and includes the top plates of its DAC
* (top_binary.inc or top_split.inc), which hang on inp and inn. Until
* t_release every source holds its level of the operating point.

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
vs1  s1src  0 pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
vs1b s1bsrc 0 pwl(0 0 {t_release} 0 {t_release+1n} {vdd})
vs2  s2src  0 pwl(0 {vdd} {t_release+3n} {vdd} {t_release+4n} 0)
vs2b s2bsrc 0 pwl(0 0 {t_release+3n} 0 {t_release+4n} {vdd})
vrst  rstsrc  0 pwl(0 {vdd} {t_release+6n} {vdd} {t_release+7n} 0)
vrstb rstbsrc 0 pwl(0 0 {t_release+6n} 0 {t_release+7n} {vdd})
rs1  s1src  s1  1k
rs1b s1bsrc s1b 1k
rs2  s2src  s2  1k
rs2b s2bsrc s2b 1k
rrst  rstsrc  rst  1k
rrstb rstbsrc rstb 1k
rstb stbsrc strobe 1k

* ------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------
.include cells/jabsar_comparator.spice
xdut vdd 0 inp inn vcm ibias s1 s1b s2 s2b strobe comp jabsar_comparator
cload comp 0 10f
