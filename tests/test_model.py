import numpy as np
import pytest

from lahmon import model


def constant(level):
    return (lambda t: np.full_like(t, level), lambda t: level * t, lambda t: level * t ** 2 / 2)


# ONE CLOCK BY HAND

@pytest.mark.parametrize("bit", [0, 1])
def test_one_clock(bit):
    u, feedback = 0.3, 2 * bit - 1
    c = model.Coefficients(a1=0.11, c1=0.37, a2=0.09)
    _, x1, x2 = model.simulate(2, constant(u), c, bits=[bit, bit])
    assert x1[1] == pytest.approx(c.a1 * (u - feedback), abs=1e-12)
    assert x2[1] == pytest.approx(c.c1 * c.a1 * (u / 2 - feedback / 4) - c.a2 * feedback, abs=1e-12)


def test_comparator_takes_sign_of_x2():
    bits, _, x2 = model.simulate(200, constant(0.1))
    assert np.array_equal(bits, (x2 > 0).astype(int))


def test_sine_integrals_match_numeric():
    value, first, second = model.sine(0.4, 3e4, 0.7)
    time = np.linspace(0.0, 2e-5, 200001)
    numeric = np.concatenate(([0.0], np.cumsum((value(time[1:]) + value(time[:-1])) / 2 * np.diff(time))))
    assert first(time) - first(time[0]) == pytest.approx(numeric, abs=1e-12)


# LOOP

@pytest.mark.parametrize("level", [-0.5, 0.0, 0.3, 0.7])
def test_ones_density(level):
    bits, _, _ = model.simulate(4096, constant(level))
    assert 2 * bits[64:].mean() - 1 == pytest.approx(level, abs=2 / 4032)


def test_forced_bits_checked():
    with pytest.raises(ValueError):
        model.simulate(4, constant(0.0), bits=[0, 1, 2, 0])
    with pytest.raises(ValueError):
        model.simulate(4, constant(0.0), bits=[0, 1])


def test_coefficients_from_rc():
    c = model.Coefficients.from_rc(451e3, 9.24e-12, 451e3, 939.6e3, 2.77e-12)
    assert (c.a1, c.c1, c.a2) == pytest.approx((0.12, 0.4, 0.096), rel=2e-3)


def test_nominal_sndr():
    figures = model.sndr()
    assert figures["sndr_db"] == pytest.approx(82.9, abs=0.5)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)


@pytest.mark.parametrize("arguments", [["451e3", "9.24e-12"], ["451e3", "x", "451e3", "939.6e3", "2.77e-12"],
                                       ["451e3", "0", "451e3", "939.6e3", "2.77e-12"]])
def test_command_refuses_bad_values(arguments):
    with pytest.raises(SystemExit) as stop:
        model.main(arguments)
    assert stop.value.code not in (0, None)
