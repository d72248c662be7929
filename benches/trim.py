#!/usr/bin/env python3
"""Trigger error after the calibration search, and at mid-scale, at this corner's VAUX."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import trim  # noqa: E402
from hiplux.harvester import MID_CODE, TRIGGERS  # noqa: E402


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vaux = float(os.environ["SIGNOFF_VAUX"])
    with trim.TrimBench(workdir) as bench:
        codes = bench.search()
        trimmed = bench.triggers(codes, vaux, span=trim.NEAR)
        untrimmed = bench.triggers({t: MID_CODE for t in TRIGGERS}, vaux, resolution=0.2e-3)
    for t in TRIGGERS:
        print(f"LD{t}: code {codes[t]}, trigger {trimmed[t] * 1000:.2f} mV, at mid-scale {untrimmed[t] * 1000:.2f} mV",
              file=sys.stderr)
    for name, value in trim.figures(trimmed, untrimmed).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
