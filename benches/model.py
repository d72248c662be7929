#!/usr/bin/env python3
"""Averaged model: block simulations at the corner, then efficiency from 2 nW to 10 uW."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import harvester, model  # noqa: E402

POWERS = [scale * step for scale in (1e-9, 1e-8, 1e-7, 1e-6) for step in (2, 5, 10) if scale * step <= 1e-5]
JUDGED = (5e-8, 1e-5)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    model.osdi_files()

    params = model.extract(workdir, vdd, temp, harvester.UNITS, log=lambda text: print(text, flush=True))
    for name, value in params.items():
        print(f"par_{name} = {value:.6g}")

    points = []
    for power in POWERS:
        point = model.operating_point(workdir, params, power, vdd, temp, harvester.UNITS)
        label = model.power_label(power)
        print(f"eff_{label}_pct = {point['eff_pct']:.4g}")
        print(f"vpd_{label}_v = {point['vpd']:.4g}")
        print(f"region_{label} = {point['region']:.3g}")
        points.append(point)
    model.write_curve(workdir / "model_curve.csv", points)

    worst = model.lowest(points, *JUDGED)
    print(f"eff_min_pct = {worst['eff_pct']:.4g}")
    print(f"eff_min_power_nw = {1e9 * worst['power']:.4g}")


if __name__ == "__main__":
    main()
