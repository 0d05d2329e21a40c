import random

import pytest

from qugdi import rules as rule_table
from qugdi.router import Channel, RouteError, RouterRules, Terminal, _spans_clear, route

RULES = RouterRules(via_half=95, trunk_end=145, trunk_space=210, pad_half=145, m1_space=180, column_clear=410)
TRACKS = tuple(range(140, 4000, 420))


def channel(*terminals, tracks=TRACKS, pins=None, x_min=-1000, x_max=10000, rails=()):
    return Channel("qugdi_test", "sum", tuple(tracks), tuple(Terminal(*item) for item in terminals),
                   pins or {}, x_min, x_max, rails)


def check(routing, channel):
    trunks = {trunk.net: trunk for trunk in routing.trunks}
    branches = {(branch.x, branch.net): branch for branch in routing.branches}

    # trunks on one track
    for trunk in routing.trunks:
        for other in routing.trunks:
            if other.y == trunk.y and other.x0 > trunk.x0:
                assert other.x0 - trunk.x1 >= RULES.trunk_space, (trunk, other)

    # metal1 in each column
    for branch in routing.branches:
        for other in routing.branches:
            if other.x == branch.x and other.lo > branch.lo:
                assert other.lo - branch.hi >= RULES.m1_space, (branch, other)

    # vias on trunks and branches
    assert {via.net for via in routing.vias} == set(trunks)
    for via in routing.vias:
        trunk = trunks[via.net]
        assert trunk.y == via.y and trunk.x0 <= via.x - RULES.trunk_end and via.x + RULES.trunk_end <= trunk.x1
        branch = branches[(via.x, via.net.split("/")[0])]
        assert branch.lo <= via.y - RULES.pad_half and via.y + RULES.pad_half <= branch.hi
    for terminal in channel.terminals:
        branch = branches[(terminal.x, terminal.net)]
        lo, hi = terminal.lo, terminal.hi
        if terminal.slide:
            centre = routing.pads[(terminal.x, terminal.net)]
            assert terminal.slide[0] <= centre <= terminal.slide[1]
            lo, hi = centre - (hi - lo) // 2, centre + (hi - lo) // 2
        assert branch.lo <= lo and hi <= branch.hi

    # every column of a multi-column net joined through its pieces
    for net in {terminal.net for terminal in channel.terminals}:
        columns = {terminal.x for terminal in channel.terminals if terminal.net == net}
        pieces = {via.net: set() for via in routing.vias if via.net.split("/")[0] == net}
        for via in routing.vias:
            if via.net in pieces:
                pieces[via.net].add(via.x)
        if len(columns) > 1:
            assert pieces, net
            joined = set(pieces.pop(min(pieces)))
            while pieces:
                touching = [name for name in sorted(pieces) if pieces[name] & joined]
                assert touching, (net, pieces)
                joined |= pieces.pop(touching[0])
            assert joined == columns


def density(trunks):
    return max(sum(other.x0 <= trunk.x0 <= other.x1 for other in trunks) for trunk in trunks)


OPTIMAL = (
    ("A", 0, 500, 800), ("A", 1000, 500, 800), ("A", 2000, 500, 800),
    ("B", 500, 500, 800), ("B", 3000, 500, 800),
    ("C", 1000, 2600, 2900), ("C", 1500, 500, 800),
    ("D", 2500, 500, 800), ("D", 3500, 500, 800),
    ("E", 4000, 500, 800), ("E", 4500, 500, 800),
)

CYCLE = (
    ("A", 0, 3000, 3300), ("B", 0, 500, 800),
    ("A", 500, 3000, 3300),
    ("B", 1000, 3000, 3300), ("A", 1000, 500, 800),
)


def test_from_rules():
    assert RouterRules.from_rules(rule_table.load()) == RULES


def test_optimal_tracks():
    case = channel(*OPTIMAL)
    routing = route(case, RULES)
    check(routing, case)
    assert density(routing.trunks) == 3
    assert routing.tracks_used == 3
    assert routing.assignment["C"] > routing.assignment["A"]


def test_cycle_broken_by_dogleg():
    case = channel(*CYCLE)
    routing = route(case, RULES)
    check(routing, case)
    assert sorted(routing.assignment) == ["A/1", "A/2", "B"]
    assert routing.assignment["A/1"] > routing.assignment["B"] > routing.assignment["A/2"]
    assert [(trunk.net, trunk.x0, trunk.x1) for trunk in routing.trunks] == [
        ("A/1", -145, 645), ("A/2", 355, 1145), ("B", -145, 1145)]
    (split,) = [branch for branch in routing.branches if branch.x == 500]
    assert split.lo == routing.assignment["A/2"] - 145 and split.hi == max(3300, routing.assignment["A/1"] + 145)


