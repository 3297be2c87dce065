"""Gilbert-cell VGA bench on the cell alone."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import nodesets
from run_settings import BenchError, Settings, one_line, read_settings, reading
from vilma import simulate

# Cell and its ports in order, with the bench net on each
CELL = "gilbert_vga"
PORTS = ("in_p", "in_n", "tail_p", "tail_n", "quad_p", "quad_n", "dump", "cascode", "out_p", "out_n", "gnd")
BENCH_NETS = {
    "in_p": "bench_in_p",
    "in_n": "bench_in_n",
    "tail_p": "bench_tail_p",
    "tail_n": "bench_tail_n",
    "quad_p": "bench_quad_p",
    "quad_n": "bench_quad_n",
    "dump": "bench_dump",
    "cascode": "bench_cascode",
    "out_p": "bench_cell_out_p",
    "out_n": "bench_cell_out_n",
    "gnd": "0",
}
INSTANCE = "xdut"
TRANSISTOR = "npn13g2"

# Centre of the band and the output port's coupling, as in the core bench
FREQUENCY_HZ = 5.5e9
COUPLING_F = 5e-12

# Gain of the ideal common-mode loop
LOOP_SIEMENS = 1.0

# Shunt on every node, which moves the figures by microvolts
SHUNT_OHM = 1e12

SIMULATION_TIMEOUT_S = 600.0


@dataclass(frozen=True)
class State:
    """Drive of both quad lines: "replica", "full" or "off"."""

    name: str
    words: str
    quad_p: str
    quad_n: str
    operating_point: bool


# Zero share leaves both quad lines off, so it is one operating point for both signs
STATES = (
    State("positive", "positive sign at the maximum-gain share", "replica", "off", False),
    State("negative", "negative sign at the maximum-gain share", "off", "replica", False),
    State("full_positive", "full steering, positive sign", "full", "off", True),
    State("full_negative", "full steering, negative sign", "off", "full", True),
    State("zero", "zero share", "off", "off", True),
)


@dataclass(frozen=True)
class Transistor:
    """One npn13G2 line of the cell with its collector and emitter as written."""

    name: str
    collector: str
    emitter: str


def load_record(path: Path) -> dict:
    """Read the sizing figures that the bench takes, each a finite number."""
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"cannot read the sizing record {path}: {error.strerror}") from None
    except ValueError as error:
        raise BenchError(f"the sizing record {path} is not JSON: {error}") from None
    wanted = {
        "levels": ("lower_base_v", "dump_base_v", "cascode_base_v", "off_base_v", "full_base_v", "output_v"),
        "load": ("load_ohm", "bleed_conductance_s", "bleed_capacitance_f", "port_ohm"),
        "reference": ("width_um", "length_um", "voltage_v", "side_gain"),
        "choice": ("steering_nx", "steering_repeats"),
    }
    found = {}
    try:
        for group, keys in wanted.items():
            found[group] = {key: float(record[group][key]) for key in keys}
        found["dc_share"] = float(record["shares"]["maximum_gain"]["dc_share"])
    except KeyError as error:
        raise BenchError(f"the sizing record {path} has no {error.args[0]}; run make sizing") from None
    except (TypeError, ValueError) as error:
        raise BenchError(f"the sizing record {path} holds a figure that is not a number: {error}") from None
    numbers = [value for group in wanted for value in found[group].values()] + [found["dc_share"]]
    if not all(math.isfinite(value) for value in numbers):
        raise BenchError(f"the sizing record {path} holds a figure that is not finite")
    if not 0 < found["dc_share"] < 1:
        raise BenchError(f"the maximum-gain DC share {found['dc_share']} of {path} is not between 0 and 1")
    # Refuse repeats or sizes that are not whole devices
    for key in ("steering_nx", "steering_repeats"):
        value = found["choice"][key]
        if value < 1 or value != int(value):
            raise BenchError(f"the sizing record {path} gives {key} {value}, not a whole count")
        found["choice"][key] = int(value)
    return found


def logical_lines(text: str) -> list[str]:
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(path: Path) -> list[Transistor]:
    """Return every npn13G2 line of the cell's subcircuit, after checking its ports."""
    try:
        text = path.read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the netlist {path}: {one_line(error)}") from None
    lines = logical_lines(text)
    # Find the cell's subcircuit
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CELL]]
    if not starts:
        raise BenchError(f"the netlist {path} holds no .subckt {CELL}")
    if len(starts) > 1:
        raise BenchError(f"the netlist {path} holds .subckt {CELL} {len(starts)} times")
    header = lines[starts[0]].lower().split()[2:]
    ports = tuple(token for token in header if "=" not in token)
    if ports != PORTS:
        raise BenchError(f"the ports of {CELL} in {path} are {' '.join(ports)}, not {' '.join(PORTS)}")
    # Read its lines up to .ends, skipping any subcircuit nested in it
    transistors, depth = [], 0
    for line in lines[starts[0] + 1 :]:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            depth += 1
            continue
        if tokens[0] == ".ends":
            if depth == 0:
                break
            depth -= 1
            continue
        if depth or tokens[0].startswith("."):
            continue
        if TRANSISTOR not in tokens[1:]:
            continue
        nodes = tokens[1 : tokens.index(TRANSISTOR, 1)]
        if len(nodes) < 3 or any("=" in node for node in nodes):
            raise BenchError(f"the npn13G2 line '{line}' of {path} does not give collector, base and emitter")
        transistors.append(Transistor(name=line.split()[0], collector=nodes[0], emitter=nodes[2]))
    else:
        raise BenchError(f"the subcircuit {CELL} in {path} has no .ends")
    if not transistors:
        raise BenchError(f"the subcircuit {CELL} in {path} holds no npn13G2")
    return transistors


