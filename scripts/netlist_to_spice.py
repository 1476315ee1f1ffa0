#!/usr/bin/env python3
# ============================================================================
# netlist_to_spice.py          Yosys gate-level Verilog to a SPICE subcircuit
# ============================================================================

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
CELL_LIBRARY = "sg13g2_stdcell"
SUPPLY_PINS = {"VDD": "power", "VSS": "ground"}
LINE_WIDTH = 100


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit views
# ----------------------------------------------------------------------------

def default_kit_file(*parts):
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return Path(root, KIT, "libs.ref", CELL_LIBRARY, *parts)


def read_cell_pins(path):
    """Pin order of every .subckt in the kit SPICE file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell SPICE file {path}: {error.strerror}")

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        pins = [word for word in words[2:] if "=" not in word]
        cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


def read_pin_directions(path):
    """Pin directions per cell, from the kit Liberty file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read Liberty file {path}: {error.strerror}")

    cell_pattern = re.compile(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)')
    pin_pattern = re.compile(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)')
    direction_pattern = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?\s*;')

    directions = {}
    cell = pin = None
    for line in text.splitlines():
        if match := cell_pattern.match(line):
            cell, pin = match.group(1), None
            directions[cell] = {}
        elif match := pin_pattern.match(line):
            pin = match.group(1)
        elif (match := direction_pattern.match(line)) and cell and pin:
            directions[cell][pin] = match.group(1)
    if not directions:
        raise NetlistError(f"no cell found in Liberty file {path}")
    return directions


# ----------------------------------------------------------------------------
# Verilog tokens
# ----------------------------------------------------------------------------

