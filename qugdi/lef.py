import argparse
import re
import sys
from pathlib import Path

import gdstk
import klayout.db as db

from qugdi import InputError, layers, netlist
from qugdi.template import CELL_HEIGHT, SITE, SITE_WIDTH

SITES = {SITE: (SITE_WIDTH, CELL_HEIGHT)}
GRID = 5
BOUNDARY = layers.PR_BOUNDARY
METALS = {
    "Metal1": {"drawing": layers.METAL1, "pin": layers.METAL1_PIN, "text": layers.METAL1_TEXT},
    "Metal2": {"drawing": layers.METAL2, "pin": layers.METAL2_PIN, "text": layers.METAL2_TEXT},
}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}

# the drawn layers that carry a pin's net down to its gates and diffusion
ANTENNA_LAYERS = {
    "Activ": layers.ACTIV, "GatPoly": layers.GATPOLY, "Cont": layers.CONT,
    "Metal1": layers.METAL1, "Via1": layers.VIA1, "Metal2": layers.METAL2,
}
# antenna areas are written in 0.0001 um2 steps, as the kit's LEF does
AREA_STEP = 100


class LefError(Exception):
    pass


def _nanometres(value):
    return int(round(value * 1000 / GRID)) * GRID


def _number(nanometres):
    text = f"{abs(nanometres) // 1000}.{abs(nanometres) % 1000:03d}".rstrip("0").rstrip(".")
    return "-" + text if nanometres < 0 else text


def _polygon(points):
    return db.Polygon([db.Point(_nanometres(x), _nanometres(y)) for x, y in points])


def _region(polygons, layer):
    region = db.Region()
    for polygon in polygons:
        if (polygon.layer, polygon.datatype) == layer:
            region.insert(_polygon(polygon.points))
    return region


def _rectangles(region, cell_name, layer):
    boxes = []
    for piece in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        if not piece.is_box():
            raise LefError(f"{cell_name}: {layer} has a shape that is not Manhattan")
        boxes.append(piece.bbox())
    boxes.sort(key=lambda box: (box.bottom, box.left, box.top, box.right))
    return [
        " ".join(_number(value) for value in (box.left, box.bottom, box.right, box.top))
        for box in boxes
    ]


