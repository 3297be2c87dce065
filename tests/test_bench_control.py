"""Control cell bench tests."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from vilma import kit, simulate

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
SCRIPT = ROOT / "benches" / "control_cell.py"
SCHEMATIC = ROOT / "netlist" / "control.spice"
FIGURES = ("share_low", "share_high", "share_deviation", "share_step_min", "spacing_min_v", "hv_voltage_max_v", "vce_max_v", "share_state2")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Import the bench and the device reader beside it
sys.path.insert(0, str(ROOT / "benches"))
import control_cell  # noqa: E402
import devices  # noqa: E402

VDD = 3.3
STEP_V = 0.05
POINTS = 21

# Rows that sign-off will judge
LIMITS = {
    "share_low": ("max", 0.01),
    "share_high": ("min", 0.97),
    "share_deviation": ("max", 0.02),
    "share_step_min": ("min", 0.001),
    "spacing_min_v": ("min", 0.4),
}


def ramp(low: float = 0.005, high: float = 0.99) -> list[float]:
    """Return a straight share curve over the sweep."""
    return [low + (high - low) * index / (POINTS - 1) for index in range(POINTS)]


def flat(value: float = 0.8) -> list[float]:
    return [value] * POINTS


def both(curve: list[float]) -> dict:
    return {"positive": list(curve), "negative": list(curve)}


def figures(shares=None, typical=None, spacings=None) -> dict:
    """Return the share figures of made-up curves, both signs a plain ramp unless given."""
    shares = shares or both(ramp())
    typical = typical or both(ramp())
    spacings = spacings or both(flat())
    result, notes = control_cell.share_figures(shares, typical, spacings, STEP_V)
    for note in notes:
        print(f"  {note}")
    return result


def test_plain_ramp():
    result = figures()
    assert result["share_low"] == pytest.approx(0.005)
    assert result["share_high"] == pytest.approx(0.99)
    assert result["share_deviation"] == 0
    assert result["share_step_min"] == pytest.approx(0.985 / 20)
    assert result["spacing_min_v"] == pytest.approx(0.8)


def past_limit_curves(figure: str) -> dict:
    """Return curves whose figure lies just past its row's limit, the other figures inside."""
    shares, typical, spacings = both(ramp()), both(ramp()), both(flat())
    if figure == "share_low":
        shares["negative"][0] = 0.0101
    elif figure == "share_high":
        shares["positive"][-1] = typical["positive"][-1] = 0.9699
    elif figure == "share_deviation":
        shares["negative"][7] += 0.0201
        shares["negative"][8] += 0.0201
    elif figure == "share_step_min":
        # Hold the rise to 0.0009 at one point, which the tt curve shares
        shares["positive"][11] = typical["positive"][11] = shares["positive"][10] + 0.0009
    elif figure == "spacing_min_v":
        spacings["positive"][13] = 0.399
    return {"shares": shares, "typical": typical, "spacings": spacings}


@pytest.mark.parametrize("figure", LIMITS)
def test_curves_past_each_limit_read_past_it(figure):
    result = figures(**past_limit_curves(figure))
    expected = {"share_low": 0.0101, "share_high": 0.9699, "share_deviation": 0.0201, "share_step_min": 0.0009, "spacing_min_v": 0.399}
    kind, limit = LIMITS[figure]
    print(f"{figure}: {result[figure]:.5f} against {kind} {limit}")
    assert result[figure] == pytest.approx(expected[figure], abs=1e-9)
    assert result[figure] < limit if kind == "min" else result[figure] > limit
    # Keep every other figure inside its limit
    for other, (other_kind, other_limit) in LIMITS.items():
        if other != figure:
            assert result[other] >= other_limit if other_kind == "min" else result[other] <= other_limit


@pytest.mark.parametrize("sign", ["positive", "negative"])
def test_a_curve_that_falls_once_gives_a_negative_step(sign):
    shares = both(ramp())
    shares[sign][10] = shares[sign][9] - 0.002
    result = figures(shares=shares)
    assert result["share_step_min"] == pytest.approx(-0.002)


