import os
import re
from pathlib import Path

import pytest

from qugdi import InputError, schematic

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "rca16_cmos28_instances.v"
KIT_CDL = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
OUR_CDL = ROOT / "cells" / "qugdi_fa_cmos28_1" / "qugdi_fa_cmos28_1.cdl"

SMALL = """module two (ci, co, VDD, VSS, a, b, s);
 input ci;
 output co;
 inout VDD;
 inout VSS;
 input [1:0] a;
 input [1:0] b;
 output [1:0] s;
 wire c1;
 sg13g2_fill_1 FILLER_0_0 (.VDD(VDD), .VSS(VSS));
 qugdi_fa_cmos28_1 bit0 (.A(a[0]), .B(b[0]), .CI(ci), .CO(c1), .S(s[0]), .VDD(VDD), .VSS(VSS));
 qugdi_fa_cmos28_1 bit1 (.A(a[1]), .B(b[1]), .CI(c1), .CO(co), .S(s[1]), .VDD(VDD), .VSS(VSS));
endmodule
"""

FILL_CDL = """.SUBCKT sg13g2_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
"""


def parsed(text):
    """Subcircuit ports, and the nodes and cell of each instance, of the written CDL."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    head = next(line.split() for line in lines if line.upper().startswith(".SUBCKT"))
    instances = [line.split() for line in lines if line.startswith("X")]
    return head[2:], {words[0]: (words[1:-1], words[-1]) for words in instances}, [words[0] for words in instances]


def write(tmp_path, text, cdl=FILL_CDL):
    (tmp_path / "block.v").write_text(text)
    (tmp_path / "fill.cdl").write_text(cdl)
    return schematic.schematic(schematic.read_netlist(tmp_path / "block.v"),
                               schematic.subcircuit_ports([tmp_path / "fill.cdl", OUR_CDL]), tmp_path / "block.v")


def test_every_instance_and_net_of_the_routed_adder_once():
    module = schematic.read_netlist(FIXTURE)
    text = schematic.schematic(module, schematic.subcircuit_ports([KIT_CDL, OUR_CDL]), FIXTURE)
    ports, instances, order = parsed(text)
    assert len(order) == len(set(order)) == len(module.instances) == 266
    assert set(instances) == {f"X{instance.name}" for instance in module.instances}
    assert len(ports) == len(set(ports)) == 52
    assert set(ports) == {net for net, kind in module.nets.items() if kind == "port"}
    nets = set(ports) | {node for nodes, _ in instances.values() for node in nodes}
    assert nets == set(module.nets)
    assert instances["Xbit0"] == (["a[0]", "b[0]", "ci", "c1", "s[0]", "VDD", "VSS"], "qugdi_fa_cmos28_1")
    assert instances["Xbit15"] == (["a[15]", "b[15]", "c15", "co", "s[15]", "VDD", "VSS"], "qugdi_fa_cmos28_1")
    assert sum(cell == "sg13g2_decap_8" for _, cell in instances.values()) == 210
    assert "*.PININFO ci:I co:O VDD:B VSS:B a[15]:I" in text


def test_pins_follow_the_order_of_the_cdl_and_not_of_the_netlist(tmp_path):
    text = write(tmp_path, SMALL.replace(".A(a[0]), .B(b[0]), .CI(ci)", ".CI(ci), .B(b[0]), .A(a[0])"))
    _, instances, _ = parsed(text)
    assert instances["Xbit0"] == (["a[0]", "b[0]", "ci", "c1", "s[0]", "VDD", "VSS"], "qugdi_fa_cmos28_1")


def test_a_bus_declared_upward_keeps_its_order(tmp_path):
    ports, _, _ = parsed(write(tmp_path, SMALL.replace("input [1:0] a;", "input [0:1] a;")))
    assert ports[4:6] == ["a[0]", "a[1]"]


def test_a_cell_without_cdl_fails(tmp_path):
    with pytest.raises(InputError, match="no CDL gives the cell sg13g2_fill_1 of FILLER_0_0"):
        write(tmp_path, SMALL, cdl=".SUBCKT other A\n.ENDS\n")


def test_the_kit_cdl_alone_lacks_our_cell():
    module = schematic.read_netlist(FIXTURE)
    with pytest.raises(InputError, match="no CDL gives the cell qugdi_fa_cmos28_1"):
        schematic.schematic(module, schematic.subcircuit_ports([KIT_CDL]), FIXTURE)


@pytest.mark.parametrize("old, new, message", [
    (".CO(c1)", ".CO()", "left unconnected"),
    (".CO(c1)", ".CO(c9)", "c9, which is not declared"),
    (".CO(c1)", ".CO(1'b0)", "only a net or a bit of a bus"),
    (".CO(c1)", ".CO({c1})", "only a net or a bit of a bus"),
    (" wire c1;", " wire c1;\n assign co = c1;", "assign in a cell netlist"),
    ("endmodule\n", "", "ends inside a statement"),
    ("endmodule\n", "endmodule\nmodule other;\nendmodule\n", "one module is read"),
    ("module two", "modul two", "does not begin with a module"),
    ("bit1 (", "bit0 (", "bit0 is named twice"),
    (".S(s[0]),", ".S(s[0]), .S(s[1]),", "S of bit0 is connected twice"),
    (".S(s[0]), .VDD(VDD), ", ".S(s[0]), ", "bit0 of qugdi_fa_cmos28_1 leaves VDD open"),
    (".S(s[0]),", ".S(s[0]), .T(s[1]),", "has no pin T"),
    (" wire c1;", " wire c1;\n wire c1;", "c1 is declared twice"),
    (" wire c1;", " wire c1;\n wire spare;", "spare connects to no instance"),
    (" input ci;\n", "", "no direction for port ci"),
    (" inout VSS;", " inout VSS;\n input d;", "d is declared input but is no port"),
    ("input [1:0] a;", "input [1:x] a;", "a bus bound expected"),
    ("sg13g2_fill_1 FILLER", "sg13g2_fill_1 #(1) FILLER", "has parameters"),
], ids=["open_pin", "undeclared", "constant", "concatenation", "assign", "cut_off", "two_modules", "no_module",
        "instance_twice", "pin_twice", "pin_missing", "pin_unknown", "wire_twice", "wire_idle", "port_undeclared",
        "direction_not_port", "bound_garbled", "parameters"])
def test_a_garbled_netlist_fails(tmp_path, old, new, message):
    assert old in SMALL
    with pytest.raises(InputError, match=re.escape(message)):
        write(tmp_path, SMALL.replace(old, new, 1))


def test_a_missing_netlist_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "block.cdl"
    assert schematic.main([str(tmp_path / "absent.v"), "--cdl", str(OUR_CDL), "--out", str(out)]) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
    assert not out.exists()


def test_a_missing_cdl_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read the CDL"):
        schematic.subcircuit_ports([tmp_path / "absent.cdl"])


def test_a_cell_defined_twice_with_other_ports_fails(tmp_path):
    (tmp_path / "one.cdl").write_text(".SUBCKT cell A Y\n.ENDS\n")
    (tmp_path / "two.cdl").write_text(".SUBCKT cell Y A\n.ENDS\n")
    with pytest.raises(InputError, match="other ports"):
        schematic.subcircuit_ports([tmp_path / "one.cdl", tmp_path / "two.cdl"])


def test_continued_subckt_lines_are_read_whole(tmp_path):
    (tmp_path / "long.cdl").write_text(".SUBCKT cell A B\n+ Y VDD VSS\n.ENDS\n")
    assert schematic.subcircuit_ports([tmp_path / "long.cdl"]) == {"cell": ["A", "B", "Y", "VDD", "VSS"]}


def test_the_command_writes_the_schematic(tmp_path):
    (tmp_path / "block.v").write_text(SMALL)
    (tmp_path / "fill.cdl").write_text(FILL_CDL)
    out = tmp_path / "out" / "two.cdl"
    assert schematic.main([str(tmp_path / "block.v"), "--cdl", str(tmp_path / "fill.cdl"), "--cdl", str(OUR_CDL),
                           "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* two, written from")
    assert ".SUBCKT two ci co VDD VSS a[1] a[0] b[1] b[0] s[1] s[0]\n" in text
    assert text.rstrip().endswith(".ENDS two")


def test_names_declared_together_are_each_declared(tmp_path):
    text = write(tmp_path, SMALL.replace(" inout VDD;\n inout VSS;", " inout VDD, VSS;"))
    assert ".SUBCKT two ci co VDD VSS a[1] a[0]" in text


def test_an_error_names_its_line_after_blank_lines_and_comments(tmp_path):
    text = "\n// routed\n/* two\n   lines */\n" + SMALL.replace(".CO(c1)", ".CO(c9)")
    line = 1 + text[:text.index("bit0 (")].count("\n")
    with pytest.raises(InputError, match=rf"block\.v:{line}: bit0 is on c9"):
        write(tmp_path, text)


@pytest.mark.parametrize("text, message", [(".SUBCKT\n.ENDS\n", "has no name"),
                                           (".SUBCKT cell A Y\n.ENDS\n.SUBCKT cell Y A\n.ENDS\n", "given twice with other ports")])
def test_a_garbled_subckt_line_fails(tmp_path, text, message):
    (tmp_path / "bad.cdl").write_text(text)
    with pytest.raises(InputError, match=message):
        schematic.subcircuit_ports([tmp_path / "bad.cdl"])


def test_a_cell_given_twice_alike_is_read_once(tmp_path):
    (tmp_path / "twice.cdl").write_text(".SUBCKT cell A Y\n.ENDS\n.SUBCKT cell A Y\n.ENDS\n")
    assert schematic.subcircuit_ports([tmp_path / "twice.cdl"]) == {"cell": ["A", "Y"]}


def test_a_cell_without_ports_reads_with_none(tmp_path):
    (tmp_path / "bare.cdl").write_text(".SUBCKT bare\n.ENDS\n")
    assert schematic.subcircuit_ports([tmp_path / "bare.cdl"]) == {"bare": []}


def test_an_escaped_name_loses_only_its_backslash(tmp_path):
    _, instances, _ = parsed(write(tmp_path, SMALL.replace("bit1 (", "\\bit1/x (")))
    assert instances["Xbit1/x"][1] == "qugdi_fa_cmos28_1"
