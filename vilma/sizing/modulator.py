"""Top-level sizing."""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path
from typing import Callable

import numpy as np

from vilma import kit, simulate
from vilma.sizing import bias, output, polyphase, vga
from vilma.spec import Spec, SpecError, load_spec

# Capacitance allotments of the top-level wiring, which the top-level layout is held to.
# Each output node (out_p, out_n): the Metal5 tracks that join both VGAs' collectors to the
# output cell beside them, with their neighbours and vias. The plan's review estimated 50 to
# 100 fF per side for a route to the bias cell and back; the bleeds now sit at the output join,
# so the low end holds.
OUTPUT_NODE_ALLOTMENT_F = 50e-15
# Each filter output (i_p, i_n, q_p, q_n): the shielded track from the filter's output edge to
# the abutting VGA's lower-pair base, with its shield lines. The review estimated 8 to 15 fF for
# a route to the far VGA; the VGAs now abut the filter, so the low end holds.
FILTER_OUTPUT_ALLOTMENT_F = 8e-15

# Budget of the plan: S21 at r = 0.9, every corner
S21_BUDGET_DB = vga.S21_BUDGET_DB
RADIUS = vga.MAXIMUM_GAIN_RADIUS

# Corner of the predicted table, at which the fit is made
TABLE_CORNER = "tt"

# Step of the printed sensitivity to each allotment
SENSITIVITY_STEP_F = 10e-15


class ModulatorError(ValueError):
    """A record or a state that the top-level sizing cannot use."""


@dataclass(frozen=True)
class Inputs:
    """What the top-level sizing reads from the cells' records."""

    geometry: polyphase.Geometry
    filter_load: polyphase.Load
    choice: vga.Choice
    levels: vga.Levels
    nodes: dict
    coupling_loss_db: dict
    coupling_side_um: float
    shares_tt: list
    step_v: float


@dataclass(frozen=True)
class CornerS21:
    """The top-level S21 at r = 0.9 at one corner, with its parts."""

    corner: str
    vga_input_ohm: float
    vga_input_f: float
    filter_loss_db: float
    vga_gain_db: float
    coupling_loss_db: float
    s21_db: float


def read_json(path: Path, words: str) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise ModulatorError(f"cannot read the {words} {path}: {error.strerror}; run make sizing") from None
    except ValueError as error:
        raise ModulatorError(f"the {words} {path} is not JSON: {error}") from None


def read_inputs(polyphase_path: Path, vga_path: Path, output_path: Path, bias_path: Path) -> Inputs:
    """Read and check the cells' records, failing with one line that names the record."""
    records = {
        "polyphase": (polyphase_path, "polyphase sizing record"),
        "vga": (vga_path, "VGA sizing record"),
        "output": (output_path, "output sizing record"),
        "bias": (bias_path, "bias sizing record"),
    }
    loaded = {key: read_json(path, words) for key, (path, words) in records.items()}
    current = "polyphase"
    try:
        fields = {key: tuple(value) if isinstance(value, list) else value for key, value in loaded["polyphase"]["geometry"].items()}
        geometry = polyphase.Geometry(**fields)
        filter_load = polyphase.Load(**loaded["polyphase"]["load"])
        current = "vga"
        choice = vga.Choice(**loaded["vga"]["choice"])
        levels = vga.Levels(**loaded["vga"]["levels"])
        current = "output"
        nodes = {entry["corner"]: output.Node(**entry) for entry in loaded["output"]["nodes"]}
        coupling = {name: float(value) for name, value in loaded["output"]["coupling"]["loss_db"].items()}
        side = float(loaded["output"]["coupling_side_um"])
        frequency = float(loaded["output"]["coupling"]["frequency_hz"])
        current = "bias"
        law = loaded["bias"]["control_law"]
        step_v = float(law["step_v"])
        shares_tt = [float(value) for value in law["shares_tt"]]
    except KeyError as error:
        path, words = records[current]
        raise ModulatorError(f"the {words} {path} has no {error.args[0]}; run make sizing") from None
    except (TypeError, ValueError, AttributeError) as error:
        path, words = records[current]
        raise ModulatorError(f"the {words} {path} does not have the expected layout: {error}") from None

    # Refuse an output record sized for another allotment or frequency
    path, words = records["output"]
    for node in nodes.values():
        if not math.isclose(node.allotment_f, OUTPUT_NODE_ALLOTMENT_F, rel_tol=1e-9):
            raise ModulatorError(f"the {words} {path} holds {node.allotment_f * 1e15:g} fF of wiring, not the allotment of {OUTPUT_NODE_ALLOTMENT_F * 1e15:g} fF; run make sizing")
    if frequency != output.FREQUENCY_HZ:
        raise ModulatorError(f"the {words} {path} sized the coupling at {frequency / 1e9:g} GHz, not {output.FREQUENCY_HZ / 1e9:g} GHz")
    if step_v <= 0:
        raise ModulatorError(f"the control step {step_v} V of {bias_path} is not positive")
    return Inputs(geometry, filter_load, choice, levels, nodes, coupling, side, shares_tt, step_v)


