"""Figures of a harvester run at steady state."""

import numpy as np

from hiplux import measure

SETTLE = 1.0e-3

# nominal triggers that split VPD into WR1 to WR5
TRIGGER_LEVELS = (0.25, 0.31, 0.37, 0.42)
OUTPUTS = ("wr0", "wr1", "wr2", "wr3")


def steady_window(time, signals, settle=SETTLE):
    """Whole aux cycles: from the first aux restart at least settle after the first main enable
    to the last restart.

    An aux cycle runs from one aux restart (STOP falling) to the next, so the window takes in
    the aux pump's share of the photodiode and leaves out the charge that VAUX held at its
    start. A run without two such restarts has no window and fails.
    """
    level = measure.LOGIC_HIGH
    enable = measure.crossings(time, signals["main_en"], level, "rise")
    if len(enable) == 0:
        raise measure.MeasurementError("the main pump was never enabled")
    earliest = enable[0] + settle
    restarts = [t for t in measure.crossings(time, signals["stop"], level, "fall") if t >= earliest]
    if len(restarts) < 2:
        raise measure.MeasurementError(
            f"{len(restarts)} aux restarts after {1e3 * earliest:.3g} ms, so no whole aux cycle")
    return float(enable[0]), float(restarts[0]), float(restarts[-1])


def region_of_voltage(vpd):
    """Region 1 to 5 that a VPD selects against the nominal triggers."""
    return 1 + sum(vpd > level for level in TRIGGER_LEVELS)


def region_read(time, signals, start, stop):
    """Region 1 to 5 that the WR outputs show for the largest share of the window.

    The outputs form a thermometer code (WR1 all low, WR5 all high). A pattern that is no
    thermometer code counts as region 0, so a window that mostly shows one reads 0.
    """
    t, _ = measure.window(time, signals[OUTPUTS[0]], start, stop)
    high = np.array([np.interp(t, time, signals[name]) > measure.LOGIC_HIGH for name in OUTPUTS])
    count = high.sum(axis=0)
    thermometer = np.all(high == (np.arange(len(OUTPUTS))[:, None] < count), axis=0)
    region = np.where(thermometer, count + 1, 0)

    # each interval takes the region at its start, as a held sample
    share = np.zeros(len(OUTPUTS) + 2)
    np.add.at(share, region[:-1], np.diff(t))
    return int(np.argmax(share))


def figures(time, signals, vdd, pmpp, vmpp):
    t_enable, start, stop = steady_window(time, signals)
    pout = vdd * measure.average(time, signals["iout"], start, stop)
    vpd_mean = measure.average(time, signals["vpd"], start, stop)
    results = {
        "eff_pct": 100 * pout / pmpp,
        "pout_nw": 1e9 * pout,
        "pmpp_nw": 1e9 * pmpp,
        "vmpp_v": vmpp,
        "vpd_mean_v": vpd_mean,
        "track_mv": 1e3 * (vpd_mean - vmpp),
        "vpd_ripple_mv": 1e3 * measure.peak_to_peak(time, signals["vpd"], start, stop),
        "vaux_min_v": measure.minimum(time, signals["vaux"], start, stop),
        "main_duty_pct": 100 * measure.duty(time, signals["main_en"], measure.LOGIC_HIGH, start, stop),
        "t_enable_ms": 1e3 * t_enable,
        "window_ms": 1e3 * (stop - start),
    }
    for index, name in enumerate(OUTPUTS):
        results[f"wr{index}_pct"] = 100 * measure.duty(time, signals[name], measure.LOGIC_HIGH, start, stop)
    results["region_read"] = region_read(time, signals, start, stop)
    results["region_mean"] = region_of_voltage(vpd_mean)
    results["region_error"] = results["region_read"] - results["region_mean"]
    return results
