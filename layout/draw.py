"""SG13G2 drawing helpers."""

import os
import shutil
import sys
import tempfile

import klayout.db as db

# Drawing layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# Metal stack from bottom to top, with the cut above each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# Via rules: cut size, cut space, and pad size used here
CUT_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
CUT_SPACE = {"Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22, "TopVia1": 0.42}
# Cut space in an array of more than 3 rows and 3 columns (V1.b1, Vn.b1)
ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}
PAD = 0.8
GRID = 0.005


def snap(value: float) -> float:
    """Round a coordinate to the 5 nm drawing grid."""
    return round(round(value / GRID) * GRID, 3)
TOP_PAD = 1.64
TOP_LANDING = 1.0


def load_kit_cells():
    """Register the kit's SG13_dev PCell library."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("layout: PDK_ROOT is not set")
    klayout_dir = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(klayout_dir):
        raise SystemExit(f"layout: no ihp-sg13g2 KLayout set-up under {root}")
    sys.path.append(os.path.join(klayout_dir, "python"))
    sys.path.append(os.path.join(klayout_dir, "python", "pycell4klayout-api", "source", "python"))
    # Give the kit's preprocessor a private temp folder: it writes and deletes fixed
    # names there, which collide when two layouts are drawn at once
    shared = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="vilma-pcells-")
    try:
        # Import for its side effect: it registers SG13_dev
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared


class Drawing:
    """One layout with a top cell, drawn in um."""

    def __init__(self, top: str):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(top)
        self.indexes = {}

    def layer(self, name: str, datatype: int | None = None) -> int:
        layer, default = LAYERS[name]
        key = (layer, default if datatype is None else datatype)
        if key not in self.indexes:
            self.indexes[key] = self.layout.layer(*key)
        return self.indexes[key]

    def box(self, name: str, left: float, bottom: float, right: float, top: float, datatype: int | None = None):
        """Draw a rectangle, in any corner order."""
        left, right = snap(min(left, right)), snap(max(left, right))
        bottom, top = snap(min(bottom, top)), snap(max(bottom, top))
        box = db.DBox(left, bottom, right, top)
        self.top.shapes(self.layer(name, datatype)).insert(box)
        return box

    def wire(self, name: str, x0: float, y0: float, x1: float, y1: float, width: float):
        """Draw a straight horizontal or vertical wire of a width."""
        half = width / 2
        if abs(y0 - y1) < 1e-9:
            return self.box(name, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        if abs(x0 - x1) < 1e-9:
            return self.box(name, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        raise ValueError("a wire is horizontal or vertical")

    def cuts(self, cut: str, x: float, y: float, columns: int, rows: int):
        """Draw an array of via cuts centred on a point."""
        x, y = snap(x), snap(y)
        size = CUT_SIZE[cut]
        pitch = size + CUT_SPACE[cut]
        for column in range(columns):
            for row in range(rows):
                cx = x + (column - (columns - 1) / 2) * pitch
                cy = y + (row - (rows - 1) / 2) * pitch
                self.box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def via(self, x: float, y: float, bottom: str, top: str, columns: int = 2, rows: int = 1):
        """Draw a via stack with square pads on every metal from bottom to top."""
        x, y = snap(x), snap(y)
        first, last = METALS.index(bottom), METALS.index(top)
        for metal in METALS[first:last + 1]:
            pad = TOP_PAD if metal == "TopMetal1" else PAD
            if metal == "Metal5" and top == "TopMetal1":
                pad = max(pad, TOP_LANDING)
            self.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for metal in METALS[first:last]:
            cut = CUTS[metal]
            if cut == "TopVia1":
                self.cuts(cut, x, y, 1, 1)
            else:
                self.cuts(cut, x, y, columns, rows)

    def label(self, name: str, metal: str, x: float, y: float, size: float = 0.4):
        """Label a port with text and a pin shape on a metal."""
        x, y = snap(x), snap(y)
        self.top.shapes(self.layer(metal, 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
        half = size / 2
        self.box(metal, x - half, y - half, x + half, y + half, datatype=2)

    def place(self, cell: db.Cell, x: float, y: float, mirrored: bool = False):
        """Place a cell with its origin at a point, mirrored about its x axis if asked."""
        shift = db.DVector(snap(x), snap(y))
        transformation = db.DTrans(db.DTrans.M0, shift) if mirrored else db.DTrans(shift)
        self.top.insert(db.DCellInstArray(cell.cell_index(), transformation))

    def cut_fill(self, cut: str, left: float, bottom: float, right: float, top: float, margin: float = 0.06):
        """Fill a rectangle with as many via cuts as fit inside a margin."""
        size = CUT_SIZE[cut]
        if right - left < size + 2 * margin or top - bottom < size + 2 * margin:
            raise ValueError(f"no {cut} cut fits in {right - left:.3f} x {top - bottom:.3f} um")

        def count(span, pitch):
            return int((span - 2 * margin - size) / pitch + 1e-6) + 1

        pitch = size + CUT_SPACE[cut]
        columns, rows = count(right - left, pitch), count(top - bottom, pitch)
        # Space the cuts wider in a large array
        if columns > 3 and rows > 3 and cut in ARRAY_SPACE:
            pitch = size + ARRAY_SPACE[cut]
            columns, rows = count(right - left, pitch), count(top - bottom, pitch)
        x, y = snap((left + right) / 2), snap((bottom + top) / 2)
        for column in range(columns):
            for row in range(rows):
                cx = x + (column - (columns - 1) / 2) * pitch
                cy = y + (row - (rows - 1) / 2) * pitch
                self.box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def via_fill(self, left: float, bottom: float, right: float, top: float, bottom_metal: str, top_metal: str):
        """Draw a via stack of one rectangle on every metal from Metal1 to Metal5, filled with cuts."""
        first, last = METALS.index(bottom_metal), METALS.index(top_metal)
        if last > METALS.index("Metal5"):
            raise ValueError("via_fill stops at Metal5; TopVia1 needs its own pads")
        for metal in METALS[first:last + 1]:
            self.box(metal, left, bottom, right, top)
        for metal in METALS[first:last]:
            self.cut_fill(CUTS[metal], left, bottom, right, top)

    def kit_cell(self, name: str, parameters: dict) -> db.Cell:
        """Return a variant of an SG13_dev PCell."""
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise SystemExit(f"layout: SG13_dev has no PCell {name}")
        return cell

    def substrate_ring(self, left: float, bottom: float, right: float, top: float, width: float = 0.78):
        """Draw a closed p+ substrate ring with contacts and Metal1, inner edge on the box given."""
        outer = (left - width, bottom - width, right + width, top + width)
        # Draw the ring as four overlapping sides on each layer
        sides = [
            (outer[0], outer[1], outer[2], bottom),
            (outer[0], top, outer[2], outer[3]),
            (outer[0], outer[1], left, outer[3]),
            (right, outer[1], outer[2], outer[3]),
        ]
        region = {"Activ": db.Region(), "Metal1": db.Region(), "pSD": db.Region()}
        dbu = self.layout.dbu
        for side in sides:
            box = db.DBox(*[snap(value) for value in side]).to_itype(dbu)
            region["Activ"].insert(box)
            region["Metal1"].insert(box)
            region["pSD"].insert(box.enlarged(30, 30))
        for name, shapes in region.items():
            self.top.shapes(self.layer(name)).insert(shapes.merged())
        # Step contacts along the centre line of each side
        size = 0.16
        pitch = 0.36
        centre = width / 2
        for x0, x1, y in ((outer[0] + 0.5, outer[2] - 0.5, outer[1] + centre), (outer[0] + 0.5, outer[2] - 0.5, outer[3] - centre)):
            count = int((x1 - x0 - size) / pitch) + 1
            for index in range(count):
                cx = x0 + size / 2 + index * pitch
                self.box("Cont", cx - size / 2, y - size / 2, cx + size / 2, y + size / 2)
        for y0, y1, x in ((bottom + 0.5, top - 0.5, outer[0] + centre), (bottom + 0.5, top - 0.5, outer[2] - centre)):
            count = int((y1 - y0 - size) / pitch) + 1
            for index in range(count):
                cy = y0 + size / 2 + index * pitch
                self.box("Cont", x - size / 2, cy - size / 2, x + size / 2, cy + size / 2)
        return outer

    def write(self, path: str):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
