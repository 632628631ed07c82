# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sense_strip.py
import math
import os
import sys

import pya

OUTPUT = "build/layout/sense_strip.gds"

PITCH = 3.6  # column pair, um
SLICES = 4

# DEVICES
# Copied from xschem/comp_latch.sch and xschem/bitline_eq.sch: PCell, w, l (um), fingers, drain, gate, source.
DEVICES = {
    "MN1": ("nmos", 2.0, 1.0, 2, "d1", "bl", "san"),
    "MN2": ("nmos", 2.0, 1.0, 2, "d2", "blb", "san"),
    "MI1": ("nmosHV", 0.3, 0.45, 1, "d1", "iso", "blb"),
    "MI2": ("nmosHV", 0.3, 0.45, 1, "d2", "iso", "bl"),
    "MO1": ("nmosHV", 0.3, 0.45, 1, "d1", "oc", "bl"),
    "MO2": ("nmosHV", 0.3, 0.45, 1, "d2", "oc", "blb"),
    "MF": ("nmos", 2.0, 0.5, 1, "san", "fg", "vss"),
    "MP1": ("pmos", 2.0, 0.26, 1, "bl", "blb", "sap"),
    "MP2": ("pmos", 2.0, 0.26, 1, "blb", "bl", "sap"),
    "MH": ("pmos", 2.0, 0.13, 1, "sap", "sepb", "vdd"),
    "ME0": ("nmosHV", 0.3, 0.45, 1, "bl", "eq", "blb"),
    "ME1": ("nmosHV", 0.3, 0.45, 1, "bl", "eq", "vbl"),
    "ME2": ("nmosHV", 0.3, 0.45, 1, "blb", "eq", "vbl"),
    "ME3": ("nmosHV", 0.3, 0.45, 1, "san", "eq", "vbl"),
    "ME4": ("nmosHV", 0.3, 0.45, 1, "sap", "eq", "vbl"),
}

# FLOORPLAN
# Rows from the bottom. A fingered device appears once per finger. A "dummy" is one more driver
# finger with every terminal on san, so it is shorted and LVS drops it.
# san and sap share the middle column, so every san terminal lies below every sap terminal.
FLOORPLAN = [
    "ptap",
    ["MF"],
    ["dummy"], ["MN1"], ["MN2"], ["MN2"], ["MN1"], ["dummy"],
    "ptap",
    ["MI1", "MI2"],
    ["MO1", "MO2"],
    ["ME1", "ME2"],
    ["ME0"],
    ["ME3"],
    ["ME4"],
    "ptap",
    ["MP1", "MP2"],
    ["MH"],
    "ntap",
]
DUMMY_OF = "MN1"
TURNED = ["ME3"]  # san on the blb side, which evens out the bitline loads

# TRACKS
# Metal3 column of each net, in track pitches from the slice axis. The slice is mirror symmetric.
TRACKS = {"bl": -2, "d1": -1, "san": 0, "sap": 0, "d2": 1, "blb": 2}
PAIRS = [("d1", "d2"), ("bl", "blb")]  # drawn over the same length
TO_TOP = ["bl", "blb"]  # ports at the top edge
GLOBALS = ["eq", "iso", "oc", "fg", "sepb", "vbl"]  # shared by the slices, run across the strip
RAILS = {"ptap": "vss", "ntap": "vdd"}
PORTS = ["bl0", "blb0", "bl1", "blb1", "bl2", "blb2", "bl3", "blb3",
         "eq", "iso", "oc", "fg", "sepb", "vbl", "vdd", "vss"]

# KIT LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}
VIA = {1: (19, 0), 2: (29, 0)}
NWELL = (31, 0)
PSD = (14, 0)
THICK_OXIDE = (44, 0)

