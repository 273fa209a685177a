"""Wiring capacitance of an extracted cell, net by net."""

import sys
from collections import defaultdict
from pathlib import Path

from .measure import MeasureError

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number with an optional scale suffix, in farads."""
    number = text.lower()
    if number.endswith("ff"):
        number = number[:-1]
    scale = 1.0
    if number and number[-1] in SUFFIXES:
        scale, number = SUFFIXES[number[-1]], number[:-1]
    try:
        return float(number) * scale
    except ValueError:
        raise MeasureError(f"capacitor value {text!r} is not a number") from None


def net_capacitance(text, cell):
    """Total wiring capacitance on each net of one subcircuit, and between each pair of nets, in fF.

    Only the extractor's capacitors (C lines) count. A capacitor between two nets adds to both.
    """
    totals, pairs = defaultdict(float), defaultdict(float)
    inside, found = False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            continue
        if words[0].lower() == ".ends" and inside:
            inside = False
            continue
        if inside and words[0][0] in "Cc":
            if len(words) < 4:
                raise MeasureError(f"line {number} is not a capacitor: {line.strip()}")
            first, second, farads = words[1], words[2], value(words[3])
            totals[first] += farads * 1e15
            totals[second] += farads * 1e15
            pairs[tuple(sorted((first, second)))] += farads * 1e15
    if not found:
        raise MeasureError(f"subcircuit {cell} is not in the netlist")
    if inside:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    return dict(totals), dict(pairs)


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m dratank.wiring NETLIST CELL NET [NET ...]", file=sys.stderr)
        return 2
    path, cell, nets = Path(argv[0]), argv[1], argv[2:]
    try:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        totals, _ = net_capacitance(path.read_text(), cell)
        missing = [net for net in nets if net not in totals]
        if missing:
            raise MeasureError(f"no wiring capacitance on {', '.join(missing)}")
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for net in nets:
        print(f"{net}_ff = {totals[net]:.1f}")
    print(f"all_ff = {sum(totals.values()) / 2:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
