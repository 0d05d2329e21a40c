import argparse
import datetime
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

from qugdi import InputError, netlist, placer, plan, router, rules as rule_table, template as templates
from qugdi.devices import Drawing, activ, bar, check_device, diffusion_contact, gate_line, gate_pad
from qugdi.layers import (ACTIV, CONT, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT,
                          NWELL, PR_BOUNDARY, PSD, VIA1)
from qugdi.template import (CELL_HEIGHT, EDGE_CLEARANCE, HALF_HEIGHT, NWELL_BOTTOM, NWELL_OVERHANG,
                            PSD_OVERHANG, RAIL_HALF, TAP_CONTACT_PITCH, TAP_HALF, TAP_IMPLANT_HALF)

ROOT = Path(__file__).resolve().parent.parent
RAILS = {"n": "VSS", "p": "VDD"}

# a fixed GDS time stamp keeps rebuilds byte for byte equal
FIXED_TIME = datetime.datetime(2000, 1, 1)


def _row_span(row, width, template):
    if row == "n":
        return template.n_bottom, template.n_bottom + width
    return template.p_top - width, template.p_top


def _gates(drawing, half, crossing_columns, template, rules):
    """Poly of every gate slot; returns the pads that may be contacted, as (net, x, y, crossing)."""
    n_low = template.n_bottom - rules["Gat.c"]
    pads = []
    for gate in half.gates:
        n_net = gate.n.device.gate if gate.n else None
        p_net = gate.p.device.gate if gate.p else None
        crossing = gate.x in crossing_columns
        p_high = HALF_HEIGHT if crossing else template.p_top + rules["Gat.c"]
        if n_net and n_net == p_net:
            gate_line(drawing, gate.x, n_low, p_high, rules)
            pads.append((n_net, gate.x, template.n_pad, crossing))
            continue
        if n_net:
            gate_line(drawing, gate.x, n_low, template.n_pad, rules)
            pads.append((n_net, gate.x, template.n_pad, False))
        if p_net:
            gate_line(drawing, gate.x, template.p_pad, p_high, rules)
            pads.append((p_net, gate.x, template.p_pad, crossing))
    return pads


def pin_trunk(trunks, pin):
    """The trunk piece that carries a pin's shape: the longest of its net, the leftmost of equals."""
    pieces = [trunk for trunk in trunks if trunk.net.split("/")[0] == pin]
    return max(pieces, key=lambda piece: (piece.x1 - piece.x0, -piece.x0))


