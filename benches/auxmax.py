#!/usr/bin/env python3
"""Highest VAUX with 10 uW available, through the first VH crossing and operation."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import harvester, measure  # noqa: E402

POWER = 10e-6
STOP = 3e-3


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    photodiode = harvester.size_photodiode(workdir, POWER)
    codes = {trigger: harvester.MID_CODE for trigger in harvester.TRIGGERS}
    time, signals = harvester.run(workdir, harvester.step_light(photodiode["iph"]), codes, STOP,
                                  name="auxmax")
    enable = measure.crossings(time, signals["main_en"], 0.5 * signals["vaux"].max(), "rise")
    if len(enable) == 0:
        raise measure.MeasurementError("VAUX never reached VH")
    if time[-1] - enable[0] < 2e-3:
        raise measure.MeasurementError("less than 2 ms of operation after the first VH crossing")
    print(f"vaux_max_v = {signals['vaux'].max():.6g}")
    print(f"t_enable_ms = {1e3 * enable[0]:.6g}")
    print(f"vmpp_v = {photodiode['vmpp']:.6g}")


if __name__ == "__main__":
    main()
