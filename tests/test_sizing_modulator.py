"""Top-level sizing."""

import cmath
import json
import math
from pathlib import Path

import pytest

from conftest import PYTHON, run_tool
from vilma.sizing import modulator

ROOT = Path(__file__).resolve().parents[1]

RADIUS = 0.9

# A linear tt share curve from 0.03 at 0 V to 0.99 at 1.0 V, every 0.1 V
STEP_V = 0.1
SHARES_TT = [0.03 + 0.096 * index for index in range(11)]


# Map a signal share to its DC share and back, linearly, so that the hand calculation stays short
def to_dc(weight):
    return 0.02 + 0.96 * weight


def to_signal(share):
    return (share - 0.02) / 0.96


# Paths with a phase of their own, a Q path 2 degrees short of quadrature and 5 % strong
IN_PHASE = 0.8 * cmath.exp(1j * math.radians(30.0))
QUADRATURE = 0.84 * cmath.exp(1j * math.radians(118.0))


def hand_voltage(weight: float) -> float:
    """Return the control voltage on the linear curve, or 0 V for a zero weight."""
    if weight == 0:
        return 0.0
    return (to_dc(abs(weight)) - 0.03) / 0.096 * STEP_V


def hand_state(in_weight: float, quadrature_weight: float, si: int, sq: int) -> tuple[float, float]:
    """Return the predicted phase and gain of a state, resolving each path on the I path's axis at 30 degrees."""
    floor = to_signal(SHARES_TT[0])
    parts = []
    for weight, bit, magnitude, angle in ((in_weight, si, 0.8, 0.0), (quadrature_weight, sq, 0.84, 88.0)):
        share = abs(weight) if weight != 0 else floor
        sign = -1 if bit else 1
        parts.append((sign * share * magnitude * math.cos(math.radians(angle)), sign * share * magnitude * math.sin(math.radians(angle))))
    real = parts[0][0] + parts[1][0]
    imaginary = parts[0][1] + parts[1][1]
    return math.degrees(math.atan2(imaginary, real)) % 360.0, 20 * math.log10(math.hypot(real, imaginary))


@pytest.fixture(scope="module")
def rows():
    return modulator.state_table(16, RADIUS, (IN_PHASE, QUADRATURE), to_dc, to_signal, SHARES_TT, STEP_V)


def test_quadrant_bits_of_every_state():
    bits = [modulator.quadrant_bits(state, 16) for state in range(16)]
    print(f"bits by state: {bits}")
    assert bits == [(0, 0)] * 4 + [(1, 0)] * 4 + [(1, 1)] * 4 + [(0, 1)] * 4


# Check states 0, 2, 4 and 9 against the hand calculation
@pytest.mark.parametrize("state, in_weight, quadrature_weight, si, sq", [
    (0, 0.9, 0.0, 0, 0),
    (2, 0.9 * math.cos(math.radians(45.0)), 0.9 * math.sin(math.radians(45.0)), 0, 0),
    # Take the I bit of quadrant 1 at 90 degrees, though the cosine rounds to a positive number
    (4, 0.0, 0.9, 1, 0),
    (9, 0.9 * math.cos(math.radians(202.5)), 0.9 * math.sin(math.radians(202.5)), 1, 1),
])
def test_state_against_hand_calculation(rows, state, in_weight, quadrature_weight, si, sq):
    row = rows[state]
    phase, gain = hand_state(in_weight, quadrature_weight, si, sq)
    print(f"state {state}: {row}; by hand wi {hand_voltage(in_weight):.4f} V, wq {hand_voltage(quadrature_weight):.4f} V, phase {phase:.3f} deg, gain {gain:.3f} dB")
    assert row["state"] == state
    assert row["phase_deg"] == pytest.approx(22.5 * state)
    assert (row["si"], row["sq"]) == (si, sq)
    assert row["wi_v"] == pytest.approx(hand_voltage(in_weight), abs=1e-9)
    assert row["wq_v"] == pytest.approx(hand_voltage(quadrature_weight), abs=1e-9)
    assert row["predicted_phase_deg"] == pytest.approx(phase, abs=1e-6)
    assert row["predicted_gain_db"] == pytest.approx(gain, abs=1e-6)


def test_state_9_in_figures(rows):
    # Expect w_I = -0.8315 and w_Q = -0.3444: 0.8211 V and 0.3340 V on the linear curve, and on the
    # I axis V0 = -0.8315 * 0.8 - 0.3444 * 0.84 * cos 88 = -0.6753, V90 = -0.3444 * 0.84 * sin 88 = -0.2891
    row = rows[9]
    assert (row["si"], row["sq"]) == (1, 1)
    assert row["wi_v"] == pytest.approx(0.8211, abs=1e-4)
    assert row["wq_v"] == pytest.approx(0.3340, abs=1e-4)
    assert row["predicted_phase_deg"] == pytest.approx(203.18, abs=0.01)


