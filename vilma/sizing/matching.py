"""Modulator matching prediction."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vilma import kit, simulate
from vilma.sizing import bias, polyphase, vga
from vilma.spec import SpecError, load_spec

# Budget, percentile, seed and count of the VGA's own prediction, so that its part repeats that figure
BUDGET_DEG = vga.MATCHING_BUDGET_DEG
PERCENTILE = vga.MATCHING_PERCENTILE
SEED = vga.MATCHING_SEED
SAMPLES = vga.MATCHING_SAMPLES

# Draw each further source from its own stream of the same seed, since a second generator
# on the bare seed would repeat the VGA's draws
STREAMS = {"replicas": 1, "mirrors": 2, "polyphase": 3}

# Sources in the order of the table
SOURCES = ("vga", "replicas", "mirrors", "polyphase")
SOURCE_NAMES = {
    "vga": "VGA steering and lower pairs",
    "replicas": "control cell replicas",
    "mirrors": "control cell mirrors",
    "polyphase": "polyphase rppd and cap_cmim",
}
# Replica lines of a path in the VGA's device order: positive quad, negative quad, dump
REPLICA_LINES = ("p", "n", "dump")

# Largest difference between the bench's share and the sizing's tt curve; a few
# hundredths move the mirrors' gm/Id by little, more means a stale record
SHARE_TOLERANCE = 0.05

# Bisection steps of the allotment, and the largest scale of the control cell's draws that it tries
ALLOTMENT_STEPS = 40
ALLOTMENT_LIMIT = 64.0

# Share expression of bias.bench_deck's I path stand-in
BENCH_SHARE = "(-i(Vcollector_i_p) / (-i(Vcollector_i_p) - i(Vcollector_i_n) - i(Vcollector_i_d)))"


class MatchingError(ValueError):
    """An input that the prediction cannot use."""


@dataclass(frozen=True)
class MosMismatch:
    """One MOS kind's mismatch in the kit, as sigmas of delvto and factuo times sqrt(W L) in um and of W and L in m."""

    threshold_v: float
    mobility: float
    width_m: float
    length_m: float


@dataclass(frozen=True)
class KitMismatch:
    """The kit's local mismatch of the devices that the prediction draws."""

    mos: dict
    # Sigmas of the rppd's sheet in percent, of its W and of its L in um, before the kit divides them by the geometry
    rppd_sheet_percent: float
    rppd_width_um: float
    rppd_length_um: float
    # Relative sigma of a cap_cmim times sqrt(W L) in um
    cmim_area: float


def read_kit_mismatch(directory: Path | None = None) -> KitMismatch:
    """Read the mismatch parameters from the kit's model files."""
    directory = Path(directory or kit.models_dir())

    def text(name):
        path = directory / name
        if not path.is_file():
            raise kit.KitError(f"kit file not found: {path}")
        return path.read_text()

    def number(pattern, source, name):
        match = re.search(pattern, source, re.M | re.I)
        if not match:
            raise kit.KitError(f"mismatch parameter {name} not found in {directory}")
        return float(match.group(1))

    # Read the hv MOS figures
    value = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
    mos_text = text("sg13g2_moshv_mismatch.lib")
    mos = {}
    for kind in ("nmos", "pmos"):
        fields = [number(rf"^\.param\s+sg13g2_hv_{kind}_{name}_mm\s*=\s*{value}\s*$", mos_text, f"sg13g2_hv_{kind}_{name}_mm")
                  for name in ("delvto", "factuo", "dw", "dl")]
        mos[f"sg13_hv_{kind}"] = MosMismatch(*fields)

    # Take the rppd figures from its own model card, since rsil and rhigh carry their own
    resistors = text("resistors_mod_mismatch.lib")
    card = re.search(r"^\.model\s+res_rppd\b(.*?)^\s*$", resistors, re.M | re.S | re.I)
    if not card:
        raise kit.KitError(f"model res_rppd not found in {directory / 'resistors_mod_mismatch.lib'}")
    rppd = [number(rf"^\+\s*smm_{name}\s*=\s*{value}", card.group(1), f"res_rppd smm_{name}") for name in ("rsh", "w", "l")]

    # Read the cap_cmim figure
    capacitors = text("capacitors_mod_mismatch.lib")
    cmim = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", capacitors, re.M | re.S | re.I)
    if not cmim:
        raise kit.KitError(f"subcircuit cap_cmim not found in {directory / 'capacitors_mod_mismatch.lib'}")
    area = number(rf"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*{value}\s*,", cmim.group(1), "cap_cmim cap_carea_mm")
    return KitMismatch(mos, *rppd, area)


