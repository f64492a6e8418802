# ============================================================================
# test_crosstemp.py  deck writing and figures of the crosstemp bench
# ============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import crosstemp  # noqa: E402
from measure import MeasureError  # noqa: E402

HEADER = "* run at tt\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n"


def test_temperature_is_replaced():
    text = crosstemp.at_temperature(HEADER, -20)
    assert ".temp -20" in text and ".temp 27" not in text


@pytest.mark.parametrize("header", ["* no temperature\n", HEADER + ".temp 85\n"])
def test_header_needs_exactly_one_temperature(header):
    with pytest.raises(MeasureError):
        crosstemp.at_temperature(header, 85)


def test_fuse_bits_msb_first():
    assert crosstemp.fuse_params(5, 12) == "fu3=0 fu2=1 fu1=0 fu0=1 fr3=1 fr2=1 fr1=0 fr0=0"
    assert crosstemp.fuse_params(10, 3) == "fu3=1 fu2=0 fu1=1 fu0=0 fr3=0 fr2=0 fr1=1 fr0=1"
    with pytest.raises(MeasureError):
        crosstemp.fuse_params(16, 0)
    with pytest.raises(MeasureError):
        crosstemp.fuse_params(0, -1)


def test_trim_bits_msb_first():
    assert crosstemp.trim_params(16) == "tr4=1 tr3=0 tr2=0 tr1=0 tr0=0"
    assert crosstemp.trim_params(13) == "tr4=0 tr3=1 tr2=1 tr1=0 tr0=1"
    with pytest.raises(MeasureError):
        crosstemp.trim_params(32)
    with pytest.raises(MeasureError):
        crosstemp.trim_params(-1)


def test_tester_word_from_log():
    assert crosstemp.tester_word("reading_v = 1.19416\nword = 18\n") == 18
    assert crosstemp.tester_word("word = 9\nreading_v = 1.21\n") == 9


@pytest.mark.parametrize("log", ["reading_v = 1.2\n", "word = 16\nword = 17\n", "word = sixteen\n", ""])
def test_tester_word_needs_one_number(log):
    with pytest.raises(MeasureError):
        crosstemp.tester_word(log)


def search_data(done, bits, raise_bits):
    time = [0.0, 1e-6, 2e-6]
    data = {"time": time, "v(vdd)": [1.2] * 3, "v(done)": [0.0, 0.0, 1.2 * done]}
    for bit, level, raise_level in zip((3, 2, 1, 0), bits, raise_bits):
        data[f"v(dropcode{bit})"] = [0.0, 1.2 * level, 1.2 * level]
        data[f"v(raisecode{bit})"] = [1.2, 1.2 * raise_level, 1.2 * raise_level]
    return data


def test_searched_codes():
    assert crosstemp.searched_codes(search_data(1, (0, 1, 1, 0), (1, 1, 0, 1))) == (6, 13)
    assert crosstemp.searched_codes(search_data(1, (1, 0, 0, 1), (0, 0, 1, 0))) == (9, 2)
    with pytest.raises(MeasureError):
        crosstemp.searched_codes(search_data(0, (0, 1, 1, 0), (1, 0, 0, 0)))


def test_hop_undershoot_known_answer():
    # lands at 0.872 V 4 ns after the hop, settles at 0.900 V
    time = [0.0, 3e-6, 3.004e-6, 3.5e-6, 6e-6]
    vddint = [1.2, 1.2, 0.872, 0.9, 0.9]
    assert crosstemp.hop_undershoot_mv({"time": time, "v(vddint)": vddint}) == pytest.approx(28.0, abs=0.1)
    high = [1.2, 1.2, 0.905, 0.905, 0.905]
    assert crosstemp.hop_undershoot_mv({"time": time, "v(vddint)": high}) == 0.0
    assert crosstemp.hop_landing_v({"time": time, "v(vddint)": vddint}) == pytest.approx(0.872, abs=1e-4)
    assert crosstemp.hop_landing_v({"time": time, "v(vddint)": high}) == pytest.approx(0.905, abs=1e-4)


def hop_data(peak, settled):
    # down-hop at 3 us lands at 0.895 V after 4 ns; up-hop at 6 us peaks 5 ns later and then settles
    time = [0.0, 3e-6, 3.004e-6, 5e-6, 6e-6, 6.005e-6, 6.030e-6, 7.5e-6]
    return {"time": time, "v(vddint)": [1.2, 1.2, 0.895, 0.9, 0.9, peak, settled, settled]}


def test_hop_figures_known_answer():
    figures = crosstemp.hop_figures(hop_data(1.230, 1.200), "cold")
    assert figures["uphop_peak_cold_v"] == pytest.approx(1.230, abs=1e-6)
    assert figures["undershoot_cold_mv"] == pytest.approx(5.0, abs=0.01)
    # 1.218 V is crossed 12/30 of the way from 1.230 V down to 1.200 V, over 25 ns
    assert figures["uphop_settle_cold_ns"] == pytest.approx(5 + 25 * 12 / 30, abs=0.01)
    # the hop enters 0.915 V 285/305 of the way from 1.2 V down to 0.895 V, over 4 ns
    assert figures["downhop_cold_ns"] == pytest.approx(4 * 285 / 305, abs=0.01)


