# ------------------------------------------------------------------------------
# kit.py : SG13G2 layers, cut rules and PCell canvas for the layout scripts
# ------------------------------------------------------------------------------

import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "PolyRes": (128, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

CUT_RULES = {   # size, space, and space in arrays over 3 x 3
    "Cont": (0.16, 0.18, 0.20),
    "Via1": (0.19, 0.22, 0.29),
    "Via2": (0.19, 0.22, 0.29),
    "Via3": (0.19, 0.22, 0.29),
    "Via4": (0.19, 0.22, 0.29),
    "TopVia1": (0.42, 0.42, 0.42),
}


# gate bar of an nmosHV or pmosHV row, its contacts and Metal1, in the device's
# own y (Activ from 0 up)
BAR        = (-0.62, -0.18)
BAR_CONT   = (-0.54, -0.38)
GATE_METAL = (-0.59, -0.33)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# models drawn, their node counts and parameter defaults
MODELS = {
    "sg13_hv_nmos": ("nmos", 4, {"w": None, "l": None, "ng": None}),
    "sg13_hv_pmos": ("pmos", 4, {"w": None, "l": None, "ng": None}),
    "rppd":         ("rppd", 3, {"w": None, "l": None, "b": "0"}),
    "cap_cmim":     ("cmim", 2, {"w": None, "l": None}),
}


def schematic_devices(path):
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split(";")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        name = words[0]
        params = [word for word in words[1:] if "=" in word]
        places = words[1:len(words) - len(params)]
        if not places or words[len(words) - len(params):] != params:
            raise SystemExit(f"{path}:{number}: cannot read {name}: parameters are not last")
        *nodes, model = places
        if model not in MODELS:
            raise SystemExit(f"{path}:{number}: {name}: model {model} is not drawn here")
        kind, count, defaults = MODELS[model]
        try:
            values = {**defaults, **dict(word.split("=", 1) for word in params)}
            extra = sorted(set(values) - set(defaults))
            missing = sorted(key for key, value in values.items() if value is None)
            if extra:
                raise ValueError(f"parameter {', '.join(extra)} is not drawn")
            if missing:
                raise ValueError(f"no {', '.join(missing)}")
            if len(nodes) != count:
                raise ValueError(f"{len(nodes)} nodes, not {count}")
            size = [float(values[key].rstrip("u")) for key in ("w", "l")]
            fingers = int(values.get("b" if kind == "rppd" else "ng", 0))
        except ValueError as problem:
            raise SystemExit(f"{path}:{number}: cannot read {name}: {problem}")
        found[name] = (*(nodes + [""])[:3], kind, *size, fingers)
    return found


class Canvas:
    def __init__(self, name):
        tech = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
        sys.path.insert(0, tech + "/python")
        sys.path.insert(0, tech + "/python/pycell4klayout-api/source/python")

        # The kit's PCell library writes its preprocessed modules under fixed names
        # in the temporary folder and deletes them again, so two scripts that start
        # at once race for the same files. Each gets a folder of its own.
        private = tempfile.mkdtemp(prefix="sg13g2-pycells-")
        saved, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = saved
            shutil.rmtree(private, ignore_errors=True)

        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pcells = {}
        self.placed_cuts = {layer: {} for layer in CUT_RULES}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layers[layer]).insert(db.DBox(x1, y1, x2, y2))

    def cuts(self, layer, x1, y1, x2, y2):
        """Fill the box (the room for cut bodies) with a centred array and return the count."""
        size, space, wide = CUT_RULES[layer]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = int((x2 - x1 + space) / (size + space) + 1e-6)
        rows = int((y2 - y1 + space) / (size + space) + 1e-6)
        if columns > 3 and rows > 3:
            columns = int((x2 - x1 + wide) / (size + wide) + 1e-6)
            rows = int((y2 - y1 + wide) / (size + wide) + 1e-6)
            space = wide
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        pitch = size + space
        x0 = math.ceil((x1 + x2 - columns * pitch + space) / 2 / GRID - 1e-6) * GRID
        y0 = math.ceil((y1 + y2 - rows * pitch + space) / 2 / GRID - 1e-6) * GRID
        count = 0
        for column in range(columns):
            for row in range(rows):
                x, y = snap(x0 + column * pitch), snap(y0 + row * pitch)
                if self.crowded(layer, x, y, size, space):
                    continue
                self.box(layer, x, y, x + size, y + size)
                self.placed_cuts[layer].setdefault((int(x), int(y)), []).append((x, y))
                count += 1
        return count

    def crowded(self, layer, x, y, size, space):
        """Two strips of one net can land on one track with overlapping cuts, and the first cut is kept."""
        for cell_x in (int(x) - 1, int(x), int(x) + 1):
            for cell_y in (int(y) - 1, int(y), int(y) + 1):
                for other_x, other_y in self.placed_cuts[layer].get((cell_x, cell_y), ()):
                    if abs(other_x - x) < size + space - 1e-6 and abs(other_y - y) < size + space - 1e-6:
                        return True
        return False

    def text(self, layer, name, x, y):
        self.top.shapes(self.layers[layer + ".text"]).insert(db.DText(name, snap(x), snap(y)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"PCell {name} of SG13_dev is missing")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, mirrored=False):
        trans = db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def save(self, gds, png=None, height=600):
        """Write the GDS, and a picture of the given height if png is set; return the size in um."""
        gds = Path(gds)
        gds.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))
        box = self.top.dbbox()
        if png:
            write_png(gds, png, round(height * box.width() / box.height()), height)
        return box.width(), box.height()

    def region(self, cell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        return db.Region(cell.begin_shapes_rec(index)).merged()


class MosShape:
    """Measured MOS PCell, in um, Activ from (0, 0)."""

    def __init__(self, canvas, kind, w, l, ng):
        name = {"nmos": "nmosHV", "pmos": "pmosHV"}[kind]
        self.kind = kind
        self.cell = canvas.pcell(name, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        dbu = canvas.layout.dbu
        active = canvas.region(self.cell, "Activ").bbox()
        if active.left != 0 or active.bottom != 0:
            raise SystemExit(f"{name} w={w} l={l}: Activ does not start at the origin")
        self.width, self.height = active.width() * dbu, active.height() * dbu
        strips = sorted((box.left * dbu, box.right * dbu) for box in
                        (polygon.bbox() for polygon in canvas.region(self.cell, "Metal1").each()))
        self.strips = [snap((left + right) / 2) for left, right in strips]
        fingers = canvas.region(self.cell, "GatPoly") & canvas.region(self.cell, "Activ")
        self.fingers = sorted((box.left * dbu, box.right * dbu) for box in (p.bbox() for p in fingers.each()))
        contacts = [polygon.bbox() for polygon in canvas.region(self.cell, "Cont").each()]
        self.contacts = [sum(1 for box in contacts if left <= box.left * dbu and box.right * dbu <= right)
                         for left, right in strips]
        if len(self.strips) != ng + 1 or len(self.fingers) != ng or min(self.contacts) < 1:
            raise SystemExit(f"{name} w={w} l={l} ng={ng}: unexpected PCell geometry")

    @property
    def gate_span(self):
        return self.fingers[0][0], self.fingers[-1][1]


class RppdStrip:
    """Straight rppd segments side by side, in series through Metal1 joints at
    alternate ends. Sizes in um, from each segment's PCell origin."""

    def __init__(self, canvas, w, l, count=1, pitch=0.0):
        self.canvas, self.count, self.pitch = canvas, count, pitch
        self.length = snap(l / max(count, 1))
        if count < 1 or abs(self.length * count - l) > 1e-6:
            raise SystemExit(f"rppd l={l:g}u: not {count} segments on the {GRID} um grid")
        self.cell = canvas.pcell("rppd", w=f"{w:g}u", l=f"{self.length:g}u", b="0")
        self.frame = self.cell.dbbox()
        dbu = canvas.layout.dbu
        heads = sorted((polygon.bbox() for polygon in canvas.region(self.cell, "Metal1").each()),
                       key=lambda box: box.bottom)
        if len(heads) != 2:
            raise SystemExit("rppd: unexpected PCell geometry")
        self.heads = {end: (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
                      for end, box in zip(("low", "high"), heads)}

    def centre(self, end):
        """Height of a head's centre above the origin."""
        _, y1, _, y2 = self.heads[end]
        return (y1 + y2) / 2

    def footprint(self, x, y):
        last = x + (self.count - 1) * self.pitch
        return x + self.frame.left, y + self.frame.bottom, last + self.frame.right, y + self.frame.top

    def draw(self, x, y, first="low"):
        """Place the segments from (x, y) with the first one's head at the end first
        left free, and return the Metal1 boxes of the first and the last free head."""
        other = {"low": "high", "high": "low"}[first]
        for index in range(self.count):
            self.canvas.place(self.cell, x + index * self.pitch, y)

        # joints, away from the first head first
        for index in range(self.count - 1):
            x1, y1, x2, y2 = self.heads[other if index % 2 == 0 else first]
            self.canvas.box("Metal1", x + index * self.pitch + x1, y + y1,
                            x + (index + 1) * self.pitch + x2, y + y2)

        last_end = first if self.count % 2 == 0 else other
        heads = []
        for index, end in ((0, first), (self.count - 1, last_end)):
            x1, y1, x2, y2 = self.heads[end]
            left = x + index * self.pitch
            heads.append((left + x1, y + y1, left + x2, y + y2))
        return heads


def write_png(gds, png, width=700, height=860):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
