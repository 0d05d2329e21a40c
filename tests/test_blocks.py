import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CELL, ROOT
from qugdi import InputError, blocks, liberty

CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

# pins of the kit's gates, as the kit's Verilog declares them
KIT = {
    "sg13g2_xor2_1": {"A": "I", "B": "I", "X": "O"},
    "sg13g2_mux2_1": {"A0": "I", "A1": "I", "S": "I", "X": "O"},
    "sg13g2_dfrbpq_1": {"CLK": "I", "D": "I", "RESET_B": "I", "Q": "O"},
}

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$")
PIN = re.compile(r"\.(\w+)\(([^)]*)\)")


def instances(text):
    found = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1) not in ("module", "input", "output", "wire"):
            found[match.group(2)] = (match.group(1), dict(PIN.findall(match.group(3))))
    return found


def ports(text):
    declared = {"input": [], "output": []}
    for kind, width, name in re.findall(r"^\s*(input|output)\s+(?:\[(\d+):0\]\s+)?(\w+);", text, re.M):
        declared[kind] += [f"{name}[{bit}]" for bit in range(int(width) + 1)] if width else [name]
    return declared


def directions(cell):
    if cell in KIT:
        return KIT[cell]
    inputs, outputs = blocks.signal_pins(cell, ROOT / "cells")
    return {**{pin: "I" for pin in inputs}, **{pin: "O" for pin in outputs}}


def drivers_and_readers(text):
    drivers, readers = {}, {}
    for name, (cell, pins) in instances(text).items():
        kinds = directions(cell)
        for pin, net in pins.items():
            (drivers if kinds[pin] == "O" else readers).setdefault(net, []).append(f"{name}.{pin}")
    return drivers, readers


@pytest.mark.parametrize("cell, carry_in, carry_out", [(CELL, "CI", "CO"), ("kit", "A1", "X")])
def test_carry_of_each_bit_reaches_the_next(cell, carry_in, carry_out):
    text = blocks.rca_kit("rca16_kit") if cell == "kit" else blocks.rca(cell, "rca16", cell_dir=ROOT / "cells")
    found = instances(text)
    carry = {name[: -2] if cell == "kit" else name: pins for name, (kind, pins) in found.items()
             if cell != "kit" or kind == "sg13g2_mux2_1"}

    assert sorted(carry) == sorted(f"bit{bit}" for bit in range(16))
    assert carry["bit0"][carry_in] == "ci"
    assert carry["bit15"][carry_out] == "co"
    for bit in range(15):
        assert carry[f"bit{bit}"][carry_out] == carry[f"bit{bit + 1}"][carry_in], bit


@pytest.mark.parametrize("cell", [CELL, "kit"])
def test_every_port_and_net_driven_once_and_read(cell):
    text = blocks.rca_kit("rca16_kit") if cell == "kit" else blocks.rca(cell, "rca16", cell_dir=ROOT / "cells")
    declared = ports(text)
    drivers, readers = drivers_and_readers(text)

    assert len(declared["input"]) == 33 and len(declared["output"]) == 17
    for port in declared["input"]:
        assert port not in drivers and port in readers, port
    for port in declared["output"]:
        assert len(drivers.get(port, [])) == 1 and port not in readers, port
    for net in set(drivers) | set(readers):
        if net not in declared["input"] + declared["output"]:
            assert len(drivers.get(net, [])) == 1 and readers.get(net), net
    if cell != "kit":
        assert all(len(readers[port]) == 1 for port in declared["input"])


def test_an_unknown_cell_fails():
    with pytest.raises(InputError, match="unknown cell qugdi_nokit_1: no schematic"):
        blocks.rca("qugdi_nokit_1", "rca16", cell_dir=ROOT / "cells")


def test_a_cell_without_carry_pins_fails():
    with pytest.raises(InputError, match="cell qugdi_case_inv1 has no B, CI, S, CO; a ripple-carry adder needs"):
        blocks.rca("qugdi_case_inv1", "rca16", cell_dir=CASES)


