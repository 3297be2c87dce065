"""Layout checks: MIM cuts, substrate rings and shields."""

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# What the checks call a capacitor, a transistor, a ring and a match; printed by --help
DEFINITIONS = """\
capacitor:
  One polygon of MIM 36/0, merged over the whole hierarchy. Its Vmim 129/0
  cuts are those that lie wholly inside it. Each cut must lie wholly on
  TopMetal1 126/0, merged over the hierarchy, which is the capacitor's top
  plate. A cut partly or wholly off TopMetal1, a cut not wholly inside one MIM
  polygon, and a MIM polygon with no cut each fail. The kit's DRC deck checks
  no Vmim landing, and LVS still passes while one cut touches a feed strip,
  so a deleted top plate shows only here. A layout with no MIM and no Vmim
  passes and says so.

transistor:
  One npn13G2, found by its drawn layers over the whole hierarchy. It is a
  polygon of TRANS 26/0, merged over the hierarchy, that holds both an
  EmWind 33/0 emitter window and an nSD.block 7/21 shape. Of the kit's
  devices only the npn13G2 draws all three. The npn13G2L draws no nSD.block,
  the npn13G2V draws its emitter on EmWiHV 156/0, and none of the MOS,
  resistor, tap and capacitor devices of these layouts draws TRANS. Cell
  names play no part, so a flattened layout reads as the hierarchical one
  does. Its extent is the box of that TRANS polygon, and its footprint is
  the extent grown by 0.9 um, where the PCell's own pSD ring ends. Two
  npn13G2 whose TRANS boxes touch read as one.

ring:
  A closed, contacted p+ substrate ring: the shapes where Activ 1/0, pSD 14/0
  and Metal1 8/0 overlap, merged over the whole hierarchy, forming a polygon
  with a hole, with Cont 6/0 along all of it: the parts of the ring within
  1 um of a contact on it must close round the hole by themselves, so no
  stretch of over 2 um goes without contacts. Each hole of such a polygon is
  one ring. The npn13G2 PCell draws its own Activ+pSD ring without Metal1 or
  contacts; a hole that lies inside one transistor's footprint never counts.
  A ring with a gap in Activ, pSD or Metal1, or in its contacts, is open: it
  is printed and does not count.

matching:
  A transistor belongs to the innermost ring whose hole holds its whole
  extent; one that no ring holds fails. A ring that holds transistors of its
  own and also encloses another ring that holds transistors does not count:
  otherwise an outer ring would stand in for a deleted inner one. Each ring
  that holds transistors must match one entry of the record's "rings" list by
  its count, and each entry must be matched by a distinct ring; entries of
  equal count are matched as a multiset.

route:
  The shapes that the top cell itself holds, not those inside instances, on
  Metal5 67/0 and TopMetal1 126/0, merged on each layer, that carry a text
  label of the net's name on 67/25 or 126/25, or that join such a shape
  through a TopVia1 125/0 cut overlapping both layers. A net with no such
  label on a shape of its layer is not found. A route that this metal joins
  to a label of another name, gnd included, fails.

gnd:
  The top cell's own shapes on those layers that carry a "gnd" label or join
  one in the same way. A line that joins no gnd label in the top cell is not
  gnd, whatever ties it below or inside the cells.

shielded:
  Each edge of a route is read where it lies outside every instance's
  bounding box. It is a side where the metal runs farther along the edge than
  across it, and an end elsewhere, such as the end of a track or the step
  where a via landing widens it; an end needs no shield. Looking straight out
  from every point of a side, the first shape on the same layer must be gnd,
  at most 3 um (SHIELD_SPACE) from the edge. A stretch fails where it sees
  another net, a shape that no label names or its own route first, or nothing
  within 3 um; with gnd on both sides of it along the same edge, such a
  stretch is a gap in the shield. At an inside corner of the route a side
  looks past the shield's corner into the channel along the other leg; that
  stretch passes when it is no longer than the other leg's distance to its
  shield, the channel's width. A route with an edge outside the instances
  that is neither horizontal nor vertical fails, and so does one with no
  side outside the instances.

checks run:
  The MIM check runs on every layout. The ring check runs when --record
  names a sizing record with a "rings" list. The shield check runs on each
  net that --shields names.

exit status:
  0 when every check passes, 1 when the layout fails a check, 2 when an
  input can't be read.
"""

# Drawing layers (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
TRANS = (26, 0)
EMWIND = (33, 0)
MIM = (36, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)

# Farthest point of a ring from its nearest contact, in um
CONTACT_REACH = 1.0

# Reach of the npn13G2 PCell's own pSD ring beyond its TRANS box, in um
PCELL_RING_REACH = 0.9

# GDSII stream files begin with a HEADER record
GDS_HEADER = b"\x00\x06\x00\x02"

# Longest lists of transistors and of Vmim cuts printed one per line
LISTED_TRANSISTORS = 20
LISTED_CUTS = 20


class InputError(Exception):
    """An input that can't be read, with a one-line reason."""


@dataclass
class Transistor:
    extent: db.Box
    # Box of the whole device, which holds its own PCell ring
    footprint: db.Box
    ring: "Ring | None" = None


