"""d_cosim hookup of cal_logic and the comparison of its codes with the search."""

import math
import numbers
import re
from collections.abc import Mapping

from hiplux import measure
from hiplux.harvester import TRIGGERS

WIDTH = 4
TOP_CODE = 2**WIDTH - 1

# cal_logic_cosim's vectors, bit 0 first
INPUTS = ["clk", "rst_n", "cal_go", "above_vh", "codes_valid"] + [f"wr{k}" for k in range(WIDTH)]
OUTPUTS = (["cal_req", "force_dim", "div_en", "cal_sel", "half", "ready", "load", "done"]
           + [f"t{t}_{b}" for t in TRIGGERS for b in range(WIDTH)])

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
