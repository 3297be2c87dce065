"""Top-level layout."""

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from conftest import PYTHON, ROOT, run_tool, top_cell

DRAWER = ROOT / "layout" / "vector_modulator.py"
CELLS = ("polyphase", "gilbert_vga", "bias", "control", "output")
PORTS = ["rfin_p", "rfin_n", "rfout_p", "rfout_n", "wi", "wq", "si", "sq", "vcc", "gnd"]
# Route layers, and the tolerance on the length of a pair's two routes in um
ROUTE_WIDTH = {67: 0.4, 126: 1.64}
LENGTH_TOLERANCE = 0.5
# The drawn estimate also counts the via pads and the square ends
DRAWN_TOLERANCE = 3.0


def draw(cells: Path, output: Path):
    return run_tool([PYTHON, DRAWER, "--cells", cells, "--output", output], timeout=300)


@pytest.fixture(scope="module")
def cells() -> Path:
    """Use the cells that make layouts drew; the top level needs all five."""
    folder = ROOT / "build" / "gds"
    missing = [name for name in CELLS if not (folder / f"{name}.gds").is_file()]
    if missing:
        pytest.fail(f"run make layouts first: no GDS of {', '.join(missing)} in {folder}")
    return folder


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, cells) -> tuple:
    """Draw the top level and read it back, with what the drawer printed."""
    path = tmp_path_factory.mktemp("gds") / "vector_modulator.gds"
    result = draw(cells, path)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(path))
    return layout, result.stdout


def top_texts(layout: db.Layout) -> list:
    """Return the top cell's own texts as (name, layer, datatype, x, y)."""
    top = top_cell(layout)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, info.layer, info.datatype, shape.dtext.x, shape.dtext.y))
    return found


def route_pieces(layout: db.Layout, net: str) -> dict:
    """Return a net's route: the top cell's own Metal5 and TopMetal1 pieces joined through TopVia1 to its label."""
    top = top_cell(layout)
    pieces = []
    for layer in (67, 126):
        index = layout.find_layer(layer, 0)
        for polygon in db.Region(top.shapes(index)).merged().each():
            pieces.append((layer, polygon))
    cuts = [polygon.bbox().center() for polygon in db.Region(top.shapes(layout.find_layer(125, 0))).each()]
    # Join pieces of the two layers that one cut lies in
    parent = list(range(len(pieces)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for cut in cuts:
        holders = [index for index, (_, polygon) in enumerate(pieces) if polygon.inside(cut)]
        for index in holders[1:]:
            parent[find(index)] = find(holders[0])
    labels = [(x, y) for name, layer, datatype, x, y in top_texts(layout) if name == net and (layer, datatype) == (67, 25)]
    assert len(labels) == 1, f"{net} has {len(labels)} labels on Metal5"
    seed = db.Point(round(labels[0][0] / layout.dbu), round(labels[0][1] / layout.dbu))
    seeds = [index for index, (layer, polygon) in enumerate(pieces) if layer == 67 and polygon.inside(seed)]
    assert seeds, f"the {net} label is on no top-cell Metal5"
    root = find(seeds[0])
    found = {67: db.Region(), 126: db.Region()}
    for index, (layer, polygon) in enumerate(pieces):
        if find(index) == root:
            found[layer].insert(polygon)
    return found


def drawn_length(layout: db.Layout, net: str) -> float:
    """Estimate a route's length from its area on each layer over that layer's route width."""
    pieces = route_pieces(layout, net)
    area = {layer: region.area() * layout.dbu ** 2 for layer, region in pieces.items()}
    return area[67] / ROUTE_WIDTH[67] + area[126] / ROUTE_WIDTH[126]


def pinned_labels(layout: db.Layout) -> list:
    """Return the top cell's texts that carry a pin box on their metal: the ports, as (name, layer, x, y)."""
    top = top_cell(layout)
    found = []
    for name, layer, datatype, x, y in top_texts(layout):
        pin = layout.find_layer(layer, 2)
        if datatype != 25 or pin is None:
            continue
        point = db.DPoint(x, y).to_itype(layout.dbu)
        if any(shape.bbox().contains(point) for shape in top.shapes(pin).each()):
            found.append((name, layer, x, y))
    return found


def test_every_port_is_labelled_once_in_the_top_cell(drawn):
    layout, _ = drawn
    labels = pinned_labels(layout)
    print(f"port labels: {[(name, layer) for name, layer, _, _ in labels]}")
    assert sorted(name for name, *_ in labels) == sorted(PORTS)


def test_port_labels_sit_on_metal(drawn):
    layout, _ = drawn
    top = top_cell(layout)
    for name, layer, x, y in pinned_labels(layout):
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(layer, 0))).merged()
        probe = db.Region(db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(layout.dbu))
        assert (probe - metal).is_empty(), f"{name} on layer {layer} is not on metal"


