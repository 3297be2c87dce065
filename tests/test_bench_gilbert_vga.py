"""Gilbert-cell VGA bench measurements."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from vilma import simulate

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "benches" / "gilbert_vga_core.sp"
IIP3 = ROOT / "benches" / "gilbert_vga_iip3.sp"
POST = ROOT / "benches" / "iip3_post.py"
VGA_PORTS = ["in_p", "in_n", "tail_p", "tail_n", "quad_p", "quad_n", "dump", "cascode", "out_p", "out_n", "gnd"]
FILTER_PORTS = ["rfin_p", "rfin_n", "vb", "i_p", "i_n", "q_p", "q_n", "gnd"]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Bench load per side and the output coupling
OMEGA = 2 * math.pi * 5.5e9
LOAD_OHM = 600.0
BLEED_OHM = 819.0
BLEED_F = 137e-15
COUPLING_F = 5e-12
PORT_OHM = 50.0



def filter_stub(in_phase_gain: float, quadrature_gain: float) -> str:
    """Return a filter that sends the differential input to I and Q with real gains."""
    return "\n".join([
        f".subckt polyphase {' '.join(FILTER_PORTS)}",
        "Rinput rfin_p rfin_n 100",
        f"Ei_p i_p vb rfin_p rfin_n {in_phase_gain / 2!r}",
        f"Ei_n i_n vb rfin_p rfin_n {-in_phase_gain / 2!r}",
        f"Eq_p q_p vb rfin_p rfin_n {quadrature_gain / 2!r}",
        f"Eq_n q_n vb rfin_p rfin_n {-quadrature_gain / 2!r}",
        ".ends polyphase",
    ])


def vga_stub(transconductance: float, nodes: dict, cubic: float = 0.0, ports: list = VGA_PORTS) -> str:
    """Return a VGA whose outputs sink a current of its input while quad_p sits over dump.

    Its tails and inner nodes are held at the voltages given, so that the bench's
    device voltages are known.
    """
    drive = "(v(in_p) - v(in_n))"
    current = f"({transconductance!r} * {drive} + {cubic!r} * {drive} * {drive} * {drive})"
    return "\n".join([
        f".subckt gilbert_vga {' '.join(ports)}",
        f"Vtail_p tail_p gnd {nodes['tail_p']!r}",
        f"Vtail_n tail_n gnd {nodes['tail_n']!r}",
        f"Vcollector_p collector_p gnd {nodes['collector_p']!r}",
        f"Vcollector_n collector_n gnd {nodes['collector_n']!r}",
        f"Vdump_node dump_node gnd {nodes['dump_node']!r}",
        f"Bsignal_p out_p gnd I = {current} / 2 * (v(quad_p) > v(dump) ? 1 : 0)",
        f"Bsignal_n out_n gnd I = -{current} / 2 * (v(quad_p) > v(dump) ? 1 : 0)",
        ".ends gilbert_vga",
    ])


NODES = {"tail_p": 0.85, "tail_n": 0.85, "collector_p": 1.75, "collector_n": 1.75, "dump_node": 2.25}


def run_core(tmp_path: Path, stubs: str) -> tuple[dict, str]:
    """Run the core bench with stub cells and return every printed figure."""
    deck = "* Core bench with stub cells\n" + simulate.model_lines() + "\n" + stubs + "\n" + CORE.read_text()
    print(f"bench: running ngspice in {tmp_path}")
    simulate.run(deck, tmp_path, timeout=60)
    output = (tmp_path / "run.out").read_text()
    printed = {}
    for name, value in FIGURE_LINE.findall(output):
        printed.setdefault(name, []).append(float(value))
    print(f"bench: {printed}")
    return printed, output


def expected_s21_db(filter_gain: float, transconductance: float) -> float:
    """Return the bench's S21 at r = 0.9 by hand."""
    # Half the 1 V EMF reaches the matched filter input; each side takes half the current
    drive = 0.5 * filter_gain
    port = PORT_OHM + 1 / (1j * OMEGA * COUPLING_F)
    side = 1 / (1 / LOAD_OHM + 1 / BLEED_OHM + 1j * OMEGA * BLEED_F + 1 / port)
    output = transconductance * drive * side
    port_voltage = output * PORT_OHM / port
    return 20 * math.log10(2 * abs(port_voltage)) + 20 * math.log10(0.9)