# Two copies of CYCLE side by side need a dogleg each, so a third round finds no cycle. Each copy
# has one column between its ends, which makes 3 the default bound as well.
def test_dogleg_rounds_bound():
    copy = tuple((net.replace("A", "C").replace("B", "D"), x + 3000, lo, hi) for net, x, lo, hi in CYCLE)
    case = channel(*CYCLE, *copy)
    for rounds in (None, 3):
        routing = route(case, RULES, dogleg_rounds=rounds)
        check(routing, case)
        assert sorted(routing.assignment) == ["A/1", "A/2", "B", "C/1", "C/2", "D"]
    with pytest.raises(RouteError) as error:
        route(case, RULES, dogleg_rounds=2)
    assert str(error.value) == ("qugdi_test half sum: the doglegs did not break every cycle of vertical "
                                "constraints in 2 rounds")
    assert error.value.pairs == ()


# B and A swap places in height between x = 1000 and 3000, and A has columns 500 and 2000 between
# its ends; a cut at 500 would part the constraints at 0 and 1000, so the dogleg goes at 2000
@pytest.mark.parametrize("b_above_on_the_left", [True, False], ids=["b_above_on_the_left", "a_above_on_the_left"])
def test_dogleg_lies_past_every_column_of_a_constraint(b_above_on_the_left):
    low, high = (500, 800), (3000, 3300)
    left_a, left_b = (low, high) if b_above_on_the_left else (high, low)
    case = channel(("A", 0, *left_a), ("B", 0, *left_b), ("A", 500, 1500, 1800),
                   ("A", 1000, *left_a), ("B", 1000, *left_b), ("A", 2000, 1500, 1800),
                   ("A", 3000, *left_b), ("B", 3000, *left_a))
    routing = route(case, RULES)
    check(routing, case)
    assert [(trunk.net, trunk.x0, trunk.x1) for trunk in routing.trunks] == [
        ("A/1", -145, 2145), ("A/2", 1855, 3145), ("B", -145, 3145)]
    lower, upper = ("A/1", "A/2") if b_above_on_the_left else ("A/2", "A/1")
    assert routing.assignment[upper] > routing.assignment["B"] > routing.assignment[lower]


def test_cycle_without_dogleg_column():
    case = channel(("A", 0, 3000, 3300), ("B", 0, 500, 800), ("B", 1000, 3000, 3300), ("A", 1000, 500, 800))
    with pytest.raises(RouteError, match=r"qugdi_test half sum: vertical constraints A above B above A"):
        route(case, RULES)


def test_overflow():
    nets = [("A", 0), ("B", 500), ("C", 1000), ("D", 1500), ("E", 2000)]
    terminals = [(net, x + offset, 500, 800) for net, x in nets for offset in (0, 2500)]
    with pytest.raises(RouteError) as error:
        route(channel(*terminals, tracks=(140, 560, 980)), RULES)
    assert str(error.value) == "qugdi_test half sum: 3 tracks are not enough; left over: D, E"


@pytest.mark.parametrize("gap, tracks", [(0, 1), (-1, 2)])
@pytest.mark.parametrize("long_first", [True, False])
@pytest.mark.parametrize("reverse", [False, True])
def test_track_sharing_limit(gap, tracks, long_first, reverse):
    # spans are via +- 145, so vias 500 apart leave exactly 210 nm between the trunks
    if long_first:
        terminals = [("L", 0, 500, 800), ("L", 2000, 500, 800), ("S", 2500 + gap, 500, 800), ("S", 3000, 500, 800)]
    else:
        terminals = [("S", 0, 500, 800), ("S", 500, 500, 800), ("L", 1000 + gap, 500, 800), ("L", 3000, 500, 800)]
    if reverse:
        terminals.reverse()
    case = channel(*terminals)
    routing = route(case, RULES)
    check(routing, case)
    assert routing.tracks_used == tracks
    assert _spans_clear((0, 100), (310 + gap, 1000), 210) == (tracks == 1)
    assert _spans_clear((310 + gap, 1000), (0, 100), 210) == (tracks == 1)


