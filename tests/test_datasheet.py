import os
import re
import shutil
import subprocess
import sys

import pytest

from qugdi import datasheet, liberty
from qugdi.liberty import REFERENCE
from tests.conftest import CELL, ROOT

CASES = ROOT / "tests" / "cases"
CASE_CELL = "qugdi_case_inv2"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
BUILT_LIB = ROOT / "build" / "lib"
BUILT_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "typ_0p80V_25C")

# extra internal_power of A under Z, whose sum at the reference entry is set by the fall_power
SECOND_OUTPUT = '''      function : "!B";
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_3x3) { values ("0, 0, 0", "0, 0, 0.002", "0, 0, 0"); }
        fall_power (energy_3x3) { values ("0, 0, 0", "0, 0, 0.007", "0, 0, 0"); }
      }'''


@pytest.fixture
def case(tmp_path):
    """The case cell's made-up Liberty at two corners, to be damaged by a test."""
    (tmp_path / "lib").mkdir()
    for corner in CORNERS:
        shutil.copy(CASES / f"datasheet_{corner}.lib", tmp_path / "lib" / f"qugdi_{corner}.lib")
    return tmp_path


def arguments(folder, cells=(CASE_CELL,), out="out", lef=CASES / "datasheet_case.lef"):
    return [*cells, *(f"--corner={corner}" for corner in CORNERS), "--lib", str(folder / "lib"),
            "--lef", str(lef), "--source", str(CASES), "--out", str(folder / out)]


def damage(path, old, new, count=1):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, count))


def section(text, corner):
    """The part of a datasheet that gives one corner's figures."""
    return text.split(f"\n{corner}\n")[1].split("The mean leakage")[0]


def row(text, *start):
    """Cells of the one table row that begins with the given cells."""
    found = [cells[len(start):] for cells in (re.split(r"\s{2,}", line.strip()) for line in text.splitlines())
             if cells[:len(start)] == list(start)]
    assert len(found) == 1, f"{len(found)} rows begin with {start}"
    return found[0]


def flat(text):
    return " ".join(text.split())


def written(case):
    assert datasheet.main(arguments(case)) == 0
    return (case / "out" / f"{CASE_CELL}.rst").read_text()


def test_slowest_and_fastest_states_in_both_orders(case):
    typical = section(written(case), "typ_1p20V_25C")
    assert row(typical, "A to Y", "rise") == ["``!B``", "123.4", "``B``", "111.1"]
    assert row(typical, "A to Y", "fall") == ["``B``", "234.5", "``!B``", "200.1"]
    assert row(typical, "B to Z", "rise") == ["``A``", "305.0", "``!A``", "300.0"]
    assert row(typical, "B to Z", "fall") == ["``!A``", "310.0", "``A``", "308.0"]


def test_greatest_energy_state_in_both_orders(case):
    typical = section(written(case), "typ_1p20V_25C")
    assert row(typical, "A") == ["``B``", "9.00", "8.50", "2"]
    assert row(typical, "B") == ["``!A``", "10.00", "9.00", "2"]


def test_quoted_figures_are_the_liberty_entries_at_reference(case):
    path = case / "lib" / "qugdi_typ_1p20V_25C.lib"
    library = liberty.read(path)
    pin = library.one("cell", CASE_CELL).one("pin", "Y")
    timing = [group for group in pin.find("timing") if group.attributes.get("when") == "!B"][0]
    index_1, index_2, rows = liberty.table(timing.one("cell_rise"), library, path)
    assert rows[index_1.index(REFERENCE[0])][index_2.index(REFERENCE[1])] == 0.1234

    text = written(case)
    assert row(section(text, "typ_1p20V_25C"), "A to Y", "rise")[:2] == ["``!B``", "123.4"]
    assert row(section(text, "slow_1p08V_125C"), "A to Y", "rise")[:2] == ["``!B``", "185.1"]
    assert row(text, "A", "input") == ["2.10", "2.00"]
    assert "The mean leakage is 12.5 pW." in flat(text) and "The mean leakage is 50.5 pW." in flat(text)
    assert "takes 21.7728 um2" in flat(text) and "2.88 by 7.56 um" in flat(text)
    assert "has 2 NMOS and 2 PMOS devices, 4 in all" in flat(text)
    assert text.count("\n    /* Test case for qugdi.datasheet: a made-up library") == 2


