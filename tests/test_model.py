# ------------------------------------------------------------------------
# test_model.py  short runs of the real-number model in Icarus
# ------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests/cases/ideal.params"
IDEAL_SPLIT = ROOT / "tests/cases/ideal_split.params"
SPLIT_SAMPLED = ("9", "8", "7", "6", "5", "t")
LSB = 2.4 / 1024
UNIT_CAP = 9.25e-15

HELD = [-1.151953, -0.823828, -0.493359, -0.165234, 0.165234, 0.493359, 0.823828, 1.151953,
        0.0, -LSB / 2, LSB / 2, -1.3, 1.3]


def ideal_code(vd):
    return min(max(math.floor(vd / LSB) + 512, 0), 1023)


def compile_bench(folder, bench):
    image = folder / (bench + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-grelative-include", "-Wall", "-Wno-timescale",
                    "-o", str(image), str(ROOT / "model" / (bench + ".sv")),
                    str(ROOT / "model/jabsar_model.sv"), str(ROOT / "rtl/jabsar_sar.sv"),
                    str(ROOT / "rtl/jabsar_clock_gate.sv")],
                   check=True, capture_output=True)
    return image


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return {bench: compile_bench(folder, bench)
            for bench in ("jabsar_model_held_tb", "jabsar_model_sine_tb")}


def convert(benches, vd, *plusargs):
    result = subprocess.run(["vvp", "-n", str(benches["jabsar_model_held_tb"]), "+vd=%.9g" % vd]
                            + list(plusargs), capture_output=True, text=True)
    codes = re.findall(r"^code = (\d+)$", result.stdout, re.MULTILINE)
    return result.returncode, [int(code) for code in codes]


def held_code(benches, vd, *plusargs):
    status, codes = convert(benches, vd, *plusargs)
    assert status == 0 and len(codes) == 1
    return codes[0]


def write_params(path, text):
    path.write_text(text)
    return "+params=%s" % path


# ------------------------------------------------------------------------
# Ideal converter
# ------------------------------------------------------------------------

@pytest.mark.parametrize("vd", HELD)
def test_held_input_converts_to_its_ideal_code(benches, vd):
    assert held_code(benches, vd) == ideal_code(vd)
    assert held_code(benches, vd, "+params=%s" % IDEAL) == ideal_code(vd)


def test_ideal_file_equals_defaults(benches, tmp_path):
    records = []
    for name, plusargs in (("defaults", []), ("file", ["+params=%s" % IDEAL])):
        path = tmp_path / (name + ".txt")
        subprocess.run(["vvp", "-n", str(benches["jabsar_model_sine_tb"]), "+samples=64",
                        "+codes=%s" % path] + plusargs, check=True, capture_output=True)
        records.append(path.read_text())
    assert len(records[0].splitlines()) == 64
    assert records[0] == records[1]


# ------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "gain1 1o\n",
    "gain1\n",
    "gain3 10\n",
    "cap_p 1e-15 2e-15\n",
    "gain1 10 # note\n",
    "ron_volts 0 0.6 1.2\n",
    "gain1 10\ngain1 12\n",
])
def test_bad_parameter_file_stops_the_run(benches, tmp_path, text):
    status, codes = convert(benches, 0.1, write_params(tmp_path / "bad.params", text))
    assert status != 0 and not codes


def test_unreadable_parameter_file_stops_the_run(benches, tmp_path):
    status, codes = convert(benches, 0.1, "+params=%s" % (tmp_path / "absent.params"))
    assert status != 0 and not codes


# ------------------------------------------------------------------------
# Non-ideal parts
# ------------------------------------------------------------------------

# With the p-side MSB one unit short, the MSB trial sits a quarter LSB low
# and the next trial above it a quarter LSB low as well.
@pytest.mark.parametrize("vd_lsb, ideal, short", [(-0.5, 511, 511), (-0.125, 511, 512),
                                                  (0.5, 512, 512), (0.875, 512, 513)])
def test_short_msb_moves_codes_near_its_transition(benches, tmp_path, vd_lsb, ideal, short):
    caps = [UNIT_CAP * 2 ** bit for bit in range(9, -1, -1)] + [UNIT_CAP]
    caps[0] -= UNIT_CAP
    plusarg = write_params(tmp_path / "short.params", "cap_p " + " ".join("%.9g" % c for c in caps) + "\n")
    assert ideal_code(vd_lsb * LSB) == ideal
    assert held_code(benches, vd_lsb * LSB, plusarg) == short


