==========================================================
jabsar: 10-bit, 200 kS/s differential SAR ADC for SKY130
==========================================================

1 Description
=============

jabsar is a 10-bit, 200 kS/s fully differential successive-approximation ADC
hard block for SKY130 microcontrollers, built from 1.8 V devices only. It
converts a differential input of ±1.2 V against a 1.2 V reference with
bottom-plate sampling onto a binary array of 1024 MIM units on each side,
and puts out offset binary. A conversion takes 12 cycles of a 2.4 MHz clock.

The comparator cancels its own offset. Two open-loop preamplifiers store
their output offsets on MIM capacitors and drive a StrongARM latch. Each
preamplifier is an nfet_01v8_lvt pair loaded by diode-connected pfet_01v8
devices in parallel with a cross-coupled pfet_01v8 pair of 0.75 times their
width, so the gain (about 19 dB a stage) is set by a finger count and the
net load conductance stays positive.

The design has no feedback amplifier and no self-biased block. The bias
current enters at the ibias pin, so no stability or start-up figure applies.

The main figures are listed below, each at its worst corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - Resolution, sample rate
     - 10 bit, 200 kS/s
     - design
   * - ENOB, near-Nyquist sine, -0.1 dBFS
     - 9.93 bit
     - model, ff_hot
   * - Code error, eight held inputs
     - 0 LSB
     - transistors, every corner
   * - Comparator offset, 30 mismatch samples
     - 0.52 mV
     - extracted core, ss_cold
   * - Power at 1.8 V, 27 °C, 200 kS/s
     - 50.3 µW
     - transistors and flow
   * - Idle power in single-shot mode, 1.8 V, 27 °C
     - 0.184 µW
     - transistors and flow
   * - Comparator core area
     - 2717 µm²
     - layout

2 Block diagram
===============

The block diagram below shows one conversion path. The n side mirrors the p
side and takes the inverted bits.

::

   vinp -[jabsar_sampler p]-- bottom plates -[jabsar_dac p]-- top_p --+
                                                                       |  +----- jabsar_comparator ------+
                                                                       +--+ PA1 -Cos1- PA2 -Cos2- latch  +-- comp
                                                                       |  |  (S1 to vcm)  (S2 to vcm)    |
   vinn -[jabsar_sampler n]-- bottom plates -[jabsar_dac n]-- top_n --+  +------- ibias mirror ---------+
               ^ trk                 ^ rst, en, bits           ^ s1 s2 strobe
               +---------- jabsar_timing <-- sample, strobe <-- jabsar_sar (controller)
                                                  dac_p, ~dac_p <--+

3 Pins
======

The pins of the block are listed below with the source impedance that the
benches drive them through.

.. list-table::
   :header-rows: 1
   :widths: 16 12 30 42

   * - Pin
     - Direction
     - Level
     - Bench source
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
     - ideal supply
   * - vref
     - input
     - 1.2 V
     - 1.2 V through 10 Ω, 100 nF to vss at the pin
   * - vcm
     - input
     - 0.8 V
     - 0.8 V through 100 Ω, 10 nF to vss at the pin
   * - vinp, vinn
     - input
     - 0 V to 1.2 V each, common mode 0.6 V
     - 1 kΩ each
   * - ibias
     - input
     - 2 µA into the pin
     - current source from vdd with 10 MΩ in parallel
   * - clk
     - input
     - 2.4 MHz, 50 % duty
     - 1 ns edges
   * - rst_n
     - input
     - active low
     - 1 ns edges
   * - data[9:0], valid
     - output
     - vdd logic
     - 10 fF load each
   * - single
     - input
     - vdd logic, static
     - 0 V (free-running) or vdd (single-shot)
   * - start
     - input
     - vdd logic, synchronous to clk
     - 1 ns edges
   * - busy
     - output
     - vdd logic
     - 10 fF load
   * - bias_en
     - controller output, block input
     - vdd logic
     - drives the block and the chip's bias generator, modelled as a pfet
       mirror from vdd switched by bias_en

4 Operation and timing
======================

