"""Ones density of the model against the transistors, both started from the same state at clock 32."""

import sys
from pathlib import Path

import numpy as np

from lahmon import density, loop, model, wrdata
from lahmon.density import MeasureError

PASSIVES = "passives.txt"
AGREE_COLUMNS = ("time", "clk", "dout", "int1p", "int1n", "int2p", "int2n")
PASSIVE_NAMES = ("rin1_v", "rin1_a", "rdac1_v", "rdac1_a", "rin2_v", "rin2_a", "rdac2_v", "rdac2_a",
                 "ci1_f", "ci2_f")

# PASSIVES

def passives(folder):
    """Rin1, Rdac1, Rin2, Rdac2 in ohm and Ci1, Ci2 in farad from the spare cells' op and ac runs."""
    values = wrdata.read_params(str(Path(folder) / PASSIVES))
    missing = [name for name in PASSIVE_NAMES if name not in values]
    if missing:
        raise MeasureError(f"{Path(folder) / PASSIVES}: no {', '.join(missing)}")
    result = {}
    for name in ("rin1", "rdac1", "rin2", "rdac2"):
        volts, amps = values[name + "_v"], values[name + "_a"]
        if volts <= 0 or amps <= 0:
            raise MeasureError(f"{name}: {volts:g} V drives {amps:g} A, not a current into the summing node")
        result[name] = volts / amps
    for name in ("ci1", "ci2"):
        if values[name + "_f"] <= 0:
            raise MeasureError(f"{name} = {values[name + '_f']:g} F is not a capacitance")
        result[name] = values[name + "_f"]
    return result


# TRANSISTORS

def start_state(run):
    """int1 and int2 (V differential) at the first counted edge, and the decisions from there."""
    edges, bits = density.decisions(run)
    time = run.trace["time"]
    x1 = np.interp(edges[0], time, run.trace["int1p"] - run.trace["int1n"])
    x2 = np.interp(edges[0], time, run.trace["int2p"] - run.trace["int2n"])
    return float(x1), float(x2), bits


# MODEL

def blocks(values, clock=model.CLOCK):
    """The loop model's block figures with the passives at the corner and every other block ideal.

    The ones density over the window depends on the OTAs, the comparator and the DAC switches only
    through offsets and charge per pulse, which their own rows hold within 0.3 % at every corner.
    """
    figures = loop.ideal_blocks(clock)
    figures.update(rin1_ohm=values["rin1"], rdac1_ohm=values["rdac1"], ci1_f=values["ci1"],
                   rin2_ohm=values["rin2"], rdac2_ohm=values["rdac2"], ci2_f=values["ci2"])
    for dac, resistor in (("dac1", "rdac1"), ("dac2", "rdac2")):
        charge = 0.5 / (2 * clock) / values[resistor]
        figures[dac] = {"charge_c": charge, "charge_ideal_c": charge, "delay_s": 0.0}
    return figures


def measure(folder):
    run = density.load(folder, AGREE_COLUMNS)
    values = passives(folder)
    x1, x2, bits = start_state(run)
    ones = int(bits.sum())
    ones_model = loop.agree(blocks(values, run.params["fclk"]), run.params["vin_fs"], x1, x2, int(bits[0]), run.count)
    figures = {
        "density_diff_pct": 2.0 * (ones_model - ones) / run.count * 100,
        "ones": ones,
        "ones_model": ones_model,
        "int1_start_v": x1,
        "int2_start_v": x2,
    }
    figures.update({f"{name}_kohm": values[name] / 1e3 for name in ("rin1", "rdac1", "rin2", "rdac2")})
    figures.update({f"{name}_pf": values[name] * 1e12 for name in ("ci1", "ci2")})
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = Path(argv[0]) if argv else Path(density.run_folder())
        figures = measure(folder)
    except (MeasureError, loop.BlocksError, wrdata.WrdataError) as error:
        sys.exit(f"agree: {error}")
    density.report(figures)


if __name__ == "__main__":
    main()