# a positive offset raises every transition, so a code centre reads one lower
def test_offset_sign(benches, tmp_path):
    plusarg = write_params(tmp_path / "offset.params", "offset_v %.9g\n" % LSB)
    assert held_code(benches, 88.5 * LSB, plusarg) == 599
    assert held_code(benches, 88.5 * LSB) == 600


def test_noise_repeats_with_its_seed(benches, tmp_path):
    plusarg = write_params(tmp_path / "noise.params", "noise_v %.9g\n" % (2 * LSB))
    codes = [held_code(benches, 88.5 * LSB, plusarg, "+seed=%d" % seed) for seed in range(1, 9)]
    assert held_code(benches, 88.5 * LSB, plusarg, "+seed=3") == codes[2]
    assert len(set(codes)) > 1


# ------------------------------------------------------------------------
# Unsampled units
# ------------------------------------------------------------------------

@pytest.mark.parametrize("vd", HELD)
def test_split_held_input_converts_to_its_ideal_code(benches, vd):
    assert held_code(benches, vd, "+params=%s" % IDEAL_SPLIT) == ideal_code(vd)


# With bit 0 unsampled, P holds vss and N vref in place of the input, which
# lifts the transitions near mid-scale by half an LSB. The levels swapped
# would lower them as far, and a sampled bit 0 leaves them in place.
@pytest.mark.parametrize("vd_lsb, ideal, unsampled", [(-0.75, 511, 510), (-0.25, 511, 511),
                                                      (0.25, 512, 511), (0.75, 512, 512)])
def test_unsampled_unit_holds_its_bit0_level(benches, tmp_path, vd_lsb, ideal, unsampled):
    text = IDEAL.read_text() + "sampled 1 1 1 1 1 1 1 1 1 0 1\n"
    plusarg = write_params(tmp_path / "bit0.params", text)
    assert ideal_code(vd_lsb * LSB) == ideal
    assert held_code(benches, vd_lsb * LSB, plusarg) == unsampled


def split_params(tau_units, points=3):
    """The ideal split file with ron_volts of the given length and tau
    tables of the given units only."""
    lines = [line for line in IDEAL_SPLIT.read_text().splitlines()
             if not line.startswith(("ron_volts", "tau_"))]
    lines.append("ron_volts " + " ".join("%g" % (1.2 * point / (points - 1))
                                          for point in range(points)))
    for unit in tau_units:
        lines.append("tau_%s %s" % (unit, " ".join(["0"] * points)))
    return "\n".join(lines) + "\n"


def test_split_needs_no_tau_table_of_an_unsampled_unit(benches, tmp_path):
    for name, units in (("sampled", SPLIT_SAMPLED), ("all", SPLIT_SAMPLED + ("4", "0"))):
        plusarg = write_params(tmp_path / (name + ".params"), split_params(units))
        assert held_code(benches, 88.5 * LSB, plusarg) == 600
    text = split_params(SPLIT_SAMPLED) + "tau_2 0 0\n"
    assert held_code(benches, 88.5 * LSB, write_params(tmp_path / "short.params", text)) == 600


@pytest.mark.parametrize("missing", ["9", "5", "t"])
def test_missing_tau_table_of_a_sampled_unit_stops_the_run(benches, tmp_path, missing):
    units = [unit for unit in SPLIT_SAMPLED if unit != missing]
    status, codes = convert(benches, 0.1, write_params(tmp_path / "missing.params",
                                                       split_params(units)))
    assert status != 0 and not codes


@pytest.mark.parametrize("flags", [
    "1 1 1 1 1 0 0 0 0 0",
    "1 1 1 1 1 0 0 0 0 0 1 1",
    "1 1 1 1 1 0 0 0 0 2 1",
    "1 1 1 1 1 0 0 0 0 0.5 1",
    "1 1 1 1 1 0 0 0 0 -1 1",
    "1 1 1 1 1 0 0 0 0 O 1",
    "0 1 1 1 1 0 0 0 0 0 1",
    "1 1 1 1 1 0 0 0 0 0 0",
])
def test_bad_sampled_line_stops_the_run(benches, tmp_path, flags):
    text = IDEAL_SPLIT.read_text().replace("1 1 1 1 1 0 0 0 0 0 1", flags)
    assert flags in text
    status, codes = convert(benches, 0.1, write_params(tmp_path / "bad.params", text))
    assert status != 0 and not codes
