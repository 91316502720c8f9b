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
A split-capacitor variant with the same pins, controller, timing and
comparator core is described in section 5. Its array, DAC switches,
samplers and timing are drawn, as the comparator core is (section 6), and
its top cell, which joins them, is not drawn yet.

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

The cells are hand-written SPICE subcircuits in cells/, one a file. Every
device of the comparator core is listed a finger an instance, as drawn,
because the kit's models are binned on finger width and each finger draws
its own mismatch. The cells of both variants are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Cell
     - Function
   * - jabsar_adc
     - top level, wiring only; the n-side DAC takes the inverted bits
   * - jabsar_sampler
     - one lvt transmission gate a bottom plate, sized with its capacitor
   * - jabsar_dac
     - 1024 cap_mim_m3_1 units of 2 µm × 2 µm, vref and vss switches with
       break-before-make drivers, lvt top-plate reset to vcm
   * - jabsar_preamp
     - one preamplifier stage, 8 µA tail, both loads in 1 µm fingers (eight
       diode, six cross-coupled, r = 0.75), lvt clamp diodes across the
       outputs
   * - jabsar_latch
     - StrongARM latch, NOR SR latch and buffer
   * - jabsar_comparator
     - drawn core: both preamps, Cos1 and Cos2 with S1 and S2 and half-size
       dummies, the latch and the ibias mirror
   * - jabsar_timing
     - release order S1, S2, top-plate reset, sampler, bottom-plate enable,
       and the strobe buffer
   * - jabsar_split_adc
     - top level of the split variant, wiring only, with an estimated
       top-plate route of 20 fF a side until the top cell is drawn
   * - jabsar_split_sampler
     - drawn: one side's six lvt transmission gates, one a main-array
       bottom plate
   * - jabsar_split_dac
     - drawn: both sides' bit slices (jabsar_split_slice, a vref pfet, a
       vss nfet and the break-before-make driver with its enable), one for
       every main and sub-array bit, the n side's ten inverters, and both
       lvt top-plate resets to vcm
   * - jabsar_split_timing
     - drawn: the split variant's copy of jabsar_timing, with its drivers
       sized for the split loads and no wire estimates
   * - jabsar_split_array
     - drawn arrays of both sides: main and sub-array units of
       2.5 µm × 2.5 µm, the bridges and the va resets
   * - rtl/jabsar_sar.sv
     - conversion controller, run inside ngspice through d_cosim and
       Verilator, and taken through the stock OpenROAD flow on sky130hd by
       flow/run_flow.sh
   * - model/jabsar_model.sv
     - real-number model of the whole block for the chip's simulations, with
       the controller inside and its parameters from block runs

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

The split variant's block takes the controller's trial bits as one bus
dp[9:0] and inverts them for the n side inside jabsar_split_dac. Its benches
drive dp[9:0], sample, strobe and bias_en from the controller's bridges
through the kit's sky130_fd_sc_hd__buf_2 on a supply of their own at the
corner's vdd, and comp drives the input of another buf_2
(benches/pins_split.inc), so the block's digital pins see a standard cell's
edges and loads.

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
     - sample falls, and jabsar_timing releases S1, S2, the top-plate reset
       and the sampler in that order, each step at least 2 ns after the last
     -
   * - 2 to 11
     - strobe rises and the latch decides
     - comp is taken as bit 11 - cycle, strobe falls and the next trial is
       set

The top-plate reset opening defines the sampling instant. comp is 1 when
v(top_n) is above v(top_p), that is when the input is at or above the trial
level, and the trial bit is then kept. The converter bench converts inputs
of both signs. After reset the controller holds sample and strobe low, every
output low and every DAC bit at 0, and the first rising edge after reset
starts cycle 0. Reset may be asserted at any time, and a conversion that it
cuts short is lost.

The release steps and the gap between the sampler and the bottom-plate
switches are at least 2 ns at every corner (section 9.3).

4.1 Single-shot mode
--------------------

With single high the block converts once per start and powers its
comparator down in between. Free-running (single low) is the default and
behaves as above, with bias_en held high. The mode adds the pins below to
both variants, the controller and the model.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Pin
     - Function
   * - single
     - 0 free-running, 1 single-shot
   * - start
     - a rising edge of clk with start high while idle starts a conversion
   * - busy
     - high from the start edge to the edge at which valid rises
   * - bias_en
     - high while the comparator needs its bias: always when free-running,
       from the wake cycle to valid in single-shot mode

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

5 Split-capacitor DAC
=====================

