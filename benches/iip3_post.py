"""Two-tone IIP3 from a wrdata record."""

import argparse
import math
import os
import sys
import textwrap
from pathlib import Path

import numpy

# Record length and the lines on its 50 MHz bins
RECORD_S = 20e-9
BIN_HZ = 1 / RECORD_S
TONE_BINS = (109, 111)
PRODUCT_BINS = (107, 113)

# Even bins over 5.0 to 6.0 GHz: no line of order below 110 falls there
FLOOR_BINS = tuple(range(100, 121, 2))

# Limits
POINTS_PER_PERIOD = 8
FLOOR_MARGIN_DB = 40.0
SEPARATION_DB = 30.0

# Allow 1 % of a step, plus the rounding of the nine digits that wrdata prints
STEP_TOLERANCE = 0.01
PRINT_TOLERANCE = 1e-8

# Help text after the options, one paragraph an entry
EPILOG = [
    "The file is what ngspice's wrdata writes after linearize: one row per time point, the time before every "
    "vector (time value time value ...), or the time once with 'set wr_singlescale'. A first line of names "
    "from 'set wr_vecnames' is read as a header. The script reads the first data vector, the second column, "
    "unless --vector names another by its position or header name.",
    f"The record must be one period of the tone pair: {RECORD_S * 1e9:g} ns long within one step, at a uniform "
    f"step, with at least {POINTS_PER_PERIOD} points per period of the highest product. The amplitudes at bins "
    f"{TONE_BINS[0]} and {TONE_BINS[1]} ({TONE_BINS[0] * BIN_HZ / 1e9:g} and {TONE_BINS[1] * BIN_HZ / 1e9:g} GHz) "
    f"and {PRODUCT_BINS[0]} and {PRODUCT_BINS[1]} ({PRODUCT_BINS[0] * BIN_HZ / 1e9:g} and "
    f"{PRODUCT_BINS[1] * BIN_HZ / 1e9:g} GHz) come from a DFT without a window, and",
    "    iip3_dbm = input_dbm + (mean fundamental dB - mean product dB) / 2",
    f"Each product must stand {FLOOR_MARGIN_DB:g} dB above the record's numerical floor, so that the floor moves "
    f"the figure by less than 0.05 dB. The floor is the largest of the even bins {FLOOR_BINS[0]} to "
    f"{FLOOR_BINS[-1]}, where no line of order below 110 falls, or the most that the rounding of the printed "
    "digits can put into a bin, whichever is higher.",
    f"Each product must sit {SEPARATION_DB:g} dB under each fundamental: nearer, the compression of the "
    "fundamentals alone moves a cubic's reading by more than 0.4 dB, and higher orders take over.",
    "A check that can't run exits 2 with one line on stderr and prints no figure.",
]


class RecordError(ValueError):
    """A record that cannot give a reading."""


