"""Modulator supply current bench."""

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import nodesets
from run_settings import BenchError, Settings, one_line, read_settings, reading
from vilma import simulate

# Top level and its ports in order, with the bench net on each
CELL = "vector_modulator"
PORTS = ("rfin_p", "rfin_n", "rfout_p", "rfout_n", "wi", "wq", "si", "sq", "vcc", "gnd")
NETS = {port: ("0" if port == "gnd" else f"bench_{port}") for port in PORTS}
INSTANCE = "xdut"

# Predicted table of the top-level sizing
RECORD = "build/sizing/vector_modulator.json"
# Bias sizing record, whose supply per corner is the whole modulator's on the schematics
SIZING = "build/sizing/bias.json"
# Distance from the sizing's supply past which the block is not at its operating point
OPERATING_LIMIT_PCT = 25.0
STATE_COUNT = 16
STEP_DEG = 22.5

# Range of the control voltages, referred to gnd
FULL_SCALE_V = 1.0

# Control ports, and the net of the swept source that steps them
CONTROLS = ("wi", "wq", "si", "sq")
SWEEP_NET = "bench_setting"

# Largest difference of a control voltage from its setting in the sweep
CONTROL_TOLERANCE_V = 1e-6

# Source and load resistance of each RF port
PORT_OHM = 50.0

# Shunt on every node. ngspice 45 finds no operating point of the joined cells without it
# (plan, "Run-time budget"); 1e10 ohm moves no current that the benches read.
SHUNT_OHM = 1e10

SIMULATION_TIMEOUT_S = 600.0


@dataclass(frozen=True)
class State:
    """One setting of the control ports: both control voltages and both quadrant bits."""

    name: str
    wi_v: float
    wq_v: float
    si: bool
    sq: bool

    @property
    def words(self) -> str:
        return f"{self.name} (wi {self.wi_v:.4f} V, wq {self.wq_v:.4f} V, si {int(self.si)}, sq {int(self.sq)})"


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


