"""Two-tone IIP3 post-script tests."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy
import pytest

from vilma import simulate

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "iip3_post.py"
FIGURE = re.compile(r"^iip3_dbm = (\S+)$", re.M)

# Bench record: two tones on the 50 MHz bins of 20 ns
RECORD_S = 20e-9
START_S = 2e-9
POINTS = 20001
TONES_HZ = (5.45e9, 5.55e9)
SOURCE_OHM = 100

# Limits in the script
SEPARATION_DB = 30.0
FLOOR_MARGIN_DB = 40.0

# Cubic and level of most cases, 30 dB under its IIP3
A1 = 2.0
A3 = -0.5
BACK_OFF_DB = 30.0
TOLERANCE_DB = 0.1


def dbm(amplitude: float) -> float:
    """Return the available power of a 100 ohm source whose matched voltage is the amplitude."""
    return 10 * math.log10(amplitude**2 / (2 * SOURCE_OHM) / 1e-3)


def amplitude(power_dbm: float) -> float:
    return math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (power_dbm / 10))


def closed_form_dbm(a1: float, a3: float) -> float:
    """Return the IIP3 of a memoryless cubic."""
    return dbm(math.sqrt(4 / 3 * abs(a1 / a3)))


def cubic_record(a1, a3, level, points=POINTS, extra_steps=0.0):
    """Return time, output and input of the cubic over 20 ns plus extra steps."""
    step = RECORD_S / (points - 1 - extra_steps)
    time = START_S + step * numpy.arange(points)
    tones = level * sum(numpy.sin(2 * math.pi * frequency * time) for frequency in TONES_HZ)
    return time, a1 * tones + a3 * tones**3, tones


def write_record(path: Path, time, *vectors, names=None, single_scale=False) -> Path:
    """Write a record as wrdata does, the time before every vector unless single_scale."""
    columns = [time, *vectors] if single_scale else [column for vector in vectors for column in (time, vector)]
    lines = [" " + " ".join(f"{name:<15}" for name in names)] if names else []
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(*arguments, environment=None) -> subprocess.CompletedProcess:
    """Run the script with the system python3 from the root, as sign-off does, and echo it."""
    command = ["python3", str(SCRIPT), *map(str, arguments)]
    print("running: " + " ".join([*(f"{name}={value}" for name, value in (environment or {}).items()), *command]))
    result = subprocess.run(
        command, cwd=ROOT, capture_output=True, text=True, timeout=60, env={**os.environ, **(environment or {})}
    )
    print(result.stdout + result.stderr, end="")
    return result


def figure(result: subprocess.CompletedProcess) -> float:
    assert result.returncode == 0, result.stderr
    values = FIGURE.findall(result.stdout)
    assert len(values) == 1, result.stdout
    return float(values[0])


def assert_refused(result: subprocess.CompletedProcess, says: str):
    """Check a non-zero exit with one line that names the reason, and no figure."""
    assert result.returncode != 0
    assert "iip3_dbm" not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert says in result.stderr


def cubic_case(tmp_path: Path, a1=A1, a3=A3, back_off_db=BACK_OFF_DB, **shape) -> tuple[Path, float, float]:
    """Write a cubic's record and return it with the input level and the closed form."""
    expected = closed_form_dbm(a1, a3)
    input_dbm = expected - back_off_db
    time, output, tones = cubic_record(a1, a3, amplitude(input_dbm), **shape)
    path = write_record(tmp_path / "two_tone.txt", time, output, tones)
    print(f"case: a1 {a1}, a3 {a3}, input {input_dbm:.3f} dBm, closed form {expected:.3f} dBm")
    return path, input_dbm, expected


# Place the input 25 to 30 dB under the IIP3: the products then sit 50 to 60 dB under the
# tones, so swapped lines move the figure by 50 dB and a doubled amplitude by 3 dB or more,
# while the compression of the tones moves it by 0.05 dB at most.
@pytest.mark.parametrize("a1, a3, back_off_db", [(2.0, -0.5, 30.0), (1.0, 0.05, 25.0)])
def test_closed_form(tmp_path, a1, a3, back_off_db):
    path, input_dbm, expected = cubic_case(tmp_path, a1, a3, back_off_db)
    value = figure(run_script("--input-dbm", input_dbm, "--data", path))
    print(f"closed form: {value:.3f} dBm read, {expected:.3f} dBm expected")
    assert abs(value - expected) < TOLERANCE_DB