# SPACINGS
LANE_PITCH = 0.5       # Metal2 lanes
TRACK_PITCH = 0.6      # Metal3 columns
LANE_SPACE = 0.25      # Metal2 ends that share a lane
TRACK_SPACE = 0.21     # Metal3 ends that share a column (M3.b)
GRID = 0.005
PAD = 0.29             # via landing, 0.05 endcap on every side
CUT = 0.19
CONTACT = 0.16
GATE_PAD = 0.30        # poly around a gate contact
LANE_OFFSET = 0.45     # active edge to the first lane
GATE_OFFSET = 0.40     # active edge to the first gate contact, keeps Cnt.e
ENDCAP = 0.18
ROW_GAP = 0.25
KIND_GAP = 0.8         # between thin, thick oxide, ties and the well, for TGO.b, NW.d and NW.f
DEVICE_GAP = 0.5
TIE_HEIGHT = {"ptap": 0.6, "ntap": 1.0}  # ntap1 draws nBuLay 0.48 um larger, NBL.a wants 1 um
TIE_LENGTH = {"ptap": PITCH - 0.6, "ntap": PITCH - 2.0}  # nBuLay of neighbours 1.5 um apart (NBL.b)
RAIL_WIDTH = 0.6
EDGE = 0.6             # first strap beyond the last slice

def fail(message):
    print(f"sense_strip: {message}", file=sys.stderr)
    sys.exit(1)


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sense_strip")
layers = {}


def shapes(layer):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    return top.shapes(layers[layer])


def box(layer, x1, y1, x2, y2):
    shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(x, y, lower, upper):
    for level in range(lower, upper + 1):
        square(METAL[level], x, y, PAD)
    for level in range(lower, upper):
        square(VIA[level], x, y, CUT)


def label(level, name, x, y):
    shapes(TEXT[level]).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


# PCELLS
# Kit PCells are made one at a time and kept, one variant for each size.
pcells = {}


def pcell(kind, w, l):
    key = (kind, round(w, 3), round(l, 3))
    if key not in pcells:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"})
        if cell is None:
            fail(f"no PCell {kind} in SG13_dev (is KLAYOUT_PATH set?)")
        pcells[key] = cell
    return pcells[key]


def cell_boxes(cell, layer):
    found = []
    index = layout.find_layer(*layer)
    if index is not None:
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
            iterator.next()
    return found


def union(boxes):
    total = pya.DBox()
    for item in boxes:
        total += item
    return total


def device_spec(name):
    if name == "dummy":
        kind, w, l, fingers = DEVICES[DUMMY_OF][:4]
        return kind, w / fingers, l, ("san", "san", "san")
    kind, w, l, fingers, drain, gate, source = DEVICES[name]
    return kind, w / fingers, l, (drain, gate, source)


class Device:
    def __init__(self, name):
        self.name = name
        self.kind, w, l, self.nets = device_spec(name)
        self.cell = pcell(self.kind, w, l)
        self.active = union(cell_boxes(self.cell, ACTIV))
        self.gate = [g for g in cell_boxes(self.cell, GATPOLY) if g.overlaps(self.active)][0]
        self.terminals = sorted({(b.left, b.bottom, b.right, b.top) for b in cell_boxes(self.cell, METAL[1])})
        self.footprint = union([self.active, self.gate])
        self.width = self.footprint.width()

    def place(self, left, bottom, mirror):
        if mirror:
            self.trans = pya.DTrans(pya.DTrans.M90, pya.DVector(left + self.footprint.right, bottom - self.active.bottom))
        else:
            self.trans = pya.DTrans(pya.DVector(left - self.footprint.left, bottom - self.active.bottom))
        self.placed_active = self.trans * self.active
        self.placed_gate = self.trans * self.gate
        drain, gate, source = self.nets
        strips = [self.trans * pya.DBox(*t) for t in self.terminals]
        self.pins = [(drain, strips[0]), (source, strips[-1])]
        self.gate_net = gate

    def insert(self):
        top.insert(pya.DCellInstArray(self.cell.cell_index(), self.trans))


def track_x(slice_index, net):
    return slice_index * PITCH + PITCH / 2 + TRACKS[net] * TRACK_PITCH


def arrange(row_devices, center, bottom):
    total = sum(d.width for d in row_devices) + DEVICE_GAP * (len(row_devices) - 1)
    if total > PITCH - 2 * PAD:
        fail(f"row {[d.name for d in row_devices]} is {total:.2f} um wide, more than PITCH allows")
    left = center - total / 2
    for device in row_devices:
        # a device whose drain goes to a right-hand track is mirrored, so every drain faces its own track
        side = TRACKS.get(device.nets[0], 0)
        mirror = side > 0 if side else left + device.width / 2 > center + 1e-6
        mirror ^= device.name in TURNED
        device.place(left, bottom, mirror)
        left += device.width + DEVICE_GAP


