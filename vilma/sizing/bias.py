"""Bias and control sizing."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from vilma import kit, simulate
from vilma.sizing import output
from vilma.sizing.devices import DeviceError, cmim, mos, npn, rppd, spice_line, subcircuit  # noqa: F401
from vilma.sizing.vga import contexts, typical

# Budgets of the plan for the whole modulator at 3.3 V
SUPPLY_TYPICAL_MA = 14.2
SUPPLY_CORNER_MA = 16.0

# Levels under vcc at tt, 27 degrees
OFF_V = 1.7
TARGET_V = 0.6
REPLICA_V = 1.6
LOWER_BASE_V = 1.6
CASCODE_V = 0.25

# Lower-pair emitter voltage that the tails see in the sizing bench
TAIL_V = 0.85

# Base currents that the level lines carry in the sizing bench
LOWER_BASE_LOAD_A = 40e-6
CASCODE_LOAD_A = 20e-6

# Replica current per path, under the quad's current density, since a full-density
# replica would take the supply budget
REPLICA_CURRENT_A = 375e-6
# Instances of Nx 1 in each replica line
REPLICA_REPEATS = 4
# Scale of the converter's own branches against the replica current
CONTROL_SCALE = 8

# Share of the replica at 0 V and at the full-scale control voltage
SHARE_FULL = 0.994
FULL_SCALE_V = 1.0

# Control sweep of the sizing and its deviation budget against tt
SWEEP_STEP_V = 0.05
SHARE_DEVIATION = 0.02

# Reference candidates: total CTAT resistor length at w 0.5 um
CTAT_LENGTHS_UM = tuple(range(60, 81, 2))
# Replica emitter resistor candidates by width, at the kit's shortest rppd
MATCH_LENGTH_UM = 0.5
MATCH_WIDTHS_UM = (4.0, 4.5, 5.0, 5.5, 6.0)

# Reference core: instances on the small side and the area ratio of the large side
REFERENCE_SMALL = 4
REFERENCE_RATIO = 8

# Longest rppd unit; longer resistors are drawn as units in series
RESISTOR_UNIT_UM = 40.0

# Unit devices, large for matching: the common-mode target and every sink are copies of them
UNIT_PMOS = {"w": 40.0, "l": 8.0, "ng": 4}
UNIT_NMOS = {"w": 16.0, "l": 16.0, "ng": 2}
TAIL_DIODE = {"w": 20.0, "l": 1.0, "ng": 2}
TAIL_FEED_UNITS = 2
# Lower-base follower at about the replica follower's current density, and the unit feeds
# that carry its current and the lower pairs' base currents
BASE_FOLLOWER = {"w": 40.0, "l": 0.5, "ng": 4}
BASE_FEED_UNITS = 4
TAIL_INSTANCES = 1
TAIL_FINGERS = 60
TAIL_LENGTH_UM = 1.0
BLEED_NOMINAL_UNITS = 2

# Fixed-point passes that set the levels, tails and converter scale
PASSES = 5

SIMULATION_TIMEOUT_S = 300.0


class SizingError(ValueError):
    """A result that the sizing cannot use."""


@dataclass
class Sizes:
    """The sizes that the sizing sets."""

    ctat_length_um: float = 70.0
    off_length_um: float = 100.0
    target_length_um: float = 71.0
    replica_length_um: float = 154.0
    base_length_um: float = 175.0
    cascode_length_um: float = 12.5
    tail_width_um: float = 460.0
    scale_length_um: float = 80.0
    match_width_um: float = 5.0
    bleed_reference_width_um: float = 3.2
    control_reference_width_um: float = 5.7
    bleed: dict = field(default_factory=lambda: {"w": 240.0, "l": 0.2, "ng": 24})


def chain(name, plus, minus, w, l):
    """Return an rppd as equal units in series, none longer than the row's unit length."""
    count = max(1, math.ceil(l / RESISTOR_UNIT_UM - 1e-9))
    nodes = [plus] + [f"{name}_{index}" for index in range(1, count)] + [minus]
    if count == 1:
        return [rppd(name, plus, minus, w, l)]
    return [rppd(f"{name}_{index}", nodes[index], nodes[index + 1], w, l / count) for index in range(count)]


def unit_pmos(name, drain, gate, scale=1.0):
    return mos(name, "sg13_hv_pmos", drain, gate, "vcc", "vcc", UNIT_PMOS["w"] * scale, UNIT_PMOS["l"], UNIT_PMOS["ng"])


