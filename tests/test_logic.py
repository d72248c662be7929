import pytest

from hiplux import logic
from hiplux.measure import MeasurementError

PASSED = "VCD info: nothing\nfailures = 0\nlogic_tb.sv:339: $finish called at 14509250000 (1ns)\n"
FAILED = ("FAIL at 6.175 s: brown-out: codes_valid set on a partial search\n"
          "FAIL at 11.025 s: rising CAL_GO: codes c963, expected 5d2b\n"
          "failures = 2\n")
UNKNOWN = "UNKNOWN at 1.8 ms: trim[3]\nUNKNOWN at 1.8 ms: load\nunknown_outputs = 2\n"


def test_counts():
    assert logic.count(PASSED, "failures") == 0
    assert logic.count(FAILED, "failures") == 2
    assert logic.count(UNKNOWN, "unknown_outputs") == 2
    assert logic.count("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("log, name", [
    ("", "failures"),
    ("FAIL at 1.0 s: no done within 3 s\n", "failures"),
    ("failures = \n", "failures"),
    ("failures = -1\n", "failures"),
    ("failures = 1.5\n", "failures"),
    ("failures = x\n", "failures"),
    ("failures = 0\nfailures = 0\n", "failures"),
    ("FAIL at 1.0 s: no done within 3 s\nfailures = 0\n", "failures"),
    ("failures = 2\nFAIL at 1.0 s: one only\n", "failures"),
    ("UNKNOWN at 1.8 ms: load\nunknown_outputs = 0\n", "unknown_outputs"),
    (PASSED, "unknown_outputs"),
])
def test_garbled_or_missing_counts_fail(log, name):
    with pytest.raises(MeasurementError):
        logic.count(log, name)


def test_compile_messages():
    logic.check_compile("")
    logic.check_compile("rtl/cal_logic.sv:12: warning: some ports have no connection\n")
    with pytest.raises(MeasurementError):
        logic.check_compile("rtl/cal_logic.sv:109: vvp.tgt sorry: Case unique/unique0 qualities are ignored.\n")
    with pytest.raises(MeasurementError):
        logic.check_compile("benches/logic_tb.sv:40: error: Unknown module type: cal_logic\n")
