#!/usr/bin/env python3
"""Aux converter alone from 0 V, 100 nW available, photodiode open circuit at 0.35 V."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import auxstart  # noqa: E402

POWER = 1e-7
OPEN_CIRCUIT = 0.35


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    result = auxstart.run(workdir, POWER, OPEN_CIRCUIT)
    for name in ("vmpp_v", "vpd_mean_v", "track_mv", "t_clk_ms"):
        print(f"{name} = {result[name]:.6g}")
    if result["t_vh_ms"] is None:
        print(f"vaux_end_v = {result['vaux_end_v']:.6g}")
        sys.exit(f"VAUX did not reach VH within {1e3 * auxstart.STOP:g} ms")
    print(f"t_vh_ms = {result['t_vh_ms']:.6g}")


if __name__ == "__main__":
    main()
