"""The sequencer's netlist over the kit's transistor cells against Icarus"""

import re
import subprocess
import sys
from pathlib import Path

from gavot import cell_models, cpu_time, logic_current, ngspice
from gavot.seq_cells import NetlistError, continued, parse_verilog, port_names, translate

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ngspice.LOGIC_NETLIST

# bench timing: clk at 20 MHz, en raised at 1 us and lowered once the outputs have held for 40 cycles
CLOCK_PERIOD_NS = 50
RESET_NS = 100
EN_RISE_NS = 1000
QUIET_CYCLES = 40
LIMIT_CYCLES = 2000
STOPPED_LEAD_CYCLES = 4
WINDOW_NS = 500
MAX_STEP_NS = 5
LOAD = "5f"


def icarus_bench(declared):
    """A testbench that raises every input but clk and rst_n at EN_RISE_NS, lowers them once the outputs
    have held for QUIET_CYCLES, and prints every output change in ns."""
    inputs = [name for name, kind, _ in declared if kind == "input"]
    raised = [name for name in inputs if name not in ("clk", "rst_n")]
    outputs = [(name, width) for name, kind, width in declared if kind == "output"]
    bits = [(name, index) for name, width in outputs for index in ([None] if width is None else reversed(range(width)))]
    half = CLOCK_PERIOD_NS // 2
    lines = ["`timescale 1ns / 1ps", "module seq_cells_bench;"]
    lines += [f"  reg {name} = 0;" for name in inputs]
    lines += [f"  wire {'' if width is None else f'[{width - 1}:0] '}{name};" for name, width in outputs]
    lines += [f"  wire [{len(bits) - 1}:0] outputs = {{{', '.join(name for name, _ in outputs)}}};",
              f"  reg [{len(bits) - 1}:0] last = 0;", "  integer quiet = 0;",
              f"  gavot_seq dut ({', '.join(f'.{name}({name})' for name, _, _ in declared)});", "",
              f"  initial begin #{half}; forever begin clk = 1; #{half}; clk = 0; #{half}; end end",
              "  always @(posedge clk) begin quiet = outputs === last ? quiet + 1 : 0; last = outputs; end"]
    for number, (name, index) in enumerate(bits):
        reference = name if index is None else f"{name}[{index}]"
        lines.append(f'  always @({reference}) $display("change %0.3f {number} %b", $realtime, {reference});')
    lines += ["", "  initial begin", f"    #{RESET_NS} rst_n = 1;", f"    #{EN_RISE_NS - RESET_NS};",
              *[f"    {name} = 1;" for name in raised],
              '    quiet = 0;', '    $display("en rise %0.3f", $realtime);',
              f"    #{2 * CLOCK_PERIOD_NS}; wait (quiet >= {QUIET_CYCLES}); @(negedge clk);",
              *[f"    {name} = 0;" for name in raised],
              '    quiet = 0;', '    $display("en fall %0.3f", $realtime);',
              f"    #{2 * CLOCK_PERIOD_NS}; wait (quiet >= {QUIET_CYCLES}); @(negedge clk);",
              '    $display("done %0.3f", $realtime);', "    $finish;", "  end", "",
              f'  initial begin #{LIMIT_CYCLES * CLOCK_PERIOD_NS}; $display("timeout"); $finish; end',
              "endmodule", ""]
    return "\n".join(lines), bits


def read_changes(lines, count):
    """(en rise, en fall, done, [(time, output number)]) from the testbench's lines, times in ns."""
    marks, changes = {}, []
    for line in lines:
        words = line.split()
        if words[:1] == ["change"] and len(words) == 4:
            if words[3] not in ("0", "1") and float(words[1]) > RESET_NS:
                raise NetlistError(f"output {words[2]} went to {words[3]} at {words[1]} ns")
            changes.append((float(words[1]), int(words[2])))
        elif words[:2] in (["en", "rise"], ["en", "fall"]) and len(words) == 3:
            marks[words[1]] = float(words[2])
        elif words[:1] == ["done"] and len(words) == 2:
            marks["done"] = float(words[1])
        elif words[:1] == ["timeout"]:
            raise NetlistError(f"the outputs did not settle within {LIMIT_CYCLES} cycles")
    if set(marks) != {"rise", "fall", "done"}:
        raise NetlistError(f"the testbench printed {sorted(marks)} of en rise, en fall and done")
    if any(not 0 <= number < count for _, number in changes):
        raise NetlistError("the testbench names an output it does not have")
    return marks["rise"], marks["fall"], marks["done"], changes


