"""Gilbert-cell VGA input admittance."""

import argparse
import json
import sys
from pathlib import Path

from vilma import simulate

# Frequency and corner of the figure that the filter's sizing and bench take
FREQUENCY_HZ = 5.5e9
SUPPLY_V = 3.3

# Significant digits kept, so that the rebuilt figure equals the committed one
DIGITS = 3


def deck(netlist: Path, record: dict) -> str:
    """Return an ac deck of the cell at tt in the maximum-gain state that prints one input's admittance."""
    levels = record["levels"]
    side = record["choice"]["path_current_a"] / 2
    return "\n".join([
        "* Gilbert-cell VGA input admittance per base node",
        simulate.model_lines(),
        f".include {netlist}",
        f"Vsupply vcc 0 {SUPPLY_V!r}",
        f"Vbias vcc bias {levels['lower_base_v']!r}",
        "Vinput_p in_p bias dc 0 ac 0.5",
        "Vinput_n in_n bias dc 0 ac 0.5 180",
        f"Itail_p tail_p 0 {side!r}",
        f"Itail_n tail_n 0 {side!r}",
        "* Steer all current to the outputs with the positive sign",
        f"Vquad_p vcc quad_p {levels['full_base_v']!r}",
        f"Vquad_n vcc quad_n {levels['off_base_v']!r}",
        f"Vdump vcc dump {levels['dump_base_v']!r}",
        f"Vcascode vcc cascode {levels['cascode_base_v']!r}",
        "Xcell in_p in_n tail_p tail_n quad_p quad_n dump cascode out_p out_n 0 gilbert_vga",
        f"Voutput_p vcc out_p {levels['output_v']!r}",
        f"Voutput_n vcc out_n {levels['output_v']!r}",
        ".control",
        f"ac lin 1 {FREQUENCY_HZ!r} {FREQUENCY_HZ!r}",
        "let admittance = -i(Vinput_p) / 0.5",
        "let conductance_s = real(admittance)",
        f"let capacitance_f = imag(admittance) / (2 * pi * {FREQUENCY_HZ!r})",
        "print conductance_s capacitance_f",
        ".endc",
        ".end",
        "",
    ])


def rounded(value: float) -> float:
    return float(f"{value:.{DIGITS}g}")


def measure(netlist: Path, record: dict, folder: Path) -> dict:
    """Run the deck and return the figure with its provenance, naming the netlist as given."""
    figures = simulate.run(deck(netlist.resolve(), record), folder)
    for name in ("conductance_s", "capacitance_f"):
        if name not in figures:
            raise simulate.SimulationError(f"the input deck printed no {name}")
    conductance = rounded(figures["conductance_s"])
    capacitance = rounded(figures["capacitance_f"])
    if conductance <= 0 or capacitance <= 0:
        raise simulate.SimulationError(f"the input admittance {conductance} S, {capacitance} F is not a passive load")
    return {
        "generator": "vilma.sizing.vga_input",
        "netlist": str(netlist),
        "corner": "tt",
        "frequency_hz": FREQUENCY_HZ,
        "state": "full steering, positive sign",
        "conductance_s": conductance,
        "resistance_ohm": rounded(1 / conductance),
        "capacitance_f": capacitance,
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the admittance that each VGA input presents at 5.5 GHz.")
    parser.add_argument("--netlist", default="build/netlist/gilbert_vga.spice")
    parser.add_argument("--record", default="build/sizing/gilbert_vga.json")
    parser.add_argument("--output", default="build/netlist/gilbert_vga_input.json")
    arguments = parser.parse_args(argv)

    # Read the inputs
    netlist = Path(arguments.netlist)
    try:
        record = json.loads(Path(arguments.record).read_text())
        record["levels"], record["choice"]["path_current_a"]
        if ".subckt gilbert_vga" not in netlist.read_text().lower():
            raise ValueError(f"{netlist} holds no gilbert_vga subcircuit")
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"vga input: {error}", file=sys.stderr)
        return 2

    # Run the cell in ngspice
    print(f"vga input: ac run of {netlist} at tt, {FREQUENCY_HZ / 1e9:g} GHz")
    output = Path(arguments.output)
    try:
        figure = measure(netlist, record, output.parent / "vga_input_run")
    except simulate.SimulationError as error:
        print(f"vga input: {error}", file=sys.stderr)
        return 2
    print(f"vga input: {figure['resistance_ohm']:g} ohm in parallel with {figure['capacitance_f'] * 1e15:g} fF per input node")

    # Write the figure
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(figure, indent=2) + "\n")
    print(f"vga input: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
