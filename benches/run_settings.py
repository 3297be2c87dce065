"""Shared parts of the command benches."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

from vilma import simulate


class BenchError(ValueError):
    """An input that cannot give a reading."""


@dataclass(frozen=True)
class Settings:
    """What sign-off sets for one run."""

    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    seed: str


def one_line(text: str) -> str:
    return " ".join(str(text).split())


def read_settings(corner_required: bool = True) -> Settings:
    """Read what sign-off sets for the run; a bench that reads a record by corner needs the corner."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"] + (["SIGNOFF_CORNER"] if corner_required else [])
    values = {}
    for name in names:
        value = os.environ.get(name, "").strip()
        if not value:
            raise BenchError(f"{name} is not set")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD is not a positive supply: {vdd}")
    return Settings(
        folder=Path(values["SIGNOFF_DIR"]).resolve(),
        header=Path(values["SIGNOFF_HEADER"]).resolve(),
        netlist=Path(values["SIGNOFF_NETLIST"]).resolve(),
        corner=values.get("SIGNOFF_CORNER") or os.environ.get("SIGNOFF_CORNER", "unnamed"),
        vdd=vdd,
        seed=os.environ.get("SIGNOFF_SEED", ""),
    )


def reading(printed: dict, name: str) -> float:
    """Return one printed value, which must be finite."""
    if name not in printed:
        raise simulate.SimulationError(f"the bench printed no {name}")
    value = printed[name]
    if not math.isfinite(value):
        raise simulate.SimulationError(f"the bench printed {name} as {value}")
    return value