def filter_transfer(inputs: Inputs, context: vga.CornerContext, admittance: tuple, allotment_f: float, spec: Spec) -> tuple[complex, complex]:
    """Return the filter's I and Q outputs per volt of source EMF, loaded by the VGA's input and the allotment."""
    conductance, capacitance = admittance
    load = replace(
        inputs.filter_load,
        source_ohm=spec.port_impedance_ohm / 2,
        load_resistance_ohm=1 / conductance,
        load_capacitance_f=capacitance + allotment_f,
    )
    values = polyphase.corner_values(inputs.geometry, context.passive)
    in_phase, quadrature = polyphase.solve(values, load, np.array([spec.centre_frequency_hz]))
    return complex(in_phase[0]), complex(quadrature[0])


def filter_loss_db(in_phase: complex, quadrature: complex) -> float:
    """Return the filter's loss against a matched load, on the weaker output."""
    return -20 * math.log10(min(abs(in_phase), abs(quadrature)) / 0.5)


def node_load(node: output.Node, port_ohm: float) -> vga.Load:
    """Return the VGA's load with the output node's full admittance, its wiring allotment included."""
    return vga.Load(
        load_ohm=1 / node.cell_conductance_s,
        bleed_conductance_s=node.bleed_conductance_s,
        bleed_capacitance_f=node.bleed_capacitance_f,
        node_capacitance_f=node.cell_capacitance_f + node.allotment_f,
        port_ohm=port_ohm,
    )


def vga_gain(inputs: Inputs, context: vga.CornerContext, nominal: kit.PassiveCorner, load: vga.Load, weight: float, frequency_hz: float) -> float:
    """Return the VGA's voltage gain at a signal share, from the VGA sizing's model."""
    current = vga.reference_current(inputs.choice.path_current_a, nominal, context.passive)
    degeneration = vga.degeneration_ohm(inputs.choice.degeneration_units, context.passive)
    return vga.gain(inputs.choice, context.hbt, current, degeneration, weight, load, frequency_hz)


def corner_s21(inputs: Inputs, context: vga.CornerContext, nominal: kit.PassiveCorner, admittance: tuple, spec: Spec,
               output_allotment_f: float = OUTPUT_NODE_ALLOTMENT_F, filter_allotment_f: float = FILTER_OUTPUT_ALLOTMENT_F) -> CornerS21:
    """Return S21 at r = 0.9 at one corner: the filter's loss, the VGA's gain and the coupling's loss."""
    name = context.corner.name
    in_phase, quadrature = filter_transfer(inputs, context, admittance, filter_allotment_f, spec)
    loss = filter_loss_db(in_phase, quadrature)
    # Take the record's coupling loss unless the sensitivity moves the output allotment
    node = replace(inputs.nodes[name], allotment_f=output_allotment_f)
    gain = 20 * math.log10(vga_gain(inputs, context, nominal, node_load(node, spec.port_impedance_ohm / 2), RADIUS, spec.centre_frequency_hz))
    coupling = inputs.coupling_loss_db[name]
    if output_allotment_f != OUTPUT_NODE_ALLOTMENT_F:
        coupling = recoupled_loss_db(inputs, context, node)
    return CornerS21(name, 1 / admittance[0], admittance[1], loss, gain, coupling, gain - loss - coupling)


