import shutil
from pathlib import Path

import numpy as np
import pytest

from lahmon import model, spectrum
from lahmon.density import MeasureError
from test_density import FCLK, figures_printed, post, write_run

COUNT = 1 << 16
WIDE = FCLK / 16  # a band of 4,096 bins, so a white floor is known within 0.2 dB
SIGNAL_BIN = 101


def tone(amplitude, cycles, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def white(sigma, count=COUNT, seed=11):
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def expected_snr(amplitude, sigma, band=WIDE):
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * band / FCLK))


# KNOWN ANSWERS

@pytest.mark.parametrize("amplitude, sigma", [(0.5, 1e-3), (0.25, 1e-3), (0.5, 2e-3), (0.5, 1e-3 * 2 ** 0.5)])
def test_sine_in_white_noise(amplitude, sigma):
    figures, _ = spectrum.analyse(tone(amplitude, SIGNAL_BIN) + white(sigma), SIGNAL_BIN, FCLK, WIDE)
    assert figures["sndr_db"] == pytest.approx(expected_snr(amplitude, sigma), abs=0.5)
    assert figures["snr_db"] == pytest.approx(figures["sndr_db"], abs=0.05)
    assert figures["signal_dbfs"] == pytest.approx(20 * np.log10(amplitude), abs=0.05)
    noise = 10 * np.log10(sigma ** 2 * 2 * WIDE / FCLK / spectrum.FULL_SCALE)
    assert figures["noise_dbfs"] == pytest.approx(noise, abs=0.5)


def test_double_amplitude_or_noise_is_seen():
    base, _ = spectrum.analyse(tone(0.5, SIGNAL_BIN) + white(1e-3), SIGNAL_BIN, FCLK, WIDE)
    loud, _ = spectrum.analyse(tone(1.0, SIGNAL_BIN) + white(1e-3), SIGNAL_BIN, FCLK, WIDE)
    noisy, _ = spectrum.analyse(tone(0.5, SIGNAL_BIN) + white(2 ** 0.5 * 1e-3), SIGNAL_BIN, FCLK, WIDE)
    assert loud["sndr_db"] - base["sndr_db"] == pytest.approx(6.02, abs=0.3)
    assert base["sndr_db"] - noisy["sndr_db"] == pytest.approx(3.01, abs=0.3)


def test_offset_is_not_noise():
    clean, _ = spectrum.analyse(tone(0.5, SIGNAL_BIN) + white(1e-3), SIGNAL_BIN, FCLK, WIDE)
    offset, _ = spectrum.analyse(tone(0.5, SIGNAL_BIN) + white(1e-3) + 0.1, SIGNAL_BIN, FCLK, WIDE)
    assert offset["sndr_db"] == pytest.approx(clean["sndr_db"], abs=0.05)


def test_noise_outside_the_band_is_not_counted():
    sigma = 1e-3
    count = COUNT
    noise = white(sigma)
    spectrum_out = np.fft.rfft(noise)
    spectrum_out[: int(WIDE / FCLK * count) + 2] = 0
    outside = np.fft.irfft(spectrum_out, count)
    figures, _ = spectrum.analyse(tone(0.5, SIGNAL_BIN) + outside + white(1e-5, seed=3), SIGNAL_BIN, FCLK, WIDE)
    assert figures["sndr_db"] == pytest.approx(expected_snr(0.5, 1e-5), abs=0.5)


# HARMONICS