def unit_nmos(name, drain, gate="sink_gate", scale=1.0):
    return mos(name, "sg13_hv_nmos", drain, gate, "gnd", "gnd", UNIT_NMOS["w"] * scale, UNIT_NMOS["l"], UNIT_NMOS["ng"])


BIAS_PORTS = [
    "vcc", "gnd", "tail_i_p", "tail_i_n", "tail_q_p", "tail_q_n", "bleed_gate", "common_mode",
    "vb", "cascode", "off", "replica", "reference_i", "reference_q", "tail_ground", "bleed_supply",
]

CONTROL_PORTS = [
    "vcc", "gnd", "wi", "wq", "si", "sq", "reference_i", "reference_q", "replica", "off",
    "quad_i_p", "quad_i_n", "dump_i", "quad_q_p", "quad_q_n", "dump_q",
]


def bias_devices(sizes: Sizes) -> list[dict]:
    """Return the bias cell's devices."""
    hv_p, hv_n = "sg13_hv_pmos", "sg13_hv_nmos"
    devices = [
        # Reference core: V_BE over one resistor plus delta V_BE over the other, equal collector voltages
        unit_pmos("ref_mirror", "ref_gate", "ref_gate"),
        unit_pmos("ref_feed", "ref_stack", "ref_gate"),
        mos("ref_cascode", hv_n, "ref_gate", "ref_stack", "ref_collector", "gnd", 10, 2),
        mos("ref_diode", hv_n, "ref_stack", "ref_stack", "ref_base", "gnd", 10, 2),
    ]
    # Repeat both sides of the delta V_BE pair, since the kit gives each npn13G2 10 % sigma of area
    devices += [npn(f"ref_small_{index}", "ref_base", "ref_base", "gnd") for index in range(REFERENCE_SMALL)]
    devices += [npn(f"ref_large_{index}", "ref_collector", "ref_base", "ref_emitter") for index in range(REFERENCE_SMALL * REFERENCE_RATIO)]
    devices += [
        rppd("ref_ptat", "ref_emitter", "gnd", 1.0, 28.0),
        *chain("ref_ctat", "ref_collector", "gnd", 0.5, sizes.ctat_length_um),
        # Start-up: a weak pull-up that a copy of the reference current overrides
        unit_pmos("start_copy", "start_sense", "ref_gate"),
        mos("start_sense", hv_n, "start_sense", "start_sense", "gnd", "gnd", 1, 2),
        mos("start_pull", hv_p, "start", "gnd", "vcc", "vcc", 0.5, 20),
        mos("start_release", hv_n, "start", "start_sense", "gnd", "gnd", 2, 2),
        mos("start_kick", hv_n, "ref_gate", "start", "gnd", "gnd", 1, 1),
        # Sink mirror
        unit_pmos("sink_feed", "sink_gate", "ref_gate"),
        unit_nmos("sink_diode", "sink_gate", "sink_gate"),
    ]
    # Tails on their own ground port, so that their 12 mA does not flow in the reference's ground
    devices += [unit_pmos(f"tail_feed_{index}", "tail_gate", "ref_gate") for index in range(TAIL_FEED_UNITS)]
    devices.append(mos("tail_diode", hv_n, "tail_gate", "tail_gate", "tail_ground", "gnd", TAIL_DIODE["w"], TAIL_DIODE["l"], TAIL_DIODE["ng"]))
    for tail in ("tail_i_p", "tail_i_n", "tail_q_p", "tail_q_n"):
        for index in range(TAIL_INSTANCES):
            devices.append(mos(f"{tail}_{index}", hv_n, tail, "tail_gate", "tail_ground", "gnd", sizes.tail_width_um, TAIL_LENGTH_UM, TAIL_FINGERS))
    # Control references
    for path in ("i", "q"):
        devices.append(mos(f"control_{path}", hv_n, f"reference_{path}", "sink_gate", "gnd", "gnd", sizes.control_reference_width_um, UNIT_NMOS["l"], 2))
    # Levels under vcc
    devices += [
        *chain("off_drop", "vcc", "off", 0.5, sizes.off_length_um),
        unit_nmos("off_sink", "off"),
        *chain("target_drop", "vcc", "target", 1.0, sizes.target_length_um),
        unit_nmos("target_sink", "target"),
        *chain("replica_drop", "vcc", "replica_gate", 0.5, sizes.replica_length_um),
        unit_nmos("replica_sink", "replica_gate"),
        mos("replica_follower", hv_p, "tail_ground", "replica_gate", "replica", "replica", 200, 0.5, 20),
        # Lower-base level from a PMOS follower like the replica's, so that no HBT sits across
        # 1.6 V and the level tracks the replica level over temperature and process
        *chain("base_drop", "vcc", "base_level", 0.5, sizes.base_length_um),
        unit_nmos("base_sink", "base_level"),
        mos("base_follower", hv_p, "tail_ground", "base_level", "vb", "vb", BASE_FOLLOWER["w"], BASE_FOLLOWER["l"], BASE_FOLLOWER["ng"]),
    ]
    devices += [unit_pmos(f"base_feed_{index}", "vb", "ref_gate") for index in range(BASE_FEED_UNITS)]
    devices += chain("cascode_drop", "vcc", "cascode", 2.0, sizes.cascode_length_um)
    devices += [unit_nmos(f"cascode_sink_{index}", "cascode") for index in range(4)]
    # Common-mode loop: the trim resistor sets the loop gain, the capacitor its dominant pole.
    # The sense resistors and the bleed devices sit in the output cell at the output join.
    devices += [
        unit_nmos("loop_tail", "loop_tail", scale=0.5),
        mos("loop_sense", hv_n, "loop_mirror", "common_mode", "loop_tail", "gnd", 10, 2),
        mos("loop_target", hv_n, "bleed_gate", "target", "loop_tail", "gnd", 10, 2),
        mos("loop_mirror", hv_p, "loop_mirror", "loop_mirror", "vcc", "vcc", 5, 2),
        mos("loop_load", hv_p, "bleed_gate", "loop_mirror", "vcc", "vcc", 5, 2),
        *chain("loop_trim", "bleed_gate", "bleed_nominal", 0.5, 154.0),
        mos("bleed_reference", "sg13_lv_pmos", "bleed_nominal", "bleed_nominal", "bleed_supply", "bleed_supply", sizes.bleed_reference_width_um, sizes.bleed["l"]),
        cmim("loop_compensation", "bleed_gate", "bleed_supply", 50.0),
    ]
    devices += [unit_nmos(f"bleed_sink_{index}", "bleed_nominal") for index in range(BLEED_NOMINAL_UNITS)]
    # Decoupling of the level lines
    devices += [cmim(f"decouple_{line}", line, "gnd", 20.0) for line in ("off", "replica", "vb", "cascode")]
    return devices