def events(rise, fall, done, changes):
    """{event: (output number, crossing count from its en edge, time in ns)} of the first and last output
    change after each en edge."""
    found = {}
    for edge, start, stop in (("on", rise, fall), ("off", fall, done)):
        inside = sorted((time, number) for time, number in changes if start < time <= stop)
        if not inside:
            raise NetlistError(f"no output changed after en {('rose', 'fell')[edge == 'off']}")
        for name, (time, number) in (("first", inside[0]), ("last", inside[-1])):
            crossings = sum(1 for other, which in inside if which == number and other <= time)
            found[f"{edge}_{name}"] = (number, crossings, time)
    return found


def deck(ports, outputs, header, subcircuit, rise, fall, done, found):
    """The transistor-level deck: the same en edges, clk stopped after OFF, the same events measured."""
    stop_clock = done + STOPPED_LEAD_CYCLES * CLOCK_PERIOD_NS
    pulses = int((stop_clock - CLOCK_PERIOD_NS / 2) // CLOCK_PERIOD_NS) + 1
    on_window = (found["on_last"][2] + QUIET_CYCLES * CLOCK_PERIOD_NS / 4, fall - CLOCK_PERIOD_NS)
    stopped_window = (stop_clock + 200, stop_clock + 200 + WINDOW_NS)
    windows = {"off_running": (rise - WINDOW_NS - 50, rise - 50), "on_running": on_window,
               "off_stopped": stopped_window}
    inputs = [port for port in ports[:-2] if port not in outputs]
    raised = [port for port in inputs if port not in ("clk", "rst_n")]
    lines = [
        "Gavot sequencer logic over the kit's transistor-level cells",
        f".include {header}", f".include {subcircuit}", "",
        "vcc vccd 0 {vccd}",
        f"vclk clk_s 0 pulse(0 1.8 {CLOCK_PERIOD_NS / 2:g}n 1n 1n {CLOCK_PERIOD_NS / 2 - 1:g}n {CLOCK_PERIOD_NS}n {pulses})",
        "rclk clk_s clk 50",
        f"vrst rst_s 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 1}n {{vccd}})", "rrst rst_s rst_n 50",
        f"ven en_s 0 pwl(0 0 {rise:g}n 0 {rise + 2:g}n {{vccd}} {fall:g}n {{vccd}} {fall + 2:g}n 0)",
        *[f"r{port} en_s {port} 1k" for port in raised],
        continued("xlogic", ports[:-1] + ["0", "gavot_seq_logic"]),
        *[f"cl_{port} {port} 0 {LOAD}" for port in outputs],
        "", ".control", "set num_threads=1",
        continued("save", ["v(vccd)", "i(vcc)", f"v({raised[0]})"]
                  + sorted({f"v({outputs[number]})" for number, _, _ in found.values()})),
        f"tran 0.1n {stopped_window[1]:g}n 0 {MAX_STEP_NS}n",
        "rusage time",
        "let vccd_half = v(vccd)[0]/2", "set vccd_half = $&vccd_half",
    ]
    lines += [f"meas tran t_en_rise when v({raised[0]})=$vccd_half rise=1 from={rise - 50:g}n",
              f"meas tran t_en_fall when v({raised[0]})=$vccd_half fall=1 from={fall - 50:g}n"]
    for name, (number, crossings, _) in found.items():
        edge = "t_en_rise" if name.startswith("on") else "t_en_fall"
        lines += [f"meas tran t_{name} when v({outputs[number]})=$vccd_half cross={crossings} from=$&{edge}",
                  f"let {name}_cycles = 1e9*(t_{name} - {edge})/{CLOCK_PERIOD_NS}",
                  f'echo "{name}_cycles = $&{name}_cycles"']
    for name, (start, end) in windows.items():
        lines += [f"meas tran i_{name} avg i(vcc) from={start:g}n to={end:g}n",
                  f"let {name}_vccd_na = -1e9*i_{name}", f'echo "{name}_vccd_na = $&{name}_vccd_na"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figures(output):
    """{figure: value} from the deck's output, each of them printed once as a number."""
    names = [f"{edge}_{which}_cycles" for edge in ("on", "off") for which in ("first", "last")]
    names += ["off_running_vccd_na", "on_running_vccd_na", "off_stopped_vccd_na"]
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S*)\s*$", output, re.M)
        if len(values) != 1:
            raise NetlistError(f"the deck printed {name} {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise NetlistError(f"the deck printed {name} as {values[0]!r}") from None
    return found


def run(folder):
    """The netlist over the kit's cells at the corner, against the same netlist in Icarus."""
    folder = Path(folder)
    header = ngspice.environment("SIGNOFF_HEADER", "seq_cells")
    if not NETLIST.is_file():
        raise NetlistError(f"{NETLIST} is missing; run make cosim")
    text = NETLIST.read_text()
    module, declared, instances, _ = parse_verilog(text)
    verilog, spice = logic_current.kit_paths()

    # order in Icarus
    source, bits = icarus_bench(declared)
    (folder / "seq_cells_bench.v").write_text(source)
    program = folder / "seq_cells_bench.vvp"
    print("seq_cells: running the gate-level netlist in Icarus", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-s", "seq_cells_bench", "-o",
                           str(program), str(folder / "seq_cells_bench.v"), str(NETLIST), str(verilog.parent / "primitives.v"),
                           str(verilog)], capture_output=True, text=True)
    if done.returncode != 0:
        raise NetlistError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "seq_cells_bench.log").write_text(done.stdout + done.stderr)
    rise, fall, finished, changes = read_changes(done.stdout.splitlines(), len(bits))
    found = events(rise, fall, finished, changes)

    # the same order over the kit's cells
    names = port_names(declared)
    outputs = [names[bit] for bit in bits]
    library = folder / "seq_cells_cells.spice"
    library.write_text(cell_models.shared_library(header, spice, sorted({cell for cell, _, _ in instances})))
    subcircuit, ports = translate(text, spice.read_text(), library)
    (folder / "gavot_seq_logic.sp").write_text(subcircuit)
    (folder / "seq_cells.sp").write_text(deck(ports, outputs, header, folder / "gavot_seq_logic.sp",
                                              rise, fall, finished, found))
    print(f"seq_cells: {len(instances)} cells on transistors, en at {rise:g} and {fall:g} ns, OFF at {finished:g} ns",
          flush=True)
    done = subprocess.run(["ngspice", "-b", "seq_cells.sp"], capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0:
        raise NetlistError(f"ngspice ended with status {done.returncode}")
    result = figures(output)
    for name, (_, _, time) in found.items():
        start = rise if name.startswith("on") else fall
        result[f"{name}_icarus_cycles"] = (time - start) / CLOCK_PERIOD_NS
    result["order_error_cycles"] = max(abs(result[f"{name}_cycles"] - result[f"{name}_icarus_cycles"])
                                       for name in found)
    try:
        result["cpu_minutes"] = cpu_time.cpu_minutes(output)
    except cpu_time.LogError as error:
        raise NetlistError(str(error)) from None
    return result


def main(argv):
    if len(argv) == 2 and argv[1] == "run":
        errors = (NetlistError, cell_models.CellModelError, logic_current.CurrentError, OSError)
        ngspice.report("seq_cells", run, errors)
        return 0
    sys.exit("usage: python3 -m gavot.seq_cells_bench run")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
