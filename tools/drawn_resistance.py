#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy

# sky130 GDS layers (layer, datatype)
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CHAIN = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")

# the kit's sheets (ohm/sq) and contacts (ohm a cut) by the type names of its Magic extract style
SHEETS = {"substrate": "pwell", "poly": "allpolynonres", "li": "allli", "met1": "allm1", "met2": "allm2",
          "met3": "allm3", "met4": "allm4"}
CUTS = {"licon": "pc", "tapcon": "psc", "mcon": "mcon", "via1": "m2c", "via2": "m3c", "via3": "via3"}

# side bands beyond the diffusion's edge that hold the gate bars, and the least length of a bar
POLY_BAND, METAL_BAND = 0.6, 1.5
BAR_LEAST = {"poly": 0.3, "li": 0.3, "met1": 0.5, "met3": 2.0, "met4": 2.0}
# a stack's cuts lie within this of each other
STACK_REACH = 0.2


class DrawingError(ValueError):
    pass



def _ladders(w, xs, bar_of):
    # a resistor between each pair of neighbouring taps along each bar
    for (side, layer), points in xs.items():
        bar = bar_of(side, layer)
        points = sorted(points)
        for a, b in zip(points, points[1:]):
            r = bar.between(a, b)
            if r is not None:
                w.resistor(f"{side}_{layer}_{a:.3f}", f"{side}_{layer}_{b:.3f}", max(r, 1e-6))

def kit_values(tech):
    # resist and contact lines of the default variant of the kit's extract style, in ohm
    sheets, cuts, inside, default = {}, {}, False, False
    for line in open(tech):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "extract":
            inside = True
        elif inside and fields[0] == "end":
            break
        elif inside and fields[0] == "variants":
            default = "()" in fields[1].split(",")
        elif inside and default and fields[0] in ("resist", "contact") and len(fields) >= 3:
            types = fields[1].split("/")[0].strip("()").split(",")
            target = sheets if fields[0] == "resist" else cuts
            for t in types:
                target.setdefault(t, float(fields[2]) / 1000.0)
    out = {}
    for name, key in list(SHEETS.items()) + list(CUTS.items()):
        table = sheets if name in SHEETS else cuts
        if key not in table:
            raise DrawingError(f"{tech}: no {key} value in the default extract style")
        out[name] = table[key]
    return out


class Drawing:
    # the flattened layout with its nets traced from the labels through the kit's layers;
    # poly resistors and MIM plates do not join nets
    def __init__(self, gds):
        import klayout.db as db
        self.db = db
        layout = db.Layout()
        layout.read(gds)
        tops = layout.top_cells()
        if len(tops) != 1:
            raise DrawingError(f"{gds}: {len(tops)} top cells")
        top = tops[0]
        top.flatten(True)
        self.labels = {}
        for layer, ld in LABELS.items():
            for shape in top.shapes(layout.layer(*ld)).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text_string, []).append(
                        (layer, shape.text_pos.x * layout.dbu, shape.text_pos.y * layout.dbu))
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {name: l2n.make_layer(layout.layer(*ld), name) for name, ld in LAYERS.items()}
        layers["poly"] = layers["poly"] - layers["polyres"]
        l2n.register(layers["poly"], "poly_wire")
        layers["via3"] = layers["via3"] - layers["capm"]
        l2n.register(layers["via3"], "via3_wire")
        source_drain = layers["diff"] - layers["poly"]
        l2n.register(source_drain, "source_drain")
        for name in CHAIN:
            l2n.connect(layers[name])
        for a, b in zip(CHAIN, CHAIN[1:]):
            l2n.connect(layers[a], layers[b])
        for name in ("tap", source_drain):
            layer = layers[name] if isinstance(name, str) else name
            l2n.connect(layer)
            l2n.connect(layer, layers["licon"])
        for name, ld in LABELS.items():
            text = l2n.make_text_layer(layout.layer(*ld), name + "_label")
            l2n.connect(layers[name], text)
        l2n.extract_netlist()
        self.l2n, self.layers, self.gds = l2n, layers, gds
        self.circuit = l2n.netlist().circuit_by_name(top.name)
        self.dbu = layout.dbu

    def net(self, name, layer):
        # every piece labelled with the name, as the level above joins them
        nets = [net for net in self.circuit.each_net() if name in net.name.split(",")] if self.circuit else []
        if not nets:
            raise DrawingError(f"{self.gds}: no net {name} (label it on metal)")
        region = self.db.Region()
        for net in nets:
            region += self.l2n.shapes_of_net(net, self.layers[layer], True)
        return region

    def label(self, name):
        # the first label of that text: its metal layer and place in um
        for layer, x, y in self.labels.get(name, []):
            return layer, x, y
        raise DrawingError(f"{self.gds}: no label {name}")


