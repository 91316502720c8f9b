#!/usr/bin/env python3
# ------------------------------------------------------------------------
# run_model.py  block runs, then the real-number model
# ------------------------------------------------------------------------
"""Command benches model and agreement.

Both simulate the blocks at the corner that signoff sets (the header and
netlist it names), write the model's parameter file, and run the model in
Icarus. `enob` converts a near-Nyquist sine once for each DAC mismatch
seed and prints the worst ENOB. `agreement` converts the held input vd on
the transistors and in the model and prints the code difference. `--dac`
picks the binary or the split capacitor DAC.
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import converter_post  # noqa: E402
import enob  # noqa: E402

BOLTZMANN = 1.380649e-23
BITS = ("9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "t")
MISMATCH_SEEDS = (1, 2, 3, 4, 5)
NOISE_SEED = 1

# The sine is updated every 25 ns. A whole number of steps fits in one
# conversion, so the grid only delays every sample alike.
SINE_STEP_NS = 25
MODEL_SOURCES = ("model/jabsar_model.sv", "rtl/jabsar_sar.sv", "rtl/jabsar_clock_gate.sv")

# Decks of each DAC variant, and the units that sample the input. The split
# DAC's sub-array holds its bit-0 level while the main array samples.
VARIANTS = {
    "binary": {
        "sampler":   "benches/sampler.sp",
        "preamp":    "benches/preamp.sp",
        "offset":    "benches/offset.sp",
        "converter": "benches/converter.sp",
        "single":    "benches/single.sp",
        "weights":   "model/blocks/dac_weights.sp",
        "sampled":   BITS,
    },
    "split": {
        "sampler":   "benches/sampler_split.sp",
        "preamp":    "benches/preamp_split.sp",
        "offset":    "benches/offset_split.sp",
        "converter": "benches/converter_split.sp",
        "single":    "benches/single_split.sp",
        "weights":   "model/blocks/dac_weights_split.sp",
        "sampled":   ("9", "8", "7", "6", "5", "t"),
    },
}
BENCHES = ("enob", "agreement")
USAGE = "usage: run_model.py enob|agreement [--dac %s]" % "|".join(VARIANTS)

FIGURE = re.compile(r'^"?\s*([A-Za-z_][\w]*)\s*=\s*(\S+?)\s*"?\s*$')
TABLE = re.compile(r'^"?\s*tau_table\s+(\w+)(?:\s+ns)?\s*:\s*(.*?)\s*"?\s*$')


class BlockRunError(Exception):
    pass


# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

def netlist_cells(netlist):
    with open(netlist) as handle:
        return {line.split()[1].lower() for line in handle
                if line.lower().startswith(".subckt")}


def flattened_instances(netlist):
    """Instances of the project's own cells inside a cell that the netlist
    holds as extracted, whose inner nets extraction names inst_net."""
    with open(netlist) as handle:
        extracted = re.findall(r"^\*\s*(\w+), extracted", handle.read(), re.M)
    names = set()
    for cell in extracted:
        with open(os.path.join(ROOT, "cells", cell + ".spice")) as handle:
            for line in handle:
                words = [word for word in line.split() if "=" not in word]
                if len(words) > 2 and words[0].lower().startswith("x") \
                        and words[-1].startswith("jabsar_"):
                    names.add(words[0].lower())
    return names


def probe_names(text, instances):
    for name in instances:
        text = re.sub(r"\.%s\." % re.escape(name), ".%s_" % name, text, flags=re.I)
    return text


def inline(path, cells, seen=()):
    """Deck text with the project's includes inlined. A cell that the
    netlist holds is dropped, as signoff drops a deck's own copies."""
    if path in seen:
        raise BlockRunError("%s includes itself" % path)
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) == 2:
            target = words[1].strip('"')
            name = os.path.splitext(os.path.basename(target))[0].lower()
            if target.startswith("cells/") and name in cells:
                continue
            if not os.path.isabs(target):
                lines.append(inline(target, cells, seen + (path,)))
                continue
        if words and words[0].lower() == ".end":
            continue
        lines.append(line)
    return "\n".join(lines)


def deck(title, body, setup, params=None, mismatch_seed=None):
    body = probe_names(body, setup["flattened"])
    lines = [title]
    if mismatch_seed is not None:
        # The first seed option is the one ngspice keeps.
        lines.append(".option seed=%d" % mismatch_seed)
    lines.append(".include %s" % setup["header"])
    if mismatch_seed is not None:
        lines.append(".param MC_MM_SWITCH=1")
    lines.append(".include %s" % setup["netlist"])
    for name, value in (params or {}).items():
        lines.append(".param %s=%s" % (name, value))
    lines.append(body)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def simulate(name, text, setup):
    folder = os.path.join(setup["dir"], name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            universal_newlines=True)
    log = result.stdout
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BlockRunError("%s: ngspice exited with %d" % (name, result.returncode))
    for line in log.splitlines():
        if re.match(r"^\s*(Error|error)\b", line) or "simulation(s) aborted" in line:
            raise BlockRunError("%s: %s" % (name, line.strip()))
    return folder, log


