import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hiplux import harvester, measure

spec = importlib.util.spec_from_file_location(
    "auxmax", Path(__file__).resolve().parent.parent / "benches" / "auxmax.py")
auxmax = importlib.util.module_from_spec(spec)
spec.loader.exec_module(auxmax)


def run(enable=1e-3, bright_at=1.2e-3, restart=1.3e-3, vh=1.6e-3, stop=1.7e-3, rail=1.0):
    time = np.linspace(0, stop, 17001)
    vaux = rail * np.interp(time, [0, enable, restart, vh, stop], [0, 1.3, 1.3, 1.6, 1.6])
    aux_off = (time > enable) & ~((time > restart) & (time < vh))
    return time, {"vaux": vaux, "vpd": np.full_like(time, 0.45),
                  "main_en": np.where(time > enable, vaux, 0.0),
                  "stop": np.where(aux_off, vaux, 0.0),
                  "bright": np.where(time > bright_at, vaux, 0.0)}


def test_the_first_bright_cycle():
    time, signals = run()
    assert auxmax.bright_cycle(time, signals) == pytest.approx((1e-3, 1.3e-3, 1.6e-3), abs=1e-6)


@pytest.mark.parametrize("bright_at, restart", [(1.3002e-3, 1.3002e-3), (1.2998e-3, 1.3e-3),
                                                 (1.4e-3, 1.4e-3)])
def test_bright_rising_with_or_after_the_restart(bright_at, restart):
    # at ff_hot BRIGHT rises a step after STOP falls; the restart is when both hold
    time, signals = run(bright_at=bright_at)
    assert auxmax.bright_cycle(time, signals) == pytest.approx((1e-3, restart, 1.6e-3), abs=2e-7)


def test_stop_still_low_at_the_enable_is_no_restart():
    # at 10 uW the aux pump stops only after the enable; that first rise is not a bright cycle
    time, signals = run(stop=1.25e-3)
    signals["stop"] = np.where(time > 1.1e-3, signals["vaux"], 0.0)
    with pytest.raises(measure.MeasurementError):
        auxmax.bright_cycle(time, signals)


@pytest.mark.parametrize("change", [
    dict(bright_at=2e-3),
    dict(stop=1.5e-3),
    dict(stop=1.62e-3),
    dict(enable=2e-3, restart=2.1e-3, vh=2.2e-3, bright_at=2.05e-3),
    dict(rail=0.4),
])
def test_a_run_short_of_the_bright_cycle_fails(change):
    time, signals = run(**change)
    with pytest.raises(measure.MeasurementError):
        auxmax.bright_cycle(time, signals)


def test_the_stops_follow_the_cycle():
    first, rest = harvester.stop_script(auxmax.SIGNALS, auxmax.stops())
    assert first == "stop when v(xcore.main_en) > 0.7\n"
    order = [line for line in rest.splitlines() if line.startswith("stop when")]
    assert order == ["stop when v(xcore.stop) > 0.7",
                     "stop when v(xcore.stop) < 0.7 when v(xcore.bright) > 0.7",
                     "stop when v(xcore.stop) > 0.7",
                     "stop when time > $&tend"]
