..
   ------------------------------------------------------------------------
   design_review.rst  faults found in the converter plan and their fixes
   ------------------------------------------------------------------------

=============================
jabsar design review findings
=============================

1 Result
========

The plan was reviewed against the specification before any circuit was
designed. The reviewers worked concrete cases through it and reported only
faults that they could show. The table below gives each case, its severity,
the fix carried into the design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold and cap high, a full-scale bottom-plate step pushes 13 pC
       through an nfet-only top-plate reset whose gate overdrive is pinned by
       vcm. The switch saturates and the top plate stays far from vcm for most
       of the sampling cycle.
     - fatal
     - Complementary lvt reset gate, sized for 100 Ω or less at ss_cold.
     - conversion rows, where every run converts from the reset state
       (a full-scale step for every positive input), and reset_ron
   * - 2
     - Two 25 ns preamplifier stages recovering from a full-scale decision,
       slewing included, do not settle in the 208 ns half-cycle at ss_cold,
       and a resolve bench that timed only the latch could not see it.
     - serious
     - 8 µA tails and a small output node per stage. The resolve figure is
       the shortest step-to-strobe interval that still decides 0.9 mV after
       full scale, plus the latch delay.
     - resolve_time at every corner
   * - 3
     - Two conversions a run and 90 offset samples take about 35 minutes of
       CI on 8 cores.
     - serious
     - One conversion a run from the reset state, and a bounded bisection
       in the offset bench.
     - CPU time per bench in the datasheet, section 15
   * - 4
     - A pfet_01v8 diode load needs 1.21 V of Vsg at ss_cold, so the stage
       output sits near 0.4 V at 1.62 V and the gain with r = 0.6 falls to
       12 to 14 dB.
     - serious
     - Gain from r between 0.7 and 0.8, wide long loads, and at least
       0.12 V across the input pair.
     - preamp rows at every corner, with the operating point printed by the
       preamp bench
   * - 5
     - A latched stage reads a positive .tf conductance and a huge gain, so
       the preamp rows could pass it.
     - serious
     - The preamp bench refuses a stage whose outputs are more than 5 mV
       apart at its operating point, and steps of both signs must agree
       within 1 dB.
     - preamp bench, and the planted fault in which the diode loads keep
       four fingers a side, so the cross-coupled pair is the wider one
       (tests/faults/preamp_diode_short.patch, caught by
       preamp1_conductance)
   * - 6
     - The comparator's sense was not stated, and read as drawn every
       positive input converts to 0.
     - serious
     - comp is 1 when top_n is above top_p, and the trial bit is then kept.
     - conversion rows with inputs of both signs, controller testbench
   * - 7
     - A terminating unit tied to a reference while tracking moves every
       transition by half an LSB, so the held inputs sit on transitions.
     - minor
     - The terminating unit samples the input and is released to vss on the
       p side and to vref on the n side.
     - conversion rows at code centres
   * - 8
     - The sampler's conductance dips near 0.9 V at ss_cold, which makes the
       tracking error of a near-Nyquist sine depend on the input.
     - serious
     - One transmission gate a bottom plate, sized at ss_cold so that R_on·C
       varies by at most 1.5 ns over 0 to 1.2 V.
     - sampler_tau_spread at every corner, with the MSB gate's R_on(v)
       printed by the sampler bench at each corner
   * - 9
     - An input held at DC during storage is stored and cancelled, so an
       offset bench that applies it that way reads zero.
     - minor
     - The offset bench applies its input as a step through the DAC
       capacitance after release and bisects it.
     - offset bench
   * - 10
     - Most of S1's charge injection is not stored, because S2 opens only a
       few nanoseconds later while PA2 is still settling.
     - minor
     - Counted as unstored with half-size dummies, and release steps of at
       least 2 ns.
     - comparator_offset, release_step at every corner, and the timing bench
       once at ff, 1.98 V and -40 °C (2.66 ns)
   * - 11
     - A near-Nyquist sine at its zero crossing moves each input at
       0.38 V/µs. Through a 500 Ω top-plate reset this puts 4.3 mV across
       PA1 during storage, and with its own offset PA1 can leave its linear
       range, so the latch offset returns at the input on steep parts of the
       sine only.
     - serious
     - Top-plate reset of 100 Ω or less at ss_cold (81 Ω at vcm), which
       leaves under 1 mV across PA1. With r = 0.7 the stage stays linear well
       past that: the offset_shift bench at ss_cold read a worst offset of
       0.34 mV over 30 samples with ±0.9 mV and 0.37 mV with ±4.3 mV.
     - reset_ron at every corner, comparator_offset_shift at ss_cold
   * - 12
     - The resolve bench made its first decision at half of full scale. Its
       bottom plates stepped by ±0.6 V differential, while a full-scale input
       at the MSB trial gives the comparator ±1.2 V.
     - minor
     - The bench steps the bottom plates by ±1.2 V differential.
     - resolve_time at every corner (108.7 ns at worst on the extracted
       core) and at the crossings (118.7 ns at worst)
   * - 13
     - The converter's power added the vcm source's power with its sign, so
       the 0.09 µW that the block pushed into vcm was taken off the total,
       although a buffer that sinks that current burns it.
     - minor
     - Each bench source counts with the magnitude of its average power.
     - power, and the measurement test with a sinking source
   * - 14
     - The Cos2 top plates (the latch inputs) rose above the supply at
       ss_cold, to 2.02 V once the estimated wire loads were taken off,
       because a saturated PA2 lifts its high output from its stored level
       of about 0.44 V to vdd and the latch kicks back at precharge.
     - serious
     - Anti-parallel lvt clamp diodes across each preamplifier's outputs,
       which are off at balance (doc/failures.rst, section 2.1).
     - latch_input_peak at every corner (1.54 V at worst on the extracted
       core) and at the crossings (1.54 V at worst)
   * - 15
     - No row held the whole converter under mismatch, where the DAC's
       capacitor ratios and the comparator's offset act together.
     - serious
     - conversion_mismatch: five fixed-seed samples at tt and ss_cold, on
       the eight held inputs and on both sides of the carries into bits 8
       and 9.
     - conversion_mismatch
   * - 16
     - The first layout drew the diode loads in 2 µm fingers and the
       cross-coupled loads in 1.4 µm fingers, and the schematic drew single
       wide devices. The kit's models are binned on finger width, so r was
       no longer a width ratio, and the extracted first stage read 22.9 dB
       at tt against 19.4 dB on the schematic.
     - serious
     - Both loads in 1 µm fingers, eight for the diode and six for the
       cross-coupled pair (r = 0.75 by count), and every schematic lists its
       fingers as drawn.
     - preamp rows on the extracted core (19.22 dB at tt against 19.23 dB
       on the schematic), LVS of the comparator core

