# ------------------------------------------------------------------------
# test_linearity.py  known answers for the DNL and INL script
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy
import pytest

import scripts

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import enob  # noqa: E402
import linearity  # noqa: E402

HITS = 16


# a ramp's codes, HITS hits an LSB, with some codes given other widths in LSB
def codes_from(widths):
    hits = numpy.full(1024, HITS)
    for code, width in widths.items():
        hits[code] = int(round(width * HITS))
    return [int(code) for code in numpy.repeat(numpy.arange(1024), hits)]


def write_codes(path, codes):
    path.write_text("".join("%d\n" % code for code in codes))
    return path


def run(*arguments):
    return scripts.run_script("model/linearity.py", *arguments)


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

def test_ideal_ramp(tmp_path):
    status, figures = run(write_codes(tmp_path / "ramp.txt", codes_from({0: 3, 1023: 3})))
    assert status == 0
    assert set(figures) == {"dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb", "missing_codes"}
    assert all(float(value) == 0.0 for value in figures.values())


def test_wide_code_steps_inl():
    figures = linearity.linearity_from_codes(codes_from({300: 1.5}))
    dnl = dict(zip(figures["codes"], figures["dnl"]))
    inl = dict(zip(figures["codes"], figures["inl"]))
    assert dnl[300] == pytest.approx(0.5, abs=0.005)
    assert dnl[299] == pytest.approx(0.0, abs=0.005)
    assert inl[300] - inl[299] == pytest.approx(0.5, abs=0.005)

    # the end-point line spreads the extra half LSB over all 1022 codes
    assert inl[299] == pytest.approx(-299 * 0.5 / 1022, abs=0.005)
    assert inl[1022] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_max_lsb"] == pytest.approx(0.5, abs=0.005)


def test_end_codes_are_left_out():
    figures = linearity.linearity_from_codes(codes_from({0: 7, 1023: 0.5}))
    assert figures["dnl_max_lsb"] == 0.0 and figures["dnl_min_lsb"] == 0.0


def test_missing_code():
    figures = linearity.linearity_from_codes(codes_from({700: 0}))
    assert figures["missing_codes"] == 1
    assert figures["dnl_min_lsb"] == pytest.approx(-1.0, abs=0.005)


# The worst of two unequal errors is picked, in either order
@pytest.mark.parametrize("first, second", [(1.5, 1.25), (1.25, 1.5)])
def test_dnl_max_picks_the_wider(first, second):
    figures = linearity.linearity_from_codes(codes_from({200: first, 800: second}))
    assert figures["dnl_max_lsb"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.5, 0.75), (0.75, 0.5)])
def test_dnl_min_picks_the_narrower(first, second):
    figures = linearity.linearity_from_codes(codes_from({200: first, 800: second}))
    assert figures["dnl_min_lsb"] == pytest.approx(-0.5, abs=0.01)


# a wide code followed by a narrow one leaves a positive INL bump between them
@pytest.mark.parametrize("first, second", [(0.5, 0.25), (0.25, 0.5)])
def test_inl_max_picks_the_higher_bump(first, second):
    figures = linearity.linearity_from_codes(
        codes_from({100: 1 + first, 200: 1 - first, 600: 1 + second, 700: 1 - second}))
    assert figures["inl_max_lsb"] == pytest.approx(0.5, abs=0.01)
    assert figures["inl_min_lsb"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.5, 0.25), (0.25, 0.5)])
def test_inl_min_picks_the_deeper_dip(first, second):
    figures = linearity.linearity_from_codes(
        codes_from({100: 1 - first, 200: 1 + first, 600: 1 - second, 700: 1 + second}))
    assert figures["inl_min_lsb"] == pytest.approx(-0.5, abs=0.01)
    assert figures["inl_max_lsb"] == pytest.approx(0.0, abs=0.01)


def test_csv(tmp_path):
    path = write_codes(tmp_path / "ramp.txt", codes_from({300: 1.5}))
    status, _ = run(path, "--csv", tmp_path / "rows.csv")
    rows = (tmp_path / "rows.csv").read_text().splitlines()
    assert status == 0
    assert rows[0] == "code,dnl,inl" and len(rows) == 1 + 1022
    code, dnl, inl = rows[300].split(",")
    assert int(code) == 300 and float(dnl) == pytest.approx(0.5, abs=0.005)


# ------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------

@pytest.mark.parametrize("widths", [{0: 0}, {1023: 0}])
def test_ramp_short_of_an_end_fails(tmp_path, widths):
    with pytest.raises(enob.RecordError):
        linearity.linearity_from_codes(codes_from(widths))
    status, figures = run(write_codes(tmp_path / "ramp.txt", codes_from(widths)))
    assert status != 0 and not figures


@pytest.mark.parametrize("tail", ["", "5x\n", "1024\n", "-3\n", "7.0\n"])
def test_bad_record_fails(tmp_path, tail):
    path = tmp_path / "ramp.txt"
    path.write_text(("".join("%d\n" % code for code in codes_from({})) if tail else "") + tail)
    status, figures = run(path)
    assert status != 0 and not figures


def test_missing_file_fails(tmp_path):
    status, figures = run(tmp_path / "absent.txt")
    assert status != 0 and not figures
