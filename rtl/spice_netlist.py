#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
RAILS = {"1'b1": "VDD", "1'b0": "VSS"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d+'[bB][01xXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}.,;:=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# KIT SUBCIRCUITS

def kit_pins(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    pins = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"{path}: no .subckt line")
    return pins


# Output pins of each cell, from the kit's Verilog view
def kit_outputs(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})")
    outputs = {}
    for match in re.finditer(r"^\s*module\s+(\S+)\s*\((.*?)^\s*endmodule", text, re.M | re.S):
        outputs[match.group(1)] = set(re.findall(r"^\s*output\s+(\w+)\s*;", match.group(2), re.M))
    if not outputs:
        raise NetlistError(f"{path}: no module")
    return outputs


# VERILOG

def tokens(text, path):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            bad = text[position:].split("\n", 1)[0]
            raise NetlistError(f"{path}:{line}: cannot parse '{bad.strip()}'")
        kind, value = match.lastgroup, match.group()
        if kind != "space":
            found.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return found


class Module:
    def __init__(self, path):
        self.path = path
        self.name = None
        self.port_order = []
        self.directions = {}
        self.ranges = {}           # name: list of bit indices, or None for a scalar
        self.instances = []        # (cell, name, {pin: bit or None}, line)
        self.assigns = []          # (left bits, right bits, line)


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.items = tokens(text, path)
        self.index = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.items[min(self.index, len(self.items) - 1)][2] if self.items else 1
        raise NetlistError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.items[self.index][1] if self.index < len(self.items) else None

    def take(self, expected=None):
        if self.index >= len(self.items):
            self.fail("unexpected end of file")
        kind, value, line = self.items[self.index]
        if expected is not None and value != expected:
            self.fail(f"expected '{expected}', found '{value}'")
        self.index += 1
        return kind, value, line

    def identifier(self):
        kind, value, _ = self.take()
        if kind not in ("name", "escaped"):
            self.fail(f"expected a name, found '{value}'")
        return value.lstrip("\\")

    def number(self):
        kind, value, _ = self.take()
        if kind != "number":
            self.fail(f"expected a number, found '{value}'")
        return int(value)

    def parse(self):
        modules = []
        while self.index < len(self.items):
            self.take("module")
            modules.append(self.module())
        if len(modules) != 1:
            raise NetlistError(f"{self.path}: expected one module, found {len(modules)}")
        return modules[0]

    def module(self):
        module = Module(self.path)
        module.name = self.identifier()
        if self.peek() == "(":
            self.take("(")
            while self.peek() != ")":
                module.port_order.append(self.identifier())
                if self.peek() == ",":
                    self.take(",")
            self.take(")")
        self.take(";")

        while True:
            if self.index >= len(self.items):
                self.fail("missing endmodule")
            kind, value, line = self.items[self.index]
            if value == "endmodule":
                self.take()
                break
            if value in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif value == "assign":
                self.assign(module)
            elif kind in ("name", "escaped") and value not in ("reg", "always", "initial"):
                self.instance(module)
            else:
                self.fail(f"cannot parse statement starting '{value}'")

        missing = [port for port in module.port_order if port not in module.directions]
        if missing:
            self.fail(f"port {missing[0]} has no direction", line)
        return module

    def declaration(self, module):
        _, keyword, line = self.take()
        bits = None
        if self.peek() == "[":
            self.take("[")
            first = self.number()
            self.take(":")
            last = self.number()
            self.take("]")
            step = 1 if last >= first else -1
            bits = list(range(first, last + step, step))
        while True:
            name = self.identifier()
            if name in module.ranges and module.ranges[name] != bits:
                self.fail(f"{name} declared twice with different widths", line)
            module.ranges[name] = bits
            if keyword != "wire":
                module.directions[name] = keyword
            if self.peek() != ",":
                break
            self.take(",")
        self.take(";")

    # A net expression becomes a list of bits, most significant first.
    def expression(self, module):
        kind, value, line = self.take()
        if kind == "constant":
            width, digits = value.split("'")
            digits = digits[1:].replace("_", "")
            if any(digit not in "01" for digit in digits) or len(digits) != int(width):
                self.fail(f"constant {value} is not a defined {width}-bit value", line)
            return [("constant", f"1'b{digit}") for digit in digits]
        if value == "{":
            bits = []
            while True:
                bits += self.expression(module)
                if self.peek() == "}":
                    self.take("}")
                    return bits
                self.take(",")
        if kind not in ("name", "escaped"):
            self.fail(f"cannot parse net '{value}'", line)
        name = value.lstrip("\\")
        if name not in module.ranges:
            self.fail(f"net {name} is not declared", line)
        indices = module.ranges[name]
        if self.peek() != "[":
            return [("net", name, index) for index in indices] if indices else [("net", name, None)]
        self.take("[")
        first = self.number()
        last = first
        if self.peek() == ":":
            self.take(":")
            last = self.number()
        self.take("]")
        if indices is None or first not in indices or last not in indices:
            self.fail(f"{name}[{first}] is outside its declaration", line)
        step = 1 if last >= first else -1
        return [("net", name, index) for index in range(first, last + step, step)]

    def assign(self, module):
        _, _, line = self.take("assign")
        left = self.expression(module)
        self.take("=")
        right = self.expression(module)
        self.take(";")
        if len(left) != len(right):
            self.fail(f"assign of {len(right)} bits to {len(left)}", line)
        module.assigns.append((left, right, line))

    def instance(self, module):
        _, cell, line = self.take()
        cell = cell.lstrip("\\")
        name = self.identifier()
        self.take("(")
        pins = {}
        while self.peek() != ")":
            self.take(".")
            pin = self.identifier()
            self.take("(")
            if self.peek() == ")":
                bits = []
            else:
                bits = self.expression(module)
            self.take(")")
            if pin in pins:
                self.fail(f"pin {pin} of {name} connected twice", line)
            if len(bits) > 1:
                self.fail(f"pin {pin} of {name} gets {len(bits)} bits", line)
            pins[pin] = bits[0] if bits else None
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append((cell, name, pins, line))


