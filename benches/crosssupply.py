# ============================================================================
# crosssupply.py  codes searched at typical supplies, hops at their ends
# ============================================================================

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crosstemp import HOP, SEARCH, SEARCH_COLUMNS, deck, fuse_params, hop_figures, searched_codes, simulate  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

TYPICAL = {"vdd": 1.2, "vin": 1.8}
CONDITIONS = {"vin162": {"vin": 1.62}, "vin198": {"vin": 1.98}, "vdd108": {"vdd": 1.08}, "vdd132": {"vdd": 1.32}}
WORST = {"uphop_settle": max, "uphop_peak": max, "downhop": max, "undershoot": max}
UNITS = {"uphop_settle": "ns", "uphop_peak": "v", "downhop": "ns", "undershoot": "mv"}


def at_supplies(header, supplies):
    """The corner header with its vdd and vin parameters set, each of which it must hold once."""
    for name, value in supplies.items():
        header, count = re.subn(rf"(?im)^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={value}", header)
        if count != 1:
            raise MeasureError(f"the corner header has {count} {name} parameters, not one")
    return header


def main():
    try:
        folder, root = os.environ["SIGNOFF_DIR"], os.getcwd()
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        netlist = os.environ["SIGNOFF_NETLIST"]

        simulate(folder, "search", deck("search at typical supplies", at_supplies(header, TYPICAL), netlist, root,
                                        fuse_params(8, 8), SEARCH))
        code, raise_code = searched_codes(read_table(os.path.join(folder, "search.dat"), SEARCH_COLUMNS))
        print(f"code = {code}")
        print(f"raise_code = {raise_code}")

        worst = {}
        for name, supplies in CONDITIONS.items():
            text = deck(f"hop at {name}", at_supplies(header, {**TYPICAL, **supplies}), netlist, root,
                        fuse_params(code, raise_code), HOP.format(name=name))
            simulate(folder, name, text)
            figures = hop_figures(read_table(os.path.join(folder, f"{name}.dat"), ["v(vddint)"]), name)
            for figure, value in figures.items():
                print(f"{figure} = {value:.5g}")
            for kind in WORST:
                worst.setdefault(kind, []).append(figures[f"{kind}_{name}_{UNITS[kind]}"])
        for kind, pick in WORST.items():
            print(f"{kind}_{UNITS[kind]} = {pick(worst[kind]):.5g}")
    except (MeasureError, KeyError, OSError) as error:
        print(f"crosssupply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
