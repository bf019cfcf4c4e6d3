"""The loop filter's sampled response to one DAC pulse, transistors against the loop model."""

from pathlib import Path

import numpy as np

from lahmon import density, loop, wrdata
from lahmon.density import MeasureError

TRACES = ("pulse0.txt", "pulse1.txt")
COLUMNS = ("time", "clk", "int1p", "int1n", "int2p", "int2n")
PARAMS = ("vdd", "fclk", "t_first", "n_open", "n_flip", "n_clocks")
DECK = Path(__file__).resolve().parents[1] / "benches" / "pulse.sp"
SHOWN = 3  # clocks printed one by one


# TRANSISTORS

def load(folder):
    """The pattern's run and its run with bit n_flip inverted, and the deck's parameters."""
    folder = Path(folder)
    params = wrdata.read_params(str(folder / density.PARAMS))
    missing = [name for name in PARAMS if name not in params]
    if missing:
        raise MeasureError(f"{folder / density.PARAMS}: no {', '.join(missing)}")
    for name in ("n_open", "n_flip", "n_clocks"):
        if params[name] != round(params[name]) or params[name] < 0:
            raise MeasureError(f"{folder / density.PARAMS}: {name} = {params[name]:g} is not a whole number")
    if not params["n_open"] <= params["n_flip"] < params["n_clocks"] - 1:
        raise MeasureError(f"{folder / density.PARAMS}: the flipped bit must lie after n_open and before the "
                           "last clock")
    traces = []
    for name in TRACES:
        trace = {density._bare(key): value for key, value in wrdata.read(str(folder / name)).items()}
        absent = [column for column in COLUMNS if column not in trace]
        if absent:
            raise MeasureError(f"{folder / name}: no column {', '.join(absent)}")
        traces.append(trace)
    return traces, params


def edge_states(trace, params, clocks):
    """int1 and int2 (V differential) at the rising clock edges `clocks`, each edge found in the trace."""
    period = 1.0 / params["fclk"]
    edges = params["t_first"] + np.asarray(clocks) * period
    time = trace["time"]
    if edges[-1] > time[-1]:
        raise MeasureError(f"the record ends at {time[-1]:.4g} s, before edge {clocks[-1]} at {edges[-1]:.4g} s")
    found = density.rising_edges(time, trace["clk"], 0.5 * params["vdd"])
    if not len(found):
        raise MeasureError("no rising clock edge in the record")
    nearest = np.abs(found[np.clip(np.searchsorted(found, edges), 0, len(found) - 1)] - edges)
    before = np.abs(found[np.clip(np.searchsorted(found, edges) - 1, 0, len(found) - 1)] - edges)
    late = np.flatnonzero(np.minimum(nearest, before) > density.EDGE_TOLERANCE * period)
    if len(late):
        raise MeasureError(f"no rising clk edge near edge {clocks[late[0]]} at {edges[late[0]]:.6g} s")
    int1 = np.interp(edges, time, trace["int1p"] - trace["int1n"])
    int2 = np.interp(edges, time, trace["int2p"] - trace["int2n"])
    return int1, int2


def pattern(params, flip):
    """Bits from clock n_open to n_clocks - 1: 1 at even clocks, bit n_flip inverted if flip."""
    clocks = np.arange(int(params["n_open"]), int(params["n_clocks"]))
    bits = (clocks % 2 == 0).astype(int)
    if flip:
        bits[clocks == int(params["n_flip"])] ^= 1
    return bits


def transistor_response(traces, params):
    """Response of int1 and int2 to a 1 at clock n_flip, at the edges after it, and the state at n_open."""
    after = np.arange(int(params["n_flip"]) + 1, int(params["n_clocks"]))
    sign = 1 if int(params["n_flip"]) % 2 == 0 else -1
    plain = edge_states(traces[0], params, after)
    flipped = edge_states(traces[1], params, after)
    response = tuple(sign * (a - b) / 2 for a, b in zip(plain, flipped))
    start = edge_states(traces[0], params, [int(params["n_open"])])
    return response, (float(start[0][0]), float(start[1][0]))


# MODEL

def model_response(figures, params, start):
    """The loop model's response at the same edges, its bits forced to the same two patterns."""
    checked = loop.check(figures)
    model = loop.Loop.from_blocks(checked)
    count = int(params["n_clocks"]) - int(params["n_open"])
    records = [loop.run(model, count, loop.constant(0.0), state=start, bits=pattern(params, flip))
               for flip in (0, 1)]
    skip = int(params["n_flip"]) + 1 - int(params["n_open"])
    sign = 1 if int(params["n_flip"]) % 2 == 0 else -1
    return tuple(sign * (getattr(records[0], name)[0, skip:] - getattr(records[1], name)[0, skip:]) / 2
                 for name in ("int1", "int2"))


# COMPARISON

def compare(transistors, model):
    """Worst difference (mV) over both integrators and every edge, and the first samples of each."""
    result = {}
    worst = 0.0
    for name, measured, expected in zip(("int1", "int2"), transistors, model):
        measured, expected = np.asarray(measured, dtype=float), np.asarray(expected, dtype=float)
        if measured.shape != expected.shape or not len(measured):
            raise MeasureError(f"{name}: {measured.shape} samples on transistors, {expected.shape} in the model")
        if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(expected))):
            raise MeasureError(f"{name}: a sample is not finite")
        error = 1e3 * np.abs(measured - expected)
        result[f"pulse_{name}_err_mv"] = float(error.max())
        worst = max(worst, float(error.max()))
        for k in range(min(SHOWN, len(measured))):
            result[f"pulse_{name}_{k + 1}_v"] = float(measured[k])
            result[f"pulse_{name}_{k + 1}_model_v"] = float(expected[k])
    result["pulse_err_mv"] = worst
    result["pulse_clocks"] = len(transistors[0])
    return result


def measure(folder, figures):
    traces, params = load(folder)
    response, start = transistor_response(traces, params)
    return compare(response, model_response(figures, params, start))
