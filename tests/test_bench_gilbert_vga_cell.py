"""Gilbert-cell VGA cell bench tests."""

import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from vilma import simulate

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
SCRIPT = ROOT / "benches" / "gilbert_vga_cell.py"
SCHEMATIC = ROOT / "netlist" / "gilbert_vga.spice"
PORTS = ["in_p", "in_n", "tail_p", "tail_n", "quad_p", "quad_n", "dump", "cascode", "out_p", "out_n", "gnd"]
FIGURES = ("gain_db", "sign_difference_db", "dump_rejection_db", "vce_max_v", "tail_headroom_v", "output_dc_change_pct")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Supply, output common mode and the bench's coupling at 5.5 GHz
VDD = 3.3
OUTPUT_V = VDD - 0.6
OMEGA = 2 * math.pi * 5.5e9
COUPLING_F = 5e-12

# Stub cell: inner nodes and DC current per output at full steering
NODES = {"tail_p": 0.85, "tail_n": 0.85, "collector_p": 1.75, "collector_n": 1.75, "dump_node": 2.25, "tail_p__label5xt6": 1.3}
FULL_A = 3e-3

# Stub transistors, each held off with its base on its emitter: (line, VCE)
SMALL_TRANSISTORS = [
    ("Xlower_p collector_p tail_p tail_p gnd npn13G2 Nx=8 Ny=1 m=1", 1.75 - 0.85),
    ("x12 dump_node collector_p collector_p gnd npn13g2 nx=1", 2.25 - 1.75),
]
LARGEST = ("Xlargest out_n tail_p__label5xt6 tail_p__label5xt6 gnd npn13G2 Nx=2", OUTPUT_V - 1.3)

# Rows that sign-off will judge
LIMITS = {
    "gain_db": ("min", 5.5),
    "sign_difference_db": ("max", 0.2),
    "dump_rejection_db": ("min", 30.0),
    "vce_max_v": ("max", 1.45),
    "tail_headroom_v": ("min", 0.35),
    "output_dc_change_pct": ("max", 2.0),
}


def stub(positive=0.04, negative=0.04, leak=4e-5, nodes=None, extra=(0.0, 0.0), transistors=None) -> str:
    """Return a cell whose outputs sink a transconductance current that depends on the high quad line.

    A quad line over dump adds its transconductance, positive for quad_p and negative for quad_n;
    leak stays at every state. Each output also sinks FULL_A, and its extra current at zero share,
    where both quad lines sit under dump. The inner nodes are held at known voltages.
    """
    nodes = {**NODES, **(nodes or {})}
    transistors = [line for line, _ in SMALL_TRANSISTORS] + [LARGEST[0]] if transistors is None else transistors
    drive = "(v(in_p) - v(in_n))"
    positive_on = "(v(quad_p) > v(dump) ? 1 : 0)"
    negative_on = "(v(quad_n) > v(dump) ? 1 : 0)"
    zero = f"(1 - {positive_on}) * (1 - {negative_on})"
    signal = f"{drive} * ({positive!r} * {positive_on} - {negative!r} * {negative_on} + {leak!r}) / 2"
    lines = [f".subckt gilbert_vga {' '.join(PORTS)}"]
    lines += [f"V{name} {name} gnd {value!r}" for name, value in nodes.items()]
    lines += [
        f"Bsignal_p out_p gnd I = {FULL_A!r} + {extra[0]!r} * {zero} + {signal}",
        f"Bsignal_n out_n gnd I = {FULL_A!r} + {extra[1]!r} * {zero} - {signal}",
    ]
    lines += transistors
    lines.append(".ends gilbert_vga")
    return "\n".join(lines) + "\n"


def side_impedance(record: dict) -> complex:
    """Return the bench's load on one output side by hand."""
    load = record["load"]
    port = load["port_ohm"] + 1 / (1j * OMEGA * COUPLING_F)
    admittance = 1 / load["load_ohm"] + load["bleed_conductance_s"] + 1j * OMEGA * load["bleed_capacitance_f"] + 1 / port
    return 1 / admittance