The split variant has the same pins, controller, timing and comparator core,
and converts with the same transfer. It follows the capacitor DAC of "Design
of a 12-bit, Ultra-low Power Successive Approximation Analog-to-Digital
Converter" (master's thesis, National Chiao Tung University, 2008),
section 3.1.2. On each side a main array of 2.5 µm × 2.5 µm units (14.0 fF) holds
bits 9 to 5 (16, 8, 4, 2 and 1 units) and a terminating unit, and its top
plate is top. A sub-array of the same units holds bits 4 to 0 (16 to 1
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

The two variants are compared below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Item
     - Binary
     - Split
   * - Capacitors a side
     - 1024 units of 9.25 fF
     - 32 main and 31 sub-array units of 14.0 fF, and Cb
   * - Capacitance at top
     - about 9.5 pF
     - about 0.5 pF
   * - Top-plate reset at vcm, ss_cold
     - nfet 120/0.15 and pfet 60/0.35 (81 Ω)
     - nfet 16/0.15 and pfet 8/0.35 (624 Ω)
   * - Bottom-plate switches
     - scaled with each bit
     - nfet 0.42/1 and lvt pfet 1/0.35 on every bit
   * - kT/C referred to the input
     - 29 µV
     - about 150 µV
   * - MIM area, both sides, with the dummy ring
     - about 21 000 µm²
     - 6513 µm² drawn

Every bottom-plate switch of the split DAC has the same size. The long nfet
slows a falling plate to the pace of a rising one, because a plate floats in
the break-before-make gap and a fast neighbour would otherwise drag it, and
va with it, below vss (*jabsar design failures*, section 4.1).

6 Layouts
=========

6.1 Comparator core
-------------------

The comparator core is drawn by one Magic script, layout/jabsar_comparator.tcl,
from the kit's device generators, and ``make layout`` writes it to
build/layout/jabsar_comparator.gds, which is not committed. The configuration
signoff/comparator.toml (kind analog) holds it to zero DRC errors in the kit's
KLayout deck and in Magic's full rules, to an LVS match with the schematic, and
to its locked row on the extracted core alone. In the CI run of 4dfbf48
(section 9) it measured 2717.2 µm² (44.92 µm × 60.49 µm) with 269.3 fF of
extracted wiring capacitance.

.. figure:: jabsar_comparator_layout.png

   Comparator core layout, 44.92 µm × 60.49 µm.

The matched groups are placed as listed below, symmetric about the block's
axis, and the clock lines (s1, s1b, s2, s2b) run below the storage nodes.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Arrangement
   * - Input pair of each preamp
     - dummy, A B B A, dummy in one diffusion, each letter two 2.5/0.5
       fingers, A gates contacted above and B gates below
   * - Diode loads
     - dummy, A4 B4 B4 A4, dummy in 1/1 fingers
   * - Cross-coupled loads
     - dummy, A3 B3 B3 A3, dummy in 1/1 fingers on the diode row's column
       grid
   * - Tails and bias
     - four 2/1 fingers with end dummies, the bias leg alike in its own ring
   * - Clamp diodes
     - mirror images beside the input pair, each in its own ring
   * - Cos1, Cos2
     - side by side about the axis, top plates toward the amplifier
   * - S1, S2
     - switch and half-size dummy in one ring a side, mirror images
   * - Latch
     - input pair A B B A with end dummies, StrongARM devices and inverters
       mirrored about the axis

The routes are not exact mirror images everywhere. in2p enters the second
preamp's input pair on its upper gate bar and in2n on its lower one, and latp
and latn reach the latch's pair the same way, each pair with equal lengths.
The load rows feed outp through two metal2 taps and outn through one. The
output trunks and the latch's setb and rstb tracks start and end at
different heights on the two sides. The latch's single output buffer and its
NOR latch are not symmetric, and the StrongARM upper devices and the SR
latch have no dummies.

6.2 Split array
---------------

The split variant's capacitor arrays of both sides, with the bridges and the
va resets, are drawn by layout/jabsar_split_array.tcl into one cell, which
``make layout`` writes to build/layout/jabsar_split_array.gds. The
configuration signoff/split_array.toml (kind analog) holds it to zero DRC
errors in both decks, to an LVS match and to two rows of its own on the
extracted array alone, from benches/split_array.sp: every main-array bit
weight and every sub-array bit weight, with the step from code 31 to 32,
within a quarter LSB, with the top plates held. The cell measures 6513.2 µm²
(112.20 µm × 58.05 µm) with 416.0 fF of extracted wiring capacitance.

.. figure:: jabsar_split_array_layout.png

   Split array layout, both sides, 112.20 µm × 58.05 µm.

The p side lies left of the axis and the n side is its mirror image. The
arrangement of one side is listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Group
     - Arrangement
   * - Dummy ring
     - one unit all round each side, both plates on vss, the two inner
       columns back to back at the axis
   * - Main array
     - four rows, columns 9 8 9 7 x 9 8 9 where x holds 6, 5, t, 6, so bits
       9 and 8 share the array's centre
   * - Bridge row
     - dummies and Cb, below a vss metal3 shield that parts it from the main
       array
   * - Sub-array
     - four rows, columns 4 3 4 2 x 4 3 4 where x holds a spare dummy, 1, 0,
       1
   * - Top wiring
     - metal4 straps over every main column for the full height, risers in
       every gap between facing top plates, joined below the main array
       where no bottom line passes, exit beyond the ends of the buses
   * - Bottom lines
     - via2 to metal2 under the contact strips, then metal3 buses: main bits
       along the top edge, sub-array bits along the bottom edge
   * - va
     - metal4 over the sub-array columns only, to the reset beside the outer
       ring column in its own tap ring

Wiring between top and a main bottom line adds to that bit's weight alone,
so it is drawn the same for every unit (1.054 to 1.073 fF a unit). The
bridge is 2.72 µm × 2.38 µm, sized on the extracted array so that the step
from code 31 to 32 is exact at tt. The fixed wiring against the MIM's
capacitance corners leaves that step at -0.13 LSB at ss_cold and +0.17 LSB
at ff_hot.

6.3 Split DAC switches
----------------------

The split variant's bottom-plate switches, their drivers, the n side's
inverters and both top-plate resets are drawn by layout/jabsar_split_dac.tcl
into one cell, build/layout/jabsar_split_dac.gds, which measures 4001.6 µm²
(131.20 µm × 30.50 µm). One bit slice, the subcircuit jabsar_split_slice
(a vref pfet, a vss nfet and the break-before-make driver with its enable,
18 devices), is drawn once and placed eleven times a side, and the
schematic uses the same slice for every bit: the sub-array bits take it
with the enable tied high and the terminating unit with its trial bit tied
to its sampling level. The configuration signoff/split_dac.toml (kind
analog) holds the cell to zero DRC errors in both decks, to an LVS match
(422 devices) and to two rows of its own on the extracted cell at every
corner, from benches/split_dac.sp. The bench loads the cell with its
neighbours from their schematics (the split array, both samplers open and
the comparator core), drives dp[9:0] through the kit's buf_2, and steps the
trial code both ways at four edges, one of which changes every bit while
the top plates move by one LSB.

.. figure:: jabsar_split_dac_layout.png

   Split DAC switches, both sides, 131.20 µm × 30.50 µm.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Group
     - Arrangement
   * - Slices
     - the p row on top and the n row upside down below it, so that both
       rows' trial bits face the middle band and the bottom plates leave
       on the outer edges (botp at the top, botn at the bottom); columns
       in the order 0 1 2 3 4 t 5 6 7 8 9, the same bit in both rows
   * - Slice
     - from the trial-bit edge: vdd tap, logic pfets, five metal3 tracks,
       logic nfets, vss tap, the vss switch, the vref switch in its own
       n-well under the metal4 vref trunk; the logic in eight columns of
       one nfet over one pfet with a shared gate
   * - Middle band
     - the ten inverters dn = not dp, one under each main and sub-array
       bit's column, the en and enb trunks, the dp tracks and the reset
       trunks rst and rstb on metal4 on either side of vcm
   * - Top-plate resets
     - mirrored at the left end, each an lvt nfet 16/0.15 and an lvt pfet
       8/0.35 on vcm
   * - Pins
     - dp, en, vref and the supplies at the right end, beside the most
       significant bits, which draw the most from vref

The reset trunks run along the axis between the two top_p and top_n
reset devices, so rst and rstb, which switch after release, couple to the
two top plates alike: the extraction gives 0.012 fF between the two sides'
sums.

6.4 Split sampler
-----------------

One side's six input switches are drawn by layout/jabsar_split_sampler.tcl
into build/layout/jabsar_split_sampler.gds, 86.3 µm² (12.95 µm × 6.67 µm),
which the variant places once a side. The six transmission gates stand in
one row, bit 9 on the left and the terminating unit on the right: the
nfets on a substrate tap strip with their gates on trk below them, the
pfets under an n-well tap strip with their gates on trkb above them, and vin
on metal1 between the rows, so one pin feeds all six. Each output rises on
metal2 in its column to the top edge, which faces the array's bus ends.
The configuration signoff/split_sampler.toml holds it to both DRC decks,
LVS and its own row sampler_tau_spread on the extracted cell, with the
array and the DAC from their schematics, at every corner;
jabsar_split.toml runs the same bench with every cell extracted.

.. figure:: jabsar_split_sampler_layout.png

   Split sampler, one side, 12.95 µm × 6.67 µm.

6.5 Split timing
----------------

jabsar_split_timing is the variant's own copy of jabsar_timing, with the
drivers of rst, trk and en sized for the split loads and no wire estimates;
jabsar_timing keeps its estimates for the binary variant. It is drawn by
layout/jabsar_split_timing.tcl into build/layout/jabsar_split_timing.gds,
2120.5 µm² (82.16 µm × 25.81 µm), in two rows of gates that share the vdd
rail. The lower row holds the drivers, with s1, s1b, s2, s2b and strobe_buf
leaving on the left edge towards the comparator and rst, rstb, trk, trkb and
en on the right edge towards the DACs and samplers. The upper row holds the
input, the release chain, the power-down and the hold latch. Each gate is a
column, an nfet and a pfet on one axis; every net other than a rail rises
on metal2 to its own metal3 track in the row's channel, and the release
chain's slow nodes have the first track to themselves. The configuration
signoff/split_timing.toml holds it to both DRC decks, LVS and two rows of
its own, release_step and closing_order, on the extracted cell driving the
variant's DAC, samplers, array and comparator core from their schematics;
jabsar_split.toml runs the same bench with every cell extracted.

.. figure:: jabsar_split_timing_layout.png

   Split timing, 82.16 µm × 25.81 µm.

Drawn, each delay cell of the release chain is about twice as slow as its
schematic (*jabsar design failures*, section 6.1), because the slow node's
wiring and its coupling to the cell's input and output about equal the
next gate's load. The release still holds every order and step of the
plan, and the shortest step is larger than on the schematic.

7 Real-number model
===================

model/jabsar_model.sv is a real-number SystemVerilog model of the whole block
with the block's pins (analog pins as reals) and the controller
rtl/jabsar_sar.sv inside it. At the fall of sample each bottom plate holds
its input less the tracking lag τ_k(v)·dv/dt of its sampler gate, and each
top plate takes the kT/C noise of its whole capacitance. At each rise of
strobe the top plates follow from the bit capacitances, the trial word and
the top-plate parasitic, and the comparator decides on
G2·(G1·(v_in - V_os + n_amp) + n_Cos1) + n_Cos2, where n_amp has √2 times the
amplifying-state noise (the stored copy adds the same again) and n_Cos1 and
n_Cos2 are the kT/C of the storage capacitors. Every random draw comes from a
fixed seed.

The parameters come from block runs at the corner that signoff sets, made by
model/run_model.py through the corner's header and netlist, with the
comparator core extracted. The block runs are listed below, and their
figures in section 9.6.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run
   * - bit capacitances and top-plate parasitic, each side
     - model/blocks/dac_weights.sp: AC with the top plates held (array
       capacitance) and floating (each bit's share, read by reciprocity from
       the bottom-plate currents with a unit current into the top plate),
       with the comparator and route load of the converter, once without
       mismatch and once for each of five fixed mismatch seeds
   * - τ_k(v) of every sampler gate, 0 to 1.2 V
     - benches/sampler.sp
   * - comparator offset V_os
     - benches/offset.sp
   * - G1, G2
     - benches/preamp.sp
   * - amplifying-state noise, Cos1, Cos2
     - model/blocks/comparator_noise.sp: ``.noise`` from 100 kHz to 10 GHz
       at the latch inputs with S1 and S2 held just below conduction, and
       the drawn storage capacitors

The command bench model converts a 4096-point sine at 2039/4096 of the
sample rate and -0.1 dBFS once for each mismatch seed and prints the worst
ENOB. The bench agreement converts each held input on the transistors and in
the model with that corner's parameters and prints the code difference.
``make linearity`` records the model's DNL and INL from a ramp histogram at
every corner in doc/linearity.rst and doc/linearity_split.rst.

The same model serves the split variant. Its parameter file adds the line
``sampled``, one flag a unit, and a unit that does not sample (the
sub-array's bits 4 to 0) holds its side's bit-0 level (vss on the p side,
vref on the n side) as its sampled level, with no tracking lag. The bit
capacitances are then the effective ones that a floating top plate sees,
which the same share measurement gives through the bridge.
``run_model.py --dac split`` takes the split decks in place of the binary
ones: benches/sampler_split.sp (main bits only), preamp_split.sp,
offset_split.sp and converter_split.sp, and model/blocks/dac_weights_split.sp
with the extracted array and the DAC cells' sub-array switches left off the
plates, which are driven by their sources.

8 Controller
============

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
testbench, runs in ``make test``.

flow/run_flow.sh (the flow bench) takes the controller through the stock
OpenROAD flow on sky130hd (flow/config.mk, flow/constraint.sdc) with the slow
(ss, -40 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) libraries, a 5 % derate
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

9 Electrical characteristics
============================

The figures below come from one ``bash .ci/run`` in a fresh clone of commit
4dfbf48 of the project on 2026-12-24 with an empty HOME, unless a row names
another run. It runs ``signoff run`` on signoff/comparator.toml, jabsar.toml,
jabsar_split.toml and split_array.toml side by side, and all four ended
SIGNOFF PASS. The CI run of 9776d4b on 2026-12-25, which section 10 quotes
for the split variant, read the binary variant's rows the same to the
digits given here. The figures are read from the runs' per-corner values
(spec/values.csv) and, for the model's own parameters, from the model bench's
log. Corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors
and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, low). Each parameter
names its sign-off row in parentheses.

The source column says what was simulated. *Extracted core* is the drawn
comparator from its layout, which is simulated so in every bench that
contains it. *Schematic* is the cell from its schematic, with estimated
wire loads for the DAC, sampler and timing cells. *Transistors* is the whole converter with the extracted comparator and
the DAC, sampler and timing cells from their schematics with estimated wire
loads, and *model* is the real-number model with parameters from block runs
at that corner. The schematic figures of the comparator rows come from
``signoff sim signoff/jabsar.toml BENCH --corner C --schematic`` runs of the
same benches (offset with ``--samples 30``) on commit 2bb27e1, before the
benches' shared parts moved into include files, and were not repeated.

9.1 Converter
-------------

The converter figures of the binary variant are listed below.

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
       (conversion_typical at tt, conversion)
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ±2 LSB
     - transistors (converter)
   * - Code error under mismatch, 5 samples, ten inputs
       (conversion_mismatch)
     - 0 LSB
     - 0 LSB
     -
     - ±2 LSB
     - transistors (converter)
   * - Code error of codes 20 and 1003, each converted straight after the
       other (back_to_back)
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ±2 LSB
     - transistors (back_to_back)
   * - ENOB, 4096 points, 99.56 kHz, -0.1 dBFS, worst of five DAC mismatch
       seeds (enob, enob_stretch)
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
       (model_agreement)
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ±1 LSB
     - model and transistors (agreement)
   * - Power from vdd, vref, vcm and ibias (power)
     - 38.4 to 41.2 µW
     -
     -
     - ≤ 250 µW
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
     -
     - sum of the two rows above

The eight held inputs convert to their ideal codes (20, 160, 301, 441, 582,
722, 863 and 1003) at all three corners, each from the reset state, on the
transistors and in the model alike. The ten inputs of conversion_mismatch
(the held inputs and codes 511 and 512) convert to their ideal codes in all
five samples at tt and ss_cold. In every back_to_back run the first
conversion, from reset, and the second, of the opposite full scale, both
read their ideal codes.

The DNL, INL and missing codes come from ``make linearity`` of 2026-12-23
(*Model linearity*, binary variant), which takes each corner's parameters
from its own ``signoff sim signoff/jabsar.toml model`` run. The power row is
judged by sign-off at tt on the transistor figure alone, 41.2 µW at worst,
and the controller's share from the flow brings the block to 50.3 µW at
most. The sine on transistors is given in section 14.

9.2 Comparator
--------------

The comparator figures of the binary variant are listed below.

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
       (comparator_offset)
     - -0.17 to 0.50 mV
     - -0.20 to 0.52 mV
     - -0.20 to 0.50 mV
     - ±1.5 mV
     - extracted core (offset)
   * - Input offset after storage, 30 mismatch samples
     - -0.23 to 0.27 mV
     - -0.26 to 0.24 mV
     - -0.30 to 0.36 mV
     - ±1.5 mV
     - schematic (offset of 2bb27e1)
   * - Input offset of the drawn core alone, no mismatch drawn
       (core_offset, comparator.toml)
     - 0.138 mV
     - 0.108 mV
     - 0.137 mV
     - ±0.5 mV
     - extracted core alone (offset)
   * - Input offset with ±0.9 mV on PA1 during storage, 30 samples a sign
       (comparator_offset_shift)
     -
     - -0.20 to 0.52 mV
     -
     - ±1.5 mV
     - extracted core (offset_shift)
   * - Input noise of a decision, estimate (comparator_noise)
     - 128.2 µV
     - 112.4 µV
     - 144.7 µV
     - ≤ 300 µV
     - extracted core (model)
   * - PA1 gain (preamp1_gain)
     - 19.22 dB
     - 18.66 dB
     - 19.23 dB
     - ≥ 15 dB
     - extracted core (preamp)
   * - PA1 gain
     - 19.23 dB
     - 18.67 dB
     - 19.24 dB
     - ≥ 15 dB
     - schematic (preamp)
   * - PA1 gain of the drawn core alone (core_preamp1_gain,
       comparator.toml)
     - 19.22 dB
     - 18.66 dB
     - 19.23 dB
     - ≥ 15 dB
     - extracted core alone (preamp)
   * - PA2 gain (preamp2_gain)
     - 19.30 dB
     - 18.75 dB
     - 19.29 dB
     - ≥ 15 dB
     - extracted core (preamp)
   * - PA2 gain
     - 19.31 dB
     - 18.76 dB
     - 19.31 dB
     - ≥ 15 dB
     - schematic (preamp)
   * - Net load conductance, each stage (preamp1_conductance,
       preamp2_conductance)
     - 9.60 µS
     - 11.45 µS
     - 8.65 µS
     - > 0
     - extracted core and schematic (preamp)
   * - Resolve time, 0.9 mV after full scale of the other sign
       (resolve_time)
     - 107.3 ns
     - 105.1 ns
     - 108.7 ns
     - ≤ 200 ns
     - extracted core (resolve)
   * - Resolve time, 0.9 mV after full scale of the other sign
     - 77.2 ns
     - 77.6 ns
     - 78.6 ns
     - ≤ 200 ns
     - schematic (resolve)
   * - Peak of the latch inputs over a conversion (latch_input_peak)
     - 1.504 V
     - 1.540 V
     - 1.473 V
     - ≤ 1.98 V
     - transistors (converter)

ngspice's devices are silent in transient, so the noise is an estimate from
``.noise``. The amplifying-state figure (section 9.6) integrates the output
noise at the latch inputs from 100 kHz to 10 GHz with S1 and S2 open and
refers it to the input by the gain at 100 kHz. The noise of a decision
counts it twice, because the offset storage samples the same noise once
more, and adds the kT/C of Cos1 and Cos2 referred through the preamplifier
gains.

A mismatch sample of the extracted core is not the same draw as the sample
of that number on the schematic, because extraction renumbers the devices and
the draws fall on other fingers. Over the 30 samples the extracted offsets
average 0.03 to 0.05 mV above the schematic's at each corner, and their worst
case is 0.52 mV against 0.36 mV.

9.3 Sampler, DAC and timing
---------------------------

The sampler, DAC and timing figures of the binary variant are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source (bench)
   * - Spread of R_on·C over 0 V to 1.2 V, worst bit (sampler_tau_spread)
     - 0.18 ns
     - 0.99 ns
     - 0.10 ns
     - ≤ 1.5 ns
     - schematic (sampler)
   * - Top-plate reset R_on at vcm (reset_ron)
     - 15.8 Ω
     - 81.4 Ω
     - 11.2 Ω
     - ≤ 100 Ω
     - schematic (reset)
   * - Shortest release step (release_step)
     - 4.94 ns
     - 7.94 ns
     - 3.73 ns
     - ≥ 2 ns
     - schematic (timing)
   * - Sampler to bottom-plate switch gap (closing_order)
     - 3.91 ns
     - 5.12 ns
     - 3.34 ns
     - ≥ 2 ns
     - schematic (timing)

9.4 Controller
--------------

The logic rows are judged at tt only, because a logic simulation has no
analog corner. The split variant's configuration runs the same logic and
flow benches on the same controller, and they read the same figures. The
routed controller and the logic benches of section 8 read the figures below.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Parameter
     - Value
     - Limit
   * - Routing, DRC, antenna and open-net violations (flow_violations)
     - 0
     - 0
   * - Worst setup slack, ss -40 °C 1.60 V library (flow_setup_slack)
     - 15.104 ns
     - ≥ 0
   * - Worst hold slack, ff -40 °C 1.95 V library (flow_hold_slack)
     - 0.170 ns
     - ≥ 0
   * - Cells, including 72 well taps
     - 304
     -
   * - Cell area
     - 2592 µm²
     -
   * - Failed checks of the self-checking testbench around the model
       (logic_bench)
     - 0 of 748 236
     - 0
   * - Unknown output bits after reset, Icarus (logic_reset)
     - 0
     - 0

9.5 Single-shot mode
--------------------

Each single-shot run (benches/single.sp and single_split.sp) idles the
block from reset for 20.4 µs with its bias off, converts the held input vd
on a start, and converts -vd straight after, with start held high. The
chip's bias generator is a gated pfet mirror in the bench. Both variants
are listed below as binary / split, the binary figures from the CI run of
4dfbf48 and the split figures, on the variant's extracted cells, from that
of 9776d4b.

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
       held inputs (single_first)
     - 0 / 0 LSB
     - 0 / 0 LSB
     - 0 / 0 LSB
     - ±2 LSB
     - transistors (single)
   * - Code error of the second conversion, -vd, 14 cycles later
       (single_second)
     - 0 / 0 LSB
     - 0 / 0 LSB
     - 0 / 0 LSB
     - ±2 LSB
     - transistors (single)
   * - Bias node at the end of the wake cycle, against its settled value
       (wake_bias)
     - 6×10⁻⁶ / 1×10⁻⁵ %
     - -4×10⁻⁶ / -1×10⁻⁶ %
     - -6×10⁻⁵ / -2×10⁻⁵ %
     - ±1 %
     - transistors (single)
   * - Idle power of the block, eight inputs at ff_hot, vd = 0.165234 at
       tt (analog_idle_power at ff_hot)
     - 0.0222 / 0.0220 µW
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
   * - Idle power, block and controller (idle_power)
     - 0.184 / 0.184 µW
     -
     -
     - ≤ 1 µW
     - transistors and routed controller (flow)

In single-shot mode the eight held inputs convert to their ideal codes
after 20.4 µs of idle and again, at -vd, straight after, at every corner.
The block's idle power is the pins' power over the last 2.5 µs of the run,
at least 2 µs after valid, with vdd, vref, vcm and the current into ibias
read between the decoupled pins and the block. At tt the flow bench runs
the single-shot deck at vd = 0.165234 (0.0222 / 0.0220 µW) and adds the
controller's idle power, of which 1.2 nW is leakage, 62.2 nW the clock gate
and 98.3 nW the clock net up to it. At ff_hot most of the block's
idle power is the leakage of five standard pfets in the drawn comparator
core's latch and buffer (*jabsar design failures*, section 5.1).

9.6 Model parameters
--------------------

The model's parameters from the block runs of section 7 are listed below
for both variants as binary / split, the binary figures from the CI run of
4dfbf48 and the split figures from that of 9776d4b.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 25

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Source (bench)
   * - Comparator offset V_os
     - 0.138 / 0.141 mV
     - 0.108 / 0.122 mV
     - 0.137 / 0.135 mV
     - extracted core (model)
   * - Input noise, amplifying state (.noise estimate)
     - 87.9 / 87.9 µV
     - 77.1 / 77.1 µV
     - 99.0 / 99.0 µV
     - extracted core (model)
   * - Top-plate capacitance outside the array (binary) or outside the bit
       weights (split), each side
     - 368 / 98 fF
     - 375 / 117 fF
     - 373 / 104 fF
     - binary: schematic DAC, extracted core; split: every cell extracted
       (model)
   * - Largest sampler τ, any bit
     - 0.47 / 0.43 ns
     - 1.29 / 1.10 ns
     - 0.30 / 0.28 ns
     - binary: schematic sampler; split: extracted sampler and array
       (model)

10 Split-variant characteristics
================================

The figures of the split variant (section 5) come from the CI run of
commit 9776d4b, one ``bash .ci/run`` in a fresh clone on 2026-12-25 with an
empty HOME, in which all seven configurations ended SIGNOFF PASS: ``signoff
run`` of signoff/jabsar_split.toml and of the drawn cells' own
configurations, split_array.toml, split_dac.toml, split_sampler.toml and
split_timing.toml. Every cell of the variant is simulated from its
extracted layout: the array, the DAC switches, the samplers, the timing and
the comparator core. Only the top cell jabsar_split_adc, which joins them,
is still a schematic, with an estimated top-plate route of 20 fF a side, and
the kit's buf_2 cells that drive and load its digital pins come from the
kit's netlist. Its single-shot figures and model parameters are given with
the binary variant's in sections 9.5 and 9.6, and its controller figures
are those of section 9.4. *Transistors* in the tables below is the whole
converter on these extracted cells.

10.1 Converter
--------------

The converter figures of the split variant are listed below.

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
       (conversion_typical at tt, conversion)
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ±2 LSB
     - transistors (converter)
   * - Code error under mismatch, 5 samples, codes 31, 32, 511, 512, 991
       and 992 (conversion_boundary)
     - 0 LSB
     - 0 LSB
     -
     - ±2 LSB
     - transistors (converter)
   * - Code error of codes 20 and 1003, each converted straight after the
       other (back_to_back)
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ±2 LSB
     - transistors (back_to_back)
   * - ENOB, 4096 points, 99.56 kHz, -0.1 dBFS, worst of five DAC mismatch
       seeds (enob, enob_stretch)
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
   * - Missing codes
     - 0
     - 0
     - 0
     -
     - model (make linearity)
   * - Model code minus transistor code, eight held inputs
       (model_agreement)
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ±1 LSB
     - model and transistors (agreement)
   * - Power from vdd, vref, vcm and ibias (power)
     - 35.0 to 35.5 µW
     -
     -
     - ≤ 250 µW
     - transistors (converter)
   * - Lowest and highest va from release to the end of a conversion
       (va_low, va_high)
     - -0.054 V, 1.247 V
     - -0.049 V, 1.249 V
     - -0.056 V, 1.251 V
     - ≥ -0.15 V, ≤ 1.35 V
     - transistors (converter)
   * - Off current of the va resets, va at code 31 and 0.15 V beyond vss
       and vref (va_reset_leak)
     -
     -
     - 0.215 nA
     - ≤ 0.5 nA
     - extracted array (va_leak)

The eight held inputs convert to their ideal codes at all three corners, on
the transistors and in the model alike, and the six codes either side of
the first, middle and last sub-array carries convert to their ideal codes
in all five samples at tt and ss_cold. va stays within 0.07 V of the
0 V to 1.2 V range from release to the end of every conversion. With the
controller's 9.13 µW from the flow the split variant draws 44.6 µW at most.

The DNL, INL, missing codes and SFDR come from ``make linearity`` of
2026-12-23 (*Model linearity*, split variant). The DNL's largest step sits
at the MSB carry, where the main array's unit mismatch acts most (0.18 % a
unit, about 0.32 LSB at 1 sigma).

