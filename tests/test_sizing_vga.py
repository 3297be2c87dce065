"""Gilbert-cell VGA sizing."""

import json
import math
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from vilma import kit, simulate
from vilma.sizing import vga
from vilma.spec import load_spec

from conftest import replica_lines, vga_schematic_deck

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vector_modulator.limits.toml"
SPEC = ROOT / "specs" / "c_band.toml"
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "netlist"
FREQUENCY = 5.5e9
THERMAL_27 = 8.617333e-5 * 300.15


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def corners():
    return vga.contexts(LIMITS)


@pytest.fixture(scope="module")
def record(vga_record):
    return json.loads(vga_record.read_text())


@pytest.fixture(scope="module")
def choice(record):
    return vga.Choice(**record["choice"])


def by_name(corners, name):
    return next(context for context in corners if context.corner.name == name)


def figures(**changes) -> vga.CornerFigures:
    """Return corner figures that meet every budget, with some changed."""
    values = dict(
        corner="edge", path_current_ma=6.0, degeneration_ohm=3.0, maximum_gain_share=0.94, state2_share=0.7,
        bleed_ma=5.0, bleed_gate_v=0.7, gain_db=6.0, polyphase_loss_db=4.0, s21_db=2.0, iip3_dbm=-2.0,
        tail_headroom_v=0.8, vce_lower_v=1.0, vce_quad_v=0.8, vce_off_quad_v=1.0, vce_dump_v=0.5, vce_cascode_v=0.5,
    )
    values.update(changes)
    return vga.CornerFigures(**values)


# Read the HBT corner factors from the kit
def test_hbt_factors_follow_the_kit_corners():
    assert kit.hbt_factors("typ") == {"vbic_is": 1.0, "vbic_re": 1.0}
    assert kit.hbt_factors("wcs")["vbic_re"] == pytest.approx(1.27)
    assert kit.hbt_factors("bcs")["vbic_is"] == pytest.approx(1.26)


def test_unknown_or_garbled_hbt_corner_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.hbt_factors("nokit")
    with pytest.raises(kit.KitError, match="not found"):
        kit.hbt_factors("typ", tmp_path)
    (tmp_path / "cornerHBT.lib").write_text(".LIB hbt_typ\n.param vbic_is = one\n.ENDL hbt_typ\n")
    with pytest.raises(kit.KitError, match="vbic_is"):
        kit.hbt_factors("typ", tmp_path)


