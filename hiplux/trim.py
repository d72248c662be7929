"""Detector trim: the calibration search and the trigger measurement, one ngspice process."""

import os
import queue
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

from hiplux import measure, ngspice, sar
from hiplux.harvester import MID_CODE, TRIGGERS

TAP_FRACTION = {250: 0.50, 310: 0.62, 370: 0.74, 420: 0.84}
CAL_VAUX = 1.3
HOST_RESISTANCE = 10e3
WIDTH = 4
# Each decision waits this long. At ss and 0 C a 2 mV overdrive takes about 0.4 s to
# carry a detector across, and a decision that has not settled errs only near a boundary.
SETTLE = 0.5
NEAR, WIDE = 0.014, 0.09
CONFIRM = 1e-3

# A paused transient reports itself in words that otherwise mean failure, and the first pause
# after an operating point can carry that point's iteration note. Both follow the stop line.
STOPPED = re.compile(r"condition met: stop")
PAUSED = re.compile(r"doAnalyses: |simulation interrupted")
FAILED = re.compile(r"(?i)timestep too small|no such command|unable to open|undefined parameter|"
                    r"too (few|many) parameters|singular matrix")
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
DONE = "trim-session-done"

CONTROLS = ["cal_sel", "half", "load", "div_en"] + [f"t{t}_{b}" for t in TRIGGERS for b in range(WIDTH)]
BANK_PINS = ("vpd tap250 tap310 tap370 tap420 cal_sel half load "
             + " ".join(f"t{t}_{b}" for t in TRIGGERS for b in range(WIDTH))
             + " wr0 wr1 wr2 wr3 vaux 0 vaux")


class OutOfRange(ngspice.SimulationError):
    pass


