"""Kit PCells, wires, vias and labels for the core layout (IHP SG13G2, klayout.db)."""
import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT, os.path.join(KLAYOUT, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
DBU = 0.001


def um(value):
    """Micrometres to database units."""
    return int(round(value / DBU))


def new_layout():
    layout = pya.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, datatype=None):
    number, default = LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


def pcell(layout, name, **params):
    """A kit PCell variant; sizes as strings with units, e.g. w="5u"."""
    cell = layout.create_cell(name, "SG13_dev", {key: value for key, value in params.items()})
    if cell is None:
        raise ValueError(f"no PCell {name} in SG13_dev")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    """Place child with its origin at (x, y) um; rotation in degrees, mirror about the x axis first."""
    transform = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return parent.insert(pya.DCellInstArray(child.cell_index(), transform))


def rect(cell, name, x1, y1, x2, y2):
    """A rectangle on a drawing layer, corners in um."""
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def wire(cell, name, points, width):
    """A Manhattan path of the given width in um through points [(x, y), ...]."""
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer(cell.layout(), name)).insert(path)


def via(cell, bottom, top, x, y, columns=2, rows=2):
    """A kit via stack from metal bottom to metal top, centred on (x, y) um.

    The kit's stack leaves single-cut pads under the area rules (M2.d and up), so every
    metal of the stack above Metal1 gets a landing of at least 0.4 um square."""
    stack = pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                  vn_columns=columns, vn_rows=rows, vt1_columns=1, vt1_rows=1,
                  vt2_columns=1, vt2_rows=1)
    instance = place(cell, stack, x, y)
    if bottom in METALS:
        for name in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            if name.startswith("TopMetal") or name == "Metal1":
                continue
            pads = boxes(stack, name)
            half_x = max(0.2, max(box.width() for box in pads) / 2)
            half_y = max(0.2, max(box.height() for box in pads) / 2)
            rect(cell, name, x - half_x, y - half_y, x + half_x, y + half_y)
    return instance


def label(cell, name, text, x, y):
    """A port label on a metal's text layer (datatype 25) in this cell."""
    number, _ = LAYERS[name]
    cell.shapes(cell.layout().layer(number, 25)).insert(pya.DText(text, x, y))


def bbox(cell):
    """Bounding box of a cell in um."""
    return cell.dbbox()


def shapes_on(cell, name):
    """All shapes of a layer in a cell and its children, as a merged region (dbu)."""
    return pya.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


def boxes(cell, name):
    """Merged shapes of a layer in a cell and its children, as boxes in um, left to right."""
    region = shapes_on(cell, name)
    found = [polygon.bbox().to_dtype(DBU) for polygon in region.each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def moved(box, x, y):
    return pya.DBox(box.left + x, box.bottom + y, box.right + x, box.top + y)


def transistor(parent, kind, w, l, fingers, x, y, gate="north", bus=0.5, gap=0.25, strap_gap=0.2):
    """One MOS PCell with its active's lower left at (x, y), sources joined on a Metal1 bus
    to the south, drains to the north and the gate fingers on a poly strap beyond one bus.

    Returns the Metal1 boxes of source, drain and gate, and the active box, in parent um."""
    layout = parent.layout()
    device = pcell(layout, kind, w=f"{w}u", l=f"{l}u", ng=fingers)
    place(parent, device, x, y)
    strips = [moved(box, x, y) for box in boxes(device, "Metal1")]
    fingers_poly = [moved(box, x, y) for box in boxes(device, "GatPoly")]
    active = moved(boxes(device, "Activ")[0], x, y)
    left, right = strips[0].left, strips[-1].right

    # source and drain buses
    south = rect(parent, "Metal1", left, active.bottom - gap - bus, right, active.bottom - gap)
    north = rect(parent, "Metal1", left, active.top + gap, right, active.top + gap + bus)
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            rect(parent, "Metal1", strip.left, south.top, strip.right, strip.bottom)
        else:
            rect(parent, "Metal1", strip.left, strip.top, strip.right, north.bottom)

    # poly strap with a contact on every finger
    if gate == "north":
        low = north.top + strap_gap
        high = low + 0.36
        for poly in fingers_poly:
            rect(parent, "GatPoly", poly.left, poly.top, poly.right, low)
    else:
        high = south.bottom - strap_gap
        low = high - 0.36
        for poly in fingers_poly:
            rect(parent, "GatPoly", poly.left, high, poly.right, poly.bottom)
    rect(parent, "GatPoly", fingers_poly[0].left - 0.12, low, fingers_poly[-1].right + 0.12, high)
    for poly in fingers_poly:
        middle = poly.center().x
        rect(parent, "Cont", middle - 0.08, low + 0.1, middle + 0.08, low + 0.26)
    strap = rect(parent, "Metal1", min(left, fingers_poly[0].left - 0.12), low + 0.05,
                 max(right, fingers_poly[-1].right + 0.12), low + 0.31)
    return {"source": south, "drain": north, "gate": strap, "active": active}


def tap(parent, kind, x, y, w, l):
    """A substrate (ptap1) or well (ntap1) tie with its active's lower left at (x, y); its Metal1 box."""
    tie = pcell(parent.layout(), kind, w=f"{w}u", l=f"{l}u")
    place(parent, tie, x, y)
    return moved(boxes(tie, "Metal1")[0], x, y)


def resistor(parent, kind, w, l, x, y, rotation=0):
    """A rppd or rhigh body from (x, y), running north, or west when turned by 90 degrees.

    Returns the Metal1 boxes of its two ends, the south or east one first."""
    body = pcell(parent.layout(), kind, w=f"{w}u", l=f"{l}u")
    place(parent, body, x, y, rotation)
    turn = pya.DCplxTrans(1.0, rotation, False, x, y)
    ends = [turn * box for box in boxes(body, "Metal1")]
    return sorted(ends, key=lambda box: (box.bottom, -box.left))


def capacitor(parent, side, x, y):
    """A square cmim with its lower left at (x, y); the top plate (TopMetal1) and bottom plate (Metal5) boxes."""
    cap = pcell(parent.layout(), "cmim", w=f"{side}u", l=f"{side}u")
    place(parent, cap, x, y)
    return moved(boxes(cap, "TopMetal1")[0], x, y), moved(boxes(cap, "Metal5")[0], x, y)


def label_pins(cell, pins):
    """A label at the middle of every pin box, on its metal's text layer."""
    for net, boxes in pins.items():
        for name, box in boxes:
            label(cell, name, net, box.center().x, box.center().y)


def edge_pin(name, x1, y1, x2, y2):
    """A (metal, DBox) pin entry, corners in um."""
    return name, pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def write_block(draw, path):
    """One block alone in a GDS, each pin labelled, for checking the block by itself."""
    layout = new_layout()
    cell, pins = draw(layout)
    for net, shapes in pins.items():
        metal, box = shapes[0]
        label(cell, metal, net, box.center().x, box.center().y)
    layout.write(path)
