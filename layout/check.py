"""Layout checks of the sizing record."""

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# What the check calls a transistor, a ring and a match; printed by --help
DEFINITIONS = """\
transistor:
  One placement of a KLayout PCell variant of the kit's npn13G2, found through
  the whole hierarchy: every member of an array and every placement inside a
  nested cell counts. Its cell is named npn13G2, or npn13G2$N for further
  variants; npn13G2L and npn13G2V are other devices and are not counted. Its
  extent is the TRANS 26/0 box of the variant (the cell's box where the
  variant draws no TRANS), moved to where it is placed.

ring:
  A closed, contacted p+ substrate ring: the shapes where Activ 1/0, pSD 14/0
  and Metal1 8/0 overlap, merged over the whole hierarchy, forming a polygon
  with a hole, with Cont 6/0 along all of it: the parts of the ring within
  1 um of a contact on it must close round the hole by themselves, so no
  stretch of over 2 um goes without contacts. Each hole of such a polygon is
  one ring. The npn13G2 PCell draws its own Activ+pSD ring without Metal1 or
  contacts; a hole that lies inside one device's cell never counts. A ring
  with a gap in Activ, pSD or Metal1, or in its contacts, is open: it is
  printed and does not count.

matching:
  A transistor belongs to the innermost ring whose hole holds its whole
  extent; one that no ring holds fails. A ring that holds transistors of its
  own and also encloses another ring that holds transistors does not count:
  otherwise an outer ring would stand in for a deleted inner one. Each ring
  that holds transistors must match one entry of the record's "rings" list by
  its count, and each entry must be matched by a distinct ring; entries of
  equal count are matched as a multiset.

exit status:
  0 when every entry is matched and every transistor is inside a ring,
  1 when the layout fails the check, 2 when an input can't be read.
"""

# Drawing layers (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
TRANS = (26, 0)

# Farthest point of a ring from its nearest contact, in um
CONTACT_REACH = 1.0

# Cell names of npn13G2 PCell variants; KLayout adds $N to further variants
TRANSISTOR_CELL = re.compile(r"npn13G2(\$\d+)?$")

# GDSII stream files begin with a HEADER record
GDS_HEADER = b"\x00\x06\x00\x02"

# Longest list of transistors printed one per line
LISTED_TRANSISTORS = 20


class InputError(Exception):
    """An input that can't be read, with a one-line reason."""


@dataclass
class Transistor:
    cell: str
    extent: db.Box
    # Box of the whole placed cell, which holds its own PCell ring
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
    """Return every placement of an npn13G2 variant in the hierarchy."""
    variants = [cell for cell in layout.each_cell() if TRANSISTOR_CELL.match(cell.name)]
    if not variants:
        return []
    # Take the TRANS box of each variant, in its own coordinates
    trans_index = layout.find_layer(*TRANS)
    extents = {}
    for cell in variants:
        box = db.Box()
        if trans_index is not None:
            box = db.Region(cell.begin_shapes_rec(trans_index)).bbox()
        extents[cell.cell_index()] = cell.bbox() if box.empty() else box
    # Walk every placement, array members one by one
    transistors = []
    placements = top.begin_instances_rec()
    placements.targets = list(extents)
    while not placements.at_end():
        placed = placements.trans() * placements.inst_trans()
        cell = placements.inst_cell()
        transistors.append(Transistor(cell.name, extents[cell.cell_index()].transformed(placed), cell.bbox().transformed(placed)))
        placements.next()
    return transistors


def holes_of(polygon: db.Polygon) -> list:
    return [db.Polygon(list(polygon.each_point_hole(number))) for number in range(polygon.holes())]


def covers(outer: db.Polygon, inner) -> bool:
    """Tell whether a polygon holds the whole of a box or polygon."""
    if not inner.bbox().inside(outer.bbox()):
        return False
    return (db.Region(inner) - db.Region(outer)).is_empty()


def own_device_hole(hole: db.Polygon, transistors: list) -> bool:
    """Tell whether a hole lies inside one transistor's cell, as its PCell ring's does."""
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
    return f"transistor {transistor.cell} at ({centre.x * dbu:.2f}, {centre.y * dbu:.2f}) um"


def count_words(count: int) -> str:
    if count == 0:
        return "no transistors"
    return f"{count} transistor" + ("" if count == 1 else "s")


def check(gds: Path, record_path: Path) -> bool:
    """Run the check, print its progress and verdict, and tell whether it passed."""
    entries = read_record(record_path)
    layout, top = read_layout(gds)
    dbu = layout.dbu
    transistors = find_transistors(layout, top)
    print(f"check: {gds}, top cell {top.name}, {count_words(len(transistors))}; "
          f"record {record_path}, {len(entries)} ring" + ("" if len(entries) == 1 else "s"))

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
            transistor.ring = min(holding, key=lambda ring: ring.area)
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
        print(f"check: fail, {'; '.join(problems)}")
        return False
    print(f"check: pass, {len(entries)} of {len(entries)} rings of the record closed and matched, "
          f"{count_words(len(transistors))} inside rings")
    return True


# Checks by the record key that asks for them; the top level's shield check joins here
CHECKS = {"rings": check}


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
        raise InputError(f"record {record_path} has no {keys} list, so no check applies")
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Check a layout against what its sizing record places: every substrate ring drawn, closed and contacted.",
        epilog=DEFINITIONS,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("--gds", required=True, help="layout to check; its one top cell is checked")
    parser.add_argument("--record", required=True, help='sizing record with a "rings" list of {name, transistors}')
    arguments = parser.parse_args(argv)
    try:
        passed = True
        for key in requested(Path(arguments.record)):
            passed = CHECKS[key](Path(arguments.gds), Path(arguments.record)) and passed
    except InputError as error:
        print(f"check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # Report a crash on one line; the exit status carries the failure
        reason = str(error).splitlines()[0] if str(error) else ""
        print(f"check: crashed: {type(error).__name__}: {reason}", file=sys.stderr)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
