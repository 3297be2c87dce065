"""Layout checks: MIM cuts and substrate rings."""

import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import PYTHON, ROOT, run_tool

sys.path.insert(0, str(ROOT / "layout"))
from check import Ring, innermost  # noqa: E402
from draw import Drawing, load_kit_cells  # noqa: E402

CHECKER = ROOT / "layout" / "check.py"
DRAWER = ROOT / "layout" / "gilbert_vga.py"

# Device groups of the synthetic layout: npn13G2 fingers, columns, rows, drawn as an array
GROUPS = {
    "lower_pair": (8, 2, 1, False),
    "quad": (2, 6, 2, False),
    "cascode": (1, 4, 2, True),
}
# Extent of an npn13G2 cell around its origin: left, bottom, and width for Nx fingers
CELL_LEFT, CELL_BOTTOM, CELL_HEIGHT = -3.35, -3.33, 7.11
CELL_WIDTH = {1: 6.7, 2: 8.55, 8: 19.65}
DEVICE_SPACE = 1.0
RING_MARGIN = 1.0
GROUP_SPACE = 10.0
RING_LAYERS = [(1, 0), (14, 0), (8, 0), (6, 0)]
MIM, VMIM, TOPMETAL1 = (36, 0), (129, 0), (126, 0)

# Shift of a Vmim cut that leaves it 30 nm off its plate: the kit draws the outer cuts 0.42 um inside the plate's edge
CUT_SHIFT = 0.45

RECORD = [{"name": name, "transistors": columns * rows} for name, (_, columns, rows, _) in GROUPS.items()]


def build_layout(path: Path, rings=tuple(GROUPS), outer_ring=False, stray: str | None = None) -> dict:
    """Draw the device groups with the rings named and any stray kit device, and return each ring's outer box."""
    load_kit_cells()
    drawing = Drawing("gilbert_vga")
    outers = {}
    bottom = 0.0
    for name, (fingers, columns, rows, as_array) in GROUPS.items():
        cell = drawing.kit_cell("npn13G2", {"Nx": fingers})
        pitch_x = CELL_WIDTH[fingers] + DEVICE_SPACE
        pitch_y = CELL_HEIGHT + DEVICE_SPACE
        x0, y0 = -CELL_LEFT, bottom - CELL_BOTTOM
        # Place the group as an array in a nested cell, or device by device
        if as_array:
            group = drawing.layout.create_cell(f"{name}_devices")
            group.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(), db.DVector(pitch_x, 0), db.DVector(0, pitch_y), columns, rows))
            drawing.place(group, x0, y0)
        else:
            for column in range(columns):
                for row in range(rows):
                    drawing.place(cell, x0 + column * pitch_x, y0 + row * pitch_y)
        right = columns * pitch_x - DEVICE_SPACE
        top = bottom + rows * pitch_y - DEVICE_SPACE
        if name in rings:
            outers[name] = drawing.substrate_ring(-RING_MARGIN, bottom - RING_MARGIN, right + RING_MARGIN, top + RING_MARGIN)
        bottom = top + GROUP_SPACE
    if outer_ring:
        outers["outer"] = drawing.substrate_ring(-5.0, -5.0, 80.0, bottom - GROUP_SPACE + 5.0)
    if stray:
        drawing.place(drawing.kit_cell(stray, {"Nx": 1}), 120.0, 0.0)
    drawing.write(str(path))
    return outers


def write_record(path: Path, rings) -> Path:
    path.write_text(json.dumps({"generator": "test", "rings": rings}))
    return path


