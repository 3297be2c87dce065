"""ngspice runs for checks outside sign-off."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from vilma import kit

# Figure lines as ngspice prints them
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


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
    """Run a deck in batch mode in its own folder and return the figures it prints."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    # Copy the kit's start-up file so that its compiled device models load
    shutil.copy(kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    # Keep each run on one thread
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.pdk_root().parent), "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout, env=environment
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice did not finish within {timeout:.0f} s") from error
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise SimulationError(f"ngspice failed in {folder}: {_first_error(output)}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SimulationError(f"ngspice printed no figure in {folder}")
    return figures


def _first_error(output: str) -> str:
    for line in output.splitlines():
        if "error" in line.lower():
            return line.strip()
    return output.strip().splitlines()[-1] if output.strip() else "no output"
