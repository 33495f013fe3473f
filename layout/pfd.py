# ------------------------------------------------------------------------------
# pfd.py : layout of the tristate phase-frequency detector
# ------------------------------------------------------------------------------

import argparse
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db

from kit import BAR, BAR_CONT, CUT_RULES, GATE_METAL, Canvas, MosShape, schematic_devices, snap, write_png

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice/pfd.spice"

# ------------------------------------------------------------------------------
# Halves and the reset section
# ------------------------------------------------------------------------------

# The UP half lies above the axis and the DN half is its mirror image below.
# Half nets are named without their up_ or dn_ prefix, and the nets of each
# side's own ports take the names below.
SIDES = {
    "up": {"REF": "IN", "refb": "inb", "UP": "OUT", "UPB": "OUTB"},
    "dn": {"FB": "IN", "fbb": "inb", "DN": "OUT", "DNB": "OUTB"},
}
SHARED = ("rstb", "VDD", "VSS")

# The one device that differs between the halves
VARIANT = "c3_n"

# Columns left to right, PMOS over NMOS
HALF_COLUMNS = (
    ("in_p", "in_n"),
    ("edge_p1", "edge_n1"), ("edge_p2", "edge_n2"),
    ("arm_p1", "arm_n1"), ("arm_p2", "arm_n2"),
    ("clr_p1", "clr_n1"), ("clr_p2", "clr_n2"),
    ("q_p1", "q_n1"), ("q_p2", "q_n2"), ("q_p3", "q_n3"),
    ("det_p", "det_n"),
    ("buf_p", "buf_n"),
    ("t1_p", "t1_n"), ("c1_p", "c1_n"),
    ("t2_p", "t2_n"), ("kc_p", "kc_n"), ("kt_p", "kt_n"), ("c2_p", "c2_n"),
    ("t3_p", "t3_n"), ("k3c_p", "k3c_n"), ("k3t_p", "k3t_n"), ("c3_p", "c3_n"),
)
RESET_COLUMNS = (
    ("Xrst_both_p1", "Xrst_both_n1"), ("Xrst_both_p2", "Xrst_both_n2"),
    ("Xrst_en_p1", "Xrst_en_n1"), ("Xrst_en_p2", "Xrst_en_n2"),
    ("Xrst_drv_p", "Xrst_drv_n"),
)
RESISTOR = "Xrst_r"
CAPACITOR = "Xrst_c"

# Nets that leave a half towards the axis, in Metal4 trunks through the reset
# section. rstb runs straight from half to half, each detect net stops on its
# track in the reset gate channel nearest its own half.
TRUNKS = ("rstb", "det")

# Port tracks, each run to the left or right edge
HALF_PORTS = {"IN": ("gate", "nmos", "left"), "OUT": ("drain", "pmos", "right"),
              "OUTB": ("drain", "pmos", "right")}
RESET_PORTS = {"EN": ("gate", "nmos", "left")}

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------

STRIP         = 0.30      # Metal1 and Metal2 over source and drain fingers
GAP           = 1.40      # between device columns
TRACK         = 0.60
TRACK_SPACE   = 0.40
RAIL          = 1.00      # tap, Metal2 and Metal3 rail
RAIL_CLEAR    = 0.60
GATE_CLEAR    = 1.00      # gate-side track edge to Activ
DRAIN_CLEAR   = 0.60
BAND_GAP      = 1.00      # between the NMOS and PMOS drain channels
RISER         = 0.60      # Metal4 riser and trunk
RISER_PITCH   = 1.00
TAP_MARGIN    = 0.60
WELL_MARGIN   = 0.70
SECTION_GAP   = 1.50      # between the rails of a half and of the reset section
STRAP         = 1.60      # Metal4 supply strap at each end
STRAP_CLEAR   = 1.50      # content to the first strap
EDGE          = 0.60      # outer strap to the block edge
RESISTOR_GAP  = 2.00      # last Activ to the rppd, and rppd to the MIM
MIM_CLEAR     = 0.65      # VSS rail to the MIM
MIM_REACH     = 1.90      # MIM edge to its top-plate landing
TAB           = 2.00      # TopMetal1 tab width

# gate via on the gate bar's Metal1, in the device's own y
GATE_VIA      = -0.46

