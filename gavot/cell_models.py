"""The kit's standard cells over shared model cards"""

import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "mil": 25.4e-6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.I)
ASSIGNMENT = re.compile(r"([A-Za-z_][\w]*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s=]+)")
EXPRESSION_TOKEN = re.compile(r"(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)|([A-Za-z_]\w*)|(.)", re.S)
DEVICE_PREFIX = "sky130_fd_pr__"


class CellModelError(Exception):
    pass


def spice_number(text):
    """The value of a SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise CellModelError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their + continuations joined; comment lines inside a continuation are skipped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CellModelError("a continuation line opens the text")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CellModelError(f"cannot read {path}: {error.strerror}") from None


def included_text(path, seen=None):
    """A SPICE file's text with every .include it holds read in place, to any depth."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())
    text = read(path)
    parts = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise CellModelError(f"unreadable include in {path}: {line!r}")
            target = Path(words[1].strip("\"'"))
            parts.append(included_text(target if target.is_absolute() else path.parent / target, seen))
        elif words and words[0].lower() == ".lib" and len(words) > 2:
            raise CellModelError(f"{path} calls a library section ({line.strip()}), which is not followed")
        else:
            parts.append(line)
    return "\n".join(parts)


def subcircuits(text):
    """{name: (header words, [body line])} of every .subckt in a text, continuations joined."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CellModelError(f"subcircuit {words[1]} opens inside {current[0]}")
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise CellModelError("a .ends closes no subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise CellModelError(f"subcircuit {current[0]} is not closed")
    return found


def substitute(expression, values):
    """An expression with every name in values replaced by its text in parentheses."""
    pieces = []
    for number, name, other in EXPRESSION_TOKEN.findall(expression):
        if name and name in values:
            pieces.append(f"({values[name]})")
        else:
            pieces.append(number or name or other)
    return "".join(pieces)


def bare(value):
    """An assignment's value as expression text."""
    if value.startswith("{") and value.endswith("}"):
        return value[1:-1]
    if value.startswith("'") and value.endswith("'"):
        return value[1:-1]
    return value


class Device:
    """A kit device subcircuit of one MOSFET with its binned model cards, and its instances by size."""

    def __init__(self, name, header, body):
        self.name = name
        self.ports = [word for word in header if "=" not in word]
        if len(self.ports) != 4:
            raise CellModelError(f"{name} has ports {self.ports}, not d g s b")
        self.defaults = [(key, bare(value)) for key, value in ASSIGNMENT.findall(" ".join(header))]
        self.transistor = None
        self.cards = []
        for line in body:
            keyword = line.split()[0].lower()
            if keyword == ".param":
                self.defaults += [(key, bare(value)) for key, value in ASSIGNMENT.findall(line[len(".param"):])]
            elif keyword == ".model":
                words = line.split()
                self.cards.append((words[1], words[2], ASSIGNMENT.findall(" ".join(words[3:]))))
            elif keyword[0] == "m" and self.transistor is None:
                words = line.split()
                self.transistor = (words[1:5], words[5], ASSIGNMENT.findall(" ".join(words[6:])))
            else:
                raise CellModelError(f"{name} holds {line[:40]!r}, which only its own subcircuit can take")
        if self.transistor is None or not self.cards:
            raise CellModelError(f"{name} holds no transistor or no model card")
        base = self.transistor[1]
        for card, _, _ in self.cards:
            if card != base and not card.startswith(base + "."):
                raise CellModelError(f"{name}'s card {card} is not a bin of {base}")
        self.sizes = {}

    def values(self, given):
        """Local parameter texts with the instance's values in place, nested names resolved."""
        unknown = set(given) - {key for key, _ in self.defaults}
        if unknown:
            raise CellModelError(f"{self.name} takes no parameter {', '.join(sorted(unknown))}")
        values = {}
        for key, text in self.defaults:
            values[key] = repr(given[key]) if key in given else substitute(text, values)
        return values

    def model_name(self, given):
        """The shared model of an instance size, created on first use."""
        key = tuple(sorted(given.items()))
        if key not in self.sizes:
            size = "_".join(f"{name}{value:.6g}" for name, value in key).replace(".", "p").replace("-", "m")
            self.sizes[key] = f"{self.name}__{size}"
        return self.sizes[key]

    def instance(self, label, nodes, given):
        """An M line of the kit's transistor at the given size, on that size's own cards."""
        values = self.values(given)
        _, _, assignments = self.transistor
        words = [f"m{label}", *nodes, self.model_name(given)]
        words += [f"{key}={{{substitute(bare(value), values)}}}" for key, value in assignments]
        return " ".join(words)

    def model_cards(self):
        """Every card of every size used, renamed for that size, as text."""
        lines = []
        base = self.transistor[1]
        for key, name in self.sizes.items():
            values = self.values(dict(key))
            lines.append(f"* {self.name} at {', '.join(f'{k}={v:g}' for k, v in key)}")
            for card, kind, assignments in self.cards:
                renamed = name + card[len(base):]
                texts = []
                for parameter, value in assignments:
                    texts.append(f"{parameter}={{{substitute(bare(value), values)}}}" if value[0] in "{'"
                                 else f"{parameter}={value}")
                lines.append(f".model {renamed} {kind} " + " ".join(texts))
        return lines


