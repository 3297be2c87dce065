"""Control cell bench on the cell alone."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import devices
import nodesets
from run_settings import BenchError, one_line, read_settings, reading
from vilma import kit, simulate
from vilma.sizing import bias

# Cell and its ports in order, with the bench net on each
CELL = "control"
PORTS = (
    "vcc", "gnd", "wi", "wq", "si", "sq", "reference_i", "reference_q", "replica", "off",
    "quad_i_p", "quad_i_n", "dump_i", "quad_q_p", "quad_q_n", "dump_q",
)
BENCH_NETS = {port: ("0" if port == "gnd" else f"bench_{port}") for port in PORTS}
INSTANCE = "xdut"

# Signs of the I path: whether si is high, and the selected and the other quad line
SIGNS = {
    "positive": (True, "p", "n"),
    "negative": (False, "n", "p"),
}

# Control voltage of the Q path while the I path sweeps
QUADRATURE_CONTROL_V = 0.5

# Steering collectors under vcc
COLLECTOR_DROP_V = 0.6

# Reference resistor, the one the VGA benches refer their tails to, and its voltage
REFERENCE_WIDTH_M = 2e-6
REFERENCE_LENGTH_M = 20e-6
REFERENCE_V = 1.0

# Bench's own typical corner, which every corner's curve is compared with
TYPICAL_VDD = 3.3
TYPICAL_TEMP_C = 27.0

SIMULATION_TIMEOUT_S = 600.0


@dataclass(frozen=True)
class Record:
    """What the bench takes from the bias and VGA sizing records."""

    off_v: float
    replica_v: float
    reference_a: float
    full_scale_v: float
    step_v: float
    shares_tt: tuple[float, ...]
    steering_nx: int
    steering_repeats: int
    path_current_a: float
    typical_path_current_a: float
    state2_share: float

    @property
    def points(self) -> int:
        return int(round(self.full_scale_v / self.step_v)) + 1

    @property
    def state2_v(self) -> float:
        """Return the control voltage that gives state 2's DC share on the sizing's tt curve."""
        return control_voltage(self.shares_tt, self.step_v, self.state2_share)


@dataclass(frozen=True)
class Run:
    """One deck to simulate: its corner name, header, supply and VGA path current."""

    name: str
    header: Path
    vdd: float
    path_current_a: float


def read_json(path: Path, words: str) -> dict:
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"cannot read the {words} {path}: {error.strerror}") from None
    except ValueError as error:
        raise BenchError(f"the {words} {path} is not JSON: {error}") from None
    if not isinstance(record, dict):
        raise BenchError(f"the {words} {path} is not a JSON object")
    return record


def number(value, where: str) -> float:
    """Return a record entry as a finite number."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{where} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise BenchError(f"{where} is not finite")
    return result


def whole(value: float, where: str) -> int:
    # Refuse repeats or sizes that are not whole devices
    if value < 1 or value != int(value):
        raise BenchError(f"{where} is {value}, not a whole count")
    return int(value)


