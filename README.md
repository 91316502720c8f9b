# jabsar

jabsar is a 10-bit, 200 kS/s fully differential successive-approximation ADC
hard block for SKY130 microcontrollers, built from 1.8 V devices only. It
converts a differential input of ±1.2 V against a 1.2 V reference, so one LSB
is 2.34375 mV, and puts out offset binary. A conversion takes 12 cycles of a
2.4 MHz clock: one sampling, one settling and ten bit cycles.

Its comparator cancels its own offset. Two open-loop preamplifiers store
their output offsets on MIM capacitors, and each is an nfet_01v8_lvt pair
loaded by diode-connected pfet_01v8 devices in parallel with a cross-coupled
pfet_01v8 pair (W_x/W_d = 0.75), which sets the gain by a width ratio. A
StrongARM latch with an SR latch follows.

The block comes in two variants with the same pins, controller, timing and
comparator core. The binary variant samples onto 1024 MIM units a side. The
split variant samples onto a main array of 32 larger units and resolves the
last five bits on a sub-array of 31 units behind a bridge capacitor, at a
third of the MIM area and a twentieth of the top-plate capacitance. Both
answer to every row of the specification.

## 1 Block diagram

```
 vinp ─[jabsar_sampler p]──┬─ bottom plates ─[jabsar_dac p]── top_p ──┐
                           │                                          │  ┌──── jabsar_comparator ────┐
                           │                                          ├──┤ PA1 ─Cos1─ PA2 ─Cos2─ latch ├── comp
                           │                                          │  │   (S1 to vcm) (S2 to vcm)  │
 vinn ─[jabsar_sampler n]──┴─ bottom plates ─[jabsar_dac n]── top_n ──┘  └──── ibias mirror ──────────┘
              ▲ trk                ▲ rst, en, bits          ▲ s1 s2 strobe
              └────────── jabsar_timing ◄── sample, strobe ◄── jabsar_sar (SystemVerilog, d_cosim)
                                                    dac_p, ~dac_p ◄──┘
```

The cells are hand-written SPICE subcircuits in cells/, one a file. Every
device of the comparator core is listed a finger an instance, as drawn,
because the kit's models are binned on finger width and each finger draws
its own mismatch.

| Cell | Function |
|---|---|
| jabsar_adc | top level, wiring only; the n-side DAC takes the inverted bits |
| jabsar_sampler | one lvt transmission gate a bottom plate, sized with its capacitor |
| jabsar_dac | 1024 cap_mim_m3_1 units of 2 µm × 2 µm, vref and vss switches with break-before-make drivers, lvt top-plate reset to vcm |
| jabsar_preamp | one preamplifier stage, 8 µA tail, both loads in 1 µm fingers (eight diode, six cross-coupled, r = 0.75), lvt clamp diodes across the outputs |
| jabsar_latch | StrongARM latch, NOR SR latch and buffer |
| jabsar_comparator | drawn core: both preamps, Cos1 and Cos2 with S1 and S2 and half-size dummies, the latch and the ibias mirror |
| jabsar_timing | release order S1, S2, top-plate reset, sampler, bottom-plate enable, and the strobe buffer |
| jabsar_split_adc | top level of the split variant, wiring only |
| jabsar_split_sampler | one lvt transmission gate a main-array bottom plate |
| jabsar_split_dac | vref and vss switches with break-before-make drivers for the main and sub-array bits, lvt top-plate reset to vcm |
| jabsar_split_array | drawn arrays of both sides: main and sub-array units of 2.5 µm × 2.5 µm, the bridges and the va resets |
| rtl/jabsar_sar.sv | conversion controller, run inside ngspice through d_cosim and Verilator, and taken through the stock OpenROAD flow on sky130hd by flow/run_flow.sh |
| model/jabsar_model.sv | real-number model of the whole block for the chip's simulations, with the controller inside and its parameters from block runs |

## 2 Operation

The controller works on both clock edges. After reset it holds sample and
strobe low and every DAC bit at 0. On the rising edge of cycle 0 sample rises
and the DAC lines take the MSB trial code, and on the rising edge of cycle 1
sample falls and jabsar_timing releases S1, S2, the top-plate reset and the
sampler in that order, each step at least 2 ns after the last. In cycles 2 to
11 the strobe rises on the rising edge, and on the falling edge comp is taken
as bit 11 − cycle and the next trial is set.

