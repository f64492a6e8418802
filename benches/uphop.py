# ============================================================================
# uphop.py  production trim at 27 C, then hops at the corner with the fused codes
# ============================================================================

# As in production, the output word is set from a tester reading at 1 mA and both searches
# run at 0.1 mA, at 27 C, VDD 1.2 V and VIN 1.8 V with the corner's process. The word and
# codes are then held, as fused, at the corner's own temperature and supplies in two runs at
# once: the corner run hops down from a settled 1.2 V at 0.1 mA, the fused-code down-hop, and
# back up 3 us later; the load run hops at 2 mA. With --pulses the same trim is followed by the
# select pulses and glitches in two runs at once, a longer sweep that make sweeps runs.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pulse_figures  # noqa: E402
from crosstemp import bench_environment, production_header, search_and_hop  # noqa: E402
from measure import (MeasureError, crossings, held_codes, highest, lowest, mean, print_figures,  # noqa: E402
                     read_table, settle_time, value_at)

# The select pulses and glitches of --pulses, two runs at once, each from a settled 1.2 V at
# 0.1 mA with the fused codes. The early run, from 3 us: a hop from a settled 1.2 V, a 1 ns glitch
# at 0.9 V and pulses of 2, 20, 90 and 100 ns. The late run: a hop from a settled 1.2 V at 3 us,
# then 600 ns later a pulse of 400 ns, falls 150, 250 and 600 ns after a rise, an up-hop, and low
# glitches of 1 and 2 ns at 1.2 V, 1 and 1.7 us after it. In one run these come in the same order
# and spacing, with the late run's pulses 600 ns after the 100 ns pulse's fall. The load run of
# the default runs ramps the load to 2 mA from 1 to 3 us, and VDDINT settles at 1.2 V for 7 us
# before the down-hop at 10 us and the up-hop at 14 us, its last two edges.
CONTROL = """
rsel     sel_src    selecthigh  1k
rstart   0          searchstart 1k

.control
set wr_singlescale
set wr_vecnames
save v(vddint) v(selecthigh) v(searchstart) v(dropcode3) v(dropcode2) v(dropcode1) v(dropcode0)
+ v(xdut.xcore.dgate) v(xdut.xcore.rdrive) v(xdut.xcore.xhop.armed) v(xdut.xcore.xldo.gate) v(vdd)
tran 10n STOP
wrdata NAME.dat v(vddint) v(selecthigh) v(searchstart) v(dropcode3) v(dropcode2) v(dropcode1)
+ v(dropcode0) v(xdut.xcore.dgate) v(xdut.xcore.rdrive) v(xdut.xcore.xhop.armed) v(xdut.xcore.xldo.gate) v(vdd)
.endc
.end
"""

EARLY = """\
vsel     sel_src    0        pwl(0 {vdd}
+                                3.0u {vdd}    3.0001u 0
+                                3.35u 0       3.3501u {vdd}  3.351u {vdd}   3.3511u 0
+                                3.7u 0        3.7001u {vdd}  3.702u {vdd}   3.7021u 0
+                                4.4u 0        4.4001u {vdd}  4.42u {vdd}    4.4201u 0
+                                5.1u 0        5.1001u {vdd}  5.19u {vdd}    5.1901u 0
+                                5.8u 0        5.8001u {vdd}  5.9u {vdd}     5.9001u 0)
""" + CONTROL.replace("STOP", "6.5u").replace("NAME", "early")

LATE = """\
vsel     sel_src    0        pwl(0 {vdd}
+                                3.0u {vdd}    3.0001u 0
+                                3.6u 0        3.6001u {vdd}  4.0u {vdd}     4.0001u 0
+                                4.7u 0        4.7001u {vdd}  4.85u {vdd}    4.8501u 0
+                                5.55u 0       5.5501u {vdd}  5.8u {vdd}     5.8001u 0
+                                6.5u 0        6.5001u {vdd}  7.1u {vdd}     7.1001u 0
+                                7.8u 0        7.8001u {vdd}
+                                8.8u {vdd}    8.8001u 0      8.801u 0       8.8011u {vdd}
+                                9.5u {vdd}    9.5001u 0      9.502u 0       9.5021u {vdd})
""" + CONTROL.replace("STOP", "10.1u").replace("NAME", "late")

