import os
import subprocess
import sys

import klayout.db as db
import pytest

from qugdi import (InputError, cell, devices, layers, netlist, placer, plan as plans, rules as rule_table,
                   template as templates)
from qugdi.router import Branch, RouterRules, Routing, Trunk
from qugdi.template import CELL_HEIGHT, HALF_HEIGHT, RAIL_HALF
from tests.conftest import CELL, ROOT

CASES = ROOT / "tests" / "cases"

RULES = rule_table.load()
TEMPLATE = templates.make(RULES)


@pytest.fixture(scope="module")
def built():
    return cell.build(CELL)


def test_router_fits_the_28t_netlist(built):
    _, placement, routings, _ = built
    for half, routing in zip(placement.halves, routings):
        assert routing.tracks_used <= half.tracks
    assert {net for _, net in placement.crossings} == {"A", "B", "CI", "CON"}


def test_metal2_keeps_off_the_rails(built):
    metal2 = db.Region([db.Box(*rect) for rect in built[3].shapes[layers.METAL2]])
    clear = RAIL_HALF + RULES["M2.b"]
    for y in (0, HALF_HEIGHT, CELL_HEIGHT):
        band = db.Region(db.Box(-1000, y - clear, 100000, y + clear))
        assert (metal2 & band).is_empty()


# hash seeds change the order of sets of net names between processes
def test_build_is_repeatable_across_processes(tmp_path):
    outputs = []
    for seed in ("1", "2", "3", "4", "5"):
        folder = tmp_path / seed
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        for module, arguments in (("qugdi.cell", ["--gds", str(folder)]),
                                  ("qugdi.lef", ["--gds", str(folder), "--out", str(folder)])):
            run = subprocess.run([sys.executable, "-m", module, CELL, *arguments], cwd=ROOT, env=environment,
                                 capture_output=True, text=True, timeout=300)
            assert run.returncode == 0, run.stderr
        outputs.append([(folder / name).read_bytes() for name in (f"{CELL}.gds", "qugdi.lef")])
    assert all(output == outputs[0] for output in outputs[1:])


# the carry half uses 5 tracks and the sum half 6
@pytest.mark.parametrize("carry, sum_half, used", [(5, 6, None), (4, 6, 5), (5, 5, 6)])
def test_track_budget(sources, capsys, carry, sum_half, used):
    plan = sources / "cells" / CELL / "plan.toml"
    text = plan.read_text()
    assert text.count("tracks = 6\n") == 2
    carry_at = text.index("tracks = 6\n")
    text = text[:carry_at] + f"tracks = {carry}\n" + text[carry_at:].replace("tracks = 6\n", "", 1)
    plan.write_text(text.replace("tracks = 6\n", f"tracks = {sum_half}\n"))
    status = cell.main([CELL, "--source", str(sources / "cells"), "--gds", str(sources / "gds")])
    if used is None:
        assert status == 0
    else:
        assert status == 1
        assert f"{used} tracks used, the plan's budget is {used - 1}" in capsys.readouterr().err
        assert not (sources / "gds").exists()


# The router names the pair of the gate and its right contact in half a in round 1 and in half b in
# round 2, since a round stops at the first half that fails. Round 3 fits.
def test_widening_rounds_bound():
    name = "qugdi_case_inv2"
    subcircuit = netlist.read(CASES / name / f"{name}.cdl", name)
    cell_plan = plans.read(CASES / name / "plan.toml", subcircuit, len(TEMPLATE.tracks))
    arguments = (name, subcircuit, cell_plan, TEMPLATE, RULES, RouterRules.from_rules(RULES))
    for rounds in (None, 3):
        placement = cell._space(*arguments, rounds=rounds)[0]
        assert [[column.x for column in half.columns] for half in placement.halves] == [[260, 515, 925]] * 2
    with pytest.raises(InputError) as error:
        cell._space(*arguments, rounds=2)
    assert str(error.value) == "qugdi_case_inv2: the widening of column pairs did not settle in 2 rounds"


