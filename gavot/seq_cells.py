"""Sequencer logic over the kit's transistor-level cells"""

import os
import re
from pathlib import Path

from gavot.seq_netlist import continued, logic_net

ROOT = Path(__file__).resolve().parent.parent

# kit cells power pins, and the output pins that may be left open
SUPPLY_PINS = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = ("Q", "Q_N", "X", "Y", "GCLK", "HI", "LO")


class NetlistError(Exception):
    pass


def port_names(declared):
    """{(port, bit): subcircuit port} in the module's order, outputs named as in the sequencer subcircuit."""
    names = {}
    for name, direction, width in declared:
        for index in ([None] if width is None else reversed(range(width))):
            if direction == "input":
                names[(name, index)] = name if index is None else f"{name}{index}"
            else:
                names[(name, index)] = logic_net(name if index is None else f"{name}{index}")
    if len(set(names.values())) != len(names):
        raise NetlistError("two ports take the same subcircuit name")
    return names


def cell_ports(library_text):
    """{cell: [port, ...]} from the .subckt lines of a SPICE library, continuations joined."""
    joined = re.sub(r"\n\+", " ", library_text)
    cells = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"a .subckt line without a name: {line!r}")
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    return cells


# Verilog tokens: escaped names, plain names with an optional bit, and punctuation
TOKEN = re.compile(r"\\(\S+)\s|([A-Za-z_][A-Za-z0-9_$]*)|(\[\s*\d+\s*(?::\s*\d+\s*)?\])|(\d+'[bBhHdD][0-9a-fA-FxXzZ_]+)|([(),;.=:{}])|(\S)")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    for match in TOKEN.finditer(text + " "):
        escaped, name, bits, constant, punctuation, other = match.groups()
        if escaped is not None:
            yield ("name", escaped)
        elif name is not None:
            yield ("name", name)
        elif bits is not None:
            yield ("bits", bits)
        elif constant is not None:
            yield ("constant", constant)
        elif punctuation is not None:
            yield ("punctuation", punctuation)
        else:
            raise NetlistError(f"unexpected character {other!r} in the netlist")


def bit_of(token_list, position):
    """(name, index or None, next position) of a net reference."""
    kind, value = token_list[position]
    if kind == "constant":
        raise NetlistError(f"constant {value} in the netlist; tie cells are expected")
    if kind != "name":
        raise NetlistError(f"a net was expected, not {value!r}")
    position += 1
    index = None
    if position < len(token_list) and token_list[position][0] == "bits":
        bits = token_list[position][1].strip("[] ")
        if ":" in bits:
            raise NetlistError(f"a part select {value}[{bits}] in a connection")
        index = int(bits)
        position += 1
    return value, index, position


def parse_verilog(text):
    """(module name, [(port name, direction, width or None)], [(cell, instance, {pin: bit})], [(bit, bit)])."""
    try:
        return parse_module(list(tokens(text)))
    except (IndexError, ValueError):
        raise NetlistError("the netlist ends inside a statement or holds an unreadable one") from None


def parse_module(token_list):
    position = 0

    def expect(value):
        nonlocal position
        if position >= len(token_list) or token_list[position][1] != value:
            found = token_list[position][1] if position < len(token_list) else "the end"
            raise NetlistError(f"expected {value!r}, found {found!r}")
        position += 1

    expect("module")
    module = token_list[position][1]
    position += 1
    while token_list[position][1] != ";":
        position += 1
    position += 1

    declared, instances, aliases = [], [], []
    while True:
        if position >= len(token_list):
            raise NetlistError("the module has no endmodule")
        kind, value = token_list[position]
        if value == "endmodule":
            break
        if value in ("input", "output", "inout", "wire"):
            position += 1
            width = None
            if token_list[position][0] == "bits":
                high, low = (int(part) for part in token_list[position][1].strip("[] ").split(":"))
                if low != 0:
                    raise NetlistError(f"a bus that does not start at bit 0: {token_list[position][1]}")
                width = high + 1
                position += 1
            while True:
                name = token_list[position][1]
                if value != "wire":
                    declared.append((name, value, width))
                position += 1
                if token_list[position][1] == ",":
                    position += 1
                    continue
                expect(";")
                break
        elif value == "assign":
            position += 1
            left, left_index, position = bit_of(token_list, position)
            expect("=")
            right, right_index, position = bit_of(token_list, position)
            expect(";")
            aliases.append(((left, left_index), (right, right_index)))
        elif kind == "name":
            cell = value
            instance = token_list[position + 1][1]
            position += 2
            expect("(")
            pins = {}
            while token_list[position][1] != ")":
                expect(".")
                pin = token_list[position][1]
                position += 1
                expect("(")
                if token_list[position][1] == ")":
                    pins[pin] = None
                else:
                    name, index, position = bit_of(token_list, position)
                    pins[pin] = (name, index)
                expect(")")
                if token_list[position][1] == ",":
                    position += 1
            expect(")")
            expect(";")
            instances.append((cell, instance, pins))
        else:
            raise NetlistError(f"unexpected {value!r} in the module body")
    return module, declared, instances, aliases


