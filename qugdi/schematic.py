import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from qugdi import InputError, netlist

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|\S")

DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}


@dataclass
class Module:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


class Tokens:
    def __init__(self, text, path):
        text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
        text = re.sub(r"//[^\n]*", "", text)
        self.path = path
        self.items = [(match.group(0), text.count("\n", 0, match.start()) + 1) for match in TOKEN.finditer(text)]
        self.at = 0

    def peek(self):
        return self.items[self.at][0] if self.at < len(self.items) else None

    def line(self):
        return self.items[min(self.at, len(self.items) - 1)][1] if self.items else 1

    def take(self, wanted=None):
        if self.at >= len(self.items):
            raise InputError(f"{self.path}: the netlist ends inside a statement")
        token = self.items[self.at][0]
        if wanted is not None and token != wanted:
            raise InputError(f"{self.path}:{self.line()}: {wanted!r} expected, not {token!r}")
        self.at += 1
        return token

    def name(self):
        token = self.take()
        if token.startswith("\\"):
            return token[1:]
        if not re.fullmatch(r"[A-Za-z_][\w$]*", token):
            self.at -= 1
            raise InputError(f"{self.path}:{self.line()}: a name expected, not {token!r}")
        return token


def _range(tokens):
    if tokens.peek() != "[":
        return None
    tokens.take("[")
    bounds = []
    for wanted in (":", "]"):
        token = tokens.take()
        if not token.isdigit():
            raise InputError(f"{tokens.path}:{tokens.line()}: a bus bound expected, not {token!r}")
        bounds.append(int(token))
        tokens.take(wanted)
    return bounds


def _bits(name, bounds):
    if bounds is None:
        return [name]
    high, low = bounds
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def _declare(module, tokens, kind):
    line = tokens.line()
    bounds = _range(tokens)
    while True:
        name = tokens.name()
        if kind in DIRECTIONS and name not in module.ports:
            raise InputError(f"{tokens.path}:{line}: {name} is declared {kind} but is no port of {module.name}")
        for bit in _bits(name, bounds):
            if bit in module.directions if kind in DIRECTIONS else module.nets.get(bit) == "wire":
                raise InputError(f"{tokens.path}:{line}: {bit} is declared twice")
            if kind in DIRECTIONS:
                module.directions[bit] = DIRECTIONS[kind]
                module.nets[bit] = "port"
            else:
                module.nets.setdefault(bit, "wire")
        if tokens.take() == ";":
            return
        tokens.at -= 1
        tokens.take(",")


def _net(tokens):
    if tokens.peek() == ")":
        raise InputError(f"{tokens.path}:{tokens.line()}: a pin is left unconnected")
    token = tokens.peek()
    if token in ("{", "1", "0") or re.fullmatch(r"\d+'.*", token or ""):
        raise InputError(f"{tokens.path}:{tokens.line()}: {token!r} on a pin; only a net or a bit of a bus is read")
    name = tokens.name()
    if tokens.peek() == "[":
        tokens.take("[")
        bit = tokens.take()
        if not bit.isdigit():
            raise InputError(f"{tokens.path}:{tokens.line()}: a bit number expected, not {bit!r}")
        tokens.take("]")
        name = f"{name}[{bit}]"
    return name


def _instance(module, tokens, cell):
    line = tokens.line()
    if tokens.peek() == "#":
        raise InputError(f"{tokens.path}:{line}: {cell} has parameters, which a cell netlist does not give")
    name = tokens.name()
    tokens.take("(")
    pins = {}
    while tokens.peek() != ")":
        if pins:
            tokens.take(",")
        tokens.take(".")
        pin = tokens.name()
        tokens.take("(")
        if pin in pins:
            raise InputError(f"{tokens.path}:{tokens.line()}: pin {pin} of {name} is connected twice")
        pins[pin] = _net(tokens)
        tokens.take(")")
    tokens.take(")")
    tokens.take(";")
    module.instances.append(Instance(cell, name, pins, line))


