import klayout.db as db
import pytest

from qugdi import cell, layers, rules as rule_table, template as templates
from tests.conftest import CELL, ROOT

CASES = ROOT / "tests" / "cases"

# height of each rail in nm, its net, and whether its tap is a substrate tap rather than an NWell tap
RAILS = [(0, "VSS", True), (3780, "VDD", False), (7560, "VSS", True)]


def built(folder):
    assert cell.main([CELL, "--gds", str(folder)]) == 0
    layout = db.Layout()
    layout.read(str(folder / f"{CELL}.gds"))
    return layout


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def labels(layout):
    found = {}
    shapes = layout.top_cell().begin_shapes_rec(layout.layer(*layers.METAL1_TEXT))
    while not shapes.at_end():
        text = shapes.shape().text.transformed(shapes.trans())
        found[round(text.y * layout.dbu * 1000)] = text.string
        shapes.next()
    return found


@pytest.mark.parametrize("height, net, substrate", RAILS, ids=[f"{net}_{height}" for height, net, _ in RAILS])
def test_tap_is_of_its_rail_type(tmp_path, height, net, substrate):
    layout = built(tmp_path)
    assert labels(layout).get(height) == net
    y = round(height / 1000 / layout.dbu)
    psd, nwell = region(layout, layers.PSD), region(layout, layers.NWELL)

    # every piece of Activ that runs under the rail
    pieces = [db.Region(polygon) for polygon in region(layout, layers.ACTIV).each()
              if polygon.bbox().bottom < y < polygon.bbox().top]
    assert pieces, f"no tap Activ under the {net} rail at {height} nm"

    for piece in pieces:
        if substrate:
            assert (piece - psd).is_empty(), f"{net} tap {piece} is not all in pSD"
            assert (piece & nwell).is_empty(), f"{net} tap {piece} lies in NWell"
        else:
            assert (piece - nwell).is_empty(), f"{net} tap {piece} is not all in NWell"
            assert (piece & psd).is_empty(), f"{net} tap {piece} lies in pSD"


# the least trunk length is the greater of M2.d over M2.a, on the grid, and 2 V2.a + V2.b + 2 M2.c1:
# the kit's 144000 nm2 over 200 nm gives 720 nm against 2 * 190 + 220 + 2 * 50 = 700 nm, and
# the case's V2.b of 245 nm gives 725 nm against the same 720 nm
@pytest.mark.parametrize("table, least", [(rule_table.RULE_FILE, 720), (CASES / "rules_via2_space_wide.toml", 725)],
                         ids=["metal2_area", "via2_pair"])
def test_trunk_least_takes_the_greater_term(table, least):
    assert templates.make(rule_table.load(table)).trunk_least == least
