import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lahmon import density, sim
from lahmon.density import MeasureError
from lahmon.wrdata import WrdataError

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.8
FCLK = 2e6
STEP = 5e-9
PER_CLOCK = 100  # grid steps
FIRST_EDGE = 250  # grid steps, half a period off the clock
DOUT_DELAY = 4  # grid steps, 20 ns
T_FIRST = FIRST_EDGE * STEP
PERIOD = PER_CLOCK * STEP
COLUMNS = ("time", "clk", "dout", "int1p", "int1n", "int2p", "int2n", "psum", "up", "dn")


# SYNTHETIC RUNS

def ramp(settle, level=0.9):
    return lambda time: level * np.minimum(time / settle, 1.0)


def write_run(folder, bits, vin_fs=0.3, n_skip=32, n_count=256, common1=None, common2=None,
              diff1=None, diff2=None, power=None, params=None, pulses=None):
    """Write mod.txt and params.txt as the mod benches do, one decision in bits per clock edge."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = np.asarray(bits)
    samples = FIRST_EDGE + len(bits) * PER_CLOCK + 1
    index = np.arange(samples)
    time = index * STEP

    clk = np.where((index - FIRST_EDGE) % PER_CLOCK < PER_CLOCK // 2, VDD, 0.0)
    clk[index < FIRST_EDGE - PER_CLOCK // 2] = 0.0
    decision = (index - FIRST_EDGE - DOUT_DELAY) // PER_CLOCK
    dout = np.where((decision >= 0) & (decision < len(bits)), bits[np.clip(decision, 0, len(bits) - 1)] * VDD, 0.0)

    common1 = (common1 or ramp(2e-6))(time)
    common2 = (common2 or ramp(3e-6))(time)
    diff1 = (diff1 or (lambda t: 0.2 * np.sin(2 * np.pi * 7812.5 * t)))(time)
    diff2 = (diff2 or (lambda t: 0.3 * np.cos(2 * np.pi * 7812.5 * t)))(time)
    psum = (power or (lambda t: np.full_like(t, 0.8e-3)))(time)

    # DAC pulses in the low half after each edge, up for a one; pulses overrides the polarity
    pulse_bits = bits if pulses is None else np.asarray(pulses)
    cycle = (index - FIRST_EDGE) // PER_CLOCK
    low = (index - FIRST_EDGE) % PER_CLOCK >= PER_CLOCK // 2
    valid = low & (cycle >= 0) & (cycle < len(bits))
    level = pulse_bits[np.clip(cycle, 0, len(bits) - 1)]
    up = np.where(valid & (level == 1), VDD, 0.0)
    dn = np.where(valid & (level == 0), VDD, 0.0)
    table = np.column_stack((time, clk, dout, common1 + diff1 / 2, common1 - diff1 / 2,
                             common2 + diff2 / 2, common2 - diff2 / 2, psum, up, dn))
    with open(folder / "mod.txt", "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in COLUMNS) + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter=" ")

    values = {"vin_fs": vin_fs, "vdd": VDD, "fclk": FCLK, "t_first": T_FIRST, "n_skip": n_skip, "n_count": n_count}
    values.update(params or {})
    with open(folder / "params.txt", "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value!r}\n")
    return folder


def known_bits(ones, n_skip=32, n_count=256, after=0):
    """Counted bits with the given ones, a zero at each end, and ones outside the window."""
    rng = np.random.default_rng(7)
    inner = np.array([1] * ones + [0] * (n_count - 2 - ones))
    rng.shuffle(inner)
    return np.concatenate(([1] * n_skip, [0], inner, [0], [1] * after))


def window_start(n_skip=32):
    return T_FIRST + n_skip * PERIOD


# ONES DENSITY

def test_density_positive(tmp_path):
    figures = density.measure(write_run(tmp_path, known_bits(180), vin_fs=0.3))
    assert figures["ones"] == 180
    assert figures["density_err_pct"] == pytest.approx((2 * 180 / 256 - 1 - 0.3) * 100, abs=1e-9)
    assert figures["density_err_pct"] == pytest.approx(10.625, abs=1e-9)


def test_density_negative(tmp_path):
    figures = density.measure(write_run(tmp_path, known_bits(76), vin_fs=-0.3))
    assert figures["ones"] == 76
    assert figures["density_err_pct"] == pytest.approx(-10.625, abs=1e-9)


def test_density_one_count(tmp_path):
    low = density.measure(write_run(tmp_path / "low", known_bits(166), vin_fs=0.3))
    high = density.measure(write_run(tmp_path / "high", known_bits(167), vin_fs=0.3))
    assert low["density_err_pct"] == pytest.approx(-0.3125, abs=1e-9)
    assert high["density_err_pct"] - low["density_err_pct"] == pytest.approx(0.78125, abs=1e-9)


def test_density_other_window(tmp_path):
    bits = known_bits(40, n_skip=10, n_count=64, after=5)
    figures = density.measure(write_run(tmp_path, bits, vin_fs=0.0, n_skip=10, n_count=64))
    assert figures["ones"] == 40
    assert figures["density_err_pct"] == pytest.approx((80 / 64 - 1) * 100, abs=1e-9)


def test_clock_half_period_off(tmp_path):
    folder = write_run(tmp_path, known_bits(180, after=2), params={"t_first": T_FIRST + PERIOD / 2})
    with pytest.raises(MeasureError, match="no rising clk edge"):
        density.measure(folder)


def test_dout_without_logic_level(tmp_path):
    folder = write_run(tmp_path, known_bits(180))
    lines = (folder / "mod.txt").read_text().splitlines()
    row = int(round((window_start() + 10 * PERIOD + 0.25 * PERIOD) / STEP)) + 1
    for number in range(row - 3, row + 4):
        fields = lines[number].split()
        fields[2] = "9.0e-01"
        lines[number] = " ".join(fields)
    (folder / "mod.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="no logic level"):
        density.measure(folder)


# POWER

def test_power_window_mean(tmp_path):
    start, end = window_start(), T_FIRST + 288 * PERIOD

    def power(time):
        inside = 0.4e-3 + 0.2e-3 * (time - start) / (end - start)
        return np.where(time < start, 5e-3, inside)

    figures = density.measure(write_run(tmp_path, known_bits(180), power=power))
    assert figures["power_mw"] == pytest.approx(0.5, rel=1e-6)


def test_power_negative(tmp_path):
    folder = write_run(tmp_path, known_bits(180), power=lambda time: np.full_like(time, -0.8e-3))
    with pytest.raises(MeasureError, match="not a power drawn"):
        density.measure(folder)


# START-UP

def step(at, level=0.9):
    return lambda time: np.where(time < at, 0.0, level)


def period_end(at):
    """End of the clock period (aligned with the edges) that holds time at."""
    return T_FIRST + np.ceil((at - T_FIRST) / PERIOD) * PERIOD


@pytest.mark.parametrize("settle1, settle2", [(3.3e-6, 6.2e-6), (6.2e-6, 3.3e-6)])
def test_startup_later_integrator(tmp_path, settle1, settle2):
    folder = write_run(tmp_path, known_bits(180), common1=step(settle1), common2=step(settle2))
    assert density.measure(folder)["startup_us"] == pytest.approx(period_end(6.2e-6) * 1e6, abs=1e-6)


def test_startup_counts_from_the_ramp_start(tmp_path):
    folder = write_run(tmp_path, known_bits(180), common1=step(0.9e-6), common2=step(0.9e-6))
    assert density.measure(folder)["startup_us"] == pytest.approx(period_end(0.9e-6) * 1e6, abs=1e-6)
    assert density.measure(folder)["startup_us"] < 1.3


def test_startup_small_offset_is_settled(tmp_path):
    def common(time):
        return step(2.2e-6)(time) + 0.012 * (time > 5e-6) * (time < 5.5e-6) * 0.5

    figures = density.measure(write_run(tmp_path, known_bits(180), common1=common, common2=step(1.6e-6)))
    assert figures["startup_us"] == pytest.approx(period_end(2.2e-6) * 1e6, abs=1e-6)


def test_startup_with_clock_ripple(tmp_path):
    def common(time):
        return step(4.1e-6)(time) + 0.03 * np.sin(2 * np.pi * FCLK * (time - T_FIRST))

    figures = density.measure(write_run(tmp_path, known_bits(180), common1=common))
    assert figures["startup_us"] == pytest.approx(period_end(4.1e-6) * 1e6, abs=1e-6)


def test_startup_late_overshoot(tmp_path):
    def common(time):
        return step(2e-6)(time) + 0.05 * ((time >= 7.25e-6) & (time < 7.75e-6))

    figures = density.measure(write_run(tmp_path, known_bits(180), common2=common))
    assert figures["startup_us"] == pytest.approx(period_end(7.5e-6) * 1e6, abs=1e-6)


@pytest.mark.parametrize("which", ["common1", "common2"])
def test_common_mode_drifts(tmp_path, which):
    drift = {which: lambda time: 0.85 + 0.1 * time / time[-1]}
    with pytest.raises(MeasureError, match="int[12] common mode never settles"):
        density.measure(write_run(tmp_path, known_bits(180), **drift))


def test_common_mode_slow_wander(tmp_path):
    def common(time):
        return step(2e-6)(time) + 0.02 * np.sin(2 * np.pi * FCLK / 16 * time)

    with pytest.raises(MeasureError, match="int1 common mode never settles"):
        density.measure(write_run(tmp_path, known_bits(180), common1=common))


# INTEGRATOR PEAKS

def spiky(peak, dip, outside=1.5):
    start = window_start()

    def differential(time):
        values = 0.1 * np.sin(2 * np.pi * 7812.5 * time)
        values[np.argmin(np.abs(time - 2e-6))] = outside
        values[np.argmin(np.abs(time - start - 40e-6))] = peak
        values[np.argmin(np.abs(time - start - 90e-6))] = dip
        return values

    return differential


@pytest.mark.parametrize("first, second", [(0.45, 0.7), (0.7, 0.45)])
def test_peaks(tmp_path, first, second):
    folder = write_run(tmp_path, known_bits(180), diff1=spiky(0.3, -first), diff2=spiky(second, -0.2))
    figures = density.measure(folder)
    assert figures["int1_peak_v"] == pytest.approx(first, abs=1e-9)
    assert figures["int2_peak_v"] == pytest.approx(second, abs=1e-9)


def test_int1_at_first_counted_edge(tmp_path):
    folder = write_run(tmp_path, known_bits(180), diff1=lambda time: 1e4 * (time - 10e-6))
    figures = density.measure(folder)
    assert figures["int1_first_v"] == pytest.approx(1e4 * (window_start() - 10e-6), abs=1e-7)
    assert figures["int1_first_v"] == pytest.approx(0.0725, abs=1e-7)


# BROKEN INPUT

def test_missing_trace(tmp_path):
    folder = write_run(tmp_path, known_bits(180))
    (folder / "mod.txt").unlink()
    with pytest.raises(WrdataError, match="no such file"):
        density.measure(folder)


def test_missing_params(tmp_path):
    folder = write_run(tmp_path, known_bits(180))
    (folder / "params.txt").unlink()
    with pytest.raises(WrdataError, match="no such file"):
        density.measure(folder)


def test_empty_trace(tmp_path):
    folder = write_run(tmp_path, known_bits(180))
    (folder / "mod.txt").write_text("")
    with pytest.raises(WrdataError, match="no data"):
        density.measure(folder)


def test_header_only(tmp_path):
    folder = write_run(tmp_path, known_bits(180))
    (folder / "mod.txt").write_text(" ".join(COLUMNS) + "\n")
    with pytest.raises(WrdataError, match="no data"):
        density.measure(folder)


def test_garbled_value(tmp_path):
    folder = write_run(tmp_path, known_bits(180))
    lines = (folder / "mod.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (folder / "mod.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WrdataError):
        density.measure(folder)


def test_cut_mid_line(tmp_path):
    folder = write_run(tmp_path, known_bits(180))
    text = (folder / "mod.txt").read_text()
    (folder / "mod.txt").write_text(text[: len(text) // 2 - 30])
    with pytest.raises(WrdataError, match="fields"):
        density.measure(folder)


def test_record_too_short(tmp_path):
    folder = write_run(tmp_path, known_bits(180))
    lines = (folder / "mod.txt").read_text().splitlines()
    (folder / "mod.txt").write_text("\n".join(lines[: -3 * PER_CLOCK]) + "\n")
    with pytest.raises(MeasureError, match="too few clock edges"):
        density.measure(folder)


def test_record_too_coarse(tmp_path):
    folder = write_run(tmp_path, known_bits(180))
    lines = (folder / "mod.txt").read_text().splitlines()
    (folder / "mod.txt").write_text("\n".join(lines[:1] + lines[1::10]) + "\n")
    with pytest.raises(MeasureError, match="too coarse"):
        density.measure(folder)


def test_missing_column(tmp_path):
    folder = write_run(tmp_path, known_bits(180))
    lines = (folder / "mod.txt").read_text().splitlines()
    lines[0] = lines[0].replace("psum", "pwr")
    (folder / "mod.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="no column psum"):
        density.measure(folder)


def test_missing_param(tmp_path):
    folder = write_run(tmp_path, known_bits(180))
    text = (folder / "params.txt").read_text()
    (folder / "params.txt").write_text("\n".join(line for line in text.splitlines() if "n_skip" not in line))
    with pytest.raises(MeasureError, match="no n_skip"):
        density.measure(folder)


def test_garbled_param(tmp_path):
    folder = write_run(tmp_path, known_bits(180), params={"vdd": "1.8V"})
    with pytest.raises(WrdataError, match="not a number"):
        density.measure(folder)


def test_fractional_count(tmp_path):
    folder = write_run(tmp_path, known_bits(180), n_count=255.5)
    with pytest.raises(MeasureError, match="not a whole number"):
        density.measure(folder)


def test_node_column_names(tmp_path):
    folder = write_run(tmp_path, known_bits(180))
    lines = (folder / "mod.txt").read_text().splitlines()
    lines[0] = lines[0].replace("clk ", "v(clk)").replace("dout", "v(dout)")
    (folder / "mod.txt").write_text("\n".join(lines) + "\n")
    assert density.measure(folder)["ones"] == 180


# POST SCRIPT

def post(module, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures_printed(text):
    figures = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures


def test_post_prints_figures(tmp_path):
    result = post("lahmon.density", write_run(tmp_path, known_bits(180)))
    assert result.returncode == 0, result.stderr
    figures = figures_printed(result.stdout)
    assert set(figures) == {"density_err_pct", "ones", "dout_mismatch", "power_mw", "startup_us", "int1_peak_v", "int2_peak_v",
                            "int1_first_v"}
    assert figures["ones"] == 180
    assert figures["density_err_pct"] == pytest.approx(10.625, abs=1e-4)
    assert figures["power_mw"] == pytest.approx(0.8, rel=1e-5)


@pytest.mark.parametrize("damage", ["no_dir", "no_trace", "garbled", "short"])
def test_post_fails(tmp_path, damage):
    folder = write_run(tmp_path, known_bits(180))
    trace = folder / "mod.txt"
    if damage == "no_trace":
        trace.unlink()
    elif damage == "garbled":
        trace.write_text(trace.read_text().replace("e-0", "e-O", 1))
    elif damage == "short":
        trace.write_text("\n".join(trace.read_text().splitlines()[:2000]) + "\n")
    result = post("lahmon.density", None if damage == "no_dir" else folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("density: ")


# MAKE SIM

def test_plot_size(tmp_path):
    run = density.load(write_run(tmp_path / "run", known_bits(180)))
    picture = tmp_path / "sim" / "mod_dc.png"
    sim.plot(run, density.dc_figures(run), picture)
    header = picture.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 800
    assert int.from_bytes(header[20:24], "big") == 500


STAND_IN = """
import shutil, sys
source, target, code = sys.argv[1:]
if source != "-":
    shutil.copytree(source, target)
    open(target + "/run.log", "w").write("run\\n")
