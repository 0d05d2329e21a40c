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
class Column:
    kind: str
    x: int


@dataclass(frozen=True)
class HalfPlacement:
    name: str
    pins: tuple
    tracks: int
    gates: tuple
    contacts: tuple
    islands: tuple
    columns: tuple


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


def internal_nets(subcircuit):
    """Nets that join two diffusions of equal width and nothing else, which need no contact where they are shared."""
    uses, widths = {}, {}
    for device in subcircuit.devices:
        for role, net in (("diffusion", device.drain), ("gate", device.gate), ("diffusion", device.source)):
            uses.setdefault(net, []).append(role)
            if role == "diffusion":
                widths.setdefault(net, set()).add(device.width)

    # a width step under an uncontacted node would stand too close to both gates
    return {net for net, roles in uses.items()
            if net not in subcircuit.ports and roles == ["diffusion", "diffusion"] and len(widths[net]) == 1}


def _boundary(rows, slot, slots, internal):
    """What one half draws between slots slot - 1 and slot: "break", "contact" or "none"."""
    kinds = set()
    for row in rows.values():
        left = row[slot - 1] if slot > 0 else None
        right = row[slot] if slot < slots else None
        if left and right:
            if left.right != right.left:
                kinds.add("break")
            elif left.right not in internal:
                kinds.add("contact")
        elif left or right:
            kinds.add("contact")
    if "break" in kinds:
        return "break"
    return "contact" if kinds else "none"


def _sequence(rows, slots, internal):
    """Columns of one half from left to right, as (kind, slot, side)."""
    sequence = []
    for slot in range(slots + 1):
        boundary = _boundary(rows, slot, slots, internal)
        if boundary == "break":
            sequence += [("contact", slot, "left"), ("contact", slot, "right")]
        elif boundary == "contact":
            sequence.append(("contact", slot, ""))
        if slot < slots and any(row[slot] for row in rows.values()):
            sequence.append(("gate", slot, ""))
    return sequence


def least_pitch(left, right, template):
    """The closest two neighbouring columns may stand when their Metal1 does not meet in height."""
    kinds = (left[0], right[0])
    if kinds == ("contact", "contact"):
        return template.break_pitch
    if kinds == ("gate", "gate"):
        return template.poly_pitch
    return template.contact_pitch


def _positions(sequences, pitches, crossing_slots, template, cell, rounds=None):
    """x of every column: each half packed from the left, crossing gates of both halves lined up.

    Floors only rise, and a column's x depends on the floors at and left of it alone, so once the
    crossings to the left of a crossing hold still, it is lined up within one more round. The rounds
    are bounded by the count of crossings plus one, the last of which changes nothing."""
    rounds = rounds or len(crossing_slots) + 1
    floors = [dict() for _ in sequences]
    for _ in range(rounds):
        positions = []
        for index, sequence in enumerate(sequences):
            xs, x = [], None
            for column, item in enumerate(sequence):
                if x is None:
                    x = template.first_column
                else:
                    x += pitches[index][column - 1]
                x = max(x, floors[index].get(column, x))
                xs.append(x)
            positions.append(xs)
        changed = False
        for slot in crossing_slots:
            columns = [sequence.index(("gate", slot, "")) for sequence in sequences]
            aligned = max(xs[column] for xs, column in zip(positions, columns))
            for index, column in enumerate(columns):
                if positions[index][column] < aligned:
                    floors[index][column] = aligned
                    changed = True
        if not changed:
            break
    else:
        raise InputError(f"{cell}: the alignment of crossing gates did not settle in {rounds} rounds")

    # columns ahead of a half's first crossing close up to it, leaving the slack at the cell's side
    # rather than in a diffusion
    for sequence, xs, half_pitches in zip(sequences, positions, pitches):
        firsts = [sequence.index(("gate", slot, "")) for slot in crossing_slots]
        if firsts:
            for column in range(min(firsts) - 1, -1, -1):
                xs[column] = xs[column + 1] - half_pitches[column]
    return positions