@pytest.mark.parametrize("trunks, chosen", [
    ([Trunk("A/1", 0, 0, 1000), Trunk("A/2", 0, 1500, 3000)], "A/2"),
    ([Trunk("A/2", 0, 1500, 3000), Trunk("A/1", 0, 0, 1000)], "A/2"),
    ([Trunk("A/1", 0, 0, 1000), Trunk("A/2", 0, 2000, 3000)], "A/1"),
    ([Trunk("A/2", 0, 2000, 3000), Trunk("A/1", 0, 0, 1000)], "A/1"),
    ([Trunk("AB", 0, 0, 5000), Trunk("A", 0, 0, 1000), Trunk("B", 0, 0, 4000)], "A"),
])
def test_pin_goes_on_the_longest_piece_then_the_leftmost(trunks, chosen):
    assert cell.pin_trunk(trunks, "A").net == chosen


def _device(kind, width, length=130):
    return netlist.Device("M1", kind, "d", "g", "s", "b", width, length, 1)


@pytest.mark.parametrize("kind, width, good", [
    ("n", 300, True), ("n", 295, False), ("n", TEMPLATE.n_width_max, True), ("n", TEMPLATE.n_width_max + 5, False),
    ("p", 300, True), ("p", 295, False), ("p", TEMPLATE.p_width_max, True), ("p", TEMPLATE.p_width_max + 5, False),
    ("n", 302, False),
])
def test_device_width_limits(kind, width, good):
    if good:
        devices.check_device(_device(kind, width), kind, TEMPLATE, RULES)
    else:
        with pytest.raises(InputError):
            devices.check_device(_device(kind, width), kind, TEMPLATE, RULES)


@pytest.mark.parametrize("length", [125, 135])
def test_device_length_other_than_gat_a_is_refused(length):
    devices.check_device(_device("n", 740, 130), "n", TEMPLATE, RULES)
    with pytest.raises(InputError, match=f"L = {length}"):
        devices.check_device(_device("n", 740, length), "n", TEMPLATE, RULES)


