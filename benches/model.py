# ============================================================================
# model.py  block parameters, real-number model and transistor down-hop
# ============================================================================

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, check_run, crossings, lowest, mean, read_table, settle_time,  # noqa: E402
                     undershoot_mv, value_at)

VREF = 0.6
HOP_CODE = 8
TRIM_NOMINAL = 16
ILOAD = 100e-6
HOP_AT = 3e-6
HOP_END = 3.4e-6
LANDING = 20e-9
QUIET = 100e-9
BAND_LOW, BAND_HIGH = 0.885, 0.915
UPHOP_TARGET = 1.185
UPHOP_LOAD = 2e-3
OVERDRIVES = (0.02, 0.05, 0.1)
RATE_SCALES = (0.5, 1.0, 2.0)
DROPPER_V0, DROPPER_DV, DROPPER_POINTS = 0.80, 0.05, 10
RAISER_V0, RAISER_DV, RAISER_POINTS = 0.80, 0.05, 10
RAISE_CODE = 8
RAISE_SLEW = 0.1e9

# Raiser parameters that no block simulation here gives yet: the raise side of hop_ctrl (timeout,
# strobe) and the over-voltage stop's delay. Each is the value of the design's budget.
RAISE_ESTIMATES = {"RAISE_TIMEOUT_NS": 8.24195, "RSTROBE_START_NS": 30.0, "RSTROBE_END_NS": 33.0,
                   "OVER_NS": 0.5}
PASS_VSG0, PASS_DVSG, PASS_POINTS = 0.30, 0.05, 14
STEP_LOAD = 100e-6
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

SUPPLIES = """\
vvdd   vdd_s  0 {vdd}
rvdd   vdd_s  vdd 1
vvin   vin_s  0 {vin}
rvin   vin_s  vin 1
"""


def code_nodes(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in (3, 2, 1, 0))


def trim_nodes(word):
    return " ".join("vdd" if (word >> bit) & 1 else "0" for bit in (4, 3, 2, 1, 0))


def dc_deck(vin):
    """Strings at every code, the code-1000 string into its comparator, dividers and the dropper, against VDDINT."""
    lines = [SUPPLIES, "vint   vint   0 1.2", "", "* strings, armed as in the macro"]
    for code in range(16):
        lines.append(f"vam{code}  vint  s{code} 0")
        lines.append(f"xs{code}   s{code} 0 out{code} {code_nodes(code)} vdd thr_string")
    lines += ["", "* code-1000 string into the comparator and hop_ctrl's first gate",
              "vamc   vint   sc 0",
              f"xsc    sc 0 outc {code_nodes(HOP_CODE)} vdd thr_string",
              "vref   ref_s  0 0.6",
              "rref   ref_s  vref 2k",
              "ibias  vdd    ithr 20u",
              "xcomp  vdd 0 outc vref vdd ithr above thr_comp",
              "xnext_n aboveb above 0   0   sg13_lv_nmos w=2u l=0.13u ng=1",
              "xnext_p aboveb above vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2",
              "", "* dividers: 1.2 V level, 0.9 V level with its bleed, trim one step up"]
    for name, level, word in (("high", "vdd", TRIM_NOMINAL), ("low", "0", TRIM_NOMINAL),
                              ("step", "vdd", TRIM_NOMINAL + 1)):
        lines.append(f"vamd{name} vint d{name} 0")
        lines.append(f"xd{name} vin vdd 0 d{name} {level} {trim_nodes(word)} fb{name} tl{name} th{name} "
                     f"tl12{name} th12{name} tov{name} sel{name} selb{name} ldo_divider")
        lines.append(f"cfb{name} fb{name} 0 0.2p")
    lines += ["", "* dropper, gate at VDDINT as its driver gives it", "vamdrop vint dd 0", "xdrop  dd dd 0 dropper",
              "", "* pass device at the 1.2 V level, drain mid-hop, gate swept",
              "vpass  vpass 0 1.05", "vgpass gpass 0 1.0", "xpass  vin vpass gpass vin 0 vin ldo_pass"]
    saved = ([f"v(out{code})" for code in range(16)] + [f"i(vam{code})" for code in range(16)]
             + ["v(outc)", "v(above)", "i(vamdhigh)", "i(vamdlow)", "v(tlhigh)", "v(thhigh)", "v(tllow)",
                "v(thlow)", "v(tl12high)", "v(th12high)", "v(tovhigh)", "v(tlstep)",
                "v(thstep)", "i(vamdrop)"])
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved),
               "dc vint 0.78 1.27 0.001", "wrdata dc.dat " + " ".join(saved),
               "save i(vpass)", f"dc vgpass 0 {vin} 0.005", "wrdata pass.dat i(vpass)", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", saved


def capacitance_deck():
    """VDDINT's own capacitance mid-hop (dropper on, 0.9 V level) and that of the 200 pF load."""
    text = SUPPLIES + f"""\
vvref  vref_s 0 0.6
rvref  vref_s vref 2k
vint   vddint 0 dc 1.05 ac 1
xldo   vin vdd 0 vddint vref 0 vdd {trim_nodes(TRIM_NOMINAL)} tap_low tap_high tap_low12 tap_high12 tap_ov ithr iraise iov nbias
+      good ldo
xs     vddint 0 thr {code_nodes(HOP_CODE)} vdd thr_string
xcomp  vdd 0 thr vref vdd ithr above thr_comp
vgdrop gdrop 0 1.05
xdrop  vddint gdrop 0 dropper
vload  load 0 dc 1.05 ac 1
xcl    load 0 cap_cmim w=365.1u l=365.1u

.control
ac lin 1 300meg 300meg
let own_f  = abs(imag(i(vint))) / (2 * pi * 300e6)
let load_f = abs(imag(i(vload))) / (2 * pi * 300e6)
echo "own_f = $&own_f"
echo "load_f = $&load_f"
.endc
.end
"""
    return text