def recoupled_loss_db(inputs: Inputs, context: vga.CornerContext, node: output.Node) -> float:
    """Return the chosen coupling's loss on a node with another wiring allotment."""
    side = inputs.coupling_side_um
    coupling = kit.cmim_capacitance(side * 1e-6, side * 1e-6, context.passive.cmim_area_f_per_um2)
    return output.coupling_loss_db(node.admittance(output.FREQUENCY_HZ), coupling, output.plate_capacitance_f(side), output.FREQUENCY_HZ)


def weakest(results: list[CornerS21]) -> CornerS21:
    """Return the corner with the least S21."""
    return min(results, key=lambda result: result.s21_db)


def s21_misses(results: list[CornerS21]) -> list[str]:
    """Name each corner whose S21 falls under the budget."""
    return [f"{result.corner}: S21 {result.s21_db:.2f} dB < {S21_BUDGET_DB} dB" for result in results if result.s21_db < S21_BUDGET_DB]


def s21_table(results: list[CornerS21]) -> str:
    """Format the per-corner S21 with its parts."""
    lines = [
        f"Top-level S21 at r = {RADIUS} and 5.50 GHz, per corner, with {OUTPUT_NODE_ALLOTMENT_F * 1e15:g} fF per output node "
        f"and {FILTER_OUTPUT_ALLOTMENT_F * 1e15:g} fF per filter output",
        f"{'corner':<10} {'VGA input':>16} {'filter loss':>12} {'VGA gain':>9} {'coupling':>9} {'S21':>7}  verdict",
        f"{'':<10} {'ohm, fF':>16} {'dB':>12} {'dB':>9} {'dB':>9} {'dB':>7}",
    ]
    for result in results:
        verdict = "meets the budget" if result.s21_db >= S21_BUDGET_DB else f"MISS: under {S21_BUDGET_DB} dB"
        lines.append(
            f"{result.corner:<10} {result.vga_input_ohm:>9.0f} {result.vga_input_f * 1e15:>6.1f} {result.filter_loss_db:>12.2f} "
            f"{result.vga_gain_db:>9.2f} {result.coupling_loss_db:>9.3f} {result.s21_db:>7.2f}  {verdict}"
        )
    lines += [
        "from ngspice: the VGA's input admittance (lower pair under its steering devices, vilma.sizing.vga), the output node's loads,",
        "  sense resistors and both VGAs' collectors (vilma.sizing.output), and the bleed's drain admittance (the VGA record)",
        "hand models: the filter's nodal solution (vilma.sizing.polyphase), the VGA's gain x |Z| / (r_e + R_E + R_E,kit) (vilma.sizing.vga),",
        "  the coupling network with Magic's Metal5 plate figures (vilma.sizing.output), and both wiring allotments",
    ]
    return "\n".join(lines)


def quadrant_bits(state: int, states: int) -> tuple[int, int]:
    """Return si and sq of a state by its quadrant number, so that the one-path states take their quadrant's bits."""
    quadrant = state // (states // 4)
    return int(quadrant in (1, 2)), int(quadrant in (2, 3))


