"""Top-level supply, device voltage and common-mode loop bench tests."""

import json
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from conftest import tt_header
from vilma import simulate

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
BENCHES = ROOT / "benches"
STATES = ROOT / "tests" / "cases" / "modulator" / "states.json"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)

sys.path.insert(0, str(BENCHES))
import devices  # noqa: E402
import modulator_loop  # noqa: E402
import supply  # noqa: E402
import vce  # noqa: E402
from run_settings import BenchError  # noqa: E402

VDD = 3.3

# Largest distance of the bench's supply from the bias sizing's at tt
SUPPLY_TOLERANCE = 0.03

# Cells of the schematic in the order that sign-off joins them
SCHEMATIC_CELLS = ("polyphase", "gilbert_vga", "bias", "control", "output", "vector_modulator")

# Stand-in devices: an lv and an hv MOS, and one lower-pair npn13G2 on each tail
MOS = [
    devices.Mos(name="xoutput.xbleed_p", model="sg13_lv_pmos", family="lv", terminals=("out_p", "bleed_gate", "vcc", "vcc")),
    devices.Mos(name="xbias.xpull", model="sg13_hv_pmos", family="hv", terminals=("pull", "pull_gate", "vcc", "vcc")),
]
HBTS = [
    devices.Hbt(name=f"xvga_{path}.xlower_{side}", model="npn13g2", terminals=(f"collector_{path}_{side}", f"{path}_{side}", f"tail_{path}_{side}", "gnd"))
    for path in ("i", "q")
    for side in ("p", "n")
]
PROBED = MOS + HBTS

# Net voltages of a stand-in setting that meets every limit
NOMINAL = {
    "vcc": VDD, "out_p": 2.7, "out_n": 2.7, "bleed_gate": 2.57, "pull": 0.0, "pull_gate": 3.3,
    **{f"collector_{path}_{side}": 1.9 for path in ("i", "q") for side in ("p", "n")},
    **{f"{path}_{side}": 1.7 for path in ("i", "q") for side in ("p", "n")},
    **{f"tail_{path}_{side}": 0.88 for path in ("i", "q") for side in ("p", "n")},
}


def setting(name: str, wi: float = 0.5, wq: float = 0.5, si: bool = False, sq: bool = False) -> supply.State:
    return supply.State(name=name, wi_v=wi, wq_v=wq, si=si, sq=sq)


def printout(settings_list: list, voltages: list[dict], vdd: float = VDD) -> dict:
    """Return what the vce bench would print for each setting's net voltages."""
    names = devices.net_names(PROBED, supply.NETS)
    printed = {"sweep_points": float(len(settings_list))}
    for index, (state, nets) in enumerate(zip(settings_list, voltages)):
        for port, value in supply.levels(state, vdd).items():
            printed[f"control_{port}_{index}"] = value
        for output in vce.OUTPUTS:
            printed[vce.vector(index, output)] = nets[output]
        for net, name in names.items():
            printed[vce.vector(index, name)] = nets[net]
    return printed


def changed(**nets) -> dict:
    return NOMINAL | nets


def vce_figures(*voltages: dict) -> dict:
    settings_list = [setting(f"setting {index}") for index in range(len(voltages))]
    result, notes = vce.figures(printout(settings_list, list(voltages)), settings_list, PROBED, VDD)
    for note in notes:
        print(f"vce: {note}")
    return result


