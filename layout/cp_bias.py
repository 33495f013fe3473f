# ------------------------------------------------------------------------------
# cp_bias.py : layout of the cascode-gate and buffer bias
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

from kit import BAR, BAR_CONT, GATE_METAL, Canvas, MosShape, RppdStrip, schematic_devices, snap

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice/cp_bias.spice"

PORTS = ["EN", "VBN", "VBNC", "VBP", "VBPC", "IBUF", "RDY", "VDD", "VSS"]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Rows left to right. A dummy takes the size of the device named after the
# colon and has every terminal on the rail of its row.
NMOS_ROW = ("XRDN", "XTIN", "XTR", "XIEN", "XOFC", "XOFN", "XSQ", "XSG", "XSD",
            "dummy:XNA", "XNA", "XNB", "XNI", "dummy:XNI", "XMCN")
PMOS_ROW = ("XRDP", "XTIP", "XTP", "XIEP", "XOFD", "XOFQ", "XOFP",
            "dummy:XPD", "XPD", "XPB", "dummy:XPB", "XMCP")

# Gate tracks from the rail inwards, drain tracks from the row outwards. Nets in
# a tuple share one lane: the generator node stays right of the resistor's MOS,
# the timer net left of the enable inverter, and the linked gates right of the
# lane's first net. A drain with no track in its own channel crosses the band
# gap to the outermost lane of the other row.
NMOS_GATE  = (("EN", "RDY"), "enb", "VBNC", "VBN", ("tmr", "sg"), "tmb")
NMOS_DRAIN = ("VBN", ("enb", "sg"), "VBNC", ("nx", "tmr"), "pd", "VBPC", "IBUF", "RDY")
PMOS_GATE  = ("EN", "pd", "VBPC", "VBP", "tmr", ("tmb", "enb"))
PMOS_DRAIN = (("px", "tmr"), "VBPC", "VBP", "pd", "VBNC", "enb", "tmb")

# Generator resistors, each beside the last device of its row
RESISTORS = {"nmos": "XRN", "pmos": "XRP"}

# Decoupling pairs, left and right, beyond the rail of their row. Each top
# plate lands on the gate track of its own net.
CAPS = {"nmos": ("XCDN", "XCDC"), "pmos": ("XCDP", "XCDQ")}

# Ready timer MIM over the left end of its band, inside the rail it holds
TIMER_CAP = ("nmos", "XTC")

# Gate tracks joined to the drain track of their band by a riser in the gap
# right of the named device rather than on the left, so that they stay short
# and share lanes
LINKS = {"RDY": ("nmos", "XOFN"), "sg": ("nmos", "XSG"), "enb": ("pmos", "XTP")}

# Port labels, on the track of each kind that runs to the left edge
PORT_TRACKS = {"EN": ("nmos", "gate"), "VBN": ("nmos", "drain"), "VBNC": ("nmos", "drain"),
               "VBP": ("pmos", "drain"), "VBPC": ("pmos", "drain"), "IBUF": ("nmos", "drain"),
               "RDY": ("nmos", "drain")}

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------

STRIP         = 0.30      # Metal1 and Metal2 over source and drain fingers
GAP           = 1.40      # between devices
TRACK         = 0.60
TRACK_SPACE   = 0.40
RAIL          = 1.00      # tap, Metal2 and Metal3 rail
RAIL_CLEAR    = 0.60
GATE_CLEAR    = 1.00      # gate-side track edge to Activ
DRAIN_CLEAR   = 0.60
BAND_GAP      = 1.00      # between the drain channels of the two rows
RISER         = 0.60
RISER_PITCH   = 1.20
RISER_CLEAR   = 1.50      # first device to the nearest riser
WELL_MARGIN   = 0.70
RESISTOR_GAP  = 2.00      # last Activ to the first resistor segment
SEGMENTS      = 5         # rppd in series, odd so that its heads face the rail and the track
SEGMENT_PITCH = 2.00
CAP_GAP       = 2.40      # between the MIM edges of a pair
TAB           = 2.00      # TopMetal1 tab width, from the top plate to its track
TAB_INSET     = 3.00      # tab centre from the inner MIM edge
TIMER_CLEAR   = 0.65      # rail to the timer MIM, for TopMetal1 space to the pair beyond;
                          # at some sizes the PCell's top plate overhangs its MIM by 0.04
