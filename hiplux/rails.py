"""Rail detector levels, the main-enable latch and the light ramp, read from the decks' data.

Each deck writes its waveforms with wrdata into its run folder, and `python3 -m hiplux.rails
BENCH` runs after it as the bench's post script, reads them and prints the figures.
"""

import os
import sys
from pathlib import Path

import numpy as np

from hiplux import measure

RAIL_OUTPUTS = ("above_vl", "above_vh", "above_min")

# latch bench stimulus: VAUX rests at 1.45 V, dips to 1.02 V and browns out to 0.8 V
PLATEAU_EXIT = 1.4
BROWNOUT = 0.9

# ramp bench: VPD must pass LD370 from above the first level to below the second
RAMP_HIGH = 0.38
RAMP_LOW = 0.36
RAMP_SIGNALS = ("vpd", "vaux", "main_en", "wr0", "wr1", "wr2", "wr3")


def trip(vaux, output, edge):
    """VAUX at which a rail detector output first crosses half of VAUX on a DC sweep.

    The output is powered from the swept VAUX, so half of VAUX at each point is its logic
    threshold. A rising trip needs a sweep that rises and an output that starts low and ends
    high, a falling trip the reverse. The first crossing is what a latch or the aux restart
    acts on, so a detector that toggles near its trip is read there; toggles() counts the
    rest. A sweep in the wrong direction, or an output that starts or ends on the wrong side,
    raises.
    """
    vaux, difference = sweep_difference(vaux, output)
    step = np.diff(vaux)
    if edge == "rise" and not np.all(step > 0) or edge == "fall" and not np.all(step < 0):
        raise measure.MeasurementError(f"a {edge} trip needs a sweep that {edge}s")
    sign = 1 if edge == "rise" else -1
    if not (sign * difference[0] < 0 < sign * difference[-1]):
        raise measure.MeasurementError(f"the output does not {edge} through half of VAUX over the sweep")
    index = np.arange(len(vaux), dtype=float)
    first = measure.crossings(index, difference, 0.0, edge)[0]
    return float(np.interp(first, index, vaux))


def toggles(vaux, output):
    """Crossings of half of VAUX beyond the first, on one sweep."""
    _, difference = sweep_difference(vaux, output)
    index = np.arange(len(difference), dtype=float)
    return max(0, measure.edges(index, difference, 0.0) - 1)


def sweep_difference(vaux, output):
    vaux, output = measure.sweep(vaux, output)
    return vaux, output - 0.5 * vaux


def load_sweep(path):
    _, columns = measure.load_columns(path, ("vaux",) + RAIL_OUTPUTS, rising=False)
    return columns["vaux"], columns


def level_figures(folder):
    """Rising and falling trips of the rail detectors, dim and bright, and the brown-out margin.

    Returns the figures that could be measured and a list of those that could not, so that
    a garbled bright sweep is reported beside the dim figures. The bench fails either way.
    extra_crossings counts the toggles of every output past its first trip.
    """
    sweeps = {(mode, edge): load_sweep(Path(folder) / f"levels_{mode}_{edge}.txt")
              for mode in ("dim", "bright") for edge in ("rise", "fall")}
    wanted = {}
    for mode in ("dim", "bright"):
        wanted[f"vl_{mode}_v"] = (mode, "rise", "above_vl")
        wanted[f"vh_{mode}_v"] = (mode, "rise", "above_vh")
        wanted[f"vl_{mode}_fall_v"] = (mode, "fall", "above_vl")
        wanted[f"vh_{mode}_fall_v"] = (mode, "fall", "above_vh")
    wanted["min_rise_v"] = ("dim", "rise", "above_min")
    wanted["min_fall_v"] = ("dim", "fall", "above_min")

    results, errors = {}, []
    extra = 0
    for name, (mode, edge, output) in wanted.items():
        vaux, columns = sweeps[mode, edge]
        try:
            results[name] = trip(vaux, columns[output], edge)
        except measure.MeasurementError as exc:
            errors.append(f"{name}: {exc}")
        extra += toggles(vaux, columns[output])
    results["extra_crossings"] = extra

    # a brown-out is a falling rail, so the margin is taken between falling trips
    if "vl_dim_fall_v" in results and "min_fall_v" in results:
        results["min_margin_v"] = results["vl_dim_fall_v"] - results["min_fall_v"]
    else:
        errors.append("min_margin_v: a falling trip is missing")
    return results, errors


