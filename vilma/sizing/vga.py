"""Gilbert-cell VGA sizing."""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from vilma import kit, simulate
from vilma.sizing import polyphase
from vilma.spec import Spec, SpecError, load_spec

# Budgets of the plan, not of the modulator's specification
S21_BUDGET_DB = 0.5
IIP3_BUDGET_DBM = -4.5
MATCHING_BUDGET_DEG = 2.5
VCE_LIMIT_V = 1.45
TAIL_HEADROOM_V = 0.35

# Margins that the schematic keeps for layout and the real tails
S21_MARGIN_DB = 1.0
IIP3_MARGIN_DB = 1.0

# Share of the matching budget that the VGA's own devices may use
MATCHING_SHARE = 0.6

# Radius of the maximum-gain table
MAXIMUM_GAIN_RADIUS = 0.9

# Physical constants
BOLTZMANN_EV_PER_K = 8.617333e-5
KELVIN = 273.15
NOMINAL_C = 27.0

# Area mismatch of one npn13G2 instance, whatever its Nx (sg13g2_hbt_mod_mismatch.lib, qarea)
AREA_SIGMA = 0.1

# Fixed seed and count of the matching prediction
MATCHING_SEED = 20261222
MATCHING_SAMPLES = 4000
MATCHING_PERCENTILE = 90

# Candidates searched by the sizing; repeats are even, because the layout pairs
# instances about a common centroid
DEGENERATION_UNITS = range(1, 17)
STEERING_REPEATS = range(2, 9, 2)
CASCODE_REPEATS = range(2, 17, 2)

# Degeneration units: rppd of one width at the minimum length, in parallel between the emitters
DEGENERATION_WIDTH_UM = 5.0
DEGENERATION_LENGTH_UM = 0.5

# Wiring between the emitters in series with the units: rppd head contacts, vias and plates,
# from Magic's rc extraction of the drawn cell (5.39 ohm against 5.00 ohm of eight units)
DEGENERATION_WIRING_OHM = 0.4

# Typical VCE of each device class, for the self-heating of the VBE estimates
HEATING_VCE_V = {"lower": 1.0, "quad": 0.9, "dump": 0.5, "cascode": 0.5}

# Base decoupling: impedance to gnd at the band's low edge
DECOUPLING_OHM = 20.0

# Reference resistor of the temperature-flat current source, so that currents follow rppd
REFERENCE_WIDTH_M = 2e-6
REFERENCE_LENGTH_M = 20e-6

# Bleed source per output: a sg13_lv_pmos whose gate sits at most 0.8 V under vcc, so that
# its terminals stay within 0.8 V of each other; the candidates have 10 um fingers
BLEED_LENGTHS_UM = (0.13, 0.2, 0.3, 0.5)
BLEED_WIDTHS_UM = tuple(range(40, 801, 20))
BLEED_FINGER_UM = 10.0
BLEED_GATE_LIMIT_V = 0.8

# Gate drive left to the common-mode loop's trim at every corner
BLEED_TRIM_V = 0.03

# Base lines that the cell decouples to gnd
DECOUPLED_LINES = ("quad_p", "quad_n", "dump", "cascode")


@dataclass(frozen=True)
class Load:
    """What the VGA sees at each output side and presents at each input node."""

    # Shared top-level load resistor per side
    load_ohm: float = 600.0
    # Drain admittance of the sg13_lv_pmos bleed source per side at tt, which the sizing takes
    # from ngspice for the chosen device; the plan's probe gave these figures
    bleed_conductance_s: float = 1.13e-3
    bleed_capacitance_f: float = 0.115e-12
    # Wiring, coupling-cap plate and both VGAs' collectors per side; an estimate until the top level is extracted
    node_capacitance_f: float = 0.10e-12
    # Output port per side of the 100 ohm differential load
    port_ohm: float = 50.0


@dataclass(frozen=True)
class Levels:
    """Base and output levels below vcc, which the bias and control cells will set."""

    lower_base_v: float = 1.6
    dump_base_v: float = 0.75
    cascode_base_v: float = 0.25
    off_base_v: float = 1.1
    # A quad line 0.25 V over the dump base steers all current to the outputs
    full_base_v: float = 0.5
    output_v: float = 0.6


@dataclass(frozen=True)
class Choice:
    """Sizes from which the netlist and layout are drawn."""

    path_current_a: float = 6e-3
    degeneration_units: int = 5
    lower_nx: int = 8
    steering_nx: int = 2
    steering_repeats: int = 2
    cascode_nx: int = 1
    cascode_repeats: int = 4
    decoupling_side_um: float = 30.0


@dataclass(frozen=True)
class CornerFigures:
    """Budgets of the VGA at one corner."""

    corner: str
    path_current_ma: float
    degeneration_ohm: float
    maximum_gain_share: float
    state2_share: float
    bleed_ma: float
    bleed_gate_v: float
    gain_db: float
    polyphase_loss_db: float
    s21_db: float
    iip3_dbm: float
    tail_headroom_v: float
    vce_lower_v: float
    vce_quad_v: float
    vce_off_quad_v: float
    vce_dump_v: float
    vce_cascode_v: float

    def vce_max(self, offset_v: float = 0.0) -> float:
        """Return the largest VCE, with an output offset added to the devices whose collectors are outputs."""
        outputs = max(self.vce_quad_v, self.vce_off_quad_v, self.vce_cascode_v) + offset_v
        return max(self.vce_lower_v, self.vce_dump_v, outputs)

    def misses(self, offset_v: float = 0.0) -> list[str]:
        """Name each budget that this corner misses, with an output offset on the output devices."""
        found = []
        if self.s21_db < S21_BUDGET_DB:
            found.append(f"S21 {self.s21_db:.2f} dB < {S21_BUDGET_DB} dB")
        if self.iip3_dbm < IIP3_BUDGET_DBM:
            found.append(f"IIP3 {self.iip3_dbm:.2f} dBm < {IIP3_BUDGET_DBM} dBm")
        if self.tail_headroom_v < TAIL_HEADROOM_V:
            found.append(f"tail headroom {self.tail_headroom_v:.3f} V < {TAIL_HEADROOM_V} V")
        if self.vce_max(offset_v) > VCE_LIMIT_V:
            found.append(f"VCE {self.vce_max(offset_v):.3f} V > {VCE_LIMIT_V} V")
        if self.bleed_gate_v > BLEED_GATE_LIMIT_V:
            found.append(f"bleed gate {self.bleed_gate_v:.3f} V > {BLEED_GATE_LIMIT_V} V under vcc")
        return found


