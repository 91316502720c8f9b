..
   ------------------------------------------------------------------------
   failures.rst  design failures met on the way, with cause and fix
   ------------------------------------------------------------------------

=======================
jabsar design failures
=======================

1 Controller
============

1.1 Reset state lost inside d_cosim
-----------------------------------

A first controller reset its cycle counter to 11, so that the first rising
edge after reset wrapped it to cycle 0. It passed the Icarus testbench and
failed in the d_cosim check deck, where the first conversion started at the
wrong cycle. d_cosim passes only input changes to the Verilator model, and the
model never saw the reset edge, so the counter kept Verilator's initial value
of zero.

Fix: every flop resets to zero, which equals Verilator's initial state, and a
``running`` flag marks the first rising edge after reset as cycle 0. The RTL
testbench and the d_cosim check deck both start conversions from reset.

1.2 Output vector wider than 32 bits
------------------------------------

A first d_cosim wrapper put out both DAC words with the data word, valid,
sample and strobe, 33 bits in all. The shim that ``ngspice vlnggen`` builds
around the Verilator model reads only 32 bits of an output vector, so one
output could not reach ngspice.

Fix: the wrapper puts out 23 bits (sample, strobe, the p-side DAC word, the
data word and valid), and the n-side DAC bits are the p-side bits inverted at
the digital-to-analog bridge of the converter deck. The check deck tests the
bit order against an ideal comparator.

1.3 Library name from vlnggen
-----------------------------

``ngspice vlnggen`` names its library after the first ``.v`` source, and the
controller has SystemVerilog sources only, so the library did not come out
under the name that the decks load. A d_cosim instance whose library is
missing does not stop ngspice, and the controller outputs then stay at zero.

Fix: the Makefile builds in an empty folder, renames whatever library vlnggen
leaves to ``build/jabsar_sar.so``, and fails when there is none. The converter
post-processing fails a run in which valid never rises.

1.4 Routed controller failed licon.8a
-------------------------------------

A check of the flow's final GDS (6_final.gds of ``bash flow/run_flow.sh``)
in Magic's full rules read 68 licon.8a errors, two in each of the 34
placed sky130_fd_sc_hd__clkdlybuf4s15_1 cells that buffer the ports. The
flow merges the standard cells from its own copy of the library GDS, whose
clkdlybuf4s15_1 encloses two poly contacts by 0.05 to 0.07 µm on the sides
where licon.8a asks for 0.08 µm. The kit's copy of the same cell has the
corrected poly and contacts, and a test layout of that cell alone, and of
rows placed as the flow places them, read the errors with the flow's copy
and none with the kit's. The flow's own KLayout deck checks metal only, and
the kit's KLayout deck with its front-end rules passes the flow's geometry,
because it accepts a short stretch of one side over the gate stripe, so
neither saw them.

