"""Power-down current, wake-up and the ones density after it, from a run of benches/mod_pd.sp."""

import numpy as np

from lahmon import density
from lahmon.density import MeasureError

PD_COLUMNS = ("time", "clk", "dout", "pd", "int1p", "int1n", "int2p", "int2n", "up", "dn", "isup", "irefp", "irefn")
PD_PARAMS = density.DC_PARAMS + ("t_pd_fall",)

CURRENT_PERIODS = 8  # clock periods before pd falls
PD_MARGIN = 0.1  # of vdd, from each rail
PD_EDGE = 20e-9  # s, for the pd edge to pass


def load(folder):
    run = density.load(folder, PD_COLUMNS, PD_PARAMS)
    fall = run.params["t_pd_fall"]
    start, _ = run.window
    if not CURRENT_PERIODS * run.period <= fall <= start - run.period:
        raise MeasureError(f"pd falls at {fall:.4g} s: needs {CURRENT_PERIODS} periods before it and one before "
                           f"the first counted edge at {start:.4g} s")
    return run


def _between(run, values, start, end):
    time = run.trace["time"]
    inside = (time >= start) & (time <= end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return points, samples


def mean_between(run, values, start, end):
    points, samples = _between(run, values, start, end)
    return np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (end - start)


def pd_figures(run):
    trace, params = run.trace, run.params
    vdd, fall = params["vdd"], params["t_pd_fall"]

    # pd high over the current window and low from its edge to the end
    start = fall - CURRENT_PERIODS * run.period
    _, level = _between(run, trace["pd"], start, fall)
    if level.min() < (1 - PD_MARGIN) * vdd:
        raise MeasureError(f"pd drops to {level.min():.3g} V before it falls at {fall:.4g} s")
    _, level = _between(run, trace["pd"], fall + PD_EDGE, trace["time"][-1])
    if level.max() > PD_MARGIN * vdd:
        raise MeasureError(f"pd is {level.max():.3g} V after it fell at {fall:.4g} s")

    # Each source's mean current counts by its size, so a current from vrefp to vrefn is not cancelled.
    current = sum(abs(mean_between(run, trace[name], start, fall)) for name in ("isup", "irefp", "irefn"))

    edges, bits = density.decisions(run)
    ones = int(bits.sum())
    return {
        "pd_current_ua": current * 1e6,
        "wake_us": (density.settling(run) - fall) * 1e6,
        "density_err_pct": ((2 * ones / run.count - 1) - params["vin_fs"]) * 100,
        "ones": ones,
        "dout_mismatch": density.pulse_mismatches(run, edges, bits),
    }


def measure(folder):
    return pd_figures(load(folder))
