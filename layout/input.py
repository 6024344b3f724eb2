"""lna_input: the cascoded input pair in common centroid, its caps and bias resistors, and the CMFB amplifier."""
import sys

import pya
from devices import capacitor, place, rect, resistor, tap, transistor, via, wire, write_block

# input pair and cascode, split into equal units of one column each
PAIR = (35, 0.13, 10)
CASCODE = (25, 0.13, 10)
PATTERN = "ABBAABBA"
COLUMN_PITCH = 7.0
CASCODE_Y = 4.5

# The vcas strap is held 1 um off the drain bus because at the usual 0.2 um it alone
# puts 5 fF on each load node.
VCAS_GAP = 1.0

# passives
DC_BLOCK = 44.7
GATE_SOURCE = 18.2
COMPENSATION = 14
GATE_BIAS = (0.5, 1.85)
CM_SENSE = (0.5, 7.35)

# CMFB amplifier
TAIL = (80, 0.5, 8)
CM_PAIR = (20, 0.2, 4)
MIRROR = (5, 1, 1)

# south tracks on Metal3, one a net
TRACKS = {"gate_p": -2.2, "gate_n": -3.2, "s_p": -4.2, "s_n": -5.2, "d_p": -6.2, "d_n": -7.2, "x_cm": -8.2}
X_TRACK = {"p": 7.5, "n": 11.0}
TOP_EDGE = 14.0

# load-node exits, in line with the bank's load-node bus so one straight TopMetal2 run joins them
X_EXIT = 9.2


def middle(box):
    return box.center().y


