from dataclasses import dataclass


@dataclass(frozen=True)
class Terminal:
    net: str
    x: int
    lo: int
    hi: int


@dataclass(frozen=True)
class Channel:
    cell: str
    half: str
    tracks: tuple
    terminals: tuple
    pins: dict
    x_min: int
    x_max: int


@dataclass(frozen=True)
class RouterRules:
    via_half: int
    trunk_end: int
    trunk_space: int
    pad_half: int
    m1_space: int
    column_clear: int

    @classmethod
    def from_rules(cls, rules):
        via_half = rules["V1.a"] // 2

        # two columns need room for side-by-side vias and for their Metal1 bars
        column_clear = max(
            rules["V1.a"] + rules["V1.b"],
            rules["V1.a"] + 2 * rules["V1.c"] + rules["M1.b"],
        )
        return cls(
            via_half=via_half,
            trunk_end=via_half + rules["M2.c1"],
            trunk_space=rules["M2.b"],
            pad_half=via_half + rules["V1.c1"],
            m1_space=rules["M1.b"],
            column_clear=column_clear,
        )


@dataclass(frozen=True)
class Trunk:
    net: str
    y: int
    x0: int
    x1: int


@dataclass(frozen=True)
class Via:
    net: str
    x: int
    y: int


@dataclass(frozen=True)
class Branch:
    net: str
    x: int
    lo: int
    hi: int


@dataclass(frozen=True)
class Routing:
    trunks: tuple
    vias: tuple
    branches: tuple
    tracks_used: int
    assignment: dict


class RouteError(Exception):
    """A channel that cannot be routed, or whose input is missing or garbled."""


def _spans_clear(a, b, space):
    """Whether trunk spans a and b, each (x0, x1) with its endcaps, end at least space apart."""
    return a[1] + space <= b[0] or b[1] + space <= a[0]


def route(channel, rules):
    def fail(message):
        return RouteError(f"{channel.cell} half {channel.half}: {message}")

    _check_input(channel, fail)
    stacks = _stacks(channel.terminals, rules, fail)

    # nets and their columns
    net_columns = {}
    for x, stack in sorted(stacks.items()):
        for net, _, _ in stack:
            net_columns.setdefault(net, []).append(x)
    trunk_nets = sorted({net for net, columns in net_columns.items() if len(columns) > 1} | set(channel.pins))

    # doglegs until the constraint graph is acyclic
    cuts = {net: [] for net in trunk_nets}
    while True:
        pieces = _pieces(net_columns, cuts)
        graph = _constraint_graph(stacks, pieces)
        cycle = _find_cycle(graph)
        if cycle is None:
            break
        net, x = _dogleg(cycle, graph, pieces, fail)
        cuts[net] = sorted(cuts[net] + [x])

    spans = {name: _span(name, net, columns, channel, rules, fail) for name, (net, columns) in pieces.items()}
    metal = {(x, net): (lo, hi) for x, stack in stacks.items() for net, lo, hi in stack}
    assignment = _assign(channel, rules, stacks, pieces, graph, spans, metal, fail)

    # results
    trunks = tuple(Trunk(name, assignment[name], *spans[name]) for name in sorted(pieces))
    vias = tuple(sorted(
        (Via(name, x, assignment[name]) for name, (_, columns) in pieces.items() for x in columns),
        key=lambda via: (via.x, via.y, via.net),
    ))
    branches = tuple(sorted(
        (Branch(net, x, lo, hi) for (x, net), (lo, hi) in metal.items()),
        key=lambda branch: (branch.x, branch.lo, branch.net),
    ))
    return Routing(
        trunks=trunks,
        vias=vias,
        branches=branches,
        tracks_used=len(set(assignment.values())),
        assignment=dict(sorted(assignment.items())),
    )