def test_nominal_stand_in_reads_by_hand():
    print("checking the device voltage figures of one stand-in setting by hand")
    result = vce_figures(NOMINAL)
    assert result["vce_max_v"] == pytest.approx(1.9 - 0.88)
    assert result["lv_voltage_max_v"] == pytest.approx(0.73)
    assert result["hv_voltage_max_v"] == pytest.approx(3.3)
    assert result["tail_headroom_v"] == pytest.approx(0.88)
    assert result["cm_error_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize(
    "nets, figure, limit, above",
    [
        ({"collector_q_n": 0.88 + 1.4501}, "vce_max_v", 1.45, True),
        ({"collector_q_n": 0.88 + 1.5001}, "vce_max_v", 1.5, True),
        ({"bleed_gate": VDD - 1.3201}, "lv_voltage_max_v", 1.32, True),
        ({"pull_gate": 3.6301}, "hv_voltage_max_v", 3.63, True),
        ({"tail_i_n": 0.3499}, "tail_headroom_v", 0.35, False),
        ({"out_p": 2.7 - 0.0301, "out_n": 2.7 - 0.0301}, "cm_error_mv", 30, True),
        ({"out_p": 2.7 + 0.0301, "out_n": 2.7 + 0.0301}, "cm_error_mv", 30, True),
    ],
)
def test_each_figure_just_past_its_limit_reads_past_it(nets, figure, limit, above):
    print(f"checking that {figure} reads past {limit} when the stand-in is just past it")
    value = vce_figures(changed(**nets))[figure]
    print(f"{figure} = {value}")
    assert value > limit if above else value < limit


@pytest.mark.parametrize("worse_first", [True, False])
@pytest.mark.parametrize(
    "worse, figure, expected",
    [
        ({"collector_i_p": 2.1}, "vce_max_v", 2.1 - 0.88),
        ({"bleed_gate": 2.3}, "lv_voltage_max_v", 1.0),
        ({"pull_gate": 3.5}, "hv_voltage_max_v", 3.5),
        ({"tail_q_p": 0.6}, "tail_headroom_v", 0.6),
        ({"out_p": 2.69, "out_n": 2.65}, "cm_error_mv", 30.0),
    ],
)
def test_worst_setting_is_taken_in_either_order(worse, figure, expected, worse_first):
    print(f"checking that {figure} takes the worse of two settings, worse one {'first' if worse_first else 'second'}")
    # Make the other setting a little off nominal too, so that both differ
    better = changed(collector_i_p=1.95, bleed_gate=2.58, pull_gate=3.2, tail_q_p=0.87, out_p=2.71, out_n=2.7)
    pair = (changed(**worse), better) if worse_first else (better, changed(**worse))
    assert vce_figures(*pair)[figure] == pytest.approx(expected)


@pytest.mark.parametrize("first_larger", [True, False])
def test_greatest_and_least_take_the_right_entry(first_larger):
    print("checking the greatest and least picks in both orders")
    entries = [(2.0, "a"), (1.0, "b")] if first_larger else [(1.0, "b"), (2.0, "a")]
    assert vce.greatest(entries) == (2.0, "a")
    assert vce.least(entries) == (1.0, "b")


def test_empty_picks_fail():
    with pytest.raises(simulate.SimulationError):
        vce.greatest([])
    with pytest.raises(simulate.SimulationError):
        vce.least([])


def test_a_missing_terminal_voltage_fails():
    print("checking that a setting without one printed net fails")
    settings_list = [setting("only"), setting("other")]
    printed = printout(settings_list, [NOMINAL, NOMINAL])
    del printed[vce.vector(1, next(iter(devices.net_names(PROBED, supply.NETS).values())))]
    with pytest.raises(simulate.SimulationError):
        vce.figures(printed, settings_list, PROBED, VDD)


def test_a_value_that_is_not_finite_fails():
    settings_list = [setting("only"), setting("other")]
    printed = printout(settings_list, [NOMINAL, NOMINAL])
    printed[vce.vector(0, "out_p")] = float("nan")
    with pytest.raises(simulate.SimulationError):
        vce.figures(printed, settings_list, PROBED, VDD)


def test_a_short_sweep_fails():
    print("checking that a sweep that stopped early fails")
    settings_list = [setting("only"), setting("other")]
    printed = printout(settings_list, [NOMINAL, NOMINAL])
    printed["sweep_points"] = 1.0
    with pytest.raises(simulate.SimulationError, match="points"):
        vce.figures(printed, settings_list, PROBED, VDD)


