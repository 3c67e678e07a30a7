# Merge parallel fingers of an extracted netlist

import argparse
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$")
SIZES = ("ad", "pd", "as", "ps", "w", "l")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


class NetlistError(Exception):
    """An extracted netlist that cannot be merged safely."""


def parse_sizes(text, line):
    sizes = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"not name=value: {word!r} in: {line}")
        try:
            sizes[name.lower()] = number(value)
        except ValueError:
            raise NetlistError(f"not a number: {word!r} in: {line}") from None
    missing = [name for name in SIZES if name not in sizes]
    if missing:
        raise NetlistError(f"{', '.join(missing)} missing in: {line}")
    extra = sorted(set(sizes) - set(SIZES))
    if extra:
        raise NetlistError(f"{', '.join(extra)} cannot be merged: {line}")
    return sizes


def merge(text):
    """The netlist with every group of MOS fingers that share all four nets, model and length
    written as one device with nf fingers, its width and junctions summed."""
    groups, order, others = {}, [], []
    subcircuits = 0
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            subcircuits += 1
        match = DEVICE.match(line)
        if not match:
            if line.startswith("X"):
                raise NetlistError(f"an instance that is not a kit MOS: {line}")
            others.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        sizes = parse_sizes(rest, line)
        key = (model, gate, body, sizes["l"], sizes["w"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "nf": 0, "w": 0.0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]

        # Book the junctions on the group's own drain and source
        same = drain == group["drain"]
        group["ad"] += sizes["ad"] if same else sizes["as"]
        group["as"] += sizes["as"] if same else sizes["ad"]
        group["pd"] += sizes["pd"] if same else sizes["ps"]
        group["ps"] += sizes["ps"] if same else sizes["pd"]
        group["w"] += sizes["w"]
        group["nf"] += 1
    if subcircuits != 1:
        raise NetlistError(f"{subcircuits} .subckt cards, one expected")
    if not groups:
        raise NetlistError("no kit MOS in the netlist")

    # Write the devices before the .ends card
    devices = []
    for index, key in enumerate(order):
        model, gate, body, length, _, _ = key
        group = groups[key]
        devices.append(f"X{index} {group['drain']} {gate} {group['source']} {body} {model} "
                       f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} "
                       f"w={group['w']:.6g} l={length:.6g} nf={group['nf']}")
    ends = next((i for i, line in enumerate(others) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise NetlistError("no .ends card")
    return "\n".join(others[:ends] + devices + others[ends:]) + "\n", sum(g["nf"] for g in groups.values()), len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of a Magic-extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args(argv)
    try:
        text, fingers, devices = merge(Path(arguments.source).read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = f"* Written by layout/merge_fingers.py from {arguments.source}: {fingers} fingers as {devices} devices\n"
    Path(arguments.target).write_text(header + text)
    print(f"merge_fingers: {fingers} fingers as {devices} devices in {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
