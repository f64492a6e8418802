# ============================================================================
# test_pulses.py  known answers and bad input for the pulse and up-hop figures
# ============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import measure  # noqa: E402
import pulses_record  # noqa: E402
import select_pulses_post  # noqa: E402
import uphop_post  # noqa: E402

# a fall lands 3 ns after it is served (plus 0.5 ns), from its top down to 0.897 V; edges are read
# at their midpoint, 0.05 ns into each 0.1 ns logic edge
DROP, LANDING, EDGE = 3.0, 0.897, 0.05


def pulses(tmp_path, **options):
    path = tmp_path / "select_pulses.dat"
    path.write_text(pulses_record.pulses(**options))
    return select_pulses_post.figures(measure.read_table(str(path), select_pulses_post.COLUMNS))


def uphop(tmp_path, **options):
    path = tmp_path / "uphop.dat"
    path.write_text(pulses_record.uphop(**options))
    return uphop_post.figures(measure.read_table(str(path), uphop_post.COLUMNS))


def drop_to_band(top):
    return 0.5 - EDGE + DROP * (top - 0.915) / (top - LANDING)


# ----------------------------------------------------------------------------
# Select pulses
# ----------------------------------------------------------------------------

def test_pulses_known_answer(tmp_path):
    result = pulses(tmp_path)
    assert result["search_done"] == 1
    assert result["code"] == 6
    assert result["activations"] == 1
    assert result["activations_short"] == 0
    assert result["activations_least"] == 1
    assert result["lowest_v"] == pytest.approx(LANDING, abs=1e-4)
    assert result["before_low_v"] == pytest.approx(0.9, abs=1e-4)
    assert result["before_high_v"] == pytest.approx(0.9, abs=1e-4)
    assert result["settle_ns"] == pytest.approx(drop_to_band(1.2), abs=0.05)
    assert len(result["settle_each_ns"]) == 10
    assert result["glitch_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["glitch_activations"] == 0
    # the 90 ns pulse is served at its armed time, 37 ns after its fall, from 1.2 V
    assert result["late_ns"] == pytest.approx(37 + drop_to_band(1.2), abs=0.05)
    # 0.9 V to 1.2 V over 250 ns enters 1.182 V at 235 ns
    assert result["uphop_settle_ns"] == pytest.approx(235, abs=0.5)


def test_pending_fall_is_timed_from_the_armed_time(tmp_path):
    # the 20 ns pulse fires at its armed time, 107 ns after its fall: its settle counts from there
    each = pulses(tmp_path)["settle_each_ns"]
    assert each[3] == pytest.approx(drop_to_band(1.2), abs=0.05)
    assert each[2] == pytest.approx(0.0, abs=1e-6)


def test_late_excursion_sets_the_settle_in_either_order(tmp_path):
    # 0.925 V at +30 ns, back to 0.905 V at +60 ns: inside the band again at +45 ns
    early = pulses(tmp_path, excursion=(4, 0.925))
    late = pulses(tmp_path, excursion=(9, 0.925))
    assert early["settle_ns"] == pytest.approx(45.0 - EDGE, abs=0.1)
    assert late["settle_ns"] == pytest.approx(45.0 - EDGE, abs=0.1)


def test_activation_counts(tmp_path):
    assert pulses(tmp_path, fire_short=True)["activations_short"] == 1
    assert pulses(tmp_path, skip=5)["activations_least"] == 0
    assert pulses(tmp_path, twice=4)["activations"] == 2


def test_glitch_error_in_either_order(tmp_path):
    # 1.188 V is 1 % below 1.2 V; the figure is the worst glitch whichever comes first
    first = pulses(tmp_path, glitch_dip=(0, 1.188))
    second = pulses(tmp_path, glitch_dip=(1, 1.188))
    assert first["glitch_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert second["glitch_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert first["glitch_activations"] == 0


def test_glitch_activations_count_the_raiser_and_the_dropper(tmp_path):
    assert pulses(tmp_path, glitch_raise=1)["glitch_activations"] == 1
    # a fired 1 ns high glitch at 0.9 V counts as the dropper's
    assert pulses(tmp_path, fire_short=True)["glitch_activations"] == 1


def test_level_before_a_pulse_in_either_direction(tmp_path):
    high = pulses(tmp_path, before=(6, 0.921))
    low = pulses(tmp_path, before=(3, 0.881))
    assert high["before_high_v"] == pytest.approx(0.921, abs=1e-4)
    assert high["before_low_v"] == pytest.approx(0.9, abs=1e-4)
    assert low["before_low_v"] == pytest.approx(0.881, abs=1e-4)


def test_uphop_overshoot_counts_until_it_returns(tmp_path):
    # 1.24 V at +300 ns, 1.2 V at +600 ns: back under 1.218 V at +465 ns
    assert pulses(tmp_path, overshoot=True)["uphop_settle_ns"] == pytest.approx(465, abs=0.5)


def test_search_without_done_or_with_a_late_done(tmp_path):
    # the pulses are still timed at the kept codes; a Done after 23 clocks does not count
    missing = pulses(tmp_path, done_at=None)
    late = pulses(tmp_path, done_at=24.5e-6)
    assert missing["search_done"] == 0
    assert late["search_done"] == 0
    assert missing["settle_ns"] == pytest.approx(drop_to_band(1.2), abs=0.05)


def test_pulses_without_search_or_glitch_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="SearchStart"):
        pulses(tmp_path, start_at=None)
    with pytest.raises(measure.MeasureError, match="during the search"):
        pulses(tmp_path, start_at=3e-6)
    with pytest.raises(measure.MeasureError, match="glitch"):
        pulses(tmp_path, pulse_list=pulses_record.PULSES[2:])
    with pytest.raises(measure.MeasureError, match="either polarity"):
        pulses(tmp_path, low_glitches=[])
    with pytest.raises(measure.MeasureError, match="90 ns"):
        pulses(tmp_path, pulse_list=[p for p in pulses_record.PULSES if p[1] != 90e-9])


# ----------------------------------------------------------------------------
# Up-hop bench
# ----------------------------------------------------------------------------

def test_uphop_known_answer(tmp_path):
    result = uphop(tmp_path)
    # 1.2 V to 0.898 V in 3 ns crosses 0.915 V after 3 x 0.285 / 0.302 ns
    assert result["downhop_settle_ns"] == pytest.approx(3 * 0.285 / 0.302, abs=0.05)
    assert result["downhop_landing_v"] == pytest.approx(0.898, abs=1e-4)
    # 0.9 V to 1.2 V in 50 ns reaches 1.185 V at 47.5 ns
    assert result["uphop_ns"] == pytest.approx(47.5, abs=0.1)
    assert result["peak_v"] == pytest.approx(1.2, abs=1e-4)
    assert result["pass_gate_min_v"] == pytest.approx(0.95, abs=1e-4)


def test_uphop_excursion_after_the_landing(tmp_path):
    # 0.935 V at +20 ns, 0.9 V at +40 ns: below 0.915 V again at +31.4 ns
    assert uphop(tmp_path, excursion=0.935)["downhop_settle_ns"] == pytest.approx(20 + 20 * 20 / 35, abs=0.1)


def test_uphop_bad_records_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="1.185"):
        uphop(tmp_path, reach=False)
    with pytest.raises(measure.MeasureError, match="SearchStart"):
        uphop(tmp_path, start_at=None)
    with pytest.raises(measure.MeasureError, match="during the search"):
        uphop(tmp_path, start_at=13e-6)
    assert uphop(tmp_path, done_at=None)["search_done"] == 0
    assert uphop(tmp_path)["search_done"] == 1
    assert uphop_post.main(["uphop_post.py", os.path.join(HERE, "cases", "missing_column.dat")]) == 1
    assert select_pulses_post.main(["select_pulses_post.py", os.path.join(HERE, "cases", "garbled_row.dat")]) == 1
