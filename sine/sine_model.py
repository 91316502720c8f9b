#!/usr/bin/env python3
# ------------------------------------------------------------------------
# sine_model.py  model's 64-word sine record from block runs
# ------------------------------------------------------------------------
"""Command bench sine_model. Makes the block runs of model/run_model.py at
the corner that signoff sets, with the DAC weights drawn without mismatch
as the transistor runs are, and converts the 64-word record in the model.
Writes model.params and model.codes in $SIGNOFF_DIR and prints the
record's figures.

    sine_model.py [--dac binary|split]
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "sine"))

import enob  # noqa: E402
import run_model  # noqa: E402
import sine_post  # noqa: E402
import spectrum  # noqa: E402

USAGE = "usage: sine_model.py [--dac %s]" % "|".join(run_model.VARIANTS)


def model_record(setup, cells):
    parameters = run_model.block_runs(setup, cells)
    parameters.update(run_model.dac_weights(setup, cells))
    program = run_model.compile_model(setup, "jabsar_model_sine_tb")
    params = os.path.join(setup["dir"], "model.params")
    codes = os.path.join(setup["dir"], "model.codes")
    run_model.write_parameters(params, parameters,
                               "block runs at %s, no mismatch" % setup["corner"])
    run_model.run_model(program, [
        "+params=" + params,
        "+seed=%d" % run_model.NOISE_SEED,
        "+freq=%.9g" % sine_post.FREQUENCY,
        "+samples=%d" % spectrum.SAMPLES,
        "+step_ns=%d" % sine_post.MODEL_STEP_NS,
        "+codes=" + codes], os.path.dirname(program))
    return parameters, spectrum.read_record(codes)


def main(argv):
    variant = run_model.dac_variant(argv[1:])
    if variant is None:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        setup, cells = run_model.variant_setup(variant)
        parameters, codes = model_record(setup, cells)
        figures = spectrum.figures(codes)
    except (OSError, run_model.BlockRunError, enob.RecordError, ValueError) as error:
        print("sine_model: %s" % error, file=sys.stderr)
        return 1
    run_model.print_parameters(parameters)
    for name in ("enob_bits", "sinad_db", "sfdr_db", "signal_dbfs"):
        print("%s = %.4f" % (name, figures[name]))
    print("spur_bin = %d" % figures["spur_bin"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
