import klayout.db as db
import pytest

from qugdi import InputError, cell, devices, layers, netlist, rules as rule_table, template as templates
from qugdi.template import CELL_HEIGHT, HALF_HEIGHT, RAIL_HALF
from tests.conftest import CELL

RULES = rule_table.load()
TEMPLATE = templates.make(RULES)


@pytest.fixture(scope="module")
def built():
    return cell.build(CELL)


@pytest.fixture(scope="module")
def layout(built):
    drawing = built[3]
    return {layer: db.Region([db.Box(*rect) for rect in rects]) for layer, rects in drawing.shapes.items()}


def test_router_fits_the_28t_netlist(built):
    _, placement, routings, _ = built
    for half, routing in zip(placement.halves, routings):
        assert routing.tracks_used <= half.tracks
    assert {net for _, net in placement.crossings} == {"A", "B", "CI", "CON"}


def test_build_is_repeatable(built):
    assert cell.build(CELL)[3].shapes == built[3].shapes


def test_metal2_keeps_off_the_rails(layout):
    clear = RAIL_HALF + RULES["M2.b"]
    for y in (0, HALF_HEIGHT, CELL_HEIGHT):
        band = db.Region(db.Box(-1000, y - clear, 100000, y + clear))
        assert (layout[layers.METAL2] & band).is_empty()


def _gates(layout):
    return layout[layers.GATPOLY] & layout[layers.ACTIV]


def _p_activ(layout):
    return layout[layers.ACTIV] & layout[layers.PSD] & layout[layers.NWELL]


def _uncovered(inner, grow_x, grow_y, outer):
    return (inner.sized(grow_x, grow_y, 2) - outer).count()


def _each_enclosed(inner, outer, side, end):
    """Shapes of inner not held by outer with side all round and end along one axis."""
    misses = 0
    for polygon in inner.each():
        box = db.Region(polygon)
        if not any((box.sized(x, y, 2) - outer).is_empty() for x, y in ((end, side), (side, end))):
            misses += 1
    return misses


MEASURES = {
    "Gat.a": lambda l, r: l[layers.GATPOLY].width_check(r).count(),
    "Gat.b": lambda l, r: l[layers.GATPOLY].space_check(r).count(),
    "Gat.c": lambda l, r: _uncovered(_gates(l), 0, r, l[layers.GATPOLY]),
    "Gat.d": lambda l, r: l[layers.GATPOLY].separation_check(l[layers.ACTIV], r).count(),
    "Act.a": lambda l, r: l[layers.ACTIV].width_check(r).count(),
    "Act.b": lambda l, r: l[layers.ACTIV].space_check(r).count(),
    "Act.c": lambda l, r: _uncovered(_gates(l), r, 0, l[layers.ACTIV]),
    "Cnt.a": lambda l, r: sum(1 for p in l[layers.CONT].each() if p.bbox().width() != r or p.bbox().height() != r),
    "Cnt.b": lambda l, r: l[layers.CONT].space_check(r).count(),
    "Cnt.c": lambda l, r: _uncovered(l[layers.CONT] & l[layers.ACTIV], r, r, l[layers.ACTIV]),
    "Cnt.d": lambda l, r: _uncovered(l[layers.CONT] & l[layers.GATPOLY], r, r, l[layers.GATPOLY]),
    "Cnt.e": lambda l, r: (l[layers.CONT] & l[layers.GATPOLY]).separation_check(l[layers.ACTIV], r).count(),
    "Cnt.f": lambda l, r: (l[layers.CONT] & l[layers.ACTIV]).separation_check(l[layers.GATPOLY], r).count(),
    "M1.a": lambda l, r: l[layers.METAL1].width_check(r).count(),
    "M1.b": lambda l, r: l[layers.METAL1].space_check(r).count(),
    "M1.c1": lambda l, r: _each_enclosed(l[layers.CONT], l[layers.METAL1], 0, r),
    "M1.d": lambda l, r: sum(1 for p in l[layers.METAL1].merged().each() if p.area() < r),
    "M2.a": lambda l, r: l[layers.METAL2].width_check(r).count(),
    "M2.b": lambda l, r: l[layers.METAL2].space_check(r).count(),
    "M2.c1": lambda l, r: _each_enclosed(l[layers.VIA1], l[layers.METAL2], RULES["M2.c"], r),
    "M2.d": lambda l, r: sum(1 for p in l[layers.METAL2].merged().each() if p.area() < r),
    "V1.a": lambda l, r: sum(1 for p in l[layers.VIA1].each() if p.bbox().width() != r or p.bbox().height() != r),
    "V1.b": lambda l, r: l[layers.VIA1].space_check(r).count(),
    "V1.c1": lambda l, r: _each_enclosed(l[layers.VIA1], l[layers.METAL1], RULES["V1.c"], r),
    "pSD.c": lambda l, r: _uncovered(_p_activ(l), r, r, l[layers.PSD]),
    "pSD.i": lambda l, r: _uncovered(_gates(l) & l[layers.PSD], r, r, l[layers.PSD]),
    "pSD.j": lambda l, r: (_gates(l) - l[layers.PSD]).separation_check(l[layers.PSD], r).count(),
    "NW.c": lambda l, r: _uncovered(_p_activ(l), r, r, l[layers.NWELL]),
    "NW.d": lambda l, r: (l[layers.ACTIV] - l[layers.PSD] - l[layers.NWELL]).separation_check(l[layers.NWELL], r).count(),
    "NW.e": lambda l, r: _uncovered((l[layers.ACTIV] - l[layers.PSD]) & l[layers.NWELL], r, r, l[layers.NWELL]),
    "NW.f": lambda l, r: (l[layers.ACTIV] & l[layers.PSD] - l[layers.NWELL]).separation_check(l[layers.NWELL], r).count(),
}


