# ------------------------------------------------------------------------------
# trim_dac.py    Trim DAC layout: unit array, switches and inverters
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import VIA_END, gate_contact, label, mos, new_layout, rect, strap, tap, via, wire, write

ROOT = Path(__file__).resolve().parent.parent

# Common-centroid plan of the core, top row first: bits 0 to 4, r for the
# reference diode XMpr, d for a dummy. A ring of dummies goes around it.
PLAN = """
    d 4 2 r d 4 4 3 d
    r r 4 r r 4 r r r
    r 3 3 r 4 3 2 1 r
    4 r 4 r 0 r 4 r 4
    d 1 2 3 4 r 3 3 r
    r r r 4 r r 4 r d
    d 3 4 4 r r 2 4 d
"""
NETS  = {"0": "n0", "1": "n1", "2": "n2", "3": "n3", "4": "n4", "r": "pg"}
ORDER = ("pg", "n0", "n1", "n2", "n3", "n4")

# Devices as in the schematic, um
UNIT      = 1.0
L_MIN     = 0.13
L_REF     = 0.2
W_REF     = 0.33
SWITCHES  = ((1, 1), (1, 1), (2, 1), (4, 2), (8, 4))
INVERTER  = (1.0, 0.5)
SMALL     = 0.5
HOLD      = 1.0

# Unit array, um from a unit's Activ corner
PITCH_X   = 2.0
PITCH_Y   = 2.6
ARRAY_Y   = 6.8
RAIL      = (-0.52, -0.22)
DRAIN_VIA = 0.53
TRACKS    = {"pg": 1.37, "n4": 0.95, "n3": 0.53, "n2": 0.11, "n1": -0.31, "n0": -0.73}
WELL_TOP  = 1.6

# Periphery, um; y = 0 is the lower edge of the NWell
SLICE     = 3.6
SOURCE_X  = 0.15
DRAIN_X   = 0.66
PMOS_Y    = 0.7
NMOS_Y    = -0.7
VDD_RAIL  = (1.92, 2.22)
SWITCH_Y  = 2.96
IOUT_Y    = 3.46
PTAP_Y    = -1.83
HOLD_Y    = -3.2
CHAIN_Y   = -2.7
IOUT_X    = 3.0
PIN_Y     = -4.0

# Taps, spines and buses, um
NTAP_X    = (-1.5, 22.2)
SPINE_X   = 22.0
BUS_Y     = 5.8
PITCH_M   = 0.43
TRACK     = 0.2
BUS       = 0.3


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def plan():
    """Symbol of every unit by (column, row), the dummy ring included."""
    rows = [line.split() for line in PLAN.strip().splitlines()][::-1]
    columns = len(rows[0]) + 2
    units = {}
    for row in range(len(rows) + 2):
        for column in range(columns):
            inside = 0 < row <= len(rows) and 0 < column < columns - 1
            units[column, row] = rows[row - 1][column - 1] if inside else "d"

    centre = ((columns - 1) / 2, (len(rows) + 1) / 2)
    for symbol, net in NETS.items():
        placed = [key for key, value in units.items() if value == symbol]
        expected = 25 if net == "pg" else 2 ** int(symbol)
        offset = [sum(key[i] - centre[i] for key in placed) for i in (0, 1)]
        if len(placed) != expected or offset != [0, 0]:
            raise ValueError(f"plan: {net} has {len(placed)} units, centroid off by {offset}")
    return units


def spine_x(net):
    return SPINE_X + ORDER.index(net) * PITCH_M


def bus_y(net):
    return BUS_Y + ORDER.index(net) * PITCH_M


def centre(strip):
    return (strip[0] + strip[1]) / 2


# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------

