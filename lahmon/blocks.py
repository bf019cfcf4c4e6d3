"""Block figures for the loop model, simulated at the corner."""

import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from lahmon import loopgain, wrdata
from lahmon.offset import SPICEINIT

CLOCK = 2e6  # Hz
PERIOD = 1 / CLOCK
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SETTINGS = ("corner", "temp_c", "vdd", "clock_hz", "vrefp", "vrefn", "vcm")  # not printed as figures

# OTA SWEEPS
COARSE_SPAN = 30e-3  # V of vid either side of zero
COARSE_STEP = 1e-3
FIT_FRACTION = 0.1  # cubic fitted where |iout| stays below this share of iout_max
FIT_POINTS = 40  # fine sweep points either side of the offset
FLAT_SLOPE = 0.1  # end slope over centre slope that counts as a current limit
ROUT_SPAN = 1.2  # V of vod either side of zero
ROUT_STEP = 50e-3
LINEAR_SPAN = 0.1  # V of vod over which the small-signal slopes are fitted
SWING_REACH = 2.0  # V of vod that the free sweep would reach if it stayed linear
SWING_POINTS = 40  # either side of the offset
SWING_ERROR = 0.01

# PASSIVES
PASSIVE_STEP = 0.1  # V
PASSIVE_FREQUENCY = 10e3  # Hz

# NOISE
NOISE_SWEEP = "dec 10 10 10meg"
FLICKER_AT = 1e3  # Hz
WHITE_BAND = (1e4, 1e6)  # Hz, above the flicker corner and below the second stage's rise
LEAST_SHARE = 0.02  # the OTA's least share of the output noise for a sound subtraction

# COMPARATOR SEARCH
SEARCH_STEPS = 11
FIRST_STEP = 8e-3  # V, halved at every step
PRESET = 0.8  # V of opposite full-scale decision before each test
UPDATE = 200e-9  # s, tracking update window after a test decision
RAMP = 1e-9
CLOCK_RISE = 50.5e-9  # first rising clk edge at its 50 % point
CLOCK_FALL = 300.5e-9
SET_DELAY = 10e-9  # input set after the falling edge
VID_BEFORE = 15e-9  # input read before the rising edge
Q_AFTER = 150e-9  # decision read after the rising edge

# DAC PULSES
DAC_BITS = (1, 1, 0, 0, 1, 1, 0, 0, 1)
BIT_DELAY = 5e-9  # q follows the rising edge
WINDOW_LEAD = 20e-9  # window opens before the falling edge


class BlockError(RuntimeError):
    pass


# RUNNING DECKS

def environment():
    try:
        return {
            "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vrefp": float(os.environ["SIGNOFF_VREFP"]),
            "vrefn": float(os.environ["SIGNOFF_VREFN"]),
            "vcm": float(os.environ["SIGNOFF_VCM"]),
        }
    except KeyError as error:
        raise BlockError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise BlockError(f"corner setting: {error}") from None


def run_deck(folder, name, deck, outputs, timings):
    """Write name.sp, run it and return {output: table}; every output file must be written anew."""
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)

    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BlockError(f"{name}: cannot start ngspice: {error}") from None
    timings[name] = time.monotonic() - start
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited {result.returncode}, see {name}.log")
    check_log(name, log)
    return {output: wrdata.read(os.path.join(folder, output)) for output in outputs}


def check_log(name, log):
    """Raise on the ngspice messages that leave a run unsound while it still exits 0."""
    for line in log.splitlines():
        text = line.strip().lower()
        if text.startswith("error") or "singular matrix" in text or "timestep too small" in text \
                or "no convergence" in text or "is not available" in text:
            raise BlockError(f"{name}: {line.strip()}")


def column(table, name, source):
    if name not in table:
        raise BlockError(f"{source}: no column {name}")
    return table[name]


def echoed(log, names, source):
    """Values of lines 'name value' echoed by a deck, each name exactly once."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0] not in names:
            continue
        if fields[0] in found:
            raise BlockError(f"{source}: {fields[0]} given twice")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise BlockError(f"{source}: unreadable value in {line.strip()!r}") from None
        if not math.isfinite(found[fields[0]]):
            raise BlockError(f"{source}: {fields[0]} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{source}: no value for {', '.join(missing)}")
    return found


# NETLIST TEXT

def miller_units(text, cell):
    """(w, l) in um of every cap_mim_m3_1 between zero_p and outp and between zero_n and outn of a cell."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            if inside or lines:
                raise BlockError(f"{cell} is defined twice")
            inside = True
            lines.append("")
        elif words[:1] == [".ends"] and inside:
            inside = False
        elif inside:
            lines.append(line)
    if not lines:
        raise BlockError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise BlockError(f"{cell} has no .ends")

    sides = {"p": [], "n": []}
    for line in lines:
        words = line.lower().split()
        if "sky130_fd_pr__cap_mim_m3_1" not in words:
            continue
        nodes = set(words[1:3])
        side = "p" if nodes == {"zero_p", "outp"} else "n" if nodes == {"zero_n", "outn"} else None
        if side is None:
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", " ".join(words[3:])))
        try:
            width, length = float(params["w"]), float(params["l"])
        except (KeyError, ValueError):
            raise BlockError(f"{cell}: no readable w and l in {line!r}") from None
        for key in ("m", "mf", "mult"):
            if key in params and params[key] != "1":
                raise BlockError(f"{cell}: {key}={params[key]} on a Miller capacitor is not read")
        sides[side].append((width, length))
    if not sides["p"] or not sides["n"]:
        raise BlockError(f"{cell}: no cap_mim_m3_1 from zero_p to outp and from zero_n to outn")
    if sorted(sides["p"]) != sorted(sides["n"]):
        raise BlockError(f"{cell}: the Miller capacitors of the two sides differ")
    return sides["p"]


# OTA FIGURES