TIMER_REACH   = 1.90      # timer MIM edge to its landing, clear of the bottom plate

# gate via on the gate bar's Metal1, in the device's own y
GATE_VIA      = -0.46


# ------------------------------------------------------------------------------
# Tracks and bands
# ------------------------------------------------------------------------------

class Track:
    def __init__(self, net, y1, y2):
        self.net, self.y1, self.y2 = net, snap(y1), snap(y2)
        self.spans = []

    @property
    def centre(self):
        return (self.y1 + self.y2) / 2


class Band:
    """One row of devices between its gate channel and its drain channel.
    The NMOS row faces its gates down to VSS, the mirrored PMOS row up to VDD."""

    def __init__(self, kind, rail_net, mirrored):
        self.kind, self.rail_net, self.mirrored = kind, rail_net, mirrored
        self.sign = -1 if mirrored else 1
        self.gate, self.drain = {}, {}
        self.placed = []
        self.crossings = []

    def y(self, local):
        return self.edge + self.sign * local

    def target(self, net, side):
        if net == self.rail_net:
            return self.rail
        if side == "gate":
            return self.gate[net]
        if net in self.drain:
            return self.drain[net]
        if net not in self.facing.outer:
            raise SystemExit(f"{net}: no drain track in the {self.kind} band nor in the outer lane of the other")
        return self.facing.drain[net]

    def far(self, track):
        """Edge of a track away from the row."""
        return track.y2 if track.centre > self.edge else track.y1


def build_band(band, start, rows):
    """Rail, gate channel, row and drain channel from start, returning the far end."""
    direction = band.sign
    band.rail = Track(band.rail_net, min(start, start + direction * RAIL), max(start, start + direction * RAIL))
    first = start + direction * (RAIL + RAIL_CLEAR)
    gate_nets = NMOS_GATE if band.kind == "nmos" else PMOS_GATE
    band.gate, end = stack(gate_nets, first, direction)
    band.height = max(shape.height for _, shape, _ in rows)
    band.edge = end + direction * GATE_CLEAR
    drain_nets = NMOS_DRAIN if band.kind == "nmos" else PMOS_DRAIN
    band.drain, end = stack(drain_nets, band.y(band.height) + direction * DRAIN_CLEAR, direction)
    band.outer = drain_nets[-1] if isinstance(drain_nets[-1], tuple) else (drain_nets[-1],)
    return end


def stack(lanes, start, direction):
    """Tracks one lane after another from start, returned with the far end."""
    tracks, position = {}, start
    for lane in lanes:
        end = position + direction * TRACK
        for net in lane if isinstance(lane, tuple) else (lane,):
            tracks[net] = Track(net, min(position, end), max(position, end))
        position = end + direction * TRACK_SPACE
    return tracks, position - direction * TRACK_SPACE


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def draw_mos(canvas, band, shape, nets, x):
    drain, gate, source = nets
    canvas.place(shape.cell, x, band.edge, band.mirrored)
    box = lambda layer, x1, y1, x2, y2: canvas.box(layer, x + x1, band.y(y1), x + x2, band.y(y2))

    # source and drain strips, each on to its track or the rail
    for index, centre in enumerate(shape.strips):
        net = source if index % 2 == 0 else drain
        track = band.target(net, "drain")
        left, right = x + centre - STRIP / 2, x + centre + STRIP / 2
        box("Metal1", centre - STRIP / 2, 0, centre + STRIP / 2, shape.height)
        canvas.cuts("Via1", left + 0.01, band.y(0.06), right - 0.01, band.y(shape.height - 0.06))
        reach = band.far(track)
        canvas.box("Metal2", left, min(band.y(0), band.y(shape.height), reach),
                   right, max(band.y(0), band.y(shape.height), reach))
        if track is not band.rail:
            canvas.cuts("Via2", left + 0.01, track.y1 + 0.06, right - 0.01, track.y2 - 0.06)
            track.spans.append((left, right))
            if net not in band.drain:
                band.crossings.append((net, left, right))

    # gate bar, reached below the last drain strip
    stub = shape.strips[1]
    first, last = shape.gate_span
    box("GatPoly", first, BAR[0], last, BAR[1])
    canvas.cuts("Cont", x + first + 0.07, band.y(BAR_CONT[0]), x + last - 0.07, band.y(BAR_CONT[1]))
    box("Metal1", min(first, stub - 0.15), GATE_METAL[0], max(last, stub + 0.15), GATE_METAL[1])
    canvas.box("Via1", x + stub - 0.095, band.y(GATE_VIA - 0.095), x + stub + 0.095, band.y(GATE_VIA + 0.095))
    track = band.target(gate, "gate")
    canvas.box("Metal2", x + stub - 0.15, band.y(GATE_VIA + 0.145), x + stub + 0.15, band.far(track))
    if track is not band.rail:
        canvas.cuts("Via2", x + stub - 0.14, track.y1 + 0.06, x + stub + 0.14, track.y2 - 0.06)
        track.spans.append((x + stub - 0.15, x + stub + 0.15))


