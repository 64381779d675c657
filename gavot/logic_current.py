"""The sequencer logic's own vccd current in OFF, from the kit's transistor-level cells"""

import os
import re
from pathlib import Path

from gavot import cell_models, logic_state, seq_cells
from gavot.ngspice import Session, SimulationError

POWER_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "0", "VNB": "0"}

# static run: each state loaded by a few short phases, then held until the stacked nodes settle
PHASE_NS = 5
EDGE_NS = 0.5
STATIC_STOP_US = 1000
SETTLED_SHARE = 0.02

# clocked run: clk at 25 MHz with 1 ns edges through 50 Ohm, averaged after two cycles
CLOCK_PERIOD_NS = 40
CLOCK_EDGE_NS = 1
CLOCK_RESISTANCE = 50
CLOCK_CYCLES = 6
WARM_CYCLES = 2

# an output counts as at its level within this share of vccd
LEVEL_SHARE = 0.1


class CurrentError(Exception):
    pass


def kit_paths():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    return folder / "verilog" / "sky130_fd_sc_hd.v", folder / "spice" / "sky130_fd_sc_hd.spice"


def cell_pins(verilog_text, used):
    """{cell: (inputs, outputs, sequential)} of the used cells from the kit's Verilog, power pins left out.

    A cell is sequential when a model of it holds one of the kit's flop or latch primitives."""
    cells = {}
    modules = re.findall(r"^module\s+(\w+)\s*\(.*?\);(.*?)^endmodule", verilog_text, re.S | re.M)
    for name, body in modules:
        if name not in used:
            continue
        inputs, outputs = [], []
        for kind, names in re.findall(r"^\s*(input|output)\s+([^;]+);", body, re.M):
            for pin in (word.strip() for word in names.split(",")):
                if pin and pin not in POWER_PINS:
                    (inputs if kind == "input" else outputs).append(pin)
        sequential = bool(re.search(r"udp_(dff|dlatch)", body))
        if name in cells:
            known = cells[name]
            if (set(known[0]), set(known[1])) != (set(inputs), set(outputs)):
                raise CurrentError(f"the kit's models of {name} disagree on its pins")
            sequential = sequential or known[2]
        cells[name] = (inputs, outputs, sequential)
    return cells


def stored(cell, values):
    """The state a flop or latch holds, from its pins' values."""
    if "GCLK" in values:
        return values["GATE"] if values["CLK"] == 0 else values["GCLK"]
    if "Q" in values:
        return values["Q"]
    if "Q_N" in values:
        return 1 - values["Q_N"]
    raise CurrentError(f"{cell} has no connected output that shows its state")


def walk(cell, inputs, values, sequential):
    """Input levels phase by phase that load the cell's state, ending at its OFF values."""
    final = {pin: values[pin] for pin in inputs}
    if not sequential:
        return [final]
    extra = set(inputs) - {"CLK", "CLK_N", "GATE", "GATE_N", "D", "RESET_B", "SET_B"}
    if extra:
        raise CurrentError(f"no way to load the state of {cell}, which has pins {', '.join(sorted(extra))}")
    state = stored(cell, values)
    released = dict(final, **{pin: 1 for pin in ("RESET_B", "SET_B") if pin in final})
    if "GCLK" in values:
        return [dict(final, CLK=0, GATE=state), dict(final, GATE=state), final]
    clocks = [pin for pin in ("CLK", "CLK_N") if pin in final]
    enables = [pin for pin in ("GATE", "GATE_N") if pin in final]
    if len(clocks) + len(enables) != 1 or "D" not in final:
        raise CurrentError(f"no way to load the state of {cell} with inputs {', '.join(inputs)}")
    if clocks:
        pin = clocks[0]
        idle, active = (0, 1) if pin == "CLK" else (1, 0)
        return [dict(released, D=state, **{pin: idle}), dict(released, D=state, **{pin: active}),
                dict(released, D=state, **{pin: final[pin]}), final]
    pin = enables[0]
    active = 1 if pin == "GATE" else 0
    return [dict(released, D=state, **{pin: active}), dict(released, D=state, **{pin: final[pin]}), final]


