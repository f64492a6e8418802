# ============================================================================
# model_mc.py  search of the model over comparator offset draws
# ============================================================================

import argparse
import datetime
import os
import random
import re
import shutil
import statistics
import subprocess
import sys

# Offset sigmas, input referred, in V. The flag StrongARMs: 3 sigma about the mean of
# 10 mismatch samples at typical, -5.45 to 8.20 mV (low) and -5.67 to 5.86 mV (high),
# from the sign-off run of the flag_offset rows. The threshold comparator: the sample
# standard deviation of offset_mv over 10 fixed-seed mismatch samples of
# `signoff sim signoff/thr_comp.toml thr_comp --corner typical --samples 10`.
# The OTA: 3 sigma about the mean of 10 samples of the ota_offset_0v9 row,
# -12.34 to 10.26 mV at VDDINT (results/signoff_model_logic.md), referred to its input
# by the 0.9 V level's ratio to VREF. raise_comp is not simulated yet; it is drawn
# with the sigma of thr_comp, whose input pair it copies.
SIGMA_LOW_V = (8.20 + 5.45) / 6 * 1e-3
SIGMA_HIGH_V = (5.86 + 5.67) / 6 * 1e-3
SIGMA_THR_V = 11.97e-3
SIGMA_OTA_V = (12.34 + 10.26) / 6 * 1e-3 * 0.6 / 0.9
SIGMA_RAISE_V = SIGMA_THR_V

UNDERSHOOT_LIMIT_MV = 30.0
BATCH = 50
PARAMETER = re.compile(r"^localparam real (\w+)\s*=\s*(\S+);", re.M)
RESULT = re.compile(r"^draw (\d+) code ([01]{4}) raise ([01]{4}) done ([01])"
                    r"(?: landing_v (\S+) undershoot_mv (\S+) peak_v (\S+)| (no_hop))$", re.M)


class RunError(Exception):
    pass


def draws(count, seed):
    generator = random.Random(seed)
    return [(generator.gauss(0.0, SIGMA_THR_V), generator.gauss(0.0, SIGMA_LOW_V),
             generator.gauss(0.0, SIGMA_HIGH_V), generator.gauss(0.0, SIGMA_OTA_V),
             generator.gauss(0.0, SIGMA_RAISE_V)) for _ in range(count)]


def top(name, indices, offsets):
    lines = ["`timescale 1ns/1ps", "", f"module {name};", ""]
    for index in indices:
        thr, low, high, ota, raise_ = offsets[index]
        lines.append(f"  search_mc_unit #(.DRAW({index}), .OFFSET_THR_V({thr:.6e}), .OFFSET_LOW_V({low:.6e}), "
                     f".OFFSET_HIGH_V({high:.6e}), .OFFSET_OTA_V({ota:.6e}), .OFFSET_RAISE_V({raise_:.6e})) "
                     f"unit_{index} ();")
    lines += ["", "  initial #30001 $finish;", "", "endmodule", ""]
    return "\n".join(lines)


def parse(text, expected):
    """Results by draw; every expected draw exactly once."""
    results = {}
    for match in RESULT.finditer(text):
        index = int(match.group(1))
        if index in results:
            raise RunError(f"draw {index} reported twice")
        no_hop = match.group(8) is not None
        peak = match.group(7)
        results[index] = {"code": int(match.group(2), 2), "raise": int(match.group(3), 2),
                          "done": int(match.group(4)),
                          "landing_v": None if no_hop else float(match.group(5)),
                          "undershoot_mv": None if no_hop else float(match.group(6)),
                          "peak_v": None if no_hop or peak == "none" else float(peak)}
    missing = sorted(set(expected) - set(results))
    if missing:
        raise RunError(f"{len(missing)} draws gave no result, the first {missing[0]}")
    extra = sorted(set(results) - set(expected))
    if extra:
        raise RunError(f"unexpected draws {extra[:5]}")
    return results