def test_a_cell_with_a_pin_the_adder_leaves_open_fails(tmp_path):
    shutil.copytree(ROOT / "cells" / CELL, tmp_path / CELL)
    path = tmp_path / CELL / f"{CELL}.cdl"
    path.write_text(path.read_text().replace("CI CO S VDD VSS", "CI CO S EN VDD VSS").replace("S:O", "S:O EN:I"))
    with pytest.raises(InputError, match="has pins EN that a ripple-carry adder does not drive"):
        blocks.rca(CELL, "rca16", cell_dir=tmp_path)


def write_config(path, cells, extra=""):
    listed = ", ".join(f'"{cell}"' for cell in cells)
    path.write_text(f'include = "signoff/qugdi.limits.toml"\n[library]\ncells = [{listed}]\n{extra}')
    return path


def cell_kinds(text):
    return sorted({kind for kind, _ in instances(text).values()})


def test_the_sampler_holds_every_row_cell_of_the_configuration(tmp_path):
    cells = blocks.row_cells(ROOT / "signoff" / "qugdi.toml")
    text = blocks.sampler(cells, cell_dir=ROOT / "cells")

    assert cells == [CELL]
    assert cell_kinds(text) == sorted(cells + [blocks.FLOP])
    assert sum(kind == CELL for kind, _ in instances(text).values()) == blocks.COPIES


def test_one_more_cell_gives_one_more_cell_in_the_sampler(tmp_path):
    shutil.copytree(ROOT / "cells" / CELL, tmp_path / CELL)
    shutil.copytree(CASES / "qugdi_case_inv1", tmp_path / "qugdi_case_inv1")
    one = write_config(tmp_path / "one.toml", [CELL])
    two = write_config(tmp_path / "two.toml", [CELL], '[[cell]]\nname = "qugdi_case_inv1"\n')

    first = cell_kinds(blocks.sampler(blocks.row_cells(one), cell_dir=tmp_path))
    second = cell_kinds(blocks.sampler(blocks.row_cells(two), cell_dir=tmp_path))

    assert set(second) - set(first) == {"qugdi_case_inv1"}
    assert len(second) == len(first) + 1


def test_a_block_cell_is_not_in_the_sampler(tmp_path):
    config = write_config(tmp_path / "blocks.toml", [CELL], '[[cell]]\nname = "rca16_cmos28"\nrow = false\n')
    assert blocks.row_cells(config) == [CELL]


def test_the_sampler_chains_adders_and_drives_every_net_once():
    text = blocks.sampler([CELL], cell_dir=ROOT / "cells")
    found = instances(text)
    drivers, readers = drivers_and_readers(text)

    for copy in range(1, blocks.COPIES):
        assert found[f"{CELL}_{copy}"][1]["CI"] == found[f"{CELL}_{copy - 1}"][1]["CO"]
    outputs = ports(text)["output"]
    for net in set(drivers) | set(readers):
        if net not in ("clk", "rst_n", "d"):
            assert len(drivers[net]) == 1, net
        if net not in outputs:
            assert readers.get(net), f"{net} is read by nothing"
    for port in outputs:
        assert port not in readers


@pytest.mark.parametrize("text, message", [
    ("[library\ncells = 1\n", "not TOML"),
    ("[library]\ncells = []\n", "must be a list of cell names"),
    ('[library]\ncells = ["a"]\n[[cell]]\nrow = false\n', "has no name"),
])
def test_a_garbled_configuration_fails(tmp_path, text, message):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        blocks.row_cells(path)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        blocks.row_cells(tmp_path / "none.toml")


VECTORS = [
    (0x0000, 0x0000, 0), (0xFFFF, 0x0000, 1), (0x0000, 0xFFFF, 1), (0xFFFF, 0xFFFF, 1), (0xFFFF, 0xFFFF, 0),
    (0x8000, 0x8000, 0), (0x5555, 0xAAAA, 1), (0xAAAA, 0x5555, 0), (0x1234, 0x4321, 0), (0xFEDC, 0x0124, 1),
    (0x7FFF, 0x0001, 0), (0x0001, 0x7FFF, 1), (0xC3A5, 0x3C5A, 1),
]


