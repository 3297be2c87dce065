"""Output cell sizing."""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from vilma import kit, simulate
from vilma.sizing.devices import cmim, mos, rppd
from vilma.sizing.vga import CornerContext, contexts, typical

OUTPUT_PORTS = ["vcc", "gnd", "out_p", "out_n", "rfout_p", "rfout_n", "bleed_gate", "common_mode"]

# Load resistor width, wide enough for its DC and its matching
LOAD_WIDTH_UM = 4.0
# Common-mode sense resistors of about 10 kOhm each
SENSE_WIDTH_UM = 0.5
SENSE_LENGTH_UM = 20.0
# Decoupling sides: the bleed gate line to vcc, the sensed common mode to gnd
GATE_DECOUPLING_UM = 20.0
SENSE_DECOUPLING_UM = 10.0

# Coupling candidates: square sides up to the kit's largest MIM of 5625 um2
LARGEST_SIDE_UM = 75.0
COUPLING_SIDES_UM = tuple(float(side) for side in range(15, 76, 5))

# Keep the name that the bias sizing's DC bench reads; no DC flows through the coupling,
# so that bench's figures do not depend on the side, and the sized side is in the record
COUPLING_SIDE_UM = LARGEST_SIDE_UM

# Bottom plate: Metal5 beyond the MIM by the kit's Mim.c enclosure of 0.6 um
PLATE_ENCLOSURE_UM = 0.6
# Metal5 to substrate from Magic's ihp-sg13g2 extraction rules, nominal variant:
# "defaultoverlap allm5 metal5 pwell well 7.136" (aF/um2) and
# "defaultsideoverlap allm5 metal5 pwell well 27.527" (aF/um). The kit's cap_cmim model has no plate parasitic.
PLATE_AREA_F_PER_UM2 = 7.136e-18
PLATE_PERIMETER_F_PER_UM = 27.527e-18

# Output port per side of the 100 ohm differential load
PORT_OHM = 50.0

# Frequency of the coupling's sizing
FREQUENCY_HZ = 5.5e9


class SizingError(ValueError):
    """A record that the output sizing cannot use."""


@dataclass(frozen=True)
class Node:
    """One output node's admittance per side at one corner, without the port and the coupling."""

    corner: str
    # Load and sense rppd with both VGAs' collectors, from ngspice
    cell_conductance_s: float
    cell_capacitance_f: float
    # Bleed drain admittance from the VGA record
    bleed_conductance_s: float
    bleed_capacitance_f: float
    # Top-level wiring allotment
    allotment_f: float

    def admittance(self, frequency_hz: float) -> complex:
        omega = 2 * math.pi * frequency_hz
        conductance = self.cell_conductance_s + self.bleed_conductance_s
        return conductance + 1j * omega * (self.cell_capacitance_f + self.bleed_capacitance_f + self.allotment_f)


def load_length_um(load_ohm: float, sheet_ohm: float) -> float:
    """Return the rppd length that gives the load resistance at 27 degrees."""
    return round(kit.rppd_length(load_ohm, LOAD_WIDTH_UM * 1e-6, sheet_ohm) * 1e6, 2)


def output_devices(load_length: float, bleed: dict, coupling_side_um: float) -> list[dict]:
    """Return the output cell's devices, each side's in the same order."""
    devices = []
    for side in ("p", "n"):
        output = f"out_{side}"
        devices += [
            rppd(f"load_{side}", "vcc", output, LOAD_WIDTH_UM, load_length),
            mos(f"bleed_{side}", "sg13_lv_pmos", output, "bleed_gate", "vcc", "vcc", bleed["w"], bleed["l"], bleed["ng"]),
            rppd(f"sense_{side}", output, "common_mode", SENSE_WIDTH_UM, SENSE_LENGTH_UM),
            # Put the bottom plate on the port side, where its substrate capacitance costs least
            cmim(f"couple_{side}", output, f"rfout_{side}", coupling_side_um),
        ]
    devices += [
        cmim("gate_decoupling", "bleed_gate", "vcc", GATE_DECOUPLING_UM),
        cmim("sense_decoupling", "common_mode", "gnd", SENSE_DECOUPLING_UM),
    ]
    return devices


