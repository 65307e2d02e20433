# ------------------------------------------------------------------------------
# lna_core.py    LNA core layout: signal path, bias and trim DAC
# ------------------------------------------------------------------------------

import os
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pya

import trim_dac
from draw import (CUT, CUT_SPACE, ENDCAP, VIA_END, gate_contact, label, mos, new_layout, place,
                  rect, snap, tap, via, wire, write)

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Devices as in the schematic, and the lower left corner of each Activ, um
#           kind    w      l     ng    x       y
DEVICES = {
    "M1":    ("nmos", 48,    0.15, 24,   114.1,  6.22),
    "M2":    ("nmos", 1536,  0.13, 192,  45.6,   12.7),
    "MB":    ("nmos", 0.4,   0.15, 1,    129.1,  7.82),
    "Men1f": ("nmos", 2,     0.13, 1,    44.0,   26.5),
    "Men1":  ("nmos", 2,     0.13, 1,    47.0,   26.5),
    "MN2":   ("nmos", 0.5,   0.2,  1,    50.0,   26.5),
    "MC2":   ("nmos", 6.4,   0.13, 1,    53.0,   26.5),
    "MC1":   ("nmos", 1,     0.2,  1,    56.0,   26.5),
    "Menn":  ("nmos", 0.5,   0.13, 1,    59.0,   26.5),
    "Moff1": ("nmos", 1,     0.13, 1,    62.0,   26.5),
    "Moff3": ("nmos", 1,     0.13, 1,    65.0,   26.5),
    "Moffc": ("nmos", 1,     0.13, 1,    68.0,   26.5),
    "Mfn1":  ("nmos", 0.5,   0.13, 1,    71.0,   26.5),
    "Mfn2":  ("nmos", 0.5,   0.13, 1,    74.0,   26.5),
    "MN2l":  ("nmos", 1,     0.2,  2,    145.0,  26.5),
    "Mlp":   ("nmos", 2,     0.13, 1,    149.0,  26.5),
    "MP3":   ("pmos", 80,    2.0,  16,   2.0,    41.1),
    "MP4":   ("pmos", 80,    2.0,  16,   41.5,   41.1),
    "MP1":   ("pmos", 24,    0.5,  6,    82.0,   41.1),
    "MP2":   ("pmos", 24,    0.5,  6,    88.5,   41.1),
    "Menp":  ("pmos", 1,     0.13, 1,    97.0,   41.1),
    "Moffq": ("pmos", 1,     0.13, 1,    100.0,  41.1),
    "Moffp": ("pmos", 1,     0.13, 1,    103.0,  41.1),
    "Mfp1":  ("pmos", 1,     0.13, 1,    106.0,  41.1),
    "Mfp2":  ("pmos", 1,     0.13, 1,    107.5,  41.1),
}

# M3 and MD in common centroid: m for an M3 unit, d for MD, x for a dummy
PLAN      = "x mdmdmmdmdmmdmdmmdmdm mdmdmmdmdmmdmdmmdmdm x"
UNIT      = (8, 0.13, 2)
UNIT_X    = 33.0
UNIT_Y    = 4.2
UNIT_STEP = 1.8
ROWS      = {"s": 0.5, "vss": 1.2, "vb3": 1.9, "x": 2.45}
ROW       = 0.4

# Signal wiring, um
STRAP_X   = 25.5
STRAP     = (0.6, 2.4)
S_BAR     = (3.0, 6.0)
X_BAR     = (9.2, 12.2)
D_BAR     = (21.7, 24.7)
S_DROP    = (109.1, 112.1)
D_DROP    = (160.8, 163.8)
G1_X      = 113.1
VB3_X     = 28.0
VCAS_X    = 29.5
VSS_X     = 31.5
VB1_X     = 133.1
EDGE      = 166.3
VIA_RUN   = 1.8
LINE      = 0.5
TRACK     = 0.2