def crossing(x, y):
    """The one x at which y changes sign, linearly interpolated."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 3 or np.any(np.diff(x) <= 0):
        raise BlockError("sweep: x must rise strictly, with as many y, 3 points at least")
    if not np.all(np.isfinite(y)):
        raise BlockError("sweep: values that are not finite")
    signs = np.sign(y)
    if np.any(signs == 0):
        exact = x[signs == 0]
        if len(exact) > 1:
            raise BlockError("sweep: several zeros")
        return float(exact[0])
    turns = np.flatnonzero(signs[:-1] != signs[1:])
    if len(turns) != 1:
        raise BlockError(f"sweep: {len(turns)} sign changes, one expected")
    k = turns[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def current_limit(vid, iout):
    """Differential output current limit, the smaller of the two directions' largest |iout|.

    The sweep must show the limit: each end's slope is below FLAT_SLOPE of the steepest slope.
    """
    vid = np.asarray(vid, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if vid.shape != iout.shape or len(vid) < 5:
        raise BlockError("current limit: vid and iout must be equal, 5 points at least")
    slope = np.gradient(iout, vid)
    steepest = np.max(np.abs(slope))
    if abs(slope[0]) > FLAT_SLOPE * steepest or abs(slope[-1]) > FLAT_SLOPE * steepest:
        raise BlockError("current limit: the output current still rises at the sweep's ends")
    upper, lower = np.max(iout), -np.min(iout)
    if upper <= 0 or lower <= 0:
        raise BlockError("current limit: the output current does not change sign over the sweep")
    return float(min(upper, lower))


def fit_span(vid, iout, offset, limit, fraction=FIT_FRACTION):
    """Half-width about the offset within which |iout| stays below fraction x limit, on both sides.

    The edge on each side is interpolated between the last point below the level, or the offset
    itself, and the first point above.
    """
    vid = np.asarray(vid, dtype=float)
    iout = np.asarray(iout, dtype=float)
    level = fraction * limit
    spans = []
    for side in (vid >= offset, vid <= offset):
        distance = np.abs(vid[side] - offset)
        order = np.argsort(distance)
        distance = np.concatenate(([0.0], distance[order]))
        current = np.concatenate(([0.0], np.abs(iout[side][order])))
        beyond = np.flatnonzero(current > level)
        if not len(beyond):
            raise BlockError(f"fit: |iout| does not cross {level:.3g} A on one side of the offset")
        k = beyond[0]
        spans.append(distance[k - 1] + (level - current[k - 1]) * (distance[k] - distance[k - 1])
                     / (current[k] - current[k - 1]))
    return float(min(spans))


def cubic_fit(vid, iout, offset, span):
    """gm_out and g3 of iout = i0 + gm v + g2 v^2 + g3 v^3, v = vid - offset, over |v| <= span."""
    v = np.asarray(vid, dtype=float) - offset
    iout = np.asarray(iout, dtype=float)
    inside = np.abs(v) <= span * (1 + 1e-9)
    if np.count_nonzero(inside & (v > 0)) < 4 or np.count_nonzero(inside & (v < 0)) < 4:
        raise BlockError("cubic fit: fewer than 4 points on a side of the offset")
    scale = span
    coefficients = np.polynomial.polynomial.polyfit(v[inside] / scale, iout[inside], 3)
    gm = coefficients[1] / scale
    g3 = coefficients[3] / scale ** 3
    if gm <= 0:
        raise BlockError(f"cubic fit: gm_out {gm:.4g} S is not positive")
    return float(gm), float(g3)


def slope_at_zero(x, y, span=LINEAR_SPAN):
    """Slope dy/dx of a straight line fitted to the points with |x| <= span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = np.abs(x) <= span * (1 + 1e-9)
    if np.count_nonzero(inside & (x > 0)) < 2 or np.count_nonzero(inside & (x < 0)) < 2:
        raise BlockError("slope: fewer than 2 points on a side of zero")
    return float(np.polyfit(x[inside], y[inside], 1)[0])


def output_resistance(vod, iout):
    """Differential output resistance -dvod/diout at vod = 0; iout flows out of the OTA at outp."""
    slope = slope_at_zero(vod, iout)
    if slope >= 0:
        raise BlockError(f"output resistance: diout/dvod {slope:.4g} S is not negative")
    return -1 / slope


def swing(vid, vod, error=SWING_ERROR, span=LINEAR_SPAN):
    """Largest |vod| on both sides up to which vod stays within error of the small-signal line."""
    vid = np.asarray(vid, dtype=float)
    vod = np.asarray(vod, dtype=float)
    if vid.shape != vod.shape or np.any(np.diff(vid) <= 0):
        raise BlockError("swing: vid must rise strictly, with as many vod")
    inside = np.abs(vod) <= span
    if np.count_nonzero(inside & (vod > 0)) < 2 or np.count_nonzero(inside & (vod < 0)) < 2:
        raise BlockError("swing: fewer than 2 points on a side within the linear span")
    gain, intercept = np.polyfit(vid[inside], vod[inside], 1)
    line = gain * vid + intercept
    reach = []
    for side in (line > span, line < -span):
        order = np.argsort(np.abs(line[side]))
        wrong = np.abs(vod[side][order] - line[side][order]) > error * np.abs(line[side][order])
        if not np.any(wrong):
            raise BlockError(f"swing: the output stays within {error:.0%} of linear to the sweep's end")
        first = np.flatnonzero(wrong)[0]
        if first == 0:
            raise BlockError(f"swing: the output leaves {error:.0%} of linear within {span:g} V")
        reach.append(float(np.abs(vod[side][order][first - 1])))
    return min(reach)


# PASSIVES

def resistance(step, current, source):
    if current == 0 or not math.isfinite(current):
        raise BlockError(f"{source}: no current")
    value = step / current
    if value <= 0:
        raise BlockError(f"{source}: {value:.4g} ohm, wrong sign")
    return value


def capacitance(frequency, imaginary, drive, source):
    value = imaginary / (2 * math.pi * frequency * drive)
    if value <= 0:
        raise BlockError(f"{source}: {value:.4g} F, wrong sign")
    return value


def matched(first, second, source, tolerance=0.01):
    """Mean of the two sides, which must agree within tolerance."""
    if abs(first - second) > tolerance * abs(first + second) / 2:
        raise BlockError(f"{source}: sides differ, {first:.5g} and {second:.5g}")
    return (first + second) / 2


