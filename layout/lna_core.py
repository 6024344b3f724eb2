"""lna_core: the four core blocks placed and joined, with every port labelled in the top cell."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import label, new_layout, place, rect, via, wire  # noqa: E402
import bank as bank_block  # noqa: E402
import follower as follower_block  # noqa: E402
import input as input_block  # noqa: E402
import load as load_block  # noqa: E402

PORTS = ["g_p", "g_n", "s_p", "s_n", "x_p", "x_n", "out_p", "out_n", "b0", "b1", "b2", "b3", "b4",
         "vg", "vcas", "vref", "vbp", "vgf", "vsink", "cmc_o", "cmc_i", "fb_o_p", "fb_i_p", "fb_o_n", "fb_i_n",
         "vdd", "vss"]

# load landing height, block gaps and the Metal4 supply lanes up the sides
LOAD_LANDING = 15.5
BANK_GAP = 1.8
FOLLOWER_GAP = 1.0
VDD_LANE = -34.0
VSS_LANE = 34.0


def placed(instance, pins):
    """A block's pins moved to where its instance sits."""
    shift = instance.dcplx_trans
    return {net: [(metal, shift * box) for metal, box in shapes] for net, shapes in pins.items()}


def centre(pin):
    return pin[1].center().x, pin[1].center().y


def lane(cell, start, end, x):
    """A Metal4 path from one point to another through a vertical run at x."""
    (x1, y1), (x2, y2) = start, end
    wire(cell, "Metal4", [(x1, y1), (x, y1), (x, y2), (x2, y2)], 0.5)


def stub(cell, pin, y):
    """A Metal3 stub from a pin's edge out to a via onto Metal4 at height y."""
    box = pin[1]
    x = box.center().x
    rect(cell, "Metal3", box.left, min(y - 0.15, box.top), box.right, max(y + 0.15, box.bottom))
    via(cell, "Metal3", "Metal4", x, y, 1, 1)
    return x, y


def mirrored(parent, cell, bottom):
    """Place a block turned upside down, centred on the axis, with its lower edge at bottom."""
    bounds = cell.dbbox()
    return place(parent, cell, -bounds.center().x, bottom + bounds.top, mirror=True)


def draw(layout):
    top = layout.create_cell("lna_core")
    blocks = [block.draw(layout) for block in (input_block, load_block, bank_block, follower_block)]
    (input_cell, input_pins), (load_cell, load_pins), (bank_cell, bank_pins), (follower_cell, follower_pins) = blocks

    # input, and the load upside down with its load-node landings just north of the input's exits
    input_pins = placed(place(top, input_cell, 0, 0), input_pins)
    landing = load_pins["x_n"][0][1]
    load_pins = placed(place(top, load_cell, 0, LOAD_LANDING + landing.center().y, mirror=True), load_pins)
    load_top = top.dbbox().top

    # bank and follower upside down, load-node edges facing south
    bank_pins = placed(mirrored(top, bank_cell, load_top + BANK_GAP), bank_pins)
    follower_pins = placed(mirrored(top, follower_cell, top.dbbox().top + FOLLOWER_GAP), follower_pins)

    # load nodes on one TopMetal2 run from the input over the load to the bank
    # The bank's TopMetal1 bus is carried on into the followers' coupling plates.
    for net in ("x_p", "x_n"):
        south = input_pins[net][0][1]
        bus = bank_pins[net][0][1]
        pin = follower_pins[net][0][1]
        x = bus.center().x
        via(top, "TopMetal1", "TopMetal2", x, bus.center().y, 1, 1)
        rect(top, "TopMetal2", x - 1.0, south.bottom, x + 1.0, bus.center().y + 1.0)
        rect(top, "TopMetal1", bus.left, bus.bottom, bus.right, pin.top)
        rect(top, "TopMetal1", min(bus.left, pin.left), pin.bottom, max(bus.right, pin.right), pin.top)

    # supply lanes and two Metal4 rows across the load's cap band
    # The vss row passes through the load's substrate tie and the vdd row lies just north of it.
    vss_y = centre(load_pins["vss"][0])[1]
    vdd_y = vss_y + 1.2
    vss_end = stub(top, bank_pins["vss"][1], vss_y)
    vdd_end = stub(top, bank_pins["vdd"][1], vdd_y)
    lane(top, centre(input_pins["vss"][0]), vss_end, VSS_LANE)
    lane(top, centre(input_pins["vdd"][0]), vdd_end, VDD_LANE)
    load_vdd = centre(load_pins["vdd"][0])
    wire(top, "Metal4", [load_vdd, (VDD_LANE, load_vdd[1])], 0.5)
    for net, x, y in (("vdd", VDD_LANE, vdd_y), ("vss", VSS_LANE, vss_y)):
        pin = follower_pins[net][0]
        via(top, "Metal3", "Metal4", *centre(pin), 1, 1)
        lane(top, (x, y), centre(pin), x)

    # port labels in the top cell
    pins = [input_pins, load_pins, bank_pins, follower_pins]
    ports = {}
    for port in PORTS:
        metal, box = next(shapes[0] for block in pins for net, shapes in block.items() if net == port)
        label(top, metal, port, box.center().x, box.center().y)
        ports[port] = (metal, box)
    return top, ports


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])