def comparator_deck(threshold, gain, slope):
    """Strings into thr_comp: VDDINT falling at the hop's rate at every code, and at half and twice that rate,
    steps to three overdrives and a rise at the hop code."""
    edge = 20e-12
    start = 10e-9
    ramp = f"pwl(0 1.2 {start:.4e} 1.2 {start + 0.4 / slope:.4e} 0.8)"
    cases = [(f"code{code}", code, ramp) for code in range(16)]
    cases += [(f"rate{index}", HOP_CODE, f"pwl(0 1.2 {start:.4e} 1.2 {start + 0.4 / (slope * scale):.4e} 0.8)")
              for index, scale in enumerate(RATE_SCALES)]
    cases += [(f"step{index}", HOP_CODE, f"pwl(0 1.2 {start:.4e} 1.2 {start + edge:.4e} {threshold - od / gain:.6f})")
              for index, od in enumerate(OVERDRIVES)]
    cases.append(("rise", HOP_CODE, f"pwl(0 0.9 {start:.4e} 0.9 {start + edge:.4e} 1.2)"))
    lines = [SUPPLIES, "vref   ref_s  0 0.6"]
    saved = []
    for name, code, wave in cases:
        lines += [f"* {name}",
                  f"vi{name} vi{name} 0 {wave}",
                  f"xs{name}  vi{name} 0 t{name} {code_nodes(code)} vdd thr_string",
                  f"rref{name} ref_s r{name} 2k",
                  f"ib{name} vdd ib{name} 20u",
                  f"xc{name}  vdd 0 t{name} r{name} vdd ib{name} a{name} thr_comp",
                  f"xn{name}  ab{name} a{name} 0   0   sg13_lv_nmos w=2u l=0.13u ng=1",
                  f"xp{name}  ab{name} a{name} vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2"]
        saved += [f"v(vi{name})", f"v(t{name})", f"v(xc{name}.innf)", f"v(a{name})"]
    stop = start + 0.4 / (slope * min(RATE_SCALES)) + 3e-9
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved),
               f"tran 10p {stop * 1e9:.1f}n", "wrdata comparator.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines + control) + "\n", [name for name, _, _ in cases], saved


RAISER_DC = """\
vint   vint   0 0.9
ibd    vdd    nbd 2u
xnbd   nbd    nbd 0 0 sg13_hv_nmos w=4u l=2u ng=1
xrd    vin vdd 0 vdd vdd vin nbd rgate raise_driver
vamr   vint   rv 0
xraiser vin rv rgate raiser
{strings}
.control
set wr_singlescale
set wr_vecnames
save {saved}
dc vint 0.78 1.27 0.001
wrdata raiser_dc.dat {saved}
.endc
.end
"""


def raiser_dc_deck():
    """The raiser with its driver on and the raise string at every code, against VDDINT."""
    strings = []
    for code in range(16):
        strings.append(f"vamrs{code} vint rs{code} 0")
        strings.append(f"xrs{code} rs{code} 0 rout{code} {code_nodes(code)} vdd raise_string")
    saved = ["i(vamr)"] + [f"v(rout{code})" for code in range(16)]
    return SUPPLIES + RAISER_DC.format(strings="\n".join(strings), saved=" ".join(saved)), saved


RAISE_PATH = """\
* VDDINT rising at the raise slew through the code-{code:04b} string into raise_comp, armed at 2 ns; drive_in
* steps at 20 and 40 ns
vint   vint   0 pwl(0 0.9 {start:.4e} 0.9 {stop:.4e} 1.3)
xrs    vint 0 rout {code_nodes} vdd raise_string
vref   ref_s  0 0.6
rref   ref_s  rref 2k
ibias  vdd    ibr 20u
varm   rarm   0 pwl(0 0 2n 0 2.02n {{vdd}})
xrc    vdd 0 rout rref rarm ibr above raise_comp
vin_d  din    0 pwl(0 0 20n 0 20.02n {{vdd}} 40n {{vdd}} 40.02n 0)
ibd    vdd    nbd 2u
xnbd   nbd    nbd 0 0 sg13_hv_nmos w=4u l=2u ng=1
xrd    vin vdd 0 vdd din vin nbd dgate raise_driver
vrd    rd_d   0 1.1
xrr    vin rd_d dgate raiser
.control
set wr_singlescale
set wr_vecnames
save v(vint) v(rout) v(above) v(din) v(dgate) v(rarm)
tran 5p 60n
wrdata raise_path.dat v(vint) v(rout) v(above) v(din) v(dgate) v(rarm)
.endc
.end
"""


def raise_path_deck(threshold):
    """raise_comp on a rising VDDINT and raise_driver on a step of its input."""
    start = 50e-9 - (threshold - 0.9) / RAISE_SLEW
    return SUPPLIES + RAISE_PATH.format(code=RAISE_CODE, code_nodes=code_nodes(RAISE_CODE), start=start,
                                        stop=start + 0.4 / RAISE_SLEW)


HOP_PATH = """\
* select high at 20 ns, low at 400 ns; above falls 10 ns after, once the select filter has passed the
* fall and the dropper has run, in copy a, and stays high in copy b
vsel   sel_s  0 pwl(0 0 20n 0 20.1n {{vdd}} 400n {{vdd}} 400.1n 0)
vabove above_s 0 pwl(0 {{vdd}} 410n {{vdd}} 410.05n 0)
rown   own    0 1k
rssel  vdd    ssel 1k
vlevel vddint 0 1.2
{copies}
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran 1n 440n 0 0.2n
wrdata hop_path.dat {saved}
.endc
.end
"""

