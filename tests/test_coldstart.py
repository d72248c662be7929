import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hiplux import measure

spec = importlib.util.spec_from_file_location(
    "coldstart", Path(__file__).resolve().parent.parent / "benches" / "coldstart.py")
coldstart = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coldstart)

PHOTODIODE = {"units": 3e5, "iph": 1e-7, "vmpp": 0.28}
VL = 1.10


def start(vaux_end=1.45, t_vh=6e-3, stop=8e-3):
    time = np.linspace(0, stop, 8001)
    vaux = np.minimum(vaux_end, vaux_end * time / (t_vh * vaux_end / 1.3))
    vpd = np.full_like(time, 0.30)
    clock = np.where((time > 0.2e-3) & ((time * 20e3) % 1 < 0.5), vpd, 0.0)
    return time, {"vaux": vaux, "above_vh": np.where(vaux >= 1.3, vaux, 0.0), "ph1a": clock, "vpd": vpd}


def test_crossing_of_a_run_that_reaches_vh(capsys):
    time, signals = start()
    coldstart.report(time, signals, VL, PHOTODIODE)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["t_vh_ms"]) == pytest.approx(6.0, abs=0.01)
    assert float(figures["t_clk_ms"]) == pytest.approx(0.2, abs=0.01)


def test_a_run_that_never_reaches_vh_has_no_figure(capsys):
    # R18: VAUX peaks at 0.28 mV and ABOVE_VH follows it
    time, signals = start()
    signals["vaux"] = 0.28e-3 * np.sin(np.pi * time / time[-1])
    signals["above_vh"] = signals["vaux"].copy()
    with pytest.raises(measure.MeasurementError):
        coldstart.report(time, signals, VL, PHOTODIODE)
    out = capsys.readouterr().out
    assert "t_vh_ms" not in out
    assert "vaux_end_v" in out and "t_clk_ms" in out


def test_above_vh_high_under_the_dim_vl_is_no_crossing():
    # a flag that is high from 0.8 V only counts once VAUX reaches the dim VL
    time, signals = start()
    signals["above_vh"] = np.where(signals["vaux"] > 0.8, signals["vaux"], 0.0)
    assert coldstart.vh_crossing(time, signals, VL) == pytest.approx(6e-3 * VL / 1.3, rel=1e-3)


def test_a_rail_that_stalls_under_the_dim_vl_has_no_crossing():
    time, signals = start(vaux_end=1.0)
    signals["above_vh"] = signals["vaux"]
    assert coldstart.vh_crossing(time, signals, VL) is None


def test_the_first_clock_edge_is_read_at_half_of_vpd():
    time, signals = start()
    signals["ph1a"] = 0.4 * signals["ph1a"]
    assert coldstart.first_clock(time, signals) is None


def test_the_run_stops_at_the_limit():
    assert coldstart.STOP == 30e-3


def test_the_dim_vl_sweep_writes_what_the_trip_reads(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(".temp 0\n")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = coldstart.dim_vl_deck("dim_vl.txt")
    assert "wrdata dim_vl.txt v(vaux) v(above_vl) v(above_vh) v(above_min)" in deck
    assert "dc vauxsrc 0.7 1.8 0.002" in deck
    assert "rbright brightsrc bright 10k" in deck and "vbright brightsrc 0 0" in deck
