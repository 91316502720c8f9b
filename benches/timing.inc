* ------------------------------------------------------------------------
* timing.inc  release order, break-before-make and pair skew figures
* ------------------------------------------------------------------------

* The including deck drives sample high at 20 ns for one clock cycle and
* strobes once at 540 ns, with jabsar_timing loaded by its real blocks.

* KLU solves the loaded timing cell's matrix about a fifth faster than the
* default solver and reads the same times.
.option klu

.control
set num_threads=1
tran 0.1n 600n

* A time of 1 s marks a crossing that was not found.
let t_s1f = 1
let t_s2f = 1
let t_rstf = 1
let t_trkf = 1
let t_enr = 1
let t_enf = 1
let t_trkr = 1
let t_s1br = 1
let t_s2br = 1
let t_rstbr = 1
let t_trkbr = 1
let t_s1r = 1
let t_s2r = 1
let t_rstr = 1
let t_s1bf = 1
let t_s2bf = 1
let t_rstbf = 1
let t_trkbf = 1
let t_strr = 1
let t_strbr = 1

* release after sample falls at 437 ns
meas tran t_s1f   when v(s1)=0.5*vdd    fall=1
meas tran t_s2f   when v(s2)=0.5*vdd    fall=1
meas tran t_rstf  when v(rst)=0.5*vdd   fall=1
meas tran t_trkf  when v(trk)=0.5*vdd   fall=1
meas tran t_enr   when v(en)=0.5*vdd    rise=1
meas tran t_s1br  when v(s1b)=0.5*vdd   rise=1
meas tran t_s2br  when v(s2b)=0.5*vdd   rise=1
meas tran t_rstbr when v(rstb)=0.5*vdd  rise=1
meas tran t_trkbr when v(trkb)=0.5*vdd  rise=1

* closing after sample rises at 20 ns
meas tran t_enf   when v(en)=0.5*vdd    fall=1
meas tran t_trkr  when v(trk)=0.5*vdd   rise=1
meas tran t_s1r   when v(s1)=0.5*vdd    rise=1
meas tran t_s2r   when v(s2)=0.5*vdd    rise=1
meas tran t_rstr  when v(rst)=0.5*vdd   rise=1
meas tran t_s1bf  when v(s1b)=0.5*vdd   fall=1
meas tran t_s2bf  when v(s2b)=0.5*vdd   fall=1
meas tran t_rstbf when v(rstb)=0.5*vdd  fall=1
meas tran t_trkbf when v(trkb)=0.5*vdd  fall=1

* strobe
meas tran t_strr  when v(strobe)=0.5*vdd     rise=1
meas tran t_strbr when v(strobe_buf)=0.5*vdd rise=1

* every crossing must fall in its own window
let failed = 0
let release = vector(9)
let release[0] = t_s1f
let release[1] = t_s2f
let release[2] = t_rstf
let release[3] = t_trkf
let release[4] = t_enr
let release[5] = t_s1br
let release[6] = t_s2br
let release[7] = t_rstbr
let release[8] = t_trkbr
if vecmin(release) lt 437n or vecmax(release) gt 530n
  let failed = 1
end
let closing = vector(9)
let closing[0] = t_enf
let closing[1] = t_trkr
let closing[2] = t_s1r
let closing[3] = t_s2r
let closing[4] = t_rstr
let closing[5] = t_s1bf
let closing[6] = t_s2bf
let closing[7] = t_rstbf
let closing[8] = t_trkbf
if vecmin(closing) lt 20n or vecmax(closing) gt 80n
  let failed = 1
end
if t_strr lt 540n or t_strbr lt t_strr or t_strbr gt 560n
  let failed = 1
end

* release steps
let steps = vector(4)
let steps[0] = t_s2f - t_s1f
let steps[1] = t_rstf - t_s2f
let steps[2] = t_trkf - t_rstf
let steps[3] = t_enr - t_trkf
let step = vecmin(steps)*1e9

* break-before-make
let bbm_release = (t_enr - t_trkf)*1e9
let bbm_closing = (t_trkr - t_enf)*1e9
let bbm = bbm_release
if bbm_closing lt bbm
  let bbm = bbm_closing
end
echo "bbm at release $&bbm_release ns, at closing $&bbm_closing ns"

* pair skew
let skews = vector(8)
let skews[0] = abs(t_s1br - t_s1f)
let skews[1] = abs(t_s2br - t_s2f)
let skews[2] = abs(t_rstbr - t_rstf)
let skews[3] = abs(t_trkbr - t_trkf)
let skews[4] = abs(t_s1bf - t_s1r)
let skews[5] = abs(t_s2bf - t_s2r)
let skews[6] = abs(t_rstbf - t_rstr)
let skews[7] = abs(t_trkbf - t_trkr)
let skew = vecmax(skews)*1e9
let strobe_delay = (t_strbr - t_strr)*1e9

* -1000 and 1000 mark figures that could not be measured
if failed ne 0
  let step = -1000
  let bbm = -1000
  let skew = 1000
  let strobe_delay = 1000
end
echo "release_step_ns = $&step"
echo "bbm_ns = $&bbm"
echo "pair_skew_ns = $&skew"
echo "strobe_delay_ns = $&strobe_delay"
.endc
