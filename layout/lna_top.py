"""lna_top: lna_core and lna_bias placed and joined inside a supply ring, with every port at the edge."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402
from devices import label, new_layout, place, rect, via, wire  # noqa: E402
import lna_bias  # noqa: E402
import lna_core  # noqa: E402

PORTS = ["g_p", "g_n", "s_p", "s_n", "x_p", "x_n", "out_p", "out_n", "b0", "b1", "b2", "b3", "b4",
         "en", "ibias", "vdd", "vss"]

# cut layer, cut size, cut space, enclosure by the metal below and by the metal above
CUTS = {
    ("Metal1", "Metal2"): ("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Metal2", "Metal3"): ("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Metal3", "Metal4"): ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Metal4", "Metal5"): ("Via4", 0.19, 0.29, 0.05, 0.05),
    ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    ("TopMetal1", "TopMetal2"): ("TopVia2", 0.90, 1.06, 0.50, 0.50),
}

# The bias cell sits west of the bank and follower with its east edge here, leaving the
# lanes between it and the core for the bias lines and the code bits.
BIAS_EAST = -46.6
BIAS_SOUTH = 46.0

# Metal2 lanes of the bias lines, east to west. A line that ends further south lies further
# west, so that no feed from the core crosses another line's lane. cmc keeps 2 um from its
# neighbours, which holds its coupling to vref and vbp to a few fF.
LANES = {"vcas": -36.8, "vg": -38.0, "vref": -39.2, "vbp": -40.4, "cmc": -42.4, "vgf": -44.4, "vsink": -45.6}

# code bits: Metal4 rows over the bank's top bit, turns clear of the core's vdd lane, and
# Metal4 lanes beside the bias lines rather than over them
CODE_ROWS = {"b0": 125.1, "b1": 124.5, "b2": 123.9, "b3": 123.3, "b4": 125.7}
CODE_TURNS = {"b0": -29.8, "b1": -30.6, "b2": -31.4, "b3": -32.2, "b4": -33.0}
CODE_LANES = {"b0": -36.8, "b1": -37.4, "b2": -38.0, "b3": -38.6, "b4": -39.8}
CODE_PITCH = 0.9

# Metal4 tracks north of the core: follower bias west, outputs east
NORTH_TRACKS = {"vsink": 176.6, "out_n": 176.6, "vgf": 177.6, "out_p": 178.8}

# supply rings: the outer one vss, the inner one vdd
RING = 4.0
RING_GAP = 2.4
CLEARANCE = 1.0

# RF straps to the south edge
GATE_STRAP = 4.0
SOURCE_TOWER = 3.0

# TopMetal1 landing for the load nodes' TopVia2, on the bank's bus between the bank and the
# follower's plate; it reaches the plate to leave no notch
LANDING = (123.0, 127.5)


def cuts(cell, lower, upper, box):
    """An array of the cuts between two adjacent metals inside box, with their enclosures."""
    name, size, space, below, above = CUTS[(lower, upper)]
    inner = box.enlarged(-max(below, above), -max(below, above))
    columns = math.floor((inner.width() + space) / (size + space) + 1e-9)
    rows = math.floor((inner.height() + space) / (size + space) + 1e-9)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a {name} in {box}")
    left = inner.center().x - (columns * size + (columns - 1) * space) / 2
    bottom = inner.center().y - (rows * size + (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(cell, name, x, y, x + size, y + size)


def tower(cell, layers):
    """Metal boxes from a lower metal up to a higher one, [(metal, DBox), ...], with the cuts where each pair overlaps."""
    for metal, box in layers:
        rect(cell, metal, box.left, box.bottom, box.right, box.top)
    for (lower, low), (upper, high) in zip(layers, layers[1:]):
        cuts(cell, lower, upper, low & high)


def box(x1, y1, x2, y2):
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def moved(pins, x, y):
    """Pins of a cell placed with its origin at (x, y)."""
    shift = pya.DTrans(x, y)
    return {net: [(metal, shift * shape) for metal, shape in shapes] for net, shapes in pins.items()}


def loops(top, core):
    """Each follower's feedback pin pair joined across its gap at the core's north edge."""
    for side in ("p", "n"):
        out, back = core[f"fb_o_{side}"][1], core[f"fb_i_{side}"][1]
        rect(top, "Metal3", min(out.left, back.left), out.top - 0.5, max(out.right, back.right), out.top)


def north(top, core, east):
    """Follower bias stubs and the outputs up onto Metal4 tracks; returns the tracks' west ends."""
    ends = {}
    for net in ("vsink", "vgf", "out_p", "out_n"):
        pin = core[net][1]
        x, y = pin.center().x, NORTH_TRACKS[net]
        rect(top, "Metal3", x - 0.15, pin.top - 0.5, x + 0.15, y + 0.25)
        via(top, "Metal3", "Metal4", x, y, 1, 1)
        if net.startswith("out"):
            wire(top, "Metal4", [(x, y), (east - 1.0, y)], 0.5)
            rect(top, "Metal4", east - 2.0, y - 0.5, east, y + 0.5)
        else:
            wire(top, "Metal4", [(x, y), (LANES[net], y)], 0.3)
            ends[net] = (LANES[net], y)
    return ends