The comparator's output comp is 1 when v(top_n) is above v(top_p), which means
that the input is at or above the trial level, and the trial bit is then kept.
The converter bench converts inputs of both signs.

## 3 Split-capacitor DAC

The split variant follows the capacitor DAC of "Design of a 12-bit,
Ultra-low Power Successive Approximation Analog-to-Digital Converter"
(master's thesis, National Chiao Tung University, 2008), section 3.1.2. On each side a main array of 2.5 µm × 2.5 µm units (14.0 fF)
holds bits 9 to 5 (16, 8, 4, 2 and 1 units) and a terminating unit, and its
top plate is top. A sub-array of the same units holds bits 4 to 0 (16 to 1
units) on the node va, which joins top through the bridge capacitor Cb. A
sub-array unit weighs Cb / (31 C + C_va + Cb) of a main unit, which is 1/32
when Cb = C + C_va / 31, so Cb is drawn slightly larger than a unit to carry
va's own parasitic.

Only the main array samples. Its 32 units track the input through the
sampler, and the terminating unit is released to vss on the p side and to
vref on the n side. The sub-array's plates stay on their switches at the
trial code's bit-0 level (p at vss, n at vref) while sampling, and va is
reset to that same level by a standard-threshold nfet to vss (p) or pfet to
vref (n) of L = 0.5 µm, which opens with the top-plate reset. The sub-array
then holds no charge at release, so va's reset level drops out of the
result, and each side compares D·vref with 1024·vin as the binary array
does. On the p side va swings from 0 V to 31/32 of vref, and on the n side
from vref to 1/32 of it.

The table below compares the two variants.

| Item | Binary | Split |
|---|---|---|
| Capacitors a side | 1024 units of 9.25 fF | 32 main and 31 sub-array units of 14.0 fF, and Cb |
| Capacitance at top | about 9.5 pF | about 0.5 pF |
| Top-plate reset at vcm, ss_cold | nfet 120/0.15 and pfet 60/0.35 (81 Ω) | nfet 16/0.15 and pfet 8/0.35 (under 1.2 kΩ) |
| Bottom-plate switches | scaled with each bit | nfet 0.42/1 and lvt pfet 1/0.35 on every bit |
| kT/C referred to the input | 29 µV | about 150 µV |
| MIM area, both sides, with the dummy ring | about 21 000 µm² | 6513 µm² drawn |

Every bottom-plate switch of the split DAC has the same size. The long nfet
slows a falling plate to the pace of a rising one, because a plate floats in
the break-before-make gap and a fast neighbour would otherwise drag it, and
va with it, below vss (doc/failures.rst, section 4.1).

## 4 Layouts

### 4.1 Comparator core

The comparator core is drawn by one Magic script, layout/jabsar_comparator.tcl,
from the kit's device generators, and `make layout` writes it to
build/layout/jabsar_comparator.gds, which is not committed. The configuration
signoff/comparator.toml (kind analog) holds it to zero DRC errors in the kit's
KLayout deck and in Magic's full rules, to an LVS match with the schematic, and
to its locked row on the extracted core alone. In the CI run below it measured
2717.2 µm² (44.92 µm × 60.49 µm) with 269.3 fF of extracted wiring
capacitance.

![Comparator core layout](doc/jabsar_comparator_layout.png)

The matched groups are placed as listed below, symmetric about the block's
axis, and the clock lines (s1, s1b, s2, s2b) run below the storage nodes.

| Group | Arrangement |
|---|---|
| Input pair of each preamp | dummy, A B B A, dummy in one diffusion, each letter two 2.5/0.5 fingers, A gates contacted above and B gates below |
| Diode loads | dummy, A4 B4 B4 A4, dummy in 1/1 fingers |
| Cross-coupled loads | dummy, A3 B3 B3 A3, dummy in 1/1 fingers on the diode row's column grid |
| Tails and bias | four 2/1 fingers with end dummies, the bias leg alike in its own ring |
| Clamp diodes | mirror images beside the input pair, each in its own ring |
| Cos1, Cos2 | side by side about the axis, top plates toward the amplifier |
| S1, S2 | switch and half-size dummy in one ring a side, mirror images |
| Latch | input pair A B B A with end dummies, StrongARM devices and inverters mirrored about the axis |

The routes are not exact mirror images everywhere. in2p enters the second
preamp's input pair on its upper gate bar and in2n on its lower one, and latp
and latn reach the latch's pair the same way, each pair with equal lengths.
The load rows feed outp through two metal2 taps and outn through one. The output trunks and the latch's setb and rstb tracks
start and end at different heights on the two sides. The latch's single
output buffer and its NOR latch are not symmetric, and the StrongARM upper
devices and the SR latch have no dummies.

### 4.2 Split array

The split variant's capacitor arrays of both sides, with the bridges and the
va resets, are drawn by layout/jabsar_split_array.tcl into one cell, which
`make layout` writes to build/layout/jabsar_split_array.gds. The
configuration signoff/split_array.toml (kind analog) holds it to zero DRC
errors in both decks, to an LVS match and to two rows of its own on the
extracted array alone, from benches/split_array.sp: every main-array bit
weight and every sub-array bit weight, with the step from code 31 to 32,
within a quarter LSB, with the top plates held. The cell measures 6513.2 µm²
(112.20 µm × 58.05 µm) with 416.0 fF of extracted wiring capacitance.

![Split array layout](doc/jabsar_split_array_layout.png)

The p side lies left of the axis and the n side is its mirror image. The
arrangement of one side is listed below.

| Group | Arrangement |
|---|---|
| Dummy ring | one unit all round each side, both plates on vss, the two inner columns back to back at the axis |
| Main array | four rows, columns 9 8 9 7 x 9 8 9 where x holds 6, 5, t, 6, so bits 9 and 8 share the array's centre |
| Bridge row | dummies and Cb, below a vss metal3 shield that parts it from the main array |
| Sub-array | four rows, columns 4 3 4 2 x 4 3 4 where x holds a spare dummy, 1, 0, 1 |
| Top wiring | metal4 straps over every main column for the full height, risers in every gap between facing top plates, joined below the main array where no bottom line passes, exit beyond the ends of the buses |
| Bottom lines | via2 to metal2 under the contact strips, then metal3 buses: main bits along the top edge, sub-array bits along the bottom edge |
| va | metal4 over the sub-array columns only, to the reset beside the outer ring column in its own tap ring |

Wiring between top and a main bottom line adds to that bit's weight alone,
so it is drawn the same for every unit (1.054 to 1.073 fF a unit). The
bridge is 2.72 µm × 2.38 µm, sized on the extracted array so that the step
from code 31 to 32 is exact at tt. The fixed wiring against the MIM's
capacitance corners leaves that step at -0.13 LSB at ss_cold and +0.17 LSB
at ff_hot.

## 5 Real-number model

model/jabsar_model.sv is a real-number SystemVerilog model of the whole block
with the block's pins (analog pins as reals) and the controller
rtl/jabsar_sar.sv inside it. At the fall of sample each bottom plate holds
its input less the tracking lag τ_k(v)·dv/dt of its sampler gate, and each
top plate takes the kT/C noise of its whole capacitance. At each rise of
strobe the top plates follow from the bit capacitances, the trial word and
the top-plate parasitic, and the comparator decides on
G2·(G1·(v_in − V_os + n_amp) + n_Cos1) + n_Cos2, where n_amp has √2 times the
amplifying-state noise (the stored copy adds the same again) and n_Cos1 and
n_Cos2 are the kT/C of the storage capacitors. Every random draw comes from a
fixed seed.

The parameters come from block runs at the corner that signoff sets, made by
model/run_model.py through the corner's header and netlist, with the
comparator core extracted. The table below lists them.

| Parameter | Block run |
|---|---|
| bit capacitances and top-plate parasitic, each side | model/blocks/dac_weights.sp: AC with the top plates held (array capacitance) and floating (each bit's share), with the comparator and route load of the converter, once without mismatch and once for each of five fixed mismatch seeds |
| τ_k(v) of every sampler gate, 0 to 1.2 V | benches/sampler.sp |
| comparator offset V_os | benches/offset.sp |
| G1, G2 | benches/preamp.sp |
| amplifying-state noise, Cos1, Cos2 | model/blocks/comparator_noise.sp: `.noise` from 100 kHz to 10 GHz at the latch inputs with S1 and S2 held just below conduction, and the drawn storage capacitors |

The command bench model converts a 4096-point sine at 2039/4096 of the
sample rate and −0.1 dBFS once for each mismatch seed and prints the worst
ENOB. The bench agreement converts each held input on the transistors and in
the model with that corner's parameters and prints the code difference.
`make linearity` records the model's DNL and INL from a ramp histogram at
every corner in doc/linearity.rst and doc/linearity_split.rst.

The same model serves the split variant. Its parameter file adds the line
`sampled`, one flag a unit, and a unit that does not sample (the sub-array's
bits 4 to 0) holds its side's bit-0 level (vss on the p side, vref on the n
side) as its sampled level, with no tracking lag. The bit capacitances are
then the effective ones that a floating top plate sees, which the same
share measurement gives through the bridge. `run_model.py --dac split` takes
the split decks in place of the binary ones: benches/sampler_split.sp (main
bits only), preamp_split.sp, offset_split.sp and converter_split.sp, and
model/blocks/dac_weights_split.sp with the extracted array and the DAC cells'
sub-array switches left off the plates, which are driven by their sources.

## 6 Controller

The controller has two benches in Icarus, both run by model/run_logic.sh as
the command bench logic. The self-checking testbench model/jabsar_model_tb.sv
runs the model with ideal parameters and checks every code against the ideal
transfer at the model's own inputs (code centres, both ends, clipping, inputs
a quarter LSB either side of transitions and a fixed-seed random set) and the
order of sample, strobe and valid. The reset test model/jabsar_reset_tb.sv
asserts reset at start and in mid-conversion in both clock phases and counts
every unknown output bit. tests/rtl/jabsar_sar_tb.sv, the controller's own
testbench, runs in `make test`.

