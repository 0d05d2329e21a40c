import argparse
import datetime
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

from qugdi import InputError, netlist, placer, plan, router, rules as rule_table, template as templates
from qugdi.devices import Drawing, bar, check_device, diffusion_contact, gate_line, gate_pad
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


def _slide(half, slot_index, template, rules):
    """Least and greatest centre of a gate pad between the rows, clear of every Activ within reach."""
    near = half.gates[max(slot_index - 1, 0):slot_index + 2]
    n_top = max([template.n_bottom] + [template.n_bottom + gate.n.device.width for gate in near if gate.n])
    p_bottom = min([template.p_top] + [template.p_top - gate.p.device.width for gate in near if gate.p])
    clear = rules["Gat.d"] + template.head_half
    return n_top + clear, p_bottom - clear


def _gates(drawing, half, crossing_columns, template, rules):
    """Poly of every gate; returns the pads that may be contacted, as (net, x, home, slide, crossing)."""
    n_low = template.n_bottom - rules["Gat.c"]
    pads = []
    for index, gate in enumerate(half.gates):
        n_net = gate.n.device.gate if gate.n else None
        p_net = gate.p.device.gate if gate.p else None
        crossing = gate.x in crossing_columns
        p_high = HALF_HEIGHT if crossing else template.p_top + rules["Gat.c"]
        if n_net and n_net == p_net:
            gate_line(drawing, gate.x, n_low, p_high, rules)
            least, greatest = _slide(half, index, template, rules)
            pads.append((n_net, gate.x, least, (least, greatest), crossing))
            continue
        if n_net:
            gate_line(drawing, gate.x, n_low, template.n_pad, rules)
            pads.append((n_net, gate.x, template.n_pad, None, False))
        if p_net:
            gate_line(drawing, gate.x, template.p_pad, p_high, rules)
            pads.append((p_net, gate.x, template.p_pad, None, crossing))
    return pads


def pin_trunk(trunks, pin):
    """The trunk piece that carries a pin's shape: the longest of its net, the leftmost of equals."""
    pieces = [trunk for trunk in trunks if trunk.net.split("/")[0] == pin]
    return max(pieces, key=lambda piece: (piece.x1 - piece.x0, -piece.x0))