def boxes(region, dbu):
    # a region as boxes in um
    out = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            b = piece.bbox()
            if piece.area() != b.area():
                raise DrawingError("a shape that is not rectilinear")
            out.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return out


def opened(region, least, dbu, axis="x"):
    # the parts of a region at least `least` long along the axis (a morphological opening)
    d = int(round(least / 2 / dbu)) - 1
    if axis == "x":
        return region.sized(-d, 0, 5).sized(d, 0, 5) & region
    return region.sized(0, -d, 5).sized(0, d, 5) & region


class Bar:
    # a conductor along x: its height at each x from its boxes, and the resistance between two x
    def __init__(self, rects, sheet):
        self.rects, self.sheet = rects, sheet

    def height(self, x):
        return sum(y2 - y1 for x1, y1, x2, y2 in self.rects if x1 <= x < x2)

    def between(self, xa, xb):
        if xa > xb:
            xa, xb = xb, xa
        cuts = sorted({xa, xb} | {v for r in self.rects for v in (r[0], r[2]) if xa < v < xb})
        total = 0.0
        for a, b in zip(cuts, cuts[1:]):
            h = self.height((a + b) / 2)
            if h <= 0:
                return None
            total += (b - a) / h
        return self.sheet * total

    def edges(self, x):
        ys = [(y1, y2) for x1, y1, x2, y2 in self.rects if x1 <= x < x2]
        if not ys:
            return None
        return min(y for y, _ in ys), max(y for _, y in ys)


class Network:
    # resistors between named nodes, and loads: uniformly loaded lines whose current leaves at both ends;
    # solve() gives the resistance seen from the ground node, weighted by where the current enters
    def __init__(self):
        self.nodes, self.resistors, self.loads = {}, [], []

    def node(self, name):
        return self.nodes.setdefault(name, len(self.nodes))

    def resistor(self, a, b, ohm):
        if not ohm > 0 or not math.isfinite(ohm):
            raise DrawingError(f"resistor {a}-{b} of {ohm} ohm")
        self.resistors.append((self.node(a), self.node(b), ohm))

    def load(self, a, b, ohm, amps):
        self.loads.append((self.node(a), self.node(b), ohm, amps))

    def solve(self, ground):
        n = len(self.nodes)
        g = numpy.zeros((n, n))
        current = numpy.zeros(n)
        for a, b, ohm in self.resistors + [(a, b, ohm) for a, b, ohm, _ in self.loads]:
            g[a, a] += 1 / ohm
            g[b, b] += 1 / ohm
            g[a, b] -= 1 / ohm
            g[b, a] -= 1 / ohm
        # a uniformly loaded line is its resistance with half its current at each end, plus
        # R I^2 / 12 of its own
        own = 0.0
        for a, b, ohm, amps in self.loads:
            current[a] += amps / 2
            current[b] += amps / 2
            own += ohm * amps ** 2 / 12
        total = current.sum()
        if total <= 0:
            raise DrawingError("no load current")
        # every node must reach ground, or the matrix is singular
        reached, todo = {self.nodes[ground]}, [self.nodes[ground]]
        links = {}
        for a, b, _ in self.resistors + [(a, b, ohm) for a, b, ohm, _ in self.loads]:
            links.setdefault(a, []).append(b)
            links.setdefault(b, []).append(a)
        while todo:
            for other in links.get(todo.pop(), []):
                if other not in reached:
                    reached.add(other)
                    todo.append(other)
        if len(reached) < n:
            names = sorted(name for name, i in self.nodes.items() if i not in reached)
            raise DrawingError(f"{len(names)} nodes have no path to {ground}, {names[0]} among them")
        keep = [i for i in range(n) if i != self.nodes[ground]]
        v = numpy.linalg.solve(g[numpy.ix_(keep, keep)], current[keep])
        return (float(current[keep] @ v) + own) / total ** 2