# Bias channel and rails, um
PTAP_Y    = (25.2, 25.8)
TRACKS    = ("vb3", "vcas", "nc", "pc", "vb1", "enb", "en", "p1", "n1", "iref", "lp", "enf", "n1f", "nl")
TRACK_Y   = 34.0
PITCH     = 0.6
DRAIN_BAR = 1.1
NTAP_Y    = (47.0, 49.0)
WELL      = (0.05, 40.3, EDGE, 49.3)
LP_X      = 165.2
LP_Y      = (0.0, 0.4)

# MR, MN1 and MN1f in one row of 1 um units: r for MR, n for MN1, f for MN1f,
# x for a dummy. The row is a palindrome, so each device sits on its centre.
MIRROR       = "x rfrnrfrfrfrnfr rfnrfrfrfrnrfr x"
MIRROR_UNIT  = (1, 1.0, 1)
MIRROR_AT    = (78.0, 26.5)
MIRROR_STEP  = 2.0
MIRROR_ROW   = 0.3

# Drain net and units of each symbol, its drain row above the gate bar, and the
# x of the row's Metal4 line from the array's left edge, um
#                 net     units  row   line
MIRROR_NETS  = {
    "r":         ("iref", 14,    0.0,  60.5),
    "n":         ("n1",   4,     0.6,  -0.6),
    "f":         ("n1f",  10,    1.2,  -1.8),
}

# Trim DAC corner and pins, in the DAC's own um
DAC_AT    = (1.75, 4.0)
DAC_PINS  = {"en": 0.15, "vb1": 1.2, "code0": 3.75, "code1": 7.35, "code2": 10.95,
             "code3": 14.55, "code4": 18.15}
DAC_PIN_Y = (-4.0, -3.6)
DAC_IOUT  = (24.295, 3.46)
DAC_VDD   = (-1.42, -0.58, 26.0)
DAC_VSS   = (23.0, -1.81, -1.55)

reach = defaultdict(list)


def centre(strip):
    return snap((strip[0] + strip[1]) / 2)


def middle(unit):
    return snap((unit.bottom + unit.top) / 2)


def device(cell, name):
    kind, w, l, ng, x, y = DEVICES[name]
    return mos(cell, kind, x, y, w, l, ng)