@dataclass
class Ring:
    hole: db.Polygon
    area: float
    number: int = 0
    transistors: list = field(default_factory=list)
    inner: list = field(default_factory=list)

    @property
    def counted(self) -> bool:
        return bool(self.transistors) and not any(ring.transistors for ring in self.inner)


@dataclass
class OpenRing:
    hole: db.Polygon
    reason: str
    inside: frozenset


def read_record(path: Path) -> list:
    """Return the (name, count) of every ring entry of a sizing record."""
    if not path.is_file():
        raise InputError(f"no record file {path}")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise InputError(f"record {path} is not JSON: {str(error).splitlines()[0]}")
    if not isinstance(record, dict) or not isinstance(record.get("rings"), list):
        raise InputError(f'record {path} has no "rings" list')
    entries = []
    for position, entry in enumerate(record["rings"], start=1):
        if not isinstance(entry, dict):
            raise InputError(f"record {path}: ring entry {position} is not an object: {entry!r}")
        if not isinstance(entry.get("name"), str) or not entry["name"]:
            raise InputError(f"record {path}: ring entry {position} has no name")
        count = entry.get("transistors")
        # Refuse booleans, which JSON readers take for integers
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise InputError(f"record {path}: ring {entry['name']} has no positive whole transistor count: {count!r}")
        entries.append((entry["name"], count))
    return entries


def read_layout(path: Path) -> tuple:
    """Return the layout of a GDS file and its one top cell."""
    if not path.is_file():
        raise InputError(f"no GDS file {path}")
    # Check the header first: KLayout reads several formats and may take a text file for one
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"{path} is not a GDS stream file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read GDS {path}: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path} has no top cell")
    if len(tops) > 1:
        raise InputError(f"{path} has {len(tops)} top cells: {', '.join(sorted(cell.name for cell in tops))}")
    return layout, tops[0]


