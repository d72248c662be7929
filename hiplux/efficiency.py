"""Figures of a harvester run at steady state."""

from hiplux import measure

SETTLE = 1.0e-3


def steady_window(time, signals, settle=SETTLE):
    """Whole aux cycles: from the first aux restart at least settle after the first main enable
    to the last restart.

    An aux cycle runs from one aux restart (STOP falling) to the next, so the window takes in
    the aux pump's share of the photodiode and leaves out the charge that VAUX held at its
    start. A run without two such restarts has no window and fails.
    """
    level = 0.5 * signals["vaux"].max()
    enable = measure.crossings(time, signals["main_en"], level, "rise")
    if len(enable) == 0:
        raise measure.MeasurementError("the main pump was never enabled")
    earliest = enable[0] + settle
    restarts = [t for t in measure.crossings(time, signals["stop"], level, "fall") if t >= earliest]
    if len(restarts) < 2:
        raise measure.MeasurementError(
            f"{len(restarts)} aux restarts after {1e3 * earliest:.3g} ms, so no whole aux cycle")
    return float(enable[0]), float(restarts[0]), float(restarts[-1])


def figures(time, signals, vdd, pmpp, vmpp):
    t_enable, start, stop = steady_window(time, signals)
    pout = vdd * measure.average(time, signals["iout"], start, stop)
    high = 0.5 * measure.average(time, signals["vaux"], start, stop)
    return {
        "eff_pct": 100 * pout / pmpp,
        "pout_nw": 1e9 * pout,
        "pmpp_nw": 1e9 * pmpp,
        "vmpp_v": vmpp,
        "vpd_mean_v": measure.average(time, signals["vpd"], start, stop),
        "vpd_ripple_mv": 1e3 * measure.peak_to_peak(time, signals["vpd"], start, stop),
        "vaux_min_v": measure.minimum(time, signals["vaux"], start, stop),
        "main_duty_pct": 100 * measure.duty(time, signals["main_en"], high, start, stop),
        "t_enable_ms": 1e3 * t_enable,
        "window_ms": 1e3 * (stop - start),
    }
