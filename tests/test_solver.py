"""KLU against the default solver, and nodesets."""

import functools
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import tt_header
from vilma import simulate

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "netlist"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Import the command benches and the helpers beside them
sys.path.insert(0, str(BENCHES))
import bias_cell  # noqa: E402
import bias_loop  # noqa: E402
import control_cell  # noqa: E402
import gilbert_vga_cell  # noqa: E402
import nodesets  # noqa: E402

VDD = 3.3

# Tolerances, each under the smallest change that the comparison must catch: 0.01 dB on a gain
# and 0.1 % on a current
GAIN_TOLERANCE_DB = 0.002
CURRENT_TOLERANCE = 2e-4
VOLTAGE_TOLERANCE_V = 1e-4
DEGREE_TOLERANCE = 0.01

DIVIDER = "\n".join(
    ["* divider", "V1 top 0 2", "R1 top middle 1k", "R2 middle 0 3k", ".control", "op", "let middle_v = v(middle)", "print middle_v", ".endc", ".end", ""]
)


def compare(name: str, klu: float, default: float, tolerance: float, relative: bool = False):
    """Print both figures and check that they agree within the tolerance."""
    difference = abs(klu - default) / abs(default) if relative else abs(klu - default)
    unit = "relative" if relative else "absolute"
    print(f"{name}: KLU {klu:.9g}, default solver {default:.9g}, {unit} difference {difference:.3g} against {tolerance:g}")
    assert math.isfinite(klu) and math.isfinite(default)
    assert difference < tolerance, f"{name} differs by {difference:.3g} between the solvers"


def logged(folder: Path, name: str) -> list[float]:
    """Return every value that a run's log printed under a name, of which there must be one at least."""
    values = [float(value) for value in re.findall(rf"^{name} = (\S+)$", (folder / simulate.LOG).read_text(), re.M)]
    assert values, f"the run in {folder} printed no {name}"
    return values


# Solver of every run


def test_every_run_uses_klu(tmp_path):
    figures = simulate.run(DIVIDER, tmp_path)
    deck = (tmp_path / simulate.DECK).read_text().splitlines()
    output = (tmp_path / simulate.OUTPUT).read_text()
    print(f"deck begins {deck[:3]}, solver lines {simulate.SOLVER.findall(output)}")
    assert deck[0] == "* divider" and deck[-2:] == [simulate.KLU_OPTION, ".end"]
    assert "Using KLU as Direct Linear Solver" in output
    assert figures == {"middle_v": pytest.approx(1.5)}


def test_the_default_solver_on_request(tmp_path):
    simulate.run(DIVIDER, tmp_path, klu=False)
    output = (tmp_path / simulate.OUTPUT).read_text()
    print(f"solver lines {simulate.SOLVER.findall(output)}")
    assert simulate.KLU_OPTION not in (tmp_path / simulate.DECK).read_text()
    assert "Using SPARSE 1.3 as Direct Linear Solver" in output


def test_the_last_option_overrides_a_header(tmp_path):
    # Include a header that asks for KLU, as sign-off's does, and ask for the default solver
    header = tmp_path / "header.spice"
    header.write_text(f".option seed=1 klu pivrel={simulate.KLU_PIVOT:g}\n")
    deck = DIVIDER.replace("V1 top 0 2", f".include {header}\nV1 top 0 2")
    simulate.run(deck, tmp_path / "run", klu=False)
    output = (tmp_path / "run" / simulate.OUTPUT).read_text()
    print(f"solver lines {simulate.SOLVER.findall(output)}")
    assert set(simulate.SOLVER.findall(output)) == {"SPARSE 1.3"}


def test_a_failed_klu_run_is_repeated_with_the_default_solver(tmp_path, monkeypatch, capsys):
    # Fail the first KLU run as ngspice does on the extracted bias cell's off-state start-up
    calls = []
    original = simulate._run_once

    def once(deck, folder, timeout, klu):
        calls.append(klu)
        if klu:
            raise simulate.SolverError(f"ngspice failed in {folder}: Error: Transient op failed, timestep too small")
        return original(deck, folder, timeout, klu)

    monkeypatch.setattr(simulate, "_run_once", once)
    figures = simulate.run(DIVIDER, tmp_path)
    said = capsys.readouterr().out
    print(said)
    assert calls == [True, False]
    assert "KLU failed" in said and "repeating the run with the default solver" in said
    assert "Using SPARSE 1.3 as Direct Linear Solver" in (tmp_path / simulate.OUTPUT).read_text()
    assert figures == {"middle_v": pytest.approx(1.5)}


