# ============================================================================
# test_crosssupply.py  supply edits of the crosssupply bench
# ============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import crosssupply  # noqa: E402
from measure import MeasureError  # noqa: E402

HEADER = "* run at tt\n.temp 27\n.param vdd=1.2\n.param vin=1.8\n"


def test_supplies_are_replaced():
    text = crosssupply.at_supplies(HEADER, {"vdd": 1.08, "vin": 1.98})
    assert ".param vdd=1.08" in text and ".param vin=1.98" in text
    assert ".param vdd=1.2" not in text and ".param vin=1.8" not in text


def test_one_supply_leaves_the_other():
    text = crosssupply.at_supplies(HEADER, {"vin": 1.62})
    assert ".param vin=1.62" in text and ".param vdd=1.2" in text


@pytest.mark.parametrize("header", ["* no supplies\n.temp 27\n", HEADER + ".param vin=1.7\n"])
def test_header_needs_each_supply_once(header):
    with pytest.raises(MeasureError):
        crosssupply.at_supplies(header, {"vin": 1.62})


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert crosssupply.main() == 1
    assert "crosssupply:" in capsys.readouterr().err