def _is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _check_input(channel, fail):
    if not _is_integer(channel.x_min) or not _is_integer(channel.x_max) or channel.x_min >= channel.x_max:
        raise fail(f"garbled trunk range x_min {channel.x_min!r}, x_max {channel.x_max!r}")

    if not isinstance(channel.tracks, (tuple, list)) or not all(_is_integer(y) for y in channel.tracks):
        raise fail(f"garbled tracks {channel.tracks!r}")
    if len(set(channel.tracks)) != len(channel.tracks):
        raise fail(f"tracks {sorted(channel.tracks)} name one y twice")

    if not isinstance(channel.terminals, (tuple, list)) or not channel.terminals:
        raise fail("no terminals")
    for terminal in channel.terminals:
        if not isinstance(terminal, Terminal) or not isinstance(terminal.net, str) or not terminal.net:
            raise fail(f"garbled terminal {terminal!r}")
        if not all(_is_integer(value) for value in (terminal.x, terminal.lo, terminal.hi)):
            raise fail(f"terminal {terminal!r} is not in integer nanometres")
        if terminal.lo >= terminal.hi:
            raise fail(f"terminal of {terminal.net} at x = {terminal.x} runs from {terminal.lo} to {terminal.hi}")

        # the router names dogleg pieces NET/1, NET/2, so a slash in a net name could clash
        if "/" in terminal.net:
            raise fail(f"net name {terminal.net} holds '/', which names dogleg pieces")

    if not isinstance(channel.pins, dict) or not all(isinstance(net, str) for net in channel.pins):
        raise fail(f"garbled pins {channel.pins!r}")
    nets = {terminal.net for terminal in channel.terminals}
    for net, least in sorted(channel.pins.items()):
        if net not in nets:
            raise fail(f"pin {net} has no terminal")
        if not _is_integer(least) or least <= 0:
            raise fail(f"pin {net} has a garbled least length {least!r}")
        if least > channel.x_max - channel.x_min:
            raise fail(f"pin {net} needs {least} nm of trunk; x_min to x_max is {channel.x_max - channel.x_min} nm")


def _stacks(terminals, rules, fail):
    """Merged Metal1 extents of each column, (net, lo, hi) from the bottom up."""
    extents = {}
    for terminal in terminals:
        key = (terminal.x, terminal.net)
        lo, hi = extents.get(key, (terminal.lo, terminal.hi))
        extents[key] = (min(lo, terminal.lo), max(hi, terminal.hi))
    stacks = {}
    for (x, net), (lo, hi) in sorted(extents.items()):
        stacks.setdefault(x, []).append((net, lo, hi))
    for stack in stacks.values():
        stack.sort(key=lambda item: (item[1], item[0]))

    # column pitch
    columns = sorted(stacks)
    for left, right in zip(columns, columns[1:]):
        if right - left < rules.column_clear:
            raise fail(f"columns x = {left} and x = {right} are closer than {rules.column_clear} nm")

    # nets within a column
    for x in columns:
        for (lower, lower_lo, lower_hi), (upper, upper_lo, upper_hi) in zip(stacks[x], stacks[x][1:]):
            if upper_lo <= lower_hi:
                raise fail(
                    f"column x = {x} cannot be routed: {lower} from {lower_lo} to {lower_hi} "
                    f"and {upper} from {upper_lo} to {upper_hi} interleave"
                )
            if upper_lo - lower_hi < rules.m1_space:
                raise fail(
                    f"column x = {x} cannot be routed: {lower} ends at {lower_hi} and {upper} "
                    f"begins at {upper_lo}, closer than {rules.m1_space} nm"
                )
    return stacks


def _pieces(net_columns, cuts):
    """Trunk (sub)nets: name -> (net, columns); a piece holds the cut columns at both its ends."""
    pieces = {}
    for net, net_cuts in cuts.items():
        columns = net_columns[net]
        if not net_cuts:
            pieces[net] = (net, tuple(columns))
            continue
        bounds = [columns[0], *net_cuts, columns[-1]]
        for number, (left, right) in enumerate(zip(bounds, bounds[1:]), 1):
            pieces[f"{net}/{number}"] = (net, tuple(x for x in columns if left <= x <= right))
    return pieces


def _constraint_graph(stacks, pieces):
    """Vertical constraints: node -> {node below: columns}; nodes are trunk pieces and nets without a trunk."""
    covering = {}
    for name, (net, columns) in sorted(pieces.items()):
        for x in columns:
            covering.setdefault((x, net), []).append(name)

    graph = {name: {} for name in pieces}
    for x, stack in stacks.items():
        for net, _, _ in stack:
            for node in covering.get((x, net), [net]):
                graph.setdefault(node, {})
        for (lower, _, _), (upper, _, _) in zip(stack, stack[1:]):
            for above in covering.get((x, upper), [upper]):
                for below in covering.get((x, lower), [lower]):
                    graph[above].setdefault(below, set()).add(x)
    return graph