The va resets leak most with va_p 0.15 V below vss, where the p reset turns
round (0.215 nA at ff_hot), against 0.006 nA or less at code 31 inside the
rails.

10.2 Comparator on the split top plates
---------------------------------------

The comparator benches load the core with the split array's top plates and
reset gates, about 0.5 pF a side against 9.5 pF in the binary variant, and
read the figures below.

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
       samples (comparator_offset)
     - -0.10 to 0.50 mV
     - -0.14 to 0.49 mV
     - -0.07 to 0.52 mV
     - ±1.5 mV
     - extracted core and array (offset)
   * - Input offset after storage, input-referred, the same samples
       (comparator_offset_input)
     - -0.30 to 0.52 mV
     - -0.33 to 0.48 mV
     - -0.30 to 0.55 mV
     - ±1.5 mV
     - extracted core and array (offset)
   * - Input offset with ±0.9 mV on PA1 during storage, 30 samples a sign
       (comparator_offset_shift)
     -
     - -0.13 to 0.50 mV
     -
     - ±1.5 mV
     - extracted core and array (offset_shift)
   * - PA1 gain (preamp1_gain)
     - 19.08 dB
     - 18.59 dB
     - 19.02 dB
     - ≥ 15 dB
     - extracted core and array (preamp)
   * - PA2 gain (preamp2_gain)
     - 19.00 dB
     - 18.56 dB
     - 18.90 dB
     - ≥ 15 dB
     - extracted core and array (preamp)
   * - Net load conductance, each stage (preamp1_conductance,
       preamp2_conductance)
     - 9.60 µS
     - 11.45 µS
     - 8.65 µS
     - > 0
     - extracted core and array (preamp)
   * - Resolve time, 0.9 mV after full scale of the other sign
       (resolve_time)
     - 105.9 ns
     - 105.1 ns
     - 107.2 ns
     - ≤ 200 ns
     - extracted core and array (resolve)
   * - Input noise of a decision, estimate (comparator_noise)
     - 128.3 µV
     - 112.5 µV
     - 144.9 µV
     - ≤ 300 µV
     - extracted core (model)
   * - Peak of the latch inputs over a conversion (latch_input_peak)
     - 1.506 V
     - 1.539 V
     - 1.475 V
     - ≤ 1.98 V
     - transistors (converter)

