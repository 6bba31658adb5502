# saimp_bias layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (BAR, BAR_GAP, COLUMN_METAL, GATE_METAL, IMPLANT, SD, TAP, WELL,  # noqa: E402
                     cut_array, label, mosfet, rect, snap, tap_ring, via)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "saimp_bias.gds")

GAP = 0.6            # device or resistor to the ring around it
HEAD = BAR_GAP + (BAR + max(BAR, GATE_METAL)) / 2  # diffusion edge to the far side of a gate bar
PAD = (0.26, 0.32)   # met1 and met2 over one via
WIRE = 0.26          # met2 riser
TRACK = 0.32         # met1 track between the n and p halves
TRACK_PITCH = 0.62

# nfet row, left to right; every unit is w=4 l=2 on its own diffusion
ROW = ["dummy", "XMO1A", "XMO2A", "XMO3A", "XMN2A", "XMN2B", "XMN1",
       "XMN2C", "XMN2D", "XMO3B", "XMO2B", "XMO1B", "dummy"]
UNIT_W, UNIT_L = 4.0, 2.0
UNIT_WIDTH = UNIT_L + 2 * SD
UNIT_PITCH = UNIT_WIDTH + GAP
DRAIN = {"XMN1": "nbias", "XMN2": "pgate", "XMO1": "IB_DRV", "XMO2": "IB_SUB", "XMO3": "IB_BUF"}

# pfet mirror fingers AABBBBAA: XMP1 (drain nbias) outside, XMP2 (drain pgate) inside
MIRROR_DRAINS = {1: "nbias", 3: "pgate", 5: "pgate", 7: "nbias"}
MIRROR_SHIFT = 0.5   # keeps its drain risers clear of the nfet row's

# met1 tracks between the rings, bottom to top
TRACKS = ["IB_BUF", "IB_SUB", "IB_DRV", "pgate", "nbias"]

# res_high_po w=0.35, as the kit's own generator draws it
RES_W = 0.35
RES_L = 7.5
RES_HEAD = 2.08      # poly end to the resistor body, over the contact slot
RES_PITCH = 0.83
RPM_SIDE = 0.46      # keeps rpm at its 1.27 minimum width
RPM_END = 0.2

# start-up: XMS2 and XMS3 on one diffusion, XMS1 standing up
KICK_W, KICK_L = 1.0, 1.0
PULLUP_W, PULLUP_L = 0.42, 20.0


def jump(cell, x, y, lower="met1", upper="met2"):
    """Drop one via centred on a point, with both metals padded around it."""
    via(cell, lower, upper, x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)


def riser(cell, x, y1, y2):
    rect(cell, "met2", x - WIRE / 2, y1, x + WIRE / 2, y2)


def column(cell, x, y1, y2, width=COLUMN_METAL):
    rect(cell, "met1", x - width / 2, y1, x + width / 2, y2)


