"""Feedback source followers: one side drawn for out_n, mirrored for out_p."""
from devices import edge_pin, pcell, place, rect, via

# sizes of cells/lna_follower.spice (follower body on the substrate)
FOLLOWER = (50.0, 10)     # total width um, fingers
SINK = (32.0, 8)
COUPLING = 26.0           # cap_cmim side
FEEDBACK = 11.5
GATE_BIAS = 2.5           # rhigh length, 0.5 um wide
SINK_BIAS = 15.0
STOPPER = (8.0, 1.0)      # rppd width, length
DRAIN_LOAD = (2.0, 3.2)

DEVICES_X = 9.0
SINK_Y = 6.0
RESISTORS_X = 3.0
SINK_BIAS_Y = 1.6
LANES = {"vsink": -1.6, "vdd": -0.8, "vss": 0.0, "vgf": 0.8}
EDGE_PIN = 1.0


def mos(cell, width, fingers, x, y):
    """A multi-finger NMOS with its gates joined above; returns its right edge, top and gate contact."""
    finger = width / fingers
    place(cell, pcell(cell.layout(), "nmos", w=f"{width:g}u", l="0.13u", ng=fingers), x, y)
    right = x + 0.81 + 0.51 * (fingers - 1)
    top = y + finger
    rect(cell, "GatPoly", x - 0.5, top + 0.18, right - 0.34, top + 0.48)
    rect(cell, "Metal1", x - 0.53, top + 0.18, x - 0.17, top + 0.48)
    return right, top, (x - 0.35, top + 0.33)


def strips(cell, x, fingers, odd, y1, y2):
    """Metal1 on every odd (or even) diffusion strip from y1 to y2."""
    for strip in range(fingers + 1):
        if strip % 2 == odd:
            left = x + 0.07 + 0.51 * strip
            rect(cell, "Metal1", left, y1, left + 0.16, y2)


def resistor(cell, model, width, length, x, y, rotation=0):
    """A poly resistor placed with its body corner at (x, y); horizontal with rotation 90."""
    body = pcell(cell.layout(), model, w=f"{width:g}u", l=f"{length:g}u")
    if rotation:
        place(cell, body, x + 0.43 + length, y, rotation=90)
        return (x + 0.15, y + width / 2), (x + length + 0.71, y + width / 2)
    place(cell, body, x, y)
    return (x + width / 2, y - 0.28), (x + width / 2, y + length + 0.28)


