"""Trim yield over many model samples, from the spreads that the offset bench measured."""

import re
import subprocess
import sys
from math import comb
from pathlib import Path

import numpy as np

from gavot import measure, tester

ROOT = Path(__file__).resolve().parent.parent
SEED_MODEL_SAMPLES = 20261220
SAMPLES = 100_000
CENTRE = tester.FIRST_CODE
CENTRE_TOP = tester.HIGHEST_CODE - CENTRE
FIGURES = ("vos_before_mv", "span_negative_mv", "span_positive_mv")


def read_records(run):
    """Input offset at code 16 and the two spans of each mismatch sample of an offset run, in mV."""
    logs = sorted(Path(run).glob("offset/*sample_*/command.log"))
    if len(logs) < 10:
        raise measure.MeasurementError(f"{run}: {len(logs)} offset samples found, 10 or more are needed")
    rows = []
    for log in logs:
        text = log.read_text()
        row = []
        for name in FIGURES:
            match = re.search(rf"^{name} = (\S+)$", text, re.M)
            if not match:
                raise measure.MeasurementError(f"{log}: no {name}")
            row.append(float(match[1]))
        rows.append(row)
    records = np.array(rows)
    if not np.all(np.isfinite(records)):
        raise measure.MeasurementError(f"{run}: a record is not a number")
    return records


def curve(records):
    """Offset at code 16, slope and bend of each sample, with offset(c) = v0 + s x + k x^2 and x = c - 16.

    The spans give offset(31) - offset(16) = -span_negative and offset(16) - offset(0) = span_positive."""
    offset, span_negative, span_positive = records.T
    top, bottom = CENTRE_TOP, CENTRE
    # -span_negative = top s + top^2 k and span_positive = bottom s - bottom^2 k
    determinant = top * -bottom**2 - top**2 * bottom
    slope = (-span_negative * -bottom**2 - top**2 * span_positive) / determinant
    bend = (top * span_positive - bottom * -span_negative) / determinant
    return np.column_stack([offset, slope, bend])


def trimmed(offset, slope, bend):
    """Input offset after the tester's procedure on one sample's curve, in mV."""
    def at(code):
        x = code - CENTRE
        return offset + slope * x + bend * x**2

    second = measure.second_trim_code(CENTRE, offset, tester.NOMINAL_LSB_MV, tester.SECOND_CODE_MARGIN,
                                      tester.SECOND_CODE_MIN_STEP, tester.LOWEST_CODE, tester.HIGHEST_CODE)
    code, _ = measure.trim_code(CENTRE, offset, second, at(second), tester.LOWEST_CODE, tester.HIGHEST_CODE)
    return at(code)


def model_yield(parameters, count=SAMPLES, seed=SEED_MODEL_SAMPLES):
    """Share of model samples within the limit, drawn from the normal fit of the measured parameters."""
    mean = parameters.mean(axis=0)
    covariance = np.cov(parameters, rowvar=False)
    draws = np.random.default_rng(seed).multivariate_normal(mean, covariance, size=count)
    after = np.array([trimmed(*draw) for draw in draws])
    return float(np.mean(np.abs(after) <= tester.LIMIT_MV)), after


def pass_probability(share, samples=30, allowed_misses=1):
    """Probability that at least samples - allowed_misses of samples parts pass."""
    return sum(comb(samples, k) * share**k * (1 - share) ** (samples - k)
               for k in range(samples - allowed_misses, samples + 1))


def record(run, target):
    records = read_records(run)
    parameters = curve(records)
    measured = np.array([trimmed(*row) for row in parameters])
    print(f"trim_yield: {len(records)} measured samples, drawing {SAMPLES} model samples", flush=True)
    share, after = model_yield(parameters)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    mean = parameters.mean(axis=0)
    spread = parameters.std(axis=0, ddof=1)
    lines = [
        "# Gavot trim yield",
        "",
        f"Written by `make trim-yield` (`python3 -m gavot.trim_yield record`) from the offset bench's {len(records)} "
        f"mismatch samples at tt, 27 C and 4.5 V, at {commit}; do not edit by hand. The figures below come from a "
        "statistical model of the trim, not from a run of the amplifier.",
        "",
        "Each measured sample gives its input offset at code 16 and the two spans of the trim, which fix a curve "
        "offset(c) = v0 + s x + k x^2 with x = c - 16. The model draws samples of (v0, s, k) from a normal "
        "distribution with the measured means and covariance, runs the production procedure on each (the offset "
        "at code 16 and at a second code on the side the offset asks for, a linear interpolation, then the code "
        "applied), and counts the share whose input offset after trim lies within 1.5 mV.",
        "",
        "| quantity | mean | sigma |",
        "|---|---|---|",
        f"| input offset at code 16 | {mean[0]:.3g} mV | {spread[0]:.3g} mV |",
        f"| step at code 16 | {mean[1]:.3g} mV | {spread[1]:.3g} mV |",
        f"| bend | {mean[2]:.3g} mV | {spread[2]:.3g} mV |",
        "",
        "| result | value |",
        "|---|---|",
        f"| measured samples within 1.5 mV on their fitted curves | {int(np.sum(np.abs(measured) <= tester.LIMIT_MV))} of {len(measured)} |",
        f"| model samples within 1.5 mV | {share * 100:.3f} % of {SAMPLES} (seed {SEED_MODEL_SAMPLES}) |",
        f"| worst model sample after trim | {np.max(np.abs(after)):.3g} mV |",
        f"| probability that 29 or more of 30 parts pass | {pass_probability(share):.4f} |",
        "",
        "The curve through three points leaves out the steps of the DAC's individual units, so the model gives "
        "the share lost to the offset's spread, the span and the bend of the step, and not to mismatch between units.",
        "",
    ]
    Path(target).write_text("\n".join(lines))
    print(f"trim_yield: wrote {target}: {share * 100:.3f} % within {tester.LIMIT_MV} mV", flush=True)


def main():
    if len(sys.argv) != 4 or sys.argv[1] != "record":
        sys.exit("usage: python3 -m gavot.trim_yield record RUN_SPEC_FOLDER TARGET.md")
    try:
        record(sys.argv[2], sys.argv[3])
    except measure.MeasurementError as error:
        sys.exit(f"trim_yield: {error}")


if __name__ == "__main__":
    main()
