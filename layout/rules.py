"""Latch-up and wide-metal spacing measure"""

import json
import math
import os
import re
import sys

import klayout.db as db

DECK = "libs.tech/klayout/tech/drc"
CIRCLE_POINTS = 128
SEARCH_FACTOR = 4

# The tiers of the wide-metal rule, by the kit's rule names
TIERS = [
    ("space_m1_wide_um", "M1_e", ["metal1_drw"]),
    ("space_m1_very_wide_um", "M1_f", ["metal1_drw"]),
    ("space_mn_wide_um", "Mn_e", ["metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw"]),
    ("space_mn_very_wide_um", "Mn_f", ["metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw"]),
    ("space_tm2_wide_um", "TM2_bR", ["topmetal2_drw"]),
]

LAYER_NAMES = {
    "metal1_drw": "Metal1", "metal2_drw": "Metal2", "metal3_drw": "Metal3",
    "metal4_drw": "Metal4", "metal5_drw": "Metal5", "topmetal2_drw": "TopMetal2",
}


class CannotRun(Exception):
    pass


def kit_tables():
    """Read the layer numbers and rule values from the kit's DRC deck."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise CannotRun("PDK_ROOT is not set")
    deck = os.path.join(root, "ihp-sg13g2", DECK, "rule_decks")
    try:
        with open(os.path.join(deck, "layers_def.drc")) as handle:
            text = handle.read()
        with open(os.path.join(deck, "sg13g2_tech_default.json")) as handle:
            values = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise CannotRun(f"cannot read the kit's DRC deck: {error}")
    layers = {}
    for name, layer, datatype in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M):
        layers[name] = (int(layer), int(datatype))
    return layers, values


def load_top(path, cell_name):
    if not os.path.isfile(path):
        raise CannotRun(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CannotRun(f"{path} has no cell {cell_name}")
    return layout, cell


def region(layout, cell, layers, name):
    if name not in layers:
        raise CannotRun(f"the kit's layer table has no {name}")
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def disc(radius):
    """A polygon inscribed in a circle, so a grown tie never reaches further than the true distance."""
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def farthest_from_ties(nplus, ties):
    """Largest distance in dbu from any point of nplus to the nearest tie, found by bisection."""
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        reach = ties.minkowski_sum(disc(middle)) + ties
        if (nplus - reach).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell, layers, values):
    rule = float(values["LU_b"])
    active = region(layout, cell, layers, "activ_drw")
    pplus = region(layout, cell, layers, "psd_drw")
    nblock = region(layout, cell, layers, "nsd_block")
    nwell = region(layout, cell, layers, "nwell_drw")
    pblock = region(layout, cell, layers, "pwell_block")

    # Derive N+ areas and ties outside wells as the kit's deck does
    extent = db.Region(cell.bbox())
    pwell = extent - pblock - nwell
    nplus = (active - (pplus + nblock)) & pwell
    ties = (active & pplus) & pwell

    if nplus.is_empty():
        return "lu_b_max_um = none rule %g (no N+ area outside a well)" % rule, True
    if ties.is_empty():
        return "lu_b_max_um = none rule %g (N+ areas but no substrate tie)" % rule, False
    distance = farthest_from_ties(nplus, ties) * layout.dbu
    return "lu_b_max_um = %.3f rule %g" % (distance, rule), distance <= rule + 1e-9


def spacing(layout, cell, layers, values, figure, rule_name, layer_names):
    rule = float(values[rule_name])
    width = float(values[rule_name + "_w"])
    run = float(values[rule_name + "_cr"])
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    search = round(SEARCH_FACTOR * rule / dbu)
    least, where, wide_lines = None, None, 0

    for name in layer_names:
        metal = region(layout, cell, layers, name)
        if name == "topmetal2_drw":
            wide = (metal - region(layout, cell, layers, "ind_drw")).sized(-half).sized(half)
        else:
            wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_lines += wide.count()

        # Measure the space beside every wide part over a run longer than the rule's.
        # Shielding is turned off because the wide part lies inside the metal it was
        # derived from and would shield every pair, so nothing would ever be found.
        pairs = metal.separation_check(wide, search, False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        for pair in pairs.each():
            distance = pair.distance() * dbu
            if least is None or distance < least:
                least, where = distance, LAYER_NAMES[name]

    if wide_lines == 0:
        return "%s = none rule %g (no line wider than %g um)" % (figure, rule, width), True
    if least is None:
        return ("%s = none rule %g (no neighbour within %g um of %d wide lines)"
                % (figure, rule, search * dbu, wide_lines)), True
    return "%s = %.3f rule %g on %s" % (figure, least, rule, where), least >= rule - 1e-9


def main(arguments):
    if len(arguments) != 2:
        print("usage: rules.py LAYOUT.gds TOPCELL", file=sys.stderr)
        return 2
    path, cell_name = arguments
    try:
        layers, values = kit_tables()
        layout, cell = load_top(path, cell_name)
        print(f"rules: {path} cell {cell_name}", flush=True)

        results = [latchup(layout, cell, layers, values)]
        for figure, rule_name, layer_names in TIERS:
            results.append(spacing(layout, cell, layers, values, figure, rule_name, layer_names))
    except CannotRun as error:
        print(f"rules: cannot run: {error}", file=sys.stderr)
        return 2

    failed = 0
    for line, passed in results:
        print(line if passed else line + " VIOLATED", flush=True)
        failed += not passed
    print(f"rules: {failed} violated" if failed else "rules: clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
