"""Detector trim: the calibration search and the trigger measurement, one ngspice process."""

import math
import numbers
import os
import queue
import re
import subprocess
import threading
from collections.abc import Mapping
from pathlib import Path

import numpy as np

from hiplux import measure, ngspice, sar
from hiplux.harvester import MID_CODE, TRIGGERS

TAP_FRACTION = {250: 0.50, 310: 0.62, 370: 0.74, 420: 0.84}
CAL_VAUX = 1.3
HOST_RESISTANCE = 10e3
# each of the four bench dividers that stand in for cal_divider in the bank's own bench; together
# they load the host as cal_divider's 5 MOhm does, so the host's 10 kOhm drops about 1 mV (four
# of 5 MOhm dropped 4 mV and put every search target about 3 mV under its trigger)
BENCH_DIVIDER = 20e6
WIDTH = 4
# Each decision waits this long after its strobe. At ss and 0 C the extracted bank takes about
# 0.13 s to carry a detector across on 5 mV of overdrive (sign-off run of 3700226), and the
# schematic 0.11 s on 1 mV (by hand); a decision that has not settled reads low, which errs by
# about 1 mV at most next to a boundary.
SETTLE = 1.0
# READY low holds every comparison node at VAUX: the strobe that starts each decision from the
# same side, so that a node left low by the last trial code need not climb back on pA.
STROBE = 1e-3
DECISION_OVERDRIVE = 5e-3
DECISION_LIMIT = 2.0
NEAR, WIDE = 0.014, 0.09
TOP_CODE = 2**WIDTH - 1

# Trim step: both end codes, then the steps 0->1, 7->8 and 14->15 alone. All 16 codes would
# take 64 bisections a run instead of 24, and the trim bench runs 48 times in a sign-off.
STEP_CODES = (0, TOP_CODE, 1, 7, 8, 14)
STEP_SPAN = 0.2
STEP_RESOLUTION = 0.05e-3

# A paused transient reports itself in words that otherwise mean failure, and the first pause
# after an operating point can carry that point's iteration note. Both follow the stop line.
STOPPED = re.compile(r"condition met: stop")
PAUSED = re.compile(r"doAnalyses: |simulation interrupted")
FAILED = re.compile(r"(?i)timestep too small|no such command|unable to open|undefined parameter|"
                    r"too (few|many) parameters|singular matrix")
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
DONE = "trim-session-done"

CONTROLS = ["cal_sel", "half", "load", "div_en", "ready"] + [f"t{t}_{b}" for t in TRIGGERS for b in range(WIDTH)]
BANK_PINS = ("vpd tap250 tap310 tap370 tap420 cal_sel half load "
             + " ".join(f"t{t}_{b}" for t in TRIGGERS for b in range(WIDTH))
             + " wr0 wr1 wr2 wr3 vaux 0 ready")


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


