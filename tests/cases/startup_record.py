# ============================================================================
# startup_record.py  synthetic start-up waveforms with known figures
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from system_record import piecewise  # noqa: E402


def record(first_settle=4e-6, second_settle=6e-6, peak=1.21, vsg=0.5, vgd=0.4, final=1.2):
    """Two sequences: supplies complete at 10 us and at 65 us, off from 30 to 35 us."""
    supply = lambda top: [(0, 0), (5e-6, 0), (10e-6, top), (30e-6, top), (31e-6, 0),  # noqa: E731
                          (60e-6, 0), (65e-6, top), (80e-6, top)]
    vddint = [(0, 0), (10e-6, 0.6), (10e-6 + first_settle, 1.182), (10e-6 + first_settle + 1e-6, peak),
              (25e-6, 1.2), (30e-6, 1.2), (31e-6, 0), (65e-6, 0.8), (65e-6 + second_settle, 1.182), (80e-6, final)]
    signals = {"v(vddint)": vddint, "v(vin)": supply(1.8), "v(vdd)": supply(1.2),
               "v(xdut.xcore.xldo.gate)": [(0, 1.0)], "v(xdut.xcore.xldo.amp)": [(0, 1.0 - vsg)],
               "v(xdut.xcore.xldo.xbuffer.drain)": [(0, 1.0 - vsg - vgd)]}
    times = sorted({k * 0.25e-6 for k in range(321)} | {t for points in signals.values() for t, _ in points})
    return {"time": times, **{name: [piecewise(points, t) for t in times] for name, points in signals.items()}}
