"""Device terminal voltages of a cell."""

import re
from dataclasses import dataclass, replace
from pathlib import Path

# Kit MOS models by family
FAMILIES = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}

# Kit HBT models, read for the collector-emitter voltage
HBTS = {"npn13g2"}

# Prefix of the vectors that hold the terminal voltages
PREFIX = "terminal_"

# Tokens of a line, keeping a braced or quoted expression whole
TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\S+")


class DeviceError(ValueError):
    """A netlist whose MOS devices cannot be read."""


@dataclass(frozen=True)
class Mos:
    """One MOS device, its terminals named as seen from the cell."""

    name: str
    model: str
    family: str
    terminals: tuple[str, str, str, str]

    @property
    def drain(self) -> str:
        return self.terminals[0]

    @property
    def gate(self) -> str:
        return self.terminals[1]

    @property
    def source(self) -> str:
        return self.terminals[2]

    @property
    def bulk(self) -> str:
        return self.terminals[3]


@dataclass(frozen=True)
class Hbt:
    """One npn13G2, its collector, base, emitter and substrate named as seen from the cell."""

    name: str
    model: str
    terminals: tuple[str, str, str, str]
    family: str = "hbt"

    @property
    def collector(self) -> str:
        return self.terminals[0]

    @property
    def emitter(self) -> str:
        return self.terminals[2]


def logical_lines(text: str) -> list[str]:
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        # Drop inline comments, which ngspice starts with " $" or ";"
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeviceError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def tokens_of(line: str) -> list[str]:
    """Split a line into lowercase tokens with each parameter as one name=value token."""
    # Close up spaces around "=", which ngspice allows in parameters
    joined = re.sub(r"\s*=\s*", "=", line)
    return [token.lower() for token in TOKEN.findall(joined)]


def subcircuits(lines: list[str]) -> dict[str, tuple[list[str], list[str]]]:
    """Return each top-level subcircuit of the netlist as its ports and body lines."""
    found, depth, name = {}, 0, None
    for line in lines:
        tokens = tokens_of(line)
        if tokens[0] == ".subckt":
            if depth == 0:
                if len(tokens) < 2:
                    raise DeviceError(f"the line '{line}' names no subcircuit")
                name = tokens[1]
                if name in found:
                    raise DeviceError(f"the netlist holds .subckt {name} twice")
                ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
                found[name] = (ports, [])
            else:
                found[name][1].append(line)
            depth += 1
            continue
        if tokens[0] == ".ends":
            if depth == 0:
                raise DeviceError(f"the netlist has a .ends outside any subcircuit: '{line}'")
            depth -= 1
            if depth:
                found[name][1].append(line)
            continue
        if depth:
            found[name][1].append(line)
    if depth:
        raise DeviceError(f"the subcircuit {name} has no .ends")
    return found


def mos_of(line: str, tokens: list[str]) -> tuple[str, tuple[str, str, str, str]] | None:
    """Return the model and four nets of a MOS line, or None for any other device."""
    kind = tokens[0][0]
    if kind not in "xm":
        return None
    # Take the nets and model in front of the first parameter, and refuse a bare word after one
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional = tokens[1:first]
    if kind == "x" and not any(token in FAMILIES for token in tokens):
        return None
    if any("=" not in token for token in tokens[first:]):
        raise DeviceError(f"the MOS line '{line}' has a bare word among its parameters")
    if kind == "m" and (not positional or positional[-1] not in FAMILIES):
        raise DeviceError(f"the MOS line '{line}' has no kit MOS model at the end of its nets")
    if len(positional) != 5 or positional[-1] not in FAMILIES:
        raise DeviceError(f"the MOS line '{line}' does not give drain, gate, source, bulk and a model")
    return positional[4], tuple(positional[:4])


def hbt_of(line: str, tokens: list[str]) -> tuple[str, tuple[str, str, str, str]] | None:
    """Return the model and four nets of an npn13G2 line, or None for any other device."""
    if tokens[0][0] != "x" or not any(token in HBTS for token in tokens[1:]):
        return None
    # Take the nets and model in front of the first parameter
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional = tokens[1:first]
    if len(positional) != 5 or positional[-1] not in HBTS:
        raise DeviceError(f"the HBT line '{line}' does not give collector, base, emitter, substrate and a model")
    return positional[4], tuple(positional[:4])


def read_devices(cells: dict, cell: str, path: str, mapping: dict[str, str], prefix: str, kind: str = "mos") -> list:
    """Return every MOS, or every HBT, of one subcircuit and of the netlist's subcircuits under it."""
    ports, body = cells[cell]
    devices, depth = [], 0

    def local(net: str) -> str:
        if net == "0":
            return "0"
        return mapping.get(net, f"{path}{net}")

    for line in body:
        tokens = tokens_of(line)
        # Skip subcircuits nested in this one, which ngspice scopes to it
        if tokens[0] == ".subckt":
            depth += 1
            continue
        if tokens[0] == ".ends":
            depth -= 1
            continue
        if depth or tokens[0].startswith("."):
            continue
        found = mos_of(line, tokens)
        if found:
            if kind == "mos":
                model, nets = found
                devices.append(Mos(name=prefix + line.split()[0], model=model, family=FAMILIES[model], terminals=tuple(local(net) for net in nets)))
            continue
        found = hbt_of(line, tokens)
        if found:
            if kind == "hbt":
                model, nets = found
                devices.append(Hbt(name=prefix + line.split()[0], model=model, terminals=tuple(local(net) for net in nets)))
            continue
        # Descend into a subcircuit of this netlist, whose name ends the instance's nets
        positional = [token for token in tokens[1:] if "=" not in token]
        if tokens[0].startswith("x") and positional and positional[-1] in cells:
            child = positional[-1]
            child_ports = cells[child][0]
            nets = positional[:-1]
            if len(nets) != len(child_ports):
                raise DeviceError(f"the instance '{line}' gives {len(nets)} nets to the {len(child_ports)} ports of {child}")
            instance = tokens[0]
            child_mapping = dict(zip(child_ports, (local(net) for net in nets)))
            devices += read_devices(cells, child, f"{path}{instance}.", child_mapping, f"{prefix}{line.split()[0]}.", kind)
    return devices