def flat(layout: db.Layout, top: db.Cell, layer: tuple) -> db.Region:
    """Return the merged shapes of one layer over the whole hierarchy."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def find_transistors(layout: db.Layout, top: db.Cell) -> list:
    """Return every npn13G2 in the hierarchy, found by its drawn layers."""
    emitters = flat(layout, top, EMWIND)
    blocks = flat(layout, top, NSD_BLOCK)
    bodies = flat(layout, top, TRANS).covering(emitters).covering(blocks)
    reach = round(PCELL_RING_REACH / layout.dbu)
    boxes = sorted((body.bbox() for body in bodies.each()), key=lambda box: (box.bottom, box.left))
    return [Transistor(box, box.enlarged(reach, reach)) for box in boxes]


def holes_of(polygon: db.Polygon) -> list:
    return [db.Polygon(list(polygon.each_point_hole(number))) for number in range(polygon.holes())]


def covers(outer: db.Polygon, inner) -> bool:
    """Tell whether a polygon holds the whole of a box or polygon."""
    if not inner.bbox().inside(outer.bbox()):
        return False
    return (db.Region(inner) - db.Region(outer)).is_empty()


def own_device_hole(hole: db.Polygon, transistors: list) -> bool:
    """Tell whether a hole lies inside one transistor's footprint, as its PCell ring's does."""
    return any(hole.bbox().inside(transistor.footprint) for transistor in transistors)


def inside_set(hole: db.Polygon, transistors: list) -> frozenset:
    return frozenset(number for number, transistor in enumerate(transistors) if covers(hole, transistor.extent))


def find_rings(layers: dict, transistors: list, dbu: float) -> tuple:
    """Return the closed rings and the open ones around transistors."""
    material = layers["Activ"] & layers["pSD"] & layers["Metal1"]
    reach = round(CONTACT_REACH / dbu)
    contacted = ((layers["Cont"] & material).sized(reach) & material).merged()
    rings, uncontacted = [], []
    for wall in material.each():
        holes = [hole for hole in holes_of(wall) if not own_device_hole(hole, transistors)]
        if not holes:
            continue
        # Find the loops of contacts on this wall
        runs = [run for piece in (contacted & db.Region(wall)).merged().each() for run in holes_of(piece)]
        for hole in holes:
            # Close a ring only where one contact loop goes round this hole and no other
            around = [run for run in runs if covers(run, hole)]
            if any(sum(covers(run, other) for other in holes) == 1 for run in around):
                rings.append(Ring(hole, hole.area() * dbu * dbu))
            else:
                uncontacted.append(OpenRing(hole, "contacts do not go all round", inside_set(hole, transistors)))
    # Number the rings from the bottom left
    rings.sort(key=lambda ring: (ring.hole.bbox().bottom, ring.hole.bbox().left))
    for number, ring in enumerate(rings, start=1):
        ring.number = number
    # Look for rings with a gap: loops on p+ Activ alone or on Metal1 alone
    closed_sets = {inside_set(ring.hole, transistors) for ring in rings}
    candidates = list(uncontacted)
    for region in (layers["Activ"] & layers["pSD"], layers["Metal1"]):
        for wall in region.merged().each():
            # Skip loops that carry no piece of contacted ring, such as routing
            wall_region = db.Region(wall)
            if (wall_region & material & layers["Cont"]).is_empty():
                continue
            gaps = [layer for layer in ("Activ", "pSD", "Metal1") if not (wall_region - layers[layer]).is_empty()]
            for hole in holes_of(wall):
                if own_device_hole(hole, transistors):
                    continue
                reason = "gap in " + ", ".join(gaps) if gaps else "contacts do not go all round"
                candidates.append(OpenRing(hole, reason, inside_set(hole, transistors)))
    # Keep one open ring for each set of transistors that no closed ring holds
    open_rings, seen = [], set(closed_sets)
    for candidate in candidates:
        if candidate.inside and candidate.inside not in seen:
            seen.add(candidate.inside)
            open_rings.append(candidate)
    return rings, open_rings, material


def um_box(box: db.Box, dbu: float) -> str:
    return f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f})-({box.right * dbu:.2f}, {box.top * dbu:.2f}) um"


def ring_title(ring: Ring, dbu: float) -> str:
    return f"ring {ring.number} around {um_box(ring.hole.bbox(), dbu)}"


def transistor_title(transistor: Transistor, dbu: float) -> str:
    centre = transistor.extent.center()
    return f"transistor at ({centre.x * dbu:.2f}, {centre.y * dbu:.2f}) um"


def count_words(count: int) -> str:
    if count == 0:
        return "no transistors"
    return f"{count} transistor" + ("" if count == 1 else "s")


def innermost(holding: list) -> Ring:
    """Return the ring of least hole area among those that hold a transistor."""
    return min(holding, key=lambda ring: ring.area)


def check_rings(layout: db.Layout, top: db.Cell, entries: list) -> bool:
    """Match the rings with the record's entries, print progress and verdict, and tell whether they passed."""
    dbu = layout.dbu
    transistors = find_transistors(layout, top)
    print(f"rings: {count_words(len(transistors))}; record of {len(entries)} ring" + ("" if len(entries) == 1 else "s"))

    # Find the closed and the open rings
    layers = {name: flat(layout, top, layer) for name, layer in
              (("Activ", ACTIV), ("pSD", PSD), ("Metal1", METAL1), ("Cont", CONT))}
    rings, open_rings, material = find_rings(layers, transistors, dbu)

    # Give each transistor its innermost ring
    problems = []
    outside = []
    for transistor in transistors:
        holding = [ring for ring in rings if covers(ring.hole, transistor.extent)]
        if holding:
            transistor.ring = innermost(holding)
            transistor.ring.transistors.append(transistor)
        else:
            outside.append(transistor)
    for ring in rings:
        ring.inner = [other for other in rings if other is not ring and covers(ring.hole, other.hole)]

    # Report the rings found
    for ring in rings:
        line = f"found {ring_title(ring, dbu)}: closed, {count_words(len(ring.transistors))}"
        held = [other.number for other in ring.inner if other.transistors]
        if ring.transistors and held:
            line += f" beside rings {', '.join(map(str, held))} inside it; not counted, each group needs its own ring"
            problems.append(f"ring {ring.number} mixes transistors and rings")
        elif held:
            line += f" of its own, encloses rings {', '.join(map(str, held))}"
        print(line)
    for ring in open_rings:
        print(f"found open ring around {um_box(ring.hole.bbox(), dbu)}: {ring.reason}, "
              f"{count_words(len(ring.inside))} inside; not counted")

    # Report transistors that no ring holds
    for transistor in outside[:LISTED_TRANSISTORS]:
        region = db.Region(transistor.extent)
        crossed = [ring for ring in rings if not region.overlapping(db.Region(ring.hole)).is_empty()]
        where = f"crosses the edge of ring {crossed[0].number}" if crossed else "outside every ring"
        if not crossed and not region.overlapping(material).is_empty():
            where = "crosses a ring"
        print(f"{transistor_title(transistor, dbu)}: {where}")
    if len(outside) > LISTED_TRANSISTORS:
        print(f"... and {len(outside) - LISTED_TRANSISTORS} more transistors outside every ring")
    if outside:
        problems.append(f"{count_words(len(outside))} not inside a ring")

    # Match record entries with counted rings of equal count, in record order
    free = [ring for ring in rings if ring.counted]
    missing = []
    for name, count in entries:
        match = next((ring for ring in free if len(ring.transistors) == count), None)
        if match:
            free.remove(match)
            print(f"ring {name}: closed, {count_words(count)} (ring {match.number})")
            continue
        line = f"ring {name}: not found, no closed ring holds {count_words(count)}"
        near = next((ring for ring in open_rings if len(ring.inside) == count), None)
        if near:
            line += f"; the ring around {um_box(near.hole.bbox(), dbu)} is open, {near.reason}"
        print(line)
        missing.append(f"ring {name}: not found")
    for ring in free:
        print(f"{ring_title(ring, dbu)}: {count_words(len(ring.transistors))}, matches no record entry")
        problems.append(f"ring {ring.number} matches no record entry")

    # Give the verdict, missing rings first
    problems = missing + problems
    if problems:
        print(f"rings: fail, {'; '.join(problems)}")
        return False
    print(f"rings: pass, {len(entries)} of {len(entries)} rings of the record closed and matched, "
          f"{count_words(len(transistors))} inside rings")
    return True