def probe(node: str) -> str:
    """Return the ngspice expression of a cell node seen from the bench."""
    if node in BENCH_NETS:
        net = BENCH_NETS[node]
        return "0" if net == "0" else f"v({net})"
    if node == "0":
        return "0"
    # Quote inner nodes, whose extracted names may hold characters that ngspice reads as operators
    return f'v("{INSTANCE}.{node}")'


def line_drive(drive: str) -> tuple[float, float, str]:
    """Return a quad line's replica gain, level gain and level under vcc for a drive."""
    if drive == "replica":
        return 1.0, 0.0, "off_base_v"
    if drive == "full":
        return 0.0, 1.0, "full_base_v"
    return 0.0, 1.0, "off_base_v"


def circuit(settings: Settings, record: dict) -> list[str]:
    """Return the bench circuit from its title line up to its control section."""
    levels, load, reference, choice = record["levels"], record["load"], record["reference"], record["choice"]
    share = record["dc_share"]
    side_gain = reference["side_gain"]
    nets = " ".join(BENCH_NETS[port] for port in PORTS)
    lines = [
        f"* {CELL} cell bench at {settings.corner}",
        f".include {settings.header}",
        f".include {settings.netlist}",
        "",
        "* Shunt every node with 1e12 ohm: at full steering the dump node carries only the dump devices'",
        "* sub-microamp leakage, and some mismatch samples find no operating point without it",
        f".option rshunt={SHUNT_OHM:g}",
        "",
        "* Supply",
        f"Vsupply bench_vcc 0 {settings.vdd!r}",
        "",
        "* Tails: a temperature-flat voltage across a kit rppd, mirrored into each tail, so that",
        "* the tails follow the rppd corner as the bias cell's will",
        f"Vreference bench_reference 0 {reference['voltage_v']!r}",
        f"Xreference bench_reference bench_reference_sense 0 rppd w={reference['width_um']!r}u l={reference['length_um']!r}u",
        "Vreference_sense bench_reference_sense 0 0",
        f"Ftail_p bench_tail_p 0 Vreference_sense {side_gain!r}",
        f"Ftail_n bench_tail_n 0 Vreference_sense {side_gain!r}",
        "",
        "* Input: 1 V differential around the lower-pair base level",
        f"Vinput_level bench_vcc bench_input_level {levels['lower_base_v']!r}",
        "Vinput_p bench_in_p bench_input_level dc 0 ac 0.5",
        "Vinput_n bench_in_n bench_input_level dc 0 ac 0.5 180",
        "",
        "* Upper bases under vcc",
        f"Vdump bench_vcc bench_dump {levels['dump_base_v']!r}",
        f"Vcascode bench_vcc bench_cascode {levels['cascode_base_v']!r}",
        "",
        f"* Translinear replica of the quad at the DC share {share:.4f}: the conducting line sits",
        "* over the dump base by the difference of the two diodes' VBE",
    ]
    for side in ("on", "off"):
        for repeat in range(choice["steering_repeats"]):
            lines.append(f"Xreplica_{side}_{repeat} bench_dump bench_dump bench_replica_{side} 0 npn13G2 Nx={choice['steering_nx']}")
    lines += [
        f"Freplica_on bench_replica_on 0 Vreference_sense {side_gain * share!r}",
        f"Freplica_off bench_replica_off 0 Vreference_sense {side_gain * (1 - share)!r}",
        "Ereplica bench_replica_line bench_dump bench_replica_off bench_replica_on 1",
        "",
        "* Quad lines: a level under vcc plus the replica's line, one of which the control section",
        "* weights by 1 and the other by 0",
    ]
    for line in ("quad_p", "quad_n"):
        lines += [
            f"V{line}_level bench_vcc bench_{line}_level {levels['off_base_v']!r}",
            f"E{line}_level bench_{line}_sum 0 bench_{line}_level 0 1",
            f"E{line}_replica bench_{line} bench_{line}_sum bench_replica_line 0 0",
        ]
    lines += [
        "",
        "* Cell under test",
        f"{INSTANCE} {nets} {CELL}",
        "",
        "* Output current sense",
        "Voutput_p bench_out_p bench_cell_out_p 0",
        "Voutput_n bench_out_n bench_cell_out_n 0",
        "",
        "* Load per side, the bleed's drain admittance and an ideal common-mode loop",
    ]
    for side in ("p", "n"):
        lines += [
            f"Rload_{side} bench_vcc bench_out_{side} {load['load_ohm']!r}",
            f"Rbleed_{side} bench_vcc bench_out_{side} {1 / load['bleed_conductance_s']!r}",
            f"Cbleed_{side} bench_out_{side} 0 {load['bleed_capacitance_f']!r}",
            f"Bloop_{side} bench_vcc bench_out_{side} I = {LOOP_SIEMENS!r} * (v(bench_vcc) - {levels['output_v']!r} - (v(bench_out_p) + v(bench_out_n)) / 2)",
        ]
    lines += ["", "* Output port per side behind its coupling"]
    for side in ("p", "n"):
        lines += [
            f"Ccouple_{side} bench_out_{side} bench_port_{side} {COUPLING_F!r}",
            f"Rport_{side} bench_port_{side} 0 {load['port_ohm']!r}",
        ]
    return lines


