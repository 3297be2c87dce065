"""Operating point nodesets of a cell."""

from pathlib import Path

import devices
from run_settings import BenchError, one_line, reading
from vilma import simulate

# Vector names of the printed nets
PREFIX = "named_net_"

# Marker of the extractor's wire pieces, which get no nodeset
PIECE = "__"

# Nets of each element kind after its name, by its first letter; a subcircuit instance gives all but its last word
NET_COUNTS = {
    "b": 2, "c": 2, "d": 2, "f": 2, "h": 2, "i": 2, "l": 2, "r": 2, "v": 2,
    "j": 3, "q": 3,
    "e": 4, "g": 4, "m": 4,
}

# Elements and kit resistors that give their nets no diagonal matrix element in DC. Under KLU, ngspice
# cannot add the diagonal element that a nodeset needs and stops with "out of memory", so a net that
# only these reach gets no nodeset. The kit's rppd, rsil and rhigh are r3_cmc devices, which behave so.
NO_DIAGONAL_KINDS = set("befghilv")
NO_DIAGONAL_MODELS = {"rppd", "rsil", "rhigh"}

# Warnings of ngspice for a nodeset that names no node, which it ignores, and for one that KLU cannot hold
UNKNOWN_NODE = "Nodeset on non-existent node"
NO_ELEMENT = "KLU mode cannot create a new element"

# Folder of the first operating point inside the bench's folder
FIRST_FOLDER = "operating_point"


def element_nets(line: str, tokens: list[str]) -> list[str]:
    """Return the nets of one element line in the order written."""
    kind = tokens[0][0]
    positional = []
    for token in tokens[1:]:
        # Stop at the first parameter or expression
        if "=" in token or "(" in token or token[0] in "{'":
            break
        positional.append(token)
    if kind == "x":
        if len(positional) < 2:
            raise BenchError(f"the instance line '{one_line(line)}' gives no nets and subcircuit")
        return positional[:-1]
    if kind == "k":
        return []
    if kind not in NET_COUNTS:
        raise BenchError(f"cannot read the nets of the line '{one_line(line)}'")
    count = NET_COUNTS[kind]
    # Take two nets from a controlled source that gives an expression in place of its control nets
    if kind in "eg" and len(positional) < count:
        count = 2
    if len(positional) < count:
        raise BenchError(f"the line '{one_line(line)}' does not give its {count} nets")
    return positional[:count]


def gives_diagonal(tokens: list[str], nets: list[str]) -> bool:
    """Return whether an element line gives each of its nets a diagonal matrix element in DC."""
    kind = tokens[0][0]
    if kind in NO_DIAGONAL_KINDS:
        return False
    if kind == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        return positional[len(nets)] not in NO_DIAGONAL_MODELS
    return True


def named_nets(path: Path, cell: str, port_nets: dict[str, str], instance: str) -> list[str]:
    """Return the bench's node of every named net of the cell that a nodeset can hold, in order of first use.

    A port is named by its bench net and an inner net by the instance path, so "xdut.n" is net n.
    Ground, the extractor's wire pieces (NET__*), the nets inside nested instances and the nets that only
    sources and kit resistors reach are left out.
    """
    try:
        text = Path(path).read_text(errors="strict")
        cells = devices.subcircuits(devices.logical_lines(text))
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the netlist {path}: {one_line(error)}") from None
    except devices.DeviceError as error:
        raise BenchError(one_line(error)) from None
    if cell.lower() not in cells:
        raise BenchError(f"the netlist {path} holds no .subckt {cell}")
    ports, body = cells[cell.lower()]
    if sorted(ports) != sorted(port.lower() for port in port_nets):
        raise BenchError(f"the ports of {cell} in {path} are {' '.join(ports)}, not {' '.join(port_nets)}")
    lowered = {port.lower(): net for port, net in port_nets.items()}
    nodes, depth = {}, 0
    for line in body:
        tokens = devices.tokens_of(line)
        # Skip subcircuits nested in this one, and control cards
        if tokens[0] == ".subckt":
            depth += 1
            continue
        if tokens[0] == ".ends":
            depth -= 1
            continue
        if depth or tokens[0].startswith("."):
            continue
        nets = element_nets(line, tokens)
        diagonal = gives_diagonal(tokens, nets)
        for net in nets:
            node = lowered.get(net, f"{instance}.{net}")
            if net == "0" or node == "0" or PIECE in net:
                continue
            nodes[node] = nodes.get(node, False) or diagonal
    held = [node for node, diagonal in nodes.items() if diagonal]
    if not held:
        raise BenchError(f"the subcircuit {cell} in {path} names no net off ground that a nodeset can hold")
    return held


def first_deck(circuit: list[str], setup: list[str], nodes: list[str]) -> str:
    """Return a deck of the same circuit that runs only the first operating point and prints every node."""
    lines = [f"{circuit[0]}, first operating point", *circuit[1:], "", ".control", *setup, "op"]
    for index, node in enumerate(nodes):
        # Quote each node, whose extracted name may hold characters that ngspice reads as operators
        lines += [f'let {PREFIX}{index} = v("{node}")', f"print {PREFIX}{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def nodeset_lines(printed: dict, nodes: list[str]) -> list[str]:
    """Return a .nodeset line for each node from the first operating point's printed values."""
    lines = ["* Start every operating point from the first one's solution"]
    for index, node in enumerate(nodes):
        lines.append(f".nodeset v({node})={reading(printed, f'{PREFIX}{index}')!r}")
    return lines


def bench_deck(circuit: list[str], control: list[str], nodesets: list[str] = ()) -> str:
    """Return the bench deck: its circuit, any nodeset lines and its control section."""
    return "\n".join([*circuit, "", *nodesets, "", ".control", *control, ".endc", ".end", ""])


def run(circuit: list[str], setup: list[str], control: list[str], nodes: list[str], folder: Path, timeout: float, label: str) -> dict:
    """Run the first operating point alone, then the whole bench from its solution, and return the bench's figures.

    circuit holds the deck from its title line up to its control section, setup the control lines that
    set up the first operating point, and control the bench's own control lines. Both decks hold the same
    circuit, so that a mismatch sample, which ngspice draws from the same seed in each, is the same in both.
    A failed first operating point fails the bench.
    """
    folder = Path(folder)
    print(f"{label}: running the first operating point in ngspice in {folder / FIRST_FOLDER}")
    printed = simulate.run(first_deck(circuit, setup, nodes), folder / FIRST_FOLDER, timeout=timeout)
    print(f"{label}: running the bench from nodesets of {len(nodes)} named nets in ngspice in {folder}")
    figures = simulate.run(bench_deck(circuit, control, nodeset_lines(printed, nodes)), folder, timeout=timeout)
    # Refuse a nodeset that ngspice ignored or could not hold
    output = (folder.resolve() / simulate.OUTPUT).read_text(errors="replace")
    for warning in (UNKNOWN_NODE, NO_ELEMENT):
        if warning in output:
            line = next(line for line in output.splitlines() if warning in line)
            raise simulate.SimulationError(f"ngspice could not apply a nodeset in {folder}: {one_line(line)}")
    return figures
