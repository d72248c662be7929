import pytest

from hiplux import cosim
from hiplux.measure import MeasurementError

VLOG = 1.3


def levels_for(codes):
    return {f"t{t}_{b}": VLOG * ((code >> b) & 1) for t, code in codes.items() for b in range(4)}


def test_codes_from_levels():
    codes = {250: 1, 310: 8, 370: 6, 420: 15}
    assert cosim.codes_from_levels(levels_for(codes), VLOG) == codes


def test_codes_from_levels_bit_order():
    # bit 0 is the least significant: 1 read as 8 would mean the order is swapped
    assert cosim.codes_from_levels(levels_for({250: 1, 310: 2, 370: 4, 420: 8}), VLOG)[250] == 1


def test_codes_from_levels_rejects_middle_and_missing():
    levels = levels_for({250: 1, 310: 2, 370: 4, 420: 8})
    levels["t310_1"] = VLOG / 2
    with pytest.raises(MeasurementError):
        cosim.codes_from_levels(levels, VLOG)
    levels = levels_for({250: 1, 310: 2, 370: 4, 420: 8})
    del levels["t420_3"]
    with pytest.raises(MeasurementError):
        cosim.codes_from_levels(levels, VLOG)
    levels["t420_3"] = float("nan")
    with pytest.raises(MeasurementError):
        cosim.codes_from_levels(levels, VLOG)


def test_code_error_takes_largest_either_way():
    reference = {250: 7, 310: 8, 370: 9, 420: 10}
    assert cosim.code_error({250: 7, 310: 10, 370: 8, 420: 10}, reference) == 2
    assert cosim.code_error({250: 4, 310: 8, 370: 10, 420: 10}, reference) == 3
    assert cosim.code_error({250: 10, 310: 8, 370: 8, 420: 10}, reference) == 3
    assert cosim.code_error(reference, {250: 10, 310: 8, 370: 8, 420: 10}) == 3


def test_code_error_rejects_bad_input():
    reference = {250: 7, 310: 8, 370: 9, 420: 10}
    for bad in ({250: 7, 310: 8, 370: 9}, {250: 7, 310: 8, 370: 9, 420: 16},
                {250: 7, 310: 8, 370: 9, 420: 1.5}, {250: 7, 310: 8, 370: 9, 420: None}, None):
        with pytest.raises(MeasurementError):
            cosim.code_error(bad, reference)
        with pytest.raises(MeasurementError):
            cosim.code_error(reference, bad)


def test_port_order_top_bit_first():
    text = cosim.logic_instance("x.vvp", VLOG)
    inputs = text.splitlines()[0].split("[")[1].split("]")[0].split()
    outputs = text.splitlines()[2].split("[")[2].split("]")[0].split()
    assert inputs[0] == "wr3" and inputs[-1] == "clk"
    assert outputs[0] == "t420_3_q" and outputs[-1] == "cal_req_q"
    assert "in_low=0.65 in_high=0.65" in text


def test_printed_values():
    lines = ["t_done              =  2.292507e-02", "garbage = x"]
    assert cosim.printed_values(lines, ["t_done"]) == {"t_done": pytest.approx(0.02292507)}
    with pytest.raises(MeasurementError):
        cosim.printed_values(lines, ["t_done", "garbage"])
