"""Output cell layout."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import load_kit_cells, snap  # noqa: E402
from rows import (  # noqa: E402
    CONTACT, GATE_BAR, GATE_CONTACT, GATE_METAL1, SOURCE_BAR_TOP, STRIP_METAL1, STRIP_METAL2, RowsDrawing,
)

PORTS = ["vcc", "gnd", "out_p", "out_n", "rfout_p", "rfout_n", "bleed_gate", "common_mode"]

# Devices the floorplan draws: kind and nets of each, one side's with {side} for p or n
SIDE_DEVICES = {
    "load_{side}": ("rppd", ["vcc", "out_{side}", "gnd"]),
    "bleed_{side}": ("sg13_lv_pmos", ["out_{side}", "bleed_gate", "vcc", "vcc"]),
    "sense_{side}": ("rppd", ["out_{side}", "common_mode", "gnd"]),
    # A MIM's top plate comes first: out on TopMetal1, the port on the Metal5 bottom plate
    "couple_{side}": ("cap_cmim", ["out_{side}", "rfout_{side}"]),
}
SHARED_DEVICES = {
    "gate_decoupling": ("cap_cmim", ["bleed_gate", "vcc"]),
    "sense_decoupling": ("cap_cmim", ["common_mode", "gnd"]),
}

# DC currents of the plan's operating point in mA: each bleed, each load, each output and vcc
BLEED_MA = 5.0
LOAD_MA = 1.0
OUTPUT_MA = BLEED_MA + LOAD_MA
SUPPLY_MA = 2 * OUTPUT_MA
# Width of a DC wire per mA, on any one metal
UM_PER_MA = 1.0

# Substrate ring and the margin inside it
RING_WIDTH = 0.78
RING_MARGIN = 2.0
# Pitch of the ring's contacts
CONTACT_PITCH = 0.36

# Columns from the left ring: gate join, bleed, loads, sense resistors, vcc spine, lines, capacitors
GATE_JOIN_X = RING_MARGIN + 0.8
BLEED_X = GATE_JOIN_X + 1.2
# Space from the bleeds' NWell to a resistor body, and between resistors
WELL_SPACE = 1.5
RESISTOR_SPACE = 1.5
# Space around the vcc spine and between the vertical lines
LINE_SPACE = 2.0
LINE_WIDTH = 1.0

# Bleed: NWell reach past Activ, the drain bar's gap above the fingers and its least height,
# and the width of the via stack at its middle
WELL_REACH = 0.31
DRAIN_BAR_GAP = 0.25
BAR_LEAST = 0.5
NODE_STACK = 3.0
# Drain strips: the PCell's Metal1 width, and the length of each step of their widening
DRAIN_STRIP = 0.16
DRAIN_STEP = 2.0
METAL1_SPACE = 0.18
# TopVia1 enclosures by Metal5 and TopMetal1
TOP_VIA_METAL5 = 0.1
TOP_VIA_TOP = 0.42
# Lead from the output node to the coupling capacitor's top plate: it carries no DC
CAP_LEAD = 1.64
# Reach of a MIM's Metal5 plate past the MIM, of a top plate landing past that, and a TopMetal1 tab
PLATE_REACH = 0.6
LANDING_REACH = 1.1
TOP_TAB = 1.64
# Space between plates of different nets, and between the two decoupling capacitors
PLATE_SPACE = 2.0
DECOUPLING_GAP = 5.0
# Width of the vcc straps under the gate decoupling, of the RF output leads and of gnd's strap
STRAP_WIDTH = 2.0
RFOUT_WIDTH = 4.0
GROUND_STRAP = 2.0
# Space from the band of devices to each vcc rail
RAIL_GAP = 2.0


class RecordError(Exception):
    """A sizing record that the layout cannot draw."""


@dataclass(frozen=True)
class Sizes:
    """What the layout draws, read from the output sizing record."""

    load_w: float
    load_l: float
    bleed_w: float
    bleed_l: float
    bleed_ng: int
    sense_w: float
    sense_l: float
    couple_side: float
    gate_decoupling_side: float
    sense_decoupling_side: float


def positive(device: dict, key: str) -> float:
    value = device.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise RecordError(f"device {device.get('name')} {key} must be a positive number, not {value!r}")
    return float(value)


def read_sizes(record: dict) -> Sizes:
    """Check the record's ports and devices against the floorplan and return the sizes to draw."""
    table = record["output"]
    if table["ports"] != PORTS:
        raise RecordError(f"ports {table['ports']} are not the drawn {PORTS}")
    devices = {device["name"]: device for device in table["devices"]}
    if len(devices) != len(table["devices"]):
        raise RecordError("a device name appears twice")
    wanted = dict(SHARED_DEVICES)
    for side in ("p", "n"):
        for name, (kind, nets) in SIDE_DEVICES.items():
            wanted[name.format(side=side)] = (kind, [net.format(side=side) for net in nets])
    if sorted(devices) != sorted(wanted):
        raise RecordError(f"devices {sorted(devices)} are not the drawn {sorted(wanted)}")
    for name, (kind, nets) in wanted.items():
        device = devices[name]
        if device["kind"] != kind or device["nets"] != nets:
            raise RecordError(f"device {name} is {device['kind']} on {device['nets']}, not the drawn {kind} on {nets}")

    # Refuse sides that differ: the layout draws n as the mirror image of p
    for base in ("load", "bleed", "sense", "couple"):
        p, n = devices[f"{base}_p"], devices[f"{base}_n"]
        if {key: p.get(key) for key in ("w", "l", "ng")} != {key: n.get(key) for key in ("w", "l", "ng")}:
            raise RecordError(f"{base}_p and {base}_n differ in size; the n side is drawn as the mirror image of p")
    for name in ("couple_p", "gate_decoupling", "sense_decoupling"):
        if positive(devices[name], "w") != positive(devices[name], "l"):
            raise RecordError(f"{name} is not square; the floorplan draws square capacitors")
    bleed = devices["bleed_p"]
    fingers = bleed.get("ng")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2:
        raise RecordError(f"bleed fingers {fingers!r} must be an even count, so that both ends are sources")
    sizes = Sizes(
        load_w=positive(devices["load_p"], "w"),
        load_l=positive(devices["load_p"], "l"),
        bleed_w=positive(bleed, "w"),
        bleed_l=positive(bleed, "l"),
        bleed_ng=fingers,
        sense_w=positive(devices["sense_p"], "w"),
        sense_l=positive(devices["sense_p"], "l"),
        couple_side=positive(devices["couple_p"], "w"),
        gate_decoupling_side=positive(devices["gate_decoupling"], "w"),
        sense_decoupling_side=positive(devices["sense_decoupling"], "w"),
    )
    if sizes.load_w < LOAD_MA * UM_PER_MA:
        raise RecordError(f"a load of {sizes.load_w} um is narrower than its {LOAD_MA} mA needs")
    if min(sizes.load_l, sizes.sense_w, sizes.sense_l) < 0.5:
        raise RecordError("an rppd under 0.5 um in width or length is below the kit's minimum")
    if min(sizes.couple_side, sizes.gate_decoupling_side, sizes.sense_decoupling_side) < 1.14:
        raise RecordError("a cmim under 1.14 um is below the kit's minimum")
    if not 0.31 <= sizes.bleed_w / sizes.bleed_ng <= 19.0:
        raise RecordError(f"a bleed finger of {sizes.bleed_w / sizes.bleed_ng:.3f} um is outside 0.31 to 19 um")
    return sizes