def bench_deck(vhost, divider=True):
    """The trim deck. Without the divider, four bench dividers of plain resistors make the taps."""
    if divider:
        taps = "xdivider vhost tap250 tap310 tap370 tap420 div_en vaux 0 cal_divider"
    else:
        taps = "\n".join(f"rtop{t} vhost tap{t} {BENCH_DIVIDER * (1 - f):.6g}\nrbottom{t} tap{t} 0 {BENCH_DIVIDER * f:.6g}"
                         for t, f in TAP_FRACTION.items())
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
{taps}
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

    def __init__(self, workdir, name="trim", vhost=None, divider=True):
        vhost = float(os.environ["SIGNOFF_VHOST"]) if vhost is None else vhost
        self.session = Session(bench_deck(vhost, divider), workdir, name)
        self.vaux = CAL_VAUX
        self.levels = {name: 0.0 for name in CONTROLS}
        self.host_line = {}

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

    def search(self, settle=SETTLE, strobe=STROBE):
        """Codes from the SAR, four decisions with the half-LSB leg on, VAUX at the calibration level.

        The bank first runs idle on mid-scale codes for `settle`. Each decision then sets its
        trial code with READY low for `strobe`, releases READY and is read `settle` later.
        """
        self.drive(vaux=CAL_VAUX, cal_sel=0, half=0, load=1, div_en=0, ready=1)
        self.set_codes([MID_CODE] * len(TRIGGERS))
        times = [settle]
        for _ in range(WIDTH):
            times += [times[-1] + strobe, times[-1] + strobe + settle]
        stops = [f"stop when time = {t:.6g}" for t in times[:-1]]
        self.session.command(*stops, f"tran {settle / 200:g} {times[-1]:.6g} 0 {settle / 50:g}")

        def compare(trial):
            self.drive(cal_sel=1, half=1, div_en=1, ready=0)
            self.set_codes(trial)
            self.session.command("resume")
            self.drive(ready=1)
            self.session.command("resume")
            return self.outputs()

        codes = sar.search(compare, len(TRIGGERS), WIDTH)
        self.session.command("delete all")
        return dict(zip(TRIGGERS, codes))

    def trigger(self, trigger, span, resolution, center=None):
        """Rising trigger of one detector, bisected over strobed readings of its input.

        Each reading is taken as a search decision is: READY low for STROBE, then the output
        SETTLE later (strobed). The bisection starts on center (by default the target) plus and
        minus span; a detector that does not read low at the bottom and high at the top raises
        OutOfRange. The host level for a tap voltage comes from a straight line through the
        points read (the host's source resistance and the divider's load set the tap, not
        TAP_FRACTION alone), kept in self.host_line for the detector.

        DC operating points are not used: at ss_cold one that needs gmin or source stepping can
        land on a second solution that the circuit in time never reaches, and a bisection over
        them can agree with itself a few mV off. A detector that has not decided SETTLE after
        its strobe reads low, so at ss, 0 C the trigger can read up to about 1 mV high.
        """
        fraction = TAP_FRACTION[trigger]
        center = trigger / 1000 if center is None else center
        low, high = (center - span) / fraction, (center + span) / fraction
        bottom, top = self.strobed(trigger, low), self.strobed(trigger, high)
        hosts, taps = [low, high], [bottom[0], top[0]]
        if bottom[1] or not top[1]:
            raise OutOfRange(f"LD{trigger} does not trip within {span * 1000:.0f} mV of {center * 1000:.1f} mV "
                             f"(read {'high' if bottom[1] else 'low'} at {bottom[0] * 1000:.1f} mV and "
                             f"{'high' if top[1] else 'low'} at {top[0] * 1000:.1f} mV)")
        while top[0] - bottom[0] > resolution:
            middle = (low + high) / 2
            reading = self.strobed(trigger, middle)
            hosts.append(middle)
            taps.append(reading[0])
            if reading[1]:
                high, top = middle, reading
            else:
                low, bottom = middle, reading
        self.host_line[trigger] = host_line(hosts, taps)
        return (bottom[0] + top[0]) / 2

    def strobed(self, trigger, vhost, settle=SETTLE, strobe=STROBE):
        """Tap voltage and output of one detector `settle` after a READY strobe, the host at vhost."""
        index = TRIGGERS.index(trigger)
        self.session.command(f"alter vhostref dc={vhost:.7g}")
        self.drive(ready=0)
        self.session.command(f"stop when time = {strobe:g}", f"tran {settle / 200:g} {strobe + settle:g} 0 {settle / 50:g}")
        self.drive(ready=1)
        self.session.command("resume")
        tap, wr = self.session.values(f"v(tap{trigger})[length(v(tap{trigger}))-1]",
                                      f"v(wr{index})[length(v(wr{index}))-1]")
        self.session.command("delete all")
        return tap, wr > self.vaux / 2

    def triggers(self, codes, vaux, span=WIDE, resolution=0.1e-3):
        """Rising triggers, in volts, with these codes, the half-LSB leg off and VAUX at vaux.

        A detector that misses a narrow span is measured again on the wide one.
        """
        self.drive(vaux=vaux, cal_sel=1, half=0, load=1, div_en=1, ready=1)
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

    def code_sweep(self, vaux, codes=STEP_CODES, resolution=STEP_RESOLUTION):
        """Rising triggers with every detector on each of the codes in turn: {trigger: {code: volts}}.

        Codes 0 and 15 are bisected over STEP_SPAN around the target. Any other code is
        looked for first within one mean step of the line between them, then over STEP_SPAN.
        """
        self.drive(vaux=vaux, cal_sel=1, half=0, load=1, div_en=1, ready=1)
        found = {t: {} for t in TRIGGERS}
        for code in codes:
            self.set_codes([code] * len(TRIGGERS))
            for t, known in found.items():
                if 0 in known and TOP_CODE in known:
                    step = (known[TOP_CODE] - known[0]) / TOP_CODE
                    try:
                        known[code] = self.trigger(t, max(abs(step), 2e-3), resolution, known[0] + code * step)
                        continue
                    except OutOfRange:
                        pass
                known[code] = self.trigger(t, STEP_SPAN, resolution)
        return found

    def decision_time(self, trigger, codes, overdrive=DECISION_OVERDRIVE, limit=DECISION_LIMIT, strobe=STROBE):
        """Time from the strobe's release until one detector reads high, its tap `overdrive` over its trigger.

        The detector is set up as in a search decision (CAL_SEL and HALF high, the trial code
        `codes`), its trigger found by bisection, and the tap then held `overdrive` above it.
        Returns None where the output has not risen after `limit`.
        """
        self.drive(vaux=CAL_VAUX, cal_sel=1, half=1, load=1, div_en=1, ready=1)
        self.set_codes([codes[t] for t in TRIGGERS])
        found = self.trigger(trigger, WIDE, 0.1e-3)
        self.session.command(f"alter vhostref dc={self.host_line[trigger](found + overdrive):.7g}")
        self.drive(ready=0)
        self.session.command(f"stop when time = {strobe:g}",
                             f"tran {limit / 2000:g} {strobe + limit:g} 0 {limit / 200:g}")
        self.drive(ready=1)
        index = TRIGGERS.index(trigger)
        out = self.session.command("resume", f"meas tran decision when v(wr{index})={self.vaux / 2:g} rise=1")
        self.session.command("delete all")
        for line in out:
            match = VALUE.match(line.split("->", 1)[-1])
            if match and match.group(1).lower() == "decision":
                return float(match.group(2)) - strobe
        return None

    def temperature(self, celsius):
        """Set the simulation temperature, and check on one operating point that ngspice uses it."""
        reported = [float(match.group(1)) for line in self.session.command(f"option temp={celsius:g}", "op")
                    if (match := TEMPERATURE.search(line))]
        if not reported or abs(reported[-1] - celsius) > 1e-6:
            raise ngspice.SimulationError(f"asked for {celsius:g} C, ngspice reports {reported or 'nothing'}")