def test_a_control_voltage_off_its_setting_fails():
    settings_list = [setting("only"), setting("other", si=True)]
    printed = printout(settings_list, [NOMINAL, NOMINAL])
    printed["control_si_1"] = 1.2
    with pytest.raises(simulate.SimulationError, match="si was"):
        vce.figures(printed, settings_list, PROBED, VDD)


def test_a_netlist_without_a_lower_pair_on_a_tail_fails():
    with pytest.raises(BenchError, match="tail_q_n"):
        vce.tail_emitters(HBTS[:3])


def test_extracted_pieces_of_a_tail_count():
    pieces = [devices.Hbt(name=device.name, model=device.model, terminals=(*device.terminals[:2], device.emitter + "__3", "gnd")) for device in HBTS]
    assert len(vce.tail_emitters(pieces)) == 4


def test_the_extremes_cover_both_paths_at_zero_and_full_share_in_both_signs():
    seen = {(state.wi_v, state.si) for state in vce.EXTREMES} | {(state.wq_v, state.sq) for state in vce.EXTREMES}
    assert seen == {(0.0, False), (0.0, True), (1.0, False), (1.0, True)}


# Supply current

def supply_printout(currents: list[float], vdd: float = VDD) -> tuple[dict, list]:
    settings_list = [setting(f"state {index}", wi=0.1 * index) for index in range(len(currents))]
    printed = {"sweep_points": float(len(currents))}
    for index, (state, current) in enumerate(zip(settings_list, currents)):
        printed[f"supply_{index}"] = current
        for port, value in supply.levels(state, vdd).items():
            printed[f"control_{port}_{index}"] = value
    return printed, settings_list


def test_supply_just_past_its_limit_reads_past_it():
    printed, settings_list = supply_printout([14e-3, 16.01e-3])
    result, _ = supply.figures(printed, settings_list, VDD)
    assert result["idd_ma"] > 16


@pytest.mark.parametrize("larger_first", [True, False])
def test_supply_takes_the_largest_state_in_either_order(larger_first):
    currents = [15e-3, 13e-3] if larger_first else [13e-3, 15e-3]
    printed, settings_list = supply_printout(currents)
    result, notes = supply.figures(printed, settings_list, VDD)
    print(notes)
    assert result["idd_ma"] == pytest.approx(15)
    assert f"state {0 if larger_first else 1}" in notes[1]


@pytest.mark.parametrize("current", [float("nan"), 0.0, -1e-3])
def test_a_garbled_supply_fails(current):
    printed, settings_list = supply_printout([14e-3, current])
    with pytest.raises(simulate.SimulationError):
        supply.figures(printed, settings_list, VDD)


def test_a_missing_supply_fails():
    printed, settings_list = supply_printout([14e-3, 15e-3])
    del printed["supply_1"]
    with pytest.raises(simulate.SimulationError, match="supply_1"):
        supply.figures(printed, settings_list, VDD)


# State table

def write_states(folder: Path, change=None) -> Path:
    record = json.loads(STATES.read_text())
    if change:
        change(record)
    path = folder / "states.json"
    path.write_text(json.dumps(record))
    return path


def test_stand_in_table_is_read():
    states = supply.load_states(STATES)
    assert len(states) == 16
    assert all(0 <= state.wi_v <= 1 and 0 <= state.wq_v <= 1 for state in states)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        supply.load_states(tmp_path / "missing.json")


def test_table_that_is_not_json_fails(tmp_path):
    path = tmp_path / "states.json"
    path.write_text("{states: [")
    with pytest.raises(BenchError, match="not JSON"):
        supply.load_states(path)


@pytest.mark.parametrize(
    "change, says",
    [
        (lambda record: record.pop("states"), "no list"),
        (lambda record: record["states"].pop(), "15 states"),
        (lambda record: record["states"][3].update(state=2), "twice"),
        (lambda record: record["states"][3].pop("wq_v"), "wq_v"),
        (lambda record: record["states"][3].update(si=2), "not 0 or 1"),
        (lambda record: record["states"][3].update(sq=True), "not 0 or 1"),
        (lambda record: record["states"][3].update(wi_v=1.01), "outside"),
        (lambda record: record["states"][3].update(wi_v=-0.01), "outside"),
        (lambda record: record["states"][3].update(wq_v="0.5"), "not a finite number"),
        (lambda record: record["states"][3].update(phase_deg=60), "phase_deg"),
    ],
)
def test_garbled_table_fails(tmp_path, change, says):
    with pytest.raises(BenchError, match=says):
        supply.load_states(write_states(tmp_path, change))


