import numpy as np
import pytest

from lahmon import loopgain
from lahmon.loopgain import LoopError
from lahmon.wrdata import WrdataError

FREQ = np.logspace(0, 9, 9 * 20 + 1)


def integrator_with_pole(unity_hz, margin_deg):
    """Loop fa / (s (1 + s/p)): unity at unity_hz with the given margin, exactly."""
    pole = unity_hz / np.tan(np.radians(90 - margin_deg))
    gain = unity_hz * np.hypot(1, unity_hz / pole)
    s = 1j * FREQ
    return gain / (s * (1 + s / pole))


def integrator_with_delay(unity_hz, margin_deg):
    """Loop fa e^(-s tau) / s: any margin, also beyond 180 deg of lag."""
    delay = np.radians(90 - margin_deg) / (2 * np.pi * unity_hz)
    return unity_hz / (1j * FREQ) * np.exp(-2j * np.pi * FREQ * delay)


def loop_without_integrator(unity_hz, margin_deg, first_pole=1e3):
    """Loop k / ((1 + s/p1)(1 + s/p2)), as a CM loop: unity at unity_hz with the given margin."""
    second = unity_hz / np.tan(np.radians(180 - margin_deg) - np.arctan(unity_hz / first_pole))
    gain = np.hypot(1, unity_hz / first_pole) * np.hypot(1, unity_hz / second)
    s = 1j * FREQ
    return gain / ((1 + s / first_pole) * (1 + s / second))


def right_half_plane_pair(natural_hz, damping=0.5):
    """All-pass with a pair of right-half-plane poles: gain 1, phase rising from 0 to 360 deg."""
    x = FREQ / natural_hz
    return (1 - x ** 2 + 2j * damping * x) / (1 - x ** 2 - 2j * damping * x)


def pair_phase_deg(at_hz, natural_hz, damping=0.5):
    x = at_hz / natural_hz
    return 2 * np.degrees(np.arctan2(2 * damping * x, 1 - x ** 2))


def write_wrdata(path, columns):
    names, rows = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            rows += [values.real, values.imag]
        else:
            names.append(name)
            rows.append(values)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in np.array(rows).T:
            handle.write(" " + " ".join(f"{x:.12e}" for x in row) + "\n")


# ANALYTIC LOOPS
def test_two_pole_loop_unity_and_margin():
    loop = integrator_with_pole(10e6, 60)
    assert loopgain.unity_frequency(FREQ, loop) == pytest.approx(10e6, rel=0.01)
    assert loopgain.phase_margin(FREQ, loop) == pytest.approx(60, abs=0.5)


def test_twice_the_gain_moves_the_crossing():
    loop = 2 * integrator_with_pole(10e6, 60)
    assert loopgain.unity_frequency(FREQ, loop) > 14e6
    assert loopgain.phase_margin(FREQ, loop) < 50


def test_gain_at_ten_hertz():
    s = 1j * FREQ
    loop = 10 ** (70 / 20) / ((1 + s / 1e3) * (1 + s / 20e6))
    assert loopgain.gain_db(FREQ, loop) == pytest.approx(70, abs=0.01)
    assert loopgain.gain_db(FREQ, loop, at=1e4) == pytest.approx(70 - 20.04, abs=0.05)


def test_margin_beyond_180_deg_of_lag():
    loop = integrator_with_delay(5e6, -20)
    assert loopgain.phase_margin(FREQ, loop) == pytest.approx(-20, abs=0.5)


def test_phase_wraps_are_followed():
    loop = integrator_with_delay(5e6, 35)
    assert loopgain.phase_margin(FREQ, loop) == pytest.approx(35, abs=0.5)


def test_wrong_sign_raises():
    with pytest.raises(LoopError, match="wrong sign"):
        loopgain.phase_margin(FREQ, -integrator_with_pole(10e6, 60))
    s = 1j * FREQ
    with pytest.raises(LoopError, match="wrong sign"):
        loopgain.phase_margin(FREQ, -3000 / ((1 + s / 1e3) * (1 + s / 20e6)))


