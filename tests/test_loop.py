import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lahmon import loop, model, spectrum
from lahmon.density import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TT = ROOT / "tests" / "cases" / "blocks_tt.json"
FCLK = model.CLOCK
LONG_CLOCKS = 8192
LONG_BIN = 5
WIDE = FCLK / 64  # a band where injected noise stands far above the shaped quantization noise


def ideal(**changes):
    blocks = loop.ideal_blocks()
    for path, value in changes.items():
        group, _, key = path.rpartition("__")
        (blocks[group] if group else blocks)[key] = value
    return loop.check(blocks)


def tt():
    return json.loads(TT.read_text())


def density(figures, level, clocks=4096, settle=64):
    record = loop.run(loop.Loop.from_blocks(figures), settle + clocks, loop.constant(level))
    return 2 * record.bits[0, settle:].mean() - 1


# IDEAL REDUCTION

def test_reduces_to_the_ideal_loop_clock_by_clock():
    level = 0.3141
    record = loop.run(loop.Loop.from_blocks(ideal()), 300, loop.constant(level))
    bits, x1, x2 = model.simulate(300, loop.constant(level))
    assert np.array_equal(record.bits[0], bits)
    # near-ideal OTAs of 100 GHz leave about 10 uV
    assert record.int1[0] == pytest.approx(-x1, abs=1e-4)  # integrator 1 inverts
    assert record.int2[0] == pytest.approx(x2, abs=1e-4)


def test_reduces_to_the_ideal_loop_on_the_long_record():
    figures = loop.measure(ideal(), noise=False, clocks=LONG_CLOCKS, signal_bin=LONG_BIN, realizations=(0,))
    assert figures["sndr_db"] == pytest.approx(model.sndr()["sndr_db"], abs=0.1)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)


def test_halved_substeps_change_little():
    assert loop.step_error(loop.load(TT)) < 1e-3


# NOISE OF KNOWN DENSITY

def test_white_samples_have_their_density():
    count = 1 << 18
    samples = loop.white(4e-12, count, 1 / FCLK, seed=5)
    assert loop.band_power(samples, FCLK) == pytest.approx(4e-12 * spectrum.BAND, rel=0.12)


def test_flicker_samples_fall_as_one_over_f():
    count = 1 << 18
    samples = loop.flicker(1e-9, count, 1 / FCLK, seed=6)
    power = spectrum.power_spectrum(samples)
    bins = int(spectrum.BAND / FCLK * count)
    expected = 1e-9 * bins / (bins - 1) * sum(1 / k for k in range(2, bins + 1))
    assert loop.band_power(samples, FCLK) == pytest.approx(expected, rel=0.3)
    # bin k of a c/f density holds c/k
    assert np.mean(power[10:100] * np.arange(10, 100)) == pytest.approx(1e-9, rel=0.25)
    assert np.mean(power[1000:2000] * np.arange(1000, 2000)) == pytest.approx(1e-9, rel=0.25)


@pytest.mark.parametrize("source, key, gain", [("resistors", "resistor_noise_v2_hz", 1.0),
                                               ("ota1_thermal", "ota1__noise_white_v2_hz", 9.0)])
def test_injected_noise_reaches_the_bitstream(source, key, gain):
    density_ = 1e-9 if source == "resistors" else 1e-9 / 9
    blocks = loop.ideal_blocks()
    if key.startswith("ota1__"):
        blocks["ota1"][key[6:]] = density_
        blocks["ota1"]["noise_1k_v2_hz"] = density_
    else:
        blocks[key] = density_
    current = loop.Loop.from_blocks(loop.check(blocks))
    frequency = LONG_BIN * FCLK / LONG_CLOCKS
    record = loop.run(current, 64 + LONG_CLOCKS, model.sine(0.5, frequency), seeds=(0,))
    figures, _ = spectrum.analyse(2.0 * record.bits[0, 64:] - 1.0, LONG_BIN, FCLK, WIDE)
    measured = spectrum.FULL_SCALE * 10 ** (figures["noise_dbfs"] / 10)
    injected = loop.band_power(record.sources[source][0, 64:], FCLK, WIDE)
    assert injected == pytest.approx(gain * density_ * WIDE, rel=0.25)
    assert 10 * math.log10(measured / (gain * density_ * WIDE)) == pytest.approx(0.0, abs=1.0)


def test_jitter_term_matches_its_edges():
    figures = loop.measure(loop.load(TT), clocks=LONG_CLOCKS, signal_bin=LONG_BIN, realizations=(0,))
    # two edges of 10 ps each, over half a period, in 1/128 of the clock's band
    expected = 2 * loop.JITTER ** 2 / (0.25e-6) ** 2 * (2 * spectrum.BAND / FCLK)
    assert figures["jitter_v2"] == pytest.approx(expected, rel=0.35)


