import pytest

from hiplux import harvester


def test_stop_sequence_deletes_each_stop_by_its_entry_number():
    first, rest = harvester.stop_script(("v(a)", "v(b)"), ["v(a) > 1", ("let t = 2", "v(b) < 1"), "v(a) < 1"])
    assert first == "stop when v(a) > 1\n"
    lines = rest.splitlines()
    # two saves are entries 1 and 2, so the stops are entries 3, 4 and 5
    assert lines.index("delete 3") < lines.index("let t = 2") < lines.index("stop when v(b) < 1")
    assert lines.index("stop when v(b) < 1") < lines.index("delete 4") < lines.index("stop when v(a) < 1")
    assert "delete 5" not in lines
    assert lines.count("resume") == 2


def test_no_stops_leaves_the_transient_alone():
    assert harvester.stop_script(("v(a)",), []) == ("", "")


def test_a_single_condition_is_one_stop():
    deck_stops = harvester.stop_script(("v(a)",), ["v(a) > 1"])
    assert deck_stops == ("stop when v(a) > 1\n", "")


def header(monkeypatch, tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def includes_of_the_photodiode(deck):
    return [line for line in deck.splitlines() if line.startswith(".include") and "photodiode.spice" in line]


@pytest.mark.parametrize("build", [
    lambda: harvester.harvester_deck(harvester.step_light(1e-6), {t: 8 for t in harvester.TRIGGERS}, 1e-3, "x.txt"),
    lambda: harvester.photodiode_deck(1e-6, harvester.UNITS, 2.5e-6),
    lambda: harvester.open_circuit_deck(1e-7, 0.30),
])
def test_the_photodiode_is_defined_once(monkeypatch, tmp_path, build):
    header(monkeypatch, tmp_path, '.include "/work/benches/photodiode.spice"\n')
    assert includes_of_the_photodiode(build()) == ['.include "/work/benches/photodiode.spice"']
    header(monkeypatch, tmp_path, ".temp 27\n")
    assert len(includes_of_the_photodiode(build())) == 1


def test_harvester_deck_uses_klu_and_no_gmin_of_its_own(monkeypatch, tmp_path):
    header(monkeypatch, tmp_path, ".option seed=1 gmin=1e-15\n")
    deck = harvester.harvester_deck(harvester.step_light(1e-6), {t: 8 for t in harvester.TRIGGERS}, 1e-3, "x.txt")
    options = [line for line in deck.splitlines() if line.startswith(".options")]
    assert options == [".options method=gear klu"]
    assert deck.count("gmin=") == 1


def test_open_circuit_sizing_scales_one_junction(monkeypatch, tmp_path):
    header(monkeypatch, tmp_path, ".temp 0\n")
    deck = harvester.open_circuit_deck(1e-7, 0.30)
    assert "if v(vopen) > 0.3" in deck
    assert "alterparam units = $&units_final" in deck
    assert " m=" not in deck and "fcopies" not in deck


@pytest.mark.parametrize("size, temp, figures", [
    (lambda path: harvester.size_open_circuit(path, 1e-7, 0.30), 0,
     {"voc": 0.3004, "iph": 1e-8, "units": 3e5, "pmpp": 1.03e-7, "vmpp": 0.24}),
    (lambda path: harvester.size_open_circuit(path, 1e-7, 0.30), 0,
     {"voc": 0.2980, "iph": 1e-8, "units": 3e5, "pmpp": 1.0e-7, "vmpp": 0.24}),
    (lambda path: harvester.size_for_mpp(path, 1e-6, 0.2), 27,
     {"iph": 1e-6, "units": 3e5, "pmpp": 1.0e-6, "vmpp": 0.2035}),
    (lambda path: harvester.size_for_mpp(path, 1e-6, 0.2), 27,
     {"iph": 1e-6, "units": 3e5, "pmpp": 0.98e-6, "vmpp": 0.2000}),
])
def test_sizing_that_misses_fails(monkeypatch, tmp_path, size, temp, figures):
    header(monkeypatch, tmp_path, f".temp {temp}\n")
    monkeypatch.setattr(harvester.ngspice, "run", lambda *args, **kwargs: figures)
    with pytest.raises(harvester.ngspice.SimulationError):
        size(tmp_path)


def test_open_circuit_sizing_returns_the_swept_power(monkeypatch, tmp_path):
    header(monkeypatch, tmp_path, ".temp 0\n")
    figures = {"voc": 0.3002, "iph": 1e-8, "units": 3e5, "pmpp": 1.004e-7, "vmpp": 0.24}
    monkeypatch.setattr(harvester.ngspice, "run", lambda *args, **kwargs: figures)
    assert harvester.size_open_circuit(tmp_path, 1e-7, 0.30)["pmpp"] == 1.004e-7


def test_sizing_for_a_maximum_power_point_bisects_on_it(monkeypatch, tmp_path):
    header(monkeypatch, tmp_path, ".temp 27\n")
    deck = harvester.mpp_deck(1e-6, 0.5)
    assert "if vtrial > 0.5" in deck
    assert "let units_final = 2e+06 * scale" in deck


def test_the_standard_sizing_reports_its_area(monkeypatch, tmp_path):
    header(monkeypatch, tmp_path, ".temp 27\n")
    monkeypatch.setattr(harvester.ngspice, "run",
                        lambda *args, **kwargs: {"iph": 2.7e-6, "pmpp": 1.001e-6, "vmpp": 0.3945})
    assert harvester.size_photodiode(tmp_path, 1e-6)["units"] == harvester.UNITS
