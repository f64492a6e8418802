# ============================================================================
# search_rtl.py  search logic bench and reset test in Icarus
# ============================================================================

import os
import re
import shutil
import subprocess
import sys

SOURCES = ["tb/search_lane.sv", "model/ducdrop_model.sv", "rtl/search.sv"]
PARAMETERS = "model/params_typical.svh"
FIGURES = ("failures", "unknown_outputs")

CASES = ([f"code_{code:04b}" for code in range(16)]
         + ["all_trip", "none_trip", "stuck_above", "stuck_below", "late_flags", "fuse_code", "selecthigh_high",
            "selecthigh_low", "start_mid_search", "start_last_clock", "reset_during_search", "start_held_in_reset",
            "reset_values"]
         + [f"raise_{code:04b}" for code in range(16)]
         + ["raise_all_trip", "raise_none_trip", "raise_stuck_above", "raise_stuck_below", "start_mid_raise",
            "reset_during_raise", "verify_kept_code"])

CASE_LINE = re.compile(r"^(PASS|FAIL) +([a-z0-9_]+) +(\S.*)$")
FIGURE_LINE = re.compile(r"^(failures|unknown_outputs) = (\d+)$")
RESULT_WORD = re.compile(r"^\s*(pass|fail|failures|unknown_outputs)\b", re.I)
ERROR_LINE = re.compile(r"^\s*(error|fatal|internal error|vvp error)\b|segmentation fault|assertion failed", re.I)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def parse(text):
    """Case lines and figures of the bench's output; every result line must parse."""
    cases, figures = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        if ERROR_LINE.search(line):
            raise BenchError(f"line {number} reports an error: {line}")
        if not RESULT_WORD.match(line):
            continue

        case = CASE_LINE.match(line)
        figure = FIGURE_LINE.match(line)
        if case:
            verdict, name, _ = case.groups()
            if name in cases:
                raise BenchError(f"line {number}: case {name} is reported twice")
            cases[name] = verdict
        elif figure:
            name, value = figure.groups()
            if name in figures:
                raise BenchError(f"line {number}: {name} is reported twice")
            figures[name] = int(value)
        else:
            raise BenchError(f"line {number} is a result line that does not parse: {line}")

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {' and no '.join(missing)}")
    absent = [name for name in CASES if name not in cases]
    if absent:
        raise BenchError(f"the bench reported no result for {', '.join(absent)}")
    failed = sum(verdict == "FAIL" for verdict in cases.values())
    if failed != figures["failures"]:
        raise BenchError(f"failures = {figures['failures']}, but {failed} cases are reported as FAIL")
    return cases, figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command, folder, name):
    """Runs command in folder, keeps its output in NAME.log and returns it."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{name}: cannot run {command[0]}: {error.strerror}")
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0:
        raise BenchError(f"{name} exited with {done.returncode}; see {name}.log")
    return log


def compile_top(root, folder, top, name):
    sources = [os.path.join(root, path) for path in [f"tb/{top}.sv"] + SOURCES]
    run(["iverilog", "-g2012", "-I", folder, "-s", top, "-o", f"{name}.vvp"] + sources, folder,
        f"{name}_compile")


def main():
    try:
        folder, root = os.environ["SIGNOFF_DIR"], os.getcwd()
        shutil.copyfile(os.path.join(root, PARAMETERS), os.path.join(folder, "ducdrop_params.svh"))

        # threshold offsets that centre each true code, then the bench itself
        offsets = os.path.join(folder, "code_offsets.svh")
        if os.path.exists(offsets):
            os.remove(offsets)
        compile_top(root, folder, "offset_calibration", "calibration")
        run(["vvp", "-n", "calibration.vvp"], folder, "calibration")
        if not os.path.exists(offsets):
            raise BenchError("the calibration wrote no code_offsets.svh; see calibration.log")

        compile_top(root, folder, "search_tb", "search_tb")
        output = run(["vvp", "-n", "search_tb.vvp"], folder, "search_tb")
        cases, figures = parse(output)
    except (BenchError, KeyError, OSError) as error:
        print(f"search_rtl: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if CASE_LINE.match(line) or line.startswith("unknown output"):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
