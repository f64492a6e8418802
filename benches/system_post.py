# ============================================================================
# system_post.py  figures of the system bench from its waveforms
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (SEARCH_CLOCKS, MeasureError, crossings, highest, lowest, mean, post,  # noqa: E402
                     settle_time, undershoot_mv, value_at, word)

COLUMNS = ["v(vddint)", "v(selecthigh)", "v(searchstart)", "v(done)", "v(dropcode3)", "v(dropcode2)",
           "v(dropcode1)", "v(dropcode0)", "v(raisecode3)", "v(raisecode2)", "v(raisecode1)", "v(raisecode0)",
           "v(xdut.xcore.level)", "v(xdut.xcore.strobe)", "v(xdut.xcore.tap_low)", "v(xdut.xcore.tap_high)",
           "v(xdut.search_select)", "v(vdd)"]

CLOCK_PERIOD = 1e-6
LANDING_LOW, LANDING_HIGH = 0.870, 0.915
BAND_LOW, BAND_HIGH = 0.885, 0.915
UPHOP_TARGET, UPHOP_TOLERANCE = 1.2, 0.015
QUIET = 200e-9
NO_STROBE = 50e-9

# The dropper phase fires five hops (four trials and the verification), each after a rise of its
# own; the raise phase then fires five rises (four trials and the verification). The raise
# verification is the up-hop at 0.1 mA, and the bench adds one at 1 mA and one at 2 mA.
DROP_HOPS, RAISE_HOPS = 5, 5
BENCH_UPHOPS = 2


