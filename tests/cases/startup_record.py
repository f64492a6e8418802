# ============================================================================
# startup_record.py  synthetic start-up waveforms with known figures
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from system_record import piecewise  # noqa: E402

SPIKE = 500e-9
RUNNING = 50e-9


def record(first_settle=4e-6, second_settle=6e-6, peak=1.21, vsg=0.5, vgd=0.4, final=1.2,
           hold_current=-1e-9, dropout_current=None):
    """VDD and VIN together up at 10 us, off from 30 to 35 us, then VIN first (up at 40 us) and VDD up at 65 us.
    With a dropout current, VDD is also absent from 83 to 91 us. Each hold opens with a VREF spike that
    decays in 2 us to the hold current."""
    end = 100e-6 if dropout_current is not None else 80e-6
    vin = [(0, 0), (5e-6, 0), (10e-6, 1.8), (30e-6, 1.8), (31e-6, 0), (35e-6, 0), (40e-6, 1.8), (end, 1.8)]
    vdd = [(0, 0), (5e-6, 0), (10e-6, 1.2), (30e-6, 1.2), (31e-6, 0), (60e-6, 0), (65e-6, 1.2), (end, 1.2)]
    vddint = [(0, 0), (10e-6, 0.6), (10e-6 + first_settle, 1.182), (10e-6 + first_settle + 1e-6, peak),
              (25e-6, 1.2), (30e-6, 1.2), (31e-6, 0), (65e-6, 0.8), (65e-6 + second_settle, 1.182), (80e-6, final)]
    current = [(0, 0), (10e-6, RUNNING), (30e-6, RUNNING), (31e-6, 0), (40e-6, 0), (40.001e-6, SPIKE),
               (42e-6, hold_current), (61e-6, hold_current), (65e-6, RUNNING)]
    if dropout_current is not None:
        vdd[-1:] = [(82e-6, 1.2), (83e-6, 0), (91e-6, 0), (92e-6, 1.2), (end, 1.2)]
        current += [(82e-6, RUNNING), (83e-6, SPIKE), (85e-6, dropout_current), (91.5e-6, dropout_current),
                    (92e-6, RUNNING)]
    signals = {"v(vddint)": vddint, "v(vin)": vin, "v(vdd)": vdd,
               "v(xdut.xcore.xldo.gate)": [(0, 1.0)], "v(xdut.xcore.xldo.amp)": [(0, 1.0 - vsg)],
               "v(xdut.xcore.xldo.xbuffer.drain)": [(0, 1.0 - vsg - vgd)], "i(vvref)": current}
    times = sorted({k * 0.25e-6 for k in range(int(round(end / 0.25e-6)) + 1)}
                   | {t for points in signals.values() for t, _ in points})
    return {"time": times, **{name: [piecewise(points, t) for t in times] for name, points in signals.items()}}
