import re
from dataclasses import dataclass, field
from pathlib import Path

from qugdi import InputError

# the entry of every table that the Verilog delays and the datasheets quote, and where the
# characteriser takes input capacitance: input slew in ns and load in pF
REFERENCE = (0.08, 0.01)


def liberty_function(tree, top=True):
    """Liberty text of a tree, each binary operation in parentheses, since Liberty binds ^ before &."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "!":
        return "!" + liberty_function(tree[1], False)
    text = f"{liberty_function(tree[1], False)}{kind}{liberty_function(tree[2], False)}"
    return f"({text})"


def when(state):
    """Liberty condition of a side state, a tuple of (pin, level) pairs."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state)


def sdf_condition(state):
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in state)


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value, quoted=False):
        self.line(f'{name} : "{value}";' if quoted else f"{name} : {value};")

    def open(self, kind, name=""):
        self.line(f"{kind} ({name}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, values, index_1=None, index_2=None):
        self.open(kind, template)
        if index_1 is not None:
            self.line(f'index_1 ("{row(index_1)}");')
        if index_2 is not None:
            self.line(f'index_2 ("{row(index_2)}");')
        rows = [f'"{row(values_row)}"' for values_row in values]
        self.line("values ( \\")
        for position, text in enumerate(rows):
            self.line(f"  {text}{', ' if position < len(rows) - 1 else ' '}\\")
        self.line(");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    line: int = 0

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.arguments[:1] == [name])]

    def one(self, kind, name=None, path=""):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise InputError(f"{path}:{self.line}: {self.kind} has {len(found)} {label}, not one")
        return found[0]


# groups may nest this deep; a Liberty library nests about five, and a deeper file would meet
# Python's recursion limit in the reader
DEPTH = 100

LIBERTY_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|(//[^\n]*)|("(?:[^"\\]|\\.)*")|([-+A-Za-z0-9_.!&|^\'\[\]]+)|([(){}:;,])|(\\\n))',
                           re.S)


def _tokens(text, path, most_rounds=None):
    """Tokens of a Liberty text with their lines.

    Every match takes at least one character, so a text of n characters ends within n + 1 rounds,
    the last of which finds only blanks or an unreadable rest."""
    if most_rounds is None:
        most_rounds = len(text) + 1
    position, line = 0, 1
    for _ in range(most_rounds):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            rest = text[position:]
            if not rest.strip():
                return
            line += text[position:position + len(rest) - len(rest.lstrip())].count("\n")
            raise InputError(f"{path}:{line}: cannot read {rest.strip()[:20]!r}")
        line += text[position:match.start(match.lastindex)].count("\n")
        comment, slash_comment, string, word, mark, _ = match.groups()
        if string is not None:
            yield "string", string[1:-1], line
        elif word is not None:
            yield "word", word, line
        elif mark is not None:
            yield mark, mark, line
        line += match.group(match.lastindex).count("\n")
        position = match.end()
    raise InputError(f"{path}:{line}: the token loop of liberty._tokens ran its {most_rounds} rounds "
                     f"short of the file's end")


def read(path):
    """The library group of a Liberty file; a garbled file names its line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read the Liberty ({error.strerror})") from None
    tokens = list(_tokens(text, path))
    position = 0

    def peek():
        if position == len(tokens):
            raise InputError(f"{path}:{tokens[-1][2] if tokens else 1}: the file ends inside a group")
        return tokens[position]

    def take(*kinds):
        nonlocal position
        token = peek()
        if token[0] not in kinds:
            raise InputError(f"{path}:{token[2]}: {token[1]!r} where {' or '.join(kinds)} belongs")
        position += 1
        return token

    def arguments():
        values = []
        take("(")
        while peek()[0] != ")":
            values.append(take("word", "string")[1])
            if peek()[0] == ",":
                take(",")
        take(")")
        return values

    def group(kind, line, level=1):
        if level > DEPTH:
            raise InputError(f"{path}:{line}: groups nest deeper than {DEPTH}")
        current = Group(kind, arguments(), line=line)
        take("{")
        while position < len(tokens) and tokens[position][0] != "}":
            _, name, name_line = take("word")
            if peek()[0] == ":":
                take(":")
                current.attributes[name] = take("word", "string")[1]
                take(";")
            elif tokens[position + 1:position + 2] and _is_group(position):
                current.groups.append(group(name, name_line, level + 1))
            else:
                current.complex[name] = arguments()
                if position < len(tokens) and tokens[position][0] == ";":
                    take(";")
        take("}")
        return current

    def _is_group(start):
        depth = 0
        for index in range(start, len(tokens)):
            if tokens[index][0] == "(":
                depth += 1
            elif tokens[index][0] == ")":
                depth -= 1
                if depth == 0:
                    return index + 1 < len(tokens) and tokens[index + 1][0] == "{"
        return False

    _, name, line = take("word")
    if name != "library":
        raise InputError(f"{path}:{line}: the file begins with {name!r}, not library")
    library = group(name, line)
    if position != len(tokens):
        raise InputError(f"{path}:{tokens[position][2]}: {tokens[position][1]!r} after the library's end")
    return library


def numbers(text, path, line):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise InputError(f"{path}:{line}: garbled numbers {text!r}") from None


def table(group, library, path=""):
    """Index 1, index 2 and rows of a table group, its indices taken from its template if absent."""
    template = library.find("lu_table_template", group.arguments[0]) + \
        library.find("power_lut_template", group.arguments[0])
    indices = []
    for key in ("index_1", "index_2"):
        source = group.complex.get(key) or (template[0].complex.get(key) if template else None)
        if not source:
            raise InputError(f"{path}:{group.line}: {group.kind} has no {key}")
        indices.append(numbers(source[0], path, group.line))
    rows = [numbers(text, path, group.line) for text in group.complex.get("values", [])]
    if len(rows) != len(indices[0]) or any(len(values) != len(indices[1]) for values in rows):
        raise InputError(f"{path}:{group.line}: {group.kind} values are not {len(indices[0])} by {len(indices[1])}")
    return indices[0], indices[1], rows


def entry(group, library, slew, load, path=""):
    """A table's value at one input slew and load, both of which must be on its grid."""
    index_1, index_2, rows = table(group, library, path)
    if slew not in index_1 or load not in index_2:
        raise InputError(f"{path}:{group.line}: {group.kind} has no entry at {slew} ns and {load} pF")
    return rows[index_1.index(slew)][index_2.index(load)]
