"""Run a bench deck with its blocks replaced by ideal stand-ins, and read the figures it prints."""

import re
import shutil
import subprocess


def splice(lines, circuit, skipped):
    """Lines outside subcircuits that skipped(word, kept) leaves, with circuit put ahead of .control."""
    kept = []
    inside = False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        if not inside and not skipped(word, kept):
            kept.append(line)
        if word == ".ends":
            inside = False
    control = next(index for index, line in enumerate(kept) if line.startswith(".control"))
    return kept[:control] + [circuit] + kept[control:]


def run(folder, name, text, figures):
    """Run the deck in ngspice and return {figure: value or None} and its output; a figure not printed fails."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = folder / name
    deck.write_text(text)
    print(f"running ngspice on {deck.name}")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    found = {}
    for figure in figures:
        match = re.search(rf"^{figure} = (\S*)\s*$", output, re.MULTILINE)
        assert match, f"{figure} not printed\n{output[-3000:]}"
        try:
            found[figure] = float(match.group(1))
        except ValueError:
            found[figure] = None
    return found, output
