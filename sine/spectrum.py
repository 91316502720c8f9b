#!/usr/bin/env python3
# ------------------------------------------------------------------------
# spectrum.py  ENOB, SINAD and SFDR of the 64-word sine record
# ------------------------------------------------------------------------
"""Reads 64 output codes, one a line, and prints the dynamic figures of
the coherent record at 31/64 of the sample rate. The spectrum itself is
model/enob.py's. The largest spur is also named by the harmonic of the
input, up to the tenth, that folds onto its bin, and the phase of the
fundamental against a reference record gives the delay of the sampling
instants.
"""

import argparse
import math
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import enob  # noqa: E402

SAMPLES = 64
SIGNAL_BIN = 31
HIGHEST_HARMONIC = 10
RecordError = enob.RecordError


def folded_bin(harmonic, signal_bin=SIGNAL_BIN, samples=SAMPLES):
    place = (harmonic * signal_bin) % samples
    return min(place, samples - place)


def harmonic_of(spur_bin, signal_bin=SIGNAL_BIN, samples=SAMPLES):
    """Lowest harmonic from the second to the tenth that folds onto
    spur_bin, or 0 when none does."""
    for harmonic in range(2, HIGHEST_HARMONIC + 1):
        if folded_bin(harmonic, signal_bin, samples) == spur_bin:
            return harmonic
    return 0


def figures(codes):
    if len(codes) != SAMPLES:
        raise RecordError("a record holds %d codes, not %d" % (len(codes), SAMPLES))
    result = enob.enob_from_codes(codes, SIGNAL_BIN)
    result["spur_harmonic"] = harmonic_of(result["spur_bin"])
    return result


def delay(codes, reference, frequency):
    """Time by which the record's sampling instants lag those of the
    reference record (values or codes of the same instants), in seconds,
    within half a period of the input."""
    if len(codes) != SAMPLES or len(reference) != SAMPLES:
        raise RecordError("a delay takes two records of %d words" % SAMPLES)
    bins = [numpy.fft.rfft(numpy.asarray(record, dtype=float))[SIGNAL_BIN]
            for record in (codes, reference)]
    if min(abs(value) for value in bins) == 0.0:
        raise RecordError("a record holds no fundamental")
    phase = math.remainder(numpy.angle(bins[0]) - numpy.angle(bins[1]), 2.0 * math.pi)
    return phase / (2.0 * math.pi * frequency)


def read_record(path):
    return enob.read_codes(path, SAMPLES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENOB, SINAD and SFDR of the 64-word sine record")
    parser.add_argument("codes", help="file of 64 output codes, one integer a line")
    options = parser.parse_args(argv)
    try:
        result = figures(read_record(options.codes))
    except RecordError as error:
        print("spectrum: %s" % error, file=sys.stderr)
        return 1
    for name in ("enob_bits", "sinad_db", "sfdr_db", "signal_dbfs"):
        print("%s = %.4f" % (name, result[name]))
    print("spur_bin = %d" % result["spur_bin"])
    print("spur_harmonic = %d" % result["spur_harmonic"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
