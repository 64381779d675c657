"""Datasheet curves from the records of a signoff run."""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from gavot import measure, tester  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "doc" / "figures"
SOURCE = "extracted core"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def load(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 * columns:
        raise SystemExit(f"plots: {path} has {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def decorate(axes, xlabel, ylabel, legend_size=None):
    if xlabel:
        axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    if legend_size:
        axes.legend(fontsize=legend_size)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(FIGURES / name)


def closed_loop(run, corner, label):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for gain, style in ((2, "-"), (8, "--")):
        for name in CORNERS:
            frequency, (magnitude,) = load(run / "ac" / name / f"ac_g{gain}.txt", 1)
            axes.semilogx(frequency, magnitude, style, linewidth=1, label=f"gain {gain}, {name}")
    axes.set_ylim(-10, 25)
    decorate(axes, "frequency (Hz)", "out / inp (dB)", 6)
    axes.set_title(f"Closed-loop response, every corner, {SOURCE}, {label}", fontsize=7)
    save(figure, "closed_loop.png")


def step(run, corner, label):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for gain in (2, 8):
        time, (out, inp, vmid) = load(run / "step" / corner / f"step_g{gain}.txt", 3)
        axes.plot(time * 1e9, (out - vmid) * 1e3, label=f"out - vmid, gain {gain}")
    decorate(axes, "time (ns)", "mV", 8)
    axes.set_title(f"0.5 V output step, {corner}, {SOURCE}, {label}", fontsize=7)
    save(figure, "step.png")


def burst(run, corner, label):
    time, (out, inp, vmid) = load(run / "burst" / corner / "burst_g8.txt", 3)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(time * 1e6, (out - vmid) * 1e3, label="out - vmid")
    axes.plot(time * 1e6, (inp - vmid) * 8e3, label="8 (inp - vmid)", linestyle="--")
    decorate(axes, "time (us)", "mV", 8)
    axes.set_title(f"Hann burst at 5 MHz, gain 8, {corner}, {SOURCE}, {label}", fontsize=7)
    save(figure, "burst_g8.png")


def enable(run, corner, label):
    time, columns = load(run / "glitch" / corner / "edges.txt", len(tester.RECORDED))
    # start after reset and the first clock edges, as the glitch bench's windows do
    kept = time >= tester.EN_AT - 0.2e-6
    time = time[kept]
    line = {name: column[kept] for name, column in zip(tester.RECORDED, columns)}
    swing = line["v(out)"] - line["v(vmid)"]
    grid, filtered = measure.inband(time, swing)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5, 5.2), dpi=100, sharex=True)
    top.plot(time * 1e6, swing * 1e3)
    decorate(top, "", "out - vmid (mV)")
    middle.plot(grid * 1e6, filtered * 1e3, color="tab:red")
    decorate(middle, "", "2 to 8 MHz (mV)")
    bottom.plot(time * 1e6, line["v(xdut.g)"], label="G")
    bottom.plot(time * 1e6, line["v(xdut.seq_bias)"] / 5 + 1, label="bias_on (scaled)")
    bottom.plot(time * 1e6, line["v(xdut.clamp_n0)"] / 1.8 + 1, label="clamp unit 0 (scaled)")
    bottom.plot(time * 1e6, line["v(xdut.hold15)"] / 5 + 1, label="hold leg 15 (scaled)")
    bottom.plot(time * 1e6, line["v(xdut.ramp31)"] / 1.8 + 1, label="ramp unit 31 (scaled)")
    decorate(bottom, "time (us)", "V", 6)
    top.set_title(f"en high at 0.5 us and low 1.2 us after ON, gain 8, {corner}, {SOURCE}, {label}", fontsize=7)
    save(figure, "enable.png")


def offsets(run):
    """Input offset before and after trim of each mismatch sample of the offset bench, in mV."""
    logs = sorted((run / "offset").glob("*sample_*/command.log"))
    if not logs:
        raise SystemExit(f"plots: no offset samples under {run / 'offset'}")
    found = {"vos_before_mv": [], "vos_after_mv": []}
    for log in logs:
        text = log.read_text()
        for name, values in found.items():
            match = re.search(rf"^{name} = (\S+)$", text, re.M)
            if not match:
                raise SystemExit(f"plots: {log} has no {name}")
            values.append(float(match[1]))
    return found["vos_before_mv"], found["vos_after_mv"]


def trim(run, corner, label):
    before, after = offsets(run)
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 2.8), dpi=100)
    left.hist(before, bins=np.arange(-20, 20.5, 2.0), color="tab:gray")
    decorate(left, "input offset before trim (mV)", "samples")
    right.hist(after, bins=np.arange(-1.5, 1.55, 0.25), color="tab:blue")
    decorate(right, "input offset after trim (mV)", "")
    figure.suptitle(f"Offset trim, {len(before)} mismatch samples, 27 C, 4.5 V, gain 8, {SOURCE}, {label}",
                    fontsize=7)
    save(figure, "trim.png")


def sweeps(run, label):
    """HD2 and output noise from the model sweeps at every corner."""
    records = {}
    for name in CORNERS:
        path = run / "model_sweeps" / name / "sweeps.json"
        if not path.exists():
            raise SystemExit(f"plots: {path} is missing")
        records[name] = json.loads(path.read_text())

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3), dpi=100, sharey=True)
    for name, record in records.items():
        hd2 = record["hd2_dbc"]
        amplitudes = sorted(hd2["5e+06"], key=float)
        left.plot([float(a) for a in amplitudes], [hd2["5e+06"][a] for a in amplitudes], "o-", label=name)
        frequencies = sorted(hd2, key=float)
        right.plot([float(f) / 1e6 for f in frequencies], [hd2[f]["1.2"] for f in frequencies], "o-", label=name)
    decorate(left, "out at 5 MHz (Vpp)", "HD2 (dBc)", 7)
    decorate(right, "frequency at 1.2 Vpp (MHz)", "")
    figure.suptitle(f"HD2 at gain 8, steady tone, model, {label}", fontsize=7)
    save(figure, "hd2_model.png")

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name, record in records.items():
        for gain, style in (("2", "-"), ("8", "--")):
            density = record["noise"][gain]["density_nv"]
            frequencies = sorted(density, key=float)
            axes.plot([float(f) / 1e6 for f in frequencies], [density[f] for f in frequencies], style,
                      label=f"gain {gain}, {name}")
    decorate(axes, "frequency (MHz)", "output noise (nV/rtHz)", 6)
    axes.set_title(f"Output noise density, model from .noise (an estimate), {label}", fontsize=7)
    save(figure, "noise_model.png")


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "sweeps":
        FIGURES.mkdir(parents=True, exist_ok=True)
        sweeps(Path(sys.argv[2]), sys.argv[3])
        print("plots: sweeps written")
        return
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m gavot.plots RUN_FOLDER 'RUN' | sweeps SWEEPS_FOLDER 'RUN'")
    run, label = Path(sys.argv[1]), sys.argv[2]
    FIGURES.mkdir(parents=True, exist_ok=True)
    for plot in (closed_loop, step, burst, enable, trim):
        plot(run, "tt", label)
        print(f"plots: {plot.__name__} written")


if __name__ == "__main__":
    main()
