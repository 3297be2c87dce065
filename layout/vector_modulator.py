"""Vector modulator top level."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import LAYERS, Drawing, snap  # noqa: E402

TOP = "vector_modulator"
CELLS = ("polyphase", "gilbert_vga", "bias", "control", "output")
PORTS = ["rfin_p", "rfin_n", "rfout_p", "rfout_n", "wi", "wq", "si", "sq", "vcc", "gnd"]
IQ_NETS = ("i_p", "i_n", "q_p", "q_n")

# Layers above TopMetal1, which no cell uses
UPPER_LAYERS = {"TopVia2": (133, 0), "TopMetal2": (134, 0)}
LAYER_NAMES = {value[0]: name for name, value in {**LAYERS, **UPPER_LAYERS}.items()}

# Cut rules of the upper vias: size, space, and the metal enclosure below and above
TOP_VIA1 = (0.42, 0.42, 0.1, 0.42)
TOP_VIA2 = (0.9, 1.06, 0.5, 0.5)

# I and Q routes: thin Metal5 lines, TopMetal1 only where one crosses another
ROUTE_WIDTH = 0.4
BRIDGE_WIDTH = 1.64
TV1_PAD = 0.62
# Shields: a gnd line on the route's layer at this gap from its edge, as inside the filter
SHIELD_GAP = {"Metal5": 1.8, "TopMetal1": 2.0}
SHIELD_WIDTH = {"Metal5": 0.4, "TopMetal1": 1.64}
# Shields keep at least this far from any other route on their layer
SHIELD_CLEAR = 1.2
# Pitch of parallel routes with one shared shield between them
ROUTE_PITCH = 4.4

# Floorplan: space between the two VGAs, the filter's vertical offset against the VGA pair
VGA_GAP = 2.0
# Channel between the filter and the VGAs: the first vertical, then the tails' columns
FIRST_VERTICAL = 2.4
TAIL_WIDTH = 3.0
TAIL_PITCH = 4.0
TAIL_START = 27.5
TAIL_MARGIN = 2.5
# Reach of a top-level wire into a cell's pin shape
OVERLAP = 0.5

# Right of the VGAs: the cascode column, the control cell's line columns, the output columns
CASCODE_COLUMN = 4.7
LINE_START = 7.2
LINE_WIDTH = 1.0
OUT_BRANCH = 3.0
OUT_TRUNK = 6.0
OUT_N_COLUMN = 26.2
OUT_P_COLUMN = 35.2
OUTPUT_GAP = 44.0
CROSSING_HALF = 5.0

# Gutter under the top row: its top, the stacks of the straight lines, and the tracks
GUTTER_MARGIN = 4.0
GUTTER_STACKS = 1.6
TAIL_TRACK_PITCH = 4.5
LINE_TRACK_PITCH = 2.0
GUTTER_BOTTOM_MARGIN = 2.0

# Bottom row: the bias cell's right edge past the VGAs' input edge, and the space to the control cell
BIAS_RIGHT = 10.0

# Supply rails on TopMetal2 over the bottom row, in the control cell's own height, and their widths
GND_RAIL_LEVEL = 360.0
VCC_RAIL_LEVEL = 300.0
RAIL_WIDTH = 14.0
GND_DROP_WIDTH = 4.0
VCC_DROP_WIDTH = 12.0
VB_WIDTH = 2.0
# Level of the gnd drop's landing in the channel, under the Q routes
GND_LANDING = -50.0


class TopDrawing(Drawing):
    """A drawing that also knows TopVia2 and TopMetal2."""

    def layer(self, name: str, datatype: int | None = None) -> int:
        if name not in UPPER_LAYERS:
            return super().layer(name, datatype)
        layer, default = UPPER_LAYERS[name]
        key = (layer, default if datatype is None else datatype)
        if key not in self.indexes:
            self.indexes[key] = self.layout.layer(*key)
        return self.indexes[key]


@dataclass
class Placed:
    """A cell instance with its transformation and its ports in top-level um."""

    cell: db.Cell
    trans: db.DTrans
    ports: dict = field(default_factory=dict)

    def box(self) -> db.DBox:
        return self.cell.dbbox().transformed(self.trans)


@dataclass
class Route:
    """One I or Q net: its path with the layer of each segment, and the via points."""

    net: str
    points: list
    layers: list

    def length(self) -> float:
        return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(self.points, self.points[1:]))


class LayoutError(Exception):
    """A cell that the top level cannot place or join."""


def cell_ports(layout: db.Layout, cell: db.Cell) -> dict:
    """Return each port label of a cell's own shapes: {name: (metal, x, y)} in the cell's um."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25 or info.layer not in LAYER_NAMES:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            found[text.string] = (LAYER_NAMES[info.layer], text.x, text.y)
    return found


