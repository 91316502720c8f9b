* ------------------------------------------------------------------------
* back_to_back.inc  input step between two free-running conversions
* ------------------------------------------------------------------------

* The including deck also includes converter.inc, whose held input sits at
* the second conversion's level, vd.
.param step_start=5.25u step_edge=10n

* ------------------------------------------------------------------------
* Input step
* ------------------------------------------------------------------------
* Iinp and Iinn hold the input at -vd until the step. A current I into an
* input behind its 1 kOhm source resistor is a source of I times 1 kOhm in
* series, so the edge passes through the bench's source impedance exactly
* as a stepped source would, and converter.inc stays as the converter
* benches use it.
*
* The step is placed in the last bit cycle of the first conversion, 42 ns
* after its last decision (12.5 clock periods), and ends 158 ns before
* sample rises again (13 periods). No decision of the first conversion
* then sees the edge through the open samplers. The inputs carry only the
* samplers' junctions behind 1 kOhm and follow the edge within a few
* nanoseconds, so the second conversion samples a settled input.
Iinp 0 vinp pwl(0 {-vd/1000} {step_start} {-vd/1000} {step_start+step_edge} 0)
Iinn 0 vinn pwl(0 { vd/1000} {step_start} { vd/1000} {step_start+step_edge} 0)
