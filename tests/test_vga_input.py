"""Gilbert-cell VGA input admittance."""

import json
from pathlib import Path

import pytest

from vilma.sizing import vga, vga_input
from vilma.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "netlist" / "gilbert_vga_input.json"
LIMITS = ROOT / "signoff" / "vector_modulator.limits.toml"
SPEC = ROOT / "specs" / "c_band.toml"


@pytest.fixture(scope="module")
def figure(tmp_path_factory, vga_record, vga_netlist) -> dict:
    """Run the cell's input deck on the fresh netlist."""
    output = tmp_path_factory.mktemp("vga_input") / "gilbert_vga_input.json"
    print(f"vga input: running {vga_netlist}")
    assert vga_input.main(["--netlist", str(vga_netlist), "--record", str(vga_record), "--output", str(output)]) == 0
    return json.loads(output.read_text())


def test_fresh_figure_equals_the_committed_one(figure):
    committed = json.loads(COMMITTED.read_text())
    for key in ("conductance_s", "resistance_ohm", "capacitance_f", "frequency_hz", "corner", "generator"):
        assert figure[key] == committed[key], key


# Compare the cell's figure with the sizing's own deck of the lower pair under its steering devices
def test_figure_against_the_sizing_deck(tmp_path, figure, vga_record):
    record = json.loads(vga_record.read_text())
    choice = vga.Choice(**record["choice"])
    corners = [context for context in vga.contexts(LIMITS) if context.corner.name == "tt"]
    admittances = vga.input_admittances(choice, vga.Levels(), load_spec(SPEC), corners, tmp_path)
    conductance, capacitance = admittances[("tt", choice.degeneration_units)]
    print(f"vga input: cell {figure['conductance_s'] * 1e3:.4f} mS, {figure['capacitance_f'] * 1e15:.1f} fF; "
          f"sizing deck {conductance * 1e3:.4f} mS, {capacitance * 1e15:.1f} fF")
    assert figure["capacitance_f"] == pytest.approx(capacitance, rel=0.1)
    assert figure["conductance_s"] == pytest.approx(conductance, rel=0.25)


@pytest.mark.parametrize("case", ["missing_netlist", "netlist_without_cell", "missing_record", "garbled_record"])
def test_unreadable_input_fails(tmp_path, vga_record, vga_netlist, case, capsys):
    netlist, record = vga_netlist, vga_record
    if case == "missing_netlist":
        netlist = tmp_path / "absent.spice"
    elif case == "netlist_without_cell":
        netlist = tmp_path / "other.spice"
        netlist.write_text(".subckt other a b\nR1 a b 1\n.ends\n")
    elif case == "missing_record":
        record = tmp_path / "absent.json"
    else:
        record = tmp_path / "garbled.json"
        record.write_text("{levels")
    output = tmp_path / "figure.json"
    assert vga_input.main(["--netlist", str(netlist), "--record", str(record), "--output", str(output)]) == 2
    assert not output.exists()
    assert "vga input:" in capsys.readouterr().err
