# ------------------------------------------------------------------------
# test_converter_post.py  known answers for the converter figures
# ------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import converter_post  # noqa: E402

VDD = 1.8
PERIOD = 416.667e-9


def write_table(path, code, vd, vdd_amps=-10e-6, vref_amps=0.0, vcm_amps=0.0, sample_rise=PERIOD,
                valid_rise=13 * PERIOD, latch_peaks=(1.2, 1.1), drop=None, va=None):
    names = list(converter_post.REQUIRED)
    if va is not None:
        names += list(converter_post.SUB_ARRAY_TOPS)
    if drop:
        names.remove(drop)
    rows = []
    steps = 2000
    stop = valid_rise + 200e-9
    for index in range(steps + 1):
        time = stop * index / steps
        sample = VDD if sample_rise <= time < sample_rise + PERIOD else 0.0
        valid = VDD if valid_rise <= time < valid_rise + PERIOD else 0.0
        data = [VDD if (time >= valid_rise and (code >> bit) & 1) else 0.0 for bit in range(10)]
        values = {"time": time, "v(vdd)": VDD, "v(vref_src)": 1.2, "v(vcm_src)": 0.8,
                  "i(vdd)": vdd_amps, "i(vref)": vref_amps, "i(vcm)": vcm_amps,
                  "v(par_vd)": vd, "v(par_vref)": 1.2, "v(sample)": sample, "v(valid)": valid}
        values.update({"v(d%d)" % bit: data[bit] for bit in range(10)})
        # each latch input peaks once, at its own time
        for name, peak, when in zip(converter_post.LATCH_INPUTS, latch_peaks, (0.3, 0.6)):
            values[name] = peak if index == int(when * steps) else 0.8
        # va: (side, level, time) excursions on a resting level of 0.3 V
        if va is not None:
            values.update({name: 0.3 for name in converter_post.SUB_ARRAY_TOPS})
            for side, level, when in va:
                if abs(time - when) < 0.6 * stop / steps:
                    values[converter_post.SUB_ARRAY_TOPS[side]] = level
        rows.append(" ".join("%.9g" % values[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(ROOT / "benches/converter_post.py"), *options,
                             str(path)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, figures


@pytest.mark.parametrize("vd, ideal", [(-1.151953, 20), (0.165234, 582), (1.151953, 1003),
                                       (0.0, 512), (-1.3, 0), (1.3, 1023)])
def test_ideal_code(vd, ideal):
    assert converter_post.ideal_code(vd, 1.2) == ideal


def test_code_error_sign(tmp_path):
    code, figures = run(write_table(tmp_path / "above.dat", 583, 0.165234))
    assert code == 0 and figures["code"] == "583" and figures["code_error_lsb"] == "1"
    code, figures = run(write_table(tmp_path / "below.dat", 580, 0.165234))
    assert code == 0 and figures["code_error_lsb"] == "-2"


def test_msb_is_bit_nine(tmp_path):
    code, figures = run(write_table(tmp_path / "msb.dat", 512, -1.151953))
    assert figures["code"] == "512" and figures["code_error_lsb"] == "492"


def test_power_counts_vdd_and_vref(tmp_path):
    code, figures = run(write_table(tmp_path / "power.dat", 582, 0.165234,
                                    vdd_amps=-10e-6, vref_amps=-5e-6))
    assert code == 0
    assert float(figures["power_uw"]) == pytest.approx(18.0 + 6.0, rel=1e-3)
    assert float(figures["power_vref_uw"]) == pytest.approx(6.0, rel=1e-3)


def test_power_counts_a_sinking_source(tmp_path):
    # vcm sinks 2 uA at 0.8 V, so it takes 1.6 uW, which counts as drawn
    code, figures = run(write_table(tmp_path / "sink.dat", 582, 0.165234,
                                    vdd_amps=-10e-6, vcm_amps=2e-6))
    assert code == 0
    assert float(figures["power_vcm_uw"]) == pytest.approx(-1.6, rel=1e-3)
    assert float(figures["power_uw"]) == pytest.approx(18.0 + 1.6, rel=1e-3)


@pytest.mark.parametrize("peaks, highest", [((1.9, 1.3), 1.9), ((1.3, 1.9), 1.9)])
def test_latch_input_peak_either_side(tmp_path, peaks, highest):
    code, figures = run(write_table(tmp_path / "peak.dat", 582, 0.165234, latch_peaks=peaks))
    assert code == 0
    assert float(figures["latch_input_peak_v"]) == pytest.approx(highest, rel=1e-3)


def test_missing_latch_input_fails(tmp_path):
    code, figures = run(write_table(tmp_path / "nolatch.dat", 582, 0.165234,
                                    drop=converter_post.LATCH_INPUTS[1]))
    assert code != 0 and not figures


def test_power_window_is_one_conversion(tmp_path):
    code, figures = run(write_table(tmp_path / "window.dat", 582, 0.165234))
    assert float(figures["conversion_ns"]) == pytest.approx(12 * PERIOD * 1e9, rel=1e-3)


def test_missing_column_fails(tmp_path):
    code, figures = run(write_table(tmp_path / "short.dat", 582, 0.165234, drop="v(d3)"))
    assert code != 0 and not figures


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path / "absent.dat")
    assert code != 0 and not figures


def test_garbled_line_fails(tmp_path):
    path = write_table(tmp_path / "garbled.dat", 582, 0.165234)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run(path)
    assert code != 0 and not figures


def test_no_valid_fails(tmp_path):
    code, figures = run(write_table(tmp_path / "novalid.dat", 582, 0.165234, valid_rise=1.0))
    assert code != 0 and not figures


# The conversion runs from the rise of sample at one period to valid at 13
# periods, and va counts from the fall of sample, two periods in.
@pytest.mark.parametrize("va, low, high", [
    (((0, -0.12, 5 * PERIOD), (1, 1.31, 7 * PERIOD)), -0.12, 1.31),
    (((1, -0.12, 5 * PERIOD), (0, 1.31, 7 * PERIOD)), -0.12, 1.31),
    (((0, -0.05, 5 * PERIOD), (1, -0.2, 9 * PERIOD)), -0.2, 0.3),
])
def test_va_extremes_of_both_sides(tmp_path, va, low, high):
    code, figures = run(write_table(tmp_path / "va.dat", 582, 0.165234, va=va), "--va")
    assert code == 0
    assert float(figures["va_min_v"]) == pytest.approx(low, abs=1e-4)
    assert float(figures["va_max_v"]) == pytest.approx(high, abs=1e-4)


def test_va_outside_the_conversion_is_left_out(tmp_path):
    # during sampling, before the release, and after valid, va is being reset
    va = ((0, -0.5, 1.5 * PERIOD), (1, 1.8, 13.2 * PERIOD), (0, 0.9, 6 * PERIOD))
    code, figures = run(write_table(tmp_path / "reset.dat", 582, 0.165234, va=va), "--va")
    assert code == 0
    assert float(figures["va_min_v"]) == pytest.approx(0.3, abs=1e-4)
    assert float(figures["va_max_v"]) == pytest.approx(0.9, abs=1e-4)


def test_missing_va_fails(tmp_path):
    code, figures = run(write_table(tmp_path / "nova.dat", 582, 0.165234), "--va")
    assert code != 0 and not figures


def test_va_not_printed_without_option(tmp_path):
    code, figures = run(write_table(tmp_path / "plain.dat", 582, 0.165234,
                                    va=((0, -0.5, 5 * PERIOD),)))
    assert code == 0 and "va_min_v" not in figures


def write_back_to_back(path, first_code, second_code, vd, stop=25 * PERIOD + 200e-9, drop=None):
    # conversions start at 1 and 13 periods, the input steps at 12.6 and
    # each word appears with valid at 13 and 25 periods
    names = list(converter_post.BACK_TO_BACK_REQUIRED)
    if drop:
        names.remove(drop)
    rows = []
    steps = 4000
    for index in range(steps + 1):
        time = stop * index / steps
        cycle = time / PERIOD
        sample = VDD if any(start <= cycle < start + 1 for start in (1, 13, 25)) else 0.0
        valid = VDD if any(start <= cycle < start + 1 for start in (13, 25)) else 0.0
        word = second_code if cycle >= 25 else first_code if cycle >= 13 else 0
        level = vd if cycle >= 12.6 else -vd
        values = {"time": time, "v(vdd)": VDD, "v(par_vd)": vd, "v(par_vref)": 1.2,
                  "v(vinp)": 0.6 + level / 2, "v(vinn)": 0.6 - level / 2,
                  "v(sample)": sample, "v(valid)": valid}
        values.update({"v(d%d)" % bit: VDD if (word >> bit) & 1 else 0.0 for bit in range(10)})
        rows.append(" ".join("%.9g" % values[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("vd, first, second", [(1.151953, (21, 20), (1001, 1003)),
                                               (-1.151953, (1002, 1003), (22, 20))])
def test_back_to_back_order_of_codes(tmp_path, vd, first, second):
    code, figures = run(write_back_to_back(tmp_path / "b2b.dat", first[0], second[0], vd),
                        "--back-to-back")
    assert code == 0
    assert figures["first_code"] == str(first[0]) and figures["first_ideal_code"] == str(first[1])
    assert figures["second_code"] == str(second[0]) and figures["second_ideal_code"] == str(second[1])
    assert figures["first_code_error_lsb"] == str(first[0] - first[1])
    assert figures["second_code_error_lsb"] == str(second[0] - second[1])
    assert float(figures["first_input_v"]) == pytest.approx(-vd, abs=1e-3)
    assert float(figures["second_input_v"]) == pytest.approx(vd, abs=1e-3)


def test_back_to_back_one_valid_edge_fails(tmp_path):
    path = write_back_to_back(tmp_path / "short.dat", 21, 1001, 1.151953, stop=20 * PERIOD)
    code, figures = run(path, "--back-to-back")
    assert code != 0 and not figures


@pytest.mark.parametrize("column", ["v(vinn)", "v(d0)"])
def test_back_to_back_missing_column_fails(tmp_path, column):
    path = write_back_to_back(tmp_path / "column.dat", 21, 1001, 1.151953, drop=column)
    code, figures = run(path, "--back-to-back")
    assert code != 0 and not figures


def test_back_to_back_cut_line_fails(tmp_path):
    path = write_back_to_back(tmp_path / "cut.dat", 21, 1001, 1.151953)
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-3])
    path.write_text("\n".join(lines) + "\n")
    code, figures = run(path, "--back-to-back")
    assert code != 0 and not figures


def write_single(path, first_code, second_code, vd, deviations=(0.0, 0.0), idle_amps=None,
                 stop=87 * PERIOD, drop=None, open_s1=None):
    # wake cycles at 49 and 63 periods, conversions from 50 and 64, valid
    # at 62 and 76, the input steps to -vd at 62.5
    names = list(converter_post.SINGLE_REQUIRED)
    if drop:
        names.remove(drop)
    idle_amps = idle_amps or {"i(vdd)": -50e-9, "i(vrefpin)": 10e-9, "i(vcmpin)": -5e-9,
                              "i(vpin)": 1e-9}
    rows = []
    steps = 8700
    for index in range(steps + 1):
        time = stop * index / steps
        cycle = time / PERIOD
        busy = any(start <= cycle < start + 13 for start in (49, 63))
        converting = any(start <= cycle < start + 12 for start in (50, 64))
        waking = any(start <= cycle < start + 1 for start in (49, 63))
        sample = VDD if any(start <= cycle < start + 1 for start in (50, 64)) else 0.0
        valid = VDD if any(start <= cycle < start + 1 for start in (62, 76)) else 0.0
        word = second_code if cycle >= 76 else first_code if cycle >= 62 else 0
        level = -vd if cycle >= 62.5 else vd
        bias = 0.0
        if waking:
            bias = 0.65 * (1 + deviations[0 if cycle < 60 else 1] / 100)
        elif converting:
            bias = 0.65
        idle = not (busy or converting)
        values = {"time": time, "v(vdd)": VDD, "v(vref)": 1.2, "v(vcm)": 0.8,
                  "v(par_vd)": vd, "v(par_vref)": 1.2,
                  "v(vinp)": 0.6 + level / 2, "v(vinn)": 0.6 - level / 2, "v(ibias)": bias,
                  "v(busy)": VDD if busy else 0.0, "v(sample)": sample, "v(valid)": valid}
        for name, amps in idle_amps.items():
            values[name] = amps if idle else 100 * amps
        held = idle or waking
        values.update({name: (VDD if closed else 0.0) if held else VDD / 3
                       for name, closed in converter_post.IDLE_SWITCHES.items()})
        if open_s1 and open_s1[0] <= cycle < open_s1[1]:
            values["v(xadc.s1)"] = 0.0
        values.update({"v(d%d)" % bit: VDD if (word >> bit) & 1 else 0.0 for bit in range(10)})
        rows.append(" ".join("%.9g" % values[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def test_single_codes_of_both_conversions(tmp_path):
    code, figures = run(write_single(tmp_path / "single.dat", 581, 443, 0.165234), "--single")
    assert code == 0
    assert figures["first_ideal_code"] == "582" and figures["second_ideal_code"] == "441"
    assert figures["first_code_error_lsb"] == "-1" and figures["second_code_error_lsb"] == "2"
    assert float(figures["first_input_v"]) == pytest.approx(0.165234, abs=1e-3)
    assert float(figures["second_input_v"]) == pytest.approx(-0.165234, abs=1e-3)


@pytest.mark.parametrize("deviations, worst", [((-0.5, 0.8), 0.8), ((0.8, -0.5), 0.8),
                                               ((-0.9, 0.2), -0.9)])
def test_single_wake_error_is_the_worse(tmp_path, deviations, worst):
    path = write_single(tmp_path / "wake.dat", 582, 441, 0.165234, deviations=deviations)
    code, figures = run(path, "--single")
    assert code == 0
    assert float(figures["first_wake_error_pct"]) == pytest.approx(deviations[0], abs=1e-3)
    assert float(figures["second_wake_error_pct"]) == pytest.approx(deviations[1], abs=1e-3)
    assert float(figures["wake_error_pct"]) == pytest.approx(worst, abs=1e-3)


def test_single_idle_power_of_every_pin(tmp_path):
    code, figures = run(write_single(tmp_path / "idle.dat", 582, 441, 0.165234), "--single")
    assert code == 0
    assert float(figures["idle_power_vdd_uw"]) == pytest.approx(0.09, rel=1e-3)
    assert float(figures["idle_power_vref_uw"]) == pytest.approx(0.012, rel=1e-3)
    assert float(figures["idle_power_vcm_uw"]) == pytest.approx(-0.004, rel=1e-3)
    assert float(figures["idle_power_ibias_uw"]) == pytest.approx(0.0018, rel=1e-3)
    assert float(figures["idle_power_uw"]) == pytest.approx(0.1078, rel=1e-3)


def test_single_switches_held_while_idle(tmp_path):
    code, figures = run(write_single(tmp_path / "held.dat", 582, 441, 0.165234), "--single")
    assert code == 0 and figures["idle_switch_faults"] == "0"


def test_single_open_switch_while_idle_is_counted(tmp_path):
    # one period, 100 points, with S1 open in the first idle
    path = write_single(tmp_path / "open.dat", 582, 441, 0.165234, open_s1=(20, 21))
    code, figures = run(path, "--single")
    assert code == 0 and figures["idle_switch_faults"] == "100"


def test_single_short_idle_window_fails(tmp_path):
    path = write_single(tmp_path / "short.dat", 582, 441, 0.165234, stop=80 * PERIOD)
    code, figures = run(path, "--single")
    assert code != 0 and not figures


@pytest.mark.parametrize("column", ["i(vpin)", "v(ibias)", "v(xadc.en)"])
def test_single_missing_column_fails(tmp_path, column):
    path = write_single(tmp_path / "column.dat", 582, 441, 0.165234, drop=column)
    code, figures = run(path, "--single")
    assert code != 0 and not figures
