import json
import math
from pathlib import Path

import pytest

from lahmon import gm_sweep, loop
from lahmon.density import MeasureError

TT = Path(__file__).resolve().parents[1] / "tests" / "cases" / "blocks_tt.json"


# LEAST GM

@pytest.mark.parametrize("reverse", [False, True])
def test_crossing_interpolated_in_log_gm(reverse):
    gm, sndr = [1e-4, 2e-4, 3e-4, 4e-4], [70.0, 76.0, 78.0, 80.0]
    if reverse:
        gm, sndr = gm[::-1], sndr[::-1]
    assert gm_sweep.least_gm(gm, sndr, 77.0) == pytest.approx(math.sqrt(6) * 1e-4, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_dip_below_target_moves_the_answer_up(reverse):
    gm, sndr = [1e-4, 2e-4, 3e-4, 4e-4], [78.0, 70.0, 79.0, 80.0]
    if reverse:
        gm, sndr = gm[::-1], sndr[::-1]
    expected = math.exp(math.log(2e-4) + 7 / 9 * (math.log(3e-4) - math.log(2e-4)))
    assert gm_sweep.least_gm(gm, sndr, 77.0) == pytest.approx(expected, rel=1e-9)


def test_every_point_passing_gives_the_least_swept():
    assert gm_sweep.least_gm([3e-4, 1e-4, 2e-4], [80.0, 78.0, 79.0], 77.0) == pytest.approx(1e-4)


def test_largest_gm_failing_gives_none():
    assert gm_sweep.least_gm([1e-4, 2e-4, 3e-4], [78.0, 80.0, 76.0], 77.0) is None


@pytest.mark.parametrize("gm, sndr, error", [
    ([1e-4, 2e-4], [78.0, float("nan")], "finite"),
    ([1e-4, -2e-4], [78.0, 79.0], "not positive"),
    ([1e-4, 2e-4, 3e-4], [78.0, 79.0], "two or more"),
    ([1e-4], [78.0], "two or more"),
    ([1e-4, 1e-4], [78.0, 79.0], "twice"),
])
def test_bad_sweep_fails(gm, sndr, error):
    with pytest.raises(MeasureError, match=error):
        gm_sweep.least_gm(gm, sndr, 77.0)


# SCALING

def test_scaled_figures():
    blocks = json.loads(TT.read_text())
    ota = blocks["ota1"]
    result = gm_sweep.scaled(blocks, 2.0)["ota1"]
    assert result["gm_s"] == pytest.approx(2 * ota["gm_s"])
    assert result["ugbw_hz"] == pytest.approx(2 * ota["ugbw_hz"])
    assert result["gain_db"] == pytest.approx(ota["gain_db"] + 6.0206, abs=1e-4)
    assert result["gm_out_s"] == pytest.approx(2 * ota["gm_out_s"])
    assert result["g3_a_per_v3"] == pytest.approx(8 * ota["g3_a_per_v3"])
    assert result["noise_white_v2_hz"] == pytest.approx(ota["noise_white_v2_hz"] / 2)
    flicker = ota["noise_1k_v2_hz"] - ota["noise_white_v2_hz"]
    assert result["noise_1k_v2_hz"] - result["noise_white_v2_hz"] == pytest.approx(flicker)
    for key in ("cc_f", "iout_max_a", "rout_ohm", "offset_v"):
        assert result[key] == ota[key]
    assert blocks["ota1"] == ota  # the figures given are left alone
    loop.check(gm_sweep.scaled(blocks, 0.1))


def test_scaled_keeps_the_output_stage():
    blocks = json.loads(TT.read_text())
    for factor in (0.2, 3.0):
        before = loop.Ota.from_figures(loop.check(blocks)["ota1"], 451e3)
        after = loop.Ota.from_figures(loop.check(gm_sweep.scaled(blocks, factor))["ota1"], 451e3)
        assert after.gm == pytest.approx(factor * before.gm)
        assert after.omega == pytest.approx(factor * before.omega)
        assert after.k3 / after.gm ** 2 == pytest.approx(before.k3 / before.gm ** 2)  # same cubic in current


@pytest.mark.parametrize("factor", [0.0, -1.0, float("nan")])
def test_scaled_refuses_bad_factor(factor):
    with pytest.raises(loop.BlocksError, match="not positive"):
        gm_sweep.scaled(json.loads(TT.read_text()), factor)
