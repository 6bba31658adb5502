# SKY130 device drawing

import math

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}

# text and pin purposes of the routing layers
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut size, cut space, and enclosure (all round, one direction) by the layers below and above
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via": (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
VIA_BETWEEN = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

MODELS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}

SD = 0.29            # contacted source or drain between gates
POLY_END = 0.15      # gate end past the diffusion where no bar is
BAR_GAP = 0.22       # diffusion edge to gate bar
BAR = 0.33           # gate bar height, licon plus 0.08 above and below
GATE_METAL = 0.40    # met1 strip over the gate bar, tall enough for a via2 stack
COLUMN_METAL = 0.26  # met1 over a source or drain column, wide enough for via
IMPLANT = 0.125
WELL = 0.18
LVT = 0.18
TAP = 0.29


def snap(value):
    return round(value / 0.005) * 0.005


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(layer(cell, name)).insert(db.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def label(cell, name, text, x1, y1, x2, y2, pin=True):
    """Label a port on a routing layer with its drawing, pin shape and text."""
    layout = cell.layout()
    rect(cell, name, x1, y1, x2, y2)
    if pin:
        cell.shapes(layout.layer(*PINS[name])).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    center = db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))
    cell.shapes(layout.layer(*LABELS[name])).insert(db.DText(text, center))


def cut_array(cell, cut, x1, y1, x2, y2):
    """Fill a box with as many cuts as fit, centred; return their number."""
    size, space = CUTS[cut][0], CUTS[cut][1]
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        return 0
    pitch = size + space
    nx = int(math.floor((x2 - x1 - size) / pitch + 1e-6)) + 1
    ny = int(math.floor((y2 - y1 - size) / pitch + 1e-6)) + 1
    ox = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    oy = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x = ox + i * pitch
            y = oy + j * pitch
            rect(cell, cut, x, y, x + size, y + size)
    return nx * ny


def via(cell, lower, upper, x1, y1, x2, y2):
    """Join two routing layers over a box, with both metals drawn over it."""
    start, stop = STACK.index(lower), STACK.index(upper)
    for below, above in zip(STACK[start:stop], STACK[start + 1:stop + 1]):
        cut = VIA_BETWEEN[below]
        enclosures = CUTS[cut][2:]
        short = max(e[0] for e in enclosures)
        long = max(e[1] for e in enclosures)
        mx, my = (long, short) if x2 - x1 >= y2 - y1 else (short, long)
        rect(cell, below, x1, y1, x2, y2)
        rect(cell, above, x1, y1, x2, y2)
        cut_array(cell, cut, x1 + mx, y1 + my, x2 - mx, y2 - my)


class Mos:
    """Where a drawn multi-finger MOSFET can be reached."""

    def __init__(self, model, w, l, nf, x, y):
        self.model, self.w, self.l, self.nf = model, w, l, nf
        self.x, self.y = x, y
        self.pitch = l + SD
        self.columns = [x + SD / 2 + i * self.pitch for i in range(nf + 1)]
        self.right = x + nf * self.pitch + SD
        self.top = y + w
        bar = (BAR - GATE_METAL) / 2
        self.gate_top = (self.top + BAR_GAP + bar, self.top + BAR_GAP + bar + GATE_METAL)
        self.gate_bottom = (y - BAR_GAP - bar - GATE_METAL, y - BAR_GAP - bar)
        self.gates = {"t": [], "b": []}

    def finger(self, index):
        start = self.x + SD + index * self.pitch
        return start, start + self.l

    def column_metal(self, index):
        cx = self.columns[index]
        return (cx - COLUMN_METAL / 2, self.y, cx + COLUMN_METAL / 2, self.top)


def mosfet(cell, model, w, l, nf, x=0.0, y=0.0, gates=None):
    """Draw nf fingers of width w / nf on one diffusion, sources and drains alternating.

    gates gives each finger's bar, t above or b below; neighbouring fingers on the
    same side share one bar, which gets its own contacts and met1 strip.
    """
    kind, lvt = MODELS[model]
    width = w / nf
    gates = gates or "t" * nf
    mos = Mos(model, width, l, nf, x, y)
    top = y + width

    # diffusion and implants
    rect(cell, "diff", x, y, mos.right, top)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, x - IMPLANT, y - IMPLANT, mos.right + IMPLANT, top + IMPLANT)
    if kind == "p":
        rect(cell, "nwell", x - WELL, y - WELL, mos.right + WELL, top + WELL)
    if lvt:
        low = y - (BAR_GAP + BAR if "b" in gates else POLY_END)
        high = top + (BAR_GAP + BAR if "t" in gates else POLY_END)
        rect(cell, "lvtn", x - LVT, low - LVT, mos.right + LVT, high + LVT)

    # source and drain columns
    for index in range(nf + 1):
        cx = mos.columns[index]
        cut_array(cell, "licon", cx - 0.085, y + 0.08, cx + 0.085, top - 0.08)
        rect(cell, "li", cx - 0.085, y, cx + 0.085, top)
        cut_array(cell, "mcon", cx - 0.085, y + 0.06, cx + 0.085, top - 0.06)
        rect(cell, "met1", *mos.column_metal(index))

    # gate fingers, joined in runs that share a bar
    runs = []
    for index, side in enumerate(gates):
        if runs and runs[-1][0] == side and runs[-1][2] == index - 1:
            runs[-1][2] = index
        else:
            runs.append([side, index, index])
    for side, first, last in runs:
        x1, x2 = mos.finger(first)[0], mos.finger(last)[1]
        bar1 = top + BAR_GAP if side == "t" else y - BAR_GAP - BAR
        bar2 = bar1 + BAR
        for index in range(first, last + 1):
            f1, f2 = mos.finger(index)
            if side == "t":
                rect(cell, "poly", f1, y - POLY_END, f2, bar2)
            else:
                rect(cell, "poly", f1, bar1, f2, top + POLY_END)
        rect(cell, "poly", x1, bar1, x2, bar2)
        c1, c2 = bar1 + 0.08, bar2 - 0.08
        cut_array(cell, "licon", x1 + 0.08, c1, x2 - 0.08, c2)
        rect(cell, "npc", x1 - 0.05, c1 - 0.1, x2 + 0.05, c2 + 0.1)
        rect(cell, "li", x1, c1, x2, c2)
        cut_array(cell, "mcon", x1 + 0.06, c1, x2 - 0.06, c2)
        m1, m2 = mos.gate_top if side == "t" else mos.gate_bottom
        rect(cell, "met1", x1, m1, x2, m2)
        mos.gates[side].append((x1, x2))
    return mos


