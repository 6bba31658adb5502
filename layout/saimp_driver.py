# saimp_driver layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import deep_nwell, label, mimcap, mosfet, rect, tap_bar, tap_ring, tie, via  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "saimp_driver.gds")

ROW_GAP = 2.185   # diffusion to diffusion across a rail and a gate strip
STRIP_GAP = 0.3   # diffusion space between strips of one row


class Trunk:
    """A met3 riser that spans every via stack dropped on it."""

    def __init__(self, x1, x2):
        self.x1, self.x2 = x1, x2
        self.low, self.high = None, None
        self.drops = []

    def reach(self, y1, y2):
        self.low = y1 if self.low is None else min(self.low, y1)
        self.high = y2 if self.high is None else max(self.high, y2)

    def drop(self, cell, box, lower="met2"):
        # Where two straps of the net meet on the trunk, the cuts already there serve both.
        if any(box[1] < high and low < box[3] for low, high in self.drops):
            for name in ("met1", "met2", "met3")[("met1", "met2").index(lower):]:
                rect(cell, name, self.x1, box[1], self.x2, box[3])
        else:
            via(cell, lower, "met3", self.x1, box[1], self.x2, box[3])
        self.drops.append((box[1], box[3]))
        self.reach(box[1], box[3])

    def draw(self, cell):
        return rect(cell, "met3", self.x1, self.low, self.x2, self.high)


class Row:
    """Strips of one model side by side, each a list of column nets, gates on one side."""

    def __init__(self, cell, model, finger, l, strips, x, y, side):
        self.cell, self.side = cell, side
        self.devices = []
        for nets in strips:
            nf = len(nets) - 1
            mos = mosfet(cell, model, finger * nf, l, nf, x, y, gates=side * nf)
            mos.nets = nets
            self.devices.append(mos)
            x = mos.right + STRIP_GAP
        self.x1, self.x2 = self.devices[0].x, self.devices[-1].right
        self.y, self.top = y, y + finger

        # one implant over the whole row
        implant = "nsdm" if model.startswith("n") else "psdm"
        rect(cell, implant, self.x1 - 0.125, y - 0.125, self.x2 + 0.125, self.top + 0.125)

    def connect(self, net, y1, y2, trunk):
        return connect(self.cell, self.devices, self.y, net, y1, y2, trunk)

    def gate(self, x1=None, x2=None):
        """Run met1 over every gate bar of the row, from x1 to x2 if given."""
        spans = [span for mos in self.devices for span in mos.gates[self.side]]
        y1, y2 = self.devices[0].gate_top if self.side == "t" else self.devices[0].gate_bottom
        x1 = min(s[0] for s in spans) if x1 is None else x1
        x2 = max(s[1] for s in spans) if x2 is None else x2
        return rect(self.cell, "met1", x1, y1, x2, y2)


def band(cell, devices, y, net, y1, y2, x1=None, x2=None):
    """Strap every column of a net on met2, y1 and y2 above the diffusion's bottom at y."""
    xs = [] if x1 is None else [x1]
    xs += [] if x2 is None else [x2]
    for mos in devices:
        for index, name in enumerate(mos.nets):
            if name == net:
                box = mos.column_metal(index)
                via(cell, "met1", "met2", box[0], y + y1, box[2], y + y2)
                xs += [box[0], box[2]]
    return rect(cell, "met2", min(xs), y + y1, max(xs), y + y2)


def connect(cell, devices, y, net, y1, y2, trunk):
    """Strap a net's columns as far as a trunk and drop onto it."""
    box = band(cell, devices, y, net, y1, y2, trunk.x1, trunk.x2)
    trunk.drop(cell, box)
    return box


def rail(cell, rows, net, x1, x2):
    """Draw a tap rail on the side of the rows away from their gates and run the net's columns into it.

    NMOS rows get a p-tap rail below, PMOS rows an n-tap rail above the tallest of them.
    """
    below = rows[0].side == "t"
    if below:
        edge = min(row.y for row in rows) - 0.3
        tap_bar(cell, "p", x1, edge - 0.29, x2, edge, well=False)
        box = rect(cell, "met1", x1, edge - 1.0, x2, edge)
    else:
        edge = max(row.top for row in rows) + 0.3
        tap_bar(cell, "n", x1, edge, x2, edge + 0.29, well=False)
        box = rect(cell, "met1", x1, edge, x2, edge + 1.0)
    for row in rows:
        for mos in row.devices:
            for index, name in enumerate(mos.nets):
                if name == net:
                    cx1, cy1, cx2, cy2 = mos.column_metal(index)
                    if below:
                        rect(cell, "met1", cx1, box[3], cx2, cy1)
                    else:
                        rect(cell, "met1", cx1, cy2, cx2, box[1])
    return box