def simulate(tmp_path, netlist, module):
    bench = tmp_path / "bench.v"
    lines = ["`timescale 1ns/1ps", "module bench;", "  reg [15:0] a, b;", "  reg ci;", "  wire [15:0] s;", "  wire co;",
             f"  {module} adder (.a(a), .b(b), .ci(ci), .s(s), .co(co));", "  initial begin"]
    for a, b, carry in VECTORS:
        lines += [f"    a = 16'h{a:04x}; b = 16'h{b:04x}; ci = 1'b{carry};", "    #20;",
                  '    $display("sum %h %h %b %b%h", a, b, ci, co, s);']
    lines += ["    $finish;", "  end", "endmodule", ""]
    bench.write_text("\n".join(lines))
    (tmp_path / "adder.v").write_text(netlist)
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(program), str(bench), str(tmp_path / "adder.v"), str(ROOT / "verilog" / "qugdi.v"),
                    str(KIT_VERILOG / "sg13g2_stdcell.v"), str(KIT_VERILOG / "sg13g2_udp.v")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    return [line.split() for line in run.stdout.splitlines() if line.startswith("sum ")]


@pytest.mark.parametrize("cell", [CELL, "kit"])
def test_each_adder_adds(tmp_path, cell):
    netlist = blocks.rca_kit("rca16_kit") if cell == "kit" else blocks.rca(cell, "rca16_cmos28", cell_dir=ROOT / "cells")
    results = simulate(tmp_path, netlist, "rca16_kit" if cell == "kit" else "rca16_cmos28")

    assert len(results) == len(VECTORS)
    for (a, b, carry), (_, *_, total) in zip(VECTORS, results):
        co, s = total[0], int(total[1:], 16)
        assert (int(co) << 16) + s == a + b + carry, (hex(a), hex(b), carry, total)


def test_a_carry_through_all_sixteen_bits_is_among_the_vectors():
    assert any(a ^ b == 0xFFFF and carry for a, b, carry in VECTORS)
    assert any((a + b + carry) >> 16 and not (a & b) for a, b, carry in VECTORS)


ORFS_GOOD = FIXTURES / "orfs_sampler_synth.txt"
LIBERTY = [str(ROOT / "build" / "lib" / "qugdi_typ_1p20V_25C.lib")]


def test_logs_of_a_good_flow_pass():
    assert blocks.check_flow_log(FIXTURES / "orfs_sampler_synth.txt", LIBERTY) == []
    assert blocks.check_flow_log(FIXTURES / "orfs_sampler_floorplan.txt", LIBERTY) == []


def test_a_log_with_a_cell_without_liberty_fails():
    problems = blocks.check_flow_log(FIXTURES / "orfs_sampler_synth_without_liberty.txt", LIBERTY)
    assert any("LEF master qugdi_fa_cmos28_1 has no liberty cell" in problem for problem in problems)
    assert any("no read_liberty of qugdi_typ_1p20V_25C.lib" in problem for problem in problems)


def test_a_log_without_our_liberty_fails_where_no_cell_warns():
    for name in ("orfs_rca16_kit_synth_without_liberty.txt", "orfs_sampler_floorplan_without_liberty.txt"):
        text = (FIXTURES / name).read_text()
        assert "no liberty cell" not in text
        assert blocks.check_flow_log(FIXTURES / name, LIBERTY) == [
            f"{FIXTURES / name}: no read_liberty of qugdi_typ_1p20V_25C.lib"]


def test_the_warning_of_other_flows_fails_where_our_liberty_is_read(tmp_path):
    path = tmp_path / "2_1_floorplan.log"
    text = (FIXTURES / "orfs_sampler_floorplan.txt").read_text()
    path.write_text(text + "[WARNING STA-1212] instance x1 has signal pins but no liberty cell\n")
    problems = blocks.check_flow_log(path, LIBERTY)
    assert problems == [f"{path}:{text.count(chr(10)) + 1}: [WARNING STA-1212] instance x1 has signal pins but no liberty cell"]


def test_a_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read the flow's log"):
        blocks.check_flow_log(tmp_path / "none.log", LIBERTY)
    (tmp_path / "empty.log").write_text("\n")
    with pytest.raises(InputError, match="is empty"):
        blocks.check_flow_log(tmp_path / "empty.log", LIBERTY)