@pytest.mark.parametrize("terminals", [OPTIMAL, CYCLE])
def test_deterministic(terminals):
    pins = {"A": 3000, "B": 2000}
    first = route(channel(*terminals, pins=pins), RULES)
    shuffled = list(terminals)
    random.Random(7).shuffle(shuffled)
    again = route(channel(*shuffled, tracks=reversed(TRACKS), pins=dict(reversed(pins.items()))), RULES)
    assert again == first
    assert list(again.assignment.items()) == list(first.assignment.items())


@pytest.mark.parametrize("least, x0, x1", [(600, -145, 455), (1200, -200, 1000)])
def test_pin_trunk(least, x0, x1):
    case = channel(("P", 0, 500, 800), pins={"P": least}, x_min=-200, x_max=1000)
    routing = route(case, RULES)
    check(routing, case)
    assert [(trunk.net, trunk.x0, trunk.x1) for trunk in routing.trunks] == [("P", x0, x1)]


def test_column_limits_pass():
    case = channel(("A", 0, 500, 800), ("B", 0, 980, 1200), ("A", 410, 500, 800), ("B", 820, 500, 800))
    check(route(case, RULES), case)


def test_a_trunk_range_of_one_nm_is_accepted():
    case = channel(("A", 0, 500, 800), x_min=500, x_max=501)
    assert route(case, RULES).trunks == ()


def test_trunk_may_end_on_the_range():
    case = channel(("A", 0, 500, 800), ("A", 500, 500, 800), x_min=-145, x_max=645)
    routing = route(case, RULES)
    check(routing, case)
    assert [(trunk.x0, trunk.x1) for trunk in routing.trunks] == [(-145, 645)]


@pytest.mark.parametrize("terminals, settings, message", [
    ([("A", 0, 500, 800), ("B", 0, 979, 1200)], {}, "column x = 0 cannot be routed: A ends at 800"),
    ([("A", 0, 500, 800), ("B", 0, 801, 1200)], {}, "A ends at 800 and B begins at 801, closer than 180 nm"),
    ([("A", 0, 500, 800), ("B", 0, 800, 1200)], {}, "A from 500 to 800 and B from 800 to 1200 interleave"),
    ([("A", 0, 100, 200), ("A", 0, 900, 1000), ("B", 0, 450, 550)], {}, "A from 100 to 1000 and B from 450"),
    ([("A", 0, 800, 500)], {}, "terminal of A at x = 0 runs from 800 to 500"),
    ([("A", 0, 500, 500)], {}, "terminal of A at x = 0 runs from 500 to 500"),
    ([(5, 0, 500, 800)], {}, "garbled terminal"),
    ([("", 0, 500, 800)], {}, "garbled terminal"),
    ([("A", 0.5, 500, 800)], {}, "is not in integer nanometres"),
    ([("A/1", 0, 500, 800)], {}, "net name A/1"),
    ([], {}, "no terminals"),
    ([("A", 0, 500, 800)], {"pins": {"Q": 500}}, "pin Q has no terminal"),
    ([("A", 0, 500, 800)], {"pins": {"A": 0}}, "pin A has a garbled least length"),
    ([("A", 0, 500, 800)], {"pins": {1: 500}}, "garbled pins"),
    ([("A", 0, 500, 800)], {"pins": {"A": 1201}, "x_min": -200, "x_max": 1000}, "pin A needs 1201 nm"),
    ([("A", 0, 500, 800), ("A", 500, 500, 800)], {"x_min": -144}, "trunk of A from -145 to 645 leaves"),
    ([("A", 0, 500, 800), ("A", 500, 500, 800)], {"x_max": 644}, "trunk of A from -145 to 645 leaves"),
    ([("A", 0, 500, 800)], {"tracks": (140, 560, 140)}, "name one y twice"),
    ([("A", 0, 500, 800)], {"x_min": 500, "x_max": 500}, "garbled trunk range x_min 500, x_max 500"),
    ([("A", 0, 500, 800)], {"x_min": 501, "x_max": 500}, "garbled trunk range x_min 501, x_max 500"),
    ([("A", 0, 500, 800)], {"x_min": 0.5}, "garbled trunk range x_min 0.5"),
    ([("A", 0, 500, 800)], {"rails": ("VSS", 5)}, "garbled rails ('VSS', 5)"),
    ([("A", 0, 500, 800)], {"rails": "VSS"}, "garbled rails 'VSS'"),
])
def test_garbled_input(terminals, settings, message):
    with pytest.raises(RouteError, match="qugdi_test half sum: ") as error:
        route(channel(*terminals, **settings), RULES)
    assert message in str(error.value)


