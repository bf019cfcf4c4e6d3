"""OTA1's input-pair gm against the modulator's SNDR, with every other block figure held at one corner."""

import argparse
import copy
import json
import math
import sys
from pathlib import Path

import numpy as np

from lahmon import loop
from lahmon.density import MeasureError

FACTORS = (0.01, 0.02, 0.03, 0.05, 0.1, 0.2, 0.5, 1.0, 1.4)
TARGET_DB = 77.0  # the specification's 74 dB with 3 dB to spare
TRIM_STEP_MV = 0.5  # at the modulator's input, with the corner's own gm


def scaled(blocks, factor):
    """Block figures with OTA1's pair gm multiplied by `factor` at a fixed Cc, tail current and pair area.

    The unity-gain frequency and the DC gain follow gm, the output stage's transfer follows it in input
    volts (gm_out as gm, the cubic as gm^3), the white noise density goes as 1/gm and the flicker
    density, set by the pair's area, stays.
    """
    if not factor > 0:
        raise loop.BlocksError(f"gm factor {factor!r} is not positive")
    result = copy.deepcopy(blocks)
    ota = result["ota1"]
    flicker = ota["noise_1k_v2_hz"] - ota["noise_white_v2_hz"]
    ota["gm_s"] *= factor
    ota["ugbw_hz"] *= factor
    ota["gain_db"] += 20 * math.log10(factor)
    ota["gm_out_s"] *= factor
    ota["g3_a_per_v3"] *= factor ** 3
    ota["noise_white_v2_hz"] /= factor
    ota["noise_1k_v2_hz"] = ota["noise_white_v2_hz"] + flicker
    return result


def sweep(blocks, factors=FACTORS, **settings):
    loop.check(blocks)
    rows = []
    for factor in factors:
        figures = loop.check(scaled(blocks, factor))
        result = loop.measure(figures, **settings)
        ota = figures["ota1"]
        rows.append({
            "factor": factor,
            "gm_us": ota["gm_s"] * 1e6,
            "ugbw_mhz": ota["ugbw_hz"] * 1e-6,
            "gain_db": ota["gain_db"],
            "white_nv": math.sqrt(ota["noise_white_v2_hz"]) * 1e9,
            "trim_step_mv": TRIM_STEP_MV / factor,
            "ota1_v2": result["ota1_thermal_v2"] + result["ota1_flicker_v2"],
            "input_mv": result["ota1_input_peak_v"] * 1e3,
            "sndr_db": result["sndr_db"],
        })
    return rows


def least_gm(gm, sndr, target=TARGET_DB):
    """Least gm from which every larger swept gm keeps `target`, interpolated in log gm at the crossing.

    Returns None when the largest gm misses it. When even the least swept gm keeps it, that gm is
    returned, and the true answer may lie below the sweep.
    """
    gm = np.asarray(gm, dtype=float)
    sndr = np.asarray(sndr, dtype=float)
    if gm.shape != sndr.shape or gm.ndim != 1 or len(gm) < 2:
        raise MeasureError("a sweep needs two or more points with one SNDR each")
    if not (np.all(np.isfinite(gm)) and np.all(np.isfinite(sndr))) or np.any(gm <= 0):
        raise MeasureError("a sweep point has no finite SNDR or a gm that is not positive")
    if len(np.unique(gm)) != len(gm):
        raise MeasureError("a gm is swept twice")
    order = np.argsort(gm)
    gm, sndr = gm[order], sndr[order]
    passing = sndr >= target
    if not passing[-1]:
        return None
    first = len(passing) - np.argmin(passing[::-1]) if not passing.all() else 0
    if first == 0:
        return float(gm[0])
    low, high = first - 1, first
    fraction = (target - sndr[low]) / (sndr[high] - sndr[low])
    return float(math.exp(math.log(gm[low]) + fraction * (math.log(gm[high]) - math.log(gm[low]))))


# OUTPUTS