def row_of(drawing, gate_net):
    # the diffusion that holds the gates of gate_net, and those gates as boxes
    dbu = drawing.dbu
    poly = drawing.net(gate_net, "poly")
    diff = drawing.layers["diff"]
    rows = [p for p in diff.merged().each() if not (drawing.db.Region(p) & poly).is_empty()]
    if len(rows) != 1:
        raise DrawingError(f"{len(rows)} diffusions hold gates of {gate_net}; one row expected")
    row = drawing.db.Region(rows[0])
    gates = boxes((row & poly).merged(), dbu)
    b = rows[0].bbox()
    return (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu), sorted(gates)


def near(points, x, y, reach=STACK_REACH):
    return [p for p in points if abs(p[0] - x) <= reach and abs(p[1] - y) <= reach]


def centres(drawing, region):
    return [((x1 + x2) / 2, (y1 + y2) / 2) for x1, y1, x2, y2 in boxes(region.merged(), drawing.dbu)]


def gate_resistance(drawing, kit, net="g", detail=None):
    # M1's gate from the port label to its channels: fingers fed at the contacts of both poly bars,
    # the li and metal1 bars, the via stacks to the trunk (metal3 and metal4) and the port column
    db, dbu = drawing.db, drawing.dbu
    (rx1, ry1, rx2, ry2), gates = row_of(drawing, net)
    shapes = {layer: drawing.net(net, layer) for layer in CHAIN}
    w = Network()
    counts = {"fingers": len(gates), "contacts_top": 0, "contacts_bottom": 0, "feeds": 0, "bridges": 0, "dead_stacks": 0}

    def band(side, reach):
        return (ry2, ry2 + reach) if side == "top" else (ry1 - reach, ry1)

    def clip(layer, y1, y2):
        return shapes[layer] & db.Region(db.Box(round((rx1 - 2) / dbu), round(y1 / dbu), round((rx2 + 2) / dbu), round(y2 / dbu)))

    bars, cut_points = {}, {}
    for side in ("top", "bottom"):
        for layer, reach in (("poly", POLY_BAND), ("li", POLY_BAND), ("met1", METAL_BAND)):
            rects = boxes(opened(clip(layer, *band(side, reach)), BAR_LEAST[layer], dbu).merged(), dbu)
            if not rects:
                raise DrawingError(f"no {layer} gate bar on the {side} side of the row")
            bars[(side, layer)] = Bar(rects, kit[layer])
        for cut in ("licon", "mcon", "via1", "via2", "via3"):
            cut_points[(side, cut)] = centres(drawing, clip(cut, *band(side, METAL_BAND)))

    # fingers: channel, stubs to the poly bars
    for k, (x1, y1, x2, y2) in enumerate(gates):
        x, length = (x1 + x2) / 2, x2 - x1
        w.load(f"bottom_{k}", f"top_{k}", kit["poly"] * (y2 - y1) / length, 1.0 / len(gates))
        for side, edge in (("top", y2), ("bottom", y1)):
            reach = bars[(side, "poly")].edges(x)
            if reach is None:
                continue
            gap = reach[0] - edge if side == "top" else edge - reach[1]
            w.resistor(f"{side}_{k}", f"{side}_poly_{x:.3f}", max(kit["poly"] * gap / length, 1e-6))

    # each bar's nodes along x, joined where the bar runs on
    xs = {key: set() for key in bars}
    for k, (x1, _, x2, _) in enumerate(gates):
        for side in ("top", "bottom"):
            if bars[(side, "poly")].edges((x1 + x2) / 2) is not None:
                xs[(side, "poly")].add(round((x1 + x2) / 2, 3))

    for side in ("top", "bottom"):
        poly, li, met1 = bars[(side, "poly")], bars[(side, "li")], bars[(side, "met1")]
        for x, y in cut_points[(side, "licon")]:
            reach = poly.edges(x)
            if reach is None:
                continue
            gap = (y - 0.085 - reach[0]) if side == "top" else (reach[1] - y - 0.085)
            xs[(side, "poly")].add(round(x, 3))
            xs[(side, "li")].add(round(x, 3))
            w.resistor(f"{side}_poly_{x:.3f}", f"{side}_li_{x:.3f}", kit["poly"] * max(gap, 0) / 0.17 + kit["licon"])
            counts[f"contacts_{side}"] += 1
        for x, y in cut_points[(side, "mcon")]:
            if li.edges(x) is None or met1.edges(x) is None:
                continue
            xs[(side, "li")].add(round(x, 3))
            xs[(side, "met1")].add(round(x, 3))
            w.resistor(f"{side}_li_{x:.3f}", f"{side}_met1_{x:.3f}", kit["mcon"])

    # via stacks from the metal1 bars: onto the trunk's metal3 (feeds) or through a metal4
    # bridge down to the trunk (bridges)
    stacks = []
    for side in ("top", "bottom"):
        via2s, via3s = cut_points[(side, "via2")], cut_points[(side, "via3")]
        for x, y in cut_points[(side, "via1")]:
            if bars[(side, "met1")].edges(x) is None:
                continue
            stacks.append((side, x, y, bool(near(via2s, x, y)), bool(near(via3s, x, y))))
    met3_long = boxes(opened(shapes["met3"], BAR_LEAST["met3"], dbu).merged(), dbu)
    landed = [sum(1 for _, x, y, v2, _ in stacks if v2 and r[0] <= x <= r[2] and r[1] <= y <= r[3]) for r in met3_long]
    if not landed or max(landed) == 0:
        raise DrawingError("no via stack from the gate bars lands on a metal3 trunk")
    landing = [met3_long[landed.index(max(landed))]]
    ty1, ty2 = landing[0][1], landing[0][3]
    trunk_region = db.Region(db.Box(round((rx1 - 20) / dbu), round(ty1 / dbu), round((rx2 + 20) / dbu), round(ty2 / dbu)))
    trunk = {layer: Bar(boxes(opened(shapes[layer] & trunk_region, BAR_LEAST[layer], dbu).merged(), dbu), kit[layer])
             for layer in ("met3", "met4")}
    xs[("trunk", "met3")], xs[("trunk", "met4")] = set(), set()
    for side, x, y, v2, v3 in stacks:
        if not v2:
            continue
        if ty1 <= y <= ty2 and trunk["met3"].height(x) > 0:
            xs[("trunk", "met3")].add(round(x, 3))
            xs[(side, "met1")].add(round(x, 3))
            w.resistor(f"{side}_met1_{x:.3f}", f"trunk_met3_{x:.3f}", kit["via1"] + kit["via2"])
            counts["feeds"] += 1
            continue
        if not v3:
            # a stack that ends on a metal3 pad carries nothing
            counts["dead_stacks"] += 1
            continue
        # the bridge's metal4 from the stack to the trunk's near edge
        column = shapes["met4"] & db.Region(db.Box(round((x - 1) / dbu), round(min(y, ty2) / dbu), round((x + 1) / dbu), round(max(y, ty2) / dbu)))
        run = column_resistance(boxes(column.merged(), dbu), min(y, ty2), max(y, ty2), kit["met4"])
        if run is None or trunk["met4"].height(x) <= 0:
            raise DrawingError(f"the bridge at x {x:.2f} does not reach the trunk's metal4")
        xs[("trunk", "met4")].add(round(x, 3))
        xs[(side, "met1")].add(round(x, 3))
        w.resistor(f"{side}_met1_{x:.3f}", f"trunk_met4_{x:.3f}", kit["via1"] + kit["via2"] + kit["via3"] + max(run, 1e-6))
        counts["bridges"] += 1

    # the trunk's metal3 and metal4 joined by its via3 cuts
    per_x = {}
    for x, y in centres(drawing, shapes["via3"] & trunk_region):
        per_x.setdefault(round(x, 3), 0)
        per_x[round(x, 3)] += 1
    for x, n in per_x.items():
        if trunk["met3"].height(x) > 0 and trunk["met4"].height(x) > 0:
            xs[("trunk", "met3")].add(x)
            xs[("trunk", "met4")].add(x)
            w.resistor(f"trunk_met3_{x:.3f}", f"trunk_met4_{x:.3f}", kit["via3"] / n)

    # metal1 joins of the two gate bars at the row's ends
    for x1, y1, x2, y2 in boxes(opened(shapes["met1"], 2.0, dbu, axis="y").merged(), dbu):
        top, bottom = bars[("top", "met1")].edges((x1 + x2) / 2), bars[("bottom", "met1")].edges((x1 + x2) / 2)
        if top is None or bottom is None or y1 > bottom[0] or y2 < top[1]:
            continue
        x = round((x1 + x2) / 2, 3)
        xs[("top", "met1")].add(x)
        xs[("bottom", "met1")].add(x)
        span = (top[0] + top[1]) / 2 - (bottom[0] + bottom[1]) / 2
        w.resistor(f"top_met1_{x:.3f}", f"bottom_met1_{x:.3f}", kit["met1"] * span / (x2 - x1))

    # the port column: metal3 and metal4 from the label to the trunk's near edge
    layer, px, py = drawing.label(net)
    under = [r for r in boxes(shapes[layer].merged(), dbu) if r[0] <= px <= r[2] and r[1] <= py <= r[3]]
    if not under:
        raise DrawingError(f"the {net} label is on no {layer} of its net")
    cx1, cx2 = under[0][0], under[0][2]
    lo, hi = (py, ty1) if py < ty1 else (ty2, py)
    window = db.Region(db.Box(round(cx1 / dbu), round(lo / dbu), round(cx2 / dbu), round(hi / dbu)))
    sheets = [(boxes((shapes[m] & window).merged(), dbu), kit[m]) for m in ("met3", "met4")]
    run = stacked_column(sheets, lo, hi)
    if run is None:
        raise DrawingError(f"the {net} port column does not reach the trunk")
    xc = round((cx1 + cx2) / 2, 3)
    entry = [m for m in ("met4", "met3") if trunk[m].height(xc) > 0 and
             any(r[0] <= xc <= r[2] and r[1] <= (ty1 - 0.05 if py < ty1 else ty2 + 0.05) <= r[3] for r in boxes(shapes[m].merged(), dbu))]
    if not entry:
        raise DrawingError(f"the {net} port column meets no layer of the trunk")
    xs[("trunk", entry[0])].add(xc)
    w.resistor("port", f"trunk_{entry[0]}_{xc:.3f}", run)

    # ladders along every bar
    _ladders(w, xs, lambda side, layer: trunk[layer] if side == "trunk" else bars[(side, layer)])

    if detail is not None:
        detail.update(counts)
    return w.solve("port")