@pytest.mark.parametrize("gap, good", [(180, True), (179, False)])
@pytest.mark.parametrize("lower_left", [True, False])
def test_close_columns_keep_their_metal1_apart_in_height(gap, good, lower_left):
    lower, upper = (0, 255) if lower_left else (255, 0)
    case = channel(("A", lower, 500, 800), ("B", upper, 800 + gap, 1200), ("A", 1000, 500, 800),
                   ("B", 1255, 800 + gap, 1200))
    if good:
        check(route(case, RULES), case)
    else:
        with pytest.raises(RouteError, match="closer than 410 nm and their Metal1 meets in height") as error:
            route(case, RULES)
        assert error.value.pairs == ((0, 255), (1000, 1255))


@pytest.mark.parametrize("pitch, good", [(410, True), (409, False)])
@pytest.mark.parametrize("reverse", [False, True])
def test_columns_whose_metal1_meets_keep_the_via_pitch(pitch, good, reverse):
    terminals = [("A", 0, 500, 800), ("B", pitch, 500, 800)]
    case = channel(*(reversed(terminals) if reverse else terminals))
    if good:
        check(route(case, RULES), case)
    else:
        with pytest.raises(RouteError, match=f"columns x = 0 and x = {pitch} are closer than 410 nm") as error:
            route(case, RULES)
        assert error.value.pairs == ((0, pitch),)


def test_a_close_neighbour_keeps_a_piece_off_the_nearer_track():
    # B takes 980 first; A's pad stands 255 from B's strap, so 1400 would bring its Metal1 within
    # 35 nm of B's, and A goes on to 1820
    case = channel(("B", 0, 550, 1150), ("B", 1500, 550, 1150), ("A", 255, 785, 1215, (1000, 3000)),
                   ("A", 2000, 550, 1150))
    routing = route(case, RULES)
    check(routing, case)
    assert routing.assignment == {"A": 1820, "B": 980}
    (pad,) = [branch for branch in routing.branches if branch.x == 255]
    assert pad.lo - 1150 >= RULES.m1_space


# B, C and D cover every track, each trunk clashes with the one before it, and they take 1400, 980
# and 560 in turn. A covers only 560 and clashes with C and D alone, so it waits two passes and
# takes 1400 in the third. A's three levels and one level each of the others make 3 the default.
def test_assignment_passes_bound():
    case = channel(("B", 0, 415, 1545), ("B", 1500, 415, 1545), ("C", 500, 415, 1545), ("C", 3000, 415, 1545),
                   ("D", 1000, 415, 1545), ("D", 3500, 415, 1545), ("A", 2000, 415, 705), ("A", 4000, 415, 705),
                   tracks=(560, 980, 1400))
    for passes in (None, 3):
        routing = route(case, RULES, passes=passes)
        check(routing, case)
        assert routing.assignment == {"A": 1400, "B": 1400, "C": 980, "D": 560}
    with pytest.raises(RouteError) as error:
        route(case, RULES, passes=2)
    assert str(error.value) == "qugdi_test half sum: the assignment of tracks did not settle in 2 passes"
    assert error.value.pairs == ()


def test_a_piece_kept_off_every_track_names_the_pair_to_widen():
    case = channel(("B", 0, 550, 3190), ("B", 1500, 550, 1150), ("A", 255, 785, 1215, (1000, 3000)),
                   ("A", 2000, 550, 1150))
    with pytest.raises(RouteError, match="left over: A") as error:
        route(case, RULES)
    assert error.value.pairs == ((0, 255),)
    wider = channel(("B", 0, 550, 3190), ("B", 1500, 550, 1150), ("A", 410, 785, 1215, (1000, 3000)),
                    ("A", 2000, 550, 1150))
    check(route(wider, RULES), wider)


def test_close_columns_of_one_net_may_meet():
    case = channel(("A", 0, 500, 800), ("A", 255, 500, 800))
    check(route(case, RULES), case)


# M's least growth is on 980, which brings its Metal1 at x = 0 to 1125, so T above it must begin
# 180 nm higher. At 179 nm M takes 560, the next track below, which A at the bottom still allows.
@pytest.mark.parametrize("gap, track", [(180, 980), (179, 560)])
def test_a_middle_piece_keeps_its_metal1_apart_from_the_net_above(gap, track):
    case = channel(("A", 0, 0, 200), ("M", 0, 700, 1000), ("T", 0, 1125 + gap, 2100),
                   ("M", 1000, 835, 1125), ("T", 2000, 1675, 1965))
    routing = route(case, RULES)
    check(routing, case)
    assert routing.assignment == {"M": track, "T": 1820}