def alternate(units, source):
    """Columns of paired fingers: a source, then each unit's drain between its two fingers."""
    nets = [source]
    for drain in units:
        nets += [drain, source]
    return nets


def draw_pair(cell, x, y, order, ring, trunks):
    """One row of the input pair: dummies at the ends, units of XM1 (gate above) and XM2 (gate below)."""
    drains = {"1": "x", "2": "a"}
    sides = {"1": "t", "2": "b"}
    nets = ["tail"] + alternate([drains[unit] for unit in order], "tail") + ["tail"]
    first = "b" if sides[order[0]] == "t" else "t"
    last = "b" if sides[order[-1]] == "t" else "t"
    gates = first + "".join(sides[unit] * 2 for unit in order) + last
    mos = mosfet(cell, "nfet_01v8_lvt", 5 * len(gates), 1.0, len(gates), x, y, gates=gates)
    mos.nets = nets

    # tie the dummies to the tail
    tie(cell, mos, 0, first)
    tie(cell, mos, len(nets) - 1, last)

    # strap sources, body ring and drains
    tail = connect(cell, [mos], y, "tail", 0.25, 1.45, trunks["tail"])
    via(cell, "met1", "met2", ring[2] - 0.29, tail[1], ring[2], tail[3])
    connect(cell, [mos], y, "x", 1.9, 3.1, trunks["x"])
    connect(cell, [mos], y, "a", 3.55, 4.75, trunks["a"])

    # take each gate out to the left edge on met2
    for side, net in (("t", "INP"), ("b", "INN")):
        fingers = [i for i, s in enumerate(gates) if s == side and 0 < i < len(gates) - 1]
        x1, x2 = mos.finger(fingers[0])[0], mos.finger(fingers[-1])[1]
        y1, y2 = mos.gate_top if side == "t" else mos.gate_bottom
        rect(cell, "met1", x1, y1, x2, y2)
        via(cell, "met1", "met2", x1, y1, x1 + 0.6, y2)
        trunks[net].drop(cell, rect(cell, "met2", trunks[net].x1, y1, x1 + 0.6, y2))
    return mos


