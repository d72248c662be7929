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


def deck_for(tmp_path, **changes):
    vvp = tmp_path / "logic.vvp"
    vvp.write_text("")
    arguments = {"header": "* corner", "vvp": vvp, "vaux": VLOG, "vhost": 0.5, "limit": 0.6}
    arguments.update(changes)
    return cosim.bench_deck(**arguments)


def test_bench_deck_wiring(tmp_path):
    lines = deck_for(tmp_path).splitlines()
    bank = next(line for line in lines if line.startswith("xbank "))
    pins = bank.split()[1:-1]
    # the trim bits in the bank's own order: LD250 bit 0 first, LD420 bit 3 last
    assert pins[8] == "t250_0" and pins[11] == "t250_3" and pins[23] == "t420_3"
    assert pins[24:28] == ["wr0", "wr1", "wr2", "wr3"] and pins[-1] == "ready"
    for name in ["ready", "load", "cal_sel", "half", "div_en", "t310_2"]:
        assert f"r{name} {name}_q {name} 10000" in lines
    assert "xdivider vhost tap250 tap310 tap370 tap420 div_en vaux 0 cal_divider" in lines
    assert "xclock vlog clk 0 cal_clock" in lines
    # FORCE_DIM high puts the rail detectors on their dim levels
    assert "xrails vaux bright above_vl above_vh above_min 0 vlvh_detector" in lines
    assert "xbright force_dim_q 0 0 vlog vlog bright sky130_fd_sc_hd__inv_1" in lines
    assert "stop when v(done_q) > 0.7" in lines
    assert sum(line.startswith('echo "t') for line in lines) == 17


def test_bench_deck_rejects_missing_logic_and_bad_values(tmp_path):
    with pytest.raises(MeasurementError):
        cosim.bench_deck("* corner", tmp_path / "missing.vvp", VLOG, 0.5, 0.6)
    for bad in ({"limit": 0}, {"vaux": -1.3}, {"vhost": float("nan")}, {"limit": None}):
        with pytest.raises(MeasurementError):
            deck_for(tmp_path, **bad)


STOP = "18: condition met: stop  when v(done_q) > 0.7"


def test_check_log_passes_the_pause_notes_after_the_stop():
    cosim.check_log("\n".join(["Note: Starting dynamic gmin stepping", STOP,
                               "doAnalyses: Too many iterations without convergence", "",
                               "tran simulation interrupted", "t_done = 0.19"]))


def test_check_log_fails_without_stop_or_on_errors():
    from hiplux.ngspice import SimulationError
    for log in (["t_done = 0.6"],
                ["doAnalyses: Too many iterations without convergence", STOP],
                ["tran simulation interrupted", STOP],
                ["Error: timestep too small", STOP],
                [STOP, "Error: RHS \"v(done_q)[last]\" invalid"]):
        with pytest.raises(SimulationError):
            cosim.check_log("\n".join(log))
