# ------------------------------------------------------------------------------
# photocount_layout.py: front end and comparator layouts
# ------------------------------------------------------------------------------
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
NWELL      = (64, 20)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
LICON      = (66, 44)
POLYRES    = (66, 13)
LI         = (67, 20)
MCON       = (67, 44)
MET1       = (68, 20)
VIA1       = (68, 44)
MET2       = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN   = (69, 16)
VIA2       = (69, 44)
MET3       = (70, 20)
VIA3       = (70, 44)
MET4       = (71, 20)
CAPM       = (89, 44)
RPM        = (86, 20)
NSDM       = (93, 44)
PSDM       = (94, 20)
NPC        = (95, 20)
LVTN       = (125, 44)

# ------------------------------------------------------------------------------
# Drawing rules, in nm
# ------------------------------------------------------------------------------
COLUMN       = 340    # source or drain between gates
LICON_SIZE   = 170
LICON_PITCH  = 340
MCON_SIZE    = 170
MCON_PITCH   = 360
WIRE1        = 260    # met1 drop, wide enough to enclose via1
TRACK        = 280    # met2 track, wide enough to enclose via2
TRACK_PITCH  = 500
JUMPER       = 330    # met3
JUMPER_PITCH = 700
SEGMENT_GAP  = 800
ROW_GAP      = 1400
GATE_DROP    = 320    # poly contact top below the diffusion


def um(value):
    return int(round(value * 1000))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def read_subcircuit(cell):
    text = open(os.path.join(ROOT, "analog", cell + ".spice")).read()
    text = re.sub(r"\n\+", " ", text)
    ports, devices = [], {}
    inside = False
    for line in text.splitlines():
        words = line.split("*")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() == "X":
            nets = [word for word in words[1:] if "=" not in word]
            sizes = dict(word.lower().split("=") for word in words[1:] if "=" in word)
            devices[words[0]] = {"nets": nets[:-1], "model": nets[-1],
                                 "w": float(sizes.get("w", 0)), "l": float(sizes.get("l", 0))}
    return ports, devices


# ------------------------------------------------------------------------------
# Cell drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}

    def box(self, layer, x1, y1, x2, y2):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, text, x, y):
        for layer in (MET2_LABEL, MET2_PIN):
            if layer not in self.layers:
                self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[MET2_LABEL]).insert(db.Text(text, x, y))
        self.box(MET2_PIN, x - 100, y - 100, x + 100, y + 100)
        self.cell.shapes(self.layers[MET2_PIN]).insert(db.Text(text, x, y))

    def write(self, path):
        for layer in (NWELL, NSDM, PSDM, LVTN, NPC):
            if layer in self.layers:
                index = self.layers[layer]
                merged = db.Region(self.cell.shapes(index))
                merged.merge()
                self.cell.shapes(index).clear()
                self.cell.shapes(index).insert(merged)
        self.layout.write(path)


