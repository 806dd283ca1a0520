#!/usr/bin/env python3
import os
import sys
from collections import Counter

import klayout.db as db

# LAYER TABLE
# GDS (layer, datatype) per kit. The via layers in mim_vias join the MIM top
# plate to top_metal where they lie on mim, and the bottom plate to top_metal
# where they lie off it. Each wiring entry is (lower metal, via, upper metal).
# SG13G2 numbers are those of libs.tech/klayout/tech/sg13g2.lyp in the kit.
# There Vmim (129/0) as well as TopVia1 on MIM joins the top plate, as in the
# kit's LVS deck (mim_via in cap_derivations.lvs).
KITS = {
    "sky130": {
        "mim": (89, 44),
        "bottom_plate": (70, 20),
        "mim_vias": [(70, 44)],
        "top_metal": (71, 20),
        "wiring": [
            ((69, 20), (69, 44), (70, 20)),
            ((71, 20), (71, 44), (72, 20)),
        ],
        "poly": (66, 20),
        "active": (65, 20),
        "tap": (65, 44),
    },
    "sg13g2": {
        "mim": (36, 0),
        "bottom_plate": (67, 0),
        "mim_vias": [(125, 0), (129, 0)],
        "top_metal": (126, 0),
        "wiring": [
            ((50, 0), (66, 0), (67, 0)),
            ((126, 0), (133, 0), (134, 0)),
        ],
        "poly": (5, 0),
        "active": (1, 0),
        "psd": (14, 0),
        "nwell": (31, 0),
    },
}

CHECKS = ("guard", "dummy")
SHOWN = 5
SIDES = ("left", "right", "bottom", "top")


class CheckError(Exception):
    pass


# READING
def load_cell(layout_dir, name, cache):
    if name in cache:
        return cache[name]
    path = os.path.join(layout_dir, name + ".gds")
    if not os.path.isfile(path):
        raise CheckError("no GDS file %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("cannot read %s: %s" % (path, error))
    cell = layout.cell(name)
    if cell is None:
        raise CheckError("%s holds no cell %s" % (path, name))
    cell.flatten(True)
    cache[name] = (layout, cell)
    return layout, cell


def layer_index(layout, pair):
    return layout.layer(pair[0], pair[1])


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layer_index(layout, pair)))


# PLACES
# Centres are kept doubled, in database units, so that they stay integers
# and sort and compare exactly.
def doubled_centre(box):
    return (box.left + box.right, box.bottom + box.top)


def by_place(centre):
    return (centre[1], centre[0])


def place_text(centre, dbu):
    return "(%.3f, %.3f) um" % (centre[0] * dbu / 2, centre[1] * dbu / 2)


def sides_text(sides):
    if len(sides) == len(SIDES):
        return "all four sides"
    if len(sides) == 1:
        return sides[0] + " side"
    return ", ".join(sides[:-1]) + " and " + sides[-1] + " sides"


# GUARD RING
def tap_region(layout, cell, layers):
    if "tap" in layers:
        return region(layout, cell, layers["tap"])

    # SG13G2 has no tap layer. A tap is Activ with no GatPoly over it: a p
    # tap carries pSD outside NWell, an n tap lies in NWell without pSD.
    # pSD inside NWell is a PMOS source or drain, not a tap, as in the kit's
    # LVS deck (ptap, ntap in general_derivations.lvs).
    active = region(layout, cell, layers["active"]) - region(layout, cell, layers["poly"])
    psd = region(layout, cell, layers["psd"])
    nwell = region(layout, cell, layers["nwell"])
    p_tap = (active & psd) - nwell
    n_tap = (active & nwell) - psd
    return p_tap + n_tap


def check_guard(name, layout, cell, layers):
    gates = (region(layout, cell, layers["poly"]) & region(layout, cell, layers["active"])).merged()
    if gates.is_empty():
        raise CheckError("no MOS devices found")

    holes = db.Region()
    for polygon in tap_region(layout, cell, layers).merged().each():
        for i in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(i))))

    outside = gates.not_inside(holes)
    if outside.is_empty():
        return True, ["rings: %s: all %d devices lie inside closed tap rings" % (name, gates.count())]

    places = sorted((doubled_centre(gate.bbox()) for gate in outside.each()), key=by_place)
    lines = [
        "rings: %s: guard ring: %d of %d devices outside a closed tap ring; first at %s"
        % (name, len(places), gates.count(), place_text(places[0], layout.dbu))
    ]
    for centre in places[1:SHOWN]:
        lines.append("  device at %s" % place_text(centre, layout.dbu))
    return False, lines


