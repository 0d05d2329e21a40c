import re
from dataclasses import dataclass
from pathlib import Path

from qugdi import InputError, line_of, netlist, read_toml, where

ROOT = Path(__file__).resolve().parent.parent
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([&|^!~()])|(\S))")
UNARY = ("~", "!")

# binding strength of each binary operator, as Verilog and Python bind them
BINARY = {"|": 1, "^": 2, "&": 3}

# the key of function.toml that names the cell's Liberty footprint, beside the outputs
FOOTPRINT = "footprint"

# refuse deeper parentheses, and longer chains of operators from an output to an input, before
# Python's recursion limit turns them into a traceback in the parser or in evaluate
NESTING = 100
DEPTH = 200


@dataclass(frozen=True)
class Token:
    text: str
    column: int

    def __str__(self):
        return f"{self.text!r} at character {self.column}"


@dataclass(frozen=True)
class Functions:
    path: Path
    inputs: list
    outputs: list
    expressions: dict
    trees: dict
    footprint: object


class _Parser:
    """Recursive descent over one function: operands joined by binary operators, each operand
    an input or a parenthesized function, with any unary operators before it. It builds the tree
    ('pin', name), ('!', tree) or (operator, left, right), with its depth in operators."""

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

    def deeper(self, token, depth):
        if depth > DEPTH:
            raise self.error(f"{token} puts more than {DEPTH} operators between the output and an input")
        return depth

    def expression(self, nesting, least=1):
        tree, depth = self.operand(nesting)
        while self.peek() and self.peek().text in BINARY and BINARY[self.peek().text] >= least:
            operator = self.peek()
            self.position += 1
            right, right_depth = self.expression(nesting, BINARY[operator.text] + 1)
            tree, depth = (operator.text, tree, right), self.deeper(operator, 1 + max(depth, right_depth))
        return tree, depth

    def operand(self, nesting):
        negations = []
        while self.peek() and self.peek().text in UNARY:
            negations.append(self.peek())
            self.position += 1
        token, before = self.peek(), self.previous()
        if token is None:
            raise self.error(f"the function ends after the operator {before}")
        self.position += 1

        if token.text == "(":
            if nesting == NESTING:
                raise self.error(f"{token} nests parentheses deeper than {NESTING}")
            tree, depth = self.expression(nesting + 1)
            closing = self.peek()
            if closing is None:
                raise self.error(f"{token} is never closed")
            if closing.text != ")":
                raise self.no_operator(closing)
            self.position += 1
        elif token.text in (*BINARY, ")"):
            if before is None and token.text == ")":
                raise self.error(f"{token} closes no '('")
            if before is None:
                raise self.error(f"the function begins with {token}")
            if before.text == "(":
                raise self.error(f"{token} follows {before} with no operand between")
            raise self.error(f"{token} follows the operator {before}")
        elif token.text not in self.inputs:
            raise self.error(f"{token.text} at character {token.column} is not an input of the cell")
        else:
            tree, depth = ("pin", token.text), 0

        for negation in reversed(negations):
            tree, depth = ("!", tree), self.deeper(negation, depth + 1)
        return tree, depth

    def function(self):
        if not self.tokens:
            raise self.error("the function is empty")
        tree, _ = self.expression(0)
        token = self.peek()
        if token is not None and token.text == ")":
            raise self.error(f"{token} closes no '('")
        if token is not None:
            raise self.no_operator(token)
        return tree


def parse(expression, inputs, place):
    """Tree of a well-formed Verilog expression of the inputs; anything else is refused."""
    tokens, position, end = [], 0, len(expression.rstrip())
    while position < end:
        match = TOKEN.match(expression, position)
        name, operator, other = match.groups()
        if other:
            raise InputError(f"{place}: cannot read {other!r} at character {match.start(3) + 1}")
        tokens.append(Token(name or operator, match.start(1 if name else 2) + 1))
        position = match.end()
    return _Parser(tokens, inputs, place).function()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def read(name, cell_dir=None):
    """Inputs and outputs of a cell from its schematic, and each output's function from
    function.toml, as written and as a tree."""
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
    trees = {}
    for output in outputs:
        if output not in table:
            raise InputError(f"{path}:1: no function for the output {output}")
        line = line_of(text, output)
        if not isinstance(table[output], str):
            raise InputError(f"{where(path, line)}: {output} is not an expression")
        trees[output] = parse(table[output], inputs, f"{where(path, line)}: {output}")
    expressions = {output: table[output] for output in outputs}
    return Functions(path, inputs, outputs, expressions, trees, table.get(FOOTPRINT))
