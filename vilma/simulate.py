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


def run(deck: str, folder: Path, timeout: float = 300.0) -> dict[str, float]:
    """Run a deck in batch mode in its own folder through spicelib and return the figures it prints.

    spicelib starts ngspice with -b -o deck.log -r deck.raw, so the printed figures are read from the log.
    With a raw file set, ngspice ignores .print and .measure cards: decks print from their .control section.
    """
    # Resolve the folder, because ngspice runs inside it and takes the deck's path as given
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    # Copy the kit's start-up file so that its compiled device models load
    startup = (kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(startup + ONE_THREAD)
    (folder / DECK).write_text(deck)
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
        raise SimulationError(f"ngspice failed in {folder}: {_first_error(output)}")
    figures = {}
    log = folder / LOG
    for line in (log.read_text(errors="replace") if log.exists() else "").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SimulationError(f"ngspice printed no figure in {folder}")
    return figures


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


def _first_error(output: str) -> str:
    for line in output.splitlines():
        if "error" in line.lower():
            return line.strip()
    return output.strip().splitlines()[-1] if output.strip() else "no output"