print("mod_dc tt vin_fs=0.3: density_err_pct=10.625")
print("Not a sign-off. Configured netlists; runs in build/signoff/lahmon.sim.mod_dc/spec")
sys.exit(int(code))
"""


def stand_in(tmp_path, code, with_run=True, **options):
    source = write_run(tmp_path / "made", known_bits(180), **options)
    target = tmp_path / "root/build/signoff/lahmon.sim.mod_dc/spec/mod_dc/tt_vin_fs_0.3"
    target.parent.mkdir(parents=True)
    return [sys.executable, "-c", STAND_IN, str(source) if with_run else "-", str(target), str(code)]


def test_sim_draws_the_run(tmp_path, capsys):
    sim.main(stand_in(tmp_path, 0), tmp_path / "root")
    assert (tmp_path / "root" / sim.PICTURE).stat().st_size > 10000
    assert "180 ones in 256, density 0.70312, error 10.625 %FS" in capsys.readouterr().out


def test_sim_failed_run_still_drawn(tmp_path):
    with pytest.raises(sim.SimError, match="exited 1"):
        sim.main(stand_in(tmp_path, 1), tmp_path / "root")
    assert (tmp_path / "root" / sim.PICTURE).is_file()


def test_sim_unsound_run_still_drawn(tmp_path):
    command = stand_in(tmp_path, 0, common1=lambda time: 0.85 + 0.1 * time / time[-1])
    with pytest.raises(sim.SimError, match="int1 common mode never settles"):
        sim.main(command, tmp_path / "root")
    assert (tmp_path / "root" / sim.PICTURE).is_file()


def test_sim_garbled_run(tmp_path):
    command = stand_in(tmp_path, 0)
    (tmp_path / "made" / "mod.txt").write_text("time clk\n0 zero\n")
    with pytest.raises(sim.SimError, match="mod.txt:2"):
        sim.main(command, tmp_path / "root")
    assert not (tmp_path / "root" / sim.PICTURE).exists()


@pytest.mark.parametrize("code", [0, 2])
def test_sim_no_run_folder(tmp_path, code):
    with pytest.raises(sim.SimError, match="no mod_dc run"):
        sim.main(stand_in(tmp_path, code, with_run=False), tmp_path / "root")
    assert not (tmp_path / "root" / sim.PICTURE).exists()


def test_sim_old_run_ignored(tmp_path):
    command = stand_in(tmp_path, 0)
    sim.main(command, tmp_path / "root")
    log = tmp_path / "root/build/signoff/lahmon.sim.mod_dc/spec/mod_dc/tt_vin_fs_0.3/run.log"
    os.utime(log, (1e9, 1e9))
    with pytest.raises(sim.SimError, match="no mod_dc run"):
        sim.main([sys.executable, "-c", "print('runs in build/signoff/lahmon.sim.mod_dc/spec')"], tmp_path / "root")


def test_sim_without_signoff(tmp_path):
    with pytest.raises(sim.SimError, match="cannot start"):
        sim.main([str(tmp_path / "no-such-command")], tmp_path)


# DOUT AGAINST THE DAC PULSE

def test_dout_matches_pulses(tmp_path):
    bits = known_bits(150)
    figures = density.measure(write_run(tmp_path, bits))
    assert figures["dout_mismatch"] == 0


def test_dout_mismatch_counts_flipped_pulses(tmp_path):
    bits = known_bits(150)
    pulses = bits.copy()
    for k in (40, 41, 200):
        pulses[k] = 1 - pulses[k]
    pulses[10] = 1 - pulses[10]  # before the counted window
    figures = density.measure(write_run(tmp_path, bits, pulses=pulses))
    assert figures["dout_mismatch"] == 3


def test_dout_mismatch_inverted_pulses_count_every_clock(tmp_path):
    bits = known_bits(150)
    figures = density.measure(write_run(tmp_path, bits, pulses=1 - bits))
    assert figures["dout_mismatch"] == 256


def test_dout_mismatch_without_pulse_columns_fails(tmp_path):
    folder = write_run(tmp_path, known_bits(150))
    lines = (folder / "mod.txt").read_text().splitlines()
    kept = [" ".join(line.split()[:-2]) for line in lines]
    (folder / "mod.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match="no column up, dn"):
        density.measure(folder)
