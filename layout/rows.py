"""Row placer for kit netlists."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import CUT_SIZE, CUT_SPACE, Drawing, load_kit_cells, snap  # noqa: E402

# Net that the substrate, every NMOS bulk and every npn13G2 and rppd substrate terminal share
GROUND = "gnd"

# Netlist models: PCell, terminal names and parameters with their kind
MODELS = {
    "sg13_lv_nmos": ("nmos", ("d", "g", "s", "b"), {"w": "size", "l": "size", "ng": "count", "m": "count"}),
    "sg13_hv_nmos": ("nmosHV", ("d", "g", "s", "b"), {"w": "size", "l": "size", "ng": "count", "m": "count"}),
    "sg13_lv_pmos": ("pmos", ("d", "g", "s", "b"), {"w": "size", "l": "size", "ng": "count", "m": "count"}),
    "sg13_hv_pmos": ("pmosHV", ("d", "g", "s", "b"), {"w": "size", "l": "size", "ng": "count", "m": "count"}),
    "npn13g2": ("npn13G2", ("c", "b", "e", "bn"), {"nx": "count", "ny": "count", "m": "count"}),
    "rppd": ("rppd", ("p", "n", "b"), {"w": "size", "l": "size", "m": "count"}),
    "cap_cmim": ("cmim", ("p", "n"), {"w": "size", "l": "size", "m": "count"}),
}

# Smallest gate lengths of the thin and thick oxide devices, in um
LENGTH_MIN = {"nmos": 0.13, "pmos": 0.13, "nmosHV": 0.45, "pmosHV": 0.4}

# Rows from the bottom of the cell up, by the PCells that may share one: thin and thick
# oxide keep apart, so that each thick row lies under one ThickGateOx box
ROW_FAMILIES = (("cmim", "rppd", "npn13G2"), ("nmos",), ("nmosHV",), ("pmos",), ("pmosHV",))
THICK = ("nmosHV", "pmosHV")

# Wires: default width and space between wires of different nets, in um
WIDTH_DEFAULT = 0.5
WIDTH_MIN = 0.5
SPACE = 0.6

# Floorplan gaps in um: between devices of a row, between NWells of different nets, before
# and after a routing channel, and from the last device to the first net spine
UNIT_GAP = 1.0
CAP_GAP = 2.0
WELL_GAP = 4.0
CHANNEL_MARGIN = 1.0
SPINE_MARGIN = 2.0

# Rows wrap past this width unless one device is wider
ROW_LIMIT = 150.0
ROW_LIMIT_RANGE = (50.0, 500.0)

# Substrate strips: width, implant overhang and contact pitch
STRIP_WIDTH = 0.78
STRIP_IMPLANT = 0.03
CONTACT = 0.16
CONTACT_PITCH = 0.36

# MOS: widened Metal1 and Metal2 over each source and drain strip
STRIP_METAL1 = 0.23
STRIP_METAL2 = 0.26
# Gate poly bar under the fingers and its contacts, from the Activ edge down
GATE_BAR = (-0.48, -0.18)
GATE_CONTACT = (-0.41, -0.25)
GATE_METAL1 = (-0.46, -0.20)
# Source bar top, under the gate bar; drain bar and well or substrate tap above the Activ
SOURCE_BAR_TOP = -0.8
DRAIN_BAR_GAP = 0.6
TAP_GAP = 0.8
TAP_HEIGHT = 1.0
# NWell enclosure of P+ Activ and of the n-tap, the thick oxide value for both oxides
WELL_ENCLOSURE = 0.62
# Smallest finger that holds one Via1 with its end caps
FINGER_MIN = 0.31

# npn13G2: reach of the collector and base tabs past their strips, and where their vias start
TAB_REACH = 1.0
TAB_VIA = 0.4

# cmim: largest MIM area (MIM.g), top plate landing above the plate, bottom plate tab below it
MIM_AREA_MAX = 5625.0
TOP_TAB = 1.64
LANDING_RISE = 1.8
PLATE_REACH = 0.6
BOTTOM_TAB = (-2.6, -1.6)


class NetlistError(Exception):
    """A netlist or plan that the placer cannot draw."""


@dataclass
class Device:
    """One instance line of the netlist."""

    name: str
    model: str
    pcell: str
    nets: dict
    parameters: dict


def parse_number(text: str) -> float:
    """Return a SPICE number with its scale suffix as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(text)
    scale = {None: 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale[match.group(2)]


def read_parameter(device: str, key: str, text: str, kind: str):
    """Return a size in um or a positive count from a parameter value."""
    try:
        value = parse_number(text)
    except ValueError:
        raise NetlistError(f"{device}: parameter {key}={text} is not a number") from None
    if kind == "size":
        value = round(value * 1e6, 4)
        if not math.isfinite(value) or value <= 0:
            raise NetlistError(f"{device}: parameter {key}={text} is not a positive size")
        return value
    if value != int(value) or value < 1:
        raise NetlistError(f"{device}: parameter {key}={text} is not a positive whole number")
    return int(value)


def logical_lines(text: str) -> list:
    """Return the netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path: Path, cell: str) -> tuple:
    """Return the ports and devices of one subcircuit."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    ports, devices, inside = None, [], False
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            ports = [token for token in tokens[2:] if "=" not in token]
            inside = True
            continue
        if not inside:
            continue
        if head == ".ends":
            break
        if not head.startswith("x"):
            raise NetlistError(f"cannot draw the line '{line}': only kit subcircuit instances are drawn")
        devices.append(read_device(tokens))
    if ports is None:
        raise NetlistError(f"{path} has no .subckt {cell}")
    if not devices:
        raise NetlistError(f"subcircuit {cell} in {path} has no devices")
    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"subcircuit {cell} names a device twice")
    return ports, devices


