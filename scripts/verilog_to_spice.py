#!/usr/bin/env python3
# ==============================================================================
# verilog_to_spice.py  Converts a mapped gate netlist to a SPICE subcircuit
# ==============================================================================
"""Convert a flat Yosys gate netlist of kit cells into one SPICE subcircuit.

Usage: verilog_to_spice.py --cells KIT.spice [--liberty KIT.lib]
                           [--power vddl] [--ground vss] NETLIST.v OUTPUT.spice

Pin order is taken from the .subckt lines of the kit SPICE file. Port bits
are named by the port name without underscores followed by the bit index
(sel_n[3] becomes seln3). The script exits with status 1 on any input it
cannot convert exactly.
"""

import argparse
import re
import sys

POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")
PHYSICAL_ONLY = re.compile(r"__(tap|tapvpwrvgnd|fill|decap|diode)")


class ConvertError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

def read_subckt_pins(path):
    """Map each .subckt name to its pin list, joining '+' lines."""
    pins = {}
    current = None
    with open(path, encoding="utf-8", errors="replace") as handle:
        for raw in handle:
            line = raw.strip()
            if current is not None and line.startswith("+"):
                pins[current].extend(line[1:].split())
                continue
            current = None
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                current = words[1]
                pins[current] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise ConvertError(f"{path}: no .subckt lines")
    return pins


def read_output_pins(path):
    """Map each liberty cell to the set of its output pins."""
    outputs = {}
    cell = pin = None
    cell_re = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)')
    pin_re = re.compile(r'^\s*pin\s*\(\s*"?([\w$]+)"?\s*\)')
    dir_re = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            match = cell_re.match(line)
            if match:
                cell, pin = match.group(1), None
                outputs.setdefault(cell, set())
                continue
            match = pin_re.match(line)
            if match:
                pin = match.group(1)
                continue
            match = dir_re.match(line)
            if match and cell and pin and match.group(1) == "output":
                outputs[cell].add(pin)
    return outputs


# ------------------------------------------------------------------------------
# Verilog reader
# ------------------------------------------------------------------------------

TOKEN_RE = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<const>\d*'[sS]?[bB][01xzXZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]:;,.={}])
""", re.VERBOSE)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN_RE.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise ConvertError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, value=None, kind=None):
        if self.index >= len(self.tokens):
            raise ConvertError("netlist ends early")
        token = self.tokens[self.index]
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            want = value if value is not None else kind
            raise ConvertError(f"expected {want!r}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value:
            self.index += 1
            return True
        return False


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []        # names in header order
        self.directions = {}   # port name -> input/output/inout
        self.ranges = {}       # net name -> (msb, lsb) or None
        self.assigns = []      # (lhs bits, rhs bits)
        self.instances = []    # (cell, name, {pin: bit or None})

    def bits_of(self, name):
        if name not in self.ranges:
            raise ConvertError(f"net {name!r} is not declared")
        span = self.ranges[name]
        if span is None:
            return [(name, None)]
        msb, lsb = span
        step = -1 if msb >= lsb else 1
        return [(name, i) for i in range(msb, lsb + step, step)]


def parse_range(parser):
    msb = int(parser.take(kind="number"))
    parser.take(":")
    lsb = int(parser.take(kind="number"))
    parser.take("]")
    return msb, lsb


def parse_expression(parser, module):
    """Return the bits of an expression, most significant first."""
    if parser.accept("{"):
        bits = parse_expression(parser, module)
        while parser.accept(","):
            bits += parse_expression(parser, module)
        parser.take("}")
        return bits
    kind, value = parser.peek()
    if kind == "const":
        parser.take()
        width, digits = value.split("'")
        digits = digits.lstrip("sS")[1:].replace("_", "").lower()
        width = int(width) if width else len(digits)
        digits = digits.rjust(width, "0")[-width:]
        return [("'const", d) for d in digits]
    name = parser.take(kind="name")
    bits = module.bits_of(name)
    if parser.accept("["):
        first = int(parser.take(kind="number"))
        if parser.accept(":"):
            last = int(parser.take(kind="number"))
        else:
            last = first
        parser.take("]")
        step = -1 if first >= last else 1
        wanted = [(name, i) for i in range(first, last + step, step)]
        for bit in wanted:
            if bit not in bits:
                raise ConvertError(f"{name}[{bit[1]}] is outside its range")
        bits = wanted
    return bits


def parse_module(tokens):
    parser = Parser(tokens)
    parser.take("module")
    module = Module(parser.take(kind="name"))
    parser.take("(")
    if not parser.accept(")"):
        module.ports.append(parser.take(kind="name"))
        while parser.accept(","):
            module.ports.append(parser.take(kind="name"))
        parser.take(")")
    parser.take(";")

    while not parser.accept("endmodule"):
        kind, word = parser.peek()
        if word is None:
            raise ConvertError("netlist ends without endmodule")
        if word in ("input", "output", "inout", "wire"):
            parser.take()
            span = parse_range(parser) if parser.accept("[") else None
            names = [parser.take(kind="name")]
            while parser.accept(","):
                names.append(parser.take(kind="name"))
            parser.take(";")
            for name in names:
                if name in module.ranges and module.ranges[name] != span:
                    raise ConvertError(f"net {name!r} declared with two ranges")
                module.ranges[name] = span
                if word != "wire":
                    module.directions[name] = word
        elif word == "assign":
            parser.take()
            lhs = parse_expression(parser, module)
            parser.take("=")
            rhs = parse_expression(parser, module)
            parser.take(";")
            if len(lhs) != len(rhs):
                raise ConvertError("assign with unequal widths")
            module.assigns.append((lhs, rhs))
        elif kind == "name":
            cell = parser.take()
            name = parser.take(kind="name")
            parser.take("(")
            pins = {}
            if not parser.accept(")"):
                while True:
                    parser.take(".")
                    pin = parser.take(kind="name")
                    parser.take("(")
                    bits = None if parser.peek()[1] == ")" else parse_expression(parser, module)
                    parser.take(")")
                    if bits is not None and len(bits) != 1:
                        raise ConvertError(f"{name}.{pin} is not one bit wide")
                    if pin in pins:
                        raise ConvertError(f"{name}.{pin} connected twice")
                    pins[pin] = bits[0] if bits else None
                    if not parser.accept(","):
                        break
                parser.take(")")
            parser.take(";")
            module.instances.append((cell, name, pins))
        else:
            raise ConvertError(f"unexpected {word!r}")

    if parser.peek()[1] is not None:
        raise ConvertError("text after endmodule (only one module is read)")
    for port in module.ports:
        if port not in module.directions:
            raise ConvertError(f"port {port!r} has no direction")
    return module


# ------------------------------------------------------------------------------
# Net naming
# ------------------------------------------------------------------------------

def sanitize(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def port_bit_name(name, index):
    base = sanitize(name).replace("_", "")
    return base if index is None else f"{base}{index}"


def internal_name(name, index):
    base = sanitize(name)
    if re.fullmatch(r"_\d+_", base):
        base = "n" + base.strip("_")
    if index is not None:
        base = f"{base}_{index}"
    return base


class Nets:
    """Union-find over net bits, with constants as their own members."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def reorder_ports(module, order):
    """Puts the module's ports in the given order, which must name each once."""
    if sorted(order) != sorted(module.ports):
        raise ConvertError(f"--ports {','.join(order)} does not name each port of {module.name} once")
    module.ports = list(order)


