"""In-band SNDR, noise floor and harmonics of a bitstream, from a Hann-windowed FFT."""

import os
import sys
from pathlib import Path

import numpy as np

from lahmon import density, wrdata
from lahmon.density import MeasureError

BAND = 7812.5  # Hz
HARMONICS = 9
LOBE = 1  # bins each side of a coherent tone under the Hann window
FULL_SCALE = 0.5  # power of a sine of amplitude 1

SPECTRUM_COLUMNS = ("time", "clk", "dout")
SPECTRUM_PARAMS = density.DC_PARAMS + ("fin", "bin")
PICTURE = "spectrum.png"


def power_spectrum(samples):
    """One-sided power per bin of a Hann-windowed record: a sine of amplitude A sums to A²/2 over its lobe."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16:
        raise MeasureError(f"a record of shape {samples.shape} is not one-dimensional with 16 samples or more")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds values that are not finite")
    count = len(samples)
    window = np.hanning(count + 1)[:-1]  # periodic, so a coherent tone falls on three bins
    spectrum = np.fft.rfft(samples * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    power[0] /= 2.0
    return power


def _lobe(center, last):
    return [k for k in range(center - LOBE, center + LOBE + 1) if 0 <= k <= last]


def analyse(samples, signal_bin, rate, band=BAND):
    """Return the in-band figures of a record that holds signal_bin whole periods of a sine."""
    power = power_spectrum(samples)
    count = len(samples)
    band_bins = int(np.floor(band / rate * count))
    if band_bins >= len(power):
        raise MeasureError(f"a band of {band:g} Hz reaches past half of the {rate:g} Hz rate")
    if signal_bin != int(signal_bin):
        raise MeasureError(f"signal bin {signal_bin} is not a whole number, so the record is not coherent")
    signal_bin = int(signal_bin)
    if not LOBE < signal_bin - LOBE or signal_bin + LOBE > band_bins:
        raise MeasureError(f"signal bin {signal_bin} is not inside the band's bins {2 * LOBE + 1} to {band_bins - LOBE}")

    # BINS
    dc = set(range(0, LOBE + 1))
    signal = set(_lobe(signal_bin, band_bins))
    harmonic_bins = {}
    for order in range(2, HARMONICS + 1):
        center = order * signal_bin
        if center > band_bins:
            break
        harmonic_bins[order] = set(_lobe(center, band_bins)) - signal - dc
    in_band = set(range(band_bins + 1)) - dc - signal
    spurs = set().union(*harmonic_bins.values()) if harmonic_bins else set()
    noise = sorted(in_band - spurs)
    if len(noise) < 4:
        raise MeasureError(f"only {len(noise)} noise bins in the band")

    # POWERS
    # Bins under the DC and signal lobes are filled in at the mean noise density, so a flat floor
    # integrates to its true in-band power.
    signal_power = power[sorted(signal)].sum()
    noise_power = power[noise].mean() * band_bins
    spur_power = sum(power[sorted(bins)].sum() for bins in harmonic_bins.values())
    if signal_power <= 0 or noise_power <= 0:
        raise MeasureError("no signal or no noise in the band")

    figures = {
        "sndr_db": 10 * np.log10(signal_power / (noise_power + spur_power)),
        "snr_db": 10 * np.log10(signal_power / noise_power),
        "signal_dbfs": 10 * np.log10(signal_power / FULL_SCALE),
        "noise_dbfs": 10 * np.log10(noise_power / FULL_SCALE),
        "floor_dbfs": 10 * np.log10(np.median(power[noise]) / FULL_SCALE),
    }
    if harmonic_bins:
        powers = {order: power[sorted(bins)].sum() for order, bins in harmonic_bins.items()}
        worst = max(powers, key=powers.get)
        figures["harmonic_dbc"] = 10 * np.log10(max(powers[worst], 1e-300) / signal_power)
        figures["harmonic_order"] = worst
    return figures, power


# BENCH

def load(folder):
    run = density.load(folder, SPECTRUM_COLUMNS, SPECTRUM_PARAMS)
    params = run.params
    expected = params["bin"] * params["fclk"] / run.count
    # ngspice's echo prints fin to five significant figures (1220.7 for 1220.703125)
    if abs(params["fin"] - expected) > 1e-4 * expected:
        raise MeasureError(f"fin = {params['fin']:g} Hz is not bin {params['bin']:g} of {run.count} clocks "
                           f"({expected:g} Hz)")
    _, bits = density.decisions(run)
    return run, 2.0 * bits - 1.0


def plot(power, rate, figures, title, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.arange(len(power)) * rate / (2 * (len(power) - 1))
    level = 10 * np.log10(np.maximum(power, 1e-30) / FULL_SCALE)
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.semilogx(frequency[1:], level[1:], linewidth=0.5, color="tab:blue")
    axis.axvline(BAND, color="tab:red", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS per bin (Hann)")
    axis.set_ylim(-160, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"{title}: SNDR {figures['sndr_db']:.1f} dB in {BAND:g} Hz", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def measure(folder, picture=None, title="long_sine"):
    run, samples = load(folder)
    figures, power = analyse(samples, run.params["bin"], run.params["fclk"])
    if picture:
        plot(power, run.params["fclk"], figures, title, picture)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = Path(argv[0]) if argv else Path(density.run_folder())
        corner = os.environ.get("SIGNOFF_CORNER", "")
        title = f"long_sine {corner}".strip()
        figures = measure(folder, folder / PICTURE, title)
    except (MeasureError, wrdata.WrdataError) as error:
        sys.exit(f"spectrum: {error}")
    density.report(figures)


if __name__ == "__main__":
    main()