# DAC WEIGHT, OFFSET AND GAIN

@pytest.mark.parametrize("error", [0.02, -0.02])
def test_dac_weight_moves_the_density(error):
    level = 0.5
    base = ideal()
    charge = base["dac1"]["charge_ideal_c"]
    changed = ideal(dac1__charge_c=charge * (1 + error))
    shift = density(changed, level) - density(base, level)
    assert shift == pytest.approx(level / (1 + error) - level, abs=1e-3)


@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_ota1_offset_moves_the_density(offset):
    # OTA1's inputs are sumn and sump, so its offset holds the summing node at -offset and adds
    # (1 + Rin1/Rdac1) offset to the input
    shift = density(ideal(ota1__offset_v=offset), 0.2) - density(ideal(), 0.2)
    assert shift == pytest.approx(3 * offset, abs=1e-3)


def test_comparator_offset_leaves_the_density():
    shift = density(ideal(comp__offset_v=20e-3), 0.2) - density(ideal(), 0.2)
    assert abs(shift) < 1e-3


def test_lower_gain_is_worse():
    settings = dict(noise=False, clocks=LONG_CLOCKS, signal_bin=LONG_BIN)
    high = loop.measure(loop.load(TT), **settings)
    blocks = tt()
    blocks["ota1"]["gain_db"] = 10.0
    low = loop.measure(loop.check(blocks), **settings)
    assert low["sndr_db"] < high["sndr_db"] - 5


@pytest.mark.parametrize("gain_db", [20.0, 30.0])
def test_finite_gain_leaks_integrator1(gain_db):
    # DAC1 held off, so int1 decays from 0.2 V through Rin1 || Rdac1 with the time constant of a
    # finite-gain integrator, and DAC2 keeps int2 in range
    blocks = tt()
    blocks["ota1"]["gain_db"] = gain_db
    blocks["ota1"]["offset_v"] = 0.0
    blocks["dac1"]["charge_c"] *= 1e-9
    record = loop.run(loop.Loop.from_blocks(loop.check(blocks)), 41, loop.constant(0.0), state=(0.2, 0.0))
    parallel = 1 / (1 / 451e3 + 1 / 225.5e3)
    load = 1 / (1 / 100e3 + 1 / 451e3)
    gain = 10 ** (gain_db / 20) + load / parallel  # the summing node sits at -int1 / gain
    tau = (gain + 1) * parallel * 9.24e-12
    expected = 0.2 * gain / (gain + 1) * math.exp(-40 * 0.5e-6 / tau)
    assert record.int1[0, 40] == pytest.approx(expected, rel=0.03)


# OTA

def test_ota_balances_at_dc():
    ota = loop.Ota.from_figures(tt()["ota1"], 451e3)
    supplied = 3e-6
    assert ota.rate(supplied / ota.gm, supplied) == pytest.approx(0.0, abs=1e-9)
    assert ota.gm * (1 / (1 / ota.rout + 1 / 451e3)) == pytest.approx(10 ** (70 / 20), rel=1e-9)


@pytest.mark.parametrize("direction", [1, -1])
def test_ota_slews_at_its_limit(direction):
    ota = loop.Ota(omega=1e8, gm=1e-2, k3=0.0, limit=10e-6, rout=1e5, cc=1e-12, offset=0.0)
    v, supplied = direction * 1.0, direction * 2e-6
    rate = ota.rate(v, supplied) + ota.correction(v, supplied)
    assert rate == pytest.approx(direction * (10e-6 - 2e-6) / 1e-12, rel=1e-9)


def test_ota_cubic_term_compresses():
    ota = loop.Ota(omega=1e8, gm=1e-2, k3=-1e5, limit=1.0, rout=1e5, cc=1e-15, offset=0.0)
    supplied = 1e-6  # 0.1 mV at the input
    u = 1e-4
    expected = -1e8 * 1e5 * u ** 3  # first order in k3
    assert ota.correction(0.0, supplied) == pytest.approx(expected, rel=0.01)
    assert ota.correction(0.0, -supplied) == pytest.approx(-expected, rel=0.01)


# AGREEMENT START

def test_agree_counts_from_a_given_state():
    figures = ideal()
    level = 0.3
    bits, x1, x2 = model.simulate(32 + 256, loop.constant(level))
    count = loop.agree(loop.ideal_blocks(), level, -x1[32], x2[32], int(bits[32]))
    assert count == int(bits[32:].sum())
    assert count == pytest.approx(256 * (1 + level) / 2, abs=2)
    assert figures  # blocks of the ideal loop pass the check


