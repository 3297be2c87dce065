"""Layout checks: shields of the I and Q routes."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import PYTHON, ROOT, run_tool

sys.path.insert(0, str(ROOT / "layout"))
from check import SHIELD_SPACE  # noqa: E402
from draw import Drawing  # noqa: E402

CHECKER = ROOT / "layout" / "check.py"

# Metal5 route and shield width, and the space between them
WIDTH = 0.4
SPACE = 1.0
# Shield centre line from the route's centre line
OFFSET = WIDTH + SPACE
# TopMetal1 route and shield width and space
TOP_WIDTH = 2.0
TOP_OFFSET = TOP_WIDTH + 2.0


def instance(drawing: Drawing, name: str, left: float, bottom: float, right: float, top: float):
    """Place a cell whose bounding box is the given box."""
    cell = drawing.layout.create_cell(name)
    cell.shapes(drawing.layer("Metal1")).insert(db.DBox(0.0, 0.0, right - left, top - bottom))
    drawing.place(cell, left, bottom)


def polyline(drawing: Drawing, metal: str, points: list, width: float):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        drawing.wire(metal, x0, y0, x1, y1, width)


def straight(path: Path, north=SPACE, south=SPACE, gap=None, between=None, beyond=None, label="i_p",
             shield_end=65.0, north_label=True, strap=False) -> Path:
    """Draw i_p from a filter box to a VGA box on Metal5 with a gnd shield on each side."""
    drawing = Drawing("vector_modulator")
    instance(drawing, "filter", 0.0, 0.0, 20.0, 20.0)
    instance(drawing, "vga", 60.0, 0.0, 80.0, 20.0)
    drawing.wire("Metal5", 15.0, 10.0, 65.0, 10.0, WIDTH)
    if label:
        drawing.label(label, "Metal5", 40.0, 10.0)
    for space, sign, labelled in ((north, 1, north_label), (south, -1, True)):
        if space is None:
            continue
        y = 10.0 + sign * (WIDTH + space)
        pieces = [(15.0, gap[0]), (gap[1], shield_end)] if gap and sign > 0 else [(15.0, shield_end)]
        # Label each piece, so that a gap leaves both parts on gnd
        for x0, x1 in pieces:
            drawing.box("Metal5", x0, y - WIDTH / 2, x1, y + WIDTH / 2)
            if labelled:
                drawing.label("gnd", "Metal5", x0 + 1.0, y)
    # Draw another line between the route and its north shield, or beyond that shield
    for name, y in ((between, 10.0 + OFFSET / 2), (beyond, 10.0 + 2 * OFFSET)):
        if name is not None:
            drawing.box("Metal5", 30.0, y - 0.1, 35.0, y + 0.1)
            if name:
                drawing.label(name, "Metal5", 32.0, y)
    if strap:
        drawing.box("Metal5", 30.0, 10.0, 30.4, 10.0 + OFFSET)
    drawing.write(str(path))
    return path


def corner(path: Path, inner_corner=True) -> Path:
    """Draw i_p turning north from the filter box into a VGA box above, with shields inside and outside the turn."""
    drawing = Drawing("vector_modulator")
    instance(drawing, "filter", 0.0, 0.0, 20.0, 20.0)
    instance(drawing, "vga", 30.0, 45.0, 50.0, 65.0)
    polyline(drawing, "Metal5", [(15.0, 10.0), (40.0, 10.0), (40.0, 50.0)], WIDTH)
    drawing.label("i_p", "Metal5", 30.0, 10.0)
    outer = [(15.0, 10.0 - OFFSET), (40.0 + OFFSET, 10.0 - OFFSET), (40.0 + OFFSET, 50.0)]
    inner = [(15.0, 10.0 + OFFSET), (40.0 - OFFSET, 10.0 + OFFSET), (40.0 - OFFSET, 50.0)]
    polyline(drawing, "Metal5", outer, WIDTH)
    if inner_corner:
        polyline(drawing, "Metal5", inner, WIDTH)
    else:
        # Leave out a 2 um square round the inner shield's corner
        drawing.wire("Metal5", 15.0, inner[0][1], inner[1][0] - 1.0, inner[0][1], WIDTH)
        drawing.wire("Metal5", inner[1][0], inner[1][1] + 1.0, inner[2][0], inner[2][1], WIDTH)
        drawing.label("gnd", "Metal5", inner[2][0], 40.0)
    drawing.label("gnd", "Metal5", 16.0, outer[0][1])
    drawing.label("gnd", "Metal5", 16.0, inner[0][1])
    drawing.write(str(path))
    return path


def layer_change(path: Path, top_south=True) -> Path:
    """Draw i_p on Metal5 from the filter box to a TopVia1, then on TopMetal1 into the VGA box, shielded on each layer."""
    drawing = Drawing("vector_modulator")
    instance(drawing, "filter", 0.0, 0.0, 20.0, 20.0)
    instance(drawing, "vga", 60.0, 0.0, 80.0, 20.0)
    drawing.wire("Metal5", 15.0, 10.0, 40.0, 10.0, WIDTH)
    drawing.via(40.0, 10.0, "Metal5", "TopMetal1")
    drawing.wire("TopMetal1", 40.0, 10.0, 65.0, 10.0, TOP_WIDTH)
    drawing.label("i_p", "Metal5", 30.0, 10.0)
    # Run the Metal5 shields past the via landing
    for sign in (1, -1):
        drawing.wire("Metal5", 15.0, 10.0 + sign * OFFSET, 40.8, 10.0 + sign * OFFSET, WIDTH)
        drawing.label("gnd", "Metal5", 16.0, 10.0 + sign * OFFSET)
    # Tie the north TopMetal1 shield to the north Metal5 shield through a strap and a TopVia1
    drawing.wire("Metal5", 38.0, 10.0 + OFFSET, 38.0, 10.0 + TOP_OFFSET, WIDTH)
    drawing.via(38.0, 10.0 + TOP_OFFSET, "Metal5", "TopMetal1")
    drawing.wire("TopMetal1", 38.0, 10.0 + TOP_OFFSET, 65.0, 10.0 + TOP_OFFSET, TOP_WIDTH)
    if top_south:
        drawing.wire("TopMetal1", 38.0, 10.0 - TOP_OFFSET, 65.0, 10.0 - TOP_OFFSET, TOP_WIDTH)
        drawing.label("gnd", "TopMetal1", 50.0, 10.0 - TOP_OFFSET)
    drawing.write(str(path))
    return path


def check(gds: Path, nets: str = "i_p"):
    return run_tool([PYTHON, CHECKER, "--gds", gds, "--shields", nets])


def assert_passes(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert "shield i_p: pass, both sides shielded" in result.stdout
    assert result.stdout.splitlines()[-1] == "check: pass, mim and shields"


def assert_fails(result, says: str):
    assert result.returncode == 1, result.stdout + result.stderr
    assert says in result.stdout
    assert "shields: fail" in result.stdout
    assert result.stdout.splitlines()[-1] == "check: fail in shields"


def test_straight_route_passes(tmp_path):
    print("shields: straight Metal5 route with a shield 1 um off each side")
    result = check(straight(tmp_path / "straight.gds"))
    assert_passes(result)
    # Expect both 40 um sides between the boxes read, and nothing inside the boxes
    assert "both sides shielded along 80.00 um of side on Metal5" in result.stdout


@pytest.mark.parametrize("side", ["north", "south"])
def test_missing_shield_fails(tmp_path, side):
    print(f"shields: straight route without its {side} shield")
    result = check(straight(tmp_path / "missing.gds", **{side: None}))
    y = "10.20" if side == "north" else "9.80"
    assert_fails(result, f"shield i_p: Metal5 {side} side not shielded from (20.00, {y}) to (60.00, {y}) um, "
                         "40.00 um: no gnd within 3.00 um")
    assert "shield i_p: fail, not shielded along 40.00 um of its sides" in result.stdout


def test_gap_in_shield_fails(tmp_path):
    print("shields: 0.5 um gap in the north shield")
    result = check(straight(tmp_path / "gap.gds", gap=(40.0, 40.5)))
    assert_fails(result, "shield i_p: Metal5 north side not shielded from (40.00, 10.20) to (40.50, 10.20) um, "
                         "0.50 um: a gap in the shield")


@pytest.mark.parametrize("space, passes", [(SHIELD_SPACE, True), (SHIELD_SPACE + 0.005, False)])
def test_shield_at_the_limit(tmp_path, space, passes):
    print(f"shields: north shield {space:.3f} um off the route, limit {SHIELD_SPACE} um")
    result = check(straight(tmp_path / "far.gds", north=space))
    if passes:
        assert_passes(result)
    else:
        assert_fails(result, f"north side not shielded from (20.00, 10.20) to (60.00, 10.20) um, 40.00 um: "
                             f"no gnd within 3.00 um, the nearest is {space:.2f} um out")


def test_unlabelled_net_fails(tmp_path):
    print("shields: route drawn without its i_p label")
    result = check(straight(tmp_path / "unlabelled.gds", label=None))
    assert_fails(result, "shield i_p: net not found")
    assert "shields: fail, i_p net not found" in result.stdout


def test_label_off_metal_fails(tmp_path):
    print("shields: i_p label on Metal5 away from every shape")
    gds = straight(tmp_path / "stray.gds", label="q_p")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    top.shapes(layout.layer(67, 25)).insert(db.DText("i_p", db.DTrans(db.DVector(40.0, 30.0))))
    layout.write(str(gds))
    result = check(gds)
    assert_fails(result, "shield i_p: its label at (40.00, 30.00) um on Metal5 lies on no Metal5 shape")
    assert "shield i_p: net not found" in result.stdout


@pytest.mark.parametrize("name, says", [("q_p", "q_p"), ("", "a shape that no label names")])
def test_other_net_between_fails(tmp_path, name, says):
    print(f"shields: {says} between the route and its north shield")
    result = check(straight(tmp_path / "between.gds", between=name))
    assert_fails(result, f"shield i_p: Metal5 north side not shielded from (30.00, 10.20) to (35.00, 10.20) um, "
                         f"5.00 um: {says} comes before any gnd, 0.40 um out")


def test_other_net_beyond_shield_passes(tmp_path):
    print("shields: q_p beyond the north shield, still within 3 um of the route")
    assert_passes(check(straight(tmp_path / "beyond.gds", beyond="q_p")))


def test_unlabelled_shield_fails(tmp_path):
    print("shields: north shield that joins no gnd label")
    result = check(straight(tmp_path / "floating.gds", north_label=False))
    assert_fails(result, "north side not shielded from (20.00, 10.20) to (60.00, 10.20) um, 40.00 um: "
                         "a shape that no label names comes before any gnd, 1.00 um out")


@pytest.mark.parametrize("x, passes", [(17.0, True), (40.0, False)])
def test_slanted_edge(tmp_path, x, passes):
    where = "inside the filter box" if passes else "between the boxes"
    print(f"shields: a triangle with a 45 degree edge on the route {where}")
    gds = straight(tmp_path / "slanted.gds")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    triangle = db.DPolygon([db.DPoint(x, 10.2), db.DPoint(x + 0.5, 10.2), db.DPoint(x, 10.7)])
    top.shapes(layout.layer(67, 0)).insert(triangle)
    layout.write(str(gds))
    result = check(gds)
    if passes:
        assert_passes(result)
    else:
        assert_fails(result, "shield i_p: Metal5 edge from (40.00, 10.70) to (40.50, 10.20) um is neither horizontal nor vertical")
        assert "shields: fail, i_p has an edge neither horizontal nor vertical" in result.stdout


def test_route_joined_to_gnd_fails(tmp_path):
    print("shields: Metal5 strap from the route to its north shield")
    result = check(straight(tmp_path / "joined.gds", strap=True))
    assert_fails(result, "shield i_p: fail, joined to gnd by top-cell metal")


@pytest.mark.parametrize("shield_end, passes", [(60.0, True), (59.5, False)])
def test_route_inside_instance_box_is_exempt(tmp_path, shield_end, passes):
    print(f"shields: shields end at x {shield_end} um, the VGA box begins at 60 um, the route runs 5 um into it")
    result = check(straight(tmp_path / "box.gds", shield_end=shield_end))
    if passes:
        assert_passes(result)
    else:
        assert_fails(result, "north side not shielded from (59.50, 10.20) to (60.00, 10.20) um, 0.50 um: no gnd within")


def test_route_wholly_inside_boxes_fails(tmp_path):
    print("shields: route and shields wholly inside two abutting instance boxes")
    drawing = Drawing("vector_modulator")
    instance(drawing, "filter", 0.0, 0.0, 40.0, 20.0)
    instance(drawing, "vga", 40.0, 0.0, 80.0, 20.0)
    drawing.wire("Metal5", 15.0, 10.0, 65.0, 10.0, WIDTH)
    drawing.label("i_p", "Metal5", 40.0, 10.0)
    drawing.write(str(tmp_path / "inside.gds"))
    result = check(tmp_path / "inside.gds")
    assert_fails(result, "shield i_p: fail, no side outside the instances, so no shield was checked")


def test_corner_route_passes(tmp_path):
    print("shields: route turning north, with shields inside and outside the turn")
    assert_passes(check(corner(tmp_path / "corner.gds")))


def test_corner_without_inner_shield_corner_fails(tmp_path):
    print("shields: inner shield's corner left out over 1 um each way")
    result = check(corner(tmp_path / "corner_gap.gds", inner_corner=False))
    # Expect the stretches that see neither shield piece straight out
    assert_fails(result, "shield i_p: Metal5 north side not shielded from (37.80, 10.20) to (38.40, 10.20) um, "
                         "0.60 um: a gap in the shield")
    assert "shield i_p: Metal5 west side not shielded from (39.80, 11.60) to (39.80, 12.20) um" in result.stdout


def test_layer_change_passes(tmp_path):
    print("shields: route from Metal5 to TopMetal1 through a TopVia1, shielded on each layer")
    result = check(layer_change(tmp_path / "via.gds"))
    assert_passes(result)
    assert "route of 1 polygon on Metal5, 1 polygon on TopMetal1" in result.stdout


def test_layer_change_without_top_shield_fails(tmp_path):
    print("shields: the TopMetal1 part without its south shield")
    result = check(layer_change(tmp_path / "via_open.gds", top_south=False))
    assert_fails(result, "shield i_p: TopMetal1 south side not shielded from (39.00, 9.00) to (60.00, 9.00) um, "
                         "21.00 um: no gnd within 3.00 um")


def test_each_net_gets_a_verdict(tmp_path):
    print("shields: i_p shielded, q_p not drawn")
    result = check(straight(tmp_path / "two.gds"), "i_p,q_p")
    assert "shield i_p: pass" in result.stdout
    assert_fails(result, "shield q_p: net not found")
    assert "shields: fail, q_p net not found" in result.stdout


def unreadable(folder: Path) -> dict:
    """Return (GDS, --shields, reason) for each input that can't be read."""
    gds = straight(folder / "good.gds")
    text = folder / "text.gds"
    text.write_text("this is a text file, not a layout\n")
    garbled = folder / "garbled.gds"
    garbled.write_bytes(gds.read_bytes()[:len(gds.read_bytes()) // 2])
    return {
        "missing": (folder / "missing.gds", "i_p", "no GDS file"),
        "text": (text, "i_p", "is not a GDS stream file"),
        "garbled": (garbled, "i_p", "cannot read GDS"),
        "empty_list": (gds, "", "--shields names no net"),
        "blank_name": (gds, "i_p,,q_p", "give net names separated by commas"),
        "repeated_name": (gds, "i_p,i_p", "--shields names i_p twice"),
        "ground": (gds, "gnd", "--shields names gnd"),
    }


@pytest.mark.parametrize("case", ["missing", "text", "garbled", "empty_list", "blank_name", "repeated_name", "ground"])
def test_unreadable_input_fails(tmp_path, case):
    gds, nets, reason = unreadable(tmp_path)[case]
    print(f"shields: {case.replace('_', ' ')}")
    result = check(gds, nets)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("check: ") and reason in lines[0]
