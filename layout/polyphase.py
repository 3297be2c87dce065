"""Polyphase filter layout."""

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Drawing, load_kit_cells  # noqa: E402

# Floorplan pitches in um
COLUMN_PITCH = 10.0
TRACK_PITCH = 2.4
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.4
SPINE_PITCH = 2.4
CHANNEL_MARGIN = 1.2
RING_MARGIN = 3.0
RING_WIDTH = 0.78

# Common-centroid order of the four branches over eight columns
PHASES = ["i_p", "q_p", "i_n", "q_n"]
CENTROID = [0, 1, 2, 3, 3, 2, 1, 0]
DUMMIES_PER_END = 2

# Stage inputs of each branch k, and the node that feeds its capacitor
STAGE1_INPUT = ["ppf_in_p", "ppf_in_p", "ppf_in_n", "ppf_in_n"]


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
    # For capacitors: which side carries the top plate
    top_plate_up: bool = True
    # Device sizes that differ from the row's, by column
    parameters_by_column: dict = field(default_factory=dict)
    # Placement, filled in when the rows are stacked
    top: float = 0.0
    origin: float = 0.0
    bottom: float = 0.0

    def parameters_of(self, column: int) -> dict:
        return self.parameters_by_column.get(column, self.parameters)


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


def rows_of(geometry: dict) -> tuple[list, list]:
    """Return the rows from top to bottom and the channel track orders between them."""
    width = geometry["resistor_width_um"]
    stage_length = geometry["resistor_length_um"]
    sides = geometry["capacitor_side_um"]

    def resistor(length, w=width):
        return {"w": f"{w}u", "l": f"{length}u"}

    def cap(side):
        return {"w": f"{side}u", "l": f"{side}u"}

    dummy_top = Row("rppd", resistor(stage_length[0]), [Device(c, "gnd", "gnd") for c in all_columns()])
    stage1_r = Row("rppd", resistor(stage_length[0]), [])
    stage1_c = Row("cmim", cap(sides[0]), [], top_plate_up=False)
    stage2_c = Row("cmim", cap(sides[1]), [], top_plate_up=True)
    stage2_r = Row("rppd", resistor(stage_length[1]), [])
    dummy_bottom = Row("rppd", resistor(stage_length[1]), [Device(c, "gnd", "gnd") for c in all_columns()])

    for column, k, _ in branch_columns():
        phase = PHASES[k]
        stage1_r.devices.append(Device(column, STAGE1_INPUT[k], f"s1_{phase}"))
        # Capacitor rows list (up, down): stage 1 has its bottom plate up
        stage1_c.devices.append(Device(column, f"s1_{phase}", STAGE1_INPUT[(k - 1) % 4]))
        stage2_c.devices.append(Device(column, f"s1_{PHASES[(k - 1) % 4]}", phase))
        stage2_r.devices.append(Device(column, phase, f"s1_{phase}"))
    for column in dummy_columns():
        for row in (stage1_r, stage1_c, stage2_c, stage2_r):
            row.devices.append(Device(column, "gnd", "gnd"))

    # Bias resistors sit left of the first stage
    bias = resistor(geometry["bias_length_um"], geometry["bias_width_um"])
    stage1_r.devices.append(Device(-2, "ppf_in_p", "vb"))
    stage1_r.devices.append(Device(-1, "ppf_in_n", "vb"))
    stage1_r.parameters_by_column.update({-2: bias, -1: bias})

    rows = [dummy_top, stage1_r, stage1_c, stage2_c, stage2_r, dummy_bottom]
    s1 = [f"s1_{phase}" for phase in PHASES]
    channels = [
        ["gnd"],
        ["gnd", "ppf_in_p", "ppf_in_n"],
        ["vb"] + s1 + ["gnd"],
        ["ppf_in_p", "ppf_in_n", "gnd", "gnd_lower"] + s1,
        list(PHASES) + ["gnd"],
        s1 + ["gnd"],
        ["gnd"],
    ]
    return rows, channels