def plate_capacitance_f(side_um: float, area_f_per_um2: float = PLATE_AREA_F_PER_UM2, perimeter_f_per_um: float = PLATE_PERIMETER_F_PER_UM) -> float:
    """Return the bottom plate's capacitance to substrate for a square MIM side."""
    plate = side_um + 2 * PLATE_ENCLOSURE_UM
    return area_f_per_um2 * plate * plate + perimeter_f_per_um * 4 * plate


def coupling_loss_db(node: complex, coupling_f: float, plate_f: float, frequency_hz: float, port_ohm: float = PORT_OHM) -> float:
    """Return the port voltage lost to the coupling, against the node driving the port directly.

    The collectors drive the node admittance; the cap_cmim, with the kit's series
    resistance, runs to the port, and its bottom plate loads the port side.
    """
    omega = 2 * math.pi * frequency_hz
    series = kit.CMIM_SERIES_OHM + 1 / (1j * omega * coupling_f)
    port = 1 / (1 / port_ohm + 1j * omega * plate_f)
    # Port voltage per collector current, with and without the coupling
    coupled = port / (series + port) / (node + 1 / (series + port))
    direct = 1 / (node + 1 / port_ohm)
    return 20 * math.log10(abs(direct / coupled))


def candidate_losses(nodes: list[Node], passives: dict, sides: tuple = COUPLING_SIDES_UM, frequency_hz: float = FREQUENCY_HZ,
                     area_f_per_um2: float = PLATE_AREA_F_PER_UM2, perimeter_f_per_um: float = PLATE_PERIMETER_F_PER_UM) -> dict:
    """Return each side's coupling loss per corner, with the corner's MIM area capacitance."""
    losses = {}
    for side in sides:
        plate = plate_capacitance_f(side, area_f_per_um2, perimeter_f_per_um)
        losses[side] = {}
        for node in nodes:
            coupling = kit.cmim_capacitance(side * 1e-6, side * 1e-6, passives[node.corner].cmim_area_f_per_um2)
            losses[side][node.corner] = coupling_loss_db(node.admittance(frequency_hz), coupling, plate, frequency_hz)
    return losses


def worst(losses: dict) -> tuple[str, float]:
    """Return the corner with the largest loss and that loss."""
    corner = max(losses, key=losses.get)
    return corner, losses[corner]


def pick_side(losses: dict) -> float:
    """Return the side whose worst corner loses least; the smaller side on a tie."""
    return min(sorted(losses), key=lambda side: worst(losses[side])[1])


def read_vga(path: Path) -> dict:
    """Read the load, the bleed device and what sets the collectors' bias from the VGA's record."""
    try:
        record = json.loads(Path(path).read_text())
        bleed = record["bleed"]
        corners = {entry["corner"]: {"path_current_a": float(entry["path_current_ma"]) * 1e-3, "share": float(entry["maximum_gain_share"])}
                   for entry in record["corners"]}
        for name in corners:
            corners[name]["bleed_conductance_s"] = float(bleed["conductance_s"][name])
            corners[name]["bleed_capacitance_f"] = float(bleed["capacitance_f"][name])
        choice = {key: int(record["choice"][key]) for key in ("steering_nx", "steering_repeats", "cascode_nx", "cascode_repeats")}
        levels = {key: float(record["levels"][key]) for key in ("dump_base_v", "cascode_base_v", "off_base_v", "output_v")}
        return {
            "load_ohm": float(record["load"]["load_ohm"]),
            "bleed": {"w": float(bleed["width_um"]), "l": float(bleed["length_um"]), "ng": int(bleed["fingers"])},
            "corners": corners,
            "choice": choice,
            "levels": levels,
        }
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SizingError(f"cannot read the VGA record {path}: {error}") from None


