#!/usr/bin/env python3
# ------------------------------------------------------------------------
# converter_post.py  codes, code errors and power of converter runs
# ------------------------------------------------------------------------
"""Reads the converter bench's data file and prints its figures.

The code is read from data[9:0] just after valid rises, which is the
start of the second cycle 0. Power is averaged over the conversion that
ends there, from the first rising edge of sample, and counts every bench
source that the block draws on: vdd (which also feeds the ibias source),
vref and vcm. Each source counts with the magnitude of its average power,
because a buffer that sinks the block's current burns that power too.
The peak of the latch inputs (the Cos2 top plates) is read over the whole
run. With --va, for the split DAC, the lowest and highest levels of both
sub-array top plates (va) are read from the fall of sample, when the va
resets open, to the end of the conversion. Outside that window va is being
reset and holds no charge that counts.

With --back-to-back the data file holds two free-running conversions, the
first of -vd from reset and the second of vd, and each code is read just
after its own rising edge of valid. The differential input is read where
sample falls, as the samplers open.

With --single the data file holds two single-shot conversions, the first
of vd after a long idle and the second of -vd straight after it. Each
code is read as above. The bias node is read at the end of each wake
cycle, just before sample rises, and compared with its settled value at
the end of the same conversion, just before valid rises and the bias is
switched off. The switch controls are checked at every point while idle
and in both wake cycles: S1, S2 and the top-plate reset closed, the
samplers open and the bottom-plate switches enabled. Idle power is averaged over the end of the run, which must
begin well after the last valid, from the currents into the block's pins:
vdd, vref and vcm at their pin voltages, and ibias as drawn from vdd.
"""

import math
import os
import sys

BITS = 10
FULL_SCALE_CODES = 1 << BITS
READ_DELAY = 50e-9

LATCH_INPUTS = ("v(xadc.xcomparator.latp)", "v(xadc.xcomparator.latn)")
SUB_ARRAY_TOPS = ("v(xadc.va_p)", "v(xadc.va_n)")

REQUIRED = ["time", "v(vdd)", "v(vref_src)", "v(vcm_src)", "i(vdd)", "i(vref)",
            "i(vcm)", "v(par_vd)", "v(par_vref)", "v(sample)", "v(valid)"] + \
           list(LATCH_INPUTS) + ["v(d%d)" % bit for bit in range(BITS)]

BACK_TO_BACK_REQUIRED = ["time", "v(vdd)", "v(par_vd)", "v(par_vref)", "v(vinp)", "v(vinn)",
                         "v(sample)", "v(valid)"] + ["v(d%d)" % bit for bit in range(BITS)]

# switch controls while idle and in the wake cycle, and the level each holds
IDLE_SWITCHES = {"v(xadc.s1)": 1, "v(xadc.s2)": 1, "v(xadc.rst)": 1, "v(xadc.trk)": 0,
                 "v(xadc.en)": 1}
# idle from this long after the start of the run
IDLE_FROM = 1e-6

SINGLE_REQUIRED = ["time", "v(vdd)", "v(vref)", "v(vcm)", "i(vdd)", "i(vrefpin)", "i(vcmpin)",
                   "i(vpin)", "v(par_vd)", "v(par_vref)", "v(vinp)", "v(vinn)", "v(ibias)",
                   "v(busy)", "v(sample)", "v(valid)"] + list(IDLE_SWITCHES) + \
                  ["v(d%d)" % bit for bit in range(BITS)]

# bias read this long before the edges of sample and valid
BIAS_LEAD = 3e-9
# idle window at the end of the run, and its least distance from valid
IDLE_WINDOW = 2.5e-6
IDLE_SETTLE = 2e-6


class MeasureError(Exception):
    pass


def read_table(path, required=REQUIRED):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError("%s is empty" % path)
    header = lines[0]
    missing = [name for name in required if name not in header]
    if missing:
        raise MeasureError("%s lacks columns %s" % (path, " ".join(missing)))
    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError("%s line %d has %d fields, not %d"
                               % (path, number, len(row), len(header)))
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError("%s line %d is not numeric" % (path, number))
        for name, value in zip(header, values):
            if math.isnan(value):
                raise MeasureError("%s line %d holds nan" % (path, number))
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError("%s holds fewer than two points" % path)
    return columns


