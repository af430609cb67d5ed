#!/usr/bin/env python3
import os
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(Exception):
    pass


def farads(text):
    text = text.lower()
    try:
        if text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise WiringError(f"capacitor value {text!r} is not a number") from None


def wiring(lines, cell):
    """(capacitor count, sum in fF) of the capacitors inside subcircuit cell."""
    inside, found, total, count = False, False, 0.0, 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found |= inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c":
            if len(words) < 4:
                raise WiringError(f"capacitor line {line.strip()!r} has no value")
            total += farads(words[3])
            count += 1
    if not found:
        raise WiringError(f"the netlist holds no subcircuit {cell}")

    # A netlist without wiring capacitors is a schematic, which this figure cannot judge.
    if not count:
        raise WiringError(f"{cell} holds no wiring capacitors")
    return count, total * 1e15


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: wiring.py CELL, with the extracted netlist in SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        path = os.environ["SIGNOFF_NETLIST"]
        with open(path) as netlist:
            count, total = wiring(netlist, argv[0])
    except KeyError:
        print("wiring: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"capacitors = {count}")
    print(f"wiring_fF = {total:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