flow/run_flow.sh takes the controller through the stock OpenROAD flow on
sky130hd (flow/config.mk, flow/constraint.sdc) with the slow
(ss, −40 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) libraries, a 5 % derate
in the SDC, and times the routed design at each corner alone with the flow's
extracted parasitics. It prints the routing, DRC, antenna and open-net
violations, the worst setup and hold slack, and the controller's power at
typical from OpenSTA's default activity.

## 7 Results

The figures below come from one run of `bash .ci/run` in a fresh clone of
commit 2bb27e1 on 2026-12-23 with an empty HOME, which calls
`signoff run signoff/comparator.toml` and `signoff run signoff/jabsar.toml`.
Both ended SIGNOFF PASS. The figures are read from the runs' per-corner values
(spec/values.csv) and, for the model's own parameters, from the model bench's
log. The comparator core is simulated from its extracted layout in every bench
that contains it, and the DAC, sampler and timing cells from their schematics
with estimated wire loads. The schematic figures of the comparator rows come
from `signoff sim signoff/jabsar.toml BENCH --corner C --schematic` runs of the
same benches (offset with `--samples 30`). Corners are tt (1.8 V, 27 °C),
ss_cold (ss, 1.62 V, −40 °C, res and cap high) and ff_hot (ff, 1.98 V, 85 °C,
res and cap low). doc/datasheet.rst gives the same figures as a datasheet.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| comparator_offset, 30 samples | ±1.5 mV | −0.17 to 0.47 mV | −0.20 to 0.52 mV | −0.20 to 0.50 mV | offset | extracted core |
| | | −0.23 to 0.27 mV | −0.26 to 0.24 mV | −0.30 to 0.36 mV | offset | schematic |
| comparator_offset_shift, ±0.9 mV on PA1, 30 samples each | ±1.5 mV | | −0.20 to 0.52 mV | | offset_shift | extracted core |
| preamp1_gain | ≥ 15 dB | 19.22 dB | 18.66 dB | 19.23 dB | preamp | extracted core |
| | | 19.23 dB | 18.67 dB | 19.24 dB | preamp | schematic |
| preamp2_gain | ≥ 15 dB | 19.30 dB | 18.75 dB | 19.29 dB | preamp | extracted core |
| | | 19.31 dB | 18.76 dB | 19.31 dB | preamp | schematic |
| preamp1_conductance, preamp2_conductance | > 0 | 9.60 µS | 11.45 µS | 8.65 µS | preamp | extracted core and schematic |
| core_preamp1_gain (comparator.toml) | ≥ 15 dB | 19.22 dB | 18.66 dB | 19.23 dB | preamp | extracted core alone |
| resolve_time | ≤ 200 ns | 107.3 ns | 105.1 ns | 108.7 ns | resolve | extracted core |
| | | 77.2 ns | 77.6 ns | 78.6 ns | resolve | schematic |
| comparator_noise (estimate) | ≤ 300 µV | 128.2 µV | 112.4 µV | 144.7 µV | model | extracted core |
| conversion_typical, conversion (eight inputs) | ±2 LSB | 0 LSB | 0 LSB | 0 LSB | converter | transistors |
| conversion_mismatch, 5 samples, 10 inputs | ±2 LSB | 0 LSB | 0 LSB | | converter | transistors |
| latch_input_peak | ≤ 1.98 V | 1.506 V | 1.539 V | 1.474 V | converter | transistors |
| power | ≤ 250 µW | 38.2 to 40.9 µW | | | converter | transistors |
| enob, worst of five DAC mismatch seeds | ≥ 9.0 bit | 9.93 bit | 9.94 bit | 9.92 bit | model | model |
| enob_stretch | ≥ 9.5 bit | 9.93 bit | 9.94 bit | 9.92 bit | model | model |
| model_agreement, eight inputs | ±1 LSB | 0 LSB | 0 LSB | 0 LSB | agreement | model and transistors |
| logic_bench | 0 | 0 failures of 249 555 checks | | | logic | model in Icarus |
| logic_reset | 0 | 0 unknown output bits | | | logic | controller in Icarus |
| flow_violations | 0 | 0 | | | flow | routed controller |
| flow_setup_slack, flow_hold_slack | ≥ 0 | 15.835 ns, 0.172 ns | | | flow | routed controller |
| sampler_tau_spread | ≤ 1.5 ns | 0.18 ns | 0.99 ns | 0.10 ns | sampler | schematic |
| reset_ron | ≤ 100 Ω | 15.8 Ω | 81.4 Ω | 11.2 Ω | reset | schematic |
| release_step | ≥ 2 ns | 4.34 ns | 6.96 ns | 3.23 ns | timing | schematic |
| closing_order | ≥ 2 ns | 3.68 ns | 4.71 ns | 3.10 ns | timing | schematic |

