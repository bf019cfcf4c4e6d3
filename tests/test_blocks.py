import math
from pathlib import Path

import numpy as np
import pytest

from lahmon import blocks, wrdata
from lahmon.blocks import BlockError

CASES = Path(__file__).parent / "cases"


# NETLIST TEXT

def test_miller_units_extracted_and_schematic():
    text = (CASES / "blocks_miller.spice").read_text()
    assert blocks.miller_units(text, "ota1") == [(29.31, 29.31)]
    assert blocks.miller_units(text, "ota2") == [(23.0, 23.0)]


@pytest.mark.parametrize("text", [
    "",
    ".subckt ota1 a b\nX1 zero_p outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n.ends\n",      # n side missing
    ".subckt ota1 a b\nX1 zero_p outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"
    "X2 zero_n outn sky130_fd_pr__cap_mim_m3_1 w=20 l=21\n.ends\n",                            # sides differ
    ".subckt ota1 a b\nX1 zero_p outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2\n"
    "X2 zero_n outn sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2\n.ends\n",                        # multiplier
    ".subckt ota1 a b\nX1 zero_p outp sky130_fd_pr__cap_mim_m3_1 w=x l=20\n"
    "X2 zero_n outn sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n.ends\n",                            # garbled
    ".subckt ota1 a b\nX1 zero_p outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n",                 # no .ends
])
def test_miller_units_refuses(text):
    with pytest.raises(BlockError):
        blocks.miller_units(text, "ota1")


def test_echoed_reads_each_name_once():
    log = "Note: x\nrin_a 2.5e-07\nci_im -3e-8\n"
    assert blocks.echoed(log, ["rin_a", "ci_im"], "test") == {"rin_a": 2.5e-7, "ci_im": -3e-8}


@pytest.mark.parametrize("log", ["rin_a 1e-7\n", "rin_a 1e-7\nci_im nan\n", "rin_a 1e-7\nci_im x\n",
                                 "rin_a 1e-7\nrin_a 1e-7\nci_im 1\n"])
def test_echoed_refuses(log):
    with pytest.raises(BlockError):
        blocks.echoed(log, ["rin_a", "ci_im"], "test")


def test_check_log():
    blocks.check_log("deck", "Note: Starting dynamic gmin stepping\nNo. of Data Rows : 3\n")
    for line in ("Error: no such vector iout", "doAnalyses: TRAN:  Timestep too small",
                 "Warning from checkvalid: vector onoise is not available or has zero length."):
        with pytest.raises(BlockError):
            blocks.check_log("deck", "Note: x\n" + line + "\n")


def test_run_deck_refuses_a_missing_output(tmp_path):
    timings = {}
    (tmp_path / "sweep.txt").write_text("v-sweep iout\n0 1\n")
    with pytest.raises(wrdata.WrdataError):
        blocks.run_deck(str(tmp_path), "empty", "* writes nothing\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", ["sweep.txt"], timings)
    assert "empty" in timings


def test_run_deck_refuses_a_deck_in_error(tmp_path):
    deck = "* unknown vector\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(BlockError):
        blocks.run_deck(str(tmp_path), "wrong", deck, [], {})


def test_column():
    with pytest.raises(BlockError):
        blocks.column({"iout": np.zeros(3)}, "vout", "test")


# OTA SWEEPS

def curve(offset=0.2e-3, gm=0.03, g3=0.0, limit=40e-6, low=None):
    """iout against vid: gm v + g3 v^3 near the offset, limited by tanh to +limit and -low."""
    low = limit if low is None else low
    vid = np.linspace(-30e-3, 30e-3, 60001)
    v = vid - offset
    linear = gm * v + g3 * v ** 3
    iout = np.where(linear > 0, limit * np.tanh(linear / limit), low * np.tanh(linear / low))
    return vid, iout


def test_crossing_finds_the_offset_either_way():
    vid, iout = curve(offset=0.2e-3)
    assert blocks.crossing(vid, iout) == pytest.approx(0.2e-3, abs=1e-8)
    assert blocks.crossing(vid, -iout) == pytest.approx(0.2e-3, abs=1e-8)