The row comparator_offset judges the top-plate difference at the decision,
as the binary variant's does. comparator_offset_input judges the
bottom-plate step at the decision, which also counts the top resets'
injection and the attenuation of the top plates by the comparator's input,
and is the offset that a converted code sees.

10.3 Sampler, DAC, array and timing
-----------------------------------

The sampler, DAC, array and timing figures of the split variant are listed
below. The rows of jabsar_split.toml run with every cell extracted; the rows
of a drawn cell's own configuration run with that cell extracted and its
neighbours from their schematics.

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
       (sampler_tau_spread)
     - 0.16 ns
     - 0.84 ns
     - 0.09 ns
     - ≤ 1.5 ns
     - extracted cells (sampler)
   * - The same, split_sampler.toml
     - 0.14 ns
     - 0.75 ns
     - 0.08 ns
     - ≤ 1.5 ns
     - extracted sampler (sampler)
   * - Top-plate reset R_on at vcm (reset_ron)
     - 122.7 Ω
     - 791.4 Ω
     - 79.7 Ω
     - ≤ 1.2 kΩ
     - extracted DAC (reset)
   * - Shortest release step (release_step)
     - 9.16 ns
     - 15.76 ns
     - 6.59 ns
     - ≥ 2 ns
     - extracted cells (timing)
   * - The same, split_timing.toml
     - 8.98 ns
     - 15.44 ns
     - 6.42 ns
     - ≥ 2 ns
     - extracted timing (timing)
   * - Sampler to bottom-plate switch gap (closing_order)
     - 5.05 ns
     - 6.70 ns
     - 4.24 ns
     - ≥ 2 ns
     - extracted cells (timing)
   * - The same, split_timing.toml
     - 5.23 ns
     - 6.91 ns
     - 4.38 ns
     - ≥ 2 ns
     - extracted timing (timing)
   * - Slowest bottom plate's settling to 0.1 LSB of its bit's weight
       after a trial edge (dac_settling, split_dac.toml)
     - 20.1 ns
     - 28.1 ns
     - 14.5 ns
     - ≤ 50 ns
     - extracted DAC (split_dac)
   * - Shortest gap between one switch opening and the other closing
       (dac_break_before_make, split_dac.toml)
     - 0.113 ns
     - 0.210 ns
     - 0.075 ns
     - ≥ 0 ns
     - extracted DAC (split_dac)
   * - Worst main-array bit weight error, top held (main_weight_error,
       split_array.toml)
     - 0.028 LSB
     - 0.024 LSB
     - 0.034 LSB
     - ≤ 0.25 LSB
     - extracted array alone (split_array)
   * - Worst sub-array bit weight or 31-to-32 step error, top held
       (sub_weight_error, split_array.toml)
     - 0.019 LSB
     - 0.128 LSB
     - 0.170 LSB
     - ≤ 0.25 LSB
     - extracted array alone (split_array)

