# ------------------------------------------------------------------------
# test_run_model.py  block-run parsing and parameters of the model
# ------------------------------------------------------------------------
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import run_model  # noqa: E402
from run_model import BITS, VARIANTS, BlockRunError  # noqa: E402

SPLIT_SAMPLED = VARIANTS["split"]["sampled"]


# ------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------

def test_figures_read_quoted_echo_lines():
    log = 'noise\n"vos_mv = 0.25"\ngain1_db = 19.2\n'
    assert run_model.figures(log, ["vos_mv", "gain1_db"], "t") == {"vos_mv": 0.25, "gain1_db": 19.2}


def test_missing_figure_fails():
    with pytest.raises(BlockRunError):
        run_model.figures("vos_mv = 0.25\n", ["vos_mv", "gain1_db"], "t")


def test_garbled_or_nan_figure_fails():
    with pytest.raises(BlockRunError):
        run_model.figures("vos_mv = abc\n", ["vos_mv"], "t")
    with pytest.raises(BlockRunError):
        run_model.figures("vos_mv = nan\n", ["vos_mv"], "t")


# ------------------------------------------------------------------------
# DAC weights
# ------------------------------------------------------------------------

UNITS = [512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1]


def dac_figures(unit, parasitic, units_p=UNITS):
    """Figures of a binary array of the given unit and top-plate parasitic,
    as the DAC block run prints them."""
    values = {}
    for side, units in (("p", units_p), ("n", UNITS)):
        array = sum(units) * unit
        values["array_" + side] = array
        for bit, count in zip(BITS, units):
            values["share_%s%s" % (side, bit)] = count * unit / (array + parasitic)
    return values


def test_weights_recover_units_and_parasitic():
    result = run_model.weights_from_figures(dac_figures(10e-15, 400e-15))
    for side in "pn":
        assert result["cap_" + side][0] == pytest.approx(5.12e-12, rel=1e-9)
        assert result["cap_" + side][-1] == pytest.approx(10e-15, rel=1e-9)
        assert result["cpar_" + side] == pytest.approx(400e-15, rel=1e-6)


def test_weights_follow_a_short_bit():
    short = list(UNITS)
    short[1] = 128
    result = run_model.weights_from_figures(dac_figures(10e-15, 300e-15, short))
    assert result["cap_p"][1] == pytest.approx(1.28e-12, rel=1e-6)
    assert result["cap_n"][1] == pytest.approx(2.56e-12, rel=1e-6)
    assert result["cpar_p"] == pytest.approx(300e-15, rel=1e-6)


# Split array, one side: main units of C on top, sub units of C on va, the
# bridge Cb = C + Cva/31 from va to top, Cva and Cpar to ground.
SPLIT_MAIN = {"9": 16, "8": 8, "7": 4, "6": 2, "5": 1, "t": 1}
SPLIT_SUB = {"4": 16, "3": 8, "2": 4, "1": 2, "0": 1}


def bridge_figures(unit, va_parasitic, top_parasitic):
    """Array capacitance and shares of the split network on both sides, by
    the node equations of top and va."""
    bridge = unit + va_parasitic / 31
    main = unit * sum(SPLIT_MAIN.values())
    va_total = unit * sum(SPLIT_SUB.values()) + bridge + va_parasitic
    top_total = main + bridge + top_parasitic
    determinant = top_total * va_total - bridge ** 2
    values = {}
    for side in "pn":
        values["array_" + side] = main + bridge * (va_total - bridge - va_parasitic) / va_total
        for bit in BITS:
            if bit in SPLIT_MAIN:
                share = SPLIT_MAIN[bit] * unit * va_total / determinant
            else:
                share = SPLIT_SUB[bit] * unit * bridge / determinant
            values["share_%s%s" % (side, bit)] = share
    return values


def ideal_split_caps():
    with open(os.path.join(ROOT, "tests/cases/ideal_split.params")) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "cap_p":
                return [float(word) for word in words[1:]]
    raise AssertionError("ideal_split.params has no cap_p")


