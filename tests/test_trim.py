import pytest

from hiplux import measure, ngspice, trim


def test_figures_in_millivolts_with_the_worst_untrimmed():
    trimmed = {250: 0.2521, 310: 0.3080, 370: 0.3700, 420: 0.4230}
    untrimmed = {250: 0.2300, 310: 0.3400, 370: 0.3650, 420: 0.4200}
    found = trim.figures(trimmed, untrimmed)
    assert found["err250_mv"] == pytest.approx(2.1)
    assert found["err310_mv"] == pytest.approx(-2.0)
    assert found["err420_mv"] == pytest.approx(3.0)
    assert found["untrimmed_mv"] == pytest.approx(30.0)
    untrimmed[250], untrimmed[310] = 0.2800, 0.2900
    assert trim.figures(trimmed, untrimmed)["untrimmed_mv"] == pytest.approx(30.0)


class FakeBench(trim.TrimBench):
    """Ideal detectors behind the divider, each read high above its trigger.

    The host's source resistance drops 4 mV under the divider's load, so a tap is not
    TAP_FRACTION of the host level.
    """

    def __init__(self, trips, garbled=False):
        self.trips = trips
        self.garbled = garbled
        self.host_line = {}

    def strobed(self, trigger, vhost):
        tap = trim.TAP_FRACTION[trigger] * (vhost - 0.004)
        return tap, tap > self.trips[trigger] and not self.garbled


def test_bisection_finds_the_trigger():
    bench = FakeBench({250: 0.2463, 420: 0.4277})
    assert bench.trigger(250, trim.WIDE, 0.05e-3) == pytest.approx(0.2463, abs=0.05e-3)
    assert bench.trigger(420, trim.NEAR, 0.05e-3) == pytest.approx(0.4277, abs=0.05e-3)
    assert bench.host_line[420](0.4277) == pytest.approx(0.4277 / 0.84 + 0.004, abs=1e-9)


def test_trigger_outside_the_span_fails():
    with pytest.raises(trim.OutOfRange):
        FakeBench({310: 0.3300}).trigger(310, trim.NEAR, 0.1e-3)
    with pytest.raises(trim.OutOfRange):
        FakeBench({310: 0.2900}).trigger(310, trim.NEAR, 0.1e-3)


def test_a_detector_that_never_reads_high_fails():
    with pytest.raises(trim.OutOfRange):
        FakeBench({370: 0.3712}, garbled=True).trigger(370, trim.WIDE, 0.05e-3)


# an ideal LD420 tripping at 0.4 V behind its tap, with every source that the trim bench drives
TRIP = "\n".join(["* ideal LD420 behind its tap", "vaux vaux 0 1.3", "vhostref vhost 0 0.5",
                   "r1 vhost tap420 16k", "r2 tap420 0 84k",
                   "bwr3 wr3 0 v=0.65*(1+tanh((v(tap420)-0.4)*2000))", "rwr3 wr3 0 1meg"]
                  + [f"v{name} {name} 0 0" for name in trim.CONTROLS] + [".end", ""])


def test_strobed_readings_find_the_trigger(tmp_path):
    bench = trim.TrimBench.__new__(trim.TrimBench)
    bench.vaux = 1.3
    bench.levels = {name: 0.0 for name in trim.CONTROLS}
    bench.host_line = {}
    with trim.Session(TRIP, tmp_path, "trip") as bench.session:
        assert bench.trigger(420, 0.02, 0.1e-3, center=0.41) == pytest.approx(0.4, abs=0.1e-3)
        assert bench.host_line[420](0.4) == pytest.approx(0.4 / 0.84, abs=1e-5)
        with pytest.raises(trim.OutOfRange):
            bench.trigger(420, 0.02, 0.1e-3, center=0.43)
        with pytest.raises(trim.OutOfRange):
            bench.trigger(420, 0.02, 0.1e-3, center=0.37)


RC = """* rc
v1 in 0 dc 1
r1 in out 1k
r2 out 0 3k
c1 out 0 1u
.end
"""


def test_session_reads_values_and_survives_a_pause(tmp_path):
    with trim.Session(RC, tmp_path, "rc") as session:
        session.command("op")
        assert session.values("v(out)") == pytest.approx([0.75])
        session.command("stop when time = 1m", "tran 10u 10m")
        session.command("alter v1 dc=2", "resume")
        assert session.values("v(out)[length(v(out))-1]") == pytest.approx([1.5], rel=1e-3)


def test_session_errors_raise(tmp_path):
    with trim.Session(RC, tmp_path, "rc") as session:
        with pytest.raises(ngspice.SimulationError):
            session.command("alter nothing dc=1")
        with pytest.raises(ngspice.SimulationError):
            session.values("v(nowhere)")