The top-plate reset reads 791 Ω at ss_cold on the extracted DAC against
624 Ω on its schematic. The extracted cell lists the reset devices as
drawn, the nfet in four fingers and the pfet in two fingers of 4 µm, where
the schematic lists single devices of 16 µm and 8 µm, and the kit's models
are binned on finger width; the schematic was not rerun with the fingers
listed. The sampler's spread grows from 0.75 to 0.84 ns at ss_cold when the
array and the DAC are extracted too, whose bottom-plate wiring adds to the
capacitance that each switch drives. The plan's section 4 leaves 208 ns,
less the driver delays, for the DAC and the preamplifiers together after
each trial edge; the drawn DAC takes 28.1 ns of it at ss_cold. The
break-before-make gap is the time for which both switches of a plate are
off, each with its gate within 0.3 V of its source, taken over every slice
that changes at each of the four edges; it is short but never negative.

11 Curves
=========

The curves below are drawn by doc/plot_datasheet.py (``make datasheet-plots``
of 2026-12-23) from the model's runs at tt of ``make linearity`` of both
variants and from ``signoff sim signoff/jabsar.toml preamp`` and ``resolve``
at tt on the extracted core.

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

.. figure:: datasheet_split_spectrum.png

   Output spectrum of the split variant's model at tt, worst DAC mismatch
   seed.

