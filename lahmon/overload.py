"""Recovery from an overload of either sign, from the mod_overload bench."""

import numpy as np

from lahmon import density
from lahmon.density import MeasureError

OVERLOAD_COLUMNS = ("time", "clk", "dout", "int1p", "int1n", "int2p", "int2n", "up", "dn")
SWING = 0.5  # V, differential, each integrator
OVERLOAD_PERIODS = 128  # before the return, both signs


def load(folder):
    run = density.load(folder, OVERLOAD_COLUMNS)
    if run.params["t_first"] - OVERLOAD_PERIODS * run.period < run.trace["time"][0]:
        raise MeasureError("the record does not hold the overload before the return")
    return run


def period_peaks(run, values, start, periods):
    """Largest |values| over each clock period from start."""
    time = run.trace["time"]
    peaks = []
    for k in range(periods):
        begin, end = start + k * run.period, start + (k + 1) * run.period
        inside = (time >= begin) & (time < end)
        if not inside.any():
            raise MeasureError(f"no sample in the period from {begin:.6g} s")
        peaks.append(np.abs(values[inside]).max())
    return np.array(peaks)


def recovery_clocks(peaks, swing=SWING):
    """Clocks from the return until every later period stays within swing."""
    outside = np.flatnonzero(peaks > swing)
    if not len(outside):
        return 0
    if outside[-1] == len(peaks) - 1:
        raise MeasureError(f"still beyond {swing:g} V in the last period of the record")
    return int(outside[-1] + 1)


def overload_figures(run):
    trace, params = run.trace, run.params
    back = params["t_first"]
    periods = run.first + run.count
    clocks = []
    for integrator in ("int1", "int2"):
        differential = trace[integrator + "p"] - trace[integrator + "n"]
        clocks.append(recovery_clocks(period_peaks(run, differential, back, periods)))

    # Common modes: their largest departure during the overload from their mean in the counted window
    figures = {"recovery_clocks": max(clocks), "int1_recovery_clocks": clocks[0], "int2_recovery_clocks": clocks[1]}
    time = trace["time"]
    during = (time >= back - OVERLOAD_PERIODS * run.period) & (time < back)
    for integrator in ("int1", "int2"):
        common = 0.5 * (trace[integrator + "p"] + trace[integrator + "n"])
        final = density.window_mean(run, common)
        figures[integrator + "_cm_excursion_v"] = float(np.abs(common[during] - final).max())
        differential = trace[integrator + "p"] - trace[integrator + "n"]
        figures[integrator + "_overload_peak_v"] = float(np.abs(differential[during]).max())

    # Common modes after the return: clocks until each period's mean stays within the start-up band
    ends, _ = density.period_means(run, trace["int1p"])
    after = ends > back
    for integrator in ("int1", "int2"):
        common = 0.5 * (trace[integrator + "p"] + trace[integrator + "n"])
        final = density.window_mean(run, common)
        _, means = density.period_means(run, common)
        outside = np.flatnonzero(np.abs(means[after] - final) > density.SETTLE_BAND)
        figures[integrator + "_cm_clocks"] = int(outside[-1] + 1) if len(outside) else 0

    _, bits = density.decisions(run)
    ones = int(bits.sum())
    figures["density_err_pct"] = ((2 * ones / run.count - 1) - params["vin_fs"]) * 100
    figures["ones"] = ones
    return figures


def measure(folder):
    return overload_figures(load(folder))


if __name__ == "__main__":
    density.main(measure, "overload")
