# ------------------------------------------------------------------------------
# cp_core.py : common-centroid layout of cp_core
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

import routes
from kit import BAR, BAR_CONT, CUT_RULES, GATE_METAL, Canvas, MosShape, schematic_devices, snap

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Devices, as in spice/cp_core.spice
# ------------------------------------------------------------------------------

# A resistor lists PLUS, MINUS and bulk in the first three columns, and its
# bends where a transistor has its fingers.
#            drain   gate    source  kind     w     l     ng
DEVICES = {
    "XNRB1": ("nrb",  "VBN",  "VSS",  "nmos",  40,   2,    4),
    "XNRB2": ("nrb",  "VBN",  "VSS",  "nmos",  40,   2,    4),
    "XNRB3": ("nrb",  "VBN",  "VSS",  "nmos",  40,   2,    4),
    "XNRB4": ("nrb",  "VBN",  "VSS",  "nmos",  40,   2,    4),
    "XNRS":  ("nrs",  "VDD",  "nrb",  "nmos",  8,    0.6,  1),
    "XNRC":  ("VBN",  "VBNC", "nrs",  "nmos",  80,   1,    8),
    "XNCB1": ("ncb",  "VBN",  "VSS",  "nmos",  40,   2,    4),
    "XNCB2": ("ncb",  "VBN",  "VSS",  "nmos",  40,   2,    4),
    "XNCB3": ("ncb",  "VBN",  "VSS",  "nmos",  40,   2,    4),
    "XNCB4": ("ncb",  "VBN",  "VSS",  "nmos",  40,   2,    4),
    "XNCS":  ("ncs",  "VDD",  "ncb",  "nmos",  8,    0.6,  1),
    "XNCC":  ("ncd",  "VBNC", "ncs",  "nmos",  80,   1,    8),
    "XNCR":  ("VBP",  "ncd",  "VSS",  "rppd",  1,    34,   0),
    "XPRB1": ("prb",  "VBP",  "VDD",  "pmos",  60,   1,    6),
    "XPRB2": ("prb",  "VBP",  "VDD",  "pmos",  60,   1,    6),
    "XPRB3": ("prb",  "VBP",  "VDD",  "pmos",  60,   1,    6),
    "XPRB4": ("prb",  "VBP",  "VDD",  "pmos",  60,   1,    6),
    "XPRS":  ("prs",  "VSS",  "prb",  "pmos",  20,   0.5,  2),
    "XPRC":  ("VBP",  "VBPC", "prs",  "pmos",  120,  0.5,  12),
    "XPOB1": ("UPSUM", "VBP", "VDD",  "pmos",  60,   1,    6),
    "XPOB2": ("UPSUM", "VBP", "VDD",  "pmos",  60,   1,    6),
    "XPOB3": ("UPSUM", "VBP", "VDD",  "pmos",  60,   1,    6),
    "XPOB4": ("UPSUM", "VBP", "VDD",  "pmos",  60,   1,    6),
    "XPSO":  ("pso",  "UPB",  "UPSUM", "pmos",  20,   0.5,  2),
    "XPSI":  ("psi",  "UP",   "UPSUM", "pmos",  20,   0.5,  2),
    "XPDO":  ("pso",  "UP",   "pso",  "pmos",  10,   0.5,  1),
    "XPDI":  ("psi",  "UPB",  "psi",  "pmos",  10,   0.5,  1),
    "XPCO":  ("VCP",  "VBPC", "pso",  "pmos",  120,  0.5,  12),
    "XPCI":  ("VIDLE", "VBPC", "psi", "pmos",  120,  0.5,  12),
    "XNOB1": ("DNSUM", "VBN", "VSS",  "nmos",  40,   2,    4),
    "XNOB2": ("DNSUM", "VBN", "VSS",  "nmos",  40,   2,    4),
    "XNOB3": ("DNSUM", "VBN", "VSS",  "nmos",  40,   2,    4),
    "XNOB4": ("DNSUM", "VBN", "VSS",  "nmos",  40,   2,    4),
    "XNSO":  ("nso",  "DN",   "DNSUM", "nmos",  8,    0.6,  1),
    "XNSI":  ("nsi",  "DNB",  "DNSUM", "nmos",  8,    0.6,  1),
    "XNDO":  ("nso",  "DNB",  "nso",  "nmos",  4,    0.6,  1),
    "XNDI":  ("nsi",  "DN",   "nsi",  "nmos",  4,    0.6,  1),
    "XNCO":  ("VCP",  "VBNC", "nso",  "nmos",  80,   1,    8),
    "XNCI":  ("VIDLE", "VBNC", "nsi", "nmos",  80,   1,    8),
}

