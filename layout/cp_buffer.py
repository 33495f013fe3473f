# ------------------------------------------------------------------------------
# cp_buffer.py : layout of the idle-branch buffer
# ------------------------------------------------------------------------------

import argparse
import copy
from pathlib import Path

from kit import BAR, BAR_CONT, GATE_METAL, Canvas, MosShape, RppdStrip, schematic_devices, snap

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice/cp_buffer.spice"

PORTS = ["INP", "INN", "OUT", "IBUF", "EN", "RDY", "VDD", "VSS"]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Channels of Metal3 tracks from the bottom, one below each row and one above
# the last. NET:tap is a substrate or well tap strip under the supply track.
# In a channel, every net that the row below reaches lies under every net that
# the row above reaches, so strips from the two rows can share a column.
CHANNELS = [
    ["VSS:tap", "INP", "INN", "INF"],
    ["FTA", "NTAIL", "FTB", "VSS:tap", "RDYB", "INN", "CIB", "INF"],
    ["FTA", "NTAIL", "FTB", "VSS:tap", "ZERO", "EN", "ENB", "NBIAS"],
    ["FBA", "NCAS", "FBB", "MIRR", "OUT", "GATE", "RDYB", "RDY", "PCAS", "IBUF", "EN"],
    ["FTA", "NBIAS", "FTB", "ENB", "MIRR", "NCAS", "GATE", "OUT", "PTAIL", "VDD:tap", "INN", "INF"],
    ["PTAIL", "FBA", "VDD:tap", "FBB", "INN", "INF"],
    ["PTAIL", "FBA", "VDD:tap", "FBB"],
]

# Rows between the channels, left to right, gates down. NAME/1 and NAME/2 are
# the halves of one device, "dummy" is shorted to the row's supply, and
# link:NET is a Metal2 jumper between the net's tracks on either side. The two
# rows of a quad face the same way, so each half is wired as its partner in
# the other row. The summing stages of both types face each other across the
# well edge, which keeps MIRR and GATE short, and the cascodes sit over the
# NMOS quad because none of their strips reach down into its channel.
ROWS = [
    ["dummy", "XMN_INN/1", "XMN_INP/1", "dummy"],
    ["dummy", "XMN_INP/2", "XMN_INN/2", "dummy", "link:NTAIL", "XS_IN"],
    ["XMN_CA", "XMN_CB", "XMN_MA", "XMN_MB", "XMN_TAIL", "XMN_INV", "XMN_RI", "XMN_OFFB", "XMN_NB", "XMN_PC",
     "XMN_OFFC", "XMN_NC", "XMN_OFFX", "XMN_OUT", "space", "XR_Z"],
    ["XMP_CA", "XMP_CB", "XMP_SA", "XMP_SB", "XMP_TAIL", "XMP_INV", "XMP_RI", "XMP_OFFB", "XMP_OFFC", "XMP_PC",
     "XMP_REF", "XMP_NB", "XMP_NC", "XMP_OUT"],
    ["dummy", "XMP_INN/1", "XMP_INP/1", "dummy"],
    ["dummy", "XMP_INP/2", "XMP_INN/2", "dummy"],
]

# Metal2 risers beside the rows, from the rows outward, with bias nets between
# the signal nets
RISERS = {
    "left":  ["GATE", "NCAS", "MIRR", "FTA", "NBIAS", "FTB", "FBA", "ENB", "FBB", "PTAIL",
              "INN", "INF", "EN", "RDYB", "VDD", "VSS"],
    "right": ["OUT"],
}

# Reference input filter beside the NMOS quad, over the bottom channel, left to
# right: the capacitor, then the resistor from its INF head to its INP head.
# INP runs from its label on that channel's track to the outer head alone. The
# bottom plate drops to the lowest track of its net, where the switch at the
# end of the quad's second row reaches it.
FILTER = ["XC_IN", "XR_IN"]

# port labels at the left edge, on the track in this channel
LABELS = {"INP": 0, "INN": 0, "OUT": 3, "IBUF": 3, "EN": 3, "RDY": 3, "VDD": 6, "VSS": 0}

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------

