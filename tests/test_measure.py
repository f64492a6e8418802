# ============================================================================
# test_measure.py  known answers and bad input for the bench measurements
# ============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import measure  # noqa: E402
import system_post  # noqa: E402
import system_record  # noqa: E402

CASES = os.path.join(HERE, "cases")


# ----------------------------------------------------------------------------
# Waveform operations
# ----------------------------------------------------------------------------

def test_crossings_direction():
    time = [0.0, 1.0, 2.0]
    ramp_up, ramp_down = [0.0, 1.0, 1.0], [1.0, 0.0, 0.0]
    assert measure.crossings(time, ramp_up, 0.25, +1) == pytest.approx([0.25])
    assert measure.crossings(time, ramp_up, 0.25, -1) == []
    assert measure.crossings(time, ramp_down, 0.25, -1) == pytest.approx([0.75])
    assert measure.crossings(time, ramp_down, 0.25, +1) == []


def test_mean_and_extremes():
    time, values = [0.0, 1.0, 2.0], [0.0, 2.0, 0.0]
    assert measure.mean(time, values, 0.0, 2.0) == pytest.approx(1.0)
    assert measure.mean(time, values, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.highest(time, values, 0.0, 2.0) == pytest.approx(2.0)
    assert measure.lowest(time, values, 0.5, 1.5) == pytest.approx(1.0)


def test_settle_time_known_answer():
    time = [0.0, 10.0, 20.0, 30.0]
    values = [1.2, 0.9, 0.9, 0.9]
    # enters 0.885..0.915 where the ramp passes 0.915: t = 9.5
    assert measure.settle_time(time, values, 0.0, 30.0, 0.885, 0.915) == pytest.approx(9.5)
    assert measure.settle_time(time, values, 0.0, 5.0, 0.885, 0.915) is None


def test_settle_time_counts_a_late_excursion():
    time = [0.0, 10.0, 12.0, 14.0, 30.0]
    values = [1.2, 0.9, 0.86, 0.9, 0.9]
    settled = measure.settle_time(time, values, 0.0, 30.0, 0.885, 0.915)
    assert settled == pytest.approx(12.0 + 2.0 * 25 / 40)


def test_undershoot_never_negative():
    time, values = [0.0, 1.0, 2.0], [0.95, 0.93, 0.94]
    assert measure.undershoot_mv(time, values, 0.0, 2.0, 0.9) == 0.0
    assert measure.undershoot_mv(time, [0.95, 0.88, 0.9], 0.0, 2.0, 0.9) == pytest.approx(20.0)


def test_word_msb_first():
    assert measure.word([1, 0, 0, 0]) == 8
    assert measure.word([0, 0, 0, 1]) == 1


# ----------------------------------------------------------------------------
# System bench figures
# ----------------------------------------------------------------------------

def figures(tmp_path, **options):
    path = tmp_path / "system.dat"
    path.write_text(system_record.record(**options))
    return system_post.figures(measure.read_table(str(path), system_post.COLUMNS))


def test_system_known_answer(tmp_path):
    result = figures(tmp_path)
    assert result["function"] == 1
    assert result["code"] == 5
    assert result["raise_code"] == 11
    assert result["undershoot_mv"] == pytest.approx(7.0, abs=0.3)
    assert result["undershoot_untrimmed_mv"] == pytest.approx(40.0, abs=0.3)
    assert result["landing_v"] == pytest.approx(0.893, abs=1e-4)
    assert result["lowest_v"] == pytest.approx(0.893, abs=1e-4)
    # 1.2 V to 0.915 V of a 4 ns ramp to 0.893 V, timed from the logic's select 3.5 ns before the level
    assert result["downhop_ns"] == pytest.approx(3.5 + 4.0 * 0.285 / 0.307, abs=0.06)
    assert result["done_clocks"] == pytest.approx(21.3, abs=0.01)
    assert result["raise_peak_v"] == pytest.approx(1.205, abs=1e-4)
    assert result["raise_held_v"] == pytest.approx(1.2, abs=1e-3)
    # 0.9 V to 1.205 V in 5 ns enters 1.182 V after 5 x 0.282 / 0.305 ns; the up-hops at 1 and 2 mA are
    # timed from the middle of the 0.1 ns SelectHigh edge, the 0.1 mA one from the logic's select 3.5 ns
    # before the level
    assert result["uphop_settle_ns"] == pytest.approx(3.5 + 5 * 0.282 / 0.305 - 0.05, abs=0.06)
    assert result["uphop_peak_v"] == pytest.approx(1.205, abs=1e-4)
    assert len(result["uphop_settle_each_ns"]) == 3


def test_system_picks_the_verification_hop_in_either_order(tmp_path):
    deep_last = figures(tmp_path, trial_landings=(0.880, 0.899, 0.899, 0.899), verify_landing=0.875)
    shallow_last = figures(tmp_path, trial_landings=(0.880, 0.875, 0.875, 0.875), verify_landing=0.899)
    assert deep_last["undershoot_mv"] == pytest.approx(25.0, abs=0.3)
    assert shallow_last["undershoot_mv"] == pytest.approx(1.0, abs=0.3)


def test_system_uphop_picks_the_worst_load_in_either_order(tmp_path):
    # a 1.230 V peak that falls to 1.2 V over 30 ns is back under 1.218 V 12 ns after it; the
    # 0.1 mA up-hop is the raise verification, timed from the logic's select 3.5 ns before the level
    first = figures(tmp_path, uphops=((1.230, 1.2), (1.205, 1.2), (1.205, 1.2)))
    last = figures(tmp_path, uphops=((1.205, 1.2), (1.205, 1.2), (1.230, 1.2)))
    assert first["uphop_settle_ns"] == pytest.approx(3.5 + 5 + 12, abs=0.06)
    assert last["uphop_settle_ns"] == pytest.approx(5 + 12 - 0.05, abs=0.01)
    for result in (first, last):
        assert result["uphop_peak_v"] == pytest.approx(1.230, abs=1e-4)
    # an up-hop at 1 mA that holds 1.17 V never settles: the whole 1 us to the next fall counts
    low = figures(tmp_path, uphops=((1.205, 1.2), (1.205, 1.17), (1.205, 1.2)))
    assert low["uphop_settle_ns"] == pytest.approx(1000, abs=0.1)


def test_system_function_fails_on_each_cause(tmp_path):
    assert figures(tmp_path, verify_landing=0.865)["function"] == 0
    assert figures(tmp_path, verify_landing=0.925)["function"] == 0
    assert figures(tmp_path, late_dip=0.860)["function"] == 0
    assert figures(tmp_path, done_at=26.2e-6 + 0.1e-6)["function"] == 0
    assert figures(tmp_path, done_at=None)["function"] == 0
    assert figures(tmp_path, final=1.17)["function"] == 0
    assert figures(tmp_path, uphops=((1.225, 1.2), (1.205, 1.2), (1.205, 1.2)))["function"] == 0
    assert figures(tmp_path, uphops=((1.205, 1.18), (1.205, 1.2), (1.205, 1.2)))["function"] == 0


def test_surge_after_landing_counts_in_downhop_only(tmp_path):
    result = figures(tmp_path, surge=0.925)
    assert result["function"] == 1
    assert result["landing_v"] == pytest.approx(0.893, abs=1e-4)
    # back under 0.915 V 1 us after the surge peak at +200 ns, timed from the select 3.5 ns earlier
    assert result["downhop_ns"] == pytest.approx(3.5 + 200 + 800 * 10 / 25, abs=2)


def test_no_strobe_reads_the_landing_late(tmp_path):
    # a hop that never strobed is judged 50 ns after the select fall, 46.5 ns after the level's, when this
    # one has recovered most of the way to 0.9 V
    result = figures(tmp_path, verify_landing=0.925, last_strobe=False)
    assert result["landing_v"] == pytest.approx(0.925 - 0.025 * 42.5 / 50, abs=1e-4)
    assert figures(tmp_path, verify_landing=0.925)["landing_v"] == pytest.approx(0.925 - 0.025 * 6 / 50, abs=1e-4)


def test_tap_error_takes_the_worse_tap_in_either_order(tmp_path):
    low_worse = figures(tmp_path, strobe_tap_errors=((0.004, 0.001),))
    high_worse = figures(tmp_path, strobe_tap_errors=((0.001, -0.004),))
    assert max(low_worse["tap_error_mv"]) == pytest.approx(4.0, abs=0.05)
    assert max(high_worse["tap_error_mv"]) == pytest.approx(4.0, abs=0.05)
    assert len(low_worse["tap_error_mv"]) == 10


def test_tap_error_uses_the_ratio_of_the_level(tmp_path):
    # with no error added, the strobes at both levels read zero against their own level's ratios
    assert max(figures(tmp_path)["tap_error_mv"]) == pytest.approx(0.0, abs=0.01)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled_number.dat", "garbled_row.dat", "nan_value.dat",
                                  "missing_column.dat", "time_backwards.dat", "absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name), ["v(vddint)"])


def test_post_script_exits_nonzero_on_bad_input(capsys):
    assert system_post.main(["system_post.py", os.path.join(CASES, "missing_column.dat")]) == 1
    assert "lacks" in capsys.readouterr().err


def test_post_script_needs_one_searchstart(tmp_path):
    text = system_record.record().replace("v(searchstart)", "v(unused)", 1)
    path = tmp_path / "system.dat"
    path.write_text(text)
    assert system_post.main(["system_post.py", str(path)]) == 1


# ----------------------------------------------------------------------------
# Simulator runs
# ----------------------------------------------------------------------------

def finished(code, out, err=""):
    return subprocess.CompletedProcess(["ngspice"], code, out, err)


def test_check_run_keeps_the_log(tmp_path):
    log = measure.check_run(str(tmp_path), "hop", finished(0, "tran done\n"))
    assert log == "tran done\n"
    assert (tmp_path / "hop.log").read_text() == "tran done\n"


@pytest.mark.parametrize("run", [finished(1, "tran done\n"), finished(0, "Error: unknown subckt\n"),
                                 finished(0, "ok\n", "doAnalyses: TRAN:  Timestep too small\n"),
                                 finished(0, "simulation(s) aborted\n")])
def test_check_run_fails_on_a_failed_simulation(tmp_path, run):
    with pytest.raises(measure.MeasureError):
        measure.check_run(str(tmp_path), "hop", run)
    assert (tmp_path / "hop.log").exists()