def test_the_guard_exits_1_on_a_bad_log_among_good_ones():
    good = [str(FIXTURES / "orfs_sampler_synth.txt"), str(FIXTURES / "orfs_sampler_floorplan.txt")]
    assert blocks.main(["guard", *good, "--liberty", LIBERTY[0]]) == 0
    assert blocks.main(["guard", good[0], str(FIXTURES / "orfs_sampler_floorplan_without_liberty.txt"),
                        "--liberty", LIBERTY[0]]) == 1


def write_metrics(folder, report=None, route=None):
    folder.mkdir(parents=True, exist_ok=True)
    report = {"finish__design__core__area": 3429.22, "finish__design__instance__utilization": 0.186} if report is None else report
    route = {"detailedroute__route__drc_errors": 0, "detailedroute__route__wirelength": 2319} if route is None else route
    for name, table in (("6_report.json", report), ("5_2_route.json", route)):
        if table is not False:
            (folder / name).write_text(json.dumps(table))
    return folder


def test_metrics_of_a_block(tmp_path):
    figures = blocks.metrics(write_metrics(tmp_path / "block"))
    assert figures == {"core_um2": 3429.22, "utilisation_pct": pytest.approx(18.6), "drc_count": 0, "wirelength_um": 2319}


@pytest.mark.parametrize("report, route, message", [
    (False, None, "6_report.json: cannot read ORFS's metrics"),
    (None, False, "5_2_route.json: cannot read ORFS's metrics"),
    ({"finish__design__core__area": 1.0}, None, "no number finish__design__instance__utilization"),
    (None, {"detailedroute__route__drc_errors": "0", "detailedroute__route__wirelength": 1}, "no number detailedroute__route__drc_errors"),
    (None, {"detailedroute__route__drc_errors": 0, "detailedroute__route__wirelength": True}, "no number detailedroute__route__wirelength"),
])
def test_missing_or_garbled_metrics_fail(tmp_path, report, route, message):
    with pytest.raises(InputError, match=message):
        blocks.metrics(write_metrics(tmp_path / "block", report, route))


def test_metrics_that_are_not_json_fail(tmp_path):
    folder = write_metrics(tmp_path / "block")
    (folder / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,\n  oops}')
    with pytest.raises(InputError, match=r"5_2_route.json:2: not JSON"):
        blocks.metrics(folder)


DELAY_LINES = "delay ci co rise 2.2140\ndelay ci co fall 2.2890\n"


def test_delays_read_from_the_sta():
    assert blocks.read_delays("OpenROAD 26Q2\n" + DELAY_LINES, [("ci", "co")]) == {
        ("ci", "co", "rise"): 2.214, ("ci", "co", "fall"): 2.289}


@pytest.mark.parametrize("text, message", [
    ("delay ci co rise 2.2140\n", "no fall delay of ci to co"),
    (DELAY_LINES + "delay ci co rise 2.3\n", "given twice"),
    ("delay ci co rise two\n" + DELAY_LINES, "garbled delay line"),
    ("delay ci co up 2.2\n" + DELAY_LINES, "garbled delay line"),
    ("delay ci co rise nan\ndelay ci co fall 2.2\n", "no positive delay"),
    ("delay ci co rise -1.0\ndelay ci co fall 2.2\n", "no positive delay"),
    ("", "no rise delay of ci to co"),
    ("delay ci co rise 2.2 0.0\ndelay ci co fall 2.2\n", "garbled delay line"),
])
def test_missing_or_garbled_delays_fail(text, message):
    with pytest.raises(InputError, match=message):
        blocks.read_delays(text, [("ci", "co")])


@pytest.mark.parametrize("rise, fall", [(2.214, 2.289), (2.289, 2.214)])
def test_the_block_figure_is_the_slower_edge(tmp_path, monkeypatch, rise, fall):
    folder = write_metrics(tmp_path / "block")
    monkeypatch.setattr(blocks, "sta_delays", lambda *_: {("ci", "co", "rise"): rise, ("ci", "co", "fall"): fall})
    figures = blocks.block_figures(folder, [], pairs=[("ci", "co")])
    assert figures["ci to co ns"] == 2.289
    assert figures["ci to co rise ns"] == rise and figures["ci to co fall ns"] == fall