def test_a_timeout_is_not_repeated(tmp_path, monkeypatch):
    calls = []

    def once(deck, folder, timeout, klu):
        calls.append(klu)
        raise simulate.SimulationError(f"ngspice did not finish within {timeout:.0f} s in {folder}")

    monkeypatch.setattr(simulate, "_run_once", once)
    with pytest.raises(simulate.SimulationError, match="did not finish"):
        simulate.run(DIVIDER, tmp_path)
    assert calls == [True]


def test_a_run_that_fails_with_both_solvers_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="ngspice failed"):
        simulate.run(DIVIDER.replace("V1 top 0 2", "V1 top 0 2\nX9 top 0 nokit_cell"), tmp_path)


def test_a_deck_with_its_own_options_runs(tmp_path):
    deck = DIVIDER.replace("V1 top 0 2", ".option rshunt=1e12\n.options reltol=1e-4 gmin=1e-13\nV1 top 0 2")
    figures = simulate.run(deck, tmp_path)
    print(f"figures {figures}")
    assert figures["middle_v"] == pytest.approx(1.5, rel=1e-6)
    assert "Using KLU" in (tmp_path / simulate.OUTPUT).read_text()


def test_a_deck_that_asks_for_another_solver_fails(tmp_path):
    # Switch the solver inside the control section, which the option card before .end cannot override
    deck = DIVIDER.replace(".control\nop", ".control\noption sparse\nop")
    with pytest.raises(simulate.SimulationError, match="where KLU was asked") as error:
        simulate.run(deck, tmp_path)
    print(f"refused: {error.value}")


# Deck benches


def deck_of(bench: str, cells: list[str]) -> str:
    """Return a deck bench at tt on the schematic netlists, as sign-off would give it its models and cells."""
    lines = [f"* {bench} at tt", simulate.model_lines(), *[f".include {NETLISTS / (cell + '.spice')}" for cell in cells]]
    return "\n".join(lines) + "\n" + (BENCHES / f"{bench}.sp").read_text()


def both_solvers(deck: str, folder: Path, timeout: float = 120.0) -> dict[bool, Path]:
    """Run a deck with KLU and with the default solver, each in its own folder."""
    folders = {}
    for klu in (True, False):
        folders[klu] = folder / ("klu" if klu else "default")
        print(f"ngspice: running {deck.splitlines()[0]!r} with {'KLU' if klu else 'the default solver'} in {folders[klu]}")
        simulate.run(deck, folders[klu], timeout=timeout, klu=klu)
    return folders


def test_polyphase_ac(tmp_path):
    folders = both_solvers(deck_of("polyphase_ac", ["polyphase"]), tmp_path)
    for name in ("loss_db", "iq_amplitude_db"):
        compare(name, logged(folders[True], name)[0], logged(folders[False], name)[0], GAIN_TOLERANCE_DB)
    compare("iq_phase_deg", logged(folders[True], "iq_phase_deg")[0], logged(folders[False], "iq_phase_deg")[0], DEGREE_TOLERANCE)


def test_gilbert_vga_core(tmp_path):
    folders = both_solvers(deck_of("gilbert_vga_core", ["polyphase", "gilbert_vga"]), tmp_path)
    klu, default = logged(folders[True], "s21_db"), logged(folders[False], "s21_db")
    assert len(klu) == len(default) == 2
    for state, (first, second) in zip((0, 4), zip(klu, default)):
        compare(f"s21_db in state {state}", first, second, GAIN_TOLERANCE_DB)