PORTS = ["VBN", "VBNC", "VBP", "VBPC", "UP", "UPB", "DN", "DNB", "VCP", "VIDLE", "UPSUM", "DNSUM",
         "VDD", "VSS"]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Bottom units in two rows, dummies added at both ends. Each group has two
# units in each row, placed symmetrically about the centre gap.
NMOS_ROWS = (("XNRB1", "XNCB1", "XNOB1", "XNOB2", "XNCB2", "XNRB2"),
             ("XNOB3", "XNCB3", "XNRB3", "XNRB4", "XNCB4", "XNOB4"))
PMOS_ROWS = (("XPRB1", "XPOB1", "XPOB2", "XPRB2"),
             ("XPOB3", "XPRB3", "XPRB4", "XPOB4"))

# Matched groups whose source routes are compared
NMOS_GROUPS = {"nmos_replica": "XNRB", "nmos_copy": "XNCB", "nmos_sink": "XNOB"}
PMOS_GROUPS = {"pmos_replica": "XPRB", "pmos_source": "XPOB"}

# Columns left to right, each a cascode beside its switch and that switch's
# dummy. A switch's drain strips and its cascode's source strips land on one
# track segment, so both rows keep the same column grid.
NMOS_COLUMNS = ((("XNRS",), "XNRC"), (("XNSO", "XNDO"), "XNCO"),
                (("XNSI", "XNDI"), "XNCI"), (("XNCS",), "XNCC"))
PMOS_COLUMNS = ((("XPRS",), "XPRC"), (("XPSO", "XPDO"), "XPCO"),
                (("XPSI", "XPDI"), "XPCI"))

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------

SOURCE_STRIP  = 0.60      # Metal1 and Metal2 over source fingers
DRAIN_STRIP   = 0.30
GAP           = 1.40      # between devices, room for a gate stub
CENTRE_GAP    = 3.40      # centre of the bottom arrays, holds the supply spine
SPINE         = 2.20
TRACK         = 0.60
SUPPLY_TRACK  = 3.00
TRACK_SPACE   = 0.40
RISER         = 0.60
RISER_PITCH   = 1.20
TAP           = 1.00      # ptap1 and ntap1 width
GATE_CLEAR    = 1.00      # Activ edge to the first gate-side track
DRAIN_CLEAR   = 0.60      # Activ edge to the first drain-side track
WELL_MARGIN   = 0.70      # row ThickGateOx and pSD beyond Activ


# ------------------------------------------------------------------------------
# Size table against the schematic
# ------------------------------------------------------------------------------

# models drawn, their node counts and parameter defaults
def check_table(path):
    drawn = {name: (*row[:4], float(row[4]), float(row[5]), int(row[6])) for name, row in DEVICES.items()}
    schematic = schematic_devices(path)
    wrong = sorted(set(drawn.items()) ^ set(schematic.items()))
    if wrong:
        names = sorted({name for name, _ in wrong})
        raise SystemExit(f"device table differs from {path.name}: {', '.join(names)}")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Resistor:
    """Measured rppd PCell, in um, body from (0, 0) up, pads sorted from the bottom."""

    def __init__(self, canvas, w, l, bends):
        if bends != 0:
            raise SystemExit(f"rppd w={w} l={l}: only straight resistors are drawn, not b={bends}")
        self.cell = canvas.pcell("rppd", w=f"{w}u", l=f"{l}u", b="0")
        dbu = canvas.layout.dbu
        body = canvas.region(self.cell, "PolyRes").bbox()
        if body.left != 0 or body.bottom != 0:
            raise SystemExit(f"rppd w={w} l={l}: body does not start at the origin")
        self.width = body.width() * dbu
        outline = canvas.region(self.cell, "pSD").bbox()
        self.bottom, self.top = outline.bottom * dbu, outline.top * dbu
        boxes = (polygon.bbox() for polygon in canvas.region(self.cell, "Metal1").each())
        self.pads = sorted(((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu) for box in boxes),
                           key=lambda pad: pad[1])
        if len(self.pads) != 2:
            raise SystemExit(f"rppd w={w} l={l}: unexpected PCell geometry")