# Control cell

@dataclass(frozen=True)
class Converter:
    """One path's converter mirrors and replica repeats, as devices in bias.py's form."""

    reference: dict
    unit_feed: dict
    unit_diode: dict
    unit_sink: dict
    share_diode: dict
    share_copy: dict
    share_feeds: tuple
    dump_diode: dict
    dump_feeds: tuple
    replica_repeats: int

    def devices(self) -> list[dict]:
        """Return the mirror devices in the order of the draws."""
        return [self.reference, self.unit_feed, self.unit_diode, self.unit_sink, self.share_diode, self.share_copy,
                *self.share_feeds, self.dump_diode, *self.dump_feeds]

    def index(self, device: dict) -> int:
        return [candidate["name"] for candidate in self.devices()].index(device["name"])


def converter(devices: list[dict], path: str = "i") -> Converter:
    """Find one path's mirror devices and replica repeats in the control cell's device list."""
    named = {device["name"]: device for device in devices}

    def one(role):
        name = f"{role}_{path}"
        if name not in named:
            raise MatchingError(f"the control cell has no {name}")
        return named[name]

    def feeds(role):
        found = tuple(device for name, device in named.items() if re.fullmatch(rf"{role}_\d+_{path}", name))
        if not found:
            raise MatchingError(f"the control cell has no {role}_N_{path}")
        return found

    # Count each replica line's npn13G2 of Nx 1 by the line it is diode-connected to
    counts = []
    for line in REPLICA_LINES:
        node = f"dump_{path}" if line == "dump" else f"quad_{path}_{line}"
        replicas = [device for device in devices if device["kind"] == "npn13G2" and device["nets"][:2] == [node, node]]
        if any(int(device.get("nx", 1)) != 1 for device in replicas):
            raise MatchingError(f"a replica on {node} is not of Nx 1")
        counts.append(len(replicas))
    if len(set(counts)) != 1 or counts[0] < 1:
        raise MatchingError(f"the replica lines of path {path} hold {counts} devices, not one equal count")
    return Converter(one("reference"), one("unit_feed"), one("unit_diode"), one("unit_sink"), one("share_diode"), one("share_copy"),
                     feeds("share_feed"), one("dump_diode"), feeds("dump_feed"), counts[0])


def mos_sigmas(device: dict, mismatch: KitMismatch) -> tuple[float, float, float, float]:
    """Return a MOS device's sigma of delvto in V and of factuo, W and L as fractions."""
    if device["kind"] not in mismatch.mos:
        raise MatchingError(f"{device['name']} is a {device['kind']}, which has no mismatch figures here")
    kind = mismatch.mos[device["kind"]]
    width_um, length_um = float(device["w"]), float(device["l"])
    root = math.sqrt(width_um * length_um)
    return kind.threshold_v / root, kind.mobility / root, kind.width_m / (width_um * 1e-6), kind.length_m / (length_um * 1e-6)


def sigma_table(parts: Converter, mismatch: KitMismatch) -> np.ndarray:
    """Return the mirror devices' sigmas as [device, parameter]."""
    return np.array([mos_sigmas(device, mismatch) for device in parts.devices()])


def device_errors(normals: np.ndarray, sigmas: np.ndarray, efficiencies: np.ndarray) -> np.ndarray:
    """Return each device's relative current error at its gate voltage, [sample, path, device].

    normals holds standard normals as [sample, path, device, parameter] with the parameters
    (delvto, factuo, W, L), and efficiencies each device's gm/Id in 1/V.
    """
    threshold, mobility, width, length = (normals[..., index] * sigmas[:, index] for index in range(4))
    return mobility - efficiencies * threshold + width - length


