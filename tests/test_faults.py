"""Planted faults."""

import subprocess

import pytest

from conftest import ROOT

FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_is_listed_in_the_sign_off():
    configuration = (ROOT / "signoff" / "vector_modulator.toml").read_text()
    for fault in FAULTS:
        print(f"checking that {fault.name} is planted")
        assert f'patch = "tests/faults/{fault.name}"' in configuration


@pytest.mark.parametrize("fault", FAULTS, ids=[fault.stem for fault in FAULTS])
def test_fault_says_what_it_is_and_applies(fault):
    # Check the header, then apply the patch to the tree without changing it
    assert fault.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "--dry-run", "--silent", "-p1", "-i", str(fault)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