def read_netlist(path):
    """The one module of a structural Verilog netlist: ports, nets by bit, and instances by pin."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read the netlist ({error.strerror})") from None
    tokens = Tokens(text, path)
    if tokens.peek() != "module":
        raise InputError(f"{path}:{tokens.line()}: the netlist does not begin with a module")
    tokens.take("module")
    module = Module(tokens.name(), [])
    if tokens.peek() == "(":
        tokens.take("(")
        while tokens.peek() != ")":
            if module.ports:
                tokens.take(",")
            module.ports.append(tokens.name())
        tokens.take(")")
    tokens.take(";")

    while True:
        line = tokens.line()
        token = tokens.take()
        if token == "endmodule":
            break
        if token in DIRECTIONS or token == "wire":
            _declare(module, tokens, token)
        elif token in ("assign", "module", "supply0", "supply1", "reg", "parameter", "initial", "always"):
            raise InputError(f"{path}:{line}: {token} in a cell netlist, which holds only ports, wires and instances")
        else:
            tokens.at -= 1
            _instance(module, tokens, tokens.name())
    if tokens.peek() is not None:
        raise InputError(f"{path}:{tokens.line()}: more after endmodule; one module is read")

    undeclared = [port for port in module.ports if not any(bit == port or bit.startswith(f"{port}[") for bit in module.directions)]
    if undeclared:
        raise InputError(f"{path}: no direction for port {', '.join(undeclared)}")
    names = set()
    for instance in module.instances:
        if instance.name in names:
            raise InputError(f"{path}:{instance.line}: instance {instance.name} is named twice")
        names.add(instance.name)
        unknown = [net for net in instance.pins.values() if net not in module.nets]
        if unknown:
            raise InputError(f"{path}:{instance.line}: {instance.name} is on {', '.join(unknown)}, which is not declared")
    used = {net for instance in module.instances for net in instance.pins.values()}
    idle = [net for net, kind in module.nets.items() if net not in used]
    if idle:
        raise InputError(f"{path}: {', '.join(idle[:5])} connects to no instance")
    if not module.instances:
        raise InputError(f"{path}: module {module.name} has no instance")
    return module


def subcircuit_ports(paths):
    """Ports of every .SUBCKT of some CDL files, by name."""
    found = {}
    for path in map(Path, paths):
        try:
            text = path.read_text()
        except OSError as error:
            raise InputError(f"{path}: cannot read the CDL ({error.strerror})") from None
        for name, ports in netlist.subcircuit_ports(text, path).items():
            if name in found and found[name][0] != ports:
                raise InputError(f"{path}: .SUBCKT {name} has other ports than in {found[name][1]}")
            found.setdefault(name, (ports, path))
    if not found:
        raise InputError(f"no .SUBCKT in {', '.join(map(str, paths))}")
    return {name: ports for name, (ports, _) in found.items()}


def schematic(module, cdl_ports, source):
    """CDL of the module: one subcircuit with the cells' instances, their pins in each CDL's order."""
    bits = [bit for port in module.ports for bit in module.directions if bit == port or bit.startswith(f"{port}[")]
    lines = [f"* {module.name}, written from {source} by python3 -m qugdi.schematic; do not edit",
             f".SUBCKT {module.name} {' '.join(bits)}",
             f"*.PININFO {' '.join(f'{bit}:{module.directions[bit]}' for bit in bits)}"]
    for instance in module.instances:
        if instance.cell not in cdl_ports:
            raise InputError(f"{source}:{instance.line}: no CDL gives the cell {instance.cell} of {instance.name}")
        ports = cdl_ports[instance.cell]
        missing = [port for port in ports if port not in instance.pins]
        unknown = [pin for pin in instance.pins if pin not in ports]
        if missing or unknown:
            problems = [f"leaves {', '.join(missing)} open"] * bool(missing) + [f"has no pin {', '.join(unknown)}"] * bool(unknown)
            raise InputError(f"{source}:{instance.line}: {instance.name} of {instance.cell} {' and '.join(problems)}")
        lines.append(f"X{instance.name} {' '.join(instance.pins[port] for port in ports)} {instance.cell}")
    lines += [f".ENDS {module.name}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qugdi.schematic",
                                     description="CDL of a routed block from its netlist with every instance")
    parser.add_argument("netlist", type=Path, help="structural Verilog, fillers and decaps included")
    parser.add_argument("--cdl", action="append", required=True, help="CDL of the cells, the kit's and ours")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        text = schematic(read_netlist(args.netlist), subcircuit_ports(args.cdl), args.netlist)
    except InputError as error:
        print(f"qugdi.schematic: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
