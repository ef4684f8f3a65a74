#!/usr/bin/env python3
# birate-ldo core layout: ldo_filter, ldo_trimdac, ldo_a1 and ldo_a2 from primitive layers into build/gds/{cell}.gds
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# wire widths
WIDTH = {"li": 0.17, "met1": 0.26, "met2": 0.3, "met3": 0.4, "met4": 0.6}
STACK = ["li", "met1", "met2", "met3", "met4"]


def grid(value):
    return round(value * 200) / 200


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
        for table in (LABELS, PINS):
            for spec in table.values():
                layout.layer(*spec)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((grid(x1), grid(x2)))
        y1, y2 = sorted((grid(y1), grid(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, points, width=None):
        width = width or WIDTH[layer]
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, layer, x, y, text, size=0.4):
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(
            db.DBox(grid(x - size / 2), grid(y - size / 2), grid(x + size / 2), grid(y + size / 2)))
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, grid(x), grid(y)))

    # contacts and vias
    def via(self, x, y, lower, upper):
        """Stack of cuts at (x, y) from layer lower up to layer upper."""
        for bottom, top in zip(STACK[STACK.index(lower):STACK.index(upper)], STACK[STACK.index(lower) + 1:STACK.index(upper) + 1]):
            if bottom == "li":
                self.square("mcon", x, y, 0.17)
                self.square("li", x, y, 0.33)
                self.square("met1", x, y, 0.32)
            elif bottom == "met1":
                self.square("via", x, y, 0.15)
                self.square("met1", x, y, 0.32)
                self.square("met2", x, y, 0.32)
            elif bottom == "met2":
                self.square("via2", x, y, 0.2)
                self.square("met2", x, y, 0.38)
                self.square("met3", x, y, 0.5)
            else:
                self.square("via3", x, y, 0.2)
                self.square("met3", x, y, 0.5)
                self.square("met4", x, y, 0.5)

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    # devices
    def mos(self, x, y, w, l, kind, gate="bottom", lvt=False, implant=True, contact=True):
        """Transistor with source left and drain right of a vertical gate; (x, y) is the diffusion's lower left."""
        ext = 0.29
        gate_x1, gate_x2 = x + ext, x + ext + l
        self.box("diff", x, y, gate_x2 + ext, y + w)
        if implant:
            self.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, gate_x2 + ext + 0.125, y + w + 0.125)
        if lvt:
            self.box("lvtn", x - 0.18, y - 0.18, gate_x2 + ext + 0.18, y + w + 0.18)

        # source and drain contacts
        columns = {"s": gate_x1 - 0.14, "d": gate_x2 + 0.14}
        for column in columns.values():
            self.contact_column(column, y, w)
        center, cut = self.gate(gate_x1, gate_x2, y, w, gate, contact)
        return {"s": columns["s"], "d": columns["d"], "g": (center, cut), "x2": gate_x2 + ext}

    def stack(self, x, y, w, lengths, middle=False):
        """Two gates in series on one diffusion with their contacts below, and a contact between them if middle."""
        # Without the middle contact the gates are 0.21 apart, the poly spacing, so their two contact
        # pads clear each other only for lengths of 0.33 or more.
        ext = 0.29
        gap = 2 * ext if middle else 0.21
        first = (x + ext, x + ext + lengths[0])
        second = (first[1] + gap, first[1] + gap + lengths[1])
        self.box("diff", x, y, second[1] + ext, y + w)
        columns = {"s": first[0] - 0.14, "d": second[1] + 0.14}
        if middle:
            columns["m"] = first[1] + ext
        for column in columns.values():
            self.contact_column(column, y, w)
        columns["g"] = self.gate(first[0], first[1], y, w, "bottom", True)
        columns["g2"] = self.gate(second[0], second[1], y, w, "bottom", True)
        columns["x2"] = second[1] + ext
        return columns

    def contact_column(self, column, y, w):
        """Source or drain contacts in a column over the diffusion's height, li and met1 over them."""
        count = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-6))
        first = y + (w - (2 * count - 1) * 0.17) / 2
        for k in range(count):
            self.box("licon", column - 0.085, first + 0.34 * k, column + 0.085, first + 0.34 * k + 0.17)
        bottom, top = min(first - 0.08, y), max(first + 0.34 * (count - 1) + 0.25, y + w)
        self.box("li", column - 0.085, bottom, column + 0.085, top)
        mcons = max(1, int((w - 0.17) / 0.36 + 1e-6) + 1)
        start = y + (w - (mcons * 0.17 + (mcons - 1) * 0.19)) / 2
        for k in range(mcons):
            self.box("mcon", column - 0.085, start + 0.36 * k, column + 0.085, start + 0.36 * k + 0.17)
        self.box("met1", column - 0.13, min(start - 0.06, bottom), column + 0.13,
                 max(start + 0.36 * (mcons - 1) + 0.23, top))

    def gate(self, gate_x1, gate_x2, y, w, side, contact):
        """Gate stripe and its contact, 0.3 from the diffusion so its pads clear the source and drain columns."""
        gate_center = (gate_x1 + gate_x2) / 2
        sign = -1 if side == "bottom" else 1
        edge = y if side == "bottom" else y + w
        cut = edge + sign * (0.3 + 0.085)
        pad = max(gate_x2 - gate_x1, 0.33)
        self.box("poly", gate_x1, y - 0.13, gate_x2, y + w + 0.13)
        self.box("poly", gate_x1, edge, gate_x2, edge + sign * 0.2)
        self.box("poly", gate_center - pad / 2, edge + sign * 0.2, gate_center + pad / 2, cut + sign * 0.135)
        if contact:
            self.square("licon", gate_center, cut, 0.17)
            self.square("npc", gate_center, cut, 0.37)
            self.box("li", gate_center - 0.125, cut - 0.165, gate_center + 0.125, cut + 0.165)
            self.square("mcon", gate_center, cut, 0.17)
            self.square("met1", gate_center, cut, 0.32)
        return gate_center, cut

    def tap(self, x1, y1, x2, y2, kind):
        """Well or substrate tap strip with its contacts and li along its long side."""
        self.box("tap", x1, y1, x2, y2)
        self.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        horizontal = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = max(1, int((length - 0.24 + 0.17) / 0.34 + 1e-6))
        start = (length - (2 * count - 1) * 0.17) / 2
        for k in range(count):
            offset = start + 0.34 * k
            if horizontal:
                cy = (y1 + y2) / 2
                self.box("licon", x1 + offset, cy - 0.085, x1 + offset + 0.17, cy + 0.085)
            else:
                cx = (x1 + x2) / 2
                self.box("licon", cx - 0.085, y1 + offset, cx + 0.085, y1 + offset + 0.17)
        if horizontal:
            cy = (y1 + y2) / 2
            self.box("li", x1 + start - 0.08, cy - 0.085, x2 - start + 0.08, cy + 0.085)
        else:
            cx = (x1 + x2) / 2
            self.box("li", cx - 0.085, y1 + start - 0.08, cx + 0.085, y2 - start + 0.08)

    def resistor_bar(self, cx, y, length):
        """One res_high_po body of w = 0.35 between two contact heads; RPM, PSDM and NPC come from the caller."""
        # Each head is 2.08 um of poly outside POLYRES with a 2 um licon slot, as Magic needs it
        # (licon.1c, and 2.16 um of contact past the body) to extract the resistor at all.
        top = y + 2.08 + length + 2.08
        self.box("poly", cx - 0.175, y, cx + 0.175, top)
        self.box("polyres", cx - 0.175, y + 2.08, cx + 0.175, y + 2.08 + length)
        for base in (y, top - 2.16):
            self.box("licon", cx - 0.095, base + 0.08, cx + 0.095, base + 2.08)
            self.box("li", cx - 0.175, base, cx + 0.175, base + 2.16)
            self.box("met1", cx - 0.125, base + 0.025, cx + 0.125, base + 2.135)
            for k in range(6):
                self.box("mcon", cx - 0.085, base + 0.095 + 0.36 * k, cx + 0.085, base + 0.265 + 0.36 * k)

    def mim(self, x, y, size):
        """cap_mim_m3_1 top plate on met4; the met3 bottom plate is drawn by the caller."""
        self.box("capm", x, y, x + size, y + size)
        self.box("met4", x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
        steps = int((size - 0.8) / 2.0)
        margin = (size - steps * 2.0) / 2
        for i in range(steps + 1):
            for j in range(steps + 1):
                self.square("via3", x + margin + 2.0 * i, y + margin + 2.0 * j, 0.2)

    def kit_pin(self, x, y):
        """Contact onto a kit cell's li pin: mcon, met1 pad and a via to met2."""
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.32)
        self.square("via", x, y, 0.15)
        self.square("met2", x, y, 0.32)


