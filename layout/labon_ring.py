# labon_ring drawn on the SKY130 device layers: writes build/layout/labon_ring.gds
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# rule values (um)
GRID = 0.005
SD = 0.29          # source or drain length: 0.055 to the gate, 0.17 contact, 0.065 enclosure
CONTACT = 0.17
STRIP = 0.26       # met1 over a contact row, wide enough to land a via
TRUNK = 0.4        # met3 net trunk
ENDCAP = 0.13
PAD_X = (-0.49, -0.16)   # gate contact pad, left of the diffusion

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
text_index = {name: layout.layer(*ld) for name, ld in TEXT.items()}


def snap(value):
    # half-grid values round up, never to even, so a box keeps its drawn width
    return round(math.floor(value / GRID + 0.5 + 1e-9) * GRID, 3)


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                             snap(max(x1, x2)), snap(max(y1, y2))))


def label(cell, layer, x, y, name):
    cell.shapes(text_index[layer]).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact_row(cell, layer, x1, x2, y, size, space, margin):
    # centred row of cuts between x1 and x2
    room = x2 - x1 - 2 * margin
    count = max(1, int((room - size) / (size + space) + 1e-6) + 1)
    span = count * size + (count - 1) * space
    start = (x1 + x2 - span) / 2
    for k in range(count):
        left = start + k * (size + space)
        box(cell, layer, left, y - size / 2, left + size, y + size / 2)


def via12(cell, x, y):
    square(cell, "via", x, y, 0.15)
    box(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)