def parse_arguments(argv: list[str] | None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(
        prog="python3 benches/iip3_post.py",
        description="Print iip3_dbm from the two-tone record that an ngspice deck wrote with wrdata.",
        epilog="\n\n".join(paragraph if paragraph.startswith(" ") else textwrap.fill(paragraph, 78) for paragraph in EPILOG),
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument(
        "--input-dbm", type=float, required=True,
        help="available power of each tone from the 100 ohm differential source, in dBm",
    )
    parser.add_argument(
        "--data", default="two_tone.txt",
        help="wrdata file, relative to the run folder unless absolute (default: two_tone.txt)",
    )
    parser.add_argument(
        "--folder",
        help="run folder (default: $SIGNOFF_DIR, which sign-off sets)",
    )
    parser.add_argument(
        "--vector", default="1",
        help="data vector to read: its position from 1, not counting time columns, or its header name (default: 1)",
    )
    return parser.parse_args(argv)


def data_path(data: str, folder: str | None) -> Path:
    """Resolve the data file against the run folder."""
    path = Path(data)
    if path.is_absolute():
        return path
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError(f"{data} is relative and neither --folder nor SIGNOFF_DIR is set")
    return Path(folder) / path


def half_unit(field: str) -> float:
    """Return half a unit of the last digit that a number was printed with."""
    mantissa, _, exponent = field.lower().partition("e")
    return 0.5 * 10.0 ** (int(exponent or 0) - len(mantissa.partition(".")[2]))


def read_table(path: Path) -> tuple[list[str] | None, numpy.ndarray, numpy.ndarray]:
    """Read the header names, if any, the numeric rows and the mean rounding of each column."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"no data file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    names = None
    rows = []
    rounding = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
            rounding.append([half_unit(field) for field in fields])
        except ValueError:
            # Take names only from the first line, as wr_vecnames writes them
            if names is None and not rows:
                names = fields
                continue
            raise RecordError(f"{path} line {number} is not numeric: {line.strip()[:60]!r}") from None
        if rows and len(row) != len(rows[0]):
            raise RecordError(f"{path} line {number} has {len(row)} columns where the first row has {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise RecordError(f"{path} holds no data")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    if table.shape[1] < 2:
        raise RecordError(f"{path} has one column, so no vector after the time")
    if names is not None and len(names) != table.shape[1]:
        raise RecordError(f"{path} has {len(names)} header names for {table.shape[1]} columns")
    return names, table, numpy.mean(rounding, axis=0)


def data_columns(table: numpy.ndarray) -> list[int]:
    """Return the column of each data vector."""
    count = table.shape[1]
    # Take the paired layout where every other column repeats the time
    paired = count % 2 == 0 and all(numpy.array_equal(table[:, column], table[:, 0]) for column in range(2, count, 2))
    return list(range(1, count, 2)) if paired else list(range(1, count))


def pick_column(names: list[str] | None, table: numpy.ndarray, vector: str) -> tuple[int, str]:
    """Return the column and label of the chosen vector."""
    columns = data_columns(table)
    if vector.isdigit():
        position = int(vector)
        if not 1 <= position <= len(columns):
            raise RecordError(f"vector {position} asked for, the file has {len(columns)}")
        column = columns[position - 1]
    else:
        if names is None:
            raise RecordError(f"vector {vector!r} asked for by name, the file has no header (set wr_vecnames)")
        matches = [column for column in columns if names[column] == vector]
        if not matches:
            raise RecordError(f"no vector {vector!r} among {', '.join(names[column] for column in columns)}")
        column = matches[0]
    label = names[column] if names else f"vector {columns.index(column) + 1}"
    return column, label


def check_time(time: numpy.ndarray) -> float:
    """Check the time axis and return its step."""
    if len(time) < 2:
        raise RecordError(f"the record has {len(time)} point")
    length = time[-1] - time[0]
    if length <= 0:
        raise RecordError("the time does not increase over the record")
    step = length / (len(time) - 1)
    # Compare each point with the uniform grid between the ends
    grid = time[0] + step * numpy.arange(len(time))
    tolerance = STEP_TOLERANCE * step + PRINT_TOLERANCE * numpy.max(numpy.abs(time))
    worst = int(numpy.argmax(numpy.abs(time - grid)))
    if abs(time[worst] - grid[worst]) > tolerance:
        raise RecordError(
            f"the step is not uniform: point {worst + 1} at {time[worst] * 1e12:.4f} ps is "
            f"{abs(time[worst] - grid[worst]) / step:.3f} steps off the mean step of {step * 1e12:.4g} ps (use linearize)"
        )
    # Allow the record to end on the last point of the period or the first of the next
    if abs(length - RECORD_S) > step * (1 + STEP_TOLERANCE):
        raise RecordError(
            f"the record is {length * 1e9:.6g} ns long, not {RECORD_S * 1e9:g} ns within one step of {step * 1e12:.4g} ps"
        )
    # Check the sampling of the highest product
    points = 1 / (PRODUCT_BINS[-1] * BIN_HZ * step)
    if points < POINTS_PER_PERIOD - 1e-9:
        raise RecordError(
            f"the step of {step * 1e12:.4g} ps gives {points:.2f} points per period at "
            f"{PRODUCT_BINS[-1] * BIN_HZ / 1e9:g} GHz, fewer than {POINTS_PER_PERIOD}"
        )
    return step


def line_amplitudes(values: numpy.ndarray, step: float, bins: list[int]) -> dict[int, float]:
    """Return the peak amplitude at each bin over one period of the record."""
    # Drop the point that starts the next period
    count = min(len(values), round(RECORD_S / step))
    values = values[:count] - numpy.mean(values[:count])
    # Evaluate at the line frequencies, so that a record a fraction of a step off the period still reads them
    phase = 2 * math.pi * BIN_HZ * step * numpy.arange(count)
    return {line: abs(numpy.exp(-1j * line * phase) @ values) * 2 / count for line in bins}


def decibels(amplitude: float) -> float:
    return 20 * math.log10(amplitude) if amplitude > 0 else -math.inf


def reading(amplitudes: dict[int, float], rounding: float, input_dbm: float) -> tuple[float, str]:
    """Check the lines and return the IIP3 with a summary."""
    tones = [decibels(amplitudes[line]) for line in TONE_BINS]
    products = [decibels(amplitudes[line]) for line in PRODUCT_BINS]
    floor = max(decibels(amplitudes[line]) for line in FLOOR_BINS)
    # Bound the rounding of the printed digits too: it distorts, so it lands on the odd bins that the even ones do not show
    floor = max(floor, decibels(2 * rounding))
    # Check each product against the floor
    for product_bin, level in zip(PRODUCT_BINS, products):
        if not level - floor >= FLOOR_MARGIN_DB:
            raise RecordError(
                f"the product at {product_bin * BIN_HZ / 1e9:g} GHz ({level:.1f} dBV) is not {FLOOR_MARGIN_DB:g} dB "
                f"above the record's floor ({floor:.1f} dBV)"
            )
    # Check that the products are third order
    separation = min(tones) - max(products)
    if not separation >= SEPARATION_DB:
        side = "under" if separation >= 0 else "over"
        raise RecordError(
            f"the products sit {abs(separation):.2f} dB {side} the fundamentals, not {SEPARATION_DB:g} dB under: "
            f"the reading is outside the small-signal region (lower the input)"
        )
    tone_db = sum(tones) / 2
    product_db = sum(products) / 2
    summary = (
        f"fundamentals {tones[0]:.2f} and {tones[1]:.2f} dBV, products {products[0]:.2f} and {products[1]:.2f} dBV, "
        f"floor {floor:.1f} dBV"
    )
    return input_dbm + (tone_db - product_db) / 2, summary


def main(argv: list[str] | None = None) -> int:
    arguments = parse_arguments(argv)
    try:
        if not math.isfinite(arguments.input_dbm):
            raise RecordError(f"input level {arguments.input_dbm} dBm is not a number")

        # Read the record
        path = data_path(arguments.data, arguments.folder)
        names, table, rounding = read_table(path)
        column, label = pick_column(names, table, arguments.vector)
        step = check_time(table[:, 0])
        print(f"iip3: {path}, column {column + 1} ({label}), {len(table)} points at {step * 1e12:.4g} ps")

        # Read the lines and the floor
        bins = sorted({*TONE_BINS, *PRODUCT_BINS, *FLOOR_BINS})
        amplitudes = line_amplitudes(table[:, column], step, bins)
        iip3_dbm, summary = reading(amplitudes, rounding[column], arguments.input_dbm)
    except RecordError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 2

    # Print the figure
    print(f"iip3: {summary}, input {arguments.input_dbm:g} dBm per tone")
    print(f"iip3_dbm = {iip3_dbm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
