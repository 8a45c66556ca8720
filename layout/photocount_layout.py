# ------------------------------------------------------------------------------
# photocount_layout.py: drawn cells of the photocount core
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
MET1_LABEL = (68, 5)
VIA1       = (68, 44)
MET2       = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN   = (69, 16)
VIA2       = (69, 44)
MET3       = (70, 20)
MET3_LABEL = (70, 5)
VIA3       = (70, 44)
MET4       = (71, 20)
MET4_LABEL = (71, 5)
CAPM       = (89, 44)
RPM        = (86, 20)
NSDM       = (93, 44)
PSDM       = (94, 20)
NPC        = (95, 20)
LVTN       = (125, 44)

# ------------------------------------------------------------------------------
# Drawing rules of the finger rows, in nm
# ------------------------------------------------------------------------------
GRID         = 5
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

# ------------------------------------------------------------------------------
# Drawing rules of the strip rows, in um
# ------------------------------------------------------------------------------
PIN_PITCH   = 0.46   # between met2 pin columns
STRIP_GAP   = 0.30   # diffusion to diffusion between strips
WELL_GAP    = 1.90   # extra room where the n-well changes net
CHANNEL     = 0.92   # met1 track pitch, wide against coupling
MIM         = 21.0   # unit capacitor side
MIM_PITCH   = 23.0
MIM_MARGIN  = 2.5    # bottom plate beyond the outer units
FIELD_PITCH = 0.70   # met3 columns beside the rows
ROW_SPACE   = 1.00   # VDD rail to the next row's VSS rail