def state_table(states: int, radius: float, paths: tuple[complex, complex], to_dc: Callable[[float], float],
                to_signal: Callable[[float], float], shares_tt: list, step_v: float) -> list[dict]:
    """Return the predicted table: each state's bits, control voltages, and predicted phase and gain.

    paths holds the I and Q paths' complex gains at unit signal share, from the source EMF to the
    port referred to a matched load. to_dc maps a signal share to its DC share, and to_signal back.
    A zero weight leaves its path at 0 V, the control cell's floor, whose small share the prediction keeps.
    """
    in_phase, quadrature = vga.ideal_weights(states, radius)
    reference = paths[0] / abs(paths[0])
    table = []
    for state in range(states):
        si, sq = quadrant_bits(state, states)
        voltages, total = [], 0j
        for weight, bit, path, name in ((in_phase[state], si, paths[0], "wi"), (quadrature[state], sq, paths[1], "wq")):
            if weight != 0 and (weight < 0) != bool(bit):
                raise ModulatorError(f"state {state}: the {name} weight {weight:+.4f} disagrees with its quadrant bit {bit}")
            if weight == 0:
                voltage = 0.0
            else:
                try:
                    voltage = bias.control_voltage(list(shares_tt), step_v, to_dc(abs(float(weight))))
                except bias.SizingError as error:
                    raise ModulatorError(f"state {state} ({name}, weight {abs(weight):.4f}): the control cell cannot reach it: {error}") from None
            # Take the share back from the tt curve at the voltage, so that the floor's share counts
            share = to_signal(float(np.interp(voltage, step_v * np.arange(len(shares_tt)), shares_tt)))
            total += (-1 if bit else 1) * share * path
            voltages.append(voltage)
        # Resolve the sum on the I path's axis
        resolved = total / reference
        phase = math.degrees(math.atan2(resolved.imag, resolved.real)) % 360.0
        table.append({
            "state": state,
            "phase_deg": 360.0 / states * state,
            "si": si,
            "sq": sq,
            "wi_v": voltages[0],
            "wq_v": voltages[1],
            "predicted_phase_deg": phase,
            "predicted_gain_db": 20 * math.log10(math.hypot(resolved.real, resolved.imag)),
        })
    return table


