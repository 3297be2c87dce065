"""Gilbert-cell VGA layout."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Drawing, load_kit_cells, snap  # noqa: E402

# Substrate rings from the bottom up, as the sizing record names them
RING_NAMES = ("lower_pair", "quad", "cascode")

# Base lines that the cell decouples, in the order of their risers from left to right
LINES = ("quad_p", "quad_n", "dump", "cascode")

# Metals that the cell routes on, from the bottom up
ROUTING_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# Current densities of the wire widths: the kit's rules allow about 1 mA/um on Metal1
# and somewhat more on the thicker metals, so Metal2 to Metal5 take 1.5 mA/um
METAL1_MA_PER_UM = 1.0
UPPER_MA_PER_UM = 1.5

# Steering devices of each half: kind -> (collector, base), as the generator wires them
STEERING = {
    "p": {"positive": ("out_p", "quad_p"), "negative": ("out_n", "quad_n"), "dump": ("dump_node", "dump")},
    "n": {"positive": ("out_n", "quad_p"), "negative": ("out_p", "quad_n"), "dump": ("dump_node", "dump")},
}

# Order of the six steering devices along the upper row of each pair; the lower row
# runs mirrored, so that every device's instances share one centroid and the two
# halves are mirror images about the centre line
STEERING_ORDER = [("dump", "p"), ("positive", "p"), ("negative", "p"), ("negative", "n"), ("positive", "n"), ("dump", "n")]

# Floorplan sizes in um
RING_WIDTH = 0.78
RING_MARGIN = 0.6
RING_GAP = 1.0
BASE_TRACK_WIDTH = 0.8
BASE_TRACK_PITCH = 1.4
CHANNEL_MARGIN = 0.3
LANDING = 2.0
STUB_GAP = 0.25
RISER_WIDTH = 1.0
RISER_PITCH = 2.0
CAP_COLUMN_GAP = 4.0
CAP_ROW_GAP = 2.0
LINE_WIDTH = 1.0
LABEL_REACH = 1.5
RESISTOR_SPACE = 1.0

# Inputs: they carry only base current, so a narrow Metal5 line from the bottom edge
# lands on the outer end of each base strip. The stack under it has three-by-three
# cuts: the extraction gives the inputs no resistance, but each ohm in series with a
# base costs about 0.005 dB of gain at 5.5 GHz
INPUT_METAL = "Metal5"
INPUT_WIDTH = 0.5
INPUT_PAD = 1.13

# Outputs: Metal5 tracks in the steering channels and Metal5 trunks, with Metal3 tracks
# over the cascodes where the trunks must cross them; Metal5 and Metal3 are far enough
# apart that a crossing costs little
OUTPUT_METAL = "Metal5"
CASCODE_TRACK_METAL = "Metal3"

# Space between the two output tracks and from a track to a ring, wide to keep their capacitance low
OUTPUT_SPACE = 2.5

# Space from the end of one output's steering track to the other output's trunk
TRUNK_SPACE = 1.2

# Collector stubs: a Metal1 tab on the strip with its via stack STUB_SETBACK past the
# strip, clear of the emitter strap, then a narrow upper-metal stub to the track
STUB_SETBACK = 0.5
STUB_STACK = 0.8

# Degeneration buses and tails: the wiring's few ohms add to a degeneration of under
# 7 ohms, so these are drawn far wider than their current needs. Each tail crosses its
# base strip in a neck TAIL_STRAP wide, which keeps its capacitance to the input low,
# and widens TAIL_NECK below the strip into a plate that stops TAIL_CLEARANCE short of
# the input; each rppd head reaches HEAD_REACH past its contacts to hold more Via1 cuts
DEGENERATION_BUS = 4.0
TAIL_STRAP = 4.0
TAIL_NECK = 1.0
TAIL_CLEARANCE = 1.5
HEAD_REACH = 3.0

# Space from a lower device's implant to its ring: pSD.b asks 0.31 um and the ring's pSD reaches 0.03 um past it
IMPLANT_SPACE = 0.4

# Reach of a cmim's Metal5 plate beyond its MIM, and of the top plate landing beyond that
PLATE_REACH = 0.6
LANDING_REACH = 1.1
TOP_TAB = 1.64

# The kit's npn13G2 draws its own Activ ring, which neighbours share at this overlap
SHARED_RING = 0.5


class RecordError(Exception):
    """A sizing record that the layout cannot draw."""


@dataclass(frozen=True)
class Sizes:
    """What the layout draws, read from the sizing record."""

    side_current_ma: float
    lower_nx: int
    steering_nx: int
    steering_repeats: int
    cascode_nx: int
    cascode_repeats: int
    degeneration_units: int
    degeneration_width_um: float
    degeneration_length_um: float
    decoupling_side_um: float
    decoupled_lines: tuple
    rings: tuple


def positive_integer(table: dict, key: str, where: str) -> int:
    value = table[key]
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise RecordError(f"{where} {key} must be a positive integer, not {value!r}")
    return value


def positive_number(table: dict, key: str, where: str) -> float:
    value = table[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise RecordError(f"{where} {key} must be a positive number, not {value!r}")
    return float(value)


def read_sizes(record: dict) -> Sizes:
    """Check a sizing record and return the sizes to draw."""
    choice, geometry = record["choice"], record["geometry"]
    sizes = Sizes(
        side_current_ma=positive_number(choice, "path_current_a", "choice") * 1e3 / 2,
        lower_nx=positive_integer(choice, "lower_nx", "choice"),
        steering_nx=positive_integer(choice, "steering_nx", "choice"),
        steering_repeats=positive_integer(choice, "steering_repeats", "choice"),
        cascode_nx=positive_integer(choice, "cascode_nx", "choice"),
        cascode_repeats=positive_integer(choice, "cascode_repeats", "choice"),
        degeneration_units=positive_integer(geometry, "degeneration_units", "geometry"),
        degeneration_width_um=positive_number(geometry, "degeneration_width_um", "geometry"),
        degeneration_length_um=positive_number(geometry, "degeneration_length_um", "geometry"),
        decoupling_side_um=positive_number(geometry, "decoupling_side_um", "geometry"),
        decoupled_lines=tuple(geometry["decoupled_lines"]),
        rings=tuple((ring["name"], ring["transistors"]) for ring in record["rings"]),
    )

    # Refuse what this floorplan cannot draw
    if sizes.steering_repeats % 2:
        raise RecordError(f"{sizes.steering_repeats} steering repeats have no common-centroid order; the rows come in mirrored pairs")
    if sizes.cascode_repeats % 2:
        raise RecordError(f"{sizes.cascode_repeats} cascode repeats have no mirrored p/n order; it needs an even count")
    if sorted(sizes.decoupled_lines) != sorted(LINES):
        raise RecordError(f"decoupled lines {list(sizes.decoupled_lines)} are not the four base lines {list(LINES)} that the layout draws")
    if sizes.degeneration_width_um < 0.5 or sizes.degeneration_length_um < 0.5:
        raise RecordError("a degeneration rppd under 0.5 um in width or length is below the kit's minimum")
    if sizes.decoupling_side_um < 1.14:
        raise RecordError(f"a {sizes.decoupling_side_um} um cmim is below the kit's 1.14 um minimum")
    drawn = dict(zip(RING_NAMES, (2, 6 * sizes.steering_repeats, 2 * sizes.cascode_repeats)))
    if dict(sizes.rings) != drawn or len(sizes.rings) != len(drawn):
        raise RecordError(f"the record's rings {dict(sizes.rings)} are not the drawn {drawn}")
    return sizes


def width_for(current_ma: float, metal: str) -> float:
    """Return the width of a wire that carries a current, rounded up to 0.05 um."""
    density = METAL1_MA_PER_UM if metal == "Metal1" else UPPER_MA_PER_UM
    return max(0.5, math.ceil(current_ma / density / 0.05 - 1e-9) * 0.05)


def shifted(box: db.DBox, x: float, y: float, mirrored: bool) -> db.DBox:
    """Return a pin box of a cell placed at a point, mirrored about its x axis if asked."""
    if mirrored:
        return db.DBox(box.left + x, y - box.top, box.right + x, y - box.bottom)
    return db.DBox(box.left + x, box.bottom + y, box.right + x, box.top + y)


@dataclass
class Npn:
    """An npn13G2 variant and its pins about its origin, as the kit draws it."""

    cell: db.Cell
    collector: db.DBox
    base: db.DBox
    emitter: db.DBox
    implant: db.DBox
    ring: db.DBox

    @property
    def centre(self) -> float:
        return self.emitter.center().x

    @property
    def pitch(self) -> float:
        """Return the pitch at which two neighbours share the ring between them."""
        return self.ring.width() - SHARED_RING


@dataclass
class Transistor:
    """One placed npn13G2 with its pins in the cell's coordinates."""

    collector: db.DBox
    base: db.DBox
    emitter: db.DBox
    centre: float