def edit_top(source: Path, target: Path, edit):
    """Copy a GDS with one edit applied to the shapes of its top cell."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    edit(layout, top)
    layout.write(str(target))
    return target


def delete_ring(source: Path, target: Path, outer: tuple) -> Path:
    """Copy a GDS without the ring shapes inside one outer box."""
    def edit(layout, top):
        area = db.DBox(*outer).to_itype(layout.dbu)
        for layer in RING_LAYERS:
            shapes = top.shapes(layout.layer(*layer))
            for shape in list(shapes.each_overlapping(area)):
                shapes.erase(shape)
    return edit_top(source, target, edit)


def cut_ring(source: Path, target: Path, outer: tuple, layer: tuple) -> Path:
    """Copy a GDS with a 1 um cut through the right side of a ring on one layer."""
    def edit(layout, top):
        middle = (outer[1] + outer[3]) / 2
        cut = db.DBox(outer[2] - 1.5, middle - 0.5, outer[2] + 0.5, middle + 0.5).to_itype(layout.dbu)
        shapes = top.shapes(layout.layer(*layer))
        kept = db.Region(shapes) - db.Region(cut)
        shapes.clear()
        shapes.insert(kept)
    return edit_top(source, target, edit)


def check(gds: Path, record: Path | None = None):
    return run_tool([PYTHON, CHECKER, "--gds", gds] + (["--record", record] if record else []))


def assert_fails(result, says: str):
    assert result.returncode == 1, result.stderr
    assert says in result.stdout
    assert result.stdout.splitlines()[-1].startswith("check: fail")


@pytest.fixture(scope="module")
def good(tmp_path_factory) -> tuple:
    """Draw the good layout and its record once."""
    folder = tmp_path_factory.mktemp("rings")
    gds = folder / "gilbert_vga.gds"
    outers = build_layout(gds)
    return gds, write_record(folder / "gilbert_vga.json", RECORD), outers


def test_good_layout_passes(good):
    gds, record, _ = good
    print("rings: three closed rings around 2, 12 and 8 transistors")
    result = check(gds, record)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("found ring") == 3
    for entry in RECORD:
        assert f"ring {entry['name']}: closed, {entry['transistors']} transistors" in result.stdout
    assert result.stdout.splitlines()[-1].startswith("check: pass")


@pytest.mark.parametrize("name", list(GROUPS))
def test_deleted_ring_fails(good, tmp_path, name):
    gds, record, outers = good
    print(f"rings: {name} ring deleted")
    result = check(delete_ring(gds, tmp_path / "deleted.gds", outers[name]), record)
    assert_fails(result, f"ring {name}: not found")


@pytest.mark.parametrize("layer_name, layer", [("Metal1", (8, 0)), ("Activ", (1, 0))])
def test_ring_with_gap_fails(good, tmp_path, layer_name, layer):
    gds, record, outers = good
    print(f"rings: cascode ring cut on {layer_name}")
    result = check(cut_ring(gds, tmp_path / "cut.gds", outers["cascode"], layer), record)
    assert_fails(result, "ring cascode: not found")
    assert f"open, gap in {layer_name}" in result.stdout


def test_transistor_outside_every_ring_fails(tmp_path):
    print("rings: one more npn13G2 beside the rings, inside only its own PCell ring")
    gds = tmp_path / "stray.gds"
    build_layout(gds, stray="npn13G2")
    result = check(gds, write_record(tmp_path / "record.json", RECORD))
    assert_fails(result, "outside every ring")


@pytest.mark.parametrize("device", ["npn13G2L", "npn13G2V"])
def test_other_bipolar_devices_are_not_counted(tmp_path, device):
    print(f"rings: one {device} beside the rings, which is no npn13G2")
    gds = tmp_path / "other.gds"
    build_layout(gds, stray=device)
    result = check(gds, write_record(tmp_path / "record.json", RECORD))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rings: 22 transistors" in result.stdout


@pytest.mark.parametrize("change", [1, -1])
def test_count_off_by_one_fails(good, tmp_path, change):
    gds, record, _ = good
    rings = [dict(entry) for entry in RECORD]
    rings[1]["transistors"] += change
    print(f"rings: record places {rings[1]['transistors']} quad transistors, layout has 12")
    result = check(gds, write_record(tmp_path / "record.json", rings))
    assert_fails(result, f"ring quad: not found, no closed ring holds {rings[1]['transistors']} transistors")
    assert "matches no record entry" in result.stdout


def test_equal_counts_need_distinct_rings(good, tmp_path):
    gds, record, _ = good
    rings = RECORD + [{"name": "cascode_spare", "transistors": 8}]
    print("rings: record places two rings of 8, layout has one")
    result = check(gds, write_record(tmp_path / "record.json", rings))
    assert "ring cascode: closed, 8 transistors" in result.stdout
    assert_fails(result, "ring cascode_spare: not found")


def test_outer_ring_holds_inner_rings(tmp_path):
    print("rings: a ring around all three rings does not count itself")
    gds = tmp_path / "outer.gds"
    build_layout(gds, outer_ring=True)
    result = check(gds, write_record(tmp_path / "record.json", RECORD))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "closed, no transistors of its own, encloses rings 2, 3, 4" in result.stdout


def test_outer_ring_does_not_stand_in_for_a_deleted_one(tmp_path):
    print("rings: cascode ring deleted inside a ring around all groups")
    gds = tmp_path / "outer.gds"
    build_layout(gds, rings=("lower_pair", "quad"), outer_ring=True)
    result = check(gds, write_record(tmp_path / "record.json", RECORD))
    assert_fails(result, "ring cascode: not found")


def bad_inputs(good, folder: Path) -> dict:
    """Return (GDS, record, reason) for each unreadable input."""
    gds, record, _ = good
    text = folder / "text.gds"
    text.write_text("this is a text file, not a layout\n")
    garbled = folder / "garbled.json"
    garbled.write_text('{"rings": [')

    def entry(count):
        return write_record(folder / f"count_{count!r}.json", [{"name": "quad", "transistors": count}])
    no_rings = folder / "no_rings.json"
    no_rings.write_text(json.dumps({"generator": "test"}))
    return {
        "missing_gds": (folder / "missing.gds", record, "no GDS file"),
        "text_gds": (text, record, "is not a GDS stream file"),
        "missing_record": (gds, folder / "missing.json", "no record file"),
        "garbled_record": (gds, garbled, "is not JSON"),
        "record_without_rings": (gds, no_rings, 'has no "rings" list'),
        "count_zero": (gds, entry(0), "ring quad has no positive whole transistor count: 0"),
        "count_string": (gds, entry("12"), "ring quad has no positive whole transistor count: '12'"),
    }


@pytest.mark.parametrize("case", ["missing_gds", "text_gds", "missing_record", "garbled_record",
                                  "record_without_rings", "count_zero", "count_string"])
def test_unreadable_input_fails(good, tmp_path, case):
    gds, record, reason = bad_inputs(good, tmp_path)[case]
    print(f"rings: {case.replace('_', ' ')}")
    result = check(gds, record)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("check: ") and reason in lines[0]


def test_innermost_ring_in_either_order():
    small, large = Ring(db.Polygon(), 10.0), Ring(db.Polygon(), 20.0)
    print("rings: the smaller of two holding rings wins, listed either way")
    assert innermost([small, large]) is small
    assert innermost([large, small]) is small


def flatten(source: Path, target: Path) -> Path:
    """Copy a GDS with its whole hierarchy flattened into the top cell."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    layout.flatten(top, -1, True)
    assert len(list(layout.each_cell())) == 1
    layout.write(str(target))
    return target


