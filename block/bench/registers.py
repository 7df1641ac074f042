"""Writes registers.vh, the block bench's list of the registers of a gate-level netlist of gsb_pufblock
that follow the random-bit latch.

A register follows the latch if its D depends on the latch's Q through any chain of cells, registers
included. Every cell passes each of its inputs to each of its outputs, so the list errs toward
checking too many registers, never too few. The bench checks these registers at each decision of
the latch; the others, which do not depend on the bits, may switch at it.
"""
import argparse
import re
import sys
from pathlib import Path

TOP = "gsb_pufblock"
REGISTER = re.compile(r"sg13g2_dfrbpq_\d+")
# Kit cells that store a bit and are not in the check: flip-flops and latches other than dfrbpq
OTHER_STORAGE = re.compile(r"sg13g2_(s?df|dl[hl])\w*")
LATCH = "gsb_trng_1"
MODULE = re.compile(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(r"\b(input|output|inout)\b([^;]*);")
TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+"
                   r"|\d+|[()\[\]{},;.:=#]", re.S)


class NetlistError(Exception):
    """A netlist or model that cannot be read; the message is one line."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read it ({error.strerror})") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text file") from None


def tokens(path):
    """The tokens of a Verilog file without blanks and comments, each with its line."""
    text = read(path)
    result = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise NetlistError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        token = match.group()
        if not (token.isspace() or token.startswith("//") or token.startswith("/*")):
            result.append((token, line))
        line += token.count("\n")
        position = match.end()
    return result


def statements(path):
    """The statements of a Verilog file as lists of (token, line), split at semicolons."""
    current = []
    for token, line in tokens(path):
        if token == ";":
            current.append((token, line))
            yield current
            current = []
        elif token == "endmodule" and not current:
            yield [(token, line)]
        else:
            current.append((token, line))
    if current:
        yield current


def directions(paths):
    """{cell: {pin: direction}} from the port declarations of cell models. Only the declarations
    are read, so that the models' primitives and timing need no parsing."""
    cells = {}
    for path in paths:
        text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", read(path), flags=re.S)
        for name, body in MODULE.findall(text):
            pins = cells.setdefault(name, {})
            for direction, names in DECLARATION.findall(body):
                for pin in re.findall(r"[A-Za-z_]\w*", re.sub(r"\[[^\]]*\]", " ", names)):
                    if pin in ("input", "output", "inout"):
                        raise NetlistError(f"{path}: module {name} declares its ports in its header, "
                                           "which this reader does not read")
                    if pin not in ("wire", "reg", "signed"):
                        pins[pin] = direction
    if not cells:
        raise NetlistError(f"{' '.join(map(str, paths))}: no module in the models")
    return cells


class Reader:
    """A cursor over one statement's tokens."""

    def __init__(self, path, statement):
        self.path = path
        self.items = statement
        self.index = 0

    def peek(self):
        return self.items[self.index][0] if self.index < len(self.items) else None

    def line(self):
        return self.items[min(self.index, len(self.items) - 1)][1]

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected is not None and token != expected):
            want = expected or "more"
            raise NetlistError(f"{self.path}:{self.line()}: expected {want}, found {token}")
        self.index += 1
        return token

    def fail(self, text):
        raise NetlistError(f"{self.path}:{self.line()}: {text}")


def identifier(reader):
    """A plain name, or an escaped name without its backslash."""
    token = reader.take()
    if token.startswith("\\"):
        return token[1:]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
        reader.fail(f"{token!r} is not a name")
    return token


def number(reader):
    token = reader.take()
    if not token.isdigit():
        reader.fail(f"{token!r} is not a whole number")
    return int(token)


def expression(reader, widths):
    """The bits of a net expression, most significant first: a name, a bit or part select, a
    constant (None for each bit) or a concatenation of these."""
    token = reader.peek()
    if token == "{":
        reader.take("{")
        bits = expression(reader, widths)
        while reader.peek() == ",":
            reader.take(",")
            bits += expression(reader, widths)
        reader.take("}")
        return bits
    if token is not None and re.fullmatch(r"\d+'[bBdDhHoO].*", token):
        reader.take()
        return [None] * int(token.split("'")[0])
    name = identifier(reader)
    if reader.peek() == "[":
        reader.take("[")
        high = number(reader)
        low = high
        if reader.peek() == ":":
            reader.take(":")
            low = number(reader)
        reader.take("]")
        step = -1 if high >= low else 1
        return [(name, index) for index in range(high, low + step, step)]
    if name in widths:
        high, low = widths[name]
        step = -1 if high >= low else 1
        return [(name, index) for index in range(high, low + step, step)]
    return [(name, None)]