def _find_cycle(graph):
    state = {}
    path = []

    def visit(node):
        state[node] = "open"
        path.append(node)
        for successor in sorted(graph[node]):
            if state.get(successor) == "open":
                return path[path.index(successor):]
            if successor not in state:
                found = visit(successor)
                if found:
                    return found
        state[node] = "closed"
        path.pop()
        return None

    for node in sorted(graph):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return None


def _dogleg(cycle, graph, pieces, fail):
    """Net and column to cut so that a piece of the cycle has its incoming and outgoing constraints on either side."""
    candidates = []
    for index, name in enumerate(cycle):
        if name not in pieces:
            continue
        incoming = graph[cycle[index - 1]][name]
        outgoing = graph[name][cycle[(index + 1) % len(cycle)]]
        net, columns = pieces[name]
        for x in columns[1:-1]:
            if max(incoming) < x < min(outgoing) or max(outgoing) < x < min(incoming):
                candidates.append((name, x, net))
    if not candidates:
        order = " above ".join(cycle + [cycle[0]])
        raise fail(f"vertical constraints {order} form a cycle that no dogleg breaks")
    _, x, net = min(candidates)
    return net, x


def _span(name, net, columns, channel, rules, fail):
    x0 = columns[0] - rules.trunk_end
    x1 = columns[-1] + rules.trunk_end
    if x0 < channel.x_min or x1 > channel.x_max:
        raise fail(f"trunk of {name} from {x0} to {x1} leaves x_min {channel.x_min} to x_max {channel.x_max}")

    # widen a pin to the right, then to the left
    least = channel.pins.get(net, 0)
    if x1 - x0 < least:
        x1 = min(channel.x_max, x0 + least)
        x0 = max(channel.x_min, x1 - least)
    return x0, x1


def _predecessors(graph, pieces):
    """Trunk pieces above each piece, reached directly or through nets without a trunk."""
    parents = {}
    for node, successors in graph.items():
        for successor in successors:
            parents.setdefault(successor, set()).add(node)

    found = {}
    for name in pieces:
        above, seen, pending = set(), set(), list(parents.get(name, ()))
        while pending:
            node = pending.pop()
            if node in seen:
                continue
            seen.add(node)
            if node in pieces:
                above.add(node)
            else:
                pending.extend(parents.get(node, ()))
        found[name] = above
    return found


def _fits(net, columns, y, stacks, metal, rules):
    for x in columns:
        lo, hi = metal[(x, net)]
        lo, hi = min(lo, y - rules.pad_half), max(hi, y + rules.pad_half)
        stack = stacks[x]
        index = next(position for position, item in enumerate(stack) if item[0] == net)
        if index + 1 < len(stack) and metal[(x, stack[index + 1][0])][0] - hi < rules.m1_space:
            return False
        if index > 0 and lo - metal[(x, stack[index - 1][0])][1] < rules.m1_space:
            return False
    return True


def _assign(channel, rules, stacks, pieces, graph, spans, metal, fail):
    """Constrained left-edge from the top track down; metal grows by the via pads placed."""
    predecessors = _predecessors(graph, pieces)
    order = sorted(pieces, key=lambda name: (spans[name][0], name))
    assignment = {}
    for y in sorted(channel.tracks, reverse=True):
        if len(assignment) == len(pieces):
            break
        on_track = []
        for name in order:
            if name in assignment or not predecessors[name] <= assignment.keys():
                continue
            if not all(_spans_clear(spans[name], spans[other], rules.trunk_space) for other in on_track):
                continue
            net, columns = pieces[name]
            if not _fits(net, columns, y, stacks, metal, rules):
                continue
            assignment[name] = y
            on_track.append(name)
            for x in columns:
                lo, hi = metal[(x, net)]
                metal[(x, net)] = (min(lo, y - rules.pad_half), max(hi, y + rules.pad_half))

    left_over = sorted(set(pieces) - assignment.keys())
    if left_over:
        raise fail(f"{len(channel.tracks)} tracks are not enough; left over: {', '.join(left_over)}")
    return assignment
