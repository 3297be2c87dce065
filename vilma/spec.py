"""Phase-shifter specification loader."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PATH = Path("specs/c_band.toml")

# Accepted units and their scale to SI, per kind of quantity
UNITS = {
    "frequency": {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9},
    "voltage": {"V": 1.0, "mV": 1e-3},
    "current": {"A": 1.0, "mA": 1e-3, "uA": 1e-6},
    "impedance": {"ohm": 1.0, "kohm": 1e3},
    "power": {"dBm": 1.0},
    "temperature": {"degC": 1.0},
}

# Typical value of each kind for error messages
EXAMPLES = {
    "frequency": "5.5 GHz",
    "voltage": "3.3 V",
    "current": "16 mA",
    "impedance": "100 ohm",
    "power": "-5 dBm",
    "temperature": "85 degC",
}

# Quantity keys, their kind and their Spec field
QUANTITIES = {
    "centre_frequency": ("frequency", "centre_frequency_hz"),
    "band_low": ("frequency", "band_low_hz"),
    "band_high": ("frequency", "band_high_hz"),
    "supply": ("voltage", "supply_v"),
    "supply_low": ("voltage", "supply_low_v"),
    "supply_high": ("voltage", "supply_high_v"),
    "supply_current": ("current", "supply_current_a"),
    "iip3": ("power", "iip3_dbm"),
    "port_impedance": ("impedance", "port_impedance_ohm"),
    "temperature_low": ("temperature", "temperature_low_c"),
    "temperature_high": ("temperature", "temperature_high_c"),
}

KEYS = ("name", "states", *QUANTITIES)
STATE_COUNTS = (4, 8, 16, 32, 64)

QUANTITY_PATTERN = re.compile(
    r"(?P<number>[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?) +(?P<unit>[A-Za-z]+)"
)


class SpecError(ValueError):
    """Problem in a specification file."""


@dataclass(frozen=True)
class Spec:
    """Phase-shifter specification in SI units."""

    name: str
    centre_frequency_hz: float
    band_low_hz: float
    band_high_hz: float
    states: int
    supply_v: float
    supply_low_v: float
    supply_high_v: float
    supply_current_a: float
    iip3_dbm: float
    port_impedance_ohm: float
    temperature_low_c: float
    temperature_high_c: float

    @property
    def phase_step_deg(self) -> float:
        """Phase step between adjacent states."""
        return 360.0 / self.states


def load_spec(path) -> Spec:
    """Read and check a specification file."""
    path = Path(path)

    # Read the file
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: file not found") from None
    except OSError as error:
        raise SpecError(f"{path}: cannot read file ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        reason = " ".join(str(error).split())
        raise SpecError(f"{path}: not valid TOML ({reason})") from None

    # Check the key set
    unknown = [key for key in table if key not in KEYS]
    if unknown:
        raise SpecError(f"{path}: unknown key {', '.join(unknown)}")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise SpecError(f"{path}: missing key {', '.join(missing)}")

    # Convert each value
    values = {
        "name": _read_name(path, table["name"]),
        "states": _read_states(path, table["states"]),
    }
    for key, (kind, field) in QUANTITIES.items():
        values[field] = _read_quantity(path, key, table[key], kind)

    spec = Spec(**values)
    _check_consistency(path, table, spec)
    return spec


def _read_name(path: Path, value) -> str:
    """Check the design name."""
    if not isinstance(value, str):
        raise SpecError(f"{path}: name must be a string, not {type(value).__name__}")
    if not value.strip():
        raise SpecError(f"{path}: name must not be empty")
    return value


def _read_states(path: Path, value) -> int:
    """Check the number of phase states."""
    # Reject bool explicitly because it is a subclass of int.
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(
            f"{path}: states must be an integer, not {type(value).__name__}"
        )
    return value


def _read_quantity(path: Path, key: str, value, kind: str) -> float:
    """Convert a quantity string to SI."""
    units = UNITS[kind]
    example = f"'{EXAMPLES[kind]}'"

    # Check the type
    if not isinstance(value, str):
        raise SpecError(
            f"{path}: {key} must be a quantity string such as {example}, "
            f"not {type(value).__name__}"
        )

    # Split number and unit
    match = QUANTITY_PATTERN.fullmatch(value.strip())
    if match is None:
        raise SpecError(
            f"{path}: {key} = '{value}' is not a quantity such as {example}"
        )

    # Scale to SI
    unit = match["unit"]
    if unit not in units:
        raise SpecError(
            f"{path}: {key} = '{value}' has unit {unit}, "
            f"expected one of {', '.join(units)}"
        )
    return float(match["number"]) * units[unit]


def _check_consistency(path: Path, table: dict, spec: Spec) -> None:
    """Check the values against each other."""

    # Check the strict orderings
    orderings = (
        ("band_low", "centre_frequency", spec.band_low_hz, spec.centre_frequency_hz),
        ("centre_frequency", "band_high", spec.centre_frequency_hz, spec.band_high_hz),
        ("supply_low", "supply", spec.supply_low_v, spec.supply_v),
        ("supply", "supply_high", spec.supply_v, spec.supply_high_v),
        ("temperature_low", "temperature_high", spec.temperature_low_c,
         spec.temperature_high_c),
    )
    for lower_key, upper_key, lower, upper in orderings:
        if not lower < upper:
            raise SpecError(
                f"{path}: {lower_key} ({table[lower_key]}) must be below "
                f"{upper_key} ({table[upper_key]})"
            )

    # Check the positive quantities
    positives = (
        ("band_low", spec.band_low_hz),
        ("supply_current", spec.supply_current_a),
        ("port_impedance", spec.port_impedance_ohm),
    )
    for key, value in positives:
        if not value > 0:
            raise SpecError(f"{path}: {key} ({table[key]}) must be positive")

    # Check the state count
    if spec.states not in STATE_COUNTS:
        raise SpecError(
            f"{path}: states ({spec.states}) must be a power of two "
            f"from {STATE_COUNTS[0]} to {STATE_COUNTS[-1]}"
        )


def _format(value: float, kind: str) -> tuple[str, str]:
    """Pick a readable prefix for a value."""
    units = UNITS[kind]

    # Use the largest scale that keeps the number at or above one
    scales = sorted(units.items(), key=lambda item: item[1])
    unit, scale = scales[0]
    for candidate, candidate_scale in scales:
        if abs(value) >= candidate_scale:
            unit, scale = candidate, candidate_scale
    return f"{value / scale:g}", unit


def main(argv=None) -> int:
    """Print a specification file as a table."""
    parser = argparse.ArgumentParser(
        prog="python -m vilma.spec", description="Load and print a specification."
    )
    parser.add_argument("path", nargs="?", type=Path, default=DEFAULT_PATH)
    path = parser.parse_args(argv).path

    # Load the file
    try:
        spec = load_spec(path)
    except SpecError as error:
        print(f"spec: {error}", file=sys.stderr)
        return 2

    # Build the rows
    rows = [("name", spec.name, ""), ("states", str(spec.states), "")]
    for key, (kind, field) in QUANTITIES.items():
        rows.append((key, *_format(getattr(spec, field), kind)))
    rows.append(("phase_step", f"{spec.phase_step_deg:g}", "deg"))

    # Print the table
    print(f"Specification {spec.name} from {path}")
    key_width = max(len(row[0]) for row in rows)
    value_width = max(len(row[1]) for row in rows)
    print(f"{'key':<{key_width}}  {'value':>{value_width}}  unit")
    for key, value, unit in rows:
        print(f"{key:<{key_width}}  {value:>{value_width}}  {unit}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
