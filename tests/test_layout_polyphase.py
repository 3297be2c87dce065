"""Polyphase filter layout."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from conftest import (
    PYTHON, ROOT, assert_labels_on_metal, assert_on_grid, assert_ports_labelled, assert_refused, changed_record, run_tool,
    top_cell,
)

DRAWER = ROOT / "layout" / "polyphase.py"
CASES = ROOT / "tests" / "cases" / "polyphase"
PORTS = ["rfin_p", "rfin_n", "vb", "i_p", "i_n", "q_p", "q_n", "gnd"]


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








def test_top_cell_is_polyphase(layout):
    assert top_cell(layout).name == "polyphase"


def test_labels_are_the_ports_on_metal_text_layers(layout):
    assert_ports_labelled(layout, PORTS)


def test_labels_sit_on_their_metal(layout):
    assert_labels_on_metal(layout)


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
    assert_on_grid(layout)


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
