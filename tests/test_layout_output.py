"""Output cell layout."""

import json
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from conftest import (
    PYTHON, ROOT, assert_labels_on_metal, assert_on_grid, assert_ports_labelled, assert_refused, changed_record,
    flat_region, port_labels, run_tool, top_cell,
)

DRAWER = ROOT / "layout" / "output.py"
CASES = ROOT / "tests" / "cases" / "polyphase"
PORTS = ["vcc", "gnd", "out_p", "out_n", "rfout_p", "rfout_n", "bleed_gate", "common_mode"]

# PCells of the record's device kinds
PCELLS = {"sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}

# SG13G2 layers: MIM, and the metals that the ports sit on
MIM = (36, 0)
METAL5, TOPMETAL1 = 67, 126
DRAWN = 0


def draw(record: Path, output: Path):
    return run_tool([PYTHON, DRAWER, "--record", record, "--output", output])


def read_gds(path: Path) -> db.Layout:
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def output_record(tmp_path_factory, vga_record) -> Path:
    """Write a fresh output sizing record from the fresh VGA record."""
    path = tmp_path_factory.mktemp("output_sizing") / "output.json"
    result = run_tool([PYTHON, "-m", "vilma.sizing.output", "--vga", vga_record, "--output", path])
    assert result.returncode == 0, result.stderr
    return path


@pytest.fixture(scope="module")
def layout(tmp_path_factory, output_record) -> db.Layout:
    """Draw the output cell from the fresh record and read it back."""
    path = tmp_path_factory.mktemp("gds") / "output.gds"
    result = draw(output_record, path)
    assert result.returncode == 0, result.stderr
    assert path.is_file()
    return read_gds(path)


def placed(layout: db.Layout) -> Counter:
    """Count the kit device instances in the top cell by PCell."""
    counts = Counter()
    for instance in top_cell(layout).each_inst():
        match = re.match(r"(pmos|rppd|cmim)", layout.cell(instance.cell_index).name)
        if match:
            counts[match.group(1)] += instance.size()
    return counts


def mim_sides(layout: db.Layout) -> list:
    """Return the sides of every MIM in um, sorted."""
    region = flat_region(layout, *MIM)
    return sorted(round(polygon.bbox().width() * layout.dbu, 3) for polygon in region.each())


def labels(layout: db.Layout) -> dict:
    return {text: (layer, position.x * layout.dbu, position.y * layout.dbu) for text, layer, _, position in port_labels(layout)}


def test_top_cell_is_output(layout):
    assert top_cell(layout).name == "output"


def test_labels_are_the_ports_on_metal_text_layers(layout):
    assert_ports_labelled(layout, PORTS)


def test_labels_sit_on_their_metal(layout):
    assert_labels_on_metal(layout)


def test_ports_sit_where_the_top_level_meets_them(layout):
    box = top_cell(layout).dbbox()
    at = labels(layout)
    print(f"layout: cell {box}, ports {at}")
    # Expect the outputs at the left edge and the RF ports at the right edge on TopMetal1 or Metal5
    for port in ("out_p", "out_n"):
        assert at[port][0] in (TOPMETAL1, METAL5) and at[port][1] - box.left < 1.0
    for port in ("rfout_p", "rfout_n"):
        assert at[port][0] in (TOPMETAL1, METAL5) and box.right - at[port][1] < 1.0
    # Expect the bias lines at the bottom edge and vcc in the top eighth
    for port in ("bleed_gate", "common_mode"):
        assert at[port][2] - box.bottom < 1.0
    assert at["vcc"][2] > box.top - box.height() / 8


def test_devices_match_the_record(layout, output_record):
    devices = json.loads(output_record.read_text())["output"]["devices"]
    wanted = Counter(PCELLS[device["kind"]] for device in devices)
    drawn = placed(layout)
    print(f"layout: {dict(drawn)}, record: {dict(wanted)}")
    assert wanted["pmos"] == 2 and wanted["rppd"] == 4 and wanted["cmim"] == 4
    assert drawn == wanted


def test_capacitor_sides_come_from_the_record(layout, output_record):
    devices = json.loads(output_record.read_text())["output"]["devices"]
    wanted = sorted(device["w"] for device in devices if device["kind"] == "cap_cmim")
    print(f"layout: MIM sides {mim_sides(layout)}, record {wanted}")
    assert mim_sides(layout) == wanted


def test_a_new_coupling_side_is_drawn(tmp_path, output_record):
    def resize(record):
        for device in record["output"]["devices"]:
            if device["name"].startswith("couple_"):
                device["w"] = device["l"] = 45.0
    record = changed_record(output_record, tmp_path, "coupling_45", resize)
    path = tmp_path / "output.gds"
    result = draw(record, path)
    assert result.returncode == 0, result.stderr
    sides = mim_sides(read_gds(path))
    print(f"layout: MIM sides {sides}")
    assert sides.count(45.0) == 2 and 60.0 not in sides


def unmirrored_layers(layout: db.Layout) -> list:
    """Return the drawn layers whose shapes differ from their mirror image about the centre line."""
    mirror = db.Trans(db.Trans.M0, db.Vector(0, 0))
    layers, checked = [], 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != DRAWN:
            continue
        region = db.Region(top_cell(layout).begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        difference = region ^ region.transformed(mirror)
        print(f"layout: {info} {region.count()} polygons, {difference.count()} without a mirror image")
        if not difference.is_empty():
            layers.append(str(info))
        checked += 1
    assert checked > 10
    return layers


def test_p_and_n_are_mirror_images(layout):
    """Every drawn shape has its mirror image about the centre line, and so has every signal port."""
    assert unmirrored_layers(layout) == []
    at = labels(layout)
    for p, n in (("out_p", "out_n"), ("rfout_p", "rfout_n")):
        assert at[p][0] == at[n][0] and at[p][1] == at[n][1] and at[p][2] == -at[n][2] and at[p][2] > 0


def test_one_unmirrored_shape_is_found(layout):
    copy = db.Layout()
    copy.assign(layout)
    # Widen a 0.1 um piece of Metal1 on the p side only
    top_cell(copy).shapes(copy.layer(8, 0)).insert(db.DBox(5.0, 30.0, 5.1, 30.1))
    assert unmirrored_layers(copy) == ["8/0"]


def test_every_shape_is_on_the_grid(layout):
    assert_on_grid(layout)


def test_missing_record_fails(tmp_path):
    assert_refused(draw, tmp_path / "absent.json", tmp_path / "output.gds", "cannot read")


def test_garbled_record_fails(tmp_path):
    assert_refused(draw, CASES / "not_json.json", tmp_path / "output.gds", "cannot read")


def test_record_without_the_output_table_fails(tmp_path, output_record):
    record = changed_record(output_record, tmp_path, "no_table", lambda record: record.pop("output"))
    assert_refused(draw, record, tmp_path / "output.gds", "no key")


def test_sides_of_unequal_size_fail(tmp_path, output_record):
    def widen(record):
        for device in record["output"]["devices"]:
            if device["name"] == "load_n":
                device["w"] = device["w"] + 1.0
    record = changed_record(output_record, tmp_path, "unequal", widen)
    assert_refused(draw, record, tmp_path / "output.gds", "mirror image")


def test_coupling_plates_the_wrong_way_round_fail(tmp_path, output_record):
    def swap(record):
        for device in record["output"]["devices"]:
            if device["name"] == "couple_p":
                device["nets"] = device["nets"][::-1]
    record = changed_record(output_record, tmp_path, "swapped", swap)
    assert_refused(draw, record, tmp_path / "output.gds", "couple_p")


def test_a_garbled_size_fails(tmp_path, output_record):
    def garble(record):
        for device in record["output"]["devices"]:
            if device["name"] in ("sense_p", "sense_n"):
                device["l"] = "twenty"
    record = changed_record(output_record, tmp_path, "garbled_size", garble)
    assert_refused(draw, record, tmp_path / "output.gds", "positive number")