@pytest.mark.parametrize("y", [[1.0, 2.0, 3.0], [1.0, -1.0, 1.0], [-1.0, np.nan, 1.0]])
def test_crossing_refuses(y):
    with pytest.raises(BlockError):
        blocks.crossing([0.0, 1.0, 2.0], y)


def test_current_limit_takes_the_weaker_direction_in_both_orders():
    vid, iout = curve(limit=40e-6, low=30e-6)
    assert blocks.current_limit(vid, iout) == pytest.approx(30e-6, rel=1e-3)
    vid, iout = curve(limit=30e-6, low=40e-6)
    assert blocks.current_limit(vid, iout) == pytest.approx(30e-6, rel=1e-3)


def test_current_limit_refuses_a_sweep_without_the_limit():
    vid = np.linspace(-1e-3, 1e-3, 101)
    with pytest.raises(BlockError):
        blocks.current_limit(vid, 0.03 * vid)


def test_cubic_fit_recovers_gm_and_g3():
    for g3 in (-2000.0, 2000.0):
        vid, iout = curve(offset=-0.1e-3, gm=0.03, g3=g3, limit=1.0)
        span = 0.5e-3
        inside = np.abs(vid + 0.1e-3) <= 0.6e-3
        gm, fitted = blocks.cubic_fit(vid[inside], iout[inside], -0.1e-3, span)
        assert gm == pytest.approx(0.03, rel=1e-6)
        assert fitted == pytest.approx(g3, rel=1e-3)


def test_fit_span_interpolates_the_level():
    vid = np.linspace(-2e-3, 2e-3, 5)
    iout = 0.01 * vid
    # 10 % of 10 uA is reached 0.1 mV from the offset, between the offset and the first point
    assert blocks.fit_span(vid, iout, 0.0, 10e-6) == pytest.approx(0.1e-3)
    # the nearer side sets the span
    assert blocks.fit_span(vid, np.where(vid > 0, 2 * iout, iout), 0.0, 10e-6) == pytest.approx(0.05e-3)


def test_cubic_fit_refuses_too_few_points():
    with pytest.raises(BlockError):
        blocks.cubic_fit([0.0, 1e-4, 2e-4, 3e-4, 4e-4], [0, 1, 2, 3, 4], 0.0, 5e-4)


def test_output_resistance():
    vod = np.linspace(-1.2, 1.2, 49)
    iout = -vod / 150e3 + 1e-9
    assert blocks.output_resistance(vod, iout) == pytest.approx(150e3, rel=1e-9)
    with pytest.raises(BlockError):
        blocks.output_resistance(vod, -iout)


def knee(line, upper, lower):
    """Linear up to a knee on each side, then 0.9 of the slope."""
    return np.where(line > upper, upper + 0.9 * (line - upper),
                    np.where(line < -lower, -lower + 0.9 * (line + lower), line))


def test_swing_where_the_output_leaves_one_percent():
    # beyond a knee at 0.3 V the line is left by 1 % where 0.1 (A v - 0.3) = 0.01 A v, so vod = 0.33 V
    vid = np.linspace(-1e-3, 1e-3, 20001)
    line = 4000 * vid
    assert blocks.swing(vid, knee(line, 0.3, 0.5)) == pytest.approx(0.33, rel=1e-3)
    assert blocks.swing(vid, knee(line, 0.5, 0.3)) == pytest.approx(0.33, rel=1e-3)
    assert blocks.swing(vid, knee(line, 0.6, 0.6)) == pytest.approx(0.66, rel=1e-3)


def test_swing_refuses_a_linear_sweep():
    vid = np.linspace(-1e-3, 1e-3, 201)
    with pytest.raises(BlockError):
        blocks.swing(vid, 1000 * vid)


# PASSIVES