def lane_extent(net, points, slice_index=0):
    if net not in TRACKS:
        return None
    points = points + [track_x(slice_index, net)]
    start, end = min(points) - PAD / 2, max(points) + PAD / 2
    if end - start < 0.6:
        start, end = (start + end) / 2 - 0.3, (start + end) / 2 + 0.3
    return math.floor(start / GRID) * GRID, math.ceil(end / GRID) * GRID


def pack(extents):
    # Nets whose lane pieces keep LANE_SPACE apart share one lane. A global net takes a lane of its
    # own next to the active, which keeps it away from the gate lines of the row below at the straps.
    extents = dict(sorted(extents.items(), key=lambda item: item[1] is not None))
    lanes = []
    index = {}
    for net, extent in extents.items():
        for k, used in enumerate(lanes):
            if extent and all(e and (extent[1] + LANE_SPACE <= e[0] or extent[0] >= e[1] + LANE_SPACE) for e in used):
                used.append(extent)
                index[net] = k
                break
        else:
            lanes.append([extent])
            index[net] = len(lanes) - 1
    return index, len(lanes)


for name, spec in DEVICES.items():
    for net in spec[4:]:
        if net not in list(TRACKS) + GLOBALS + list(RAILS.values()):
            fail(f"{name} net {net} is in neither TRACKS nor GLOBALS")
for name in DEVICES:
    placed = sum(row.count(name) for row in FLOORPLAN if not isinstance(row, str))
    if placed != DEVICES[name][3]:
        fail(f"{name} has {DEVICES[name][3]} fingers but {placed} places in FLOORPLAN")


def row_kind(row):
    if isinstance(row, str):
        return "well" if row == "ntap" else "tap"
    kinds = {device_spec(name)[0] for name in row}
    if "pmos" in kinds:
        return "well"
    return "thick" if "nmosHV" in kinds else "thin"


# ROWS
# Each device row has Metal2 lanes on one side of its active and gate contacts on the other.
# Lanes face the rail of a supply that a terminal carries, otherwise down.
strip_width = SLICES * PITCH
y = 0.0
previous_kind = None
net_lines = {}   # global net: [(level, y)]
tracks = {}      # (slice, net): [y]
row_extents = []  # (kind, bottom, top) of every row
rail_rows = []
rising = []      # supply strips waiting for the rail above
below_gates = None  # kind and gate line of a row below whose one gate net is on top

