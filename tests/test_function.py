import itertools
import shutil

import pytest

from qugdi import InputError, function, liberty
from tests.conftest import CELL, ROOT

CASES = ROOT / "tests" / "cases"
CASE_CELL = "qugdi_case_inv2"
PINS = ["A", "B", "C", "CI"]


@pytest.mark.parametrize("expression", ["A", "A^B^CI", "!(A & ~B) | ~~!CI", "(A & B) | (CI & (A | B))"])
def test_well_formed_functions(expression):
    function.parse(expression, ["A", "B", "CI"], "function.toml:2: S")


@pytest.mark.parametrize("expression", ["", "A &", "& A", "(A & B", "A & B)", "A B", "A $ B", "()", "!",
                                        "A & | B", "A ! B", "A & D"])
def test_garbled_function_fails(expression):
    with pytest.raises(InputError, match="^function.toml:2: S: "):
        function.parse(expression, PINS, "function.toml:2: S")


@pytest.mark.parametrize("expression, text", [
    ("A & B ^ C", "((A&B)^C)"),
    ("A ^ B & C", "(A^(B&C))"),
    ("A | B ^ C", "(A|(B^C))"),
    ("A ^ B | C", "((A^B)|C)"),
    ("A ^ B ^ CI", "((A^B)^CI)"),
    ("!A & B", "(!A&B)"),
    ("~(A | B) & C", "(!(A|B)&C)"),
    ("(A & B) | (CI & (A | B))", "((A&B)|(CI&(A|B)))"),
])
def test_liberty_function_keeps_verilog_precedence(expression, text):
    assert liberty.liberty_function(function.parse(expression, PINS, "S")) == text


# outputs for A B C (or A B CI) = 000, 001, 010, ... 111
@pytest.mark.parametrize("expression, table", [
    ("A & B ^ C", (0, 1, 0, 1, 0, 1, 1, 0)),
    ("A | B & C", (0, 0, 0, 1, 1, 1, 1, 1)),
    ("A ^ B | C", (0, 1, 1, 1, 1, 1, 0, 1)),
    ("!A & B | ~C", (1, 0, 1, 1, 1, 0, 1, 0)),
    ("A ^ B ^ CI", (0, 1, 1, 0, 1, 0, 0, 1)),
    ("(A & B) | (CI & (A | B))", (0, 0, 0, 1, 0, 1, 1, 1)),
])
def test_evaluate_against_truth_table(expression, table):
    tree = function.parse(expression, PINS, "S")
    pins = ("A", "B", "CI") if "CI" in expression else ("A", "B", "C")
    found = tuple(function.evaluate(tree, dict(zip(pins, levels))) for levels in itertools.product((0, 1), repeat=3))
    assert found == table


def test_functions_of_the_28t_cell():
    functions = function.read(CELL)
    assert functions.inputs == ["A", "B", "CI"] and functions.outputs == ["CO", "S"]
    assert functions.footprint == "fa"
    for a, b, ci in itertools.product((0, 1), repeat=3):
        names = {"A": a, "B": b, "CI": ci}
        python = {port: functions.expressions[port].replace("!", "1 ^ ") for port in functions.outputs}
        assert eval(python["S"], {}, names) == function.evaluate(functions.trees["S"], names) == (a + b + ci) % 2
        assert eval(python["CO"], {}, names) == function.evaluate(functions.trees["CO"], names) == int(a + b + ci >= 2)


@pytest.fixture
def case_cell(tmp_path):
    shutil.copytree(CASES / CASE_CELL, tmp_path / CASE_CELL)
    return tmp_path / CASE_CELL


@pytest.mark.parametrize("case, levels", [("function_nesting_limit.toml", {"A": 0, "B": 1}),
                                          ("function_operators_limit.toml", {"A": 1, "B": 1})])
def test_trees_at_the_limits_evaluate_and_print(case_cell, case, levels):
    shutil.copy(CASES / case, case_cell / "function.toml")
    tree = function.read(CASE_CELL, case_cell).trees["Z"]
    assert function.evaluate(tree, levels) == 1
    assert liberty.liberty_function(tree).count("B") == 1


@pytest.mark.parametrize("case, reason", [("function_nesting_deep.toml", "deeper than 100"),
                                          ("function_operators_deep.toml", "more than 200 operators"),
                                          ("function_negations_deep.toml", "more than 200 operators")])
def test_trees_past_the_limits_name_the_file(case_cell, case, reason):
    shutil.copy(CASES / case, case_cell / "function.toml")
    with pytest.raises(InputError) as error:
        function.read(CASE_CELL, case_cell)
    assert str(error.value).startswith(f"{case_cell / 'function.toml'}:4: Z: ")
    assert reason in str(error.value)
