"""d_cosim hookup of cal_logic and the comparison of its codes with the search."""

import math
import numbers
import re
from collections.abc import Mapping
from pathlib import Path

from hiplux import measure, ngspice, trim
from hiplux.harvester import TRIGGERS

WIDTH = 4
TOP_CODE = 2**WIDTH - 1

# cal_logic_cosim's vectors, bit 0 first
INPUTS = ["clk", "rst_n", "cal_go", "above_vh", "codes_valid"] + [f"wr{k}" for k in range(WIDTH)]
OUTPUTS = (["cal_req", "force_dim", "div_en", "cal_sel", "half", "ready", "load", "done"]
           + [f"t{t}_{b}" for t in TRIGGERS for b in range(WIDTH)])

# logic outputs into the bank and divider, each through a standard cell's output resistance
DRIVEN = ["div_en", "cal_sel", "half", "ready", "load"] + [f"t{t}_{b}" for t in TRIGGERS for b in range(WIDTH)]
DRIVE_RESISTANCE = 10e3
# a logic output is read at an absolute level, never at a fraction of its run's peak
HIGH = 0.7
SUPPLY_RESISTANCE = 1e3

VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def logic_instance(vvp, vlog, prefix="d_"):
    """The d_cosim instance and its bridges: node NAME in, NAME_q out, digital nodes prefixed.

    The ivlng shim connects each vector most significant bit first, so the port lists run
    from bit 8 (and 23) down to bit 0. The input bridge has one threshold: with two, an edge
    sampled between them passes through X, and Verilog counts 0-X-1 as two rising edges.
    """
    ins = " ".join(prefix + name for name in reversed(INPUTS))
    outs = " ".join(prefix + name for name in reversed(OUTPUTS))
    return f"""aadc [{' '.join(reversed(INPUTS))}] [{ins}] logic_adc
adut [{ins}] [{outs}] logic_core
adac [{outs}] [{' '.join(name + '_q' for name in reversed(OUTPUTS))}] logic_dac
.model logic_adc adc_bridge in_low={vlog / 2:.4g} in_high={vlog / 2:.4g}
.model logic_core d_cosim simulation="ivlng" sim_args=["{vvp}"]
.model logic_dac dac_bridge out_low=0 out_high={vlog:.4g} t_rise=1n t_fall=1n"""


def bench_deck(header, vvp, vaux, vhost, limit):
    """The co-simulation deck: cal_logic on the bank, divider, clock and rail detectors until DONE rises.

    The transient stops on DONE above HIGH, or at limit seconds, which the caller must treat
    as a failure. The deck prints t_done and each trim output's last level.
    """
    vvp = Path(vvp)
    if not vvp.is_file():
        raise measure.MeasurementError(f"no compiled logic at {vvp}")
    vaux, vhost, limit = finite(vaux), finite(vhost), finite(limit)
    if vaux <= 0 or vhost <= 0 or limit <= 0:
        raise measure.MeasurementError(f"vaux, vhost and limit must be positive, got {vaux}, {vhost}, {limit}")

    drives = "\n".join(f"r{name} {name}_q {name} {DRIVE_RESISTANCE:g}" for name in DRIVEN)
    loads = "\n".join(
        f"xloadp{k} wrb{k} wr{k} vlog vlog sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        f"xloadn{k} wrb{k} wr{k} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88\n"
        f"cwire{k} wr{k} 0 10f" for k in range(len(TRIGGERS)))
    levels = "\n".join(f"let level_{name} = v({name}_q)[last]\necho \"{name} = $&level_{name}\""
                       for t in TRIGGERS for name in (f"t{t}_{b}" for b in range(WIDTH)))
    saved = " ".join(f"v({name}_q)" for name in ["done"] + DRIVEN[5:])
    return f"""* HIPLUX calibration co-simulation: cal_logic in Icarus on the detector bank, divider, clock and rail detectors
{header}
* VAUX from 0 V behind the supply's resistance, the logic behind its header switch
vauxsrc auxsrc 0 pwl(0 0 0.5m {vaux:g})
rauxsrc auxsrc vaux {SUPPLY_RESISTANCE:g}
xheader vlog 0 vaux vaux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvlog vlog 0 1p

* host reference and photodiode
vhostref host 0 {vhost:g}
rhost host vhost {trim.HOST_RESISTANCE:g}
vpdsrc pdsrc 0 0.3
rpd pdsrc vpd 100k

xdivider vhost tap250 tap310 tap370 tap420 div_en vaux 0 cal_divider
xbank {trim.BANK_PINS} detector_bank
xclock vlog clk 0 cal_clock
xclockload clk 0 0 vlog vlog clkroot sky130_fd_sc_hd__clkbuf_1
cclockroot clkroot 0 5f

* rail detectors, on their dim levels while the logic forces them
xrails vaux bright above_vl above_vh above_min 0 vlvh_detector
xbright force_dim_q 0 0 vlog vlog bright sky130_fd_sc_hd__inv_1
cabovevl above_vl 0 3f
cabovevh above_vh 0 3f
cabovemin above_min 0 3f

* reset released 1 ms after the rail, CAL_GO from time zero, no valid codes
vrst rstsrc 0 pwl(0 0 1m 0 1.01m {vaux:g})
rrst rstsrc rst_n 10k
rgo cal_go vlog 100k
rvalid codes_valid 0 100k

{logic_instance(vvp.resolve(), vaux)}

* logic outputs into the bank and divider inputs
{drives}
ccalreq cal_req_q 0 5f
cforcedim force_dim_q 0 5f
cdone done_q 0 5f

* bank outputs into the logic's input cells
{loads}

.options method=gear klu
.save {saved}
.control
set num_threads=1
stop when v(done_q) > {HIGH:g}
tran 10u {limit:g} 0 100u
let last = length(time) - 1
let t_done = time[last]
let done_level = v(done_q)[last]
echo "t_done = $&t_done"
echo "done_level = $&done_level"
{levels}
.endc
.end
"""


