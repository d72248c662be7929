"""Figures of the calibration logic's OpenROAD flow: slacks and routing violations."""

import json
import math
import re

from hiplux.measure import MeasurementError


def make_variables(text, names):
    """Values of `make print-NAME` lines ("NAME: value"), each required once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+): (.*)$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasurementError(f"{match.group(1)} printed twice")
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise MeasurementError(f"make printed no value for {', '.join(missing)}")
    return found


def slacks(log):
    """(setup, hold) worst slack in ns from one corner's report of flow/cal_logic/report.tcl.

    The report must time some registers and carry no STA warning, such as unclocked registers
    or unconstrained endpoints, which would leave paths out of the slack.
    """
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"^registers \d+$", line)]
    if len(starts) != 1:
        raise MeasurementError(f"expected one 'registers N' line, found {len(starts)}")
    if int(lines[starts[0]].split()[1]) == 0:
        raise MeasurementError("no registers are timed")
    body = lines[starts[0]:]
    warnings = [line for line in body if re.match(r"^\[?(WARNING|ERROR)|^(Warning|Error)", line)]
    if warnings:
        raise MeasurementError("STA: " + "; ".join(warnings[:3]))

    figures = {}
    for kind in ("max", "min"):
        values = [line.split()[-1] for line in body if line.startswith(f"worst slack {kind} ")]
        if len(values) != 1:
            raise MeasurementError(f"expected one 'worst slack {kind}' line, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise MeasurementError(f"worst slack {kind} is not a number: {values[0]}") from None
        if not math.isfinite(value) or abs(value) > 1e5:
            raise MeasurementError(f"worst slack {kind} of {value} ns: no constrained path")
        figures[kind] = value
    return figures["max"], figures["min"]


def worst(per_corner):
    """Smallest (setup, hold) over the corners of a {corner: (setup, hold)} map."""
    if not per_corner:
        raise MeasurementError("no corner was timed")
    return (min(setup for setup, _ in per_corner.values()),
            min(hold for _, hold in per_corner.values()))


def route_violations(drc_report, route_metrics):
    """Detailed-routing DRC violations plus antenna-violating nets after routing.

    drc_report is the router's violation list (empty when clean) and route_metrics the text of
    its stage metrics in JSON; the two counts must agree.
    """
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    try:
        metrics = json.loads(route_metrics)
    except ValueError as exc:
        raise MeasurementError(f"route metrics are not JSON: {exc}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasurementError(f"route metrics have no count {key}")
        counts[key] = value
    if listed != counts["detailedroute__route__drc_errors"]:
        raise MeasurementError(f"the DRC report lists {listed} violations, the metrics "
                               f"{counts['detailedroute__route__drc_errors']}")
    return sum(counts.values())