def place(subcircuit, plan, template, wide=None):
    """Rows of both halves in plan order; wide maps (half, pair) to a pitch wider than the least.

    Pair k of a half lies between its columns k and k + 1."""
    wide = wide or {}
    devices = {device.name: device for device in subcircuit.devices}
    rows = []
    for half in plan.halves:
        rows.append({kind: orient([None if name == EMPTY else devices[name] for name in getattr(half, kind)])
                     for kind in ("n", "p")})
    slots = len(plan.halves[0].n)
    internal = internal_nets(subcircuit)

    crossing_slots = []
    for slot in range(slots):
        lower, upper = rows[0]["p"][slot], rows[1]["p"][slot]
        if lower and upper and lower.device.gate == upper.device.gate:
            crossing_slots.append(slot)

    sequences = [_sequence(half_rows, slots, internal) for half_rows in rows]
    pitches = []
    for index, sequence in enumerate(sequences):
        pitches.append([max(least_pitch(left, right, template), wide.get((index, pair), 0))
                        for pair, (left, right) in enumerate(zip(sequence, sequence[1:]))])
    positions = _positions(sequences, pitches, crossing_slots, template, plan.cell)
    last = max(xs[-1] for xs in positions if xs)
    width = -(-(last + template.first_column) // 480) * 480

    halves = []
    for half, half_rows, sequence, xs in zip(plan.halves, rows, sequences, positions):
        at = dict(zip(sequence, xs))
        gate_x = {slot: at[("gate", slot, "")] for slot in range(slots) if ("gate", slot, "") in at}

        def edge(slot, side):
            if ("contact", slot, side) in at:
                return at[("contact", slot, side)]
            if ("contact", slot, "") in at:
                return at[("contact", slot, "")]

            # an uncontacted node lies halfway between its gates
            return (gate_x[slot - 1] + gate_x[slot]) // 2 // template.grid * template.grid

        contacts, islands = [], []
        for kind, row in half_rows.items():
            columns, reaches = {}, {}
            for slot in range(slots + 1):
                left = row[slot - 1] if slot > 0 else None
                right = row[slot] if slot < slots else None
                if left and right and left.right == right.left:
                    x = edge(slot, "left")
                    columns[(slot, "left")] = columns[(slot, "right")] = x
                    narrow = min(left.device.width, right.device.width)
                    if left.right in internal:
                        reaches[(slot, "left")] = reaches[(slot, "right")] = 0
                        continue

                    # the narrower device's Activ holds the contacts, and the wider one stops just past
                    # its own drain extension, so that its step stands clear of the narrower device's gate
                    contacts.append(Contact(kind, left.right, x, narrow))
                    wide_left = template.activ_extension - (x - gate_x[slot - 1])
                    wide_right = template.activ_extension - (gate_x[slot] - x)
                    reaches[(slot, "left")] = (template.activ_reach if left.device.width == narrow
                                               else max(wide_left, 0))
                    reaches[(slot, "right")] = (template.activ_reach if right.device.width == narrow
                                                else max(wide_right, 0))
                    continue
                if left:
                    columns[(slot, "left")] = edge(slot, "left")
                    reaches[(slot, "left")] = template.activ_reach
                    contacts.append(Contact(kind, left.right, columns[(slot, "left")], left.device.width))
                if right:
                    columns[(slot, "right")] = edge(slot, "right")
                    reaches[(slot, "right")] = template.activ_reach
                    contacts.append(Contact(kind, right.left, columns[(slot, "right")], right.device.width))
            for slot, placed in enumerate(row):
                if placed:
                    islands.append(Island(kind, columns[(slot, "right")] - reaches[(slot, "right")],
                                          columns[(slot + 1, "left")] + reaches[(slot + 1, "left")],
                                          placed.device.width))
        gates = tuple(Gate(gate_x[slot], half_rows["n"][slot], half_rows["p"][slot]) for slot in sorted(gate_x))
        columns = tuple(Column(kind, x) for (kind, _, _), x in zip(sequence, xs))
        halves.append(HalfPlacement(half.name, half.pins, half.tracks, gates, tuple(contacts), tuple(islands),
                                    columns))

    for half in halves:
        for contact in half.contacts:
            if contact.net == RAIL_OF_ROW["p" if contact.row == "n" else "n"]:
                raise InputError(f"{plan.path}: {contact.net} on an {contact.row.upper()}MOS diffusion "
                                 f"in half {half.name} cannot reach its rail")

    crossings = []
    for slot in crossing_slots:
        crossings.append((positions[0][sequences[0].index(("gate", slot, ""))], rows[0]["p"][slot].device.gate))
    return Placement(width, tuple(halves), tuple(crossings))