def plural(count: int, noun: str) -> str:
    return f"{count} {noun}" + ("" if count == 1 else "s")


def cut_title(cut: db.Polygon, dbu: float) -> str:
    centre = cut.bbox().to_dtype(dbu).center()
    return f"Vmim cut at ({centre.x:.3f}, {centre.y:.3f}) um"


def check_mim(layout: db.Layout, top: db.Cell) -> bool:
    """Check each Vmim cut against its MIM and TopMetal1, print progress and verdict, and tell whether it passed."""
    dbu = layout.dbu
    plates = flat(layout, top, MIM)
    cuts = flat(layout, top, VMIM)
    metal = flat(layout, top, TOPMETAL1)
    if plates.is_empty() and cuts.is_empty():
        print("mim: pass, no MIM and no Vmim in this layout, nothing to check")
        return True
    capacitors = sorted(plates.each(), key=lambda plate: (plate.bbox().bottom, plate.bbox().left))
    print(f"mim: {plural(len(capacitors), 'capacitor')}, {plural(cuts.count(), 'Vmim cut')}")

    # Sort the cuts that TopMetal1 leaves uncovered into partly and wholly off
    uncovered = cuts.interacting(cuts - metal)
    partly = uncovered.overlapping(metal)
    problems, listed = [], []
    for number, plate in enumerate(capacitors, start=1):
        title = f"capacitor {number} around {um_box(plate.bbox(), dbu)}"
        own = cuts.inside(db.Region(plate))
        if own.is_empty():
            print(f"found {title}: no Vmim cut")
            problems.append(f"capacitor {number} has no Vmim cut")
            continue
        bad = own.interacting(uncovered)
        if bad.is_empty():
            print(f"found {title}: {plural(own.count(), 'Vmim cut')}, all on TopMetal1")
            continue
        # Count each kind of uncovered cut
        some = bad.interacting(partly)
        kinds = []
        if bad.count() > some.count():
            kinds.append(f"{bad.count() - some.count()} off TopMetal1")
        if not some.is_empty():
            kinds.append(f"{some.count()} partly off it" if kinds else f"{some.count()} partly off TopMetal1")
        print(f"found {title}: {plural(own.count(), 'Vmim cut')}, {' and '.join(kinds)}")
        problems.append(f"capacitor {number}: {bad.count()} of {plural(own.count(), 'Vmim cut')} not wholly on TopMetal1")
        # List the cuts partly off first, as those are the ones that keep LVS passing
        marked = [(db.Region(cut).interacting(partly).is_empty(), cut) for cut in bad.each()]
        for wholly, cut in sorted(marked, key=lambda item: (item[0], item[1].bbox().bottom, item[1].bbox().left)):
            where = "off TopMetal1" if wholly else "partly off TopMetal1"
            listed.append(f"{cut_title(cut, dbu)} in capacitor {number}: {where}")

    # Report cuts that no MIM polygon holds, ahead of the cuts off TopMetal1
    stray = cuts.not_inside(plates)
    strays = []
    for cut in sorted(stray.each(), key=lambda cut: (cut.bbox().bottom, cut.bbox().left)):
        crossed = [number for number, plate in enumerate(capacitors, start=1)
                   if not db.Region(cut).overlapping(db.Region(plate)).is_empty()]
        where = f"crosses the edge of capacitor {crossed[0]}" if crossed else "outside every MIM"
        strays.append(f"{cut_title(cut, dbu)}: {where}")
    if strays:
        problems.append(f"{plural(len(strays), 'Vmim cut')} not inside one MIM")
    listed = strays + listed
    for line in listed[:LISTED_CUTS]:
        print(line)
    if len(listed) > LISTED_CUTS:
        print(f"... and {len(listed) - LISTED_CUTS} more Vmim cuts")

    # Give the verdict
    if problems:
        print(f"mim: fail, {'; '.join(problems)}")
        return False
    print(f"mim: pass, {plural(len(capacitors), 'capacitor')} with {plural(cuts.count(), 'Vmim cut')}, all on TopMetal1")
    return True


# Shields of the top level's I and Q routes

# Allow a shield up to 3 um from a route's edge: well under the 7 um at which Metal5 sits over the substrate,
# so that the shield rather than a line beyond it takes the route's side field, and above the filter's own 1.8 um
SHIELD_SPACE = 3.0

# Distance past SHIELD_SPACE searched for a distant shield, only to report it
FAR_LOOK = 10.0

# Route layers with their label layers; labels use datatype 25, as layout/draw.py writes them
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
ROUTE_LAYERS = {"Metal5": (METAL5, (67, 25)), "TopMetal1": (TOPMETAL1, (126, 25))}
GROUND = "gnd"

# Outward directions of a side, each with the rotation that turns it north
DIRECTIONS = {
    (0, 1): ("north", db.Trans.R0),
    (0, -1): ("south", db.Trans.R180),
    (1, 0): ("east", db.Trans.R90),
    (-1, 0): ("west", db.Trans.R270),
}

# Slab states that fail a side
FAILING = ("open", "gap", "other", "own")

# Longest list of unshielded stretches printed per net
LISTED_STRETCHES = 20