def draw_row(canvas, band, rows):
    x = 0.0
    for name, shape, nets in rows:
        draw_mos(canvas, band, shape, nets, x)
        band.placed.append((name, x, shape))
        x += shape.width + GAP
    band.right = x - GAP

    # thick oxide over the row, and the PMOS implant over its gate bars
    left, right = -WELL_MARGIN, band.right + WELL_MARGIN
    canvas.box("ThickGateOx", left, band.y(-WELL_MARGIN), right, band.y(band.height + WELL_MARGIN))
    if band.kind == "pmos":
        canvas.box("pSD", left, band.y(BAR[0] - 0.2), right, band.y(band.height + WELL_MARGIN))


def row_devices(canvas, devices, names):
    rows, shapes = [], {}
    for entry in names:
        dummy = entry.startswith("dummy:")
        name = entry.split(":")[-1]
        drain, gate, source, kind, w, l, ng = devices[name]
        key = (kind, w, l, ng)
        if key not in shapes:
            shapes[key] = MosShape(canvas, kind, w, l, ng)
        rail = "VSS" if kind == "nmos" else "VDD"
        rows.append((entry, shapes[key], (rail, rail, rail) if dummy else (drain, gate, source)))
    return rows


# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------

def riser(canvas, joined, x):
    """A Metal2 column at x through the tracks of one net, with Via2 on each."""
    canvas.box("Metal2", x - RISER / 2, min(t.y1 for t in joined), x + RISER / 2, max(t.y2 for t in joined))
    for track in joined:
        canvas.cuts("Via2", x - RISER / 2 + 0.01, track.y1 + 0.06, x + RISER / 2 - 0.01, track.y2 - 0.06)
        track.spans.append((x - RISER / 2, x + RISER / 2))


def draw_link(canvas, band, net, after):
    """A riser across the row in the gap right of a device, from the net's gate
    track to its drain track."""
    names = [name for name, _, _ in band.placed]
    if after not in names[:-1]:
        raise SystemExit(f"{net}: no gap right of {after} in the {band.kind} row")
    _, x, shape = band.placed[names.index(after)]
    centre = x + shape.width + GAP / 2
    riser(canvas, (band.gate[net], band.drain[net]), centre)

    # on the outer lane it shares columns with the other row's crossings
    if net in band.outer:
        band.crossings.append((net, centre - RISER / 2, centre + RISER / 2))
    return band.gate[net]


# ------------------------------------------------------------------------------
# Generator resistor
# ------------------------------------------------------------------------------

