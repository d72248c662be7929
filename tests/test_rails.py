from pathlib import Path

import numpy as np
import pytest

from hiplux import measure, rails


def detector(vaux, trip, edge):
    """Output of a rail detector on VAUX: at the rail above its trip, 0 V below."""
    return np.where(vaux > trip, vaux, 0.0) if edge == "rise" else np.where(vaux >= trip, vaux, 0.0)


RISE = np.round(np.arange(0.7, 1.8001, 0.002), 6)
FALL = RISE[::-1]


def test_rising_and_falling_trips():
    assert rails.trip(RISE, detector(RISE, 1.101, "rise"), "rise") == pytest.approx(1.101, abs=2e-3)
    assert rails.trip(FALL, detector(FALL, 1.053, "fall"), "fall") == pytest.approx(1.053, abs=2e-3)


def test_trip_is_read_at_half_of_the_swept_rail():
    # an output that only reaches 0.4 of VAUX never crosses its own logic threshold
    with pytest.raises(measure.MeasurementError):
        rails.trip(RISE, 0.4 * detector(RISE, 1.101, "rise"), "rise")


@pytest.mark.parametrize("vaux, output, edge", [
    (FALL, detector(FALL, 1.1, "fall"), "rise"),
    (RISE, detector(RISE, 1.1, "rise"), "fall"),
    (RISE, np.zeros_like(RISE), "rise"),
    (RISE, np.where(RISE < 1.1, RISE, 0.0), "rise"),
    (RISE, np.where(RISE > 1.1, RISE, np.nan), "rise"),
    (RISE[:3], RISE[:2], "rise"),
])
def test_garbled_sweeps_fail(vaux, output, edge):
    with pytest.raises(measure.MeasurementError):
        rails.trip(vaux, output, edge)


def write_sweep(folder, name, vaux, trips, edge):
    columns = [vaux] + [detector(vaux, trips[output], edge) for output in rails.RAIL_OUTPUTS]
    data = np.column_stack([array for column in columns for array in (vaux, column)])
    np.savetxt(folder / name, data)


LEVELS = {
    "dim": {"rise": {"above_vl": 1.10, "above_vh": 1.30, "above_min": 0.95},
            "fall": {"above_vl": 1.06, "above_vh": 1.26, "above_min": 0.92}},
    "bright": {"rise": {"above_vl": 1.40, "above_vh": 1.60, "above_min": 0.95},
               "fall": {"above_vl": 1.36, "above_vh": 1.56, "above_min": 0.92}},
}


def write_levels(folder, levels=LEVELS):
    for mode, edges in levels.items():
        for edge, trips in edges.items():
            write_sweep(folder, f"levels_{mode}_{edge}.txt", RISE if edge == "rise" else FALL, trips, edge)


def test_a_toggling_output_is_read_at_its_first_crossing_and_counted():
    toggling = np.where(((RISE > 1.439) & (RISE < 1.445)) | (RISE > 1.449), RISE, 0.0)
    assert rails.trip(RISE, toggling, "rise") == pytest.approx(1.44, abs=2e-3)
    assert rails.toggles(RISE, toggling) == 2
    assert rails.toggles(RISE, detector(RISE, 1.1, "rise")) == 0
    toggling = np.where(((FALL > 1.439) & (FALL < 1.445)) | (FALL > 1.449), FALL, 0.0)
    assert rails.trip(FALL, toggling, "fall") == pytest.approx(1.449, abs=2e-3)


def test_brownout_margin_between_falling_trips(tmp_path):
    write_levels(tmp_path)
    results, errors = rails.level_figures(tmp_path)
    assert errors == []
    assert results["min_fall_v"] == pytest.approx(0.92, abs=2e-3)
    assert results["vl_dim_fall_v"] == pytest.approx(1.06, abs=2e-3)
    assert results["min_margin_v"] == pytest.approx(0.14, abs=3e-3)
    assert results["vl_dim_v"] == pytest.approx(1.10, abs=2e-3)
    assert results["min_rise_v"] == pytest.approx(0.95, abs=2e-3)
    assert results["vh_bright_v"] == pytest.approx(1.60, abs=2e-3)
    assert results["vl_bright_fall_v"] == pytest.approx(1.36, abs=2e-3)
    assert results["extra_crossings"] == 0