@dataclass(frozen=True)
class Hbt:
    """The npn13G2 model at one corner."""

    temp: float
    factors: dict

    @property
    def thermal_v(self) -> float:
        return BOLTZMANN_EV_PER_K * (self.temp + KELVIN)

    def ratio(self) -> float:
        return (self.temp + KELVIN) / (NOMINAL_C + KELVIN)

    def saturation_a(self, nx: int) -> float:
        """Return IS at the corner's temperature, as VBIC scales it."""
        scale = self.ratio() ** kit.NPN_SATURATION_TEMPERATURE_EXPONENT
        scale *= math.exp(-kit.NPN_ACTIVATION_EV * (1 - self.ratio()) / self.thermal_v)
        return kit.NPN_SATURATION_A * nx / 4 * self.factors["vbic_is"] * scale ** (1 / kit.NPN_EMISSION)

    def emitter_ohm(self, nx: int) -> float:
        """Return the model's emitter resistance."""
        return kit.NPN_EMITTER_OHM * 4 / nx * self.factors["vbic_re"] * self.ratio() ** kit.NPN_EMITTER_TEMPERATURE_EXPONENT

    def transport_a(self, collector_a: float, nx: int) -> float:
        """Return the forward transport current, solving Ic = Itf / qb with qb = (1 + sqrt(1 + 4 Itf / IKF)) / 2."""
        knee = kit.NPN_KNEE_A * nx / 4
        transport = collector_a
        for _ in range(60):
            transport = collector_a * (1 + math.sqrt(1 + 4 * transport / knee)) / 2
        return transport

    def vbe(self, collector_a: float, nx: int, vce_v: float = 0.0) -> float:
        """Return the terminal base-emitter voltage at a collector current, heated by Ic times VCE."""
        thermal_ohm = kit.NPN_THERMAL_OHM * (4 / nx) ** kit.NPN_THERMAL_EXPONENT
        heated = replace(self, temp=self.temp + thermal_ohm * collector_a * vce_v)
        internal = kit.NPN_EMISSION * heated.thermal_v * math.log(heated.transport_a(collector_a, nx) / heated.saturation_a(nx))
        return internal + collector_a * heated.emitter_ohm(nx)

    def small_signal_emitter_ohm(self, collector_a: float, nx: int) -> float:
        """Return 1/gm at a collector current, with the high-injection knee that lowers gm."""
        knee = kit.NPN_KNEE_A * nx / 4
        transport = self.transport_a(collector_a, nx)
        root = math.sqrt(1 + 4 * transport / knee)
        # Take the slope of ln(qb) against ln(Itf) off the exponential's
        slope = (transport / knee) / (root * (1 + root) / 2)
        return kit.NPN_EMISSION * self.thermal_v / (collector_a * (1 - slope))


@dataclass(frozen=True)
class CornerContext:
    """One corner of the specification table with its passive values and HBT model."""

    corner: kit.Corner
    passive: kit.PassiveCorner
    hbt: Hbt


def contexts(limits: Path, directory: Path | None = None) -> list[CornerContext]:
    """Read every corner of the specification table with its kit values."""
    found = []
    for corner, passive in zip(kit.load_corners(limits), kit.passive_corners(limits, directory)):
        found.append(CornerContext(corner, passive, Hbt(corner.temp, kit.hbt_factors(corner.hbt, directory))))
    return found


def typical(corners: list[CornerContext]) -> CornerContext:
    return next(context for context in corners if context.corner.name == "tt")


def rppd_scale(nominal: kit.PassiveCorner, passive: kit.PassiveCorner) -> float:
    """Return an rppd resistor at one corner relative to tt, for the reference geometry."""
    reference = kit.rppd_resistance(REFERENCE_WIDTH_M, REFERENCE_LENGTH_M, nominal.rppd_sheet_ohm, NOMINAL_C)
    actual = kit.rppd_resistance(REFERENCE_WIDTH_M, REFERENCE_LENGTH_M, passive.rppd_sheet_ohm, passive.temp)
    return actual / reference


def reference_current(nominal_a: float, nominal: kit.PassiveCorner, passive: kit.PassiveCorner) -> float:
    """Return a current set by a temperature-flat voltage across rppd at one corner."""
    return nominal_a / rppd_scale(nominal, passive)


def bleed_current(choice: Choice, levels: Levels, load: Load, nominal: kit.PassiveCorner, passive: kit.PassiveCorner) -> float:
    """Return the bleed current per output: half of both paths, less what the rppd load carries."""
    path = reference_current(choice.path_current_a, nominal, passive)
    return path - levels.output_v / (load.load_ohm * rppd_scale(nominal, passive))


@dataclass(frozen=True)
class Bleed:
    """The chosen bleed device with its gate drive and drain admittance per corner."""

    length_um: float
    width_um: float
    fingers: int
    current_a: dict
    gate_v: dict
    conductance_s: dict
    capacitance_f: dict


def mos_line(context: CornerContext) -> str:
    """Return the kit's sg13_lv corner library for a corner's process."""
    return f".lib {kit.models_dir() / 'cornerMOSlv.lib'} mos_{context.corner.process}"


