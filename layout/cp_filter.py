# ------------------------------------------------------------------------------
# cp_filter.py : layout of the second-order loop filter
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

from kit import Canvas, RppdStrip, schematic_devices

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice/cp_filter.spice"

PORTS = ["VCP", "VSS"]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# The ripple capacitor sits at the foot of the left column with the zero
# resistor above it, and the integrating capacitors fill a 2 x 2 array to the
# right. Every bottom plate is one Metal5 sheet that reaches down to the VSS
# rail along the bottom edge. Both ports run to the left edge in Metal3.
RESISTOR = "XRZ"
RIPPLE   = "XCS"
ARRAY    = ("XCI1", "XCI2", "XCI3", "XCI4")     # bottom row first, left to right

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------

RAIL          = 2.00      # VSS rail: ptap, Metal2 to Metal5
PLATE         = 0.60      # Metal5 beyond MIM, drawn by the PCell
CAP_GAP       = 2.40      # between MIM edges
TAB           = 2.20      # TopMetal1 tab, Metal5 island and track, two TopVia1 across
TAB_REACH     = 1.50      # tab into its top plate
ISLAND_CLEAR  = 1.00      # island to the Metal5 sheet
RESISTOR_X    = 1.00      # resistor body from the left edge
RIPPLE_TAB_X  = 6.00      # ripple tab, clear of the resistor
BRIDGE        = 10.00     # TopMetal1 across a gap of the array
BRIDGE_REACH  = 1.00      # bridge end beyond the MIM edge


# ------------------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------------------

def check_nets(devices):
    """The resistor's port net and inner net, checked against the capacitor plates."""
    names = {RESISTOR, RIPPLE, *ARRAY}
    if set(devices) != names:
        raise SystemExit(f"placement and {SCHEMATIC.name} differ: {', '.join(sorted(names ^ set(devices)))}")
    plus, minus, bulk, *_ = devices[RESISTOR]
    outer, inner = (plus, minus) if plus in PORTS else (minus, plus)
    if outer not in PORTS or inner in PORTS or bulk != "VSS":
        raise SystemExit(f"{RESISTOR}: not drawn between a port and an inner net over VSS")
    for name, top in ((RIPPLE, outer), *((name, inner) for name in ARRAY)):
        plate, bottom, *_ = devices[name]
        if plate != top or bottom != "VSS":
            raise SystemExit(f"{name}: plates on {plate} and {bottom}, not {top} and VSS")
    return outer, inner


