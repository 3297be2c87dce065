"""Output cell sizing."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from conftest import PYTHON, run_tool
from vilma import kit
from vilma.sizing import modulator, output

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vector_modulator.limits.toml"

FREQUENCY_HZ = 5.5e9
OMEGA = 2 * math.pi * FREQUENCY_HZ

# A node like the sizing's at tt: loads, sense, bleed and collectors, and its wiring
NODE = output.Node("tt", 1.8e-3, 70e-15, 1.2e-3, 137e-15, 50e-15)
TYPICAL = kit.PassiveCorner("tt", 260.0, 1.5e-15, 27.0)


def nodal_loss_db(node: complex, coupling_f: float, plate_f: float) -> float:
    """Solve the node and the port as a two-node network driven by 1 A, against the node on the port."""
    series = 1 / (kit.CMIM_SERIES_OHM + 1 / (1j * OMEGA * coupling_f))
    matrix = np.array([[node + series, -series], [-series, series + 1 / 50 + 1j * OMEGA * plate_f]])
    port = np.linalg.solve(matrix, np.array([1.0, 0.0]))[1]
    direct = 1 / (node + 1 / 50)
    return 20 * math.log10(abs(direct) / abs(port))


def test_plate_capacitance_by_hand():
    # Take a 70 um MIM: its Metal5 plate is 71.2 um square
    area = 71.2 ** 2 * 7.136e-18
    perimeter = 4 * 71.2 * 27.527e-18
    print(f"plate of a 70 um MIM: {area * 1e15:.2f} fF of area and {perimeter * 1e15:.2f} fF of edge")
    assert output.plate_capacitance_f(70.0) == pytest.approx(area + perimeter, rel=1e-9)
    assert output.plate_capacitance_f(70.0) == pytest.approx(44.02e-15, abs=0.01e-15)


def test_coupling_loss_against_a_nodal_solution():
    node = NODE.admittance(FREQUENCY_HZ)
    coupling = kit.cmim_capacitance(60e-6, 60e-6, 1.5e-15)
    plate = output.plate_capacitance_f(60.0)
    hand = nodal_loss_db(node, coupling, plate)
    found = output.coupling_loss_db(node, coupling, plate, FREQUENCY_HZ)
    print(f"coupling {coupling * 1e12:.3f} pF with {plate * 1e15:.1f} fF of plate: {found:.4f} dB, nodal solution {hand:.4f} dB")
    assert found == pytest.approx(hand, rel=1e-6)
    # Expect about 0.42 dB, mostly from the series reactance that the capacitive node sees
    assert found == pytest.approx(0.422, abs=0.005)


def test_coupling_loss_of_a_resistive_node_by_hand():
    # Take a resistive node and no plate: the port sees 50 ohm in series with the reactance
    node = 1 / 300 + 0j
    coupling = 2e-12
    series = kit.CMIM_SERIES_OHM + 1 / (1j * OMEGA * coupling)
    coupled = 50 / (series + 50) / (node + 1 / (series + 50))
    hand = 20 * math.log10(abs(1 / (node + 1 / 50)) / abs(coupled))
    found = output.coupling_loss_db(node, coupling, 0.0, FREQUENCY_HZ)
    print(f"2 pF on a 300 ohm node: {found:.4f} dB against {hand:.4f} dB by hand")
    assert found == pytest.approx(hand, rel=1e-9)
    assert found == pytest.approx(nodal_loss_db(node, coupling, 0.0), rel=1e-6)


def test_coupling_loss_of_a_huge_capacitor_is_the_series_resistance():
    # Take a huge capacitor without plate: only the kit's 55 mohm stays in series with the port
    node = NODE.admittance(FREQUENCY_HZ)
    series = kit.CMIM_SERIES_OHM
    coupled = 50 / (series + 50) / (node + 1 / (series + 50))
    hand = 20 * math.log10(abs(1 / (node + 1 / 50)) / abs(coupled))
    found = output.coupling_loss_db(node, 1e-6, 0.0, FREQUENCY_HZ)
    print(f"1 uF without plate: {found:.6f} dB, the series resistance alone {hand:.6f} dB")
    # Allow for the 29 uohm reactance of 1 uF
    assert found == pytest.approx(hand, abs=1e-5)
    assert 0.001 < found < 0.004


def test_plate_capacitance_moves_the_minimum():
    passives = {"tt": TYPICAL}
    without = output.candidate_losses([NODE], passives, area_f_per_um2=0.0, perimeter_f_per_um=0.0)
    magic = output.candidate_losses([NODE], passives)
    heavy = output.candidate_losses([NODE], passives, area_f_per_um2=4 * output.PLATE_AREA_F_PER_UM2, perimeter_f_per_um=4 * output.PLATE_PERIMETER_F_PER_UM)
    picks = [output.pick_side(losses) for losses in (without, magic, heavy)]
    print(f"side without plate {picks[0]} um, with Magic's Metal5 figures {picks[1]} um, with four times those {picks[2]} um")
    assert picks[0] == output.LARGEST_SIDE_UM
    assert picks[1] < picks[0]
    assert picks[2] < picks[1]


def test_candidates_stay_within_the_largest_mim():
    assert max(output.COUPLING_SIDES_UM) == output.LARGEST_SIDE_UM == 75.0
    assert output.LARGEST_SIDE_UM ** 2 == 5625.0


@pytest.mark.parametrize("order", [("tt", "sf_split"), ("sf_split", "tt")])
def test_worst_corner_in_both_orders(order):
    values = {"tt": 0.30, "sf_split": 0.45}
    losses = {name: values[name] for name in order}
    print(f"losses in the order {order}: worst {output.worst(losses)}")
    assert output.worst(losses) == ("sf_split", 0.45)


@pytest.mark.parametrize("sides", [(50.0, 60.0), (60.0, 50.0)])
@pytest.mark.parametrize("corners", [("tt", "fs_split"), ("fs_split", "tt")])
def test_side_by_worst_corner_in_both_orders(sides, corners):
    # Expect 60 um: its worst corner loses 0.50 dB against 0.55 dB, though 50 um has the lower typical loss
    table = {50.0: {"tt": 0.35, "fs_split": 0.55}, 60.0: {"tt": 0.40, "fs_split": 0.50}}
    losses = {side: {name: table[side][name] for name in corners} for side in sides}
    print(f"sides {sides}, corners {corners}: pick {output.pick_side(losses)}")
    assert output.pick_side(losses) == 60.0


def test_side_tie_takes_the_smaller():
    losses = {60.0: {"tt": 0.4}, 55.0: {"tt": 0.4}}
    assert output.pick_side(losses) == 55.0


# Stop with exit 2 and write nothing on a missing or garbled record
def run_output(vga_path: Path, destination: Path):
    return run_tool([PYTHON, "-m", "vilma.sizing.output", "--vga", vga_path, "--output", destination])


def test_missing_vga_record_fails(tmp_path):
    destination = tmp_path / "output.json"
    result = run_output(tmp_path / "absent.json", destination)
    assert result.returncode == 2
    assert "cannot read the VGA record" in result.stderr
    assert not destination.exists()


def test_garbled_vga_record_fails(tmp_path):
    garbled = tmp_path / "gilbert_vga.json"
    garbled.write_text('{"load": {"load_ohm": 600}, "bleed": ')
    destination = tmp_path / "output.json"
    result = run_output(garbled, destination)
    assert result.returncode == 2
    assert not destination.exists()


def test_vga_record_without_bleed_admittance_fails(tmp_path, vga_record):
    record = json.loads(vga_record.read_text())
    del record["bleed"]["capacitance_f"]
    changed = tmp_path / "gilbert_vga.json"
    changed.write_text(json.dumps(record))
    destination = tmp_path / "output.json"
    result = run_output(changed, destination)
    assert result.returncode == 2
    assert "capacitance_f" in result.stderr
    assert not destination.exists()


@pytest.fixture(scope="module")
def output_record(tmp_path_factory, vga_record) -> Path:
    path = tmp_path_factory.mktemp("output_sizing") / "output.json"
    result = run_output(vga_record, path)
    assert result.returncode == 0, result.stderr
    return path


def test_record_holds_the_chosen_side(output_record):
    record = json.loads(output_record.read_text())
    side = record["coupling_side_um"]
    rows = {entry["side_um"]: entry["loss_db"] for entry in record["coupling"]["candidates"]}
    worst = {candidate: max(losses.values()) for candidate, losses in rows.items()}
    print(f"chosen {side} um, worst loss per side {worst}")
    assert side <= output.LARGEST_SIDE_UM
    assert worst[side] == min(worst.values())
    assert record["coupling"]["loss_db"] == rows[side]
    couples = [device for device in record["output"]["devices"] if device["name"].startswith("couple_")]
    assert [(device["w"], device["l"]) for device in couples] == [(side, side)] * 2
    assert {device["nets"][1] for device in couples} == {"rfout_p", "rfout_n"}


def test_record_node_against_its_parts(output_record, vga_record):
    # Expect the loads, the sense resistors and a little collector conductance at tt
    record = json.loads(output_record.read_text())
    vga = json.loads(vga_record.read_text())
    tt = next(node for node in record["nodes"] if node["corner"] == "tt")
    load = kit.rppd_resistance(output.LOAD_WIDTH_UM * 1e-6, 8.97e-6, TYPICAL.rppd_sheet_ohm, 27.0)
    sense = kit.rppd_resistance(output.SENSE_WIDTH_UM * 1e-6, output.SENSE_LENGTH_UM * 1e-6, TYPICAL.rppd_sheet_ohm, 27.0)
    hand = 1 / load + 1 / sense
    print(f"tt node: {tt['cell_conductance_s'] * 1e3:.3f} mS against {hand * 1e3:.3f} mS of loads and sense, {tt['cell_capacitance_f'] * 1e15:.1f} fF")
    assert tt["cell_conductance_s"] == pytest.approx(hand, rel=0.05)
    assert tt["cell_conductance_s"] > hand
    # Expect both VGAs' collectors at some tens of fF
    assert 30e-15 < tt["cell_capacitance_f"] < 150e-15
    assert tt["bleed_capacitance_f"] == vga["bleed"]["capacitance_f"]["tt"]
    assert all(node["allotment_f"] == modulator.OUTPUT_NODE_ALLOTMENT_F for node in record["nodes"])