def contact_column(drawing, x, y1, y2):
    """Licons, li1 and mcons up a source or drain column from y1 to y2."""
    count = max(1, (y2 - y1 - 2 * 60 - LICON_SIZE) // LICON_PITCH + 1)
    span = (count - 1) * LICON_PITCH + LICON_SIZE
    bottom = (y1 + y2 - span) // 2
    for index in range(count):
        y = bottom + index * LICON_PITCH
        drawing.box(LICON, x - 85, y, x + 85, y + LICON_SIZE)
    li_bottom, li_top = bottom - 80, bottom + span + 80
    drawing.box(LI, x - 85, li_bottom, x + 85, li_top)
    count = max(1, (li_top - li_bottom - MCON_SIZE) // MCON_PITCH + 1)
    span = (count - 1) * MCON_PITCH + MCON_SIZE
    low = (li_bottom + li_top - span) // 2
    for index in range(count):
        y = low + index * MCON_PITCH
        drawing.box(MCON, x - 85, y, x + 85, y + MCON_SIZE)
    return low - 60, low + span + 60


# ------------------------------------------------------------------------------
# Rows of transistors
# ------------------------------------------------------------------------------
# A row is drawn from its diffusion tops at y = 0 downwards. Sources and drains
# leave upwards on met1, gates leave downwards, and both end on met2 tracks.
class Row:
    def __init__(self, devices, kind, bulk, units, tap=True):
        self.devices, self.kind, self.bulk = devices, kind, bulk
        self.units, self.tap = units, tap
        self.up, self.down = [], []      # (net, x, ends of the contacts)
        self.resistor = None

    def columns(self):
        """Segments of [net, (device, gate net, length), net, ...] with their finger width."""
        units = [unit if isinstance(unit, tuple) or unit == "dummy" else (unit, 1) for unit in self.units]
        total = {}
        for unit in units:
            if unit != "dummy":
                total[unit[0]] = total.get(unit[0], 0) + unit[1]
        segments, current, width, length, dummy = [], None, None, None, False
        for index, unit in enumerate(units):
            if unit == "dummy":
                if current:
                    current += [("dummy", current[-1], length), current[-1]]
                else:
                    dummy = True
                continue
            name, fingers = unit
            device = self.devices[name]
            drain, gate, source = device["nets"][:3]
            finger = um(device["w"]) // total[name]
            length = um(device["l"])
            order = None
            if current and width == finger:
                if current[-1] == source:
                    order = (source, drain)
                elif current[-1] == drain:
                    order = (drain, source)
            if order is None:
                # Start so that the next unit can share the last column.
                order = (source, drain)
                following = units[index + 1] if index + 1 < len(units) else None
                if fingers % 2 and following and following != "dummy":
                    nets = self.devices[following[0]]["nets"]
                    if source in (nets[0], nets[2]):
                        order = (drain, source)
                current, width = [order[0]], finger
                segments.append((current, width))
                if dummy:
                    current[:0] = [order[0], ("dummy", order[0], length)]
                    dummy = False
            first, second = order
            for finger_index in range(fingers):
                current += [(name, gate, length), second if finger_index % 2 == 0 else first]
        return segments

    def draw(self, drawing, x0, y0):
        pmos = self.kind.startswith("p")
        lvt = self.kind.endswith("lvt")
        x = x0
        self.up, self.down = [], []
        outline = []
        segments = self.columns() if self.units else []
        widths = [width for _, width in segments] or [um(1)]

        height = max(410, min(widths))
        if self.tap:
            drawing.box(TAP, x, y0 - height, x + 410, y0)
            drawing.box(NSDM if pmos else PSDM, x - 125, y0 - height - 125, x + 535, y0)
            low, high = contact_column(drawing, x + 205, y0 - height, y0)
            self.up.append((self.bulk, x + 205, high, low))
            outline.append((x, y0 - height, x + 410, y0))
            x += 410 + SEGMENT_GAP

        quiet = [x0 + 205]     # tap contacts away from the drops
        wide = []
        for columns, width in segments:
            if x > x0 + 410 + SEGMENT_GAP:
                quiet.append(x - SEGMENT_GAP // 2)
            start = x
            pads = []
            for item in columns:
                if isinstance(item, str):
                    low, high = contact_column(drawing, x + COLUMN // 2, y0 - width, y0)
                    self.up.append((item, x + COLUMN // 2, high, low))
                    x += COLUMN
                else:
                    _, gate, length = item
                    centre = x + length // 2
                    licon_top = y0 - width - GATE_DROP
                    licon_bottom = licon_top - LICON_SIZE
                    half = max(length // 2, 135)
                    if length >= 600:
                        wide.append(centre)
                    drawing.box(POLY, x, y0 + 130, x + length, licon_bottom - 80)
                    drawing.box(POLY, centre - half, licon_bottom - 80, centre + half, licon_top + 80)
                    drawing.box(LICON, centre - 85, licon_bottom, centre + 85, licon_top)
                    drawing.box(LI, centre - 85, licon_bottom - 80, centre + 85, licon_top + 80)
                    drawing.box(MCON, centre - 85, licon_bottom, centre + 85, licon_top)
                    self.down.append((gate, centre, licon_bottom - 60, licon_top + 60))
                    pads.append((centre - half, licon_bottom - 80, centre + half, licon_top + 80))
                    x += length
            drawing.box(DIFF, start, y0 - width, x, y0)
            drawing.box(PSDM if pmos else NSDM, start - 125, y0 - width - 125, x + 125, y0 + 125)
            if lvt:
                drawing.box(LVTN, start - 180, y0 - width - 180, x + 180, y0 + 180)
            if pads:
                drawing.box(NPC, min(p[0] for p in pads) - 100, min(p[1] for p in pads) - 20,
                            max(p[2] for p in pads) + 100, max(p[3] for p in pads) + 20)
            outline.append((start, y0 - width, x, y0))
            x += SEGMENT_GAP

        # The tap runs along the top of the row, so that every diffusion is
        # within the latch-up distance of one.
        if self.tap:
            drawing.box(TAP, x0, y0 - 10, x0 + 410, y0 + 810)
            drawing.box(TAP, x0, y0 + 400, x - SEGMENT_GAP, y0 + 810)
            drawing.box(NSDM if pmos else PSDM, x0 - 125, y0 + 275, x - SEGMENT_GAP + 125, y0 + 935)
            drawing.box(NSDM if pmos else PSDM, x0 - 125, y0 - 125, x0 + 535, y0 + 935)
            outline.append((x0, y0, x - SEGMENT_GAP, y0 + 810))

            # Contacts sit in the gaps between segments and at the ends, so
            # that no drop passes over one and a pair's two sides stay alike.
            # Over long segments they also sit above wide gates.
            drawing.box(TAP, x - SEGMENT_GAP, y0 + 400, x - SEGMENT_GAP + 600, y0 + 810)
            drawing.box(NSDM if pmos else PSDM, x - SEGMENT_GAP, y0 + 275, x - SEGMENT_GAP + 725, y0 + 935)
            outline.append((x - SEGMENT_GAP, y0 + 400, x - SEGMENT_GAP + 600, y0 + 810))
            quiet.append(x - SEGMENT_GAP + 300)
            for centre in wide:
                if min(abs(centre - other) for other in quiet) > 14000:
                    quiet.append(centre)
            for centre in quiet:
                drawing.box(LICON, centre - 85, y0 + 520, centre + 85, y0 + 690)
                drawing.box(LI, centre - 185, y0 + 520, centre + 185, y0 + 690)
            x += 600

        if self.resistor:
            x = self.draw_resistor(drawing, x, y0)
            outline.append((x - 1000, y0 - 6160, x, y0))

        if pmos and outline:
            drawing.box(NWELL, min(o[0] for o in outline) - 180, min(o[1] for o in outline) - 180,
                        max(o[2] for o in outline) + 180, max(o[3] for o in outline) + 180)
        self.right = x
        self.bottom = min([o[1] for o in outline] + [d[2] for d in self.down])
        self.top = y0 + 1100

    def draw_resistor(self, drawing, x, y0):
        """A res_high_po of 0.35 um by 2 um with the kit's contact heads, vertical."""
        name = self.resistor
        first, second = self.devices[name]["nets"][:2]
        length = um(self.devices[name]["l"])
        centre = x + 640
        top = y0
        head = 2080
        bottom = top - 2 * head - length
        drawing.box(POLY, centre - 175, bottom, centre + 175, top)
        drawing.box(RPM, centre - 635, bottom - 200, centre + 635, top + 200)
        drawing.box(PSDM, centre - 285, bottom - 110, centre + 285, top + 110)
        drawing.box(NPC, centre - 270, bottom - 95, centre + 270, top + 95)
        drawing.box(POLYRES, centre - 175, bottom + head, centre + 175, top - head)
        for high, low, net, upward in ((top - 80, top - 2080, first, True),
                                       (bottom + 2080, bottom + 80, second, False)):
            drawing.box(LICON, centre - 95, low, centre + 95, high)
            drawing.box(LI, centre - 175, low - 80, centre + 175, high + 80)
            count = (high - low - MCON_SIZE) // MCON_PITCH + 1
            span = (count - 1) * MCON_PITCH + MCON_SIZE
            start = (high + low - span) // 2
            for index in range(count):
                y = start + index * MCON_PITCH
                drawing.box(MCON, centre - 85, y, centre + 85, y + MCON_SIZE)
            low, high = start - 60, start + span + 60
            if upward:
                self.up.append((net, centre, high, low))
            else:
                self.down.append((net, centre, low, high))
        return x + 1280


# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
class Capacitors:
    def __init__(self, devices, names):
        self.devices, self.names = devices, names
        self.down = []

    def draw(self, drawing, x0, y0):
        """Bottom plates rest at y0 + 2400, and both plates drop met3 below."""
        x = x0
        self.down = []
        for number, name in enumerate(self.names):
            device = self.devices[name]
            top_net, bottom_net = device["nets"][:2]
            width, length = um(device["w"]), um(device["l"])
            base = y0 + 2400
            drawing.box(CAPM, x, base, x + width, base + length)
            drawing.box(MET3, x - 200, base - 200, x + width + 200, base + length + 200)
            drawing.box(MET4, x + 200, base + 200, x + width - 200, base + length - 200)
            via = 400
            while via + 200 <= width - 400:
                step = 400
                while step + 200 <= length - 400:
                    drawing.box(VIA3, x + via, base + step, x + via + 200, base + step + 200)
                    step += 400
                via += 400

            # top plate down to its own met3 stub, clear of the bottom plate
            # Every second capacitor is mirrored, so that a pair's stubs sit
            # side by side and their tracks are of equal length.
            stub = x + width - 800 if number % 2 == 0 else x + 200
            drawing.box(MET4, stub, base - 2000, stub + 600, base + 600)
            drawing.box(VIA3, stub + 200, base - 1900, stub + 400, base - 1700)
            drawing.box(MET3, stub, base - 2000, stub + 600, base - 1600)
            self.down.append((top_net, stub + 300, base - 1600, "met3"))

            # bottom plate
            plate = x + 165 if number % 2 == 0 else x + width - 165
            self.down.append((bottom_net, plate, base - 200, "met3"))
            x += width + 2000
        self.right = x
        self.bottom = y0
        self.top = y0 + 2400 + max(um(self.devices[n]["l"]) for n in self.names) + 200


# ------------------------------------------------------------------------------
# Channels: met2 tracks along the rows, met3 jumpers across them
# ------------------------------------------------------------------------------
def draw_track(drawing, low, level, places, high=None):
    high = max(places + [high if high is not None else low])
    low = min(places + [low])
    for x in places:
        drawing.box(VIA2, x - 100, level - 100, x + 100, level + 100)
    drawing.box(MET2, low - 250, level - TRACK // 2, high + 250, level + TRACK // 2)


def lay_tracks(nets, base, near, upward, pairs=False, swap=False, packed=None):
    """Tracks from base upwards. The near nets lie next to the row between
    empty levels, a pair's two nets with a VSS shield between them, and the
    others share levels where they can."""
    if swap:
        near = [net for pair in zip(near[1::2], near[::2]) for net in pair]
    sequence = [None]
    for first, second in zip(near[::2], near[1::2]):
        if first in nets and second in nets and pairs:
            sequence += [[first], "shield", [second], None]
        else:
            for net in (first, second):
                sequence += [[net], None] if net in nets else []
    if len(sequence) == 1:
        sequence = []
    rest = sorted(net for net in nets if net not in near)
    if packed and rest:
        sequence += [[net for net in rest if packed[net] == level]
                     for level in range(max(packed[net] for net in rest) + 1)]
    else:
        sequence += [[net] for net in rest]
    if not upward:
        sequence.reverse()
    levels = {net: base + index * TRACK_PITCH for index, group in enumerate(sequence)
              if group and group != "shield" for net in group}
    shields = [base + index * TRACK_PITCH for index, group in enumerate(sequence) if group == "shield"]
    return levels, shields, base + len(sequence) * TRACK_PITCH


def pack(spans, near):
    """Left-edge packing of each channel's tracks into shared levels."""
    packed, ends = {}, {}
    for (index, net), (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        if net in near:
            continue
        taken = ends.setdefault(index, [])
        for level, end in enumerate(taken):
            if end + 700 <= low:
                taken[level] = high
                break
        else:
            level = len(taken)
            taken.append(high)
        packed.setdefault(index, {})[net] = level
    return packed


def build(cell, rows, capacitors=None, near=(), pairs=False):
    spans = place(cell, rows, capacitors, near, pairs)[1]
    return place(cell, rows, capacitors, near, pairs, pack(spans, near))[0]


def place(cell, rows, capacitors, near, pairs, packed=None):
    ports, devices = read_subcircuit(cell)
    for row in rows:
        row.devices = devices
    if capacitors:
        capacitors.devices = devices
    drawing = Drawing(cell)
    scratch = Drawing(cell)

    taps = []           # (channel, net, x, end of the drop, direction)
    tracks = {}         # channel -> {net: y}
    shields = {}        # channel -> [y of VSS shields]

    # Rows end flush on the right, next to the jumpers, to keep tracks short.
    for row in rows:
        row.draw(scratch, 0, 0)
    if capacitors:
        capacitors.draw(scratch, 0, 0)
    edge = max([row.right for row in rows] + ([capacitors.right] if capacitors else []))

    # stack rows between their channels
    y = 0
    channel = 0
    for row in rows:
        gate_nets = sorted({net for net, *_ in row.down})
        tracks[channel], shields[channel], below = lay_tracks(
            gate_nets, y + 300, near, False, pairs, packed=(packed or {}).get(channel))
        below += 200
        row_y = below - row.bottom
        row.draw(drawing, edge - row.right, row_y)
        for net, x, low, high in row.down:
            taps.append((channel, net, x, high, "down"))
        channel += 1
        up_nets = sorted({net for net, *_ in row.up})
        # Pairs swap sides from channel to channel, so that their drops even out.
        tracks[channel], shields[channel], end = lay_tracks(
            up_nets, row.top + 500, near, True, pairs, pairs, (packed or {}).get(channel))
        for net, x, high, low in row.up:
            taps.append((channel, net, x, low, "up"))
        channel += 1
        y = end + ROW_GAP

    if capacitors:
        cap_nets = sorted({n for name in capacitors.names for n in devices[name]["nets"][:2]})
        tracks[channel], shields[channel], end = lay_tracks(
            cap_nets, y + 300, near, False, pairs, packed=(packed or {}).get(channel))
        capacitors.draw(drawing, edge - capacitors.right, end)
        for net, x, top, _ in capacitors.down:
            taps.append((channel, net, x, top, "met3"))
        channel += 1

    partner = {}
    if pairs:
        for first, second in zip(near[::2], near[1::2]):
            partner[first], partner[second] = second, first

    # met1 and met3 drops onto the tracks
    reach = {}
    for index, net, x, end, how in taps:
        track = tracks[index][net]
        if how == "up":
            drawing.box(MET1, x - WIRE1 // 2, end, x + WIRE1 // 2, track + 160)
            drawing.box(VIA1, x - 75, track - 75, x + 75, track + 75)
        elif how == "down":
            drawing.box(MET1, x - WIRE1 // 2, track - 160, x + WIRE1 // 2, end)
            drawing.box(VIA1, x - 75, track - 75, x + 75, track + 75)
        else:
            drawing.box(MET3, x - 165, track - 165, x + 165, end)
            drawing.box(VIA2, x - 100, track - 100, x + 100, track + 100)
        low, high = reach.get((index, net), (x, x))
        reach[(index, net)] = (min(low, x), max(high, x))

    # tracks, and jumpers for nets in more than one channel
    right = edge + 1000
    spread = {}
    for (index, net) in reach:
        spread.setdefault(net, []).append(index)
    jumped = sorted(net for net, where in spread.items() if (len(where) > 1 or net in ports) and net != "VSS")

    # The near nets take the right-hand field, one place apart, and VSS ends
    # it. The others take the free place nearest the middle of their drops.
    order = []
    for first, second in zip(near[::2], near[1::2]):
        if pairs and first in jumped and second in jumped:
            order += [first, "VSS", second, None]
        else:
            for net in (first, second):
                order += [net, None] if net in jumped else []
    order.append("VSS")
    jumpers = {}
    for index, net in enumerate(order):
        if net:
            jumpers.setdefault(net, []).append(right + index * JUMPER_PITCH)
    taken = set()
    for net in [net for net in jumped if net not in near]:
        places = sorted(x for (_, name), span in reach.items() if name == net for x in span)
        slot = round(places[len(places) // 2] / JUMPER_PITCH)
        for step in range(1000):
            found = [place for place in (slot - step, slot + step)
                     if place not in taken and 0 <= place * JUMPER_PITCH <= edge]
            if found:
                taken.add(found[0])
                jumpers[net] = [found[0] * JUMPER_PITCH]
                break

    # The two nets of a differential pair get tracks of equal span.
    spans = {}
    for (index, net), (low, high) in reach.items():
        other = partner.get(net)
        if (index, other) in reach:
            low = min(low, reach[(index, other)][0])
            high = max([high] + jumpers.get(other, []))
        places = jumpers.get(net, [])
        spans[(index, net)] = (min(places + [low]), max(places + [high]))
        draw_track(drawing, low, tracks[index][net], places, high)
    for index, found in shields.items():
        left = min(low for (where, _), (low, _) in reach.items() if where == index)
        for level in found:
            draw_track(drawing, left, level, jumpers["VSS"])
    for net, places in jumpers.items():
        levels = [tracks[index][net] for index in spread[net]]
        if net == "VSS":
            levels += [level for found in shields.values() for level in found]
        low, high = min(levels) - 165, max(levels) + 165
        if high - low < 800:
            low, high = low - 250, low + 800
        for x in places:
            drawing.box(MET3, x - JUMPER // 2, low, x + JUMPER // 2, high)
    jumper_x = {net: places[0] for net, places in jumpers.items()}

    # port labels on met2, at the jumper
    for net in ports:
        if net not in spread:
            raise ValueError(f"{cell}: port {net} is not drawn")
        index = spread[net][0]
        drawing.label(net, jumper_x[net], tracks[index][net])
    return drawing, spans


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
def frontend():
    mirror = ["XMBIAS1", "XMSINK1", "XMSINK2", "XMBIAS2", "XMBIAS3",
              "XMSINK3", "XMSINK4", "XMBIAS4", "XMBIAS5", "XMSINK5"]
    resistor = Row(None, "nmos", "VSS", [], tap=False)
    resistor.resistor = "XRBIAS"
    rows = [
        Row(None, "nmos", "VSS", ["dummy"] + [(name, 2) for name in mirror] + ["dummy"]),
        resistor,
        Row(None, "pmos", "VDD", ["dummy", ("XMTAIL1", 2), ("XMTAIL2", 2), ("XMPBIAS", 2),
                                  ("XMTAIL3", 2), ("XMTAIL4", 2), "dummy"]),
        Row(None, "nmos_lvt", "VSS", ["dummy", ("XMLOADD", 2), ("XMLOADO", 4), ("XMLOADD", 2),
                                      "dummy", ("XMINJ", 1)]),
        Row(None, "pmos", "TAIL", ["dummy", ("XMINP", 2), ("XMINN", 4), ("XMINP", 4),
                                   ("XMINN", 4), ("XMINP", 2), "dummy"]),
    ]
    return build("frontend", rows, near=["GATE", "MIRROR"])


def comparator(cell, capacitors, logic_n, logic_p):
    rows = [
        Row(None, "nmos", "VSS", logic_n),
        Row(None, "pmos", "VDD", logic_p),
        Row(None, "pmos_lvt", "TAIL", ["dummy", ("XINP", 2), ("XINN", 4), ("XINP", 2), "dummy"]),
    ]
    return build(cell, rows, Capacitors(None, capacitors), ["ON", "OP", "XN", "XP", "INN", "INP"], True)


def decision_comparator():
    logic_n = ["XDN1", "XDN2", "XDN4", "XDN3", "XQN1", "XQN2", "XBN2", "XBN1",
               "XTN1", "XTN2", "XLVN", "XISN", "XIRN", "XRON", "XROP",
               "XLNN", "XLNP", "XRXN", "XRXP"]
    logic_p = ["XDP1", "XDP2", "XDP4", "XDP3", "XQP1", "XQP2", "XBP1", "XBP2",
               "XTP1", "XTP2", "XLVP", "XTAIL", "XISP", "XIRP", "XLPN", "XLPP"]
    return comparator("decision_comparator", ["XLOADN", "XLOADP"], logic_n, logic_p)


def residue_comparator():
    logic_n = ["XENN", "XNN1", "XNN2", "XDN1", "XDN2", "XDN4", "XDN3", "XQN1", "XQN2", "XBN2", "XBN1",
               "XTN1", "XTN2", "XLVN", "XISN", "XIRN", "XRON", "XROP",
               "XLNN", "XLNP", "XRXN", "XRXP"]
    logic_p = ["XENP", "XNP1", "XNP2", "XDP1", "XDP2", "XDP4", "XDP3", "XQP1", "XQP2", "XBP1", "XBP2",
               "XLVP", "XTP1", "XTP2", "XTAIL", "XISP", "XIRP", "XLPN", "XLPP"]
    return comparator("residue_comparator", ["XLOADN", "XLOADP"], logic_n, logic_p)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    for name, maker in [("frontend", frontend), ("decision_comparator", decision_comparator),
                        ("residue_comparator", residue_comparator)]:
        maker().write(os.path.join(out, name + ".gds"))