def island(canvas, x1, y1, x2, y2):
    """Metal5 island under a top-plate tab, TopVia1 up to the tab and Via4 and
    Via3 down to the Metal3 below."""
    canvas.box("Metal5", x1, y1, x2, y2)
    canvas.cuts("TopVia1", x1 + 0.45, y1 + 0.45, x2 - 0.45, y2 - 0.45)
    canvas.box("Metal4", x1, y1, x2, y2)
    for layer in ("Via4", "Via3"):
        canvas.cuts(layer, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


def head_to_track(canvas, head, track):
    """Via1 on a resistor head, Metal2 to a Metal3 track, Via2 on the track."""
    x1, y1, x2, y2 = head
    low, high = track
    canvas.cuts("Via1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    canvas.box("Metal2", x1, min(y1, low), x2, max(y2, high))
    canvas.cuts("Via2", x1 + 0.05, low + 0.06, x2 - 0.05, high - 0.06)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def build(canvas):
    devices = schematic_devices(SCHEMATIC)
    outer, inner = check_nets(devices)
    *_, ripple_w, ripple_l, _ = devices[RIPPLE]
    *_, cap_w, cap_l, _ = devices[ARRAY[0]]
    if any(devices[name][4:6] != (cap_w, cap_l) for name in ARRAY):
        raise SystemExit("integrating capacitors differ in size")

    # ripple capacitor over the rail, array to its right
    bottom = RAIL + PLATE
    canvas.place(canvas.pcell("cmim", w=f"{ripple_w:g}u", l=f"{ripple_l:g}u"), PLATE, bottom)
    array_x = PLATE + ripple_w + CAP_GAP
    corners = [(array_x + column * (cap_w + CAP_GAP), bottom + row * (cap_l + CAP_GAP))
               for row in (0, 1) for column in (0, 1)]
    cell = canvas.pcell("cmim", w=f"{cap_w:g}u", l=f"{cap_l:g}u")
    for x, y in corners:
        canvas.place(cell, x, y)
    right = array_x + 2 * cap_w + CAP_GAP + PLATE
    top = bottom + 2 * cap_l + CAP_GAP + PLATE

    # one Metal5 sheet from the rail under every bottom plate
    canvas.box("Metal5", 0, 0, right, bottom)
    canvas.box("Metal5", PLATE + ripple_w, bottom - PLATE, array_x, bottom + ripple_l + PLATE)
    canvas.box("Metal5", array_x - PLATE, bottom - PLATE, right, top)

    # top plates of the array bridged in TopMetal1
    middle_x = array_x + cap_w + CAP_GAP / 2
    middle_y = bottom + cap_l + CAP_GAP / 2
    reach = CAP_GAP / 2 + BRIDGE_REACH
    for x, _ in corners[:2]:
        centre = x + cap_w / 2
        canvas.box("TopMetal1", centre - BRIDGE / 2, middle_y - reach, centre + BRIDGE / 2, middle_y + reach)
    for _, y in corners[::2]:
        centre = y + cap_l / 2
        canvas.box("TopMetal1", middle_x - reach, centre - BRIDGE / 2, middle_x + reach, centre + BRIDGE / 2)

    # VSS rail along the bottom edge, tap to Metal5
    canvas.place(canvas.pcell("ptap1", w=f"{right:g}u", l=f"{RAIL:g}u"), 0, 0)
    canvas.cuts("Via1", 0.3, 0.12, right - 0.3, RAIL - 0.12)
    for layer in ("Metal2", "Metal3", "Metal4"):
        canvas.box(layer, 0, 0, right, RAIL)
    for layer in ("Via2", "Via3", "Via4"):
        canvas.cuts(layer, 0.3, 0.12, right - 0.3, RAIL - 0.12)

    # outer track above the ripple capacitor, its top plate tabbed up on to it
    outer_low = bottom + ripple_l + PLATE + ISLAND_CLEAR
    outer_track = (outer_low, outer_low + TAB)
    island(canvas, RIPPLE_TAB_X, outer_low, RIPPLE_TAB_X + TAB, outer_low + TAB)
    canvas.box("TopMetal1", RIPPLE_TAB_X, bottom + ripple_l - TAB_REACH, RIPPLE_TAB_X + TAB, outer_low + TAB)
    canvas.box("Metal3", 0, outer_low, RIPPLE_TAB_X + TAB + 0.1, outer_low + TAB)

    # resistor up the left column, outer head on the outer track
    *_, w, l, bends = devices[RESISTOR]
    if bends:
        raise SystemExit(f"{RESISTOR} b={bends}: drawn straight")
    strip = RppdStrip(canvas, w, l)
    low_head, high_head = strip.draw(RESISTOR_X, outer_low + TAB / 2 - strip.centre("low"))
    head_to_track(canvas, low_head, outer_track)

    # inner track from the top head to the first plate of the upper row, kept
    # below the plate's top edge
    plate_top = corners[2][1] + cap_l - 0.5
    inner_low = min((high_head[1] + high_head[3]) / 2 + TAB / 2, plate_top - 1.0) - TAB
    inner_track = (inner_low, inner_low + TAB)
    island_x = array_x - PLATE - ISLAND_CLEAR - TAB
    island(canvas, island_x, inner_low, island_x + TAB, inner_low + TAB)
    canvas.box("TopMetal1", island_x, inner_low, array_x + 0.5 + TAB_REACH, inner_low + TAB)
    canvas.box("Metal3", high_head[0] - 0.1, inner_low, island_x + TAB + 0.1, inner_low + TAB)
    head_to_track(canvas, high_head, inner_track)

    # labels
    canvas.text("Metal3", outer, 0.3, outer_low + TAB / 2)
    canvas.text("Metal3", "VSS", 0.3, RAIL / 2)
    canvas.text("Metal3", inner, (high_head[0] + island_x) / 2, inner_low + TAB / 2)
    return strip.length, {outer: (0.3, outer_low + TAB / 2), "VSS": (0.3, RAIL / 2),
                          inner: ((high_head[0] + island_x) / 2, inner_low + TAB / 2)}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="draw cp_filter")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/cp_filter.gds"))
    parser.add_argument("--png", help="also write a picture of the layout")
    options = parser.parse_args()

    canvas = Canvas("cp_filter")
    length, labels = build(canvas)
    print(f"{RESISTOR}: {length:g} um")
    for net, (x, y) in labels.items():
        print(f"{net}: Metal3 label at {x:.2f}, {y:.2f}")

    width, height = canvas.save(options.gds, options.png, height=500)
    print(f"wrote {options.gds}, {width:.2f} x {height:.2f} um")
    if options.png:
        print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
