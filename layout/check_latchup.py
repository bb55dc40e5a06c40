#!/usr/bin/env python3
"""Kit rule LU.b measured on a drawn layout: every part of an N+ area outside
an NWell lies within 20 um of a substrate tie."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_layers import drawing_layers  # noqa: E402

REACH_UM = 20.0


def read_layout(path, top=None):
    """The layout and its top cell; a missing or unreadable file raises."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(str(path))
    cells = [layout.cell(top)] if top else list(layout.top_cells())
    if len(cells) != 1 or cells[0] is None:
        raise ValueError(f"{path} has no single top cell to check")
    return layout, cells[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def latchup_violations(layout, cell, reach_um=REACH_UM):
    layers = drawing_layers()
    active, psd, nwell, contact = (flat_region(layout, cell, layers[name])
                                   for name in ("Activ", "pSD", "NWell", "Cont"))
    outside = active - nwell
    nplus = outside - psd
    ties = (outside & psd).interacting(contact)

    # A 64-gon inside the 20 um circle never overstates a tie's reach.
    radius = int(round(reach_um / layout.dbu))
    disk = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64)
    covered = ties.minkowski_sum(disk) if not ties.is_empty() else db.Region()
    return (nplus - covered).merged()


def open_layout(argv, description, label):
    """The layout and top cell named on the command line, or None after saying why not."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    try:
        return read_layout(args.gds, args.top)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"{label}: cannot check: {error}", file=sys.stderr)
        return None


def main(argv=None):
    opened = open_layout(argv, __doc__, "lu_b")
    if opened is None:
        return 2
    layout, cell = opened

    far = latchup_violations(layout, cell)
    for polygon in list(far.each())[:10]:
        box = polygon.bbox()
        print(f"lu_b: N+ beyond {REACH_UM:g} um of a tie at ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f})")
    print(f"lu_b_violations = {far.count()}")
    return 1 if far.count() else 0


if __name__ == "__main__":
    sys.exit(main())