def column(cell, strip, y1, y2, wires=()):
    """A Via1 column along a strip, as many cuts as fit between y1 and y2."""
    rows = int((y2 - y1 - 2 * ENDCAP + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-6)
    via(cell, centre(strip), snap((y1 + y2) / 2), "Metal1", "Metal2", rows=rows, wires=wires)


def finger(cell, strip, y1, y2, bar):
    """Via1 column on a strip and a Metal2 finger from it into a bar."""
    column(cell, strip, y1, y2, wires=("Metal2",))
    rect(cell, "Metal2", centre(strip) - 0.145, min(y1, bar), centre(strip) + 0.145, max(y2, bar))


def track_y(net):
    return TRACK_Y + TRACKS.index(net) * PITCH


def riser(cell, x, y, net):
    """Via1 at (x, y), Metal2 to the net's channel track, Via2 onto it."""
    via(cell, x, y, "Metal1", "Metal2")
    wire(cell, "Metal2", x, y, x, track_y(net), TRACK, VIA_END)
    via(cell, x, track_y(net), "Metal2", "Metal3", wires=("Metal2", "Metal3"))
    reach[net].append(x)


def line(cell, x, bottom, net):
    """A Metal4 line from bottom up to the net's channel track."""
    wire(cell, "Metal4", x, bottom + LINE / 2, x, track_y(net), LINE)
    via(cell, x, track_y(net), "Metal3", "Metal4", wires=("Metal3", "Metal4"))
    reach[net].append(x)


def lift(cell, x, y, net):
    """A via stack at (x, y) and a Metal4 line to the net's channel track.

    Metal2 risers cannot reach the tracks above the PMOS drain bars, so the
    nets of those tracks leave the NMOS row on Metal4.
    """
    via(cell, x, y, "Metal1", "Metal4")
    line(cell, x, y - LINE / 2, net)


def port(cell, metal, x1, x2, y1, y2, name):
    rect(cell, metal, x1, y1, x2, y2)
    label(cell, metal, (x1, y1, x2, y2), name)


# ------------------------------------------------------------------------------
# Signal path
# ------------------------------------------------------------------------------

def draw_array(cell):
    """M3 and MD units on Metal2 rows over their Activ; M3 drains rise to X."""
    units = PLAN.replace(" ", "")
    y = UNIT_Y
    pads = []
    for index, symbol in enumerate(units):
        unit = mos(cell, "nmos", UNIT_X + index * UNIT_STEP, y, *UNIT)
        drain = unit.drains[0]
        if symbol == "m":
            pads.append(gate_contact(cell, unit, "bottom", x=centre(drain)))
            for source in unit.sources:
                via(cell, centre(source), y + ROWS["s"], "Metal1", "Metal2", wires=("Metal2",))
            finger(cell, drain, y + ROWS["x"], unit.top - 0.1, X_BAR[0])
            continue

        # MD and dummies: gate on the drain, sources on vss
        _, pad_y = gate_contact(cell, unit, "top", x=centre(drain))
        rect(cell, "Metal1", drain[0], unit.top, drain[1], pad_y)
        row = "vb3" if symbol == "d" else "vss"
        via(cell, centre(drain), y + ROWS[row], "Metal1", "Metal2", wires=("Metal2",))
        for source in unit.sources:
            via(cell, centre(source), y + ROWS["vss"], "Metal1", "Metal2", wires=("Metal2",))

    wire(cell, "Metal2", UNIT_X, y + ROWS["s"], S_DROP[0], y + ROWS["s"], ROW, 0)
    wire(cell, "Metal2", VSS_X, y + ROWS["vss"], unit.right, y + ROWS["vss"], ROW)
    wire(cell, "Metal2", VB3_X, y + ROWS["vb3"], unit.right, y + ROWS["vb3"], ROW)

    # g3 bar under the M3 units, and its pin straight down
    pad_y = pads[0][1]
    rect(cell, "Metal1", pads[0][0] - 0.15, pad_y - 0.15, pads[-1][0] + 0.15, pad_y + 0.15)
    g3_x = pads[len(pads) // 2][0]
    via(cell, g3_x, pad_y, "Metal1", "Metal2")
    wire(cell, "Metal2", g3_x, pad_y, g3_x, 0, 0.3, 0)
    port(cell, "Metal2", g3_x - 0.15, g3_x + 0.15, 0, 0.5, "g3")

    # vss rows to a Metal1 riser from the strap, vb3 row to its line
    rect(cell, "Metal1", VSS_X - 0.15, STRAP[0], VSS_X + 0.15, y + ROWS["vss"] + 0.15)
    via(cell, VSS_X, y + ROWS["vss"], "Metal1", "Metal2", wires=("Metal2",))
    via(cell, VB3_X, y + ROWS["vb3"], "Metal2", "Metal4", wires=("Metal2", "Metal4"))


def draw_signal(cell):
    # vss strap along the lower edge
    strap = tap(cell, "ptap1", STRAP_X, STRAP[0], EDGE - STRAP_X, STRAP[1] - STRAP[0])
    label(cell, "Metal1", (strap[0], strap[1], strap[0] + 2.0, strap[3]), "vss")

    draw_array(cell)

    # M1: sources down to the S bar, drains up to the X bar, gate bar on top
    m1 = device(cell, "M1")
    for source in m1.sources:
        rect(cell, "Metal1", source[0], S_BAR[1], source[1], m1.bottom)
    rect(cell, "Metal1", S_DROP[0], S_BAR[0], m1.sources[-1][1], S_BAR[1])
    for drain in m1.drains:
        finger(cell, drain, m1.bottom + 0.05, m1.top - 0.05, X_BAR[0])
    _, g1_y = gate_contact(cell, m1, "top", every=True)
    rect(cell, "Metal1", G1_X - 0.15, g1_y - 0.15, m1.gates[0][1], g1_y + 0.15)
    via(cell, G1_X, g1_y, "Metal1", "Metal2")
    wire(cell, "Metal2", G1_X, g1_y, G1_X, 0, 0.3, 0)
    port(cell, "Metal2", G1_X - 0.15, G1_X + 0.15, 0, 0.5, "g1")

    # S: wide drop to the lower edge, vias onto the S bar
    rect(cell, "Metal2", S_DROP[0], 0, S_DROP[1], S_BAR[1])
    via(cell, (S_DROP[0] + S_DROP[1]) / 2, (S_BAR[0] + S_BAR[1]) / 2, "Metal1", "Metal2",
        columns=3, rows=6, wires=("Metal1", "Metal2"))
    label(cell, "Metal2", (S_DROP[0], 0, S_DROP[1], 0.5), "s")

    # MB beside M1, diode on its gate pad, to the vb1 line
    mb = device(cell, "MB")
    rect(cell, "Metal1", mb.sources[0][0], STRAP[1] - 0.2, mb.sources[0][1], mb.bottom)
    drain = mb.drains[0]
    pad_x, pad_y = gate_contact(cell, mb, "top", x=centre(drain))
    rect(cell, "Metal1", drain[0], mb.top, drain[1], pad_y)
    rect(cell, "Metal1", pad_x, pad_y - 0.15, VB1_X, pad_y + 0.15)
    via(cell, VB1_X, pad_y, "Metal1", "Metal4", wires=("Metal4",))

    # X bar
    m2 = device(cell, "M2")
    rect(cell, "Metal2", UNIT_X, X_BAR[0], m2.right, X_BAR[1])

    # M2: sources down to X, drains up to D, gate bar on top to the vcas line.
    # Vias sit only at each strip's own end, so that source and drain fingers
    # never run side by side and D couples less to X.
    for source in m2.sources:
        finger(cell, source, m2.bottom + 0.05, m2.bottom + VIA_RUN, X_BAR[1])
    for drain in m2.drains:
        finger(cell, drain, m2.top - VIA_RUN, m2.top - 0.05, D_BAR[0])
    _, vcas_y = gate_contact(cell, m2, "top", every=True)
    rect(cell, "Metal1", VCAS_X - 0.15, vcas_y - 0.15, m2.gates[0][1], vcas_y + 0.15)
    via(cell, VCAS_X, vcas_y, "Metal1", "Metal4", wires=("Metal4",))

    # D bar and its wide drop
    rect(cell, "Metal2", m2.left, D_BAR[0], D_DROP[1], D_BAR[1])
    rect(cell, "Metal2", D_DROP[0], 0, D_DROP[1], D_BAR[1])
    label(cell, "Metal2", (D_DROP[0], 0, D_DROP[1], 0.5), "d")

    # bias lines to the lower edge
    for x, net in ((VB3_X, "vb3"), (VCAS_X, "vcas"), (VB1_X, "vb1")):
        line(cell, x, 0, net)
        label(cell, "Metal4", (x - LINE / 2, 0, x + LINE / 2, 0.5), net)


# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

def switch(cell, name, gate, drain, ptap_top, ntap_bottom):
    """A one-finger device with its source on the rail."""
    unit = device(cell, name)
    source = unit.sources[0]
    if unit.kind == "nmos":
        rect(cell, "Metal1", source[0], ptap_top, source[1], unit.bottom)
        x, y = gate_contact(cell, unit, "top", x=centre(source))
    else:
        rect(cell, "Metal1", source[0], unit.top, source[1], ntap_bottom)
        x, y = gate_contact(cell, unit, "bottom", x=centre(source))
    riser(cell, x, y, gate)
    riser(cell, centre(unit.drains[0]), middle(unit), drain)


def diode(cell, name, net, ptap_top):
    """An NMOS diode: gate pad on the drain, sources to the rail."""
    unit = device(cell, name)
    for source in unit.sources:
        rect(cell, "Metal1", source[0], ptap_top, source[1], unit.bottom)
    drain = unit.drains[0]
    x, y = gate_contact(cell, unit, "top", x=centre(drain))
    rect(cell, "Metal1", drain[0], unit.top, drain[1], y)
    riser(cell, x, y, net)


def mirror(cell, names, nets, drop, ntap_bottom):
    """A PMOS diode and its copy, gate bars joined, the copy's drains on Metal2."""
    first, second = device(cell, names[0]), device(cell, names[1])
    for unit in (first, second):
        for source in unit.sources:
            rect(cell, "Metal1", source[0], unit.top, source[1], ntap_bottom)
    _, y = gate_contact(cell, first, "bottom", every=True)
    gate_contact(cell, second, "bottom", every=True)
    rect(cell, "Metal1", first.gates[-1][0], y - 0.15, second.gates[0][1], y + 0.15)
    for drain in first.drains:
        rect(cell, "Metal1", drain[0], y - 0.15, drain[1], first.bottom)
    riser(cell, drop, y, nets[0])

    bar = second.bottom - DRAIN_BAR
    x = centre(second.drains[-1])
    for drain in second.drains:
        column(cell, drain, second.bottom + 0.05, second.top - 0.05, wires=("Metal2",))
        rect(cell, "Metal2", centre(drain) - 0.145, bar, centre(drain) + 0.145, second.top - 0.05)
    rect(cell, "Metal2", second.drains[0][0] - 0.065, bar - 0.15,
         second.drains[-1][1] + 0.065, bar + 0.15)
    wire(cell, "Metal2", x, bar, x, track_y(nets[1]), TRACK, VIA_END)
    via(cell, x, track_y(nets[1]), "Metal2", "Metal3", wires=("Metal2", "Metal3"))
    reach[nets[1]].append(x)


def draw_mirror(cell, ptap_top):
    """MR, MN1 and MN1f units in one row, gates and MR drains on one Metal2 bar."""
    units = MIRROR.replace(" ", "")
    for symbol, (net, count, _, _) in MIRROR_NETS.items():
        if units.count(symbol) != count:
            raise ValueError(f"mirror plan: {net} has {units.count(symbol)} units, not {count}")

    x0, y0 = MIRROR_AT
    rows = defaultdict(list)
    for index, symbol in enumerate(units):
        unit = mos(cell, "nmos", x0 + index * MIRROR_STEP, y0, *MIRROR_UNIT)
        source, drain = unit.sources[0], unit.drains[0]
        rect(cell, "Metal1", source[0], ptap_top, source[1], unit.bottom)

        # dummy: gate on the drain, both to the rail
        if symbol == "x":
            _, pad_y = gate_contact(cell, unit, "top", x=centre(drain))
            rect(cell, "Metal1", drain[0], ptap_top, drain[1], pad_y)
            continue

        gate_x, bar_y = gate_contact(cell, unit, "top")
        via(cell, gate_x, bar_y, "Metal1", "Metal2", wires=("Metal1", "Metal2"))
        rows["iref"].append(gate_x)
        net, _, row, _ = MIRROR_NETS[symbol]
        rect(cell, "Metal1", drain[0], unit.top, drain[1], bar_y + row)
        via(cell, centre(drain), bar_y + row, "Metal1", "Metal2", wires=("Metal2",))
        rows[net].append(centre(drain))

    # drain rows, each to its track on Metal4
    for net, _, row, drop in MIRROR_NETS.values():
        x, y = x0 + drop, bar_y + row
        wire(cell, "Metal2", min(rows[net] + [x]), y, max(rows[net] + [x]), y, MIRROR_ROW)
        via(cell, x, y, "Metal2", "Metal4", wires=("Metal2",))
        line(cell, x, y - LINE / 2, net)


def draw_bias(cell):
    ptap = tap(cell, "ptap1", VSS_X, PTAP_Y[0], EDGE - VSS_X, PTAP_Y[1] - PTAP_Y[0])
    rect(cell, "Metal1", EDGE - 1.5, STRAP[0] + 0.05, EDGE - 0.24, ptap[3])
    rect(cell, "NWell", *WELL)
    ntap = tap(cell, "ntap1", 0.3, NTAP_Y[0], EDGE - 0.55, NTAP_Y[1] - NTAP_Y[0])
    label(cell, "Metal1", (ntap[0], ntap[1], ntap[0] + 2.0, ntap[3]), "vdd")
    top, bottom = ptap[3] - 0.1, ntap[1] + 0.1

    # reference: pin diode and copies, and the copies' enables
    draw_mirror(cell, top)
    enable = device(cell, "Men1")
    riser(cell, *gate_contact(cell, enable, "top", x=enable.left - 0.4), "en")
    riser(cell, centre(enable.sources[0]), middle(enable), "n1")
    riser(cell, centre(enable.drains[0]), middle(enable), "p1")

    # gate pad further out, so that its Metal4 line clears the source's
    enable = device(cell, "Men1f")
    lift(cell, *gate_contact(cell, enable, "top", x=enable.left - 0.9), "enf")
    lift(cell, centre(enable.sources[0]), enable.bottom + 0.4, "n1f")
    riser(cell, centre(enable.drains[0]), enable.top - 0.4, "p1")

    # cascode bias
    switch(cell, "MN2", "vb1", "pc", top, bottom)
    stack = device(cell, "MC2")
    drain = stack.drains[0]
    x, y = gate_contact(cell, stack, "top", x=centre(drain))
    rect(cell, "Metal1", drain[0], stack.top, drain[1], y)
    riser(cell, x, y, "vcas")
    riser(cell, centre(stack.sources[0]), stack.bottom + 1.0, "nc")
    diode(cell, "MC1", "nc", top)

    # low-power slice of the cascode bias, switched in by lp
    slice_ = device(cell, "MN2l")
    for source in slice_.sources:
        rect(cell, "Metal1", source[0], top, source[1], slice_.bottom)
    riser(cell, *gate_contact(cell, slice_, "top", x=slice_.left - 0.4), "vb1")
    lift(cell, centre(slice_.drains[0]), middle(slice_), "nl")
    switch_ = device(cell, "Mlp")
    lift(cell, *gate_contact(cell, switch_, "top", x=switch_.left - 0.9), "lp")
    lift(cell, centre(switch_.sources[0]), switch_.bottom + 0.4, "nl")
    riser(cell, centre(switch_.drains[0]), switch_.top - 0.4, "pc")

    # power-down
    switch(cell, "Menn", "en", "enb", top, bottom)
    switch(cell, "Moff1", "enb", "vb1", top, bottom)
    switch(cell, "Moff3", "enb", "vb3", top, bottom)
    switch(cell, "Moffc", "enb", "vcas", top, bottom)
    switch(cell, "Menp", "en", "enb", top, bottom)
    switch(cell, "Moffq", "en", "p1", top, bottom)
    switch(cell, "Moffp", "en", "pc", top, bottom)

    # full-mode enable, a NOR of enb and lp
    first, second = device(cell, "Mfn1"), device(cell, "Mfn2")
    for unit in (first, second):
        source = unit.sources[0]
        rect(cell, "Metal1", source[0], top, source[1], unit.bottom)
        lift(cell, centre(unit.drains[0]), middle(unit), "enf")
    riser(cell, *gate_contact(cell, first, "top", x=centre(first.sources[0])), "enb")
    lift(cell, *gate_contact(cell, second, "top", x=second.left - 0.4), "lp")

    # PMOS pair in series, joined at fm by a Metal1 jumper
    upper, lower = device(cell, "Mfp1"), device(cell, "Mfp2")
    source = upper.sources[0]
    rect(cell, "Metal1", source[0], upper.top, source[1], bottom)
    riser(cell, *gate_contact(cell, upper, "bottom", x=centre(source)), "enb")
    rect(cell, "Metal1", upper.drains[0][0], middle(upper) - 0.15, lower.sources[0][1], middle(upper) + 0.15)
    riser(cell, *gate_contact(cell, lower, "bottom", x=centre(lower.sources[0])), "lp")
    riser(cell, centre(lower.drains[0]), middle(lower), "enf")

    # PMOS mirrors
    mirror(cell, ("MP3", "MP4"), ("p1", "vb1"), 10.0, bottom)
    mirror(cell, ("MP1", "MP2"), ("pc", "vcas"), 84.0, bottom)

    # iref pin on the right edge
    reach["iref"].append(EDGE - VIA_END)
    label(cell, "Metal3", (EDGE - 0.5, track_y("iref") - TRACK / 2, EDGE, track_y("iref") + TRACK / 2),
          "iref")

    # lp pin on the lower edge, on a stub long enough for the Metal2 minimum area
    port(cell, "Metal2", LP_X - 0.1, LP_X + 0.1, *LP_Y, "lp")
    wire(cell, "Metal2", LP_X, LP_Y[0], LP_X, 2 * LP_Y[1], TRACK, 0)
    via(cell, LP_X, centre(LP_Y), "Metal2", "Metal4", wires=("Metal2",))
    line(cell, LP_X, LP_Y[0], "lp")


# ------------------------------------------------------------------------------
# Trim DAC
# ------------------------------------------------------------------------------

def draw_dac(cell):
    dac = trim_dac.draw(cell.layout())
    place(cell, dac, *DAC_AT)
    dx, dy = DAC_AT

    # pins on the lower edge, en and vb1 also up to the channel
    for name, x in DAC_PINS.items():
        port(cell, "Metal2", x + dx - 0.1, x + dx + 0.1, DAC_PIN_Y[0] + dy, DAC_PIN_Y[1] + dy, name)
    for name in ("en", "vb1"):
        x, y = DAC_PINS[name] + dx, (DAC_PIN_Y[0] + DAC_PIN_Y[1]) / 2 + dy
        via(cell, x, y, "Metal2", "Metal4", wires=("Metal2",))
        line(cell, x, DAC_PIN_Y[0] + dy, name)

    # iout to the vb3 line, vdd up to the ntap row, vss to the strap
    x, y = DAC_IOUT[0] + dx, DAC_IOUT[1] + dy
    wire(cell, "Metal3", x - 0.4, y, VB3_X, y, 0.3, VIA_END)
    via(cell, VB3_X, y, "Metal3", "Metal4", wires=("Metal3", "Metal4"))
    rect(cell, "Metal1", DAC_VDD[0] + dx, DAC_VDD[2] + dy, DAC_VDD[1] + dx, NTAP_Y[0] + 0.5)
    rect(cell, "Metal1", DAC_VSS[0] + dx - 0.4, DAC_VSS[1] + dy, STRAP_X + 0.5, DAC_VSS[2] + dy)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("lna_core")
    reach.clear()
    draw_signal(cell)
    draw_bias(cell)
    draw_dac(cell)
    for net, xs in reach.items():
        wire(cell, "Metal3", min(xs), track_y(net), max(xs), track_y(net), TRACK, VIA_END)
    return cell


def snapshot(gds, path):
    """A PNG of the layout with the kit's layer colours."""
    view = pya.LayoutView()
    view.load_layout(str(gds), "sg13g2")
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 1200, 460)


if __name__ == "__main__":
    layout = new_layout()
    gds = write(draw(layout), ROOT / "build" / "gds" / "lna_core.gds")
    print(gds)

    # klayout -rd png=PATH also writes a picture
    if "png" in globals():
        snapshot(gds, png)