STRIP         = 0.30      # Metal1 and Metal2 over source and drain fingers
GAP           = 1.40      # between devices, room for a gate stub
SPACE         = 2.00      # keeps the resistor clear of the row's ThickGateOx
LINK          = 0.60      # slot of a jumper
TRACK         = 0.60
TRACK_SPACE   = 0.60
TAP           = 1.00
TAP_CLEAR     = 0.60      # added on both sides of a tap strip
GATE_CLEAR    = 1.00
DRAIN_CLEAR   = 0.60
RISER         = 0.60
RISER_PITCH   = 1.60
RISER_START   = 2.00      # first riser beyond the rows, clear of the first stub
WELL_MARGIN   = 0.70
WELL_EDGE     = 2.60      # NWell below the gate edge of the first PMOS row
CAP_GAP       = 2.50      # between a capacitor's plate and the metal beside it

# top-plate tabs of the MIM capacitors
TAB           = 2.10      # TopMetal1 and Metal5 tab width, two TopVia1 across
PLATE         = 0.60      # Metal5 beyond MIM, drawn by the PCell

# input resistor
SEGMENTS      = 12        # rppd in series, even so that both heads face the bottom channel
SEGMENT_PITCH = 1.40      # SalBlock 0.5 apart, Sal.b asks 0.42


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Mos(MosShape):
    """An nmosHV or pmosHV PCell with its nets, measured in um."""

    def __init__(self, canvas, name, kind, w, l, ng, drain, gate, source):
        super().__init__(canvas, kind, w, l, ng)
        self.name = name
        self.drain, self.gate, self.source = drain, gate, source


class Resistor:
    def __init__(self, canvas, name, w, l, plus, minus):
        self.name, self.nets = name, (plus, minus)
        self.cell = canvas.pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0")
        dbu = canvas.layout.dbu
        body = canvas.region(self.cell, "PolyRes").bbox()
        self.width = body.width() * dbu
        self.pads = sorted((box.bbox().bottom * dbu, box.bbox().top * dbu)
                           for box in canvas.region(self.cell, "Metal1").each())