# NOISE

def resistor_noise(rin, rdac, temp_c):
    """Density of Rin and Rdac thermal noise, both sides, referred to the differential input."""
    if rin <= 0 or rdac <= 0:
        raise BlockError("resistor noise: resistances must be positive")
    return 8 * BOLTZMANN * (temp_c + KELVIN) * (rin + rin ** 2 / rdac)


def ota_noise(freq, onoise, to_output, noise_gain, resistor_input):
    """OTA's own input-referred density: output noise less the resistors' share, over the noise gain.

    onoise is in V/sqrt(Hz) at the differential output, to_output the gain from the differential
    input and noise_gain the gain from a differential source in series with the OTA's inputs.
    """
    freq = np.asarray(freq, dtype=float)
    total = np.asarray(onoise, dtype=float) ** 2
    share = resistor_input * np.abs(np.asarray(to_output)) ** 2
    if not (freq.shape == total.shape == share.shape == np.shape(noise_gain)):
        raise BlockError("noise: frequency, noise and gains must be equal")
    own = total - share
    if np.any(own < LEAST_SHARE * total):
        worst = freq[np.argmin(own / total)]
        raise BlockError(f"noise: the OTA's share of the output noise falls below {LEAST_SHARE:.0%} "
                         f"(at {worst:.3g} Hz); the resistors' share does not fit")
    return own / np.abs(np.asarray(noise_gain)) ** 2


def density_at(freq, density, at):
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise BlockError(f"noise: {at:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(density))))


def white_level(freq, density, band=WHITE_BAND):
    """Least density within the band, the thermal floor between flicker and the second stage's rise."""
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise BlockError("noise: fewer than 3 points in the white band")
    return float(np.min(np.asarray(density)[inside]))


# COMPARATOR

def trip_point(inputs, decisions):
    """Trip point and its resolution from test inputs and their decisions (1 above the trip)."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.shape != decisions.shape or not len(inputs):
        raise BlockError("trip point: inputs and decisions must be equal and not empty")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise BlockError("trip point: a decision is neither 0 nor 1")
    if np.all(decisions == 1) or np.all(decisions == 0):
        raise BlockError("trip point: the search never saw both decisions")
    low = np.max(inputs[decisions == 0])
    high = np.min(inputs[decisions == 1])
    if low >= high:
        raise BlockError(f"trip point: {low * 1e3:.4f} mV decided 0 and {high * 1e3:.4f} mV decided 1")
    return float((low + high) / 2), float(high - low)


def levels(samples, vdd):
    """Logic levels of sampled q; a level between a tenth and nine tenths of vdd is refused."""
    samples = np.asarray(samples, dtype=float)
    if np.any((samples > 0.1 * vdd) & (samples < 0.9 * vdd)):
        raise BlockError("comparator: q sampled between levels")
    return (samples > vdd / 2).astype(int)


def search_plan(steps=SEARCH_STEPS):
    """Cycle roles: a high preset, a test after it, a low preset, a test after that, per step."""
    return ["high"] + ["high", "test_high", "low", "test_low"] * steps


def comparator_figures(time_axis, vid, q, vdd, plan):
    """Offset, hysteresis and resolution from the sampled search.

    Offset is the mean of the trip points after a high and after a low decision. Hysteresis is
    the trip after a low decision less the trip after a high one, positive when the comparator
    favours its last decision.
    """
    edges = CLOCK_RISE + PERIOD * np.arange(len(plan))
    if edges[-1] + Q_AFTER > time_axis[-1]:
        raise BlockError("comparator: the record ends before the last decision")
    inputs = np.interp(edges - VID_BEFORE, time_axis, vid)
    decided = levels(np.interp(edges + Q_AFTER, time_axis, q), vdd)
    roles = np.array(plan)
    if np.any(decided[roles == "high"] != 1) or np.any(decided[roles == "low"] != 0):
        raise BlockError("comparator: a full-scale preset was decided wrong")
    after_high, res_high = trip_point(inputs[roles == "test_high"], decided[roles == "test_high"])
    after_low, res_low = trip_point(inputs[roles == "test_low"], decided[roles == "test_low"])
    resolution = max(res_high, res_low)

    # A hysteresis within the search's resolution is not resolved, and is read as none.
    hysteresis = after_low - after_high
    if abs(hysteresis) <= resolution * (1 + 1e-9):
        hysteresis = 0.0
    return {"offset_v": (after_high + after_low) / 2, "hysteresis_v": hysteresis, "resolution_v": resolution}


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def steps_pwl(values, start, period=PERIOD, ramp=RAMP):
    """A level per period from start, with ramps of ramp."""
    points = [(0, values[0])]
    for k in range(1, len(values)):
        at = start + k * period
        points += [(at, values[k - 1]), (at + ramp, values[k])]
    return pwl(points)


def window_pwl(starts, width, ramp=RAMP):
    points = [(0, 0)]
    for at in starts:
        points += [(at, 0), (at + ramp, 1), (at + ramp + width, 1), (at + 2 * ramp + width, 0)]
    return pwl(points)


# DAC

def window_samples(time_axis, current, start, end, what):
    """The simulator's points inside (start, end) with the window's own ends interpolated."""
    if start < time_axis[0] or end > time_axis[-1]:
        raise BlockError(f"{what}: window {start:.4g} s to {end:.4g} s lies outside the record")
    inside = (time_axis > start) & (time_axis < end)
    t = np.concatenate(([start], time_axis[inside], [end]))
    return t, np.interp(t, time_axis, current)


def pulse_charges(time_axis, current, windows):
    """Charge of current over each (start, end) window, trapezoidal on the simulator's points."""
    time_axis = np.asarray(time_axis, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_axis.shape != current.shape or np.any(np.diff(time_axis) <= 0):
        raise BlockError("charge: time must rise strictly, with as many current points")
    charges = []
    for start, end in windows:
        t, i = window_samples(time_axis, current, start, end, "charge")
        charges.append(float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t))))
    return charges


