import pytest

from qugdi import InputError, cell, netlist, plan, rules
from tests.conftest import CELL, replace_line


def build(sources):
    return cell.main([CELL, "--source", str(sources / "cells"), "--rules", str(sources / "rules.toml"),
                      "--gds", str(sources / "gds")])


def fails_naming(sources, capsys, text):
    assert build(sources) == 1
    message = capsys.readouterr().err
    assert text in message, message
    assert not (sources / "gds").exists()


def test_clean_sources_build(sources):
    assert build(sources) == 0
    assert (sources / "gds" / f"{CELL}.gds").exists()


@pytest.mark.parametrize("old, new, reason", [
    ('"Gat.b" = { value = 0.18,', '"Gat.b" = { wert = 0.18,', "has no value"),
    ('"Gat.b" = { value = 0.18,', '"Gat.b" = { value = "0.18x",', "garbled value"),
    ('"Gat.b" = { value = 0.18,', '"Gat.b" = { value = 0.1805,', "finer than 1 nm"),
])
def test_rule_table_entry(sources, capsys, old, new, reason):
    line = replace_line(sources / "rules.toml", old, new)
    fails_naming(sources, capsys, f"rules.toml:{line}: rule Gat.b")
    with pytest.raises(InputError, match=reason):
        rules.load(sources / "rules.toml")


def test_rule_table_missing_rule_and_file(sources, capsys):
    replace_line(sources / "rules.toml", '"Cnt.f" = { value = 0.11, section = "5.14 Cont" }\n', "")
    with pytest.raises(InputError, match=r"rules.toml:\d+: rule Cnt.f is missing"):
        rules.load(sources / "rules.toml")
    (sources / "rules.toml").unlink()
    fails_naming(sources, capsys, "rules.toml: cannot read")


def test_rule_table_not_toml(sources):
    replace_line(sources / "rules.toml", '"Gat.b" = {', '"Gat.b" = {{')
    with pytest.raises(InputError, match=r"rules.toml:\d+: not TOML"):
        rules.load(sources / "rules.toml")


@pytest.mark.parametrize("old, new, reason", [
    ("MNC3 CON CI n1 VSS sg13_lv_nmos m=1 w=740.00n", "MNC3 CON CI n1 VSS sg13_lv_nmos m=1", "has no w"),
    ("MNC3 CON CI n1 VSS sg13_lv_nmos m=1 w=740.00n", "MNC3 CON CI n1 VSS sg13_lv_nmos m=1 w=7x0n", "garbled size"),
    ("MNC3 CON CI n1 VSS sg13_lv_nmos", "MNC3 CON CI n1 VSS nokit_nmos", "unknown device model"),
])
def test_schematic_entry(sources, capsys, old, new, reason):
    path = sources / "cells" / CELL / f"{CELL}.cdl"
    line = replace_line(path, old, new)
    fails_naming(sources, capsys, f"{CELL}.cdl:{line}:")
    with pytest.raises(InputError, match=reason):
        netlist.read(path, CELL)


def test_schematic_missing(sources, capsys):
    (sources / "cells" / CELL / f"{CELL}.cdl").unlink()
    fails_naming(sources, capsys, "cannot read the schematic")


def read_plan(sources):
    subcircuit = netlist.read(sources / "cells" / CELL / f"{CELL}.cdl", CELL)
    return plan.read(sources / "cells" / CELL / "plan.toml", subcircuit)


@pytest.mark.parametrize("old, new, reason", [
    ("tracks = 6\n", "tracks = \"six\"\n", "garbled track budget"),
    ("MNC3 = 0.74\n", "MNC3 = 0.75\n", "differs from 0.74"),
    ("MNC3 = 0.74\n", "MNC3 = \"wide\"\n", "garbled width"),
    ('pins = ["A", "B", "CO"]', 'pins = ["A", "B", "CO", "X"]', "not a signal port"),
])
def test_plan_entry(sources, capsys, old, new, reason):
    line = replace_line(sources / "cells" / CELL / "plan.toml", old, new)
    fails_naming(sources, capsys, f"plan.toml:{line}:")
    with pytest.raises(InputError, match=reason):
        read_plan(sources)


def test_plan_missing_key_and_file(sources, capsys):
    line = replace_line(sources / "cells" / CELL / "plan.toml", "tracks = 6\n", "")
    with pytest.raises(InputError, match=f"plan.toml:{line - 5}: \\[\\[half\\]\\] has no tracks"):
        read_plan(sources)
    (sources / "cells" / CELL / "plan.toml").unlink()
    fails_naming(sources, capsys, "cannot read the plan")
