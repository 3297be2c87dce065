"""Polyphase filter sizing."""

import cmath
import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from vilma import kit, simulate
from vilma.sizing import polyphase as pp
from vilma.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vector_modulator.limits.toml"
SPEC = ROOT / "specs" / "c_band.toml"
VGA_INPUT = ROOT / "netlist" / "gilbert_vga_input.json"
FREQUENCY = 5.5e9


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def corners():
    return kit.passive_corners(LIMITS)


@pytest.fixture(scope="module")
def geometry(spec, corners):
    print("sizing: choosing the filter for the default specification")
    load = pp.vga_load(VGA_INPUT, spec.port_impedance_ohm / 2)
    return pp.draw(pp.choose(spec, corners, load), corners[0])


def ideal_load():
    return pp.Load(source_ohm=1e-9, load_capacitance_f=0.0, load_resistance_ohm=1e18, node_capacitance_f=0.0, branch_wiring_ohm=0.0)


def sequence_outputs(values: pp.Values, frequency: float) -> tuple[complex, complex]:
    """Cascade both stages in the sequence domain, unloaded, from an ideal 1 V differential source."""
    omega = 2 * math.pi * frequency
    outputs = [0j] * 4
    # Split the input (a, a, b, b) with a = 0.5, b = -0.5 into its two sequences
    for rotation, weight in ((1j, (1 - 1j) / 2), (-1j, (1 + 1j) / 2)):
        step = rotation  # node k+1 = node k * step

        def two_port(stage):
            conductance = 1 / values.resistance_ohm[stage]
            susceptance = 1j * omega * values.capacitance_f[stage]
            y11 = conductance + susceptance
            y12 = conductance + susceptance * step
            y21 = conductance + susceptance / step
            y22 = conductance + susceptance
            return y11, y12, y21, y22

        y11b, y12b, y21b, y22b = two_port(1)
        input_second = y11b - y12b * y21b / y22b
        _, _, y21a, y22a = two_port(0)
        first = 0.5 * weight * y21a / (y22a + input_second)
        second = first * y21b / y22b
        for k in range(4):
            outputs[k] += second * step**k
    return outputs[0] - outputs[2], outputs[1] - outputs[3]


# Compare the nodal solver with an independent sequence-domain cascade
def test_solver_matches_sequence_cascade():
    values = pp.Values(resistance_ohm=(200.0, 300.0), capacitance_f=(180e-15, 80e-15), coupling_f=1.0, bias_ohm=1e18)
    for frequency in (4e9, FREQUENCY, 7e9):
        in_phase, quadrature = pp.solve(values, ideal_load(), np.array([frequency]))
        expected_i, expected_q = sequence_outputs(values, frequency)
        assert in_phase[0] == pytest.approx(expected_i, rel=1e-6)
        assert quadrature[0] == pytest.approx(expected_q, rel=1e-6)
        # Expect Q to lead I for the positive sequence that the filter passes
        assert cmath.phase(quadrature[0] / in_phase[0]) > 0


def test_resistive_divider_by_hand():
    # No capacitance: each side sees two paths of R1 + R2 + RL behind 50 ohm
    r1, r2, rl = 200.0, 300.0, 1000.0
    values = pp.Values(resistance_ohm=(r1, r2), capacitance_f=(0.0, 0.0), coupling_f=1.0, bias_ohm=1e18)
    load = pp.Load(source_ohm=50.0, load_capacitance_f=0.0, load_resistance_ohm=rl, node_capacitance_f=0.0, branch_wiring_ohm=0.0)
    in_phase, quadrature = pp.solve(values, load, np.array([FREQUENCY]))
    branch = (r1 + r2 + rl) / 2
    node = 0.5 * branch / (50.0 + branch)
    expected = 2 * node * rl / (r1 + r2 + rl)
    assert abs(in_phase[0]) == pytest.approx(expected, rel=1e-9)
    result = pp.figures("hand", in_phase, quadrature)
    assert result.loss_db == pytest.approx(-20 * math.log10(expected / 0.5), abs=1e-9)
    # Q in phase with I reads as 90 degrees late
    assert result.phase_deg == pytest.approx(-90.0, abs=1e-6)
    assert result.amplitude_db == pytest.approx(0.0, abs=1e-9)


