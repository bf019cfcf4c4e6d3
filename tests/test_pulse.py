import numpy as np
import pytest

from lahmon import loop, pulse
from lahmon.density import MeasureError
from lahmon.wrdata import WrdataError
from test_agree import corner_blocks

PARAMS = {"vdd": 1.8, "fclk": 2e6, "t_first": 1.0005e-6, "n_open": 20, "n_flip": 22, "n_clocks": 31}
START = (-0.05, 0.08)  # int1 and int2 at clock n_open, V differential
STEP = 5e-9


def model_states(figures, flip, params=PARAMS, start=START):
    """int1 and int2 of the loop model at every edge from n_open, bits forced to the bench's pattern."""
    record = loop.run(loop.Loop.from_blocks(figures), int(params["n_clocks"]) - int(params["n_open"]),
                      loop.constant(0.0), state=start, bits=pulse.pattern(params, flip))
    return record.int1[0], record.int2[0]


def write_trace(path, int1, int2, params=PARAMS, clock=True):
    """A trace whose int1 and int2 hold the given values at the edges from n_open on. They step half
    a period after each edge, so every edge sees a flat level."""
    period = 1 / params["fclk"]
    end = params["t_first"] + (params["n_clocks"] + 0.25) * period
    time = np.arange(0, end + STEP / 2, STEP)
    phase = (time - params["t_first"]) / period
    clk = np.where((phase >= 0) & (phase % 1 < 0.5), params["vdd"], 0.0) if clock else np.zeros_like(time)
    index = np.clip(np.floor(phase + 0.5).astype(int) - int(params["n_open"]), 0, len(int1) - 1)
    columns = {"time": time, "clk": clk, "int1p": 0.9 + np.asarray(int1)[index] / 2,
               "int1n": 0.9 - np.asarray(int1)[index] / 2, "int2p": 0.9 + np.asarray(int2)[index] / 2,
               "int2n": 0.9 - np.asarray(int2)[index] / 2}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_params(folder, params):
    """The bench's params.txt, one key = value a line."""
    with open(folder / "params.txt", "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} = {value}\n")


def write_bench(folder, figures, params=PARAMS, extra=None, clock=True):
    """Both runs of the bench as the model gives them; extra adds (run, integrator, clock, volts)."""
    for flip, name in enumerate(pulse.TRACES):
        int1, int2 = (values.copy() for values in model_states(figures, flip, params))
        for run, integrator, clock_index, volts in extra or ():
            if run == flip:
                (int1 if integrator == 1 else int2)[clock_index - int(params["n_open"])] += volts
        write_trace(folder / name, int1, int2, params, clock)
    write_params(folder, params)
    return folder


# KNOWN ANSWERS

def test_ideal_loop_response():
    # A 1 drives int1 up by a1 (0.12 V) over the pulse half, and int2 down by a2 (0.096 V) plus c1 (0.4)
    # of int1's ramp over that half (0.012 V), then by c1 of int1 each clock after.
    int1, int2 = pulse.model_response(corner_blocks(), PARAMS, START)
    assert len(int1) == len(int2) == 8
    assert int1[0] == pytest.approx(0.12, rel=0.02)
    assert int1[1] == pytest.approx(0.12, rel=0.02)
    assert int2[0] == pytest.approx(-0.108, rel=0.03)
    assert int2[1] - int2[0] == pytest.approx(-0.4 * 0.12, rel=0.03)


def test_transistors_equal_to_the_model(tmp_path):
    figures = corner_blocks()
    result = pulse.measure(write_bench(tmp_path, figures), figures)
    assert result["pulse_err_mv"] == pytest.approx(0, abs=1e-6)
    assert result["pulse_clocks"] == 8
    assert result["pulse_int1_1_v"] == pytest.approx(result["pulse_int1_1_model_v"], abs=1e-9)
    assert result["pulse_int1_1_v"] == pytest.approx(0.12, rel=0.02)


