from collections import defaultdict
from dataclasses import dataclass

from qugdi import InputError
from qugdi.layers import CONT, GATPOLY, METAL1
from qugdi.template import HALF_HEIGHT


class Drawing:
    """Rectangles and labels in integer nanometres, kept apart per layer until they are written."""

    def __init__(self):
        self.shapes = defaultdict(list)
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.shapes[layer].append((x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def merge(self, other, mirror_y=None):
        for layer, rects in other.shapes.items():
            for x0, y0, x1, y1 in rects:
                if mirror_y is None:
                    self.shapes[layer].append((x0, y0, x1, y1))
                else:
                    self.shapes[layer].append((x0, mirror_y - y1, x1, mirror_y - y0))
        for layer, text, x, y in other.labels:
            self.labels.append((layer, text, x, y if mirror_y is None else mirror_y - y))


@dataclass(frozen=True)
class Metal:
    lo: int
    hi: int


def check_device(device, row, template, rules):
    """Refuse a device that the row template cannot draw."""
    least = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    most = template.n_width_max if row == "n" else template.p_width_max
    if device.length != rules["Gat.a"]:
        raise InputError(f"{device.name}: L = {device.length} nm; the template draws L = {rules['Gat.a']} nm only")
    if device.width % rules["Grid"]:
        raise InputError(f"{device.name}: W = {device.width} nm is off the {rules['Grid']} nm grid")
    if not least <= device.width <= most:
        raise InputError(f"{device.name}: W = {device.width} nm lies outside {least} to {most} nm "
                         f"for the {row.upper()} row")


def contact_stack(lo, hi, rules, from_top=False, limit=None):
    """Bottoms of the contacts that fit in an Activ span at the least pitch, packed against one end.

    limit bounds the Metal1 over them at the other end, but one contact is always kept."""
    size, space, enclosure = rules["Cnt.a"], rules["Cnt.b"], rules["Cnt.c"]
    room = hi - lo - 2 * enclosure
    if room < size:
        raise InputError(f"an Activ span of {hi - lo} nm holds no contact")
    count = (room - size) // (size + space) + 1
    pitch = size + space
    if from_top:
        bottoms = [hi - enclosure - size - index * pitch for index in range(count)]
        kept = [bottom for bottom in bottoms if limit is None or bottom - rules["M1.c1"] >= limit]
    else:
        bottoms = [lo + enclosure + index * pitch for index in range(count)]
        kept = [bottom for bottom in bottoms if limit is None or bottom + size + rules["M1.c1"] <= limit]
    return sorted(kept or bottoms[:1])


def diffusion_contact(drawing, x, lo, hi, template, rules, row):
    """Contacts and their Metal1 strap over one diffusion column; returns the strap's span.

    The contacts sit at the rail's end of the diffusion and keep their strap out of the band
    between the rows, where the gate pads of neighbouring columns take their tracks."""
    half_contact = rules["Cnt.a"] // 2
    if row == "n":
        bottoms = contact_stack(lo, hi, rules, limit=template.n_strap_top)
    else:
        bottoms = contact_stack(lo, hi, rules, from_top=True, limit=template.p_strap_bottom)
    for bottom in bottoms:
        drawing.rect(CONT, x - half_contact, bottom, x + half_contact, bottom + rules["Cnt.a"])
    strap_lo = bottoms[0] - rules["M1.c1"]
    strap_hi = bottoms[-1] + rules["Cnt.a"] + rules["M1.c1"]
    # a strap below the least area grows toward its rail first, as far as the rail's clearance
    short = template.strap_least - (strap_hi - strap_lo)
    if short > 0 and row == "n":
        toward_rail = min(short, max(strap_lo - template.strap_floor, 0))
        strap_lo -= toward_rail
        strap_hi += short - toward_rail
    elif short > 0:
        toward_rail = min(short, max(HALF_HEIGHT - template.strap_floor - strap_hi, 0))
        strap_hi += toward_rail
        strap_lo -= short - toward_rail
    return Metal(strap_lo, strap_hi)


def bar(drawing, x, lo, hi, rules):
    half = rules["V1.a"] // 2 + rules["V1.c"]
    drawing.rect(METAL1, x - half, lo, x + half, hi)


def gate_pad(drawing, x, y, rules):
    """Poly head with one contact and its Metal1; returns the Metal1 span."""
    half_contact = rules["Cnt.a"] // 2
    half_head = half_contact + rules["Cnt.d"]
    drawing.rect(GATPOLY, x - half_head, y - half_head, x + half_head, y + half_head)
    drawing.rect(CONT, x - half_contact, y - half_contact, x + half_contact, y + half_contact)
    half_metal = half_contact + rules["M1.c1"]
    return Metal(y - half_metal, y + half_metal)


def gate_line(drawing, x, lo, hi, rules):
    half = rules["Gat.a"] // 2
    drawing.rect(GATPOLY, x - half, lo, x + half, hi)
