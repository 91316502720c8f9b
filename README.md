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

Pins, timing, the design of both variants, layouts, the model and every
corner's figures are given in the datasheet,
[jabsar: 10-bit, 200 kS/s differential SAR ADC for SKY130](doc/datasheet.rst).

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

The split variant has the same path with its own cells: jabsar_split_sampler,
the drawn array jabsar_split_array behind jabsar_split_dac, and
jabsar_split_timing. Its DAC takes the one trial bus dp[9:0] and inverts it
for the n side inside the cell, and its digital pins (dp[9:0], sample,
strobe, bias_en, comp) are driven and loaded by the kit's
sky130_fd_sc_hd__buf_2 in the benches.

## 2 Results

The figures below are the worst of the three corners (tt, ss_cold and
ff_hot) in the CI run of commit 9776d4b, one `bash .ci/run` in a fresh clone
on 2026-12-25 in which all seven configurations ended SIGNOFF PASS, and
read the same in the two CI runs of 88d3264 of section 4. The binary
variant's figures read the same, to the digits shown, as in the CI run of
4dfbf48.

| Row                                        | Limit                   | Binary       | Split        | Netlist                           |
|--------------------------------------------|-------------------------|--------------|--------------|-----------------------------------|
| comparator_offset, 30 samples              | ±1.5 mV                 | +0.52 mV     | +0.52 mV     | extracted core, array in split    |
| comparator_offset_input, the same samples  | ±1.5 mV                 |              | +0.55 mV     | extracted core and array          |
| comparator_offset_shift, ±0.9 mV on PA1    | ±1.5 mV                 | +0.52 mV     | +0.50 mV     | extracted core, array in split    |
| core_offset (comparator.toml), no mismatch | ±0.5 mV                 | 0.138 mV     | same core    | extracted core alone              |
| preamp1_gain                               | ≥ 15 dB                 | 18.66 dB     | 18.59 dB     | extracted core, array in split    |
| preamp2_gain                               | ≥ 15 dB                 | 18.75 dB     | 18.56 dB     | extracted core, array in split    |
| preamp1_conductance                        | > 0                     | 8.65 µS      | 8.65 µS      | extracted core, array in split    |
| preamp2_conductance                        | > 0                     | 8.65 µS      | 8.65 µS      | extracted core, array in split    |
| core_preamp1_gain (comparator.toml)        | ≥ 15 dB                 | 18.66 dB     | same core    | extracted core alone              |
| resolve_time                               | ≤ 200 ns                | 108.7 ns     | 107.2 ns     | extracted core, array in split    |
| comparator_noise (estimate)                | ≤ 300 µV                | 144.7 µV     | 144.9 µV     | extracted core                    |
| conversion_typical, eight inputs at tt     | ±2 LSB                  | 0 LSB        | 0 LSB        | transistors                       |
| conversion, eight inputs, every corner     | ±2 LSB                  | 0 LSB        | 0 LSB        | transistors                       |
| conversion_mismatch, 5 samples, 10 inputs  | ±2 LSB                  | 0 LSB        |              | transistors                       |
| conversion_boundary, 5 samples, 6 codes    | ±2 LSB                  |              | 0 LSB        | transistors                       |
| latch_input_peak                           | ≤ 1.98 V                | 1.540 V      | 1.539 V      | transistors                       |
| back_to_back, codes 20 and 1003            | ±2 LSB                  | 0 LSB        | 0 LSB        | transistors                       |
| va_low                                     | ≥ −0.15 V               |              | −0.056 V     | transistors                       |
| va_high                                    | ≤ 1.35 V                |              | 1.251 V      | transistors                       |
| va_reset_leak                              | ≤ 0.5 nA                |              | 0.215 nA     | extracted array                   |
| power, at tt                               | ≤ 250 µW                | 41.2 µW      | 35.5 µW      | transistors                       |
| enob, worst of five DAC seeds              | ≥ 9.0 bit               | 9.93 bit     | 9.80 bit     | model                             |
| enob_stretch                               | ≥ 9.5 bit               | 9.93 bit     | 9.80 bit     | model                             |
| model_agreement, eight inputs              | ±1 LSB                  | 0 LSB        | 0 LSB        | model and transistors             |
| logic_bench                                | 0                       | 0 of 748 236 | 0 of 748 236 | model in Icarus                   |
| logic_reset                                | 0                       | 0            | 0            | controller in Icarus              |
| flow_violations                            | 0                       | 0            | 0            | routed controller                 |
| flow_setup_slack                           | ≥ 0                     | 15.104 ns    | 15.104 ns    | routed controller                 |
| flow_hold_slack                            | ≥ 0                     | 0.170 ns     | 0.170 ns     | routed controller                 |
| sampler_tau_spread                         | ≤ 1.5 ns                | 0.99 ns      | 0.84 ns      | schematic; split extracted        |
| reset_ron                                  | ≤ 100 Ω, split ≤ 1.2 kΩ | 81.4 Ω       | 791.4 Ω      | schematic; split extracted        |
| release_step                               | ≥ 2 ns                  | 3.73 ns      | 6.59 ns      | schematic; split extracted        |
| closing_order                              | ≥ 2 ns                  | 3.34 ns      | 4.24 ns      | schematic; split extracted        |
| sampler_tau_spread (split_sampler.toml)    | ≤ 1.5 ns                |              | 0.75 ns      | extracted sampler alone           |
| release_step (split_timing.toml)           | ≥ 2 ns                  |              | 6.42 ns      | extracted timing alone            |
| closing_order (split_timing.toml)          | ≥ 2 ns                  |              | 4.38 ns      | extracted timing alone            |
| dac_settling (split_dac.toml), to 0.1 LSB  | ≤ 50 ns                 |              | 28.1 ns      | extracted DAC alone               |
| dac_break_before_make (split_dac.toml)     | ≥ 0 ns                  |              | 0.075 ns     | extracted DAC alone               |
| main_weight_error (split_array.toml)       | ≤ 0.25 LSB              |              | 0.034 LSB    | extracted array alone             |
| sub_weight_error (split_array.toml)        | ≤ 0.25 LSB              |              | 0.170 LSB    | extracted array alone             |
| single_first, after 20.4 µs of idle        | ±2 LSB                  | 0 LSB        | 0 LSB        | transistors                       |
| single_second, −vd straight after          | ±2 LSB                  | 0 LSB        | 0 LSB        | transistors                       |
| wake_bias                                  | ±1 %                    | −6×10⁻⁵ %    | −2×10⁻⁵ %    | transistors                       |
| analog_idle_power, at ff_hot               | ≤ 1 µW                  | 0.615 µW     | 0.614 µW     | transistors                       |
| idle_power, block and controller, at tt    | ≤ 1 µW                  | 0.184 µW     | 0.184 µW     | transistors and routed controller |