def draw_half(name, half, placement, template, rules, router_rules):
    """One half in its own coordinates, routed; returns the drawing, the routing, the nets' columns and the pads."""
    drawing = Drawing()
    crossing_columns = {x for x, _ in placement.crossings}

    for island in half.islands:
        low, high = _row_span(island.row, island.width, template)
        drawing.rect(ACTIV, island.x0, low, island.x1, high)

    terminals = []
    for contact in half.contacts:
        low, high = _row_span(contact.row, contact.width, template)
        strap = diffusion_contact(drawing, contact.x, low, high, template, rules, contact.row)
        if contact.net == RAILS[contact.row]:
            if contact.row == "n":
                terminals.append(router.Terminal(contact.net, contact.x, 0, strap.hi))
            else:
                terminals.append(router.Terminal(contact.net, contact.x, strap.lo, HALF_HEIGHT))
            continue
        terminals.append(router.Terminal(contact.net, contact.x, strap.lo, strap.hi))

    pads = _gates(drawing, half, crossing_columns, template, rules)
    columns = defaultdict(set)
    for terminal in terminals:
        if terminal.net not in RAILS.values():
            columns[terminal.net].add(terminal.x)
    for net, x, _, _, _ in pads:
        columns[net].add(x)
    contacted = []
    for net, x, home, slide, crossing in pads:
        if len(columns[net]) == 1 and net not in half.pins:
            if crossing:
                continue
            raise InputError(f"{name}: gate net {net} of half {half.name} connects to nothing in that half")
        # a pad alone on its track still needs Metal1 of the least area
        metal = max(template.pad_half, template.strap_least // 2) if slide else template.pad_half
        terminals.append(router.Terminal(net, x, home - metal, home + metal, slide))
        contacted.append((net, x, home))

    for pin in half.pins:
        if pin not in columns:
            raise InputError(f"{name}: pin {pin} is planned in half {half.name}, where {pin} has no terminal")
    trunks = {net: template.trunk_least for net, xs in columns.items()
              if len(xs) > 1 or net in half.pins}
    channel = router.Channel(name, half.name, template.tracks, tuple(terminals), trunks,
                             EDGE_CLEARANCE, placement.width - EDGE_CLEARANCE, tuple(RAILS.values()))
    routing = router.route(channel, router_rules)
    if routing.tracks_used > half.tracks:
        raise router.RouteError(f"{name} half {half.name}: {routing.tracks_used} tracks used, "
                                f"the plan's budget is {half.tracks}")

    heads = []
    for net, x, home in contacted:
        y = routing.pads.get((x, net), home)
        gate_pad(drawing, x, y, rules)
        heads.append((x, y))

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
    return drawing, routing, columns, heads


def crowded_heads(half, heads, template):
    """Pairs of neighbouring gate columns, as indices into the half's columns, whose poly heads meet."""
    heights = defaultdict(list)
    for x, y in heads:
        heights[x].append(y)
    found = []
    for pair, (left, right) in enumerate(zip(half.columns, half.columns[1:])):
        if (left.kind, right.kind) != ("gate", "gate") or right.x - left.x >= template.head_pitch:
            continue
        if any(abs(y - other) < template.head_pitch for y in heights[left.x] for other in heights[right.x]):
            found.append(pair)
    return found


def check_spacing(placement, heads, routings, template, router_rules):
    """Refuse two neighbouring columns closer than their contacts, poly and Metal1 allow."""
    for half, half_heads, routing in zip(placement.halves, heads, routings):
        metal = defaultdict(list)
        for branch in routing.branches:
            metal[branch.x].append((branch.net, branch.lo, branch.hi))
        crowded = crowded_heads(half, half_heads, template)
        for pair, (left, right) in enumerate(zip(half.columns, half.columns[1:])):
            pitch = right.x - left.x
            least = placer.least_pitch((left.kind,), (right.kind,), template)
            meets = any(net != other and not router.apart((lo, hi), (other_lo, other_hi), router_rules.m1_space)
                        for net, lo, hi in metal[left.x] for other, other_lo, other_hi in metal[right.x])
            if meets:
                least = max(least, router_rules.column_clear)
            if pair in crowded:
                least = max(least, template.head_pitch)
            if pitch < least:
                raise InputError(f"half {half.name}: columns x = {left.x} and x = {right.x} stand {pitch} nm apart, "
                                 f"closer than {least} nm")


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

        # leave out a piece between close crossings rather than draw Activ below Act.d
        if (x1 - x0) * 2 * TAP_HALF < rules["Act.d"]:
            continue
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


def _space(name, subcircuit, cell_plan, template, rules, router_rules, rounds=None):
    """Place and route, widening each pair of columns that the router or the poly heads name, until both halves fit.

    Every round but the last raises at least one pair, and a pair is raised only to the column
    clearance and to the head pitch, each once. The rounds are therefore bounded by twice the count
    of pairs plus one. A test may pass a smaller bound."""
    wide, done = {}, 0
    while True:
        placement = placer.place(subcircuit, cell_plan, template, wide)
        done += 1
        drawings, routings, nets, heads, widen = [], [], [], [], {}
        for index, half in enumerate(placement.halves):
            try:
                local, routing, columns, half_heads = draw_half(name, half, placement, template, rules, router_rules)
            except router.RouteError as error:
                xs = [column.x for column in half.columns]
                for left, right in error.pairs:
                    for pair in range(xs.index(left), xs.index(right)):
                        if wide.get((index, pair), 0) < router_rules.column_clear:
                            widen[(index, pair)] = router_rules.column_clear
                if not widen:
                    raise
                break
            for pair in crowded_heads(half, half_heads, template):
                widen[(index, pair)] = max(template.head_pitch, wide.get((index, pair), 0))
            drawings.append(local)
            routings.append(routing)
            nets.append(set(columns))
            heads.append(half_heads)
        if not widen:
            return placement, drawings, routings, nets, heads
        limit = rounds or 2 * sum(len(half.columns) - 1 for half in placement.halves) + 1
        if done == limit:
            raise InputError(f"{name}: the widening of column pairs did not settle in {limit} rounds")
        wide.update(widen)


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

    router_rules = router.RouterRules.from_rules(rules)
    placement, drawings, routings, nets, heads = _space(name, subcircuit, cell_plan, template, rules, router_rules)
    check_spacing(placement, heads, routings, template, router_rules)
    drawing = Drawing()
    for index, local in enumerate(drawings):
        drawing.merge(local, mirror_y=CELL_HEIGHT if index else None)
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
