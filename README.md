# jabsar

jabsar is a 10-bit, 200 kS/s fully differential successive-approximation ADC
hard block for SKY130 microcontrollers, built from 1.8 V devices only. It
converts a differential input of ±1.2 V against a 1.2 V reference, so one LSB
is 2.34375 mV, and puts out offset binary. A conversion takes 12 cycles of a
2.4 MHz clock: one sampling, one settling and ten bit cycles.

Its comparator cancels its own offset. Two open-loop preamplifiers store
their output offsets on MIM capacitors, and each is an nfet_01v8_lvt pair
loaded by diode-connected pfet_01v8 devices in parallel with a cross-coupled
pfet_01v8 pair (W_x/W_d = 0.7), which sets the gain by a width ratio. A
StrongARM latch with an SR latch follows.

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
| rtl/jabsar_sar.sv | conversion controller, run inside ngspice through d_cosim and Verilator |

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

## 3 Results

Every figure below comes from `signoff run signoff/jabsar.toml` as .ci/run
calls it, run on 2026-12-23 on the schematic with estimated wire loads, and is
read from the run's per-corner values (spec/values.csv). No layout exists yet,
so the rows that the specification judges on the extracted core are met on the
schematic only, and the layout stands on the pending list. Corners are
tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, res and cap high) and ff_hot
(ff, 1.98 V, 85 °C, res and cap low).

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| comparator_offset, 30 samples | ±1.5 mV | −0.22 to 0.30 mV | −0.20 to 0.33 mV | −0.30 to 0.41 mV | offset | schematic |
| comparator_offset_shift, ±0.9 mV on PA1, 30 samples | ±1.5 mV | | −0.21 to 0.34 mV | | offset_shift | schematic |
| preamp1_gain | ≥ 15 dB | 19.35 dB | 18.74 dB | 19.37 dB | preamp | schematic |
| preamp2_gain | ≥ 15 dB | 19.43 dB | 18.82 dB | 19.43 dB | preamp | schematic |
| preamp1_conductance, preamp2_conductance | > 0 | 9.65 µS | 11.55 µS | 8.70 µS | preamp | schematic |
| resolve_time | ≤ 200 ns | 105.4 ns | 108.9 ns | 102.1 ns | resolve | schematic |
| conversion_typical, conversion (eight inputs) | ±2 LSB | 0 LSB | 0 LSB | 0 LSB | converter | transistors |
| power | ≤ 250 µW | 37.8 to 40.5 µW | (33.0 to 36.2 µW) | (56.5 to 58.9 µW) | converter | transistors |
| sampler_tau_spread | ≤ 1.5 ns | 0.18 ns | 0.99 ns | 0.10 ns | sampler | schematic |
| reset_ron | ≤ 100 Ω | 15.8 Ω | 81.4 Ω | 11.2 Ω | reset | schematic |
| release_step | ≥ 2 ns | 4.34 ns | 6.94 ns | 3.23 ns | timing | schematic |
| closing_order | ≥ 2 ns | 3.69 ns | 4.72 ns | 3.11 ns | timing | schematic |
| enob, enob_stretch, model_agreement | | | | | model, agreement | not built |
| logic_bench, logic_reset, flow rows | | | | | logic, flow | not built |

The power row is judged at tt only. The figures in parentheses come from
`signoff sim signoff/jabsar.toml converter --corner ss_cold` (and ff_hot), run
on the same day, and are given for reference. The controller's own power is not counted yet,
because it comes from the flow's power report.

The eight held inputs convert to their ideal codes (20, 160, 301, 441, 582,
722, 863 and 1003) at all three corners, each from the reset state.

The timing bench was also run once at ff, 1.98 V and −40 °C, the fastest
crossing (`signoff sim signoff/jabsar.toml timing --corner ff_hot --at
temp=-40`), where the shortest release step reads 2.66 ns. No other crossing
has been run.

## 4 Simulation time

The table below gives the CPU time of one run of each bench at tt, measured
with `/usr/bin/time` around `signoff sim` on this 8-core machine (ss_cold for
offset_shift, whose row runs there only). The whole `signoff run` took
374 s on 8 cores, and .ci/run 6 min 24 s with 47 CPU minutes.

| Bench | One run | Runs in a whole sign-off | CPU total, scaled from that run |
|---|---|---|---|
| converter | 28 s | 24 | 11 min |
| offset | 16 s a sample | 90 | 24 min |
| offset_shift | 14 s a sample | 60 | 14 min |
| resolve | 35 s | 3 | 2 min |
| timing | 26 s | 3 | 1.3 min |
| reset | 9 s | 3 | 0.5 min |
| preamp | 2 s | 3 | 0.1 min |
| sampler | 2 s | 3 | 0.1 min |

## 5 Using the project

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with its
Verilator co-simulation, Verilator, Icarus Verilog, Yosys with read_slang,
Python 3 with pytest, and `signoff`, the project's sign-off tool. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off. While rows
stand in signoff/pending the verdict is SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make convert` | builds the controller library and converts the eight held inputs on transistors at tt, printing each code, its ideal code and the error |
| `make test` | the measurement tests, the controller's RTL testbench, lint and synthesis check, and the d_cosim bit-order check |
| `bash .ci/run` | builds from source, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs `make test` |

## 6 Open items

signoff/pending lists every row and part that is not met or not built, with
its reason and best figure: the real-number model, its agreement with the
transistors, the logic bench and reset test, the controller's flow, the
comparator core's layout with its extracted reruns, the planted faults, the
crossings and the comparator noise estimate.
