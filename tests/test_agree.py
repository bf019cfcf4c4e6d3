import numpy as np
import pytest

from lahmon import agree, loop, model
from lahmon.density import MeasureError
from lahmon.wrdata import WrdataError
from test_density import write_run

# Passives that give the nominal coefficients a1 = 0.12, c1 = 0.4, a2 = 0.096 at 2 MHz
RIN1, CI1 = 451e3, 1 / (2e6 * 451e3 * 0.12)
RIN2, CI2 = 451e3, 1 / (2e6 * 451e3 * 0.4)
RDAC1 = 225.5e3
RDAC2 = 1 / (2e6 * 2 * 0.096 * CI2)
X1, X2 = -0.35, -0.12  # int1 and int2 at clock 32, V differential
VIN = 0.3


def write_passives(folder, **changes):
    values = {"rin1_v": 0.15, "rin1_a": 0.15 / RIN1, "rdac1_v": 0.5, "rdac1_a": 0.5 / RDAC1,
              "rin2_v": 0.3, "rin2_a": 0.3 / RIN2, "rdac2_v": 0.5, "rdac2_a": 0.5 / RDAC2,
              "ci1_f": CI1, "ci2_f": CI2, "ac_hz": 1e4}
    values.update(changes)
    with open(folder / agree.PASSIVES, "w") as handle:
        for name, value in values.items():
            if value is not None:
                handle.write(f"{name} = {value}\n")


def expected_bits(x1=X1, x2=X2, first_bit=0):
    figures = loop.ideal_blocks()
    record = loop.run(loop.Loop.from_blocks(figures), 256, loop.constant(VIN), state=(x1, x2),
                      first_bit=first_bit, previous=first_bit)
    return record.bits[0]


def write_agree_run(folder, counted, x1=X1, x2=X2):
    """The transistors' trace: int1 and int2 held at the model's start state, in the bench's signs."""
    bits = np.concatenate(([1, 0] * 16, counted, [0, 1]))
    write_run(folder, bits, vin_fs=VIN, diff1=lambda t: np.full_like(t, x1), diff2=lambda t: np.full_like(t, x2))
    write_passives(folder)
    return folder


# PASSIVES

def test_passives_known_values(tmp_path):
    write_passives(tmp_path)
    values = agree.passives(tmp_path)
    assert values["rin1"] == pytest.approx(RIN1, rel=1e-9)
    assert values["rdac2"] == pytest.approx(RDAC2, rel=1e-9)
    coefficients = model.Coefficients.from_rc(values["rin1"], values["ci1"], values["rin2"], values["rdac2"],
                                              values["ci2"])
    assert (coefficients.a1, coefficients.c1, coefficients.a2) == pytest.approx((0.12, 0.4, 0.096), rel=1e-9)


def test_passives_missing(tmp_path):
    write_passives(tmp_path, ci2_f=None)
    with pytest.raises(MeasureError, match="ci2_f"):
        agree.passives(tmp_path)


def test_passives_wrong_direction(tmp_path):
    write_passives(tmp_path, rdac1_a=-0.5 / RDAC1)
    with pytest.raises(MeasureError, match="rdac1"):
        agree.passives(tmp_path)


def test_passives_garbled(tmp_path):
    (tmp_path / agree.PASSIVES).write_text("rin1_v = 0.15\nrin1_a = nope\n")
    with pytest.raises(WrdataError):
        agree.passives(tmp_path)


def test_passives_no_file(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        agree.passives(tmp_path)


# AGREEMENT

def test_same_bits_agree(tmp_path):
    counted = expected_bits()
    figures = agree.measure(write_agree_run(tmp_path, counted))
    assert figures["ones"] == figures["ones_model"] == counted.sum()
    assert figures["density_diff_pct"] == 0
    assert figures["int1_start_v"] == pytest.approx(X1, abs=1e-6)
    assert figures["int2_start_v"] == pytest.approx(X2, abs=1e-6)


@pytest.mark.parametrize("change, diff", [(+1, -0.78125), (-1, 0.78125), (+2, -1.5625)])
def test_counts_apart(tmp_path, change, diff):
    counted = expected_bits().copy()
    targets = np.flatnonzero(counted == (0 if change > 0 else 1))[1:abs(change) + 1]
    counted[targets] = 1 - counted[targets]
    figures = agree.measure(write_agree_run(tmp_path, counted))
    assert figures["ones"] - figures["ones_model"] == change
    assert figures["density_diff_pct"] == pytest.approx(diff, abs=1e-9)


def test_int1_read_the_other_way(tmp_path):
    # The trace holds int1 with the opposite sign, so the model starts from -X1 and counts other ones.
    counted = expected_bits()
    folder = write_agree_run(tmp_path, counted, x1=-X1)
    figures = agree.measure(folder)
    apart = expected_bits(x1=-X1).sum() - counted.sum()
    assert figures["ones_model"] - figures["ones"] == apart
    assert abs(apart) >= 2
    assert figures["density_diff_pct"] == pytest.approx(apart * 0.78125, abs=1e-9)


def test_first_decision_taken_from_the_transistors(tmp_path):
    counted = expected_bits(first_bit=1)
    figures = agree.measure(write_agree_run(tmp_path, counted))
    assert figures["density_diff_pct"] == 0
    assert not np.array_equal(counted, expected_bits(first_bit=0))
