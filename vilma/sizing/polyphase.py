"""Polyphase filter sizing."""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from vilma import kit
from vilma.spec import Spec, SpecError, load_spec

# Budgets of the plan, not of the modulator's specification
LOSS_BUDGET_DB = 5.0
PHASE_BUDGET_DEG = 2.0
AMPLITUDE_BUDGET_DB = 0.5

# Share of each imbalance budget that the nominal design may use
DESIGN_SHARE = 0.6

# Layout grid of the kit in um
GRID_UM = 0.005

# Floorplan shared by the generator and the layout: two dummies at each row end,
# eight branch columns in common-centroid order, and one dummy resistor row per stage
FLOORPLAN = {"dummies_per_end": 2, "branch_columns": 8, "dummy_rows_per_stage": 1}

# Frequency points across the band
BAND_POINTS = 21


@dataclass(frozen=True)
class Load:
    """What the filter sees around it, per side or per output node."""

    source_ohm: float = 50.0
    # One input of the Gilbert-cell VGA; main() takes it from netlist/gilbert_vga_input.json
    load_capacitance_f: float = 60e-15
    load_resistance_ohm: float = 20e3
    # Wiring and plate capacitance per filter node, and wiring in series with each branch
    # resistor (tracks, vias and the resistor heads' contact bars), which bring the loss and
    # the slow_cold phase within 0.1 dB and 0.1 degree of Magic's rc extraction of the drawn cell
    node_capacitance_f: float = 28e-15
    branch_wiring_ohm: float = 8.0


@dataclass(frozen=True)
class Geometry:
    """Drawn sizes of the filter's devices, in um on the layout grid."""

    # Unit resistors and unit capacitors in parallel per branch
    units_per_branch: int
    resistor_width_um: float
    resistor_length_um: tuple[float, float]
    capacitor_side_um: tuple[float, float]
    coupling_side_um: float
    bias_width_um: float
    bias_length_um: float


@dataclass(frozen=True)
class Values:
    """Element values of the filter at one corner."""

    resistance_ohm: tuple[float, float]
    capacitance_f: tuple[float, float]
    coupling_f: float
    bias_ohm: float


@dataclass(frozen=True)
class Figures:
    """Worst figures over the band at one corner."""

    corner: str
    loss_db: float
    amplitude_db: float
    phase_deg: float

    def misses(self) -> list[str]:
        """Name each budget that this corner misses."""
        found = []
        if self.loss_db > LOSS_BUDGET_DB:
            found.append(f"loss {self.loss_db:.2f} dB > {LOSS_BUDGET_DB} dB")
        if abs(self.amplitude_db) > AMPLITUDE_BUDGET_DB:
            found.append(f"amplitude {self.amplitude_db:+.2f} dB beyond {AMPLITUDE_BUDGET_DB} dB")
        if abs(self.phase_deg) > PHASE_BUDGET_DEG:
            found.append(f"phase {self.phase_deg:+.2f} deg beyond {PHASE_BUDGET_DEG} deg")
        return found


def snap(length_m: float) -> float:
    """Round a length in metres to the layout grid, in um."""
    return round(round(length_m * 1e6 / GRID_UM) * GRID_UM, 3)


