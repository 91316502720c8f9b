# ------------------------------------------------------------------------
# test_plot_datasheet.py  readers and spectrum of the datasheet plots
# ------------------------------------------------------------------------
import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plot_datasheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402


def test_wrdata_columns(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n")
    data = plot_datasheet.read_wrdata(str(path), ["v(b)", "v(a)"])
    assert list(data["v(a)"]) == [0.1, 0.3]
    assert list(data["v(b)"]) == [0.2, 0.4]
    assert list(data["time"]) == [0, 1e-9]


def test_wrdata_missing_column_or_garbled_line_fails(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text(" time v(a)\n 0 0.1\n 1e-9 0.3\n")
    with pytest.raises(PlotError):
        plot_datasheet.read_wrdata(str(path), ["v(b)"])
    path.write_text(" time v(a)\n 0 0.1\n 1e-9 x\n")
    with pytest.raises(PlotError):
        plot_datasheet.read_wrdata(str(path), ["v(a)"])
    with pytest.raises(PlotError):
        plot_datasheet.read_wrdata(str(tmp_path / "none.dat"), ["v(a)"])


def test_spectrum_of_full_and_half_scale_sines():
    samples, signal_bin = 4096, 2039
    phase = 2 * math.pi * signal_bin * numpy.arange(samples) / samples
    for amplitude, level in ((512.0, 0.0), (256.0, -6.02)):
        codes = 512 + amplitude * numpy.sin(phase)
        frequency, spectrum = plot_datasheet.spectrum_dbfs(codes)
        assert int(numpy.argmax(spectrum[1:])) + 1 == signal_bin
        assert spectrum[signal_bin] == pytest.approx(level, abs=0.01)
        assert frequency[signal_bin] == pytest.approx(99.56e3, rel=1e-4)


def test_linearity_table_garbled_fails(tmp_path):
    path = tmp_path / "tt.csv"
    path.write_text("code,dnl,inl\n1,0.1,0.1\n2,-0.1,0.0\n")
    codes, dnl, inl = plot_datasheet.read_linearity(str(path))
    assert list(codes) == [1, 2] and list(dnl) == [0.1, -0.1]
    path.write_text("code,dnl,inl\n1,0.1\n2,x,0.0\n")
    with pytest.raises(PlotError):
        plot_datasheet.read_linearity(str(path))