def test_right_half_plane_pair_is_read_360_deg_lower():
    loop = loop_without_integrator(1e6, 60) * right_half_plane_pair(2e3)
    expected = 60 + pair_phase_deg(1e6, 2e3) - 360
    assert 59 < expected < 60
    assert loopgain.phase_margin(FREQ, loop) == pytest.approx(expected, abs=0.05)
    assert loopgain.phase_margin(FREQ, loop_without_integrator(1e6, 60)) == pytest.approx(60, abs=0.05)


def test_right_half_plane_pair_with_wrong_sign_raises():
    with pytest.raises(LoopError, match="wrong sign"):
        loopgain.phase_margin(FREQ, -loop_without_integrator(1e6, 60) * right_half_plane_pair(2e3))


def test_lag_beyond_180_deg_without_integrator_stays_negative():
    delay = np.radians(260) / 1e6
    loop = loop_without_integrator(1e6, 60) * np.exp(-1j * FREQ * delay)
    assert loopgain.phase_margin(FREQ, loop) == pytest.approx(-200, abs=0.5)


def test_worst_of_two_loops_in_both_orders():
    good = (FREQ, integrator_with_pole(10e6, 60))
    poor = (FREQ, integrator_with_pole(3e6, 45))
    assert loopgain.worst_margin([good, poor]) == pytest.approx(45, abs=0.5)
    assert loopgain.worst_margin([poor, good]) == pytest.approx(45, abs=0.5)


def test_gain_margin_at_the_first_phase_crossing():
    loop = integrator_with_delay(5e6, 35)
    delay = np.radians(90 - 35) / (2 * np.pi * 5e6)
    crossing = 1 / (4 * delay)  # -90 deg of the integrator and -90 deg of delay
    expected = 20 * np.log10(crossing / 5e6)
    assert loopgain.gain_margin(FREQ, loop) == pytest.approx(expected, abs=0.1)
    assert loopgain.gain_margin(FREQ, 2 * loop) == pytest.approx(expected - 6.02, abs=0.1)


def dipping_loop(first_db, second_db):
    """Falling gain whose phase dips through -180 deg near 30 MHz and again near 300 MHz."""
    logf = np.log10(FREQ)
    phase = (-90 - 130 * np.exp(-((logf - np.log10(30e6)) / 0.15) ** 2)
             - 130 * np.exp(-((logf - np.log10(300e6)) / 0.15) ** 2))
    level = np.interp(logf, [0, 6.8, 7.2, 7.8, 8.2, 9], [120, 10, -first_db, -first_db, -second_db, -second_db])
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


def test_gain_margin_picks_the_least_in_both_orders():
    assert loopgain.gain_margin(FREQ, dipping_loop(8, 20)) == pytest.approx(8, abs=0.2)
    assert loopgain.gain_margin(FREQ, dipping_loop(20, 8)) == pytest.approx(8, abs=0.2)


def test_gain_margin_below_unity_is_negative():
    assert loopgain.gain_margin(FREQ, 10 * dipping_loop(8, 20)) == pytest.approx(-12, abs=0.2)


def test_gain_margin_without_a_crossing_raises():
    with pytest.raises(LoopError, match="-180"):
        loopgain.gain_margin(FREQ, integrator_with_pole(10e6, 60))


def test_peak_in_both_orders():
    s = 1j * FREQ
    assert loopgain.peak_db(FREQ, 0.1 / (1 + s / 1e3)) == pytest.approx(-20, abs=0.01)
    rising = 0.1 * (1 + s / 1e3) / (1 + s / 1e6)
    assert loopgain.peak_db(FREQ, rising) == pytest.approx(40, abs=0.1)
    with pytest.raises(LoopError):
        loopgain.peak_db(FREQ, np.zeros_like(FREQ, dtype=complex))


