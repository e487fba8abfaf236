import math
import re
import sys
from collections import Counter, defaultdict, namedtuple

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
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nBuLay": (32, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# port labels: text on datatype 25 of the metal they name
LABEL_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
LABEL_DATATYPE = 25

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

# The isolbox PCell with its default 1.05 um well draws an NWell ring of outer sides l by w and nBuLay 0.4 um inside
# the ring's outer edge, so nBuLay is (l - 0.8) by (w - 0.8); the model's areas assume the same ring.
RING_WIDTH = 1.05
BURIED_INSET = 0.4
WELL_TOLERANCE = 0.05

# the only kit device that core_wells holds, and its node names
BOX = "isolbox"
BOX_NODES = ("isosub", "NWell", "bn")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# conducting layers of the well nets, and their connections
CONDUCTORS = ["NWell", "nBuLay", "ntap", "ptap", "iso_pwell", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
              "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
CONNECTIONS = [("NWell", "nBuLay"), ("NWell", "ntap"), ("ntap", "Cont"), ("iso_pwell", "ptap"), ("ptap", "Cont"),
               ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"),
               ("Metal3", "Via3"), ("Via3", "Metal4"), ("Metal4", "Via4"), ("Via4", "Metal5"), ("Metal5", "TopVia1"),
               ("TopVia1", "TopMetal1")]

Instance = namedtuple("Instance", "name nodes length width")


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
    labels = []
    for metal in LABEL_METALS:
        index = layout.find_layer(LAYERS[metal][0], LABEL_DATATYPE)
        if index is not None:
            labels += [(shape.text_string.upper(), metal, db.Point(shape.text.x, shape.text.y))
                       for shape in cell.shapes(index).each(db.Shapes.STexts)]
    return layout.dbu, cell.bbox(), layers, labels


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


def value(text):
    """A SPICE length in um."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if match is None:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0) * 1e6


def read_wells(path):
    """The isolbox instances of the well netlist: name, nodes, l and w (um)."""
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise Unreadable(f"cannot read {path}: {error.strerror}")
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise Unreadable(f"{path}:{number}: continuation with no card before it")
            cards[-1][1].extend(line[1:].split())
        else:
            cards.append((number, line.split()))
    instances = []
    subcircuit = None
    for number, words in cards:
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if keyword == ".subckt" and subcircuit is None and len(words) > 1:
            subcircuit = words[1]
            continue
        if keyword == ".ends" and subcircuit:
            subcircuit = ""
            continue
        if not subcircuit or not keyword.startswith("x"):
            raise Unreadable(f"{where}: cannot parse '{' '.join(words)}'")
        positional = [word for word in words[1:] if "=" not in word]
        parameters = [word.split("=", 1) for word in words[1:] if "=" in word]
        if not positional or words[len(positional)] != positional[-1]:
            raise Unreadable(f"{where}: cannot parse '{' '.join(words)}'")
        *nodes, kind = positional
        if kind.lower() != BOX:
            raise Unreadable(f"{where}: {words[0]} is a {kind}; the check knows only {BOX}")
        if len(nodes) != len(BOX_NODES):
            raise Unreadable(f"{where}: {words[0]} has {len(nodes)} nodes, {kind} has {len(BOX_NODES)}")
        sizes = {key.lower(): value(given) for key, given in parameters}
        if sorted(sizes) != ["l", "w"] or len(parameters) != 2 or not all(size and size > 0 for size in sizes.values()):
            raise Unreadable(f"{where}: {words[0]} needs exactly w and l as positive lengths")
        instances.append(Instance(words[0], tuple(node.upper() for node in nodes), sizes["l"], sizes["w"]))
    if subcircuit is None:
        raise Unreadable(f"no subcircuit in {path}")
    if subcircuit:
        raise Unreadable(f"no .ends for subcircuit {subcircuit} in {path}")
    return instances


def inside(polygon):
    """A point inside the polygon: the mean of the corners of its largest convex piece."""
    piece = max(polygon.decompose_convex(), key=lambda part: part.area())
    points = list(piece.each_point())
    return db.Point(round(sum(point.x for point in points) / len(points)),
                    round(sum(point.y for point in points) / len(points)))


class Nets:
    """Well nets traced through taps, contacts and metal, named by the port labels they reach."""

    def __init__(self, cell_name, dbu, layers, labels):
        nwell, nbulay = layers["NWell"], layers["nBuLay"]
        activ = layers["Activ"] - layers["GatPoly"]
        # derived layers as the kit's LVS deck defines them
        derived = {
            "ntap": (activ - layers["pSD"] - layers["nSD:block"]) & nwell,
            "ptap": (activ & layers["pSD"]) - nwell,
            "iso_pwell": (nbulay & nwell.holes()) - nwell,
        }
        self.layers = {name: (derived[name] if name in derived else layers[name]).dup() for name in CONDUCTORS}
        self.extractor = db.LayoutToNetlist(cell_name, dbu)
        for name, region in self.layers.items():
            self.extractor.register(region, name)
            self.extractor.connect(region)
        for first, second in CONNECTIONS:
            self.extractor.connect(self.layers[first], self.layers[second])
        self.extractor.extract_netlist()
        self.names = defaultdict(set)
        self.stray = []
        for text, metal, point in labels:
            net = self.extractor.probe_net(self.layers[metal], point)
            if net is None:
                self.stray.append((text, metal, point))
            else:
                self.names[net.cluster_id].add(text)
        self.labels = len(labels)

    def name(self, layer, polygon):
        """The port the polygon's net reaches, None for none, names joined by '+' for a short."""
        net = self.extractor.probe_net(self.layers[layer], inside(polygon))
        names = self.names.get(net.cluster_id) if net is not None else None
        return "+".join(sorted(names)) if names else None

    def substrate(self, layers):
        ties = self.layers["ptap"] - layers["nBuLay"]
        return {self.name("ptap", tie) for tie in ties.each()} - {None}


def port_labels(dbu, nets, cell_name):
    title = f"{'PORT':<7}port labels of {cell_name} on their metal"
    lines = [f"  {text} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}): no {metal} under it"
             for text, metal, point in nets.stray]
    return f"{title}: labels {nets.labels}, violations {len(lines)}", lines


def net_text(name):
    return name or "no labelled net"


def bulk_lines(instances, substrate):
    reached = ", ".join(sorted(substrate)) or "no labelled net"
    return [f"  {instance.name}: bulk on {instance.nodes[-1]}, substrate ties on {reached}"
            for instance in instances if instance.nodes[-1] not in substrate]


def box_key(instance, dbu):
    # The model is symmetric in w and l, so a box turned by 90 degrees matches too.
    size = tuple(sorted((round(instance.length / dbu), round(instance.width / dbu)), reverse=True))
    return size, instance.nodes[1], instance.nodes[0]


def isolation_boxes(dbu, layers, nets, instances, substrate, well_nets):
    """The box check, and the instances left for the n-well check."""
    title = f"{'ISOBOX':<7}isolation boxes against the isolbox instances of core_wells"
    lines = []
    drawn = []
    buried = list(layers["nBuLay"].each())
    for polygon in buried:
        box = polygon.bbox()
        outer = box.enlarged(round(BURIED_INSET / dbu))
        ring = layers["NWell"].interacting(db.Region(polygon))
        expected = db.Region(outer) - db.Region(outer.enlarged(-round(RING_WIDTH / dbu)))
        pwells = list(nets.layers["iso_pwell"].interacting(db.Region(polygon)).each())
        if not polygon.is_box() or not (ring ^ expected).is_empty() or len(pwells) != 1:
            lines.append(f"  {place(box, dbu)}: not the isolbox drawing, nBuLay {BURIED_INSET:g} um inside "
                         f"a {RING_WIDTH:g} um NWell ring around one p-well")
            continue
        size = tuple(sorted((outer.width(), outer.height()), reverse=True))
        drawn.append((box, (size, nets.name("nBuLay", polygon), nets.name("iso_pwell", pwells[0]))))
    missing = Counter(box_key(instance, dbu) for instance in instances)
    for box, key in drawn:
        if missing[key]:
            missing[key] -= 1
            continue
        (length, width), deep, pwell = key
        lines.append(f"  {place(box, dbu)}: l={length * dbu:g} w={width * dbu:g} um, deep n-well on "
                     f"{net_text(deep)}, p-well on {net_text(pwell)}, no such isolbox in core_wells")
    # An isolbox left over with its p-well on its deep n-well keeps only the deep n-well to substrate junction, which
    # stands for a plain n-well if one is drawn on that net.
    boxes, junctions = [], []
    for instance in instances:
        key = box_key(instance, dbu)
        if missing[key] and instance.nodes[0] == instance.nodes[1] and instance.nodes[1] in well_nets:
            missing[key] -= 1
            junctions.append(instance)
            continue
        boxes.append(instance)
        if missing[key]:
            missing[key] -= 1
            lines.append(f"  {instance.name}: l={instance.length:g} w={instance.width:g} um, deep n-well on "
                         f"{instance.nodes[1]}, p-well on {instance.nodes[0]}, no such box drawn")
    lines += bulk_lines(boxes, substrate)
    if not buried and not boxes:
        return (f"{title}: nothing to judge, no nBuLay and no isolbox", lines), junctions
    return (f"{title}: boxes {len(buried)}, instances {len(boxes)}, violations {len(lines)}", lines), junctions


def plain_wells(dbu, wells, junctions, substrate):
    title = f"{'NWELL':<7}n-wells against the well junctions of core_wells within {WELL_TOLERANCE:.0%}"
    if not wells and not junctions:
        return f"{title}: nothing to judge, no plain NWell and no junction", []
    lines = []
    drawn = defaultdict(lambda: [0.0, 0.0])
    for polygon, name in wells:
        if name is None:
            lines.append(f"  {place(polygon.bbox(), dbu)}: n-well on no labelled net")
            continue
        drawn[name][0] += polygon.area() * dbu * dbu
        drawn[name][1] += polygon.perimeter() * dbu
    wanted = defaultdict(lambda: [0.0, 0.0, []])
    for instance in junctions:
        well = wanted[instance.nodes[-2]]
        well[0] += instance.length * instance.width
        well[1] += 2 * (instance.length + instance.width)
        well[2].append(instance.name)
    worst = 0.0
    for net in sorted(set(drawn) | set(wanted)):
        if net not in wanted:
            area, perimeter = drawn[net]
            lines.append(f"  {net}: n-well of {area:.3f} um2, {perimeter:.3f} um, no junction on it in core_wells")
            continue
        area, perimeter, names = wanted[net]
        if net not in drawn:
            lines.append(f"  {net}: {', '.join(names)} with no drawn n-well")
            continue
        errors = (drawn[net][0] / area - 1, drawn[net][1] / perimeter - 1)
        worst = max(worst, *map(abs, errors))
        if max(map(abs, errors)) > WELL_TOLERANCE:
            lines.append(f"  {net}: drawn {drawn[net][0]:.3f} um2, {drawn[net][1]:.3f} um, {', '.join(names)} "
                         f"{area:.3f} um2, {perimeter:.3f} um ({errors[0]:+.1%}, {errors[1]:+.1%})")
    lines += bulk_lines(junctions, substrate)
    return f"{title}: worst {worst:.1%}, nets {len(set(drawn) | set(wanted))}, violations {len(lines)}", lines


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: rules.py GDS CELL [WELLS]", file=sys.stderr)
        return 2
    try:
        dbu, extent, layers, labels = read(*arguments[:2])
        instances = read_wells(arguments[2]) if len(arguments) == 3 else None
    except Unreadable as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 2
    results = [latch_up(dbu, extent, layers)]
    results += [wide_spacing(dbu, layers, *rule) for rule in WIDE_SPACING]
    if instances is not None:
        nets = Nets(arguments[1], dbu, layers, labels)
        substrate = nets.substrate(layers)
        wells = [(polygon, nets.name("NWell", polygon))
                 for polygon in layers["NWell"].not_interacting(layers["nBuLay"]).each()]
        boxes, junctions = isolation_boxes(dbu, layers, nets, instances, substrate, {name for _, name in wells})
        results += [port_labels(dbu, nets, arguments[1]), boxes, plain_wells(dbu, wells, junctions, substrate)]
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