def state_lines(state: State, levels: dict) -> list[str]:
    """Return the control lines that set both quad lines for a state."""
    lines = [f"* State {state.name}: {state.words}"]
    for line, drive in (("quad_p", state.quad_p), ("quad_n", state.quad_n)):
        replica, level, key = line_drive(drive)
        lines += [
            f"alter V{line}_level dc = {levels[key]!r}",
            f"alter E{line}_replica gain = {replica!r}",
            f"alter E{line}_level gain = {level!r}",
        ]
    return lines


def control(record: dict, transistors: list[Transistor]) -> list[str]:
    """Return the control lines that run every state."""
    lines = []
    for state in STATES:
        lines += state_lines(state, record["levels"])
        if state.operating_point:
            lines.append("op")
            readings = [
                (f"tail_p_{state.name}", "v(bench_tail_p)"),
                (f"tail_n_{state.name}", "v(bench_tail_n)"),
                (f"current_p_{state.name}", "i(Voutput_p)"),
                (f"current_n_{state.name}", "i(Voutput_n)"),
            ]
            for index, transistor in enumerate(transistors):
                readings.append((f"vce_{state.name}_{index}", f"{probe(transistor.collector)} - {probe(transistor.emitter)}"))
            for name, expression in readings:
                lines += [f"let {name} = {expression}", f"print {name}"]
        lines += [
            f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
            f"let gain_{state.name} = db((v(bench_out_p) - v(bench_out_n)) / (v(bench_in_p) - v(bench_in_n)))",
            f"print gain_{state.name}",
        ]
    return lines