@pytest.mark.parametrize("worse", ["positive", "negative"])
def test_each_pick_takes_the_worse_sign(worse):
    better = "negative" if worse == "positive" else "positive"
    shares, typical, spacings = both(ramp()), both(ramp()), both(flat())
    # Make each figure worse on one sign and a little worse on the other
    shares[worse][0], shares[better][0] = 0.008, 0.006
    shares[worse][-1], shares[better][-1] = 0.985, 0.987
    for sign in shares:
        typical[sign][0], typical[sign][-1] = shares[sign][0], shares[sign][-1]
    shares[worse][5] += 0.012
    shares[better][15] += 0.009
    spacings[worse][3], spacings[better][17] = 0.5, 0.6
    result = figures(shares, typical, spacings)
    assert result["share_low"] == pytest.approx(0.008)
    assert result["share_high"] == pytest.approx(0.985)
    assert result["share_deviation"] == pytest.approx(0.012)
    assert result["share_step_min"] == pytest.approx(0.985 / 20 - 0.012)
    assert result["spacing_min_v"] == pytest.approx(0.5)


def test_curves_of_unequal_length_are_refused():
    shares = both(ramp())
    shares["negative"].pop()
    with pytest.raises(simulate.SimulationError):
        figures(shares=shares)


MOS_NETLIST = """\
.subckt control {ports}
xone inner wi gnd gnd sg13_hv_nmos w=1u l=0.45u
xtwo vcc si inner vcc sg13_hv_pmos w=1u l=0.45u
xreplica quad_i_p quad_i_p emitter gnd npn13g2 nx=1
.ends control
"""


@pytest.mark.parametrize("order", ["positive first", "negative first"])
def test_voltage_takes_the_larger_sign(tmp_path, order):
    path = tmp_path / "cell.spice"
    path.write_text(MOS_NETLIST.format(ports=" ".join(control_cell.PORTS)))
    found = control_cell.read_cell(path)
    _, names = devices.print_lines(found, control_cell.INSTANCE, control_cell.BENCH_NETS)
    # Put the inner net at 2.9 V at one sign and 0.2 V at the other, with si on vcc
    values = {
        "positive": {"inner": 2.9, "vcc": 3.3, "wi": 1.0, "si": 3.3, "quad_i_p": 2.5, "emitter": 1.7},
        "negative": {"inner": 0.2, "vcc": 3.3, "wi": 1.0, "si": 3.3, "quad_i_p": 2.5, "emitter": 1.7},
    }
    if order == "negative first":
        values = {"positive": values["negative"], "negative": values["positive"]}
    printed = {f"{sign}_{names[net]}": volts for sign, nets in values.items() for net, volts in nets.items()}
    voltage, _, notes = control_cell.voltage_figure(found, printed)
    print("\n".join(notes))
    # Take vcc over the inner net at 0.2 V, across xtwo
    assert voltage == pytest.approx(3.1)
    assert any("3.1000 V on xtwo" in note for note in notes)


@pytest.mark.parametrize("order", ["positive first", "negative first"])
def test_vce_takes_the_larger_sign(tmp_path, order):
    path = tmp_path / "cell.spice"
    path.write_text(MOS_NETLIST.format(ports=" ".join(control_cell.PORTS)))
    found = control_cell.read_cell(path)
    _, names = devices.print_lines(found, control_cell.INSTANCE, control_cell.BENCH_NETS)
    # Give the replica 1.4501 V at one sign and 0.8 V at the other, just past the row's 1.45 V
    common = {"inner": 1.0, "vcc": 3.3, "wi": 1.0, "si": 3.3, "emitter": 1.0}
    values = {"positive": common | {"quad_i_p": 2.4501}, "negative": common | {"quad_i_p": 1.8}}
    if order == "negative first":
        values = {"positive": values["negative"], "negative": values["positive"]}
    printed = {f"{sign}_{names[net]}": volts for sign, nets in values.items() for net, volts in nets.items()}
    _, vce, notes = control_cell.voltage_figure(found, printed)
    print("\n".join(notes))
    assert vce == pytest.approx(1.4501)
    assert vce > 1.45
    assert any("1.4501 V on xreplica" in note for note in notes)


def test_a_cell_without_npn_is_refused(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join(line for line in MOS_NETLIST.format(ports=" ".join(control_cell.PORTS)).splitlines() if "npn13g2" not in line))
    with pytest.raises(control_cell.BenchError, match="no npn13G2"):
        control_cell.read_cell(path)


