from dataclasses import dataclass

SITE = "qugdi_dh"
SITE_WIDTH = 480
HALF_HEIGHT = 3780
CELL_HEIGHT = 2 * HALF_HEIGHT
TRACK_PITCH = 420
RAIL_HALF = 220
TAP_HALF = 150
TAP_IMPLANT_HALF = 180
NWELL_BOTTOM = 1750
NWELL_OVERHANG = 240
PSD_OVERHANG = 70
EDGE_CLEARANCE = 110
N_WIDTH_MAX = 740
TAP_CONTACT_PITCH = 480


@dataclass(frozen=True)
class Template:
    """Vertical plan of one half in its own coordinates: VSS rail at 0, VDD rail at HALF_HEIGHT."""

    n_bottom: int
    n_width_max: int
    p_top: int
    p_width_max: int
    n_pad: int
    p_pad: int
    pad_half: int
    head_half: int
    activ_reach: int
    activ_extension: int
    contact_pitch: int
    poly_pitch: int
    head_pitch: int
    break_pitch: int
    first_column: int
    tracks: tuple
    strap_least: int
    strap_floor: int
    n_strap_top: int
    p_strap_bottom: int
    trunk_least: int
    grid: int


def _grid(value, grid):
    return -(-value // grid) * grid


def make(rules):
    contact = rules["Cnt.a"]
    psd_edge = HALF_HEIGHT - TAP_IMPLANT_HALF
    n_bottom = max(TAP_IMPLANT_HALF + rules["pSD.j"], TAP_HALF + rules["Act.b"],
                   TAP_HALF + rules["Gat.d"] + rules["Gat.c"])
    p_top = min(psd_edge - rules["pSD.i"], HALF_HEIGHT - TAP_HALF - rules["Gat.d"] - rules["Gat.c"])
    n_pad = n_bottom + N_WIDTH_MAX + rules["Cnt.e"] + contact // 2
    p_pad = n_pad + contact + 2 * rules["Cnt.d"] + rules["Gat.b"]
    p_bottom = p_pad + contact // 2 + rules["Cnt.e"]

    # the least pitches of columns whose Metal1 does not meet in height; the router's column_clear
    # holds the pitch of those whose Metal1 meets
    via = rules["V1.a"]
    bar = via + 2 * rules["V1.c"]
    head_half = contact // 2 + rules["Cnt.d"]
    contact_pitch = _grid(contact // 2 + rules["Cnt.f"] + rules["Gat.a"] // 2, rules["Grid"])
    poly_pitch = _grid(max(rules["Gat.a"] + rules["Gat.b"], head_half + rules["Gat.b"] + rules["Gat.a"] // 2),
                       rules["Grid"])
    head_pitch = 2 * head_half + rules["Gat.b"]
    break_pitch = contact + 2 * rules["Cnt.c"] + rules["Act.b"]
    first_column = _grid(EDGE_CLEARANCE + contact // 2 + rules["Cnt.c"], rules["Grid"])

    via_pad = via // 2 + rules["V1.c1"]
    low = RAIL_HALF + rules["M1.b"] + via_pad
    high = HALF_HEIGHT - low
    tracks = tuple(y for y in range(0, HALF_HEIGHT, TRACK_PITCH) if low <= y <= high)

    strap_least = _grid(-(-rules["M1.d"] // bar), rules["Grid"])

    # straps stay clear of a via on any track between the rows, so that a gate pad there may stand close
    between = [y for y in tracks if n_bottom + N_WIDTH_MAX <= y <= p_bottom]
    pad_metal = max(via_pad, strap_least // 2)
    n_strap_top = between[0] - pad_metal - rules["M1.b"]
    p_strap_bottom = between[-1] + pad_metal + rules["M1.b"]
    strap_floor = RAIL_HALF + rules["M1.b"]
    trunk_least = max(_grid(-(-rules["M2.d"] // rules["M2.a"]), rules["Grid"]),
                      2 * rules["V2.a"] + rules["V2.b"] + 2 * rules["M2.c1"])
    return Template(n_bottom, N_WIDTH_MAX, p_top, p_top - p_bottom, n_pad, p_pad,
                    contact // 2 + rules["M1.c1"], head_half, contact // 2 + rules["Cnt.c"],
                    rules["Act.c"] + rules["Gat.a"] // 2, contact_pitch, poly_pitch, head_pitch,
                    break_pitch, first_column,
                    tracks, strap_least, strap_floor, n_strap_top, p_strap_bottom, trunk_least, rules["Grid"])


def mirror(y):
    return CELL_HEIGHT - y
