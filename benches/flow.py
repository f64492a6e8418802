# ============================================================================
# flow.py  violations and derated slack from the search logic's flow
# ============================================================================

import os
import re
import sys

STAGES = os.path.join("ihp-sg13g2", "search", "base")
CORNERS = ("slow", "fast")

NUMBER = r"([-+]?\d+(?:\.\d+)?)"
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.M)
ROUTER_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", re.M)
DRC_ENTRY = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(r"^\s+(srcs:.*|comment:.*|bbox = \(.*\) - \(.*\) on Layer \S+)$")


class FlowError(Exception):
    pass


def count(field, what):
    if not re.fullmatch(r"\d+", field):
        raise FlowError(f"{what}: '{field}' is not a count")
    return int(field)


def number(field, what):
    if not re.fullmatch(NUMBER, field):
        raise FlowError(f"{what}: '{field}' is not a number")
    return float(field)


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def router_violations(log):
    """Violations of the detailed router's last iteration, from its stage log."""
    counts = list(ROUTER_COUNT.finditer(log))
    finished = list(ROUTER_DONE.finditer(log))
    if not counts:
        raise FlowError("the route log has no violation count")
    if not finished or finished[-1].start() < counts[-1].start():
        raise FlowError("the route log does not show the detailed router finishing")
    return count(counts[-1].group(1), "router violations")


def drc_entries(report):
    """Entries of the detailed router's DRC report; an empty report is clean."""
    entries = 0
    for line_number, line in enumerate(report.splitlines(), start=1):
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            entries += 1
        elif not (entries and DRC_DETAIL.match(line)):
            raise FlowError(f"DRC report line {line_number} is not understood: {line.strip()}")
    return entries


def antenna_violations(log):
    """Nets that break the antenna rule at the last check after detailed routing."""
    done = list(ROUTER_DONE.finditer(log))
    found = [match for match in ANTENNA_NETS.finditer(log) if done and match.start() > done[-1].start()]
    if not found:
        raise FlowError("the route log has no antenna check after detailed routing")
    return count(found[-1].group(1), "antenna violations")


def violations(log, report):
    routed = router_violations(log)
    listed = drc_entries(report)
    if routed != listed:
        raise FlowError(f"the router counted {routed} violations but its report lists {listed}")
    return routed + antenna_violations(log)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def single(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines in the timing log, not one")
    return found[0]


def slacks(text):
    """Worst setup and hold slack of one corner, in ns."""
    setup = number(single(text, r"^worst slack max (\S+)$", "setup slack"), "setup slack")
    hold = number(single(text, r"^worst slack min (\S+)$", "hold slack"), "hold slack")
    return setup, hold


def worst(setup, hold):
    return min(setup, hold)


def annotation(text):
    """Every driver that has a net must carry extracted parasitics."""
    section = re.search(r"^annotation begin$(.*?)^annotation end$", text, re.M | re.S)
    if not section:
        raise FlowError("the timing log has no parasitic annotation report")
    lines = [line.strip() for line in section.group(1).splitlines() if line.strip()]
    total = count(single(section.group(1), r"^Found (\S+) unannotated drivers\.$", "unannotated drivers"),
                  "unannotated drivers")
    partial = count(single(section.group(1), r"^Found (\S+) partially unannotated drivers\.$",
                           "partially unannotated drivers"), "partially unannotated drivers")
    if partial:
        raise FlowError(f"{partial} drivers are partially annotated")
    listed = [line for line in lines if not line.startswith("Found ")]
    if len(listed) != total:
        raise FlowError(f"{total} unannotated drivers counted but {len(listed)} listed")
    dangling = set(re.findall(r"^dangling output (\S+)$", text, re.M))
    wired = sorted(set(listed) - dangling)
    if wired:
        raise FlowError(f"drivers without parasitics: {', '.join(wired)}")


def size(text):
    area = number(single(text, r"^Design area (\S+) um\^2 ", "design area"), "design area")
    cells = count(single(text, r"^cell count (\S+)$", "cell count"), "cell count")
    return cells, area


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def figures(folder):
    log = read(os.path.join(folder, "logs", STAGES, "5_2_route.log"))
    report = read(os.path.join(folder, "reports", STAGES, "5_route_drc.rpt"))
    timing = {corner: read(os.path.join(folder, f"timing_{corner}.log")) for corner in CORNERS}

    result = {"violations": violations(log, report)}
    details = {}
    for corner, text in timing.items():
        annotation(text)
        setup, hold = slacks(text)
        result[f"slack_{corner}_ns"] = worst(setup, hold)
        details[f"setup_{corner}_ns"] = setup
        details[f"hold_{corner}_ns"] = hold
    details["cells"], details["area_um2"] = size(timing["slow"])
    return {**result, **details}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.path.join("build", "flow")
    try:
        result = figures(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