def bleed_current_deck(context: CornerContext, candidates: list, levels: Levels, gate_v: float) -> str:
    """Return a deck that prints each (length, width) candidate's drain current at one gate drive."""
    vdd = context.corner.vdd
    lines = [f"* bleed drain current at {context.corner.name}", mos_line(context), f".temp {context.corner.temp!r}", f"Vsupply vcc 0 {vdd!r}", f"Vgate vcc gate {gate_v!r}"]
    for index, (length, width) in enumerate(candidates):
        fingers = max(1, round(width / BLEED_FINGER_UM))
        lines += [
            f"Vdrain_{index} drain_{index} 0 {vdd - levels.output_v!r}",
            f"Xbleed_{index} drain_{index} gate vcc vcc sg13_lv_pmos w={width}u l={length}u ng={fingers}",
        ]
    lines += [".control", "op"]
    for index in range(len(candidates)):
        lines += [f"let current_{index} = i(Vdrain_{index})", f"print current_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bleed_gate_deck(context: CornerContext, devices: list, levels: Levels) -> str:
    """Return a deck that prints the gate drive under vcc at which each (length, width, current) device delivers its current."""
    vdd = context.corner.vdd
    lines = [f"* bleed gate drive at {context.corner.name}", mos_line(context), f".temp {context.corner.temp!r}", f"Vsupply vcc 0 {vdd!r}", "Vgate vcc gate 0", "Edrive drive 0 vcc gate 1"]
    for index, (length, width, _) in enumerate(devices):
        fingers = max(1, round(width / BLEED_FINGER_UM))
        lines += [
            f"Vdrain_{index} drain_{index} 0 {vdd - levels.output_v!r}",
            f"Xbleed_{index} drain_{index} gate vcc vcc sg13_lv_pmos w={width}u l={length}u ng={fingers}",
        ]
    # Sweep up to the gate limit, which every device reaches its current within
    lines += [".control", f"dc Vgate 0.2 {BLEED_GATE_LIMIT_V!r} 0.001"]
    for index, (_, _, current) in enumerate(devices):
        lines += [f"meas dc gate_{index} find v(drive) when i(Vdrain_{index})={current!r} cross=1", f"print gate_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bleed_admittance_deck(context: CornerContext, devices: list, levels: Levels, frequency_hz: float) -> str:
    """Return a deck that prints the drain admittance of each (length, width, gate) device."""
    vdd = context.corner.vdd
    lines = [f"* bleed drain admittance at {context.corner.name}", mos_line(context), f".temp {context.corner.temp!r}", f"Vsupply vcc 0 {vdd!r}"]
    for index, (length, width, gate) in enumerate(devices):
        fingers = max(1, round(width / BLEED_FINGER_UM))
        lines += [
            f"Vgate_{index} vcc gate_{index} {gate!r}",
            f"Vdrain_{index} drain_{index} 0 dc {vdd - levels.output_v!r} ac 1",
            f"Xbleed_{index} drain_{index} gate_{index} vcc vcc sg13_lv_pmos w={width}u l={length}u ng={fingers}",
        ]
    lines += [".control", f"ac lin 1 {frequency_hz!r} {frequency_hz!r}"]
    for index in range(len(devices)):
        lines += [
            f"let conductance_{index} = abs(real(i(Vdrain_{index})))",
            f"let capacitance_{index} = abs(imag(i(Vdrain_{index}))) / (2 * pi * {frequency_hz!r})",
            f"print conductance_{index} capacitance_{index}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def size_bleed(choice: Choice, levels: Levels, load: Load, spec: Spec, corners: list[CornerContext], folder: Path) -> Bleed:
    """Pick the bleed device that loads the outputs least and still drives its current within the gate limit."""
    nominal = typical(corners).passive
    candidates = [(length, width) for length in BLEED_LENGTHS_UM for width in BLEED_WIDTHS_UM]
    names = [context.corner.name for context in corners]
    currents = {context.corner.name: bleed_current(choice, levels, load, nominal, context.passive) for context in corners}

    # Keep the candidates that reach the current with the loop's trim left under the gate limit at every corner
    able = set(candidates)
    for context in corners:
        name = context.corner.name
        figures = simulate.run(bleed_current_deck(context, candidates, levels, BLEED_GATE_LIMIT_V - BLEED_TRIM_V), Path(folder) / f"current_{name}")
        for index, candidate in enumerate(candidates):
            if f"current_{index}" not in figures:
                raise simulate.SimulationError(f"the bleed deck at {name} printed no current for {candidate}")
            if figures[f"current_{index}"] < currents[name]:
                able.discard(candidate)
    # Take the narrowest able width per length
    chosen = []
    for length in BLEED_LENGTHS_UM:
        widths = [width for width in BLEED_WIDTHS_UM if (length, width) in able]
        if widths:
            chosen.append((length, widths[0]))
    if not chosen:
        raise ValueError(f"no bleed candidate drives its current within {BLEED_GATE_LIMIT_V - BLEED_TRIM_V} V of gate drive at every corner")

    # Find each choice's gate drive and drain admittance at every corner
    gates, admittance = {}, {}
    for context in corners:
        name = context.corner.name
        devices = [(length, width, currents[name]) for length, width in chosen]
        figures = simulate.run(bleed_gate_deck(context, devices, levels), Path(folder) / f"gate_{name}")
        driven = []
        for index, (length, width) in enumerate(chosen):
            gates[(name, length, width)] = figures[f"gate_{index}"]
            driven.append((length, width, figures[f"gate_{index}"]))
        figures = simulate.run(bleed_admittance_deck(context, driven, levels, spec.centre_frequency_hz), Path(folder) / f"admittance_{name}")
        for index, (length, width) in enumerate(chosen):
            admittance[(name, length, width)] = (figures[f"conductance_{index}"], figures[f"capacitance_{index}"])

    # Keep the one whose load leaves the largest output impedance at tt
    def impedance(candidate):
        conductance, capacitance = admittance[("tt", *candidate)]
        return abs(output_impedance(replace(load, bleed_conductance_s=conductance, bleed_capacitance_f=capacitance), spec.centre_frequency_hz))

    length, width = max(chosen, key=impedance)
    return Bleed(
        length_um=length,
        width_um=float(width),
        fingers=max(1, round(width / BLEED_FINGER_UM)),
        current_a=currents,
        gate_v={name: gates[(name, length, width)] for name in names},
        conductance_s={name: admittance[(name, length, width)][0] for name in names},
        capacitance_f={name: admittance[(name, length, width)][1] for name in names},
    )


def degeneration_ohm(units: int, passive: kit.PassiveCorner, wiring_ohm: float = DEGENERATION_WIRING_OHM) -> float:
    """Return the degeneration per side: half of the parallel units and their wiring between the emitters."""
    unit = kit.rppd_resistance(DEGENERATION_WIDTH_UM * 1e-6, DEGENERATION_LENGTH_UM * 1e-6, passive.rppd_sheet_ohm, passive.temp)
    return (unit / units + wiring_ohm) / 2


def output_impedance(load: Load, frequency_hz: float) -> complex:
    """Return the impedance that one output side sees."""
    omega = 2 * math.pi * frequency_hz
    admittance = 1 / load.load_ohm + load.bleed_conductance_s + 1 / load.port_ohm
    admittance += 1j * omega * (load.bleed_capacitance_f + load.node_capacitance_f)
    return 1 / admittance


def series_ohm(choice: Choice, hbt: Hbt, path_current_a: float, degeneration: float) -> float:
    """Return the emitter series resistance per side: 1/gm, the degeneration and the kit's own."""
    emitter = hbt.small_signal_emitter_ohm(path_current_a / 2, choice.lower_nx)
    return emitter + degeneration + hbt.emitter_ohm(choice.lower_nx)


def gain(choice: Choice, hbt: Hbt, path_current_a: float, degeneration: float, weight: float, load: Load, frequency_hz: float) -> float:
    """Return the differential voltage gain from the lower-pair bases to the outputs."""
    return weight * abs(output_impedance(load, frequency_hz)) / series_ohm(choice, hbt, path_current_a, degeneration)


def intercept_v(choice: Choice, hbt: Hbt, path_current_a: float, degeneration: float) -> float:
    """Return the input IP3 amplitude per tone of the degenerated pair, differential."""
    thermal = kit.NPN_EMISSION * hbt.thermal_v
    external = degeneration + hbt.emitter_ohm(choice.lower_nx)
    feedback = 1 + external * (path_current_a / 2) / thermal
    return 4 * thermal * feedback ** 1.5


def available_dbm(amplitude_v: float, resistance_ohm: float) -> float:
    """Return the available power of a source whose matched-load amplitude is given."""
    return 10 * math.log10(amplitude_v ** 2 / (2 * resistance_ohm) / 1e-3)


def operating_point(choice: Choice, levels: Levels, hbt: Hbt, path_current_a: float, vdd: float) -> dict:
    """Return the tail headroom and each device class's VCE, worst of full and zero steering."""
    side = path_current_a / 2
    output = vdd - levels.output_v
    emitter = vdd - levels.lower_base_v - hbt.vbe(side, choice.lower_nx, HEATING_VCE_V["lower"])
    steering_nx = choice.steering_nx * choice.steering_repeats
    cascode_nx = choice.cascode_nx * choice.cascode_repeats
    # Hold the lower collector one VBE under the quad line at full steering, under the dump base at zero
    full = vdd - levels.full_base_v - hbt.vbe(side, steering_nx, HEATING_VCE_V["quad"])
    zero = vdd - levels.dump_base_v - hbt.vbe(side, steering_nx, HEATING_VCE_V["dump"])
    # Carry each half's dump current through one output's cascodes at zero steering
    dump_node = vdd - levels.cascode_base_v - hbt.vbe(side, cascode_nx, HEATING_VCE_V["cascode"])
    # Expect an off quad device to share its emitter and collector nodes with a conducting one
    return {
        "tail_headroom_v": emitter,
        "vce_lower_v": max(full, zero) - emitter,
        "vce_quad_v": output - full,
        "vce_off_quad_v": output - min(full, zero),
        "vce_dump_v": dump_node - zero,
        "vce_cascode_v": output - dump_node,
    }


def small_signal_share(dc_share: float, choice: Choice, hbt: Hbt, side_current_a: float) -> float:
    """Return the share of signal current that a quad device passes at a DC share.

    The emitter resistances of the quad and dump devices make the signal share
    smaller than the DC share above one half.
    """
    nx = choice.steering_nx * choice.steering_repeats

    def branch(current):
        return hbt.small_signal_emitter_ohm(current, nx) + hbt.emitter_ohm(nx)

    quad = branch(dc_share * side_current_a)
    dump = branch((1 - dc_share) * side_current_a)
    return dump / (quad + dump)


def dc_share(signal_share: float, choice: Choice, hbt: Hbt, side_current_a: float) -> float:
    """Return the DC share that gives a signal share, by bisection."""
    low, high = 1e-6, 1 - 1e-6
    for _ in range(60):
        middle = (low + high) / 2
        if small_signal_share(middle, choice, hbt, side_current_a) < signal_share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def offset_sigma_v(choice: Choice, load: Load, series: float, thermal_v: float) -> float:
    """Return the sigma of one output side's DC offset from both paths' lower-pair, steering and cascode mismatch.

    series is the emitter series resistance per side, across which the lower pair's
    VBE mismatch drives a current between the split tails.
    """
    path = choice.path_current_a
    # Lower pair: the VBE mismatch across both sides' series resistance, all of it at full steering
    lower = kit.NPN_EMISSION * thermal_v * AREA_SIGMA * math.sqrt(2) / (2 * series) / 2
    # Steering: each half passes x(1-x) I/2 times its ratio error, worst at x = 0.5
    ratio_sigma = AREA_SIGMA * math.sqrt(2 / choice.steering_repeats)
    steering = path / 2 * 0.25 * ratio_sigma * math.sqrt(2) / 2
    # Cascodes: the dump splits by a quarter of their ratio error, worst with the whole path dumped
    cascode = path * AREA_SIGMA * math.sqrt(2 / choice.cascode_repeats) / 4
    return math.sqrt(2 * (lower ** 2 + steering ** 2 + cascode ** 2)) * load.load_ohm


def typical_offset_sigma_v(choice: Choice, load: Load, corners: list[CornerContext]) -> float:
    """Return the output offset sigma with the typical corner's series resistance."""
    context = typical(corners)
    degeneration = degeneration_ohm(choice.degeneration_units, context.passive)
    series = series_ohm(choice, context.hbt, choice.path_current_a, degeneration)
    return offset_sigma_v(choice, load, series, context.hbt.thermal_v)


def ideal_weights(states: int, radius: float) -> tuple[np.ndarray, np.ndarray]:
    """Return the signed I and Q weights, with one-path states set by quadrant number."""
    angles = np.radians(360.0 / states * np.arange(states))
    in_phase = radius * np.cos(angles)
    quadrature = radius * np.sin(angles)
    quarter = states // 4
    for quadrant in range(4):
        in_phase[quadrant * quarter] = radius * (1, 0, -1, 0)[quadrant]
        quadrature[quadrant * quarter] = radius * (0, 1, 0, -1)[quadrant]
    return in_phase, quadrature


def path_gains(weights: np.ndarray, steering: np.ndarray, lower: np.ndarray, lower_share: float) -> np.ndarray:
    """Return one path's signed gain per sample and state, relative to a matched path.

    steering holds the path's instance areas as [sample, half, device, instance]
    with the devices (positive quad, negative quad, dump), and lower its
    lower-pair areas as [sample, half]. lower_share is the kit's emitter
    resistance as a share of the series resistance, which the area divides.
    """
    devices = steering.mean(axis=-1)
    share = np.abs(weights)[None, :]
    selected = np.where(weights >= 0, 0, 1)
    total = np.zeros((steering.shape[0], weights.size))
    for half in range(2):
        quad = devices[:, half, :][:, selected]
        dump = devices[:, half, 2][:, None]
        steered = quad * share / (quad * share + dump * (1 - share))
        # Scale the half by its lower device's series resistance
        series = 1 - lower_share + lower_share / lower[:, half][:, None]
        total += steered / 2 / series
    return np.sign(weights) * total


def rms_phase_errors(in_phase: np.ndarray, quadrature: np.ndarray, steering: np.ndarray, lower: np.ndarray, lower_share: float) -> np.ndarray:
    """Return the RMS phase error of each mismatch sample.

    steering holds instance areas as [sample, path, half, device, instance]
    and lower the lower-pair areas as [sample, path, half], as path_gains takes them per path.
    """
    states = in_phase.size
    paths = [path_gains(weights, steering[:, path], lower[:, path], lower_share) for path, weights in enumerate((in_phase, quadrature))]
    phase = np.degrees(np.angle(paths[0] + 1j * paths[1]))
    error = (phase - phase[:, :1]) - 360.0 / states * np.arange(states)
    error = (error + 180.0) % 360.0 - 180.0
    return np.sqrt(np.mean(error ** 2, axis=1))


def mismatch_draws(choice: Choice) -> tuple[np.ndarray, np.ndarray]:
    """Return the fixed-seed instance areas of the steering and lower devices of both paths."""
    rng = np.random.default_rng(MATCHING_SEED)
    steering = 1 + AREA_SIGMA * rng.standard_normal((MATCHING_SAMPLES, 2, 2, 3, choice.steering_repeats))
    lower = 1 + AREA_SIGMA * rng.standard_normal((MATCHING_SAMPLES, 2, 2))
    return steering, lower


def lower_share_of(choice: Choice, context: CornerContext) -> float:
    """Return the kit's emitter resistance as a share of the lower pair's series resistance."""
    degeneration = degeneration_ohm(choice.degeneration_units, context.passive)
    series = series_ohm(choice, context.hbt, choice.path_current_a, degeneration)
    return context.hbt.emitter_ohm(choice.lower_nx) / series


def predicted_matching_deg(choice: Choice, context: CornerContext, states: int) -> float:
    """Return the predicted 90th percentile of the RMS phase error from the VGA's own mismatch."""
    steering, lower = mismatch_draws(choice)
    in_phase, quadrature = ideal_weights(states, MAXIMUM_GAIN_RADIUS)
    errors = rms_phase_errors(in_phase, quadrature, steering, lower, lower_share_of(choice, context))
    return float(np.percentile(errors, MATCHING_PERCENTILE))


def predicted_gain_sigma(choice: Choice, context: CornerContext, weight: float) -> float:
    """Return the predicted sigma of one path's relative gain at a signal share, from the same draws."""
    steering, lower = mismatch_draws(choice)
    gains = path_gains(np.array([weight]), steering[:, 0], lower[:, 0], lower_share_of(choice, context))
    return float(np.std(gains[:, 0] / weight))


def reference_side_gain(choice: Choice, nominal: kit.PassiveCorner) -> float:
    """Return the current gain from 1 V across the reference rppd at tt to one tail."""
    reference = kit.rppd_resistance(REFERENCE_WIDTH_M, REFERENCE_LENGTH_M, nominal.rppd_sheet_ohm, NOMINAL_C)
    return choice.path_current_a / 2 * reference / 1.0


def decoupling_side_um(spec: Spec, nominal: kit.PassiveCorner) -> float:
    """Return the side of the square MIM that decouples one base line."""
    capacitance = 1 / (2 * math.pi * spec.band_low_hz * DECOUPLING_OHM)
    return polyphase.snap(kit.cmim_side(capacitance, nominal.cmim_area_f_per_um2))


def input_deck(choice: Choice, levels: Levels, context: CornerContext, nominal: kit.PassiveCorner, frequency_hz: float) -> str:
    """Return a deck that prints each degeneration candidate's input admittance per base node.

    Each candidate is a lower pair with its rppd degeneration and the wiring's
    estimate in series, ideal tails at the corner's current, and the steering
    devices fully on above it, so that the collector's Miller load is the real one.
    """
    corner = context.corner
    vdd = corner.vdd
    side = reference_current(choice.path_current_a, nominal, context.passive) / 2
    lines = [
        f"* VGA input admittance at {corner.name}",
        simulate.model_lines(corner.res, corner.cap, corner.hbt, corner.temp),
        f"Vsupply out 0 {vdd - levels.output_v!r}",
        f"Vquad quad 0 {vdd - levels.dump_base_v!r}",
    ]
    for units in DEGENERATION_UNITS:
        name = f"u{units}"
        lines += [
            f"Vbase_p_{name} base_p_{name} 0 dc {vdd - levels.lower_base_v!r} ac 0.5",
            f"Vbase_n_{name} base_n_{name} 0 dc {vdd - levels.lower_base_v!r} ac 0.5 180",
            f"Xlower_p_{name} collector_p_{name} base_p_{name} emitter_p_{name} 0 npn13G2 Nx={choice.lower_nx}",
            f"Xlower_n_{name} collector_n_{name} base_n_{name} emitter_n_{name} 0 npn13G2 Nx={choice.lower_nx}",
            f"Itail_p_{name} emitter_p_{name} 0 {side!r}",
            f"Itail_n_{name} emitter_n_{name} 0 {side!r}",
        ]
        lines.append(f"Rwiring_{name} emitter_p_{name} units_{name} {DEGENERATION_WIRING_OHM!r}")
        for unit in range(units):
            lines.append(
                f"Xdegeneration_{name}_{unit} units_{name} emitter_n_{name} 0 rppd "
                f"w={DEGENERATION_WIDTH_UM}u l={DEGENERATION_LENGTH_UM}u"
            )
        for half in ("p", "n"):
            for repeat in range(choice.steering_repeats):
                lines.append(f"Xsteer_{half}_{name}_{repeat} out quad collector_{half}_{name} 0 npn13G2 Nx={choice.steering_nx}")
    lines += [".control", f"ac lin 1 {frequency_hz!r} {frequency_hz!r}"]
    for units in DEGENERATION_UNITS:
        name = f"u{units}"
        lines += [
            f"let y_{name} = -i(Vbase_p_{name}) / 0.5",
            f"let g_{name} = real(y_{name})",
            f"let c_{name} = imag(y_{name}) / (2 * pi * {frequency_hz!r})",
            f"print g_{name} c_{name}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def input_admittances(choice: Choice, levels: Levels, spec: Spec, corners: list[CornerContext], folder: Path) -> dict:
    """Return the input conductance and capacitance per base node, by corner and degeneration units.

    The steering devices above the pair are the choice's; the search picks their repeats after the
    degeneration, and their count moves the input capacitance by a few femtofarads.
    """
    nominal = typical(corners).passive
    found = {}
    for context in corners:
        name = context.corner.name
        figures = simulate.run(input_deck(choice, levels, context, nominal, spec.centre_frequency_hz), Path(folder) / name)
        for units in DEGENERATION_UNITS:
            key = f"u{units}"
            if f"g_{key}" not in figures or f"c_{key}" not in figures:
                raise simulate.SimulationError(f"the input deck at {name} printed no admittance for {units} units")
            found[(name, units)] = (figures[f"g_{key}"], figures[f"c_{key}"])
    return found


def polyphase_losses(record: dict, admittances: dict, spec: Spec, corners: list[CornerContext], node_capacitance_f: float | None = None) -> dict:
    """Return the filter's loss at the centre frequency, by corner and degeneration units, loaded by this VGA.

    The filter's own wiring capacitance per node is the filter sizing's estimate unless one is given.
    """
    if node_capacitance_f is None:
        node_capacitance_f = polyphase.Load().node_capacitance_f
    fields = {key: tuple(value) if isinstance(value, list) else value for key, value in record["geometry"].items()}
    geometry = polyphase.Geometry(**fields)
    losses = {}
    for context in corners:
        name = context.corner.name
        values = polyphase.corner_values(geometry, context.passive)
        for units in DEGENERATION_UNITS:
            conductance, capacitance = admittances[(name, units)]
            filter_load = polyphase.Load(
                source_ohm=spec.port_impedance_ohm / 2,
                load_capacitance_f=capacitance,
                load_resistance_ohm=1 / conductance,
                node_capacitance_f=node_capacitance_f,
            )
            in_phase, quadrature = polyphase.solve(values, filter_load, np.array([spec.centre_frequency_hz]))
            smaller = min(abs(in_phase[0]), abs(quadrature[0]))
            losses[(name, units)] = -20 * math.log10(smaller / 0.5)
    return losses


def evaluate(choice: Choice, levels: Levels, load: Load, spec: Spec, corners: list[CornerContext], losses: dict, bleed: Bleed) -> list[CornerFigures]:
    """Return the VGA's budgets at every corner, with the bleed's admittance at each."""
    nominal = typical(corners).passive
    weights = state_weights(spec)
    results = []
    for context in corners:
        hbt = context.hbt
        name = context.corner.name
        current = reference_current(choice.path_current_a, nominal, context.passive)
        degeneration = degeneration_ohm(choice.degeneration_units, context.passive)
        loss = losses[(name, choice.degeneration_units)]
        corner_load = replace(load, bleed_conductance_s=bleed.conductance_s[name], bleed_capacitance_f=bleed.capacitance_f[name])
        gain_db = 20 * math.log10(gain(choice, hbt, current, degeneration, MAXIMUM_GAIN_RADIUS, corner_load, spec.centre_frequency_hz))
        matched = intercept_v(choice, hbt, current, degeneration) * 10 ** (loss / 20)
        results.append(
            CornerFigures(
                corner=name,
                path_current_ma=current * 1e3,
                degeneration_ohm=degeneration,
                maximum_gain_share=dc_share(weights["maximum_gain"], choice, hbt, current / 2),
                state2_share=dc_share(weights["state2"], choice, hbt, current / 2),
                bleed_ma=bleed.current_a[name] * 1e3,
                bleed_gate_v=bleed.gate_v[name],
                gain_db=gain_db,
                polyphase_loss_db=loss,
                s21_db=gain_db - loss,
                iip3_dbm=available_dbm(matched, spec.port_impedance_ohm),
                **operating_point(choice, levels, hbt, current, context.corner.vdd),
            )
        )
    return results


def window_margins(results: list[CornerFigures]) -> tuple[float, float]:
    """Return the least S21 and IIP3 margins over the corners."""
    s21 = min(result.s21_db for result in results) - S21_BUDGET_DB
    iip3 = min(result.iip3_dbm for result in results) - IIP3_BUDGET_DBM
    return s21, iip3


def choose(spec: Spec, corners: list[CornerContext], levels: Levels, load: Load, losses: dict, bleed: Bleed) -> Choice:
    """Pick the degeneration, the steering repeats and the cascode repeats."""
    choice = replace(Choice(), decoupling_side_um=decoupling_side_um(spec, typical(corners).passive))

    # Balance the linearity window with the degeneration
    best = None
    for units in DEGENERATION_UNITS:
        candidate = replace(choice, degeneration_units=units)
        s21, iip3 = window_margins(evaluate(candidate, levels, load, spec, corners, losses, bleed))
        balance = min(s21 - S21_MARGIN_DB, iip3 - IIP3_MARGIN_DB)
        if best is None or balance > best[0]:
            best = (balance, candidate)
    if best[0] < 0:
        raise ValueError(f"no degeneration keeps both margins of the linearity window; the best misses by {-best[0]:.2f} dB")
    choice = best[1]

    # Repeat the steering devices until the matching prediction fits its share
    for repeats in STEERING_REPEATS:
        candidate = replace(choice, steering_repeats=repeats)
        if predicted_matching_deg(candidate, typical(corners), spec.states) <= MATCHING_SHARE * MATCHING_BUDGET_DEG:
            choice = candidate
            break
    else:
        raise ValueError("no steering repeat count meets the matching share")

    # Repeat the cascodes until three sigma of output offset keeps every VCE under the limit
    for repeats in CASCODE_REPEATS:
        candidate = replace(choice, cascode_repeats=repeats)
        offset = 3 * typical_offset_sigma_v(candidate, load, corners)
        if all(not result.misses(offset) for result in evaluate(candidate, levels, load, spec, corners, losses, bleed)):
            return candidate
    raise ValueError("no cascode repeat count keeps every corner within its budgets")


def rings(choice: Choice) -> list[dict]:
    """Return the substrate rings of the cell with the transistor instances inside each."""
    return [
        {"name": "lower_pair", "transistors": 2},
        {"name": "quad", "transistors": 2 * 3 * choice.steering_repeats},
        {"name": "cascode", "transistors": 2 * choice.cascode_repeats},
    ]


def table(results: list[CornerFigures], offset_v: float) -> str:
    """Format the per-corner budgets."""
    lines = [
        "Gilbert-cell VGA at r = 0.9, per corner (shares are DC shares of a path half, VCE without offset)",
        f"{'corner':<10} {'I mA':>5} {'R_E':>5} {'x 0.9':>6} {'x st2':>6} {'bleed':>6} {'gate':>6} {'gain':>6} {'PPF':>5} "
        f"{'S21':>6} {'IIP3':>6} {'tail':>6} {'lower':>6} {'quad':>6} {'off':>6} {'dump':>6} {'casc':>6}  verdict",
        f"{'':<10} {'':>5} {'ohm':>5} {'':>6} {'':>6} {'mA':>6} {'V':>6} {'dB':>6} {'dB':>5} {'dB':>6} {'dBm':>6} "
        f"{'V':>6} {'V':>6} {'V':>6} {'V':>6} {'V':>6} {'V':>6}",
    ]
    for result in results:
        misses = result.misses(offset_v)
        verdict = "meets the budgets" if not misses else "MISS: " + ", ".join(misses)
        lines.append(
            f"{result.corner:<10} {result.path_current_ma:>5.2f} {result.degeneration_ohm:>5.2f} {result.maximum_gain_share:>6.3f} "
            f"{result.state2_share:>6.3f} {result.bleed_ma:>6.2f} {result.bleed_gate_v:>6.3f} {result.gain_db:>6.2f} "
            f"{result.polyphase_loss_db:>5.2f} {result.s21_db:>6.2f} {result.iip3_dbm:>6.2f} {result.tail_headroom_v:>6.3f} "
            f"{result.vce_lower_v:>6.3f} {result.vce_quad_v:>6.3f} {result.vce_off_quad_v:>6.3f} {result.vce_dump_v:>6.3f} "
            f"{result.vce_cascode_v:>6.3f}  {verdict}"
        )
    s21, iip3 = window_margins(results)
    lines.append(f"linearity window: S21 margin {s21:+.2f} dB, IIP3 margin {iip3:+.2f} dB")
    lines.append(
        f"budgets: S21 >= {S21_BUDGET_DB} dB, IIP3 >= {IIP3_BUDGET_DBM} dBm, tail >= {TAIL_HEADROOM_V} V, "
        f"bleed gate <= {BLEED_GATE_LIMIT_V} V, VCE + 3 sigma offset ({offset_v:.3f} V) <= {VCE_LIMIT_V} V"
    )
    return "\n".join(lines)


def state_weights(spec: Spec) -> dict:
    """Return a path's signal share at the maximum-gain radius and in state 2, where both paths are on."""
    in_phase, _ = ideal_weights(spec.states, MAXIMUM_GAIN_RADIUS)
    return {"maximum_gain": MAXIMUM_GAIN_RADIUS, "state2": float(in_phase[2])}


def shares(spec: Spec, choice: Choice, hbt: Hbt) -> dict:
    """Return each state's signal share and the DC share that gives it at tt, which the benches use."""
    side = choice.path_current_a / 2
    return {name: {"weight": weight, "dc_share": dc_share(weight, choice, hbt, side)} for name, weight in state_weights(spec).items()}


def record(spec: Spec, choice: Choice, levels: Levels, load: Load, bleed: Bleed, results: list[CornerFigures], matching_deg: float, offset_v: float, source: str, nominal: CornerContext) -> dict:
    """Collect the sizing record that the generator and the layout read."""
    return {
        "generator": "vilma.sizing.vga",
        "spec": spec.name,
        "polyphase_record": source,
        "choice": asdict(choice),
        "geometry": {
            "degeneration_units": choice.degeneration_units,
            "degeneration_width_um": DEGENERATION_WIDTH_UM,
            "degeneration_length_um": DEGENERATION_LENGTH_UM,
            "decoupling_side_um": choice.decoupling_side_um,
            "decoupled_lines": list(DECOUPLED_LINES),
        },
        "rings": rings(choice),
        "shares": shares(spec, choice, nominal.hbt),
        "levels": asdict(levels),
        "load": asdict(replace(load, bleed_conductance_s=bleed.conductance_s["tt"], bleed_capacitance_f=bleed.capacitance_f["tt"])),
        "bleed": asdict(bleed),
        "reference": {
            "width_um": REFERENCE_WIDTH_M * 1e6,
            "length_um": REFERENCE_LENGTH_M * 1e6,
            "voltage_v": 1.0,
            "side_gain": reference_side_gain(choice, nominal.passive),
        },
        "matching_deg": matching_deg,
        "offset_3sigma_v": offset_v,
        "corners": [asdict(result) for result in results],
        "misses": [f"{result.corner}: {miss}" for result in results for miss in result.misses(offset_v)],
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Size the Gilbert-cell VGA and print its budgets per corner.")
    parser.add_argument("--spec", default="specs/c_band.toml")
    parser.add_argument("--limits", default="signoff/vector_modulator.limits.toml")
    parser.add_argument("--polyphase", default="build/sizing/polyphase.json")
    parser.add_argument("--output", default="build/sizing/gilbert_vga.json")
    arguments = parser.parse_args(argv)

    # Load the inputs before writing anything
    try:
        spec = load_spec(arguments.spec)
        corners = contexts(Path(arguments.limits))
        filter_record = json.loads(Path(arguments.polyphase).read_text())
        filter_record["geometry"]
    except (SpecError, kit.KitError, OSError, ValueError, KeyError) as error:
        print(f"vga sizing: {error}", file=sys.stderr)
        return 2

    # Size and evaluate
    print(f"vga sizing: {spec.name}, {len(corners)} corners, filter from {arguments.polyphase}")
    levels, load = Levels(), Load(port_ohm=spec.port_impedance_ohm / 2)
    try:
        print(f"vga sizing: input admittance of {len(DEGENERATION_UNITS)} degenerations per corner in ngspice")
        admittances = input_admittances(Choice(), levels, spec, corners, Path(arguments.output).parent / "vga_input")
        losses = polyphase_losses(filter_record, admittances, spec, corners)
        print(f"vga sizing: bleed gate drive of {len(BLEED_LENGTHS_UM) * len(BLEED_WIDTHS_UM)} sg13_lv_pmos per corner in ngspice")
        bleed = size_bleed(Choice(), levels, load, spec, corners, Path(arguments.output).parent / "vga_bleed")
        choice = choose(spec, corners, levels, load, losses, bleed)
    except (TypeError, ValueError, simulate.SimulationError, kit.KitError) as error:
        print(f"vga sizing: {error}", file=sys.stderr)
        return 2
    results = evaluate(choice, levels, load, spec, corners, losses, bleed)
    matching = predicted_matching_deg(choice, typical(corners), spec.states)
    offset = 3 * typical_offset_sigma_v(choice, load, corners)
    share = 1 - levels.output_v / load.load_ohm / choice.path_current_a
    print(
        f"path current {choice.path_current_a * 1e3:.1f} mA, degeneration {choice.degeneration_units} units, "
        f"lower Nx {choice.lower_nx}, steering {choice.steering_repeats} x Nx {choice.steering_nx}, "
        f"cascodes {choice.cascode_repeats} x Nx {choice.cascode_nx}, decoupling {choice.decoupling_side_um} um square"
    )
    print(
        f"load {load.load_ohm:.0f} ohm per side; bleed sg13_lv_pmos w {bleed.width_um:g} um l {bleed.length_um:g} um "
        f"in {bleed.fingers} fingers carries {share:.0%} of the output DC, drain admittance at tt "
        f"{bleed.conductance_s['tt'] * 1e3:.2f} mS and {bleed.capacitance_f['tt'] * 1e15:.0f} fF per side"
    )
    print(table(results, offset))
    print(
        f"matching: predicted {MATCHING_PERCENTILE}th percentile of RMS phase error {matching:.2f} deg "
        f"against a share of {MATCHING_SHARE * MATCHING_BUDGET_DEG:.2f} deg"
    )

    # Write the record
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(record(spec, choice, levels, load, bleed, results, matching, offset, arguments.polyphase, typical(corners)), indent=2) + "\n")
    print(f"vga sizing: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
