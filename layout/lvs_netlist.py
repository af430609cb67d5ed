#!/usr/bin/env python3
import argparse
import os

from dacq_channel import library

KINDS = {"sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "rppd": "R", "rhigh": "R", "rsil": "R", "cap_cmim": "C"}


def used(cell, cells, order):
    """The cell and every subcircuit below it, the lowest first."""
    for words in cells[cell][1]:
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in cells and model not in order:
            used(model, cells, order)
    if cell not in order:
        order.append(cell)
    return order


def element(words, cells):
    nodes = [word for word in words[1:] if "=" not in word]
    values = [word for word in words[1:] if "=" in word]
    model = nodes.pop()
    if model in cells:
        return " ".join([words[0]] + nodes + [model])
    if model not in KINDS:
        raise SystemExit(f"{words[0]}: no LVS form for {model}")
    kind = KINDS[model]
    if kind == "M":
        # The deck compares W over all fingers and L, and merges the drawn fingers back into one device.
        sizes = dict(value.lower().split("=") for value in values)
        line = [f"M{words[0]}"] + nodes[:4] + [model, f"W={sizes['w']}", f"L={sizes['l']}"]
        if "m" in sizes and sizes["m"] != "1":
            line.append(f"M={sizes['m']}")
        return " ".join(line)
    return " ".join([f"{kind}{words[0]}"] + nodes + [model] + values)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("netlist")
    options = parser.parse_args()
    cells = library()
    lines = []
    for cell in used(options.cell, cells, []):
        lines.append(f".subckt {cell} {' '.join(cells[cell][0])}")
        lines += [element(words, cells) for words in cells[cell][1]]
        lines.append(".ends")
        lines.append("")
    os.makedirs(os.path.dirname(os.path.abspath(options.netlist)), exist_ok=True)
    with open(options.netlist, "w") as out:
        out.write("\n".join(lines))


if __name__ == "__main__":
    main()
