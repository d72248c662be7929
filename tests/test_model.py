import math

import numpy as np
import pytest

from hiplux import measure, model


def test_decode_follows_the_region_table():
    gains = [model.decode(wr)["gain"] for wr in model.REGION_WR]
    assert gains == [7, 6, 5, 4, 4]
    cfly = [model.decode(wr)["cfly"] / model.UNIT_CAP for wr in model.REGION_WR]
    assert cfly == pytest.approx([60, 80, 100, 120, 120])
    ct = [model.decode(wr)["ct"] / model.MIM_DENSITY for wr in model.REGION_WR]
    assert ct == pytest.approx([150, 6, 5, 4, 4])


def test_exponential_fit_known_answer():
    x = np.array([0.3, 0.35, 0.4])
    y = 2e-9 * np.exp((x - 0.3) / 0.04)
    slope, value = model.fit_exponential(x, y, 0.3)
    assert slope == pytest.approx(0.04, rel=1e-6)
    assert value == pytest.approx(2e-9, rel=1e-6)
    # the value is reported where asked, not at the first point
    _, value = model.fit_exponential(x, y, 0.4)
    assert value == pytest.approx(2e-9 * math.exp(2.5), rel=1e-6)


def test_exponential_fit_catches_a_factor_of_two():
    x = [0.3, 0.4]
    slope, _ = model.fit_exponential(x, [1e-9, 1e-9 * math.exp(0.1 / 0.02)], 0.3)
    assert slope == pytest.approx(0.02, rel=1e-6)
    assert slope != pytest.approx(0.04, rel=0.1)


@pytest.mark.parametrize("x, y", [
    ([0.3, 0.4], [1e-9, 0.0]),
    ([0.3, 0.4], [1e-9, -2e-9]),
    ([0.3, 0.3], [1e-9, 2e-9]),
    ([0.3], [1e-9]),
    ([0.3, 0.4], [1e-9, float("nan")]),
    ([0.3, 0.4], [2e-9, 1e-9]),
])
def test_exponential_fit_rejects_bad_points(x, y):
    with pytest.raises(measure.MeasurementError):
        model.fit_exponential(x, y, 0.3)


def test_junction_fit_known_answer():
    vt = model.thermal_voltage(27)
    saturation, n = 3e-13, 1.08
    v = (0.25, 0.45)
    i = [saturation * math.exp(volts / (n * vt)) for volts in v]
    fitted, emission = model.fit_junction(v, i, vt)
    assert emission == pytest.approx(n, rel=1e-9)
    assert fitted == pytest.approx(saturation, rel=1e-9)
    # points in the other order give the same diode
    fitted, emission = model.fit_junction(v[::-1], i[::-1], vt)
    assert emission == pytest.approx(n, rel=1e-9)


def test_junction_fit_rejects_bad_points():
    vt = model.thermal_voltage(27)
    with pytest.raises(measure.MeasurementError):
        model.fit_junction((0.25, 0.45), (1e-9, 0.0), vt)
    with pytest.raises(measure.MeasurementError):
        model.fit_junction((0.25, 0.45), (1e-6, 1e-9), vt)
    with pytest.raises(measure.MeasurementError):
        model.fit_junction((0.3, 0.3), (1e-9, 1e-6), vt)


def clock_run(frequency=20e3, cycles=30, iin=2e-6, iaux=12e-9, iout=-0.45e-6):
    time = np.linspace(0, cycles / frequency, cycles * 400 + 1)
    clock = 1.5 * (np.sin(2 * np.pi * frequency * time - 0.3) > 0)
    currents = {
        # each current pulses once a cycle, so only whole cycles give its mean
        "iin": -iin * (1 + np.sin(2 * np.pi * frequency * time)),
        "iaux": -iaux * (1 + np.cos(2 * np.pi * frequency * time)),
        "iout": -iout * np.ones_like(time),
    }
    return time, clock, currents