for index, row in enumerate(FLOORPLAN):
    kind = row_kind(row)
    if previous_kind is not None:
        y += KIND_GAP if kind != previous_kind else ROW_GAP
    previous_kind = kind

    if isinstance(row, str):
        height = TIE_HEIGHT[row]
        for slice_index in range(SLICES):
            length = TIE_LENGTH[row]
            tie = layout.create_cell(row + "1", "SG13_dev", {"w": f"{length:g}u", "l": f"{height:g}u"})
            tie_box = union(cell_boxes(tie, ACTIV))
            x = slice_index * PITCH + (PITCH - length) / 2
            top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(x - tie_box.left, y - tie_box.bottom))))
        rail_y = y + height / 2
        for x1, y1, x2 in rising:
            box(METAL[1], x1, y1, x2, rail_y)
        rising = []
        box(METAL[1], 0, rail_y - RAIL_WIDTH / 2, strip_width, rail_y + RAIL_WIDTH / 2)
        net_lines.setdefault(RAILS[row], []).append((1, rail_y))
        rail_rows.append((index, RAILS[row], rail_y - RAIL_WIDTH / 2, rail_y + RAIL_WIDTH / 2))
        row_extents.append((kind, y, y + height))
        y += height
        below_gates = None
        continue

    devices = [[Device(name) for name in row] for _ in range(SLICES)]
    supplies = {net for name in row for net in device_spec(name)[3] if net in RAILS.values()}
    direction = -1
    if supplies:
        above = FLOORPLAN[index + 1] if index + 1 < len(FLOORPLAN) else None
        below = FLOORPLAN[index - 1] if index > 0 else None
        if isinstance(above, str) and RAILS[above] in supplies:
            direction = 1
        elif not (isinstance(below, str) and RAILS[below] in supplies):
            fail(f"row {row} needs a {sorted(supplies)} rail beside it")

    # lanes from the first slice
    arrange(devices[0], PITCH / 2, 0.0)
    pin_points = {}
    gate_nets = []
    for device in devices[0]:
        for net, strip in device.pins:
            if net not in RAILS.values():
                pin_points.setdefault(net, []).append(strip.center().x)
        if device.gate_net not in gate_nets:
            gate_nets.append(device.gate_net)
    lane_index, lane_count = pack({net: lane_extent(net, points) for net, points in pin_points.items()})
    lane_nets = list(pin_points)

    # row extent measured from the active edge on the lane side
    lane_depth = LANE_OFFSET + LANE_PITCH * (lane_count - 1) + PAD / 2 if lane_nets else ENDCAP
    gate_depth = GATE_OFFSET + LANE_PITCH * (len(gate_nets) - 1) + 0.18

    # A row whose one gate net is the line on top of the row below is turned over and shares that line.
    shared = below_gates is not None and below_gates[0] == kind and list(below_gates[1]) == gate_nets and not supplies
    if shared:
        direction = 1
        y = below_gates[1][gate_nets[0]] + GATE_OFFSET - gate_depth
    active_height = max(d.active.height() for d in devices[0])
    if direction < 0:
        active_bottom = y + lane_depth
        lane_edge, gate_edge = active_bottom, active_bottom + active_height
        high = gate_edge + gate_depth
    else:
        active_bottom = y + gate_depth
        gate_edge, lane_edge = active_bottom, active_bottom + active_height
        high = lane_edge + lane_depth
    lane_y = {net: lane_edge + direction * (LANE_OFFSET + LANE_PITCH * lane_index[net]) for net in lane_nets}
    gate_y = {net: gate_edge - direction * (GATE_OFFSET + LANE_PITCH * k) for k, net in enumerate(gate_nets)}

    for slice_index, row_devices in enumerate(devices):
        arrange(row_devices, slice_index * PITCH + PITCH / 2, active_bottom)
        lane_points = {}
        for device in row_devices:
            device.insert()

            # source and drain
            for net, strip in device.pins:
                x = strip.center().x
                if net in RAILS.values():
                    if direction < 0:
                        box(METAL[1], strip.left, rail_rows[-1][3], strip.right, strip.bottom)
                    else:
                        rising.append((strip.left, strip.top, strip.right))
                    continue
                ly = lane_y[net]
                box(METAL[1], strip.left, ly, strip.right, strip.bottom if direction < 0 else strip.top)
                square(METAL[1], x, ly, PAD)
                square(VIA[1], x, ly, CUT)
                lane_points.setdefault(net, []).append(x)

            # gate contact
            net = device.gate_net
            gate = device.placed_gate
            x = gate.center().x
            gy = gate_y[net]
            box(GATPOLY, gate.left, gate.top if direction < 0 else gate.bottom, gate.right, gy)
            square(GATPOLY, x, gy, GATE_PAD)
            square(CONT, x, gy, CONTACT)
            box(METAL[1], x - 0.15, gy - 0.17, x + 0.15, gy + 0.17)
            if net in TRACKS:
                square(VIA[1], x, gy, CUT)
                lane_points.setdefault(("gate", net), []).append(x)

        # one implant for a row of PMOS, for pSD.b between neighbours
        implant = [d.trans * b for d in row_devices for b in cell_boxes(d.cell, PSD)]
        if len(implant) > 1:
            shapes(PSD).insert(union(implant))

        # lanes to the tracks
        for key, points in lane_points.items():
            net = key[1] if isinstance(key, tuple) else key
            ly = gate_y[net] if isinstance(key, tuple) else lane_y[net]
            if net in TRACKS:
                square(VIA[2], track_x(slice_index, net), ly, CUT)
                tracks.setdefault((slice_index, net), []).append(ly)
                start, end = lane_extent(net, points, slice_index)
            else:
                start, end = 0, strip_width
            box(METAL[2], start, ly - PAD / 2, end, ly + PAD / 2)

    # global gate lines on Metal1, global lanes on Metal2
    for net in gate_nets:
        if net not in TRACKS and not shared:
            box(METAL[1], 0, gate_y[net] - 0.1, strip_width, gate_y[net] + 0.1)
            net_lines.setdefault(net, []).append((1, gate_y[net]))
    for net in lane_nets:
        if net not in TRACKS:
            net_lines.setdefault(net, []).append((2, lane_y[net]))

    row_extents.append((kind, y, high))
    y = high
    single = len(gate_nets) == 1 and gate_nets[0] not in TRACKS
    below_gates = (kind, gate_y) if direction < 0 and single else None

