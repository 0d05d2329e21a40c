from collections import defaultdict
from dataclasses import dataclass

from qugdi import InputError
from qugdi.layers import ACTIV, CONT, GATPOLY, METAL1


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


def contact_stack(lo, hi, rules):
    """Bottoms of the contacts that fit in an Activ span, centred, at the least pitch."""
    size, space, enclosure, grid = rules["Cnt.a"], rules["Cnt.b"], rules["Cnt.c"], rules["Grid"]
    room = hi - lo - 2 * enclosure
    if room < size:
        raise InputError(f"an Activ span of {hi - lo} nm holds no contact")
    count = (room - size) // (size + space) + 1
    total = count * size + (count - 1) * space
    start = lo + enclosure + ((room - total) // 2) // grid * grid
    return [start + index * (size + space) for index in range(count)]


def diffusion_contact(drawing, x, lo, hi, template, rules, grow="up"):
    """Contacts and their Metal1 strap over one diffusion column; returns the strap's span."""
    half_contact = rules["Cnt.a"] // 2
    bottoms = contact_stack(lo, hi, rules)
    for bottom in bottoms:
        drawing.rect(CONT, x - half_contact, bottom, x + half_contact, bottom + rules["Cnt.a"])
    strap_lo = bottoms[0] - rules["M1.c1"]
    strap_hi = bottoms[-1] + rules["Cnt.a"] + rules["M1.c1"]
    short = template.strap_least - (strap_hi - strap_lo)
    if short > 0:
        if grow == "up":
            strap_hi += short
        else:
            strap_lo -= short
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


def activ(drawing, x0, x1, lo, hi, rules):
    extension = rules["Cnt.a"] // 2 + rules["Cnt.c"]
    drawing.rect(ACTIV, x0 - extension, lo, x1 + extension, hi)