def read_shield_nets(text: str) -> list:
    """Return the net names of a --shields list."""
    names = [name.strip() for name in text.split(",")]
    if not any(names):
        raise InputError("--shields names no net")
    for name in names:
        if not name or any(character.isspace() for character in name):
            raise InputError(f"--shields {text!r}: give net names separated by commas")
        if name == GROUND:
            raise InputError("--shields names gnd, which is the shield and not a shielded net")
        if names.count(name) > 1:
            raise InputError(f"--shields names {name} twice")
    return names


def point_title(point: db.Point, dbu: float) -> str:
    return f"({point.x * dbu:.2f}, {point.y * dbu:.2f})"


def vertices(region: db.Region) -> list:
    """Return every vertex of a region's polygons, holes included."""
    return [point for polygon in region.each() for edge in polygon.each_edge() for point in (edge.p1, edge.p2)]


def contours(polygon: db.Polygon) -> list:
    """Return the point lists of a polygon's hull and holes, each with the metal on its right."""
    lists = [list(polygon.each_point_hull())]
    return lists + [list(polygon.each_point_hole(number)) for number in range(polygon.holes())]


@dataclass
class Slab:
    """One stretch of a side, in contour order, with what it sees looking out."""
    start: db.Point
    end: db.Point
    # shielded, other, own, open, gap, corner, end or exempt
    status: str
    # From the route's edge to the first shape seen, in dbu
    distance: int = 0
    hit: "db.Polygon | None" = None
    # The stretch in the frame that turns its side north: u0, u1 and the edge's height
    place: tuple = ()

    @property
    def length(self) -> int:
        return self.start.distance(self.end)


@dataclass
class Side:
    layer: str
    direction: tuple
    slabs: list
    concave_start: bool = False
    concave_end: bool = False


@dataclass
class Frame:
    """A route's neighbourhood on one layer, turned so that one outward direction points north."""
    trans: db.Trans
    route: db.Region
    ground: db.Region
    others: db.Region
    exempt: db.Region
    box: db.Box


class TopMetal:
    """The top cell's own shapes on the route layers, with their labels and the instance boxes."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.dbu = layout.dbu
        self.metal, self.labels = {}, {}
        for layer, (drawing, label) in ROUTE_LAYERS.items():
            self.metal[layer] = own_shapes(layout, top, drawing).merged()
            texts = db.Texts()
            index = layout.find_layer(*label)
            if index is not None:
                for shape in top.shapes(index).each():
                    if shape.is_text():
                        texts.insert(shape.text)
            self.labels[layer] = texts
        self.cuts = own_shapes(layout, top, TOPVIA1)
        boxes = [placement.bbox() for placement in top.each_inst()]
        self.instances = len(boxes)
        self.exempt = db.Region(boxes).merged() if boxes else db.Region()
        self.names = {}

    def grow(self, parts: dict) -> dict:
        """Return every shape joined to the given ones through TopVia1 cuts that overlap them."""
        while True:
            cuts = self.cuts.overlapping(parts["Metal5"]) | self.cuts.overlapping(parts["TopMetal1"])
            grown = {layer: parts[layer] | self.metal[layer].overlapping(cuts) for layer in ROUTE_LAYERS}
            if all(grown[layer].count() == parts[layer].count() for layer in ROUTE_LAYERS):
                return parts
            parts = grown

    def net(self, name: str) -> tuple:
        """Return a net's shapes per layer, or None, and its labels that lie on no metal."""
        seeds, stray = {}, []
        for layer in ROUTE_LAYERS:
            labels = db.Texts([text for text in self.labels[layer].each() if text.string == name])
            seeds[layer] = self.metal[layer].interacting(labels)
            stray += [(layer, text) for text in labels.not_interacting(self.metal[layer]).each()]
        if all(seeds[layer].is_empty() for layer in ROUTE_LAYERS):
            return None, stray
        return self.grow(seeds), stray

    def names_on(self, parts: dict) -> set:
        return {text.string for layer in ROUTE_LAYERS for text in self.labels[layer].interacting(parts[layer]).each()}

    def name_of(self, layer: str, piece: db.Polygon) -> str:
        """Name the net of the shape that a piece was cut from, by its labels."""
        shapes = self.metal[layer].interacting(db.Region(piece))
        key = (layer, str(shapes.bbox()))
        if key not in self.names:
            seeds = {other: shapes if other == layer else db.Region() for other in ROUTE_LAYERS}
            names = sorted(self.names_on(self.grow(seeds)))
            self.names[key] = " and ".join(names) if names else "a shape that no label names"
        return self.names[key]


def own_shapes(layout: db.Layout, top: db.Cell, layer: tuple) -> db.Region:
    """Return the shapes that the top cell itself holds on one layer."""
    index = layout.find_layer(*layer)
    return db.Region(top.shapes(index)) if index is not None else db.Region()


def outward(start: db.Point, end: db.Point) -> "tuple | None":
    """Return the outward direction of a contour edge, or None when the edge is neither horizontal nor vertical."""
    dx, dy = end.x - start.x, end.y - start.y
    if dx and dy:
        return None
    step = ((dx > 0) - (dx < 0), (dy > 0) - (dy < 0))
    # Take the left-hand normal, since the metal lies on the right
    return (-step[1], step[0])


