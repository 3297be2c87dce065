"""Polyphase bench measurements."""

import math
import re
from pathlib import Path

import pytest

from vilma import simulate

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "polyphase_ac.sp"
PORTS = ["rfin_p", "rfin_n", "vb", "i_p", "i_n", "q_p", "q_n", "gnd"]
FIGURES = ["loss_db", "iq_amplitude_db", "iq_phase_deg"]

# Band and stub reference frequency
LOW_HZ = 5.0e9
HIGH_HZ = 6.0e9
REFERENCE_HZ = 5.5e9

# Tolerances
DB_TOLERANCE = 0.01
DEGREE_TOLERANCE = 0.05

# Set the quadrature branch so that transconductance times reactance is 1 at 5.5 GHz
TRANSCONDUCTANCE_S = 1e-3
OMEGA = 2 * math.pi * REFERENCE_HZ
INDUCTANCE_H = 1 / (TRANSCONDUCTANCE_S * OMEGA)
CAPACITANCE_F = TRANSCONDUCTANCE_S / OMEGA
RESISTANCE_OHM = 1 / TRANSCONDUCTANCE_S

# Set a parallel R and L to lead by 80 degrees at 5.5 GHz
WRAP_INDUCTANCE_H = RESISTANCE_OHM * math.tan(math.radians(10)) / OMEGA


def db(ratio: float) -> float:
    return 20 * math.log10(ratio)


def stub(in_phase_gain: float, quadrature_gain: float, element: str, ports: list[str] = PORTS) -> str:
    """Return an ideal polyphase subcircuit with known I and Q.

    The 100 ohm input takes 0.5 V across it from the bench. I is the
    input times twice in_phase_gain, so a gain of 0.25 gives I = 0.25 V.
    Q comes from a transconductor into the element, buffered the same way,
    so Q = +j 0.25 f/5.5 GHz with an inductor, -j 0.25 (5.5 GHz/f) with a
    capacitor and 0.25 in phase with a resistor, for a gain of 0.25.
    """
    branch = {
        "inductor": f"Lquadrature quadrature gnd {INDUCTANCE_H!r}",
        # Hold the capacitor's node with 1 GOhm in DC, since KLU finds no operating point for a floating node
        "capacitor": f"Cquadrature quadrature gnd {CAPACITANCE_F!r}\nRquadrature_dc quadrature gnd 1e9",
        "resistor": f"Rquadrature quadrature gnd {RESISTANCE_OHM!r}",
        "resistor_inductor": (
            f"Rquadrature quadrature gnd {RESISTANCE_OHM!r}\n"
            f"Lquadrature quadrature gnd {WRAP_INDUCTANCE_H!r}"
        ),
    }[element]
    return "\n".join([
        f".subckt polyphase {' '.join(ports)}",
        "Rinput rfin_p rfin_n 100",
        f"Ei_p i_p gnd rfin_p rfin_n {in_phase_gain!r}",
        f"Ei_n i_n gnd rfin_n rfin_p {in_phase_gain!r}",
        f"Gquadrature gnd quadrature rfin_p rfin_n {TRANSCONDUCTANCE_S!r}",
        branch,
        f"Eq_p q_p gnd quadrature gnd {quadrature_gain!r}",
        f"Eq_n q_n gnd gnd quadrature {quadrature_gain!r}",
        ".ends polyphase",
        "",
    ])


def run_bench(tmp_path: Path, subcircuit: str) -> tuple[dict, str]:
    """Run the whole bench with a stub filter and return its figures and output."""
    # Put the stub ahead of the bench, which ends the deck with .end
    deck = "* Polyphase bench with an ideal stub filter\n" + subcircuit + BENCH.read_text()
    print(f"bench: running ngspice in {tmp_path}")
    figures = simulate.run(deck, tmp_path, timeout=60)
    print(f"bench: {figures}")
    return figures, (tmp_path / "run.out").read_text()


