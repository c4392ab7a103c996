#!/usr/bin/env python3
"""Layout of apura_core: rows of kit PCells, each row over its own bus of one track per net."""

import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
OUT = ROOT / "build/gds/apura_core.gds"

# layers (number, datatype)
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL, EXTBLOCK = (125, 0), (126, 0), (31, 0), (111, 0)
LABEL = {METAL3: (30, 25), METAL4: (50, 25)}

GRID = 0.005
PITCH = 0.52          # columns: M2 pads of 0.3 side by side keep 0.22
TRACK = 0.42          # bus tracks on Metal4
GAP = 0.6             # between items of a row
SEGMENT = 100.0       # rsil segment length; long resistors are drawn as series segments
RHIGH_SEGMENT = 50.0
ROW_WIDTH = 215.0
TAP_SPACING = 18.0   # latch-up: every active within 20 um of a tie

# Nets that hold the residue charge: their tracks keep two empty pitches on each side, their trunks one,
# since every 10 fF on them moves the gain by about 0.9 %.
SENSITIVE = re.compile(r"^([ab]_top[pm]|gp|gm)$")

# unit capacitor array: 22.4 um across leaves each channel four top-plate lanes, 8 um and more from
# the bottom-plate lanes under the next column; 14.7 um along keeps the Metal5 bottom plates, each
# over 10 um wide, 0.6 um apart (M5.f)
UNIT = 12.9
UNIT_PITCH_X = 22.4
UNIT_PITCH_Y = 14.7
LANE = 1.04

# a top plate's Metal5 island, 0.62 um wide, 0.25 um from its bottom plate (M5.e)
ISLAND = 0.56

# Bottom-plate tracks of one bank and side lie together, each group between vss shields, so
# that no bus track couples one bank's bottom plates to the other's or one side to the other.
BOTTOM = re.compile(r"^([ab])_bot([pm])(\d+)$")
BOTTOM_GROUPS = [("a", "p"), ("b", "p"), ("a", "m"), ("b", "m")]

# Top-plate tracks of a bank side by side, the banks apart with vss shields on both sides, so that
# every top-plate track has its own bank's other side on one side and vss on the other.
TOP_ORDER = [None, "a_topp", "a_topm", None, "b_topm", "b_topp", None]

# The outputs each between two vss shields, so both see the same load and little of each other;
# not in the row of the top plates, where the gates' tracks lie above them.
OUTPUT_ORDER = [None, "outp", None, "outm", None]


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell("apura_core")

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, dx, dy):
        for polygon in pcell.polygons:
            self.cell.add(polygon.copy().translate(dx, dy))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def via12(self, x, y):
        """Metal1 to Metal3 at one point: Via1, a Metal2 pad, Via2."""
        self.square(VIA1, x, y, 0.19)
        self.rect(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.square(VIA2, x, y, 0.19)
        self.rect(METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)
        self.rect(METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via45(self, x, y):
        """Metal5 to Metal3 at one point: Via4, a Metal4 pad, Via3."""
        self.square(VIA4, x, y, 0.19)
        self.rect(METAL4, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.square(VIA3, x, y, 0.19)
        self.rect(METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


# ---------------------------------------------------------------- netlist

def subcircuits(path):
    lines, cells, current = [], {}, None
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            current = tokens[1].lower()
            cells[current] = (tokens[2:], [])
        elif tokens[0].lower() == ".ends":
            current = None
        elif current:
            cells[current][1].append(tokens)
    return cells


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnum]?)", text.lower())
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)] * 1e6


def devices():
    """Flat device list of apura_core: name, model, nets, w, l, ng (um)."""
    cells = {}
    for path in CELLS.glob("*.spice"):
        cells.update(subcircuits(path))
    found = []

    def walk(cell, nets, prefix):
        ports, body = cells[cell]
        mapping = dict(zip(ports, nets))
        for tokens in body:
            nodes = [t for t in tokens[1:] if "=" not in t]
            values = dict(t.lower().split("=", 1) for t in tokens if "=" in t)
            model = nodes[-1].lower()
            local = [mapping.get(n, prefix + n) for n in nodes[:-1]]
            if model in cells:
                walk(model, local, prefix + tokens[0] + "_")
            elif tokens[0][0].lower() == "x":
                found.append({"name": prefix + tokens[0], "model": model, "nets": local,
                              "w": number(values["w"]), "l": number(values["l"]),
                              "ng": int(values.get("ng", "1"))})

    walk("apura_core", cells["apura_core"][0], "")
    return cells["apura_core"][0], {d["name"]: d for d in found}


# ---------------------------------------------------------------- items

