"""Whole-harvester runs: the bench photodiode sized at the corner, then the core."""

from pathlib import Path

from hiplux import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
TRIGGERS = (250, 310, 370, 420)
MID_CODE = 8

# The efficiency, aux-rail and model benches share one photodiode area: 2e6 units of
# 1000 um2 in one junction put 1 uW at 0.395 V at tt, 27 C.
UNITS = 2e6


def photodiode_deck(power, units, iph_guess):
    header = ngspice.corner_header()
    return f"""* photodiode sizing
{header}
{ngspice.photodiode_include(header)}
.param iph={iph_guess} units={units}
xpd vpd 0 photodiode iph={{iph}} units={{units}} rise=1u
vsweep vpd 0 0
.control
set num_threads=1
let target = {power}
let iset = {iph_guess}
repeat 5
  alterparam iph = $&iset
  reset
  dc vsweep 0.05 0.7 0.001
  let p = v(vpd)*i(vsweep)
  meas dc pmax max p
  let iset = iset * target / pmax
end
alterparam iph = $&iset
reset
dc vsweep 0.05 0.7 0.0005
let p = v(vpd)*i(vsweep)
meas dc pmax max p
meas dc vmpp max_at p
echo "iph = $&iset"
echo "pmpp = $&pmax"
echo "vmpp = $&vmpp"
.endc
.end
"""


def size_photodiode(workdir, power, units=UNITS):
    """Photocurrent that gives the photodiode exactly `power` at its maximum-power point."""
    figures = ngspice.run(photodiode_deck(power, units, power / 0.4), workdir, "photodiode",
                          expect=("iph", "pmpp", "vmpp"))
    if abs(figures["pmpp"] / power - 1) > 0.01:
        raise ngspice.SimulationError(f"photodiode sizing missed: {figures['pmpp']} W for {power} W")
    return dict(figures, units=units)


def scaled_sizing_deck(title, power, units, iph, instances, node, goal, bounds, trial, step, keeps,
                       check="", figures=()):
    """A photodiode sized in two steps: the photocurrent is bisected (geometrically, 40 times,
    within bounds) until the trial lines, ending in an `if` that is true when the photocurrent
    is too high, hold; then photocurrent and area are scaled together to give `power`, which
    keeps what the trial set. check runs at the final size before its DC sweep; figures are
    (name, vector) pairs it sets, printed with the others.
    """
    header = ngspice.corner_header()
    low, high = bounds
    check = f"{check}\n" if check else ""
    echo = "".join(f'echo "{name} = $&{vector}"\n' for name, vector in figures)
    vcheck = "".join(f"let {vector} = 0\n" for _, vector in figures)
    return f"""* {title}
{header}
{ngspice.photodiode_include(header)}
.param iph={iph:g} units={units:g}
{instances}
.control
set num_threads=1

* {goal}
* Vectors made before the first analysis stay visible after the analyses below.
let low = {low:g}
let high = {high:g}
let iset = {iph:g}
let iph_final = 0
let units_final = 0
{vcheck}repeat 40
  let iset = sqrt(low * high)
  alterparam iph = $&iset
  reset
{trial}
    let high = iset
  else
    let low = iset
  end
end
alterparam iph = $&iset
reset
dc vsweep 0.02 0.7 {step:g}
let p = v({node})*i(vsweep)
meas dc ptrial max p

* photocurrent and area scaled together keep {keeps}
let scale = {power} / ptrial
let iph_final = iset * scale
let units_final = {units:g} * scale
alterparam iph = $&iph_final
alterparam units = $&units_final
reset
{check}dc vsweep 0.02 0.7 0.0005
let p = v({node})*i(vsweep)
meas dc pmax max p
meas dc vmpp max_at p
{echo}echo "iph = $&iph_final"
echo "units = $&units_final"
echo "pmpp = $&pmax"
echo "vmpp = $&vmpp"
.endc
.end
"""