def test_passive_figures():
    values = {}
    for cell, rin, rdac, ci in ((1, 451e3, 225.5e3, 9.24e-12), (2, 451e3, 938e3, 2.77e-12)):
        values[f"in{cell}p_a"] = 0.1 / rin
        values[f"in{cell}n_a"] = -0.1 / rin
        values[f"dac{cell}p_a"] = 0.1 / rdac
        values[f"dac{cell}n_a"] = -0.1 / rdac
        omega = 2 * math.pi * blocks.PASSIVE_FREQUENCY
        values[f"sum{cell}p_im"] = omega * ci
        values[f"sum{cell}n_im"] = -omega * ci
        values[f"senseb{cell}_im"] = omega * 1.8e-12 / cell
    figures = blocks.passive_figures(values)
    assert figures["rin1_ohm"] == pytest.approx(451e3)
    assert figures["rdac1_ohm"] == pytest.approx(225.5e3)
    assert figures["rdac2_ohm"] == pytest.approx(938e3)
    assert figures["ci1_f"] == pytest.approx(9.24e-12)
    assert figures["ci2_f"] == pytest.approx(2.77e-12)
    assert figures["cc1_f"] == pytest.approx(1.8e-12)
    assert figures["cc2_f"] == pytest.approx(0.9e-12)

    values["in1n_a"] = 0.1 / 451e3
    with pytest.raises(BlockError):
        blocks.passive_figures(values)
    values["in1n_a"] = -0.05 / 451e3
    with pytest.raises(BlockError):
        blocks.passive_figures(values)


def test_capacitance_sign():
    with pytest.raises(BlockError):
        blocks.capacitance(1e4, -1e-7, 1, "test")


# NOISE

def test_resistor_noise_known_answer():
    # 8 k T (Rin + Rin^2 / Rdac) at 27 C, both sides referred to the differential input
    expected = 8 * 1.380649e-23 * 300.15 * (451e3 + 451e3 ** 2 / 225.5e3)
    assert blocks.resistor_noise(451e3, 225.5e3, 27.0) == pytest.approx(expected, rel=1e-12)
    assert blocks.resistor_noise(451e3, 225.5e3, 27.0) == pytest.approx(4.4836e-14, rel=1e-3)
    assert blocks.resistor_noise(451e3, 225.5e3, 85.0) / blocks.resistor_noise(451e3, 225.5e3, -40.0) \
        == pytest.approx(358.15 / 233.15)


def spectrum(own_white=2e-16, corner=3e3, resistor=4.5e-14):
    freq = np.logspace(1, 7, 61)
    own = own_white * (1 + corner / freq)
    to_output = 1 / (2j * math.pi * freq * 451e3 * 9.24e-12)
    noise_gain = 1 + 3 * to_output / 1
    onoise = np.sqrt(own * np.abs(noise_gain) ** 2 + resistor * np.abs(to_output) ** 2)
    return freq, onoise, to_output, noise_gain, own


def test_ota_noise_removes_the_resistors():
    freq, onoise, to_output, noise_gain, own = spectrum()
    density = blocks.ota_noise(freq, onoise, to_output, noise_gain, 4.5e-14)
    assert density == pytest.approx(own, rel=1e-9)
    assert blocks.density_at(freq, density, 1e3) == pytest.approx(2e-16 * 4, rel=1e-3)
    assert blocks.white_level(freq, density) == pytest.approx(2e-16 * (1 + 3e3 / 1e6), rel=1e-3)


def test_ota_noise_refuses_silent_resistors():
    # resistors that make no noise leave the subtraction below zero
    freq, onoise, to_output, noise_gain, _ = spectrum(resistor=0.0)
    with pytest.raises(BlockError):
        blocks.ota_noise(freq, onoise, to_output, noise_gain, 4.5e-14)


def test_ota_noise_refuses_unequal_arrays():
    freq, onoise, to_output, noise_gain, _ = spectrum()
    with pytest.raises(BlockError):
        blocks.ota_noise(freq, onoise[:-1], to_output, noise_gain, 4.5e-14)


def test_density_outside_the_sweep():
    with pytest.raises(BlockError):
        blocks.density_at([1e4, 1e5], [1.0, 1.0], 1e3)


# COMPARATOR

def test_trip_point():
    inputs = [0.0, 1e-3, 0.5e-3, 0.75e-3, 0.625e-3]
    decisions = [0, 1, 0, 1, 1]
    trip, resolution = blocks.trip_point(inputs, decisions)
    assert trip == pytest.approx(0.5625e-3)
    assert resolution == pytest.approx(0.125e-3)