def read_netlist(path, cells):
    """The instances of the top module: a list of (cell, name, {pin: bits}), and the aliases of
    its assign statements as (target bit, source bit)."""
    widths = {}
    instances = []
    aliases = []
    inside = False
    found = False
    for statement in statements(path):
        reader = Reader(path, statement)
        first = reader.peek()
        if first == "module":
            reader.take()
            inside = identifier(reader) == TOP
            found = found or inside
            continue
        if first == "endmodule":
            inside = False
            continue
        if not inside:
            continue
        if first in ("input", "output", "inout", "wire"):
            reader.take()
            span = None
            if reader.peek() == "[":
                reader.take("[")
                high = number(reader)
                reader.take(":")
                span = (high, number(reader))
                reader.take("]")
            while reader.peek() != ";":
                name = identifier(reader)
                if span is not None:
                    widths[name] = span
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(";")
        elif first == "assign":
            reader.take()
            targets = expression(reader, widths)
            reader.take("=")
            sources = expression(reader, widths)
            reader.take(";")
            if len(targets) != len(sources):
                reader.fail(f"assign of {len(sources)} bits to {len(targets)}")
            aliases += [(target, source) for target, source in zip(targets, sources)
                        if target is not None and source is not None]
        else:
            cell = identifier(reader)
            if cell not in cells:
                reader.fail(f"no model of cell {cell}")
            name = identifier(reader)
            pins = {}
            reader.take("(")
            if reader.peek() not in (".", ")"):
                reader.fail(f"instance {name} connects its pins by position, not by name")
            while reader.peek() == ".":
                reader.take(".")
                pin = identifier(reader)
                if pin not in cells[cell]:
                    reader.fail(f"{cell} has no pin {pin}")
                reader.take("(")
                pins[pin] = expression(reader, widths) if reader.peek() != ")" else []
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append((cell, name, pins))
    if not found:
        raise NetlistError(f"{path}: no module {TOP}")
    if inside:
        raise NetlistError(f"{path}: module {TOP} has no endmodule")
    return instances, aliases


def net_name(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def followers(instances, aliases, cells, path):
    """The registers of the netlist as (name, Q net, follows the latch), in netlist order."""
    latches = [pins for cell, _, pins in instances if cell == LATCH]
    if len(latches) != 1:
        raise NetlistError(f"{path}: {len(latches)} instances of {LATCH}, not one")
    source = [bit for bit in latches[0].get("Q", []) if bit is not None]
    if not source:
        raise NetlistError(f"{path}: the Q of {LATCH} is not connected")
    fanout = {}
    for target, origin in aliases:
        fanout.setdefault(origin, []).append(target)
    registers = []
    for cell, name, pins in instances:
        if OTHER_STORAGE.fullmatch(cell) and not REGISTER.fullmatch(cell):
            raise NetlistError(f"{path}: instance {name} of {cell} is a storage cell that the "
                               "check does not know")
        if REGISTER.fullmatch(cell):
            for pin in ("D", "Q"):
                if len(pins.get(pin, [])) != 1 or pins[pin][0] is None:
                    raise NetlistError(f"{path}: register {name} has no net on its {pin}")
            registers.append((name, pins["D"][0], pins["Q"][0]))
        if cell == LATCH:
            continue
        inputs = [bit for pin, bits in pins.items() if cells[cell][pin] == "input"
                  for bit in bits if bit is not None]
        outputs = [bit for pin, bits in pins.items() if cells[cell][pin] == "output"
                   for bit in bits if bit is not None]
        for bit in inputs:
            fanout.setdefault(bit, []).extend(outputs)
    if not registers:
        raise NetlistError(f"{path}: no sg13g2_dfrbpq register")
    reached = set(source)
    pending = list(source)
    while pending:
        for bit in fanout.get(pending.pop(), []):
            if bit not in reached:
                reached.add(bit)
                pending.append(bit)
    return [(name, net_name(q), d in reached) for name, d, q in registers]


def verilog_name(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def string(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def include(registers, netlist):
    checked = [(name, q) for name, q, follows in registers if follows]
    others = [(name, q) for name, q, follows in registers if not follows]
    if not checked:
        raise NetlistError(f"{netlist}: no register follows the Q of {LATCH}")
    # The concatenation lists the last register first, so that bit k is register k.
    ordered = list(reversed(checked))
    lines = [
        f"// Generated by block/bench/registers.py from {netlist}; do not edit.",
        f"// {len(registers)} registers, of which {len(checked)} follow the Q of {LATCH}.",
        f"localparam integer REGISTERS = {len(registers)};",
        f"localparam integer CHECKED_REGISTERS = {len(checked)};",
        f"wire [{len(checked) - 1}:0] checked_d = {{",
        *[f"  dut.{verilog_name(name)}.D{',' if index < len(ordered) - 1 else ''}"
          for index, (name, _) in enumerate(ordered)],
        "};",
        f"wire [{len(checked) - 1}:0] checked_q = {{",
        *[f"  dut.{verilog_name(name)}.Q{',' if index < len(ordered) - 1 else ''}"
          for index, (name, _) in enumerate(ordered)],
        "};",
        "",
        "function automatic string checked_name(input integer index);",
        "  case (index)",
        *[f"    {index}: checked_name = {string(f'{name} (Q on {q})')};"
          for index, (name, q) in enumerate(checked)],
        '    default: checked_name = "none";',
        "  endcase",
        "endfunction",
        "",
        "// Registers that do not follow the latch, which the bench does not check:",
        *[f"//   {name} (Q on {q})" for name, q in others],
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--models", type=Path, nargs="+", required=True,
                        help="Verilog models of every cell in the netlist")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        cells = directions(args.models)
        instances, aliases = read_netlist(args.netlist, cells)
        text = include(followers(instances, aliases, cells, args.netlist), args.netlist)
    except NetlistError as error:
        print(f"registers: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