def load_records(bias_path: Path, vga_path: Path, corner: str) -> Record:
    """Read the sizing figures that the bench takes, checking each."""
    bias = read_json(bias_path, "bias sizing record")
    vga = read_json(vga_path, "VGA sizing record")
    try:
        levels, law = bias["levels"], bias["control_law"]
        off_v = number(levels["off_v"], f"levels.off_v of {bias_path}")
        replica_v = number(levels["replica_v"], f"levels.replica_v of {bias_path}")
        reference_a = number(bias["reference"]["current_a"]["tt"], f"reference.current_a.tt of {bias_path}")
        full_scale_v = number(law["full_scale_v"], f"control_law.full_scale_v of {bias_path}")
        step_v = number(law["step_v"], f"control_law.step_v of {bias_path}")
        shares_tt = tuple(number(value, f"control_law.shares_tt of {bias_path}") for value in law["shares_tt"])
    except KeyError as error:
        raise BenchError(f"the bias sizing record {bias_path} has no {error.args[0]}; run make sizing") from None
    except TypeError:
        raise BenchError(f"the bias sizing record {bias_path} does not have the expected layout") from None
    try:
        choice = vga["choice"]
        steering_nx = whole(number(choice["steering_nx"], f"choice.steering_nx of {vga_path}"), f"choice.steering_nx of {vga_path}")
        steering_repeats = whole(number(choice["steering_repeats"], f"choice.steering_repeats of {vga_path}"), f"choice.steering_repeats of {vga_path}")
        currents = {entry["corner"]: entry["path_current_ma"] for entry in vga["corners"]}
        state2_share = number(vga["shares"]["state2"]["dc_share"], f"shares.state2.dc_share of {vga_path}")
    except KeyError as error:
        raise BenchError(f"the VGA sizing record {vga_path} has no {error.args[0]}; run make sizing") from None
    except TypeError:
        raise BenchError(f"the VGA sizing record {vga_path} does not have the expected layout") from None
    for name in (corner, "tt"):
        if name not in currents:
            raise BenchError(f"the VGA sizing record {vga_path} gives no path current at corner {name}")
    path_current_a, typical_path_current_a = (
        number(currents[name], f"the path current at {name} of {vga_path}") * 1e-3 for name in (corner, "tt")
    )

    # Check the values against the sweep they set up
    if off_v <= 0 or replica_v <= 0:
        raise BenchError(f"the levels of {bias_path} are not positive drops under vcc")
    if off_v - replica_v <= 0:
        raise BenchError(f"the off level {off_v} V of {bias_path} is not below the replica level {replica_v} V")
    if min(reference_a, path_current_a, typical_path_current_a) <= 0:
        raise BenchError("the reference or path current of the records is not positive")
    if full_scale_v <= 0 or step_v <= 0:
        raise BenchError(f"the control sweep of {bias_path} does not run upward from 0 V")
    steps = full_scale_v / step_v
    if abs(steps - round(steps)) > 1e-6:
        raise BenchError(f"the full scale {full_scale_v} V of {bias_path} is not a whole number of {step_v} V steps")
    if not 0 < state2_share < 1:
        raise BenchError(f"the state-2 DC share {state2_share} of {vga_path} is not between 0 and 1")
    record = Record(
        off_v, replica_v, reference_a, full_scale_v, step_v, shares_tt, steering_nx, steering_repeats, path_current_a, typical_path_current_a, state2_share,
    )
    if len(shares_tt) != record.points:
        raise BenchError(f"the sizing curve of {bias_path} has {len(shares_tt)} points, not {record.points}")
    # Check that state 2 lies on the tt curve
    control_voltage(shares_tt, step_v, state2_share)
    return record


def control_voltage(shares: tuple[float, ...], step_v: float, share: float) -> float:
    """Return the control voltage of a share on the sizing's tt curve, sampled every step from 0 V."""
    try:
        return bias.control_voltage(shares, step_v, share)
    except bias.SizingError as error:
        raise BenchError(f"the sizing's {error}") from None


def read_cell(path: Path) -> list:
    """Return every MOS and every npn13G2 of the cell, after checking its ports."""
    try:
        mos = devices.read_mos(path, CELL, PORTS)
        hbts = devices.read_hbt(path, CELL, PORTS)
    except devices.DeviceError as error:
        raise BenchError(one_line(error)) from None
    if not mos:
        raise BenchError(f"the subcircuit {CELL} in {path} holds no MOS")
    if not hbts:
        raise BenchError(f"the subcircuit {CELL} in {path} holds no npn13G2")
    return mos + hbts


def snapshot(netlist: Path, folder: Path) -> Path:
    """Copy the netlist into the run folder, so that every deck and the reader see one text."""
    try:
        text = netlist.read_text(errors="strict")
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / "cell.spice"
        copy.write_text(text)
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot copy the netlist {netlist}: {one_line(error)}") from None
    return copy


def reference_lines() -> list[str]:
    """Return the reference rppd with its voltage and its zero-volt sense."""
    return [
        f"Vreference bench_reference 0 {REFERENCE_V!r}",
        f"Xreference bench_reference bench_reference_sense 0 rppd w={REFERENCE_WIDTH_M * 1e6:g}u l={REFERENCE_LENGTH_M * 1e6:g}u",
        "Vreference_sense bench_reference_sense 0 0",
    ]


def reference_deck(header: Path) -> str:
    """Return a deck that prints the reference rppd's current at the bench's tt."""
    lines = ["* reference rppd at tt", f".include {header}", *reference_lines()]
    lines += [".control", "op", "let rppd_current = i(Vreference_sense)", "print rppd_current", ".endc", ".end", ""]
    return "\n".join(lines)


