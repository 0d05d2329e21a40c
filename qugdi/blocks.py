import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from qugdi import InputError, netlist, read_toml

BITS = 16

# instances of each row cell in the sampler, enough that the core at 50 % holds the platform's
# power straps (PDN-0185 under about 54 um a side); adders among them ripple CO into the next CI
COPIES = 10

ADDER_INPUTS = ("A", "B", "CI")
ADDER_OUTPUTS = ("S", "CO")

FLOP = "sg13g2_dfrbpq_1"

# figures of a routed block from the metrics that ORFS writes, each file, key and scale
METRICS = {
    "core_um2": ("6_report.json", "finish__design__core__area", 1),
    "utilisation_pct": ("6_report.json", "finish__design__instance__utilization", 100),
    "drc_count": ("5_2_route.json", "detailedroute__route__drc_errors", 1),
    "wirelength_um": ("5_2_route.json", "detailedroute__route__wirelength", 1),
}

# port pairs whose worst delay a ripple-carry block reports
RCA_PAIRS = (("ci", "co"), ("a[0]", f"s[{BITS - 1}]"))

DELAYS_SCRIPT = Path(__file__).resolve().parent.parent / "blocks" / "delays.tcl"

# ORFS goes on and exits 0 when a cell has no Liberty, with only a warning where it links the
# netlist: "LEF master NAME has no liberty cell" (ORD-2011) in the synthesis step's log of this
# flow, "has signal pins but no liberty cell" in others
NO_LIBERTY = "no liberty cell"


def signal_pins(cell, cell_dir="cells"):
    """Inputs and outputs of a row cell from its CDL, in port order."""
    path = Path(cell_dir) / cell / f"{cell}.cdl"
    if not path.is_file():
        raise InputError(f"unknown cell {cell}: no schematic {path}")
    schematic = netlist.read(path, cell)
    inputs = [port for port in schematic.ports if schematic.directions[port] == "I"]
    outputs = [port for port in schematic.ports if schematic.directions[port] == "O"]
    if not outputs:
        raise InputError(f"{path}: cell {cell} has no output")
    return inputs, outputs


def _adder(cell, cell_dir):
    inputs, outputs = signal_pins(cell, cell_dir)
    missing = [pin for pin in ADDER_INPUTS if pin not in inputs] + [pin for pin in ADDER_OUTPUTS if pin not in outputs]
    if missing:
        raise InputError(f"cell {cell} has no {', '.join(missing)}; a ripple-carry adder needs inputs "
                         f"{', '.join(ADDER_INPUTS)} and outputs {', '.join(ADDER_OUTPUTS)}")
    extra = [pin for pin in inputs + outputs if pin not in ADDER_INPUTS + ADDER_OUTPUTS]
    if extra:
        raise InputError(f"cell {cell} has pins {', '.join(extra)} that a ripple-carry adder does not drive")


def _instance(cell, name, pins):
    joined = ", ".join(f".{pin}({net})" for pin, net in pins.items())
    return f"  {cell} {name} ({joined});"


def _carry(bit, bits):
    if bit == 0:
        return "ci"
    return "co" if bit == bits else f"c{bit}"


def _header(name, bits):
    return [f"module {name} (a, b, ci, s, co);",
            f"  input [{bits - 1}:0] a;", f"  input [{bits - 1}:0] b;", "  input ci;",
            f"  output [{bits - 1}:0] s;", "  output co;"]


def rca(cell, name, bits=BITS, cell_dir="cells"):
    """Gate-level Verilog of a ripple-carry adder of one adder cell, CO of bit i on CI of bit i + 1."""
    _adder(cell, cell_dir)
    lines = _header(name, bits)
    lines += [f"  wire c{bit};" for bit in range(1, bits)]
    lines.append("")
    for bit in range(bits):
        lines.append(_instance(cell, f"bit{bit}", {"A": f"a[{bit}]", "B": f"b[{bit}]", "CI": _carry(bit, bits),
                                                   "CO": _carry(bit + 1, bits), "S": f"s[{bit}]"}))
    lines += ["endmodule", ""]
    return "\n".join(lines)


def rca_kit(name, bits=BITS):
    """The kit adder: p = a ^ b and s = p ^ c by two sg13g2_xor2_1, the carry by sg13g2_mux2_1 with c on A1."""
    lines = _header(name, bits)
    lines += [f"  wire c{bit};" for bit in range(1, bits)]
    lines += [f"  wire p{bit};" for bit in range(bits)]
    lines.append("")
    for bit in range(bits):
        carry_in, carry_out = _carry(bit, bits), _carry(bit + 1, bits)
        lines.append(_instance("sg13g2_xor2_1", f"bit{bit}_p", {"A": f"a[{bit}]", "B": f"b[{bit}]", "X": f"p{bit}"}))
        lines.append(_instance("sg13g2_xor2_1", f"bit{bit}_s", {"A": f"p{bit}", "B": carry_in, "X": f"s[{bit}]"}))
        lines.append(_instance("sg13g2_mux2_1", f"bit{bit}_c", {"A0": f"a[{bit}]", "A1": carry_in, "S": f"p{bit}",
                                                                "X": carry_out}))
    lines += ["endmodule", ""]
    return "\n".join(lines)


