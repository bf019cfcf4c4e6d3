"""Ones density of the model against the transistors, both started from the same state at clock 32."""

import sys
from pathlib import Path

import numpy as np

from lahmon import density, model, wrdata
from lahmon.density import MeasureError

PASSIVES = "passives.txt"
AGREE_COLUMNS = ("time", "clk", "dout", "int1p", "int1n", "int2p", "int2n")
PASSIVE_NAMES = ("rin1_v", "rin1_a", "rdac1_v", "rdac1_a", "rin2_v", "rin2_a", "rdac2_v", "rdac2_a",
                 "ci1_f", "ci2_f")

# Integrator 1 inverts (its output falls while the input is positive), integrator 2 does not, and
# the comparator's q is high when int2p is above int2n. The model's states count positive for an
# input above its feedback, so int1 enters it negated.
INT1_SIGN = -1.0
INT2_SIGN = 1.0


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


def coefficients(values):
    return model.Coefficients.from_rc(values["rin1"], values["ci1"], values["rin2"], values["rdac2"], values["ci2"])


# TRANSISTORS

def start_state(run):
    """Integrator states (model's sign, volts) at the first counted edge, and the decisions from there."""
    edges, bits = density.decisions(run)
    time = run.trace["time"]
    x1 = INT1_SIGN * np.interp(edges[0], time, run.trace["int1p"] - run.trace["int1n"])
    x2 = INT2_SIGN * np.interp(edges[0], time, run.trace["int2p"] - run.trace["int2n"])
    return float(x1), float(x2), bits


# MODEL

def model_bits(coefficient_set, vin_fs, x1, x2, first_bit, clocks):
    """Decisions of the loop with a DC input, started from (x1, x2) with its first decision given."""
    constant = (lambda t: vin_fs + 0.0 * t, lambda t: vin_fs * t, lambda t: 0.5 * vin_fs * t ** 2)
    bits, _, _ = model.simulate(clocks, constant, coefficient_set, state=(x1, x2), first_bit=first_bit)
    return bits


def measure(folder):
    run = density.load(folder, AGREE_COLUMNS)
    values = passives(folder)
    x1, x2, bits = start_state(run)
    vin_fs = run.params["vin_fs"]
    predicted = model_bits(coefficients(values), vin_fs, x1, x2, int(bits[0]), run.count)
    ones, ones_model = int(bits.sum()), int(predicted.sum())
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
    except (MeasureError, wrdata.WrdataError) as error:
        sys.exit(f"agree: {error}")
    density.report(figures)


if __name__ == "__main__":
    main()