def control_voltage(value, where: str) -> float:
    """Return a control voltage, which must be a finite number from 0 V to full scale."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{where} is not a finite number: {value!r}")
    if not 0 <= value <= FULL_SCALE_V:
        raise BenchError(f"{where} is {value} V, outside 0 to {FULL_SCALE_V:g} V")
    return float(value)


def bit(value, where: str) -> bool:
    # Refuse anything but 0 or 1, true and false included
    if isinstance(value, bool) or value not in (0, 1):
        raise BenchError(f"{where} is {value!r}, not 0 or 1")
    return value == 1


def load_states(path: Path) -> list[State]:
    """Read the 16 states of the predicted table, checking each entry."""
    record = read_json(path, "state table")
    entries = record.get("states")
    if not isinstance(entries, list):
        raise BenchError(f"the state table {path} holds no list under states")
    if len(entries) != STATE_COUNT:
        raise BenchError(f"the state table {path} holds {len(entries)} states, not {STATE_COUNT}")
    states = {}
    for position, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise BenchError(f"entry {position} of the state table {path} is not an object")
        try:
            number = entry["state"]
            where = f"state {number} of {path}"
            if isinstance(number, bool) or number not in range(STATE_COUNT):
                raise BenchError(f"entry {position} of {path} names state {number!r}, not 0 to {STATE_COUNT - 1}")
            if number in states:
                raise BenchError(f"the state table {path} holds state {number} twice")
            phase = entry["phase_deg"]
            if isinstance(phase, bool) or not isinstance(phase, (int, float)) or abs(phase - STEP_DEG * number) > 1e-6:
                raise BenchError(f"{where} has phase_deg {phase!r}, not {STEP_DEG * number:g}")
            states[number] = State(
                name=f"state {number}",
                wi_v=control_voltage(entry["wi_v"], f"wi_v of {where}"),
                wq_v=control_voltage(entry["wq_v"], f"wq_v of {where}"),
                si=bit(entry["si"], f"si of {where}"),
                sq=bit(entry["sq"], f"sq of {where}"),
            )
        except KeyError as error:
            raise BenchError(f"entry {position} of the state table {path} has no {error.args[0]}") from None
    return [states[number] for number in range(STATE_COUNT)]


def sweep_order(settings_list: list[State]) -> list[int]:
    """Return the settings' indices in the order that the sweep visits them.

    The sweep steps from one setting to the next from the previous solution. A change of a quadrant bit
    makes ngspice fall back to gmin stepping, so the settings are grouped by their bits.
    """
    return sorted(range(len(settings_list)), key=lambda index: (settings_list[index].si, settings_list[index].sq, settings_list[index].wi_v, settings_list[index].wq_v))


def levels(setting: State, vdd: float) -> dict[str, float]:
    """Return the voltage of each control port in one setting."""
    return {"wi": setting.wi_v, "wq": setting.wq_v, "si": vdd if setting.si else 0.0, "sq": vdd if setting.sq else 0.0}


def source_lines(settings_list: list[State], vdd: float, nets: dict[str, str] = NETS) -> list[str]:
    """Return the control port sources, each a table of the sweep's point, and the swept source.

    A single setting gets plain sources and no sweep.
    """
    if len(settings_list) == 1:
        return [f"V{port} {nets[port]} 0 dc {value!r}" for port, value in levels(settings_list[0], vdd).items()]
    ordered = [settings_list[index] for index in sweep_order(settings_list)]
    lines = [f"Vsweep {SWEEP_NET} 0 dc 0"]
    for port in CONTROLS:
        table = ", ".join(f"{point}, {levels(setting, vdd)[port]!r}" for point, setting in enumerate(ordered))
        lines.append(f"B{port} {nets[port]} 0 V = pwl(v({SWEEP_NET}), {table})")
    return lines


def surroundings(settings: Settings, settings_list: list[State], nets: dict[str, str] = NETS) -> list[str]:
    """Return the supply, control sources, RF ports and the top level."""
    lines = [
        f"* Shunt every node with {SHUNT_OHM:g} ohm, without which the joined cells find no operating point",
        f".option rshunt={SHUNT_OHM:g}",
        "",
        "* Supply",
        f"Vsupply {nets['vcc']} 0 dc {settings.vdd!r}",
        "",
        "* Control ports, stepped through the settings by one DC sweep",
        *source_lines(settings_list, settings.vdd, nets),
        "",
        "* RF input from 50 ohm on each side, with no DC, and the output into 50 ohm on each side",
    ]
    for side in ("p", "n"):
        lines += [
            f"Rsource_{side} {nets[f'rfin_{side}']} bench_source_{side} {PORT_OHM!r}",
            f"Vsource_{side} bench_source_{side} 0 dc 0",
            f"Rport_{side} {nets[f'rfout_{side}']} 0 {PORT_OHM!r}",
        ]
    lines += ["", "* Top level under test", f"{INSTANCE} {' '.join(nets[port] for port in PORTS)} {CELL}", ""]
    return lines


def circuit(settings: Settings, settings_list: list[State], title: str) -> list[str]:
    """Return the bench circuit from its title line up to its control section."""
    return [
        f"* {CELL} {title} bench at {settings.corner}",
        f".include {settings.header}",
        f".include {settings.netlist}",
        "",
        *surroundings(settings, settings_list),
    ]


def sweep_lines(settings_list: list[State], readings, prepare: list[str] = ()) -> list[str]:
    """Return the control lines of the sweep over every setting and its printed readings.

    Each operating point after the first starts from the one before, so that the settings cost a few
    iterations each where separate operating points each start cold. On the joined schematic at fast_hot
    and fs_split, ngspice 45 finds neither this sweep's first point nor most cold operating points, and
    neither nodesets of a converged state, gmin of 1e-10, supply ramps in 30 mV steps nor control steps of
    10 mV carried it through every setting; the bench then fails. readings(index, point) gives the
    (name, expression) pairs of a setting, the expression ending in [point], and prepare holds lines
    that run after the sweep and before the readings.
    """
    if len(settings_list) < 2:
        raise BenchError("the sweep needs at least two settings")
    order = sweep_order(settings_list)
    lines = [
        "* Step through every setting, each from the solution of the one before",
        f"dc Vsweep 0 {len(order) - 1} 1",
        "let sweep_points = length(v(" + SWEEP_NET + "))",
        "print sweep_points",
        *prepare,
    ]
    for point, index in enumerate(order):
        pairs = [(f"control_{port}_{index}", f"v({NETS[port]})[{point}]") for port in CONTROLS]
        for name, expression in pairs + list(readings(index, point)):
            lines += [f"let {name} = {expression}", f"print {name}"]
    return lines


def check_sweep(printed: dict, settings_list: list[State], vdd: float):
    """Refuse a sweep that did not visit every setting with the control voltages that it sets."""
    count = reading(printed, "sweep_points")
    if count != len(settings_list):
        raise simulate.SimulationError(f"the sweep gave {count:g} points, not {len(settings_list)}")
    for index, setting in enumerate(settings_list):
        for port, wanted in levels(setting, vdd).items():
            found = reading(printed, f"control_{port}_{index}")
            if abs(found - wanted) > CONTROL_TOLERANCE_V:
                raise simulate.SimulationError(f"{port} was {found:.6g} V at {setting.words}, where {wanted:.6g} V was set")


def control(settings_list: list[State]) -> list[str]:
    """Return the control lines that sweep the states and print the supply current of each."""
    return sweep_lines(settings_list, lambda index, point: [(f"supply_{index}", f"-i(Vsupply)[{point}]")])


def worst_supply(currents: list[float], states: list[State]) -> tuple[float, State]:
    """Return the largest supply current and its state."""
    if not currents or len(currents) != len(states):
        raise simulate.SimulationError(f"the bench gave {len(currents)} supply currents for {len(states)} states")
    index = max(range(len(currents)), key=currents.__getitem__)
    return currents[index], states[index]


def figures(printed: dict, states: list[State], vdd: float) -> tuple[dict, list[str]]:
    """Return the figure and the progress notes."""
    check_sweep(printed, states, vdd)
    currents = [reading(printed, f"supply_{index}") for index in range(len(states))]
    # Refuse a supply that delivers no current, which is no operating point of this circuit
    for current, state in zip(currents, states):
        if current <= 0:
            raise simulate.SimulationError(f"the supply delivers {current * 1e3:.4g} mA at {state.words}")
    largest, state = worst_supply(currents, states)
    least = min(currents)
    notes = [
        f"supply {least * 1e3:.4f} to {largest * 1e3:.4f} mA over {len(states)} states",
        f"largest at {state.words}",
    ]
    return {"idd_ma": largest * 1e3}, notes


def sizing_supply_ma(path: Path, corner: str) -> float:
    """Return the supply that the bias sizing gives the whole modulator at a corner."""
    record = read_json(path, "bias sizing record")
    entries = [entry for entry in record.get("corners", []) if isinstance(entry, dict) and entry.get("corner") == corner]
    if len(entries) != 1:
        raise BenchError(f"the bias sizing record {path} gives no supply at {corner}")
    value = entries[0].get("supply_ma")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"the bias sizing record {path} gives a supply at {corner} that is no positive number: {value!r}")
    return float(value)


def sizing_difference_pct(idd_ma: float, sizing_ma: float) -> float:
    """Return the measured supply's distance from the sizing's, in percent of the sizing's."""
    return 100 * abs(idd_ma - sizing_ma) / sizing_ma