class Item:
    """One placed thing of a row. draw() returns its terminals as (net, x, y) on Metal3."""
    width = 0.0
    low = 0.0
    high = 0.0
    well = False

    def pcells(self):
        return []


class Mos(Item):
    """A MOSFET of ng fingers: sources strapped on Metal1 below, drains on Metal2 across, gates on a poly bar above."""

    def __init__(self, kind, nets, w_finger, l, ng):
        self.kind, self.nets = kind, nets          # nets: drain, gate, source
        self.w, self.l, self.ng = w_finger, l, ng
        self.key = f"{kind}_w{w_finger:g}_l{l:g}_ng{ng}".replace(".", "p")
        self.width = max(self.pitch() * ng + 0.3, 3 * PITCH) + 0.2
        self.low, self.high = -0.7, w_finger + 0.65
        self.well = kind == "pmos"

    def pitch(self):
        return max(self.l, 0.13) + 0.38 if self.l < 0.5 else self.l + 0.38

    def pcells(self):
        return [(self.key, self.kind, {"w": f"{self.w * self.ng:g}u", "l": f"{self.l:g}u", "ng": str(self.ng)})]

    def draw(self, drawing, x0, y0, library):
        pcell = library[self.key]
        (bx0, _), (bx1, _) = pcell.bounding_box()
        dx = x0 + (self.width - (bx1 - bx0)) / 2 - bx0
        drawing.place(pcell, dx, y0)
        w = self.w
        stripes = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                          for p in pcell.polygons if (p.layer, p.datatype) == METAL1
                          and abs(p.bounding_box()[1][1] - p.bounding_box()[0][1] - w) < 1e-3})
        fingers = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                          for p in pcell.polygons if (p.layer, p.datatype) == GATPOLY})
        if len(stripes) != self.ng + 1 or len(fingers) != self.ng:
            raise SystemExit(f"{self.key}: {len(stripes)} contact stripes, {len(fingers)} fingers")
        left, right = x0, x0 + self.width
        yd, yg, ys = y0 + w / 2, y0 + w + 0.35, y0 - 0.4
        # sources
        for i, (a, b) in enumerate(stripes):
            if i % 2 == 0:
                drawing.rect(METAL1, dx + a, y0 - 0.55, dx + b, y0)
        drawing.rect(METAL1, left, y0 - 0.55, right, y0 - 0.25)
        # drains
        for i, (a, b) in enumerate(stripes):
            if i % 2 == 1:
                middle = dx + (a + b) / 2
                drawing.rect(METAL1, middle - 0.105, yd - 0.145, middle + 0.105, yd + 0.145)
                drawing.square(VIA1, middle, yd, 0.19)
        drawing.rect(METAL2, left, yd - 0.145, right, yd + 0.145)
        # gates
        drawing.rect(GATPOLY, dx + fingers[0][0] - 0.1, y0 + w + 0.14, dx + fingers[-1][1] + 0.1, y0 + w + 0.5)
        for a, b in fingers:
            drawing.square(CONT, dx + (a + b) / 2, y0 + w + 0.32, 0.16)
        drawing.rect(METAL1, left, y0 + w + 0.2, right, y0 + w + 0.5)
        # access columns: source, drain, gate
        xs, xd, xg = (left + 0.3 + k * PITCH for k in range(3))
        drawing.via12(xs, ys)
        drawing.via2(xd, yd)
        drawing.via12(xg, yg)
        drain, gate, source = self.nets
        return [(source, xs, ys), (drain, xd, yd), (gate, xg, yg)]


