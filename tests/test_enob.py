# ------------------------------------------------------------------------
# test_enob.py  known answers for the ENOB script
# ------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy
import pytest

import scripts

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import enob  # noqa: E402

SAMPLES = 4096
SIGNAL_BIN = 2039


def sine(amplitude, signal_bin=SIGNAL_BIN, samples=SAMPLES):
    return amplitude * numpy.sin(2.0 * math.pi * signal_bin * numpy.arange(samples) / samples)


def quantise(values):
    return [int(code) for code in numpy.clip(numpy.floor(512.0 + values), 0, 1023)]


def write_codes(path, codes):
    path.write_text("".join("%d\n" % code for code in codes))
    return path


def run(*arguments):
    return scripts.run_script("model/enob.py", *arguments)


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

@pytest.mark.parametrize("sigma", [0.5, 2.0, 8.0])
def test_noisy_sine_meets_theory(sigma):
    amplitude = 480.0
    noise = numpy.random.default_rng(11).normal(0.0, sigma, SAMPLES)
    figures = enob.enob_from_codes(quantise(sine(amplitude) + noise))
    snr = 10.0 * math.log10(amplitude ** 2 / 2.0 / (sigma ** 2 + 1.0 / 12.0))
    assert figures["enob_bits"] == pytest.approx((snr - 1.76) / 6.02, abs=0.1)
    assert figures["sinad_db"] == pytest.approx(snr, abs=0.6)


def test_ideal_quantiser(tmp_path):
    amplitude = 512.0 * 10.0 ** (-0.1 / 20.0)
    path = write_codes(tmp_path / "ideal.txt", quantise(sine(amplitude)))
    status, figures = run(path)
    assert status == 0
    assert set(figures) == {"enob_bits", "sinad_db", "sfdr_db", "signal_dbfs"}
    assert 9.95 < float(figures["enob_bits"]) < 10.0
    assert float(figures["signal_dbfs"]) == pytest.approx(-0.1, abs=0.01)


def test_half_scale_reads_minus_six_dbfs():
    figures = enob.enob_from_codes(quantise(sine(256.0)))
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.02)


# The larger of two spurs sets SFDR, whichever bin it is in
@pytest.mark.parametrize("large_bin, small_bin", [(301, 1201), (1201, 301)])
def test_sfdr_takes_the_larger_spur(large_bin, small_bin):
    amplitude = 400.0
    spurs = sine(amplitude * 1e-3, large_bin) + sine(amplitude * 10 ** (-70 / 20), small_bin)
    dither = numpy.random.default_rng(5).normal(0.0, 0.3, SAMPLES)
    figures = enob.enob_from_codes(quantise(sine(amplitude) + spurs + dither))
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.5)
    assert figures["spur_bin"] == large_bin


# ------------------------------------------------------------------------
# Wrong bin and bad records
# ------------------------------------------------------------------------

@pytest.mark.parametrize("signal_bin", [2040, SAMPLES - SIGNAL_BIN, 0, SAMPLES // 2])
def test_wrong_signal_bin_fails(tmp_path, signal_bin):
    codes = quantise(sine(500.0))
    with pytest.raises(enob.RecordError):
        enob.enob_from_codes(codes, signal_bin)
    status, figures = run(write_codes(tmp_path / "codes.txt", codes), "--bin", signal_bin)
    assert status != 0 and not figures


@pytest.mark.parametrize("content", [
    "",
    "512\n" * 4095,
    "512\n" * 4097,
    "512\n" * 4095 + "51x\n",
    "512\n" * 4095 + "511.5\n",
    "512\n" * 4095 + "1024\n",
    "512\n" * 4095 + "-1\n",
    "512\n" * 2000 + "\n" + "512\n" * 2095,
])
def test_bad_record_fails(tmp_path, content):
    path = tmp_path / "codes.txt"
    path.write_text(content)
    status, figures = run(path)
    assert status != 0 and not figures
    with pytest.raises(enob.RecordError):
        enob.read_codes(path, SAMPLES)


def test_missing_file_fails(tmp_path):
    status, figures = run(tmp_path / "absent.txt")
    assert status != 0 and not figures