def kit_cell(layout, library, name):
    """Copy of a kit standard cell, read from the kit's GDS at build time."""
    cell = layout.create_cell(name)
    cell.copy_tree(library.cell(name))
    return cell


def inverter_unit(top, kit, x, y):
    """Kit tap and inv_1 side by side with origin (x, y); returns the A and Y contact points."""
    top.place(kit["sky130_fd_sc_hd__tapvpwrvgnd_1"], x, y)
    top.place(kit["sky130_fd_sc_hd__inv_1"], x + 0.46, y)
    a = (x + 0.46 + 0.445, y + 1.19)
    # Y is taken high on its li, clear of the A pad
    out = (x + 0.46 + 0.905, y + 1.85)
    top.kit_pin(*a)
    top.kit_pin(*out)
    return a, out


def switch_pair(top, kit, x, width, left, right, bus, port=None, pfet_size=None, lvt=False):
    """Transmission gate of an nfet and a pfet under its own inverter (ldo_filter); the pfet is width by 0.15 unless pfet_size gives (w, l)."""
    base = -12.0
    p_width, p_length = pfet_size or (width, 0.15)
    shift = p_length - 0.15
    a, out = inverter_unit(top, kit, x, base)
    nfet = top.mos(x - 1.0, -6.5, width, 0.15, "n", lvt=lvt)
    pfet = top.mos(x + 2.5, -6.5, p_width, p_length, "p", lvt=lvt)

    # substrate tap left, well tap right
    height = max(width, p_width, 0.8)
    top.tap(x - 2.0, -6.5, x - 1.59, -6.5 + height, "p")
    top.tap(x + 3.7 + shift, -6.5, x + 4.11 + shift, -6.5 + height, "n")
    top.box("nwell", x + 2.2, -7.3, x + 4.5 + shift, -6.5 + height + 0.4)
    top.via(x - 1.795, -6.5 + height / 2, "li", "met1")
    top.wire("met1", [(x - 1.795, -6.5 + height / 2), (x - 1.795, base)])
    top.via(x + 3.905 + shift, -6.5 + height / 2, "li", "met1")
    top.wire("met1", [(x + 3.905 + shift, -6.5 + height / 2), (x + 3.905 + shift, base + 2.72)])
    top.box("met1", x - 2.0, base - 0.24, x + 1.84, base + 0.24)
    top.box("met1", x + 1.84, base + 2.48, x + 4.05 + shift, base + 2.96)

    # gates: A to the nfet, Y to the pfet, over the supply rail on met2
    top.wire("met2", [a, (a[0], -8.3), (nfet["g"][0], -8.3), nfet["g"]])
    top.wire("met2", [out, (out[0], -7.9), (pfet["g"][0], -7.9), pfet["g"]])
    top.via(*nfet["g"], "met1", "met2")
    top.via(*pfet["g"], "met1", "met2")
    if port:
        top.label("met2", (a[0] + nfet["g"][0]) / 2, -8.3, port, 0.3)

    # sources and drains up to the buses
    for device, device_width in ((nfet, width), (pfet, p_width)):
        for side, net in (("s", left), ("d", right)):
            top.wire("met1", [(device[side], -6.5 + device_width / 2), (device[side], bus[net])])
            top.via(device[side], bus[net], "met1", "met2")
    return x + 3.905 + shift, base + 2.72


PRESET_BAR_X, PRESET_LENGTH = 65.0, 44.0