The output code of a differential input Vd = vinp - vinn is
clamp(floor(Vd / LSB) + 512, 0, 1023) with LSB = 2·vref / 1024 = 2.34375 mV.
The controller works on both clock edges, and a conversion runs as listed
below.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Cycle
     - Rising edge
     - Falling edge
   * - 0
     - sample rises and the DAC takes the MSB trial code, data and valid
       show the previous conversion
     -
   * - 1
     - sample falls, and S1, S2, the top-plate reset and the sampler open
       in that order
     -
   * - 2 to 11
     - strobe rises and the latch decides
     - comp is taken as bit 11 - cycle, strobe falls and the next trial is
       set

The top-plate reset opening defines the sampling instant. comp is 1 when
v(top_n) is above v(top_p), that is when the input is at or above the trial
level, and the trial bit is then kept. After reset every output is low and
every DAC bit is 0, and the first rising edge after reset starts cycle 0.
Reset may be asserted at any time, and a conversion that it cuts short is
lost.

The release steps and the gap between the sampler and the bottom-plate
switches are at least 2 ns at every corner (section 5).

4.1 Single-shot mode
--------------------

With single high the block converts once for each start and powers its
comparator down in between. The controller then idles with sample, strobe
and every p-side DAC bit low and its clock stopped by a kit clock gate, and
bias_en low holds the bias node at vss and S1, S2 and the top-plate resets
closed with the samplers open. A rising edge of clk with start high while
idle starts one wake cycle with the bias on and nothing else changed, then
cycles 0 to 11 as above. At the next rising edge data and valid update and
busy and bias_en fall. That edge does not look at start, so a start held
high converts back to back. valid stays high until the next start edge.

.. code-block:: text

   rising edge   n-1   n     n+1   n+2   ...   n+12  n+13  n+14  n+15  ...   n+27
   state         idle  wake  cyc0  cyc1  ...   cyc11 idle  wake  cyc0  ...   idle
   start         __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________
   busy          ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
   bias_en       ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
   sample        ____________/‾‾‾‾‾\_____________________________/‾‾‾‾‾\___________
   valid         ____________________________________/‾‾‾‾‾\_________________/‾‾‾‾‾

The cycle counts and rates of both modes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Conversion
     - Clock cycles
     - Rate
   * - free-running
     - 12
     - 200 kS/s
   * - single-shot, start edge to valid
     - 13
     - 184 kS/s at most
   * - single-shot, start held high
     - 14
     - 171 kS/s

5 Electrical characteristics
============================

The figures below come from one ``bash .ci/run`` in a fresh clone of commit
4dfbf48 of the project on 2026-12-24, which runs ``signoff run`` on every
configuration in signoff/, unless a row names another run. Corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V,
-40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, low).
The source column says what was simulated: *extracted core* is the drawn
comparator from its layout, *transistors* is the whole converter with the
extracted comparator and the DAC, sampler and timing cells from their
schematics with estimated wire loads, and *model* is the real-number model
with parameters from block runs at that corner.

