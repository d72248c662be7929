"""Block simulations for the averaged model, their parameter fits and the model deck."""

import math
import os
from pathlib import Path

import numpy as np

from hiplux import harvester, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("photodiode", "region_select", "clock_law", "aux_converter", "vaux_load", "main_pump")

# aux rail in the middle of its dim (1.1/1.3 V) and bright (1.4/1.6 V) windows
VAUX_DIM = 1.2
VAUX_BRIGHT = 1.5
TRIGGERS = (0.25, 0.31, 0.37, 0.42)
# BRIGHT follows LD370, so WR4 and WR5 run with the bright window
BRIGHT_REGION = 3

# each region's pump runs at a VPD inside it
REGION_VPD = (0.24, 0.28, 0.34, 0.395, 0.45)
REGION_WR = ((0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1))

# flying capacitance in 25x25 um MIM units: 60 on every stage, 20 (C0) and 40 (C1) more on
# stages 1 to 3
UNIT_CAP = 1.25e-12
FIXED_UNITS = 60
# timing capacitor of osc_main in um2: 4 always, 1 below WR3, 1 below WR2, 144 below WR1
MIM_DENSITY = 2e-15

JUNCTION_VPD = (0.25, 0.45)
REFERENCE_VPD = (0.3, 0.4)
# aux converter points: from just above its clock's halt level (or 0.27 V) to 0.45 V
AUX_LOWEST = 0.27
AUX_HIGHEST = 0.45
AUX_HALT_MARGIN = 0.015
STANDBY_VPD = 0.4
SOURCE_OHMS = 10
PUMP_CYCLES = 8
PUMP_SETTLE_CYCLES = 6
AUX_CYCLES = 10
AUX_SETTLE_CYCLES = 15
RUN_ATTEMPTS = 4
# A converter that cannot lift VPD to VAUX leaks a little back out of VAUX while it runs. The
# model takes that as a femtoampere forward, so that its law stays an exponential.
AUX_FLOOR = 1e-15


def decode(wr):
    """Gain, flying capacitance of stages 1 to 3 and timing capacitance for WR0..WR3, as control
    and osc_main decode them (WR3 switches neither the pump nor the clock)."""
    wr0, wr1, wr2, _ = (bool(bit) for bit in wr)
    c0 = (wr0 and not wr1) or wr2
    c1 = wr1
    units = FIXED_UNITS + 20 * c0 + 40 * c1
    area = 4 + (not wr2) + (not wr1) + 144 * (not wr0)
    gain = 7 if not wr0 else 6 if not wr1 else 5 if not wr2 else 4
    # control's outputs as the pump deck reads them: G4..G7 one-hot, then C0 and C1
    code = (1 << (gain - 4)) + 16 * c0 + 32 * c1
    return {"gain": gain, "cfly": units * UNIT_CAP, "ct": area * MIM_DENSITY, "code": code}


def fit_exponential(x, y, at):
    """Least-squares y = y_at exp((x - at) / slope) through two or more positive points.

    Returns (slope, y_at)."""
    x, y = measure.sweep(x, y)
    if np.any(y <= 0):
        raise measure.MeasurementError(f"an exponential fit needs positive values, got {y}")
    if np.ptp(x) == 0:
        raise measure.MeasurementError("an exponential fit needs two distinct abscissae")
    rate, intercept = np.polyfit(x, np.log(y), 1)
    if rate <= 0:
        raise measure.MeasurementError(f"values fall with x ({y}), no rising exponential")
    return float(1 / rate), float(np.exp(intercept + rate * at))


def fit_junction(v, i, vt):
    """Saturation current and emission coefficient of a diode through two forward points."""
    (v1, v2), (i1, i2) = v, i
    if not (i1 > 0 and i2 > 0) or v1 == v2:
        raise measure.MeasurementError(f"two forward points are needed, got {v} and {i}")
    if (i2 - i1) * (v2 - v1) <= 0:
        raise measure.MeasurementError("the junction current must rise with voltage")
    n = (v2 - v1) / (vt * math.log(i2 / i1))
    return i1 / math.exp(v1 / (n * vt)), n