def draw_filter(layout, kit):
    top = Cell(layout, "ldo_filter")
    bars, length = 60, 43.0

    # filter resistor: 60 bars of 43 um in series, 2.58 mm in all
    # The ten 258 um segments of the schematic are folded six times each; series pieces merge in LVS.
    for index in range(bars):
        top.resistor_bar(index * 1.0, 0.0, length)
    bar_top = 2.08 + length + 2.08
    top.box("rpm", -0.635, -0.2, (bars - 1) + 0.635, bar_top + 0.2)
    top.box("psdm", -0.285, -0.11, (bars - 1) + 0.285, bar_top + 0.11)
    top.box("npc", -0.27, -0.095, (bars - 1) + 0.27, bar_top + 0.095)
    for index in range(bars - 1):
        head = bar_top - 1.08 if index % 2 == 0 else 1.08
        top.box("li", index, head - 0.3, index + 1.0, head + 0.3)

    # filter capacitor: four 27.2 um MIM squares over one met3 plate on VSS
    top.box("met3", 0.0, 50.0, 59.0, 109.0)
    for cx in (1.0, 30.8):
        for cy in (51.0, 80.8):
            top.mim(cx, cy, 27.2)
    for strap in ((27.0, 63.0, 32.0, 66.0), (27.0, 93.0, 32.0, 96.0),
                  (13.0, 77.0, 16.0, 82.0), (43.0, 77.0, 46.0, 82.0), (57.0, 63.0, 63.0, 66.0)):
        top.box("met4", *strap)

    # buses under the resistor
    bus = {"VFILT": -1.2, "vin_f": -1.8, "VOUT": -2.4, "vpre": -3.0}
    top.wire("met2", [(0.0, bus["vin_f"]), (7.08, bus["vin_f"])])
    top.wire("met2", [(3.15, bus["VOUT"]), (14.28, bus["VOUT"])])
    top.wire("met2", [(58.0, bus["VFILT"]), (PRESET_BAR_X, bus["VFILT"])])
    top.wire("met2", [(10.15, bus["vpre"]), (PRESET_BAR_X, bus["vpre"])])
    top.wire("met1", [(0.0, 1.08), (0.0, bus["vin_f"])])
    top.via(0.0, bus["vin_f"], "met1", "met2")
    top.wire("met1", [(bars - 1.0, 1.08), (bars - 1.0, bus["VFILT"])])
    top.via(bars - 1.0, bus["VFILT"], "met1", "met2")
    top.box("met4", 61.5, bus["VFILT"] - 0.3, 63.0, 66.0)
    top.via(62.25, bus["VFILT"], "met2", "met4")

    # isolation switch (EN), and the preset switch (PRESET) from VOUT past it, each with its inverter
    vin_e = switch_pair(top, kit, 4.0, 0.42, "VOUT", "vin_f", bus, "EN")
    vin_p = switch_pair(top, kit, 11.0, 2.0, "vpre", "VOUT", bus, "PRESET", pfet_size=(4.0, 0.35), lvt=True)

    # preset resistor right of the filter resistor: vpre at its foot, VFILT at its head
    bar_bottom = -6.0
    bar_top = bar_bottom + 2.08 + PRESET_LENGTH + 2.08
    top.resistor_bar(PRESET_BAR_X, bar_bottom, PRESET_LENGTH)
    top.box("rpm", PRESET_BAR_X - 0.635, bar_bottom - 0.2, PRESET_BAR_X + 0.635, bar_top + 0.2)
    top.box("psdm", PRESET_BAR_X - 0.285, bar_bottom - 0.11, PRESET_BAR_X + 0.285, bar_top + 0.11)
    top.box("npc", PRESET_BAR_X - 0.27, bar_bottom - 0.095, PRESET_BAR_X + 0.27, bar_top + 0.095)
    top.wire("met1", [(PRESET_BAR_X, bar_bottom + 1.08), (PRESET_BAR_X, bus["vpre"])])
    top.via(PRESET_BAR_X, bus["vpre"], "met1", "met2")
    top.via(PRESET_BAR_X, bar_top - 1.08, "met1", "met2")
    top.wire("met2", [(PRESET_BAR_X, bar_top - 1.08), (PRESET_BAR_X, bus["VFILT"])])

    # supplies: VSS rail joined and taken up to the capacitor plate, VIN joined on met3
    top.box("met1", 5.84, -12.24, 9.0, -11.76)
    top.wire("met1", [(-3.0, -12.0), (2.0, -12.0)], 0.48)
    top.wire("met1", [(-3.0, -12.0), (-3.0, 50.5)], 0.6)
    top.via(-3.0, 50.5, "met1", "met3")
    top.box("met3", -3.25, 50.25, 0.5, 50.75)
    for point in (vin_e, vin_p):
        top.via(point[0], point[1] - 0.24, "met1", "met3")
    top.wire("met3", [(vin_e[0], vin_e[1] - 0.24), (vin_p[0], vin_p[1] - 0.24)])

    # ports
    top.label("met1", -3.0, -12.0, "VSS")
    top.label("met1", 7.0, vin_e[1] - 0.24, "VIN", 0.3)
    top.label("met2", 5.0, bus["VOUT"], "VOUT", 0.3)
    top.label("met2", 60.0, bus["VFILT"], "VFILT", 0.3)
    return top


PITCH_X, PITCH_Y = 5.0, 4.4
COLUMNS, ROWS = 10, 12
TRACKS = ["IB", "u0", "u1", "u2", "u3", "u4", "uh"]