def test_loop_that_never_crosses_raises():
    with pytest.raises(LoopError, match="never falls"):
        loopgain.unity_frequency(FREQ, 0.5 * np.ones_like(FREQ, dtype=complex))
    with pytest.raises(LoopError, match="never falls"):
        loopgain.phase_margin(FREQ, 1e3 * np.ones_like(FREQ, dtype=complex))


def test_no_loops_and_bad_arrays_raise():
    with pytest.raises(LoopError):
        loopgain.worst_margin([])
    with pytest.raises(LoopError):
        loopgain.unity_frequency(FREQ[::-1], integrator_with_pole(10e6, 60))
    with pytest.raises(LoopError):
        loopgain.unity_frequency(FREQ[:-1], integrator_with_pole(10e6, 60))
    bad = integrator_with_pole(10e6, 60)
    bad[5] = np.nan
    with pytest.raises(LoopError):
        loopgain.unity_frequency(FREQ, bad)
    with pytest.raises(LoopError, match="outside"):
        loopgain.gain_db(FREQ, integrator_with_pole(10e6, 60), at=0.1)


# INJECTION ALGEBRA
def network(freq):
    """Amplifier side Z_B, network side Z_A and the network's gain G at the break."""
    s = 2j * np.pi * freq
    z_b = 1 / (s * 2e-12)
    z_a = 150e3 / (1 + s * 150e3 * 9e-12)
    g = 3000 / ((1 + s / 3e3) * (1 + s / 40e6))
    return z_a, z_b, g


def test_double_injection_recovers_the_loaded_loop():
    z_a, z_b, g = network(FREQ)
    ratio = z_a / z_b
    dm_v = 1 / (1 + g + ratio)
    dm_i = (1 + g) / (1 + g + ratio)
    expected = g * z_b / (z_a + z_b)
    assert np.allclose(loopgain.double_injection(dm_v, dm_i), expected, rtol=1e-9)
    voltage_only = (1 - dm_v) / dm_v
    assert not np.allclose(voltage_only, expected, rtol=0.05)


def test_zero_in_injection_data_raises():
    with pytest.raises(LoopError):
        loopgain.double_injection(np.zeros(3), np.zeros(3))


# COMMON-MODE STEP
STEP_TIME = np.linspace(0, 8e-6, 1601)
STEP_IN = 0.9 + 0.02 * (STEP_TIME >= 1e-6)


def test_settling_step_passes():
    response = 0.903 + 0.02 * (STEP_TIME >= 1e-6) * (1 - np.exp(-(STEP_TIME - 1e-6) / 0.3e-6))
    assert loopgain.check_cm_step(STEP_TIME, STEP_IN, response) == pytest.approx(1.0, abs=0.01)


def test_ringing_step_raises():
    late = STEP_TIME - 1e-6
    response = 0.903 + 0.02 * (STEP_TIME >= 1e-6) * (1 - np.cos(2 * np.pi * late / 1e-6))
    with pytest.raises(LoopError, match="still moves"):
        loopgain.check_cm_step(STEP_TIME, STEP_IN, response)


def test_output_that_does_not_follow_raises():
    half = 0.903 + 0.01 * (STEP_TIME >= 1e-6)
    with pytest.raises(LoopError, match="times the step"):
        loopgain.check_cm_step(STEP_TIME, STEP_IN, half)
    with pytest.raises(LoopError, match="times the step"):
        loopgain.check_cm_step(STEP_TIME, STEP_IN, 1.8 - STEP_IN)


def test_missing_step_raises():
    with pytest.raises(LoopError, match="no step"):
        loopgain.check_cm_step(STEP_TIME, 0.9 * np.ones_like(STEP_TIME), 0.9 * np.ones_like(STEP_TIME))