def assert_same_report(hierarchical, flattened):
    """Check that two runs print the same lines after the first, which names the file."""
    assert hierarchical.stdout.splitlines()[1:] == flattened.stdout.splitlines()[1:]


def test_flattened_rings_pass(good, tmp_path):
    gds, record, _ = good
    print("rings: the synthetic layout flattened reads as the hierarchical one")
    hierarchical = check(gds, record)
    flattened = check(flatten(gds, tmp_path / "flat.gds"), record)
    assert hierarchical.returncode == 0 and flattened.returncode == 0, flattened.stdout + flattened.stderr
    assert "rings: 22 transistors" in flattened.stdout
    assert_same_report(hierarchical, flattened)


def test_layout_without_mim_passes(good):
    gds, _, _ = good
    print("mim: a layout with no MIM, checked without a record")
    result = check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "mim: pass, no MIM and no Vmim in this layout, nothing to check" in result.stdout
    assert "rings:" not in result.stdout
    assert result.stdout.splitlines()[-1] == "check: pass, mim"


def build_capacitors(path: Path, bare_mim: bool = False, stray_cut: bool = False) -> Path:
    """Draw two kit cmims, with a MIM that has no cut or a Vmim cut away from every MIM if asked."""
    load_kit_cells()
    drawing = Drawing("capacitors")
    cell = drawing.kit_cell("cmim", {"w": "5u", "l": "5u"})
    drawing.place(cell, 0.0, 0.0)
    drawing.place(cell, 10.0, 0.0)
    shapes = lambda layer: drawing.top.shapes(drawing.layout.layer(*layer))  # noqa: E731
    if bare_mim:
        shapes(MIM).insert(db.DBox(20.0, 0.0, 25.0, 5.0))
        shapes(TOPMETAL1).insert(db.DBox(20.5, 0.5, 24.5, 4.5))
    if stray_cut:
        shapes(TOPMETAL1).insert(db.DBox(0.0, 10.0, 2.0, 12.0))
        shapes(VMIM).insert(db.DBox(0.79, 10.79, 1.21, 11.21))
    drawing.write(str(path))
    return path