def read_device(tokens: list) -> Device:
    """Check one instance line and return its device."""
    name = tokens[0]
    positional = [token for token in tokens[1:] if "=" not in token]
    if not positional:
        raise NetlistError(f"{name}: no model")
    model = positional[-1]
    if model.lower() not in MODELS:
        raise NetlistError(f"{name}: unknown device {model}; the placer draws {', '.join(sorted(MODELS))}")
    pcell, terminals, kinds = MODELS[model.lower()]
    nets = positional[:-1]
    if len(nets) != len(terminals):
        raise NetlistError(f"{name}: {model} takes {len(terminals)} nets ({' '.join(terminals)}), not {len(nets)}")
    parameters = {"m": 1, "ng": 1, "nx": 1, "ny": 1}
    for token in tokens[1:]:
        if "=" not in token:
            continue
        key, _, value = token.partition("=")
        if key.lower() not in kinds:
            raise NetlistError(f"{name}: {model} has no parameter {key}")
        parameters[key.lower()] = read_parameter(name, key, value, kinds[key.lower()])
    missing = [key for key, kind in kinds.items() if kind == "size" and key not in parameters]
    if missing:
        raise NetlistError(f"{name}: {model} needs {' and '.join(missing)}")
    device = Device(name, model.lower(), pcell, dict(zip(terminals, nets)), parameters)
    check_device(device)
    return device


def check_device(device: Device):
    """Refuse a device that the placer cannot draw clean."""
    name, pcell, parameters, nets = device.name, device.pcell, device.parameters, device.nets
    if pcell in LENGTH_MIN:
        if pcell.startswith("nmos") and nets["b"] != GROUND:
            raise NetlistError(f"{name}: NMOS bulk {nets['b']} is not {GROUND}; the placer has no isolated p-well")
        if parameters["l"] < LENGTH_MIN[pcell]:
            raise NetlistError(f"{name}: l={parameters['l']}u is below the {LENGTH_MIN[pcell]}u of {device.model}")
        finger = parameters["w"] / parameters["ng"]
        if finger < FINGER_MIN:
            raise NetlistError(f"{name}: a finger of {finger:.3f} um is under the {FINGER_MIN} um that holds a Via1")
        if finger > 19.0:
            raise NetlistError(f"{name}: a finger of {finger:.3f} um leaves the far end of the Activ over 20 um from its tap (LU.a, LU.b)")
    elif pcell == "npn13G2":
        if nets["bn"] != GROUND:
            raise NetlistError(f"{name}: npn13G2 substrate terminal {nets['bn']} is not {GROUND}")
        if parameters["ny"] != 1 or not 1 <= parameters["nx"] <= 10:
            raise NetlistError(f"{name}: the placer draws npn13G2 with Ny=1 and Nx from 1 to 10")
    elif pcell == "rppd":
        if nets["b"] != GROUND:
            raise NetlistError(f"{name}: rppd substrate terminal {nets['b']} is not {GROUND}")
        if parameters["w"] < 0.5 or parameters["l"] < 0.5:
            raise NetlistError(f"{name}: rppd w and l start at 0.5u")
    elif pcell == "cmim":
        if min(parameters["w"], parameters["l"]) < 1.14:
            raise NetlistError(f"{name}: cap_cmim sides start at 1.14u (MIM.a)")
        if parameters["w"] * parameters["l"] > MIM_AREA_MAX:
            raise NetlistError(f"{name}: a cap_cmim of {parameters['w'] * parameters['l']:.0f} um2 is over the {MIM_AREA_MAX:.0f} um2 of MIM.g")