def draw_array(cell, units, left, right):
    columns = max(key[0] for key in units) + 1
    rows = max(key[1] for key in units) + 1

    for row in range(rows):
        y = ARRAY_Y + row * PITCH_Y
        rect(cell, "Metal1", left, y + RAIL[0], right, y + RAIL[1])
        if 0 < row < rows - 1:
            for net in ORDER:
                wire(cell, "Metal3", PITCH_X, y + TRACKS[net], spine_x(net), y + TRACKS[net], TRACK, VIA_END)

        for column in range(columns):
            x = column * PITCH_X
            unit = mos(cell, "pmos", x, y, UNIT, UNIT)
            gate_x, gate_y = gate_contact(cell, unit)
            source, drain = unit.sources[0], unit.drains[0]
            rect(cell, "Metal1", source[0], y + RAIL[1], source[1], y)

            # dummy: gate, source and drain on the rail
            if units[column, row] == "d":
                rect(cell, "Metal1", drain[0], y + RAIL[1], drain[1], y)
                rect(cell, "Metal1", source[0], y + UNIT, source[1], gate_y + 0.15)
                rect(cell, "Metal1", source[0], gate_y - 0.15, gate_x, gate_y + 0.15)
                continue

            # gate to the pg track, drain to its own net's track
            net = NETS[units[column, row]]
            via(cell, gate_x, gate_y, "Metal1", "Metal3", wires=("Metal3",))
            via(cell, centre(drain), y + DRAIN_VIA, "Metal1", "Metal2")
            wire(cell, "Metal2", centre(drain), y + TRACKS["n0"], centre(drain), y + TRACKS["pg"], TRACK, VIA_END)
            via(cell, centre(drain), y + TRACKS[net], "Metal2", "Metal3", wires=("Metal2", "Metal3"))

    # one Metal2 spine a net, from its channel bus to the top core row
    for net in ORDER:
        x = spine_x(net)
        wire(cell, "Metal2", x, bus_y(net), x, ARRAY_Y + (rows - 2) * PITCH_Y + TRACKS[net], TRACK, VIA_END)
        via(cell, x, bus_y(net), "Metal2", "Metal3", wires=("Metal2", "Metal3"))
        for row in range(1, rows - 1):
            via(cell, x, ARRAY_Y + row * PITCH_Y + TRACKS[net], "Metal2", "Metal3", wires=("Metal2", "Metal3"))


# ------------------------------------------------------------------------------
# Periphery
# ------------------------------------------------------------------------------

def rise(cell, x, y, net):
    """A Metal2 wire from a Via1 at (x, y) up to the channel bus of net."""
    via(cell, x, y, "Metal1", "Metal2")
    wire(cell, "Metal2", x, y, x, bus_y(net), TRACK, VIA_END)
    via(cell, x, bus_y(net), "Metal2", "Metal3", wires=("Metal2", "Metal3"))


def drop(cell, x, y, port):
    """A Metal2 wire from a Via1 at (x, y) down to a port on the lower edge."""
    via(cell, x, y, "Metal1", "Metal2")
    wire(cell, "Metal2", x, y, x, PIN_Y + TRACK / 2, TRACK)
    label(cell, "Metal2", (x - TRACK / 2, PIN_Y, x + TRACK / 2, PIN_Y + 0.4), port)


def draw_reference(cell, ptap_top):
    enable = mos(cell, "pmos", 0, PMOS_Y, SMALL, L_MIN)
    source = enable.sources[0]
    rect(cell, "Metal1", source[0], enable.top, source[1], VDD_RAIL[1])
    drop(cell, *gate_contact(cell, enable, "bottom", x=SOURCE_X), "en")

    # shifted left so that both drains sit under one pg wire
    reference = mos(cell, "nmos", -0.07, NMOS_Y - W_REF, W_REF, L_REF)
    source = reference.sources[0]
    rect(cell, "Metal1", source[0], ptap_top, source[1], reference.bottom)
    drop(cell, *gate_contact(cell, reference, "top", x=1.2), "vb1")

    via(cell, DRAIN_X, (enable.bottom + enable.top) / 2, "Metal1", "Metal2")
    rise(cell, DRAIN_X, (reference.bottom + reference.top) / 2, "pg")


