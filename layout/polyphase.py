"""Polyphase filter layout."""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Drawing, load_kit_cells  # noqa: E402

# Floorplan pitches and margins in um
COLUMN_PITCH = 10.0
RING_MARGIN = 3.0
RING_WIDTH = 0.78
CHANNEL_MARGIN = 0.6

# Common-centroid order of the four branches over eight columns
PHASES = ["i_p", "q_p", "i_n", "q_n"]
CENTROID = [0, 1, 2, 3, 3, 2, 1, 0]
DUMMIES_PER_END = 2

# Stage inputs of each branch k
STAGE1_INPUT = ["ppf_in_p", "ppf_in_p", "ppf_in_n", "ppf_in_n"]

# Spans across a column, as offsets from its centre line
STRAP = (-4.4, -3.4)
UPPER_PAD = (-4.4, 1.2)
FEED_PAD = (-2.5, 1.2)
PLATE_STUB = (2.2, 4.4)
NECK = (2.2, 3.2)
PLATE_LINK = (-2.4, 2.4)
LANDING_PAD = (-4.4, 1.0)
OUTPUT_TAB = (2.3, 3.1)
OUTPUT_PAD = (-2.8, 0.6)
OUTPUT_STUB = (-2.8, -2.0)
GROUND_STRAP = (-4.4, -2.9)
GROUND_PAD = (-4.4, 1.2)

# Pads with three via rows, landings with two TopVia1 rows
PAD_HEIGHT = 1.13
LANDING_HEIGHT = 1.46
# Keep other nets 2 um off a capacitor's bottom plate: at the stage-2 plates that coupling adds to C2
PLATE_GAP = 2.0
TOP_SPACE = 1.64
# TopVia1 enclosures by Metal5 and by TopMetal1
TOP_VIA_METAL5 = 0.1
TOP_VIA_TOP = 0.42
# Resistor heads: Metal1 from 0.13 to 0.43 um beyond the body
HEAD_NEAR = 0.13
HEAD_FAR = 0.43

# Input feeds on TopMetal1: the plus feed lies over the stage-1 resistors, the minus feed under them
FEED_WIDTH = 4.0
FEED_SPACE = 4.5

# Joins of the two columns of each stage-1 node, on Metal5
JOIN_WIDTH = 0.3
JOIN_PITCH = 3.0
JOIN_ORDER = ["s1_i_p", "s1_q_p", "s1_i_n", "s1_q_n"]

# Outputs on Metal5 with a gnd shield beside each, so that no I output couples to a Q output.
# Tabs and stubs reach a track in proportion to its depth: I takes the first and last places,
# Q the middle ones, so that both pairs carry the same metal.
OUTPUT_WIDTH = 0.4
OUTPUT_PITCH = 2.2
OUTPUT_ORDER = ["gnd", "i_p", "gnd", "q_p", "gnd", "q_n", "gnd", "i_n", "gnd"]
# Height of the Metal5 landing where a tab or stub meets its output
OUTPUT_LANDING = 1.2
# Space from the lowest output to the gnd bus under it
OUTPUT_MARGIN = 0.6

# Coupling capacitors: space between them and from the plus one to the minus feed
COUPLING_GAP = 3.0
COUPLING_CLEARANCE = 4.0


@dataclass
class Device:
    """One device of a row with the nets of its upper and lower terminals."""

    column: int
    up: str
    down: str


@dataclass
class Row:
    """A row of like devices placed on the column grid."""

    kind: str
    parameters: dict
    devices: list
    # Placement: the resistor body or capacitor plate starts at origin
    origin: float = 0.0


def column_x(column: int) -> float:
    return column * COLUMN_PITCH


def branch_columns():
    """Yield (column, phase index, unit) for the centroid columns."""
    seen = {}
    for offset, phase in enumerate(CENTROID):
        unit = seen.get(phase, 0)
        seen[phase] = unit + 1
        yield DUMMIES_PER_END + offset, phase, unit


def dummy_columns():
    last = DUMMIES_PER_END + len(CENTROID)
    return list(range(DUMMIES_PER_END)) + list(range(last, last + DUMMIES_PER_END))


def all_columns():
    return list(range(2 * DUMMIES_PER_END + len(CENTROID)))