HOP_COPY = """\
rsel{name} sel_s sel{name} 1k
xh{name} vdd 0 sel{name} ssel own {above} {code} level{name} arm{name} drive{name} strobe{name} preset{name}
+ c3{name} c2{name} c1{name} c0{name} vdd vdd 0 0 0 0 0 rarm{name} rdrive{name} ren{name} sarm{name}
+ rc3{name} rc2{name} rc1{name} rc0{name} hop_ctrl
xdrv{name} vddint 0 drive{name} gate{name} drop_driver
vam{name} vddint dd{name} 0
xdrop{name} dd{name} gate{name} 0 dropper
"""


def hop_path_deck():
    """hop_ctrl into drop_driver and the dropper, drain held at 1.2 V."""
    copies = (HOP_COPY.format(name="a", above="above_s", code=code_nodes(HOP_CODE))
              + HOP_COPY.format(name="b", above="vdd", code=code_nodes(HOP_CODE)))
    saved = ["v(sela)", "v(levela)", "v(drivea)", "v(gatea)", "v(strobea)", "v(preseta)", "v(above_s)",
             "v(xha.t100b)", "v(xha.armed)", "v(xha.latch)", "v(xha.winb)", "v(xha.wd)", "v(xhb.latch)"]
    return SUPPLIES + HOP_PATH.format(copies=copies, saved=" ".join(saved)), saved


REGULATOR = """\
vvref  vref_s 0 0.6
rvref  vref_s vref 2k
.param lev=0
vlev   lev_s  0 pwl(0 {{lev*vdd}} 0.3u {{lev*vdd}} 0.3001u {{vdd}} 4.3u {{vdd}} 4.3001u 0)
rlev   lev_s  level 1k
xldo   vin vdd 0 ldo_out vref level dgate {trim} tap_low tap_high tap_low12 tap_high12 tap_ov ithr iraise iov
+      nbias good ldo
vam    ldo_out vddint 0
xs     vddint 0 thr {code} vdd thr_string
xcomp  vdd 0 thr vref vdd ithr above thr_comp
vdg    dgate 0 0
xdrop  vddint dgate 0 dropper
xcl    vddint 0 cap_cmim w=365.1u l=365.1u
iload  vddint 0 {iload}
istep  vddint 0 pwl(0 0 1.3u 0 1.301u {step})

.control
alterparam lev=1
reset
op
let high_v = v(vddint)
echo "level_high_v = $&high_v"
alterparam lev=0
reset
set wr_singlescale
set wr_vecnames
save {saved}
tran 1n 4.4u
wrdata regulator.dat {saved}
.endc
.end
"""


def regulator_deck():
    """The regulator with the string and dropper on VDDINT: an up-hop from the 0.9 V level, a load step, the
    idle Cc tracking, and a fall of the level."""
    return SUPPLIES + REGULATOR.format(trim=trim_nodes(TRIM_NOMINAL), code=code_nodes(HOP_CODE), iload=ILOAD,
                                       step=STEP_LOAD, saved=" ".join(REGULATOR_SAVED))


REGULATOR_SAVED = ["v(vddint)", "i(vam)", "v(level)", "v(xldo.xlag.short)", "v(xldo.xlag.track)",
                   "v(xldo.xlag.comph)", "v(xldo.xlag.compl)"]


TRANSISTOR_HOP = """\
.param iload={iload} acvin=0 {trim} {fuse}
.include {root}/benches/stimulus.spice
.include {root}/benches/nodeset.spice
.model search_cosim d_cosim simulation="{root}/build/rtl/search_cosim.so"
vsel   sel_s 0 pwl(0 {{vdd}} {hop:.4e} {{vdd}} {edge:.4e} 0)
rsel   sel_s selecthigh 1k
rstart 0 searchstart 1k

.control
set wr_singlescale
set wr_vecnames
save v(vddint) v(selecthigh)
tran 10n {end:.4e}
wrdata hop.dat v(vddint) v(selecthigh)
.endc
.end
"""


def transistor_hop_deck(root, code):
    trim = " ".join(f"tr{bit}={(TRIM_NOMINAL >> bit) & 1}" for bit in (4, 3, 2, 1, 0))
    fuse = " ".join([f"fu{bit}={(code >> bit) & 1}" for bit in (3, 2, 1, 0)] + ["arm=1 fr3=1 fr2=0 fr1=0 fr0=0"])
    return (f".include {root}/netlist/ducdrop.spice\n"
            + TRANSISTOR_HOP.format(iload=ILOAD, trim=trim, fuse=fuse, root=root, hop=HOP_AT,
                                    edge=HOP_AT + 100e-12, end=HOP_END))


# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------

def level_crossing(sweep, values, level):
    """Sweep value at which values cross level, once and only once."""
    found = crossings(sweep, values, level, +1) + crossings(sweep, values, level, -1)
    if len(found) != 1:
        raise MeasureError(f"expected one crossing of {level:.4g}, found {len(found)}")
    return found[0]


def local_slope(sweep, values, at, span=0.01):
    return (value_at(sweep, values, at + span) - value_at(sweep, values, at - span)) / (2 * span)


def fit_line(xs, ys):
    """Least-squares intercept and slope."""
    if len(xs) < 2 or len(set(xs)) < 2:
        raise MeasureError("a line needs two distinct points")
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def fit_comparator(slopes, delays):
    """Fixed part (s) and overdrive area (V s) of a comparator that falls once the overdrive integrated at its
    input reaches the area: for an input ramp of slope s, delay = fixed + sqrt(2 area / s)."""
    if any(slope <= 0 for slope in slopes) or any(delay <= 0 for delay in delays):
        raise MeasureError("comparator slopes and delays must be positive")
    fixed, root = fit_line([1 / math.sqrt(slope) for slope in slopes], delays)
    if root <= 0:
        raise MeasureError(f"comparator delay does not fall with the input slope ({root:.3g})")
    return fixed, root * root / 2


def ramp_delay(fixed, area, slope):
    return fixed + math.sqrt(2 * area / slope)


def step_delay(fixed, area, overdrive):
    return fixed + area / overdrive