# Pick the worst point in either order
@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_the_worst_point(order):
    in_phase = np.array([0.25, 0.5][::order], dtype=complex)
    quadrature = np.array([0.5j, 0.3j * cmath.exp(1j * math.radians(3))][::order])
    result = pp.figures("order", in_phase, quadrature)
    assert result.loss_db == pytest.approx(-20 * math.log10(0.25 / 0.5))
    assert result.amplitude_db == pytest.approx(20 * math.log10(2.0))
    assert result.phase_deg == pytest.approx(3.0)


@pytest.mark.parametrize("smaller", ["in_phase", "quadrature"])
def test_loss_follows_the_smaller_path(smaller):
    small, large = np.array([0.2 + 0j]), np.array([0.4 + 0j])
    in_phase, quadrature = (small, large * 1j) if smaller == "in_phase" else (large, small * 1j)
    result = pp.figures("smaller", in_phase, quadrature)
    assert result.loss_db == pytest.approx(-20 * math.log10(0.2 / 0.5))


def test_phase_wraps_into_half_turn():
    result = pp.figures("wrap", np.array([1 + 0j]), np.array([cmath.exp(1j * math.radians(-100))]))
    assert result.phase_deg == pytest.approx(170.0)


# Report each budget just past its limit
@pytest.mark.parametrize(
    "figures, missed",
    [
        (pp.Figures("edge", 5.0, 0.5, 2.0), []),
        (pp.Figures("edge", 5.001, 0.0, 0.0), ["loss"]),
        (pp.Figures("edge", 1.0, 0.501, 0.0), ["amplitude"]),
        (pp.Figures("edge", 1.0, -0.501, 0.0), ["amplitude"]),
        (pp.Figures("edge", 1.0, 0.0, 2.001), ["phase"]),
        (pp.Figures("edge", 1.0, 0.0, -2.001), ["phase"]),
    ],
)
def test_misses_just_past_each_budget(figures, missed):
    assert [miss.split()[0] for miss in figures.misses()] == missed


def test_design_just_past_the_loss_budget_is_a_miss(spec, corners, geometry):
    # Find the node capacitance that puts the worst corner at the budget
    low, high = 0.0, 200e-15
    for _ in range(40):
        middle = (low + high) / 2
        results = pp.evaluate(geometry, corners, replace(pp.vga_load(VGA_INPUT, 50.0), node_capacitance_f=middle), spec)
        if max(result.loss_db for result in results) > pp.LOSS_BUDGET_DB:
            high = middle
        else:
            low = middle
    print(f"sizing: loss reaches {pp.LOSS_BUDGET_DB} dB at {high * 1e15:.2f} fF per node")
    past = pp.evaluate(geometry, corners, replace(pp.vga_load(VGA_INPUT, 50.0), node_capacitance_f=high * 1.01), spec)
    inside = pp.evaluate(geometry, corners, replace(pp.vga_load(VGA_INPUT, 50.0), node_capacitance_f=low * 0.99), spec)
    assert any("loss" in miss for result in past for miss in result.misses())
    assert "MISS: loss" in pp.table(past)
    assert all(not result.misses() for result in inside)
    assert "MISS" not in pp.table(inside)


def test_rc_spread_by_hand(corners):
    low, high = pp.rc_spread(corners, corners[0])

    # Compute the probe resistor of rc_spread (w 2 um, l 4 um) by hand
    def resistor(sheet, temp):
        delta = temp - 27
        body = sheet * 4 / 2.006 * (1 + 170e-6 * delta + 0.4e-6 * delta**2)
        return body + 35 * (1 - 950e-6 * delta)

    typical = resistor(260, 27) * (150 + 1.6)
    slow = resistor(286, -40) * (165 + 1.6)
    fast = resistor(234, 85) * (135 + 1.6)
    assert high == pytest.approx(slow / typical, rel=1e-6)
    assert low == pytest.approx(fast / typical, rel=1e-6)


def test_default_design_meets_budgets(spec, corners, geometry):
    results = pp.evaluate(geometry, corners, pp.vga_load(VGA_INPUT, 50.0), spec)
    print(pp.table(results))
    assert [result.corner for result in results] == ["tt", "slow_cold", "fast_hot", "sf_split", "fs_split"]
    assert all(not result.misses() for result in results)


