import pytest

from hiplux import datasheet
from hiplux.measure import MeasurementError

EFFICIENCY = {"name": "eff", "about": "Efficiency", "min": 25, "unit": "%"}
RIPPLE = {"name": "ripple", "about": "Ripple", "max": 40, "unit": "mV"}
TRACKING = {"name": "track", "about": "Tracking", "min": -30, "max": 30, "unit": "mV"}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_read_values(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "eff,tt,60.5,%,schematic\neff,ss_cold sample 3,35.5,%,extracted\n")
    values = datasheet.read_values(path)
    assert values == [("eff", "tt", 60.5, "%", "schematic"),
                      ("eff", "ss_cold", 35.5, "%", "extracted")]


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\neff,tt,1\n",
    "row,where,value,unit,netlist\neff,tt,fast,%,schematic\n",
    "row,where,value,unit,netlist\neff,tt,nan,%,schematic\n",
    "row,where,value,unit,netlist\neff,tt,1,%\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(MeasurementError):
        datasheet.read_values(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_values(tmp_path / "values.csv")


def test_worst_in_both_orders():
    assert datasheet.worst([60.0, 30.0], EFFICIENCY) == 30.0
    assert datasheet.worst([30.0, 60.0], EFFICIENCY) == 30.0
    assert datasheet.worst([20.0, 80.0], RIPPLE) == 80.0
    assert datasheet.worst([80.0, 20.0], RIPPLE) == 80.0
    # the sign matters: -25 is nearer the lower limit than 20 is to the upper
    assert datasheet.worst([20.0, -25.0], TRACKING) == -25.0
    assert datasheet.worst([-25.0, 20.0], TRACKING) == -25.0


def test_margin_sign():
    assert datasheet.margin(20.0, EFFICIENCY) == -5.0
    assert datasheet.margin(50.0, RIPPLE) == -10.0
    assert datasheet.margin(10.0, RIPPLE) == 30.0
    assert datasheet.margin(1.0, {"name": "printed"}) is None


def test_table_marks_misses_and_missing_corners():
    values = [("eff", "tt", 60.5, "%", "schematic"), ("eff", "ss_cold", 20.0, "%", "schematic"),
              ("eff", "ff_hot", 36.1, "%", "schematic"), ("ripple", "tt", 30.0, "mV", "extracted")]
    rows = {"eff": EFFICIENCY, "ripple": RIPPLE}
    text = datasheet.table(values, rows, pending={"eff"})
    lines = text.splitlines()
    assert "| 60.5 | 20 | 36.1 |" in lines[2]
    assert lines[2].endswith("| schematic | unmet, pending |")
    assert "| 30 | no figure | no figure |" in lines[3]
    assert lines[3].endswith("| unmet |")


def test_model_rows_say_model():
    values = [("model_efficiency", "tt", 40.0, "%", "schematic")]
    rows = {"model_efficiency": {"name": "model_efficiency", "min": 10, "corners": ["tt"]}}
    assert "| model | met |" in datasheet.table(values, rows)


def test_replace_table_needs_markers():
    with pytest.raises(MeasurementError):
        datasheet.replace_table("no markers", "| a |", "run")
    text = f"head\n{datasheet.MARK_BEGIN}\nold\n{datasheet.MARK_END}\ntail"
    new = datasheet.replace_table(text, "| new |", "the sign-off run of abc")
    assert "old" not in new and "| new |" in new and new.endswith("tail")


TRIM_LOG = """LD250: code 7, trigger 246.25 mV, at mid-scale 255.40 mV
LD310: code 8, trigger 312.00 mV, at mid-scale 300.00 mV
LD370: code 8, trigger 374.10 mV, at mid-scale 381.00 mV
LD420: code 8, trigger 413.60 mV, at mid-scale 430.00 mV
ripple = 1
"""


def test_trim_errors_known_answer():
    errors = datasheet.trim_errors(TRIM_LOG)
    assert errors[250] == pytest.approx((-3.75, 5.4))
    assert errors[310] == pytest.approx((2.0, -10.0))
    assert errors[420] == pytest.approx((-6.4, 10.0))


def test_trim_errors_missing_detector_fails():
    with pytest.raises(MeasurementError):
        datasheet.trim_errors("\n".join(TRIM_LOG.splitlines()[:3]))
    with pytest.raises(MeasurementError):
        datasheet.trim_errors(TRIM_LOG.replace("LD370: code 8, trigger 374.10", "LD370: code 8, trigger x"))


def test_read_curve(tmp_path):
    path = tmp_path / "model_curve.csv"
    path.write_text("power_w,efficiency_pct,vpd_v,region\n2e-09,0,0.23,1\n1e-06,55.5,0.39,4\n")
    assert datasheet.read_curve(path) == [(2e-9, 0.0), (1e-6, 55.5)]
    path.write_text("power_w,efficiency_pct,vpd_v,region\n1e-06,55.5,0.39,4\n2e-09,0,0.23,1\n")
    with pytest.raises(MeasurementError):
        datasheet.read_curve(path)
    path.write_text("power_w,efficiency_pct\n2e-09,low\n1e-06,55\n")
    with pytest.raises(MeasurementError):
        datasheet.read_curve(path)
    with pytest.raises(MeasurementError):
        datasheet.read_curve(tmp_path / "none.csv")


def test_printed_value_takes_the_last_line():
    text = "t_vh_ms = 5.3\nt_vh_ms_other = 1\nt_vh_ms = 6.4\n"
    assert datasheet.printed_value(text, "t_vh_ms") == 6.4
    assert datasheet.printed_value("t_vh_ms = fast\n", "t_vh_ms") is None


def test_run_folder_values(tmp_path):
    spec = {"figure": "coldstart.t_vh_ms", "at": {"pavail": 1e-7, "vpd_oc": 0.35}, "unit": "ms"}
    folder = tmp_path / "spec" / "coldstart" / "tt_pavail_1e-07_vpd_oc_0.35"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("vl_dim_v = 1.1\nt_vh_ms = 5.3\n")
    other = tmp_path / "spec" / "coldstart" / "ss_cold_pavail_1e-07_vpd_oc_0.3"
    other.mkdir(parents=True)
    (other / "command.log").write_text("t_vh_ms = 9.9\n")
    values = datasheet.run_folder_values(tmp_path, "cold_start", spec)
    assert values == [("cold_start", "tt", 5.3, "ms", "from the run log")]


def test_run_logs_corners(tmp_path):
    for folder in ("tt_sample_1", "ss_cold_sample_2", "ff_hot"):
        path = tmp_path / "spec" / "trim" / folder
        path.mkdir(parents=True)
        (path / "command.log").write_text("")
    corners = sorted(corner for corner, _ in datasheet.run_logs(tmp_path, "trim"))
    assert corners == ["ff_hot", "ss_cold", "tt"]
    (tmp_path / "spec" / "trim" / "nokit_sample_1").mkdir()
    (tmp_path / "spec" / "trim" / "nokit_sample_1" / "command.log").write_text("")
    with pytest.raises(MeasurementError):
        datasheet.run_logs(tmp_path, "trim")
    with pytest.raises(MeasurementError):
        datasheet.run_logs(tmp_path, "coldstart")