def row_cells(config):
    """Row cells of a sign-off configuration: its library's cells and each [[cell]] not marked row = false."""
    config = Path(config)
    _, table = read_toml(config, "sign-off configuration")
    library = table.get("library", {})
    names = library.get("cells")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise InputError(f"{config}: [library] cells must be a list of cell names")
    cells = list(dict.fromkeys(names))
    for entry in table.get("cell", []):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise InputError(f"{config}: a [[cell]] has no name")
        row = entry.get("row", library.get("row", True))
        if row is False and name in cells:
            cells.remove(name)
        elif row is not False and name not in cells:
            cells.append(name)
    if not cells:
        raise InputError(f"{config}: no row cell")
    return cells


def sampler(cells, name="sampler", copies=COPIES, cell_dir="cells"):
    """Every cell a few times between sg13g2_dfrbpq_1 flops on one clock.

    The input flops form one shift chain from port d, and each output flop drives a port of its own,
    so that no cell is dead logic to the flow. Copies of an adder ripple CO into the next CI."""
    if not cells:
        raise InputError("a sampler needs at least one cell")
    if len(set(cells)) != len(cells):
        raise InputError(f"a cell is listed twice: {', '.join(cells)}")

    body, wires, outputs, flops = [], [], [], 0
    previous = "d"
    for cell in cells:
        inputs, pins_out = signal_pins(cell, cell_dir)
        chained = "CI" in inputs and "CO" in pins_out
        for copy in range(copies):
            instance = f"{cell}_{copy}"
            pins = {}
            for pin in inputs:
                if chained and pin == "CI" and copy > 0:
                    pins[pin] = f"{cell}_{copy - 1}_CO"
                    continue
                net = f"{instance}_{pin}"
                wires.append(net)
                pins[pin] = net
                body.append(_instance(FLOP, f"in_{flops}", {"CLK": "clk", "D": previous, "RESET_B": "rst_n", "Q": net}))
                previous, flops = net, flops + 1
            for pin in pins_out:
                net = f"{instance}_{pin}"
                wires.append(net)
                pins[pin] = net
                if chained and pin == "CO" and copy < copies - 1:
                    continue
                port = f"q_{instance}_{pin}"
                outputs.append(port)
                body.append(_instance(FLOP, f"out_{instance}_{pin}", {"CLK": "clk", "D": net, "RESET_B": "rst_n",
                                                                       "Q": port}))
            body.append(_instance(cell, instance, {pin: pins[pin] for pin in inputs + pins_out}))

    lines = [f"module {name} (clk, rst_n, d, {', '.join(outputs)});", "  input clk;", "  input rst_n;", "  input d;"]
    lines += [f"  output {port};" for port in outputs]
    lines += [f"  wire {net};" for net in wires]
    lines += [""] + body + ["endmodule", ""]
    return "\n".join(lines)


def check_flow_log(path, libraries):
    """Problems of an ORFS step's log: a cell without Liberty, or one of our Liberty files not read."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read the flow's log ({error.strerror})") from None
    if not text.strip():
        raise InputError(f"{path}: the flow's log is empty")

    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        if NO_LIBERTY in line:
            problems.append(f"{path}:{number}: {line.strip()}")
    read = set()
    for line in text.splitlines():
        match = re.match(r"\s*read_liberty\s+(?:-corner\s+\S+\s+)?(\S+)\s*$", line)
        if match:
            read.add(Path(match.group(1)).name)
    for library in libraries:
        if Path(library).name not in read:
            problems.append(f"{path}: no read_liberty of {Path(library).name}")
    return problems


def metrics(folder):
    """Core area, utilisation, router DRC count and wirelength of a routed block from ORFS's metrics."""
    folder = Path(folder)
    tables, figures = {}, {}
    for name, (file, key, scale) in METRICS.items():
        if file not in tables:
            path = folder / file
            try:
                tables[file] = json.loads(path.read_text())
            except OSError as error:
                raise InputError(f"{path}: cannot read ORFS's metrics ({error.strerror})") from None
            except json.JSONDecodeError as error:
                raise InputError(f"{path}:{error.lineno}: not JSON: {error.msg}") from None
        value = tables[file].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{folder / file}: no number {key}")
        figures[name] = value * scale
    return figures


