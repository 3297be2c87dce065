"""Polyphase filter layout."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from conftest import PYTHON, ROOT, assert_refused, changed_record, run_tool

DRAWER = ROOT / "layout" / "polyphase.py"
CASES = ROOT / "tests" / "cases" / "polyphase"
PORTS = ["rfin_p", "rfin_n", "vb", "i_p", "i_n", "q_p", "q_n", "gnd"]

# SG13G2 metal layer numbers, Metal1 to TopMetal2
METAL_LAYERS = {8, 10, 30, 50, 67, 126, 134}
DRAWN, PIN, TEXT = 0, 2, 25
GRID_NM = 5


def draw(record: Path, output: Path):
    return run_tool([PYTHON, DRAWER, "--record", record, "--output", output])


@pytest.fixture(scope="module")
def layout(tmp_path_factory, sizing_record) -> db.Layout:
    """Draw the filter from the fresh record and read it back."""
    path = tmp_path_factory.mktemp("gds") / "polyphase.gds"
    result = draw(sizing_record, path)
    assert result.returncode == 0, result.stderr
    assert path.is_file()
    drawn = db.Layout()
    drawn.read(str(path))
    return drawn


def top_cell(layout: db.Layout) -> db.Cell:
    tops = layout.top_cells()
    assert len(tops) == 1, [cell.name for cell in tops]
    return tops[0]


def flat_region(layout: db.Layout, layer: int, datatype: int) -> db.Region:
    """Return the merged shapes of one layer over the whole hierarchy."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top_cell(layout).begin_shapes_rec(index)).merged()


def port_labels(layout: db.Layout) -> list:
    """Return (text, layer, datatype, position) of every text drawn in the top cell."""
    labels = []
    top = top_cell(layout)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.append((shape.text_string, info.layer, info.datatype, shape.text_pos))
    return labels


def test_top_cell_is_polyphase(layout):
    assert top_cell(layout).name == "polyphase"


def test_labels_are_the_ports_on_metal_text_layers(layout):
    labels = port_labels(layout)
    print(f"layout: labels {[(text, layer, datatype) for text, layer, datatype, _ in labels]}")
    assert sorted(text for text, *_ in labels) == sorted(PORTS)
    for text, layer, datatype, _ in labels:
        assert layer in METAL_LAYERS and datatype == TEXT, f"{text} is on {layer}/{datatype}"
    # Check that no kit cell adds a text on a metal text layer
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == TEXT:
            region_texts = db.Texts(top_cell(layout).begin_shapes_rec(index))
            assert region_texts.count() == sum(1 for _, layer, datatype, _ in labels if (layer, datatype) == (info.layer, info.datatype))


def test_labels_sit_on_their_metal(layout):
    for text, layer, _, position in port_labels(layout):
        # Probe the label point with a 2 nm square
        probe = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        metal = flat_region(layout, layer, DRAWN)
        pins = flat_region(layout, layer, PIN)
        on_metal = (probe - metal).is_empty()
        pins_here = pins.interacting(probe)
        on_pin_over_metal = (probe - pins).is_empty() and not pins_here.interacting(metal).is_empty()
        print(f"layout: {text} on {layer}: drawn metal {on_metal}, pin over metal {on_pin_over_metal}")
        assert on_metal or on_pin_over_metal, f"label {text} on layer {layer} is not on its metal"


def count_instances(layout: db.Layout, cell: db.Cell, prefixes: tuple) -> dict:
    """Count flattened instances of cells by name prefix."""
    counts = {prefix: 0 for prefix in prefixes}
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        matched = [prefix for prefix in prefixes if child.name.startswith(prefix)]
        if matched:
            counts[matched[0]] += instance.size()
        else:
            for prefix, count in count_instances(layout, child, prefixes).items():
                counts[prefix] += count * instance.size()
    return counts


def test_device_instances_match_the_netlist(layout, netlist_devices):
    counts = count_instances(layout, top_cell(layout), ("rppd", "cmim"))
    print(f"layout: {counts}, netlist: {dict(netlist_devices)}")
    assert netlist_devices["rppd"] > 0 and netlist_devices["cap_cmim"] > 0
    assert counts["rppd"] == netlist_devices["rppd"]
    assert counts["cmim"] == netlist_devices["cap_cmim"]


def test_every_shape_is_on_the_grid(layout):
    grid = round(GRID_NM * 1e-3 / layout.dbu)
    assert grid >= 1 and abs(grid * layout.dbu - GRID_NM * 1e-3) < 1e-12
    top = top_cell(layout)
    checked = 0
    off_grid = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape, transformation = shapes.shape(), shapes.trans()
            # Skip kit device texts, because the rppd PCell centres them off the grid
            if shape.is_text() and shapes.cell_index() != top.cell_index():
                shapes.next()
                continue
            if shape.is_text():
                points = [transformation * shape.text_pos]
            else:
                points = list(shape.polygon.transformed(transformation).each_point_hull())
            checked += 1
            for point in points:
                if point.x % grid or point.y % grid:
                    off_grid.append((str(info), point.x * layout.dbu, point.y * layout.dbu))
            shapes.next()
    print(f"layout: {checked} shapes checked on the {GRID_NM} nm grid")
    assert checked > 0
    assert not off_grid, f"{len(off_grid)} points off the grid, first {off_grid[:5]}"


def test_missing_record_fails(tmp_path):
    assert_refused(draw, tmp_path / "absent.json", tmp_path / "polyphase.gds")


def test_garbled_record_fails(tmp_path):
    assert_refused(draw, CASES / "not_json.json", tmp_path / "polyphase.gds")


@pytest.mark.parametrize("key, value", [("dummies_per_end", 3), ("branch_columns", 6), ("dummy_rows_per_stage", 2)])
def test_record_with_another_floorplan_fails(tmp_path, sizing_record, key, value):
    assert json.loads(sizing_record.read_text())["floorplan"][key] != value
    record = changed_record(sizing_record, tmp_path, key, lambda record: record["floorplan"].update({key: value}))
    assert_refused(draw, record, tmp_path / "polyphase.gds", "floorplan")


def test_units_that_do_not_fill_the_columns_fail(tmp_path, sizing_record):
    record = changed_record(
        sizing_record, tmp_path, "three_units", lambda record: record["geometry"].update(units_per_branch=3)
    )
    assert_refused(draw, record, tmp_path / "polyphase.gds", "columns")