def leaves(start: db.Point, end: db.Point, direction: tuple) -> int:
    """Return the sign of an edge's travel along a direction."""
    along = (end.x - start.x) * direction[0] + (end.y - start.y) * direction[1]
    return (along > 0) - (along < 0)


def make_frames(route: db.Region, ground: db.Region, others: db.Region, exempt: db.Region, reach: int) -> dict:
    """Turn a route's neighbourhood so that each outward direction points north in a frame of its own."""
    area = db.Region(route.bbox().enlarged(reach, reach))
    near = [region & area for region in (ground, others, exempt)]
    frames = {}
    for direction, (_, trans) in DIRECTIONS.items():
        turned = route.transformed(trans)
        frames[direction] = Frame(trans, turned, *(region.transformed(trans) for region in near), turned.bbox())
    return frames


def slice_side(frame: Frame, a: int, b: int, y0: int, space: int) -> list:
    """Cut a side that faces north from a to b at height y0 into slabs, each with what it sees looking out."""
    # Reach one dbu past the limit, so that a shield at the limit itself is seen
    strip = db.Region(db.Box(a, y0, b, y0 + space + 1))
    seen = [("shielded", frame.ground & strip), ("other", frame.others & strip), ("own", frame.route & strip)]
    behind = frame.route & db.Region(db.Box(a, frame.box.bottom, b, y0))
    exempt = frame.exempt & db.Region(db.Box(a, y0 - 1, b, y0))
    # Measure how far the metal runs along the side, just inside it
    skin = (frame.route & db.Region(db.Box(frame.box.left, y0 - 1, frame.box.right, y0))).merged()
    along = skin.interacting(db.Region(db.Box(a, y0 - 1, b, y0))).bbox().width()

    # Cut at every vertex of what the side sees, of the metal behind it and of the instance boxes
    bounds = {a, b}
    for region in [region for _, region in seen] + [behind, exempt]:
        bounds |= {point.x for point in vertices(region) if a < point.x < b}
    bounds = sorted(bounds)
    slabs = []
    for u0, u1 in zip(bounds, bounds[1:]):
        place = (u0, u1, y0)
        if (db.Region(db.Box(u0, y0 - 1, u1, y0)) - frame.exempt).is_empty():
            slabs.append(("exempt", 0, None, place))
            continue
        # Call the slab an end where the metal runs no farther along the side than across it
        column = behind & db.Region(db.Box(u0, frame.box.bottom, u1, y0))
        depth = max((y0 - piece.bbox().bottom for piece in column.each() if piece.bbox().top == y0), default=0)
        if along <= depth:
            slabs.append(("end", 0, None, place))
            continue
        # Find the first shape seen looking out
        window = db.Region(db.Box(u0, y0, u1, y0 + space + 1))
        first = ("open", 0, None)
        for status, region in seen:
            pieces = region & window
            if pieces.is_empty():
                continue
            nearest = min(pieces.each(), key=lambda piece: piece.bbox().bottom)
            distance = nearest.bbox().bottom - y0
            if first[0] == "open" or distance < first[1]:
                first = (status, distance, nearest)
        slabs.append(first + (place,))
    return slabs


def read_side(frame: Frame, start: db.Point, end: db.Point, space: int) -> list:
    """Return the slabs of one contour edge in contour order, in the layout's coordinates."""
    back = frame.trans.inverted()
    p, q = frame.trans * start, frame.trans * end
    slabs = []
    for status, distance, piece, (u0, u1, y0) in slice_side(frame, min(p.x, q.x), max(p.x, q.x), p.y, space):
        first, second = back * db.Point(u0, y0), back * db.Point(u1, y0)
        hit = piece.transformed(back) if piece is not None else None
        slabs.append(Slab(first, second, status, distance, hit, (u0, u1, y0)))
    if p.x > q.x:
        slabs = [Slab(slab.end, slab.start, slab.status, slab.distance, slab.hit, slab.place) for slab in reversed(slabs)]
    return slabs


def leading(slabs: list, status: str) -> list:
    """Return the slabs of one status at the start of a list."""
    run = []
    for slab in slabs:
        if slab.status != status:
            break
        run.append(slab)
    return run


def settle_corners(sides: list):
    """Pass the stretch of a side that looks into the channel round an inside corner, where that channel is narrow.

    Looking straight out, such a stretch sees past the shield's own corner into the channel between the
    shield and the other leg. It passes when it is no longer than the other leg's distance to its shield,
    which is that channel's width, so a shield whose corner is missing still fails.
    """
    passed = []
    for number, side in enumerate(sides):
        ahead, behind = sides[(number + 1) % len(sides)], sides[number - 1]
        ends = []
        if side.concave_end:
            ends.append((side.slabs[::-1], ahead.slabs))
        if side.concave_start:
            ends.append((side.slabs, behind.slabs[::-1]))
        for own, other in ends:
            pocket = leading(own, "open")
            beyond = other[len(leading(other, "open")):]
            if pocket and beyond and beyond[0].status == "shielded" and sum(slab.length for slab in pocket) <= beyond[0].distance:
                passed += pocket
    for slab in passed:
        slab.status = "corner"


