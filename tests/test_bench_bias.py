"""Bias cell bench tests."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from conftest import tt_header
from vilma import kit, simulate
from vilma.sizing import output as output_sizing

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
BENCHES = ROOT / "benches"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)

sys.path.insert(0, str(BENCHES))
import bias_cell  # noqa: E402
import bias_loop  # noqa: E402
import devices  # noqa: E402

VDD = 3.3
PORTS = " ".join(bias_cell.PORTS)

# Bench nets of the stub netlists: the schematic's, with a plain name on each port
NETS = {port: f"bench_{port}" for port in bias_cell.PORTS} | {"gnd": "0"}


def netlist(*lines: str, name: str = "bias") -> str:
    """Return a one-cell netlist with the given device lines."""
    return "\n".join([f".subckt {name} {PORTS}", *lines, ".ends", ""])


def write(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.write_text(text)
    return path


def record_files(folder: Path, change=None) -> tuple[Path, Path]:
    """Write a bias record with one change applied, and a VGA record."""
    bias = {
        "levels": {"off_v": 1.7, "target_v": 0.6, "replica_v": 1.6, "lower_base_v": 1.6, "cascode_v": 0.25, "tail_v": 0.85},
        "reference": {"current_a": {"tt": 47.6e-6, "slow_cold": 43.3e-6}},
        "replica_current_a": 375e-6,
        "unit_current_a": 32.75e-6,
    }
    if change:
        change(bias)
    vga = {"load": {"load_ohm": 600.0, "node_capacitance_f": 1e-13, "port_ohm": 50.0}}
    return write(folder, "bias.json", json.dumps(bias)), write(folder, "gilbert_vga.json", json.dumps(vga))


def settings(monkeypatch, folder: Path, netlist_path: Path, corner: str = "tt"):
    """Set the variables that sign-off sets for one run."""
    variables = {
        "SIGNOFF_DIR": str(folder / "run"),
        "SIGNOFF_HEADER": str(tt_header(folder, VDD)),
        "SIGNOFF_NETLIST": str(netlist_path),
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": str(VDD),
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "",
    }
    for name, value in variables.items():
        monkeypatch.setenv(name, value)
    return variables


def run_bench(script: str, folder: Path, bias_record: Path, vga_record: Path, variables: dict, output: Path | None = None):
    """Run a bench as sign-off does and return its result and figures, with the given output cell if any."""
    command = [str(PYTHON), str(BENCHES / script), "--record", str(bias_record), "--vga-record", str(vga_record)]
    if output:
        command += ["--output-netlist", str(output)]
    print(f"running: {' '.join(command)}")
    result = subprocess.run(
        ["taskset", "-c", "1", *command], cwd=ROOT, env={**os.environ, **variables}, capture_output=True, text=True, timeout=300
    )
    print(result.stdout + result.stderr, end="")
    printed = {}
    for name, value in FIGURE_LINE.findall(result.stdout):
        printed.setdefault(name, []).append(float(value))
    return result, printed


def figures_of(result, printed, names) -> dict:
    """Return each figure, which must be printed once."""
    assert result.returncode == 0, result.stderr
    assert sorted(printed) == sorted(names)
    assert all(len(values) == 1 for values in printed.values()), printed
    return {name: values[0] for name, values in printed.items()}


# Device reading


def test_read_mos_takes_both_forms(tmp_path):
    text = netlist(
        "* comment line",
        "Xa bleed_nominal bleed_gate vcc vcc sg13_lv_pmos w=240u",
        "+ l=0.2u ng=24 $ inline comment",
        "M2 a_3_n7# tail_gate gnd gnd sg13_hv_nmos w = 4u l = 4u",
        "Xr vcc a_3_n7# gnd rppd w=0.5u l=20u",
        "Xq vcc base vb gnd npn13G2 Nx=1",
    )
    found = devices.read_mos(write(tmp_path, "cell.spice", text), "bias", bias_cell.PORTS)
    print(f"read: {found}")
    assert [(device.name, device.family, device.terminals) for device in found] == [
        ("Xa", "lv", ("bleed_nominal", "bleed_gate", "vcc", "vcc")),
        ("M2", "hv", ("a_3_n7#", "tail_gate", "gnd", "gnd")),
    ]


def test_read_hbt_takes_the_npn_lines(tmp_path):
    text = netlist(
        "Xa bleed_nominal bleed_gate vcc vcc sg13_lv_pmos w=240u l=0.2u",
        "Xq ref_collector ref_base a_5_n2# gnd npn13G2 Nx=1",
        "X7 ref_base ref_base gnd gnd npn13g2 nx=1",
        "Xr vcc a_3_n7# gnd rppd w=0.5u l=20u",
    )
    found = devices.read_hbt(write(tmp_path, "cell.spice", text), "bias", bias_cell.PORTS)
    print(f"read: {found}")
    assert [(device.name, device.collector, device.emitter) for device in found] == [
        ("Xq", "ref_collector", "a_5_n2#"),
        ("X7", "ref_base", "gnd"),
    ]


@pytest.mark.parametrize("line", ["Xq ref_collector ref_base gnd npn13G2 Nx=1", "Xq c b e s t npn13G2 Nx=1"])
def test_garbled_npn_line_fails(tmp_path, line):
    path = write(tmp_path, "cell.spice", netlist(line))
    with pytest.raises(devices.DeviceError, match="HBT line") as error:
        devices.read_hbt(path, "bias", bias_cell.PORTS)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("large_first", [True, False])
def test_largest_vce_takes_the_larger_one(large_first):
    # Give one device 1.4501 V, just past the row's 1.45 V, and the other 0.8 V
    large = devices.Hbt("Xlarge", "npn13g2", ("node_c", "node_b", "node_e", "gnd"))
    small = devices.Hbt("Xsmall", "npn13g2", ("node_b", "node_b", "gnd", "gnd"))
    mos = devices.Mos("Xa", "sg13_hv_nmos", "hv", ("vcc", "node_b", "gnd", "gnd"))
    found = [large, mos, small] if large_first else [small, mos, large]
    _, names = devices.print_lines(found, "xdut", NETS)
    levels = {"node_c": 2.2501, "node_b": 0.8, "node_e": 0.8, "vcc": 3.3}
    values = {names[net]: volts for net, volts in levels.items()}
    vce, device = devices.largest_vce(found, values, NETS)
    print(f"largest VCE {vce:.4f} V on {device.name}")
    assert (vce, device.name) == (pytest.approx(1.4501), "Xlarge")
    assert vce > 1.45
    # Keep the MOS reading apart from the HBTs
    assert set(devices.largest(found, values, NETS)) == {"hv"}


def test_largest_vce_without_npn_fails():
    found = [devices.Mos("Xa", "sg13_hv_nmos", "hv", ("vcc", "node_b", "gnd", "gnd"))]
    with pytest.raises(devices.DeviceError, match="no npn13G2"):
        devices.largest_vce(found, {"terminal_0": 3.3, "terminal_1": 1.0}, NETS)


def test_print_lines_quote_inner_nets(tmp_path):
    found = [devices.Mos("M2", "sg13_hv_nmos", "hv", ("a_3_n7#", "vcc", "gnd", "gnd"))]
    lines, names = devices.print_lines(found, "xdut", NETS)
    print("\n".join(lines))
    assert lines == [
        'let terminal_0 = v("xdut.a_3_n7#")',
        "print terminal_0",
        "let terminal_1 = v(bench_vcc)",
        "print terminal_1",
    ]
    assert names == {"a_3_n7#": "terminal_0", "vcc": "terminal_1"}


@pytest.mark.parametrize("large_first", [True, False])
def test_largest_takes_the_larger_voltage(large_first):
    small = devices.Mos("Xsmall", "sg13_hv_nmos", "hv", ("node_a", "node_b", "gnd", "gnd"))
    large = devices.Mos("Xlarge", "sg13_hv_pmos", "hv", ("node_b", "node_c", "vcc", "vcc"))
    low = devices.Mos("Xlow", "sg13_lv_pmos", "lv", ("node_a", "node_c", "node_b", "node_b"))
    found = [large, small, low] if large_first else [small, low, large]
    _, names = devices.print_lines(found, "xdut", NETS)
    levels = {"node_a": 1.2, "node_b": 0.4, "node_c": 2.9, "vcc": 3.3}
    values = {names[net]: volts for net, volts in levels.items()}
    largest = devices.largest(found, values, NETS)
    print(f"largest: {largest}")
    # Take vcc to node_b on Xlarge and node_c to node_b on Xlow
    assert largest["hv"] == (pytest.approx(2.9), "Xlarge")
    assert largest["lv"] == (pytest.approx(2.5), "Xlow")


def test_missing_terminal_voltage_fails():
    found = [devices.Mos("Xa", "sg13_hv_nmos", "hv", ("node_a", "node_b", "gnd", "gnd"))]
    with pytest.raises(simulate.SimulationError, match="no voltage for net node_b"):
        bias_cell.voltage_figures({"terminal_0": 1.0}, found, NETS)


@pytest.mark.parametrize(
    "line",
    [
        "Xshort bleed_nominal bleed_gate vcc sg13_lv_pmos w=1u l=1u",
        "Xword bleed_nominal bleed_gate vcc vcc sg13_lv_pmos w=1u stray l=1u",
        "M3 bleed_nominal bleed_gate vcc vcc no_such_mos w=1u",
    ],
)
def test_garbled_mos_line_fails(tmp_path, line):
    path = write(tmp_path, "cell.spice", netlist(line))
    with pytest.raises(devices.DeviceError) as error:
        devices.read_mos(path, "bias", bias_cell.PORTS)
    print(f"refused: {error.value}")


def test_ports_reordered_fail(tmp_path):
    path = write(tmp_path, "cell.spice", netlist("Xa bleed_nominal bleed_gate vcc vcc sg13_lv_pmos w=1u").replace("bleed_gate common_mode", "common_mode bleed_gate", 1))
    with pytest.raises(devices.DeviceError, match="ports"):
        devices.read_mos(path, "bias", bias_cell.PORTS)


@pytest.mark.parametrize(
    "lines, says",
    [
        (["Xr vcc node gnd rppd w=1u l=2u"], "holds no hv MOS"),
        (["Xa node vcc gnd gnd sg13_hv_nmos w=1u l=1u"], "holds no lv MOS"),
        (["Xa node vcc gnd sg13_hv_nmos w=1u l=1u"], "does not give drain"),
        (["Xa node vcc gnd gnd sg13_hv_nmos w=1u l=1u", "Xb node vcc node vcc sg13_lv_pmos w=1u l=1u"], "holds no npn13G2"),
    ],
)
def test_bench_refuses_a_netlist_before_simulating(tmp_path, monkeypatch, capsys, lines, says):
    bias_record, vga_record = record_files(tmp_path)
    settings(monkeypatch, tmp_path, write(tmp_path, "cell.spice", netlist(*lines)))
    code = bias_cell.main(["--record", str(bias_record), "--vga-record", str(vga_record)])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert code != 0
    assert says in output.err
    assert " = " not in output.out


# Reference, start-up and records


@pytest.mark.parametrize("ratio, past", [(1.0501, True), (0.9499, True), (1.0499, False), (0.9501, False)])
def test_reference_error_around_five_percent(ratio, past):
    nominal = 47.6e-6
    error, index = bias_cell.reference_error([nominal, nominal * 1.01, nominal * ratio], nominal)
    print(f"current ratio {ratio}: error {error:.4f} % at point {index}")
    assert index == 2
    assert error == pytest.approx(100 * abs(ratio - 1), rel=1e-9)
    assert (error > 5) == past


def test_reference_off_at_the_operating_point_fails():
    with pytest.raises(simulate.SimulationError, match="off"):
        bias_cell.startup_ratio(47e-6, 0.0)


def test_sweep_must_run_at_the_set_temperatures():
    points = bias_cell.sweep_points()
    printed = {"sweep_points": float(len(points))}
    for index, temperature in enumerate(points):
        printed[f"sweep_temperature_{index}"] = float(temperature)
        printed[f"sweep_current_{index}"] = 47e-6
    temperatures, currents = bias_cell.sweep(printed)
    assert temperatures[0] == -40 and temperatures[-1] == 85 and len(currents) == 6
    printed["sweep_temperature_3"] = 0.0
    with pytest.raises(simulate.SimulationError, match="ran at 0 C"):
        bias_cell.sweep(printed)
    printed["sweep_points"] = 25.0
    with pytest.raises(simulate.SimulationError, match="25 points"):
        bias_cell.sweep(printed)


def test_missing_record_key_fails(tmp_path):
    bias_record, vga_record = record_files(tmp_path, lambda record: record.pop("replica_current_a"))
    with pytest.raises(bias_cell.BenchError, match="replica_current_a"):
        bias_cell.load_record(bias_record, vga_record)


def test_missing_corner_fails(tmp_path):
    record = bias_cell.load_record(*record_files(tmp_path))
    assert bias_cell.nominal_current(record, "slow_cold") == pytest.approx(43.3e-6)
    with pytest.raises(bias_cell.BenchError, match="corner fast_hot"):
        bias_cell.nominal_current(record, "fast_hot")


def test_hand_check_of_targets(tmp_path):
    # Average both outputs, and aim them at vdd less target_v
    assert bias_loop.cm_error(2.71, 2.69, 3.3, 0.6) == pytest.approx(0.0, abs=1e-9)
    assert bias_loop.cm_error(2.71, 2.71, 3.3, 0.6) == pytest.approx(10.0)
    assert bias_loop.cm_error(2.69, 2.69, 3.3, 0.6) == pytest.approx(10.0)
    # Take the reference nominal straight from the record
    bias_path, vga_path = record_files(tmp_path)
    stored = json.loads(bias_path.read_text())["reference"]["current_a"]["tt"]
    record = bias_cell.load_record(bias_path, vga_path)
    print(f"record tt reference {stored * 1e6:.3f} uA")
    assert bias_cell.nominal_current(record, "tt") == stored


# Phase margin


def frequencies() -> numpy.ndarray:
    return numpy.logspace(3, 10, bias_loop.sweep_count())


def test_sweep_count_matches_ngspice_decade_sweep():
    assert bias_loop.sweep_count() == 141


def test_phase_margin_of_one_pole():
    gain, pole = 100.0, 1e5
    frequency = frequencies()
    loop = gain / (1 + 1j * frequency / pole)
    margin, unity, start = bias_loop.phase_margin(frequency, loop)
    expected_unity = pole * math.sqrt(gain**2 - 1)
    expected_margin = 180 - math.degrees(math.atan(expected_unity / pole))
    print(f"one pole: {margin:.3f} deg at {unity:.4g} Hz, by hand {expected_margin:.3f} deg at {expected_unity:.4g} Hz")
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert start == pytest.approx(20 * math.log10(abs(loop[0])))


def test_phase_margin_of_two_poles():
    gain, first, second = 30.0, 3e5, 40e6
    frequency = frequencies()
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    # Solve (1 + x/first^2)(1 + x/second^2) = gain^2 for x, the squared unity frequency
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    expected_unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected_margin = 180 - math.degrees(math.atan(expected_unity / first) + math.atan(expected_unity / second))
    margin, unity, _ = bias_loop.phase_margin(frequency, loop)
    print(f"two poles: {margin:.3f} deg at {unity:.4g} Hz, by hand {expected_margin:.3f} deg at {expected_unity:.4g} Hz")
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_loop_that_never_crosses_one_fails():
    frequency = frequencies()
    with pytest.raises(simulate.SimulationError, match="never crosses 1"):
        bias_loop.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e5))


def test_loop_that_crosses_one_twice_fails():
    frequency = frequencies()
    # Put a resonant peak back over unity after the first crossing
    loop = 10 / (1 + 1j * frequency / 1e5) + 5 / (1 + 20j * (frequency / 1e8 - 1e8 / frequency))
    with pytest.raises(simulate.SimulationError, match="crosses 1"):
        bias_loop.phase_margin(frequency, loop)


def test_positive_feedback_fails():
    frequency = frequencies()
    with pytest.raises(simulate.SimulationError, match="positive"):
        bias_loop.phase_margin(frequency, -100 / (1 + 1j * frequency / 1e5))


def test_loop_curve_checks_the_count():
    with pytest.raises(simulate.SimulationError, match="140 points"):
        bias_loop.loop_curve({"voltage_points": 140.0})


def loaded_loop(frequency, sensed_f: float, input_f: float):
    """Return the injection ratios and the loop gain of a loop with a 5 kOhm source into the sensed side.

    The gain from the bias side to the source is 1000 with a pole at 100 kHz; the sensed side holds
    sensed_f and the bias side input_f.
    """
    omega = 2 * math.pi * numpy.asarray(frequency)
    gain = 1000 / (1 + 1j * frequency / 1e5)
    source = 5e3 / (1 + 1j * omega * 5e3 * sensed_f)
    load = 1 / (1j * omega * input_f)
    voltage_ratio = gain + source / load
    current_ratio = (1 + gain) * load / source
    return voltage_ratio, current_ratio, gain * load / (load + source)


def test_double_injection_against_a_loaded_loop():
    frequency = frequencies()
    voltage_ratio, current_ratio, loop = loaded_loop(frequency, 0.15e-12, 1e-12)
    found = bias_loop.double_injection(voltage_ratio, current_ratio)
    assert numpy.allclose(found, loop, rtol=1e-9)
    # Show that the unloaded gain, which an ideal drive of the bias side reads, overstates the margin
    margin, unity, _ = bias_loop.phase_margin(frequency, found)
    unloaded, _, _ = bias_loop.phase_margin(frequency, 1000 / (1 + 1j * frequency / 1e5))
    print(f"loaded loop {margin:.2f} deg at {unity:.4g} Hz, unloaded {unloaded:.2f} deg")
    assert margin < unloaded - 1


def test_double_injection_with_a_zero_denominator_fails():
    with pytest.raises(simulate.SimulationError, match="zero denominator"):
        bias_loop.double_injection([1.0, -1.0], [1.0, -1.0])


def test_injection_sweeps_at_different_frequencies_fail():
    printed = {}
    for label, shift in (("voltage", 1.0), ("current", 1.01)):
        printed[f"{label}_points"] = float(bias_loop.sweep_count())
        for index, frequency in enumerate(frequencies()):
            printed[f"{label}_frequency_{index}"] = frequency * shift
            printed[f"{label}_real_{index}"] = 10.0
            printed[f"{label}_imaginary_{index}"] = -1.0
    with pytest.raises(simulate.SimulationError, match="different frequencies"):
        bias_loop.loop_curve(printed)
    printed["current_points"] = 140.0
    with pytest.raises(simulate.SimulationError, match="current injection sweep gave 140 points"):
        bias_loop.loop_curve(printed)


def test_probe_in_ngspice_against_a_loaded_loop(tmp_path):
    # Build the loaded loop of loaded_loop on the bench's net names, with 1 pF on the bias side
    nets, output_nets = bias_loop.BROKEN_NETS, bias_loop.BROKEN_OUTPUT_NETS
    driven, sensed = nets["common_mode"], output_nets["common_mode"]
    circuit = [
        "* loaded loop",
        f"Eamplifier amplifier 0 {driven} 0 -1000",
        "Rpole amplifier pole 1k",
        f"Cpole pole 0 {1 / (2 * math.pi * 1e3 * 1e5)!r}",
        "Ebuffer source 0 pole 0 1",
        f"Rsource source {sensed} 5k",
        f"Csensed {sensed} 0 0.15p",
        f"Cinput {driven} 0 1p",
        f"Voutput_p {output_nets['out_p']} 0 2.7",
        f"Voutput_n {output_nets['out_n']} 0 2.7",
        *bias_loop.probe_lines(nets, output_nets),
    ]
    printed = simulate.run("\n".join([*circuit, ".control", *bias_loop.control(), ".endc", ".end", ""]), tmp_path, timeout=60)
    frequency, found = bias_loop.loop_curve(printed)
    # Expect the sensed side loaded by both capacitors
    expected = 1000 / (1 + 1j * frequency / 1e5) / (1 + 2j * math.pi * frequency * 5e3 * 1.15e-12)
    # Compare up to 1 GHz, above which the printed digits no longer resolve the small loop gain
    within = frequency <= 1e9
    worst = numpy.max(numpy.abs(found[within] / expected[within] - 1))
    print(f"largest relative difference from the hand loop gain up to 1 GHz {worst:.2e}")
    assert worst < 1e-4
    margin, unity, _ = bias_loop.phase_margin(frequency, found)
    hand_margin, hand_unity, _ = bias_loop.phase_margin(frequency, expected)
    print(f"margin {margin:.3f} deg at {unity:.5g} Hz, by hand {hand_margin:.3f} deg at {hand_unity:.5g} Hz")
    assert margin == pytest.approx(hand_margin, abs=0.01)
    assert unity == pytest.approx(hand_unity, rel=1e-4)


# Schematic end to end


CELL_FIGURES = ("reference_error_pct", "startup_ratio", "hv_voltage_max_v", "lv_voltage_max_v", "vce_max_v")
LOOP_FIGURES = ("cm_error_mv", "cm_phase_margin_deg", "cm_unity_hz", "cm_loop_gain_db")


def test_cell_bench_on_the_schematic_at_tt(tmp_path, monkeypatch, bias_record, vga_record, bias_netlists, output_netlist):
    variables = settings(monkeypatch, tmp_path, bias_netlists["bias"])
    result, printed = run_bench("bias_cell.py", tmp_path, bias_record, vga_record, variables, output_netlist)
    figures = figures_of(result, printed, CELL_FIGURES)
    nominal = json.loads(bias_record.read_text())["reference"]["current_a"]["tt"]
    assert f"nominal reference {nominal * 1e6:.3f} uA" in result.stdout
    assert "largest hv terminal voltage" in result.stderr and "largest lv terminal voltage" in result.stderr
    assert figures["reference_error_pct"] < 5
    assert figures["startup_ratio"] > 0.95
    assert 0 < figures["hv_voltage_max_v"] <= VDD + 1e-4
    assert 0 < figures["lv_voltage_max_v"] < 1.32
    # Expect about one V_BE, since no npn13G2 of the cell sits across more than a diode
    assert 0.6 < figures["vce_max_v"] < 1.0


def test_loop_bench_on_the_schematic_at_tt(tmp_path, monkeypatch, bias_record, vga_record, bias_netlists, output_netlist):
    variables = settings(monkeypatch, tmp_path, bias_netlists["bias"])
    result, printed = run_bench("bias_loop.py", tmp_path, bias_record, vga_record, variables, output_netlist)
    figures = figures_of(result, printed, LOOP_FIGURES)
    target = VDD - json.loads(bias_record.read_text())["levels"]["target_v"]
    assert f"common-mode target {target:.4f} V" in result.stdout
    assert figures["cm_error_mv"] < 30
    assert 45 < figures["cm_phase_margin_deg"] < 180
    assert 1e5 < figures["cm_unity_hz"] < 1e9
    assert figures["cm_loop_gain_db"] > 0


# Output cell

OUTPUT_LINE = "xoutput bench_vcc 0 bench_out_p bench_out_n bench_rfout_p bench_rfout_n bench_bleed_gate bench_common_mode output"


def bench_settings(monkeypatch, folder: Path):
    """Return the settings of one run on an empty netlist, for deck tests."""
    (folder / "cell.spice").write_text("")
    settings(monkeypatch, folder, folder / "cell.spice")
    return bias_cell.read_settings()


def test_output_ports_follow_the_output_sizing():
    assert list(bias_cell.OUTPUT_PORTS) == output_sizing.OUTPUT_PORTS
    assert f".SUBCKT output {' '.join(bias_cell.OUTPUT_PORTS)}" in bias_cell.OUTPUT_NETLIST.read_text()


def test_cell_deck_instantiates_the_output_cell(tmp_path, monkeypatch):
    record = bias_cell.load_record(*record_files(tmp_path))
    lines = bias_cell.circuit(bench_settings(monkeypatch, tmp_path), record, bias_cell.OUTPUT_NETLIST)
    print("\n".join(lines))
    assert f".include {bias_cell.OUTPUT_NETLIST}" in lines
    assert OUTPUT_LINE in lines
    # Drive the same bleed gate and sense the same common mode from the bias cell
    cell = next(line for line in lines if line.startswith("xdut "))
    assert cell.split()[7:9] == ["bench_bleed_gate", "bench_common_mode"]
    # Put the ports behind the coupling, and keep the VGAs' stand-ins on the outputs
    for side in ("p", "n"):
        assert f"Rport_{side} bench_rfout_{side} 0 50.0" in lines
        assert f"Cnode_{side} bench_out_{side} 0 2e-13" in lines
        assert any(line.startswith(f"Bsink_{side} bench_out_{side} 0 I = ") for line in lines)
    assert not any(line.startswith(("Rload", "Ccouple")) for line in lines)
    # Put the same output cell into the off-state deck
    held = bias_cell.off_state_deck(bias_cell.read_settings(), record, bias_cell.OUTPUT_NETLIST).splitlines()
    assert OUTPUT_LINE in held and f".include {bias_cell.OUTPUT_NETLIST}" in held


def test_loop_deck_breaks_between_the_common_modes(tmp_path, monkeypatch):
    record = bias_cell.load_record(*record_files(tmp_path))
    lines = bias_loop.circuit(bench_settings(monkeypatch, tmp_path), record, bias_cell.OUTPUT_NETLIST)
    print("\n".join(lines))
    assert f".include {bias_cell.OUTPUT_NETLIST}" in lines
    assert OUTPUT_LINE.replace("bench_common_mode output", "bench_sensed output") in lines
    cell = next(line for line in lines if line.startswith("xdut "))
    assert cell.split()[7:9] == ["bench_bleed_gate", "bench_common_mode"]
    assert "Vprobe bench_common_mode bench_sensed dc 0 ac 1" in lines
    assert "Iprobe 0 bench_sensed dc 0 ac 0" in lines


@pytest.mark.parametrize("module", [bias_cell, bias_loop])
def test_missing_output_netlist_fails(tmp_path, monkeypatch, capsys, module):
    bias_record, vga_record = record_files(tmp_path)
    settings(monkeypatch, tmp_path, ROOT / "netlist" / "bias.spice")
    absent = tmp_path / "netlist" / "output.spice"
    code = module.main(["--record", str(bias_record), "--vga-record", str(vga_record), "--output-netlist", str(absent)])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert code == 2
    assert f"the output cell's schematic netlist {absent} is missing" in output.err
    assert " = " not in output.out
    assert not (tmp_path / "run").exists()


OUTPUT_HEAD = ".subckt output vcc gnd out_p out_n rfout_p rfout_n bleed_gate common_mode"


@pytest.mark.parametrize(
    "lines, says",
    [
        ([OUTPUT_HEAD, "Xload_p vcc out_p gnd rppd w=4u l=9u", ".ends"], "holds no lv MOS"),
        ([OUTPUT_HEAD.replace("out_p out_n", "out_n out_p"), "Xbleed_p out_p bleed_gate vcc vcc sg13_lv_pmos w=1u", ".ends"], "ports of output"),
        ([OUTPUT_HEAD.replace("output", "outputs"), "Xbleed_p out_p bleed_gate vcc vcc sg13_lv_pmos w=1u", ".ends"], "no .subckt output"),
        ([OUTPUT_HEAD, "Xbleed_p out_p bleed_gate vcc sg13_lv_pmos w=1u", ".ends"], "does not give drain"),
        ([OUTPUT_HEAD, "Xbleed_p out_p bleed_gate vcc vcc sg13_lv_pmos w=1u"], "has no .ends"),
    ],
)
def test_garbled_output_netlist_fails(tmp_path, lines, says):
    path = write(tmp_path, "output.spice", "\n".join(lines) + "\n")
    with pytest.raises(bias_cell.BenchError, match=re.escape(says)) as error:
        bias_cell.read_output_cell(path, bias_cell.OUTPUT_CLOSED_NETS)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("bleed_first", [True, False])
@pytest.mark.parametrize("bleed_larger", [True, False])
def test_bleed_voltages_are_read_from_the_output_cell(bleed_first, bleed_larger):
    placed, nets = bias_cell.read_output_cell(bias_cell.OUTPUT_NETLIST, bias_cell.OUTPUT_CLOSED_NETS)
    assert sorted(device.name for device in placed) == ["xoutput.xbleed_n", "xoutput.xbleed_p"]
    reference = devices.Mos("xbleed_reference", "sg13_lv_pmos", "lv", ("bleed_nominal", "bleed_nominal", "bleed_supply", "bleed_supply"))
    found = placed + [reference] if bleed_first else [reference, *placed]
    probe_nets = bias_cell.CLOSED_NETS | nets
    lines, names = devices.print_lines(found, "xdut", probe_nets)
    print("\n".join(lines))
    # Probe the output cell's terminals on the bench's nets
    assert f"let {names['xoutput.out_p']} = v(bench_out_p)" in lines
    assert f"let {names['xoutput.bleed_gate']} = v(bench_bleed_gate)" in lines
    # Put one device 1.3201 V across, just past the 1.32 V limit, and the other 0.8 V
    past, under = 3.3 - 1.3201, 2.5
    levels = {
        "xoutput.out_p": past if bleed_larger else under, "xoutput.out_n": 2.7, "xoutput.bleed_gate": 2.6, "xoutput.vcc": 3.3,
        "bleed_nominal": under if bleed_larger else past, "bleed_supply": 3.3,
    }
    volts, name = devices.largest(found, {names[net]: value for net, value in levels.items()}, probe_nets)["lv"]
    print(f"largest lv terminal voltage {volts:.4f} V on {name}")
    assert volts == pytest.approx(1.3201) and volts > 1.32
    assert name == ("xoutput.xbleed_p" if bleed_larger else "xbleed_reference")


# Start-up from the off state


def test_off_state_deck_holds_the_core(tmp_path, monkeypatch):
    settings_path = settings(monkeypatch, tmp_path, tmp_path / "cell.spice")
    bias_path, vga_path = record_files(tmp_path)
    (tmp_path / "cell.spice").write_text("")
    text = bias_cell.off_state_deck(bias_cell.read_settings(), bias_cell.load_record(bias_path, vga_path), bias_cell.OUTPUT_NETLIST)
    assert settings_path["SIGNOFF_VDD"] == str(VDD)
    assert f".ic v(xdut.ref_gate)={VDD!r} v(xdut.ref_stack)=0" in text
    assert "pwl" not in text


def test_netlist_without_the_core_nets_fails(tmp_path):
    path = write(tmp_path, "cell.spice", netlist("Xm1 vcc ref_gate out vcc sg13_hv_pmos w=1u l=1u"))
    with pytest.raises(bias_cell.BenchError, match="ref_stack"):
        bias_cell.check_off_state_nets(path)


def test_missing_start_up_kick_is_caught(tmp_path, monkeypatch, bias_record, vga_record, bias_netlists, output_netlist):
    # Remove the start-up kick from the schematic and run at slow_cold, where leakage is least
    text = bias_netlists["bias"].read_text()
    assert "xstart_kick " in text
    cut = tmp_path / "bias_without_kick.spice"
    cut.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xstart_kick ")) + "\n")
    variables = settings(monkeypatch, tmp_path, cut, corner="slow_cold")
    models = kit.models_dir()
    cold = [
        "* slow_cold",
        f".lib {models / 'cornerMOSlv.lib'} mos_ss",
        f".lib {models / 'cornerMOShv.lib'} mos_ss",
        simulate.model_lines("wcs", "wcs", "wcs", -40.0),
        ".param vdd=2.97",
        "",
    ]
    variables["SIGNOFF_HEADER"] = str(write(tmp_path, "cold.spice", "\n".join(cold)))
    variables["SIGNOFF_VDD"] = "2.97"
    variables["SIGNOFF_TEMP"] = "-40"
    result, printed = run_bench("bias_cell.py", tmp_path, bias_record, vga_record, variables, output_netlist)
    figures = figures_of(result, printed, CELL_FIGURES)
    print(f"start-up ratio without the kick: {figures['startup_ratio']:.4f}")
    assert figures["startup_ratio"] < 0.5


@pytest.mark.parametrize("ramped, held", [(47e-6, 0.9499 * 47e-6), (0.9499 * 47e-6, 47e-6)])
def test_startup_takes_the_worse_run_in_either_order(ramped, held):
    ratio = bias_cell.startup_figure(ramped, held, 47e-6)
    print(f"start-up ratio {ratio:.4f}")
    assert ratio == pytest.approx(0.9499)
    assert ratio < 0.95
    assert bias_cell.startup_figure(47e-6, 0.9501 * 47e-6, 47e-6) > 0.95