def draw_bit(cell, bit, ptap_top, ptap_bottom):
    x = (bit + 1) * SLICE
    code_x, cb_x = x + SOURCE_X, x + DRAIN_X

    # series switch
    width, fingers = SWITCHES[bit]
    switch = mos(cell, "pmos", x, SWITCH_Y, width, L_MIN, fingers)
    _, switch_y = gate_contact(cell, switch, "bottom", x=cb_x)
    via(cell, cb_x, switch_y, "Metal1", "Metal2")
    bar = strap(cell, switch, switch.sources, "top")
    rise(cell, code_x, (bar[1] + bar[3]) / 2, f"n{bit}")
    for drain in switch.drains:
        via(cell, centre(drain), IOUT_Y, "Metal1", "Metal3", wires=("Metal3",))

    # inverter, gates joined across the well edge
    upper = mos(cell, "pmos", x, PMOS_Y, INVERTER[0], L_MIN)
    lower = mos(cell, "nmos", x, NMOS_Y - INVERTER[1], INVERTER[1], L_MIN)
    _, upper_y = gate_contact(cell, upper, "bottom", x=code_x)
    _, lower_y = gate_contact(cell, lower, "top", x=code_x)
    rect(cell, "Metal1", code_x - 0.15, lower_y, code_x + 0.15, upper_y)
    drop(cell, code_x, 0, f"code{bit}")
    rect(cell, "Metal1", upper.sources[0][0], upper.top, upper.sources[0][1], VDD_RAIL[1])
    rect(cell, "Metal1", lower.sources[0][0], ptap_top, lower.sources[0][1], lower.bottom)
    via(cell, cb_x, (upper.bottom + upper.top) / 2, "Metal1", "Metal2")
    via(cell, cb_x, (lower.bottom + lower.top) / 2, "Metal1", "Metal2")

    # code-0 hold device, its drain on the next slice's source
    hold = mos(cell, "nmos", x, HOLD_Y, HOLD, L_MIN)
    _, hold_y = gate_contact(cell, hold, "bottom", x=cb_x)
    via(cell, cb_x, hold_y, "Metal1", "Metal2")
    wire(cell, "Metal2", cb_x, hold_y, cb_x, switch_y, TRACK)
    if bit == 0:
        rect(cell, "Metal1", hold.sources[0][0], hold.top, hold.sources[0][1], ptap_bottom)
    if bit < len(SWITCHES) - 1:
        wire(cell, "Metal1", centre(hold.drains[0]), CHAIN_Y, x + SLICE + SOURCE_X, CHAIN_Y, TRACK)
    else:
        wire(cell, "Metal1", centre(hold.drains[0]), CHAIN_Y, x + IOUT_X, CHAIN_Y, TRACK)
        via(cell, x + IOUT_X, CHAIN_Y, "Metal1", "Metal2")
        wire(cell, "Metal2", x + IOUT_X, CHAIN_Y, x + IOUT_X, IOUT_Y, TRACK, VIA_END)
        via(cell, x + IOUT_X, IOUT_Y, "Metal2", "Metal3", wires=("Metal2", "Metal3"))


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("trim_dac")
    units = plan()
    top = ARRAY_Y + max(key[1] for key in units) * PITCH_Y + WELL_TOP

    # well and taps
    rect(cell, "NWell", NTAP_X[0] - 0.25, 0, NTAP_X[1] + 1.25, top)
    left = tap(cell, "ntap1", NTAP_X[0], 0.25, 1.0, top - 0.5)
    right = tap(cell, "ntap1", NTAP_X[1], 0.25, 1.0, top - 0.5)
    ptap = tap(cell, "ptap1", NTAP_X[0], PTAP_Y, NTAP_X[1] + 1.0 - NTAP_X[0], 0.3)
    rect(cell, "Metal1", left[0], VDD_RAIL[0], right[2], VDD_RAIL[1])

    draw_array(cell, units, left[0], right[2])
    draw_reference(cell, ptap[3])
    for bit in range(len(SWITCHES)):
        draw_bit(cell, bit, ptap[3], ptap[1])

    # channel buses and the iout bus
    for net in ORDER:
        start = DRAIN_X if net == "pg" else (int(net[1]) + 1) * SLICE + SOURCE_X
        wire(cell, "Metal3", start, bus_y(net), spine_x(net), bus_y(net), TRACK, VIA_END)
    iout = wire(cell, "Metal3", SLICE + DRAIN_X, IOUT_Y, spine_x(ORDER[-1]), IOUT_Y, BUS, VIA_END)

    # ports
    label(cell, "Metal3", (iout[2] - 0.4, iout[1], iout[2], iout[3]), "iout")
    label(cell, "Metal1", (left[0], 10.0, left[2], 11.0), "vdd")
    label(cell, "Metal1", (ptap[0], ptap[1], ptap[0] + 1.0, ptap[3]), "vss")
    return cell


if __name__ == "__main__":
    layout = new_layout()
    print(write(draw(layout), ROOT / "build" / "gds" / "trim_dac.gds"))
