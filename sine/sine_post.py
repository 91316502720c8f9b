#!/usr/bin/env python3
# ------------------------------------------------------------------------
# sine_post.py  code and input check of one sine-record run
# ------------------------------------------------------------------------
"""Reads the sine bench's data file, prints the code with the figures of
the converter bench, and checks that the input at the fall of sample is
the record's word for that run. Every word of the record is the input of
the model's sine testbench at one of its sampling instants, so the model
and the transistors convert the same 64 values.
"""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "sine"))

import converter_post  # noqa: E402
import spectrum  # noqa: E402
from converter_post import MeasureError  # noqa: E402

SAMPLE_RATE = 200e3
FREQUENCY = spectrum.SIGNAL_BIN / spectrum.SAMPLES * SAMPLE_RATE
LEVEL_DBFS = -0.1
PERIOD = 1.0 / SAMPLE_RATE

# The model's testbench skips the word sampled at 625 ns, so word 0 is
# sampled at 5625 ns. Its input steps on a grid half a step before the
# sampling instants, which is what the model holds there.
MODEL_STEP_NS = 1
FIRST_INSTANT = 5625e-9 - 0.5e-9 * MODEL_STEP_NS

INPUT_TOLERANCE_LSB = 0.1
INPUTS = ["v(par_index)", "v(par_time)", "v(vinp_src)", "v(vinn_src)",
          "v(vinp)", "v(vinn)", "v(ainp)", "v(ainn)"]
REQUIRED = converter_post.REQUIRED + INPUTS


def record_time(index):
    return FIRST_INSTANT + index * PERIOD


def record_input(index, vref, delay=0.0):
    """Differential input of word index, in volts, taken delay seconds
    late."""
    amplitude = vref * 10.0 ** (LEVEL_DBFS / 20.0)
    return amplitude * math.sin(2.0 * math.pi * FREQUENCY * (record_time(index) + delay))


def ideal_codes(vref=1.2, delay=0.0):
    return [converter_post.ideal_code(record_input(index, vref, delay), vref)
            for index in range(spectrum.SAMPLES)]


def record_index(columns):
    value = columns["v(par_index)"][0]
    index = int(round(value))
    if abs(value - index) > 1e-6 or not 0 <= index < spectrum.SAMPLES:
        raise MeasureError("record index %g is not a whole number from 0 to %d"
                           % (value, spectrum.SAMPLES - 1))
    return index


def measure(columns):
    figures = converter_post.measure(columns)
    time = columns["time"]
    threshold = 0.5 * columns["v(vdd)"][0]
    vref = columns["v(par_vref)"][0]
    lsb = 2.0 * vref / converter_post.FULL_SCALE_CODES
    index = record_index(columns)

    # the deck's record instant against this script's
    deck_time = 1e-6 * columns["v(par_time)"][0]
    if abs(deck_time - record_time(index)) > 1e-12:
        raise MeasureError("the deck places word %d at %.6f us, the record at %.6f us"
                           % (index, 1e6 * deck_time, 1e6 * record_time(index)))

    # input at the fall of sample
    start = converter_post.rising_edges(time, columns["v(sample)"], threshold)[0]
    falls = [edge for edge in converter_post.falling_edges(time, columns["v(sample)"], threshold)
             if edge > start]
    if not falls:
        raise MeasureError("sample never falls after it rises")
    fall = falls[0]

    def source(side):
        held = converter_post.value_at(time, columns["v(vin%s_src)" % side], fall)
        pin = converter_post.value_at(time, columns["v(ain%s)" % side], fall)
        ahead = converter_post.value_at(time, columns["v(vin%s)" % side], fall)
        return held + pin - ahead

    vin = source("p") - source("n")
    expected = record_input(index, vref)
    error_lsb = (vin - expected) / lsb
    if abs(error_lsb) > INPUT_TOLERANCE_LSB:
        raise MeasureError("the input at the fall of sample is %.4f mV, word %d is %.4f mV"
                           % (1e3 * vin, index, 1e3 * expected))

    ideal = converter_post.ideal_code(expected, vref)
    return {
        "record_index": index,
        "code": figures["code"],
        "ideal_code": ideal,
        "code_error_lsb": figures["code"] - ideal,
        "input_mv": 1e3 * vin,
        "input_error_lsb": error_lsb,
        "sample_fall_ns": 1e9 * fall,
        "latch_input_peak_v": figures["latch_input_peak_v"],
        "power_uw": figures["power_uw"],
    }


def main(argv):
    if len(argv) > 2:
        print("usage: sine_post.py [sine.dat]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sine.dat")
    try:
        figures = measure(converter_post.read_table(path, REQUIRED))
    except (OSError, MeasureError) as error:
        print("sine_post: %s" % error, file=sys.stderr)
        return 1
    converter_post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
