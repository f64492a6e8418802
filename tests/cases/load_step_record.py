# ============================================================================
# load_step_record.py  synthetic load-step waveforms with known figures
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from system_record import logic, piecewise  # noqa: E402

VDD = 1.2


def record(light=0.900, heavy=0.899, droop=0.390, droop_at=80e-9, load_settle=2.5e-6, overshoot=0.320,
           release_settle=2.0e-6, end=22e-6):
    """SelectHigh falls at 3 us. The load steps at 10 us and falls back at 16 us. After each edge VDDINT
    moves by the given depth, then ramps back and enters 1.5 % of its new level at the given time."""
    up, down = 10e-6, 16e-6
    vddint = [(0, 1.2), (3e-6, 1.2), (3.01e-6, light), (up, light), (up + droop_at, light - droop),
              (up + load_settle, heavy * 0.985), (up + load_settle + 100e-9, heavy), (down, heavy),
              (down + droop_at, heavy + overshoot), (down + release_settle, light * 1.015),
              (down + release_settle + 100e-9, light), (end, light)]
    select = logic([3e-6], start_high=True)
    steps = 20000
    time = [end * index / steps for index in range(steps + 1)]
    return {"time": time,
            "v(vddint)": [piecewise(vddint, t) for t in time],
            "v(selecthigh)": [piecewise(select, t) for t in time],
            "v(vdd)": [VDD for _ in time]}
