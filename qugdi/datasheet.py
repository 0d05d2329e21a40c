import argparse
import io
import math
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import matplotlib
from matplotlib.figure import Figure

from qugdi import InputError, liberty, netlist
from qugdi.lef import read_size
from qugdi.liberty import REFERENCE

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m qugdi.datasheet (make datasheet-sources)"

# the units the figures are converted from
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW"}
LOAD_UNIT = ["1", "pf"]

# Salt the SVG's ids with a fixed string, so that a rerun writes the same bytes.
STYLE = {
    "svg.hashsalt": "qugdi.datasheet",
    "svg.fonttype": "path",
    "font.family": "DejaVu Sans",
    "font.size": 9,
}


@dataclass
class Corner:
    name: str
    path: Path
    run: str
    library: liberty.Group


@dataclass
class Arc:
    pin: str
    output: str
    slowest: dict
    fastest: dict


@dataclass
class Figures:
    corner: Corner
    arcs: list
    energies: dict
    leakage: float
    voltage: float
    temperature: float


def shown(path):
    """A path as the datasheet names it, relative to the project where it lies inside."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_corner(folder, name):
    path = Path(folder) / f"qugdi_{name}.lib"
    library = liberty.read(path)
    first = path.read_text().splitlines()[0].strip()
    if not (first.startswith("/*") and first.endswith("*/")):
        raise InputError(f"{path}:1: the first line is not the comment that names the run")
    for key, unit in UNITS.items():
        if library.attributes.get(key) != unit:
            raise InputError(f"{path}:{library.line}: {key} is {library.attributes.get(key)}, not {unit}")
    if library.complex.get("capacitive_load_unit") != LOAD_UNIT:
        raise InputError(f"{path}:{library.line}: capacitive_load_unit is not (1, pf)")
    return Corner(name, path, first, library)


def number(group, key, path):
    if key not in group.attributes:
        raise InputError(f"{path}:{group.line}: {group.kind} {' '.join(group.arguments)} has no {key}")
    try:
        value = float(group.attributes[key])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise InputError(f"{path}:{group.line}: garbled {key} {group.attributes[key]!r}")
    return value


def at_reference(group, library, path):
    """Entry of a table at the reference slew and load."""
    return finite(liberty.entry(group, library, REFERENCE[0], REFERENCE[1], path), group, path)


def finite(value, group, path):
    if not math.isfinite(value):
        raise InputError(f"{path}:{group.line}: {group.kind} holds {value}, not a finite number")
    return value


def pins(cell, path):
    found = {"input": [], "output": []}
    for pin in cell.find("pin"):
        direction = pin.attributes.get("direction")
        if direction not in found:
            raise InputError(f"{path}:{pin.line}: pin {pin.arguments[0]} has direction {direction}, "
                             "not input or output")
        found[direction].append(pin.arguments[0])
    for direction, names in found.items():
        if not names:
            raise InputError(f"{path}:{cell.line}: cell {cell.arguments[0]} has no {direction} pin")
    return found["input"], found["output"]


def related(group, kind, pin):
    return [child for child in group.find(kind) if child.attributes.get("related_pin") == pin]


def arcs(corner, cell, inputs, outputs):
    """Slowest and fastest side state of every arc, by rise and by fall delay at the reference entry."""
    found = []
    for output in outputs:
        pin = cell.one("pin", output, corner.path)
        for source in inputs:
            states = [timing for timing in related(pin, "timing", source) if "when" in timing.attributes]
            if not states:
                continue
            slowest, fastest = {}, {}
            for kind in ("cell_rise", "cell_fall"):
                delays = [(timing.attributes["when"],
                           at_reference(timing.one(kind, path=corner.path), corner.library, corner.path))
                          for timing in states]
                slowest[kind] = max(delays, key=lambda delay: delay[1])
                fastest[kind] = min(delays, key=lambda delay: delay[1])
            found.append(Arc(source, output, slowest, fastest))
    if not found:
        raise InputError(f"{corner.path}:{cell.line}: cell {cell.arguments[0]} has no timing with 'when'")
    return found


def energies(corner, cell, source, outputs):
    """Internal energy of one rise and one fall of an input in each side state, rise_power plus
    fall_power at the reference entry, from the internal_power groups of whichever output holds it."""
    found = {}
    for output in outputs:
        for group in related(cell.one("pin", output, corner.path), "internal_power", source):
            if "when" not in group.attributes:
                continue
            energy = sum(at_reference(group.one(kind, path=corner.path), corner.library, corner.path)
                         for kind in ("rise_power", "fall_power"))
            state = group.attributes["when"]
            if state in found:
                raise InputError(f"{corner.path}:{group.line}: internal energy of {source} when {state} is "
                                 f"under {output} and under {found[state][1]}, so a power tool would count it twice")
            found[state] = (energy, output)
    if not found:
        raise InputError(f"{corner.path}:{cell.line}: no internal_power with 'when' related to {source}")
    return {state: energy for state, (energy, _) in found.items()}


def curves(corner, cell, source, output):
    """Loads and the rise and fall delays of the arc without 'when' at the reference slew."""
    pin = cell.one("pin", output, corner.path)
    plain = [timing for timing in related(pin, "timing", source) if "when" not in timing.attributes]
    if len(plain) != 1:
        raise InputError(f"{corner.path}:{pin.line}: pin {output} has {len(plain)} timing groups from {source} "
                         "without 'when', not one")
    slew = REFERENCE[0]
    found = {}
    for kind in ("cell_rise", "cell_fall"):
        group = plain[0].one(kind, path=corner.path)
        index_1, index_2, rows = liberty.table(group, corner.library, corner.path)
        if slew not in index_1:
            raise InputError(f"{corner.path}:{group.line}: {kind} has no row at {slew} ns")
        found[kind] = (index_2, [finite(value, group, corner.path) for value in rows[index_1.index(slew)]])
    return found


def description(path):
    """The schematic's first comment line above its .SUBCKT, or None."""
    for line in Path(path).read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            return None
        if line.startswith("*") and line[1:].strip():
            return line[1:].strip()
    return None