Fix: flow/config.mk merges the kit's cell GDS in place of the flow's copy,
and writes every pin on its drawn metal as well, because the pin shapes of
the flow's layer map alone left the met3 of one port 0.7 µm short of the die
edge (three m3.6 errors in the kit's KLayout deck). The routed design, its
timing and its power are unchanged, and Magic's full rules read no error on
the final GDS.

1.5 Clock gate instance named after a keyword
---------------------------------------------

The first clock gate instanced the kit cell as ``cell``, which is a
reserved word of SystemVerilog. The behavioural branch, which simulation and
lint read, never saw it, but with SYNTHESIS defined slang ("expected a
declaration name"), Icarus and Verilator all rejected the file, so the flow
could not synthesise the controller.

Fix: the instance is named gate_cell, and the synthesis check of
``make test`` reads the RTL with SYNTHESIS defined and the kit's Liberty
as a black-box library, so that it compiles the branch that the flow takes.

1.6 Output delays against the falling edge dropped
--------------------------------------------------

flow/constraint.sdc set the outputs' minimum delay with a command that had
no ``-add_delay``, after the maximum delays against both clock edges. That
command replaced the maximum delay against the falling edge, so outputs
launched on a rising edge were held to about 228 ns in place of the 20 ns
budget, and the slack was reported against the wrong edge.

Fix: only the first output delay goes without ``-add_delay``. The setup
slack now reads 15.1 ns at the slow corner against 15.8 ns before.

2 Comparator
============

2.1 Latch inputs above the supply
---------------------------------

With the estimated wire loads taken off the comparator for its layout, the
converter bench (``signoff sim signoff/jabsar.toml converter --corner
ss_cold``) read 2.02 V on the Cos2 top plates (the latch inputs) at
ss_cold, 0.4 V above the 1.62 V supply and above the 1.98 V top of the supply
range. A large comparator input saturates PA2, whose high output then rises
from its stored level of about 0.44 V to vdd. Cos2 carries that step onto the
latch input, which S2 left at vcm (0.8 V), and the StrongARM latch adds about
0.19 V of kickback when its internal nodes precharge at the falling strobe.

Fix: each preamplifier has a pair of anti-parallel nfet_01v8_lvt diodes (W = 1
µm, L = 0.5 µm) across its outputs, which hold a saturated stage's outputs
within about 0.8 V of each other and are off at the balanced operating point.
The peak fell to 1.59 V at ss_cold, gains and net conductances did not move,
and the shorter overdrive shortened the recovery at ss_cold from 101 ns to
78 ns. The row latch_input_peak holds the peak at or below 1.98 V at every
corner.

2.2 Load ratio lost to model bins
---------------------------------

The first drawn core put the diode loads in fingers of 2 µm and the
cross-coupled loads in fingers of 1.4 µm, which gave the schematic's widths
(8 µm and 5.6 µm) and passed LVS, since LVS merges parallel fingers. The
extracted first stage read 22.9 dB at tt in ``signoff run
signoff/comparator.toml`` against 19.4 dB on the schematic. The
kit's pfet_01v8 model is binned on finger width, so the two loads had
different transconductance per micron and r was no longer 0.7.

Fix: both loads are drawn in fingers of 1 µm, eight for each diode and six for
each cross-coupled device, so r = 0.75 is a count of equal fingers. Every
schematic lists its fingers one instance each, as drawn, so the schematic
simulates the same bins and mismatch draws as the extracted core.

3 Benches
=========

3.1 Offset bench step size
--------------------------

With the per-finger comparator the offset bench took about 45 s a sample,
and a maximum step of 0.5 ns was tried to shorten it. On the nominal
extracted core it read the same offset, but on mismatch sample 30 at ff_hot
(the schematic deck of ``signoff sim ... offset --samples 30 --schematic``,
rerun in ngspice with each step) it read 1.35 mV, where 0.05 ns and 0.1 ns
with reltol = 1e-4 both read 0.38 mV and 0.2 ns read 0.54 mV, so the figure
had not converged at the longer steps.

Fix: the bench keeps its 0.1 ns step (0.34 mV on that sample, within
0.04 mV of the converged value). It saves time instead by ending each run
50 ns after the strobe, by eight bisection steps (31 µV) in place of ten,
and by dropping the two bracket runs, because the repeat of both ends
already fails an offset outside the bracket. A sample takes about 21 s.

3.2 Offset search too slow for CI
---------------------------------

With both DAC variants in CI the offset bench and its users (offset_shift,
the model and the agreement bench) took about 150 of the 326 CPU minutes
of a whole CI run on commit 6ef07dc, at ten 320 ns transients a sample. A
linear estimate from the latch inputs was tried first, to place the
bisection. On two mismatch samples at tt the latch inputs crossed zero at
0.02 and 0.04 mV, while the decisions changed between 0 and 0.3 mV on one
and above 0.34 mV on the other, where the latch inputs already stood 15 mV
apart. The latch's own offset dominates what PA1 and PA2 leave, so the
estimate saved no decisions.

Fix: the bench keeps its 0.1 ns step and its 31.25 µV resolution, and
saves runs and time instead. The search decides at zero first and then
steps out to 0.25, 0.75, 1.75, 3.75 and 7.75 mV until two runs decide
apart, and bisects between them on the same 31.25 µV grid, so an offset
within 0.25 mV takes five runs and one within 0.75 mV seven (5.4 on
average over the 30 samples of the binary variant at tt). The figure is
read from the two runs that end the search rather than from two
repeats. The input steps 13 ns
after the top-plate reset opens and the strobe follows 80 ns later, in
place of 200 ns, and each run lasts 150 ns. On 30
samples of the binary variant at three corners and 10 of the split
variant at ff_hot (``signoff sim ... offset --samples 10``, old bench and
new), 38 read the same bin and the same vos_mv within 0.2 µV. Two read
the neighbouring bin, and a sweep of the input in 2 µV steps around their
thresholds found each threshold within 4 µV of a bin edge and moved by
4 µV or less, away from zero in both. PA2 is then a little short of its
final level at the strobe, which reads an offset up to about 1.5 % large,
22 µV at the ±1.5 mV limit and below the resolution. A sample takes about
8 s in place of 22 s. The steps were 0.5, 1.5, 3.5 and 7.5 mV at first, and
the present ones read the same figure on all 60 samples of the binary
variant at tt and the split variant at ff_hot with 10 % fewer runs.

3.3 Noise bench lost its operating point at -40 °C
--------------------------------------------------

The comparator's noise is taken from ``.noise`` with S1 and S2 open, as they
are while the preamplifiers amplify. The first noise bench drove both switch
gates to ground. At ss_cold the PA2 and latch inputs then had no DC path but
junction leakage, and the operating point put both at 0.4 mV instead of
0.8 V, so the noise and gain were those of a stage with its inputs at ground.
Subthreshold conduction of the open lvt switches is too weak at -40 °C to
hold them at vcm.

Fix: the bench (model/blocks/comparator_noise.sp) raises both switch gates
in 50 mV steps above vcm and takes the lowest level that holds both inputs
within 10 mV of vcm while the gain at 20 kHz stays within 2 % of that at
100 kHz, so the switches' high-pass corner lies below the integrated band,
which starts at 100 kHz. The levels found were 0.2 V above vcm at tt,
0.45 V at ss_cold and 0.05 V at ff_hot. A corner where no level serves
fails the bench.

3.4 Idle power read the decoupling recharge
-------------------------------------------

The first single-shot bench read idle power from the bench sources, as the
converter bench reads its conversion power. In the idle window after the
second conversion the vref source still recharged its 100 nF decoupling
through 10 Ω, a 1 µs time constant, so the window read 0.69 µW at vref
where the block itself drew less than 0.001 µW.

Fix: 0 V sources between the decoupled pins and the block read the pins'
own currents, and idle power is their power at the pin voltages, vdd and
the current into ibias included, over the last 2.5 µs of the run, at least
2 µs after valid.

3.5 Clock edges read at the solver's time points
-----------------------------------------------

The converter benches drove the controller's clock from a pulse source
through an adc_bridge, which reads a crossing at the first solver time
point after it. Raising the converter's longest step from 10 ns to 40 ns to
shorten CI put the fifth strobe of a conversion 3.3 ns late (2921.369 ns in
place of 2918.069 ns, binary at tt, vd = 0.165234), and at 10 ns the same
strobe was already 0.3 ns late while the other nine fell on their periods
within 2 ps.

Fix: the free-running benches clock the controller from an event-driven
gate (benches/free_running.inc) whose edges keep exact half periods at any
step, and take a 40 ns longest step. All ten strobes then fall a whole
period apart at either step, and the residues before each decision moved
by 6 µV at most from the old bench (binary at tt, vd = 0.165234, and a
split mismatch sample at ss_cold, vd = -0.001171875), against 0.99 mV from
the nearest threshold. ``signoff sim`` of the converter bench, binary at tt
(58 runs) and split at ss_cold (38 runs), read every code as before; the
power, averaged from the source currents at the solver's time points,
moved by up to 0.46 µW (1.2 %).

The single-shot benches take the same clock. Their idle windows then ran
without the pulse edges that had restarted the integration twice a period,
and trapezoidal integration rang on stiff nodes: the idle power at tt
(vd = -0.165234) read 0.034 and 0.061 µW at longest steps of 10 and 40 ns,
where the pulse clock had read 0.0228 µW at both. With ngspice's xmu = 0.45,
which damps the trapezoidal rule slightly (benches/single_shot.inc), it
reads 0.0229 µW, and Gear integration reads 0.0228 µW. The run takes a
fifth fewer Newton iterations than with the pulse clock.

4 Split DAC
===========

4.1 Floating bottom plates dragged va below vss
-----------------------------------------------

The first split DAC cell used minimum switches on every bit, an nfet of
0.42/0.15 and an lvt pfet of 0.42/0.35. When a sub-array bit fell and the
next rose at the same clock edge, the nfet pulled its plate down within a
nanosecond while the rising plate still floated in the break-before-make
gap. A floating plate no longer holds va, so the falling bit moved va by
up to twice its weight and dragged the floating plate with it. The
converter bench at tt (``signoff sim signoff/jabsar_split.toml converter
--corner tt --at vd=0.165234``) read the rising plate at -0.64 V and va_n at
-0.075 V for a few nanoseconds after the bit-4 decision, where the review
had asked that va stay inside the rails so that the off va reset keeps its
charge.

Fix: every switch of the split DAC cell is an nfet of 0.42/1 and an lvt
pfet of 1/0.35, so a falling plate moves no faster than a rising one. In
the CI run of commit 6ef07dc va stayed between -0.061 V and 1.253 V from
release to the end of every conversion at every corner. The rows va_low and
va_high hold it within 0.15 V beyond the 0 V to 1.2 V range.

4.2 Main-array weights moved by top-plate wiring
------------------------------------------------

The first drawn split array was held only to its sub-array weights, and
passed. The converter on it (``signoff sim signoff/jabsar_split.toml
converter --corner tt``) then converted two held inputs at code centres one
code low (159 for 160 and 440 for 441), and the model bench read 9.34 bits
at tt with no systematic loss expected. The top plates at each strobe showed
a constant residue error of -0.92 mV, about half an LSB at the comparator.
The cause was wiring capacitance between top and the main bottom-plate
lines, about 1 fF a unit against 14 fF, that was not the same per unit for
every bit. The top exit crossed the six main bit buses once each, which
charged the single units of bit 5 and the terminating unit as much as a
whole column of bit 9, and the top link ran beside the top row only. On the
extracted array bit 9 weighed 511.30 LSB and bit 5 32.08 LSB, where one LSB
is the main array's weight over 1024.

Fix: every main column carries its top strap over the full height of the
array, top risers sit in every gap between facing top plates and join below
the array where no bottom line passes, the exit leaves beyond the ends of
the buses, and vss shields separate the bridge from the main array. The
coupling is now 1.054 to 1.073 fF on every unit, bit 9 weighs 511.99 LSB and
the worst main weight error is 0.03 LSB at every corner. The bench of the
array (benches/split_array.sp) prints the main weight error as well, and
the row main_weight_error holds it to a quarter LSB. The bridge was resized
afterwards for the new wiring.

5 Single-shot mode
==================

5.1 Idle leakage of the logic pfets
-----------------------------------

The first single-shot runs read an analog idle power of 0.066 µW at tt but
11.9 µW at ff_hot on the split variant (single.idle_power_uw, vd = -0.165234,
against 1 µW). An operating point of the idle state with every device
current saved put 3.8 µA in jabsar_timing, 2.1 µA in the two DAC cells and
0.4 µA in the comparator core, all through pfet_01v8 devices of L = 0.15 µm
that were off. Such a pfet leaks 57 nA/µm at ff, 1.98 V and 85 °C, and
the timing cell's 48 µm driver of trk alone passed 2 µA. An
nfet_01v8 of the same length leaks 0.05 nA/µm. A pfet_01v8_hvt of
L = 0.15 µm leaks 0.09 nA/µm and drives 64 % of the standard pfet's current
at ss_cold, a pfet_01v8 of L = 0.2 µm 0.13 nA/µm and 63 %.

Fix: every logic pfet of jabsar_timing, jabsar_dac and jabsar_split_dac is
a pfet_01v8_hvt at 1.5 times its former width, so that it drives as before.
The idle power at ff_hot reads 0.615 µW (binary, vd = 1.151953) and
0.614 µW (split, vd = -0.165234) at the same inputs. The same operating
point then put 0.30 µA into vdd, nearly all of it through five standard
pfets of the comparator core's latch and buffer (0.05 to 0.1 µA each),
which are drawn and were left as they are, against 6 nA in the timing and
DAC cells together.

6 Drawn split cells
===================

6.1 Release chain twice as slow when drawn
------------------------------------------

On the extracted jabsar_split_timing each delay cell of the release chain
takes about 17 ns at ss_cold, against 9 ns on the schematic, and the
release steps read 8.98, 15.44 and 6.42 ns at tt, ss_cold and ff_hot
against 4.73, 7.71 and 3.38 ns (signoff/split_timing.toml). Each cell's
slow node is charged by a 0.42/8 pfet, and its wiring, with its coupling to
the cell's input and output tracks, is about as large as the inverter gate
that it drives. Moving the cells' gate vias and keeping the slow node's
track two tracks away from the chain's d nets took 8 % off.

The chain was kept as in jabsar_timing. The rows only bound the steps from
below, and the bottom-plate enable still rises at 523 ns at ss_cold, 86 ns
after sample falls and some 300 ns before the first strobe. The timing
bench's window for the release ends at 530 ns, so a slower chain there
would read as unmeasured rather than pass. A shorter slow pfet (L = 4 µm
in place of 8 µm) would shorten the drawn chain, and was not tried.

6.2 Power-down latch at the operating point
-------------------------------------------

The first run of the timing bench on the extracted jabsar_split_timing
read -1000 ns for release_step and closing_order at every corner. At the
operating point both inputs of the hold latch are low (sample low, bias_en
high), so the latch has two stable states. The schematic settled with hold
cleared and the extracted cell with hold set, which held S1 closed from the
start, so the closing edge that the bench times never came.

Fix: the split timing bench starts from the cleared state (.ic on hold), as
the first free-running sample leaves it, and hold and holdb are labelled in
the drawn cell. The converter benches need no such start, because their
first sample clears the latch whichever state it takes.

6.3 Gate probes built from loop variables
-----------------------------------------

The DAC bench read no figure on the extracted DAC. It measured each
slice's switch gates through names built in a loop
(v(xdac.x{$side}{$k}.gp)), and signoff renames a probe of an inner net of
a drawn cell only where the name is written out in full. The extracted
netlist calls the net xp9_gp, so ngspice found no such vector.

Fix: the bench names each of the 40 gates once, in a let line written out
in full, and the loop reads those vectors.

6.4 A schematic fault that no longer reaches the netlist
--------------------------------------------------------

The planted fault of reset_ron narrowed the top-plate reset nfet in the
schematic of jabsar_split_dac. Once the cell is drawn, every bench of the
variant simulates its extracted layout, so the schematic's width no longer
reaches any run and the fault would pass. It is replaced by a slip in the
drawing (the reset gates' control lines swapped where they drop from the
trunks), which the extracted DAC carries.
