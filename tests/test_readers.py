import re
import shutil

import pytest

from qugdi import InputError, cell, liberty, rules, verilog
from tests.conftest import CELL, ROOT

CASES = ROOT / "tests" / "cases"
CASE_CELL = "qugdi_case_inv2"
SOURCES = {
    "cdl": f"cells/{CASE_CELL}/{CASE_CELL}.cdl",
    "plan": f"cells/{CASE_CELL}/plan.toml",
    "rules": "rules.toml",
    "function": f"cells/{CASE_CELL}/function.toml",
}

# case file in tests/cases (None removes the source), the source it stands in for,
# the file:line the message must name, a word of the reason
READER_ERRORS = [
    ("cdl_no_subckt.cdl", "cdl", f"{CASE_CELL}.cdl:1", "no .SUBCKT"),
    ("cdl_no_ends.cdl", "cdl", f"{CASE_CELL}.cdl:8", "no .ENDS"),
    ("cdl_no_direction.cdl", "cdl", f"{CASE_CELL}.cdl:3", "no *.PININFO direction for Z"),
    ("cdl_pin_entry_garbled.cdl", "cdl", f"{CASE_CELL}.cdl:4", "garbled pin entry"),
    ("cdl_line_unreadable.cdl", "cdl", f"{CASE_CELL}.cdl:7", "cannot read"),
    ("cdl_no_device.cdl", "cdl", f"{CASE_CELL}.cdl:3", "no device"),
    ("cdl_m2.cdl", "cdl", f"{CASE_CELL}.cdl:8", "m=2"),
    ("cdl_ng2.cdl", "cdl", f"{CASE_CELL}.cdl:7", "ng=2"),
    ("cdl_device_named_twice.cdl", "cdl", f"{CASE_CELL}.cdl:7", "named twice"),
    ("cdl_no_w.cdl", "cdl", f"{CASE_CELL}.cdl:7", "has no w"),
    ("cdl_size_garbled.cdl", "cdl", f"{CASE_CELL}.cdl:7", "garbled size"),
    ("cdl_size_not_finite.cdl", "cdl", f"{CASE_CELL}.cdl:7", "not a finite number"),
    ("cdl_model_unknown.cdl", "cdl", f"{CASE_CELL}.cdl:7", "unknown device model"),
    ("cdl_no_ports.cdl", "cdl", f"{CASE_CELL}.cdl:2", f".SUBCKT {CASE_CELL} has no ports"),
    (None, "cdl", f"{CASE_CELL}.cdl", "cannot read the schematic"),

    ("plan_placed_twice.toml", "plan", "plan.toml:22", "placed twice"),
    ("plan_wrong_row.toml", "plan", "plan.toml:14", "not an NMOS"),
    ("plan_slots_unequal.toml", "plan", "plan.toml:22", "same number"),
    ("plan_width_inf.toml", "plan", "plan.toml:6", "not a finite number"),
    ("plan_width_nan.toml", "plan", "plan.toml:9", "not a finite number"),
    ("plan_width_overflow.toml", "plan", "plan.toml:6", "not a finite number"),
    ("plan_width_zero.toml", "plan", "plan.toml:6", "garbled width"),
    ("plan_width_garbled.toml", "plan", "plan.toml:6", "garbled width"),
    ("plan_width_differs.toml", "plan", "plan.toml:6", "differs from 0.74"),
    ("plan_tracks_garbled.toml", "plan", "plan.toml:25", "garbled track budget"),
    ("plan_tracks_zero.toml", "plan", "plan.toml:17", "garbled track budget"),
    ("plan_tracks_over.toml", "plan", "plan.toml:17", "a budget of 7 tracks, but the template has 6"),
    ("plan_pin_not_signal.toml", "plan", "plan.toml:24", "not a signal port"),
    ("plan_half_no_tracks.toml", "plan", "plan.toml:20", "has no tracks"),
    ("plan_half_inline.toml", "plan", "plan.toml:1", "two [[half]] tables"),
    (None, "plan", "plan.toml", "cannot read the plan"),

    ("rules_no_table.toml", "rules", "rules.toml:1", "no [rule] table"),
    ("rules_no_section.toml", "rules", "rules.toml:18", "cites no section"),
    ("rules_no_value.toml", "rules", "rules.toml:18", "has no value"),
    ("rules_value_garbled.toml", "rules", "rules.toml:18", "garbled value"),
    ("rules_value_negative.toml", "rules", "rules.toml:18", "garbled value"),
    ("rules_value_nan.toml", "rules", "rules.toml:18", "not a finite number"),
    ("rules_value_inf.toml", "rules", "rules.toml:18", "not a finite number"),
    ("rules_value_overflow.toml", "rules", "rules.toml:42", "not a finite number of nm2"),
    ("rules_value_finer.toml", "rules", "rules.toml:18", "finer than 1 nm"),
    ("rules_grid_zero.toml", "rules", "rules.toml:6", "above zero"),
    ("rules_width_zero.toml", "rules", "rules.toml:43", "above zero"),
    ("rules_not_toml.toml", "rules", "rules.toml:18", "not TOML"),
    ("rules_missing_rule.toml", "rules", "rules.toml:5", "Cnt.f is missing"),
    ("rules_header_comment.toml", "rules", "rules.toml:5", "Cnt.f is missing"),
    # dotted keys leave no [rule] line to name, so the message names the file alone
    ("rules_dotted_keys.toml", "rules", "rules.toml", "Cnt.f is missing"),
    (None, "rules", "rules.toml", "cannot read the rule table"),

    ("function_garbled.toml", "function", "function.toml:4", "follows the operator"),
    ("function_open_unclosed.toml", "function", "function.toml:4", "never closed"),
    ("function_close_unopened.toml", "function", "function.toml:4", "closes no '('"),
    ("function_operator_first.toml", "function", "function.toml:4", "begins with '&'"),
    ("function_operator_last.toml", "function", "function.toml:4", "ends after the operator"),
    ("function_names_in_a_row.toml", "function", "function.toml:4", "no binary operator"),
    ("function_empty.toml", "function", "function.toml:4", "empty"),
    ("function_parentheses_empty.toml", "function", "function.toml:4", "no operand"),
    ("function_nesting_deep.toml", "function", "function.toml:4", "deeper than 100"),
    ("function_operators_deep.toml", "function", "function.toml:4", "more than 200 operators"),
    ("function_negations_deep.toml", "function", "function.toml:4", "more than 200 operators"),
    ("function_input_unknown.toml", "function", "function.toml:4", "C at character 2 is not an input"),
    ("function_character_unreadable.toml", "function", "function.toml:4", "cannot read '$'"),
    ("function_not_string.toml", "function", "function.toml:4", "not an expression"),
    ("function_output_missing.toml", "function", "function.toml:1", "no function for the output Z"),
    ("function_output_unknown.toml", "function", "function.toml:5", "W is not an output"),
    (None, "function", "function.toml", "cannot read the functions"),
]


