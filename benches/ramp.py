#!/usr/bin/env python3
"""Slow fall of light that takes VPD down through LD370: main-enable clears and region changes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import harvester, measure  # noqa: E402

START = 2e-3
STOP = 6e-3
BRIGHT = 2.7e-6
DIM = 0.6e-6


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    points = [(0, 0), (10e-6, BRIGHT), (START, BRIGHT), (STOP, DIM)]
    light = (f"xpd vpd 0 photodiode iph=0 units={harvester.UNITS:g}\n"
             f"ilight 0 vpd pwl({' '.join(f'{t:g} {i:g}' for t, i in points)})")
    codes = {trigger: harvester.MID_CODE for trigger in harvester.TRIGGERS}
    time, signals = harvester.run(workdir, light, codes, STOP, name="ramp")

    level = 0.5 * signals["vaux"].max()
    enable = measure.crossings(time, signals["main_en"], level, "rise")
    if len(enable) == 0 or enable[0] > START:
        raise measure.MeasurementError("the main pump was not running when the ramp began")
    late = time >= START
    clears = measure.crossings(time[late], signals["main_en"][late], level, "fall")
    wr2 = measure.edges(time[late], signals["wr2"][late], level)
    regions = sum(measure.edges(time[late], signals[name][late], level)
                  for name in ("wr0", "wr1", "wr2", "wr3"))
    print(f"en_clears = {len(clears)}")
    print(f"wr2_changes = {wr2}")
    print(f"region_changes = {regions}")
    print(f"vpd_start_v = {measure.average(time, signals['vpd'], START - 0.2e-3, START):.6g}")
    print(f"vpd_end_v = {measure.average(time, signals['vpd'], STOP - 0.2e-3, STOP):.6g}")


if __name__ == "__main__":
    main()
