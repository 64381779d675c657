"""Leakage current of a gate-level netlist from a Liberty view."""

import re
import sys
from pathlib import Path

from gavot import seq_cells

POWER_UNITS = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15}

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|("(?:[^"\\\n]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+)|(.)', re.DOTALL)


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.groups = []


def liberty_tokens(text):
    for match in TOKEN.finditer(text):
        string, punctuation, word, other = match.groups()
        if other is not None:
            raise LibertyError(f"unexpected character {other!r} at offset {match.start()}")
        if string is not None:
            yield string[1:-1]
        elif punctuation is not None:
            yield punctuation
        elif word is not None:
            yield word


def parse_liberty(text, keep_depth=2):
    """The library group, its groups kept down to keep_depth (2 keeps the cells) and the rest only checked."""
    token_list = list(liberty_tokens(text))
    top = Group("file", [])
    stack = [top]
    position = 0
    count = len(token_list)

    def take(index):
        if index >= count:
            raise LibertyError("the file ends inside a statement")
        return token_list[index]

    while position < count:
        word = token_list[position]
        if word == "}":
            if len(stack) == 1:
                raise LibertyError("a '}' closes no group")
            stack.pop()
            position += 1
            continue
        if word in "(){}:;,":
            raise LibertyError(f"unexpected {word!r} where a statement begins")
        following = take(position + 1)
        if following == ":":
            values = []
            position += 2
            while take(position) != ";":
                if take(position) in "{}":
                    raise LibertyError(f"attribute {word} is not closed by ';'")
                values.append(token_list[position])
                position += 1
            position += 1
            if not values:
                raise LibertyError(f"attribute {word} has no value")
            stack[-1].attributes[word] = " ".join(values)
        elif following == "(":
            arguments = []
            position += 2
            while take(position) != ")":
                if take(position) in "{};":
                    raise LibertyError(f"the arguments of {word} are not closed by ')'")
                if token_list[position] != ",":
                    arguments.append(token_list[position])
                position += 1
            position += 1
            if take(position) == "{":
                group = Group(word, arguments)
                if len(stack) <= keep_depth:
                    stack[-1].groups.append(group)
                stack.append(group)
            elif take(position) != ";":
                raise LibertyError(f"{word}(...) is followed by {take(position)!r}")
            position += 1
        else:
            raise LibertyError(f"{word} is followed by {following!r}")
    if len(stack) != 1:
        raise LibertyError(f"{len(stack) - 1} groups are not closed at the end of the file")
    libraries = [group for group in top.groups if group.kind == "library"]
    if len(libraries) != 1:
        raise LibertyError(f"expected one library group, found {len(libraries)}")
    return libraries[0]


def number(group, name):
    if name not in group.attributes:
        raise LibertyError(f"{group.kind} {' '.join(group.arguments)} has no {name}")
    try:
        return float(group.attributes[name])
    except ValueError:
        raise LibertyError(f"{name} of {group.kind} {' '.join(group.arguments)} is not a number") from None


def power_unit(library):
    text = library.attributes.get("leakage_power_unit")
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([munpf]?W)\s*", text or "")
    if not match:
        raise LibertyError(f"leakage_power_unit {text!r} is missing or unreadable")
    return float(match.group(1)) * POWER_UNITS[match.group(2)]


def view(library):
    """(name, voltage, temperature, {cell: leakage power in W})."""
    unit = power_unit(library)
    cells = {}
    for group in library.groups:
        if group.kind == "cell":
            if len(group.arguments) != 1:
                raise LibertyError(f"a cell group with arguments {group.arguments}")
            cells[group.arguments[0]] = number(group, "cell_leakage_power") * unit
    if not cells:
        raise LibertyError("the library has no cells")
    voltage = number(library, "nom_voltage")
    if not voltage > 0:
        raise LibertyError(f"nom_voltage of {voltage} V")
    return library.arguments[0], voltage, number(library, "nom_temperature"), cells


def netlist_cells(verilog_text):
    """{cell: instance count} of a gate-level netlist."""
    _, _, instances, _ = seq_cells.parse_verilog(verilog_text)
    counts = {}
    for cell, _, _ in instances:
        counts[cell] = counts.get(cell, 0) + 1
    if not counts:
        raise LibertyError("the netlist has no cell instances")
    return counts


def leakage_na(counts, voltage, cells):
    """The netlist's summed leakage power as a current at the given voltage, in nA."""
    missing = sorted(set(counts) - set(cells))
    if missing:
        raise LibertyError(f"cells missing from the Liberty: {', '.join(missing)}")
    power = sum(count * cells[cell] for cell, count in counts.items())
    return power / voltage * 1e9


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: python3 -m gavot.leakage NETLIST LIBERTY...")
    try:
        counts = netlist_cells(Path(argv[1]).read_text())
        print(f"leakage: {sum(counts.values())} cells of {len(counts)} kinds in {argv[1]}", flush=True)
        for path in argv[2:]:
            print(f"leakage: reading {path}", flush=True)
            name, voltage, temperature, cells = view(parse_liberty(Path(path).read_text()))
            current = leakage_na(counts, voltage, cells)
            short = name.split("__")[-1]
            print(f"leakage: {short} at {voltage:g} V and {temperature:g} C", flush=True)
            print(f"leakage_{short}_na = {current:.4g}", flush=True)
    except (LibertyError, seq_cells.NetlistError, OSError) as error:
        sys.exit(f"leakage: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
