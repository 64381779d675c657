"""Parallel fingers of an extracted netlist merged into one device each."""

import sys
from pathlib import Path

FET_MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
GEOMETRY = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    """A line of the extracted netlist could not be read."""


def number(text):
    """A SPICE number with an optional scale suffix."""
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
    return float(lowered)


def parse_fet(line):
    """Terminals, model and parameters of one transistor line."""
    words = line.split()
    if len(words) < 6 or words[5] not in FET_MODELS:
        raise NetlistError(f"not a transistor line: {line.strip()}")
    params = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"unreadable parameter '{word}' in: {line.strip()}")
        try:
            params[name.lower()] = number(value)
        except ValueError as error:
            raise NetlistError(f"unreadable value '{word}' in: {line.strip()}") from error
    missing = [name for name in ("w", "l", *GEOMETRY) if name not in params]
    if missing:
        raise NetlistError(f"missing {', '.join(missing)} in: {line.strip()}")
    if set(params) - {"w", "l", *GEOMETRY}:
        raise NetlistError(f"unexpected parameters in: {line.strip()}")
    drain, gate, source, body = words[1:5]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "body": body,
            "model": words[5], "params": params}


def group_key(fet):
    return (fet["model"], fet["params"]["w"], fet["params"]["l"], fet["gate"], fet["body"],
            frozenset((fet["drain"], fet["source"])))


def merged_line(name, fets):
    """One device for a group of parallel fingers; m copies, with mult giving the mismatch of the whole area."""
    first = fets[0]
    totals = dict.fromkeys(GEOMETRY, 0.0)
    for fet in fets:
        params = fet["params"]

        # take drain and source geometry from the side that matches the first finger
        if fet["drain"] == first["drain"]:
            totals["ad"] += params["ad"]
            totals["pd"] += params["pd"]
            totals["as"] += params["as"]
            totals["ps"] += params["ps"]
        else:
            totals["ad"] += params["as"]
            totals["pd"] += params["ps"]
            totals["as"] += params["ad"]
            totals["ps"] += params["pd"]
    count = len(fets)
    geometry = " ".join(f"{key}={totals[key] / count:.6g}" for key in GEOMETRY)
    return (f"{name} {first['drain']} {first['gate']} {first['source']} {first['body']} {first['model']} "
            f"{geometry} w={first['params']['w']:.6g} l={first['params']['l']:.6g} m={count} mult={count}")


def merge(text):
    """The netlist with each group of parallel transistor fingers written as one device."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in a flat extraction")
    groups = {}
    order = []
    for line in lines:
        if line.split()[:1] and line.split()[0][0] in "Xx" and any(model in line for model in FET_MODELS):
            fet = parse_fet(line)
            key = group_key(fet)
            if key not in groups:
                groups[key] = []
                order.append(("group", key))
            groups[key].append(fet)
        else:
            order.append(("line", line))
    if not groups:
        raise NetlistError("no transistors found")

    written = ["* written by layout/merge_fingers.py from Magic's extraction; parallel fingers merged"]
    for index, (kind, item) in enumerate(order):
        if kind == "line":
            written.append(item)
        else:
            written.append(merged_line(f"XM{index}", groups[item]))
    return "\n".join(written) + "\n", sum(len(fets) for fets in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = (Path(arg) for arg in sys.argv[1:])
    try:
        text, fingers, devices = merge(source.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    target.write_text(text)
    print(f"merge_fingers: {fingers} transistor fingers written as {devices} devices in {target}")


if __name__ == "__main__":
    main()
