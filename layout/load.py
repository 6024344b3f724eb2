"""lna_load: active inductors, load resistors, degenerated CMFB trims and the cross-coupled pair."""
import sys

import pya
from devices import boxes, capacitor, edge_pin, pcell, place, rect, tap, transistor, via, write_block

# sizes, as in the schematic
CROSS = (4, 0.13, 1)
INDUCTOR = (20, 0.13, 4)
TRIM = (12, 0.5, 2)
TRIM_SOURCE = (2, 5.6)
LOAD = (4, 11)
INDUCTOR_GATE = (0.5, 39)
INDUCTOR_CAP = 5

# active edges from the axis, sources on y = 0
CROSS_AT = 1.0
INDUCTOR_AT = 3.0
TIE_AT = 6.1
TRIM_AT = 8.1
TRIM_SOURCE_AT = 11.6
LOAD_AT = 19.7

# gate-resistor riser, and the load-node landing in line with the input's exit and the bank's bus
RISER_AT = 2.4
LANDING_AT = 9.2

# rows below the gate straps
GATE_ROW = -3.0
NODE_ROW = -4.4
GA_VIA = -2.3
CAP_AT = (3.0, -8.8)
CMC_ROW = -1.38


def horizontal(cell, kind, w, l, west, y):
    """A resistor running east from its west head at x = west, body from y to y + w; its two heads, west first."""
    body = pcell(cell.layout(), kind, w=f"{w}u", l=f"{l}u")
    low, high = boxes(body, "Metal1")
    x = west + high.top
    place(cell, body, x, y, rotation=90)
    turn = pya.DCplxTrans(1.0, 90, False, x, y)
    return sorted((turn * low, turn * high), key=lambda box: box.left)


def side(layout):
    """One side on the positive x side of the axis."""
    cell = layout.create_cell("lna_load_side")

    # devices with their sources on one row, drains up to the load-node bus
    cross = transistor(cell, "pmos", *CROSS, CROSS_AT, 0, gate="south")
    inductor = transistor(cell, "pmos", *INDUCTOR, INDUCTOR_AT, 0, gate="south")
    trim = transistor(cell, "pmos", *TRIM, TRIM_AT, 0, gate="south")
    bus = trim["drain"]
    for device in (cross, inductor):
        drain = device["drain"]
        rect(cell, "Metal1", drain.left, drain.bottom, drain.right, bus.top)

    # load resistor outboard, inner head on the bus
    inner, outer = horizontal(cell, "rppd", *LOAD, LOAD_AT, bus.top - LOAD[0])
    rect(cell, "Metal1", cross["drain"].left, bus.bottom, inner.right, bus.top)

    # well and its tie, the vdd row under the cross pair and the inductor
    source = cross["source"]
    tie = tap(cell, "ntap1", TIE_AT, source.bottom, 1, 2.5)
    rect(cell, "Metal1", source.left, source.bottom, tie.right, source.top)
    rect(cell, "NWell", 0, trim["gate"].bottom - 0.65, trim["active"].right + 0.6, trim["active"].top + 0.6)

    # trim degeneration between the trim's sources and the outer vdd row
    west, east = horizontal(cell, "rppd", *TRIM_SOURCE, TRIM_SOURCE_AT, 0.5)
    trim_source = trim["source"]
    rect(cell, "Metal1", trim_source.left, source.bottom, west.right, source.top)
    rect(cell, "Metal1", west.left, source.bottom, west.right, west.top)
    rect(cell, "Metal1", east.left, source.bottom, outer.right, source.top)
    rect(cell, "Metal1", east.left, source.bottom, east.right, east.top)
    rect(cell, "Metal1", outer.left, source.bottom, outer.right, outer.top)

    # gate resistor in two runs, node end at the riser and gate end under the inductor's strap
    half = INDUCTOR_GATE[1] / 2
    node_west, node_east = horizontal(cell, "rppd", INDUCTOR_GATE[0], half, RISER_AT - 0.15, NODE_ROW)
    gate_west, gate_east = horizontal(cell, "rppd", INDUCTOR_GATE[0], half, INDUCTOR_AT + 1.0, GATE_ROW)
    rect(cell, "Metal1", node_east.left, node_east.bottom, gate_east.right, node_east.top)
    rect(cell, "Metal1", gate_east.left, node_east.bottom, gate_east.right, gate_east.top)
    rect(cell, "Metal1", gate_west.left, gate_west.bottom, gate_west.right, inductor["gate"].top)

    # riser from the node end to the bus
    for y in (node_west.center().y, bus.center().y):
        via(cell, "Metal1", "Metal2", RISER_AT, y, 1, 1)
    rect(cell, "Metal2", RISER_AT - 0.15, node_west.center().y, RISER_AT + 0.15, bus.center().y)

    # cap: gate on the top plate, vdd from the source row on its bottom plate
    plate, bottom = capacitor(cell, INDUCTOR_CAP, *CAP_AT)
    ga_x = gate_west.center().x
    via(cell, "Metal1", "TopMetal1", ga_x, GA_VIA, 1, 1)
    rect(cell, "TopMetal1", ga_x - 0.82, plate.top - 0.5, ga_x + 0.82, GA_VIA + 0.82)
    vdd_x = (inductor["active"].right + tie.left) / 2
    via(cell, "Metal1", "Metal5", vdd_x, source.center().y, 1, 1)
    rect(cell, "Metal5", vdd_x - 0.3, bottom.top - 0.5, vdd_x + 0.3, source.center().y)

    # vdd over the trim's sources on Metal2, out to the outer row
    via(cell, "Metal1", "Metal2", east.center().x, source.center().y, 1, 1)
    rect(cell, "Metal2", vdd_x, source.center().y - 0.15, east.center().x, source.center().y + 0.15)

    # landing on TopMetal2 over the bus
    via(cell, "Metal1", "TopMetal2", LANDING_AT, bus.center().y, 1, 1)
    landing = rect(cell, "TopMetal2", LANDING_AT - 1.0, bus.center().y - 1.0, LANDING_AT + 1.0, bus.center().y + 1.0)

    # supply tap-off at the outer end
    supply = (outer.left - 1.0, source.center().y)
    via(cell, "Metal1", "Metal4", *supply, 1, 1)
    points = {"cross": cross["gate"], "trim": trim["gate"], "source": source, "landing": landing, "supply": supply}
    return cell, points


