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
    """A kit via stack from metal bottom to metal top, centred on (x, y) um."""
    stack = pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                  vn_columns=columns, vn_rows=rows, vt1_columns=1, vt1_rows=1,
                  vt2_columns=1, vt2_rows=1)
    return place(cell, stack, x, y)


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


def label_pins(cell, pins):
    """A label at the middle of every pin box, on its metal's text layer."""
    for net, boxes in pins.items():
        for name, box in boxes:
            label(cell, name, net, box.center().x, box.center().y)


def edge_pin(name, x1, y1, x2, y2):
    """A (metal, DBox) pin entry, corners in um."""
    return name, pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
