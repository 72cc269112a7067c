import json
import os
import sys

import klayout.db as db

RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
IND = (27, 0)

# the kit's space rules beside a wide line: name, metal layer, key of its values in the rule file
# (space, width that makes a line wide, parallel run); TM2.bR takes no wide line inside a coil's
# IND marker, as the kit's deck does
RULES = [("M1.e", (8, 0), "M1_e"), ("M1.f", (8, 0), "M1_f")]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    RULES += [(f"M{number}.e", layer, "Mn_e"), (f"M{number}.f", layer, "Mn_f")]
RULES.append(("TM2.bR", (134, 0), "TM2_bR"))


def rule_values(pdk_root):
    with open(os.path.join(pdk_root, RULE_FILE)) as handle:
        values = json.load(handle)["drc_rules"]
    return {key: (values[key], values[key + "_w"], values[key + "_cr"]) for _, _, key in RULES}


def violations(layout, cell, layer, space, width, run, exclude=None):
    """Edge pairs closer than space where one side is a line wider than width, over a run of
    more than run (um), measured with no shielding: the wide part is cut from the metal itself,
    so its edges lie on the metal's own edges, and a shielded check hides every pair behind them.
    Metal under exclude is left out of the wide part only, and still counts as a neighbour."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.EdgePairs()
    metal = db.Region(cell.begin_shapes_rec(index))
    metal.merge()
    lines = metal
    if exclude is not None and layout.find_layer(*exclude) is not None:
        lines = metal - db.Region(cell.begin_shapes_rec(layout.find_layer(*exclude)))
    half = int(round(width / 2 / layout.dbu))
    wide = lines.sized(-half).sized(half)
    return metal.separation_check(wide, int(round(space / layout.dbu)), False, db.Metrics.Euclidian,
                                  None, int(round((run + 0.001) / layout.dbu)), None, False)


def check(path, values):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"wide_space: {path} has {len(tops)} top cells, not one")
    top = tops[0]
    found = []
    for name, layer, key in RULES:
        space, width, run = values[key]
        pairs = violations(layout, top, layer, space, width, run, IND if name == "TM2.bR" else None)
        places = sorted({(round(p.bbox().center().x * layout.dbu, 3), round(p.bbox().center().y * layout.dbu, 3))
                         for p in pairs.each()})
        if places:
            found.append((name, space, width, run, places))
    return top.name, found


def main(paths):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    values = rule_values(pdk_root)
    failed = 0
    for path in paths:
        name, found = check(path, values)
        for rule, space, width, run, places in found:
            shown = ", ".join(f"({x}, {y})" for x, y in places[:4])
            more = f" and {len(places) - 4} more" if len(places) > 4 else ""
            print(f"{name}: {rule}: {len(places)} spaces under {space} um beside a line wider than {width} um "
                  f"over a run of more than {run} um, at {shown}{more}")
        print(f"{name}: {'FAIL' if found else 'pass'} ({len(RULES)} wide-line space rules)")
        failed += bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: wide_space.py GDS...")
    sys.exit(main(sys.argv[1:]))
