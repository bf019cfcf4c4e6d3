"""Rdac2 against the modulator's SNDR and swings, every other block figure held, at each corner."""

import argparse
import copy
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from lahmon import loop
from lahmon.density import MeasureError

FACTORS = (0.8, 0.85, 0.9, 0.95, 1.0, 1.1)  # Rdac2 against the drawn value
HALF = (tuple(range(0, 8)), tuple(range(8, 16)))  # two sets of records, for the resolution
OVERLOAD_DBFS = -2.0
SWING_6DB = 0.5  # V, each integrator at -6 dBFS (design review, R4)
SWING_2DB = 0.8  # V, each integrator at -2 dBFS


def scaled(blocks, factor):
    """Block figures with Rdac2 multiplied by `factor`, its units longer at the same width and count.

    DAC2's charge per pulse goes as 1/Rdac2. The pulse's delay is the distributed RC of the chain,
    and the joints' wiring, which stays with the unit count, holds most of its capacitance, so the
    delay is taken to go as the factor.
    """
    if not factor > 0:
        raise loop.BlocksError(f"Rdac2 factor {factor!r} is not positive")
    result = copy.deepcopy(blocks)
    result["rdac2_ohm"] *= factor
    dac = result["dac2"]
    dac["charge_c"] /= factor
    dac["charge_ideal_c"] /= factor
    dac["delay_s"] *= factor
    return result


def k2_over_k1(figures):
    coefficients = loop.Loop.from_blocks(figures).coefficients
    return coefficients.a2 / (coefficients.a1 * coefficients.c1)


def point(blocks, factor, clocks=loop.CLOCKS):
    """SNDR at -6 dBFS from two sets of records, their half difference, and the swings."""
    figures = loop.check(scaled(blocks, factor))
    halves = [loop.measure(figures, clocks=clocks, realizations=records) for records in HALF]
    loud = loop.measure(figures, clocks=clocks, amplitude=10 ** (OVERLOAD_DBFS / 20), realizations=HALF[0][:4])
    sndr = [half["sndr_db"] for half in halves]
    return {
        "factor": factor,
        "k2_k1": k2_over_k1(figures),
        "sndr_db": sum(sndr) / 2,
        "resolution_db": abs(sndr[0] - sndr[1]) / 2,
        "quantization_v2": sum(half["quantization_v2"] for half in halves) / 2,
        "int1_peak_v": max(half["int1_peak_v"] for half in halves),
        "int2_peak_v": max(half["int2_peak_v"] for half in halves),
        "int1_peak_2db_v": loud["int1_peak_v"],
        "int2_peak_2db_v": loud["int2_peak_v"],
    }


def within_swings(row):
    return (row["int1_peak_v"] <= SWING_6DB and row["int2_peak_v"] <= SWING_6DB
            and row["int1_peak_2db_v"] <= SWING_2DB and row["int2_peak_2db_v"] <= SWING_2DB)


def _job(arguments):
    blocks, factor, clocks = arguments
    return point(blocks, factor, clocks)


def sweep(corners, factors=FACTORS, clocks=loop.CLOCKS, workers=1):
    """{corner: rows} for blocks given as {corner: block figures}."""
    for blocks in corners.values():
        loop.check(blocks)
    jobs = [(blocks, factor, clocks) for blocks in corners.values() for factor in factors]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(_job, jobs))
    result = {}
    for index, corner in enumerate(corners):
        result[corner] = rows[index * len(factors):(index + 1) * len(factors)]
    return result


def best_factor(result):
    """The factor whose worst SNDR over the corners is highest, among those within the swings."""
    factors = [row["factor"] for row in next(iter(result.values()))]
    best, best_worst = None, -math.inf
    for index, factor in enumerate(factors):
        rows = [rows[index] for rows in result.values()]
        if not all(within_swings(row) for row in rows):
            continue
        worst = min(row["sndr_db"] for row in rows)
        if worst > best_worst:
            best, best_worst = factor, worst
    return best, best_worst


# OUTPUTS