5.1 Converter
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source (bench)
   * - Code error, eight held inputs from 2 % to 98 % of full scale
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ±2 LSB
     - transistors (converter)
   * - Code error under mismatch, 5 samples, ten inputs
     - 0 LSB
     - 0 LSB
     -
     - ±2 LSB
     - transistors (converter)
   * - Code error of codes 20 and 1003, each converted straight after the
       other
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ±2 LSB
     - transistors (back_to_back)
   * - ENOB, 64-word coherent sine at 96.875 kHz, each word from reset
     - 10.01 bit (model 9.99 bit)
     -
     -
     -
     - transistors and model (make sine)
   * - ENOB, 4096 points, 99.56 kHz, -0.1 dBFS, worst of five DAC mismatch
       seeds
     - 9.94 bit
     - 9.94 bit
     - 9.93 bit
     - ≥ 9.0 bit (9.5 stretch)
     - model (model)
   * - SINAD, same record
     - 61.56 dB
     - 61.57 dB
     - 61.49 dB
     -
     - model (model)
   * - SFDR, same record
     - 83.4 dB
     - 81.7 dB
     - 84.4 dB
     -
     - model (model)
   * - DNL, ramp histogram of 32 hits a code
     - -0.13 to +0.16 LSB
     - -0.13 to +0.16 LSB
     - -0.13 to +0.16 LSB
     -
     - model (make linearity)
   * - INL, end-point fit
     - -0.11 to +0.14 LSB
     - -0.11 to +0.12 LSB
     - -0.15 to +0.16 LSB
     -
     - model (make linearity)
   * - Missing codes
     - 0
     - 0
     - 0
     -
     - model (make linearity)
   * - Model code minus transistor code, eight held inputs
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ±1 LSB
     - model and transistors (agreement)
   * - Power from vdd, vref, vcm and ibias
     - 38.4 to 41.2 µW
     -
     -
     - 
     - transistors (converter)
   * - Controller power, OpenSTA default activity
     - 9.13 µW
     -
     -
     -
     - routed controller (flow)
   * - Total power
     - 50.3 µW
     -
     -
     - ≤ 250 µW
     - sum of the two rows above

The DNL, INL and missing codes come from ``make linearity`` of 2026-12-23
(doc/linearity.rst), which takes each corner's parameters from its own
``signoff sim signoff/jabsar.toml model`` run. The power row of the
specification (≤ 250 µW) is judged by sign-off on the transistor figure
alone, 41.2 µW at worst, and the controller's share from the flow brings it
to 50.3 µW.

5.2 Comparator
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source (bench)
   * - Input offset after storage, 30 mismatch samples
     - -0.17 to 0.50 mV
     - -0.20 to 0.52 mV
     - -0.20 to 0.50 mV
     - ±1.5 mV
     - extracted core (offset)
   * - Input offset of the drawn core alone, no mismatch drawn
     - 0.138 mV
     - 0.108 mV
     - 0.137 mV
     - ±0.5 mV
     - extracted core (offset, comparator.toml)
   * - Input offset with ±0.9 mV on PA1 during storage, 30 samples a sign
     -
     - -0.20 to 0.52 mV
     -
     - ±1.5 mV
     - extracted core (offset_shift)
   * - Input noise, amplifying state (.noise estimate)
     - 87.9 µV
     - 77.1 µV
     - 99.0 µV
     -
     - extracted core (model)
   * - Input noise of a decision (estimate)
     - 128.2 µV
     - 112.4 µV
     - 144.7 µV
     - ≤ 300 µV
     - extracted core (model)
   * - PA1 gain
     - 19.22 dB
     - 18.66 dB
     - 19.23 dB
     - ≥ 15 dB
     - extracted core (preamp)
   * - PA2 gain
     - 19.30 dB
     - 18.75 dB
     - 19.29 dB
     - ≥ 15 dB
     - extracted core (preamp)
   * - Net load conductance, each stage
     - 9.60 µS
     - 11.45 µS
     - 8.65 µS
     - > 0
     - extracted core (preamp)
   * - Resolve time, 0.9 mV after full scale of the other sign
     - 107.3 ns
     - 105.1 ns
     - 108.7 ns
     - ≤ 200 ns
     - extracted core (resolve)
   * - Peak of the latch inputs over a conversion
     - 1.504 V
     - 1.540 V
     - 1.473 V
     - ≤ 1.98 V
     - transistors (converter)

ngspice's devices are silent in transient, so the noise is an estimate from
``.noise``. The amplifying-state figure integrates the output noise at the
latch inputs from 100 kHz to 10 GHz with S1 and S2 open and refers it to
the input by the gain at 100 kHz. The noise of a decision counts it twice,
because the offset storage samples the same noise once more, and adds the
kT/C of Cos1 and Cos2 referred through the preamplifier gains.

