#!/usr/bin/env python3
"""Cold start from 0 V: time for VAUX to cross VH, and the first aux clock edge.

The crossing is ABOVE_VH above 0.7 V with VAUX at or above the corner's dim VL, which a DC
sweep of vlvh_detector alone gives first. The run stops there or at the limit, 30 ms; a run
without the crossing prints what it has and fails.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hiplux import harvester, measure, ngspice, rails  # noqa: E402

STOP = 30e-3


def dim_vl_deck(data):
    return f"""* vlvh_detector alone, dim, rising DC sweep
{ngspice.corner_header()}
vauxsrc auxsrc 0 0.7
raux auxsrc vaux 1k
vbright brightsrc 0 0
rbright brightsrc bright 10k
xdut vaux bright above_vl above_vh above_min 0 vlvh_detector
cvl above_vl 0 3f
cvh above_vh 0 3f
cmin above_min 0 3f
.control
set num_threads=1
dc vauxsrc 0.7 1.8 0.002
wrdata {data} v(vaux) v(above_vl) v(above_vh) v(above_min)
echo "sim_done = 1"
.endc
.end
"""


def dim_vl(workdir):
    data = Path(workdir) / "dim_vl.txt"
    ngspice.run(dim_vl_deck(data.name), workdir, "dim_vl", expect=("sim_done",))
    vaux, columns = rails.load_sweep(data)
    return rails.trip(vaux, columns["above_vl"], "rise")


def first_clock(time, signals):
    """First rising PH1A edge at half of VPD, the aux oscillator's own supply."""
    edges = measure.crossings(time, signals["ph1a"] - 0.5 * signals["vpd"], 0.0, "rise")
    return float(edges[0]) if len(edges) else None


def vh_crossing(time, signals, vl):
    return measure.first_together(time, [(signals["above_vh"], measure.LOGIC_HIGH),
                                         (signals["vaux"], vl)])


def report(time, signals, vl, photodiode):
    """Print the cold-start figures; a run without the VH crossing prints what it has and fails."""
    clock = first_clock(time, signals)
    crossing = vh_crossing(time, signals, vl)
    print(f"vl_dim_v = {vl:.6g}")
    print(f"units = {photodiode['units']:.6g}")
    print(f"iph_na = {1e9 * photodiode['iph']:.6g}")
    print(f"vmpp_v = {photodiode['vmpp']:.6g}")
    if clock is not None:
        print(f"t_clk_ms = {1e3 * clock:.6g}")
    if crossing is None:
        print(f"vaux_end_v = {signals['vaux'][-1]:.6g}")
        raise measure.MeasurementError(f"VAUX did not cross VH within {1e3 * time[-1]:.4g} ms")
    if clock is None:
        raise measure.MeasurementError("the aux clock never ran")
    print(f"t_vh_ms = {1e3 * crossing:.6g}")


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    power = float(os.environ["SIGNOFF_PAVAIL"])
    voc = float(os.environ["SIGNOFF_VPD_OC"])
    vl = dim_vl(workdir)
    photodiode = harvester.size_open_circuit(workdir, power, voc)
    light = harvester.step_light(photodiode["iph"], photodiode["units"])
    codes = {trigger: harvester.MID_CODE for trigger in harvester.TRIGGERS}

    time, signals = harvester.run(
        workdir, light, codes, STOP, name="coldstart", names=("vaux", "above_vh", "ph1a", "vpd"),
        stop_when=f"v(xcore.above_vh) > {measure.LOGIC_HIGH} when v(vaux) ge {vl:.6g}")
    report(time, signals, vl, photodiode)


if __name__ == "__main__":
    main()