def test_gilbert_vga_iip3(tmp_path):
    folders = both_solvers(deck_of("gilbert_vga_iip3", ["polyphase", "gilbert_vga"]).replace(".endc", "let points = length(output)\nprint points\n.endc"), tmp_path)
    intercepts = {}
    for klu, folder in folders.items():
        command = [str(PYTHON), str(BENCHES / "iip3_post.py"), "--input-dbm", "-20", "--data", "two_tone.txt", "--folder", str(folder)]
        print(f"running: {' '.join(command)}")
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
        print(result.stdout + result.stderr, end="")
        assert result.returncode == 0, result.stderr
        intercepts[klu] = float(re.search(r"^iip3_dbm = (\S+)$", result.stdout, re.M).group(1))
    compare("iip3_dbm", intercepts[True], intercepts[False], GAIN_TOLERANCE_DB)


# Command benches, each run with KLU and nodesets as under sign-off, and as before both with the default solver


def plain_run(circuit, setup, control, nodes, folder, timeout, label) -> dict:
    """Run a bench deck without nodesets. The default solver garbles the bias loop's AC sweep after nodesets."""
    print(f"{label}: running the bench without nodesets in ngspice in {folder}")
    return simulate.run(nodesets.bench_deck(circuit, control), folder, timeout=timeout)


def run_command_bench(module, arguments: list[str], netlist: Path, folder: Path, klu: bool, monkeypatch, capsys) -> tuple[Path, dict]:
    """Run a command bench in this process as sign-off does and return its run folder and printed figures."""
    folder.mkdir(parents=True)
    run_folder = folder / "run"
    variables = {
        "SIGNOFF_DIR": str(run_folder),
        "SIGNOFF_HEADER": str(tt_header(folder, VDD)),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": str(VDD),
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "",
    }
    with monkeypatch.context() as patch:
        for name, value in variables.items():
            patch.setenv(name, value)
        if not klu:
            patch.setattr(simulate, "run", functools.partial(simulate.run, klu=False))
            patch.setattr(nodesets, "run", plain_run)
        code = module.main(arguments)
    # Echo what the bench printed, which the capture took
    output = capsys.readouterr()
    print(output.out + output.err, end="")
    assert code == 0, output.err
    return run_folder, {name: float(value) for name, value in FIGURE_LINE.findall(output.out)}


def both_command_runs(module, arguments, netlist, folder, monkeypatch, capsys) -> dict:
    runs = {}
    for klu in (True, False):
        print(f"{module.__name__}: running with {'KLU' if klu else 'the default solver'}")
        runs[klu] = run_command_bench(module, arguments, netlist, folder / ("klu" if klu else "default"), klu, monkeypatch, capsys)
    return runs


def test_gilbert_vga_cell(tmp_path, vga_record, monkeypatch, capsys):
    runs = both_command_runs(gilbert_vga_cell, ["--record", str(vga_record)], NETLISTS / "gilbert_vga.spice", tmp_path, monkeypatch, capsys)
    compare("gain_db", runs[True][1]["gain_db"], runs[False][1]["gain_db"], GAIN_TOLERANCE_DB)
    name = "current_p_full_positive"
    compare(name, logged(runs[True][0], name)[0], logged(runs[False][0], name)[0], CURRENT_TOLERANCE, relative=True)


def test_bias_cell(tmp_path, bias_record, vga_record, monkeypatch, capsys):
    arguments = ["--record", str(bias_record), "--vga-record", str(vga_record)]
    runs = both_command_runs(bias_cell, arguments, NETLISTS / "bias.spice", tmp_path, monkeypatch, capsys)
    name = "reference_operating"
    compare(name, logged(runs[True][0], name)[0], logged(runs[False][0], name)[0], CURRENT_TOLERANCE, relative=True)


def test_bias_loop(tmp_path, bias_record, vga_record, monkeypatch, capsys):
    arguments = ["--record", str(bias_record), "--vga-record", str(vga_record)]
    runs = both_command_runs(bias_loop, arguments, NETLISTS / "bias.spice", tmp_path, monkeypatch, capsys)
    compare("cm_loop_gain_db", runs[True][1]["cm_loop_gain_db"], runs[False][1]["cm_loop_gain_db"], GAIN_TOLERANCE_DB)
    compare("cm_phase_margin_deg", runs[True][1]["cm_phase_margin_deg"], runs[False][1]["cm_phase_margin_deg"], DEGREE_TOLERANCE)
    compare("output_p", logged(runs[True][0], "output_p")[0], logged(runs[False][0], "output_p")[0], VOLTAGE_TOLERANCE_V)


