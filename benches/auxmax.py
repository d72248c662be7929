#!/usr/bin/env python3
"""Highest VAUX with 10 uW available, through the first VH crossing and the first bright aux cycle.

The transient pauses at the first main enable and at the aux stop that follows it, then at
the first aux restart with BRIGHT high, and ends TAIL after STOP rises again at the bright VH.
STOP can still be low when the main enable sets, so the restart is only looked for once the
aux has stopped.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import harvester, measure  # noqa: E402

POWER = 10e-6
STOP = 25e-3
# VAUX overshoots for a few clock periods after STOP rises
TAIL = 50e-6
SIGNALS = ("vaux", "main_en", "stop", "bright", "vpd")


def stops(tail=TAIL):
    high = measure.LOGIC_HIGH
    return [f"v(xcore.main_en) > {high}",
            f"v(xcore.stop) > {high}",
            f"v(xcore.stop) < {high} when v(xcore.bright) > {high}",
            f"v(xcore.stop) > {high}",
            (f"let tend = tpause + {tail:g}", "time > $&tend")]


def bright_cycle(time, signals, tail=TAIL):
    """First VH crossing, then the first aux restart with BRIGHT high and the VH crossing
    that ends it. A run that stops short of any of them fails.

    The restart is the first time after the aux stop that follows the enable at which STOP is
    low and BRIGHT high together, the same condition the transient pauses on: at ff_hot BRIGHT
    rises within a step of STOP falling, so reading BRIGHT at STOP's crossing alone misses it.
    """
    high = measure.LOGIC_HIGH
    enable = measure.crossings(time, signals["main_en"], high, "rise")
    if len(enable) == 0:
        raise measure.MeasurementError("VAUX never reached VH")
    start = int(np.searchsorted(time, enable[0]))
    stopped = measure.first_together(time[start:], [(signals["stop"][start:], high)])
    if stopped is None:
        raise measure.MeasurementError("the aux pump did not stop after the first VH crossing")
    start = int(np.searchsorted(time, stopped))
    restart = measure.first_together(time[start:], [(-signals["stop"][start:], -high),
                                                    (signals["bright"][start:], high)])
    if restart is None:
        raise measure.MeasurementError("no aux restart with BRIGHT high after the first VH crossing")
    ends = [t for t in measure.crossings(time, signals["stop"], high, "rise") if t > restart]
    if not ends:
        raise measure.MeasurementError("the first bright aux cycle did not reach VH")
    if time[-1] - ends[0] < 0.9 * tail:
        raise measure.MeasurementError("the run ended before the tail after the bright VH crossing")
    return float(enable[0]), float(restart), float(ends[0])


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    photodiode = harvester.size_photodiode(workdir, POWER)
    codes = {trigger: harvester.MID_CODE for trigger in harvester.TRIGGERS}
    time, signals = harvester.run(workdir, harvester.step_light(photodiode["iph"]), codes, STOP,
                                  name="auxmax", names=SIGNALS, stop_when=stops())
    enable, restart, end = bright_cycle(time, signals)
    print(f"vaux_max_v = {signals['vaux'].max():.6g}")
    print(f"t_enable_ms = {1e3 * enable:.6g}")
    print(f"t_bright_restart_ms = {1e3 * restart:.6g}")
    print(f"t_bright_vh_ms = {1e3 * end:.6g}")
    print(f"vmpp_v = {photodiode['vmpp']:.6g}")


if __name__ == "__main__":
    main()