def open_circuit_deck(power, voc):
    return scaled_sizing_deck(
        "photodiode sizing by open-circuit voltage", power, units=1e6, iph=1e-7,
        instances="xopen vopen 0 photodiode iph={iph} units={units} rise=1u\n"
                  "xload vload 0 photodiode iph={iph} units={units} rise=1u\n"
                  "vsweep vload 0 0",
        node="vload", goal="photocurrent for the open-circuit voltage at a trial area",
        bounds=(1e-13, 1e-4), trial=f"  op\n  if v(vopen) > {voc}", step=0.001,
        keeps="the open-circuit voltage",
        check="op\nlet vcheck = v(vopen)", figures=(("voc", "vcheck"),))


def size_open_circuit(workdir, power, voc):
    """Photocurrent and junction area for `power` at the maximum-power point and open circuit at voc.

    The available power is read from a DC sweep of the sized photodiode alone.
    """
    figures = ngspice.run(open_circuit_deck(power, voc), workdir, "photodiode",
                          expect=("voc", "iph", "units", "pmpp", "vmpp"))
    if abs(figures["voc"] - voc) > 1e-3:
        raise ngspice.SimulationError(f"open-circuit voltage {figures['voc']} V, wanted {voc} V")
    if abs(figures["pmpp"] / power - 1) > 0.01:
        raise ngspice.SimulationError(f"photodiode sizing missed: {figures['pmpp']} W for {power} W")
    return {name: figures[name] for name in ("iph", "units", "vmpp", "pmpp", "voc")}


def mpp_deck(power, vmpp):
    return scaled_sizing_deck(
        "photodiode sizing by maximum-power point", power, units=UNITS, iph=1e-6,
        instances="xpd vpd 0 photodiode iph={iph} units={units} rise=1u\nvsweep vpd 0 0",
        node="vpd", goal="photocurrent that puts the maximum-power point at vmpp on the standard area",
        bounds=(1e-12, 1e-2),
        trial="  dc vsweep 0.02 0.7 0.0005\n  let p = v(vpd)*i(vsweep)\n  meas dc vtrial max_at p\n"
              f"  if vtrial > {vmpp}",
        step=0.0005, keeps="the maximum-power point")


def size_for_mpp(workdir, power, vmpp):
    """Photocurrent and junction area for `power` with the maximum-power point at vmpp."""
    figures = ngspice.run(mpp_deck(power, vmpp), workdir, "photodiode",
                          expect=("iph", "units", "pmpp", "vmpp"))
    if abs(figures["vmpp"] - vmpp) > 2e-3:
        raise ngspice.SimulationError(f"maximum-power point {figures['vmpp']} V, wanted {vmpp} V")
    if abs(figures["pmpp"] / power - 1) > 0.01:
        raise ngspice.SimulationError(f"photodiode sizing missed: {figures['pmpp']} W for {power} W")
    return {name: figures[name] for name in ("iph", "units", "vmpp", "pmpp")}


def code_pins(codes):
    lines = []
    for trigger in TRIGGERS:
        code = codes[trigger]
        if not 0 <= code <= 15:
            raise ValueError(f"code {code} for LD{trigger} is out of range")
        for bit in range(4):
            rail = "vaux" if (code >> bit) & 1 else "0"
            lines.append(f"rcode{trigger}_{bit} t{trigger}_{bit} {rail} 100k")
    return "\n".join(lines)


CORE_PINS = ("vpd vout vaux vhost 0 wr0 wr1 wr2 wr3 cal cal_sel half load div_en "
             + " ".join(f"t{trigger}_{bit}" for trigger in TRIGGERS for bit in range(4)))