.. figure:: datasheet_split_linearity.png

   DNL and INL of the split variant's model at tt.

12 Planted faults
=================

All eight planted faults were caught in the CI run of 9776d4b. Each is
listed below with the row that failed.

.. list-table::
   :header-rows: 1
   :widths: 24 14 32 30

   * - Fault
     - Configuration
     - Slip
     - Row and figure
   * - tests/faults/preamp_diode_short.patch
     - jabsar_split.toml
     - diode loads drawn and listed with four fingers a side
     - preamp1_conductance -1000 µS (a latched stage) at tt, -8.8 µS or
       less elsewhere
   * - tests/faults/in2p_along_s2.patch
     - comparator.toml
     - in2p routed along the S2 control line, DRC and LVS clean
     - core_offset 3.89 to 5.86 mV at the three corners
   * - tests/faults/dac_bit8_units.patch
     - jabsar.toml
     - bit 8's capacitor line copied from bit 7 with 128 units
     - enob 2.52 bit at every corner, through the DAC block run
   * - tests/faults/trial_bit_kept.patch
     - jabsar_split.toml
     - the controller keeps a trial bit when comp is 0
     - logic_bench 3426 failures
   * - tests/faults/bias_skips_wake.patch
     - jabsar_split.toml
     - bias_en loaded from the conversion term, so it rises at cycle 0 and
       the wake cycle runs without bias
     - logic_bench 160 failures
   * - tests/faults/split_reset_gates_swapped.patch
     - jabsar_split.toml
     - the drawn split DAC's top-plate reset gates take their control
       lines swapped where they drop from the trunks (nfet on rstb, pfet
       on rst), in the layout only
     - reset_ron 1.67×10¹¹ Ω at every corner (both devices off)
   * - tests/faults/sampler_pfet9_one_finger.patch
     - split_sampler.toml
     - bit 9's sampler pfet drawn and listed with one 2 µm finger in place
       of four
     - sampler_tau_spread 2.10 ns at ss_cold (0.28 ns and below at tt and
       ff_hot)
   * - tests/faults/bridge_plain_unit.patch
     - split_array.toml
     - the bridge drawn and listed as a plain unit, leaving out va's
       parasitic
     - sub_weight_error 0.86 to 1.20 LSB at the three corners

The in2p fault is a slip in the drawn core, so it is caught in the core's
own configuration by core_offset, the core's offset with no mismatch drawn,
in three short runs. It was caught before by comparator_offset_shift, which
took 60 mismatch runs. The comparator and controller faults are planted in
jabsar_split.toml, because both variants share the core and the
controller, and the faults of one configuration share its cores, so the DAC
fault, which runs the model bench at every corner, stands alone in
jabsar.toml and runs its corners side by side.

The two faults of the drawn split leaves are slips in their Magic scripts.
The reset gates' swap is drawn in the layout only, so the DAC's LVS would
also report it; a fault run applies the patch and runs the spec rows, and
reset_ron reads it on the extracted DAC. The sampler's lost fingers are
drawn and listed alike, so LVS passes, and only the cell's own row
sampler_tau_spread sees it, at ss_cold, where the nfet is weakest in the
upper part of the range.

13 Crossings
============

``make crossings`` runs each block's bench at seven crossings of the supply,
temperature and passive ranges, outside CI, for both variants, and writes
doc/crossings.rst and doc/crossings_split.rst. In the binary variant's run
of 2026-12-23, made before the split variant existed, every row was met.
The closest figures were a resolve time of 118.7 ns at ss, 1.62 V and
85 °C, a shortest release step of 2.66 ns and closing order of 2.36 ns at
ff, 1.98 V and -40 °C, a reset R_on of 81.4 Ω at ss_cold with res and cap
low, and a latch input peak of 1.54 V at fs, 1.62 V and -40 °C. In the split
variant's run of 2026-12-23 every row was met as well. Its closest figures
were a resolve time of 117.3 ns at ss, 1.62 V and 85 °C, a shortest release
step of 2.68 ns and closing order of 2.28 ns at ff, 1.98 V and -40 °C, a
reset R_on of 624 Ω at ss_cold with res and cap low, a latch input peak of
1.54 V at fs, 1.62 V and -40 °C, and a lowest va of -0.076 V at ff_hot with
res and cap high. The model and flow benches were not part of either run.
Both runs used the offset bench as it was before the shorter search of
*jabsar design failures*, section 3.2, and had no back_to_back bench, and
were not repeated since.