@pytest.mark.parametrize("decisions", [[0, 0, 0], [1, 1, 1], [1, 0, 1], [0, 2, 1]])
def test_trip_point_refuses(decisions):
    with pytest.raises(BlockError):
        blocks.trip_point([0.0, 1e-3, 2e-3], decisions)


def search_record(offset, hysteresis, vdd=1.8, preset_wrong=False):
    """Sampled vid and q of a model comparator that favours its last decision by hysteresis."""
    plan = blocks.search_plan(6)
    step = 5e-9
    time_axis = np.arange(0, blocks.CLOCK_RISE + blocks.PERIOD * len(plan) + 200e-9, step)
    vid = np.zeros_like(time_axis)
    q = np.zeros_like(time_axis)
    tests = {"test_high": iter(np.linspace(-0.25e-3, 0.25e-3, 6) + offset),
             "test_low": iter(np.linspace(-0.25e-3, 0.25e-3, 6)[::-1] + offset)}
    last = 1
    for k, role in enumerate(plan):
        edge = blocks.CLOCK_RISE + k * blocks.PERIOD
        value = {"high": 0.8, "low": -0.8}.get(role)
        if value is None:
            value = next(tests[role])
        trip = offset - hysteresis / 2 if last else offset + hysteresis / 2
        last = int(value > trip)
        if preset_wrong and role == "low":
            last = 1
        span = (time_axis >= edge - 240e-9) & (time_axis < edge + 260e-9)
        vid[span] = value
        q[time_axis >= edge + 2e-9] = last * vdd
    return time_axis, vid, q, plan


@pytest.mark.parametrize("hysteresis", [0.3e-3, -0.3e-3])
def test_comparator_figures(hysteresis):
    time_axis, vid, q, plan = search_record(1.2e-3, hysteresis)
    figures = blocks.comparator_figures(time_axis, vid, q, 1.8, plan)
    resolution = 0.1e-3
    assert figures["resolution_v"] == pytest.approx(resolution, rel=1e-6)
    assert figures["offset_v"] == pytest.approx(1.2e-3, abs=resolution)
    assert figures["hysteresis_v"] == pytest.approx(hysteresis, abs=resolution)


@pytest.mark.parametrize("hysteresis", [-0.1e-3, -0.05e-3, 0.05e-3])
def test_comparator_hysteresis_within_resolution_reads_zero(hysteresis):
    time_axis, vid, q, plan = search_record(1.2e-3, hysteresis)
    figures = blocks.comparator_figures(time_axis, vid, q, 1.8, plan)
    assert figures["resolution_v"] == pytest.approx(0.1e-3, rel=1e-6)
    assert figures["hysteresis_v"] == 0.0
    assert figures["offset_v"] == pytest.approx(1.2e-3, abs=0.1e-3)


def test_comparator_refuses_a_wrong_preset():
    time_axis, vid, q, plan = search_record(0.0, 0.0, preset_wrong=True)
    with pytest.raises(BlockError):
        blocks.comparator_figures(time_axis, vid, q, 1.8, plan)


def test_comparator_refuses_a_short_record_and_a_level_between():
    time_axis, vid, q, plan = search_record(0.0, 0.0)
    with pytest.raises(BlockError):
        blocks.comparator_figures(time_axis[:-130], vid[:-130], q[:-130], 1.8, plan)
    with pytest.raises(BlockError):
        blocks.comparator_figures(time_axis, vid, 0.5 * q, 1.8, plan)


def test_search_plan():
    plan = blocks.search_plan(2)
    assert plan == ["high", "high", "test_high", "low", "test_low", "high", "test_high", "low", "test_low"]


# DAC

def test_pulse_charges_and_signs():
    time_axis = np.linspace(0, 2e-6, 4001)
    period = blocks.PERIOD
    bits = [1, 0, 0, 1]
    current = np.zeros_like(time_axis)
    for k, bit in enumerate(bits):
        pulse = (time_axis >= k * period + period / 2) & (time_axis < (k + 1) * period)
        current[pulse] = (2.2e-6 if bit else -2.2e-6)
    windows = [(k * period + 0.4 * period, (k + 1) * period + 0.4 * period) for k in range(3)]
    windows.append((3 * period + 0.4 * period, 2e-6))
    charges = blocks.pulse_charges(time_axis, current, windows)
    assert charges == pytest.approx([0.55e-12, -0.55e-12, -0.55e-12, 0.55e-12], rel=2e-3)
    with pytest.raises(BlockError):
        blocks.pulse_charges(time_axis, current, [(1e-6, 3e-6)])


