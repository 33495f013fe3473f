# ------------------------------------------------------------------------------
# cp_top.py : walltowall_cp macro, six drawn blocks strapped together
# ------------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import klayout.db as db

from kit import LAYERS, Canvas, snap

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# West column, bottom up: cp_trim, cp_bias and pfd, with their ports towards
# the channel to cp_core (the pfd's inputs face the west edge). East of
# cp_core: the filter, turned so that its VCP port is on top, and cp_buffer
# above it. The VCP pin strap runs between the two to the east edge, where
# the VCO strip is kept free.

EDGE          = 3.00      # blocks to the west edge
LANE_GAP      = 7.50      # cp_trim to cp_bias, room for four Metal3 lanes
BLOCK_GAP     = 3.00
WEST_CHANNEL  = 26.00     # cp_bias to cp_core
EAST_CHANNEL  = 15.00     # cp_core to cp_buffer and the filter
FILTER_FLOOR  = 2.00      # the filter's VSS side overlaps the VSS bus
PIN_GAP       = 4.10      # filter to cp_buffer, room for the VCP pin strap
VCO_STRIP     = 60.00
BUS           = 6.00      # VSS along the bottom, VDD along the top
TRUNK         = 3.00
WIRE          = 0.60
PITCH         = 1.00

# Lanes under cp_bias, as offsets from the top of cp_trim
LANES = {"DNSUM": 1.67, "UPSUM": 2.87, "EN": 4.07, "bias": 5.27}

# cp_core is reached on Metal4 from above. Its VCP leaves the port downwards
# to this row of the core's own y, because VIDLE leaves on the port's row.
VCP_ROW = 63.0

# The sum nodes reach their tracks on rows of their own, in the core's own x
# and y. On its port row, UPSUM would run beside UPB and DNSUM beside DNB, and
# each switch edge coupled into a sum node adds to the net charge (5 fC at fast).
SUM_ROWS = {"UPSUM": (93.0, 20.0), "DNSUM": (39.8, -48.6)}

# Rows over cp_core, in its own y, where RDY, EN and IBUF cross to cp_buffer
CROSSINGS = {"RDY": 112.0, "EN": 116.0, "IBUF": 120.0}

# Metal2 tracks of the channels, west to east
WEST_TRACKS = ("IREF", "VBP", "DNSUM", "UPSUM", "EN", "VBNC", "VBPC", "IBUF", "RDY",
               "DN", "DNB", "UP", "UPB")
EAST_TRACKS = ("VIDLE", "RDY", "IBUF", "EN")

# Ports of cp_core, by the macro's net, and the block's own name where it differs
CORE_PORTS = {"IREF": "VBN", "VBNC": "VBNC", "VBP": "VBP", "VBPC": "VBPC", "DNSUM": "DNSUM",
              "UPSUM": "UPSUM", "DN": "DN", "DNB": "DNB", "UP": "UP", "UPB": "UPB"}
BIAS_PORTS = {"IREF": "VBN", "VBNC": "VBNC", "VBP": "VBP", "VBPC": "VBPC", "IBUF": "IBUF",
              "RDY": "RDY", "EN": "EN"}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