class TopLevel:
    """Places the five cells and joins every net of the top-level netlist."""

    def __init__(self, folder: Path):
        self.d = TopDrawing(TOP)
        self.layout = self.d.layout
        self.placed = {}
        self.iq_routes = []
        self.read(folder)

    # Cells

    def read(self, folder: Path):
        """Read each cell's GDS, renaming the sub-cells that two files share."""
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
        for name in CELLS:
            path = folder / f"{name}.gds"
            if not path.is_file():
                raise LayoutError(f"no GDS of the {name} cell at {path}")
            try:
                self.layout.read(str(path), options)
            except RuntimeError as error:
                raise LayoutError(f"cannot read {path}: {error}") from None
            cell = self.layout.cell(name)
            if cell is None:
                raise LayoutError(f"{path} holds no cell {name}")
        for name in CELLS:
            if not cell_ports(self.layout, self.layout.cell(name)):
                raise LayoutError(f"the {name} cell labels no port")

    def place(self, key: str, name: str, trans: db.DTrans):
        cell = self.layout.cell(name)
        placed = Placed(cell, trans, {})
        for port, (metal, x, y) in cell_ports(self.layout, cell).items():
            point = trans * db.DPoint(x, y)
            placed.ports[port] = (metal, point.x, point.y)
        self.placed[key] = placed
        self.d.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def port(self, key: str, name: str) -> tuple:
        ports = self.placed[key].ports
        if name not in ports:
            raise LayoutError(f"the {self.placed[key].cell.name} cell has no port {name}")
        return ports[name]

    def flat(self, key: str, layer: str) -> db.Region:
        """Return a placed cell's shapes on one layer, flattened, in top-level dbu."""
        placed = self.placed[key]
        region = db.Region(placed.cell.begin_shapes_rec(self.d.layer(layer)))
        dbu = self.layout.dbu
        return region.transformed(db.CplxTrans(dbu).inverted() * db.DCplxTrans(placed.trans) * db.CplxTrans(dbu))

    def spine(self, key: str, net: str) -> db.DBox:
        """Return the bounds of the metal under a cell's port label, such as a row cell's Metal4 spine, in top-level um."""
        metal, x, y = self.port(key, net)
        point = db.Point(round(x / self.layout.dbu), round(y / self.layout.dbu))
        for polygon in self.flat(key, metal).merged().each():
            if polygon.inside(point):
                return polygon.bbox().to_dtype(self.layout.dbu)
        raise LayoutError(f"no {metal} shape under the {net} label of the {key} cell")

    # Drawing helpers

    def box(self, layer: str, left: float, bottom: float, right: float, top: float):
        return self.d.box(layer, left, bottom, right, top)

    def wire(self, layer: str, points: list, width: float):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.d.wire(layer, x0, y0, x1, y1, width)

    def cut_array(self, cut: str, rule: tuple, left: float, bottom: float, right: float, top: float):
        """Fill a box with upper-via cuts inside both metals' enclosures."""
        size, space, below, above = rule
        margin = max(below, above)
        pitch = size + space
        columns = int((right - left - 2 * margin - size) / pitch + 1e-6) + 1
        rows = int((top - bottom - 2 * margin - size) / pitch + 1e-6) + 1
        if right - left < size + 2 * margin or top - bottom < size + 2 * margin:
            raise LayoutError(f"no {cut} fits in {right - left:.2f} x {top - bottom:.2f} um")
        x, y = snap((left + right) / 2), snap((bottom + top) / 2)
        for column in range(columns):
            for row in range(rows):
                cx = x + (column - (columns - 1) / 2) * pitch
                cy = y + (row - (rows - 1) / 2) * pitch
                self.box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def stack(self, left: float, bottom: float, right: float, top: float, low: str, high: str):
        """Draw one box on every metal from low to high, joined by filled cuts."""
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
        metals = order[order.index(low):order.index(high) + 1]
        for metal in metals:
            self.box(metal, left, bottom, right, top)
        for lower in metals[:-1]:
            if lower == "Metal5":
                self.cut_array("TopVia1", TOP_VIA1, left, bottom, right, top)
            elif lower == "TopMetal1":
                self.cut_array("TopVia2", TOP_VIA2, left, bottom, right, top)
            else:
                cut = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}[lower]
                self.d.cut_fill(cut, left, bottom, right, top, margin=0.06)

    def small_stack(self, x: float, y: float, low: str, high: str, width: float = 0.8):
        """Draw a via stack at a point, with pads wide enough for every cut."""
        pads = {"TopMetal1": 2.0, "TopMetal2": 2.0}
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
        metals = order[order.index(low):order.index(high) + 1]
        for metal in metals:
            half = pads.get(metal, width) / 2
            if metal == "Metal5" and high in ("TopMetal1", "TopMetal2"):
                half = max(half, TV1_PAD / 2)
            self.box(metal, x - half, y - half, x + half, y + half)
        for lower in metals[:-1]:
            if lower == "Metal5":
                self.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            elif lower == "TopMetal1":
                self.box("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
            else:
                cut = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}[lower]
                self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def text(self, name: str, metal: str, x: float, y: float):
        """Name a net with a text only, on a metal's text purpose."""
        self.d.top.shapes(self.d.layer(metal, 25)).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    def port_label(self, name: str, metal: str, x: float, y: float):
        """Label a top-level port with a text and a pin box on a small piece of top-cell metal."""
        self.box(metal, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.d.label(name, metal, x, y)

    # Floorplan

    def floorplan(self):
        """Place the cells: filter, VGAs and output in the top row, bias and control under them."""
        vga = cell_ports(self.layout, self.layout.cell("gilbert_vga"))
        vga_box = self.layout.cell("gilbert_vga").dbbox()
        # Abut the two VGAs' substrate sides about y = 0, input edges facing the filter
        self.half = snap(-vga_box.left + VGA_GAP / 2)
        in_x = vga["in_p"][1]
        # Turn VGA_I so its inputs face left and in_p lies up; VGA_Q the other way
        targets = {"i_p": self.half + in_x, "i_n": self.half - in_x, "q_n": -self.half + in_x, "q_p": -self.half - in_x}
        filter_ports = cell_ports(self.layout, self.layout.cell("polyphase"))
        filter_box = self.layout.cell("polyphase").dbbox()
        offsets = {net: filter_ports[net][2] for net in IQ_NETS}
        centre = (offsets["q_p"] + offsets["q_n"]) / 2
        # Set the filter's height so that the longer route of each pair is equally long
        spread = {net: offsets[net] - centre for net in IQ_NETS}
        shift = snap((targets["i_p"] - spread["i_p"] + targets["q_p"] - spread["q_p"]) / 2)
        self.sources = {net: snap(shift + spread[net]) for net in IQ_NETS}
        self.targets = {net: snap(value) for net, value in targets.items()}
        self.route_start = snap(filter_ports["i_p"][1] + 0.2 - filter_box.right)
        self.place("filter", "polyphase", db.DTrans(db.DVector(snap(-filter_box.right), snap(shift - centre))))

        # Channel: four verticals, then the tails' columns, then the VGAs
        self.columns = {"i_p": FIRST_VERTICAL}
        self.columns["i_n"] = snap(self.columns["i_p"] + ROUTE_PITCH)
        self.columns["i_n_back"] = snap(self.columns["i_n"] + ROUTE_PITCH)
        self.columns["q_n"] = self.columns["i_n_back"]
        self.columns["q_n_back"] = snap(self.columns["q_n"] + ROUTE_PITCH)
        self.columns["q_p"] = snap(self.columns["q_n_back"] + ROUTE_PITCH)
        bridge_reach = self.columns["q_p"] + BRIDGE_WIDTH / 2 + SHIELD_GAP["TopMetal1"] + SHIELD_WIDTH["TopMetal1"]
        start = max(TAIL_START, snap(bridge_reach + 1.5 + TAIL_WIDTH / 2))
        self.tail_x = {net: snap(start + index * TAIL_PITCH) for index, net in enumerate(("tail_i_p", "tail_i_n", "tail_q_n", "tail_q_p"))}
        self.edge = snap(self.tail_x["tail_q_p"] + TAIL_WIDTH / 2 + TAIL_MARGIN)
        self.place("vga_i", "gilbert_vga", db.DTrans(db.DTrans.M45, db.DVector(self.edge, self.half)))
        self.place("vga_q", "gilbert_vga", db.DTrans(db.DTrans.R270, db.DVector(self.edge, -self.half)))
        self.vga_right = snap(self.edge + vga_box.height())

        # Output cell beside the VGAs, centred on their join
        output_box = self.layout.cell("output").dbbox()
        self.out_x = {"n": snap(self.vga_right + OUT_N_COLUMN), "p": snap(self.vga_right + OUT_P_COLUMN)}
        self.place("output", "output", db.DTrans(db.DVector(snap(self.vga_right + OUTPUT_GAP - output_box.left), 0.0)))

        # Gutter under the top row, then the bias and control cells with their tops level
        lowest = min(self.placed[key].box().bottom for key in ("filter", "vga_i", "vga_q", "output"))
        self.gutter_top = snap(lowest - GUTTER_MARGIN)
        self.stack_row = snap(self.gutter_top - GUTTER_STACKS)
        tails = ("tail_i_p", "tail_i_n", "tail_q_n", "tail_q_p")
        lines = ("cascode", "bleed_gate", "common_mode", "off", "replica", "reference_i", "reference_q")
        self.tracks = {}
        y = self.stack_row - 2.0 - TAIL_WIDTH / 2
        for net in tails:
            self.tracks[net] = snap(y)
            y -= TAIL_TRACK_PITCH
        y += TAIL_TRACK_PITCH - TAIL_WIDTH / 2 - 1.0 - LINE_WIDTH / 2 - 1.0
        for net in lines:
            self.tracks[net] = snap(y)
            y -= LINE_TRACK_PITCH
        self.vb_level = snap(y - 1.0)
        self.row_top = snap(self.vb_level - 1.0 - GUTTER_BOTTOM_MARGIN)
        bias_box = self.layout.cell("bias").dbbox()
        self.place("bias", "bias", db.DTrans(db.DVector(snap(self.edge + BIAS_RIGHT - bias_box.right), snap(self.row_top - bias_box.top))))
        # Mirror the control cell so that its spines face the VGAs, the first base line past the cascode's column
        control = cell_ports(self.layout, self.layout.cell("control"))
        control_box = self.layout.cell("control").dbbox()
        lines = ("quad_i_p", "quad_i_n", "dump_i", "quad_q_p", "quad_q_n", "dump_q")
        self.control_origin = snap(self.vga_right + LINE_START + max(control[net][1] for net in lines))
        self.control_y = snap(self.row_top - control_box.top)
        self.place("control", "control", db.DTrans(db.DTrans.M90, db.DVector(self.control_origin, self.control_y)))
        bias_right = self.placed["bias"].box().right
        control_left = self.placed["control"].box().left
        if control_left < bias_right + 5.0:
            raise LayoutError(f"the control cell at {control_left:.1f} um overlaps the bias cell to {bias_right:.1f} um")

    # I and Q routes

    def draw_iq(self):
        """Route the filter's four outputs to the VGAs between gnd shields, each pair's routes equally long."""
        s, t, c = self.sources, self.targets, self.columns
        start, end = self.route_start, snap(self.edge + OVERLAP)
        # Give the shorter route of each pair a hook that makes up the difference
        long_i, long_q = t["i_p"] - s["i_p"], s["q_p"] - t["q_p"]
        hook_i = snap((long_i - (t["i_n"] - s["i_n"])) / 2)
        hook_q = snap((long_q - (s["q_n"] - t["q_n"])) / 2)
        if min(hook_i, hook_q) < 0:
            raise LayoutError("the filter's outputs do not straddle the VGAs' inputs as the floorplan expects")
        shield = ROUTE_PITCH / 2 + SHIELD_WIDTH["Metal5"] / 2 + SHIELD_GAP["Metal5"] + TV1_PAD / 2 + 0.1
        # Bridge i_n over both Q outputs, and q_p over q_n
        over_q = snap(s["q_p"] + shield)
        below_qn = snap(t["q_n"] - shield)
        self.iq_routes = [
            Route("i_p", [(start, s["i_p"]), (c["i_p"], s["i_p"]), (c["i_p"], t["i_p"]), (end, t["i_p"])], ["Metal5"] * 3),
            Route("i_n", [(start, s["i_n"]), (c["i_n"], s["i_n"]), (c["i_n"], over_q), (c["i_n"], t["i_n"] + hook_i),
                          (c["i_n_back"], t["i_n"] + hook_i), (c["i_n_back"], t["i_n"]), (end, t["i_n"])],
                  ["Metal5", "TopMetal1", "Metal5", "Metal5", "Metal5", "Metal5"]),
            Route("q_n", [(start, s["q_n"]), (c["q_n"], s["q_n"]), (c["q_n"], t["q_n"] - hook_q),
                          (c["q_n_back"], t["q_n"] - hook_q), (c["q_n_back"], t["q_n"]), (end, t["q_n"])], ["Metal5"] * 5),
            # Rise to TopMetal1 at q_p's corner, since a short Metal5 stub there leaves its landing unshielded
            Route("q_p", [(start, s["q_p"]), (c["q_p"], s["q_p"]), (c["q_p"], below_qn),
                          (c["q_p"], t["q_p"]), (end, t["q_p"])], ["Metal5", "TopMetal1", "Metal5", "Metal5"]),
        ]
        boxes = {"Metal5": {}, "TopMetal1": {}}
        for route in self.iq_routes:
            for layer in boxes:
                boxes[layer][route.net] = []
            for index, (a, b) in enumerate(zip(route.points, route.points[1:])):
                layer = route.layers[index]
                width = ROUTE_WIDTH if layer == "Metal5" else BRIDGE_WIDTH
                boxes[layer][route.net].append(self.d.wire(layer, a[0], a[1], b[0], b[1], width))
                # Change layers through one TopVia1 on a widened Metal5 pad
                if index and route.layers[index - 1] != layer:
                    x, y = a
                    boxes["Metal5"][route.net].append(self.box("Metal5", x - TV1_PAD / 2, y - TV1_PAD / 2, x + TV1_PAD / 2, y + TV1_PAD / 2))
                    self.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            # Name the net on its route just outside the filter
            self.text(route.net, "Metal5", 1.0, route.points[0][1])
        self.draw_shields(boxes)

    def region(self, boxes: list, grow: float = 0.0) -> db.Region:
        """Return boxes in dbu, each grown by a distance with square corners, merged."""
        region = db.Region()
        for box in boxes:
            region.insert(box.enlarged(grow, grow).to_itype(self.layout.dbu))
        return region.merged()

    def draw_shields(self, boxes: dict):
        """Draw a gnd line at a fixed gap on both sides of every route, on its own layer, outside the cells."""
        dbu = self.layout.dbu
        channel = db.Region(db.DBox(0.0, -1000.0, self.edge, 1000.0).to_itype(dbu))
        self.shields = {}
        for layer, nets in boxes.items():
            gap, width = SHIELD_GAP[layer], SHIELD_WIDTH[layer]
            every = [box for net_boxes in nets.values() for box in net_boxes]
            rings = db.Region()
            for net_boxes in nets.values():
                if net_boxes:
                    rings += self.region(net_boxes, gap + width) - self.region(net_boxes, gap)
            clear = SHIELD_CLEAR if layer == "Metal5" else gap
            self.shields[layer] = (rings.merged() - self.region(every, clear)) & channel
        # Continue the filter's own shields from their ends to its edge
        filter_metal5 = self.flat("filter", "Metal5")
        pitch = ROUTE_PITCH
        levels = sorted(self.sources.values())
        for y in [levels[0] - pitch / 2] + [level + pitch / 2 for level in levels]:
            probe = db.DBox(self.route_start - 0.1, y - 0.05, self.route_start + 0.1, y + 0.05).to_itype(dbu)
            lines = [polygon.bbox() for polygon in filter_metal5.each() if polygon.bbox().overlaps(probe)]
            if not lines:
                raise LayoutError(f"the filter has no shield line at {y:.2f} um by its outputs")
            right = max(line.right for line in lines) * dbu
            half = SHIELD_WIDTH["Metal5"] / 2
            self.shields["Metal5"].insert(db.DBox(right - OVERLAP, y - half, 0.0, y + half).to_itype(dbu))
        self.shields["Metal5"].merge()
        for layer, region in self.shields.items():
            self.d.top.shapes(self.d.layer(layer)).insert(region)
        # Tie each bridge's TopMetal1 shield to a Metal5 shield under it
        routes5 = self.region([box for net_boxes in boxes["Metal5"].values() for box in net_boxes])
        self.ties = []
        for polygon in self.shields["TopMetal1"].each():
            ring = db.Region(polygon)
            sites = (ring.sized(-round(0.42 / dbu)).sized(-round(0.21 / dbu))
                     & self.shields["Metal5"].sized(-round(0.19 / dbu))) - routes5.sized(round((SHIELD_CLEAR + TV1_PAD / 2) / dbu))
            pieces = sorted((piece.bbox() for piece in sites.each()), key=lambda box: (-box.area(), box.left, box.bottom))
            if not pieces:
                raise LayoutError("a TopMetal1 shield has no place for its TopVia1 to a Metal5 shield")
            centre = pieces[0].center().to_dtype(dbu)
            x, y = snap(centre.x), snap(centre.y)
            self.box("Metal5", x - TV1_PAD / 2, y - TV1_PAD / 2, x + TV1_PAD / 2, y + TV1_PAD / 2)
            self.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            self.ties.append((x, y))
        # Name every piece of shield gnd on its layer
        for layer, region in self.shields.items():
            for polygon in region.each():
                piece = max(polygon.decompose_trapezoids(), key=lambda part: part.bbox().area()).bbox().center().to_dtype(dbu)
                self.text("gnd", layer, piece.x, piece.y)

    # Tails and lines from the bottom row

    def riser(self, key: str, net: str, width: float, top: float) -> float:
        """Land Metal5 on a row cell's spine at its top end and run it up to a level; return its x."""
        spine = self.spine(key, net)
        x = snap(spine.center().x)
        width = min(width, spine.width())
        landing = min(spine.height(), 3.0)
        self.box("Metal5", x - width / 2, spine.top - landing, x + width / 2, top)
        self.d.cut_fill("Via4", x - width / 2, spine.top - landing, x + width / 2, spine.top, margin=0.06)
        return x

    def draw_tails(self):
        """Run each tail from its bias spine up to its gutter track, across, and up the channel to its VGA."""
        pins = {"tail_i_p": ("vga_i", "tail_p"), "tail_i_n": ("vga_i", "tail_n"), "tail_q_p": ("vga_q", "tail_p"), "tail_q_n": ("vga_q", "tail_n")}
        half = TAIL_WIDTH / 2
        for net, (vga, pin) in pins.items():
            track = self.tracks[net]
            source = self.riser("bias", net, TAIL_WIDTH, track + half)
            column = self.tail_x[net]
            target = self.port(vga, pin)[2]
            self.box("Metal4", min(source, column) - half, track - half, max(source, column) + half, track + half)
            self.d.cut_fill("Via4", source - half, track - half, source + half, track + half)
            self.box("Metal3", column - half, track - half, column + half, target + half)
            self.d.cut_fill("Via3", column - half, track - half, column + half, track + half)
            self.box("Metal3", column - half, target - half, self.edge + OVERLAP, target + half)

    def track(self, net: str, source: float, target: float, width: float = LINE_WIDTH):
        y = self.tracks[net]
        self.box("Metal4", min(source, target) - width / 2, y - width / 2, max(source, target) + width / 2, y + width / 2)

    def draw_bias_lines(self):
        """Join the bias cell to the control cell, the cascode to both VGAs, and the loop lines to the output cell."""
        # Bias to control: up to a track, across, down to the control spine
        for net in ("off", "replica", "reference_i", "reference_q"):
            y = self.tracks[net]
            width = 1.5 if net == "replica" else 0.5
            source = self.riser("bias", net, width, y + LINE_WIDTH / 2)
            target = self.riser("control", net, width, y + LINE_WIDTH / 2)
            self.track(net, source, target)
            for x in (source, target):
                w = min(width, LINE_WIDTH)
                self.d.cut_fill("Via4", x - w / 2, y - LINE_WIDTH / 2, x + w / 2, y + LINE_WIDTH / 2)
        # Cascode: across to its column right of the VGAs, then up to both VGAs' cascode risers
        y = self.tracks["cascode"]
        source = self.riser("bias", "cascode", LINE_WIDTH, y + LINE_WIDTH / 2)
        column = snap(self.vga_right + CASCODE_COLUMN)
        self.track("cascode", source, column)
        self.d.cut_fill("Via4", source - 0.5, y - 0.5, source + 0.5, y + 0.5)
        self.small_stack(column, y, "Metal3", "Metal4", LINE_WIDTH)
        levels = [self.port(vga, "cascode")[2] for vga in ("vga_i", "vga_q")]
        self.box("Metal3", column - 0.5, y - 0.5, column + 0.5, max(levels) + 0.5)
        for level in levels:
            self.base_tap(column, level)
        # Loop lines: across under the output cell, up to its bottom edge
        for net in ("bleed_gate", "common_mode"):
            y = self.tracks[net]
            source = self.riser("bias", net, 0.5, y + LINE_WIDTH / 2)
            metal, x, top = self.port("output", net)
            self.track(net, source, x)
            self.d.cut_fill("Via4", source - 0.25, y - 0.5, source + 0.25, y + 0.5)
            self.small_stack(x, y, "Metal3", "Metal4", LINE_WIDTH)
            edge = self.placed["output"].box().bottom
            level = snap(edge - 2.0)
            self.box("Metal3", x - 0.5, y - 0.5, x + 0.5, level + 0.5)
            order = ["Metal2", "Metal3", "Metal4", "Metal5"]
            low, high = sorted((order.index(metal), order.index("Metal3")))
            self.small_stack(x, level, order[low], order[high], LINE_WIDTH)
            self.box(metal, x - 0.5, level - 0.5, x + 0.5, top)
        # Lower-base level: up to the gutter, over to the filter on TopMetal2, down onto its strap
        x = self.riser("bias", "vb", 0.5, self.vb_level + 0.31)
        self.small_stack(x, self.vb_level, "Metal5", "TopMetal2")
        _, _, strap_y = self.port("filter", "vb")
        strap = self.spine("filter", "vb")
        middle = snap(strap.center().x)
        self.d.wire("TopMetal2", x, self.vb_level, middle, self.vb_level, VB_WIDTH)
        self.d.wire("TopMetal2", middle, self.vb_level, middle, strap_y, VB_WIDTH)
        self.small_stack(middle, strap_y, "Metal2", "TopMetal2")
        self.box("Via1", middle - 0.095, strap_y - 0.095, middle + 0.095, strap_y + 0.095)

    def base_tap(self, column: float, level: float):
        """Join a Metal3 column to a VGA riser at the VGA's right edge, across on Metal4."""
        stub = snap(self.vga_right + 1.6)
        self.small_stack(column, level, "Metal3", "Metal4", LINE_WIDTH)
        self.box("Metal4", stub - 0.5, level - 0.5, column + 0.5, level + 0.5)
        self.small_stack(stub, level, "Metal3", "Metal4", LINE_WIDTH)
        self.box("Metal3", self.vga_right - OVERLAP, level - 0.5, stub + 0.5, level + 0.5)

    def draw_control_lines(self):
        """Run the quad and dump lines from the control cell straight up to the VGAs' right edges."""
        pins = {"quad_i_p": ("vga_i", "quad_p"), "quad_i_n": ("vga_i", "quad_n"), "dump_i": ("vga_i", "dump"),
                "quad_q_p": ("vga_q", "quad_p"), "quad_q_n": ("vga_q", "quad_n"), "dump_q": ("vga_q", "dump")}
        for net, (vga, pin) in pins.items():
            x = self.riser("control", net, LINE_WIDTH, self.stack_row + 0.4)
            self.small_stack(x, self.stack_row, "Metal3", "Metal5", LINE_WIDTH)
            level = self.port(vga, pin)[2]
            self.box("Metal3", x - 0.5, self.stack_row, x + 0.5, level + 0.5)
            self.base_tap(x, level)
        # Label the control ports on Metal5 over their spines
        for net in ("wi", "wq", "si", "sq"):
            spine = self.spine("control", net)
            x, y = snap(spine.center().x), snap(spine.top - 0.5)
            self.box("Metal5", spine.left, spine.top - 1.0, spine.right, spine.top)
            self.box("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.d.label(net, "Metal5", x, y, size=0.4)

    # Outputs

    def draw_outputs(self):
        """Join both VGAs' collectors to the output cell on TopMetal1, out_n under out_p on Metal5 where they cross."""
        for side in ("p", "n"):
            net = f"out_{side}"
            column = self.out_x[side]
            branches = [self.port(vga, net)[2] for vga in ("vga_i", "vga_q")]
            _, port_x, port_y = self.port("output", net)
            for y in branches:
                # Take each collector trunk up to TopMetal1 just outside the VGA
                self.box("Metal5", self.vga_right - 1.0, y - 1.0, self.vga_right + 2.2, y + 1.0)
                self.cut_array("TopVia1", TOP_VIA1, self.vga_right, y - 1.0, self.vga_right + 2.2, y + 1.0)
                self.box("TopMetal1", self.vga_right, y - OUT_BRANCH / 2, column, y + OUT_BRANCH / 2)
            # Size each piece of the column by the branches beyond it from the port
            levels = sorted(set(branches + [port_y]))
            for low, high in zip(levels, levels[1:]):
                beyond = sum(1 for y in branches if (y >= high if port_y <= low else y <= low))
                width = OUT_BRANCH * beyond
                self.box("TopMetal1", column - width / 2, low - OUT_BRANCH / 2, column + width / 2, high + OUT_BRANCH / 2)
            right = port_x + 1.0
            half = OUT_TRUNK / 2
            if side == "p":
                self.box("TopMetal1", column - OUT_BRANCH / 2, port_y - half, right, port_y + half)
            else:
                crossing = self.out_x["p"]
                near, far = crossing - CROSSING_HALF, crossing + CROSSING_HALF
                self.box("TopMetal1", column - OUT_TRUNK / 2, port_y - half, near, port_y + half)
                self.box("Metal5", near - 2.0, port_y - half, far + 2.0, port_y + half)
                self.cut_array("TopVia1", TOP_VIA1, near - 2.0, port_y - half, near, port_y + half)
                self.cut_array("TopVia1", TOP_VIA1, far, port_y - half, far + 2.0, port_y + half)
                self.box("TopMetal1", far, port_y - half, right, port_y + half)
            self.text(net, "TopMetal1", column, port_y)


    # Supplies

    def drop(self, key: str, net: str, level: float, height: float = RAIL_WIDTH) -> db.DBox:
        """Stack a rail down onto a row cell's supply spine where the rail crosses it."""
        spine = self.spine(key, net)
        if not spine.bottom <= level - height / 2 and level + height / 2 <= spine.top:
            raise LayoutError(f"the {net} spine of the {key} cell does not reach the rail at {level:.1f} um")
        box = db.DBox(spine.left, level - height / 2, spine.right, level + height / 2)
        self.stack(box.left, box.bottom, box.right, box.top, "Metal5", "TopMetal2")
        self.d.cut_fill("Via4", box.left, box.bottom, box.right, box.top, margin=0.06)
        return box

    def output_supply_site(self) -> db.DBox:
        """Find the lowest place on the output cell's vcc metal with its upper layers free for a stack."""
        dbu = self.layout.dbu
        metal, x, y = self.port("output", "vcc")
        point = db.Point(round(x / dbu), round(y / dbu))
        supply = [polygon for polygon in self.flat("output", metal).merged().each() if polygon.inside(point)]
        if not supply:
            raise LayoutError("no metal under the output cell's vcc label")
        free = db.Region(supply[0]) - self.flat("output", "Metal5").sized(round(0.6 / dbu))
        free -= self.flat("output", "TopMetal1").sized(round(2.0 / dbu))
        for half_width, half_height in ((6.0, 4.0), (4.0, 3.0), (2.0, 2.0)):
            centres = free.sized(-round(half_width / dbu), -round(half_height / dbu), 2)
            if not centres.is_empty():
                best = min(centres.each(), key=lambda polygon: (polygon.bbox().bottom, -polygon.bbox().right)).bbox()
                cx, cy = snap(best.center().x * dbu), snap(best.bottom * dbu)
                return db.DBox(cx - half_width, cy - half_height, cx + half_width, cy + half_height)
        raise LayoutError("the output cell leaves no room over its vcc metal for a supply stack")

    def draw_supplies(self):
        """Run gnd and vcc on TopMetal2 rails over the bottom row and drop them onto every cell's supply."""
        gnd_level = snap(self.control_y + GND_RAIL_LEVEL)
        vcc_level = snap(self.control_y + VCC_RAIL_LEVEL)
        half = RAIL_WIDTH / 2
        gnd = [self.drop("bias", "gnd", gnd_level), self.drop("bias", "tail_ground", gnd_level), self.drop("control", "gnd", gnd_level)]
        vcc = [self.drop("bias", "vcc", vcc_level), self.drop("bias", "bleed_supply", vcc_level), self.drop("control", "vcc", vcc_level)]
        # Drop gnd into the channel, beside the filter, to the shields, both VGAs' rings and the output ring
        x, y = self.ties[0]
        landing = GND_LANDING
        self.small_stack(x, landing, "Metal2", "TopMetal2")
        self.box("TopMetal2", x - GND_DROP_WIDTH / 2, gnd_level, x + GND_DROP_WIDTH / 2, landing + 1.0)
        self.small_stack(x, y, "Metal2", "Metal5")
        self.box("Metal2", x - 0.5, landing, x + 0.5, max(y, 0.0) + 0.5)
        output_edge = self.placed["output"].box().left
        self.box("Metal2", x - 0.5, -0.5, output_edge - 0.9, 0.5)
        self.box("Metal2", self.edge + 10.0, -1.4, self.vga_right - 10.0, 1.4)
        ring = output_edge + 0.4
        self.box("Metal1", output_edge - 1.6, -0.5, ring + 0.3, 0.5)
        self.box("Via1", output_edge - 1.3, -0.305, output_edge - 1.11, -0.115)
        self.box("Via1", output_edge - 1.3, 0.115, output_edge - 1.11, 0.305)
        # Feed the output cell's vcc from the vcc rail on a wide TopMetal2 column
        site = self.output_supply_site()
        self.stack(site.left, site.bottom, site.right, site.top, "Metal5", "TopMetal2")
        self.d.cut_fill("Via4", site.left, site.bottom, site.right, site.top, margin=0.06)
        column = snap(site.center().x)
        gnd_right = max(box.right for box in gnd) + 2.0
        if column - VCC_DROP_WIDTH / 2 < gnd_right + 5.0:
            raise LayoutError(f"the output cell's vcc column at {column:.1f} um would cross the gnd rail")
        self.box("TopMetal2", column - VCC_DROP_WIDTH / 2, vcc_level - half, column + VCC_DROP_WIDTH / 2, site.top)
        self.box("TopMetal2", min(box.left for box in gnd) - 2.0, gnd_level - half, gnd_right, gnd_level + half)
        self.box("TopMetal2", min(box.left for box in vcc) - 2.0, vcc_level - half, column + VCC_DROP_WIDTH / 2, vcc_level + half)
        # Label the supplies on the TopMetal1 of the bias cell's stacks
        for name, box in (("gnd", gnd[1]), ("vcc", vcc[0])):
            centre = box.center()
            self.d.label(name, "TopMetal1", snap(centre.x), snap(centre.y), size=0.4)

    def label_ports(self):
        """Label the RF ports on small pieces of top-cell metal over the cells' own pins."""
        for key, nets in (("filter", ("rfin_p", "rfin_n")), ("output", ("rfout_p", "rfout_n"))):
            for net in nets:
                metal, x, y = self.port(key, net)
                self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                self.d.label(net, metal, x, y, size=0.4)

    def build(self):
        self.floorplan()
        self.draw_iq()
        self.draw_tails()
        self.draw_bias_lines()
        self.draw_control_lines()
        self.draw_outputs()
        self.draw_supplies()
        self.label_ports()
        return self.d


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Place the modulator's cells and join them in the top cell.")
    parser.add_argument("--cells", default="build/gds", help="folder of the five cells' GDS files")
    parser.add_argument("--output", default="build/gds/vector_modulator.gds")
    arguments = parser.parse_args(argv)

    # Read the cells and draw, then write only a whole layout
    print(f"vector_modulator layout: reading {', '.join(CELLS)} from {arguments.cells}")
    try:
        top = TopLevel(Path(arguments.cells))
        drawing = top.build()
    except LayoutError as error:
        print(f"vector_modulator layout: {error}", file=sys.stderr)
        return 2
    for route in top.iq_routes:
        print(f"vector_modulator layout: {route.net} route {route.length():.2f} um")
    drawing.write(arguments.output)
    box = drawing.top.dbbox()
    print(f"vector_modulator layout: wrote {arguments.output}, {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