def draw(layout):
    cell = layout.create_cell("lna_input")
    pins = {}
    left = -(len(PATTERN) * COLUMN_PITCH - (COLUMN_PITCH - 5.4)) / 2
    columns = [left + COLUMN_PITCH * index for index in range(len(PATTERN))]

    # pair and cascode columns
    spans = {}
    x_taps = {"p": [], "n": []}
    vcas_strap = None
    for x, letter in zip(columns, PATTERN):
        side = "p" if letter == "A" else "n"
        pair = transistor(cell, "nmos", *PAIR, x, 0, gate="south")
        cascode = transistor(cell, "nmos", *CASCODE, x, CASCODE_Y, gate="north", strap_gap=VCAS_GAP)
        for net, box, offset in ((f"gate_{side}", pair["gate"], 0.8), (f"s_{side}", pair["source"], 2.7),
                                 (f"d_{side}", pair["drain"], 4.6)):
            via(cell, "Metal1", "Metal2", x + offset, middle(box), 1, 1)
            wire(cell, "Metal2", [(x + offset, middle(box)), (x + offset, TRACKS[net])], 0.4)
            via(cell, "Metal2", "Metal3", x + offset, TRACKS[net], 1, 1)
            spans.setdefault(net, []).append(x + offset)
        x_taps[side].append((x + 2.7, middle(cascode["drain"])))
        vcas_strap = cascode["gate"]
    vcas = rect(cell, "Metal1", columns[0], vcas_strap.bottom, columns[-1] + 5.4, vcas_strap.top)
    pins["vcas"] = [("Metal1", vcas)]

    # load nodes on thin Metal5 tracks well apart, which couple far less than TopMetal1 side by side
    for x, y in x_taps["p"]:
        via(cell, "Metal1", "Metal5", x, y, 1, 1)
    for x, y in x_taps["n"]:
        via(cell, "Metal1", "Metal3", x, y, 1, 1)
        wire(cell, "Metal3", [(x, y), (x, X_TRACK["n"])], 0.5)
        via(cell, "Metal3", "Metal5", x, X_TRACK["n"], 1, 1)

    # CM sense resistors, load-node end north
    sense = {}
    edge = columns[-1] + 5.4 + 2.0
    for side, x in (("p", -edge - CM_SENSE[0]), ("n", edge)):
        bottom = X_TRACK[side] - 0.28 - CM_SENSE[1]
        south, north = resistor(cell, "rhigh", *CM_SENSE, x, bottom)
        centre = north.center().x
        via(cell, "Metal1", "Metal5", centre, middle(north), 1, 1)
        via(cell, "Metal1", "Metal2", centre, middle(south), 1, 1)
        wire(cell, "Metal2", [(centre, middle(south)), (centre, TRACKS["x_cm"])], 0.4)
        via(cell, "Metal2", "Metal3", centre, TRACKS["x_cm"], 1, 1)
        sense[side] = centre
    exits = {"p": -X_EXIT, "n": X_EXIT}
    for side in "pn":
        ends = [x for x, _ in x_taps[side]] + [sense[side], exits[side]]
        wire(cell, "Metal5", [(min(ends), X_TRACK[side]), (max(ends), X_TRACK[side])], 0.6)
        via(cell, "Metal5", "TopMetal2", exits[side], X_TRACK[side], 1, 1)
        wire(cell, "TopMetal2", [(exits[side], X_TRACK[side]), (exits[side], TOP_EDGE)], 2.0)
        pins[f"x_{side}"] = [("TopMetal2", pya.DBox(exits[side] - 1.0, TOP_EDGE - 2.0, exits[side] + 1.0, TOP_EDGE))]

    # DC blocks and gate-source caps
    row_edge = edge + CM_SENSE[0] + 2.5
    for side, sign in (("p", -1), ("n", 1)):
        near = row_edge if sign > 0 else -row_edge - GATE_SOURCE
        far = row_edge + GATE_SOURCE + 3.0 if sign > 0 else -row_edge - GATE_SOURCE - 3.0 - DC_BLOCK
        top_gs, bottom_gs = capacitor(cell, GATE_SOURCE, near, 0)
        top_dc, bottom_dc = capacitor(cell, DC_BLOCK, far, 0)
        inner = near + 3.0 if sign < 0 else near + GATE_SOURCE - 3.0
        outer = near + GATE_SOURCE - 3.0 if sign < 0 else near + 3.0
        rect(cell, "TopMetal1", inner - 1.0, TRACKS[f"gate_{side}"] - 1.0, inner + 1.0, top_gs.bottom + 0.5)
        via(cell, "Metal3", "TopMetal1", inner, TRACKS[f"gate_{side}"], 1, 1)
        rect(cell, "Metal5", outer - 0.5, TRACKS[f"s_{side}"], outer + 0.5, bottom_gs.bottom + 0.5)
        via(cell, "Metal3", "Metal5", outer, TRACKS[f"s_{side}"], 1, 1)
        tab = far + DC_BLOCK - 3.0 if sign < 0 else far + 3.0
        rect(cell, "Metal5", tab - 0.5, TRACKS[f"gate_{side}"], tab + 0.5, bottom_dc.bottom + 0.5)
        via(cell, "Metal3", "Metal5", tab, TRACKS[f"gate_{side}"], 1, 1)
        spans[f"gate_{side}"] += [inner, tab]
        spans[f"s_{side}"] += [outer]
        pins[f"g_{side}"] = [("TopMetal1", top_dc)]
    spans["x_cm"] = [sense["p"], sense["n"]]

    # gate bias resistors under the tracks, vg joined to the south
    tap_y = TRACKS["x_cm"] - 2.0
    bias_y = tap_y - 3.5
    vg_ends = []
    for side, x in (("p", columns[3] - 0.8), ("n", columns[5] - 0.8)):
        south, north = resistor(cell, "rhigh", *GATE_BIAS, x - GATE_BIAS[0] / 2, bias_y)
        via(cell, "Metal1", "Metal2", x, middle(north), 1, 1)
        wire(cell, "Metal2", [(x, middle(north)), (x, TRACKS[f"gate_{side}"])], 0.4)
        via(cell, "Metal2", "Metal3", x, TRACKS[f"gate_{side}"], 1, 1)
        via(cell, "Metal1", "Metal2", x, middle(south), 1, 1)
        vg_ends.append((x, middle(south)))
        spans[f"gate_{side}"].append(x)
    wire(cell, "Metal2", vg_ends, 0.4)
    pins["vg"] = [("Metal2", pya.DBox(vg_ends[0][0] - 0.2, vg_ends[0][1] - 0.2, vg_ends[1][0] + 0.2, vg_ends[1][1] + 0.2))]

    for net, xs in spans.items():
        wire(cell, "Metal3", [(min(xs) - 0.2, TRACKS[net]), (max(xs) + 0.2, TRACKS[net])], 0.5)
    pins["s_p"] = [("Metal3", pya.DBox(min(spans["s_p"]), TRACKS["s_p"] - 0.25, max(spans["s_p"]), TRACKS["s_p"] + 0.25))]
    pins["s_n"] = [("Metal3", pya.DBox(min(spans["s_n"]), TRACKS["s_n"] - 0.25, max(spans["s_n"]), TRACKS["s_n"] + 0.25))]

    # substrate ties under the pair
    ties = tap(cell, "ptap1", columns[0], tap_y - 0.5, columns[-1] + 5.4 - columns[0], 1)

    # CMFB amplifier: tail with the pair stacked on it, mirror to the east
    tail_x = -3.67
    tail_y = bias_y - 4.0 - 17.3
    tail = transistor(cell, "pmos", *TAIL, tail_x, tail_y, gate="south")
    sense_pair = transistor(cell, "pmos", *CM_PAIR, tail_x, tail_y + 11.0, gate="north")
    reference_pair = transistor(cell, "pmos", *CM_PAIR, tail_x + 7.34 - 2.62, tail_y + 11.0, gate="north")
    rect(cell, "Metal1", tail["drain"].left, tail["drain"].bottom, tail["drain"].right, tail["drain"].top)

    # x_cm down the axis on Metal3 to the sense gate
    x_axis = 0.0 if sense_pair["gate"].left < 0 < sense_pair["gate"].right else sense_pair["gate"].center().x
    wire(cell, "Metal3", [(x_axis, TRACKS["x_cm"]), (x_axis, middle(sense_pair["gate"]))], 0.5)
    via(cell, "Metal1", "Metal3", x_axis, middle(sense_pair["gate"]), 1, 1)

    # well and its tie to vdd
    well_left = tail_x - 3.0
    well = rect(cell, "NWell", well_left, tail["gate"].bottom - 0.6, tail_x + 7.34 + 0.6, sense_pair["gate"].top + 0.6)
    ntie = tap(cell, "ntap1", well_left + 0.6, tail_y, 1, 10)
    rect(cell, "Metal1", ntie.left, tail["source"].bottom, tail["source"].right, tail["source"].top)
    rect(cell, "Metal1", ntie.left, tail["source"].bottom, ntie.right, ntie.top)

    # mirror, diode on the sense side
    mirror_x = well.right + 2.0
    mirror_y = tail_y + 6.0
    diode = transistor(cell, "nmos", *MIRROR, mirror_x, mirror_y, gate="north")
    output = transistor(cell, "nmos", *MIRROR, mirror_x + 3.0, mirror_y, gate="north")
    rect(cell, "Metal1", diode["gate"].left, diode["gate"].bottom, output["gate"].right, diode["gate"].top)
    rect(cell, "Metal1", diode["drain"].left, diode["drain"].bottom, diode["drain"].left + 0.3, diode["gate"].top)
    rect(cell, "Metal1", diode["source"].left, diode["source"].bottom, output["source"].right, diode["source"].top)
    mirror_tie = tap(cell, "ptap1", mirror_x, mirror_y - 3.0, 4.7, 1)
    rect(cell, "Metal1", diode["source"].left, mirror_tie.center().y, diode["source"].left + 0.6, diode["source"].top)

    # dm and cmc_o on Metal2, dm under the drain buses over the pair
    dm_x = sense_pair["drain"].left + 0.4
    dm_y = middle(sense_pair["drain"]) - 2.0
    diode_x = diode["drain"].center().x
    via(cell, "Metal1", "Metal2", dm_x, middle(sense_pair["drain"]), 1, 1)
    via(cell, "Metal1", "Metal2", diode_x, middle(diode["drain"]), 1, 1)
    wire(cell, "Metal2", [(dm_x, middle(sense_pair["drain"])), (dm_x, dm_y), (diode_x - 0.8, dm_y),
                          (diode_x - 0.8, middle(diode["drain"])), (diode_x, middle(diode["drain"]))], 0.4)
    cmc_y = middle(reference_pair["drain"])
    cmc_x = output["drain"].center().x + 1.2
    via(cell, "Metal1", "Metal2", reference_pair["drain"].center().x, cmc_y, 1, 1)
    via(cell, "Metal1", "Metal2", output["drain"].center().x, middle(output["drain"]), 1, 1)
    wire(cell, "Metal2", [(reference_pair["drain"].center().x, cmc_y), (cmc_x, cmc_y),
                          (cmc_x, middle(output["drain"])), (output["drain"].center().x, middle(output["drain"]))], 0.4)

    # compensation cap west of the amplifier, vdd on its bottom plate
    cap_x = well_left - 3.0 - COMPENSATION
    cap_y = tail_y + 14.0 - COMPENSATION
    top_cc, bottom_cc = capacitor(cell, COMPENSATION, cap_x, cap_y)
    vdd_y = middle(tail["source"])
    rect(cell, "Metal5", bottom_cc.right - 0.5, vdd_y - 0.5, ntie.center().x, vdd_y + 0.5)
    via(cell, "Metal1", "Metal5", ntie.center().x, vdd_y, 1, 1)
    cmc_top = cap_y + COMPENSATION + 3.0
    wire(cell, "Metal2", [(cmc_x, cmc_y), (cmc_x, cmc_top)], 0.4)
    via(cell, "Metal2", "Metal4", cmc_x, cmc_top, 1, 1)
    wire(cell, "Metal4", [(cmc_x, cmc_top), (top_cc.center().x, cmc_top)], 0.5)
    via(cell, "Metal4", "TopMetal1", top_cc.center().x, cmc_top, 1, 1)
    rect(cell, "TopMetal1", top_cc.center().x - 1.0, top_cc.top - 0.5, top_cc.center().x + 1.0, cmc_top)
    pins["cmc_o"] = [("Metal4", pya.DBox(cmc_x - 0.25, cmc_top - 0.25, top_cc.center().x, cmc_top + 0.25))]

    # bias pins
    pins["vbp"] = [("Metal1", tail["gate"])]
    pins["vref"] = [("Metal1", reference_pair["gate"])]
    pins["vdd"] = [("Metal4", pya.DBox(ntie.center().x - 0.2, vdd_y - 0.2, ntie.center().x + 0.2, vdd_y + 0.2))]

    # vss: pair ties to the mirror ties
    drop_x = mirror_x + 7.5
    via(cell, "Metal1", "Metal2", drop_x, mirror_tie.center().y, 1, 1)
    rect(cell, "Metal1", mirror_tie.right - 0.5, mirror_tie.bottom, drop_x + 0.3, mirror_tie.top)
    via(cell, "Metal1", "Metal2", drop_x, ties.center().y, 1, 1)
    wire(cell, "Metal2", [(drop_x, mirror_tie.center().y), (drop_x, ties.center().y)], 0.4)
    lane = columns[-1] + 5.4 + 3.8
    rect(cell, "Metal1", ties.right - 0.5, ties.bottom, lane + 0.3, ties.top)
    via(cell, "Metal1", "Metal4", lane, ties.center().y, 1, 1)
    pins["vss"] = [("Metal4", pya.DBox(lane - 0.2, ties.center().y - 0.2, lane + 0.2, ties.center().y + 0.2))]
    return cell, pins


if __name__ == "__main__":
    write_block(draw, sys.argv[1])
