#!/usr/bin/env python3
"""Copies a block's extraction without its shorted dummies, for the whole-circuit benches.

A dummy at the end of a row is drawn as a MOS whose drain, gate and source sit on one net. It
carries no current and changes no node, yet the simulator evaluates it at every time point, and
the 72 of the drawn blocks cost about a quarter of a whole-circuit transient. A device with its
drain and source on one net but its gate elsewhere (the comparator's kickback dummies) works as a
capacitor and is kept.
"""
import argparse
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(Exception):
    pass


def is_shorted_dummy(line):
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or fields[5] not in MOS_MODELS:
        return False
    drain, gate, source = fields[1:4]
    return drain == gate == source


def lean(text):
    """The netlist text without its shorted dummies, and how many were dropped."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    kept = [line for line in lines if not is_shorted_dummy(line)]
    return "\n".join(kept) + "\n", len(lines) - len(kept)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="folder of the extractions, CELL.spice")
    parser.add_argument("target", type=Path, help="folder for the copies")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)

    arguments.target.mkdir(parents=True, exist_ok=True)
    for cell in arguments.cells:
        path = arguments.source / f"{cell}.spice"
        try:
            text, dropped = lean(path.read_text())
        except (OSError, NetlistError) as error:
            sys.exit(f"lean: {path}: {error}")
        (arguments.target / path.name).write_text(
            f"* {cell}: written by layout/lean.py from {path}, {dropped} shorted dummies left out\n" + text)
        print(f"wrote {arguments.target / path.name}: {dropped} shorted dummies left out")


if __name__ == "__main__":
    main()
