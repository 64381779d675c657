"""Model sweeps of HD2 and output noise, and their record."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from gavot import model, model_bench, ngspice
from gavot.ngspice import Session, SimulationError

ROOT = model_bench.ROOT
GAIN = 8
AMPLITUDES_VPP = (0.2, 0.5, 1.0, 1.2, 1.5, 2.0)
FREQUENCIES_HZ = (1e6, 2e6, 5e6, 10e6)
NOISE_SPOTS_HZ = (1e6, 2e6, 5e6, 8e6, 10e6)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RECORD = "sweeps.json"

# transients of the stage: whole periods after a settling time
POINTS_PER_PERIOD = 200
MEASURED_PERIODS = 4
SETTLE_S = 2e-6

# the specification's HD2 point
SPEC_VPP = 1.2
SPEC_HZ = 5e6


def phasor(samples, frequency, step):
    """Complex amplitude over whole periods of a uniform record that leaves out its last point."""
    time = np.arange(samples.size) * step
    return 2 * np.mean((samples - samples.mean()) * np.exp(-2j * np.pi * frequency * time))


def stage_terms(folder, g_hold, stage):
    """k of the stage's term k v_G^2 in series with out, from a transient into the element at each point.

    The distortion at out is referred back through the element and Z_o to a source in series with the
    stage, so the model's loop can carry it to out."""
    deck = Path(folder) / "model_harmonics.sp"
    header, netlist = model_bench.environment("SIGNOFF_HEADER"), model_bench.environment("SIGNOFF_NETLIST")
    deck.write_text(model_bench.deck_text(ROOT / "benches/model_harmonics.sp", header, netlist, {"g_hold": g_hold}))
    terms, open_loop = {}, {}
    with Session(deck, Path(folder) / "model_harmonics.log") as session:
        session.command("set num_threads=1")
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        for frequency in FREQUENCIES_HZ:
            period = 1 / frequency
            step = period / POINTS_PER_PERIOD
            periods = MEASURED_PERIODS + math.ceil(SETTLE_S / period)
            load = 1 / (1 / model.ELEMENT_OHM + 4j * np.pi * frequency * model.ELEMENT_FARAD)
            for vpp in AMPLITUDES_VPP:
                print(f"model_sweeps: stage at {frequency / 1e6:g} MHz, {vpp:g} Vpp", flush=True)
                drive = vpp / 2 / abs(model.at(stage.loaded_gain, frequency))
                session.command(f"alter @vg[sin] = [ {g_hold:.9g} {drive:.6g} {frequency:.6g} ]")
                session.command(f"tran {step:.6g} {periods * period:.9g} 0 {step:.6g}")
                session.command("linearize v(g) v(out)")
                name = f"harmonic_{frequency / 1e6:g}mhz_{vpp:g}vpp.txt"
                session.command(f"wrdata {name} v(g) v(out)")
                _, columns = model.read_record(Path(folder) / name, ["v(g)", "v(out)"], False)
                count = MEASURED_PERIODS * POINTS_PER_PERIOD
                if columns["v(g)"].size < count + 1:
                    raise model.ModelError(f"{name}: the record is shorter than {MEASURED_PERIODS} periods")
                g, out = columns["v(g)"][-count - 1:-1], columns["v(out)"][-count - 1:-1]
                fundamental, second = phasor(out, frequency, step), phasor(out, 2 * frequency, step)
                series = second * (load + model.at(stage.zout, 2 * frequency)) / load
                terms[frequency, vpp] = 2 * series / phasor(g, frequency, step) ** 2
                open_loop[frequency, vpp] = 20 * np.log10(abs(second) / abs(fundamental))
    return terms, open_loop


def sweep(folder):
    temperature = float(model_bench.environment("SIGNOFF_TEMP"))
    values = model_bench.block_runs(folder)
    print("model_sweeps: fitting the blocks", flush=True)
    fitted = model.from_runs(folder, values, model.wire_loads(ROOT / "circuits/gavot.sp"), temperature)
    terms, open_loop = stage_terms(folder, values["stage_g_v"], fitted.stage)

    # carry each point's terms through the loop
    harmonics = {f"{frequency:g}": {f"{vpp:g}": fitted.second_harmonic(GAIN, frequency, vpp, terms[frequency, vpp])
                                    for vpp in AMPLITUDES_VPP} for frequency in FREQUENCIES_HZ}
    stage = {f"{frequency:g}": {f"{vpp:g}": open_loop[frequency, vpp] for vpp in AMPLITUDES_VPP}
             for frequency in FREQUENCIES_HZ}

    # read the noise at the spots and over the band
    noise = {}
    logarithm = np.log(fitted.noise.frequency)
    for gain in model_bench.GAINS:
        density = np.exp(np.interp(np.log(NOISE_SPOTS_HZ), logarithm, np.log(fitted.output_noise(gain))))
        noise[str(gain)] = {"density_nv": {f"{spot:g}": float(np.sqrt(value)) * 1e9
                                           for spot, value in zip(NOISE_SPOTS_HZ, density)},
                            "band_uv": fitted.band_noise(gain) * 1e6}
    found = {"hd2_dbc": harmonics, "stage_hd2_dbc": stage, "noise": noise}
    (Path(folder) / RECORD).write_text(json.dumps(found, indent=1) + "\n")
    return {"hd2_g8_dbc": harmonics[f"{SPEC_HZ:g}"][f"{SPEC_VPP:g}"],
            "hd2_g8_worst_dbc": max(max(row.values()) for row in harmonics.values()),
            "noise_band_g2_uv": noise["2"]["band_uv"], "noise_band_g8_uv": noise["8"]["band_uv"]}