def test_a_missing_sweep_fails(tmp_path):
    write_levels(tmp_path)
    (tmp_path / "levels_dim_fall.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        rails.level_figures(tmp_path)


def test_a_dim_falling_sweep_that_never_trips_leaves_no_margin(tmp_path):
    levels = {mode: {edge: dict(trips) for edge, trips in edges.items()} for mode, edges in LEVELS.items()}
    levels["dim"]["fall"]["above_min"] = 0.5
    write_levels(tmp_path, levels)
    results, errors = rails.level_figures(tmp_path)
    assert "min_margin_v" not in results
    assert any(error.startswith("min_fall_v") for error in errors)


def latch_run(enable_at=0.5e-3, clears=()):
    """The latch bench's VAUX, and a main enable set at enable_at and cleared at the given times."""
    points = [(0, 0), (0.3e-3, 1.45), (2.0e-3, 1.45), (2.4e-3, 1.02), (4.0e-3, 1.02), (4.4e-3, 1.45),
              (6.0e-3, 1.45), (6.4e-3, 1.02), (8.0e-3, 1.02), (8.4e-3, 1.45), (10.0e-3, 1.45),
              (10.4e-3, 0.8), (16.0e-3, 0.8)]
    time = np.linspace(0, 16e-3, 16001)
    vaux = np.interp(time, *zip(*points))
    enabled = time > enable_at
    for start, stop in clears:
        enabled &= ~((time > start) & (time < stop))
    return time, vaux, np.where(enabled, vaux, 0.0)


def test_latch_holds_through_dips_and_clears_in_the_brownout():
    time, vaux, main_en = latch_run(clears=[(11e-3, 16.1e-3)])
    assert rails.latch_figures(time, vaux, main_en) == {
        "enable_before_dip": 1, "dim_clears": 0, "brownout_clears": 1}


def test_latch_counts_a_clear_in_a_dim_dip():
    time, vaux, main_en = latch_run(clears=[(3e-3, 4.5e-3), (11e-3, 16.1e-3)])
    assert rails.latch_figures(time, vaux, main_en)["dim_clears"] == 1


def test_latch_that_holds_in_the_brownout_has_no_clear():
    # held, VAUX at 0.8 V is still above the 0.7 V logic level
    time, vaux, main_en = latch_run()
    assert rails.latch_figures(time, vaux, main_en)["brownout_clears"] == 0


def test_latch_set_only_after_the_first_dip_has_no_figure():
    time, vaux, main_en = latch_run(enable_at=5e-3, clears=[(11e-3, 16.1e-3)])
    assert rails.latch_figures(time, vaux, main_en)["enable_before_dip"] == 0
    time, vaux, main_en = latch_run(enable_at=20e-3)
    assert rails.latch_figures(time, vaux, main_en)["enable_before_dip"] == 0


def test_latch_post_fails_without_the_enable(tmp_path, monkeypatch, capsys):
    time, vaux, main_en = latch_run(enable_at=20e-3)
    np.savetxt(tmp_path / "latch.txt", np.column_stack([time, vaux, time, main_en]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasurementError):
        rails.main(["rails", "latch"])
    assert "dim_clears" not in capsys.readouterr().out


def ramp_run(wr2_falls=(15e-3,), enable_at=0.5e-3, clears=(), vpd_end=0.34):
    time = np.linspace(0, 27e-3, 27001)
    vpd = np.interp(time, [0, 0.3e-3, 5e-3, 25e-3, 27e-3], [0, 0.40, 0.40, vpd_end, vpd_end])
    vaux = np.interp(time, [0, 0.3e-3, 3e-3, 3.5e-3], [0, 1.45, 1.45, 1.3])
    wr2 = np.ones_like(time)
    for index, fall in enumerate(wr2_falls):
        wr2 = np.where(time > fall, float(index % 2), wr2)
    enabled = time > enable_at
    for start, stop in clears:
        enabled &= ~((time > start) & (time < stop))
    signals = {"vpd": vpd, "vaux": vaux, "main_en": np.where(enabled, vaux, 0.0),
               "wr0": vaux, "wr1": vaux, "wr2": wr2 * vaux, "wr3": np.zeros_like(time)}
    return time, signals


def test_ramp_with_one_wr2_edge():
    time, signals = ramp_run()
    result = rails.ramp_figures(time, signals)
    assert result["wr2_changes"] == 1
    assert result["en_clears"] == 0
    assert result["ramp_ms"] == pytest.approx(6.67, abs=0.01)


def test_ramp_with_ld370_stuck_has_no_edge():
    time, signals = ramp_run(wr2_falls=())
    assert rails.ramp_figures(time, signals)["wr2_changes"] == 0


def test_ramp_with_two_edges():
    time, signals = ramp_run(wr2_falls=(14e-3, 15e-3, 30e-3))
    assert rails.ramp_figures(time, signals)["wr2_changes"] == 2


def test_ramp_edge_after_vpd_is_below_the_window_does_not_count():
    time, signals = ramp_run(wr2_falls=(26e-3,))
    assert rails.ramp_figures(time, signals)["wr2_changes"] == 0


def test_ramp_counts_enable_clears():
    time, signals = ramp_run(clears=[(16e-3, 17e-3)])
    assert rails.ramp_figures(time, signals)["en_clears"] == 1


@pytest.mark.parametrize("change", [dict(enable_at=12e-3), dict(vpd_end=0.365)])
def test_ramp_without_its_preconditions_has_no_figure(change):
    time, signals = ramp_run(**change)
    with pytest.raises(measure.MeasurementError):
        rails.ramp_figures(time, signals)


def test_post_refuses_an_unknown_bench():
    with pytest.raises(SystemExit):
        rails.main(["rails", "efficiency"])


ROOT = Path(__file__).resolve().parent.parent


def wrdata_lines(deck):
    return [line.split()[1:] for line in (ROOT / "benches" / deck).read_text().splitlines()
            if line.startswith("wrdata")]


def test_the_decks_write_what_the_post_script_reads():
    levels = {line[0]: line[1:] for line in wrdata_lines("vlvh_levels.sp")}
    assert sorted(levels) == sorted(f"levels_{mode}_{edge}.txt" for mode in ("dim", "bright")
                                    for edge in ("rise", "fall"))
    assert all(len(vectors) == 1 + len(rails.RAIL_OUTPUTS) for vectors in levels.values())
    assert wrdata_lines("latch.sp") == [["latch.txt", "v(vaux)", "v(main_en)"]]
    assert wrdata_lines("ramp.sp") == [["ramp.txt"] + [f"v({name})" for name in rails.RAMP_SIGNALS]]


def test_levels_post_prints_the_margin(tmp_path, monkeypatch, capsys):
    write_levels(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rails.main(["rails", "levels"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["min_margin_v"]) == pytest.approx(0.14, abs=3e-3)


def test_ramp_post_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasurementError):
        rails.main(["rails", "ramp"])


def test_latch_run_without_a_brownout_is_garbled():
    time, vaux, main_en = latch_run()
    vaux = np.maximum(vaux, 1.0)
    with pytest.raises(measure.MeasurementError):
        rails.latch_figures(time, vaux, main_en)