Transistors means the whole converter. In the binary variant it has the
extracted comparator core and the DAC, sampler and timing cells from their
schematics with estimated wire loads. In the split variant every cell is
extracted (array, DAC switches, samplers, timing and core) and joined by
the top cell's schematic, jabsar_split_adc, with an estimated top-plate
route of 20 fF a side, as the top cell is not drawn yet. Every corner's
figure and the notes on each row are given in sections 9 and 10 of the
[datasheet](doc/datasheet.rst), and the planted faults that the same run
caught in its section 12.

## 3 Using the project

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with its
Verilator co-simulation, Verilator, Icarus Verilog, Yosys with read_slang,
Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with pytest, numpy and matplotlib, and `signoff`, the
project's sign-off tool. Only a `signoff run` whose last line reads SIGNOFF
PASS is signed off, and all seven configurations in signoff/ end so:
jabsar.toml (binary variant), jabsar_split.toml (split variant, the same
locked rows), and one for each drawn cell: comparator.toml (the comparator
core), split_array.toml, split_dac.toml, split_sampler.toml and
split_timing.toml (the split variant's array, DAC switches, samplers and
timing).
The make targets and the CI script are listed below.

| Command | What it does |
|---|---|
| `make convert` | builds the controller library and converts the eight held inputs on transistors at tt, printing each code, its ideal code and the error |
| `make convert-split` | the same on the split variant |
| `make layout` | draws the comparator core and the split variant's array, DAC switches, sampler and timing into build/layout/ |
| `make layout-plot` | renders every drawn cell into doc/CELL_layout.png |
| `make crossings` | runs the benches of both variants at the crossings of the ranges and writes doc/crossings.rst and doc/crossings_split.rst |
| `make linearity` | runs the model bench of both variants at every corner and a ramp histogram of the model, and writes doc/linearity.rst and doc/linearity_split.rst |
| `make sine` | converts a 64-word coherent sine at 31/64 of the sample rate on transistors at tt for both variants, each word from reset in its own run, and in the model on the same words, and writes doc/sine.rst and doc/datasheet_sine.png |
| `make datasheet-plots` | redraws the datasheet's curves from fresh runs into doc/datasheet_*.png |
| `make test` | the measurement tests, the controller's RTL testbench, lint of the controller and the model, the synthesis check, and the d_cosim bit-order check |
| `bash .ci/run` | builds from source, runs `signoff run` on each configuration in signoff/ side by side and prints their logs in turn, prints signoff/pending and runs `make test` |

