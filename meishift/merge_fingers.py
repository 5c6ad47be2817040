"""Extracted netlist with the parallel fingers of each MOS device merged into one line."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

# only these are merged; every other line is copied as it stands
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def spice_text(value):
    """A value with an SI suffix, to nine significant digits."""
    if value == 0:
        return "0"
    for suffix, scale in (("g", 1e9), ("meg", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3),
                          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.999999999:
            return f"{value / scale:.9g}{suffix}"
    return f"{value:.9g}"


def logical_lines(text):
    """Lines with SPICE continuations joined, each with the index of its first physical line."""
    lines = []
    for number, line in enumerate(text.splitlines()):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return [(number, line) for number, line in lines]


def parse_device(line, where):
    """A MOS instance as (name, d, g, s, b, model, {parameter: text}), or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    positional = [w for w in words[1:] if "=" not in w]
    if not positional or positional[-1] not in MOS_MODELS:
        return None
    if len(positional) != 5 or any("=" not in w for w in words[1 + len(positional):]):
        raise NetlistError(f"{where}: a MOS device needs four nets, its model, then parameters: {line.strip()}")
    params = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: parameter {word!r} has no name or no value")
        params[key.lower()] = value
    for key in ("w", "l", *SUMMED):
        if key in params:
            spice_number(params[key])
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{where}: MOS device {words[0]} has no w or l")
    return words[0], words[1], words[2], words[3], words[4], positional[-1], params


def group_key(device):
    """Devices with one key are parallel: same model, gate, bulk, channel nets, finger size and options."""
    name, d, g, s, b, model, params = device
    fixed = tuple(sorted((k, spice_number(v) if k in ("w", "l", "m", "ng") else v)
                         for k, v in params.items() if k not in SUMMED))
    return model, g, b, frozenset((d, s)), fixed


def merged_line(devices):
    """One device standing for its parallel copies, oriented as the first.

    The copies are merged by m, with each one's size and its mean junction
    areas and perimeters. Merged by ng into one wide device instead, PSP in
    the kit puts 28 fF less gate overlap and fringe on each side of a
    145 um switch than its 58 fingers give as separate devices.
    """
    name, d, g, s, b, model, first = devices[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for _, d_other, _, _, _, _, params in devices:
        for key in SUMMED:
            source = SWAPPED[key] if d_other != d else key
            totals[key] += spice_number(params.get(source, "0"))
    params = dict(first)
    params["m"] = f"{round(spice_number(first.get('m', '1')) * len(devices))}"
    for key in SUMMED:
        if any(key in device[6] or SWAPPED[key] in device[6] for device in devices):
            params[key] = spice_text(totals[key] / len(devices))
    words = [name, d, g, s, b, model] + [f"{k}={v}" for k, v in params.items()]
    return " ".join(words)


def merge(text, source="netlist"):
    """The netlist text with parallel MOS fingers merged, and the count before and after."""
    if not re.search(r"^\.subckt\s", text, re.M | re.I) or not re.search(r"^\.ends\b", text, re.M | re.I):
        raise NetlistError(f"{source}: no .subckt ... .ends")
    lines = logical_lines(text)
    groups, devices = {}, {}
    for index, (number, line) in enumerate(lines):
        device = parse_device(line, f"{source}:{number + 1}")
        if device is None:
            continue
        devices[index] = device
        key = group_key(device)
        groups.setdefault(key, []).append(index)
    if not devices:
        raise NetlistError(f"{source}: no MOS devices to merge")

    out, first_of = [], {indices[0]: key for key, indices in groups.items()}
    for index, (_, line) in enumerate(lines):
        if index not in devices:
            out.append(line)
        elif index in first_of:
            members = groups[first_of[index]]
            out.append(line if len(members) == 1 else merged_line([devices[i] for i in members]))
    return "\n".join(out) + "\n", len(devices), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, one device a finger")
    parser.add_argument("output", help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        merged, before, after = merge(text, args.netlist)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    header = f"* written by meishift/merge_fingers.py from {args.netlist}: {before} MOS fingers as {after} devices\n"
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=output.parent, prefix=output.name + ".")
    with os.fdopen(handle, "w") as stream:
        stream.write(header + merged)
    os.replace(temporary, output)
    print(f"{output}: {before} MOS fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
