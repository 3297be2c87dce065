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

# Bench nets with the loop broken at the sense ports
BROKEN_NETS = bias_cell.CLOSED_NETS | {"sense_p": "bench_sense_p", "sense_n": "bench_sense_n"}

# Break: an inductor closes the loop in DC, a capacitor drives each sense port in AC
BREAK_HENRY = 1.0
BREAK_FARAD = 1.0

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


def circuit(settings: bias_cell.Settings, record: dict) -> list[str]:
    """Return the loop circuit from its title line up to its control section."""
    nets = BROKEN_NETS
    return [
        f"* {bias_cell.CELL} common-mode loop bench at {settings.corner}",
        f".include {settings.header}",
        f".include {settings.netlist}",
        "",
        *bias_cell.surroundings(settings, record, nets),
        "* Loop break at the sense ports, driven in common mode",
        f"Lbreak_p {nets['out_p']} {nets['sense_p']} {BREAK_HENRY!r}",
        f"Lbreak_n {nets['out_n']} {nets['sense_n']} {BREAK_HENRY!r}",
        f"Cbreak_p {nets['sense_p']} bench_drive {BREAK_FARAD!r}",
        f"Cbreak_n {nets['sense_n']} bench_drive {BREAK_FARAD!r}",
        "Vdrive bench_drive 0 dc 0 ac 1",
    ]


def control() -> list[str]:
    """Return the control lines of the operating point and the loop-gain sweep."""
    nets = BROKEN_NETS
    lines = [
        "* Operating point with the loop closed through the inductors",
        "op",
        f"let output_p = v({nets['out_p']})",
        f"let output_n = v({nets['out_n']})",
        "print output_p",
        "print output_n",
        "* Loop gain, positive for negative feedback",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"let loop_gain = -(v({nets['out_p']}) + v({nets['out_n']})) / (v({nets['sense_p']}) + v({nets['sense_n']}))",
        "let loop_points = length(frequency)",
        "print loop_points",
    ]
    for index in range(sweep_count()):
        lines += [
            f"let loop_frequency_{index} = real(frequency[{index}])",
            f"let loop_real_{index} = real(loop_gain[{index}])",
            f"let loop_imaginary_{index} = imag(loop_gain[{index}])",
            f"print loop_frequency_{index}",
            f"print loop_real_{index}",
            f"print loop_imaginary_{index}",
        ]
    return lines


def cm_error(output_p: float, output_n: float, vdd: float, target_v: float) -> float:
    """Return the output common mode's distance from its target in millivolts."""
    return 1000 * abs((output_p + output_n) / 2 - (vdd - target_v))


def loop_curve(printed: dict) -> tuple[numpy.ndarray, numpy.ndarray]:
    """Return the sweep's frequencies and complex loop gains, after checking the count."""
    count = reading(printed, "loop_points")
    if count != sweep_count():
        raise simulate.SimulationError(f"the loop sweep gave {count:g} points, not {sweep_count()}")
    frequencies = numpy.array([reading(printed, f"loop_frequency_{index}") for index in range(sweep_count())])
    gains = numpy.array(
        [complex(reading(printed, f"loop_real_{index}"), reading(printed, f"loop_imaginary_{index}")) for index in range(sweep_count())]
    )
    return frequencies, gains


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
            "unity-gain frequency and low-frequency loop gain. Reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, "
            "SIGNOFF_VDD and SIGNOFF_CORNER; exits non-zero with one line on stderr and no figure when an input "
            "or a simulation fails."
        ),
    )
    parser.add_argument("--record", default="build/sizing/bias.json", help="the bias sizing record")
    parser.add_argument("--vga-record", default="build/sizing/gilbert_vga.json", help="the VGA sizing record")
    arguments = parser.parse_args(argv)

    # Read the inputs before simulating
    try:
        settings = bias_cell.read_settings()
        record = bias_cell.load_record(Path(arguments.record), Path(arguments.vga_record))
        nodes = nodesets.named_nets(settings.netlist, bias_cell.CELL, BROKEN_NETS, bias_cell.INSTANCE)
    except BenchError as error:
        print(f"bias_loop: {one_line(error)}", file=sys.stderr)
        return 2
    sample = f", sample {settings.seed}" if settings.seed else ""
    print(f"bias_loop: corner {settings.corner}{sample}, vcc {settings.vdd:g} V, common-mode target {settings.vdd - record['levels']['target_v']:.4f} V")

    # Run the operating point and the sweep in one deck, so that a mismatch sample holds across both, from the first solution
    print("bias_loop: running the operating point and the loop-gain sweep, the operating point alone first")
    try:
        printed = nodesets.run(circuit(settings, record), [], control(), nodes, settings.folder, SIMULATION_TIMEOUT_S, "bias_loop")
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