def test_cycle_figures_known_answer():
    time, clock, currents = clock_run()
    figures = model.cycle_figures(time, clock, currents, 0.75, 12, settle=8)
    assert figures["f"] == pytest.approx(20e3, rel=1e-3)
    assert figures["iin"] == pytest.approx(2e-6, rel=1e-3)
    assert figures["iaux"] == pytest.approx(12e-9, rel=1e-3)
    assert figures["iout"] == pytest.approx(-0.45e-6, rel=1e-3)


def test_cycle_figures_too_few_cycles_fail():
    time, clock, currents = clock_run(cycles=15)
    with pytest.raises(model.ShortRun):
        model.cycle_figures(time, clock, currents, 0.75, 12, settle=8)
    with pytest.raises(measure.MeasurementError):
        model.cycle_figures(time, np.zeros_like(time), currents, 0.75, 12)


def test_pump_fit_known_answer():
    # WR4: gain 4 on 120 units, kr 1.5, 3 pF of bottom plate, 0.5 pC of drive a cycle
    region, vpd, vout, f = 3, 0.4, 1.2, 25e3
    cfly = model.decode(model.REGION_WR[region])["cfly"]
    ideal = 3 / (cfly * f)
    iout = (4 * vpd - vout) / (1.5 * ideal)
    figures = {"f": f, "iout": -iout, "iin": 4 * iout + 3e-12 * f * vpd, "iaux": 0.5e-12 * f}
    fit = model.pump_fit(region, figures, vpd, vout)
    assert fit["kr"] == pytest.approx(1.5, rel=1e-9)
    assert fit["cbp"] == pytest.approx(3e-12, rel=1e-9)
    assert fit["qdrv"] == pytest.approx(0.5e-12, rel=1e-9)
    assert fit["settled"] == 1


def test_pump_fit_unsettled_ladder_takes_the_input():
    # WR1 output above the input over the gain: the output counts as input / 7
    figures = {"f": 300.0, "iout": -3e-9, "iin": 14e-9, "iaux": 2e-9}
    fit = model.pump_fit(0, figures, 0.24, 1.1)
    cfly = model.decode(model.REGION_WR[0])["cfly"]
    ideal = (3 / cfly + 3 / (model.FIXED_UNITS * model.UNIT_CAP)) / 300.0
    assert fit["settled"] == 0
    assert fit["cbp"] == pytest.approx(0, abs=1e-20)
    assert fit["kr"] == pytest.approx((7 * 0.24 - 1.1) / (2e-9 * ideal), rel=1e-9)


def test_pump_fit_uses_the_regions_gain():
    # the same currents read as WR1 (gain 7, six stages) give another output resistance
    figures = {"f": 1e3, "iout": -1e-9, "iin": 8e-9, "iaux": 1e-12}
    wr1 = model.pump_fit(0, figures, 0.24, 1.2)
    cfly = model.decode(model.REGION_WR[0])["cfly"]
    ideal = (3 / cfly + 3 / (model.FIXED_UNITS * model.UNIT_CAP)) / 1e3
    assert wr1["kr"] == pytest.approx((7 * 0.24 - 1.2) / (1e-9 * ideal), rel=1e-9)


def test_pump_fit_rejects_a_reversed_output():
    figures = {"f": 25e3, "iout": 0.4e-6, "iin": 2e-6, "iaux": 1e-8}
    with pytest.raises(measure.MeasurementError):
        model.pump_fit(3, figures, 0.4, 1.2)


def test_lowest_point_in_range_either_order():
    points = [{"power": p, "eff_pct": e} for p, e in ((2e-9, 1.0), (5e-8, 30.0), (1e-6, 45.0), (1e-5, 20.0))]
    assert model.lowest(points, 5e-8, 1e-5)["power"] == 1e-5
    assert model.lowest(points[::-1], 5e-8, 1e-5)["power"] == 1e-5
    points[1]["eff_pct"] = 10.0
    assert model.lowest(points, 5e-8, 1e-5)["power"] == 5e-8
    assert model.lowest(points[::-1], 5e-8, 1e-5)["power"] == 5e-8