def test_split_weights_put_a_sub_unit_at_a_32nd_of_a_main_unit():
    unit, va_parasitic, top_parasitic = 14e-15, 30e-15, 200e-15
    result = run_model.weights_from_figures(bridge_figures(unit, va_parasitic, top_parasitic))
    assert result["cap_p"] == pytest.approx(ideal_split_caps(), rel=1e-9)
    assert result["cap_n"][BITS.index("4")] == pytest.approx(7e-15, rel=1e-9)
    assert result["cap_n"][BITS.index("0")] == pytest.approx(unit / 32, rel=1e-9)
    bridge = unit + va_parasitic / 31
    va_load = bridge * va_parasitic / (31 * unit + bridge + va_parasitic)
    assert result["cpar_p"] == pytest.approx(top_parasitic + va_load, rel=1e-9)


def test_weights_refuse_shares_that_add_to_one_or_more():
    values = dac_figures(10e-15, 0)
    with pytest.raises(BlockRunError):
        run_model.weights_from_figures(values)
    values = dac_figures(10e-15, 100e-15)
    values["share_n9"] = -0.1
    with pytest.raises(BlockRunError):
        run_model.weights_from_figures(values)


# ------------------------------------------------------------------------
# Sampler tables
# ------------------------------------------------------------------------

def sampler_log(skip=None):
    lines = ['"tau_table volts: 0 0.6 1.2"']
    for index, bit in enumerate(BITS):
        if bit != skip:
            lines.append('"tau_table %s ns: %g %g %g"' % (bit, 0.2 + index, 0.4, 0.3))
    return "\n".join(lines)


def test_tau_tables_in_seconds():
    volts, taus = run_model.tau_tables(sampler_log())
    assert volts == [0, 0.6, 1.2]
    assert taus["9"] == pytest.approx([0.2e-9, 0.4e-9, 0.3e-9])
    assert taus["8"][0] == pytest.approx(1.2e-9)


def split_sampler_log(skip=None):
    lines = ['"tau_table volts: 0 0.6 1.2"']
    for index, bit in enumerate(SPLIT_SAMPLED):
        if bit != skip:
            lines.append('"tau_table %s ns: %g %g %g"' % (bit, 0.2 + index, 0.4, 0.3))
    return "\n".join(lines)


def test_split_tau_tables_of_sampled_bits_only():
    volts, taus = run_model.tau_tables(split_sampler_log(), SPLIT_SAMPLED)
    assert sorted(taus) == sorted(SPLIT_SAMPLED)
    assert taus["t"] == pytest.approx([5.2e-9, 0.4e-9, 0.3e-9])
    with pytest.raises(BlockRunError):
        run_model.tau_tables(split_sampler_log(), BITS)
    for bit in ("9", "t"):
        with pytest.raises(BlockRunError):
            run_model.tau_tables(split_sampler_log(skip=bit), SPLIT_SAMPLED)


def test_tau_tables_refuse_a_missing_bit_or_garbled_line():
    with pytest.raises(BlockRunError):
        run_model.tau_tables(sampler_log(skip="t"))
    with pytest.raises(BlockRunError):
        run_model.tau_tables(sampler_log() + '\n"tau_table 3 ns: 0.1 x 0.2"')
    with pytest.raises(BlockRunError):
        run_model.tau_tables("")


# ------------------------------------------------------------------------
# Worst seed and comparator noise
# ------------------------------------------------------------------------

def test_worst_seed_in_both_orders():
    assert run_model.worst({1: 9.9, 2: 9.4}) == (2, 9.4)
    assert run_model.worst({1: 9.4, 2: 9.9}) == (1, 9.4)
    with pytest.raises(BlockRunError):
        run_model.worst({})


def test_comparator_noise_total():
    parameters = {"temp_k": 300.0, "gain1": 10.0, "gain2": 10.0,
                  "noise_v": 100e-6, "cos1_f": 100e-15, "cos2_f": 100e-15}
    thermal = run_model.BOLTZMANN * 300.0
    expected = math.sqrt(2 * 1e-8 + 2 * thermal / 100e-15 / 100 + 2 * thermal / 100e-15 / 1e4)
    assert run_model.comparator_noise_total(parameters) == pytest.approx(expected)
    assert run_model.comparator_noise_total(parameters) == pytest.approx(144.2e-6, rel=0.01)


# ------------------------------------------------------------------------
# Netlist and decks
# ------------------------------------------------------------------------

NETLIST = """* The cells of bench model
* jabsar_comparator, extracted by Magic
.subckt jabsar_comparator vdd vss inp inn vcm ibias s1 s1b s2 s2b strobe comp
X20 latn out2n sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X48 latp out2p sky130_fd_pr__cap_mim_m3_1 l=6 w=7
X108 in2p out1p sky130_fd_pr__cap_mim_m3_1 l=5 w=7
.ends
.subckt jabsar_dac vdd vss
.ends
"""