def test_a_block_that_is_not_built_fails(tmp_path):
    with pytest.raises(InputError, match="6_final.odb: missing; the block is not built"):
        blocks.sta_delays(tmp_path, [], [("ci", "co")])


def test_a_missing_sta_program_fails(tmp_path):
    for file in ("6_final.odb", "6_final.spef", "6_final.sdc"):
        (tmp_path / file).write_text("")
    with pytest.raises(InputError, match="cannot run"):
        blocks.sta_delays(tmp_path, [], [("ci", "co")], openroad=str(tmp_path / "no_openroad"))


KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / \
    "sg13g2_stdcell_typ_1p20V_25C.lib"
SAMPLER = ROOT / "build" / "blocks" / "sampler"


def interpolate(group, library, slew, load):
    slews, loads, rows = liberty.table(group, library)

    def cell(axis, value):
        index = max(0, min(len(axis) - 2, sum(point <= value for point in axis) - 1))
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    row, across = cell(slews, slew)
    column, down = cell(loads, load)
    low = rows[row][column] + (rows[row][column + 1] - rows[row][column]) * down
    high = rows[row + 1][column] + (rows[row + 1][column + 1] - rows[row + 1][column]) * down
    return low + (high - low) * across


def wiring(spef):
    names, capacitance = {}, {}
    for line in spef.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].startswith("*") and words[0][1:].isdigit():
            names[words[0]] = words[1]
        elif len(words) == 3 and words[0] == "*D_NET":
            capacitance[names.get(words[1], words[1])] = float(words[2])
    return capacitance


def arc(cell, output, related):
    found = [group for group in cell.one("pin", output).find("timing")
             if group.attributes.get("related_pin") == related and "when" not in group.attributes]
    assert len(found) == 1
    return found[0]


def sampler_delays(pairs):
    return blocks.sta_delays(SAMPLER, [KIT_LIBERTY, ROOT / "build" / "lib" / "qugdi_typ_1p20V_25C.lib"], pairs)


def test_sta_delay_of_the_sampler_chain_against_a_hand_sum():
    """Liberty's CI to CO tables, bit by bit with the slew carried on, at CI's capacitance plus the
    routed net's from the SPEF, against OpenSTA on the routed sampler from CI of copy 1 to CO of
    copy 8. The hand sum leaves out the wires' resistance."""
    library = liberty.read(ROOT / "build" / "lib" / "qugdi_typ_1p20V_25C.lib")
    cell = library.one("cell", CELL)
    carry = arc(cell, "CO", "CI")
    ci = cell.one("pin", "CI")
    wires = wiring(SAMPLER / "6_final.spef")
    first, last = 1, 8

    sta = sampler_delays([(f"{CELL}_{first}/CI", f"{CELL}_{last}/CO")])
    for edge in ("rise", "fall"):
        slew, total = 0.08, 0.0
        for copy in range(first - 1, last + 1):
            load = float(ci.attributes[f"{edge}_capacitance"]) + wires[f"{CELL}_{copy}_CO"]
            delay = interpolate(carry.one(f"cell_{edge}"), library, slew, load)
            if copy >= first:
                total += delay
            slew = interpolate(carry.one(f"{edge}_transition"), library, slew, load)
        measured = sta[(f"{CELL}_{first}/CI", f"{CELL}_{last}/CO", edge)]
        assert total == pytest.approx(measured, rel=0.08), (edge, total, measured)