# Record of the sweeps

def corner_result(run, corner):
    """The corner's sweep record, or the reason that it has none."""
    folder = Path(run) / "spec" / "model_sweeps" / corner
    if not folder.is_dir():
        return None, "not run"
    try:
        return json.loads((folder / RECORD).read_text()), None
    except (OSError, ValueError):
        pass
    try:
        lines = [line for line in (folder / "command.log").read_text().splitlines() if line.strip()]
    except OSError:
        return None, "failed with no log"
    return None, "failed: " + (lines[-1] if lines else "empty log")


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True)
    except OSError:
        return "an unknown commit"
    if found.returncode != 0:
        return "an unknown commit"
    return found.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def record_text(run):
    results = {corner: corner_result(run, corner) for corner in CORNERS}
    lines = ["# Gavot model sweeps", "",
             "Written by `make model-sweeps` (`python3 -m gavot.model_sweeps record`) from the model_sweeps bench at "
             f"{commit()}; do not edit by hand. Every figure comes from the model, fitted to block runs at the corner "
             "with the drawn core extracted; none comes from a run of the whole amplifier.", "",
             "## Runs", "", "| corner | result |", "|---|---|"]
    lines += [f"| {corner} | {error or 'recorded'} |" for corner, (_, error) in results.items()]

    lines += ["", f"## HD2 at gain {GAIN}", "",
              "HD2 of a steady tone at out, in dBc. At each point a transient of the output stage into the element "
              "gives the stage's second-harmonic source, and the model carries it, with the static second-order "
              "terms of the buffer and the transimpedance stage, to out through the loop at twice the frequency. "
              "The specification's HD2 row is judged on the transistors by the burst bench, whose Hann burst reads "
              "about 2.5 dB below a steady tone."]
    header = "| out | " + " | ".join(f"{frequency / 1e6:g} MHz" for frequency in FREQUENCIES_HZ) + " |"
    rule = "|---" * (len(FREQUENCIES_HZ) + 1) + "|"
    for corner, (found, _) in results.items():
        if found is None:
            continue
        lines += ["", f"### {corner}", "", header, rule]
        for vpp in AMPLITUDES_VPP:
            cells = [f"{found['hd2_dbc'][f'{frequency:g}'][f'{vpp:g}']:.1f}" for frequency in FREQUENCIES_HZ]
            lines.append(f"| {vpp:g} Vpp | " + " | ".join(cells) + " |")

    lines += ["", "## Output noise", "",
              "Output noise density in nV/rtHz and its rms over 2 to 8 MHz in uV, an estimate from .noise runs of the "
              "blocks, without the element's and the source's noise.", "",
              "| corner | gain | " + " | ".join(f"{spot / 1e6:g} MHz" for spot in NOISE_SPOTS_HZ) + " | 2 to 8 MHz |",
              "|---|---" + "|---" * (len(NOISE_SPOTS_HZ) + 1) + "|"]
    for corner, (found, _) in results.items():
        if found is None:
            continue
        for gain, noise in found["noise"].items():
            cells = [f"{noise['density_nv'][f'{spot:g}']:.0f}" for spot in NOISE_SPOTS_HZ]
            lines.append(f"| {corner} | {gain} | " + " | ".join(cells) + f" | {noise['band_uv']:.0f} |")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "record":
        Path(sys.argv[3]).write_text(record_text(sys.argv[2]))
        print(f"model_sweeps: wrote {sys.argv[3]}")
        return
    if len(sys.argv) != 1:
        sys.exit("usage: python3 -m gavot.model_sweeps [record RUN_FOLDER OUTPUT]")
    ngspice.report("model_sweeps", sweep, (SimulationError, model.ModelError))


if __name__ == "__main__":
    main()