def control_path(path: str, sizes: Sizes) -> list[dict]:
    """Return one path's magnitude converter and sign selector."""
    hv_p, hv_n = "sg13_hv_pmos", "sg13_hv_nmos"

    def net(name):
        return f"{name}_{path}"

    reference = f"reference_{path}"
    devices = [
        mos(net("reference"), hv_p, reference, reference, "vcc", "vcc", 10, 2),
        # Remainder at 1/k scale: a unit sink less a copy of the share
        mos(net("unit_feed"), hv_p, net("unit_gate"), reference, "vcc", "vcc", 10, 2),
        mos(net("unit_diode"), hv_n, net("unit_gate"), net("unit_gate"), "gnd", "gnd", 4, 2),
        mos(net("unit_sink"), hv_n, net("dump_gate"), net("unit_gate"), "gnd", "gnd", 4, 2),
        mos(net("share_copy"), hv_p, net("dump_gate"), net("share_gate"), "vcc", "vcc", 25, 1, 3),
        mos(net("dump_diode"), hv_p, net("dump_gate"), net("dump_gate"), "vcc", "vcc", 25, 1, 3),
    ]
    devices += [mos(net(f"dump_feed_{index}"), hv_p, f"dump_{path}", net("dump_gate"), "vcc", "vcc", 100, 1, 10) for index in range(2)]
    # Share at 1/k scale, set by the control voltage over one rppd
    devices += [
        mos(net("convert"), hv_n, net("share_gate"), net("drive"), net("source"), "gnd", 10, 1),
        *chain(net("scale"), net("source"), "gnd", 1.0, sizes.scale_length_um),
        mos(net("share_diode"), hv_p, net("share_gate"), net("share_gate"), "vcc", "vcc", 25, 1, 3),
    ]
    devices += [mos(net(f"share_feed_{index}"), hv_p, net("steer"), net("share_gate"), "vcc", "vcc", 100, 1, 10) for index in range(2)]
    devices.append(mos(net("floor"), hv_p, net("steer"), reference, "vcc", "vcc", 1, 4))
    # Two-stage amplifier with a PMOS input pair, since the control voltage reaches 0 V
    devices += [
        mos(net("amp_tail"), hv_p, net("amp_tail"), reference, "vcc", "vcc", 10, 2),
        mos(net("amp_minus"), hv_p, net("amp_mirror"), net("source"), net("amp_tail"), "vcc", 20, 1, 2),
        mos(net("amp_plus"), hv_p, net("amp_first"), f"w{path}", net("amp_tail"), "vcc", 20, 1, 2),
        mos(net("amp_mirror_diode"), hv_n, net("amp_mirror"), net("amp_mirror"), "gnd", "gnd", 4, 2),
        mos(net("amp_mirror_out"), hv_n, net("amp_first"), net("amp_mirror"), "gnd", "gnd", 4, 2),
        mos(net("amp_second"), hv_n, net("drive"), net("amp_first"), "gnd", "gnd", 8, 2),
        mos(net("amp_load"), hv_p, net("drive"), reference, "vcc", "vcc", 10, 2),
        rppd(net("amp_zero"), net("drive"), net("amp_zero"), 0.5, 5.0),
        cmim(net("amp_miller"), net("amp_zero"), net("amp_first"), 15.0),
    ]
    # Sign selector: steer the share to one quad line and clamp the other to the off level
    sign = f"s{path}"
    devices += [
        mos(net("invert_1_n"), hv_n, net("s_bar"), sign, "gnd", "gnd", 1, 0.45),
        mos(net("invert_1_p"), hv_p, net("s_bar"), sign, "vcc", "vcc", 2, 0.45),
        mos(net("invert_2_n"), hv_n, net("s_buf"), net("s_bar"), "gnd", "gnd", 1, 0.45),
        mos(net("invert_2_p"), hv_p, net("s_buf"), net("s_bar"), "vcc", "vcc", 2, 0.45),
        mos(net("select_p"), hv_p, f"quad_{path}_p", net("s_bar"), net("steer"), "vcc", 20, 0.45, 2),
        mos(net("select_n"), hv_p, f"quad_{path}_n", net("s_buf"), net("steer"), "vcc", 20, 0.45, 2),
        mos(net("clamp_p"), hv_p, "off", net("s_buf"), f"quad_{path}_p", "vcc", 2, 0.45),
        mos(net("clamp_n"), hv_p, "off", net("s_bar"), f"quad_{path}_n", "vcc", 2, 0.45),
    ]
    # Translinear replica at an eighth of the quad's density, with emitter resistors for the rest of its I*R term
    # Repeat each replica, since one pair serves both halves of the path and its area error does not average
    for line, node in (("p", f"quad_{path}_p"), ("n", f"quad_{path}_n"), ("dump", f"dump_{path}")):
        devices += [npn(net(f"replica_{line}_{index}"), node, node, net(f"replica_{line}")) for index in range(REPLICA_REPEATS)]
        devices.append(rppd(net(f"match_{line}"), net(f"replica_{line}"), "replica", sizes.match_width_um, MATCH_LENGTH_UM))
    return devices