## 4 CI time

CI time depends on the machine, so its budget is a ratio: the CPU minutes
(user and system time of `time bash .ci/run`) of a fresh clone of the head
against those of commit 58ff7b9, both measured on the same machine in the
same sitting, at most 1.15 times. Each run below was a fresh clone with an
empty HOME, the runs of one sitting one after the other with nothing else
heavy running, and every run ended green:

| Sitting (2026-12-25)  | Commit  | Wall time   | CPU minutes (user + system) | Ratio | Configurations |
|-----------------------|---------|-------------|-----------------------------|-------|----------------|
| machine A, 8 cores    | 58ff7b9 | 22 min 14 s | 170.5 (166.5 + 4.0)         |       | four, all SIGNOFF PASS |
|                       | 9776d4b | 28 min 4 s  | 176.1 (171.5 + 4.6)         | 1.03  | seven, all SIGNOFF PASS |
| machine B, 8 cores    | 88d3264 | 43 min 30 s | 281.5 (275.5 + 6.1)         |       | seven, all SIGNOFF PASS |
| (AMD EPYC virtual)    | 58ff7b9 | 28 min 17 s | 220.3 (215.2 + 5.1)         | 1.28  | four, all SIGNOFF PASS |
|                       | 58ff7b9 | 27 min 47 s | 214.8 (209.8 + 5.0)         |       | four, all SIGNOFF PASS |
|                       | 88d3264 | 46 min 6 s  | 293.1 (287.2 + 5.9)         | 1.36  | seven, all SIGNOFF PASS |

The budget is met on machine A and missed on machine B, where it stays
open in signoff/pending. 88d3264 and 9776d4b run the same extracted
netlists of the drawn leaves; every figure of both variants read the same
in the two runs of 88d3264, and the binary variant's, the core's and the
array's read the same at 58ff7b9 and 88d3264. On machine B each
converter-class run of the split variant costs about half as much again
with the drawn leaves. The runs behind that figure, and the two cheaper
runs that were tried and not taken, are given in section 15.1 of the
[datasheet](doc/datasheet.rst).

`.ci/run` runs the seven configurations side by side, the binary variant
on five cores and the split variant on four (`signoff run -j`), the drawn
cells on one each, and `make test` beside them. Earlier figures on other
machines (58ff7b9 took 25 min 13 s and 195.4 CPU minutes on the machine
where it was made) and the time of each bench are given in section 15 of
the datasheet.