def signal_columns():
    return [column for column, _, _ in branch_columns()]


def size_um(value: str) -> float:
    """Return a PCell size such as '2.815u' in um."""
    return float(value[:-1])


def rows_of(geometry: dict) -> dict:
    """Return the rows by role; a capacitor's up net is its top plate."""
    width = geometry["resistor_width_um"]
    stage_length = geometry["resistor_length_um"]
    sides = geometry["capacitor_side_um"]

    def resistor(length, w=width):
        return {"w": f"{w}u", "l": f"{length}u"}

    def cap(side):
        return {"w": f"{side}u", "l": f"{side}u"}

    rows = {
        "dummy_top": Row("rppd", resistor(stage_length[0]), [Device(c, "gnd", "gnd") for c in all_columns()]),
        "stage1_r": Row("rppd", resistor(stage_length[0]), []),
        "stage1_c": Row("cmim", cap(sides[0]), []),
        "stage2_c": Row("cmim", cap(sides[1]), []),
        "stage2_r": Row("rppd", resistor(stage_length[1]), []),
        "dummy_bottom": Row("rppd", resistor(stage_length[1]), [Device(c, "gnd", "gnd") for c in all_columns()]),
    }
    # Give every device of a column the same stage-1 node, so that one strap joins them
    for column, k, _ in branch_columns():
        phase = PHASES[k]
        node = f"s1_{phase}"
        rows["stage1_r"].devices.append(Device(column, node, STAGE1_INPUT[k]))
        rows["stage1_c"].devices.append(Device(column, STAGE1_INPUT[(k - 1) % 4], node))
        # The stage-2 capacitor of this column is a unit of the next branch, which takes this node
        rows["stage2_c"].devices.append(Device(column, node, PHASES[(k + 1) % 4]))
        rows["stage2_r"].devices.append(Device(column, node, phase))
    for column in dummy_columns():
        for role in ("stage1_r", "stage1_c", "stage2_c", "stage2_r"):
            rows[role].devices.append(Device(column, "gnd", "gnd"))
    return rows


