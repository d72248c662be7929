#!/usr/bin/env python3
"""Efficiency at 1 uW available: trim search, then the harvester into the corner's reservoir.

The transient starts from 0 V, as the macro does: a start with VAUX and VPD already charged
leaves the level detectors unsettled at ss_cold (their outputs take milliseconds there), so
the main pump stays in the lowest region. The run pauses at the first main enable, then at
the first aux restart at least SETTLE later, and ends at the next aux restart, so the
efficiency is averaged over one whole aux cycle.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import efficiency, harvester, trim  # noqa: E402

POWER = 1e-6
STOP = 25e-3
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


def measure(workdir, vdd, vmpp=None):
    """Trim search, then the harvester at POWER: the window's figures with the codes."""
    if vmpp is None:
        photodiode = harvester.size_photodiode(workdir, POWER)
    else:
        photodiode = harvester.size_for_mpp(workdir, POWER, vmpp)
    codes = trim.search_codes(workdir)
    light = harvester.step_light(photodiode["iph"], photodiode["units"])
    time, signals = harvester.run(workdir, light, codes, STOP, stop_when=stops())
    results = efficiency.figures(time, signals, vdd, photodiode["pmpp"], photodiode["vmpp"])
    for trigger in harvester.TRIGGERS:
        results[f"code{trigger}"] = codes[trigger]
    return results


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the crossing runs move the maximum-power point to the ends of the photodiode's range
    vmpp = float(os.environ["SIGNOFF_VMPP"]) if "SIGNOFF_VMPP" in os.environ else None
    results = measure(workdir, vdd, vmpp)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