## 5 Open items

signoff/pending holds three items. Two are of the split variant's top
cell, which is not drawn yet: the cell itself (jabsar_split_adc, with its
LEF and its own configuration) and its planted layout fault. The third is
the CI budget, missed on machine B of section 4 (1.28 and 1.36 times the
CPU minutes of 58ff7b9, against 1.15), with two attempts recorded. Every
row of the specification is built and met in both variants, and so are
the variants' own rows and those of the drawn cells. Three checks of the
routed controller lie outside the flow bench and were not made in full.
The flow's KLayout deck checks the metal layers only, so the front-end
rules are not checked in CI. Run by hand on 2026-12-24, Magic's full rules
read no error on the final GDS of the flow bench of commit b0c096e. On a
copy of the flow with the same settings, the kit's KLayout decks with their
front-end rules read no error either, npc.2 near the one conb_1 cell
included, which Magic cannot check because it drops the drawn NPC layer.
Before those settings Magic read 68 licon.8a errors in the flow's own copy
of a port buffer cell, which the flow now takes from the kit (*jabsar
design failures*, section 1.4). Antenna and density rules were not run on
the routed controller. The flow's `make lvs` fails as installed and was not
used.

The split variant's leaf cells are drawn and extracted, but the top cell
that joins them is a schematic: its top-plate routes are estimated at 20 fF
a side, its supply straps, vref trunk and pins are not drawn, and no LEF
exists. The comparator benches load the core with the array's extracted
top plates and the core fixture's own reset devices and 25 fF estimate, not
yet the top cell's extracted top load. Drawn, the release chain of the
timing cell is about twice as slow as its schematic, which the rows allow
(*jabsar design failures*, section 6.1). The extracted DAC lists its top
resets as drawn fingers where the schematic lists single devices, and the
two read 791 Ω and 624 Ω at ss_cold against 1.2 kΩ. The drawn DAC holds
both sides in one cell, its p bottom plates leaving on one long edge and
its n plates on the other, with both top resets at one end, while the
array's p buses end on its left and its n buses on its right. In the
floorplans worked by hand for the top cell, with the DAC beside the core
and its resets towards the top-plate exits, one side's eleven bottom-plate
lines run round the array or the core (about 450 µm, some 55 Ω on 0.4 µm
of metal3, within the plan's 100 Ω), and one reset stub crosses the other
side's top route under a vss shield; none was drawn. The sub-array step
at the 32-code boundaries moves by about ±0.15 LSB over the capacitor
corners, because the bridge carries wiring capacitance that does not follow
the MIM's corner.

The model holds the input at the fall of sample, while the transistors hold
it when the top-plate reset opens, so its sampling instants lead the
transistors' by about 9 ns (binary) and 20 ns (split) at tt. The held
inputs of the agreement row do not see this, and a constant delay does not
change the ENOB, but a model code of a fast input can differ from the
transistors' by a few LSB ([datasheet](doc/datasheet.rst), section 14).
The crossings (datasheet, section 13) were not repeated with the present
offset bench or with the back_to_back bench, the single-shot bench or the
hvt logic pfets of the timing and DAC cells, nor on the split variant's
drawn leaves, and neither they nor the sine record with the event clock
that the converter decks now take.

In single-shot mode the block's idle power at ff_hot is mostly the leakage
of five standard pfets in the drawn comparator core's latch and buffer
(*jabsar design failures*, section 5.1). Redrawing them as hvt pfets would
take it from about 0.6 µW to a few nW, and was not done. The model instances
the controller, so it has the mode's pins and timing, but its comparator
does not model the bias: a strobe while bias_en is low or waking would still
decide as if biased. The wake cycle's settling is judged on the bias node
only, whose error at the end of the wake cycle is below 0.0001 %, and the
preamplifiers' own settling in the wake cycle is covered by the conversion
rows that follow it.