class Track:
    def __init__(self, net, y1, y2):
        self.net, self.y1, self.y2 = net, snap(min(y1, y2)), snap(max(y1, y2))
        self.spans = []

    @property
    def width(self):
        return self.y2 - self.y1

    @property
    def centre(self):
        return (self.y1 + self.y2) / 2


class Device:
    def __init__(self, name, shape, drain, gate, source):
        self.name, self.shape = name, shape
        self.drain, self.gate, self.source = drain, gate, source
        self.strip_nets = [source if index % 2 == 0 else drain for index in range(len(shape.strips))]
        self.route = []       # per source strip (contacts, via1, finger, width, extension, via2)


class Array:
    def __init__(self, rows, supplies, biases, drains):
        self.rows, self.supplies, self.biases, self.drains = rows, supplies, biases, drains


class Row:
    """Devices that share a gate-side edge. Mirrored rows face their gates up."""

    def __init__(self, canvas, y_edge, mirrored, tracks):
        self.canvas, self.y_edge, self.mirrored = canvas, y_edge, mirrored
        self.tracks = {track.net: track for track in tracks}
        self.placed = []

    def y(self, local):
        return self.y_edge - local if self.mirrored else self.y_edge + local

    def add(self, device, x):
        self.placed.append((device, snap(x)))

    def draw(self, gate_line=None):
        for device, x in self.placed:
            self.draw_device(device, x, gate_line is None or device.gate != gate_line)
        if gate_line is not None:
            self.draw_gate_line(gate_line)
        self.draw_wells()

    def side(self, track):
        """Local y of the far edge of a track, and whether it lies on the gate side."""
        sign = -1 if self.mirrored else 1
        gate_side = (track.centre - self.y_edge) * sign < 0
        far = track.y1 if gate_side != self.mirrored else track.y2
        return (far - self.y_edge) * sign, gate_side

    def draw_device(self, device, x, own_gate):
        canvas, shape = self.canvas, device.shape
        canvas.place(shape.cell, x, self.y_edge, self.mirrored)
        box = lambda layer, x1, y1, x2, y2: canvas.box(layer, x + x1, self.y(y1), x + x2, self.y(y2))

        # gate bar, contacts and Metal1
        left, right = shape.fingers[0][0], shape.fingers[-1][1]
        box("GatPoly", left, BAR[0], right, BAR[1])
        canvas.cuts("Cont", x + left + 0.07, self.y(BAR_CONT[0]), x + right - 0.07, self.y(BAR_CONT[1]))
        box("Metal1", left, GATE_METAL[0], right, GATE_METAL[1])
        gate_middle = (GATE_METAL[0] + GATE_METAL[1]) / 2

        # source and drain strips
        gate_tied = False
        for index, (centre, net) in enumerate(zip(shape.strips, device.strip_nets)):
            half = (SOURCE_STRIP if net == device.source else DRAIN_STRIP) / 2
            box("Metal1", centre - half, 0, centre + half, shape.height)
            via1 = canvas.cuts("Via1", x + centre - half + 0.01, self.y(0.06),
                               x + centre + half - 0.01, self.y(shape.height - 0.06))
            track = self.tracks[net]
            far, gate_side = self.side(track)
            start = 0 if gate_side else shape.height
            box("Metal2", centre - half, far, centre + half, shape.height if gate_side else 0)
            via2 = canvas.cuts("Via2", x + centre - half + 0.01, track.y1 + 0.06,
                               x + centre + half - 0.01, track.y2 - 0.06)
            track.spans.append((x + centre - half, x + centre + half))
            if gate_side and net == device.gate and left < centre - half and centre + half < right:
                canvas.cuts("Via1", x + centre - half + 0.01, self.y(GATE_METAL[0] + 0.03),
                            x + centre + half - 0.01, self.y(GATE_METAL[1] - 0.03))
                gate_tied = True
            if net == device.source:
                device.route.append((shape.contacts[index], via1, shape.height, 2 * half,
                                     abs(far - start) - track.width / 2, via2))

        # gate stub in the gap to the left
        if own_gate and not gate_tied:
            self.stub(x - GAP / 2, x + left, device.gate, gate_middle)

    def stub(self, stub_x, metal_end, net, gate_middle):
        canvas = self.canvas
        track = self.tracks[net]
        far, _ = self.side(track)
        canvas.box("Metal1", stub_x - RISER / 4, self.y(GATE_METAL[0]), metal_end, self.y(GATE_METAL[1]))
        canvas.cuts("Via1", stub_x - 0.095, self.y(gate_middle - 0.095), stub_x + 0.095, self.y(gate_middle + 0.095))
        reach = gate_middle + (0.145 if far < gate_middle else -0.145)
        canvas.box("Metal2", stub_x - 0.15, self.y(reach), stub_x + 0.15, self.y(far))
        canvas.cuts("Via2", stub_x - 0.14, track.y1 + 0.06, stub_x + 0.14, track.y2 - 0.06)
        track.spans.append((stub_x - 0.15, stub_x + 0.15))

    def draw_gate_line(self, net):
        """One Metal1 gate line under every unit on net, with a stub in the first gap."""
        units = [(device, x) for device, x in self.placed if device.gate == net]
        first, last = units[0], units[-1]
        left = first[1] + first[0].shape.fingers[0][0]
        right = last[1] + last[0].shape.fingers[-1][1]
        self.canvas.box("Metal1", left, self.y(GATE_METAL[0]), right, self.y(GATE_METAL[1]))
        second = units[1][1]
        self.stub(second - GAP / 2, second, net, (GATE_METAL[0] + GATE_METAL[1]) / 2)

    def draw_wells(self):
        left = min(x for _, x in self.placed) - WELL_MARGIN
        right = max(x + device.shape.width for device, x in self.placed) + WELL_MARGIN
        top = max(device.shape.height for device, _ in self.placed) + WELL_MARGIN
        self.canvas.box("ThickGateOx", left, self.y(-WELL_MARGIN), right, self.y(top))
        if self.placed[0][0].shape.kind == "pmos":
            self.canvas.box("pSD", left, self.y(BAR[0] - 0.2), right, self.y(top))


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