def latch_figures(time, vaux, main_en):
    """Main-enable clears in the dim dips and in the brown-out of the latch bench.

    The dips begin where VAUX first leaves its plateau, and the brown-out where it leaves
    the plateau for the last time before it falls under BROWNOUT. The main enable must be
    set before the first dip, or the dim clears mean nothing and the run has no figure.
    """
    level = measure.LOGIC_HIGH
    leaves = measure.crossings(time, vaux, PLATEAU_EXIT, "fall")
    low = measure.crossings(time, vaux, BROWNOUT, "fall")
    if len(leaves) == 0 or len(low) == 0:
        raise measure.MeasurementError("VAUX never left its plateau or never browned out")
    before_low = leaves[leaves < low[0]]
    if len(before_low) < 2:
        raise measure.MeasurementError("no dim dip before the brown-out")
    first_dip, brownout = leaves[0], before_low[-1]

    sets = measure.crossings(time, main_en, level, "rise")
    clears = measure.crossings(time, main_en, level, "fall")
    results = {
        "enable_before_dip": int(len(sets) > 0 and sets[0] < first_dip),
        "dim_clears": int(np.sum((clears >= first_dip) & (clears < brownout))),
        "brownout_clears": int(np.sum(clears >= brownout)),
    }
    return results


def ramp_figures(time, signals):
    """WR2 edges and main-enable clears while VPD falls through LD370 on a slow ramp.

    The ramp runs from VPD's first fall under RAMP_HIGH to its last fall under RAMP_LOW, and
    the run must end below RAMP_LOW. The main enable must already be high where the ramp
    begins. Every clear after the enable first sets is counted.
    """
    level = measure.LOGIC_HIGH
    vpd = signals["vpd"]
    start = measure.crossings(time, vpd, RAMP_HIGH, "fall")
    end = measure.crossings(time, vpd, RAMP_LOW, "fall")
    if len(start) == 0 or len(end) == 0 or vpd[-1] >= RAMP_LOW:
        raise measure.MeasurementError(
            f"VPD did not fall from above {RAMP_HIGH} V to below {RAMP_LOW} V")
    start, end = start[0], end[-1]
    if np.interp(start, time, signals["main_en"]) < level:
        raise measure.MeasurementError("the main enable was not set when the ramp began")

    inside = (time >= start) & (time <= end)
    t = np.concatenate(([start], time[inside], [end]))
    wr2 = np.interp(t, time, signals["wr2"])
    sets = measure.crossings(time, signals["main_en"], level, "rise")
    clears = measure.crossings(time, signals["main_en"], level, "fall")
    return {
        "wr2_changes": measure.edges(t, wr2, level),
        "en_clears": int(np.sum(clears > sets[0])) if len(sets) else len(clears),
        "ramp_ms": 1e3 * (end - start),
    }


def main(argv):
    if len(argv) != 2 or argv[1] not in ("levels", "latch", "ramp"):
        raise SystemExit("usage: python3 -m hiplux.rails levels|latch|ramp")
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = argv[1]
    errors = []
    if bench == "levels":
        results, errors = level_figures(folder)
    elif bench == "latch":
        time, columns = measure.load_columns(folder / "latch.txt", ("vaux", "main_en"))
        results = latch_figures(time, columns["vaux"], columns["main_en"])
        if not results["enable_before_dip"]:
            print("enable_before_dip = 0")
            raise measure.MeasurementError("the main enable was not set before the first dip")
    else:
        time, columns = measure.load_columns(folder / "ramp.txt", RAMP_SIGNALS)
        results = ramp_figures(time, columns)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if errors:
        raise measure.MeasurementError("; ".join(errors))


if __name__ == "__main__":
    main(sys.argv)