5.3 Sampler, DAC and timing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source (bench)
   * - Spread of R_on·C over 0 V to 1.2 V, worst bit
     - 0.18 ns
     - 0.99 ns
     - 0.10 ns
     - ≤ 1.5 ns
     - schematic (sampler)
   * - Top-plate reset R_on at vcm
     - 15.8 Ω
     - 81.4 Ω
     - 11.2 Ω
     - ≤ 100 Ω
     - schematic (reset)
   * - Shortest release step
     - 4.94 ns
     - 7.94 ns
     - 3.73 ns
     - ≥ 2 ns
     - schematic (timing)
   * - Sampler to bottom-plate switch gap
     - 3.91 ns
     - 5.12 ns
     - 3.34 ns
     - ≥ 2 ns
     - schematic (timing)
   * - Top-plate capacitance outside the array, each side
     - 368 fF
     - 375 fF
     - 373 fF
     -
     - schematic DAC, extracted core (model)

5.4 Controller
--------------

The controller is taken through the stock OpenROAD flow on sky130hd by
flow/run_flow.sh (the flow bench), with the ss -40 °C 1.60 V and ff -40 °C
1.95 V libraries and a 5 % derate, and timed at each corner alone on its
extracted parasitics.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Parameter
     - Value
     - Limit
   * - Routing, DRC, antenna and open-net violations
     - 0
     - 0
   * - Worst setup slack (slow corner)
     - 15.1 ns
     - ≥ 0
   * - Worst hold slack (fast corner)
     - 0.170 ns
     - ≥ 0
   * - Cells, including 72 well taps
     - 304
     -
   * - Cell area
     - 2592 µm²
     -
   * - Failed checks of the self-checking testbench around the model
     - 0 of 748 236
     - 0
   * - Unknown output bits after reset, Icarus
     - 0
     - 0

5.5 Single-shot mode
--------------------

Each single-shot run (benches/single.sp and single_split.sp) idles the
block from reset for 20.4 µs with its bias off, converts the held input vd
on a start, and converts -vd straight after, with start held high. The
chip's bias generator is a gated pfet mirror in the bench. Both variants
are listed as binary / split.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source (bench)
   * - Code error of the first conversion after 20.4 µs of idle, eight
       held inputs
     - 0 / 0 LSB
     - 0 / 0 LSB
     - 0 / 0 LSB
     - ±2 LSB
     - transistors (single)
   * - Code error of the second conversion, -vd, 14 cycles later
     - 0 / 0 LSB
     - 0 / 0 LSB
     - 0 / 0 LSB
     - ±2 LSB
     - transistors (single)
   * - Bias node at the end of the wake cycle, against its settled value
     - within 6e-6 %
     - within 5e-6 %
     - within 6e-5 %
     - ±1 %
     - transistors (single)
   * - Idle power of the block, eight inputs (tt: vd = 0.165234)
     - 0.0222 / 0.0218 µW
     -
     - 0.427 to 0.615 / 0.425 to 0.614 µW
     - ≤ 1 µW at ff_hot
     - transistors (single; flow at tt)
   * - Idle power of the routed controller, clock gated
     - 0.162 µW
     -
     -
     -
     - routed controller (flow, VCD of its final netlist)
   * - Idle power, block and controller
     - 0.184 / 0.183 µW
     -
     -
     - ≤ 1 µW
     - transistors and routed controller (flow)

The block's idle power is the pins' power over the last 2.5 µs of the run,
at least 2 µs after valid, with vdd, vref, vcm and the current into ibias
read between the decoupled pins and the block. At tt the flow bench runs
the single-shot deck at vd = 0.165234 (0.0222 / 0.0218 µW) and adds the
controller's idle power, of which 1.2 nW is leakage, 62.2 nW the clock gate
and 98.3 nW the clock net up to it. At ff_hot most of the block's
idle power is the leakage of five standard pfets in the drawn comparator
core's latch and buffer (doc/failures.rst, section 5.1). A single
conversion takes 13 cycles from the start edge (184 kS/s at most), and back
to back 14 (171 kS/s).

6 Curves
========

The curves below are drawn by doc/plot_datasheet.py (``make datasheet-plots``
of 2026-12-23) from the model's runs at tt of ``make linearity`` and from
``signoff sim signoff/jabsar.toml preamp`` and ``resolve`` at tt on the extracted
core.