def string_parameters(data):
    sweep = data["time"]
    result = {}
    for code in range(16):
        out = data[f"v(out{code})"]
        threshold = level_crossing(sweep, out, VREF)
        result[f"STATIC_THRESHOLD_{code}_V"] = threshold
        result[f"STRING_GAIN_{code}"] = local_slope(sweep, out, threshold)
    conductances = [value_at(sweep, data[f"i(vam{code})"], 1.2) / 1.2 for code in range(16)]
    if min(conductances) <= 0:
        raise MeasureError("a string draws no current from VDDINT")
    result["STRING_G_S"], result["STRING_G_STEP_S"] = fit_line(list(range(16)), conductances)
    trip = level_crossing(sweep, data["v(above)"], float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2)
    result["COMP_OFFSET_V"] = (trip - result[f"STATIC_THRESHOLD_{HOP_CODE}_V"]) * result[f"STRING_GAIN_{HOP_CODE}"]
    return result


def divider_parameters(data):
    sweep = data["time"]
    high = value_at(sweep, data["i(vamdhigh)"], 1.2) / 1.2
    low = value_at(sweep, data["i(vamdlow)"], 0.9) / 0.9
    high_at_low = value_at(sweep, data["i(vamdhigh)"], 0.9) / 0.9
    tap_low = value_at(sweep, data["v(tllow)"], 0.9) / 0.9
    tap_high = value_at(sweep, data["v(thlow)"], 0.9) / 0.9
    tap_low12 = value_at(sweep, data["v(tl12high)"], 1.2) / 1.2
    tap_high12 = value_at(sweep, data["v(th12high)"], 1.2) / 1.2
    tap_over = value_at(sweep, data["v(tovhigh)"], 1.2) / 1.2
    stepped = value_at(sweep, data["v(tlstep)"], 1.2) / value_at(sweep, data["v(tlhigh)"], 1.2)
    if min(high, tap_low, tap_high, tap_low12, tap_high12, tap_over, stepped) <= 0 or low <= high_at_low:
        raise MeasureError("divider currents or taps out of range")
    return {"DIVIDER_G_S": high, "BLEED_G_S": low - high_at_low, "TAP_LOW_RATIO": tap_low,
            "TAP_HIGH_RATIO": tap_high, "TAP_LOW12_RATIO": tap_low12, "TAP_HIGH12_RATIO": tap_high12,
            "OVER_V": VREF / tap_over, "TRIM_STEP": 1 / stepped - 1}


def dropper_parameters(data):
    sweep = data["time"]
    result = {"DROPPER_V0": DROPPER_V0, "DROPPER_DV": DROPPER_DV}
    for index in range(DROPPER_POINTS):
        volts = DROPPER_V0 + index * DROPPER_DV
        current = value_at(sweep, data["i(vamdrop)"], volts)
        if current <= 0:
            raise MeasureError(f"the dropper draws no current at {volts:.2f} V")
        result[f"DROPPER_RON_{index}"] = volts / current
    return result


def pass_parameters(data, vin):
    """Pass current at source-gate voltages PASS_VSG0 + k PASS_DVSG, from the gate sweep."""
    gate, current = data["time"], data["i(vpass)"]
    vsg = [vin - g for g in reversed(gate)]
    current = list(reversed(current))
    result = {"PASS_VSG0": PASS_VSG0, "PASS_DVSG": PASS_DVSG}
    for index in range(PASS_POINTS):
        amps = value_at(vsg, current, PASS_VSG0 + index * PASS_DVSG)
        if amps <= 0:
            raise MeasureError(f"the pass device gives no current at VSG {PASS_VSG0 + index * PASS_DVSG:.2f} V")
        result[f"PASS_I_{index}"] = amps
    if any(result[f"PASS_I_{k + 1}"] <= result[f"PASS_I_{k}"] for k in range(PASS_POINTS - 1)):
        raise MeasureError("the pass current does not rise with its source-gate voltage")
    return result


def pass_vsg(values, current):
    """Source-gate voltage of the pass device for a current, log-linear between the table's points."""
    points = [(values["PASS_VSG0"] + k * values["PASS_DVSG"], math.log(values[f"PASS_I_{k}"]))
              for k in range(PASS_POINTS)]
    if current <= 0:
        raise MeasureError(f"pass current {current:.3g} A")
    level = math.log(current)
    if not points[0][1] <= level <= points[-1][1]:
        raise MeasureError(f"pass current {current:.3g} A lies outside the table")
    for (v0, l0), (v1, l1) in zip(points, points[1:]):
        if l0 <= level <= l1:
            return v0 + (level - l0) / (l1 - l0) * (v1 - v0)
    raise MeasureError("pass table out of order")


def comparator_parameters(data, names, gain, slope, offset):
    """Each case from the string output crossing the filtered VREF plus the comparator's offset, which is where
    the model's threshold lies, to above at VDD/2. The falls at the hop's rate give the threshold of each code as
    the string really follows the hop, the three rates at the hop code give the delay law, and the steps, at the
    overdrive they really saw, check it."""
    time = data["time"]
    half = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    delays, overdrives, levels = {}, {}, {}
    for name in names:
        direction = +1 if name == "rise" else -1
        difference = [out - ref - offset for out, ref in zip(data[f"v(t{name})"], data[f"v(xc{name}.innf)"])]
        cross = crossings(time, difference, 0.0, direction)
        if not cross:
            raise MeasureError(f"comparator case {name}: the input never crosses")
        output = edge(time, data[f"v(a{name})"], half, direction, cross[0], f"{name} output edge")
        delays[name] = output - cross[0]
        overdrives[name] = -mean(time, difference, cross[0], output)
        levels[name] = value_at(time, data[f"v(vi{name})"], cross[0])
    rates = [f"rate{index}" for index in range(len(RATE_SCALES))]
    fixed, area = fit_comparator([gain * slope * scale for scale in RATE_SCALES], [delays[name] for name in rates])
    values = {"COMP_FALL_NS": fixed * 1e9, "COMP_AREA_VNS": area * 1e9, "COMP_RISE_NS": delays["rise"] * 1e9}
    values.update({f"THRESHOLD_{code}_V": levels[f"code{code}"] for code in range(16)})
    checks = {"comp_hop_ns": delays[f"code{HOP_CODE}"] * 1e9,
              "comp_hop_law_ns": ramp_delay(fixed, area, gain * slope) * 1e9}
    for name in names:
        if name.startswith("step"):
            checks[f"comp_{name}_mv"] = overdrives[name] * 1e3
            checks[f"comp_{name}_ns"] = delays[name] * 1e9
            checks[f"comp_{name}_law_ns"] = step_delay(fixed, area, overdrives[name]) * 1e9
    return values, checks