SIGNALS = {
    "vpd": "v(vpd)", "iout": "i(vreservoir)", "vaux": "v(vaux)", "main_en": "v(xcore.main_en)",
    "stop": "v(xcore.stop)", "above_vh": "v(xcore.above_vh)", "ph1a": "v(xcore.ph1a)",
    "above_vl": "v(xcore.above_vl)", "above_min": "v(xcore.above_min)", "bright": "v(xcore.bright)",
    "vmax": "v(xcore.vmax)", "ph1m": "v(xcore.ph1m)", "en_b": "v(xcore.xcontrol.en_b)",
    "below_min": "v(xcore.xcontrol.below_min)",
    "wr0": "v(wr0)", "wr1": "v(wr1)", "wr2": "v(wr2)", "wr3": "v(wr3)",
}
RUNNING = ("vpd", "iout", "vaux", "main_en", "stop", "wr0", "wr1", "wr2", "wr3")


def stop_script(names, stops):
    """Pause the transient at each condition of stops in turn; the run ends at the last one.

    A stop is an ngspice condition, or a pair of control lines and a condition, the lines
    run just before the condition is set. After each pause the vector tpause holds the
    time of that pause. ngspice numbers each save and each stop as one entry, so the n-th
    stop of the sequence is entry len(names) + n, and is deleted before the next is set.
    """
    def split(stop):
        return ("", stop) if isinstance(stop, str) else stop

    if not stops:
        return "", ""
    lines, condition = split(stops[0])
    first = f"{lines}\n" if lines else ""
    first += f"stop when {condition}\n"
    rest = []
    for number, stop in enumerate(stops[1:], start=len(names) + 1):
        lines, condition = split(stop)
        rest.append(f"let tpause = time[length(time) - 1]\ndelete {number}\n"
                    + (f"{lines}\n" if lines else "")
                    + f"stop when {condition}\nresume")
    return first, "\n".join(rest) + ("\n" if rest else "")


def harvester_deck(light, codes, tstop, data, names=RUNNING, stop_when=None):
    """The core with the bench photodiode, VOUT held at vdd from time zero, codes as pins.

    light is the photodiode's instance line (and any source of its own). stop_when, if given,
    is an ngspice condition, or a sequence of them, that ends the transient early (see
    stop_script). Every node starts at 0 V.
    """
    save = " ".join(SIGNALS[name] for name in names)
    stops = [stop_when] if isinstance(stop_when, str) else list(stop_when or [])
    first, rest = stop_script(names, stops)
    header = ngspice.corner_header()
    return f"""* harvester
{header}
{ngspice.photodiode_include(header)}
.include {ROOT / 'spice' / 'hiplux_core.spice'}
{light}

* reservoir and host reference through their source resistance
vreservoir vres 0 {{vdd}}
rreservoir vres vout 1
vhostref vhs 0 {{vhost}}
rhost vhs vhost 10k

* calibration pins idle, codes as pins
rcal cal 0 100k
rcalsel cal_sel 0 100k
rhalf half 0 100k
rdiv div_en 0 100k
rload load vaux 100k
{code_pins(codes)}

* macro outputs into a host input each
cwr0 wr0 0 10f
cwr1 wr1 0 10f
cwr2 wr2 0 10f
cwr3 wr3 0 10f

xcore {CORE_PINS} hiplux_core

* Gear integration: trapezoidal steps of microseconds rang on the oscillator edges. KLU took
* 30% less CPU than the default sparse solver over the first millisecond at 1 uW, tt.
.options method=gear klu
.control
set num_threads=1
save {save}
{first}tran 200n {tstop:g} 0 1u uic
{rest}wrdata {data} {save}
echo "sim_done = 1"
.endc
.end
"""


def step_light(iph, units=UNITS):
    return f"xpd vpd 0 photodiode iph={iph:g} units={units:g} rise=10u"


def run(workdir, light, codes, tstop, name="harvester", names=RUNNING, stop_when=None):
    workdir = Path(workdir)
    data = workdir / f"{name}.txt"
    deck = harvester_deck(light, codes, tstop, data.name, names, stop_when)
    ngspice.run(deck, workdir, name, expect=("sim_done",))
    return measure.load_columns(data, names)