def picture(result, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, rows in result.items():
        axis.errorbar([row["k2_k1"] for row in rows], [row["sndr_db"] for row in rows],
                      yerr=[row["resolution_db"] for row in rows], marker="o", linewidth=1, capsize=2, label=corner)
    axis.set_xlabel("k2/k1")
    axis.set_ylabel("SNDR at -6 dBFS (dB)")
    axis.set_title("loop model, Rdac2 swept", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def table(result, sources, clocks, best):
    lines = [
        "Rdac2 sweep",
        "===========",
        "",
        "This page is written by ``make k2-sweep`` (lahmon/k2_sweep.py) from the block figures in",
        *[f"``{source}``" + ("," if index < len(sources) - 1 else ".") for index, source in enumerate(sources)],
        f"Each point is the loop model's SNDR at -6 dBFS over {len(HALF[0]) * 2} records of {clocks:,} clocks,",
        "averaged from two sets of eight. The resolution is half the difference of the two sets. Only",
        "Rdac2 moves: DAC2's charge goes as 1/Rdac2 and its delay as Rdac2. The peaks are each",
        f"integrator's differential output, at -6 dBFS and at {OVERLOAD_DBFS:g} dBFS, held to {SWING_6DB:g} V and",
        f"{SWING_2DB:g} V by review case R4.",
        "",
    ]
    for corner, rows in result.items():
        lines += [
            f".. list-table:: {corner}",
            "   :header-rows: 1",
            "",
            "   * - Rdac2 factor",
            "     - k2/k1",
            "     - SNDR (dB)",
            "     - resolution (dB)",
            "     - quantization (V²)",
            "     - int1, int2 peak at -6 dBFS (V)",
            f"     - int1, int2 peak at {OVERLOAD_DBFS:g} dBFS (V)",
        ]
        for row in rows:
            lines += [
                f"   * - {row['factor']:.2f}",
                f"     - {row['k2_k1']:.2f}",
                f"     - {row['sndr_db']:.2f}",
                f"     - {row['resolution_db']:.2f}",
                f"     - {row['quantization_v2']:.2e}",
                f"     - {row['int1_peak_v']:.2f}, {row['int2_peak_v']:.2f}",
                f"     - {row['int1_peak_2db_v']:.2f}, {row['int2_peak_2db_v']:.2f}",
            ]
        lines.append("")
    factor, worst = best
    if factor is None:
        lines.append("No swept Rdac2 keeps the swings at every corner.")
    else:
        lines.append(f"Within the swings, the worst corner's SNDR is highest at Rdac2 × {factor:.2f} ({worst:.2f} dB).")
    lines += ["", ".. image:: k2_sweep.png", "   :width: 60 %", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lahmon.k2_sweep")
    parser.add_argument("blocks", nargs="+", help="blocks.json of each corner")
    parser.add_argument("--doc", default="doc", help="folder for k2_sweep.rst and k2_sweep.png")
    parser.add_argument("--clocks", type=int, default=loop.CLOCKS)
    parser.add_argument("--workers", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        corners = {}
        for path in arguments.blocks:
            figures = loop.load(path)
            with open(path) as handle:
                corners[figures["corner"]] = json.load(handle)
        result = sweep(corners, clocks=arguments.clocks, workers=arguments.workers)
    except (loop.BlocksError, MeasureError) as error:
        sys.exit(f"k2_sweep: {error}")
    for corner, rows in result.items():
        for row in rows:
            print(f"{corner} Rdac2 x {row['factor']:.2f} (k2/k1 {row['k2_k1']:.2f}): sndr_db = {row['sndr_db']:.2f} "
                  f"+- {row['resolution_db']:.2f}, peaks {row['int1_peak_v']:.2f} {row['int2_peak_v']:.2f} "
                  f"{row['int1_peak_2db_v']:.2f} {row['int2_peak_2db_v']:.2f}")
    best = best_factor(result)
    folder = Path(arguments.doc)
    picture(result, folder / "k2_sweep.png")
    (folder / "k2_sweep.rst").write_text(table(result, arguments.blocks, arguments.clocks, best))
    print(f"best_factor = {best[0]}")


if __name__ == "__main__":
    main()