def vga_collector_lines(name: str, vga: dict, path_current_a: float, share: float) -> list[str]:
    """Return one VGA's devices that meet the outputs, biased at a DC share by a translinear replica."""
    choice, levels = vga["choice"], vga["levels"]
    side = path_current_a / 2
    steering = f"npn13G2 Nx={choice['steering_nx']}"
    lines = [
        f"Vdump_{name} vcc dump_{name} {levels['dump_base_v']!r}",
        f"Vcascode_{name} vcc cascode_{name} {levels['cascode_base_v']!r}",
        f"Voff_{name} vcc off_{name} {levels['off_base_v']!r}",
        # Set the conducting quad line over the dump base as a replica pair of the steering devices would
        f"Equad_{name} quad_{name} dump_{name} replica_off_{name} replica_on_{name} 1",
        f"Vreplica_{name} vcc replica_{name} {levels['dump_base_v']!r}",
        f"Ireplica_on_{name} replica_on_{name} 0 {share * side!r}",
        f"Ireplica_off_{name} replica_off_{name} 0 {(1 - share) * side!r}",
    ]
    for repeat in range(choice["steering_repeats"]):
        lines += [
            f"Xreplica_on_{name}_{repeat} replica_{name} replica_{name} replica_on_{name} 0 {steering}",
            f"Xreplica_off_{name}_{repeat} replica_{name} replica_{name} replica_off_{name} 0 {steering}",
        ]
    # Feed each half from an ideal sink in place of the lower pair
    for half, conducting, off in (("p", "out_p", "out_n"), ("n", "out_n", "out_p")):
        lower = f"lower_{name}_{half}"
        lines.append(f"Ilower_{name}_{half} {lower} 0 {side!r}")
        for repeat in range(choice["steering_repeats"]):
            lines += [
                f"Xpositive_{name}_{half}_{repeat} {conducting} quad_{name} {lower} 0 {steering}",
                f"Xnegative_{name}_{half}_{repeat} {off} off_{name} {lower} 0 {steering}",
                f"Xdump_{name}_{half}_{repeat} dump_node_{name} dump_{name} {lower} 0 {steering}",
            ]
    for output in ("out_p", "out_n"):
        for repeat in range(choice["cascode_repeats"]):
            lines.append(f"Xcascode_{name}_{output}_{repeat} {output} cascode_{name} dump_node_{name} 0 npn13G2 Nx={choice['cascode_nx']}")
    return lines


