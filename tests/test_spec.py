"""Specification loader tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from vilma.spec import Spec, SpecError, load_spec

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "specs" / "c_band.toml"
CASES = ROOT / "tests" / "cases" / "spec"


def variant(tmp_path: Path, key: str, text: str) -> Path:
    """Write the good file with one value replaced."""
    lines = GOOD.read_text().splitlines()
    changed = [
        f"{key} = {text}" if line.startswith(f"{key} =") else line for line in lines
    ]
    assert changed != lines, f"no line for {key}"
    path = tmp_path / f"{key}.toml"
    path.write_text("\n".join(changed) + "\n")
    return path


def expect_error(path: Path, key: str) -> str:
    """Load a bad file and check the message."""
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    message = str(caught.value)
    assert str(path) in message
    assert key in message
    assert "\n" not in message
    return message


def run_cli(*arguments: str) -> subprocess.CompletedProcess:
    """Run the module as a command from the repository root."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "vilma.spec", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def test_default_file_loads():
    spec = load_spec(GOOD)
    assert spec == Spec(
        name="c_band",
        centre_frequency_hz=pytest.approx(5.5e9),
        band_low_hz=pytest.approx(5.0e9),
        band_high_hz=pytest.approx(6.0e9),
        states=16,
        supply_v=pytest.approx(3.3),
        supply_low_v=pytest.approx(2.97),
        supply_high_v=pytest.approx(3.63),
        supply_current_a=pytest.approx(16e-3),
        iip3_dbm=pytest.approx(-5.0),
        port_impedance_ohm=pytest.approx(100.0),
        temperature_low_c=pytest.approx(-40.0),
        temperature_high_c=pytest.approx(85.0),
    )
    assert spec.phase_step_deg == 22.5


def test_loading_writes_nothing(tmp_path):
    path = tmp_path / "c_band.toml"
    path.write_text(GOOD.read_text())
    load_spec(str(path))
    assert list(tmp_path.iterdir()) == [path]


@pytest.mark.parametrize("key, text, field, value", [
    ("centre_frequency", '"5500 MHz"', "centre_frequency_hz", 5.5e9),
    ("band_low", '"5000000 kHz"', "band_low_hz", 5.0e9),
    ("supply_low", '"2970 mV"', "supply_low_v", 2.97),
    ("supply_current", '"16000 uA"', "supply_current_a", 16e-3),
    ("port_impedance", '"0.1 kohm"', "port_impedance_ohm", 100.0),
])
def test_prefixes_scale(tmp_path, key, text, field, value):
    spec = load_spec(variant(tmp_path, key, text))
    assert getattr(spec, field) == pytest.approx(value)


def test_missing_file(tmp_path):
    expect_error(tmp_path / "absent.toml", "file not found")


def test_not_toml():
    expect_error(CASES / "not_toml.toml", "not valid TOML")


def test_missing_key():
    expect_error(CASES / "missing_key.toml", "iip3")


def test_unknown_key():
    expect_error(CASES / "unknown_key.toml", "gain")


@pytest.mark.parametrize("key, text", [
    ("name", "5"),
    ("centre_frequency", "5.5"),
    ("supply", "3.3"),
    ("states", "16.0"),
    ("states", "true"),
    ("states", '"16"'),
], ids=["name number", "frequency number", "supply number",
        "states float", "states bool", "states string"])
def test_wrong_type(tmp_path, key, text):
    expect_error(variant(tmp_path, key, text), key)


@pytest.mark.parametrize("key, text", [
    ("centre_frequency", '"five GHz"'),
    ("centre_frequency", '"5.5"'),
    ("supply_current", '"16mA"'),
    ("iip3", '""'),
])
def test_garbled_quantity(tmp_path, key, text):
    expect_error(variant(tmp_path, key, text), key)


@pytest.mark.parametrize("key, text", [
    ("centre_frequency", '"5.5 V"'),
    ("supply", '"3.3 GV"'),
    ("supply_current", '"16 kA"'),
    ("iip3", '"-5 dB"'),
    ("port_impedance", '"100 Mohm"'),
    ("temperature_high", '"85 mdegC"'),
])
def test_wrong_unit(tmp_path, key, text):
    expect_error(variant(tmp_path, key, text), key)


@pytest.mark.parametrize("key, text", [
    ("band_low", '"5.5 GHz"'),
    ("band_high", '"5.5 GHz"'),
    ("supply_low", '"3.3 V"'),
    ("supply_high", '"3.3 V"'),
    ("temperature_low", '"85 degC"'),
    ("states", "2"),
    ("states", "12"),
    ("states", "128"),
    ("supply_current", '"0 mA"'),
    ("port_impedance", '"0 ohm"'),
])
def test_inconsistent_values(tmp_path, key, text):
    message = expect_error(variant(tmp_path, key, text), key)
    assert re.search(r"must be (below|positive|a power of two)", message)


@pytest.mark.parametrize("states, step", [(4, 90.0), (64, 5.625)])
def test_state_limits_load(tmp_path, states, step):
    spec = load_spec(variant(tmp_path, "states", str(states)))
    assert spec.states == states
    assert spec.phase_step_deg == step


def test_cli_error_exits_2():
    result = run_cli(str(CASES / "missing_key.toml"))
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("spec: ")
    assert "iip3" in lines[0]


def test_cli_prints_table():
    result = run_cli()
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()[1:]
    rows = {line.split()[0]: line.split()[1:] for line in lines}
    assert rows["key"] == ["value", "unit"]
    assert rows["centre_frequency"] == ["5.5", "GHz"]
    assert rows["supply_current"] == ["16", "mA"]
    assert rows["port_impedance"] == ["100", "ohm"]
    assert rows["phase_step"] == ["22.5", "deg"]
