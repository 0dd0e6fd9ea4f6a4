"""Drawn cap_cmim area of the channel, a block at a time, from the schematics.

    python3 -m weytail.caparea
"""

import re
import sys
from pathlib import Path

from . import dctable, netlist

ROOT = Path(__file__).resolve().parents[1]
SIZE = re.compile(r"^([0-9.]+)u$")


def cell_area(text):
    """um2 of cap_cmim in one netlist's cells, by cell name."""
    areas = {}
    for cell, lines in netlist.cells(text).items():
        areas[cell] = 0.0
        for words in lines:
            if "cap_cmim" not in words:
                continue
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                width, length = (float(SIZE.match(sizes[key])[1]) for key in ("w", "l"))
            except (KeyError, TypeError):
                raise ValueError(f"{cell}: cap_cmim without w and l in um: {' '.join(words)}") from None
            areas[cell] += width * length
    return areas


def main(root=ROOT):
    areas = {}
    for path in sorted((root / "design").glob("*.spice")):
        areas.update(cell_area(path.read_text()))
    total = 0.0
    for instance, cell, _ in dctable.instances(root):
        print(f"{instance} ({cell}): {areas[cell]:.0f} um2")
        total += areas[cell]
    print(f"channel: {total:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