def draw(layout):
    """Both sides about the axis, drains and the load-node landings to the north."""
    cell = layout.create_cell("lna_load")
    half, points = side(layout)
    place(cell, half, 0, 0)
    place(cell, half, 0, 0, rotation=180, mirror=True)
    gate_y = points["cross"].center().y
    strap = points["cross"].center().x

    # source rows joined under the axis, so each side has vdd on metal
    source = points["source"]
    rect(cell, "Metal1", -source.left, source.bottom, source.left, source.top)

    # cross-coupled gates to the far side's riser, x_p on Metal2 above and x_n on Metal3 below
    via(cell, "Metal1", "Metal2", strap, gate_y, 1, 1)
    rect(cell, "Metal2", strap - 0.15, gate_y, strap + 0.15, gate_y + 0.7)
    rect(cell, "Metal2", -RISER_AT - 0.15, gate_y + 0.55, strap + 0.15, gate_y + 0.85)
    via(cell, "Metal1", "Metal3", -strap, gate_y, 1, 1)
    rect(cell, "Metal3", -strap - 0.15, gate_y - 0.7, -strap + 0.15, gate_y)
    rect(cell, "Metal3", -strap - 0.15, gate_y - 0.85, RISER_AT + 0.15, gate_y - 0.55)
    via(cell, "Metal2", "Metal3", RISER_AT, gate_y - 0.7, 1, 1)

    # trim gates joined across the axis
    trim_x = points["trim"].center().x
    for sign in (-1, 1):
        via(cell, "Metal1", "Metal4", sign * trim_x, gate_y, 1, 1)
    cmc = rect(cell, "Metal4", -trim_x, CMC_ROW - 0.15, trim_x, CMC_ROW + 0.15)

    # substrate tie on the axis between the caps
    ties = tap(cell, "ptap1", -1.5, CAP_AT[1] + 2.0, 3.0, 1)
    via(cell, "Metal1", "Metal4", 0, ties.center().y, 1, 1)

    landing = points["landing"]
    supply_x, supply_y = points["supply"]
    pins = {
        "x_p": [edge_pin("TopMetal2", -landing.right, landing.bottom, -landing.left, landing.top)],
        "x_n": [("TopMetal2", landing)],
        "vdd": [edge_pin("Metal4", sign * supply_x - 0.2, supply_y - 0.2, sign * supply_x + 0.2, supply_y + 0.2)
                for sign in (-1, 1)],
        "vss": [edge_pin("Metal4", -0.2, ties.center().y - 0.2, 0.2, ties.center().y + 0.2)],
        "cmc_i": [("Metal4", cmc)],
    }
    return cell, pins


if __name__ == "__main__":
    write_block(draw, sys.argv[1])
