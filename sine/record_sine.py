#!/usr/bin/env python3
# ------------------------------------------------------------------------
# record_sine.py  sine record on transistors beside the model
# ------------------------------------------------------------------------
"""Converts the 64-word sine record on transistors at tt, one ngspice run a
word, and in the model with that corner's block runs, for both DAC
variants, then writes doc/sine.rst and doc/datasheet_sine.png. A run that
fails is listed in the report, and the script then exits with 1.

    record_sine.py [OUT]
"""

import datetime
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sine"))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plot_datasheet  # noqa: E402
import sine_post  # noqa: E402
import spectrum  # noqa: E402

CORNER = "tt"
CORES = 8
REPORT = "doc/sine.rst"
PLOT = "doc/datasheet_sine.png"
DEFAULT_OUT = "build/sine"
VARIANTS = (("binary", "Binary", "sine/sine.toml"),
            ("split", "Split", "sine/sine_split.toml"))

RUN_FOLDER = re.compile(r"^%s_record_index_(\d+)(?:\.0+)?$" % CORNER)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RecordFailure(Exception):
    pass


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def signoff_sim(config, bench, out, *options):
    with open(out + ".log", "w") as log:
        return subprocess.call(["signoff", "sim", config, bench, "--corner", CORNER,
                                "--out", out] + list(options),
                               cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def transistor_runs(config, out):
    indices = ",".join(str(index) for index in range(spectrum.SAMPLES))
    return signoff_sim(config, "sine", out, "--samples", "0", "-j", str(CORES),
                       "--at", "record_index=" + indices)


def model_run(config, out):
    return signoff_sim(config, "sine_model", out)


# ------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------

def read_figures(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = match.group(2)
    return found


def last_error(folder):
    """The post-processing's complaint, else ngspice's last error line, for
    the report."""
    for name, pattern in (("post.log", r"^sine_post: "), ("command.log", r"^sine_model: "),
                          ("run.log", r"^\s*error\b")):
        try:
            with open(os.path.join(folder, name), errors="replace") as handle:
                lines = [line.strip() for line in handle if re.match(pattern, line, re.I)]
        except OSError:
            continue
        if lines:
            return lines[-1][:100]
    return "no code was printed"


def transistor_record(out):
    """Codes by word and the failures by word, from the run folders."""
    folder = os.path.join(out, "spec", "sine")
    folders = {}
    if os.path.isdir(folder):
        for name in os.listdir(folder):
            match = RUN_FOLDER.match(name)
            if match:
                folders[int(match.group(1))] = os.path.join(folder, name)
    codes, failures, peaks = {}, {}, {}
    for index in range(spectrum.SAMPLES):
        run = folders.get(index)
        if run is None:
            failures[index] = "no run folder"
            continue
        try:
            found = read_figures(os.path.join(run, "post.log"))
        except OSError:
            found = {}
        if "code" not in found:
            failures[index] = last_error(run)
            continue
        try:
            if int(found.get("record_index", -1)) != index:
                raise ValueError("the run printed word %s" % found.get("record_index"))
            code = int(found["code"])
            if not 0 <= code < 1 << sine_post.converter_post.BITS:
                raise ValueError("code %d is out of range" % code)
            peaks[index] = float(found["latch_input_peak_v"])
        except (KeyError, ValueError) as error:
            failures[index] = "garbled figures: %s" % error
            continue
        codes[index] = code
    return codes, failures, peaks


def model_record(out):
    folder = os.path.join(out, "spec", "sine_model", CORNER)
    try:
        return spectrum.read_record(os.path.join(folder, "model.codes"))
    except spectrum.RecordError as error:
        raise RecordFailure("%s (%s)" % (last_error(folder), error))


def figures_of(codes):
    result = spectrum.figures(codes)
    # only the phase of the reference counts
    reference = [sine_post.record_input(index, 1.0) for index in range(spectrum.SAMPLES)]
    delay = spectrum.delay(codes, reference, sine_post.FREQUENCY)
    result["delay_ns"] = 1e9 * delay
    result["ideal_enob_bits"] = spectrum.figures(sine_post.ideal_codes(delay=delay))["enob_bits"]
    return result


def ideal_range(steps=4000):
    """Lowest and highest ENOB of an ideal quantiser on the record's words
    as the sine is shifted. A shift of 1/64 of the input's period lays the
    words on the same phases again, so that span covers every record."""
    span = 1.0 / (spectrum.SAMPLES * sine_post.FREQUENCY)
    values = [spectrum.figures(sine_post.ideal_codes(delay=span * step / steps))["enob_bits"]
              for step in range(steps)]
    return min(values), max(values)


def record_variant(config, out):
    """Everything the report needs of one variant. Failures are kept, never
    raised, so that the other variant is still recorded."""
    result = {"failures": {}, "transistor": None, "model": None}
    os.makedirs(out, exist_ok=True)
    status = transistor_runs(config, os.path.join(out, "transistors"))
    codes, failures, peaks = transistor_record(os.path.join(out, "transistors"))
    result["failures"].update(("word %d" % index, reason) for index, reason in failures.items())
    if not failures:
        if status != 0:
            result["failures"]["transistors"] = "signoff sim exited with %d" % status
        ordered = [codes[index] for index in range(spectrum.SAMPLES)]
        result["transistor"] = (ordered, figures_of(ordered))
        result["latch_peak"] = max(peaks.values())

    status = model_run(config, os.path.join(out, "model"))
    try:
        model_codes = model_record(os.path.join(out, "model"))
        if status != 0:
            raise RecordFailure("model: signoff sim exited with %d" % status)
        result["model"] = (model_codes, figures_of(model_codes))
    except (RecordFailure, spectrum.RecordError) as error:
        result["failures"]["model"] = str(error)
    return result


# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(row[index]) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    return lines + [rule]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          stdout=subprocess.PIPE, universal_newlines=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             stdout=subprocess.PIPE, universal_newlines=True).stdout.strip()
    if not head:
        return "an unknown commit"
    return head + (" with uncommitted changes" if changed else "")


def figure_cells(record):
    if record is None:
        return ["failed", "", "", "", "", ""]
    _, figures = record
    harmonic = figures["spur_harmonic"]
    spur = "%d (H%d)" % (figures["spur_bin"], harmonic) if harmonic else "%d" % figures["spur_bin"]
    return ["%.2f" % figures["enob_bits"], "%.1f" % figures["sinad_db"],
            "%.1f" % figures["sfdr_db"], spur, "%+.1f" % figures["delay_ns"],
            "%.2f" % figures["ideal_enob_bits"]]


def report_lines(results, when, revision):
    lines = [
        ".. Generated by sine/record_sine.py (make sine) on %s at commit %s. Do not edit."
        % (when, revision),
        "",
        "Sine record on transistors",
        "==========================",
        "",
        "1 Conditions",
        "------------",
        "",
        "Each variant converts a coherent sine of %d words at %d/%d of the"
        % (spectrum.SAMPLES, spectrum.SIGNAL_BIN, spectrum.SAMPLES),
        "200 kS/s sample rate (96.875 kHz) and %.1f dBFS of the differential"
        % sine_post.LEVEL_DBFS,
        "range of +/-1.2 V, at a common mode of vin_cm (0.6 V) and from 1 kOhm on",
        "each input.",
        "The whole converter is simulated at tt with the controller in d_cosim,",
        "the comparator core and the split array from their extracted layouts,",
        "and the other cells from their schematics with estimated wire loads.",
        "",
        "Every word is converted in its own ngspice run from the reset state",
        "while the input keeps moving. The sine of run n is shifted so that it",
        "passes word n of the record at the fall of sample, which ends cycle 0.",
        "Because every run starts from the reset state, every word follows a",
        "full-scale step of the bottom plates, which is the worst case for the",
        "sampler.",
        "",
        "The model converts the same %d words at its own sampling instants, with"
        % spectrum.SAMPLES,
        "the parameters of the block runs at tt, DAC weights without mismatch and",
        "noise seed 1. The block runs and the model are the bench sine_model of",
        "sine/sine.toml (binary) and sine/sine_split.toml (split).",
        "",
        "2 Results",
        "---------",
        "",
        "The table below gives the figures of each record. The spur column names",
        "the bin of the largest spur and the harmonic of the input, up to the",
        "tenth, that folds onto it. The delay is the lag of the effective sampling",
        "instants behind the record's, read from the phase of the fundamental.",
        "With 64 words the quantisation error depends on where the words fall on",
        "the sine. An ideal quantiser reads from %.2f to %.2f bit as the sine is"
        % ideal_range(),
        "shifted, so the last column gives its ENOB at the record's instants",
        "plus that delay.",
        "",
    ]
    header = ["Variant", "Netlist", "ENOB (bit)", "SINAD (dB)", "SFDR (dB)", "Spur bin",
              "Delay (ns)", "Ideal (bit)"]
    rows = []
    for label, result in results:
        rows.append([label, "transistors"] + figure_cells(result["transistor"]))
        rows.append([label, "model"] + figure_cells(result["model"]))
    lines += table(header, rows) + [""]

    notes = []
    for label, result in results:
        if result["transistor"] and result["model"]:
            difference = [abs(a - b) for a, b in zip(result["transistor"][0], result["model"][0])]
            notes.append("In the %s variant the transistor and model codes of a word differ by"
                         % label.lower())
            notes.append("%d LSB at most, and the latch inputs peak at %.3f V."
                         % (max(difference), result["latch_peak"]))
    if notes:
        lines += notes + [
            "",
            "The transistors hold the input when the top-plate reset opens, after S1",
            "and S2 in the release order, so their instants lag the fall of sample.",
            "The timing bench puts that opening about 21 ns after the fall of sample",
            "at tt, and the input network's own lag, (1 kOhm + R_on) times a side's",
            "capacitance, takes about 11 ns off it in the binary variant (9.5 pF) and",
            "under 1 ns in the split variant (0.5 pF), which gives the delays above.",
            "The model holds it at the fall of sample less the sampler's tracking",
            "lag. A delay common to every word only turns the fundamental's phase,",
            "but it moves single codes where the sine is steep and so changes the",
            "quantisation error that the record holds. Note that the transistor",
            "runs carry no noise, because ngspice's devices are silent in transient,",
            "while the model draws the kT/C noise and the comparator's noise.",
            "",
        ]

    lines += ["3 Failed runs", "-------------", ""]
    failed = [(label, item, reason) for label, result in results
              for item, reason in result["failures"].items()]
    if failed:
        lines += ["The runs below failed, so their records have no figures.", ""]
        lines += table(["Variant", "Run", "Reason"], [list(row) for row in failed]) + [""]
    else:
        total = len(results) * (spectrum.SAMPLES + 1)
        lines += ["None of the %d runs failed." % total, ""]

    lines += [
        "4 Spectra",
        "---------",
        "",
        "The figure below shows the spectrum of each record, transistors on the",
        "left and the model on the right.",
        "",
        ".. image:: datasheet_sine.png",
        "",
    ]
    return lines


# ------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------

def plot(results, png):
    pyplot, page = plot_datasheet.figure(4.2)
    for row, (label, result) in enumerate(results):
        for column, source in enumerate(("transistor", "model")):
            axes = page.add_subplot(len(results), 2, 2 * row + column + 1)
            record = result[source]
            title = "%s, %s" % (label, "transistors" if source == "transistor" else "model")
            if record is None:
                axes.text(0.5, 0.5, "no record", ha="center", va="center",
                          transform=axes.transAxes)
            else:
                codes, figures = record
                frequency, level = plot_datasheet.spectrum_dbfs(codes)
                axes.vlines(1e-3 * frequency[1:], -120, level[1:], linewidth=1.2)
                title += ": ENOB %.2f bit, SFDR %.1f dB" % (figures["enob_bits"],
                                                           figures["sfdr_db"])
            axes.set_ylim(-120, 5)
            axes.set_xlim(0, 100)
            axes.set_title(title, fontsize=8)
            axes.tick_params(labelsize=7)
            axes.grid(True, linewidth=0.3)
            if row == len(results) - 1:
                axes.set_xlabel("Frequency (kHz)", fontsize=8)
            if column == 0:
                axes.set_ylabel("Level (dBFS)", fontsize=8)
    page.tight_layout()
    page.savefig(png, dpi=100)
    pyplot.close(page)


# ------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------

def main(argv):
    if len(argv) > 2:
        print("usage: record_sine.py [OUT]", file=sys.stderr)
        return 2
    out = os.path.join(ROOT, argv[1] if len(argv) == 2 else DEFAULT_OUT)
    when = datetime.date.today().isoformat()
    revision = commit()

    # one variant after the other, so each has the cores to itself
    results = []
    for name, label, config in VARIANTS:
        print("record_sine: %s variant" % name, flush=True)
        results.append((label, record_variant(config, os.path.join(out, name))))

    lines = report_lines(results, when, revision)
    with open(os.path.join(ROOT, REPORT), "w") as handle:
        handle.write("\n".join(lines))
    plot(results, os.path.join(ROOT, PLOT))
    print("\n".join(lines))
    return 1 if any(result["failures"] for _, result in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
