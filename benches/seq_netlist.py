#!/usr/bin/env python3
"""Turn a gate-level Verilog netlist of sky130_fd_sc_hd cells into a SPICE subcircuit on the kit's cell netlists."""
import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = f"{KIT_CELLS}/spice/sky130_fd_sc_hd.spice"
KIT_LIBERTY = f"{KIT_CELLS}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SUPPLY_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
CONSTANTS = {"0": "ground", "1": "power"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=\#])
""", re.VERBOSE | re.DOTALL)
DIRECTIONS = ("input", "output", "inout")
KEYWORDS = {"always", "assign", "defparam", "function", "generate", "initial", "integer", "localparam", "module",
            "parameter", "real", "reg", "specify", "supply0", "supply1", "task", "tri", "wand", "wor"}


class NetlistError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind, self.text, self.line = kind, text, line

    def __repr__(self):
        return f"{self.text!r} on line {self.line}"


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []          # names in header order
        self.directions = {}     # port name -> input or output
        self.nets = {}           # name -> list of bit keys, most significant first
        self.assigns = []        # (left bit, right bit, line)
        self.instances = []      # (cell, name, {pin: bit or None}, line)


# Kit views

def read_kit_cells(path):
    """{cell: (pins, text)} from the kit's SPICE file, each text its own .subckt to .ends."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read the kit's cell netlists {path}: {error.strerror}") from None
    cells = {}
    for match in re.finditer(r"(?ims)^\.subckt\s.*?^\.ends\b[^\n]*", text):
        block = match[0]
        header = re.match(r"(?is)\.subckt\s+(.*?)\n(?!\+)", block + "\n")[1]
        words = header.replace("\n+", " ").split()
        cells[words[0]] = ([word for word in words[1:] if "=" not in word], block + "\n")
    if not cells:
        raise NetlistError(f"{path} holds no .subckt")
    return cells


def read_directions(path):
    """{cell: {pin: direction}} from a Liberty file."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read the Liberty file {path}: {error.strerror}") from None
    directions, cell, pin = {}, None, None
    for match in re.finditer(r'(?<![\w.])(cell|pin|pg_pin)\s*\(\s*"?([^")\s]+)"?\s*\)|(?<![\w.])direction\s*:\s*"?(\w+)"?\s*;', text):
        if match[1] == "cell":
            cell, pin = match[2], None
            directions[cell] = {}
        elif match[1]:
            pin = match[2] if match[1] == "pin" else None
        elif cell and pin:
            directions[cell][pin] = match[3]
    if not directions:
        raise NetlistError(f"{path} holds no Liberty cell")
    return directions


# Verilog

def tokenize(text, path):
    tokens, at, line = [], 0, 1
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise NetlistError(f"{path}:{line}: cannot read {text[at:at + 20].split(chr(10))[0]!r}")
        if match.lastgroup not in ("space", "comment"):
            word = match[0][1:] if match.lastgroup == "escaped" else re.sub(r"\s", "", match[0])
            tokens.append(Token(match.lastgroup, word, line))
        line += match[0].count("\n")
        at = match.end()
    tokens.append(Token("end", "end of file", line))
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens, self.at, self.path = tokens, 0, path

    def fail(self, message, token=None):
        token = token or self.peek()
        raise NetlistError(f"{self.path}:{token.line}: {message}")

    def peek(self, ahead=0):
        return self.tokens[min(self.at + ahead, len(self.tokens) - 1)]

    def take(self, text=None, kind=None):
        token = self.peek()
        if (text is not None and token.text != text) or (kind is not None and token.kind not in kind):
            self.fail(f"expected {text or ' or '.join(kind)}, found {token.text!r}")
        self.at += 1
        return token

    def take_name(self):
        return self.take(kind=("name", "escaped")).text

    def modules(self):
        found = {}
        while self.peek().kind != "end":
            if self.peek().text != "module":
                self.fail(f"expected module, found {self.peek().text!r}")
            module = self.module()
            if module.name in found:
                self.fail(f"module {module.name} is defined twice")
            found[module.name] = module
        return found

    def module(self):
        self.take("module")
        module = Module(self.take_name())
        if self.peek().text == "(":
            self.take("(")
            while self.peek().text != ")":
                if self.peek().text in DIRECTIONS:
                    self.declaration(module, in_header=True)
                else:
                    module.ports.append(self.take_name())
                if self.peek().text != ")":
                    self.take(",")
            self.take(")")
        self.take(";")
        while True:
            token = self.peek()
            if token.text == "endmodule":
                self.take()
                break
            if token.text in DIRECTIONS or token.text == "wire":
                self.declaration(module)
                self.take(";")
            elif token.text == "assign":
                self.assign(module)
            elif token.kind == "escaped" or token.kind == "name" and token.text not in KEYWORDS:
                self.instance(module)
            elif token.kind == "end":
                self.fail(f"module {module.name} has no endmodule")
            else:
                self.fail(f"cannot read the statement starting with {token.text!r}")
        missing = [port for port in module.ports if port not in module.directions]
        if missing:
            self.fail(f"port {missing[0]} of {module.name} has no direction")
        return module

    def declaration(self, module, in_header=False):
        kind = self.take().text
        if kind in DIRECTIONS and self.peek().text == "wire":
            self.take()
        bits = None
        if self.peek().text == "[":
            self.take("[")
            high = int(self.take(kind=("number",)).text)
            self.take(":")
            low = int(self.take(kind=("number",)).text)
            self.take("]")
            step = -1 if high >= low else 1
            bits = list(range(high, low + step, step))
        while True:
            name = self.take_name()
            keys = [f"{name}[{bit}]" for bit in bits] if bits is not None else [name]
            if name in module.nets and module.nets[name] != keys:
                self.fail(f"{name} is declared twice with different widths")
            module.nets[name] = keys
            if kind in DIRECTIONS:
                if kind == "inout":
                    self.fail(f"inout port {name} is not supported")
                module.directions[name] = kind
                if in_header:
                    module.ports.append(name)
            if in_header or self.peek().text != ",":
                return
            self.take(",")

    def expression(self, module):
        """The bits of a net, a part of a bus, a constant or a concatenation, most significant first."""
        token = self.peek()
        if token.text == "{":
            self.take("{")
            bits = self.expression(module)
            while self.peek().text == ",":
                self.take(",")
                bits += self.expression(module)
            self.take("}")
            return bits
        if token.kind == "constant":
            self.take()
            return self.constant(token)
        name = self.take_name()
        if name not in module.nets:
            self.fail(f"net {name} is not declared", token)
        keys = module.nets[name]
        if self.peek().text != "[":
            return list(keys)
        self.take("[")
        high = int(self.take(kind=("number",)).text)
        low = high
        if self.peek().text == ":":
            self.take(":")
            low = int(self.take(kind=("number",)).text)
        self.take("]")
        step = -1 if high >= low else 1
        wanted = [f"{name}[{bit}]" for bit in range(high, low + step, step)]
        if absent := [key for key in wanted if key not in keys]:
            self.fail(f"{absent[0]} is outside the declaration of {name}", token)
        return wanted

    def constant(self, token):
        match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)", token.text)
        width = int(match[1]) if match[1] else 32
        digits = match[3].replace("_", "")
        if re.search(r"[xXzZ?]", digits):
            self.fail(f"the constant {token.text} is not 0 or 1 on every bit", token)
        value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[match[2].lower()])
        if value >= 1 << width:
            self.fail(f"the constant {token.text} does not fit its width", token)
        return [f"'{(value >> bit) & 1}" for bit in range(width - 1, -1, -1)]

    def assign(self, module):
        line = self.take("assign").line
        while True:
            left = self.expression(module)
            self.take("=")
            right = self.expression(module)
            if len(left) != len(right):
                self.fail(f"assign of {len(right)} bits to {len(left)} bits")
            if any(bit.startswith("'") for bit in left):
                self.fail("a constant cannot be assigned to")
            module.assigns += [(one, other, line) for one, other in zip(left, right)]
            if self.peek().text != ",":
                break
            self.take(",")
        self.take(";")

    def instance(self, module):
        cell = self.take()
        if self.peek().text == "#":
            self.fail(f"{cell.text} has parameters, which a cell netlist does not take")
        name = self.take_name()
        pins = {}
        self.take("(")
        while self.peek().text != ")":
            if self.peek().text != ".":
                self.fail(f"instance {name} connects by position; only named connections are read")
            self.take(".")
            pin = self.take_name()
            if pin in pins:
                self.fail(f"instance {name} connects pin {pin} twice")
            self.take("(")
            bits = [] if self.peek().text == ")" else self.expression(module)
            self.take(")")
            if len(bits) > 1:
                self.fail(f"pin {pin} of instance {name} takes one bit, not {len(bits)}")
            pins[pin] = bits[0] if bits else None
            if self.peek().text != ")":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append((cell.text, name, pins, cell.line))


def read_verilog(path, top=None):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {path}: {error.strerror}") from None
    modules = Parser(tokenize(text, path), path).modules()
    if not modules:
        raise NetlistError(f"{path} holds no module")
    if top is None:
        if len(modules) > 1:
            raise NetlistError(f"{path} holds the modules {', '.join(modules)}; name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"{path} has no module {top}")
    module = modules[top]
    for cell, name, _, line in module.instances:
        if cell in modules:
            raise NetlistError(f"{path}:{line}: instance {name} is of the module {cell}; only flat netlists are read")
    return module


# Connectivity

class Nets:
    """Union of the bits that assigns join."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return name if re.match(r"[A-Za-z_]", name) else "n" + name


class Namer:
    """SPICE names are case-blind and take fewer characters than Verilog, so each is made unique."""

    def __init__(self, reserved):
        self.taken = {name.lower() for name in reserved}

    def __call__(self, text, prefix=""):
        base = prefix + spice_name(text)
        name, count = base, 1
        while name.lower() in self.taken:
            name, count = f"{base}_{count}", count + 1
        self.taken.add(name.lower())
        return name


def parse_ports(entries, module):
    """[(spice name, verilog bit)] from entries NAME or NAME=BIT, checked against the module's ports."""
    pairs = []
    for entry in entries:
        spice, _, bit = entry.partition("=")
        pairs.append((spice, bit or spice))
    bits = [key for port in module.ports for key in module.nets[port]]
    given = [bit for _, bit in pairs]
    if extra := [bit for bit in given if bit not in bits]:
        raise NetlistError(f"module {module.name} has no port bit {extra[0]}")
    if missing := [bit for bit in bits if bit not in given]:
        raise NetlistError(f"the port bit {missing[0]} of {module.name} is not in the subcircuit's ports")
    if len(set(given)) != len(given):
        raise NetlistError("a port bit is given twice")
    names = [spice for spice, _ in pairs]
    if len({name.lower() for name in names}) != len(names) or not all(re.fullmatch(r"[A-Za-z_]\w*", name) for name in names):
        raise NetlistError(f"the subcircuit's port names {' '.join(names)} must be distinct SPICE names")
    return pairs


def convert(module, kit, directions, ports, name, supplies=("VDD", "VSS"), source="a gate-level netlist"):
    """The text of the subcircuit and of the kit's cells that it uses."""
    power, ground = supplies
    pairs = parse_ports(ports, module)
    if {power.lower(), ground.lower()} & {spice.lower() for spice, _ in pairs}:
        raise NetlistError("a port is named as a supply")
    nets = Nets()
    for left, right, _ in module.assigns:
        nets.join(left, right)

    # drivers and loads of each joined net
    drivers, loads = {}, {}
    for port in module.ports:
        for key in module.nets[port]:
            (drivers if module.directions[port] == "input" else loads).setdefault(nets.find(key), []).append(f"port {key}")
    for constant in CONSTANTS:
        drivers.setdefault(nets.find("'" + constant), []).append(f"constant {constant}")
    used = {}
    for cell, instance, pins, line in module.instances:
        if cell not in kit:
            raise NetlistError(f"line {line}: instance {instance} is of the cell {cell}, which the kit's cell netlists lack")
        kit_pins = kit[cell][0]
        for pin in pins:
            if pin not in kit_pins:
                raise NetlistError(f"line {line}: instance {instance} connects {pin}, which {cell} does not have ({' '.join(kit_pins)})")
            if pin in SUPPLY_PINS:
                raise NetlistError(f"line {line}: instance {instance} connects its supply pin {pin}; supplies are tied by the converter")
        for pin in kit_pins:
            if pin in SUPPLY_PINS:
                continue
            direction = directions.get(cell, {}).get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"line {line}: the Liberty file gives no input or output direction for pin {pin} of {cell}")
            bit = pins.get(pin)
            if bit is None and direction == "input":
                raise NetlistError(f"line {line}: input {pin} of instance {instance} ({cell}) is not connected")
            if bit is not None:
                (drivers if direction == "output" else loads).setdefault(nets.find(bit), []).append(f"{instance}.{pin}")
        used[cell] = True
    for root, what in sorted(drivers.items()):
        if len(what) > 1:
            raise NetlistError(f"one net is driven by {', '.join(what)}")
    for root, what in sorted(loads.items()):
        if root not in drivers:
            raise NetlistError(f"the net of {', '.join(what)} has no driver")

    # node names: supplies and ports first, then the nets in order of declaration
    namer = Namer([power, ground] + [spice for spice, _ in pairs])
    nodes, links = {nets.find("'0"): ground, nets.find("'1"): power}, []
    for spice, bit in pairs:
        root = nets.find(bit)
        if root in nodes:
            links.append((spice, nodes[root]))
        else:
            nodes[root] = spice
    for keys in module.nets.values():
        for key in keys:
            root = nets.find(key)
            if root not in nodes:
                nodes[root] = namer(key)
    supply = {"power": power, "ground": ground}

    lines = [f"* Generated by benches/seq_netlist.py from {source} and the kit's cell netlists; do not edit",
             f".subckt {name} {' '.join(spice for spice, _ in pairs)} {power} {ground}"]
    instance_namer = Namer([])
    for cell, instance, pins, _ in module.instances:
        row = []
        for pin in kit[cell][0]:
            if pin in SUPPLY_PINS:
                row.append(supply[SUPPLY_PINS[pin]])
            elif pins.get(pin) is None:
                row.append(namer(f"{instance}_{pin}", "nc_"))
            else:
                row.append(nodes[nets.find(pins[pin])])
        lines.append(f"{instance_namer(instance, 'X')} {' '.join(row)} {cell}")
    for count, (port, node) in enumerate(links):
        lines.append(f"Vlink{count} {port} {node} 0")
    lines.append(f".ends {name}")
    lines.append("")
    lines.append("* The kit's sky130_fd_sc_hd cells that the subcircuit uses, as the kit gives them")
    for cell in sorted(used):
        lines.append(kit[cell][1].rstrip("\n"))
    return "\n".join(lines) + "\n"


def kit_path(given, default):
    if given:
        return given
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError(f"PDK_ROOT is not set, so {default} cannot be found")
    return os.path.join(root, default)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument("--name", required=True, help="name of the subcircuit")
    parser.add_argument("--ports", nargs="+", required=True,
                        help="the subcircuit's ports in order, each NAME or NAME=BIT, for example CC3=CHARGE_CYCLES[3]")
    parser.add_argument("--supplies", nargs=2, default=["VDD", "VSS"], metavar=("POWER", "GROUND"))
    parser.add_argument("--spice", help=f"the kit's cell netlists (default $PDK_ROOT/{KIT_SPICE})")
    parser.add_argument("--liberty", help=f"Liberty file for the pin directions (default $PDK_ROOT/{KIT_LIBERTY})")
    args = parser.parse_args(argv)
    try:
        module = read_verilog(args.netlist, args.top)
        kit = read_kit_cells(kit_path(args.spice, KIT_SPICE))
        directions = read_directions(kit_path(args.liberty, KIT_LIBERTY))
        text = convert(module, kit, directions, args.ports, args.name, args.supplies, args.netlist)
    except NetlistError as error:
        print(f"seq_netlist: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".tmp")
    partial.write_text(text)
    partial.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
