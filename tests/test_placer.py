import pytest

from qugdi import InputError, netlist, placer, verilog
from tests.conftest import CELL, replace_line


def device(name, drain, source):
    return netlist.Device(name, "n", drain, "g", source, "VSS", 740, 130, 1)


def breaks(row):
    return sum(1 for left, right in zip(row, row[1:]) if left and right and left.right != right.left)


@pytest.mark.parametrize("order", [("M1", "M2", "M3"), ("M3", "M2", "M1")])
def test_orient_shares_diffusion_in_either_order(order):
    devices = {"M1": device("M1", "a", "b"), "M2": device("M2", "c", "b"), "M3": device("M3", "c", "d")}
    row = placer.orient([devices[name] for name in order])
    assert breaks(row) == 0


def test_orient_flips_an_earlier_device_when_a_later_one_needs_it():
    row = placer.orient([device("M1", "a", "b"), device("M2", "a", "c"), None, device("M3", "c", "d")])
    assert breaks(row) == 0
    assert row[0].right == "a" and row[2] is None


def test_orient_counts_an_unavoidable_break():
    row = placer.orient([device("M1", "a", "b"), device("M2", "c", "d"), device("M3", "b", "e")])
    assert breaks(row) == 2


def test_functions_of_the_28t_cell():
    inputs, outputs, table = verilog.functions(CELL)
    assert inputs == ["A", "B", "CI"] and outputs == ["CO", "S"]
    for a in (0, 1):
        for b in (0, 1):
            for ci in (0, 1):
                names = {"A": a, "B": b, "CI": ci}
                python = {port: table[port].replace("!", "1 ^ ") for port in outputs}
                assert eval(python["S"], {}, names) == (a + b + ci) % 2
                assert eval(python["CO"], {}, names) == int(a + b + ci >= 2)


@pytest.mark.parametrize("old, new, reason", [
    ('S = "A ^ B ^ CI"', 'S = "A ^ B ^ CIN"', "CIN is not an input"),
    ('S = "A ^ B ^ CI"', 'S = "A ^ B $ CI"', "cannot read"),
    ('S = "A ^ B ^ CI"\n', "", "outputs are"),
])
def test_garbled_functions_fail(sources, old, new, reason):
    replace_line(sources / "cells" / CELL / "function.toml", old, new)
    with pytest.raises(InputError, match=reason):
        verilog.functions(CELL, sources / "cells" / CELL)