def test_vector_by_name(tmp_path):
    expected = closed_form_dbm(A1, A3)
    input_dbm = expected - BACK_OFF_DB
    time, output, tones = cubic_record(A1, A3, amplitude(input_dbm))
    # Put the output second, in the single-scale layout with names
    write_record(tmp_path / "named.txt", time, tones, output, names=["time", "v(in)", "v(out)"], single_scale=True)
    value = figure(run_script("--input-dbm", input_dbm, "--folder", tmp_path, "--data", "named.txt", "--vector", "v(out)"))
    print(f"by name: {value:.3f} dBm read, {expected:.3f} dBm expected")
    assert abs(value - expected) < TOLERANCE_DB
    # Read the first vector, the input, whose only products come from the rounding of its digits
    assert_refused(run_script("--input-dbm", input_dbm, "--folder", tmp_path, "--data", "named.txt"), "floor")


DECK = """\
* Two-tone cubic for the IIP3 post script
Vtone_low in middle sin(0 {level!r} 5.45g)
Vtone_high middle 0 sin(0 {level!r} 5.55g)
* Cube by products, because ngspice's ^ takes the magnitude of a negative base
Bcubic out 0 V = {a1!r}*v(in) + {a3!r}*v(in)*v(in)*v(in)
Rload out 0 1k
.control
tran 1p 22n 2n 1p
linearize v(out) v(in)
wrdata two_tone.txt v(out) v(in)
let points = length(v(out))
print points
.endc
.end
"""


def test_ngspice_record(tmp_path):
    expected = closed_form_dbm(A1, A3)
    input_dbm = expected - BACK_OFF_DB
    # Run ngspice through the project's driver, one thread
    print(f"ngspice: running the two-tone deck in {tmp_path}")
    printed = simulate.run(DECK.format(level=amplitude(input_dbm), a1=A1, a3=A3), tmp_path, timeout=120)
    assert printed["points"] > 10000
    rows = (tmp_path / "two_tone.txt").read_text().splitlines()
    print(f"ngspice: {len(rows)} rows of {len(rows[0].split())} columns")
    # Read it as sign-off does, from the run folder
    value = figure(run_script("--input-dbm", input_dbm, "--data", "two_tone.txt", environment={"SIGNOFF_DIR": str(tmp_path)}))
    print(f"ngspice: {value:.3f} dBm read, {expected:.3f} dBm expected")
    assert abs(value - expected) < TOLERANCE_DB


def garbled(path: Path):
    lines = path.read_text().splitlines()
    lines[100] = " 2.10000000e-09  1.2e-0x"
    path.write_text("\n".join(lines) + "\n")


def uneven(path: Path):
    _, output, tones = cubic_record(A1, A3, amplitude(closed_form_dbm(A1, A3) - BACK_OFF_DB))
    # Keep the ends and stretch the middle by up to 40 steps, as a run without linearize would
    share = numpy.linspace(0, 1, POINTS)
    time = START_S + RECORD_S * (share + 0.002 * numpy.sin(2 * math.pi * share))
    write_record(path, time, output, tones)


@pytest.mark.parametrize("name, make, case, says", [
    ("missing", lambda path: path.unlink(), {}, "no data file"),
    ("empty", lambda path: path.write_text(""), {}, "holds no data"),
    ("garbled", garbled, {}, "line 101 is not numeric"),
    ("10 ns", None, {"points": 10001, "extra_steps": -10000}, "not 20 ns"),
    ("uneven", uneven, {}, "not uniform"),
    ("linear", None, {"a3": 0.0}, "floor"),
    ("overdriven", None, {"back_off_db": 5.0}, "small-signal"),
])
def test_refused(tmp_path, name, make, case, says):
    # Drive the linear case at the cubic's level
    shape = {key: value for key, value in case.items() if key in ("points", "extra_steps")}
    input_dbm = closed_form_dbm(A1, A3) - case.get("back_off_db", BACK_OFF_DB)
    time, output, tones = cubic_record(A1, case.get("a3", A3), amplitude(input_dbm), **shape)
    path = write_record(tmp_path / "two_tone.txt", time, output, tones)
    if make:
        make(path)
    print(f"refused: {name}")
    assert_refused(run_script("--input-dbm", input_dbm, "--data", path), says)


