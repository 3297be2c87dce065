"""Row placer layout."""

import json
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from conftest import PYTHON, ROOT, assert_labels_on_metal, assert_ports_labelled, assert_refused, run_tool, top_cell

DRAWER = ROOT / "layout" / "rows.py"
CASES = ROOT / "tests" / "cases" / "rows"

# PCell of each netlist model
PCELLS = {
    "sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmosHV",
    "npn13g2": "npn13G2", "rppd": "rppd", "cap_cmim": "cmim",
}

# Plan of the large case: wide wires for its 4 mA nets and a device order
LARGE_PLAN = {"widths": {"vcc": 4, "gnd": 4, "tail_n": 3, "tail_p": 3}, "order": ["xpair_p", "xpair_n"]}


def draw(netlist: Path, cell: str, output: Path, plan: Path | None = None):
    command = [PYTHON, DRAWER, "--netlist", netlist, "--cell", cell, "--output", output]
    if plan:
        command += ["--plan", plan]
    return run_tool(command)


def read_case(path: Path) -> tuple:
    """Return the ports of a test netlist and its device count by PCell."""
    ports, counts = [], Counter()
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            ports = tokens[2:]
        elif tokens and tokens[0].lower().startswith("x"):
            model = [token for token in tokens if "=" not in token][-1].lower()
            copies = [int(token.split("=")[1]) for token in tokens if token.lower().startswith("m=")]
            counts[PCELLS[model]] += copies[0] if copies else 1
    return ports, counts


def placed_pcells(layout: db.Layout) -> Counter:
    """Count the kit cells placed in the top cell by PCell name."""
    counts = Counter()
    for instance in top_cell(layout).each_inst():
        counts[layout.cell(instance.cell_index).name.split("$")[0]] += instance.size()
    return counts


@pytest.fixture(scope="module", params=["rows_sample", "rows_large"])
def case(request, tmp_path_factory) -> tuple:
    """Draw a test case and read it back with its netlist."""
    cell = request.param
    folder = tmp_path_factory.mktemp(cell)
    plan = None
    if cell == "rows_large":
        plan = folder / "plan.json"
        plan.write_text(json.dumps(LARGE_PLAN))
    netlist = CASES / f"{cell}.spice"
    path = folder / f"{cell}.gds"
    result = draw(netlist, cell, path, plan)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(path))
    return cell, netlist, layout


def test_top_cell_is_the_subcircuit(case):
    cell, _, layout = case
    assert top_cell(layout).name == cell


def test_every_port_is_labelled_on_metal(case):
    _, netlist, layout = case
    ports, _ = read_case(netlist)
    assert_ports_labelled(layout, ports)
    assert_labels_on_metal(layout)


def test_devices_match_the_netlist_by_pcell(case):
    _, netlist, layout = case
    _, expected = read_case(netlist)
    placed = placed_pcells(layout)
    print(f"layout: {dict(placed)}, netlist: {dict(expected)}")
    assert {pcell: placed[pcell] for pcell in PCELLS.values()} == {pcell: expected[pcell] for pcell in PCELLS.values()}


def test_unknown_device_fails(tmp_path):
    assert_refused(lambda netlist, output: draw(netlist, "not_spice", output), CASES / "not_spice.spice",
                   tmp_path / "not_spice.gds", "unknown device")


def test_missing_netlist_fails(tmp_path):
    assert_refused(lambda netlist, output: draw(netlist, "rows_sample", output), tmp_path / "absent.spice",
                   tmp_path / "rows_sample.gds", "cannot read")


def test_missing_subcircuit_fails(tmp_path):
    assert_refused(lambda netlist, output: draw(netlist, "rows_other", output), CASES / "rows_sample.spice",
                   tmp_path / "rows_other.gds", "no .subckt")


def test_nmos_bulk_other_than_gnd_fails(tmp_path):
    text = (CASES / "rows_sample.spice").read_text()
    assert "xinput mid in gnd gnd " in text
    netlist = tmp_path / "floating_bulk.spice"
    netlist.write_text(text.replace("xinput mid in gnd gnd ", "xinput mid in gnd mid "))
    assert_refused(lambda path, output: draw(path, "rows_sample", output), netlist, tmp_path / "rows_sample.gds", "bulk")


def test_bad_parameter_fails(tmp_path):
    text = (CASES / "rows_sample.spice").read_text()
    netlist = tmp_path / "bad_width.spice"
    netlist.write_text(text.replace("w=10u l=1u", "w=ten l=1u"))
    assert_refused(lambda path, output: draw(path, "rows_sample", output), netlist, tmp_path / "rows_sample.gds", "not a number")


@pytest.mark.parametrize("limit", [49.9, 500.1, "wide"])
def test_row_limit_out_of_range_fails(tmp_path, limit):
    plan = tmp_path / "plan.json"
    plan.write_text(json.dumps({"row_limit": limit}))
    result = draw(CASES / "rows_large.spice", "rows_large", tmp_path / "large.gds", plan)
    assert result.returncode != 0
    assert "row_limit" in result.stderr


def test_row_limit_sets_the_width(tmp_path):
    # Draw the committed bias cell at two limits and compare the cell widths
    widths = {}
    for limit in (150, 320):
        plan = tmp_path / f"plan_{limit}.json"
        plan.write_text(json.dumps({"row_limit": limit}))
        output = tmp_path / f"bias_{limit}.gds"
        result = draw(ROOT / "netlist" / "bias.spice", "bias", output, plan)
        assert result.returncode == 0, result.stderr
        layout = db.Layout()
        layout.read(str(output))
        widths[limit] = layout.top_cell().dbbox().width()
    print(f"cell widths by row limit: {widths}")
    assert widths[150] < widths[320]
