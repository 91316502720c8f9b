# ------------------------------------------------------------------------
# test_flow_power_report.py  known answers for the idle power figure
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

from scripts import run_script

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import power_report  # noqa: E402

LOG = ROOT / "tests" / "cases" / "flow_idle_power.log"

# Figures of the stored log, from one run of report_idle_power.tcl
REPORT_TOTAL = 6.341588e-08
LEAKAGE = 1.191354e-09
GATE_INTERNAL = 6.222453e-08
CLOCK_NET_F = 1.2643169524555534e-14
SUPPLY_V = 1.7999999523162842
PERIOD_S = 416.666992e-9


def changed(old, new, count=1):
    text = LOG.read_text()
    assert text.count(old) >= count
    return text.replace(old, new, count)


def test_known_answer():
    power = power_report.idle_power(LOG.read_text())
    clock_net = CLOCK_NET_F * SUPPLY_V ** 2 / PERIOD_S
    assert power["clock_net"] == pytest.approx(clock_net, rel=1e-6)
    assert power["total"] == pytest.approx(REPORT_TOTAL + clock_net, rel=1e-6)
    assert power["leakage"] == pytest.approx(LEAKAGE, rel=1e-6)
    assert power["clock_gate"] == pytest.approx(GATE_INTERNAL, rel=1e-6)
    assert power["rest"] == pytest.approx(0.0, abs=1e-15)


def test_figure_printed():
    status, figures = run_script("flow/power_report.py", LOG)
    assert status == 0
    assert float(figures["controller_idle_power_uw"]) == pytest.approx(0.1617, abs=1e-4)


def test_switching_counted():
    text = changed("Total                6.222453e-08 0.000000e+00",
                   "Total                6.222453e-08 1.000000e-08")
    text = text.replace("6.341588e-08 100.0%", "7.341588e-08 100.0%")
    power = power_report.idle_power(text)
    assert power["rest"] == pytest.approx(1e-8, rel=1e-6)


@pytest.mark.parametrize("old, new, message", [
    ("vcd           806\nunannotated     0", "vcd           794\nunannotated    12", "794 of 806"),
    ("Annotated 806 pin activities.", "Annotated 0 pin activities.", "0 read"),
    ("Annotated 806 pin activities.\n", "", "0 lines"),
    ("gated_clock_density = 0.00000e+00", "gated_clock_density = 4.80000e+06", "gated clock"),
    ("gated_clock_origin = vcd", "gated_clock_origin = propagated", "gated clock"),
    ("clock_density = 4.80000e+06", "clock_density = 2.40000e+06", "clk toggles"),
    ("clock_net_capacitance_f = 1.2643169524555534e-14", "clock_net_capacitance_f = nan", "clock net"),
    ("supply_v = 1.7999999523162842", "supply_v = 1.8V", "not a number"),
    ("clock_gate = gate.gate_cell", "clock_gate = gate.other", "power rows of gate.other"),
    ("Sequential           0.000000e+00", "Sequential           garbled", "lacks Sequential"),
    ("6.341588e-08 100.0%", "6.441588e-08 100.0%", "add to"),
])
def test_garbled(old, new, message):
    with pytest.raises(power_report.ReportError, match=message):
        power_report.idle_power(changed(old, new))


def test_second_report_refused():
    text = LOG.read_text()
    report = text[text.index("Group "):]
    with pytest.raises(power_report.ReportError, match="two power reports"):
        power_report.idle_power(text + report)


def test_truncated(tmp_path):
    text = LOG.read_text()
    path = tmp_path / "idle_power.log"
    path.write_text(text[:text.index("Combinational")])
    status, figures = run_script("flow/power_report.py", path)
    assert status == 1 and not figures


@pytest.mark.parametrize("name", ["missing.log", "empty.log"])
def test_missing(tmp_path, name):
    (tmp_path / "empty.log").write_text("")
    status, figures = run_script("flow/power_report.py", tmp_path / name)
    assert status == 1 and not figures
