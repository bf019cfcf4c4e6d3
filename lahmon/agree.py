"""Power-down, wake-up and the loop model against the transistors: one whole-modulator run and one pulse response."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from lahmon import blocks, density, loop, powerdown, pulse, wrdata
from lahmon.density import MeasureError

AGREE_COLUMNS = ("time", "clk", "dout", "int1p", "int1n", "int2p", "int2n")
ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mod_pd.sp"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


# TRANSISTORS

def start_state(run):
    """int1 and int2 (V differential) at the first counted edge, and the decisions from there."""
    edges, bits = density.decisions(run)
    time = run.trace["time"]
    x1 = np.interp(edges[0], time, run.trace["int1p"] - run.trace["int1n"])
    x2 = np.interp(edges[0], time, run.trace["int2p"] - run.trace["int2n"])
    return float(x1), float(x2), bits


def inline_includes(text, root=ROOT, seen=()):
    """The deck with each relative .include replaced by the text of that file under root, nested
    ones too, as signoff writes its own decks: ngspice looks for a relative include beside the file
    that names it, not in the project."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        name = match.group(1).strip("'\"") if match else None
        if not match or Path(name).is_absolute():
            lines.append(line)
            continue
        path = Path(root) / name
        if path in seen:
            raise MeasureError(f"{path}: included from itself")
        try:
            included = path.read_text()
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror or error}") from None
        lines += [f"* {line}", inline_includes(included, root, seen + (path,)).rstrip("\n"),
                  f"* end of {match.group(1)}"]
    return "\n".join(lines) + "\n"


def with_lines(deck, lines, root=ROOT):
    """The deck with lines (the corner's models and cells, parameters) after its title line and
    its relative includes inlined, for a run outside signoff's own."""
    title, _, body = Path(deck).read_text().partition("\n")
    return "\n".join([title, *lines, inline_includes(body, root)])


def modulator_deck(header, netlist, vin_fs, deck=DECK, root=ROOT):
    return with_lines(deck, [f".include {header}", f".include {netlist}", f".param vin_fs={vin_fs!r}"], root)


# COMPARISON

def measure(folder, figures):
    """Compare the transistors' count in folder with the loop model run on the block figures."""
    return compare(density.load(folder, AGREE_COLUMNS), figures)


def compare(run, figures):
    x1, x2, bits = start_state(run)
    ones = int(bits.sum())
    ones_model = loop.agree(figures, run.params["vin_fs"], x1, x2, int(bits[0]), run.count)
    return {
        "density_diff_pct": 2.0 * (ones_model - ones) / run.count * 100,
        "ones": ones,
        "ones_model": ones_model,
        "int1_start_v": x1,
        "int2_start_v": x2,
    }


def bench():
    """The block figures at the corner without the noise decks, then the modulator from a power-down,
    then its power-down figures and the comparison over the 256 clocks after 32 that follow the wake-up,
    then the loop filter's response to one DAC pulse on both."""
    setting = blocks.environment()
    try:
        vin_fs = float(os.environ["SIGNOFF_VIN_FS"])
    except KeyError:
        raise MeasureError("SIGNOFF_VIN_FS is not set") from None
    folder = setting["folder"]
    timings = {}
    figures = blocks.measure(folder, timings, noise=False)
    deck = modulator_deck(setting["header"], setting["netlist"], vin_fs)
    params = Path(folder) / density.PARAMS
    if params.exists():
        params.unlink()
    blocks.run_deck(folder, "modulator", deck, [density.TRACE], timings)
    run = powerdown.load(folder)
    result = powerdown.pd_figures(run)
    result.update(compare(run, figures))

    # PULSE RESPONSE
    params.unlink()
    deck = modulator_deck(setting["header"], setting["netlist"], vin_fs, deck=pulse.DECK)
    blocks.run_deck(folder, "pulse", deck, list(pulse.TRACES), timings)
    result.update(pulse.measure(folder, figures))
    for name in ("rin1_ohm", "rdac1_ohm", "rin2_ohm", "rdac2_ohm"):
        result[name.replace("_ohm", "_kohm")] = figures[name] / 1e3
    for name in ("ci1_f", "ci2_f"):
        result[name.replace("_f", "_pf")] = figures[name] * 1e12
    return result


def main():
    try:
        figures = bench()
    except (MeasureError, blocks.BlockError, loop.BlocksError, wrdata.WrdataError, OSError) as error:
        sys.exit(f"agree: {error}")
    density.report(figures)


if __name__ == "__main__":
    main()