# Compare the HBT hand model with ngspice
def operating_deck(context, collector_a: float, nx: int) -> str:
    corner = context.corner
    return "\n".join([
        "* npn13G2 at a fixed collector current",
        simulate.model_lines(corner.res, corner.cap, corner.hbt, corner.temp),
        "Vcollector collector 0 2.0",
        "Vbase base 0 dc 1.0 ac 1",
        f"Xdevice collector_sense base emitter 0 npn13G2 Nx={nx}",
        "Vsense collector collector_sense 0",
        f"Iemitter emitter 0 {collector_a * 1.002!r}",
        "* Ground the emitter for the small signal",
        "Cemitter emitter 0 1",
        ".control",
        "op",
        "let vbe_v = v(base) - v(emitter)",
        "let collector_a = i(Vsense)",
        "print vbe_v collector_a",
        "* Take gm at 1 GHz, above the thermal time constant and below the capacitances",
        "ac lin 1 1g 1g",
        "let gm_s = real(i(Vsense) / v(base))",
        "print gm_s",
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.parametrize("name, collector_a, nx", [("tt", 3e-3, 8), ("tt", 0.3e-3, 4), ("slow_cold", 1.5e-3, 2), ("sf_split", 3e-3, 8)])
def test_vbe_against_ngspice(tmp_path, corners, name, collector_a, nx):
    context = by_name(corners, name)
    print(f"ngspice: npn13G2 Nx={nx} at {collector_a * 1e3} mA, {name}")
    simulated = simulate.run(operating_deck(context, collector_a, nx), tmp_path)
    # Heat the device by its dissipation at the deck's 2 V collector
    vce = 2.0 - (1.0 - simulated["vbe_v"])
    predicted = context.hbt.vbe(simulated["collector_a"], nx, vce)
    cold = context.hbt.vbe(simulated["collector_a"], nx)
    print(f"hand {predicted:.4f} V ({cold:.4f} V unheated), ngspice {simulated['vbe_v']:.4f} V")
    # Allow the temperature law of IS, which leaves about 12 mV at 85 C; twice the current is 18 mV
    assert predicted == pytest.approx(simulated["vbe_v"], abs=0.015)
    assert cold > predicted


@pytest.mark.parametrize("collector_a, nx", [(3e-3, 8), (3e-3, 2)])
def test_small_signal_emitter_against_ngspice(tmp_path, corners, collector_a, nx):
    context = by_name(corners, "tt")
    simulated = simulate.run(operating_deck(context, collector_a, nx), tmp_path)
    # Take the intrinsic 1/gm out of the terminal transconductance
    intrinsic = 1 / simulated["gm_s"] - context.hbt.emitter_ohm(nx)
    predicted = context.hbt.small_signal_emitter_ohm(simulated["collector_a"], nx)
    print(f"1/gm hand {predicted:.3f} ohm, ngspice {intrinsic:.3f} ohm")
    assert predicted == pytest.approx(intrinsic, rel=0.08)
    # Expect the knee to raise 1/gm above kT/q over Ic by more than 5 % here
    plain = kit.NPN_EMISSION * THERMAL_27 / collector_a
    assert predicted > 1.05 * plain


def test_emitter_resistance_by_hand(corners):
    # Scale 7.13 ohm at Nx 4 by 4/Nx, the corner factor and (T/300.15 K)^-0.42
    assert by_name(corners, "tt").hbt.emitter_ohm(8) == pytest.approx(3.565)
    cold = by_name(corners, "fs_split").hbt
    assert cold.emitter_ohm(2) == pytest.approx(7.13 * 2 * 0.73 * (233.15 / 300.15) ** -0.42)


# Check the currents referred to rppd
def test_reference_current_by_hand(corners):
    nominal = by_name(corners, "tt").passive

    def resistor(sheet, temp):
        delta = temp - 27
        body = sheet * 20 / 2.006 * (1 + 170e-6 * delta + 0.4e-6 * delta**2)
        return body + 35 * (1 - 950e-6 * delta)

    fast = by_name(corners, "fast_hot").passive
    expected = 6e-3 * resistor(260, 27) / resistor(234, 85)
    assert vga.reference_current(6e-3, nominal, fast) == pytest.approx(expected, rel=1e-9)
    assert vga.reference_current(6e-3, nominal, nominal) == pytest.approx(6e-3)


def test_degeneration_by_hand(corners):
    nominal = by_name(corners, "tt").passive
    # Body 260 x 0.5 / 5.006 and two heads of 35e-6 / 5e-6 ohm, with the wiring, halved per side
    unit = 260 * 0.5 / 5.006 + 14.0
    assert vga.degeneration_ohm(6, nominal, 0.0) == pytest.approx(unit / 12)
    assert vga.degeneration_ohm(6, nominal) == pytest.approx((unit / 6 + vga.DEGENERATION_WIRING_OHM) / 2)


# Compare the IP3 formula with the closed form and a two-tone run
def test_intercept_closed_form(corners, choice):
    hbt = by_name(corners, "tt").hbt
    thermal = kit.NPN_EMISSION * hbt.thermal_v
    # With no resistance in the emitter the pair's intercept is 4 nkT/q
    bare = vga.intercept_v(choice, hbt, 6e-3, -hbt.emitter_ohm(choice.lower_nx))
    assert bare == pytest.approx(4 * thermal)
    # A loop gain of 1 raises it by 2^1.5
    one = thermal / 3e-3 - hbt.emitter_ohm(choice.lower_nx)
    assert vga.intercept_v(choice, hbt, 6e-3, one) == pytest.approx(4 * thermal * 2**1.5)


def test_intercept_against_the_schematic_in_state_2(tmp_path, corners, choice, record):
    context = by_name(corners, "tt")
    amplitude = 0.01
    tones = [
        f"Vtone1_p in_p tone_p sin(0 {amplitude / 2!r} 5.45g)",
        f"Vtone2_p tone_p bias sin(0 {amplitude / 2!r} 5.55g)",
        f"Vtone1_n in_n tone_n sin(0 {-amplitude / 2!r} 5.45g)",
        f"Vtone2_n tone_n bias sin(0 {-amplitude / 2!r} 5.55g)",
        ".control",
        "tran 2p 28n 8n 2p",
        "linearize v(out_p) v(out_n)",
        "let output = v(out_p) - v(out_n)",
        "wrdata two_tone.txt output",
        "let points = length(output)",
        "print points",
        ".endc",
        ".end",
    ]
    share = record["shares"]["state2"]["dc_share"]
    deck = vga_schematic_deck("VGA schematic in state 2, two tones at the bases", record, replica_lines(record, share) + tones, simulate.model_lines())
    print("ngspice: two tones into the VGA schematic at tt, state 2")
    simulate.run(deck, tmp_path, timeout=300)
    # Treat the differential tone amplitude at the bases as the matched-load amplitude of a 100 ohm source
    input_dbm = vga.available_dbm(amplitude, 100.0)
    result = subprocess.run(
        [str(ROOT / ".venv" / "bin" / "python"), str(ROOT / "benches" / "iip3_post.py"), "--input-dbm", repr(input_dbm),
         "--data", "two_tone.txt", "--folder", str(tmp_path)],
        capture_output=True, text=True, timeout=60,
    )
    print(result.stdout + result.stderr)
    measured = float(re.search(r"^iip3_dbm = (\S+)$", result.stdout, re.M).group(1))
    degeneration = vga.degeneration_ohm(choice.degeneration_units, context.passive, 0.0)
    predicted = vga.available_dbm(vga.intercept_v(choice, context.hbt, 6e-3, degeneration), 100.0)
    print(f"IIP3 at the bases: sizing {predicted:.2f} dBm, ngspice {measured:.2f} dBm")
    assert predicted == pytest.approx(measured, abs=1.5)


# Compare the matching prediction with a fixed-seed Monte Carlo of the schematic
def test_gain_mismatch_against_a_monte_carlo(tmp_path, corners, choice, record):
    context = by_name(corners, "tt")
    weight = 0.9 * math.sin(math.radians(22.5))
    share = vga.dc_share(weight, choice, context.hbt, 3e-3)
    # Take the quad line from a matched replica once, so that only the cell's devices vary
    nominal = vga_schematic_deck("VGA schematic, quad line at a share", record, replica_lines(record, share) + [
        ".control", "op", "let quad_v = v(quad_p) - v(dump)", "print quad_v", ".endc", ".end"], simulate.model_lines())
    difference = simulate.run(nominal, tmp_path / "nominal")["quad_v"]
    drive = ["Vinput_p in_p bias dc 0 ac 0.5", "Vinput_n in_n bias dc 0 ac 0.5 180", f"Vquad quad_p dump {difference!r}"]
    measure = [".control", "ac lin 1 1g 1g", "let gain = abs(v(out_p) - v(out_n))", "print gain", ".endc", ".end"]
    matched = vga_schematic_deck("VGA schematic, matched", record, drive + measure, simulate.model_lines())
    reference = simulate.run(matched, tmp_path / "matched")["gain"]
    gains = []
    for seed in range(1, 31):
        models = simulate.model_lines(hbt="typ_mismatch") + f"\n.option seed={seed}"
        deck = vga_schematic_deck(f"VGA schematic, mismatch sample {seed}", record, drive + measure, models)
        gains.append(simulate.run(deck, tmp_path / f"sample_{seed}")["gain"] / reference)
    measured = float(np.std(gains, ddof=1))
    predicted = vga.predicted_gain_sigma(choice, context, weight)
    print(f"gain sigma at signal share {weight:.3f}: predicted {predicted:.4f}, 30 ngspice samples {measured:.4f}")
    # Thirty samples give the sigma within about 13 %; a factor of 2 falls outside
    assert 0.6 < measured / predicted < 1.6


# Check the bleed device against a second simulation
def test_bleed_against_its_drain_characteristic(tmp_path, corners, record):
    bleed = record["bleed"]
    context = by_name(corners, "tt")
    gate = bleed["gate_v"]["tt"]
    lines = [
        "* bleed device at its recorded gate drive, drain 0.6 V under vcc and 20 mV either side",
        vga.mos_line(context),
        ".temp 27",
        "Vsupply vcc 0 3.3",
        f"Vgate vcc gate {gate!r}",
    ]
    for name, drop in (("middle", 0.6), ("low", 0.62), ("high", 0.58)):
        lines += [
            f"Vdrain_{name} drain_{name} 0 {3.3 - drop!r}",
            f"Xbleed_{name} drain_{name} gate vcc vcc sg13_lv_pmos w={bleed['width_um']}u l={bleed['length_um']}u ng={bleed['fingers']}",
        ]
    lines += [".control", "op", "let current_a = i(Vdrain_middle)", "let slope_s = (i(Vdrain_low) - i(Vdrain_high)) / 0.04",
              "print current_a slope_s", ".endc", ".end", ""]
    print("ngspice: bleed device at tt")
    simulated = simulate.run("\n".join(lines), tmp_path)
    print(f"bleed: {simulated['current_a'] * 1e3:.3f} mA against {bleed['current_a']['tt'] * 1e3:.3f} mA, "
          f"DC slope {simulated['slope_s'] * 1e3:.3f} mS against {bleed['conductance_s']['tt'] * 1e3:.3f} mS at 5.5 GHz")
    assert simulated["current_a"] == pytest.approx(bleed["current_a"]["tt"], rel=0.01)
    # Expect the drain conductance at 5.5 GHz near the output slope at DC
    assert simulated["slope_s"] == pytest.approx(bleed["conductance_s"]["tt"], rel=0.2)
    # Expect a drain capacitance of a few tenths of a femtofarad per micrometre of width
    assert 0.3e-15 < bleed["capacitance_f"]["tt"] / bleed["width_um"] < 1.0e-15
    assert max(bleed["gate_v"].values()) <= vga.BLEED_GATE_LIMIT_V - vga.BLEED_TRIM_V


def test_bleed_current_by_hand(corners):
    nominal = by_name(corners, "tt").passive
    choice, levels, load = vga.Choice(), vga.Levels(), vga.Load()
    # Both paths put half their current into each output; 0.6 V across 600 ohm takes 1 mA of it
    assert vga.bleed_current(choice, levels, load, nominal, nominal) == pytest.approx(6e-3 - 1e-3)


# Compare the gain formula with the schematic in ngspice
def test_gain_against_the_schematic(tmp_path, corners, choice, record):
    context = by_name(corners, "tt")
    load = vga.Load(**record["load"])
    lines = [
        "Vinput_p in_p bias dc 0 ac 0.5",
        "Vinput_n in_n bias dc 0 ac 0.5 180",
        f"Vquad_p vcc quad_p {record['levels']['full_base_v']!r}",
        f"Cnode_p out_p 0 {load.node_capacitance_f!r}",
        f"Cnode_n out_n 0 {load.node_capacitance_f!r}",
        "Ccouple_p out_p port_p 1",
        "Ccouple_n out_n port_n 1",
        f"Rport_p port_p 0 {load.port_ohm!r}",
        f"Rport_n port_n 0 {load.port_ohm!r}",
        ".control",
        f"ac lin 1 {FREQUENCY!r} {FREQUENCY!r}",
        "let gain_db = db(v(out_p) - v(out_n))",
        "print gain_db",
        ".endc",
        ".end",
    ]
    deck = vga_schematic_deck("VGA schematic at full steering into the sizing's load", record, lines, simulate.model_lines())
    print("ngspice: VGA schematic gain at tt")
    simulated = simulate.run(deck, tmp_path)
    # Leave out the layout's wiring, which the schematic does not have
    degeneration = vga.degeneration_ohm(choice.degeneration_units, context.passive, 0.0)
    predicted = 20 * math.log10(vga.gain(choice, context.hbt, 6e-3, degeneration, 1.0, load, FREQUENCY))
    print(f"gain hand {predicted:.2f} dB, ngspice {simulated['gain_db']:.2f} dB")
    assert predicted == pytest.approx(simulated["gain_db"], abs=0.5)


# Compare the filter loss under the VGA's input with the two schematics in ngspice
def test_polyphase_loss_against_the_schematics(tmp_path, spec, corners, choice, sizing_record):
    admittances = vga.input_admittances(choice, vga.Levels(), spec, corners[:1], tmp_path / "admittance")
    filter_record = json.loads(Path(sizing_record).read_text())
    losses = vga.polyphase_losses(filter_record, admittances, spec, corners[:1], node_capacitance_f=0.0)
    bench = (ROOT / "benches" / "gilbert_vga_core.sp").read_text().split("\n", 1)[1]
    bench = bench.replace("print s21_db", "print s21_db\nlet filter_loss_db = -db(2 * (v(i_p) - v(i_n)))\nprint filter_loss_db", 1)
    deck = "* filter and VGA schematics\n" + simulate.model_lines() + f"\n.include {NETLIST / 'polyphase.spice'}\n.include {NETLIST / 'gilbert_vga.spice'}\n" + bench
    print("ngspice: filter loss under both VGA schematics at tt")
    simulated = simulate.run(deck, tmp_path / "bench")
    predicted = losses[("tt", choice.degeneration_units)]
    print(f"loss hand {predicted:.2f} dB, ngspice {simulated['filter_loss_db']:.2f} dB")
    assert predicted == pytest.approx(simulated["filter_loss_db"], abs=0.3)


# Check the steering shares
def test_shares_by_hand(corners, choice):
    hbt = by_name(corners, "tt").hbt
    assert vga.small_signal_share(0.5, choice, hbt, 3e-3) == pytest.approx(0.5)
    # Each branch is 1/gm plus the kit's emitter resistance of the repeated device
    nx = choice.steering_nx * choice.steering_repeats
    quad = hbt.small_signal_emitter_ohm(2.7e-3, nx) + hbt.emitter_ohm(nx)
    dump = hbt.small_signal_emitter_ohm(0.3e-3, nx) + hbt.emitter_ohm(nx)
    assert vga.small_signal_share(0.9, choice, hbt, 3e-3) == pytest.approx(dump / (quad + dump))
    assert vga.small_signal_share(0.9, choice, hbt, 3e-3) < 0.9
    share = vga.dc_share(0.6364, choice, hbt, 3e-3)
    assert vga.small_signal_share(share, choice, hbt, 3e-3) == pytest.approx(0.6364, abs=1e-9)


def test_shares_in_the_record(record, corners, choice):
    shares = record["shares"]
    assert shares["maximum_gain"]["weight"] == 0.9
    assert shares["state2"]["weight"] == pytest.approx(0.9 * math.cos(math.radians(45)))
    for entry in shares.values():
        assert entry["dc_share"] > entry["weight"]
        assert vga.small_signal_share(entry["dc_share"], choice, by_name(corners, "tt").hbt, 3e-3) == pytest.approx(entry["weight"])
    # Expect the per-corner shares near the tt one and the same at tt
    for entry in record["corners"]:
        assert abs(entry["maximum_gain_share"] - shares["maximum_gain"]["dc_share"]) < 0.02
    tt = next(entry for entry in record["corners"] if entry["corner"] == "tt")
    assert tt["state2_share"] == pytest.approx(shares["state2"]["dc_share"])


# Check the matching prediction
def test_ideal_weights_set_one_path_states_by_quadrant():
    in_phase, quadrature = vga.ideal_weights(16, 0.9)
    assert list(in_phase[[0, 4, 8, 12]]) == [0.9, 0.0, -0.9, 0.0]
    assert list(quadrature[[0, 4, 8, 12]]) == [0.0, 0.9, 0.0, -0.9]
    assert in_phase[2] == pytest.approx(0.9 / math.sqrt(2))
    assert quadrature[10] == pytest.approx(-0.9 / math.sqrt(2))


def test_phase_errors_are_zero_without_mismatch():
    in_phase, quadrature = vga.ideal_weights(16, 0.9)
    errors = vga.rms_phase_errors(in_phase, quadrature, np.ones((3, 2, 2, 3, 2)), np.ones((3, 2, 2)), 0.25)
    assert np.allclose(errors, 0.0, atol=1e-9)


def test_phase_errors_of_a_weak_q_path_by_hand():
    in_phase, quadrature = vga.ideal_weights(16, 0.9)
    # Shrink both Q lower devices by 20 %: the Q path's gain falls to 1 / (1 - s + s / 0.8)
    share = 0.25
    lower = np.ones((1, 2, 2))
    lower[0, 1, :] = 0.8
    errors = vga.rms_phase_errors(in_phase, quadrature, np.ones((1, 2, 2, 3, 1)), lower, share)
    scale = 1 / (1 - share + share / 0.8)
    angles = np.radians(22.5 * np.arange(16))
    expected = np.degrees(np.arctan2(scale * np.sin(angles), np.cos(angles))) - np.degrees(angles)
    expected = (expected + 180) % 360 - 180
    assert errors[0] == pytest.approx(math.sqrt(np.mean(expected**2)), rel=1e-9)


def test_phase_errors_of_a_large_dump_device_by_hand():
    in_phase, quadrature = vga.ideal_weights(16, 0.9)
    # Enlarge the dump devices of the Q path's p half: its share falls to x / (x + 1.2 (1 - x))
    steering = np.ones((1, 2, 2, 3, 1))
    steering[0, 1, 0, 2, 0] = 1.2
    errors = vga.rms_phase_errors(in_phase, quadrature, steering, np.ones((1, 2, 2)), 0.0)
    share = np.abs(quadrature)
    weak = share / (share + 1.2 * (1 - share))
    q = np.sign(quadrature) * (weak + share) / 2
    expected = np.degrees(np.angle(in_phase + 1j * q)) - 22.5 * np.arange(16)
    expected = (expected + 180) % 360 - 180
    assert errors[0] == pytest.approx(math.sqrt(np.mean(expected**2)), rel=1e-9)


def test_more_repeats_predict_less_error(corners, choice):
    context = by_name(corners, "tt")
    one = vga.predicted_matching_deg(replace(choice, steering_repeats=1), context, 16)
    four = vga.predicted_matching_deg(replace(choice, steering_repeats=4), context, 16)
    print(f"matching: one instance {one:.2f} deg, four {four:.2f} deg")
    assert four < one
    # Expect the steering part near 1/sqrt(repeats), since the lower pair adds a little
    assert four < 0.65 * one


# Check the output offset by hand
def test_offset_by_hand():
    choice = vga.Choice(path_current_a=6e-3, steering_repeats=2, cascode_repeats=4)
    # Lower pair: 1.018 x 25 mV x 0.1 x sqrt(2) across 2 x 16 ohm, half of it per side
    lower = 1.018 * 0.025 * 0.1 * math.sqrt(2) / 32 / 2
    steering = 3e-3 * 0.25 * 0.1 * math.sqrt(2) / 2
    cascode = 6e-3 * 0.1 * math.sqrt(0.5) / 4
    expected = math.sqrt(2 * (lower**2 + steering**2 + cascode**2)) * 600
    assert vga.offset_sigma_v(choice, vga.Load(), 16.0, 0.025) == pytest.approx(expected)


# Report each budget just past its limit
@pytest.mark.parametrize(
    "changes, missed",
    [
        ({}, []),
        ({"s21_db": 0.5, "iip3_dbm": -4.5, "tail_headroom_v": 0.35, "vce_lower_v": 1.45}, []),
        ({"s21_db": 0.499}, ["S21"]),
        ({"iip3_dbm": -4.501}, ["IIP3"]),
        ({"tail_headroom_v": 0.349}, ["tail"]),
        ({"vce_lower_v": 1.451}, ["VCE"]),
        ({"vce_off_quad_v": 1.451}, ["VCE"]),
        ({"vce_cascode_v": 1.451}, ["VCE"]),
        ({"bleed_gate_v": 0.8}, []),
        ({"bleed_gate_v": 0.801}, ["bleed"]),
    ],
)
def test_misses_just_past_each_budget(changes, missed):
    assert [miss.split()[0] for miss in figures(**changes).misses()] == missed


def test_offset_counts_on_output_devices_only():
    # An offset of 0.3 V lifts a 1.2 V quad over the limit but not a 1.2 V lower device
    assert figures(vce_quad_v=1.2).misses(0.3) == ["VCE 1.500 V > 1.45 V"]
    assert figures(vce_off_quad_v=0.9, vce_lower_v=1.2).misses(0.3) == []


@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_the_least_margins(order):
    results = [figures(s21_db=1.0, iip3_dbm=-1.0), figures(s21_db=3.0, iip3_dbm=-3.0)][::order]
    assert vga.window_margins(results) == (pytest.approx(0.5), pytest.approx(1.5))


# Check the choice against its neighbours
def test_choice_balances_the_window(spec, corners, record):
    choice = vga.Choice(**record["choice"])
    losses = {}
    for entry in record["corners"]:
        losses[(entry["corner"], choice.degeneration_units)] = entry["polyphase_loss_db"]
    results = [vga.CornerFigures(**entry) for entry in record["corners"]]
    s21, iip3 = vga.window_margins(results)
    print(f"window: S21 margin {s21:.2f} dB, IIP3 margin {iip3:.2f} dB with {choice.degeneration_units} units")
    assert s21 >= vga.S21_MARGIN_DB and iip3 >= vga.IIP3_MARGIN_DB
    assert record["misses"] == []
    # Expect the next smaller even repeat count to miss the matching share
    if choice.steering_repeats > 2:
        fewer = replace(choice, steering_repeats=choice.steering_repeats - 2)
        assert vga.predicted_matching_deg(fewer, by_name(corners, "tt"), 16) > vga.MATCHING_SHARE * vga.MATCHING_BUDGET_DEG
    assert record["matching_deg"] <= vga.MATCHING_SHARE * vga.MATCHING_BUDGET_DEG


def test_rings_follow_the_repeats(choice):
    rings = {ring["name"]: ring["transistors"] for ring in vga.rings(choice)}
    assert rings == {"lower_pair": 2, "quad": 6 * choice.steering_repeats, "cascode": 2 * choice.cascode_repeats}


# Hold the benches to the sizing's reference, bleed and state-2 share
def test_bench_constants_follow_the_sizing(record):
    gain = record["reference"]["side_gain"]
    assert gain == pytest.approx(3e-3 * (260 * 20 / 2.006 + 35), rel=1e-6)
    bleed_ohm = 1 / record["load"]["bleed_conductance_s"]
    bleed_f = record["load"]["bleed_capacitance_f"]
    for name in ("gilbert_vga_core.sp", "gilbert_vga_iip3.sp"):
        text = (ROOT / "benches" / name).read_text()
        tails = re.findall(r"^Ftail_\w+ \S+ 0 Vreference_sense (\S+)$", text, re.M)
        assert len(tails) == 4 and all(float(value) == pytest.approx(gain, abs=1e-4) for value in tails), name
        assert "Xreference reference reference_sense 0 rppd w=2u l=20u" in text
        resistors = re.findall(r"^Rbleed_[pn] vcc out_[pn] (\S+)$", text, re.M)
        capacitors = re.findall(r"^Cbleed_[pn] out_[pn] 0 (\S+)f$", text, re.M)
        assert len(resistors) == 2 and all(float(value) == pytest.approx(bleed_ohm, rel=0.005) for value in resistors), name
        assert len(capacitors) == 2 and all(float(value) * 1e-15 == pytest.approx(bleed_f, rel=0.005) for value in capacitors), name
    text = (ROOT / "benches" / "gilbert_vga_iip3.sp").read_text()
    share = record["shares"]["state2"]["dc_share"]
    on = float(re.search(r"^Freplica_on \S+ 0 Vreference_sense (\S+)$", text, re.M).group(1))
    off = float(re.search(r"^Freplica_off \S+ 0 Vreference_sense (\S+)$", text, re.M).group(1))
    assert on == pytest.approx(gain * share, abs=2e-4)
    assert off == pytest.approx(gain * (1 - share), abs=2e-4)


# Stop before writing when an input is missing or garbled
@pytest.mark.parametrize(
    "argument, value",
    [
        ("--spec", "absent.toml"),
        ("--limits", CASES / "spec" / "not_toml.toml"),
        ("--polyphase", "absent.json"),
        ("--polyphase", CASES / "polyphase" / "not_json.json"),
    ],
)
def test_main_fails_without_writing(tmp_path, capsys, sizing_record, argument, value):
    output = tmp_path / "record.json"
    arguments = ["--polyphase", str(sizing_record), "--output", str(output), argument, str(tmp_path / value if isinstance(value, str) else value)]
    assert vga.main(arguments) == 2
    assert not output.exists()
    assert "vga sizing:" in capsys.readouterr().err


def test_main_fails_on_a_filter_record_without_geometry(tmp_path, capsys):
    filter_record = tmp_path / "filter.json"
    filter_record.write_text(json.dumps({"generator": "vilma.sizing.polyphase"}))
    output = tmp_path / "record.json"
    assert vga.main(["--polyphase", str(filter_record), "--output", str(output)]) == 2
    assert not output.exists()
    assert "geometry" in capsys.readouterr().err


def test_record_names_its_generator(record):
    assert record["generator"] == "vilma.sizing.vga"
    assert [entry["corner"] for entry in record["corners"]] == ["tt", "slow_cold", "fast_hot", "sf_split", "fs_split"]
    assert record["geometry"]["decoupled_lines"] == ["quad_p", "quad_n", "dump", "cascode"]
    assert set(record["bleed"]["gate_v"]) == {"tt", "slow_cold", "fast_hot", "sf_split", "fs_split"}
