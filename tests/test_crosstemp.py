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
