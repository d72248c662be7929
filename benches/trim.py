#!/usr/bin/env python3
"""Trigger error after the calibration search and at mid-scale, at this corner's VAUX; with --steps, the trim step and decision time too."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import trim  # noqa: E402
from hiplux.harvester import MID_CODE, TRIGGERS  # noqa: E402


def main():
    # the step codes take 24 more bisections, so the sampled runs leave them out
    steps = "--steps" in sys.argv[1:]
    # the drawn bank's own configuration has no cal_divider, so plain bench dividers make its taps
    divider = "--taps" not in sys.argv[1:]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vaux = float(os.environ["SIGNOFF_VAUX"])
    with trim.TrimBench(workdir, divider=divider) as bench:
        codes = bench.search()
        trimmed = bench.triggers(codes, vaux, span=trim.NEAR)
        untrimmed = bench.triggers({t: MID_CODE for t in TRIGGERS}, vaux, resolution=0.2e-3)
        sweeps = bench.code_sweep(vaux) if steps else {}
        decisions = {t: bench.decision_time(t, codes) for t in TRIGGERS} if steps else {}

    for t in TRIGGERS:
        print(f"LD{t}: code {codes[t]}, trigger {trimmed[t] * 1000:.2f} mV, at mid-scale {untrimmed[t] * 1000:.2f} mV",
              file=sys.stderr)
        if steps:
            by_code = ", ".join(f"{code}: {volts * 1000:.2f}" for code, volts in sorted(sweeps[t].items()))
            print(f"LD{t}: triggers by code, mV, {by_code}", file=sys.stderr)

    results = trim.figures(trimmed, untrimmed)
    if steps:
        results.update(trim.step_figures(sweeps))
        slowest = trim.slowest_decision(decisions)
        if slowest is None:
            print(f"no decision within {trim.DECISION_LIMIT:g} s at {trim.DECISION_OVERDRIVE * 1000:g} mV of overdrive",
                  file=sys.stderr)
        else:
            results["decision_ms"] = slowest * 1000
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