#          direction  use
PINS = {
    "REF":   ("INPUT",  "SIGNAL"),
    "FB":    ("INPUT",  "SIGNAL"),
    "EN":    ("INPUT",  "SIGNAL"),
    "IREF":  ("INPUT",  "ANALOG"),
    "TRIM0": ("INPUT",  "SIGNAL"),
    "TRIM1": ("INPUT",  "SIGNAL"),
    "TRIM2": ("INPUT",  "SIGNAL"),
    "TRIM3": ("INPUT",  "SIGNAL"),
    "TRIM4": ("INPUT",  "SIGNAL"),
    "TSIGN": ("INPUT",  "SIGNAL"),
    "VCP":   ("OUTPUT", "ANALOG"),
    "VDD":   ("INOUT",  "POWER"),
    "VSS":   ("INOUT",  "GROUND"),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS   = {("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}


# ------------------------------------------------------------------------------
# Blocks and straps
# ------------------------------------------------------------------------------

class Block:
    """A leaf GDS placed once, with its labelled Metal3 port tracks."""

    def __init__(self, canvas, name, folder, turn):
        source = db.Layout()
        source.read(str(Path(folder) / f"{name}.gds"))
        leaf = source.cell(name)
        if leaf is None:
            raise SystemExit(f"{folder}/{name}.gds holds no cell {name}")
        self.canvas, self.name, self.turn = canvas, name, turn
        self.cell = canvas.layout.create_cell(name)
        self.cell.copy_tree(leaf)
        self.outline = leaf.dbbox()
        metal = db.Region(leaf.begin_shapes_rec(source.find_layer(*LAYERS["Metal3"]))).merged()
        self.local = {}
        for shape in leaf.shapes(source.find_layer(*LAYERS["Metal3.text"])).each():
            under = [polygon.bbox() for polygon in metal.each() if polygon.inside(shape.text.position())]
            if len(under) != 1:
                raise SystemExit(f"{name}: the label {shape.text_string} is on no single Metal3 track")
            self.local[shape.text_string] = under[0].to_dtype(source.dbu)

    def place(self, left, bottom):
        turned = self.outline.transformed(db.DTrans(self.turn, db.DVector()))
        self.trans = db.DTrans(self.turn, db.DVector(snap(left - turned.left), snap(bottom - turned.bottom)))
        self.canvas.top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        self.box = self.outline.transformed(self.trans)
        return self

    def port(self, name):
        return self.local[name].transformed(self.trans)

    def mid(self, name):
        return snap(self.port(name).center().y)

    def at(self, y):
        """The macro's y of a height in the block's own y."""
        return snap(self.trans.disp.y + y)

    def x_at(self, x):
        return snap(self.trans.disp.x + x)


class Straps:
    def __init__(self, canvas):
        self.canvas = canvas
        self.pins = {}

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1, y1, x2, y2)

    def across(self, layer, x1, x2, y, width=WIRE):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def along(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def via(self, low, high, x1, y1, x2, y2):
        """Cuts from one metal to another over a box, with a pad on every metal between."""
        order = ("Metal2", "Metal3", "Metal4")
        stack = order[order.index(low):order.index(high) + 1]
        for metal in stack:
            self.box(metal, x1, y1, x2, y2)
        for lower, upper in zip(stack, stack[1:]):
            self.canvas.cuts(CUTS[lower, upper], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)

    def dot(self, low, high, x, y):
        self.via(low, high, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)

    def rail(self, box):
        self.via("Metal3", "Metal4", box.left, box.bottom, box.right, box.top)

    def pin(self, net, layer, x1, y1, x2, y2):
        box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.pins.setdefault(net, []).append((layer, box))
        self.canvas.text(layer, net, box.center().x, box.center().y)


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def build(canvas, folder):
    straps = Straps(canvas)
    turn = db.DTrans

    # ---- placement ----
    trim = Block(canvas, "cp_trim", folder, turn.M90).place(EDGE, EDGE)
    bias = Block(canvas, "cp_bias", folder, turn.M90).place(EDGE, trim.box.top + LANE_GAP)
    pfd = Block(canvas, "pfd", folder, turn.R0)
    pfd.place(bias.box.right - pfd.outline.width(), bias.box.top + BLOCK_GAP)
    core_left = bias.box.right + WEST_CHANNEL
    core = Block(canvas, "cp_core", folder, turn.R0)
    east = core_left + core.outline.width() + EAST_CHANNEL
    filter_ = Block(canvas, "cp_filter", folder, turn.R270).place(east, FILTER_FLOOR)
    buffer = Block(canvas, "cp_buffer", folder, turn.R0).place(east, filter_.box.top + PIN_GAP)
    vcp_y = buffer.mid("INP")
    core.place(core_left, vcp_y - VCP_ROW + core.outline.bottom)

    width = snap(max(buffer.box.right, filter_.box.right) + VCO_STRIP)
    height = snap(max(pfd.box.top + BLOCK_GAP, buffer.port("VDD").top + 1.0) + BUS)
    lanes = {net: snap(trim.box.top + offset) for net, offset in LANES.items()}

    # ---- supply buses ----
    straps.box("Metal4", 0, 0, width, BUS)
    straps.box("Metal4", 0, height - BUS, width, height)
    straps.pin("VSS", "Metal4", 0, 0, width, BUS)
    straps.pin("VDD", "Metal4", 0, height - BUS, width, height)
    straps.rail(trim.port("VSS"))

    # ---- west trunks ----
    # VSS up from the bottom bus and VDD down from the top one, side by side.
    # The unlabelled top rail of cp_trim is the VSS of its code inverters.
    west_vss = snap(bias.box.right + 1.4)
    west_vdd = west_vss + TRUNK + 1.0
    trim_vdd, bias_vss, bias_vdd = trim.port("VDD"), bias.port("VSS"), bias.port("VDD")
    pfd_vss, pfd_vdd = pfd.port("VSS"), pfd.port("VDD")
    straps.box("Metal4", west_vss, 0, west_vss + TRUNK, pfd_vss.top)
    straps.box("Metal4", west_vdd, trim_vdd.bottom - 1.0, west_vdd + TRUNK, height)
    straps.via("Metal3", "Metal4", west_vss, trim.box.top - 1.0, west_vss + TRUNK, trim.box.top)
    straps.via("Metal3", "Metal4", west_vdd, trim_vdd.bottom, west_vdd + TRUNK, trim_vdd.top)
    for rail, trunk in ((bias_vss, west_vss), (bias_vdd, west_vdd), (pfd_vss, west_vss), (pfd_vdd, west_vdd)):
        straps.box("Metal3", rail.right, rail.bottom, trunk + TRUNK, rail.top)
        straps.via("Metal3", "Metal4", trunk, rail.bottom, trunk + TRUNK, rail.top)

    # ---- cp_core supply ----
    # a strap from each rail to its bus, down the core's centre line
    centre = snap(core.box.center().x)
    core_vss, core_vdd = core.port("VSS"), core.port("VDD")
    straps.rail(core_vss)
    straps.rail(core_vdd)
    straps.box("Metal4", centre - 2.5, 0, centre + 2.5, core_vss.top)
    straps.box("Metal4", centre - 2.5, core_vdd.bottom, centre + 2.5, height)
    straps.via("Metal3", "Metal4", centre - 2.5, trim.box.top - 1.0, centre + 2.5, trim.box.top)

    # ---- east trunk ----
    # VSS from the bus to cp_buffer's bottom rail, joined to the filter's VSS
    # side and to cp_core's rail on the way
    east_vss = snap(core.box.right + 1.3)
    buffer_vss, filter_vss = buffer.port("VSS"), filter_.port("VSS")
    straps.box("Metal4", east_vss, 0, east_vss + TRUNK, buffer_vss.top)
    straps.box("Metal3", east_vss, buffer_vss.bottom, buffer_vss.left, buffer_vss.top)
    straps.via("Metal3", "Metal4", east_vss, buffer_vss.bottom, east_vss + TRUNK, buffer_vss.top)
    straps.box("Metal4", core_vss.right, core_vss.bottom, east_vss + TRUNK, core_vss.top)
    for offset in (0.25, 0.5, 0.75):
        y = snap(filter_vss.bottom + offset * filter_vss.height())
        straps.box("Metal4", east_vss, y, filter_vss.right, y + TRUNK)
    buffer_vdd = buffer.port("VDD")
    straps.rail(buffer_vdd)
    straps.box("Metal4", buffer_vdd.left, buffer_vdd.bottom, buffer_vdd.right, height)

    # ---- west edge pins ----
    for net, name in (("TRIM0", "TRIM0"), ("TRIM1", "TRIM1"), ("TRIM2", "TRIM2"), ("TRIM3", "TRIM3"),
                      ("TRIM4", "TRIM4"), ("TSIGN", "TSIGN"), ("IREF", "VBN")):
        box = trim.port(name)
        straps.box("Metal3", 0, box.bottom, box.left, box.top)
        straps.pin(net, "Metal3", 0, box.bottom, 1.0, box.top)
    for name in ("REF", "FB"):
        box = pfd.port(name)
        straps.box("Metal3", 0, box.bottom, box.left, box.top)
        straps.pin(name, "Metal3", 0, box.bottom, 1.0, box.top)

    # ---- west channel ----
    # one Metal2 track a net, met by Metal3 from the west and left on Metal4
    # into cp_core, which has no Metal4 of its own
    column = {net: snap(west_vdd + TRUNK + 1.5 + index * PITCH) for index, net in enumerate(WEST_TRACKS)}
    reach = {net: [] for net in column}

    def from_west(net, box):
        y = snap(box.center().y)
        straps.box("Metal3", box.right, box.bottom, column[net] + WIRE / 2, box.top)
        straps.dot("Metal2", "Metal3", column[net], y)
        reach[net].append(y)

    for net, name in BIAS_PORTS.items():
        from_west(net, bias.port(name))
    for net, name in (("UP", "UP"), ("UPB", "UPB"), ("DN", "DN"), ("DNB", "DNB")):
        from_west(net, pfd.port(name))

    # EN from its pin along the lane under cp_bias
    straps.across("Metal3", 0, column["EN"] + WIRE / 2, lanes["EN"])
    straps.dot("Metal2", "Metal3", column["EN"], lanes["EN"])
    straps.pin("EN", "Metal3", 0, lanes["EN"] - WIRE / 2, 1.0, lanes["EN"] + WIRE / 2)
    reach["EN"].append(lanes["EN"])

    for net, name in CORE_PORTS.items():
        y = core.mid(name)
        if net in SUM_ROWS:
            row, x = core.at(SUM_ROWS[net][0]), core.x_at(SUM_ROWS[net][1])
            straps.along("Metal4", x, min(row, y) - WIRE / 2, max(row, y) + WIRE / 2)
        else:
            row, x = y, snap(core.port(name).left + 0.5)
        straps.dot("Metal2", "Metal4", column[net], row)
        straps.across("Metal4", column[net], x + WIRE / 2, row)
        straps.dot("Metal3", "Metal4", x, y)
        reach[net].append(row)

    # RDY reaches the pfd's EN on its west side: west on a lane just over
    # cp_bias, then up a riser beside the pfd
    lane, riser = snap(bias.box.top + 0.85), snap(pfd.box.left - 6.0)
    straps.across("Metal3", riser - WIRE / 2, column["RDY"] + WIRE / 2, lane)
    straps.dot("Metal2", "Metal3", column["RDY"], lane)
    reach["RDY"].append(lane)
    enable = pfd.port("EN")
    straps.box("Metal3", riser - WIRE / 2, enable.bottom, enable.left, enable.top)
    straps.dot("Metal2", "Metal3", riser, lane)
    straps.dot("Metal2", "Metal3", riser, pfd.mid("EN"))
    straps.along("Metal2", riser, lane - WIRE / 2, pfd.mid("EN") + WIRE / 2)

    # cp_trim's bias tracks, met on Metal4 over the trim
    for net, name in (("IREF", "VBN"), ("VBP", "VBP")):
        x, y = column[net], trim.mid(name)
        straps.dot("Metal3", "Metal4", x, y)
        straps.along("Metal4", x, y - WIRE / 2, lanes["bias"] + WIRE / 2)
        straps.dot("Metal2", "Metal4", x, lanes["bias"])
        reach[net].append(lanes["bias"])

    # cp_trim's sum nodes, up from its west end and east on their lanes
    for net, x in (("DNSUM", EDGE + 6.0), ("UPSUM", EDGE + 8.0)):
        y, lane = trim.mid(net), lanes[net]
        straps.dot("Metal3", "Metal4", x, y)
        straps.along("Metal4", x, y - WIRE / 2, lane + WIRE / 2)
        straps.dot("Metal3", "Metal4", x, lane)
        straps.across("Metal3", x, column[net], lane)
        straps.dot("Metal2", "Metal3", column[net], lane)
        reach[net].append(lane)

    # ---- over cp_core to cp_buffer ----
    across = {net: snap(east_vss + TRUNK + 1.5 + index * PITCH) for index, net in enumerate(EAST_TRACKS)}
    for net, row in CROSSINGS.items():
        y, port = core.at(row), buffer.port(net)
        straps.dot("Metal2", "Metal4", column[net], y)
        straps.across("Metal4", column[net], across[net], y)
        straps.dot("Metal2", "Metal4", across[net], y)
        reach[net].append(y)
        straps.box("Metal3", across[net] - WIRE / 2, port.bottom, port.left, port.top)
        straps.dot("Metal2", "Metal3", across[net], buffer.mid(net))
        straps.along("Metal2", across[net], y - WIRE / 2, buffer.mid(net) + WIRE / 2)

    # VIDLE east on its own row, then up the east channel to INN and OUT
    idle, y = core.port("VIDLE"), core.mid("VIDLE")
    straps.dot("Metal3", "Metal4", idle.left + 0.5, y)
    straps.across("Metal4", idle.left + 0.2, across["VIDLE"], y)
    straps.dot("Metal2", "Metal4", across["VIDLE"], y)
    for name in ("INN", "OUT"):
        port = buffer.port(name)
        straps.box("Metal3", across["VIDLE"] - WIRE / 2, port.bottom, port.left, port.top)
        straps.dot("Metal2", "Metal3", across["VIDLE"], buffer.mid(name))
    straps.along("Metal2", across["VIDLE"], buffer.mid("INN") - WIRE / 2, buffer.mid("OUT") + WIRE / 2)

    # ---- VCP ----
    # down from the core port, east to INP, then down to the pin strap, which
    # passes over the filter's VCP port on its way to the east edge
    port = core.port("VCP")
    x = snap(port.center().x)
    straps.dot("Metal3", "Metal4", x, core.mid("VCP"))
    straps.along("Metal4", x, vcp_y - WIRE / 2, core.mid("VCP") + WIRE / 2)
    inp = buffer.port("INP")
    drop = snap(inp.left - 2.0)
    straps.across("Metal4", x - WIRE / 2, drop + WIRE / 2, vcp_y)
    straps.box("Metal3", drop - WIRE / 2, inp.bottom, inp.left, inp.top)
    straps.dot("Metal3", "Metal4", drop, vcp_y)
    pin_y = snap(filter_.box.top + PIN_GAP / 2)
    straps.along("Metal4", drop, pin_y - WIRE / 2, vcp_y + WIRE / 2)
    straps.across("Metal4", drop - WIRE / 2, width, pin_y)
    tap = filter_.port("VCP")
    straps.box("Metal3", tap.left, tap.top - 1.0, tap.right, pin_y + WIRE / 2)
    straps.dot("Metal3", "Metal4", snap(tap.center().x), pin_y)
    straps.pin("VCP", "Metal4", width - 1.0, pin_y - WIRE / 2, width, pin_y + WIRE / 2)

    # ---- channel tracks ----
    for net, ys in reach.items():
        straps.along("Metal2", column[net], min(ys) - WIRE / 2, max(ys) + WIRE / 2)

    blocks = {block.name: block for block in (trim, bias, pfd, core, filter_, buffer)}
    return straps, blocks, width, height


# ------------------------------------------------------------------------------
# LEF
# ------------------------------------------------------------------------------

def write_lef(path, straps, width, height):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO cp_top", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN cp_top 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for net, (direction, use) in PINS.items():
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, box in straps.pins[net]:
            lines += [f"      LAYER {layer} ;",
                      f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"]
        lines += ["    END", f"  END {net}"]
    lines += ["  OBS"]
    for layer in METALS:
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
    lines += ["  END", "END cp_top", "", "END LIBRARY", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def write_floorplan(gds, png, width, height):
    """The blocks as named frames, with the straps and pins drawn over them."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.min_hier_levels, view.max_hier_levels = 0, 1
    view.set_config("grid-visible", "false")
    view.set_config("cell-box-color", "#ffffff")
    view.zoom_fit()
    view.save_image(str(png), round(600 * width / height), 600)


def main():
    parser = argparse.ArgumentParser(description="assemble cp_top from the drawn blocks")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/cp_top.gds"))
    parser.add_argument("--lef", default=str(ROOT / "build/lef/cp_top.lef"))
    parser.add_argument("--blocks", default=str(ROOT / "build/gds"), help="folder of the blocks' GDS")
    parser.add_argument("--png", help="also write a floorplan picture, 600 px high")
    options = parser.parse_args()

    canvas = Canvas("cp_top")
    straps, blocks, width, height = build(canvas, options.blocks)
    canvas.save(options.gds)
    write_lef(options.lef, straps, width, height)
    print(f"wrote {options.gds} and {options.lef}, {width:.2f} x {height:.2f} um")
    for name, block in blocks.items():
        box = block.box
        print(f"  {name:10s} {box.left:8.2f} {box.bottom:8.2f} {box.right:8.2f} {box.top:8.2f}")
    if options.png:
        write_floorplan(options.gds, options.png, width, height)
        print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
