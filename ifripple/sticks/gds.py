"""Layout to GDS: the template's layers around the compiled shapes."""

import os

import gdstk

from ifripple import template
from ifripple.tech import LAYERS, rule

SHAPE_LAYERS = {
    "diff": "diff",
    "tap": "tap",
    "poly": "poly",
    "licon": "licon",
    "pcon": "licon",
    "li": "li1",
    "npc": "npc",
    "hvtp": "hvtp",
    "met1": "met1",
    "mcon": "mcon",
}


def _rect(x0, y0, x1, y1, layer):
    number, datatype = LAYERS[layer]
    return gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                           layer=number, datatype=datatype)


def _merge(polygons, layer):
    number, datatype = LAYERS[layer]
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=1e-4, layer=number, datatype=datatype)


def build_cell(layout):
    width = layout.width
    height = template.HEIGHT
    cell = gdstk.Cell(layout.name)
    by_layer = {}

    def put(layer, x0, y0, x1, y1):
        by_layer.setdefault(layer, []).append(_rect(x0, y0, x1, y1, layer))

    # compiled shapes
    islands = {"ptap": [], "ntap": []}
    for shape in layout.shapes:
        if shape.layer == "gate":
            continue
        if shape.layer == "island":
            islands[shape.kind].append(_rect(shape.x0, shape.y0, shape.x1, shape.y1, "nsdm"))
            continue
        put(SHAPE_LAYERS[shape.layer], shape.x0, shape.y0, shape.x1, shape.y1)

    # boundary and standard-cell area
    put("prBoundary", 0, 0, width, height)
    put("areaid.standardc", 0, 0, width, height)

    # rails, straps and their contacts
    half_rail = template.RAIL_WIDTH / 2
    half_strap = template.STRAP_WIDTH / 2
    half_mcon = rule("ct.1") / 2
    for y in (0.0, height):
        put("met1", 0, y - half_rail, width, y + half_rail)
        put("li1", 0, y - half_strap, width, y + half_strap)
        sites = round(width / template.SITE_WIDTH)
        for j in range(sites):
            x = template.MET2_OFFSET + j * template.SITE_WIDTH
            put("mcon", x - half_mcon, y - half_mcon, x + half_mcon, y + half_mcon)

    # well and implants, with tap islands cut out
    overhang = template.OVERHANG
    put("nwell", -overhang, template.NWELL_BOTTOM, width + overhang, height + overhang)
    nsdm_band = [_rect(0, -overhang, width, template.NWELL_BOTTOM, "nsdm")]
    psdm_band = [_rect(0, template.NWELL_BOTTOM, width, height + overhang, "psdm")]
    by_layer["nsdm"] = gdstk.boolean(nsdm_band, islands["ptap"], "not", precision=1e-4,
                                     layer=LAYERS["nsdm"][0], datatype=LAYERS["nsdm"][1])
    by_layer["nsdm"] += [_rect(*_box(p), "nsdm") for p in islands["ntap"]]
    by_layer["psdm"] = gdstk.boolean(psdm_band, islands["ntap"], "not", precision=1e-4,
                                     layer=LAYERS["psdm"][0], datatype=LAYERS["psdm"][1])
    by_layer["psdm"] += [_rect(*_box(p), "psdm") for p in islands["ptap"]]

    for layer, polygons in sorted(by_layer.items()):
        if layer in ("nsdm", "psdm", "prBoundary", "areaid.standardc", "mcon"):
            cell.add(*polygons)
        else:
            cell.add(*_merge(polygons, layer))

    # labels and pin shapes
    number, datatype = LAYERS["met1.label"]
    for net, y in (("VGND", 0.0), ("VPWR", height)):
        cell.add(gdstk.Label(net, (round(width / 2, 3), y), layer=number, texttype=datatype))
        cell.add(_rect(0, y - half_rail, width, y + half_rail, "met1.pin"))
    # the tap cell ties its wells to the rails; a cell of devices names its wells, taps or not
    if layout.transistors or not any(shape.layer == "tap" for shape in layout.shapes):
        mark = rule("li.1") / 2
        middle = round(width / 2, 3)
        number, datatype = LAYERS["nwell.label"]
        cell.add(gdstk.Label("VPB", (middle, height), layer=number, texttype=datatype))
        cell.add(_rect(middle - mark, height - mark, middle + mark, height + mark, "nwell.pin"))
        number, datatype = LAYERS["pwell.label"]
        cell.add(gdstk.Label("VNB", (middle, 0.0), layer=number, texttype=datatype))
        cell.add(_rect(middle - mark, -mark, middle + mark, mark, "pwell.pin"))
    for label in layout.labels:
        number, datatype = LAYERS[label.layer]
        cell.add(gdstk.Label(label.text, (label.x, label.y), layer=number, texttype=datatype))
    for net, layer, (x0, y0, x1, y1) in layout.pins:
        cell.add(_rect(x0, y0, x1, y1, layer + ".pin"))
    return cell


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def write(layout, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build_cell(layout))

    # a failed write leaves no partial file: write beside the target, then rename
    partial = f"{path}.{os.getpid()}.partial"
    try:
        library.write_gds(partial)
        os.replace(partial, path)
    finally:
        if os.path.exists(partial):
            os.remove(partial)