14 Sine on transistors
======================

``make sine`` converts a coherent sine of 64 words at 31/64 of the sample
rate (96.875 kHz, -0.1 dBFS) on transistors at tt for each variant, each
word in its own run from the reset state while the input keeps moving, so
every word follows a full-scale step of the bottom plates, which is the
worst case for the sampler. The model converts the same 64 words with the
block runs of tt. The run of 2026-12-24 on commit a798cb4 (*Sine record on
transistors*, 7 min 51 s of wall time and 54 CPU minutes) read the figures
below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 14 14 14 30

   * - Variant
     - Netlist
     - ENOB
     - SINAD
     - SFDR
     - Delay of the sampling instants
   * - binary
     - transistors
     - 10.01 bit
     - 62.0 dB
     - 71.1 dB
     - +9.2 ns
   * - binary
     - model
     - 9.99 bit
     - 61.9 dB
     - 71.1 dB
     - -0.5 ns
   * - split
     - transistors
     - 10.06 bit
     - 62.3 dB
     - 71.0 dB
     - +19.7 ns
   * - split
     - model
     - 9.96 bit
     - 61.7 dB
     - 70.2 dB
     - -0.3 ns

.. figure:: datasheet_sine.png

   Spectra of a 64-word coherent sine at 96.875 kHz and -0.1 dBFS at tt,
   each word converted from reset on transistors (left) and in the model on
   the same words (right), for both variants (``make sine`` on commit
   a798cb4).

The transistor and model ENOBs agree within 0.1 bit. An ideal quantiser
reads 9.72 to 10.48 bit on 64 words, depending on where they fall on the
sine, so the record can separate neither variant from an ideal converter.
Single codes differ by up to 3 LSB (binary) and 7 LSB (split), because the
transistors hold the input when the top-plate reset opens, about 21 ns
after the fall of sample less the input network's lag, while the model
holds it at the fall of sample. The transistor runs carry no noise, since
ngspice's devices are silent in transient.

15 Simulation time
==================

On 2026-12-25, on one 8-core machine (machine A of the README's section
4), a fresh clone of 58ff7b9 took 22 min 14 s and 170.5 CPU minutes and one
of 9776d4b, with the split variant's leaves drawn, 28 min 4 s and 176.1 CPU
minutes, one after the other: 1.03 times, within the budget of 1.15. On a
second 8-core machine (machine B) the same day, two sittings of 88d3264,
which runs the same extracted leaves as 9776d4b, read 281.5 and 293.1 CPU
minutes against 220.3 and 214.8 for 58ff7b9: 1.28 and 1.36 times, and the
budget stays open (section 15.1). ``signoff run
signoff/jabsar_split.toml`` spent 1289 s on its rows and 30 s on its
planted faults at 58ff7b9, and 1550 s and 113 s at 9776d4b; jabsar.toml
spent 1271 s and 40 s, and 1054 s and 35 s, on the same cells. The table
below sums, for each bench of the split variant and of the drawn cells'
own configurations, the wall time of its runs read from the run folders of
the two CI runs. The runs share eight cores with up to a dozen others, so
one bench's minutes vary by up to a third between runs of the same netlist
(the binary converter read 44.8 and 32.1 minutes).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16

   * - Bench (configuration)
     - Runs
     - Minutes of runs at 58ff7b9
     - Minutes of runs at 9776d4b
   * - converter (jabsar_split)
     - 84
     - 28.2
     - 32.9
   * - agreement (jabsar_split)
     - 24
     - 10.6
     - 16.1
   * - single (jabsar_split)
     - 24
     - 16.4
     - 16.3
   * - offset, offset_shift (jabsar_split)
     - 150
     - 16.7
     - 18.2
   * - back_to_back (jabsar_split)
     - 6
     - 2.3
     - 4.5
   * - timing, reset (jabsar_split)
     - 6
     - 1.8
     - 4.9
   * - resolve, model, flow and the rest (jabsar_split)
     - 15
     - 9.0
     - 9.2
   * - split_dac (split_dac)
     - 3
     -
     - 7.2
   * - timing (split_timing)
     - 3
     -
     - 6.0
   * - sampler (split_sampler)
     - 3
     -
     - 0.7

The extracted DAC, samplers and timing add about 2 350 parasitic
capacitors to each converter run of the split variant, and the kit's
buf_2 drivers 84 transistors. No run was made cheaper to pay for them.

In the CI run of 4dfbf48, ``signoff run signoff/jabsar.toml`` spent 1546 s
on its rows and 63 s on its planted fault, and jabsar_split.toml 1618 s and
44 s.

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
  read the same to eleven digits, and
  ``signoff sim signoff/jabsar_split.toml model --corner ff_hot`` read the
  same ENOB, 9.8044 bit. A DAC block run took 1.3 to 1.8 s in place of 3.6
  to 6.0 s on the five runs timed.
- The offset benches open S1 1 ns after the operating point in place of
  20 ns, as nothing moves before it, so each run lasts 131 ns in place of
  150 ns, and the search steps out to 0.125 mV before 0.25 mV on the same
  31.25 µV grid, which saves a run wherever the offset lies within
  0.125 mV and ends on the same two inputs: the 300 searches of the CI run
  of 4dfbf48 took 5.16 runs each, against 5.43 in that of aea21db.
  ``signoff sim`` of comparator_offset at every corner and
  comparator_offset_shift, both variants, read 298 of the 300 figures in
  the same 31.25 µV bin as before, within 1 µV, and split sample 20 at
  ss_cold 25 µV lower with either shift.
- The converter decks clock the controller from an event-driven gate in
  place of a pulse source read through a bridge, and the free-running decks
  take a 40 ns longest step in place of 10 ns (*jabsar design failures*,
  section 3.5): 11 % fewer Newton iterations in a conversion (10 421 to
  9 233, binary at tt, vd = 0.165234). ``signoff sim`` of the converter
  bench, binary at tt and split at ss_cold, read every code as before and
  moved the power by up to 1.2 %.
- The single-shot decks take the same clock and damp the trapezoidal rule
  with xmu = 0.45, which reads the idle power as before (0.0229 µW in place
  of 0.0228 µW at tt) with a fifth fewer Newton iterations. ``signoff sim``
  of the single bench at ff_hot, both variants, and at ss_cold, binary,
  read every code as before and the idle power within 0.0001 µW.