def test_net_names_of_the_routes_and_shields_are_texts_without_pins(drawn):
    layout, _ = drawn
    names = [name for name, _, datatype, _, _ in top_texts(layout) if datatype == 25]
    for net in ("i_p", "i_n", "q_p", "q_n"):
        assert names.count(net) == 1
    assert names.count("gnd") > 1
    assert not {net for net, *_ in pinned_labels(layout)} & {"i_p", "i_n", "q_p", "q_n", "out_p", "out_n"}


def test_each_cell_is_placed_once_and_the_vga_twice(drawn):
    layout, _ = drawn
    top = top_cell(layout)
    assert top.name == "vector_modulator"
    counts = {}
    for instance in top.each_inst():
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + instance.size()
    assert counts == {"polyphase": 1, "gilbert_vga": 2, "bias": 1, "control": 1, "output": 1}


def test_iq_routes_of_each_pair_are_equally_long(drawn):
    _, printed = drawn
    lengths = {}
    for line in printed.splitlines():
        words = line.split()
        if len(words) == 6 and words[3] == "route":
            lengths[words[2]] = float(words[4])
    assert set(lengths) == {"i_p", "i_n", "q_p", "q_n"}, printed
    print(f"route lengths: {lengths}")
    assert abs(lengths["i_p"] - lengths["i_n"]) <= LENGTH_TOLERANCE
    assert abs(lengths["q_p"] - lengths["q_n"]) <= LENGTH_TOLERANCE


def test_drawn_iq_routes_of_each_pair_are_equally_long(drawn):
    layout, _ = drawn
    lengths = {net: drawn_length(layout, net) for net in ("i_p", "i_n", "q_p", "q_n")}
    print(f"drawn route lengths: {lengths}")
    assert min(lengths.values()) > 50.0
    assert abs(lengths["i_p"] - lengths["i_n"]) <= DRAWN_TOLERANCE
    assert abs(lengths["q_p"] - lengths["q_n"]) <= DRAWN_TOLERANCE


def test_iq_routes_do_not_touch_each_other(drawn):
    layout, _ = drawn
    regions = {net: route_pieces(layout, net) for net in ("i_p", "i_n", "q_p", "q_n")}
    nets = list(regions)
    for first in nets:
        for second in nets[nets.index(first) + 1:]:
            for layer in (67, 126):
                assert (regions[first][layer] & regions[second][layer]).is_empty(), (first, second, layer)


def test_missing_cell_gds_is_refused_with_exit_2(tmp_path, cells):
    for name in CELLS:
        if name != "output":
            shutil.copy(cells / f"{name}.gds", tmp_path / f"{name}.gds")
    output = tmp_path / "vector_modulator.gds"
    result = draw(tmp_path, output)
    assert result.returncode == 2
    assert not output.exists()
    assert "output" in result.stderr


def test_garbled_cell_gds_is_refused(tmp_path, cells):
    for name in CELLS:
        shutil.copy(cells / f"{name}.gds", tmp_path / f"{name}.gds")
    (tmp_path / "bias.gds").write_bytes(b"not a layout")
    output = tmp_path / "vector_modulator.gds"
    result = draw(tmp_path, output)
    assert result.returncode == 2
    assert not output.exists()