def dac_plan():
    """Drain net of each array place: the reference and the units interleaved, point-symmetric, dummies round."""
    plan = {(row, column): None for row in range(ROWS) for column in range(COLUMNS)}
    lower = [(row, column) for row in range(1, ROWS // 2) for column in range(1, COLUMNS - 1)]
    lower = [place for place in lower if place != (5, 4)]
    # The odd bit 0 and half units take the centre pair, one each.
    plan[(5, 4)], plan[(6, 5)] = "u0", "uh"
    pairs = {"IB": 24, "u4": 8, "u3": 4, "u2": 2, "u1": 1}
    given = {net: 0 for net in pairs}
    for index, (row, column) in enumerate(lower):
        if row % 2 == 0:
            column = COLUMNS - 1 - column
        net = max(pairs, key=lambda name: pairs[name] * (index + 1) / len(lower) - given[name])
        given[net] += 1
        plan[(row, column)] = plan[(ROWS - 1 - row, COLUMNS - 1 - column)] = net
    return plan


def source_row(top, row, plan):
    """One row of w=1 l=4 pfets, drains up to the row's met2 tracks, sources and dummies to the tap below."""
    y0 = row * PITCH_Y
    right = (COLUMNS - 1) * PITCH_X + 4.58
    top.tap(-0.6, y0, right + 0.3, y0 + 0.41, "n")
    top.box("li", -2.4, y0 + 0.12, -0.4, y0 + 0.29)
    top.via(-2.4, y0 + 0.205, "li", "met1")
    top.box("psdm", -0.125, y0 + 0.685, right + 0.125, y0 + 1.935)

    # one gate bar on IB over the active columns, taken to the left trunk
    active = [column for column in range(COLUMNS) if plan[(row, column)] is not None]
    if active:
        top.box("poly", -1.6, y0 + 2.65, max(active) * PITCH_X + 4.29, y0 + 2.97)
        top.square("licon", -1.3, y0 + 2.81, 0.17)
        top.square("npc", -1.3, y0 + 2.81, 0.37)
        top.via(-1.3, y0 + 2.81, "li", "met1")

    tracks = {net: y0 + 0.35 + 0.6 * index for index, net in enumerate(TRACKS)}
    for column in range(COLUMNS):
        device = top.mos(column * PITCH_X, y0 + 0.81, 1.0, 4.0, "p", gate="top", implant=False, contact=False)
        top.box("li", device["s"] - 0.085, y0 + 0.12, device["s"] + 0.085, y0 + 0.9)
        net = plan[(row, column)]
        if net is None:
            # A dummy has gate, source and drain on VIN, so that LVS drops it as shorted.
            top.box("li", device["d"] - 0.085, y0 + 0.12, device["d"] + 0.085, y0 + 0.9)
            gate = device["g"][0]
            top.square("licon", gate, y0 + 2.17, 0.17)
            top.square("npc", gate, y0 + 2.17, 0.37)
            top.box("li", device["s"] - 0.085, y0 + 2.085, gate, y0 + 2.255)
            top.square("li", gate, y0 + 2.17, 0.33)
            top.box("li", device["s"] - 0.085, y0 + 1.8, device["s"] + 0.085, y0 + 2.255)
        else:
            top.box("poly", device["g"][0] - 2.0, y0 + 2.01, device["g"][0] + 2.0, y0 + 2.97)
            top.wire("met1", [(device["d"], y0 + 1.31), (device["d"], tracks[net])])
            top.via(device["d"], tracks[net], "met1", "met2")

    # tracks out to the trunks on the right; IB also to the gate trunk on the left
    for index, net in enumerate(TRACKS):
        trunk = 51.0 + 0.8 * index
        start = -1.3 if net == "IB" else -0.3
        top.wire("met2", [(start, tracks[net]), (trunk, tracks[net])])
        top.via(trunk, tracks[net], "met1", "met2")
        if net == "IB":
            top.via(-1.3, tracks[net], "met1", "met2")


def steering_unit(top, kit, x, base, left, right, bus, port):
    """Kit tap and inverter with the two nfet switches that it drives: A to the left one, Y to the right one."""
    a, out = inverter_unit(top, kit, x, base)
    first = top.mos(x - 1.0, -7.5, 0.42, 0.15, "n")
    second = top.mos(x + 2.0, -7.5, 0.42, 0.15, "n")
    top.tap(x - 2.0, -7.5, x - 1.59, -6.7, "p")
    top.via(x - 1.795, -7.1, "li", "met1")
    top.wire("met1", [(x - 1.795, -7.1), (x - 1.795, base)])
    top.box("met1", x - 2.0, base - 0.24, x, base + 0.24)

    top.wire("met2", [a, (a[0], -9.3), (first["g"][0], -9.3), first["g"]])
    top.wire("met2", [out, (out[0], -8.9), (second["g"][0], -8.9), second["g"]])
    top.via(*first["g"], "met1", "met2")
    top.via(*second["g"], "met1", "met2")
    top.label("met2", (a[0] + first["g"][0]) / 2, -9.3, port, 0.3)

    for device, nets in ((first, left), (second, right)):
        for side, net in zip(("s", "d"), nets):
            if net == "VSS":
                # stepped right to clear the gate pad below the switch
                top.wire("met1", [(device[side], -7.29), (x + 3.2, -7.29), (x + 3.2, base)])
            else:
                top.wire("met1", [(device[side], -7.29), (device[side], bus[net])])
                top.via(device[side], bus[net], "met1", "met2")

    # VIN rail up to the met3 strap, over the tap cell and clear of the pin routes
    top.via(x + 0.23, base + 2.72, "met1", "met3")
    return x + 0.23, base + 2.72


def draw_trimdac(layout, kit):
    top = Cell(layout, "ldo_trimdac")
    plan = dac_plan()

    # source array: 80 units and 40 dummies in one nwell
    for row in range(ROWS):
        source_row(top, row, plan)
    array_top = (ROWS - 1) * PITCH_Y + 4.1
    top.box("nwell", -0.8, -0.2, (COLUMNS - 1) * PITCH_X + 5.1, array_top)

    # trunks: VIN and IB on the left, the drain nets on the right
    base = -13.0
    top.wire("met1", [(-2.4, array_top - 3.8), (-2.4, base + 2.72)], 0.3)
    top.wire("met1", [(-1.3, 2.17), (-1.3, array_top - 2.2)], 0.3)
    bus = {"ITP": -1.0, "ITN": -1.6, "u0": -2.2, "u1": -2.8, "u2": -3.4, "u3": -4.0, "u4": -4.6, "uh": -5.2}
    for index, net in enumerate(TRACKS):
        trunk = 51.0 + 0.8 * index
        bottom = bus[net] if net in bus else 0.35
        top.wire("met1", [(trunk, 0.35 + 0.6 * index + (ROWS - 1) * PITCH_Y), (trunk, bottom)], 0.3)
        if net in bus:
            top.via(trunk, bus[net], "met1", "met2")

    # steering switches, one inverter each
    units = []
    for index, bit in enumerate(["0", "1", "2", "3", "4", "h"]):
        x = 3.0 + 6.0 * index
        if bit == "h":
            units.append(steering_unit(top, kit, x, base, ("ITN", "uh"), ("uh", "VSS"), bus, "HALF"))
        else:
            units.append(steering_unit(top, kit, x, base, ("ITP", "u" + bit), ("u" + bit, "ITN"), bus, "T" + bit))
    for net in bus:
        top.wire("met2", [(1.5, bus[net]), (51.0 + 0.8 * TRACKS.index(net) if net in TRACKS else 53.0, bus[net])])

    # supplies
    top.box("met1", 1.0, base - 0.24, units[-1][0] + 3.5, base + 0.24)
    top.via(-2.4, base + 2.72, "met1", "met3")
    top.wire("met3", [(-2.4, base + 2.72), units[-1]])

    # ports
    top.label("met1", -2.4, 20.0, "VIN", 0.3)
    top.label("met1", -1.3, 20.0, "IB", 0.3)
    top.label("met1", 20.0, base, "VSS", 0.3)
    top.label("met2", 48.0, bus["ITP"], "ITP", 0.3)
    top.label("met2", 48.0, bus["ITN"], "ITN", 0.3)
    return top


# ldo_a1 rows, bottom to top: kind, body net, lvt, and devices as (name, drain, gate, source, w, l, fingers)
# A unit named "dummy" has gate, source and drain on its row's body net, so that LVS drops it.
# Edit these rows as A1 changes: w is the finger width, so w times fingers is the instance's width.
def input_unit(name):
    return (name, "d1", "inp", "tail", 10, 2.67, 3) if name.startswith("xm1") else (name, "d2", "VRS", "tail", 10, 2.67, 3)


def bias_units(pattern, names):
    """Units of w=8 l=4 on IB, one a letter: tail, bias diode, I6, limiter bias, cascode bias."""
    drains = {"T": "tail", "B": "IB", "I": "CMP", "L": "ITRK", "C": "VCN"}
    units = [BIAS_DUMMY]
    for letter in pattern.split():
        units.append((names[letter].pop(0), drains[letter], "IB", "VIN", 8, 4, 1))
    return units + [BIAS_DUMMY]


PAIR_DUMMY = ("dummy", "VIN", "VIN", "VIN", 10, 2.67, 1)
CASCODE_DUMMY = ("dummy", "VIN", "VIN", "VIN", 10, 2, 1)
MIRROR_DUMMY = ("dummy", "VSS", "VSS", "VSS", 12, 3, 1)
BIAS_DUMMY = ("dummy", "VIN", "VIN", "VIN", 8, 4, 1)
BIAS_NAMES = {"T": ["xtail%d" % index for index in range(10)], "B": ["xmpb%d" % index for index in range(8)],
              "I": ["xmi6_%d" % index for index in range(8)], "L": ["xmpl"], "C": ["xmcn"]}
A1_ROWS = [
    # lvt mirror in common centroid, then M6
    ("n", "VSS", True, [MIRROR_DUMMY, ("xm3a", "a3", "ITN", "VSS", 12, 3, 2), ("xm4a", "a4", "ITN", "VSS", 12, 3, 2),
                        ("xm4b", "a4", "ITN", "VSS", 12, 3, 2), ("xm3b", "a3", "ITN", "VSS", 12, 3, 2), MIRROR_DUMMY,
                        ("xm6", "CMP", "ITP", "s6", 6, 1, 8)]),
    # mirror cascodes interleaved
    ("n", "VSS", False, [("xc3", "ITN", "VCN", "a3", 6, 2, 1), ("xc4", "ITP", "VCN", "a4", 6, 2, 2),
                         ("xc3", "ITN", "VCN", "a3", 6, 2, 2), ("xc4", "ITP", "VCN", "a4", 6, 2, 2),
                         ("xc3", "ITN", "VCN", "a3", 6, 2, 1)]),
    # the limiter, the cascode biases and the small switches
    ("n", "VSS", False, [("xml", "s6", "ITRK", "VSS", 3.75, 1, 4), ("xmnl", "ITRK", "ITRK", "VSS", 0.5, 1, 1),
                         ("xsbc", "VBC", "VCN", "VSS", 0.5, 8, 1),
                         ("xdcn", "VCN", "VCN", "VSS", 0.5, 4, 1), ("xsc", "mz", "calb", "ITP", 2, 0.15, 2),
                         ("xson", "CMP", "con", "GATE", 2.5, 0.15, 2), ("xccn", "mc", "CAL", "CMP", 0.42, 0.15, 1),
                         ("xclx", "ITP", "enb", "VSS", 0.42, 0.15, 1), ("xcll", "ITRK", "enb", "VSS", 0.42, 0.15, 1),
                         ("xsfn", "VFB", "calb", "inp", 2, 0.15, 1), ("xsrn", "VREF", "CAL", "inp", 2, 0.15, 1),
                         ("xeqn", "ITP", "eqs", "ITN", 0.42, 0.15, 1), ("xdn", "ITP", "dio", "CMP", 0.42, 0.15, 1)]),
    # pair cascodes interleaved, and their gate's diode
    ("p", "VIN", True, [CASCODE_DUMMY, ("xc1", "ITP", "VBC", "d1", 10, 2, 2), ("xc2", "ITN", "VBC", "d2", 10, 2, 2),
                        ("xc2b", "ITN", "VBC", "d2", 10, 2, 2), ("xc1b", "ITP", "VBC", "d1", 10, 2, 2), CASCODE_DUMMY,
                        ("xdbc", "VBC", "VBC", "tail", 0.42, 4, 1)]),
    # input pair in common centroid over two rows, dummies at the ends, in a well on VIN
    ("p", "VIN", True, [PAIR_DUMMY] + [input_unit(name) for name in ("xm1a", "xm2a", "xm2b", "xm1b")] + [PAIR_DUMMY]),
    ("p", "VIN", True, [PAIR_DUMMY] + [input_unit(name) for name in ("xm2c", "xm1c", "xm1d", "xm2d")] + [PAIR_DUMMY]),
    # bias units interleaved over three rows, dummies at the ends, then the small pfets
    ("p", "VIN", False, bias_units("T B I T B I T B I T", BIAS_NAMES)),
    ("p", "VIN", False, bias_units("I T B C T L B T I", BIAS_NAMES)
     + [("xmpoff", "IB", "EN", "VIN", 0.42, 0.15, 1), ("xsfp", "VFB", "CAL", "inp", 2, 0.15, 1),
        ("xsrp", "VREF", "calb", "inp", 2, 0.15, 1)]),
    ("p", "VIN", False, bias_units("T I B T I B T I B", BIAS_NAMES)
     + [("xeqp", "ITP", "eqsb", "ITN", 0.42, 0.15, 1), ("xccp", "mc", "calb", "CMP", 0.42, 0.15, 1),
        ("xsop", "CMP", "conb", "GATE", 5, 0.15, 2), ("xclc", "CMP", "EN", "VIN", 0.42, 0.15, 1),
        ("xdp", "ITP", "diob", "CMP", 0.42, 0.15, 1)]),
]
# kit cells of the top row: cell, then its pins as (pin, net)
A1_GATES = [
    ("sky130_fd_sc_hd__inv_1", [("A", "EN"), ("Y", "enb")]),
    ("sky130_fd_sc_hd__inv_1", [("A", "CAL"), ("Y", "calb")]),
    ("sky130_fd_sc_hd__inv_1", [("A", "EQ"), ("Y", "eqb")]),
    ("sky130_fd_sc_hd__nor2_1", [("B", "enb"), ("Y", "con"), ("A", "CAL")]),
    ("sky130_fd_sc_hd__inv_1", [("A", "con"), ("Y", "conb")]),
    ("sky130_fd_sc_hd__nor2_1", [("B", "eqb"), ("Y", "dio"), ("A", "calb")]),
    ("sky130_fd_sc_hd__inv_1", [("A", "dio"), ("Y", "diob")]),
    ("sky130_fd_sc_hd__nor2_1", [("B", "eqb"), ("Y", "eqs"), ("A", "CAL")]),
    ("sky130_fd_sc_hd__inv_1", [("A", "eqs"), ("Y", "eqsb")]),
]
PIN_PLACES = {"sky130_fd_sc_hd__inv_1": {"A": (0.445, 1.19), "Y": (0.905, 1.85)},
              "sky130_fd_sc_hd__nor2_1": {"B": (0.26, 1.2), "Y": (0.68, 0.575), "A": (1.12, 1.2)}}
A1_NETS = ["VIN", "VSS", "EN", "CAL", "EQ", "VFB", "VREF", "VRS", "GATE", "CMP", "IB", "ITP", "ITN", "ITRK",
           "enb", "calb", "eqb", "con", "conb", "tail", "inp", "s6", "mc", "a3", "a4", "VCN", "mz", "d1", "d2", "VBC",
           "dio", "diob", "eqs", "eqsb"]
A1_PORTS = A1_NETS[:14]
MILLER_SIDE = 37.4
NULLING_LENGTH = 3.0


def channel(top, tracks, y0, trunk, layer="met2"):
    """Horizontal tracks, one a net, each taken right to its met3 trunk; returns the y of each net."""
    places = {}
    for index, net in enumerate(tracks):
        y = y0 + 0.6 * index
        places[net] = y
        top.via(trunk[net], y, layer, "met3")
    return places


def device_row(top, y0, row, trunk, spans, left=0.0):
    """One row of finger transistors from x = left: gate tracks below, tap, devices, source and drain tracks above."""
    kind, body, lvt, devices = row[:4]
    # An optional fifth entry puts these nets first in their channels, in its order, to keep nets
    # that swing in opposite senses off neighbouring tracks. The rest follow in name order.
    first = row[4] if len(row) > 4 else []

    def ordered(nets):
        return sorted(nets, key=lambda net: (first.index(net) if net in first else len(first), net))

    fingers = []
    for device in devices:
        drain, gate, source, width, length, count = device[1:7]
        middle = device[7] if len(device) > 7 else None
        for _ in range(count):
            fingers.append((drain, gate, source, width, length, middle))
    gates = ordered({net for finger in fingers for net in (finger[1] if isinstance(finger[1], tuple) else [finger[1]])})
    sides = ordered({finger[0] for finger in fingers} | {finger[2] for finger in fingers}
                    | {finger[5] for finger in fingers if finger[5]} | {body})
    height = max(finger[3] for finger in fingers)

    gate_y = channel(top, gates, y0, trunk)
    y_device = y0 + 0.6 * (len(gates) - 1) + 2.0
    side_y = channel(top, sides, y_device + height + 0.8, trunk)
    for net, y in list(gate_y.items()) + list(side_y.items()):
        spans.setdefault((net, y), [trunk[net], trunk[net]])

    x = left
    for drain, gate, source, width, length, middle in fingers:
        if isinstance(gate, tuple):
            device = top.stack(x, y_device, width, length, middle is not None)
            contacts = [(device["g"], gate[0]), (device["g2"], gate[1])]
        else:
            device = top.mos(x, y_device, width, length, kind, implant=False)
            contacts = [(device["g"], gate)]
        for place, net in contacts:
            top.wire("met1", [place, (place[0], gate_y[net])])
            top.via(place[0], gate_y[net], "met1", "met2")
            spans[(net, gate_y[net])][0] = min(spans[(net, gate_y[net])][0], place[0])
        for side, net in (("s", source), ("d", drain), ("m", middle)):
            if net is None:
                continue
            top.wire("met1", [(device[side], y_device + width / 2), (device[side], side_y[net])])
            top.via(device[side], side_y[net], "met1", "met2")
            spans[(net, side_y[net])][0] = min(spans[(net, side_y[net])][0], device[side])
        x = device["x2"] + 0.5
    right = x - 0.5

    # One implant over the row: fingers 0.5 um apart would leave gaps under the 0.38 um implant spacing.
    implant = "psdm" if kind == "p" else "nsdm"
    top.box(implant, left - 0.125, y_device - 0.125, right + 0.125, y_device + height + 0.125)
    if lvt:
        top.box("lvtn", left - 0.18, y_device - 0.18, right + 0.18, y_device + height + 0.18)
    top.tap(left - 1.2, y_device - 1.3, right, y_device - 0.89, "n" if kind == "p" else "p")
    top.via(left - 1.0, y_device - 1.095, "li", "met1")
    top.wire("met1", [(left - 1.0, y_device - 1.095), (left - 1.0, side_y[body])])
    top.via(left - 1.0, side_y[body], "met1", "met2")
    spans[(body, side_y[body])][0] = min(spans[(body, side_y[body])][0], left - 1.0)
    if kind == "p":
        top.box("nwell", left - 1.5, y_device - 1.55, right + 0.4, y_device + height + 0.3)
    return max(side_y.values()) + 1.6


def row_width(row):
    total = -0.5
    for device in row[3]:
        length, count = device[5:7]
        if isinstance(length, tuple):
            gap = 0.58 if len(device) > 7 and device[7] else 0.21
            total += (0.58 + sum(length) + gap + 0.5) * count
        else:
            total += (0.58 + length + 0.5) * count
    return total


def draw_rows(top, kit, rows, gates, nets, flush=False, track=WIDTH["met2"]):
    """Device rows, then the kit gates above, every net on tracks out to its met3 trunk on the right.

    With flush, every row ends next to the trunks, so that short rows get short tracks. The met2 tracks
    are track wide. Returns the trunks' x, the span of each trunk and the top of the last tracks.
    """
    width = max(row_width(row) for row in rows) + 2.0
    trunk = {net: width + 0.9 * index for index, net in enumerate(nets)}
    spans = {}

    # transistor rows
    y = 0.0
    for row in rows:
        y = device_row(top, y, row, trunk, spans, width - 2.0 - row_width(row) if flush else 0.0)

    # kit gates, pins up to met1 tracks on met2 over the supply rail
    base = y + 0.5
    x = 0.0
    pins = []
    top.place(kit["sky130_fd_sc_hd__tapvpwrvgnd_1"], x, base)
    x += 0.46
    for name, connections in gates:
        top.place(kit[name], x, base)
        for pin, net in connections:
            px, py = PIN_PLACES[name][pin]
            top.kit_pin(x + px, base + py)
            pins.append((x + px, base + py, net))
        x += 1.38
    names = sorted({net for _, _, net in pins})
    track_y = channel(top, names, base + 3.6, trunk, "met1")
    for px, py, net in pins:
        top.wire("met2", [(px, py), (px, track_y[net])], 0.2)
        top.via(px, track_y[net], "met1", "met2")
        spans.setdefault((net, track_y[net]), [trunk[net], trunk[net]])
        spans[(net, track_y[net])][0] = min(spans[(net, track_y[net])][0], px)
    top.box("met1", x, base + 2.48, trunk["VIN"], base + 2.96)
    top.via(trunk["VIN"], base + 2.72, "met1", "met3")
    top.box("met1", x, base - 0.24, trunk["VSS"], base + 0.24)
    top.via(trunk["VSS"], base, "met1", "met3")
    spans.setdefault(("VIN", base + 2.72), [trunk["VIN"], trunk["VIN"]])
    spans.setdefault(("VSS", base), [trunk["VSS"], trunk["VSS"]])

    # tracks and the reach of each trunk
    for (net, y_track), (start, end) in spans.items():
        layer = "met1" if y_track >= base + 3.5 else "met2"
        if end > start:
            top.wire(layer, [(start, y_track), (end, y_track)], track if layer == "met2" else 0.26)
    reach = {}
    for (net, y_track) in spans:
        low, high = reach.get(net, (y_track, y_track))
        reach[net] = (min(low, y_track), max(high, y_track))
    return trunk, reach, track_y[names[-1]] + 1.0


def draw_trunks(top, trunk, reach, ports):
    for net, (low, high) in reach.items():
        top.wire("met3", [(trunk[net], low), (trunk[net], high)])
        if net in ports:
            top.label("met3", trunk[net], low, net, 0.3)


def draw_a1(layout, kit):
    top = Cell(layout, "ldo_a1")
    trunk, reach, top_y = draw_rows(top, kit, A1_ROWS, A1_GATES, A1_NETS)

    # Miller capacitor: the met3 bottom plate sits on the CMP trunk, the mc top plate comes down on met4
    plate = MILLER_SIDE + 2.0
    plate_x = trunk["mc"] + 2.8 - plate
    plate_y = top_y + 2.0
    reach["CMP"] = (reach["CMP"][0], plate_y + 1.0)
    reach["mc"] = (reach["mc"][0], plate_y - 1.6)
    top.box("met3", plate_x, plate_y, plate_x + plate, plate_y + plate)
    top.mim(plate_x + 1.0, plate_y + 1.0, MILLER_SIDE)
    top.via(trunk["mc"], plate_y - 1.6, "met3", "met4")
    top.box("met4", trunk["mc"] - 0.3, plate_y - 1.9, trunk["mc"] + 0.3, plate_y + 2.0)

    # nulling resistor right of the trunks: mz on met2 to its trunk, mc on met4 into the top plate
    bar_x, bar_y = trunk["mz"] + 2.0, plate_y
    bar_top = bar_y + 2.08 + NULLING_LENGTH + 2.08
    top.resistor_bar(bar_x, bar_y, NULLING_LENGTH)
    top.box("rpm", bar_x - 0.635, bar_y - 0.2, bar_x + 0.635, bar_top + 0.2)
    top.box("psdm", bar_x - 0.285, bar_y - 0.11, bar_x + 0.285, bar_top + 0.11)
    top.box("npc", bar_x - 0.27, bar_y - 0.095, bar_x + 0.27, bar_top + 0.095)
    top.via(bar_x, bar_y + 1.08, "met1", "met2")
    top.wire("met2", [(trunk["mz"], bar_y + 1.08), (bar_x, bar_y + 1.08)])
    top.via(trunk["mz"], bar_y + 1.08, "met2", "met3")
    reach["mz"] = (reach["mz"][0], bar_y + 1.08)
    top.via(bar_x, bar_top - 1.08, "met1", "met4")
    top.wire("met4", [(trunk["mc"], bar_top - 1.08), (bar_x, bar_top - 1.08)])
    draw_trunks(top, trunk, reach, A1_PORTS)
    return top


# ldo_a2 rows, bottom to top, in the form of A1_ROWS, with the channel order where it matters. A cascode
# and its main device are one stack, given as (name, drain, (gate, cascode gate), source, w, (l, l), fingers,
# node between), whose node between has no contact where it is None.
def a2_dummy(body, width, length):
    return ("dummy", body, body, body, width, length, 1)


def a2_stack_dummy(width):
    return ("dummy", "VIN", ("VIN", "VIN"), "VIN", width, (0.5, 0.5), 1, "VIN")


def a2_output(index):
    return ("xop%d" % index, "GATE", ("d1", "cp"), "VIN", 2, (0.5, 0.5), 1, "opm")


A2_ROWS = [
    # cascode bias diodes and the switches of the bias cut-off
    ("p", "VIN", True, [("xmcp", "cp", "cp", "VIN", 0.42, 4, 1), ("xswp", "pb", "enb", "IB", 1, 0.35, 1)]),
    ("n", "VSS", False, [("xmcn", "cn", "cn", "VSS", 0.42, 8, 1), ("xmcs", "cp", "cn", "VSS", 0.42, 8, 1),
                         ("xswn", "pb", "EN", "IB", 1, 0.15, 1), ("xoffcn", "cn", "enb", "VSS", 0.42, 0.15, 1)]),
    # bias diode and sources in common centroid over two rows
    ("p", "VIN", True, [a2_dummy("VIN", 1, 4)]
     + [("xmb0", "pb", "pb", "VIN", 1, 4, 1), ("xmpc1", "yb", "pb", "VIN", 1, 4, 1),
        ("xmpa1", "ya", "pb", "VIN", 1, 4, 1)]
     + [a2_dummy("VIN", 1, 4)], ["ya", "VIN", "yb"]),
    ("p", "VIN", True, [a2_dummy("VIN", 1, 4)]
     + [("xmpn", "cn", "pb", "VIN", 1, 4, 1), ("xmpa2", "ya", "pb", "VIN", 1, 4, 1),
        ("xmpc2", "yb", "pb", "VIN", 1, 4, 1)]
     + [a2_dummy("VIN", 1, 4)], ["ya", "VIN", "yb"]),
    # followers and their limiters
    ("n", "VSS", False, [a2_dummy("VSS", 2, 0.5), ("xla", "fa", "cn", "VSS", 4, 0.5, 1),
                         ("xmb", "sa", "ya", "fa", 2, 0.5, 1), ("xmd", "sb", "yb", "fc", 2, 0.5, 1),
                         ("xlc", "fc", "cn", "VSS", 4, 0.5, 1), a2_dummy("VSS", 2, 0.5)], ["ya", "cn", "yb"]),
    # input devices in common centroid
    ("n", "VSS", False, [a2_dummy("VSS", 2, 1)]
     + [("xma1", "ya", "VN", "sa", 2, 1, 1), ("xm1a", "d1", "VP", "sa", 2, 1, 1),
        ("xmc1", "yb", "VP", "sb", 2, 1, 1), ("xm2a", "d2", "VN", "sb", 2, 1, 1),
        ("xm2b", "d2", "VN", "sb", 2, 1, 1), ("xmc2", "yb", "VP", "sb", 2, 1, 1),
        ("xm1b", "d1", "VP", "sa", 2, 1, 1), ("xma2", "ya", "VN", "sa", 2, 1, 1)]
     + [a2_dummy("VSS", 2, 1)], ["d1", "yb", "VSS", "d2", "sb", "ya", "sa"]),
    # power-down pulls, the only standard-threshold pfets, between the input devices and the mirrors
    ("p", "VIN", False, [("xoffpb", "pb", "EN", "VIN", 0.42, 0.15, 1), ("xoffcp", "cp", "EN", "VIN", 0.42, 0.15, 1),
                         ("xoffd1", "d1", "EN", "VIN", 0.42, 0.15, 1), ("xoffd2", "d2", "EN", "VIN", 0.42, 0.15, 1)],
     ["d1", "VIN", "d2"]),
    # nmos output units round their mirror
    ("n", "VSS", False, [a2_dummy("VSS", 1.5, 0.5), ("xon1", "GATE", ("n8", "cn"), "VSS", 1.5, (0.5, 0.5), 1, None),
                         ("xon2", "GATE", ("n8", "cn"), "VSS", 1.5, (0.5, 0.5), 1, None),
                         ("xm8", "n8", ("n8", "cn"), "VSS", 1.62, (0.5, 0.5), 1, None),
                         ("xon3", "GATE", ("n8", "cn"), "VSS", 1.5, (0.5, 0.5), 1, None), a2_dummy("VSS", 1.5, 0.5),
                         ("xoffn8", "n8", "enb", "VSS", 0.42, 0.15, 1)]),
    # pmos output units interleaved with both diodes and M7
    ("p", "VIN", True, [a2_stack_dummy(2), a2_output(1), ("xd2", "d2", ("d2", "cp"), "VIN", 2.26, (0.5, 0.5), 1, None),
                        a2_output(2), ("xd1", "d1", ("d1", "cp"), "VIN", 2.26, (0.5, 0.5), 1, None),
                        ("xm7", "n8", ("d2", "cp"), "VIN", 2.26, (0.5, 0.5), 1, None), a2_output(3), a2_stack_dummy(2)],
     ["d1", "n8", "opm", "VIN", "d2", "GATE", "cp"]),
]
A2_GATES = [("sky130_fd_sc_hd__inv_1", [("A", "EN"), ("Y", "enb")])]
# The fast nets take the trunks nearest the rows. With VP rising, d1, n8 and yb fall while d2, GATE, ya
# and sb rise, so no two nets of opposite sense are neighbours, here or in the channels.
A2_NETS = ["d1", "n8", "VIN", "d2", "GATE", "VSS", "yb", "opm", "ya", "sa", "sb", "VP", "fa", "fc", "VN", "EN", "IB",
           "enb", "pb", "cp", "cn"]
A2_PORTS = ["VIN", "VSS", "EN", "VP", "VN", "GATE", "IB"]


def draw_a2(layout, kit):
    top = Cell(layout, "ldo_a2")
    # Tracks at the minimum met2 width take about a tenth off the wiring of the fast nets.
    trunk, reach, _ = draw_rows(top, kit, A2_ROWS, A2_GATES, A2_NETS, flush=True, track=0.14)
    draw_trunks(top, trunk, reach, A2_PORTS)
    return top


def main():
    os.makedirs(OUT, exist_ok=True)
    library = db.Layout()
    library.read(KIT_CELLS)
    for draw in (draw_filter, draw_trimdac, draw_a1, draw_a2):
        layout = db.Layout()
        layout.dbu = 0.001
        kit = {name: kit_cell(layout, library, name)
               for name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__tapvpwrvgnd_1")}
        top = draw(layout, kit)
        for cell in layout.top_cells():
            if cell.cell_index() != top.cell.cell_index():
                layout.delete_cell(cell.cell_index())
        name = top.cell.name
        layout.write(os.path.join(OUT, name + ".gds"))
        print("wrote", os.path.join(OUT, name + ".gds"))


if __name__ == "__main__":
    sys.exit(main())