# Compare the sizing with an ngspice run of the generated schematic
def test_sizing_against_schematic_in_ngspice(tmp_path, spec, corners, geometry):
    netlist = ROOT / "netlist" / "polyphase.spice"
    bench = (ROOT / "benches" / "polyphase_ac.sp").read_text().split("\n", 1)[1]
    deck = "* sizing check\n" + simulate.model_lines() + f"\n.include {netlist}\n" + bench
    print("ngspice: schematic at tt")
    simulated = simulate.run(deck, tmp_path)
    # Hold the sizing to the bench's load with no wiring, as in the schematic
    bench_load = pp.Load(source_ohm=50.0, load_capacitance_f=63.3e-15, load_resistance_ohm=6.71e3, node_capacitance_f=0.0, branch_wiring_ohm=0.0)
    predicted = pp.evaluate(geometry, corners[:1], bench_load, spec)[0]
    print(f"sizing {predicted}, ngspice {simulated}")
    assert predicted.loss_db == pytest.approx(simulated["loss_db"], abs=0.15)
    assert abs(predicted.phase_deg) == pytest.approx(simulated["iq_phase_deg"], abs=0.05)
    assert abs(predicted.amplitude_db) == pytest.approx(simulated["iq_amplitude_db"], abs=0.01)


# Stop before writing when an input is missing or garbled
def test_main_fails_without_writing(tmp_path, capsys):
    output = tmp_path / "record.json"
    assert pp.main(["--spec", str(tmp_path / "absent.toml"), "--output", str(output)]) == 2
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\n")
    assert pp.main(["--limits", str(garbled), "--output", str(output)]) == 2
    assert not output.exists()
    assert "polyphase sizing:" in capsys.readouterr().err


def test_main_writes_the_record(tmp_path):
    output = tmp_path / "record.json"
    assert pp.main(["--spec", str(SPEC), "--limits", str(LIMITS), "--output", str(output)]) == 0
    record = json.loads(output.read_text())
    assert record["generator"] == "vilma.sizing.polyphase"
    assert record["misses"] == []
    assert len(record["corners"]) == 5


# Take the VGA's input from the figure that an ngspice run of the cell wrote
def test_vga_load_reads_the_committed_figure():
    figure = json.loads(VGA_INPUT.read_text())
    load = pp.vga_load(VGA_INPUT, 50.0)
    assert (load.load_resistance_ohm, load.load_capacitance_f) == (figure["resistance_ohm"], figure["capacitance_f"])
    # Hold the bench's loads to the same figure
    bench = (ROOT / "benches" / "polyphase_ac.sp").read_text()
    resistors = re.findall(r"^Rload_\w+ \S+ vb (\S+)k$", bench, re.M)
    capacitors = re.findall(r"^Cload_\w+ \S+ 0 (\S+)f$", bench, re.M)
    assert len(resistors) == 4 and all(float(value) * 1e3 == pytest.approx(figure["resistance_ohm"]) for value in resistors)
    assert len(capacitors) == 4 and all(float(value) * 1e-15 == pytest.approx(figure["capacitance_f"]) for value in capacitors)


@pytest.mark.parametrize(
    "content, says",
    [
        (None, "No such file"),
        ("{not json", "Expecting"),
        (json.dumps({"generator": "someone else", "resistance_ohm": 1e3, "capacitance_f": 1e-15}), "vilma.sizing.vga_input"),
        (json.dumps({"generator": "vilma.sizing.vga_input", "resistance_ohm": -1e3, "capacitance_f": 1e-15}), "passive"),
        (json.dumps({"generator": "vilma.sizing.vga_input", "capacitance_f": 1e-15}), "resistance_ohm"),
    ],
)
def test_garbled_vga_figure_fails(tmp_path, content, says):
    path = tmp_path / "input.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises((OSError, ValueError, KeyError)) as error:
        pp.vga_load(path, 50.0)
    assert says in str(error.value)


def test_main_fails_without_the_vga_figure(tmp_path, capsys):
    output = tmp_path / "record.json"
    assert pp.main(["--vga-input", str(tmp_path / "absent.json"), "--output", str(output)]) == 2
    assert not output.exists()


# Draw each branch short by its wiring
def test_draw_takes_the_wiring_off_each_branch(corners):
    choice = pp.Choice(stage_resistance_ohm=(200.0, 250.0), pole_hz=(4.4e9, 6.6e9), coupling_f=3e-12)
    plain = pp.draw(choice, corners[0], 0.0)
    short = pp.draw(choice, corners[0], 8.0)
    for stage, target in enumerate(choice.stage_resistance_ohm):
        drawn = kit.rppd_resistance(2e-6, short.resistor_length_um[stage] * 1e-6, 260.0, 27.0) / choice.units_per_branch
        assert drawn + 8.0 == pytest.approx(target, abs=0.3)
        assert short.resistor_length_um[stage] < plain.resistor_length_um[stage]
