# ============================================================================
# startup_post.py  figures of the start-up bench from its waveforms
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, highest, mean, post, settle_time  # noqa: E402

FOLLOWER = "v(xdut.xcore.xldo.gate)", "v(xdut.xcore.xldo.amp)", "v(xdut.xcore.xldo.xbuffer.drain)"
VREF_CURRENT = "i(vvref)"
COLUMNS = ["v(vddint)", "v(vin)", "v(vdd)", *FOLLOWER, VREF_CURRENT]
TARGET, TOLERANCE = 1.2, 0.015
UP = 0.99
ABSENT = 0.05
HOLD_SHORTEST, HOLD_TAIL = 4e-6, 1e-6
SUPPLY_FLOOR = 0.5


def spans(time, flags):
    """(start, stop) of each run of true flags that lasts longer than one sample."""
    found, first = [], None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and first is None:
            first = index
        elif not flag and first is not None:
            found.append((time[first], time[index - 1]))
            first = None
    return [(start, stop) for start, stop in found if stop > start]


def figures(data):
    time, vddint = data["time"], data["v(vddint)"]
    vin, vdd = data["v(vin)"], data["v(vdd)"]

    # sequences end where the later supply completes its ramp
    top_vin, top_vdd = max(vin), max(vdd)
    if min(top_vin, top_vdd) < SUPPLY_FLOOR:
        raise MeasureError("a supply never came up")
    runs = spans(time, [a >= UP * top_vin and b >= UP * top_vdd for a, b in zip(vin, vdd)])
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

    # VREF current at the end of each hold, once the charge moved by the supply edges has gone
    holds = spans(time, [a >= UP * top_vin and b <= ABSENT * top_vdd for a, b in zip(vin, vdd)])
    holds = [(start, stop) for start, stop in holds if stop - start >= HOLD_SHORTEST]
    if not holds:
        raise MeasureError("no hold with VIN up and VDD absent")
    drawn = [abs(mean(time, data[VREF_CURRENT], stop - HOLD_TAIL, stop)) for _, stop in holds]

    return {
        "sequences": len(runs),
        "holds": len(holds),
        "vref_hold_na": max(drawn) * 1e9,
        "settle_us": max(settles) * 1e6,
        "peak_v": highest(time, vddint, time[0], time[-1]),
        "follower_oxide_v": max(max(map(abs, vsg)), max(vgd)),
        "follower_vsd_v": max(vsd),
    }


def main(argv):
    return post(argv, "startup_post", "startup.dat", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