# channel levels from the VSS rail up; a riser spans a range of them
LEVELS = {("rail", "VSS"): -1, ("gate", "nmos"): 0, ("drain", "nmos"): 1,
          ("drain", "pmos"): 2, ("gate", "pmos"): 3, ("rail", "VDD"): 4}
BELOW, ABOVE = -2, 5      # the section's lower and upper edges
FAR = 1e6                 # span of a track that runs to the edge
RAIL_OF = {"nmos": "VSS", "pmos": "VDD"}


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def generic(net, side):
    names = SIDES[side]
    if net in names:
        return names[net]
    if net.startswith(side + "_"):
        return net[len(side) + 1:]
    if net in SHARED:
        return net
    raise SystemExit(f"{net}: neither a net of the {side} half nor shared")


def read_halves(devices):
    """Both halves in half-net names. Every pair but the variant must agree in
    size and nets, so that one drawing serves both."""
    halves = {}
    for side in SIDES:
        prefix = f"X{side}_"
        halves[side] = {name[len(prefix):]: (*(generic(net, side) for net in device[:3]), *device[3:])
                        for name, device in devices.items() if name.startswith(prefix)}
    up, dn = halves["up"], halves["dn"]
    problems = [f"{role}: only in the {'UP' if role in up else 'DN'} half" for role in sorted(set(up) ^ set(dn))]
    for role in sorted(set(up) & set(dn)):
        if up[role][:3] != dn[role][:3]:
            problems.append(f"{role}: nets {' '.join(up[role][:3])} against {' '.join(dn[role][:3])}")
        elif role != VARIANT and up[role] != dn[role]:
            problems.append(f"{role}: sizes differ between the halves")
    if problems:
        raise SystemExit(f"{SCHEMATIC.name}: halves differ\n  " + "\n  ".join(problems))
    roles = {role for column in HALF_COLUMNS for role in column}
    if roles != set(up):
        raise SystemExit(f"placement and {SCHEMATIC.name} differ: {', '.join(sorted(roles ^ set(up)))}")
    return up, dn


def schematic_ports(path):
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise SystemExit(f"{path.name}: no .subckt line")


@contextmanager
def drawing_into(canvas, cell):
    """Draw into another cell. Cuts are remembered a cell at a time."""
    saved = canvas.top, canvas.placed_cuts
    canvas.top, canvas.placed_cuts = cell, {layer: {} for layer in CUT_RULES}
    try:
        yield
    finally:
        canvas.top, canvas.placed_cuts = saved


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

class Track:
    def __init__(self, net, side, kind):
        self.net, self.side, self.kind = net, side, kind
        self.spans = []
        self.lane = self.y1 = self.y2 = None

    @property
    def level(self):
        return LEVELS[self.side, self.kind]

    @property
    def centre(self):
        return (self.y1 + self.y2) / 2

    @property
    def extent(self):
        return min(x for x, _ in self.spans) - 0.1, max(x for _, x in self.spans) + 0.1


