# ============================================================================
# system_post.py  figures of the system bench from its waveforms
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, crossings, highest, lowest, mean, post, settle_time, undershoot_mv,  # noqa: E402
                     value_at, word)

COLUMNS = ["v(vddint)", "v(selecthigh)", "v(searchstart)", "v(done)", "v(dropcode3)", "v(dropcode2)",
           "v(dropcode1)", "v(dropcode0)", "v(xdut.xcore.level)", "v(xdut.xcore.strobe)",
           "v(xdut.xcore.tap_low)", "v(xdut.xcore.tap_high)", "v(vdd)"]

CLOCK_PERIOD = 1e-6
DONE_CLOCKS = 14
LANDING_LOW, LANDING_HIGH = 0.870, 0.915
BAND_LOW, BAND_HIGH = 0.885, 0.915
UPHOP_TARGET, UPHOP_TOLERANCE = 1.2, 0.015
QUIET = 200e-9
NO_STROBE = 50e-9


def figures(data):
    time, vddint = data["time"], data["v(vddint)"]
    half = mean(time, data["v(vdd)"], time[0], time[-1]) / 2
    rising = lambda name: crossings(time, data[name], half, +1)  # noqa: E731
    falling = lambda name: crossings(time, data[name], half, -1)  # noqa: E731

    # events
    starts = rising("v(searchstart)")
    if len(starts) != 1:
        raise MeasureError(f"expected one SearchStart edge, found {len(starts)}")
    start = starts[0]
    level_falls, level_rises = falling("v(xdut.xcore.level)"), rising("v(xdut.xcore.level)")
    untrimmed = [t for t in level_falls if t < start]
    if not untrimmed:
        raise MeasureError("no reset-code hop before SearchStart")
    bench_rises = [t for t in rising("v(selecthigh)") if t > start]
    if not bench_rises:
        raise MeasureError("no up-hop after the search")
    uphop = bench_rises[0]
    dones = [t for t in rising("v(done)") if start < t < uphop]
    search_falls = [t for t in level_falls if start < t < uphop]
    if not search_falls:
        raise MeasureError("the search fired no hop")
    verify = search_falls[-1]

    # reset-code hop
    first = untrimmed[-1]
    first_end = min([t for t in level_rises if t > first] + [start])
    settled_first = mean(time, vddint, first_end - QUIET, first_end)
    result = {"undershoot_untrimmed_mv": undershoot_mv(time, vddint, first, first_end, settled_first)}

    # verification hop
    settled = mean(time, vddint, uphop - QUIET, uphop)
    result["undershoot_mv"] = undershoot_mv(time, vddint, verify, uphop, settled)
    settle = settle_time(time, vddint, verify, uphop, BAND_LOW, BAND_HIGH)
    result["downhop_ns"] = (uphop - verify if settle is None else settle) * 1e9
    # The landing is where the dropper leaves VDDINT, read up to the strobe that follows it; what the
    # regulator does later is in downhop_ns. With no strobe the dropper never ran.
    strobes = rising("v(xdut.xcore.strobe)")
    strobe = min([t for t in strobes if verify < t < uphop], default=verify + NO_STROBE)
    landing = lowest(time, vddint, verify, strobe)
    low_level = lowest(time, vddint, verify, uphop)
    result["landing_v"] = landing
    result["lowest_v"] = low_level

    # up-hop
    final = mean(time, vddint, time[-1] - QUIET, time[-1])
    result["uphop_final_v"] = final
    result["uphop_peak_v"] = highest(time, vddint, uphop, time[-1])

    # search result
    result["code"] = word(int(value_at(time, data[f"v(dropcode{bit})"], time[-1]) > half) for bit in (3, 2, 1, 0))
    if dones:
        result["done_clocks"] = (dones[0] - start) / CLOCK_PERIOD
    result["function"] = int(bool(dones) and dones[0] - start <= DONE_CLOCKS * CLOCK_PERIOD
                             and LANDING_LOW <= landing <= LANDING_HIGH and low_level >= LANDING_LOW
                             and abs(final / UPHOP_TARGET - 1) <= UPHOP_TOLERANCE)

    # flag taps against their ratios at each strobe
    before = first - QUIET
    ratios = {tap: mean(time, data[f"v(xdut.xcore.{tap})"], before - QUIET, before)
              / mean(time, vddint, before - QUIET, before) for tap in ("tap_low", "tap_high")}
    errors = []
    for strobe in strobes:
        errors.append(max(abs(value_at(time, data[f"v(xdut.xcore.{tap})"], strobe)
                              - ratio * value_at(time, vddint, strobe)) for tap, ratio in ratios.items()) * 1e3)
    if not errors:
        raise MeasureError("no strobe during the run")
    result["tap_error_mv"] = errors
    return result


def main(argv):
    return post(argv, "system_post", "system.dat", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
