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


def record(first_landing=0.860, trial_landings=(0.880, 0.895, 0.886, 0.893), verify_landing=0.893,
           done_at=18.5e-6, code=(0, 1, 0, 1), tap_offsets=(0.0, 0.0), strobe_tap_errors=((0.0, 0.0),),
           final=1.2, surge=None, late_dip=None, last_strobe=True):
    """Text of a wrdata file: reset-code hop at 3 us, SearchStart at 6.2 us, search hops, up-hop at 21 us."""
    start, uphop = 6.2e-6, 21e-6
    falls = [9.5e-6 + 2e-6 * index for index in range(len(trial_landings) + 1)]
    vddint = [(0.0, 1.2)] + hop(3e-6, first_landing, 0.9) + [(8.5e-6, 0.9), (8.5e-6 + 100e-9, 1.2)]
    for index, fall in enumerate(falls):
        last = index == len(trial_landings)
        landing = verify_landing if last else trial_landings[index]
        vddint += hop(fall, landing, 0.9, surge=surge if last else None, late_dip=late_dip if last else None)
        if index < len(trial_landings):
            vddint += [(fall + 1e-6, 0.9), (fall + 1e-6 + 100e-9, 1.2)]
    vddint += [(uphop, 0.9), (uphop + 150e-9, final)]

    level_edges = [3e-6, 8.5e-6]
    for index, fall in enumerate(falls):
        level_edges += [fall] if index == len(trial_landings) else [fall, fall + 1e-6]
    level_edges += [uphop]
    strobes = [fall + 10e-9 for fall in falls[:None if last_strobe else -1]]

    signals = {
        "v(vddint)": vddint,
        "v(selecthigh)": logic([3e-6, uphop], start_high=True),
        "v(searchstart)": logic([start]),
        "v(done)": logic([done_at] if done_at else []),
        "v(xdut.xcore.level)": logic(level_edges, start_high=True),
        "v(xdut.xcore.strobe)": logic([edge for strobe in strobes for edge in (strobe, strobe + 2e-9)]),
        "v(vdd)": [(0.0, VDD)],
    }
    for bit, name in zip(code, ("v(dropcode3)", "v(dropcode2)", "v(dropcode1)", "v(dropcode0)")):
        signals[name] = [(0.0, VDD * bit)]

    # taps follow VDDINT by their ratios, with a chosen error at each strobe
    ratios = {"tap_low": 0.6 / 0.890, "tap_high": 0.6 / 0.915}
    times = sorted({round(k * 10e-9, 12) for k in range(int(22.5e-6 / 10e-9) + 1)}
                   | {round(t, 12) for points in signals.values() for t, _ in points}
                   | {round(s + d, 12) for s in strobes for d in (-STEP, 0.0, STEP)})
    rows = []
    for time in times:
        row = {name: piecewise(points, time) for name, points in signals.items()}
        for (tap, ratio), offset, column in zip(ratios.items(), tap_offsets,
                                                 ("v(xdut.xcore.tap_low)", "v(xdut.xcore.tap_high)")):
            error = offset
            for strobe, errors in zip(strobes, strobe_tap_errors * len(strobes)):
                if abs(time - strobe) <= 1.01 * STEP:
                    error += errors[0 if tap == "tap_low" else 1]
            row[column] = ratio * row["v(vddint)"] + error
        rows.append((time, row))

    names = list(signals) + ["v(xdut.xcore.tap_low)", "v(xdut.xcore.tap_high)"]
    lines = [" time " + " ".join(names)]
    lines += [f" {time:.9e} " + " ".join(f"{row[name]:.9e}" for name in names) for time, row in rows]
    return "\n".join(lines) + "\n"