def test_state2_voltage_by_hand():
    # Interpolate between the points at 0.65 V and 0.70 V of a made-up curve
    shares = tuple(ramp(0.0, 1.0))
    assert control_cell.control_voltage(shares, STEP_V, 0.675) == pytest.approx(0.675)
    curve = tuple(value ** 2 for value in ramp(0.0, 1.0))
    # Take 0.4 between 0.6 V (0.36) and 0.65 V (0.4225): 0.6 + 0.05 * 0.04 / 0.0625
    assert control_cell.control_voltage(curve, STEP_V, 0.4) == pytest.approx(0.632)


@pytest.mark.parametrize("share", [-0.01, 1.01])
def test_a_share_off_the_curve_is_refused(share):
    with pytest.raises(control_cell.BenchError, match="outside"):
        control_cell.control_voltage(tuple(ramp(0.0, 1.0)), STEP_V, share)


def test_a_curve_that_does_not_rise_is_refused():
    curve = list(ramp(0.0, 1.0))
    curve[5] = curve[4]
    with pytest.raises(control_cell.BenchError, match="does not rise"):
        control_cell.control_voltage(tuple(curve), STEP_V, 0.5)


def test_a_missing_terminal_voltage_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(MOS_NETLIST.format(ports=" ".join(control_cell.PORTS)))
    found = control_cell.read_cell(path)
    with pytest.raises(simulate.SimulationError, match="printed no voltage"):
        control_cell.voltage_figure(found, {})


def made_bias_record() -> dict:
    """Return the part of a bias sizing record that the bench reads."""
    return {
        "levels": {"off_v": 1.7, "replica_v": 1.6},
        "reference": {"current_a": {"tt": 4.76e-05}},
        "control_law": {"full_scale_v": 1.0, "share_full": 0.99, "step_v": 0.05, "shares_tt": ramp()},
    }


def made_vga_record() -> dict:
    """Return the part of a VGA sizing record that the bench reads."""
    return {
        "choice": {"steering_nx": 2, "steering_repeats": 2},
        "corners": [{"corner": "tt", "path_current_ma": 6.0}, {"corner": "slow_cold", "path_current_ma": 5.5}],
        "shares": {"state2": {"dc_share": 0.7}},
    }


def write_records(folder: Path, bias: dict, vga: dict) -> tuple[Path, Path]:
    paths = folder / "bias.json", folder / "gilbert_vga.json"
    paths[0].write_text(json.dumps(bias))
    paths[1].write_text(json.dumps(vga))
    return paths


def test_records_are_read(tmp_path):
    record = control_cell.load_records(*write_records(tmp_path, made_bias_record(), made_vga_record()), "slow_cold")
    assert record.points == POINTS
    assert record.path_current_a == pytest.approx(5.5e-3)
    assert record.typical_path_current_a == pytest.approx(6e-3)
    assert (record.steering_nx, record.steering_repeats) == (2, 2)


MISSING = [
    ("bias", ("levels", "off_v")),
    ("bias", ("levels", "replica_v")),
    ("bias", ("reference", "current_a", "tt")),
    ("bias", ("control_law", "full_scale_v")),
    ("bias", ("control_law", "step_v")),
    ("bias", ("control_law", "shares_tt")),
    ("vga", ("choice", "steering_nx")),
    ("vga", ("choice", "steering_repeats")),
    ("vga", ("corners",)),
    ("vga", ("shares", "state2", "dc_share")),
]


@pytest.mark.parametrize("which, keys", MISSING, ids=[".".join(keys) for _, keys in MISSING])
def test_a_missing_record_key_is_refused(tmp_path, which, keys):
    records = {"bias": made_bias_record(), "vga": made_vga_record()}
    entry = records[which]
    for key in keys[:-1]:
        entry = entry[key]
    del entry[keys[-1]]
    with pytest.raises(control_cell.BenchError, match=keys[-1]):
        control_cell.load_records(*write_records(tmp_path, records["bias"], records["vga"]), "tt")


@pytest.mark.parametrize("corner", ["slow_hot", "tt"])
def test_a_missing_corner_is_refused(tmp_path, corner):
    vga = made_vga_record()
    # Drop tt from the VGA record, which the bench's own tt run needs as well
    if corner == "tt":
        vga["corners"] = [entry for entry in vga["corners"] if entry["corner"] != "tt"]
    with pytest.raises(control_cell.BenchError, match=f"no path current at corner {corner}"):
        control_cell.load_records(*write_records(tmp_path, made_bias_record(), vga), corner if corner != "tt" else "slow_cold")