def node_deck(context: CornerContext, vga: dict, load_length: float, frequency_hz: float) -> str:
    """Return a deck that prints one output side's differential admittance of the loads, sense resistors and both VGAs."""
    corner = context.corner
    point = vga["corners"][corner.name]
    output_level = corner.vdd - vga["levels"]["output_v"]
    lines = [
        f"* output node admittance at {corner.name}",
        simulate.model_lines(corner.res, corner.cap, corner.hbt, corner.temp),
        f"Vsupply vcc 0 {corner.vdd!r}",
        # Hold both outputs at their level and drive them in antiphase
        f"Vout_p out_p 0 dc {output_level!r} ac 0.5",
        f"Vout_n out_n 0 dc {output_level!r} ac 0.5 180",
    ]
    for side in ("p", "n"):
        lines += [
            f"Xload_{side} vcc out_{side} 0 rppd w={LOAD_WIDTH_UM}u l={load_length}u",
            f"Xsense_{side} out_{side} common_mode 0 rppd w={SENSE_WIDTH_UM}u l={SENSE_LENGTH_UM}u",
        ]
    lines.append(f"Xsense_decoupling common_mode 0 cap_cmim w={SENSE_DECOUPLING_UM}u l={SENSE_DECOUPLING_UM}u")
    # Bias both VGAs at the maximum-gain share; their collector junctions barely move with the share
    for name in ("i", "q"):
        lines += vga_collector_lines(name, vga, point["path_current_a"], point["share"])
    lines += [
        ".control",
        f"ac lin 1 {frequency_hz!r} {frequency_hz!r}",
        "let admittance = -i(Vout_p) / 0.5",
        "let conductance = real(admittance)",
        f"let capacitance = imag(admittance) / (2 * pi * {frequency_hz!r})",
        "print conductance capacitance",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def node_admittances(corners: list[CornerContext], vga: dict, load_length: float, allotment_f: float, folder: Path,
                     frequency_hz: float = FREQUENCY_HZ) -> list[Node]:
    """Return each corner's output node, from ngspice for the cell's devices and the VGA record for the bleed."""
    nodes = []
    for context in corners:
        name = context.corner.name
        figures = simulate.run(node_deck(context, vga, load_length, frequency_hz), Path(folder) / name)
        if "conductance" not in figures or "capacitance" not in figures:
            raise simulate.SimulationError(f"the output node deck at {name} printed no admittance")
        point = vga["corners"][name]
        nodes.append(Node(name, figures["conductance"], figures["capacitance"], point["bleed_conductance_s"], point["bleed_capacitance_f"], allotment_f))
    return nodes


def table(losses: dict, chosen: float, nominal: kit.PassiveCorner) -> str:
    """Format each candidate's coupling loss per corner, with its capacitance at tt."""
    names = list(next(iter(losses.values())))
    lines = [
        f"Output coupling at {FREQUENCY_HZ / 1e9:.2f} GHz: port voltage lost to the cap_cmim and its bottom plate, per corner",
        f"{'side um':>8} {'C pF':>6} {'plate fF':>9} " + " ".join(f"{name:>10}" for name in names) + f" {'worst dB':>9}",
    ]
    for side, row in losses.items():
        typical_f = kit.cmim_capacitance(side * 1e-6, side * 1e-6, nominal.cmim_area_f_per_um2)
        mark = "  chosen" if side == chosen else ""
        lines.append(
            f"{side:>8.1f} {typical_f * 1e12:>6.2f} {plate_capacitance_f(side) * 1e15:>9.1f} "
            + " ".join(f"{row[name]:>10.4f}" for name in names) + f" {worst(row)[1]:>9.4f}{mark}"
        )
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="List the output cell's devices and size its coupling capacitors.")
    parser.add_argument("--limits", default="signoff/vector_modulator.limits.toml")
    parser.add_argument("--vga", default="build/sizing/gilbert_vga.json")
    parser.add_argument("--output", default="build/sizing/output.json")
    arguments = parser.parse_args(argv)

    # Take the output node's wiring allotment from the top-level sizing
    from vilma.sizing.modulator import OUTPUT_NODE_ALLOTMENT_F

    # Load the inputs before writing anything
    try:
        corners = contexts(Path(arguments.limits))
        nominal = typical(corners).passive
        vga = read_vga(Path(arguments.vga))
        missing = [context.corner.name for context in corners if context.corner.name not in vga["corners"]]
        if missing:
            raise SizingError(f"the VGA record {arguments.vga} has no corner {', '.join(missing)}")
    except (kit.KitError, SizingError) as error:
        print(f"output sizing: {error}", file=sys.stderr)
        return 2
    length = load_length_um(vga["load_ohm"], nominal.rppd_sheet_ohm)
    print(f"output sizing: load {vga['load_ohm']:.0f} ohm as rppd w {LOAD_WIDTH_UM} um l {length} um")

    # Find each corner's output node and each candidate's coupling loss
    print("output sizing: node admittance of the loads, sense resistors and both VGAs' collectors per corner in ngspice")
    try:
        nodes = node_admittances(corners, vga, length, OUTPUT_NODE_ALLOTMENT_F, Path(arguments.output).parent / "output_node")
    except (simulate.SimulationError, kit.KitError) as error:
        print(f"output sizing: {error}", file=sys.stderr)
        return 2
    for node in nodes:
        print(
            f"  {node.corner:<10} loads, sense and collectors {node.cell_conductance_s * 1e3:.3f} mS {node.cell_capacitance_f * 1e15:.1f} fF, "
            f"bleed {node.bleed_conductance_s * 1e3:.3f} mS {node.bleed_capacitance_f * 1e15:.1f} fF, wiring {node.allotment_f * 1e15:.0f} fF"
        )
    passives = {context.corner.name: context.passive for context in corners}
    losses = candidate_losses(nodes, passives)
    side = pick_side(losses)
    print(table(losses, side, nominal))
    corner, loss = worst(losses[side])
    print(f"output sizing: coupling {side:g} um square, worst loss {loss:.4f} dB at {corner}")

    # Write the record
    devices = output_devices(length, vga["bleed"], side)
    record = {
        "generator": "vilma.sizing.output",
        "vga_record": arguments.vga,
        "load_ohm": vga["load_ohm"],
        "coupling_side_um": side,
        "coupling": {
            "frequency_hz": FREQUENCY_HZ,
            "plate_area_f_per_um2": PLATE_AREA_F_PER_UM2,
            "plate_perimeter_f_per_um": PLATE_PERIMETER_F_PER_UM,
            "plate_enclosure_um": PLATE_ENCLOSURE_UM,
            "loss_db": losses[side],
            "candidates": [{"side_um": candidate, "loss_db": row} for candidate, row in losses.items()],
        },
        "nodes": [asdict(node) for node in nodes],
        "output": {"ports": OUTPUT_PORTS, "devices": devices},
    }
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(record, indent=2) + "\n")
    print(f"output sizing: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