def separation_case(tmp_path: Path, separation_db: float) -> tuple[Path, float, float]:
    """Write a compressing cubic whose products sit the given depth under its tones."""
    # Solve (1 - 3u)/u for u, the input power over the IIP3 power
    ratio = 10 ** (separation_db / 20)
    fraction = 1 / (ratio + 3)
    level = math.sqrt(4 * A1 * fraction / (3 * abs(A3)))
    time, output, tones = cubic_record(A1, A3, level)
    path = write_record(tmp_path / "two_tone.txt", time, output, tones)
    input_dbm = dbm(level)
    return path, input_dbm, input_dbm + separation_db / 2


def floor_case(tmp_path: Path, margin_db: float) -> tuple[Path, float, float]:
    """Write the cubic with a line at 5.5 GHz, a floor bin, the margin under the products."""
    expected = closed_form_dbm(A1, A3)
    level = amplitude(expected - BACK_OFF_DB)
    time, output, tones = cubic_record(A1, A3, level)
    product = 0.75 * abs(A3) * level**3
    output = output + product * 10 ** (-margin_db / 20) * numpy.sin(2 * math.pi * 5.5e9 * time + 0.3)
    path = write_record(tmp_path / "two_tone.txt", time, output, tones)
    return path, dbm(level), expected


def nudged_case(tmp_path: Path, steps: float) -> tuple[Path, float, float]:
    """Write the cubic with one point moved by a fraction of a step."""
    path, input_dbm, expected = cubic_case(tmp_path)
    time, output, tones = numpy.loadtxt(path, usecols=(0, 1, 3), unpack=True)
    time[POINTS // 2] += steps * RECORD_S / (POINTS - 1)
    write_record(path, time, output, tones)
    return path, input_dbm, expected


@pytest.mark.parametrize("name, make, says", [
    ("1.1 steps long", lambda folder: cubic_case(folder, extra_steps=1.1), "not 20 ns"),
    ("0.9 steps long", lambda folder: cubic_case(folder, extra_steps=0.9), None),
    ("1.1 steps short", lambda folder: cubic_case(folder, extra_steps=-1.1), "not 20 ns"),
    ("0.9 steps short", lambda folder: cubic_case(folder, extra_steps=-0.9), None),
    ("one point 0.011 steps off", lambda folder: nudged_case(folder, 0.011), "not uniform"),
    ("one point 0.009 steps off", lambda folder: nudged_case(folder, 0.009), None),
    ("7.99 points per period", lambda folder: cubic_case(folder, points=904), "points per period"),
    ("8 points per period", lambda folder: cubic_case(folder, points=905), None),
    ("floor 39.9 dB under", lambda folder: floor_case(folder, FLOOR_MARGIN_DB - 0.1), "floor"),
    ("floor 40.1 dB under", lambda folder: floor_case(folder, FLOOR_MARGIN_DB + 0.1), None),
    ("separation 29.9 dB", lambda folder: separation_case(folder, SEPARATION_DB - 0.1), "small-signal"),
    ("separation 30.1 dB", lambda folder: separation_case(folder, SEPARATION_DB + 0.1), None),
])
def test_limits(tmp_path, name, make, says):
    path, input_dbm, expected = make(tmp_path)
    print(f"limit: {name}, expected to {'fail' if says else 'pass'}")
    result = run_script("--input-dbm", input_dbm, "--data", path)
    if says:
        assert_refused(result, says)
    else:
        value = figure(result)
        print(f"limit: {value:.3f} dBm read, {expected:.3f} dBm expected")
        assert abs(value - expected) < TOLERANCE_DB
