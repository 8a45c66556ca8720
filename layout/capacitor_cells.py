#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# capacitor_cells.py: integrator, hold and packet layouts
# ------------------------------------------------------------------------------
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1": (68, 20),
    "via1":  (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3": (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44), "nsdm": (93, 44),
    "psdm":  (94, 20), "npc":   (95, 20), "lvtn":  (125, 44),
}
LABEL_LAYERS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ==============================================================================
# Geometry rules
# ==============================================================================
GRID       = 5      # nm
PIN_PITCH  = 0.46   # between met2 pin columns
STRIP_GAP  = 0.30   # diffusion to diffusion between strips
WELL_GAP   = 1.90   # extra room where the n-well changes net
TRACK      = 0.92   # channel track pitch, wide against coupling
MIM        = 21.0   # unit capacitor side
MIM_PITCH  = 23.0
MIM_MARGIN = 2.5    # bottom plate beyond the outer units


def nm(value):
    result = round(value * 1000)
    if result % GRID:
        raise ValueError(f"{value} um is off the {GRID} nm grid")
    return result


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LABEL_LAYERS[layer])).insert(db.Text(text, nm(x), nm(y)))


# ==============================================================================
# Contacts and vias
# ==============================================================================
def mcon(cell, x, y):
    square(cell, "mcon", x, y, 0.17)
    box(cell, "met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)


def via1(cell, x, y, pad=True):
    square(cell, "via1", x, y, 0.15)
    if pad:
        box(cell, "met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    box(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    square(cell, "met2", x, y, 0.37)
    square(cell, "met3", x, y, 0.6)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.2)
    square(cell, "met3", x, y, 0.6)
    square(cell, "met4", x, y, 0.6)


def poly_contact(cell, x, y, width):
    box(cell, "poly", x - max(width, 0.33) / 2, y - 0.135, x + max(width, 0.33) / 2, y + 0.135)
    square(cell, "licon", x, y, 0.17)
    square(cell, "npc", x, y, 0.37)
    square(cell, "li", x, y, 0.33)
    mcon(cell, x, y)


def contact_column(cell, x, y1, y2):
    """Licons up a source or drain, under an li1 strip as long as the diffusion."""
    count = max(1, int((y2 - y1 - 0.33) / 0.34 + 1e-6) + 1)
    start = (y1 + y2) / 2 - (count - 1) * 0.17
    for index in range(count):
        square(cell, "licon", x, round(start + 0.34 * index, 3), 0.17)
    box(cell, "li", x - 0.085, y1, x + 0.085, y2)


def substrate_tie(cell, x, y):
    """Ptap under a stack up to met3."""
    square(cell, "tap", x, y, 0.6)
    square(cell, "psdm", x, y, 0.85)
    square(cell, "licon", x, y, 0.17)
    square(cell, "li", x, y, 0.33)
    mcon(cell, x, y)
    via1(cell, x, y)
    via2(cell, x, y)


# ==============================================================================
# MOSFET strips
# ==============================================================================
class Strip:
    """One diffusion with its fingers. columns holds the source and drain nets
    left to right, gates the finger nets between them."""

    def __init__(self, name, kind, w, l, columns, gates, bulk, lvt=False, joined=False):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.columns, self.gates, self.bulk, self.lvt = columns, gates, bulk, lvt
        self.joined = joined
        self.reach = max(PIN_PITCH, l / 2 + 0.14)

    def width(self):
        return 0.3 + 2 * self.reach * len(self.gates)

    def positions(self, x):
        columns = [x + 0.15 + 2 * self.reach * index for index in range(len(self.columns))]
        return columns, [column + self.reach for column in columns[:-1]]

    def tied(self, index):
        """Column beside gate index on the same net, the outer one first."""
        for column in (index, index + 1) if index == 0 else (index + 1, index):
            if self.columns[column] == self.gates[index]:
                return column
        return None

    def groups(self):
        """Runs of untied gates on one net, which share a poly bar."""
        runs = []
        for index, net in enumerate(self.gates):
            if self.tied(index) is not None:
                continue
            if runs and runs[-1][0] == net and runs[-1][-1] == index - 1:
                runs[-1].append(index)
            else:
                runs.append([net, index])
        return [run[1:] for run in runs]


def mosfet(name, kind, w, l, drain, gate, source, bulk, lvt=False):
    return Strip(name, kind, w, l, [source, drain], [gate], bulk, lvt)


class Row:
    """NMOS strips along a VSS rail, PMOS strips along a VDD rail, and a
    channel of met1 tracks between them. Every terminal that is not on its
    rail climbs to its net's track on a met2 column of its own, except in
    joined strips, which are wired inside first and send one pin per net."""

    def __init__(self, cell, strips, outside=None, fixed=None, x0=0.0):
        self.cell, self.strips, self.x0 = cell, strips, x0
        self.outside = outside or {}
        self.fixed = fixed or {}
        self.places = []

    def draw(self):
        widest_n = max([strip.w for strip in self.strips if strip.kind == "n"], default=0.42)
        widest_p = max([strip.w for strip in self.strips if strip.kind == "p"], default=0.42)

        # placement
        cursor, last_bulk = self.x0, None
        for strip in self.strips:
            if strip.kind == "p":
                if last_bulk is not None and strip.bulk != last_bulk:
                    cursor += WELL_GAP
                last_bulk = strip.bulk
            self.places.append(cursor)
            cursor += strip.width() + STRIP_GAP
        self.x1 = cursor - STRIP_GAP

        # rows in y
        self.n_top = 0.8 + widest_n
        pins = self._pins()
        tracks = self._tracks(pins)
        self.track_y = [self.n_top + 0.8 + TRACK * index for index in range(max(tracks.values(), default=0) + 1)]
        self.p_bottom = self.track_y[-1] + 0.8
        self.p_top = self.p_bottom + widest_p

        for strip, x in zip(self.strips, self.places):
            self._strip(strip, x)
        self._rails()
        self._wells()
        self._route(pins, tracks)
        return self

    def _pins(self):
        pins = []
        for strip, x in zip(self.strips, self.places):
            rail = "VSS" if strip.kind == "n" else "VDD"
            columns, gates = strip.positions(x)
            if strip.joined:
                first = {}
                for net, column in zip(strip.columns, columns):
                    first.setdefault(net, column)
                pins += [(net, column, strip.kind, "sd") for net, column in first.items()]
                pins += [(strip.gates[run[0]], gates[run[0]], strip.kind, "g") for run in strip.groups()]
                continue
            pins += [(net, column, strip.kind, "sd") for net, column in zip(strip.columns, columns) if net != rail]
            pins += [(net, gate, strip.kind, "g") for net, gate in zip(strip.gates, gates)]
        for net, x in self.outside.items():
            pins.append((net, x, "x", "x"))
        return pins

    def _tracks(self, pins):
        """Each net's span goes on the lowest track that is free over it,
        after the nets with a track of their own."""
        spans = {}
        for net, x, _, _ in pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        self.spans = spans
        taken, tracks = defaultdict(list), {}

        def free(index, low, high):
            return all(low - other_high >= 0.9 or other_low - high >= 0.9 for other_low, other_high in taken[index])

        for net, index in self.fixed.items():
            tracks[net] = index
            taken[index].append(spans[net])
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
            if net in tracks:
                continue
            index = 0
            while not free(index, low, high):
                index += 1
            tracks[net] = index
            taken[index].append((low, high))
        return tracks

    def _strip(self, strip, x):
        cell = self.cell
        n = strip.kind == "n"
        y1, y2 = (self.n_top - strip.w, self.n_top) if n else (self.p_bottom, self.p_bottom + strip.w)
        box(cell, "diff", x, y1, x + strip.width(), y2)
        if strip.lvt:
            box(cell, "lvtn", x - 0.18, y1 - 0.18, x + strip.width() + 0.18, y2 + 0.18)
        rail = "VSS" if n else "VDD"
        columns, gates = strip.positions(x)
        pad = self.n_top + 0.335 if n else self.p_bottom - 0.335
        for net, column in zip(strip.columns, columns):
            contact_column(cell, column, y1, y2)
            if net in (rail, strip.bulk):
                if n:
                    box(cell, "li", column - 0.085, 0.0, column + 0.085, y2)
                else:
                    box(cell, "li", column - 0.085, y1, column + 0.085, self.p_top + 0.8)
        for gate in gates:
            half = strip.l / 2
            if n:
                box(cell, "poly", gate - half, y1 - 0.13, gate + half, pad)
            else:
                box(cell, "poly", gate - half, pad, gate + half, y2 + 0.13)
            poly_contact(cell, gate, pad, strip.l)
        if strip.joined:
            self._join(strip, columns, gates, pad, y2)

    def _join(self, strip, columns, gates, pad, top):
        """Wire a PMOS island inside itself: tied gates by li1 to their
        column, gate runs by a poly bar, and the columns of each net other
        than the bulk by a met1 bar over the diffusion."""
        cell = self.cell
        for index, gate in enumerate(gates):
            column = strip.tied(index)
            if column is not None:
                box(cell, "li", min(gate, columns[column]) - 0.085, pad - 0.085,
                    max(gate, columns[column]) + 0.085, pad + 0.085)
                box(cell, "li", columns[column] - 0.085, pad - 0.085, columns[column] + 0.085, self.p_bottom)
        for run in strip.groups():
            if len(run) > 1:
                box(cell, "poly", gates[run[0]], pad - 0.135, gates[run[-1]], pad + 0.135)
        bar = top + 0.4
        assert bar + 0.17 + 0.14 <= self.p_top + 0.2, "no room for the met1 bar"
        for net in set(strip.columns) - {strip.bulk}:
            places = [column for name, column in zip(strip.columns, columns) if name == net]
            if len(places) < 2:
                continue
            for column in places:
                box(cell, "li", column - 0.085, top, column + 0.085, bar + 0.085)
                mcon(cell, column, bar)
            box(cell, "met1", places[0] - 0.13, bar - 0.13, places[-1] + 0.13, bar + 0.13)

    def _rails(self):
        cell = self.cell
        left, right = self.x0 - 0.3, self.x1 + 0.3

        # VSS rail and substrate taps
        box(cell, "met1", left, 0.0, right, 0.6)
        box(cell, "li", left, 0.0, right, 0.6)
        box(cell, "tap", left + 0.1, 0.075, right - 0.1, 0.525)
        box(cell, "psdm", left - 0.025, -0.05, right + 0.025, 0.65)
        self._stitch(left + 0.3, right - 0.3, 0.3, mcons=True)
        box(cell, "nsdm", left - 0.025, 0.675, right + 0.025, self.n_top + 0.125)
        label(cell, "met1", "VSS", left + 0.3, 0.3)

        # VDD rail
        top = self.p_top + 0.8
        box(cell, "met1", left, top - 0.6, right, top)
        box(cell, "psdm", left - 0.025, self.p_bottom - 0.125, right + 0.025, self.p_top + 0.125)
        label(cell, "met1", "VDD", left + 0.3, top - 0.3)

    def _stitch(self, x1, x2, y, mcons):
        x = x1
        while x <= x2 + 1e-6:
            square(self.cell, "licon", round(x, 3), y, 0.17)
            if mcons:
                square(self.cell, "mcon", round(x, 3), y, 0.17)
            x += 0.5

    def _wells(self):
        """One n-well for each run of PMOS strips on one bulk net, with its tap
        under the VDD rail. Only the VDD wells' taps reach the met1 rail."""
        cell = self.cell
        runs = []
        for strip, x in zip(self.strips, self.places):
            if strip.kind != "p":
                continue
            if runs and runs[-1][0] == strip.bulk:
                runs[-1][2] = x + strip.width()
            else:
                runs.append([strip.bulk, x, x + strip.width()])
        top = self.p_top + 0.8
        for bulk, x1, x2 in runs:
            box(cell, "nwell", x1 - 0.3, self.p_bottom - 0.18, x2 + 0.3, top + 0.3)
            box(cell, "tap", x1 - 0.05, top - 0.525, x2 + 0.05, top - 0.075)
            box(cell, "nsdm", x1 - 0.175, top - 0.65, x2 + 0.175, top + 0.05)
            box(cell, "li", x1 - 0.05, top - 0.6, x2 + 0.05, top)
            self._stitch(round(x1 + 0.1, 2), round(x2 - 0.1, 2), top - 0.3, mcons=bulk == "VDD")

    def _route(self, pins, tracks):
        cell = self.cell
        for net, x, kind, role in pins:
            y = self.track_y[tracks[net]]
            if kind == "n":
                start = self.n_top + 0.335 if role == "g" else self.n_top - 0.145
                if role == "sd":
                    mcon(cell, x, start)
            elif kind == "p":
                start = self.p_bottom - 0.335 if role == "g" else self.p_bottom + 0.145
                if role == "sd":
                    mcon(cell, x, start)
            else:
                start = y
            via1(cell, x, start)
            via1(cell, x, y, pad=False)
            box(cell, "met2", x - 0.13, min(start, y) - 0.16, x + 0.13, max(start, y) + 0.16)
        for net, (low, high) in self.spans.items():
            y = self.track_y[tracks[net]]
            box(cell, "met1", low - 0.3, y - 0.13, high + 0.3, y + 0.13)
        self.tracks = tracks

    def label_ports(self, ports):
        for net in ports:
            low, high = self.spans[net]
            label(self.cell, "met1", net, round((low + high) / 2 / 0.005) * 0.005, self.track_y[self.tracks[net]])


# ==============================================================================
# MIM array
# ==============================================================================
def mim_array(cell, x0, y0, columns, rows, active):
    """Unit MIM capacitors on one met3 bottom plate (VSS). Units outside active
    form the dummy ring, and each shorts its top plate to the bottom plate on
    its outer side. Returns the height of the escape lane, which runs between
    the two lowest active rows, and the middle of the first active column."""
    width = 2 * MIM_MARGIN + columns * MIM_PITCH - (MIM_PITCH - MIM)
    height = 2 * MIM_MARGIN + rows * MIM_PITCH - (MIM_PITCH - MIM)
    box(cell, "met3", x0, y0, x0 + width, y0 + height)

    def corner(column, row):
        return x0 + MIM_MARGIN + MIM_PITCH * column, y0 + MIM_MARGIN + MIM_PITCH * row

    for column in range(columns):
        for row in range(rows):
            x, y = corner(column, row)
            box(cell, "capm", x, y, x + MIM, y + MIM)
            # Met4 only over the via3 array and on 1 um bridges. Magic takes
            # met4 over the bottom plate for wiring capacitance, which the top
            # plate in fact shields.
            box(cell, "met4", x + 8.5, y + 8.5, x + 12.5, y + 12.5)
            for i in range(8):
                for j in range(8):
                    square(cell, "via3", x + 9.1 + 0.4 * i, y + 9.1 + 0.4 * j, 0.2)
            middle = MIM / 2
            if (column, row) in active:
                if (column + 1, row) in active:
                    box(cell, "met4", x + middle, y + middle - 0.5, x + MIM_PITCH + middle, y + middle + 0.5)
                if (column, row + 1) in active:
                    box(cell, "met4", x + middle - 0.5, y + middle, x + middle + 0.5, y + MIM_PITCH + middle)
                continue

            # dummy short on the outer side
            if row == 0:
                tab, via = (x + middle - 0.5, y - 0.9, x + middle + 0.5, y + middle), (x + middle, y - 0.65)
            elif row == rows - 1:
                tab, via = (x + middle - 0.5, y + middle, x + middle + 0.5, y + MIM + 0.9), (x + middle, y + MIM + 0.65)
            elif column == 0:
                tab, via = (x - 0.9, y + middle - 0.5, x + middle, y + middle + 0.5), (x - 0.65, y + middle)
            else:
                tab, via = (x + middle, y + middle - 0.5, x + MIM + 0.9, y + middle + 0.5), (x + MIM + 0.65, y + middle)
            box(cell, "met4", *tab)
            square(cell, "via3", *via, 0.2)

    low_column = min(column for column, _ in active)
    low_row = min(row for _, row in active)
    x, y = corner(low_column, low_row)
    lane = y + MIM + (MIM_PITCH - MIM) / 2
    return lane, x + MIM / 2


def escape(cell, lane, reach, x_end):
    box(cell, "met4", x_end, lane - 0.5, reach, lane + 0.5)


# ==============================================================================
# Cells
# ==============================================================================
def integrator(layout):
    cell = layout.create_cell("integrator")
    active = {(column, row) for column in (1, 2) for row in (1, 2, 3)}
    lane, reach = mim_array(cell, 0.0, 0.0, 4, 5, active)
    escape(cell, lane, reach, -3.0)
    box(cell, "met4", -3.0, lane - 1.0, -1.0, lane + 1.0)
    label(cell, "met4", "INT", -2.0, lane)
    substrate_tie(cell, 1.0, 1.0)
    label(cell, "met3", "VSS", 1.0, 2.0)
    return cell


def mim_block(cell, row, x_stack, y_track):
    """A 3 x 4 array with two active units right of the row, wired down to
    the channel track at y_track through a via stack at x_stack."""
    x0 = x_stack + 4.0
    lane, reach = mim_array(cell, x0, 0.0, 3, 4, {(1, 1), (1, 2)})
    escape(cell, lane, reach, x_stack - 0.5)
    box(cell, "met4", x_stack - 0.5, y_track - 0.3, x_stack + 0.5, lane)
    via2(cell, x_stack, y_track)
    via3(cell, x_stack, y_track)

    # VSS rail into the bottom plate
    box(cell, "met1", row.x1, 0.0, x0 + 1.5, 0.6)
    for x in (x0 + 0.5, x0 + 1.2):
        via1(cell, x, 0.3)
        via2(cell, x, 0.3)


def probe_width(strips, fixed=None):
    """Right end of a row, drawn once in a scratch layout."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    return Row(scratch.create_cell("scratch"), strips, fixed=fixed).draw().x1


def hold(layout):
    cell = layout.create_cell("hold")
    strips = []

    def inverter(name, a, y, wn, wp, l):
        strips.append(mosfet(name + "N", "n", wn, l, y, a, "VSS", "VSS"))
        strips.append(mosfet(name + "P", "p", wp, l, y, a, "VDD", "VDD"))

    inverter("XID1", "SAMPLE", "SD1", 0.42, 0.42, 2)
    inverter("XID2", "SD1", "SD2", 0.42, 0.42, 2)
    inverter("XID3", "SD2", "SD3", 0.42, 0.42, 2)
    inverter("XIG", "SD3", "GATE", 0.42, 0.84, 0.15)
    inverter("XIGN", "GATE", "GATEN", 0.42, 0.84, 0.15)
    strips.append(mosfet("XSW", "n", 0.84, 0.15, "INT", "GATE", "HOLD", "VSS"))
    strips.append(mosfet("XDUM", "n", 0.42, 0.15, "HOLD", "GATEN", "HOLD", "VSS"))

    x_stack = probe_width(strips) + 1.0
    row = Row(cell, strips, {"HOLD": x_stack}).draw()
    row.label_ports(["INT", "SAMPLE", "HOLD"])
    mim_block(cell, row, x_stack, row.track_y[row.tracks["HOLD"]])
    return cell


def packet(layout):
    strips = []

    def inverter(name, a, y, slow=False):
        l, wp = (2, 0.42) if slow else (0.15, 0.84)
        strips.append(mosfet(name + "N", "n", 0.42, l, y, a, "VSS", "VSS"))
        strips.append(mosfet(name + "P", "p", wp, l, y, a, "VDD", "VDD"))

    def nand3(name, a, b, c, y):
        strips.append(mosfet(name + "N1", "n", 0.84, 0.15, y, a, name + "_N1", "VSS"))
        strips.append(mosfet(name + "N2", "n", 0.84, 0.15, name + "_N1", b, name + "_N2", "VSS"))
        strips.append(mosfet(name + "N3", "n", 0.84, 0.15, name + "_N2", c, "VSS", "VSS"))
        for index, gate in enumerate((a, b, c)):
            strips.append(mosfet(f"{name}P{index + 1}", "p", 0.84, 0.15, y, gate, "VDD", "VDD"))

    def nor2(name, a, b, y):
        strips.append(mosfet(name + "N1", "n", 0.42, 0.15, y, a, "VSS", "VSS"))
        strips.append(mosfet(name + "N2", "n", 0.42, 0.15, y, b, "VSS", "VSS"))
        strips.append(mosfet(name + "P1", "p", 1.68, 0.15, name + "_N1", a, "VDD", "VDD"))
        strips.append(mosfet(name + "P2", "p", 1.68, 0.15, y, b, name + "_N1", "VDD"))

    def transmission(name, a, b, ckn_gate, ckp_gate):
        strips.append(mosfet(name + "N", "n", 0.42, 0.15, a, ckn_gate, b, "VSS"))
        strips.append(mosfet(name + "P", "p", 0.42, 0.15, a, ckp_gate, b, "VDD"))

    def dff(name, d, ckp, ckn, q):
        node = lambda local: f"{name}_{local}"
        transmission(name + "MI", node("A"), d, ckp, ckn)
        inverter(name + "IM1", node("A"), node("AB"))
        inverter(name + "IM2", node("AB"), node("AF"))
        transmission(name + "MF", node("A"), node("AF"), ckn, ckp)
        transmission(name + "SI", node("B"), node("AB"), ckn, ckp)
        inverter(name + "IS1", node("B"), node("BB"))
        inverter(name + "IS2", node("BB"), node("BF"))
        transmission(name + "SF", node("B"), node("BF"), ckp, ckn)
        inverter(name + "IQ", node("B"), q)

    # clock, register and enable
    inverter("XICK1", "CLK", "CKN")
    inverter("XICK2", "CKN", "CKP")
    dff("XREG", "DEC", "CKP", "CKN", "PKT")
    inverter("XID1", "CKN", "CKD1", slow=True)
    inverter("XID2", "CKD1", "CKNS", slow=True)
    nand3("XEN", "PKT", "CKN", "CKNS", "ENN")
    inverter("XIEN", "ENN", "EN")

    # non-overlapping phases
    nor2("XNPR", "EN", "SERF", "PRE")
    inverter("XIPR", "PRE", "PREN")
    inverter("XIPF1", "PREN", "PREF1")
    inverter("XIPF2", "PREF1", "PREF2")
    inverter("XIPF3", "PREF2", "PREF3")
    inverter("XIPF4", "PREF3", "PREF4")
    inverter("XIPF5", "PREF4", "PREF")
    nor2("XNSE", "ENN", "PREF", "SERREQ")
    inverter("XISE1", "SERREQ", "SERREQN")
    inverter("XISE2", "SERREQN", "SER")
    inverter("XISF1", "SER", "SERF1")
    inverter("XISF2", "SERF1", "SERF2")
    inverter("XISF3", "SERF2", "SERF3")
    inverter("XISF4", "SERF3", "SERF")

    # mirror, series switch and precharge
    strips.append(mosfet("XSER", "n", 2.0, 0.15, "INT", "SER", "DRN", "VSS"))
    strips.append(mosfet("XMIR", "n", 1.0, 2, "VCG", "NBIAS", "VSS", "VSS"))
    strips.append(mosfet("XPRE", "p", 2.0, 0.35, "TOP", "PREN", "VREF", "VREF", lvt=True))

    # Cascode fingers interleaved with the replica's. The wells follow the
    # sources (TOP and VS), so each group has a well and a diffusion of its
    # own. Every diffusion ends in dummies shorted to the column beside them,
    # so each active finger has the same poly neighbours.
    cascode = ["TOP", "TOP", "DRN", "TOP", "DRN", "TOP", "TOP"]
    cascode_gates = ["TOP"] + ["VCG"] * 4 + ["TOP"]
    replica = ["VS", "VS", "VCG", "VCG"]
    replica_gates = ["VS", "VCG", "VCG"]
    for group in "ABC":
        strips.append(Strip("XCAS_" + group, "p", 0.5, 1, cascode, cascode_gates, "TOP", lvt=True, joined=True))
        if group != "C":
            strips.append(Strip("XREP_" + group, "p", 0.5, 1, replica, replica_gates, "VS", lvt=True, joined=True))

    # VCG keeps two tracks away from the swinging TOP and DRN
    fixed = {"DRN": 1, "TOP": 3, "VCG": 5}
    cell = layout.create_cell("packet")
    x_stack = probe_width(strips, fixed) + 1.0
    row = Row(cell, strips, {"TOP": x_stack}, fixed).draw()
    row.label_ports(["CLK", "DEC", "INT", "VREF", "VS", "NBIAS", "PKT"])
    mim_block(cell, row, x_stack, row.track_y[row.tracks["TOP"]])
    return cell


# ==============================================================================
# Main
# ==============================================================================
def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (integrator, hold, packet):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(str(folder / f"{cell.name}.gds"))
        print(f"{cell.name}: {cell.bbox().width() / 1000:.2f} x {cell.bbox().height() / 1000:.2f} um")


if __name__ == "__main__":
    main()
