# ============================================================================
# startup_post.py  figures of the start-up bench from its waveforms
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, highest, post, settle_time  # noqa: E402

FOLLOWER = "v(xdut.xcore.xldo.gate)", "v(xdut.xcore.xldo.amp)", "v(xdut.xcore.xldo.xbuffer.drain)"
COLUMNS = ["v(vddint)", "v(vin)", "v(vdd)", *FOLLOWER]
TARGET, TOLERANCE = 1.2, 0.015
UP = 0.99
SUPPLY_FLOOR = 0.5


def figures(data):
    time, vddint = data["time"], data["v(vddint)"]

    # sequences end where the later supply completes its ramp
    top_vin, top_vdd = max(data["v(vin)"]), max(data["v(vdd)"])
    if min(top_vin, top_vdd) < SUPPLY_FLOOR:
        raise MeasureError("a supply never came up")
    good = [a >= UP * top_vin and b >= UP * top_vdd for a, b in zip(data["v(vin)"], data["v(vdd)"])]
    runs, first = [], None
    for index, up in enumerate(good + [False]):
        if up and first is None:
            first = index
        elif not up and first is not None:
            runs.append((time[first], time[index - 1]))
            first = None
    runs = [(end, stop) for end, stop in runs if stop > end]
    if not runs:
        raise MeasureError("the supplies never both came up")

    settles = []
    for end, stop in runs:
        settle = settle_time(time, vddint, end, stop, TARGET * (1 - TOLERANCE), TARGET * (1 + TOLERANCE))
        settles.append(stop - end if settle is None else settle)

    # follower oxide and drain-source stress
    gate, amp, drain = (data[name] for name in FOLLOWER)
    vsg = [g - a for g, a in zip(gate, amp)]
    vgd = [abs(a - d) for a, d in zip(amp, drain)]
    vsd = [g - d for g, d in zip(gate, drain)]
    return {
        "sequences": len(runs),
        "settle_us": max(settles) * 1e6,
        "peak_v": highest(time, vddint, time[0], time[-1]),
        "follower_oxide_v": max(max(map(abs, vsg)), max(vgd)),
        "follower_vsd_v": max(vsd),
    }


def main(argv):
    return post(argv, "startup_post", "startup.dat", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
