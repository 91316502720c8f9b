#!/usr/bin/env python3
# ------------------------------------------------------------------------
# power_report.py  controller's idle power from report_idle_power.tcl
# ------------------------------------------------------------------------

import re
import sys

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ORIGIN = re.compile(r"^([a-z_]+)\s+(\d+)$")
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.$")
GROUP_ROW = re.compile(r"^(%s)\s+(%s)\s+(%s)\s+(%s)\s+(%s)\s+%s%%$"
                       % ("|".join(GROUPS), NUMBER, NUMBER, NUMBER, NUMBER, NUMBER))
INSTANCE_ROW = re.compile(r"^(%s)\s+(%s)\s+(%s)\s+(%s)\s+(\S+)$" % (NUMBER, NUMBER, NUMBER, NUMBER))
TEXT_FIGURES = ("clock_gate", "clock_origin", "gated_clock_origin")
NUMBER_FIGURES = ("clock_period_ns", "clock_density", "gated_clock_density",
                  "clock_net_capacitance_f", "supply_v")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------

def read_figures(lines):
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise ReportError("%s is printed twice" % match.group(1))
            figures[match.group(1)] = match.group(2)
    for name in TEXT_FIGURES + NUMBER_FIGURES:
        if name not in figures:
            raise ReportError("no %s in the report" % name)
    for name in NUMBER_FIGURES:
        try:
            figures[name] = float(figures[name])
        except ValueError:
            raise ReportError("%s is not a number: %s" % (name, figures[name]))
    return figures


def read_annotation(lines):
    annotated = [int(m.group(1)) for m in map(ANNOTATED.match, lines) if m]
    if len(annotated) != 1:
        raise ReportError("%d lines of annotated pin activities, one expected" % len(annotated))
    origins = {}
    for match in filter(None, map(ORIGIN.match, lines)):
        if match.group(1) in origins:
            raise ReportError("the annotation report lists %s twice" % match.group(1))
        origins[match.group(1)] = int(match.group(2))
    if "unannotated" not in origins:
        raise ReportError("no annotation report")
    origins.setdefault("vcd", 0)
    return annotated[0], origins


def read_groups(lines):
    groups = {}
    for match in filter(None, map(GROUP_ROW.match, lines)):
        if match.group(1) in groups:
            raise ReportError("two power reports of the design")
        groups[match.group(1)] = dict(zip(("internal", "switching", "leakage", "total"),
                                          map(float, match.groups()[1:])))
    missing = [name for name in GROUPS if name not in groups]
    if missing:
        raise ReportError("the power report lacks %s" % " ".join(missing))
    return groups


def read_instance(lines, name):
    rows = [match for match in map(INSTANCE_ROW.match, lines) if match and match.group(5) == name]
    if len(rows) != 1:
        raise ReportError("%d power rows of %s, one expected" % (len(rows), name))
    return dict(zip(("internal", "switching", "leakage", "total"), map(float, rows[0].groups()[:4])))


# ------------------------------------------------------------------------
# Idle power
# ------------------------------------------------------------------------

def idle_power(text):
    """Idle power in W and its parts, from the log of report_idle_power.tcl."""
    lines = [line.strip() for line in text.splitlines()]
    figures = read_figures(lines)
    annotated, origins = read_annotation(lines)
    groups = read_groups(lines)
    gate = read_instance(lines, figures["clock_gate"])

    # Every pin from the VCD
    pins = sum(origins.values())
    if origins["unannotated"] != 0 or origins["vcd"] != pins or annotated != pins:
        raise ReportError("%d of %d pins annotated from the VCD, %d read from it (%s)"
                          % (origins["vcd"], pins, annotated,
                             ", ".join("%s %d" % item for item in sorted(origins.items()))))

    # Clock at the gate's input from the SDC, stopped at its output
    expected = 2.0 / (figures["clock_period_ns"] * 1e-9)
    if figures["clock_period_ns"] <= 0 or abs(figures["clock_density"] / expected - 1) > 1e-3:
        raise ReportError("clk toggles %.4g times a second, %.4g expected"
                          % (figures["clock_density"], expected))
    if figures["gated_clock_origin"] != "vcd" or figures["gated_clock_density"] != 0:
        raise ReportError("the gated clock toggles %.4g times a second (%s), none expected"
                          % (figures["gated_clock_density"], figures["gated_clock_origin"]))

    total = groups["Total"]
    parts = total["internal"] + total["switching"] + total["leakage"]
    if total["total"] <= 0 or abs(parts - total["total"]) > 1e-4 * total["total"]:
        raise ReportError("power parts add to %.6g W against a total of %.6g W"
                          % (parts, total["total"]))
    if not 0 < figures["clock_net_capacitance_f"] < 1e-12 or not 0 < figures["supply_v"] < 5:
        raise ReportError("clock net of %.4g F at %.4g V"
                          % (figures["clock_net_capacitance_f"], figures["supply_v"]))

    # The clk net is driven from outside, so the report leaves its switching out
    clock_net = 0.5 * figures["clock_net_capacitance_f"] * figures["supply_v"] ** 2 \
        * figures["clock_density"]
    gate_clock = gate["internal"] + gate["switching"]
    return {
        "total": total["total"] + clock_net,
        "leakage": total["leakage"],
        "clock_gate": gate_clock,
        "clock_net": clock_net,
        "rest": total["internal"] + total["switching"] - gate_clock,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: power_report.py LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            power = idle_power(handle.read())
    except (OSError, ReportError) as error:
        print("power_report: %s" % error, file=sys.stderr)
        return 1
    print("controller_idle_power_uw = %.4f" % (power["total"] * 1e6))
    print("power_report: idle power %.1f nW: leakage %.1f nW, clock gate %.1f nW, "
          "clock net to it %.1f nW, other cells %.1f nW"
          % tuple(power[name] * 1e9 for name in ("total", "leakage", "clock_gate", "clock_net", "rest")),
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