def read_delays(text, pairs):
    """Rise and fall delays of each pair from the lines that blocks/delays.tcl prints."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "delay":
            continue
        if len(words) != 5 or words[3] not in ("rise", "fall"):
            raise InputError(f"garbled delay line {line!r}")
        try:
            delay = float(words[4])
        except ValueError:
            raise InputError(f"garbled delay line {line!r}") from None
        if not math.isfinite(delay) or delay <= 0:
            raise InputError(f"delay line {line!r} gives no positive delay")
        key = (words[1], words[2], words[3])
        if key in found:
            raise InputError(f"delay of {words[1]} to {words[2]} {words[3]} given twice")
        found[key] = delay
    delays = {}
    for start, end in pairs:
        for edge in ("rise", "fall"):
            if (start, end, edge) not in found:
                raise InputError(f"no {edge} delay of {start} to {end} in the STA's output")
            delays[(start, end, edge)] = found[(start, end, edge)]
    return delays


def sta_delays(folder, liberty, pairs, openroad="openroad"):
    """Rise and fall delays between pairs of ports or pins of a routed block with its parasitics."""
    folder = Path(folder)
    for file in ("6_final.odb", "6_final.spef", "6_final.sdc"):
        if not (folder / file).is_file():
            raise InputError(f"{folder / file}: missing; the block is not built")
    environment = dict(os.environ, QUGDI_ODB=str(folder / "6_final.odb"), QUGDI_SPEF=str(folder / "6_final.spef"),
                       QUGDI_SDC=str(folder / "6_final.sdc"), QUGDI_LIBERTY=" ".join(str(path) for path in liberty),
                       QUGDI_PAIRS=" ".join(f"{start} {end}" for start, end in pairs))
    try:
        run = subprocess.run([openroad, "-no_init", "-exit", str(DELAYS_SCRIPT)], env=environment,
                             capture_output=True, text=True)
    except OSError as error:
        raise InputError(f"cannot run {openroad} ({error.strerror})") from None
    if run.returncode != 0:
        raise InputError(f"{openroad} on {folder} exited with {run.returncode}: {run.stdout[-2000:]}{run.stderr[-2000:]}")
    return read_delays(run.stdout, pairs)


def block_figures(folder, liberty, pairs=RCA_PAIRS, openroad="openroad"):
    figures = metrics(folder)
    for (start, end, edge), delay in sta_delays(folder, liberty, pairs, openroad).items():
        figures[f"{start} to {end} {edge} ns"] = delay
    for start, end in pairs:
        figures[f"{start} to {end} ns"] = max(figures[f"{start} to {end} rise ns"], figures[f"{start} to {end} fall ns"])
    return figures


def figure_table(blocks):
    """A table of each block's figures, one column a block."""
    names = list(blocks)
    keys = list(blocks[names[0]])
    lines = ["| figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for key in keys:
        cells = []
        for name in names:
            value = blocks[name][key]
            cells.append(f"{value:.0f}" if key in ("drc_count", "core_um2", "wirelength_um") else
                         f"{value:.1f}" if key == "utilisation_pct" else f"{value:.3f}")
        lines.append(f"| {key} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qugdi.blocks")
    commands = parser.add_subparsers(dest="command", required=True)

    adder = commands.add_parser("rca", help="a ripple-carry adder of one adder cell or of the kit gates")
    adder.add_argument("cell", help="an adder cell, or kit for the kit gates")
    adder.add_argument("--name", required=True, help="the module's name")
    adder.add_argument("--out", required=True, type=Path)

    sample = commands.add_parser("sampler", help="every row cell of a configuration between flops")
    sample.add_argument("config", type=Path)
    sample.add_argument("--name", required=True)
    sample.add_argument("--out", required=True, type=Path)

    guard = commands.add_parser("guard", help="refuse ORFS's logs that show a cell without Liberty")
    guard.add_argument("logs", nargs="+", type=Path)
    guard.add_argument("--liberty", action="append", required=True, help="a Liberty file the log must read")

    report = commands.add_parser("figures", help="core area, utilisation, DRC count, wirelength and STA delays")
    report.add_argument("folders", nargs="+", type=Path, help="folders of routed ripple-carry blocks")
    report.add_argument("--liberty", action="append", required=True, help="Liberty of the corner, every file")
    report.add_argument("--out", type=Path, help="the figures as JSON")

    args = parser.parse_args(argv)
    try:
        if args.command == "figures":
            blocks = {folder.name: block_figures(folder, args.liberty) for folder in args.folders}
            print(figure_table(blocks))
            if args.out:
                args.out.write_text(json.dumps(blocks, indent=1) + "\n")
            return 0
        if args.command == "guard":
            problems = [problem for log in args.logs for problem in check_flow_log(log, args.liberty)]
            for problem in problems:
                print(problem, file=sys.stderr)
            return 1 if problems else 0
        if args.command == "rca":
            text = rca_kit(args.name) if args.cell == "kit" else rca(args.cell, args.name)
        else:
            text = sampler(row_cells(args.config), args.name)
    except InputError as error:
        print(error, file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"// Generated by python3 -m qugdi.blocks {args.command}; do not edit.\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
