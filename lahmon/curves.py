"""The model's datasheet curves: SNDR against input amplitude, and the spectrum at -6 dBFS."""

import argparse
import sys
from pathlib import Path

import numpy as np

from lahmon import loop, model, spectrum
from lahmon.density import MeasureError

AMPLITUDES_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1)


def sndr_against_amplitude(figures, amplitudes_dbfs=AMPLITUDES_DBFS):
    """(dBFS, SNDR in dB) for one noisy record at each amplitude."""
    points = []
    for level in amplitudes_dbfs:
        result = loop.measure(figures, amplitude=10 ** (level / 20), realizations=(0,))
        points.append((level, result["sndr_db"]))
    return points


def spectrum_record(figures, amplitude_dbfs=-6.0):
    """Power per bin and the figures of one noisy record at the model's own bin and length."""
    state = loop.Loop.from_blocks(figures)
    frequency = loop.SIGNAL_BIN * state.clock / loop.CLOCKS
    record = loop.run(state, loop.SETTLE + loop.CLOCKS, model.sine(10 ** (amplitude_dbfs / 20), frequency), seeds=(0,))
    samples = 2.0 * record.bits[0, loop.SETTLE:] - 1.0
    result, power = spectrum.analyse(samples, loop.SIGNAL_BIN, state.clock)
    return power, result


def plot_amplitude(points, corner, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    level, sndr = np.array(points).T
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.plot(level, sndr, "o-", color="tab:blue", markersize=3)
    axis.axhline(74, color="tab:red", linewidth=0.8, label="74 dB at -6 dBFS")
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 7.8125 kHz (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(f"loop model, {corner} block figures, one record a point", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lahmon.curves")
    parser.add_argument("blocks", help="blocks.json of one corner")
    parser.add_argument("--doc", default="doc", help="folder for the pictures")
    arguments = parser.parse_args(argv)
    try:
        figures = loop.load(arguments.blocks)
        corner = figures.get("corner", "?")
        points = sndr_against_amplitude(figures)
        power, result = spectrum_record(figures)
    except (loop.BlocksError, MeasureError) as error:
        sys.exit(f"curves: {error}")

    folder = Path(arguments.doc)
    plot_amplitude(points, corner, folder / "model_sndr_amplitude.png")
    spectrum.plot(power, figures["clock_hz"], result, f"loop model, {corner}, -6 dBFS", folder / "model_spectrum.png")
    for level, sndr in points:
        print(f"sndr_db_at_{abs(level)}dbfs = {sndr:.2f}")
    peak = max(points, key=lambda point: point[1])
    print(f"peak_sndr_db = {peak[1]:.2f} at {peak[0]} dBFS")
    print(f"spectrum_sndr_db = {result['sndr_db']:.2f}")


if __name__ == "__main__":
    main()