def test_storage_capacitors_by_their_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    sizes = run_model.storage_capacitors(str(path))
    assert sizes == {"cos1": ("7", "5"), "cos2": ("7", "6")}
    path.write_text(NETLIST.replace("in2p out1p", "in2p out1n"))
    with pytest.raises(BlockRunError):
        run_model.storage_capacitors(str(path))


def test_extracted_inner_nets_are_renamed(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    instances = run_model.flattened_instances(str(path))
    assert {"xpa1", "xpa2", "xlatch"} <= instances
    text = "let a = v(xdut.xpa1.tail)\nsave v(xadc.xcomparator.latp)\n"
    renamed = run_model.probe_names(text, instances)
    assert "v(xdut.xpa1_tail)" in renamed
    assert "v(xadc.xcomparator.latp)" in renamed


def test_inline_drops_netlist_cells_and_keeps_the_top_level():
    cells = {"jabsar_comparator", "jabsar_dac", "jabsar_sampler", "jabsar_timing"}
    text = run_model.inline("benches/converter.sp", cells)
    assert ".subckt jabsar_adc" in text
    assert ".include cells/jabsar_comparator.spice" not in text
    assert "$ROOT" not in text
    text = run_model.inline("benches/offset.sp", cells)
    assert "xdut vdd 0 inp inn" in text
    assert ".include" not in text


# ------------------------------------------------------------------------
# DAC variants
# ------------------------------------------------------------------------

def test_sampled_flags_in_the_model_unit_order():
    assert run_model.sampled_flags(SPLIT_SAMPLED) == [1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1]
    assert run_model.sampled_flags(VARIANTS["binary"]["sampled"]) is None


def test_split_parameter_file_line(tmp_path):
    path = tmp_path / "split.params"
    run_model.write_parameters(str(path), {"sampled": run_model.sampled_flags(SPLIT_SAMPLED)},
                               "split")
    assert path.read_text().splitlines()[1] == "sampled    1 1 1 1 1 0 0 0 0 0 1"


@pytest.mark.parametrize("arguments, parsed", [
    (["enob"], ("enob", "binary")),
    (["agreement"], ("agreement", "binary")),
    (["enob", "--dac", "split"], ("enob", "split")),
    (["agreement", "--dac", "binary"], ("agreement", "binary")),
    (["--dac", "split", "agreement"], ("agreement", "split")),
])
def test_bench_and_variant_arguments(arguments, parsed):
    assert run_model.parse_arguments(arguments) == parsed


@pytest.mark.parametrize("arguments", [
    [], ["enob", "--dac", "ternary"], ["enob", "--dac"], ["enob", "split"],
    ["noise", "--dac", "split"], ["enob", "agreement"], ["enob", "--dac", "split", "--dac", "binary"],
])
def test_bad_arguments_fail_before_any_run(arguments, capsys):
    assert run_model.parse_arguments(arguments) is None
    assert run_model.main(["run_model.py"] + arguments) == 2
    assert "usage" in capsys.readouterr().err


def test_split_decks_exist_and_inline_without_netlist_cells():
    cells = {"jabsar_comparator", "jabsar_split_array", "jabsar_split_dac",
             "jabsar_split_sampler", "jabsar_split_timing"}
    for key, path in VARIANTS["split"].items():
        if key != "sampled":
            assert os.path.isfile(os.path.join(ROOT, path)), path
    text = run_model.inline(VARIANTS["split"]["converter"], cells)
    assert ".subckt jabsar_split_adc" in text
    assert ".include" not in text
    text = run_model.inline(VARIANTS["split"]["weights"], cells)
    assert ".include" not in text
    for side in "pn":
        for bit in BITS:
            assert "\nvb%s%s b%s%s 0 dc " % (side, bit, side, bit) in text


@pytest.mark.parametrize("words, variant", [([], "binary"), (["--dac", "binary"], "binary"),
                                            (["--dac", "split"], "split"), (["--dac"], None),
                                            (["--dac", "nodac"], None), (["split"], None),
                                            (["--dac", "split", "extra"], None)])
def test_dac_variant_of_a_command_line(words, variant):
    assert run_model.dac_variant(words) == variant
