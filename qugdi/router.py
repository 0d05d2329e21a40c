from dataclasses import dataclass


@dataclass(frozen=True)
class Terminal:
    """Metal1 of a strap or pad; a pad with slide = (least, greatest centre) may move along its gate."""

    net: str
    x: int
    lo: int
    hi: int
    slide: tuple = None


@dataclass(frozen=True)
class Channel:
    """One half's routing problem; terminals of the rail nets hold Metal1 but take no trunk."""

    cell: str
    half: str
    tracks: tuple
    terminals: tuple
    pins: dict
    x_min: int
    x_max: int
    rails: tuple = ()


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
    pads: dict


class RouteError(Exception):
    """A channel that cannot be routed, or whose input is missing or garbled.

    pairs names the neighbouring columns, as (left x, right x), whose Metal1 met in height
    closer than the column clearance; spacing them wider may let the channel route."""

    def __init__(self, message, pairs=()):
        super().__init__(message)
        self.pairs = tuple(sorted(set(pairs)))


def _spans_clear(a, b, space):
    """Whether trunk spans a and b, each (x0, x1) with its endcaps, end at least space apart."""
    return a[1] + space <= b[0] or b[1] + space <= a[0]


def route(channel, rules, dogleg_rounds=None, passes=None):
    """Trunks, vias and branches of a channel. A test may pass smaller bounds on the dogleg rounds
    and the assignment passes, past which the route fails."""

    def fail(message, pairs=()):
        return RouteError(f"{channel.cell} half {channel.half}: {message}", pairs)

    _check_input(channel, fail)
    stacks, slides = _stacks(channel.terminals, rules, fail)

    # nets and their columns
    net_columns = {}
    for x, stack in sorted(stacks.items()):
        for net, _, _ in stack:
            net_columns.setdefault(net, []).append(x)
    trunk_nets = sorted(({net for net, columns in net_columns.items() if len(columns) > 1} | set(channel.pins))
                        - set(channel.rails))

    # doglegs until the constraint graph is acyclic
    # Each round cuts a net at a column strictly inside one of its pieces, which no earlier cut holds,
    # so the rounds are bounded by the nets' columns between their ends plus one that finds no cycle.
    cuts = {net: [] for net in trunk_nets}
    dogleg_rounds = dogleg_rounds or sum(max(len(net_columns[net]) - 2, 0) for net in trunk_nets) + 1
    for _ in range(dogleg_rounds):
        pieces = _pieces(net_columns, cuts)
        graph = _constraint_graph(stacks, pieces)
        cycle = _find_cycle(graph)
        if cycle is None:
            break
        net, x = _dogleg(cycle, graph, pieces, fail)
        cuts[net] = sorted(cuts[net] + [x])
    else:
        raise fail(f"the doglegs did not break every cycle of vertical constraints in {dogleg_rounds} rounds")

    spans = {name: _span(name, net, columns, channel, rules, fail) for name, (net, columns) in pieces.items()}
    metal = {(x, net): None if (x, net) in slides else (lo, hi) for x, stack in stacks.items() for net, lo, hi in stack}
    assignment, pads = _assign(channel, rules, stacks, slides, pieces, graph, spans, metal, fail, passes)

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
        pads=dict(sorted(pads.items())),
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

        if terminal.slide is not None:
            slide = terminal.slide
            if (not isinstance(slide, tuple) or len(slide) != 2 or not all(_is_integer(value) for value in slide)
                    or slide[0] > slide[1]):
                raise fail(f"terminal of {terminal.net} at x = {terminal.x} has a garbled slide {slide!r}")

        # the router names dogleg pieces NET/1, NET/2, so a slash in a net name could clash
        if "/" in terminal.net:
            raise fail(f"net name {terminal.net} holds '/', which names dogleg pieces")

    if not isinstance(channel.pins, dict) or not all(isinstance(net, str) for net in channel.pins):
        raise fail(f"garbled pins {channel.pins!r}")
    if not isinstance(channel.rails, (tuple, list)) or not all(isinstance(net, str) for net in channel.rails):
        raise fail(f"garbled rails {channel.rails!r}")
    nets = {terminal.net for terminal in channel.terminals}
    for net, least in sorted(channel.pins.items()):
        if net in channel.rails:
            raise fail(f"pin {net} is a rail net")
        if net not in nets:
            raise fail(f"pin {net} has no terminal")
        if not _is_integer(least) or least <= 0:
            raise fail(f"pin {net} has a garbled least length {least!r}")
        if least > channel.x_max - channel.x_min:
            raise fail(f"pin {net} needs {least} nm of trunk; x_min to x_max is {channel.x_max - channel.x_min} nm")