.. figure:: datasheet_spectrum.png

   Output spectrum of the model at tt, worst DAC mismatch seed.

.. figure:: datasheet_linearity.png

   DNL and INL of the model at tt.

.. figure:: datasheet_preamp_step.png

   Step response of both preamplifiers to a 0.5 mV input step after offset
   storage. PA2 settles within about 80 ns of the step.

.. figure:: datasheet_recovery.png

   Recovery of the comparator from a -1.2 V decision to a +0.9 mV input, on
   the first run of the resolve bench (a 400 ns interval).

.. figure:: datasheet_sine.png

   Spectra of a 64-word coherent sine at 96.875 kHz and -0.1 dBFS at tt,
   each word converted from reset on transistors (left) and in the model on
   the same words (right), for both variants (``make sine`` on commit
   a798cb4, doc/sine.rst).

.. figure:: jabsar_comparator_layout.png

   Comparator core layout, 44.92 µm × 60.49 µm.

7 Split-DAC variant
===================

The split variant has the same pins, controller, timing and comparator core,
and converts with the same transfer. Each side samples onto a main array of
32 MIM units of 2.5 µm × 2.5 µm (bits 9 to 5 and a terminating unit) and
resolves bits 4 to 0 on a sub-array of 31 units behind a bridge capacitor.
The sub-array holds its bit-0 level while sampling (p at vss, n at vref),
and its top plate va is reset to the same level, so it holds no charge at
release. The arrays of both sides, the bridges and the va resets are one
drawn cell, jabsar_split_array, of 6513 µm².

The figures below come from the same CI run, ``signoff run
signoff/jabsar_split.toml`` and ``signoff run signoff/split_array.toml``,
with the array and the comparator core simulated from their extracted
layouts and the DAC cells, samplers and timing from their schematics.

7.1 Converter
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source (bench)
   * - Code error, eight held inputs from 2 % to 98 % of full scale
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ±2 LSB
     - transistors (converter)
   * - Code error under mismatch, 5 samples, codes 31, 32, 511, 512, 991
       and 992
     - 0 LSB
     - 0 LSB
     -
     - ±2 LSB
     - transistors (converter)
   * - Code error of codes 20 and 1003, each converted straight after the
       other
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ±2 LSB
     - transistors (back_to_back)
   * - ENOB, 64-word coherent sine at 96.875 kHz, each word from reset
     - 10.06 bit (model 9.96 bit)
     -
     -
     -
     - transistors and model (make sine)
   * - ENOB, 4096 points, 99.56 kHz, -0.1 dBFS, worst of five DAC mismatch
       seeds
     - 9.85 bit
     - 9.85 bit
     - 9.80 bit
     - ≥ 9.0 bit (9.5 stretch)
     - model (model)
   * - SFDR, same record
     - 77.4 dB
     - 76.3 dB
     - 76.3 dB
     -
     - model (make linearity)
   * - DNL, ramp histogram of 32 hits a code
     - -0.34 to +0.19 LSB
     - -0.50 to +0.16 LSB
     - -0.22 to +0.25 LSB
     -
     - model (make linearity)
   * - INL, end-point fit
     - -0.29 to +0.32 LSB
     - -0.37 to +0.31 LSB
     - -0.33 to +0.30 LSB
     -
     - model (make linearity)
   * - Model code minus transistor code, eight held inputs
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ±1 LSB
     - model and transistors (agreement)
   * - Power from vdd, vref, vcm and ibias
     - 34.8 to 35.5 µW
     -
     -
     - ≤ 250 µW
     - transistors (converter)
   * - Lowest and highest va from release to the end of a conversion
     - -0.059 V, 1.250 V
     - -0.055 V, 1.248 V
     - -0.061 V, 1.254 V
     - ≥ -0.15 V, ≤ 1.35 V
     - transistors (converter)
   * - Off current of the va resets, va at code 31 and 0.15 V beyond vss
       and vref
     -
     -
     - 0.215 nA
     - ≤ 0.5 nA
     - extracted array (va_leak)