# SPICE

def bit_name(bit):
    if bit[0] == "constant":
        return RAILS[bit[1]]
    _, name, index = bit
    text = name if index is None else f"{name}_{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def port_names(module, order):
    names = []
    for port in order:
        indices = module.ranges[port]
        names += [bit_name(("net", port, index)) for index in (indices or [None])]
    return names


def resolve_assigns(module, ports):
    # Each assign joins two bits into one node. The node is named after a port or a rail where it
    # holds one, so two ports or a port and a rail on one node cannot be written.
    parent = {}

    def find(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    fixed = set(ports) | set(RAILS.values())
    for left, right, line in module.assigns:
        for a, b in zip(left, right):
            first, second = find(bit_name(a)), find(bit_name(b))
            if first == second:
                continue
            if first in fixed and second in fixed:
                raise NetlistError(f"{module.path}:{line}: assign joins {first} and {second}, "
                                   f"which the subcircuit cannot short")
            if first in fixed:
                parent[second] = first
            else:
                parent[first] = second
    return find


def write_spice(module, kit, outputs, order, source):
    if sorted(order) != sorted(module.port_order):
        raise NetlistError(f"{module.path}: ports {' '.join(sorted(module.port_order))} do not "
                           f"match the order given ({' '.join(order)})")
    ports = port_names(module, order)
    node = resolve_assigns(module, ports)

    # Renaming must not join two nets, nor a net and a rail.
    origins = {rail.lower(): rail for rail in RAILS.values()}
    for name, indices in module.ranges.items():
        for index in indices or [None]:
            spice = bit_name(("net", name, index)).lower()
            verilog = name if index is None else f"{name}[{index}]"
            if origins.setdefault(spice, verilog) != verilog:
                raise NetlistError(f"{module.path}: {verilog} and {origins[spice]} would share "
                                   f"the SPICE node {spice}")

    lines = []
    used = {}
    for cell, name, pins, line in module.instances:
        where = f"{module.path}:{line}"
        if cell not in kit:
            raise NetlistError(f"{where}: cell {cell} is not in the kit's SPICE")
        extra = [pin for pin in pins if pin not in kit[cell]]
        if extra:
            raise NetlistError(f"{where}: {cell} has no pin {extra[0]} (instance {name})")
        if cell not in outputs:
            raise NetlistError(f"{where}: cell {cell} has no Verilog view in the kit")
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        nodes = []
        for pin in kit[cell]:
            if pins.get(pin) is not None:
                nodes.append(node(bit_name(pins[pin])))
            elif pin in POWER_PINS and pin not in pins:
                nodes.append(POWER_PINS[pin])
            elif pin in outputs[cell]:
                # An output that drives nothing, such as a clock-tree load cell's, gets a node
                # of its own.
                open_node = f"{instance}_{pin}_open"
                if open_node.lower() in origins:
                    raise NetlistError(f"{where}: the open output {pin} of {name} would share "
                                       f"the SPICE node {open_node} with {origins[open_node.lower()]}")
                nodes.append(open_node)
            else:
                raise NetlistError(f"{where}: pin {pin} of {name} ({cell}) is unconnected")
        if instance.lower() in used:
            raise NetlistError(f"{where}: instance {name} clashes with {used[instance.lower()]}")
        used[instance.lower()] = name
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    # SPICE node names ignore case, so two nets that differ only in case would be shorted.
    spellings = {}
    for text in lines:
        for field in text.split()[1:-1]:
            if spellings.setdefault(field.lower(), field) != field:
                raise NetlistError(f"{module.path}: nets {field} and {spellings[field.lower()]} "
                                   f"differ only in case")
    for port in ports:
        if spellings.setdefault(port.lower(), port) != port:
            raise NetlistError(f"{module.path}: port {port} clashes with net "
                               f"{spellings[port.lower()]}")

    header = [f"* {module.name} on kit cells, written by rtl/spice_netlist.py from {source}",
              f".subckt {module.name} {' '.join(ports)} VDD VSS"]
    return "\n".join(header + lines + [f".ends {module.name}", ""])


def main(arguments):
    parser = argparse.ArgumentParser(description="Gate-level Verilog to a SPICE subcircuit of "
                                                 "kit cells, connected by pin name")
    parser.add_argument("netlist")
    parser.add_argument("kit", help="the kit's SPICE file with the cells' .subckt lines")
    parser.add_argument("cells", help="the kit's Verilog view, for the cells' output pins")
    parser.add_argument("output")
    parser.add_argument("--ports", required=True,
                        help="the module's ports in the subcircuit's order, buses whole")
    options = parser.parse_args(arguments)

    try:
        try:
            text = Path(options.netlist).read_text()
        except OSError as error:
            raise NetlistError(f"{options.netlist}: cannot read ({error.strerror})")
        module = Parser(text, options.netlist).parse()
        spice = write_spice(module, kit_pins(options.kit), kit_outputs(options.cells),
                            options.ports.split(), options.netlist)
    except NetlistError as error:
        print(f"spice_netlist.py: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