def net_roots(aliases):
    """A function that gives each bit the one bit that stands for its net, bits joined by assign as one."""
    parent = {}

    def root(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    for left, right in aliases:
        parent[root(left)] = root(right)
    return root


def kit_verilog_models(error):
    """The kit's functional cell models, primitives first; error is raised when one is missing."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise error(f"the kit's cell model {path} is missing")
    return files


def spice_name(name, index):
    text = name if index is None else f"{name}_{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def translate(verilog_text, library_text, library_path):
    """The SPICE text of gavot_seq_logic from a gate-level netlist over the library's cells, and its ports."""
    module, declared, instances, aliases = parse_verilog(verilog_text)
    library = cell_ports(library_text)
    names = port_names(declared)
    for name in ("clk", "rst_n"):
        if names.get((name, None)) != name:
            raise NetlistError(f"module {module} has no input {name}")

    # merge nets joined by assign
    root = net_roots(aliases)
    groups = {}
    aliased = [bit for pair in aliases for bit in pair]
    for bit in aliased + [pin for _, _, pins in instances for pin in pins.values() if pin] + list(names):
        groups.setdefault(root(bit), set()).add(bit)

    # name each net, by its port where it has one
    node = {}
    used = {}
    for members in groups.values():
        named = sorted({names.get(bit) for bit in members} - {None})
        if len(named) > 1:
            raise NetlistError(f"ports {', '.join(named)} are shorted by an assign")
        name = named[0] if named else "n_" + spice_name(*min(members, key=lambda bit: (bit[0], bit[1] or 0)))
        if used.setdefault(name.lower(), members) is not members:
            raise NetlistError(f"two nets are both named {name}")
        for bit in members:
            node[bit] = name

    # check that every output is a flop's Q, directly or through one port buffer
    driver, buffered = {}, {}
    for cell, instance, pins in instances:
        if pins.get("Q"):
            driver[node[pins["Q"]]] = cell
        if "__buf_" in cell and pins.get("X") and pins.get("A"):
            buffered[node[pins["X"]]] = node[pins["A"]]
    outputs = [names[bit] for bit in names if bit[0] in {name for name, kind, _ in declared if kind == "output"}]
    for port in outputs:
        if "__df" not in driver.get(buffered.get(port, port), ""):
            raise NetlistError(f"output {port} is not driven by a flop's Q, directly or through a buffer")

    ports = list(names.values()) + ["vccd", "vss"]
    lines = [
        "* Gavot sequencer logic over the kit's sky130_fd_sc_hd cells",
        "* Generated by python3 -m gavot.seq_cells from the Yosys netlist.",
        "",
        f".include {library_path}",
        "",
        continued(".subckt gavot_seq_logic", ports),
    ]
    floating = 0
    for cell, instance, pins in instances:
        if cell not in library:
            raise NetlistError(f"cell {cell} of {instance} is not in {library_path}")
        nodes = []
        for pin in library[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin):
                nodes.append(node[pins[pin]])
            elif pin in OUTPUT_PINS:
                floating += 1
                nodes.append(f"open_{floating}")
            else:
                raise NetlistError(f"pin {pin} of {instance} ({cell}) is not connected")
        extra = set(pins) - set(library[cell])
        if extra:
            raise NetlistError(f"{instance} ({cell}) connects pins {sorted(extra)} that the cell lacks")
        lines.append(continued("x" + spice_name(instance, None), nodes + [cell]))
    lines += [".ends gavot_seq_logic", ""]
    return "\n".join(lines), ports