def test_half_the_difference_with_the_sign_of_a_one(tmp_path):
    # 4 mV more on int2 of the flipped run at clock 25 lowers the response there by 2 mV.
    figures = corner_blocks()
    folder = write_bench(tmp_path, figures, extra=[(1, 2, 25, 0.004)])
    result = pulse.measure(folder, figures)
    assert result["pulse_int2_err_mv"] == pytest.approx(2.0, abs=1e-3)
    assert result["pulse_int1_err_mv"] == pytest.approx(0, abs=1e-6)
    assert result["pulse_int2_3_v"] == pytest.approx(result["pulse_int2_3_model_v"] - 0.002, abs=1e-6)


def test_the_model_is_the_one_given(tmp_path):
    # The same traces against a model whose DAC1 lags by 20 ns differ on int1's first sample.
    figures = corner_blocks()
    folder = write_bench(tmp_path, figures)
    lagging = corner_blocks(dac1=dict(figures["dac1"], delay_s=20e-9))
    result = pulse.measure(folder, lagging)
    assert result["pulse_int1_err_mv"] > 2
    assert result["pulse_int1_1_model_v"] < result["pulse_int1_1_v"]


@pytest.mark.parametrize("first, second", [(0.003, 0.001), (0.001, 0.003)])
def test_worst_of_both_integrators(tmp_path, first, second):
    figures = corner_blocks()
    folder = write_bench(tmp_path, figures, extra=[(0, 1, 24, 2 * first), (0, 2, 27, 2 * second)])
    result = pulse.measure(folder, figures)
    assert result["pulse_int1_err_mv"] == pytest.approx(1e3 * first, abs=1e-3)
    assert result["pulse_int2_err_mv"] == pytest.approx(1e3 * second, abs=1e-3)
    assert result["pulse_err_mv"] == pytest.approx(1e3 * max(first, second), abs=1e-3)


def test_odd_flipped_clock_keeps_the_sign(tmp_path):
    params = dict(PARAMS, n_flip=23)
    figures = corner_blocks()
    result = pulse.measure(write_bench(tmp_path, figures, params), figures)
    assert result["pulse_err_mv"] == pytest.approx(0, abs=1e-6)
    assert result["pulse_int1_1_v"] == pytest.approx(0.12, rel=0.02)
    assert result["pulse_clocks"] == 7


# BAD INPUT

def test_missing_trace_fails(tmp_path):
    folder = write_bench(tmp_path, corner_blocks())
    (folder / "pulse1.txt").unlink()
    with pytest.raises(WrdataError, match="no such file"):
        pulse.measure(folder, corner_blocks())


def test_garbled_trace_fails(tmp_path):
    folder = write_bench(tmp_path, corner_blocks())
    with open(folder / "pulse0.txt", "a") as handle:
        handle.write("1e-5 0.0 oops 0.9 0.9 0.9\n")
    with pytest.raises(WrdataError):
        pulse.measure(folder, corner_blocks())


def test_missing_parameter_fails(tmp_path):
    folder = write_bench(tmp_path, corner_blocks(), params=dict(PARAMS))
    write_params(folder, {key: value for key, value in PARAMS.items() if key != "n_flip"})
    with pytest.raises(MeasureError, match="n_flip"):
        pulse.measure(folder, corner_blocks())


def test_flip_outside_the_pattern_fails(tmp_path):
    folder = write_bench(tmp_path, corner_blocks(), params=PARAMS)
    write_params(folder, dict(PARAMS, n_flip=30))
    with pytest.raises(MeasureError, match="flipped bit"):
        pulse.measure(folder, corner_blocks())


def test_missing_clock_edges_fail(tmp_path):
    folder = write_bench(tmp_path, corner_blocks(), clock=False)
    with pytest.raises(MeasureError, match="rising clock edge"):
        pulse.measure(folder, corner_blocks())


def test_short_record_fails(tmp_path):
    folder = write_bench(tmp_path, corner_blocks())
    lines = (folder / "pulse0.txt").read_text().splitlines()
    (folder / "pulse0.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="record ends"):
        pulse.measure(folder, corner_blocks())
