"""Modulator matching prediction."""

import json
import math
import time
import tomllib
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

from vilma import kit, simulate
from vilma.sizing import bias, matching, polyphase, vga

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vector_modulator.limits.toml"
SIGNOFF = ROOT / "signoff" / "vector_modulator.toml"
CONTROL_NETLIST = ROOT / "netlist" / "control.spice"
CASES = ROOT / "tests" / "cases"

# Samples of the control cell's Monte Carlo, each with its own fixed seed
MONTE_CARLO_SEEDS = range(1, 31)

# gm/Id that the hand calculations give every mirror device
EFFICIENCY = 5.0


@pytest.fixture(scope="module")
def context():
    return vga.typical(vga.contexts(LIMITS))


@pytest.fixture(scope="module")
def mismatch():
    return matching.read_kit_mismatch()


@pytest.fixture(scope="module")
def parts():
    return matching.converter(bias.control_path("i", bias.Sizes()), "i")


def made_model(context, parts, mismatch, efficiency: float = EFFICIENCY) -> matching.Model:
    """Return the prediction's model for the default VGA with every mirror at one gm/Id."""
    choice = vga.Choice()
    in_phase, quadrature = vga.ideal_weights(16, vga.MAXIMUM_GAIN_RADIUS)
    weights = {matching.magnitude(weight) for weight in np.concatenate([in_phase, quadrature]) if weight != 0}
    shares = {weight: vga.dc_share(weight, choice, context.hbt, choice.path_current_a / 2) for weight in weights}
    efficiencies = {share: np.full(len(parts.devices()), efficiency) for share in [*shares.values(), 0.7]}
    return matching.Model(in_phase, quadrature, vga.lower_share_of(choice, context), shares, parts, matching.sigma_table(parts, mismatch), efficiencies)


def matched_filter(generator):
    return {5.5e9: np.ones(matching.SAMPLES, dtype=complex)}


@pytest.fixture(scope="module")
def model(context, parts, mismatch):
    return made_model(context, parts, mismatch)


@pytest.fixture(scope="module")
def draws(parts):
    return matching.draw(vga.Choice(), parts, matched_filter)


# Read the kit's mismatch figures
def test_kit_mismatch_figures(mismatch):
    assert mismatch.mos["sg13_hv_nmos"] == matching.MosMismatch(0.007, 0.005, 3e-9, 3e-9)
    assert mismatch.mos["sg13_hv_pmos"] == matching.MosMismatch(0.0045, 0.004, 3e-9, 3e-9)
    assert (mismatch.rppd_sheet_percent, mismatch.rppd_width_um, mismatch.rppd_length_um) == (1.5, 0.01, 0.01)
    assert mismatch.cmim_area == 0.01


def test_kit_mismatch_formulas_are_still_the_kits():
    # Expect delvto and factuo over sqrt(m l w) in um, on both kinds, as the prediction assumes
    text = (kit.models_dir() / "sg13g2_moshv_mod_mismatch.lib").read_text()
    for kind in ("nmos", "pmos"):
        assert f"delvto='agauss(0, sg13g2_hv_{kind}_delvto_mm/sqrt(m*l*w*1e12)" in text
        assert f"factuo='agauss(1, sg13g2_hv_{kind}_factuo_mm/sqrt(m*l*w*1e12)" in text


def test_a_missing_or_garbled_kit_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="not found"):
        matching.read_kit_mismatch(tmp_path)
    for name in ("sg13g2_moshv_mismatch.lib", "resistors_mod_mismatch.lib", "capacitors_mod_mismatch.lib"):
        (tmp_path / name).write_text((kit.models_dir() / name).read_text())
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(".param sg13g2_hv_nmos_delvto_mm = seven\n")
    with pytest.raises(kit.KitError, match="sg13g2_hv_nmos_delvto_mm"):
        matching.read_kit_mismatch(tmp_path)


# Check each source's part against a hand calculation
def test_converter_follows_bias_sizing(parts):
    assert parts.replica_repeats == bias.REPLICA_REPEATS
    assert [device["name"] for device in parts.devices()] == [
        "reference_i", "unit_feed_i", "unit_diode_i", "unit_sink_i", "share_diode_i", "share_copy_i",
        "share_feed_0_i", "share_feed_1_i", "dump_diode_i", "dump_feed_0_i", "dump_feed_1_i",
    ]