def mirror_gain(errors: np.ndarray, parts: Converter, diode: dict, outputs: tuple) -> np.ndarray:
    """Return a mirror's gain relative to its drawn ratio, [sample, path]."""
    widths = np.array([float(device["w"]) / float(device["l"]) for device in outputs])
    copies = np.stack([errors[..., parts.index(device)] for device in outputs], axis=-1)
    return (1 + copies) @ widths / widths.sum() / (1 + errors[..., parts.index(diode)])


def mirror_ratio(errors: np.ndarray, parts: Converter, share: float) -> np.ndarray:
    """Return the factor on the replicas' quad-to-dump current ratio from the mirrors, [sample, path].

    At 1/8 scale the quad line takes the share current x and the dump line the unit less a copy
    of x, and the feeds scale both up. A unit error e therefore moves the dump line by e/(1-x).
    """
    unit = mirror_gain(errors, parts, parts.reference, (parts.unit_feed,)) * mirror_gain(errors, parts, parts.unit_diode, (parts.unit_sink,))
    copy = mirror_gain(errors, parts, parts.share_diode, (parts.share_copy,))
    quad = mirror_gain(errors, parts, parts.share_diode, parts.share_feeds)
    dump = mirror_gain(errors, parts, parts.dump_diode, parts.dump_feeds)
    return quad * (1 - share) / ((unit - share * copy) * dump)


def replica_ratios(normals: np.ndarray, scale: float = 1.0) -> np.ndarray:
    """Return the factor on the VGA's quad-to-dump ratio from the replica areas, [sample, path, quad line].

    normals holds standard normals as [sample, path, line, instance]. The VGA's quad device
    copies the dump replica's area over the selected quad replica's.
    """
    areas = (1 + scale * vga.AREA_SIGMA * normals).mean(axis=-1)
    return areas[:, :, 2:3] / areas[:, :, :2]


def steered_share(share: float, ratio: np.ndarray) -> np.ndarray:
    """Return the DC share that a factor on the quad-to-dump ratio gives."""
    return share * ratio / (share * ratio + 1 - share)


# Polyphase filter

def rppd_sigma(width_um: float, length_um: float, sheet_ohm: float, mismatch: KitMismatch) -> float:
    """Return the relative sigma of an rppd; the heads carry no mismatch, so only the body's share varies."""
    body = mismatch.rppd_sheet_percent / 100 / math.sqrt(width_um * length_um)
    width = mismatch.rppd_width_um / math.sqrt(length_um) / width_um
    length = mismatch.rppd_length_um / math.sqrt(width_um) / length_um
    total = kit.rppd_resistance(width_um * 1e-6, length_um * 1e-6, sheet_ohm, kit.NOMINAL_TEMPERATURE_C)
    heads = 2 * kit.RPPD_HEAD_RESISTANCE_OHM_M / (width_um * 1e-6)
    return math.sqrt(body ** 2 + width ** 2 + length ** 2) * (total - heads) / total


def cmim_sigma(side_um: float, mismatch: KitMismatch) -> float:
    """Return the relative sigma of a square cap_cmim."""
    return mismatch.cmim_area / side_um


@dataclass(frozen=True)
class FilterSigmas:
    """Relative sigma of each unit device of the filter."""

    resistor: tuple[float, float]
    capacitor: tuple[float, float]
    coupling: float
    bias: float


def filter_sigmas(geometry: polyphase.Geometry, passive: kit.PassiveCorner, mismatch: KitMismatch) -> FilterSigmas:
    sheet = passive.rppd_sheet_ohm
    return FilterSigmas(
        tuple(rppd_sigma(geometry.resistor_width_um, length, sheet, mismatch) for length in geometry.resistor_length_um),
        tuple(cmim_sigma(side, mismatch) for side in geometry.capacitor_side_um),
        cmim_sigma(geometry.coupling_side_um, mismatch),
        rppd_sigma(geometry.bias_width_um, geometry.bias_length_um, sheet, mismatch),
    )


