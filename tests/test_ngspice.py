import pytest

from hiplux import ngspice


def test_figures_are_read_and_the_last_wins():
    text = "noise\neff_pct = 41.5\nvaux_min_v = 1.41\neff_pct = 42\nnot = a number\n"
    assert ngspice.parse_figures(text) == {"eff_pct": 42.0, "vaux_min_v": 1.41}


def test_a_clean_log_passes():
    ngspice.check_log("Doing analysis at TEMP = 27.0\nNo. of Data Rows : 10\nsim_done = 1\n")


@pytest.mark.parametrize("line", [
    "Error: measure  t1  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 0.000637, timestep = 1.25e-18",
    "tran simulation(s) aborted",
    "tran simulation interrupted",
])
def test_a_failed_run_raises(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("No. of Data Rows : 10\n" + line + "\n")


def test_a_stop_when_pause_is_not_a_failure():
    ngspice.check_log("doAnalyses: pause requested\ntran simulation interrupted\nsim_done = 1\n")


def test_missing_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner_header()


def test_a_run_has_no_time_limit_of_its_own():
    import inspect
    assert "timeout" not in inspect.signature(ngspice.run).parameters


@pytest.mark.parametrize("header, lines", [('.include "/x/benches/photodiode.spice"\n', 0), (".temp 27\n", 1)])
def test_photodiode_included_only_where_the_header_lacks_it(header, lines):
    assert len(ngspice.photodiode_include(header).splitlines()) == lines
