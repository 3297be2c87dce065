"""Modulator device voltage bench."""

import argparse
import math
import sys
from pathlib import Path

import devices
import numpy
import nodesets
import supply
from run_settings import BenchError, one_line, read_settings, reading
from supply import CELL, INSTANCE, NETS, PORTS, State
from spicelib import RawRead
from vilma import simulate

# Extreme settings: both paths at zero and at full scale, each with both quadrant bits low and high,
# so that each path sees zero and full share in both signs
EXTREMES = tuple(
    State(name=f"{share} share, {words}", wi_v=volts, wq_v=volts, si=high, sq=high)
    for share, volts in (("zero", 0.0), ("full", supply.FULL_SCALE_V))
    for words, high in (("si and sq low", False), ("si and sq high", True))
)

# Nets of the VGAs' tails, whose lower-pair emitters set the tail headroom
TAILS = ("tail_i_p", "tail_i_n", "tail_q_p", "tail_q_n")

# Output common-mode target under vcc (plan, "Operating point")
COMMON_MODE_UNDER_VCC_V = 0.6

# Outputs, read for their common mode
OUTPUTS = ("out_p", "out_n")

# Vector names of each setting's printed voltages
SETTING_PREFIX = "setting_"

# Raw file of the sweep, in the run's folder
RAW_FILE = "sweep.raw"


def vector(index: int, name: str) -> str:
    return f"{SETTING_PREFIX}{index}_{name}"


def tail_emitters(hbts: list) -> list:
    """Return the npn13G2 whose emitter is on a tail net, or on one of its extracted pieces, checking that each tail has one."""
    found = [device for device in hbts if device.emitter.split(nodesets.PIECE)[0] in TAILS]
    for tail in TAILS:
        if not any(device.emitter.split(nodesets.PIECE)[0] == tail for device in found):
            raise BenchError(f"no npn13G2 of the netlist has its emitter on {tail}")
    return found


def control(settings_list: list[State]) -> list[str]:
    """Return the control lines that sweep every setting and write its vectors to a raw file.

    Indexing each net's vector in ngspice's control language took over five minutes for the 20 settings
    of the extracted top level, so the bench reads the voltages from the raw file instead.
    """
    return supply.sweep_lines(settings_list, lambda index, point: [], [f"write {RAW_FILE}"])


def trace_name(net: str) -> str:
    """Return the raw file's name of a net's voltage as seen from the bench."""
    return f"v({NETS[net]})" if net in NETS else f"v({INSTANCE}.{net})"


def swept_readings(raw, settings_list: list[State], probed: list) -> dict[str, float]:
    """Return each setting's output and terminal voltages from the sweep's raw file, under the names that figures reads."""
    traces = {name.lower(): name for name in raw.get_trace_names()}
    points = {index: point for point, index in enumerate(supply.sweep_order(settings_list))}
    wanted = [(output, output) for output in OUTPUTS] + [(name, net) for net, name in devices.net_names(probed, NETS).items()]
    readings = {}
    for name, net in wanted:
        if trace_name(net) not in traces:
            raise simulate.SimulationError(f"the sweep wrote no voltage of net {net} ({trace_name(net)})")
        wave = raw.get_trace(traces[trace_name(net)]).get_wave(0)
        if len(wave) != len(settings_list):
            raise simulate.SimulationError(f"the sweep wrote {len(wave)} points of net {net}, not {len(settings_list)}")
        for index, point in points.items():
            readings[vector(index, name)] = float(numpy.real(wave[point]))
    return readings


def read_raw(folder: Path):
    """Return the sweep's raw file as spicelib reads it."""
    path = Path(folder) / RAW_FILE
    if not path.is_file():
        raise simulate.SimulationError(f"the sweep wrote no raw file {path}")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:  # spicelib raises several kinds on a damaged file
        raise simulate.SimulationError(f"cannot read the raw file {path}: {one_line(error)}") from None
    # Refuse a header that spicelib reads as no traces
    if not raw.get_trace_names():
        raise simulate.SimulationError(f"cannot read the raw file {path}: it holds no trace")
    return raw


def setting_values(printed: dict, index: int, probed: list) -> dict[str, float]:
    """Return one setting's printed terminal voltages under the names that the device reader uses."""
    return {name: reading(printed, vector(index, name)) for name in devices.net_names(probed, NETS).values()}


def greatest(entries: list[tuple]) -> tuple:
    """Return the entry with the greatest first value."""
    if not entries:
        raise simulate.SimulationError("the bench read no value to compare")
    return max(entries, key=lambda entry: entry[0])


def least(entries: list[tuple]) -> tuple:
    """Return the entry with the least first value."""
    if not entries:
        raise simulate.SimulationError("the bench read no value to compare")
    return min(entries, key=lambda entry: entry[0])


# Output common-mode error past which the block is not at its operating point
OPERATING_LIMIT_MV = 200.0


def common_mode_error(output_p: float, output_n: float, vdd: float) -> float:
    """Return the output common mode's distance from its target under vcc in millivolts."""
    return 1000 * abs((output_p + output_n) / 2 - (vdd - COMMON_MODE_UNDER_VCC_V))