@pytest.mark.parametrize("rule", sorted(MEASURES))
def test_drawn_value_meets_rule(layout, rule):
    assert MEASURES[rule](layout, RULES[rule]) == 0


# least drawn values, from the template: gate pads 820 apart and 300 wide, the N row's top at 1220
# under the NWell edge at 1750, Metal1 bars 410 apart and 210 wide, trunks 420 apart and 200 wide
@pytest.mark.parametrize("rule, least", [
    ("Gat.b", 520), ("NW.d", 530), ("M1.b", 200), ("M2.b", 220), ("Gat.a", 130), ("pSD.j", 300),
    ("Gat.c", 180), ("pSD.i", 300), ("Cnt.e", 140), ("V1.a", 190),
])
def test_measure_sees_a_value_just_past_the_least(layout, rule, least):
    assert MEASURES[rule](layout, least) == 0
    assert MEASURES[rule](layout, least + RULES["Grid"]) > 0


def _device(kind, width, length=130):
    return netlist.Device("M1", kind, "d", "g", "s", "b", width, length, 1)


@pytest.mark.parametrize("kind, width, good", [
    ("n", 300, True), ("n", 295, False), ("n", TEMPLATE.n_width_max, True), ("n", TEMPLATE.n_width_max + 5, False),
    ("p", TEMPLATE.p_width_max, True), ("p", TEMPLATE.p_width_max + 5, False), ("n", 302, False),
])
def test_device_width_limits(kind, width, good):
    if good:
        devices.check_device(_device(kind, width), kind, TEMPLATE, RULES)
    else:
        with pytest.raises(InputError):
            devices.check_device(_device(kind, width), kind, TEMPLATE, RULES)


def test_device_length_other_than_gat_a_is_refused():
    with pytest.raises(InputError, match="L = 135"):
        devices.check_device(_device("n", 740, 135), "n", TEMPLATE, RULES)


@pytest.mark.parametrize("x0, good", [(RULES["M1.b"] // 2, True), (RULES["M1.b"] // 2 - 5, False)])
def test_metal_near_a_side_is_refused(x0, good):
    drawing = devices.Drawing()
    drawing.rect(layers.METAL1, x0, 1000, x0 + 210, 2000)
    if good:
        cell.check_sides(drawing, 4800, RULES)
    else:
        with pytest.raises(InputError, match="cell side"):
            cell.check_sides(drawing, 4800, RULES)


def test_tap_piece_below_act_d_is_refused():
    least = -(-RULES["Act.d"] // 300)
    clear = RULES["Gat.a"] // 2 + RULES["Gat.d"]
    cell._tap(devices.Drawing(), 0, 4800, [least + clear + 5], RULES, implant=True)
    with pytest.raises(InputError, match="Act.d"):
        cell._tap(devices.Drawing(), 0, 4800, [least + clear - 5], RULES, implant=True)


def test_template_tracks_clear_the_rails():
    via_pad = RULES["V1.a"] // 2 + RULES["V1.c1"]
    assert TEMPLATE.tracks == (840, 1260, 1680, 2100, 2520, 2940)
    assert min(TEMPLATE.tracks) - via_pad - RAIL_HALF >= RULES["M1.b"]
    assert HALF_HEIGHT - RAIL_HALF - max(TEMPLATE.tracks) - via_pad >= RULES["M1.b"]