def _area(square_nanometres):
    """An area in um2 to four decimals, half a step rounded up, in integers so that it never wobbles."""
    steps = (square_nanometres + AREA_STEP // 2) // AREA_STEP
    return f"{steps // 10000}.{steps % 10000:04d}".rstrip("0").rstrip(".")


def _nets(cell, polygons):
    """The cell's drawn nets: for each, its shapes on Metal1 and Metal2, its gate area (GatPoly over
    Activ) and its source/drain area (Activ less GatPoly), in nm and nm2."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    for layer in ANTENNA_LAYERS.values():
        top.shapes(layout.layer(*layer)).insert(_region(polygons, layer))

    connectivity = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: connectivity.make_layer(layout.layer(*layer), name) for name, layer in ANTENNA_LAYERS.items()}
    drawn["gate"] = drawn["Activ"] & drawn["GatPoly"]
    drawn["diffusion"] = drawn["Activ"] - drawn["GatPoly"]
    connectivity.register(drawn["gate"], "gate")
    connectivity.register(drawn["diffusion"], "diffusion")
    for name in ("Metal2", "Via1", "Metal1", "Cont", "GatPoly", "gate", "diffusion"):
        connectivity.connect(drawn[name])
    for upper, lower in (("Metal2", "Via1"), ("Via1", "Metal1"), ("Metal1", "Cont"),
                         ("Cont", "GatPoly"), ("GatPoly", "gate"), ("Cont", "diffusion")):
        connectivity.connect(drawn[upper], drawn[lower])
    connectivity.extract_netlist()

    nets = []
    for circuit in connectivity.netlist().each_circuit():
        for net in circuit.each_net():
            nets.append({
                "Metal1": connectivity.shapes_of_net(net, drawn["Metal1"], True),
                "Metal2": connectivity.shapes_of_net(net, drawn["Metal2"], True),
                "gate": connectivity.shapes_of_net(net, drawn["gate"], True).area(),
                "diffusion": connectivity.shapes_of_net(net, drawn["diffusion"], True).area(),
            })
    return nets


def _antenna(cell, name, direction, shapes, nets):
    """The antenna lines of one signal pin: the gate and diffusion areas of every net its shapes touch."""
    reached = [net for net in nets
               if any(not (net[metal] & region).is_empty() for metal, region in shapes.items())]
    gate = sum(net["gate"] for net in reached)
    diffusion = sum(net["diffusion"] for net in reached)
    if direction == "I" and not gate:
        raise LefError(f"{cell.name}: input {name} reaches no gate")
    if direction == "O" and not diffusion:
        raise LefError(f"{cell.name}: output {name} reaches no diffusion")
    if direction == "B" and not gate and not diffusion:
        raise LefError(f"{cell.name}: inout {name} reaches neither gate nor diffusion")

    lines = []
    if direction in "OB" and diffusion:
        lines += [f"    ANTENNADIFFAREA {_area(diffusion)} LAYER {metal} ;" for metal in METALS if metal in shapes]
    if direction in "IB" and gate:
        lines.append("    ANTENNAMODEL OXIDE1 ;")
        lines += [f"      ANTENNAGATEAREA {_area(gate)} LAYER {metal} ;" for metal in METALS if metal in shapes]
    return lines


def _header(command):
    if "\n" in command or "\r" in command:
        raise LefError("the generating command must be one line")
    return (
        f"# Generated by {command}; do not edit.\n"
        "VERSION 5.8 ;\n"
        'BUSBITCHARS "[]" ;\n'
        'DIVIDERCHAR "/" ;\n'
    )


def _size(cell, polygons, site):
    boundaries = [p for p in polygons if (p.layer, p.datatype) == BOUNDARY]
    if len(boundaries) != 1:
        raise LefError(f"{cell.name}: {len(boundaries)} prBoundary shapes, one needed")
    outline = _polygon(boundaries[0].points)
    box = outline.bbox()
    if not outline.is_box() or box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell.name}: prBoundary is not a rectangle with its lower left at 0 0")

    step, height = SITES[site]
    if box.width() <= 0 or box.width() % step or box.height() != height:
        raise LefError(
            f"{cell.name}: prBoundary {_number(box.width())} by {_number(box.height())} "
            f"does not fit site {site} ({_number(step)} by {_number(height)})"
        )
    return box


def _check_ports(cell, ports):
    names = [name for name, _ in ports]
    for name, direction in ports:
        if not name or name.split() != [name]:
            raise LefError(f"{cell.name}: port name {name!r} is not a single word")
        if direction not in DIRECTIONS:
            raise LefError(f"{cell.name}: port {name} has direction {direction!r}, not I, O or B")
        if names.count(name) > 1:
            raise LefError(f"{cell.name}: port {name} is listed twice")


def _pins(cell, polygons, ports):
    names = {name for name, _ in ports}
    pins = {name: {} for name in names}
    pin_regions = {}
    for metal, purposes in METALS.items():
        region = _region(polygons, purposes["pin"]).merged()
        pin_regions[metal] = region
        drawing = _region(polygons, purposes["drawing"])
        if not (region - drawing).is_empty():
            raise LefError(f"{cell.name}: a {metal} pin shape is not covered by {metal} drawing")

        labels = [
            (label.text, db.Point(_nanometres(label.origin[0]), _nanometres(label.origin[1])))
            for label in cell.get_labels()
            if (label.layer, label.texttype) == purposes["text"]
        ]
        shapes = list(region.each())
        for text, point in labels:
            if text not in names:
                raise LefError(f"{cell.name}: {metal} label {text} is not a port")
            if not any(shape.inside(point) for shape in shapes):
                raise LefError(
                    f"{cell.name}: {metal} label {text} at {_number(point.x)} {_number(point.y)} "
                    "is on no pin shape"
                )

        for shape in shapes:
            held = sorted({text for text, point in labels if shape.inside(point)})
            corner = f"{_number(shape.bbox().left)} {_number(shape.bbox().bottom)}"
            if not held:
                raise LefError(f"{cell.name}: {metal} pin shape at {corner} has no label")
            if len(held) > 1:
                nets = ", ".join(held)
                raise LefError(f"{cell.name}: {metal} pin shape at {corner} holds {nets}")
            pins[held[0]].setdefault(metal, db.Region()).insert(shape)

    for name, _ in ports:
        if not pins[name]:
            raise LefError(f"{cell.name}: port {name} has no labelled pin shape")
    return pins, pin_regions


def macro(cell, ports, site=SITE) -> str:
    if site not in SITES:
        raise LefError(f"{cell.name}: unknown site {site}")
    if not cell.name or cell.name.split() != [cell.name]:
        raise LefError(f"cell name {cell.name!r} is not a single word")
    _check_ports(cell, ports)
    polygons = cell.get_polygons()
    box = _size(cell, polygons, site)
    pins, pin_regions = _pins(cell, polygons, ports)
    nets = _nets(cell, polygons)

    lines = [
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {_number(box.width())} BY {_number(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]

    for name, direction in ports:
        lines.append(f"  PIN {name}")
        if name in SUPPLIES:
            lines += [
                "    DIRECTION INOUT ;", f"    USE {SUPPLIES[name]} ;", "    SHAPE ABUTMENT ;",
            ]
        else:
            lines += [f"    DIRECTION {DIRECTIONS[direction]} ;", "    USE SIGNAL ;"]
            lines += _antenna(cell, name, direction, pins[name], nets)
        lines.append("    PORT")
        for metal in METALS:
            if metal in pins[name]:
                lines.append(f"      LAYER {metal} ;")
                rectangles = _rectangles(pins[name][metal], cell.name, metal)
                lines += [f"        RECT {rectangle} ;" for rectangle in rectangles]
        lines += ["    END", f"  END {name}"]

    # drawing outside the pins
    obstruction = []
    for metal, purposes in METALS.items():
        uncovered = _region(polygons, purposes["drawing"]) - pin_regions[metal]
        rectangles = _rectangles(uncovered, cell.name, metal)
        if rectangles:
            obstruction.append(f"    LAYER {metal} ;")
            obstruction += [f"      RECT {rectangle} ;" for rectangle in rectangles]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]

    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def library(macros: list[str], command: str) -> str:
    return _header(command) + "".join("\n" + block for block in macros) + "\nEND LIBRARY\n"


def site(command: str) -> str:
    width, height = SITES[SITE]
    return (
        _header(command)
        + f"\nSITE {SITE}\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        f"  SIZE {_number(width)} BY {_number(height)} ;\n"
        f"END {SITE}\n"
        "\nEND LIBRARY\n"
    )


def read_size(lef, name):
    """Width and height of a cell, as its LEF MACRO's SIZE writes them."""
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise InputError(f"{lef}: cannot read the LEF ({error.strerror})") from None
    match = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}$", text, re.M | re.S)
    size = match and re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", match.group(1), re.M)
    if not size:
        raise InputError(f"{lef}: no MACRO {name} with a SIZE")
    return size.group(1), size.group(2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qugdi.lef")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("--source", default=str(Path(__file__).resolve().parent.parent / "cells"))
    args = parser.parse_args(argv)
    command = "python3 -m qugdi.lef (make), copied here by make views"
    macros = []
    try:
        for name in args.cells:
            subcircuit = netlist.read(Path(args.source) / name / f"{name}.cdl", name)
            path = Path(args.gds) / f"{name}.gds"
            if not path.exists():
                raise LefError(f"{name}: no layout at {path}")
            cells = [cell for cell in gdstk.read_gds(path).cells if cell.name == name]
            if not cells:
                raise LefError(f"{name}: {path} holds no cell of that name")
            macros.append(macro(cells[0], [(port, subcircuit.directions[port]) for port in subcircuit.ports]))
    except (InputError, LefError) as error:
        print(f"qugdi.lef: {error}", file=sys.stderr)
        return 1
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "qugdi.lef").write_text(library(macros, command))
    (Path(args.out) / "qugdi_site.lef").write_text(site(command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
