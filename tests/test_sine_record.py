# ------------------------------------------------------------------------
# test_sine_record.py  sine record's words, run checks and report
# ------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sine"))
import record_sine  # noqa: E402
import sine_post  # noqa: E402
from sine_post import MeasureError  # noqa: E402

SAMPLES = 64
LSB = 2.4 / 1024


# ------------------------------------------------------------------------
# Record against the model's sampling instants
# ------------------------------------------------------------------------

@pytest.mark.parametrize("params", ["ideal.params", "ideal_split.params"])
def test_ideal_model_converts_every_word_to_its_ideal_code(tmp_path, params):
    image = tmp_path / "sine.vvp"
    subprocess.run(["iverilog", "-g2012", "-grelative-include", "-Wno-timescale", "-o", str(image),
                    str(ROOT / "model/jabsar_model_sine_tb.sv"), str(ROOT / "model/jabsar_model.sv"),
                    str(ROOT / "rtl/jabsar_sar.sv"), str(ROOT / "rtl/jabsar_clock_gate.sv")],
                   check=True, capture_output=True)
    codes = tmp_path / "model.codes"
    subprocess.run(["vvp", "-n", str(image), "+params=%s" % (ROOT / "tests/cases" / params),
                    "+freq=%.9g" % sine_post.FREQUENCY, "+samples=%d" % SAMPLES,
                    "+step_ns=%d" % sine_post.MODEL_STEP_NS, "+codes=%s" % codes],
                   check=True, capture_output=True)
    assert [int(line) for line in codes.read_text().split()] == sine_post.ideal_codes()


def test_ideal_range_holds_the_unshifted_record():
    lowest, highest = record_sine.ideal_range(400)
    unshifted = record_sine.spectrum.figures(sine_post.ideal_codes())["enob_bits"]
    assert 9.5 < lowest < unshifted < highest < 10.6


# ------------------------------------------------------------------------
# One run's data
# ------------------------------------------------------------------------

def run_columns(index=5, offset=0.0, time_us=None, code=600):
    """A run that samples word index, plus offset volts, at 834.7 ns and
    puts out code."""
    time = numpy.arange(0.0, 5.6e-6, 1e-9)
    high = lambda condition: numpy.where(condition, 1.8, 0.0)  # noqa: E731
    half = (sine_post.record_input(index, 1.2) + offset) / 2.0
    flat = numpy.zeros_like(time)
    columns = {
        "time": time,
        "v(vdd)": flat + 1.8, "v(vref_src)": flat + 1.2, "v(vcm_src)": flat + 0.8,
        "i(vdd)": flat - 2e-5, "i(vref)": flat - 3e-6, "i(vcm)": flat,
        "v(par_vd)": flat, "v(par_vref)": flat + 1.2, "v(par_index)": flat + index,
        "v(par_time)": flat + 1e6 * (sine_post.record_time(index) if time_us is None else time_us),
        "v(sample)": high(((time > 418e-9) & (time < 834.7e-9)) | (time > 5418e-9)),
        "v(valid)": high(time > 5418e-9),
        "v(vinp_src)": flat + 0.6, "v(vinn_src)": flat + 0.6,
        "v(vinp)": flat + 0.6, "v(vinn)": flat + 0.6,
        "v(ainp)": flat + 0.6 + half, "v(ainn)": flat + 0.6 - half,
        "v(xadc.xcomparator.latp)": flat + 0.8, "v(xadc.xcomparator.latn)": flat + 0.8,
    }
    for bit in range(10):
        columns["v(d%d)" % bit] = high(time > 5420e-9) if code >> bit & 1 else flat
    return {name: list(values) for name, values in columns.items()}


def test_run_reads_its_word_and_code():
    figures = sine_post.measure(run_columns(index=5, code=600))
    assert figures["record_index"] == 5
    assert figures["code"] == 600
    assert figures["sample_fall_ns"] == pytest.approx(834.7, abs=1.0)
    assert figures["input_error_lsb"] == pytest.approx(0.0, abs=0.01)
    assert figures["ideal_code"] == sine_post.ideal_codes()[5]


