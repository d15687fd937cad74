#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# netlist_top.py  schematic netlist of the whole filter for LVS
# -----------------------------------------------------------------------------
"""Join spice/bhal.spice with the leaf netlists, one copy of each subcircuit.

The top's estimated wire loads (instances CW_*) stand for wiring that the
drawn top carries itself, so they are left out of the LVS netlist.
"""

import argparse
import sys


def subcircuits(text):
    """Yield (name, lines) for each .subckt block in a netlist."""
    block, name = None, None
    for line in text.splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            block, name = [line], head[1].lower()
        elif block is not None:
            block.append(line)
            if head and head[0].lower() == ".ends":
                yield name, block
                block = None
    if block is not None:
        raise ValueError(f"subcircuit {name} has no .ends")


def is_wire_load(line):
    tokens = line.split()
    return bool(tokens) and tokens[0].upper().startswith("CW_")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="hand-written netlist of the top cell")
    parser.add_argument("leaves", nargs="+", help="leaf netlists written by xschem")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    seen = {}
    for path in [args.top] + args.leaves:
        with open(path) as handle:
            for name, lines in subcircuits(handle.read()):
                seen.setdefault(name, [line for line in lines if not is_wire_load(line)])
    if "bhal" not in seen:
        sys.exit(f"netlist_top: no subcircuit bhal in {args.top}")

    with open(args.out, "w") as handle:
        handle.write("* bhal with its leaf cells, written by scripts/netlist_top.py\n")
        for lines in seen.values():
            handle.write("\n".join(lines) + "\n\n")


if __name__ == "__main__":
    main()
