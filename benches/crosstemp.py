# ============================================================================
# crosstemp.py  code searched at 27 C, applied at -20 C and 85 C
# ============================================================================

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, check_run, highest, lowest, mean, read_table, settle_time,  # noqa: E402
                     undershoot_mv, value_at, word)

SEARCH_TEMP = 27
HOP_TEMPS = {"cold": -20, "hot": 85}
HOP_AT = 3e-6
RISE_AT = 6e-6
LANDING = 20e-9
QUIET = 200e-9
BAND_LOW, BAND_HIGH = 0.885, 0.915
UPHOP_TARGET, UPHOP_TOLERANCE = 1.2, 0.015
CODE_BITS = (3, 2, 1, 0)

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

PINS = """\
.param iload=100u acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 arm=1 {fuse}
.include {root}/benches/stimulus.spice
.model search_cosim d_cosim simulation="{root}/build/rtl/search_cosim.so"
"""

SEARCH = """\
* select high, search from 1.2 us
vsel   sel_s 0 {{vdd}}
rsel   sel_s selecthigh 1k
vstart start_s 0 pwl(0 0 1.2u 0 1.2001u {{vdd}})
rstart start_s searchstart 1k

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(done) v(dropcode3) v(dropcode2) v(dropcode1) v(dropcode0)
+ v(raisecode3) v(raisecode2) v(raisecode1) v(raisecode0)
tran 10n 26u
wrdata search.dat v(vdd) v(done) v(dropcode3) v(dropcode2) v(dropcode1) v(dropcode0)
+ v(raisecode3) v(raisecode2) v(raisecode1) v(raisecode0)
.endc
.end
"""

HOP = """\
* a down-hop and an up-hop at the fused codes
vsel   sel_s 0 pwl(0 {{vdd}} 3u {{vdd}} 3.0001u 0 6u 0 6.0001u {{vdd}})
rsel   sel_s selecthigh 1k
rstart 0 searchstart 1k

.control
set wr_singlescale
set wr_vecnames
save v(vddint)
tran 10n 7.5u
wrdata {name}.dat v(vddint)
.endc
.end
"""


def at_temperature(header, temp):
    """The corner header with its .temp line set to temp."""
    lines, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp}", header)
    if count != 1:
        raise MeasureError(f"the corner header has {count} .temp lines, not one")
    return lines


def fuse_params(code, raise_code):
    for value in (code, raise_code):
        if not 0 <= value <= 15:
            raise MeasureError(f"code {value} is not a 4-bit code")
    return " ".join([f"fu{bit}={(code >> bit) & 1}" for bit in CODE_BITS]
                    + [f"fr{bit}={(raise_code >> bit) & 1}" for bit in CODE_BITS])


def deck(title, header, netlist, root, fuse, body):
    return (f"ducdrop crosstemp {title}\n{header}\n.include {netlist}\n.include {root}/netlist/ducdrop.spice\n"
            + PINS.format(root=root, fuse=fuse) + body)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

SEARCH_COLUMNS = (["v(vdd)", "v(done)"] + [f"v(dropcode{bit})" for bit in CODE_BITS]
                  + [f"v(raisecode{bit})" for bit in CODE_BITS])


def searched_codes(data):
    """Dropper and raise codes at the end of the search, which must have raised Done."""
    time = data["time"]
    half = mean(time, data["v(vdd)"], time[0], time[-1]) / 2
    if value_at(time, data["v(done)"], time[-1]) < half:
        raise MeasureError("the search did not raise Done")
    return tuple(word(int(value_at(time, data[f"v({name}{bit})"], time[-1]) > half) for bit in CODE_BITS)
                 for name in ("dropcode", "raisecode"))


def hop_undershoot_mv(data):
    time, vddint = data["time"], data["v(vddint)"]
    settled = mean(time, vddint, RISE_AT - QUIET, RISE_AT)
    return undershoot_mv(time, vddint, HOP_AT, RISE_AT, settled)


def hop_landing_v(data):
    """Lowest VDDINT while the dropper can still be running; a high value means the hop landed high."""
    return lowest(data["time"], data["v(vddint)"], HOP_AT, HOP_AT + LANDING)


def hop_figures(data, name):
    """Down-hop and up-hop figures of one hop deck, printed under the condition's name."""
    time, vddint = data["time"], data["v(vddint)"]
    band = settle_time(time, vddint, HOP_AT, RISE_AT, BAND_LOW, BAND_HIGH)
    up = settle_time(time, vddint, RISE_AT, time[-1], UPHOP_TARGET * (1 - UPHOP_TOLERANCE),
                     UPHOP_TARGET * (1 + UPHOP_TOLERANCE))
    return {f"landing_{name}_v": hop_landing_v(data),
            f"undershoot_{name}_mv": hop_undershoot_mv(data),
            f"downhop_{name}_ns": ((RISE_AT - HOP_AT) if band is None else band) * 1e9,
            f"uphop_settle_{name}_ns": ((time[-1] - RISE_AT) if up is None else up) * 1e9,
            f"uphop_peak_{name}_v": highest(time, vddint, RISE_AT, time[-1])}


def simulate(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    check_run(folder, name, subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True))


def search_and_hop(folder, root, netlist, search, hops):
    """A search deck, then one hop deck a condition at the codes it kept, each printing its figures.

    search is (title, header); hops maps a condition's name to (title, header). Returns each
    condition's hop figures."""
    title, header = search
    simulate(folder, "search", deck(title, header, netlist, root, fuse_params(8, 8), SEARCH))
    code, raise_code = searched_codes(read_table(os.path.join(folder, "search.dat"), SEARCH_COLUMNS))
    print(f"code = {code}")
    print(f"raise_code = {raise_code}")

    results = {}
    for name, (title, header) in hops.items():
        simulate(folder, name, deck(title, header, netlist, root, fuse_params(code, raise_code), HOP.format(name=name)))
        results[name] = hop_figures(read_table(os.path.join(folder, f"{name}.dat"), ["v(vddint)"]), name)
        for figure, value in results[name].items():
            print(f"{figure} = {value:.5g}")
    return results


def main():
    try:
        folder, root = os.environ["SIGNOFF_DIR"], os.getcwd()
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        netlist = os.environ["SIGNOFF_NETLIST"]

        search_and_hop(folder, root, netlist, ("search", at_temperature(header, SEARCH_TEMP)),
                       {name: (f"hop at {temp} C", at_temperature(header, temp)) for name, temp in HOP_TEMPS.items()})
    except (MeasureError, KeyError, OSError) as error:
        print(f"crosstemp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
