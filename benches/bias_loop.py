"""Bias cell common-mode loop bench."""

import argparse
import math
import sys
from pathlib import Path

import numpy

import bias_cell
import nodesets
from bias_cell import BenchError, one_line, reading
from vilma import simulate

# Bench nets with the loop broken between the output cell's common mode and the bias cell's
BROKEN_NETS = bias_cell.CLOSED_NETS
BROKEN_OUTPUT_NETS = bias_cell.OUTPUT_CLOSED_NETS | {"common_mode": "bench_sensed"}

# Probe at the break: a series voltage source, which closes the loop in DC, and a shunt current
# source into the sensed side, each driven alone in one of two sweeps (Middlebrook's double injection).
# An inductor and capacitor break would drive the bias cell's common-mode port from an ideal source and
# leave that port's gate and wiring load off the sensed node, whose source is the 5 kOhm of the sense
# resistors. On the schematic at tt such a break reads 69.2 degrees where this probe reads 68.0, and
# each 0.1 pF on the port costs about 2.6 degrees.
VOLTAGE_PROBE = "Vprobe"
CURRENT_PROBE = "Iprobe"

# Frequency sweep of the loop gain
POINTS_PER_DECADE = 20
START_HZ = 1e3
STOP_HZ = 10e9

# Largest phase at the sweep's start for negative feedback, in degrees
DC_PHASE_LIMIT_DEG = 45.0

SIMULATION_TIMEOUT_S = 600.0


def sweep_count() -> int:
    """Return the number of points of the logarithmic sweep."""
    return round(POINTS_PER_DECADE * math.log10(STOP_HZ / START_HZ)) + 1


def circuit(settings: bias_cell.Settings, record: dict, output: Path) -> list[str]:
    """Return the loop circuit from its title line up to its control section."""
    nets, output_nets = BROKEN_NETS, BROKEN_OUTPUT_NETS
    return [
        f"* {bias_cell.CELL} common-mode loop bench at {settings.corner}",
        *bias_cell.includes(settings, output),
        "",
        *bias_cell.surroundings(settings, record, nets, output_nets),
        *probe_lines(nets, output_nets),
    ]


def probe_lines(nets: dict[str, str], output_nets: dict[str, str]) -> list[str]:
    """Return the probe between the output cell's sensed common mode and the bias cell's common-mode port."""
    return [
        "* Loop probe between the output cell's sensed common mode and the bias cell's common-mode port",
        f"{VOLTAGE_PROBE} {nets['common_mode']} {output_nets['common_mode']} dc 0 ac 1",
        f"{CURRENT_PROBE} 0 {output_nets['common_mode']} dc 0 ac 0",
    ]


def control() -> list[str]:
    """Return the control lines of the operating point and the two injection sweeps."""
    nets, output_nets = BROKEN_NETS, BROKEN_OUTPUT_NETS
    sensed, driven = output_nets["common_mode"], nets["common_mode"]
    probe = VOLTAGE_PROBE.lower()
    lines = [
        "* Operating point with the loop closed through the probe",
        "op",
        f"let output_p = v({output_nets['out_p']})",
        f"let output_n = v({output_nets['out_n']})",
        "print output_p",
        "print output_n",
        "* Inject a voltage in series: the sensed side's voltage over the bias side's",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"let voltage_ratio = -v({sensed}) / v({driven})",
        *sweep_lines("voltage", "voltage_ratio"),
        "* Inject a current into the sensed side: the current into the sensed side over that into the bias side",
        f"alter {probe} acmag = 0",
        f"alter {CURRENT_PROBE.lower()} acmag = 1",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"let current_ratio = -(1 + i({probe})) / i({probe})",
        *sweep_lines("current", "current_ratio"),
    ]
    return lines


