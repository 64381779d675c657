"""Icarus runs of the sequencer testbenches."""

import os
import re
import subprocess
import sys
from pathlib import Path

from gavot import seq_cells

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gavot_seq.sv"
BENCH_DIR = ROOT / "benches" / "sequencer"

# sources and top of each testbench, after the RTL and before the kit's cell models
BENCHES = {
    "bench": (["sequencer_model.sv", "sequencer_checks.sv", "sequencer_tb.sv"], "sequencer_tb"),
    "reset": (["sequencer_checks.sv", "reset_tb.sv"], "reset_tb"),
}

BENCH_RESULT = re.compile(r"sequencer bench result: (\d+) failed checks")
RESET_RESULT = re.compile(
    r"reset bench result: (\d+) unknown output bits, (\d+) wrong output bits, (\d+) restart misses, "
    r"(\d+) target misses, (\d+) assertion failures"
)


class BenchError(Exception):
    pass


def cell_models():
    """The kit's functional models, for the clock gate cell."""
    return seq_cells.kit_verilog_models(BenchError)


def read_result(lines, pattern):
    """The numbers of the one result line that matches pattern."""
    found = [pattern.fullmatch(line.strip()) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"expected one result line, found {len(found)}")
    return [int(value) for value in found[0].groups()]


def compile_bench(name, folder):
    sources, top = BENCHES[name]
    files = [RTL] + [BENCH_DIR / source for source in sources] + cell_models()
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    program = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", str(program)]
    done = subprocess.run(command + [str(path) for path in files], capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print(done.stdout + done.stderr, end="", flush=True)
        raise BenchError(f"iverilog failed on {top}")
    return program


def simulate(program, folder):
    """Run vvp, echoing its lines as they come, and return them."""
    lines = []
    with open(folder / f"{program.stem}.log", "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(program)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            print(line, end="", flush=True)
            lines.append(line)
        process.wait()
    if process.returncode != 0:
        raise BenchError(f"vvp ended with status {process.returncode}")
    return lines


def run(name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    print(f"sequencer: compiling the {name} testbench", flush=True)
    program = compile_bench(name, folder)
    print(f"sequencer: running {program.name}", flush=True)
    return simulate(program, folder)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit("usage: python3 -m gavot.sequencer bench|reset")
    name = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer" / name)
    try:
        lines = run(name, folder)

        if name == "bench":
            (failures,) = read_result(lines, BENCH_RESULT)
            print(f"failures = {failures}")
            return 0

        unknown, wrong, restarts, targets, assertions = read_result(lines, RESET_RESULT)
        print(f"unknown_outputs = {unknown}")
        print(f"wrong_outputs = {wrong}")
        if wrong or restarts or targets or assertions:
            print(
                f"sequencer: reset run failed ({wrong} wrong output bits, {restarts} restart misses, "
                f"{targets} target misses, {assertions} assertion failures)",
                flush=True,
            )
            return 1
        return 0
    except (BenchError, OSError) as error:
        print(f"sequencer: {error}", flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
