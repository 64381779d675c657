"""An ngspice session driven line by line through its pipe mode."""

import os
import re
import subprocess
import sys
from pathlib import Path

MARK = "__gavot_done__"
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|Unable to open|could not find a valid modelname|singular matrix|Undefined parameter",
                     re.I)
VALUE = re.compile(r"^\s*([\w()\[\].,+\-*/ ]+?)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    """ngspice reported an error, or stopped."""


class Session:
    """One ngspice process on one deck; the mismatch sample holds across alterparam and reset."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1, cwd=Path(deck).parent)
        self.command("echo loaded")

    def command(self, line):
        """Run one control line and return what ngspice printed."""
        self.log.write(f"> {line}\n")
        self.process.stdin.write(f"{line}\necho {MARK}\n")
        self.process.stdin.flush()
        printed = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                raise SimulationError(f"ngspice stopped during '{line}'")
            self.log.write(text)
            if text.strip() == MARK:
                break
            printed.append(text)
        failed = [text.strip() for text in printed if FAILURE.search(text)]
        if failed:
            raise SimulationError(f"'{line}': {failed[0]}")
        return printed

    def value(self, expression):
        """The real value of an expression of the last analysis."""
        for text in self.command(f"print {expression}"):
            match = VALUE.match(text.replace("ngspice", ""))
            if match:
                return float(match[2])
        raise SimulationError(f"ngspice printed no value for {expression}")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        finally:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


ROOT = Path(__file__).resolve().parent.parent
LOGIC_NETLIST = ROOT / "build" / "cosim" / "gavot_seq_gates.v"
LOGIC_PROGRAM = ROOT / "build" / "cosim" / "gavot_seq.vvp"


def logic_lines(folder):
    """Deck lines that define gavot_sequencer with the logic in d_cosim, linked into the run folder."""
    if not LOGIC_PROGRAM.is_file():
        raise SimulationError(f"{LOGIC_PROGRAM} is missing; run make cosim")
    return [f".include {ROOT}/circuits/shift.sp", f".include {ROOT}/circuits/seq.sp", cosim_model(folder, LOGIC_PROGRAM)]


def cosim_model(folder, program):
    """The d_cosim model seq_logic of a compiled netlist, through its link in the run folder."""
    return f'.model seq_logic d_cosim simulation="ivlng" sim_args=["./{logic_link(folder, program)}"]'


def logic_link(folder, program):
    """A link to the logic's compiled netlist in the run folder, named in lower case.

    ngspice lowers the case of a model's sim_args, so a path with capitals (a temporary folder, say)
    would not open; the deck names the link relative to its own folder instead."""
    link = Path(folder) / "seq_logic.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(Path(program).resolve())
    return link.name


def environment(name, tool):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{tool}: {name} is not set; run this through signoff")
    return value


def report(tool, procedure, errors):
    """Run a bench procedure in signoff's run folder and print its figures, or stop on a failed run."""
    folder = environment("SIGNOFF_DIR", tool)
    try:
        found = procedure(folder)
    except errors as error:
        sys.exit(f"{tool}: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