2 Split DAC and single-shot plan
================================

The plan of the split-capacitor DAC and of the single-shot mode was
reviewed in the same way before either was designed, and the plan was
fixed before design work. The table below gives each case with its fix
and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The sub-array sampled the input. For the input of code 1003 at
       ff_hot every p sub-array plate stepped from 1.176 V to vss at
       release, so va_p fell to -0.33 V until the bit-4 trial, the off va
       reset passed about 0.1 µA and the code read about 1.7 LSB low. On
       the n side va reached 1.93 V.
     - serious
     - Only the main array samples. The sub-array holds its bit-0 level
       while sampling (p at vss, n at vref), va resets to that level (nfet
       to vss, pfet to vref, standard threshold, L = 0.5 µm), and the
       bridge is C + C_va/31 against 31 sub-array units.
     - va_low and va_high on the eight held inputs at every corner,
       va_reset_leak at ff_hot, conversion at every corner,
       conversion_boundary at tt and ss_cold
   * - 18
     - Idle current in single-shot mode left out the controller, whose
       clock still drives about 40 flops (about 4.5 µW at 2.4 MHz).
     - serious
     - The controller gates its own clock while idle, and the idle row
       counts the flow's idle power.
     - idle_power at tt on both variants: the block's idle power from the
       single-shot transient plus the routed controller's from a VCD of
       its final netlist idling in single-shot mode (flow bench),
       analog_idle_power at ff_hot (single bench); in the CI run of
       4dfbf48, 0.184 and 0.183 µW at tt (0.162 µW of it the controller's)
       and at most 0.615 and 0.614 µW at ff_hot
   * - 19
     - Repeating every locked row for the variant, with its own rows,
       doubles the CPU time of CI to near 60 minutes against the 30-minute
       aim.
     - serious
     - Cheaper benches without dropping a row, corner, sample or input,
       and the CPU time of each configuration recorded.
     - the converter's longest time step raised from 2 ns to 10 ns, which
       left the residues of a conversion unchanged to 1 µV; per-bench CPU
       time in the datasheet, section 15, and the whole CI time in the
       README. For the single-shot mode's runs: the DAC shares read by
       reciprocity, the offset search's earlier release and 0.125 mV step,
       and an event clock with a 40 ns step in the converter decks
       (doc/failures.rst, section 3.5); the CI run of 4dfbf48 took
       27 min 57 s and 213.1 CPU minutes
   * - 20
     - With 2 µm units at cap low the top plate is 0.24 pF, the
       attenuation 0.81 and the top reset's injection mismatch 0.37 mV, so
       the offset budget reached 1.54 mV against ±1.5 mV.
     - serious
     - 2.5 µm × 2.5 µm units (0.38 pF at cap low).
     - comparator_offset_input, the input-referred offset on the split
       array's fixture at every corner (row 22)
   * - 21
     - Back-to-back single-shot conversions take 14 cycles, not 13,
       because a start held high is first seen at the edge after valid.
     - minor
     - 14 cycles (171 kS/s) quoted for back-to-back conversions.
     - logic bench (model/jabsar_model_tb.sv), start held high with valid
       exactly 14 cycles apart; single_second on both variants at every
       corner, converted back to back after single_first (0 LSB on all
       eight inputs in the CI run of 4dfbf48)

3 Split variant as built
========================

The split variant of commit 6ef07dc was reviewed after it was signed off.
Its CI was repeated on a fresh clone and one conversion at ff_hot was
plotted through va, the latch inputs and valid. The table below gives each
case with its fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The variant's comparator_offset row judges the top-plate difference,
       which leaves out the top resets' injection and the attenuation that
       row 20 budgets. A sample at 1.2 mV there would be about 1.63 mV at
       the input.
     - serious
     - An own row on the input-referred offset, the bottom-plate step at
       the decision, with the same samples and corners.
     - comparator_offset_input at every corner, -0.33 to +0.55 mV in the CI
       run of 2ca2e18
   * - 23
     - va_reset_leak held va inside the rails, where the off resets leak
       least, while the converter takes va_p below vss and va_n above vref.
       The array bench left va_n without a DC path, so the bridge was sized
       with the n reset's junction at a bias that it never has.
     - minor
     - The va_leak bench adds operating points 0.15 V beyond vss and vref,
       the limits of va_low and va_high, and the array bench holds each va
       at its bit-0 level through 1 GΩ, as the model's DAC block run does.
     - va_reset_leak at ff_hot, 0.215 nA with va_p 0.15 V below vss in the CI
       run of 2ca2e18; main_weight_error and sub_weight_error
   * - 24
     - Every converter bench converted once from reset, while in the chip
       each free-running conversion follows another, whose residues stay on
       the top plates, va, Cos1, Cos2 and the latch.
     - serious
     - A row on each variant: codes 20 and 1003, each converted straight
       after a conversion of the other.
     - back_to_back at every corner on both variants, 0 LSB in the CI run of
       2ca2e18
   * - 25
     - CI took 51 minutes and 326 CPU minutes on 8 cores, and 103 minutes
       where it landed, against the 30-minute aim. The layout fault alone
       ran 60 mismatch runs two at a time for 12 minutes.
     - serious
     - A shorter offset search at the same step and resolution
       (doc/failures.rst, section 3.2), the layout fault on an own row of
       the drawn core in its own configuration, KLU for the converter and
       timing decks, and the configurations run side by side with the DAC
       fault alone in its configuration.
     - CI time in the README and per-bench CPU time in the datasheet,
       section 15: 26 min 6 s and 202 CPU
       minutes on a fresh clone of 2ca2e18

4 Whole-block plan
==================

The plan for the split variant's whole drawn block was reviewed before its
cells were drawn, by working cases by hand; nothing was simulated in the
review. The leaf cells (DAC switches, samplers, timing) are now drawn, and
the top cell that joins them with the array and the core is not. Rows that
need the top cell name it as their next step.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - jabsar_timing holds ten wire estimates and serves both variants.
       Drawn, it must lose them, and LVS of the timing cell fails on ideal
       capacitors, or the binary variant silently loses its wire loads.
     - serious
     - jabsar_split_timing, the split variant's own copy, drawn without
       estimates with its rst, trk and en drivers sized for the split
       loads; jabsar_timing keeps its estimates. The drawn DAC and
       sampler cells lost theirs too.
     - LVS of each drawn cell in its own configuration (split_dac 422
       devices, split_sampler 12, split_timing 104), and jabsar.toml's
       values unchanged, in the CI run of 9776d4b
   * - 27
     - Every row of the variant on the whole extracted block would cost
       about 220 CPU minutes more, because the offset rows run 150
       mismatch samples.
     - serious
     - Converting rows on the block, comparator rows on the core fixture
       with the block's extracted top load, and a short AC row of the top
       cell.
     - next step, the top cell: today the converting rows run on the
       extracted leaves joined by the schematic's wiring; CI CPU time in
       the README
   * - 28
     - The block had no power-down input, so in single-shot idle the top
       plates and va would float and PA1 would lift PA2's inputs through
       Cos1.
     - serious
     - bias_en is a port of jabsar_split_adc: it pulls the bias node to
       vss through the drawn timing cell and holds S1, S2 and the top
       resets closed and the sampler open.
     - single_first, single_second, wake_bias, analog_idle_power and
       idle_power on the extracted leaves at every corner in the CI run of
       9776d4b; on the whole block, the next step
   * - 29
     - One slice placed eleven times does not match a schematic whose
       sub-array drivers have no enable and other widths.
     - minor
     - The schematic uses the main slice for every bit, the sub-array bits
       with the enable tied high, and the n side's ten inverters stand in
       a row of their own inside the DAC, which takes the one trial bus
       dp[9:0].
     - LVS of split_dac (422 devices); va_low, va_high and
       conversion_boundary on the drawn DAC in the CI run of 9776d4b
   * - 30
     - The core's inp (top_n) lies left and the array's top_n exit right,
       so the two top routes would cross and could not be shielded.
     - minor
     - The core is placed mirrored in the top cell.
     - next step, the top cell: its LVS and its AC row of the top-plate
       capacitances
   * - 31
     - Metal4 straps across the block short to the array's vss ring and
       the core's straps; a line that steps once after release with
       0.05 fF of one-sided coupling leaves 0.23 mV of unstored offset;
       the vref peak is about 1.3 mA.
     - minor
     - Straps on metal5 and metal4 in the margins only; lines that switch
       after release couple to both sides alike within 0.02 fF; the vref
       trunk sized for the MSB trial.
     - In the drawn DAC, rst and rstb run along the axis between the two
       top resets and their extracted coupling to top_p and top_n differs
       by 0.012 fF; dac_settling on the drawn DAC with every plate on its
       vref trunk (split_dac.toml); DRC of each leaf. The straps and the
       block's vref trunk: next step, the top cell