def raiser_parameters(data):
    """Raiser current table against VDDINT and each raise code's threshold and gain."""
    sweep = data["time"]
    result = {"RAISER_V0": RAISER_V0, "RAISER_DV": RAISER_DV}
    for index in range(RAISER_POINTS):
        volts = RAISER_V0 + index * RAISER_DV
        current = -value_at(sweep, data["i(vamr)"], volts)
        if current <= 0:
            raise MeasureError(f"the raiser gives no current at {volts:.2f} V")
        result[f"RAISER_I_{index}"] = current
    for code in range(16):
        out = data[f"v(rout{code})"]
        threshold = level_crossing(sweep, out, VREF)
        result[f"RAISE_THRESHOLD_{code}_V"] = threshold
        result[f"RAISE_STRING_GAIN_{code}"] = local_slope(sweep, out, threshold)
    if any(result[f"RAISE_THRESHOLD_{code + 1}_V"] <= result[f"RAISE_THRESHOLD_{code}_V"] for code in range(15)):
        raise MeasureError("the raise thresholds do not rise with the code")
    return result


def raise_path_parameters(data):
    """raise_comp from its input crossing VREF to above at VDD/2, raise_driver both ways."""
    time = data["time"]
    half = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    vin = float(os.environ.get("SIGNOFF_VIN", "1.8"))
    cross = edge(time, [out - VREF for out in data["v(rout)"]], 0.0, +1, 0.0, "raise string crossing")
    above = edge(time, data["v(above)"], half, +1, cross, "raise comparator decision")
    armed = edge(time, data["v(rarm)"], half, +1, 0.0, "raise comparator arm")
    below = edge(time, data["v(above)"], half, -1, armed, "raise comparator reset")
    on = edge(time, data["v(din)"], half, +1, 0.0, "driver input rise")
    gate_on = edge(time, data["v(dgate)"], vin / 2, -1, on, "raiser gate on")
    off = edge(time, data["v(din)"], half, -1, on, "driver input fall")
    gate_off = edge(time, data["v(dgate)"], vin / 2, +1, off, "raiser gate off")
    ns = 1e9
    return {"RAISE_COMP_NS": (above - cross) * ns, "RAISE_COMP_AREA_VNS": 0.0, "RAISE_COMP_BELOW_NS": (below - armed) * ns,
            "RAISE_DRIVER_ON_NS": (gate_on - on) * ns, "RAISE_DRIVER_OFF_NS": (gate_off - off) * ns}


def edge(time, values, level, direction, after, what):
    found = [t for t in crossings(time, values, level, direction) if t > after]
    if not found:
        raise MeasureError(f"no {what} after {after * 1e9:.1f} ns")
    return found[0]


def hop_path_parameters(data):
    time = data["time"]
    half = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    rise = edge(time, data["v(sela)"], half, +1, 0, "select rise")
    fall = edge(time, data["v(sela)"], half, -1, rise, "select fall")
    level = edge(time, data["v(levela)"], half, +1, rise, "level rise")
    t100 = edge(time, data["v(xha.t100b)"], half, -1, rise, "armed timer")
    armed = edge(time, data["v(xha.armed)"], half, +1, rise, "armed")
    drive_on = edge(time, data["v(drivea)"], half, +1, fall, "drive rise")
    gate_on = edge(time, data["v(gatea)"], half, +1, fall, "gate rise")
    above = edge(time, data["v(above_s)"], half, -1, fall, "above fall")
    drive_off = edge(time, data["v(drivea)"], half, -1, above, "drive fall")
    gate_off = edge(time, data["v(gatea)"], half, -1, above, "gate fall")
    latch_off = edge(time, data["v(xha.latch)"], half, -1, fall, "latch fall")
    strobe_on = edge(time, data["v(strobea)"], half, +1, latch_off, "strobe rise")
    strobe_off = edge(time, data["v(strobea)"], half, -1, strobe_on, "strobe fall")
    preset_off = edge(time, data["v(preseta)"], half, -1, fall, "preset fall")
    window = edge(time, data["v(xha.winb)"], half, -1, fall, "window")
    window_delayed = edge(time, data["v(xha.wd)"], half, +1, window, "delayed window")
    timeout_on = edge(time, data["v(xhb.latch)"], half, +1, fall, "timeout latch set")
    timeout_off = edge(time, data["v(xhb.latch)"], half, -1, timeout_on, "timeout")
    # Every block after the select filter sees both edges FILTER_NS late, so the delays that the model
    # adds after its own filtered select are taken from the filtered edges.
    filtered_rise, filtered_fall = level, fall + (level - rise)
    ns = 1e9
    return {"FILTER_NS": (level - rise) * ns, "ARM_NS": (t100 - filtered_rise) * ns,
            "ARMED_DELAY_NS": (armed - t100) * ns, "WINDOW_NS": (window_delayed - window) * ns,
            "SET_NS": (drive_on - filtered_fall) * ns, "RESET_NS": (drive_off - above) * ns,
            "TIMEOUT_NS": (timeout_off - timeout_on) * ns, "STROBE_START_NS": (strobe_on - latch_off) * ns,
            "STROBE_END_NS": (strobe_off - latch_off) * ns, "PRESET_NS": (preset_off - filtered_fall) * ns,
            "DRIVER_RISE_NS": (gate_on - drive_on) * ns, "DRIVER_FALL_NS": (gate_off - drive_off) * ns}