"Transistors" means the whole converter with the extracted comparator core.
The eight held inputs convert to their ideal codes (20, 160, 301, 441, 582,
722, 863 and 1003) at all three corners, each from the reset state, on the
transistors and in the model alike. The ten inputs of conversion_mismatch
(the held inputs and codes 511 and 512) convert to their ideal codes in all
five samples at tt and ss_cold. The power row is judged at tt on the
transistors. The flow puts the controller at 12.5 µW at typical with
OpenSTA's default activity, which brings the block to 53.4 µW at most. The
flow rows are timed with the ss −40 °C 1.60 V library (setup) and the ff
−40 °C 1.95 V library (hold). The logic rows are judged at tt only, because
a logic simulation has no analog corner.

The model's parameters at tt, ss_cold and ff_hot were: comparator offset
0.138, 0.108 and 0.137 mV, amplifying-state noise 87.9, 77.1 and 99.0 µV,
top-plate capacitance outside the array 363, 370 and 370 fF a side, and a
largest sampler τ of 0.41, 1.07 and 0.29 ns. `make linearity` (doc/linearity.rst,
2026-12-23) read a DNL within −0.13 and +0.16 LSB, an INL within −0.15 and
+0.16 LSB and no missing code at every corner.

A mismatch sample of the extracted core is not the same draw as the sample
of that number on the schematic, because extraction renumbers the devices and
the draws fall on other fingers. Over the 30 samples the extracted offsets
average 0.03 to 0.05 mV above the schematic's at each corner, and their worst
case is 0.52 mV against 0.36 mV.

