"""Counts printed by the calibration logic's Icarus benches."""

import re

from hiplux.measure import MeasurementError

# a bench prints one line per finding, then its total
FINDING = {"failures": "FAIL", "unknown_outputs": "UNKNOWN"}


def count(log, name):
    """The total `name = N` that a bench printed last, checked against its finding lines."""
    totals = re.findall(rf"^{name} = (\S*)\s*$", log, flags=re.MULTILINE)
    if len(totals) != 1:
        raise MeasurementError(f"expected one '{name} = N' line, found {len(totals)}")
    if not re.fullmatch(r"\d+", totals[0]):
        raise MeasurementError(f"'{name} = {totals[0]}' is not a count")
    total = int(totals[0])
    marker = FINDING.get(name)
    if marker is not None:
        findings = len(re.findall(rf"^{marker}\b", log, flags=re.MULTILINE))
        if findings != total:
            raise MeasurementError(f"{name} = {total}, but {findings} {marker} lines were printed")
    return total


def check_compile(stderr):
    """Icarus reports constructs it drops as 'sorry'; such a build is not the design."""
    lines = [line for line in stderr.splitlines() if re.search(r"\b(sorry|error)\b", line, re.IGNORECASE)]
    if lines:
        raise MeasurementError("iverilog: " + "; ".join(lines[:5]))