LOAD = """\
vsel     sel_src    0        pwl(0 {vdd} 10u {vdd} 10.0001u 0 14u 0 14.0001u {vdd})
iextra   vddint     0        pwl(0 0 1u 0 3u 1.9m)
""" + CONTROL.replace("STOP", "15u").replace("NAME", "load")

COLUMNS = pulse_figures.COLUMNS + ["v(xdut.xcore.xldo.gate)"]
PULSE_RUNS = ("early", "late")

BAND_LOW, BAND_HIGH = 0.885, 0.915
REACH = 1.185
QUIET = 200e-9
HOLD_LOW = 1e-6


def load_figures(data):
    """The down-hop and up-hop at 2 mA, the run's last two SelectHigh edges, in a run that holds the
    fused codes."""
    time, vddint = data["time"], data["v(vddint)"]
    half = value_at(time, data["v(vdd)"], time[-1]) / 2
    held_codes(data, half)
    falls = crossings(time, data["v(selecthigh)"], half, -1)
    rises = crossings(time, data["v(selecthigh)"], half, +1)
    if not falls or not rises or rises[-1] < falls[-1] or (len(rises) > 1 and rises[-2] > falls[-1]):
        raise MeasureError("expected a down-hop and then an up-hop at 2 mA as the last SelectHigh edges")
    fall, rise = falls[-1], rises[-1]
    if rise - fall < HOLD_LOW:
        raise MeasureError(f"the last SelectHigh low lasts {(rise - fall) * 1e9:.0f} ns, not the 2 mA down-hop")

    settle = settle_time(time, vddint, fall, rise, BAND_LOW, BAND_HIGH)
    reached = [t for t in crossings(time, vddint, REACH, +1) if t > rise]
    if not reached:
        raise MeasureError(f"VDDINT never reached {REACH} V after the up-hop")
    return {
        "downhop_settle_ns": ((rise - fall) if settle is None else settle) * 1e9,
        "downhop_landing_v": lowest(time, vddint, fall, fall + 20e-9),
        "low_before_v": mean(time, vddint, rise - QUIET, rise),
        "uphop_ns": (reached[0] - rise) * 1e9,
        "peak_v": highest(time, vddint, rise, time[-1]),
        "pass_gate_min_v": lowest(time, data["v(xdut.xcore.xldo.gate)"], rise, time[-1]),
    }


def main(argv=()):
    try:
        if list(argv) not in ([], ["--pulses"]):
            raise MeasureError(f"unknown arguments {' '.join(argv)}; the only option is --pulses")
        folder, root, header, netlist = bench_environment()
        production = ("trim and search at 27 C and typical supplies", production_header(header))
        if argv:
            search_and_hop(folder, root, netlist, production, {}, tester=True,
                           held={"early": ("select pulses and a high glitch with the fused codes", header, EARLY),
                                 "late": ("select pulses, an up-hop and low glitches with the fused codes", header,
                                          LATE)})
            runs = [read_table(os.path.join(folder, f"{name}.dat"), COLUMNS) for name in PULSE_RUNS]
            print_figures(pulse_figures.combine([pulse_figures.record_events(data) for data in runs]))
        else:
            search_and_hop(folder, root, netlist, production,
                           {"corner": ("hops at the corner with the fused codes", header)}, tester=True,
                           held={"load": ("hops at 2 mA with the fused codes", header, LOAD)})
            print_figures(load_figures(read_table(os.path.join(folder, "load.dat"), COLUMNS)))
    except (MeasureError, KeyError, OSError) as error:
        print(f"uphop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
