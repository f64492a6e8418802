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
import pulse_figures  # noqa: E402
import uphop  # noqa: E402

# a fall lands 3 ns after it is served (plus 0.5 ns), from its top down to 0.897 V; edges are read
# at their midpoint, 0.05 ns into each 0.1 ns logic edge
DROP, LANDING, EDGE = 3.0, 0.897, 0.05


def pulses(tmp_path, **options):
    path = tmp_path / "pulses.dat"
    path.write_text(pulses_record.pulses(**options))
    return pulse_figures.figures(measure.read_table(str(path), pulse_figures.COLUMNS))


LOAD_OPTIONS = ("fall", "rise", "landing", "excursion", "reach", "extra_edges")


def uphop_run(tmp_path, **options):
    """The pulse figures of --pulses from one run, and the hops at 2 mA of the default runs from a
    record that ends with them."""
    pulse_path, load_path = tmp_path / "pulses.dat", tmp_path / "load.dat"
    pulse_path.write_text(pulses_record.pulses(**{k: v for k, v in options.items() if k not in LOAD_OPTIONS}))
    load_path.write_text(pulses_record.uphop(**options))
    return {**pulse_figures.figures(measure.read_table(str(pulse_path), uphop.COLUMNS)),
            **uphop.load_figures(measure.read_table(str(load_path), uphop.COLUMNS))}


def events(tmp_path, name, **options):
    path = tmp_path / f"{name}.dat"
    path.write_text(pulses_record.pulses(**options))
    return pulse_figures.record_events(measure.read_table(str(path), pulse_figures.COLUMNS))


def early(tmp_path, **options):
    """The bench's early run: the first fall and the pulses up to 100 ns, ending at 0.9 V."""
    return events(tmp_path, "early", pulse_list=pulses_record.PULSES[:5], low_glitches=[], last_rise=False,
                  **options)


def late(tmp_path, **options):
    """The bench's late run: a first fall, the longer pulses, the up-hop and the low glitches."""
    return events(tmp_path, "late", pulse_list=pulses_record.PULSES[5:], **options)


def drop_to_band(top):
    return 0.5 - EDGE + DROP * (top - 0.915) / (top - LANDING)


# ----------------------------------------------------------------------------
# Select pulses
# ----------------------------------------------------------------------------

def test_pulses_known_answer(tmp_path):
    result = pulses(tmp_path)
    assert "search_done" not in result
    assert result["held_code"] == 6
    assert result["activations"] == 1
    assert result["activations_short"] == 0
    assert result["activations_least"] == 1
    assert result["lowest_v"] == pytest.approx(LANDING, abs=1e-4)
    assert result["before_low_v"] == pytest.approx(0.9, abs=1e-4)
    assert result["before_high_v"] == pytest.approx(0.9, abs=1e-4)
    assert result["settle_ns"] == pytest.approx(drop_to_band(1.2), abs=0.05)
    assert result["first_fall_ns"] == pytest.approx(drop_to_band(1.2), abs=0.05)
    assert result["first_fall_landing_v"] == pytest.approx(LANDING, abs=1e-4)
    assert len(result["settle_each_ns"]) == 10
    assert result["glitch_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["glitch_activations"] == 0
    # the 90 ns pulse is served at its armed time, 37 ns after its fall, from 1.2 V
    assert result["late_ns"] == pytest.approx(37 + drop_to_band(1.2), abs=0.05)
    # 0.9 V to 1.2 V over 250 ns enters 1.182 V at 235 ns
    assert result["uphop_settle_ns"] == pytest.approx(235, abs=0.5)
    assert result["uphop_peak_light_v"] == pytest.approx(1.2, abs=1e-4)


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
    result = pulses(tmp_path, overshoot=True)
    assert result["uphop_settle_ns"] == pytest.approx(465, abs=0.5)
    assert result["uphop_peak_light_v"] == pytest.approx(1.24, abs=1e-4)


def test_first_fall_is_the_first_pulse_alone(tmp_path):
    # a late excursion after the first fall moves its figure; one after a later fall does not
    first = pulses(tmp_path, excursion=(0, 0.925))
    later = pulses(tmp_path, excursion=(4, 0.925))
    assert first["first_fall_ns"] == pytest.approx(45.0 - EDGE, abs=0.1)
    assert later["first_fall_ns"] == pytest.approx(drop_to_band(1.2), abs=0.05)


def test_done_is_not_read(tmp_path):
    # a held-code run never searches, so a Done edge moves no figure
    assert pulses(tmp_path, done_at=24.5e-6) == pulses(tmp_path)


def test_pulses_with_a_search_or_without_a_glitch_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="SearchStart rose"):
        pulses(tmp_path, start_at=1.2e-6)
    with pytest.raises(measure.MeasureError, match="SearchStart rose"):
        pulses(tmp_path, start_at=30e-6)
    with pytest.raises(measure.MeasureError, match="glitch"):
        pulses(tmp_path, pulse_list=pulses_record.PULSES[2:])
    with pytest.raises(measure.MeasureError, match="either polarity"):
        pulses(tmp_path, low_glitches=[])
    with pytest.raises(measure.MeasureError, match="90 ns"):
        pulses(tmp_path, pulse_list=[p for p in pulses_record.PULSES if p[1] != 90e-9])