def pwl(levels, vccd):
    """A source that takes each level in turn, PHASE_NS apart."""
    if len(set(levels)) == 1:
        return f"dc {levels[0] * vccd:g}"
    points = [f"0 {levels[0] * vccd:g}"]
    for phase in range(1, len(levels)):
        start = phase * PHASE_NS
        points += [f"{start:g}n {levels[phase - 1] * vccd:g}", f"{start + EDGE_NS:g}n {levels[phase] * vccd:g}"]
    return f"pwl({' '.join(points)})"


class Logic:
    """The netlist's cell instances with their pin values in OFF, and the kit's views of their cells."""

    def __init__(self, netlist, verilog_text, library_text):
        self.netlist = netlist
        self.pins = cell_pins(verilog_text, {cell for cell, _, _ in netlist.instances})
        self.spice_ports = seq_cells.cell_ports(library_text)
        for cell, instance, _ in netlist.instances:
            if cell not in self.pins:
                raise CurrentError(f"cell {cell} of {instance} has no Verilog model in the kit")
            if cell not in self.spice_ports:
                raise CurrentError(f"cell {cell} of {instance} has no SPICE subcircuit in the kit")

    def instance_values(self, pins, values, instance, cell):
        """{pin: 0 or 1} of an instance's connected pins."""
        inputs, outputs, _ = self.pins[cell]
        found = {}
        for pin in inputs + outputs:
            bit = pins.get(pin)
            if bit is None:
                if pin in inputs:
                    raise CurrentError(f"input {pin} of {instance} ({cell}) is not connected")
                continue
            net = self.netlist.net[bit]
            if net not in values:
                raise CurrentError(f"net {seq_cells.spice_name(*net)} of {instance} has no value in OFF")
            found[pin] = values[net]
        return found

    def states(self, values, skipped=()):
        """{(cell, ((pin, value), ...)): instance count} over the instances not skipped."""
        counts = {}
        for cell, instance, pins in self.netlist.instances:
            if instance in skipped:
                continue
            key = (cell, tuple(sorted(self.instance_values(pins, values, instance, cell).items())))
            counts[key] = counts.get(key, 0) + 1
        return counts

    def clocked(self, changes):
        """Instances with an input that toggles in OFF while clk runs."""
        toggling = {net for net, count in changes.items() if count}
        found = set()
        for cell, instance, pins in self.netlist.instances:
            inputs = self.pins[cell][0]
            if any(pins.get(pin) and self.netlist.net[pins[pin]] in toggling for pin in inputs):
                found.add(instance)
        return found


def static_deck(logic, counts, header, library, vccd):
    """A deck with one instance of each distinct state, each on a supply of its own."""
    lines = ["Gavot logic in OFF, static", f".include {header}", f".include {library}", ""]
    measures = []
    for number, ((cell, pins), _) in enumerate(sorted(counts.items())):
        values = dict(pins)
        inputs, outputs, sequential = logic.pins[cell]
        phases = walk(cell, inputs, values, sequential)
        supply = f"supply{number}"
        nodes = []
        for port in logic.spice_ports[cell]:
            if port in POWER_PINS:
                nodes.append(supply if POWER_PINS[port] == "supply" else "0")
            else:
                nodes.append(f"s{number}_{port}")
        lines += [f"* {cell}, {' '.join(f'{pin}={value}' for pin, value in pins)}",
                  f"vsupply{number} {supply} 0 dc {vccd:g}",
                  f"x{number} {' '.join(nodes)} {cell}"]
        sources = []
        for pin in inputs:
            lines.append(f"vin{number}_{pin} s{number}_{pin} 0 {pwl([phase[pin] for phase in phases], vccd)}")
            if values[pin]:
                sources.append(f"vin{number}_{pin}")
        expected = {pin: values[pin] for pin in outputs if pin in values}
        measures.append((cell, pins, [f"vsupply{number}"] + sources, {f"s{number}_{pin}": level for pin, level in expected.items()}))
    lines += [".end", ""]
    return "\n".join(lines), measures


def average(session, name, expression, start, stop):
    session.command(f"meas tran {name} avg {expression} from={start:g} to={stop:g}")
    return session.value(name)


