# ------------------------------------------------------------------------------
# draw.py    Drawing primitives on the kit's PCells
# ------------------------------------------------------------------------------

from pathlib import Path

import pya

LIBRARY = "SG13_dev"
DBU_UM  = 0.001
GRID_NM = 5

LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "Metal2":  (10, 0),
    "pSD":     (14, 0),
    "Via1":    (19, 0),
    "Via2":    (29, 0),
    "Metal3":  (30, 0),
    "NWell":   (31, 0),
    "Via3":    (49, 0),
    "Metal4":  (50, 0),
    "Via4":    (66, 0),
    "Metal5":  (67, 0),
}
METALS  = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS    = ("Via1", "Via2", "Via3", "Via4")
PIN     = 2
TEXT    = 25

# Rule values, um
CONT          = 0.16
CONT_POLY     = 0.07
STRAP_ACTIV   = 0.10
CUT           = 0.19
CUT_SPACE     = 0.22
ENDCAP        = 0.05
MN_PAD        = 0.38
VIA_END       = CUT / 2 + ENDCAP
WIDE_SPACE    = 0.22
GATE_PAD      = 0.30
NTAP_MIN      = 1.0


# ------------------------------------------------------------------------------
# Layout and coordinates
# ------------------------------------------------------------------------------

def new_layout():
    """An empty layout in nm units, with the kit's device library loaded."""
    if pya.Library.library_by_name(LIBRARY) is None:
        raise RuntimeError(f"KLayout has no {LIBRARY} library: run klayout with the kit's KLAYOUT_PATH")
    layout = pya.Layout()
    layout.dbu = DBU_UM
    return layout


def nm(value):
    """um to database units, refusing anything off the 5 nm grid."""
    units = round(value / DBU_UM)
    if abs(units - value / DBU_UM) > 1e-3 or units % GRID_NM:
        raise ValueError(f"{value} um is off the {GRID_NM} nm grid")
    return units


def snap(value):
    """um rounded to the 5 nm grid."""
    return round(value / DBU_UM / GRID_NM) * GRID_NM * DBU_UM


def layer(cell, name, datatype=None):
    number, default = LAYERS[name]
    return cell.layout().layer(number, default if datatype is None else datatype)