# ----------------------------------------------------------------------------
# Select pulses over several runs
# ----------------------------------------------------------------------------

def test_runs_combine_known_answer(tmp_path):
    result = pulse_figures.combine([early(tmp_path), late(tmp_path)])
    whole = pulses(tmp_path)
    # the late run's own first fall adds one settle, served as any fall from 1.2 V
    assert len(result["settle_each_ns"]) == 11
    assert result["settle_each_ns"][6] == pytest.approx(drop_to_band(1.2), abs=0.05)
    for name in ("held_code", "activations", "activations_short", "activations_least", "late_ns",
                 "lowest_v", "first_fall_ns", "uphop_settle_ns", "uphop_peak_light_v", "glitch_activations"):
        assert result[name] == pytest.approx(whole[name], abs=1e-6), name
    assert len(result["glitch_error_each_pct"]) == 4


def test_runs_combine_worst_and_first_in_either_order(tmp_path):
    # an excursion after the early run's first fall is the fused-code down-hop; one after the late
    # run's first fall only sets the worst settle
    first = pulse_figures.combine([early(tmp_path, excursion=(0, 0.925)), late(tmp_path)])
    second = pulse_figures.combine([early(tmp_path), late(tmp_path, excursion=(0, 0.925))])
    assert first["first_fall_ns"] == pytest.approx(45.0 - EDGE, abs=0.1)
    assert second["first_fall_ns"] == pytest.approx(drop_to_band(1.2), abs=0.05)
    assert first["settle_ns"] == pytest.approx(45.0 - EDGE, abs=0.1)
    assert second["settle_ns"] == pytest.approx(45.0 - EDGE, abs=0.1)
    # the higher level before a pulse, in the early or the late run
    assert pulse_figures.combine([early(tmp_path, before=(2, 0.921)), late(tmp_path)])["before_high_v"] == \
        pytest.approx(0.921, abs=1e-4)
    assert pulse_figures.combine([early(tmp_path), late(tmp_path, before=(2, 0.921))])["before_high_v"] == \
        pytest.approx(0.921, abs=1e-4)


def test_runs_that_do_not_add_up_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no select-pulse run"):
        pulse_figures.combine([])
    # no up-hop, and two: each counted over the runs
    with pytest.raises(measure.MeasureError, match="up-hop at 0.1 mA, not one"):
        pulse_figures.combine([early(tmp_path)])
    with pytest.raises(measure.MeasureError, match="90 ns, not one"):
        pulse_figures.combine([early(tmp_path), early(tmp_path), late(tmp_path)])
    with pytest.raises(measure.MeasureError, match="2 runs end with the up-hop"):
        pulse_figures.combine([early(tmp_path), late(tmp_path), late(tmp_path)])
    with pytest.raises(measure.MeasureError, match="either polarity"):
        pulse_figures.combine([early(tmp_path), late(tmp_path, low_glitches=[])])
    with pytest.raises(measure.MeasureError, match="different dropper codes"):
        pulse_figures.combine([early(tmp_path), late(tmp_path, code=7)])