def aux_points(halt):
    """Four VPD points for the aux converter, evenly spaced, the lowest clear of the clock's halt."""
    lowest = max(AUX_LOWEST, round(halt + AUX_HALT_MARGIN, 3))
    if lowest >= AUX_HIGHEST - 0.06:
        raise measure.MeasurementError(f"the aux clock halts up to {halt:.3f} V, too close to {AUX_HIGHEST} V")
    return tuple(float(v) for v in np.round(np.linspace(lowest, AUX_HIGHEST, 4), 4))


def positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise measure.MeasurementError(f"{what} is {value}, not a positive number")
    return value


def thermal_voltage(temp):
    return 1.380649e-23 * (temp + 273.15) / 1.602176634e-19


def header():
    head = ngspice.corner_header()
    return f"{head}\n{ngspice.photodiode_include(head)}\n"


# block decks

def junction_deck(units):
    points = "\n".join(
        f"alter vpd dc = {v}\nop\nlet current = -i(vpd)\necho \"pd_{index} = $&current\""
        for index, v in enumerate(JUNCTION_VPD))
    return f"""* photodiode junction, dark
{header()}
xpd pd 0 photodiode iph=0 units={units:g} rise=1u
vpd vpds 0 0
rpd vpds pd {SOURCE_OHMS}
.control
set num_threads=1
{points}
.endc
.end
"""


def reference_deck():
    """iref_tune with its main copy on, loaded by osc_main (stopped), against VPD."""
    points = "\n".join(
        f"alter vpd dc = {v}\nop\nlet current = -i(vaux)\necho \"ref_{index} = $&current\""
        for index, v in enumerate(REFERENCE_VPD))
    return f"""* reference main copy against VPD
{header()}
vpd vpds 0 {REFERENCE_VPD[0]}
rpd vpds vpd {SOURCE_OHMS}
vaux vauxs 0 {VAUX_DIM}
raux vauxs vaux {SOURCE_OHMS}
rmain main_en vaux 10k
ren en 0 100k
xref vpd vaux main_en vbn_aux vbn_main 0 iref_tune
xclock vaux vbn_main 0 0 0 0 en ph1 ph2 0 osc_main
.control
set num_threads=1
{points}
.endc
.end
"""


def low_trip_deck():
    """osc_aux's undervoltage halt against a slow VPD ramp, the clock stopped."""
    return f"""* aux clock halt level
{header()}
vpd vpds 0 0.2
rpd vpds vpd {SOURCE_OHMS}
vaux vauxs 0 {VAUX_DIM}
raux vauxs vaux {SOURCE_OHMS}
rstop stop vaux 100k
xref vpd vaux 0 vbn_aux vbn_main 0 iref_tune
xclock vpd vbn_aux stop ph1 ph2 0 osc_aux
.control
set num_threads=1
dc vpd 0.18 0.34 0.001
meas dc v_run when v(xclock.low)=0.1 fall=1
echo "low_trip = $&v_run"
.endc
.end
"""


def aux_deck(vpd, vaux, tstop):
    """osc_aux and aux_pump with VAUX held. VPD rises from 0 V, because at ff_hot the clock can
    sit at a static operating point with VPD applied from the start."""
    return f"""* aux converter at VPD {vpd} V, VAUX {vaux} V
{header()}
vpd vpds 0 pwl(0 0 20u {vpd})
rpd vpds vpd {SOURCE_OHMS}
vaux vauxs 0 {vaux}
raux vauxs vaux {SOURCE_OHMS}
rstop stop 0 1meg
xref vpd vaux 0 vbn_aux vbn_main 0 iref_tune
xclock vpd vbn_aux stop ph1 ph2 0 osc_aux
xpump vpd ph1 ph2 vaux 0 stop aux_pump
.options method=gear
.control
set num_threads=1
save v(ph1) i(vpd) i(vaux)
tran {tstop / 4000:g} {tstop:g} 0 {tstop / 1000:g}
wrdata aux.txt v(ph1) i(vpd) i(vaux)
echo "sim_done = 1"
.endc
.end
"""


