"""Output cell sizing."""

import argparse
import json
import sys
from pathlib import Path

from vilma import kit
from vilma.sizing.devices import cmim, mos, rppd
from vilma.sizing.vga import contexts, typical

OUTPUT_PORTS = ["vcc", "gnd", "out_p", "out_n", "rfout_p", "rfout_n", "bleed_gate", "common_mode"]

# Load resistor width, wide enough for its DC and its matching
LOAD_WIDTH_UM = 4.0
# Common-mode sense resistors of about 10 kOhm each
SENSE_WIDTH_UM = 0.5
SENSE_LENGTH_UM = 20.0
# Decoupling sides: the bleed gate line to vcc, the sensed common mode to gnd
GATE_DECOUPLING_UM = 20.0
SENSE_DECOUPLING_UM = 10.0
# Coupling capacitor side, until the top-level sizing picks it on the node's admittance
COUPLING_SIDE_UM = 60.0


class SizingError(ValueError):
    """A record that the output sizing cannot use."""


def load_length_um(load_ohm: float, sheet_ohm: float) -> float:
    """Return the rppd length that gives the load resistance at 27 degrees."""
    return round(kit.rppd_length(load_ohm, LOAD_WIDTH_UM * 1e-6, sheet_ohm) * 1e6, 2)


def output_devices(load_length: float, bleed: dict, coupling_side_um: float) -> list[dict]:
    """Return the output cell's devices, each side's in the same order."""
    devices = []
    for side in ("p", "n"):
        output = f"out_{side}"
        devices += [
            rppd(f"load_{side}", "vcc", output, LOAD_WIDTH_UM, load_length),
            mos(f"bleed_{side}", "sg13_lv_pmos", output, "bleed_gate", "vcc", "vcc", bleed["w"], bleed["l"], bleed["ng"]),
            rppd(f"sense_{side}", output, "common_mode", SENSE_WIDTH_UM, SENSE_LENGTH_UM),
            # Put the bottom plate on the port side, where its substrate capacitance costs least
            cmim(f"couple_{side}", output, f"rfout_{side}", coupling_side_um),
        ]
    devices += [
        cmim("gate_decoupling", "bleed_gate", "vcc", GATE_DECOUPLING_UM),
        cmim("sense_decoupling", "common_mode", "gnd", SENSE_DECOUPLING_UM),
    ]
    return devices


def read_vga(path: Path) -> dict:
    """Read the load and the bleed device from the VGA's record."""
    try:
        record = json.loads(Path(path).read_text())
        bleed = record["bleed"]
        return {
            "load_ohm": float(record["load"]["load_ohm"]),
            "bleed": {"w": float(bleed["width_um"]), "l": float(bleed["length_um"]), "ng": int(bleed["fingers"])},
        }
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizingError(f"cannot read the VGA record {path}: {error}") from None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="List the output cell's devices from the VGA's record.")
    parser.add_argument("--limits", default="signoff/vector_modulator.limits.toml")
    parser.add_argument("--vga", default="build/sizing/gilbert_vga.json")
    parser.add_argument("--output", default="build/sizing/output.json")
    arguments = parser.parse_args(argv)

    # Load the inputs before writing anything
    try:
        nominal = typical(contexts(Path(arguments.limits))).passive
        vga = read_vga(Path(arguments.vga))
    except (kit.KitError, SizingError) as error:
        print(f"output sizing: {error}", file=sys.stderr)
        return 2
    length = load_length_um(vga["load_ohm"], nominal.rppd_sheet_ohm)
    devices = output_devices(length, vga["bleed"], COUPLING_SIDE_UM)
    print(f"output sizing: load {vga['load_ohm']:.0f} ohm as rppd w {LOAD_WIDTH_UM} um l {length} um, coupling {COUPLING_SIDE_UM} um square")

    # Write the record
    record = {
        "generator": "vilma.sizing.output",
        "vga_record": arguments.vga,
        "load_ohm": vga["load_ohm"],
        "coupling_side_um": COUPLING_SIDE_UM,
        "output": {"ports": OUTPUT_PORTS, "devices": devices},
    }
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(record, indent=2) + "\n")
    print(f"output sizing: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
