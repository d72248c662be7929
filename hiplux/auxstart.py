"""Aux converter cold start: the deck and its figures."""

import numpy as np

from hiplux import harvester, measure, ngspice

LOGIC = 0.7
VH_RAIL = 1.1
STOP = 30e-3
NAMES = ("vpd", "vaux", "ph1a", "above_vh")
# the aux clock counts once VPD can switch its gates
CLOCK_FLOOR = 0.1


def deck(light, data):
    codes = {trigger: harvester.MID_CODE for trigger in harvester.TRIGGERS}
    save = "v(vpd) v(vaux) v(ph1a) v(above_vh)"
    return f"""* aux converter cold start
{ngspice.corner_header()}
{light}

* reservoirs as in hiplux_core
xcin vpd 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=800 m=800
xcaux vaux 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=80 m=80

* VOUT held at the corner's reservoir from time zero
vreservoir vres 0 {{vdd}}
rreservoir vres vout 1

* calibration idle, divider off, codes at mid-scale
rcal cal 0 100k
rcalsel cal_sel 0 100k
rhalf half 0 100k
rload load vaux 100k
rtaps taps 0 100k
{harvester.code_pins(codes)}

xdetectors vpd taps taps taps taps cal_sel half load
+ t250_0 t250_1 t250_2 t250_3 t310_0 t310_1 t310_2 t310_3
+ t370_0 t370_1 t370_2 t370_3 t420_0 t420_1 t420_2 t420_3
+ wr0 wr1 wr2 wr3 vaux 0 main_en detector_bank
xreference vpd vaux main_en vbn_aux vbn_main 0 iref_tune
xrails vaux bright above_vl above_vh above_min 0 vlvh_detector
xcontrol vaux vout vmax wr0 wr1 wr2 wr3 above_vl above_vh above_min cal stop main_en bright
+ g4 g5 g6 g7 k5 k6 k7 c0 c1 0 control
xaux_clock vpd vbn_aux stop ph1a ph2a 0 osc_aux
xaux_pump vpd ph1a ph2a vaux 0 stop aux_pump

* loads of the absent main converter: osc_main's mirror gates, the pump's switch gates
cmain_bias vbn_main 0 200f
cmain_en main_en 0 100f
cmax vmax 0 100f
cg4 g4 0 50f
cg5 g5 0 50f
cg6 g6 0 50f
cg7 g7 0 50f
ck5 k5 0 50f
ck6 k6 0 50f
ck7 k7 0 50f
cc0 c0 0 50f
cc1 c1 0 50f

* estimated wiring, as in hiplux_core
cw_vpd vpd 0 200f
cw_vaux vaux 0 200f
cw_vout vout 0 200f
cw_ph1a ph1a 0 20f
cw_ph2a ph2a 0 20f
cw_wr0 wr0 0 20f
cw_wr1 wr1 0 20f
cw_wr2 wr2 0 20f
cw_wr3 wr3 0 20f
cw_stop stop 0 20f

.options method=gear
.control
set num_threads=1
save {save}
stop when v(above_vh) > {LOGIC} when v(vaux) > {VH_RAIL}
tran 200n {STOP:g} 0 1u uic
wrdata {data} {save}
echo "sim_done = 1"
.endc
.end
"""


def first_clock_edge(time, ph1, vpd):
    """First rise of PH1 through half of the VPD of that instant, with VPD above the floor."""
    edges = measure.crossings(time, ph1 - 0.5 * vpd, 0.0, "rise")
    edges = [edge for edge in edges if np.interp(edge, time, vpd) > CLOCK_FLOOR]
    if not edges:
        raise measure.MeasurementError("the aux clock never ran")
    return float(edges[0])


def vh_time(time, above_vh, vaux):
    """First time ABOVE_VH is above logic 0.7 V with VAUX at or above 1.1 V; None if never."""
    both = (above_vh > LOGIC) & (vaux >= VH_RAIL)
    if not both.any():
        return None
    index = int(np.argmax(both))
    if index == 0:
        raise measure.MeasurementError("ABOVE_VH and VAUX are high at time zero")
    # the later of the two crossings just before that sample
    times = []
    for values, level in ((above_vh, LOGIC), (vaux, VH_RAIL)):
        before = measure.crossings(time[:index + 1], values[:index + 1], level, "rise")
        if len(before):
            times.append(float(before[-1]))
    return max(times) if times else float(time[index])


def figures(time, signals, vmpp):
    """The bench's figures from one run; t_vh_ms is None when VH was not reached."""
    for name in NAMES:
        if name not in signals:
            raise measure.MeasurementError(f"no {name} in the run")
    if not 0.1 < vmpp < 0.7:
        raise measure.MeasurementError(f"maximum-power point {vmpp} V is out of range")
    clock = first_clock_edge(time, signals["ph1a"], signals["vpd"])
    vpd_mean = measure.average(time, signals["vpd"], clock, float(time[-1]))
    crossing = vh_time(time, signals["above_vh"], signals["vaux"])
    return {
        "vmpp_v": vmpp,
        "vpd_mean_v": vpd_mean,
        "track_mv": 1e3 * (vpd_mean - vmpp),
        "t_clk_ms": 1e3 * clock,
        "t_vh_ms": None if crossing is None else 1e3 * crossing,
        "vaux_end_v": float(signals["vaux"][-1]),
    }


def run(workdir, power, voc):
    photodiode = harvester.size_open_circuit(workdir, power, voc)
    light = harvester.step_light(photodiode["iph"], photodiode["units"])
    data = workdir / "auxstart.txt"
    ngspice.run(deck(light, data.name), workdir, "auxstart", expect=("sim_done",))
    time, signals = measure.load_columns(data, NAMES)
    return figures(time, signals, photodiode["vmpp"])