class Section:
    """NMOS and PMOS rows between a VSS rail below and a VDD rail above, each
    row with its gate channel towards its rail and its drain channel towards
    the other row. Devices may have variants, and the plan covers all of them."""

    def __init__(self, canvas, columns, variants, shapes, origin=0.0):
        self.variants = variants
        self.tracks, self.risers, self.extras = {}, {}, []
        self.shape_of = {}
        for role in {role for column in columns for role in column}:
            self.shape_of[role] = []
            for device in variants[role]:
                key = device[3:]
                if key not in shapes:
                    shapes[key] = MosShape(canvas, *key)
                self.shape_of[role].append(shapes[key])

        # columns from the origin, each as wide as its widest device
        x = origin
        self.placed = {}
        for column in columns:
            for role in column:
                self.placed[role] = x
            x += max(shape.width for role in column for shape in self.shape_of[role]) + GAP
        self.left, self.right = origin, x - GAP
        self.height = {kind: max(shape.height for options in self.shape_of.values()
                                 for shape in options if shape.kind == kind) for kind in RAIL_OF}

        for role, x in self.placed.items():
            for device, shape in zip(variants[role], self.shape_of[role]):
                for net, side, x1, x2, _ in mos_pins(shape, device[:3], x):
                    if side != "rail":
                        self.track(net, side, shape.kind).spans.append((x1, x2))

    def track(self, net, side, kind):
        key = (side, kind, net)
        if key not in self.tracks:
            self.tracks[key] = Track(net, side, kind)
        return self.tracks[key]

    # --------------------------------------------------------------------------
    # Risers and lanes
    # --------------------------------------------------------------------------

    def plan_risers(self, exits=None, forced=None, reserved=()):
        """A Metal4 riser for every net on more than one level. exits names the
        section edge a net must reach, forced fixes a riser's x, and reserved
        holds columns that the section's own risers keep away from."""
        exits, forced = exits or {}, forced or {}
        nets = {}
        for track in self.tracks.values():
            nets.setdefault(track.net, set()).add(track.level)
        for net, levels in nets.items():
            if net in RAIL_OF.values():
                levels.add(LEVELS["rail", net])
            if net in exits:
                levels.add(exits[net])
        taken = [(x, BELOW, ABOVE) for x in reserved]
        for net, x in forced.items():
            levels = nets[net]
            taken.append((x, min(levels), max(levels)))
            self.risers[net] = (x, min(levels), max(levels))
        pending = [net for net, levels in nets.items() if len(levels) > 1 and net not in forced]
        pending.sort(key=lambda net: (min(nets[net]) - max(nets[net]), net))
        for net in pending:
            low, high = min(nets[net]), max(nets[net])
            centres = [(x1 + x2) / 2 for track in self.tracks.values() if track.net == net
                       for x1, x2 in track.spans]
            start = snap(sum(centres) / len(centres))
            for step in range(4000):
                x = snap(start + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
                if all(abs(x - other) >= RISER_PITCH or high < other_low or other_high < low
                       for other, other_low, other_high in taken):
                    break
            else:
                raise SystemExit(f"{net}: no room for a riser")
            taken.append((x, low, high))
            self.risers[net] = (x, low, high)
        for net, (x, low, high) in self.risers.items():
            for track in self.tracks.values():
                if track.net == net and low <= track.level <= high:
                    track.spans.append((x - RISER / 2, x + RISER / 2))

    def extend(self, ports):
        for net, (side, kind, edge) in ports.items():
            self.track(net, side, kind).spans.append((-FAR, -FAR) if edge == "left" else (FAR, FAR))

    def plan_lanes(self):
        """Left-edge packing, lane 0 nearest the row."""
        self.lanes = {}
        for level in range(4):
            ends = []
            for track in sorted((t for t in self.tracks.values() if t.level == level),
                                key=lambda t: (t.extent[0], t.net)):
                start, end = track.extent
                for lane, last in enumerate(ends):
                    if last + TRACK_SPACE <= start:
                        break
                else:
                    lane = len(ends)
                    ends.append(None)
                ends[lane] = end
                track.lane = lane
            self.lanes[level] = len(ends)

    def plan_heights(self):
        pitch = TRACK + TRACK_SPACE
        span = lambda level: self.lanes[level] * pitch - TRACK_SPACE if self.lanes[level] else 0.0
        y = RAIL + RAIL_CLEAR
        starts = {0: y}
        self.edge = {"nmos": y + span(0) + GATE_CLEAR}
        starts[1] = self.edge["nmos"] + self.height["nmos"] + DRAIN_CLEAR
        starts[2] = starts[1] + span(1) + BAND_GAP
        self.edge["pmos"] = starts[2] + span(2) + DRAIN_CLEAR + self.height["pmos"]
        starts[3] = self.edge["pmos"] + GATE_CLEAR
        top = starts[3] + span(3) + RAIL_CLEAR
        self.rails = {"VSS": (0.0, RAIL), "VDD": (top, top + RAIL)}
        self.top = top + RAIL
        self.middle = starts[2] - BAND_GAP / 2
        for track in self.tracks.values():
            level = track.level
            # lane 0 nearest the row on every level
            index = self.lanes[level] - 1 - track.lane if level in (0, 2) else track.lane
            track.y1 = snap(starts[level] + index * pitch)
            track.y2 = snap(track.y1 + TRACK)

    def level_span(self, net, level):
        if level == BELOW:
            return 0.0, 0.0
        if level == ABOVE:
            return self.top, self.top
        if level in (-1, 4):
            rail = "VSS" if level < 0 else "VDD"
            return self.rails[rail] if net == rail else None
        tracks = [t for t in self.tracks.values() if t.net == net and t.level == level]
        return (tracks[0].y1, tracks[0].y2) if tracks else None

    @property
    def content(self):
        xs = [x for track in self.tracks.values() for span in track.spans for x in span if abs(x) < FAR]
        return min(self.left, *xs), max(self.right, *xs, *self.extras)

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def target(self, net, side, kind):
        if side == "rail":
            y1, y2 = self.rails[RAIL_OF[kind]]
            return y1, y2, True
        track = self.tracks[side, kind, net]
        return track.y1, track.y2, False

    def row(self, kind):
        return (self.edge[kind], 1) if kind == "nmos" else (self.edge[kind], -1)

    def draw(self, canvas, choice, block_left, block_right):
        for role, x in self.placed.items():
            index = choice.get(role, 0)
            self.draw_mos(canvas, self.shape_of[role][index], self.variants[role][index][:3], x)

        # tracks
        for track in self.tracks.values():
            x1, x2 = track.extent
            canvas.box("Metal3", max(x1, block_left), track.y1, min(x2, block_right), track.y2)

        # risers, with Via3 on each track or rail of their own net
        for net, (x, low, high) in self.risers.items():
            spans = {level: self.level_span(net, level) for level in range(low, high + 1)}
            spans = {level: span for level, span in spans.items() if span}
            canvas.box("Metal4", x - RISER / 2, min(y for y, _ in spans.values()),
                       x + RISER / 2, max(y for _, y in spans.values()))
            for level, (y1, y2) in spans.items():
                if level in (BELOW, ABOVE):
                    continue
                margin = 0.12 if level in (-1, 4) else 0.06
                canvas.cuts("Via3", x - RISER / 2 + 0.01, y1 + margin, x + RISER / 2 - 0.01, y2 - margin)

        # rails, oxide, implant and well
        for kind, rail_net in RAIL_OF.items():
            y1, y2 = self.rails[rail_net]
            tap_left, tap_right = self.left - TAP_MARGIN, self.right + TAP_MARGIN
            tap = "ptap1" if kind == "nmos" else "ntap1"
            canvas.place(canvas.pcell(tap, w=f"{snap(tap_right - tap_left):g}u", l=f"{RAIL:g}u"), tap_left, y1)
            canvas.cuts("Via1", tap_left + 0.3, y1 + 0.12, tap_right - 0.3, y2 - 0.12)
            canvas.box("Metal2", block_left, y1, block_right, y2)
            canvas.cuts("Via2", block_left + 0.3, y1 + 0.12, block_right - 0.3, y2 - 0.12)
            canvas.box("Metal3", block_left, y1, block_right, y2)

            edge, sign = self.row(kind)
            canvas.box("ThickGateOx", self.left - WELL_MARGIN, edge - sign * WELL_MARGIN,
                       self.right + WELL_MARGIN, edge + sign * (self.height[kind] + WELL_MARGIN))
        edge, _ = self.row("pmos")
        canvas.box("pSD", self.left - WELL_MARGIN, edge - BAR[0] + 0.2,
                   self.right + WELL_MARGIN, edge - self.height["pmos"] - WELL_MARGIN)
        canvas.box("NWell", self.left - TAP_MARGIN - 0.24, edge - self.height["pmos"] - 0.62 - 0.3,
                   self.right + TAP_MARGIN + 0.24, self.rails["VDD"][1] + 0.24)

    def draw_mos(self, canvas, shape, nets, x):
        edge, sign = self.row(shape.kind)
        y = lambda local: edge + sign * local
        box = lambda layer, x1, y1, x2, y2: canvas.box(layer, x + x1, y(y1), x + x2, y(y2))
        canvas.place(shape.cell, x, edge, sign < 0)

        for net, side, left, right, what in mos_pins(shape, nets, x):
            y1, y2, rail = self.target(net, side, shape.kind)
            far = y2 if y1 > edge else y1
            if what == "gate":
                # gate bar, reached beyond the row in line with the first drain strip
                stub = shape.strips[1]
                first, last = shape.gate_span
                box("GatPoly", first, BAR[0], last, BAR[1])
                canvas.cuts("Cont", x + first + 0.07, min(y(BAR_CONT[0]), y(BAR_CONT[1])),
                            x + last - 0.07, max(y(BAR_CONT[0]), y(BAR_CONT[1])))
                box("Metal1", min(first, stub - 0.15), GATE_METAL[0], max(last, stub + 0.15), GATE_METAL[1])
                box("Via1", stub - 0.095, GATE_VIA - 0.095, stub + 0.095, GATE_VIA + 0.095)
                canvas.box("Metal2", left, y(GATE_VIA + 0.145), right, far)
            else:
                centre = (left + right) / 2 - x
                box("Metal1", centre - STRIP / 2, 0, centre + STRIP / 2, shape.height)
                canvas.cuts("Via1", left + 0.01, min(y(0.06), y(shape.height - 0.06)),
                            right - 0.01, max(y(0.06), y(shape.height - 0.06)))
                canvas.box("Metal2", left, min(y(0), y(shape.height), far), right, max(y(0), y(shape.height), far))
            if not rail:
                canvas.cuts("Via2", left + 0.01, y1 + 0.06, right - 0.01, y2 - 0.06)


def mos_pins(shape, nets, x):
    """Strips, then the gate stub: net, side, x span and what is drawn."""
    drain, gate, source = nets
    rail = RAIL_OF[shape.kind]
    pins = []
    for index, centre in enumerate(shape.strips):
        net = source if index % 2 == 0 else drain
        pins.append((net, "rail" if net == rail else "drain", x + centre - STRIP / 2, x + centre + STRIP / 2, "strip"))
    stub = x + shape.strips[1]
    pins.append((gate, "rail" if gate == rail else "gate", stub - 0.15, stub + 0.15, "gate"))
    return pins


# ------------------------------------------------------------------------------
# Reset delay: rppd and MIM right of the reset rows
# ------------------------------------------------------------------------------

class Delay:
    """The rppd lies along the NMOS row, its near head on the drain channel and
    its far head on the gate channel. The MIM sits on the VSS rail beyond it,
    its top plate tabbed on to the gate-channel track of the far head's net."""

    def __init__(self, canvas, section, resistor, capacitor):
        plus, minus, bulk, _, w, l, bends = resistor
        top, bottom, _, _, cap_w, cap_l, _ = capacitor
        if bends != 0 or bulk != "VSS":
            raise SystemExit(f"{RESISTOR}: drawn straight (b=0) over VSS, not b={bends} over {bulk}")
        if bottom != "VSS" or top not in (plus, minus):
            raise SystemExit(f"{CAPACITOR}: plates on {top} and {bottom}, not on the resistor and VSS")
        self.near, self.far = (minus, plus) if top == plus else (plus, minus)
        self.cap_w, self.cap_l = cap_w, cap_l

        # one straight PCell turned along the row
        self.cell = canvas.pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0")
        frame = self.cell.dbbox()
        self.trans = db.DTrans(db.DTrans.R90, db.DVector(snap(section.right + RESISTOR_GAP + frame.top), 0))
        heads = [self.trans * box for box in
                 (polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in canvas.region(self.cell, "Metal1").each())]
        if len(heads) != 2:
            raise SystemExit("rppd: unexpected PCell geometry")
        self.heads = dict(zip((self.far, self.near), sorted(heads, key=lambda box: box.left)))
        self.body = (self.trans * frame).bottom, (self.trans * frame).top

        # MIM, then its landing
        self.cap_x = snap((self.trans * frame).right + RESISTOR_GAP + 0.6)
        self.landing = snap(self.cap_x + cap_w + MIM_REACH)
        for net, side in ((self.near, "drain"), (self.far, "gate")):
            head = self.heads[net]
            section.track(net, side, "nmos").spans.append((head.left, head.right))
        section.track(self.far, "gate", "nmos").spans.append((self.landing - 0.3, self.landing + 0.3))
        section.extras.append(self.landing + 0.21 + 0.6)
        self.section = section

    def draw(self, canvas):
        section = self.section
        edge, _ = section.row("nmos")
        low, high = self.body
        dy = snap(edge + section.height["nmos"] / 2 - (low + high) / 2)
        canvas.top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(db.DVector(0, dy)) * self.trans))

        # heads on to their tracks
        for net, side in ((self.near, "drain"), (self.far, "gate")):
            head = self.heads[net]
            track = section.tracks[side, "nmos", net]
            x1, x2, y1, y2 = head.left, head.right, head.bottom + dy, head.top + dy
            middle = (y1 + y2) / 2
            canvas.box("Via1", (x1 + x2) / 2 - 0.095, middle - 0.095, (x1 + x2) / 2 + 0.095, middle + 0.095)
            canvas.box("Metal2", x1, min(y1, track.y1), x2, max(y2, track.y2))
            canvas.cuts("Via2", x1 + 0.01, track.y1 + 0.06, x2 - 0.01, track.y2 - 0.06)

        # MIM above the rail, its bottom plate stacked down on to the rail
        rail_low, rail_high = section.rails["VSS"]
        x, y, w, l = self.cap_x, rail_high + MIM_CLEAR, self.cap_w, self.cap_l
        canvas.place(canvas.pcell("cmim", w=f"{w:g}u", l=f"{l:g}u"), x, y)
        canvas.box("Metal5", x - 0.6, rail_low, x + w + 0.6, y)
        canvas.box("Metal4", x, rail_low, x + w, rail_high)
        for layer in ("Via3", "Via4"):
            canvas.cuts(layer, x + 0.1, rail_low + 0.1, x + w - 0.1, rail_high - 0.1)

        # top plate tab and its landing on the track
        track = section.tracks["gate", "nmos", self.far]
        middle = track.centre
        canvas.box("TopMetal1", x + 0.37, min(y + 0.37, middle - TAB / 2),
                   self.landing + 0.21 + 0.6, max(y + l - 0.37, middle + TAB / 2))
        land = self.landing
        canvas.box("TopVia1", land - 0.21, middle - 0.21, land + 0.21, middle + 0.21)
        canvas.box("Metal5", land - 0.31, middle - 0.31, land + 0.31, middle + 0.31)
        canvas.box("Via4", land - 0.095, middle - 0.095, land + 0.095, middle + 0.095)
        canvas.box("Metal4", land - 0.3, middle - 0.3, land + 0.3, middle + 0.3)
        canvas.box("Via3", land - 0.095, middle - 0.095, land + 0.095, middle + 0.095)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def plan(canvas, devices):
    up, dn = read_halves(devices)
    reset = {name: device for name, device in devices.items() if name.startswith("Xrst_")}
    drawn = {role for column in RESET_COLUMNS for role in column} | {RESISTOR, CAPACITOR}
    if drawn != set(reset):
        raise SystemExit(f"placement and {SCHEMATIC.name} differ: {', '.join(sorted(drawn ^ set(reset)))}")
    others = set(devices) - set(reset) - {f"X{side}_{role}" for side in SIDES for role in up}
    if others:
        raise SystemExit(f"{SCHEMATIC.name}: {', '.join(sorted(others))} belong to no section")

    # one half for both, the variant in both sizes
    shapes = {}
    variants = {role: [up[role]] if up[role] == dn[role] else [up[role], dn[role]] for role in up}
    half = Section(canvas, HALF_COLUMNS, variants, shapes)
    half.plan_risers(exits={net: BELOW for net in TRUNKS})
    half.extend(HALF_PORTS)
    half.plan_lanes()
    half.plan_heights()

    # reset rows centred between the trunks, the delay to their right
    trunks = {net: half.risers[net][0] for net in TRUNKS}
    singles = {name: [device] for name, device in reset.items() if name not in (RESISTOR, CAPACITOR)}
    width = Section(canvas, RESET_COLUMNS, singles, shapes).right
    origin = snap(sum(trunks.values()) / len(trunks) - width / 2)
    middle = Section(canvas, RESET_COLUMNS, singles, shapes, origin)
    delay = Delay(canvas, middle, reset[RESISTOR], reset[CAPACITOR])
    for net, level in (("up_det", ("gate", "pmos")), ("dn_det", ("gate", "nmos"))):
        middle.track(net, *level).spans.append((trunks["det"] - RISER / 2, trunks["det"] + RISER / 2))
    middle.plan_risers(forced={"rstb": trunks["rstb"]}, reserved=list(trunks.values()))
    middle.extend(RESET_PORTS)
    middle.plan_lanes()
    middle.plan_heights()
    return half, variants, middle, delay, trunks