@pytest.fixture
def case_sources(tmp_path):
    """A copy of the case cell's sources and the rule table, for one case file to replace."""
    shutil.copytree(CASES / CASE_CELL, tmp_path / "cells" / CASE_CELL)
    shutil.copy(ROOT / "tech" / "sg13g2_rules.toml", tmp_path / "rules.toml")
    return tmp_path


def build(folder, name):
    return cell.main([name, "--source", str(folder / "cells"), "--rules", str(folder / "rules.toml"),
                      "--gds", str(folder / "gds")])


def write_verilog(folder, name):
    return verilog.main([name, "--source", str(folder / "cells"), "--out", str(folder / "verilog" / "cells.v")])


def test_clean_sources_build(sources):
    assert build(sources, CELL) == 0
    assert (sources / "gds" / f"{CELL}.gds").exists()


def test_case_cell_builds(case_sources):
    assert build(case_sources, CASE_CELL) == 0
    assert (case_sources / "gds" / f"{CASE_CELL}.gds").exists()
    assert write_verilog(case_sources, CASE_CELL) == 0
    text = (case_sources / "verilog" / "cells.v").read_text()
    assert "assign Y = !A;" in text and "assign Z = ~B;" in text


@pytest.mark.parametrize("case, source, place, reason", READER_ERRORS,
                         ids=[case or f"no_{source}" for case, source, _, _ in READER_ERRORS])
