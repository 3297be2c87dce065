"""SG13G2 device values read from the kit."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Reference temperature of the kit's models
NOMINAL_TEMPERATURE_C = 27.0

# rppd model constants (resistors_mod.lib, subcircuit rppd)
RPPD_WIDTH_OFFSET_M = 0.006e-6
RPPD_HEAD_RESISTANCE_OHM_M = 35e-6
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_HEAD_TC1 = -950e-6

# cmim model constants (capacitors_mod.lib, model cmim_core)
CMIM_PERIMETER_F_PER_UM = 40e-18
CMIM_SERIES_OHM = 0.055

# npn13G2 VBIC constants for Nx = 4 (sg13g2_hbt_mod.lib, model npn13G2_NX_vbic);
# the model scales currents with Nx/4 and resistances with 4/Nx
NPN_SATURATION_A = 4.81e-17
NPN_EMISSION = 1.018
NPN_KNEE_A = 0.009
NPN_EMITTER_OHM = 7.13
NPN_EMITTER_TEMPERATURE_EXPONENT = -0.42
NPN_SATURATION_TEMPERATURE_EXPONENT = 2.30
NPN_ACTIVATION_EV = 1.056
NPN_THERMAL_OHM = 3.26e3
NPN_THERMAL_EXPONENT = 0.9

# Corner factors of cornerHBT.lib that the sizing reads
HBT_FACTORS = ("vbic_is", "vbic_re")


class KitError(ValueError):
    """A kit file is missing or cannot be read."""


@dataclass(frozen=True)
class Corner:
    """One corner of the specification table."""

    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str


@dataclass(frozen=True)
class PassiveCorner:
    """Sheet resistance and MIM area capacitance at one corner."""

    name: str
    rppd_sheet_ohm: float
    cmim_area_f_per_um2: float
    temp: float


def pdk_root() -> Path:
    """Return the kit folder, failing when PDK_ROOT is not set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under {root}")
    return path


def models_dir() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def _library_sections(path: Path) -> dict[str, str]:
    # Split a corner file into its .LIB sections
    if not path.is_file():
        raise KitError(f"kit file not found: {path}")
    text = path.read_text()
    sections = {}
    for match in re.finditer(r"^\.LIB\s+(\S+)\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I):
        sections[match.group(1).lower()] = match.group(2)
    if not sections:
        raise KitError(f"no .LIB sections in {path}")
    return sections


def _parameter(section: str, name: str, where: str) -> float:
    # Evaluate a '.param NAME = A*B' line of plain numbers
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*([0-9eE.+\-*]+)\s*$", section, re.M)
    if not match:
        raise KitError(f"parameter {name} not found in {where}")
    value = 1.0
    for factor in match.group(1).split("*"):
        try:
            value *= float(factor)
        except ValueError as error:
            raise KitError(f"parameter {name} in {where} is not a number: {match.group(1)}") from error
    return value


def passive_values(res: str, cap: str, directory: Path | None = None) -> tuple[float, float]:
    """Return rppd sheet resistance and cmim area capacitance for a res and cap corner."""
    directory = directory or models_dir()
    res_sections = _library_sections(directory / "cornerRES.lib")
    cap_sections = _library_sections(directory / "cornerCAP.lib")
    res_key = f"res_{res}".lower()
    cap_key = f"cap_{cap}".lower()
    if res_key not in res_sections:
        raise KitError(f"resistor corner {res} not in cornerRES.lib")
    if cap_key not in cap_sections:
        raise KitError(f"capacitor corner {cap} not in cornerCAP.lib")
    sheet = _parameter(res_sections[res_key], "rsh_rppd", f"cornerRES.lib {res_key}")
    area = _parameter(cap_sections[cap_key], "cap_carea", f"cornerCAP.lib {cap_key}")
    return sheet, area


def hbt_factors(hbt: str, directory: Path | None = None) -> dict[str, float]:
    """Return the VBIC corner factors of an hbt corner."""
    directory = directory or models_dir()
    sections = _library_sections(directory / "cornerHBT.lib")
    key = f"hbt_{hbt}".lower()
    if key not in sections:
        raise KitError(f"hbt corner {hbt} not in cornerHBT.lib")
    return {name: _parameter(sections[key], name, f"cornerHBT.lib {key}") for name in HBT_FACTORS}


def load_corners(limits_path: Path) -> list[Corner]:
    """Read the corners of the specification table."""
    path = Path(limits_path)
    if not path.is_file():
        raise KitError(f"limits file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not valid TOML: {error}") from error
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(
                Corner(
                    name=str(entry["name"]),
                    process=str(entry["process"]),
                    vdd=float(entry["vdd"]),
                    temp=float(entry["temp"]),
                    res=str(entry.get("res", "typ")),
                    cap=str(entry.get("cap", "typ")),
                    hbt=str(entry.get("hbt", "typ")),
                )
            )
        except KeyError as error:
            raise KitError(f"{path}: a corner has no {error.args[0]}") from error
    if not corners:
        raise KitError(f"{path}: no [[corner]] entries")
    return corners


def passive_corners(limits_path: Path, directory: Path | None = None) -> list[PassiveCorner]:
    """Return the passive values of every corner of the specification table."""
    result = []
    for corner in load_corners(limits_path):
        sheet, area = passive_values(corner.res, corner.cap, directory)
        result.append(PassiveCorner(corner.name, sheet, area, corner.temp))
    return result


def rppd_resistance(width_m: float, length_m: float, sheet_ohm: float, temp_c: float) -> float:
    """Return the resistance of a straight rppd as the kit's model computes it."""
    delta = temp_c - NOMINAL_TEMPERATURE_C
    body = sheet_ohm * length_m / (width_m + RPPD_WIDTH_OFFSET_M)
    body *= 1 + RPPD_TC1 * delta + RPPD_TC2 * delta * delta
    heads = 2 * RPPD_HEAD_RESISTANCE_OHM_M / width_m * (1 + RPPD_HEAD_TC1 * delta)
    return body + heads


def rppd_length(resistance_ohm: float, width_m: float, sheet_ohm: float) -> float:
    """Return the rppd length that gives a resistance at the nominal temperature."""
    heads = 2 * RPPD_HEAD_RESISTANCE_OHM_M / width_m
    if resistance_ohm <= heads:
        raise ValueError(f"{resistance_ohm:.1f} ohm is below the {heads:.1f} ohm of the rppd heads")
    return (resistance_ohm - heads) * (width_m + RPPD_WIDTH_OFFSET_M) / sheet_ohm


def cmim_capacitance(width_m: float, length_m: float, area_f_per_um2: float) -> float:
    """Return the capacitance of a cmim as the kit's model computes it."""
    width_um = width_m * 1e6
    length_um = length_m * 1e6
    return area_f_per_um2 * width_um * length_um + CMIM_PERIMETER_F_PER_UM * 2 * (width_um + length_um)


def cmim_side(capacitance_f: float, area_f_per_um2: float) -> float:
    """Return the side of a square cmim that gives a capacitance."""
    # Solve a*s^2 + 4*p*s - C = 0 for the side s in um
    a = area_f_per_um2
    p = CMIM_PERIMETER_F_PER_UM
    side_um = (-4 * p + (16 * p * p + 4 * a * capacitance_f) ** 0.5) / (2 * a)
    return side_um * 1e-6
