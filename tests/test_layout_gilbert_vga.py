"""Gilbert-cell VGA layout."""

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

DRAWER = ROOT / "layout" / "gilbert_vga.py"
CASES = ROOT / "tests" / "cases" / "polyphase"
PORTS = ["in_p", "in_n", "tail_p", "tail_n", "quad_p", "quad_n", "dump", "cascode", "out_p", "out_n", "gnd"]

# SG13G2 layers of the rings and emitters
ACTIV, CONT, METAL1, PSD, EMITTER_WINDOW = (1, 0), (6, 0), (8, 0), (14, 0), (33, 0)

# Signal ports that the layout draws on Metal5 for low capacitance, each with its mirror image
MIRRORED_PORTS = [("in_p", "in_n"), ("out_p", "out_n")]
METAL5 = 67


def draw(record: Path, output: Path):
    return run_tool([PYTHON, DRAWER, "--record", record, "--output", output])


def read_gds(path: Path) -> db.Layout:
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def layout(tmp_path_factory, vga_record) -> db.Layout:
    """Draw the VGA from the fresh record and read it back."""
    path = tmp_path_factory.mktemp("gds") / "gilbert_vga.gds"
    result = draw(vga_record, path)
    assert result.returncode == 0, result.stderr
    assert path.is_file()
    return read_gds(path)








def placed_devices(layout: db.Layout) -> list:
    """Return (kind, box) of every kit device placed in the top cell; an npn13G2's kind carries its Nx."""
    emitters = layout.find_layer(*EMITTER_WINDOW)
    devices = []
    for instance in top_cell(layout).each_inst():
        cell = layout.cell(instance.cell_index)
        if cell.name.startswith("npn13G2"):
            # Count the emitter windows of the variant for its Nx
            nx = cell.shapes(emitters).size() if emitters is not None else 0
            kind = ("npn13G2", nx)
        elif cell.name.startswith(("rppd", "cmim")):
            kind = re.match(r"[a-z]+", cell.name).group(0)
        else:
            continue
        for _ in range(instance.size()):
            devices.append((kind, instance.bbox()))
    return devices


def netlist_devices(netlist: Path) -> Counter:
    """Count the kit devices of a netlist, npn13G2 by Nx."""
    counts = Counter()
    for line in netlist.read_text().splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        if "npn13G2" in tokens:
            counts[("npn13G2", int(re.search(r"(?<!\w)Nx=(\d+)", line).group(1)))] += 1
        elif "rppd" in tokens:
            counts["rppd"] += 1
        elif "cap_cmim" in tokens:
            counts["cmim"] += 1
    return counts


def substrate_rings(layout: db.Layout) -> list:
    """Return the holes of the closed, contacted p+ rings: Activ under pSD and Metal1, with Cont on it."""
    material = flat_region(layout, *ACTIV) & flat_region(layout, *PSD) & flat_region(layout, *METAL1)
    contacts = flat_region(layout, *CONT)
    holes = []
    for wall in material.each():
        if wall.holes() and not db.Region(wall).interacting(contacts).is_empty():
            holes += [db.Polygon(list(wall.each_point_hole(number))) for number in range(wall.holes())]
    return sorted(holes, key=lambda hole: hole.bbox().bottom)


def test_top_cell_is_gilbert_vga(layout):
    assert top_cell(layout).name == "gilbert_vga"


def test_labels_are_the_ports_on_metal_text_layers(layout):
    assert_ports_labelled(layout, PORTS)


def test_labels_sit_on_their_metal(layout):
    assert_labels_on_metal(layout)


def test_signal_ports_are_mirrored_on_metal5(layout):
    positions = {text: (layer, position) for text, layer, _, position in port_labels(layout)}
    for right, left in MIRRORED_PORTS:
        (right_layer, right_at), (left_layer, left_at) = positions[right], positions[left]
        print(f"layout: {right} at {right_at} on {right_layer}, {left} at {left_at} on {left_layer}")
        assert right_layer == left_layer == METAL5
        assert right_at.x == -left_at.x and right_at.y == left_at.y


