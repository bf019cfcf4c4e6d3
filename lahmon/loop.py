"""The modulator's loop in time with its blocks' simulated figures: finite OTAs, comparator, DAC, noise and jitter."""

import json
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from lahmon import model, spectrum
from lahmon.density import MeasureError

JITTER = 10e-12  # s rms on every clock edge
SUBSTEPS = 8  # a half clock
SEEDS = {"resistors": 1, "ota1_thermal": 2, "ota1_flicker": 3, "jitter": 4}

# Record of the sndr row. A -6 dBFS sine at bin 41 of 65,536 clocks (1.25 kHz) leaves 236 noise bins in
# the band once the DC, signal and harmonic lobes are taken out, but the Hann window makes neighbours
# share power and the shaped quantization noise rises as f^4, so far fewer count as independent. Eight
# single records of the typed-in tt case (realizations 0 to 7) gave SNDRs with a spread of 0.52 dB rms,
# so four records are averaged for about 0.26 dB rms, which resolves the SNDR to 0.5 dB at two sigma.
# Every run reuses the same seeds, so two runs that differ in one figure differ by less than that.
CLOCKS = 65536
SETTLE = 64
SIGNAL_BIN = 41
AMPLITUDE = 0.5
REALIZATIONS = (0, 1, 2, 3)


class BlocksError(ValueError):
    pass


# BLOCK FIGURES

TOP = ("clock_hz", "vrefp", "vrefn", "vcm", "temp_c", "rin1_ohm", "rdac1_ohm", "ci1_f", "rin2_ohm", "rdac2_ohm",
       "ci2_f", "resistor_noise_v2_hz")
OTA1 = ("gain_db", "ugbw_hz", "gm_s", "cc_f", "gm_out_s", "g3_a_per_v3", "iout_max_a", "rout_ohm", "offset_v",
        "noise_white_v2_hz", "noise_1k_v2_hz")
OTA2 = ("gain_db", "ugbw_hz", "cc_f", "gm_out_s", "g3_a_per_v3", "iout_max_a", "rout_ohm", "offset_v")
COMPARATOR = ("offset_v", "hysteresis_v")
DAC = ("charge_c", "charge_ideal_c", "delay_s")
POSITIVE = {"clock_hz", "rin1_ohm", "rdac1_ohm", "ci1_f", "rin2_ohm", "rdac2_ohm", "ci2_f", "ugbw_hz", "gm_s",
            "cc_f", "gm_out_s", "iout_max_a", "rout_ohm", "charge_c", "charge_ideal_c"}
NOT_NEGATIVE = {"resistor_noise_v2_hz", "noise_white_v2_hz", "noise_1k_v2_hz", "hysteresis_v"}


