"""Burst figures from the records that the burst bench wrote."""

import os
import sys
from pathlib import Path

from gavot import measure

FREQUENCY = 5e6
CYCLES = 6
START = 200e-9
AFTER = 300e-9
STEP = 0.1e-9


def figures(folder):
    found = {}
    for gain in (2, 8):
        time, (out, inp, vmid) = measure.read_columns(Path(folder) / f"burst_g{gain}.txt", 3)
        time, (out, inp, vmid) = measure.uniform(time, (out, inp, vmid), STEP)
        response = out - vmid
        source = inp - vmid
        stop = START + CYCLES / FREQUENCY + AFTER
        residual, fitted_gain, delay = measure.burst_residual_pct(time, source, response, START, stop)
        found[f"residual_g{gain}_pct"] = residual
        found[f"fitted_gain_g{gain}"] = fitted_gain
        found[f"delay_g{gain}_ns"] = delay * 1e9
        found[f"hd2_g{gain}_dbc"] = measure.hd2_dbc(time, response, START + delay, FREQUENCY, CYCLES)
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        sys.exit("burst_post: give the run folder as SIGNOFF_DIR or an argument")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
