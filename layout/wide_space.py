"""Space beside wide metal lines in a GDS cell, for the kit's rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR.

The kit's KLayout deck measures these rules from the metal to the wide part of the same metal
with shielding on. Where both lines are wide, or the gap is a notch in one shape, the wide
part's own edges lie on the metal's edges and shield the pair, so the deck reports nothing.
Here the same measurement runs with shielding off, with the limits of the kit's rule table.
Exits 1 when a rule is broken and 2 when the GDS, the cell or a limit cannot be read.
"""

import argparse
import json
import sys

import klayout.db as db

# rule, GDS layer, key of the rule table, layers cut out before the wide part is found
RULES = [
    ("M1.e", (8, 0), "M1_e", []),
    ("M1.f", (8, 0), "M1_f", []),
    ("M2.e", (10, 0), "Mn_e", []),
    ("M2.f", (10, 0), "Mn_f", []),
    ("M3.e", (30, 0), "Mn_e", []),
    ("M3.f", (30, 0), "Mn_f", []),
    ("M4.e", (50, 0), "Mn_e", []),
    ("M4.f", (50, 0), "Mn_f", []),
    ("M5.e", (67, 0), "Mn_e", []),
    ("M5.f", (67, 0), "Mn_f", []),
    ("TM2.bR", (134, 0), "TM2_bR", [(27, 0)]),
]
PLACES = 3


class CheckError(Exception):
    pass


def rule_values(path):
    try:
        with open(path) as stream:
            table = json.load(stream)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read the rule table {path}: {error}")
    values = {}
    for name, _, key, _ in RULES:
        try:
            values[name] = tuple(float(table[key + suffix]) for suffix in ("", "_w", "_cr"))
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"{path}: no usable {key}, {key}_w and {key}_cr for {name}")
        if min(values[name]) <= 0:
            raise CheckError(f"{path}: {key}, {key}_w or {key}_cr is not positive")
    return values


def read_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path} holds no cell {name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def violations(layout, cell, layer, cut, limits):
    space, width, run = (int(round(value / layout.dbu)) for value in limits)
    metal = region(layout, cell, layer)
    base = metal
    for other in cut:
        base = base - region(layout, cell, other)
    half = width // 2
    wide = base.sized(-half).sized(half)
    pairs = metal.separation_check(wide, space, False, db.Metrics.Euclidian, None, run + 1, None, False)

    # both directions of a gap give the same pair, so pairs are kept once by their box
    places = set()
    for pair in pairs.each():
        box = pair.bbox()
        places.add((box.left, box.bottom, box.right, box.top))
    return [((left + right) / 2.0 * layout.dbu, (bottom + top) / 2.0 * layout.dbu)
            for left, bottom, right, top in sorted(places)]


def micrometres(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--rules", required=True)
    arguments = parser.parse_args()

    try:
        values = rule_values(arguments.rules)
        layout, cell = read_cell(arguments.gds, arguments.cell)
    except CheckError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2

    broken = 0
    for name, layer, _, cut in RULES:
        space, width, run = values[name]
        places = violations(layout, cell, layer, cut, values[name])
        shown = ", ".join(f"({micrometres(x)}, {micrometres(y)})" for x, y in places[:PLACES])
        if len(places) > PLACES:
            shown += f" and {len(places) - PLACES} more"
        verdict = "FAIL" if places else "pass"
        print(f"{verdict} {name:7} {len(places):3d} below {space:g} um beside a line wider than {width:g} um "
              f"over a run of more than {run:g} um" + (f" at {shown}" if places else ""))
        broken += len(places)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
