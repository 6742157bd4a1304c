"""Add the drawn isolboxes to Magic's netlist of a cell, which has no device for them."""

import argparse
import re
import sys

import klayout.db as db

NWELL, NBULAY, ACTIV, PSD, POLY, CONT = (31, 0), (32, 0), (1, 0), (14, 0), (5, 0), (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
TEXT = 25


class LayoutError(Exception):
    pass


def region(cell, layout, pair):
    index = layout.find_layer(*pair)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def isolboxes(layout, cell):
    """(outer box, p-well region, ring Activ region) of each isolbox, bottom first."""
    nwell = region(cell, layout, NWELL).merged()
    nbulay = region(cell, layout, NBULAY)
    activ = region(cell, layout, ACTIV)
    found = []
    for ring in nwell.each():
        if ring.holes() == 0 or db.Region(ring).interacting(nbulay).is_empty():
            continue
        inside = db.Region(ring).holes()
        found.append((ring.bbox(), inside, activ & db.Region(ring)))
    return sorted(found, key=lambda one: (one[0].bottom, one[0].left))


def nets(layout, cell):
    """A LayoutToNetlist with metal, cuts and diffusion joined, named by the top cell's labels."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    extractor.threads = 1
    diffusion = extractor.make_polygon_layer(layout.layer(*ACTIV), "activ") - extractor.make_polygon_layer(layout.layer(*POLY), "poly")
    extractor.register(diffusion, "diffusion")
    cont = extractor.make_polygon_layer(layout.layer(*CONT), "cont")
    metals, texts = [], []
    for number, pair in enumerate(METALS):
        metal = extractor.make_polygon_layer(layout.layer(*pair), f"metal{number}")
        text = extractor.make_text_layer(layout.layer(pair[0], TEXT), f"text{number}")
        metals.append(metal)
        texts.append(text)
    vias = []
    for number, pair in enumerate(VIAS):
        via = extractor.make_polygon_layer(layout.layer(*pair), f"via{number}")
        vias.append(via)
    extractor.connect(diffusion)
    extractor.connect(cont)
    extractor.connect(diffusion, cont)
    extractor.connect(cont, metals[0])
    for number, metal in enumerate(metals):
        extractor.connect(metal)
        extractor.connect(metal, texts[number])
        if number < len(vias):
            extractor.connect(metal, vias[number])
            extractor.connect(vias[number], metals[number + 1])
    extractor.extract_netlist()
    return extractor, diffusion


def net_name(extractor, diffusion, shapes, what):
    """The one label on the net that the shapes touch."""
    names, dbu = set(), extractor.internal_layout().dbu
    for polygon in shapes.each():
        piece = polygon.decompose_convex()[0]
        probe = piece.bbox().center()
        net = extractor.probe_net(diffusion, db.DPoint(probe.x * dbu, probe.y * dbu))
        if net is None:
            raise LayoutError(f"{what} touches no net")
        names.add(net.name or "")
    if not names:
        raise LayoutError(f"{what} is not drawn")
    if "" in names:
        raise LayoutError(f"{what} lies on a net with no label")
    if len(names) != 1:
        raise LayoutError(f"{what} lies on {len(names)} nets: {', '.join(sorted(names))}")
    return names.pop()


def drawn(gds, top):
    """[(p-well net, n-region net, substrate net, w um, l um)], bottom first."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LayoutError(str(error)) from None
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{gds} has no cell {top}")
    boxes = isolboxes(layout, cell)
    if not boxes:
        raise LayoutError(f"{gds} holds no isolbox")
    extractor, diffusion = nets(layout, cell)
    taps = (region(cell, layout, ACTIV) & region(cell, layout, PSD)) - region(cell, layout, NWELL)
    every = db.Region()
    for box, _, _ in boxes:
        every.insert(box)
    substrate = net_name(extractor, diffusion, taps - every, "the substrate ties")
    found = []
    for number, (box, inside, ring) in enumerate(boxes):
        well = net_name(extractor, diffusion, taps & inside, f"the p-well tie of isolbox {number + 1}")
        region_net = net_name(extractor, diffusion, ring, f"the ring of isolbox {number + 1}")
        if well == region_net:
            raise LayoutError(f"isolbox {number + 1} (bottom first) has its p-well and n-region both on {well}")
        dbu = layout.dbu
        found.append((well, region_net, substrate, round(box.height() * dbu, 3), round(box.width() * dbu, 3)))
    return found


def add(netlist, top, boxes, names):
    """Magic's netlist with an isolbox line for each drawn one, ahead of the top cell's .ends."""
    lines = netlist.splitlines()
    end = next((n for n, line in enumerate(lines) if re.match(rf"\.ends\b(\s+{re.escape(top)})?\s*$", line, re.I)), None)
    start = next((n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(top)}\s", line, re.I)), None)
    if start is None or end is None or end < start:
        raise LayoutError(f"the netlist has no .subckt {top} with its .ends")
    added = [f"{name} {well} {nwell} {substrate} isolbox w={w:g}u l={l:g}u"
             for name, (well, nwell, substrate, w, l) in zip(names, boxes)]
    title = f"{lines[0]}, with isolboxes added by layout/add_isolboxes.py"
    return "\n".join([title, *lines[1:end], *added, *lines[end:]]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("netlist", help="Magic's netlist from signoff extract")
    parser.add_argument("output")
    parser.add_argument("--top", default="stack_core")
    parser.add_argument("--names", default="xiso2,xiso3", help="instance names, bottom isolbox first")
    args = parser.parse_args(argv)
    names = args.names.split(",")
    try:
        boxes = drawn(args.gds, args.top)
        if len(boxes) != len(names):
            raise LayoutError(f"{len(boxes)} isolboxes drawn, {len(names)} named")
        with open(args.netlist) as file:
            text = file.read()
        result = add(text, args.top, boxes, names)
    except (LayoutError, OSError) as error:
        print(f"add_isolboxes: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as file:
        file.write(result)
    for name, (well, nwell, substrate, w, l) in zip(names, boxes):
        print(f"{name}: p-well {well}, n-region {nwell}, substrate {substrate}, w={w:g}u l={l:g}u")
    return 0


if __name__ == "__main__":
    sys.exit(main())
