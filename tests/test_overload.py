from pathlib import Path

import numpy as np
import pytest

from lahmon import overload
from lahmon.density import MeasureError

VDD = 1.8
FCLK = 2e6
STEP = 5e-9
PER_CLOCK = 100  # grid steps
PERIOD = PER_CLOCK * STEP
FIRST_EDGE = 200  # grid steps
RETURN_CLOCK = 144
COLUMNS = ("time", "clk", "dout", "int1p", "int1n", "int2p", "int2n", "up", "dn")


def write_run(folder, clocks1=20, clocks2=30, ones=166, cm_excursion=0.3, params=None, columns=COLUMNS,
              settled=0.2, cm_after=0):
    """A mod_overload record: each integrator at 1.5 V differential until the return, then falling
    linearly to `settled` V, crossing 0.5 V after the given clocks."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    clocks = RETURN_CLOCK + 64 + 256 + 2
    index = np.arange(FIRST_EDGE + clocks * PER_CLOCK + 1)
    time = index * STEP
    edge0 = FIRST_EDGE * STEP
    back = edge0 + RETURN_CLOCK * PERIOD

    clk = np.where((index - FIRST_EDGE) % PER_CLOCK < PER_CLOCK // 2, VDD, 0.0)
    clk[index < FIRST_EDGE - PER_CLOCK // 2] = 0.0
    rng = np.random.default_rng(5)
    counted = np.array([1] * ones + [0] * (256 - ones))
    rng.shuffle(counted)
    bits = np.concatenate(([1] * (RETURN_CLOCK + 64), counted, [0] * 2))
    cycle = np.clip((index - FIRST_EDGE - 4) // PER_CLOCK, 0, len(bits) - 1)
    dout = bits[cycle] * VDD
    low = (index - FIRST_EDGE) % PER_CLOCK >= PER_CLOCK // 2
    up = np.where(low & (bits[cycle] == 1), VDD, 0.0)
    dn = np.where(low & (bits[cycle] == 0), VDD, 0.0)

    def differential(crossing):
        # 1.5 V until the return, then down to settled, reaching 0.5 V crossing clocks after it
        slope = 1.0 / (crossing * PERIOD)
        return np.where(time < back, 1.5, np.maximum(1.5 - slope * (time - back), settled))

    during = (time > back - 128 * PERIOD) & (time < back + cm_after * PERIOD)
    common1 = 0.9 - np.where(during, cm_excursion, 0.0)
    common2 = np.full_like(time, 0.9)
    d1, d2 = differential(clocks1), differential(clocks2)
    values = {"time": time, "clk": clk, "dout": dout, "int1p": common1 + d1 / 2, "int1n": common1 - d1 / 2,
              "int2p": common2 + d2 / 2, "int2n": common2 - d2 / 2, "up": up, "dn": dn}
    table = np.column_stack([values[name] for name in columns])
    with open(folder / "mod.txt", "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in columns) + "\n")
        np.savetxt(handle, table, fmt="% .8e")
    lines = {"vin_fs": 0.3, "vdd": VDD, "fclk": FCLK, "t_first": back, "n_skip": 64, "n_count": 256}
    lines.update(params or {})
    (folder / "params.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in lines.items()))
    return folder


# KNOWN ANSWERS

@pytest.mark.parametrize("clocks1, clocks2", [(20, 30), (30, 20)])
def test_recovery_is_the_slower_integrator(tmp_path, clocks1, clocks2):
    figures = overload.measure(write_run(tmp_path, clocks1=clocks1, clocks2=clocks2))
    assert figures["recovery_clocks"] == 30
    assert figures["int1_recovery_clocks"] == clocks1
    assert figures["int2_recovery_clocks"] == clocks2


def test_recovery_doubles(tmp_path):
    assert overload.measure(write_run(tmp_path, clocks1=10, clocks2=40))["recovery_clocks"] == 40


def test_density_and_excursions(tmp_path):
    figures = overload.measure(write_run(tmp_path, ones=166, cm_excursion=0.3))
    assert figures["ones"] == 166
    assert figures["density_err_pct"] == pytest.approx((2 * 166 / 256 - 1 - 0.3) * 100)
    assert figures["int1_cm_excursion_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["int2_cm_excursion_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["int1_overload_peak_v"] == pytest.approx(1.5)
    assert figures["int1_cm_clocks"] == 0
    assert figures["int2_cm_clocks"] == 0


def test_common_mode_back_clocks(tmp_path):
    # int1's common mode stays 0.3 V low for 12 clocks after the return
    figures = overload.measure(write_run(tmp_path, cm_excursion=0.3, cm_after=12))
    assert figures["int1_cm_clocks"] == 12
    assert figures["int2_cm_clocks"] == 0


def test_recovery_at_the_return(tmp_path):
    figures = overload.measure(write_run(tmp_path, clocks1=1e-3, clocks2=1e-3))
    assert figures["recovery_clocks"] == 1


def test_recovery_clocks_picks_the_last_excursion():
    assert overload.recovery_clocks(np.array([1.0, 0.2, 0.7, 0.1, 0.1])) == 3
    assert overload.recovery_clocks(np.array([0.1, 0.2, 0.1])) == 0


# INPUTS THAT MUST FAIL

def test_never_recovering_fails(tmp_path):
    with pytest.raises(MeasureError, match="still beyond"):
        overload.measure(write_run(tmp_path, settled=0.6))


def test_record_without_the_overload_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not hold the overload"):
        overload.measure(write_run(tmp_path, params={"t_first": 10 * PERIOD}))


def test_missing_pulse_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="no column dn"):
        overload.measure(write_run(tmp_path, columns=COLUMNS[:-1]))


def test_missing_record_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "mod.txt").unlink()
    with pytest.raises(Exception, match="no such file"):
        overload.measure(folder)
