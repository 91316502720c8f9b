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

## 2 Results

The figures below are the worst of the three corners (tt, ss_cold and
ff_hot) in the CI run of commit 4dfbf48, one `bash .ci/run` in a fresh clone
on 2026-12-24 in which all four configurations ended SIGNOFF PASS.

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
| va_low                                     | ≥ −0.15 V               |              | −0.061 V     | transistors                       |
| va_high                                    | ≤ 1.35 V                |              | 1.254 V      | transistors                       |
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
| sampler_tau_spread                         | ≤ 1.5 ns                | 0.99 ns      | 0.83 ns      | schematic, array in split         |
| reset_ron                                  | ≤ 100 Ω, split ≤ 1.2 kΩ | 81.4 Ω       | 623.5 Ω      | schematic                         |
| release_step                               | ≥ 2 ns                  | 3.73 ns      | 3.73 ns      | schematic, array in split         |
| closing_order                              | ≥ 2 ns                  | 3.34 ns      | 3.32 ns      | schematic, array in split         |
| main_weight_error (split_array.toml)       | ≤ 0.25 LSB              |              | 0.034 LSB    | extracted array alone             |
| sub_weight_error (split_array.toml)        | ≤ 0.25 LSB              |              | 0.170 LSB    | extracted array alone             |
| single_first, after 20.4 µs of idle        | ±2 LSB                  | 0 LSB        | 0 LSB        | transistors                       |
| single_second, −vd straight after          | ±2 LSB                  | 0 LSB        | 0 LSB        | transistors                       |
| wake_bias                                  | ±1 %                    | −6×10⁻⁵ %    | −6×10⁻⁵ %    | transistors                       |
| analog_idle_power, at ff_hot               | ≤ 1 µW                  | 0.615 µW     | 0.614 µW     | transistors                       |
| idle_power, block and controller, at tt    | ≤ 1 µW                  | 0.184 µW     | 0.183 µW     | transistors and routed controller |

Transistors means the whole converter with the extracted comparator core
(and, in the split variant, the extracted array) and the DAC, sampler and
timing cells from their schematics with estimated wire loads. Every corner's
figure and the notes on each row are given in sections 9 and 10 of the
[datasheet](doc/datasheet.rst), and the planted faults that the same run
caught in its section 12.

## 3 Using the project

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with its
Verilator co-simulation, Verilator, Icarus Verilog, Yosys with read_slang,
Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with pytest, numpy and matplotlib, and `signoff`, the
project's sign-off tool. Only a `signoff run` whose last line reads SIGNOFF
PASS is signed off, and all four configurations in signoff/ end so:
jabsar.toml (binary variant), jabsar_split.toml (split variant, the same
locked rows), comparator.toml and split_array.toml (the drawn blocks).
The make targets and the CI script are listed below.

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

## 4 CI time

`bash .ci/run` on a fresh clone of commit 4dfbf48 with an empty HOME ended
with all four configurations SIGNOFF PASS in 27 min 57 s of wall time and
213.1 CPU minutes (user 208.2 and system 4.9 minutes of `time bash
.ci/run`) on this 8-core machine, within the 30-minute aim and 240 CPU
minutes. A second run on a fresh clone of 242f30b, which changes only the
documents, read the same per-corner values in 28 min 10 s and 217.0 CPU
minutes (user 212.1 and system 5.0 minutes), and one of 58ff7b9, whose DAC
weight decks share one include, read them again in 25 min 13 s and 195.4
CPU minutes (user 190.7 and system 4.7 minutes). `.ci/run` runs the four
configurations side by side, the binary variant on five cores and the split
variant on four (`signoff run -j`), the drawn blocks on one each, and
`make test` beside them. The time of each bench is given in section 15 of
the [datasheet](doc/datasheet.rst).

## 5 Open items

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
of a port buffer cell, which the flow now takes from the kit (*jabsar
design failures*, section 1.4). Antenna and density rules were not run on
the routed controller. The flow's `make lvs` fails as installed and was not
used.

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
transistors' by a few LSB ([datasheet](doc/datasheet.rst), section 14).
The crossings (datasheet, section 13) were not repeated with the present
offset bench or with the back_to_back bench, the single-shot bench or the
hvt logic pfets of the timing and DAC cells, and neither they nor the sine
record with the event clock that the converter decks now take.

In single-shot mode the block's idle power at ff_hot is mostly the leakage
of five standard pfets in the drawn comparator core's latch and buffer
(*jabsar design failures*, section 5.1). Redrawing them as hvt pfets would
take it from about 0.6 µW to a few nW, and was not done. The model instances
the controller, so it has the mode's pins and timing, but its comparator
does not model the bias: a strobe while bias_en is low or waking would still
decide as if biased. The wake cycle's settling is judged on the bias node
only, whose error at the end of the wake cycle is below 0.0001 %, and the
preamplifiers' own settling in the wake cycle is covered by the conversion
rows that follow it. Section 11 of the plan, the whole drawn block of the
split variant, is not begun.