def static_current(logic, counts, folder, header, library, vccd, label):
    """The summed vccd current of the counted states, in A."""
    text, measures = static_deck(logic, counts, header, library, vccd)
    deck = Path(folder) / f"logic_static_{label}.sp"
    deck.write_text(text)
    stop = STATIC_STOP_US * 1e-6
    late, early = (0.9 * stop, stop), (0.4 * stop, 0.5 * stop)
    print(f"logic current: {len(counts)} distinct cell states of {sum(counts.values())} instances, clk {label}",
          flush=True)
    with Session(deck, Path(folder) / f"logic_static_{label}.log") as session:
        session.command("set num_threads=1")
        session.command("option method=gear")
        session.command(f"tran {EDGE_NS / 5:g}n {STATIC_STOP_US:g}u 0 {STATIC_STOP_US / 50:g}u")

        # sum each state's supply and the inputs it holds high, late and halfway through the hold
        totals = {"late": 0.0, "early": 0.0}
        for number, ((cell, pins), count) in enumerate(sorted(counts.items())):
            _, _, sources, expected = measures[number]
            for window, (start, end) in (("late", late), ("early", early)):
                drawn = sum(-average(session, f"i{number}_{index}_{window}", f"i({source})", start, end)
                            for index, source in enumerate(sources))
                totals[window] += count * drawn

            # check that the outputs sit where Icarus has them
            for node, level in expected.items():
                seen = average(session, f"v{number}_{node}", f"v({node})", *late)
                if abs(seen - level * vccd) > LEVEL_SHARE * vccd:
                    raise CurrentError(f"{cell} with {dict(pins)} holds {node.split('_', 1)[1]} at {seen:.3g} V "
                                       f"instead of {level * vccd:g} V")
    if totals["late"] <= 0:
        raise CurrentError(f"the static current with clk {label} is {totals['late']:.3g} A, not a drawn current")
    if abs(totals["late"] - totals["early"]) > SETTLED_SHARE * totals["late"]:
        raise CurrentError(f"the static current with clk {label} moved from {totals['early']:.4g} to "
                           f"{totals['late']:.4g} A, so it has not settled")
    return totals["late"]


def clocked_deck(logic, instances, values, changes, header, library, vccd):
    """The clocked instances as connected in the netlist, the other nets held at their OFF values."""
    netlist = logic.netlist
    driven, read = {}, set()
    for cell, instance, pins in netlist.instances:
        if instance not in instances:
            continue
        inputs, outputs, _ = logic.pins[cell]
        for pin, bit in pins.items():
            if bit is None:
                continue
            net = netlist.net[bit]
            if pin in outputs:
                driven[net] = instance
            else:
                read.add(net)
    toggling = {net for net, count in changes.items() if count}
    clock = netlist.net[(logic_state.CLOCK, None)]
    lines = ["Gavot logic in OFF, clocked", f".include {header}", f".include {library}", "",
             f"vclocked supply 0 dc {vccd:g}"]
    held, swinging, steady = [], [], {}
    for net in sorted(read - set(driven), key=str):
        node = "n_" + seq_cells.spice_name(*net)
        if net == clock:
            period, edge = CLOCK_PERIOD_NS, CLOCK_EDGE_NS
            lines += [f"vclk clk_source 0 pulse(0 {vccd:g} {period / 4:g}n {edge:g}n {edge:g}n "
                      f"{period / 2 - edge:g}n {period:g}n)", f"rclk clk_source {node} {CLOCK_RESISTANCE}"]
        elif net in toggling:
            raise CurrentError(f"net {seq_cells.spice_name(*net)} toggles in OFF, but neither clk nor a "
                               "clocked cell drives it")
        else:
            lines.append(f"vheld_{node} {node} 0 dc {values[net] * vccd:g}")
            if values[net]:
                held.append(f"vheld_{node}")
    for net in sorted(driven, key=str):
        node = "n_" + seq_cells.spice_name(*net)
        if net in toggling:
            swinging.append(node)
        else:
            steady[node] = values[net]
    for cell, instance, pins in netlist.instances:
        if instance not in instances:
            continue
        nodes = []
        for port in logic.spice_ports[cell]:
            if port in POWER_PINS:
                nodes.append("supply" if POWER_PINS[port] == "supply" else "0")
            elif pins.get(port):
                nodes.append("n_" + seq_cells.spice_name(*netlist.net[pins[port]]))
            else:
                nodes.append(f"open_{seq_cells.spice_name(instance, None)}_{port}")
        lines.append(f"x{seq_cells.spice_name(instance, None)} {' '.join(nodes)} {cell}")
    lines += [".end", ""]
    return "\n".join(lines), held, swinging, steady


