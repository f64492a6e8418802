# ============================================================================
# measure.py  waveform measurements shared by the bench scripts
# ============================================================================

import math
import os
import re
import sys


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")

    names = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")

    table = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, not {len(names)}")
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path} line {number}: '{field}' is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {field}")
            table[name].append(value)

    time = table[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return {"time": time, **{name: table[name.lower()] for name in columns}}


ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small",
                        re.I | re.M)


def check_run(folder, name, done):
    """Log of a finished simulator process, written to NAME.log; fails on a non-zero exit or an error line."""
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or ERROR_LINE.search(log):
        raise MeasureError(f"the {name} simulation failed; see {name}.log")
    return log


def post(argv, script, default_file, columns, figures):
    """Figures of a bench's wrdata file, printed as name = value; 1 when the file cannot be judged."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, default_file)
    try:
        result = figures(read_table(path, columns))
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


def print_figures(result):
    """Each figure as name = value, a list as one line an element."""
    for name, value in result.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}" if isinstance(item, float) else f"{name} = {item}")


# ----------------------------------------------------------------------------
# Waveform operations
# ----------------------------------------------------------------------------

def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before > 0 >= after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the run")
    for index in range(1, len(time)):
        if time[index] >= instant:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (instant - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def window(time, values, start, stop):
    """Samples inside [start, stop] with both ends interpolated in."""
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    inner = [(t, v) for t, v in zip(time, values) if start < t < stop]
    return [(start, value_at(time, values, start))] + inner + [(stop, value_at(time, values, stop))]


def lowest(time, values, start, stop):
    return min(v for _, v in window(time, values, start, stop))


def highest(time, values, start, stop):
    return max(v for _, v in window(time, values, start, stop))


def mean(time, values, start, stop):
    """Time-weighted mean over [start, stop]."""
    points = window(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def settle_time(time, values, start, stop, low, high):
    """Time from start until values last enter [low, high] for good, or None if outside at stop."""
    points = window(time, values, start, stop)
    if not low <= points[-1][1] <= high:
        return None
    last_out = start
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if low <= v0 <= high:
            continue
        if not low <= v1 <= high:
            last_out = t1
        else:
            edge = low if v0 < low else high
            last_out = t0 + (edge - v0) / (v1 - v0) * (t1 - t0)
    return last_out - start


def undershoot_mv(time, values, start, stop, settled):
    """Depth below the settled level in mV; zero when the hop never went below it."""
    return max(0.0, settled - lowest(time, values, start, stop)) * 1e3


def word(bits):
    """Integer of logic levels given MSB first, each already 0 or 1."""
    value = 0
    for bit in bits:
        value = 2 * value + bit
    return value


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

SEARCH_CLOCKS, CLOCK_PERIOD = 23, 1e-6


def held_codes(data, half):
    """Check that a run holds its fused codes: SearchStart never rises, so no search moves them."""
    if crossings(data["time"], data["v(searchstart)"], half, +1):
        raise MeasureError("SearchStart rose in a run that holds the fused codes")