def filter_normals(generator: np.random.Generator, units: int) -> dict:
    """Draw standard normals for every unit device of the filter."""
    return {
        "resistor": generator.standard_normal((SAMPLES, 2, 4, units)),
        "capacitor": generator.standard_normal((SAMPLES, 2, 4, units)),
        "coupling": generator.standard_normal((SAMPLES, 2)),
        "bias": generator.standard_normal((SAMPLES, 2)),
    }


def filter_ratios(values: polyphase.Values, load: polyphase.Load, frequency_hz: float, sigmas: FilterSigmas, normals: dict) -> np.ndarray:
    """Return each sample's Q-over-I output ratio relative to the matched filter's, from per-unit mismatch."""
    # Put the unit devices of a branch in parallel
    resistor = 1 + normals["resistor"] * np.array(sigmas.resistor)[None, :, None, None]
    capacitor = 1 + normals["capacitor"] * np.array(sigmas.capacitor)[None, :, None, None]
    resistance = np.array(values.resistance_ohm)[None, :, None] / (1 / resistor).mean(axis=-1)
    capacitance = np.array(values.capacitance_f)[None, :, None] * capacitor.mean(axis=-1)
    coupling = values.coupling_f * (1 + sigmas.coupling * normals["coupling"])
    bias_ohm = values.bias_ohm * (1 + sigmas.bias * normals["bias"])
    in_phase, quadrature = polyphase.solve_branches(2 * np.pi * frequency_hz, resistance, capacitance, coupling, bias_ohm, load)
    nominal_in_phase, nominal_quadrature = polyphase.solve(values, load, np.array([frequency_hz]))
    return (quadrature / in_phase) / (nominal_quadrature[0] / nominal_in_phase[0])


# Prediction

@dataclass(frozen=True)
class Draws:
    """Every source's fixed-seed draws."""

    steering: np.ndarray
    lower: np.ndarray
    replicas: np.ndarray
    mirrors: np.ndarray
    # Q-over-I factor of the filter per sample, by frequency
    filters: dict


@dataclass(frozen=True)
class Model:
    """What the prediction holds fixed: the states, the VGA, the converter and its gm/Id."""

    in_phase: np.ndarray
    quadrature: np.ndarray
    lower_share: float
    # DC share of each weight magnitude that a state uses, but zero
    dc_shares: dict
    parts: Converter
    sigmas: np.ndarray
    # gm/Id of each mirror device by DC share, as arrays in the converter's device order
    efficiencies: dict


def draw(choice: vga.Choice, parts: Converter, filters) -> Draws:
    """Draw every source with the fixed seed; filters turns the filter's normals into Q-over-I factors by frequency."""
    steering, lower = vga.mismatch_draws(choice)
    replicas = np.random.default_rng([SEED, STREAMS["replicas"]]).standard_normal((SAMPLES, 2, len(REPLICA_LINES), parts.replica_repeats))
    mirrors = np.random.default_rng([SEED, STREAMS["mirrors"]]).standard_normal((SAMPLES, 2, len(parts.devices()), 4))
    return Draws(steering, lower, replicas, mirrors, filters(np.random.default_rng([SEED, STREAMS["polyphase"]])))


def magnitude(weight: float) -> float:
    """Return a weight's magnitude as a key; the states' weights differ in the last digit between quadrants."""
    return round(abs(float(weight)), 12)


def control_factors(model: Model, draws: Draws, weights: np.ndarray, path: int, sources: set, scale: float = 1.0) -> np.ndarray:
    """Return the factor on the selected quad device's ratio to its dump device, [sample, state], for one path."""
    factors = np.ones((SAMPLES, weights.size))
    replicas = replica_ratios(draws.replicas, scale)[:, path] if "replicas" in sources else None
    for state, weight in enumerate(weights):
        if weight == 0:
            continue
        if replicas is not None:
            factors[:, state] *= replicas[:, 0 if weight >= 0 else 1]
        if "mirrors" in sources:
            share = model.dc_shares[magnitude(weight)]
            errors = scale * device_errors(draws.mirrors[:, path], model.sigmas, model.efficiencies[share])
            factors[:, state] *= mirror_ratio(errors, model.parts, share)
    return factors


