#!/usr/bin/env python3
"""Calibration co-simulation: the codes cal_logic stores against the reference search, tt."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hiplux import cosim, ngspice, trim  # noqa: E402
from hiplux.harvester import TRIGGERS  # noqa: E402

# Each cycle of the transistor clock costs about 4 CPU seconds with the extracted bank, so the
# logic is built with 40 settling cycles instead of 512. That is 37 ms at tt, over the 34 ms
# an extracted detector needs to cross on 5 mV of overdrive there.
SETTLE_CYCLES = 40
# DONE rises at 0.19 s at tt; a run still going at 0.6 s has failed
LIMIT = 0.6


def build_logic(workdir):
    vvp = workdir / "cal_logic_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "cal_logic_cosim", "-P", f"cal_logic_cosim.SETTLE_CYCLES={SETTLE_CYCLES}",
                    "-o", str(vvp), str(ROOT / "rtl" / "cal_logic.sv"), str(ROOT / "rtl" / "cal_logic_cosim.sv")],
                   check=True)
    return vvp


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vhost = float(os.environ["SIGNOFF_VHOST"])

    reference = trim.search_codes(workdir / "reference")

    vvp = build_logic(workdir)
    deck = cosim.bench_deck(ngspice.corner_header(), vvp, trim.CAL_VAUX, vhost, LIMIT)
    bits = [f"t{t}_{b}" for t in TRIGGERS for b in range(cosim.WIDTH)]
    found = ngspice.run(deck, workdir / "cosim", "cosim", expect=["t_done", "done_level", *bits],
                        check=cosim.check_log)
    if found["done_level"] <= cosim.HIGH:
        raise ngspice.SimulationError(f"DONE at {found['done_level']:.3f} V when the run stopped")
    codes = cosim.codes_from_levels({name: found[name] for name in bits}, trim.CAL_VAUX)
    error = cosim.code_error(codes, reference)

    for t in TRIGGERS:
        print(f"LD{t}: logic code {codes[t]}, reference code {reference[t]}", file=sys.stderr)
        print(f"code{t} = {codes[t]}")
        print(f"reference{t} = {reference[t]}")
    print(f"code_error_lsb = {error}")
    print(f"done_ms = {found['t_done'] * 1000:.2f}")


if __name__ == "__main__":
    main()
