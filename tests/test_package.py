import ast
import shutil

import pytest

from tests.conftest import ROOT

PACKAGE = ROOT / "qugdi"
LAYOUT = {"rules", "layers", "netlist", "plan", "template", "devices", "placer", "router", "cell", "lef"}
CHARACTERISATION = {"spice", "function", "liberty", "characterise", "verilog", "datasheet", "toggle"}
BLOCKS = {"blocks", "schematic"}


def imports(folder):
    """Modules of the package that each module imports, at any depth of its code."""
    names = {path.stem for path in folder.glob("*.py")} - {"__init__"}
    found = {}
    for path in folder.glob("*.py"):
        if path.stem == "__init__":
            continue
        used = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.module == "qugdi":
                used |= {alias.name for alias in node.names if alias.name in names}
            elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("qugdi."):
                used.add(node.module.split(".")[1])
            elif isinstance(node, ast.Import):
                used |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("qugdi.")}
        found[path.stem] = used
    return found


def loop(graph):
    """One import loop as a list of modules, or None."""
    state = {}

    def visit(module, path):
        state[module] = "open"
        for used in sorted(graph.get(module, ())):
            if state.get(used) == "open":
                return path[path.index(used):] + [used]
            if used not in state:
                found = visit(used, path + [used])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_every_module_is_placed():
    assert set(imports(PACKAGE)) == LAYOUT | CHARACTERISATION | BLOCKS


def test_no_cell_or_view_imports_the_blocks():
    graph = imports(PACKAGE)
    assert {module: graph[module] & BLOCKS for module in LAYOUT | CHARACTERISATION} == \
        {module: set() for module in LAYOUT | CHARACTERISATION}


def test_no_import_loop():
    assert loop(imports(PACKAGE)) is None


def test_layout_never_imports_characterisation():
    graph = imports(PACKAGE)
    assert {module: graph[module] & CHARACTERISATION for module in LAYOUT} == {module: set() for module in LAYOUT}


def test_characteriser_and_toggle_bench_share_only_spice():
    graph = imports(PACKAGE)
    assert "toggle" not in graph["characterise"] and "characterise" not in graph["toggle"]
    assert "spice" in graph["characterise"] and "spice" in graph["toggle"]
    assert "characterise" not in graph["verilog"] | graph["datasheet"]


@pytest.mark.parametrize("module, planted, expected", [
    ("spice", "from qugdi import toggle", ["spice", "toggle", "spice"]),
    ("function", "def late():\n    from qugdi.verilog import module", ["function", "verilog", "function"]),
])
def test_a_planted_loop_is_found(tmp_path, module, planted, expected):
    shutil.copytree(PACKAGE, tmp_path / "qugdi")
    path = tmp_path / "qugdi" / f"{module}.py"
    path.write_text(path.read_text() + "\n\n# deliberate test bug: an import that closes a loop\n" + planted + "\n")
    assert loop(imports(tmp_path / "qugdi")) == expected


def test_a_garbled_module_fails(tmp_path):
    shutil.copytree(PACKAGE, tmp_path / "qugdi")
    (tmp_path / "qugdi" / "spice.py").write_text("def broken(:\n")
    with pytest.raises(SyntaxError):
        imports(tmp_path / "qugdi")