def _number(group, key, value):
    name = f"{group}.{key}" if group else key
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BlocksError(f"block figure {name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise BlocksError(f"block figure {name} is {value}, not finite")
    if key in POSITIVE and value <= 0:
        raise BlocksError(f"block figure {name} = {value:g} must be positive")
    if key in NOT_NEGATIVE and value < 0:
        raise BlocksError(f"block figure {name} = {value:g} must not be negative")
    return float(value)


def _group(blocks, group, keys):
    figures = blocks.get(group)
    if not isinstance(figures, dict):
        raise BlocksError(f"block figures have no group {group}")
    missing = [key for key in keys if key not in figures]
    if missing:
        raise BlocksError(f"block figures {group} lack {', '.join(missing)}")
    return {key: _number(group, key, figures[key]) for key in keys}


def check(blocks):
    """Return the figures that the loop uses, as floats, or raise BlocksError naming the first bad one."""
    if not isinstance(blocks, dict):
        raise BlocksError("block figures are not a JSON object")
    missing = [key for key in TOP if key not in blocks]
    if missing:
        raise BlocksError(f"block figures lack {', '.join(missing)}")
    figures = {key: _number("", key, blocks[key]) for key in TOP}
    figures["ota1"] = _group(blocks, "ota1", OTA1)
    figures["ota2"] = _group(blocks, "ota2", OTA2)
    figures["comp"] = _group(blocks, "comp", COMPARATOR)
    figures["dac1"] = _group(blocks, "dac1", DAC)
    figures["dac2"] = _group(blocks, "dac2", DAC)
    if figures["vrefp"] <= figures["vrefn"]:
        raise BlocksError(f"vrefp = {figures['vrefp']:g} V is not above vrefn = {figures['vrefn']:g} V")
    ota1 = figures["ota1"]
    if ota1["noise_1k_v2_hz"] < ota1["noise_white_v2_hz"]:
        raise BlocksError(f"ota1.noise_1k_v2_hz = {ota1['noise_1k_v2_hz']:g} is below the white density "
                          f"{ota1['noise_white_v2_hz']:g}")
    figures["corner"] = str(blocks.get("corner", "?"))
    return figures


def load(path):
    try:
        with open(path) as handle:
            blocks = json.load(handle)
    except OSError as error:
        raise BlocksError(f"cannot read block figures: {error}") from None
    except json.JSONDecodeError as error:
        raise BlocksError(f"{path} is not JSON: {error}") from None
    return check(blocks)


# OTA

@dataclass(frozen=True)
class Ota:
    """A two-stage Miller OTA seen from its ports, differential, with current i(outp) - i(outn).

    The output moves at w (v - u) with w = 2 pi ugbw, where u is the input that the output stage needs
    for its current i = supplied + Cc rate, and `supplied` is the current into rout and the loads. The
    output stage gives i = gm u + g3 (gm u / gm_out)^3, so its cubic term stays a function of its own
    current, as measured with the outputs held, while gm = gain (1/rout + 1/load) keeps the DC gain
    with its real load. The output stage never delivers more than its limit, and beyond it the output
    slews at that current into Cc. Fields may be arrays, so both OTAs can be evaluated together.
    """
    omega: float  # rad/s
    gm: float  # S
    k3: float  # 1/V^2, the cubic term in input volts
    limit: float  # A
    rout: float  # ohm
    cc: float  # F
    offset: float  # V at the OTA's own input

    @classmethod
    def from_figures(cls, figures, load_ohm=math.inf):
        gain = 10 ** (figures["gain_db"] / 20)
        gm = gain * (1 / figures["rout_ohm"] + 1 / load_ohm)
        k3 = figures["g3_a_per_v3"] / figures["gm_out_s"] * (gm / figures["gm_out_s"]) ** 2
        limit = figures["iout_max_a"]
        if k3 < 0:
            limit = min(limit, gm * (2 / 3) * math.sqrt(-1 / (3 * k3)))  # the cubic's own turnover
        return cls(2 * math.pi * figures["ugbw_hz"], gm, k3, limit, figures["rout_ohm"], figures["cc_f"],
                   figures["offset_v"])

    @classmethod
    def pair(cls, first, second):
        return cls(*(np.array([[getattr(first, name)], [getattr(second, name)]]) for name in cls.__dataclass_fields__))

    def rate(self, v, supplied):
        kappa = 1 / (1 + self.omega * self.cc / self.gm)
        return kappa * self.omega * (v - supplied / self.gm)

    def correction(self, v, supplied):
        """Output rate that the cubic term and the current limit add to the linear rate."""
        linear = self.rate(v, supplied)
        current = supplied + self.cc * linear
        u_linear = np.clip(current, -self.limit, self.limit) / self.gm
        u = u_linear - self.k3 * u_linear ** 3 / (1 + 3 * self.k3 * u_linear ** 2)
        cubic = self.omega * (u_linear - u)
        slewing = (np.sign(current) * self.limit - supplied) / self.cc - linear
        return np.where(np.abs(current) > self.limit, slewing, cubic)


# LOOP

@dataclass(frozen=True)
class Loop:
    clock: float
    rin1: float
    rdac1: float
    ci1: float
    rin2: float
    rdac2: float
    ci2: float
    ota1: Ota
    ota2: Ota
    reference: float  # V differential, vrefp - vrefn
    weight1: float  # DAC1 charge against its ideal
    weight2: float
    comp_offset: float
    hysteresis: float
    lag1: float  # s, DAC1's pulse behind its ideal, as a first-order lag
    lag2: float
    resistor_noise: float  # V^2/Hz at the input
    ota1_white: float  # V^2/Hz at OTA1's input
    ota1_flicker: float  # V^2, density times frequency, at OTA1's input

    @classmethod
    def from_blocks(cls, figures):
        ota1, ota2 = figures["ota1"], figures["ota2"]
        return cls(
            clock=figures["clock_hz"], rin1=figures["rin1_ohm"], rdac1=figures["rdac1_ohm"], ci1=figures["ci1_f"],
            rin2=figures["rin2_ohm"], rdac2=figures["rdac2_ohm"], ci2=figures["ci2_f"],
            ota1=Ota.from_figures(ota1, figures["rin2_ohm"]), ota2=Ota.from_figures(ota2),
            reference=figures["vrefp"] - figures["vrefn"],
            weight1=figures["dac1"]["charge_c"] / figures["dac1"]["charge_ideal_c"],
            weight2=figures["dac2"]["charge_c"] / figures["dac2"]["charge_ideal_c"],
            comp_offset=figures["comp"]["offset_v"], hysteresis=figures["comp"]["hysteresis_v"],
            lag1=max(figures["dac1"]["delay_s"], SHORTEST_LAG), lag2=max(figures["dac2"]["delay_s"], SHORTEST_LAG),
            resistor_noise=figures["resistor_noise_v2_hz"], ota1_white=ota1["noise_white_v2_hz"],
            ota1_flicker=(ota1["noise_1k_v2_hz"] - ota1["noise_white_v2_hz"]) * 1e3)

    @property
    def period(self):
        return 1 / self.clock

    @property
    def noise_gain(self):
        return 1 + self.rin1 / self.rdac1

    @property
    def coefficients(self):
        return model.Coefficients(a1=1 / (self.clock * self.rin1 * self.ci1), c1=1 / (self.clock * self.rin2 * self.ci2),
                                  a2=1 / (self.clock * 2 * self.rdac2 * self.ci2))


# BLOCK EQUATIONS
# State x = (vc1, vo1, vc2, vo2, d1, d2): the voltage across each Ci and each OTA's output, so each
# summing node sits at e = vo - vc, and each DAC's voltage behind its resistor. The DAC resistors'
# own capacitance along their length delays the pulse current, which is held as a first-order lag
# of the delay that the block bench measures. Everything is differential with currents i(p) - i(n),
# so every per-side resistor and capacitor enters at its own value. Input w holds the sources below,
# one a row.

STATES = 6
SHORTEST_LAG = 1e-13  # s, for a DAC with no measurable delay
INPUTS = 8
VIN, RESISTORS, DAC1, DAC2, SOURCE1, SOURCE2, EXTRA1, EXTRA2 = range(INPUTS)


def integrator1(loop, x, w):
    """Current into Ci1, OTA1's input and the current that OTA1 supplies to rout1 and its loads."""
    vc1, vo1, vc2, vo2, d1, d2 = x
    e1, e2 = vo1 - vc1, vo2 - vc2
    into = (w[VIN] + w[RESISTORS] - e1) / loop.rin1 + (d1 - e1) / loop.rdac1
    supplied = vo1 / loop.ota1.rout + (vo1 - e2) / loop.rin2 - into
    return into, -e1 - w[SOURCE1], supplied


def integrator2(loop, x, w):
    vc1, vo1, vc2, vo2, d1, d2 = x
    e2 = vo2 - vc2
    into = (vo1 - e2) / loop.rin2 + (d2 - e2) / loop.rdac2
    supplied = vo2 / loop.ota2.rout - into
    return into, -e2 - w[SOURCE2], supplied


def derivative(loop, x, w):
    into1, v1, supplied1 = integrator1(loop, x, w)
    into2, v2, supplied2 = integrator2(loop, x, w)
    return np.array([-into1 / loop.ci1, loop.ota1.rate(v1, supplied1) + w[EXTRA1],
                     -into2 / loop.ci2, loop.ota2.rate(v2, supplied2) + w[EXTRA2],
                     (w[DAC1] - x[4]) / loop.lag1, (w[DAC2] - x[5]) / loop.lag2])


def ports(loop, x, w):
    """Each OTA's input and supplied current, rows v1, supplied1, v2, supplied2."""
    _, v1, supplied1 = integrator1(loop, x, w)
    _, v2, supplied2 = integrator2(loop, x, w)
    return np.array([v1, supplied1, v2, supplied2])


def linear_map(function, loop):
    """Matrices of a function that is linear in x and w, found by feeding it unit vectors."""
    of_state = function(loop, np.eye(STATES), np.zeros((INPUTS, STATES)))
    of_input = function(loop, np.zeros((STATES, INPUTS)), np.eye(INPUTS))
    return of_state, of_input


def discretize(loop, step):
    """Exact update over one substep of the linear loop with its inputs held: x' = phi x + gamma w."""
    a, b = linear_map(derivative, loop)
    augmented = np.zeros((STATES + INPUTS, STATES + INPUTS))
    augmented[:STATES, :STATES] = a
    augmented[:STATES, STATES:] = b
    exponential = expm(augmented * step)
    return exponential[:STATES, :STATES], exponential[:STATES, STATES:]


def comparator(loop, int2, last):
    threshold = loop.comp_offset + loop.hysteresis / 2 * (1 - 2 * last)
    return (int2 > threshold).astype(int)


def dac_pulse(loop, bit, stretch):
    """DAC1 and DAC2 voltages over the pulse, with each pulse's width error taken as a charge error."""
    sign = 2.0 * bit - 1.0
    return (-sign * loop.reference * loop.weight1 * stretch, sign * loop.reference * loop.weight2 * stretch)


# NOISE SOURCES

def white(density, count, step, seed):
    """Samples held for `step` each, whose one-sided density is `density` well below 1/step."""
    return np.random.default_rng(seed).normal(0.0, math.sqrt(density / (2 * step)), count)


def flicker(coefficient, count, step, seed):
    """Samples of density coefficient / f, white noise shaped in one FFT over the record.

    The record is periodic, and its lowest frequency is 1/(count step), with nothing at DC.
    """
    rng = np.random.default_rng(seed)
    shaped = np.fft.rfft(rng.normal(0.0, 1.0, count))
    frequency = np.fft.rfftfreq(count, step)
    shaped[0] = 0.0
    shaped[1:] *= np.sqrt(coefficient / frequency[1:] / (2 * step))
    return np.fft.irfft(shaped, count)


def band_power(samples, rate, band=spectrum.BAND):
    """In-band power of a noise record above the DC lobe, scaled as the SNDR measurement scales its floor."""
    power = spectrum.power_spectrum(samples)
    bins = int(np.floor(band / rate * len(samples)))
    if bins <= spectrum.LOBE + 1 or bins >= len(power):
        raise MeasureError(f"a band of {band:g} Hz holds no bins above the DC lobe in {len(samples)} samples")
    return float(power[spectrum.LOBE + 1:bins + 1].mean() * bins)


# RUN

@dataclass
class Record:
    bits: np.ndarray  # (runs, clocks)
    int1: np.ndarray  # (runs, clocks), V at each rising edge
    int2: np.ndarray
    peak1: np.ndarray  # (runs,), largest |int1| over every substep
    peak2: np.ndarray
    input_peak1: np.ndarray  # (runs,), largest |v| at OTA1's input, less its offset
    sources: dict  # name: (runs, clocks), input-referred mean over each clock, zero in a quiet run


def constant(level):
    return (lambda t: np.full_like(np.asarray(t, dtype=float), level), lambda t: level * np.asarray(t),
            lambda t: level * np.asarray(t) ** 2 / 2)


def run(loop, clocks, inputs, seeds=(None,), substeps=SUBSTEPS, state=(0.0, 0.0), bits=None, first_bit=None,
        previous=0):
    """Run the loop once for each entry of `seeds`, side by side, from the rising edge at t = 0.

    `inputs` is one input (model.sine or constant, in V differential) or one for each run. A run whose
    seed is None has every noise source and the jitter off, and seed k draws realization k. `state`
    holds int1 and int2 (V differential, at the OTAs' outputs) at that edge, with both summing nodes at
    their virtual ground. `bits` replace every decision of the comparator, `first_bit` only the first
    one, and `previous` is the decision before t = 0, which the hysteresis remembers.
    """
    runs = len(seeds)
    if callable(inputs[0]):
        inputs = [inputs] * runs
    half = loop.period / 2
    step = half / substeps
    count = 2 * substeps * clocks
    phi, gamma = discretize(loop, step)
    port_state, port_input = linear_map(ports, loop)
    otas = Ota.pair(loop.ota1, loop.ota2)

    # SOURCES HELD OVER EACH SUBSTEP
    starts = np.arange(count) * step
    distinct = list({id(input_): input_ for input_ in inputs}.values())
    which = [next(k for k, input_ in enumerate(distinct) if input_ is inputs[index]) for index in range(runs)]
    levels = np.array([(first(starts + step) - first(starts)) / step for _, first, _ in distinct])
    noisy = [index for index, seed in enumerate(seeds) if seed is not None]
    resistors = np.zeros((len(noisy), count))
    ota1_noise = np.zeros((len(noisy), count))
    sources = {name: np.zeros((runs, clocks)) for name in SEEDS}
    stretch = np.ones((runs, clocks))
    for row, index in enumerate(noisy):
        seed = seeds[index]
        resistors[row] = white(loop.resistor_noise, count, step, SEEDS["resistors"] + 1000 * seed)
        thermal = white(loop.ota1_white, count, step, SEEDS["ota1_thermal"] + 1000 * seed)
        pink = flicker(loop.ota1_flicker, 2 * clocks, half, SEEDS["ota1_flicker"] + 1000 * seed)
        pink = np.repeat(pink, substeps)
        ota1_noise[row] = thermal + pink
        sources["resistors"][index] = resistors[row].reshape(clocks, -1).mean(axis=1)
        sources["ota1_thermal"][index] = loop.noise_gain * thermal.reshape(clocks, -1).mean(axis=1)
        sources["ota1_flicker"][index] = loop.noise_gain * pink.reshape(clocks, -1).mean(axis=1)

        # EDGE JITTER
        rng = np.random.default_rng(SEEDS["jitter"] + 1000 * seed)
        rising = rng.normal(0.0, JITTER, clocks + 1)
        falling = rng.normal(0.0, JITTER, clocks)
        stretch[index] = 1 + (rising[1:] - falling) / half

    x = np.zeros((STATES, runs))
    x[0] = x[1] = state[0]
    x[2] = x[3] = state[1]
    decided = np.zeros((runs, clocks), dtype=int)
    int1 = np.zeros((runs, clocks))
    int2 = np.zeros((runs, clocks))
    peak1, peak2 = np.abs(x[1]), np.abs(x[3])
    input_peak1 = np.zeros(runs)
    last = np.full(runs, previous, dtype=int)
    extra = gamma[:, [EXTRA1, EXTRA2]]
    for n in range(clocks):
        int1[:, n], int2[:, n] = x[1], x[3]

        # DECISION AT THE RISING EDGE
        if bits is not None:
            bit = np.full(runs, int(bits[n]))
        elif n == 0 and first_bit is not None:
            bit = np.full(runs, int(first_bit))
        else:
            bit = comparator(loop, x[3], last)
        decided[:, n] = last = bit

        # RZ HALF, THEN THE PULSE HALF
        span = slice(2 * substeps * n, 2 * substeps * (n + 1))
        w = np.zeros((2 * substeps, INPUTS, runs))
        w[:, VIN] = levels[which, span].T
        w[:, SOURCE1] = loop.ota1.offset
        w[:, SOURCE2] = loop.ota2.offset
        w[:, RESISTORS, noisy] = resistors[:, span].T
        w[:, SOURCE1, noisy] += ota1_noise[:, span].T
        w[substeps:, DAC1], w[substeps:, DAC2] = dac_pulse(loop, bit, stretch[:, n])
        pushed = np.einsum("ij,kjr->kir", gamma, w)
        seen = np.einsum("ij,kjr->kir", port_input, w)
        for k in range(2 * substeps):
            at = port_state @ x + seen[k]
            np.maximum(input_peak1, np.abs(at[0]), out=input_peak1)
            x = phi @ x + pushed[k] + extra @ otas.correction(at[0::2], at[1::2])
            np.maximum(peak1, np.abs(x[1]), out=peak1)
            np.maximum(peak2, np.abs(x[3]), out=peak2)

    # DAC1's charge error as an input in V, from each run's own decisions
    sign = 2.0 * decided - 1.0
    sources["jitter"] = loop.reference * loop.weight1 * loop.rin1 / loop.rdac1 / 2 * sign * (stretch - 1)
    return Record(decided, int1, int2, peak1, peak2, input_peak1, sources)


# FIGURES

def ideal_blocks(clock=model.CLOCK, coefficients=model.NOMINAL):
    """Block figures that reduce the loop to model.py's: near-ideal OTAs, exact DACs, no offsets or noise."""
    rin1 = rin2 = 451e3
    ci1 = 1 / (clock * rin1 * coefficients.a1)
    ci2 = 1 / (clock * rin2 * coefficients.c1)
    rdac2 = 1 / (clock * 2 * coefficients.a2 * ci2)
    ota = {"gain_db": 200.0, "ugbw_hz": 1e11, "gm_s": 1.0, "cc_f": 1e-12, "gm_out_s": 1e9, "g3_a_per_v3": 0.0,
           "iout_max_a": 1.0, "rout_ohm": 1e3, "offset_v": 0.0, "swing_v": 10.0, "noise_white_v2_hz": 0.0,
           "noise_1k_v2_hz": 0.0}
    charge1 = 0.5 / (2 * clock) / (rin1 / 2)
    charge2 = 0.5 / (2 * clock) / rdac2
    return {"corner": "ideal", "temp_c": 27.0, "vdd": 1.8, "clock_hz": clock, "vrefp": 1.4, "vrefn": 0.4,
            "vcm": 0.9, "rin1_ohm": rin1, "rdac1_ohm": rin1 / 2, "ci1_f": ci1, "rin2_ohm": rin2, "rdac2_ohm": rdac2,
            "ci2_f": ci2, "resistor_noise_v2_hz": 0.0, "ota1": dict(ota), "ota2": dict(ota),
            "comp": {"offset_v": 0.0, "hysteresis_v": 0.0},
            "dac1": {"charge_c": charge1, "charge_ideal_c": charge1, "delay_s": 0.0},
            "dac2": {"charge_c": charge2, "charge_ideal_c": charge2, "delay_s": 0.0}}


def _powers(bits, signal_bin, rate):
    figures, _ = spectrum.analyse(2.0 * bits - 1.0, signal_bin, rate)
    signal = spectrum.FULL_SCALE * 10 ** (figures["signal_dbfs"] / 10)
    harmonic = signal * 10 ** (figures["harmonic_dbc"] / 10) if "harmonic_dbc" in figures else math.nan
    return signal, signal / 10 ** (figures["sndr_db"] / 10), signal / 10 ** (figures["snr_db"] / 10), harmonic


def measure(figures, noise=True, clocks=CLOCKS, settle=SETTLE, signal_bin=SIGNAL_BIN, amplitude=AMPLITUDE,
            substeps=SUBSTEPS, realizations=REALIZATIONS):
    """SNDR of a sine record and its noise terms in V^2 at the input, with the integrators' peaks.

    Each realization k is one record of the sine at phase k radians, run once quiet and, with noise,
    once with noise realization k. The powers are averaged over the realizations.
    """
    loop = Loop.from_blocks(figures)
    frequency = signal_bin * loop.clock / clocks
    inputs = [model.sine(amplitude, frequency, float(k)) for k in realizations]
    seeds = [None] * len(realizations) + (list(realizations) if noise else [])
    record = run(loop, settle + clocks, inputs * (2 if noise else 1), seeds, substeps)
    powers = np.array([_powers(bits[settle:], signal_bin, loop.clock) for bits in record.bits])
    quiet = powers[:len(realizations)].mean(axis=0)
    loud = powers[-len(realizations):].mean(axis=0)

    result = {
        "sndr_db": 10 * math.log10(loud[0] / loud[1]),
        "snr_db": 10 * math.log10(loud[0] / loud[2]),
        "signal_dbfs": 10 * math.log10(loud[0] / spectrum.FULL_SCALE),
        "sndr_noiseless_db": 10 * math.log10(quiet[0] / quiet[1]),
        "harmonic_noiseless_dbc": 10 * math.log10(quiet[3] / quiet[0]),
        "quantization_v2": quiet[1],
    }
    if noise:
        total = 0.0
        for name in ("resistors", "ota1_thermal", "ota1_flicker", "jitter"):
            term = np.mean([band_power(series[settle:], loop.clock) for series in record.sources[name][len(realizations):]])
            result[f"{name}_v2"] = term
            total += term
        result["terms_v2"] = quiet[1] + total
    result["total_v2"] = loud[1]
    result["int1_peak_v"] = float(record.peak1.max())
    result["int2_peak_v"] = float(record.peak2.max())
    result["ota1_input_peak_v"] = float(record.input_peak1.max())
    coefficients = loop.coefficients
    result["a1"] = coefficients.a1
    result["c1"] = coefficients.c1
    result["a2"] = coefficients.a2
    result["ota1_gm_ratio"] = loop.ota1.gm / figures["ota1"]["gm_out_s"]
    return result


def step_error(figures, clocks=256, substeps=SUBSTEPS):
    """Largest change of int1 or int2 at the clock edges when the substeps are halved, bits held."""
    loop = Loop.from_blocks(figures)
    input_ = model.sine(AMPLITUDE, SIGNAL_BIN * loop.clock / CLOCKS)
    fine = run(loop, clocks, input_, substeps=substeps)
    coarse = run(loop, clocks, input_, substeps=substeps // 2, bits=fine.bits[0])
    return float(max(np.abs(fine.int1 - coarse.int1).max(), np.abs(fine.int2 - coarse.int2).max()))


def agree(blocks, vin_fs, x1, x2, bit, clocks=256):
    """Ones counted over `clocks` clocks from a rising edge at which int1 = x1, int2 = x2 (V differential,
    at the OTAs' outputs) and the comparator gave `bit`, with a DC input of vin_fs and every noise off.

    The count includes `bit` itself, as the transistors' count over the same clocks does.
    """
    figures = check(blocks)
    if bit not in (0, 1):
        raise BlocksError(f"decision {bit!r} is not 0 or 1")
    loop = Loop.from_blocks(figures)
    record = run(loop, clocks, constant(float(vin_fs)), state=(float(x1), float(x2)), first_bit=bit, previous=bit)
    return int(record.bits[0].sum())


def report(figures, stream=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m lahmon.loop")
    parser.add_argument("blocks", help="blocks.json of one corner")
    parser.add_argument("--noise", choices=("on", "off"), default="on")
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--settle", type=int, default=SETTLE)
    parser.add_argument("--bin", type=int, default=SIGNAL_BIN)
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE)
    parser.add_argument("--substeps", type=int, default=SUBSTEPS)
    parser.add_argument("--records", type=int, default=len(REALIZATIONS), help="1 gives the transistor record's sine")
    arguments = parser.parse_args(argv)
    if arguments.records < 1:
        sys.exit("loop: --records must be at least 1")
    if arguments.substeps < 2 or arguments.substeps % 2:
        sys.exit("loop: --substeps must be even and at least 2, so that it can be halved")
    try:
        figures = load(arguments.blocks)
        result = measure(figures, arguments.noise == "on", arguments.clocks, arguments.settle, arguments.bin,
                         arguments.amplitude, arguments.substeps, tuple(range(arguments.records)))
        result["step_error_v"] = step_error(figures, substeps=arguments.substeps)
    except (BlocksError, MeasureError) as error:
        sys.exit(f"loop: {error}")
    result["substeps"] = arguments.substeps
    report(result)


if __name__ == "__main__":
    main()
