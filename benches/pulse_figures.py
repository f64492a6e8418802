# ============================================================================
# pulse_figures.py  figures of the select pulses and glitches in the up-hop bench
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, crossings, held_codes, highest, lowest, settle_time, value_at,  # noqa: E402
                     window, word)

COLUMNS = ["v(vddint)", "v(selecthigh)", "v(searchstart)", "v(dropcode3)", "v(dropcode2)",
           "v(dropcode1)", "v(dropcode0)", "v(xdut.xcore.dgate)", "v(xdut.xcore.rdrive)", "v(xdut.xcore.xhop.armed)",
           "v(vdd)"]

BAND_LOW, BAND_HIGH = 0.885, 0.915
UPHOP_TARGET, UPHOP_TOLERANCE = 1.2, 0.015
GLITCH = 5e-9
GLITCH_WATCH = 500e-9
LATE_PULSE = 90e-9
LANDING = 20e-9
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


def record_events(data):
    """The select pulses and glitches of one run that holds the fused codes, starts at a settled 1.2 V
    and ends before any later hop: the lists and values that combine() joins over the bench's runs."""
    time, vddint = data["time"], data["v(vddint)"]
    half = value_at(time, data["v(vdd)"], time[-1]) / 2
    rising = lambda name: crossings(time, data[name], half, +1)  # noqa: E731
    falling = lambda name: crossings(time, data[name], half, -1)  # noqa: E731

    held_codes(data, half)
    all_falls, all_rises = falling("v(selecthigh)"), rising("v(selecthigh)")

    # Low glitches at the 1.2 V level are judged apart; the pulse figures below take every other edge.
    low_glitches = glitches(all_falls, all_rises)
    high_glitches = glitches(all_rises, all_falls)
    glitch_ends = {stop for _, stop in low_glitches}
    glitch_starts = {start for start, _ in low_glitches}
    falls = [t for t in all_falls if t not in glitch_starts]
    rises = [t for t in all_rises if t not in glitch_ends]
    if not falls:
        raise MeasureError("a select-pulse run holds no SelectHigh fall")
    ends_high = bool(rises) and rises[-1] > falls[-1]
    fires, armed = rising("v(xdut.xcore.dgate)"), rising("v(xdut.xcore.xhop.armed)")
    raises = rising("v(xdut.xcore.rdrive)")

    events = {"held_code": word(int(value_at(time, data[f"v(dropcode{bit})"], time[-1]) > half)
                                for bit in (3, 2, 1, 0)),
              "lowest_v": lowest(time, vddint, falls[0], rises[-1] if ends_high else time[-1]),
              "counts": [], "short_counts": [], "long_counts": [], "settles": [], "befores": [], "late": [],
              "low_glitches": len(low_glitches), "high_glitches": len(high_glitches)}
    for fall in falls:
        before = max([t for t in rises if t < fall], default=None)
        after = min([t for t in rises if t > fall], default=time[-1])
        count = len([t for t in fires if fall <= t < after])
        events["counts"].append(count)
        high = None if before is None else fall - before
        events["short_counts" if high is not None and high < GLITCH else "long_counts"].append(count)

        # A fall that comes before the armed time ends is served when it ends.
        served = max([fall] + [t for t in armed if before is not None and before < t < after][:1])
        settle = settle_time(time, vddint, served, after, BAND_LOW, BAND_HIGH)
        events["settles"].append((after - served) if settle is None else settle)
        if before is not None:
            events["befores"].append(value_at(time, vddint, before - LEAD))
        if high is not None and abs(high - LATE_PULSE) < 5e-9:
            below = [t for t in crossings(time, vddint, BAND_HIGH, -1) if t > fall]
            events["late"].append((below[0] - fall) if below else after - fall)
    # the first fall, a hop from a settled 1.2 V, is the fused-code down-hop of the corner
    events["first_fall"] = events["settles"][0]
    events["first_fall_landing_v"] = lowest(time, vddint, falls[0], falls[0] + LANDING)

    # glitches of either polarity at both levels
    events["glitch_errors"], events["glitch_counts"] = glitch_figures(
        time, vddint, low_glitches + high_glitches, fires + raises, all_falls + all_rises)

    # an up-hop at 0.1 mA that ends the pulses, watched until the first glitch after it
    events["uphops"] = []
    if ends_high:
        uphop = rises[-1]
        stop = min([t for t in all_falls if t > uphop] + [time[-1]])
        settle = settle_time(time, vddint, uphop, stop, UPHOP_TARGET * (1 - UPHOP_TOLERANCE),
                             UPHOP_TARGET * (1 + UPHOP_TOLERANCE))
        events["uphops"].append((((stop - uphop) if settle is None else settle), highest(time, vddint, uphop, stop)))
    return events


def combine(parts):
    """Figures of the select pulses and glitches over runs given in order, each of record_events(); the
    first run's first fall is the fused-code down-hop, and one run ends with the up-hop at 0.1 mA."""
    if not parts:
        raise MeasureError("no select-pulse run")
    codes = {part["held_code"] for part in parts}
    if len(codes) != 1:
        raise MeasureError(f"the select-pulse runs hold different dropper codes: {sorted(codes)}")
    joined = {name: [item for part in parts for item in part[name]]
              for name in ("counts", "short_counts", "long_counts", "settles", "befores", "late",
                           "glitch_errors", "glitch_counts", "uphops")}
    if len(joined["counts"]) < 2 or not joined["befores"]:
        raise MeasureError("the select pulses are missing")
    if len(joined["uphops"]) != 1:
        raise MeasureError(f"{len(joined['uphops'])} runs end with the up-hop at 0.1 mA, not one")
    if len(joined["late"]) != 1:
        raise MeasureError(f"{len(joined['late'])} select pulses of 90 ns, not one")
    if not sum(part["low_glitches"] for part in parts) or not sum(part["high_glitches"] for part in parts):
        raise MeasureError("the glitches of either polarity are missing")
    if not joined["short_counts"]:
        raise MeasureError("no select pulse shorter than the glitch filter")
    if not joined["long_counts"]:
        raise MeasureError("no select pulse longer than the glitch filter")
    (uphop_settle, uphop_peak), = joined["uphops"]
    return {"held_code": codes.pop(), "lowest_v": min(part["lowest_v"] for part in parts),
            "first_fall_ns": parts[0]["first_fall"] * 1e9, "first_fall_landing_v": parts[0]["first_fall_landing_v"],
            "activations": max(joined["counts"]), "activations_short": max(joined["short_counts"]),
            "activations_least": min(joined["long_counts"]), "late_ns": joined["late"][0] * 1e9,
            "settle_ns": max(joined["settles"]) * 1e9, "settle_each_ns": [s * 1e9 for s in joined["settles"]],
            "before_low_v": min(joined["befores"]), "before_high_v": max(joined["befores"]),
            "glitch_error_pct": max(joined["glitch_errors"]), "glitch_error_each_pct": joined["glitch_errors"],
            "glitch_activations": max(joined["glitch_counts"]),
            "uphop_settle_ns": uphop_settle * 1e9, "uphop_peak_light_v": uphop_peak}


def figures(data):
    """Figures of the SelectHigh pulses and glitches in one run that holds the fused codes; data ends
    before any later hop."""
    return combine([record_events(data)])
