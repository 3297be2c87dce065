"""ngspice runs for checks outside sign-off."""

import re
import shutil
import subprocess
from pathlib import Path

from spicelib import RawRead
from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from vilma import kit

# Figure lines as ngspice prints them
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# Name the run files; spicelib names the log, raw and console files after the deck
DECK = "deck.sp"
LOG = "deck.log"
RAW = "deck.raw"
CONSOLE = "deck.exe.log"
OUTPUT = "run.out"

# ngspice sets its OpenMP thread count from num_threads (2 when unset) at every circuit setup,
# which overrides OMP_NUM_THREADS, so the start-up file holds it to one thread.
ONE_THREAD = "\n* Hold the device models to one thread\nset num_threads=1\n"

# Solve every run with KLU, which is several times faster than ngspice's default solver on the extracted
# cells. The kit's start-up file leaves KLU off because it "does not work correctly for every simulation",
# so tests/test_solver.py compares one point of each bench with the default solver.
# Raise KLU's pivot tolerance from 1e-3 to 0.01. At 1e-3 the bias sizing's fast_hot sweep finds no
# operating point and the extracted two-tone bench runs for more than 20 minutes; at 0.1 the extracted
# control cell and the bias cell's off-state start-up find none.
KLU_PIVOT = 0.01
KLU_OPTION = f".options klu pivrel={KLU_PIVOT:g}"
SPARSE_OPTION = ".options sparse"

# Solver lines that ngspice prints at each analysis
SOLVER = re.compile(r"^Using (.+?) as Direct Linear Solver", re.M)
KLU_NAME = "KLU"


class SimulationError(RuntimeError):
    """An ngspice run failed or printed nothing usable."""


def model_lines(res: str = "typ", cap: str = "typ", hbt: str = "typ", temp: float = 27.0) -> str:
    """Return the kit's corner libraries for one corner."""
    models = kit.models_dir()
    return "\n".join(
        [
            f".lib {models / 'cornerRES.lib'} res_{res}",
            f".lib {models / 'cornerCAP.lib'} cap_{cap}",
            f".lib {models / 'cornerHBT.lib'} hbt_{hbt}",
            f".temp {temp}",
        ]
    )


def run(deck: str, folder: Path, timeout: float = 300.0, klu: bool = True) -> dict[str, float]:
    """Run a deck in batch mode in its own folder through spicelib and return the figures it prints.

    spicelib starts ngspice with -b -o deck.log -r deck.raw, so the printed figures are read from the log.
    With a raw file set, ngspice ignores .print and .measure cards: decks print from their .control section.
    The run solves with KLU; klu=False asks for ngspice's default solver, for the comparison tests only.
    A KLU run that ngspice cannot finish is run once more with the default solver, and the run says so,
    because KLU finds no operating point in some decks where the default solver does.
    """
    if not klu:
        return _run_once(deck, folder, timeout, False)
    try:
        return _run_once(deck, folder, timeout, True)
    except SolverError as error:
        print(f"simulate: KLU failed ({error}); repeating the run with the default solver")
        return _run_once(deck, folder, timeout, False)


class SolverError(SimulationError):
    """An ngspice run that stopped on an error of the analysis."""


def _run_once(deck: str, folder: Path, timeout: float, klu: bool) -> dict[str, float]:
    """Run a deck once with one solver."""
    # Resolve the folder, because ngspice runs inside it and takes the deck's path as given
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    # Copy the kit's start-up file so that its compiled device models load
    startup = (kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(startup + ONE_THREAD)
    (folder / DECK).write_text(with_solver(deck, klu))
    # Remove the files of an earlier run
    for name in (LOG, RAW, CONSOLE, OUTPUT):
        (folder / name).unlink(missing_ok=True)
    # Set the kit and one OpenMP thread for the run
    environment = {"PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.pdk_root().parent), "OMP_NUM_THREADS": "1"}
    simulator = _simulator(ngspice, environment)
    try:
        code = simulator.run(folder / DECK, timeout=timeout, cwd=folder, exe_log=True)
    except subprocess.TimeoutExpired as error:
        _collect(folder)
        raise SimulationError(f"ngspice did not finish within {timeout:.0f} s in {folder}") from error
    except SpiceSimulatorError as error:
        raise SimulationError(f"spicelib could not start ngspice: {error}") from error
    output = _collect(folder)
    if code != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise SolverError(f"ngspice failed in {folder}: {_first_error(output)}")
    _check_solver(output, klu, folder)
    figures = {}
    log = folder / LOG
    for line in (log.read_text(errors="replace") if log.exists() else "").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SimulationError(f"ngspice printed no figure in {folder}")
    return figures


def with_solver(deck: str, klu: bool = True) -> str:
    """Return the deck with its solver option as the last card before .end.

    ngspice takes the last option card that it reads, so the line overrides a solver that an included
    sign-off header sets.
    """
    option = KLU_OPTION if klu else SPARSE_OPTION
    words = "Solve with KLU" if klu else "Solve with the default solver"
    lines = deck.rstrip("\n").split("\n")
    end = max((index for index, line in enumerate(lines) if line.strip().lower() == ".end"), default=len(lines))
    return "\n".join(lines[:end] + [f"* {words}", option] + lines[end:]) + "\n"


def vectors(folder: Path) -> RawRead:
    """Return the vectors that a run's analysis cards wrote to its raw file."""
    raw = Path(folder) / RAW
    # Expect no raw file from a deck that runs only from .control; ngspice deletes it when no analysis card ran
    if not raw.exists():
        raise SimulationError(f"the run in {folder} wrote no raw file")
    return RawRead(raw, traces_to_read="*", dialect="ngspice", verbose=False)


def _simulator(ngspice: str, environment: dict[str, str]) -> type[NGspiceSimulator]:
    """Return spicelib's ngspice simulator bound to one executable and one environment."""
    loader = shutil.which("env")
    if loader is None:
        raise SimulationError("env is not on PATH")

    # Start ngspice through env, which spicelib takes as a loader as it takes wine,
    # because spicelib's run passes no environment of its own.
    command = [loader, *(f"{name}={value}" for name, value in environment.items()), ngspice]

    class KitNgspice(NGspiceSimulator):
        spice_exe = command
        process_name = "ngspice"

    # Drop spicelib's default compatibility mode (kiltpsa); the kit's models and the decks expect none
    KitNgspice.set_compatibility_mode(None)
    return KitNgspice


def _collect(folder: Path) -> str:
    """Join the run's console output and log into run.out and return them."""
    parts = [(folder / name).read_text(errors="replace") for name in (CONSOLE, LOG) if (folder / name).exists()]
    output = "".join(parts)
    (folder / OUTPUT).write_text(output)
    return output


def _check_solver(output: str, klu: bool, folder: Path):
    """Refuse a run in which any analysis used another solver than the one asked for."""
    used = set(SOLVER.findall(output))
    if not used:
        raise SimulationError(f"ngspice named no linear solver in {folder}")
    stray = used - {KLU_NAME} if klu else used & {KLU_NAME}
    if stray:
        asked = KLU_NAME if klu else "the default solver"
        raise SimulationError(f"ngspice used {', '.join(sorted(stray))} where {asked} was asked in {folder}")


def _first_error(output: str) -> str:
    for line in output.splitlines():
        if "error" in line.lower():
            return line.strip()
    return output.strip().splitlines()[-1] if output.strip() else "no output"