strip_height = y

# TRACKS
# The two nets of a pair run over the union of their lengths, so both see the same load.
for (slice_index, net), points in tracks.items():
    partner = [a if b == net else b for a, b in PAIRS if net in (a, b)]
    if partner:
        points = points + tracks.get((slice_index, partner[0]), [])
    low, high = min(points) - PAD / 2, max(points) + PAD / 2
    if net in TO_TOP:
        high = strip_height
        label(3, f"{net}{slice_index}", track_x(slice_index, net), high - 0.2)
    for (other_slice, other), other_points in tracks.items():
        if other != net and other_slice == slice_index and TRACKS[other] == TRACKS[net]:
            gap = max(min(other_points) - PAD / 2 - high, low - max(other_points) - PAD / 2)
            if gap < TRACK_SPACE - 1e-6:
                fail(f"tracks {net} and {other} come {gap:.2f} um apart in their shared column")
    x = track_x(slice_index, net)
    box(METAL[3], x - PAD / 2, low, x + PAD / 2, high)

# EDGE SHIELDS
# A vss column stands where the neighbouring slice would have its bitline, so the outer bitlines
# carry the same load as the inner ones.
shield_low = min(min(points) for (slice_index, net), points in tracks.items() if net in TO_TOP) - PAD / 2
for x in (track_x(-1, TO_TOP[1]), track_x(SLICES, TO_TOP[0])):
    box(METAL[3], x - PAD / 2, shield_low, x + PAD / 2, strip_height)
    for _, net, low, high in rail_rows:
        if net == "vss" and low > shield_low:
            rail_y = (low + high) / 2
            box(METAL[1], x, rail_y - 0.145, min(max(x, 0), strip_width), rail_y + 0.145)
            via_stack(x, rail_y, 1, 3)
            box(METAL[2], x - PAD / 2, rail_y - 0.25, x + PAD / 2, rail_y + 0.25)  # M2.d

# STRAPS
# A global net drawn in more than one row is joined by a Metal3 strap beyond the last slice.
strap_x = strip_width + EDGE
for net, lines in net_lines.items():
    first_level, first_y = lines[0]
    label(first_level, net, 0.2, first_y)
    if len(lines) < 2:
        continue
    for level, line_y in lines:
        box(METAL[level], strip_width - 0.1, line_y - 0.145, strap_x + PAD / 2, line_y + 0.145)
        via_stack(strap_x, line_y, level, 3)
        box(METAL[2], strap_x - PAD / 2, line_y - 0.25, strap_x + PAD / 2, line_y + 0.25)  # M2.d
    box(METAL[3], strap_x - PAD / 2, min(l[1] for l in lines) - PAD / 2, strap_x + PAD / 2, max(l[1] for l in lines) + PAD / 2)
    strap_x += LANE_PITCH

# WELLS AND OXIDE
# One NWell or ThickGateOx box for each run of neighbouring rows that need it
for kind, layer, margin in (("well", NWELL, 0.35), ("thick", THICK_OXIDE, 0.0)):
    runs = []
    previous = None
    for row_kind_name, low, high in row_extents:
        if row_kind_name == kind:
            if previous == kind:
                runs[-1][1] = high
            else:
                runs.append([low, high])
        previous = row_kind_name
    side = 0.4 if kind == "well" else 0.0
    for low, high in runs:
        box(layer, -side, low - margin, strip_width + side, high + margin)

labelled = {text.text_string for level in TEXT for text in shapes(TEXT[level]).each()}
missing = [p for p in PORTS if p not in labelled]
if missing:
    fail(f"ports without a label: {missing}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"sense_strip: {strip_width:.2f} x {strip_height:.2f} um, pitch {PITCH} um")