def test_the_trim_deck_takes_gmin_from_the_corner_header(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(".option seed=1 gmin=1e-15\n")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert trim.bench_deck(0.5).count("gmin=") == 1



def test_bench_dividers_stand_in_for_cal_divider(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(".option seed=1 gmin=1e-15\n")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert "cal_divider" in trim.bench_deck(0.5)
    deck = trim.bench_deck(0.5, divider=False)
    assert "cal_divider" not in deck
    resistors = {line.split()[0]: float(line.split()[3]) for line in deck.splitlines() if line.startswith("r") and "tap" in line}
    for t, fraction in trim.TAP_FRACTION.items():
        top, bottom = resistors[f"rtop{t}"], resistors[f"rbottom{t}"]
        assert bottom / (top + bottom) == pytest.approx(fraction)
    # together they load the host as cal_divider's 5 MOhm does
    load = 1 / sum(1 / (resistors[f"rtop{t}"] + resistors[f"rbottom{t}"]) for t in trim.TAP_FRACTION)
    assert load == pytest.approx(5e6)


# worst of four

def by_trigger(values):
    return dict(zip(trim.TRIGGERS, values))


@pytest.mark.parametrize("values", [[3.0, -7.0, 5.0, 1.0], [-7.0, 3.0, 5.0, 1.0], [5.0, 1.0, 3.0, -7.0]])
def test_signed_worst_keeps_the_sign_of_the_largest_magnitude(values):
    assert trim.signed_worst(values) == -7.0
    assert trim.signed_worst([-value for value in values]) == 7.0


def test_signed_worst_takes_the_positive_of_a_tie():
    assert trim.signed_worst([-4.0, 4.0]) == trim.signed_worst([4.0, -4.0]) == 4.0


@pytest.mark.parametrize("values", [[3.0, 9.0, 5.0, 1.0], [9.0, 3.0, 5.0, 1.0], [1.0, 5.0, 3.0, 9.0]])
def test_largest_in_any_order(values):
    assert trim.largest(values) == 9.0


def test_worst_error_in_millivolts_with_its_sign():
    triggers = by_trigger([0.2531, 0.3032, 0.3712, 0.4225])
    assert trim.worst_error(triggers) == pytest.approx(-6.8)
    triggers[420] = 0.4290
    assert trim.worst_error(triggers) == pytest.approx(9.0)


def test_trim_figures_carry_the_worst_error():
    trimmed = by_trigger([0.2521, 0.3080, 0.3655, 0.4230])
    untrimmed = by_trigger([0.2300, 0.3400, 0.3650, 0.4200])
    assert trim.figures(trimmed, untrimmed)["err_worst_mv"] == pytest.approx(-4.5)
    trimmed[250], trimmed[370] = 0.3655 - 0.120, 0.2521 + 0.120
    assert trim.figures(trimmed, untrimmed)["err_worst_mv"] == pytest.approx(-4.5)


@pytest.mark.parametrize("values", [
    {250: 1.0, 310: 2.0, 370: 3.0},
    {250: 1.0, 310: 2.0, 370: 3.0, 420: 4.0, 480: 5.0},
    {250: 1.0, 310: 2.0, 370: 3.0, 420: float("nan")},
    {250: 1.0, 310: 2.0, 370: 3.0, 420: None},
    {250: 1.0, 310: 2.0, 370: 3.0, 420: "4.0"},
    {250: 1.0, 310: 2.0, 370: 3.0, 420: True},
    [1.0, 2.0, 3.0, 4.0],
    {},
])
def test_missing_or_garbled_detectors_fail(values):
    with pytest.raises(measure.MeasurementError):
        trim.worst_error(values)


@pytest.mark.parametrize("values", [[], [1.0, float("inf")], [1.0, None], ["1.0"]])
def test_worst_of_garbled_values_fails(values):
    with pytest.raises(measure.MeasurementError):
        trim.signed_worst(values)
    with pytest.raises(measure.MeasurementError):
        trim.largest(values)


# trim step

def ladder(start, steps):
    """Triggers from code 0 up, each the last plus its step."""
    triggers = {0: start}
    for code, step in enumerate(steps, 1):
        triggers[code] = triggers[code - 1] + step
    return triggers


def test_even_steps_have_no_spread():
    mean, spread = trim.trim_step(ladder(0.19, [0.008] * 15))
    assert mean == pytest.approx(0.008)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_step_spread_in_percent_of_the_mean():
    steps = [0.008] * 15
    steps[7], steps[10] = 0.012, 0.004
    mean, spread = trim.trim_step(ladder(0.19, steps))
    assert mean == pytest.approx(0.008)
    assert spread == pytest.approx(50.0)
    steps[7], steps[10] = 0.004, 0.012
    assert trim.trim_step(ladder(0.19, steps))[1] == pytest.approx(50.0)


def test_step_from_the_measured_codes_alone():
    triggers = ladder(0.19, [0.008] * 7 + [0.010] + [0.008] * 7)
    measured = {code: triggers[code] for code in trim.STEP_CODES}
    mean, spread = trim.trim_step(measured)
    assert mean == pytest.approx(0.122 / 15)
    assert spread == pytest.approx((0.010 - 0.122 / 15) / (0.122 / 15) * 100)


def test_step_figures_take_the_worst_detector_in_any_order():
    narrow, wide = ladder(0.19, [0.006] * 15), ladder(0.25, [0.010] * 14 + [0.014])
    for order in ([narrow, wide, narrow, narrow], [wide, narrow, narrow, narrow], [narrow, narrow, narrow, wide]):
        found = trim.step_figures(by_trigger(order))
        assert found["lsb_mv"] == pytest.approx(154 / 15)
        assert found["step_spread_pct"] == pytest.approx((14 - 154 / 15) / (154 / 15) * 100)


@pytest.mark.parametrize("triggers", [
    {0: 0.19, 1: 0.198},
    {1: 0.198, 15: 0.31},
    {0: 0.31, 1: 0.302, 15: 0.19},
    {0: 0.19, 15: 0.31},
    {0: 0.19, 1: float("nan"), 15: 0.31},
    {0: 0.19, 1: 0.198, 15: 0.31, 16: 0.318},
    {0: 0.19, "1": 0.198, 15: 0.31},
    [0.19, 0.198, 0.31],
    {},
])
def test_missing_or_garbled_steps_fail(triggers):
    with pytest.raises(measure.MeasurementError):
        trim.trim_step(triggers)


def test_step_figures_need_all_four_detectors():
    with pytest.raises(measure.MeasurementError):
        trim.step_figures({250: ladder(0.19, [0.008] * 15)})


# drift

def test_drift_takes_the_worst_over_both_temperatures():
    cold = by_trigger([0.2531, 0.3132, 0.3712, 0.4195])
    hot = by_trigger([0.2578, 0.3120, 0.3690, 0.4170])
    found = trim.drift_figures({0: cold, 27: by_trigger([0.25] * 4), 70: hot}, (0, 70))
    assert found["err_0c_mv"] == pytest.approx(3.2)
    assert found["err_70c_mv"] == pytest.approx(7.8)
    assert found["drift_err_mv"] == pytest.approx(7.8)
    found = trim.drift_figures({0: hot, 70: cold}, (0, 70))
    assert found["err_0c_mv"] == pytest.approx(7.8)
    assert found["drift_err_mv"] == pytest.approx(7.8)
    hot[370] = 0.3609
    assert trim.drift_figures({0: cold, 70: hot}, (0, 70))["drift_err_mv"] == pytest.approx(-9.1)
    assert trim.drift_figures({0: hot, 70: cold}, (0, 70))["drift_err_mv"] == pytest.approx(-9.1)


def test_drift_needs_every_temperature():
    with pytest.raises(measure.MeasurementError):
        trim.drift_figures({0: by_trigger([0.25, 0.31, 0.37, 0.42])}, (0, 70))


def test_a_temperature_that_moves_nothing_fails():
    cold = by_trigger([0.2531, 0.3132, 0.3712, 0.4195])
    assert trim.check_moved(cold, {**cold, 310: 0.3140}, 0.25e-3) == pytest.approx(0.8e-3)
    with pytest.raises(measure.MeasurementError):
        trim.check_moved(cold, dict(cold), 0.25e-3)


@pytest.mark.parametrize("times", [
    {250: 0.02, 310: 0.45, 370: 0.1, 420: 0.05},
    {250: 0.45, 310: 0.02, 370: 0.05, 420: 0.1},
])
def test_slowest_decision_is_the_longest_in_either_order(times):
    assert trim.slowest_decision(times) == pytest.approx(0.45)


def test_a_detector_that_did_not_decide_gives_no_time():
    assert trim.slowest_decision({250: 0.02, 310: None, 370: 0.1, 420: 0.05}) is None


@pytest.mark.parametrize("times", [
    {250: 0.02, 310: 0.45, 370: 0.1},
    {250: 0.02, 310: float("nan"), 370: 0.1, 420: 0.05},
    [0.02, 0.45, 0.1, 0.05],
])
def test_missing_or_garbled_decision_times_fail(times):
    with pytest.raises(measure.MeasurementError):
        trim.slowest_decision(times)


def test_host_line_inverts_the_tap_with_the_host_drop():
    hosts = [0.50, 0.52, 0.51]
    line = trim.host_line(hosts, [0.84 * (h - 0.004) for h in hosts])
    assert line(0.420) == pytest.approx(0.420 / 0.84 + 0.004, abs=1e-9)


@pytest.mark.parametrize("hosts, taps", [
    ([0.5], [0.42]),
    ([0.50, 0.52], [0.42, 0.4201]),
    ([0.50, 0.52], [0.43, 0.42]),
    ([0.50, 0.52], [0.42, float("nan")]),
    ([0.50, 0.52, 0.54], [0.42, 0.43]),
])
def test_host_line_refuses_too_few_flat_falling_or_garbled_points(hosts, taps):
    with pytest.raises(measure.MeasurementError):
        trim.host_line(hosts, taps)
