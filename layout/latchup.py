#!/usr/bin/env python3
"""Substrate tie reach of a drawn cell, by the text of the kit's latch-up rule LU.b.

usage: python3 layout/latchup.py [GDS [CELL]]   (default build/gds/core.gds, cell core)

LU.b: each part of N+Activ in PWell lies within LU_b (20 um) of a pSD-PWell tie. The kit's
KLayout deck passes a whole N+Activ polygon once any part of it is that near a tie, so a
50 um channel with a tie at one end passes there; this reads the rule part by part. Prints
the largest distance and exits 1 when it is over LU_b, or when the cell can't be read.
"""

import json
import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TOLERANCE = 0.005                 # arc to chord; a chord lies inside the circle, so the reach errs short
RESOLUTION = 0.01                 # of the largest distance, um


def fail(message):
    sys.exit(f"latchup.py: {message}")


def rule_value():
    """LU_b from the kit's technology file, which the kit's deck reads first."""
    path = (Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
            / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json")
    try:
        return float(json.loads(path.read_text())["drc_rules"]["LU_b"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"no LU_b in the kit's {path} ({error})")


def layers(cell):
    """N+Activ in PWell and the pSD-PWell ties of the flattened cell."""
    flat = cell.copy(f"{cell.name}_flat")
    flat.flatten()
    shapes = {}
    for polygon in flat.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    activ, psd, nwell = (gdstk.boolean(shapes.get(layer, []), [], "or") for layer in (ACTIV, PSD, NWELL))
    if not activ:
        fail(f"cell {cell.name} has nothing on Activ")
    outside = gdstk.boolean(activ, nwell, "not")
    return gdstk.boolean(outside, psd, "not"), gdstk.boolean(outside, psd, "and")


def beyond(nact, ties, distance):
    """The parts of nact further than distance from every tie."""
    if not ties:
        return nact
    return gdstk.boolean(nact, gdstk.offset(ties, distance, join="round", tolerance=TOLERANCE), "not")


def largest_distance(nact, ties):
    """The largest distance from a part of nact to its nearest tie, or None when there is no tie."""
    if not nact:
        return 0.0
    if not ties:
        return None
    # no part lies further from a tie than the diagonal of the box round both
    (x0, y0), (x1, y1) = gdstk.Cell("box").add(*nact, *ties).bounding_box()
    low, high = 0.0, ((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5 + RESOLUTION
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        low, high = (middle, high) if beyond(nact, ties, middle) else (low, middle)
    return high


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds" / "core.gds"
    name = argv[2] if len(argv) > 2 else "core"
    if not gds.is_file():
        fail(f"{gds} is missing")
    cells = [cell for cell in gdstk.read_gds(str(gds)).cells if cell.name == name]
    if len(cells) != 1:
        fail(f"{gds} has no cell {name}")
    limit = rule_value()
    nact, ties = layers(cells[0])
    distance = largest_distance(nact, ties)
    far = beyond(nact, ties, limit)
    shown = "unbounded (no tie)" if distance is None else "%.2f um" % distance
    print(f"LU.b {name}: largest distance from N+Activ in PWell to a substrate tie {shown} (LU_b {limit:g} um), "
          f"{len(far)} parts beyond LU_b")
    for polygon in far[:10]:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        print(f"  beyond LU_b: ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
    return 1 if far else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