def test_hop_figures_never_settled():
    figures = crosstemp.hop_figures(hop_data(1.25, 1.25), "hot")
    assert figures["uphop_settle_hot_ns"] == pytest.approx(1500, abs=0.01)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert crosstemp.main() == 1
    assert "crosstemp:" in capsys.readouterr().err
    assert crosstemp.main(["--supplies"]) == 1
    assert "crosstemp:" in capsys.readouterr().err


def test_unknown_argument_fails(capsys):
    assert crosstemp.main(["--supply"]) == 1
    assert "--supplies" in capsys.readouterr().err


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints its deck's first line and fails where that line says so."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text('#!/bin/sh\nline=$(head -n 1 "$2")\necho "$line"\n'
                      'case "$line" in *fails*) echo "Error: no simulations run" >&2; exit 1;; esac\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return str(folder)


def test_simulate_all_logs_each_run(fake_ngspice):
    logs = crosstemp.simulate_all(fake_ngspice, {"hot": "hop at 85 C\n", "cold": "hop at -20 C\n"})
    assert logs["hot"].startswith("hop at 85 C") and logs["cold"].startswith("hop at -20 C")
    assert open(os.path.join(fake_ngspice, "cold.log")).read().startswith("hop at -20 C")


def test_simulate_all_fails_on_any_failed_run(fake_ngspice):
    with pytest.raises(MeasureError, match="hot"):
        crosstemp.simulate_all(fake_ngspice, {"hot": "this hop fails\n", "cold": "hop at -20 C\n"})
    assert os.path.exists(os.path.join(fake_ngspice, "cold.log"))


SUPPLIES = "* run at tt\n.temp 27\n.param vdd=1.2\n.param vin=1.8\n"


def test_supplies_are_replaced():
    text = crosstemp.at_supplies(SUPPLIES, {"vdd": 1.08, "vin": 1.98})
    assert ".param vdd=1.08" in text and ".param vin=1.98" in text
    assert ".param vdd=1.2" not in text and ".param vin=1.8" not in text


def test_one_supply_leaves_the_other():
    text = crosstemp.at_supplies(SUPPLIES, {"vin": 1.62})
    assert ".param vin=1.62" in text and ".param vdd=1.2" in text


@pytest.mark.parametrize("header", ["* no supplies\n.temp 27\n", SUPPLIES + ".param vin=1.7\n"])
def test_header_needs_each_supply_once(header):
    with pytest.raises(MeasureError):
        crosstemp.at_supplies(header, {"vin": 1.62})


SETTLES, PEAKS, DOWNHOPS, UNDERSHOOTS = (9.5, 30.0, 8.0, 12.0), (1.21, 1.23, 1.20, 1.22), (9.0, 8.5, 11.0, 9.5), \
    (4.0, 6.5, 3.0, 5.0)


def supply_results(settles=SETTLES, peaks=PEAKS, downhops=DOWNHOPS, undershoots=UNDERSHOOTS):
    """Hop figures at the four supply ends, in the order of SUPPLY_ENDS."""
    results = {}
    for name, settle, peak, downhop, undershoot in zip(crosstemp.SUPPLY_ENDS, settles, peaks, downhops, undershoots):
        results[name] = {f"uphop_settle_{name}_ns": settle, f"uphop_peak_{name}_v": peak,
                         f"downhop_{name}_ns": downhop, f"undershoot_{name}_mv": undershoot}
    return results


@pytest.mark.parametrize("order", [lambda v: v, lambda v: tuple(reversed(v))])
def test_supply_worst_takes_the_largest_in_either_order(order):
    worst = crosstemp.supply_worst(supply_results(order(SETTLES), order(PEAKS), order(DOWNHOPS), order(UNDERSHOOTS)))
    assert worst["supply_uphop_settle_ns"] == pytest.approx(30.0)
    assert worst["supply_uphop_peak_v"] == pytest.approx(1.23)
    assert worst["supply_downhop_ns"] == pytest.approx(11.0)
    assert worst["supply_undershoot_mv"] == pytest.approx(6.5)


def test_supply_worst_needs_every_end():
    results = supply_results()
    del results["vdd132"]
    with pytest.raises(KeyError):
        crosstemp.supply_worst(results)


def test_supply_end_decks_start_without_the_first_guess():
    header = ".temp 27\n.param vdd=1.2\n.param vin=1.8\n"
    guessed = crosstemp.deck("hop", header, "net.spice", "/root", crosstemp.fuse_params(7, 11), "")
    unguessed = crosstemp.deck("hop", header, "net.spice", "/root", crosstemp.fuse_params(7, 11), "", guess=False)
    assert ".include /root/benches/nodeset.spice\n" in guessed
    assert "nodeset" not in unguessed
    assert unguessed.count(".include /root/benches/stimulus.spice") == 1


PRODUCTION = "* slow_cold\n.lib models mos_ss\n.lib res res_wcs\n.temp -20\n.param vdd=1.08\n.param vin=1.62\n"


def test_production_conditions_keep_the_process():
    text = crosstemp.production_header(PRODUCTION)
    assert ".temp 27" in text and ".param vdd=1.2" in text and ".param vin=1.8" in text
    assert ".temp -20" not in text and "vdd=1.08" not in text and "vin=1.62" not in text
    assert "mos_ss" in text and "res_wcs" in text


@pytest.mark.parametrize("header", [PRODUCTION.replace(".temp -20\n", ""), PRODUCTION.replace(".param vin=1.62\n", ""),
                                    PRODUCTION + ".param vdd=1.32\n"])
def test_production_header_needs_each_setting_once(header):
    with pytest.raises(MeasureError):
        crosstemp.production_header(header)