def read_mos(path: Path, cell: str, ports) -> list[Mos]:
    """Return every MOS of a cell's subcircuit after checking its ports.

    A terminal on a port is named by the port, one inside the cell by its net and, under a nested
    subcircuit, by the instance path down to it, so "x1.n" is net n of instance x1.
    """
    return read_kind(path, cell, ports, "mos")


def read_hbt(path: Path, cell: str, ports) -> list[Hbt]:
    """Return every npn13G2 of a cell's subcircuit after checking its ports, named as read_mos names them."""
    return read_kind(path, cell, ports, "hbt")


def read_kind(path: Path, cell: str, ports, kind: str) -> list:
    try:
        text = Path(path).read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise DeviceError(f"cannot read the netlist {path}: {' '.join(str(error).split())}") from None
    cells = subcircuits(logical_lines(text))
    cell = cell.lower()
    if cell not in cells:
        raise DeviceError(f"the netlist {path} holds no .subckt {cell}")
    found = tuple(cells[cell][0])
    wanted = tuple(port.lower() for port in ports)
    if found != wanted:
        raise DeviceError(f"the ports of {cell} in {path} are {' '.join(found)}, not {' '.join(wanted)}")
    return read_devices(cells, cell, "", {port: port for port in wanted}, "", kind)


def beside(found: list, instance: str, port_nets: dict[str, str]) -> tuple[list, dict[str, str]]:
    """Return the devices of a second instance in the bench, and the bench node of each of their terminals.

    found holds the devices that read_mos or read_hbt gave for that instance's subcircuit, and port_nets
    its bench net on each port. Each terminal is renamed "instance.net", so that it never meets a net of
    the cell under test, and the returned mapping takes it to its bench net or, inside the instance, to
    the instance path. Add the mapping to the cell's port nets for print_lines, largest and largest_vce.
    """
    prefix = f"{instance}."
    nets = {}
    for device in found:
        for net in device.terminals:
            node = port_nets.get(net, f"{prefix}{net}")
            nets[f"{prefix}{net}"] = "0" if net == "0" else node
    placed = [replace(device, name=prefix + device.name, terminals=tuple(prefix + net for net in device.terminals)) for device in found]
    return placed, nets


def probe(net: str, instance: str, port_nets: dict[str, str]) -> str | None:
    """Return the ngspice expression of a net seen from the bench, or None for ground."""
    if net in port_nets:
        net = port_nets[net]
        return None if net == "0" else f"v({net})"
    if net == "0":
        return None
    # Quote inner nets, whose extracted names may hold characters that ngspice reads as operators
    return f'v("{instance}.{net}")'


def net_names(devices: list[Mos], port_nets: dict[str, str]) -> dict[str, str]:
    """Return the vector name of each distinct terminal net off ground, in order of first use."""
    names = {}
    for device in devices:
        for net in device.terminals:
            if net in names or net == "0" or port_nets.get(net) == "0":
                continue
            names[net] = f"{PREFIX}{len(names)}"
    return names


def print_lines(devices: list[Mos], instance: str, port_nets: dict[str, str]) -> tuple[list[str], dict[str, str]]:
    """Return .control lines that print each terminal voltage, and the name printed for each net."""
    names = net_names(devices, port_nets)
    lines = []
    for net, name in names.items():
        lines += [f"let {name} = {probe(net, instance, port_nets)}", f"print {name}"]
    return lines, names


def voltage_reader(devices: list, values: dict[str, float], port_nets: dict[str, str]):
    """Return a function that gives a terminal net's printed voltage, 0 V for ground."""
    names = net_names(devices, port_nets)

    def voltage(net: str) -> float:
        if net not in names:
            return 0.0
        if names[net] not in values:
            raise DeviceError(f"the bench printed no voltage for net {net} ({names[net]})")
        return values[names[net]]

    return voltage


def largest(devices: list, values: dict[str, float], port_nets: dict[str, str]) -> dict[str, tuple[float, str]]:
    """Return the largest voltage between two terminals of one MOS per family, with that device.

    devices is the list that print_lines was given, which may hold HBTs as well.
    """
    voltage = voltage_reader(devices, values, port_nets)

    result = {}
    for device in devices:
        # Leave the HBTs to largest_vce
        if not isinstance(device, Mos):
            continue
        levels = [voltage(net) for net in device.terminals]
        # Take every pair of the four terminals
        across = max(abs(first - second) for index, first in enumerate(levels) for second in levels[index + 1 :])
        if device.family not in result or across > result[device.family][0]:
            result[device.family] = (across, device.name)
    return result


def largest_vce(devices: list, values: dict[str, float], port_nets: dict[str, str]) -> tuple[float, Hbt]:
    """Return the largest collector-emitter voltage of the HBTs among the printed devices, with that device."""
    voltage = voltage_reader(devices, values, port_nets)
    best = None
    for device in devices:
        if not isinstance(device, Hbt):
            continue
        vce = voltage(device.collector) - voltage(device.emitter)
        if best is None or vce > best[0]:
            best = (vce, device)
    if best is None:
        raise DeviceError("the bench read no npn13G2")
    return best