def standby_deck(vpd, vaux, tstop=4e-3):
    codes = " ".join(["low low low high"] * 4)
    return f"""* always-on draw: detectors and rail detectors
{header()}
vaux vauxs 0 pwl(0 0 1m {vaux})
raux vauxs vaux 1k
vpd vpds 0 pwl(0 0 1m {vpd})
rpd vpds vpd 1k
rready ready vaux 10meg
rcal cal_sel 0 100k
rload load vaux 100k
rhigh high vaux 100k
rlow low 0 100k
rtaps taps 0 100k
rhalf half 0 100k
rbright bright 0 100k
cwr0 wr0 0 10f
cwr1 wr1 0 10f
cwr2 wr2 0 10f
cwr3 wr3 0 10f
xbank vpd taps taps taps taps cal_sel half load {codes} wr0 wr1 wr2 wr3 vaux 0 main_en detector_bank
xrails vaux bright above_vl above_vh above_min 0 vlvh_detector
rmain main_en 0 100k
.options method=gear
.control
set num_threads=1
save i(vaux) i(vpd)
tran 2u {tstop:g} 0 5u
linearize i(vaux) i(vpd)
let inside = time ge {tstop - 1e-3:g}
let iaux = -mean(i(vaux) * inside) / mean(inside)
let ipd = -mean(i(vpd) * inside) / mean(inside)
echo "iaux = $&iaux"
echo "ipd = $&ipd"
.endc
.end
"""


def pump_deck(region, vpd, vaux, tstop):
    """osc_main, control and main_pump in one region, reference at VPD, VOUT at the reservoir."""
    wr = "\n".join(f"rwr{k} wr{k} {'vaux' if bit else '0'} 100k" for k, bit in enumerate(REGION_WR[region]))
    return f"""* main clock and pump, WR{region + 1}
{header()}
vpd vpds 0 {vpd}
rpd vpds vpd {SOURCE_OHMS}
vaux vauxs 0 {vaux}
raux vauxs vaux {SOURCE_OHMS}
vout vouts 0 {{vdd}}
rout vouts vout {SOURCE_OHMS}
vmain mains 0 pwl(0 0 10u 0 12u {vaux})
rmain mains main_en 10k
{wr}
rvl above_vl vaux 100k
rvh above_vh vaux 100k
rmin above_min vaux 100k
rcal cal 0 100k
xref vpd vaux main_en vbn_aux vbn_main 0 iref_tune
xclock vaux vbn_main wr0 wr1 wr2 wr3 main_en ph1 ph2 0 osc_main
xcontrol vaux vout vmax wr0 wr1 wr2 wr3 above_vl above_vh above_min cal stop en bright
+ g4 g5 g6 g7 k5 k6 k7 c0 c1 0 control
xpump vpd vout vmax ph1 ph2 main_en g4 g5 g6 g7 k5 k6 k7 c0 c1 0 main_pump
cw_vmax vmax 0 100f
.options method=gear
.control
set num_threads=1
save v(ph1) i(vpd) i(vaux) i(vout) v(c0) v(c1) v(g4) v(g5) v(g6) v(g7)
tran {tstop / 4000:g} {tstop:g} 0 {tstop / 400:g}
wrdata pump.txt v(ph1) i(vpd) i(vaux) i(vout)
let last = length(time) - 1
let code = (v(g4)[last] gt 0.6) + 2 * (v(g5)[last] gt 0.6) + 4 * (v(g6)[last] gt 0.6) + 8 * (v(g7)[last] gt 0.6) + 16 * (v(c0)[last] gt 0.6) + 32 * (v(c1)[last] gt 0.6)
echo "decode = $&code"
echo "sim_done = 1"
.endc
.end
"""


# figures of the clocked runs

class ShortRun(measure.MeasurementError):
    def __init__(self, message, edges=0, needed=1):
        super().__init__(message)
        self.edges, self.needed = edges, needed

    def longer(self, tstop):
        """A run length that should hold the cycles needed, from the edges this run had."""
        return tstop * min(1.3 * self.needed / max(self.edges - 1, 1), 10)


def cycle_figures(time, clock, currents, level, cycles, settle=2):
    """Clock frequency and mean source currents over the last whole cycles of a run.

    At least settle cycles must come first. currents maps names to source currents (ngspice
    sign: into the source's positive node), returned as currents delivered by the source."""
    rises = measure.crossings(time, clock, level, "rise")
    if len(rises) < cycles + settle + 1:
        raise ShortRun(f"{len(rises)} clock edges, {cycles + settle + 1} needed", len(rises), cycles + settle + 1)
    start, stop = rises[-cycles - 1], rises[-1]
    figures = {"f": cycles / (stop - start)}
    for name, values in currents.items():
        figures[name] = -measure.average(time, values, start, stop)
    return figures