def load_nodes(top, core, north_edge):
    """x_p and x_n from the bank's TopMetal1 bus up on TopMetal2 to the north edge."""
    for net in ("x_p", "x_n"):
        x = core[net][1].center().x
        bottom, top_y = LANDING
        rect(top, "TopMetal1", x - 1.0, bottom, x + 1.0, top_y)
        rect(top, "TopVia2", x - 0.45, bottom + 0.55, x + 0.45, bottom + 1.45)
        rect(top, "TopMetal2", x - 1.0, bottom, x + 1.0, north_edge)


def bias_lines(top, core, bias, north_ends):
    """Each bias line from its east pin to its lane, and the lanes to the core's pins."""
    feeds = {}

    # vcas: the cascode gate strap carried west past the CM sense resistor
    strap = core["vcas"][1]
    rect(top, "Metal1", strap.left - 4.0, strap.bottom, strap.left, strap.top)
    via(top, "Metal1", "Metal2", strap.left - 3.8, strap.center().y, 1, 1)
    wire(top, "Metal2", [(strap.left - 3.8, strap.center().y), (LANES["vcas"], strap.center().y)], 0.3)
    feeds["vcas"] = strap.center().y

    # vg: the gate bias line carried west on Metal2
    line = core["vg"][1]
    wire(top, "Metal2", [(line.left + 0.2, line.center().y), (LANES["vg"], line.center().y)], line.height())
    feeds["vg"] = line.center().y

    # vref: up from the reference gate between the CMFB output and the gate bias line
    gate = core["vref"][1]
    x = gate.left + 0.145
    via(top, "Metal1", "Metal2", x, gate.center().y, 1, 1)
    y = core["vg"][1].bottom - 0.85
    wire(top, "Metal2", [(x, gate.center().y), (x, y), (LANES["vref"], y)], 0.3)
    feeds["vref"] = y

    # vbp: the tail gate strap taken south out of the core
    strap = core["vbp"][1]
    y = strap.bottom - 1.6
    rect(top, "Metal1", -0.2, y - 0.25, 0.2, strap.top)
    via(top, "Metal1", "Metal2", 0.0, y, 1, 1)
    wire(top, "Metal2", [(0.0, y), (LANES["vbp"], y)], 0.3)
    feeds["vbp"] = y

    # cmc: the CMFB output from its compensation cap on Metal5, the trim gates on Metal3
    output = core["cmc_o"][1]
    y = output.center().y
    wire(top, "Metal5", [(output.left, y), (LANES["cmc"], y)], 0.4)
    via(top, "Metal2", "Metal5", LANES["cmc"], y, 1, 1)
    trims = core["cmc_i"][1]
    trim_y = trims.center().y - 0.25
    wire(top, "Metal3", [(trims.left, trim_y), (LANES["cmc"], trim_y)], 0.3)
    via(top, "Metal2", "Metal3", LANES["cmc"], trim_y, 1, 1)
    feeds["cmc"] = y

    # lanes from the bias cell's east pins
    for net, x in LANES.items():
        pin = bias[net][0][1]
        y = pin.center().y
        wire(top, "Metal3", [(pin.left + 0.2, y), (x, y)], min(pin.height(), 0.4))
        via(top, "Metal2", "Metal3", x, y, 1, 1)
        far = feeds[net] if net in feeds else north_ends[net][1]
        if net not in feeds:
            via(top, "Metal2", "Metal4", x, far, 1, 1)
        wire(top, "Metal2", [(x, y), (x, far)], 0.3)