def picture(rows, least, corner, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    gm = [row["gm_us"] for row in rows]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(gm, [row["sndr_db"] for row in rows], "o-", color="tab:blue", linewidth=1)
    axis.axhline(TARGET_DB, color="tab:red", linewidth=0.8)
    if least is not None:
        axis.axvline(least * 1e6, color="tab:gray", linewidth=0.8, linestyle="--")
    axis.set_xlabel("OTA1 pair gm (uS)")
    axis.set_ylabel("SNDR at -6 dBFS (dB)")
    axis.set_title(f"loop model, {corner} block figures", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def table(rows, least, source, corner, clocks, note=None):
    lines = [
        "OTA1 gm sweep",
        "=============",
        "",
        f"This page is written by ``make gm-sweep`` (lahmon/gm_sweep.py) from the block figures in",
        f"``{source}`` (corner {corner}), with the loop model's record of {clocks:,} clocks.",
        *([f"The file says of itself: {note}."] if note else []),
        "Only OTA1's pair gm is swept. At a fixed Cc it sets the unity-gain frequency and the DC gain, the",
        "white noise density goes as 1/gm and the flicker density stays. The trim step is ΔI/gm, scaled",
        f"from {TRIM_STEP_MV} mV at the corner's own gm. Every other figure is held at the corner.",
        "The model holds no large-signal transfer of the input pair and no slew limit of its tail, so",
        "where OTA1's input peaks at tens of millivolts the pair leaves its linear range and the row",
        "overstates the SNDR.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - gm (µS)",
        "     - UGBW (MHz)",
        "     - gain (dB)",
        "     - white noise (nV/√Hz)",
        "     - trim step (mV)",
        "     - OTA1 noise in band (V²)",
        "     - OTA1 input peak (mV)",
        "     - SNDR (dB)",
    ]
    for row in rows:
        lines += [
            f"   * - {row['gm_us']:.1f}",
            f"     - {row['ugbw_mhz']:.2f}",
            f"     - {row['gain_db']:.1f}",
            f"     - {row['white_nv']:.1f}",
            f"     - {row['trim_step_mv']:.3g}",
            f"     - {row['ota1_v2']:.2e}",
            f"     - {row['input_mv']:.2g}",
            f"     - {row['sndr_db']:.1f}",
        ]
    lines.append("")
    if least is None:
        lines.append(f"No swept gm keeps {TARGET_DB:g} dB at this corner.")
    else:
        lines.append(f"The least gm that keeps {TARGET_DB:g} dB at this corner is {least * 1e6:.1f} µS.")
    lines += ["", ".. image:: gm_sweep.png", "   :width: 60 %", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lahmon.gm_sweep")
    parser.add_argument("blocks", help="blocks.json of the corner")
    parser.add_argument("--doc", default="doc", help="folder for gm_sweep.rst and gm_sweep.png")
    parser.add_argument("--clocks", type=int, default=loop.CLOCKS)
    arguments = parser.parse_args(argv)
    try:
        figures = loop.load(arguments.blocks)
        with open(arguments.blocks) as handle:
            blocks = json.load(handle)
        rows = sweep(blocks, clocks=arguments.clocks)
        least = least_gm([row["gm_us"] * 1e-6 for row in rows], [row["sndr_db"] for row in rows])
    except (loop.BlocksError, MeasureError) as error:
        sys.exit(f"gm_sweep: {error}")
    for row in rows:
        print(f"gm {row['gm_us']:.1f} uS: sndr_db = {row['sndr_db']:.2f}")
    folder = Path(arguments.doc)
    picture(rows, least, figures["corner"], folder / "gm_sweep.png")
    text = table(rows, least, arguments.blocks, figures["corner"], arguments.clocks, blocks.get("note"))
    (folder / "gm_sweep.rst").write_text(text)
    if least is None:
        sys.exit(f"gm_sweep: no swept gm keeps {TARGET_DB:g} dB")
    print(f"least_gm_s = {least:.6g}")


if __name__ == "__main__":
    main()
