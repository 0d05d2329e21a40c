from pathlib import Path

from qugdi import InputError, line_of, read_toml, where, whole

RULE_FILE = Path(__file__).resolve().parent.parent / "tech" / "sg13g2_rules.toml"

REQUIRED = (
    "Grid", "NW.c", "NW.d", "NW.e", "NW.f", "Act.a", "Act.b", "Act.c", "Act.d",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1",
    "pSD.i", "pSD.j", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1",
    "Cnt.g2", "M1.a", "M1.b", "M1.c1", "M1.d", "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
    "V1.a", "V1.b", "V1.c", "V1.c1", "V2.a", "V2.b",
)


class Rules:
    """Rule values in integer nanometres (areas in nm2), keyed by rule name."""

    def __init__(self, values, sections, path):
        self.values = values
        self.sections = sections
        self.path = path

    def __getitem__(self, name):
        return self.values[name]


def _table_line(text):
    """Line of the [rule] header, which TOML lets carry spaces, quotes and a comment; 0 without one."""
    for number, line in enumerate(text.splitlines(), 1):
        header = line.split("#", 1)[0]
        if "".join(character for character in header if character not in " \t\"'") == "[rule]":
            return number
    return 0


def load(path=RULE_FILE, required=REQUIRED):
    path = Path(path)
    text, data = read_toml(path, "rule table")
    table = data.get("rule")
    if not isinstance(table, dict):
        raise InputError(f"{path}:1: no [rule] table")

    values, sections = {}, {}
    for name, entry in table.items():
        line = line_of(text, name)
        if not isinstance(entry, dict) or "value" not in entry:
            raise InputError(f"{where(path, line)}: rule {name} has no value")
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise InputError(f"{where(path, line)}: rule {name} has a garbled value {value!r}")
        if not isinstance(entry.get("section"), str) or not entry["section"].strip():
            raise InputError(f"{where(path, line)}: rule {name} cites no section")
        area = name in ("Act.d", "Gat.e", "M1.d", "M2.d")
        try:
            values[name] = whole(value, 1e6 if area else 1e3, "nm2" if area else "nm")
        except ValueError as error:
            raise InputError(f"{where(path, line)}: rule {name} value {value!r} {error}") from None

        # later steps divide by the grid and by widths
        if values[name] == 0 and (name == "Grid" or name.endswith(".a")):
            raise InputError(f"{where(path, line)}: rule {name} is a grid or width and must be above zero")
        sections[name] = entry["section"]

    for name in required:
        if name not in values:
            raise InputError(f"{where(path, _table_line(text))}: rule {name} is missing from [rule]")
    return Rules(values, sections, path)
