#!/usr/bin/env python3
import os
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def main():
    cell = sys.argv[1]
    netlist = os.environ["SIGNOFF_NETLIST"]
    inside, total, count = False, 0.0, 0
    for line in open(netlist):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            total += value(words[3])
            count += 1

    # A netlist without wiring capacitors is a schematic, which this row cannot judge.
    if not count:
        print(f"{cell}: no wiring capacitors in {netlist}", file=sys.stderr)
        sys.exit(1)
    print(f"capacitors = {count}")
    print(f"wiring_fF = {total * 1e15:.2f}")


if __name__ == "__main__":
    main()
