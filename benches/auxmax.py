#!/usr/bin/env python3
"""Highest VAUX with 10 uW available, through the first VH crossing and operation.

The transient pauses at the first main enable (the first VH crossing) and ends OPERATION
later. At 10 uW the main clock runs fast: the run at ff_hot took 89 minutes of one core, so
the run may take up to 120 minutes.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import harvester, measure  # noqa: E402

POWER = 10e-6
STOP = 25e-3
OPERATION = 2e-3
MARGIN = 10e-6  # the pause comes at 0.7 V of the main enable, the measured edge a little later


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    photodiode = harvester.size_photodiode(workdir, POWER)
    codes = {trigger: harvester.MID_CODE for trigger in harvester.TRIGGERS}
    stops = ["v(xcore.main_en) > 0.7",
             (f"let tend = tpause + {OPERATION + MARGIN:g}", "time > $&tend")]
    time, signals = harvester.run(workdir, harvester.step_light(photodiode["iph"]), codes, STOP,
                                  name="auxmax", stop_when=stops, timeout=7200)
    enable = measure.crossings(time, signals["main_en"], 0.5 * signals["vaux"].max(), "rise")
    if len(enable) == 0:
        raise measure.MeasurementError("VAUX never reached VH")
    if time[-1] - enable[0] < OPERATION:
        raise measure.MeasurementError(
            f"less than {1e3 * OPERATION:g} ms of operation after the first VH crossing")
    print(f"vaux_max_v = {signals['vaux'].max():.6g}")
    print(f"t_enable_ms = {1e3 * enable[0]:.6g}")
    print(f"vmpp_v = {photodiode['vmpp']:.6g}")


if __name__ == "__main__":
    main()