def test_unequal_replica_lines_are_refused():
    devices = [device for device in bias.control_path("i", bias.Sizes()) if device["name"] != "replica_dump_0_i"]
    with pytest.raises(matching.MatchingError, match="replica lines"):
        matching.converter(devices, "i")


def test_replica_share_sigma_by_hand(model, draws):
    # Take the share's sigma as x(1-x) times the ratio's, 10 % per instance over R instances in each of two lines
    share = 0.7
    hand = share * (1 - share) * vga.AREA_SIGMA * math.sqrt(2 / model.parts.replica_repeats)
    predicted = matching.share_sigmas(model, draws, share)["replicas"]
    print(f"replicas alone at share {share}: predicted {predicted:.5f}, hand {hand:.5f}")
    assert predicted == pytest.approx(hand, rel=0.05)


def device_variance(device: dict, mismatch, efficiency: float) -> float:
    """Return one MOS's variance of relative current by Pelgrom: delvto_mm and factuo_mm over sqrt(W L), 3 nm on W and L."""
    figures = mismatch.mos[device["kind"]]
    root = math.sqrt(device["w"] * device["l"])
    return (efficiency * figures.threshold_v / root) ** 2 + (figures.mobility / root) ** 2 + (3e-3 / device["w"]) ** 2 + (3e-3 / device["l"]) ** 2


def test_one_mirror_against_pelgrom(model, draws, mismatch):
    # Copy the share at 1/8 scale: two equal devices, 24.99 um by 1 um, each with its own draw
    parts = model.parts
    errors = matching.device_errors(draws.mirrors[:, 0], model.sigmas, np.full(len(parts.devices()), EFFICIENCY))
    gain = matching.mirror_gain(errors, parts, parts.share_diode, (parts.share_copy,))
    pmos = mismatch.mos["sg13_hv_pmos"]
    area = parts.share_copy["w"] * parts.share_copy["l"]
    hand = math.sqrt(2 * ((EFFICIENCY * pmos.threshold_v) ** 2 + pmos.mobility ** 2) / area + 2 * ((3e-3 / parts.share_copy["w"]) ** 2 + (3e-3 / parts.share_copy["l"]) ** 2))
    print(f"share copy mirror at gm/Id {EFFICIENCY}: predicted sigma {np.std(gain):.5f}, Pelgrom {hand:.5f}")
    assert np.std(gain) == pytest.approx(hand, rel=0.04)


def test_mirror_share_sigma_by_hand(model, draws, mismatch):
    # Move the quad line with the share feeds over the share diode, and the dump line with the dump feeds
    # over the dump diode and with the unit less the copy over 1 - x
    share = 0.7
    parts = model.parts
    remainder = 1 / (1 - share)
    weights = [
        (parts.reference, remainder), (parts.unit_feed, remainder), (parts.unit_diode, remainder), (parts.unit_sink, remainder),
        (parts.share_diode, remainder), (parts.share_copy, share * remainder), (parts.dump_diode, 1.0),
        *((device, 1 / len(parts.share_feeds)) for device in parts.share_feeds),
        *((device, 1 / len(parts.dump_feeds)) for device in parts.dump_feeds),
    ]
    ratio_sigma = math.sqrt(sum(weight ** 2 * device_variance(device, mismatch, EFFICIENCY) for device, weight in weights))
    hand = share * (1 - share) * ratio_sigma
    predicted = matching.share_sigmas(model, draws, share)["mirrors"]
    print(f"mirrors alone at share {share}: predicted {predicted:.5f}, hand {hand:.5f}")
    assert predicted == pytest.approx(hand, rel=0.05)


def test_unit_error_moves_the_dump_line_over_the_remainder(parts):
    # Raise the unit sink by 1 %: the dump line rises by 1 %/(1 - x), and the share falls by x times 1 %
    share = 0.7
    errors = np.zeros((1, len(parts.devices())))
    errors[0, parts.index(parts.unit_sink)] = 0.01
    ratio = matching.mirror_ratio(errors, parts, share)
    assert ratio[0] == pytest.approx((1 - share) / (1.01 - share))
    assert matching.steered_share(share, ratio)[0] == pytest.approx(share - 0.01 * share, rel=2e-3)