def test_sta_delay_of_one_sampler_arc_against_a_hand_figure():
    """A to CO of copy 1, whose rise and fall differ by a quarter, so that swapped edges miss.
    A is driven by an input flop whose Q also feeds the next flop's D; the clock's slew at that
    flop is taken as 0.08 ns."""
    library = liberty.read(ROOT / "build" / "lib" / "qugdi_typ_1p20V_25C.lib")
    kit = liberty.read(KIT_LIBERTY)
    cell = library.one("cell", CELL)
    flop = kit.one("cell", blocks.FLOP)
    wires = wiring(SAMPLER / "6_final.spef")
    start, end = f"{CELL}_1/A", f"{CELL}_1/CO"

    sta = sampler_delays([(start, end)])
    rise, fall = sta[(start, end, "rise")], sta[(start, end, "fall")]
    assert abs(rise - fall) > 0.2 * max(rise, fall)
    for edge in ("rise", "fall"):
        load_a = (float(cell.one("pin", "A").attributes[f"{edge}_capacitance"]) +
                  float(flop.one("pin", "D").attributes[f"{edge}_capacitance"]) + wires[f"{CELL}_1_A"])
        slew = interpolate(arc(flop, "Q", "CLK").one(f"{edge}_transition"), kit, 0.08, load_a)
        load_co = float(cell.one("pin", "CI").attributes[f"{edge}_capacitance"]) + wires[f"{CELL}_1_CO"]
        delay = interpolate(arc(cell, "CO", "A").one(f"cell_{edge}"), library, slew, load_co)
        assert delay == pytest.approx(sta[(start, end, edge)], rel=0.05), (edge, delay, sta[(start, end, edge)])


def test_the_figures_command_prints_and_writes_each_block(tmp_path, monkeypatch, capsys):
    for name, delay in (("rca16_cmos28", 2.289), ("rca16_kit", 2.244)):
        write_metrics(tmp_path / name)
    delays = {"rca16_cmos28": 2.289, "rca16_kit": 2.244}
    monkeypatch.setattr(blocks, "sta_delays", lambda folder, *_: {
        (start, end, edge): delays[Path(folder).name] - (0.1 if edge == "rise" else 0) for start, end in blocks.RCA_PAIRS
        for edge in ("rise", "fall")})
    out = tmp_path / "figures.json"

    assert blocks.main(["figures", str(tmp_path / "rca16_cmos28"), str(tmp_path / "rca16_kit"), "--liberty", "x.lib",
                        "--out", str(out)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "| figure | rca16_cmos28 | rca16_kit |"
    assert "| ci to co ns | 2.289 | 2.244 |" in printed
    assert "| utilisation_pct | 18.6 | 18.6 |" in printed
    assert "| core_um2 | 3429 | 3429 |" in printed
    written = json.loads(out.read_text())
    assert written["rca16_kit"]["ci to co ns"] == 2.244 and written["rca16_cmos28"]["ci to co rise ns"] == pytest.approx(2.189)


def test_the_figures_command_fails_on_a_block_not_built(tmp_path, capsys):
    write_metrics(tmp_path / "rca16_cmos28")
    assert blocks.main(["figures", str(tmp_path / "rca16_cmos28"), "--liberty", "x.lib"]) == 1
    assert "6_final.odb: missing; the block is not built" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, module", [
    (["rca", CELL, "--name", "rca16_cmos28"], "module rca16_cmos28 (a, b, ci, s, co);"),
    (["rca", "kit", "--name", "rca16_kit"], "module rca16_kit (a, b, ci, s, co);"),
    (["sampler", str(ROOT / "signoff" / "qugdi.toml"), "--name", "sampler"], "module sampler (clk, rst_n, d, "),
])
def test_the_netlist_commands_write_their_module(tmp_path, monkeypatch, arguments, module):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "netlists" / "block.v"
    assert blocks.main(arguments + ["--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("// Generated by python3 -m qugdi.blocks ") and lines[0].endswith("; do not edit.")
    assert lines[1].startswith(module) and lines[-1] == "endmodule"


def test_the_netlist_command_fails_on_an_unknown_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert blocks.main(["rca", "qugdi_nokit_1", "--name", "rca16", "--out", str(tmp_path / "block.v")]) == 1
    assert "unknown cell qugdi_nokit_1" in capsys.readouterr().err
    assert not (tmp_path / "block.v").exists()


def test_a_netlist_command_without_a_name_fails(tmp_path):
    with pytest.raises(SystemExit):
        blocks.main(["rca", CELL, "--out", str(tmp_path / "block.v")])
