# ============================================================================
# pulses_record.py  synthetic select-pulse and up-hop waveforms
# ============================================================================

from system_record import VDD, logic, piecewise

PULSES = [(26.35e-6, 1e-9), (26.7e-6, 2e-9), (27.4e-6, 20e-9), (28.1e-6, 90e-9), (28.8e-6, 100e-9),
          (29.5e-6, 400e-9), (30.6e-6, 150e-9), (31.45e-6, 250e-9), (32.4e-6, 600e-9)]
LOW_GLITCHES = [(34.7e-6, 1e-9), (35.4e-6, 2e-9)]
FIRST_FALL, LAST_RISE, END, UPHOP_END = 26.0e-6, 33.7e-6, 36.2e-6, 50.5e-6
ARMED_AFTER = 127e-9
SLEW = 3e6
LANDING, DROP = 0.897, 3e-9


def text(signals, step=2e-9, end=END):
    times = sorted({round(k * step, 12) for k in range(int(end / step) + 1)}
                   | {round(t, 12) for points in signals.values() for t, _ in points if t <= end})
    names = list(signals)
    lines = [" time " + " ".join(names)]
    lines += [f" {t:.9e} " + " ".join(f"{piecewise(signals[n], t):.9e}" for n in names) for t in times]
    return "\n".join(lines) + "\n"


def pulse_signals(done_at=None, start_at=None, fire_short=False, skip=None, twice=None, excursion=None,
                  before=None, overshoot=False, pulse_list=PULSES, low_glitches=LOW_GLITCHES, glitch_dip=None,
                  glitch_raise=None, last_rise=True, code=6):
    """The select pulses and glitches at 0.1 mA in a run that holds the fused codes, so that SearchStart
    and Done stay low unless start_at or done_at give an edge: VDDINT's corner points and the edge times
    of SelectHigh, SearchStart, Done, the dropper's gate, the raiser's drive and the armed time. skip and
    twice name a pulse index (0 is the first fall) that fires not at all or twice; excursion is (index,
    peak) for VDDINT leaving the band 30 ns after the serve; before is (index, value) for VDDINT at the rise
    of that pulse. glitch_dip is (index, value) for VDDINT 10 ns after the start of a low glitch at 1.2 V,
    and glitch_raise an index of those glitches after which the raiser fires. Without last_rise the run
    ends at 0.9 V, with no up-hop and no low glitches; code is the dropper code on the pins."""
    if not last_rise and low_glitches:
        raise ValueError("low glitches need the last rise")
    select = [FIRST_FALL]
    for rise, width in pulse_list:
        select += [rise, rise + width]
    if last_rise:
        select.append(LAST_RISE)
    for fall, width in low_glitches:
        select += [fall, fall + width]

    vddint, armed, fires = [(0.0, 1.2)], [], []
    events = [(None, FIRST_FALL)] + [(rise, rise + width) for rise, width in pulse_list]
    for index, (rise, fall) in enumerate(events):
        if rise is not None:
            start = before[1] if before and before[0] == index else 0.9
            vddint += [(rise - 50e-9, start), (rise, start)]
            armed += [rise + ARMED_AFTER]
        served = fall if rise is None else max(fall, rise + ARMED_AFTER)
        short = rise is not None and fall - rise < 5e-9
        if short and not fire_short:
            vddint += [(served, vddint[-1][1]), (served + 50e-9, 0.9)]
        else:
            top = 1.2 if rise is None else min(1.2, vddint[-1][1] + SLEW * (served - rise))
            vddint += [(served + 0.5e-9, top), (served + 0.5e-9 + DROP, LANDING)]
            if skip != index:
                fires += [served + 0.5e-9]
                if twice == index:
                    fires += [served + 20e-9]
            if excursion and excursion[0] == index:
                vddint += [(served + 30e-9, excursion[1]), (served + 60e-9, 0.905)]
            vddint += [(served + 100e-9, 0.9)]
        armed += [served + 20e-9]

    vddint += [(LAST_RISE, 0.9)]
    if not last_rise:
        vddint += [(END, 0.9)]
    elif overshoot:
        vddint += [(LAST_RISE + 300e-9, 1.24), (LAST_RISE + 600e-9, 1.2)]
    else:
        vddint += [(LAST_RISE + 250e-9, 1.2)]
    raises = []
    for index, (fall, _) in enumerate(low_glitches):
        if glitch_dip and glitch_dip[0] == index:
            vddint += [(fall, 1.2), (fall + 10e-9, glitch_dip[1]), (fall + 100e-9, 1.2)]
        if glitch_raise == index:
            raises += [fall + 5e-9]

    return {"vddint": vddint, "select": select, "searchstart": [start_at] if start_at else [],
            "done": [done_at] if done_at else [], "dgate": [edge for fire in fires for edge in (fire, fire + 2e-9)],
            "rdrive": [edge for fire in raises for edge in (fire, fire + 2e-9)], "armed": sorted(armed),
            "code": code}


def signals_of(edges, gate=((0.0, 1.03),)):
    """Waveforms of pulse_signals' corner points and edges, with the pass gate's corner points."""
    return {
        "v(vddint)": edges["vddint"],
        "v(selecthigh)": logic(edges["select"], start_high=True),
        "v(searchstart)": logic(edges["searchstart"]),
        "v(done)": logic(edges["done"]),
        **{f"v(dropcode{bit})": [(0.0, VDD if edges["code"] >> bit & 1 else 0.0)] for bit in (3, 2, 1, 0)},
        "v(xdut.xcore.dgate)": logic(edges["dgate"]),
        "v(xdut.xcore.rdrive)": logic(edges["rdrive"]),
        "v(xdut.xcore.xhop.armed)": logic(edges["armed"], start_high=True),
        "v(xdut.xcore.xldo.gate)": list(gate),
        "v(vdd)": [(0.0, VDD)],
    }


def pulses(**options):
    """The select pulses and glitches alone, up to 36.2 us."""
    return text(signals_of(pulse_signals(**options)))


def uphop(fall=45.5e-6, rise=49.5e-6, landing=0.898, excursion=None, reach=True, extra_edges=(), **options):
    """Up-hop bench record: the select pulses and glitches (pulse_signals takes options), then a
    down-hop at 2 mA and an up-hop over 50 ns to 1.2 V. extra_edges toggles SelectHigh at those times
    as well."""
    edges = pulse_signals(**options)
    vddint = edges["vddint"] + [(fall, 1.2), (fall + 3e-9, landing)]
    if excursion:
        vddint += [(fall + 20e-9, excursion), (fall + 40e-9, 0.9)]
    vddint += [(fall + 100e-9, 0.9), (rise, 0.9), (rise + 50e-9, 1.2 if reach else 1.18),
               (UPHOP_END, 1.2 if reach else 1.18)]
    edges["vddint"] = vddint
    edges["select"] = sorted(edges["select"] + [fall, rise] + list(extra_edges))
    gate = [(0.0, 1.03), (rise, 1.03), (rise + 5e-9, 0.95), (rise + 60e-9, 1.03)]
    return text(signals_of(edges, gate), end=UPHOP_END)