def test_reader_error(case_sources, capsys, case, source, place, reason):
    target = case_sources / SOURCES[source]
    if case is None:
        target.unlink()
    else:
        shutil.copy(CASES / case, target)

    run = write_verilog if source == "function" else build
    assert run(case_sources, CASE_CELL) == 1
    message = capsys.readouterr().err
    assert f"{target.parent / place}: " in message, message
    assert reason in message, message
    assert not (case_sources / "gds").exists()
    assert not (case_sources / "verilog").exists()


def test_rule_table_takes_the_least_values():
    table = rules.load(CASES / "rules_least_values.toml")
    assert (table["Grid"], table["M2.a"], table["M1.c"]) == (1, 1, 0)


def test_function_nested_to_the_limit(case_sources):
    shutil.copy(CASES / "function_nesting_limit.toml", case_sources / SOURCES["function"])
    assert write_verilog(case_sources, CASE_CELL) == 0
    assert "assign Z = " + "(" * 100 + "B" in (case_sources / "verilog" / "cells.v").read_text()


def test_function_with_operators_to_the_limit(case_sources):
    shutil.copy(CASES / "function_operators_limit.toml", case_sources / SOURCES["function"])
    assert write_verilog(case_sources, CASE_CELL) == 0
    assert "assign Z = B" + " ^ A" * 200 + ";" in (case_sources / "verilog" / "cells.v").read_text()


# ten tokens and a last round that finds only the final newline
@pytest.mark.parametrize("most_rounds, good", [(11, True), (10, False)])
def test_liberty_tokens_to_the_round_limit(most_rounds, good):
    path = CASES / "liberty_rounds.lib"
    text = path.read_text()
    if good:
        tokens = list(liberty._tokens(text, path, most_rounds=most_rounds))
        assert [token[1] for token in tokens] == ["library", "(", "rounds", ")", "{", "delay_model", ":",
                                                  "table_lookup", ";", "}"]
        assert liberty.read(path).attributes == {"delay_model": "table_lookup"}
    else:
        with pytest.raises(InputError, match=re.escape(f"{path}:3: the token loop of liberty._tokens ran its 10 rounds")):
            list(liberty._tokens(text, path, most_rounds=most_rounds))


# one token for each character and no final newline take the length plus one rounds
def test_liberty_tokens_of_one_character_each_fit_the_default_limit():
    path = CASES / "liberty_rounds_one_character.lib"
    text = path.read_text()
    assert len(text) == 7
    assert [token[0] for token in liberty._tokens(text, path)] == ["(", ")", "{", "}", ":", ";", ","]
    with pytest.raises(InputError, match="ran its 7 rounds"):
        list(liberty._tokens(text, path, most_rounds=len(text)))


def nested(tmp_path, levels):
    path = tmp_path / "nested.lib"
    path.write_text("library (nested) {\n" + "group () {\n" * (levels - 1) + "}\n" * levels)
    return path


# the library group counts as the first level
def test_liberty_groups_nested_to_the_limit(tmp_path):
    group = liberty.read(nested(tmp_path, liberty.DEPTH))
    for _ in range(liberty.DEPTH - 1):
        assert len(group.groups) == 1
        group = group.groups[0]
    assert not group.groups

    path = nested(tmp_path, liberty.DEPTH + 1)
    with pytest.raises(InputError, match=re.escape(f"{path}:{liberty.DEPTH + 1}: groups nest deeper than {liberty.DEPTH}")):
        liberty.read(path)


def test_liberty_nested_past_the_recursion_limit_is_refused(tmp_path):
    path = nested(tmp_path, 3000)
    with pytest.raises(InputError, match="groups nest deeper than"):
        liberty.read(path)
