"""Bias cell bench with the output cell."""

import argparse
import json
import math
import sys
from pathlib import Path

import devices
import nodesets
from run_settings import BenchError, Settings, one_line, read_settings, reading
from vilma import simulate

# Cell and its ports in order, with the bench net on each
CELL = "bias"
PORTS = (
    "vcc", "gnd", "tail_i_p", "tail_i_n", "tail_q_p", "tail_q_n", "bleed_gate", "common_mode",
    "vb", "cascode", "off", "replica", "reference_i", "reference_q", "tail_ground", "bleed_supply",
)
TAILS = ("tail_i_p", "tail_i_n", "tail_q_p", "tail_q_n")
REFERENCES = ("reference_i", "reference_q")
INSTANCE = "xdut"

# Bench nets with the common-mode loop closed
# The top level joins the tail ground to gnd and the bleed supply to vcc
CLOSED_NETS = {port: f"bench_{port}" for port in PORTS} | {"gnd": "0", "tail_ground": "0", "bleed_supply": "bench_vcc"}

# Output cell from its schematic, which holds the loads, the bleed devices and the sense resistors
OUTPUT_CELL = "output"
OUTPUT_PORTS = ("vcc", "gnd", "out_p", "out_n", "rfout_p", "rfout_n", "bleed_gate", "common_mode")
OUTPUT_INSTANCE = "xoutput"
OUTPUT_NETLIST = Path(__file__).resolve().parents[1] / "netlist" / "output.spice"

# Output cell's bench nets, on the bias cell's bleed gate and common mode with the loop closed
OUTPUT_CLOSED_NETS = {port: f"bench_{port}" for port in OUTPUT_PORTS} | {"gnd": "0"}

# The control cell's PMOS diode, which holds each reference port this far under vcc
REFERENCE_DROP_V = 1.0

# Loads on the cell's other outputs
VB_LOAD_A = 40e-6
CASCODE_LOAD_A = 20e-6

# Number of VGAs on each output
VGAS = 2

# Temperature sweep of the reference, in degrees Celsius
SWEEP_START_C = -40
SWEEP_STOP_C = 85
SWEEP_STEP_C = 25

# Supply ramp and the transient that follows it
RAMP_S = 10e-6

# Off state of the reference core: its mirror gate at vcc and its stack at gnd, held as the
# transient begins at full supply. A core that starts from the ramp's dv/dt alone stays here
# without its start-up, so this run shows that the start-up works.
OFF_STATE = {"ref_gate": "vdd", "ref_stack": "0", "ref_base": "0", "ref_collector": "0"}
TRANSIENT_STEP_S = 100e-9
TRANSIENT_STOP_S = 30e-6
OFF_STATE_STOP_S = 20e-6

SIMULATION_TIMEOUT_S = 600.0


def read_json(path: Path) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"cannot read the sizing record {path}: {error.strerror}") from None
    except ValueError as error:
        raise BenchError(f"the sizing record {path} is not JSON: {error}") from None


def number(value, where: str) -> float:
    """Return a record figure, which must be a finite number."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{where} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{where} is not finite")
    return value


def load_record(bias_path: Path, vga_path: Path) -> dict:
    """Read the bias and VGA sizing figures that the benches take."""
    bias, vga = read_json(bias_path), read_json(vga_path)
    found = {}
    try:
        found["levels"] = {
            key: number(bias["levels"][key], f"levels.{key} of {bias_path}")
            for key in ("off_v", "target_v", "replica_v", "lower_base_v", "cascode_v", "tail_v")
        }
        found["reference_a"] = {
            corner: number(value, f"reference.current_a.{corner} of {bias_path}")
            for corner, value in bias["reference"]["current_a"].items()
        }
        found["replica_current_a"] = number(bias["replica_current_a"], f"replica_current_a of {bias_path}")
        found["unit_current_a"] = number(bias["unit_current_a"], f"unit_current_a of {bias_path}")
    except KeyError as error:
        raise BenchError(f"the sizing record {bias_path} has no {error.args[0]}; run make sizing") from None
    except AttributeError:
        raise BenchError(f"reference.current_a of {bias_path} is not a table of corners") from None
    try:
        found["load"] = {
            key: number(vga["load"][key], f"load.{key} of {vga_path}")
            for key in ("node_capacitance_f", "port_ohm")
        }
    except KeyError as error:
        raise BenchError(f"the sizing record {vga_path} has no {error.args[0]}; run make sizing") from None
    # Refuse sizes that no bench can apply
    if any(value <= 0 for value in found["load"].values()):
        raise BenchError(f"the load of {vga_path} holds a figure that is not positive")
    if any(value <= 0 for value in found["reference_a"].values()):
        raise BenchError(f"the reference currents of {bias_path} are not all positive")
    return found


def nominal_current(record: dict, corner: str) -> float:
    """Return the record's reference current at one corner."""
    if corner not in record["reference_a"]:
        raise BenchError(f"the sizing record holds no reference current at corner {corner}; it has {', '.join(record['reference_a'])}")
    return record["reference_a"][corner]