def net_of(track: str) -> str:
    """Return the net of a track name; a second gnd track has a suffix."""
    return "gnd" if track.startswith("gnd") else track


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
        self.tracks = {}  # (channel, net) -> y
        self.track_ends = {}  # (channel, track) -> [x_min, x_max]
        self.spine_needs = {}  # net -> list of y

    def kit(self, kind, parameters):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.cells:
            self.cells[key] = self.drawing.kit_cell(kind, parameters)
        return self.cells[key]

    def device_extent(self, row: Row, parameters: dict) -> tuple[float, float]:
        """Return (below, above) of a device about its origin, including its stub pads."""
        if row.kind == "rppd":
            length = float(parameters["l"][:-1])
            return -0.61 - 0.4, length + 0.61 + 0.4
        side = float(parameters["w"][:-1])
        # Top plate landing sits 1.1 um beyond the Metal5 plate, with a TopMetal1 pad around it
        landing_reach = 0.6 + 1.1 + 0.82
        plate_reach = 0.6
        if row.top_plate_up:
            return -plate_reach, side + landing_reach
        return -landing_reach, side + plate_reach

    def build(self):
        rows, channels = rows_of(self.geometry)
        d = self.drawing

        # Stack rows and channels from the top down
        y = 0.0
        channel_y = []
        for index, row in enumerate(rows + [None]):
            tracks = channels[index]
            top_of_channel = y
            positions = {}
            y -= CHANNEL_MARGIN
            for track in tracks:
                y -= TRACK_PITCH / 2
                positions[track] = y
                y -= TRACK_PITCH / 2
            y -= CHANNEL_MARGIN
            channel_y.append(positions)
            if row is None:
                break
            below, above = 0.0, 0.0
            for device in row.devices:
                parameters = row.parameters_of(device.column)
                low, high = self.device_extent(row, parameters)
                below, above = min(below, low), max(above, high)
            row.top = y
            row.origin = y - above
            y = row.origin + below
            row.bottom = y
        self.bottom = y
        self.rows = rows

        # Place devices and connect their terminals to the channel above and below
        self.channel_y = channel_y
        for index, row in enumerate(rows):
            for device in row.devices:
                parameters = row.parameters_of(device.column)
                x = column_x(device.column)
                if row.kind == "rppd":
                    self.place_resistor(x, row.origin, parameters, device, index)
                else:
                    self.place_capacitor(x, row.origin, parameters, row.top_plate_up, device, index)

        # Draw tracks, spines and the coupling capacitors
        self.draw_tracks()
        self.draw_spines_and_coupling()
        self.draw_ring_and_labels()
        return d

    def stub(self, channel: int, track: str, x: float, y_from: float, stub_metal: str, bus_via: tuple):
        """Run a vertical stub from a terminal to its track and note the track's reach."""
        y_track = self.channel_y[channel][track]
        self.drawing.wire(stub_metal, x, y_from, x, y_track, STUB_WIDTH)
        self.drawing.via(x, y_track, *bus_via)
        ends = self.track_ends.setdefault((channel, track), [x, x])
        ends[0], ends[1] = min(ends[0], x), max(ends[1], x)

    def track_for(self, channel: int, net: str, from_above: bool) -> str:
        """Pick the track of a net in a channel; in a split channel the lower gnd serves the row below."""
        tracks = self.channel_y[channel]
        if net == "gnd" and "gnd_lower" in tracks and not from_above:
            return "gnd_lower"
        if net not in tracks:
            raise SystemExit(f"layout: net {net} has no track in channel {channel}")
        return net

    def place_resistor(self, x, origin, parameters, device, index):
        d = self.drawing
        width = float(parameters["w"][:-1])
        length = float(parameters["l"][:-1])
        cell = self.kit("rppd", parameters)
        d.place(cell, x - width / 2, origin)
        # Terminal centres of the rppd heads
        for net, y_terminal, channel, from_above in (
            (device.up, origin + length + 0.28, index, False),
            (device.down, origin - 0.28, index + 1, True),
        ):
            d.via(x, y_terminal, "Metal1", "Metal3")
            track = self.track_for(channel, net, from_above)
            self.stub(channel, track, x, y_terminal, "Metal3", ("Metal3", "Metal4"))

    def place_capacitor(self, x, origin, parameters, top_plate_up, device, index):
        d = self.drawing
        side = float(parameters["w"][:-1])
        cell = self.kit("cmim", parameters)
        d.place(cell, x - side / 2, origin)
        # Row lists (up, down); the top plate is on the side named by top_plate_up
        top_net, bottom_net = (device.up, device.down) if top_plate_up else (device.down, device.up)
        plate_top_edge = origin + side + 0.6
        plate_bottom_edge = origin - 0.6
        if top_plate_up:
            landing = plate_top_edge + 1.1
            d.box("TopMetal1", x - 0.82, origin + side - 0.28 - 1.0, x + 0.82, landing + 0.82)
            d.via(x, landing, "Metal5", "TopMetal1")
            self.stub(index, self.track_for(index, top_net, False), x, landing, "Metal5", ("Metal4", "Metal5"))
            self.stub(index + 1, self.track_for(index + 1, bottom_net, True), x, plate_bottom_edge, "Metal5", ("Metal4", "Metal5"))
        else:
            landing = plate_bottom_edge - 1.1
            d.box("TopMetal1", x - 0.82, origin + 0.28 + 1.0, x + 0.82, landing - 0.82)
            d.via(x, landing, "Metal5", "TopMetal1")
            self.stub(index + 1, self.track_for(index + 1, top_net, True), x, landing, "Metal5", ("Metal4", "Metal5"))
            self.stub(index, self.track_for(index, bottom_net, False), x, plate_top_edge, "Metal5", ("Metal4", "Metal5"))

    def spine_x(self, net: str) -> float:
        order = ["ppf_in_p", "ppf_in_n"] + [f"s1_{phase}" for phase in PHASES]
        return column_x(-2) - 6.0 - SPINE_PITCH * (len(order) - 1 - order.index(net))

    def draw_tracks(self):
        d = self.drawing
        self.right_edge = column_x(all_columns()[-1]) + 8.0
        for (channel, track), (x_min, x_max) in self.track_ends.items():
            net = net_of(track)
            y = self.channel_y[channel][track]
            if net in ("ppf_in_p", "ppf_in_n") or net.startswith("s1_"):
                x_min = min(x_min, self.spine_x(net))
                self.spine_needs.setdefault(net, []).append(y)
                d.via(self.spine_x(net), y, "Metal3", "Metal4")
            if net == "gnd":
                x_max = self.right_edge + RING_MARGIN + RING_WIDTH / 2
                d.via(x_max, y, "Metal1", "Metal4")
            if net in PHASES:
                x_max = self.right_edge
            d.wire("Metal4", x_min, y, x_max, y, TRACK_WIDTH)

    def draw_spines_and_coupling(self):
        d = self.drawing
        side = self.geometry["coupling_side_um"]
        cell = self.kit("cmim", {"w": f"{side}u", "l": f"{side}u"})
        leftmost = self.spine_x("ppf_in_p")
        cap_right = leftmost - 6.0
        cap_left = cap_right - side
        # Join each coupling top plate to its spine at the middle of a row band, clear of every track
        bands = [(row.top + row.bottom) / 2 for row in self.rows]
        anchor_p = bands[1]
        lower = [band for band in bands if band <= anchor_p - side - 3.0]
        anchor_n = lower[0] if lower else min(self.bottom, anchor_p - side - 3.0) - side / 2
        for net, anchor in (("ppf_in_p", anchor_p), ("ppf_in_n", anchor_n)):
            origin_y = anchor - side / 2
            d.place(cell, cap_left, origin_y)
            spine = self.spine_x(net)
            d.wire("TopMetal1", cap_right - 1.0, anchor, spine, anchor, 2.0)
            d.via(spine, anchor, "Metal3", "TopMetal1")
            self.spine_needs[net].append(anchor)
            port = "rfin_p" if net == "ppf_in_p" else "rfin_n"
            d.label(port, "Metal5", cap_left - 0.3, anchor)
        self.cap_left = cap_left - 0.6
        self.coupling_bottom = anchor_n - side / 2 - 0.6
        for net, ys in self.spine_needs.items():
            d.wire("Metal3", self.spine_x(net), min(ys), self.spine_x(net), max(ys), STUB_WIDTH)

    def draw_ring_and_labels(self):
        d = self.drawing
        left = self.cap_left - RING_MARGIN
        right = self.right_edge + RING_MARGIN
        top = 0.0 + RING_MARGIN
        bottom = min(self.bottom, self.coupling_bottom) - RING_MARGIN
        # Draw the ring so that its centre line meets the gnd track vias
        outer = d.substrate_ring(left - RING_WIDTH, bottom - RING_WIDTH, right, top, RING_WIDTH)
        d.label("gnd", "Metal1", outer[0] + 0.39, (outer[1] + outer[3]) / 2, size=0.5)
        # Label the outputs at the right ends of their tracks and vb at the left end of its track
        output_channel = 4
        for phase in PHASES:
            d.label(phase, "Metal4", self.right_edge - 0.5, self.channel_y[output_channel][phase])
        x_min, _ = self.track_ends[(2, "vb")]
        d.label("vb", "Metal4", x_min, self.channel_y[2]["vb"])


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