def _stacks(terminals, rules, fail):
    """Merged Metal1 extents of each column, (net, lo, hi) from the bottom up, and the pads that slide."""
    extents, slides = {}, {}
    for terminal in terminals:
        key = (terminal.x, terminal.net)
        lo, hi = extents.get(key, (terminal.lo, terminal.hi))
        extents[key] = (min(lo, terminal.lo), max(hi, terminal.hi))
        if terminal.slide is not None:
            slides[key] = ((terminal.lo + terminal.hi) // 2, *terminal.slide, (terminal.hi - terminal.lo) // 2)
    stacks = {}
    for (x, net), (lo, hi) in sorted(extents.items()):
        stacks.setdefault(x, []).append((net, lo, hi))
    for stack in stacks.values():
        stack.sort(key=lambda item: (item[1], item[0]))
    for x, net in sorted(slides):
        if len(stacks[x]) > 1 or sum(1 for terminal in terminals if (terminal.x, terminal.net) == (x, net)) > 1:
            raise fail(f"the pad of {net} at x = {x} slides, so it must be the only terminal of its column")

    # nets within a column
    columns = sorted(stacks)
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

    # neighbouring columns closer than the clearance must keep their Metal1 apart in height
    pairs = []
    near = [(left, right) for left in columns for right in columns if 0 < right - left < rules.column_clear]
    for left, right in near:
        for net, lo, hi in stacks[left]:
            for other, other_lo, other_hi in stacks[right]:
                if ((left, net) in slides or (right, other) in slides or net == other
                        or apart((lo, hi), (other_lo, other_hi), rules.m1_space)):
                    continue
                pairs.append((left, right))
    if pairs:
        names = ", ".join(f"x = {left} and x = {right}" for left, right in sorted(set(pairs)))
        raise fail(f"columns {names} are closer than {rules.column_clear} nm and their Metal1 meets in height",
                   pairs)
    return stacks, slides


def apart(a, b, space):
    """Whether two Metal1 spans, each (lo, hi), keep at least space between them in height."""
    return a[1] + space <= b[0] or b[1] + space <= a[0]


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


def _grown(key, y, metal, slides, rules):
    """Metal1 of a column's net once it holds a via on track y, and the centre of a pad that slides."""
    if metal[key] is None:
        _, least, greatest, half = slides[key]
        centre = min(max(y, least), greatest)
        return (min(centre - half, y - rules.pad_half), max(centre + half, y + rules.pad_half)), centre
    lo, hi = metal[key]
    return (min(lo, y - rules.pad_half), max(hi, y + rules.pad_half)), None


def _fits(net, columns, y, stacks, slides, metal, rules):
    """Whether a piece may take track y: (its own columns allow it, neighbouring pairs that forbid it)."""
    blocked = []
    for x in columns:
        (lo, hi), _ = _grown((x, net), y, metal, slides, rules)
        stack = stacks[x]
        index = next(position for position, item in enumerate(stack) if item[0] == net)
        if index + 1 < len(stack):
            above = metal[(x, stack[index + 1][0])]
            if above is not None and above[0] - hi < rules.m1_space:
                return False, ()
        if index > 0:
            below = metal[(x, stack[index - 1][0])]
            if below is not None and lo - below[1] < rules.m1_space:
                return False, ()
        for other_x in stacks:
            if other_x == x or abs(other_x - x) >= rules.column_clear:
                continue
            for other, _, _ in stacks[other_x]:
                placed = metal[(other_x, other)]
                if other != net and placed is not None and not apart((lo, hi), placed, rules.m1_space):
                    blocked.append((min(x, other_x), max(x, other_x)))
    return True, tuple(blocked)


def _growth(net, columns, y, slides, metal, rules):
    """How much the piece's Metal1 must grow, over all its columns, to hold vias on track y."""
    total = 0
    for x in columns:
        (lo, hi), _ = _grown((x, net), y, metal, slides, rules)
        if (x, net) in slides:
            total += hi - lo - 2 * slides[(x, net)][3]
        else:
            total += hi - lo - (metal[(x, net)][1] - metal[(x, net)][0])
    return total


def _assign(channel, rules, stacks, slides, pieces, graph, spans, metal, fail, passes=None):
    """Constrained left-edge from the top track down; metal grows by the via pads placed.

    A piece first reaches only the tracks that its own straps and pads cover, and waits for them
    while one lies ahead. Each pass that leaves it over lets it reach the tracks of the next least
    growth, and a pass after which no piece waits is the last. Every other pass raises at least one
    piece by one of its growth levels, so the passes are bounded by the sum over the pieces of their
    levels less one, plus one."""
    predecessors = _predecessors(graph, pieces)
    order = sorted(pieces, key=lambda name: (spans[name][0], name))
    tracks = sorted(channel.tracks, reverse=True)
    growth = {name: {y: _growth(*pieces[name], y, slides, metal, rules) for y in tracks} for name in pieces}
    levels = {name: sorted(set(growth[name].values())) for name in pieces}
    level = {name: 0 for name in pieces}
    start = dict(metal)
    passes = passes or sum(len(levels[name]) - 1 for name in pieces) + 1
    for _ in range(passes):
        reach = {name: [y for y in tracks if growth[name][y] <= levels[name][level[name]]] for name in pieces}
        metal.clear()
        metal.update(start)
        assignment, centres = {}, {}
        for y in tracks:
            if len(assignment) == len(pieces):
                break
            on_track = []
            for name in order:
                if name in assignment or not predecessors[name] <= assignment.keys():
                    continue
                if y not in reach[name] and any(track < y for track in reach[name]):
                    continue
                if not all(_spans_clear(spans[name], spans[other], rules.trunk_space) for other in on_track):
                    continue
                net, columns = pieces[name]
                fits, blocked = _fits(net, columns, y, stacks, slides, metal, rules)
                if not fits or blocked:
                    continue
                assignment[name] = y
                on_track.append(name)
                for x in columns:
                    metal[(x, net)], centre = _grown((x, net), y, metal, slides, rules)
                    if centre is not None:
                        centres[(x, net)] = centre
        left_over = sorted(set(pieces) - assignment.keys())
        waited = [name for name in left_over if level[name] + 1 < len(levels[name])]
        if not waited:
            break
        for name in waited:
            level[name] += 1
    else:
        raise fail(f"the assignment of tracks did not settle in {passes} passes")

    if left_over:
        raise fail(f"{len(channel.tracks)} tracks are not enough; left over: {', '.join(left_over)}",
                   _blocking(left_over, channel, rules, stacks, slides, pieces, spans, metal, assignment))

    # pads of nets without a trunk stay where they were drawn
    for key, (home, _, _, half) in slides.items():
        if metal[key] is None:
            metal[key] = (home - half, home + half)
            centres[key] = home
    return assignment, centres


def _blocking(left_over, channel, rules, stacks, slides, pieces, spans, metal, assignment):
    """For each piece left over, the neighbouring pairs that alone kept it off its best track."""
    pairs = []
    for name in left_over:
        net, columns = pieces[name]
        best = None
        for y in sorted(channel.tracks, reverse=True):
            others = [other for other, track in assignment.items() if track == y]
            if not all(_spans_clear(spans[name], spans[other], rules.trunk_space) for other in others):
                continue
            fits, blocked = _fits(net, columns, y, stacks, slides, metal, rules)
            if not fits:
                continue
            rank = (len(set(blocked)), _growth(net, columns, y, slides, metal, rules))
            if best is None or rank < best[0]:
                best = (rank, blocked)
        if best:
            pairs.extend(best[1])
    return pairs
