# ============================================================================
# test_startup.py  known answers and bad input for the start-up figures
# ============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import startup_post  # noqa: E402
import startup_record  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_settle_takes_the_slower_sequence_in_either_order():
    later = startup_post.figures(startup_record.record(first_settle=4e-6, second_settle=6e-6))
    earlier = startup_post.figures(startup_record.record(first_settle=7e-6, second_settle=3e-6))
    assert later["sequences"] == 2
    assert later["settle_us"] == pytest.approx(6.0, abs=0.05)
    assert earlier["settle_us"] == pytest.approx(7.0, abs=0.05)


def test_peak():
    assert startup_post.figures(startup_record.record(peak=1.25))["peak_v"] == pytest.approx(1.25)


def test_follower_stress():
    drain_side = startup_post.figures(startup_record.record(vsg=0.4, vgd=1.1))
    assert drain_side["follower_vsd_v"] == pytest.approx(1.5)
    assert drain_side["follower_oxide_v"] == pytest.approx(1.1)
    source_side = startup_post.figures(startup_record.record(vsg=1.35, vgd=0.2))
    assert source_side["follower_oxide_v"] == pytest.approx(1.35)


def test_never_settling_counts_the_whole_window():
    result = startup_post.figures(startup_record.record(final=1.1))
    assert result["settle_us"] == pytest.approx(15.0, abs=0.2)


def test_supplies_that_never_come_up_fail():
    data = startup_record.record()
    data["v(vdd)"] = [0.0] * len(data["time"])
    data["v(vdd)"][-1] = 0.001
    with pytest.raises(MeasureError):
        startup_post.figures(data)


def test_missing_file_fails(tmp_path):
    assert startup_post.main(["startup_post.py", str(tmp_path / "absent.dat")]) == 1


# ----------------------------------------------------------------------------
# VREF current during the hold
# ----------------------------------------------------------------------------

def test_hold_current_known_answer_without_the_opening_spike():
    result = startup_post.figures(startup_record.record(hold_current=-3e-9))
    assert result["holds"] == 1
    assert result["vref_hold_na"] == pytest.approx(3.0, abs=0.01)


def test_hold_current_takes_the_larger_hold_in_either_order():
    dropout_larger = startup_post.figures(startup_record.record(hold_current=-2e-9, dropout_current=-5e-9))
    hold_larger = startup_post.figures(startup_record.record(hold_current=-5e-9, dropout_current=-2e-9))
    assert dropout_larger["holds"] == 2
    assert dropout_larger["vref_hold_na"] == pytest.approx(5.0, abs=0.01)
    assert hold_larger["vref_hold_na"] == pytest.approx(5.0, abs=0.01)


def test_hold_current_of_either_sign_counts():
    assert startup_post.figures(startup_record.record(hold_current=4e-9))["vref_hold_na"] == pytest.approx(4.0)


def test_no_hold_fails():
    data = startup_record.record()
    data["v(vin)"] = list(data["v(vdd)"])
    with pytest.raises(MeasureError):
        startup_post.figures(data)


def test_missing_current_column_fails(tmp_path):
    data = startup_record.record()
    names = [name for name in data if name != "i(vvref)"]
    path = tmp_path / "startup.dat"
    rows = [" ".join(names)] + [" ".join(f"{data[name][row]:.9e}" for name in names)
                                for row in range(len(data["time"]))]
    path.write_text("\n".join(rows) + "\n")
    assert startup_post.main(["startup_post.py", str(path)]) == 1
