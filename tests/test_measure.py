import numpy as np
import pytest

from hiplux import measure


def ramp():
    time = np.linspace(0, 1e-3, 1001)
    return time, time * 1e3  # 0 to 1 V


def test_average_of_ramp():
    time, values = ramp()
    assert measure.average(time, values, 0, 1e-3) == pytest.approx(0.5, rel=1e-6)
    assert measure.average(time, values, 0.5e-3, 1e-3) == pytest.approx(0.75, rel=1e-6)


def test_peak_to_peak_and_extremes():
    time = np.linspace(0, 1, 2001)
    values = 0.4 + 0.02 * np.sin(2 * np.pi * 10 * time)
    assert measure.peak_to_peak(time, values, 0, 1) == pytest.approx(0.04, rel=1e-3)
    assert measure.minimum(time, values, 0, 1) == pytest.approx(0.38, rel=1e-3)
    assert measure.maximum(time, values, 0, 1) == pytest.approx(0.42, rel=1e-3)


def test_crossings_tell_edges_apart():
    time = np.linspace(0, 3.5, 3501)
    square = (np.floor(time) % 2 == 1).astype(float)  # rises at 1 and 3, falls at 2
    assert measure.crossings(time, square, 0.5, "rise") == pytest.approx([1.0, 3.0], abs=2e-3)
    assert measure.crossings(time, square, 0.5, "fall") == pytest.approx([2.0], abs=2e-3)


def test_duty_of_quarter_high_wave():
    time = np.linspace(0, 4, 40001)
    wave = ((time % 1) < 0.25).astype(float)
    assert measure.duty(time, wave, 0.5, 0, 4) == pytest.approx(0.25, abs=2e-3)


def test_window_outside_the_run_fails():
    time, values = ramp()
    with pytest.raises(measure.MeasurementError):
        measure.average(time, values, 0, 2e-3)
    with pytest.raises(measure.MeasurementError):
        measure.average(time, values, 1e-3, 0.5e-3)


def test_unknown_edge_fails():
    time, values = ramp()
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, values, 0.5, "both")


def test_load_columns(tmp_path):
    path = tmp_path / "run.txt"
    rows = [f"{t:g} {t * 2:g} {t:g} {t * 3:g}" for t in (0.0, 1.0, 2.0)]
    path.write_text("\n".join(rows) + "\n")
    time, columns = measure.load_columns(path, ("a", "b"))
    assert list(time) == [0, 1, 2]
    assert list(columns["b"]) == [0, 3, 6]


@pytest.mark.parametrize("text", ["", "0 1\n1 2\n", "0 1 0 x\n1 2 1 3\n", "1 1 1 1\n0 1 0 1\n"])
def test_load_columns_refuses_bad_files(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.load_columns(path, ("a", "b"))


def test_load_columns_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.load_columns(tmp_path / "none.txt", ("a",))


def test_edges_counts_both_directions():
    time = np.linspace(0, 3.5, 3501)
    square = (np.floor(time) % 2 == 1).astype(float)
    assert measure.edges(time, square, 0.5) == 3
    assert measure.edges(time, 1 - square, 0.5) == 3
    assert measure.edges(time, np.zeros_like(time), 0.5) == 0


@pytest.mark.parametrize("first, second, expected", [(0.3, 0.6, 0.6), (0.6, 0.3, 0.6), (0.2, 0.2, 0.2)])
def test_first_together_waits_for_the_later_condition(first, second, expected):
    time = np.linspace(0, 1, 1001)
    conditions = [(time - first, 0.0), (2 * (time - second), 0.0)]
    assert measure.first_together(time, conditions) == pytest.approx(expected, abs=1e-9)


def test_first_together_never():
    time = np.linspace(0, 1, 101)
    assert measure.first_together(time, [(time, 0.5), (1 - time, 0.8)]) is None


def test_first_together_from_the_start():
    time = np.linspace(0, 1, 101)
    assert measure.first_together(time, [(np.ones_like(time), 0.5)]) == 0.0


def test_sweep_returns_float_arrays():
    inputs, outputs = measure.sweep([0, 1, 2], [3, 4, 5])
    assert inputs.dtype == float and list(outputs) == [3.0, 4.0, 5.0]


@pytest.mark.parametrize("inputs, outputs", [
    ([0, 1, 2], [3, 4]),
    ([0], [3]),
    ([[0, 1], [2, 3]], [[0, 1], [2, 3]]),
    ([0, 1, np.nan], [3, 4, 5]),
    ([0, 1, 2], [3, np.inf, 5]),
])
def test_a_garbled_sweep_fails(inputs, outputs):
    with pytest.raises(measure.MeasurementError):
        measure.sweep(inputs, outputs)
