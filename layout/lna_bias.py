"""lna_bias: the bias cell, drawn to sit west of the core's bank and follower."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402
from devices import (boxes, capacitor, edge_pin, label, new_layout, pcell, place, rect,  # noqa: E402
                     resistor, tap, transistor, via)

PORTS = ["ibias", "en", "cmc", "vg", "vcas", "vref", "vbp", "vgf", "vsink", "vdd", "vss"]

# outline and supply straps
WIDTH = 57.8
HEIGHT = 125.0
STRAP = 2.4
PIN = 1.0

# capacitors
CAP = 10.0
CAP_X = WIDTH - 0.6 - CAP
CAP_PITCH = 11.8
INTEGRATOR = 34.0
INTEGRATOR_X = WIDTH - 0.6 - INTEGRATOR
LANE_Y = 36.0
LANES = ["vg", "vcas", "vgf", "vsink"]
TRACK = 9.0
SUPPLY_CAPS = {"vref": (HEIGHT - 0.6 - 2 * CAP - 1.8, 2.0), "vbp": (HEIGHT - 0.6 - CAP, 5.0)}
PLATE_STACK_X = CAP_X - 1.55
PLATE_TIE_X = CAP_X - 0.3
SPINE_X = WIDTH - 0.3

# PMOS sources on vbp
# Row 1 is row 0 reversed and mirrored, so every source has its centroid at the middle
# of the array. The nbase source is split into its two fingers, one in each row.
SOURCE_UNITS = {"s": ("vsink", 2), "g": ("vg", 2), "f": ("vgf", 2), "d": ("pdiode", 2), "c": ("vcas", 2),
                "b": ("nbase", 1)}
ROW = "sgfdgscgbfgs"
SLOT = 2.5
ROW1_Y = HEIGHT - 2.5
CHANNEL = 6.6
ROW0_Y = ROW1_Y - CHANNEL - 21.5
ARRAY_X = 0.4
CHANNEL_TRACKS = ["pdiode", "vg", "nbase", "vcas", "vgf", "vsink"]
VBP_X = 37.6

# Metal2 bundle and Metal3 field rows
BUNDLE = {"en_b": 38.2, "vref": 39.0, "ntf": 39.8, "nbase": 40.6, "pdiode": 41.4,
          "vg": 42.2, "vcas": 43.0, "vgf": 43.8, "vsink": 44.6}
FIELD_ROWS = {"en_b": 36.4, "ntf": 37.2, "nbase": 38.0, "vref": 38.8, "pdiode": 39.6}
EN_B_X = 0.6

# ibias mirror row
# The ibias diode is split in two about the trim reference, with its other copies between.
MIRROR_Y = 4.0
MIRROR = [("dummy", 5, 1), ("xmref", 5, 1), ("xmn_p", 5, 1), ("xmtref", 1.05, 2), ("xmn_r", 5, 1),
          ("xmref", 5, 1), ("dummy", 5, 1)]
MIRROR_X = 3.2
MIRROR_GAP = 0.6

# trim servo row, active tops aligned
SERVO_TOP = 20.0
SERVO = {"xmts": (12.5, 8, 2), "xmbd": (16.2, 2, 1), "xmcs": (18.6, 1, 1)}
SINK_DEGENERATION = (14.0, 13.4)
BASE_DEGENERATION = (17.4, 12.0)
CASCODE_DEGENERATION = (21.2, 18.9)

# power-down switches
SWITCH_X = 35.6
SWITCH_Y = {"vg": 41.5, "vcas": 51.0, "vgf": 62.0, "vsink": 74.0}
RAIL_Y = {"vg": 41.0, "vcas": 50.3, "vgf": 61.5, "vsink": 73.5}
EN_Y = 88.6
EN_RISER_X = 36.95
EN_B_Y = 86.6
NTF_Y = 96.25

# trim replica and enable block
TRIM_ROW_Y = 95.0
TRIM_DEGENERATION = (47.2, 91.2)


def box(x1, y1, x2, y2):
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def implant(cell, x1, y1, x2, y2):
    """pSD over a row of PMOS, which merges the PCells' own implants across the narrow gaps."""
    cell.shapes(cell.layout().layer(14, 0)).insert(box(x1, y1, x2, y2))


def stack(cell, bottom, top, x, y):
    """A single-cut via stack, the usual joint between routing layers."""
    via(cell, bottom, top, x, y, 1, 1)