def run(settings: Settings, settings_list: list[State], title: str, control_lines: list[str], label: str) -> dict:
    """Run the sweep over every setting in one deck and return what it printed, timing the run.

    The sweep starts each setting from the solution of the one before, so only its first point starts
    cold, and nodesets of a first operating point would only add a second cold start.
    """
    started = time.monotonic()
    words = f"{len(settings_list)} settings in one sweep" if len(settings_list) > 1 else "one setting"
    print(f"{label}: running {words} in ngspice in {settings.folder}")
    printed = simulate.run(nodesets.bench_deck(circuit(settings, settings_list, title), control_lines), settings.folder, timeout=SIMULATION_TIMEOUT_S)
    print(f"{label}: ngspice took {time.monotonic() - started:.1f} s")
    return printed


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog=".venv/bin/python benches/supply.py",
        description=(
            "Measure the modulator's largest supply current over the 16 states of the predicted table under "
            "sign-off. Reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD; exits non-zero with "
            "one line on stderr and no figure when an input or a simulation fails."
        ),
    )
    parser.add_argument("--states", default=RECORD, help="the state table with the control voltages and quadrant bits")
    parser.add_argument("--sizing", default=SIZING, help="the bias sizing record, whose supply the measured one is compared with")
    arguments = parser.parse_args(argv)

    # Read the inputs before simulating
    try:
        settings = read_settings(corner_required=False)
        states = load_states(Path(arguments.states))
        sizing = sizing_supply_ma(Path(arguments.sizing), settings.corner) if settings.corner else None
    except BenchError as error:
        print(f"supply: {one_line(error)}", file=sys.stderr)
        return 2
    sample = f", sample {settings.seed}" if settings.seed else ""
    print(f"supply: corner {settings.corner}{sample}, vcc {settings.vdd:g} V, {len(states)} states from {arguments.states}")

    try:
        printed = run(settings, states, "supply", control(states), "supply")
        result, notes = figures(printed, states, settings.vdd)
    except simulate.SimulationError as error:
        print(f"supply: {one_line(error)}", file=sys.stderr)
        return 1
    # Compare with the sizing's supply, which a wrong operating point of the joined cells misses
    if sizing is not None:
        result["sizing_difference_pct"] = sizing_difference_pct(result["idd_ma"], sizing)
        notes.append(f"the bias sizing gives {sizing:.4f} mA at {settings.corner}")
        if result["sizing_difference_pct"] > OPERATING_LIMIT_PCT:
            print(f"supply: the supply {result['idd_ma']:.4g} mA lies {result['sizing_difference_pct']:.1f} % from the sizing's {sizing:.4g} mA, "
                  f"over {OPERATING_LIMIT_PCT:g} %, so the block is not at its operating point and no figure is read", file=sys.stderr)
            return 1
    else:
        notes.append("no corner is set, so no comparison with the sizing")
    for note in notes:
        print(f"supply: {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
