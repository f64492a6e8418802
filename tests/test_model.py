# ============================================================================
# test_model.py  model bench measurements and the model in Icarus
# ============================================================================

import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
import model_mc  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

CASES = os.path.join(HERE, "cases")


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VIN", "1.8")


def ramp(time, points):
    """Piecewise-linear waveform through (time, value) points, flat outside them."""
    values = []
    for instant in time:
        if instant <= points[0][0]:
            values.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= instant <= t1:
                values.append(v0 + (v1 - v0) * (instant - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return values


def grid(stop, step):
    return [index * step for index in range(int(round(stop / step)) + 1)]


# ----------------------------------------------------------------------------
# Down-hop and other figures
# ----------------------------------------------------------------------------

def test_downhop_known_answer():
    # 1.2 V to 0.9 V in 3 ns from a fall at 1 ns: 0.915 V is passed 2.85 ns after the fall
    time = grid(100e-9, 0.05e-9)
    vddint = ramp(time, [(1e-9, 1.2), (4e-9, 0.9)])
    assert model.downhop_ns(time, vddint, 1e-9, 100e-9) == pytest.approx(2.85, abs=0.01)
    # twice as slow a discharge takes twice as long
    slower = ramp(time, [(1e-9, 1.2), (7e-9, 0.9)])
    assert model.downhop_ns(time, slower, 1e-9, 100e-9) == pytest.approx(5.7, abs=0.01)


def test_downhop_counts_a_return_into_the_band():
    # lands at 0.870 V, back above 0.885 V 20 ns after the fall
    time = grid(100e-9, 0.05e-9)
    vddint = ramp(time, [(0.0, 1.2), (3e-9, 0.87), (10e-9, 0.87), (20e-9, 0.885), (30e-9, 0.9)])
    assert model.downhop_ns(time, vddint, 0.0, 100e-9) == pytest.approx(20.0, abs=0.01)


def test_downhop_fails_outside_the_band():
    time = grid(100e-9, 0.1e-9)
    high = ramp(time, [(0.0, 1.2), (3e-9, 0.92)])
    with pytest.raises(MeasureError):
        model.downhop_ns(time, high, 0.0, 100e-9)
    # an up-hop never settles in the down-hop band
    rising = ramp(time, [(0.0, 0.9), (50e-9, 1.2)])
    with pytest.raises(MeasureError):
        model.downhop_ns(time, rising, 0.0, 100e-9)


def test_hop_figures_landing_and_undershoot():
    time = grid(400e-9, 0.1e-9)
    vddint = ramp(time, [(0.0, 1.2), (3e-9, 0.892), (20e-9, 0.892), (200e-9, 0.9)])
    figures = model.hop_figures(time, vddint, 0.0, 400e-9)
    assert figures["landing_v"] == pytest.approx(0.892, abs=1e-5)
    assert figures["undershoot_mv"] == pytest.approx(8.0, abs=0.01)
    above = ramp(time, [(0.0, 1.2), (3e-9, 0.905), (200e-9, 0.9)])
    assert model.hop_figures(time, above, 0.0, 400e-9)["undershoot_mv"] == pytest.approx(0.0, abs=1e-6)


def test_error_pct_is_relative_to_the_transistors():
    assert model.error_pct(3.0, 3.3) == pytest.approx(100 * 0.3 / 3.3)
    assert model.error_pct(3.3, 3.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        model.error_pct(3.0, 0.0)


def test_select_fall_exactly_one():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    one = {"time": time, "v(selecthigh)": [1.2, 1.2, 0.0, 0.0]}
    assert model.select_fall(one, 0.6) == pytest.approx(1.5e-9)
    for levels in ([1.2, 0.0, 1.2, 0.0], [0.0, 0.0, 1.2, 1.2]):
        with pytest.raises(MeasureError):
            model.select_fall({"time": time, "v(selecthigh)": levels}, 0.6)


def test_uphop_known_answer():
    time = grid(200e-9, 0.1e-9)
    vddint = ramp(time, [(10e-9, 0.9), (67e-9, 1.185), (80e-9, 1.2)])
    assert model.uphop_ns(time, vddint, 10e-9) == pytest.approx(57.0, abs=0.05)
    falling = ramp(time, [(10e-9, 1.2), (40e-9, 0.9)])
    with pytest.raises(MeasureError):
        model.uphop_ns(time, falling, 10e-9)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def test_fit_line_and_degenerate_input():
    assert model.fit_line([0, 1, 2], [1, 3, 5]) == pytest.approx((1.0, 2.0))
    with pytest.raises(MeasureError):
        model.fit_line([1, 1], [2, 3])


def test_comparator_law_recovered_from_ramps():
    fixed, area = 0.3e-9, 2.5e-12
    slopes = [30e6, 60e6, 120e6]
    delays = [model.ramp_delay(fixed, area, slope) for slope in slopes]
    assert model.fit_comparator(slopes, delays) == pytest.approx((fixed, area), rel=1e-6)
    # a doubled area is seen as such
    doubled = [model.ramp_delay(fixed, 2 * area, slope) for slope in slopes]
    assert model.fit_comparator(slopes, doubled)[1] == pytest.approx(2 * area, rel=1e-6)
    # delays that grow with the slope have no such law
    with pytest.raises(MeasureError):
        model.fit_comparator(slopes, list(reversed(delays)))
    with pytest.raises(MeasureError):
        model.fit_comparator([-1.0, 1.0, 2.0], delays)


def test_step_delay_falls_with_overdrive():
    assert model.step_delay(0.3e-9, 2.5e-12, 0.05) == pytest.approx(0.35e-9)
    assert model.step_delay(0.3e-9, 2.5e-12, 0.025) == pytest.approx(0.4e-9)


def pi_response(gain, zero, step=1e-9, count=2000):
    """A PI regulator's output for an error that rises and decays, from its own equation."""
    time = [index * step for index in range(count)]
    error = [0.02 * (1 - math.exp(-t / 50e-9)) * math.exp(-t / 400e-9) for t in time]
    output, area = [], 0.0
    for index, t in enumerate(time):
        if index:
            area += step * (error[index] + error[index - 1]) / 2
        output.append(0.5 + gain * (area + zero * error[index]))
    return time, error, output


def test_fit_loop_recovers_gain_and_zero():
    time, error, output = pi_response(1e6, 440e-9)
    gain, zero = model.fit_loop(time, error, output)
    assert gain == pytest.approx(1e6, rel=1e-3)
    assert zero == pytest.approx(440e-9, rel=1e-3)
    time, error, output = pi_response(2e6, 220e-9)
    assert model.fit_loop(time, error, output) == pytest.approx((2e6, 220e-9), rel=1e-3)


def test_fit_loop_rejects_a_wrong_sign():
    time, error, output = pi_response(1e6, 440e-9)
    with pytest.raises(MeasureError):
        model.fit_loop(time, [-e for e in error], output)
    with pytest.raises(MeasureError):
        model.fit_loop(time[:5], error[:5], output[:5])


def test_level_crossing_once():
    sweep = [0.8, 0.9, 1.0, 1.1]
    assert model.level_crossing(sweep, [0.5, 0.55, 0.61, 0.67], 0.6) == pytest.approx(0.9 + 0.1 * 5 / 6)
    with pytest.raises(MeasureError):
        model.level_crossing(sweep, [0.5, 0.7, 0.5, 0.7], 0.6)
    with pytest.raises(MeasureError):
        model.level_crossing(sweep, [0.1, 0.2, 0.3, 0.4], 0.6)


# ----------------------------------------------------------------------------
# Block parameters from waveforms
# ----------------------------------------------------------------------------

def pass_sweep(vin=1.8):
    # exponential pass current, 1 uA at VSG 0.4 V, e-fold every 50 mV
    gate = [index * 0.005 for index in range(int(vin / 0.005) + 1)]
    return {"time": gate, "i(vpass)": [1e-6 * math.exp((vin - g - 0.4) / 0.05) for g in gate]}


def test_pass_table_and_its_inverse():
    values = model.pass_parameters(pass_sweep(), 1.8)
    assert values["PASS_I_2"] == pytest.approx(1e-6, rel=1e-3)
    assert values["PASS_I_3"] == pytest.approx(math.e * 1e-6, rel=1e-2)
    assert model.pass_vsg(values, 1e-6) == pytest.approx(0.4, abs=1e-4)
    assert model.pass_vsg(values, 1e-5) == pytest.approx(0.4 + 0.05 * math.log(10), abs=1e-3)
    with pytest.raises(MeasureError):
        model.pass_vsg(values, 1.0)
    with pytest.raises(MeasureError):
        model.pass_vsg(values, -1e-6)


def test_pass_table_must_rise():
    sweep = pass_sweep()
    sweep["i(vpass)"] = list(reversed(sweep["i(vpass)"]))
    with pytest.raises(MeasureError):
        model.pass_parameters(sweep, 1.8)


def test_dropper_resistance_from_its_current():
    sweep = [0.78 + 0.001 * index for index in range(491)]
    data = {"time": sweep, "i(vamdrop)": [v / 40.0 for v in sweep]}
    values = model.dropper_parameters(data)
    assert values["DROPPER_RON_0"] == pytest.approx(40.0, rel=1e-6)
    assert values["DROPPER_RON_9"] == pytest.approx(40.0, rel=1e-6)
    data["i(vamdrop)"] = [-current for current in data["i(vamdrop)"]]
    with pytest.raises(MeasureError):
        model.dropper_parameters(data)


def test_raiser_parameters_known_answer():
    sweep = [0.78 + 0.001 * index for index in range(491)]
    # 25 mA at 0.8 V falling 10 mA a volt, into VDDINT; strings at 0.92 V + 13.3 mV a code, gain 0.5
    data = {"time": sweep, "i(vamr)": [-(0.025 - 0.01 * (v - 0.8)) for v in sweep]}
    for code in range(16):
        data[f"v(rout{code})"] = [0.6 + 0.5 * (v - 0.92 - 0.0133 * code) for v in sweep]
    values = model.raiser_parameters(data)
    assert values["RAISER_I_0"] == pytest.approx(0.025, rel=1e-6)
    assert values["RAISER_I_9"] == pytest.approx(0.025 - 0.0045, rel=1e-6)
    assert values["RAISE_THRESHOLD_0_V"] == pytest.approx(0.92, abs=1e-6)
    assert values["RAISE_THRESHOLD_15_V"] == pytest.approx(0.92 + 15 * 0.0133, abs=1e-6)
    assert values["RAISE_STRING_GAIN_8"] == pytest.approx(0.5, rel=1e-6)
    # current drawn out of VDDINT is no raiser
    with pytest.raises(MeasureError):
        model.raiser_parameters({**data, "i(vamr)": [-current for current in data["i(vamr)"]]})
    # thresholds that fall with the code
    swapped = dict(data)
    swapped["v(rout0)"], swapped["v(rout15)"] = data["v(rout15)"], data["v(rout0)"]
    with pytest.raises(MeasureError):
        model.raiser_parameters(swapped)


def test_raise_path_parameters_known_answer():
    time = grid(60e-9, 0.005e-9)
    # string crosses VREF at 50 ns, above 0.5 ns later; armed at 2 ns, below 3 ns after
    data = {"time": time,
            "v(rout)": ramp(time, [(40e-9, 0.55), (60e-9, 0.65)]),
            "v(rarm)": edges(time, [(0, 0), (2e-9, 1)]),
            "v(above)": edges(time, [(0, 1), (5e-9, 0), (50.5e-9, 1)]),
            "v(din)": edges(time, [(0, 0), (20e-9, 1), (40e-9, 0)]),
            "v(dgate)": [1.5 * v for v in edges(time, [(0, 1), (21e-9, 0), (41.2e-9, 1)])]}
    values = model.raise_path_parameters(data)
    assert values["RAISE_COMP_NS"] == pytest.approx(0.5, abs=0.01)
    assert values["RAISE_COMP_BELOW_NS"] == pytest.approx(3.0, abs=0.01)
    assert values["RAISE_DRIVER_ON_NS"] == pytest.approx(1.0, abs=0.01)
    assert values["RAISE_DRIVER_OFF_NS"] == pytest.approx(1.2, abs=0.01)
    # a gate that never turns off
    data["v(dgate)"] = [1.5 * v for v in edges(time, [(0, 1), (21e-9, 0)])]
    with pytest.raises(MeasureError):
        model.raise_path_parameters(data)


def comparator_data(offset, fixed, area, gain, slope, thresholds):
    """Ideal strings and a comparator that obeys the law, at the cases of the comparator deck."""
    names = model.comparator_deck(0.98, gain, slope)[1]
    time = grid(40e-9, 2e-12)
    start = 10e-9
    data = {"time": time}
    for name in names:
        if name == "rise":
            vint = ramp(time, [(start, 0.9), (start + 20e-12, 1.2)])
        elif name.startswith("step"):
            overdrive = model.OVERDRIVES[int(name[4:])]
            vint = ramp(time, [(start, 1.2), (start + 20e-12, thresholds[model.HOP_CODE] - overdrive / gain)])
        else:
            rate = slope * (model.RATE_SCALES[int(name[4:])] if name.startswith("rate") else 1.0)
            vint = ramp(time, [(start, 1.2), (start + 0.4 / rate, 0.8)])
        code = int(name[4:]) if name.startswith("code") else model.HOP_CODE
        out = [0.6 + offset + gain * (v - thresholds[code]) for v in vint]
        direction = +1 if name == "rise" else -1
        cross = model.crossings(time, [o - 0.6 - offset for o in out], 0.0, direction)[0]
        if name == "rise":
            switch = cross + 0.3e-9
        elif name.startswith("step"):
            switch = cross + model.step_delay(fixed, area, model.OVERDRIVES[int(name[4:])])
        else:
            rate = slope * (model.RATE_SCALES[int(name[4:])] if name.startswith("rate") else 1.0)
            switch = cross + model.ramp_delay(fixed, area, gain * rate)
        above = [(1.2 if t >= switch else 0.0) if direction > 0 else (0.0 if t >= switch else 1.2) for t in time]
        data.update({f"v(vi{name})": vint, f"v(t{name})": out, f"v(xc{name}.innf)": [0.6] * len(time),
                     f"v(a{name})": above})
    return data, names


def test_comparator_parameters_known_answer():
    thresholds = [0.92 + 0.008 * code for code in range(16)]
    data, names = comparator_data(0.01, 0.35e-9, 2.5e-12, 0.61, 100e6, thresholds)
    values, checks = model.comparator_parameters(data, names, 0.61, 100e6, 0.01)
    assert values["COMP_FALL_NS"] == pytest.approx(0.35, abs=0.01)
    assert values["COMP_AREA_VNS"] == pytest.approx(2.5e-3, rel=0.03)
    assert values["COMP_RISE_NS"] == pytest.approx(0.3, abs=0.01)
    assert values["THRESHOLD_0_V"] == pytest.approx(0.92, abs=2e-4)
    assert values["THRESHOLD_15_V"] == pytest.approx(1.04, abs=2e-4)
    assert checks["comp_hop_ns"] == pytest.approx(checks["comp_hop_law_ns"], abs=0.01)


def test_comparator_parameters_need_a_falling_output():
    thresholds = [0.92 + 0.008 * code for code in range(16)]
    data, names = comparator_data(0.01, 0.35e-9, 2.5e-12, 0.61, 100e6, thresholds)
    data[f"v(acode{model.HOP_CODE})"] = [1.2] * len(data["time"])
    with pytest.raises(MeasureError):
        model.comparator_parameters(data, names, 0.61, 100e6, 0.01)


def edges(time, points):
    """A logic waveform at 1.2 V from (time, level) changes, 10 ps edges."""
    shape = [(0.0, points[0][1] * 1.2)]
    for instant, level in points[1:]:
        shape += [(instant - 5e-12, shape[-1][1]), (instant + 5e-12, level * 1.2)]
    return ramp(time, shape)


def test_hop_path_parameters_known_answer():
    # the select filter passes each edge 3.5 ns late; the other delays count from the filtered edges
    time = grid(440e-9, 0.01e-9)
    fall = 400e-9
    filtered = fall + 3.5e-9
    data = {"time": time,
            "v(sela)": edges(time, [(0, 0), (20e-9, 1), (fall, 0)]),
            "v(levela)": edges(time, [(0, 0), (23.5e-9, 1), (filtered + 0.2e-9, 0)]),
            "v(xha.t100b)": edges(time, [(0, 1), (148.5e-9, 0)]),
            "v(xha.armed)": edges(time, [(0, 0), (156.5e-9, 1)]),
            "v(drivea)": edges(time, [(0, 0), (filtered + 0.6e-9, 1), (410.1e-9, 0)]),
            "v(gatea)": edges(time, [(0, 0), (filtered + 0.69e-9, 1), (410.19e-9, 0)]),
            "v(above_s)": edges(time, [(0, 1), (410e-9, 0)]),
            "v(xha.latch)": edges(time, [(0, 0), (filtered + 0.55e-9, 1), (410.05e-9, 0)]),
            "v(strobea)": edges(time, [(0, 0), (413.05e-9, 1), (416.25e-9, 0)]),
            "v(preseta)": edges(time, [(0, 0), (filtered + 0.1e-9, 1), (filtered + 3.2e-9, 0)]),
            "v(xha.winb)": edges(time, [(0, 1), (filtered + 0.1e-9, 0)]),
            "v(xha.wd)": edges(time, [(0, 0), (filtered + 1.5e-9, 1)]),
            "v(xhb.latch)": edges(time, [(0, 0), (filtered + 0.55e-9, 1), (filtered + 8.8e-9, 0)])}
    values = model.hop_path_parameters(data)
    assert values["FILTER_NS"] == pytest.approx(3.5, abs=0.01)
    assert values["ARM_NS"] == pytest.approx(125.0, abs=0.01)
    assert values["ARMED_DELAY_NS"] == pytest.approx(8.0, abs=0.01)
    assert values["SET_NS"] == pytest.approx(0.6, abs=0.01)
    assert values["DRIVER_RISE_NS"] == pytest.approx(0.09, abs=0.01)
    assert values["RESET_NS"] == pytest.approx(0.1, abs=0.01)
    assert values["DRIVER_FALL_NS"] == pytest.approx(0.09, abs=0.01)
    assert values["STROBE_START_NS"] == pytest.approx(3.0, abs=0.01)
    assert values["STROBE_END_NS"] == pytest.approx(6.2, abs=0.01)
    assert values["PRESET_NS"] == pytest.approx(3.2, abs=0.01)
    assert values["WINDOW_NS"] == pytest.approx(1.4, abs=0.01)
    assert values["TIMEOUT_NS"] == pytest.approx(8.25, abs=0.01)
    # no timeout in copy b
    data["v(xhb.latch)"] = edges(time, [(0, 0), (fall + 0.55e-9, 1)])
    with pytest.raises(MeasureError):
        model.hop_path_parameters(data)


def regulator_data(values, gain, zero):
    """A regulator that obeys the pass-gate PI law against a VDDINT the test chooses."""
    time = grid(4.4e-6, 1e-9)
    vddint = ramp(time, [(0.3e-6, 0.9), (0.4e-6, 1.2), (1.3e-6, 1.2), (1.35e-6, 1.19), (2.2e-6, 1.2)])
    level = edges(time, [(0, 0), (0.3e-6, 1), (4.3e-6, 0)])
    start = 1.3e-6 - 20e-9
    held = model.pass_vsg(values, 2e-4)
    current, area = [], 0.0
    for index, t in enumerate(time):
        error = 1.2 - vddint[index] if t >= start else 0.0
        if index and t >= start:
            area += (t - time[index - 1]) * (error + (1.2 - vddint[index - 1])) / 2
        vsg = held + gain * (area + zero * error)
        current.append(values["PASS_I_0"] * math.exp((vsg - values["PASS_VSG0"]) / 0.05)
                       - values["DIVIDER_G_S"] * vddint[index])
    compl = ramp(time, [(0.0, 0.50), (2.3e-6, 0.51), (2.3e-6 + 0.5e-6, 0.5 + 0.01 / math.e), (4e-6, 0.5)])
    return {"time": time, "v(vddint)": vddint, "i(vam)": current, "v(level)": level,
            "v(xldo.xlag.short)": ramp(time, [(0.0, 0.0), (4.3e-6, 0.0), (4.301e-6, 1.8), (4.323e-6, 1.8),
                                              (4.324e-6, 0.0)]),
            "v(xldo.xlag.track)": ramp(time, [(0.0, 0.0), (2.3e-6, 0.0), (2.30001e-6, 1.8)]),
            "v(xldo.xlag.comph)": [0.5] * len(time), "v(xldo.xlag.compl)": compl}


def test_regulator_parameters_known_answer():
    values = model.pass_parameters(pass_sweep(), 1.8)
    values["DIVIDER_G_S"] = 4e-6
    result = model.regulator_parameters(regulator_data(values, 8e5, 450e-9), 1.2, values)
    assert result["LOOP_GAIN_PER_NS"] == pytest.approx(8e-4, rel=0.02)
    assert result["LOOP_ZERO_NS"] == pytest.approx(450, rel=0.02)
    assert result["LEVEL_LOW_V"] == pytest.approx(0.9, abs=1e-6)
    assert result["TRACK_DELAY_NS"] == pytest.approx(2000, abs=1)
    assert result["TRACK_NS"] == pytest.approx(500, abs=2)
    assert result["HOP_WINDOW_NS"] == pytest.approx(23.0, abs=0.1)


def test_regulator_parameters_need_the_idle_cc_to_differ():
    values = model.pass_parameters(pass_sweep(), 1.8)
    values["DIVIDER_G_S"] = 4e-6
    data = regulator_data(values, 8e5, 450e-9)
    data["v(xldo.xlag.compl)"] = [0.5] * len(data["time"])
    with pytest.raises(MeasureError):
        model.regulator_parameters(data, 1.2, values)


def test_parameter_file_needs_every_value():
    values = {name: 1.0 for name in model.ORDER}
    text = model.parameter_file(values, "typical")
    assert "Generated by benches/model.py at the typical corner" in text
    assert text.count("localparam real") == len(model.ORDER)
    with pytest.raises(MeasureError):
        model.parameter_file({name: 1.0 for name in model.ORDER[1:]}, "typical")
    values["LOAD_C_F"] = float("nan")
    with pytest.raises(MeasureError):
        model.parameter_file(values, "typical")


def test_printed_figures():
    assert model.printed("own_f = 4.2E-12\nload_f = 2e-10\n", ["own_f", "load_f"]) == {"own_f": 4.2e-12,
                                                                                      "load_f": 2e-10}
    with pytest.raises(MeasureError):
        model.printed("own_f = 4.2E-12\n", ["own_f", "load_f"])
    with pytest.raises(MeasureError):
        model.printed("own_f = nan\nload_f = 1\n", ["own_f", "load_f"])


def test_model_record_must_be_whole():
    with pytest.raises(MeasureError):
        read_table(os.path.join(CASES, "model_hop_garbled.dat"), ["vddint", "selecthigh"])


# ----------------------------------------------------------------------------
# Offset draws
# ----------------------------------------------------------------------------

def test_mc_results_every_draw_once():
    with open(os.path.join(CASES, "model_mc_raise_output.txt")) as handle:
        text = handle.read()
    results = model_mc.parse(text, range(3))
    assert results[0] == {"code": 6, "raise": 10, "done": 1, "landing_v": 0.8962, "undershoot_mv": 3.5,
                          "peak_v": 1.20715}
    assert results[1]["raise"] == 0 and results[1]["peak_v"] is None
    assert results[2]["undershoot_mv"] is None and results[2]["peak_v"] is None
    with pytest.raises(model_mc.RunError):
        model_mc.parse(text, range(4))
    with pytest.raises(model_mc.RunError):
        model_mc.parse(text + text.splitlines()[0] + "\n", range(3))


def test_mc_results_without_raise_fail():
    # a record of the dropper search alone names no raise code
    with open(os.path.join(CASES, "model_mc_output.txt")) as handle:
        text = handle.read()
    with pytest.raises(model_mc.RunError):
        model_mc.parse(text, range(3))


def test_mc_summary_counts_failures():
    results = {0: {"code": 6, "raise": 10, "done": 1, "landing_v": 0.896, "undershoot_mv": 3.0, "peak_v": 1.207},
               1: {"code": 7, "raise": 9, "done": 0, "landing_v": 0.870, "undershoot_mv": 31.0, "peak_v": 1.216},
               2: {"code": 6, "raise": 10, "done": 1, "landing_v": 0.894, "undershoot_mv": 5.0, "peak_v": None}}
    figures = model_mc.summary(results, [(0.0,) * 5] * 3)
    assert figures["codes"] == {6: 2, 7: 1} and figures["raise_codes"] == {10: 2, 9: 1}
    assert figures["undone"] == [1] and figures["over"] == [1] and figures["over_done"] == []
    assert figures["done"] == 2
    assert figures["undershoot"] == (3.0, 5.0, 31.0)
    assert figures["peak"] == (1.207, pytest.approx(1.2115), 1.216)
    # a run with no raise verification at all cannot be summarised
    for result in results.values():
        result["peak_v"] = None
    with pytest.raises(model_mc.RunError):
        model_mc.summary(results, [(0.0,) * 5] * 3)


def test_mc_low_flag_level(tmp_path):
    path = tmp_path / "params.svh"
    path.write_text("localparam real VREF_V            = 0.6;\n"
                    "localparam real FLAG_LOW_OFFSET_V = 0.002;\n"
                    "localparam real TAP_LOW_RATIO     = 0.675;\n")
    parameters = model_mc.read_parameters(str(path))
    assert model_mc.low_flag_level(parameters, 0.0) == pytest.approx(0.602 / 0.675)
    assert model_mc.low_flag_level(parameters, -0.002) == pytest.approx(0.6 / 0.675)
    path.write_text("localparam real VREF_V = 0.6;\n")
    with pytest.raises(model_mc.RunError):
        model_mc.read_parameters(str(path))


def test_mc_draws_repeat_with_the_seed():
    assert model_mc.draws(5, 3) == model_mc.draws(5, 3)
    assert model_mc.draws(5, 3) != model_mc.draws(5, 4)
    assert all(len(offsets) == 5 for offsets in model_mc.draws(5, 3))


def test_mc_draw_spreads():
    # each offset is drawn with its own sigma, in the order of the unit's parameters
    offsets = model_mc.draws(4000, 1)
    sigmas = (model_mc.SIGMA_THR_V, model_mc.SIGMA_LOW_V, model_mc.SIGMA_HIGH_V, model_mc.SIGMA_OTA_V,
              model_mc.SIGMA_RAISE_V)
    for column, sigma in enumerate(sigmas):
        spread = math.sqrt(sum(draw[column] ** 2 for draw in offsets) / len(offsets))
        assert spread == pytest.approx(sigma, rel=0.05)
    assert model_mc.SIGMA_OTA_V == pytest.approx(3.767e-3 * 2 / 3, rel=1e-3)


# ----------------------------------------------------------------------------
# The model itself
# ----------------------------------------------------------------------------

def test_model_compiles_hops_and_searches(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    shutil.copyfile(os.path.join(ROOT, "model", "params_typical.svh"), tmp_path / "ducdrop_params.svh")
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", "model.vvp",
                               os.path.join(ROOT, "model", "ducdrop_model.sv"), os.path.join(ROOT, "rtl", "search.sv"),
                               os.path.join(ROOT, "model", "hop_tb.sv")], cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr

    hop = subprocess.run(["vvp", "-n", "model.vvp", "+out=hop.dat", "+fuse=0111", "+stop_ns=3400"], cwd=tmp_path,
                         capture_output=True, text=True)
    assert "$finish called" in hop.stdout, hop.stdout + hop.stderr
    data = read_table(str(tmp_path / "hop.dat"), ["vddint", "selecthigh"])
    figures = model.hop_figures(data["time"], data["vddint"], 3e-6, 3.4e-6)
    # the fall of the select passes the filter first
    filter_ns = model_mc.read_parameters(str(tmp_path / "ducdrop_params.svh"))["FILTER_NS"]
    assert 2.0 + filter_ns < figures["downhop_ns"] < 6.0 + filter_ns
    assert 0.885 < figures["landing_v"] < 0.915

    search = subprocess.run(["vvp", "-n", "model.vvp", "+out=search.dat", "+fall_ns=-1", "+start_ns=6200",
                             "+stop_ns=30000"], cwd=tmp_path, capture_output=True, text=True)
    assert "done = 1" in search.stdout, search.stdout + search.stderr
    # the transistor searches of the system and up-hop benches at typical keep the same codes, 0111 and 1011
    assert "code = 0111" in search.stdout, search.stdout
    assert "raise_code = 1011" in search.stdout, search.stdout

    # with Arm low neither hop comparator is armed, so no strobe comes and Done stays low
    disarmed = subprocess.run(["vvp", "-n", "model.vvp", "+out=disarmed.dat", "+fall_ns=-1", "+start_ns=6200",
                               "+stop_ns=30000", "+arm=0"], cwd=tmp_path, capture_output=True, text=True)
    assert "done = 0" in disarmed.stdout, disarmed.stdout + disarmed.stderr