def start(root, build, batch, indices, offsets):
    name = f"search_mc_top_{batch}"
    with open(os.path.join(build, f"{name}.sv"), "w") as handle:
        handle.write(top(name, indices, offsets))
    compiled = subprocess.run(["iverilog", "-g2012", "-I", build, "-s", name, "-o", f"{name}.vvp",
                               f"{root}/model/ducdrop_model.sv", f"{root}/rtl/search.sv",
                               f"{root}/model/search_mc_unit.sv", f"{name}.sv"],
                              cwd=build, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RunError(f"compile failed: {compiled.stderr.strip()[:400]}")
    return subprocess.Popen(["vvp", "-n", f"{name}.vvp"], cwd=build, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


def finish(process):
    out, err = process.communicate()
    if process.returncode != 0 or "$finish called" not in out:
        raise RunError(f"a vvp run failed: {err.strip()[:400]}")
    return out


def run(root, build, params, offsets, jobs, size=BATCH):
    """Batches of draws, each one vvp run, at most jobs of them at a time."""
    os.makedirs(build, exist_ok=True)
    shutil.copyfile(params, os.path.join(build, "ducdrop_params.svh"))
    batches = [list(range(first, min(first + size, len(offsets)))) for first in range(0, len(offsets), size)]
    text, running = "", []
    try:
        for batch, indices in enumerate(batches):
            if len(running) == jobs:
                text += finish(running.pop(0))
            running.append(start(root, build, batch, indices, offsets))
        while running:
            text += finish(running.pop(0))
    finally:
        for process in running:
            process.kill()
            process.communicate()
    return parse(text, range(len(offsets)))


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def summary(results, offsets):
    count = len(results)
    undershoots = [r["undershoot_mv"] for r in results.values() if r["undershoot_mv"] is not None]
    landings = [r["landing_v"] for r in results.values() if r["landing_v"] is not None]
    if not undershoots:
        raise RunError("no draw gave a verification hop")
    codes = {}
    for result in results.values():
        codes[result["code"]] = codes.get(result["code"], 0) + 1
    raise_codes = {}
    for result in results.values():
        raise_codes[result["raise"]] = raise_codes.get(result["raise"], 0) + 1
    peaks = [r["peak_v"] for r in results.values() if r.get("peak_v") is not None]
    undone = sorted(index for index, result in results.items() if not result["done"])
    no_hop = sorted(index for index, result in results.items() if result["undershoot_mv"] is None)
    over = sorted(index for index, result in results.items()
                  if result["undershoot_mv"] is not None and result["undershoot_mv"] > UNDERSHOOT_LIMIT_MV)
    if not peaks:
        raise RunError("no draw gave a raise verification")
    return {"count": count, "codes": codes, "raise_codes": raise_codes, "undone": undone, "no_hop": no_hop,
            "over": over, "done": count - len(undone),
            "peak": (min(peaks), statistics.median(peaks), max(peaks)),
            "over_done": sorted(index for index in over if results[index]["done"]),
            "undershoot": (min(undershoots), statistics.median(undershoots), max(undershoots)),
            "undershoot_mean": statistics.mean(undershoots), "undershoot_sigma": statistics.pstdev(undershoots),
            "landing": (min(landings), statistics.median(landings), max(landings))}


def low_flag_level(parameters, offset):
    """VDDINT at which the low flag trips, at trim 10000."""
    return (parameters["VREF_V"] + parameters["FLAG_LOW_OFFSET_V"] + offset) / parameters["TAP_LOW_RATIO"]


def read_parameters(path):
    with open(path) as handle:
        text = handle.read()
    found = {name: float(value) for name, value in PARAMETER.findall(text)}
    missing = [name for name in ("VREF_V", "FLAG_LOW_OFFSET_V", "TAP_LOW_RATIO") if name not in found]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    return found


def report(results, offsets, figures, command, seed, params, parameters):
    lines = ["# Search of the real-number model over offset draws", "",
             f"Command: `{command}`, run on {datetime.date.today().isoformat()}.", "",
             f"The model (model/ducdrop_model.sv with the search RTL rtl/search.sv) ran with the parameters of "
             f"{params}, {figures['count']} times, each with its own draw of the five offsets below (Python "
             f"random, seed {seed}). Each run follows the system bench: a hop at the fused code 1000, FuseRaise "
             f"1000, Arm high, SearchStart at 6.2 us with SelectHigh low, 0.1 mA, trim 10000, until 30 us. The "
             f"search ends with the select given back to SelectHigh, so its last hop is a down-hop at the code "
             f"found. The undershoot is the settled VDDINT of the last 200 ns less the lowest VDDINT after that "
             f"hop, the landing is the lowest VDDINT within 20 ns of it, and the up-hop peak is the highest VDDINT "
             f"of the raise verification.", "",
             "## 1. Offset draws", "",
             "Each offset is a zero-mean normal draw, referred to its comparator's input.", "",
             "| Comparator | Sigma | Source |",
             "|---|---|---|",
             f"| thr_comp | {SIGMA_THR_V * 1e3:.2f} mV | standard deviation of offset_mv over 10 fixed-seed mismatch "
             f"samples of the thr_comp bench at typical (signoff sim signoff/thr_comp.toml thr_comp --samples 10), "
             f"values -7.90 to 27.87 mV about a nominal 10.68 mV |",
             f"| flag_low StrongARM | {SIGMA_LOW_V * 1e3:.3f} mV | a sixth of the 3 sigma range -5.45 to 8.20 mV "
             f"of 10 samples in the pending list |",
             f"| flag_high StrongARM | {SIGMA_HIGH_V * 1e3:.3f} mV | a sixth of the 3 sigma range -5.67 to 5.86 mV "
             f"of 10 samples in the pending list |",
             f"| ldo_ota | {SIGMA_OTA_V * 1e3:.3f} mV | a sixth of the 3 sigma range -12.34 to 10.26 mV at VDDINT "
             f"of the ota_offset_0v9 row over 10 samples (results/signoff_model_logic.md), times 0.6 / 0.9 |",
             f"| raise_comp | {SIGMA_RAISE_V * 1e3:.2f} mV | that of thr_comp, because raise_comp is not yet "
             f"simulated |", "",
             "The nominal offset of the threshold comparator is inside the model's thresholds, which the model "
             "bench measures with the comparator in place, and the nominal offsets of both StrongARMs are "
             "parameters of their own, so each draw is the mismatch part alone. The OTA's offset moves both "
             "levels by their ratio to VREF and leaves the flags where they are.", "",
             "## 2. Codes found", "",
             "The codes the search ended on are counted below.", "",
             "| DropCode | Runs |", "|---|---|"]
    for code in sorted(figures["codes"]):
        lines.append(f"| {code:04b} | {figures['codes'][code]} |")
    lines += ["", "The raise codes are counted below.", "", "| RaiseCode | Runs |", "|---|---|"]
    for code in sorted(figures["raise_codes"]):
        lines.append(f"| {code:04b} | {figures['raise_codes'][code]} |")
    low, middle, high = figures["undershoot"]
    first, centre, last = figures["landing"]
    lines += ["", "## 3. Undershoot and landing", "",
              "The figures over every run with a verification hop are listed below.", "",
              "| Figure | Lowest | Median | Highest | Mean | Sigma |", "|---|---|---|---|---|---|",
              f"| undershoot after the search | {low:.2f} mV | {middle:.2f} mV | {high:.2f} mV | "
              f"{figures['undershoot_mean']:.2f} mV | {figures['undershoot_sigma']:.2f} mV |",
              f"| landing of the last down-hop | {first:.4f} V | {centre:.4f} V | {last:.4f} V | | |",
              f"| up-hop peak of the raise verification | {figures['peak'][0]:.4f} V | {figures['peak'][1]:.4f} V | "
              f"{figures['peak'][2]:.4f} V | | |", "",
              "## 4. Failures", "",
              f"{len(figures['undone'])} of {figures['count']} runs ended without Done, "
              f"{len(figures['no_hop'])} fired no last down-hop, and {len(figures['over'])} had an undershoot "
              f"above {UNDERSHOOT_LIMIT_MV:.0f} mV, {len(figures['over_done'])} of them with Done."]
    listed = sorted(set(figures["undone"]) | set(figures["over"]) | set(figures["no_hop"]))
    if listed:
        lines += ["", "Every such run is listed below with its offsets.", "",
                  "| Draw | thr_comp | flag_low | flag_high | ldo_ota | raise_comp | DropCode | RaiseCode | Done "
                  "| Landing | Landing less low-flag level | Undershoot | Peak |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for index in listed:
            thr, flag_low, flag_high, ota, raise_ = offsets[index]
            result = results[index]
            if result["landing_v"] is None:
                landing, margin = "none", "none"
            else:
                landing = f"{result['landing_v']:.4f} V"
                margin = f"{(result['landing_v'] - low_flag_level(parameters, flag_low)) * 1e3:.2f} mV"
            undershoot = "none" if result["undershoot_mv"] is None else f"{result['undershoot_mv']:.2f} mV"
            peak = "none" if result["peak_v"] is None else f"{result['peak_v']:.4f} V"
            lines.append(f"| {index} | {thr * 1e3:.2f} mV | {flag_low * 1e3:.2f} mV | {flag_high * 1e3:.2f} mV | "
                         f"{ota * 1e3:.2f} mV | {raise_ * 1e3:.2f} mV | {result['code']:04b} | "
                         f"{result['raise']:04b} | {result['done']} | {landing} | {margin} | {undershoot} | {peak} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="search of the model over offset draws")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--params", default="model/params_typical.svh")
    parser.add_argument("--build", default="build/model_mc")
    parser.add_argument("--out", default="results/model_search_mc.md")
    arguments = parser.parse_args(argv[1:])
    root = os.getcwd()
    try:
        if arguments.draws < 1 or arguments.jobs < 1:
            raise RunError("draws and jobs must be positive")
        parameters = read_parameters(arguments.params)
        offsets = draws(arguments.draws, arguments.seed)
        results = run(root, os.path.abspath(arguments.build), arguments.params, offsets, arguments.jobs)
        figures = summary(results, offsets)
        command = "make model-mc" if os.environ.get("MAKELEVEL") else "python3 " + " ".join(argv)
        text = report(results, offsets, figures, command, arguments.seed, arguments.params, parameters)
    except (RunError, OSError, ValueError) as error:
        print(f"model_mc: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(text)
    with_done = [r["undershoot_mv"] for r in results.values() if r["done"] and r["undershoot_mv"] is not None]
    print(f"done_count = {figures['done']}")
    print(f"undershoot_max_mv = {figures['undershoot'][2]:.3f}")
    if with_done:
        print(f"undershoot_done_max_mv = {max(with_done):.3f}")
    print(f"uphop_peak_max_v = {figures['peak'][2]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