def code_lines(top, core, west, first_row):
    """The code bits from the seam between bank and follower out to the west edge above the bias cell."""
    rows = {}
    for index, net in enumerate(("b4", "b3", "b2", "b1", "b0")):
        rows[net] = first_row + index * CODE_PITCH
    for net, y in CODE_ROWS.items():
        stub = core[net][1]
        x = stub.center().x
        if y + 0.25 > stub.top:
            rect(top, "Metal3", x - 0.15, stub.bottom, x + 0.15, y + 0.25)
        via(top, "Metal3", "Metal4", x, y, 1, 1)
        turn, lane, row = CODE_TURNS[net], CODE_LANES[net], rows[net]
        wire(top, "Metal4", [(x, y), (turn, y)], 0.3)
        via(top, "Metal3", "Metal4", turn, y, 1, 1)
        wire(top, "Metal3", [(turn, y), (lane, y)], 0.3)
        via(top, "Metal3", "Metal4", lane, y, 1, 1)
        wire(top, "Metal4", [(lane, y), (lane, row)], 0.3)
        via(top, "Metal3", "Metal4", lane, row, 1, 1)
        rect(top, "Metal3", west, row - 0.25, lane, row + 0.25)
    return {net: box(west, y - 0.25, west + 1.0, y + 0.25) for net, y in rows.items()}


def rf(top, core, south):
    """Gate and source straps on TopMetal1 to the south edge; returns their pin boxes."""
    pins = {}
    for net, sign in (("g_p", -1), ("g_n", 1)):
        plate = core[net][1]
        x = plate.left if sign < 0 else plate.right - GATE_STRAP
        rect(top, "TopMetal1", x, south, x + GATE_STRAP, plate.bottom + 0.5)
        pins[net] = box(x, south, x + GATE_STRAP, south + 2.0)

    # The source track rises at its outer end, far enough south of the gate-source cap's plate.
    for net, sign in (("s_p", -1), ("s_n", 1)):
        track = core[net][1]
        end = track.left if sign < 0 else track.right
        near, far = end - sign * 0.2, end + sign * (SOURCE_TOWER + 1.0)
        outer = end + sign * 1.0
        top_y = track.bottom - 0.55
        bottom_y = top_y - SOURCE_TOWER
        tower(top, [("Metal3", box(near, bottom_y, far, track.top)),
                    ("Metal4", box(outer, bottom_y, far, top_y)),
                    ("Metal5", box(outer, bottom_y, far, top_y)),
                    ("TopMetal1", box(outer, bottom_y, far, top_y))])
        rect(top, "TopMetal1", min(outer, far), south, max(outer, far), top_y)
        pins[net] = box(min(outer, far), south, max(outer, far), south + 2.0)
    return pins


def ring(top, outer):
    """The vss ring on the boundary and the vdd ring inside it; TopMetal2 but for TopMetal1 along the north."""
    inner = outer.enlarged(-(RING + RING_GAP), -(RING + RING_GAP))
    for frame in (outer, inner):
        left, bottom, right, upper = frame.left, frame.bottom, frame.right, frame.top
        rect(top, "TopMetal2", left, bottom, left + RING, upper)
        rect(top, "TopMetal2", right - RING, bottom, right, upper)
        rect(top, "TopMetal2", left, bottom, right, bottom + RING)
        rect(top, "TopMetal1", left, upper - RING, right, upper)
        for x in (left, right - RING):
            cuts(top, "TopMetal1", "TopMetal2", box(x, upper - RING, x + RING, upper))
    return inner


