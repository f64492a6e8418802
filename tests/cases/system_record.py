# ============================================================================
# system_record.py  synthetic system-bench waveforms with known figures
# ============================================================================

VDD = 1.2
STEP = 1e-9


def piecewise(points, time):
    """Value of a piecewise-linear waveform given as (time, value) corners."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def logic(edges, start_high=False):
    """A 0-to-VDD signal toggling at the given times with 100 ps edges."""
    points, level = [(0.0, VDD if start_high else 0.0)], start_high
    for edge in edges:
        points += [(edge, VDD if level else 0.0), (edge + 1e-10, 0.0 if level else VDD)]
        level = not level
    return points


def hop(fall, landing, settled, depth_ns=4e-9, surge=None, late_dip=None):
    """VDDINT corners of one down-hop from 1.2 V: a ramp to its lowest point, then recovery to settled.
    A surge rises from the landing to its peak at +200 ns and returns at +1 us; a late dip falls at +500 ns."""
    corners = [(fall, 1.2), (fall + depth_ns, landing), (fall + depth_ns + 50e-9, settled)]
    if surge:
        corners += [(fall + 200e-9, surge), (fall + 1000e-9, settled)]
    if late_dip:
        corners += [(fall + 500e-9, late_dip), (fall + 600e-9, settled)]
    return corners


def uphop(rise, peak, held, peak_ns=5e-9, settle_ns=30e-9):
    """VDDINT corners of one up-hop from 0.9 V: up to its peak, then to the level it holds."""
    return [(rise, 0.9), (rise + peak_ns, peak), (rise + peak_ns + settle_ns, held)]


FIRST_FALL, START = 2e-6, 3.2e-6
DROP_RISES = [5.5e-6 + 2e-6 * index for index in range(5)]
DROP_FALLS = [6.5e-6 + 2e-6 * index for index in range(5)]
RAISE_RISES = [15.5e-6 + 2e-6 * index for index in range(5)]
RAISE_FALLS = [16.5e-6 + 2e-6 * index for index in range(4)]
RELEASE = 25.5e-6
BENCH_RISES = [29.5e-6, 34.5e-6]
BENCH_FALLS = [30.5e-6]
END = 36e-6
FILTER = 3.5e-9


def record(first_landing=0.860, trial_landings=(0.880, 0.895, 0.886, 0.893), verify_landing=0.893,
           done_at=24.5e-6, code=(0, 1, 0, 1), raise_code=(1, 0, 1, 1), tap_offsets=(0.0, 0.0),
           strobe_tap_errors=((0.0, 0.0),), final=1.2, surge=None, late_dip=None, last_strobe=True,
           uphops=((1.205, 1.2), (1.205, 1.2), (1.205, 1.2))):
    """Text of a wrdata file: reset-code hop at 2 us, SearchStart at 3.2 us, the dropper phase's five hops
    (the last is its verification), the raise phase's five rises (the last is its verification and the
    up-hop at 0.1 mA), the release to SelectHigh, and up-hops at 29.5 and 34.5 us. Each of the three
    up-hops is given as (peak, held)."""
    start = START
    raise_peak, raise_held = uphops[0]
    vddint = [(0.0, 1.2)] + hop(FIRST_FALL, first_landing, 0.9)
    for index, (rise, fall) in enumerate(zip(DROP_RISES, DROP_FALLS)):
        last = index == len(DROP_FALLS) - 1
        landing = verify_landing if last else trial_landings[index]
        vddint += uphop(rise, 1.205, 1.2)
        vddint += hop(fall, landing, 0.9, surge=surge if last else None, late_dip=late_dip if last else None)
    for index, rise in enumerate(RAISE_RISES):
        last = index == len(RAISE_RISES) - 1
        vddint += uphop(rise, raise_peak if last else 1.205, raise_held if last else 1.2)
        if not last:
            vddint += hop(RAISE_FALLS[index], 0.895, 0.9)
    vddint += [(RELEASE, raise_held)] + hop(RELEASE, 0.895, 0.9)[1:]
    for index, (rise, (peak, held)) in enumerate(zip(BENCH_RISES, uphops[1:])):
        held = held if index < len(BENCH_RISES) - 1 else final
        vddint += uphop(rise, peak, held)
        if index < len(BENCH_FALLS):
            vddint += [(BENCH_FALLS[index], held)] + hop(BENCH_FALLS[index], 0.895, 0.9)[1:]

    level_edges = sorted([FIRST_FALL, RELEASE] + DROP_RISES + DROP_FALLS + RAISE_RISES + RAISE_FALLS
                         + BENCH_RISES + BENCH_FALLS)
    strobes = [fall + 10e-9 for fall in DROP_FALLS[:None if last_strobe else -1]]
    strobes += [rise + 40e-9 for rise in RAISE_RISES]

    signals = {
        "v(vddint)": vddint,
        "v(selecthigh)": logic([FIRST_FALL] + sorted(BENCH_RISES + BENCH_FALLS), start_high=True),
        "v(searchstart)": logic([start]),
        "v(done)": logic([done_at] if done_at else []),
        "v(xdut.xcore.level)": logic(level_edges, start_high=True),
        "v(xdut.xcore.strobe)": logic([edge for strobe in sorted(strobes) for edge in (strobe, strobe + 2e-9)]),
        "v(xdut.search_select)": logic([edge - FILTER for edge in sorted(DROP_FALLS + DROP_RISES[1:] + RAISE_RISES
                                                                         + RAISE_FALLS)], start_high=True),
        "v(vdd)": [(0.0, VDD)],
    }
    for bit, name in zip(code, ("v(dropcode3)", "v(dropcode2)", "v(dropcode1)", "v(dropcode0)")):
        signals[name] = [(0.0, VDD * bit)]
    for bit, name in zip(raise_code, ("v(raisecode3)", "v(raisecode2)", "v(raisecode1)", "v(raisecode0)")):
        signals[name] = [(0.0, VDD * bit)]

    # taps follow VDDINT by the ratios of the level, with a chosen error at each strobe
    ratios = {True: {"tap_low": 0.6 / 1.19, "tap_high": 0.6 / 1.21},
              False: {"tap_low": 0.6 / 0.890, "tap_high": 0.6 / 0.915}}
    times = sorted({round(k * 10e-9, 12) for k in range(int(END / 10e-9) + 1)}
                   | {round(t, 12) for points in signals.values() for t, _ in points}
                   | {round(s + d, 12) for s in strobes for d in (-STEP, 0.0, STEP)})
    rows = []
    for time in times:
        row = {name: piecewise(points, time) for name, points in signals.items()}
        level = row["v(xdut.xcore.level)"] > VDD / 2
        for tap, offset, column in zip(("tap_low", "tap_high"), tap_offsets,
                                       ("v(xdut.xcore.tap_low)", "v(xdut.xcore.tap_high)")):
            error = offset
            for strobe, errors in zip(sorted(strobes), strobe_tap_errors * len(strobes)):
                if abs(time - strobe) <= 1.01 * STEP:
                    error += errors[0 if tap == "tap_low" else 1]
            row[column] = ratios[level][tap] * row["v(vddint)"] + error
        rows.append((time, row))

    names = list(signals) + ["v(xdut.xcore.tap_low)", "v(xdut.xcore.tap_high)"]
    lines = [" time " + " ".join(names)]
    lines += [f" {time:.9e} " + " ".join(f"{row[name]:.9e}" for name in names) for time, row in rows]
    return "\n".join(lines) + "\n"
