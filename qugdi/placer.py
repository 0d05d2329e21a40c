from dataclasses import dataclass

from qugdi import InputError
from qugdi.plan import EMPTY

RAIL_OF_ROW = {"n": "VSS", "p": "VDD"}


@dataclass(frozen=True)
class Placed:
    device: object
    left: str
    right: str


@dataclass(frozen=True)
class Contact:
    row: str
    net: str
    x: int
    width: int


@dataclass(frozen=True)
class Island:
    row: str
    x0: int
    x1: int
    width: int


@dataclass(frozen=True)
class Gate:
    x: int
    n: object
    p: object


@dataclass(frozen=True)
class HalfPlacement:
    name: str
    pins: tuple
    tracks: int
    gates: tuple
    contacts: tuple
    islands: tuple


@dataclass(frozen=True)
class Placement:
    width: int
    halves: tuple
    crossings: tuple


def orient(devices):
    """Flip each device of a row so that neighbours share diffusion wherever their nets allow."""
    states = [(0, ())]
    for device in devices:
        if device is None:
            best = min(states, key=_rank)
            states = [(best[0], best[1] + (None,))]
            continue
        options = [(device.drain, device.source), (device.source, device.drain)]
        if options[0] == options[1]:
            options = options[:1]
        new_states = []
        for left, right in options:
            candidates = []
            for cost, chosen in states:
                before = chosen[-1] if chosen else None
                breaks = cost + (1 if before is not None and before.right != left else 0)
                candidates.append((breaks, chosen + (Placed(device, left, right),)))
            new_states.append(min(candidates, key=_rank))
        states = new_states
    return min(states, key=_rank)[1]


def _rank(state):
    cost, chosen = state
    return cost, tuple((placed.left, placed.right) if placed else ("", "") for placed in chosen)


def _breaks(row):
    result = set()
    for slot in range(1, len(row)):
        left, right = row[slot - 1], row[slot]
        if left is not None and right is not None and left.right != right.left:
            result.add(slot)
    return result


def place(subcircuit, plan, template):
    devices = {device.name: device for device in subcircuit.devices}
    rows = []
    for half in plan.halves:
        rows.append({kind: orient([None if name == EMPTY else devices[name] for name in getattr(half, kind)])
                     for kind in ("n", "p")})

    slots = len(plan.halves[0].n)
    split = set()
    for half_rows in rows:
        for row in half_rows.values():
            split |= _breaks(row)

    left_x, right_x, gate_x = [], [], []
    x = template.first_column
    for slot in range(slots + 1):
        left_x.append(x)
        x += template.break_pitch if slot in split else 0
        right_x.append(x)
        if slot < slots:
            x += template.column_pitch
            gate_x.append(x)
            x += template.column_pitch
    last = right_x[-1]
    width = -(-(last + template.first_column) // 480) * 480

    halves = []
    for half, half_rows in zip(plan.halves, rows):
        contacts, islands = [], []
        for kind, row in half_rows.items():
            columns = {}
            for slot in range(slots + 1):
                left = row[slot - 1] if slot > 0 else None
                right = row[slot] if slot < slots else None
                if left and right and left.right == right.left:
                    contact = Contact(kind, left.right, left_x[slot], max(left.device.width, right.device.width))
                    contacts.append(contact)
                    columns[(slot, "left")] = columns[(slot, "right")] = contact.x
                    continue
                if left:
                    contacts.append(Contact(kind, left.right, left_x[slot], left.device.width))
                    columns[(slot, "left")] = left_x[slot]
                if right:
                    contacts.append(Contact(kind, right.left, right_x[slot], right.device.width))
                    columns[(slot, "right")] = right_x[slot]
            for slot, placed in enumerate(row):
                if placed:
                    islands.append(Island(kind, columns[(slot, "right")], columns[(slot + 1, "left")],
                                          placed.device.width))
        gates = tuple(Gate(gate_x[slot], half_rows["n"][slot], half_rows["p"][slot]) for slot in range(slots))
        halves.append(HalfPlacement(half.name, half.pins, half.tracks, gates, tuple(contacts), tuple(islands)))

    for half in halves:
        for contact in half.contacts:
            if contact.net == RAIL_OF_ROW["p" if contact.row == "n" else "n"]:
                raise InputError(f"{plan.path}: {contact.net} on an {contact.row.upper()}MOS diffusion "
                                 f"in half {half.name} cannot reach its rail")

    crossings = []
    for lower, upper in zip(halves[0].gates, halves[1].gates):
        if lower.p and upper.p and lower.p.device.gate == upper.p.device.gate:
            crossings.append((lower.x, lower.p.device.gate))
    return Placement(width, tuple(halves), tuple(crossings))
