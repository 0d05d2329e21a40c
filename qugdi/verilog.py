import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from qugdi import InputError, liberty, line_of, netlist, read_toml, where

ROOT = Path(__file__).resolve().parent.parent
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([&|^!~()])|(\S))")
UNARY = ("~", "!")
BINARY = ("&", "|", "^")

# the key of function.toml that names the cell's Liberty footprint, beside the outputs
FOOTPRINT = "footprint"

# refuse deeper parentheses before Python's recursion limit turns them into a traceback
NESTING = 100


@dataclass(frozen=True)
class Token:
    text: str
    column: int

    def __str__(self):
        return f"{self.text!r} at character {self.column}"


class _Parser:
    """Recursive descent over one function: operands joined by binary operators, each operand
    an input or a parenthesized function, with any unary operators before it."""

    def __init__(self, tokens, inputs, place):
        self.tokens = tokens
        self.inputs = inputs
        self.place = place
        self.position = 0

    def error(self, message):
        return InputError(f"{self.place}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def previous(self):
        return self.tokens[self.position - 1] if self.position else None

    def no_operator(self, token):
        return self.error(f"{token} follows {self.previous()} with no binary operator between")

    def expression(self, depth):
        self.operand(depth)
        while self.peek() and self.peek().text in BINARY:
            self.position += 1
            self.operand(depth)

    def operand(self, depth):
        while self.peek() and self.peek().text in UNARY:
            self.position += 1
        token, before = self.peek(), self.previous()
        if token is None:
            raise self.error(f"the function ends after the operator {before}")
        self.position += 1

        if token.text == "(":
            if depth == NESTING:
                raise self.error(f"{token} nests parentheses deeper than {NESTING}")
            self.expression(depth + 1)
            closing = self.peek()
            if closing is None:
                raise self.error(f"{token} is never closed")
            if closing.text != ")":
                raise self.no_operator(closing)
            self.position += 1
        elif token.text in BINARY + (")",):
            if before is None and token.text == ")":
                raise self.error(f"{token} closes no '('")
            if before is None:
                raise self.error(f"the function begins with {token}")
            if before.text == "(":
                raise self.error(f"{token} follows {before} with no operand between")
            raise self.error(f"{token} follows the operator {before}")
        elif token.text not in self.inputs:
            raise self.error(f"{token.text} at character {token.column} is not an input of the cell")

    def function(self):
        if not self.tokens:
            raise self.error("the function is empty")
        self.expression(0)
        token = self.peek()
        if token is not None and token.text == ")":
            raise self.error(f"{token} closes no '('")
        if token is not None:
            raise self.no_operator(token)


def check_expression(expression, inputs, place):
    """Refuse a function that is not a well-formed Verilog expression of the inputs."""
    tokens, position, end = [], 0, len(expression.rstrip())
    while position < end:
        match = TOKEN.match(expression, position)
        name, operator, other = match.groups()
        if other:
            raise InputError(f"{place}: cannot read {other!r} at character {match.start(3) + 1}")
        tokens.append(Token(name or operator, match.start(1 if name else 2) + 1))
        position = match.end()
    _Parser(tokens, inputs, place).function()


def functions(name, cell_dir=None):
    cell_dir = Path(cell_dir or ROOT / "cells" / name)
    subcircuit = netlist.read(cell_dir / f"{name}.cdl", name)
    path = cell_dir / "function.toml"
    text, table = read_toml(path, "functions")
    inputs = [port for port in subcircuit.ports if subcircuit.directions[port] == "I"]
    outputs = [port for port in subcircuit.ports if subcircuit.directions[port] == "O"]

    for port in table:
        if port not in outputs and port != FOOTPRINT:
            raise InputError(f"{where(path, line_of(text, port))}: {port} is not an output of {name}, "
                             f"outputs are {', '.join(outputs)}")
    for output in outputs:
        if output not in table:
            raise InputError(f"{path}:1: no function for the output {output}")
        line = line_of(text, output)
        if not isinstance(table[output], str):
            raise InputError(f"{where(path, line)}: {output} is not an expression")
        check_expression(table[output], inputs, f"{where(path, line)}: {output}")
    return inputs, outputs, table


def delays(library, name, inputs, outputs, path):
    """Rise and fall delay of each path, from the arc without 'when' at the reference entry."""
    from qugdi.characterise import REFERENCE

    cell = library.one("cell", name, path)
    found = []
    for output in outputs:
        pin = cell.one("pin", output, path)
        for related in inputs:
            arcs = [timing for timing in pin.find("timing")
                    if timing.attributes.get("related_pin") == related and "when" not in timing.attributes]
            if not arcs:
                continue
            if len(arcs) > 1:
                raise InputError(f"{path}:{arcs[1].line}: {name} {output} has two arcs from {related} without 'when'")
            values = []
            for kind in ("cell_rise", "cell_fall"):
                values.append(liberty.entry(arcs[0].one(kind, path=path), library, REFERENCE[0],
                                            REFERENCE[1], path))
            found.append((related, output, values))
    return found


def module(name, cell_dir=None, library=None, library_path=""):
    inputs, outputs, table = functions(name, cell_dir)
    lines = ["`celldefine", f"module {name} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    lines += [f"  assign {port} = {table[port]};" for port in outputs]
    if library is not None:
        lines.append("  specify")
        for related, output, (rise, fall) in delays(library, name, inputs, outputs, library_path):
            lines.append(f"    ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qugdi.verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/verilog/qugdi.v")
    parser.add_argument("--source", default=str(ROOT / "cells"), help="folder of the cells' sources")
    parser.add_argument("--liberty", help="the typical Liberty, whose delays the specify blocks take")
    args = parser.parse_args(argv)
    try:
        library = liberty.read(args.liberty) if args.liberty else None
        modules = [module(name, Path(args.source) / name, library, args.liberty) for name in args.cells]
    except InputError as error:
        print(f"qugdi.verilog: {error}", file=sys.stderr)
        return 1
    source = f"and the delays of {args.liberty}, " if args.liberty else ""
    header = (f"// Generated by python3 -m qugdi.verilog (make) from each cell's function.toml {source}"
              "copied here by make views; do not edit.\n")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(header + "`timescale 1ns/1ps\n\n" + "\n".join(modules))
    return 0


if __name__ == "__main__":
    sys.exit(main())
