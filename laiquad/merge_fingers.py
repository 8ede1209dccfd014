"""Merge the parallel unit fingers of an extracted netlist into multi-finger devices.

    python -m laiquad.merge_fingers MAGIC.spice MERGED.spice

Magic writes one MOS a finger. Fingers with the same model, length, gate, bulk and pair of
source and drain nets become one device with the summed width, junction areas and perimeters
and ng set to the finger count, as the schematic draws them. Capacitors pass unchanged.
"""

import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd", "ng")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def parse_device(number, fields):
    if len(fields) < 6:
        raise NetlistError(f"line {number}: a device needs four nodes and a model")
    params = {}
    for field in fields[6:]:
        key, sep, text = field.partition("=")
        if not sep or not key or not text:
            raise NetlistError(f"line {number}: bad parameter {field!r}")
        params[key.lower()] = text
    if "w" not in params or "l" not in params:
        raise NetlistError(f"line {number}: a device needs w and l")
    if value(params.get("m", "1")) != 1:
        raise NetlistError(f"line {number}: m is not merged")
    for key in SUMMED:
        if key in params:
            value(params[key])
    drain, gate, source, bulk = fields[1:5]
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": fields[5], "params": params}


def merge_key(device):
    fixed = tuple(sorted((k, v) for k, v in device["params"].items() if k not in SUMMED))
    ends = tuple(sorted((device["drain"], device["source"])))
    return device["model"], ends, device["gate"], device["bulk"], fixed


def merged_line(name, group):
    first = group[0]
    drain, source = merge_key(first)[1]
    totals = dict.fromkeys(SUMMED, 0.0)
    for device in group:
        params = device["params"]
        swapped = device["drain"] != drain
        for key in SUMMED:
            # source and drain junctions follow the terminals when a finger is turned round
            own = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(key, key) if swapped else key
            totals[key] += value(params.get(own, "1" if key == "ng" else "0"))
    fixed = [f"{k}={v}" for k, v in first["params"].items() if k not in SUMMED]
    sizes = [f"w={totals['w'] * 1e6:.6g}u", f"l={first['params']['l']}", f"ng={round(totals['ng'])}",
             f"as={totals['as'] * 1e12:.6g}p", f"ad={totals['ad'] * 1e12:.6g}p",
             f"ps={totals['ps'] * 1e6:.6g}u", f"pd={totals['pd'] * 1e6:.6g}u"]
    fixed = [f for f in fixed if not f.startswith("l=")]
    return " ".join([name, drain, first["gate"], source, first["bulk"], first["model"]] + sizes + fixed)


def merge(text):
    """Return (merged netlist, fingers read, devices written)."""
    header, devices, others = [], [], []
    inside = False
    for number, line in logical_lines(text):
        if not line or line.startswith("*"):
            (others if inside else header).append(line)
            continue
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: nested subcircuit")
            inside = True
            header.append(line)
        elif head == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            inside = False
            ends = line
        elif not inside:
            raise NetlistError(f"line {number}: {line!r} outside the subcircuit")
        elif head.startswith("x"):
            devices.append(parse_device(number, fields))
        elif head.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nodes and a value")
            value(fields[3])
            others.append(line)
        else:
            raise NetlistError(f"line {number}: unexpected {line!r}")
    if inside or not devices:
        raise NetlistError("no complete subcircuit with devices")

    groups = {}
    for device in devices:
        groups.setdefault(merge_key(device), []).append(device)
    body = [merged_line(f"X{index}", group) for index, group in enumerate(groups.values())]
    note = f"* {len(devices)} unit fingers merged into {len(groups)} devices"
    return "\n".join([note] + header + body + others + [ends, ""]), len(devices), len(groups)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as handle:
        text, fingers, devices = merge(handle.read())
    with open(argv[2], "w") as handle:
        handle.write(text)
    print(f"merged {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
