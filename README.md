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

### 2.1 Single-shot mode

With single high the block converts once per start and powers its
comparator down in between. Free-running (single low) is the default and
behaves as above, with bias_en held high. The mode adds the pins below to
both variants, the controller and the model.

| Pin | Direction | Function |
|---|---|---|
| single | input, static | 0 free-running, 1 single-shot |
| start | input, synchronous to clk | a rising edge of clk with start high while idle starts a conversion |
| busy | output | high from the start edge to the edge at which valid rises |
| bias_en | controller output, block input | high while the comparator needs its bias: always when free-running, from the wake cycle to valid in single-shot mode |

While idle the controller holds sample, strobe and every p-side DAC bit low,
so the bottom plates rest at vss (p side) and vref (n side), and its clock is
stopped by a kit clock gate (sky130_fd_sc_hd__dlclkp_1), whose enable only
start or a falling single can raise. bias_en low makes jabsar_timing hold the
bias node at vss through an nfet outside the drawn core, and hold S1, S2 and
the top-plate resets closed and the samplers open. The chip's bias generator
stops its 2 µA into ibias with bias_en, which the benches model as a pfet
mirror switched by bias_en. The hold is a latch set by bias_en low and
cleared when the samplers close, so the switches stay closed through the
wake cycle as well.

A start spends one wake cycle with only the bias on. Cycles 0 to 11 then run
as in free-running mode, and at the next rising edge data and valid update,
busy and bias_en fall and the block is idle again. That edge does not look
at start, so a start held high converts back to back, 14 cycles apart.
valid stays high from the end of a conversion until the next start edge,
because the flop that drives it is stopped with the clock.

```
rising edge   n-1   n     n+1   n+2   ...   n+12  n+13  n+14  n+15  ...   n+27
state         idle  wake  cyc0  cyc1  ...   cyc11 idle  wake  cyc0  ...   idle
start         __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________
busy          ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
bias_en       ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
sample        ____________/‾‾‾‾‾\_____________________________/‾‾‾‾‾\___________
valid         ____________________________________/‾‾‾‾‾\_________________/‾‾‾‾‾
```