def source_value(value: float, ramped: bool = True) -> str:
    """Return a source value that holds in DC and, if ramped, rises with the supply in a transient."""
    if not ramped:
        return f"dc {value!r}"
    return f"dc {value!r} pwl(0 0 {RAMP_S!r} {value!r})"


def surroundings(settings: Settings, record: dict, nets: dict[str, str], output_nets: dict[str, str], ramped: bool = True) -> list[str]:
    """Return the circuit around the cell, its supply ramping in a transient if asked.

    The output cell's schematic sits at the outputs and the rest is ideal: the VGAs' tails, output
    currents and node capacitance, the control cell's reference diodes and the 50 ohm ports.
    """
    levels, load = record["levels"], record["load"]

    def ramp(value: float) -> str:
        return source_value(value, ramped)

    vcc = nets["vcc"]
    lines = [
        "* Supply, and with it every bench source",
        f"Vsupply {vcc} 0 {ramp(settings.vdd)}",
        "",
        "* Tails into the VGAs' lower-pair emitters",
    ]
    lines += [f"V{tail} {nets[tail]} 0 {levels['tail_v']!r}" for tail in TAILS]
    lines += ["", "* References into the control cell's PMOS diodes, each carrying its reference current"]
    lines += [f"V{reference} {vcc} {nets[reference]} {REFERENCE_DROP_V!r}" for reference in REFERENCES]
    lines += [
        "",
        "* Loads on the replica, vb and cascode",
        f"Ireplica {vcc} {nets['replica']} {ramp(2 * record['replica_current_a'])}",
        f"Ivb {nets['vb']} 0 {ramp(VB_LOAD_A)}",
        f"Icascode {nets['cascode']} 0 {ramp(CASCODE_LOAD_A)}",
        "",
        "* Outputs: both VGAs' nodes and current, half of all four tails on each side, and the",
        "* port behind the output cell's coupling; each tail source's current is negative as it feeds the cell",
    ]
    tails = " + ".join(f"i(V{tail})" for tail in TAILS)
    for side in ("p", "n"):
        output = output_nets[f"out_{side}"]
        lines += [
            f"Cnode_{side} {output} 0 {VGAS * load['node_capacitance_f']!r}",
            f"Bsink_{side} {output} 0 I = -({tails}) / 2",
            f"Rport_{side} {output_nets[f'rfout_{side}']} 0 {load['port_ohm']!r}",
        ]
    lines += [
        "",
        "* Output cell: loads, bleed devices, sense resistors and coupling",
        f"{OUTPUT_INSTANCE} {' '.join(output_nets[port] for port in OUTPUT_PORTS)} {OUTPUT_CELL}",
        "",
        "* Cell under test",
        f"{INSTANCE} {' '.join(nets[port] for port in PORTS)} {CELL}",
        "",
    ]
    return lines


def sweep_points() -> list[float]:
    return list(range(SWEEP_START_C, SWEEP_STOP_C + 1, SWEEP_STEP_C))


def includes(settings: Settings, output: Path) -> list[str]:
    """Return the include lines: models, the cell under test and the output cell's schematic."""
    return [f".include {settings.header}", f".include {settings.netlist}", f".include {output}"]


def circuit(settings: Settings, record: dict, output: Path) -> list[str]:
    """Return the bench circuit from its title line up to its control section."""
    return [
        f"* {CELL} cell bench at {settings.corner}",
        *includes(settings, output),
        "",
        *surroundings(settings, record, CLOSED_NETS, OUTPUT_CLOSED_NETS),
    ]