@dataclass
class Strap:
    """A Metal3 strap over the emitters of half a steering row."""

    net: str
    left: float
    right: float
    y: float
    width: float


@dataclass
class Stub:
    """A collector's tie to an output track: its strip, its tab's edges, whether it runs up, its metal, width and current."""

    strip: db.DBox
    left: float
    right: float
    up: bool
    metal: str
    width: float
    current: float

    @property
    def span(self) -> tuple:
        """Return the stub's edges: it keeps to the tab's side of the strip, so that two stubs of one strip stay apart."""
        if abs(self.left - self.strip.left) < abs(self.right - self.strip.right):
            return self.left, self.left + self.width
        return self.right - self.width, self.right


class VgaLayout:
    """Draws the VGA from its sizing record."""

    def __init__(self, sizes: Sizes):
        self.sizes = sizes
        self.drawing = Drawing("gilbert_vga")
        self.rings = []
        self.placed = {"npn13G2": 0, "rppd": 0, "cmim": 0}

    def npn(self, nx: int) -> Npn:
        """Return an npn13G2 of Nx emitters with its pin boxes."""
        d = self.drawing
        cell = d.kit_cell("npn13G2", {"Nx": nx})
        pins = sorted((shape.dbbox() for shape in cell.shapes(d.layer("Metal1", 2)).each()), key=lambda box: box.center().y)
        emitter = cell.dbbox_per_layer(d.layer("Metal2"))
        implant = cell.dbbox_per_layer(d.layer("pSD"))
        ring = cell.dbbox_per_layer(d.layer("Activ"))
        if len(pins) != 2 or emitter.empty() or implant.empty():
            raise RecordError(f"the kit's npn13G2 with Nx={nx} has no base, collector and emitter pins where expected")
        return Npn(cell, pins[1], pins[0], emitter, implant, ring)

    def place_npn(self, npn: Npn, centre: float, y: float, mirrored: bool = False) -> Transistor:
        """Place an npn13G2 by the centre of its emitters and return its pins."""
        x, y = snap(centre - npn.centre), snap(y)
        self.drawing.place(npn.cell, x, y, mirrored)
        self.placed["npn13G2"] += 1
        pins = [shifted(box, x, y, mirrored) for box in (npn.collector, npn.base, npn.emitter)]
        return Transistor(*pins, centre=x + npn.centre)

    def fill_emitter(self, device: Transistor):
        """Join an emitter's Metal2 to the Metal3 above it."""
        box = device.emitter
        self.drawing.cut_fill("Via2", box.left, box.bottom, box.right, box.top)

    def tie(self, stub: Stub, track: float, width: float, track_metal: str):
        """Tie a collector strip to a track of a width through a tab, a via stack and a narrow stub."""
        d = self.drawing
        strip, sign = stub.strip, 1 if stub.up else -1
        edge = strip.top if stub.up else strip.bottom
        near, far = edge + sign * STUB_SETBACK, edge + sign * (STUB_SETBACK + STUB_STACK)
        d.box("Metal1", stub.left, strip.bottom if stub.up else strip.top, stub.right, far)
        d.via_fill(stub.left, min(near, far), stub.right, max(near, far), "Metal1", stub.metal)
        # Land the stub on the track through as many cuts as its tab has
        half = max(width, STUB_STACK) / 2
        left, right = stub.span
        # Draw a short stub as wide as its tab, so that it leaves no notch between tab and landing
        if stub.metal != track_metal and abs(track - sign * half - far) < 2 * STUB_SETBACK:
            left, right = stub.left, stub.right
        d.box(stub.metal, left, near, right, track + sign * width / 2)
        if stub.metal != track_metal:
            low, high = sorted((stub.metal, track_metal), key=ROUTING_METALS.index)
            d.via_fill(stub.left, track - half, stub.right, track + half, low, high)

    def draw_track(self, stubs: list, trunk: float, track: float, metal: str) -> tuple:
        """Draw an output track to its trunk, each piece as wide as the current of the stubs beyond it, and tie the stubs."""
        d = self.drawing
        most = self.sizes.side_current_ma
        half = self.widths[OUTPUT_METAL] / 2
        junction = (trunk - half, trunk + half)
        centres = [(sum(stub.span) / 2, stub.current) for stub in stubs]
        edges = sorted({edge for stub in stubs for edge in stub.span} | set(junction))
        pieces = []
        for left, right in zip(edges, edges[1:]):
            middle = (left + right) / 2
            if middle < junction[0]:
                current = sum(current for x, current in centres if x <= middle)
            elif middle > junction[1]:
                current = sum(current for x, current in centres if x >= middle)
            else:
                current = most
            width = width_for(min(current, most), metal)
            d.box(metal, left, track - width / 2, right, track + width / 2)
            pieces.append((left, right, width))
        for stub in stubs:
            centre = sum(stub.span) / 2
            width = next(width for left, right, width in pieces if left <= centre <= right)
            self.tie(stub, track, width, metal)
        return edges[0], edges[-1]

    def ring(self, name: str, left: float, bottom: float, right: float, top: float):
        """Draw a substrate ring around an inner box and note it."""
        outer = self.drawing.substrate_ring(left, bottom, right, top, RING_WIDTH)
        self.rings.append((name, outer))
        return outer

    def build(self) -> Drawing:
        """Draw the whole cell from the bottom up."""
        sizes, d = self.sizes, self.drawing
        current = sizes.side_current_ma

        # Read the kit's devices
        lower = self.npn(sizes.lower_nx)
        steering = self.npn(sizes.steering_nx)
        cascode = self.npn(sizes.cascode_nx)
        resistor = d.kit_cell("rppd", {"w": f"{sizes.degeneration_width_um}u", "l": f"{sizes.degeneration_length_um}u"})
        heads = sorted((shape.dbbox() for shape in resistor.shapes(d.layer("Metal1", 2)).each()), key=lambda box: box.center().y)
        capacitor = d.kit_cell("cmim", {"w": f"{sizes.decoupling_side_um}u", "l": f"{sizes.decoupling_side_um}u"})

        # Size the wires by the current each carries: a side's current at most, or an instance's share
        self.widths = {metal: width_for(current, metal) for metal in ROUTING_METALS}
        steering_share = current / sizes.steering_repeats
        cascode_share = current / sizes.cascode_repeats
        half_strip = (steering.collector.width() - STUB_GAP) / 2
        if half_strip < width_for(steering_share, "Metal1"):
            raise RecordError(
                f"an Nx={sizes.steering_nx} steering collector has {half_strip:.2f} um of Metal1 for each row's stub, "
                f"under the {width_for(steering_share, 'Metal1'):.2f} um that {steering_share:.2f} mA need"
            )
        if steering.collector.width() < width_for(2 * steering_share, "Metal1"):
            raise RecordError(f"an Nx={sizes.steering_nx} dump collector is too narrow for {2 * steering_share:.2f} mA on Metal1")
        if cascode.collector.width() < width_for(cascode_share, "Metal1"):
            raise RecordError(f"an Nx={sizes.cascode_nx} cascode collector is too narrow for {cascode_share:.2f} mA on Metal1")
        if lower.collector.width() < self.widths["Metal1"]:
            raise RecordError(f"an Nx={sizes.lower_nx} lower collector is too narrow for {current:.2f} mA on Metal1")
        if sizes.decoupling_side_um < 4 * (TOP_TAB + 1.0):
            raise RecordError(f"a {sizes.decoupling_side_um} um cmim leaves no room for its plate taps")

        # Lay the columns out about the centre line x = 0
        self.pairs = sizes.steering_repeats // 2
        self.columns = [(index - 2.5) * steering.pitch for index in range(6)]
        cascodes = 2 * sizes.cascode_repeats
        self.cascode_x = [(index - (cascodes - 1) / 2) * cascode.pitch for index in range(cascodes)]
        # Place the output trunks just outside the other output's steering track, out_n at the left
        self.tab = width_for(steering_share, "Metal1")
        strip = steering.collector.width()
        self.dump_x = 2.5 * steering.pitch
        track_end = 1.5 * steering.pitch - strip / 2 + self.tab
        out_x = snap(track_end + TRUNK_SPACE + self.widths[OUTPUT_METAL] / 2)
        self.out_trunk_x = {"out_n": -out_x, "out_p": out_x}
        # Place the collector trunks: the near ones feed the lower rows, the far ones the upper
        # rows, between the output trunks and the dump columns so that no output track crosses them
        self.near_trunk = steering.pitch / 2
        self.far_trunk = snap((out_x + self.dump_x) / 2)
        lower_centre = lower.ring.right - lower.centre - SHARED_RING / 2
        self.lower_x = {"n": -lower_centre, "p": lower_centre}
        resistor_pitch = sizes.degeneration_width_um + RESISTOR_SPACE
        units = sizes.degeneration_units
        self.resistor_x = [(index - (units - 1) / 2) * resistor_pitch for index in range(units)]
        self.input_x = snap(lower_centre + lower.base.right - lower.centre - INPUT_PAD / 2)
        reach = max(
            2.5 * steering.pitch + steering.implant.right - steering.centre,
            self.cascode_x[-1] + cascode.implant.right - cascode.centre,
            lower_centre + lower.implant.right - lower.centre,
            self.dump_x + self.widths["Metal4"] / 2,
        )
        self.inner = snap(reach + RING_MARGIN)
        self.cap_top = snap(2 * PLATE_REACH + 2 * sizes.decoupling_side_um + CAP_ROW_GAP)

        # Stack from the bottom: degeneration, lower pair, steering pairs, cascodes
        self.draw_degeneration(resistor, heads)
        self.draw_lower_pair(lower)
        self.draw_steering(steering)
        self.draw_cascodes(cascode)
        self.draw_trunks()
        self.draw_ground()
        self.draw_decoupling(capacitor)
        self.draw_labels()
        return d

    def draw_degeneration(self, resistor: db.Cell, heads: list):
        """Place the degeneration row and the buses over its heads."""
        sizes, d = self.sizes, self.drawing
        bottom_head, top_head = heads
        # Put tail_p's bus on the bottom heads and tail_n's on the top heads
        origin = snap(LABEL_REACH + DEGENERATION_BUS - bottom_head.top)
        for x in self.resistor_x:
            left = x - sizes.degeneration_width_um / 2
            d.place(resistor, left, origin)
            self.placed["rppd"] += 1
            # Reach each head away from the body, bottom heads down and top heads up, and fill it with cuts
            for head, reach in ((bottom_head, (-HEAD_REACH, 0.0)), (top_head, (0.0, HEAD_REACH))):
                bottom, top = origin + head.bottom + reach[0], origin + head.top + reach[1]
                d.box("Metal1", left + head.left, bottom, left + head.right, top)
                d.cut_fill("Via1", left + head.left, bottom, left + head.right, top, margin=0.05)
        left = self.resistor_x[0] - sizes.degeneration_width_um / 2 + bottom_head.left
        right = self.resistor_x[-1] - sizes.degeneration_width_um / 2 + bottom_head.right
        self.bus_y = {
            "tail_p": (origin + bottom_head.top - DEGENERATION_BUS, origin + bottom_head.top),
            "tail_n": (origin + top_head.bottom, origin + top_head.bottom + DEGENERATION_BUS),
        }
        for bottom, top in self.bus_y.values():
            d.box("Metal2", left, bottom, right, top)
        self.lower_ring_bottom = snap(self.bus_y["tail_n"][1] + RING_GAP)

    def draw_lower_pair(self, lower: Npn):
        """Place the lower pair side by side in one ring, with its base, emitter and collector taps."""
        d = self.drawing
        inner_bottom = self.lower_ring_bottom + RING_WIDTH
        y = snap(inner_bottom + IMPLANT_SPACE - lower.implant.bottom)
        self.landing_y = {}
        for side, sign in (("n", -1), ("p", 1)):
            device = self.place_npn(lower, self.lower_x[side], y)
            # Land the input under the outer end of the base strip and run it down to the bottom edge
            x = sign * self.input_x
            half = INPUT_PAD / 2
            base = device.base
            d.box("Metal1", x - half, base.bottom - INPUT_PAD, x + half, base.top)
            d.via_fill(x - half, base.bottom - INPUT_PAD, x + half, base.bottom, "Metal1", INPUT_METAL)
            d.box(INPUT_METAL, x - INPUT_WIDTH / 2, 0.0, x + INPUT_WIDTH / 2, base.bottom)
            # Take the emitter down on Metal3 through a neck past the base strip
            self.fill_emitter(device)
            neck = max(self.widths["Metal3"], TAIL_STRAP)
            box = device.emitter
            neck_bottom = base.bottom - TAIL_NECK
            d.box("Metal3", box.left, box.bottom, box.right, box.top)
            d.box("Metal3", device.centre - neck / 2, neck_bottom, device.centre + neck / 2, box.top)
            # Widen the tail below into a plate from the emitter's inner end to clear of the input
            inner = box.right if sign < 0 else box.left
            outer = x - sign * (INPUT_PAD / 2 + TAIL_CLEARANCE)
            left, right = sorted((inner, outer))
            d.box("Metal3", left, 0.0, right, neck_bottom)
            bottom, top = self.bus_y[f"tail_{side}"]
            d.cut_fill("Via2", left, bottom, right, top)
            # Widen the collector into a plate above the device for the trunk landing
            box = device.collector
            plate_top = y + lower.implant.top + CHANNEL_MARGIN
            d.box("Metal1", box.left, box.bottom, box.right, plate_top)
            self.landing_y[side] = plate_top - CHANNEL_MARGIN - LANDING / 2
        self.lower_ring_top = snap(y + lower.implant.top + 2 * CHANNEL_MARGIN + 0.3)
        self.ring("lower_pair", -self.inner, inner_bottom, self.inner, self.lower_ring_top)
        self.tail_x = abs(self.lower_x["p"])

    def base_tracks(self, bottom: float) -> dict:
        """Return the y of each base line's track in a channel that starts at a height."""
        return {
            line: bottom + CHANNEL_MARGIN + BASE_TRACK_WIDTH / 2 + index * BASE_TRACK_PITCH
            for index, line in enumerate(("quad_p", "quad_n", "dump"))
        }

    def draw_steering(self, steering: Npn):
        """Place the steering pairs in one ring, with their channels."""
        sizes, d = self.sizes, self.drawing
        inner_bottom = self.lower_ring_top + RING_WIDTH + RING_GAP + RING_WIDTH
        channel_height = 2 * CHANNEL_MARGIN + 2 * BASE_TRACK_PITCH + BASE_TRACK_WIDTH
        out_width = self.widths[OUTPUT_METAL]
        # Centre the output tracks on the rows' implant edges: Metal5 may run over the devices
        middle_height = out_width + OUTPUT_SPACE
        self.straps = {"lower": [], "upper": []}
        self.base_channels = []
        self.out_tracks = []
        self.dump_plates = []
        y = inner_bottom
        for pair in range(self.pairs):
            # Place a lower row with collectors up and an upper row mirrored, collectors down
            channel = self.base_tracks(y)
            self.base_channels.append(channel)
            lower_y = snap(y + channel_height - steering.implant.bottom)
            middle_bottom = lower_y + steering.implant.top
            tracks = {"out_n": middle_bottom, "out_p": middle_bottom + middle_height}
            upper_y = snap(middle_bottom + middle_height + steering.implant.top)
            rows = {
                "lower": [self.place_npn(steering, x, lower_y) for x in self.columns],
                "upper": [self.place_npn(steering, x, upper_y, mirrored=True) for x in self.columns],
            }
            orders = {"upper": STEERING_ORDER, "lower": STEERING_ORDER[::-1]}
            self.out_tracks.append(tracks)
            # Tie every base to its track in the channel below or above its row
            above = self.base_tracks(upper_y - steering.implant.bottom)
            for row, row_tracks in (("lower", channel), ("upper", above)):
                for column, device in enumerate(rows[row]):
                    kind, half = orders[row][column]
                    track = row_tracks[STEERING[half][kind][1]]
                    # Stop the stub at the base strip's inner edge
                    edge = device.base.top if row == "lower" else device.base.bottom
                    bottom, top = sorted((edge, track + (-0.4 if row == "lower" else 0.4)))
                    d.box("Metal1", device.centre - 0.4, bottom, device.centre + 0.4, top)
                    d.via_fill(device.centre - 0.4, track - 0.4, device.centre + 0.4, track + 0.4, "Metal1", "Metal2")
            # Run a Metal3 strap over the emitters of each half row
            for row in ("lower", "upper"):
                for start in (0, 3):
                    devices = rows[row][start:start + 3]
                    half = orders[row][start][1]
                    for device in devices:
                        self.fill_emitter(device)
                    emitter = devices[0].emitter
                    centre_y = (emitter.bottom + emitter.top) / 2
                    width = max(emitter.height() + 0.1, width_for(steering_share(sizes), "Metal3"), self.widths["Metal4"])
                    left = min(device.emitter.left for device in devices)
                    right = max(device.emitter.right for device in devices)
                    d.box("Metal3", left, centre_y - width / 2, right, centre_y + width / 2)
                    self.straps[row].append(Strap(f"collector_{half}", left, right, centre_y, width))
            # Tie the collectors to the output tracks or, in the dump columns, to each other
            stubs = {net: [] for net in tracks}
            for column in range(6):
                lower_device, upper_device = rows["lower"][column], rows["upper"][column]
                nets = [STEERING[half][kind][0] for kind, half in (orders["lower"][column], orders["upper"][column])]
                if nets == ["dump_node", "dump_node"]:
                    box = lower_device.collector
                    d.box("Metal1", box.left, box.bottom, box.right, upper_device.collector.top)
                    self.dump_plates.append((lower_device.centre, (middle_bottom + upper_y - steering.implant.top) / 2))
                    continue
                outer_is_left = lower_device.centre < 0
                for device, net, part in ((lower_device, nets[0], "outer"), (upper_device, nets[1], "inner")):
                    # Give the lower row a stub at the outer edge of the strip and the upper row one
                    # at the inner edge, as far apart as the strip allows where both cross the channel
                    left_edge = (part == "outer") == outer_is_left
                    box = device.collector
                    if left_edge:
                        left, right = box.left, box.left + self.tab
                    else:
                        left, right = box.right - self.tab, box.right
                    share = steering_share(sizes)
                    stubs[net].append(Stub(box, left, right, device is lower_device, "Metal3", width_for(share, "Metal3"), share))
            # Draw each output track over its stubs and out to its trunk
            for net, track in tracks.items():
                self.draw_track(stubs[net], self.out_trunk_x[net], track, OUTPUT_METAL)
            y = upper_y - steering.implant.bottom
        # Close the ring above the top base channel
        self.base_channels.append(self.base_tracks(y))
        self.quad_ring_top = snap(y + channel_height)
        self.ring("quad", -self.inner, inner_bottom, self.inner, self.quad_ring_top)
        # Run every base track out of the ring to its riser
        first_riser = self.inner + RING_WIDTH + 1.0 + RISER_WIDTH / 2
        self.riser_x = {line: first_riser + index * RISER_PITCH for index, line in enumerate(LINES)}
        self.riser_ends = {line: [] for line in LINES}
        left = self.columns[0] - 0.4
        for channel in self.base_channels:
            for line, track in channel.items():
                x = self.riser_x[line]
                bottom, top = track - BASE_TRACK_WIDTH / 2, track + BASE_TRACK_WIDTH / 2
                d.box("Metal2", left, bottom, x + RISER_WIDTH / 2, top)
                d.cut_fill("Via2", x - RISER_WIDTH / 2, bottom, x + RISER_WIDTH / 2, top, margin=0.05)
                self.riser_ends[line].append(track)

    def draw_cascodes(self, cascode: Npn):
        """Place the cascodes in their ring over their base bus, collectors up to the output tracks."""
        sizes, d = self.sizes, self.drawing
        inner_bottom = self.quad_ring_top + RING_WIDTH + RING_GAP + RING_WIDTH
        # Join the bases with a Metal1 bus under the row
        bus_bottom = inner_bottom + CHANNEL_MARGIN
        bus_top = bus_bottom + BASE_TRACK_WIDTH
        y = snap(bus_top + CHANNEL_MARGIN - cascode.implant.bottom)
        # Interleave the two sides in a mirrored order: p n n p, repeated
        sides = ["p", "n", "n", "p"] * (sizes.cascode_repeats // 2)
        devices = [self.place_npn(cascode, x, y) for x in self.cascode_x]
        # Put out_n's track nearer the row: its collectors span less of it, so fewer out_p stubs cross it
        width = self.widths[CASCODE_TRACK_METAL]
        tracks = {"out_n": y + cascode.implant.top + CHANNEL_MARGIN + width / 2}
        tracks["out_p"] = tracks["out_n"] + width + OUTPUT_SPACE
        self.cascode_tracks = tracks
        share = sizes.side_current_ma / sizes.cascode_repeats
        tab, stub = width_for(share, "Metal1"), width_for(share, CASCODE_TRACK_METAL)
        stubs = {"out_n": [], "out_p": []}
        for device, side in zip(devices, sides):
            # Run a stub up the outer edge of each collector, which keeps it clear of the output trunks
            box = device.collector
            left, right = (box.left, box.left + tab) if device.centre < 0 else (box.right - tab, box.right)
            stubs[f"out_{side}"].append(Stub(box, left, right, True, CASCODE_TRACK_METAL, stub, share))
        # Draw out_n's track first, then cross it on Metal5 with the out_p stubs inside its span
        span = self.draw_track(stubs["out_n"], self.out_trunk_x["out_n"], tracks["out_n"], CASCODE_TRACK_METAL)
        for item in stubs["out_p"]:
            if span[0] < item.right and item.left < span[1]:
                item.metal = OUTPUT_METAL
        self.draw_track(stubs["out_p"], self.out_trunk_x["out_p"], tracks["out_p"], CASCODE_TRACK_METAL)
        for device in devices:
            self.fill_emitter(device)
            d.box("Metal1", device.centre - 0.4, bus_bottom, device.centre + 0.4, device.base.top)
        # Join the emitters with a Metal3 strap that reaches the dump trunks
        strap = self.widths["Metal3"]
        emitter = devices[0].emitter
        self.cascode_strap_y = (emitter.bottom + emitter.top) / 2
        left = min(emitter.left, -self.dump_x - self.widths["Metal4"] / 2)
        d.box("Metal3", left, self.cascode_strap_y - strap / 2, -left, self.cascode_strap_y + strap / 2)
        # Take the base bus out to the riser on Metal2
        exit_x = devices[-1].centre + 1.0
        d.box("Metal1", devices[0].centre - 0.4, bus_bottom, exit_x + 0.4, bus_top)
        d.via_fill(exit_x - 0.4, bus_bottom, exit_x + 0.4, bus_top, "Metal1", "Metal2")
        x = self.riser_x["cascode"]
        d.box("Metal2", exit_x - 0.4, bus_bottom, x + RISER_WIDTH / 2, bus_top)
        d.cut_fill("Via2", x - RISER_WIDTH / 2, bus_bottom, x + RISER_WIDTH / 2, bus_top, margin=0.05)
        self.riser_ends["cascode"].append((bus_bottom + bus_top) / 2)
        self.cascode_ring_top = snap(tracks["out_p"] + width / 2 + OUTPUT_SPACE)
        self.ring("cascode", -self.inner, inner_bottom, self.inner, self.cascode_ring_top)
        self.top_edge = snap(max(self.cascode_ring_top + RING_WIDTH + LABEL_REACH, self.cap_top))

    def draw_trunks(self):
        """Run the collector, output and dump trunks up through the rings."""
        d = self.drawing
        half = self.widths["Metal4"] / 2
        jog = self.widths["Metal5"]
        near, far = self.near_trunk, self.far_trunk
        # Land each lower collector on a Metal4 trunk; the trunks sit mirrored about the centre line
        for side, x in (("n", -near), ("p", near)):
            y = self.landing_y[side]
            d.via_fill(x - half, y - LANDING / 2, x + half, y + LANDING / 2, "Metal1", "Metal5" if side == "n" else "Metal4")
        # Cross the collectors on Metal5: collector_n from its near trunk to its far one at the right, collector_p to the left
        n_jog = self.landing_y["n"]
        p_jog = snap(n_jog + LANDING / 2 + 1.0 + jog / 2)
        d.box("Metal5", -near - half, n_jog - jog / 2, far + half, n_jog + jog / 2)
        d.box("Metal5", -far - half, p_jog - jog / 2, near + half, p_jog + jog / 2)
        for x, y in ((far, n_jog), (near, p_jog), (-far, p_jog)):
            d.cut_fill("Via4", x - half, y - jog / 2, x + half, y + jog / 2)
        # Run each trunk up to the last emitter strap it feeds
        trunks = [
            ("collector_n", "lower", -near, self.landing_y["n"]),
            ("collector_p", "lower", near, self.landing_y["p"]),
            ("collector_n", "upper", far, n_jog),
            ("collector_p", "upper", -far, p_jog),
        ]
        for net, row, x, start in trunks:
            straps = [strap for strap in self.straps[row] if strap.net == net and strap.left <= x - half and x + half <= strap.right]
            top = max(strap.y + strap.width / 2 for strap in straps)
            d.box("Metal4", x - half, start - LANDING / 2, x + half, top)
            for strap in straps:
                d.cut_fill("Via3", x - half, strap.y - strap.width / 2, x + half, strap.y + strap.width / 2)
        # Take the outputs up from their lowest steering tracks through their cascode tracks to the top edge
        out = self.widths[OUTPUT_METAL] / 2
        width = self.widths[CASCODE_TRACK_METAL] / 2
        for net, x in self.out_trunk_x.items():
            bottom = min(tracks[net] for tracks in self.out_tracks) - out
            d.box(OUTPUT_METAL, x - out, bottom, x + out, self.top_edge)
            y = self.cascode_tracks[net]
            d.via_fill(x - out, y - width, x + out, y + width, CASCODE_TRACK_METAL, OUTPUT_METAL)
        # Take the dump node up from every dump column to the cascode emitter strap
        strap = self.widths["Metal3"]
        for x in (-self.dump_x, self.dump_x):
            ys = [y for column_x, y in self.dump_plates if abs(column_x - x) < 1e-6]
            for y in ys:
                d.via_fill(x - half, y - LANDING / 2, x + half, y + LANDING / 2, "Metal1", "Metal4")
            d.box("Metal4", x - half, min(ys) - LANDING / 2, x + half, self.cascode_strap_y + strap / 2)
            d.cut_fill("Via3", x - half, self.cascode_strap_y - strap / 2, x + half, self.cascode_strap_y + strap / 2)

    def draw_ground(self):
        """Join the rings on Metal2 at the left and on Metal5 at the right."""
        d = self.drawing
        edge = self.inner + RING_WIDTH / 2
        outers = [outer for _, outer in self.rings]
        # Draw the left spine over the rings' left sides
        d.wire("Metal2", -edge, outers[0][1] + RING_WIDTH / 2, -edge, outers[-1][3] - RING_WIDTH / 2, RING_WIDTH)
        for outer in outers:
            d.cut_fill("Via1", -edge - RING_WIDTH / 2, outer[1] + RING_WIDTH, -edge + RING_WIDTH / 2, outer[3] - RING_WIDTH, margin=0.1)
        # Stack Metal1 to Metal5 on the rings' right sides where no track leaves them
        self.rail_x = edge
        self.rail_taps = [
            (outers[0][1] + outers[0][3]) / 2,
            (self.out_tracks[0]["out_n"] + self.out_tracks[0]["out_p"]) / 2,
            (self.cascode_tracks["out_n"] + self.cascode_tracks["out_p"]) / 2,
        ]
        for y in self.rail_taps:
            d.via_fill(edge - RING_WIDTH / 2, y - 1.0, edge + RING_WIDTH / 2, y + 1.0, "Metal1", "Metal5")

    def draw_decoupling(self, capacitor: db.Cell):
        """Place the four decoupling caps in two columns right of the risers."""
        sizes, d = self.sizes, self.drawing
        side = sizes.decoupling_side_um
        risers_right = max(self.riser_x.values()) + RISER_WIDTH / 2
        left_x = snap(risers_right + 1.0 + LANDING_REACH + PLATE_REACH)
        right_x = snap(left_x + side + CAP_COLUMN_GAP)
        bottom_y = snap(PLATE_REACH)
        top_y = snap(bottom_y + side + CAP_ROW_GAP)
        places = [(left_x, bottom_y), (right_x, bottom_y), (left_x, top_y), (right_x, top_y)]
        for line, (x, y) in zip(sizes.decoupled_lines, places):
            d.place(capacitor, x, y)
            self.placed["cmim"] += 1
            # Tap the top plate at the cap's left, a quarter above the middle in the left column and below it in the right
            tap_y = snap(y + side / 2 + (side / 4 if x == left_x else -side / 4))
            landing = x - PLATE_REACH - LANDING_REACH
            d.box("TopMetal1", landing - TOP_TAB / 2, tap_y - TOP_TAB / 2, x + 1.28, tap_y + TOP_TAB / 2)
            d.via(landing, tap_y, "Metal4", "TopMetal1")
            # Run the tap to its riser on Metal4, under the left column's plates
            riser = self.riser_x[line]
            d.box("Metal4", riser - RISER_WIDTH / 2, tap_y - LINE_WIDTH / 2, landing, tap_y + LINE_WIDTH / 2)
            d.cut_fill("Via3", riser - RISER_WIDTH / 2, tap_y - LINE_WIDTH / 2, riser + RISER_WIDTH / 2, tap_y + LINE_WIDTH / 2, margin=0.05)
            self.riser_ends[line].append(tap_y)
        # Tie the bottom plates to a Metal5 rail on the rings' right sides, with a strap across each row of caps
        edge, half = self.rail_x, RING_WIDTH / 2
        straps = [snap(y + side / 2) for y in (bottom_y, top_y)]
        for y in straps:
            d.box("Metal5", edge - half, y - 1.0, right_x + side, y + 1.0)
        taps = self.rail_taps + straps
        d.box("Metal5", edge - half, min(taps) - 1.0, edge + half, max(taps) + 1.0)

    def draw_labels(self):
        """Draw the risers and label every port."""
        d = self.drawing
        # Run each riser from its lowest tap to the top edge and label it there
        for line, x in self.riser_x.items():
            d.box("Metal3", x - RISER_WIDTH / 2, min(self.riser_ends[line]) - 0.5, x + RISER_WIDTH / 2, self.top_edge)
            d.label(line, "Metal3", x, self.top_edge - 0.5)
        # Label the outputs at the top ends of their trunks
        for net, x in self.out_trunk_x.items():
            d.label(net, OUTPUT_METAL, x, self.top_edge - 0.5)
        # Label the inputs and tails at the bottom edge
        y = LABEL_REACH / 2
        d.label("in_n", INPUT_METAL, -self.input_x, y)
        d.label("in_p", INPUT_METAL, self.input_x, y)
        d.label("tail_n", "Metal3", -self.tail_x, y)
        d.label("tail_p", "Metal3", self.tail_x, y)
        # Label gnd on the lower ring's left side
        outer = self.rings[0][1]
        d.label("gnd", "Metal1", outer[0] + RING_WIDTH / 2, (outer[1] + outer[3]) / 2, size=0.5)


def steering_share(sizes: Sizes) -> float:
    """Return the current of one steering instance, in mA."""
    return sizes.side_current_ma / sizes.steering_repeats


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Draw the Gilbert-cell VGA from its sizing record.")
    parser.add_argument("--record", default="build/sizing/gilbert_vga.json")
    parser.add_argument("--output", default="build/gds/gilbert_vga.gds")
    arguments = parser.parse_args(argv)

    # Read and check the sizing record
    path = Path(arguments.record)
    try:
        sizes = read_sizes(json.loads(path.read_text()))
    except (OSError, ValueError) as error:
        print(f"gilbert_vga layout: cannot read {path}: {error}", file=sys.stderr)
        return 2
    except KeyError as error:
        print(f"gilbert_vga layout: {path} is not a VGA sizing record: it has no key {error}", file=sys.stderr)
        return 2
    except (TypeError, AttributeError) as error:
        print(f"gilbert_vga layout: {path} is not a VGA sizing record: {error}", file=sys.stderr)
        return 2
    except RecordError as error:
        print(f"gilbert_vga layout: cannot draw {path}: {error}", file=sys.stderr)
        return 2

    # Draw, then write only a whole layout
    print(f"gilbert_vga layout: drawing from {path}")
    load_kit_cells()
    layout = VgaLayout(sizes)
    try:
        drawing = layout.build()
    except (RecordError, ValueError) as error:
        print(f"gilbert_vga layout: cannot draw {path}: {error}", file=sys.stderr)
        return 2
    rings = ", ".join(name for name, _ in layout.rings)
    print(f"gilbert_vga layout: placed {layout.placed['npn13G2']} npn13G2, {layout.placed['rppd']} rppd and "
          f"{layout.placed['cmim']} cmim; substrate rings {rings}")
    drawing.write(arguments.output)
    box = drawing.top.dbbox()
    print(f"gilbert_vga layout: wrote {arguments.output}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
