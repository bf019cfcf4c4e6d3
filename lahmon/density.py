"""Ones density, power and start-up of the whole modulator from the mod_dc bench."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lahmon import wrdata

TRACE = "mod.txt"
PARAMS = "params.txt"

DC_COLUMNS = ("time", "clk", "dout", "int1p", "int1n", "int2p", "int2n", "psum", "up", "dn")
DC_PARAMS = ("vin_fs", "vdd", "fclk", "t_first", "n_skip", "n_count")

SAMPLE_PHASE = 0.25  # periods after the rising edge
PULSE_PHASE = 0.75  # the middle of the DAC pulse that follows
EDGE_TOLERANCE = 0.05  # periods
LARGEST_STEP = 0.05  # periods
LOGIC_MARGIN = 0.25  # of vdd, from each rail
SETTLE_BAND = 0.010  # V


class MeasureError(Exception):
    pass


@dataclass
class Run:
    trace: dict
    params: dict

    @property
    def period(self):
        return 1.0 / self.params["fclk"]

    @property
    def first(self):
        return int(self.params["n_skip"])

    @property
    def count(self):
        return int(self.params["n_count"])

    def edge(self, k):
        return self.params["t_first"] + np.asarray(k) * self.period

    @property
    def window(self):
        return self.edge(self.first), self.edge(self.first + self.count)


# LOADING

def load(folder, columns=DC_COLUMNS, names=DC_PARAMS):
    folder = Path(folder)
    trace = wrdata.read(str(folder / TRACE))
    params = wrdata.read_params(str(folder / PARAMS))

    # ngspice heads a node column v(node) unless the deck names the vector
    trace = {_bare(name): values for name, values in trace.items()}
    missing = [name for name in columns if name not in trace]
    if missing:
        raise MeasureError(f"{folder / TRACE}: no column {', '.join(missing)} (has {', '.join(trace)})")
    for name in columns:
        if np.iscomplexobj(trace[name]):
            raise MeasureError(f"{folder / TRACE}: column {name} is complex")
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasureError(f"{folder / PARAMS}: no {', '.join(missing)}")

    run = Run(trace, params)
    _check(run, folder)
    return run


def _bare(name):
    if name.lower().startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def _check(run, folder):
    params = run.params
    for name, value in params.items():
        if not np.isfinite(value):
            raise MeasureError(f"{folder / PARAMS}: {name} is not finite")
    if params["fclk"] <= 0 or params["vdd"] <= 0:
        raise MeasureError(f"{folder / PARAMS}: fclk and vdd must be positive")
    for name, least in (("n_skip", 0), ("n_count", 1)):
        value = params[name]
        if value != round(value) or value < least:
            raise MeasureError(f"{folder / PARAMS}: {name} = {value:g} is not a whole number >= {least}")

    time = run.trace["time"]
    if len(time) < 2:
        raise MeasureError(f"{folder / TRACE}: {len(time)} time point")
    step = np.diff(time)
    if np.any(step <= 0):
        raise MeasureError(f"{folder / TRACE}: time does not increase at row {np.argmax(step <= 0) + 2}")
    if step.max() > LARGEST_STEP * run.period:
        raise MeasureError(f"{folder / TRACE}: time step of {step.max():.3g} s is too coarse for a {run.period:.3g} s clock")
    if time[0] > 0.5 * step[0]:
        raise MeasureError(f"{folder / TRACE}: record starts at {time[0]:.3g} s, not at 0")

    start, end = run.window
    if start < time[0]:
        raise MeasureError(f"{folder / PARAMS}: the counted window starts at {start:.4g} s, before the record")
    if time[-1] < end - 0.5 * step[-1]:
        raise MeasureError(
            f"{folder / TRACE}: record ends at {time[-1]:.4g} s, before the counted window ends at {end:.4g} s "
            f"(too few clock edges)")


# DECISIONS

def rising_edges(time, clock, threshold):
    below = clock < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions(run):
    """Return the counted edges' times and their decisions (0 or 1)."""
    trace, vdd = run.trace, run.params["vdd"]
    k = np.arange(run.first, run.first + run.count)
    edges = run.edge(k)

    found = rising_edges(trace["time"], trace["clk"], 0.5 * vdd)
    if len(found) < run.count:
        raise MeasureError(f"{len(found)} rising clock edges in the record, {run.count} counted")
    after = np.clip(np.searchsorted(found, edges), 1, len(found) - 1)
    nearest = np.minimum(np.abs(found[after - 1] - edges), np.abs(found[after] - edges))
    late = np.flatnonzero(nearest > EDGE_TOLERANCE * run.period)
    if len(late):
        raise MeasureError(
            f"no rising clk edge within {EDGE_TOLERANCE * run.period:.3g} s of edge {k[late[0]]} "
            f"at {edges[late[0]]:.6g} s ({len(late)} edges miss)")

    level = np.interp(edges + SAMPLE_PHASE * run.period, trace["time"], trace["dout"])
    unsure = np.flatnonzero(np.abs(level - 0.5 * vdd) < (0.5 - LOGIC_MARGIN) * vdd)
    if len(unsure):
        raise MeasureError(
            f"dout is {level[unsure[0]]:.3g} V, no logic level, at decision {k[unsure[0]]} "
            f"({len(unsure)} such decisions)")
    return edges, (level > 0.5 * vdd).astype(int)


