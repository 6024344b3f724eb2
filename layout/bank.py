"""Tuning bank: one bit cell with mirrored p and n halves, placed once for each bit."""
from devices import edge_pin, pcell, place, rect, via

UNIT = 4.6          # cap_cmim side
PITCH = 6.2         # unit pitch, MIM space 1.6
COLUMNS = 4
FINGER = 5.0        # switch finger width
BIAS = (2, 4, 8, 18)  # rhigh segments from the switch node to the inverter, um long
BITS = [(1, 1), (2, 2), (4, 4), (8, 8), (16, 16)]  # units a side and switch fingers

CENTRE = 6.0        # half width of the switch and inverter column
RAIL_VSS, RAIL_VDD = 1.15, 5.05
GATE_IN = 2.9       # inverter gate contacts, and the inv line on Metal4
SWITCH_Y = 6.5      # bottom of the switch diffusion
CONNECT = 8.8       # switch nodes meet the bottom plates here
BIT_HEIGHT = 13.3
INVERTERS = (-5.0, -3.3)
CHANNEL = {"vss": -1.7, "vdd": -0.9, "b0": -0.1, "b1": 0.7, "b2": 1.5, "b3": 2.3, "b4": 3.1}
UNITS_X = 0.9       # first unit column, from the column edge, over the bias line
EDGE_PIN = 1.64


def resistor(cell, length, x, y):
    """A horizontal rhigh 0.5 um wide with its left head at x; returns the two head centres."""
    body = pcell(cell.layout(), "rhigh", w="0.5u", l=f"{length}u")
    place(cell, body, x + 0.43 + length, y, rotation=90)
    return x + 0.15, x + length + 0.71