def test_rppd_and_cmim_sigma_by_hand(mismatch):
    # Take a unit of 2 um by 2.695 um: 1.5 % over sqrt(W L), 0.01 um over sqrt(L) on W, 0.01 um over sqrt(W) on L,
    # on the body of 260 x 2.695 / 2.006 ohm beside heads of 2 x 17.5 ohm
    body = 260 * 2.695 / 2.006
    relative = math.sqrt((0.015 / math.sqrt(2 * 2.695)) ** 2 + (0.01 / math.sqrt(2.695) / 2) ** 2 + (0.01 / math.sqrt(2) / 2.695) ** 2)
    assert matching.rppd_sigma(2.0, 2.695, 260.0, mismatch) == pytest.approx(relative * body / (body + 35.0))
    assert matching.cmim_sigma(7.68, mismatch) == pytest.approx(0.01 / 7.68)


def test_branch_network_takes_one_value_per_branch_and_sample(sizing_record, context):
    record = json.loads(Path(sizing_record).read_text())
    geometry = polyphase.Geometry(**{key: tuple(value) if isinstance(value, list) else value for key, value in record["geometry"].items()})
    load = polyphase.Load(**record["load"])
    values = polyphase.corner_values(geometry, context.passive)
    # Give sample 0 the nominal filter and sample 1 one stage-2 resistor doubled
    resistance = np.repeat(np.array(values.resistance_ohm)[None, :, None], 4, axis=2).repeat(2, axis=0)
    resistance[1, 1, 2] *= 2
    capacitance = np.array(values.capacitance_f)[None, :, None]
    in_phase, quadrature = polyphase.solve_branches(2 * np.pi * 5.5e9, resistance, capacitance, np.full(2, values.coupling_f), np.full(2, values.bias_ohm), load)
    expected = polyphase.solve(values, load, np.array([5.5e9]))
    ratios = quadrature / in_phase
    print(f"Q over I: nominal {ratios[0]:.4f}, one resistor doubled {ratios[1]:.4f}")
    assert in_phase.shape == (2,)
    assert in_phase[0] == pytest.approx(expected[0][0], rel=1e-12)
    assert quadrature[0] == pytest.approx(expected[1][0], rel=1e-12)
    assert abs(ratios[1] / ratios[0] - 1) > 0.05


def test_filter_phase_sigma_by_hand():
    # Pass the inputs straight through stage 1 with a huge capacitor, so that stage 2 sees the pattern
    # that stage 1 sees: at the pole, an R error d in each of the two branches that mix the inputs
    # turns its output by d and the output pair by d/2, so the Q-over-I phase has sigma/sqrt(2)
    frequency = 5.5e9
    resistance = 200.0
    values = polyphase.Values((resistance, resistance), (1e-6, 1 / (2 * math.pi * frequency * resistance)), 1e-6, 1e12)
    load = polyphase.Load(source_ohm=1e-3, load_capacitance_f=0.0, load_resistance_ohm=1e12, node_capacitance_f=0.0, branch_wiring_ohm=0.0)
    sigmas = matching.FilterSigmas((0.0, 0.01), (0.0, 0.0), 0.0, 0.0)
    normals = matching.filter_normals(np.random.default_rng(7), 1)
    ratios = matching.filter_ratios(values, load, frequency, sigmas, normals)
    phase = np.std(np.angle(ratios))
    print(f"stage-2 resistors of 1 %: Q-over-I phase sigma {phase:.5f} rad, hand {0.01 / math.sqrt(2):.5f} rad")
    assert phase == pytest.approx(0.01 / math.sqrt(2), rel=0.05)
    assert np.std(np.abs(ratios)) < 0.05 * phase


def test_filter_phase_maps_into_the_rms_by_hand():
    # Turn the Q path by p: each state at angle t moves by p sin^2 t, whose RMS over 16 states is p sqrt(3/8)
    in_phase, quadrature = vga.ideal_weights(16, vga.MAXIMUM_GAIN_RADIUS)
    turn = 0.5
    errors = matching.phase_errors(in_phase[None, :], quadrature[None, :], np.exp(1j * np.radians(turn)))
    assert errors[0] == pytest.approx(turn * math.sqrt(3 / 8), rel=0.01)