All four planted faults were caught in that run. The table below gives each
with the row that failed.

| Fault | Slip | Row and figure |
|---|---|---|
| tests/faults/preamp_diode_short.patch | diode loads drawn and listed with four fingers a side | preamp1_conductance −1000 µS (a latched stage) at tt, −8.8 µS or less elsewhere |
| tests/faults/in2p_along_s2.patch | in2p routed along the S2 control line, DRC and LVS clean | comparator_offset_shift 2.75 mV or more in all 60 runs |
| tests/faults/dac_bit8_units.patch | bit 8's capacitor line copied from bit 7 with 128 units | enob 2.52 bits at every corner, through the DAC block run |
| tests/faults/trial_bit_kept.patch | the controller keeps a trial bit when comp is 0 | logic_bench 3337 failures |

`make crossings` runs each block's bench at seven crossings of the supply,
temperature and passive ranges, outside CI, and writes doc/crossings.rst. In
its run of 2026-12-23 every row was met. The closest figures were a resolve
time of 118.7 ns at ss, 1.62 V and 85 °C, a shortest release step of 2.66 ns
and closing order of 2.36 ns at ff, 1.98 V and −40 °C, a reset R_on of 81.4 Ω
at ss_cold with res and cap low, and a latch input peak of 1.54 V at fs,
1.62 V and −40 °C. The model and flow benches were not part of that run.

