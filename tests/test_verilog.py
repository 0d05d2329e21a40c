import re
import shutil

import pytest

from qugdi import verilog
from tests.conftest import ROOT

CASE_CELL = "qugdi_case_inv2"
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASES / CASE_CELL, tmp_path / "cells" / CASE_CELL)
    shutil.copy(CASES / "verilog_specify.lib", tmp_path / "typical.lib")
    return tmp_path


def write(folder):
    return verilog.main([CASE_CELL, "--source", str(folder / "cells"), "--liberty", str(folder / "typical.lib"),
                         "--out", str(folder / "out" / "cells.v")])


def specify(folder):
    text = (folder / "out" / "cells.v").read_text()
    return {(related, output): (float(rise), float(fall)) for related, output, rise, fall in
            re.findall(r"\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);", text)}


def test_delays_are_the_arc_without_when_at_the_reference_entry(case):
    # the case puts 0.222 and 0.111 at 0.08 ns and 0.005 pF and 0.233 and 0.123 at 0.08 ns and
    # 0.01 pF, the entry the README names; a per-state arc holds 9 there
    assert write(case) == 0
    assert specify(case) == {("A", "Y"): (0.233, 0.123), ("B", "Z"): (0.044, 0.055)}


def test_two_arcs_without_when_stop_the_model(case, capsys):
    path = case / "typical.lib"
    text = path.read_text()
    path.write_text(text.replace('        when : "!B";\n', ""))
    assert write(case) == 1
    assert "two arcs from A without 'when'" in capsys.readouterr().err
    assert not (case / "out").exists()


@pytest.mark.parametrize("old, new, message", [
    ('index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08")', 'index_2 ("0.0005, 0.002, 0.005, 0.011, 0.02, 0.04, 0.08")',
     "has no entry at 0.08 ns and 0.01 pF"),
    ("cell (qugdi_case_inv2)", "cell (qugdi_case_other)", "has 0 cell (qugdi_case_inv2)"),
    ('"0, 0, 0, 0.055, 0, 0, 0"', '"0, 0, 0, 0.0x55, 0, 0, 0"', "garbled numbers"),
    ('"0, 0, 0, 0.055, 0, 0, 0"', '"0, 0, 0, 0.055, 0, 0"', "values are not 7 by 7"),
])
def test_a_liberty_without_the_entry_stops_the_model(case, capsys, old, new, message):
    path = case / "typical.lib"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert write(case) == 1
    assert message in capsys.readouterr().err
    assert not (case / "out").exists()


def test_a_missing_liberty_stops_the_model(case, capsys):
    (case / "typical.lib").unlink()
    assert write(case) == 1
    assert "cannot read the Liberty" in capsys.readouterr().err