def build(canvas):
    devices = schematic_devices(SCHEMATIC)
    half, variants, middle, delay, trunks = plan(canvas, devices)

    # halves clear of the reset section, whose band gap lies on the axis
    offset = snap(max(middle.top - middle.middle, middle.middle) + SECTION_GAP)
    shift = -snap(middle.middle)
    to_top = {"up": lambda y: offset + y, "dn": lambda y: -offset - y, "reset": lambda y: y + shift}

    # straps beyond the content at both ends, VSS inside
    left = min(half.content[0], middle.content[0])
    right = max(half.content[1], middle.content[1])
    straps = {}
    for end, sign in (("left", -1), ("right", 1)):
        inner = (left if sign < 0 else right) + sign * (STRAP_CLEAR + STRAP / 2)
        straps[end] = {"VSS": snap(inner), "VDD": snap(inner + sign * (STRAP + 0.6))}
    block_left = snap(straps["left"]["VDD"] - STRAP / 2 - EDGE)
    block_right = snap(straps["right"]["VDD"] + STRAP / 2 + EDGE)

    # sections
    cells = {}
    for side, choice in (("up", {}), ("dn", {VARIANT: len(variants[VARIANT]) - 1})):
        cells[side] = canvas.layout.create_cell(f"pfd_{side}")
        with drawing_into(canvas, cells[side]):
            half.draw(canvas, choice, block_left, block_right)
    cells["reset"] = canvas.layout.create_cell("pfd_reset")
    with drawing_into(canvas, cells["reset"]):
        middle.draw(canvas, {}, block_left, block_right)
        delay.draw(canvas)
    canvas.place(cells["up"], 0, offset)
    canvas.place(cells["dn"], 0, -offset, mirrored=True)
    canvas.place(cells["reset"], 0, shift)

    # trunks: rstb from half to half, each detect net into the reset gate channel nearest its half
    x = trunks["rstb"]
    canvas.box("Metal4", x - RISER / 2, -offset, x + RISER / 2, offset)
    x = trunks["det"]
    for net, side, level in (("up_det", "up", ("gate", "pmos")), ("dn_det", "dn", ("gate", "nmos"))):
        track = middle.tracks[(*level, net)]
        y1, y2 = to_top["reset"](track.y1), to_top["reset"](track.y2)
        edge = to_top[side](0.0)
        canvas.box("Metal4", x - RISER / 2, min(y1, edge), x + RISER / 2, max(y2, edge))
        canvas.cuts("Via3", x - RISER / 2 + 0.01, y1 + 0.06, x + RISER / 2 - 0.01, y2 - 0.06)

    # supply straps
    rails = {net: [tuple(sorted(map(to_top[part], section.rails[net])))
                   for part, section in (("up", half), ("dn", half), ("reset", middle))] for net in RAIL_OF.values()}
    bottom, top = to_top["dn"](half.top), to_top["up"](half.top)
    for end in straps.values():
        for net, x in end.items():
            canvas.box("Metal4", x - STRAP / 2, bottom, x + STRAP / 2, top)
            for y1, y2 in rails[net]:
                canvas.cuts("Via3", x - STRAP / 2 + 0.1, y1 + 0.12, x + STRAP / 2 - 0.1, y2 - 0.12)

    # port labels
    labels = {}
    for side, names in SIDES.items():
        for port, net in names.items():
            if net in HALF_PORTS:
                kind_side, kind, edge = HALF_PORTS[net]
                track = half.tracks[kind_side, kind, net]
                labels[port] = (edge, to_top[side](track.centre))
    for net, (kind_side, kind, edge) in RESET_PORTS.items():
        labels[net] = (edge, to_top["reset"](middle.tracks[kind_side, kind, net].centre))
    for net in RAIL_OF.values():
        labels[net] = ("left", to_top["up"](sum(half.rails[net]) / 2))
    ports = schematic_ports(SCHEMATIC)
    if sorted(ports) != sorted(labels):
        raise SystemExit(f"ports of {SCHEMATIC.name} and the labels differ")
    for net in ports:
        edge, y = labels[net]
        canvas.text("Metal3", net, block_left + 0.3 if edge == "left" else block_right - 0.3, y)
    return len(devices), labels


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="draw pfd")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/pfd.gds"))
    parser.add_argument("--png", help="also write a picture of the layout, 500 px high")
    options = parser.parse_args()

    canvas = Canvas("pfd")
    count, labels = build(canvas)
    width, height = canvas.save(options.gds)
    print(f"wrote {options.gds}, {count} devices, {width:.2f} x {height:.2f} um")
    if options.png:
        write_png(options.gds, options.png, round(500 * width / height), 500)
        print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
