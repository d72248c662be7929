#!/usr/bin/env python3
"""Cold start from 0 V: time for VAUX to cross VH, and the first aux clock edge."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import harvester, measure  # noqa: E402

STOP = 31e-3


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    power = float(os.environ["SIGNOFF_PAVAIL"])
    voc = float(os.environ["SIGNOFF_VPD_OC"])
    photodiode = harvester.size_open_circuit(workdir, power, voc)
    light = harvester.step_light(photodiode["iph"], photodiode["units"])
    codes = {trigger: harvester.MID_CODE for trigger in harvester.TRIGGERS}

    # the run stops itself once ABOVE_VH is asserted
    time, signals = harvester.run(workdir, light, codes, STOP, name="coldstart",
                                  names=("vaux", "above_vh", "ph1a", "vpd"),
                                  stop_when="v(xcore.above_vh) > 0.7")

    clock = measure.crossings(time, signals["ph1a"], 0.5 * signals["vpd"].max(), "rise")
    if len(clock) == 0:
        raise measure.MeasurementError("the aux clock never ran")
    crossing = measure.crossings(time, signals["above_vh"], 0.5 * signals["vaux"].max(), "rise")
    print(f"t_clk_ms = {1e3 * clock[0]:.6g}")
    print(f"units = {photodiode['units']:.6g}")
    print(f"iph_na = {1e9 * photodiode['iph']:.6g}")
    if len(crossing) == 0:
        print(f"vaux_end_v = {signals['vaux'][-1]:.6g}")
        raise measure.MeasurementError(f"VAUX did not cross VH within {1e3 * STOP:g} ms")
    print(f"t_vh_ms = {1e3 * crossing[0]:.6g}")


if __name__ == "__main__":
    main()