def mismatch_off(header_text):
    """True when the header turns the kit's per-instance mismatch off."""
    match = re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)", header_text)
    return bool(match) and spice_number(match.group(1)) == 0


def shared_library(header_path, cell_library_path, cells):
    """Deck text defining the given kit cells over model cards shared by every instance of a size.

    Each instance of a kit device subcircuit copies all of its binned model cards, so a deck of a few
    thousand transistors spends minutes on setup and the transient walks every copy at each point.
    Here each device size gets its own copy of the cards, with its width and length put into their
    expressions, and the cells name those cards from plain M lines. The kit's mismatch draws once per
    instance, which shared cards cannot, so the header must turn it off."""
    header_text, library_text = (read(path) for path in (header_path, cell_library_path))
    if not mismatch_off(header_text):
        raise CellModelError("the header does not set MC_MM_SWITCH=0; shared model cards hold no mismatch")
    kit = subcircuits(included_text(header_path))
    library = subcircuits(library_text)
    devices = {}
    written, pending, lines = set(), list(cells), []
    while pending:
        cell = pending.pop()
        if cell in written:
            continue
        if cell not in library:
            raise CellModelError(f"cell {cell} is not in {cell_library_path}")
        written.add(cell)
        header, body = library[cell]
        cell_lines = [".subckt " + " ".join([cell, *header])]
        for line in body:
            words = line.split()
            if words[0][0].lower() != "x":
                cell_lines.append(line)
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            target = nodes.pop()
            if target in library:
                pending.append(target)
                cell_lines.append(line)
            elif target.startswith(DEVICE_PREFIX) and target in kit and len(nodes) == 4:
                if target not in devices:
                    devices[target] = Device(target, *kit[target])
                given = {key: spice_number(bare(value)) for key, value in ASSIGNMENT.findall(line)}
                cell_lines.append(devices[target].instance(words[0], nodes, given))
            elif target.startswith(DEVICE_PREFIX) and target in kit:
                cell_lines.append(line)
            else:
                raise CellModelError(f"{cell} instantiates {target}, which neither the kit nor the library defines")
        cell_lines.append(f".ends {cell}")
        lines += cell_lines + [""]
    cards = [card for device in devices.values() for card in device.model_cards()]
    return "\n".join(cards + [""] + lines)


def main(argv):
    if len(argv) < 5:
        sys.exit("usage: python3 -m gavot.cell_models HEADER CELL_LIBRARY OUTPUT CELL...")
    header, library, output = argv[1:4]
    try:
        text = shared_library(header, library, argv[4:])
    except CellModelError as error:
        sys.exit(f"cell_models: {error}")
    Path(output).write_text(f"* The kit's cells over shared model cards, written by python3 -m gavot.cell_models\n{text}\n")
    print(f"cell_models: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
