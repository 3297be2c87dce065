"""Modulator common-mode loop bench."""

import argparse
import dataclasses
import sys
from pathlib import Path

import bias_loop
import devices
import nodesets
import supply
from run_settings import BenchError, one_line, read_settings, reading
from supply import CELL, INSTANCE, State
from vilma import simulate

# Net of the top level where the loop is broken: the sensed output common mode, which runs from the
# output cell's sense resistors to the bias cell's loop amplifier
LOOP_NET = "common_mode"

# Nets that the break adds inside the copied top level
BREAK_PREFIX = "loop_break_"
DRIVE_NET = "loop_drive"

# Break: an inductor closes the loop in DC and a capacitor drives each broken gate in AC. The sensed
# node sits behind two 10 kOhm sense resistors, so the inductor is large enough that its reactance
# leaves that node unloaded from the sweep's first point.
BREAK_HENRY = 1e3
BREAK_FARAD = 1.0

# State of the predicted table that the loop runs in: state 2, with both paths on
STATE = 2

# Copy of the netlist with the loop broken, in the run's folder
BROKEN_NETLIST = "broken.spice"


def matches(net: str, name: str = LOOP_NET) -> bool:
    """Return whether a net is the named one or one of its extracted pieces."""
    return net.split(nodesets.PIECE)[0] == name


def port_use(cells: dict, cell: str, port: str) -> set[str]:
    """Return how a subcircuit uses one of its ports: "gate" for MOS gates, "other" for anything else."""
    uses, depth = set(), 0
    for line in cells[cell][1]:
        tokens = devices.tokens_of(line)
        if tokens[0] == ".subckt":
            depth += 1
            continue
        if tokens[0] == ".ends":
            depth -= 1
            continue
        if depth or tokens[0].startswith("."):
            continue
        mos = devices.mos_of(line, tokens)
        if mos:
            _, terminals = mos
            uses |= {"gate" if position == 1 else "other" for position, net in enumerate(terminals) if net == port}
            continue
        nets = nodesets.element_nets(line, tokens)
        positional = [token for token in tokens[1:] if "=" not in token]
        if tokens[0].startswith("x") and positional and positional[-1] in cells:
            # Descend into a subcircuit of the netlist through each port that carries this net
            child = positional[-1]
            for child_port, net in zip(cells[child][0], nets):
                if net == port:
                    uses |= port_use(cells, child, child_port)
            continue
        if port in nets:
            uses.add("other")
    return uses


def break_netlist(text: str, cell: str = CELL, net: str = LOOP_NET) -> tuple[str, list[tuple[str, str]]]:
    """Return the netlist with the loop broken at every MOS gate on the net, and each (sensed, driven) pair of nets.

    On the flat extracted netlist each MOS whose gate is on the net, or on one of its pieces, gets its gate
    on a new net. On the schematic the same gates sit inside the bias cell, so each instance whose cell uses
    the net only at MOS gates gets the new net on that port. Every other element stays on the sensed side.
    The break's inductor, capacitor and drive are added inside the copied top level.
    """
    try:
        lines = devices.logical_lines(text)
        cells = devices.subcircuits(lines)
    except devices.DeviceError as error:
        raise BenchError(one_line(error)) from None
    cell = cell.lower()
    if cell not in cells:
        raise BenchError(f"the netlist holds no .subckt {cell}")
    pairs: dict[str, str] = {}

    def broken(original: str) -> str:
        if original not in pairs:
            pairs[original] = f"{BREAK_PREFIX}{len(pairs)}"
        return pairs[original]

    result, depth, inside = [], 0, False
    for line in lines:
        tokens = devices.tokens_of(line)
        words = line.split()
        if tokens[0] == ".subckt":
            depth += 1
            inside = inside or (depth == 1 and tokens[1] == cell)
            result.append(line)
            continue
        if tokens[0] == ".ends":
            if inside and depth == 1:
                result += break_lines(pairs)
                inside = False
            depth -= 1
            result.append(line)
            continue
        if not inside or depth != 1 or tokens[0].startswith("."):
            result.append(line)
            continue
        mos = devices.mos_of(line, tokens)
        if mos:
            _, terminals = mos
            if matches(terminals[1]):
                if any(matches(terminal) for position, terminal in enumerate(terminals) if position != 1):
                    raise BenchError(f"the MOS line '{one_line(line)}' has {net} on its gate and on another terminal")
                words[2] = broken(words[2])
            result.append(" ".join(words))
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        if tokens[0].startswith("x") and positional and positional[-1] in cells:
            child = positional[-1]
            for position, (child_port, node) in enumerate(zip(cells[child][0], positional[:-1])):
                if not matches(node):
                    continue
                uses = port_use(cells, child, child_port)
                if uses == {"gate"}:
                    words[1 + position] = broken(words[1 + position])
                elif "gate" in uses:
                    raise BenchError(f"the instance '{one_line(line)}' uses {net} at MOS gates and elsewhere, so the loop cannot be broken at its gates")
        result.append(" ".join(words))
    if not pairs:
        raise BenchError(f"no MOS gate of {cell} is on {net}, so the loop cannot be broken there")
    return "\n".join(result) + "\n", list(pairs.items())