def dac_charge(charges, bits):
    """Charge per pulse from windows that follow a pulse of the same sign.

    charges holds one window a pulse and bits the pulses' bits, with the bit before the first
    window in front. A pulse's tail runs into the next window, so only a window after a pulse of
    the same sign keeps the whole charge (the tail carried in equals the tail carried out). A 1
    must push positive charge into the summing node and a 0 negative.
    """
    if len(charges) != len(bits) - 1 or not charges:
        raise BlockError("charge: one bit per window and the bit before them needed")
    for charge, bit in zip(charges, bits[1:]):
        if (charge > 0) != (bit == 1) or charge == 0:
            raise BlockError(f"charge: {charge:.4g} C after a {bit}, wrong sign")
    kept = [charge for charge, bit, before in zip(charges, bits[1:], bits[:-1]) if bit == before]
    if not any(charge > 0 for charge in kept) or not any(charge < 0 for charge in kept):
        raise BlockError("charge: no repeated 1 or no repeated 0 among the pulses")
    return float(np.mean(np.abs(kept)))


def dac_delay(time_axis, current, windows, bits, lead):
    """Mean delay of each kept pulse's charge centroid behind the ideal pulse's, in s.

    Each window opens `lead` before its pulse's ideal start and holds the pulse and its tail into the
    rz half. Only windows after a pulse of the same sign are used, as for the charge. A first-order
    lag of time constant tau moves the centroid by exactly tau.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(windows) != len(bits) - 1 or not windows:
        raise BlockError("delay: one bit per window and the bit before them needed")
    delays = []
    for (start, end), bit, before in zip(windows, bits[1:], bits[:-1]):
        if bit != before:
            continue
        t, i = window_samples(time_axis, current, start, end, "delay")
        charge = np.sum((i[1:] + i[:-1]) / 2 * np.diff(t))
        moment = np.sum((i[1:] * t[1:] + i[:-1] * t[:-1]) / 2 * np.diff(t))
        if charge == 0 or (charge > 0) != (bit == 1):
            raise BlockError(f"delay: charge {charge:.4g} C after a {bit}, wrong sign")
        delays.append(moment / charge - (start + lead + PERIOD / 4))
    if not delays:
        raise BlockError("delay: no pulse follows one of the same sign")
    return float(np.mean(delays))


# DECKS

INCLUDES = """.include {header}
.include {netlist}
.include {root}/spice/integ1.spice
.include {root}/spice/integ2.spice
.include {root}/spice/wires.spice
"""

HOST = """vsup vdd 0 {{vdd}}
vrefp vrefp0 0 {{vrefp}}
vrefn vrefn0 0 {{vrefn}}
rrefp vrefp0 vrefp 50
rrefn vrefn0 vrefn 50
iib vdd ibias 5u
rib vdd ibias 10meg
rpd 0 pd 1k
xbias vdd 0 ibias vrefp vrefn vcm ib_ota1 ib_ota2 pd pdb bias

* TRIM CODE 16
vtrimhigh trimhigh 0 {{vdd}}
rtrim4 trimhigh trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
"""

RZ_STATE = """* DAC SWITCHES IN RZ, COMPARATOR EVALUATING
vlogichigh logichigh 0 {{vdd}}
rrz logichigh rz 1k
rrzb 0 rzb 1k
rup 0 up 1k
rdn 0 dn 1k
rupb logichigh upb 1k
rdnb logichigh dnb 1k
rclk logichigh clk 1k
"""

OTA_PINS = {
    "ota1": "vcm ib_ota1 trim4 trim3 trim2 trim1 trim0 pd pdb ota1",
    "ota2": "vcm ib_ota2 pd pdb ota2",
}

SWEEP_DECK = """* Lahmon blocks: {cell} in DC, {what}
{includes}
{host}
* INPUTS ABOUT VCM
vid vid 0 0
binp inp 0 v = {{vcm}} + v(vid)/2
binn inn 0 v = {{vcm}} - v(vid)/2

xota vdd 0 inp inn pinp pinn {pins}
vportp pinp outp 0
vportn pinn outn 0
{outputs}
.control
{analyses}
.endc
.end
"""

HELD = """* DIFFERENTIAL OUTPUT HELD
* A floating source holds vod while the OTA's CMFB sets the common mode. Sources holding both
* outputs open the CMFB loop, and the first stage's common mode then runs to a rail.
vod outp outn 0
"""

# Integrator 2's input resistors into held summing nodes are OTA1's DC load, and the comparator's
# gates OTA2's.
FREE = {
    "ota1": """* INTEGRATOR 2 INPUT AS THE LOAD
vload load 0 {vcm}
xload outp outn load load load load load load 0 int2_rc
""",
    "ota2": """* COMPARATOR AS THE LOAD
vclockhigh clockhigh 0 {vdd}
xload vdd 0 outp outn clockhigh q qb comp
""",
}

IOUT = "let iout = (i(vportp) - i(vportn)) / 2\n"

LOOPS_DECK = """* Lahmon blocks: OTA1 and OTA2 in their integrators, open-loop gain with the real loads
{includes}
{host}
{rz}
* INPUTS AT MID-RAIL
vinp vinp0 0 {{vcm}}
vinn vinn0 0 {{vcm}}
rinp vinp0 vinp 50
rinn vinn0 vinn 50

* INTEGRATOR 1
x1rc vinp vinn dac1p dac1n sum1p sum1n int1p int1n 0 int1_rc
x1wires int1p int1n sum1p sum1n dac1p dac1n 0 integ1_wires
xdac1 vdd 0 vrefp vrefn dac1p dac1n up upb dn dnb rz rzb dac_sw
xota1 vdd 0 gate1p gate1n int1p int1n vcm ib_ota1 trim4 trim3 trim2 trim1 trim0 pd pdb ota1
vbreak1p gate1n sum1p dc 0 ac 0
vbreak1n gate1p sum1n dc 0 ac 0 180

* INTEGRATOR 2
x2rc int1p int1n dac2p dac2n sum2p sum2n int2p int2n 0 int2_rc
x2wires int2p int2n sum2p sum2n dac2p dac2n 0 integ2_wires
xdac2 vdd 0 vrefp vrefn dac2p dac2n up upb dn dnb rz rzb dac_sw
xota2 vdd 0 gate2p gate2n int2p int2n vcm ib_ota2 pd pdb ota2
vbreak2p gate2n sum2p dc 0 ac 0
vbreak2n gate2p sum2n dc 0 ac 0 180
xcomp vdd 0 int2p int2n clk q qb comp

