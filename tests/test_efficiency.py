import numpy as np
import pytest

from hiplux import efficiency, measure


def run(enable_at=1e-3, stop=5e-3, iout=0.4e-6, aux_period=0.5e-3):
    time = np.linspace(0, stop, 50001)
    vaux = 1.5 + 0.1 * np.sign(np.sin(2 * np.pi * time / aux_period))
    signals = {
        "vaux": vaux,
        "main_en": np.where(time > enable_at, vaux, 0.0),
        "iout": np.where(time > enable_at, iout, -1e-9),
        "vpd": 0.395 + 0.01 * np.sin(2 * np.pi * 30e3 * time),
        "stop": np.where(np.sin(2 * np.pi * time / aux_period) > 0, vaux, 0.0),
    }
    # WR4: the three lower detectors high
    for index in range(4):
        signals[f"wr{index}"] = vaux if index < 3 else np.zeros_like(time)
    return time, signals


def test_efficiency_of_known_output():
    time, signals = run()
    result = efficiency.figures(time, signals, vdd=1.2, pmpp=1e-6, vmpp=0.395)
    assert result["eff_pct"] == pytest.approx(48.0, rel=1e-3)
    assert result["vpd_ripple_mv"] == pytest.approx(20.0, rel=0.02)
    assert result["vpd_mean_v"] == pytest.approx(0.395, abs=1e-3)
    assert result["vaux_min_v"] == pytest.approx(1.4, abs=1e-6)
    assert result["main_duty_pct"] == pytest.approx(100.0)
    assert result["t_enable_ms"] == pytest.approx(1.0, abs=1e-3)


def test_window_starts_after_settling_on_aux_cycles():
    time, signals = run(enable_at=1e-3)
    t_enable, start, stop = efficiency.steady_window(time, signals)
    assert t_enable == pytest.approx(1e-3, abs=1e-6)
    assert start == pytest.approx(2.25e-3, abs=1e-6)
    assert stop == pytest.approx(4.75e-3, abs=1e-6)


def test_window_without_aux_cycles_fails():
    time, signals = run(enable_at=1e-3)
    signals["stop"] = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError):
        efficiency.steady_window(time, signals)


def test_window_with_one_aux_restart_fails():
    time, signals = run(enable_at=1e-3, stop=2.7e-3)
    with pytest.raises(measure.MeasurementError):
        efficiency.steady_window(time, signals)


def test_output_power_counts_the_aux_recharge():
    # the output drops while the aux pump recharges VAUX (STOP low): a quarter of each cycle
    # at half the current, so whole cycles give 7/8 of the full output
    time, signals = run()
    recharge = (signals["stop"] == 0) & (time > 1e-3) & ((time % 0.5e-3) >= 0.25e-3) & ((time % 0.5e-3) < 0.375e-3)
    signals["iout"] = np.where(recharge, 0.2e-6, signals["iout"])
    result = efficiency.figures(time, signals, vdd=1.2, pmpp=1e-6, vmpp=0.395)
    assert result["eff_pct"] == pytest.approx(48.0 * 7 / 8, rel=2e-3)


def test_duty_counts_the_main_enable_off_time():
    time, signals = run()
    signals["main_en"] = np.where((time > 1e-3) & ((time % 0.5e-3) < 0.375e-3), signals["vaux"], 0.0)
    signals["main_en"][time < 1e-3] = 0
    signals["main_en"][(time > 1e-3) & (time < 1.01e-3)] = 1.5
    result = efficiency.figures(time, signals, vdd=1.2, pmpp=1e-6, vmpp=0.395)
    assert result["main_duty_pct"] == pytest.approx(75.0, abs=1.0)


def test_never_enabled_fails():
    time, signals = run()
    signals["main_en"] = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError):
        efficiency.figures(time, signals, vdd=1.2, pmpp=1e-6, vmpp=0.395)


def test_enabled_too_late_fails():
    time, signals = run(enable_at=4.5e-3)
    with pytest.raises(measure.MeasurementError):
        efficiency.figures(time, signals, vdd=1.2, pmpp=1e-6, vmpp=0.395)


def test_logic_is_read_at_an_absolute_level():
    # a rail that peaks at 0.6 V: half of its peak would see every edge, 0.7 V sees none
    time, signals = run()
    for name in ("vaux", "main_en", "stop", "wr0", "wr1", "wr2"):
        signals[name] = 0.4 * signals[name]
    with pytest.raises(measure.MeasurementError):
        efficiency.figures(time, signals, vdd=1.2, pmpp=1e-6, vmpp=0.395)


@pytest.mark.parametrize("vmpp, track", [(0.375, 20.0), (0.415, -20.0)])
def test_tracking_is_signed(vmpp, track):
    time, signals = run()
    result = efficiency.figures(time, signals, vdd=1.2, pmpp=1e-6, vmpp=vmpp)
    assert result["track_mv"] == pytest.approx(track, abs=0.1)


def test_output_shares_and_region_of_a_steady_window():
    time, signals = run()
    result = efficiency.figures(time, signals, vdd=1.2, pmpp=1e-6, vmpp=0.395)
    assert [result[f"wr{k}_pct"] for k in range(4)] == pytest.approx([100, 100, 100, 0], abs=0.01)
    assert result["region_read"] == 4
    assert result["region_mean"] == 4
    assert result["region_error"] == 0


def test_region_read_on_the_ripple_peaks_is_an_error():
    # R30: LD420 high through the window while mean VPD sits in WR4
    time, signals = run()
    signals["wr3"] = signals["vaux"]
    result = efficiency.figures(time, signals, vdd=1.2, pmpp=1e-6, vmpp=0.395)
    assert result["wr3_pct"] == pytest.approx(100, abs=0.01)
    assert result["region_read"] == 5
    assert result["region_error"] == 1


@pytest.mark.parametrize("share_high, expected", [(0.7, 5), (0.3, 4)])
def test_region_read_takes_the_larger_share_in_either_order(share_high, expected):
    time, signals = run()
    phase = (time % 0.5e-3) / 0.5e-3
    signals["wr3"] = np.where(phase < share_high, 1.5, 0.0)
    result = efficiency.figures(time, signals, vdd=1.2, pmpp=1e-6, vmpp=0.395)
    assert result["wr3_pct"] == pytest.approx(100 * share_high, abs=1.0)
    assert result["region_read"] == expected


def test_a_pattern_that_is_no_thermometer_code_reads_region_zero():
    time, signals = run()
    signals["wr1"] = np.zeros_like(time)
    result = efficiency.figures(time, signals, vdd=1.2, pmpp=1e-6, vmpp=0.395)
    assert result["region_read"] == 0
    assert result["region_error"] == -4


@pytest.mark.parametrize("vpd, region", [(0.20, 1), (0.28, 2), (0.34, 3), (0.395, 4), (0.47, 5)])
def test_region_of_mean_vpd(vpd, region):
    assert efficiency.region_of_voltage(vpd) == region


def test_all_outputs_low_read_wr1_and_all_high_wr5():
    time, signals = run()
    for index in range(4):
        signals[f"wr{index}"] = np.zeros_like(time)
    t_enable, start, stop = efficiency.steady_window(time, signals)
    assert efficiency.region_read(time, signals, start, stop) == 1
    for index in range(4):
        signals[f"wr{index}"] = signals["vaux"]
    assert efficiency.region_read(time, signals, start, stop) == 5