def listing(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in rows] + [rule, ""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    return textwrap.wrap(text, 100, break_long_words=False, break_on_hyphens=False) + [""]


def pico(value):
    """Nanoseconds as picoseconds."""
    return f"{value * 1e3:.1f}"


def femto(value):
    """Picofarads or picojoules as femtofarads or femtojoules."""
    return f"{value * 1e3:.2f}"


def plot(name, source, output, series):
    """Delay against load at the reference slew, a rising and a falling line for each corner."""
    slew = REFERENCE[0]
    figure = Figure(figsize=(6.4, 4.0), layout="constrained")
    axes = figure.add_subplot()
    for index, (corner, found) in enumerate(series):
        for kind, edge, style, marker in (("cell_rise", "rise", "-", "o"), ("cell_fall", "fall", "--", "s")):
            loads, delays = found[kind]
            axes.plot([load * 1e3 for load in loads], [delay * 1e3 for delay in delays], color=f"C{index}",
                      linestyle=style, marker=marker, markersize=3.5, label=f"{corner}, {edge}")
    axes.set_xlabel("load (fF)")
    axes.set_ylabel("delay (ps)")
    axes.set_title(f"{name}, {source} to {output}, input slew {slew * 1e3:g} ps")
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.4, color="0.85")
    axes.legend(loc="upper left", frameon=False)
    return figure


def svg(name, source, output, series):
    with matplotlib.rc_context(STYLE):
        text = io.StringIO()
        plot(name, source, output, series).savefig(text, format="svg", metadata={"Date": None, "Creator": COMMAND})
    return text.getvalue()