def fit_loop(time, error, current):
    """Integral gain (A/V/s) and zero (s) of a PI regulator from its current and error: the least-squares
    fit of I - I0 = gain * (integral of e + zero * (e - e0))."""
    if len(time) < 10:
        raise MeasureError("too few points to fit the loop")
    integral, area = [0.0], 0.0
    for index in range(1, len(time)):
        area += (time[index] - time[index - 1]) * (error[index] + error[index - 1]) / 2
        integral.append(area)
    step = [e - error[0] for e in error]
    rise = [i - current[0] for i in current]
    # two regressors, no intercept: normal equations
    s11 = sum(a * a for a in integral)
    s12 = sum(a * b for a, b in zip(integral, step))
    s22 = sum(b * b for b in step)
    r1 = sum(a * y for a, y in zip(integral, rise))
    r2 = sum(b * y for b, y in zip(step, rise))
    determinant = s11 * s22 - s12 * s12
    if determinant <= 0:
        raise MeasureError("the loop fit is singular")
    gain = (r1 * s22 - r2 * s12) / determinant
    proportional = (s11 * r2 - s12 * r1) / determinant
    if gain <= 0 or proportional <= 0:
        raise MeasureError(f"the loop fit gives no PI regulator (gain {gain:.3g}, proportional {proportional:.3g})")
    return gain, proportional / gain


def regulator_parameters(data, high_level, values, uphop_at=0.3e-6, load_step_at=1.3e-6, fall_at=4.3e-6):
    """The loop as a PI controller of the pass gate, from the 0.1 mA load step at the 1.2 V level: the
    regulator's current, less what its divider draws, is turned back into the pass device's source-gate
    voltage by the pass table."""
    time, vddint, current = data["time"], data["v(vddint)"], data["i(vam)"]
    vin = float(os.environ.get("SIGNOFF_VIN", "1.8"))
    half = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    low_level = mean(time, vddint, uphop_at - 200e-9, uphop_at)
    level_rise = edge(time, data["v(level)"], half, +1, uphop_at - 10e-9, "level rise")

    # small signal
    settled = mean(time, vddint, load_step_at - 100e-9, load_step_at)
    points = [(t, settled - v, pass_vsg(values, i + values["DIVIDER_G_S"] * v))
              for t, v, i in zip(time, vddint, current) if load_step_at - 20e-9 <= t <= load_step_at + 1e-6]
    gain, zero = fit_loop(*zip(*points))

    # idle Cc tracking
    track = edge(time, data["v(xldo.xlag.track)"], vin / 2, +1, level_rise, "tracking")
    difference = [high - low for high, low in zip(data["v(xldo.xlag.comph)"], data["v(xldo.xlag.compl)"])]
    start = value_at(time, difference, track)
    if abs(start) < 2e-3:
        raise MeasureError(f"the idle Cc is only {start * 1e3:.2f} mV from the active one when tracking starts")
    followed = [t for t in crossings(time, [abs(d) for d in difference], abs(start) / math.e, -1) if t > track]
    if not followed:
        raise MeasureError("the idle Cc does not follow the active one")

    # pass-gate tie after the fall of the level
    level_fall = edge(time, data["v(level)"], half, -1, fall_at - 10e-9, "level fall")
    tie_on = edge(time, data["v(xldo.xlag.short)"], vin / 2, +1, level_fall - 1e-9, "hop window")
    tie_off = edge(time, data["v(xldo.xlag.short)"], vin / 2, -1, tie_on, "hop window end")
    return {"LEVEL_HIGH_V": high_level, "LEVEL_LOW_V": low_level, "LOOP_GAIN_PER_NS": gain * 1e-9,
            "LOOP_ZERO_NS": zero * 1e9, "TRACK_DELAY_NS": (track - level_rise) * 1e9,
            "TRACK_NS": (followed[0] - track) * 1e9, "HOP_WINDOW_NS": (tie_off - tie_on) * 1e9}


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

ORDER = (["VDD_V", "VIN_V", "VREF_V", "LOAD_C_F"] + [f"THRESHOLD_{code}_V" for code in range(16)]
         + [f"STRING_GAIN_{code}" for code in range(16)]
         + ["STRING_G_S", "STRING_G_STEP_S", "DIVIDER_G_S", "BLEED_G_S", "COMP_AREA_VNS",
            "COMP_FALL_NS", "COMP_RISE_NS", "FILTER_NS", "ARM_NS", "ARMED_DELAY_NS", "WINDOW_NS", "SET_NS",
            "RESET_NS", "TIMEOUT_NS", "STROBE_START_NS", "STROBE_END_NS", "PRESET_NS", "DRIVER_RISE_NS",
            "DRIVER_FALL_NS", "DROPPER_V0", "DROPPER_DV"]
         + [f"DROPPER_RON_{index}" for index in range(DROPPER_POINTS)]
         + ["LEVEL_HIGH_V", "LEVEL_LOW_V", "TRIM_STEP", "TAP_LOW_RATIO", "TAP_HIGH_RATIO", "FLAG_LOW_OFFSET_V",
            "FLAG_HIGH_OFFSET_V", "PASS_VSG0", "PASS_DVSG"]
         + [f"PASS_I_{index}" for index in range(PASS_POINTS)]
         + ["LOOP_GAIN_PER_NS", "LOOP_ZERO_NS", "TRACK_DELAY_NS", "TRACK_NS", "HOP_WINDOW_NS",
            "TAP_LOW12_RATIO", "TAP_HIGH12_RATIO"]
         + [f"RAISE_THRESHOLD_{code}_V" for code in range(16)]
         + [f"RAISE_STRING_GAIN_{code}" for code in range(16)]
         + ["RAISE_COMP_AREA_VNS", "RAISE_COMP_NS", "RAISE_COMP_BELOW_NS", "RAISE_DRIVER_ON_NS",
            "RAISE_DRIVER_OFF_NS", "RAISE_TIMEOUT_NS", "RSTROBE_START_NS", "RSTROBE_END_NS", "OVER_V", "OVER_NS",
            "RAISER_V0", "RAISER_DV"]
         + [f"RAISER_I_{index}" for index in range(RAISER_POINTS)])