def read_plan(path: Path | None, devices: list) -> tuple:
    """Return the wire widths by net, the device order and the row limit of a plan file."""
    if path is None:
        return {}, [], ROW_LIMIT
    try:
        plan = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise NetlistError(f"cannot read plan {path}: {error}") from None
    if not isinstance(plan, dict) or set(plan) - {"widths", "order", "row_limit"}:
        raise NetlistError(f"plan {path} holds only 'widths', 'order' and 'row_limit'")
    limit = plan.get("row_limit", ROW_LIMIT)
    if not isinstance(limit, (int, float)) or isinstance(limit, bool) or not ROW_LIMIT_RANGE[0] <= limit <= ROW_LIMIT_RANGE[1]:
        raise NetlistError(f"plan {path}: row_limit {limit!r} is not from {ROW_LIMIT_RANGE[0]:g} to {ROW_LIMIT_RANGE[1]:g} um")
    widths, order = plan.get("widths", {}), plan.get("order", [])
    if not isinstance(widths, dict) or not isinstance(order, list):
        raise NetlistError(f"plan {path}: 'widths' is a table of nets and 'order' a list of devices")
    for net, width in widths.items():
        if not isinstance(width, (int, float)) or isinstance(width, bool) or not WIDTH_MIN <= width <= 20:
            raise NetlistError(f"plan {path}: width {width!r} of {net} is not from {WIDTH_MIN} to 20 um")
    names = {device.name for device in devices}
    unknown = [name for name in order if name not in names]
    if unknown:
        raise NetlistError(f"plan {path}: order names devices the netlist lacks: {', '.join(map(str, unknown))}")
    # Round each width to 10 nm, so that its half lies on the drawing grid
    return {net: round(float(width), 2) for net, width in widths.items()}, order, float(limit)


@dataclass
class Terminal:
    """Where a device terminal leaves for its channel: a Metal2 stub over a span, up or down from a level."""

    net: str
    up: bool
    left: float
    right: float
    start: float


@dataclass
class Unit:
    """One drawn device in its own coordinates, with what it draws and where its terminals leave."""

    name: str
    pcell: str
    operations: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    well: db.DBox | None = None
    well_net: str | None = None
    thick: db.DBox | None = None
    extent: db.DBox = field(default_factory=db.DBox)
    x: float = 0.0
    y: float = 0.0

    def box(self, layer: str, left: float, bottom: float, right: float, top: float):
        self.operations.append(("box", layer, left, bottom, right, top))
        self.extent += db.DBox(left, bottom, right, top)

    def add(self, operation: tuple, extent: db.DBox):
        self.operations.append(operation)
        self.extent += extent


@dataclass
class Row:
    """A row of units with its channels below and above."""

    units: list
    bottom_tracks: dict = field(default_factory=dict)
    top_tracks: dict = field(default_factory=dict)


class RowsDrawing(Drawing):
    """A drawing that also knows the well layers."""

    WELLS = {"NWell": (31, 0), "ThickGateOx": (44, 0)}

    def layer(self, name: str, datatype: int | None = None) -> int:
        if name not in self.WELLS:
            return super().layer(name, datatype)
        layer, default = self.WELLS[name]
        key = (layer, default if datatype is None else datatype)
        if key not in self.indexes:
            self.indexes[key] = self.layout.layer(*key)
        return self.indexes[key]