def test_a_sweep_off_the_steps_is_refused(tmp_path):
    bias = made_bias_record()
    bias["control_law"]["step_v"] = 0.03
    with pytest.raises(control_cell.BenchError, match="whole number"):
        control_cell.load_records(*write_records(tmp_path, bias, made_vga_record()), "tt")


def run_bench(folder: Path, netlist: Path, bias: Path, vga: Path, corner: str = "tt"):
    """Run the bench as sign-off does and return its exit code, output and figures."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    models = kit.models_dir()
    header.write_text(
        f"* tt\n.lib {models / 'cornerMOSlv.lib'} mos_tt\n.lib {models / 'cornerMOShv.lib'} mos_tt\n"
        f"{simulate.model_lines()}\n.param vdd={VDD}\n"
    )
    variables = {
        **os.environ,
        "SIGNOFF_DIR": str(folder / "run"),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": str(VDD),
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "",
    }
    (folder / "run").mkdir(exist_ok=True)
    command = [str(PYTHON), str(SCRIPT), "--record", str(bias), "--vga-record", str(vga)]
    print(f"running: {' '.join(command)} with SIGNOFF_NETLIST {netlist}")
    result = subprocess.run(command, cwd=ROOT, env=variables, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr, end="")
    printed = {}
    for name, value in FIGURE_LINE.findall(result.stdout):
        printed.setdefault(name, []).append(float(value))
    return result, printed


def ports_swapped(text: str) -> str:
    return text.replace("quad_i_p quad_i_n", "quad_i_n quad_i_p", 1)


@pytest.mark.parametrize("case", ["ports swapped", "no MOS", "no ends", "corner missing"])
def test_bad_input_gives_no_figure(tmp_path, case):
    bias, vga = write_records(tmp_path, made_bias_record(), made_vga_record())
    text, corner = SCHEMATIC.read_text(), "tt"
    if case == "ports swapped":
        text = ports_swapped(text)
    elif case == "no MOS":
        text = "\n".join(line for line in text.splitlines() if "sg13_hv_" not in line)
    elif case == "no ends":
        text = text.replace(".ENDS", "")
    elif case == "corner missing":
        corner = "slow_hot"
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    result, printed = run_bench(tmp_path, netlist, bias, vga, corner)
    assert result.returncode != 0
    assert printed == {}
    assert len(result.stderr.strip().splitlines()) == 1


def test_schematic_at_tt(tmp_path, vga_record, bias_record, bias_netlists):
    result, printed = run_bench(tmp_path, bias_netlists["control"], bias_record, vga_record)
    assert result.returncode == 0, result.stderr
    assert sorted(printed) == sorted(FIGURES)
    assert all(len(values) == 1 for values in printed.values()), printed
    figures = {name: values[0] for name, values in printed.items()}
    for name in FIGURES:
        print(f"schematic at tt: {name} {figures[name]:.5f}")
    assert figures["share_low"] < 0.01
    assert figures["share_high"] > 0.97
    assert figures["share_deviation"] < 0.005
    assert figures["share_step_min"] > 0
    assert figures["spacing_min_v"] > 0.4
    assert 0 < figures["hv_voltage_max_v"] <= VDD + 1e-6
    # Expect the diode-connected replicas to show about one V_BE
    assert 0.6 < figures["vce_max_v"] < 1.0
    # Expect the state-2 share near the VGA record's DC share, which a reversed sign would miss
    state2 = json.loads(Path(vga_record).read_text())["shares"]["state2"]["dc_share"]
    print(f"schematic at tt: state-2 share {figures['share_state2']:.4f} against {state2:.4f} in the VGA record")
    assert figures["share_state2"] == pytest.approx(state2, abs=0.03)

    # Check by hand that half the control voltage gives half the share, which a factor of 2 would miss
    log = (tmp_path / "run" / "typical" / simulate.LOG).read_text()
    for sign in ("positive", "negative"):
        middle = re.search(rf"^{sign}_share_10 = (\S+)$", log, re.M)
        assert middle, f"no {sign} share at 0.5 V in the tt run's log"
        print(f"tt share at 0.5 V, {sign} sign: {float(middle.group(1)):.4f}")
        assert float(middle.group(1)) == pytest.approx(0.5, abs=0.05)