def convert(module, cell_pins, output_pins, power, ground):
    nets = Nets()
    for lhs, rhs in module.assigns:
        for left, right in zip(lhs, rhs):
            nets.union(left, right)

    # Names per class, ports first
    names = {}
    supply_names = {power, ground}
    port_bits = []
    for port in module.ports:
        for bit in sorted(module.bits_of(port), key=lambda b: -1 if b[1] is None else b[1]):
            port_bits.append(bit)
            root = nets.find(bit)
            spice = port_bit_name(*bit)
            if spice in supply_names:
                raise ConvertError(f"port bit {spice} clashes with a supply name")
            if root in names:
                raise ConvertError(f"ports {names[root]} and {spice} are one net")
            names[root] = spice
    for bit in list(nets.parent):
        root = nets.find(bit)
        if bit[0] == "'const":
            if root in names:
                raise ConvertError(f"constant {bit[1]} reaches {names[root]} without a tie cell")
            names[root] = f"'const{bit[1]}"

    used = set(names.values()) | supply_names

    def net_name(bit):
        if bit[0] == "'const":
            raise ConvertError(f"constant {bit[1]} drives a cell pin without a tie cell")
        root = nets.find(bit)
        if root not in names:
            candidate = internal_name(*bit)
            if candidate in used:
                raise ConvertError(f"net name {candidate} is not unique")
            names[root] = candidate
            used.add(candidate)
        if names[root].startswith("'const"):
            raise ConvertError(f"constant {names[root][6:]} drives a cell pin without a tie cell")
        return names[root]

    lines = []
    instance_names = set()
    for cell, name, pins in module.instances:
        if cell not in cell_pins:
            raise ConvertError(f"cell {cell} has no SPICE subcircuit in the kit")
        if PHYSICAL_ONLY.search(cell):
            raise ConvertError(f"cell {cell} is a physical-only cell")
        order = cell_pins[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise ConvertError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        instance = "X" + internal_name(name, None)
        if instance in instance_names:
            raise ConvertError(f"instance name {instance} is not unique")
        instance_names.add(instance)
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(power)
            elif pin in GROUND_PINS:
                nodes.append(ground)
            elif pins.get(pin) is not None:
                nodes.append(net_name(pins[pin]))
            elif output_pins is not None and pin in output_pins.get(cell, ()):
                floating = f"{instance}_{pin}_open"
                used.add(floating)
                nodes.append(floating)
            else:
                raise ConvertError(f"{name}: {cell} pin {pin} is not connected")
        lines.append(wrap([instance] + nodes + [cell]))

    header = [power, ground] + [port_bit_name(*bit) for bit in port_bits]
    text = [f"* {module.name} in sky130_fd_sc_hd cells, {len(lines)} instances",
            "",
            wrap([".subckt", module.name] + header),
            *lines,
            f".ends {module.name}",
            ""]
    return "\n".join(text)


def wrap(words, width=90):
    lines = []
    current = words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "+ " + word
        else:
            current += " " + word
    lines.append(current)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a mapped gate netlist to a SPICE subcircuit.")
    parser.add_argument("--cells", required=True, help="kit SPICE file with the cell .subckt lines")
    parser.add_argument("--liberty", help="kit liberty file, lets unused outputs stay open")
    parser.add_argument("--power", default="vddl")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--ports", help="comma-separated port order of the subcircuit (default: the module's)")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist, encoding="utf-8") as handle:
            module = parse_module(tokenize(handle.read()))
        cell_pins = read_subckt_pins(args.cells)
        output_pins = read_output_pins(args.liberty) if args.liberty else None
        if args.ports:
            reorder_ports(module, args.ports.split(","))
        text = convert(module, cell_pins, output_pins, args.power, args.ground)
    except (ConvertError, OSError, ValueError) as error:
        print(f"verilog_to_spice: {args.netlist}: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
