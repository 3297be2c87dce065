"""Layout checks: MIM cuts and substrate rings."""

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

checks run:
  The MIM check runs on every layout. The ring check runs when --record
  names a sizing record with a "rings" list.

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


# Checks by the record key that asks for them, each with the reader of its record entries;
# the top level's shield check joins here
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
        description="Check one layout: every Vmim cut on its MIM's top plate, and with a sizing record every substrate ring "
                    "that the record places drawn, closed and contacted.",
        epilog=DEFINITIONS,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("--gds", required=True, help="layout to check; its one top cell is checked")
    parser.add_argument("--record", help='sizing record with a "rings" list of {name, transistors}; '
                        "the ring check runs only with one")
    arguments = parser.parse_args(argv)
    try:
        # Read every input before printing, so that an unreadable one prints nothing on stdout
        gds = Path(arguments.gds)
        record = Path(arguments.record) if arguments.record else None
        inputs = {key: CHECKS[key][0](record) for key in requested(record)} if record else {}
        layout, top = read_layout(gds)
        print(f"check: {gds}, top cell {top.name}, " + (f"record {record}" if record else "no record, so no ring check"))

        # Run the MIM check, then the checks that the record asks for
        failed = [] if check_mim(layout, top) else ["mim"]
        for key, entries in inputs.items():
            if not CHECKS[key][1](layout, top, entries):
                failed.append(key)
    except InputError as error:
        print(f"check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # Report a crash on one line; the exit status carries the failure
        reason = str(error).splitlines()[0] if str(error) else ""
        print(f"check: crashed: {type(error).__name__}: {reason}", file=sys.stderr)
        return 2
    names = ["mim", *inputs]
    if failed:
        print(f"check: fail in {' and '.join(failed)}")
        return 1
    print(f"check: pass, {' and '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
