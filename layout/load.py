"""lna_load: active inductors, CMFB-held bleeds and the differential shunt, p half west of the axis."""
import sys

import pya
from devices import capacitor, label, new_layout, rect, resistor, tap, transistor, via, wire

# sizes, as in the schematic
INDUCTOR = (20, 0.13, 4)
INDUCTOR_GATE = (0.5, 10)
INDUCTOR_CAP = 5
BLEED = (80, 0.5, 8)
SHUNT = (2, 12.3)

# distances from the axis and heights
INDUCTOR_AT = 10.0
BLEED_AT = 16.0
GATE_RESISTOR_AT = 8.0
X_TRACK = 10.5


def draw(layout):
    cell = layout.create_cell("lna_load")
    pins = {"cmc_i": [], "vdd": []}

    # shunt across the axis, on the load-node track
    shunt_ends = resistor(cell, "rppd", *SHUNT, SHUNT[1] / 2, X_TRACK - SHUNT[0] / 2, rotation=90)
    ties = tap(cell, "ptap1", -2.5, X_TRACK - SHUNT[0] / 2 - 3.0, 5.0, 1)
    via(cell, "Metal1", "Metal4", 0, ties.center().y, 1, 1)
    pins["vss"] = [("Metal4", pya.DBox(-0.2, ties.center().y - 0.2, 0.2, ties.center().y + 0.2))]

    gate_ends = []
    supply_ends = []
    for side, sign, shunt_end in (("p", -1, shunt_ends[1]), ("n", 1, shunt_ends[0])):
        def at(distance, width=0.0):
            return distance if sign > 0 else -distance - width

        # active inductor and bleed, drains on one bus to the north
        inductor_height = INDUCTOR[0] / INDUCTOR[2]
        bleed_height = BLEED[0] / BLEED[2]
        inductor = transistor(cell, "pmos", *INDUCTOR, at(INDUCTOR_AT, 2.22), bleed_height - inductor_height, gate="north")
        bleed = transistor(cell, "pmos", *BLEED, at(BLEED_AT, 7.34), 0, gate="south")
        rect(cell, "Metal1", min(inductor["drain"].left, bleed["drain"].left), bleed["drain"].bottom,
             max(inductor["drain"].right, bleed["drain"].right), bleed["drain"].top)

        # well tie between the two, joined to both sources
        tie = tap(cell, "ntap1", at(13.5, 1.0), 0, 1, inductor["source"].top)
        rect(cell, "Metal1", min(tie.left, bleed["source"].left), bleed["source"].bottom,
             max(tie.right, bleed["source"].right), bleed["source"].top)
        rect(cell, "Metal1", tie.left, bleed["source"].bottom, tie.right, tie.bottom + 0.5)
        rect(cell, "Metal1", min(tie.left, inductor["source"].left), inductor["source"].bottom,
             max(tie.right, inductor["source"].right), inductor["source"].top)
        rect(cell, "NWell", at(INDUCTOR_AT - 0.6), bleed["gate"].bottom - 0.6,
             at(BLEED_AT + 7.34 + 0.6), inductor["gate"].top + 0.6)

        # gate resistor north of the track, its load-node end at the bottom
        gate_resistor_x = at(GATE_RESISTOR_AT, INDUCTOR_GATE[0])
        node_end, gate_end = resistor(cell, "rppd", *INDUCTOR_GATE, gate_resistor_x, X_TRACK + 1.5)

        # gate-source cap over the inductor, vdd on its bottom plate
        cap_x = at(INDUCTOR_AT, INDUCTOR_CAP)
        cap_y = X_TRACK + 4.0
        plate, bottom = capacitor(cell, INDUCTOR_CAP, cap_x, cap_y)
        vdd_x = bleed["source"].left + 0.4 if sign > 0 else bleed["source"].right - 0.4
        via(cell, "Metal1", "Metal5", vdd_x, bleed["source"].center().y, 1, 1)
        wire(cell, "Metal5", [(vdd_x, bleed["source"].center().y), (vdd_x, cap_y + 1.0)], 0.6)
        rect(cell, "Metal5", min(vdd_x, bottom.right - 1.0), cap_y + 0.4, max(vdd_x, bottom.left + 1.0), cap_y + 1.6)

        # inductor gate: strap, gate resistor and cap top plate on Metal2
        ga_x = at(INDUCTOR_AT + 1.8)
        ga_top = gate_end.center().y
        via(cell, "Metal1", "Metal2", ga_x, inductor["gate"].center().y, 1, 1)
        via(cell, "Metal1", "Metal2", gate_end.center().x, ga_top, 1, 1)
        wire(cell, "Metal2", [(ga_x, inductor["gate"].center().y), (ga_x, ga_top), (gate_end.center().x, ga_top)], 0.4)
        plate_y = plate.top + 1.2
        via(cell, "Metal2", "TopMetal1", ga_x, plate_y, 1, 1)
        rect(cell, "TopMetal1", ga_x - 0.95, plate.top - 0.5, ga_x + 0.95, plate_y)

        # load node on a TopMetal1 track from the shunt to the bleed
        drops = [(shunt_end.center().x, X_TRACK), (node_end.center().x, node_end.center().y),
                 (at(INDUCTOR_AT + 0.6), X_TRACK), (at(BLEED_AT + 3.67), X_TRACK)]
        for x, y in drops:
            via(cell, "Metal1", "TopMetal1", x, y, 1, 1)
        ends = sorted((shunt_end.center().x, at(BLEED_AT + 3.67)))
        wire(cell, "TopMetal1", [(ends[0], X_TRACK), (ends[1], X_TRACK)], 1.64)
        pins[f"x_{side}"] = [("TopMetal1", pya.DBox(ends[0], X_TRACK - 0.82, ends[1], X_TRACK + 0.82))]
        gate_ends.append(bleed["gate"])
        supply_ends.append((vdd_x, bleed["source"].center().y))
        pins["vdd"].append(("Metal4", pya.DBox(vdd_x - 0.2, supply_ends[-1][1] - 0.2, vdd_x + 0.2, supply_ends[-1][1] + 0.2)))

    # supplies and bleed gates joined across the axis
    wire(cell, "Metal2", supply_ends, 0.4)
    west, east = gate_ends
    rect(cell, "Metal1", west.left, west.bottom, east.right, west.top)
    pins["cmc_i"] = [("Metal1", pya.DBox(west.left, west.bottom, east.right, west.top))]
    return cell, pins


def main(path):
    layout = new_layout()
    cell, pins = draw(layout)
    for net, shapes in pins.items():
        metal, box = shapes[0]
        label(cell, metal, net, box.center().x, box.center().y)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
