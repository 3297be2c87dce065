"""Bias and control sizing."""

import json
import math
from collections import Counter

import pytest

from conftest import PYTHON, run_tool
from vilma import kit
from vilma.sizing import bias
from vilma.sizing.vga import contexts

LIMITS = bias.Path(__file__).resolve().parents[1] / "signoff" / "vector_modulator.limits.toml"


def read(path):
    return json.loads(path.read_text())


def test_record_meets_budgets(bias_record):
    record = read(bias_record)
    print("checking the supply and share per corner")
    supplies = {entry["corner"]: entry["supply_ma"] for entry in record["corners"]}
    assert set(supplies) == {"tt", "slow_cold", "fast_hot", "sf_split", "fs_split"}
    assert supplies["tt"] <= bias.SUPPLY_TYPICAL_MA
    assert max(supplies.values()) <= bias.SUPPLY_CORNER_MA
    for entry in record["corners"]:
        assert entry["share_low"] <= 0.01 and entry["share_high"] >= 0.97, entry
        assert entry["least_spacing_v"] >= 0.4, entry


@pytest.mark.xfail(strict=True, reason="listed miss vilma:miss:bias_sizing_share_deviation: four repeated replicas run at an eighth of the quad's density")
def test_record_meets_the_share_deviation_budget(bias_record):
    record = read(bias_record)
    print(f"share deviation {record['share_deviation']:.4f} against {bias.SHARE_DEVIATION}, misses {record['misses']}")
    assert record["share_deviation"] <= bias.SHARE_DEVIATION
    assert record["misses"] == []


def test_supply_against_hand_sum(bias_record, vga_record):
    # Add the tails, the unit branches and the converters by hand at tt
    record, vga = read(bias_record), read(vga_record)
    unit = record["unit_current_a"]
    path = next(entry["path_current_ma"] for entry in vga["corners"] if entry["corner"] == "tt") * 1e-3
    devices = record["bias"]["devices"]
    # Count every unit PMOS fed from the reference gate and the two core branches
    feeds = sum(1 for device in devices if device["kind"] == "sg13_hv_pmos" and device["nets"][1] == "ref_gate")
    sinks = sum(device["w"] / bias.UNIT_NMOS["w"] for device in devices if device["nets"][1] == "sink_gate" and device["kind"] == "sg13_hv_nmos" and device["name"] != "sink_diode")
    replica = 2 * record["replica_current_a"]
    converter = 2 * record["replica_current_a"] * 3 / record["control_scale"]
    hand = 2 * path + (feeds + sinks) * unit + replica + converter
    tt = next(entry["supply_ma"] for entry in record["corners"] if entry["corner"] == "tt")
    print(f"hand sum {hand * 1e3:.2f} mA against the sizing's {tt:.2f} mA")
    assert tt == pytest.approx(hand * 1e3, rel=0.05)


def test_reference_nominal_follows_rppd():
    corners = contexts(LIMITS)
    nominal = bias.nominal_currents(corners, 50e-6)
    assert nominal["tt"] == pytest.approx(50e-6)
    # Check the bcs sheet against the plan's factor of 1.111
    assert nominal["fast_hot"] / nominal["tt"] == pytest.approx(1.111, abs=0.01)
    assert nominal["slow_cold"] < nominal["tt"] < nominal["sf_split"]


def test_deviation_takes_the_worst_corner_in_either_order():
    flat = ([0.0, 0.5, 1.0], [0.5, 0.5, 0.5])
    first = {"tt": flat, "a": ([0.0, 0.52, 1.0], flat[1]), "b": ([0.0, 0.5, 0.97], flat[1])}
    second = {"tt": flat, "b": first["b"], "a": first["a"]}
    assert bias.deviation(first) == pytest.approx(0.03)
    assert bias.deviation(second) == pytest.approx(0.03)


