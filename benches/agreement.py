#!/usr/bin/env python3
"""The averaged model against the transistor harvester at 1 uW, over the efficiency bench's window.

The model runs first, so that a failed extraction ends the run before the long transient.
"""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hiplux import harvester, model  # noqa: E402


def efficiency_bench():
    spec = importlib.util.spec_from_file_location("efficiency_bench", ROOT / "benches" / "efficiency.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    bench = efficiency_bench()
    model.osdi_files()

    # model
    params = model.extract(workdir, vdd, temp, harvester.UNITS, log=lambda text: print(text, flush=True))
    point = model.operating_point(workdir, params, bench.POWER, vdd, temp, harvester.UNITS)
    print(f"model_eff_pct = {point['eff_pct']:.4g}")
    print(f"model_vpd_v = {point['vpd']:.4g}")
    print(f"model_region = {point['region']:.3g}", flush=True)

    # transistors, as the efficiency bench runs them
    results = bench.measure(workdir, vdd)
    print(f"transistor_eff_pct = {results['eff_pct']:.4g}")
    print(f"transistor_vpd_v = {results['vpd_mean_v']:.4g}")
    print(f"transistor_region = {results['region_read']}")

    print(f"error_pct = {model.relative_error_pct(point['eff_pct'], results['eff_pct']):.4g}")


if __name__ == "__main__":
    main()
