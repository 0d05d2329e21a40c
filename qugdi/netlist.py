import re
from dataclasses import dataclass
from pathlib import Path

from qugdi import InputError, whole

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE = {"": 1e6, "u": 1e3, "n": 1.0}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: int
    length: int
    line: int


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    directions: dict
    devices: tuple
    path: Path


def _length(text, path, number):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+)([un]?)", text.strip().lower())
    if not match:
        raise InputError(f"{path}:{number}: garbled size {text!r}")
    try:
        return whole(match.group(1), SCALE[match.group(2)], "nm")
    except ValueError as error:
        raise InputError(f"{path}:{number}: size {text!r} {error}") from None


def subcircuit_ports(text, source):
    """Ports of each .SUBCKT of a SPICE or CDL text, by name as written; '+' lines continue a line.
    A subcircuit given twice must have the same ports."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].upper() != ".SUBCKT":
            continue
        if len(words) < 2:
            raise InputError(f"{source}: a .SUBCKT line has no name")
        ports = [word for word in words[2:] if "=" not in word]
        if found.setdefault(words[1], ports) != ports:
            raise InputError(f"{source}: .SUBCKT {words[1]} is given twice with other ports")
    return found


def read(path, name):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot read the schematic ({error.strerror})") from None

    start = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == name:
            start = number
            ports = tuple(words[2:])
            break
    if start is None:
        raise InputError(f"{path}:1: no .SUBCKT {name}")
    if not ports:
        raise InputError(f"{path}:{start}: .SUBCKT {name} has no ports")

    directions, devices, names = {}, [], set()
    for number in range(start + 1, len(lines) + 1):
        line = lines[number - 1].strip()
        if not line or (line.startswith("*") and not line.upper().startswith("*.PININFO")):
            continue
        if line.upper().startswith("*.PININFO"):
            for entry in line.split()[1:]:
                port, _, direction = entry.partition(":")
                if port not in ports or direction not in ("I", "O", "B"):
                    raise InputError(f"{path}:{number}: garbled pin entry {entry!r}")
                directions[port] = direction
            continue
        if line.upper().startswith(".ENDS"):
            break
        words = line.split()
        if words[0][0].upper() != "M" or len(words) < 6:
            raise InputError(f"{path}:{number}: cannot read {line!r}")
        if words[5] not in MODELS:
            raise InputError(f"{path}:{number}: unknown device model {words[5]!r}")
        params = {}
        for word in words[6:]:
            key, equal, value = word.partition("=")
            if not equal:
                raise InputError(f"{path}:{number}: garbled parameter {word!r}")
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise InputError(f"{path}:{number}: device {words[0]} has no {key}")
        for key in ("m", "ng"):
            if params.get(key, "1") != "1":
                raise InputError(f"{path}:{number}: device {words[0]} has {key}={params[key]}; only single devices are drawn")
        if words[0] in names:
            raise InputError(f"{path}:{number}: device {words[0]} is named twice")
        names.add(words[0])
        drain, gate, source, body = words[1:5]
        devices.append(Device(words[0], MODELS[words[5]], drain, gate, source, body,
                              _length(params["w"], path, number), _length(params["l"], path, number), number))
    else:
        raise InputError(f"{path}:{len(lines)}: .SUBCKT {name} has no .ENDS")

    missing = [port for port in ports if port not in directions]
    if missing:
        raise InputError(f"{path}:{start}: no *.PININFO direction for {', '.join(missing)}")
    if not devices:
        raise InputError(f"{path}:{start}: .SUBCKT {name} has no device")
    return Subcircuit(name, ports, directions, tuple(devices), path)