TOKEN_PATTERN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<line_comment>//[^\n]*)
  | (?P<block_comment>/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d+\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=])
    """,
    re.VERBOSE | re.DOTALL,
)


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN_PATTERN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"{source}:{line}: cannot read {snippet!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "name", value[1:]
        if kind not in ("space", "line_comment", "block_comment", "attribute"):
            tokens.append(Token(kind, value, line))
        line += match.group(0).count("\n")
        position = match.end()
    return tokens


def constant_bits(text, where):
    """MSB-first bits of a sized constant such as 9'b000010001 or 1'h1."""
    width_text, value_text = text.replace(" ", "").split("'")
    width = int(width_text)
    base = value_text.lstrip("sS")[0].lower()
    digits = value_text.lstrip("sS")[1:].replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"{where}: undefined constant {text}")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    if width < 1 or value >= 1 << width:
        raise NetlistError(f"{where}: constant {text} does not fit its width")
    return [("const", (value >> bit) & 1) for bit in reversed(range(width))]


# ----------------------------------------------------------------------------
# Gate-level Verilog
# ----------------------------------------------------------------------------

class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def where(self, token=None):
        token = token or self.peek()
        line = token.line if token else (self.tokens[-1].line if self.tokens else 1)
        return f"{self.source}:{line}"

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            raise NetlistError(f"{self.where()}: unexpected end of file")
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            wanted = text or kind
            raise NetlistError(f"{self.where(token)}: expected {wanted}, found {token.text!r}")
        self.index += 1
        return token

    def take_name(self):
        token = self.take(kind="name")
        if token.text in KEYWORDS:
            raise NetlistError(f"{self.where(token)}: unsupported keyword {token.text!r}")
        return token.text

    def accept(self, text):
        token = self.peek()
        if token is not None and token.kind in ("symbol", "name") and token.text == text:
            self.index += 1
            return True
        return False

    def parse(self):
        modules = {}
        while self.peek() is not None:
            module = self.parse_module()
            if module.name in modules:
                raise NetlistError(f"{self.source}: module {module.name} defined twice")
            modules[module.name] = module
        if not modules:
            raise NetlistError(f"{self.source}: no module found")
        return modules

    def parse_module(self):
        self.take("module")
        module = Module(self.take_name())
        if self.accept("("):
            if not self.accept(")"):
                module.port_order.append(self.take_name())
                while self.accept(","):
                    module.port_order.append(self.take_name())
                self.take(")")
        self.take(";")

        while not self.accept("endmodule"):
            token = self.peek()
            if token is None:
                raise NetlistError(f"{self.where()}: module {module.name} has no endmodule")
            if token.text in ("input", "output", "inout", "wire"):
                self.parse_declaration(module)
            elif token.text == "assign":
                self.parse_assign(module)
            elif token.kind == "name" and token.text not in KEYWORDS:
                self.parse_instance(module)
            else:
                raise NetlistError(f"{self.where(token)}: unsupported construct {token.text!r}")

        for port in module.port_order:
            if port not in module.directions:
                raise NetlistError(f"{self.source}: port {port} of {module.name} has no direction")
        return module

    def parse_range(self):
        if not self.accept("["):
            return None
        msb = int(self.take(kind="number").text)
        self.take(":")
        lsb = int(self.take(kind="number").text)
        self.take("]")
        return msb, lsb

    def parse_declaration(self, module):
        keyword = self.take().text
        if keyword != "wire":
            self.accept("wire")
        bit_range = self.parse_range()
        names = [self.take_name()]
        while self.accept(","):
            names.append(self.take_name())
        self.take(";")

        for name in names:
            if name in module.ranges and module.ranges[name] != bit_range:
                raise NetlistError(f"{self.where()}: {name} declared with two widths")
            module.ranges[name] = bit_range
            if keyword != "wire":
                if keyword == "inout":
                    raise NetlistError(f"{self.where()}: inout port {name} is not supported")
                module.directions[name] = keyword

    def parse_assign(self, module):
        where = self.where()
        self.take("assign")
        left = self.parse_expression()
        self.take("=")
        right = self.parse_expression()
        self.take(";")
        module.assigns.append((left, right, where))

    def parse_instance(self, module):
        where = self.where()
        cell = self.take_name()
        name = self.take_name()
        self.take("(")
        connections = {}
        if not self.accept(")"):
            while True:
                if self.peek() is not None and self.peek().text != ".":
                    raise NetlistError(f"{self.where()}: {name} uses positional connections")
                self.take(".")
                pin = self.take_name()
                self.take("(")
                expression = None if self.accept(")") else self.parse_expression()
                if expression is not None:
                    self.take(")")
                if pin in connections:
                    raise NetlistError(f"{self.where()}: pin {pin} of {name} connected twice")
                connections[pin] = expression
                if self.accept(")"):
                    break
                self.take(",")
        self.take(";")
        module.instances.append((cell, name, connections, where))

    def parse_expression(self):
        token = self.peek()
        if token is None:
            raise NetlistError(f"{self.where()}: unexpected end of file")
        if token.text == "{":
            self.take("{")
            parts = [self.parse_expression()]
            while self.accept(","):
                parts.append(self.parse_expression())
            self.take("}")
            return ("concat", parts)
        if token.kind == "constant":
            self.take()
            return ("const", token.text, self.where(token))
        if token.kind == "name" and token.text not in KEYWORDS:
            self.take()
            if self.accept("["):
                high = int(self.take(kind="number").text)
                low = high
                if self.accept(":"):
                    low = int(self.take(kind="number").text)
                self.take("]")
                return ("ref", token.text, (high, low), self.where(token))
            return ("ref", token.text, None, self.where(token))
        raise NetlistError(f"{self.where(token)}: unsupported expression {token.text!r}")


KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign",
            "reg", "always", "initial", "parameter", "localparam", "generate",
            "supply0", "supply1", "tri", "function", "task"}


def expand(module, expression):
    """MSB-first bit list of an expression: (name, index) or ("const", value)."""
    kind = expression[0]
    if kind == "concat":
        return [bit for part in expression[1] for bit in expand(module, part)]
    if kind == "const":
        return constant_bits(expression[1], expression[2])

    _, name, select, where = expression
    if name not in module.ranges:
        raise NetlistError(f"{where}: {name} is not declared")
    declared = module.ranges[name]
    if declared is None:
        if select is not None:
            raise NetlistError(f"{where}: bit select on scalar {name}")
        return [(name, None)]

    msb, lsb = declared
    if select is None:
        select = declared
    high, low = select
    indices = range(high, low - 1, -1) if high >= low else range(high, low + 1)
    if (msb >= lsb) != (high >= low) and high != low:
        raise NetlistError(f"{where}: select [{high}:{low}] runs against {name}[{msb}:{lsb}]")
    bits = []
    for index in indices:
        if not min(msb, lsb) <= index <= max(msb, lsb):
            raise NetlistError(f"{where}: {name}[{index}] is outside [{msb}:{lsb}]")
        bits.append((name, index))
    return bits


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

class Nets:
    """Union-find over Verilog bits, so an assign joins two bits into one node."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        root_first, root_second = self.find(first), self.find(second)
        if root_first != root_second:
            self.parent[root_second] = root_first

    def classes(self):
        groups = {}
        for bit in list(self.parent):
            groups.setdefault(self.find(bit), []).append(bit)
        return list(groups.values())


