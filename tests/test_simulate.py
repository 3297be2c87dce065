"""ngspice runs through spicelib."""

import time

import pytest

from vilma import kit, simulate

DIVIDER = "\n".join(
    [
        "* resistor divider",
        "V1 top 0 2",
        "R1 top middle 1k",
        "R2 middle 0 3k",
        ".control",
        "op",
        "let middle_v = v(middle)",
        "print middle_v",
        "wrdata divider.txt v(middle)",
        ".endc",
        ".end",
        "",
    ]
)


def run(deck: str, folder, timeout: float = 300.0) -> dict:
    """Run a deck and echo where and what it printed."""
    print(f"ngspice: running {deck.splitlines()[0]!r} in {folder}")
    figures = simulate.run(deck, folder, timeout)
    print(f"ngspice: {figures}")
    return figures


# Run a deck without kit models
def test_divider_prints_its_figure(tmp_path):
    figures = run(DIVIDER, tmp_path)
    assert figures == {"middle_v": pytest.approx(1.5)}
    output = (tmp_path / "run.out").read_text()
    assert "middle_v = 1.500000e+00" in output
    assert "ngspice-45" in output
    # Land the deck's own files in the run folder
    assert (tmp_path / "divider.txt").is_file()
    # Copy the kit's start-up file and hold ngspice to one thread
    startup = (tmp_path / ".spiceinit").read_text()
    assert startup.startswith((kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    assert "set num_threads=1" in startup


# Compare the raw file with the printed figure
def test_raw_vector_matches_the_printed_figure(tmp_path):
    deck = DIVIDER.replace(".control\nop\n", ".op\n.control\nrun\n")
    figures = run(deck, tmp_path)
    raw = simulate.vectors(tmp_path)
    middle = raw.get_wave("v(middle)")
    print(f"raw: traces {raw.get_trace_names()}, v(middle) {middle}")
    assert middle[0] == pytest.approx(figures["middle_v"], rel=1e-6)


def test_control_only_run_has_no_raw_file(tmp_path):
    run(DIVIDER, tmp_path)
    with pytest.raises(simulate.SimulationError, match="no raw file"):
        simulate.vectors(tmp_path)


# Refuse runs that cannot give figures
def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(simulate.SimulationError, match="not on PATH"):
        run(DIVIDER, tmp_path / "run")


def test_unknown_subcircuit_fails(tmp_path):
    deck = DIVIDER.replace("R2 middle 0 3k", "X2 middle 0 nokit_device")
    with pytest.raises(simulate.SimulationError, match="failed") as error:
        run(deck, tmp_path)
    print(f"ngspice: {error.value}")
    assert "unknown subckt" in str(error.value)
    assert "unknown subckt" in (tmp_path / "run.out").read_text()


def test_silent_deck_fails(tmp_path):
    deck = DIVIDER.replace("print middle_v\n", "")
    with pytest.raises(simulate.SimulationError, match="printed no figure"):
        run(deck, tmp_path)


def test_long_run_times_out(tmp_path):
    deck = "\n".join(
        [
            "* long transient",
            "V1 top 0 sin(0 1 1g)",
            "R1 top middle 1k",
            "C1 middle 0 1p",
            ".control",
            "tran 1p 1m",
            "print v(middle)[0]",
            ".endc",
            ".end",
            "",
        ]
    )
    start = time.monotonic()
    with pytest.raises(simulate.SimulationError, match="did not finish within 1 s"):
        run(deck, tmp_path, timeout=1.0)
    elapsed = time.monotonic() - start
    print(f"ngspice: stopped after {elapsed:.1f} s")
    assert elapsed < 10