class Core:
    def __init__(self, canvas):
        self.canvas = canvas
        self.shapes = {}
        self.devices = {}
        for name, (drain, gate, source, kind, w, l, ng) in DEVICES.items():
            if kind not in ("nmos", "pmos"):
                continue
            self.devices[name] = Device(name, self.shape(kind, w, l, ng), drain, gate, source)
        self.tracks = []

    def shape(self, kind, w, l, ng):
        key = (kind, w, l, ng)
        if key not in self.shapes:
            self.shapes[key] = MosShape(self.canvas, kind, w, l, ng)
        return self.shapes[key]

    def track(self, net, bottom, width=TRACK):
        track = Track(net, bottom, bottom + width)
        self.tracks.append(track)
        return track

    def stack(self, nets, bottom):
        """Tracks one above the other from bottom, returned with their top edge."""
        found, edge = [], bottom
        for net in nets:
            found.append(self.track(net, edge))
            edge = found[-1].y2 + TRACK_SPACE
        return found, edge - TRACK_SPACE

    # bottom units ----------------------------------------------------------

    def array_positions(self, rows):
        shape = self.devices[rows[0][0]].shape
        count = len(rows[0]) + 2
        half = count // 2
        positions, x = [], 0.0
        for index in range(count):
            positions.append(x)
            x += shape.width + (CENTRE_GAP if index == half - 1 else GAP)
        total = x - GAP
        return [snap(position - total / 2) for position in positions], shape

    def array(self, rows, supply, bias, y):
        """Two rows of bottom units from y up. The lower row faces its gates down."""
        positions, shape = self.array_positions(rows)
        dummy = lambda: Device("dummy", shape, supply, supply, supply)
        drains = list(dict.fromkeys(self.devices[name].drain for name in rows[0]))

        supply_low = self.track(supply, y, SUPPLY_TRACK)
        bias_low = self.track(bias, supply_low.y2 + TRACK_SPACE)
        y_low = bias_low.y2 + GATE_CLEAR
        drains_low, edge = self.stack(drains, y_low + shape.height + DRAIN_CLEAR)
        drains_high, edge = self.stack(drains, edge + TRACK_SPACE)
        y_high = edge + DRAIN_CLEAR + shape.height
        bias_high = self.track(bias, y_high + GATE_CLEAR)
        supply_high = self.track(supply, bias_high.y2 + TRACK_SPACE, SUPPLY_TRACK)

        low = Row(self.canvas, y_low, False, [supply_low, bias_low, *drains_low])
        high = Row(self.canvas, y_high, True, [supply_high, bias_high, *drains_high])
        for row, names in ((low, rows[0]), (high, rows[1])):
            devices = [dummy(), *(self.devices[name] for name in names), dummy()]
            for device, x in zip(devices, positions):
                row.add(device, x)
            row.draw(gate_line=bias)
        check_centroids(rows, (low, high))
        return Array((low, high), (supply_low, supply_high), (bias_low, bias_high), drains_low + drains_high)

    # switches and cascodes ------------------------------------------------

    def columns(self, columns):
        widths = []
        for switches, cascode in columns:
            switch_width = sum(self.devices[name].shape.width for name in switches) + GAP * (len(switches) - 1)
            widths.append(max(switch_width, self.devices[cascode].shape.width))
        return widths

    def fill_columns(self, columns, centres, switch_row, cascode_row):
        """Switches side by side under the centre of their cascode, one column a branch."""
        for (names, cascode), centre in zip(columns, centres):
            devices = [self.devices[name] for name in names]
            x = centre - (sum(device.shape.width for device in devices) + GAP * (len(devices) - 1)) / 2
            for device in devices:
                switch_row.add(device, x)
                x += device.shape.width + GAP
            cascode_row.add(self.devices[cascode], centre - self.devices[cascode].shape.width / 2)

    def column_x(self, widths):
        width = max(widths)
        pitch = width + GAP
        total = pitch * len(widths) - GAP
        return [snap(-total / 2 + index * pitch + width / 2) for index in range(len(widths))]