* SUM2 AT AC GROUND FOR THE OTA1 RUN
* In the modulator OTA2 holds sum2 at a virtual ground in band, so Rin2 is OTA1's load. At the 1 Hz
* of the gain reading its own loop, closed through Ci2 and 1 GH, does not, and OTA1's gain read
* 2.2 dB high. The OTA1 run grounds sum2 through 1 F; the OTA2 run opens that path.
rground2p sum2p ground2p 1
rground2n sum2n ground2n 1
cground2p ground2p 0 1
cground2n ground2n 0 1

* DC CLOSURE
* Ci has no DC path, so each integrator is closed at DC only, through 1 GH from a source that
* follows its differential output, as in the loop-gain benches.
eclose1p close1p 0 vol='{{vcm}} + (v(int1p) - v(int1n)) / 2'
eclose1n close1n 0 vol='{{vcm}} - (v(int1p) - v(int1n)) / 2'
lclose1p close1p sum1p 1e9
lclose1n close1n sum1n 1e9
eclose2p close2p 0 vol='{{vcm}} + (v(int2p) - v(int2n)) / 2'
eclose2n close2n 0 vol='{{vcm}} - (v(int2p) - v(int2n)) / 2'
lclose2p close2p sum2p 1e9
lclose2n close2n sum2n 1e9

.control
set wr_singlescale
set wr_vecnames
op
alter vbreak1p acmag=1
alter vbreak1n acmag=1
ac dec 20 1 1g
alter vbreak1p acmag=0
alter vbreak1n acmag=0
alter rground2p 1e15
alter rground2n 1e15
alter vbreak2p acmag=1
alter vbreak2n acmag=1
ac dec 20 1 1g
let ota1_in = ac1.v(gate1p) - ac1.v(gate1n)
let ota1_out = ac1.v(int1p) - ac1.v(int1n)
let ota2_in = ac2.v(gate2p) - ac2.v(gate2n)
let ota2_out = ac2.v(int2p) - ac2.v(int2n)
wrdata loops.txt ota1_in ota1_out ota2_in ota2_out
.endc
.end
"""

NOISE_LOAD = {
    "ota1": """vload load 0 {{vcm}}
xload outp outn load load load load load load 0 int2_rc
""",
    "ota2": """vclockhigh clockhigh 0 {{vdd}}
xload vdd 0 outp outn clockhigh q qb comp
""",
}

NOISE_DECK = """* Lahmon blocks: noise of {ota} in {rc}, an estimate from .noise
{includes}
{host}
* INPUTS AND DAC ENDS
* Noiseless sources hold the inputs and the DAC ends, so the resistors and the OTA are the
* only noise of the integrator.
vinp inp 0 dc {{vcm}} ac 0.5
vinn inn 0 dc {{vcm}} ac 0.5 180
vdac dac 0 {{vcm}}

xrc inp inn dac dac sump sumn outp outn 0 {rc}
xwires outp outn sump sumn dac dac 0 {wires}
vgatep gatep sumn dc 0 ac 0
vgaten gaten sump dc 0 ac 0 180
xota vdd 0 gatep gaten outp outn {pins}

* DC CLOSURE
eclosep closep 0 vol='{{vcm}} + (v(outp) - v(outn)) / 2'
eclosen closen 0 vol='{{vcm}} - (v(outp) - v(outn)) / 2'
lclosep closep sump 1e9
lclosen closen sumn 1e9

* LOAD
{load}
.control
set wr_singlescale
set wr_vecnames
op
ac {sweep}
alter vinp acmag=0
alter vinn acmag=0
alter vgatep acmag=0.5
alter vgaten acmag=0.5
ac {sweep}
noise v(outp,outn) vinp {sweep}
setplot previous
let to_output = ac1.v(outp) - ac1.v(outn)
let noise_gain = ac2.v(outp) - ac2.v(outn)
let onoise = onoise_spectrum
wrdata noise_{ota}.txt onoise to_output noise_gain
.endc
.end
"""

PASSIVES_DECK = """* Lahmon blocks: int1_rc, int2_rc and the OTAs' Miller capacitors at the corner
{includes}
* PORTS HELD AT VCM
{ports}
x1 in1p in1n dac1p dac1n sum1p sum1n out1p out1n 0 int1_rc
x2 in2p in2n dac2p dac2n sum2p sum2n out2p out2n 0 int2_rc

