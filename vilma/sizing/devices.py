"""Kit device records."""


class DeviceError(ValueError):
    """A device record that has no kit subcircuit."""


def mos(name, kind, drain, gate, source, bulk, w, l, ng=1):
    # Round each finger to 10 nm, which the kit's PCells need
    finger = round(w / ng, 2)
    return {"name": name, "kind": kind, "nets": [drain, gate, source, bulk], "w": round(finger * ng, 3), "l": round(l, 2), "ng": int(ng)}


def npn(name, collector, base, emitter, nx=1):
    return {"name": name, "kind": "npn13G2", "nets": [collector, base, emitter, "gnd"], "nx": nx}


def rppd(name, plus, minus, w, l):
    return {"name": name, "kind": "rppd", "nets": [plus, minus, "gnd"], "w": round(w, 2), "l": round(l, 2)}


def cmim(name, top, bottom, side):
    """Return a square cap_cmim with its top plate on the first net."""
    return {"name": name, "kind": "cap_cmim", "nets": [top, bottom], "w": side, "l": side}


def spice_line(device: dict) -> str:
    """Return a device as a SPICE line of the kit's subcircuits."""
    nets = " ".join(device["nets"])
    kind = device["kind"]
    if kind.startswith("sg13_"):
        return f"X{device['name']} {nets} {kind} w={device['w']}u l={device['l']}u ng={device['ng']}"
    if kind == "npn13G2":
        return f"X{device['name']} {nets} npn13G2 Nx={device['nx']}"
    if kind == "rppd":
        return f"X{device['name']} {nets} rppd w={device['w']}u l={device['l']}u"
    if kind == "cap_cmim":
        return f"X{device['name']} {nets} cap_cmim w={device['w']}u l={device['l']}u"
    raise DeviceError(f"unknown device kind {kind}")


def subcircuit(name: str, ports: list[str], devices: list[dict]) -> str:
    lines = [f".subckt {name} {' '.join(ports)}"] + [spice_line(device) for device in devices] + [f".ends {name}"]
    return "\n".join(lines)