def figures(data):
    time, vddint = data["time"], data["v(vddint)"]
    half = mean(time, data["v(vdd)"], time[0], time[-1]) / 2
    rising = lambda name: crossings(time, data[name], half, +1)  # noqa: E731
    falling = lambda name: crossings(time, data[name], half, -1)  # noqa: E731
    low_band = (UPHOP_TARGET * (1 - UPHOP_TOLERANCE), UPHOP_TARGET * (1 + UPHOP_TOLERANCE))

    # events
    starts = rising("v(searchstart)")
    if len(starts) != 1:
        raise MeasureError(f"expected one SearchStart edge, found {len(starts)}")
    start = starts[0]
    search_end = start + SEARCH_CLOCKS * CLOCK_PERIOD
    level_falls, level_rises = falling("v(xdut.xcore.level)"), rising("v(xdut.xcore.level)")
    untrimmed = [t for t in level_falls if t < start]
    if not untrimmed:
        raise MeasureError("no reset-code hop before SearchStart")
    search_falls = [t for t in level_falls if start < t < search_end]
    search_rises = [t for t in level_rises if start < t < search_end]
    if len(search_falls) < DROP_HOPS or len(search_rises) < DROP_HOPS + RAISE_HOPS:
        raise MeasureError(f"the search made {len(search_falls)} falls and {len(search_rises)} rises, "
                           f"not at least {DROP_HOPS} and {DROP_HOPS + RAISE_HOPS}")
    # The search's hops are timed from the logic's own select edge, ahead of the select filter, as the
    # bench's hops are timed from SelectHigh.
    verify_level = search_falls[DROP_HOPS - 1]
    verify = max(t for t in [start] + falling("v(xdut.search_select)") if t <= verify_level)
    verify_end = min(t for t in level_rises if t > verify_level)
    raise_level = search_rises[DROP_HOPS + RAISE_HOPS - 1]
    raise_verify = max(t for t in [start] + rising("v(xdut.search_select)") if t <= raise_level)
    raise_verify_end = min([t for t in level_falls if t > raise_level] + [time[-1]])
    bench_rises = [t for t in rising("v(selecthigh)") if t > search_end]
    if len(bench_rises) != BENCH_UPHOPS:
        raise MeasureError(f"expected {BENCH_UPHOPS} up-hops after the search, found {len(bench_rises)}")
    dones = [t for t in rising("v(done)") if start < t < search_end]

    # reset-code hop
    first = untrimmed[-1]
    first_end = min([t for t in level_rises if t > first] + [start])
    settled_first = mean(time, vddint, first_end - QUIET, first_end)
    result = {"undershoot_untrimmed_mv": undershoot_mv(time, vddint, first, first_end, settled_first)}

    # dropper verification hop
    settled = mean(time, vddint, verify_end - QUIET, verify_end)
    result["undershoot_mv"] = undershoot_mv(time, vddint, verify, verify_end, settled)
    settle = settle_time(time, vddint, verify, verify_end, BAND_LOW, BAND_HIGH)
    result["downhop_ns"] = (verify_end - verify if settle is None else settle) * 1e9
    # The landing is where the dropper leaves VDDINT, read up to the strobe that follows it; what the
    # regulator does later is in downhop_ns. With no strobe the dropper never ran.
    strobes = rising("v(xdut.xcore.strobe)")
    strobe = min([t for t in strobes if verify < t < verify_end], default=verify + NO_STROBE)
    landing = lowest(time, vddint, verify, strobe)
    low_level = lowest(time, vddint, verify, verify_end)
    result["landing_v"] = landing
    result["lowest_v"] = low_level

    # raise verification hop
    raise_peak = highest(time, vddint, raise_verify, raise_verify_end)
    raise_held = mean(time, vddint, raise_verify_end - QUIET, raise_verify_end)
    result["raise_peak_v"] = raise_peak
    result["raise_held_v"] = raise_held

    # up-hops at 0.1, 1 and 2 mA
    settles, peaks = [], []
    for rise in [raise_verify] + bench_rises:
        stop = min([t for t in level_falls if t > rise] + [time[-1]])
        settle = settle_time(time, vddint, rise, stop, *low_band)
        settles.append((stop - rise if settle is None else settle) * 1e9)
        peaks.append(highest(time, vddint, rise, stop))
    result["uphop_settle_ns"] = max(settles)
    result["uphop_peak_v"] = max(peaks)
    result["uphop_settle_each_ns"] = settles
    result["uphop_peak_each_v"] = peaks
    final = mean(time, vddint, time[-1] - QUIET, time[-1])
    result["uphop_final_v"] = final

    # search result
    at_end = lambda name: int(value_at(time, data[name], time[-1]) > half)  # noqa: E731
    result["code"] = word(at_end(f"v(dropcode{bit})") for bit in (3, 2, 1, 0))
    result["raise_code"] = word(at_end(f"v(raisecode{bit})") for bit in (3, 2, 1, 0))
    if dones:
        result["done_clocks"] = (dones[0] - start) / CLOCK_PERIOD
    result["function"] = int(bool(dones) and LANDING_LOW <= landing <= LANDING_HIGH and low_level >= LANDING_LOW
                             and raise_peak <= low_band[1] and low_band[0] <= raise_held <= low_band[1]
                             and low_band[0] <= final <= low_band[1])

    # flag taps against their ratios at each strobe; the taps follow the level
    level_high = lambda instant: value_at(time, data["v(xdut.xcore.level)"], instant) > half  # noqa: E731
    before_high = first - QUIET
    before_low = start - QUIET
    ratios = {}
    for level, instant in ((True, before_high), (False, before_low)):
        if level_high(instant) != level:
            raise MeasureError("the level is not settled where the tap ratios are read")
        for tap in ("tap_low", "tap_high"):
            ratios[level, tap] = (mean(time, data[f"v(xdut.xcore.{tap})"], instant - QUIET, instant)
                                  / mean(time, vddint, instant - QUIET, instant))
    errors = []
    for strobe in strobes:
        level = level_high(strobe)
        errors.append(max(abs(value_at(time, data[f"v(xdut.xcore.{tap})"], strobe)
                              - ratios[level, tap] * value_at(time, vddint, strobe))
                          for tap in ("tap_low", "tap_high")) * 1e3)
    if not errors:
        raise MeasureError("no strobe during the run")
    result["tap_error_mv"] = errors
    return result


def main(argv):
    return post(argv, "system_post", "system.dat", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