def draw(cell):
    trunks = {
        "vbc": Trunk(1.5, 2.1),
        "nb": Trunk(2.5, 3.1),
        "s3": Trunk(3.5, 4.1),
        "a": Trunk(5.4, 6.2),
        "IB": Trunk(6.8, 7.4),
        "x": Trunk(31.9, 32.7),
        "tail": Trunk(38.3, 38.9),
        "nbt": Trunk(38.3, 38.9),
        "y": Trunk(39.4, 40.0),
        "out_left": Trunk(38.3, 38.9),
        "out_right": Trunk(70.3, 71.1),
        "INP": Trunk(-2.3, -1.7),
        "INN": Trunk(-1.3, -0.7),
    }
    right = 41.2      # right column: XM8, tail rows and Cc
    edge = 73.2       # right end of the VSS rails
    well_edge = 37.9  # right end of the VDD rails, inside the n-well

    # first-stage sinks XMNA/XMNX with XMNB and XMNC at the ends, output sink XM8 beside them
    sink1 = Row(cell, "nfet_01v8", 10, 2.0, [alternate(["nb", "a", "x", "a", "x", "a", "x", "a"], "VSS")],
                0.6, 1.3, "t")
    sink2 = Row(cell, "nfet_01v8", 10, 2.0, [alternate(["vbc", "x", "a", "x", "a", "x", "a", "x"], "VSS")],
                0.6, sink1.top + ROW_GAP, "t")
    out1 = Row(cell, "nfet_01v8", 10, 1.0, [alternate(["OUT"] * 11, "VSS")], right, sink1.y, "t")
    out2 = Row(cell, "nfet_01v8", 10, 1.0, [alternate(["OUT"] * 11, "VSS")], right, sink2.y, "t")
    tie(cell, sink1.devices[0], 1, "t")  # XMNB diode
    for sink, out in ((sink1, out1), (sink2, out2)):
        rail(cell, [sink, out], "VSS", 0.3, edge)
        sink.connect("a", 0.5, 3.0, trunks["a"])
        sink.connect("x", 3.5, 6.0, trunks["x"])
        trunks["nb"].drop(cell, sink.gate(), lower="met1")
        out.gate(x1=sink.x2 - 0.29)
        out.connect("OUT", 1.0, 9.0, trunks["out_right"])
    sink2.connect("vbc", 6.5, 9.0, trunks["vbc"])

    # tail rows XMNT with XMNBT at the channel end
    tail1 = Row(cell, "nfet_01v8", 10, 1.0, [alternate(["nbt"] + ["tail"] * 8, "VSS")], right,
                out2.top + ROW_GAP, "t")
    tail2 = Row(cell, "nfet_01v8", 10, 1.0, [alternate(["nbt"] + ["tail"] * 8, "VSS")], right,
                tail1.top + ROW_GAP, "t")
    riser = 40.3
    for row in (tail1, tail2):
        rail(cell, [row], "VSS", right - 0.2, edge)
        tie(cell, row.devices[0], 1, "t")  # XMNBT diode
        row.gate(x1=riser)
        row.connect("tail", 1.0, 4.5, trunks["tail"])
    nbt_top = tail2.devices[0].gate_top[1] + 2.0
    rect(cell, "met1", riser, tail1.devices[0].gate_top[0], riser + 0.4, nbt_top)
    jog = rect(cell, "met1", trunks["nbt"].x1, nbt_top - 0.4, riser + 0.4, nbt_top)
    trunks["nbt"].drop(cell, jog, lower="met1")
    rect(cell, "met1", edge - 1.0, 0.3, edge, tail2.y - 0.3)

    # input pair in its own p-well, inside deep n-well
    dnw_y = sink2.devices[0].gate_top[1] + 1.0
    dnw = (0.4, dnw_y, 37.7, dnw_y + 17.4)
    inner = deep_nwell(cell, *dnw)
    ring = (inner[0] + 0.2, inner[1] + 0.2, inner[2] - 0.2, inner[3] - 0.2)
    tap_ring(cell, "p", *ring)
    pair_x = (dnw[0] + dnw[2]) / 2 - (18 * 1.29 + 0.29) / 2
    pair1 = draw_pair(cell, pair_x, inner[1] + 1.35, "12211221", ring, trunks)
    pair2 = draw_pair(cell, pair_x, pair1.top + 1.5, "21122112", ring, trunks)
    rect(cell, "lvtn", pair_x - 0.18, pair1.top, pair2.right + 0.18, pair2.y)

    # cascodes XM5/XM6 above, in an n-well joined to the deep n-well's ring
    left = 1.6
    groups = "A BB AA BB AA BB AA BB AA BB A".split()
    strips = [alternate(["a"] * len(g), "s3") if g[0] == "A" else alternate(["x"] * len(g), "y") for g in groups]
    cascode = Row(cell, "pfet_01v8_lvt", 8, 0.35, strips, left, dnw[3] + 1.0, "b")
    rail(cell, [cascode], None, 0.7, well_edge)
    trunks["vbc"].drop(cell, cascode.gate(x1=trunks["vbc"].x1), lower="met1")
    cascode.connect("s3", 0.3, 1.9, trunks["s3"])
    cascode.connect("a", 2.2, 3.8, trunks["a"])
    cascode.connect("y", 4.1, 5.7, trunks["y"])
    cascode.connect("x", 6.0, 7.6, trunks["x"])

    # extra current sources XM3B/XM4B between the reference diodes XMPB, XMPB2 and XMPB3
    sources = [["nb", "VDD", "IB"],
               ["s3", "VDD", "y", "VDD", "s3", "VDD", "y", "VDD", "s3", "VDD", "y", "VDD", "s3", "VDD", "y"],
               ["VDD", "nbt"]]
    extra = Row(cell, "pfet_01v8_lvt", 8, 1.5, sources, left, cascode.top + ROW_GAP, "b")
    rail(cell, [extra], "VDD", 0.7, well_edge)
    tie(cell, extra.devices[0], 2, "b")  # XMPB diode
    trunks["IB"].drop(cell, extra.gate(), lower="met1")
    extra.connect("s3", 0.3, 1.9, trunks["s3"])
    extra.connect("y", 2.2, 3.8, trunks["y"])
    extra.connect("nb", 4.1, 5.7, trunks["nb"])
    extra.connect("nbt", 6.0, 7.6, trunks["nbt"])

    # load mirror XM3/XM4 (ABBA) and the cascode bias diode XMPC
    top_y = extra.top + ROW_GAP
    diode = Row(cell, "pfet_01v8", 4, 0.35, [["vbc", "VDD"]], left, top_y, "b")
    mirror = Row(cell, "pfet_01v8", 13, 0.5, [["s3", "VDD", "y", "VDD", "s3"]], diode.x2 + STRIP_GAP, top_y, "b")
    rect(cell, "psdm", diode.x1 - 0.125, top_y - 0.125, mirror.x2 + 0.125, diode.top + 0.125)
    tie(cell, diode.devices[0], 0, "b")
    trunks["vbc"].drop(cell, diode.gate(x1=trunks["vbc"].x1), lower="met1")
    trunks["a"].drop(cell, mirror.gate(x2=trunks["a"].x2), lower="met1")
    mirror.connect("s3", 0.5, 4.5, trunks["s3"])
    mirror.connect("y", 5.3, 6.2, trunks["y"])

    # output device XM7 in two rows beside the mirror
    drive_x = 37.5 - (24 * 0.79 + 0.29)
    drive1 = Row(cell, "pfet_01v8", 5, 0.5, [alternate(["OUT"] * 12, "VDD")], drive_x, top_y, "b")
    drive2 = Row(cell, "pfet_01v8", 5, 0.5, [alternate(["OUT"] * 12, "VDD")], drive_x, drive1.top + ROW_GAP, "b")
    middle = rail(cell, [drive1], "VDD", 17.5, well_edge)
    for row in (drive1, drive2):
        trunks["x"].drop(cell, row.gate(), lower="met1")
        row.connect("OUT", 0.4, 4.6, trunks["out_left"])
    top_rail = rail(cell, [diode, mirror, drive2], "VDD", 0.7, well_edge)
    rect(cell, "met1", 17.5, middle[1], 17.9, top_rail[3])

    # n-well over the PMOS rows, VDD riser on the left edge
    rect(cell, "nwell", dnw[0] - 0.4, dnw[3] - 1.6, dnw[2] + 0.4, top_rail[3] + 0.4)
    rect(cell, "met1", 0.7, dnw[3] - 0.9, 1.3, top_rail[3])

    # compensation capacitor, y on the bottom plate through a tab towards the channel
    bottom, top = mimcap(cell, right - 0.2, nbt_top + 0.9, 31.6, 31.6)
    rect(cell, "met3", trunks["y"].x1, bottom[1], bottom[0], bottom[3])
    trunks["y"].reach(bottom[1], bottom[1] + 1.0)

    # OUT onto the top plate from both output devices
    near = trunks["out_left"]
    via(cell, "met3", "met4", near.x1, drive1.y + 0.4, near.x2, drive1.y + 4.6)
    rect(cell, "met4", near.x1, drive1.y + 0.4, top[0] + 0.5, drive1.y + 4.6)
    far = trunks["out_right"]
    far.reach(bottom[1] - 2.1, bottom[1] - 1.3)
    via(cell, "met3", "met4", far.x1, bottom[1] - 2.1, far.x2, bottom[1] - 1.3)
    rect(cell, "met4", far.x1, bottom[1] - 2.1, far.x2, top[1] + 0.5)

    # trunks and ports
    trunks["IB"].reach(top_rail[1], top_rail[3])
    for trunk in trunks.values():
        trunk.draw(cell)
    via(cell, "met1", "met2", 0.3, 0.0, edge, 1.0)
    label(cell, "met2", "VSS", 0.3, 0.0, edge, 1.0)
    via(cell, "met1", "met2", 0.7, top_rail[1], well_edge, top_rail[3])
    label(cell, "met2", "VDD", 0.7, top_rail[1], well_edge, top_rail[3])
    label(cell, "met3", "IB", trunks["IB"].x1, top_rail[1], trunks["IB"].x2, top_rail[3])
    label(cell, "met4", "OUT", top[0] + 1.0, top[3] - 2.0, top[0] + 3.0, top[3] - 1.0)
    for net in ("INP", "INN"):
        trunk = trunks[net]
        label(cell, "met3", net, trunk.x1, trunk.low, trunk.x2, trunk.high)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("saimp_driver")
    draw(cell)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = cell.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
