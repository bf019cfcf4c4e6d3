from pathlib import Path

import numpy as np
import pytest

from lahmon import powerdown
from lahmon.density import MeasureError
from lahmon.wrdata import WrdataError

VDD = 1.8
FCLK = 2e6
STEP = 5e-9
PER_CLOCK = 100  # grid steps
PERIOD = PER_CLOCK * STEP
FIRST_EDGE = 200  # grid steps
FALL_CLOCK = 30  # pd falls a quarter period after this edge
COLUMNS = ("time", "clk", "dout", "pd", "int1p", "int1n", "int2p", "int2n", "up", "dn", "isup", "irefp", "irefn")


def write_run(folder, ones=166, wake1=2e-6, wake2=3e-6, currents=(0.3e-6, 0.2e-6, -0.1e-6), pd_level=None,
              params=None, columns=COLUMNS):
    """A mod_pd record: pd high until a quarter period after edge 30, then 288 clocks with the given ones."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    clocks = FALL_CLOCK + 1 + 288 + 2
    samples = FIRST_EDGE + clocks * PER_CLOCK + 1
    index = np.arange(samples)
    time = index * STEP
    edge0 = FIRST_EDGE * STEP
    fall = edge0 + FALL_CLOCK * PERIOD + PERIOD / 4
    first = edge0 + (FALL_CLOCK + 1) * PERIOD

    clk = np.where((index - FIRST_EDGE) % PER_CLOCK < PER_CLOCK // 2, VDD, 0.0)
    clk[index < FIRST_EDGE - PER_CLOCK // 2] = 0.0
    # pd starts to fall at t_pd_fall, as the deck's edge does
    pd = np.where(time < fall + 2e-9, VDD, 0.0) if pd_level is None else pd_level(time, fall)

    rng = np.random.default_rng(3)
    counted = np.array([1] * ones + [0] * (256 - ones))
    rng.shuffle(counted)
    bits = np.concatenate(([0] * (FALL_CLOCK + 1), [1, 0] * 16, counted, [0] * 2))
    cycle = np.clip((index - FIRST_EDGE - 4) // PER_CLOCK, 0, len(bits) - 1)
    awake = time > fall
    dout = np.where(awake, bits[cycle] * VDD, 0.0)
    low = (index - FIRST_EDGE) % PER_CLOCK >= PER_CLOCK // 2
    up = np.where(awake & low & (bits[cycle] == 1), VDD, 0.0)
    dn = np.where(awake & low & (bits[cycle] == 0), VDD, 0.0)

    def common(wake):
        return np.where(time < fall, 0.0, 0.9 * np.minimum((time - fall) / wake, 1.0))

    isup = np.where(time < fall + 2e-9, currents[0], 100e-6)
    irefp = np.where(time < fall + 2e-9, currents[1], 20e-6)
    irefn = np.where(time < fall + 2e-9, currents[2], -20e-6)
    values = {"time": time, "clk": clk, "dout": dout, "pd": pd, "int1p": common(wake1), "int1n": common(wake1),
              "int2p": common(wake2) + 0.1, "int2n": common(wake2) - 0.1, "up": up, "dn": dn,
              "isup": isup, "irefp": irefp, "irefn": irefn}
    table = np.column_stack([values[name] for name in columns])
    with open(folder / "mod.txt", "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in columns) + "\n")
        np.savetxt(handle, table, fmt="% .8e")

    lines = {"vin_fs": 0.3, "vdd": VDD, "fclk": FCLK, "t_first": first, "t_pd_fall": fall, "n_skip": 32,
             "n_count": 256}
    lines.update(params or {})
    (folder / "params.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in lines.items()))
    return folder


# KNOWN ANSWERS

def test_current_adds_each_source_by_its_size(tmp_path):
    figures = powerdown.measure(write_run(tmp_path))
    assert figures["pd_current_ua"] == pytest.approx(0.6, rel=1e-3)


def test_current_of_one_source(tmp_path):
    figures = powerdown.measure(write_run(tmp_path, currents=(0.0, 0.0, -0.25e-6)))
    assert figures["pd_current_ua"] == pytest.approx(0.25, rel=1e-3)


def test_density_after_wake(tmp_path):
    figures = powerdown.measure(write_run(tmp_path, ones=166))
    assert figures["ones"] == 166
    assert figures["density_err_pct"] == pytest.approx((2 * 166 / 256 - 1 - 0.3) * 100)
    assert figures["dout_mismatch"] == 0


@pytest.mark.parametrize("wake1, wake2", [(2e-6, 3e-6), (3e-6, 2e-6)])
def test_wake_is_the_slower_integrator_from_the_fall(tmp_path, wake1, wake2):
    figures = powerdown.measure(write_run(tmp_path, wake1=wake1, wake2=wake2))
    assert 2.5 <= figures["wake_us"] <= 3.5


def test_wake_doubles_with_the_ramp(tmp_path):
    short = powerdown.measure(write_run(tmp_path / "short", wake1=2e-6, wake2=2e-6))["wake_us"]
    long = powerdown.measure(write_run(tmp_path / "long", wake1=4e-6, wake2=4e-6))["wake_us"]
    assert 1.5 <= short <= 2.5
    assert 3.5 <= long <= 4.5


# INPUTS THAT MUST FAIL

def test_pd_low_inside_the_current_window_fails(tmp_path):
    def level(time, fall):
        return np.where(time < fall - 2 * PERIOD, VDD, 0.0)
    with pytest.raises(MeasureError, match="pd drops"):
        powerdown.measure(write_run(tmp_path, pd_level=level))


def test_pd_high_again_after_the_fall_fails(tmp_path):
    def level(time, fall):
        return np.where((time < fall + 2e-9) | ((time > fall + 50 * PERIOD) & (time < fall + 51 * PERIOD)), VDD, 0.0)
    with pytest.raises(MeasureError, match="after it fell"):
        powerdown.measure(write_run(tmp_path, pd_level=level))


def test_fall_too_early_for_the_current_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="pd falls"):
        powerdown.measure(write_run(tmp_path, params={"t_pd_fall": 2 * PERIOD}))


def test_missing_current_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="no column irefn"):
        powerdown.measure(write_run(tmp_path, columns=COLUMNS[:-1]))


def test_missing_fall_time_fails(tmp_path):
    folder = write_run(tmp_path)
    text = (folder / "params.txt").read_text().splitlines()
    (folder / "params.txt").write_text("\n".join(line for line in text if not line.startswith("t_pd_fall")) + "\n")
    with pytest.raises(MeasureError, match="t_pd_fall"):
        powerdown.measure(folder)


def test_garbled_record_fails(tmp_path):
    folder = write_run(tmp_path)
    with open(folder / "mod.txt", "a") as handle:
        handle.write("1.0 garbled\n")
    with pytest.raises(WrdataError):
        powerdown.measure(folder)