def test_one_path_states_carry_the_floor_on_their_quadrant_side(rows):
    # Expect the floor's negative I share at 90 degrees and positive I share at 270 degrees to turn
    # the phase onward from the Q path's 88 and 268 degrees; a reversed I bit would turn it back
    print(f"state 4 {rows[4]['predicted_phase_deg']:.3f} deg, state 12 {rows[12]['predicted_phase_deg']:.3f} deg")
    assert rows[4]["predicted_phase_deg"] > 88.0
    assert rows[12]["predicted_phase_deg"] > 268.0


def test_unreachable_share_names_the_state():
    # Top the curve at 0.85, so that 0.9 (DC 0.884) is out of reach
    shares = [0.03 + 0.082 * index for index in range(11)]
    with pytest.raises(modulator.ModulatorError, match=r"^state 0 \(wi") as caught:
        modulator.state_table(16, RADIUS, (IN_PHASE, QUADRATURE), to_dc, to_signal, shares, STEP_V)
    print(caught.value)


def test_share_under_the_floor_names_the_state():
    # At r = 0.02 state 1's Q weight 0.0077 needs DC 0.0273, under the floor of 0.03
    with pytest.raises(modulator.ModulatorError, match=r"^state 1 \(wq") as caught:
        modulator.state_table(16, 0.02, (IN_PHASE, QUADRATURE), to_dc, to_signal, SHARES_TT, STEP_V)
    print(caught.value)


def test_filter_loss_takes_the_weaker_output():
    assert modulator.filter_loss_db(0.25 + 0j, 0.2j) == pytest.approx(-20 * math.log10(0.4))
    assert modulator.filter_loss_db(0.2j, 0.25 + 0j) == pytest.approx(-20 * math.log10(0.4))


def corner(name: str, s21: float) -> modulator.CornerS21:
    return modulator.CornerS21(name, 7000.0, 64e-15, 4.5, 5.5, 0.4, s21)


@pytest.mark.parametrize("order", [("tt", "sf_split"), ("sf_split", "tt")])
def test_weakest_corner_in_both_orders(order):
    values = {"tt": 2.03, "sf_split": 0.82}
    results = [corner(name, values[name]) for name in order]
    assert modulator.weakest(results).corner == "sf_split"


def test_s21_just_past_the_budget_is_a_miss():
    misses = modulator.s21_misses([corner("tt", 0.5), corner("sf_split", 0.49)])
    print(misses)
    assert misses == ["sf_split: S21 0.49 dB < 0.5 dB"]


# Run the sizing on fresh records
def run_modulator(records: dict, destination: Path):
    return run_tool([
        PYTHON, "-m", "vilma.sizing.modulator", "--polyphase", records["polyphase"], "--vga", records["vga"],
        "--output-record", records["output"], "--bias", records["bias"], "--output", destination,
    ], timeout=300)


@pytest.fixture(scope="module")
def records(tmp_path_factory, sizing_record, vga_record, bias_record) -> dict:
    path = tmp_path_factory.mktemp("output_sizing") / "output.json"
    result = run_tool([PYTHON, "-m", "vilma.sizing.output", "--vga", vga_record, "--output", path])
    assert result.returncode == 0, result.stderr
    return {"polyphase": sizing_record, "vga": vga_record, "output": path, "bias": bias_record}


@pytest.fixture(scope="module")
def record(tmp_path_factory, records) -> dict:
    path = tmp_path_factory.mktemp("modulator_sizing") / "vector_modulator.json"
    result = run_modulator(records, path)
    assert result.returncode == 0, result.stderr
    assert "Top-level S21" in result.stdout and "from ngspice" in result.stdout and "hand models" in result.stdout
    return json.loads(path.read_text())


@pytest.mark.parametrize("name", ["polyphase", "vga", "output", "bias"])
def test_missing_record_fails(tmp_path, records, name):
    destination = tmp_path / "vector_modulator.json"
    result = run_modulator({**records, name: tmp_path / "absent.json"}, destination)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert not destination.exists()