def path_gains(weights: np.ndarray, steering: np.ndarray, lower: np.ndarray, lower_share: float, factors: np.ndarray) -> np.ndarray:
    """Return one path's signed gain per sample and state, with the control cell's factor on the selected quad device."""
    gains = np.empty(factors.shape)
    for state, weight in enumerate(weights):
        scaled = steering.copy()
        scaled[:, :, 0 if weight >= 0 else 1, :] *= factors[:, state, None, None]
        gains[:, state] = vga.path_gains(np.array([weight]), scaled, lower, lower_share)[:, 0]
    return gains


def phase_errors(in_phase: np.ndarray, quadrature: np.ndarray, filter_ratio: np.ndarray | complex = 1.0) -> np.ndarray:
    """Return the RMS phase error of each sample from both paths' gains [sample, state] and the filter's Q-over-I factor."""
    states = in_phase.shape[1]
    phase = np.degrees(np.angle(in_phase + 1j * quadrature * np.reshape(filter_ratio, (-1, 1))))
    error = (phase - phase[:, :1]) - 360.0 / states * np.arange(states)
    error = (error + 180.0) % 360.0 - 180.0
    return np.sqrt(np.mean(error ** 2, axis=1))


def worst(figures: dict) -> tuple:
    """Return the key and value of the largest figure."""
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def percentile_deg(model: Model, draws: Draws, sources: set, scale: float = 1.0) -> tuple[float, float | None]:
    """Return the 90th percentile of the RMS phase error with some sources, worst over the filter's frequencies, and that frequency."""
    ones = np.ones_like(draws.steering)
    steering, lower = (draws.steering, draws.lower) if "vga" in sources else (ones, np.ones_like(draws.lower))
    gains = []
    for path, weights in enumerate((model.in_phase, model.quadrature)):
        factors = control_factors(model, draws, weights, path, sources, scale)
        gains.append(path_gains(weights, steering[:, path], lower[:, path], model.lower_share, factors))
    if "polyphase" not in sources:
        return float(np.percentile(phase_errors(*gains), PERCENTILE)), None
    figures = {frequency: float(np.percentile(phase_errors(*gains, ratio), PERCENTILE)) for frequency, ratio in draws.filters.items()}
    frequency, value = worst(figures)
    return value, frequency


def share_sigmas(model: Model, draws: Draws, share: float, scale: float = 1.0) -> dict:
    """Return the sigma of path I's DC share at a share from each control source alone and from both, quad p selected."""
    efficiencies = model.efficiencies[share]
    errors = scale * device_errors(draws.mirrors[:, 0], model.sigmas, efficiencies)
    mirrors = mirror_ratio(errors, model.parts, share)
    replicas = replica_ratios(draws.replicas, scale)[:, 0, 0]
    return {
        "replicas": float(np.std(steered_share(share, replicas))),
        "mirrors": float(np.std(steered_share(share, mirrors))),
        "control": float(np.std(steered_share(share, replicas * mirrors))),
    }


def allotment(model: Model, draws: Draws, share: float) -> dict:
    """Return the largest sigma of the control cell's share at a share that keeps the total within the budget.

    Scale the control cell's draws, since the percentile rises with them, and bisect the scale.
    """
    def total(scale):
        return percentile_deg(model, draws, set(SOURCES), scale)[0]

    if total(0.0) > BUDGET_DEG:
        return {"scale": 0.0, "share_sigma": 0.0, "total_deg": total(0.0)}
    low, high = 0.0, 1.0
    while total(high) <= BUDGET_DEG:
        low, high = high, 2 * high
        if high > ALLOTMENT_LIMIT:
            raise MatchingError(f"the total stays within the budget with the control cell's draws scaled by {ALLOTMENT_LIMIT:g}")
    for _ in range(ALLOTMENT_STEPS):
        middle = (low + high) / 2
        if total(middle) <= BUDGET_DEG:
            low = middle
        else:
            high = middle
    return {"scale": low, "share_sigma": share_sigmas(model, draws, share, low)["control"], "total_deg": total(low)}


def misses(total_deg: float) -> list[str]:
    """Name the budget that the total misses."""
    if total_deg > BUDGET_DEG:
        return [f"{PERCENTILE}th percentile of RMS phase error {total_deg:.2f} deg over {BUDGET_DEG} deg"]
    return []