def figures(log, names, block):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    values = {}
    for name in names:
        if name not in found:
            raise BlockRunError("%s printed no %s" % (block, name))
        if not math.isfinite(found[name]):
            raise BlockRunError("%s printed %s = %s" % (block, name, found[name]))
        values[name] = found[name]
    return values


# ------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------

def weights_from_figures(values, tag="dac_weights"):
    """Bit capacitances and top-plate parasitic of each side from the
    array's capacitance and each bit's share of the floating top plate."""
    result = {}
    for side in "pn":
        array = values["array_" + side]
        shares = [values["share_%s%s" % (side, bit)] for bit in BITS]
        if array <= 0 or min(shares) <= 0 or sum(shares) >= 1:
            raise BlockRunError("%s: capacitance or shares out of range" % tag)
        total = array / sum(shares)
        result["cap_" + side] = [share * total for share in shares]
        result["cpar_" + side] = total * (1 - sum(shares))
    return result


def dac_weights(setup, cells, mismatch_seed=None):
    body = inline(setup["dac"]["weights"], cells).split("\n", 1)[1]
    tag = "dac_weights" if mismatch_seed is None else "dac_weights_seed%d" % mismatch_seed
    _, log = simulate(tag, deck("jabsar DAC weights", body, setup,
                                mismatch_seed=mismatch_seed), setup)
    names = ["array_" + side for side in "pn"]
    names += ["share_%s%s" % (side, bit) for side in "pn" for bit in BITS]
    return weights_from_figures(figures(log, names, tag), tag)


def tau_tables(log, bits=BITS):
    """Input levels (V) and each sampled bit's R_on*C (s) from the sampler
    log."""
    tables = {}
    for line in log.splitlines():
        match = TABLE.match(line.strip())
        if match:
            try:
                tables[match.group(1)] = [float(word) for word in match.group(2).split()]
            except ValueError:
                raise BlockRunError("sampler printed a garbled tau table: %s" % line.strip())
    if "volts" not in tables:
        raise BlockRunError("sampler printed no tau_table volts")
    volts = tables["volts"]
    taus = {}
    for bit in bits:
        values = tables.get(bit)
        if values is None or len(values) != len(volts):
            raise BlockRunError("sampler printed no full tau table of bit %s" % bit)
        if min(values) <= 0:
            raise BlockRunError("sampler tau of bit %s is not positive" % bit)
        taus[bit] = [1e-9 * value for value in values]
    return volts, taus


def sampler_taus(setup, cells):
    body = inline(setup["dac"]["sampler"], cells).split("\n", 1)[1]
    _, log = simulate("sampler", deck("jabsar sampler", body, setup), setup)
    return tau_tables(log, setup["dac"]["sampled"])


def comparator_offset(setup, cells):
    body = inline(setup["dac"]["offset"], cells).split("\n", 1)[1]
    _, log = simulate("offset", deck("jabsar comparator offset", body, setup), setup)
    vos_mv = figures(log, ["vos_mv"], "offset")["vos_mv"]
    if abs(vos_mv) >= 1000:
        raise BlockRunError("offset bisection left its bracket")
    return 1e-3 * vos_mv


def preamp_gains(setup, cells):
    body = inline(setup["dac"]["preamp"], cells).split("\n", 1)[1]
    _, log = simulate("preamp", deck("jabsar preamplifier gains", body, setup), setup)
    values = figures(log, ["gain1_db", "gain2_db"], "preamp")
    if values["gain1_db"] <= 0 or values["gain2_db"] <= 0:
        raise BlockRunError("preamp printed a failed gain")
    return 10 ** (values["gain1_db"] / 20), 10 ** (values["gain2_db"] / 20)


def storage_capacitors(netlist):
    """w and l of Cos1 and Cos2, found by the nets they join."""
    sizes = {}
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) < 4 or "cap_mim_m3_1" not in words[3]:
                continue
            nets = {words[1].lower(), words[2].lower()}
            keys = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            for name, pair in (("cos1", {"in2p", "out1p"}), ("cos2", {"latp", "out2p"})):
                if nets == pair:
                    sizes[name] = (keys["w"], keys["l"])
    for name in ("cos1", "cos2"):
        if name not in sizes:
            raise BlockRunError("the netlist holds no %s" % name)
    return sizes