class OutputLayout:
    """Draws the output cell: the p side above the centre line and the n side as its mirror image below."""

    def __init__(self, sizes: Sizes):
        self.sizes = sizes
        self.drawing = RowsDrawing("output")
        self.cells = {}
        self.placed = {}
        self.ports = {}

    # Mirrored drawing

    def kit(self, name: str, parameters: dict) -> db.Cell:
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            self.cells[key] = self.drawing.kit_cell(name, parameters)
        return self.cells[key]

    def box(self, layer: str, left: float, bottom: float, right: float, top: float):
        """Draw a box of the p side and its mirror image on the n side."""
        self.drawing.box(layer, left, bottom, right, top)
        self.drawing.box(layer, left, -bottom, right, -top)

    def centred(self, layer: str, left: float, right: float, half: float):
        """Draw one box that the centre line halves."""
        self.drawing.box(layer, left, -half, right, half)

    def cut_fill(self, cut: str, left: float, bottom: float, right: float, top: float, margin: float = 0.06):
        self.drawing.cut_fill(cut, left, bottom, right, top, margin)
        if bottom < 0 < top:
            return
        self.drawing.cut_fill(cut, left, -top, right, -bottom, margin)

    def via_fill(self, left: float, bottom: float, right: float, top: float, low: str, high: str):
        self.drawing.via_fill(left, bottom, right, top, low, high)
        if bottom < 0 < top:
            return
        self.drawing.via_fill(left, -top, right, -bottom, low, high)

    def place(self, name: str, parameters: dict, x: float, y: float, count: str):
        """Place a kit cell on the p side and its mirror image on the n side."""
        cell = self.kit(name, parameters)
        self.drawing.place(cell, x, y)
        self.drawing.place(cell, x, -y, mirrored=True)
        self.placed[count] = self.placed.get(count, 0) + 2
        return cell

    def place_centred(self, name: str, parameters: dict, x: float, height: float, count: str):
        """Place one kit cell that the centre line halves."""
        cell = self.kit(name, parameters)
        self.drawing.place(cell, x, -height / 2)
        self.placed[count] = self.placed.get(count, 0) + 1
        return cell

    def top_via(self, left: float, bottom: float, right: float, top: float):
        """Fill a Metal5 and TopMetal1 overlap with TopVia1 inside both enclosures, on both sides."""
        inset = max(TOP_VIA_METAL5, TOP_VIA_TOP)
        self.cut_fill("TopVia1", left + inset, bottom + inset, right - inset, top - inset, margin=0.0)

    # Floorplan

    def build(self) -> RowsDrawing:
        sizes = self.sizes
        self.bleed()
        self.resistors()
        self.columns()
        self.coupling()
        self.decoupling()
        self.band_top = max(self.couple_y + sizes.couple_side + PLATE_REACH, self.sense_link[1], self.drain_bar[1])
        self.supply()
        self.ring_and_lines()
        self.labels()
        return self.drawing

    def bleed(self):
        """Draw the bleeds back to back about the centre line over a shared vcc source bar and n-tap."""
        sizes = self.sizes
        finger = sizes.bleed_w / sizes.bleed_ng
        parameters = {"w": f"{sizes.bleed_w}u", "l": f"{sizes.bleed_l}u", "ng": sizes.bleed_ng}
        cell = self.kit("pmos", parameters)
        d = self.drawing
        active = cell.dbbox_per_layer(d.layer("Activ"))
        strips = sorted({round(shape.dbbox().center().x, 3) for shape in cell.shapes(d.layer("Metal1")).each()
                         if abs(shape.dbbox().bottom) < 1e-6 and abs(shape.dbbox().top - finger) < 1e-6})
        gates = sorted({round(shape.dbbox().center().x, 3) for shape in cell.shapes(d.layer("GatPoly")).each()
                        if shape.dbbox().top > finger})
        if len(strips) != sizes.bleed_ng + 1 or len(gates) != sizes.bleed_ng:
            raise RecordError(f"the kit's pmos has {len(strips)} strips and {len(gates)} gates for ng={sizes.bleed_ng}")

        # Size the shared source bar for both bleeds' current, which leaves it at the right end
        half_bar = 2 * BLEED_MA * UM_PER_MA / 2
        bottom = snap(half_bar - SOURCE_BAR_TOP)
        x = BLEED_X
        self.place("pmos", parameters, x, bottom, "pmos")
        top = bottom + finger
        self.bleed_right = x + active.right

        # Raise each source on Metal1 and Metal2 to the bar, and run each drain up on Metal1 alone to the
        # drain bar: Metal2 over the drains added 35 fF to each output against the sources' strips.
        # A drain strip's current grows along the finger, so widen it in steps to 1 um per mA.
        half = STRIP_METAL2 / 2
        bar_bottom = snap(top + DRAIN_BAR_GAP)
        strip_ma = BLEED_MA / (sizes.bleed_ng / 2)
        steps = math.ceil(finger / DRAIN_STEP - 1e-9)
        widest = max(DRAIN_STRIP, math.ceil(strip_ma * UM_PER_MA / 0.01 - 1e-6) * 0.01)
        if strips[1] - strips[0] - STRIP_METAL1 / 2 - widest / 2 < METAL1_SPACE:
            raise RecordError(f"a drain strip needs {widest:.2f} um of Metal1 for {strip_ma:.2f} mA, more than the finger pitch holds")
        for index, strip in enumerate(strips):
            sx = x + strip
            if index % 2 == 0:
                self.box("Metal1", sx - STRIP_METAL1 / 2, bottom, sx + STRIP_METAL1 / 2, top)
                self.column(sx, bottom, top)
                self.box("Metal2", sx - half, bottom + SOURCE_BAR_TOP, sx + half, top)
                continue
            for step in range(steps):
                low, high = bottom + step * finger / steps, bottom + (step + 1) * finger / steps
                width = max(DRAIN_STRIP, math.ceil(strip_ma * (step + 1) / steps * UM_PER_MA / 0.01 - 1e-6) * 0.01)
                self.box("Metal1", sx - width / 2, low, sx + width / 2, high)
            self.box("Metal1", sx - widest / 2, top - 0.05, sx + widest / 2, bar_bottom + 0.05)
        self.drain_xs = [x + strip for index, strip in enumerate(strips) if index % 2]
        self.strip_ma = strip_ma
        self.source_left = x + strips[0] - half
        self.half_bar = half_bar

        # Join the gates with a contacted poly bar under the Activ, and the two bars across the centre line
        contact = CONTACT / 2
        poly_left = min(x + gates[0] - contact - 0.07, x + gates[0] - sizes.bleed_l / 2)
        poly_right = max(x + gates[-1] + contact + 0.07, x + gates[-1] + sizes.bleed_l / 2)
        for gate in gates:
            self.box("Cont", x + gate - contact, bottom + GATE_CONTACT[0], x + gate + contact, bottom + GATE_CONTACT[1])
        self.box("GatPoly", poly_left, bottom + GATE_BAR[0], poly_right, bottom + GATE_BAR[1])
        self.box("Metal1", GATE_JOIN_X - 0.25, bottom + GATE_METAL1[0], x + gates[-1] + contact + 0.05, bottom + GATE_METAL1[1])
        self.centred("Metal1", GATE_JOIN_X - 0.25, GATE_JOIN_X + 0.25, bottom + GATE_METAL1[1])
        self.drawing.via_fill(GATE_JOIN_X - 0.4, -0.4, GATE_JOIN_X + 0.4, 0.4, "Metal1", "Metal5")

        # Tap the shared NWell on the centre line under the source bar
        width = snap(active.width())
        tap = self.place_centred("ntap1", {"w": f"{width}u", "l": "1.0u"}, x, 1.0, "ntap1")
        metal = tap.dbbox_per_layer(d.layer("Metal1"))
        self.drawing.cut_fill("Via1", x + metal.left, -0.45, x + metal.right, 0.45, margin=0.03)
        self.centred("NWell", x - WELL_REACH, self.bleed_right + WELL_REACH, top + WELL_REACH)
        self.well_right = self.bleed_right + WELL_REACH

        # Tap the drain bar at its middle, where it carries the larger half of the drains' current plus the load's
        self.drain_height = snap((BLEED_MA / 2 + LOAD_MA) * UM_PER_MA)
        self.drain_bar = (bar_bottom, snap(bar_bottom + self.drain_height))
        self.node_x = snap(x + (strips[0] + strips[-1]) / 2)
        self.node_y = snap(bar_bottom + self.drain_height / 2)

    def column(self, x: float, bottom: float, top: float):
        """Draw a column of Via1 cuts along a source strip on both sides."""
        size, pitch = 0.19, 0.41
        count = int((top - bottom - 0.12 - size) / pitch + 1e-6) + 1
        start = (bottom + top) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            y = start + index * pitch
            self.box("Via1", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def resistors(self):
        """Place each load and each sense resistor upright with its output head in the drain bar."""
        sizes = self.sizes
        bar_bottom, bar_top = self.drain_bar
        self.load_x = snap(self.well_right + WELL_SPACE + 0.2)
        load_y = snap(bar_bottom - 0.13 - sizes.load_l)
        if load_y - 0.43 < self.half_bar + 1.0:
            raise RecordError(f"a load of {sizes.load_l} um does not fit between the source bar and the drain bar")
        self.place("rppd", {"w": f"{sizes.load_w}u", "l": f"{sizes.load_l}u"}, self.load_x, load_y, "rppd")
        # Take the vcc head onto a Metal2 strap that runs to the spine
        head = (load_y - 0.43, load_y - 0.13)
        self.cut_fill("Via1", self.load_x + 0.02, head[0], self.load_x + sizes.load_w - 0.02, head[1], margin=0.05)
        self.load_strap = (head[0], snap(head[0] + LOAD_MA * UM_PER_MA))

        self.sense_x = snap(self.load_x + sizes.load_w + RESISTOR_SPACE)
        sense_y = snap(bar_bottom + 0.43)
        self.place("rppd", {"w": f"{sizes.sense_w}u", "l": f"{sizes.sense_l}u"}, self.sense_x, sense_y, "rppd")
        head = sense_y + sizes.sense_l + 0.13
        self.sense_link = (head, snap(head + 0.5))
        self.drain_bar_pieces(self.sense_x + sizes.sense_w)

    def drain_bar_pieces(self, right: float):
        """Join the drains, the load and the sense resistor on a Metal1 bar as tall as its current at each point."""
        bar_bottom, bar_top = self.drain_bar
        stack = (self.node_x - NODE_STACK / 2, self.node_x + NODE_STACK / 2)
        load_right = self.load_x + self.sizes.load_w
        edges = sorted({self.source_left, right, *stack, *self.drain_xs})
        for left, end in zip(edges, edges[1:]):
            middle = (left + end) / 2
            if middle < stack[0]:
                current = self.strip_ma * sum(1 for x in self.drain_xs if x < middle)
            elif middle > stack[1]:
                current = self.strip_ma * sum(1 for x in self.drain_xs if x > middle) + (LOAD_MA if middle < load_right else 0.0)
            else:
                current = None
            height = bar_top - bar_bottom if current is None else max(BAR_LEAST, math.ceil(current * UM_PER_MA / 0.05 - 1e-6) * 0.05)
            self.box("Metal1", left, bar_bottom, end, bar_bottom + height)

    def columns(self):
        """Set the vcc spine, the common_mode line and the bleed_gate line right of the resistors."""
        self.spine = (snap(self.sense_x + self.sizes.sense_w + LINE_SPACE), 0.0)
        self.spine = (self.spine[0], snap(self.spine[0] + SUPPLY_MA * UM_PER_MA))
        self.sense_line_x = snap(self.spine[1] + 1.5 + LINE_WIDTH / 2)
        self.gate_line_x = snap(self.sense_line_x + LINE_SPACE)
        self.couple_x = snap(self.gate_line_x + LINE_WIDTH / 2 + PLATE_SPACE + PLATE_REACH)

        # Feed the bleeds' sources and the loads from the spine
        left, right = self.spine
        self.centred("Metal2", self.source_left, right, self.half_bar)
        self.drawing.via_fill(left, -self.half_bar, right, self.half_bar, "Metal2", "Metal4")
        self.box("Metal2", self.load_x, self.load_strap[0], right, self.load_strap[1])
        self.via_fill(left, self.load_strap[0], right, self.load_strap[1], "Metal2", "Metal4")

        # Join the sense resistors' common_mode heads to the common_mode line
        x = self.sense_line_x
        self.box("Metal1", self.sense_x, self.sense_link[0], x + LINE_WIDTH / 2, self.sense_link[1])
        self.cut_fill("Via1", x - LINE_WIDTH / 2, self.sense_link[0], x + LINE_WIDTH / 2, self.sense_link[1])

    def coupling(self):
        """Place the coupling capacitors clear of the decoupling ones and lead the outputs onto their top plates."""
        sizes = self.sizes
        side = sizes.couple_side
        self.couple_y = snap(sizes.gate_decoupling_side / 2 + PLATE_REACH + PLATE_SPACE + PLATE_REACH)
        cell = self.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, self.couple_x, self.couple_y, "cmim")
        plate = cell.dbbox_per_layer(self.drawing.layer("TopMetal1"))
        low, high = self.couple_y + plate.bottom, self.couple_y + plate.top
        if not (low <= self.node_y - CAP_LEAD / 2 and self.node_y + CAP_LEAD / 2 <= high):
            raise RecordError(f"a {side} um coupling capacitor's top plate does not reach the output lead at {self.node_y} um")

        # Stack the drain bar up to TopMetal1 at its middle
        x, (bottom, top) = self.node_x, self.drain_bar
        stack = (x - NODE_STACK / 2, bottom, x + NODE_STACK / 2, top)
        self.via_fill(*stack, "Metal1", "Metal5")
        self.top_via(*stack)
        # Run the output's lead in from the left edge, sized for its DC, and a narrow one out to the top plate
        self.port_lead = (snap(self.node_y - OUTPUT_MA * UM_PER_MA / 2), snap(self.node_y + OUTPUT_MA * UM_PER_MA / 2))
        self.box("TopMetal1", -RING_WIDTH, self.port_lead[0], stack[2], self.port_lead[1])
        self.box("TopMetal1", stack[0], self.node_y - CAP_LEAD / 2, self.couple_x + plate.left + 1.0, self.node_y + CAP_LEAD / 2)
        self.couple_right = self.couple_x + side + PLATE_REACH
        self.rfout_y = snap(self.couple_y + side / 2)

    def decoupling(self):
        """Place both decoupling capacitors on the centre line between the coupling capacitors."""
        sizes = self.sizes
        d = self.drawing
        gate_side, sense_side = sizes.gate_decoupling_side, sizes.sense_decoupling_side
        gate_x = snap(self.couple_x + 1.0)
        sense_x = snap(gate_x + gate_side + DECOUPLING_GAP)
        if sense_side / 2 > gate_side / 2:
            raise RecordError("the sense decoupling is taller than the gate decoupling that sets the gap between the coupling capacitors")
        self.place_centred("cmim", {"w": f"{gate_side}u", "l": f"{gate_side}u"}, gate_x, gate_side, "cmim")
        self.place_centred("cmim", {"w": f"{sense_side}u", "l": f"{sense_side}u"}, sense_x, sense_side, "cmim")
        self.decoupling_right = sense_x + sense_side + PLATE_REACH

        # Land each top plate at its left on the centre line
        gate_landing = snap(gate_x - PLATE_REACH - LANDING_REACH)
        sense_landing = snap(sense_x - PLATE_REACH - LANDING_REACH)
        d.via(gate_landing, 0.0, "Metal5", "TopMetal1")
        d.via(sense_landing, 0.0, "Metal4", "TopMetal1")
        d.box("TopMetal1", gate_landing - TOP_TAB / 2, -TOP_TAB / 2, gate_x + 1.28, TOP_TAB / 2)
        d.box("TopMetal1", sense_landing - TOP_TAB / 2, -TOP_TAB / 2, sense_x + 1.28, TOP_TAB / 2)

        # Run bleed_gate from the gate join on Metal5 and common_mode on Metal4 along the centre line
        self.centred("Metal5", GATE_JOIN_X - 0.4, gate_landing, LINE_WIDTH / 2)
        x = self.sense_line_x
        self.drawing.via_fill(x - LINE_WIDTH / 2, -0.4, x + LINE_WIDTH / 2, 0.4, "Metal2", "Metal4")
        self.centred("Metal4", x - LINE_WIDTH / 2, sense_landing, LINE_WIDTH / 2)

        # Tie the gate decoupling's bottom plate to the spine on Metal4 straps either side of common_mode
        bottom = snap(LINE_WIDTH / 2 + 1.5)
        self.box("Metal4", self.spine[0], bottom, gate_x + gate_side - 1.0, bottom + STRAP_WIDTH)
        self.cut_fill("Via4", gate_x + 1.0, bottom, gate_x + gate_side - 1.0, bottom + STRAP_WIDTH)
        if bottom + STRAP_WIDTH > gate_side / 2 - 0.5:
            raise RecordError(f"a {gate_side} um gate decoupling is too small for its vcc straps")

        # Tie the sense decoupling's bottom plate to the ring's right side on Metal5
        self.ground_strap_left = sense_x + sense_side

    def supply(self):
        """Run the vcc rails along the top and, mirrored, the bottom, joined by the spine."""
        height = SUPPLY_MA * UM_PER_MA
        self.rail = (snap(self.band_top + RAIL_GAP), snap(self.band_top + RAIL_GAP + height))
        self.inner_right = snap(max(self.couple_right, self.decoupling_right) + RING_MARGIN)
        self.box("Metal4", 0.0, self.rail[0], self.inner_right, self.rail[1])
        self.centred("Metal4", self.spine[0], self.spine[1], self.rail[1])

    def ring_and_lines(self):
        """Draw the substrate ring, the vertical lines that reach the edges and the port leads."""
        self.inner_top = snap(self.rail[1] + RING_MARGIN)
        self.outer = self.ring(0.0, self.inner_right, self.inner_top)
        top = self.outer[3]
        # Run common_mode on Metal2 and bleed_gate on Metal5 from edge to edge
        self.centred("Metal2", self.sense_line_x - LINE_WIDTH / 2, self.sense_line_x + LINE_WIDTH / 2, top)
        self.centred("Metal5", self.gate_line_x - LINE_WIDTH / 2, self.gate_line_x + LINE_WIDTH / 2, top)
        # Lead each coupling capacitor's bottom plate out over the right side of the ring
        right = self.outer[2]
        self.box("Metal5", self.couple_right - 0.1, self.rfout_y - RFOUT_WIDTH / 2, right, self.rfout_y + RFOUT_WIDTH / 2)
        # Strap the sense decoupling's bottom plate to the ring
        self.centred("Metal5", self.ground_strap_left, right, GROUND_STRAP / 2)
        self.drawing.via_fill(self.inner_right, -GROUND_STRAP / 2, right, GROUND_STRAP / 2, "Metal1", "Metal5")

    def ring(self, left: float, right: float, half: float) -> tuple:
        """Draw a closed p+ substrate ring round an inner box that the centre line halves, its contacts mirrored too."""
        d = self.drawing
        outer = (left - RING_WIDTH, -half - RING_WIDTH, right + RING_WIDTH, half + RING_WIDTH)
        sides = [
            (outer[0], outer[1], outer[2], -half),
            (outer[0], half, outer[2], outer[3]),
            (outer[0], outer[1], left, outer[3]),
            (right, outer[1], outer[2], outer[3]),
        ]
        regions = {"Activ": db.Region(), "Metal1": db.Region(), "pSD": db.Region()}
        for side in sides:
            box = db.DBox(*[snap(value) for value in side]).to_itype(d.layout.dbu)
            regions["Activ"].insert(box)
            regions["Metal1"].insert(box)
            regions["pSD"].insert(box.enlarged(30, 30))
        for name, region in regions.items():
            d.top.shapes(d.layer(name)).insert(region.merged())
        # Step contacts along each side, those of the left and right sides centred on the centre line
        size, centre = CONTACT, RING_WIDTH / 2
        count = int((outer[2] - outer[0] - 1.0 - size) / CONTACT_PITCH + 1e-6) + 1
        for y in (outer[1] + centre, outer[3] - centre):
            for index in range(count):
                x = outer[0] + 0.5 + size / 2 + index * CONTACT_PITCH
                d.box("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        count = int((2 * half - 1.0 - size) / CONTACT_PITCH + 1e-6) + 1
        for x in (outer[0] + centre, outer[2] - centre):
            for index in range(count):
                y = (index - (count - 1) / 2) * CONTACT_PITCH
                d.box("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return outer

    def labels(self):
        """Label every port at the edge where the top level meets it."""
        d = self.drawing
        left, bottom, right, top = self.outer
        self.ports = {
            "out_p": ("TopMetal1", left + 0.4, self.node_y),
            "out_n": ("TopMetal1", left + 0.4, -self.node_y),
            "rfout_p": ("Metal5", right - 0.4, self.rfout_y),
            "rfout_n": ("Metal5", right - 0.4, -self.rfout_y),
            "vcc": ("Metal4", (self.spine[0] + self.spine[1]) / 2, (self.rail[0] + self.rail[1]) / 2),
            "bleed_gate": ("Metal5", self.gate_line_x, bottom + 0.4),
            "common_mode": ("Metal2", self.sense_line_x, bottom + 0.4),
            "gnd": ("Metal1", left + RING_WIDTH / 2, 0.0),
        }
        for name, (metal, x, y) in self.ports.items():
            d.label(name, metal, x, y, size=0.4)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Draw the output cell from its sizing record.")
    parser.add_argument("--record", default="build/sizing/output.json")
    parser.add_argument("--output", default="build/gds/output.gds")
    arguments = parser.parse_args(argv)

    # Read and check the sizing record
    path = Path(arguments.record)
    try:
        sizes = read_sizes(json.loads(path.read_text()))
    except (OSError, ValueError) as error:
        print(f"output layout: cannot read {path}: {error}", file=sys.stderr)
        return 2
    except KeyError as error:
        print(f"output layout: {path} is not an output sizing record: it has no key {error}", file=sys.stderr)
        return 2
    except (TypeError, AttributeError) as error:
        print(f"output layout: {path} is not an output sizing record: {error}", file=sys.stderr)
        return 2
    except RecordError as error:
        print(f"output layout: cannot draw {path}: {error}", file=sys.stderr)
        return 2

    # Draw, then write only a whole layout
    print(f"output layout: drawing from {path}")
    load_kit_cells()
    layout = OutputLayout(sizes)
    try:
        drawing = layout.build()
    except (RecordError, ValueError) as error:
        print(f"output layout: cannot draw {path}: {error}", file=sys.stderr)
        return 2
    placed = ", ".join(f"{count} {kind}" for kind, count in layout.placed.items())
    print(f"output layout: placed {placed}")
    for name, (metal, x, y) in layout.ports.items():
        print(f"output layout: port {name} on {metal} at ({x:.2f}, {y:.2f}) um")
    drawing.write(arguments.output)
    box = drawing.top.dbbox()
    print(f"output layout: wrote {arguments.output}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
