import json
from pathlib import Path

PLACES = ("array", "pocket", "cascode", "bias")
TERMINALS = "dgsb"
SUPPLY = "VDD"
GROUND = "VSS"


class DesignError(Exception):
    pass


def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise DesignError(f"{where}: '{key}' must be a positive number, got {value!r}")
    return float(value)


def _count(entry, key, where, minimum=1):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < minimum:
        raise DesignError(f"{where}: '{key}' must be an integer of at least {minimum}, got {value!r}")
    return value


def _name(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, str) or not value:
        raise DesignError(f"{where}: '{key}' must be a non-empty string, got {value!r}")
    return value


def load(path):
    """The design file as the emitter, the layout and the benches read it, refused when garbled."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"cannot read design {path}: {error.strerror}") from None
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignError(f"design {path} is not valid JSON: {error}") from None
    if not isinstance(design, dict):
        raise DesignError(f"design {path} must hold a JSON object")
    return check(design, str(path))


def check(design, where):
    cell = _name(design, "cell", where)
    ports = design.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) and port for port in ports):
        raise DesignError(f"{where}: 'ports' must be a list of net names")
    for net in (SUPPLY, GROUND):
        if net not in ports:
            raise DesignError(f"{where}: port {net} is missing")

    # BIAS
    bias = design.get("bias")
    if not isinstance(bias, dict):
        raise DesignError(f"{where}: 'bias' must be an object")
    conditions = {key: _number(bias, key, f"{where}: bias") for key in ("iin_ua", "ibias_ua", "vout_v")}

    # DEVICES
    entries = design.get("devices")
    if not isinstance(entries, list) or not entries:
        raise DesignError(f"{where}: 'devices' must be a non-empty list")
    devices = []
    for index, entry in enumerate(entries):
        here = f"{where}: device {index}"
        if not isinstance(entry, dict):
            raise DesignError(f"{here} is not an object")
        name = _name(entry, "name", here)
        here = f"{where}: device {name}"
        device = {
            "name": name,
            "model": _name(entry, "model", here),
            "w": _number(entry, "w", here),
            "l": _number(entry, "l", here),
            "fingers": _count(entry, "fingers", here),
            "place": _name(entry, "place", here),
        }
        for terminal in TERMINALS:
            device[terminal] = _name(entry, terminal, here)
        if "strips" in entry:
            if entry["strips"] != "shared":
                raise DesignError(f"{here}: strips must be 'shared', not {entry['strips']!r}")
            device["strips"] = "shared"
        if device["place"] not in PLACES:
            raise DesignError(f"{here}: place '{device['place']}' is none of {', '.join(PLACES)}")
        devices.append(device)
    names = [device["name"] for device in devices]
    if len(set(names)) != len(names):
        raise DesignError(f"{where}: device names repeat")

    # DUMMIES
    dummies = design.get("dummies")
    if not isinstance(dummies, dict):
        raise DesignError(f"{where}: 'dummies' must be an object")
    here = f"{where}: dummies"
    dummy = {
        "model": _name(dummies, "model", here),
        "w": _number(dummies, "w", here),
        "l": _number(dummies, "l", here),
        "per_end": _count(dummies, "per_end", here),
        "net": _name(dummies, "net", here),
    }
    if dummy["net"] != GROUND:
        raise DesignError(f"{here}: dummies must tie to {GROUND}, not {dummy['net']}")
    pockets = [device for device in devices if device["place"] == "pocket"]
    if len(pockets) > 1:
        raise DesignError(f"{where}: {len(pockets)} devices placed in a pocket, at most one is drawn")
    return dict(design, cell=cell, ports=ports, bias=dict(bias, **conditions), devices=devices, dummies=dummy)


def placed(design, place):
    return [device for device in design["devices"] if device["place"] == place]


def tied(design):
    """The device in the deep n-well pocket, or None for a block without one."""
    pocket = placed(design, "pocket")
    return pocket[0] if pocket else None


def cascode(design):
    """The output cascode: the one device whose drain is IOUT."""
    found = [device for device in design["devices"] if device["d"] == "IOUT"]
    if len(found) != 1:
        raise DesignError(f"{design['cell']}: {len(found)} devices with their drain on IOUT, expected one")
    return found[0]