def build(canvas):
    core = Core(canvas)
    d = core.devices

    # column grid shared by both halves
    widths = core.columns(NMOS_COLUMNS) + core.columns(PMOS_COLUMNS)
    centres = core.column_x([max(widths)] * len(NMOS_COLUMNS))

    # ---- NMOS half, from the bottom ------------------------------------------
    y = 0.0
    ring_bottom = (y, y + TAP)
    y += TAP + 0.6
    nmos = core.array(NMOS_ROWS, "VSS", "VBN", y)
    top_nmos = nmos.supplies[1].y2

    # substrate tap strip between the array and the switches
    y = top_nmos + 0.6
    tap_nmos = (y, y + TAP)
    y += TAP + 0.6

    # switch row, gates down
    switch_tracks, edge = core.stack(["ncb", "nrb", "DNSUM", "VDD", "DNB", "DN"], y)
    y_switch = edge + GATE_CLEAR
    switches = [name for column in NMOS_COLUMNS for name in column[0]]
    switch_height = max(d[name].shape.height for name in switches)
    segment_y = y_switch + switch_height + DRAIN_CLEAR
    segments = [core.track(d[column[1]].source, segment_y) for column in NMOS_COLUMNS]
    vbnc = core.track("VBNC", segment_y + TRACK + TRACK_SPACE)
    y_cascode = vbnc.y2 + GATE_CLEAR
    cascode_height = max(d[column[1]].shape.height for column in NMOS_COLUMNS)

    # channel shared by both cascode rows, level one near the NMOS side
    level_one = y_cascode + cascode_height + DRAIN_CLEAR
    vbn_top = core.track("VBN", level_one)
    vcp = core.track("VCP", level_one)
    vidle = core.track("VIDLE", level_one)
    ncd = core.track("ncd", level_one)
    ring_top = (vbn_top.y2 + 0.6, vbn_top.y2 + 0.6 + TAP)
    well = ring_top[1] + 1.0
    ntap_bottom = (well + 0.5, well + 0.5 + TAP)
    vbp = core.track("VBP", ntap_bottom[1] + 0.4)
    y_pcascode = vbp.y2 + DRAIN_CLEAR + max(d[column[1]].shape.height for column in PMOS_COLUMNS)

    switch_row = Row(canvas, y_switch, False, [*switch_tracks, *segments])
    cascode_row = Row(canvas, y_cascode, False, [*segments, vbnc, vbn_top, vcp, vidle, ncd, vbp])
    core.fill_columns(NMOS_COLUMNS, centres, switch_row, cascode_row)
    switch_row.draw()
    cascode_row.draw()

    # ---- PMOS half ----------------------------------------------------------
    pcascode_row = Row(canvas, y_pcascode, True, [vbn_top, vcp, vidle, vbp])
    vbpc = core.track("VBPC", y_pcascode + GATE_CLEAR)
    psegment_y = vbpc.y2 + TRACK_SPACE
    psegments = [core.track(d[column[1]].source, psegment_y) for column in PMOS_COLUMNS]
    pswitches = [name for column in PMOS_COLUMNS for name in column[0]]
    pswitch_height = max(d[name].shape.height for name in pswitches)
    y_pswitch = psegment_y + TRACK + DRAIN_CLEAR + pswitch_height
    pswitch_tracks, edge = core.stack(["UP", "UPB", "VSS", "UPSUM", "prb"], y_pswitch + GATE_CLEAR)
    pcascode_row.tracks.update({track.net: track for track in [vbpc, *psegments]})
    pswitch_row = Row(canvas, y_pswitch, True, [*psegments, *pswitch_tracks])
    core.fill_columns(PMOS_COLUMNS, centres, pswitch_row, pcascode_row)
    pcascode_row.draw()
    pswitch_row.draw()

    y = edge + 0.6
    tap_pmos = (y, y + TAP)
    y += TAP + 0.6
    pmos = core.array(PMOS_ROWS, "VDD", "VBP", y)
    top_pmos = pmos.supplies[1].y2
    ntap_top = (top_pmos + 0.6, top_pmos + 0.6 + TAP)

    # ---- risers -------------------------------------------------------------
    def find(tracks, net):
        return [track for track in tracks if track.net == net]

    left = [("VBN", [*nmos.biases, vbn_top]),
            ("nrb", find(nmos.drains + switch_tracks, "nrb")),
            ("DNSUM", find(nmos.drains + switch_tracks, "DNSUM")),
            ("VBP", [vbp, *pmos.biases]),
            ("prb", find(pmos.drains + pswitch_tracks, "prb"))]
    right = [("ncb", find(nmos.drains + switch_tracks, "ncb")),
             ("VDD", [*find(switch_tracks, "VDD"), pmos.supplies[0]]),
             ("VSS", [nmos.supplies[1], *find(pswitch_tracks, "VSS")]),
             ("UPSUM", find(pmos.drains + pswitch_tracks, "UPSUM")),
             ("ncd", [ncd]),
             ("VBP", [vbp])]
    content_left = min(span[0] for track in core.tracks for span in track.spans)
    content_right = max(span[1] for track in core.tracks for span in track.spans)
    columns = {}
    for side, risers, start, step in (("left", left, content_left - 1.0, -RISER_PITCH),
                                      ("right", right, content_right + 1.0, RISER_PITCH)):
        for index, (net, tracks) in enumerate(risers):
            columns[side, net] = start + step * index
            riser(canvas, net, columns[side, net], RISER, tracks)

    # ---- copy-stack resistor ------------------------------------------------
    # The body is longer than the switch and cascode rows are high, so it stands
    # beside the bottom array along the right side of the ptap ring, under the
    # risers of its own two nets.
    plus, minus, _, _, w, l, bends = DEVICES["XNCR"]
    resistor = Resistor(canvas, w, l, bends)
    x = columns["right", minus] - resistor.width / 2
    y = (ring_bottom[1] + tap_nmos[0] - resistor.bottom - resistor.top) / 2
    canvas.place(resistor.cell, x, y)
    for pad, net in zip(resistor.pads, (plus, minus)):
        column, track = columns["right", net], dict(right)[net][0]
        x1, y1, x2, y2 = pad[0] + x, pad[1] + y, pad[2] + x, pad[3] + y
        canvas.cuts("Via1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
        canvas.box("Metal2", min(x1, column - RISER / 2), y1, max(x2, column + RISER / 2), y2)
        canvas.box("Metal2", column - RISER / 2, y1, column + RISER / 2, track.y2)

    # supply spines through the centre gaps, on to the ring beside the port
    spines = {}
    for array, ring_side, port in ((nmos, ring_bottom, nmos.supplies[0]), (pmos, ntap_top, pmos.supplies[1])):
        spines[port.net] = riser(canvas, port.net, 0.0, SPINE, list(array.supplies))
        low, high = (ring_side[0] + 0.02, port.y1) if ring_side[0] < port.y1 else (port.y2, ring_side[1] - 0.02)
        canvas.box("Metal2", -SPINE / 2, low, SPINE / 2, high)
        canvas.cuts("Via1", -SPINE / 2 + 0.06, ring_side[0] + 0.08, SPINE / 2 - 0.06, ring_side[1] - 0.08)

    # ---- tracks -------------------------------------------------------------
    for track in core.tracks:
        if not track.spans:
            raise SystemExit(f"track {track.net} at y={track.y1} connects nothing")
        x1 = min(span[0] for span in track.spans) - 0.1
        x2 = max(span[1] for span in track.spans) + 0.1
        canvas.box("Metal3", x1, track.y1, x2, track.y2)
        fill_notches(canvas, track)

    # ---- taps and wells -----------------------------------------------------
    margin = 1.0 + RISER_PITCH * max(len(left), len(right)) + 0.6
    x_left, x_right = content_left - margin, content_right + margin
    ring(canvas, "ptap1", x_left, ring_bottom, ring_top, x_right, [tap_nmos])
    ring(canvas, "ntap1", x_left, ntap_bottom, ntap_top, x_right, [tap_pmos])
    canvas.box("NWell", x_left - 0.24, well, x_right + 0.24, ntap_top[1] + 0.24)

    # ---- ports --------------------------------------------------------------
    labels = {"VSS": (0.0, nmos.supplies[0].centre), "VDD": (0.0, pmos.supplies[1].centre)}
    for track in [vbn_top, vbp, vcp, vidle, vbnc, vbpc, *switch_tracks, *pswitch_tracks]:
        if track.net in PORTS and track.net not in labels:
            labels[track.net] = (mid(track), track.centre)
    for net in PORTS:
        canvas.text("Metal3", net, *labels[net])

    # ---- route resistance ---------------------------------------------------
    # Each unit's path is summed on its own, as its strips in parallel, the supply
    # track from the unit's centre to the port, and the spine for the row away
    # from the port. The current of other units in the shared track is left out.
    sheet = {}
    for groups, array in ((NMOS_GROUPS, nmos), (PMOS_GROUPS, pmos)):
        port = labels[array.supplies[0].net]
        near = next(track for track in array.supplies if track.centre == port[1])
        far = next(track for track in array.supplies if track is not near)
        vias = spines[near.net]
        spine = routes.series(routes.rectangle("Metal2", abs(far.centre - near.centre), SPINE),
                              routes.cuts("Via2", vias[near]), routes.cuts("Via2", vias[far]))
        for name, prefix in groups.items():
            paths = []
            for row, track in zip(array.rows, array.supplies):
                for device, x in row.placed:
                    if not device.name.startswith(prefix):
                        continue
                    strips = routes.parallel(*(routes.strap(*strip) for strip in device.route))
                    along = routes.rectangle("Metal3", abs(x + device.shape.width / 2 - port[0]), track.width)
                    paths.append(routes.series(strips, along, spine if track is far else 0.0))
            sheet[name] = routes.parallel(*paths)
    sheet["nmos_difference"] = routes.largest_difference(sheet[name] for name in NMOS_GROUPS)
    sheet["pmos_difference"] = routes.largest_difference(sheet[name] for name in PMOS_GROUPS)
    return sheet


def check_centroids(rows, placed_rows):
    """Every group of bottom units must share the centre of its array."""
    centres = {}
    for row in placed_rows:
        for device, x in row.placed:
            y = row.y(device.shape.height / 2)
            centres.setdefault(device.name.rstrip("0123456789"), []).append((x + device.shape.width / 2, y))
    groups = {prefix: points for prefix, points in centres.items()
              if any(name.startswith(prefix) for name in rows[0] + rows[1])}
    points = [point for group in groups.values() for point in group]
    middle = [sum(point[axis] for point in points) / len(points) for axis in (0, 1)]
    for prefix, group in groups.items():
        centre = [sum(point[axis] for point in group) / len(group) for axis in (0, 1)]
        if max(abs(centre[axis] - middle[axis]) for axis in (0, 1)) > 0.01:
            raise SystemExit(f"{prefix} units are centred at {centre[0]:.3f}, {centre[1]:.3f}, "
                             f"not at {middle[0]:.3f}, {middle[1]:.3f}")


def mid(track):
    return (min(span[0] for span in track.spans) + max(span[1] for span in track.spans)) / 2


def fill_notches(canvas, track):
    """Strips from both sides of a shared track can overlap in part, so the joint is covered in Metal2."""
    spans = sorted(set(track.spans))
    cluster = [spans[0]]
    for span in spans[1:] + [None]:
        if span is not None and span[0] < max(end for _, end in cluster) + 0.25:
            cluster.append(span)
            continue
        if len(cluster) > 1:
            canvas.box("Metal2", min(start for start, _ in cluster), track.y1 - 0.3,
                       max(end for _, end in cluster), track.y2 + 0.3)
        cluster = [span]


def riser(canvas, net, x, width, tracks):
    """A vertical Metal2 riser joining tracks of one net, returning the Via2 count at each."""
    for track in tracks:
        if track.net != net:
            raise SystemExit(f"riser {net} meets track {track.net}")
    canvas.box("Metal2", x - width / 2, min(track.y1 for track in tracks),
               x + width / 2, max(track.y2 for track in tracks))
    counts = {}
    for track in tracks:
        counts[track] = canvas.cuts("Via2", x - width / 2 + 0.01, track.y1 + 0.06,
                                    x + width / 2 - 0.01, track.y2 - 0.06)
        track.spans.append((x - width / 2, x + width / 2))
    return counts


def ring(canvas, name, x1, bottom, top, x2, strips):
    """A tap ring of four PCells with inner strips, all joined in drawn Activ and Metal1."""
    frame = [(x1, bottom[0], x2, bottom[1]), (x1, top[0], x2, top[1]),
             (x1, bottom[0], x1 + TAP, top[1]), (x2 - TAP, bottom[0], x2, top[1])]
    frame += [(x1, low, x2, high) for low, high in strips]

    # Pieces stop short of each other, because the contacts of abutting
    # PCells can come closer than Cnt.b
    join = 0.3
    pieces = frame[:2]
    pieces += [(x1, bottom[1] + join, x1 + TAP, top[0] - join), (x2 - TAP, bottom[1] + join, x2, top[0] - join)]
    pieces += [(x1 + TAP + join, low, x2 - TAP - join, high) for low, high in strips]
    for left, low, right, high in pieces:
        width, height = snap(right - left), snap(high - low)
        canvas.place(canvas.pcell(name, w=f"{width:.3f}u", l=f"{height:.3f}u"), left, low)
    for left, low, right, high in frame:
        canvas.box("Activ", left, low, right, high)
        canvas.box("Metal1", left + 0.02, low + 0.02, right - 0.02, high - 0.02)
        if name == "ptap1":
            canvas.box("pSD", left - 0.03, low - 0.03, right + 0.03, high + 0.03)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="draw cp_core")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/cp_core.gds"))
    parser.add_argument("--png", help="also write a picture of the layout")
    options = parser.parse_args()

    check_table(ROOT / "spice/cp_core.spice")
    canvas = Canvas("cp_core")
    sheet = build(canvas)

    gds = Path(options.gds)
    canvas.save(gds, options.png, height=860)
    with open(gds.parent / "cp_core_routes.txt", "w") as out:
        for name, value in sheet.items():
            out.write(f"{name} = {value:.4f}\n")
            print(f"{name} = {value:.4f} Ohm")
    print(f"wrote {gds}")
    if options.png:
        print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