def test_control_cell(tmp_path, bias_record, vga_record, monkeypatch, capsys):
    arguments = ["--record", str(bias_record), "--vga-record", str(vga_record)]
    runs = both_command_runs(control_cell, arguments, NETLISTS / "control.spice", tmp_path, monkeypatch, capsys)
    # Compare the share at full scale, a ratio of two currents
    compare("share_high", runs[True][1]["share_high"], runs[False][1]["share_high"], CURRENT_TOLERANCE, relative=True)
    name = "positive_share_10"
    compare(name, logged(runs[True][0] / "corner", name)[0], logged(runs[False][0] / "corner", name)[0], CURRENT_TOLERANCE, relative=True)


# Nodesets

CELL_PORTS = {"a": "bench_a", "b": "bench_b", "gnd": "0"}


def write_cell(folder: Path, body: list[str]) -> Path:
    path = folder / "cell.spice"
    path.write_text("\n".join([".subckt cell a b gnd", *body, ".ends cell", ""]))
    return path


def test_named_nets_leave_out_pieces_ground_and_resistor_only_nets(tmp_path):
    path = write_cell(tmp_path, [
        "X1 a middle gnd rppd w=0.5u l=20u",
        "X2 middle b__piece1 gnd rppd w=0.5u l=20u",
        "R3 b__piece1 b 10",
        "X4 b inner gnd gnd npn13G2 Nx=1",
        "C5 inner 0 1f",
        "Vheld held gnd 1",
    ])
    nodes = nodesets.named_nets(path, "cell", CELL_PORTS, "xdut")
    print(f"nodes {nodes}")
    # Leave out a and middle, which only rppd reach, and held, which only a source reaches
    assert nodes == ["bench_b", "xdut.inner"]


@pytest.mark.parametrize("line", ["Q1 a b", "Xshort a", "Wswitch a b vcontrol model"])
def test_unreadable_line_is_refused(tmp_path, line):
    with pytest.raises(nodesets.BenchError) as error:
        nodesets.named_nets(write_cell(tmp_path, [line]), "cell", CELL_PORTS, "xdut")
    print(f"refused: {error.value}")


def divider_circuit(cell: Path) -> list[str]:
    """Return a bench circuit of a divider cell of two rppd and one resistor."""
    return ["* divider bench", simulate.model_lines(), f".include {cell}", "Vsupply bench_a 0 2", "Rload bench_b 0 10k", "Xdut bench_a bench_b 0 cell"]


def test_nodesets_hold_under_klu(tmp_path):
    cell = write_cell(tmp_path, ["X1 a middle gnd rppd w=0.5u l=20u", "X2 middle b gnd rppd w=0.5u l=20u", "R3 b inner 1k", "R4 inner gnd 1k"])
    nodes = nodesets.named_nets(cell, "cell", CELL_PORTS, "xdut")
    control = ["op", "let output_v = v(bench_b)", "print output_v"]
    figures = nodesets.run(divider_circuit(cell), [], control, nodes, tmp_path / "run", 60, "divider")
    deck = (tmp_path / "run" / simulate.DECK).read_text()
    print(f"nodes {nodes}, figures {figures}")
    assert ".nodeset v(xdut.inner)=" in deck and "xdut.middle" not in deck
    assert 0 < figures["output_v"] < 2


def test_failed_first_operating_point_fails(tmp_path):
    cell = write_cell(tmp_path, ["X1 a b gnd no_such_device", "R2 b gnd 1k"])
    nodes = nodesets.named_nets(cell, "cell", CELL_PORTS, "xdut")
    with pytest.raises(simulate.SimulationError) as error:
        nodesets.run(divider_circuit(cell), [], ["op", "print v(bench_b)"], nodes, tmp_path / "run", 60, "divider")
    print(f"refused: {error.value}")
    # Never run the bench deck after a failed first operating point
    assert not (tmp_path / "run" / simulate.DECK).exists()