def control_devices(sizes: Sizes) -> list[dict]:
    return control_path("i", sizes) + control_path("q", sizes)


def corner_lines(context) -> str:
    corner = context.corner
    models = kit.models_dir()
    return "\n".join(
        [
            simulate.model_lines(corner.res, corner.cap, corner.hbt, corner.temp),
            f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
            f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
        ]
    )


def steering_lines(path: str, steering_nx: int, steering_repeats: int, side_current_a: float) -> list[str]:
    """Return a stand-in of one path's quad and dump devices on ideal tails, collectors on sources."""
    lines = [f"Vcollector_{path}_p collector_{path}_p 0 {{vdd - 0.6}}", f"Vcollector_{path}_n collector_{path}_n 0 {{vdd - 0.6}}", f"Vcollector_{path}_d collector_{path}_d 0 {{vdd - 0.6}}"]
    for half in ("a", "b"):
        emitter = f"steer_{path}_{half}"
        for repeat in range(steering_repeats):
            for line, collector in (("p", "p"), ("n", "n"), ("dump", "d")):
                base = f"dump_{path}" if line == "dump" else f"quad_{path}_{line}"
                lines.append(f"Xsteer_{path}_{half}_{line}_{repeat} collector_{path}_{collector} {base} {emitter} 0 npn13G2 Nx={steering_nx}")
        lines.append(f"Itail_{path}_{half} {emitter} 0 {side_current_a!r}")
    return lines