def clocked_current(logic, instances, values, changes, folder, header, library, vccd):
    """The average vccd current of the clocked instances, in A."""
    text, held, swinging, steady = clocked_deck(logic, instances, values, changes, header, library, vccd)
    deck = Path(folder) / "logic_clocked.sp"
    deck.write_text(text)
    start, stop = WARM_CYCLES * CLOCK_PERIOD_NS * 1e-9, CLOCK_CYCLES * CLOCK_PERIOD_NS * 1e-9
    print(f"logic current: {len(instances)} clocked cells over {CLOCK_CYCLES} cycles at "
          f"{1e3 / CLOCK_PERIOD_NS:g} MHz", flush=True)
    with Session(deck, Path(folder) / "logic_clocked.log") as session:
        session.command("set num_threads=1")
        session.command("option method=gear")
        session.command(f"tran 0.02n {stop * 1e9:g}n 0 0.1n")

        # average the supply and the inputs held high, then check every output's swing
        drawn = -average(session, "iclocked", "i(vclocked)", start, stop)
        drawn += sum(-average(session, f"iheld{index}", f"i({source})", start, stop) for index, source in enumerate(held))
        for node, level in steady.items():
            session.command(f"meas tran top_{node} max v({node}) from={start:g} to={stop:g}")
            session.command(f"meas tran bottom_{node} min v({node}) from={start:g} to={stop:g}")
            for name in (f"top_{node}", f"bottom_{node}"):
                if abs(session.value(name) - level * vccd) > LEVEL_SHARE * vccd:
                    raise CurrentError(f"{node[2:]} leaves its OFF level {level} while clk runs")
        for node in swinging:
            session.command(f"meas tran top_{node} max v({node}) from={start:g} to={stop:g}")
            session.command(f"meas tran bottom_{node} min v({node}) from={start:g} to={stop:g}")
            if session.value(f"top_{node}") < (1 - LEVEL_SHARE) * vccd or session.value(f"bottom_{node}") > LEVEL_SHARE * vccd:
                raise CurrentError(f"{node[2:]} toggles in Icarus but not on the transistors")
    if drawn <= 0:
        raise CurrentError(f"the clocked cells draw {drawn:.3g} A, not a drawn current")
    return drawn


def logic_current(netlist_path, folder, header, vccd):
    """{'running': A, 'stopped': A, 'clocked': A} drawn from vccd by the logic in OFF."""
    folder = Path(folder)
    verilog, spice = kit_paths()
    for path in (verilog, spice):
        if not path.is_file():
            raise CurrentError(f"the kit's {path} is missing")

    # take every net's value in OFF from Icarus
    netlist, running, changes, stopped = logic_state.off_states(netlist_path, folder)
    logic = Logic(netlist, verilog.read_text(), spice.read_text())
    if not changes[netlist.net[(logic_state.CLOCK, None)]]:
        raise CurrentError("clk did not toggle in the state bench")

    # write the netlist's cells over shared model cards
    library = folder / "logic_cells.spice"
    cells = sorted({cell for cell, _, _ in netlist.instances})
    print(f"logic current: {len(cells)} kinds of cell over shared model cards", flush=True)
    library.write_text(cell_models.shared_library(header, spice, cells))


    # run the cells that see clk, then every other cell's state
    instances = logic.clocked(changes)
    if not instances:
        raise CurrentError("no cell sees the running clock in OFF")
    clocked = clocked_current(logic, instances, running, changes, folder, header, library, vccd)
    found = {"clocked": clocked,
             "running": clocked + static_current(logic, logic.states(running, instances), folder, header, library,
                                                 vccd, "running"),
             "stopped": static_current(logic, logic.states(stopped), folder, header, library, vccd, "stopped")}
    return found


ERRORS = (CurrentError, logic_state.StateError, cell_models.CellModelError, seq_cells.NetlistError, SimulationError)