def test_lowest_without_points_or_with_nan_fails():
    with pytest.raises(measure.MeasurementError):
        model.lowest([{"power": 2e-9, "eff_pct": 5.0}], 5e-8, 1e-5)
    with pytest.raises(measure.MeasurementError):
        model.lowest([{"power": 1e-6, "eff_pct": float("nan")}], 5e-8, 1e-5)


def test_relative_error():
    assert model.relative_error_pct(55.0, 50.0) == pytest.approx(10.0)
    assert model.relative_error_pct(45.0, 50.0) == pytest.approx(-10.0)
    with pytest.raises(measure.MeasurementError):
        model.relative_error_pct(45.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        model.relative_error_pct(float("nan"), 50.0)


def test_power_labels():
    assert model.power_label(2e-9) == "2n"
    assert model.power_label(5e-8) == "50n"
    assert model.power_label(1e-5) == "10u"


def test_missing_osdi_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.osdi_files(tmp_path)


def test_model_deck_carries_every_parameter(tmp_path):
    for name in model.OSDI:
        (tmp_path / f"{name}.osdi").write_bytes(b"")
    params = {"tnom": 27, "is": 3e-13, "n": 1.08, "ref_slope": 0.038, "ref_i": 1.5e-10, "aux_low": 0.24,
              "standby_aux": 2e-9, "standby_pd": 1e-11}
    for index in range(1, 5):
        params[f"aux_v{index}"] = 0.27 + 0.06 * (index - 1)
        params[f"aux_iout{index}"] = 1e-7 * index
        params[f"aux_iin{index}"] = 1e-6 * index
    for region in range(1, 6):
        params.update({f"swing{region}": 8.0, f"kr{region}": 1.2, f"cbp{region}": 1e-12, f"qdrv{region}": 1e-13})
    deck = model.model_deck(params, 2.5e-6, 1.2, 27, 0.395, osdi=tmp_path)
    assert "iph=2.5e-06" in deck and "kr4=1.2" in deck and "v_slope=0.038" in deck
    assert "v3=0.39 iout3=3e-07 iin3=3e-06" in deck
    assert deck.count("pre_osdi") == len(model.OSDI)
    del params["kr3"]
    with pytest.raises(KeyError):
        model.model_deck(params, 2.5e-6, 1.2, 27, 0.395, osdi=tmp_path)


def test_curve_file(tmp_path):
    points = [{"power": 1e-6, "eff_pct": 45.25, "vpd": 0.401, "region": 4.0}]
    model.write_curve(tmp_path / "curve.csv", points)
    lines = (tmp_path / "curve.csv").read_text().splitlines()
    assert lines == ["power_w,efficiency_pct,vpd_v,region", "1e-06,45.25,0.401,4"]


def test_decode_codes_match_control():
    # G4..G7 one-hot in bits 0 to 3, C0 in bit 4, C1 in bit 5, as read from control at tt
    codes = [model.decode(wr)["code"] for wr in model.REGION_WR]
    assert codes == [8, 4 + 16, 2 + 32, 1 + 16 + 32, 1 + 16 + 32]


def test_short_run_asks_for_enough_time():
    time, clock, currents = clock_run(cycles=10)
    with pytest.raises(model.ShortRun) as short:
        model.cycle_figures(time, clock, currents, 0.75, 12, settle=8)
    # ten cycles in 0.5 ms: the 21 edges needed take 1 ms, and the retry asks for more
    longer = short.value.longer(10 / 20e3)
    assert 1e-3 < longer < 2e-3


def test_aux_points_clear_the_halt():
    assert model.aux_points(0.24) == (0.27, 0.33, 0.39, 0.45)
    points = model.aux_points(0.268)
    assert points[0] == pytest.approx(0.283) and points[-1] == 0.45
    assert all(b > a for a, b in zip(points, points[1:]))
    with pytest.raises(measure.MeasurementError):
        model.aux_points(0.42)