def test_vga_part_repeats_the_vga_sizing(context, parts, mismatch):
    choice = replace(vga.Choice(), steering_repeats=4)
    model = made_model(context, parts, mismatch)
    draws = matching.draw(choice, parts, matched_filter)
    part, frequency = matching.percentile_deg(model, draws, {"vga"})
    assert frequency is None
    assert part == pytest.approx(vga.predicted_matching_deg(choice, context, 16), rel=1e-12)


# Pick the worst and the largest in either order
@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_worst_frequency_in_either_order(model, draws, order):
    turned = np.exp(1j * np.radians(np.linspace(-2.0, 2.0, matching.SAMPLES)))
    filters = {5.0e9: np.ones(matching.SAMPLES, dtype=complex), 6.0e9: turned}
    if order == "worse first":
        filters = dict(reversed(list(filters.items())))
    value, frequency = matching.percentile_deg(model, replace(draws, filters=filters), {"polyphase"})
    assert frequency == 6.0e9
    assert value == pytest.approx(np.percentile(matching.phase_errors(model.in_phase[None, :], model.quadrature[None, :], turned), 90))
    assert value > 0.5


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_worst_figure_in_either_order(order):
    figures = {"0.650 V": 0.002, "0.700 V": 0.031}
    if order == "larger first":
        figures = dict(reversed(list(figures.items())))
    assert matching.worst(figures) == ("0.700 V", 0.031)


# Read a miss just past the budget and the allotment at its edge
def test_just_past_the_budget_is_a_miss():
    assert matching.misses(matching.BUDGET_DEG) == []
    assert matching.misses(matching.BUDGET_DEG + 1e-9) != []


def test_allotment_is_the_largest_within_the_budget(model, draws):
    allotted = matching.allotment(model, draws, 0.7)
    above = matching.percentile_deg(model, draws, set(matching.SOURCES), allotted["scale"] * 1.001)[0]
    print(f"allotment: scale {allotted['scale']:.4f}, share sigma {allotted['share_sigma']:.5f}, total {allotted['total_deg']:.4f} deg, "
          f"{above:.4f} deg a thousandth above")
    assert allotted["total_deg"] <= matching.BUDGET_DEG < above
    assert allotted["share_sigma"] == pytest.approx(matching.share_sigmas(model, draws, 0.7, allotted["scale"])["control"])


def test_control_voltage_by_hand():
    # Take 0.4 between 0.6 V (0.36) and 0.65 V (0.4225): 0.6 + 0.05 * 0.04 / 0.0625
    curve = [(0.05 * index) ** 2 for index in range(21)]
    assert matching.control_voltage(curve, 0.05, 0.4) == pytest.approx(0.632)
    with pytest.raises(matching.MatchingError, match="outside"):
        matching.control_voltage(curve, 0.05, 1.01)
    curve[5] = curve[4]
    with pytest.raises(matching.MatchingError, match="does not rise"):
        matching.control_voltage(curve, 0.05, 0.5)


# Stop with one line and exit 2 on a missing or garbled record
def made_records(folder: Path, sizing_record: Path) -> dict:
    vga_record = {
        "choice": asdict(vga.Choice()),
        "shares": {"state2": {"dc_share": 0.7}},
        "corners": [{"corner": "tt", "path_current_ma": 6.0}],
        "bleed": {"width_um": 240.0, "length_um": 0.2, "fingers": 24, "current_a": {"tt": 5e-3}},
        "load": {"load_ohm": 600.0},
    }
    bias_record = {"sizes": vars(bias.Sizes()), "control_law": {"step_v": 0.05, "shares_tt": [0.05 * index for index in range(21)]}}
    paths = {"polyphase": Path(sizing_record), "vga": folder / "gilbert_vga.json", "bias": folder / "bias.json"}
    paths["vga"].write_text(json.dumps(vga_record))
    paths["bias"].write_text(json.dumps(bias_record))
    return paths


def test_made_records_are_read(tmp_path, sizing_record):
    paths = made_records(tmp_path, sizing_record)
    inputs = matching.read_inputs(paths["polyphase"], paths["vga"], paths["bias"])
    assert inputs.state2_share == 0.7 and inputs.choice == vga.Choice()