def check_log(text):
    """Raise on any error in a co-simulation log, or if its transient never reached the stop.

    The pause after the stop can carry the operating point's iteration note and an
    interruption notice, which trim.Session also passes over; anything else fails.
    """
    stopped = False
    for line in text.splitlines():
        line = line.split("->", 1)[-1].strip()
        if trim.STOPPED.search(line):
            stopped = True
        elif stopped and trim.PAUSED.search(line):
            continue
        elif ngspice.FATAL.match(line) or line.startswith("doAnalyses:") or trim.PAUSED.search(line):
            raise ngspice.SimulationError(line)
    if not stopped:
        raise ngspice.SimulationError("the transient ended without reaching its stop")


def finite(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise measure.MeasurementError(f"expected a finite number, got {value!r}")
    return float(value)


def codes_from_levels(levels, vlog):
    """Codes {trigger: code} from the trim output voltages {'t250_0': volts, ...}.

    A level between 20 % and 80 % of VLOG is neither bit, so it raises.
    """
    vlog = finite(vlog)
    if vlog <= 0:
        raise measure.MeasurementError(f"VLOG must be positive, got {vlog}")
    codes = {}
    for t in TRIGGERS:
        code = 0
        for b in range(WIDTH):
            key = f"t{t}_{b}"
            if key not in levels:
                raise measure.MeasurementError(f"no level for {key}")
            volts = finite(levels[key])
            if 0.2 * vlog < volts < 0.8 * vlog:
                raise measure.MeasurementError(f"{key} at {volts:.3f} V is neither low nor high")
            code |= (volts >= 0.8 * vlog) << b
        codes[t] = code
    return codes


def code_error(codes, reference):
    """Largest |code - reference| over the four detectors, in LSB."""
    for name, values in (("codes", codes), ("reference", reference)):
        if not isinstance(values, Mapping) or set(values) != set(TRIGGERS):
            raise measure.MeasurementError(f"{name}: expected one code for each of {TRIGGERS}, got {values!r}")
        for value in values.values():
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value <= TOP_CODE:
                raise measure.MeasurementError(f"{name}: codes must lie in 0..{TOP_CODE}, got {values!r}")
    return max(abs(codes[t] - reference[t]) for t in TRIGGERS)


def printed_values(lines, names):
    """Numbers printed as 'name = value' for each of names; a missing one raises."""
    found = {}
    for line in lines:
        match = VALUE.match(line.split("->", 1)[-1])
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise measure.MeasurementError(f"no value printed for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