def figures(printed: dict, transistors: list[Transistor]) -> tuple[dict, list[str]]:
    """Return the bench's figures and the lines that say where they come from."""
    gains = {state.name: reading(printed, f"gain_{state.name}") for state in STATES}
    points = [state for state in STATES if state.operating_point]
    notes = [f"gain at 5.5 GHz, {state.words}: {gains[state.name]:.3f} dB" for state in STATES]

    # Take the largest VCE of every instance over the operating points
    largest = None
    for state in points:
        for index, transistor in enumerate(transistors):
            value = reading(printed, f"vce_{state.name}_{index}")
            if largest is None or value > largest[0]:
                largest = (value, transistor, state)
    value, transistor, state = largest
    notes.append(
        f"largest VCE {value:.4f} V on {transistor.name} (collector {transistor.collector}, "
        f"emitter {transistor.emitter}) at {state.words}"
    )

    # Take the lowest tail over the operating points
    tails = [(reading(printed, f"tail_{side}_{state.name}"), side, state) for state in points for side in ("p", "n")]
    tail, tail_side, tail_state = min(tails, key=lambda entry: entry[0])
    notes.append(f"lowest tail {tail:.4f} V on tail_{tail_side} at {tail_state.words}")

    # Compare each output's DC current at zero share with full steering of each sign
    changes = []
    for state in points:
        if state.name == "zero":
            continue
        for side in ("p", "n"):
            full = reading(printed, f"current_{side}_{state.name}")
            zero = reading(printed, f"current_{side}_zero")
            if full == 0:
                raise simulate.SimulationError(f"out_{side} takes no DC current at {state.words}")
            changes.append((abs(100 * (zero - full) / full), side, state, full, zero))
    change, change_side, change_state, full, zero = max(changes, key=lambda entry: entry[0])
    notes.append(
        f"largest output DC change on out_{change_side}: {zero * 1e3:.4f} mA at zero share against "
        f"{full * 1e3:.4f} mA at {change_state.words}"
    )

    # Rate the dump rejection on the weaker sign at full steering
    full_gain = min(gains["full_positive"], gains["full_negative"])
    result = {
        "gain_db": gains["positive"],
        "sign_difference_db": abs(gains["negative"] - gains["positive"]),
        "dump_rejection_db": full_gain - gains["zero"],
        "vce_max_v": value,
        "tail_headroom_v": tail,
        "output_dc_change_pct": change,
    }
    return result, notes


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog=".venv/bin/python benches/gilbert_vga_cell.py",
        description=(
            "Measure the gilbert_vga cell alone under sign-off: gain, sign difference, dump rejection, "
            "largest VCE, tail headroom and output DC change. Reads SIGNOFF_DIR, SIGNOFF_HEADER, "
            "SIGNOFF_NETLIST and SIGNOFF_VDD; exits non-zero with one line on stderr and no figure when "
            "an input or a simulation fails."
        ),
    )
    parser.add_argument("--record", default="build/sizing/gilbert_vga.json", help="the VGA sizing record")
    arguments = parser.parse_args(argv)

    # Read the inputs before simulating
    try:
        settings = read_settings(corner_required=False)
        record = load_record(Path(arguments.record))
        transistors = read_cell(settings.netlist)
        nodes = nodesets.named_nets(settings.netlist, CELL, BENCH_NETS, INSTANCE)
    except BenchError as error:
        print(f"gilbert_vga_cell: {one_line(error)}", file=sys.stderr)
        return 2
    sample = f", sample {settings.seed}" if settings.seed else ""
    print(f"gilbert_vga_cell: corner {settings.corner}{sample}, vcc {settings.vdd:g} V, maximum-gain DC share {record['dc_share']:.4f}")
    print(f"gilbert_vga_cell: {len(transistors)} npn13G2 instances read from {settings.netlist}")

    # Run every state in one deck, so that a mismatch sample holds across the states, from the first state's solution
    print(f"gilbert_vga_cell: running {len(STATES)} states, the first one's operating point first")
    try:
        printed = nodesets.run(
            circuit(settings, record),
            state_lines(STATES[0], record["levels"]),
            control(record, transistors),
            nodes,
            settings.folder,
            SIMULATION_TIMEOUT_S,
            "gilbert_vga_cell",
        )
        result, notes = figures(printed, transistors)
    except simulate.SimulationError as error:
        print(f"gilbert_vga_cell: {one_line(error)}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"gilbert_vga_cell: {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
