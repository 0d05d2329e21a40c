import tomllib

import gdstk
import pytest

from qugdi import cell as cells, rules as rule_table
from qugdi.lef import LefError, _area, library, macro, site
from tests.conftest import CELL, ROOT

PORTS = [("A", "I"), ("Y", "O"), ("VDD", "B"), ("VSS", "B")]


def box(cell, layer, datatype, corners):
    x0, y0, x1, y1 = corners
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def pin(cell, layer, name, corners, label=True):
    box(cell, layer, 0, corners)
    box(cell, layer, 2, corners)
    if label:
        x0, y0, x1, y1 = corners
        cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=25))


def gate_stack(cell, pin_box, length):
    """Via1, Metal1, Cont and a poly head at the centre of a Metal2 pin, and a poly line of the given
    length (drawn width) down from the head across the Activ strip at 1.2 to 1.9 um."""
    x0, y0, x1, y1 = pin_box
    x, y = round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)
    box(cell, 19, 0, (x - 0.095, y - 0.095, x + 0.095, y + 0.095))
    box(cell, 8, 0, (x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    box(cell, 6, 0, (x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    box(cell, 5, 0, (x - 0.15, y - 0.15, x + 0.15, y + 0.15))
    box(cell, 5, 0, (x - length / 2, 1.0, x + length / 2, y))


def adder(width=0.96, a=(0.2, 2.42, 0.76, 2.62), a_length=0.13, b=None, b_length=0.13,
          a_contact=True, y_contact=True, neighbour=False):
    """A test cell. A's net reaches a gate of a_length by 0.7 um: a_length x 0.7 um2. Y's net
    reaches, through one contact, the 0.3 by 0.27 um of Activ above a poly line that crosses it:
    0.081 um2. B, when given a pin box, is a second input like A. A neighbour is a poly line on no
    net that crosses the Activ strip 0.3 um right of A's gate."""
    cell = gdstk.Cell("qugdi_test_1")
    box(cell, 189, 4, (0, 0, width, 7.56))

    # rails
    pin(cell, 8, "VSS", (0, -0.22, width, 0.22))
    pin(cell, 8, "VDD", (0, 3.56, width, 4.0))
    pin(cell, 8, "VSS", (0, 7.34, width, 7.78))

    # signal pins, Y in two overlapping shapes with one label
    pin(cell, 10, "A", a)
    pin(cell, 10, "Y", (0.2, 5.36, 0.76, 5.56))
    pin(cell, 10, "Y", (0.6, 5.0, 0.76, 5.46), label=False)

    # inner wiring
    box(cell, 8, 0, (0.3, 0, 0.5, 1.5))
    box(cell, 8, 0, (0.3, 5.0, 0.6, 7.56))
    box(cell, 10, 0, (0.1, 2.3, 0.86, 2.74))
    box(cell, 10, 0, (0.4, 3.3, 0.6, 4.5))

    # a strip of Activ below the pins, crossed by the gates of the inputs
    box(cell, 1, 0, (0.05, 1.2, width - 0.05, 1.9))
    gate_stack(cell, a, a_length)
    if not a_contact:
        cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) == (6, 0)])
    if b:
        pin(cell, 10, "B", b)
        gate_stack(cell, b, b_length)
    if neighbour:
        x = round((a[0] + a[2]) / 2 + 0.3, 3)
        box(cell, 5, 0, (x - 0.065, 1.0, x + 0.065, 2.0))

    # Y's diffusion: a contact on the top of an Activ island that a poly line crosses
    box(cell, 1, 0, (0.61, 4.4, 0.91, 5.2))
    box(cell, 5, 0, (0.56, 4.8, 0.96, 4.93))
    box(cell, 8, 0, (0.62, 5.04, 0.74, 5.16))
    box(cell, 19, 0, (0.62, 5.04, 0.74, 5.16))
    if y_contact:
        box(cell, 6, 0, (0.62, 5.04, 0.74, 5.16))
    return cell


def shapes(lef):
    found = {}
    section = layer = None
    for line in lef.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            section = words[1]
        elif words == ["OBS"]:
            section = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.setdefault((section, layer), []).append(tuple(words[1:5]))
    return found


def pin_order(lef):
    return [line.split()[1] for line in lef.splitlines() if line.startswith("  PIN ")]


def test_pins_follow_geometry():
    lef = macro(adder(), PORTS)
    found = shapes(lef)
    assert found["A", "Metal2"] == [("0.2", "2.42", "0.76", "2.62")]
    assert found["Y", "Metal2"] == [("0.6", "5", "0.76", "5.36"), ("0.2", "5.36", "0.76", "5.56")]
    assert found["VDD", "Metal1"] == [("0", "3.56", "0.96", "4")]
    assert found["VSS", "Metal1"] == [("0", "-0.22", "0.96", "0.22"), ("0", "7.34", "0.96", "7.78")]
    assert "  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n" in lef
    assert "  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n" in lef
    assert "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n" in lef
    assert "  PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n" in lef

    moved = macro(adder(width=1.44, a=(0.6, 2.8403, 1.2, 3.04)), PORTS)
    assert shapes(moved)["A", "Metal2"] == [("0.6", "2.84", "1.2", "3.04")]
    assert shapes(moved)["VDD", "Metal1"] == [("0", "3.56", "1.44", "4")]


def unknown_label(cell):
    cell.add(gdstk.Label("Q", (0.3, 2.5), layer=10, texttype=25))


def second_label(cell):
    cell.add(gdstk.Label("Y", (0.3, 2.5), layer=10, texttype=25))


def stray_label(cell):
    cell.add(gdstk.Label("A", (0.5, 1.0), layer=8, texttype=25))


def remove(layer, datatype, count=1):
    def change(cell):
        doomed = [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]
        cell.remove(*doomed[:count])
    return change


@pytest.mark.parametrize("change, ports, message", [
    (None, PORTS + [("B", "I")], "port B has no labelled pin shape"),
    (remove(189, 4), PORTS, "0 prBoundary"),
    (lambda cell: box(cell, 189, 4, (0, 0, 0.96, 7.56)), PORTS, "2 prBoundary"),
    (lambda cell: (remove(189, 4)(cell), box(cell, 189, 4, (0.005, 0, 0.965, 7.56))), PORTS,
     "lower left"),
    (lambda cell: (remove(189, 4)(cell), box(cell, 189, 4, (0, 0, 0.965, 7.56))), PORTS,
     "does not fit"),
    (lambda cell: (remove(189, 4)(cell), box(cell, 189, 4, (0, 0, 0.96, 7.565))), PORTS,
     "does not fit"),
    (unknown_label, PORTS, "label Q is not a port"),
    (second_label, PORTS, "holds A, Y"),
    (stray_label, PORTS, "label A at 0.5 1 is on no pin shape"),
    (lambda cell: box(cell, 8, 2, (0.3, 6.0, 0.6, 6.2)), PORTS,
     "Metal1 pin shape at 0.3 6 has no label"),
    (remove(10, 0, count=2), PORTS, "not covered by Metal2 drawing"),
    (lambda cell: cell.add(gdstk.Polygon([(0.3, 2), (0.6, 2), (0.3, 2.3)], layer=8)), PORTS,
     "Metal1 has a shape that is not Manhattan"),
    (None, PORTS + [("A", "O")], "port A is listed twice"),
    (None, [("A", "X")] + PORTS[1:], "direction 'X'"),
])
def test_bad_input_fails(change, ports, message):
    cell = adder()
    if change:
        change(cell)
    with pytest.raises(LefError, match=message) as error:
        macro(cell, ports)
    assert "qugdi_test_1" in str(error.value)


def test_unknown_site_fails():
    with pytest.raises(LefError, match="qugdi_test_1: unknown site nokit_site"):
        macro(adder(), PORTS, site="nokit_site")


def test_pins_follow_port_order():
    cell = adder()
    shuffled = gdstk.Cell(cell.name)
    shuffled.add(*[p.copy() for p in reversed(cell.polygons)])
    shuffled.add(*[label.copy() for label in reversed(cell.labels)])
    assert pin_order(macro(cell, PORTS)) == ["A", "Y", "VDD", "VSS"]
    assert pin_order(macro(shuffled, PORTS[::-1])) == ["VSS", "VDD", "Y", "A"]


def test_header_names_its_command():
    command = "make cells (qugdi/cell.py)"
    text = library([macro(adder(), PORTS)], command)
    assert text.startswith("# Generated by make cells (qugdi/cell.py)")
    assert text.endswith("END qugdi_test_1\n\nEND LIBRARY\n")
    assert "SITE qugdi_dh\n" not in text
    assert site(command).startswith("# Generated by make cells (qugdi/cell.py)")
    with pytest.raises(LefError):
        library([], "make\ncells")


def antenna(lef, name):
    """The lines of a pin block between USE and PORT."""
    block = lef.split(f"  PIN {name}\n", 1)[1].split("    PORT\n", 1)[0]
    return [line for line in block.splitlines() if "ANTENNA" in line]


def gate_area(value):
    return ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {value} LAYER Metal2 ;"]


def diffusion_area(value):
    return [f"    ANTENNADIFFAREA {value} LAYER Metal2 ;"]


def test_antenna_areas_of_the_28t_cell():
    subcircuit, placement, _, drawing = cells.build(CELL)
    lef = macro(cells.to_gdstk(CELL, drawing), [(port, subcircuit.directions[port]) for port in subcircuit.ports])
    rules = rule_table.load()  # nm, nm2
    widths = {"MNC1": 740, "MNC4": 300, "MNS1": 300, "MNS5": 300,   # plan.toml [width]
              "MPC1": 1160, "MPC4": 300, "MPS1": 300, "MPS5": 300,
              "MNCO": 360, "MPCO": 600}
    planned = tomllib.loads((ROOT / "cells" / CELL / "plan.toml").read_text())["width"]
    assert {name: round(planned[name] * 1000) for name in widths} == widths
    assert {device.name: device.width for device in subcircuit.devices if device.name in widths} == widths

    # A is the gate of MNC1 at 0.74 um, MPC1 at 1.16 um and six devices at the least width,
    # 0.30 um (the .cdl), all drawn at L = Gat.a = 0.13 um:
    # (0.74 + 1.16 + 6 x 0.30) x 0.13 = 0.481 um2
    a_gates = {"MNC1", "MNC4", "MNS1", "MNS5", "MPC1", "MPC4", "MPS1", "MPS5"}
    assert {device.name for device in subcircuit.devices if device.gate == "A"} == a_gates
    assert rules["Gat.a"] == 130
    assert sum(widths[name] for name in a_gates) * rules["Gat.a"] == 481_000
    assert antenna(lef, "A") == gate_area("0.481")

    # CO is the drain of MNCO (0.36 um) and MPCO (0.60 um), at the outer end of its Activ island.
    # The Activ runs past the contact column's centre by Cnt.a / 2 + Cnt.c = 0.08 + 0.07 = 0.15 um,
    # and the gate stands 0.41 um (V1.a + V1.b) from the contact, because CO's Metal1 runs the
    # height of the half beside CON's gate pad; less half the gate, Gat.a / 2 = 0.065 um:
    #   0.15 + 0.41 - 0.065 = 0.495 um.
    # (0.36 + 0.60) x 0.495 = 0.4752 um2
    assert {device.name for device in subcircuit.devices if "CO" in (device.drain, device.source)} == {"MNCO", "MPCO"}
    extension = rules["Cnt.a"] // 2 + rules["Cnt.c"]
    pitch = rules["V1.a"] + rules["V1.b"]
    carry = placement.halves[0]
    assert [column.kind for column in carry.columns[:2]] == ["contact", "gate"]
    assert carry.columns[1].x - carry.columns[0].x == pitch
    length = extension + pitch - rules["Gat.a"] // 2
    assert (extension, pitch, length) == (150, 410, 495)
    assert (widths["MNCO"] + widths["MPCO"]) * length == 475_200
    assert antenna(lef, "CO") == diffusion_area("0.4752")

    assert antenna(lef, "VDD") == antenna(lef, "VSS") == []
    assert "    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.481 LAYER Metal2 ;\n    PORT\n" in lef


# A 0.7 um wide strip of Activ; each gate L x 0.7 um
@pytest.mark.parametrize("a_length, b_length, a_area, b_area", [
    (0.13, 0.2, "0.091", "0.14"),
    (0.2, 0.13, "0.14", "0.091"),
])
@pytest.mark.parametrize("ports", [
    PORTS + [("B", "I")],
    [("B", "I"), ("Y", "O"), ("A", "I"), ("VDD", "B"), ("VSS", "B")],
])
def test_each_input_has_its_own_gate_area(a_length, b_length, a_area, b_area, ports):
    cell = adder(width=1.92, a_length=a_length, b=(1.1, 2.42, 1.66, 2.62), b_length=b_length)
    lef = macro(cell, ports)
    assert antenna(lef, "A") == gate_area(a_area)
    assert antenna(lef, "B") == gate_area(b_area)
    assert antenna(lef, "Y") == diffusion_area("0.081")
    assert antenna(lef, "VDD") == antenna(lef, "VSS") == []
    assert "    USE SIGNAL ;\n    ANTENNADIFFAREA 0.081 LAYER Metal2 ;\n    PORT\n" in lef


def test_a_gate_beside_the_pins_is_not_counted():
    lef = macro(adder(neighbour=True), PORTS)
    assert antenna(lef, "A") == gate_area("0.091")
    assert antenna(lef, "Y") == diffusion_area("0.081")


def test_moved_pin_brings_its_gate():
    assert antenna(macro(adder(width=1.44, a=(0.6, 2.84, 1.2, 3.04)), PORTS), "A") == gate_area("0.091")


@pytest.mark.parametrize("change, message", [
    ({"a_contact": False}, "qugdi_test_1: input A reaches no gate"),
    ({"y_contact": False}, "qugdi_test_1: output Y reaches no diffusion"),
])
def test_pin_reaching_nothing_fails(change, message):
    with pytest.raises(LefError, match=message):
        macro(adder(**change), PORTS)


@pytest.mark.parametrize("nm2, text", [
    (241_800, "0.2418"), (787_050, "0.7871"), (787_049, "0.787"), (988_000, "0.988"),
    (1_000_000, "1"), (12_345_650, "12.3457"), (50, "0.0001"),
])
def test_areas_round_to_four_decimals(nm2, text):
    assert _area(nm2) == text


def test_inout_signal_pin_gets_what_it_reaches():
    lef = macro(adder(), [("A", "B"), ("Y", "B"), ("VDD", "B"), ("VSS", "B")])
    assert antenna(lef, "A") == gate_area("0.091")
    assert antenna(lef, "Y") == diffusion_area("0.081")
    with pytest.raises(LefError, match="qugdi_test_1: inout A reaches neither gate nor diffusion"):
        macro(adder(a_contact=False), [("A", "B"), ("Y", "O"), ("VDD", "B"), ("VSS", "B")])