A single conversion takes 13 cycles from the start edge to valid (at most
184 kS/s), and back-to-back conversions 14 (171 kS/s).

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
| Top-plate reset at vcm, ss_cold | nfet 120/0.15 and pfet 60/0.35 (81 Ω) | nfet 16/0.15 and pfet 8/0.35 (624 Ω) |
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
| bit capacitances and top-plate parasitic, each side | model/blocks/dac_weights.sp: AC with the top plates held (array capacitance) and floating (each bit's share, read by reciprocity from the bottom-plate currents with a unit current into the top plate), with the comparator and route load of the converter, once without mismatch and once for each of five fixed mismatch seeds |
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
order of sample, strobe and valid. In single-shot mode a reference of the
controller's states (reset, idle, wake, cycles 0 to 11) is stepped at every
rising edge and every output is checked in every half cycle: codes of
single conversions, a start in every state (idle in either clock phase,
reset held and released, the wake cycle, each conversion cycle and the
valid edge), start held high with valid exactly 14 cycles apart, single
falling while idle and rising in mid-conversion, and a stopped internal
clock while idle. The reset test model/jabsar_reset_tb.sv asserts reset at
start and in mid-conversion in both clock phases and both modes, in idle and
in the wake cycle too, and counts every unknown output bit, busy and
bias_en included. tests/rtl/jabsar_sar_tb.sv, the controller's own
testbench, runs in `make test`.

flow/run_flow.sh takes the controller through the stock OpenROAD flow on
sky130hd (flow/config.mk, flow/constraint.sdc) with the slow
(ss, −40 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) libraries, a 5 % derate
in the SDC, and times the routed design at each corner alone with the flow's
extracted parasitics. It prints the routing, DRC, antenna and open-net
violations, the worst setup and hold slack, and the controller's power at
typical from OpenSTA's default activity with single and start held low. The
clock tree is built below the clock gate, and the report fails unless every
register clock pin lies below that one gate through buffers only. The gate's
enable is timed by the kit cell's own setup and hold arcs. For the idle
power, the final netlist is simulated in Icarus on the kit's functional cell
models into single-shot idle, 2000 idle cycles are dumped as a VCD, and
OpenSTA reports the power with that activity (flow/report_idle_power.tcl),
failing unless every pin is annotated. The clk net from the port to the gate
is added as C·V²·f/2, because OpenSTA leaves out a net driven from outside
the block. The flow bench then runs the block's single-shot deck at the
corner (benches/idle_power.py) and adds its analog idle power to the
controller's, which gives idle_power_uw.

## 7 Results

### 7.1 Binary variant

The figures below come from one run of `bash .ci/run` in a fresh clone of
commit 4dfbf48 on 2026-12-24 with an empty HOME, which runs `signoff run`
on signoff/comparator.toml, jabsar.toml, jabsar_split.toml and
split_array.toml side by side. All four ended SIGNOFF PASS. The figures are
read from the runs' per-corner values
(spec/values.csv) and, for the model's own parameters, from the model bench's
log. The comparator core is simulated from its extracted layout in every bench
that contains it, and the DAC, sampler and timing cells from their schematics
with estimated wire loads. The schematic figures of the comparator rows come
from `signoff sim signoff/jabsar.toml BENCH --corner C --schematic` runs of the
same benches (offset with `--samples 30`) on commit 2bb27e1, before the
benches' shared parts moved into include files, and were not repeated. Corners are tt (1.8 V, 27 °C),
ss_cold (ss, 1.62 V, −40 °C, res and cap high) and ff_hot (ff, 1.98 V, 85 °C,
res and cap low). doc/datasheet.rst gives the same figures as a datasheet.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| comparator_offset, 30 samples | ±1.5 mV | −0.17 to 0.50 mV | −0.20 to 0.52 mV | −0.20 to 0.50 mV | offset | extracted core |
| | | −0.23 to 0.27 mV | −0.26 to 0.24 mV | −0.30 to 0.36 mV | offset of 2bb27e1 | schematic |
| core_offset (comparator.toml), no mismatch drawn | ±0.5 mV | 0.138 mV | 0.108 mV | 0.137 mV | offset | extracted core alone |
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
| latch_input_peak | ≤ 1.98 V | 1.504 V | 1.540 V | 1.473 V | converter | transistors |
| back_to_back, codes 20 and 1003, each straight after the other | ±2 LSB | 0 LSB | 0 LSB | 0 LSB | back_to_back | transistors |
| power | ≤ 250 µW | 38.4 to 41.2 µW | | | converter | transistors |
| enob, worst of five DAC mismatch seeds | ≥ 9.0 bit | 9.94 bit | 9.94 bit | 9.93 bit | model | model |
| enob_stretch | ≥ 9.5 bit | 9.94 bit | 9.94 bit | 9.93 bit | model | model |
| model_agreement, eight inputs | ±1 LSB | 0 LSB | 0 LSB | 0 LSB | agreement | model and transistors |
| logic_bench | 0 | 0 failures of 748 236 checks | | | logic | model in Icarus |
| logic_reset | 0 | 0 unknown output bits | | | logic | controller in Icarus |
| flow_violations | 0 | 0 | | | flow | routed controller |
| flow_setup_slack, flow_hold_slack | ≥ 0 | 15.104 ns, 0.170 ns | | | flow | routed controller |
| sampler_tau_spread | ≤ 1.5 ns | 0.18 ns | 0.99 ns | 0.10 ns | sampler | schematic |
| reset_ron | ≤ 100 Ω | 15.8 Ω | 81.4 Ω | 11.2 Ω | reset | schematic |
| release_step | ≥ 2 ns | 4.94 ns | 7.94 ns | 3.73 ns | timing | schematic |
| closing_order | ≥ 2 ns | 3.91 ns | 5.12 ns | 3.34 ns | timing | schematic |
| single_first, after 20.4 µs of idle, eight inputs | ±2 LSB | 0 LSB | 0 LSB | 0 LSB | single | transistors |
| single_second, −vd straight after, eight inputs | ±2 LSB | 0 LSB | 0 LSB | 0 LSB | single | transistors |
| wake_bias, bias node at the end of the wake cycle | ±1 % | 6×10⁻⁶ % | −4×10⁻⁶ % | −6×10⁻⁵ % | single | transistors |
| analog_idle_power, eight inputs | ≤ 1 µW | | | 0.427 to 0.615 µW | single | transistors |
| idle_power, block and controller | ≤ 1 µW | 0.184 µW | | | flow | transistors and routed controller |

"Transistors" means the whole converter with the extracted comparator core.
The eight held inputs convert to their ideal codes (20, 160, 301, 441, 582,
722, 863 and 1003) at all three corners, each from the reset state, on the
transistors and in the model alike. The ten inputs of conversion_mismatch
(the held inputs and codes 511 and 512) convert to their ideal codes in all
five samples at tt and ss_cold. In every back_to_back run the first
conversion, from reset, and the second, of the opposite full scale, both
read their ideal codes. The power row is judged at tt on the
transistors. The flow puts the controller at 9.13 µW at typical with
OpenSTA's default activity, which brings the block to 50.3 µW at most. The
flow rows are timed with the ss −40 °C 1.60 V library (setup) and the ff
−40 °C 1.95 V library (hold). The logic rows are judged at tt only, because
a logic simulation has no analog corner.

In single-shot mode the eight held inputs convert to their ideal codes
after 20.4 µs of idle and again, at −vd, straight after, at every corner,
and the bias node ends the wake cycle within 6×10⁻⁵ % of its settled
value. Idle, the block draws 0.022 µW at tt (the pins' power over the last
2.5 µs of the single-shot run at vd = 0.165234 in the flow bench) and the
routed controller 0.162 µW (leakage 1.2 nW, the clock gate 62.2 nW and the
clock net up to it 98.3 nW, from a VCD of its final netlist idling), 0.184
µW in all. At ff_hot the block's idle power is 0.427 to 0.615 µW over the
eight inputs.

The model's parameters at tt, ss_cold and ff_hot were: comparator offset
0.138, 0.108 and 0.137 mV, amplifying-state noise 87.9, 77.1 and 99.0 µV,
top-plate capacitance outside the array 368, 375 and 373 fF a side, and a
largest sampler τ (any bit) of 0.47, 1.29 and 0.30 ns. `make linearity` (doc/linearity.rst,
2026-12-23) read a DNL within −0.13 and +0.16 LSB, an INL within −0.15 and
+0.16 LSB and no missing code at every corner.

A mismatch sample of the extracted core is not the same draw as the sample
of that number on the schematic, because extraction renumbers the devices and
the draws fall on other fingers. Over the 30 samples the extracted offsets
average 0.03 to 0.05 mV above the schematic's at each corner, and their worst
case is 0.52 mV against 0.36 mV.

### 7.2 Split variant

The split variant's figures come from the same CI run, `signoff run
signoff/jabsar_split.toml` and `signoff run signoff/split_array.toml`, both
SIGNOFF PASS. The array and the comparator core are simulated from their
extracted layouts, and the DAC cells, samplers and timing from their
schematics with estimated wire loads.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| comparator_offset, 30 samples | ±1.5 mV | −0.10 to 0.50 mV | −0.14 to 0.49 mV | −0.07 to 0.52 mV | offset | extracted core and array |
| comparator_offset_input, input-referred, the same samples | ±1.5 mV | −0.30 to 0.52 mV | −0.33 to 0.48 mV | −0.30 to 0.55 mV | offset | extracted core and array |
| comparator_offset_shift, ±0.9 mV on PA1, 30 samples each | ±1.5 mV | | −0.13 to 0.50 mV | | offset_shift | extracted core and array |
| preamp1_gain | ≥ 15 dB | 19.08 dB | 18.59 dB | 19.02 dB | preamp | extracted core and array |
| preamp2_gain | ≥ 15 dB | 19.00 dB | 18.56 dB | 18.90 dB | preamp | extracted core and array |
| preamp1_conductance, preamp2_conductance | > 0 | 9.60 µS | 11.45 µS | 8.65 µS | preamp | extracted core and array |
| resolve_time | ≤ 200 ns | 105.9 ns | 105.1 ns | 107.2 ns | resolve | extracted core and array |
| comparator_noise (estimate) | ≤ 300 µV | 128.3 µV | 112.5 µV | 144.9 µV | model | extracted core |
| conversion_typical, conversion (eight inputs) | ±2 LSB | 0 LSB | 0 LSB | 0 LSB | converter | transistors |
| conversion_boundary, 5 samples, codes 31, 32, 511, 512, 991, 992 | ±2 LSB | 0 LSB | 0 LSB | | converter | transistors |
| latch_input_peak | ≤ 1.98 V | 1.504 V | 1.539 V | 1.473 V | converter | transistors |
| back_to_back, codes 20 and 1003, each straight after the other | ±2 LSB | 0 LSB | 0 LSB | 0 LSB | back_to_back | transistors |
| va_low | ≥ −0.15 V | −0.059 V | −0.055 V | −0.061 V | converter | transistors |
| va_high | ≤ 1.35 V | 1.250 V | 1.248 V | 1.254 V | converter | transistors |
| power | ≤ 250 µW | 34.8 to 35.5 µW | | | converter | transistors |
| enob, worst of five DAC mismatch seeds | ≥ 9.0 bit | 9.85 bit | 9.85 bit | 9.80 bit | model | model |
| enob_stretch | ≥ 9.5 bit | 9.85 bit | 9.85 bit | 9.80 bit | model | model |
| model_agreement, eight inputs | ±1 LSB | 0 LSB | 0 LSB | 0 LSB | agreement | model and transistors |
| logic_bench, logic_reset, flow rows | as above | as above | | | logic, flow | the same controller |
| sampler_tau_spread | ≤ 1.5 ns | 0.15 ns | 0.83 ns | 0.09 ns | sampler | schematic and extracted array |
| reset_ron | ≤ 1.2 kΩ | 118.7 Ω | 623.5 Ω | 83.9 Ω | reset | schematic |
| release_step | ≥ 2 ns | 4.98 ns | 7.92 ns | 3.73 ns | timing | schematic and extracted array |
| closing_order | ≥ 2 ns | 3.87 ns | 5.06 ns | 3.32 ns | timing | schematic and extracted array |
| va_reset_leak, va at code 31 and 0.15 V beyond vss and vref | ≤ 0.5 nA | | | 0.215 nA | va_leak | extracted array |
| main_weight_error (split_array.toml) | ≤ 0.25 LSB | 0.028 LSB | 0.024 LSB | 0.034 LSB | split_array | extracted array alone |
| sub_weight_error (split_array.toml) | ≤ 0.25 LSB | 0.019 LSB | 0.128 LSB | 0.170 LSB | split_array | extracted array alone |
| single_first, after 20.4 µs of idle, eight inputs | ±2 LSB | 0 LSB | 0 LSB | 0 LSB | single | transistors |
| single_second, −vd straight after, eight inputs | ±2 LSB | 0 LSB | 0 LSB | 0 LSB | single | transistors |
| wake_bias, bias node at the end of the wake cycle | ±1 % | 6×10⁻⁶ % | −5×10⁻⁶ % | −6×10⁻⁵ % | single | transistors |
| analog_idle_power, eight inputs | ≤ 1 µW | | | 0.425 to 0.614 µW | single | transistors |
| idle_power, block and controller | ≤ 1 µW | 0.183 µW | | | flow | transistors and routed controller |

The eight held inputs convert to their ideal codes at all three corners, on
the transistors and in the model alike, and the six codes either side of
the first, middle and last sub-array carries convert to their ideal codes
in all five samples at tt and ss_cold. va stays within 0.07 V of the
0 V to 1.2 V range from release to the end of every conversion. The
controller's 9.13 µW brings the split variant to 44.7 µW at most.

The row comparator_offset judges the top-plate difference at the decision,
as the binary variant's does. comparator_offset_input judges the
bottom-plate step at the decision, which also counts the top resets'
injection and the attenuation of the top plates by the comparator's input,
and is the offset that a converted code sees. The va resets leak most with
va_p 0.15 V below vss, where the p reset turns round (0.215 nA at ff_hot),
against 0.006 nA or less at code 31 inside the rails. The array bench now
holds each va at its bit-0 level through 1 GΩ, as the model's DAC block run
does, which moved sub_weight_error at ff_hot from 0.172 to 0.170 LSB.

The model's parameters at tt, ss_cold and ff_hot were: comparator offset
0.141, 0.122 and 0.135 mV, amplifying-state noise 87.9, 77.1 and 99.0 µV,
top-plate capacitance outside the bit weights 93, 94 and 98 fF a side, and
a largest sampler τ of 0.41, 1.08 and 0.27 ns. `make linearity`
(doc/linearity_split.rst, 2026-12-23) read a DNL within −0.50 and +0.25 LSB,
an INL within −0.37 and +0.32 LSB and no missing code at every corner. The
largest DNL step sits at the MSB carry, where the main array's unit mismatch
(0.18 % a unit) acts most.

### 7.3 Planted faults

All seven planted faults were caught in that run. The table below gives each
with the row that failed.

| Fault | Configuration | Slip | Row and figure |
|---|---|---|---|
| tests/faults/preamp_diode_short.patch | jabsar_split.toml | diode loads drawn and listed with four fingers a side | preamp1_conductance −1000 µS (a latched stage) at tt, −8.8 µS or less elsewhere |
| tests/faults/in2p_along_s2.patch | comparator.toml | in2p routed along the S2 control line, DRC and LVS clean | core_offset 3.89 to 5.86 mV at the three corners |
| tests/faults/dac_bit8_units.patch | jabsar.toml | bit 8's capacitor line copied from bit 7 with 128 units | enob 2.52 bit at every corner, through the DAC block run |
| tests/faults/trial_bit_kept.patch | jabsar_split.toml | the controller keeps a trial bit when comp is 0 | logic_bench 3426 failures |
| tests/faults/bias_skips_wake.patch | jabsar_split.toml | bias_en loaded from the conversion term, so it rises at cycle 0 and the wake cycle runs without bias | logic_bench 160 failures |
| tests/faults/split_reset_narrow.patch | jabsar_split.toml | the split DAC's top-plate reset nfet drawn at a tenth of its width | reset_ron 5465 Ω at ss_cold |
| tests/faults/bridge_plain_unit.patch | split_array.toml | the bridge drawn and listed as a plain unit, leaving out va's parasitic | sub_weight_error 0.86 to 1.20 LSB at the three corners |

The in2p fault is a slip in the drawn core, so it is caught in the core's
own configuration by core_offset, the core's offset with no mismatch drawn,
in three short runs. It was caught before by comparator_offset_shift, which
took 60 mismatch runs. The comparator and controller faults are planted in
jabsar_split.toml, because both variants share the core and the
controller, and the faults of one configuration share its cores, so the DAC
fault, which runs the model bench at every corner, stands alone in
jabsar.toml and runs its corners side by side.

### 7.4 Crossings

`make crossings` runs each block's bench at seven crossings of the supply,
temperature and passive ranges, outside CI, for both variants, and writes
doc/crossings.rst and doc/crossings_split.rst. In the binary variant's run
of 2026-12-23, made before the split variant existed, every row was met.
The closest figures were a resolve time of 118.7 ns at ss, 1.62 V and
85 °C, a shortest release step of 2.66 ns and closing order of 2.36 ns at
ff, 1.98 V and −40 °C, a reset R_on of 81.4 Ω at ss_cold with res and cap
low, and a latch input peak of 1.54 V at fs, 1.62 V and −40 °C. In the split
variant's run of 2026-12-23 every row was met as well. Its closest figures
were a resolve time of 117.3 ns at ss, 1.62 V and 85 °C, a shortest release
step of 2.68 ns and closing order of 2.28 ns at ff, 1.98 V and −40 °C, a
reset R_on of 624 Ω at ss_cold with res and cap low, a latch input peak of
1.54 V at fs, 1.62 V and −40 °C, and a lowest va of −0.076 V at ff_hot with
res and cap high. The model and flow benches were not part of either run.
Both runs used the offset bench as it was before the shorter search of
doc/failures.rst, section 3.2, and had no back_to_back bench, and were not
repeated since.

### 7.5 Sine on transistors

`make sine` converts a coherent sine of 64 words at 31/64 of the sample
rate (96.875 kHz, −0.1 dBFS) on transistors at tt for each variant, each
word in its own run from the reset state while the input keeps moving, so
every word follows a full-scale step of the bottom plates, which is the
worst case for the sampler. The model converts the same 64 words with the
block runs of tt. The run of 2026-12-24 on commit a798cb4 (doc/sine.rst,
7 min 51 s of wall time and 54 CPU minutes) read the figures below.

| Variant | Netlist | ENOB | SINAD | SFDR | Delay of the sampling instants |
|---|---|---|---|---|---|
| binary | transistors | 10.01 bit | 62.0 dB | 71.1 dB | +9.2 ns |
| binary | model | 9.99 bit | 61.9 dB | 71.1 dB | −0.5 ns |
| split | transistors | 10.06 bit | 62.3 dB | 71.0 dB | +19.7 ns |
| split | model | 9.96 bit | 61.7 dB | 70.2 dB | −0.3 ns |

The transistor and model ENOBs agree within 0.1 bit. An ideal quantiser
reads 9.72 to 10.48 bit on 64 words, depending on where they fall on the
sine, so the record can separate neither variant from an ideal converter.
Single codes differ by up to 3 LSB (binary) and 7 LSB (split), because the
transistors hold the input when the top-plate reset opens, about 21 ns
after the fall of sample less the input network's lag, while the model
holds it at the fall of sample. The transistor runs carry no noise, since
ngspice's devices are silent in transient.

## 8 Simulation time

`bash .ci/run` on a fresh clone of commit 4dfbf48 with an empty HOME ended
with all four configurations SIGNOFF PASS in 27 min 57 s of wall time and
213.1 CPU minutes (user 208.2 and system 4.9 minutes of `time bash
.ci/run`) on this 8-core machine, within the 30-minute aim and 240 CPU
minutes. `signoff run signoff/jabsar.toml` spent 1546 s on its rows and
63 s on its planted fault, and jabsar_split.toml 1618 s and 44 s. A second
run on a fresh clone of 242f30b, which changes only the documents, read the
same per-corner values in 28 min 10 s and 217.0 CPU minutes (user 212.1
and system 5.0 minutes), and one of 58ff7b9, whose DAC weight decks share
one include, read them again in 25 min 13 s and 195.4 CPU minutes (user
190.7 and system 4.7 minutes).

The single-shot mode had brought the same run of aea21db to 30 min 45 s and
239.6 CPU minutes: its 48 single-shot runs, two conversions and 28 idle
cycles each, took about 50 s of CPU time a run. Four changes paid for them
without dropping a row, corner, sample or input.

- The DAC block run of the model and agreement benches reads each bit's
  share of a floating top plate by reciprocity: with a unit AC current into
  the top plate, each bottom plate's source carries that bit's share, so
  one AC run reads a side's eleven shares in place of eleven runs, and one
  run reads both arrays' capacitance in place of two, in one include that
  both variants' decks share (model/blocks/dac_weights.inc). On mismatch
  seed 3 at ss_cold and ff_hot of both variants all 24 figures of the run
  read the same to eleven digits,
  and `signoff sim signoff/jabsar_split.toml model --corner ff_hot` read
  the same ENOB, 9.8044 bit. A DAC block run took 1.3 to 1.8 s in place
  of 3.6 to 6.0 s on the five runs timed.
- The offset benches open S1 1 ns after the operating point in place of
  20 ns, as nothing moves before it, so each run lasts 131 ns in place of
  150 ns, and the search steps out to 0.125 mV before 0.25 mV on the same
  31.25 µV grid, which saves a run wherever the offset lies within
  0.125 mV and ends on the same two inputs: the 300 searches of the CI run
  of 4dfbf48 took 5.16 runs each, against 5.43 in that of aea21db.
  `signoff sim` of comparator_offset at every corner and
  comparator_offset_shift, both variants, read 298 of the 300 figures in
  the same 31.25 µV bin as before, within 1 µV, and split sample 20 at
  ss_cold 25 µV lower with either shift.
- The converter decks clock the controller from an event-driven gate in
  place of a pulse source read through a bridge, and the free-running decks
  take a 40 ns longest step in place of 10 ns (doc/failures.rst,
  section 3.5): 11 % fewer Newton iterations in a conversion (10 421 to
  9 233, binary at tt, vd = 0.165234). `signoff sim` of the converter bench,
  binary at tt and split at ss_cold, read every code as before and moved
  the power by up to 1.2 %.
- The single-shot decks take the same clock and damp the trapezoidal rule
  with xmu = 0.45, which reads the idle power as before (0.0229 µW in place
  of 0.0228 µW at tt) with a fifth fewer Newton iterations. `signoff sim`
  of the single bench at ff_hot, both variants, and at ss_cold, binary,
  read every code as before and the idle power within 0.0001 µW.

A CI run of 628cbc5, with the first three changes, took 30 min 13 s and
232.6 CPU minutes. One run's time varies on this machine: the table below
sums, for each bench, the wall time of its runs in the CI runs of aea21db
and 4dfbf48, read from the run folders, with nine runs sharing eight cores
in both, and the benches that did not change (resolve, timing, reset, flow)
read 5 to 17 % less in the second.

| Bench | Runs, binary / split | Minutes of runs at aea21db | Minutes of runs at 4dfbf48 | Change |
|---|---|---|---|---|
| converter | 124 / 84 | 87 | 84 | −3 % |
| single | 24 / 24 | 42 | 36 | −13 % |
| agreement | 24 / 24 | 39 | 32 | −19 % |
| offset | 90 / 90 | 32 | 27 | −16 % |
| offset_shift | 60 / 60 | 18 | 16 | −11 % |
| resolve | 3 / 3 | 15 | 14 | −5 % |
| back_to_back | 6 / 6 | 9 | 7 | −19 % |
| model | 3 / 3 | 9 | 6 | −29 % |
| flow | 1 / 1 | 6 | 5 | −12 % |
| timing | 3 / 3 | 5 | 4 | −17 % |
| reset, preamp, logic, sampler, va_leak | | 4 | 3 | |
| all | | 263 | 233 | −11 % |

Before the mode, the CI run of 2ca2e18 took 26 min 6 s of wall time and 202 CPU minutes
(user and system time of `time bash .ci/run`) on this 8-core machine,
against the 30-minute aim of the specification and 240 CPU minutes. The
same run of commit 6ef07dc took 50 min 53 s and 326 CPU minutes on a fresh
clone, and 103 minutes where it landed. `.ci/run` runs the four
configurations side by side, the binary variant on five cores and the split
variant on four (`signoff run -j`), the drawn blocks on one each, and
`make test` beside them. `signoff run signoff/jabsar.toml` spent 1472 s on
its rows and 80 s on its planted fault, and jabsar_split.toml 1513 s and
39 s. A second run on a fresh clone of c68bd1b, which changes only the
documents, read the same figures in 22 min 20 s and 170 CPU minutes. The
CPU time stays about the same on a smaller machine, so two cores would
take about 100 minutes.

Five changes brought the time down without dropping a row, corner, sample
or input. The offset search takes five to seven runs of 150 ns a sample in
place of ten of 320 ns, at the same 0.1 ns step and 31.25 µV resolution
(doc/failures.rst, section 3.2). The layout fault of the core is caught by
an own row of the core in comparator.toml in three runs, in place of 60
mismatch runs of comparator_offset_shift. The converter, back-to-back and
timing decks solve with KLU, which read the same codes and moved the power
by 0.02 µW and va by 0.15 mV at most (CI runs of d7f962c and aa5d77d), and
the converter runs end at 5.5 µs, 83 ns after valid rises, in place of
5.6 µs.
The configurations run side by side, and the DAC fault, which runs the
model at every corner, stands alone in its configuration, so its corners
run side by side too.

The table below gives the CPU time (user and system) of one run of each
bench at tt, measured with `/usr/bin/time` around `signoff sim` on this
machine with one other such measurement beside it, after the CI run of
2ca2e18, the runs of each bench in one CI, and the CPU minutes of those
runs, scaled from the one run. The last two columns give the one run of the
binary variant and the CPU minutes of binary and split variant in the CI
run of 6ef07dc, read from its run folders. Signoff's own checks (DRC, LVS,
extraction), the builds of the planted faults and `make test` take the
rest.

| Bench | One run, binary / split | Runs in CI, binary / split | CPU minutes | One run at 6ef07dc | CPU minutes at 6ef07dc |
|---|---|---|---|---|---|
| converter | 18.1 s / 17.7 s | 124 / 84 | 62 | 27 s | 53 + 32 |
| agreement | 32.5 s / 32.2 s (block runs, one conversion, the model) | 24 / 24 | 26 | 57 s | 23 + 28 |
| offset | 8.3 s / 8.6 s a sample | 90 / 90, and 6 in comparator.toml | 27 | 22 s a sample | 35 + 44 |
| offset_shift | 8.2 s / 8.7 s a sample | 60 / 60 | 17 | 21 s a sample | 24 + 30, and 24 for the in2p fault |
| back_to_back | 27.5 s / 26.6 s | 6 / 6 | 5.5 | | |
| resolve | 126 s / 129 s | 3 / 3 | 13 | 101 s | 5 + 7 |
| model | 73 s / 83 s (block runs, five DAC seeds, five records) | 3 and 3 for the DAC fault / 3 | 11 | 75 s | 4 + 5 |
| flow | 129 s / 132 s | 1 / 1 | 4.4 | 93 s | |
| timing | 32.8 s / 31.9 s | 3 / 3 | 3.2 | 33 s | 2 + 2 |
| reset | 13.7 s / 9.4 s | 3 / 3 and 3 for the reset fault | 1.6 | 9 s | |
| preamp | 7.2 s / 8.3 s | 3 / 3 and 3 for the diode fault, and 3 in comparator.toml | 1.5 | 5 s | |
| logic | 3.9 s | 1 / 1 and 1 for the controller fault | 0.2 | 3 s | |
| sampler | 2.7 s / 4.9 s | 3 / 3 | 0.4 | 1.3 s | |
| split_array | 2.2 s | 3 and 3 for the bridge fault | 0.2 | | |
| va_leak | 2.1 s | 1 | 0.0 | | |

The one-run figures of the benches that did not change (resolve, flow,
reset, preamp, sampler) read 25 to 110 % above those measured at 6ef07dc,
which shows how much one run's time varies on this machine from one
measurement to the next. The CI times above are those of whole runs.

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
| `make sine` | converts a 64-word coherent sine at 31/64 of the sample rate on transistors at tt for both variants, each word from reset in its own run, and in the model on the same words, and writes doc/sine.rst and doc/datasheet_sine.png |
| `make datasheet-plots` | redraws the datasheet's curves from fresh runs into doc/datasheet_*.png |
| `make test` | the measurement tests, the controller's RTL testbench, lint of the controller and the model, the synthesis check, and the d_cosim bit-order check |
| `bash .ci/run` | builds from source, runs `signoff run` on each configuration in signoff/ side by side and prints their logs in turn, prints signoff/pending and runs `make test` |

## 10 Open items

signoff/pending is empty: every row of the specification is built and met
in both variants, and so are the variants' own rows. Three checks of the
routed controller lie outside the flow bench and were not made in full.
The flow's KLayout deck checks the metal layers only, so the front-end
rules are not checked in CI. Run by hand on 2026-12-24, Magic's full rules
read no error on the final GDS of the flow bench of commit b0c096e. On a
copy of the flow with the same settings, the kit's KLayout decks with their
front-end rules read no error either, npc.2 near the one conb_1 cell
included, which Magic cannot check because it drops the drawn NPC layer.
Before those settings Magic read 68 licon.8a errors in the flow's own copy
of a port buffer cell, which the flow now takes from the kit
(doc/failures.rst, section 1.4). Antenna and density rules were not run on
the routed controller. The flow's `make lvs` fails as installed and was not used.

The split variant's DAC cells, samplers and timing are simulated from their
schematics with estimated wire loads, as in the binary variant, and only its
capacitor array is drawn. Its sub-array step at the 32-code boundaries moves
by about ±0.15 LSB over the capacitor corners, because the bridge carries
wiring capacitance that does not follow the MIM's corner.

The model holds the input at the fall of sample, while the transistors hold
it when the top-plate reset opens, so its sampling instants lead the
transistors' by about 9 ns (binary) and 20 ns (split) at tt. The held
inputs of the agreement row do not see this, and a constant delay does not
change the ENOB, but a model code of a fast input can differ from the
transistors' by a few LSB (section 7.5). The crossings of section 7.4 were
not repeated with the present offset bench or with the back_to_back bench,
the single-shot bench or the hvt logic pfets of the timing and DAC cells,
and neither they nor the sine of section 7.5 with the event clock that the
converter decks now take.

In single-shot mode the block's idle power at ff_hot is mostly the leakage
of five standard pfets in the drawn comparator core's latch and buffer
(doc/failures.rst, section 5.1). Redrawing them as hvt pfets would take it
from about 0.6 µW to a few nW, and was not done. The model instances the
controller, so it has the mode's pins and timing, but its comparator does
not model the bias: a strobe while bias_en is low or waking would still
decide as if biased. The wake cycle's settling is judged on the bias node
only, whose error at the end of the wake cycle is below 0.0001 %, and the
preamplifiers' own settling in the wake cycle is covered by the conversion
rows that follow it. Section 11 of the plan, the whole drawn block of the
split variant, is not begun.