@pytest.mark.parametrize("second, third, worst, level", [(1e-3, 1e-4, 2, -54.0), (1e-4, 1e-3, 3, -54.0)])
def test_largest_harmonic(second, third, worst, level):
    record = tone(0.5, SIGNAL_BIN) + tone(second, 2 * SIGNAL_BIN) + tone(third, 3 * SIGNAL_BIN) + white(1e-5)
    figures, _ = spectrum.analyse(record, SIGNAL_BIN, FCLK, WIDE)
    assert figures["harmonic_order"] == worst
    assert figures["harmonic_dbc"] == pytest.approx(level, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(10 * np.log10(0.5 ** 2 / (second ** 2 + third ** 2)), abs=0.1)
    assert figures["snr_db"] > figures["sndr_db"] + 20


# BAD INPUT

@pytest.mark.parametrize("record, signal_bin, error", [
    (np.zeros(0), SIGNAL_BIN, "one-dimensional"),
    (np.full(COUNT, np.nan), SIGNAL_BIN, "not finite"),
    (np.zeros(COUNT), SIGNAL_BIN, "no signal"),
    (tone(0.5, SIGNAL_BIN), 100.5, "not a whole number"),
    (tone(0.5, 1), 1, "not inside the band"),
    (tone(0.5, 5000), 5000, "not inside the band"),
    (tone(0.5, SIGNAL_BIN).reshape(2, -1), SIGNAL_BIN, "one-dimensional"),
])
def test_bad_record(record, signal_bin, error):
    with pytest.raises(MeasureError, match=error):
        spectrum.analyse(record, signal_bin, FCLK, WIDE)


def test_band_past_nyquist():
    with pytest.raises(MeasureError, match="past half"):
        spectrum.analyse(tone(0.5, SIGNAL_BIN), SIGNAL_BIN, FCLK, FCLK)


# BENCH FOLDER

CLOCKS = 8192
SETTLE = 16
BIN = 5


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    frequency = BIN * FCLK / CLOCKS
    bits, _, _ = model.simulate(SETTLE + CLOCKS, model.sine(0.5, frequency))
    folder = write_run(tmp_path_factory.mktemp("bench"), bits, vin_fs=0.5, n_skip=SETTLE, n_count=CLOCKS,
                       params={"fin": frequency, "bin": BIN})
    return folder, bits


def damaged(bench, target, damage):
    folder = Path(target) / "run"
    shutil.copytree(bench[0], folder)
    trace, params = folder / "mod.txt", folder / "params.txt"
    if damage == "no_trace":
        trace.unlink()
    elif damage == "garbled":
        text = trace.read_text()
        trace.write_text(text.replace("e-0", "e-O", 1))
    elif damage == "no_bin":
        params.write_text("".join(line for line in params.read_text().splitlines(True) if not line.startswith("bin")))
    elif damage == "five_figures":
        lines = [line if not line.startswith("fin") else f"fin = {float(f'{BIN * FCLK / CLOCKS:.5g}')!r}\n"
                 for line in params.read_text().splitlines(True)]
        params.write_text("".join(lines))
    elif damage == "not_coherent":
        lines = [line if not line.startswith("fin") else f"fin = {BIN * FCLK / CLOCKS * 1.01!r}\n"
                 for line in params.read_text().splitlines(True)]
        params.write_text("".join(lines))
    return folder


def test_bench_folder(bench):
    folder, bits = bench
    direct, _ = spectrum.analyse(2.0 * bits[SETTLE:] - 1.0, BIN, FCLK)
    result = post("lahmon.spectrum", folder)
    assert result.returncode == 0, result.stderr
    figures = figures_printed(result.stdout)
    assert figures["sndr_db"] == pytest.approx(direct["sndr_db"], abs=1e-4)
    assert figures["signal_dbfs"] == pytest.approx(-6.0, abs=0.3)
    assert (folder / spectrum.PICTURE).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_bench_folder_fin_as_ngspice_prints_it(bench, tmp_path):
    folder, bits = bench
    direct, _ = spectrum.analyse(2.0 * bits[SETTLE:] - 1.0, BIN, FCLK)
    figures = spectrum.measure(damaged(bench, tmp_path, "five_figures"))
    assert figures["sndr_db"] == pytest.approx(direct["sndr_db"], abs=1e-9)


def test_bench_folder_not_coherent(bench, tmp_path):
    with pytest.raises(MeasureError, match="is not bin"):
        spectrum.measure(damaged(bench, tmp_path, "not_coherent"))


@pytest.mark.parametrize("damage", ["no_dir", "no_trace", "garbled", "no_bin"])
def test_bench_folder_fails(bench, tmp_path, damage):
    folder = None if damage == "no_dir" else damaged(bench, tmp_path, damage)
    result = post("lahmon.spectrum", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("spectrum: ")