def test_devices_match_the_generated_netlist(layout, vga_netlist):
    drawn = Counter(kind for kind, _ in placed_devices(layout))
    wanted = netlist_devices(vga_netlist)
    print(f"layout: {dict(drawn)}, netlist: {dict(wanted)}")
    assert wanted["rppd"] > 0 and wanted["cmim"] > 0
    assert sum(count for kind, count in wanted.items() if kind[0] == "npn13G2") > 0
    assert drawn == wanted


def test_every_shape_is_on_the_grid(layout):
    assert_on_grid(layout)


def test_the_record_rings_are_drawn(layout, vga_record):
    wanted = json.loads(vga_record.read_text())["rings"]
    holes = substrate_rings(layout)
    transistors = [box for kind, box in placed_devices(layout) if kind[0] == "npn13G2"]
    inside = [sum(1 for box in transistors if (db.Region(box) - db.Region(hole)).is_empty()) for hole in holes]
    print(f"layout: {len(holes)} substrate rings from the bottom up with {inside} transistors; record {wanted}")
    assert len(holes) == len(wanted)
    # Expect the rings bottom up in the record's order, each transistor in exactly one
    assert inside == [ring["transistors"] for ring in wanted]
    assert sum(inside) == len(transistors)


def test_other_sizes_follow_the_record(tmp_path, vga_record):
    def resize(record):
        record["choice"].update(steering_repeats=4, cascode_repeats=6, lower_nx=4)
        record["geometry"].update(degeneration_units=8)
        record["rings"] = [{"name": "lower_pair", "transistors": 2}, {"name": "quad", "transistors": 24}, {"name": "cascode", "transistors": 12}]

    record = changed_record(vga_record, tmp_path, "resized", resize)
    output = tmp_path / "gilbert_vga.gds"
    result = draw(record, output)
    assert result.returncode == 0, result.stderr
    drawn = read_gds(output)
    kinds = Counter(kind for kind, _ in placed_devices(drawn))
    print(f"layout: resized record draws {dict(kinds)}")
    assert kinds == Counter({("npn13G2", 4): 2, ("npn13G2", 2): 24, ("npn13G2", 1): 12, "rppd": 8, "cmim": 4})
    assert len(substrate_rings(drawn)) == 3


def test_missing_record_fails(tmp_path):
    assert_refused(draw, tmp_path / "absent.json", tmp_path / "gilbert_vga.gds")


def test_garbled_record_fails(tmp_path):
    assert_refused(draw, CASES / "not_json.json", tmp_path / "gilbert_vga.gds")


def test_record_without_rings_fails(tmp_path, vga_record):
    record = changed_record(vga_record, tmp_path, "no_rings", lambda record: record.pop("rings"))
    assert_refused(draw, record, tmp_path / "gilbert_vga.gds", "no key")


# Records whose sizes the layout cannot draw, with a word of the reason it gives
UNDRAWABLE = [
    ("odd_steering", lambda record: record["choice"].update(steering_repeats=3), "common-centroid"),
    ("odd_cascodes", lambda record: record["choice"].update(cascode_repeats=5), "even count"),
    ("zero_lower", lambda record: record["choice"].update(lower_nx=0), "positive integer"),
    ("narrow_steering", lambda record: record["choice"].update(steering_nx=1), "steering collector"),
    ("three_lines", lambda record: record["geometry"].update(decoupled_lines=["quad_p", "quad_n", "dump"]), "decoupled lines"),
    ("other_rings", lambda record: record["rings"][1].update(transistors=10), "rings"),
    ("tiny_cap", lambda record: record["geometry"].update(decoupling_side_um=1.0), "minimum"),
]


@pytest.mark.parametrize("name, change, says", UNDRAWABLE, ids=[case[0] for case in UNDRAWABLE])
def test_undrawable_record_fails(tmp_path, vga_record, name, change, says):
    record = changed_record(vga_record, tmp_path, name, change)
    assert_refused(draw, record, tmp_path / "gilbert_vga.gds", says)