# Inputs and the operating point

def control_voltage(shares: list, step_v: float, share: float) -> float:
    """Return the control voltage of a share on the bias record's tt curve, sampled every step from 0 V."""
    try:
        return bias.control_voltage(list(shares), step_v, share)
    except bias.SizingError as error:
        raise MatchingError(f"the bias record's {error}") from None


def efficiency_deck(context: vga.CornerContext, sizes: bias.Sizes, vga_inputs: dict, parts: Converter, voltages: list) -> str:
    """Return bias.bench_deck with an operating point at each control voltage that prints the share and every mirror's gm/Id."""
    deck = bias.bench_deck(context, sizes, vga_inputs, False, voltages[0])
    if deck.count("\n.endc\n") != 1:
        raise MatchingError("bias.bench_deck no longer ends its control section once")
    lines = []
    for index, voltage in enumerate(voltages):
        lines += [f"alter Vwi dc = {voltage!r}", f"alter Vwq dc = {voltage!r}", "op", f"let share_{index} = {BENCH_SHARE}", f"print share_{index}"]
        for device in parts.devices():
            instance = f"@n.xcontrol.x{device['name']}.n{device['kind']}"
            name = f"efficiency_{index}_{device['name']}"
            lines += [f"let {name} = abs({instance}[gm] / {instance}[ids])", f"print {name}"]
    return deck.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")


def efficiencies(context: vga.CornerContext, sizes: bias.Sizes, vga_inputs: dict, parts: Converter, shares: dict, folder: Path) -> dict:
    """Return every mirror device's gm/Id by DC share from one ngspice run of the bias sizing's bench.

    shares maps each DC share to its control voltage.
    """
    pairs = sorted(shares.items())
    figures = simulate.run(efficiency_deck(context, sizes, vga_inputs, parts, [voltage for _, voltage in pairs]), folder, bias.SIMULATION_TIMEOUT_S)
    found, offsets = {}, {}
    for index, (share, voltage) in enumerate(pairs):
        names = [f"share_{index}"] + [f"efficiency_{index}_{device['name']}" for device in parts.devices()]
        missing = [name for name in names if name not in figures]
        if missing:
            raise simulate.SimulationError(f"the operating point deck printed no {missing[0]}")
        offsets[f"{voltage:.3f} V"] = abs(figures[f"share_{index}"] - share)
        found[share] = np.array([figures[name] for name in names[1:]])
    where, offset = worst(offsets)
    if offset > SHARE_TOLERANCE:
        raise MatchingError(f"the bench's share at {where} is {offset:.3f} off the bias record's tt curve; run make sizing")
    return found


def read_json(path: Path, words: str) -> dict:
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise MatchingError(f"cannot read the {words} {path}: {error.strerror}") from None
    except ValueError as error:
        raise MatchingError(f"the {words} {path} is not JSON: {error}") from None
    if not isinstance(record, dict):
        raise MatchingError(f"the {words} {path} is not a JSON object")
    return record


@dataclass(frozen=True)
class Inputs:
    """What the prediction takes from the three sizing records."""

    geometry: polyphase.Geometry
    filter_load: polyphase.Load
    choice: vga.Choice
    state2_share: float
    vga_bench: dict
    sizes: bias.Sizes
    step_v: float
    shares_tt: list