def sweep_lines(label: str, vector: str) -> list[str]:
    """Return the lines that print one sweep's point count, frequencies and complex ratios."""
    lines = [f"let {label}_points = length(frequency)", f"print {label}_points"]
    for index in range(sweep_count()):
        lines += [
            f"let {label}_frequency_{index} = real(frequency[{index}])",
            f"let {label}_real_{index} = real({vector}[{index}])",
            f"let {label}_imaginary_{index} = imag({vector}[{index}])",
            f"print {label}_frequency_{index}",
            f"print {label}_real_{index}",
            f"print {label}_imaginary_{index}",
        ]
    return lines


def cm_error(output_p: float, output_n: float, vdd: float, target_v: float) -> float:
    """Return the output common mode's distance from its target in millivolts."""
    return 1000 * abs((output_p + output_n) / 2 - (vdd - target_v))


def ratio_curve(printed: dict, label: str) -> tuple[numpy.ndarray, numpy.ndarray]:
    """Return one sweep's frequencies and complex ratios, after checking the count."""
    count = reading(printed, f"{label}_points")
    if count != sweep_count():
        raise simulate.SimulationError(f"the {label} injection sweep gave {count:g} points, not {sweep_count()}")
    frequencies = numpy.array([reading(printed, f"{label}_frequency_{index}") for index in range(sweep_count())])
    ratios = numpy.array(
        [complex(reading(printed, f"{label}_real_{index}"), reading(printed, f"{label}_imaginary_{index}")) for index in range(sweep_count())]
    )
    return frequencies, ratios


def double_injection(voltage_ratio, current_ratio) -> numpy.ndarray:
    """Return the loop gain from the voltage and current injection ratios, (Tv Ti - 1) / (Tv + Ti + 2)."""
    voltage_ratio = numpy.asarray(voltage_ratio, dtype=complex)
    current_ratio = numpy.asarray(current_ratio, dtype=complex)
    denominator = voltage_ratio + current_ratio + 2
    if numpy.any(denominator == 0):
        raise simulate.SimulationError("the injection ratios give a loop gain with a zero denominator")
    return (voltage_ratio * current_ratio - 1) / denominator


def loop_curve(printed: dict) -> tuple[numpy.ndarray, numpy.ndarray]:
    """Return the sweep's frequencies and complex loop gains from both injection sweeps."""
    frequencies, voltage_ratio = ratio_curve(printed, "voltage")
    current_frequencies, current_ratio = ratio_curve(printed, "current")
    if not numpy.allclose(frequencies, current_frequencies, rtol=1e-9):
        raise simulate.SimulationError("the two injection sweeps ran at different frequencies")
    return frequencies, double_injection(voltage_ratio, current_ratio)


