#!/usr/bin/env python3
# ------------------------------------------------------------------------
# linearity.py  DNL and INL from a ramp histogram
# ------------------------------------------------------------------------
"""Reads the output codes of a slow ramp and prints DNL and INL in LSB.

The ramp must overdrive both ends, so codes 0 and 1023 are hit and are
then left out. The mean count of the inner codes is one LSB. INL is the
running sum of DNL, which places each code's upper transition against the
straight line through the first and last inner transitions (end-point
fit).
"""

import argparse
import sys

import numpy

from enob import CODES, RecordError, read_codes


def histogram(codes):
    return numpy.bincount(numpy.asarray(codes, dtype=int), minlength=CODES)


def linearity_from_codes(codes):
    hits = histogram(codes)
    if hits[0] == 0 or hits[CODES - 1] == 0:
        raise RecordError("the ramp does not reach both end codes (0: %d hits, %d: %d hits)"
                          % (hits[0], CODES - 1, hits[CODES - 1]))
    inner = hits[1:CODES - 1].astype(float)
    mean = inner.mean()
    if mean <= 0.0:
        raise RecordError("no inner code is hit")

    dnl = inner / mean - 1.0
    inl = numpy.cumsum(dnl)
    return {
        "codes": numpy.arange(1, CODES - 1),
        "dnl": dnl,
        "inl": inl,
        "dnl_max_lsb": float(dnl.max()),
        "dnl_min_lsb": float(dnl.min()),
        "inl_max_lsb": float(inl.max()),
        "inl_min_lsb": float(inl.min()),
        "missing_codes": int(numpy.count_nonzero(inner == 0)),
        "hits_per_code": float(mean),
    }


def write_csv(path, figures):
    with open(path, "w") as handle:
        handle.write("code,dnl,inl\n")
        for code, dnl, inl in zip(figures["codes"], figures["dnl"], figures["inl"]):
            handle.write("%d,%.6f,%.6f\n" % (code, dnl, inl))


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL of a ramp record of output codes")
    parser.add_argument("codes", help="file of output codes, one integer a line")
    parser.add_argument("--csv", help="write code,dnl,inl rows to this file")
    options = parser.parse_args(argv)
    try:
        figures = linearity_from_codes(read_codes(options.codes))
        if options.csv:
            write_csv(options.csv, figures)
    except (RecordError, OSError) as error:
        print("linearity: %s" % error, file=sys.stderr)
        return 1
    for name in ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb"):
        print("%s = %.4f" % (name, figures[name]))
    print("missing_codes = %d" % figures["missing_codes"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
