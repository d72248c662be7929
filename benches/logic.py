#!/usr/bin/env python3
"""Calibration logic in Icarus: the self-checking bench and the reset test."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hiplux import logic  # noqa: E402
from hiplux.measure import MeasurementError  # noqa: E402

DESIGN = ROOT / "rtl" / "cal_logic.sv"
BENCHES = {
    "failures": ROOT / "benches" / "logic_tb.sv",
    "unknown_outputs": ROOT / "benches" / "logic_reset_tb.sv",
}


def simulate(bench, workdir):
    image = workdir / f"{bench.stem}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(DESIGN), str(bench)],
                           capture_output=True, text=True)
    sys.stderr.write(built.stderr)
    if built.returncode != 0:
        raise MeasurementError(f"iverilog failed on {bench.name} (exit {built.returncode})")
    logic.check_compile(built.stderr)

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    (workdir / f"{bench.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"vvp failed on {bench.name} (exit {run.returncode})")
    return run.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} not found")
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for name, bench in BENCHES.items():
            log = simulate(bench, workdir)
            for line in log.splitlines():
                if line.startswith(("FAIL", "UNKNOWN")):
                    print(line, file=sys.stderr)
            figures[name] = logic.count(log, name)
    except MeasurementError as exc:
        sys.exit(f"logic bench: {exc}")

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
