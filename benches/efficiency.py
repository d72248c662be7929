#!/usr/bin/env python3
"""Efficiency at 1 uW available: trim search, then the harvester into the corner's reservoir.

The transient starts with VPD at the photodiode's maximum-power point and VAUX at 1.42 V,
over the dim VH and under the bright VL at every corner, so the main pump is enabled at once
and the run skips the cold start, which the coldstart bench covers. It pauses at the first
main enable, then at the first aux restart at least SETTLE later, and ends at the next aux
restart, so the efficiency is averaged over one whole aux cycle.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import efficiency, harvester, trim  # noqa: E402

POWER = 1e-6
STOP = 25e-3
VAUX_START = 1.42
AUX_HIGH = "v(xcore.stop) > 0.7"
AUX_RESTART = "v(xcore.stop) < 0.7"


def stops(settle=efficiency.SETTLE):
    return [
        "v(xcore.main_en) > 0.7",
        (f"let tsettle = tpause + {settle:g}", f"time > $&tsettle when {AUX_HIGH}"),
        AUX_RESTART,
        AUX_HIGH,
        AUX_RESTART,
    ]


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    photodiode = harvester.size_photodiode(workdir, POWER)
    codes = trim.search_codes(workdir)
    initial = {"vpd": photodiode["vmpp"], "vaux": VAUX_START}
    time, signals = harvester.run(workdir, harvester.step_light(photodiode["iph"]), codes, STOP,
                                  stop_when=stops(), initial=initial)
    results = efficiency.figures(time, signals, vdd, photodiode["pmpp"], photodiode["vmpp"])
    for trigger in harvester.TRIGGERS:
        results[f"code{trigger}"] = codes[trigger]
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
