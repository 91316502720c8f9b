#!/usr/bin/env python3
# ------------------------------------------------------------------------
# idle_power.py  controller flow and single-shot idle power of the block
# ------------------------------------------------------------------------
"""Command bench flow.

Runs the controller through the stock flow (flow/run_flow.sh) and passes
its figures on. It then runs the single-shot deck of the chosen DAC at the
corner that signoff sets, with the held input IDLE_VD, and adds the
block's analog idle power from that transient to the controller's idle
power from the flow, which gives idle_power_uw.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import converter_post  # noqa: E402
import run_model  # noqa: E402

IDLE_VD = 0.165234
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
USAGE = "usage: idle_power.py [--dac %s]" % "|".join(run_model.VARIANTS)


class IdleError(Exception):
    pass


def flow_figures(setup):
    """Figures that run_flow.sh prints, passed on as they are."""
    environment = dict(os.environ, SIGNOFF_DIR=os.path.join(setup["dir"], "flow"))
    result = subprocess.run(["bash", os.path.join(ROOT, "flow", "run_flow.sh")], cwd=ROOT,
                            env=environment, stdout=subprocess.PIPE, universal_newlines=True)
    if result.returncode != 0:
        raise IdleError("run_flow.sh exited with %d" % result.returncode)
    figures = {}
    for line in result.stdout.splitlines():
        print(line)
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    if "controller_idle_power_uw" not in figures:
        raise IdleError("run_flow.sh printed no controller_idle_power_uw")
    try:
        return float(figures["controller_idle_power_uw"])
    except ValueError:
        raise IdleError("controller_idle_power_uw is not a number: %s"
                        % figures["controller_idle_power_uw"])


def analog_idle_power(setup, cells):
    body = run_model.inline(setup["dac"]["single"], cells).split("\n", 1)[1]
    text = run_model.deck("jabsar single-shot idle", body, setup, {"vd": IDLE_VD})
    folder, _ = run_model.simulate("single", text, setup)
    columns = converter_post.read_table(os.path.join(folder, "single.dat"),
                                        converter_post.SINGLE_REQUIRED)
    return converter_post.measure_single(columns)["idle_power_uw"]


def main(argv):
    variant = run_model.dac_variant(argv[1:])
    if variant is None:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        setup, cells = run_model.variant_setup(variant)
        controller = flow_figures(setup)
        analog = analog_idle_power(setup, cells)
    except (OSError, IdleError, run_model.BlockRunError, converter_post.MeasureError) as error:
        print("idle_power: %s" % error, file=sys.stderr)
        return 1
    print("analog_idle_power_uw = %.4f" % analog)
    print("idle_power_uw = %.4f" % (analog + controller))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
