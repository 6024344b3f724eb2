"""lna_core: the four core blocks placed and joined, with every port labelled in the top cell."""
import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402
from devices import label, new_layout, place, rect, via, wire, METALS  # noqa: E402
import input as input_block  # noqa: E402
import load as load_block  # noqa: E402

PORTS = ["g_p", "g_n", "s_p", "s_n", "x_p", "x_n", "out_p", "out_n", "b0", "b1", "b2", "b3", "b4",
         "vg", "vcas", "vref", "vbp", "vgf", "vsink", "cmc_o", "cmc_i", "fb_o_p", "fb_i_p", "fb_o_n", "fb_i_n",
         "vdd", "vss"]

# block origins and supply lanes on Metal4, west for vdd and east for vss
LOAD_Y = 17.5
NORTH_GAP = 6.0
VDD_LANE = -31.0
VSS_LANE = 31.0


def placed(instance, pins):
    """A block's pins moved to where its instance sits."""
    shift = instance.dcplx_trans
    return {net: [(metal, shift * box) for metal, box in shapes] for net, shapes in pins.items()}


def centre(pin):
    return pin[1].center().x, pin[1].center().y


def lane(cell, metal, start, end, x):
    """A path from one pin to another through a vertical run at x."""
    (x1, y1), (x2, y2) = start, end
    points = [(x1, y1), (x, y1), (x, y2), (x2, y2)]
    points = [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]]
    wire(cell, metal, points, 0.5 if metal.startswith("Metal") else 2.0)


def reach(cell, pin, metal):
    """A via stack from a pin up or down to metal, unless it is on that metal already."""
    if pin[0] == metal:
        return
    low, high = sorted((pin[0], metal), key=METALS.index)
    via(cell, low, high, *centre(pin), 1, 1)


def draw(layout):
    top = layout.create_cell("lna_core")
    input_cell, input_pins = input_block.draw(layout)
    load_cell, load_pins = load_block.draw(layout)
    input_pins = placed(place(top, input_cell, 0, 0), input_pins)
    load_pins = placed(place(top, load_cell, 0, LOAD_Y), load_pins)

    # load nodes, straight up on TopMetal2
    for net in ("x_p", "x_n"):
        south, north = input_pins[net][0][1], load_pins[net][0][1]
        rect(top, "TopMetal2", south.left, south.bottom, north.right, north.top)

    # supplies
    lane(top, "Metal4", centre(input_pins["vdd"][0]), centre(load_pins["vdd"][0]), VDD_LANE)
    lane(top, "Metal4", centre(input_pins["vss"][0]), centre(load_pins["vss"][0]), VSS_LANE)
    pins = [input_pins, load_pins]

    # bank and follower north of the load, once their modules are in the tree
    north = top.dbbox().top + NORTH_GAP
    for name in ("bank", "follower"):
        if not os.path.exists(os.path.join(os.path.dirname(os.path.abspath(__file__)), f"{name}.py")):
            continue
        block_cell, block_pins = importlib.import_module(name).draw(layout)
        # flipped north to south when its load-node pins face away from the load
        bounds = block_cell.dbbox()
        flip = any(box.center().y > bounds.center().y for _, box in block_pins.get("x_p", []))
        bounds = pya.DCplxTrans(1.0, 0, flip, 0, 0) * bounds
        instance = place(top, block_cell, -bounds.center().x, north - bounds.bottom, mirror=flip)
        block_pins = placed(instance, block_pins)
        north = top.dbbox().top + NORTH_GAP
        for net in ("x_p", "x_n"):
            for pin in block_pins.get(net, [])[:1]:
                reach(top, pin, "TopMetal2")
                start = centre(load_pins[net][1])
                wire(top, "TopMetal2", [start, (start[0], centre(pin)[1]), centre(pin)], 2.0)
        supplies = [block_pins[net][0] for net in ("vdd", "vss")]
        if supplies[0][1].center().x < supplies[1][1].center().x:
            for net, x, pin in (("vdd", VDD_LANE, supplies[0]), ("vss", VSS_LANE, supplies[1])):
                reach(top, pin, "Metal4")
                lane(top, "Metal4", centre(load_pins[net][0]), centre(pin), x)
        else:
            # vdd east of vss: each lane drops to its pin on a Metal3 stub under the other's Metal4
            outward = 1 if supplies[0][1].center().y > bounds.center().y + instance.dcplx_trans.disp.y else -1
            for step, (net, x, pin) in enumerate((("vdd", VDD_LANE, supplies[0]), ("vss", VSS_LANE, supplies[1]))):
                box = pin[1]
                edge = box.top if outward > 0 else box.bottom
                turn = (box.center().x, edge + outward * (0.6 + 0.8 * step))
                rect(top, "Metal3", box.left, edge - outward * 0.5, box.right, turn[1] + outward * 0.15)
                via(top, "Metal3", "Metal4", *turn, 1, 1)
                lane(top, "Metal4", centre(load_pins[net][0]), turn, x)
        pins.append(block_pins)

    # port labels in the top cell
    for port in PORTS:
        found = [shapes[0] for block in pins for net, shapes in block.items() if net == port]
        if found:
            metal, box = found[0]
            label(top, metal, port, box.center().x, box.center().y)
    return top


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])