@pytest.mark.parametrize("offset", [LSB, -LSB])
def test_input_off_its_word_fails(offset):
    with pytest.raises(MeasureError):
        sine_post.measure(run_columns(offset=offset))


def test_deck_and_record_disagreeing_on_the_instant_fails():
    with pytest.raises(MeasureError):
        sine_post.measure(run_columns(index=5, time_us=sine_post.record_time(6)))


@pytest.mark.parametrize("index", [4.5, -1, 64])
def test_bad_word_number_fails(index):
    columns = run_columns()
    columns["v(par_index)"] = [index] * len(columns["time"])
    with pytest.raises(MeasureError):
        sine_post.measure(columns)


# ------------------------------------------------------------------------
# Collection and report
# ------------------------------------------------------------------------

def write_runs(folder, skip=(), garbled=(), silent=()):
    runs = folder / "spec" / "sine"
    for index, code in enumerate(sine_post.ideal_codes()):
        if index in skip:
            continue
        run = runs / ("tt_record_index_%d.0" % index)
        run.mkdir(parents=True)
        if index in silent:
            (run / "post.log").write_text("sine_post: sample never falls after it rises\n")
            continue
        text = "record_index = %d\ncode = %s\nlatch_input_peak_v = 1.5\n"
        (run / "post.log").write_text(text % (index, "6o0" if index in garbled else code))


def test_whole_record_is_collected(tmp_path):
    write_runs(tmp_path)
    codes, failures, _ = record_sine.transistor_record(str(tmp_path))
    assert failures == {}
    assert [codes[index] for index in range(SAMPLES)] == sine_post.ideal_codes()


def test_missing_and_garbled_runs_are_listed(tmp_path):
    write_runs(tmp_path, skip=(3,), garbled=(40,), silent=(63,))
    codes, failures, _ = record_sine.transistor_record(str(tmp_path))
    assert sorted(failures) == [3, 40, 63]
    assert failures[3] == "no run folder"
    assert "never falls" in failures[63]
    assert len(codes) == SAMPLES - 3


def test_failed_run_fails_the_record_and_is_reported(tmp_path, monkeypatch):
    def transistors(config, out):
        write_runs(Path(out), silent=(17,))
        return 1

    def model(config, out):
        folder = Path(out) / "spec" / "sine_model" / "tt"
        folder.mkdir(parents=True)
        (folder / "model.codes").write_text("".join("%d\n" % c for c in sine_post.ideal_codes()))
        return 0

    monkeypatch.setattr(record_sine, "transistor_runs", transistors)
    monkeypatch.setattr(record_sine, "model_run", model)
    result = record_sine.record_variant("sine/sine.toml", str(tmp_path))
    assert result["transistor"] is None
    assert result["model"][1]["enob_bits"] > 9.8
    assert list(result["failures"]) == ["word 17"]

    text = "\n".join(record_sine.report_lines([("Binary", result)], "2026-01-01", "abc1234"))
    assert "word 17" in text and "never falls" in text
    assert "Binary   transistors  failed" in text


def test_short_model_record_is_a_failure(tmp_path, monkeypatch):
    def transistors(config, out):
        write_runs(Path(out))
        return 0

    def model(config, out):
        folder = Path(out) / "spec" / "sine_model" / "tt"
        folder.mkdir(parents=True)
        (folder / "model.codes").write_text("512\n" * 63)
        return 1

    monkeypatch.setattr(record_sine, "transistor_runs", transistors)
    monkeypatch.setattr(record_sine, "model_run", model)
    result = record_sine.record_variant("sine/sine_split.toml", str(tmp_path))
    assert result["model"] is None and "model" in result["failures"]
    assert result["transistor"][1]["enob_bits"] > 9.8
