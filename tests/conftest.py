"""Shared polyphase fixtures."""

import json
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


def run_tool(command: list, timeout: float = 120) -> subprocess.CompletedProcess:
    """Run a tool from the repository root and echo what it printed."""
    print("running: " + " ".join(str(part) for part in command))
    result = subprocess.run(
        [str(part) for part in command], cwd=ROOT, capture_output=True, text=True, timeout=timeout,
    )
    print(result.stdout + result.stderr, end="")
    return result


@pytest.fixture(scope="session")
def sizing_record(tmp_path_factory) -> Path:
    """Write a fresh sizing record so that no test reads build/."""
    path = tmp_path_factory.mktemp("sizing") / "polyphase.json"
    result = run_tool([PYTHON, "-m", "vilma.sizing.polyphase", "--output", path])
    assert result.returncode == 0, result.stderr
    assert path.is_file()
    return path


@pytest.fixture(scope="session")
def generated_netlist(tmp_path_factory, sizing_record) -> Path:
    """Generate the filter netlist from the fresh record."""
    path = tmp_path_factory.mktemp("netlist") / "polyphase.spice"
    result = run_tool([HDL21_PYTHON, ROOT / "generators" / "polyphase.py", "--record", sizing_record, "--output", path])
    assert result.returncode == 0, result.stderr
    assert path.is_file()
    return path


@pytest.fixture(scope="session")
def netlist_devices(generated_netlist) -> Counter:
    """Count the kit devices of the generated netlist by model."""
    counts = Counter()
    for line in generated_netlist.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            counts.update(token for token in tokens if token in ("rppd", "cap_cmim"))
    return counts


def changed_record(sizing_record: Path, folder: Path, name: str, change) -> Path:
    """Write a copy of the sizing record with one change applied."""
    record = json.loads(sizing_record.read_text())
    change(record)
    path = folder / f"{name}.json"
    path.write_text(json.dumps(record))
    return path


def assert_refused(tool, record: Path, output: Path, says: str | None = None):
    """Run a tool on a record and check that it stops without writing."""
    result = tool(record, output)
    assert result.returncode != 0
    assert not output.exists()
    if says:
        assert says in result.stderr