def tie(cell, mos, column, side):
    """Join a source or drain column to the gate strip on one side (a diode or a dummy)."""
    x1, y1, x2, y2 = mos.column_metal(column)
    m1, m2 = mos.gate_top if side == "t" else mos.gate_bottom
    if side == "t":
        rect(cell, "met1", x1, y2, x2, m2)
    else:
        rect(cell, "met1", x1, m1, x2, y1)
    rect(cell, "met1", x1 - 0.02, m1, x2 + 0.02, m2)


def tap_bar(cell, kind, x1, y1, x2, y2, well=True):
    """Draw a contacted tap strip, p (substrate) or n (well), with li and met1 over it."""
    rect(cell, "tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    if kind == "n" and well:
        rect(cell, "nwell", x1 - WELL, y1 - WELL, x2 + WELL, y2 + WELL)
    along_x = (x2 - x1) >= (y2 - y1)
    if along_x:
        cut_array(cell, "licon", x1 + 0.12, y1 + 0.06, x2 - 0.12, y2 - 0.06)
        rect(cell, "li", x1 + 0.04, y1 + 0.06, x2 - 0.04, y2 - 0.06)
        cut_array(cell, "mcon", x1 + 0.1, y1 + 0.06, x2 - 0.1, y2 - 0.06)
    else:
        cut_array(cell, "licon", x1 + 0.06, y1 + 0.12, x2 - 0.06, y2 - 0.12)
        rect(cell, "li", x1 + 0.06, y1 + 0.04, x2 - 0.06, y2 - 0.04)
        cut_array(cell, "mcon", x1 + 0.06, y1 + 0.1, x2 - 0.06, y2 - 0.1)
    rect(cell, "met1", x1, y1, x2, y2)


def tap_ring(cell, kind, x1, y1, x2, y2, width=TAP, well=True):
    """Draw a tap ring whose outer edge is the given box."""
    tap_bar(cell, kind, x1, y1, x2, y1 + width, well)
    tap_bar(cell, kind, x1, y2 - width, x2, y2, well)
    # Keep the side bars' contacts clear of the corner contacts by a licon space.
    inner1, inner2 = y1 + width + 0.15, y2 - width - 0.15
    for left in (x1, x2 - width):
        rect(cell, "tap", left, y1, left + width, y2)
        rect(cell, "met1", left, y1, left + width, y2)
        rect(cell, "li", left + 0.06, y1 + 0.06, left + width - 0.06, y2 - 0.06)
        cut_array(cell, "licon", left + 0.06, inner1, left + width - 0.06, inner2)
        cut_array(cell, "mcon", left + 0.06, inner1, left + width - 0.06, inner2)
    implant = "psdm" if kind == "p" else "nsdm"
    for left in (x1, x2 - width):
        rect(cell, implant, left - IMPLANT, y1 - IMPLANT, left + width + IMPLANT, y2 + IMPLANT)
    if kind == "n" and well:
        for left in (x1, x2 - width):
            rect(cell, "nwell", left - WELL, y1 - WELL, left + width + WELL, y2 + WELL)


def deep_nwell(cell, x1, y1, x2, y2):
    """Isolate the p-well inside a box: deep n-well, and an n-well ring with its n-tap over its edge.

    The box is the deep n-well. The ring's well reaches 0.4 outside and 1.6 inside,
    and the p-well left inside starts at x1 + 1.6; return that inner box.
    """
    rect(cell, "dnwell", x1, y1, x2, y2)
    outside, inside = 0.4, 1.6
    for box in ((x1 - outside, y1 - outside, x2 + outside, y1 + inside),
                (x1 - outside, y2 - inside, x2 + outside, y2 + outside),
                (x1 - outside, y1 - outside, x1 + inside, y2 + outside),
                (x2 - inside, y1 - outside, x2 + outside, y2 + outside)):
        rect(cell, "nwell", *box)
    tap_ring(cell, "n", x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3, width=0.6, well=False)
    return (x1 + inside, y1 + inside, x2 - inside, y2 - inside)


def mimcap(cell, x, y, w, l):
    """Draw cap_mim_m3_1: met3 bottom plate, capm, via3 array and met4 top plate.

    Returns the met3 and met4 boxes.
    """
    rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    cut_array(cell, "via3", x + 0.26, y + 0.26, x + w - 0.26, y + l - 0.26)
    top = rect(cell, "met4", x + 0.15, y + 0.15, x + w - 0.15, y + l - 0.15)
    return bottom, top
