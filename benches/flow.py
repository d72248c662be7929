#!/usr/bin/env python3
"""Calibration logic through the stock OpenROAD flow on sky130hd, timed at both Liberty corners."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hiplux import flow  # noqa: E402
from hiplux.measure import MeasurementError  # noqa: E402

CONFIG = ROOT / "flow" / "cal_logic" / "config.mk"
REPORT = ROOT / "flow" / "cal_logic" / "report.tcl"
# two threads, because the machine is shared with other simulations
CORES = 2


def make(flow_home, work_home, *targets, log=None):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}",
               f"NUM_CORES={CORES}", *targets]
    run = subprocess.run(command, capture_output=True, text=True)
    if log is not None:
        log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"make {' '.join(targets)} failed (exit {run.returncode})"
                               + (f", see {log}" if log else f": {run.stderr[-2000:]}"))
    return run.stdout


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} not found")
    if not (flow_home / "Makefile").is_file():
        sys.exit(f"no flow Makefile in {flow_home}")
    work_home = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "flow"

    # a fresh run, so that no stage is taken from an older RTL
    shutil.rmtree(work_home, ignore_errors=True)
    work_home.mkdir(parents=True)
    try:
        names = ("CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE")
        variables = flow.make_variables(make(flow_home, work_home, *(f"print-{n}" for n in names)), names)
        corners = variables["CORNERS"].split()
        libraries = flow.make_variables(
            make(flow_home, work_home, *(f"print-{c.upper()}_LIB_FILES" for c in corners)),
            [f"{c.upper()}_LIB_FILES" for c in corners])

        make(flow_home, work_home, "finish", log=work_home / "flow.log")

        timed = {}
        for corner in corners:
            environment = dict(os.environ, FLOW_RESULTS=variables["RESULTS_DIR"],
                               FLOW_LIBERTY=libraries[f"{corner.upper()}_LIB_FILES"],
                               FLOW_SDC=variables["SDC_FILE"])
            run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(REPORT)],
                                 capture_output=True, text=True, env=environment)
            (work_home / f"sta_{corner}.log").write_text(run.stdout + run.stderr)
            if run.returncode != 0:
                raise MeasurementError(f"OpenSTA at the {corner} corner failed (exit {run.returncode})")
            timed[corner] = flow.slacks(run.stdout)
            print(f"{corner}: setup slack {timed[corner][0]:.3f} ns, hold slack {timed[corner][1]:.3f} ns",
                  file=sys.stderr)
        setup, hold = flow.worst(timed)

        reports, logs = Path(variables["REPORTS_DIR"]), Path(variables["LOG_DIR"])
        try:
            violations = flow.route_violations((reports / "5_route_drc.rpt").read_text(),
                                               (logs / "5_2_route.json").read_text())
        except OSError as exc:
            raise MeasurementError(f"routing report missing: {exc}") from None
    except MeasurementError as exc:
        sys.exit(f"flow: {exc}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {(usage.ru_utime + usage.ru_stime) / 60:.1f} minutes", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
