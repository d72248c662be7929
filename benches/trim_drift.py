#!/usr/bin/env python3
"""Trigger drift over 0 to 70 C with the codes of one calibration search at 27 C."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import trim  # noqa: E402
from hiplux.harvester import TRIGGERS  # noqa: E402

SEARCH_TEMPERATURE = 27
TEMPERATURES = (0, 70)
# A trigger moves some mV over this range, and one whose models never saw the new temperature
# moves not at all, so a quarter of a millivolt tells the two apart.
LEAST_MOVE = 0.25e-3


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    process = os.environ["SIGNOFF_PROCESS"]
    if process != "tt":
        print(f"note: corner {os.environ['SIGNOFF_CORNER']} runs the typical search and sweeps on {process} models",
              file=sys.stderr)

    # search and sweeps at the calibration VAUX, whatever the corner's
    with trim.TrimBench(workdir, "trim_drift") as bench:
        bench.temperature(SEARCH_TEMPERATURE)
        codes = bench.search()
        found = {SEARCH_TEMPERATURE: bench.triggers(codes, trim.CAL_VAUX, span=trim.NEAR)}
        for celsius in TEMPERATURES:
            bench.temperature(celsius)
            found[celsius] = bench.triggers(codes, trim.CAL_VAUX, span=trim.NEAR)

    for t in TRIGGERS:
        at = ", ".join(f"{found[celsius][t] * 1000:.2f} mV at {celsius} C" for celsius in sorted(found))
        print(f"LD{t}: code {codes[t]}, trigger {at}", file=sys.stderr)
    moved = trim.check_moved(found[TEMPERATURES[0]], found[TEMPERATURES[-1]], LEAST_MOVE)
    print(f"largest move from {TEMPERATURES[0]} to {TEMPERATURES[-1]} C: {moved * 1000:.2f} mV", file=sys.stderr)

    results = {f"err_{SEARCH_TEMPERATURE}c_mv": trim.worst_error(found[SEARCH_TEMPERATURE])}
    results.update(trim.drift_figures(found, TEMPERATURES))
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