def comparator_noise(setup, cells):
    sizes = storage_capacitors(setup["netlist"])
    params = {"cos1_w": sizes["cos1"][0], "cos1_l": sizes["cos1"][1],
              "cos2_w": sizes["cos2"][0], "cos2_l": sizes["cos2"][1]}
    body = inline("model/blocks/comparator_noise.sp", cells).split("\n", 1)[1]
    _, log = simulate("noise", deck("jabsar comparator noise", body, setup, params), setup)
    values = figures(log, ["noise_v", "cos1_f", "cos2_f", "gain_total",
                           "in2_cm_v", "lat_cm_v"], "noise")
    vcm = setup["vcm"]
    for name in ("in2_cm_v", "lat_cm_v"):
        if abs(values[name] - vcm) > 0.05:
            raise BlockRunError("noise: %s = %.3f V is not near vcm" % (name, values[name]))
    if values["noise_v"] <= 0 or values["gain_total"] <= 1:
        raise BlockRunError("noise: no amplifying state")
    return values


def block_runs(setup, cells):
    volts, taus = sampler_taus(setup, cells)
    gain1, gain2 = preamp_gains(setup, cells)
    noise = comparator_noise(setup, cells)
    parameters = {
        "temp_k": setup["temp"] + 273.15,
        "ron_volts": volts,
        "offset_v": comparator_offset(setup, cells),
        "noise_v": noise["noise_v"],
        "gain1": gain1,
        "gain2": gain2,
        "cos1_f": noise["cos1_f"],
        "cos2_f": noise["cos2_f"],
    }
    flags = sampled_flags(setup["dac"]["sampled"])
    if flags is not None:
        parameters["sampled"] = flags
    for bit in setup["dac"]["sampled"]:
        parameters["tau_" + bit] = taus[bit]
    return parameters


def sampled_flags(bits):
    """The model's sampled line in its unit order, or None when every unit
    samples, as the model takes by default."""
    flags = [int(bit in bits) for bit in BITS]
    return None if all(flags) else flags


# ------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------

def write_parameters(path, parameters, comment):
    with open(path, "w") as handle:
        handle.write("# %s\n" % comment)
        for name, value in parameters.items():
            values = value if isinstance(value, (list, tuple)) else [value]
            handle.write("%-10s %s\n" % (name, " ".join("%.9g" % item for item in values)))


