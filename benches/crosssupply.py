# ============================================================================
# crosssupply.py  codes searched at typical supplies, hops at their ends
# ============================================================================

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crosstemp import search_and_hop  # noqa: E402
from measure import MeasureError  # noqa: E402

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

        results = search_and_hop(folder, root, netlist, ("search at typical supplies", at_supplies(header, TYPICAL)),
                                 {name: (f"hop at {name}", at_supplies(header, {**TYPICAL, **supplies}))
                                  for name, supplies in CONDITIONS.items()})
        worst = {kind: [figures[f"{kind}_{name}_{UNITS[kind]}"] for name, figures in results.items()] for kind in WORST}
        for kind, pick in WORST.items():
            print(f"{kind}_{UNITS[kind]} = {pick(worst[kind]):.5g}")
    except (MeasureError, KeyError, OSError) as error:
        print(f"crosssupply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
