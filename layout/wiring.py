"""Wiring capacitance per net"""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([afpnu]?)f?$", re.IGNORECASE)


class WiringError(Exception):
    pass


def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise WiringError(f"{text} is no capacitance")
    value = float(match[1])
    if not match[2] and "e" not in match[1].lower():
        raise WiringError(f"{text} has no unit or exponent, so its scale is unknown")
    return value * 1e15 if not match[2] else value * SCALE[match[2].lower()]


def read_capacitors(path):
    """Every capacitor of an extracted netlist as ((net, net), fF)."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no extracted netlist at {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise WiringError(f"{path}:{number}: capacitor line with {len(words)} fields: {line.strip()}")
        try:
            found.append((tuple(sorted((words[1].lower(), words[2].lower()))), femtofarads(words[3])))
        except WiringError as error:
            raise WiringError(f"{path}:{number}: {error}") from None
    if not found:
        raise WiringError(f"{path} holds no capacitor, so it is no capacitance extraction")
    return found


def per_net(capacitors):
    """Total of each net and the sum over each pair of nets, in fF."""
    totals, pairs = {}, {}
    for (one, two), value in capacitors:
        pairs[(one, two)] = pairs.get((one, two), 0.0) + value
        for net in {one, two}:
            totals[net] = totals.get(net, 0.0) + value
    return totals, pairs


def largest_parts(pairs, net, count):
    parts = [(value, "-".join(pair)) for pair, value in pairs.items() if net in pair]
    return [(name, value) for value, name in sorted(parts, reverse=True)[:count]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sum the wiring capacitance of an extracted netlist per net.")
    parser.add_argument("netlist", nargs="?", default="build/extracted/bb_ota.spice")
    parser.add_argument("nets", nargs="*", default=["o1p", "o1m", "op", "om", "ip", "im", "g6_1"])
    parser.add_argument("--parts", type=int, default=4)
    arguments = parser.parse_args(argv)
    try:
        capacitors = read_capacitors(arguments.netlist)
    except WiringError as error:
        print(f"wiring: ERROR: {error}", file=sys.stderr)
        return 1
    totals, pairs = per_net(capacitors)
    print(f"wiring: {len(capacitors)} capacitors, {sum(value for _, value in capacitors):.1f} fF in {arguments.netlist}")
    missing = [net for net in arguments.nets if net.lower() not in totals]
    if missing:
        print(f"wiring: ERROR: no capacitor on {', '.join(missing)}", file=sys.stderr)
        return 1

    # print one line per net, largest parts first
    for net in arguments.nets:
        parts = ", ".join(f"{name} {value:.1f}" for name, value in largest_parts(pairs, net.lower(), arguments.parts))
        print(f"{net:8s} {totals[net.lower()]:7.1f} fF   {parts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