def lut_table(rows: list[dict]) -> str:
    """Format the predicted table."""
    lines = [
        f"Predicted table at r = {RADIUS}, {TABLE_CORNER}, 5.50 GHz (phase referred to the I path)",
        f"{'state':>5} {'phase':>7} {'si':>3} {'sq':>3} {'wi V':>7} {'wq V':>7} {'predicted':>10} {'error':>7} {'gain dB':>8}",
    ]
    for row in rows:
        error = (row["predicted_phase_deg"] - row["phase_deg"] + 180.0) % 360.0 - 180.0
        lines.append(
            f"{row['state']:>5} {row['phase_deg']:>7.1f} {row['si']:>3} {row['sq']:>3} {row['wi_v']:>7.4f} {row['wq_v']:>7.4f} "
            f"{row['predicted_phase_deg']:>10.2f} {error:>+7.2f} {row['predicted_gain_db']:>8.2f}"
        )
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Print the top-level S21 per corner and the predicted table of the 16 states.")
    parser.add_argument("--spec", default="specs/c_band.toml")
    parser.add_argument("--limits", default="signoff/vector_modulator.limits.toml")
    parser.add_argument("--polyphase", default="build/sizing/polyphase.json")
    parser.add_argument("--vga", default="build/sizing/gilbert_vga.json")
    parser.add_argument("--output-record", default="build/sizing/output.json")
    parser.add_argument("--bias", default="build/sizing/bias.json")
    parser.add_argument("--output", default="build/sizing/vector_modulator.json")
    arguments = parser.parse_args(argv)

    # Load the inputs before writing anything
    try:
        spec = load_spec(arguments.spec)
        corners = vga.contexts(Path(arguments.limits))
        names = [context.corner.name for context in corners]
        if TABLE_CORNER not in names:
            raise ModulatorError(f"the limits file {arguments.limits} has no {TABLE_CORNER} corner")
        inputs = read_inputs(Path(arguments.polyphase), Path(arguments.vga), Path(arguments.output_record), Path(arguments.bias))
        missing = [name for name in names if name not in inputs.nodes or name not in inputs.coupling_loss_db]
        if missing:
            raise ModulatorError(f"the output sizing record {arguments.output_record} has no corner {', '.join(missing)}; run make sizing")
        if spec.centre_frequency_hz != output.FREQUENCY_HZ:
            raise ModulatorError(f"the coupling was sized at {output.FREQUENCY_HZ / 1e9:g} GHz, not the centre {spec.centre_frequency_hz / 1e9:g} GHz")
    except (SpecError, kit.KitError, ModulatorError) as error:
        print(f"modulator sizing: {error}", file=sys.stderr)
        return 2
    nominal = vga.typical(corners)

    # Find the VGA's input per corner in ngspice
    print(f"modulator sizing: {spec.name}, {len(corners)} corners, VGA input admittance per corner in ngspice")
    try:
        found = vga.input_admittances(inputs.choice, inputs.levels, spec, corners, Path(arguments.output).parent / "modulator_runs")
    except (simulate.SimulationError, kit.KitError) as error:
        print(f"modulator sizing: {error}", file=sys.stderr)
        return 2
    admittances = {name: found[(name, inputs.choice.degeneration_units)] for name in names}

    # Print S21 per corner and each allotment's cost at the weakest corner
    results = [corner_s21(inputs, context, nominal.passive, admittances[context.corner.name], spec) for context in corners]
    print(s21_table(results))
    weak = weakest(results)
    context = next(context for context in corners if context.corner.name == weak.corner)
    output_step = corner_s21(inputs, context, nominal.passive, admittances[weak.corner], spec, output_allotment_f=OUTPUT_NODE_ALLOTMENT_F + SENSITIVITY_STEP_F)
    filter_step = corner_s21(inputs, context, nominal.passive, admittances[weak.corner], spec, filter_allotment_f=FILTER_OUTPUT_ALLOTMENT_F + SENSITIVITY_STEP_F)
    print(
        f"weakest corner {weak.corner}: S21 {weak.s21_db:.2f} dB; each {SENSITIVITY_STEP_F * 1e15:g} fF more costs "
        f"{weak.s21_db - output_step.s21_db:.3f} dB on an output node and {weak.s21_db - filter_step.s21_db:.3f} dB on a filter output"
    )
    misses = s21_misses(results)
    for miss in misses:
        print(f"modulator sizing: miss: {miss}")

    # Predict the table at tt from each path's complex gain
    tt = nominal.corner.name
    in_phase, quadrature = filter_transfer(inputs, nominal, admittances[tt], FILTER_OUTPUT_ALLOTMENT_F, spec)
    load = node_load(inputs.nodes[tt], spec.port_impedance_ohm / 2)
    unit = vga_gain(inputs, nominal, nominal.passive, load, 1.0, spec.centre_frequency_hz) * 10 ** (-inputs.coupling_loss_db[tt] / 20)
    paths = (unit * in_phase / 0.5, unit * quadrature / 0.5)
    side = inputs.choice.path_current_a / 2
    try:
        rows = state_table(
            spec.states, RADIUS, paths,
            lambda weight: vga.dc_share(weight, inputs.choice, nominal.hbt, side),
            lambda share: vga.small_signal_share(share, inputs.choice, nominal.hbt, side),
            inputs.shares_tt, inputs.step_v,
        )
    except ModulatorError as error:
        print(f"modulator sizing: {error}", file=sys.stderr)
        return 2
    print(lut_table(rows))

    # Write the record
    record = {
        "generator": "vilma.sizing.modulator",
        "spec": spec.name,
        "records": {"polyphase": arguments.polyphase, "vga": arguments.vga, "output": arguments.output_record, "bias": arguments.bias},
        "allotments": {"output_node_f": OUTPUT_NODE_ALLOTMENT_F, "filter_output_f": FILTER_OUTPUT_ALLOTMENT_F},
        "radius": RADIUS,
        "frequency_hz": spec.centre_frequency_hz,
        "corners": [asdict(result) for result in results],
        "misses": misses,
        "sensitivity_db_per_10ff": {
            "corner": weak.corner,
            "output_node": weak.s21_db - output_step.s21_db,
            "filter_output": weak.s21_db - filter_step.s21_db,
        },
        "table_corner": tt,
        "states": rows,
    }
    path = Path(arguments.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2) + "\n")
    print(f"modulator sizing: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
