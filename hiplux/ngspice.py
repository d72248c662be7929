"""Batch ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(?i)^(error|.*\bfatal\b|.*timestep too small|.*simulation\(s\) aborted)")
# a transient ended by 'stop when' reports a pause and an interruption, which is intended
PAUSE = re.compile(r"(?i)^doAnalyses: pause requested")


class SimulationError(RuntimeError):
    pass


def parse_figures(text):
    """Every 'name = number' line of a log; a later line of the same name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def check_log(text):
    paused = False
    for line in text.splitlines():
        line = line.strip()
        if PAUSE.match(line):
            paused = True
        elif re.match(r"(?i)^\w+ simulation interrupted", line) and not paused:
            raise SimulationError(line)
        elif FATAL.match(line) or line.startswith("doAnalyses:"):
            raise SimulationError(line)


def corner_header():
    """The models, corner, seed and parameters that signoff writes for this run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return Path(header).read_text() + "\n.include " + str(Path(netlist).resolve()) + "\n"


def photodiode_include(header):
    """The bench photodiode's include line, empty where the corner header already carries it."""
    if "photodiode.spice" in header:
        return ""
    return f".include {Path(__file__).resolve().parent.parent / 'benches' / 'photodiode.spice'}"


def run(deck, workdir, name, expect=(), check=None):
    """Run one deck in batch mode; return its printed figures.

    A non-zero exit, an error line or a missing expected figure raises SimulationError.
    check, if given, reads the log in place of check_log.
    The run has no time limit of its own: signoff's bench minutes end a run that hangs.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}")
    (check or check_log)(log)
    figures = parse_figures(log)
    missing = [key for key in expect if key.lower() not in figures]
    if missing:
        raise SimulationError(f"{name}: no value for {', '.join(missing)}")
    return figures