def host_line(hosts, taps):
    """Host level for a tap voltage, from a straight line through points read at several hosts.

    The points must span more than 1 mV of tap and rise with the host, or this raises.
    """
    hosts, taps = np.asarray(hosts, dtype=float), np.asarray(taps, dtype=float)
    if len(hosts) != len(taps) or len(hosts) < 2 or not np.all(np.isfinite(hosts)) or not np.all(np.isfinite(taps)):
        raise measure.MeasurementError("host line: need two or more finite points")
    if np.ptp(taps) < 1e-3:
        raise measure.MeasurementError("host line: the taps read span less than 1 mV")
    slope, offset = np.polyfit(hosts, taps, 1)
    if slope <= 0:
        raise measure.MeasurementError("host line: the tap does not rise with the host")
    return lambda tap: (tap - offset) / slope


def finite(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise measure.MeasurementError(f"expected a finite number, got {value!r}")
    return float(value)


def each_detector(values):
    """The values of a {trigger: value} mapping in TRIGGERS order; a missing or extra detector raises."""
    if not isinstance(values, Mapping) or set(values) != set(TRIGGERS):
        raise measure.MeasurementError(f"expected one value for each of {TRIGGERS}, got {values!r}")
    return [values[t] for t in TRIGGERS]


def signed_worst(values):
    """The value of largest magnitude, with its sign. Of +x and -x, +x is taken."""
    values = [finite(value) for value in values]
    if not values:
        raise measure.MeasurementError("no values to take the worst of")
    return max(values, key=lambda value: (abs(value), value))


def largest(values):
    values = [finite(value) for value in values]
    if not values:
        raise measure.MeasurementError("no values to take the largest of")
    return max(values)


def errors_mv(triggers):
    """Each trigger's distance from its target, in mV."""
    return {t: (finite(volts) - t / 1000) * 1000 for t, volts in zip(TRIGGERS, each_detector(triggers))}


def worst_error(triggers):
    """Error of largest magnitude among the four triggers, with its sign, in mV."""
    return signed_worst(errors_mv(triggers).values())


def trim_step(triggers):
    """Mean trim step of one detector, in volts, and the largest deviation of one step from it, in percent.

    triggers maps codes to that detector's triggers. The mean is taken from code 0 to 15, and
    the single steps between each two neighbouring codes present. A trim whose trigger does
    not rise with the code raises, because the search assumes it does.
    """
    if not isinstance(triggers, Mapping):
        raise measure.MeasurementError(f"expected {{code: trigger}}, got {triggers!r}")
    if not all(isinstance(code, numbers.Integral) and not isinstance(code, bool) and 0 <= code <= TOP_CODE
               for code in triggers):
        raise measure.MeasurementError(f"codes must lie in 0..{TOP_CODE}, got {list(triggers)}")
    codes = sorted(triggers)
    if codes[:1] != [0] or codes[-1:] != [TOP_CODE]:
        raise measure.MeasurementError(f"the mean step needs codes 0 and {TOP_CODE}, got {codes}")
    volts = {code: finite(triggers[code]) for code in codes}

    mean = (volts[TOP_CODE] - volts[0]) / TOP_CODE
    if mean <= 0:
        raise measure.MeasurementError(f"the trigger does not rise with the code: {mean * 1000:.3f} mV a step")
    steps = [volts[code + 1] - volts[code] for code in codes if code + 1 in volts]
    if not steps:
        raise measure.MeasurementError(f"no two neighbouring codes among {codes}")
    return mean, max(abs(step - mean) for step in steps) / mean * 100


def step_figures(sweeps):
    """Largest mean step of the four, in mV, and the largest single-step deviation of the four, in percent."""
    steps = [trim_step(sweep) for sweep in each_detector(sweeps)]
    return {"lsb_mv": largest(mean for mean, _ in steps) * 1000,
            "step_spread_pct": largest(spread for _, spread in steps)}


def figures(trimmed, untrimmed):
    """The bench's figures in mV: each trigger's error after trim, the worst of them, and the worst at mid-scale."""
    error = errors_mv(trimmed)
    results = {f"err{t}_mv": error[t] for t in TRIGGERS}
    results["err_worst_mv"] = signed_worst(error.values())
    results["untrimmed_mv"] = largest(abs(value) for value in errors_mv(untrimmed).values())
    return results


def slowest_decision(times):
    """The longest of the four decision times in s, or None if any detector did not decide."""
    values = each_detector(times)
    if any(value is None for value in values):
        return None
    return largest(values)


def drift_figures(found, temperatures):
    """Worst error at each temperature, and over all of them (drift_err_mv), in mV.

    found maps temperatures in C to {trigger: volts} measured with one set of codes.
    """
    if not temperatures or not set(temperatures) <= set(found):
        raise measure.MeasurementError(f"need triggers at {temperatures}, got {sorted(found)}")
    worst = {celsius: worst_error(found[celsius]) for celsius in temperatures}
    results = {f"err_{celsius:g}c_mv": value for celsius, value in worst.items()}
    results["drift_err_mv"] = signed_worst(worst.values())
    return results


def check_moved(cold, hot, least):
    """Raise unless some trigger differs by more than least between two temperatures.

    Triggers that stay exactly put mean that the temperature change did not reach the models.
    """
    moves = [abs(finite(b) - finite(a)) for a, b in zip(each_detector(cold), each_detector(hot))]
    if max(moves) <= least:
        raise measure.MeasurementError(
            f"no trigger moved by more than {least * 1000:g} mV between the temperatures")
    return max(moves)


def search_codes(workdir, name="trim_search"):
    """Trim codes from the calibration search at this corner: {trigger: code}."""
    with TrimBench(workdir, name) as bench:
        return bench.search()
