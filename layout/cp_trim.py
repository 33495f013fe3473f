# ------------------------------------------------------------------------------
# cp_trim.py : layout of the binary-weighted UP/DN trim
# ------------------------------------------------------------------------------

import argparse
import re
from pathlib import Path

from kit import BAR, BAR_CONT, GATE_METAL, Canvas, MosShape, schematic_devices, snap, write_png

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice/cp_trim.spice"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Legs left to right. The largest leg lies farthest from the switches, which
# keeps the tracks that cross the row few.
LEG_ORDER = (4, 3, 2, 1, 0)

# Switches right of the units, beside the sum-node pins on the right edge
NMOS_SWITCHES = ("XNS0", "XNS1", "XNS2", "XNS3", "XNS4", "XNSS")
PMOS_SWITCHES = ("XPS0", "XPS1", "XPS2", "XPS3", "XPS4", "XPSS")

# Code inverters, NMOS half then PMOS half in its own well
CODE_ROW = ("XIN0", "XIN1", "XIN2", "XIN3", "XIN4", "XINS", "well",
            "XIP0", "XIP1", "XIP2", "XIP3", "XIP4", "XIPS")

# Bands from the bottom. Gate lanes are listed from the rail inwards, drain
# lanes from the row outwards, and nets in a tuple share one lane.
BANDS = {
    "nmos": dict(rail="VSS", mirrored=False,
                 gate=("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "tsb", "VBN"),
                 drain=("nl0", "nl1", "nl2", "nl3", "nl4", ("nc", "DNSUM"))),
    "pmos": dict(rail="VDD", mirrored=True,
                 gate=("t4b", "t3b", "t2b", "t1b", "t0b", "tsb", "VBP"),
                 drain=("pl0", "pl1", "pl2", "pl3", "pl4", "pc", "UPSUM")),
    "code": dict(rail="VSS", mirrored=True,
                 gate=("TSIGN", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"),
                 drain=("t0b", "t1b", "t2b", "t3b", "t4b", "tsb")),
}

# Supply rails reached from each band, by the band that holds the rail. The
# code PMOS take VDD from the rail of the PMOS band below their drain lanes.
SUPPLIES = {"nmos": {"VSS": "nmos"}, "pmos": {"VDD": "pmos"}, "code": {"VSS": "code", "VDD": "pmos"}}

# Port labels, on the track of each kind that runs to the right edge
PORT_TRACKS = {**{f"TRIM{bit}": ("code", "gate") for bit in range(5)},
               "TSIGN": ("code", "gate"), "VBP": ("pmos", "gate"), "VBN": ("nmos", "gate"),
               "UPSUM": ("pmos", "drain"), "DNSUM": ("nmos", "drain"),
               "VDD": ("pmos", "rail"), "VSS": ("nmos", "rail")}

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------

STRIP         = 0.30      # Metal1 and Metal2 over source and drain fingers
GAP           = 0.80      # between devices
SPACERS       = {"switch": 1.40,      # end dummy to the first switch
                 "well": 3.00}        # code NMOS to code PMOS, room for the well edge
TRACK         = 0.60
TRACK_SPACE   = 0.40
RAIL          = 1.00      # tap, Metal2 and Metal3 rail
RAIL_CLEAR    = 0.60
GATE_CLEAR    = 1.00      # gate-side track edge to Activ
DRAIN_CLEAR   = 0.60
BAND_GAP      = 1.00      # between the drain lanes of the NMOS and PMOS bands
RISER         = 0.60
RISER_PITCH   = 1.20
RISER_CLEAR   = 2.00      # last device to the nearest riser
TAP_MARGIN    = 0.60      # tap beyond the row's Activ
WELL_MARGIN   = 0.70
EDGE          = 1.00      # outer shapes to the block edge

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
    """A rail, its gate lanes, one row and its drain lanes. A mirrored band has
    its rail on top and faces its gates up."""

    def __init__(self, name, rail, mirrored, gate, drain):
        self.name, self.rail_net, self.mirrored = name, rail, mirrored
        self.gate_lanes, self.drain_lanes = gate, drain
        self.sign = -1 if mirrored else 1
        self.gate, self.drain, self.supplies = {}, {}, {}

    def y(self, local):
        return self.edge + self.sign * local

    def target(self, net, side):
        if net in self.supplies:
            return self.supplies[net]
        return (self.gate if side == "gate" else self.drain)[net]

    def far(self, track):
        """Edge of a track away from the row."""
        return track.y2 if track.centre > self.edge else track.y1

    def build(self, bottom, height):
        """Rail, lanes and row from bottom up, returning the top."""
        items = [("rail", None), ("space", RAIL_CLEAR), *(("gate", lane) for lane in self.gate_lanes),
                 ("space", GATE_CLEAR), ("row", None), ("space", DRAIN_CLEAR),
                 *(("drain", lane) for lane in self.drain_lanes)]
        if self.mirrored:
            items.reverse()
        y, last = bottom, None
        for kind, lane in items:
            if kind == "rail":
                self.rail = Track(self.rail_net, y, y + RAIL)
                y += RAIL
            elif kind == "space":
                y += lane
            elif kind == "row":
                self.edge = y + height if self.mirrored else y
                y += height
            else:
                y += TRACK_SPACE if last in ("gate", "drain") else 0
                for net in lane if isinstance(lane, tuple) else (lane,):
                    (self.gate if kind == "gate" else self.drain)[net] = Track(net, y, y + TRACK)
                y += TRACK
            last = kind
        self.height = height
        return y

    def tracks(self):
        return [*self.gate.values(), *self.drain.values()]


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def draw_mos(canvas, band, shape, nets, x):
    drain, gate, source = nets
    canvas.place(shape.cell, x, band.edge, band.mirrored)
    box = lambda layer, x1, y1, x2, y2: canvas.box(layer, x + x1, band.y(y1), x + x2, band.y(y2))

    # source and drain strips, each on to its track or its supply rail
    for index, centre in enumerate(shape.strips):
        track = band.target(source if index % 2 == 0 else drain, "drain")
        left, right = x + centre - STRIP / 2, x + centre + STRIP / 2
        box("Metal1", centre - STRIP / 2, 0, centre + STRIP / 2, shape.height)
        canvas.cuts("Via1", left + 0.01, band.y(0.06), right - 0.01, band.y(shape.height - 0.06))
        reach = band.far(track)
        canvas.box("Metal2", left, min(band.y(0), band.y(shape.height), reach),
                   right, max(band.y(0), band.y(shape.height), reach))
        track.spans.append((left, right))
        if track.net not in band.supplies:
            canvas.cuts("Via2", left + 0.01, track.y1 + 0.06, right - 0.01, track.y2 - 0.06)

    # gate bar, reached below the drain strip
    stub = shape.strips[1]
    first, last = shape.gate_span
    box("GatPoly", first, BAR[0], last, BAR[1])
    canvas.cuts("Cont", x + first + 0.07, band.y(BAR_CONT[0]), x + last - 0.07, band.y(BAR_CONT[1]))
    box("Metal1", min(first, stub - 0.15), GATE_METAL[0], max(last, stub + 0.15), GATE_METAL[1])
    canvas.box("Via1", x + stub - 0.095, band.y(GATE_VIA - 0.095), x + stub + 0.095, band.y(GATE_VIA + 0.095))
    track = band.target(gate, "gate")
    canvas.box("Metal2", x + stub - 0.15, band.y(GATE_VIA + 0.145), x + stub + 0.15, band.far(track))
    track.spans.append((x + stub - 0.15, x + stub + 0.15))
    if track.net not in band.supplies:
        canvas.cuts("Via2", x + stub - 0.14, track.y1 + 0.06, x + stub + 0.14, track.y2 - 0.06)


def row_entries(canvas, devices, names, shapes):
    """Shapes and nets of a row. A dummy takes the size of the device named after
    the colon and has every terminal on the supply of its kind."""
    entries = []
    for entry in names:
        if entry in SPACERS:
            entries.append((entry, None, None))
            continue
        name = entry.split(":")[-1]
        drain, gate, source, kind, w, l, ng = devices[name]
        key = (kind, w, l, ng)
        if key not in shapes:
            shapes[key] = MosShape(canvas, kind, w, l, ng)
        supply = "VSS" if kind == "nmos" else "VDD"
        nets = (supply, supply, supply) if entry.startswith("dummy:") else (drain, gate, source)
        entries.append((entry, shapes[key], nets))
    return entries


def row_width(entries):
    width = -GAP
    for entry, shape, _ in entries:
        width += SPACERS[entry] - GAP if shape is None else shape.width + GAP
    return width


def draw_row(canvas, band, entries, right):
    x = right - row_width(entries)
    band.left = x
    runs, previous = [], None
    for entry, shape, nets in entries:
        if shape is None:
            x += SPACERS[entry] - GAP
            continue
        draw_mos(canvas, band, shape, nets, x)
        if shape.kind == "pmos":
            if previous != "pmos":
                runs.append([x, x])
            runs[-1][1] = x + shape.width
        previous = shape.kind
        x += shape.width + GAP
    band.right = x - GAP
    band.pmos_runs = runs

    # thick oxide over the row, the PMOS implant over their gate bars
    top = band.height + WELL_MARGIN
    canvas.box("ThickGateOx", band.left - WELL_MARGIN, band.y(-WELL_MARGIN), band.right + WELL_MARGIN, band.y(top))
    for run_left, run_right in runs:
        canvas.box("pSD", run_left - WELL_MARGIN, band.y(BAR[0] - 0.2), run_right + WELL_MARGIN, band.y(top))


def unit_row(devices, prefix, switches):
    units = []
    for leg in LEG_ORDER:
        names = [name for name in devices if re.fullmatch(rf"{prefix}{leg}_\d+", name)]
        units += sorted(names, key=lambda name: int(name.split("_")[1]))
    if len(units) != 31:
        raise SystemExit(f"{prefix}: {len(units)} units, not 31")
    dummy = f"dummy:{units[0]}"
    return (dummy, *units, dummy, "switch", *switches)


# ------------------------------------------------------------------------------
# Risers and rails
# ------------------------------------------------------------------------------

def riser(canvas, joined, x):
    """A Metal2 column at x through the tracks of one net, with Via2 on each."""
    canvas.box("Metal2", x - RISER / 2, min(t.y1 for t in joined), x + RISER / 2, max(t.y2 for t in joined))
    for track in joined:
        canvas.cuts("Via2", x - RISER / 2 + 0.01, track.y1 + 0.06, x + RISER / 2 - 0.01, track.y2 - 0.06)
        track.spans.append((x - RISER / 2, x + RISER / 2))


def draw_rail(canvas, band, block_left, block_right, limit):
    """Tap under the row, Metal2 over the tap and the stubs that land on it, and
    Metal3 across the block. The risers pass the rail where it has no Metal2."""
    rail = band.rail
    tap_left, tap_right = band.left - TAP_MARGIN, band.right + TAP_MARGIN
    tap = "ptap1" if band.rail_net == "VSS" else "ntap1"
    canvas.place(canvas.pcell(tap, w=f"{snap(tap_right - tap_left):g}u", l=f"{RAIL:g}u"), tap_left, rail.y1)
    canvas.cuts("Via1", tap_left + 0.3, rail.y1 + 0.12, tap_right - 0.3, rail.y2 - 0.12)
    inner = [span for span in rail.spans if span[1] < limit]
    metal_left = min(tap_left, *(span[0] for span in inner))
    metal_right = max(tap_right, *(span[1] for span in inner))
    canvas.box("Metal2", metal_left, rail.y1, metal_right, rail.y2)
    canvas.cuts("Via2", tap_left + 0.3, rail.y1 + 0.12, tap_right - 0.3, rail.y2 - 0.12)
    canvas.box("Metal3", block_left, rail.y1, block_right, rail.y2)
    return metal_right


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def schematic_ports(path):
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise SystemExit(f"{path.name}: no .subckt line")


def build(canvas):
    devices = schematic_devices(SCHEMATIC)
    ports = schematic_ports(SCHEMATIC)
    rows = {"nmos": unit_row(devices, "XNU", NMOS_SWITCHES),
            "pmos": unit_row(devices, "XPU", PMOS_SWITCHES),
            "code": CODE_ROW}
    placed = {entry.split(":")[-1] for row in rows.values() for entry in row if entry not in SPACERS}
    if placed != set(devices):
        raise SystemExit(f"placement and {SCHEMATIC.name} differ: {', '.join(sorted(placed ^ set(devices)))}")

    shapes = {}
    entries = {name: row_entries(canvas, devices, row, shapes) for name, row in rows.items()}
    bands = {name: Band(name, **BANDS[name]) for name in BANDS}

    # bands stacked from the VSS rail up
    y = 0.0
    for name, space in (("nmos", 0.0), ("pmos", BAND_GAP), ("code", RAIL_CLEAR)):
        height = max(shape.height for _, shape, _ in entries[name] if shape)
        y = bands[name].build(y + space, height)
    for name, band in bands.items():
        band.supplies = {net: bands[holder].rail for net, holder in SUPPLIES[name].items()}

    # rows flush right
    right = max(row_width(row) for row in entries.values())
    for name, band in bands.items():
        draw_row(canvas, band, entries[name], right)

    # risers right of the rows, one for each net with more than one track
    tracks = [track for band in bands.values() for track in band.tracks()]
    rails = [band.rail for band in bands.values()]
    joined = [net for net in dict.fromkeys(track.net for track in tracks + rails)
              if sum(track.net == net for track in tracks + rails) > 1]
    for index, net in enumerate(joined):
        riser(canvas, [track for track in tracks + rails if track.net == net],
              right + RISER_CLEAR + index * RISER_PITCH)
    block_left = snap(min(band.left for band in bands.values()) - TAP_MARGIN - EDGE)
    block_right = snap(right + RISER_CLEAR + (len(joined) - 1) * RISER_PITCH + RISER / 2 + EDGE)

    # port tracks run to the right edge
    labels = {}
    for net, (name, side) in PORT_TRACKS.items():
        band = bands[name]
        labels[net] = band.rail if side == "rail" else (band.gate if side == "gate" else band.drain)[net]
        labels[net].spans.append((block_right - 0.3, block_right))

    # tracks, apart from the other nets of their lane
    extents = {}
    for track in tracks:
        if not track.spans:
            raise SystemExit(f"track {track.net} at y={track.y1} connects nothing")
        x1 = min(span[0] for span in track.spans) - 0.1
        x2 = min(max(span[1] for span in track.spans) + 0.1, block_right)
        for net, (other_x1, other_x2) in extents.get(track.y1, {}).items():
            if x1 < other_x2 + TRACK_SPACE and other_x1 < x2 + TRACK_SPACE:
                raise SystemExit(f"{track.net} and {net} meet on their shared lane at y={track.y1}")
        extents.setdefault(track.y1, {})[track.net] = (x1, x2)
        canvas.box("Metal3", x1, track.y1, x2, track.y2)

    # rails, kept clear of the risers in Metal2
    for band in bands.values():
        metal_right = draw_rail(canvas, band, block_left, block_right, right + RISER_CLEAR / 2)
        if metal_right > right + RISER_CLEAR - RISER / 2 - 0.25:
            raise SystemExit(f"{band.rail_net} rail of the {band.name} band runs into the risers")

    # one NWell over the PMOS band, its tap and the code PMOS
    pmos, code = bands["pmos"], bands["code"]
    reach = 0.62 + 0.3
    canvas.box("NWell", pmos.left - TAP_MARGIN - 0.24, pmos.y(pmos.height + reach),
               pmos.right + TAP_MARGIN + 0.24, pmos.rail.y2 + 0.24)
    for run_left, run_right in code.pmos_runs:
        canvas.box("NWell", run_left - reach, pmos.rail.y1, run_right + reach, code.y(-reach))

    # ports, in the schematic's order
    if sorted(ports) != sorted(labels):
        raise SystemExit(f"ports of {SCHEMATIC.name} and the labels differ")
    for net in ports:
        canvas.text("Metal3", net, block_right - 0.3, labels[net].centre)
    return len(devices)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="draw cp_trim")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/cp_trim.gds"))
    parser.add_argument("--png", help="also write a picture of the layout, 600 px wide")
    options = parser.parse_args()

    canvas = Canvas("cp_trim")
    count = build(canvas)
    width, height = canvas.save(options.gds)
    print(f"wrote {options.gds}, {count} devices, {width:.2f} x {height:.2f} um")
    if options.png:
        write_png(options.gds, options.png, 600, round(600 * height / width))
        print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
