# ============================================================================
# load_step_post.py  figures of the load-step bench
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, highest, lowest, mean, post, settle_time  # noqa: E402

COLUMNS = ["v(vddint)", "v(selecthigh)", "v(vdd)"]

STEP_UP, STEP_DOWN = 10e-6, 16e-6
QUIET = 500e-9
TOLERANCE = 0.015


def step_figures(time, vddint, start, stop):
    """Settled level before the edge, level at the end of the window, deepest excursion each way
    in mV from the level before, and time until VDDINT stays within 1.5 % of the level after."""
    before = mean(time, vddint, start - QUIET, start)
    after = mean(time, vddint, stop - QUIET, stop)
    settle = settle_time(time, vddint, start, stop, after * (1 - TOLERANCE), after * (1 + TOLERANCE))
    if settle is None:
        raise MeasureError(f"VDDINT is still moving at {stop:.4g} s")
    return {
        "before_v": before,
        "after_v": after,
        "dip_mv": (before - lowest(time, vddint, start, stop)) * 1e3,
        "rise_mv": (highest(time, vddint, start, stop) - before) * 1e3,
        "settle_ns": settle * 1e9,
    }


def figures(data):
    time, vddint = data["time"], data["v(vddint)"]
    if time[-1] < STEP_DOWN + 4 * QUIET:
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before the release has settled")
    half = mean(time, data["v(vdd)"], time[0], time[-1]) / 2
    if highest(time, data["v(selecthigh)"], STEP_UP - QUIET, time[-1]) > half:
        raise MeasureError("SelectHigh is not low through the steps")

    load = step_figures(time, vddint, STEP_UP, STEP_DOWN)
    release = step_figures(time, vddint, STEP_DOWN, time[-1])
    return {
        "level_light_v": load["before_v"],
        "level_heavy_v": load["after_v"],
        "droop_mv": load["dip_mv"],
        "load_settle_ns": load["settle_ns"],
        "overshoot_mv": release["rise_mv"],
        "release_settle_ns": release["settle_ns"],
        "regulation_mv_per_ma": (load["before_v"] - load["after_v"]) * 1e3 / 1.9,
    }


def main(argv):
    return post(argv, "load_step_post", "load_step.dat", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