@pytest.mark.parametrize("layer, clear", [(layers.METAL1, RULES["M1.b"] // 2), (layers.METAL2, RULES["M2.b"] // 2)])
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("past", [0, 5])
def test_metal_near_a_side_is_refused(layer, clear, side, past):
    drawing = devices.Drawing()
    if side == "left":
        drawing.rect(layer, clear - past, 1000, clear + 210, 2000)
    else:
        drawing.rect(layer, 4800 - clear - 210, 1000, 4800 - clear + past, 2000)
    if not past:
        cell.check_sides(drawing, 4800, RULES)
    else:
        with pytest.raises(InputError, match="cell side"):
            cell.check_sides(drawing, 4800, RULES)


def test_tap_piece_below_act_d_is_left_out():
    clear = RULES["Gat.a"] // 2 + RULES["Gat.d"]

    # an Act.d of 120000 nm2 makes the least piece a whole 400 nm, so the equal case can be drawn
    rules = dict(RULES.values, **{"Act.d": 120000})
    for gap, drawn in ((400, True), (395, False)):
        drawing = devices.Drawing()
        cell._tap(drawing, 0, 4800, [gap + clear], rules, implant=True)
        pieces = [(x0, x1) for x0, _, x1, _ in drawing.shapes[layers.ACTIV]]
        assert ((0, gap) in pieces) == drawn
        assert (gap + 2 * clear, 4800) in pieces


# tap contacts of 160 nm stand every 480 nm from x = 240, so the one at 720 spans 640 to 800 and
# the one at 1200 spans 1120 to 1280; poly at x keeps the tap Activ 135 nm clear on either side
@pytest.mark.parametrize("poly, piece, contact, drawn", [
    (1005, (0, 870), 720, True), (1004, (0, 869), 720, False),
    (915, (1050, 4800), 1200, True), (916, (1051, 4800), 1200, False),
], ids=["right_end_at_cnt_c", "right_end_1_nm_short", "left_end_at_cnt_c", "left_end_1_nm_short"])
def test_tap_contact_is_drawn_only_with_cnt_c_to_its_piece_end(poly, piece, contact, drawn):
    assert (RULES["Cnt.a"], RULES["Cnt.c"], RULES["Gat.a"] // 2 + RULES["Gat.d"]) == (160, 70, 135)
    drawing = devices.Drawing()
    cell._tap(drawing, 0, 4800, [poly], RULES, implant=False)
    assert piece in [(x0, x1) for x0, _, x1, _ in drawing.shapes[layers.ACTIV]]
    assert ((contact - 80, -80, contact + 80, 80) in drawing.shapes[layers.CONT]) == drawn


@pytest.mark.parametrize("hi, count", [(300, 1), (295, 0), (640, 2), (635, 1)])
@pytest.mark.parametrize("from_top", [False, True])
def test_contact_stack_limits(hi, count, from_top):
    if count:
        assert len(devices.contact_stack(0, hi, RULES, from_top)) == count
    else:
        with pytest.raises(InputError, match="holds no contact"):
            devices.contact_stack(0, hi, RULES, from_top)


# contacts at 70 and 410 leave Metal1 to 620 at the bottom; from the top, the lowest contact
# sits at 1000 - 70 - 160 - 340 = 430 under Metal1 from 380
@pytest.mark.parametrize("from_top, limit, bottoms", [
    (False, 620, [70, 410]), (False, 615, [70]), (False, 100, [70]),
    (True, 380, [430, 770]), (True, 385, [770]), (True, 900, [770]),
])
def test_contact_stack_keeps_to_its_limit_from_the_rail_end(from_top, limit, bottoms):
    assert devices.contact_stack(0, 1000, RULES, from_top, limit) == bottoms


def _spaced(kinds, pitch, metal, heads):
    columns = (placer.Column(kinds[0], 1000), placer.Column(kinds[1], 1000 + pitch))
    half = placer.HalfPlacement("lower", (), 6, (), (), (), columns)
    branches = (Branch("A", 1000, *metal[0]), Branch("B", 1000 + pitch, *metal[1]))
    drawn = [(column.x, y) for column, y in zip(columns, heads)]
    return placer.Placement(4800, (half,), ()), [drawn], [Routing((), (), branches, 0, {}, {})]


APART = ((550, 930), (1110, 1540))
MEETING = ((550, 930), (1105, 1540))


# heads are the y of the poly heads of two gate columns, 480 nm the least between them
@pytest.mark.parametrize("kinds, metal, heads, least", [
    (("contact", "gate"), APART, (), 255),
    (("gate", "contact"), APART, (), 255),
    (("contact", "gate"), APART[::-1], (), 255),
    (("contact", "gate"), MEETING, (), 410),
    (("gate", "contact"), MEETING[::-1], (), 410),
    (("gate", "gate"), APART, (1325, 1805), 395),
    (("gate", "gate"), APART, (1325, 1800), 480),
    (("gate", "gate"), APART, (1800, 1325), 480),
    (("contact", "contact"), APART, (), 510),
])
def test_column_spacing_guard(kinds, metal, heads, least):
    router_rules = RouterRules.from_rules(RULES)
    cell.check_spacing(*_spaced(kinds, least, metal, heads), TEMPLATE, router_rules)
    with pytest.raises(InputError, match=f"closer than {least} nm"):
        cell.check_spacing(*_spaced(kinds, least - 5, metal, heads), TEMPLATE, router_rules)


# the lowest track lies M1.b + a via pad above the rail's edge, 840 nm with M1.b at 475 nm
@pytest.mark.parametrize("m1_space, tracks", [
    (RULES["M1.b"], (840, 1260, 1680, 2100, 2520, 2940)),
    (475, (840, 1260, 1680, 2100, 2520, 2940)),
    (480, (1260, 1680, 2100, 2520)),
])
def test_template_tracks_clear_the_rails(m1_space, tracks):
    assert templates.make(dict(RULES.values, **{"M1.b": m1_space})).tracks == tracks