def pulse_mismatches(run, edges, bits):
    """Clocks at which dout differs from the polarity of the DAC pulse that follows."""
    trace, vdd = run.trace, run.params["vdd"]
    middle = np.asarray(edges) + PULSE_PHASE * run.period
    up = np.interp(middle, trace["time"], trace["up"]) > 0.5 * vdd
    dn = np.interp(middle, trace["time"], trace["dn"]) > 0.5 * vdd
    bits = np.asarray(bits) == 1
    return int(np.sum((up != bits) | (dn != ~bits)))


# FIGURES

def _inside(run):
    start, end = run.window
    time = run.trace["time"]
    return (time >= start) & (time <= end)


def window_mean(run, values):
    start, end = run.window
    time = run.trace["time"]
    inside = _inside(run)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (end - start)


def period_means(run, values):
    """Mean of values over each clock period from t = 0, periods aligned with the clock edges."""
    time = run.trace["time"]
    offset = run.params["t_first"] % run.period
    bounds = np.arange(offset, run.window[1] + 0.5 * run.period, run.period)
    bounds = np.concatenate(([time[0]], bounds[bounds > time[0]]))
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    area = np.interp(bounds, time, cumulative)
    return bounds[1:], np.diff(area) / np.diff(bounds)


def settle_time(ends, means, final, band=SETTLE_BAND):
    """End of the last period whose mean lies outside band of final; raise if that is the last one."""
    outside = np.flatnonzero(np.abs(means - final) > band)
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(means) - 1:
        raise MeasureError(f"outside {band * 1e3:g} mV of {final:.4g} V in the period ending at {ends[last]:.4g} s, "
                           "the end of the counted window")
    return ends[last]


def settling(run):
    """Time at which both integrators' output common modes have settled."""
    # The common mode is averaged over each clock period, so kickback at the clock edges is not taken
    # for settling. The final value is the window's mean, so a common mode still moving in the window's
    # second half has none, and is taken as never settling.
    trace = run.trace
    latest = np.mean(run.window)
    settled = []
    for integrator in ("int1", "int2"):
        common = 0.5 * (trace[integrator + "p"] + trace[integrator + "n"])
        final = window_mean(run, common)
        ends, means = period_means(run, common)
        try:
            settled.append(settle_time(ends, means, final))
        except MeasureError as error:
            raise MeasureError(f"{integrator} common mode never settles: {error}") from None
        if settled[-1] > latest:
            raise MeasureError(
                f"{integrator} common mode never settles: it leaves {SETTLE_BAND * 1e3:g} mV of {final:.4g} V "
                f"until {settled[-1]:.4g} s, past the middle of the counted window")
    return max(settled)


def measure(folder):
    return dc_figures(load(folder))


def dc_figures(run):
    trace, params = run.trace, run.params
    edges, bits = decisions(run)

    ones = int(bits.sum())
    density = ones / run.count
    figures = {
        "density_err_pct": ((2 * density - 1) - params["vin_fs"]) * 100,
        "ones": ones,
        "dout_mismatch": pulse_mismatches(run, edges, bits),
    }

    power = window_mean(run, trace["psum"])
    if power <= 0:
        raise MeasureError(f"mean psum over the counted window is {power:.3g} W, not a power drawn")
    figures["power_mw"] = power * 1e3

    figures["startup_us"] = settling(run) * 1e6

    time = trace["time"]
    inside = _inside(run)
    for integrator in ("int1", "int2"):
        differential = trace[integrator + "p"] - trace[integrator + "n"]
        figures[integrator + "_peak_v"] = np.abs(differential[inside]).max()
    figures["int1_first_v"] = float(np.interp(run.window[0], time, trace["int1p"] - trace["int1n"]))
    return figures


def report(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def main(measurement=measure, program="density"):
    try:
        figures = measurement(run_folder())
    except (MeasureError, wrdata.WrdataError) as error:
        sys.exit(f"{program}: {error}")
    report(figures)


if __name__ == "__main__":
    main()