def read_inputs(polyphase_path: Path, vga_path: Path, bias_path: Path) -> Inputs:
    """Read and check the records, failing with one line that names the record."""
    records = {"polyphase": (polyphase_path, "polyphase sizing record"), "vga": (vga_path, "VGA sizing record"), "bias": (bias_path, "bias sizing record")}
    loaded = {key: read_json(path, words) for key, (path, words) in records.items()}
    current = "polyphase"
    try:
        fields = {key: tuple(value) if isinstance(value, list) else value for key, value in loaded["polyphase"]["geometry"].items()}
        geometry = polyphase.Geometry(**fields)
        filter_load = polyphase.Load(**loaded["polyphase"]["load"])
        current = "vga"
        choice = vga.Choice(**loaded["vga"]["choice"])
        state2_share = float(loaded["vga"]["shares"]["state2"]["dc_share"])
        vga_bench = bias.read_vga(vga_path)
        current = "bias"
        sizes = bias.Sizes(**loaded["bias"]["sizes"])
        law = loaded["bias"]["control_law"]
        step_v = float(law["step_v"])
        shares_tt = [float(value) for value in law["shares_tt"]]
    except KeyError as error:
        path, words = records[current]
        raise MatchingError(f"the {words} {path} has no {error.args[0]}; run make sizing") from None
    except bias.SizingError as error:
        raise MatchingError(str(error)) from None
    except (TypeError, ValueError) as error:
        path, words = records[current]
        raise MatchingError(f"the {words} {path} does not have the expected layout: {error}") from None
    if not 0 < state2_share < 1:
        raise MatchingError(f"the state-2 DC share {state2_share} of {vga_path} is not between 0 and 1")
    if step_v <= 0:
        raise MatchingError(f"the control step {step_v} V of {bias_path} is not positive")
    return Inputs(geometry, filter_load, choice, state2_share, vga_bench, sizes, step_v, shares_tt)