class RowsLayout:
    """Places a subcircuit's devices in rows and routes every net on its own tracks."""

    def __init__(self, cell: str, ports: list, devices: list, widths: dict, order: list, row_limit: float = ROW_LIMIT):
        self.row_limit = row_limit
        self.drawing = RowsDrawing(cell)
        self.ports, self.devices, self.widths = ports, devices, widths
        rank = {name: index for index, name in enumerate(order)}
        self.ordered = sorted(devices, key=lambda device: rank.get(device.name, len(rank)))
        self.cells = {}
        self.count = {}

    def width(self, net: str) -> float:
        return self.widths.get(net, WIDTH_DEFAULT)

    def kit(self, pcell: str, parameters: dict) -> db.Cell:
        key = (pcell, tuple(sorted(parameters.items())))
        if key not in self.cells:
            self.cells[key] = self.drawing.kit_cell(pcell, parameters)
        return self.cells[key]

    def boxes(self, cell: db.Cell, layer: str, datatype: int | None = None) -> list:
        """Return the distinct boxes of a layer of a kit cell, left to right and bottom to top."""
        found = {(box.left, box.bottom, box.right, box.top) for box in
                 (shape.dbbox() for shape in cell.shapes(self.drawing.layer(layer, datatype)).each() if not shape.is_text())}
        return [db.DBox(*values) for values in sorted(found)]

    # Units

    def unit(self, device: Device) -> Unit:
        """Return the drawn unit of one device."""
        builder = {"npn13G2": self.npn_unit, "rppd": self.resistor_unit, "cmim": self.capacitor_unit}.get(device.pcell, self.mos_unit)
        return builder(device)

    def mos_unit(self, device: Device) -> Unit:
        """Draw a MOS with its gates, sources and drains joined, and a tap to its bulk above it."""
        parameters, nets = device.parameters, device.nets
        cell = self.kit(device.pcell, {"w": f"{parameters['w']}u", "l": f"{parameters['l']}u", "ng": parameters["ng"]})
        unit = Unit(device.name, device.pcell)
        unit.add(("cell", cell, 0.0, 0.0), cell.dbbox())
        finger = cell.dbbox_per_layer(self.drawing.layer("Activ")).top
        active_right = cell.dbbox_per_layer(self.drawing.layer("Activ")).right
        strips = [box.center().x for box in self.boxes(cell, "Metal1") if box.bottom == 0 and abs(box.top - finger) < 1e-6]
        gates = [box.center().x for box in self.boxes(cell, "GatPoly") if box.top > finger]
        if len(strips) != parameters["ng"] + 1 or len(gates) != parameters["ng"]:
            raise NetlistError(f"{device.name}: the kit's {device.pcell} has {len(strips)} strips and {len(gates)} gates for ng={parameters['ng']}")
        gate_width, source_width, drain_width = (self.width(nets[key]) for key in ("g", "s", "d"))
        half = STRIP_METAL2 / 2
        source_left, drain_left = strips[0] - half, strips[1] - half
        source_right = max(strips[-1 if parameters["ng"] % 2 == 0 else -2] + half, source_left + source_width)
        drain_right = max(strips[-2 if parameters["ng"] % 2 == 0 else -1] + half, drain_left + drain_width)
        source_bottom = SOURCE_BAR_TOP - source_width
        drain_bottom = finger + DRAIN_BAR_GAP
        # Bring each strip up to Metal2: sources run down to their bar, drains up to theirs
        for index, x in enumerate(strips):
            unit.box("Metal1", x - STRIP_METAL1 / 2, 0, x + STRIP_METAL1 / 2, finger)
            unit.operations.append(("column", "Via1", x, 0, finger))
            if index % 2 == 0:
                unit.box("Metal2", x - half, SOURCE_BAR_TOP, x + half, finger)
            else:
                unit.box("Metal2", x - half, 0, x + half, drain_bottom)
        # Join the sources and drains on Metal2 bars
        unit.box("Metal2", source_left, source_bottom, source_right, SOURCE_BAR_TOP)
        unit.box("Metal2", drain_left, drain_bottom, drain_right, drain_bottom + drain_width)
        unit.terminals.append(Terminal(nets["s"], False, source_left, source_left + source_width, SOURCE_BAR_TOP))
        unit.terminals.append(Terminal(nets["d"], True, drain_left, drain_left + drain_width, drain_bottom))
        # Join the gates with a contacted poly bar under the Activ; the kit's PCell leaves each finger apart
        contact = CONTACT / 2
        poly_left = min(gates[0] - contact - 0.07, gates[0] - parameters["l"] / 2)
        poly_right = max(gates[-1] + contact + 0.07, gates[-1] + parameters["l"] / 2)
        for x in gates:
            unit.box("Cont", x - contact, GATE_CONTACT[0], x + contact, GATE_CONTACT[1])
        unit.box("GatPoly", poly_left, GATE_BAR[0], poly_right, GATE_BAR[1])
        # Take the gate out on Metal1 to a Metal2 stub left of the sources
        gate_x = source_left - SPACE - gate_width / 2
        via = CUT_SIZE["Via1"] / 2
        middle = sum(GATE_METAL1) / 2
        unit.box("Metal1", gate_x - via - 0.05, GATE_METAL1[0], gates[-1] + contact + 0.05, GATE_METAL1[1])
        unit.box("Via1", gate_x - via, middle - via, gate_x + via, middle + via)
        unit.box("Metal2", gate_x - gate_width / 2, middle - via - 0.05, gate_x + gate_width / 2, GATE_BAR[1])
        unit.terminals.append(Terminal(nets["g"], False, gate_x - gate_width / 2, gate_x + gate_width / 2, GATE_BAR[1]))
        # Tap the well or the substrate across the whole device above the drains, with its stub right of the drain bar
        bulk_width = self.width(nets["b"])
        bulk_left = drain_right + SPACE
        tap_width = math.ceil((bulk_left + bulk_width + 0.25) * 100 - 1e-6) / 100
        tap_bottom = finger + TAP_GAP
        tap = self.kit("ntap1" if device.pcell.startswith("pmos") else "ptap1", {"w": f"{tap_width}u", "l": f"{TAP_HEIGHT}u"})
        unit.add(("cell", tap, 0.0, tap_bottom), tap.dbbox().moved(db.DVector(0, tap_bottom)))
        metal = (tap_bottom + 0.03, tap_bottom + TAP_HEIGHT - 0.03)
        unit.add(("cut_fill", "Via1", bulk_left, metal[0], bulk_left + bulk_width, metal[1]), db.DBox())
        unit.box("Metal2", bulk_left, metal[0], bulk_left + bulk_width, metal[1])
        unit.terminals.append(Terminal(nets["b"], True, bulk_left, bulk_left + bulk_width, metal[0]))
        top = tap_bottom + TAP_HEIGHT
        if device.pcell.startswith("pmos"):
            unit.well = db.DBox(-WELL_ENCLOSURE, -WELL_ENCLOSURE, max(active_right, tap_width) + WELL_ENCLOSURE, top + WELL_ENCLOSURE)
            unit.well_net = nets["b"]
            unit.extent += unit.well
        if device.pcell in THICK:
            unit.thick = db.DBox(-WELL_ENCLOSURE, -WELL_ENCLOSURE, max(active_right, tap_width) + WELL_ENCLOSURE, top + WELL_ENCLOSURE)
            if unit.well:
                unit.thick += unit.well
            unit.extent += unit.thick
        return unit

    def npn_unit(self, device: Device) -> Unit:
        """Draw an npn13G2 with its collector up, its base down and its emitter down at its right."""
        nets = device.nets
        cell = self.kit("npn13G2", {"Nx": device.parameters["nx"]})
        unit = Unit(device.name, "npn13G2")
        unit.add(("cell", cell, 0.0, 0.0), cell.dbbox())
        pins = self.boxes(cell, "Metal1", 2)
        base, collector = sorted(pins, key=lambda box: box.center().y)
        emitter = cell.dbbox_per_layer(self.drawing.layer("Metal2"))
        # Raise a Metal1 tab off the collector strip and land a Metal2 stub on it
        width = min(self.width(nets["c"]), collector.width())
        x = collector.center().x
        unit.box("Metal1", x - width / 2, collector.bottom, x + width / 2, collector.top + TAB_REACH)
        unit.add(("cut_fill", "Via1", x - width / 2, collector.top + TAB_VIA, x + width / 2, collector.top + TAB_REACH), db.DBox())
        unit.box("Metal2", x - width / 2, collector.top + TAB_VIA, x + width / 2, collector.top + TAB_REACH)
        unit.terminals.append(Terminal(nets["c"], True, x - width / 2, x + width / 2, collector.top + TAB_VIA))
        # Drop a tab off the base strip the same way
        base_width = min(self.width(nets["b"]), base.width())
        x = base.center().x
        unit.box("Metal1", x - base_width / 2, base.bottom - TAB_REACH, x + base_width / 2, base.top)
        unit.add(("cut_fill", "Via1", x - base_width / 2, base.bottom - TAB_REACH, x + base_width / 2, base.bottom - TAB_VIA), db.DBox())
        unit.box("Metal2", x - base_width / 2, base.bottom - TAB_REACH, x + base_width / 2, base.bottom - TAB_VIA)
        unit.terminals.append(Terminal(nets["b"], False, x - base_width / 2, x + base_width / 2, base.bottom - TAB_VIA))
        # Run the emitter out to the right on Metal2, clear of the base stub
        emitter_width = self.width(nets["e"])
        left = max(emitter.right, x + base_width / 2 + SPACE)
        unit.box("Metal2", emitter.left, emitter.bottom, left + emitter_width, emitter.top)
        unit.terminals.append(Terminal(nets["e"], False, left, left + emitter_width, emitter.top))
        return unit

    def resistor_unit(self, device: Device) -> Unit:
        """Draw an rppd upright with p at its upper head and n at its lower one."""
        nets, parameters = device.nets, device.parameters
        cell = self.kit("rppd", {"w": f"{parameters['w']}u", "l": f"{parameters['l']}u"})
        unit = Unit(device.name, "rppd")
        unit.add(("cell", cell, 0.0, 0.0), cell.dbbox())
        lower, upper = sorted(self.boxes(cell, "Metal1", 2), key=lambda box: box.center().y)
        for head, net, up in ((upper, nets["p"], True), (lower, nets["n"], False)):
            width, x = self.width(net), head.center().x
            unit.add(("cut_fill", "Via1", head.left, head.bottom, head.right, head.top, 0.05), db.DBox())
            unit.box("Metal2", min(head.left, x - width / 2), head.bottom, max(head.right, x + width / 2), head.top)
            unit.terminals.append(Terminal(net, up, x - width / 2, x + width / 2, head.bottom if up else head.top))
        return unit

    def capacitor_unit(self, device: Device) -> Unit:
        """Draw a cmim with its top plate landed above it and its bottom plate stacked down below it."""
        nets, parameters = device.nets, device.parameters
        width, length = parameters["w"], parameters["l"]
        cell = self.kit("cmim", {"w": f"{width}u", "l": f"{length}u"})
        unit = Unit(device.name, "cmim")
        unit.add(("cell", cell, 0.0, 0.0), cell.dbbox())
        x = snap(width / 2)
        # Land the top plate on a via stack above the bottom plate
        landing = snap(length + LANDING_RISE)
        unit.box("TopMetal1", x - TOP_TAB / 2, length - 1.0, x + TOP_TAB / 2, landing + TOP_TAB / 2)
        unit.add(("via", x, landing, "Metal2", "TopMetal1"), db.DBox(x - 0.5, landing - 0.5, x + 0.5, landing + 0.5))
        top_width = self.width(nets["p"])
        unit.box("Metal2", x - top_width / 2, landing - 0.4, x + top_width / 2, landing + 0.4)
        unit.terminals.append(Terminal(nets["p"], True, x - top_width / 2, x + top_width / 2, landing - 0.4))
        # Stack the bottom plate down from a Metal5 tab
        bottom_width = max(self.width(nets["n"]), 1.0)
        left, right = x - bottom_width / 2, x + bottom_width / 2
        unit.box("Metal5", left, BOTTOM_TAB[0], right, -PLATE_REACH)
        unit.add(("via_fill", left, BOTTOM_TAB[0], right, BOTTOM_TAB[1], "Metal2", "Metal5"), db.DBox(left, BOTTOM_TAB[0], right, BOTTOM_TAB[1]))
        stub = self.width(nets["n"])
        unit.terminals.append(Terminal(nets["n"], False, x - stub / 2, x + stub / 2, BOTTOM_TAB[1]))
        return unit

    # Placement

    def rows(self) -> list:
        """Group the units in rows by family, PMOS by bulk net, and wrap long rows."""
        units = []
        for device in self.ordered:
            for _ in range(device.parameters["m"]):
                units.append(self.unit(device))
                self.count[device.pcell] = self.count.get(device.pcell, 0) + 1
        # Wrap every row at the width of the widest kind, or at the limit, so that a family adds no width
        widths = {}
        for unit in units:
            widths[unit.pcell] = widths.get(unit.pcell, -UNIT_GAP) + UNIT_GAP + unit.extent.width()
        limit = max(min(self.row_limit, max(widths.values())), max(unit.extent.width() for unit in units))
        rows = []
        for family in ROW_FAMILIES:
            members = sorted((unit for unit in units if unit.pcell in family), key=lambda unit: family.index(unit.pcell))
            if family[0].startswith("pmos"):
                # Keep each bulk net's PMOS together, in the order of their first device
                nets = list(dict.fromkeys(unit.well_net for unit in members))
                members.sort(key=lambda unit: nets.index(unit.well_net))
            row, used = [], 0.0
            for unit in members:
                gap = self.gap(row[-1], unit) if row else 0.0
                if row and used + gap + unit.extent.width() > limit:
                    rows.append(Row(row))
                    row, used, gap = [], 0.0, 0.0
                row.append(unit)
                used += gap + unit.extent.width()
            if row:
                rows.append(Row(row))
        return rows

    @staticmethod
    def gap(before: Unit, after: Unit) -> float:
        """Return the space between two neighbours of a row."""
        if before.well_net != after.well_net:
            return WELL_GAP
        return CAP_GAP if "cmim" in (before.pcell, after.pcell) else UNIT_GAP

    def channel(self, terminals: list) -> dict:
        """Return each net's track offset from the channel edge nearest the row, in order of first use."""
        tracks, depth = {}, 0.0
        for terminal in terminals:
            if terminal.net not in tracks:
                width = self.width(terminal.net)
                tracks[terminal.net] = depth + width / 2
                depth += width + SPACE
        return tracks

    def build(self) -> Drawing:
        """Place the rows, draw the devices and route every net."""
        d = self.drawing
        rows = self.rows()
        left = STRIP_WIDTH + CHANNEL_MARGIN
        # Place the rows from the bottom up, each between its two channels and its substrate strips
        strips = [0.0]
        y = STRIP_WIDTH
        right_edge = left
        for row in rows:
            # Size the channels by the tracks that the row's terminals need below and above it
            placed = [(unit, terminal) for unit in row.units for terminal in unit.terminals]
            below = self.channel([terminal for _, terminal in placed if not terminal.up])
            above = self.channel([terminal for _, terminal in placed if terminal.up])
            depth_below = max((offset + self.width(net) / 2 for net, offset in below.items()), default=0)
            depth_above = max((offset + self.width(net) / 2 for net, offset in above.items()), default=0)
            channel_top = y + CHANNEL_MARGIN + depth_below
            base = channel_top + CHANNEL_MARGIN
            row.bottom_tracks = {net: channel_top - offset for net, offset in below.items()}
            # Line the units up left to right on the row's base
            x = left
            previous = None
            for unit in row.units:
                x += self.gap(previous, unit) if previous else 0
                unit.x, unit.y = snap(x - unit.extent.left), snap(base - unit.extent.bottom)
                x = unit.x + unit.extent.right
                previous = unit
            right_edge = max(right_edge, x)
            # Lay the upper channel and the next substrate strip over the tallest unit
            row_top = max(unit.y + unit.extent.top for unit in row.units)
            channel_bottom = row_top + CHANNEL_MARGIN
            row.top_tracks = {net: channel_bottom + offset for net, offset in above.items()}
            y = snap(channel_bottom + depth_above + CHANNEL_MARGIN)
            strips.append(y)
            y += STRIP_WIDTH
        self.top_edge = y
        # Give each net a Metal4 spine right of the rows
        nets = list(dict.fromkeys([GROUND] + [terminal.net for row in rows for unit in row.units for terminal in unit.terminals]))
        unlabelled = [port for port in self.ports if port not in nets]
        if unlabelled:
            raise NetlistError(f"ports {', '.join(unlabelled)} reach no device")
        spine_x, x = {}, right_edge + SPINE_MARGIN
        for net in nets:
            spine_x[net] = snap(x + self.width(net) / 2)
            x += self.width(net) + SPACE
        self.right_edge = snap(x - SPACE + CHANNEL_MARGIN)
        # Draw the devices, then their stubs, tracks and spines
        for row in rows:
            self.draw_row(row)
        spans = {net: [] for net in nets}
        for row in rows:
            for tracks in (row.bottom_tracks, row.top_tracks):
                for net, track in tracks.items():
                    self.draw_track(row, net, track, tracks is row.top_tracks, spine_x[net])
                    spans[net].append(track)
        # Run each spine over its tracks; gnd's also lands on every substrate strip
        for net in nets:
            half = self.width(net) / 2
            x = spine_x[net]
            if net == GROUND:
                bottom, top = STRIP_WIDTH / 2, strips[-1] + STRIP_WIDTH / 2
                for strip in strips:
                    d.via_fill(x - half, strip, x + half, strip + STRIP_WIDTH, "Metal1", "Metal4")
            else:
                bottom, top = min(spans[net]) - half, max(spans[net]) + half
            # Give a single track's spine room for its label
            top = max(top, bottom + 2.0)
            d.box("Metal4", x - half, bottom, x + half, top)
            if net in self.ports:
                d.label(net, "Metal4", x, top - max(0.3, min(1.0, half)))
        self.substrate(strips)
        return d

    def draw_row(self, row: Row):
        """Draw a row's units, joining the NWells of each bulk net and the thick oxide of the row."""
        d = self.drawing
        wells, thick = {}, db.DBox()
        for unit in row.units:
            shift = db.DVector(unit.x, unit.y)
            for operation in unit.operations:
                self.draw_operation(operation, unit.x, unit.y)
            if unit.well:
                wells.setdefault(unit.well_net, db.DBox())
                wells[unit.well_net] += unit.well.moved(shift)
            if unit.thick:
                thick += unit.thick.moved(shift)
        for box in wells.values():
            d.box("NWell", box.left, box.bottom, box.right, box.top)
        if not thick.empty():
            d.box("ThickGateOx", thick.left, thick.bottom, thick.right, thick.top)

    def draw_operation(self, operation: tuple, dx: float, dy: float):
        d = self.drawing
        kind, arguments = operation[0], operation[1:]
        if kind == "box":
            layer, left, bottom, right, top = arguments
            d.box(layer, left + dx, bottom + dy, right + dx, top + dy)
        elif kind == "cell":
            cell, x, y = arguments
            d.place(cell, x + dx, y + dy)
        elif kind == "column":
            cut, x, bottom, top = arguments
            self.column(cut, x + dx, bottom + dy, top + dy)
        elif kind == "cut_fill":
            cut, left, bottom, right, top, *margin = arguments
            d.cut_fill(cut, left + dx, bottom + dy, right + dx, top + dy, *margin)
        elif kind == "via_fill":
            left, bottom, right, top, low, high = arguments
            d.via_fill(left + dx, bottom + dy, right + dx, top + dy, low, high)
        elif kind == "via":
            x, y, low, high = arguments
            d.via(x + dx, y + dy, low, high)

    def column(self, cut: str, x: float, bottom: float, top: float):
        """Draw one column of cuts along a strip, 0.06 um in from its ends."""
        size = CUT_SIZE[cut]
        pitch = size + CUT_SPACE[cut]
        count = int((top - bottom - 0.12 - size) / pitch + 1e-6) + 1
        start = snap((bottom + top) / 2 - (count - 1) * pitch / 2)
        for index in range(count):
            y = start + index * pitch
            self.drawing.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def draw_track(self, row: Row, net: str, track: float, above: bool, spine: float):
        """Draw a net's Metal3 track in one channel, its stubs from the row and the vias at both ends."""
        d = self.drawing
        half = self.width(net) / 2
        stubs = [(unit, terminal) for unit in row.units for terminal in unit.terminals if terminal.net == net and terminal.up == above]
        left = min(unit.x + terminal.left for unit, terminal in stubs)
        d.box("Metal3", left, track - half, spine + half, track + half)
        for unit, terminal in stubs:
            stub_left, stub_right = unit.x + terminal.left, unit.x + terminal.right
            start = unit.y + terminal.start
            end = track + half if above else track - half
            d.box("Metal2", stub_left, start, stub_right, end)
            d.cut_fill("Via2", stub_left, track - half, stub_right, track + half)
        d.cut_fill("Via3", spine - half, track - half, spine + half, track + half)

    def substrate(self, strips: list):
        """Draw the contacted p+ substrate ladder: a strip under and over every row and a side at each end."""
        d = self.drawing
        right = self.right_edge
        regions = {name: db.Region() for name in ("Activ", "Metal1", "pSD")}
        boxes = [(0.0, y, right + STRIP_WIDTH, y + STRIP_WIDTH) for y in strips]
        boxes += [(0.0, 0.0, STRIP_WIDTH, self.top_edge), (right, 0.0, right + STRIP_WIDTH, self.top_edge)]
        dbu = d.layout.dbu
        for box in boxes:
            shape = db.DBox(*[snap(value) for value in box]).to_itype(dbu)
            regions["Activ"].insert(shape)
            regions["Metal1"].insert(shape)
            regions["pSD"].insert(shape.enlarged(round(STRIP_IMPLANT / dbu)))
        for name, region in regions.items():
            d.top.shapes(d.layer(name)).insert(region.merged())
        # Step contacts along the middle of each strip and each side between strips
        centre = STRIP_WIDTH / 2
        for y in strips:
            self.contact_line(0.3, right + STRIP_WIDTH - 0.3, y + centre, horizontal=True)
        for lower, upper in zip(strips, strips[1:]):
            for x in (centre, right + centre):
                self.contact_line(lower + STRIP_WIDTH + 0.3, upper - 0.3, x, horizontal=False)

    def contact_line(self, start: float, end: float, across: float, horizontal: bool):
        """Draw a line of contacts centred between two points of a strip."""
        count = int((end - start - CONTACT) / CONTACT_PITCH + 1e-6) + 1
        offset = (end - start - CONTACT - (count - 1) * CONTACT_PITCH) / 2
        for index in range(count):
            along = snap(start + offset + CONTACT / 2 + index * CONTACT_PITCH)
            x, y = (along, across) if horizontal else (across, along)
            self.drawing.box("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Draw a flat subcircuit of kit devices in rows.")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--plan")
    arguments = parser.parse_args(argv)

    # Read the netlist and the plan
    try:
        ports, devices = read_netlist(Path(arguments.netlist), arguments.cell)
        widths, order, row_limit = read_plan(Path(arguments.plan) if arguments.plan else None, devices)
    except NetlistError as error:
        print(f"rows layout: {error}", file=sys.stderr)
        return 2
    print(f"rows layout: {arguments.cell} from {arguments.netlist}, {len(devices)} devices, {len(ports)} ports")

    # Draw, then write only a whole layout
    load_kit_cells()
    layout = RowsLayout(arguments.cell, ports, devices, widths, order, row_limit)
    try:
        drawing = layout.build()
    except NetlistError as error:
        print(f"rows layout: cannot draw {arguments.cell}: {error}", file=sys.stderr)
        return 2
    counts = ", ".join(f"{count} {pcell}" for pcell, count in sorted(layout.count.items()))
    print(f"rows layout: placed {counts}")
    drawing.write(arguments.output)
    box = drawing.top.dbbox()
    print(f"rows layout: wrote {arguments.output}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
