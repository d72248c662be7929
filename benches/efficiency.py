#!/usr/bin/env python3
"""Efficiency at 1 uW available: trim search, then the harvester into the corner's reservoir."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import efficiency, harvester, trim  # noqa: E402

POWER = 1e-6
STOP = 4.5e-3


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    photodiode = harvester.size_photodiode(workdir, POWER)
    codes = trim.search_codes(workdir)
    time, signals = harvester.run(workdir, harvester.step_light(photodiode["iph"]), codes, STOP)
    results = efficiency.figures(time, signals, vdd, photodiode["pmpp"], photodiode["vmpp"])
    for trigger in harvester.TRIGGERS:
        results[f"code{trigger}"] = codes[trigger]
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