def test_plot_takes_the_row_at_the_reference_slew(case):
    corner = datasheet.read_corner(case / "lib", "typ_1p20V_25C")
    found = datasheet.curves(corner, corner.library.one("cell", CASE_CELL), "A", "Y")
    loads = [0.002, 0.005, 0.01]
    assert found == {"cell_rise": (loads, [0.13, 0.13, 0.1234]), "cell_fall": (loads, [0.25, 0.25, 0.2345])}
    assert "the delay from A to Y of the timing group without ``when``" in flat(written(case))


def test_plot_draws_each_corner_in_ps_against_ff():
    series = [("typ", {"cell_rise": ([0.002, 0.01], [0.1, 0.2]), "cell_fall": ([0.002, 0.01], [0.3, 0.4])}),
              ("slow", {"cell_rise": ([0.002, 0.01], [0.5, 0.6]), "cell_fall": ([0.002, 0.01], [0.7, 0.8])})]
    lines = datasheet.plot(CASE_CELL, "A", "Y", series).axes[0].get_lines()
    drawn = {line.get_label(): (line.get_linestyle(), line.get_xydata().tolist()) for line in lines}
    assert drawn == {"typ, rise": ("-", [[2, 100], [10, 200]]), "typ, fall": ("--", [[2, 300], [10, 400]]),
                     "slow, rise": ("-", [[2, 500], [10, 600]]), "slow, fall": ("--", [[2, 700], [10, 800]])}


def test_energy_under_two_outputs_stops_the_sheet(case, capsys):
    damage(case / "lib" / "qugdi_typ_1p20V_25C.lib", '      function : "!B";', SECOND_OUTPUT)
    assert datasheet.main(arguments(case)) == 1
    assert "internal energy of A when B is under Z and under Y" in capsys.readouterr().err
    assert not (case / "out").exists()


# corner whose file is damaged, text replaced (None removes the file), the new text and how often,
# a word of the reason
LIBERTY_ERRORS = [
    ("slow_1p08V_125C", None, None, 0, "cannot read the Liberty"),
    ("typ_1p20V_25C", '"0.1, 0.1, 0.1234",', '"0.1, 0.1234",', 1, "values are not 3 by 3"),
    ("typ_1p20V_25C", '"0.1, 0.1, 0.1234"', '"0.1, 0.1, 0.12e"', 1, "garbled numbers"),
    ("typ_1p20V_25C", '"0.1, 0.1, 0.1234"', '"0.1, 0.1, nan"', 1, "cell_rise holds nan, not a finite number"),
    ("slow_1p08V_125C", '"0.195, 0.195, 0.1851"', '"0.195, 0.195, inf"', 1,
     "cell_rise holds inf, not a finite number"),
    ("typ_1p20V_25C", "library (", "libary (", 1, "not library"),
    ("typ_1p20V_25C", "area : 21.7728;", "area : 21.7728; @", 1, "cannot read '@"),
    ("slow_1p08V_125C", "  }\n}\n", "  }\n", 1, "ends inside a group"),
    ("typ_1p20V_25C", "/* Test case", "// Test case", 1, "not the comment that names the run"),
    ("typ_1p20V_25C", '"1ns"', '"1ps"', 1, "time_unit is 1ps, not 1ns"),
    ("typ_1p20V_25C", f"cell ({CASE_CELL})", "cell (qugdi_case_other)", 1, f"0 cell ({CASE_CELL}), not one"),
    ("slow_1p08V_125C", "area : 21.7728;", "area : 21.7;", 1, "area of qugdi_case_inv2 differs"),
    ("typ_1p20V_25C", "capacitance : 0.0021;", "capacitance : nan;", 1, "garbled capacitance"),
    ("typ_1p20V_25C", "cell_fall (delay_3x3)", "cell_fell (delay_3x3)", 1, "timing has 0 cell_fall, not one"),
    ("typ_1p20V_25C", '          index_2 ("0.002, 0.005, 0.01");', '          index_2 ("0.002, 0.005, 0.02");', 1,
     "cell_rise has no entry at 0.08 ns and 0.01 pF"),
    ("typ_1p20V_25C", "internal_power ()", "switching_power ()", -1, "no internal_power with 'when' related to A"),
    ("typ_1p20V_25C", "timing_type : combinational;\n        cell_rise",
     'timing_type : combinational;\n        when : "B";\n        cell_rise', 1,
     "pin Y has 0 timing groups from A without 'when', not one"),
]