def side(layout):
    """One follower with its sink, bias resistors and caps, on the positive x side of the axis."""
    cell = layout.create_cell("lna_follower_side")

    # sink, sources to the vss bar, drains up to out
    sink_right, sink_top, sink_gate = mos(cell, *SINK, DEVICES_X, SINK_Y)
    strips(cell, DEVICES_X, SINK[1], 0, SINK_Y - 1.0, SINK_Y)
    strips(cell, DEVICES_X, SINK[1], 1, sink_top, sink_top + 1.3)
    rect(cell, "Metal1", 0, SINK_Y - 1.4, sink_right, SINK_Y - 0.7)
    for x in (DEVICES_X, DEVICES_X + 2.5):
        place(cell, pcell(layout, "ptap1", w="1u", l="1u"), x, SINK_Y - 2.0)
    via(cell, "GatPoly", "Metal2", *sink_gate, 1, 1)

    # follower, sources down to out, drains up to the drain bar
    follower_y = sink_top + 2.0
    right, top, gate = mos(cell, *FOLLOWER, DEVICES_X, follower_y)
    strips(cell, DEVICES_X, FOLLOWER[1], 0, sink_top + 0.9, follower_y)
    strips(cell, DEVICES_X, FOLLOWER[1], 1, top, top + 1.2)
    rect(cell, "Metal1", DEVICES_X + 0.07, sink_top + 0.9, right + 1.25, sink_top + 1.3)
    via(cell, "GatPoly", "Metal1", *gate, 1, 1)

    # out lane beside the follower
    out_x = right + 0.9
    via(cell, "Metal1", "Metal3", out_x, sink_top + 1.1)
    rect(cell, "Metal3", out_x - 0.15, 0, out_x + 0.15, sink_top + 1.1)

    # drain load to vdd, its top head on the drain bar
    load_x = out_x + 0.8
    load_y = top + 1.2 - DRAIN_LOAD[1] - 0.43 - 0.2
    vdd_head, drain_head = resistor(cell, "rppd", *DRAIN_LOAD, load_x, load_y)
    rect(cell, "Metal1", DEVICES_X + 0.5, top + 0.9, load_x + DRAIN_LOAD[0], top + 1.2)
    rect(cell, "Metal1", load_x, drain_head[1] - 0.15, load_x + DRAIN_LOAD[0], top + 1.2)
    via(cell, "Metal1", "Metal2", *vdd_head, 1, 1)
    rect(cell, "Metal2", 0, vdd_head[1] - 0.1, vdd_head[0], vdd_head[1] + 0.1)

    # feedback cap, drain on its top plate through TopMetal1, fb_o from its bottom plate
    feedback_x = load_x + DRAIN_LOAD[0] + 1.8
    feedback_y = 3.5
    place(cell, pcell(layout, "cmim", w=f"{FEEDBACK:g}u", l=f"{FEEDBACK:g}u"), feedback_x, feedback_y)
    stack_x, stack_y = load_x + 1.0, top + 2.2
    rect(cell, "Metal1", stack_x - 0.4, top + 1.2, stack_x + 0.4, stack_y + 0.3)
    via(cell, "Metal1", "TopMetal1", stack_x, stack_y)
    rect(cell, "TopMetal1", stack_x - 0.82, feedback_y + FEEDBACK - 3.0, stack_x + 0.82, stack_y + 0.82)
    rect(cell, "TopMetal1", stack_x - 0.82, feedback_y + FEEDBACK - 3.0, feedback_x + 2.0, feedback_y + FEEDBACK - 1.0)
    via(cell, "Metal3", "Metal5", feedback_x, feedback_y - 0.2)
    rect(cell, "Metal3", feedback_x - 0.15, 0, feedback_x + 0.15, feedback_y - 0.2)

    # sink gate bias, fb_i lane from its outer head up to the sink gate
    vsink_head, fb_head = resistor(cell, "rhigh", 0.5, SINK_BIAS, RESISTORS_X, SINK_BIAS_Y, rotation=90)
    via(cell, "Metal1", "Metal2", *vsink_head, 1, 1)
    rect(cell, "Metal2", 0, vsink_head[1] - 0.1, vsink_head[0], vsink_head[1] + 0.1)
    via(cell, "Metal1", "Metal3", *fb_head)
    rect(cell, "Metal3", fb_head[0] - 0.15, 0, fb_head[0] + 0.15, sink_gate[1] + 0.1)
    rect(cell, "Metal2", sink_gate[0] - 0.1, sink_gate[1] - 0.1, fb_head[0] + 0.1, sink_gate[1] + 0.1)
    via(cell, "Metal2", "Metal3", fb_head[0], sink_gate[1], 1, 1)

    # coupling cap, its bottom plate reached from the stopper and the gate bias below it
    coupling_y = top + 5.5
    place(cell, pcell(layout, "cmim", w=f"{COUPLING:g}u", l=f"{COUPLING:g}u"), RESISTORS_X, coupling_y)
    plate = coupling_y - 0.2
    stopper_y = plate - STOPPER[1] - 0.28
    gate_head, coupled_head = resistor(cell, "rppd", *STOPPER, DEVICES_X, stopper_y)
    via(cell, "Metal1", "Metal5", *coupled_head)
    rect(cell, "Metal1", gate[0] - 0.15, gate[1], gate[0] + 0.15, gate_head[1] + 0.15)
    rect(cell, "Metal1", gate[0] - 0.15, gate_head[1] - 0.15, gate_head[0], gate_head[1] + 0.15)
    vgf_head, bias_head = resistor(cell, "rhigh", 0.5, GATE_BIAS, RESISTORS_X, plate - 0.25, rotation=90)
    via(cell, "Metal1", "Metal5", *bias_head)
    via(cell, "Metal1", "Metal2", *vgf_head, 1, 1)
    rect(cell, "Metal2", 0, vgf_head[1] - 0.1, vgf_head[0], vgf_head[1] + 0.1)

    levels = {"vsink": vsink_head[1], "vdd": vdd_head[1], "vgf": vgf_head[1], "vss": SINK_Y - 1.05}
    lanes = {"out": out_x, "fb_i": fb_head[0], "fb_o": feedback_x}
    x_pin = RESISTORS_X + COUPLING / 2
    return cell, levels, lanes, x_pin


def draw(layout):
    """Both followers about a central column of the shared bias and supply lanes."""
    cell = layout.create_cell("lna_follower")
    half, levels, lanes, x_pin = side(layout)
    box = half.dbbox()
    middle = box.right
    place(cell, half, middle, 0)
    place(cell, half, middle, 0, rotation=180, mirror=True)
    height = box.top

    # shared lanes down to the bottom edge
    pins = {}
    for net, x in LANES.items():
        if net == "vss":
            via(cell, "Metal1", "Metal3", middle + x, levels[net])
        else:
            via(cell, "Metal2", "Metal3", middle + x, levels[net], 1, 1)
        rect(cell, "Metal3", middle + x - 0.15, 0, middle + x + 0.15, levels[net])
        pins[net] = [edge_pin("Metal3", middle + x - 0.15, 0, middle + x + 0.15, EDGE_PIN)]

    for suffix, sign in (("_n", 1), ("_p", -1)):
        for net, x in lanes.items():
            centre = middle + sign * x
            pins[net + suffix] = [edge_pin("Metal3", centre - 0.15, 0, centre + 0.15, EDGE_PIN)]
        centre = middle + sign * x_pin
        rect(cell, "TopMetal1", centre - 1.0, height - 2.5, centre + 1.0, height)
        pins["x" + suffix] = [edge_pin("TopMetal1", centre - 1.0, height - 1.64, centre + 1.0, height)]
    return cell, pins
