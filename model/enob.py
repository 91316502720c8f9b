#!/usr/bin/env python3
# ------------------------------------------------------------------------
# enob.py  ENOB, SINAD and SFDR of a coherent sine record
# ------------------------------------------------------------------------
"""Reads one output code a line and prints the dynamic figures.

The record must be coherent, so the spectrum is taken with a rectangular
window and the fundamental falls in one bin. SINAD compares that bin with
every other bin except DC, and full scale is a sine of 1024 codes peak to
peak.
"""

import argparse
import math
import sys

import numpy

BITS = 10
CODES = 1 << BITS
FULL_SCALE_AMPLITUDE = CODES / 2
SAMPLES = 4096
SIGNAL_BIN = 2039


class RecordError(Exception):
    pass


def read_codes(path, samples=None):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError("cannot read %s: %s" % (path, error.strerror))
    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        try:
            code = int(text)
        except ValueError:
            raise RecordError("%s line %d is not an integer code: %r" % (path, number, line))
        if not 0 <= code < CODES:
            raise RecordError("%s line %d: code %d is outside 0 to %d" % (path, number, code, CODES - 1))
        codes.append(code)
    if not codes:
        raise RecordError("%s holds no codes" % path)
    if samples is not None and len(codes) != samples:
        raise RecordError("%s holds %d codes, not %d" % (path, len(codes), samples))
    return codes


def enob_from_codes(codes, signal_bin=SIGNAL_BIN):
    samples = len(codes)
    if samples < 8:
        raise RecordError("a record of %d codes is too short" % samples)
    if not 0 < signal_bin < samples // 2:
        raise RecordError("signal bin %d is outside 1 to %d" % (signal_bin, samples // 2 - 1))

    # one-sided power, each bin below Nyquist counted with its mirror
    spectrum = numpy.fft.rfft(numpy.asarray(codes, dtype=float))
    power = numpy.abs(spectrum) ** 2
    power[1:] *= 2.0
    if samples % 2 == 0:
        power[-1] /= 2.0

    others = power.copy()
    others[0] = 0.0
    others[signal_bin] = 0.0
    signal = power[signal_bin]
    largest = int(numpy.argmax(others))
    if signal <= others[largest]:
        raise RecordError("the largest tone is in bin %d, not in the signal bin %d" % (largest, signal_bin))

    noise = others.sum()
    if noise <= 0.0:
        raise RecordError("the record holds no noise or distortion, so SINAD is unbounded")
    sinad = 10.0 * math.log10(signal / noise)
    amplitude = 2.0 * abs(spectrum[signal_bin]) / samples
    return {
        "enob_bits": (sinad - 1.76) / 6.02,
        "sinad_db": sinad,
        "sfdr_db": 10.0 * math.log10(signal / others[largest]),
        "signal_dbfs": 20.0 * math.log10(amplitude / FULL_SCALE_AMPLITUDE),
        "spur_bin": largest,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENOB of a coherent sine record of output codes")
    parser.add_argument("codes", help="file of output codes, one integer a line")
    parser.add_argument("--bin", type=int, default=SIGNAL_BIN, help="bin of the fundamental (default %(default)s)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="record length (default %(default)s)")
    options = parser.parse_args(argv)
    try:
        figures = enob_from_codes(read_codes(options.codes, options.samples), options.bin)
    except RecordError as error:
        print("enob: %s" % error, file=sys.stderr)
        return 1
    for name in ("enob_bits", "sinad_db", "sfdr_db", "signal_dbfs"):
        print("%s = %.4f" % (name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