def pieces(canvas, schematic):
    """Every drawn piece by its name in ROWS, halves at half width and fingers."""
    found, drawn = {}, {}
    for items in ROWS:
        for item in items:
            if item in ("dummy", "space") or item.startswith("link:"):
                continue
            name, _, half = item.partition("/")
            if name not in schematic:
                raise SystemExit(f"{name} is not in {SCHEMATIC.name}")
            drain, gate, source, kind, w, l, ng = schematic[name]
            share = 2 if half else 1
            drawn[name] = drawn.get(name, 0) + 1 / share
            if kind == "rppd":
                found[item] = Resistor(canvas, item, w, l, drain, gate)
            else:
                if ng % share:
                    raise SystemExit(f"{name}: {ng} fingers do not split into halves")
                found[item] = Mos(canvas, item, kind, w / share, l, ng // share, drain, gate, source)
    apart = {name for name, row in schematic.items() if row[3] == "cmim"} | set(FILTER)
    wrong = sorted(name for name in schematic if name not in apart and drawn.get(name) != 1)
    if wrong:
        raise SystemExit(f"devices not drawn exactly once: {', '.join(wrong)}")
    return found


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

class Track:
    def __init__(self, net, y1, y2, tap=False):
        self.net, self.y1, self.y2, self.tap = net, snap(y1), snap(y2), tap
        self.spans = []

    @property
    def centre(self):
        return (self.y1 + self.y2) / 2


def stack(entries, bottom):
    """Tracks of one channel from bottom up, returned with the channel's top."""
    tracks, y = {}, bottom
    for entry in entries:
        net, _, tap = entry.partition(":")
        if tap:
            y += TAP_CLEAR
            tracks[net] = Track(net, y, y + TAP, tap=True)
            y += TAP + TAP_CLEAR
        else:
            tracks[net] = Track(net, y, y + TRACK)
            y += TRACK
        y += TRACK_SPACE
    return tracks, y - TRACK_SPACE


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

class Row:
    def __init__(self, canvas, names, found, bottom):
        self.canvas = canvas
        items = []
        model = next((found[name] for name in names if "/" in name), None)
        for name in names:
            if name == "dummy":
                supply = "VSS" if model.kind == "nmos" else "VDD"
                item = copy.copy(model)
                item.name, item.drain, item.gate, item.source = "dummy", supply, supply, supply
            elif name == "space" or name.startswith("link:"):
                item = name
            else:
                item = found[name]
            items.append(item)
        height = max(item.pads[1][1] if isinstance(item, Resistor) else getattr(item, "height", 0)
                     for item in items)
        self.edge = snap(bottom + GATE_CLEAR)
        self.top = snap(self.edge + height)

        self.placed, x = [], 0.0
        for item in items:
            if item == "space":
                x += SPACE
                continue
            self.placed.append((item, snap(x)))
            x += (LINK if isinstance(item, str) else item.width) + GAP
        self.right = x - GAP

    def join(self, below, above):
        self.below, self.above = below, above

    def y(self, local):
        return self.edge + local

    def connect(self, x1, x2, y1, y2, net, sides):
        """Metal2 from a shape at y1..y2 to the net's track on the first side that has it."""
        y1, y2 = sorted((y1, y2))
        for side in sides:
            if net in side:
                track = side[net]
                self.canvas.box("Metal2", x1, min(y1, track.y1), x2, max(y2, track.y2))
                self.canvas.cuts("Via2", x1 + 0.01, track.y1 + 0.06, x2 - 0.01, track.y2 - 0.06)
                track.spans.append((x1, x2))
                return side
        raise SystemExit(f"no track for {net} beside the row at y={self.edge:.2f}")

    def draw(self):
        for item, x in self.placed:
            if isinstance(item, Mos):
                self.draw_mos(item, x)
            elif isinstance(item, Resistor):
                self.draw_resistor(item, x)
            else:
                net = item.partition(":")[2]
                self.connect(x + 0.15, x + 0.45, self.edge, self.edge, net, (self.below,))
                self.connect(x + 0.15, x + 0.45, self.edge, self.edge, net, (self.above,))
        self.draw_implants()

    def draw_mos(self, device, x):
        canvas = self.canvas
        canvas.place(device.cell, x, self.edge)
        box = lambda layer, x1, y1, x2, y2: canvas.box(layer, x + x1, self.y(y1), x + x2, self.y(y2))

        # gate bar
        left, right = device.fingers[0][0], device.fingers[-1][1]
        box("GatPoly", left, BAR[0], right, BAR[1])
        canvas.cuts("Cont", x + left + 0.07, self.y(BAR_CONT[0]), x + right - 0.07, self.y(BAR_CONT[1]))
        box("Metal1", left, GATE_METAL[0], right, GATE_METAL[1])
        gate_middle = (GATE_METAL[0] + GATE_METAL[1]) / 2

        # source and drain strips
        # A dummy is wired up only, so it leaves the channel below to the row there.
        dummy = device.gate == device.source
        tied = False
        for index, centre in enumerate(device.strips):
            net = device.source if index % 2 == 0 else device.drain
            x1, x2 = x + centre - STRIP / 2, x + centre + STRIP / 2
            box("Metal1", centre - STRIP / 2, 0, centre + STRIP / 2, device.height)
            canvas.cuts("Via1", x1 + 0.01, self.y(0.06), x2 - 0.01, self.y(device.height - 0.06))
            sides = (self.below, self.above) if net == device.gate and not dummy else (self.above, self.below)
            side = self.connect(x1, x2, self.y(0), self.y(device.height), net, sides)
            inside = left < centre - STRIP / 2 and centre + STRIP / 2 < right
            if side is self.below and net == device.gate and inside:
                canvas.cuts("Via1", x1 + 0.01, self.y(GATE_METAL[0] + 0.03), x2 - 0.01, self.y(GATE_METAL[1] - 0.03))
                tied = True

        # gate stub in the gap to the left
        if not tied:
            stub = x - GAP / 2
            canvas.box("Metal1", stub - RISER / 4, self.y(GATE_METAL[0]), x + left, self.y(GATE_METAL[1]))
            canvas.cuts("Via1", stub - 0.095, self.y(gate_middle - 0.095), stub + 0.095, self.y(gate_middle + 0.095))
            self.connect(stub - 0.15, stub + 0.15, self.y(gate_middle - 0.145), self.y(gate_middle + 0.145),
                         device.gate, (self.above, self.below) if dummy else (self.below, self.above))

    def draw_resistor(self, resistor, x):
        canvas = self.canvas
        canvas.place(resistor.cell, x, self.edge)
        ends = [(self.y(low), self.y(high)) for low, high in resistor.pads]
        for (y1, y2), side in zip(ends, (self.below, self.above)):
            net = next(net for net in resistor.nets if net in side)
            canvas.cuts("Via1", x + 0.07, y1 + 0.05, x + resistor.width - 0.07, y2 - 0.05)
            self.connect(x + 0.05, x + resistor.width - 0.05, y1, y2, net, (side,))

    def draw_implants(self):
        """One ThickGateOx over the row's transistors, and pSD over a PMOS row."""
        placed = [(item, x) for item, x in self.placed if isinstance(item, Mos)]
        left = min(x for _, x in placed) - WELL_MARGIN
        right = max(x + item.width for item, x in placed) + WELL_MARGIN
        top = max(item.height for item, _ in placed) + WELL_MARGIN
        self.canvas.box("ThickGateOx", left, self.y(-WELL_MARGIN), right, self.y(top))
        if placed[0][0].kind == "pmos":
            self.canvas.box("pSD", left, self.y(BAR[0] - 0.2), right, self.y(top))


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def place(canvas, found):
    """Channels and rows from y = 0 up."""
    channels, rows, y = [], [], 0.0
    for index, entries in enumerate(CHANNELS):
        if rows:
            y = rows[-1].top + DRAIN_CLEAR
        tracks, y = stack(entries, y)
        channels.append(tracks)
        if index < len(ROWS):
            rows.append(Row(canvas, ROWS[index], found, y))
    for row, below, above in zip(rows, channels, channels[1:]):
        row.join(below, above)
    return rows, channels


def riser(canvas, x, tracks, y1=None, y2=None):
    """A Metal2 riser joining tracks of one net, and the tap strips under them."""
    low = min([track.y1 for track in tracks] + ([y1] if y1 is not None else []))
    high = max([track.y2 for track in tracks] + ([y2] if y2 is not None else []))
    canvas.box("Metal2", x - RISER / 2, low, x + RISER / 2, high)
    for track in tracks:
        canvas.cuts("Via2", x - RISER / 2 + 0.01, track.y1 + 0.06, x + RISER / 2 - 0.01, track.y2 - 0.06)
        if track.tap:
            canvas.cuts("Via1", x - RISER / 2 + 0.01, track.y1 + 0.08, x + RISER / 2 - 0.01, track.y2 - 0.08)
        track.spans.append((x - RISER / 2, x + RISER / 2))


def via_stack(canvas, x1, y1, x2, y2, top="Metal5"):
    """Via3 and Via4 through a Metal4 pad, from Metal3 up to Metal5."""
    canvas.cuts("Via3", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    canvas.box("Metal4", x1, y1, x2, y2)
    if top == "Metal5":
        canvas.cuts("Via4", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


def top_plate_tab(canvas, x1, y1, x2, y2, island):
    """TopMetal1 from a top plate over a Metal5 island, joined by TopVia1."""
    ix1, iy1, ix2, iy2 = island
    canvas.box("TopMetal1", x1, y1, x2, y2)
    canvas.box("Metal5", ix1, iy1, ix2, iy2)
    canvas.cuts("TopVia1", ix1 + 0.44, iy1 + 0.44, ix2 - 0.44, iy2 - 0.44)


# ------------------------------------------------------------------------------
# Input filter
# ------------------------------------------------------------------------------

def draw_filter(canvas, schematic, rows, channels):
    """Capacitor and segmented resistor of FILTER right of the rows beside them,
    both heads and the top plate on the bottom channel's tracks; returns the
    resistor's footprint."""
    for name in FILTER:
        if name not in schematic:
            raise SystemExit(f"{name} is not in {SCHEMATIC.name}")
    capacitor, resistor = FILTER
    top_plate, bottom_plate, _, _, cap_w, cap_l, _ = schematic[capacitor]
    plus, minus, _, _, w, l, bends = schematic[resistor]
    outer, inner = (plus, minus) if plus in PORTS else (minus, plus)
    if top_plate != inner:
        raise SystemExit(f"{capacitor}: top plate drawn on {inner}, not {top_plate}")
    channel = channels[0]
    plate = next((tracks[bottom_plate] for tracks in channels if bottom_plate in tracks), None)
    if plate is None:
        raise SystemExit(f"{capacitor}: no track for its bottom plate {bottom_plate}")

    if bends or SEGMENTS % 2:
        raise SystemExit(f"{resistor} l={l:g}u b={bends}: not {SEGMENTS} straight segments")
    strip = RppdStrip(canvas, w, l, SEGMENTS, SEGMENT_PITCH)
    frame = strip.frame

    # heights, then the column right of the rows beside them
    vss = channel["VSS"]
    bottom = max(track.y2 for track in channel.values()) + GATE_CLEAR
    top = max(bottom + frame.top, vss.y1 + cap_l + 2 * PLATE)
    cx = max(row.right for row in rows if row.edge < top) + CAP_GAP + PLATE
    cy = vss.y1 + PLATE

    # capacitor, bottom plate down to its track
    if plate.y2 > cy + cap_l:
        raise SystemExit(f"{capacitor}: the {bottom_plate} track lies above the capacitor")
    canvas.place(canvas.pcell("cmim", w=f"{cap_w:g}u", l=f"{cap_l:g}u"), cx, cy)
    via_stack(canvas, cx + 1.0, plate.y1, cx + 3.0, plate.y2)
    plate.spans.append((cx + 1.0, cx + 3.0))

    # top plate to the inner track, through an island beside it
    near = channel[inner]
    island_x = cx + cap_w + 2 * PLATE
    island = (island_x, near.centre - TAB / 2, island_x + TAB, near.centre + TAB / 2)
    top_plate_tab(canvas, cx + cap_w - 1.5, island[1], island[2], island[3], island)
    via_stack(canvas, island_x, near.y1, island_x + TAB, near.y2)
    near.spans.append((island_x, island_x + TAB))

    # segments, both heads down to their tracks
    x = island[2] + GAP - frame.left
    heads = strip.draw(x, bottom, "low")
    for (x1, y1, x2, y2), net in zip(heads, (inner, outer)):
        track = channel[net]
        canvas.cuts("Via1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
        canvas.box("Metal2", x1, track.y1, x2, y2)
        canvas.cuts("Via2", x1 + 0.05, track.y1 + 0.06, x2 - 0.05, track.y2 - 0.06)
        track.spans.append((x1, x2))
    return strip.footprint(x, bottom)


def build(canvas):
    schematic = schematic_devices(SCHEMATIC)
    found = pieces(canvas, schematic)
    rows, channels = place(canvas, found)
    for row in rows:
        row.draw()
    width = max(row.right for row in rows)

    # ---- riser columns ------------------------------------------------------
    columns = {}
    for side, nets in RISERS.items():
        for index, net in enumerate(nets):
            step = RISER_START + index * RISER_PITCH
            columns[net] = -step if side == "left" else width + step

    # ---- input filter -------------------------------------------------------
    resistor = draw_filter(canvas, schematic, rows, channels)

    # ---- capacitors ---------------------------------------------------------
    # The reservoir sits on the VSS track of the bottom channel and the Miller
    # capacitor above it, right-aligned. The reservoir's top plate reaches the
    # Miller capacitor's bottom plate through TopVia1, so OUT needs one stack.
    vss, zero = channels[0]["VSS"], channels[2]["ZERO"]
    *_, out_w, out_l, _ = schematic["XC_OUT"]
    *_, miller_w, miller_l, _ = schematic["XC_C"]
    ax = max(*columns.values(), resistor[2]) + CAP_GAP + PLATE
    ay = vss.y1 + PLATE
    canvas.place(canvas.pcell("cmim", w=f"{out_w:g}u", l=f"{out_l:g}u"), ax, ay)
    island_y = ay + out_l + 2 * PLATE
    bx, by = ax + out_w - miller_w, island_y + 3.0
    canvas.place(canvas.pcell("cmim", w=f"{miller_w:g}u", l=f"{miller_l:g}u"), bx, by)

    # reservoir bottom plate to VSS
    via_stack(canvas, ax + 1.0, vss.y1, ax + 3.0, vss.y2)
    vss.spans.append((ax + 1.0, ax + 3.0))

    # reservoir top plate to the Miller bottom plate
    tab_x = bx + 2.0
    top_plate_tab(canvas, tab_x, ay + out_l - 1.5, tab_x + TAB, island_y + 1.3,
                  (tab_x, island_y, tab_x + TAB, island_y + 1.3))
    canvas.box("Metal5", tab_x, island_y, tab_x + TAB, by - PLATE + 0.1)

    # Miller bottom plate to the OUT riser, through Metal4, on the half of the
    # plate away from the ZERO track, which also crosses the riser in Metal3
    out_y = by + (0.25 if zero.centre > by + miller_l / 2 else 0.75) * miller_l
    out_x = columns["OUT"]
    canvas.box("Metal3", out_x - RISER / 2, out_y - 0.5, out_x + RISER / 2, out_y + 0.5)
    canvas.cuts("Via2", out_x - RISER / 2 + 0.01, out_y - 0.44, out_x + RISER / 2 - 0.01, out_y + 0.44)
    canvas.cuts("Via3", out_x - RISER / 2 + 0.05, out_y - 0.45, out_x + RISER / 2 - 0.05, out_y + 0.45)
    canvas.box("Metal4", out_x - RISER / 2, out_y - 0.5, bx + 2.0, out_y + 0.5)
    canvas.cuts("Via4", bx + 0.5, out_y - 0.45, bx + 1.95, out_y + 0.45)
    out_pad = (out_y - 0.5, out_y + 0.5)

    # Miller top plate to ZERO, through an island beside it
    island_x = bx + miller_w + 2 * PLATE
    island = (island_x, by + miller_l / 2 - TAB / 2, island_x + TAB, by + miller_l / 2 + TAB / 2)
    top_plate_tab(canvas, bx + miller_w - 1.5, island[1], island[2], island[3], island)
    zero_x = island_x + TAB / 2
    via_stack(canvas, zero_x - 0.5, zero.y1, zero_x + 0.5, zero.y2, top="Metal4")
    canvas.box("Metal4", zero_x - 0.5, zero.y1, zero_x + 0.5, island[3])
    canvas.box("Metal4", *island)
    canvas.cuts("Via4", island[0] + 0.1, island[1] + 0.1, island[2] - 0.1, island[3] - 0.1)
    zero.spans.append((zero_x - 0.5, zero_x + 0.5))

    # ---- risers -------------------------------------------------------------
    for net, x in columns.items():
        tracks = [channel[net] for channel in channels if net in channel]
        if net == "OUT":
            riser(canvas, x, tracks, *out_pad)
        else:
            riser(canvas, x, tracks)

    # ---- taps and well ------------------------------------------------------
    x_left = min(columns.values()) - RISER / 2 - 1.0
    x_right = max(ax + out_w, island[2]) + PLATE + 1.0
    taps = [track for channel in channels for track in channel.values() if track.tap]
    for track in taps:
        name = "ptap1" if track.net == "VSS" else "ntap1"
        right = x_right
        # A strip that the input resistor crosses stops short of it, since poly
        # over Activ makes a gate. The strips of the channels beside tie the
        # substrate there.
        if track.y1 - TAP_CLEAR < resistor[3] and resistor[1] < track.y2 + TAP_CLEAR:
            right = resistor[0] - TAP_CLEAR
        width = snap(right - x_left)
        canvas.place(canvas.pcell(name, w=f"{width:.3f}u", l=f"{TAP:.3f}u"), x_left, track.y1)
    wells = [track for track in taps if track.net == "VDD"]
    pmos = next(row for row in rows if row.placed[0][0].kind == "pmos")
    canvas.box("NWell", x_left - 0.24, pmos.edge - WELL_EDGE, x_right + 0.24, wells[-1].y2 + 0.24)

    # ---- ports --------------------------------------------------------------
    for net in PORTS:
        track = channels[LABELS[net]][net]
        track.spans.append((x_left, x_left + 0.6))
        canvas.text("Metal3", net, x_left + 0.3, track.centre)

    # ---- tracks -------------------------------------------------------------
    for channel in channels:
        for track in channel.values():
            if not track.spans:
                raise SystemExit(f"track {track.net} at y={track.y1} connects nothing")
            x1 = min(span[0] for span in track.spans) - 0.1
            x2 = max(span[1] for span in track.spans) + 0.1
            canvas.box("Metal3", max(x1, x_left), track.y1, x2, track.y2)

    return x_right - x_left, wells[-1].y2 - taps[0].y1


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="draw cp_buffer")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/cp_buffer.gds"))
    parser.add_argument("--png", help="also write a picture of the layout")
    options = parser.parse_args()

    canvas = Canvas("cp_buffer")
    width, height = build(canvas)

    canvas.save(options.gds, options.png)
    print(f"wrote {options.gds}, {width:.2f} um x {height:.2f} um")
    if options.png:
        print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