@pytest.mark.parametrize("corner, old, new, count, reason", LIBERTY_ERRORS,
                         ids=[reason.split(",")[0] for *_, reason in LIBERTY_ERRORS])
def test_missing_or_garbled_liberty_fails(case, capsys, corner, old, new, count, reason):
    path = case / "lib" / f"qugdi_{corner}.lib"
    if old is None:
        path.unlink()
    else:
        damage(path, old, new, count)
    (case / "out").mkdir()
    (case / "out" / f"{CASE_CELL}.rst").write_text("from an earlier run\n")

    assert datasheet.main(arguments(case)) == 1
    message = capsys.readouterr().err
    assert message.startswith(f"qugdi.datasheet: {path}"), message
    assert reason in message, message
    assert list((case / "out").iterdir()) == []


@pytest.mark.parametrize("text, reason", [(None, "cannot read the LEF"),
                                          ("MACRO qugdi_case_other\n  SIZE 1 BY 2 ;\nEND qugdi_case_other\n",
                                           f"no MACRO {CASE_CELL} with a SIZE")])
def test_missing_or_garbled_lef_fails(case, capsys, text, reason):
    lef = case / "cells.lef"
    if text is not None:
        lef.write_text(text)
    assert datasheet.main(arguments(case, lef=lef)) == 1
    assert capsys.readouterr().err.startswith(f"qugdi.datasheet: {lef}: {reason}")
    assert not (case / "out").exists()


def test_no_datasheet_when_a_later_cell_fails(case, capsys):
    assert datasheet.main(arguments(case, cells=(CASE_CELL, "qugdi_case_none"))) == 1
    assert "0 cell (qugdi_case_none), not one" in capsys.readouterr().err
    assert not (case / "out").exists()


def test_output_is_the_same_on_two_runs(case):
    for seed in ("1", "2"):
        run = subprocess.run([sys.executable, "-m", "qugdi.datasheet", *arguments(case, out=f"out{seed}")], cwd=ROOT,
                             env=dict(os.environ, PYTHONHASHSEED=seed), capture_output=True, text=True, timeout=120)
        assert run.returncode == 0, run.stderr
    for suffix in (".rst", ".svg"):
        first, second = (case / out / f"{CASE_CELL}{suffix}" for out in ("out1", "out2"))
        assert first.read_bytes() == second.read_bytes(), suffix
    svg = (case / "out1" / f"{CASE_CELL}.svg").read_text()
    assert "<dc:title>python3 -m qugdi.datasheet (make datasheet-sources)</dc:title>" in svg
    assert "dc:date" not in svg


def test_datasheet_of_the_28t_cell(tmp_path):
    paths = [BUILT_LIB / f"qugdi_{corner}.lib" for corner in BUILT_CORNERS]
    missing = [str(path) for path in paths if not path.exists()]
    assert not missing, f"make lib builds {', '.join(missing)}"
    assert datasheet.main([CELL, *(f"--corner={corner}" for corner in BUILT_CORNERS), "--lib", str(BUILT_LIB),
                           "--lef", str(ROOT / "build" / "lef" / "qugdi.lef"), "--out", str(tmp_path)]) == 0
    text = (tmp_path / f"{CELL}.rst").read_text()

    library = liberty.read(paths[0])
    pin = library.one("cell", CELL).one("pin", "CO")
    delays = {}
    for timing in pin.find("timing"):
        if timing.attributes.get("related_pin") == "CI" and "when" in timing.attributes:
            index_1, index_2, rows = liberty.table(timing.one("cell_rise"), library, paths[0])
            entry = rows[index_1.index(REFERENCE[0])][index_2.index(REFERENCE[1])]
            delays[timing.attributes["when"]] = entry
    slowest = max(delays, key=delays.get)
    quoted = row(section(text, BUILT_CORNERS[0]), "CI to CO", "rise")[:2]
    assert quoted == [f"``{slowest}``", f"{delays[slowest] * 1e3:.1f}"]
    assert "\n    " + paths[0].read_text().splitlines()[0] + "\n" in text
    assert "the delay from CI to CO of the timing group without ``when``" in flat(text)
    assert "has 14 NMOS and 14 PMOS devices, 28 in all" in flat(text)