# B's least growth is on 560, which brings its Metal1 at x = 0 to 705 under M. T at the top of the
# column stands far above, so only M decides.
@pytest.mark.parametrize("gap, track", [(180, 560), (179, 140)])
def test_a_bottom_piece_of_three_keeps_its_metal1_apart_from_the_net_above(gap, track):
    case = channel(("B", 0, 100, 400), ("M", 0, 705 + gap, 1000), ("T", 0, 1500, 1800), ("B", 1000, 415, 705))
    routing = route(case, RULES)
    check(routing, case)
    assert routing.assignment == {"B": track}


# N1 and N2 straps cover only track 980 and P straps only 2660; plain left-edge from the top
# would put N1 on 3920 and branch it across the channel
PREFERRED = (
    ("N1", 0, 550, 1150), ("N1", 1000, 550, 1150),
    ("N2", 500, 550, 1150), ("N2", 1500, 550, 1150),
    ("P", 250, 2250, 3190), ("P", 1250, 2250, 3190),
)


def test_each_piece_takes_a_track_its_own_straps_cover_then_the_nearest():
    case = channel(*PREFERRED)
    routing = route(case, RULES)
    check(routing, case)

    # N2 finds 980 taken, and 560 needs less growth than 1400
    assert routing.assignment == {"N1": 980, "N2": 560, "P": 2660}
    lengths = {branch.x: branch.hi - branch.lo for branch in routing.branches}
    assert lengths[0] == lengths[1000] == 600
    assert lengths[500] == lengths[1500] == 1150 - (560 - 145)
    assert lengths[250] == lengths[1250] == 3190 - 2250


@pytest.mark.parametrize("slide, centre", [((1000, 2800), 2660), ((2700, 2800), 2700), ((1000, 2500), 2500)])
def test_a_pad_slides_to_its_track_within_its_range(slide, centre):
    case = channel(("G", 0, 1385, 1815, slide), ("G", 1000, 2250, 3190), ("G", 2000, 2250, 3190))
    routing = route(case, RULES)
    check(routing, case)
    assert routing.assignment["G"] == 2660
    assert routing.pads == {(0, "G"): centre}
    (pad,) = [branch for branch in routing.branches if branch.x == 0]
    assert (pad.lo, pad.hi) == (min(centre - 215, 2660 - 145), max(centre + 215, 2660 + 145))


# a slide of equal ends is a pad that cannot move
def test_a_pad_whose_slide_has_equal_ends_stays_put():
    case = channel(("G", 0, 1385, 1815, (1600, 1600)), ("G", 1000, 550, 1150))
    routing = route(case, RULES)
    check(routing, case)
    assert routing.assignment == {"G": 1400}
    assert routing.pads == {(0, "G"): 1600}


def test_a_sliding_pad_must_stand_alone_in_its_column():
    case = channel(("G", 0, 1385, 1815, (1000, 2000)), ("H", 0, 2300, 2600), ("G", 1000, 550, 1150))
    with pytest.raises(RouteError, match="the pad of G at x = 0 slides"):
        route(case, RULES)


@pytest.mark.parametrize("slide", [(2000, 1000), (1601, 1600), (1000,), [1000, 2000], (1000.0, 2000)])
def test_a_garbled_slide_is_refused(slide):
    with pytest.raises(RouteError, match="garbled slide"):
        route(channel(("G", 0, 1385, 1815, slide), ("G", 1000, 550, 1150)), RULES)


@pytest.mark.parametrize("rails", [("VSS",), ["VSS"]])
def test_rail_nets_hold_metal1_and_take_no_trunk(rails):
    case = Channel("qugdi_test", "sum", TRACKS, (Terminal("VSS", 0, 0, 900), Terminal("VSS", 1000, 0, 900),
                                                 Terminal("A", 255, 1400, 1700), Terminal("A", 1255, 1400, 1700)),
                   {}, -1000, 10000, rails)
    routing = route(case, RULES)
    assert [trunk.net for trunk in routing.trunks] == ["A"]
    assert routing.assignment["A"] >= 900 + 180 + 145
    with pytest.raises(RouteError, match="pin VSS is a rail net"):
        route(Channel(case.cell, case.half, case.tracks, case.terminals, {"VSS": 500}, case.x_min, case.x_max,
                      case.rails), RULES)


def test_terminal_of_another_type_is_refused():
    case = channel(("A", 0, 500, 800))
    case = Channel(case.cell, case.half, case.tracks, (("A", 0, 500, 800),), {}, case.x_min, case.x_max)
    with pytest.raises(RouteError, match="garbled terminal"):
        route(case, RULES)