def table(parts: dict, total_deg: float, frequency: float | None, state2: dict, allotted: dict, repeats: int) -> str:
    """Format each source's part, the total, the state-2 share sigma and the allotment."""
    lines = [
        f"Modulator matching at tt: {PERCENTILE}th percentile of the RMS phase error over the states at r = {vga.MAXIMUM_GAIN_RADIUS}, "
        f"{SAMPLES} draws",
        f"{'source':<42} {'part deg':>8}",
    ]
    for source in SOURCES:
        name = SOURCE_NAMES[source] + (f" ({repeats} x Nx 1 per line)" if source == "replicas" else "")
        lines.append(f"{name:<42} {parts[source]:>8.2f}")
    where = f", worst at {frequency / 1e9:.2f} GHz" if frequency else ""
    lines.append(f"{'all sources together':<42} {total_deg:>8.2f}{where}")
    sigmas = state2["share_sigma"]
    lines.append(
        f"share sigma at state 2 (DC share {state2['dc_share']:.3f}, {state2['control_v']:.3f} V): replicas {sigmas['replicas']:.4f}, "
        f"mirrors {sigmas['mirrors']:.4f}, control cell {sigmas['control']:.4f}"
    )
    lines.append(
        f"control cell allotment: share sigma at most {allotted['share_sigma']:.4f} at state 2 "
        f"({allotted['scale']:.2f} times the predicted draws) keeps the total at {allotted['total_deg']:.2f} deg"
    )
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Predict the modulator's matching from every source and print each source's part.")
    parser.add_argument("--spec", default="specs/c_band.toml")
    parser.add_argument("--limits", default="signoff/vector_modulator.limits.toml")
    parser.add_argument("--polyphase", default="build/sizing/polyphase.json")
    parser.add_argument("--vga", default="build/sizing/gilbert_vga.json")
    parser.add_argument("--bias", default="build/sizing/bias.json")
    parser.add_argument("--output", default="build/sizing/matching.json")
    arguments = parser.parse_args(argv)

    # Load the inputs before writing anything
    try:
        spec = load_spec(arguments.spec)
        corners = vga.contexts(Path(arguments.limits))
        if "tt" not in [context.corner.name for context in corners]:
            raise MatchingError(f"the limits file {arguments.limits} has no tt corner")
        context = vga.typical(corners)
        mismatch = read_kit_mismatch()
        inputs = read_inputs(Path(arguments.polyphase), Path(arguments.vga), Path(arguments.bias))
        parts = converter(bias.control_path("i", inputs.sizes), "i")
        sigmas = sigma_table(parts, mismatch)
    except (SpecError, kit.KitError, MatchingError) as error:
        print(f"matching sizing: {error}", file=sys.stderr)
        return 2

    # Find each state's DC share and its control voltage on the tt curve
    in_phase, quadrature = vga.ideal_weights(spec.states, vga.MAXIMUM_GAIN_RADIUS)
    side = inputs.choice.path_current_a / 2
    weights = sorted({magnitude(weight) for weight in np.concatenate([in_phase, quadrature]) if weight != 0})
    dc_shares = {weight: vga.dc_share(weight, inputs.choice, context.hbt, side) for weight in weights}
    state2_weight = magnitude(in_phase[2])
    dc_shares[state2_weight] = inputs.state2_share
    print(f"matching sizing: {spec.name}, {SAMPLES} draws with seed {SEED}, replicas of {parts.replica_repeats} x Nx 1 from vilma/sizing/bias.py")
    try:
        voltages = {share: control_voltage(inputs.shares_tt, inputs.step_v, share) for share in dc_shares.values()}
        print(f"matching sizing: gm/Id of {len(parts.devices())} mirror devices at {len(voltages)} control voltages in ngspice")
        found = efficiencies(context, inputs.sizes, inputs.vga_bench, parts, voltages, Path(arguments.output).parent / "matching_runs")
    except (MatchingError, simulate.SimulationError) as error:
        print(f"matching sizing: {error}", file=sys.stderr)
        return 2
    model = Model(in_phase, quadrature, vga.lower_share_of(inputs.choice, context), dc_shares, parts, sigmas, found)

    # Draw every source, the filter at the band's edges and centre
    values = polyphase.corner_values(inputs.geometry, context.passive)
    element_sigmas = filter_sigmas(inputs.geometry, context.passive, mismatch)
    frequencies = (spec.band_low_hz, spec.centre_frequency_hz, spec.band_high_hz)

    def filters(generator):
        normals = filter_normals(generator, inputs.geometry.units_per_branch)
        return {frequency: filter_ratios(values, inputs.filter_load, frequency, element_sigmas, normals) for frequency in frequencies}

    draws = draw(inputs.choice, parts, filters)

    # Take each source alone, then all together
    print("matching sizing: each source alone, then all together")
    source_parts = {source: percentile_deg(model, draws, {source})[0] for source in SOURCES}
    total_deg, frequency = percentile_deg(model, draws, set(SOURCES))
    control_v = voltages[inputs.state2_share]
    state2 = {"dc_share": inputs.state2_share, "control_v": control_v, "share_sigma": share_sigmas(model, draws, inputs.state2_share)}
    print("matching sizing: control cell allotment by bisection of its draws' scale")
    try:
        allotted = allotment(model, draws, inputs.state2_share)
    except MatchingError as error:
        print(f"matching sizing: {error}", file=sys.stderr)
        return 2
    centre = draws.filters[spec.centre_frequency_hz]
    amplitude_db = float(np.std(20 * np.log10(np.abs(centre))))
    phase_deg = float(np.std(np.degrees(np.angle(centre))))
    print(table(source_parts, total_deg, frequency, state2, allotted, parts.replica_repeats))
    print(f"polyphase filter at {spec.centre_frequency_hz / 1e9:.2f} GHz: I/Q amplitude sigma {amplitude_db:.4f} dB, phase sigma {phase_deg:.3f} deg")
    found_misses = misses(total_deg)
    if found_misses:
        print(f"matching: MISS: {', '.join(found_misses)}")
    else:
        print(f"matching: predicted {total_deg:.2f} deg meets the {BUDGET_DEG} deg budget")

    # Write the record
    record = {
        "generator": "vilma.sizing.matching",
        "spec": spec.name,
        "records": {"polyphase": arguments.polyphase, "vga": arguments.vga, "bias": arguments.bias},
        "seed": SEED,
        "samples": SAMPLES,
        "percentile": PERCENTILE,
        "budget_deg": BUDGET_DEG,
        "replica_repeats": parts.replica_repeats,
        "parts_deg": source_parts,
        "total_deg": total_deg,
        "worst_frequency_hz": frequency,
        "state2": state2,
        "control_allotment": allotted,
        "polyphase": {"frequency_hz": spec.centre_frequency_hz, "amplitude_sigma_db": amplitude_db, "phase_sigma_deg": phase_deg},
        "gm_over_id": {f"{share:.4f}": dict(zip((device["name"] for device in parts.devices()), map(float, ratios))) for share, ratios in found.items()},
        "misses": found_misses,
    }
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(record, indent=2) + "\n")
    print(f"matching sizing: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