def gain_db(transconductance: float, record: dict) -> float:
    """Return the differential gain of a transconductance into the bench load."""
    return 20 * math.log10(transconductance * abs(side_impedance(record)))


def run_bench(folder: Path, record: Path, netlist: str | Path | None, header: bool = True, drop: str | None = None):
    """Run the bench as sign-off does and return its exit code, output and figures."""
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    if header:
        header_path.write_text(f"* tt\n{simulate.model_lines()}\n.param vdd={VDD}\n")
    if isinstance(netlist, str):
        netlist_path = folder / "cells.spice"
        netlist_path.write_text(netlist)
    else:
        netlist_path = netlist
    variables = {
        **os.environ,
        "SIGNOFF_DIR": str(folder / "run"),
        "SIGNOFF_HEADER": str(header_path),
        "SIGNOFF_NETLIST": str(netlist_path),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": str(VDD),
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "",
    }
    if drop:
        variables.pop(drop)
    (folder / "run").mkdir(exist_ok=True)
    command = [str(PYTHON), str(SCRIPT), "--record", str(record)]
    print(f"running: {' '.join(command)} with SIGNOFF_NETLIST {variables.get('SIGNOFF_NETLIST')}")
    result = subprocess.run(command, cwd=ROOT, env=variables, capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr, end="")
    printed = {}
    for name, value in FIGURE_LINE.findall(result.stdout):
        printed.setdefault(name, []).append(float(value))
    return result, printed


def figures_of(result, printed) -> dict:
    """Return each figure, which must be printed once, with only figure lines holding ' = '."""
    assert result.returncode == 0, result.stderr
    assert sorted(printed) == sorted(FIGURES)
    assert all(len(values) == 1 for values in printed.values()), printed
    assert all(re.match(r"^\w+ = \S+$", line) for line in result.stdout.splitlines() if " = " in line)
    return {name: values[0] for name, values in printed.items()}


@pytest.fixture(scope="module")
def record(vga_record) -> dict:
    return json.loads(vga_record.read_text())


def test_gain_of_a_known_transconductance(tmp_path, vga_record, record):
    # Keep transistors off the outputs, whose capacitance the hand calculation leaves out
    small = [line for line, _ in SMALL_TRANSISTORS]
    figures = figures_of(*run_bench(tmp_path, vga_record, stub(positive=0.04, negative=0.04, leak=4e-5, transistors=small)))
    expected = gain_db(0.04 + 4e-5, record)
    print(f"gain by hand {expected:.3f} dB, bench {figures['gain_db']:.3f} dB")
    assert figures["gain_db"] == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("positive, negative", [(0.04, 0.036), (0.036, 0.04)])
def test_sign_difference_and_rejection(tmp_path, vga_record, positive, negative):
    leak = 1e-4
    figures = figures_of(*run_bench(tmp_path, vga_record, stub(positive=positive, negative=negative, leak=leak)))
    # Add the leak to the positive sign and take it from the negative
    signs = (positive + leak, negative - leak)
    difference = abs(20 * math.log10(signs[1] / signs[0]))
    rejection = 20 * math.log10(min(signs) / leak)
    print(f"by hand: sign difference {difference:.3f} dB, rejection {rejection:.3f} dB")
    assert figures["sign_difference_db"] == pytest.approx(difference, abs=0.005)
    assert figures["dump_rejection_db"] == pytest.approx(rejection, abs=0.005)


@pytest.mark.parametrize("largest_first", [True, False])
def test_vce_takes_the_largest_instance(tmp_path, vga_record, largest_first):
    small = [line for line, _ in SMALL_TRANSISTORS]
    transistors = [LARGEST[0], *small] if largest_first else [*small, LARGEST[0]]
    result, printed = run_bench(tmp_path, vga_record, stub(transistors=transistors))
    figures = figures_of(result, printed)
    # Allow the millivolts by which the 1 S loop misses the common mode
    assert figures["vce_max_v"] == pytest.approx(LARGEST[1], abs=0.005)
    assert "3 npn13G2 instances read" in result.stdout
    assert "on Xlargest (collector out_n, emitter tail_p__label5xt6)" in result.stdout


