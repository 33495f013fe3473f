# ------------------------------------------------------------------------------
# routes.py : resistance of drawn source routes
# ------------------------------------------------------------------------------

# Kit figures, high-resistance variant of the extraction section of the kit's
# Magic technology for SG13G2 (sheet in Ohm/sq, cuts in Ohm each). The upper
# figures are used because the slow corners run with res = wcs.
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103}
CUT   = {"Cont": 22.0, "Via1": 20.0, "Via2": 20.0}


def series(*values):
    return sum(values)


def parallel(*values):
    if not values or any(value <= 0 for value in values):
        raise ValueError(f"parallel needs positive resistances, got {values}")
    return 1.0 / sum(1.0 / value for value in values)


def rectangle(layer, length, width):
    """Resistance along a rectangle of metal, length and width in um."""
    if length < 0 or width <= 0:
        raise ValueError(f"{layer}: bad rectangle {length} x {width} um")
    return SHEET[layer] * length / width


def cuts(layer, count):
    if count < 1:
        raise ValueError(f"{layer}: no cuts")
    return CUT[layer] / count


def finger(layer, length, width):
    """A strap fed evenly along its length and drained at one end."""
    return rectangle(layer, length / 3.0, width)


def strap(contacts, via1, finger_um, width, extension_um, via2):
    """One source strip, from its contacts and Via1 column over Metal2 to the track."""
    return series(cuts("Cont", contacts), cuts("Via1", via1),
                  finger("Metal2", finger_um, width),
                  rectangle("Metal2", extension_um, width), cuts("Via2", via2))


def largest_difference(values):
    values = list(values)
    if len(values) < 2:
        raise ValueError("a difference needs two groups")
    return max(values) - min(values)