class Tap(Item):
    """Substrate or well tie."""

    def __init__(self, kind, net):
        self.kind, self.net = kind, net
        self.key = f"{kind}_tie"
        self.width = 1.0 if kind == "ptap1" else 1.5
        self.low, self.high = -0.3, 1.1
        self.well = kind == "ntap1"

    def pcells(self):
        size = {"ptap1": "0.78u", "ntap1": "1u"}[self.kind]
        return [(self.key, self.kind, {"w": size, "l": size})]

    def draw(self, drawing, x0, y0, library):
        pcell = library[self.key]
        (bx0, by0), (bx1, by1) = pcell.bounding_box()
        side = {"ptap1": 0.78, "ntap1": 1.0}[self.kind]
        dx = x0 + (self.width - side) / 2
        drawing.place(pcell, dx, y0)
        x, y = dx + side / 2, y0 + side / 2
        drawing.rect(METAL1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        drawing.via12(x, y)
        return [(self.net, x, y)]


class Resistor(Item):
    """Series segments side by side, joined alternately at top and bottom; both ends at the bottom."""

    def __init__(self, kind, chains, w, segment):
        # chains: list of (net_a, net_b, [slot of each segment in order])
        self.kind, self.chains, self.w, self.segment = kind, chains, w, segment
        self.slots = max(s for _, _, slots in chains for s in slots) + 1
        # rsil segments share one EXTBlock; rhigh carries its own pSD and SalBlock, so it keeps its spacing
        self.step = w + (0.6 if kind == "rsil" else 1.0)
        self.width = self.slots * self.step + 0.4
        self.key = f"{kind}_w{w:g}_l{segment:g}".replace(".", "p")
        self.low, self.high = -0.9, segment + 0.9

    def pcells(self):
        return [(self.key, self.kind, {"w": f"{self.w:g}u", "l": f"{self.segment:g}u"})]

    def draw(self, drawing, x0, y0, library):
        pcell = library[self.key]
        heads = sorted([p.bounding_box() for p in pcell.polygons if (p.layer, p.datatype) == METAL1],
                       key=lambda b: b[0][1])
        bottom, top = heads[0], heads[-1]
        blocks = [p.bounding_box() for p in pcell.polygons if (p.layer, p.datatype) == EXTBLOCK]
        if self.kind == "rsil":
            low = min(b[0][1] for b in blocks)
            high = max(b[1][1] for b in blocks)
            drawing.rect(EXTBLOCK, x0 + 0.4 - 0.18, y0 + low, x0 + 0.4 + (self.slots - 1) * self.step + self.w + 0.18,
                         y0 + high)
        terminals, bridges = [], {"top": [], "bottom": []}
        for net_a, net_b, slots in self.chains:
            for s in slots:
                drawing.place(pcell, x0 + 0.4 + s * self.step, y0)
            for k in range(len(slots) - 1):
                end = "top" if k % 2 == 0 else "bottom"
                bridges[end].append((slots[k], slots[k + 1], net_a))
            for s, net in ((slots[0], net_a), (slots[-1], net_b)):
                x = x0 + 0.4 + s * self.step + self.w / 2
                drawing.rect(METAL1, x - 0.2, y0 + bottom[0][1] - 0.45, x + 0.2, y0 + bottom[1][1])
                y = y0 + bottom[0][1] - 0.25
                drawing.via12(x, y)
                terminals.append((net, x, y))
        for end, head in (("top", top), ("bottom", bottom)):
            taken = []
            for a, b, net in bridges[end]:
                xa = x0 + 0.4 + min(a, b) * self.step + self.w / 2
                xb = x0 + 0.4 + max(a, b) * self.step + self.w / 2
                y = y0 + (head[0][1] + head[1][1]) / 2
                if abs(a - b) == 1:
                    drawing.rect(METAL1, xa, y0 + head[0][1], xb, y0 + head[1][1])
                    continue
                for other in taken:
                    if not (xb + 0.5 < other[0] or other[1] + 0.5 < xa):
                        raise SystemExit(f"{self.key}: crossing bridges at the {end}")
                taken.append((xa, xb))
                for x in (xa, xb):
                    drawing.rect(METAL1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                    drawing.square(VIA1, x, y, 0.19)
                drawing.rect(METAL2, xa - 0.15, y - 0.15, xb + 0.15, y + 0.15)
        return terminals


class Capacitor(Item):
    """A MIM capacitor: bottom plate out through a Metal5 tab, top plate through TopMetal1 and a Metal5 island."""

    def __init__(self, top, bottom, side):
        self.nets, self.side = (top, bottom), side
        self.key = f"cmim_{side:g}".replace(".", "p")
        self.width = side + 0.6 + 1.12 + 2 * PITCH + 0.63 + 1.7
        self.low, self.high = -1.0, side + 0.7

    def pcells(self):
        return [(self.key, "cmim", {"w": f"{self.side:g}u", "l": f"{self.side:g}u"})]

    def draw(self, drawing, x0, y0, library):
        drawing.place(library[self.key], x0 + 0.6, y0)
        edge = x0 + 0.6 + self.side + 0.6
        x_top, x_bottom = edge + ISLAND, edge + ISLAND + PITCH
        y_top, y_bottom = y0 + self.side * 0.6, y0 + 0.5
        return [top_stack(drawing, x_top, y_top, x0 + 0.6 + self.side - 1.0, self.nets[0]),
                bottom_stack(drawing, x_bottom, y_bottom, edge - 0.3, self.nets[1])]


def top_stack(drawing, x, y, pad_x, net):
    """TopMetal1 from the top plate to a TopVia1 on a Metal5 island, then down to Metal3."""
    drawing.rect(TOPMETAL1, pad_x, y - 0.82, x + 0.63, y + 0.82)
    drawing.rect(METAL5, x - 0.31, y - 0.31, x + 0.31, y + 0.9)
    drawing.square(TOPVIA1, x, y, 0.42)
    drawing.via45(x, y + 0.6)
    return (net, x, y + 0.6)


def bottom_stack(drawing, x, y, plate_x, net):
    drawing.rect(METAL5, plate_x, y - 0.25, x + 0.25, y + 0.25)
    drawing.via45(x, y)
    return (net, x, y)


class UnitArray(Item):
    """The 16 units of both banks in a common-centroid square, in a ring of dummies tied to vss.

    Every row and every column holds one unit of each bank and side, so each group sees the
    same column lengths to the bus."""
    PATTERN = [["a_p", "b_p", "b_m", "a_m"],
               ["b_m", "a_m", "a_p", "b_p"],
               ["b_p", "a_p", "a_m", "b_m"],
               ["a_m", "b_m", "b_p", "a_p"]]

    # Pattern rows from the bottom up. A top plate couples to the bottom plates of the units above
    # and below it: in this order those are the other side of its own bank, except across the
    # middle, where the other bank's same side lies beyond a wider gap.
    ROWS = (3, 0, 2, 1)
    MIDDLE_GAP = 2.0

    # Rows of the top-plate lanes in each column's channel, from the plate edge out. Magic couples
    # a lane to its nearest neighbours only; in this order the other bank's same-side and
    # opposite-side lanes lie beside each top lane for equal lengths over the array.
    TOP_LANES = ((0, 2, 1, 3), (0, 3, 1, 2), (0, 3, 1, 2), (0, 2, 1, 3))

    def __init__(self):
        self.units = {}
        for r in range(1, 5):
            for c in range(1, 5):
                bank, side = self.PATTERN[self.ROWS[r - 1]][c - 1].split("_")
                # a unit's number is its column, so the p and m units of a number share a column
                self.units[(r, c)] = (f"{bank}_top{side}", f"{bank}_bot{side}{c}")
        # the bottom plates go up to the next row's bus and the top plates down to this row's
        tops = {top for top, _ in self.units.values()}
        self.nets = sorted(tops, key=lambda n: (n[2:], n)) + ["vss"]
        self.up = sorted(bottom for _, bottom in self.units.values())
        self.key = "cmim_unit"
        self.width = 6 * UNIT_PITCH_X
        self.low, self.high = -1.0, self.row_y(5) + UNIT + 0.7

    def row_y(self, r):
        return r * UNIT_PITCH_Y + (self.MIDDLE_GAP if r >= 3 else 0.0)

    def pcells(self):
        return [(self.key, "cmim", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"})]

    def draw(self, drawing, x0, y0, library):
        terminals = []
        # Top plates go down the channel to the right of their column. Bottom plates go up under
        # their own column from a Via4 under the plate, where the bottom plates above shield them
        # from every top plate; starting 5 um in from the unit's left edge they miss the output
        # switches' columns above and stay out of Magic's 8 um halo round the top lanes they pass.
        for r in range(6):
            for c in range(6):
                x, y = x0 + 0.6 + c * UNIT_PITCH_X, y0 + self.row_y(r)
                drawing.place(library[self.key], x, y)
                edge = x + UNIT + 0.6
                if (r, c) in self.units:
                    top, bottom = self.units[(r, c)]
                    lane = self.TOP_LANES[c - 1].index(r - 1)
                    terminals.append(top_stack(drawing, edge + ISLAND + lane * LANE, y + 3.0, x + UNIT - 1.0, top))
                    x_bottom = x + 5.0 + (r - 1) * LANE
                    drawing.via45(x_bottom, y + 8.0)
                    terminals.append((bottom, x_bottom, y + 8.0))
                    continue
                # dummy: top plate to its own bottom plate, bottom plates joined round the ring
                drawing.rect(TOPMETAL1, x + UNIT - 1.0, y + 2.18, edge + 1.2, y + 3.82)
                drawing.rect(METAL5, edge - 0.3, y + 2.4, edge + 0.9, y + 3.6)
                drawing.square(TOPVIA1, edge + 0.3, y + 3.0, 0.42)
                if c < 5 and r in (0, 5):
                    drawing.rect(METAL5, edge - 0.3, y + 10.0, edge + UNIT_PITCH_X - 13.5 + 0.3, y + 11.0)
                if r < 5 and c in (0, 5):
                    drawing.rect(METAL5, x + 5.0, y + UNIT - 0.3 + 0.6, x + 6.0, y0 + self.row_y(r + 1))
        # the ring's tie to vss, in the channel left of the inner units
        x = x0 + 0.6 + UNIT + 0.6 + 2.0
        terminals.append(bottom_stack(drawing, x, y0 + 5.0, x - 2.3, "vss"))
        return terminals


# ---------------------------------------------------------------- plan

def split(device, unit_fingers):
    """A device as units of unit_fingers fingers each, joined in parallel by the routes."""
    count = device["ng"] // unit_fingers
    if count * unit_fingers != device["ng"]:
        raise SystemExit(f"{device['name']}: {device['ng']} fingers do not split into {unit_fingers}")
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    d, g, s, _ = device["nets"]
    return [Mos(kind, (d, g, s), device["w"] / device["ng"], device["l"], unit_fingers) for _ in range(count)]


def dummy(template, net):
    """One finger of the template's width and length: every dummy finger is one extracted device."""
    return Mos(template.kind, (net, net, net), template.w, template.l, 1)


def interleave(a, b, middle=()):
    """ABBA order of two equal lists, with a centre group, between dummies."""
    order = []
    for k in range(0, len(a)):
        order.append(a[k] if k % 2 == 0 else b[k])
        order.append(b[k] if k % 2 == 0 else a[k])
    half = len(order) // 2 // 2 * 2
    return order[:half] + list(middle) + order[half:]


def ordered_slots(order, slots, position, step):
    """Tracks in the given order from position on, step apart; an empty name is a vss shield.

    Returns the shields' tracks and the next free position."""
    levels = []
    for net in order:
        if net:
            slots[net] = position
        else:
            levels.append(position)
        position += step
    return levels, position


def plan(found):
    """Rows of items, bottom first. Matched groups are named here; every other device of the
    core is placed by kind, so a device added to the pair lands in a row of its kind."""
    used = set()

    def take(name):
        if name not in found:
            raise SystemExit(f"{name} is no longer in the core: update its matched group in plan()")
        used.add(name)
        return found[name]

    # pair and replica device, interdigitated, dummies at both ends
    pair_a, pair_b = split(take("xpair_xmp"), 2), split(take("xpair_xmm"), 2)
    pair = interleave(pair_a, pair_b, split(take("xpair_xmr"), 1))
    pair = [dummy(pair_a[0], "vss")] + pair + [dummy(pair_a[0], "vss")]

    # tails with the replica tail between them, four 48 um units a side
    tail_a, tail_b = split(take("xpair_xmtp"), 12), split(take("xpair_xmtm"), 12)
    tails = interleave(tail_a, tail_b, split(take("xpair_xmtr"), 6))
    tails = [dummy(tail_a[0], "vss")] + tails + [dummy(tail_a[0], "vss")]

    # cascoded sinks, each pair interleaved, the replica's in the middle; the cascodes set no current,
    # so they go without dummies, and in two-finger units, whose drain on the output is the shared one
    cascode = interleave(split(take("xpair_xmcp"), 2), split(take("xpair_xmcm"), 2), split(take("xpair_xmcr"), 1))
    sink = interleave(split(take("xpair_xmsap"), 2), split(take("xpair_xmsam"), 2))
    sink_fast = interleave(split(take("xpair_xmsbp"), 2), split(take("xpair_xmsbm"), 2))
    sinks = sink[:3] + sink_fast[:1] + split(take("xpair_xmsr"), 1) + sink_fast[1:] + sink[3:]
    sinks = [dummy(sink[0], "vss")] + sinks + [dummy(sink[0], "vss")]

    # loads split and interleaved, then the replica chain and the other resistors
    load_a, load_b = take("xpair_xrlp"), take("xpair_xrlm")
    count = round(load_a["l"] / SEGMENT)
    pattern = ([0, 1, 1, 0] * count)[:2 * count]
    slots_a = [i for i, p in enumerate(pattern) if p == 0]
    slots_b = [i for i, p in enumerate(pattern) if p == 1]
    loads = Resistor("rsil", [(load_a["nets"][0], load_a["nets"][1], slots_a),
                              (load_b["nets"][0], load_b["nets"][1], slots_b)], load_a["w"], load_a["l"] / count)
    chain = series_chain(found, used, "rsil", "vdd", "xpair_rep")
    resistors = [loads, Resistor("rsil", [(chain[0], chain[1], list(range(chain[3])))], chain[2], chain[4])]
    for name, device in found.items():
        if name in used or device["model"] not in ("rsil", "rhigh"):
            continue
        used.add(name)
        length = SEGMENT if device["model"] == "rsil" else RHIGH_SEGMENT
        count = max(2, int(-(-device["l"] // length) + 1) // 2 * 2)
        resistors.append(Resistor(device["model"], [(device["nets"][0], device["nets"][1], list(range(count)))],
                                  device["w"], device["l"] / count))

    # capacitors: the unit array and the pair's own
    capacitors = [Capacitor(d["nets"][0], d["nets"][1], d["w"]) for n, d in found.items()
                  if n not in used and d["model"] == "cap_cmim" and "_unit_" not in n]
    used.update(n for n, d in found.items() if d["model"] == "cap_cmim")

    # everything on the top plates and the gates beside the array, so those nets stay in one row
    def by_bank(names):
        return sorted(names, key=lambda n: (re.sub(r"^x[ab]_", "x_", n), n))

    plate_nmos = [split(take(n), found[n]["ng"])[0] for n in by_bank(
        n for n, d in found.items() if re.match(r"x[ab]_(gate|vcmi)_nmos", n))]
    plate_pmos = [split(take(n), found[n]["ng"])[0] for n in by_bank(
        n for n, d in found.items() if re.match(r"x[ab]_(gate|vcmi)_pmos", n))]
    reset = [split(take(n), found[n]["ng"])[0] for n in ("xpair_xmrp", "xpair_xmrq", "xpair_xmrm")]
    output_nmos = [split(take(n), found[n]["ng"])[0] for n in by_bank(
        n for n, d in found.items() if re.match(r"x[ab]_out_nmos", n))]
    output_pmos = [split(take(n), found[n]["ng"])[0] for n in by_bank(
        n for n, d in found.items() if re.match(r"x[ab]_out_pmos", n))]

    rows = [[UnitArray()] + plate_nmos + plate_pmos + reset + pair,
            output_nmos + cascode + sinks + output_pmos,
            resistors + capacitors,
            tails]

    # the rest, by kind: first in the room beside the tails and the resistors, then in rows of their own;
    # not in the outputs' row, where they added 20 fF to each output
    rest = []
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for name in sorted(found):
            device = found[name]
            if name in used or device["model"] != model:
                continue
            used.add(name)
            rest += split(device, device["ng"])
    limit = row_width(rows[0])
    for k in (3, 2):
        while rest and row_width(rows[k] + rest[:1]) <= limit:
            rows[k].append(rest.pop(0))
    row, width = [], 0.0
    for item in rest:
        if width + item.width + GAP > ROW_WIDTH:
            rows.append(row)
            row, width = [], 0.0
        row.append(item)
        width += item.width + GAP
    if row:
        rows.append(row)

    if missed := sorted(set(found) - used):
        raise SystemExit(f"devices not placed: {missed}")
    return rows


def series_chain(found, used, model, start, end):
    """A chain of equal resistors from start to end with no other connection: nets, width, segments, length."""
    links = {}
    for name, d in found.items():
        if d["model"] == model and name not in used:
            links.setdefault(d["nets"][0], []).append((name, d))
    net, total, width = start, 0.0, None
    while net != end:
        choices = [(n, d) for n, d in links.get(net, []) if n not in used and n.startswith("xpair_xrr")]
        if len(choices) != 1:
            raise SystemExit(f"replica chain broken at {net}")
        name, d = choices[0]
        used.add(name)
        total += d["l"]
        width = d["w"]
        net = d["nets"][1]
    count = round(total / SEGMENT)
    return start, end, width, count, total / count


# ---------------------------------------------------------------- pcells and routing

def draw_pcells(rows):
    specs = {}
    for row in rows:
        for item in row:
            for key, device, parameters in item.pcells():
                specs[key] = (key, device, parameters)
    with tempfile.TemporaryDirectory() as folder:
        spec_path, gds_path = pathlib.Path(folder, "specs.json"), pathlib.Path(folder, "pcells.gds")
        spec_path.write_text(json.dumps(list(specs.values())))
        environment = dict(os.environ, PCELL_SPECS=str(spec_path), PCELL_OUT=str(gds_path),
                           KLAYOUT_PATH=os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"))
        subprocess.run(["klayout", "-zz", "-t", "-rd", "technology_name=sg13g2", "-r", str(ROOT / "layout/pcells.py")],
                       env=environment, check=True)
        library = gdstk.read_gds(str(gds_path))
    cells = {cell.name: cell for cell in library.cells}
    for cell in cells.values():
        cell.remove(*cell.labels)
    return cells


def with_taps(row):
    """Ties beside every run of transistors and wherever one would be too far."""
    out, run, kind = [], TAP_SPACING, None
    for item in row:
        here = item.kind if isinstance(item, Mos) else None
        if kind and here != kind:
            out.append(tie(kind))
            run = TAP_SPACING
        if here and (here != kind or run + item.width > TAP_SPACING):
            out.append(tie(here))
            run = 0.0
        out.append(item)
        run += item.width + GAP
        kind = here
    return out + [tie(kind)] if kind else out


def row_width(row):
    return sum(item.width + GAP for item in with_taps(row))


def tie(kind):
    return Tap("ntap1", "vdd") if kind == "pmos" else Tap("ptap1", "vss")


def build():
    ports, found = devices()
    rows = [with_taps(row) for row in plan(found)]
    library = draw_pcells(rows)
    drawing = Drawing()

    placed, y, rising, rising_nets = [], 0.0, [], []
    for row in rows:
        nets = []
        for item in row:
            for net in item_nets(item):
                if net not in nets:
                    nets.append(net)
        # bottom plates that come up from the row below, and that net in every row
        nets += [net for net in rising_nets if net not in nets]
        if rising_nets and "vss" not in nets:
            nets.append("vss")
        nets.sort(key=lambda n: not SENSITIVE.match(n))
        slots, shields, position = {}, [], 0
        if all(net in nets for net in TOP_ORDER if net):
            levels, position = ordered_slots(TOP_ORDER, slots, position, 5)
            shields.append((levels, [net for net in TOP_ORDER if net], "right"))
            position -= 2
        if rising_nets:
            levels = []
            for bank, side in BOTTOM_GROUPS:
                levels.append(position)
                position += 2
                group = sorted((n for n in nets if (m := BOTTOM.match(n)) and m.group(1, 2) == (bank, side)),
                               key=lambda n: int(BOTTOM.match(n).group(3)))
                for net in group:
                    slots[net] = position
                    position += 2
            levels.append(position)
            position += 2
            shields.append((levels, [net for net in nets if BOTTOM.match(net)], "right"))
        if all(net in nets for net in OUTPUT_ORDER if net) and not any(net in nets for net in TOP_ORDER if net):
            order = OUTPUT_ORDER[1:] if rising_nets else OUTPUT_ORDER
            position += 1 if rising_nets else 0
            levels, position = ordered_slots(order, slots, position, 2)
            shields.append((levels, [net for net in OUTPUT_ORDER if net], "left"))
        for net in nets:
            if net in slots:
                continue
            if SENSITIVE.match(net):
                position += 2
            slots[net] = position
            position += 3 if SENSITIVE.match(net) else 1
        bus_low = y
        bus_high = bus_low + TRACK * position + 0.3
        origin = bus_high + 1.0 - min(item.low for item in row)
        x, terminals, wells = 0.0, list(rising), []
        rising, rising_nets = [], []
        top = origin + max(item.high for item in row)
        for item in row:
            up = getattr(item, "up", [])
            for terminal in item.draw(drawing, x, origin, library):
                (rising if terminal[0] in up else terminals).append(terminal)
            rising_nets += [net for net in up if net not in rising_nets]
            if item.well:
                if wells and wells[-1][1] == x - GAP:
                    wells[-1][1] = x + item.width
                else:
                    wells.append([x, x + item.width])
            x += item.width + GAP
        for left, right_edge in wells:
            drawing.rect(NWELL, left - 0.3, origin - 1.0, right_edge + 0.3, origin + max(
                item.high for item in row if item.well) + 0.3)
        placed.append({"nets": nets, "slots": slots, "shields": shields, "bus": bus_low, "terminals": terminals,
                       "right": x})
        y = top + 1.5
    if rising:
        raise SystemExit("the top row has nets routed up")

    # one track per net in each row's bus; nets in several rows or ports meet on trunks at the right
    rows_of = {}
    for k, row in enumerate(placed):
        for net in row["nets"]:
            rows_of.setdefault(net, []).append(k)
    right = max(row["right"] for row in placed) + 1.0
    trunks, position = {}, right
    for net in sorted(rows_of, key=lambda n: (n not in ports, re.sub(r"^[ab]_", "", n), n)):
        if len(rows_of[net]) > 1:
            position += PITCH if SENSITIVE.match(net) else 0.0
            trunks[net] = position
            position += 2 * PITCH if SENSITIVE.match(net) else PITCH
    for k, row in enumerate(placed):
        track = {net: row["bus"] + 0.45 + slot * TRACK for net, slot in row["slots"].items()}
        span = {}
        # Drops from above to the top-plate tracks all reach down to the lowest of them, so that
        # both banks' drops cross the same tracks and run as far beside their neighbours.
        reach = dict(track)
        tops = [net for net in TOP_ORDER if net in track]
        if len(tops) == len([net for net in TOP_ORDER if net]):
            for net in tops:
                reach[net] = min(track[name] for name in tops)

        # Metal3 drops of different nets that pass each other
        drops = sorted((x, min(y_terminal, reach[net]), max(y_terminal, track[net]), net)
                       for net, x, y_terminal in row["terminals"])
        for i, (xa, low_a, high_a, net_a) in enumerate(drops):
            for xb, low_b, high_b, net_b in drops[i + 1:]:
                if xb - xa >= 0.42:
                    break
                if net_a != net_b and low_b < high_a + 0.5 and low_a < high_b + 0.5:
                    raise SystemExit(f"row {k}: the drops of {net_a} and {net_b} meet at x {xa:.2f}")
        for net, x, y_terminal in row["terminals"]:
            y_track = track[net]
            if y_terminal < y_track:
                drawing.rect(METAL3, x - 0.1, y_terminal - 0.145, x + 0.1, y_track + 0.145)
            else:
                drawing.rect(METAL3, x - 0.1, min(y_track, reach[net]) - 0.145, x + 0.1,
                             max(y_terminal + 0.145, y_track + 0.6))
            drawing.square(VIA3, x, y_track, 0.19)
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x))
        reached = {}
        for net, (low, high) in span.items():
            if net in trunks:
                high = trunks[net]
                drawing.square(VIA3, high, track[net], 0.19)
            reached[net] = (low, high)
            drawing.rect(METAL4, low - 0.3, track[net] - 0.1, max(high + 0.3, low + 0.5), track[net] + 0.1)
        for levels, covered, side in row["shields"]:
            shield(drawing, row, track, reached, levels, covered, side)
        row["track"] = track
    for net, x in trunks.items():
        levels = [placed[k]["track"][net] for k in rows_of[net]]
        drawing.rect(METAL3, x - 0.1, min(levels) - 0.145, x + 0.1, max(levels) + 0.145)

    # port labels on the first track of each port
    for net in ports:
        if net not in rows_of:
            x, y_stub = position + 1.0, 0.45
            drawing.rect(METAL4, x - 0.3, y_stub - 0.15, x + 0.3, y_stub + 0.15)
            drawing.label(METAL4, net, x, y_stub)
            continue
        k = rows_of[net][0]
        xs = [x for n, x, _ in placed[k]["terminals"] if n == net]
        drawing.label(METAL4, net, min(xs), placed[k]["track"][net])

    library_out = gdstk.Library("apura_core", unit=1e-6, precision=1e-9)
    library_out.add(drawing.cell)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library_out.write_gds(str(OUT))
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"apura_core: {x1 - x0:.1f} um x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) * 1e-6:.4f} mm2, {OUT}")


def shield(drawing, row, track, span, slots, covered, side):
    """vss tracks at the given slots along the covered nets' tracks, joined to the row's vss track by
    a Metal3 strap at the first column beyond them, on the given side, that no terminal of the row uses."""
    spans = [span[net] for net in covered if net in span]
    low = min(a for a, _ in spans) - 0.3
    high = max(b for _, b in spans) + 0.3
    step = 0.1 if side == "right" else -0.1
    x = high + 0.6 if side == "right" else low - 0.6
    while any(abs(x - x_terminal) < 0.7 for _, x_terminal, _ in row["terminals"]):
        x += step
    x = snap(x)
    levels = [row["bus"] + 0.45 + slot * TRACK for slot in slots]
    for level in levels:
        drawing.rect(METAL4, min(low, x - 0.3), level - 0.1, max(high, x + 0.3), level + 0.1)
        drawing.square(VIA3, x, level, 0.19)
    drawing.square(VIA3, x, track["vss"], 0.19)
    levels_vss = levels + [track["vss"]]
    drawing.rect(METAL3, x - 0.1, min(levels_vss) - 0.145, x + 0.1, max(levels_vss) + 0.145)
    vss_low, vss_high = span.get("vss", (x, x))
    if not vss_low - 0.3 <= x <= vss_high + 0.3:
        drawing.rect(METAL4, min(vss_low, x) - 0.3, track["vss"] - 0.1, max(vss_high, x) + 0.3, track["vss"] + 0.1)


def item_nets(item):
    if isinstance(item, Mos):
        return [item.nets[2], item.nets[0], item.nets[1]]
    if isinstance(item, Tap):
        return [item.net]
    if isinstance(item, Resistor):
        return [n for a, b, _ in item.chains for n in (a, b)]
    if isinstance(item, Capacitor):
        return list(item.nets)
    if isinstance(item, UnitArray):
        return item.nets
    raise TypeError(item)


if __name__ == "__main__":
    sys.exit(build())