def parameter_file(values, corner):
    missing = [name for name in ORDER if name not in values]
    if missing:
        raise MeasureError(f"parameters not measured: {', '.join(missing)}")
    lines = ["// " + "=" * 76,
             "// ducdrop_params.svh  model parameters at one corner",
             "// " + "=" * 76,
             f"// Generated by benches/model.py at the {corner} corner. Do not edit by hand.",
             f"// {', '.join(RAISE_ESTIMATES)} are design values, not simulated.", ""]
    width = max(len(name) for name in ORDER)
    for name in ORDER:
        value = values[name]
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        lines.append(f"localparam real {name.ljust(width)} = {value:.6g};")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def downhop_ns(time, vddint, fall, stop):
    """Time from the SelectHigh fall until VDDINT stays within 0.885 to 0.915 V, ns."""
    settle = settle_time(time, vddint, fall, stop, BAND_LOW, BAND_HIGH)
    if settle is None:
        raise MeasureError(f"VDDINT is outside {BAND_LOW} to {BAND_HIGH} V at {stop * 1e9:.0f} ns")
    return settle * 1e9


def hop_figures(time, vddint, fall, stop):
    settled = mean(time, vddint, stop - QUIET, stop)
    return {"downhop_ns": downhop_ns(time, vddint, fall, stop),
            "undershoot_mv": undershoot_mv(time, vddint, fall, stop, settled),
            "landing_v": lowest(time, vddint, fall, fall + LANDING)}


def uphop_ns(time, vddint, rise, target=UPHOP_TARGET):
    reached = [t for t in crossings(time, vddint, target, +1) if t > rise]
    if not reached:
        raise MeasureError(f"VDDINT never reaches {target} V after the rise")
    return (reached[0] - rise) * 1e9


def select_fall(data, half):
    falls = crossings(data["time"], data["v(selecthigh)"], half, -1)
    if len(falls) != 1:
        raise MeasureError(f"expected one SelectHigh fall, found {len(falls)}")
    return falls[0]


def error_pct(model, transistor):
    if transistor <= 0:
        raise MeasureError(f"transistor down-hop of {transistor} ns")
    return 100 * abs(model - transistor) / transistor


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def spice(folder, header, netlist, name, title, body):
    path = write(folder, f"{name}.sp", f"ducdrop model bench {title}\n{header}\n.include {netlist}\n{body}")
    return ["ngspice", "-b", path]


def printed(log, names):
    found = dict(FIGURE_LINE.findall(log))
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise MeasureError(f"{name} not printed")
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} = {found[name]}")
    return values


def run(folder, command, name):
    return check_run(folder, name, subprocess.run(command, cwd=folder, capture_output=True, text=True))


def model_run(folder, root, name, arguments):
    log = run(folder, ["vvp", "-n", "model.vvp", f"+out={name}.dat"] + arguments, name)
    if "$finish called" not in log:
        raise MeasureError(f"the model run {name} did not finish")
    return log


def block_parameters(folder, header, netlist, root, corner):
    """Every model parameter from simulations of the blocks; the regulator runs beside the others."""
    ldo = f".include {root}/netlist/ldo.spice\n"
    values = {"VDD_V": float(os.environ["SIGNOFF_VDD"]), "VIN_V": float(os.environ["SIGNOFF_VIN"]), "VREF_V": VREF}
    command = spice(folder, header, netlist, "regulator", "regulator alone", ldo + regulator_deck())
    regulator = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        text, saved = dc_deck(values["VIN_V"])
        run(folder, spice(folder, header, netlist, "dc", "DC of strings, dividers and dropper", ldo + text), "dc")
        data = read_table(os.path.join(folder, "dc.dat"), saved)
        values.update(string_parameters(data))
        values.update(divider_parameters(data))
        values.update(dropper_parameters(data))
        values.update(pass_parameters(read_table(os.path.join(folder, "pass.dat"), ["i(vpass)"]), values["VIN_V"]))

        log = run(folder, spice(folder, header, netlist, "capacitance", "VDDINT capacitance",
                                ldo + capacitance_deck()), "capacitance")
        farads = printed(log, ["own_f", "load_f"])
        values["LOAD_C_F"] = farads["own_f"] + farads["load_f"]

        threshold, gain = values[f"STATIC_THRESHOLD_{HOP_CODE}_V"], values[f"STRING_GAIN_{HOP_CODE}"]
        slope = (threshold / values["DROPPER_RON_4"]) / values["LOAD_C_F"]
        text, names, saved = comparator_deck(threshold, gain, slope)
        run(folder, spice(folder, header, netlist, "comparator", "threshold comparator delays", text), "comparator")
        comparator, checks = comparator_parameters(read_table(os.path.join(folder, "comparator.dat"), saved),
                                                   names, gain, slope, values["COMP_OFFSET_V"])
        values.update(comparator)

        text, saved = hop_path_deck()
        run(folder, spice(folder, header, netlist, "hop_path", "hop control, driver and dropper", text), "hop_path")
        values.update(hop_path_parameters(read_table(os.path.join(folder, "hop_path.dat"), saved)))

        # us_comp's own offsets, by the bisection of the flag_offset bench
        with open(os.path.join(root, "benches", "flag_offset.sp")) as handle:
            body = handle.read().split("\n", 1)[1]
        log = run(folder, spice(folder, header, netlist, "flags", "flag offsets", body), "flags")
        flags = printed(log, ["offset_low_mv", "offset_high_mv"])
        values["FLAG_LOW_OFFSET_V"] = flags["offset_low_mv"] * 1e-3
        values["FLAG_HIGH_OFFSET_V"] = flags["offset_high_mv"] * 1e-3

        # raiser, raise string, raise_comp and raise_driver
        text, saved = raiser_dc_deck()
        run(folder, spice(folder, header, netlist, "raiser_dc", "raiser and raise string", text), "raiser_dc")
        values.update(raiser_parameters(read_table(os.path.join(folder, "raiser_dc.dat"), saved)))
        text = raise_path_deck(values[f"RAISE_THRESHOLD_{RAISE_CODE}_V"])
        run(folder, spice(folder, header, netlist, "raise_path", "raise comparator and driver", text), "raise_path")
        values.update(raise_path_parameters(read_table(os.path.join(folder, "raise_path.dat"),
                                                       ["v(vint)", "v(rout)", "v(above)", "v(din)", "v(dgate)", "v(rarm)"])))
        values.update(RAISE_ESTIMATES)
    finally:
        out, err = regulator.communicate()
    log = check_run(folder, "regulator", subprocess.CompletedProcess(command, regulator.returncode, out, err))
    high = printed(log, ["level_high_v"])["level_high_v"]
    values.update(regulator_parameters(read_table(os.path.join(folder, "regulator.dat"), REGULATOR_SAVED), high,
                                       values))
    write(folder, "ducdrop_params.svh", parameter_file(values, corner))
    return values, checks