def test_run_without_a_fall_fails(tmp_path):
    signals = pulses_record.signals_of(pulses_record.pulse_signals())
    signals["v(selecthigh)"] = [(0.0, pulses_record.VDD)]
    path = tmp_path / "flat.dat"
    path.write_text(pulses_record.text(signals))
    with pytest.raises(measure.MeasureError, match="no SelectHigh fall"):
        pulse_figures.record_events(measure.read_table(str(path), pulse_figures.COLUMNS))


# ----------------------------------------------------------------------------
# Up-hop bench
# ----------------------------------------------------------------------------

def test_uphop_known_answer(tmp_path):
    result = uphop_run(tmp_path)
    # the select-pulse figures read the run up to the 2 mA down-hop
    alone = pulses(tmp_path)
    assert {name: result[name] for name in alone} == alone
    # 1.2 V to 0.898 V in 3 ns crosses 0.915 V after 3 x 0.285 / 0.302 ns
    assert result["downhop_settle_ns"] == pytest.approx(3 * 0.285 / 0.302, abs=0.05)
    assert result["downhop_landing_v"] == pytest.approx(0.898, abs=1e-4)
    # 0.9 V to 1.2 V in 50 ns reaches 1.185 V at 47.5 ns
    assert result["uphop_ns"] == pytest.approx(47.5, abs=0.1)
    assert result["peak_v"] == pytest.approx(1.2, abs=1e-4)
    assert result["pass_gate_min_v"] == pytest.approx(0.95, abs=1e-4)


def test_uphop_excursion_after_the_landing(tmp_path):
    # 0.935 V at +20 ns, 0.9 V at +40 ns: below 0.915 V again at +31.4 ns
    assert uphop_run(tmp_path, excursion=0.935)["downhop_settle_ns"] == pytest.approx(20 + 20 * 20 / 35, abs=0.1)


def test_uphop_bad_records_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="1.185"):
        uphop_run(tmp_path, reach=False)
    with pytest.raises(measure.MeasureError, match="SearchStart rose"):
        uphop_run(tmp_path, start_at=1.2e-6)
    # a run that ends low, and a 10 ns low glitch after the up-hop taken for the down-hop
    with pytest.raises(measure.MeasureError, match="last SelectHigh edges"):
        uphop_run(tmp_path, extra_edges=[50e-6])
    with pytest.raises(measure.MeasureError, match="not the 2 mA down-hop"):
        uphop_run(tmp_path, extra_edges=[50e-6, 50.01e-6])
    with pytest.raises(measure.MeasureError, match="glitch"):
        uphop_run(tmp_path, pulse_list=pulses_record.PULSES[2:])
    for name in ("missing_column.dat", "garbled_row.dat"):
        with pytest.raises(measure.MeasureError):
            uphop.load_figures(measure.read_table(os.path.join(HERE, "cases", name), uphop.COLUMNS))


def test_uphop_prints_each_figure_once(tmp_path, capsys):
    measure.print_figures(uphop_run(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert "activations = 1" in lines and "held_code = 6" in lines
    assert sum(line.startswith("uphop_ns = ") for line in lines) == 1
    assert sum(line.startswith("settle_each_ns = ") for line in lines) == 10


def test_uphop_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert uphop.main() == 1
    assert "uphop:" in capsys.readouterr().err
    assert uphop.main(["--pulses"]) == 1
    assert "uphop:" in capsys.readouterr().err


def test_uphop_unknown_argument_fails(capsys):
    assert uphop.main(["--pulse"]) == 1
    assert "--pulses" in capsys.readouterr().err