def supplies(top, core, core_top, bias, outer, inner):
    """Ties from the rings to the core's Metal4 lanes and to the bias cell's straps; returns the pin boxes."""
    pins = {}

    # core, south: the vdd lane's bottom row to the inner ring, the vss lane's foot to the outer one
    row = core["vdd"][1].center().y
    foot = box(lna_core.VDD_LANE + 2.0, inner.bottom, lna_core.VDD_LANE + 5.0, inner.bottom + RING)
    rect(top, "Metal4", foot.left, foot.bottom, foot.right, row + 0.25)
    tower(top, [(metal, foot) for metal in ("Metal4", "Metal5", "TopMetal1", "TopMetal2")])
    tie = core["vss"][1].center()
    foot = box(tie.x - 1.0, outer.bottom, tie.x + 1.5, outer.bottom + RING)
    rect(top, "Metal4", foot.left, foot.bottom, foot.right, tie.y + 0.25)
    tower(top, [(metal, foot) for metal in ("Metal4", "Metal5", "TopMetal1", "TopMetal2")])

    # core, north: the lanes' top corners, vdd on TopMetal1 to the inner ring, vss on TopMetal2 to the outer one
    row = core_top - 0.5
    for lane_x, sign in ((lna_core.VDD_LANE, -1), (lna_core.VSS_LANE, 1)):
        lane = box(lane_x + sign * 0.25, row - 0.25, lane_x - sign, row + 0.25)
        pad = box(lane_x + sign * 0.95, row - 0.95, lane_x - sign * 0.95, row + 0.95)
        tower(top, [("Metal4", lane), ("Metal5", pad), ("TopMetal1", pad)])
        if sign < 0:
            rect(top, "TopMetal1", pad.left, pad.bottom, pad.right, inner.top - RING / 2)
        else:
            strip = box(lane_x - 1.0, pad.bottom, lane_x + 1.0, outer.top)
            rect(top, "TopMetal2", strip.left, strip.bottom, strip.right, strip.top)
            cuts(top, "TopMetal1", "TopMetal2", pad & strip)
            cuts(top, "TopMetal1", "TopMetal2", box(strip.left, outer.top - RING, strip.right, outer.top))

    # bias cell: its north strap to the inner ring, its south strap to the outer ring
    for net, frame in (("vdd", inner), ("vss", outer)):
        strap = bias[net][0][1]
        rect(top, "Metal4", frame.left, strap.bottom, strap.left + 1.0, strap.top)
        foot = box(frame.left, strap.bottom, frame.left + RING, strap.top)
        tower(top, [("Metal4", foot), ("Metal5", foot), ("TopMetal1", foot), ("TopMetal2", foot)])

    # vdd pin: a TopMetal1 tab from the inner ring under the outer one to the south edge
    tab = box(-2.0, outer.bottom, 2.0, inner.bottom + RING)
    rect(top, "TopMetal1", tab.left, tab.bottom, tab.right, tab.top)
    cuts(top, "TopMetal1", "TopMetal2", box(tab.left, inner.bottom, tab.right, inner.bottom + RING))
    pins["vdd"] = box(tab.left, outer.bottom, tab.right, outer.bottom + 2.0)
    pins["vss"] = box(6.0, outer.bottom, 10.0, outer.bottom + RING)
    return pins


def draw(layout):
    top = layout.create_cell("lna_top")
    core_cell, core = lna_core.draw(layout)
    bias_cell, bias_pins = lna_bias.draw(layout)
    place(top, core_cell, 0, 0)
    bounds = bias_cell.dbbox()
    bias_x = BIAS_EAST - bounds.right
    place(top, bias_cell, bias_x, BIAS_SOUTH - bounds.bottom)
    bias = moved(bias_pins, bias_x, BIAS_SOUTH - bounds.bottom)
    bias_top = BIAS_SOUTH + bounds.height()

    # boundary: the outer ring's outside edge
    frame = RING + RING_GAP + RING + CLEARANCE
    core_box = core_cell.dbbox()
    west = min(core_box.left, bias_x + bounds.left) - frame
    east = core_box.right + frame
    south = core["vbp"][1].bottom - 1.85 - frame
    north_edge = NORTH_TRACKS["out_p"] + 0.25 + frame
    outer = box(west, south, east, north_edge)

    loops(top, core)
    north_ends = north(top, core, east)
    load_nodes(top, core, north_edge)
    bias_lines(top, core, bias, north_ends)
    pins = code_lines(top, core, west, bias_top + 0.6)
    pins.update(rf(top, core, south))
    inner = ring(top, outer)
    pins.update(supplies(top, core, core_box.top, bias, outer, inner))

    # enable and reference current straight out to the west edge
    for net in ("en", "ibias"):
        pin = bias[net][0][1]
        rect(top, "Metal3", west, pin.bottom, pin.right, pin.top)
        pins[net] = box(west, pin.bottom, west + 1.0, pin.top)

    for net in ("x_p", "x_n"):
        x = core[net][1].center().x
        pins[net] = box(x - 1.0, north_edge - 2.0, x + 1.0, north_edge)
    for net in ("out_p", "out_n"):
        y = NORTH_TRACKS[net]
        pins[net] = box(east - 2.0, y - 0.5, east, y + 0.5)

    metals = {"g_p": "TopMetal1", "g_n": "TopMetal1", "s_p": "TopMetal1", "s_n": "TopMetal1",
              "x_p": "TopMetal2", "x_n": "TopMetal2", "out_p": "Metal4", "out_n": "Metal4",
              "vdd": "TopMetal1", "vss": "TopMetal2"}
    for port in PORTS:
        pin = pins[port]
        label(top, metals.get(port, "Metal3"), port, pin.center().x, pin.center().y)
    return top, {port: (metals.get(port, "Metal3"), pins[port]) for port in PORTS}


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])