def expect(figures: dict, output: str, loss_db: float, amplitude_db: float, phase_deg: float):
    """Compare the bench figures with the hand calculation."""
    assert set(FIGURES) <= set(figures), output
    assert figures["loss_db"] == pytest.approx(loss_db, abs=DB_TOLERANCE)
    assert figures["iq_amplitude_db"] == pytest.approx(amplitude_db, abs=DB_TOLERANCE)
    assert figures["iq_phase_deg"] == pytest.approx(phase_deg, abs=DEGREE_TOLERANCE)


def test_bench_prints_the_figures():
    text = BENCH.read_text()
    control = text[text.index(".control"):text.index(".endc")]
    printed = re.findall(r"^print\s+(\w+)\s*$", control, flags=re.MULTILINE)
    assert printed == FIGURES
    # Check the filter instance and its eight nodes
    instance = re.search(r"^Xdut\s+(.*)$", text, flags=re.MULTILINE | re.IGNORECASE)
    assert instance is not None
    nodes = instance.group(1).split()
    assert nodes == PORTS[:-1] + ["0", "polyphase"]


def test_quadrature_leading_by_90_degrees(tmp_path):
    figures, output = run_bench(tmp_path, stub(0.25, 0.25, "inductor"))
    # Expect Q over I of +j f/5.5 GHz, worst at 5 GHz
    worst = max(abs(db(LOW_HZ / REFERENCE_HZ)), abs(db(HIGH_HZ / REFERENCE_HZ)))
    assert worst == pytest.approx(db(REFERENCE_HZ / LOW_HZ))
    expect(figures, output, loss_db=-db(0.5) + db(REFERENCE_HZ / LOW_HZ), amplitude_db=worst, phase_deg=0.0)


def test_quadrature_lagging_by_90_degrees(tmp_path):
    figures, output = run_bench(tmp_path, stub(0.25, 0.25, "capacitor"))
    # Expect Q over I of -j 5.5 GHz/f, a phase error of 180 degrees
    expect(figures, output, loss_db=-db(0.5) + db(HIGH_HZ / REFERENCE_HZ), amplitude_db=db(REFERENCE_HZ / LOW_HZ), phase_deg=180.0)


def test_quadrature_in_phase(tmp_path):
    figures, output = run_bench(tmp_path, stub(0.25, 0.25, "resistor"))
    expect(figures, output, loss_db=-db(0.5), amplitude_db=0.0, phase_deg=90.0)


def test_loss_follows_a_smaller_in_phase_output(tmp_path):
    figures, output = run_bench(tmp_path, stub(0.125, 0.25, "inductor"))
    # Expect I flat at 0.125 V and Q rising to 0.25 x 6/5.5 V at 6 GHz
    expect(figures, output, loss_db=-db(0.125 / 0.5), amplitude_db=db(2 * HIGH_HZ / REFERENCE_HZ), phase_deg=0.0)


def test_loss_follows_a_smaller_quadrature_output(tmp_path):
    figures, output = run_bench(tmp_path, stub(0.25, 0.125, "inductor"))
    # Expect Q to fall to 0.125 x 5/5.5 V at 5 GHz
    expect(figures, output, loss_db=-db(0.125 / 0.5) + db(REFERENCE_HZ / LOW_HZ), amplitude_db=db(2 * REFERENCE_HZ / LOW_HZ), phase_deg=0.0)


def test_missing_port_gives_no_figures(tmp_path):
    # Expect ngspice to refuse the deck before any figure
    with pytest.raises(simulate.SimulationError, match="failed"):
        run_bench(tmp_path, stub(0.25, 0.25, "inductor", ports=[port for port in PORTS if port != "q_n"]))
    output = (tmp_path / "run.out").read_text()
    assert not any(line.lstrip().startswith("loss_db") for line in output.splitlines()), output


def test_phase_error_wraps_into_a_half_turn(tmp_path):
    # Invert a lead of 80 degrees: Q sits 100 degrees behind I, an error of 170 after wrapping
    figures, output = run_bench(tmp_path, stub(0.25, -0.25, "resistor_inductor"))
    lead = 90 - math.degrees(math.atan(math.tan(math.radians(10)) * LOW_HZ / REFERENCE_HZ))
    assert figures["iq_phase_deg"] == pytest.approx(360 - (90 + 180 - lead), abs=DEGREE_TOLERANCE)
