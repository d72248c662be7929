import numpy as np
import pytest

from hiplux import measure, ngspice, trim

RISING = ([0.20, 0.21, 0.22, 0.23], [0.0, 0.0, 1.3, 1.3])


def test_rising_trip_is_interpolated():
    assert trim.trip_point(*RISING, 0.65) == pytest.approx(0.215)
    assert trim.trip_point([0.20, 0.21], [0.0, 1.3], 0.325) == pytest.approx(0.2025)


def test_falling_trip():
    assert trim.trip_point([0.20, 0.21, 0.22], [1.3, 1.3, 0.0], 0.65, "fall") == pytest.approx(0.215)


def test_wrong_edge_fails():
    with pytest.raises(measure.MeasurementError):
        trim.trip_point(*RISING, 0.65, "fall")


@pytest.mark.parametrize("inputs, outputs", [
    ([0.20, 0.21, 0.22, 0.23], [0.0, 1.3, 0.0, 1.3]),
    ([0.20, 0.21, 0.22, 0.23], [0.0, 0.0, 0.0, 0.0]),
    ([0.20, 0.22, 0.21, 0.23], [0.0, 0.0, 1.3, 1.3]),
    ([0.20, 0.21, 0.22], [0.0, 0.0, 1.3, 1.3]),
    ([0.20, 0.21, 0.22, 0.23], [0.0, np.nan, 1.3, 1.3]),
    ([], []),
])
def test_garbled_or_missing_sweeps_fail(inputs, outputs):
    with pytest.raises(measure.MeasurementError):
        trim.trip_point(inputs, outputs, 0.65)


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
    """Ideal detectors behind the divider: each reads high above its trigger."""

    def __init__(self, trips, wrong=None):
        self.trips = trips
        self.wrong = wrong
        self.calls = 0

    def detector(self, trigger, vhost):
        self.calls += 1
        tap = trim.TAP_FRACTION[trigger] * vhost
        return tap, (tap > self.trips[trigger]) != (self.calls == self.wrong)


def test_bisection_finds_the_trigger():
    bench = FakeBench({250: 0.2463, 420: 0.4277})
    assert bench.trigger(250, trim.WIDE, 0.05e-3) == pytest.approx(0.2463, abs=0.05e-3)
    assert bench.trigger(420, trim.NEAR, 0.05e-3) == pytest.approx(0.4277, abs=0.05e-3)


def test_trigger_outside_the_span_fails():
    with pytest.raises(trim.OutOfRange):
        FakeBench({310: 0.3300}).trigger(310, trim.NEAR, 0.1e-3)


def test_one_wrong_reading_fails():
    for wrong in range(3, 8):
        with pytest.raises(measure.MeasurementError):
            FakeBench({370: 0.3712}, wrong).trigger(370, trim.WIDE, 0.05e-3)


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
