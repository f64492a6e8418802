# ============================================================================
# select_pulses_post.py  figures of the select-pulse bench
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, crossings, lowest, post, search_end, settle_time, value_at, window,  # noqa: E402
                     word)

COLUMNS = ["v(vddint)", "v(selecthigh)", "v(searchstart)", "v(done)", "v(dropcode3)", "v(dropcode2)",
           "v(dropcode1)", "v(dropcode0)", "v(xdut.xcore.dgate)", "v(xdut.xcore.rdrive)", "v(xdut.xcore.xhop.armed)",
           "v(vdd)"]

BAND_LOW, BAND_HIGH = 0.885, 0.915
UPHOP_TARGET, UPHOP_TOLERANCE = 1.2, 0.015
GLITCH = 5e-9
GLITCH_WATCH = 500e-9
LATE_PULSE = 90e-9
LEAD = 2e-9


def glitches(first, second):
    """Pulses that start with an edge of first and end within GLITCH by an edge of second."""
    return [(start, min(end for end in second if end > start)) for start in first
            if any(start < end < start + GLITCH for end in second)]


def glitch_figures(time, vddint, pulses, fires, edges):
    """Largest deviation from the held level in percent, and activations, after each glitch."""
    errors, counts = [], []
    for start, end in pulses:
        stop = min([t for t in edges if t > end] + [start + GLITCH_WATCH, time[-1]])
        held = value_at(time, vddint, start - LEAD)
        errors.append(max(abs(v - held) for _, v in window(time, vddint, start, stop)) / held * 100)
        counts.append(len([t for t in fires if start <= t < stop]))
    return errors, counts


def figures(data):
    time, vddint = data["time"], data["v(vddint)"]
    half = value_at(time, data["v(vdd)"], time[-1]) / 2
    rising = lambda name: crossings(time, data[name], half, +1)  # noqa: E731
    falling = lambda name: crossings(time, data[name], half, -1)  # noqa: E731

    # The pulses are timed at the codes the searches kept, whether or not their verification hops
    # raised Done; the system bench judges Done.
    end, search_done = search_end(data, half)
    all_falls = [t for t in falling("v(selecthigh)") if t > end]
    all_rises = [t for t in rising("v(selecthigh)") if t > end]

    # Low glitches at the 1.2 V level are judged apart; the pulse figures below take every other edge.
    low_glitches = glitches(all_falls, all_rises)
    high_glitches = glitches(all_rises, all_falls)
    glitch_ends = {stop for _, stop in low_glitches}
    glitch_starts = {start for start, _ in low_glitches}
    falls = [t for t in all_falls if t not in glitch_starts]
    rises = [t for t in all_rises if t not in glitch_ends]
    if len(falls) < 2 or not rises or rises[-1] < falls[-1]:
        raise MeasureError("the select pulses after the search are missing")
    if not low_glitches or not high_glitches:
        raise MeasureError("the glitches of either polarity are missing")
    fires, armed = rising("v(xdut.xcore.dgate)"), rising("v(xdut.xcore.xhop.armed)")
    raises = rising("v(xdut.xcore.rdrive)")

    result = {"search_done": search_done,
              "code": word(int(value_at(time, data[f"v(dropcode{bit})"], time[-1]) > half) for bit in (3, 2, 1, 0)),
              "lowest_v": lowest(time, vddint, falls[0], rises[-1])}
    counts, short_counts, long_counts, settles, befores = [], [], [], [], []
    late = None
    for fall in falls:
        before = max([t for t in rises if t < fall], default=None)
        after = min([t for t in rises if t > fall], default=time[-1])
        count = len([t for t in fires if fall <= t < after])
        counts.append(count)
        high = None if before is None else fall - before
        (short_counts if high is not None and high < GLITCH else long_counts).append(count)

        # A fall that comes before the armed time ends is served when it ends.
        served = max([fall] + [t for t in armed if before is not None and before < t < after][:1])
        settle = settle_time(time, vddint, served, after, BAND_LOW, BAND_HIGH)
        settles.append((after - served) if settle is None else settle)
        if before is not None:
            befores.append(value_at(time, vddint, before - LEAD))
        if high is not None and abs(high - LATE_PULSE) < 5e-9:
            below = [t for t in crossings(time, vddint, BAND_HIGH, -1) if t > fall]
            late = (below[0] - fall) if below else after - fall

    if not short_counts:
        raise MeasureError("no select pulse shorter than the glitch filter")
    if late is None:
        raise MeasureError("no 90 ns select pulse")
    result.update({"activations": max(counts), "activations_short": max(short_counts),
                   "activations_least": min(long_counts), "late_ns": late * 1e9,
                   "settle_ns": max(settles) * 1e9, "settle_each_ns": [s * 1e9 for s in settles],
                   "before_low_v": min(befores), "before_high_v": max(befores)})

    # glitches of either polarity at both levels
    edges = all_falls + all_rises
    errors, glitch_counts = glitch_figures(time, vddint, low_glitches + high_glitches, fires + raises, edges)
    result.update({"glitch_error_pct": max(errors), "glitch_error_each_pct": errors,
                   "glitch_activations": max(glitch_counts)})

    # last up-hop at 0.1 mA, watched until the first glitch after it
    uphop = rises[-1]
    stop = min([t for t in all_falls if t > uphop] + [time[-1]])
    settle = settle_time(time, vddint, uphop, stop, UPHOP_TARGET * (1 - UPHOP_TOLERANCE),
                         UPHOP_TARGET * (1 + UPHOP_TOLERANCE))
    result["uphop_settle_ns"] = ((stop - uphop) if settle is None else settle) * 1e9
    return result


def main(argv):
    return post(argv, "select_pulses_post", "select_pulses.dat", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
