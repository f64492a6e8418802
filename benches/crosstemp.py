# ============================================================================
# crosstemp.py  codes of a production trim at 27 C, applied at other conditions
# ============================================================================

# The crosstemp bench trims and searches at 27 C, VDD 1.2 V and VIN 1.8 V, then hops with
# the word and codes held at -20 C and 85 C; with --supplies it hops at each end of VIN and
# VDD instead, a longer sweep that make sweeps runs. It runs at typical only. The up-hop bench
# makes the same trim at 27 C with each corner's process and hops at the corner's own
# conditions.

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, check_run, highest, lowest, mean, read_table, settle_time,  # noqa: E402
                     undershoot_mv, value_at, word)

SEARCH_TEMP = 27
HOP_TEMPS = {"cold": -20, "hot": 85}
TYPICAL = {"vdd": 1.2, "vin": 1.8}
SUPPLY_ENDS = {"vin162": {"vin": 1.62}, "vin198": {"vin": 1.98}, "vdd108": {"vdd": 1.08}, "vdd132": {"vdd": 1.32}}
SUPPLY_WORST = {"uphop_settle": ("ns", max), "uphop_peak": ("v", max), "downhop": ("ns", max),
                "undershoot": ("mv", max)}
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

NOMINAL_WORD = 16
WORD_BITS = (4, 3, 2, 1, 0)

PINS = """\
.param iload={iload} acvin=0 {trim} arm=1 {fuse}
.include {root}/benches/stimulus.spice
{guess}.model search_cosim d_cosim simulation="{root}/build/rtl/search_cosim.so"
"""

# The first guess of the operating point holds the solution of each corner, chosen by VDD. A
# deck at a supply end would get another corner's solution, from which every fallback of
# ngspice failed at VDD 1.08 V, so those decks start from 0 V.
GUESS = ".include {root}/benches/nodeset.spice\n"

SEARCH = """\
* select high, search from 1.2 us
vsel   sel_s 0 {{vdd}}
rsel   sel_s selecthigh 1k
vstart start_s 0 pwl(0 0 1.2u 0 1.2001u {{vdd}})
rstart start_s searchstart 1k

.control
{tester}set wr_singlescale
set wr_vecnames
save v(vdd) v(done) v(dropcode3) v(dropcode2) v(dropcode1) v(dropcode0)
+ v(raisecode3) v(raisecode2) v(raisecode1) v(raisecode0)
tran 10n 26u
wrdata search.dat v(vdd) v(done) v(dropcode3) v(dropcode2) v(dropcode1) v(dropcode0)
+ v(raisecode3) v(raisecode2) v(raisecode1) v(raisecode0)
.endc
.end
"""

# The production tester reads VDDINT at the nominal word, 1 mA and the 1.2 V level, and sets the
# word before the search, as the system bench does.
TESTER = """\
op
let reading = v(vddint)
let steps = floor((1 - reading/1.2)/0.00224 + 0.5)
let code = 16 + steps
if code > 31
  let code = 31
end
if code < 0
  let code = 0
end
set code = $&code
echo "reading_v = $&reading"
echo "word = $code"
let rest = $code
foreach bit 4 3 2 1 0
  let weight = 2^$bit
  let value = floor(rest/weight)
  let rest = rest - value*weight
  alterparam tr$bit = $&value
end
alterparam iload = 100u
reset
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


def set_line(header, pattern, line, what):
    """The corner header with its one line that matches pattern replaced by line."""
    header, count = re.subn(pattern, line, header)
    if count != 1:
        raise MeasureError(f"the corner header has {count} {what}, not one")
    return header


def at_supplies(header, supplies):
    """The corner header with its vdd and vin parameters set, each of which it must hold once."""
    for name, value in supplies.items():
        header = set_line(header, rf"(?im)^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={value}",
                          f"{name} parameters")
    return header


def production_header(header):
    """The corner's process and passives at the tester's temperature and supplies."""
    return at_supplies(at_temperature(header, SEARCH_TEMP), TYPICAL)


def supply_worst(results):
    """The worst of each hop figure over the supply ends, as supply_NAME_UNIT."""
    worst = {}
    for kind, (unit, pick) in SUPPLY_WORST.items():
        worst[f"supply_{kind}_{unit}"] = pick(results[name][f"{kind}_{name}_{unit}"] for name in SUPPLY_ENDS)
    return worst


def at_temperature(header, temp):
    """The corner header with its .temp line set to temp."""
    return set_line(header, r"(?im)^\.temp\s+\S+\s*$", f".temp {temp}", ".temp lines")


def fuse_params(code, raise_code):
    for value in (code, raise_code):
        if not 0 <= value <= 15:
            raise MeasureError(f"code {value} is not a 4-bit code")
    return " ".join([f"fu{bit}={(code >> bit) & 1}" for bit in CODE_BITS]
                    + [f"fr{bit}={(raise_code >> bit) & 1}" for bit in CODE_BITS])


def trim_params(trim):
    if not 0 <= trim <= 31:
        raise MeasureError(f"trim word {trim} is not a 5-bit word")
    return " ".join(f"tr{bit}={(trim >> bit) & 1}" for bit in WORD_BITS)


def deck(title, header, netlist, root, fuse, body, trim=NOMINAL_WORD, iload="100u", guess=True):
    return (f"ducdrop {title}\n{header}\n.include {netlist}\n.include {root}/netlist/ducdrop.spice\n"
            + PINS.format(root=root, fuse=fuse, trim=trim_params(trim), iload=iload,
                          guess=GUESS.format(root=root) if guess else "") + body)


def tester_word(log):
    """Trim word that the search deck's tester reading chose, from its log."""
    found = re.findall(r"^word = (\d+)\s*$", log, re.M)
    if len(found) != 1:
        raise MeasureError(f"the search log holds {len(found)} trim words, not one")
    return int(found[0])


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
    return simulate_all(folder, {name: text})[name]


