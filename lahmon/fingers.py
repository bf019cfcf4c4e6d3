"""Magic's extraction of a drawn cell with the parallel fingers of each transistor merged.

Magic extracts every finger as its own transistor. Fingers that share their gate, bulk, model,
length, width and the pair of source and drain nets become one instance of the kit's device with
m (the copies) and mult (the kit's mismatch area) set to their count, so the simulator evaluates one
model for the group. Each copy takes the group's mean junction areas and perimeters, so the junction
capacitance of every net is kept. A transistor whose four terminals sit on one net is dropped, because
it can carry no current and load no other net. Every capacitor and resistor is kept as extracted.

    python3 -m lahmon.fingers EXTRACTED.spice MERGED.spice
"""

import sys
from pathlib import Path

DIFFUSION = ("ad", "pd", "as", "ps")
SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
          ("p", 1e-12), ("f", 1e-15))
NEEDED = DIFFUSION + ("w", "l")


class FingerError(ValueError):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined, each with its first line's number."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise FingerError(f"line {number}: continuation with nothing before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line.rstrip()])
    return lines


def number_of(text):
    """A SPICE number, with its scale suffix (1.04886k)."""
    lowered = text.lower()
    for suffix, scale in SCALES:
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * scale
    return float(lowered)


def transistor(fields, number):
    """(model, d, g, s, b, parameters) of a kit MOS instance, or None for any other line."""
    models = [k for k, field in enumerate(fields) if "fet_" in field and field.startswith("sky130_fd_pr__")]
    if not models:
        return None
    at = models[0]
    if at != 5:
        raise FingerError(f"line {number}: {len(fields[1:at])} terminals before {fields[at]}, a MOS has 4")
    params = {}
    for field in fields[at + 1:]:
        name, sep, value = field.partition("=")
        if not sep:
            raise FingerError(f"line {number}: {field!r} is not name=value")
        try:
            params[name.lower()] = number_of(value)
        except ValueError:
            raise FingerError(f"line {number}: {field!r} is not a number") from None
    missing = [name for name in NEEDED if name not in params]
    if missing:
        raise FingerError(f"line {number}: no {', '.join(missing)}")
    extra = [name for name in params if name not in NEEDED]
    if extra:
        raise FingerError(f"line {number}: {', '.join(extra)} not expected in Magic's extraction")
    return fields[at], fields[1], fields[2], fields[3], fields[4], params


def merge(text):
    """The merged netlist of one extracted subcircuit, and (transistors read, instances written)."""
    groups = {}
    order = []
    kept = []
    subckt = ends = None
    read = 0
    for number, line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            kept.append(line)
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise FingerError(f"line {number}: a second .subckt")
            subckt = len(kept)
        elif head == ".ends":
            ends = len(kept)
        elif head.startswith("x") and (device := transistor(fields, number)):
            read += 1
            model, drain, gate, source, bulk, params = device
            if drain == gate == source == bulk:
                continue
            if source < drain:
                drain, source = source, drain
                params = dict(params)
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            key = (model, drain, gate, source, bulk, params["l"], params["w"])
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(params)
            continue
        kept.append(line)
    if subckt is None or ends is None or ends < subckt:
        raise FingerError("no .subckt ... .ends around the devices")
    if not read:
        raise FingerError("no transistor in the netlist")

    instances = []
    for index, key in enumerate(order):
        model, drain, gate, source, bulk, length, width = key
        fingers = groups[key]
        count = len(fingers)
        mean = {name: sum(finger[name] for finger in fingers) / count for name in DIFFUSION}
        instances.append(
            f"Xf{index} {drain} {gate} {source} {bulk} {model} ad={mean['ad']:.6g} pd={mean['pd']:.6g} "
            f"as={mean['as']:.6g} ps={mean['ps']:.6g} w={width:.6g} l={length:.6g} mult={count} m={count}")
    lines = kept[:ends] + instances + kept[ends:]
    return "\n".join(lines) + "\n", read, len(instances)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m lahmon.fingers EXTRACTED.spice MERGED.spice")
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text, read, written = merge(source.read_text())
    except (FingerError, OSError) as error:
        sys.exit(f"fingers: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* generated by lahmon/fingers.py from {source}\n" + text)
    print(f"{target}: {read} transistors as {written} instances")


if __name__ == "__main__":
    main()
