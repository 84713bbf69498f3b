#!/usr/bin/env python3
import argparse
import math
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# layers, GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON1 = (66, 44)
LI1 = (67, 20)
MCON_LAYER = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

WORDS = 16

# rules in um, from the kit's Magic tech file and KLayout deck
GRID = 0.005
POLY_SPACE = 0.21
POLY_ENDCAP = 0.13
POLY_DIFF_SPACE = 0.075
DIFF_EXTENSION = 0.25
DIFF_SPACE = 0.27
LICON_SIZE = 0.17
LICON_SPACE = 0.17
LICON_GATE = 0.055
DIFF_LICON = 0.04
TAP_LICON_END = 0.12
POLY_LICON = 0.05
POLY_LICON_END = 0.08
PC_DIFF_SPACE = 0.19
PC_PDIFF_SPACE = 0.235
NPC_LICON = 0.1
LI_SPACE = 0.17
LI_LICON_END = 0.08
MCON_SIZE = 0.17
M1_MCON = 0.03
M1_MCON_END = 0.06
M1_SPACE = 0.14
M1_WIDTH = 0.14
VIA_SIZE = 0.15
M1_VIA = 0.055
M1_VIA_END = 0.085
M2_VIA = 0.055
M2_VIA_END = 0.085
M2_SPACE = 0.14
VIA2_SIZE = 0.2
M2_VIA2 = 0.04
M2_VIA2_END = 0.085
M3_VIA2 = 0.065
M3_VIA2_END = 0.085
M3_SPACE = 0.3
NWELL_PDIFF = 0.18
NWELL_NDIFF_SPACE = 0.34
PTAP_NWELL_SPACE = 0.13
NPC_TAP_LICON = 0.09
IMPLANT = 0.125
IMPLANT_W = 0.38

# derived sizes used throughout
TAP_HALF = LICON_SIZE / 2 + DIFF_LICON + GRID
RAIL_HALF = VIA2_SIZE / 2 + M2_VIA2
STRAP_HALF = VIA2_SIZE / 2 + M3_VIA2

# shapes that run on into the flipped neighbour, so that a cell alone is still legal
NWELL_OVERLAP = LICON_SIZE / 2 + TAP_LICON_END + NWELL_PDIFF
STRAP_OVERLAP = VIA2_SIZE / 2 + M3_VIA2_END


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def devices(name):
    """{device: (w, l)} of the kit transistors in cells/NAME.spice."""
    sizes = {}
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or "sky130_fd_pr__" not in line:
            continue
        found = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        sizes[words[0].lower()] = (float(found["w"]), float(found["l"]))
    if not sizes:
        raise ValueError(f"no kit transistors in cells/{name}.spice")
    return sizes


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def pin(self, layer, text, x0, y0, x1, y1):
        self.rect(PIN[layer], x0, y0, x1, y1)
        self.label(layer, text, (x0 + x1) / 2, (y0 + y1) / 2)

    def licon(self, x, y):
        self.rect(LICON1, x - LICON_SIZE / 2, y - LICON_SIZE / 2, x + LICON_SIZE / 2, y + LICON_SIZE / 2)

    def mcon(self, x, y):
        self.rect(MCON_LAYER, x - MCON_SIZE / 2, y - MCON_SIZE / 2, x + MCON_SIZE / 2, y + MCON_SIZE / 2)

    def via(self, x, y, along_x=True):
        """via with its first and second metal landings, the long enclosure along x or y"""
        half = VIA_SIZE / 2
        self.rect(VIA1, x - half, y - half, x + half, y + half)
        wide, narrow = (M1_VIA_END, M1_VIA) if along_x else (M1_VIA, M1_VIA_END)
        self.rect(MET1, x - half - wide, y - half - narrow, x + half + wide, y + half + narrow)
        wide, narrow = (M2_VIA_END, M2_VIA) if along_x else (M2_VIA, M2_VIA_END)
        self.rect(MET2, x - half - wide, y - half - narrow, x + half + wide, y + half + narrow)

    def band(self, layer, x0, y0, x1, y1, holes=()):
        """an implant over a band of rows, with holes for taps of the other implant"""
        shape = [gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)))]
        cut = [gdstk.rectangle((snap(a), snap(b)), (snap(c), snap(d))) for a, b, c, d in holes]
        for polygon in gdstk.boolean(shape, cut, "not", layer=layer[0], datatype=layer[1]) if cut else shape:
            polygon.layer, polygon.datatype = layer
            self.cell.add(polygon)

    def npc(self, x, y):
        half = LICON_SIZE / 2 + NPC_LICON
        self.rect(NPC, x - half, y - half, x + half, y + half)

    def tap(self, x, y, implant):
        """a tap with one contact centred on (x, y), its implant, and in nsdm its well"""
        half_y = LICON_SIZE / 2 + TAP_LICON_END
        self.rect(TAP, x - TAP_HALF, y - half_y, x + TAP_HALF, y + half_y)
        self.rect(implant, x - TAP_HALF - IMPLANT, y - half_y - IMPLANT, x + TAP_HALF + IMPLANT, y + half_y + IMPLANT)
        if implant == NSDM:
            self.rect(NWELL, x - TAP_HALF - NWELL_PDIFF, y - half_y - NWELL_PDIFF,
                      x + TAP_HALF + NWELL_PDIFF, y + half_y + NWELL_PDIFF)
        self.licon(x, y)
        self.rect(LI1, x - LICON_SIZE / 2 - LI_LICON_END, y - LICON_SIZE / 2,
                  x + LICON_SIZE / 2 + LI_LICON_END, y + LICON_SIZE / 2)
        self.mcon(x, y)

    def rail(self, y, x0, x1):
        self.rect(MET2, x0, y - RAIL_HALF, x1, y + RAIL_HALF)

    def strap(self, x, y0, y1, taps):
        self.rect(MET3, x - STRAP_HALF, y0 - STRAP_OVERLAP, x + STRAP_HALF, y1 + STRAP_OVERLAP)
        for y in taps:
            self.rect(VIA2, x - VIA2_SIZE / 2, y - VIA2_SIZE / 2, x + VIA2_SIZE / 2, y + VIA2_SIZE / 2)

    def gate_contact(self, x, y, along_x=True):
        """poly pad, licon, npc and an li pad over it"""
        self.poly_contact(x, y, along_x)
        half = LICON_SIZE / 2
        wide = LI_LICON_END if along_x else 0
        self.rect(LI1, x - half - wide, y - half - (LI_LICON_END - wide), x + half + wide, y + half + (LI_LICON_END - wide))

    def via2(self, x, y):
        """second via with its met2 and met3 landings"""
        half = VIA2_SIZE / 2
        self.rect(VIA2, x - half, y - half, x + half, y + half)
        self.rect(MET2, x - half - M2_VIA2_END, y - half - M2_VIA2, x + half + M2_VIA2_END, y + half + M2_VIA2)
        self.rect(MET3, x - half - M3_VIA2, y - half - M3_VIA2_END, x + half + M3_VIA2, y + half + M3_VIA2_END)

    def up(self, x, y, along_x=True, to=MET2):
        """mcon, and to met2 or met3 the vias above it with their landings"""
        self.mcon(x, y)
        if to in (MET2, MET3):
            self.via(x, y, along_x)
        if to == MET3:
            self.via2(x, y)

    def line(self, layer, x, y0, y1, width=MCON_SIZE + 2 * M1_MCON):
        """a vertical wire of a met1 line's width"""
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def poly_contact(self, x, y, along_x=True):
        """licon on a poly pad, with its npc; li is left to the caller"""
        half = LICON_SIZE / 2
        wide, narrow = (POLY_LICON_END, POLY_LICON) if along_x else (POLY_LICON, POLY_LICON_END)
        self.rect(POLY, x - half - wide, y - half - narrow, x + half + wide, y + half + narrow)
        self.licon(x, y)
        self.rect(NPC, x - half - NPC_LICON, y - half - NPC_LICON, x + half + NPC_LICON, y + half + NPC_LICON)


