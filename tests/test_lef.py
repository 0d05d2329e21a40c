import gdstk
import pytest

from qugdi.lef import LefError, library, macro, site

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


def adder(width=0.96, a=(0.2, 2.42, 0.76, 2.62)):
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