class Session:
    """An interactive ngspice process. Its mismatch sample holds for its whole life."""

    def __init__(self, deck, workdir, name):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / f"{name}.sp").write_text(deck)
        self.log = open(self.workdir / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.workdir, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.command()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def command(self, *lines):
        """Send lines, wait for ngspice to finish them, return what it printed."""
        for line in lines + (f"echo {DONE}",):
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        out = []
        while True:
            line = self.lines.get()
            if line is None:
                raise ngspice.SimulationError("ngspice ended: " + " | ".join(out[-5:]))
            if line.strip() == DONE:
                break
            self.log.write(line + "\n")
            out.append(line)
        self.log.flush()
        stopped = False
        for line in out:
            text = line.split("->", 1)[-1].strip()
            stopped = stopped or bool(STOPPED.search(text))
            if stopped and PAUSED.search(text):
                continue
            if ngspice.FATAL.match(text) or FAILED.search(text):
                raise ngspice.SimulationError(text)
        return out

    def values(self, *expressions):
        """Numbers that ngspice prints for the expressions, in order."""
        found = {}
        for line in self.command(*(f"print {expression}" for expression in expressions)):
            match = VALUE.match(line.split("->", 1)[-1])
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        try:
            return [found[expression.lower().replace(" ", "")] for expression in expressions]
        except KeyError as exc:
            raise ngspice.SimulationError(f"ngspice printed no value for {exc}") from None

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def bench_deck(vhost):
    drivers = "\n".join(f"v{name} {name}_drv 0 0\nr{name} {name}_drv {name} 10k" for name in CONTROLS)
    loads = "\n".join(
        f"xloadp{k} wrb{k} wr{k} vaux vaux sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        f"xloadn{k} wrb{k} wr{k} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88\n"
        f"cwire{k} wr{k} 0 10f" for k in range(len(TRIGGERS)))
    return f"""* HIPLUX trim bench: detector bank behind the calibration divider
{ngspice.corner_header()}
vaux vaux 0 {CAL_VAUX}
vhostref host 0 {vhost}
rhost host vhost {HOST_RESISTANCE:g}
xdivider vhost tap250 tap310 tap370 tap420 div_en vaux 0 cal_divider
vpdsrc pdsrc 0 0.3
rpd pdsrc vpd 100k
xbank {BANK_PINS} detector_bank

* logic inputs from drivers with 10 kOhm output resistance
{drivers}

* each output into a control-logic input
{loads}
.end
"""


class TrimBench:
    """The bank behind its divider in one ngspice process: search first, then measure."""

    def __init__(self, workdir, name="trim", vhost=None):
        vhost = float(os.environ["SIGNOFF_VHOST"]) if vhost is None else vhost
        self.session = Session(bench_deck(vhost), workdir, name)
        self.vaux = CAL_VAUX
        self.levels = {name: 0.0 for name in CONTROLS}

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.session.close()

    def drive(self, vaux=None, **levels):
        """Set the rail and logic inputs; True is the rail, False is 0 V."""
        if vaux is not None:
            self.vaux = vaux
        self.levels.update({name: float(bool(high)) for name, high in levels.items()})
        lines = [f"alter vaux dc={self.vaux}"]
        lines += [f"alter v{name} dc={self.vaux * high:g}" for name, high in self.levels.items()]
        self.session.command(*lines)

    def set_codes(self, codes):
        self.drive(**{f"t{t}_{b}": (code >> b) & 1 for t, code in zip(TRIGGERS, codes) for b in range(WIDTH)})

    def outputs(self):
        """WR levels at the end of the paused transient, true where high."""
        levels = self.session.values(*(f"v(wr{k})[length(v(wr{k}))-1]" for k in range(len(TRIGGERS))))
        return [volts > self.vaux / 2 for volts in levels]

    def search(self, settle=SETTLE):
        """Codes from the SAR, four decisions with the half-LSB leg on, VAUX at the calibration level.

        The bank first runs idle on mid-scale codes; the calibration inputs rise with the
        first trial code, and each decision is read after `settle`.
        """
        self.drive(vaux=CAL_VAUX, cal_sel=0, half=0, load=1, div_en=0)
        self.set_codes([MID_CODE] * len(TRIGGERS))
        stops = [f"stop when time = {k * settle:g}" for k in range(1, WIDTH + 1)]
        self.session.command(*stops, f"tran {settle / 200:g} {(WIDTH + 1) * settle:g} 0 {settle / 50:g}")

        def compare(trial):
            self.drive(cal_sel=1, half=1, div_en=1)
            self.set_codes(trial)
            self.session.command("resume")
            return self.outputs()

        codes = sar.search(compare, len(TRIGGERS), WIDTH)
        self.session.command("delete all")
        return dict(zip(TRIGGERS, codes))

    def detector(self, trigger, vhost):
        """Tap voltage and output of one detector at a DC operating point."""
        index = TRIGGERS.index(trigger)
        self.session.command(f"alter vhostref dc={vhost:.7g}", "op")
        tap, wr = self.session.values(f"v(tap{trigger})", f"v(wr{index})")
        return tap, wr > self.vaux / 2

    def trigger(self, trigger, span, resolution):
        """Rising trigger of one detector, bisected over DC points of its input.

        The bisection starts on the target plus and minus span; a detector that does not
        trip inside that bracket raises. Two more points, CONFIRM either side of the result,
        must agree with it, so that one wrong reading cannot pass unseen.
        """
        fraction = TAP_FRACTION[trigger]
        low, high = (trigger / 1000 - span) / fraction, (trigger / 1000 + span) / fraction
        samples = [self.detector(trigger, low), self.detector(trigger, high)]
        if samples[0][1] or not samples[1][1]:
            raise OutOfRange(f"LD{trigger} does not trip within {span * 1000:.0f} mV of its target")
        while (high - low) * fraction > resolution:
            middle = (low + high) / 2
            samples.append(self.detector(trigger, middle))
            low, high = (low, middle) if samples[-1][1] else (middle, high)
        samples += [self.detector(trigger, middle) for middle in (low - CONFIRM / fraction, high + CONFIRM / fraction)]
        inputs, levels = zip(*sorted(samples))
        return trip_point(inputs, np.array(levels, dtype=float), 0.5)

    def triggers(self, codes, vaux, span=WIDE, resolution=0.1e-3):
        """Rising triggers, in volts, with these codes, the half-LSB leg off and VAUX at vaux.

        A detector that misses a narrow span is measured again on the wide one.
        """
        self.drive(vaux=vaux, cal_sel=1, half=0, load=1, div_en=1)
        self.set_codes([codes[t] for t in TRIGGERS])
        found = {}
        for t in TRIGGERS:
            try:
                found[t] = self.trigger(t, span, resolution)
            except OutOfRange:
                if span >= WIDE:
                    raise
                found[t] = self.trigger(t, WIDE, resolution)
        return found


def trip_point(inputs, outputs, level, edge="rise"):
    """Input at which a swept output crosses level once, in the given direction.

    The inputs must rise. A sweep with no such crossing, with a crossing the other way, or
    with more than one crossing is garbled and raises.
    """
    inputs, outputs = measure.sweep(inputs, outputs)
    if np.any(np.diff(inputs) <= 0):
        raise measure.MeasurementError("the sweep inputs do not rise")
    other = "fall" if edge == "rise" else "rise"
    wanted = measure.crossings(inputs, outputs, level, edge)
    unwanted = measure.crossings(inputs, outputs, level, other)
    if len(wanted) != 1 or len(unwanted):
        raise measure.MeasurementError(
            f"expected one {edge} through {level}, found {len(wanted)} and {len(unwanted)} {other}")
    return float(wanted[0])


def figures(trimmed, untrimmed):
    """The bench's figures in mV: each trigger's error after trim, and the worst error at mid-scale."""
    error = {t: (trimmed[t] - t / 1000) * 1000 for t in TRIGGERS}
    results = {f"err{t}_mv": error[t] for t in TRIGGERS}
    results["untrimmed_mv"] = max(abs(untrimmed[t] - t / 1000) * 1000 for t in TRIGGERS)
    return results


def search_codes(workdir, name="trim_search"):
    """Trim codes from the calibration search at this corner: {trigger: code}."""
    with TrimBench(workdir, name) as bench:
        return bench.search()
