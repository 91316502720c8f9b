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
