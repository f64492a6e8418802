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
    assert crosstemp.fuse_params(5) == "fu3=0 fu2=1 fu1=0 fu0=1"
    assert crosstemp.fuse_params(10) == "fu3=1 fu2=0 fu1=1 fu0=0"
    with pytest.raises(MeasureError):
        crosstemp.fuse_params(16)


def search_data(done, bits):
    time = [0.0, 1e-6, 2e-6]
    data = {"time": time, "v(vdd)": [1.2] * 3, "v(done)": [0.0, 0.0, 1.2 * done]}
    for bit, level in zip((3, 2, 1, 0), bits):
        data[f"v(dropcode{bit})"] = [0.0, 1.2 * level, 1.2 * level]
    return data


def test_searched_code():
    assert crosstemp.searched_code(search_data(1, (0, 1, 1, 0))) == 6
    assert crosstemp.searched_code(search_data(1, (1, 0, 0, 1))) == 9
    with pytest.raises(MeasureError):
        crosstemp.searched_code(search_data(0, (0, 1, 1, 0)))


def test_hop_undershoot_known_answer():
    # lands at 0.872 V 4 ns after the hop, settles at 0.900 V
    time = [0.0, 3e-6, 3.004e-6, 3.5e-6, 6e-6]
    vddint = [1.2, 1.2, 0.872, 0.9, 0.9]
    assert crosstemp.hop_undershoot_mv({"time": time, "v(vddint)": vddint}) == pytest.approx(28.0, abs=0.1)
    high = [1.2, 1.2, 0.905, 0.905, 0.905]
    assert crosstemp.hop_undershoot_mv({"time": time, "v(vddint)": high}) == 0.0
    assert crosstemp.hop_landing_v({"time": time, "v(vddint)": vddint}) == pytest.approx(0.872, abs=1e-4)
    assert crosstemp.hop_landing_v({"time": time, "v(vddint)": high}) == pytest.approx(0.905, abs=1e-4)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert crosstemp.main() == 1
    assert "crosstemp:" in capsys.readouterr().err
