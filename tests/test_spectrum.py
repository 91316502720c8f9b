# ------------------------------------------------------------------------
# test_spectrum.py  known answers for the 64-word sine record
# ------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy
import pytest

import scripts

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sine"))
import spectrum  # noqa: E402

SAMPLES = 64
SIGNAL_BIN = 31
FREQUENCY = 96875.0
PERIOD = 5e-6
FULL_SCALE = 512.0 * 10.0 ** (-0.1 / 20.0)


def tone(amplitude, harmonic=1, delay=0.0):
    instants = numpy.arange(SAMPLES) * PERIOD + delay
    return amplitude * numpy.sin(2.0 * math.pi * harmonic * FREQUENCY * instants + 0.3 * harmonic)


def quantise(values):
    return [int(code) for code in numpy.clip(numpy.floor(512.0 + values), 0, 1023)]


def run(*arguments):
    return scripts.run_script("sine/spectrum.py", *arguments)


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

# A 64-word record holds its own quantisation error rather than the
# average one, so the answer comes from a three-parameter sine fit at the
# known frequency, and lies near 6.02 N + 1.76 dB.
def fitted_sinad(codes):
    phases = 2.0 * math.pi * SIGNAL_BIN * numpy.arange(SAMPLES) / SAMPLES
    basis = numpy.column_stack([numpy.sin(phases), numpy.cos(phases), numpy.ones(SAMPLES)])
    weights = numpy.linalg.lstsq(basis, numpy.asarray(codes, dtype=float), rcond=None)[0]
    residual = numpy.asarray(codes) - basis @ weights
    return 10.0 * math.log10((weights[0] ** 2 + weights[1] ** 2) / 2.0 / numpy.mean(residual ** 2))


@pytest.mark.parametrize("phase_step", [0.0, 0.3, 1.1])
def test_ideal_quantiser(tmp_path, phase_step):
    codes = quantise(tone(FULL_SCALE, delay=phase_step / (2.0 * math.pi * FREQUENCY)))
    sinad = fitted_sinad(codes)
    path = tmp_path / "codes.txt"
    path.write_text("".join("%d\n" % code for code in codes))
    status, figures = run(path)
    assert status == 0
    assert float(figures["sinad_db"]) == pytest.approx(sinad, abs=0.01)
    assert float(figures["enob_bits"]) == pytest.approx((sinad - 1.76) / 6.02, abs=0.002)
    assert float(figures["enob_bits"]) == pytest.approx(10.0 - 0.1 / 6.02, abs=0.25)
    assert float(figures["signal_dbfs"]) == pytest.approx(-0.1, abs=0.02)
    assert float(figures["sfdr_db"]) > 62.0


def test_third_harmonic_sets_sfdr():
    record = tone(FULL_SCALE) + tone(FULL_SCALE * 1e-3, 3)
    figures = spectrum.figures(list(record))
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["sinad_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["spur_bin"] == 29
    assert figures["spur_harmonic"] == 3


# The larger of two harmonics sets SFDR, whichever it is
@pytest.mark.parametrize("large, small", [(3, 5), (5, 3)])
def test_sfdr_takes_the_larger_harmonic(large, small):
    record = tone(FULL_SCALE) + tone(FULL_SCALE * 1e-3, large) + tone(FULL_SCALE * 10 ** (-70 / 20), small)
    figures = spectrum.figures(list(record))
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["spur_harmonic"] == large
    assert figures["spur_bin"] == spectrum.folded_bin(large)


@pytest.mark.parametrize("harmonic, spur_bin", [(2, 2), (3, 29), (4, 4), (5, 27), (7, 25), (10, 10)])
def test_harmonics_fold_near_nyquist(harmonic, spur_bin):
    assert spectrum.folded_bin(harmonic) == spur_bin
    assert spectrum.harmonic_of(spur_bin) == harmonic


# bin 9 takes the 23rd harmonic first, which is not named
def test_high_harmonics_are_not_named():
    assert spectrum.folded_bin(23) == 9
    assert spectrum.harmonic_of(9) == 0


# A late sampling instant reads as a positive delay
@pytest.mark.parametrize("delay", [20e-9, -20e-9])
def test_delay_sign(delay):
    reference = tone(1.0)
    late = quantise(tone(FULL_SCALE, delay=delay))
    assert spectrum.delay(late, reference, FREQUENCY) == pytest.approx(delay, abs=1e-9)
    assert spectrum.delay(reference, late, FREQUENCY) == pytest.approx(-delay, abs=1e-9)


# ------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------

@pytest.mark.parametrize("content", [
    "",
    "512\n" * 63,
    "512\n" * 65,
    "512\n" * 63 + "5l2\n",
    "512\n" * 63 + "512.0\n",
    "512\n" * 30 + "\n" + "512\n" * 33,
])
def test_bad_record_fails(tmp_path, content):
    path = tmp_path / "codes.txt"
    path.write_text(content)
    status, figures = run(path)
    assert status != 0 and not figures
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(path)


def test_missing_file_fails(tmp_path):
    status, figures = run(tmp_path / "absent.txt")
    assert status != 0 and not figures


def test_wrong_length_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.figures(quantise(tone(FULL_SCALE))[:-1])
    with pytest.raises(spectrum.RecordError):
        spectrum.delay(quantise(tone(FULL_SCALE)), tone(1.0)[:-1], FREQUENCY)
