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
                    str(ROOT / "model/jabsar_model.sv"), str(ROOT / "rtl/jabsar_sar.sv")],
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