def pump_fit(region, figures, vpd, vout):
    """Output resistance over its ideal, bottom-plate charge and drive charge of one region."""
    d = decode(REGION_WR[region])
    gain, f = d["gain"], figures["f"]
    ideal = (3 / d["cfly"] + (gain - 4) / (FIXED_UNITS * UNIT_CAP)) / f
    iout = -figures["iout"]
    if iout <= 0:
        raise measure.MeasurementError(f"WR{region + 1}: no current into VOUT ({iout:g} A)")
    if gain * vpd <= vout:
        raise measure.MeasurementError(f"WR{region + 1}: {gain} x {vpd} V does not reach {vout} V")
    qdrv = figures["iaux"] / f
    if figures["iin"] <= 0 or qdrv <= 0:
        raise measure.MeasurementError(f"WR{region + 1}: input {figures['iin']:g} A, drive {figures['iaux']:g} A")

    # A six-stage ladder at a few hundred hertz has not settled by the end of its run, and its
    # flying capacitors still give up charge from the start. Its output is then taken as the
    # input over the gain, with no bottom-plate loss.
    settled = figures["iin"] >= gain * iout
    if not settled:
        iout = figures["iin"] / gain
    kr = (gain * vpd - vout) / (iout * ideal)
    cbp = max(figures["iin"] - gain * iout, 0.0) / (f * vpd)
    return {"kr": kr, "cbp": cbp, "qdrv": qdrv, "settled": float(settled)}



def clocked_figures(simulate, data, columns, level, cycles, settle, tstop):
    """Figures of a clocked block run; a run that ends short of its cycles is repeated longer."""
    for attempt in range(RUN_ATTEMPTS):
        simulate(tstop)
        time, signals = measure.load_columns(data, ("ph1", *columns))
        try:
            return cycle_figures(time, signals["ph1"], {k: signals[k] for k in columns}, level, cycles,
                                 settle=settle)
        except ShortRun as short:
            if attempt == RUN_ATTEMPTS - 1:
                raise
            tstop = short.longer(tstop)