def rect(cell, name, x1, y1, x2, y2, datatype=None):
    """A rectangle in um, corners in any order; returns (x1, y1, x2, y2) sorted."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    cell.shapes(layer(cell, name, datatype)).insert(pya.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    return (x1, y1, x2, y2)


def boxes(cell, name):
    """Distinct boxes of a layer in a cell, in um."""
    found = set()
    for shape in cell.shapes(layer(cell, name)).each():
        if shape.is_box() or shape.is_polygon():
            box = shape.bbox()
            found.add((box.left * DBU_UM, box.bottom * DBU_UM, box.right * DBU_UM, box.top * DBU_UM))
    return sorted(found)


def place(cell, child, x, y):
    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(nm(x), nm(y))))


def pcell(cell, name, params, x, y):
    """One instance of a kit PCell at (x, y); returns the PCell variant."""
    child = cell.layout().create_cell(name, LIBRARY, params)
    if child is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {name}")
    place(cell, child, x, y)
    return child


def microns(value):
    return f"{round(value, 4):g}u"


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

class Mos:
    """A placed MOS PCell: Activ edges, gate fingers and Metal1 strips, in um."""

    def __init__(self, kind, left, bottom, right, top, gates, strips):
        self.kind = kind
        self.left, self.bottom, self.right, self.top = left, bottom, right, top
        self.gates = gates
        self.strips = strips

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


def mos(cell, kind, x, y, w, l, ng=1):
    """An nmos or pmos of total width w at (x, y), its Activ's lower left corner."""
    variant = pcell(cell, kind, {"w": microns(w), "l": microns(l), "ng": str(ng)}, x, y)
    activ = max(boxes(variant, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    gates = sorted({(b[0] + x, b[2] + x) for b in boxes(variant, "GatPoly")})
    strips = sorted({(b[0] + x, b[2] + x) for b in boxes(variant, "Metal1")})
    if len(gates) != ng or len(strips) != ng + 1:
        raise RuntimeError(f"{kind} w={w} l={l} ng={ng}: the PCell drew {len(gates)} gates and {len(strips)} strips")
    return Mos(kind, activ[0] + x, activ[1] + y, activ[2] + x, activ[3] + y, gates, strips)


def gate_contact(cell, device, side="top", x=None, every=False):
    """Poly strap over every finger, Conts and a Metal1 pad or bar beyond the Activ.

    One Cont sits at x (default the middle of the fingers), or with every one
    above each finger, under a bar across them all. The pad's near edge keeps
    the wide-metal space from the ends of the source and drain strips.
    Returns the centre of the pad or bar.
    """
    if every:
        xs = [snap((x1 + x2) / 2) for x1, x2 in device.gates]
    else:
        xs = [snap((device.gates[0][0] + device.gates[-1][1]) / 2) if x is None else x]
    sign = 1 if side == "top" else -1
    edge = device.top if side == "top" else device.bottom
    near = edge + sign * WIDE_SPACE
    far = near + sign * GATE_PAD
    y = (near + far) / 2

    half = CONT / 2 + CONT_POLY
    rect(cell, "GatPoly", min(device.gates[0][0], xs[0] - half), edge + sign * STRAP_ACTIV,
         max(device.gates[-1][1], xs[-1] + half), far)
    for cx in xs:
        rect(cell, "Cont", cx - CONT / 2, y - CONT / 2, cx + CONT / 2, y + CONT / 2)
    rect(cell, "Metal1", xs[0] - GATE_PAD / 2, near, xs[-1] + GATE_PAD / 2, far)
    return (snap((xs[0] + xs[-1]) / 2), y)


def strap(cell, device, strips, side="bottom", width=0.3, gap=WIDE_SPACE):
    """Extend Metal1 strips past the Activ and join them with a bar; returns the bar."""
    sign = 1 if side == "top" else -1
    edge = device.top if side == "top" else device.bottom
    near = edge + sign * gap
    far = near + sign * width
    for x1, x2 in strips:
        rect(cell, "Metal1", x1, edge, x2, far)
    return rect(cell, "Metal1", strips[0][0], near, strips[-1][1], far)


# ------------------------------------------------------------------------------
# Taps, vias and wires
# ------------------------------------------------------------------------------

def tap(cell, kind, x, y, w, l):
    """A ptap1 or ntap1 of w by l um at (x, y); returns its Metal1 box."""
    if kind == "ntap1" and w < NTAP_MIN:
        raise ValueError("an ntap1 must be at least 1 um wide (NBL.a on its buried layer)")
    variant = pcell(cell, kind, {"w": microns(w), "l": microns(l)}, x, y)
    metal = boxes(variant, "Metal1")
    return (min(b[0] for b in metal) + x, min(b[1] for b in metal) + y,
            max(b[2] for b in metal) + x, max(b[3] for b in metal) + y)


def via(cell, x, y, bottom, top, columns=1, rows=1, wires=()):
    """Drawn vias from metal bottom to metal top, centred on (x, y).

    Every metal gets a pad except those named in wires, where a wire of at
    least the cut's width already runs through. End pads only enclose the
    cuts, so they must touch a wire; pads between the ends are grown to the
    minimum metal area.
    """
    first, last = METALS.index(bottom), METALS.index(top)
    pitch = CUT + CUT_SPACE
    width = columns * pitch - CUT_SPACE
    height = rows * pitch - CUT_SPACE
    for level in range(first, last):
        for column in range(columns):
            for row in range(rows):
                cx = x - width / 2 + CUT / 2 + column * pitch
                cy = y - height / 2 + CUT / 2 + row * pitch
                rect(cell, VIAS[level], cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
    for level in range(first, last + 1):
        if METALS[level] in wires:
            continue
        pad_x, pad_y = width / 2 + ENDCAP, height / 2 + ENDCAP
        if first < level < last:
            pad_x, pad_y = max(pad_x, MN_PAD / 2), max(pad_y, MN_PAD / 2)
        rect(cell, METALS[level], x - pad_x, y - pad_y, x + pad_x, y + pad_y)
    return (x, y)


def wire(cell, name, x1, y1, x2, y2, width, extend=None):
    """A straight wire between two centre points, carried past each end.

    The default extension is half the width; a wire that ends on a bare via
    needs VIA_END for the endcap.
    """
    if x1 != x2 and y1 != y2:
        raise ValueError(f"wire on {name} from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
    half = width / 2
    extend = half if extend is None else extend
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    if y1 == y2:
        return rect(cell, name, x1 - extend, y1 - half, x2 + extend, y2 + half)
    return rect(cell, name, x1 - half, y1 - extend, x2 + half, y2 + extend)


# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

def label(cell, name, box, text):
    """A port: a pin box on the metal's pin layer and its name on the text layer."""
    x1, y1, x2, y2 = box
    rect(cell, name, x1, y1, x2, y2, PIN)
    position = pya.Trans(nm(snap((x1 + x2) / 2)), nm(snap((y1 + y2) / 2)))
    cell.shapes(layer(cell, name, TEXT)).insert(pya.Text(text, position))


def write(cell, path):
    """The cell and everything under it as GDS, PCells as plain cells."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    cell.layout().write(str(path), options)
    return path
