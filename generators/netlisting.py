"""Shared netlisting of the generators."""

import io
import re

import hdl21 as h
from hdl21.prefix import µ


def micro(value_um: float):
    """Return a length in um as an Hdl21 quantity."""
    return round(value_um, 3) * µ


def subcircuit(module: h.Module, header: list[str]) -> str:
    """Return a module's SPICE subcircuit under comment lines of a header."""
    buffer = io.StringIO()
    h.netlist(module, buffer, fmt="spice")
    text = buffer.getvalue()
    # Keep the subcircuit alone, with plain parameter values for netgen
    body = text[text.index(".SUBCKT"):]
    body = re.sub(r"(\w+)='([^']*)'", r"\1=\2", body)
    body = re.sub(r"\n\+ ", " ", body)
    return "\n".join(f"* {line}" for line in header) + "\n" + body.strip() + "\n"