def port_bits(module, port):
    declared = module.ranges[port]
    if declared is None:
        return [(port, None)]
    msb, lsb = declared
    return [(port, index) for index in range(min(msb, lsb), max(msb, lsb) + 1)]


def port_node(bit):
    name, index = bit
    return name if index is None else f"{name}{index}"


def internal_node(bit):
    name, index = bit
    text = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if index is not None:
        text = f"{text}_{index}"
    if not re.match(r"[A-Za-z]", text):
        text = "n" + text
    return text


def is_generated_name(name):
    return bool(re.fullmatch(r"_\d+_", name)) or name.startswith("$")


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def convert(module, cells, directions, power, ground):
    nets = Nets()
    power_bit, ground_bit = ("const", 1), ("const", 0)
    nets.find(power_bit)
    nets.find(ground_bit)

    ports = [bit for port in module.port_order for bit in port_bits(module, port)]
    port_direction = {bit: module.directions[bit[0]] for bit in ports}
    for bit in ports:
        nets.find(bit)

    # Assigns
    for left, right, where in module.assigns:
        left_bits = expand(module, left)
        right_bits = expand(module, right)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"{where}: assign of {len(right_bits)} bits to {len(left_bits)} bits")
        if any(bit[0] == "const" for bit in left_bits):
            raise NetlistError(f"{where}: constant on the left of an assign")
        for target, source in zip(left_bits, right_bits):
            nets.join(target, source)

    # Instances
    placed = []
    for cell, name, connections, where in module.instances:
        if cell not in cells:
            raise NetlistError(f"{where}: cell {cell} ({name}) is not in the kit SPICE file")
        pins = cells[cell]
        for pin in connections:
            if pin not in pins:
                raise NetlistError(f"{where}: {cell} has no pin {pin} ({name})")
            if pin in SUPPLY_PINS:
                raise NetlistError(f"{where}: supply pin {pin} of {name} is connected in Verilog")

        bound = {}
        for pin in pins:
            if pin in SUPPLY_PINS:
                continue
            expression = connections.get(pin)
            if expression is None:
                if directions.get(cell, {}).get(pin) != "output":
                    raise NetlistError(f"{where}: input pin {pin} of {name} ({cell}) is unconnected")
                bound[pin] = None
                continue
            bits = expand(module, expression)
            if len(bits) != 1:
                raise NetlistError(f"{where}: pin {pin} of {name} gets {len(bits)} bits")
            bound[pin] = bits[0]
            nets.find(bits[0])
        placed.append((cell, name, pins, bound, where))

    # Node names
    node_of_root = {}
    used = {power.lower(): power, ground.lower(): ground}

    def unique(base):
        node, suffix = base, 1
        while node.lower() in used:
            node, suffix = f"{base}_{suffix}", suffix + 1
        used[node.lower()] = node
        return node
    # Ports take their names before any internal net can claim them.
    groups = sorted(nets.classes(), key=lambda group: not any(bit in port_direction for bit in group))
    for group in groups:
        root = nets.find(group[0])
        group_ports = [bit for bit in group if bit in port_direction]
        constants = [bit for bit in group if bit[0] == "const"]
        if len(constants) > 1:
            raise NetlistError("an assign shorts the supply to ground")
        if len(group_ports) > 1:
            names = ", ".join(port_node(bit) for bit in group_ports)
            raise NetlistError(f"ports {names} are joined and cannot be one SPICE node")
        if group_ports and constants:
            raise NetlistError(f"port {port_node(group_ports[0])} is tied to a constant")
        if constants:
            node_of_root[root] = power if constants[0] == power_bit else ground
            continue
        if group_ports:
            node = port_node(group_ports[0])
            if node.lower() in used:
                raise NetlistError(f"port node {node} clashes with {used[node.lower()]}")
            used[node.lower()] = node
        else:
            chosen = min(group, key=lambda bit: (is_generated_name(bit[0]), bit[0], bit[1] or 0))
            node = unique(internal_node(chosen))
        node_of_root[root] = node

    def node(bit):
        return node_of_root[nets.find(bit)]

    # Drivers
    drivers = {}
    loads = {}
    for bit in ports:
        if port_direction[bit] == "input":
            drivers.setdefault(node(bit), []).append(f"input port {port_node(bit)}")
        else:
            loads.setdefault(node(bit), []).append(f"output port {port_node(bit)}")
    for cell, name, pins, bound, where in placed:
        for pin, bit in bound.items():
            if bit is None:
                continue
            direction = directions.get(cell, {}).get(pin)
            if direction is None:
                raise NetlistError(f"{where}: no direction for pin {pin} of {cell} in the Liberty file")
            if direction == "output":
                drivers.setdefault(node(bit), []).append(f"{name}.{pin}")
            else:
                loads.setdefault(node(bit), []).append(f"{name}.{pin}")
    for net, sources in drivers.items():
        if net in (power, ground):
            raise NetlistError(f"{sources[0]} drives the {net} rail")
        if len(sources) > 1:
            raise NetlistError(f"net {net} has several drivers: {', '.join(sources)}")
    for net, sinks in loads.items():
        if net not in (power, ground) and net not in drivers:
            raise NetlistError(f"net {net} is not driven but feeds {', '.join(sinks)}")

    # Subcircuit lines
    instance_names = set()
    body = []
    for cell, name, pins, bound, where in placed:
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if instance.lower() in instance_names:
            raise NetlistError(f"{where}: instance name {instance} is used twice")
        instance_names.add(instance.lower())
        words = [instance]
        for pin in pins:
            if pin in SUPPLY_PINS:
                words.append(power if SUPPLY_PINS[pin] == "power" else ground)
            elif bound[pin] is None:
                words.append(unique(f"nc{instance[1:]}_{pin}".lower()))
            else:
                words.append(node(bound[pin]))
        words.append(cell)
        body.append(words)

    header = [".subckt", module.name] + [port_node(bit) for bit in ports] + [power, ground]
    return header, body