def half(layout, units):
    """Units, bias line and bottom-plate strap of one side, drawn for the n side."""
    cell = layout.create_cell(f"lna_bank_half_{units}")
    columns = min(units, COLUMNS)
    rows = units // columns
    height = bit_height(units)

    # bias line, 18 um row at the inverter line, short segments at the switch node
    row_a, row_b = GATE_IN - 0.25, CONNECT - 0.25
    inner_a, outer_a = resistor(cell, BIAS[3], 0.3, row_a)
    x, heads = 0.3, []
    for length in BIAS[:3]:
        heads.append(resistor(cell, length, x, row_b))
        x += length + 0.86 + 0.3
    for (_, right), (left, _) in zip(heads, heads[1:]):
        rect(cell, "Metal1", right - 0.13, row_b + 0.1, left + 0.13, row_b + 0.4)
    rect(cell, "Metal1", heads[-1][1] - 0.13, row_b + 0.1, outer_a + 0.13, row_b + 0.4)
    rect(cell, "Metal1", outer_a - 0.13, row_a + 0.1, outer_a + 0.13, row_b + 0.4)
    rect(cell, "Metal1", -0.6, CONNECT - 0.15, heads[0][0] + 0.13, CONNECT + 0.15)
    via(cell, "Metal1", "Metal4", inner_a, GATE_IN)

    # units, centred in the bit, with their own bottom plates joined by narrow Metal5 links
    # and the top plates by TopMetal1 straps, which keeps the plates' load on x and sw small
    bottom = (height - (rows * PITCH - (PITCH - UNIT))) / 2
    unit = pcell(layout, "cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    for row in range(rows):
        y = bottom + row * PITCH
        for column in range(columns):
            x = UNITS_X + column * PITCH
            place(cell, unit, x, y)
            if column:
                rect(cell, "Metal5", x - PITCH + UNIT + 0.6, y - 0.6, x - 0.6, y + 0.4)
        if row:
            rect(cell, "Metal5", UNITS_X - 0.6, y - PITCH + UNIT + 0.6, UNITS_X + 0.4, y - 0.6)
        rect(cell, "TopMetal1", UNITS_X + 1.48, y + 1.48, UNITS_X + (columns - 1) * PITCH + 3.12, y + 3.12)
    rect(cell, "Metal5", -0.85, CONNECT - 0.5, UNITS_X - 0.6, CONNECT + 0.5)
    return cell


def bit_height(units):
    rows = units // min(units, COLUMNS)
    return max(BIT_HEIGHT, rows * PITCH + 0.4)


def inverter(cell, x):
    """An inverter of a 0.5 um NMOS under a 1 um PMOS, gate contact on its left at GATE_IN."""
    layout = cell.layout()
    place(cell, pcell(layout, "nmos", w="0.5u", l="0.13u", ng=1), x, 1.8)
    place(cell, pcell(layout, "pmos", w="1u", l="0.13u", ng=1), x, 3.5)
    rect(cell, "GatPoly", x + 0.34, 2.4, x + 0.47, 3.4)
    rect(cell, "GatPoly", x - 0.1, GATE_IN - 0.15, x + 0.4, GATE_IN + 0.15)
    via(cell, "GatPoly", "Metal1", x - 0.045, GATE_IN, 1, 1)
    rect(cell, "Metal1", x + 0.07, RAIL_VSS - 0.15, x + 0.23, 2.3)
    rect(cell, "Metal1", x + 0.07, 3.5, x + 0.23, RAIL_VDD + 0.15)
    rect(cell, "Metal1", x + 0.58, 1.8, x + 0.74, 4.5)


def switch(cell, fingers):
    """The bit's NMOS switch, even diffusions to sw_p below, odd ones to sw_n above."""
    width = 0.81 + 0.51 * (fingers - 1)
    left = -width / 2
    top = SWITCH_Y + FINGER
    place(cell, pcell(cell.layout(), "nmos", w=f"{FINGER * fingers:g}u", l="0.13u", ng=fingers), left, SWITCH_Y)
    for strip in range(fingers + 1):
        x = left + 0.07 + 0.51 * strip
        if strip % 2:
            rect(cell, "Metal1", x, top, x + 0.16, top + 1.2)
        else:
            rect(cell, "Metal1", x, SWITCH_Y - 0.7, x + 0.16, SWITCH_Y)
    last = left + 0.07 + 0.51 * fingers
    even_end = last if fingers % 2 == 0 else last - 0.51
    rect(cell, "Metal1", -CENTRE + 0.4, SWITCH_Y - 0.7, even_end + 0.16, SWITCH_Y - 0.4)
    rect(cell, "Metal1", left + 0.58, top + 0.9, CENTRE - 0.4, top + 1.2)
    rect(cell, "Metal1", -CENTRE + 0.4, SWITCH_Y - 0.7, -CENTRE + 0.6, CONNECT)
    rect(cell, "Metal1", CENTRE - 0.6, CONNECT, CENTRE - 0.4, top + 1.2)
    for side in (-1, 1):
        via(cell, "Metal1", "Metal5", side * (CENTRE - 0.5), CONNECT)

    # gates joined above the diffusion, contact on the left
    contact = left - 0.35
    rect(cell, "GatPoly", contact - 0.15, top + 0.18, left + 0.47 + 0.51 * (fingers - 1), top + 0.48)
    via(cell, "GatPoly", "Metal2", contact, top + 0.33, 1, 1)
    rect(cell, "Metal1", contact - 0.18, top + 0.18, contact + 0.18, top + 0.48)
    return contact, top + 0.33


def bit(layout, units, fingers):
    """One bit: inverter pair, switch, and the two halves mirrored about x = 0."""
    cell = layout.create_cell(f"lna_bank_bit_{units}")
    first, second = INVERTERS

    # inverter pair and its supply rails
    inverter(cell, first)
    inverter(cell, second)
    place(cell, pcell(layout, "ptap1", w="1u", l="1u"), second + 1.3, 0.8)
    place(cell, pcell(layout, "ntap1", w="1u", l="1u"), second + 1.3, 4.2)
    rect(cell, "NWell", first - 0.31, 3.19, second + 2.54, 5.44)
    rect(cell, "Metal1", first + 0.05, RAIL_VSS - 0.15, -1.3, RAIL_VSS + 0.15)
    rect(cell, "Metal1", first + 0.05, RAIL_VDD - 0.15, -0.55, RAIL_VDD + 0.15)

    # bit input from the left, inv to the second gate and to both bias lines
    rect(cell, "Metal1", -5.7, 0.4, -5.5, GATE_IN + 0.1)
    rect(cell, "Metal1", -5.7, GATE_IN - 0.1, first - 0.1, GATE_IN + 0.1)
    via(cell, "Metal1", "Metal2", -5.6, 0.5, 1, 1)
    rect(cell, "Metal1", first + 0.58, GATE_IN - 0.1, second - 0.1, GATE_IN + 0.1)
    via(cell, "Metal1", "Metal4", -4.0, GATE_IN)
    rect(cell, "Metal4", -CENTRE - 0.8, GATE_IN - 0.15, CENTRE + 0.8, GATE_IN + 0.15)

    # switch gate from the second inverter on Metal2
    contact_x, contact_y = switch(cell, fingers)
    gate_x = second + 0.66
    via(cell, "Metal1", "Metal2", gate_x, GATE_IN, 1, 1)
    rect(cell, "Metal2", gate_x - 0.1, GATE_IN, gate_x + 0.1, contact_y + 0.1)
    rect(cell, "Metal2", min(gate_x, contact_x) - 0.1, contact_y - 0.1, max(gate_x, contact_x) + 0.1, contact_y + 0.1)

    # halves, the p side mirrored
    side = half(layout, units)
    place(cell, side, CENTRE, 0)
    place(cell, side, -CENTRE, 0, rotation=180, mirror=True)
    return cell


def draw(layout):
    """The bank with x_p and x_n at the top edge, the code at the bottom edge and the supplies at both."""
    cell = layout.create_cell("lna_bank")
    middle = CENTRE + max(UNITS_X + (COLUMNS - 1) * PITCH + UNIT + 0.6, BIAS[3] + 1.36)
    y = 0.0
    for index, (units, fingers) in enumerate(BITS):
        place(cell, bit(layout, units, fingers), middle, y)
        x = middle + CHANNEL[f"b{index}"]
        rect(cell, "Metal2", middle - 5.7, y + 0.4, x + 0.15, y + 0.6)
        via(cell, "Metal2", "Metal3", x, y + 0.5, 1, 1)
        rect(cell, "Metal3", x - 0.15, 0, x + 0.15, y + 0.65)
        for net, rail in (("vss", RAIL_VSS), ("vdd", RAIL_VDD)):
            via(cell, "Metal1", "Metal3", middle + CHANNEL[net], y + rail)
        y += bit_height(units)
    height = y

    # supplies up the channel, load-node buses over the first unit column
    for net in ("vss", "vdd"):
        x = middle + CHANNEL[net]
        rect(cell, "Metal3", x - 0.15, 0, x + 0.15, height)
    bus = CENTRE + UNITS_X
    first_row = (bit_height(1) - UNIT) / 2
    for sign in (-1, 1):
        rect(cell, "TopMetal1", middle + sign * (bus + 1.48), first_row + 1.48, middle + sign * (bus + 3.12), height)

    pins = {net: [edge_pin("Metal3", middle + x - 0.15, 0, middle + x + 0.15, 1.0)] for net, x in CHANNEL.items()}
    for net in ("vss", "vdd"):
        x = middle + CHANNEL[net]
        pins[net].append(edge_pin("Metal3", x - 0.15, height - 1.0, x + 0.15, height))
    pins["x_n"] = [edge_pin("TopMetal1", middle + bus + 1.48, height - EDGE_PIN, middle + bus + 3.12, height)]
    pins["x_p"] = [edge_pin("TopMetal1", middle - bus - 3.12, height - EDGE_PIN, middle - bus - 1.48, height)]
    return cell, pins
