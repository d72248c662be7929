import numpy as np
import pytest

from hiplux import auxstart, measure


def cold_start(vh_at=9e-3, vpd_level=0.30):
    """VPD settles at vpd_level, the clock starts at 1 ms, VAUX ramps to 1.3 V at 10 ms."""
    time = np.linspace(0, 12e-3, 12001)
    vpd = np.where(time < 1e-3, vpd_level * time / 1e-3, vpd_level)
    clock = (time > 1e-3) & (np.floor((time - 1e-3) / 0.1e-3) % 2 == 0)
    ph1a = np.where(clock, vpd, 0.0)
    vaux = 1.3 * np.clip(time / 10e-3, 0, 1)
    above_vh = np.where(time > vh_at, 1.2, 0.0)
    return time, {"vpd": vpd, "vaux": vaux, "ph1a": ph1a, "above_vh": above_vh}


def test_known_cold_start():
    time, signals = cold_start()
    result = auxstart.figures(time, signals, vmpp=0.28)
    assert result["t_clk_ms"] == pytest.approx(1.0, abs=0.01)
    assert result["vpd_mean_v"] == pytest.approx(0.30, abs=1e-4)
    assert result["track_mv"] == pytest.approx(20.0, abs=0.2)
    assert result["t_vh_ms"] == pytest.approx(9.0, abs=0.01)


def test_vpd_under_the_maximum_power_point_is_negative():
    time, signals = cold_start(vpd_level=0.25)
    result = auxstart.figures(time, signals, vmpp=0.28)
    assert result["track_mv"] == pytest.approx(-30.0, abs=0.2)


def test_vh_waits_for_the_rail():
    # ABOVE_VH high at 2 ms while VAUX is still at 0.26 V: the crossing is VAUX at 1.1 V
    time, signals = cold_start(vh_at=2e-3)
    result = auxstart.figures(time, signals, vmpp=0.28)
    assert result["t_vh_ms"] == pytest.approx(1.1 / 1.3 * 10, abs=0.01)


def test_rail_that_never_reaches_vh_has_no_time():
    time, signals = cold_start()
    signals["vaux"] = 0.6 * signals["vaux"]
    result = auxstart.figures(time, signals, vmpp=0.28)
    assert result["t_vh_ms"] is None


def test_clock_that_never_runs_fails():
    time, signals = cold_start()
    signals["ph1a"] = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError):
        auxstart.figures(time, signals, vmpp=0.28)


def test_missing_signal_fails():
    time, signals = cold_start()
    del signals["above_vh"]
    with pytest.raises(measure.MeasurementError):
        auxstart.figures(time, signals, vmpp=0.28)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "auxstart.txt"
    path.write_text("0 0.1 0 0.2\n1e-6 nan\n")
    with pytest.raises(measure.MeasurementError):
        measure.load_columns(path, auxstart.NAMES)