BROKEN = [
    ("polyphase", "absent", "cannot read the polyphase sizing record"),
    ("polyphase", "not json", "is not JSON"),
    ("vga", "absent", "cannot read the VGA sizing record"),
    ("vga", "no shares", "has no shares"),
    ("vga", "no bleed", "cannot read the VGA record"),
    ("bias", "not json", "is not JSON"),
    ("bias", "no control_law", "has no control_law"),
    ("bias", "list", "is not a JSON object"),
    ("bias", "unknown size", "does not have the expected layout"),
]


@pytest.mark.parametrize("which, fault, says", BROKEN, ids=[f"{which} {fault}" for which, fault, _ in BROKEN])
def test_a_missing_or_garbled_record_fails(tmp_path, capsys, sizing_record, which, fault, says):
    paths = made_records(tmp_path, sizing_record)
    if fault == "absent":
        paths[which] = tmp_path / "absent.json"
    elif fault == "not json":
        paths[which] = CASES / "polyphase" / "not_json.json"
    elif fault == "list":
        paths[which].write_text("[]")
    else:
        record = json.loads(paths[which].read_text())
        if fault == "unknown size":
            record["sizes"]["width_um"] = 1.0
        else:
            del record[fault.split()[1]]
        paths[which] = tmp_path / f"broken_{which}.json"
        paths[which].write_text(json.dumps(record))
    output = tmp_path / "matching.json"
    code = matching.main([f"--{key}={path}" for key, path in paths.items()] + [f"--output={output}"])
    error = capsys.readouterr().err
    print(error, end="")
    assert code == 2
    assert not output.exists()
    assert error.startswith("matching sizing: ") and says in error
    assert error.count("\n") == 1


# Compare the control cell's share sigma with a fixed-seed Monte Carlo of its schematic
def read_control_netlist(path: Path) -> list[dict]:
    """Return the devices of the control subcircuit in bias.py's form."""
    devices, inside = [], False
    for line in path.read_text().splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt" and tokens[1] == "control":
            inside = True
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside and tokens[0].lower().startswith("x"):
            kind = next(token for token in tokens if token in ("sg13_hv_pmos", "sg13_hv_nmos", "npn13G2", "rppd", "cap_cmim"))
            position = tokens.index(kind)
            device = {"name": tokens[0][1:], "kind": kind, "nets": tokens[1:position]}
            for token in tokens[position + 1:]:
                key, value = token.split("=")
                device[key.lower()] = float(value.rstrip("u"))
            devices.append(device)
    assert devices, f"no control subcircuit in {path}"
    return devices