def test_mos_rounds_fingers_to_ten_nanometres():
    device = bias.mos("tail", "sg13_hv_nmos", "d", "g", "s", "b", 459.388, 2.0, 45)
    finger = device["w"] / device["ng"]
    assert finger == pytest.approx(round(finger, 2), abs=1e-9)
    assert abs(device["w"] - 459.388) < 45 * 0.005 + 1e-9


def test_devices_are_unique_and_reach_every_port():
    sizes = bias.Sizes()
    for ports, devices in ((bias.BIAS_PORTS, bias.bias_devices(sizes)), (bias.CONTROL_PORTS, bias.control_devices(sizes))):
        names = Counter(device["name"] for device in devices)
        assert max(names.values()) == 1
        nets = {net for device in devices for net in device["nets"]}
        assert set(ports) <= nets, set(ports) - nets


def test_control_paths_are_alike():
    sizes = bias.Sizes()
    first, second = bias.control_path("i", sizes), bias.control_path("q", sizes)
    assert [(device["kind"], device.get("w"), device.get("l")) for device in first] == [(device["kind"], device.get("w"), device.get("l")) for device in second]


def test_low_voltage_devices_sit_under_vcc_only():
    # Check that every sg13_lv device has its source and bulk on the bleed supply
    low = [device for device in bias.bias_devices(bias.Sizes()) + bias.control_devices(bias.Sizes()) if device["kind"].startswith("sg13_lv")]
    assert low
    assert all(device["nets"][2] == "bleed_supply" and device["nets"][3] == "bleed_supply" for device in low)


def test_spice_line_of_each_kind_and_unknown_kind():
    assert bias.spice_line(bias.npn("q", "c", "b", "e", 2)).endswith("npn13G2 Nx=2")
    assert "rppd w=0.5u l=3.0u" in bias.spice_line(bias.rppd("r", "a", "b", 0.5, 3.0))
    assert "cap_cmim w=10u l=10u" in bias.spice_line(bias.cmim("c", "a", "b", 10))
    with pytest.raises(bias.DeviceError):
        bias.spice_line({"name": "x", "kind": "nokit_device", "nets": []})


def test_missing_vga_record_is_refused(tmp_path):
    result = run_tool([PYTHON, "-m", "vilma.sizing.bias", "--vga", tmp_path / "absent.json", "--output", tmp_path / "bias.json"])
    assert result.returncode == 2
    assert "cannot read the VGA record" in result.stderr
    assert not (tmp_path / "bias.json").exists()


def test_garbled_vga_record_is_refused(tmp_path):
    garbled = tmp_path / "vga.json"
    garbled.write_text(json.dumps({"choice": {"steering_nx": 2}}))
    result = run_tool([PYTHON, "-m", "vilma.sizing.bias", "--vga", garbled, "--output", tmp_path / "bias.json"])
    assert result.returncode == 2
    assert "steering_repeats" in result.stderr


def test_reference_is_flat_over_temperature(bias_record, tmp_path):
    # Rerun the chosen reference over temperature and hold it to a fifth of the row's 5 percent
    record = read(bias_record)
    sizes = bias.Sizes(ctat_length_um=record["sizes"]["ctat_length_um"])
    tt = next(context for context in contexts(LIMITS) if context.corner.name == "tt")
    bias.simulate.run(bias.reference_deck(tt, sizes), tmp_path, 120)
    currents = [abs(float(line.split("=")[1])) for line in (tmp_path / bias.simulate.OUTPUT).read_text().splitlines() if line.strip().startswith("point_current")]
    assert len(currents) == 26
    print(f"unit current from {min(currents) * 1e6:.2f} to {max(currents) * 1e6:.2f} uA")
    assert max(currents) / min(currents) < 1.05
    # Weigh by the rppd's own temperature factor, which the converter's scale shares
    temps = [-40 + 5 * index for index in range(26)]
    flat = [current * kit.rppd_resistance(1e-6, 20e-6, tt.passive.rppd_sheet_ohm, temp) for current, temp in zip(currents, temps)]
    assert max(flat) / min(flat) < 1.01
    assert currents[13] == pytest.approx(record["unit_current_a"], rel=1e-3)
