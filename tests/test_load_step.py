# ============================================================================
# test_load_step.py  known answers and bad input for the load-step figures
# ============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import load_step_post  # noqa: E402
import load_step_record  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def test_known_answers():
    result = load_step_post.figures(load_step_record.record())
    assert result["level_light_v"] == pytest.approx(0.900, abs=1e-4)
    assert result["level_heavy_v"] == pytest.approx(0.899, abs=1e-4)
    assert result["droop_mv"] == pytest.approx(390.0, abs=0.5)
    assert result["overshoot_mv"] == pytest.approx(320.0, abs=0.5)
    assert result["load_settle_ns"] == pytest.approx(2500.0, abs=10)
    assert result["release_settle_ns"] == pytest.approx(2000.0, abs=10)
    assert result["regulation_mv_per_ma"] == pytest.approx(1.0 / 1.9, abs=0.01)


def test_droop_and_overshoot_are_not_swapped():
    result = load_step_post.figures(load_step_record.record(droop=0.100, overshoot=0.250))
    assert result["droop_mv"] == pytest.approx(100.0, abs=0.5)
    assert result["overshoot_mv"] == pytest.approx(250.0, abs=0.5)


def test_settle_times_in_both_orders():
    slow_load = load_step_post.figures(load_step_record.record(load_settle=3e-6, release_settle=1e-6))
    slow_release = load_step_post.figures(load_step_record.record(load_settle=1e-6, release_settle=3e-6))
    assert slow_load["load_settle_ns"] == pytest.approx(3000.0, abs=10)
    assert slow_load["release_settle_ns"] == pytest.approx(1000.0, abs=10)
    assert slow_release["load_settle_ns"] == pytest.approx(1000.0, abs=10)
    assert slow_release["release_settle_ns"] == pytest.approx(3000.0, abs=10)


def test_a_short_run_fails():
    with pytest.raises(MeasureError):
        load_step_post.figures(load_step_record.record(end=17e-6))


def test_still_moving_at_the_end_fails():
    with pytest.raises(MeasureError):
        load_step_post.figures(load_step_record.record(release_settle=5.95e-6))


@pytest.mark.parametrize("name", ["garbled_number.dat", "missing_column.dat", "nan_value.dat", "time_backwards.dat"])
def test_bad_files_fail(name):
    assert load_step_post.main(["load_step_post", os.path.join(CASES, name)]) == 1


def test_missing_file_fails(tmp_path):
    assert load_step_post.main(["load_step_post", str(tmp_path / "none.dat")]) == 1
