"""Layout checks: substrate rings."""

import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import PYTHON, ROOT, run_tool

sys.path.insert(0, str(ROOT / "layout"))
from draw import Drawing, load_kit_cells  # noqa: E402

CHECKER = ROOT / "layout" / "check.py"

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

RECORD = [{"name": name, "transistors": columns * rows} for name, (_, columns, rows, _) in GROUPS.items()]


def build_layout(path: Path, rings=tuple(GROUPS), outer_ring=False, stray=False) -> dict:
    """Draw the three device groups with the rings named, and return each ring's outer box."""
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
        drawing.place(drawing.kit_cell("npn13G2", {"Nx": 1}), 120.0, 0.0)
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


def check(gds: Path, record: Path):
    return run_tool([PYTHON, CHECKER, "--gds", gds, "--record", record])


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
    build_layout(gds, stray=True)
    result = check(gds, write_record(tmp_path / "record.json", RECORD))
    assert_fails(result, "outside every ring")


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