def typical_header(folder: Path) -> Path:
    """Write the bench's own tt header, the same kit libraries as sign-off's without mismatch."""
    try:
        models = kit.models_dir()
    except kit.KitError as error:
        raise BenchError(one_line(error)) from None
    lines = [
        "* tt, the control bench's reference corner",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerMOShv.lib'} mos_tt",
        simulate.model_lines("typ", "typ", "typ", TYPICAL_TEMP_C),
        f".lib {models / 'cornerDIO.lib'} dio_tt",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".param vdd={TYPICAL_VDD!r}",
        "",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "typical_header.spice"
    path.write_text("\n".join(lines))
    return path


def steering_lines(path: str, record: Record, run: Run) -> list[str]:
    """Return one path's quad and dump devices on ideal tails, each line's collectors on a source.

    The stand-ins carry no mismatch (mm_ok=0), so that a mismatch sample measures the control cell alone.
    """
    lines = []
    for group in ("p", "n", "dump"):
        lines.append(f"Vcollector_{path}_{group} bench_collector_{path}_{group} 0 {run.vdd - COLLECTOR_DROP_V!r}")
    for half in ("a", "b"):
        emitter = f"bench_steer_{path}_{half}"
        for group in ("p", "n", "dump"):
            base = BENCH_NETS[f"dump_{path}" if group == "dump" else f"quad_{path}_{group}"]
            for repeat in range(record.steering_repeats):
                lines.append(
                    f"Xsteer_{path}_{half}_{group}_{repeat} bench_collector_{path}_{group} {base} {emitter} 0 npn13G2 Nx={record.steering_nx} mm_ok=0"
                )
        lines.append(f"Itail_{path}_{half} {emitter} 0 {run.path_current_a / 2!r}")
    return lines


def renamed(lines: list[str], sign: str) -> list[str]:
    """Prefix the terminal vectors with the sign, so that both operating points print apart."""
    return [re.sub(rf"\b({devices.PREFIX}\d+)\b", rf"{sign}_\1", line) for line in lines]


def deck(run: Run, netlist: Path, record: Record, found: list, gain: float) -> tuple[list[str], list[str]]:
    """Return the bench's circuit up to its control section, and its control lines: both signs' sweeps,
    full-scale operating points and the state-2 share."""
    nets = " ".join(BENCH_NETS[port] for port in PORTS)
    vdd = run.vdd
    lines = [
        f"* {CELL} cell bench at {run.name}",
        f".include {run.header}",
        f".include {netlist}",
        "",
        "* Supply, replica and off levels under vcc",
        f"Vsupply bench_vcc 0 {vdd!r}",
        f"Vreplica bench_replica 0 {vdd - record.replica_v!r}",
        f"Voff bench_off 0 {vdd - record.off_v!r}",
        "",
        "* Controls: the I path sweeps, the Q path holds",
        "Vwi bench_wi 0 0",
        f"Vwq bench_wq 0 {QUADRATURE_CONTROL_V!r}",
        f"Vsi bench_si 0 {vdd!r}",
        f"Vsq bench_sq 0 {vdd!r}",
        "",
        "* Reference sinks: a flat voltage across a kit rppd, mirrored with the tt current times",
        "* the tt resistance, so that the sinks follow the rppd corner as the bias cell's will",
        *reference_lines(),
        f"Freference_i {BENCH_NETS['reference_i']} 0 Vreference_sense {gain!r}",
        f"Freference_q {BENCH_NETS['reference_q']} 0 Vreference_sense {gain!r}",
        "",
        "* Quad and dump devices of both VGAs",
    ]
    lines += steering_lines("i", record, run) + steering_lines("q", record, run)
    lines += [
        "",
        "* Cell under test",
        f"{INSTANCE} {nets} {CELL}",
    ]
    circuit, lines = lines, []
    total = "(i(Vcollector_i_p) + i(Vcollector_i_n) + i(Vcollector_i_dump))"
    for sign, (high, selected, other) in SIGNS.items():
        lines += [
            f"* Sweep, {sign} sign",
            f"alter Vsi dc = {vdd if high else 0.0!r}",
            f"dc Vwi 0 {record.full_scale_v!r} {record.step_v!r}",
            f"let share_{sign} = i(Vcollector_i_{selected}) / {total}",
            f"let spacing_{sign} = v({BENCH_NETS['quad_i_' + selected]}) - v({BENCH_NETS['quad_i_' + other]})",
            f"let {sign}_points = length(share_{sign})",
            f"print {sign}_points",
        ]
        # Unroll the points into scalars, one name each
        for index in range(record.points):
            lines += [
                f"let {sign}_share_{index} = share_{sign}[{index}]",
                f"let {sign}_spacing_{index} = spacing_{sign}[{index}]",
                f"print {sign}_share_{index} {sign}_spacing_{index}",
            ]
    terminals, _ = devices.print_lines(found, INSTANCE, BENCH_NETS)
    lines += [f"alter Vwi dc = {record.full_scale_v!r}"]
    for sign, (high, _, _) in SIGNS.items():
        lines += [f"* Operating point at full scale, {sign} sign", f"alter Vsi dc = {vdd if high else 0.0!r}", "op"]
        lines += renamed(terminals, sign)
    selected = SIGNS["positive"][1]
    lines += [
        "* Share at the state-2 control voltage, positive sign",
        f"alter Vsi dc = {vdd!r}",
        f"alter Vwi dc = {record.state2_v!r}",
        "op",
        f"let share_state2 = i(Vcollector_i_{selected}) / {total}",
        "print share_state2",
    ]
    lines += ["let rppd_current = i(Vreference_sense)", "print rppd_current"]
    return circuit, lines


def curves(printed: dict, record: Record) -> tuple[dict, dict]:
    """Return each sign's share and spacing over the sweep."""
    shares, spacings = {}, {}
    for sign in SIGNS:
        points = reading(printed, f"{sign}_points")
        if points != record.points:
            raise simulate.SimulationError(f"the {sign} sweep has {points:g} points, not {record.points}")
        shares[sign] = [reading(printed, f"{sign}_share_{index}") for index in range(record.points)]
        spacings[sign] = [reading(printed, f"{sign}_spacing_{index}") for index in range(record.points)]
    return shares, spacings


def share_figures(shares: dict, typical: dict, spacings: dict, step_v: float) -> tuple[dict, list[str]]:
    """Return the share figures over both signs and the lines that say where they come from."""
    notes = []
    for sign in SIGNS:
        if not len(shares[sign]) == len(typical[sign]) == len(spacings[sign]) >= 2:
            raise simulate.SimulationError(f"the {sign} curves do not hold the same number of points")

    # Take the larger share at 0 V and the smaller at full scale
    low, low_sign = max((shares[sign][0], sign) for sign in SIGNS)
    high, high_sign = min((shares[sign][-1], sign) for sign in SIGNS)
    notes.append(f"largest share at 0 V {low:.5f}, {low_sign} sign")
    notes.append(f"smallest share at full scale {high:.5f}, {high_sign} sign")

    # Compare every point with the tt curve
    deviation = max(
        (abs(value - reference), sign, index)
        for sign in SIGNS
        for index, (value, reference) in enumerate(zip(shares[sign], typical[sign]))
    )
    notes.append(f"largest deviation from tt {deviation[0]:.5f} at {deviation[2] * step_v:.3f} V, {deviation[1]} sign")

    # Take the smallest rise between neighbouring points
    step = min(
        (shares[sign][index + 1] - shares[sign][index], sign, index)
        for sign in SIGNS
        for index in range(len(shares[sign]) - 1)
    )
    notes.append(f"smallest rise {step[0]:.5f} from {step[2] * step_v:.3f} V to {(step[2] + 1) * step_v:.3f} V, {step[1]} sign")

    # Take the smallest margin of the selected line over the other
    spacing = min((value, sign, index) for sign in SIGNS for index, value in enumerate(spacings[sign]))
    notes.append(f"smallest spacing {spacing[0]:.4f} V at {spacing[2] * step_v:.3f} V, {spacing[1]} sign")
    result = {
        "share_low": low,
        "share_high": high,
        "share_deviation": deviation[0],
        "share_step_min": step[0],
        "spacing_min_v": spacing[0],
    }
    return result, notes


def voltage_figure(found: list, printed: dict) -> tuple[float, float, list[str]]:
    """Return the largest voltage across any MOS and the largest VCE of any npn13G2 over both signs' operating points.

    The MOS figure takes every family; the cell holds only hv devices, and an lv one would show in the notes.
    """
    best, vce_best, notes = None, None, []
    for sign in SIGNS:
        values = {name[len(sign) + 1 :]: value for name, value in printed.items() if name.startswith(f"{sign}_{devices.PREFIX}")}
        try:
            families = devices.largest(found, values, BENCH_NETS)
            vce, hbt = devices.largest_vce(found, values, BENCH_NETS)
        except devices.DeviceError as error:
            raise simulate.SimulationError(one_line(error)) from None
        if not math.isfinite(vce):
            raise simulate.SimulationError(f"the {sign} operating point gives a VCE of {vce} V on {hbt.name}")
        notes.append(f"largest VCE at full scale, {sign} sign: {vce:.4f} V on {hbt.name} (collector {hbt.collector}, emitter {hbt.emitter})")
        if vce_best is None or vce > vce_best:
            vce_best = vce
        for family, (volts, name) in sorted(families.items()):
            if not math.isfinite(volts):
                raise simulate.SimulationError(f"the {sign} operating point gives {volts} V across {name}")
            notes.append(f"largest {family} MOS voltage at full scale, {sign} sign: {volts:.4f} V on {name}")
            if best is None or volts > best:
                best = volts
    return best, vce_best, notes


def simulate_run(run: Run, netlist: Path, record: Record, found: list, gain: float, folder: Path) -> dict:
    print(f"{CELL}_cell: running the {run.name} sweeps and operating points in ngspice in {folder}")
    circuit, control = deck(run, netlist, record, found, gain)
    # Give this bench no nodesets: with them KLU finds no operating point in the extracted cell's sweeps,
    # and the default solver that the run then falls back on takes 2 minutes where KLU alone takes 4 s
    return simulate.run(nodesets.bench_deck(circuit, control), folder, timeout=SIMULATION_TIMEOUT_S)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog=".venv/bin/python benches/control_cell.py",
        description=(
            "Measure the control cell alone under sign-off: share at 0 V and at full scale, deviation from "
            "tt, smallest rise, quad line spacing, the share at state 2, the largest MOS voltage and the largest VCE. Reads SIGNOFF_DIR, SIGNOFF_HEADER, "
            "SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER; exits non-zero with one line on stderr and no "
            "figure when an input or a simulation fails."
        ),
    )
    parser.add_argument("--record", default="build/sizing/bias.json", help="the bias and control sizing record")
    parser.add_argument("--vga-record", default="build/sizing/gilbert_vga.json", help="the VGA sizing record")
    arguments = parser.parse_args(argv)

    # Read the inputs before simulating
    try:
        settings = read_settings()
        record = load_records(Path(arguments.record), Path(arguments.vga_record), settings.corner)
        netlist = snapshot(settings.netlist, settings.folder)
        found = read_cell(netlist)
        header = typical_header(settings.folder)
    except BenchError as error:
        print(f"{CELL}_cell: {one_line(error)}", file=sys.stderr)
        return 2
    sample = f", sample {settings.seed}" if settings.seed else ""
    print(f"{CELL}_cell: corner {settings.corner}{sample}, vcc {settings.vdd:g} V, path current {record.path_current_a * 1e3:.4f} mA")
    print(f"{CELL}_cell: {sum(isinstance(device, devices.Mos) for device in found)} MOS and "
          f"{sum(isinstance(device, devices.Hbt) for device in found)} npn13G2 read from {settings.netlist}")
    print(f"{CELL}_cell: state 2 at {record.state2_v:.4f} V for a DC share of {record.state2_share:.4f}")

    try:
        # Measure the reference rppd at tt, which sets the sinks' gain
        folder = settings.folder / "reference"
        print(f"{CELL}_cell: running the reference rppd at tt in ngspice in {folder}")
        typical_current = reading(simulate.run(reference_deck(header), folder, timeout=SIMULATION_TIMEOUT_S), "rppd_current")
        if typical_current <= 0:
            raise simulate.SimulationError(f"the reference rppd carries {typical_current} A at tt")
        gain = record.reference_a / typical_current
        print(f"{CELL}_cell: reference sink {record.reference_a * 1e6:.3f} uA at tt, rppd {REFERENCE_V / typical_current:.1f} ohm at tt")

        # Run the corner and the bench's own tt on the same netlist
        runs = (
            ("corner", Run(settings.corner, settings.header, settings.vdd, record.path_current_a)),
            ("typical", Run("tt", header, TYPICAL_VDD, record.typical_path_current_a)),
        )
        printed = {key: simulate_run(run, netlist, record, found, gain, settings.folder / key) for key, run in runs}
        shares, spacings = curves(printed["corner"], record)
        typical, _ = curves(printed["typical"], record)
        result, notes = share_figures(shares, typical, spacings, record.step_v)
        voltage, vce, voltage_notes = voltage_figure(found, printed["corner"])
        share_state2 = reading(printed["corner"], "share_state2")
        sink = gain * reading(printed["corner"], "rppd_current")
    except simulate.SimulationError as error:
        print(f"{CELL}_cell: {one_line(error)}", file=sys.stderr)
        return 1
    difference = max(abs(a - b) for a, b in zip(typical["positive"], record.shares_tt))
    print(f"{CELL}_cell: reference sink {sink * 1e6:.3f} uA at {settings.corner}")
    print(f"{CELL}_cell: bench's tt curve against the sizing's, largest difference {difference:.5f}")
    for note in notes + voltage_notes:
        print(f"{CELL}_cell: {note}")
    result["hv_voltage_max_v"] = voltage
    result["vce_max_v"] = vce
    result["share_state2"] = share_state2
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