@pytest.mark.parametrize("name", ["polyphase", "vga", "output", "bias"])
def test_garbled_record_fails(tmp_path, records, name):
    garbled = tmp_path / f"{name}.json"
    garbled.write_text('{"generator": ')
    destination = tmp_path / "vector_modulator.json"
    result = run_modulator({**records, name: garbled}, destination)
    assert result.returncode == 2
    assert "is not JSON" in result.stderr
    assert not destination.exists()


def test_output_record_of_another_allotment_fails(tmp_path, records):
    changed = json.loads(Path(records["output"]).read_text())
    for node in changed["nodes"]:
        node["allotment_f"] = 20e-15
    path = tmp_path / "output.json"
    path.write_text(json.dumps(changed))
    destination = tmp_path / "vector_modulator.json"
    result = run_modulator({**records, "output": path}, destination)
    assert result.returncode == 2
    assert "allotment" in result.stderr
    assert not destination.exists()


def test_unreachable_share_stops_the_sizing(tmp_path, records):
    # Cut the tt curve at 0.8, under the DC share of r = 0.9
    changed = json.loads(Path(records["bias"]).read_text())
    changed["control_law"]["shares_tt"] = [share for share in changed["control_law"]["shares_tt"] if share < 0.8]
    path = tmp_path / "bias.json"
    path.write_text(json.dumps(changed))
    destination = tmp_path / "vector_modulator.json"
    result = run_modulator({**records, "bias": path}, destination)
    assert result.returncode == 2
    assert "state 0" in result.stderr and "cannot reach" in result.stderr
    assert not destination.exists()


def test_record_s21_adds_its_parts(record):
    for entry in record["corners"]:
        print(entry)
        assert entry["s21_db"] == pytest.approx(entry["vga_gain_db"] - entry["filter_loss_db"] - entry["coupling_loss_db"], abs=1e-9)
    assert [entry["corner"] for entry in record["corners"]] == ["tt", "slow_cold", "fast_hot", "sf_split", "fs_split"]
    assert record["misses"] == [f"{entry['corner']}: S21 {entry['s21_db']:.2f} dB < 0.5 dB" for entry in record["corners"] if entry["s21_db"] < 0.5]


def test_record_holds_the_allotments(record):
    assert record["allotments"] == {"output_node_f": modulator.OUTPUT_NODE_ALLOTMENT_F, "filter_output_f": modulator.FILTER_OUTPUT_ALLOTMENT_F}


def test_record_table_columns_and_bits(record):
    columns = ["state", "phase_deg", "si", "sq", "wi_v", "wq_v", "predicted_phase_deg", "predicted_gain_db"]
    states = record["states"]
    assert [row["state"] for row in states] == list(range(16))
    for row in states:
        assert list(row) == columns
        assert 0.0 <= row["wi_v"] <= 1.0 and 0.0 <= row["wq_v"] <= 1.0
        assert (row["si"], row["sq"]) == modulator.quadrant_bits(row["state"], 16)
    # Expect the one-path states to set the other path to 0 V, and mirrored states to share their voltages
    assert [states[state]["wq_v"] for state in (0, 8)] == [0.0, 0.0]
    assert [states[state]["wi_v"] for state in (4, 12)] == [0.0, 0.0]
    assert states[1]["wi_v"] == pytest.approx(states[3]["wq_v"]) and states[1]["wq_v"] == pytest.approx(states[3]["wi_v"])
    assert states[1]["wi_v"] > states[1]["wq_v"]


def test_record_prediction_near_its_targets(record):
    # Expect the filter's quadrature error of about a degree and the floor's share to keep each state within 3 degrees
    for row in record["states"]:
        error = (row["predicted_phase_deg"] - row["phase_deg"] + 180.0) % 360.0 - 180.0
        assert abs(error) < 3.0, row
    gains = [row["predicted_gain_db"] for row in record["states"]]
    tt = next(entry for entry in record["corners"] if entry["corner"] == "tt")
    print(f"predicted gains {min(gains):.2f} to {max(gains):.2f} dB, tt S21 {tt['s21_db']:.2f} dB")
    assert gains[0] == pytest.approx(tt["s21_db"], abs=0.05)


def test_allotments_cost_what_the_review_measured(record):
    # Expect the hand models near the review's 0.057 and 0.30 dB per 10 fF on the extracted cells at sf_split
    sensitivity = record["sensitivity_db_per_10ff"]
    print(f"per 10 fF at {sensitivity['corner']}: output node {sensitivity['output_node']:.3f} dB, filter output {sensitivity['filter_output']:.3f} dB")
    assert sensitivity["corner"] == "sf_split"
    assert 0.03 < sensitivity["output_node"] < 0.09
    assert 0.2 < sensitivity["filter_output"] < 0.4
