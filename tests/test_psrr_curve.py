import numpy as np
import pytest

from lahmon import psrr_curve
from lahmon.density import MeasureError
from lahmon.wrdata import WrdataError


def write(folder, name, column, frequency, values):
    lines = [f" frequency {column}"] + [f" {f:.10e} {v:.10e}" for f, v in zip(frequency, values)]
    (folder / name).write_text("\n".join(lines) + "\n")


def test_rejection_is_signal_over_supply(tmp_path):
    frequency = [100.0, 1e3, 1e4]
    write(tmp_path, psrr_curve.SIGNAL, "gain", frequency, [50.0, 30.0, 10.0])
    write(tmp_path, psrr_curve.SUPPLY, "supply", frequency, [-60.0, -62.0, -50.0])
    found, rejection = psrr_curve.rejection(tmp_path)
    assert np.allclose(found, frequency)
    assert np.allclose(rejection, [110.0, 92.0, 60.0])


def test_supply_above_the_signal_gives_negative_rejection(tmp_path):
    write(tmp_path, psrr_curve.SIGNAL, "gain", [1e3], [10.0])
    write(tmp_path, psrr_curve.SUPPLY, "supply", [1e3], [25.0])
    assert psrr_curve.rejection(tmp_path)[1][0] == pytest.approx(-15.0)


def test_different_frequencies_fail(tmp_path):
    write(tmp_path, psrr_curve.SIGNAL, "gain", [100.0, 1e3], [50.0, 30.0])
    write(tmp_path, psrr_curve.SUPPLY, "supply", [100.0, 2e3], [-60.0, -60.0])
    with pytest.raises(MeasureError, match="different frequencies"):
        psrr_curve.rejection(tmp_path)


def test_missing_column_fails(tmp_path):
    write(tmp_path, psrr_curve.SIGNAL, "gain", [1e3], [30.0])
    write(tmp_path, psrr_curve.SUPPLY, "other", [1e3], [-60.0])
    with pytest.raises(MeasureError, match="supply"):
        psrr_curve.rejection(tmp_path)


def test_garbled_or_missing_file_fails(tmp_path):
    write(tmp_path, psrr_curve.SIGNAL, "gain", [1e3], [30.0])
    (tmp_path / psrr_curve.SUPPLY).write_text(" frequency supply\n 1e3 nope\n")
    with pytest.raises(WrdataError):
        psrr_curve.rejection(tmp_path)
    (tmp_path / psrr_curve.SUPPLY).unlink()
    with pytest.raises(WrdataError, match="no such file"):
        psrr_curve.rejection(tmp_path)