def compile_model(setup, bench):
    folder = os.path.join(setup["dir"], "model")
    os.makedirs(folder, exist_ok=True)
    program = os.path.join(folder, bench + ".vvp")
    sources = [os.path.join(ROOT, "model", bench + ".sv")]
    sources += [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    command = ["iverilog", "-g2012", "-grelative-include", "-Wno-timescale", "-o", program]
    result = subprocess.run(command + sources,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            universal_newlines=True)
    if result.returncode != 0:
        raise BlockRunError("iverilog: %s" % result.stdout.strip())
    return program


def run_model(program, arguments, folder):
    result = subprocess.run(["vvp", "-n", program] + arguments, cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            universal_newlines=True)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise BlockRunError("model run failed: %s" % result.stdout.strip()[-400:])
    return result.stdout


def worst(figures_by_seed):
    """Seed and value of the lowest ENOB."""
    if not figures_by_seed:
        raise BlockRunError("no ENOB was measured")
    return min(figures_by_seed.items(), key=lambda item: (item[1], item[0]))


def enob_bench(setup, cells):
    parameters = block_runs(setup, cells)
    program = compile_model(setup, "jabsar_model_sine_tb")
    folder = os.path.dirname(program)
    results = {}
    for seed in MISMATCH_SEEDS:
        parameters.update(dac_weights(setup, cells, mismatch_seed=seed))
        params = os.path.join(folder, "seed%d.params" % seed)
        codes = os.path.join(folder, "seed%d.codes" % seed)
        write_parameters(params, parameters,
                         "block runs at %s, DAC mismatch seed %d" % (setup["corner"], seed))
        run_model(program, ["+params=" + params, "+seed=%d" % NOISE_SEED,
                            "+step_ns=%d" % SINE_STEP_NS, "+codes=" + codes], folder)
        record = enob.read_codes(codes, enob.SAMPLES)
        measured = enob.enob_from_codes(record, enob.SIGNAL_BIN)
        results[seed] = measured["enob_bits"]
        print("seed %d: enob %.3f bits, sinad %.2f dB, sfdr %.2f dB"
              % (seed, measured["enob_bits"], measured["sinad_db"], measured["sfdr_db"]))
    seed, value = worst(results)
    print("worst_seed = %d" % seed)
    print_parameters(parameters)
    print("enob_bits = %.4f" % value)


def agreement_bench(setup, cells):
    vd = float(os.environ["SIGNOFF_VD"])
    body = inline(setup["dac"]["converter"], cells).split("\n", 1)[1]
    folder, _ = simulate("converter", deck("jabsar converter", body, setup, {"vd": vd}), setup)
    transistor = converter_post.measure(
        converter_post.read_table(os.path.join(folder, "converter.dat")))["code"]

    parameters = block_runs(setup, cells)
    parameters.update(dac_weights(setup, cells))
    program = compile_model(setup, "jabsar_model_held_tb")
    folder = os.path.dirname(program)
    params = os.path.join(folder, "nominal.params")
    write_parameters(params, parameters, "block runs at %s, no mismatch" % setup["corner"])
    levels = ["+%s=%.9g" % (name, setup[name]) for name in ("vdd", "vref", "vcm", "vin_cm")]
    output = run_model(program, ["+params=" + params, "+seed=%d" % NOISE_SEED,
                                 "+vd=%.9g" % vd] + levels, folder)
    model = int(figures(output, ["code"], "model")["code"])
    print_parameters(parameters)
    print("transistor_code = %d" % transistor)
    print("model_code = %d" % model)
    print("code_diff_lsb = %d" % (model - transistor))


def comparator_noise_total(parameters):
    """Input-referred rms noise of a decision, as the model draws it."""
    thermal = BOLTZMANN * parameters["temp_k"]
    gain1, gain2 = parameters["gain1"], parameters["gain2"]
    variance = 2 * parameters["noise_v"] ** 2
    variance += 2 * thermal / parameters["cos1_f"] / gain1 ** 2
    variance += 2 * thermal / parameters["cos2_f"] / (gain1 * gain2) ** 2
    return math.sqrt(variance)


def print_parameters(parameters):
    print("offset_mv = %.4f" % (1e3 * parameters["offset_v"]))
    print("note: the comparator's noise is an estimate from .noise in the amplifying state,"
          " because ngspice's devices are silent in transient")
    print("noise_uv = %.2f" % (1e6 * parameters["noise_v"]))
    print("comparator_noise_uv = %.2f" % (1e6 * comparator_noise_total(parameters)))
    print("gain1_db = %.3f" % (20 * math.log10(parameters["gain1"])))
    print("gain2_db = %.3f" % (20 * math.log10(parameters["gain2"])))
    print("cpar_p_ff = %.2f" % (1e15 * parameters["cpar_p"]))
    print("msb_weight = %.6f" % (parameters["cap_p"][0] / sum(parameters["cap_p"])))
    taus = [max(value) for name, value in parameters.items() if name.startswith("tau_")]
    print("tau_max_ns = %.3f" % (1e9 * max(taus)))


# ------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------

def environment():
    try:
        setup = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": os.environ["SIGNOFF_DIR"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "vcm": float(os.environ["SIGNOFF_VCM"]),
            "vin_cm": float(os.environ["SIGNOFF_VIN_CM"]),
        }
    except (KeyError, ValueError) as error:
        raise BlockRunError("signoff setting missing or not a number: %s" % error)
    return setup


def dac_variant(words):
    """The DAC variant of a command line that holds --dac VARIANT or nothing,
    or None for any other line."""
    if not words:
        return "binary"
    if words[:1] == ["--dac"] and len(words) == 2 and words[1] in VARIANTS:
        return words[1]
    return None


def variant_setup(variant):
    """signoff's settings for a command bench of one DAC variant, and the
    cells that its netlist holds."""
    setup = environment()
    setup["dac"] = VARIANTS[variant]
    cells = netlist_cells(setup["netlist"])
    setup["flattened"] = flattened_instances(setup["netlist"])
    return setup, cells


def parse_arguments(arguments):
    """Bench and DAC variant, or None for a command line that is neither."""
    words = list(arguments)
    variant = "binary"
    if "--dac" in words:
        index = words.index("--dac")
        if index + 1 >= len(words):
            return None
        variant = words[index + 1]
        del words[index:index + 2]
    if len(words) != 1 or words[0] not in BENCHES or variant not in VARIANTS:
        return None
    return words[0], variant


def main(argv):
    parsed = parse_arguments(argv[1:])
    if parsed is None:
        print(USAGE, file=sys.stderr)
        return 2
    bench, variant = parsed
    try:
        setup, cells = variant_setup(variant)
        if bench == "enob":
            enob_bench(setup, cells)
        else:
            agreement_bench(setup, cells)
    except (OSError, BlockRunError, converter_post.MeasureError, enob.RecordError,
            ValueError) as error:
        print("run_model: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