* MILLER CAPACITORS, ONE SIDE EACH
{miller}
.control
{runs}
.endc
.end
"""


def passive_ports():
    lines = []
    for cell in (1, 2):
        for port in ("in", "dac", "sum", "out"):
            for side in ("p", "n"):
                phase = " 180" if side == "n" else ""
                lines.append(f"v{port}{cell}{side} {port}{cell}{side} 0 dc {{vcm}} ac 0{phase}")
    return "\n".join(lines)


def passive_runs(vcm):
    runs = []
    for port in ("in", "dac"):
        runs += [f"alter v{port}{cell}p dc={vcm + PASSIVE_STEP}\nalter v{port}{cell}n dc={vcm - PASSIVE_STEP}"
                 for cell in (1, 2)]
        runs.append("op")
        runs += [f"let {port}{cell}{side}_a = i(vsum{cell}{side})\necho \"{port}{cell}{side}_a $&{port}{cell}{side}_a\""
                 for cell in (1, 2) for side in ("p", "n")]
        runs += [f"alter v{port}{cell}p dc={vcm}\nalter v{port}{cell}n dc={vcm}" for cell in (1, 2)]
    runs += [f"alter vout{cell}{side} acmag=1" for cell in (1, 2) for side in ("p", "n")]
    runs += ["alter vmillerp1 acmag=1", "alter vmillerp2 acmag=1"]
    runs.append(f"ac lin 1 {PASSIVE_FREQUENCY} {PASSIVE_FREQUENCY}")
    for name in [f"sum{cell}{side}" for cell in (1, 2) for side in ("p", "n")] + ["senseb1", "senseb2"]:
        runs.append(f"let {name}_im = imag(i(v{name}))\necho \"{name}_im $&{name}_im\"")
    return "\n".join(runs)


def passive_names():
    names = [f"{port}{cell}{side}_a" for port in ("in", "dac") for cell in (1, 2) for side in ("p", "n")]
    names += [f"sum{cell}{side}_im" for cell in (1, 2) for side in ("p", "n")]
    return names + ["senseb1_im", "senseb2_im"]


def miller_lines(units_by_ota):
    lines = []
    for number, units in units_by_ota.items():
        lines.append(f"vmillerp{number} millera{number} 0 dc 0 ac 0")
        lines.append(f"vsenseb{number} millerb{number} 0 0")
        for k, (width, length) in enumerate(units):
            lines.append(f"xmiller{number}_{k} millera{number} millerb{number} sky130_fd_pr__cap_mim_m3_1 "
                         f"w={width:g} l={length:g}")
    return "\n".join(lines)


def passive_figures(values):
    figures = {}
    for cell in (1, 2):
        for port, key in (("in", f"rin{cell}_ohm"), ("dac", f"rdac{cell}_ohm")):
            positive = resistance(PASSIVE_STEP, values[f"{port}{cell}p_a"], f"{key} p side")
            negative = resistance(-PASSIVE_STEP, values[f"{port}{cell}n_a"], f"{key} n side")
            figures[key] = matched(positive, negative, key)
        positive = capacitance(PASSIVE_FREQUENCY, values[f"sum{cell}p_im"], 1, f"ci{cell} p side")
        negative = capacitance(PASSIVE_FREQUENCY, values[f"sum{cell}n_im"], -1, f"ci{cell} n side")
        figures[f"ci{cell}_f"] = matched(positive, negative, f"ci{cell}")
        figures[f"cc{cell}_f"] = capacitance(PASSIVE_FREQUENCY, values[f"senseb{cell}_im"], 1, f"cc of ota{cell}")
    return figures


COMP_DECK = """* Lahmon blocks: comparator trip points after full-scale decisions of either sign
{includes}
vdd vdd 0 {{vdd}}

* CLOCK
vclk clks 0 pulse(0 {{vdd}} 50n 1n 1n 249n 500n)
rclk clks clk 50

* SEARCH
* Every test decision follows a full-scale decision, high or low. After each test, the tracking
* node of its kind steps against the decision, halving the step from one test to the next.
vpreset preset 0 {preset}
vselecthigh selecthigh 0 {select_high}
vselectlow selectlow 0 {select_low}
vwindowhigh windowhigh 0 {window_high}
vwindowlow windowlow 0 {window_low}
vsize size 0 {size}
ctrackhigh trackhigh 0 1p
rtrackhigh trackhigh 0 1e12
btrackhigh 0 trackhigh i = -1p*v(size)/{update}*(2*v(q)/{{vdd}} - 1)*v(windowhigh)
ctracklow tracklow 0 1p
rtracklow tracklow 0 1e12
btracklow 0 tracklow i = -1p*v(size)/{update}*(2*v(q)/{{vdd}} - 1)*v(windowlow)

* INPUTS THROUGH 5 KOHM, THE ESTIMATED OTA2 OUTPUT IMPEDANCE
btest test 0 v = v(preset) + v(selecthigh)*v(trackhigh) + v(selectlow)*v(tracklow)
binp inps 0 v = {{vcm}} + v(test)/2
binn inns 0 v = {{vcm}} - v(test)/2
rinp inps inp 5k
rinn inns inn 5k

xcomp vdd 0 inp inn clkc q qb comp
xlogic vdd 0 clk q up upb dn dnb rz rzb dout pd clkc rzlogic
rpd 0 pd 1k
cdout dout 0 50f

.control
set wr_singlescale
set wr_vecnames
save inp inn q
tran 5n {stop} 0 2n
let vid = v(inp) - v(inn)
let decision = v(q)
linearize vid decision
wrdata comp.txt vid decision
.endc
.end
"""

DAC_DECK = """* Lahmon blocks: DAC1 and DAC2 charge per pulse into summing nodes held at vcm
{includes}
vdd vdd 0 {{vdd}}
vrefp vrefp 0 {{vrefp}}
vrefn vrefn 0 {{vrefn}}
vcm cm 0 {{vcm}}

* CLOCK AND BITS
vclk clks 0 pulse(0 {{vdd}} 50n 1n 1n 249n 500n)
rclk clks clk 50
vbits bits 0 {bits}
eq qs 0 bits 0 {{vdd}}
rq qs q 1k

xlogic vdd 0 clk q up upb dn dnb rz rzb dout pd clkc rzlogic
rpd 0 pd 1k
cdout dout 0 50f
xsw1 vdd 0 vrefp vrefn dac1p dac1n up upb dn dnb rz rzb dac_sw
xsw2 vdd 0 vrefp vrefn dac2p dac2n up upb dn dnb rz rzb dac_sw
xrc1 cm cm dac1p dac1n sum1p sum1n cm cm 0 int1_rc
xrc2 cm cm dac2p dac2n sum2p sum2n cm cm 0 int2_rc
xw1 cm cm sum1p sum1n dac1p dac1n 0 integ1_wires
xw2 cm cm sum2p sum2n dac2p dac2n 0 integ2_wires
vsum1p sum1p 0 {{vcm}}
vsum1n sum1n 0 {{vcm}}
vsum2p sum2p 0 {{vcm}}
vsum2n sum2n 0 {{vcm}}