class PolyphaseLayout:
    """Draws the filter from its sizing record."""

    def __init__(self, record: dict):
        self.record = record
        self.geometry = record["geometry"]
        expected = {"dummies_per_end": DUMMIES_PER_END, "branch_columns": len(CENTROID), "dummy_rows_per_stage": 1}
        if record["floorplan"] != expected:
            raise SystemExit(f"polyphase layout: the record's floorplan {record['floorplan']} is not the drawn {expected}")
        if 4 * self.geometry["units_per_branch"] != len(CENTROID):
            raise SystemExit(
                f"polyphase layout: {self.geometry['units_per_branch']} units per branch do not fill {len(CENTROID)} columns"
            )
        self.drawing = Drawing("polyphase")
        self.cells = {}
        self.rows = rows_of(self.geometry)
        self.length = [size_um(self.rows[role].parameters["l"]) for role in ("stage1_r", "stage2_r")]
        self.side = [size_um(self.rows[role].parameters["w"]) for role in ("stage1_c", "stage2_c")]

    def kit(self, kind, parameters):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.cells:
            self.cells[key] = self.drawing.kit_cell(kind, parameters)
        return self.cells[key]

    def build(self):
        self.stack()
        self.place_devices()
        self.draw_feeds()
        self.draw_stage1_nodes()
        self.draw_stage2()
        self.draw_joins()
        self.draw_outputs()
        self.draw_ground()
        self.draw_coupling_and_bias()
        self.draw_ring_and_labels()
        return self.drawing

    # Placement

    def stack(self):
        """Set the row origins and the levels of pads, feeds and tracks from the top down."""
        l1, l2 = self.length
        s1, s2 = self.side
        rows = self.rows

        # Hang the top dummy row under its bus
        self.top = 0.0
        rows["dummy_top"].origin = self.top - 0.2 - HEAD_FAR - l1
        self.top_bus = (rows["dummy_top"].origin + l1 + HEAD_NEAR, self.top)
        bus_top = rows["dummy_top"].origin - HEAD_NEAR
        self.upper_dummy_bus = (bus_top - 0.5, bus_top)

        # Lay the stage-1 joins, then the pads on the upper heads of the stage-1 resistors
        self.join_y = self.tracks(self.upper_dummy_bus[0] - CHANNEL_MARGIN, JOIN_ORDER, JOIN_WIDTH, JOIN_PITCH)
        pad_top = self.join_y[-1] - JOIN_WIDTH / 2 - CHANNEL_MARGIN
        rows["stage1_r"].origin = pad_top - PAD_HEIGHT - l1 - HEAD_NEAR
        origin = rows["stage1_r"].origin
        self.node_pad = (pad_top - PAD_HEIGHT, pad_top)

        # Lay the plus feed over the resistor bodies and the minus feed under the lower pads
        self.feed_pad = (origin - HEAD_NEAR - PAD_HEIGHT, origin - HEAD_NEAR)
        plus = (origin - HEAD_NEAR + 0.05, origin + l1 + HEAD_NEAR - 0.05)
        minus_top = plus[0] - FEED_SPACE
        self.feeds = {"ppf_in_p": plus, "ppf_in_n": (minus_top - FEED_WIDTH, minus_top)}

        # Land the stage-1 top plates under the minus feed
        self.plate1_top_metal = self.feeds["ppf_in_n"][0] - TOP_SPACE
        cut_top = self.plate1_top_metal - TOP_VIA_TOP
        self.plate1_landing = (cut_top - 1.26 - TOP_VIA_METAL5, cut_top + TOP_VIA_METAL5)
        rows["stage1_c"].origin = self.plate1_landing[0] - PLATE_GAP - 0.6 - s1

        # Link the stage-1 bottom plates to the stage-2 top plates under them
        cut_top = rows["stage1_c"].origin + 0.06 - TOP_SPACE - TOP_VIA_TOP
        self.plate_link = (cut_top - 1.26 - TOP_VIA_METAL5, rows["stage1_c"].origin - 0.6)
        self.plate_link_top_metal = cut_top + TOP_VIA_TOP
        rows["stage2_c"].origin = self.plate_link[0] - PLATE_GAP - 0.6 - s2

        # Land the stage-2 top plates on the upper heads of the stage-2 resistors
        pad_top = rows["stage2_c"].origin - 0.6 - PLATE_GAP
        self.node2_pad = (pad_top - LANDING_HEIGHT, pad_top)
        rows["stage2_r"].origin = self.node2_pad[0] - HEAD_NEAR - l2

        # Lay the outputs under the stage-2 resistors, then the bottom dummy row
        pad_top = rows["stage2_r"].origin - HEAD_NEAR
        self.output_pad = (pad_top - PAD_HEIGHT, pad_top)
        self.output_y = self.tracks(self.output_pad[0] - CHANNEL_MARGIN, OUTPUT_ORDER, OUTPUT_WIDTH, OUTPUT_PITCH)
        bus_top = self.output_y[-1] - OUTPUT_WIDTH / 2 - OUTPUT_MARGIN
        rows["dummy_bottom"].origin = bus_top - 0.2 - HEAD_FAR - l2
        self.lower_dummy_bus = (rows["dummy_bottom"].origin + l2 + HEAD_NEAR, bus_top)
        self.bottom = rows["dummy_bottom"].origin - HEAD_NEAR - 0.5
        self.bottom_bus = (self.bottom, rows["dummy_bottom"].origin - HEAD_NEAR)

    @staticmethod
    def tracks(top: float, order: list, width: float, pitch: float) -> list:
        """Return the centre lines of tracks stacked down from a level."""
        return [top - width / 2 - index * pitch for index in range(len(order))]

    def place_devices(self):
        d = self.drawing
        for row in self.rows.values():
            cell = self.kit(row.kind, row.parameters)
            for device in row.devices:
                d.place(cell, column_x(device.column) - size_um(row.parameters["w"]) / 2, row.origin)

    # Helpers

    def span(self, column: int, offsets: tuple) -> tuple:
        x = column_x(column)
        return x + offsets[0], x + offsets[1]

    def array_right(self) -> float:
        """Return the right edge of the last column: its stage-1 plate is the widest shape."""
        return column_x(all_columns()[-1]) + self.side[0] / 2 + 0.6

    def top_via(self, metal5: tuple, top_metal: tuple):
        """Fill the overlap of a Metal5 and a TopMetal1 rectangle with TopVia1 cuts inside both enclosures."""
        left = max(metal5[0] + TOP_VIA_METAL5, top_metal[0] + TOP_VIA_TOP)
        bottom = max(metal5[1] + TOP_VIA_METAL5, top_metal[1] + TOP_VIA_TOP)
        right = min(metal5[2] - TOP_VIA_METAL5, top_metal[2] - TOP_VIA_TOP)
        top = min(metal5[3] - TOP_VIA_METAL5, top_metal[3] - TOP_VIA_TOP)
        self.drawing.cut_fill("TopVia1", left, bottom, right, top, margin=0.0)

    def feed_via(self, net: str, left: float, right: float):
        """Cut TopVia1 from a Metal5 stub into a feed across its width."""
        bottom, top = self.feeds[net]
        self.top_via((left, bottom - 1.0, right, top + 1.0), (left - 1.0, bottom, right + 1.0, top))

    # Stage 1: inputs, resistors and capacitors

    def draw_feeds(self):
        """Run both input feeds on TopMetal1 and bring every stage-1 input terminal onto its feed."""
        d = self.drawing
        rows = self.rows
        self.feed_left = self.span(-2, FEED_PAD)[0] - 1.0
        self.feed_right = self.span(signal_columns()[-1], PLATE_STUB)[1] + 1.0
        for bottom, top in self.feeds.values():
            d.box("TopMetal1", self.feed_left, bottom, self.feed_right, top)

        # Stack the lower heads of the stage-1 resistors up to Metal5 and run them to their feeds
        for device in rows["stage1_r"].devices:
            if device.down != "gnd":
                self.feed_resistor(device.column, device.down)

        # Lift the stage-1 top plates through a landing; the plus ones pass under the minus feed on a neck
        for device in rows["stage1_c"].devices:
            if device.up == "gnd":
                continue
            left, right = self.span(device.column, PLATE_STUB)
            plate_top = rows["stage1_c"].origin + self.side[0] - 0.5
            d.box("TopMetal1", left, plate_top, right, self.plate1_top_metal)
            bottom, top = self.plate1_landing
            self.top_via((left, bottom, right, top), (left, plate_top, right, self.plate1_top_metal))
            minus = self.feeds["ppf_in_n"]
            if device.up == "ppf_in_n":
                d.box("Metal5", left, bottom, right, minus[1])
            else:
                plus = self.feeds["ppf_in_p"]
                neck_left, neck_right = self.span(device.column, NECK)
                d.box("Metal5", left, bottom, right, minus[0] - 0.5)
                d.box("Metal5", neck_left, minus[0] - 0.5, neck_right, minus[1] + 0.5)
                d.box("Metal5", left, minus[1] + 0.5, right, plus[1])
            self.feed_via(device.up, left, right)

    def feed_resistor(self, column: int, net: str):
        """Stack a resistor's lower head up to Metal5 and run a stub into its feed."""
        d = self.drawing
        left, right = self.span(column, FEED_PAD)
        bottom, top = self.feed_pad
        d.via_fill(left, bottom, right, top, "Metal1", "Metal5")
        feed = self.feeds[net]
        d.box("Metal5", left, min(bottom, feed[0]), right, max(top, feed[1]))
        self.feed_via(net, left, right)

    def draw_stage1_nodes(self):
        """Join each column's stage-1 node: upper resistor head, strap and capacitor bottom plate."""
        d = self.drawing
        rows = self.rows
        s1 = self.side[0]
        self.strap_top = self.join_y[0] + JOIN_WIDTH / 2
        plate_bottom = rows["stage1_c"].origin - 0.6
        plate_top = rows["stage1_c"].origin + s1 + 0.6
        for device in rows["stage1_r"].devices:
            if device.up == "gnd":
                continue
            left, right = self.span(device.column, UPPER_PAD)
            d.via_fill(left, self.node_pad[0], right, self.node_pad[1], "Metal1", "Metal4")
            # Run a Metal4 strap from over the joins down under the capacitor plate
            strap_left, strap_right = self.span(device.column, STRAP)
            d.box("Metal4", strap_left, plate_bottom, strap_right, self.strap_top)
            d.cut_fill("Via4", strap_left, plate_bottom, strap_right, plate_top)

    def draw_stage2(self):
        """Join the stage-2 capacitors to the stage-1 plates above and the resistors below."""
        d = self.drawing
        rows = self.rows
        s2 = self.side[1]
        origin = rows["stage2_c"].origin
        for device in rows["stage2_c"].devices:
            if device.up == "gnd":
                continue
            column = device.column
            # Link the stage-1 bottom plate to the stage-2 top plate
            left, right = self.span(column, PLATE_LINK)
            bottom, top = self.plate_link
            d.box("Metal5", left, bottom, right, top)
            top_metal = (left, origin + s2 - 0.5, right, self.plate_link_top_metal)
            d.box("TopMetal1", *top_metal)
            self.top_via((left, bottom, right, top), top_metal)

            # Land the stage-2 top plate on the upper head of the stage-2 resistor
            pad_left, pad_right = self.span(column, LANDING_PAD)
            pad_bottom, pad_top = self.node2_pad
            d.via_fill(pad_left, pad_bottom, pad_right, pad_top, "Metal1", "Metal5")
            top_metal = (pad_left, pad_bottom + TOP_VIA_METAL5 - TOP_VIA_TOP, pad_right, origin + 0.5)
            d.box("TopMetal1", *top_metal)
            self.top_via((pad_left, pad_bottom, pad_right, pad_top), top_metal)

            # Take the bottom plate down to its output on a Metal4 tab under it
            tab_left, tab_right = self.span(column, OUTPUT_TAB)
            plate_top = origin + s2 + 0.6
            d.cut_fill("Via4", tab_left, origin - 0.6, tab_right, plate_top)
            y = self.output_y[OUTPUT_ORDER.index(device.down)]
            d.box("Metal4", tab_left, y - OUTPUT_LANDING / 2, tab_right, plate_top)
            self.output_landing(tab_left, tab_right, y)

        # Stack the lower heads of the stage-2 resistors to Metal4 and drop them onto their outputs
        for device in rows["stage2_r"].devices:
            if device.down == "gnd":
                continue
            left, right = self.span(device.column, OUTPUT_PAD)
            d.via_fill(left, self.output_pad[0], right, self.output_pad[1], "Metal1", "Metal4")
            stub_left, stub_right = self.span(device.column, OUTPUT_STUB)
            y = self.output_y[OUTPUT_ORDER.index(device.down)]
            d.box("Metal4", stub_left, y - OUTPUT_LANDING / 2, stub_right, self.output_pad[1])
            self.output_landing(stub_left, stub_right, y)

    def output_landing(self, left: float, right: float, y: float):
        """Widen an output track where a Metal4 tab or stub lands on it, and fill the overlap with Via4."""
        d = self.drawing
        d.box("Metal5", left, y - OUTPUT_LANDING / 2, right, y + OUTPUT_LANDING / 2)
        d.cut_fill("Via4", left, y - OUTPUT_LANDING / 2, right, y + OUTPUT_LANDING / 2)

    # Joins and outputs

    def inner_span(self) -> tuple:
        """Return the reach of the joins: from the first to the last signal strap."""
        return self.span(signal_columns()[0], STRAP)[0], self.span(signal_columns()[-1], STRAP)[1]

    def shield_span(self) -> tuple:
        """Return the reach of the shields: from strap to strap of the inner dummy columns."""
        return self.span(signal_columns()[0] - 1, GROUND_STRAP)[0], self.span(signal_columns()[-1] + 1, GROUND_STRAP)[1]

    def draw_joins(self):
        """Join the two columns of each stage-1 node on Metal5, all joins alike in length."""
        d = self.drawing
        left, right = self.inner_span()
        for net, y in zip(JOIN_ORDER, self.join_y):
            d.box("Metal5", left, y - JOIN_WIDTH / 2, right, y + JOIN_WIDTH / 2)
            for device in self.rows["stage1_r"].devices:
                if device.up == net:
                    strap_left, strap_right = self.span(device.column, STRAP)
                    d.cut_fill("Via4", strap_left, y - JOIN_WIDTH / 2, strap_right, y + JOIN_WIDTH / 2, margin=0.005)

    def draw_outputs(self):
        """Run the four outputs and their shields under the stage-2 resistors, all outputs alike in length."""
        d = self.drawing
        left = self.span(signal_columns()[0], OUTPUT_STUB)[0]
        self.output_right = column_x(signal_columns()[-1]) + 5.0
        shield_left, shield_right = self.shield_span()
        for net, y in zip(OUTPUT_ORDER, self.output_y):
            if net == "gnd":
                d.box("Metal5", shield_left, y - OUTPUT_WIDTH / 2, shield_right, y + OUTPUT_WIDTH / 2)
            else:
                d.box("Metal5", left, y - OUTPUT_WIDTH / 2, self.output_right, y + OUTPUT_WIDTH / 2)

    # Ground: dummies and shields

    def draw_ground(self):
        """Tie every dummy and shield to gnd through row buses and a strap in each dummy column."""
        d = self.drawing
        rows = self.rows
        l1, l2 = self.length
        right = self.array_right() + RING_MARGIN + RING_WIDTH / 2
        left = self.span(0, GROUND_STRAP)[0]
        buses = (self.top_bus, self.upper_dummy_bus, self.lower_dummy_bus, self.bottom_bus)

        # Draw Metal1 buses over the heads of the dummy rows, out to the ring
        for bottom, top in buses:
            d.box("Metal1", left, bottom, right, top)

        heads = []
        for role, length in (("stage1_r", l1), ("stage2_r", l2)):
            origin = rows[role].origin
            heads.append((origin + length + HEAD_NEAR, origin + length + HEAD_NEAR + PAD_HEIGHT))
            heads.append((origin - HEAD_NEAR - PAD_HEIGHT, origin - HEAD_NEAR))
        for column in dummy_columns():
            # Run a Metal2 strap the full height of the column and tie the buses and heads to it
            strap_left, strap_right = self.span(column, GROUND_STRAP)
            d.box("Metal2", strap_left, self.bottom, strap_right, self.top)
            for bottom, top in buses:
                d.cut_fill("Via1", strap_left, bottom, strap_right, top, margin=0.005)
            pad_left, pad_right = self.span(column, GROUND_PAD)
            for bottom, top in heads:
                d.box("Metal1", pad_left, bottom, pad_right, top)
                d.cut_fill("Via1", strap_left, bottom, strap_right, top)
            # Short each dummy capacitor's plates and stack them down to the strap
            for role, side in (("stage1_c", self.side[0]), ("stage2_c", self.side[1])):
                self.ground_capacitor(column, rows[role].origin, side, strap_left, strap_right)

        # Tie the output shields to the straps of the inner dummy columns
        for column in (signal_columns()[0] - 1, signal_columns()[-1] + 1):
            strap_left, strap_right = self.span(column, GROUND_STRAP)
            for net, y in zip(OUTPUT_ORDER, self.output_y):
                if net == "gnd":
                    d.via_fill(strap_left, y - OUTPUT_WIDTH / 2, strap_right, y + OUTPUT_WIDTH / 2, "Metal2", "Metal5")

    def ground_capacitor(self, column: int, origin: float, side: float, strap_left: float, strap_right: float):
        """Short a dummy capacitor's plates through a landing above it and stack them to the strap."""
        d = self.drawing
        x = column_x(column)
        plate_left, plate_right = x - side / 2 - 0.6, x + side / 2 + 0.6
        landing = origin + side + 0.6 + PLATE_GAP
        d.box("Metal5", plate_left, origin - 0.6, plate_right, landing + LANDING_HEIGHT)
        reach = landing + LANDING_HEIGHT - TOP_VIA_METAL5 + TOP_VIA_TOP
        top_metal = (x - side / 2 + 0.5, origin + side - 0.5, x + side / 2 - 0.5, reach)
        d.box("TopMetal1", *top_metal)
        self.top_via((plate_left, landing, plate_right, landing + LANDING_HEIGHT), top_metal)
        d.via_fill(max(strap_left, plate_left), origin, strap_right, origin + side, "Metal2", "Metal5")

    # Coupling capacitors, bias and ring

    def draw_coupling_and_bias(self):
        """Place the bias resistors on the feeds and the coupling capacitors left of them."""
        d = self.drawing
        width = self.geometry["bias_width_um"]
        length = self.geometry["bias_length_um"]
        cell = self.kit("rppd", {"w": f"{width}u", "l": f"{length}u"})
        origin = self.rows["stage1_r"].origin
        for column, net in ((-2, "ppf_in_p"), (-1, "ppf_in_n")):
            d.place(cell, column_x(column) - width / 2, origin)
            self.feed_resistor(column, net)
        # Join the upper heads of both bias resistors for the vb port
        self.vb_y = origin + length + (HEAD_NEAR + HEAD_FAR) / 2
        d.box("Metal1", column_x(-2) - width / 2, self.vb_y - 0.15, column_x(-1) + width / 2, self.vb_y + 0.15)

        # Stack the coupling capacitors, the plus one level with the array top
        side = self.geometry["coupling_side_um"]
        cap = self.kit("cmim", {"w": f"{side}u", "l": f"{side}u"})
        turn_right = self.feed_left - 1.0
        turn_left = turn_right - FEED_WIDTH
        right = turn_left - COUPLING_CLEARANCE + 0.06
        left = right - side
        plus_bottom = self.top - 0.6 - side
        minus_bottom = plus_bottom - 0.6 - COUPLING_GAP - 0.6 - side
        d.place(cap, left, plus_bottom)
        d.place(cap, left, minus_bottom)
        self.coupling = {"ppf_in_p": plus_bottom, "ppf_in_n": minus_bottom}
        self.coupling_left = left - 0.6
        self.coupling_bottom = minus_bottom - 0.6

        # Run the plus feed straight into its top plate
        bottom, top = self.feeds["ppf_in_p"]
        d.box("TopMetal1", right - 3.0, bottom, self.feed_left, top)
        # Turn the minus feed down past the plus capacitor into its top plate
        bottom, top = self.feeds["ppf_in_n"]
        corner_top = minus_bottom + side - 0.5
        d.box("TopMetal1", turn_left, bottom, self.feed_left, top)
        d.box("TopMetal1", turn_left, corner_top - FEED_WIDTH, turn_right, top)
        d.box("TopMetal1", right - 3.0, corner_top - FEED_WIDTH, turn_right, corner_top)

    def draw_ring_and_labels(self):
        d = self.drawing
        left = self.coupling_left - RING_MARGIN
        right = self.array_right() + RING_MARGIN
        top = self.top + RING_MARGIN
        bottom = min(self.bottom, self.coupling_bottom) - RING_MARGIN
        # Draw the ring so that its centre line meets the gnd buses
        outer = d.substrate_ring(left - RING_WIDTH, bottom - RING_WIDTH, right, top, RING_WIDTH)
        d.label("gnd", "Metal1", outer[0] + 0.39, (outer[1] + outer[3]) / 2, size=0.5)
        # Label the inputs on the bottom plates and the outputs at the right ends of their tracks
        side = self.geometry["coupling_side_um"]
        for net, port in (("ppf_in_p", "rfin_p"), ("ppf_in_n", "rfin_n")):
            d.label(port, "Metal5", self.coupling_left + 0.3, self.coupling[net] + side / 2)
        for net, y in zip(OUTPUT_ORDER, self.output_y):
            if net != "gnd":
                d.label(net, "Metal5", self.output_right - 0.2, y, size=0.3)
        d.label("vb", "Metal1", column_x(-2), self.vb_y, size=0.3)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Draw the polyphase filter from its sizing record.")
    parser.add_argument("--record", default="build/sizing/polyphase.json")
    parser.add_argument("--output", default="build/gds/polyphase.gds")
    arguments = parser.parse_args(argv)

    # Read the sizing record
    path = Path(arguments.record)
    try:
        record = json.loads(path.read_text())
        record["geometry"], record["floorplan"]
    except (OSError, ValueError, KeyError) as error:
        print(f"polyphase layout: cannot read {path}: {error}", file=sys.stderr)
        return 2

    # Draw and write
    print(f"polyphase layout: drawing from {path}")
    load_kit_cells()
    drawing = PolyphaseLayout(record).build()
    drawing.write(arguments.output)
    box = drawing.top.dbbox()
    print(f"polyphase layout: wrote {arguments.output}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
