"""Gain, unity-gain frequency and phase margins of an OTA in its integrator."""

from pathlib import Path

import numpy as np

from lahmon import wrdata

TRACE = "loopgain.txt"
COLUMNS = ("frequency", "dm_v", "dm_i", "ota_in", "ota_out", "sense_v", "sense_i", "cm_v", "cm_i")
STEP = "cmstep.txt"
STEP_COLUMNS = ("time", "cm_in", "cm_out")
GAIN_FREQUENCY = 10.0  # Hz
DC_SPAN = 45.0  # deg from the positive real axis at the lowest frequency, for a loop without an integrator

SMALLEST_STEP = 1e-3  # V on vcm
TRACKING = (0.8, 1.2)  # output CM move over vcm move
SETTLED_SPAN = 0.4  # last part of the record
SETTLED_BAND = 0.1  # of the step


class LoopError(ValueError):
    pass


def _arrays(freq, gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or gain.shape != freq.shape:
        raise LoopError(f"frequency has shape {freq.shape} and gain {gain.shape}")
    if len(freq) < 2:
        raise LoopError(f"{len(freq)} points, at least 2 needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise LoopError("frequency or gain holds NaN or infinity")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError("frequency is not positive and strictly rising")
    if np.any(gain == 0):
        raise LoopError("gain is exactly zero at some frequency")
    return freq, gain


def gain_db(freq, gain, at=GAIN_FREQUENCY):
    """Return |gain| in dB at frequency `at`, interpolated on log frequency."""
    freq, gain = _arrays(freq, gain)
    if not freq[0] <= at <= freq[-1]:
        raise LoopError(f"{at:g} Hz lies outside the sweep, {freq[0]:g} Hz to {freq[-1]:g} Hz")
    return float(np.interp(np.log(at), np.log(freq), 20 * np.log10(np.abs(gain))))


def phase_deg(gain):
    """Unwrapped phase in degrees, starting in (-180, 180] at the first point."""
    return np.degrees(np.unwrap(np.angle(gain)))


def unity_crossings(freq, gain):
    """Return [(frequency, phase_deg)] wherever |gain| falls through 1, on log axes."""
    freq, gain = _arrays(freq, gain)
    level = np.log(np.abs(gain))
    phase = phase_deg(gain)
    found = []
    for i in np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0)):
        fraction = level[i] / (level[i] - level[i + 1])
        logf = np.log(freq[i]) + fraction * (np.log(freq[i + 1]) - np.log(freq[i]))
        found.append((float(np.exp(logf)), float(phase[i] + fraction * (phase[i + 1] - phase[i]))))
    if not found:
        peak = np.max(np.abs(gain))
        raise LoopError(f"|gain| never falls through 1 (largest {peak:.4g}, last {abs(gain[-1]):.4g})")
    return found


def unity_frequency(freq, gain):
    """Return the first frequency at which |gain| falls through 1."""
    return unity_crossings(freq, gain)[0][0]


def phase_margin(freq, loop):
    """Return 180 + the phase at unity, the least over every crossing.

    The phase is unwrapped from the lowest frequency, where a loop without an integrator starts
    within 45 deg of zero. Such a loop leads by more than 180 deg at unity when its open loop
    holds a pair of right-half-plane poles, as the CM loop does with the positive loop through
    Ci, the summing nodes and the tail closed inside it, and that margin is read 360 deg lower.
    Any other lead raises as a sign error.
    """
    crossings = unity_crossings(freq, loop)
    start = float(np.degrees(np.angle(np.asarray(loop, dtype=complex)[0])))
    margins = []
    for _, phase in crossings:
        margin = 180.0 + phase
        if margin > 180 and abs(start) <= DC_SPAN:
            margin -= 360.0
        if margin > 180:
            raise LoopError(f"phase margin {margin:.4g} deg: the loop gain has the wrong sign")
        margins.append(margin)
    return min(margins)


def gain_margin(freq, loop):
    """Return -20 log|loop| in dB where the phase crosses -180 deg (or -540, ...), the least of all.

    The phase is unwrapped from the lowest frequency. A crossing where |loop| is above 1 gives
    a negative margin.
    """
    freq, loop = _arrays(freq, loop)
    level = np.log(np.abs(loop))
    phase = phase_deg(loop)
    turn = np.floor((phase + 180) / 360)
    margins = []
    for i in np.flatnonzero(turn[:-1] != turn[1:]):
        edge = 360 * max(turn[i], turn[i + 1]) - 180
        fraction = (phase[i] - edge) / (phase[i] - phase[i + 1])
        margins.append(-20 * (level[i] + fraction * (level[i + 1] - level[i])) / np.log(10))
    if not margins:
        raise LoopError("the phase never crosses -180 deg")
    return float(min(margins))