def control(probed: list, probe_nets: dict[str, str]) -> list[str]:
    """Return the control lines of the temperature sweep, the operating point and the start-up."""
    lines = [
        "* Sweep temperature before the transient: after one, ngspice 45 gives this sweep",
        "* about 0.8 % under operating points run at the same temperatures",
        f"dc temp {SWEEP_START_C} {SWEEP_STOP_C} {SWEEP_STEP_C}",
        "let sweep_points = length(i(Vreference_i))",
        "print sweep_points",
    ]
    for index, _ in enumerate(sweep_points()):
        lines += [
            f"let sweep_temperature_{index} = \"temp-sweep\"[{index}]",
            f"let sweep_current_{index} = i(Vreference_i)[{index}]",
            f"print sweep_temperature_{index}",
            f"print sweep_current_{index}",
        ]
    lines += [
        "* Operating point at full supply",
        "op",
        "let reference_operating = i(Vreference_i)",
        "print reference_operating",
    ]
    terminal_lines, _ = devices.print_lines(probed, INSTANCE, probe_nets)
    lines += terminal_lines
    lines += [
        "* Start up from a supply ramp, beginning from the sources' values at time zero.",
        "* Hold the largest step to the print step: with ngspice's default a mismatch sample's",
        "* reference transistor stops the transient on the ramp with too small a timestep",
        f"tran {TRANSIENT_STEP_S!r} {TRANSIENT_STOP_S!r} 0 {TRANSIENT_STEP_S!r}",
        "let reference_late = i(Vreference_i)[length(time) - 1]",
        "let startup_time = time[length(time) - 1]",
        "print reference_late",
        "print startup_time",
    ]
    return lines


