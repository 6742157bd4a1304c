"""The kit's wide-line spacing rules M1.e, M1.f, Mn.e and Mn.f on the top cell of a GDS."""

# The kit's KLayout deck, which the sign-off's DRC runs, checks each of these rules as a separation
# between the metal and its own wide part. That separation passes two wide lines that face each other
# (two 12 um plates 0.4 um apart read nothing), so this check stands in for the four rules. It is a space
# check of the merged metal over more than the rule's run, keeping each pair with a side on the outline
# of a line wider than the rule's width, found as the deck finds it by sizing down and up again.

import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
RULE_FILE = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"


class CheckError(Exception):
    pass


def rules(pdk_root):
    """(name, layer, space, width, run) of each rule, in um, from the kit's rule values."""
    path = Path(pdk_root) / RULE_FILE
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"no rule values in {path}: {error}")
    found = []
    for metal, pair in METALS.items():
        family = "M1" if metal == "M1" else "Mn"
        for letter in ("e", "f"):
            key = f"{family}_{letter}"
            try:
                space, width, run = (float(values[name]) for name in (key, key + "_w", key + "_cr"))
            except (KeyError, TypeError, ValueError) as error:
                raise CheckError(f"rule {key} is missing or unreadable in {path}: {error}")
            found.append((f"{metal}.{letter}", pair, space, width, run))
    return found


def top_cell(path):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def misses(layout, cell, rule):
    """Each pair of facing edges closer than the rule, as (space, run, centre), in um."""
    name, pair, space, width, run = rule
    index = layout.find_layer(*pair)
    if index is None:
        return []
    dbu = layout.dbu
    metal = db.Region(cell.begin_shapes_rec(index)).merged()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    outline = metal.edges() & wide.edges()
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu) + 1, None)
    found = []
    for edges in pairs.each():
        if (db.Edges([edges.first]) & outline).is_empty() and (db.Edges([edges.second]) & outline).is_empty():
            continue
        box = edges.bbox()
        gap = min(box.width(), box.height()) * dbu
        along = max(box.width(), box.height()) * dbu
        found.append((gap, along, box.center().to_dtype(dbu)))
    return sorted(found, key=lambda miss: (miss[2].x, miss[2].y))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    arguments = parser.parse_args(argv)
    try:
        checked = rules(arguments.pdk_root)
        layout, cell = top_cell(arguments.gds)
    except CheckError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2

    count = 0
    for rule in checked:
        name, _, space, width, run = rule
        for gap, along, centre in misses(layout, cell, rule):
            count += 1
            print(f"{cell.name}: {name}: {gap:.3f} um, under {space:g} um beside a line wider than {width:g} um "
                  f"over {along:.2f} um, at ({centre.x:.2f}, {centre.y:.2f})")
    names = ", ".join(rule[0] for rule in checked)
    print(f"wide_space: {cell.name}: {count} below the spacing of {names}")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
