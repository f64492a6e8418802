# ============================================================================
# uphop_post.py  figures of the up-hop bench
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, highest, lowest, mean, post, search_end, settle_time, value_at  # noqa: E402

COLUMNS = ["v(vddint)", "v(selecthigh)", "v(searchstart)", "v(done)", "v(xdut.xcore.xldo.gate)", "v(vdd)"]

BAND_LOW, BAND_HIGH = 0.885, 0.915
REACH = 1.185
QUIET = 200e-9


def figures(data):
    time, vddint = data["time"], data["v(vddint)"]
    half = value_at(time, data["v(vdd)"], time[-1]) / 2

    # The hops are timed at the code the search kept, whether or not its verification hop
    # raised Done; the system bench judges Done.
    end, search_done = search_end(data, half)
    falls = [t for t in crossings(time, data["v(selecthigh)"], half, -1) if t > end]
    rises = [t for t in crossings(time, data["v(selecthigh)"], half, +1) if t > end]
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise MeasureError("expected one down-hop and then one up-hop after the search")
    fall, rise = falls[0], rises[0]

    settle = settle_time(time, vddint, fall, rise, BAND_LOW, BAND_HIGH)
    reached = [t for t in crossings(time, vddint, REACH, +1) if t > rise]
    if not reached:
        raise MeasureError(f"VDDINT never reached {REACH} V after the up-hop")
    return {
        "search_done": search_done,
        "downhop_settle_ns": ((rise - fall) if settle is None else settle) * 1e9,
        "downhop_landing_v": lowest(time, vddint, fall, fall + 20e-9),
        "low_before_v": mean(time, vddint, rise - QUIET, rise),
        "uphop_ns": (reached[0] - rise) * 1e9,
        "peak_v": highest(time, vddint, rise, time[-1]),
        "pass_gate_min_v": lowest(time, data["v(xdut.xcore.xldo.gate)"], rise, time[-1]),
    }


def main(argv):
    return post(argv, "uphop_post", "uphop.dat", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
