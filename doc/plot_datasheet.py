#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_datasheet.py  datasheet curves from the model and bench runs
# ------------------------------------------------------------------------
"""Draws the datasheet's curves from the runs that `make datasheet-plots`
leaves under build/: the model's spectrum and its DNL and INL at tt
(make linearity) of both DAC variants, the preamp step response and the
comparator's recovery (signoff sim preamp and resolve at tt, extracted
core)."""

import argparse
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import enob  # noqa: E402

SAMPLE_RATE = 200e3


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, in seconds and volts."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError("cannot read %s: %s" % (path, error.strerror))
    if not lines:
        raise PlotError("%s is empty" % path)
    header = lines[0]
    missing = [name for name in ["time"] + list(names) if name not in header]
    if missing:
        raise PlotError("%s lacks %s" % (path, " ".join(missing)))
    try:
        table = numpy.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise PlotError("%s holds a line that is not numeric" % path)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise PlotError("%s has rows of the wrong length" % path)
    return {name: table[:, header.index(name)] for name in ["time"] + list(names)}


def spectrum_dbfs(codes):
    """One-sided power spectrum of a coherent record, in dB against a
    full-scale sine, with the frequency of each bin."""
    samples = len(codes)
    spectrum = numpy.fft.rfft(numpy.asarray(codes, dtype=float))
    amplitude = 2.0 * numpy.abs(spectrum) / samples
    amplitude[0] /= 2.0
    level = 20.0 * numpy.log10(numpy.maximum(amplitude, 1e-12) / enob.FULL_SCALE_AMPLITUDE)
    frequency = numpy.arange(len(spectrum)) * SAMPLE_RATE / samples
    return frequency, level


def read_linearity(path):
    try:
        table = numpy.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError("cannot read %s: %s" % (path, error))
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise PlotError("%s is not a code,dnl,inl table" % path)
    return table[:, 0], table[:, 1], table[:, 2]


# ------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------

def figure(height=3.0):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot, pyplot.figure(figsize=(6.4, height), dpi=100)


def plot_spectrum(codes_path, png):
    codes = enob.read_codes(codes_path, enob.SAMPLES)
    figures = enob.enob_from_codes(codes)
    frequency, level = spectrum_dbfs(codes)
    pyplot, page = figure()
    axes = page.add_subplot(1, 1, 1)
    axes.plot(1e-3 * frequency[1:], level[1:], linewidth=0.6)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, 100)
    axes.set_title("Model at tt, 4096 points, fin = 99.56 kHz: ENOB %.2f bit, SFDR %.1f dB"
                   % (figures["enob_bits"], figures["sfdr_db"]), fontsize=9)
    axes.grid(True, linewidth=0.3)
    page.tight_layout()
    page.savefig(png)
    pyplot.close(page)


def plot_linearity(csv_path, png):
    codes, dnl, inl = read_linearity(csv_path)
    pyplot, page = figure(4.0)
    for row, (values, name) in enumerate(((dnl, "DNL (LSB)"), (inl, "INL (LSB)"))):
        axes = page.add_subplot(2, 1, row + 1)
        axes.plot(codes, values, linewidth=0.6)
        axes.set_ylabel(name)
        axes.set_xlim(0, 1023)
        axes.grid(True, linewidth=0.3)
    axes.set_xlabel("Code")
    page.axes[0].set_title("Model at tt, ramp histogram of 32 hits a code, end-point fit", fontsize=9)
    page.tight_layout()
    page.savefig(png)
    pyplot.close(page)


def plot_preamp_step(dat_path, png):
    names = ["v(inp)", "v(inn)", "v(xdut.in2p)", "v(xdut.in2n)",
             "v(xdut.out1p)", "v(xdut.out1n)", "v(xdut.out2p)", "v(xdut.out2n)"]
    data = read_wrdata(dat_path, names)
    time = 1e9 * data["time"]
    pyplot, page = figure()
    axes = page.add_subplot(1, 1, 1)
    for label, plus, minus in (("PA1 input", "v(inp)", "v(inn)"),
                               ("PA1 output", "v(xdut.out1p)", "v(xdut.out1n)"),
                               ("PA2 output", "v(xdut.out2p)", "v(xdut.out2n)")):
        axes.plot(time, 1e3 * (data[plus] - data[minus]), label=label, linewidth=0.8)
    axes.set_xlim(40, 270)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Differential (mV)")
    axes.set_title("Preamplifier step, 0.5 mV at 70 ns after storage, tt, extracted core",
                   fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    page.tight_layout()
    page.savefig(png)
    pyplot.close(page)


def plot_recovery(dat_path, png):
    names = ["v(inp)", "v(inn)", "v(xdut.out2p)", "v(xdut.out2n)",
             "v(xdut.latp)", "v(xdut.latn)", "v(strobe)", "v(comp)"]
    data = read_wrdata(dat_path, names)
    time = 1e9 * data["time"]
    pyplot, page = figure(4.0)
    upper = page.add_subplot(2, 1, 1)
    upper.plot(time, data["v(xdut.out2p)"] - data["v(xdut.out2n)"], label="PA2 output",
               linewidth=0.8)
    upper.plot(time, data["v(xdut.latp)"] - data["v(xdut.latn)"], label="latch input",
               linewidth=0.8)
    upper.set_ylabel("Differential (V)")
    upper.legend(fontsize=8)
    upper.grid(True, linewidth=0.3)
    upper.set_title("Recovery from -1.2 V to +0.9 mV at 480 ns, strobes at 270 and 880 ns, "
                    "tt, extracted core", fontsize=9)
    lower = page.add_subplot(2, 1, 2, sharex=upper)
    lower.plot(time, data["v(strobe)"], label="strobe", linewidth=0.8)
    lower.plot(time, data["v(comp)"], label="comp", linewidth=0.8)
    lower.set_xlabel("Time (ns)")
    lower.set_ylabel("V")
    lower.legend(fontsize=8)
    lower.grid(True, linewidth=0.3)
    page.tight_layout()
    page.savefig(png)
    pyplot.close(page)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from the runs")
    parser.add_argument("--codes", required=True, help="model sine record at tt")
    parser.add_argument("--linearity", required=True, help="code,dnl,inl table at tt")
    parser.add_argument("--preamp", required=True, help="preamp bench step data")
    parser.add_argument("--recovery", required=True, help="resolve bench recovery data")
    parser.add_argument("--split-codes", required=True, help="split variant's sine record at tt")
    parser.add_argument("--split-linearity", required=True, help="split variant's table at tt")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    options = parser.parse_args(argv)
    try:
        plot_spectrum(options.codes, os.path.join(options.out, "datasheet_spectrum.png"))
        plot_linearity(options.linearity, os.path.join(options.out, "datasheet_linearity.png"))
        plot_spectrum(options.split_codes,
                      os.path.join(options.out, "datasheet_split_spectrum.png"))
        plot_linearity(options.split_linearity,
                       os.path.join(options.out, "datasheet_split_linearity.png"))
        plot_preamp_step(options.preamp, os.path.join(options.out, "datasheet_preamp_step.png"))
        plot_recovery(options.recovery, os.path.join(options.out, "datasheet_recovery.png"))
    except (PlotError, enob.RecordError) as error:
        print("plot_datasheet: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