def test_sweep_groups_the_quadrant_bits():
    states = supply.load_states(STATES) + list(vce.EXTREMES)
    order = supply.sweep_order(states)
    bits = [(states[index].si, states[index].sq) for index in order]
    changes = sum(1 for first, second in zip(bits, bits[1:]) if first != second)
    assert sorted(order) == list(range(len(states)))
    assert changes == 3


# Loop break

TOP_PORTS = " ".join(supply.PORTS)

HIERARCHICAL = f"""
.subckt bias vcc gnd common_mode bleed_gate
xsense mirror common_mode tail gnd sg13_hv_nmos w=10u l=2u
xload bleed_gate mirror vcc vcc sg13_hv_pmos w=5u l=2u
.ends
.subckt output vcc gnd out_p common_mode
xsense_p out_p common_mode gnd rppd w=0.5u l=20u
xdecouple common_mode gnd cap_cmim w=10u l=10u
.ends
.subckt vector_modulator {TOP_PORTS}
xbias vcc gnd common_mode bleed_gate bias
xoutput vcc gnd out_p common_mode output
.ends
"""

FLAT = f"""
.subckt vector_modulator {TOP_PORTS}
X0 xbias_mirror common_mode__4 xbias_tail gnd sg13_hv_nmos w=10u l=2u
X1 out_p common_mode gnd rppd w=0.5u l=20u
R5 common_mode common_mode__4 12.5
C3 common_mode__4 gnd 1f
.ends
"""


def test_break_on_the_schematic_moves_the_bias_instance():
    text, pairs = modulator_loop.break_netlist(HIERARCHICAL)
    print(text)
    assert pairs == [("common_mode", "loop_break_0")]
    assert "xbias vcc gnd loop_break_0 bleed_gate bias" in text
    assert "xoutput vcc gnd out_p common_mode output" in text
    assert "Lloop_break_0 common_mode loop_break_0" in text


def test_break_on_the_flat_netlist_moves_the_gate_only():
    text, pairs = modulator_loop.break_netlist(FLAT)
    print(text)
    assert pairs == [("common_mode__4", "loop_break_0")]
    assert "X0 xbias_mirror loop_break_0 xbias_tail gnd sg13_hv_nmos" in text
    assert "R5 common_mode common_mode__4 12.5" in text
    assert "C3 common_mode__4 gnd 1f" in text


def test_break_without_a_gate_fails():
    with pytest.raises(BenchError, match="no MOS gate"):
        modulator_loop.break_netlist(FLAT.replace("X0 xbias_mirror common_mode__4", "X0 xbias_mirror xbias_other"))


def test_break_of_a_cell_that_uses_the_net_elsewhere_fails():
    mixed = HIERARCHICAL.replace("xload bleed_gate mirror vcc vcc", "xload bleed_gate mirror common_mode vcc")
    with pytest.raises(BenchError, match="elsewhere"):
        modulator_loop.break_netlist(mixed)


def test_break_without_the_top_level_fails():
    with pytest.raises(BenchError, match="no .subckt"):
        modulator_loop.break_netlist(FLAT.replace("vector_modulator", "other"))


# Benches on the schematic at tt