def res_high_po(cell, x, y, count):
    """Draw count horizontal res_high_po strips, w=0.35, stacked upwards from the centre y.

    Return each strip's centre and its left and right heads' met1 boxes.
    """
    length = RES_L + 2 * RES_HEAD
    strips = []
    for index in range(count):
        yc = y + index * RES_PITCH
        y1, y2 = yc - RES_W / 2, yc + RES_W / 2
        rect(cell, "poly", x, y1, x + length, y2)
        rect(cell, "npc", x - 0.095, y1 - 0.095, x + length + 0.095, y2 + 0.095)
        rect(cell, "polyres", x + RES_HEAD, y1, x + RES_HEAD + RES_L, y2)
        heads = []
        for start in (x, x + RES_HEAD + RES_L - 0.08):
            # Contact each end through one 0.19 x 2.0 slot, the only size the kit allows.
            rect(cell, "licon", start + 0.08, yc - 0.095, start + 2.08, yc + 0.095)
            rect(cell, "li", start, y1, start + 2.16, y2)
            cut_array(cell, "mcon", start + 0.095, yc - 0.085, start + 2.065, yc + 0.085)
            heads.append(rect(cell, "met1", start + 0.03, yc - 0.145, start + 2.135, yc + 0.145))
        strips.append((yc, heads[0], heads[1]))
    last = y + (count - 1) * RES_PITCH
    rect(cell, "psdm", x - 0.11, y - RES_W / 2 - 0.11, x + length + 0.11, last + RES_W / 2 + 0.11)
    rect(cell, "rpm", x - RPM_END, y - RES_W / 2 - RPM_SIDE, x + length + RPM_END, last + RES_W / 2 + RPM_SIDE)
    return strips


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("saimp_bias")
    taps = {net: [] for net in TRACKS}

    # stack the rows upwards: resistor, VSS and nsource buses, nfet row, tracks, pfet mirror
    ring_bottom = 0.0
    res_y = ring_bottom + TAP + GAP + RPM_SIDE + RES_W / 2
    res_top = res_y + 2 * RES_PITCH + RES_W / 2 + RPM_SIDE
    vss_bus = (res_top + 0.28, res_top + 0.58)
    nsource_bus = (vss_bus[1] + 0.3, vss_bus[1] + 0.6)
    row_y = nsource_bus[1] + 0.4
    row_top = row_y + UNIT_W
    n_ring_top = row_top + HEAD + 0.75 + TAP
    tracks = {}
    for index, net in enumerate(TRACKS):
        y1 = n_ring_top + 0.41 + index * TRACK_PITCH
        tracks[net] = (y1, y1 + TRACK)
    track_y = {net: sum(span) / 2 for net, span in tracks.items()}
    p_ring_bottom = tracks[TRACKS[-1]][1] + 0.4
    mirror_y = p_ring_bottom + TAP + GAP + HEAD
    mirror_top = mirror_y + UNIT_W
    p_ring_top = mirror_top + GAP + TAP

    # line up the columns from the left: pull-up, start-up pair, core
    pullup_ring_left = WELL
    pullup_x = pullup_ring_left + TAP + GAP
    pullup_ring_right = pullup_x + PULLUP_W + HEAD + GAP + TAP
    kick_ring_left = pullup_ring_right + WELL + 0.7
    kick_x = kick_ring_left + TAP + GAP
    kick_ring_right = kick_x + 2 * KICK_L + 3 * SD + GAP + TAP
    n_ring_left = kick_ring_right + 0.5
    row_x = n_ring_left + TAP + GAP
    row_right = row_x + (len(ROW) - 1) * UNIT_PITCH + UNIT_WIDTH
    n_ring_right = row_right + GAP + TAP
    centre = row_x + (len(ROW) // 2) * UNIT_PITCH + UNIT_WIDTH / 2

    # draw the nfet row in its substrate ring
    units = []
    for index, name in enumerate(ROW):
        units.append(mosfet(top, "nfet_01v8", UNIT_W, UNIT_L, 1, row_x + index * UNIT_PITCH, row_y, "t"))
    rect(top, "nsdm", row_x - IMPLANT, row_y - IMPLANT, row_right + IMPLANT, row_top + IMPLANT)
    tap_ring(top, "p", n_ring_left, ring_bottom, n_ring_right, n_ring_top)

    # tie the active gates on one met1 bar, the dummies' gates to the ring
    gate = units[1].gate_top
    rect(top, "met1", units[1].finger(0)[0], gate[0], units[-2].finger(0)[1], gate[1])
    for unit in (units[0], units[-1]):
        x1, x2 = unit.finger(0)
        rect(top, "met1", x1, gate[0], x2, n_ring_top)

    # run sources down, VSS on met1 to its bus and the degenerated ones on met2
    rect(top, "met1", n_ring_left, vss_bus[0], n_ring_right, vss_bus[1])
    nsource_x = []
    for name, unit in zip(ROW, units):
        xs = unit.columns[0]
        if name.startswith("XMN2"):
            jump(top, xs, row_y + 0.5)
            riser(top, xs, nsource_bus[0], row_y + 0.5)
            nsource_x.append(xs)
        else:
            column(top, xs, vss_bus[0], row_y)
    rect(top, "met2", min(nsource_x) - WIRE / 2, nsource_bus[0], max(nsource_x) + WIRE / 2, nsource_bus[1])

    # run drains up on met2 to their tracks, the dummies' down to VSS
    for name, unit in zip(ROW, units):
        xd = unit.columns[1]
        if name == "dummy":
            column(top, xd, vss_bus[0], row_y)
            continue
        net = DRAIN[name[:4]]
        jump(top, xd, row_top - 0.5)
        riser(top, xd, row_top - 0.5, track_y[net])
        jump(top, xd, track_y[net])
        taps[net].append(xd)
        if net == "nbias":
            jump(top, xd, sum(gate) / 2)

    # draw the degeneration resistor under the pair, a dummy on each side
    res_x = snap(centre - (RES_L + 2 * RES_HEAD) / 2)
    (y0, left0, right0), (y1, left1, _), (y2, left2, _) = res_high_po(top, res_x, res_y, 3)
    rect(top, "li", right0[0] - 0.03, y0 - RES_W / 2, right0[0] + 2.13, y2 + RES_W / 2)
    rect(top, "met1", right0[0], ring_bottom, right0[2], y2)
    rect(top, "met1", left0[0], ring_bottom, left0[2], y0)
    rect(top, "met1", left2[0], y2, left2[2], vss_bus[0])
    xr = snap((left1[0] + left1[2]) / 2)
    jump(top, xr, y1)
    riser(top, xr, y1, nsource_bus[1])

    # draw the pfet mirror in its well ring, gates on one bar below
    mirror_width = 8 * UNIT_L + 9 * SD
    mirror_x = snap(centre - mirror_width / 2 - MIRROR_SHIFT)
    mirror = mosfet(top, "pfet_01v8", 8 * UNIT_W, UNIT_L, 8, mirror_x, mirror_y, "b" * 8)
    well_left = mirror_x - GAP - TAP
    well_right = mirror_x + mirror_width + GAP + TAP
    tap_ring(top, "n", well_left, p_ring_bottom, well_right, p_ring_top)
    rect(top, "nwell", well_left - WELL, p_ring_bottom - WELL, well_right + WELL, p_ring_top + WELL)

    # run the mirror's sources up to the ring and its drains down to the tracks
    bar = mirror.gate_bottom
    for index in range(0, 9, 2):
        column(top, mirror.columns[index], mirror_top, p_ring_top)
    for index, net in MIRROR_DRAINS.items():
        xd = mirror.columns[index]
        jump(top, xd, mirror_y + 0.5)
        riser(top, xd, track_y[net], mirror_y + 0.5)
        jump(top, xd, track_y[net])
        taps[net].append(xd)
        if net == "pgate":
            jump(top, xd, sum(bar) / 2)

    # draw the start-up pair in its own ring: XMS2 (gate bar above) senses nbias, XMS3 (below) pulls pgate
    kick_y = ring_bottom + TAP + 1.7
    kick = mosfet(top, "nfet_01v8", 2 * KICK_W, KICK_L, 2, kick_x, kick_y, "tb")
    tap_ring(top, "p", kick_ring_left, ring_bottom, kick_ring_right, n_ring_top)
    rect(top, "met1", kick_ring_right, ring_bottom, n_ring_left, ring_bottom + TAP)
    rect(top, "psdm", kick_ring_right, ring_bottom - IMPLANT, n_ring_left, n_ring_top + IMPLANT)

    # wire the pair: kick from XMS2's drain to XMS3's gate, VSS down, nbias and pgate up
    drain2, source, drain3 = kick.columns
    low = kick.gate_bottom
    kick_via = low[0] - 0.45
    column(top, drain2, kick_via - 0.15, kick_y)
    rect(top, "met1", drain2 - COLUMN_METAL / 2, low[0], kick.finger(1)[0], low[1])
    jump(top, source, kick_y + 0.5)
    riser(top, source, ring_bottom + TAP / 2, kick_y + 0.5)
    jump(top, source, ring_bottom + TAP / 2)
    gate2 = snap(sum(kick.finger(0)) / 2)
    jump(top, gate2, sum(kick.gate_top) / 2)
    riser(top, gate2, sum(kick.gate_top) / 2, track_y["nbias"])
    jump(top, gate2, track_y["nbias"])
    taps["nbias"].append(gate2)
    jump(top, drain3, kick_y + 0.5)
    riser(top, drain3, kick_y + 0.5, track_y["pgate"])
    jump(top, drain3, track_y["pgate"])
    taps["pgate"].append(drain3)

    # stand the pull-up XMS1 up in its own well, source at the top, gate bar on the right
    pullup = layout.create_cell("saimp_bias_pullup")
    device = mosfet(pullup, "pfet_01v8", PULLUP_W, PULLUP_L, 1, 0.0, 0.0, "t")
    pullup_top = p_ring_top - TAP - GAP
    top.insert(db.DCellInstArray(pullup.cell_index(), db.DCplxTrans(1.0, 270.0, False, pullup_x, pullup_top)))
    pullup_ring_bottom = pullup_top - device.right - GAP - TAP
    tap_ring(top, "n", pullup_ring_left, pullup_ring_bottom, pullup_ring_right, p_ring_top)
    rect(top, "nwell", pullup_ring_left - WELL, pullup_ring_bottom - WELL, pullup_ring_right + WELL, p_ring_top + WELL)
    pullup_centre = pullup_x + PULLUP_W / 2
    column(top, pullup_centre, pullup_top - 0.13, p_ring_top, PULLUP_W)

    # carry kick on met2 from the pull-up's drain, under the pair's ring, to XMS2's drain
    drain_y = pullup_top - device.columns[1]
    jump(top, pullup_centre, drain_y)
    rect(top, "met2", pullup_centre - WIRE / 2, drain_y - WIRE / 2, drain2 + WIRE / 2, drain_y + WIRE / 2)
    riser(top, drain2, drain_y, kick_via)
    jump(top, drain2, kick_via)

    # tie the pull-up's gate to the pair's ring, over its own well ring on met2
    gate_x = pullup_x + sum(device.gate_top) / 2
    link_y = n_ring_top / 2
    ring_x = kick_ring_left + TAP / 2
    jump(top, gate_x, link_y)
    rect(top, "met2", gate_x - WIRE / 2, link_y - WIRE / 2, ring_x + WIRE / 2, link_y + WIRE / 2)
    jump(top, ring_x, link_y)

    # join the two well rings' VDD sides
    rect(top, "met1", pullup_ring_right, p_ring_top - TAP, well_left, p_ring_top)

    # draw the tracks; the outputs run on to the right edge for their labels
    edge = n_ring_right + 0.6
    for net, (y1, y2) in tracks.items():
        x1 = min(taps[net]) - WIRE / 2
        x2 = edge if net.startswith("IB_") else max(taps[net]) + WIRE / 2
        rect(top, "met1", x1, y1, x2, y2)
        if net.startswith("IB_"):
            label(top, "met1", net, edge - 0.5, y1, edge, y2)

    # label the supplies on the ring metal
    label(top, "met1", "VDD", well_left, p_ring_top - TAP, well_right, p_ring_top)
    label(top, "met1", "VSS", n_ring_left, ring_bottom, n_ring_right, ring_bottom + TAP)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"saimp_bias: wrote {os.path.relpath(OUTPUT, ROOT)}, {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