The DNL, INL and SFDR come from ``make linearity`` of 2026-12-23
(doc/linearity_split.rst). The DNL's largest step sits at the MSB carry,
where unit mismatch acts most (0.18 % a unit, about 0.32 LSB at 1 sigma).
With the controller's 9.13 µW from the flow the split variant draws
44.7 µW at most.

7.2 Comparator on the split top plates
--------------------------------------

The comparator benches load the core with the split array's top plates and
reset gates, about 0.5 pF a side against 9.5 pF in the binary variant.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source (bench)
   * - Input offset after storage, top-plate difference, 30 mismatch
       samples
     - -0.10 to 0.50 mV
     - -0.14 to 0.49 mV
     - -0.07 to 0.52 mV
     - ±1.5 mV
     - extracted core and array (offset)
   * - Input offset after storage, input-referred, the same samples
     - -0.30 to 0.52 mV
     - -0.33 to 0.48 mV
     - -0.30 to 0.55 mV
     - ±1.5 mV
     - extracted core and array (offset)
   * - Input offset with ±0.9 mV on PA1 during storage, 30 samples a sign
     -
     - -0.13 to 0.50 mV
     -
     - ±1.5 mV
     - extracted core and array (offset_shift)
   * - PA1 gain
     - 19.08 dB
     - 18.59 dB
     - 19.02 dB
     - ≥ 15 dB
     - extracted core (preamp)
   * - PA2 gain
     - 19.00 dB
     - 18.56 dB
     - 18.90 dB
     - ≥ 15 dB
     - extracted core (preamp)
   * - Net load conductance, each stage
     - 9.60 µS
     - 11.45 µS
     - 8.65 µS
     - > 0
     - extracted core (preamp)
   * - Resolve time, 0.9 mV after full scale of the other sign
     - 105.9 ns
     - 105.1 ns
     - 107.2 ns
     - ≤ 200 ns
     - extracted core (resolve)
   * - Input noise of a decision (estimate)
     - 128.3 µV
     - 112.5 µV
     - 144.9 µV
     - ≤ 300 µV
     - extracted core (model)
   * - Peak of the latch inputs over a conversion
     - 1.504 V
     - 1.539 V
     - 1.473 V
     - ≤ 1.98 V
     - transistors (converter)

7.3 Sampler, DAC, array and timing
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source (bench)
   * - Spread of R_on·C over 0 V to 1.2 V, worst main bit
     - 0.15 ns
     - 0.83 ns
     - 0.09 ns
     - ≤ 1.5 ns
     - schematic (sampler)
   * - Top-plate reset R_on at vcm
     - 118.7 Ω
     - 623.5 Ω
     - 83.9 Ω
     - ≤ 1.2 kΩ
     - schematic (reset)
   * - Shortest release step
     - 4.98 ns
     - 7.92 ns
     - 3.73 ns
     - ≥ 2 ns
     - schematic (timing)
   * - Sampler to bottom-plate switch gap
     - 3.87 ns
     - 5.06 ns
     - 3.32 ns
     - ≥ 2 ns
     - schematic (timing)
   * - Worst main-array bit weight error, top held
     - 0.028 LSB
     - 0.024 LSB
     - 0.034 LSB
     - ≤ 0.25 LSB
     - extracted array (split_array)
   * - Worst sub-array bit weight or 31-to-32 step error, top held
     - 0.019 LSB
     - 0.128 LSB
     - 0.170 LSB
     - ≤ 0.25 LSB
     - extracted array (split_array)

7.4 Curves
----------

The curves below are drawn by doc/plot_datasheet.py from the split
variant's model runs at tt of ``make linearity`` of 2026-12-23.

.. figure:: datasheet_split_spectrum.png

   Output spectrum of the split variant's model at tt, worst DAC mismatch
   seed.

.. figure:: datasheet_split_linearity.png

   DNL and INL of the split variant's model at tt.

.. figure:: jabsar_split_array_layout.png

   Split array layout, both sides, 112.20 µm × 58.05 µm.