def draw_half(name, half, placement, template, rules, router_rules):
    """One half in its own coordinates, routed; returns the drawing and the routing."""
    drawing = Drawing()
    crossing_columns = {x for x, _ in placement.crossings}

    for island in half.islands:
        low, high = _row_span(island.row, island.width, template)
        activ(drawing, island.x0, island.x1, low, high, rules)

    terminals = []
    for contact in half.contacts:
        low, high = _row_span(contact.row, contact.width, template)
        strap = diffusion_contact(drawing, contact.x, low, high, template, rules,
                                  grow="up" if contact.row == "n" else "down")
        if contact.net == RAILS[contact.row]:
            if contact.row == "n":
                bar(drawing, contact.x, 0, strap.hi, rules)
            else:
                bar(drawing, contact.x, strap.lo, HALF_HEIGHT, rules)
            continue
        bar(drawing, contact.x, strap.lo, strap.hi, rules)
        terminals.append(router.Terminal(contact.net, contact.x, strap.lo, strap.hi))

    pads = _gates(drawing, half, crossing_columns, template, rules)
    columns = defaultdict(set)
    for terminal in terminals:
        columns[terminal.net].add(terminal.x)
    for net, x, _, _ in pads:
        columns[net].add(x)
    for net, x, y, crossing in pads:
        if len(columns[net]) == 1 and net not in half.pins:
            if crossing:
                continue
            raise InputError(f"{name}: gate net {net} of half {half.name} connects to nothing in that half")
        metal = gate_pad(drawing, x, y, rules)
        bar(drawing, x, metal.lo, metal.hi, rules)
        terminals.append(router.Terminal(net, x, metal.lo, metal.hi))

    for pin in half.pins:
        if pin not in columns:
            raise InputError(f"{name}: pin {pin} is planned in half {half.name}, where {pin} has no terminal")
    trunks = {net: template.trunk_least for net, xs in columns.items()
              if len(xs) > 1 or net in half.pins}
    channel = router.Channel(name, half.name, template.tracks, tuple(terminals), trunks,
                             EDGE_CLEARANCE, placement.width - EDGE_CLEARANCE)
    routing = router.route(channel, router_rules)
    if routing.tracks_used > half.tracks:
        raise router.RouteError(f"{name} half {half.name}: {routing.tracks_used} tracks used, "
                                f"the plan's budget is {half.tracks}")

    wire_half = rules["M2.a"] // 2
    via_half = rules["V1.a"] // 2
    for trunk in routing.trunks:
        drawing.rect(METAL2, trunk.x0, trunk.y - wire_half, trunk.x1, trunk.y + wire_half)
    for via in routing.vias:
        drawing.rect(VIA1, via.x - via_half, via.y - via_half, via.x + via_half, via.y + via_half)
    for branch in routing.branches:
        bar(drawing, branch.x, branch.lo, branch.hi, rules)
    for pin in half.pins:
        trunk = pin_trunk(routing.trunks, pin)
        drawing.rect(METAL2_PIN, trunk.x0, trunk.y - wire_half, trunk.x1, trunk.y + wire_half)
        drawing.label(METAL2_TEXT, pin, (trunk.x0 + trunk.x1) // 2, trunk.y)
    return drawing, routing, columns


def _tap(drawing, y, width, gaps, rules, implant):
    """A tap row under a rail, broken where poly crosses it."""
    clear = rules["Gat.a"] // 2 + rules["Gat.d"]
    pieces, start = [], 0
    for x in sorted(gaps):
        pieces.append((start, x - clear))
        start = x + clear
    pieces.append((start, width))
    half_contact = rules["Cnt.a"] // 2
    for x0, x1 in pieces:
        if (x1 - x0) * 2 * TAP_HALF < rules["Act.d"]:
            raise InputError(f"a tap piece from {x0} to {x1} nm is below Act.d")
        drawing.rect(ACTIV, x0, y - TAP_HALF, x1, y + TAP_HALF)
        for centre in range(TAP_CONTACT_PITCH // 2, width, TAP_CONTACT_PITCH):
            if x0 + rules["Cnt.c"] <= centre - half_contact and centre + half_contact <= x1 - rules["Cnt.c"]:
                drawing.rect(CONT, centre - half_contact, y - half_contact, centre + half_contact, y + half_contact)
    if implant:
        drawing.rect(PSD, -PSD_OVERHANG, y - TAP_IMPLANT_HALF, width + PSD_OVERHANG, y + TAP_IMPLANT_HALF)


def draw_template(drawing, width, crossing_columns, rules):
    _tap(drawing, 0, width, (), rules, implant=True)
    _tap(drawing, HALF_HEIGHT, width, crossing_columns, rules, implant=False)
    _tap(drawing, CELL_HEIGHT, width, (), rules, implant=True)
    psd_bottom = NWELL_BOTTOM + 10
    drawing.rect(PSD, -PSD_OVERHANG, psd_bottom, width + PSD_OVERHANG, HALF_HEIGHT - TAP_IMPLANT_HALF)
    drawing.rect(PSD, -PSD_OVERHANG, HALF_HEIGHT + TAP_IMPLANT_HALF, width + PSD_OVERHANG, CELL_HEIGHT - psd_bottom)
    drawing.rect(NWELL, -NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, CELL_HEIGHT - NWELL_BOTTOM)
    drawing.rect(PR_BOUNDARY, 0, 0, width, CELL_HEIGHT)
    for net, y in (("VSS", 0), ("VDD", HALF_HEIGHT), ("VSS", CELL_HEIGHT)):
        drawing.rect(METAL1, 0, y - RAIL_HALF, width, y + RAIL_HALF)
        drawing.rect(METAL1_PIN, 0, y - RAIL_HALF, width, y + RAIL_HALF)
        drawing.label(METAL1_TEXT, net, width // 2, y)


def check_sides(drawing, width, rules):
    """No signal metal may reach a cell side, where it would merge with a mirrored neighbour."""
    for layer, clear in ((METAL1, rules["M1.b"] // 2), (METAL2, rules["M2.b"] // 2)):
        for x0, y0, x1, y1 in drawing.shapes[layer]:
            if x0 < clear or x1 > width - clear:
                raise InputError(f"{layer} shape {x0} {y0} {x1} {y1} comes within {clear} nm of a cell side")


def build(name, cell_dir=None, rules=None):
    cell_dir = Path(cell_dir or ROOT / "cells" / name)
    rules = rules or rule_table.load()
    template = templates.make(rules)
    subcircuit = netlist.read(cell_dir / f"{name}.cdl", name)
    cell_plan = plan.read(cell_dir / "plan.toml", subcircuit, len(template.tracks))
    for half in cell_plan.halves:
        for kind in ("n", "p"):
            for device_name in getattr(half, kind):
                if device_name != plan.EMPTY:
                    device = next(device for device in subcircuit.devices if device.name == device_name)
                    check_device(device, kind, template, rules)

    placement = placer.place(subcircuit, cell_plan, template)
    router_rules = router.RouterRules.from_rules(rules)
    drawing, routings, nets = Drawing(), [], []
    for index, half in enumerate(placement.halves):
        local, routing, columns = draw_half(name, half, placement, template, rules, router_rules)
        drawing.merge(local, mirror_y=CELL_HEIGHT if index else None)
        routings.append(routing)
        nets.append(set(columns))
    crossing_nets = {net for _, net in placement.crossings}
    for net in sorted(nets[0] & nets[1]):
        if net not in crossing_nets:
            raise InputError(f"{name}: net {net} is in both halves, and only gate nets lined up in both "
                             f"P rows cross the VDD rail")
    check_sides(drawing, placement.width, rules)
    draw_template(drawing, placement.width, [x for x, _ in placement.crossings], rules)
    return subcircuit, placement, routings, drawing


def to_gdstk(name, drawing):
    cell = gdstk.Cell(name)
    for (layer, datatype), rects in sorted(drawing.shapes.items()):
        for x0, y0, x1, y1 in rects:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype))
    for (layer, texttype), text, x, y in drawing.labels:
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=texttype))
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qugdi.cell")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--source", default=str(ROOT / "cells"), help="folder of the cells' sources")
    parser.add_argument("--rules", default=str(rule_table.RULE_FILE))
    args = parser.parse_args(argv)
    libraries = []
    try:
        rules = rule_table.load(args.rules)
        for name in args.cells:
            subcircuit, placement, routings, drawing = build(name, Path(args.source) / name, rules)
            cell = to_gdstk(name, drawing)
            library = gdstk.Library("qugdi", unit=1e-6, precision=1e-9)
            library.add(cell)
            libraries.append((name, library))
            used = ", ".join(f"{half.name} {routing.tracks_used}" for half, routing in zip(placement.halves, routings))
            print(f"{name}: {placement.width / 1000:.2f} x {CELL_HEIGHT / 1000:.2f} um, tracks used {used}")
    except (InputError, router.RouteError) as error:
        print(f"qugdi.cell: {error}", file=sys.stderr)
        return 1

    # write only once every cell has built
    Path(args.gds).mkdir(parents=True, exist_ok=True)
    for name, library in libraries:
        library.write_gds(Path(args.gds) / f"{name}.gds", timestamp=FIXED_TIME)
    return 0


if __name__ == "__main__":
    sys.exit(main())