def simulate_all(folder, decks):
    """Each deck in an ngspice run of its own, all at once; their logs, checked once all have ended."""
    runs = {}
    for name, text in decks.items():
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        runs[name] = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=subprocess.PIPE,
                                      stderr=subprocess.PIPE, text=True)
    ended = {}
    for name, process in runs.items():
        out, err = process.communicate()
        ended[name] = subprocess.CompletedProcess(process.args, process.returncode, out, err)
    logs, failures = {}, []
    for name, done in ended.items():
        try:
            logs[name] = check_run(folder, name, done)
        except MeasureError as error:
            failures.append(error)
    if failures:
        raise failures[0]
    return logs


def search_and_hop(folder, root, netlist, search, hops, tester=False, held=None):
    """A search deck, then one hop deck a condition at the codes it kept, each printing its figures.

    search is (title, header); hops maps a condition's name to (title, header). With tester set,
    the search deck first sets the trim word from a tester reading and every hop deck holds that
    word; otherwise the word stays nominal. held maps a name to (title, header, body) of further
    decks that run beside the hops with the same word and codes and write NAME.dat, which the
    caller reads. Returns each condition's hop figures."""
    title, header = search
    if tester:
        log = simulate(folder, "search", deck(title, header, netlist, root, fuse_params(8, 8),
                                              SEARCH.format(tester=TESTER), iload="1m"))
        trim = tester_word(log)
        print(f"word = {trim}")
    else:
        simulate(folder, "search", deck(title, header, netlist, root, fuse_params(8, 8), SEARCH.format(tester="")))
        trim = NOMINAL_WORD
    code, raise_code = searched_codes(read_table(os.path.join(folder, "search.dat"), SEARCH_COLUMNS))
    print(f"code = {code}")
    print(f"raise_code = {raise_code}")

    # The hops are independent of each other, so they run at once.
    fuse = fuse_params(code, raise_code)
    decks = {name: deck(title, header, netlist, root, fuse, HOP.format(name=name), trim, guess=name not in SUPPLY_ENDS)
             for name, (title, header) in hops.items()}
    decks |= {name: deck(title, header, netlist, root, fuse, body, trim) for name, (title, header, body) in
              (held or {}).items()}
    simulate_all(folder, decks)
    results = {}
    for name in hops:
        results[name] = hop_figures(read_table(os.path.join(folder, f"{name}.dat"), ["v(vddint)"]), name)
        for figure, value in results[name].items():
            print(f"{figure} = {value:.5g}")
    return results


def bench_environment():
    """Run folder, project root, corner header and netlist that signoff hands a command bench."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    return os.environ["SIGNOFF_DIR"], os.getcwd(), header, os.environ["SIGNOFF_NETLIST"]


def main(argv=()):
    try:
        if list(argv) not in ([], ["--supplies"]):
            raise MeasureError(f"unknown arguments {' '.join(argv)}; the only option is --supplies")
        folder, root, header, netlist = bench_environment()
        if argv:
            hops = {name: (f"hop at {name}", at_supplies(header, {**TYPICAL, **supplies}))
                    for name, supplies in SUPPLY_ENDS.items()}
        else:
            hops = {name: (f"hop at {temp} C", at_temperature(header, temp)) for name, temp in HOP_TEMPS.items()}
        results = search_and_hop(folder, root, netlist, ("trim and search at 27 C and typical supplies",
                                                         production_header(header)), hops, tester=True)
        if argv:
            for figure, value in supply_worst(results).items():
                print(f"{figure} = {value:.5g}")
    except (MeasureError, KeyError, OSError) as error:
        print(f"crosstemp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
