"""Kit device values."""

import math

import pytest

from vilma import kit, simulate

LIMITS = "signoff/vector_modulator.limits.toml"


# Read corner values from the kit
def test_passive_values_follow_the_kit_corners():
    assert kit.passive_values("typ", "typ") == (260.0, pytest.approx(1.5e-15))
    assert kit.passive_values("bcs", "bcs") == (234.0, pytest.approx(0.9 * 1.5e-15))
    assert kit.passive_values("wcs", "wcs") == (286.0, pytest.approx(1.1 * 1.5e-15))


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.passive_values("nokit", "typ")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.passive_values("typ", "nokit")


def test_missing_and_garbled_corner_files_fail(tmp_path):
    with pytest.raises(kit.KitError, match="not found"):
        kit.passive_values("typ", "typ", tmp_path)
    (tmp_path / "cornerRES.lib").write_text(".LIB res_typ\n.param rsh_rppd = two hundred\n.ENDL res_typ\n")
    (tmp_path / "cornerCAP.lib").write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n")
    with pytest.raises(kit.KitError, match="rsh_rppd"):
        kit.passive_values("typ", "typ", tmp_path)
    (tmp_path / "cornerRES.lib").write_text("* no sections\n")
    with pytest.raises(kit.KitError, match="no .LIB"):
        kit.passive_values("typ", "typ", tmp_path)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.models_dir()


# Read the corners of the specification table
def test_corners_of_the_specification():
    corners = {corner.name: corner for corner in kit.load_corners(LIMITS)}
    assert list(corners) == ["tt", "slow_cold", "fast_hot", "sf_split", "fs_split"]
    assert corners["tt"].res == "typ"
    assert (corners["sf_split"].res, corners["sf_split"].cap) == ("bcs", "wcs")


def test_garbled_limits_fail(tmp_path):
    with pytest.raises(kit.KitError, match="not found"):
        kit.load_corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(kit.KitError, match="not valid TOML"):
        kit.load_corners(garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\n")
    with pytest.raises(kit.KitError, match="temp"):
        kit.load_corners(partial)
    empty = tmp_path / "empty.toml"
    empty.write_text("kind = 'analog'\n")
    with pytest.raises(kit.KitError, match="no \\[\\[corner\\]\\]"):
        kit.load_corners(empty)


# Compare the rppd formula with a hand calculation and with ngspice
def test_rppd_resistance_by_hand():
    # 260 * 3.59 / 2.006 + 2 * 35e-6 / 2e-6
    assert kit.rppd_resistance(2e-6, 3.59e-6, 260.0, 27.0) == pytest.approx(465.30 + 35.0, abs=0.05)


def test_rppd_length_inverts_resistance():
    length = kit.rppd_length(500.0, 2e-6, 260.0)
    assert kit.rppd_resistance(2e-6, length, 260.0, 27.0) == pytest.approx(500.0)
    with pytest.raises(ValueError, match="heads"):
        kit.rppd_length(30.0, 2e-6, 260.0)


def test_cmim_side_inverts_capacitance():
    side = kit.cmim_side(150e-15, 1.5e-15)
    assert kit.cmim_capacitance(side, side, 1.5e-15) == pytest.approx(150e-15)
    # 10 um square: 150 fF of area and 1.6 fF of edge
    assert kit.cmim_capacitance(10e-6, 10e-6, 1.5e-15) == pytest.approx(151.6e-15)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 85.0])
def test_rppd_and_cmim_against_ngspice(tmp_path, temp):
    print(f"ngspice: rppd and cmim at {temp} C")
    deck = "\n".join(
        [
            "* rppd and cmim against the kit",
            simulate.model_lines(temp=temp),
            "Xr a 0 0 rppd w=2u l=3.59u",
            "Vr a 0 dc 0.1",
            "Xc c 0 cap_cmim w=10u l=10u",
            "Vc c 0 dc 0 ac 1",
            ".control",
            "op",
            "let resistance = 0.1 / (-i(Vr))",
            "print resistance",
            "ac lin 1 1g 1g",
            "let capacitance = imag(-i(Vc)) / (2 * pi * 1e9)",
            "print capacitance",
            ".endc",
            ".end",
        ]
    )
    figures = simulate.run(deck, tmp_path)
    assert figures["resistance"] == pytest.approx(kit.rppd_resistance(2e-6, 3.59e-6, 260.0, temp), rel=0.005)
    assert figures["capacitance"] == pytest.approx(kit.cmim_capacitance(10e-6, 10e-6, 1.5e-15), rel=0.005)


def test_simulation_error_is_raised(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.run("* broken\nXr a 0 0 nokit_device\n.end\n", tmp_path)
    with pytest.raises(simulate.SimulationError, match="no figure"):
        simulate.run("* silent\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path / "silent")
