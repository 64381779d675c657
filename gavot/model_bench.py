"""Model bench: block runs, the fitted model and the transistors at one corner."""

import copy
import re
import subprocess
from pathlib import Path

import numpy as np

from gavot import model, ngspice
from gavot.ngspice import FAILURE, SimulationError

ROOT = Path(__file__).resolve().parent.parent
GAINS = (2, 8)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# The fits may move a closed-loop bandwidth by this much against the blocks as simulated.
FIT_CHECK = 0.02

# the stage's G must put out this close to vmid
STAGE_OUT_LIMIT_V = 1e-3

NOISE_SPOT_HZ = 5e6


def drop_feedforward(fitted):
    fitted.core.feedforward = model.Rational.fixed(0.0)


def drop_core_reverse(fitted):
    fitted.core.reverse = model.Rational.fixed(0.0)


def drop_stage_input(fitted):
    fitted.stage.input = model.Rational.fixed(0.0)


def drop_stage_reverse(fitted):
    fitted.stage.reverse = model.Rational.fixed(0.0)


def drop_control(fitted):
    fitted.shunts.control.clear()


def drop_wires(fitted):
    fitted.shunts.wires.clear()


def drop_network_shunts(fitted):
    for network in fitted.networks.values():
        network.leg = model.Rational.fixed(1 / network.r1)
        network.shunt = model.Rational.fixed(0.0)


# paths that the closed loop holds besides the one-line formula's
PATHS = {"feedforward": drop_feedforward, "core_reverse": drop_core_reverse, "stage_input": drop_stage_input,
         "stage_reverse": drop_stage_reverse, "control": drop_control, "wires": drop_wires,
         "network_shunts": drop_network_shunts}


def environment(name):
    return ngspice.environment(name, "model")


def deck_text(source, header, netlist, params):
    """The bench with the corner's header, the cells and params after its title line."""
    lines = Path(source).read_text().replace("$ROOT", str(ROOT)).splitlines()
    inserted = [f".include {header}", f".include {netlist}"]
    inserted += [f".param {name}={value:.9g}" for name, value in params.items()]
    text = "\n".join([lines[0]] + inserted + lines[1:]) + "\n"
    if "set num_threads=1" not in text:
        text = text.replace("\n.control\n", "\n.control\nset num_threads=1\n", 1)
    return text


def run(name, source, folder, expected, params=None, done=None):
    """Run one deck in batch mode and return the values it printed."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(deck_text(source, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), params or {}))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    failed = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failed:
        raise SimulationError(f"{name}: {failed[0] if failed else f'ngspice returned {result.returncode}'}")
    if done and done not in log:
        raise SimulationError(f"{name}: the run stopped before '{done}'")
    return printed_values(name, log, expected)


def printed_values(name, log, expected):
    """The name = number lines of a log, each expected one present."""
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1]] = float(match[2])
    missing = [value for value in expected if value not in values]
    if missing:
        raise SimulationError(f"{name}: printed no {', '.join(missing)}")
    return values


def block_runs(folder):
    """The output stage first, for the G that puts out at vmid, then the core and the loads at that G."""
    print("model: output stage runs", flush=True)
    values = run("model_stage", ROOT / "benches/model_stage.sp", folder,
                 ["stage_g_v", "stage_out_v", "stage_shift_v"], done="model_stage: done")
    if abs(values["stage_out_v"]) > STAGE_OUT_LIMIT_V:
        raise SimulationError(f"model_stage: out sits {values['stage_out_v'] * 1e3:.3g} mV from vmid")
    hold = {"g_hold": values["stage_g_v"]}

    print("model: core runs", flush=True)
    values |= run("model_core", ROOT / "benches/model_core.sp", folder,
                  ["core_offset_v", "core_g_current_a"], hold, done="model_core: done")

    print("model: feedback network and control runs", flush=True)
    loads = run("model_loads", ROOT / "benches/model_loads.sp", folder, ["ctl_enabled", "ctl_open"], hold,
                done="model_loads: done")
    if loads["ctl_enabled"] < 0.9 or loads["ctl_open"] < 0.9:
        raise SimulationError("model_loads: the control cell is not enabled with its holds open")
    return values


def figures(folder):
    temperature = float(environment("SIGNOFF_TEMP"))
    values = block_runs(folder)

    print("model: fitting the blocks", flush=True)
    wires = model.wire_loads(ROOT / "circuits/gavot.sp")
    fitted = model.from_runs(folder, values, wires, temperature)
    tabulated = model.from_runs(folder, values, wires, temperature, fitted=False)
    model.write_record(fitted, Path(folder) / "model.json")

    print("model: transistor ac at both gains", flush=True)
    transistor = run("ac", ROOT / "benches/ac.sp", folder, ["bw_g2_mhz", "bw_g8_mhz"])

    found = {}
    bandwidths = {}
    for gain in GAINS:
        bandwidth = bandwidths[gain] = fitted.bandwidth(gain) / 1e6
        table = tabulated.bandwidth(gain) / 1e6
        if abs(bandwidth - table) > FIT_CHECK * table:
            raise model.ModelError(f"the fits move the gain-{gain} bandwidth from {table:.4g} to {bandwidth:.4g} MHz")
        reference = transistor[f"bw_g{gain}_mhz"]
        found[f"bw_error_g{gain}_pct"] = abs(bandwidth - reference) / reference * 100
        found[f"model_bw_g{gain}_mhz"] = bandwidth
        found[f"transistor_bw_g{gain}_mhz"] = reference
        found[f"tabulated_bw_g{gain}_mhz"] = table
        found[f"one_line_bw_g{gain}_mhz"] = model.one_line_bandwidth(fitted, gain) / 1e6

    # leave out each path in turn
    for name, drop in PATHS.items():
        reduced = copy.deepcopy(fitted)
        drop(reduced)
        for gain in GAINS:
            found[f"without_{name}_g{gain}_pct"] = (reduced.bandwidth(gain) / 1e6 / bandwidths[gain] - 1) * 100

    # parameters at DC and 1 MHz
    core, stage = fitted.core, fitted.stage
    found["ri_ohm"] = model.at(core.ri, 1e6).real
    found["cg_pf"] = core.cg * 1e12
    found["rg_mohm"] = core.rg / 1e6
    found["ratio"] = model.at(core.ratio, 1e6).real
    found["stage_gain"] = model.at(stage.gain, 1e6).real
    found["loaded_stage_gain"] = abs(model.at(stage.loaded_gain, 1e6))
    found["zout_ohm"] = model.at(stage.zout, 1e6).real
    found["r2_ohm"] = fitted.networks[8].r2
    for gain in GAINS:
        found[f"r1_g{gain}_ohm"] = fitted.networks[gain].r1
    for gain in GAINS:
        found[f"offset_g{gain}_mv"] = fitted.output_offset(gain) * 1e3
    for name in ("buffer_a2_per_v", "ratio_a2_per_ma", "stage_a2_per_v"):
        found[name] = fitted.static[name]

    # noise, an estimate from the blocks' .noise runs
    spot = np.argmin(np.abs(fitted.noise.frequency - NOISE_SPOT_HZ))
    for gain in GAINS:
        found[f"noise_g{gain}_nv"] = float(np.sqrt(fitted.output_noise(gain)[spot])) * 1e9
        found[f"noise_band_g{gain}_uv"] = fitted.band_noise(gain) * 1e6
    return found


def main():
    ngspice.report("model", figures, (SimulationError, model.ModelError))


if __name__ == "__main__":
    main()
