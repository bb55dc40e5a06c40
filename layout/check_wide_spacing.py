#!/usr/bin/env python3
"""Kit rules on the space beside a wide line, measured on a drawn layout."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from check_latchup import flat_region, open_layout  # noqa: E402
from kit_layers import drawing_layers  # noqa: E402

# layer, line wider than (um), parallel run above (um), least space (um)
RULES = [("Metal1", 0.3, 1.0, 0.22)]
RULES += [(f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
RULES += [(f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)]
RULES += [("TopMetal2", 5.0, 50.0, 5.0)]


def wide_spacing_violations(layout, cell):
    """Edge pairs closer than the rule allows, one list a rule."""
    layers = drawing_layers()
    dbu = layout.dbu
    found = []
    for name, width, run, space in RULES:
        metal = flat_region(layout, cell, layers[name])

        # Opening by half the width keeps only the parts wider than it.
        half = int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half) & metal
        pairs = metal.separation_check(wide, int(round(space / dbu)), False, db.Region.Euclidian,
                                       None, int(round(run / dbu)) + 1, None)
        found.append(((name, width, run, space), pairs))
    return found


def main(argv=None):
    opened = open_layout(argv, __doc__, "wide_spacing")
    if opened is None:
        return 2
    layout, cell = opened

    total = 0
    for (name, width, run, space), pairs in wide_spacing_violations(layout, cell):
        total += pairs.count()
        for pair in list(pairs.each())[:5]:
            box = pair.bbox()
            print(f"wide_spacing: {name} wider than {width:g} um, run above {run:g} um, under {space:g} um "
                  f"at ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f})")
    print(f"wide_spacing_violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