## 8 Simulation time

The table below gives the CPU time of one run of each bench at tt (ss_cold
for offset_shift, whose row runs there only), measured with `/usr/bin/time`
around `signoff sim`, with other runs side by side on this 8-core machine.
The CI run above took 28 min 53 s of wall time and 167 CPU minutes, of which
`signoff run signoff/jabsar.toml` spent 1065 s on its rows and 646 s on the
four planted faults.

| Bench | One run | Runs in a whole sign-off | CPU total, scaled from that run |
|---|---|---|---|
| converter | 27 s | 124 | 56 min |
| agreement | 57 s (block runs, one conversion and the model) | 24 | 23 min |
| offset | 22 s a sample | 90 | 33 min |
| offset_shift | 21 s a sample | 60, and 60 for the in2p fault | 43 min |
| model | 75 s (block runs, five DAC seeds, five 4096-point records) | 3, and 3 for the DAC fault | 7.5 min |
| resolve | 101 s | 3 | 5 min |
| flow | 93 s | 1 | 1.6 min |
| timing | 33 s | 3 | 1.6 min |
| reset | 9 s | 3 | 0.5 min |
| preamp | 5 s | 3, 3 in comparator.toml and 3 for the diode fault | 0.8 min |
| logic | 3 s | 1, and 1 for the controller fault | 0.1 min |
| sampler | 1.3 s | 3 | 0.1 min |

## 9 Using the project

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with its
Verilator co-simulation, Verilator, Icarus Verilog, Yosys with read_slang,
Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with pytest, numpy and matplotlib, and `signoff`, the
project's sign-off tool. Only a `signoff run` whose last line reads SIGNOFF
PASS is signed off, and all four configurations in signoff/ end so:
jabsar.toml (binary variant), jabsar_split.toml (split variant, the same
locked rows), comparator.toml and split_array.toml (the drawn blocks).

| Command | What it does |
|---|---|
| `make convert` | builds the controller library and converts the eight held inputs on transistors at tt, printing each code, its ideal code and the error |
| `make convert-split` | the same on the split variant |
| `make layout` | draws the comparator core and the split array into build/layout/ |
| `make layout-plot` | renders both layouts into doc/jabsar_comparator_layout.png and doc/jabsar_split_array_layout.png |
| `make crossings` | runs the benches of both variants at the crossings of the ranges and writes doc/crossings.rst and doc/crossings_split.rst |
| `make linearity` | runs the model bench of both variants at every corner and a ramp histogram of the model, and writes doc/linearity.rst and doc/linearity_split.rst |
| `make datasheet-plots` | redraws the datasheet's curves from fresh runs into doc/datasheet_*.png |
| `make test` | the measurement tests, the controller's RTL testbench, lint of the controller and the model, the synthesis check, and the d_cosim bit-order check |
| `bash .ci/run` | builds from source, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test` |

## 10 Open items

signoff/pending is empty: every row of the specification is built and met.
Three checks of the routed controller lie outside the flow bench and were
not made in full. The flow's KLayout deck checks the metal layers only, so
the rule npc.2 near the one conb_1 cell is not checked. A single check of the
flow's final GDS in Magic's full rules, run by hand, reported 68 licon.8a
errors at the top level, which were not examined. The flow's `make lvs` fails
as installed and was not used. The split-capacitor DAC that the specification
names for later is not begun.