# DUMMY RING
def mim_nets(layout, cell, layers):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    mim = extractor.make_layer(layer_index(layout, layers["mim"]), "mim")
    bottom_plate = extractor.make_layer(layer_index(layout, layers["bottom_plate"]), "bottom_plate")
    top_metal = extractor.make_layer(layer_index(layout, layers["top_metal"]), "top_metal")
    mim_via = extractor.make_layer("mim_via")
    for pair in layers["mim_vias"]:
        mim_via += extractor.make_layer(layer_index(layout, pair))
    via_on_mim = mim_via & mim
    via_off_mim = mim_via - mim
    extractor.register(via_on_mim, "via_on_mim")
    extractor.register(via_off_mim, "via_off_mim")

    conductors = {layers["bottom_plate"]: bottom_plate, layers["top_metal"]: top_metal}
    for lower, via, upper in layers["wiring"]:
        for pair in (lower, upper):
            if pair not in conductors:
                conductors[pair] = extractor.make_layer(layer_index(layout, pair), "%d/%d" % pair)
        via_region = extractor.make_layer(layer_index(layout, via), "%d/%d" % via)
        extractor.connect(via_region)
        extractor.connect(conductors[lower], via_region)
        extractor.connect(via_region, conductors[upper])

    extractor.connect(mim)
    for conductor in conductors.values():
        extractor.connect(conductor)
    for via in (via_on_mim, via_off_mim):
        extractor.connect(via)
        extractor.connect(via, top_metal)
    extractor.connect(mim, via_on_mim)
    extractor.connect(bottom_plate, via_off_mim)
    extractor.extract_netlist()
    return extractor, mim, bottom_plate


def net_id(extractor, layer, point):
    net = extractor.probe_net(layer, point)
    return None if net is None else net.cluster_id


def grid_pitch(values):
    steps = Counter(b - a for a, b in zip(values, values[1:]))
    if not steps:
        return None
    return min(steps, key=lambda step: (-steps[step], step))


def check_dummy(name, layout, cell, layers):
    units = region(layout, cell, layers["mim"]).merged()
    if units.is_empty():
        raise CheckError("no MIM units found")

    # Dummy or active
    extractor, mim, bottom_plate = mim_nets(layout, cell, layers)
    actives = []
    centres = set()
    for unit in units.each():
        centre = doubled_centre(unit.bbox())
        centres.add(centre)
        point = unit.bbox().center()
        top_net = net_id(extractor, mim, point)
        bottom_net = net_id(extractor, bottom_plate, point)
        if bottom_net is None or top_net != bottom_net:
            actives.append(centre)
    if not actives:
        raise CheckError("no active MIM units found among %d units" % len(centres))

    # Neighbours one pitch away
    pitch_x = grid_pitch(sorted({x for x, _ in centres}))
    pitch_y = grid_pitch(sorted({y for _, y in centres}))
    lacking = []
    for x, y in sorted(actives, key=by_place):
        neighbours = {
            "left": pitch_x is not None and (x - pitch_x, y) in centres,
            "right": pitch_x is not None and (x + pitch_x, y) in centres,
            "bottom": pitch_y is not None and (x, y - pitch_y) in centres,
            "top": pitch_y is not None and (x, y + pitch_y) in centres,
        }
        missing = [side for side in SIDES if not neighbours[side]]
        if missing:
            lacking.append(((x, y), missing))

    dummies = len(centres) - len(actives)
    if not lacking:
        pitch_text = "%.3f x %.3f um" % (pitch_x * layout.dbu / 2, pitch_y * layout.dbu / 2)
        return True, [
            "rings: %s: all %d active units have a neighbour on every side (%d dummies, pitch %s)"
            % (name, len(actives), dummies, pitch_text)
        ]

    first, first_sides = lacking[0]
    lines = [
        "rings: %s: dummy ring: %d active units lack a neighbour; first at %s, %s"
        % (name, len(lacking), place_text(first, layout.dbu), sides_text(first_sides))
    ]
    for centre, missing in lacking[1:SHOWN]:
        lines.append("  unit at %s, %s" % (place_text(centre, layout.dbu), sides_text(missing)))
    return False, lines


# COMMAND LINE
def parse_requests(arguments):
    requests = []
    for argument in arguments:
        cell_name, colon, check = argument.rpartition(":")
        if not colon or not cell_name or not check:
            raise CheckError("argument '%s' is not CELL:CHECK" % argument)
        if check not in CHECKS:
            raise CheckError("unknown check '%s' in '%s', known: %s" % (check, argument, ", ".join(CHECKS)))
        requests.append((cell_name, check))
    return requests


def main(argv):
    if len(argv) < 3:
        print("usage: rings.py KIT LAYOUT_DIR CELL:CHECK [CELL:CHECK ...]", file=sys.stderr)
        return 2
    kit, layout_dir = argv[0], argv[1]
    if kit not in KITS:
        print("rings: unknown kit '%s', known: %s" % (kit, ", ".join(sorted(KITS))), file=sys.stderr)
        return 2
    try:
        requests = parse_requests(argv[2:])
    except CheckError as error:
        print("rings: %s" % error, file=sys.stderr)
        return 2

    # RUN EVERY CHECK
    layers = KITS[kit]
    cache = {}
    failed = False
    broken = False
    for cell_name, check in requests:
        try:
            layout, cell = load_cell(layout_dir, cell_name, cache)
            if check == "guard":
                passed, lines = check_guard(cell_name, layout, cell, layers)
            else:
                passed, lines = check_dummy(cell_name, layout, cell, layers)
        except CheckError as error:
            print("rings: %s:%s cannot run: %s" % (cell_name, check, error), file=sys.stderr)
            broken = True
            continue
        for line in lines:
            print(line)
        failed = failed or not passed

    if broken:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