def test_bench_prints_each_state():
    control = CORE.read_text().split(".control")[1]
    printed = re.findall(r"^print\s+(\w+)\s*$", control, re.M)
    assert printed == ["s21_full_db", "s21_db"] * 2


@pytest.mark.parametrize("gains", [(1.0, 0.5), (0.5, 1.0)])
def test_s21_of_each_state_by_hand(tmp_path, gains):
    printed, output = run_core(tmp_path, filter_stub(*gains) + "\n" + vga_stub(0.04, NODES))
    expected = [expected_s21_db(gain, 0.04) for gain in gains]
    assert printed["s21_db"] == pytest.approx(expected, abs=0.01), output
    assert [full - scaled for full, scaled in zip(printed["s21_full_db"], printed["s21_db"])] == pytest.approx([0.9151] * 2, abs=1e-3)


def test_missing_port_gives_no_figures(tmp_path):
    stubs = filter_stub(1.0, 1.0) + "\n" + vga_stub(0.04, NODES, ports=[port for port in VGA_PORTS if port != "cascode"])
    with pytest.raises(simulate.SimulationError):
        run_core(tmp_path, stubs)
    assert "s21_db =" not in (tmp_path / "run.out").read_text()


# Drive the two-tone bench through a known cubic
def test_iip3_bench_reads_a_known_cubic(tmp_path):
    transconductance, cubic, filter_gain = 0.04, -0.4, 0.5
    deck = "* Two-tone bench with stub cells\n" + simulate.model_lines() + "\n" + filter_stub(filter_gain, filter_gain) + "\n" + vga_stub(transconductance, NODES, cubic) + "\n"
    deck += IIP3.read_text().replace(".endc", "let points = length(output)\nprint points\n.endc")
    print(f"bench: running the two-tone deck in {tmp_path}")
    simulate.run(deck, tmp_path, timeout=300)
    result = subprocess.run(
        [str(ROOT / ".venv" / "bin" / "python"), str(POST), "--input-dbm", "-20", "--data", "two_tone.txt", "--folder", str(tmp_path)],
        capture_output=True, text=True, timeout=60,
    )
    print(result.stdout + result.stderr)
    measured = float(re.search(r"^iip3_dbm = (\S+)$", result.stdout, re.M).group(1))
    # Refer the stub's intercept back through the filter gain to the matched input
    amplitude = math.sqrt(4 / 3 * abs(transconductance / cubic)) / filter_gain
    expected = 10 * math.log10(amplitude**2 / (2 * 100) / 1e-3)
    print(f"IIP3 closed form {expected:.2f} dBm, bench {measured:.2f} dBm")
    assert measured == pytest.approx(expected, abs=0.1)


def test_iip3_bench_drives_minus_20_dbm_per_tone():
    text = IIP3.read_text()
    tones = re.findall(r"^Vtone\d_[pn] \S+ \S+ sin\(0 (\S+) (\S+)\)$", text, re.M)
    assert sorted({frequency for _, frequency in tones}) == ["5.45g", "5.55g"]
    amplitudes = {abs(float(value.rstrip("m")) * 1e-3) for value, _ in tones}
    # Each side carries half the EMF, whose half again is the matched amplitude
    (amplitude,) = amplitudes
    assert 10 * math.log10(amplitude**2 / (2 * 100) / 1e-3) == pytest.approx(-20, abs=0.01)
    assert "tran 2p 28n 8n 2p" in text and "wrdata two_tone.txt output" in text
