# ============================================================================
# curves.py  datasheet curves from a sign-off run
# ============================================================================

import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from measure import MeasureError, crossings, read_table  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
SIZE = (6.0, 3.6)
DPI = 100


def pyplot():
    """matplotlib, installed into the running Python where it is missing."""
    try:
        import matplotlib
    except ImportError:
        subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "--disable-pip-version-check",
                        "matplotlib"], check=True)
        import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def single(axis, xlabel, ylabel):
    """Labels, legend and grid of a one-axis curve."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def table(run, bench, corner, name, columns):
    return read_table(os.path.join(run, "spec", bench, corner, name), columns)


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def verification_hop(data):
    """Time of the last level fall between SearchStart and the next SelectHigh rise."""
    time = data["time"]
    half = data["v(vdd)"][-1] / 2
    starts = crossings(time, data["v(searchstart)"], half, +1)
    if len(starts) != 1:
        raise MeasureError(f"expected one SearchStart edge, found {len(starts)}")
    rises = [t for t in crossings(time, data["v(selecthigh)"], half, +1) if t > starts[0]]
    if not rises:
        raise MeasureError("no SelectHigh rise after the search")
    falls = [t for t in crossings(time, data["v(xdut.xcore.level)"], half, -1) if starts[0] < t < rises[0]]
    if not falls:
        raise MeasureError("the search fired no hop")
    return falls[-1]


def downhop(plt, run, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(run, "system", corner, "system.dat",
                     ["v(vddint)", "v(selecthigh)", "v(searchstart)", "v(xdut.xcore.level)", "v(vdd)"])
        hop = verification_hop(data)
        points = [(t - hop, v) for t, v in zip(data["time"], data["v(vddint)"]) if -5e-9 <= t - hop <= 40e-9]
        axis.plot([t * 1e9 for t, _ in points], [v for _, v in points], label=corner)
    axis.axhspan(0.885, 0.915, color="0.9", label="0.885 to 0.915 V")
    single(axis, "time after the level falls (ns)", "VDDINT (V)")
    save(figure, output)


def search(plt, run, output):
    columns = ["v(vddint)", "v(searchstart)", "v(done)", "v(dropcode3)", "v(dropcode2)", "v(dropcode1)",
               "v(dropcode0)", "v(vdd)"]
    data = table(run, "system", "typical", "system.dat", columns)
    time = [t * 1e6 for t in data["time"]]
    half = data["v(vdd)"][-1] / 2
    code = [sum(int(data[f"v(dropcode{bit})"][index] > half) << bit for bit in range(4))
            for index in range(len(time))]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    upper.plot(time, data["v(vddint)"])
    upper.set_ylabel("VDDINT (V)")
    upper.grid(alpha=0.3)
    lower.step(time, code, where="post", label="DropCode")
    lower.plot(time, [15 * int(v > half) for v in data["v(searchstart)"]], label="SearchStart", alpha=0.7)
    lower.plot(time, [15 * int(v > half) for v in data["v(done)"]], label="Done", alpha=0.7)
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=8, loc="center right")
    lower.grid(alpha=0.3)
    save(figure, output)


def loop(plt, run, output):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    for level in ["high", "low"]:
        for load in ["0p1ma", "2ma"]:
            data = table(run, "loop", "typical", f"loop_{level}_{load}.dat", ["gain_db", "gain_deg"])
            label = f"{'1.2' if level == 'high' else '0.9'} V, {load.replace('p', '.').replace('ma', ' mA')}"
            gain.semilogx(data["time"], data["gain_db"], label=label)
            phase.semilogx(data["time"], data["gain_deg"], label=label)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-40, 110)
    gain.grid(alpha=0.3, which="both")
    gain.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    save(figure, output)


def startup(plt, run, output):
    figure, axis = plt.subplots(figsize=SIZE)
    data = table(run, "startup", "typical", "startup.dat", ["v(vddint)", "v(vin)", "v(vdd)"])
    time = [t * 1e6 for t in data["time"]]
    for name, label in [("v(vin)", "VIN"), ("v(vdd)", "VDD"), ("v(vddint)", "VDDINT")]:
        axis.plot(time, data[name], label=label)
    single(axis, "time (us)", "voltage (V)")
    save(figure, output)


def load_step(plt, run, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(run, "load_step", corner, "load_step.dat", ["v(vddint)"])
        points = [(t, v) for t, v in zip(data["time"], data["v(vddint)"]) if t >= 8e-6]
        axis.plot([t * 1e6 for t, _ in points], [v for _, v in points], label=corner)
    single(axis, "time (us), 0.1 to 2 mA at 10 us, back at 16 us", "VDDINT (V)")
    save(figure, output)


CURVES = {"downhop": downhop, "search": search, "loop": loop, "startup": startup, "load_step": load_step}


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("--run", default="build/signoff/ducdrop", help="output folder of signoff run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("curves", nargs="*", default=list(CURVES), help="curves to draw")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.curves if name not in CURVES]
    if unknown:
        print(f"curves: no curve named {', '.join(unknown)}", file=sys.stderr)
        return 2
    plt = pyplot()
    try:
        for name in arguments.curves:
            CURVES[name](plt, arguments.run, os.path.join(arguments.out, f"curve_{name}.png"))
    except MeasureError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