def test_kit_capacitors_pass(tmp_path):
    print("mim: two kit cmims")
    result = check(build_capacitors(tmp_path / "capacitors.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("all on TopMetal1") == 3
    assert result.stdout.splitlines()[-1] == "check: pass, mim"


def test_mim_without_cut_fails(tmp_path):
    print("mim: a third MIM with a top plate and no Vmim cut")
    result = check(build_capacitors(tmp_path / "bare.gds", bare_mim=True))
    assert_fails(result, "found capacitor 3 around (20.00, 0.00)-(25.00, 5.00) um: no Vmim cut")
    assert "capacitor 3 has no Vmim cut" in result.stdout


def test_cut_outside_every_mim_fails(tmp_path):
    print("mim: a Vmim cut on TopMetal1 away from every MIM")
    result = check(build_capacitors(tmp_path / "stray.gds", stray_cut=True))
    assert_fails(result, "Vmim cut at (1.000, 11.000) um: outside every MIM")
    assert "1 Vmim cut not inside one MIM" in result.stdout


def unreadable_layouts(good, folder: Path) -> dict:
    """Return (GDS, reason) for each layout that can't be read."""
    gds, _, _ = good
    text = folder / "text.gds"
    text.write_text("this is a text file, not a layout\n")
    garbled = folder / "garbled.gds"
    data = gds.read_bytes()
    garbled.write_bytes(data[:len(data) // 2])
    return {
        "missing": (folder / "missing.gds", "no GDS file"),
        "text": (text, "is not a GDS stream file"),
        "garbled": (garbled, "cannot read GDS"),
    }


@pytest.mark.parametrize("case", ["missing", "text", "garbled"])
def test_unreadable_layout_fails_without_record(good, tmp_path, case):
    gds, reason = unreadable_layouts(good, tmp_path)[case]
    print(f"mim: {case} GDS, checked without a record")
    result = check(gds)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("check: ") and reason in lines[0]


@pytest.fixture(scope="module")
def vga(tmp_path_factory, vga_record) -> tuple:
    """Draw the VGA from the fresh record once."""
    gds = tmp_path_factory.mktemp("vga") / "gilbert_vga.gds"
    result = run_tool([PYTHON, DRAWER, "--record", vga_record, "--output", gds])
    assert result.returncode == 0, result.stderr
    return gds, vga_record


def um_box(box: db.DBox) -> str:
    return f"({box.left:.2f}, {box.bottom:.2f})-({box.right:.2f}, {box.top:.2f}) um"


def flatten_one_capacitor(layout: db.Layout, top: db.Cell) -> db.Box:
    """Flatten the lowest, leftmost cmim placement into the top cell and return its MIM box."""
    mim = layout.find_layer(*MIM)
    placements = [placement for placement in top.each_inst()
                  if not layout.cell(placement.cell_index).begin_shapes_rec(mim).at_end()]
    assert placements, "the layout places no cell with a MIM"
    placement = min(placements, key=lambda placement: (placement.bbox().bottom, placement.bbox().left))
    area = placement.bbox()
    placement.flatten()
    plates = db.Region(top.shapes(mim)).merged().interacting(db.Region(area))
    assert plates.count() == 1
    return plates.bbox()


def delete_top_plate(source: Path, target: Path) -> db.DBox:
    """Copy a GDS without the TopMetal1 plate of one cmim, leaving its feed strip, and return its MIM box."""
    found = {}

    def edit(layout, top):
        plate = flatten_one_capacitor(layout, top)
        shapes = top.shapes(layout.layer(*TOPMETAL1))
        doomed = [shape for shape in shapes.each_overlapping(plate) if shape.bbox().inside(plate)]
        assert len(doomed) == 1
        shapes.erase(doomed[0])
        found["plate"] = plate.to_dtype(layout.dbu)
    edit_top(source, target, edit)
    return found["plate"]


def shift_cut(source: Path, target: Path) -> tuple:
    """Copy a GDS with the lowest, leftmost Vmim cut of one cmim moved down, and return its MIM box and new centre."""
    found = {}

    def edit(layout, top):
        plate = flatten_one_capacitor(layout, top)
        shapes = top.shapes(layout.layer(*VMIM))
        cut = min(shapes.each_overlapping(plate), key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
        moved = cut.bbox().moved(0, -round(CUT_SHIFT / layout.dbu))
        shapes.erase(cut)
        shapes.insert(moved)
        # Confirm the edit: still inside the MIM, partly off TopMetal1
        metal = db.Region(top.begin_shapes_rec(layout.layer(*TOPMETAL1))).merged()
        assert moved.inside(plate)
        assert not (db.Region(moved) - metal).is_empty() and not (db.Region(moved) & metal).is_empty()
        found["plate"], found["centre"] = plate.to_dtype(layout.dbu), moved.to_dtype(layout.dbu).center()
    edit_top(source, target, edit)
    return found["plate"], found["centre"]


def capacitor_line(stdout: str, plate: db.DBox) -> str:
    place = f"around {um_box(plate)}:"
    lines = [line for line in stdout.splitlines() if line.startswith("found capacitor") and place in line]
    assert len(lines) == 1, f"no line for the capacitor around {um_box(plate)}"
    return lines[0]


def test_vga_passes_flat_as_hierarchical(vga, tmp_path):
    gds, record = vga
    print("vga: both checks on the drawn VGA and on a flattened copy")
    hierarchical = check(gds, record)
    flattened = check(flatten(gds, tmp_path / "flat.gds"), record)
    for result in (hierarchical, flattened):
        assert result.returncode == 0, result.stdout + result.stderr
        assert "mim: pass" in result.stdout and "rings: pass" in result.stdout
        assert result.stdout.splitlines()[-1] == "check: pass, mim and rings"
    assert_same_report(hierarchical, flattened)


def test_vga_deleted_top_plate_fails(vga, tmp_path):
    gds, record = vga
    print("vga: one decoupling cap's TopMetal1 plate deleted, its feed strip left")
    plate = delete_top_plate(gds, tmp_path / "plate.gds")
    result = check(tmp_path / "plate.gds", record)
    assert_fails(result, "not wholly on TopMetal1")
    line = capacitor_line(result.stdout, plate)
    print(f"vga: {line}")
    # Expect the feed strip to still touch some cuts, as in the mutant that LVS passed
    assert " off TopMetal1 and " in line and line.endswith(" partly off it")
    assert "rings: pass" in result.stdout


def test_vga_shifted_cut_fails(vga, tmp_path):
    gds, record = vga
    print(f"vga: one Vmim cut moved {CUT_SHIFT} um down, out of its plate")
    plate, centre = shift_cut(gds, tmp_path / "cut.gds")
    result = check(tmp_path / "cut.gds")
    assert_fails(result, f"Vmim cut at ({centre.x:.3f}, {centre.y:.3f}) um in capacitor ")
    assert capacitor_line(result.stdout, plate).endswith("1 partly off TopMetal1")
    assert ": partly off TopMetal1" in result.stdout