def test_dac_charge_keeps_windows_after_a_pulse_of_the_same_sign():
    # a tail of 0.02 pC leaks into the next window, so a change of sign loses 0.04 pC
    bits = [1, 1, 0, 0, 1, 1, 0]
    charges = [1.0e-12, -0.96e-12, -1.0e-12, 0.96e-12, 1.0e-12, -0.96e-12]
    assert blocks.dac_charge(charges, bits) == pytest.approx(1.0e-12)
    assert blocks.dac_charge([-c for c in charges], [1 - b for b in bits]) == pytest.approx(1.0e-12)


@pytest.mark.parametrize("charges, bits", [
    ([-1e-12, 1e-12, 1e-12], [1, 1, 0, 0]),     # signs swapped
    ([1e-12, -1e-12], [1, 1, 0, 0]),            # a window missing
    ([1e-12, -1e-12, 1e-12], [1, 1, 0, 1]),     # no repeated 0
    ([1e-12, 0.0, -1e-12], [1, 1, 0, 0]),       # no charge
])
def test_dac_charge_refuses(charges, bits):
    with pytest.raises(BlockError):
        blocks.dac_charge(charges, bits)


def lagged_pulses(bits, tau, lead=20e-9, step=0.5e-9):
    """Current of RZ pulses in [T/2, T] after each rising edge at t = k T, through a first-order lag."""
    period = blocks.PERIOD
    time_axis = np.arange(0, (len(bits) + 1) * period, step)
    ideal = np.zeros_like(time_axis)
    for k, bit in enumerate(bits):
        on = (time_axis >= k * period + period / 2) & (time_axis < (k + 1) * period)
        ideal[on] = 1e-6 if bit else -1e-6
    current = np.zeros_like(ideal)
    for n in range(1, len(ideal)):
        current[n] = current[n - 1] + (ideal[n - 1] - current[n - 1]) * (1 - np.exp(-step / tau)) if tau else ideal[n]
    windows = [(k * period + period / 2 - lead, (k + 1) * period + period / 2 - lead) for k in range(1, len(bits) - 1)]
    return time_axis, current, windows


@pytest.mark.parametrize("tau", [0.0, 20e-9, 40e-9])
def test_dac_delay_of_a_lag(tau):
    bits = [1, 1, 0, 0, 1, 1, 0, 0]
    time_axis, current, windows = lagged_pulses(bits, tau)
    delay = blocks.dac_delay(time_axis, current, windows, bits[:-1], 20e-9)
    assert delay == pytest.approx(tau, abs=1e-9)


def test_dac_delay_either_sign():
    bits = [0, 0, 1, 1, 0, 0, 1, 1]
    time_axis, current, windows = lagged_pulses(bits, 30e-9)
    assert blocks.dac_delay(time_axis, current, windows, bits[:-1], 20e-9) == pytest.approx(30e-9, abs=1e-9)


def test_dac_delay_refuses():
    bits = [1, 1, 0, 0, 1, 1, 0, 0]
    time_axis, current, windows = lagged_pulses(bits, 20e-9)
    with pytest.raises(BlockError, match="wrong sign"):
        blocks.dac_delay(time_axis, -current, windows, bits[:-1], 20e-9)
    with pytest.raises(BlockError, match="no pulse"):
        blocks.dac_delay(time_axis, current, windows[:1], [1, 0], 20e-9)


# PRINTED FIGURES

def test_lines():
    figures = {"corner": "tt", "vdd": 1.8, "rin1_ohm": 451009.1, "ota1": {"gain_db": 71.64889},
               "comp": {"offset_v": -2e-6}}
    assert blocks.lines(figures) == ["rin1_ohm = 451009", "ota1_gain_db = 71.6489", "comp_offset_v = -2e-06"]