def off_state_deck(settings: Settings, record: dict, output: Path) -> str:
    """Return a deck that starts the transient at full supply with the reference core held off."""
    held = " ".join(f"v({INSTANCE}.{net})={settings.vdd!r}" if value == "vdd" else f"v({INSTANCE}.{net})={value}" for net, value in OFF_STATE.items())
    lines = [
        f"* {CELL} cell start-up from the off state at {settings.corner}",
        *includes(settings, output),
        "",
        *surroundings(settings, record, CLOSED_NETS, OUTPUT_CLOSED_NETS, ramped=False),
        "* Integrate by Gear, since the trapezoid rule stalls on a timestep of 1e-19 s at sf_split as the core starts",
        ".options method=gear",
        "* Hold the core off at the start of the transient",
        f".ic {held}",
        ".control",
        f"tran {TRANSIENT_STEP_S!r} {OFF_STATE_STOP_S!r} 0 {TRANSIENT_STEP_S!r}",
        "let reference_off_start = i(Vreference_i)[0]",
        "let reference_off_late = i(Vreference_i)[length(time) - 1]",
        "let off_state_time = time[length(time) - 1]",
        "print reference_off_start",
        "print reference_off_late",
        "print off_state_time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_output_cell(path: Path, output_nets: dict[str, str]) -> tuple[list, dict[str, str]]:
    """Return the output cell's MOS as placed in the bench, and the bench node of each of their terminals.

    The bench instantiates the output cell from its schematic, so a missing netlist, subcircuit or
    bleed device fails the bench before it simulates.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the output cell's schematic netlist {path} is missing; the bench instantiates its subcircuit {OUTPUT_CELL} at the outputs")
    try:
        found = devices.read_mos(path, OUTPUT_CELL, OUTPUT_PORTS)
    except devices.DeviceError as error:
        raise BenchError(f"cannot take the output cell from its schematic: {error}") from None
    # Require the bleed devices, whose voltages the lv row reads
    if not any(device.family == "lv" for device in found):
        raise BenchError(f"the subcircuit {OUTPUT_CELL} in {path} holds no lv MOS, so the bench has no bleed device")
    return devices.beside(found, OUTPUT_INSTANCE, output_nets)


def cell_nodes(settings: Settings, output: Path, nets: dict[str, str], output_nets: dict[str, str]) -> list[str]:
    """Return the nodes to hold by nodesets: the cell's named nets, then the output cell's not yet named."""
    nodes = nodesets.named_nets(settings.netlist, CELL, nets, INSTANCE)
    nodes += [node for node in nodesets.named_nets(output, OUTPUT_CELL, output_nets, OUTPUT_INSTANCE) if node not in nodes]
    return nodes


def check_off_state_nets(path: Path):
    """Refuse a netlist whose subcircuit lacks a net that the off state holds."""
    text = path.read_text(errors="replace").lower()
    tokens = set(text.split())
    missing = [net for net in OFF_STATE if net not in tokens]
    if missing:
        raise BenchError(f"the netlist {path} has no net {', '.join(missing)} to hold the reference core off")


def reference_error(currents: list[float], nominal: float) -> tuple[float, int]:
    """Return the largest deviation from the nominal current in percent, and its point."""
    if not currents:
        raise simulate.SimulationError("the temperature sweep gave no point")
    errors = [abs(current / nominal - 1) for current in currents]
    index = max(range(len(errors)), key=errors.__getitem__)
    return 100 * errors[index], index


def startup_ratio(late: float, operating: float) -> float:
    """Return the reference current after the ramp over its operating-point value."""
    if operating <= 0:
        raise simulate.SimulationError(f"the reference carries {operating:.4g} A at the operating point, so it is off")
    return late / operating


def startup_figure(ramped: float, held: float, operating: float) -> float:
    """Return the worse start-up ratio of the ramped run and the run from the off state."""
    return min(startup_ratio(ramped, operating), startup_ratio(held, operating))


def sweep(printed: dict) -> tuple[list[float], list[float]]:
    """Return the sweep's temperatures and currents, after checking each point."""
    points = sweep_points()
    count = reading(printed, "sweep_points")
    if count != len(points):
        raise simulate.SimulationError(f"the temperature sweep gave {count:g} points, not {len(points)}")
    temperatures = [reading(printed, f"sweep_temperature_{index}") for index in range(len(points))]
    for wanted, found in zip(points, temperatures):
        if abs(found - wanted) > 1e-6:
            raise simulate.SimulationError(f"the temperature sweep ran at {found:g} C where {wanted} C was set")
    return temperatures, [reading(printed, f"sweep_current_{index}") for index in range(len(points))]


def voltage_figures(printed: dict, probed: list, nets: dict[str, str]) -> tuple[dict, list[str]]:
    """Return the largest terminal voltage per MOS family and the largest VCE, each with the device that sets it.

    probed is the list of devices whose terminals the deck prints, the npn13G2 and the output cell's
    devices among them, and nets the bench node of each terminal on a port.
    """
    try:
        found = devices.largest(probed, printed, nets)
        vce, hbt = devices.largest_vce(probed, printed, nets)
    except devices.DeviceError as error:
        raise simulate.SimulationError(str(error)) from None
    result, notes = {}, []
    for family in ("hv", "lv"):
        if family not in found:
            raise simulate.SimulationError(f"the netlist holds no {family} MOS")
        volts, name = found[family]
        if not math.isfinite(volts):
            raise simulate.SimulationError(f"the {family} voltage on {name} is {volts}")
        result[f"{family}_voltage_max_v"] = volts
        device = next(device for device in probed if device.name == name)
        terminals = ", ".join(f"{label} {net}" for label, net in zip(("drain", "gate", "source", "bulk"), device.terminals))
        notes.append(f"largest {family} terminal voltage {volts:.4f} V on {name} {device.model} ({terminals})")
    if not math.isfinite(vce):
        raise simulate.SimulationError(f"the VCE of {hbt.name} is {vce}")
    result["vce_max_v"] = vce
    notes.append(f"largest VCE {vce:.4f} V on {hbt.name} (collector {hbt.collector}, emitter {hbt.emitter})")
    return result, notes


def figures(printed: dict, probed: list, probe_nets: dict[str, str], record: dict, corner: str, held: dict) -> tuple[dict, list[str], list[str]]:
    """Return the figures, the progress notes and the notes for stderr; the start-up is the worse of both runs."""
    # Compare the sweep with the record's nominal
    nominal = nominal_current(record, corner)
    temperatures, currents = sweep(printed)
    error, index = reference_error(currents, nominal)
    # Check that the transient ran to its end
    operating = reading(printed, "reference_operating")
    late = reading(printed, "reference_late")
    if abs(reading(printed, "startup_time") - TRANSIENT_STOP_S) > TRANSIENT_STEP_S:
        raise simulate.SimulationError(f"the transient stopped at {printed['startup_time']:.4g} s, not {TRANSIENT_STOP_S:g} s")
    notes = [
        f"reference {operating * 1e6:.3f} uA at the operating point against {nominal * 1e6:.3f} uA in the record",
        f"reference {min(currents) * 1e6:.3f} to {max(currents) * 1e6:.3f} uA over {temperatures[0]:g} to {temperatures[-1]:g} C, "
        f"farthest at {temperatures[index]:g} C",
        f"reference {late * 1e6:.3f} uA at {TRANSIENT_STOP_S * 1e6:g} us after the supply ramp",
    ]
    # Check that the off-state run began off and ran to its end
    if abs(reading(held, "off_state_time") - OFF_STATE_STOP_S) > TRANSIENT_STEP_S:
        raise simulate.SimulationError(f"the off-state transient stopped at {held['off_state_time']:.4g} s, not {OFF_STATE_STOP_S:g} s")
    start, held_late = reading(held, "reference_off_start"), reading(held, "reference_off_late")
    if start > 0.1 * operating:
        raise simulate.SimulationError(f"the off-state run began with {start * 1e6:.3f} uA, so the core was not held off")
    notes.append(f"reference {held_late * 1e6:.3f} uA {OFF_STATE_STOP_S * 1e6:g} us after the core was held off at full supply")
    voltages, errors = voltage_figures(printed, probed, probe_nets)
    result = {
        "reference_error_pct": error,
        "startup_ratio": startup_figure(late, held_late, operating),
        **voltages,
    }
    return result, notes, errors


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog=".venv/bin/python benches/bias_cell.py",
        description=(
            "Measure the bias cell under sign-off, with the output cell's schematic at the outputs: reference error "
            "over temperature, start-up, the largest MOS terminal voltage of each family and the largest VCE of any "
            "npn13G2. The voltages cover every MOS of the extracted bias cell and the output cell's two sg13_lv_pmos "
            "bleed devices, which come from its schematic. Reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, "
            "SIGNOFF_VDD and SIGNOFF_CORNER; exits non-zero with one line on stderr and no figure when an input "
            "or a simulation fails."
        ),
    )
    parser.add_argument("--record", default="build/sizing/bias.json", help="the bias sizing record")
    parser.add_argument("--vga-record", default="build/sizing/gilbert_vga.json", help="the VGA sizing record")
    parser.add_argument("--output-netlist", default=str(OUTPUT_NETLIST), help="the output cell's schematic netlist")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output_netlist)

    # Read the inputs before simulating
    try:
        settings = read_settings()
        record = load_record(Path(arguments.record), Path(arguments.vga_record))
        nominal = nominal_current(record, settings.corner)
        mos = devices.read_mos(settings.netlist, CELL, PORTS)
        hbts = devices.read_hbt(settings.netlist, CELL, PORTS)
        # Require both MOS families and the HBTs, as the schematic holds them
        families = {device.family for device in mos}
        for family in ("hv", "lv"):
            if family not in families:
                raise BenchError(f"the subcircuit {CELL} in {settings.netlist} holds no {family} MOS")
        if not hbts:
            raise BenchError(f"the subcircuit {CELL} in {settings.netlist} holds no npn13G2")
        check_off_state_nets(settings.netlist)
        output_mos, output_probes = read_output_cell(output, OUTPUT_CLOSED_NETS)
        nodes = cell_nodes(settings, output, CLOSED_NETS, OUTPUT_CLOSED_NETS)
    except (BenchError, devices.DeviceError) as error:
        print(f"bias_cell: {one_line(error)}", file=sys.stderr)
        return 2
    sample = f", sample {settings.seed}" if settings.seed else ""
    print(f"bias_cell: corner {settings.corner}{sample}, vcc {settings.vdd:g} V, nominal reference {nominal * 1e6:.3f} uA")
    print(f"bias_cell: {len(mos)} MOS and {len(hbts)} npn13G2 read from {settings.netlist}")
    print(f"bias_cell: {len(output_mos)} MOS of the output cell read from its schematic {output}")
    probed = mos + hbts + output_mos
    probe_nets = CLOSED_NETS | output_probes

    # Run all analyses in one deck from the first operating point's solution, so that a mismatch sample holds across them
    print("bias_cell: running the temperature sweep, operating point and start-up, the operating point alone first")
    try:
        printed = nodesets.run(circuit(settings, record, output), [], control(probed, probe_nets), nodes, settings.folder, SIMULATION_TIMEOUT_S, "bias_cell")
        print("bias_cell: running the start-up from the off state at full supply")
        held = simulate.run(off_state_deck(settings, record, output), settings.folder / "off_state", timeout=SIMULATION_TIMEOUT_S)
        result, notes, errors = figures(printed, probed, probe_nets, record, settings.corner, held)
    except simulate.SimulationError as error:
        print(f"bias_cell: {one_line(error)}", file=sys.stderr)
        return 1
    # Print the notes and figures
    for note in notes:
        print(f"bias_cell: {note}")
    for note in errors:
        print(f"bias_cell: {note}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
