from dataclasses import dataclass
from pathlib import Path

from qugdi import InputError, line_of, read_toml, where, whole

EMPTY = "."


@dataclass(frozen=True)
class Half:
    name: str
    n: tuple
    p: tuple
    pins: tuple
    tracks: int


@dataclass(frozen=True)
class Plan:
    cell: str
    widths: dict
    halves: tuple
    path: Path


def _half_lines(text):
    return [number for number, line in enumerate(text.splitlines(), 1) if line.strip() == "[[half]]"]


def _names(value, path, line, what):
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise InputError(f"{where(path, line)}: {what} must be a list of names")
    return tuple(value)


def read(path, subcircuit, track_count):
    """The plan of a cell whose template has track_count channel tracks in each half."""
    path = Path(path)
    text, data = read_toml(path, "plan")

    if data.get("cell") != subcircuit.name:
        raise InputError(f"{where(path, line_of(text, 'cell'))}: cell must be {subcircuit.name!r}")

    devices = {device.name: device for device in subcircuit.devices}
    table = data.get("width")
    if not isinstance(table, dict):
        raise InputError(f"{path}:1: no [width] table")
    widths = {}
    for name, value in table.items():
        line = line_of(text, name)
        if name not in devices:
            raise InputError(f"{where(path, line)}: {name} is not a device of {subcircuit.path}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise InputError(f"{where(path, line)}: garbled width {value!r} for {name}")
        try:
            nanometres = whole(value, 1e3, "nm")
        except ValueError as error:
            raise InputError(f"{where(path, line)}: width {value!r} of {name} {error}") from None
        if nanometres != devices[name].width:
            raise InputError(f"{where(path, line)}: width {value} of {name} differs from "
                             f"{devices[name].width / 1000} in {subcircuit.path}:{devices[name].line}")
        widths[name] = nanometres
    missing = sorted(set(devices) - set(widths))
    if missing:
        raise InputError(f"{path}:1: [width] has no entry for {', '.join(missing)}")

    entries = data.get("half")
    starts = _half_lines(text)
    if not isinstance(entries, list) or len(entries) != 2 or len(starts) != 2:
        raise InputError(f"{path}:1: a double-height cell needs two [[half]] tables, lower first")
    halves, placed = [], {}
    for entry, start in zip(entries, starts):
        for key in ("name", "n", "p", "pins", "tracks"):
            if key not in entry:
                raise InputError(f"{where(path, start)}: [[half]] has no {key}")
        name = entry["name"]
        n = _names(entry["n"], path, line_of(text, "n", start), "n")
        p = _names(entry["p"], path, line_of(text, "p", start), "p")
        pins = _names(entry["pins"], path, line_of(text, "pins", start), "pins")
        tracks = entry["tracks"]
        if isinstance(tracks, bool) or not isinstance(tracks, int) or tracks < 1:
            raise InputError(f"{where(path, line_of(text, 'tracks', start))}: garbled track budget {tracks!r}")
        if tracks > track_count:
            raise InputError(f"{where(path, line_of(text, 'tracks', start))}: a budget of {tracks} tracks, but the "
                             f"template has {track_count}")
        if len(n) != len(p):
            raise InputError(f"{where(path, line_of(text, 'n', start))}: rows n and p of half {name} have "
                             f"{len(n)} and {len(p)} slots")
        for kind, row in (("n", n), ("p", p)):
            line = line_of(text, kind, start)
            for device in row:
                if device == EMPTY:
                    continue
                if device not in devices:
                    raise InputError(f"{where(path, line)}: {device} is not a device of {subcircuit.path}")
                if devices[device].kind != kind:
                    raise InputError(f"{where(path, line)}: {device} is not an {kind.upper()}MOS")
                if device in placed:
                    raise InputError(f"{where(path, line)}: {device} is placed twice")
                placed[device] = name
        for pin in pins:
            if pin not in subcircuit.ports or pin in ("VDD", "VSS"):
                raise InputError(f"{where(path, line_of(text, 'pins', start))}: {pin} is not a signal port")
        halves.append(Half(name, n, p, pins, tracks))

    unplaced = sorted(set(devices) - set(placed))
    if unplaced:
        raise InputError(f"{path}:1: no half places {', '.join(unplaced)}")
    signals = [port for port in subcircuit.ports if port not in ("VDD", "VSS")]
    pinned = [pin for half in halves for pin in half.pins]
    for port in signals:
        if pinned.count(port) != 1:
            raise InputError(f"{path}:1: port {port} must have its pin in exactly one half")
    if len(halves[0].n) != len(halves[1].n):
        raise InputError(f"{where(path, line_of(text, 'n', starts[1]))}: half {halves[1].name} has "
                         f"{len(halves[1].n)} slots and half {halves[0].name} {len(halves[0].n)}; "
                         f"both halves need the same number")
    return Plan(data["cell"], widths, tuple(halves), path)