def column_resistance(rects, y1, y2, sheet):
    # a conductor along y from y1 to y2: the sheet times the integral of dy over its width
    cuts = sorted({y1, y2} | {v for r in rects for v in (r[1], r[3]) if y1 < v < y2})
    total = 0.0
    for a, b in zip(cuts, cuts[1:]):
        m = (a + b) / 2
        width = sum(x2 - x1 for x1, ry1, x2, ry2 in rects if ry1 <= m < ry2)
        if width <= 0:
            return None
        total += (b - a) / width
    return sheet * total


def stacked_column(sheets, y1, y2):
    # metal layers stacked along one column, joined by their vias: their conductances add at each y
    edges = {y1, y2}
    for rects, _ in sheets:
        edges |= {v for r in rects for v in (r[1], r[3]) if y1 < v < y2}
    cuts = sorted(edges)
    total = 0.0
    for a, b in zip(cuts, cuts[1:]):
        m = (a + b) / 2
        g = sum(sum(x2 - x1 for x1, ry1, x2, ry2 in rects if ry1 <= m < ry2) / sheet for rects, sheet in sheets)
        if g <= 0:
            return None
        total += (b - a) / g
    return total


def body_resistance(drawing, kit, gate_net="g", tie_net="vss", slice_um=1.0, detail=None):
    # the body of the row that holds gate_net's fingers, to tie_net through the p-substrate sheet:
    # the row's body current enters uniformly over its diffusion and leaves through its two
    # edges to the nearest ties above and below, their contacts, li and metal1, to the via1 cuts
    # on the tie metal
    db, dbu = drawing.db, drawing.dbu
    (rx1, ry1, rx2, ry2), _ = row_of(drawing, gate_net)
    taps = boxes(drawing.net(tie_net, "tap").merged(), dbu)
    inside = [t for t in boxes(drawing.layers["tap"], dbu) if t[0] < rx2 and t[2] > rx1 and t[1] < ry2 and t[3] > ry1]
    if inside:
        raise DrawingError("a tie inside the row: the sheet model takes ties above and below it only")
    above = [t for t in taps if t[1] >= ry2 and t[0] < rx2 and t[2] > rx1]
    below = [t for t in taps if t[3] <= ry1 and t[0] < rx2 and t[2] > rx1]
    if not above or not below:
        raise DrawingError(f"no {tie_net} tie {'above' if not above else 'below'} the row")
    ties = {"top": min(above, key=lambda t: t[1]), "bottom": max(below, key=lambda t: t[3])}
    w = Network()
    n = max(1, int(math.ceil((rx2 - rx1) / slice_um)))
    edges = numpy.linspace(rx1, rx2, n + 1)
    height = ry2 - ry1
    tie_layers = {}
    for side, (tx1, ty1, tx2, ty2) in ties.items():
        window = db.Region(db.Box(round(tx1 / dbu), round(ty1 / dbu), round(tx2 / dbu), round(ty2 / dbu)))
        tie_layers[side] = {
            "licon": centres(drawing, drawing.net(tie_net, "licon") & window),
            "mcon": centres(drawing, drawing.net(tie_net, "mcon") & window),
            "li": Bar(boxes(drawing.net(tie_net, "li") & window, dbu), kit["li"]),
            "met1": Bar(boxes(opened(drawing.net(tie_net, "met1") & window, 2.0, dbu).merged(), dbu), kit["met1"]),
            "via1": centres(drawing, drawing.net(tie_net, "via1") & window)}

    xs = {(side, layer): set() for side in ties for layer in ("li", "met1")}
    for i, (a, b) in enumerate(zip(edges, edges[1:])):
        share = b - a
        w.load(f"edge_bottom_{i}", f"edge_top_{i}", kit["substrate"] * height / share, share / (rx2 - rx1))
        for side, (tx1, ty1, tx2, ty2) in ties.items():
            gap = ty1 - ry2 if side == "top" else ry1 - ty2
            covered = max(0.0, min(b, tx2) - max(a, tx1))
            if covered <= 0:
                continue
            w.resistor(f"edge_{side}_{i}", f"{side}_tap_{i}", kit["substrate"] * gap / covered)
            contacts = [c for c in tie_layers[side]["licon"] if a <= c[0] < b]
            if not contacts:
                raise DrawingError(f"the {side} tie has no contact between x {a:.2f} and {b:.2f}")
            x = round((a + b) / 2, 3)
            xs[(side, "li")].add(x)
            w.resistor(f"{side}_tap_{i}", f"{side}_li_{x:.3f}", kit["tapcon"] / len(contacts))
    for side in ties:
        layers = tie_layers[side]
        # li to metal1 lumped a slice at a time, the mcon cuts of each slice in parallel
        for a, b in zip(edges, edges[1:]):
            cuts = [c for c in layers["mcon"] if a <= c[0] < b]
            if cuts:
                x = round((a + b) / 2, 3)
                xs[(side, "met1")].add(x)
                w.resistor(f"{side}_li_{x:.3f}", f"{side}_met1_{x:.3f}", kit["mcon"] / len(cuts))
        if not layers["via1"]:
            raise DrawingError(f"the {side} tie's metal1 has no via1 to {tie_net}")
        for x, _ in layers["via1"]:
            xs[(side, "met1")].add(round(x, 3))
            w.resistor(f"{side}_met1_{round(x, 3):.3f}", "ground", kit["via1"])
    # metal1 joins of the two ties (the ring's sides)
    ring = drawing.net(tie_net, "met1") & db.Region(db.Box(round((rx1 - 5) / dbu), round(ties["bottom"][1] / dbu),
                                                          round((rx2 + 5) / dbu), round(ties["top"][3] / dbu)))
    for x1, y1, x2, y2 in boxes(opened(ring, ties["top"][1] - ties["bottom"][3], dbu, axis="y").merged(), dbu):
        x = round((x1 + x2) / 2, 3)
        if tie_layers["top"]["met1"].height(x) <= 0 or tie_layers["bottom"]["met1"].height(x) <= 0:
            continue
        xs[("top", "met1")].add(x)
        xs[("bottom", "met1")].add(x)
        span = (ties["top"][1] + ties["top"][3]) / 2 - (ties["bottom"][1] + ties["bottom"][3]) / 2
        w.resistor(f"top_met1_{x:.3f}", f"bottom_met1_{x:.3f}", kit["met1"] * span / (x2 - x1))
    _ladders(w, xs, lambda side, layer: tie_layers[side][layer])
    if detail is not None:
        detail.update(row=(rx1, ry1, rx2, ry2), ties=ties,
                      contacts={side: sum(1 for x, _ in tie_layers[side]["licon"] if rx1 <= x < rx2) for side in ties})
    return w.solve("ground")