def peak_db(freq, loop):
    """Return the largest |loop| over the sweep, in dB."""
    freq, loop = _arrays(freq, loop)
    return float(20 * np.log10(np.max(np.abs(loop))))


def worst_margin(loops):
    """Return the least phase margin of several (frequency, loop gain) pairs."""
    loops = list(loops)
    if not loops:
        raise LoopError("no loop given")
    return min(phase_margin(freq, loop) for freq, loop in loops)


def double_injection(dm_v, dm_i):
    """Loop gain from a unit voltage run and a unit current run at the same break.

    dm_v is the voltage on the amplifier side of the series source, and dm_i is the current
    through that source from the amplifier side to the network side with the current source
    driving the amplifier side.
    """
    dm_v = np.asarray(dm_v, dtype=complex)
    dm_i = np.asarray(dm_i, dtype=complex)
    if np.any(dm_v == 0) or np.any(dm_i == 1):
        raise LoopError("injection data make a ratio undefined")
    voltage = (1 - dm_v) / dm_v
    current = dm_i / (1 - dm_i)
    return (voltage * current - 1) / (voltage + current + 2)


def check_cm_step(time, cm_in, cm_out):
    """Raise unless the output CM follows a step on vcm and settles without ringing.

    Returns the ratio of the output's move to the step.
    """
    time = np.asarray(time, dtype=float)
    cm_in = np.asarray(cm_in, dtype=float)
    cm_out = np.asarray(cm_out, dtype=float)
    if time.ndim != 1 or cm_in.shape != time.shape or cm_out.shape != time.shape or len(time) < 20:
        raise LoopError("CM step: time, cm_in and cm_out must be equal, with 20 points or more")
    if not (np.all(np.isfinite(cm_in)) and np.all(np.isfinite(cm_out))) or np.any(np.diff(time) <= 0):
        raise LoopError("CM step: values that are not finite or time that does not rise")

    tenth = max(len(time) // 10, 1)
    start, end = np.mean(cm_in[:tenth]), np.mean(cm_in[-tenth:])
    step = end - start
    if abs(step) < SMALLEST_STEP:
        raise LoopError(f"CM step: vcm moves {step * 1e3:.3g} mV, no step found")
    edge = int(np.argmax(np.abs(cm_in - start) > abs(step) / 2))
    settled = time >= time[0] + (1 - SETTLED_SPAN) * (time[-1] - time[0])
    if edge < 2 or time[edge] >= time[settled][0]:
        raise LoopError("CM step: the step comes too late in the record")

    before = np.mean(cm_out[edge // 2:edge])
    after = np.mean(cm_out[-tenth:])
    ratio = (after - before) / step
    if not TRACKING[0] <= ratio <= TRACKING[1]:
        raise LoopError(f"CM step: the output CM moves {ratio:.3g} times the step on vcm")
    ringing = np.max(np.abs(cm_out[settled] - after))
    if ringing > SETTLED_BAND * abs(step):
        raise LoopError(f"CM step: the output CM still moves {ringing * 1e3:.3g} mV late in the record")
    return float(ratio)


def figures(directory):
    """Read the bench's trace from `directory` and return its figures by name."""
    trace = wrdata.read(str(Path(directory) / TRACE))
    missing = [name for name in COLUMNS if name not in trace]
    if missing:
        raise LoopError(f"{TRACE}: no column {', '.join(missing)}")
    freq = np.real(trace["frequency"])
    for name in COLUMNS[1:]:
        if not np.iscomplexobj(trace[name]):
            raise LoopError(f"{TRACE}: {name} is not complex")

    step = wrdata.read(str(Path(directory) / STEP))
    missing = [name for name in STEP_COLUMNS if name not in step]
    if missing:
        raise LoopError(f"{STEP}: no column {', '.join(missing)}")
    check_cm_step(step["time"], step["cm_in"], step["cm_out"])

    ota = trace["ota_out"] / trace["ota_in"]
    loop = double_injection(trace["dm_v"], trace["dm_i"])
    cm = double_injection(trace["sense_v"], trace["sense_i"])
    cm_input = double_injection(trace["cm_v"], trace["cm_i"])
    return {
        "gain_db": gain_db(freq, ota),
        "ugbw_mhz": unity_frequency(freq, ota) / 1e6,
        "pm_deg": phase_margin(freq, loop),
        "gm_db": gain_margin(freq, loop),
        "cm_pm_deg": worst_margin([(freq, cm)]),
        "cm_input_db": peak_db(freq, cm_input),
    }
