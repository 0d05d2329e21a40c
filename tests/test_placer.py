import pytest

from qugdi import InputError, netlist, placer, plan, rules, template

TEMPLATE = template.make(rules.load())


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


def _cell(widths):
    """Two inverters a half, sharing their rail contact; widths of the two N devices of each half."""
    devices, halves = [], []
    for half, (left, right) in zip(("lower", "upper"), widths):
        names = [f"M{half}{side}" for side in ("left", "right")]
        outputs = [f"{half}_{side}" for side in ("left", "right")]
        devices += [netlist.Device(names[0] + "N", "n", outputs[0], "g" + names[0], "VSS", "VSS", left, 130, 1),
                    netlist.Device(names[1] + "N", "n", outputs[1], "g" + names[1], "VSS", "VSS", right, 130, 1),
                    netlist.Device(names[0] + "P", "p", outputs[0], "g" + names[0], "VDD", "VDD", 1000, 130, 1),
                    netlist.Device(names[1] + "P", "p", outputs[1], "g" + names[1], "VDD", "VDD", 1000, 130, 1)]
        halves.append(plan.Half(half, tuple(name + "N" for name in names), tuple(name + "P" for name in names),
                                (), 6))
    subcircuit = netlist.Subcircuit("qugdi_test", (), {}, tuple(devices), "test.cdl")
    return subcircuit, plan.Plan("qugdi_test", {}, tuple(halves), "plan.toml")


@pytest.mark.parametrize("widths", [((500, 740), (740, 500)), ((740, 500), (500, 740))])
def test_shared_contact_takes_the_narrower_device(widths):
    placement = placer.place(*_cell(widths), TEMPLATE)
    for half, (left, right) in zip(placement.halves, widths):
        (shared,) = [contact for contact in half.contacts if contact.net == "VSS"]
        assert shared.width == 500

        # the wider device's Activ ends its drain extension past its gate, the narrower one's encloses the contact
        islands = sorted((island for island in half.islands if island.row == "n"), key=lambda island: island.x0)
        gates = [gate.x for gate in half.gates]
        if left > right:
            assert islands[0].x1 == gates[0] + TEMPLATE.activ_extension
            assert islands[1].x0 == shared.x - TEMPLATE.activ_reach
        else:
            assert islands[1].x0 == gates[1] - TEMPLATE.activ_extension
            assert islands[0].x1 == shared.x + TEMPLATE.activ_reach
        assert gates[1] - gates[0] == 2 * TEMPLATE.contact_pitch


def _series(widths):
    """A half of two NMOS in series on an internal node, with a P row of matching inverters."""
    devices = [netlist.Device("MN1", "n", "x", "a", "VSS", "VSS", widths[0], 130, 1),
               netlist.Device("MN2", "n", "y", "b", "x", "VSS", widths[1], 130, 1),
               netlist.Device("MP1", "p", "y", "a", "VDD", "VDD", 1000, 130, 1),
               netlist.Device("MP2", "p", "y", "b", "VDD", "VDD", 1000, 130, 1)]
    half = plan.Half("lower", ("MN1", "MN2"), ("MP1", "MP2"), (), 6)
    upper = plan.Half("upper", (".", "."), (".", "."), (), 6)
    return (netlist.Subcircuit("qugdi_test", ("a", "b", "y"), {}, tuple(devices), "test.cdl"),
            plan.Plan("qugdi_test", {}, (half, upper), "plan.toml"))


@pytest.mark.parametrize("widths, contacted", [((500, 500), False), ((500, 505), True), ((505, 500), True)])
def test_an_internal_node_goes_uncontacted_only_between_equal_widths(widths, contacted):
    subcircuit, cell_plan = _series(widths)
    assert ("x" in placer.internal_nets(subcircuit)) != contacted
    placement = placer.place(subcircuit, cell_plan, TEMPLATE)
    lower = placement.halves[0]
    assert any(contact.net == "x" for contact in lower.contacts) == contacted


# Round 1 raises half 1 to half 0 at both crossings, which in round 2 carries half 1 100 nm past
# half 0 at slot 1. Round 3 finds half 0 raised to it there and changes nothing more. Two crossings
# make 3 the default bound as well.
def test_crossing_alignment_rounds_bound():
    sequence = [("contact", 0, ""), ("gate", 0, ""), ("gate", 1, "")]
    pitches = [[500, 100], [300, 200]]
    first = TEMPLATE.first_column
    for rounds in (None, 3):
        positions = placer._positions([sequence, sequence], pitches, [0, 1], TEMPLATE, "qugdi_test", rounds=rounds)
        assert positions == [[first, first + 500, first + 700], [first + 200, first + 500, first + 700]]
    with pytest.raises(InputError) as error:
        placer._positions([sequence, sequence], pitches, [0, 1], TEMPLATE, "qugdi_test", rounds=2)
    assert str(error.value) == "qugdi_test: the alignment of crossing gates did not settle in 2 rounds"