def netlist_value(path, pattern):
    # the value of the one line of a netlist that matches pattern (a regular expression whose last
    # field is the value)
    import re
    hits = [line.split()[-1] for line in open(path) if re.match(pattern, line)]
    if len(hits) != 1:
        raise DrawingError(f"{path}: {len(hits)} lines match {pattern!r}")
    return float(hits[0])


def agrees(written, drawn, tolerance=0.05):
    return abs(written - drawn) <= tolerance * drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description="M1's gate resistance and body resistance from the drawn GDS.")
    parser.add_argument("gds")
    parser.add_argument("--tech", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech"))
    parser.add_argument("--net", default="g")
    parser.add_argument("--out", help="file for the figures, as name = value lines")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        kit = kit_values(args.tech)
        drawing = Drawing(args.gds)
        gate, body = {}, {}
        rg = gate_resistance(drawing, kit, args.net, detail=gate)
        rbody = body_resistance(drawing, kit, args.net, detail=body)
    except (OSError, RuntimeError, DrawingError) as exc:
        sys.exit(f"drawn_resistance: {args.gds}: {exc}")
    lines = [f"rg_ohm = {rg:.4f}", f"rbody_ohm = {rbody:.3f}"] + [f"{k} = {v}" for k, v in gate.items()]
    text = "\n".join(lines) + "\n"
    if args.out:
        with open(args.out, "w") as fh:
            fh.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