def vertical(cell, metal, x, y1, y2, width=0.4):
    return rect(cell, metal, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def horizontal(cell, metal, y, x1, x2, width=0.4):
    return rect(cell, metal, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def mid(part):
    return part.center().y


def diode(cell, parts):
    """Drain bus joined to the gate strap beyond it."""
    drain, gate = parts["drain"], parts["gate"]
    rect(cell, "Metal1", drain.left, min(drain.bottom, gate.bottom), drain.right, max(drain.top, gate.top))


def east_pin(cell, y):
    rect(cell, "Metal3", WIDTH - PIN, y - 0.25, WIDTH, y + 0.25)
    return edge_pin("Metal3", WIDTH - PIN, y - 0.25, WIDTH, y + 0.25)


def west_pin(cell, y):
    rect(cell, "Metal3", 0, y - 0.25, PIN, y + 0.25)
    return edge_pin("Metal3", 0, y - 0.25, PIN, y + 0.25)


def lane_track(index):
    return LANE_Y + index * CAP_PITCH + TRACK


# supplies and capacitors

def supplies(cell):
    rect(cell, "Metal4", 0, 0, WIDTH, STRAP)
    rect(cell, "Metal4", 0, HEIGHT - STRAP, WIDTH, HEIGHT)
    return {"vss": [edge_pin("Metal4", 0, 0, WIDTH, STRAP)],
            "vdd": [edge_pin("Metal4", 0, HEIGHT - STRAP, WIDTH, HEIGHT)]}


def plate_stack(cell, plate, y):
    """The top plate carried west on TopMetal1 to a stack down to Metal3 beside the cap."""
    via(cell, "Metal3", "TopMetal1", PLATE_STACK_X, y, 1, 1)
    rect(cell, "TopMetal1", PLATE_STACK_X - 0.82, y - 0.82, plate.left + 1.0, y + 0.82)


def capacitors(cell):
    """Caps with their top-plate stacks, and the integrator's plates down to Metal2."""
    # vss caps beside the lanes, their bottom plates one sheet
    for index in range(len(LANES)):
        y = LANE_Y + 0.6 + index * CAP_PITCH
        plate, _ = capacitor(cell, CAP, CAP_X, y)
        plate_stack(cell, plate, lane_track(index))
    rect(cell, "Metal5", CAP_X - 0.6, LANE_Y, WIDTH, LANE_Y + 3 * CAP_PITCH + CAP + 1.2)

    # vss spine up the east margin of the integrator, onto the foot of the lane caps' plate
    # It stops there, which leaves Metal4 clear over the east pins.
    foot = LANE_Y + 0.3
    rect(cell, "Metal4", SPINE_X - 0.25, 0, SPINE_X + 0.25, foot + 0.25)
    horizontal(cell, "Metal4", foot, CAP_X, SPINE_X, 0.5)
    for x in (CAP_X + 0.5, CAP_X + 3.0, CAP_X + 5.5, CAP_X + 8.0, SPINE_X):
        stack(cell, "Metal4", "Metal5", x, foot)

    # vdd caps on the vdd strap
    for y, offset in SUPPLY_CAPS.values():
        plate, _ = capacitor(cell, CAP, CAP_X, y)
        plate_stack(cell, plate, y + offset)
    rect(cell, "Metal5", CAP_X - 0.6, SUPPLY_CAPS["vref"][0] - 0.6, WIDTH, HEIGHT)
    for y in (HEIGHT - 1.9, HEIGHT - 1.2, HEIGHT - 0.5):
        stack(cell, "Metal4", "Metal5", PLATE_TIE_X, y)
        stack(cell, "Metal4", "Metal5", SPINE_X, y)

    # integrator plates down to Metal2
    plate, _ = capacitor(cell, INTEGRATOR, INTEGRATOR_X, 0.6)
    ntf_x, ntf_y = INTEGRATOR_X - 2.15, 30.0
    via(cell, "Metal2", "TopMetal1", ntf_x, ntf_y, 1, 1)
    rect(cell, "TopMetal1", ntf_x - 0.82, ntf_y - 0.82, plate.left + 1.0, ntf_y + 0.82)
    vertical(cell, "Metal2", ntf_x, ntf_y, FIELD_ROWS["ntf"])
    stack(cell, "Metal2", "Metal3", ntf_x, FIELD_ROWS["ntf"])
    nbase_x, nbase_y = INTEGRATOR_X - 0.35, 26.0
    stack(cell, "Metal2", "Metal5", nbase_x, nbase_y)
    vertical(cell, "Metal2", nbase_x, nbase_y, FIELD_ROWS["nbase"])
    stack(cell, "Metal2", "Metal3", nbase_x, FIELD_ROWS["nbase"])


# PMOS array

def source_unit(layout, kind):
    """One unit of the PMOS array in its own cell, drain bus north and gate strap south (north for the diode)."""
    fingers = SOURCE_UNITS[kind][1]
    cell = layout.create_cell(f"lna_bias_source_{kind}")
    offset = 0.44 if fingers == 1 else 0.0
    parts = transistor(cell, "pmos", 10 * fingers, 0.5, fingers, offset, 0, gate="north" if kind == "d" else "south")
    if kind == "d":
        diode(cell, parts)
    return cell, parts


def dummy(cell, kind, w, l, x, y):
    """An edge dummy with gate, drain and source all on its south bus."""
    device = pcell(cell.layout(), kind, w=f"{w}u", l=f"{l}u", ng=1)
    place(cell, device, x, y)
    strips = [box(b.left + x, b.bottom + y, b.right + x, b.top + y) for b in boxes(device, "Metal1")]
    for strip in strips:
        rect(cell, "Metal1", strip.left, y - 0.75, strip.right, y)
    poly = boxes(device, "GatPoly")[0]
    left, right = poly.left + x, poly.right + x
    top = y + w
    rect(cell, "GatPoly", left, top, right, top + 0.6)
    middle = (left + right) / 2
    rect(cell, "Cont", middle - 0.08, top + 0.3, middle + 0.08, top + 0.46)
    rect(cell, "Metal1", left + 0.05, top + 0.25, strips[1].right, top + 0.51)
    rect(cell, "Metal1", strips[1].left, top, strips[1].right, top + 0.51)


def dummy_unit(layout):
    cell = layout.create_cell("lna_bias_source_dummy")
    dummy(cell, "pmos", 10, 0.5, 0, 0)
    return cell


def channel_track(net):
    return ROW0_Y + 10.75 + 0.75 + 0.8 * CHANNEL_TRACKS.index(net)


def pmos_array(cell):
    """The vbp sources with the bias diode among them, their drains out on the channel tracks."""
    layout = cell.layout()
    units = {kind: source_unit(layout, kind) for kind in SOURCE_UNITS}
    edge = dummy_unit(layout)
    first = ARRAY_X + 1.0 + 0.6 + 1.18 + 0.44
    last = first + len(ROW) * SLOT - (SLOT - 2.06)
    east_tie = last + 0.44 + 1.18 + 0.6
    spans = {}

    for y, sequence, mirror in ((ROW0_Y, ROW, False), (ROW1_Y, ROW[::-1], True)):
        sign = -1 if mirror else 1
        for index, kind in enumerate(sequence):
            x = first + index * SLOT
            child, parts = units[kind]
            place(cell, child, x, y, mirror=mirror)
            net = SOURCE_UNITS[kind][0]
            drain_y = y + sign * parts["drain"].center().y
            tap_x = x + (1.45 if mirror else 0.75)
            stack(cell, "Metal1", "Metal2", tap_x, drain_y)
            vertical(cell, "Metal2", tap_x, drain_y, channel_track(net))
            stack(cell, "Metal2", "Metal3", tap_x, channel_track(net))
            spans.setdefault(net, []).append(tap_x)
        place(cell, edge, first - 0.44 - 1.18, y, mirror=mirror)
        place(cell, edge, last + 0.44, y, mirror=mirror)
        low = y - 10.3 if mirror else y - 0.3
        implant(cell, first - 0.44 - 1.18 - 0.18, low, last + 0.44 + 1.18 + 0.18, low + 10.6)

        # source rail, well ties and vbp strap
        rail = sorted((y - sign * 0.75, y - sign * 0.25))
        rect(cell, "Metal1", ARRAY_X, rail[0], east_tie + 1.0, rail[1])
        strap = sorted((y - sign * 1.26, y - sign * 1.0))
        rect(cell, "Metal1", first, strap[0], VBP_X + 0.3, strap[1])
        stack(cell, "Metal1", "Metal2", VBP_X, sum(strap) / 2)
        for x in (ARRAY_X, east_tie):
            tie = tap(cell, "ntap1", x, y - 10.0 if mirror else y, 1, 10)
            rect(cell, "Metal1", tie.left, min(tie.bottom, rail[0]), tie.right, max(tie.top, rail[1]))
        if mirror:
            for x in (2.0, 10.0, 20.0, 30.0):
                stack(cell, "Metal1", "Metal4", x, sum(rail) / 2)

    # ties joined across the channel
    for x in (ARRAY_X, east_tie):
        rect(cell, "Metal1", x + 0.08, ROW0_Y + 9.0, x + 0.92, ROW1_Y - 9.0)
    rect(cell, "NWell", ARRAY_X - 0.3, ROW0_Y - 0.6, east_tie + 1.3, ROW1_Y + 0.6)

    # channel tracks and the vbp riser
    for net, xs in spans.items():
        horizontal(cell, "Metal3", channel_track(net), min(xs), BUNDLE[net])
        stack(cell, "Metal2", "Metal3", BUNDLE[net], channel_track(net))
    strap_top = ROW1_Y + 1.13
    vertical(cell, "Metal2", VBP_X, TRIM_DEGENERATION[1] - 1.35, strap_top)
    return strap_top


# CM reference replica and vbp clamp

def reference_replica(cell):
    """xmai_r with the vbp clamp beside it in one well under the vdd strap; returns the vref pin."""
    x, y = 40.2, 116.0
    parts = transistor(cell, "pmos", 3.33, 0.13, 1, x, y, gate="north")
    diode(cell, parts)
    clamp = transistor(cell, "pmos", 0.5, 0.5, 1, 43.6, y, gate="south")
    source = parts["source"]
    tie = tap(cell, "ntap1", 42.0, mid(source) - 0.5, 1, 1)
    rect(cell, "Metal1", source.left, source.bottom, clamp["source"].right, source.top)
    rect(cell, "NWell", x - 0.5, tie.bottom - 0.5, clamp["active"].right + 0.6, parts["gate"].top + 0.4)
    stack(cell, "Metal1", "Metal4", tie.center().x, mid(source))
    vertical(cell, "Metal4", tie.center().x, mid(source), HEIGHT - STRAP / 2, 0.4)

    # vbp clamp up to the vbp track, its gate on en from the west pin's row
    vbp_y = SUPPLY_CAPS["vbp"][0] + SUPPLY_CAPS["vbp"][1]
    drain_x = clamp["drain"].center().x
    stack(cell, "Metal1", "Metal3", drain_x, mid(clamp["drain"]))
    vertical(cell, "Metal3", drain_x, mid(clamp["drain"]), vbp_y)
    gate_y = mid(clamp["gate"])
    stack(cell, "Metal1", "Metal3", drain_x, gate_y)
    horizontal(cell, "Metal3", gate_y, EN_RISER_X, drain_x)
    stack(cell, "Metal2", "Metal3", EN_RISER_X, gate_y)
    vertical(cell, "Metal2", EN_RISER_X, EN_Y, gate_y, 0.3)
    stack(cell, "Metal2", "Metal3", EN_RISER_X, EN_Y)

    # vref, its cap and pin
    drain_y = mid(parts["drain"])
    vertical(cell, "Metal2", BUNDLE["vref"], FIELD_ROWS["vref"], drain_y)
    horizontal(cell, "Metal2", drain_y, BUNDLE["vref"], x + 0.4)
    stack(cell, "Metal1", "Metal2", x + 0.4, drain_y)
    vref_y = SUPPLY_CAPS["vref"][0] + SUPPLY_CAPS["vref"][1]
    stack(cell, "Metal2", "Metal3", BUNDLE["vref"], vref_y)
    horizontal(cell, "Metal3", vref_y, BUNDLE["vref"], WIDTH - PIN)
    return east_pin(cell, vref_y)


# mirror, servo and their clamps

def mirror(cell):
    """The ibias mirror row; returns the ibias pin and the x of the ntf riser."""
    parts, x = {}, MIRROR_X
    for name, w, l in MIRROR:
        if name == "dummy":
            dummy(cell, "nmos", w, l, x, MIRROR_Y)
            width = 1.68
        else:
            device = transistor(cell, "nmos", w, l, 1, x, MIRROR_Y, gate="north")
            parts.setdefault(name, []).append(device)
            width = device["active"].width()
        x += width + MIRROR_GAP
    right = x - MIRROR_GAP

    # vss rail and ibias strap
    references = parts["xmref"]
    strap = references[0]["gate"]
    rect(cell, "Metal1", 1.67, MIRROR_Y - 0.75, right - 0.07, MIRROR_Y - 0.25)
    for rail_x in (MIRROR_X + 0.1, right - 0.4):
        rect(cell, "Metal1", rail_x, 1.4, rail_x + 0.3, MIRROR_Y - 0.5)
    rect(cell, "Metal1", references[0]["gate"].left, strap.bottom, references[1]["gate"].right, strap.top)
    for device in references:
        diode(cell, device)
    trim = parts["xmtref"][0]
    riser = trim["active"].left + 0.3
    rect(cell, "Metal1", riser, trim["gate"].bottom, riser + 0.4, strap.top)

    # drains up to the field rows
    for name, net in (("xmn_p", "pdiode"), ("xmn_r", "vref")):
        drain = parts[name][0]["drain"]
        x = drain.center().x
        stack(cell, "Metal1", "Metal2", x, mid(drain))
        vertical(cell, "Metal2", x, mid(drain), FIELD_ROWS[net])
        stack(cell, "Metal2", "Metal3", x, FIELD_ROWS[net])
        horizontal(cell, "Metal3", FIELD_ROWS[net], x, BUNDLE[net])
        stack(cell, "Metal2", "Metal3", BUNDLE[net], FIELD_ROWS[net])
    drain = trim["drain"]
    ntf_x = drain.right - 0.85
    stack(cell, "Metal1", "Metal2", ntf_x, mid(drain))
    vertical(cell, "Metal2", ntf_x, mid(drain), FIELD_ROWS["ntf"])
    stack(cell, "Metal2", "Metal3", ntf_x, FIELD_ROWS["ntf"])
    horizontal(cell, "Metal3", FIELD_ROWS["ntf"], ntf_x, BUNDLE["ntf"])
    stack(cell, "Metal2", "Metal3", BUNDLE["ntf"], FIELD_ROWS["ntf"])

    # ibias pin and clamp
    ibias_y = mid(strap)
    stack(cell, "Metal1", "Metal3", references[0]["gate"].left + 0.25, ibias_y)
    horizontal(cell, "Metal3", ibias_y, PIN, references[0]["gate"].left + 0.25)
    clamp = transistor(cell, "nmos", 2, 0.13, 1, 1.8, MIRROR_Y, gate="north")
    clamp_x = clamp["drain"].center().x
    stack(cell, "Metal1", "Metal2", clamp_x, mid(clamp["drain"]))
    vertical(cell, "Metal2", clamp_x, mid(clamp["drain"]), ibias_y)
    stack(cell, "Metal2", "Metal3", clamp_x, ibias_y)
    gate = clamp["gate"]
    rect(cell, "Metal1", EN_B_X - 0.15, gate.bottom, gate.right, gate.top)
    stack(cell, "Metal1", "Metal2", EN_B_X, mid(gate))
    vertical(cell, "Metal2", EN_B_X, mid(gate), FIELD_ROWS["en_b"])
    stack(cell, "Metal2", "Metal3", EN_B_X, FIELD_ROWS["en_b"])
    horizontal(cell, "Metal3", FIELD_ROWS["en_b"], EN_B_X, BUNDLE["en_b"])
    stack(cell, "Metal2", "Metal3", BUNDLE["en_b"], FIELD_ROWS["en_b"])

    # substrate ties on the vss strap
    ties = tap(cell, "ptap1", 1.0, 0.6, 20, 1)
    for x in (3.0, 8.0, 13.0, 18.0):
        stack(cell, "Metal1", "Metal4", x, ties.center().y)
    return west_pin(cell, ibias_y), ntf_x


def servo(cell, ntf_x):
    """Sink, cascode-gate sink and base diode of the trim servo, with their degeneration."""
    devices = {}
    for name, (x, w, fingers) in SERVO.items():
        devices[name] = transistor(cell, "nmos", w, 1, fingers, x, SERVO_TOP - w / fingers, gate="north")
    sink, base, cascode = devices["xmts"], devices["xmbd"], devices["xmcs"]
    diode(cell, base)

    # degeneration resistors
    # The cascode sink's 30.8 um resistor runs north into the lanes, as the field is too short for it.
    heads = resistor(cell, "rppd", 1, 7.5, *SINK_DEGENERATION, rotation=90)
    rect(cell, "Metal1", heads[0].left, heads[0].top, heads[0].right, sink["source"].bottom)
    vss_head = heads[1]
    stack(cell, "Metal1", "Metal4", vss_head.center().x, mid(vss_head))
    vertical(cell, "Metal4", vss_head.center().x, mid(vss_head), 1.0, 0.4)
    heads = resistor(cell, "rppd", 0.5, 15.4, *BASE_DEGENERATION, rotation=90)
    rect(cell, "Metal1", heads[0].left, heads[0].top, heads[0].right, base["source"].bottom)
    vss_head = heads[1]
    stack(cell, "Metal1", "Metal4", vss_head.center().x, mid(vss_head))
    vertical(cell, "Metal4", vss_head.center().x, mid(vss_head), 1.0, 0.4)
    south, north = resistor(cell, "rppd", 0.5, 30.8, *CASCODE_DEGENERATION)
    rect(cell, "Metal1", cascode["source"].right - 0.3, south.bottom, south.right, cascode["source"].top)
    stack(cell, "Metal1", "Metal4", north.center().x, mid(north))

    # ntf on both gates
    # A Metal3 jumper carries it over the base diode's strap.
    gate = sink["gate"]
    rect(cell, "Metal1", ntf_x - 0.15, gate.bottom, gate.right, gate.top)
    stack(cell, "Metal1", "Metal2", ntf_x, mid(gate))
    stack(cell, "Metal1", "Metal3", gate.right - 0.3, mid(gate))
    stack(cell, "Metal1", "Metal3", cascode["gate"].left + 0.4, mid(gate))
    horizontal(cell, "Metal3", mid(gate), gate.right - 0.3, cascode["gate"].left + 0.4)

    # drains up to lanes and field rows
    risers = {}
    for name, net, offset in (("xmts", "vg", 0.7), ("xmbd", "nbase", 0.8), ("xmcs", "vcas", 1.2)):
        drain = devices[name]["drain"]
        x = drain.left + offset
        stack(cell, "Metal1", "Metal2", x, mid(drain))
        risers[net] = (x, mid(drain))
    x, y = risers["vg"]
    vertical(cell, "Metal2", x, y, lane_track(0))
    stack(cell, "Metal2", "Metal3", x, lane_track(0))
    x, y = risers["vcas"]
    vertical(cell, "Metal2", x, y, lane_track(1))
    stack(cell, "Metal2", "Metal3", x, lane_track(1))
    x, y = risers["nbase"]
    vertical(cell, "Metal2", x, y, FIELD_ROWS["nbase"])
    stack(cell, "Metal2", "Metal3", x, FIELD_ROWS["nbase"])
    horizontal(cell, "Metal3", FIELD_ROWS["nbase"], x, BUNDLE["nbase"])
    stack(cell, "Metal2", "Metal3", BUNDLE["nbase"], FIELD_ROWS["nbase"])
    vertical(cell, "Metal2", BUNDLE["nbase"], FIELD_ROWS["nbase"], channel_track("nbase"))
    return risers


def integrator_clamps(cell, ntf_x, nbase_x):
    """ntf and nbase clamps, each beside its line's riser over the servo."""
    clamps = []
    for x in (ntf_x, nbase_x):
        parts = transistor(cell, "nmos", 0.5, 0.5, 1, x - 1.6, 24.0, gate="north")
        drain, source = parts["drain"], parts["source"]
        rect(cell, "Metal1", drain.left, drain.bottom, x + 0.15, drain.top)
        stack(cell, "Metal1", "Metal2", x, mid(drain))
        stack(cell, "Metal1", "Metal4", source.center().x, mid(source))
        vertical(cell, "Metal4", source.center().x, mid(source), 1.0, 0.4)
        clamps.append(parts)
    first, second = clamps
    rect(cell, "Metal1", EN_B_X - 0.15, first["gate"].bottom, second["gate"].right, first["gate"].top)
    stack(cell, "Metal1", "Metal2", EN_B_X, mid(first["gate"]))
    tie = tap(cell, "ptap1", first["active"].right + 0.82, 22.9, 1, 1)
    rect(cell, "Metal1", first["source"].right, first["source"].bottom, tie.left + 0.2, first["source"].top)


# lanes
# Each lane holds one line's NMOS and clamp, and its track runs east past its cap to the pin.

def clamp(cell, net):
    """A line's power-down switch at the lane's east end, gate on en_b from the bundle."""
    index = LANES.index(net)
    parts = transistor(cell, "nmos", 0.5, 0.5, 1, SWITCH_X, SWITCH_Y[net], gate="north")
    x = parts["source"].center().x
    stack(cell, "Metal1", "Metal4", x, mid(parts["source"]))
    stack(cell, "Metal1", "Metal3", x, mid(parts["drain"]))
    vertical(cell, "Metal3", x, mid(parts["drain"]), lane_track(index))
    gate = parts["gate"]
    rect(cell, "Metal1", gate.left, gate.bottom, BUNDLE["en_b"] - 0.65, gate.top)
    stack(cell, "Metal1", "Metal2", BUNDLE["en_b"] - 0.8, mid(gate))
    horizontal(cell, "Metal2", mid(gate), BUNDLE["en_b"] - 0.8, BUNDLE["en_b"])


def lane_ends(cell, net, west, rail_west):
    """The lane's track from its westmost tap to the pin, and its vss rail to the cap plate."""
    index = LANES.index(net)
    y = lane_track(index)
    horizontal(cell, "Metal3", y, west, WIDTH - PIN)
    stack(cell, "Metal2", "Metal3", BUNDLE[net], y)
    vertical(cell, "Metal2", BUNDLE[net], y, channel_track(net))
    horizontal(cell, "Metal4", RAIL_Y[net], rail_west, PLATE_TIE_X, 0.6)
    stack(cell, "Metal4", "Metal5", PLATE_TIE_X, RAIL_Y[net])
    clamp(cell, net)
    return east_pin(cell, y)


def tied_source(cell, source, tie_x, tie_y, riser_x):
    """A substrate tie joined to the west end of an NMOS source bus, and the bus taken up to Metal4 at riser_x."""
    tie = tap(cell, "ptap1", tie_x, tie_y, 1, 1)
    rect(cell, "Metal1", tie.right - 0.2, source.bottom, source.left, source.top)
    stack(cell, "Metal1", "Metal4", riser_x, mid(source))


def lane_vg(cell, risers):
    """Input replica: the pair finger and its cascode side by side, nrep across the top."""
    pair = transistor(cell, "nmos", 7, 0.13, 2, 24.0, 41.5, gate="south")
    cascode = transistor(cell, "nmos", 5, 0.13, 2, 25.92, 42.5, gate="north")
    rect(cell, "Metal1", pair["drain"].left, pair["drain"].bottom, cascode["drain"].right, pair["drain"].top)
    gate = pair["gate"]
    rect(cell, "Metal1", gate.left, gate.bottom, cascode["source"].left + 0.31, gate.top)
    rect(cell, "Metal1", cascode["source"].left, gate.bottom, cascode["source"].left + 0.31, cascode["source"].top)
    tied_source(cell, pair["source"], 22.5, 40.5, pair["source"].left + 0.3)
    x = cascode["source"].center().x + 0.05
    stack(cell, "Metal1", "Metal3", x, mid(cascode["source"]))
    vertical(cell, "Metal3", x, mid(cascode["source"]), lane_track(0))
    stack(cell, "Metal1", "Metal2", x, mid(cascode["gate"]))
    vertical(cell, "Metal2", x, mid(cascode["gate"]), lane_track(1))
    stack(cell, "Metal2", "Metal3", x, lane_track(1))
    return lane_ends(cell, "vg", risers["vg"][0], pair["source"].left + 0.3)


def lane_vcas(cell, risers):
    """Cascode gate diode: three short devices in series with their buses shared in turn."""
    stack_parts = [transistor(cell, "nmos", 0.9, 0.13, 1, x, 51.0, gate="north") for x in (28.0, 29.4, 30.8)]
    low, middle, high = stack_parts
    rect(cell, "Metal1", low["drain"].left, low["drain"].bottom, middle["drain"].right, low["drain"].top)
    rect(cell, "Metal1", middle["source"].left, middle["source"].bottom, high["source"].right, middle["source"].top)
    rect(cell, "Metal1", low["gate"].left, low["gate"].bottom, high["gate"].right, low["gate"].top)
    diode(cell, high)
    tied_source(cell, low["source"], 26.6, 50.0, low["source"].center().x)
    x = high["gate"].center().x
    stack(cell, "Metal1", "Metal3", x, mid(high["gate"]))
    vertical(cell, "Metal3", x, mid(high["gate"]), lane_track(1))
    west = CASCODE_DEGENERATION[0] + 0.25
    return lane_ends(cell, "vcas", risers["vcas"][0], west)


def lane_vgf(cell):
    """Follower gate replica: one follower finger on its source resistor."""
    follower = transistor(cell, "nmos", 5, 0.13, 1, 1.5, 62.0, gate="north")
    diode(cell, follower)
    heads = resistor(cell, "rppd", 1, 26.6, 30.0, 61.0, rotation=90)
    east, west = heads
    rect(cell, "Metal1", follower["source"].left, follower["source"].bottom, west.right, follower["source"].top)
    stack(cell, "Metal1", "Metal4", east.center().x, RAIL_Y["vgf"])
    tie = tap(cell, "ptap1", 3.0, 63.0, 1, 1)
    stack(cell, "Metal1", "Metal4", tie.center().x, tie.center().y)
    vertical(cell, "Metal4", tie.center().x, tie.center().y, RAIL_Y["vgf"], 0.4)
    x = follower["gate"].center().x
    stack(cell, "Metal1", "Metal3", x, mid(follower["gate"]))
    vertical(cell, "Metal3", x, mid(follower["gate"]), lane_track(2))
    return lane_ends(cell, "vgf", x, tie.center().x)


def lane_vsink(cell):
    """Follower sink replica: one 4 um sink finger as a diode."""
    sink = transistor(cell, "nmos", 4, 0.13, 1, 24.0, 74.0, gate="north")
    diode(cell, sink)
    tied_source(cell, sink["source"], 22.5, 73.0, sink["source"].center().x)
    x = sink["gate"].center().x
    stack(cell, "Metal1", "Metal3", x, mid(sink["gate"]))
    vertical(cell, "Metal3", x, mid(sink["gate"]), lane_track(3))
    return lane_ends(cell, "vsink", x, sink["source"].center().x)


# trim replica and enable block

def trim_block(cell):
    pins = {}

    # trim degeneration along the array's foot
    east, west = resistor(cell, "rppd", 0.5, 45, *TRIM_DEGENERATION, rotation=90)
    rect(cell, "Metal1", west.left, west.top, west.right, ROW0_Y - 0.5)

    # PMOS row and well tie
    trim = transistor(cell, "pmos", 0.75, 1, 1, 48.3, TRIM_ROW_Y, gate="north")
    clamp = transistor(cell, "pmos", 0.5, 0.5, 1, 50.8, TRIM_ROW_Y, gate="south")
    inverter_p = transistor(cell, "pmos", 1, 0.13, 1, 54.4, TRIM_ROW_Y, gate="south")
    well_tie = tap(cell, "ntap1", 56.0, TRIM_ROW_Y, 1, 1)
    rect(cell, "NWell", 47.9, clamp["gate"].bottom - 0.4, WIDTH - 0.2, trim["gate"].top + 0.4)
    implant(cell, trim["active"].left - 0.18, TRIM_ROW_Y - 0.3, inverter_p["active"].right + 0.18, TRIM_ROW_Y + 1.3)
    rect(cell, "Metal1", east.left, east.bottom, east.right, trim["source"].top)
    rect(cell, "Metal1", east.left, trim["source"].bottom, trim["source"].right, trim["source"].top)

    # vdd from the vdd caps' plate
    rail = rect(cell, "Metal1", clamp["drain"].left, 97.6, well_tie.right, 98.0)
    for device in (clamp, inverter_p):
        drain = device["drain"]
        rect(cell, "Metal1", drain.left, drain.bottom, drain.left + 0.3, rail.top)
    rect(cell, "Metal1", well_tie.left, well_tie.bottom, well_tie.left + 0.3, rail.top)
    rect(cell, "Metal1", 53.35, rail.bottom, 53.65, SUPPLY_CAPS["vref"][0] - 0.3)
    stack(cell, "Metal1", "Metal5", 53.5, SUPPLY_CAPS["vref"][0] - 0.3)

    # en strap from the west pin
    strap = clamp["gate"]
    rect(cell, "Metal1", strap.left, strap.bottom, inverter_p["gate"].right, strap.top)
    inverter_n = transistor(cell, "nmos", 0.5, 0.13, 1, 54.4, 90.5, gate="north")
    rect(cell, "Metal1", inverter_n["gate"].right - 0.25, inverter_n["gate"].bottom, inverter_n["gate"].right,
         strap.top)
    rect(cell, "Metal1", 51.05, EN_Y, 51.35, strap.top)
    stack(cell, "Metal1", "Metal3", 51.2, EN_Y)
    horizontal(cell, "Metal3", EN_Y, PIN, 51.2)
    pins["en"] = [west_pin(cell, EN_Y)]

    # en_b to the bundle
    x = 54.6
    stack(cell, "Metal1", "Metal2", x, mid(inverter_n["drain"]))
    stack(cell, "Metal1", "Metal2", x, mid(inverter_p["source"]))
    vertical(cell, "Metal2", x, EN_B_Y, mid(inverter_p["source"]))
    stack(cell, "Metal2", "Metal3", x, EN_B_Y)
    horizontal(cell, "Metal3", EN_B_Y, BUNDLE["en_b"], x)
    stack(cell, "Metal2", "Metal3", BUNDLE["en_b"], EN_B_Y)
    vertical(cell, "Metal2", BUNDLE["en_b"], FIELD_ROWS["en_b"], EN_B_Y)

    # inverter NMOS to the vss plate
    ground = tap(cell, "ptap1", 56.0, 89.5, 1, 1)
    source = inverter_n["source"]
    rect(cell, "Metal1", source.left, source.bottom, ground.left + 0.2, source.top)
    plate_top = LANE_Y + 3 * CAP_PITCH + CAP + 0.9
    rect(cell, "Metal1", source.left, plate_top, source.left + 0.3, source.top)
    stack(cell, "Metal1", "Metal5", source.left + 0.15, plate_top)

    # ntf to the bundle
    drain = trim["drain"]
    stack(cell, "Metal1", "Metal3", drain.left + 0.3, mid(drain))
    horizontal(cell, "Metal3", NTF_Y, BUNDLE["ntf"], drain.left + 0.3)
    stack(cell, "Metal2", "Metal3", BUNDLE["ntf"], NTF_Y)
    vertical(cell, "Metal2", BUNDLE["ntf"], FIELD_ROWS["ntf"], NTF_Y)

    # cmc out to the east edge
    cmc_x, cmc_y = 51.5, mid(trim["gate"])
    stack(cell, "Metal1", "Metal2", cmc_x, mid(clamp["source"]))
    vertical(cell, "Metal2", cmc_x, mid(clamp["source"]), cmc_y)
    horizontal(cell, "Metal2", cmc_y, trim["gate"].right - 0.3, cmc_x)
    stack(cell, "Metal1", "Metal2", trim["gate"].right - 0.3, cmc_y)
    stack(cell, "Metal2", "Metal3", cmc_x, cmc_y)
    horizontal(cell, "Metal3", cmc_y, cmc_x, WIDTH - PIN)
    pins["cmc"] = [east_pin(cell, cmc_y)]

    # vbp filter from pdiode
    east, west = resistor(cell, "rppd", 0.5, 2, 40.3, TRIM_DEGENERATION[1] - 1.6, rotation=90)
    rect(cell, "Metal1", VBP_X - 0.15, west.bottom, west.right, west.top)
    stack(cell, "Metal1", "Metal2", VBP_X, west.center().y)
    rect(cell, "Metal1", east.left, east.bottom, BUNDLE["pdiode"] + 0.15, east.top)
    stack(cell, "Metal1", "Metal2", BUNDLE["pdiode"], east.center().y)
    vertical(cell, "Metal2", BUNDLE["pdiode"], FIELD_ROWS["pdiode"], channel_track("pdiode"))
    return pins


def draw(layout):
    cell = layout.create_cell("lna_bias")
    pins = supplies(cell)
    capacitors(cell)
    strap_top = pmos_array(cell)
    pins["vref"] = [reference_replica(cell)]
    vbp_y = SUPPLY_CAPS["vbp"][0] + SUPPLY_CAPS["vbp"][1]
    stack(cell, "Metal2", "Metal3", VBP_X, strap_top)
    vertical(cell, "Metal3", VBP_X, strap_top, vbp_y)
    horizontal(cell, "Metal3", vbp_y, VBP_X, WIDTH - PIN)
    pins["vbp"] = [east_pin(cell, vbp_y)]

    ibias, ntf_x = mirror(cell)
    pins["ibias"] = [ibias]
    risers = servo(cell, ntf_x)
    integrator_clamps(cell, ntf_x, risers["nbase"][0])
    pins["vg"] = [lane_vg(cell, risers)]
    pins["vcas"] = [lane_vcas(cell, risers)]
    pins["vgf"] = [lane_vgf(cell)]
    pins["vsink"] = [lane_vsink(cell)]
    pins.update(trim_block(cell))
    return cell, pins


if __name__ == "__main__":
    layout = new_layout()
    top, pins = draw(layout)
    for net in PORTS:
        metal, shape = pins[net][0]
        label(top, metal, net, shape.center().x, shape.center().y)
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])