def mark_gaps(side: Side):
    """Call an open stretch that has gnd on both sides of it along the same side a gap in the shield."""
    slabs = side.slabs
    number = 0
    while number < len(slabs):
        if slabs[number].status != "open":
            number += 1
            continue
        last = number
        while last + 1 < len(slabs) and slabs[last + 1].status == "open":
            last += 1
        if number > 0 and last + 1 < len(slabs) and slabs[number - 1].status == slabs[last + 1].status == "shielded":
            for slab in slabs[number:last + 1]:
                slab.status = "gap"
        number = last + 1


def stretch_reason(metal: TopMetal, frames: dict, side: Side, stretch: list, what: str, space: int) -> str:
    """Say why a stretch of a side is not shielded."""
    dbu = metal.dbu
    status = stretch[0].status
    if status == "gap":
        return "a gap in the shield"
    if status in ("other", "own"):
        nearest = min(slab.distance for slab in stretch)
        return f"{what} comes before any gnd, {nearest * dbu:.2f} um out"
    # Look farther out for a shield that stands too far away
    frame = frames[side.direction]
    u0, u1 = min(slab.place[0] for slab in stretch), max(slab.place[1] for slab in stretch)
    y0 = stretch[0].place[2]
    far = frame.ground & db.Region(db.Box(u0, y0, u1, y0 + round((SHIELD_SPACE + FAR_LOOK) / dbu)))
    reason = f"no gnd within {space * dbu:.2f} um"
    if not far.is_empty():
        reason += f", the nearest is {(far.bbox().bottom - y0) * dbu:.2f} um out"
    return reason


def side_failures(metal: TopMetal, name: str, frames: dict, side: Side, space: int) -> list:
    """Return a line and a length for each stretch of a side that is not shielded."""
    dbu = metal.dbu
    # Join neighbouring slabs that fail for the same reason
    stretches = []
    for slab in side.slabs:
        if slab.status not in FAILING:
            stretches.append(None)
            continue
        what = "its own route" if slab.status == "own" else metal.name_of(side.layer, slab.hit) if slab.status == "other" else ""
        if stretches and stretches[-1] and stretches[-1][0] == (slab.status, what):
            stretches[-1][1].append(slab)
        else:
            stretches.append(((slab.status, what), [slab]))
    failures = []
    for (status, what), stretch in filter(None, stretches):
        size = sum(slab.length for slab in stretch)
        reason = stretch_reason(metal, frames, side, stretch, what, space)
        # Print the stretch from its lower left end
        first, last = sorted((stretch[0].start, stretch[-1].end), key=lambda point: (point.x, point.y))
        failures.append((size, f"shield {name}: {side.layer} {DIRECTIONS[side.direction][0]} side not shielded from "
                               f"{point_title(first, dbu)} to {point_title(last, dbu)} um, {size * dbu:.2f} um: {reason}"))
    return failures


def route_sides(polygon: db.Polygon, layer: str, frames: dict, space: int) -> tuple:
    """Return the sides of each contour of a route polygon, and the edges that are neither horizontal nor vertical."""
    groups, slanted = [], []
    for points in contours(polygon):
        sides = []
        count = len(points)
        for number in range(count):
            before, start = points[number - 1], points[number]
            end, after = points[(number + 1) % count], points[(number + 2) % count]
            direction = outward(start, end)
            if direction is None:
                slanted.append((start, end))
                sides.append(Side(layer, (0, 0), []))
                continue
            # Mark inside corners: the next edge leaves outward, or the last one came in from outside
            side = Side(layer, direction, read_side(frames[direction], start, end, space),
                        concave_start=leaves(before, start, direction) < 0, concave_end=leaves(end, after, direction) > 0)
            sides.append(side)
        groups.append(sides)
    return groups, slanted


