"""Supply rejection against frequency from a psrr run, for the datasheet."""

import argparse
import sys
from pathlib import Path

import numpy as np

from lahmon import wrdata
from lahmon.density import MeasureError

SIGNAL = "psrr_signal.txt"
SUPPLY = "psrr_supply.txt"


def rejection(folder):
    """Frequencies (Hz) and the supply ripple referred to the input, as rejection in dB."""
    signal = wrdata.read(str(Path(folder) / SIGNAL))
    supply = wrdata.read(str(Path(folder) / SUPPLY))
    for name, table, column in ((SIGNAL, signal, "gain"), (SUPPLY, supply, "supply")):
        if "frequency" not in table or column not in table:
            raise MeasureError(f"{name}: needs frequency and {column}, has {', '.join(table)}")
    frequency = np.real(signal["frequency"])
    if len(frequency) != len(supply["frequency"]) or not np.allclose(frequency, np.real(supply["frequency"])):
        raise MeasureError("the signal and supply runs have different frequencies")
    return frequency, np.real(signal["gain"]) - np.real(supply["supply"])


def plot(frequency, rejection_db, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.semilogx(frequency, rejection_db)
    axes.axvline(7812.5, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("supply rejection at the input (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lahmon.psrr_curve")
    parser.add_argument("folder", help="the psrr bench's run folder")
    parser.add_argument("picture")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    try:
        frequency, rejection_db = rejection(arguments.folder)
    except (MeasureError, wrdata.WrdataError) as error:
        sys.exit(f"psrr_curve: {error}")
    plot(frequency, rejection_db, arguments.picture, arguments.title)
    for at in (1e3, 7812.5):
        print(f"rejection at {at:g} Hz = {np.interp(np.log(at), np.log(frequency), rejection_db):.4g} dB")


if __name__ == "__main__":
    main()