def datasheet(name, corners, lef, source):
    """Text of NAME.rst and of NAME.svg from the Liberty of each corner, the LEF and the schematic."""
    cells = [corner.library.one("cell", name, corner.path) for corner in corners]
    first, cell = corners[0], cells[0]
    inputs, outputs = pins(cell, first.path)
    area = number(cell, "area", first.path)
    for corner, other in zip(corners[1:], cells[1:]):
        if pins(other, corner.path) != (inputs, outputs):
            raise InputError(f"{corner.path}:{other.line}: the pins of {name} differ from those in {first.path}")
        if number(other, "area", corner.path) != area:
            raise InputError(f"{corner.path}:{other.line}: the area of {name} differs from that in {first.path}")

    capacitances = [[number(other.one("pin", pin, corner.path), "capacitance", corner.path) for pin in inputs]
                    for corner, other in zip(corners, cells)]
    functions = {}
    for output in outputs:
        pin = cell.one("pin", output, first.path)
        if "function" not in pin.attributes:
            raise InputError(f"{first.path}:{pin.line}: pin {output} has no function")
        functions[output] = pin.attributes["function"]

    figures = []
    for corner, other in zip(corners, cells):
        figures.append(Figures(corner, arcs(corner, other, inputs, outputs),
                               {pin: energies(corner, other, pin, outputs) for pin in inputs},
                               number(other, "cell_leakage_power", corner.path),
                               number(corner.library, "nom_voltage", corner.path),
                               number(corner.library, "nom_temperature", corner.path)))
        paths = [(arc.pin, arc.output) for arc in figures[-1].arcs]
        if paths != [(arc.pin, arc.output) for arc in figures[0].arcs]:
            raise InputError(f"{corner.path}:{other.line}: the arcs of {name} differ from those in {first.path}")

    cdl = Path(source) / name / f"{name}.cdl"
    kinds = [device.kind for device in netlist.read(cdl, name).devices]
    width, height = read_size(lef, name)

    plotted = ("CI", "CO") if "CI" in inputs and "CO" in outputs else (inputs[0], outputs[0])
    series = [(corner.name, curves(corner, other, *plotted)) for corner, other in zip(corners, cells)]

    sources = ", ".join(shown(corner.path) for corner in corners)
    lines = [f".. Generated by {COMMAND} from {sources}, {shown(lef)} and {shown(cdl)}, "
             "copied to doc/datasheets by make datasheets; do not edit.", ""]
    lines += heading(name, "=")
    said = description(cdl)
    lines += paragraph(f"{name} is a cell of the qugdi library for IHP SG13G2 with inputs {listing(inputs)} and "
                       f"outputs {listing(outputs)}." + (f' Its schematic describes it as "{said}".' if said else ""))

    lines += heading("Pins", "-")
    lines += paragraph("The capacitance of each input is the ``capacitance`` attribute of each corner's Liberty, "
                       "the mean of its rise and fall capacitance. The function of each output is its Liberty "
                       "``function``.")
    rows = [[pin, "input", ""] + [femto(values[index]) for values in capacitances]
            for index, pin in enumerate(inputs)]
    rows += [[output, "output", f"``{functions[output]}``"] + [""] * len(corners) for output in outputs]
    lines += table(["pin", "direction", "function"] + [f"{corner.name} (fF)" for corner in corners], rows)

    lines += heading("Area and devices", "-")
    count = {kind: kinds.count(kind) for kind in ("n", "p")}
    lines += paragraph(f"The cell takes {area:g} um2, the Liberty ``area``, and its ``SIZE`` in {shown(lef)} is "
                       f"{width} by {height} um. Its schematic {shown(cdl)} has {count['n']} NMOS and "
                       f"{count['p']} PMOS devices, {len(kinds)} in all.")

    slew, load = REFERENCE[0], REFERENCE[1]
    lines += heading("Timing and power", "-")
    lines += paragraph(f"Each delay and energy below is the entry of a Liberty table at an input slew of "
                       f"{slew * 1e3:g} ps and a load of {load * 1e3:g} fF, the reference entry that the Verilog "
                       "model's specify delays also quote. For each arc the first table gives the slowest and the "
                       "fastest side state, each named by the ``when`` of its timing group, for the rising "
                       "(``cell_rise``) and the falling (``cell_fall``) output. The internal energy of an input in "
                       "a side state is ``rise_power`` plus ``fall_power`` of its ``internal_power`` group with "
                       "that ``when``, the energy of one rise and one fall of the input. The second table gives "
                       "the state of the greatest energy and the mean over the states. Leakage is the Liberty "
                       "``cell_leakage_power``, the mean over the input states.")
    for entry in figures:
        lines += heading(entry.corner.name, "~")
        lines += paragraph(f"At {entry.voltage:g} V and {entry.temperature:g} C, from {shown(entry.corner.path)}, "
                           "whose first line names the run that wrote it.")
        lines += ["::", "", f"    {entry.corner.run}", ""]
        rows = []
        for arc in entry.arcs:
            for kind, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
                rows.append([f"{arc.pin} to {arc.output}", edge,
                             f"``{arc.slowest[kind][0]}``", pico(arc.slowest[kind][1]),
                             f"``{arc.fastest[kind][0]}``", pico(arc.fastest[kind][1])])
        lines += table(["arc", "output", "slowest state", "delay (ps)", "fastest state", "delay (ps)"], rows)
        rows = []
        for pin in inputs:
            energy = entry.energies[pin]
            state, greatest = max(energy.items(), key=lambda item: item[1])
            rows.append([pin, f"``{state}``", femto(greatest), femto(sum(energy.values()) / len(energy)),
                         str(len(energy))])
        lines += table(["input", "greatest state", "energy (fJ)", "mean (fJ)", "states"], rows)
        lines += paragraph(f"The mean leakage is {entry.leakage:.1f} pW.")

    lines += heading("Delay against load", "-")
    lines += paragraph(f"The plot gives the delay from {plotted[0]} to {plotted[1]} of the timing group without "
                       "``when``, the greatest over the side states at each point, against the load at the "
                       "reference slew, for the rising (solid) and the falling (dashed) output at each corner. It "
                       "is drawn from the same Liberty files.")
    lines += [f".. image:: {name}.svg", f"   :alt: delay from {plotted[0]} to {plotted[1]} against load", ""]
    return "\n".join(lines), svg(name, *plotted, series)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qugdi.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", required=True, help="a corner, read from LIB/qugdi_CORNER.lib")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--lef", default="build/lef/qugdi.lef")
    parser.add_argument("--source", default=str(ROOT / "cells"), help="folder of the cells' sources")
    parser.add_argument("--out", default="build/datasheets")
    args = parser.parse_args(argv)

    out = Path(args.out)
    for name in args.cells:
        for suffix in (".rst", ".svg"):
            (out / f"{name}{suffix}").unlink(missing_ok=True)
    try:
        corners = [read_corner(args.lib, corner) for corner in args.corner]
        sheets = {name: datasheet(name, corners, args.lef, args.source) for name in args.cells}
    except InputError as error:
        print(f"qugdi.datasheet: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name, (text, svg) in sheets.items():
        (out / f"{name}.rst").write_text(text)
        (out / f"{name}.svg").write_text(svg)
    return 0


if __name__ == "__main__":
    sys.exit(main())
