#!/usr/bin/env python3
"""Guard ring check of madpas_dac2c on SKY130: python3 layout/sky130/guard_ring.py GDS [CELL]"""

import sys

import klayout.db as db

# drawing layers of the kit's GDS map
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
CAPM2 = (97, 44)

# label, pin and drawing purposes of each routing layer carry net names
LABELLED = {67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
LABEL_PURPOSES = (5, 16, 20)

PLATES = ("top_a", "out")
GROUND = "vss"

# how far out from a guarded region we look for pieces of an open ring
SEARCH_UM = 20.0


class GdsError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise GdsError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise GdsError(f"{path} has no cell {cell_name}")
        cell = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise GdsError(f"{path} has {len(tops)} top cells, name one")
        cell = tops[0]

    # flat copy, so that every net is probed in one circuit
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        top.shapes(flat.layer(info.layer, info.datatype)).insert(cell.begin_shapes_rec(index))
    return flat, top


class Nets:
    """Connectivity of the cell from tap and diffusion up to met5."""

    def __init__(self, layout, top):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n

        def drawn(pair, name):
            return l2n.make_polygon_layer(layout.layer(*pair), name)

        nwell = drawn(NWELL, "nwell")
        diff = drawn(DIFF, "diff")
        tap = drawn(TAP, "tap")
        psdm = drawn(PSDM, "psdm")
        poly = drawn(POLY, "poly")
        capm = drawn(CAPM, "capm")
        capm2 = drawn(CAPM2, "capm2")
        via3 = drawn(VIA3, "via3")
        via4 = drawn(VIA4, "via4")
        self.conductors = {name: drawn(pair, name) for name, pair in (
            ("licon", LICON), ("li", LI), ("mcon", MCON), ("met1", MET1), ("via", VIA),
            ("met2", MET2), ("via2", VIA2), ("met3", MET3), ("met4", MET4), ("met5", MET5))}
        c = self.conductors

        # derived layers
        self.ptap = (tap & psdm) - nwell
        other_tap = tap - self.ptap
        self.sd = diff - poly
        self.poly_wire = poly - diff
        via3_m3 = via3 - capm
        via3_cap = via3 & capm
        via4_m4 = via4 - capm2
        via4_cap = via4 & capm2
        self.capm = capm
        for region, name in ((self.ptap, "ptap"), (other_tap, "other_tap"), (self.sd, "sd"),
                             (self.poly_wire, "poly_wire"), (via3_m3, "via3_m3"), (via3_cap, "via3_cap"),
                             (via4_m4, "via4_m4"), (via4_cap, "via4_cap")):
            l2n.register(region, name)

        # A via3 on capm lands on the top plate, not on met3, so the MIM
        # plates are kept apart here as the kit's own LVS does.
        for region in (self.ptap, other_tap, self.sd, self.poly_wire, capm, capm2,
                       via3_m3, via3_cap, via4_m4, via4_cap, *c.values()):
            l2n.connect(region)
        for lower in (self.ptap, other_tap, self.sd, self.poly_wire):
            l2n.connect(lower, c["licon"])
        for lower, upper in (("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"),
                             ("via", "met2"), ("met2", "via2"), ("via2", "met3")):
            l2n.connect(c[lower], c[upper])
        l2n.connect(c["met3"], via3_m3)
        l2n.connect(via3_m3, c["met4"])
        l2n.connect(capm, via3_cap)
        l2n.connect(via3_cap, c["met4"])
        l2n.connect(c["met4"], via4_m4)
        l2n.connect(via4_m4, c["met5"])
        l2n.connect(capm2, via4_cap)
        l2n.connect(via4_cap, c["met5"])
        l2n.extract_netlist()

        # net names from the labels that sit on metal
        self.names = {}
        self.nets = {}
        for layer, conductor in LABELLED.items():
            for purpose in LABEL_PURPOSES:
                index = layout.find_layer(layer, purpose)
                if index is None:
                    continue
                for shape in top.shapes(index).each(db.Shapes.STexts):
                    name = shape.text_string.strip().lower()
                    net = l2n.probe_net(c[conductor], shape.text_pos)
                    if net is None:
                        continue
                    self.names.setdefault(net.cluster_id, set()).add(name)
                    self.nets.setdefault(name, {})[net.cluster_id] = net

    def named(self, name):
        return list(self.nets.get(name, {}).values())

    def shapes(self, name, region):
        found = db.Region()
        for net in self.named(name):
            found += self.l2n.shapes_of_net(net, region, True)
        return found

    def names_at(self, region, point):
        net = self.l2n.probe_net(region, point)
        return None if net is None else self.names.get(net.cluster_id, set())


def flat(top, pair):
    index = top.layout().find_layer(*pair)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def inner_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def enclosing_rings(loops, region):
    """(area, polygon, holes, opening) of every polygon of loops whose holes hold all of region, innermost first."""
    found = []
    # corners that only touch do not close a ring
    for polygon in loops.merged(True, 0).each():
        opening = db.Region()
        holes = set()
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if not (region & hole).is_empty():
                opening += hole
                holes.add(index)
        # A ring drawn inside another one and touching it merges with it and
        # splits its opening in two, so the region may spread over several holes.
        if holes and (region - opening).is_empty():
            found.append((opening.area(), polygon, frozenset(holes), opening))
    return sorted(found, key=lambda item: item[0])


def shared(first, second):
    return first[0] == second[0] and bool(first[1] & second[1])


def um(box, dbu):
    return f"({box.left * dbu:g},{box.bottom * dbu:g};{box.right * dbu:g},{box.top * dbu:g})"


def why_no_ring(top, region, ptap):
    overlap = region & ptap
    if not overlap.is_empty():
        return f"it overlaps the p-tap at {um(overlap.bbox(), top.layout().dbu)}"
    dbu = top.layout().dbu
    best = (0, None, None)
    for polygon in ptap.merged(True, 0).each():
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            inside = region.inside(hole).count()
            if inside > best[0]:
                best = (inside, polygon, region.not_inside(hole))
    count, polygon, outside = best
    if count:
        return f"{outside.count()} of its shapes at {um(outside.bbox(), dbu)} lie outside the closed ring {um(polygon.bbox(), dbu)}"
    tap = flat(top, TAP)
    diff = flat(top, DIFF)
    if enclosing_rings(tap, region):
        return "the closed tap loop around it is not p+ tap (tap 65/44 with psdm 94/20, outside nwell)"
    if enclosing_rings(diff, region) or enclosing_rings(diff + tap, region):
        return "the closed loop around it is on diff 65/20, not on tap 65/44"
    box = region.bbox()
    search = int(round(SEARCH_UM / top.layout().dbu))
    frame = db.Region(box.enlarged(search, search)) - db.Region(box)
    near = ptap.merged().interacting(frame)
    if not near.is_empty() and near.bbox().contains(box.p1) and near.bbox().contains(box.p2):
        return "the p-tap around it is open (a gap)"
    return "no p-tap ring around it"


def check(layout, top):
    """(name, passed, reason) for the array ring and the switch ring."""
    dbu = layout.dbu
    nets = Nets(layout, top)
    ptap = (flat(top, TAP) & flat(top, PSDM)) - flat(top, NWELL)

    # guarded regions
    regions = {}
    held = db.Region()
    if not any(nets.named(plate) for plate in PLATES):
        regions["array"] = (None, "no top_a or out label on metal, so the array cannot be found")
        regions["switch"] = (None, "no top_a or out label on metal, so the plate switches cannot be found")
    else:
        units = db.Region()
        for name in (*PLATES, GROUND):
            units += nets.shapes(name, nets.capm)
        units.merge()

        touching = nets.shapes("top_a", nets.sd) + nets.shapes("out", nets.sd) + \
            nets.shapes("top_a", nets.poly_wire) + nets.shapes("out", nets.poly_wire)
        gates = (flat(top, DIFF) & flat(top, POLY)).merged().interacting(touching)

        # The load dummy on top_a sits beside the plate switches, so plate
        # MIMs inside the switch ring count with the switch block. A ring of
        # their own that touches the switch ring merges with it, so the whole
        # extent of the switch ring's opening is searched.
        plate_mims = db.Region()
        switch_rings = enclosing_rings(ptap, gates) if not gates.is_empty() else []
        if switch_rings:
            plates = db.Region()
            for name in PLATES:
                plates += nets.shapes(name, nets.capm)
            plate_mims = plates.merged().inside(db.Region(switch_rings[0][3].bbox()))

        # They count as load dummies when the rest of the array has a closed
        # ring that shares no opening with the switches, and they stay with
        # the array when the whole array has such a ring inside the switch ring.
        # Otherwise we go by area, because a load dummy is far smaller than the
        # array. Plate MIMs that cover at least as much as the rest of the array
        # are the array, so the switch ring holds both even if some units lie
        # outside every ring.
        if not plate_mims.is_empty():
            switch_ring = (switch_rings[0][1], switch_rings[0][2])

            def own_ring(region):
                found = enclosing_rings(ptap, region) if not region.is_empty() else []
                return bool(found) and not shared((found[0][1], found[0][2]), switch_ring)

            rest = units - plate_mims
            if own_ring(rest):
                units = rest
            elif own_ring(units):
                plate_mims = db.Region()
            elif plate_mims.area() >= rest.area():
                held = plate_mims
                plate_mims = db.Region()
            else:
                units = rest
        regions["array"] = (units, f"{units.count()} MIM units") if not units.is_empty() else \
            (None, "no MIM shape (capm 89/44) on top_a, out or vss")

        # The shifter capacitors are MIMs on other nets, and the switch ring
        # must hold them as well, so that no MIM of the cell is left unguarded.
        others = flat(top, CAPM).merged() - units - plate_mims
        if gates.is_empty():
            regions["switch"] = (None, "no transistor with a terminal on top_a or out")
        else:
            parts = [f"{gates.count()} plate switch gates"]
            if not plate_mims.is_empty():
                parts.append(f"{plate_mims.count()} plate MIMs")
            if not others.is_empty():
                parts.append(f"{others.count()} other MIMs")
            what = ", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else parts[0]
            regions["switch"] = (gates + others + plate_mims, what)

    # innermost closed p-tap ring of each region
    rings = {}
    results = []
    for name, (region, what) in regions.items():
        if region is None:
            results.append([name, False, what])
            continue
        found = enclosing_rings(ptap, region)
        if not found:
            results.append([name, False, f"{what} at {um(region.bbox(), dbu)}: {why_no_ring(top, region, ptap)}"])
            continue
        _, polygon, holes, _ = found[0]
        rings[name] = (polygon, holes)
        where = f"ring {um(polygon.bbox(), dbu)} around {what}"
        carried = nets.names_at(nets.ptap, inner_point(polygon))
        if carried is None:
            results.append([name, False, f"{where} is on no net"])
        elif GROUND not in carried:
            label = ", ".join(sorted(carried)) if carried else "no label"
            results.append([name, False, f"{where} is not tied to {GROUND} (its net carries {label})"])
        elif len(carried) > 1:
            results.append([name, False, f"{where} shorts {GROUND} to {', '.join(sorted(carried - {GROUND}))}"])
        else:
            results.append([name, True, f"closed p-tap {where}, tied to {GROUND}"])

    if len(rings) == 2 and shared(rings["array"], rings["switch"]):
        for result in results:
            if result[1]:
                result[1] = False
                result[2] += ", but one ring holds both the array and the switches"
    elif not held.is_empty():
        for result in results:
            if result[0] == "switch" and result[1]:
                result[1] = False
                result[2] += f", but it also holds {held.count()} plate MIMs and the rest of the array has no closed ring of its own"
    return [tuple(result) for result in results]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        print("usage: guard_ring.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, top = load(*argv)
    except GdsError as error:
        print(f"guard ring ERROR {error}")
        return 2
    try:
        results = check(layout, top)
    except Exception as error:
        print(f"guard ring ERROR cannot check {argv[0]}: {error}")
        return 2
    for name, passed, reason in results:
        print(f"{name} ring {'PASS' if passed else 'FAIL'} {reason}")
    return 0 if all(passed for _, passed, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