def solve(values: Values, load: Load, frequencies_hz: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Return the differential I and Q outputs per volt of differential source EMF."""
    omega = 2 * np.pi * np.asarray(frequencies_hz, dtype=float)
    resistance = np.repeat(np.asarray(values.resistance_ohm, dtype=float)[:, None], 4, axis=1)
    capacitance = np.repeat(np.asarray(values.capacitance_f, dtype=float)[:, None], 4, axis=1)
    return solve_branches(omega, resistance, capacitance, np.full(2, values.coupling_f), np.full(2, values.bias_ohm), load)


def solve_branches(omega: np.ndarray, resistance: np.ndarray, capacitance: np.ndarray, coupling: np.ndarray, bias_ohm: np.ndarray,
                   load: Load) -> tuple[np.ndarray, np.ndarray]:
    """Return the differential I and Q outputs per volt of source EMF with a value in every branch.

    omega is [point]; resistance and capacitance broadcast to [point, stage, branch], and coupling
    and bias_ohm to [point, side], so that a point is a frequency or a mismatch sample.
    """
    # Nodes: 0 rfin_p, 1 rfin_n, 2 a, 3 b, 4..7 stage-1 outputs, 8..11 stage-2 outputs
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    shape = np.broadcast_shapes(omega.shape, np.shape(resistance)[:-2], np.shape(capacitance)[:-2], np.shape(coupling)[:-1], np.shape(bias_ohm)[:-1])
    count = shape[0] if shape else 1
    omega = np.broadcast_to(omega, (count,))
    resistance = np.broadcast_to(resistance, (count, 2, 4))
    capacitance = np.broadcast_to(capacitance, (count, 2, 4))
    coupling = np.broadcast_to(coupling, (count, 2))
    bias_ohm = np.broadcast_to(bias_ohm, (count, 2))
    matrix = np.zeros((count, 12, 12), dtype=complex)
    current = np.zeros((count, 12), dtype=complex)

    def admit(first, second, admittance):
        matrix[:, first, first] += admittance
        if second is not None:
            matrix[:, second, second] += admittance
            matrix[:, first, second] -= admittance
            matrix[:, second, first] -= admittance

    # Stamp source, coupling and bias
    source = 1.0 / load.source_ohm
    admit(0, None, source)
    admit(1, None, source)
    current[:, 0] = 0.5 * source
    current[:, 1] = -0.5 * source
    for side in range(2):
        admit(side, 2 + side, 1j * omega * coupling[:, side])
        admit(2 + side, None, 1.0 / bias_ohm[:, side])

    # Stamp both stages: R from input k, C from input k-1, to output k
    inputs = [2, 2, 3, 3]
    for stage in range(2):
        outputs = [4 + 4 * stage + branch for branch in range(4)]
        for branch in range(4):
            admit(inputs[branch], outputs[branch], 1.0 / (resistance[:, stage, branch] + load.branch_wiring_ohm))
            admit(inputs[(branch - 1) % 4], outputs[branch], 1j * omega * capacitance[:, stage, branch])
        inputs = outputs

    # Stamp node parasitics and the VGA load
    for node in range(2, 12):
        admit(node, None, 1j * omega * load.node_capacitance_f)
    for node in range(8, 12):
        admit(node, None, 1.0 / load.load_resistance_ohm + 1j * omega * load.load_capacitance_f)

    voltages = np.linalg.solve(matrix, current[..., None])[..., 0]
    return voltages[:, 8] - voltages[:, 10], voltages[:, 9] - voltages[:, 11]


def figures(name: str, in_phase: np.ndarray, quadrature: np.ndarray) -> Figures:
    """Return the worst loss, amplitude imbalance and phase error over the points given."""
    # Refer the loss to the voltage that a matched load would see
    incident = 0.5
    smaller = np.minimum(np.abs(in_phase), np.abs(quadrature))
    loss = -20 * np.log10(smaller / incident)
    ratio = quadrature / in_phase
    amplitude = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.angle(ratio)) - 90.0
    phase = (phase + 180.0) % 360.0 - 180.0
    return Figures(
        corner=name,
        loss_db=float(np.max(loss)),
        amplitude_db=float(amplitude[np.argmax(np.abs(amplitude))]),
        phase_deg=float(phase[np.argmax(np.abs(phase))]),
    )


def corner_values(geometry: Geometry, corner: kit.PassiveCorner) -> Values:
    """Return the element values of a drawn filter at one corner."""
    units = geometry.units_per_branch
    width = geometry.resistor_width_um * 1e-6
    resistance = tuple(
        kit.rppd_resistance(width, length * 1e-6, corner.rppd_sheet_ohm, corner.temp) / units
        for length in geometry.resistor_length_um
    )
    capacitance = tuple(
        units * kit.cmim_capacitance(side * 1e-6, side * 1e-6, corner.cmim_area_f_per_um2)
        for side in geometry.capacitor_side_um
    )
    coupling_side = geometry.coupling_side_um * 1e-6
    coupling = kit.cmim_capacitance(coupling_side, coupling_side, corner.cmim_area_f_per_um2)
    bias = kit.rppd_resistance(
        geometry.bias_width_um * 1e-6, geometry.bias_length_um * 1e-6, corner.rppd_sheet_ohm, corner.temp
    )
    return Values(resistance, capacitance, coupling, bias)


@dataclass(frozen=True)
class Choice:
    """Targets from which the geometry is drawn."""

    stage_resistance_ohm: tuple[float, float]
    pole_hz: tuple[float, float]
    coupling_f: float
    bias_ohm: float = 2000.0
    units_per_branch: int = 2
    resistor_width_m: float = 2e-6
    bias_width_m: float = 1e-6


def vga_load(path: Path, source_ohm: float) -> Load:
    """Return the filter's surroundings with the VGA input that an ngspice run of the cell wrote."""
    figure = json.loads(Path(path).read_text())
    if figure.get("generator") != "vilma.sizing.vga_input":
        raise ValueError(f"{path} was not written by vilma.sizing.vga_input")
    resistance, capacitance = float(figure["resistance_ohm"]), float(figure["capacitance_f"])
    if not (resistance > 0 and capacitance > 0):
        raise ValueError(f"{path}: the VGA input {resistance} ohm, {capacitance} F is not a passive load")
    return Load(source_ohm=source_ohm, load_capacitance_f=capacitance, load_resistance_ohm=resistance)


def draw(choice: Choice, typical: kit.PassiveCorner, wiring_ohm: float = Load().branch_wiring_ohm) -> Geometry:
    """Turn target values into drawn sizes on the layout grid, each branch short by its wiring."""
    units = choice.units_per_branch
    lengths = tuple(
        snap(kit.rppd_length(units * (resistance - wiring_ohm), choice.resistor_width_m, typical.rppd_sheet_ohm))
        for resistance in choice.stage_resistance_ohm
    )
    sides = tuple(
        snap(kit.cmim_side(1.0 / (2 * math.pi * resistance * pole) / units, typical.cmim_area_f_per_um2))
        for resistance, pole in zip(choice.stage_resistance_ohm, choice.pole_hz)
    )
    coupling = snap(kit.cmim_side(choice.coupling_f, typical.cmim_area_f_per_um2))
    bias_length = snap(kit.rppd_length(choice.bias_ohm, choice.bias_width_m, typical.rppd_sheet_ohm))
    return Geometry(
        units, snap(choice.resistor_width_m), lengths, sides, coupling, snap(choice.bias_width_m), bias_length
    )


def rc_spread(corners: list[kit.PassiveCorner], typical: kit.PassiveCorner) -> tuple[float, float]:
    """Return the lowest and highest RC product over the corners, relative to typical."""
    probe = Geometry(1, 2.0, (4.0, 4.0), (10.0, 10.0), 40.0, 1.0, 8.0)
    nominal = corner_values(probe, typical)
    products = []
    for corner in corners:
        values = corner_values(probe, corner)
        products.append(values.resistance_ohm[0] * values.capacitance_f[0] / (nominal.resistance_ohm[0] * nominal.capacitance_f[0]))
    return min(products), max(products)


def choose(spec: Spec, corners: list[kit.PassiveCorner], load: Load) -> Choice:
    """Stagger the poles over the widened band and pick the stage resistances for least loss."""
    typical = next(corner for corner in corners if corner.name == "tt")
    low, high = rc_spread(corners, typical)
    # Widen the band by the RC spread; the poles move against RC
    widened_low = spec.band_low_hz * low
    widened_high = spec.band_high_hz * high
    centre = math.sqrt(widened_low * widened_high)
    # Keep the coupling reactance at a fifth of the source at the band's low edge
    coupling = 1.0 / (2 * math.pi * spec.band_low_hz * load.source_ohm / 5)
    best = None
    for stagger in np.arange(1.0, 2.51, 0.05):
        poles = (centre / math.sqrt(stagger), centre * math.sqrt(stagger))
        for first in range(100, 401, 25):
            for second in range(100, 401, 25):
                choice = Choice((float(first), float(second)), poles, coupling)
                results = evaluate(draw(choice, typical, load.branch_wiring_ohm), corners, load, spec)
                worst_loss = max(result.loss_db for result in results)
                worst_amplitude = max(abs(result.amplitude_db) for result in results)
                worst_phase = max(abs(result.phase_deg) for result in results)
                # Keep 40 % of each imbalance budget for mismatch and extraction
                if worst_amplitude > DESIGN_SHARE * AMPLITUDE_BUDGET_DB or worst_phase > DESIGN_SHARE * PHASE_BUDGET_DEG:
                    continue
                if best is None or worst_loss < best[0]:
                    best = (worst_loss, choice)
    if best is None:
        raise ValueError("no stagger and resistance keeps within the design share of the imbalance budgets")
    return best[1]


def evaluate(geometry: Geometry, corners: list[kit.PassiveCorner], load: Load, spec: Spec) -> list[Figures]:
    """Return the worst figures over the band at every corner."""
    frequencies = np.linspace(spec.band_low_hz, spec.band_high_hz, BAND_POINTS)
    results = []
    for corner in corners:
        in_phase, quadrature = solve(corner_values(geometry, corner), load, frequencies)
        results.append(figures(corner.name, in_phase, quadrature))
    return results


def table(results: list[Figures]) -> str:
    """Format the per-corner figures with their budgets."""
    lines = [
        "Polyphase filter, worst over the band, per corner",
        f"{'corner':<10} {'loss dB':>8} {'I/Q amp dB':>11} {'I/Q phase deg':>14}  verdict",
    ]
    for result in results:
        misses = result.misses()
        verdict = "meets the budgets" if not misses else "MISS: " + ", ".join(misses)
        lines.append(
            f"{result.corner:<10} {result.loss_db:>8.2f} {result.amplitude_db:>+11.3f} {result.phase_deg:>+14.3f}  {verdict}"
        )
    lines.append(
        f"budgets: loss <= {LOSS_BUDGET_DB} dB, amplitude within {AMPLITUDE_BUDGET_DB} dB, phase within {PHASE_BUDGET_DEG} deg"
    )
    return "\n".join(lines)


def record(spec: Spec, choice: Choice, geometry: Geometry, load: Load, results: list[Figures]) -> dict:
    """Collect the sizing record that the generator and the layout read."""
    return {
        "generator": "vilma.sizing.polyphase",
        "spec": spec.name,
        "choice": asdict(choice),
        "geometry": asdict(geometry),
        "load": asdict(load),
        "floorplan": FLOORPLAN,
        "corners": [asdict(result) for result in results],
        "misses": [f"{result.corner}: {miss}" for result in results for miss in result.misses()],
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Size the polyphase filter and print its figures per corner.")
    parser.add_argument("--spec", default="specs/c_band.toml")
    parser.add_argument("--limits", default="signoff/vector_modulator.limits.toml")
    parser.add_argument("--vga-input", default="netlist/gilbert_vga_input.json")
    parser.add_argument("--output", default="build/sizing/polyphase.json")
    arguments = parser.parse_args(argv)

    # Load the inputs before writing anything
    try:
        spec = load_spec(arguments.spec)
        corners = kit.passive_corners(Path(arguments.limits))
        load = vga_load(Path(arguments.vga_input), spec.port_impedance_ohm / 2)
    except (SpecError, kit.KitError, OSError, ValueError, KeyError, TypeError) as error:
        print(f"polyphase sizing: {error}", file=sys.stderr)
        return 2

    # Size, draw and evaluate
    print(f"polyphase sizing: {spec.name}, {len(corners)} corners, band {spec.band_low_hz/1e9:.2f} to {spec.band_high_hz/1e9:.2f} GHz")
    print(
        f"polyphase sizing: each output loaded by {load.load_resistance_ohm:g} ohm and {load.load_capacitance_f * 1e15:g} fF "
        f"from {arguments.vga_input}"
    )
    choice = choose(spec, corners, load)
    typical = next(corner for corner in corners if corner.name == "tt")
    geometry = draw(choice, typical, load.branch_wiring_ohm)
    results = evaluate(geometry, corners, load, spec)
    print(
        f"stage resistance {choice.stage_resistance_ohm[0]:.0f} and {choice.stage_resistance_ohm[1]:.0f} ohm, "
        f"poles {choice.pole_hz[0]/1e9:.2f} and {choice.pole_hz[1]/1e9:.2f} GHz, coupling {choice.coupling_f*1e12:.2f} pF"
    )
    print(table(results))

    # Write the record
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(record(spec, choice, geometry, load, results), indent=2) + "\n")
    print(f"polyphase sizing: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