def wrap(words):
    lines = []
    line = words[0]
    for word in words[1:]:
        if len(line) + 1 + len(word) > LINE_WIDTH:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    lines.append(line)
    return lines


def render(module, header, body, source, cells_path):
    script = f"{Path(__file__).parent.name}/{Path(__file__).name}"
    lines = [
        f"* Generated by {script} from {source}. Do not edit.",
        f"* Cells from {cells_path.name}, supplies on {header[-2]} and {header[-1]}.",
        "",
    ]
    lines += wrap(header)
    for words in body:
        lines += wrap(words)
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Convert a flat Yosys gate-level netlist of kit cells to a SPICE .subckt.")
    parser.add_argument("netlist", type=Path, help="gate-level Verilog written by Yosys")
    parser.add_argument("-o", "--output", type=Path, required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the only module)")
    parser.add_argument("--cells", type=Path, default=default_kit_file("spice", f"{CELL_LIBRARY}.spice"),
                        help="kit cell SPICE file")
    parser.add_argument("--liberty", type=Path,
                        default=default_kit_file("lib", f"{CELL_LIBRARY}_typ_1p20V_25C.lib"),
                        help="kit Liberty file, read for pin directions")
    parser.add_argument("--power", default="vddd", help="supply node for VDD pins")
    parser.add_argument("--ground", default="vssd", help="supply node for VSS pins")
    args = parser.parse_args(argv)

    try:
        try:
            text = args.netlist.read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {args.netlist}: {error.strerror}")
        modules = Parser(tokenize(text, str(args.netlist)), str(args.netlist)).parse()
        if args.top:
            if args.top not in modules:
                raise NetlistError(f"{args.netlist}: no module {args.top}")
            module = modules[args.top]
        elif len(modules) == 1:
            module = next(iter(modules.values()))
        else:
            raise NetlistError(f"{args.netlist}: several modules, choose one with --top")

        cells = read_cell_pins(args.cells)
        directions = read_pin_directions(args.liberty)
        header, body = convert(module, cells, directions, args.power, args.ground)
        spice = render(module, header, body, args.netlist, args.cells)
    except NetlistError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1

    # Write through a temporary file so a failed run leaves no partial netlist.
    args.output.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=args.output.parent, prefix=args.output.name, suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        stream.write(spice)
    os.replace(temporary, args.output)
    print(f"netlist_to_spice: {len(body)} instances, {len(header) - 2} pins, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