def monte_carlo_deck(seed: int, control_v: float, bias_record: dict, vga_record: dict, mismatch: bool = True) -> str:
    """Return the control cell at tt with the kit's mismatch, ideal bias lines and VGA stand-ins without mismatch."""
    models = kit.models_dir()
    suffix = "_mismatch" if mismatch else ""
    levels = bias_record["levels"]
    reference = bias_record["replica_current_a"] / bias_record["control_scale"]
    choice = vga_record["choice"]
    path_current = next(entry["path_current_ma"] for entry in vga_record["corners"] if entry["corner"] == "tt") * 1e-3
    lines = [
        f"* control cell, mismatch sample {seed}",
        simulate.model_lines(res=f"typ{suffix}", hbt=f"typ{suffix}"),
        f".lib {models / 'cornerMOShv.lib'} mos_tt{suffix}",
        f".option seed={seed}",
        f".include {CONTROL_NETLIST}",
        ".param vdd=3.3",
        "Vsupply vcc 0 {vdd}",
        f"Vreplica replica 0 {3.3 - levels['replica_v']!r}",
        f"Voff off 0 {3.3 - levels['off_v']!r}",
        f"Ireference_i reference_i 0 {reference!r}",
        f"Ireference_q reference_q 0 {reference!r}",
        f"Vwi wi 0 {control_v!r}",
        f"Vwq wq 0 {control_v!r}",
        "Vsi si 0 {vdd}",
        "Vsq sq 0 {vdd}",
        "Xcontrol vcc 0 wi wq si sq reference_i reference_q replica off quad_i_p quad_i_n dump_i quad_q_p quad_q_n dump_q control",
    ]
    # Take the stand-ins off the kit's mismatch, so that only the control cell varies
    for path in ("i", "q"):
        for line in bias.steering_lines(path, choice["steering_nx"], choice["steering_repeats"], path_current / 2):
            lines.append(line + " mm_ok=0" if " npn13G2 " in line else line)
    lines += [".control", "op"]
    for path in ("i", "q"):
        total = f"(i(Vcollector_{path}_p) + i(Vcollector_{path}_n) + i(Vcollector_{path}_d))"
        lines += [f"let share_{path} = i(Vcollector_{path}_p) / {total}", f"print share_{path}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_control_share_against_a_monte_carlo(tmp_path, context, mismatch, vga_record, bias_record):
    start = time.monotonic()
    vga_figures, bias_figures = json.loads(vga_record.read_text()), json.loads(bias_record.read_text())
    share = vga_figures["shares"]["state2"]["dc_share"]
    law = bias_figures["control_law"]
    control_v = matching.control_voltage(law["shares_tt"], law["step_v"], share)

    # Predict from the netlist's own devices, with gm/Id from the sizing's bench at tt
    parts = matching.converter(read_control_netlist(CONTROL_NETLIST), "i")
    print(f"netlist/control.spice: {parts.replica_repeats} x Nx 1 per replica line; state 2 at DC share {share:.4f}, {control_v:.4f} V")
    sizes = bias.Sizes(**bias_figures["sizes"])
    found = matching.efficiencies(context, sizes, bias.read_vga(vga_record), parts, {share: control_v}, tmp_path / "operating_point")
    # Hold no states in the model, since the share's sigma reads only the converter
    model = matching.Model(np.zeros(1), np.zeros(1), 0.0, {}, parts, matching.sigma_table(parts, mismatch), found)
    predicted = matching.share_sigmas(model, matching.draw(vga.Choice(), parts, matched_filter), share)

    # Measure both paths of each sample, which draw apart
    nominal = simulate.run(monte_carlo_deck(1, control_v, bias_figures, vga_figures, mismatch=False), tmp_path / "nominal")
    print(f"matched cell: share {nominal['share_i']:.4f} at {control_v:.4f} V")
    shares = []
    for seed in MONTE_CARLO_SEEDS:
        figures = simulate.run(monte_carlo_deck(seed, control_v, bias_figures, vga_figures), tmp_path / f"sample_{seed}")
        shares += [figures["share_i"], figures["share_q"]]
        print(f"sample {seed}: share {figures['share_i']:.4f} and {figures['share_q']:.4f}")
    measured = float(np.std(shares, ddof=1))
    print(f"share sigma at state 2: predicted {predicted['control']:.4f} (replicas {predicted['replicas']:.4f}, mirrors {predicted['mirrors']:.4f}), "
          f"{len(shares)} ngspice shares {measured:.4f}, mean {np.mean(shares):.4f}; {time.monotonic() - start:.0f} s")
    # Expect sixty shares to give the sigma within about 9 %, so that a factor of 2 falls well outside
    assert 0.67 < measured / predicted["control"] < 1.5
    assert abs(nominal["share_i"] - share) < matching.SHARE_TOLERANCE


def test_sign_off_row_holds_the_control_allotment(tmp_path, sizing_record, vga_record, bias_record):
    # Size the matching from fresh records and read the control cell's allotment
    output = tmp_path / "matching.json"
    code = matching.main([f"--polyphase={sizing_record}", f"--vga={vga_record}", f"--bias={bias_record}", f"--output={output}"])
    assert code == 0
    allotment = json.loads(output.read_text())["control_allotment"]["share_sigma"]
    # Find the sign-off row that holds the control cell's share sigma to it
    rows = [row for row in tomllib.loads(SIGNOFF.read_text())["spec"] if row["name"] == "control_share_sigma_mc"]
    assert len(rows) == 1
    row = rows[0]
    print(f"allotment {allotment:.5f}, sign-off row max {row['max']}")
    assert (row["figure"], row["samples"], row["statistic"]) == ("control_cell.share_state2", 30, "sigma")
    # Hold the row at most at the allotment and within 2 % of it, so a stale row fails
    assert 0.98 * allotment <= row["max"] <= allotment