def test_agree_sees_a_short_pulse():
    level = 0.3
    blocks = loop.ideal_blocks()
    short = copy.deepcopy(blocks)
    short["dac1"]["charge_c"] *= 1 - 10e-9 / 0.25e-6
    base = loop.agree(blocks, level, 0.0, 0.0, 1, clocks=4096)
    moved = loop.agree(short, level, 0.0, 0.0, 1, clocks=4096)
    assert moved - base == pytest.approx(4096 * (level / 0.96 - level) / 2, abs=3)


@pytest.mark.parametrize("bit", [2, -1, None])
def test_agree_refuses_a_bad_decision(bit):
    with pytest.raises(loop.BlocksError, match="not 0 or 1"):
        loop.agree(loop.ideal_blocks(), 0.3, 0.0, 0.0, bit)


# BAD BLOCK FIGURES

def damaged(damage):
    blocks = tt()
    if damage == "no_rin1":
        del blocks["rin1_ohm"]
    elif damage == "no_ota1":
        del blocks["ota1"]
    elif damage == "no_gain":
        del blocks["ota1"]["gain_db"]
    elif damage == "text":
        blocks["ota1"]["ugbw_hz"] = "15 MHz"
    elif damage == "nan":
        blocks["ci1_f"] = float("nan")
    elif damage == "negative":
        blocks["rdac1_ohm"] = -225.5e3
    elif damage == "zero_charge":
        blocks["dac1"]["charge_ideal_c"] = 0.0
    elif damage == "references":
        blocks["vrefp"], blocks["vrefn"] = 0.4, 1.4
    elif damage == "flicker":
        blocks["ota1"]["noise_1k_v2_hz"] = 1e-16
    elif damage == "boolean":
        blocks["comp"]["hysteresis_v"] = True
    elif damage == "list":
        blocks = [blocks]
    return blocks


@pytest.mark.parametrize("damage, error", [
    ("no_rin1", "lack rin1_ohm"), ("no_ota1", "no group ota1"), ("no_gain", "ota1 lack gain_db"),
    ("text", "ota1.ugbw_hz is '15 MHz'"), ("nan", "ci1_f is nan"), ("negative", "rdac1_ohm .* positive"),
    ("zero_charge", "charge_ideal_c .* positive"), ("references", "not above vrefn"),
    ("flicker", "below the white density"), ("boolean", "hysteresis_v is True"), ("list", "not a JSON object"),
])
def test_bad_blocks_fail(damage, error):
    with pytest.raises(loop.BlocksError, match=error):
        loop.check(damaged(damage))


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "lahmon.loop", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT)


@pytest.mark.parametrize("content", [None, "", "{\"clock_hz\": 2e6", "[]"])
def test_command_fails_on_bad_file(tmp_path, content):
    path = tmp_path / "blocks.json"
    if content is not None:
        path.write_text(content)
    result = command(path, "--clocks", 512, "--bin", 1)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("loop: ")


def test_command_prints_the_terms():
    result = command(TT, "--clocks", 4096, "--bin", 5, "--records", 1)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    for name in ("sndr_db", "snr_db", "quantization_v2", "resistors_v2", "ota1_thermal_v2", "ota1_flicker_v2",
                 "jitter_v2", "total_v2", "int1_peak_v", "int2_peak_v", "ota1_input_peak_v", "step_error_v"):
        assert math.isfinite(float(printed[name])), name


# DAC DELAY

def test_dac2_delay_costs_sndr():
    # A lagged DAC2 pulse is excess delay in the direct path, so the noise shaping weakens.
    prompt = loop.measure(ideal(), noise=False, clocks=LONG_CLOCKS, signal_bin=LONG_BIN, realizations=(0,))
    late = ideal()
    late["dac2"]["delay_s"] = 150e-9
    delayed = loop.measure(late, noise=False, clocks=LONG_CLOCKS, signal_bin=LONG_BIN, realizations=(0,))
    assert delayed["sndr_db"] < prompt["sndr_db"] - 3


def test_dac1_delay_keeps_the_charge():
    # The lag moves each pulse's charge later but loses none, so a DC input keeps its density.
    late = ideal()
    late["dac1"]["delay_s"] = 40e-9
    record = loop.run(loop.Loop.from_blocks(late), 2048, loop.constant(0.3))
    assert record.bits[0][32:].mean() == pytest.approx(0.65, abs=2 / 2016)