def via23(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via34(cell, x, y):
    square(cell, "via3", x, y, 0.2)
    box(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack13(cell, x, y):
    via12(cell, x, y)
    via23(cell, x, y)


class Device:
    """A transistor drawn with its gates along x: fingers stack in y, S/D rows leave to the right."""

    def __init__(self, cell, model, w, l, nf, x0, y0, split=False):
        self.cell, self.model, self.w, self.l, self.nf = cell, model, w, l, nf
        self.x0, self.y0 = x0, y0
        self.pmos = "pfet" in model
        self.height = SD * (nf + 1) + l * nf
        self.rows = []      # y of each S/D row, bottom first
        self.gates = []     # y of each gate contact
        self.draw(split)

    def draw(self, split):
        c, x0, y0, w, l = self.cell, self.x0, self.y0, self.w, self.l
        box(c, "diff", x0, y0, x0 + w, y0 + self.height)
        implant = "psdm" if self.pmos else "nsdm"
        box(c, implant, x0 - 0.125, y0 - 0.125, x0 + w + 0.125, y0 + self.height + 0.125)

        for k in range(self.nf + 1):
            yc = snap(y0 + k * (SD + l) + SD / 2)
            self.rows.append(yc)
            contact_row(c, "licon", x0, x0 + w, yc, CONTACT, CONTACT, 0.06)
            box(c, "li", x0 - 0.02, yc - CONTACT / 2, x0 + w + 0.02, yc + CONTACT / 2)
            contact_row(c, "mcon", x0 + 0.04, x0 + w + 0.02, yc, CONTACT, 0.19, 0.06)
            box(c, "met1", x0 + 0.04, yc - STRIP / 2, x0 + w + 0.02, yc + STRIP / 2)

        gate_bottoms = [y0 + SD + k * (SD + l) for k in range(self.nf)]
        for k, bottom in enumerate(gate_bottoms):
            box(c, "poly", x0 + PAD_X[1], bottom, x0 + w + ENDCAP, bottom + l)
        if "lvt" in self.model:
            box(c, "lvtn", x0 - 0.18, gate_bottoms[0] - 0.18, x0 + w + 0.18, gate_bottoms[-1] + l + 0.18)

        if split:
            # Two gates at minimum pitch: each pad grows away from the other to keep poly spacing.
            for k, bottom in enumerate(gate_bottoms):
                if k == 0:
                    low, high = bottom + l - 0.27, bottom + l
                else:
                    low, high = bottom, bottom + 0.27
                self.gate_pad(low, high)
        else:
            low = gate_bottoms[0]
            high = gate_bottoms[-1] + l
            middle = (low + high) / 2
            if high - low < 0.27:
                low, high = middle - 0.135, middle + 0.135
            box(c, "poly", x0 + PAD_X[0], low, x0 + PAD_X[1], high)
            self.gate_contact(middle)

    def gate_pad(self, low, high):
        x0 = self.x0
        box(self.cell, "poly", x0 + PAD_X[0], low, x0 + PAD_X[1], high)
        self.gate_contact((low + high) / 2)

    def gate_contact(self, yc):
        c, x0 = self.cell, self.x0
        yc = snap(yc)
        xc = snap(x0 + (PAD_X[0] + PAD_X[1]) / 2)
        square(c, "licon", xc, yc, CONTACT)
        if self.gates:
            # NPC of neighbouring contacts is drawn as one to hold its 0.27 um spacing
            box(c, "npc", xc - 0.185, self.gates[-1], xc + 0.185, yc)
        box(c, "npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        box(c, "li", xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
        square(c, "mcon", xc, yc, CONTACT)
        box(c, "met1", xc - 0.115, yc - 0.145, xc + 0.115, yc + 0.145)
        self.gates.append(yc)
        self.gate_x = xc

    @property
    def right(self):
        return self.x0 + self.w

    @property
    def top(self):
        return self.y0 + self.height


class Resistor:
    """res_high_po along x between two 2.16 um contact heads, as the kit's own drawing."""

    HEAD = 2.08

    def __init__(self, cell, w, l, x0, y0):
        self.cell, self.w, self.l, self.x0, self.y0 = cell, w, l, x0, y0
        c = cell
        length = 2 * self.HEAD + l
        yc = y0 + w / 2
        box(c, "poly", x0, y0, x0 + length, y0 + w)
        box(c, "polyres", x0 + self.HEAD, y0, x0 + self.HEAD + l, y0 + w)
        side = max(0.2, (1.27 - w) / 2)
        box(c, "rpm", x0 - 0.2, y0 - side, x0 + length + 0.2, y0 + w + side)
        box(c, "psdm", x0 - 0.2, y0 - side, x0 + length + 0.2, y0 + w + side)
        box(c, "npc", x0 - 0.095, y0 - 0.095, x0 + length + 0.095, y0 + w + 0.095)
        self.heads = []
        for start, sign in ((x0, 1), (x0 + length, -1)):
            inner = start + sign * self.HEAD
            box(c, "licon", start + sign * 0.08, yc - 0.095, inner, yc + 0.095)
            box(c, "li", start, y0, inner + sign * 0.08, y0 + w)
            mid = (start + inner) / 2
            box(c, "met1", start + sign * 0.05, y0 + 0.05, inner + sign * 0.055, y0 + w - 0.05)
            contact_row(c, "mcon", min(start, inner) + 0.02, max(start, inner) + 0.02, yc, CONTACT, 0.19, 0.06)
            self.heads.append((mid, yc))
        self.length = length


def tap_row(cell, x1, x2, y, ntap):
    # substrate or well tap strip, contacted up to met1
    box(cell, "tap", x1, y - 0.205, x2, y + 0.205)
    box(cell, "nsdm" if ntap else "psdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    contact_row(cell, "licon", x1, x2, y, CONTACT, CONTACT, 0.12)
    box(cell, "li", x1, y - 0.085, x2, y + 0.085)
    contact_row(cell, "mcon", x1, x2, y, CONTACT, 0.19, 0.1)
    box(cell, "met1", x1, y - STRIP / 2, x2, y + STRIP / 2)


class Trunks:
    """Vertical met3 lines, one a net, at a fixed pitch from a start x."""

    def __init__(self, cell, x_start, step, nets, y1, y2):
        self.cell = cell
        self.x = {net: x_start + step * k for k, net in enumerate(nets)}
        for net, x in self.x.items():
            box(cell, "met3", x - TRUNK / 2, y1, x + TRUNK / 2, y2)
        self.y1, self.y2 = y1, y2

    def land(self, net, x_from, y):
        # met1 from x_from to the trunk, then up to met3
        x = self.x[net]
        box(self.cell, "met1", x_from, y - STRIP / 2, x + (0.16 if x > x_from else -0.16), y + STRIP / 2)
        stack13(self.cell, x, y)

    def land_met2(self, net, x_from, y):
        # for a contact that must cross other met1: up at x_from, met2 across
        x = self.x[net]
        via12(self.cell, x_from, y)
        box(self.cell, "met2", x_from, y - 0.14, x, y + 0.14)
        via23(self.cell, x, y)


def draw_stage():
    cell = layout.create_cell("labon_ring_stage")
    pitch = 0.9
    gap = 0.7

    # NMOS column, bottom up
    y = 0.0
    tap_row(cell, 0, 16, y, ntap=False)
    y += 1.1
    res = Resistor(cell, 0.69, 1.31, 3.0, y)
    y += 0.69 + 1.2
    tail = Device(cell, "sky130_fd_pr__nfet_01v8", 2, 1, 12, 0, y)
    y = tail.top + gap
    degen = Device(cell, "sky130_fd_pr__nfet_01v8_lvt", 3, 0.3, 1, 0, y)
    y = degen.top + gap
    pair_n = Device(cell, "sky130_fd_pr__nfet_01v8_lvt", 10, 0.15, 1, 0, y)
    y = pair_n.top + gap
    pair_p = Device(cell, "sky130_fd_pr__nfet_01v8_lvt", 10, 0.15, 1, 0, y)
    y = pair_p.top + 0.9
    tap_row(cell, 0, 16, y, ntap=False)

    # PMOS loads in one well, 1.27 um from every NMOS
    y += 0.33 + 0.34 + 0.5
    well_bottom = y - 0.5
    load_p = Device(cell, "sky130_fd_pr__pfet_01v8_lvt", 16, 0.35, 1, 0, y)
    y = load_p.top + gap
    cross_p = Device(cell, "sky130_fd_pr__pfet_01v8_lvt", 8, 0.35, 1, 0, y)
    y = cross_p.top + gap
    cross_n = Device(cell, "sky130_fd_pr__pfet_01v8_lvt", 8, 0.35, 1, 0, y)
    y = cross_n.top + gap
    load_n = Device(cell, "sky130_fd_pr__pfet_01v8_lvt", 16, 0.35, 1, 0, y)
    y = load_n.top + 0.7
    tap_row(cell, 0, 16, y, ntap=True)
    well_top = y + 0.6
    box(cell, "nwell", -0.7, well_bottom, 16.7, well_top)

    # net trunks on met3; gates leave left, sources and drains right
    top = well_top + 1.2
    left = Trunks(cell, -1.0 - 5 * pitch, pitch, ["vctrl", "nbias", "inn", "inp", "outn", "outp"], -0.5, top + 0.4)
    right = Trunks(cell, 17.3, pitch, ["outp", "outn", "tail", "deg", "vss", "vdd"], -0.5, top + 0.4)

    for dev, source, drain, gate in (
            (load_p, "vdd", "outp", "outp"), (cross_p, "vdd", "outp", "outn"),
            (cross_n, "vdd", "outn", "outp"), (load_n, "vdd", "outn", "outn"),
            (pair_p, "tail", "outn", "inp"), (pair_n, "tail", "outp", "inn"),
            (degen, "deg", "tail", "vctrl")):
        right.land(source, dev.right, dev.rows[0])
        right.land(drain, dev.right, dev.rows[1])
        left.land(gate, dev.gate_x, dev.gates[0])

    for k, yc in enumerate(tail.rows):
        right.land("vss" if k % 2 == 0 else "tail", tail.right, yc)
    left.land("nbias", tail.gate_x, tail.gates[0])

    # resistor heads: deg crosses the vss head on met2
    (x_deg, y_res), (x_vss, _) = res.heads
    right.land_met2("deg", x_deg, y_res)
    right.land("vss", x_vss + 0.3, y_res)

    # taps
    for y_tap, net in ((0.0, "vss"), (pair_p.top + 0.9, "vss"), (load_n.top + 0.7, "vdd")):
        right.land(net, 16, y_tap)

    # outputs tied across the top on met2
    for k, net in enumerate(("outp", "outn")):
        yc = top - 0.5 * k
        via23(cell, left.x[net], yc)
        via23(cell, right.x[net], yc)
        box(cell, "met2", left.x[net], yc - 0.14, right.x[net], yc + 0.14)

    for net, x in list(left.x.items()) + list(right.x.items()):
        if net in ("outp", "outn") and x < 0:
            continue
        label(cell, "met3", x, top + 0.2, net)
    return cell, left, right


class Capacitor:
    """cap_mim_m3_1: met3 bottom plate 0.2 past capm, via3 on a 0.4 um grid up to the caller's met4."""

    def __init__(self, cell, side, x0, y0):
        self.cell, self.side, self.x0, self.y0 = cell, side, x0, y0
        c = cell
        box(c, "capm", x0, y0, x0 + side, y0 + side)
        # The bottom plate is reached by via2 in a strip below capm. A narrow met3 or met4 wire
        # touching a plate over 3 um wide is read as a wide-metal spacing error by the KLayout deck.
        box(c, "met3", x0 - 0.2, y0 - 1.2, x0 + side + 0.2, y0 + side + 0.2)
        self.contact = (x0 + side / 2, y0 - 0.7)
        square(c, "via2", x0 + side / 2, y0 - 0.7, 0.2)
        box(c, "met2", x0 + side / 2 - 0.185, y0 - 0.84, x0 + side / 2 + 0.185, y0 - 0.56)
        count = int((side - 0.6 - 0.2) / 0.4 + 1e-6) + 1
        start = x0 + (side - (count - 1) * 0.4 - 0.2) / 2
        for i in range(count):
            for j in range(count):
                xv = start + 0.4 * i
                yv = y0 + (start - x0) + 0.4 * j
                box(c, "via3", xv, yv, xv + 0.2, yv + 0.2)

    def bottom_from(self, cell, x_trunk, y_trunk_top):
        # met3 trunk ends 1 um short of the plate, then met2 up into the strip
        xc, yc = self.contact
        via23(cell, x_trunk, y_trunk_top - 0.2)
        box(cell, "met2", x_trunk - 0.185, y_trunk_top - 0.34, x_trunk + 0.185, yc + 0.14)
        box(cell, "met2", min(x_trunk, xc) - 0.185, yc - 0.14, max(x_trunk, xc) + 0.185, yc + 0.14)


def draw_bank():
    cell = layout.create_cell("labon_ring_bank")
    gap = 0.7

    # switches over the substrate tap, hold PMOS in their own well
    y = 0.0
    tap_row(cell, 0, 2, y, ntap=False)
    y += 0.9
    switches = []
    for width in (1, 2, 4):
        dev = Device(cell, "sky130_fd_pr__nfet_01v8", width / 2, 0.15, 2, 0, y)
        switches.append(dev)
        y = dev.top + gap
    well_bottom = y - 0.7 + 1.27 - 0.5
    y = well_bottom + 0.5
    hold01 = Device(cell, "sky130_fd_pr__pfet_01v8", 0.42, 0.15, 2, 0, y, split=True)
    y = hold01.top + gap
    hold2 = Device(cell, "sky130_fd_pr__pfet_01v8", 0.42, 0.15, 1, 0, y)
    y = hold2.top + 0.7
    tap_row(cell, 0, 2, y, ntap=True)
    well_top = y + 0.6
    box(cell, "nwell", -0.7, well_bottom, 2.7, well_top)
    devices_top = well_top

    # capacitors in a row above, largest first; each plate's own trunk rises into it
    cap_y = devices_top + 1.6
    sides = {"s2": 4.86, "s1": 3.4, "s0": 2.4}
    caps = {}
    x = 6.6
    for net in ("s2", "s1", "s0"):
        caps[net] = Capacitor(cell, sides[net], x, cap_y)
        x += sides[net] + 1.6
    top = cap_y + max(sides.values()) + 0.2

    left = Trunks(cell, -3.0, 0.9, ["b2", "b1", "b0"], -0.5, devices_top)
    right = Trunks(cell, 2.8, 0.9, ["out", "vss", "vdd"], -0.5, devices_top)
    plates = {}
    for net, cap in caps.items():
        xc = cap.x0 + cap.side / 2
        box(cell, "met3", xc - TRUNK / 2, -0.5, xc + TRUNK / 2, cap.y0 - 2.2)
        cap.bottom_from(cell, xc, cap.y0 - 2.2)
        plates[net] = xc
    right.x.update(plates)

    for k, dev in enumerate(switches):
        for row, yc in enumerate(dev.rows):
            right.land("s%d" % k if row == 1 else "vss", dev.right, yc)
        left.land("b%d" % k, dev.gate_x, dev.gates[0])
    for net, yc in zip(("s0", "out", "s1"), hold01.rows):
        right.land(net, hold01.right, yc)
    for net, yc in zip(("b0", "b1"), hold01.gates):
        left.land(net, hold01.gate_x, yc)
    right.land("out", hold2.right, hold2.rows[0])
    right.land("s2", hold2.right, hold2.rows[1])
    left.land("b2", hold2.gate_x, hold2.gates[0])
    right.land("vss", 2, 0.0)
    right.land("vdd", 2, well_top - 0.6)

    # One met4 sheet is every top plate and the strap to out, so that no narrow met4 meets a wide one.
    x_out = right.x["out"]
    box(cell, "met3", x_out - TRUNK / 2, devices_top, x_out + TRUNK / 2, cap_y + 1.2)
    via34(cell, x_out, cap_y + 1.0)
    last = caps["s0"]
    box(cell, "met4", x_out - 0.2, cap_y + 0.195, last.x0 + last.side - 0.195, cap_y + sides["s2"] - 0.195)

    for net in ("b0", "b1", "b2"):
        label(cell, "met3", left.x[net], -0.3, net)
    for net in ("out", "vss", "vdd"):
        label(cell, "met3", right.x[net], -0.3, net)
    return cell, left, right


RINGS = ["vss", "vdd", "nbias", "vctrl", "b0", "b1", "b2"]
HALF = 42.0


def draw_tile(stage, stage_trunks, bank, bank_trunks):
    """One stage with the band banks of its two outputs on its right, op below on."""
    cell = layout.create_cell("labon_ring_tile")
    stage_left, stage_right = stage_trunks
    bank_left, bank_right = bank_trunks
    cell.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(0, 0)))
    bank_x, bank_gap = 26.2, 19.5
    for k in range(2):
        cell.insert(db.DCellInstArray(bank.cell_index(), db.DTrans(bank_x, bank_gap * k)))

    # outputs to their banks on met4, below the caps
    for k, net in enumerate(("outp", "outn")):
        yc = 1.0 + bank_gap * k
        x_out = bank_x + bank_right.x["out"]
        via34(cell, stage_right.x[net], yc)
        via34(cell, x_out, yc)
        box(cell, "met4", stage_right.x[net] - 0.2, yc - 0.2, x_out + 0.2, yc + 0.2)

    # band lines run on through both banks
    for net in ("b0", "b1", "b2"):
        x = bank_x + bank_left.x[net]
        box(cell, "met3", x - TRUNK / 2, 0, x + TRUNK / 2, bank_gap)

    body = cell.dbbox()

    # trunk ends that reach into the ring's centre for the stage-to-stage links
    for net, bottom in (("inp", -2.8), ("inn", -2.8)):
        x = stage_left.x[net]
        box(cell, "met3", x - TRUNK / 2, bottom, x + TRUNK / 2, 0)
    for net, bottom in (("outp", -2.6), ("outn", -2.6)):
        x = stage_right.x[net]
        box(cell, "met3", x - TRUNK / 2, bottom, x + TRUNK / 2, 0)

    # supply, bias and band lines up to their rings round the block
    shift = db.DVector(-HALF - body.left, HALF - body.bottom)
    ring_y = {net: body.top + 1.5 + 2.0 * k for k, net in enumerate(RINGS)}
    reach = {net: ring_y[net] + shift.y for net in RINGS}
    bank_devices_top = bank_right.y2
    feeds = [(stage_left.x["vctrl"], "vctrl", stage_left.y2), (stage_left.x["nbias"], "nbias", stage_left.y2),
             (stage_right.x["vss"], "vss", stage_right.y2), (stage_right.x["vdd"], "vdd", stage_right.y2)]
    for net in ("b0", "b1", "b2"):
        feeds.append((bank_x + bank_left.x[net], net, bank_gap))
    for net in ("vss", "vdd"):
        x = bank_x + bank_right.x[net]
        box(cell, "met3", x - TRUNK / 2, bank_devices_top, x + TRUNK / 2, bank_gap)
        feeds.append((x, net, bank_gap + bank_devices_top))
    for x, net, start in feeds:
        box(cell, "met3", x - TRUNK / 2, start - 0.2, x + TRUNK / 2, ring_y[net] + 0.2)
        via34(cell, x, ring_y[net])
    for net, y in ring_y.items():
        box(cell, "met4", -reach[net] - 0.5 - shift.x, y - 0.5, reach[net] + 0.5 - shift.x, y + 0.5)

    # taps leave straight out under the rings, the same route on every tile
    tap_end = max(ring_y.values()) + 2.0
    for net in ("outp", "outn"):
        x = stage_right.x[net]
        box(cell, "met3", x - TRUNK / 2, stage_right.y2 - 0.2, x + TRUNK / 2, tap_end)
    return cell, body, ring_y, shift, tap_end


def draw_ring(tile, body, ring_y, shift, tap_end, stage_trunks):
    """Four tiles turned 90 degrees each round a square centre that holds the bias filter.

    Every link is the same drawing turned with its tiles, so all four have the same length and
    neighbours. Only the link into stage 0 lands its wires on the other input trunk."""
    top = layout.create_cell("labon_ring")
    stage_left, stage_right = stage_trunks
    half = HALF

    def place(x, y):
        return (x + shift.x, y + shift.y)

    x_outp, _ = place(stage_right.x["outp"], 0)
    x_outn, _ = place(stage_right.x["outn"], 0)
    x_inp, _ = place(stage_left.x["inp"], 0)
    x_inn, _ = place(stage_left.x["inn"], 0)
    # the next tile's input trunks, turned into this tile's frame
    y_inp, y_inn = -x_inp, -x_inn

    for k in range(4):
        turn = db.DCplxTrans(1, -90 * k, False, 0, 0)
        top.insert(db.DCellInstArray(tile.cell_index(), turn * db.DCplxTrans(1, 0, False, shift.x, shift.y)))
        link = layout.create_cell("labon_ring_link%d" % k)
        crossed = k == 3
        a_y, b_y = half - 1.0, half - 1.9
        a_x, b_x = half - 1.0, half - 1.9
        end_y = min(y_inp, y_inn) - 0.2
        box(link, "met4", x_outp - 0.2, a_y - 0.2, a_x + 0.2, a_y + 0.2)
        box(link, "met4", a_x - 0.2, end_y, a_x + 0.2, a_y + 0.2)
        box(link, "met4", x_outn - 0.2, b_y - 0.2, b_x + 0.2, b_y + 0.2)
        box(link, "met4", b_x - 0.2, end_y, b_x + 0.2, b_y + 0.2)
        via34(link, x_outp, a_y)
        via34(link, x_outn, b_y)
        via34(link, a_x, y_inn if crossed else y_inp)
        via34(link, b_x, y_inp if crossed else y_inn)
        top.insert(db.DCellInstArray(link.cell_index(), turn))

    # Bias filter capacitor in the centre, as nine units: capm may be at most 20 um on a side.
    # They share one bottom plate (vss) and one met4 sheet (nbias).
    unit, space = 16.67, 1.0
    span = 3 * unit + 2 * space
    corner = -span / 2
    for i in range(3):
        for j in range(3):
            Capacitor(top, unit, corner + i * (unit + space), corner + j * (unit + space))
    box(top, "met3", corner - 0.2, corner - 0.2, corner + span + 0.2, corner + span + 0.2)
    # The sheet runs on past the plate on the left, where nbias comes up to it.
    box(top, "met4", corner - 2.6, corner + 0.195, corner + span - 0.195, corner + span - 0.195)
    outer = {net: y + shift.y for net, y in ring_y.items()}
    edge = max(outer.values()) + 1.5
    x_sheet, y_nbias = corner - 2.0, 23.0
    via34(top, x_sheet, y_nbias)
    box(top, "met3", -outer["nbias"] - 0.2, y_nbias - 0.2, x_sheet + 0.2, y_nbias + 0.2)
    via34(top, -outer["nbias"], y_nbias)

    # filter resistor in four equal quarters, one on each side, in series round the corners
    rows, pitch = 9, 0.83
    inner = corner + span + 2.3
    quarter, heads = draw_quarter(rows, 1600 / 36, pitch, inner)
    (x_start, y_start), (x_end, y_end) = heads
    for k in range(4):
        turn = db.DCplxTrans(1, -90 * k, False, 0, 0)
        top.insert(db.DCellInstArray(quarter.cell_index(), turn))
    corner_link = layout.create_cell("labon_ring_rcorner")
    next_start = db.DCplxTrans(1, -90, False, 0, 0) * db.DPoint(x_start, y_start)
    box(corner_link, "met1", x_end, y_end - 0.145, next_start.x + 0.145, y_end + 0.145)
    box(corner_link, "met1", next_start.x - 0.145, next_start.y, next_start.x + 0.145, y_end + 0.145)
    for k in range(3):
        top.insert(db.DCellInstArray(corner_link.cell_index(), db.DCplxTrans(1, -90 * k, False, 0, 0)))

    # quarter 0 starts at ib, quarter 3 ends at nbias
    last_end = db.DCplxTrans(1, -270, False, 0, 0) * db.DPoint(x_end, y_end)
    stack13(top, last_end.x, last_end.y)
    box(top, "met3", last_end.x - 0.2, y_nbias, last_end.x + 0.2, last_end.y + 0.2)

    # bypass block in the corner between tiles 0 and 1
    bypass_x, bypass_y = HALF - 22.0, HALF + 3.0
    bypass = draw_bypass(top, bypass_x, bypass_y)
    stack13(top, x_start, y_start)
    y_ib = inner + (rows - 1) * pitch + 1.4
    box(top, "met3", x_start - 0.2, y_start, x_start + 0.2, y_ib + 0.2)
    via23(top, x_start, y_ib)
    via23(top, bypass.x["ib"], y_ib)
    box(top, "met2", x_start, y_ib - 0.14, bypass.x["ib"], y_ib + 0.14)
    box(top, "met3", bypass.x["ib"] - 0.2, y_ib - 0.2, bypass.x["ib"] + 0.2, bypass.y1)
    for net in ("vss", "vdd", "nbias"):
        x = bypass.x[net]
        box(top, "met3", x - 0.2, bypass.y2, x + 0.2, outer[net] + 0.2)
        via34(top, x, outer[net])
    for net in ("ib", "bias_fast"):
        x = bypass.x[net]
        box(top, "met3", x - 0.2, bypass.y2, x + 0.2, edge)
        label(top, "met3", x, edge - 0.3, net)

    # the plate to vss through the bottom-left corner
    x_plate, y_plate = 0.0, corner - 0.7
    y_out = corner - 2.2
    box(top, "met2", x_plate - 0.185, y_out - 0.14, x_plate + 0.185, y_plate)
    via23(top, x_plate, y_out)
    x_down = -HALF + 30.0
    box(top, "met3", x_down - 0.2, y_out - 0.2, x_plate + 0.2, y_out + 0.2)
    box(top, "met3", x_down - 0.2, -outer["vss"] - 0.2, x_down + 0.2, y_out + 0.2)
    via34(top, x_down, -outer["vss"])

    for net in ("vss", "vdd", "vctrl", "b0", "b1", "b2"):
        label(top, "met4", 0.0, outer[net], net)
    for k in range(4):
        turn = db.DCplxTrans(1, -90 * k, False, 0, 0) * db.DCplxTrans(1, 0, False, shift.x, shift.y)
        for net, name in (("outp", "op%d" % k), ("outn", "on%d" % k)):
            point = turn * db.DPoint(stage_right.x[net], tap_end - 0.3)
            label(top, "met3", point.x, point.y, name)
    return top, shift


def resistor_array(cell, w, body, rows, x0, y0, pitch):
    """res_high_po in series rows joined on li at alternate ends; returns both free heads."""
    length = 2 * Resistor.HEAD + body
    for i in range(rows):
        y = y0 + i * pitch
        yc = y + w / 2
        box(cell, "poly", x0, y, x0 + length, y + w)
        box(cell, "polyres", x0 + Resistor.HEAD, y, x0 + Resistor.HEAD + body, y + w)
        for start, sign in ((x0, 1), (x0 + length, -1)):
            inner = start + sign * Resistor.HEAD
            box(cell, "licon", start + sign * 0.08, yc - 0.095, inner, yc + 0.095)
            box(cell, "li", start, y, inner + sign * 0.08, y + w)
    top = y0 + (rows - 1) * pitch + w
    box(cell, "rpm", x0 - 0.2, y0 - 0.2, x0 + length + 0.2, top + 0.2)
    box(cell, "psdm", x0 - 0.2, y0 - 0.2, x0 + length + 0.2, top + 0.2)
    box(cell, "npc", x0 - 0.095, y0 - 0.095, x0 + length + 0.095, top + 0.095)
    for i in range(rows - 1):
        y = y0 + i * pitch
        if i % 2 == 0:
            box(cell, "li", x0 + length - Resistor.HEAD - 0.08, y, x0 + length, y + pitch + w)
        else:
            box(cell, "li", x0, y, x0 + Resistor.HEAD + 0.08, y + pitch + w)
    heads = []
    for i in (0, rows - 1):
        yc = y0 + i * pitch + w / 2
        start = x0 if i == 0 or rows % 2 == 0 else x0 + length - Resistor.HEAD
        contact_row(cell, "mcon", start + 0.05, start + Resistor.HEAD - 0.05, yc, CONTACT, 0.19, 0.06)
        box(cell, "met1", start + 0.05, yc - 0.145, start + Resistor.HEAD - 0.05, yc + 0.145)
        heads.append((start + Resistor.HEAD / 2, yc))
    return heads


def draw_bypass(cell, x0, y0):
    """Bypass transmission gate, its inverter and the diode, with met3 trunks up to the rings."""
    trunks = Trunks(cell, x0 + 5.0, 0.9, ["ib", "bias_fast", "fast_n", "nbias", "vdd", "vss"], y0 - 0.5,
                    y0 + 14.0)
    y = y0
    tap_row(cell, x0, x0 + 4, y, ntap=False)
    diode = Device(cell, "sky130_fd_pr__nfet_01v8", 2, 1, 1, x0, y + 0.9)
    pass_n = Device(cell, "sky130_fd_pr__nfet_01v8_lvt", 2, 0.15, 1, x0, diode.top + 0.7)
    inv_n = Device(cell, "sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1, x0, pass_n.top + 0.7)
    well_bottom = inv_n.top + 1.27 - 0.5 + 0.2
    inv_p = Device(cell, "sky130_fd_pr__pfet_01v8", 0.42, 0.15, 1, x0, well_bottom + 0.5)
    pass_p = Device(cell, "sky130_fd_pr__pfet_01v8_lvt", 4, 0.35, 1, x0, inv_p.top + 0.7)
    y_ntap = pass_p.top + 0.7
    tap_row(cell, x0, x0 + 4, y_ntap, ntap=True)
    box(cell, "nwell", x0 - 0.7, well_bottom, x0 + 4.7, y_ntap + 0.6)

    trunks.land("vss", x0 + 4, y)
    trunks.land("vdd", x0 + 4, y_ntap)
    left = Trunks(cell, x0 - 2.5, 0.9, ["fast_n", "bias_fast", "ib"], y0 - 0.5, y0 + 14.0)
    for dev, first, second, gate in ((diode, "vss", "ib", "ib"), (pass_n, "nbias", "ib", "bias_fast"),
                                     (inv_n, "vss", "fast_n", "bias_fast"),
                                     (inv_p, "vdd", "fast_n", "bias_fast"),
                                     (pass_p, "nbias", "ib", "fast_n")):
        trunks.land(first, dev.right, dev.rows[0])
        trunks.land(second, dev.right, dev.rows[1])
        left.land(gate, dev.gate_x, dev.gates[0])

    # left and right copies of the gate nets joined over the top on met2
    for k, net in enumerate(("fast_n", "bias_fast", "ib")):
        yc = y0 + 13.5 - 0.6 * k
        via23(cell, left.x[net], yc)
        via23(cell, trunks.x[net], yc)
        box(cell, "met2", left.x[net], yc - 0.14, trunks.x[net], yc + 0.14)
    return trunks


def draw_quarter(rows, body, pitch, inner):
    """A quarter of the filter resistor along the top side of the centre, turned for the others."""
    cell = layout.create_cell("labon_ring_rfilter")
    length = 2 * Resistor.HEAD + body
    x0 = -length / 2
    heads = resistor_array(cell, 0.35, body, rows, x0, inner, pitch)
    return cell, heads


def merge(cell):
    # each layer as merged polygons
    for layer in index.values():
        shapes = cell.shapes(layer)
        region = db.Region(shapes).merged()
        shapes.clear()
        shapes.insert(region)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/labon_ring.gds"
    stage, left, right = draw_stage()
    bank, bank_left, bank_right = draw_bank()
    for cell in (stage, bank):
        merge(cell)
    tile, body, ring_y, shift, tap_end = draw_tile(stage, (left, right), bank, (bank_left, bank_right))
    ring, shift = draw_ring(tile, body, ring_y, shift, tap_end, (left, right))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    main()
