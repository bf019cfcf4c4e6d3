import json
from pathlib import Path

import pytest

from lahmon import k2_sweep, loop

TT = Path(__file__).resolve().parent / "cases" / "blocks_tt.json"


def tt():
    return json.loads(TT.read_text())


def test_scaling_known_answers():
    blocks = tt()
    doubled = k2_sweep.scaled(blocks, 2.0)
    assert doubled["rdac2_ohm"] == pytest.approx(2 * blocks["rdac2_ohm"])
    assert doubled["dac2"]["charge_c"] == pytest.approx(blocks["dac2"]["charge_c"] / 2)
    assert doubled["dac2"]["charge_ideal_c"] == pytest.approx(blocks["dac2"]["charge_ideal_c"] / 2)
    assert doubled["dac2"]["delay_s"] == pytest.approx(2 * blocks["dac2"]["delay_s"])
    assert doubled["dac1"] == blocks["dac1"]
    assert blocks == tt()


def test_k2_over_k1_goes_as_one_over_rdac2():
    blocks = tt()
    nominal = k2_sweep.k2_over_k1(loop.check(blocks))
    assert nominal == pytest.approx(2.0, rel=0.01)
    assert k2_sweep.k2_over_k1(loop.check(k2_sweep.scaled(blocks, 0.8))) == pytest.approx(nominal / 0.8)


@pytest.mark.parametrize("factor", [0.0, -1.0])
def test_factor_must_be_positive(factor):
    with pytest.raises(loop.BlocksError):
        k2_sweep.scaled(tt(), factor)


def row(factor, sndr, peak1=0.3, peak2=0.3, peak2_loud=0.6, peak1_loud=0.5):
    return {"factor": factor, "sndr_db": sndr, "int1_peak_v": peak1, "int2_peak_v": peak2,
            "int1_peak_2db_v": peak1_loud, "int2_peak_2db_v": peak2_loud}


def test_best_factor_takes_the_worst_corner_in_both_orders():
    first = {"a": [row(0.9, 82.0), row(1.0, 80.0)], "b": [row(0.9, 78.0), row(1.0, 79.0)]}
    second = {"b": first["b"], "a": first["a"]}
    assert k2_sweep.best_factor(first) == (1.0, 79.0)
    assert k2_sweep.best_factor(second) == (1.0, 79.0)


def test_best_factor_skips_a_swing_beyond_r4():
    result = {"a": [row(0.9, 85.0, peak2_loud=0.85), row(1.0, 80.0)], "b": [row(0.9, 84.0), row(1.0, 79.5)]}
    assert k2_sweep.best_factor(result) == (1.0, 79.5)
    result["a"][1]["int1_peak_v"] = 0.51
    assert k2_sweep.best_factor(result) == (None, float("-inf"))


def test_best_factor_skips_int1_beyond_r4_at_the_louder_input():
    result = {"a": [row(0.9, 85.0, peak1_loud=0.81), row(1.0, 80.0)]}
    assert k2_sweep.best_factor(result) == (1.0, 80.0)


def test_bad_blocks_fail():
    blocks = tt()
    del blocks["dac2"]
    with pytest.raises(loop.BlocksError):
        k2_sweep.sweep({"tt": blocks})