def extract(workdir, vdd, temp, units, log=print):
    """Every model parameter from block simulations at this corner."""
    workdir = Path(workdir)
    vt = thermal_voltage(temp)
    params = {"tnom": temp}

    # photodiode junction
    dc = ngspice.run(junction_deck(units), workdir, "model_junction", expect=("pd_0", "pd_1"))
    params["is"], params["n"] = fit_junction(JUNCTION_VPD, (dc["pd_0"], dc["pd_1"]), vt)

    # reference main copy, which sets the main clock
    ref = ngspice.run(reference_deck(), workdir, "model_reference", expect=("ref_0", "ref_1"))
    params["ref_slope"], params["ref_i"] = fit_exponential(REFERENCE_VPD, (ref["ref_0"], ref["ref_1"]),
                                                           REFERENCE_VPD[0])

    # aux converter, dim window below LD370 and bright above
    low = ngspice.run(low_trip_deck(), workdir, "model_low", expect=("low_trip",))
    params["aux_low"] = low["low_trip"]
    points = aux_points(params["aux_low"])
    aux = {}
    tstop = 0.5e-3
    for index, vpd in enumerate(points):
        vaux = VAUX_BRIGHT if vpd > TRIGGERS[2] else VAUX_DIM
        name = f"model_aux{round(1000 * vpd)}"
        figures = clocked_figures(
            lambda tstop: ngspice.run(aux_deck(vpd, vaux, tstop), workdir, name, expect=("sim_done",)),
            workdir / "aux.txt", ("iin", "iaux"), 0.5 * vpd, AUX_CYCLES, AUX_SETTLE_CYCLES, tstop)
        aux[vpd] = {"iin": figures["iin"], "iout": -figures["iaux"], "f": figures["f"]}
        log(f"aux at {vpd} V: {aux[vpd]}")

        # the next run's length from this frequency, rising as the last two did (or e-fold
        # in 60 mV)
        if index + 1 < len(points):
            step = points[index + 1] - vpd
            rise = figures["f"] / aux[points[index - 1]]["f"] if index else math.exp(step / 0.06)
            tstop = 1.25 * (AUX_CYCLES + AUX_SETTLE_CYCLES) / (figures["f"] * max(rise, 1.0))
    for index, vpd in enumerate(points, start=1):
        params[f"aux_v{index}"] = vpd
        params[f"aux_iin{index}"] = positive(aux[vpd]["iin"], f"aux input current at {vpd} V")
        params[f"aux_iout{index}"] = max(aux[vpd]["iout"], AUX_FLOOR)

    # always-on draw
    standby = ngspice.run(standby_deck(STANDBY_VPD, VAUX_DIM), workdir, "model_standby",
                          expect=("iaux", "ipd"))
    params["standby_aux"], params["standby_pd"] = standby["iaux"], standby["ipd"]

    # main clock and pump per region, WR4 first: each run's length comes from the frequency
    # that the previous one implies, and a run that ends short is repeated, long enough for the
    # cycles at the frequency it showed
    swing = 1.0
    for region in (3, 4, 2, 1, 0):
        vpd = REGION_VPD[region]
        vaux = VAUX_BRIGHT if region >= BRIGHT_REGION else VAUX_DIM
        d = decode(REGION_WR[region])
        current = params["ref_i"] * math.exp((vpd - REFERENCE_VPD[0]) / params["ref_slope"])
        tstop = 1.25 * (PUMP_CYCLES + PUMP_SETTLE_CYCLES) * d["ct"] * swing / current
        def pump_run(tstop, region=region, vpd=vpd, vaux=vaux, code=d["code"]):
            run = ngspice.run(pump_deck(region, vpd, vaux, tstop), workdir, f"model_pump{region + 1}",
                              expect=("sim_done", "decode"))
            if run["decode"] != code:
                raise measure.MeasurementError(f"WR{region + 1}: control gives code {run['decode']:g},"
                                               f" the model's decode {code}")

        figures = clocked_figures(pump_run, workdir / "pump.txt", ("iin", "iaux", "iout"), 0.5 * vaux,
                                  PUMP_CYCLES, PUMP_SETTLE_CYCLES, tstop)
        log(f"pump WR{region + 1}: {figures}")
        swing = current / (d["ct"] * figures["f"])
        params[f"swing{region + 1}"] = swing
        params[f"f{region + 1}"] = figures["f"]
        for key, value in pump_fit(region, figures, vpd, vdd).items():
            params[f"{key}{region + 1}"] = value
    return params


# the model

def osdi_files(directory=None):
    """The compiled modules; a missing one is an error, because ngspice would only warn."""
    directory = Path(directory or os.environ.get("HIPLUX_OSDI", ROOT / "build" / "model"))
    files = [directory / f"{name}.osdi" for name in OSDI]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"compile the model first (openvaf): {', '.join(missing)} missing")
    return files


def model_cards(params, iph):
    """The .model lines of every module, parameters as extracted, and the photocurrent."""
    p = params
    regions = range(1, 6)
    clock = " ".join(f"ct{r}={decode(REGION_WR[r - 1])['ct']:.6g} swing{r}={p[f'swing{r}']:.6g}" for r in regions)
    pump = " ".join(f"gain{r}={decode(REGION_WR[r - 1])['gain']} cfly{r}={decode(REGION_WR[r - 1])['cfly']:.6g}"
                    f" kr{r}={p[f'kr{r}']:.6g} cbp{r}={p[f'cbp{r}']:.6g} qdrv{r}={p[f'qdrv{r}']:.6g}"
                    for r in regions)
    aux = " ".join(f"v{k}={p[f'aux_v{k}']:.4g} iout{k}={p[f'aux_iout{k}']:.6g} iin{k}={p[f'aux_iin{k}']:.6g}"
                   for k in range(1, 5))
    triggers = " ".join(f"trigger{k + 1}={level}" for k, level in enumerate(TRIGGERS))
    return f"""\
.model light photodiode iph={iph:.6g} is={p['is']:.6g} n={p['n']:.6g} tnom={p['tnom']:g}
.model detectors region_select {triggers}
.model main_clock clock_law i_ref={p['ref_i']:.6g} v_ref={REFERENCE_VPD[0]} v_slope={p['ref_slope']:.6g}
+ {clock}
.model main_converter main_pump c_fixed={FIXED_UNITS * UNIT_CAP:.6g}
+ {pump}
.model aux aux_converter {aux}
+ v_bright={TRIGGERS[2]} v_low={p['aux_low']:.6g}
+ vmid_dim={VAUX_DIM} vmid_bright={VAUX_BRIGHT}
.model always_on vaux_load i_aux={p['standby_aux']:.6g} i_pd={max(p['standby_pd'], 0):.6g}
"""