.control
set wr_singlescale
set wr_vecnames
save i(vsum1p) i(vsum1n) i(vsum2p) i(vsum2n)
tran 0.5n {stop}
let dac1 = (i(vsum1p) - i(vsum1n)) / 2
let dac2 = (i(vsum2p) - i(vsum2n)) / 2
wrdata dac.txt dac1 dac2
.endc
.end
"""


# MEASUREMENTS

def measure_sweeps(setting, cell, timings, with_swing=True):
    """gm_out, g3, iout_max, rout, offset and, with_swing, the swing of one OTA from DC sweeps."""
    folder = setting["folder"]
    common = {"includes": setting["includes"], "host": HOST.format(), "cell": cell, "pins": OTA_PINS[cell]}

    # COARSE, OUTPUTS HELD
    analyses = (f"set wr_singlescale\nset wr_vecnames\ndc vid {-COARSE_SPAN} {COARSE_SPAN} {COARSE_STEP}\n"
                f"{IOUT}wrdata {cell}_coarse.txt iout")
    deck = SWEEP_DECK.format(what="wide input sweep", outputs=HELD, analyses=analyses, **common)
    table = run_deck(folder, f"{cell}_coarse", deck, [f"{cell}_coarse.txt"], timings)[f"{cell}_coarse.txt"]
    vid, iout = column(table, "v-sweep", cell), column(table, "iout", cell)
    offset = crossing(vid, iout)
    limit = current_limit(vid, iout)
    span = 1.5 * fit_span(vid, iout, offset, limit)

    # FINE, OUTPUTS HELD, THEN OUTPUTS SWEPT
    step = span / FIT_POINTS
    analyses = (f"set wr_singlescale\nset wr_vecnames\n"
                f"dc vid {offset - span:.9g} {offset + span + step / 2:.9g} {step:.6g}\n"
                f"{IOUT}wrdata {cell}_fine.txt iout\n"
                f"alter vid dc={offset:.9g}\n"
                f"dc vod {-ROUT_SPAN} {ROUT_SPAN + ROUT_STEP / 2} {ROUT_STEP}\n"
                f"{IOUT}wrdata {cell}_rout.txt iout")
    deck = SWEEP_DECK.format(what="fine input sweep and output sweep", outputs=HELD, analyses=analyses, **common)
    tables = run_deck(folder, f"{cell}_fine", deck, [f"{cell}_fine.txt", f"{cell}_rout.txt"], timings)
    fine, rout_table = tables[f"{cell}_fine.txt"], tables[f"{cell}_rout.txt"]
    vid, iout = column(fine, "v-sweep", cell), column(fine, "iout", cell)
    offset = crossing(vid, iout)
    fitted = fit_span(vid, iout, offset, limit)
    gm, g3 = cubic_fit(vid, iout, offset, fitted)
    rout = output_resistance(column(rout_table, "v-sweep", cell), column(rout_table, "iout", cell))

    figures = {"gm_out_s": gm, "g3_a_per_v3": g3, "fit_span_v": fitted, "iout_max_a": limit, "rout_ohm": rout,
               "offset_v": offset}
    if not with_swing:
        return figures

    # OUTPUTS FREE WITH THE DC LOAD
    # The span would take a linear output with the OTA's own rout to SWING_REACH. The load only
    # lowers the gain, and the rails stop the output well before that.
    reach = SWING_REACH / (gm * rout)
    step = reach / SWING_POINTS
    analyses = (f"set wr_singlescale\nset wr_vecnames\n"
                f"dc vid {offset - reach:.9g} {offset + reach + step / 2:.9g} {step:.6g}\n"
                f"let vout = v(outp) - v(outn)\nwrdata {cell}_free.txt vout")
    deck = SWEEP_DECK.format(what="outputs free with the DC load", outputs=FREE[cell].format(**setting),
                             analyses=analyses, **common)
    free = run_deck(folder, f"{cell}_free", deck, [f"{cell}_free.txt"], timings)[f"{cell}_free.txt"]
    figures["swing_v"] = swing(column(free, "v-sweep", cell), column(free, "vout", cell))
    return figures


def measure_loops(setting, timings):
    deck = LOOPS_DECK.format(includes=setting["includes"], host=HOST.format(), rz=RZ_STATE.format())
    table = run_deck(setting["folder"], "loops", deck, ["loops.txt"], timings)["loops.txt"]
    freq = np.real(column(table, "frequency", "loops"))
    figures = {}
    for cell in ("ota1", "ota2"):
        gain = column(table, f"{cell}_out", "loops") / column(table, f"{cell}_in", "loops")
        try:
            figures[cell] = {"gain_db": loopgain.gain_db(freq, gain),
                             "ugbw_hz": loopgain.unity_frequency(freq, gain)}
        except loopgain.LoopError as error:
            raise BlockError(f"loops, {cell}: {error}") from None
    return figures


def measure_noise(setting, cell, rc, wires, resistor_input, timings):
    deck = NOISE_DECK.format(includes=setting["includes"], host=HOST.format(), ota=cell, rc=rc, wires=wires,
                             pins=OTA_PINS[cell], load=NOISE_LOAD[cell].format(), sweep=NOISE_SWEEP)
    name = f"noise_{cell}"
    table = run_deck(setting["folder"], name, deck, [f"{name}.txt"], timings)[f"{name}.txt"]
    freq = column(table, "frequency", name)
    density = ota_noise(freq, column(table, "onoise", name), column(table, "to_output", name),
                        column(table, "noise_gain", name), resistor_input)
    return {"noise_white_v2_hz": white_level(freq, density),
            "noise_1k_v2_hz": density_at(freq, density, FLICKER_AT)}


def measure_passives(setting, timings):
    with open(setting["netlist"]) as handle:
        text = handle.read()
    units = {1: miller_units(text, "ota1"), 2: miller_units(text, "ota2")}
    deck = PASSIVES_DECK.format(includes=setting["includes"], ports=passive_ports().format(vcm=setting["vcm"]),
                                miller=miller_lines(units), runs=passive_runs(setting["vcm"]))
    run_deck(setting["folder"], "passives", deck, [], timings)
    with open(os.path.join(setting["folder"], "passives.log")) as handle:
        values = echoed(handle.read(), passive_names(), "passives")
    return passive_figures(values)


def measure_comparator(setting, timings):
    plan = search_plan()
    preset = [PRESET if role == "high" else -PRESET if role == "low" else 0.0 for role in plan]
    select_high = [1.0 if role == "test_high" else 0.0 for role in plan]
    select_low = [1.0 if role == "test_low" else 0.0 for role in plan]
    test_high = [k for k, role in enumerate(plan) if role == "test_high"]
    test_low = [k for k, role in enumerate(plan) if role == "test_low"]
    # the window after test k reads the size of cycle k + 1
    sizes = [FIRST_STEP / 2 ** max((k - 2) // 4, 0) for k in range(len(plan))]

    start = CLOCK_FALL - PERIOD + SET_DELAY
    width = UPDATE - RAMP
    deck = COMP_DECK.format(
        includes=setting["includes"],
        preset=steps_pwl(preset, start), select_high=steps_pwl(select_high, start),
        select_low=steps_pwl(select_low, start),
        window_high=window_pwl([CLOCK_FALL + k * PERIOD + SET_DELAY for k in test_high], width),
        window_low=window_pwl([CLOCK_FALL + k * PERIOD + SET_DELAY for k in test_low], width),
        size=steps_pwl(sizes, start), update=f"{UPDATE:g}",
        stop=f"{CLOCK_RISE + PERIOD * (len(plan) - 1) + Q_AFTER + 20e-9:.6g}")
    table = run_deck(setting["folder"], "comp", deck, ["comp.txt"], timings)["comp.txt"]
    return comparator_figures(column(table, "time", "comp"), column(table, "vid", "comp"),
                              column(table, "decision", "comp"), setting["vdd"], plan)


def measure_dac(setting, rdac, timings):
    bits = [float(bit) for bit in DAC_BITS]
    points = [(0, bits[0])]
    for k in range(1, len(bits)):
        at = CLOCK_RISE + k * PERIOD + BIT_DELAY
        points += [(at, bits[k - 1]), (at + RAMP, bits[k])]
    windows = [(CLOCK_FALL + k * PERIOD - WINDOW_LEAD, CLOCK_FALL + (k + 1) * PERIOD - WINDOW_LEAD)
               for k in range(1, len(bits) - 1)]
    deck = DAC_DECK.format(includes=setting["includes"], bits=pwl(points), stop=f"{windows[-1][1] + 10e-9:.6g}")
    table = run_deck(setting["folder"], "dac", deck, ["dac.txt"], timings)["dac.txt"]
    time_axis = column(table, "time", "dac")
    ideal = (setting["vrefp"] - setting["vrefn"]) / 2 * (PERIOD / 2)
    figures = {}
    for number in (1, 2):
        current = column(table, f"dac{number}", "dac")
        charges = pulse_charges(time_axis, current, windows)
        figures[f"dac{number}"] = {"charge_c": dac_charge(charges, list(DAC_BITS[:-1])),
                                   "charge_ideal_c": ideal / rdac[number],
                                   "delay_s": dac_delay(time_axis, current, windows, list(DAC_BITS[:-1]),
                                                        WINDOW_LEAD)}
    return figures


def measure(folder, timings=None, noise=True):
    """Simulate every block at the corner, write blocks.json in folder and return the figures.

    timings, if given, receives each deck's run time in seconds. With noise off the noise decks and
    the swing sweeps are not run, the OTAs' noise densities are written as zero and their swing is
    left out, for a loop that runs noiseless and reads no swing.
    """
    setting = environment()
    setting["folder"] = folder
    setting["includes"] = INCLUDES.format(header=setting["header"], netlist=setting["netlist"], root=os.getcwd())
    timings = {} if timings is None else timings

    passives = measure_passives(setting, timings)
    loops = measure_loops(setting, timings)
    otas = {}
    for number, cell, rc, wires in ((1, "ota1", "int1_rc", "integ1_wires"), (2, "ota2", "int2_rc", "integ2_wires")):
        rin, rdac = passives[f"rin{number}_ohm"], passives[f"rdac{number}_ohm"]
        figures = dict(loops[cell])
        figures["cc_f"] = passives[f"cc{number}_f"]
        figures["gm_s"] = 2 * math.pi * figures["ugbw_hz"] * figures["cc_f"]
        figures.update(measure_sweeps(setting, cell, timings, with_swing=noise))
        if noise:
            figures.update(measure_noise(setting, cell, rc, wires, resistor_noise(rin, rdac, setting["temp"]), timings))
        else:
            figures.update(noise_white_v2_hz=0.0, noise_1k_v2_hz=0.0)
        otas[cell] = figures

    blocks = {
        "corner": setting["corner"], "temp_c": setting["temp"], "vdd": setting["vdd"], "clock_hz": CLOCK,
        "vrefp": setting["vrefp"], "vrefn": setting["vrefn"], "vcm": setting["vcm"],
    }
    for key in ("rin1_ohm", "rdac1_ohm", "ci1_f", "rin2_ohm", "rdac2_ohm", "ci2_f"):
        blocks[key] = passives[key]
    blocks["ota1"] = otas["ota1"]
    blocks["ota2"] = otas["ota2"]
    blocks["comp"] = measure_comparator(setting, timings)
    blocks.update(measure_dac(setting, {1: passives["rdac1_ohm"], 2: passives["rdac2_ohm"]}, timings))
    blocks["resistor_noise_v2_hz"] = resistor_noise(passives["rin1_ohm"], passives["rdac1_ohm"], setting["temp"])

    with open(os.path.join(folder, "blocks.json"), "w") as handle:
        json.dump(blocks, handle, indent=2)
    return blocks


def lines(blocks):
    """Printed figures, name = value; a nested key is joined to its group by an underscore."""
    printed = []
    for key, value in blocks.items():
        if isinstance(value, dict):
            printed += [f"{key}_{name} = {number:.6g}" for name, number in value.items()]
        elif isinstance(value, float) and key not in SETTINGS:
            printed.append(f"{key} = {value:.6g}")
    return printed


def report(blocks):
    for line in lines(blocks):
        print(line)
    print("note: every noise figure is an estimate from .noise, and gm_s is 2 pi ugbw cc")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BlockError("SIGNOFF_DIR is not set")
    timings = {}
    blocks = measure(folder, timings)
    report(blocks)
    print(f"note: decks ran {sum(timings.values()):.0f} s ("
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in timings.items()) + ")")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, wrdata.WrdataError, OSError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