class Row:
    """a horizontal diffusion strip with vertical gates; nets name the nodes around the gates,
    None for an uncontacted node between two gates"""

    def __init__(self, draw, x0, y0, nets, gates, implant):
        self.y0 = y0
        self.gates = []
        self.nodes = []
        x = x0
        for index, net in enumerate(nets):
            widths = [gates[i][1] for i in (index - 1, index) if 0 <= i < len(gates)]
            end = index in (0, len(gates))
            if net is None:
                span = POLY_SPACE
            elif end:
                span = max(DIFF_LICON + LICON_SIZE + LICON_GATE, DIFF_EXTENSION)
            else:
                span = LICON_SIZE + 2 * LICON_GATE
            if len(set(widths)) > 1:
                span = max(span, DIFF_EXTENSION + POLY_DIFF_SPACE)
            span = math.ceil(round(span / (2 * GRID), 6)) * 2 * GRID
            self.nodes.append([net, x, x + span, min(widths)])
            x += span
            if index < len(gates):
                self.gates.append((x, x + gates[index][2], gates[index][1], gates[index][0]))
                x += gates[index][2]
        self.x1 = x
        self.top = y0 + max(gate[1] for gate in gates)

        # diffusion: each gate with its own width over its neighbours, stopped short of a narrower gate
        for index, (gx0, gx1, w, _net) in enumerate(self.gates):
            left, right = self.nodes[index], self.nodes[index + 1]
            x_left = left[1] + (POLY_DIFF_SPACE if index > 0 and self.gates[index - 1][2] < w else 0)
            x_right = right[2] - (POLY_DIFF_SPACE if index + 1 < len(self.gates) and self.gates[index + 1][2] < w else 0)
            draw.rect(DIFF, x_left, y0, x_right, y0 + w)
            draw.rect(POLY, gx0, y0 - POLY_ENDCAP, gx1, y0 + w + POLY_ENDCAP)
        if implant:
            draw.rect(implant, x0 - IMPLANT, y0 - IMPLANT, self.x1 + IMPLANT, self.top + IMPLANT)

        # contacts: a column of licons under an li bar on every named node
        for node in self.nodes:
            net, nx0, nx1, height = node
            if net is None:
                continue
            count = max(1, int((height - 2 * DIFF_LICON + LICON_SPACE) // (LICON_SIZE + LICON_SPACE) + 1e-9))
            pitch = LICON_SIZE + LICON_SPACE
            mid_x = (nx0 + nx1) / 2 if 0 < self.nodes.index(node) < len(self.nodes) - 1 else (
                nx0 + DIFF_LICON + LICON_SIZE / 2 if node is self.nodes[0] else nx1 - DIFF_LICON - LICON_SIZE / 2)
            first = y0 + height / 2 - (count - 1) * pitch / 2
            for i in range(count):
                draw.licon(mid_x, first + i * pitch)
            low = first - LICON_SIZE / 2 - LI_LICON_END
            high = first + (count - 1) * pitch + LICON_SIZE / 2 + LI_LICON_END
            draw.rect(LI1, mid_x - LICON_SIZE / 2, low, mid_x + LICON_SIZE / 2, high)
            node.extend([mid_x, low, high])

    def node(self, index):
        """(x, li bottom, li top) of a contacted node"""
        return tuple(self.nodes[index][4:7])

    def gate(self, index):
        """(x0, x1) of a gate"""
        return self.gates[index][:2]


# bitcell: nmos strip at the bottom (vss boundary), pmos strip at the top (vdd boundary), gates
# vertical, flipped on every other row. The left half is given and mirrored about the centre.
def bitcell():
    sizes = devices("bitcell")
    pass_w, pass_l = sizes["xpgl"]
    down_w, down_l = sizes["xpdl"]
    up_w, up_l = sizes["xpul"]

    draw = Drawing("bitcell")

    # x along the left half
    strip_x = DIFF_SPACE / 2
    bitline_contact = strip_x + DIFF_LICON + LICON_SIZE / 2
    pass_x0 = bitline_contact + LICON_SIZE / 2 + LICON_GATE
    pass_x1 = pass_x0 + pass_l
    wide_x = pass_x1 + POLY_DIFF_SPACE
    node_contact = wide_x + DIFF_LICON + LICON_SIZE / 2
    down_x0 = max(node_contact + LICON_SIZE / 2 + LICON_GATE, wide_x + DIFF_EXTENSION)
    down_x1 = down_x0 + down_l

    # each cross-coupling contact moves towards the centre until its li clears the far node
    shift = LICON_SIZE / 2 + LI_LICON_END + LI_SPACE - down_l / 2 - LICON_GATE
    centre = snap(down_x1 + POLY_SPACE / 2 + shift + LICON_SIZE / 2 + POLY_LICON - down_l / 2)
    width = snap(2 * centre)

    def mirror(layer, x0, y0, x1, y1):
        draw.rect(layer, x0, y0, x1, y1)
        draw.rect(layer, width - x1, y0, width - x0, y1)

    # y: gate end caps clear those of the flipped cells above and below
    strip_y = POLY_ENDCAP + POLY_SPACE / 2
    pass_top = strip_y + pass_w
    down_top = strip_y + down_w
    gate_contact_low = down_top + PC_DIFF_SPACE + LICON_SIZE / 2
    gate_contact_high = gate_contact_low + LICON_SIZE + LI_SPACE
    up_y = gate_contact_high + LICON_SIZE / 2 + PC_PDIFF_SPACE
    up_top = up_y + up_w
    height = snap(up_top + POLY_ENDCAP + POLY_SPACE / 2)

    # diffusion, implants and well
    mirror(DIFF, strip_x, strip_y, wide_x, pass_top)
    draw.rect(DIFF, wide_x, strip_y, width - wide_x, down_top)
    draw.rect(DIFF, wide_x, up_y, width - wide_x, up_top)
    mirror(NSDM, 0, 0, wide_x - IMPLANT, pass_top + IMPLANT)
    draw.rect(NSDM, wide_x - IMPLANT, 0, width - wide_x + IMPLANT, down_top + IMPLANT)
    draw.rect(PSDM, wide_x - IMPLANT, up_y - IMPLANT, width - wide_x + IMPLANT, height)
    well_x = TAP_HALF + NWELL_PDIFF
    draw.rect(NWELL, -well_x, up_y - NWELL_PDIFF, width + well_x, height + NWELL_OVERLAP)

    # gates
    mirror(POLY, pass_x0, strip_y - POLY_ENDCAP, pass_x1, pass_top + POLY_ENDCAP)
    mirror(POLY, down_x0, strip_y - POLY_ENDCAP, down_x1, up_top + POLY_ENDCAP)

    # word line: each pass gate turns out to a poly contact on the cell edge, where it meets the
    # next column's, and rises to the metal 2 word line
    corner = (strip_x - LICON_SIZE / 2) ** 2
    word_y = snap(max(pass_top + POLY_DIFF_SPACE + POLY_LICON + LICON_SIZE / 2,
                      pass_top + ((PC_DIFF_SPACE + GRID) ** 2 - corner) ** 0.5 + LICON_SIZE / 2))
    pad_half = LICON_SIZE / 2 + POLY_LICON
    mirror(POLY, -LICON_SIZE / 2 - POLY_LICON_END, word_y - pad_half, pass_x1, word_y + pad_half)
    mirror(POLY, pass_x0, pass_top, pass_x1, word_y)
    for x in (0, width):
        draw.licon(x, word_y)
        draw.npc(x, word_y)
        draw.rect(LI1, x - LICON_SIZE / 2, word_y - LICON_SIZE / 2 - LI_LICON_END,
                  x + LICON_SIZE / 2, word_y + LICON_SIZE / 2 + LI_LICON_END)
        draw.mcon(x, word_y)
        draw.via(x, word_y, along_x=False)
    draw.rail(word_y, -VIA_SIZE / 2 - M2_VIA_END, width + VIA_SIZE / 2 + M2_VIA_END)

    # substrate taps on the cell edges between the word line and the well, with their own vss rail
    word_pad_top = word_y + VIA_SIZE / 2 + M1_VIA_END
    tap_y = snap(max(word_y + pad_half + POLY_DIFF_SPACE + TAP_LICON_END + LICON_SIZE / 2,
                     word_y + LICON_SIZE + PC_PDIFF_SPACE + TAP_LICON_END,
                     word_y + LICON_SIZE / 2 + NPC_LICON + NPC_TAP_LICON + LICON_SIZE,
                     word_y + LICON_SIZE / 2 + LI_LICON_END + LI_SPACE + LICON_SIZE / 2,
                     word_pad_top + M1_SPACE + M1_VIA_END + VIA_SIZE / 2,
                     word_y + 2 * RAIL_HALF + M2_SPACE))
    tap_top = tap_y + LICON_SIZE / 2 + TAP_LICON_END
    if tap_top + PTAP_NWELL_SPACE > up_y - NWELL_PDIFF:
        raise ValueError(f"no room for the substrate tap at y = {tap_y:.3f}")

    # the tap's psdm is merged with the pull-ups' to avoid a sliver of spacing between them
    mirror(PSDM, -TAP_HALF - IMPLANT, down_top + IMPLANT + IMPLANT_W / 2,
           wide_x - IMPLANT + IMPLANT_W, up_y - IMPLANT + IMPLANT_W)
    for x in (0, width):
        draw.tap(x, tap_y, PSDM)
        draw.via(x, tap_y, along_x=False)
        draw.tap(x, height, NSDM)
        draw.via(x, height, along_x=False)
    draw.rail(tap_y, 0, width)

    # bitlines: contact at the strip end, met1 line clear of the landings on the edge
    line_x0 = VIA_SIZE / 2 + M1_VIA + M1_SPACE
    line_x1 = line_x0 + MCON_SIZE + 2 * M1_MCON
    pass_mid = strip_y + pass_w / 2
    draw.licon(bitline_contact, pass_mid)
    draw.licon(width - bitline_contact, pass_mid)
    mirror(LI1, bitline_contact - LICON_SIZE / 2 - LI_LICON_END, pass_mid - LICON_SIZE / 2,
           line_x1 - M1_MCON, pass_mid + LICON_SIZE / 2)
    draw.mcon((line_x0 + line_x1) / 2, pass_mid)
    draw.mcon(width - (line_x0 + line_x1) / 2, pass_mid)
    mirror(MET1, line_x0, 0, line_x1, height)

    # storage nodes: two contacts on the pull-down drain, one on the pull-up drain
    down_mid = strip_y + down_w / 2
    node_rows = [down_mid - (LICON_SIZE + LICON_SPACE) / 2, down_mid + (LICON_SIZE + LICON_SPACE) / 2]
    up_mid = up_y + up_w / 2
    for y in node_rows + [up_mid]:
        draw.licon(node_contact, y)
        draw.licon(width - node_contact, y)
    node_bottom = node_rows[0] - LICON_SIZE / 2 - LI_LICON_END
    node_top = up_mid + LICON_SIZE / 2 + LI_LICON_END
    mirror(LI1, node_contact - LICON_SIZE / 2, node_bottom, node_contact + LICON_SIZE / 2, node_top)

    # cross-coupling: q reaches the right gate low in the gap, qb the left gate high in the gap
    left_gate = (down_x0 + down_x1) / 2
    right_gate = width - left_gate
    low_x = right_gate - shift
    high_x = left_gate + shift
    for x, y, gate_x in ((low_x, gate_contact_low, right_gate), (high_x, gate_contact_high, left_gate)):
        draw.licon(x, y)
        draw.rect(POLY, x - LICON_SIZE / 2 - POLY_LICON, y - LICON_SIZE / 2 - POLY_LICON_END,
                  x + LICON_SIZE / 2 + POLY_LICON, y + LICON_SIZE / 2 + POLY_LICON_END)
        draw.rect(POLY, min(x, gate_x), y - LICON_SIZE / 2 - POLY_LICON_END, max(x, gate_x), y + LICON_SIZE / 2 + POLY_LICON_END)
    draw.rect(NPC, high_x - LICON_SIZE / 2 - NPC_LICON, gate_contact_low - LICON_SIZE / 2 - NPC_LICON,
              low_x + LICON_SIZE / 2 + NPC_LICON, gate_contact_high + LICON_SIZE / 2 + NPC_LICON)
    draw.rect(LI1, node_contact - LICON_SIZE / 2, gate_contact_low - LICON_SIZE / 2,
              low_x + LICON_SIZE / 2 + LI_LICON_END, gate_contact_low + LICON_SIZE / 2)
    draw.rect(LI1, high_x - LICON_SIZE / 2 - LI_LICON_END, gate_contact_high - LICON_SIZE / 2,
              width - node_contact + LICON_SIZE / 2, gate_contact_high + LICON_SIZE / 2)

    # sources: li from the contacts to a via on the boundary rail
    for y in node_rows:
        draw.licon(centre, y)
    draw.licon(centre, up_mid)
    for y, far in ((0, node_rows[-1]), (height, up_mid)):
        draw.rect(LI1, centre - LICON_SIZE / 2 - LI_LICON_END, min(y - MCON_SIZE / 2, far - LICON_SIZE / 2),
                  centre + LICON_SIZE / 2 + LI_LICON_END, max(y + MCON_SIZE / 2, far + LICON_SIZE / 2))
        draw.mcon(centre, y)
        draw.via(centre, y, along_x=False)
        draw.rail(y, 0, width)

    # vertical supply straps on met3 join the rails of every row; the middle is kept for pre_b and d
    tracks = (width / 8, width - width / 8)
    if width / 2 - width / 8 - 2 * STRAP_HALF < M3_SPACE:
        raise ValueError(f"no met3 track in the middle of a {width:.3f} um column")
    draw.strap(tracks[0], 0, height, [0, tap_y])
    draw.strap(tracks[-1], 0, height, [height])

    draw.width, draw.height = width, height
    draw.strip_y = strip_y
    draw.word_y = word_y
    draw.bitlines = ((line_x0 + line_x1) / 2, width - (line_x0 + line_x1) / 2)
    draw.tracks = tracks
    return draw


def precharge(draw, cell, base):
    """bitline precharge and equalize above the array, whose top boundary (vss) is at base"""
    sizes = devices("precharge")
    side_w, side_l = sizes["xprel"]
    equal_w, equal_l = sizes["xeq"]
    width = cell.width

    # one pmos strip, vdd - prel - bl - eq - blb - prer - vdd, centred in the column
    well_y = base - cell.strip_y + NWELL_NDIFF_SPACE
    strip_y = snap(well_y + NWELL_PDIFF)
    nets = ["vdd", "bl", "blb", "vdd"]
    gates = [("pre_b", side_w, side_l), ("pre_b", equal_w, equal_l), ("pre_b", side_w, side_l)]
    span = Row(Drawing("scratch"), 0, 0, nets, gates, PSDM).x1
    row = Row(draw, snap(width / 2 - span / 2), strip_y, nets, gates, PSDM)

    # bitlines turn in on met1 to the contacts of their nodes
    for index, line_x in ((1, cell.bitlines[0]), (2, cell.bitlines[1])):
        x, low, high = row.node(index)
        y = snap(max(low + MCON_SIZE / 2, base + VIA_SIZE / 2 + M1_VIA_END + M1_SPACE + MCON_SIZE / 2 + M1_MCON_END))
        draw.mcon(x, y)
        half = MCON_SIZE / 2 + M1_MCON
        draw.rect(MET1, min(x, line_x) - half, y - half - M1_MCON_END + M1_MCON, max(x, line_x) + half,
                  y + half + M1_MCON_END - M1_MCON)
        draw.rect(MET1, line_x - (MCON_SIZE / 2 + M1_MCON), base, line_x + MCON_SIZE / 2 + M1_MCON, y)

    # pre_b: a poly bar over the three gates, a contact in the middle to the met2 line and the strap
    bar_low = row.top + POLY_DIFF_SPACE
    contact_y = snap(max(bar_low + POLY_LICON_END + LICON_SIZE / 2, row.top + PC_PDIFF_SPACE + LICON_SIZE / 2))
    bar_high = contact_y + LICON_SIZE / 2 + POLY_LICON_END
    first, last = row.gate(0)[0], row.gate(2)[1]
    draw.rect(POLY, first, bar_low, last, bar_high)
    for gx0, gx1, w, _net in row.gates:
        draw.rect(POLY, gx0, strip_y + w, gx1, bar_high)
    centre = width / 2
    draw.licon(centre, contact_y)
    draw.npc(centre, contact_y)
    draw.rect(LI1, centre - LICON_SIZE / 2 - LI_LICON_END, contact_y - LICON_SIZE / 2,
              centre + LICON_SIZE / 2 + LI_LICON_END, contact_y + LICON_SIZE / 2)
    draw.mcon(centre, contact_y)
    draw.via(centre, contact_y)
    draw.rail(contact_y, 0, width)
    draw.precharge_y = contact_y

    # vdd: sources up to a rail above, with well taps on the column edges
    vdd_y = snap(contact_y + RAIL_HALF + M2_SPACE + VIA_SIZE / 2 + M2_VIA_END)
    for index in (0, 3):
        x, low, high = row.node(index)
        draw.rect(LI1, x - LICON_SIZE / 2 - LI_LICON_END, low, x + LICON_SIZE / 2 + LI_LICON_END, vdd_y + MCON_SIZE / 2)
        draw.mcon(x, vdd_y)
        draw.via(x, vdd_y, along_x=False)
    for x in (0, width):
        draw.tap(x, vdd_y, NSDM)
        draw.via(x, vdd_y, along_x=False)
    draw.rail(vdd_y, 0, width)
    top = vdd_y + LICON_SIZE / 2 + TAP_LICON_END + NWELL_PDIFF
    draw.rect(NWELL, -TAP_HALF - NWELL_PDIFF, well_y, width + TAP_HALF + NWELL_PDIFF, top)
    draw.vdd_top = vdd_y
    return top


def foot(draw, cell):
    """write driver, data inverter and sense amplifier below the array, whose bottom boundary (vss) is
    at 0; returns the column's bottom edge"""
    width = cell.width
    middle = width / 2
    bl_x, blb_x = cell.bitlines
    write = devices("write_driver")
    sense = devices("sense_amp")
    rails = {"vss": [0], "vdd": []}
    tap_holes = {NSDM: [], PSDM: []}
    own_p = LICON_SIZE / 2 + PC_PDIFF_SPACE
    own_n = LICON_SIZE / 2 + PC_DIFF_SPACE
    clear = LICON_SIZE / 2 + POLY_LICON + POLY_SPACE + POLY_ENDCAP
    rail_gap = RAIL_HALF + M2_SPACE + VIA_SIZE / 2 + M2_VIA_END
    line_half = MCON_SIZE / 2 + M1_MCON
    pad_half = LICON_SIZE / 2 + POLY_LICON_END

    def rail(net, y):
        draw.rail(y, 0, width)
        rails.setdefault(net, []).append(y)

    def bar(x0, x1, y):
        half = LICON_SIZE / 2 + POLY_LICON
        draw.rect(POLY, x0, y - half, x1, y + half)

    def li_h(x0, x1, y):
        draw.rect(LI1, min(x0, x1) - LICON_SIZE / 2, y - LICON_SIZE / 2, max(x0, x1) + LICON_SIZE / 2, y + LICON_SIZE / 2)

    def li_v(x, y0, y1):
        draw.rect(LI1, x - LICON_SIZE / 2, min(y0, y1), x + LICON_SIZE / 2, max(y0, y1))

    def to_line(node, line_x, y):
        li_h(node[0], line_x, y)
        draw.mcon(line_x, y)

    def centred(nets, gates, top):
        span = Row(Drawing("scratch"), 0, 0, nets, gates, None).x1
        height = max(gate[1] for gate in gates)
        return Row(draw, snap(middle - span / 2), snap(top - height), nets, gates, None)

    def mirrored(nets, gates, right_sizes, top, x0=DIFF_SPACE / 2):
        """a row on the left and its mirror on the right, whose devices take their own sizes"""
        swap = {"bl": "blb", "latch": "latch_b", "q": "qb", "mid": "mid_b", "d_b": "d"}
        height = max(gate[1] for gate in gates)
        left = Row(draw, x0, snap(top - height), nets, gates, None)
        flipped = [(swap.get(net, net),) + size for (net, _w, _l), size in zip(reversed(gates), reversed(right_sizes))]
        names = [swap.get(net, net) for net in reversed(nets)]
        span = Row(Drawing("scratch"), 0, 0, names, flipped, None).x1
        right = Row(draw, width - x0 - span, snap(top - height), names, flipped, None)
        return left, right

    def gate_bar(row, indices, y, to_x=None):
        """a bar at y joining the gates of row at indices, with a contact at to_x"""
        xs = [row.gate(i)[0] for i in indices] + [row.gate(i)[1] for i in indices]
        if to_x is not None:
            xs += [to_x - LICON_SIZE / 2 - POLY_LICON, to_x + LICON_SIZE / 2 + POLY_LICON]
        bar(min(xs), max(xs), y)
        for i in indices:
            gx0, gx1 = row.gate(i)
            draw.rect(POLY, gx0, min(y, row.y0), gx1, max(y, row.top if y > row.top else row.y0))

    def dummies(row, length):
        first_x, last_x = row.nodes[0][1], row.x1
        for x0, x1 in ((first_x - POLY_DIFF_SPACE - length, first_x - POLY_DIFF_SPACE),
                       (last_x + POLY_DIFF_SPACE, last_x + POLY_DIFF_SPACE + length)):
            draw.rect(POLY, x0, row.y0 - POLY_ENDCAP, x1, row.top + POLY_ENDCAP)

    def edge_taps(y, implant):
        half = LICON_SIZE / 2 + TAP_LICON_END + IMPLANT
        for x in (0, width):
            draw.tap(x, y, implant)
            draw.via(x, y, along_x=False)
            tap_holes[implant].append((x - TAP_HALF - IMPLANT, y - half, x + TAP_HALF + IMPLANT, y + half))

    # write driver: two nmos strips, bitline at each outer end, vss in the middle
    top = snap(cell.strip_y - 2 * POLY_ENDCAP - POLY_SPACE)
    # strips pushed together, so that the outer gate legs stay clear of the bitlines
    driver = [("d_b",) + write["xdatal"], ("wen",) + write["xenl"]]
    span = Row(Drawing("scratch"), 0, 0, ["bl", None, "vss"], driver, None).x1
    x0 = math.floor(round((middle - DIFF_SPACE / 2 - span) / GRID, 6)) * GRID
    left, right = mirrored(["bl", None, "vss"], driver, [write["xdatar"], write["xenr"]], top, x0)
    strip_bottom = left.y0
    for row, index, line_x in ((left, 0, bl_x), (right, 2, blb_x)):
        node = row.node(index)
        to_line(node, line_x, node[2] - LI_LICON_END - LICON_SIZE / 2)
    for row, index in ((left, 2), (right, 0)):
        x, low, high = row.node(index)
        draw.rect(LI1, min(x, middle) - LICON_SIZE / 2, low, max(x, middle) + LICON_SIZE / 2, 0)

    # write enable: a poly bar under the inner gates, contact in the middle
    wen_y = snap(strip_bottom - PC_DIFF_SPACE - LICON_SIZE / 2)
    gate_bar(left, [1], wen_y)
    gate_bar(right, [0], wen_y)
    bar(left.gate(1)[0], right.gate(0)[1], wen_y)
    draw.gate_contact(middle, wen_y)
    draw.up(middle, wen_y)
    rail("wen", wen_y)
    draw.wen_y = wen_y

    # data bars: d from the middle to the right gate, d_b from the left gate
    data_y = snap(wen_y - 2 * (LICON_SIZE / 2 + POLY_LICON) - POLY_SPACE)
    gate_bar(left, [0], data_y)
    gate_bar(right, [1], data_y)
    bar(middle - pad_half, right.gate(1)[1], data_y)
    data_b_x = snap(middle - 2 * pad_half - POLY_SPACE)
    bar(left.gate(0)[0], data_b_x + pad_half, data_y)
    for x in (middle, data_b_x):
        draw.poly_contact(x, data_y)
        li_v(x, data_y - LICON_SIZE / 2 - LI_LICON_END, data_y + LICON_SIZE / 2 + LI_LICON_END)
    draw.mcon(middle, data_y)
    npc_half = LICON_SIZE / 2 + NPC_LICON
    draw.rect(NPC, data_b_x - npc_half, data_y - npc_half, middle + npc_half, wen_y + npc_half)
    draw.rect(MET1, middle - line_half, data_y - MCON_SIZE / 2 - M1_MCON_END, middle + line_half,
              data_y + MCON_SIZE / 2 + M1_MCON_END)

    # inverter right of the middle, its nmos low enough for the output li to pass under the d contact
    inverter_n, inverter_p = write["xinvn"], write["xinvp"]
    ground_x = middle + LICON_SIZE / 2 + LI_LICON_END + LI_SPACE + LICON_SIZE / 2
    probe = Row(Drawing("scratch"), 0, 0, ["d_b", "vss"], [("d",) + inverter_n], None)
    inverter_x0 = snap(ground_x - probe.node(1)[0])
    n_top = snap(min(data_y - LICON_SIZE / 2 - POLY_LICON - POLY_DIFF_SPACE,
                     data_y - 2 * (LICON_SIZE / 2 + LI_LICON_END) - LI_SPACE + inverter_n[0] / 2))
    n_row = Row(draw, inverter_x0, n_top - inverter_n[0], ["d_b", "vss"], [("d",) + inverter_n], None)
    gate_x0, gate_x1 = n_row.gate(0)
    draw.rect(POLY, gate_x0, n_top, gate_x1, data_y)
    draw.rect(NSDM, 0, n_row.y0 - IMPLANT, width, 0)
    well_top = n_row.y0 - NWELL_NDIFF_SPACE
    p_top = well_top - NWELL_PDIFF
    p_row = Row(draw, inverter_x0, p_top - inverter_p[0], ["d_b", "vdd"], [("d",) + inverter_p], None)
    draw.rect(POLY, gate_x0, p_top, gate_x1, n_row.y0)

    # inverter output to the d_b bar, ground up to the write driver's
    out_n, out_p = n_row.node(0), p_row.node(0)
    out_y = (out_n[1] + out_n[2]) / 2
    li_v(out_n[0], out_p[1], out_n[2])
    li_h(data_b_x, out_n[0], out_y)
    li_v(data_b_x, out_y, data_y)
    ground = n_row.node(1)
    write_ground = right.node(0)
    li_v(ground[0], ground[1], write_ground[1] + LICON_SIZE)
    li_h(write_ground[0], ground[0], write_ground[1] + LICON_SIZE / 2)

    # inverter supply on a rail of its own
    x, low, high = p_row.node(1)
    supply_y = snap((low + high) / 2)
    draw.up(x, supply_y, along_x=False)
    rail("vdd", supply_y)

    # isolation pair: two fingers a side, bitline ends joined on li above the row
    iso = sense["xisol"]
    iso_b = sense["xisor"]
    fingers = [("iso", iso[0] / 2, iso[1])] * 2
    probe = Row(Drawing("scratch"), 0, 0, ["bl", "latch", "bl"], fingers, None)
    bridge = probe.node(1)[2] + LI_SPACE + LICON_SIZE / 2
    inverter_low = min(p_row.node(0)[1], p_row.node(1)[1])
    iso_top = snap(min(inverter_low - LI_SPACE - LICON_SIZE / 2 - bridge + probe.top, p_row.y0 - DIFF_SPACE))
    iso_left, iso_right = mirrored(["bl", "latch", "bl"], fingers, [(iso_b[0] / 2, iso_b[1])] * 2, iso_top)
    bridge_y = snap(iso_left.y0 + bridge)
    for row, line_x in ((iso_left, bl_x), (iso_right, blb_x)):
        for index in (0, 2):
            x, low, high = row.node(index)
            li_v(x, high, bridge_y)
        li_h(row.node(0)[0], row.node(2)[0], bridge_y)
        draw.mcon(line_x, bridge_y)
    draw.bitline_end = bridge_y - MCON_SIZE / 2 - M1_MCON_END
    latch_x, latch_b_x = iso_left.node(1)[0], iso_right.node(1)[0]
    turn = snap(iso_left.y0 + DIFF_LICON + LICON_SIZE / 2)
    for line_x in (latch_x, latch_b_x):
        draw.mcon(line_x, turn)
    lines_top = turn + MCON_SIZE / 2 + M1_MCON_END

    # gate contacts each side, between the latch line and d
    side_x = snap((latch_x + line_half + middle - M1_WIDTH / 2) / 2)

    def sides(y):
        for x in (side_x, width - side_x):
            draw.gate_contact(x, y)
            draw.up(x, y, along_x=False)

    iso_y = snap(iso_left.y0 - own_p)
    for row in (iso_left, iso_right):
        gate_bar(row, [0, 1], iso_y)
    bar(iso_left.gate(0)[0], iso_right.gate(1)[1], iso_y)
    sides(iso_y)
    rail("iso", iso_y)
    draw.iso_y = iso_y

    # latch precharge, vdd at the outer ends
    pre_left, pre_right = mirrored(["vdd", "latch"], [("pre_b",) + sense["xprel"]], [sense["xprer"]], snap(iso_y - clear))
    for row, index, line_x in ((pre_left, 1, latch_x), (pre_right, 0, latch_b_x)):
        node = row.node(index)
        to_line(node, line_x, (node[1] + node[2]) / 2)
    pre_y = snap(pre_left.y0 - own_p)
    for row in (pre_left, pre_right):
        gate_bar(row, [0], pre_y)
    bar(pre_left.gate(0)[0], pre_right.gate(0)[1], pre_y)
    sides(pre_y)
    rail("pre_b", pre_y)
    draw.sense_pre_y = pre_y

    # vdd rail, edge taps and li across
    vdd_y = snap(pre_y - 2 * (VIA_SIZE / 2 + M1_VIA_END) - M1_SPACE)
    edge_taps(vdd_y, NSDM)
    rail("vdd", vdd_y)
    li_h(0, width, vdd_y)
    for row, index in ((pre_left, 0), (pre_right, 1)):
        x, low, high = row.node(index)
        li_v(x, low, vdd_y)

    # d from met3 down to met1
    draw.data_drop = snap(vdd_y - RAIL_HALF - M2_SPACE - VIA_SIZE / 2 - M2_VIA_END)
    draw.via(middle, draw.data_drop, along_x=False)
    draw.via2(middle, draw.data_drop)
    draw.line(MET1, middle, draw.data_drop, data_y, width=M1_WIDTH)

    # Each cross-coupled gate reaches the far latch line on a met2 jumper of its own, below the
    # devices it serves. Bars of poly that cross over or under the row put one latch node nearer
    # the pre_b and se lines than the other, which made the latch nodes split by 3 mV when pre_b
    # rose.
    def cross(x, y, line_x):
        draw.gate_contact(x, y)
        draw.up(x, y, along_x=False)
        draw.via(line_x, y, along_x=False)
        half = VIA_SIZE / 2 + M2_VIA
        draw.rect(MET2, min(x, line_x) - half, y - half, max(x, line_x) + half, y + half)

    jumper_gap = 2 * (VIA_SIZE / 2 + M1_VIA_END) + M2_SPACE

    # pull-ups in one row, dummies at the ends
    ups = centred(["latch", "vdd", "latch_b"], [("latch_b",) + sense["xpul"], ("latch",) + sense["xpur"]],
                  snap(vdd_y - LICON_SIZE / 2 - LI_SPACE - LICON_SIZE / 2))
    for index, line_x in ((0, latch_x), (2, latch_b_x)):
        node = ups.node(index)
        to_line(node, line_x, (node[1] + node[2]) / 2)
    x, low, high = ups.node(1)
    li_v(x, high, vdd_y)
    dummies(ups, sense["xpul"][1])
    first_y = snap(ups.y0 - clear)
    second_y = snap(first_y - jumper_gap)
    for (gx0, gx1), y in ((ups.gate(0), first_y), (ups.gate(1), second_y)):
        draw.rect(POLY, gx0, y, gx1, ups.y0)
    cross(side_x, first_y, latch_b_x)
    cross(width - side_x, second_y, latch_x)
    well_bottom = snap(ups.y0 - NWELL_PDIFF)
    draw.rect(NWELL, -TAP_HALF - NWELL_PDIFF, well_bottom, width + TAP_HALF + NWELL_PDIFF, well_top)
    draw.band(PSDM, 0, well_bottom, width, p_row.top + IMPLANT, tap_holes[NSDM])

    # pull-downs: two like rows sharing their gate lines, jumpers between them
    pdl, pdr = sense["xpdl"], sense["xpdr"]
    fingers = [("latch_b", pdl[0] / 2, pdl[1]), ("latch", pdr[0] / 2, pdr[1])]
    upper = centred(["latch", "tail", "latch_b"], fingers,
                    snap(min(second_y - clear, well_bottom - NWELL_NDIFF_SPACE)))
    first_y = snap(upper.y0 - own_n)
    second_y = snap(first_y - jumper_gap)
    lower = centred(["latch", "tail", "latch_b"], fingers, snap(second_y - own_n))
    for i in (0, 1):
        draw.rect(POLY, upper.gate(i)[0], lower.top, upper.gate(i)[1], upper.y0)
    cross(side_x, first_y, latch_b_x)
    cross(width - side_x, second_y, latch_x)
    for row in (upper, lower):
        for index, line_x in ((0, latch_x), (2, latch_b_x)):
            node = row.node(index)
            to_line(node, line_x, (node[1] + node[2]) / 2)
        dummies(row, pdl[1])

    # footer: two fingers, tail in the middle, se bar below, vss at the ends to the edge taps
    foot_w, foot_l = sense["xfoot"]
    footer = centred(["vss", "tail", "vss"], [("se", foot_w / 2, foot_l), ("se", foot_w / 2, foot_l)],
                     snap(lower.y0 - 2 * POLY_ENDCAP - POLY_SPACE))

    # A vss rail between the pull-downs and the footer screens the se rail from the jumpers; without
    # it se reached the lower jumper's latch node 0.02 fF more than the other.
    rail("vss", snap(lower.y0 - POLY_ENDCAP - POLY_SPACE / 2))

    # tail line, narrow between its contacts
    tail_x = footer.node(1)[0]
    ends = []
    for row in (upper, lower, footer):
        node = row.node(1)
        y = (node[1] + node[2]) / 2
        draw.mcon(tail_x, y)
        draw.rect(MET1, tail_x - line_half, y - MCON_SIZE / 2 - M1_MCON_END, tail_x + line_half, y + MCON_SIZE / 2 + M1_MCON_END)
        ends.append(y)
    draw.line(MET1, tail_x, min(ends), max(ends), width=M1_WIDTH)
    se_y = snap(footer.y0 - own_n)
    gate_bar(footer, [0, 1], se_y)
    draw.gate_contact(middle, se_y)
    draw.up(middle, se_y)
    rail("se", se_y)
    draw.se_y = se_y
    ground_y = snap(se_y - rail_gap)
    edge_taps(ground_y, PSDM)
    rail("vss", ground_y)
    for index, edge in ((0, 0), (2, width)):
        x, low, high = footer.node(index)
        li_v(x, low, ground_y)
        li_h(x, edge, ground_y)

    # output buffers: nmos row, then pmos row in a well of its own with a tap row below it
    first_n = sense["xbufl2n"]
    second_n = sense["xbufl1n"]
    first_p = sense["xbufl2p"]
    second_p = sense["xbufl1p"]
    n_top = snap(ground_y - LICON_SIZE / 2 - LI_SPACE - LICON_SIZE - LI_LICON_END - own_n)
    n_left, n_right = mirrored(["q", "vss", "mid"], [("mid",) + first_n, ("latch",) + second_n],
                               [sense["xbufr2n"], sense["xbufr1n"]], n_top)
    gap = max(NWELL_NDIFF_SPACE + NWELL_PDIFF, PC_DIFF_SPACE + LICON_SIZE + PC_PDIFF_SPACE)
    p_left, p_right = mirrored(["q", "vdd", "mid"], [("mid",) + first_p, ("latch",) + second_p],
                               [sense["xbufr2p"], sense["xbufr1p"]], snap(n_left.y0 - gap))
    contact_y = snap(n_left.y0 - PC_DIFF_SPACE - LICON_SIZE / 2)
    latch_y = snap(max(n_top + own_n, n_left.node(1)[2] + LI_SPACE + LICON_SIZE / 2 + LI_LICON_END))
    for n_row, p_row, out, inner, line_x in ((n_left, p_left, 0, 2, latch_x), (n_right, p_right, 2, 0, latch_b_x)):
        outer_gate = 0 if out == 0 else 1
        inner_gate = 1 - outer_gate
        for i in (0, 1):
            draw.rect(POLY, n_row.gate(i)[0], p_row.top, n_row.gate(i)[1], n_row.y0)

        # input: the inner gate rises to a contact, li across to the latch line
        gx0, gx1 = n_row.gate(inner_gate)
        draw.rect(POLY, gx0, n_row.top, gx1, latch_y)
        draw.gate_contact((gx0 + gx1) / 2, latch_y, along_x=False)
        to_line(((gx0 + gx1) / 2,), line_x, latch_y)

        # first stage output to the second stage gate, in the gap between the rows
        gx0, gx1 = n_row.gate(outer_gate)
        x = (gx0 + gx1) / 2
        draw.poly_contact(x, contact_y, along_x=False)
        node_n, node_p = n_row.node(inner), p_row.node(inner)
        li_v(node_n[0], node_n[1], node_p[2])
        li_h(x + (LI_LICON_END if node_n[0] < x else -LI_LICON_END), node_n[0], contact_y)

        # output contacts for the met1 line to the bottom edge
        node_n, node_p = n_row.node(out), p_row.node(out)
        for node in (node_n, node_p):
            draw.mcon(node[0], (node[1] + node[2]) / 2)

        # supplies: source contacts up to a vss rail on the nmos row and down to the tap row
        node = n_row.node(1)
        draw.up(node[0], (node[1] + node[2]) / 2, along_x=False)
    buffer_vss = (n_left.node(1)[1] + n_left.node(1)[2]) / 2
    rail("vss", buffer_vss)
    for x in (latch_x, latch_b_x):
        draw.line(MET1, x, latch_y - MCON_SIZE / 2 - M1_MCON_END, lines_top)
    draw.band(NSDM, 0, n_left.y0 - IMPLANT, width, well_bottom - NWELL_NDIFF_SPACE + IMPLANT, tap_holes[PSDM])

    # tap row for the buffer well, vdd rail on it
    tap_y = snap(p_left.y0 - DIFF_SPACE - LICON_SIZE / 2 - TAP_LICON_END)
    tap_x0, tap_x1 = p_left.node(1)[0] - 0.3, p_right.node(1)[0] + 0.3
    half_y = LICON_SIZE / 2 + TAP_LICON_END
    draw.rect(TAP, tap_x0, tap_y - half_y, tap_x1, tap_y + half_y)
    draw.rect(NSDM, tap_x0 - IMPLANT, tap_y - half_y - IMPLANT, tap_x1 + IMPLANT, tap_y + half_y + IMPLANT)
    for node in (p_left.node(1), p_right.node(1)):
        draw.licon(node[0], tap_y)
        li_v(node[0], node[2], tap_y)
        li_h(node[0] - LI_LICON_END, node[0] + LI_LICON_END, tap_y)
        draw.up(node[0], tap_y, along_x=False)
    rail("vdd", tap_y)
    bottom = snap(tap_y - half_y - NWELL_PDIFF)
    draw.rect(NWELL, -TAP_HALF - NWELL_PDIFF, bottom, width + TAP_HALF + NWELL_PDIFF, snap(p_left.top + NWELL_PDIFF))
    draw.band(PSDM, 0, p_left.y0 - IMPLANT, width, p_left.top + IMPLANT)

    # outputs: met1 lines from both rows to the bottom edge
    for row_n, index, name in ((n_left, 0, "q"), (n_right, 2, "qb")):
        x = row_n.node(index)[0]
        top = (row_n.node(index)[1] + row_n.node(index)[2]) / 2 + MCON_SIZE / 2 + M1_MCON_END
        draw.line(MET1, x, bottom, top)
        draw.pin(MET1, name, x - 0.07, bottom, x + 0.07, bottom + 0.3)
    draw.foot_rails = rails
    return bottom


def column():
    cell = bitcell()
    draw = Drawing("column")
    height = cell.height

    # array: word 0 at the bottom, every other row flipped so that rows share their rails
    for word in range(WORDS):
        flipped = word % 2 == 1
        origin = (0, (word + 1) * height if flipped else word * height)
        draw.cell.add(gdstk.Reference(cell.cell, origin, x_reflection=flipped))
        y = origin[1] - cell.word_y if flipped else origin[1] + cell.word_y
        draw.pin(MET2, f"wl{word}", cell.width / 2 - 0.3, y - RAIL_HALF, cell.width / 2 + 0.3, y + RAIL_HALF)
    base = WORDS * height

    top = precharge(draw, cell, base)
    draw.pin(MET2, "pre_b", cell.width / 2 - 0.6, draw.precharge_y - RAIL_HALF, cell.width / 2 - 0.2, draw.precharge_y + RAIL_HALF)
    draw.pin(MET2, "vdd", cell.width / 2 - 0.3, draw.vdd_top - RAIL_HALF, cell.width / 2 + 0.3, draw.vdd_top + RAIL_HALF)
    draw.pin(MET2, "vss", cell.width / 2 - 0.3, base - RAIL_HALF, cell.width / 2 + 0.3, base + RAIL_HALF)
    bottom = foot(draw, cell)
    middle = cell.width / 2
    for x in cell.bitlines:
        draw.line(MET1, x, draw.bitline_end, 0)

    # met3: supplies on the outer tracks, pre_b down the middle to the sense amplifier, d up the
    # middle from the bottom edge to where it drops to met1
    draw.strap(cell.tracks[0], bottom, base, [base] + draw.foot_rails["vss"])
    draw.strap(cell.tracks[-1], bottom, top, [draw.vdd_top] + draw.foot_rails["vdd"])
    draw.strap(middle, draw.sense_pre_y, draw.precharge_y, [draw.sense_pre_y, draw.precharge_y])
    draw.rect(MET3, middle - STRAP_HALF, bottom, middle + STRAP_HALF, draw.data_drop)
    draw.pin(MET3, "d", middle - 0.1, bottom, middle + 0.1, bottom + 0.3)
    draw.pin(MET2, "wen", middle - 0.6, draw.wen_y - RAIL_HALF, middle - 0.2, draw.wen_y + RAIL_HALF)
    draw.pin(MET2, "iso", middle - 0.6, draw.iso_y - RAIL_HALF, middle - 0.2, draw.iso_y + RAIL_HALF)
    draw.pin(MET2, "se", middle - 0.6, draw.se_y - RAIL_HALF, middle - 0.2, draw.se_y + RAIL_HALF)
    return draw, cell


def main():
    parser = argparse.ArgumentParser(description="draw the yerlatch column")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "column.gds"))
    arguments = parser.parse_args()

    draw, cell = column()
    bbox = draw.cell.bounding_box()
    print(f"bitcell {cell.width:.3f} x {cell.height:.3f} um, column pitch {cell.width:.3f} um, "
          f"extent {bbox[1][0] - bbox[0][0]:.3f} x {bbox[1][1] - bbox[0][1]:.3f} um")

    library = gdstk.Library("yerlatch", unit=1e-6, precision=1e-9)
    library.add(draw.cell, *draw.cell.dependencies(True))
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