def bench_deck(context, sizes: Sizes, vga: dict, sweep: bool, control_v: float = 0.5) -> str:
    """Return the sizing bench: bias and control with the VGAs as stand-ins."""
    corner = context.corner
    choice = vga["choice"]
    path_current = vga["corners"][corner.name]
    lines = [
        f"* bias and control sizing bench at {corner.name}",
        corner_lines(context),
        f".param vdd={corner.vdd!r}",
        subcircuit("bias", BIAS_PORTS, bias_devices(sizes)),
        subcircuit("control", CONTROL_PORTS, control_devices(sizes)),
        "Vsupply vcc 0 {vdd}",
    ]
    # Tails into the lower-pair emitter level; the VGAs' output currents follow the tails
    for tail in ("tail_i_p", "tail_i_n", "tail_q_p", "tail_q_n"):
        lines.append(f"V{tail} {tail} 0 {TAIL_V!r}")
    total = "(i(Vtail_i_p) + i(Vtail_i_n) + i(Vtail_q_p) + i(Vtail_q_n))"
    lines += [
        subcircuit("output", output.OUTPUT_PORTS, vga["output_devices"]),
        "Xoutput vcc 0 out_p out_n rfout_p rfout_n bleed_gate common_mode output",
        "Rport_p rfout_p 0 50",
        "Rport_n rfout_n 0 50",
        f"Bpath_p out_p 0 I = -{total} / 2",
        f"Bpath_n out_n 0 I = -{total} / 2",
        f"Ilower_base vb 0 {LOWER_BASE_LOAD_A!r}",
        f"Icascode cascode 0 {CASCODE_LOAD_A!r}",
        "Vwi wi 0 0.5",
        "Vwq wq 0 0.5",
        "Vsi si 0 {vdd}",
        "Vsq sq 0 {vdd}",
        "Xbias vcc 0 tail_i_p tail_i_n tail_q_p tail_q_n bleed_gate common_mode vb cascode off replica reference_bias reference_q 0 vcc bias",
        "Vreference reference_i reference_bias 0",
        "Xcontrol vcc 0 wi wq si sq reference_i reference_q replica off quad_i_p quad_i_n dump_i quad_q_p quad_q_n dump_q control",
    ]
    lines += steering_lines("i", choice["steering_nx"], choice["steering_repeats"], path_current / 2)
    lines += steering_lines("q", choice["steering_nx"], choice["steering_repeats"], path_current / 2)
    share = "(-i(Vcollector_i_p) / (-i(Vcollector_i_p) - i(Vcollector_i_n) - i(Vcollector_i_d)))"
    lines += [".control"]
    if sweep:
        count = int(round(FULL_SCALE_V / SWEEP_STEP_V))
        lines += [
            f"dc Vwi 0 {FULL_SCALE_V!r} {SWEEP_STEP_V!r}",
            f"let share = {share}",
            "let spacing = v(quad_i_p) - v(off)",
            "let index = 0",
            f"while index le {count}",
            "  let point_share = share[index]",
            "  let point_spacing = spacing[index]",
            "  print point_share point_spacing",
            "  let index = index + 1",
            "end",
        ]
    else:
        lines += [
            f"alter Vwi dc = {control_v!r}",
            f"alter Vwq dc = {control_v!r}",
            "op",
            f"let share = {share}",
            "let reference = i(Vreference) * 1e6",
            "let supply = -i(Vsupply) * 1000",
            "let tail = -i(Vtail_i_p) * 1000",
            "let off_level = v(vcc) - v(off)",
            "let target_level = v(vcc) - v(xbias.target)",
            "let replica_level = v(vcc) - v(replica)",
            "let base_level = v(vcc) - v(vb)",
            "let cascode_level = v(vcc) - v(cascode)",
            "let output_level = v(vcc) - (v(out_p) + v(out_n)) / 2",
            "let off_drop = v(vcc) - v(off)",
            "let target_drop = v(vcc) - v(xbias.target)",
            "let replica_drop = v(vcc) - v(xbias.replica_gate)",
            "let base_drop = v(vcc) - v(xbias.base_level)",
            "let cascode_drop = v(vcc) - v(cascode)",
            "print share reference supply tail off_level target_level replica_level base_level cascode_level output_level",
            "print off_drop target_drop replica_drop base_drop cascode_drop",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_point(context, sizes: Sizes, vga: dict, folder: Path, control_v: float) -> dict:
    return simulate.run(bench_deck(context, sizes, vga, False, control_v), folder / context.corner.name, SIMULATION_TIMEOUT_S)


def run_sweep(context, sizes: Sizes, vga: dict, folder: Path) -> tuple[list[float], list[float]]:
    """Return the share and the on-off spacing over the control sweep."""
    deck = bench_deck(context, sizes, vga, True)
    run_folder = folder / f"{context.corner.name}_sweep"
    simulate.run(deck, run_folder, SIMULATION_TIMEOUT_S)
    shares, spacings = [], []
    for line in (run_folder / simulate.OUTPUT).read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("point_share", "point_spacing"):
            value = float(parts[1])
            (shares if parts[0].strip() == "point_share" else spacings).append(value)
    count = int(round(FULL_SCALE_V / SWEEP_STEP_V)) + 1
    if len(shares) != count or len(spacings) != count:
        raise SizingError(f"the sweep at {context.corner.name} printed {len(shares)} shares, not {count}")
    return shares, spacings


def reference_deck(context, sizes: Sizes) -> str:
    """Return a deck that sweeps temperature and prints a unit copy of the reference current."""
    devices = [device for device in bias_devices(sizes) if device["name"].startswith(("ref_", "start_"))]
    lines = [
        "* reference over temperature",
        corner_lines(context),
        f"Vsupply vcc 0 {context.corner.vdd!r}",
        subcircuit("reference", ["vcc", "gnd", "ref_gate"], devices),
        "Xreference vcc 0 ref_gate reference",
        spice_line(unit_pmos("probe_feed", "probe", "ref_gate")),
        spice_line(unit_nmos("probe_diode", "probe", "probe").__or__({"nets": ["probe", "probe", "probe_sense", "gnd"]})),
        "Vprobe probe_sense 0 0",
        ".control",
        "dc temp -40 85 5",
        "let current = i(Vprobe)",
        "let index = 0",
        "while index < length(current)",
        "  let point_current = current[index]",
        "  print point_current",
        "  let index = index + 1",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def choose_ctat(context, folder: Path) -> tuple[float, float]:
    """Pick the CTAT length that keeps the unit current times rppd flattest over temperature."""
    best = None
    for length in CTAT_LENGTHS_UM:
        sizes = Sizes(ctat_length_um=float(length))
        run_folder = folder / f"reference_{length}"
        simulate.run(reference_deck(context, sizes), run_folder, SIMULATION_TIMEOUT_S)
        currents = [float(line.split("=")[1]) for line in (run_folder / simulate.OUTPUT).read_text().splitlines() if line.strip().startswith("point_current")]
        if len(currents) != 26:
            raise SizingError(f"the reference sweep printed {len(currents)} points, not 26")
        # Weigh the current by the rppd's own temperature factor, which the levels and the converter share
        temps = [-40 + 5 * index for index in range(26)]
        flat = [current * kit.rppd_resistance(1e-6, 20e-6, context.passive.rppd_sheet_ohm, temp) for current, temp in zip(currents, temps)]
        spread = (max(flat) - min(flat)) / flat[temps.index(25)]
        nominal = currents[temps.index(25)]
        print(f"  CTAT {length} um: unit {abs(nominal) * 1e6:.2f} uA, current times rppd spread {spread:.2%}")
        if best is None or spread < best[1]:
            best = (float(length), spread, abs(nominal))
    return best[0], best[2]


def figures_of(result: dict, names: tuple) -> dict:
    missing = [name for name in names if name not in result]
    if missing:
        raise SizingError(f"the sizing bench printed no {', '.join(missing)}")
    return {name: result[name] for name in names}


POINT_FIGURES = ("share", "reference", "supply", "tail", "off_level", "target_level", "replica_level", "base_level", "cascode_level", "output_level",
                 "off_drop", "target_drop", "replica_drop", "base_drop", "cascode_drop")


def settle(context, sizes: Sizes, vga: dict, folder: Path) -> dict:
    """Set the level resistors, the tail width and the converter scale at tt by fixed-point passes."""
    side_current = vga["corners"]["tt"] / 2
    for index in range(PASSES):
        full = figures_of(run_point(context, sizes, vga, folder / f"pass_{index}_full", FULL_SCALE_V), POINT_FIGURES)
        point = figures_of(run_point(context, sizes, vga, folder / f"pass_{index}", 0.5), POINT_FIGURES)
        print(
            f"  pass {index + 1}: off {point['off_level']:.3f} V, replica {point['replica_level']:.3f} V, lower base {point['base_level']:.3f} V, "
            f"cascode {point['cascode_level']:.3f} V, output {point['output_level']:.3f} V, tail {point['tail']:.3f} mA, full share {full['share']:.4f}"
        )
        # Scale each drop resistor by the drop still wanted across it
        sizes.off_length_um *= OFF_V / point["off_drop"]
        sizes.target_length_um *= TARGET_V / point["target_drop"]
        sizes.replica_length_um *= (point["replica_drop"] + REPLICA_V - point["replica_level"]) / point["replica_drop"]
        sizes.base_length_um *= (point["base_drop"] + LOWER_BASE_V - point["base_level"]) / point["base_drop"]
        sizes.cascode_length_um *= CASCODE_V / point["cascode_drop"]
        sizes.tail_width_um *= side_current * 1e3 / point["tail"]
        # Scale the converter so that the full-scale voltage gives the full share; a saturated share only says too short
        if full["share"] > 0.999:
            sizes.scale_length_um *= 1.05
        else:
            sizes.scale_length_um *= full["share"] / SHARE_FULL
    return point


def evaluate_corners(corners, sizes: Sizes, vga: dict, folder: Path) -> tuple[dict, dict]:
    """Return each corner's share sweep and its supply at the full-scale control."""
    sweeps, points = {}, {}
    for context in corners:
        sweeps[context.corner.name] = run_sweep(context, sizes, vga, folder)
        points[context.corner.name] = figures_of(run_point(context, sizes, vga, folder / "full", FULL_SCALE_V), POINT_FIGURES)
    return sweeps, points


def deviation(sweeps: dict) -> float:
    typical_shares = sweeps["tt"][0]
    return max(abs(a - b) for shares, _ in sweeps.values() for a, b in zip(shares, typical_shares))


def control_voltage(shares, step_v: float, share: float) -> float:
    """Return the control voltage of a share on a rising share curve sampled every step from 0 V."""
    if len(shares) < 2 or any(later <= earlier for earlier, later in zip(shares, shares[1:])):
        raise SizingError("the tt share curve does not rise at every step")
    if not shares[0] <= share <= shares[-1]:
        raise SizingError(f"the share {share:.4f} lies outside the tt share curve, {shares[0]:.4f} to {shares[-1]:.4f}")
    index = next(index for index in range(len(shares) - 1) if shares[index + 1] >= share)
    fraction = (share - shares[index]) / (shares[index + 1] - shares[index])
    return (index + fraction) * step_v


def read_vga(path: Path) -> dict:
    """Read what the sizing takes from the VGA's record."""
    try:
        record = json.loads(Path(path).read_text())
        choice = {key: int(record["choice"][key]) for key in ("steering_nx", "steering_repeats")}
        corners = {entry["corner"]: float(entry["path_current_ma"]) * 1e-3 for entry in record["corners"]}
        bleed = record["bleed"]
        bleed_device = {"w": float(bleed["width_um"]), "l": float(bleed["length_um"]), "ng": int(bleed["fingers"])}
        bleed_current = float(bleed["current_a"]["tt"])
        load_ohm = float(record["load"]["load_ohm"])
        sheet, _ = kit.passive_values("typ", "typ")
    except (OSError, ValueError, KeyError, TypeError, kit.KitError) as error:
        raise SizingError(f"cannot read the VGA record {path}: {error}") from None
    # Take the output cell's loads and bleed devices into the bench; its coupling does not bear on DC
    output_devices = output.output_devices(output.load_length_um(load_ohm, sheet), bleed_device, output.COUPLING_SIDE_UM)
    return {"choice": choice, "corners": corners, "bleed": bleed_device, "bleed_current_a": bleed_current, "output_devices": output_devices}


def nominal_currents(corners, typical_a: float) -> dict:
    """Return a current referred to rppd at each corner's sheet resistance, at 27 degrees."""
    tt = typical(corners).passive
    reference = kit.rppd_resistance(1e-6, 20e-6, tt.rppd_sheet_ohm, 27.0)
    return {context.corner.name: typical_a * reference / kit.rppd_resistance(1e-6, 20e-6, context.passive.rppd_sheet_ohm, 27.0) for context in corners}


def table(sweeps: dict, points: dict) -> str:
    lines = ["corner     supply mA  share at 0 V  share at 1 V  deviation  least spacing V  lower base under vcc V"]
    typical_shares = sweeps["tt"][0]
    for name, (shares, spacings) in sweeps.items():
        spread = max(abs(a - b) for a, b in zip(shares, typical_shares))
        lines.append(
            f"{name:<10} {points[name]['supply']:9.2f}  {shares[0]:12.4f}  {shares[-1]:12.4f}  {spread:9.4f}  {min(spacings):15.3f}  {points[name]['base_level']:22.3f}"
        )
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Size the bias and control cells and print the supply per corner.")
    parser.add_argument("--limits", default="signoff/vector_modulator.limits.toml")
    parser.add_argument("--vga", default="build/sizing/gilbert_vga.json")
    parser.add_argument("--output", default="build/sizing/bias.json")
    arguments = parser.parse_args(argv)

    # Load the inputs before writing anything
    try:
        corners = contexts(Path(arguments.limits))
        vga = read_vga(Path(arguments.vga))
    except (kit.KitError, SizingError) as error:
        print(f"bias sizing: {error}", file=sys.stderr)
        return 2
    folder = Path(arguments.output).parent / "bias_runs"
    tt = typical(corners)
    try:
        # Flatten the reference over temperature
        print("bias sizing: reference over -40 to 85 degrees per CTAT length")
        ctat, unit = choose_ctat(tt, folder)
        sizes = Sizes(ctat_length_um=ctat, bleed=vga["bleed"])
        sizes.control_reference_width_um = round(UNIT_NMOS["w"] * REPLICA_CURRENT_A / CONTROL_SCALE / unit, 2)
        sizes.bleed_reference_width_um = round(vga["bleed"]["w"] * BLEED_NOMINAL_UNITS * unit / vga["bleed_current_a"], 2)
        # Set levels, tails and the converter at tt
        print(f"bias sizing: unit current {unit * 1e6:.2f} uA; levels, tails and converter scale at tt")
        settle(tt, sizes, vga, folder / "settle")
        # Pick the replica's emitter resistors by their spread over the corners
        print("bias sizing: replica emitter resistors by share deviation over the corners")
        best = None
        for width in MATCH_WIDTHS_UM:
            sizes.match_width_um = width
            sweeps = {context.corner.name: run_sweep(context, sizes, vga, folder / f"match_{width}") for context in corners}
            spread = deviation(sweeps)
            print(f"  {width} um wide: largest share deviation from tt {spread:.4f}")
            if best is None or spread < best[1]:
                best = (width, spread)
        sizes.match_width_um = best[0]
        sweeps, points = evaluate_corners(corners, sizes, vga, folder / "corners")
    except (simulate.SimulationError, SizingError, ValueError, ZeroDivisionError) as error:
        print(f"bias sizing: {error}", file=sys.stderr)
        return 2

    # Print the budgets per corner
    print(table(sweeps, points))
    misses = []
    if points["tt"]["supply"] > SUPPLY_TYPICAL_MA:
        misses.append(f"supply at tt {points['tt']['supply']:.2f} mA over {SUPPLY_TYPICAL_MA} mA")
    for name, point in points.items():
        if point["supply"] > SUPPLY_CORNER_MA:
            misses.append(f"supply at {name} {point['supply']:.2f} mA over {SUPPLY_CORNER_MA} mA")
    if deviation(sweeps) > SHARE_DEVIATION:
        misses.append(f"share deviation {deviation(sweeps):.4f} over {SHARE_DEVIATION}")
    for miss in misses:
        print(f"bias sizing: miss: {miss}")

    # Write the record
    record = {
        "generator": "vilma.sizing.bias",
        "vga_record": arguments.vga,
        "unit_current_a": unit,
        "replica_current_a": REPLICA_CURRENT_A,
        "control_scale": CONTROL_SCALE,
        "levels": {"off_v": OFF_V, "target_v": TARGET_V, "replica_v": REPLICA_V, "lower_base_v": LOWER_BASE_V, "cascode_v": CASCODE_V, "tail_v": TAIL_V},
        "control_law": {"full_scale_v": FULL_SCALE_V, "share_full": SHARE_FULL, "step_v": SWEEP_STEP_V, "shares_tt": sweeps["tt"][0]},
        "reference": {"current_a": nominal_currents(corners, points["tt"]["reference"] * 1e-6)},
        "sizes": {key: value for key, value in sizes.__dict__.items()},
        "bias": {"ports": BIAS_PORTS, "devices": bias_devices(sizes)},
        "control": {"ports": CONTROL_PORTS, "devices": control_devices(sizes)},
        "corners": [{"corner": name, "supply_ma": points[name]["supply"], "share_low": sweeps[name][0][0], "share_high": sweeps[name][0][-1],
                     "least_spacing_v": min(sweeps[name][1]), "lower_base_under_vcc_v": points[name]["base_level"]} for name in points],
        "share_deviation": deviation(sweeps),
        "misses": misses,
    }
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(record, indent=2) + "\n")
    print(f"bias sizing: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