def landing_code(folder, root):
    """The fused code whose model hop lands nearest 0.900 V, so that the transistor hop needs no search."""
    landings = {}
    for code in range(16):
        name = f"model_code{code}"
        model_run(folder, root, name, [f"+iload={ILOAD}", f"+fuse={code:04b}", f"+stop_ns={(HOP_AT + LANDING) * 1e9}"])
        data = read_table(os.path.join(folder, f"{name}.dat"), ["vddint"])
        landings[code] = lowest(data["time"], data["vddint"], HOP_AT, HOP_AT + LANDING)
    return min(landings, key=lambda code: abs(landings[code] - 0.9)), landings


def main():
    try:
        folder, root = os.environ["SIGNOFF_DIR"], os.getcwd()
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        half = float(os.environ["SIGNOFF_VDD"]) / 2
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        netlist = os.environ["SIGNOFF_NETLIST"]

        values, checks = block_parameters(folder, header, netlist, root, corner)
        run(folder, ["iverilog", "-g2012", "-I", folder, "-o", "model.vvp", f"{root}/model/ducdrop_model.sv",
                     f"{root}/rtl/search.sv", f"{root}/model/hop_tb.sv"], "compile")
        code, landings = landing_code(folder, root)

        # the transistor hop beside the model's own runs
        command = spice(folder, header, netlist, "hop", "transistor down-hop", transistor_hop_deck(root, code))
        hop = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        try:
            stop = HOP_END * 1e9
            fuse = f"+fuse={code:04b}"
            model_run(folder, root, "model_hop", [f"+iload={ILOAD}", fuse, f"+stop_ns={stop}"])
            model_run(folder, root, "model_uphop", [f"+iload={UPHOP_LOAD}", fuse, f"+rise_ns={stop}",
                                                    f"+stop_ns={stop + 1000}"])
            search_log = model_run(folder, root, "model_search", [f"+iload={ILOAD}", "+fall_ns=-1",
                                                                  "+start_ns=6200", "+stop_ns=30000"])
        finally:
            out, err = hop.communicate()
        check_run(folder, "hop", subprocess.CompletedProcess(command, hop.returncode, out, err))

        columns = ["vddint", "selecthigh"]
        model_data = read_table(os.path.join(folder, "model_hop.dat"), columns)
        model = hop_figures(model_data["time"], model_data["vddint"], HOP_AT, HOP_END)
        transistor_data = read_table(os.path.join(folder, "hop.dat"), ["v(vddint)", "v(selecthigh)"])
        transistor = hop_figures(transistor_data["time"], transistor_data["v(vddint)"],
                                 select_fall(transistor_data, half), HOP_END)
        uphop_data = read_table(os.path.join(folder, "model_uphop.dat"), columns)
        up = uphop_ns(uphop_data["time"], uphop_data["vddint"], HOP_END)
        found = re.search(r"^code = ([01]{4})$", search_log, re.M)
        finished = re.search(r"^done = ([01])$", search_log, re.M)
        if not found or not finished:
            raise MeasureError("the model search printed no code or Done")

        for name in ORDER:
            print(f"# {name} = {values[name]:.6g}")
        for candidate, landing in landings.items():
            print(f"# model landing at code {candidate:04b} = {landing:.5f} V")
        print(f"hop_code = {code}")
        print(f"downhop_ns = {model['downhop_ns']:.4f}")
        print(f"transistor_downhop_ns = {transistor['downhop_ns']:.4f}")
        print(f"error_pct = {error_pct(model['downhop_ns'], transistor['downhop_ns']):.3f}")
        print(f"landing_v = {model['landing_v']:.5f}")
        print(f"transistor_landing_v = {transistor['landing_v']:.5f}")
        print(f"undershoot_mv = {model['undershoot_mv']:.3f}")
        print(f"transistor_undershoot_mv = {transistor['undershoot_mv']:.3f}")
        print(f"uphop_ns = {up:.2f}")
        print(f"comp_offset_mv = {values['COMP_OFFSET_V'] * 1e3:.3f}")
        for name, value in checks.items():
            print(f"{name} = {value:.4f}")
        print(f"search_code = {int(found.group(1), 2)}")
        print(f"search_done = {finished.group(1)}")
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
