* ------------------------------------------------------------------------
* single_shot.inc  mode pins, gated bias and input of a single-shot run
* ------------------------------------------------------------------------

* The including deck also includes converter.inc, whose held input sits at
* the first conversion's level, vd. Rising clock edges fall at whole clock
* periods. The block idles from reset, start is seen at edge 49 (20.4 us of
* idle) and held, so the second conversion follows at edge 63, 14 cycles
* later. The run ends 11 cycles after the second valid, on the idle window.
.param start_rise={48.25*period} start_fall={63.25*period}
.param step_start={62.5*period} step_edge=10n

* ------------------------------------------------------------------------
* Integration
* ------------------------------------------------------------------------
* Trapezoidal integration rings on stiff nodes through the idle windows,
* where the pins carry nanoamperes: with the event clock of converter.inc
* the idle power at tt (vd = -0.165234) read 0.034 and 0.061 uW at longest
* steps of 10 and 40 ns. xmu = 0.45 damps the ringing and reads 0.0229 uW,
* as Gear integration (0.0228 uW) and the earlier pulse clock, whose edges
* restarted the integration twice a period (0.0228 uW at both steps), did.
.option xmu=0.45

* ------------------------------------------------------------------------
* Mode pins
* ------------------------------------------------------------------------
Vsingle  single   0  {vdd}
Vstart   start    0  pwl(0 0 {start_rise} 0 {start_rise+1n} {vdd}
+                         {start_fall} {vdd} {start_fall+1n} 0)

* ------------------------------------------------------------------------
* Bias generator of the chip
* ------------------------------------------------------------------------
* A pfet mirror from its own supply, so that the block's vdd current leaves
* it out, with its output switched by bias_en. Vpin reads the current into
* the ibias pin. The switch is long, as the chip's would be, so that it leaks
* nothing into the pin while off.
Vgen     vgen     0  {vdd}
Igen     gref     0  2u
xmgref   gref  gref      vgen vgen sky130_fd_pr__pfet_01v8 w=8 l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgout   gout  gref      vgen vgen sky130_fd_pr__pfet_01v8 w=8 l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgsw    gsw   bias_en_b gout vgen sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58
Vpin     gsw      ibias 0

* ------------------------------------------------------------------------
* Input of the second conversion
* ------------------------------------------------------------------------
* Iinp and Iinn move the input from vd to -vd in the idle cycle after the
* first valid, once the samplers are open and no decision is pending. A
* current I into an input behind its 1 kOhm source is a source of I times
* 1 kOhm in series, so the edge passes through the bench's source impedance.
Iinp 0 vinp pwl(0 0 {step_start} 0 {step_start+step_edge} {-vd/1000})
Iinn 0 vinn pwl(0 0 {step_start} 0 {step_start+step_edge} { vd/1000})