def phase_margin(frequencies, gains) -> tuple[float, float, float]:
    """Return the phase margin in degrees, the unity-gain frequency and the gain at the first point in dB.

    The phase is unwrapped from the first point, which must sit near 0 degrees for negative feedback.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    gains = numpy.asarray(gains, dtype=complex)
    if len(frequencies) < 2 or len(frequencies) != len(gains):
        raise simulate.SimulationError("the loop gain has too few points")
    if numpy.any(gains == 0) or not numpy.all(numpy.isfinite(gains)):
        raise simulate.SimulationError("the loop gain holds a zero or a value that is not finite")
    # Unwrap the phase from the first point
    decibels = 20 * numpy.log10(numpy.abs(gains))
    phases = numpy.degrees(numpy.unwrap(numpy.angle(gains)))
    # Refuse positive feedback, whose phase starts near 180 degrees
    if abs(phases[0]) > DC_PHASE_LIMIT_DEG:
        raise simulate.SimulationError(
            f"the loop gain's phase is {phases[0]:.1f} degrees at {frequencies[0]:g} Hz, so the feedback is positive"
        )
    # Find the single crossing of unity gain
    above = decibels >= 0
    crossings = numpy.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise simulate.SimulationError(
            f"the loop gain never crosses 1 between {frequencies[0]:g} and {frequencies[-1]:g} Hz "
            f"({decibels[0]:.1f} to {decibels[-1]:.1f} dB)"
        )
    if len(crossings) > 1:
        places = ", ".join(f"{frequencies[index]:.4g} Hz" for index in crossings)
        raise simulate.SimulationError(f"the loop gain crosses 1 {len(crossings)} times, near {places}")
    index = crossings[0]
    # Interpolate in log frequency between the two points around it
    share = decibels[index] / (decibels[index] - decibels[index + 1])
    logs = numpy.log10(frequencies[index : index + 2])
    unity = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    phase = phases[index] + share * (phases[index + 1] - phases[index])
    return 180 + phase, float(unity), float(decibels[0])


def figures(printed: dict, record: dict, vdd: float) -> tuple[dict, list[str]]:
    """Return the figures and the progress notes."""
    output_p, output_n = reading(printed, "output_p"), reading(printed, "output_n")
    target = vdd - record["levels"]["target_v"]
    frequencies, gains = loop_curve(printed)
    margin, unity, gain = phase_margin(frequencies, gains)
    notes = [
        f"outputs {output_p:.4f} V and {output_n:.4f} V against a common-mode target of {target:.4f} V",
        f"loop gain {gain:.2f} dB at {frequencies[0]:g} Hz, unity at {unity / 1e6:.3f} MHz",
    ]
    result = {
        "cm_error_mv": cm_error(output_p, output_n, vdd, record["levels"]["target_v"]),
        "cm_phase_margin_deg": margin,
        "cm_unity_hz": unity,
        "cm_loop_gain_db": gain,
    }
    return result, notes


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog=".venv/bin/python benches/bias_loop.py",
        description=(
            "Measure the bias cell's output common-mode loop under sign-off: common-mode error, phase margin, "
            "unity-gain frequency and low-frequency loop gain, with the output cell's schematic at the outputs and "
            "the loop broken between its common mode and the bias cell's by a voltage and a current injection. Reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, "
            "SIGNOFF_VDD and SIGNOFF_CORNER; exits non-zero with one line on stderr and no figure when an input "
            "or a simulation fails."
        ),
    )
    parser.add_argument("--record", default="build/sizing/bias.json", help="the bias sizing record")
    parser.add_argument("--vga-record", default="build/sizing/gilbert_vga.json", help="the VGA sizing record")
    parser.add_argument("--output-netlist", default=str(bias_cell.OUTPUT_NETLIST), help="the output cell's schematic netlist")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output_netlist)

    # Read the inputs before simulating
    try:
        settings = bias_cell.read_settings()
        record = bias_cell.load_record(Path(arguments.record), Path(arguments.vga_record))
        bias_cell.read_output_cell(output, BROKEN_OUTPUT_NETS)
        nodes = bias_cell.cell_nodes(settings, output, BROKEN_NETS, BROKEN_OUTPUT_NETS)
    except BenchError as error:
        print(f"bias_loop: {one_line(error)}", file=sys.stderr)
        return 2
    sample = f", sample {settings.seed}" if settings.seed else ""
    print(f"bias_loop: corner {settings.corner}{sample}, vcc {settings.vdd:g} V, common-mode target {settings.vdd - record['levels']['target_v']:.4f} V")

    # Run the operating point and the sweep in one deck, so that a mismatch sample holds across both, from the first solution
    print("bias_loop: running the operating point and the loop-gain sweep, the operating point alone first")
    try:
        printed = nodesets.run(circuit(settings, record, output), [], control(), nodes, settings.folder, SIMULATION_TIMEOUT_S, "bias_loop")
        result, notes = figures(printed, record, settings.vdd)
    except simulate.SimulationError as error:
        print(f"bias_loop: {one_line(error)}", file=sys.stderr)
        return 1
    # Print the notes and figures
    for note in notes:
        print(f"bias_loop: {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