A CI run of 628cbc5, with the first three changes, took 30 min 13 s and
232.6 CPU minutes. One run's time varies on this machine: the table below
sums, for each bench, the wall time of its runs in the CI runs of aea21db
and 4dfbf48, read from the run folders, with nine runs sharing eight cores
in both, and the benches that did not change (resolve, timing, reset, flow)
read 5 to 17 % less in the second.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench
     - Runs, binary / split
     - Minutes of runs at aea21db
     - Minutes of runs at 4dfbf48
     - Change
   * - converter
     - 124 / 84
     - 87
     - 84
     - -3 %
   * - single
     - 24 / 24
     - 42
     - 36
     - -13 %
   * - agreement
     - 24 / 24
     - 39
     - 32
     - -19 %
   * - offset
     - 90 / 90
     - 32
     - 27
     - -16 %
   * - offset_shift
     - 60 / 60
     - 18
     - 16
     - -11 %
   * - resolve
     - 3 / 3
     - 15
     - 14
     - -5 %
   * - back_to_back
     - 6 / 6
     - 9
     - 7
     - -19 %
   * - model
     - 3 / 3
     - 9
     - 6
     - -29 %
   * - flow
     - 1 / 1
     - 6
     - 5
     - -12 %
   * - timing
     - 3 / 3
     - 5
     - 4
     - -17 %
   * - reset, preamp, logic, sampler, va_leak
     -
     - 4
     - 3
     -
   * - all
     -
     - 263
     - 233
     - -11 %

Before the mode, the CI run of 2ca2e18 took 26 min 6 s of wall time and 202
CPU minutes (user and system time of ``time bash .ci/run``) on this 8-core
machine, against the 30-minute aim of the specification and 240 CPU
minutes. The same run of commit 6ef07dc took 50 min 53 s and 326 CPU
minutes on a fresh clone, and 103 minutes where it landed.
``signoff run signoff/jabsar.toml`` spent 1472 s on its rows and 80 s on its
planted fault, and jabsar_split.toml 1513 s and 39 s. A second run on a
fresh clone of c68bd1b, which changes only the documents, read the same
figures in 22 min 20 s and 170 CPU minutes. The CPU time stays about the
same on a smaller machine, so two cores would take about 100 minutes.

Five changes brought the time down without dropping a row, corner, sample
or input. The offset search takes five to seven runs of 150 ns a sample in
place of ten of 320 ns, at the same 0.1 ns step and 31.25 µV resolution
(*jabsar design failures*, section 3.2). The layout fault of the core is
caught by an own row of the core in comparator.toml in three runs, in place
of 60 mismatch runs of comparator_offset_shift. The converter, back-to-back
and timing decks solve with KLU, which read the same codes and moved the
power by 0.02 µW and va by 0.15 mV at most (CI runs of d7f962c and
aa5d77d), and the converter runs end at 5.5 µs, 83 ns after valid rises, in
place of 5.6 µs. The configurations run side by side, and the DAC fault,
which runs the model at every corner, stands alone in its configuration, so
its corners run side by side too.

The table below gives the CPU time (user and system) of one run of each
bench at tt, measured with ``/usr/bin/time`` around ``signoff sim`` on this
machine with one other such measurement beside it, after the CI run of
2ca2e18, the runs of each bench in one CI, and the CPU minutes of those
runs, scaled from the one run. The last two columns give the one run of the
binary variant and the CPU minutes of binary and split variant in the CI
run of 6ef07dc, read from its run folders. Signoff's own checks (DRC, LVS,
extraction), the builds of the planted faults and ``make test`` take the
rest.

.. list-table::
   :header-rows: 1
   :widths: 12 22 20 10 14 22

   * - Bench
     - One run, binary / split
     - Runs in CI, binary / split
     - CPU minutes
     - One run at 6ef07dc
     - CPU minutes at 6ef07dc
   * - converter
     - 18.1 s / 17.7 s
     - 124 / 84
     - 62
     - 27 s
     - 53 + 32
   * - agreement
     - 32.5 s / 32.2 s (block runs, one conversion, the model)
     - 24 / 24
     - 26
     - 57 s
     - 23 + 28
   * - offset
     - 8.3 s / 8.6 s a sample
     - 90 / 90, and 6 in comparator.toml
     - 27
     - 22 s a sample
     - 35 + 44
   * - offset_shift
     - 8.2 s / 8.7 s a sample
     - 60 / 60
     - 17
     - 21 s a sample
     - 24 + 30, and 24 for the in2p fault
   * - back_to_back
     - 27.5 s / 26.6 s
     - 6 / 6
     - 5.5
     -
     -
   * - resolve
     - 126 s / 129 s
     - 3 / 3
     - 13
     - 101 s
     - 5 + 7
   * - model
     - 73 s / 83 s (block runs, five DAC seeds, five records)
     - 3 and 3 for the DAC fault / 3
     - 11
     - 75 s
     - 4 + 5
   * - flow
     - 129 s / 132 s
     - 1 / 1
     - 4.4
     - 93 s
     -
   * - timing
     - 32.8 s / 31.9 s
     - 3 / 3
     - 3.2
     - 33 s
     - 2 + 2
   * - reset
     - 13.7 s / 9.4 s
     - 3 / 3 and 3 for the reset fault
     - 1.6
     - 9 s
     -
   * - preamp
     - 7.2 s / 8.3 s
     - 3 / 3 and 3 for the diode fault, and 3 in comparator.toml
     - 1.5
     - 5 s
     -
   * - logic
     - 3.9 s
     - 1 / 1 and 1 for the controller fault
     - 0.2
     - 3 s
     -
   * - sampler
     - 2.7 s / 4.9 s
     - 3 / 3
     - 0.4
     - 1.3 s
     -
   * - split_array
     - 2.2 s
     - 3 and 3 for the bridge fault
     - 0.2
     -
     -
   * - va_leak
     - 2.1 s
     - 1
     - 0.0
     -
     -

The one-run figures of the benches that did not change (resolve, flow,
reset, preamp, sampler) read 25 to 110 % above those measured at 6ef07dc,
which shows how much one run's time varies on this machine from one
measurement to the next. The CI times above are those of whole runs.

15.1 The CI budget on machine B
-------------------------------

On machine B (an AMD EPYC virtual machine of 8 cores) the split variant's
converter deck at ff_hot, vd = 0.165234, taken from the CI run folders and
run alone and alternately, took 29.3, 24.7 and 16.2 s of CPU time at
58ff7b9 and 43.7, 27.8 and 35.3 s at 88d3264, about half as much again,
where machine A's converter bench grew by 17 % (table above). Its
iterations stay the same (8 743 and 8 617 in one run of each); the time per
iteration grows with the circuit's 4 461 equations against 3 532: the
drawn DAC, samplers and timing and the 14 buf_2 cells. One deck's CPU time
on machine B also depends on the load: 58ff7b9's took 16.1 and 22.6 s
alone and 20.2 to 26.5 s eight side by side. Two cheaper runs were tried,
each on copies of the CI runs of 88d3264, and neither was taken:

- ngspice's device bypass (``.option bypass=1``), which skips a device's
  evaluation while its voltages barely move: 26.1 s against 39.5 s on
  average over four runs of each, alternately, with every code unchanged
  on five ss_cold boundary samples at vd = -0.001171875, one at
  vd = -1.123828125, the single-shot runs at ss_cold and ff_hot
  (vd = -0.165234) and the back-to-back run at ss_cold (vd = -1.151953).
  The power of the boundary samples moved by +0.3 % to +11 % (sample 2:
  29.83 to 33.15 µW), the latch input peak by up to 0.03 V and the idle
  power at ff_hot from 0.614 to 0.638 µW, so the bypass trades the rows'
  accuracy for time.
- The drawn leaves' parasitic capacitors under 0.1 fF left out, as an
  extraction of the project's own would do: 1 196 of 2 352 capacitors
  kept, with 97.8 % of their capacitance; four runs of each side by side
  read 41.1 s against 42.3 s, 3 % less, too little for its own extraction.
