import pytest

from qugdi import netlist, placer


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