@pytest.fixture(scope="module")
def schematic(tmp_path_factory, bias_netlists) -> Path:
    """Join the cells' netlists as sign-off does for the schematic, with freshly generated bias and control cells."""
    parts = []
    for cell in SCHEMATIC_CELLS:
        path = bias_netlists.get(cell, ROOT / "netlist" / f"{cell}.spice")
        parts.append(Path(path).read_text())
    path = tmp_path_factory.mktemp("modulator") / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def run_bench(script: str, folder: Path, netlist: Path, states: Path = STATES):
    """Run a bench as sign-off does and return its result and figures."""
    variables = {
        "SIGNOFF_DIR": str(folder / "run"),
        "SIGNOFF_HEADER": str(tt_header(folder, VDD)),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": str(VDD),
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "",
    }
    command = [str(PYTHON), str(BENCHES / script), "--states", str(states)]
    print(f"running: {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900, env={**__import__("os").environ, **variables})
    print(result.stdout + result.stderr, end="")
    return result, {name: float(value) for name, value in FIGURE_LINE.findall(result.stdout)}


def test_supply_matches_the_bias_sizing_at_tt(tmp_path, schematic, bias_record):
    sized = next(entry["supply_ma"] for entry in json.loads(bias_record.read_text())["corners"] if entry["corner"] == "tt")
    result, figures = run_bench("supply.py", tmp_path, schematic)
    assert result.returncode == 0
    print(f"supply {figures['idd_ma']:.4f} mA against {sized:.4f} mA from the bias sizing")
    assert abs(figures["idd_ma"] / sized - 1) <= SUPPLY_TOLERANCE


def test_device_voltages_on_the_schematic_at_tt(tmp_path, schematic):
    result, figures = run_bench("vce.py", tmp_path, schematic)
    assert result.returncode == 0
    assert set(figures) == {"vce_max_v", "lv_voltage_max_v", "hv_voltage_max_v", "tail_headroom_v", "cm_error_mv"}
    assert 0.5 < figures["vce_max_v"] < 1.45
    assert figures["tail_headroom_v"] > 0.35
    assert figures["cm_error_mv"] < 30


def test_loop_on_the_schematic_at_tt(tmp_path, schematic):
    result, figures = run_bench("modulator_loop.py", tmp_path, schematic)
    assert result.returncode == 0
    assert figures["cm_phase_margin_deg"] >= 45
    assert (tmp_path / "run" / modulator_loop.BROKEN_NETLIST).is_file()


def test_bench_without_its_table_gives_no_figure(tmp_path, schematic):
    result, figures = run_bench("supply.py", tmp_path, schematic, tmp_path / "missing.json")
    assert result.returncode != 0
    assert figures == {}
    assert "cannot read the state table" in result.stderr


def test_sweep_matches_separate_operating_points(tmp_path, schematic):
    """Compare two settings of the sweep with operating points run alone, cold."""
    print("checking the sweep's continuation against separate operating points at tt")
    states = supply.load_states(STATES)
    settings = supply.Settings(folder=tmp_path, header=tt_header(tmp_path, VDD), netlist=schematic, corner="tt", vdd=VDD, seed="")
    swept = supply.run(settings, states, "supply", supply.control(states), "test")
    for index in (2, 8):
        alone = simulate.run(
            "\n".join([*supply.circuit(settings, [states[index]], "supply"), ".control", "op", "let supply_alone = -i(Vsupply)", "print supply_alone", ".endc", ".end", ""]),
            tmp_path / f"alone_{index}",
        )
        print(f"state {index}: {swept[f'supply_{index}'] * 1e3:.6f} mA swept, {alone['supply_alone'] * 1e3:.6f} mA alone")
        assert numpy.isclose(swept[f"supply_{index}"], alone["supply_alone"], rtol=1e-5)


# Raw file of the sweep

class FakeWave:
    def __init__(self, values):
        self.values = numpy.array(values)

    def get_wave(self, step):
        return self.values


class FakeRaw:
    """A raw file that holds the given traces."""

    def __init__(self, traces: dict):
        self.traces = traces

    def get_trace_names(self):
        return list(self.traces)

    def get_trace(self, name):
        return FakeWave(self.traces[name])


def fake_raw(settings_list: list, voltages: list[dict], drop: str | None = None, short: bool = False) -> FakeRaw:
    """Return a raw file of the sweep in its order, each net's voltage per setting."""
    order = supply.sweep_order(settings_list)
    nets = set(vce.OUTPUTS) | set(devices.net_names(PROBED, supply.NETS))
    traces = {}
    for net in nets:
        values = [voltages[index][net] for index in order]
        traces[vce.trace_name(net).upper()] = values[:-1] if short else values
    if drop:
        del traces[vce.trace_name(drop).upper()]
    return FakeRaw(traces)


@pytest.mark.parametrize("worse_first", [True, False])
def test_raw_readings_follow_the_sweep_order(worse_first):
    print("checking that each setting's voltages come from its own sweep point")
    settings_list = [setting("high", wi=0.9, si=True), setting("low", wi=0.1)]
    worse, better = changed(collector_q_p=2.2), NOMINAL
    voltages = [worse, better] if worse_first else [better, worse]
    readings = vce.swept_readings(fake_raw(settings_list, voltages), settings_list, PROBED)
    printed = printout(settings_list, voltages)
    for name, value in readings.items():
        assert value == pytest.approx(printed[name])
    result, notes = vce.figures(printed | readings, settings_list, PROBED, VDD)
    assert result["vce_max_v"] == pytest.approx(2.2 - 0.88)
    assert ("high" if worse_first else "low") in notes[0]


def test_raw_without_a_net_fails():
    settings_list = [setting("one"), setting("two", si=True)]
    with pytest.raises(simulate.SimulationError, match="no voltage of net out_n"):
        vce.swept_readings(fake_raw(settings_list, [NOMINAL, NOMINAL], drop="out_n"), settings_list, PROBED)


def test_raw_with_too_few_points_fails():
    settings_list = [setting("one"), setting("two", si=True)]
    with pytest.raises(simulate.SimulationError, match="points"):
        vce.swept_readings(fake_raw(settings_list, [NOMINAL, NOMINAL], short=True), settings_list, PROBED)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="no raw file"):
        vce.read_raw(tmp_path)


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / vce.RAW_FILE).write_text("Title: nothing\nNo. Variables: x\n")
    with pytest.raises(simulate.SimulationError, match="cannot read"):
        vce.read_raw(tmp_path)