# BENCH FILES
def bench_files(directory, loop_margin=60, cm_margin=70):
    z_a, z_b, _ = network(FREQ)
    ratio = z_a / z_b
    forward = 3000 / (1 + 1j * FREQ / 6e3)

    # voltage and current runs that give back `loop` at this Z_A/Z_B
    loop = integrator_with_pole(15e6, loop_margin) * np.exp(-2j * np.pi * FREQ * 2e-9)
    gain = loop * (1 + ratio)
    dm_v = 1 / (1 + gain + ratio)
    dm_i = (1 + gain) / (1 + gain + ratio)

    # the CMFB loop at the sense gate, with the right-half-plane pair of the loop through Ci
    cm = loop_without_integrator(1e6, cm_margin) * right_half_plane_pair(2e3)
    cm_gain = cm * (1 + ratio)

    # the input CM loop, 0.05 through Ci and the tail, at the gates
    input_gain = 0.05 * (1 + ratio)
    write_wrdata(directory / loopgain.TRACE, {
        "frequency": FREQ, "dm_v": dm_v, "dm_i": dm_i,
        "ota_in": np.full(FREQ.shape, 1e-3 + 0j), "ota_out": 1e-3 * forward,
        "sense_v": 1 / (1 + cm_gain + ratio), "sense_i": (1 + cm_gain) / (1 + cm_gain + ratio),
        "cm_v": 1 / (1 + input_gain + ratio), "cm_i": (1 + input_gain) / (1 + input_gain + ratio),
    })
    response = 0.903 + 0.02 * (STEP_TIME >= 1e-6) * (1 - np.exp(-(STEP_TIME - 1e-6) / 0.3e-6))
    write_wrdata(directory / loopgain.STEP, {"time": STEP_TIME, "cm_in": STEP_IN, "cm_out": response})


def test_figures_from_files(tmp_path):
    bench_files(tmp_path)
    values = loopgain.figures(tmp_path)
    assert values["gain_db"] == pytest.approx(20 * np.log10(3000), abs=0.01)
    assert values["ugbw_mhz"] == pytest.approx(3000 * 6e3 / 1e6, rel=0.01)
    assert values["pm_deg"] == pytest.approx(60 - 360 * 15e6 * 2e-9, abs=0.5)
    assert values["cm_pm_deg"] == pytest.approx(70 + pair_phase_deg(1e6, 2e3) - 360, abs=0.05)
    assert values["cm_input_db"] == pytest.approx(20 * np.log10(0.05), abs=0.01)
    loop = integrator_with_pole(15e6, 60) * np.exp(-2j * np.pi * FREQ * 2e-9)
    assert values["gm_db"] == pytest.approx(loopgain.gain_margin(FREQ, loop), abs=0.01)
    assert 5 < values["gm_db"] < 40


def test_missing_files_raise(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        loopgain.figures(tmp_path)
    bench_files(tmp_path)
    (tmp_path / loopgain.STEP).unlink()
    with pytest.raises(WrdataError, match="no such file"):
        loopgain.figures(tmp_path)


def test_empty_file_raises(tmp_path):
    bench_files(tmp_path)
    (tmp_path / loopgain.TRACE).write_text("")
    with pytest.raises(WrdataError):
        loopgain.figures(tmp_path)


def test_garbled_file_raises(tmp_path):
    bench_files(tmp_path)
    trace = tmp_path / loopgain.TRACE
    lines = trace.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    trace.write_text("\n".join(lines) + "\n")
    with pytest.raises(WrdataError):
        loopgain.figures(tmp_path)


def test_truncated_row_raises(tmp_path):
    bench_files(tmp_path)
    trace = tmp_path / loopgain.TRACE
    text = trace.read_text()
    trace.write_text(text[: len(text) // 2])
    with pytest.raises(WrdataError):
        loopgain.figures(tmp_path)


def test_missing_column_raises(tmp_path):
    bench_files(tmp_path)
    trace = tmp_path / loopgain.TRACE
    lines = trace.read_text().splitlines()
    lines[0] = lines[0].replace("sense_i", "sense_x")
    trace.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopError, match="no column sense_i"):
        loopgain.figures(tmp_path)