def nm(value):
    result = round(value * 1000)
    if result % GRID:
        raise ValueError(f"{value} um is off the {GRID} nm grid")
    return result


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

    def shapes(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.cell.shapes(self.layers[layer])

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.shapes(layer).insert(db.Text(text, x, y))

    def pin(self, text, x, y):
        self.label(MET2_LABEL, text, x, y)
        self.box(MET2_PIN, x - 100, y - 100, x + 100, y + 100)
        self.label(MET2_PIN, text, x, y)

    def write(self, path, merge=True):
        for layer in (NWELL, NSDM, PSDM, LVTN, NPC) if merge else ():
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
# Finger rows of the front end and comparators
# ------------------------------------------------------------------------------
# A row is drawn from its diffusion tops at y = 0 downwards. Sources and drains
# leave upwards on met1, gates leave downwards, and both end on met2 tracks.
class FingerRow:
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
            finger = nm(device["w"]) // total[name]
            length = nm(device["l"])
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
        widths = [width for _, width in segments] or [nm(1)]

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
        length = nm(self.devices[name]["l"])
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
# MIM capacitors of the comparators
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
            width, length = nm(device["w"]), nm(device["l"])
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
        self.top = y0 + 2400 + max(nm(self.devices[n]["l"]) for n in self.names) + 200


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
        drawing.pin(net, jumper_x[net], tracks[index][net])
    return drawing, spans


# ------------------------------------------------------------------------------
# Strip drawing, in um
# ------------------------------------------------------------------------------
def box_um(drawing, layer, x1, y1, x2, y2):
    drawing.box(layer, nm(x1), nm(y1), nm(x2), nm(y2))


def square_um(drawing, layer, x, y, size):
    box_um(drawing, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label_um(drawing, layer, text, x, y):
    drawing.label(layer, text, nm(x), nm(y))


# ------------------------------------------------------------------------------
# Contacts and vias of the strip rows
# ------------------------------------------------------------------------------
def mcon(drawing, x, y):
    square_um(drawing, MCON, x, y, 0.17)
    box_um(drawing, MET1, x - 0.13, y - 0.17, x + 0.13, y + 0.17)


def via1(drawing, x, y, pad=True):
    square_um(drawing, VIA1, x, y, 0.15)
    if pad:
        box_um(drawing, MET1, x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    box_um(drawing, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(drawing, x, y):
    square_um(drawing, VIA2, x, y, 0.2)
    square_um(drawing, MET2, x, y, 0.37)
    square_um(drawing, MET3, x, y, 0.6)


def via3(drawing, x, y):
    square_um(drawing, VIA3, x, y, 0.2)
    square_um(drawing, MET3, x, y, 0.6)
    square_um(drawing, MET4, x, y, 0.6)


def poly_contact(drawing, x, y, width):
    box_um(drawing, POLY, x - max(width, 0.33) / 2, y - 0.135, x + max(width, 0.33) / 2, y + 0.135)
    square_um(drawing, LICON, x, y, 0.17)
    square_um(drawing, NPC, x, y, 0.37)
    square_um(drawing, LI, x, y, 0.33)
    mcon(drawing, x, y)


def licon_column(drawing, x, y1, y2):
    """Licons up a source or drain, under an li1 strip as long as the diffusion."""
    count = max(1, int((y2 - y1 - 0.33) / 0.34 + 1e-6) + 1)
    start = (y1 + y2) / 2 - (count - 1) * 0.17
    for index in range(count):
        square_um(drawing, LICON, x, round(start + 0.34 * index, 3), 0.17)
    box_um(drawing, LI, x - 0.085, y1, x + 0.085, y2)


def substrate_tie(drawing, x, y):
    """Ptap under a stack up to met3."""
    square_um(drawing, TAP, x, y, 0.6)
    square_um(drawing, PSDM, x, y, 0.85)
    square_um(drawing, LICON, x, y, 0.17)
    square_um(drawing, LI, x, y, 0.33)
    mcon(drawing, x, y)
    via1(drawing, x, y)
    via2(drawing, x, y)


# ------------------------------------------------------------------------------
# Strip rows of the hold and packet
# ------------------------------------------------------------------------------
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


class Gap:
    """Room in a row for columns that come from outside it: drops from a
    capacitor above, and a shield track's tie down to the VSS rail."""

    kind = "gap"

    def __init__(self, nets):
        self.nets = nets

    def width(self):
        return FIELD_PITCH * len(self.nets)

    def positions(self, x):
        return [x + FIELD_PITCH * (index + 0.5) for index in range(len(self.nets))]


def mosfet(name, kind, w, l, drain, gate, source, bulk, lvt=False):
    return Strip(name, kind, w, l, [source, drain], [gate], bulk, lvt)


def island(name, fingers, drain, gate, source):
    """PMOS fingers of one device in a well of their source, with a dummy
    tied to the source at each diffusion end."""
    columns = [source] + [source, drain] * (fingers // 2) + [source, source]
    gates = [source] + [gate] * fingers + [source]
    return Strip(name, "p", 0.5, 1, columns, gates, source, lvt=True, joined=True)


class Shifted:
    """A drawing whose origin is moved up by y um."""

    def __init__(self, drawing, y):
        self.drawing, self.dy = drawing, nm(y)

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, x1, y1 + self.dy, x2, y2 + self.dy)

    def label(self, layer, text, x, y):
        self.drawing.label(layer, text, x, y + self.dy)


class RailRow:
    """NMOS strips along a VSS rail, PMOS strips along a VDD rail, and a
    channel of met1 tracks between them. Every terminal that is not on its
    rail climbs to its net's track on a met2 column of its own, except in
    joined strips, which are wired inside first and send one pin per net.
    tracks lists the nets of each track from the NMOS side up; nets in one
    group of matched are drawn at the same span."""

    def __init__(self, drawing, strips, tracks, matched=(), x0=0.0):
        self.base, self.strips, self.x0 = drawing, strips, x0
        self.tracks, self.matched = tracks, matched
        self.track_of = {}
        for index, nets in enumerate(tracks):
            for net in nets:
                if net in self.track_of:
                    raise ValueError(f"{net} is on two tracks")
                self.track_of[net] = index

        # placement
        self.places, self.columns = [], {}
        cursor, last_bulk = x0, None
        for strip in strips:
            if strip.kind == "p":
                if last_bulk is not None and strip.bulk != last_bulk:
                    cursor += WELL_GAP
                last_bulk = strip.bulk
            if strip.kind == "gap":
                self.columns.update(zip(strip.nets, strip.positions(cursor)))
            self.places.append(cursor)
            cursor += strip.width() + STRIP_GAP
        self.x1 = cursor - STRIP_GAP

    def track(self, net):
        """Height of a net's track in the drawing."""
        return self.y0 + self.track_y[self.track_of[net]]

    def draw(self, y0=0.0, outside=None):
        self.y0, self.drawing = y0, Shifted(self.base, y0)
        self.outside = outside or {}
        devices = [strip for strip in self.strips if strip.kind != "gap"]
        widest_n = max([strip.w for strip in devices if strip.kind == "n"], default=0.42)
        widest_p = max([strip.w for strip in devices if strip.kind == "p"], default=0.42)
        barred = max([strip.w + 0.8 for strip in devices if strip.joined], default=0)

        # rows in y
        self.n_top = 0.8 + widest_n
        pins = self._pins()
        self._check(pins)
        self.track_y = [self.n_top + 0.8 + CHANNEL * index for index in range(len(self.tracks))]
        self.p_bottom = self.track_y[-1] + 0.8
        self.p_top = self.p_bottom + max(widest_p, barred)
        self.top = self.p_top + 0.8

        for strip, x in zip(self.strips, self.places):
            if strip.kind != "gap":
                self._strip(strip, x)
        self._rails()
        self._wells()
        self._route(pins)
        return self

    def _pins(self):
        pins = []
        for strip, x in zip(self.strips, self.places):
            if strip.kind == "gap":
                pins += [(net, column, "x", "rail" if net == "VSS" else "x")
                         for net, column in zip(strip.nets, strip.positions(x))]
                continue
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

    def _check(self, pins):
        """Every net has a track, and the nets of one track stay apart."""
        spans = {}
        for net, x, _, _ in pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for group in self.matched:
            low = min(spans[net][0] for net in group)
            high = max(spans[net][1] for net in group)
            for net in group:
                spans[net] = (low, high)
        self.spans = spans
        for net in spans:
            if net not in self.track_of:
                raise ValueError(f"{net} has no track")
        for index, nets in enumerate(self.tracks):
            for net in nets:
                if net not in spans:
                    raise ValueError(f"{net} on track {index} has no pin")
            ordered = sorted(spans[net] + (net,) for net in nets)
            for (_, high, first), (low, _, second) in zip(ordered, ordered[1:]):
                if low - high < 0.9:
                    raise ValueError(f"{first} and {second} meet on track {index}")

    def _strip(self, strip, x):
        drawing = self.drawing
        n = strip.kind == "n"
        y1, y2 = (self.n_top - strip.w, self.n_top) if n else (self.p_bottom, self.p_bottom + strip.w)
        box_um(drawing, DIFF, x, y1, x + strip.width(), y2)
        if strip.lvt:
            box_um(drawing, LVTN, x - 0.18, y1 - 0.18, x + strip.width() + 0.18, y2 + 0.18)
        rail = "VSS" if n else "VDD"
        columns, gates = strip.positions(x)
        pad = self.n_top + 0.335 if n else self.p_bottom - 0.335
        for net, column in zip(strip.columns, columns):
            licon_column(drawing, column, y1, y2)
            if net in (rail, strip.bulk):
                if n:
                    box_um(drawing, LI, column - 0.085, 0.0, column + 0.085, y2)
                else:
                    box_um(drawing, LI, column - 0.085, y1, column + 0.085, self.p_top + 0.8)
        for gate in gates:
            half = strip.l / 2
            if n:
                box_um(drawing, POLY, gate - half, y1 - 0.13, gate + half, pad)
            else:
                box_um(drawing, POLY, gate - half, pad, gate + half, y2 + 0.13)
            poly_contact(drawing, gate, pad, strip.l)
        if strip.joined:
            self._join(strip, columns, gates, pad, y2)

    def _join(self, strip, columns, gates, pad, top):
        """Wire a PMOS island inside itself: tied gates by li1 to their
        column, gate runs by a poly bar, and the columns of each net other
        than the bulk by a met1 bar over the diffusion."""
        drawing = self.drawing
        for index, gate in enumerate(gates):
            column = strip.tied(index)
            if column is not None:
                box_um(drawing, LI, min(gate, columns[column]) - 0.085, pad - 0.085,
                    max(gate, columns[column]) + 0.085, pad + 0.085)
                box_um(drawing, LI, columns[column] - 0.085, pad - 0.085, columns[column] + 0.085, self.p_bottom)
        for run in strip.groups():
            if len(run) > 1:
                box_um(drawing, POLY, gates[run[0]], pad - 0.135, gates[run[-1]], pad + 0.135)
        bar = top + 0.4
        assert bar + 0.17 + 0.14 <= self.p_top + 0.2, "no room for the met1 bar"
        for net in set(strip.columns) - {strip.bulk}:
            places = [column for name, column in zip(strip.columns, columns) if name == net]
            if len(places) < 2:
                continue
            for column in places:
                box_um(drawing, LI, column - 0.085, top, column + 0.085, bar + 0.085)
                mcon(drawing, column, bar)
            box_um(drawing, MET1, places[0] - 0.13, bar - 0.13, places[-1] + 0.13, bar + 0.13)

    def _rails(self):
        drawing = self.drawing
        left, right = self.x0 - 0.3, self.x1 + 0.3

        # VSS rail and substrate taps
        box_um(drawing, MET1, left, 0.0, right, 0.6)
        box_um(drawing, LI, left, 0.0, right, 0.6)
        box_um(drawing, TAP, left + 0.1, 0.075, right - 0.1, 0.525)
        box_um(drawing, PSDM, left - 0.025, -0.05, right + 0.025, 0.65)
        self._stitch(left + 0.3, right - 0.3, 0.3, mcons=True)
        box_um(drawing, NSDM, left - 0.025, 0.675, right + 0.025, self.n_top + 0.125)
        label_um(drawing, MET1_LABEL, "VSS", left + 0.3, 0.3)

        # VDD rail
        top = self.p_top + 0.8
        box_um(drawing, MET1, left, top - 0.6, right, top)
        box_um(drawing, PSDM, left - 0.025, self.p_bottom - 0.125, right + 0.025, self.p_top + 0.125)
        label_um(drawing, MET1_LABEL, "VDD", left + 0.3, top - 0.3)

    def _stitch(self, x1, x2, y, mcons):
        x = x1
        while x <= x2 + 1e-6:
            square_um(self.drawing, LICON, round(x, 3), y, 0.17)
            if mcons:
                square_um(self.drawing, MCON, round(x, 3), y, 0.17)
            x += 0.5

    def _wells(self):
        """One n-well for each run of PMOS strips on one bulk net, with its tap
        under the VDD rail. Only the VDD wells' taps reach the met1 rail."""
        drawing = self.drawing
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
            box_um(drawing, NWELL, x1 - 0.3, self.p_bottom - 0.18, x2 + 0.3, top + 0.3)
            box_um(drawing, TAP, x1 - 0.05, top - 0.525, x2 + 0.05, top - 0.075)
            box_um(drawing, NSDM, x1 - 0.175, top - 0.65, x2 + 0.175, top + 0.05)
            box_um(drawing, LI, x1 - 0.05, top - 0.6, x2 + 0.05, top)
            self._stitch(round(x1 + 0.1, 2), round(x2 - 0.1, 2), top - 0.3, mcons=bulk == "VDD")

    def _route(self, pins):
        drawing = self.drawing
        for net, x, kind, role in pins:
            y = self.track_y[self.track_of[net]]
            if kind == "n":
                start = self.n_top + 0.335 if role == "g" else self.n_top - 0.145
                if role == "sd":
                    mcon(drawing, x, start)
            elif kind == "p":
                start = self.p_bottom - 0.335 if role == "g" else self.p_bottom + 0.145
                if role == "sd":
                    mcon(drawing, x, start)
            elif role == "rail":
                start = 0.3
            else:
                start = y
            via1(drawing, x, start)
            via1(drawing, x, y, pad=False)
            box_um(drawing, MET2, x - 0.13, min(start, y) - 0.16, x + 0.13, max(start, y) + 0.16)
        for net, (low, high) in self.spans.items():
            y = self.track_y[self.track_of[net]]
            box_um(drawing, MET1, low - 0.3, y - 0.13, high + 0.3, y + 0.13)

    def label_ports(self, ports):
        for net in ports:
            low, high = self.spans[net]
            label_um(self.drawing, MET1_LABEL, net, round((low + high) / 2 / 0.005) * 0.005,
                     self.track_y[self.track_of[net]])


# ------------------------------------------------------------------------------
# MIM arrays of the integrator, hold and packet
# ------------------------------------------------------------------------------
def mim_array(drawing, x0, y0, columns, rows, active):
    """Unit MIM capacitors on one met3 bottom plate (VSS). Units outside active
    form the dummy ring, and each shorts its top plate to the bottom plate on
    its outer side. Returns the height of the escape lane, which runs between
    the two lowest active rows, and the middle of the first active column."""
    width = 2 * MIM_MARGIN + columns * MIM_PITCH - (MIM_PITCH - MIM)
    height = 2 * MIM_MARGIN + rows * MIM_PITCH - (MIM_PITCH - MIM)
    box_um(drawing, MET3, x0, y0, x0 + width, y0 + height)

    def corner(column, row):
        return x0 + MIM_MARGIN + MIM_PITCH * column, y0 + MIM_MARGIN + MIM_PITCH * row

    for column in range(columns):
        for row in range(rows):
            x, y = corner(column, row)
            box_um(drawing, CAPM, x, y, x + MIM, y + MIM)
            # Met4 only over the via3 array and on 1 um bridges. Magic takes
            # met4 over the bottom plate for wiring capacitance, which the top
            # plate in fact shields.
            box_um(drawing, MET4, x + 8.5, y + 8.5, x + 12.5, y + 12.5)
            for i in range(8):
                for j in range(8):
                    square_um(drawing, VIA3, x + 9.1 + 0.4 * i, y + 9.1 + 0.4 * j, 0.2)
            middle = MIM / 2
            if (column, row) in active:
                if (column + 1, row) in active:
                    box_um(drawing, MET4, x + middle, y + middle - 0.5, x + MIM_PITCH + middle, y + middle + 0.5)
                if (column, row + 1) in active:
                    box_um(drawing, MET4, x + middle - 0.5, y + middle, x + middle + 0.5, y + MIM_PITCH + middle)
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
            box_um(drawing, MET4, *tab)
            square_um(drawing, VIA3, *via, 0.2)

    low_column = min(column for column, _ in active)
    low_row = min(row for _, row in active)
    x, y = corner(low_column, low_row)
    lane = y + MIM + (MIM_PITCH - MIM) / 2
    return lane, x + MIM / 2


def escape(drawing, lane, reach, x_end):
    box_um(drawing, MET4, x_end, lane - 0.5, reach, lane + 0.5)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
def frontend():
    mirror = ["XMBIAS1", "XMSINK1", "XMSINK2", "XMBIAS2", "XMBIAS3",
              "XMSINK3", "XMSINK4", "XMBIAS4", "XMBIAS5", "XMSINK5"]
    resistor = FingerRow(None, "nmos", "VSS", [], tap=False)
    resistor.resistor = "XRBIAS"
    rows = [
        FingerRow(None, "nmos", "VSS", ["dummy"] + [(name, 2) for name in mirror] + ["dummy"]),
        resistor,
        FingerRow(None, "pmos", "VDD", ["dummy", ("XMTAIL1", 2), ("XMTAIL2", 2), ("XMPBIAS", 2),
                                        ("XMTAIL3", 2), ("XMTAIL4", 2), "dummy"]),
        FingerRow(None, "nmos_lvt", "VSS", ["dummy", ("XMLOADD", 2), ("XMLOADO", 4), ("XMLOADD", 2),
                                            "dummy", ("XMINJ", 1)]),
        FingerRow(None, "pmos", "TAIL", ["dummy", ("XMINP", 2), ("XMINN", 4), ("XMINP", 4),
                                         ("XMINN", 4), ("XMINP", 2), "dummy"]),
    ]
    return build("frontend", rows, near=["GATE", "MIRROR"])


def comparator(cell, capacitors, logic_n, logic_p):
    rows = [
        FingerRow(None, "nmos", "VSS", logic_n),
        FingerRow(None, "pmos", "VDD", logic_p),
        FingerRow(None, "pmos_lvt", "TAIL", ["dummy", ("XINP", 2), ("XINN", 4), ("XINP", 2), "dummy"]),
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


def integrator():
    drawing = Drawing("integrator")
    active = {(column, row) for column in (1, 2) for row in (1, 2, 3)}
    lane, reach = mim_array(drawing, 0.0, 0.0, 4, 5, active)
    escape(drawing, lane, reach, -3.0)
    box_um(drawing, MET4, -3.0, lane - 1.0, -1.0, lane + 1.0)
    label_um(drawing, MET4_LABEL, "INT", -2.0, lane)
    substrate_tie(drawing, 1.0, 1.0)
    label_um(drawing, MET3_LABEL, "VSS", 1.0, 2.0)
    return drawing


def mim_block(drawing, row, x_stack, y_track):
    """A 3 x 4 array with two active units right of the row, wired down to
    the channel track at y_track through a via stack at x_stack."""
    x0 = x_stack + 4.0
    lane, reach = mim_array(drawing, x0, 0.0, 3, 4, {(1, 1), (1, 2)})
    escape(drawing, lane, reach, x_stack - 0.5)
    box_um(drawing, MET4, x_stack - 0.5, y_track - 0.3, x_stack + 0.5, lane)
    via2(drawing, x_stack, y_track)
    via3(drawing, x_stack, y_track)
    plate_tie(drawing, row.x1, x0)


def plate_tie(drawing, x_rail, x0):
    """VSS rail at y = 0 into the bottom plate of the array at x0."""
    box_um(drawing, MET1, x_rail, 0.0, x0 + 1.5, 0.6)
    for x in (x0 + 0.5, x0 + 1.2):
        via1(drawing, x, 0.3)
        via2(drawing, x, 0.3)


def field_via(drawing, x, y, layer=VIA2):
    """Via2 or via3 no wider than a field column's met3."""
    square_um(drawing, layer, x, y, 0.2)
    square_um(drawing, MET2 if layer == VIA2 else MET4, x, y, 0.37 if layer == VIA2 else 0.33)
    square_um(drawing, MET3, x, y, 0.33 if layer == VIA2 else 0.38)


def jumper(drawing, x, levels):
    """A met3 column at x joining tracks at the given heights."""
    for y in levels:
        field_via(drawing, x, y)
    box_um(drawing, MET3, x - 0.165, min(levels) - 0.165, x + 0.165, max(levels) + 0.165)


def tie_rails(drawing, rows):
    """The rails of stacked rows, joined by met2 straps on their left."""
    left = min(row.x0 for row in rows) - 0.3
    vss = [row.y0 + 0.3 for row in rows]
    vdd = [row.y0 + row.p_top + 0.5 for row in rows]
    for x, levels in ((left - 0.9, vss), (left - 1.7, vdd)):
        box_um(drawing, MET2, x - 0.3, min(levels) - 0.3, x + 0.3, max(levels) + 0.3)
        for y in levels:
            box_um(drawing, MET1, x - 0.3, y - 0.3, left, y + 0.3)
            square_um(drawing, VIA1, x, y, 0.15)


def small_mim(drawing, x, y, side):
    """A MIM unit centred on x with its lower edge at y. Its top plate leaves
    on met4 below the bottom plate and ends on a via3 at x, y - 1.8."""
    left = x - side / 2
    box_um(drawing, CAPM, left, y, left + side, y + side)
    box_um(drawing, MET3, left - 0.2, y - 0.2, left + side + 0.2, y + side + 0.2)
    box_um(drawing, MET4, left + 0.2, y + 0.2, left + side - 0.2, y + side - 0.2)
    count = int((side - 0.8) / 0.4 + 1e-6)
    for i in range(count):
        for j in range(count):
            box_um(drawing, VIA3, left + 0.4 + 0.4 * i, y + 0.4 + 0.4 * j, left + 0.6 + 0.4 * i, y + 0.6 + 0.4 * j)
    box_um(drawing, MET4, x - 0.3, y - 2.0, x + 0.3, y + 0.6)
    field_via(drawing, x, y - 1.8, VIA3)
    return y - 1.8


def drop(drawing, x, y_from, y_to):
    """A met3 drop from y_from down to a track at y_to."""
    field_via(drawing, x, y_to)
    box_um(drawing, MET3, x - 0.165, y_to - 0.165, x + 0.165, y_from + 0.165)


# ------------------------------------------------------------------------------
# Hold
# ------------------------------------------------------------------------------
# Tracks from the NMOS side up. HOLD leaves right to the capacitor's stack.
HOLD_TRACKS = [
    ["SAMPLE", "SD2", "HOLD"],   # two tracks below the switch's gates
    ["SD1", "SD3", "INT"],
    ["GATE"],
    ["GATEN"],
]


def hold():
    drawing = Drawing("hold")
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

    row = RailRow(drawing, strips, HOLD_TRACKS)
    x_stack = row.x1 + 1.0
    row.draw(outside={"HOLD": x_stack})
    row.label_ports(["INT", "SAMPLE", "HOLD"])
    mim_block(drawing, row, x_stack, row.track("HOLD"))
    return drawing


# ------------------------------------------------------------------------------
# Packet
# ------------------------------------------------------------------------------
# Five rows from the bottom: the clock and enable logic, the phase logic, the
# cascode with its diode, the stacked cascode with its diode, and the stop
# amplifier with the switches. Each row's tracks are listed from the NMOS side
# up, the nets of one track from left to right. Nets that join rows climb on
# met3 columns of the field right of the rows, in the order of PACKET_FIELD,
# and TOP's column also takes the plate's via3 to the array. The loop's
# capacitors drop into the gaps left for them in the rows (Gap).
PACKET_CLOCK_TRACKS = [
    ["CLK", "CKP", "PKT", "EN"],
    ["CKN"],
    ["DEC", "XREG_AB", "XREG_BB", "CKD1", "XEN_N1"],
    ["XREG_A", "XREG_B", "CKNS"],
    ["XREG_AF", "XREG_BF", "ENN"],
    ["XEN_N2"],
]
PACKET_PHASE_TRACKS = [
    ["EN"],
    ["PRE", "PREF2", "PREF4", "ENN"],
    ["XNPR_N1", "PREN"],
    ["PREF1", "PREF3", "PREF", "SERREQN"],
    ["SERF"],
    ["SERREQ", "SER"],
    ["XNSE_N1", "SERF1", "SERF3"],
    ["SERF2"],
]
PACKET_CASCODE_TRACKS = [
    ["NBIAS"],
    ["VCG"],             # two tracks below MID and three below TOP
    ["VSD"],
    ["MID"],
    ["TOP"],
]
PACKET_STACKED_TRACKS = [
    ["INT"],
    ["SER"],             # under VCG2, so that no VCG2 pin crosses it
    [],                  # keeps SER off NBIAS
    ["NBIAS"],
    ["VCG2"],            # three tracks below DRN
    ["VMID"],
    ["MID"],
    ["DRN"],
]
PACKET_AMPLIFIER_TRACKS = [
    ["NBIAS"],
    ["TAIL"],
    ["G1"],              # the pair's inputs at one span, VSS between them
    ["VSS"],
    ["VB"],
    ["X"],
    ["PM"],
    ["VSD"],             # five tracks below the phases
    ["VS", "VREF"],
    ["L"],
    ["TOP"],
    [],                  # keeps the phases off TOP
    ["PREN"],
    ["SERREQN"],
]
PACKET_FIELD = [
    "EN", "ENN", "PREN", "SERREQN", "SER",
    "NBIAS",
    "VSD",               # two columns from the phases
    "MID",
    "TOP",               # next to the array
]


def packet():
    drawing = Drawing("packet")

    # clock, register and enable
    logic = []

    def inverter(name, a, y, slow=False):
        l, wp = (2, 0.42) if slow else (0.15, 0.84)
        logic.append(mosfet(name + "N", "n", 0.42, l, y, a, "VSS", "VSS"))
        logic.append(mosfet(name + "P", "p", wp, l, y, a, "VDD", "VDD"))

    def nand3(name, a, b, c, y):
        logic.append(mosfet(name + "N1", "n", 0.84, 0.15, y, a, name + "_N1", "VSS"))
        logic.append(mosfet(name + "N2", "n", 0.84, 0.15, name + "_N1", b, name + "_N2", "VSS"))
        logic.append(mosfet(name + "N3", "n", 0.84, 0.15, name + "_N2", c, "VSS", "VSS"))
        for index, gate in enumerate((a, b, c)):
            logic.append(mosfet(f"{name}P{index + 1}", "p", 0.84, 0.15, y, gate, "VDD", "VDD"))

    def nor2(name, a, b, y):
        logic.append(mosfet(name + "N1", "n", 0.42, 0.15, y, a, "VSS", "VSS"))
        logic.append(mosfet(name + "N2", "n", 0.42, 0.15, y, b, "VSS", "VSS"))
        logic.append(mosfet(name + "P1", "p", 1.68, 0.15, name + "_N1", a, "VDD", "VDD"))
        logic.append(mosfet(name + "P2", "p", 1.68, 0.15, y, b, name + "_N1", "VDD"))

    def transmission(name, a, b, ckn_gate, ckp_gate):
        logic.append(mosfet(name + "N", "n", 0.42, 0.15, a, ckn_gate, b, "VSS"))
        logic.append(mosfet(name + "P", "p", 0.42, 0.15, a, ckp_gate, b, "VDD"))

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

    inverter("XICK1", "CLK", "CKN")
    inverter("XICK2", "CKN", "CKP")
    dff("XREG", "DEC", "CKP", "CKN", "PKT")
    inverter("XID1", "CKN", "CKD1", slow=True)
    inverter("XID2", "CKD1", "CKNS", slow=True)
    nand3("XEN", "PKT", "CKN", "CKNS", "ENN")
    inverter("XIEN", "ENN", "EN")
    clock, logic = logic, []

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
    phases = logic

    # Cascode fingers interleaved with the diode's that sets VCG, in wells of
    # their own sources, so that the cascode and its reference share one
    # centroid. Every diffusion ends in dummies tied to its source.
    cascode = [Strip("XSNK1", "n", 1, 2, ["VSS", "VCG", "VSS", "VCG"], ["NBIAS"] * 3, "VSS")]
    for group, fingers in (("A", 4), ("B", 8), ("C", 4), ("D", 8), ("E", 4)):
        if fingers == 4:
            cascode.append(island("XCAS_" + group, 4, "MID", "VCG", "TOP"))
        else:
            cascode.append(island("XDIO_" + group, 8, "VCG", "VCG", "VSD"))

    # Stacked cascode between the halves of its diode, with the series switch
    # in the middle. DRN's wiring adds its charge at INT to every packet, so
    # its track spans only the two inner islands.
    stacked = [
        Strip("XSNK4", "n", 1, 2, ["VSS", "VCG2", "VSS"], ["NBIAS"] * 2, "VSS"),
        Gap(["VCG2"]),
        island("XDIG_A", 6, "VCG2", "VCG2", "VMID"),
        island("XSTK_A", 6, "DRN", "VCG2", "MID"),
        mosfet("XSER", "n", 2.0, 0.15, "INT", "SER", "DRN", "VSS"),
        island("XSTK_B", 6, "DRN", "VCG2", "MID"),
        island("XDIG_B", 6, "VCG2", "VCG2", "VMID"),
    ]

    # Stop amplifier. The pair runs A B B A between dummies shorted to X, and
    # the mirror's output fingers lie outside its diode's. XSAZ and XSVB sit
    # at the two ends of one diffusion.
    amplifier = [
        Strip("XTAIL", "n", 1, 2, ["VSS", "TAIL"] * 9 + ["VSS"], ["NBIAS"] * 18, "VSS"),
        Gap(["VSS"]),
        Strip("XGAB", "n", 2, 0.5, ["X", "X", "TAIL", "PM", "TAIL", "X", "X"],
              ["X", "G1", "VB", "VB", "G1", "X"], "VSS"),
        Gap(["L", "G1"]),
        Strip("XSL", "p", 0.42, 0.35, ["VS", "L", "TOP"], ["PREN", "SERREQN"], "VREF", lvt=True),
        Strip("XSAZ", "p", 0.42, 0.35, ["G1", "X", "VSD", "VB"], ["PREN", "SERREQN", "PREN"], "VREF", lvt=True),
        mosfet("XPRE", "p", 2.0, 0.35, "TOP", "PREN", "VREF", "VREF", lvt=True),
        Strip("XPM", "p", 2, 1, ["X", "VDD", "PM", "VDD", "X"], ["PM"] * 4, "VDD"),
        Gap(["VB"]),
    ]

    rows = [
        RailRow(drawing, clock, PACKET_CLOCK_TRACKS),
        RailRow(drawing, phases, PACKET_PHASE_TRACKS),
        RailRow(drawing, cascode, PACKET_CASCODE_TRACKS),
        RailRow(drawing, stacked, PACKET_STACKED_TRACKS),
        RailRow(drawing, amplifier, PACKET_AMPLIFIER_TRACKS, matched=[("G1", "VSS", "VB")]),
    ]
    field = max(row.x1 for row in rows) + 1.0
    columns = {net: field + FIELD_PITCH * index for index, net in enumerate(PACKET_FIELD)}
    y = 0.0
    for row in rows:
        row.draw(y, {net: x for net, x in columns.items() if net in row.track_of})
        y += row.top + ROW_SPACE
    tie_rails(drawing, rows)
    clock, phases, cascode, stacked, amplifier = rows
    clock.label_ports(["CLK", "DEC", "PKT"])
    stacked.label_ports(["INT", "VMID"])
    amplifier.label_ports(["VREF", "VS", "VSD", "NBIAS"])

    # packet capacitor
    x0 = columns["TOP"] + 4.0
    lane, reach = mim_array(drawing, x0, 0.0, 3, 4, {(1, 1), (1, 2)})
    escape(drawing, lane, reach, columns["TOP"] - 0.3)
    plate_tie(drawing, clock.x1, x0)

    # field
    for net, x in columns.items():
        levels = [row.track(net) for row in rows if net in row.track_of]
        if net == "TOP":
            field_via(drawing, x, lane, VIA3)
            levels.append(lane)
        elif len(levels) < 2:
            raise ValueError(f"{net} needs no field column")
        jumper(drawing, x, levels)

    # Capacitors of the loop above the rows, each over the gap that its drop
    # lands in. The bottom plates on VSS join the array's by a met3 bar.
    base = y + 2.0
    bar = base + 13.0
    g1, vb, vcg2 = amplifier.columns["G1"], amplifier.columns["VB"], stacked.columns["VCG2"]
    if g1 - vcg2 < 11.0 or vb - g1 < 8.5:
        raise ValueError("the loop's capacitors overlap")

    # XCAZ, with its bottom plate on L
    drop(drawing, g1, small_mim(drawing, g1, base, 7), amplifier.track("G1"))
    drop(drawing, amplifier.columns["L"], base - 0.2, amplifier.track("L"))

    # XCVB and XCG2
    drop(drawing, vb, small_mim(drawing, vb, base, 7), amplifier.track("VB"))
    box_um(drawing, MET3, vb - 0.5, base + 7.2, vb + 0.5, bar)
    drop(drawing, vcg2, small_mim(drawing, vcg2, base, 12), stacked.track("VCG2"))
    box_um(drawing, MET3, vcg2 - 0.5, base + 12.2, vcg2 + 0.5, bar)
    box_um(drawing, MET3, vcg2 - 0.5, bar, x0 + 1.0, bar + 1.0)
    return drawing


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
# Wells and implants of the finger-row cells are merged before writing; the
# strip-row and MIM cells are written as drawn.
CELLS = [
    (frontend,            True),
    (decision_comparator, True),
    (residue_comparator,  True),
    (integrator,          False),
    (hold,                False),
    (packet,              False),
]


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    for maker, merge in CELLS:
        drawing = maker()
        drawing.write(os.path.join(out, drawing.cell.name + ".gds"), merge)
        box = drawing.cell.bbox()
        print(f"{drawing.cell.name}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


if __name__ == "__main__":
    main()