def write_sizing(folder, corners):
    path = folder / "bias.json"
    path.write_text(json.dumps({"corners": corners}))
    return path


def test_sizing_supply_of_the_corner(tmp_path):
    path = write_sizing(tmp_path, [{"corner": "tt", "supply_ma": 13.97}, {"corner": "sf_split", "supply_ma": 15.49}])
    assert supply.sizing_supply_ma(path, "sf_split") == 15.49
    assert supply.sizing_supply_ma(path, "tt") == 13.97


def test_sizing_difference_in_both_senses():
    # Check a supply just past 3 % of the sizing's on either side
    assert supply.sizing_difference_pct(14.0 * 1.0301, 14.0) > 3
    assert supply.sizing_difference_pct(14.0 * 0.9699, 14.0) > 3
    assert supply.sizing_difference_pct(14.0 * 1.0299, 14.0) < 3
    assert abs(supply.sizing_difference_pct(5.59, 13.97) - 59.99) < 0.01


@pytest.mark.parametrize("corners", [[], [{"corner": "tt"}], [{"corner": "tt", "supply_ma": "13"}], [{"corner": "tt", "supply_ma": -1.0}]])
def test_garbled_sizing_supply_is_refused(tmp_path, corners):
    with pytest.raises(supply.BenchError):
        supply.sizing_supply_ma(write_sizing(tmp_path, corners), "tt")


def test_missing_sizing_record_is_refused(tmp_path):
    with pytest.raises(supply.BenchError):
        supply.sizing_supply_ma(tmp_path / "absent.json", "tt")


def test_far_common_mode_is_no_operating_point():
    # Check the refusal just past its limit and just inside it
    assert vce.OPERATING_LIMIT_MV == 200.0
    assert vce.common_mode_error(2.7 - 0.2001, 2.7 - 0.2001, 3.3) > vce.OPERATING_LIMIT_MV
    assert vce.common_mode_error(2.7 + 0.1999, 2.7 + 0.1999, 3.3) < vce.OPERATING_LIMIT_MV