def draw_resistor(canvas, band, device, x):
    """Straight segments in series, the first one's head on the rail and the last one's
    on the inner track."""
    plus, minus, _, kind, w, l, bends = device
    if bends != 0 or SEGMENTS % 2 == 0:
        raise SystemExit(f"rppd w={w} l={l} b={bends}: drawn as an odd count of straight segments")
    # The segments keep the schematic's length. Each joint adds two contact heads
    # of the kit's model (35 Ohm um / w each), 1.1 % in all.
    strip = RppdStrip(canvas, w, l, SEGMENTS, SEGMENT_PITCH)

    # segments from the rail side, the first head centred on the rail
    first = "low" if band.sign > 0 else "high"
    rail_head, inner_head = strip.draw(x, band.rail.centre - strip.centre(first), first)

    # rail head and inner head
    inner_net = minus if plus == band.rail_net else plus
    x1, y1, x2, y2 = rail_head
    canvas.cuts("Via1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    x1, y1, x2, y2 = inner_head
    canvas.cuts("Via1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    track = band.drain[inner_net]
    canvas.box("Metal2", x1, min(y1, track.y1), x2, max(y2, track.y2))
    canvas.cuts("Via2", x1 + 0.05, track.y1 + 0.06, x2 - 0.05, track.y2 - 0.06)
    track.spans.append((x1, x2))
    return strip.length, x + (SEGMENTS - 1) * SEGMENT_PITCH + w


# ------------------------------------------------------------------------------
# Decoupling
# ------------------------------------------------------------------------------

def draw_caps(canvas, band, devices, names, centre):
    """A MIM pair beyond the rail. Bottom plates reach the rail through Via3 and Via4,
    top plates through a TopMetal1 tab and TopVia1 on to their gate track."""
    edges = []
    for side, name in zip((-1, 1), names):
        plus, minus, _, _, w, l, _ = devices[name]
        if minus != band.rail_net:
            raise SystemExit(f"{name}: bottom plate on {minus}, not on the rail {band.rail_net}")
        cell = canvas.pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
        x = centre + CAP_GAP / 2 if side > 0 else centre - CAP_GAP / 2 - w
        y = band.rail.y1 - 0.1 - l if band.sign > 0 else band.rail.y2 + 0.1
        canvas.place(cell, x, y)
        edges += [x - 0.6, x + w + 0.6]

        # bottom plate widened over the rail, stacked down to its Metal3
        near = y + l if band.sign > 0 else y
        rail_far = band.rail.y2 if band.sign > 0 else band.rail.y1
        stack_on_rail(canvas, band, x, w, near, rail_far)

        # top plate tab, near the pair's centre
        track = band.gate[plus]
        tab = x + TAB_INSET if side > 0 else x + w - TAB_INSET
        middle = track.centre
        canvas.box("TopMetal1", tab - TAB / 2, near - band.sign * 1.0, tab + TAB / 2,
                   middle + band.sign * (0.21 + 0.6))
        land(canvas, track, tab)
    return min(edges), max(edges)


def stack_on_rail(canvas, band, x, w, near, rail_far):
    """A MIM's bottom plate in Metal5 from its edge near to the rail's far side, and
    Via4 and Via3 down to the rail's Metal3."""
    canvas.box("Metal5", x - 0.6, near, x + w + 0.6, rail_far)
    canvas.box("Metal4", x, band.rail.y1, x + w, band.rail.y2)
    for layer in ("Via3", "Via4"):
        canvas.cuts(layer, x + 0.1, band.rail.y1 + 0.1, x + w - 0.1, band.rail.y2 - 0.1)


def land(canvas, track, x):
    """TopVia1 down to a Metal3 track, one cut a level."""
    middle = track.centre
    canvas.box("TopVia1", x - 0.21, middle - 0.21, x + 0.21, middle + 0.21)
    canvas.box("Metal5", x - 0.31, middle - 0.31, x + 0.31, middle + 0.31)
    canvas.box("Via4", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
    canvas.box("Metal4", x - 0.3, middle - 0.3, x + 0.3, middle + 0.3)
    canvas.box("Via3", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
    track.spans.append((x - 0.3, x + 0.3))


def draw_timer_cap(canvas, band, device, left):
    """The timer MIM inside the rail, its bottom plate stacked on to the rail like the
    pairs', its top plate tabbed sideways on to its gate track beyond the plate."""
    plus, minus, _, _, w, l, _ = device
    if minus != band.rail_net:
        raise SystemExit(f"timer MIM: bottom plate on {minus}, not on the rail {band.rail_net}")
    cell = canvas.pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
    x = left + 0.6
    y = band.rail.y2 + TIMER_CLEAR if band.sign > 0 else band.rail.y1 - TIMER_CLEAR - l
    canvas.place(cell, x, y)

    # bottom plate
    near = y if band.sign > 0 else y + l
    rail_far = band.rail.y1 if band.sign > 0 else band.rail.y2
    stack_on_rail(canvas, band, x, w, near, rail_far)

    # top plate tab
    track = band.gate[plus]
    if not y < track.centre - TAB / 2 < track.centre + TAB / 2 < y + l:
        raise SystemExit(f"timer MIM: the {plus} gate track is not level with its top plate")
    landing = x + w + TIMER_REACH
    canvas.box("TopMetal1", x + w - 1.0, track.centre - TAB / 2, landing + 0.21 + 0.6, track.centre + TAB / 2)
    land(canvas, track, landing)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def build(canvas):
    devices = schematic_devices(SCHEMATIC)
    placed = set(name.split(":")[-1] for name in NMOS_ROW + PMOS_ROW)
    placed |= set(RESISTORS.values()) | {name for pair in CAPS.values() for name in pair}
    placed.add(TIMER_CAP[1])
    if placed != set(devices):
        raise SystemExit(f"placement and {SCHEMATIC.name} differ: {', '.join(sorted(placed ^ set(devices)))}")

    nmos, pmos = Band("nmos", "VSS", False), Band("pmos", "VDD", True)
    nmos.facing, pmos.facing = pmos, nmos
    nmos_rows = row_devices(canvas, devices, NMOS_ROW)
    pmos_rows = row_devices(canvas, devices, PMOS_ROW)

    # bands from the VSS rail up, then the VDD rail down onto them
    top = build_band(nmos, 0.0, nmos_rows)
    pmos_span = RAIL + RAIL_CLEAR + len(PMOS_GATE) * (TRACK + TRACK_SPACE) - TRACK_SPACE + GATE_CLEAR
    pmos_span += max(shape.height for _, shape, _ in pmos_rows) + DRAIN_CLEAR
    pmos_span += len(PMOS_DRAIN) * (TRACK + TRACK_SPACE) - TRACK_SPACE
    end = build_band(pmos, top + BAND_GAP + pmos_span, pmos_rows)
    if abs(end - (top + BAND_GAP)) > 0.01:
        raise SystemExit("PMOS band does not close on the NMOS band")

    draw_row(canvas, nmos, nmos_rows)
    draw_row(canvas, pmos, pmos_rows)

    # gate tracks linked between devices
    linked = [draw_link(canvas, nmos if kind == "nmos" else pmos, net, after)
              for net, (kind, after) in LINKS.items()]

    # drains crossing the band gap, each in a column of its own
    for up_net, up_left, up_right in nmos.crossings:
        for down_net, down_left, down_right in pmos.crossings:
            if up_net != down_net and up_left < down_right + TRACK_SPACE and down_left < up_right + TRACK_SPACE:
                raise SystemExit(f"{up_net} and {down_net} cross the band gap in one column")

    # generator resistors beside their MOS
    lengths, right = [], 0.0
    for band in (nmos, pmos):
        name = RESISTORS[band.kind]
        _, last_x, last_shape = band.placed[-1]
        length, edge = draw_resistor(canvas, band, devices[name], last_x + last_shape.width + RESISTOR_GAP)
        lengths.append((name, length))
        right = max(right, edge)

    # risers joining the other tracks of one net, left of the rows
    tracks = [track for band in (nmos, pmos) for track in (*band.gate.values(), *band.drain.values())]
    joined = [track for track in tracks if track not in linked]
    nets = [net for net in dict.fromkeys(track.net for track in joined)
            if sum(track.net == net for track in joined) > 1]
    for index, net in enumerate(nets):
        riser(canvas, [track for track in joined if track.net == net], -RISER_CLEAR - index * RISER_PITCH)
    content_left = -RISER_CLEAR - (len(nets) - 1) * RISER_PITCH - RISER / 2 - 1.0

    # timer MIM over the risers and the first devices
    kind, name = TIMER_CAP
    draw_timer_cap(canvas, nmos if kind == "nmos" else pmos, devices[name], content_left)

    # decoupling pairs centred on the rows
    centre = (content_left + right) / 2
    edges = [draw_caps(canvas, band, devices, CAPS[band.kind], centre) for band in (nmos, pmos)]
    block_left = snap(min(content_left, *(edge[0] for edge in edges)))
    block_right = snap(max(right + 1.0, *(edge[1] for edge in edges)))

    # port tracks run to the left edge
    for net, (kind, side) in PORT_TRACKS.items():
        band = nmos if kind == "nmos" else pmos
        (band.gate if side == "gate" else band.drain)[net].spans.append((block_left, block_left + 0.3))

    # tracks, apart from the other nets of their lane
    extents = {}
    for track in tracks:
        if not track.spans:
            raise SystemExit(f"track {track.net} at y={track.y1} connects nothing")
        x1 = max(min(span[0] for span in track.spans) - 0.1, block_left)
        x2 = max(span[1] for span in track.spans) + 0.1
        for net, (other_x1, other_x2) in extents.get(track.y1, {}).items():
            if x1 < other_x2 + TRACK_SPACE and other_x1 < x2 + TRACK_SPACE:
                raise SystemExit(f"{track.net} and {net} meet on their shared lane at y={track.y1}")
        extents.setdefault(track.y1, {})[track.net] = (x1, x2)
        canvas.box("Metal3", x1, track.y1, x2, track.y2)

    # rails: tap under the rows, Metal2 and Metal3 across the block
    for band, tap in ((nmos, "ptap1"), (pmos, "ntap1")):
        rail = band.rail
        tap_left, tap_right = content_left, band.right + 0.6
        canvas.place(canvas.pcell(tap, w=f"{snap(tap_right - tap_left):g}u", l=f"{RAIL:g}u"), tap_left, rail.y1)
        canvas.cuts("Via1", tap_left + 0.3, rail.y1 + 0.12, tap_right - 0.3, rail.y2 - 0.12)
        canvas.box("Metal2", block_left, rail.y1, block_right, rail.y2)
        canvas.box("Metal3", block_left, rail.y1, block_right, rail.y2)
        canvas.cuts("Via2", block_left + 0.3, rail.y1 + 0.12, block_right - 0.3, rail.y2 - 0.12)
        band.tap = (tap_left, tap_right)

    # one NWell over the PMOS row and its tap
    canvas.box("NWell", content_left - 0.24, pmos.y(pmos.height + 0.62 + 0.3),
               pmos.right + 0.6 + 0.24, pmos.rail.y2 + 0.24)

    # ports
    labels = {"VSS": nmos.rail, "VDD": pmos.rail}
    for net, (kind, side) in PORT_TRACKS.items():
        band = nmos if kind == "nmos" else pmos
        labels[net] = (band.gate if side == "gate" else band.drain)[net]
    for net in PORTS:
        canvas.text("Metal3", net, block_left + 0.3, labels[net].centre)
    return lengths


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="draw cp_bias")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/cp_bias.gds"))
    parser.add_argument("--png", help="also write a picture of the layout")
    options = parser.parse_args()

    canvas = Canvas("cp_bias")
    lengths = build(canvas)
    for name, length in lengths:
        print(f"{name}: {SEGMENTS} segments of {length:g} um")

    width, height = canvas.save(options.gds, options.png)
    print(f"wrote {options.gds}, {width:.2f} x {height:.2f} um")
    if options.png:
        print(f"wrote {options.png}")

if __name__ == "__main__":
    main()