@pytest.mark.parametrize("tails", [(0.4, 0.9), (0.9, 0.4)])
def test_tail_headroom_takes_the_lowest_tail(tmp_path, vga_record, tails):
    nodes = {"tail_p": tails[0], "tail_n": tails[1]}
    figures = figures_of(*run_bench(tmp_path, vga_record, stub(nodes=nodes)))
    assert figures["tail_headroom_v"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("extra", [(45e-6, 0.0), (0.0, 45e-6)])
def test_output_dc_change_of_each_side(tmp_path, vga_record, extra):
    figures = figures_of(*run_bench(tmp_path, vga_record, stub(extra=extra)))
    assert figures["output_dc_change_pct"] == pytest.approx(100 * 45e-6 / FULL_A, abs=1e-3)


def past_limit_stubs(record: dict) -> dict:
    """Return a stub just past each row's limit."""
    impedance = abs(side_impedance(record))
    low_gain = 10 ** (5.4 / 20) / impedance
    return {
        "gain_db": stub(positive=low_gain, negative=low_gain, leak=1e-7),
        "sign_difference_db": stub(positive=0.04, negative=0.04 * 10 ** (-0.21 / 20), leak=1e-7),
        "dump_rejection_db": stub(positive=0.04, negative=0.04, leak=0.04 / (10 ** (29.9 / 20) + 1)),
        "vce_max_v": stub(nodes={"tail_p__label5xt6": OUTPUT_V - 1.46}),
        "tail_headroom_v": stub(nodes={"tail_n": 0.34}),
        "output_dc_change_pct": stub(extra=(0.0, FULL_A * 0.021)),
    }


@pytest.mark.parametrize("figure", FIGURES)
def test_stub_past_each_limit_reads_past_it(tmp_path, vga_record, record, figure):
    figures = figures_of(*run_bench(tmp_path, vga_record, past_limit_stubs(record)[figure]))
    kind, limit = LIMITS[figure]
    print(f"{figure}: {figures[figure]:.4f} against {kind} {limit}")
    assert figures[figure] < limit if kind == "min" else figures[figure] > limit


def test_schematic_at_tt(tmp_path, vga_record):
    result, printed = run_bench(tmp_path, vga_record, SCHEMATIC)
    figures = figures_of(result, printed)
    count = sum(1 for line in SCHEMATIC.read_text().lower().splitlines() if line.startswith("x") and "npn13g2" in line.split())
    assert f"{count} npn13G2 instances read" in result.stdout
    for name in FIGURES:
        print(f"schematic at tt: {name} {figures[name]:.4f}")
        assert math.isfinite(figures[name])


def garbled(text: str) -> str:
    return text.replace(".ends gilbert_vga", "")


@pytest.mark.parametrize(
    "case",
    ["netlist unset", "netlist missing", "no ends", "short npn13G2 line", "ports reordered", "no npn13G2", "simulation fails", "record missing", "record without shares"],
)
def test_bad_input_gives_no_figure(tmp_path, vga_record, case):
    record, netlist, drop = vga_record, stub(), None
    if case == "netlist unset":
        drop = "SIGNOFF_NETLIST"
    elif case == "netlist missing":
        netlist = tmp_path / "absent.spice"
    elif case == "no ends":
        netlist = garbled(stub())
    elif case == "short npn13G2 line":
        netlist = stub(transistors=["Xshort out_p cascode npn13G2 Nx=1"])
    elif case == "ports reordered":
        netlist = stub().replace("in_p in_n", "in_n in_p", 1)
    elif case == "no npn13G2":
        netlist = stub(transistors=[])
    elif case == "simulation fails":
        netlist = stub(transistors=[LARGEST[0], "Xunknown out_p cascode dump_node no_such_model"])
    elif case == "record missing":
        record = tmp_path / "absent.json"
    elif case == "record without shares":
        stale = json.loads(vga_record.read_text())
        del stale["shares"]
        record = tmp_path / "stale.json"
        record.write_text(json.dumps(stale))
    result, printed = run_bench(tmp_path, record, netlist, drop=drop)
    assert result.returncode != 0
    assert printed == {}
    assert " = " not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1
