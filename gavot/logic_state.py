"""Net values of the sequencer's gate-level netlist in OFF, from Icarus"""

import re
import subprocess
from pathlib import Path

from gavot import seq_cells

CLOCK = "clk"
RESET = "rst_n"
HALF_PERIOD_NS = 20
RESET_NS = 100
SETTLE_CYCLES = 40
WINDOW_CYCLES = 8
STOPPED_CYCLES = 10

# output levels in OFF, by port; a bus takes one level on every bit
OFF_LEVELS = {"bias_on": 0, "start_hold": 1, "inm_hold": 0, "grip": 0, "clamp": 1, "hold": 1, "ramp": 0}


class StateError(Exception):
    pass


def kit_models():
    return seq_cells.kit_verilog_models(StateError)


class Netlist:
    """A gate-level netlist with its nets: bits joined by assign statements are one net."""

    def __init__(self, text):
        try:
            self.module, self.ports, self.instances, aliases = seq_cells.parse_verilog(text)
        except seq_cells.NetlistError as error:
            raise StateError(str(error)) from None
        root = seq_cells.net_roots(aliases)
        bits = {bit for _, _, pins in self.instances for bit in pins.values() if bit}
        bits |= {bit for left, right in aliases for bit in (left, right)}
        bits |= set(self.port_bits())
        self.net = {bit: root(bit) for bit in bits}
        self.nets = sorted(set(self.net.values()), key=lambda bit: (bit[0], -1 if bit[1] is None else bit[1]))

    def port_bits(self, direction=None):
        """Port bits in declaration order, a bus from its most significant bit."""
        bits = []
        for name, kind, width in self.ports:
            if direction is None or kind == direction:
                bits += [(name, None)] if width is None else [(name, index) for index in reversed(range(width))]
        return bits


def reference(bit):
    """A hierarchical Verilog reference to a bit of the netlist under dut."""
    name, index = bit
    text = name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "
    return f"dut.{text}" + ("" if index is None else f"[{index}]")


def bench(netlist):
    """A testbench: reset, en low, clk at 25 MHz, then clk stopped low, printing every net."""
    inputs = [(name, width) for name, kind, width in netlist.ports if kind == "input"]
    outputs = [(name, width) for name, kind, width in netlist.ports if kind != "input"]
    for name in (CLOCK, RESET):
        if (name, None) not in inputs:
            raise StateError(f"module {netlist.module} has no input {name}")

    def declare(kind, name, width, value=""):
        return f"  {kind} {'' if width is None else f'[{width - 1}:0] '}{name}{value};"

    lines = ["`timescale 1ns / 1ps", "module gavot_state_bench;"]
    lines += [declare("reg", name, width, " = 0") for name, width in inputs]
    lines += [declare("wire", name, width) for name, width in outputs]
    lines += ["  reg running = 1;", "  reg counting = 0;",
              f"  {netlist.module} dut ({', '.join(f'.{name}({name})' for name, _, _ in netlist.ports)});",
              "",
              f"  always #{HALF_PERIOD_NS} if (running) {CLOCK} = !{CLOCK};"]
    for number, bit in enumerate(netlist.nets):
        lines += [f"  integer changes{number} = 0;",
                  f"  always @({reference(bit)}) if (counting) changes{number} = changes{number} + 1;"]
    lines += ["", "  initial begin", f"    #{RESET_NS} {RESET} = 1;",
              f"    #{2 * HALF_PERIOD_NS * SETTLE_CYCLES} counting = 1;",
              f"    #{2 * HALF_PERIOD_NS * WINDOW_CYCLES} counting = 0;"]
    lines += [f'    $display("running {number} %b %0d", {reference(bit)}, changes{number});'
              for number, bit in enumerate(netlist.nets)]
    lines += [f"    @(negedge {CLOCK}) running = 0;", f"    #{2 * HALF_PERIOD_NS * STOPPED_CYCLES};"]
    lines += [f'    $display("stopped {number} %b", {reference(bit)});' for number, bit in enumerate(netlist.nets)]
    lines += ['    $display("state bench done");', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def read_states(lines, netlist):
    """({net: value} with clk running, {net: toggle count} with clk running, {net: value} with clk stopped)."""
    running, changes, stopped = {}, {}, {}
    pattern = re.compile(r"(running|stopped) (\d+) (\S+)(?: (\d+))?")
    for line in lines:
        match = pattern.fullmatch(line.strip())
        if not match:
            continue
        case, number, value, count = match.groups()
        bit = netlist.nets[int(number)]
        if value not in ("0", "1"):
            raise StateError(f"net {seq_cells.spice_name(*bit)} is {value} in OFF with clk {case}")
        (running if case == "running" else stopped)[bit] = int(value)
        if case == "running":
            if count is None:
                raise StateError(f"no toggle count for net {seq_cells.spice_name(*bit)}")
            changes[bit] = int(count)
    for found, case in ((running, "running"), (stopped, "stopped")):
        missing = [seq_cells.spice_name(*bit) for bit in netlist.nets if bit not in found]
        if missing:
            raise StateError(f"{len(missing)} nets have no value with clk {case}, {missing[0]} first")
    if not any(line.strip() == "state bench done" for line in lines):
        raise StateError("the state bench did not finish")
    return running, changes, stopped


def check_off(netlist, values, case):
    """Fail unless every output sits at its OFF level."""
    for bit in netlist.port_bits("output"):
        name = bit[0]
        if name not in OFF_LEVELS:
            raise StateError(f"output {name} has no known OFF level")
        if values[netlist.net[bit]] != OFF_LEVELS[name]:
            raise StateError(f"output {seq_cells.spice_name(*bit)} is {values[netlist.net[bit]]} with clk {case}, "
                             f"not its OFF level {OFF_LEVELS[name]}")


def off_states(netlist_path, folder):
    """(netlist, running values, toggle counts, stopped values) of the logic in OFF."""
    netlist = Netlist(Path(netlist_path).read_text())
    folder = Path(folder)
    source = folder / "state_bench.v"
    source.write_text(bench(netlist))
    program = folder / "state_bench.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-s", "gavot_state_bench", "-o",
               str(program), str(source), str(netlist_path), *(str(path) for path in kit_models())]
    print("logic state: compiling the gate-level netlist with its testbench", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "state_bench.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StateError(f"iverilog failed on the state bench: {(done.stdout + done.stderr).strip()[:300]}")
    print("logic state: running reset, en low, clk running and stopped", flush=True)
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "state_bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StateError(f"vvp ended with status {done.returncode}")
    running, changes, stopped = read_states(done.stdout.splitlines(), netlist)
    check_off(netlist, running, "running")
    check_off(netlist, stopped, "stopped")
    return netlist, running, changes, stopped