def figures(printed: dict, settings_list: list[State], probed: list, vdd: float) -> tuple[dict, list[str]]:
    """Return the figures over every setting and the notes that say where each comes from."""
    hbts = [device for device in probed if isinstance(device, devices.Hbt)]
    tails = tail_emitters(hbts)
    supply.check_sweep(printed, settings_list, vdd)
    families = {"hv": [], "lv": []}
    vces, headrooms, errors = [], [], []
    for index, setting in enumerate(settings_list):
        values = setting_values(printed, index, probed)
        try:
            found = devices.largest(probed, values, NETS)
            vce, hbt = devices.largest_vce(probed, values, NETS)
        except devices.DeviceError as error:
            raise simulate.SimulationError(str(error)) from None
        for family, entries in families.items():
            if family not in found:
                raise simulate.SimulationError(f"the netlist holds no {family} MOS")
            volts, name = found[family]
            entries.append((volts, name, setting))
        vces.append((vce, hbt, setting))
        voltage = devices.voltage_reader(probed, values, NETS)
        headrooms += [(voltage(device.emitter), device, setting) for device in tails]
        output_p, output_n = (reading(printed, vector(index, output)) for output in OUTPUTS)
        errors.append((common_mode_error(output_p, output_n, vdd), (output_p + output_n) / 2, setting))

    # Take the worst of each over the settings
    result, notes = {}, []
    vce, hbt, setting = greatest(vces)
    result["vce_max_v"] = vce
    notes.append(f"largest VCE {vce:.4f} V on {hbt.name} (collector {hbt.collector}, emitter {hbt.emitter}) at {setting.words}")
    for family in ("lv", "hv"):
        volts, name, setting = greatest(families[family])
        result[f"{family}_voltage_max_v"] = volts
        notes.append(f"largest {family} terminal voltage {volts:.4f} V on {name} at {setting.words}")
    headroom, device, setting = least(headrooms)
    result["tail_headroom_v"] = headroom
    notes.append(f"lowest lower-pair emitter {headroom:.4f} V on {device.name} ({device.emitter}) at {setting.words}")
    error, level, setting = greatest(errors)
    # Refuse the figures of a block whose outputs sit far from their loop's target, which is no working state
    if error > OPERATING_LIMIT_MV:
        raise simulate.SimulationError(
            f"the output common mode sits {error:.0f} mV from its target at {setting.words}, over {OPERATING_LIMIT_MV:g} mV, "
            "so the block is not at its operating point and no figure is read")
    result["cm_error_mv"] = error
    notes.append(f"output common mode {level:.4f} V against {vdd - COMMON_MODE_UNDER_VCC_V:.4f} V at {setting.words}")
    for name, value in result.items():
        if not math.isfinite(value):
            raise simulate.SimulationError(f"the bench gave {name} as {value}")
    return result, notes


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog=".venv/bin/python benches/vce.py",
        description=(
            "Measure the modulator's device voltages under sign-off in the 16 states of the predicted table and "
            "at zero and full share of both paths in both signs: the largest VCE of any npn13G2, the largest "
            "terminal voltage of any sg13_lv and sg13_hv device, the lowest lower-pair emitter and the largest "
            "output common-mode error. Reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD; exits "
            "non-zero with one line on stderr and no figure when an input or a simulation fails."
        ),
    )
    parser.add_argument("--states", default=supply.RECORD, help="the state table with the control voltages and quadrant bits")
    arguments = parser.parse_args(argv)

    # Read the inputs before simulating
    try:
        settings = read_settings(corner_required=False)
        states = supply.load_states(Path(arguments.states))
        mos = devices.read_mos(settings.netlist, CELL, PORTS)
        hbts = devices.read_hbt(settings.netlist, CELL, PORTS)
        # Require both MOS families and the HBTs, as the schematic holds them
        families = {device.family for device in mos}
        for family in ("hv", "lv"):
            if family not in families:
                raise BenchError(f"the subcircuit {CELL} in {settings.netlist} holds no {family} MOS")
        if not hbts:
            raise BenchError(f"the subcircuit {CELL} in {settings.netlist} holds no npn13G2")
        tail_emitters(hbts)
    except (BenchError, devices.DeviceError) as error:
        print(f"vce: {one_line(error)}", file=sys.stderr)
        return 2
    settings_list = [*states, *EXTREMES]
    probed = mos + hbts
    sample = f", sample {settings.seed}" if settings.seed else ""
    print(f"vce: corner {settings.corner}{sample}, vcc {settings.vdd:g} V, {len(states)} states from {arguments.states} and {len(EXTREMES)} extreme settings")
    print(f"vce: {len(mos)} MOS and {len(hbts)} npn13G2 read from {settings.netlist}")

    # Run every setting in one deck, so that a mismatch sample holds across them
    try:
        printed = supply.run(settings, settings_list, "device voltage", control(settings_list), "vce")
        printed |= swept_readings(read_raw(settings.folder), settings_list, probed)
        result, notes = figures(printed, settings_list, probed, settings.vdd)
    except simulate.SimulationError as error:
        print(f"vce: {one_line(error)}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"vce: {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
