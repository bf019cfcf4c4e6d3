"""Loop-gain testbenches on the corner's cells, with the OTA's CMFB loop cut at its sense device's gate."""

import math
import re
import sys
from pathlib import Path

from lahmon import agree, blocks, loopgain, wrdata
from lahmon.density import MeasureError

SENSE = "cm_sense"
GATE = "sense_gate"
CUT = "cut.spice"
LOG = "loop.log"
PRINTED = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class CutError(ValueError):
    pass


def logical_lines(text):
    """The netlist's lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def is_transistor(fields):
    return (len(fields) > 5 and fields[0][0] in "xXmM" and "=" not in fields[5]
            and "fet" in fields[5].lower())


def cut_sense_gate(netlist, cell):
    """The subcircuit `cell` of netlist as {cell}_cut, whose ports are the cell's, then the sense
    net and the gate of the one transistor on it, which is taken off the net."""
    lines = logical_lines(netlist)
    starts = [i for i, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(starts) != 1:
        raise CutError(f"{len(starts)} subcircuits named {cell} in the netlist, one expected")
    header = lines[starts[0]].split()
    if SENSE in header[2:] or GATE in header[2:]:
        raise CutError(f"{cell} already has a port {SENSE} or {GATE}")

    body = []
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            break
        if fields and fields[0].lower() == ".subckt":
            raise CutError(f"{cell} holds a subcircuit of its own")
        body.append(line)
    else:
        raise CutError(f"{cell} has no .ends")

    gates = [i for i, line in enumerate(body) if is_transistor(line.split()) and line.split()[2] == SENSE]
    if len(gates) != 1:
        raise CutError(f"{len(gates)} transistors of {cell} have their gate on {SENSE}, one expected")
    fields = body[gates[0]].split()
    fields[2] = GATE
    body[gates[0]] = " ".join(fields)
    return "\n".join([f".subckt {cell}_cut {' '.join(header[2:])} {SENSE} {GATE}", *body,
                      f".ends {cell}_cut"]) + "\n"


def printed(log):
    """{name: value} of the lines 'name = value' that the deck echoes, each name once."""
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{LOG}: unreadable value in {line.strip()!r}") from None
        if not math.isfinite(value) or name in values:
            raise MeasureError(f"{LOG}: {name} is not finite or is given twice")
        values[name] = value
    return values


def bench(deck, cell):
    """Run deck on the corner's models and cells with {cell}_cut beside them, and return its
    figures: those it echoes and the loop figures from its traces."""
    setting = blocks.environment()
    folder = Path(setting["folder"])
    cut = folder / CUT
    cut.write_text(cut_sense_gate(Path(setting["netlist"]).read_text(), cell))
    text = agree.with_lines(deck, [f".include {setting['header']}", f".include {setting['netlist']}",
                                   f".include {cut}"])
    blocks.run_deck(str(folder), Path(LOG).stem, text, [loopgain.TRACE, loopgain.STEP], {})
    values = printed((folder / LOG).read_text())
    for name, value in loopgain.figures(folder).items():
        if name in values:
            raise MeasureError(f"{LOG}: the deck echoes {name}, a loop figure")
        values[name] = value
    return values


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m lahmon.loopbench DECK CELL")
    try:
        values = bench(sys.argv[1], sys.argv[2])
    except (CutError, MeasureError, blocks.BlockError, loopgain.LoopError, wrdata.WrdataError,
            OSError) as error:
        sys.exit(f"loopbench: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