def break_lines(pairs: dict[str, str]) -> list[str]:
    """Return the break's elements inside the copied top level."""
    lines = ["* Loop break at the loop amplifier's gates, driven in AC"]
    for index, (original, gate) in enumerate(pairs.items()):
        lines += [f"Lloop_break_{index} {original} {gate} {BREAK_HENRY!r}", f"Cloop_break_{index} {gate} {DRIVE_NET} {BREAK_FARAD!r}"]
    lines.append(f"Vloop_drive {DRIVE_NET} 0 dc 0 ac 1")
    return lines


def control(pairs: list[tuple[str, str]]) -> list[str]:
    """Return the control lines of the operating point and the loop-gain sweep, printed as bias_loop reads them."""
    sensed = " + ".join(devices.probe(original, INSTANCE, {}) for original, _ in pairs)
    driven = " + ".join(devices.probe(gate, INSTANCE, {}) for _, gate in pairs)
    outputs = [devices.probe(output, INSTANCE, {}) for output in ("out_p", "out_n")]
    lines = [
        "* Operating point with the loop closed through the inductors",
        "op",
        f"let output_p = {outputs[0]}",
        f"let output_n = {outputs[1]}",
        "print output_p",
        "print output_n",
        "* Loop gain, positive for negative feedback",
        f"ac dec {bias_loop.POINTS_PER_DECADE} {bias_loop.START_HZ:g} {bias_loop.STOP_HZ:g}",
        f"let loop_gain = -({sensed}) / ({driven})",
    ]
    return lines + bias_loop.sweep_lines("loop", "loop_gain")


def figures(printed: dict, vdd: float) -> tuple[dict, list[str]]:
    """Return the figures and the progress notes."""
    output_p, output_n = reading(printed, "output_p"), reading(printed, "output_n")
    frequencies, gains = bias_loop.ratio_curve(printed, "loop")
    margin, unity, gain = bias_loop.phase_margin(frequencies, gains)
    notes = [
        f"outputs {output_p:.4f} V and {output_n:.4f} V in the operating point of the broken loop",
        f"loop gain {gain:.2f} dB at {frequencies[0]:g} Hz, unity at {unity / 1e6:.3f} MHz",
    ]
    result = {"cm_phase_margin_deg": margin, "cm_unity_hz": unity, "cm_loop_gain_db": gain}
    return result, notes


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog=".venv/bin/python benches/modulator_loop.py",
        description=(
            "Measure the phase margin of the modulator's output common-mode loop under sign-off, broken at the "
            "loop amplifier's gates on the common_mode net, with the output coupling in place, in state 2 of the "
            "predicted table. Reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD; exits non-zero "
            "with one line on stderr and no figure when an input or a simulation fails."
        ),
    )
    parser.add_argument("--states", default=supply.RECORD, help="the state table with the control voltages and quadrant bits")
    arguments = parser.parse_args(argv)

    # Read the inputs and break the loop in a copy of the netlist before simulating
    try:
        settings = read_settings(corner_required=False)
        state: State = supply.load_states(Path(arguments.states))[STATE]
        try:
            text = settings.netlist.read_text(errors="strict")
        except (OSError, UnicodeDecodeError) as error:
            raise BenchError(f"cannot read the netlist {settings.netlist}: {one_line(error)}") from None
        broken_text, pairs = break_netlist(text)
        settings.folder.mkdir(parents=True, exist_ok=True)
        broken_path = settings.folder / BROKEN_NETLIST
        broken_path.write_text(broken_text)
    except BenchError as error:
        print(f"modulator_loop: {one_line(error)}", file=sys.stderr)
        return 2
    sample = f", sample {settings.seed}" if settings.seed else ""
    print(f"modulator_loop: corner {settings.corner}{sample}, vcc {settings.vdd:g} V, {state.words}")
    for original, gate in pairs:
        print(f"modulator_loop: loop broken between {original} and the gates now on {gate}, in {broken_path}")

    # Run the operating point and the sweep in one deck, so that a mismatch sample holds across both
    try:
        broken_settings = dataclasses.replace(settings, netlist=broken_path)
        printed = supply.run(broken_settings, [state], "common-mode loop", control(pairs), "modulator_loop")
        result, notes = figures(printed, settings.vdd)
    except simulate.SimulationError as error:
        print(f"modulator_loop: {one_line(error)}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"modulator_loop: {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
