# ============================================================================
# crosstemp.py  code searched at 27 C, applied at -20 C and 85 C
# ============================================================================

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, check_run, lowest, mean, read_table, undershoot_mv, value_at, word  # noqa: E402

SEARCH_TEMP = 27
HOP_TEMPS = {"cold": -20, "hot": 85}
HOP_AT = 3e-6
LANDING = 20e-9
QUIET = 200e-9

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

PINS = """\
.param iload=100u acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 {fuse}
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
tran 10n 17u
wrdata search.dat v(vdd) v(done) v(dropcode3) v(dropcode2) v(dropcode1) v(dropcode0)
.endc
.end
"""

HOP = """\
* one down-hop at the fused code
vsel   sel_s 0 pwl(0 {{vdd}} 3u {{vdd}} 3.0001u 0)
rsel   sel_s selecthigh 1k
rstart 0 searchstart 1k

.control
set wr_singlescale
set wr_vecnames
save v(vddint)
tran 10n 6u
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


def fuse_params(code):
    if not 0 <= code <= 15:
        raise MeasureError(f"code {code} is not a 4-bit code")
    return " ".join(f"fu{bit}={(code >> bit) & 1}" for bit in (3, 2, 1, 0))


def deck(title, header, netlist, root, fuse, body):
    return (f"ducdrop crosstemp {title}\n{header}\n.include {netlist}\n.include {root}/netlist/ducdrop.spice\n"
            + PINS.format(root=root, fuse=fuse) + body)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def searched_code(data):
    time = data["time"]
    half = mean(time, data["v(vdd)"], time[0], time[-1]) / 2
    if value_at(time, data["v(done)"], time[-1]) < half:
        raise MeasureError("the search at 27 C did not raise Done")
    return word(int(value_at(time, data[f"v(dropcode{bit})"], time[-1]) > half) for bit in (3, 2, 1, 0))


def hop_undershoot_mv(data):
    time, vddint = data["time"], data["v(vddint)"]
    settled = mean(time, vddint, time[-1] - QUIET, time[-1])
    return undershoot_mv(time, vddint, HOP_AT, time[-1], settled)


def hop_landing_v(data):
    """Lowest VDDINT while the dropper can still be running; a high value means the hop landed high."""
    return lowest(data["time"], data["v(vddint)"], HOP_AT, HOP_AT + LANDING)


def simulate(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    check_run(folder, name, subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True))


def main():
    try:
        folder, root = os.environ["SIGNOFF_DIR"], os.getcwd()
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        netlist = os.environ["SIGNOFF_NETLIST"]

        search_header = at_temperature(header, SEARCH_TEMP)
        simulate(folder, "search", deck("search", search_header, netlist, root, fuse_params(8), SEARCH))
        code = searched_code(read_table(os.path.join(folder, "search.dat"),
                                        ["v(vdd)", "v(done)", "v(dropcode3)", "v(dropcode2)", "v(dropcode1)",
                                         "v(dropcode0)"]))
        print(f"code = {code}")

        for name, temp in HOP_TEMPS.items():
            text = deck(f"hop at {temp} C", at_temperature(header, temp), netlist, root, fuse_params(code),
                        HOP.format(name=name))
            simulate(folder, name, text)
            data = read_table(os.path.join(folder, f"{name}.dat"), ["v(vddint)"])
            print(f"landing_{name}_v = {hop_landing_v(data):.5f}")
            print(f"undershoot_{name}_mv = {hop_undershoot_mv(data):.3f}")
    except (MeasureError, KeyError, OSError) as error:
        print(f"crosstemp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