def model_deck(params, iph, vdd, temp, vstart, osdi=None):
    """The averaged harvester at one photocurrent: its operating point is the average over
    whole aux cycles.

    The solution starts from VPD at vstart and VAUX in the middle of that VPD's window, because
    from 0 V the aux duty is flat and leaves VAUX without a conductance."""
    vaux = VAUX_BRIGHT if vstart > TRIGGERS[2] else VAUX_DIM
    loads = "\n".join(f"pre_osdi {path}" for path in osdi_files(osdi))
    return f"""* averaged harvester model
.temp {temp:g}
{model_cards(params, iph)}
npd vpd 0 light
nsel vpd w1 w2 w3 w4 0 detectors
nclock vpd w1 w2 w3 w4 fclk 0 main_clock
npump vpd vout vaux w1 w2 w3 w4 fclk 0 main_converter
naux vpd vaux 0 aux
nload vpd vaux 0 always_on
caux vaux 0 100p
.nodeset v(vpd)={vstart:.4g} v(vaux)={vaux:g}
vreservoir vres 0 {vdd:g}
rreservoir vres vout 1
.options gmin=1e-15
.control
{loads}
op
let pout = {vdd:g} * i(vreservoir)
let region = 1 + v(w1) + v(w2) + v(w3) + v(w4)
echo "pout = $&pout"
echo "vpd = $&v(vpd)"
echo "vaux = $&v(vaux)"
echo "region = $&region"
.endc
.end
"""


def operating_point(workdir, params, power, vdd, temp, units, name="model_point"):
    """The model at one available power: the photodiode sized as the efficiency bench sizes it,
    then the averaged harvester's operating point."""
    photodiode = harvester.size_photodiode(workdir, power, units)
    figures = ngspice.run(model_deck(params, photodiode["iph"], vdd, temp, photodiode["vmpp"]), workdir, name,
                          expect=("pout", "vpd", "vaux", "region"))
    # a failed operating point falls back to a transient one, which is no average
    if "source stepping failed" in (Path(workdir) / f"{name}.log").read_text().lower():
        raise ngspice.SimulationError(f"{name}: no operating point at {power:g} W")
    return {
        "power": power,
        "pmpp": photodiode["pmpp"],
        "vmpp": photodiode["vmpp"],
        "eff_pct": 100 * figures["pout"] / photodiode["pmpp"],
        "vpd": figures["vpd"],
        "vaux": figures["vaux"],
        "region": figures["region"],
    }


def lowest(points, low, high):
    """The point of least efficiency with its power inside [low, high]; none inside fails."""
    inside = [point for point in points if low * (1 - 1e-9) <= point["power"] <= high * (1 + 1e-9)]
    if not inside:
        raise measure.MeasurementError(f"no model point between {low:g} and {high:g} W")
    for point in inside:
        if not math.isfinite(point["eff_pct"]):
            raise measure.MeasurementError(f"efficiency at {point['power']:g} W is {point['eff_pct']}")
    return min(inside, key=lambda point: point["eff_pct"])


def power_label(power):
    """A figure-name label for a power in watts: 2e-09 -> 2n, 1e-05 -> 10u."""
    for scale, prefix in ((1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if power >= scale * (1 - 1e-9):
            value = power / scale
            text = f"{value:.3g}".replace(".", "p")
            return f"{text}{prefix}"
    raise ValueError(f"power {power} W is below the labelled range")


def write_curve(path, points):
    lines = ["power_w,efficiency_pct,vpd_v,region"]
    lines += [f"{p['power']:.4g},{p['eff_pct']:.4g},{p['vpd']:.4g},{p['region']:.3g}" for p in points]
    Path(path).write_text("\n".join(lines) + "\n")


def relative_error_pct(model_value, reference):
    """100 (model - reference) / reference; a reference of zero or less has no relative error."""
    if not (math.isfinite(model_value) and math.isfinite(reference)) or reference <= 0:
        raise measure.MeasurementError(f"no relative error of {model_value} against {reference}")
    return 100 * (model_value - reference) / reference