def rising_edges(time, signal, threshold):
    edges = []
    for index in range(1, len(time)):
        if signal[index - 1] < threshold <= signal[index]:
            fraction = (threshold - signal[index - 1]) / (signal[index] - signal[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def falling_edges(time, signal, threshold):
    inverted = [-value for value in signal]
    return rising_edges(time, inverted, -threshold)


def value_at(time, signal, when):
    for index in range(1, len(time)):
        if time[index] >= when:
            fraction = (when - time[index - 1]) / (time[index] - time[index - 1])
            return signal[index - 1] + fraction * (signal[index] - signal[index - 1])
    raise MeasureError("no data at %.3g s" % when)


def average(time, signal, start, stop):
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        mid = 0.5 * (left + right)
        area += value_at(time[index - 1:index + 1], signal[index - 1:index + 1], mid) * (right - left)
    return area / (stop - start)


def ideal_code(vd, vref):
    lsb = 2.0 * vref / FULL_SCALE_CODES
    return min(max(math.floor(vd / lsb) + FULL_SCALE_CODES // 2, 0), FULL_SCALE_CODES - 1)


def read_code(columns, when, threshold):
    code = 0
    for bit in range(BITS):
        level = value_at(columns["time"], columns["v(d%d)" % bit], when)
        if abs(level - threshold) < 0.25 * threshold:
            raise MeasureError("data bit %d is at %.3f V, neither 0 nor 1" % (bit, level))
        code |= (level > threshold) << bit
    return code


def measure(columns, sub_array=False):
    time = columns["time"]
    threshold = 0.5 * columns["v(vdd)"][0]

    # conversion window
    starts = rising_edges(time, columns["v(sample)"], threshold)
    if not starts:
        raise MeasureError("sample never rises")
    ends = rising_edges(time, columns["v(valid)"], threshold)
    ends = [edge for edge in ends if edge > starts[0]]
    if not ends:
        raise MeasureError("valid never rises after the first sample")
    start, stop = starts[0], ends[0]

    # output code
    code = read_code(columns, stop + READ_DELAY, threshold)
    ideal = ideal_code(columns["v(par_vd)"][0], columns["v(par_vref)"][0])

    # power of every bench source, positive when the source delivers it
    power = {}
    for name, volts, amps in (("vdd", "v(vdd)", "i(vdd)"),
                              ("vref", "v(vref_src)", "i(vref)"),
                              ("vcm", "v(vcm_src)", "i(vcm)")):
        delivered = [-v * i for v, i in zip(columns[volts], columns[amps])]
        power[name] = average(time, delivered, start, stop)

    figures = {
        "code": code,
        "ideal_code": ideal,
        "code_error_lsb": code - ideal,
        "power_uw": 1e6 * sum(abs(value) for value in power.values()),
        "power_vdd_uw": 1e6 * power["vdd"],
        "power_vref_uw": 1e6 * power["vref"],
        "power_vcm_uw": 1e6 * power["vcm"],
        "conversion_ns": 1e9 * (stop - start),
        "latch_input_peak_v": max(max(columns[name]) for name in LATCH_INPUTS),
    }
    if sub_array:
        releases = [edge for edge in falling_edges(time, columns["v(sample)"], threshold)
                    if start < edge < stop]
        if not releases:
            raise MeasureError("sample never falls inside the conversion")
        window = [index for index, when in enumerate(time) if releases[0] <= when <= stop]
        levels = [columns[name][index] for name in SUB_ARRAY_TOPS for index in window]
        figures["va_min_v"] = min(levels)
        figures["va_max_v"] = max(levels)
    return figures


def conversion_figures(columns, name, start, stop, level, falls, threshold):
    """Code, ideal code, error and sampled input of one of two conversions in
    a run. The input is read where sample falls inside the conversion."""
    time = columns["time"]
    releases = [edge for edge in falls if start < edge < stop]
    if len(releases) != 1:
        raise MeasureError("sample falls %d times in the %s conversion, not once"
                           % (len(releases), name))
    code = read_code(columns, stop + READ_DELAY, threshold)
    ideal = ideal_code(level, columns["v(par_vref)"][0])
    return {
        name + "_code": code,
        name + "_ideal_code": ideal,
        name + "_code_error_lsb": code - ideal,
        name + "_input_v": (value_at(time, columns["v(vinp)"], releases[0])
                            - value_at(time, columns["v(vinn)"], releases[0])),
    }


def measure_back_to_back(columns):
    time = columns["time"]
    threshold = 0.5 * columns["v(vdd)"][0]
    vd = columns["v(par_vd)"][0]

    # both conversion windows
    starts = rising_edges(time, columns["v(sample)"], threshold)
    if not starts:
        raise MeasureError("sample never rises")
    ends = [edge for edge in rising_edges(time, columns["v(valid)"], threshold) if edge > starts[0]]
    if len(ends) != 2:
        raise MeasureError("valid rises %d times after the first sample, not twice" % len(ends))
    falls = falling_edges(time, columns["v(sample)"], threshold)
    windows = ((starts[0], ends[0]), (ends[0], ends[1]))

    figures = {}
    for name, (start, stop), level in zip(("first", "second"), windows, (-vd, vd)):
        figures.update(conversion_figures(columns, name, start, stop, level, falls, threshold))
    return figures


def worst(values):
    """The value of largest magnitude, the first of equals."""
    if not values:
        raise MeasureError("no value to pick a worst from")
    return max(values, key=abs)


def measure_single(columns):
    time = columns["time"]
    threshold = 0.5 * columns["v(vdd)"][0]
    vd = columns["v(par_vd)"][0]

    # both conversion windows
    starts = rising_edges(time, columns["v(sample)"], threshold)
    ends = rising_edges(time, columns["v(valid)"], threshold)
    if len(starts) != 2 or len(ends) != 2:
        raise MeasureError("sample rises %d times and valid %d times, not twice each"
                           % (len(starts), len(ends)))
    if not starts[0] < ends[0] < starts[1] < ends[1]:
        raise MeasureError("sample and valid do not alternate")
    falls = falling_edges(time, columns["v(sample)"], threshold)

    figures = {}
    deviations = []
    for name, start, stop, level in zip(("first", "second"), starts, ends, (vd, -vd)):
        figures.update(conversion_figures(columns, name, start, stop, level, falls, threshold))

        # bias at the end of the wake cycle against its settled value
        woken = value_at(time, columns["v(ibias)"], start - BIAS_LEAD)
        settled = value_at(time, columns["v(ibias)"], stop - BIAS_LEAD)
        if settled <= 0:
            raise MeasureError("the bias node sits at %.3g V in the %s conversion" % (settled, name))
        deviation = 100.0 * (woken - settled) / settled
        figures[name + "_bias_v"] = settled
        figures[name + "_wake_error_pct"] = deviation
        deviations.append(deviation)
    figures["wake_error_pct"] = worst(deviations)

    # switch controls while idle and waking, each point a check
    wakes = rising_edges(time, columns["v(busy)"], threshold)
    if len(wakes) != 2 or not (wakes[0] < starts[0] and ends[0] < wakes[1] < starts[1]):
        raise MeasureError("busy rises %d times, not once before each conversion" % len(wakes))
    windows = [(IDLE_FROM, starts[0]), (ends[0] + READ_DELAY, starts[1]),
               (ends[1] + READ_DELAY, time[-1])]
    checked = faults = 0
    for index, when in enumerate(time):
        if not any(start < when < stop for start, stop in windows):
            continue
        for name, closed in IDLE_SWITCHES.items():
            checked += 1
            faults += (columns[name][index] > threshold) != bool(closed)
    if checked == 0:
        raise MeasureError("no point of the run lies in an idle or wake window")
    figures["idle_switch_faults"] = faults

    # idle power at the end of the run
    stop = time[-1]
    start = stop - IDLE_WINDOW
    if start - ends[1] < IDLE_SETTLE:
        raise MeasureError("the run ends %.3g s after the last valid, too soon for the idle window"
                           % (stop - ends[1]))
    power = {}
    for name, volts, amps, sign in (("vdd", "v(vdd)", "i(vdd)", -1.0),
                                    ("vref", "v(vref)", "i(vrefpin)", 1.0),
                                    ("vcm", "v(vcm)", "i(vcmpin)", 1.0),
                                    ("ibias", "v(vdd)", "i(vpin)", 1.0)):
        delivered = [sign * v * i for v, i in zip(columns[volts], columns[amps])]
        power[name] = average(time, delivered, start, stop)
    figures["idle_power_uw"] = 1e6 * sum(abs(value) for value in power.values())
    for name, value in power.items():
        figures["idle_power_%s_uw" % name] = 1e6 * value
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4g" % value))


def main(argv):
    arguments = argv[1:]
    sub_array = "--va" in arguments
    back_to_back = "--back-to-back" in arguments
    single = "--single" in arguments
    arguments = [word for word in arguments if word not in ("--va", "--back-to-back", "--single")]
    if len(arguments) > 1 or sub_array + back_to_back + single > 1:
        print("usage: converter_post.py [--va | --back-to-back | --single] [FILE.dat]",
              file=sys.stderr)
        return 2
    default = ("back_to_back.dat" if back_to_back else
               "single.dat" if single else "converter.dat")
    path = arguments[0] if arguments else os.path.join(os.environ.get("SIGNOFF_DIR", "."), default)
    try:
        if back_to_back:
            figures = measure_back_to_back(read_table(path, BACK_TO_BACK_REQUIRED))
        elif single:
            figures = measure_single(read_table(path, SINGLE_REQUIRED))
        else:
            required = REQUIRED + list(SUB_ARRAY_TOPS) if sub_array else REQUIRED
            figures = measure(read_table(path, required), sub_array)
    except (OSError, MeasureError) as error:
        print("converter_post: %s" % error, file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