def check_shield(metal: TopMetal, name: str, ground: dict) -> "str | None":
    """Check one net's shields, print its failing stretches and verdict, and return a short failure or None."""
    dbu = metal.dbu
    route, stray = metal.net(name)
    for layer, text in stray:
        print(f"shield {name}: its label at {point_title(text.position(), dbu)} um on {layer} lies on no {layer} shape")
    if route is None:
        print(f"shield {name}: net not found")
        return "net not found"
    layers = [layer for layer in ROUTE_LAYERS if not route[layer].is_empty()]
    print(f"shield {name}: route of {', '.join(plural(route[layer].count(), 'polygon') + ' on ' + layer for layer in layers)}")

    # Refuse a route that top-cell metal joins to another label
    joined = sorted(metal.names_on(route) - {name})
    if joined:
        print(f"shield {name}: fail, joined to {' and '.join(joined)} by top-cell metal")
        return f"joined to {' and '.join(joined)}"

    # Read every side of the route on each layer
    space = round(SHIELD_SPACE / metal.dbu)
    reach = round((SHIELD_SPACE + FAR_LOOK) / metal.dbu)
    failures, problems, checked = [], [], 0
    for layer in layers:
        others = metal.metal[layer] - route[layer] - ground[layer]
        frames = make_frames(route[layer], ground[layer], others, metal.exempt, reach)
        for polygon in route[layer].each():
            groups, slanted = route_sides(polygon, layer, frames, space)
            # Read no slanted edge inside an instance box
            slanted = [(start, end) for start, end in slanted
                       if not db.Edges([db.Edge(start, end)]).outside_part(metal.exempt).is_empty()]
            for start, end in slanted:
                print(f"shield {name}: {layer} edge from {point_title(start, dbu)} to {point_title(end, dbu)} um "
                      "is neither horizontal nor vertical, so its shield can't be read")
                problems.append("an edge neither horizontal nor vertical")
            for sides in groups:
                settle_corners(sides)
                for side in sides:
                    mark_gaps(side)
                    checked += sum(slab.length for slab in side.slabs if slab.status not in ("end", "exempt"))
                    failures += side_failures(metal, name, frames, side, space)
    for _, line in failures[:LISTED_STRETCHES]:
        print(line)
    if len(failures) > LISTED_STRETCHES:
        print(f"shield {name}: ... and {len(failures) - LISTED_STRETCHES} more stretches not shielded")

    # Give the verdict
    if failures:
        problems.insert(0, f"not shielded along {sum(size for size, _ in failures) * dbu:.2f} um of its sides")
    elif not problems and checked == 0:
        problems.append("no side outside the instances, so no shield was checked")
    if problems:
        print(f"shield {name}: fail, {'; '.join(dict.fromkeys(problems))}")
        return "not shielded" if failures else "has " + problems[0].split(",")[0]
    print(f"shield {name}: pass, both sides shielded along {checked * dbu:.2f} um of side on {' and '.join(layers)}")
    return None


def check_shields(layout: db.Layout, top: db.Cell, names: list) -> bool:
    """Check the shields of each named net, print progress and verdict, and tell whether they passed."""
    metal = TopMetal(layout, top)
    print(f"shields: {', '.join(names)} on {' and '.join(ROUTE_LAYERS)}, gnd within {SHIELD_SPACE:.2f} um, "
          f"{metal.instances} instance box{'' if metal.instances == 1 else 'es'} exempt")
    ground, _ = metal.net(GROUND)
    if ground is None:
        print("shields: no gnd label on a Metal5 or TopMetal1 shape of the top cell")
        ground = {layer: db.Region() for layer in ROUTE_LAYERS}
    failed = []
    for name in names:
        failure = check_shield(metal, name, ground)
        if failure:
            failed.append(f"{name} {failure}")
    if failed:
        print(f"shields: fail, {'; '.join(failed)}")
        return False
    print(f"shields: pass, {len(names)} of {len(names)} nets shielded on both sides")
    return True


# Checks by the record key that asks for them, each with the reader of its record entries
CHECKS = {"rings": (read_record, check_rings)}


def requested(record_path: Path) -> list:
    """Return the checks whose keys the record holds."""
    if not record_path.is_file():
        raise InputError(f"no record file {record_path}")
    try:
        record = json.loads(record_path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise InputError(f"record {record_path} is not JSON: {str(error).splitlines()[0]}")
    if not isinstance(record, dict):
        raise InputError(f"record {record_path} is not an object")
    found = [key for key in CHECKS if key in record]
    if not found:
        keys = " or ".join(f'"{key}"' for key in CHECKS)
        raise InputError(f"record {record_path} has no {keys} list, so no record check applies")
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Check one layout: every Vmim cut on its MIM's top plate, with a sizing record every substrate ring "
                    "that the record places drawn, closed and contacted, and with --shields each named route between gnd shields.",
        epilog=DEFINITIONS,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("--gds", required=True, help="layout to check; its one top cell is checked")
    parser.add_argument("--record", help='sizing record with a "rings" list of {name, transistors}; '
                        "the ring check runs only with one")
    parser.add_argument("--shields", metavar="NETS", help="comma-separated nets, such as i_p,i_n,q_p,q_n, whose routes "
                        "in the top cell must run between gnd shields")
    arguments = parser.parse_args(argv)
    try:
        # Read every input before printing, so that an unreadable one prints nothing on stdout
        gds = Path(arguments.gds)
        record = Path(arguments.record) if arguments.record else None
        inputs = {key: CHECKS[key][0](record) for key in requested(record)} if record else {}
        shields = read_shield_nets(arguments.shields) if arguments.shields is not None else []
        layout, top = read_layout(gds)
        print(f"check: {gds}, top cell {top.name}, " + (f"record {record}" if record else "no record, so no ring check"))

        # Run the MIM check, then the checks that the record and the shield list ask for
        failed = [] if check_mim(layout, top) else ["mim"]
        for key, entries in inputs.items():
            if not CHECKS[key][1](layout, top, entries):
                failed.append(key)
        if shields and not check_shields(layout, top, shields):
            failed.append("shields")
    except InputError as error:
        print(f"check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # Report a crash on one line; the exit status carries the failure
        reason = str(error).splitlines()[0] if str(error) else ""
        print(f"check: crashed: {type(error).__name__}: {reason}", file=sys.stderr)
        return 2
    names = ["mim", *inputs] + (["shields"] if shields else [])
    if failed:
        print(f"check: fail in {' and '.join(failed)}")
        return 1
    print(f"check: pass, {' and '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
