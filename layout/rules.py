import math
import sys

import klayout.db as db

# drawing layers, from the layer table of the SG13G2 Layout Rules
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0
DISC_VERTICES = 256
WORST_STEP = 0.01

# rule, layer, line wider than, parallel run over, minimum space (um)
WIDE_SPACING = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_SPACING += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60),
    ]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.00))


class Unreadable(Exception):
    pass


def read(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise Unreadable(f"no cell {cell_name} in {path} (top cells: {tops})")
    if cell.bbox().empty():
        raise Unreadable(f"cell {cell_name} in {path} has no shapes")
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        layers[name] = shapes.merged()
    return layout.dbu, cell.bbox(), layers


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def reach(ties, radius):
    # an inscribed polygon stands in for the circle, so the reach errs short, by at most 2 nm at 20 um
    disc = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / DISC_VERTICES)))
        for k in range(DISC_VERTICES)
    ])
    return ties.minkowski_sum(disc).merged()


def latch_up(dbu, extent, layers):
    title = f"LU.b   N+Activ in PWell within {TIE_REACH:g} um of a substrate tie"
    if layers["Activ"].is_empty():
        return f"{title}: nothing to judge, Activ is empty", []
    # derived layers as the Layout Rules, section 4.2, define them
    chip = db.Region(extent)
    pwell = chip - layers["NWell"] - layers["PWell:block"] + layers["PWell"]
    nsd = chip - layers["pSD"] - layers["nSD:block"] + layers["nSD"]
    nplus = (layers["Activ"] & nsd & pwell).merged()
    ties = (layers["Activ"] & layers["pSD"] & pwell).merged()
    if nplus.is_empty():
        return f"{title}: nothing to judge, no N+Activ in PWell", []
    if ties.is_empty():
        far = list(nplus.each())
        return f"{title}: worst unbounded, no substrate tie, violations {len(far)}", [
            f"  {place(polygon.bbox(), dbu)}: no tie" for polygon in far]
    far = list((nplus - reach(ties, TIE_REACH / dbu)).each())
    # worst distance by bisection on the reach
    box = (nplus + ties).bbox()
    low, high = 0, box.width() + box.height()
    while high - low > WORST_STEP / dbu:
        middle = (low + high) / 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    lines = [f"  {place(polygon.bbox(), dbu)}: part of N+Activ beyond {TIE_REACH:g} um" for polygon in far]
    return f"{title}: worst {high * dbu:.2f} um, violations {len(far)}", lines


def wide_spacing(dbu, layers, rule, layer, width, run, space):
    title = f"{rule:<7}{layer} beside lines wider than {width:g} um, run over {run:g} um, min {space:g} um"
    metal = layers[layer]
    if metal.is_empty():
        return f"{title}: nothing to judge, {layer} is empty", []
    # wide lines by shrinking and growing back by half the width, as the kit's deck selects them
    candidates = metal - layers["IND"] if layer == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half) & candidates
    if wide.is_empty():
        return f"{title}: nothing to judge, no {layer} wider than {width:g} um", []

    # shielding is off because a wide line's own edge would otherwise hide its neighbour
    def pairs(distance):
        return metal.separation_check(wide, round(distance / dbu), min_projection=round(run / dbu) + 1, shielded=False)

    window = 2 * space
    nearest = [pair.distance() for pair in pairs(window).each()]
    worst = f"worst {min(nearest) * dbu:.3f} um" if nearest else f"no pair within {window:g} um"
    errors = pairs(space)
    markers = list(errors.polygons().merged().each())
    lines = []
    for marker in markers:
        distance = min(pair.distance() for pair in errors.each() if pair.bbox().touches(marker.bbox()))
        lines.append(f"  {place(marker.bbox(), dbu)}: {distance * dbu:.3f} um")
    return f"{title}: {worst}, violations {len(markers)}", lines


def main(arguments):
    if len(arguments) != 2:
        print("usage: rules.py GDS CELL", file=sys.stderr)
        return 2
    try:
        dbu, extent, layers = read(*arguments)
    except Unreadable as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 2
    results = [latch_up(dbu, extent, layers)]
    results += [wide_spacing(dbu, layers, *rule) for rule in WIDE_SPACING]
    violations = 0
    for summary, lines in results:
        print(summary)
        for line in lines:
            print(line)
        violations += len(lines)
    print(f"{'FAIL' if violations else 'PASS'}: {len(results)} rules, violations {violations}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
