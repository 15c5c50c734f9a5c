"""Metal connectivity of the mixer core's GDS, printed as JSON for tests/layout_checks.py."""

import json
import sys
from collections import defaultdict

import klayout.db as db

METALS = ["metal1", "metal2", "metal3", "metal4"]
METAL_LAYERS = [(8, 0), (10, 0), (30, 0), (50, 0)]
# Via1 to Via3, each between METALS[k] and METALS[k + 1]
CUT_LAYERS = [(19, 0), (29, 0), (49, 0)]
TEXT_DATATYPE = 25
NPN_CELL = "npn13G2"
NPN_PINS = {(8, 2): 0, (10, 2): 1}
NPN_TEXT = (63, 0)
POLY_RES = (128, 0)
GATPOLY = (5, 0)
BIN_UM = 2.0
GRID_UM = 0.005
# width checks look this far across a wire; every wire here is narrower
WIDEST_UM = 50.0


def region(layout, cell, layer, depth=None):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.RecursiveShapeIterator(layout, cell, index)
    if depth == "top":
        shapes.max_depth = 0
    elif depth == "below":
        shapes.min_depth = 1
    return db.Region(shapes)


class Nodes:
    """Merged metal polygons, found again by a point on them."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.bin = round(BIN_UM / layout.dbu)
        self.items = []
        self.index = defaultdict(list)
        for metal, layer in enumerate(METAL_LAYERS):
            for polygon in region(layout, top, layer).merged().each():
                node = len(self.items)
                self.items.append((metal, polygon))
                box = polygon.bbox()
                for i in range(box.left // self.bin, box.right // self.bin + 1):
                    for j in range(box.bottom // self.bin, box.top // self.bin + 1):
                        self.index[(metal, i, j)].append(node)

    def at(self, metal, point):
        for node in self.index.get((metal, point.x // self.bin, point.y // self.bin), []):
            if self.items[node][1].inside(point):
                return node
        return None


def drawn_width(polygon, kit, dbu):
    """Narrowest width of a node where the top cell draws it, kit and generated cells aside."""
    shape = db.Region(polygon)
    local = kit & shape
    pairs = shape.width_check(round(WIDEST_UM / dbu), False, db.Metrics.Projection)
    widths = [pair.distance() for pair in pairs.each() if not (db.Region(pair.polygon(0)) - local).is_empty()]
    return min(widths) * dbu if widths else None


def npn_pins(layout):
    """C, B and E of the kit's npn13G2, each as (metal, centre) in the cell's own frame."""
    cell = layout.cell(NPN_CELL)
    texts = {}
    pads = []
    for layer in [NPN_TEXT, *NPN_PINS]:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape, trans = shapes.shape(), shapes.trans()
            if layer == NPN_TEXT and shape.is_text():
                texts[shape.text_string] = trans * shape.text.trans.disp.to_p()
            elif layer in NPN_PINS and not shape.is_text():
                pads.append((NPN_PINS[layer], shape.bbox().transformed(trans).center()))
            shapes.next()
    return {name: min(pads, key=lambda pad: pad[1].distance(texts[name])) for name in ("C", "B", "E")}


def um_box(box, dbu):
    return [box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu]


def main(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout_nets: {path} has {len(tops)} top cells")
    top = tops[0]
    dbu = layout.dbu
    nodes = Nodes(layout, top)

    # node edges through cuts, counting the top cell's cuts apart
    cuts = defaultdict(lambda: [0, 0])
    for level, layer in enumerate(CUT_LAYERS):
        for drawn, depth in ((1, "top"), (0, "below")):
            for cut in region(layout, top, layer, depth).each():
                centre = cut.bbox().center()
                low, high = nodes.at(level, centre), nodes.at(level + 1, centre)
                if low is None or high is None:
                    sys.exit(f"layout_nets: a cut at {centre.x * dbu}, {centre.y * dbu} um lands on no metal")
                cuts[(low, high)][1 - drawn] += 1

    # nets as connected nodes, named by the top cell's labels
    parent = list(range(len(nodes.items)))

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for low, high in cuts:
        parent[find(low)] = find(high)
    labels = defaultdict(set)
    roots = defaultdict(set)
    for metal, (layer, _) in enumerate(METAL_LAYERS):
        index = layout.find_layer(layer, TEXT_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                node = nodes.at(metal, shape.text.trans.disp.to_p())
                if node is None:
                    sys.exit(f"layout_nets: label {shape.text_string} lies on no metal")
                labels[find(node)].add(shape.text_string)
                roots[shape.text_string].add(node)

    # drawn widths, with the kit's and generated cells' own metal left out
    widths = []
    kits = [region(layout, top, layer, "below") for layer in METAL_LAYERS]
    for metal, polygon in nodes.items:
        widths.append(drawn_width(polygon, kits[metal], dbu))

    # npn13G2 instances: emitter point, outline centre, orientation and the node of each pin
    pins = npn_pins(layout)
    npn_box = layout.cell(NPN_CELL).bbox()
    devices = []
    for instance in top.each_inst():
        if instance.cell.name != NPN_CELL:
            continue
        trans = instance.cplx_trans
        terminals = {name: nodes.at(metal, trans * point) for name, (metal, point) in pins.items()}
        emitter = trans * pins["E"][1]
        centre = npn_box.transformed(trans).center()
        devices.append({
            "emitter": [emitter.x * dbu, emitter.y * dbu],
            "centre": [centre.x * dbu, centre.y * dbu],
            "mirrored": trans.is_mirror(),
            "angle": trans.angle,
            "terminals": terminals,
        })

    # rppd strips: body and the Metal1 of the head at each end
    bodies = region(layout, top, POLY_RES).merged()
    heads = region(layout, top, GATPOLY).merged()
    strips = []
    for body in bodies.each():
        ends = []
        for head in heads.interacting(db.Region(body).sized(1)).each():
            ends.append(nodes.at(0, head.bbox().center()))
        centre = body.bbox().center()
        strips.append({"centre": [centre.x * dbu, centre.y * dbu], "ends": ends})

    json.dump({
        "grid_um": GRID_UM,
        "nodes": [{"metal": METALS[metal], "net": find(node), "width": width, "box": um_box(polygon.bbox(), dbu)}
                  for node, ((metal, polygon), width) in enumerate(zip(nodes.items, widths))],
        "edges": [[low, high, drawn, kit] for (low, high), (drawn, kit) in cuts.items()],
        "labels": {str(net): sorted(names) for net, names in labels.items()},
        "roots": {name: sorted(found) for name, found in roots.items()},
        "npn": devices,
        "strips": strips,
    }, sys.stdout)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_nets.py GDS")
    main(sys.argv[1])
