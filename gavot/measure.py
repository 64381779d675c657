"""Burst, harmonic and offset measurements."""

import numpy as np
from scipy import optimize, signal

BAND_HZ = (2e6, 8e6)


class MeasurementError(ValueError):
    """The record can't give the figure asked for."""


def read_columns(path, count):
    """Read an ngspice wrdata file as `count` (time, value) pairs on one time axis."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 16:
        raise MeasurementError(f"{path}: expected {2 * count} columns and 16 rows or more, found {data.shape[1]} by {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: the record holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0) or any(not np.array_equal(time, data[:, 2 * k]) for k in range(count)):
        raise MeasurementError(f"{path}: the time axes are not one rising sequence")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def uniform(time, values, step):
    """Resample records onto a uniform time grid."""
    grid = np.arange(time[0], time[-1], step)
    return grid, [np.interp(grid, time, value) for value in values]


def hann_burst(time, start, cycles, frequency, amplitude):
    """A Hann-windowed sine burst, zero outside its window."""
    length = cycles / frequency
    phase = (time - start) / length
    inside = (phase >= 0) & (phase <= 1)
    window = 0.5 * (1 - np.cos(2 * np.pi * phase))
    return np.where(inside, amplitude * window * np.sin(2 * np.pi * frequency * (time - start)), 0.0)


def _check(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 16:
        raise MeasurementError("a record needs 16 points or more")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise MeasurementError("a record needs a uniform, rising time axis")
    arrays = [np.asarray(value, dtype=float) for value in values]
    if any(array.shape != time.shape for array in arrays):
        raise MeasurementError("every record must have one value for each time point")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("the record holds a value that is not a number")
    return time, arrays


def tone(time, signal, frequency, start, length):
    """Complex amplitude of `signal` at `frequency` over the window [start, start + length]."""
    inside = (time >= start) & (time <= start + length)
    if inside.sum() < 16 or start < time[0] or start + length > time[-1] + 0.5 * (time[1] - time[0]):
        raise MeasurementError("the window lies outside the record")
    step = time[1] - time[0]
    kernel = np.exp(-2j * np.pi * frequency * (time[inside] - start))
    return 2 * np.sum(signal[inside] * kernel) * step / length


def fit_delay(time, source, response, start, stop, max_delay):
    """Least-squares gain a and delay tau so that response(t) ~ a * source(t - tau) over [start, stop]."""
    time, (source, response) = _check(time, source, response)
    window = (time >= start) & (time <= stop)
    if window.sum() < 16:
        raise MeasurementError("the fit window lies outside the record")
    target = response[window]

    def misfit(delay):
        shifted = np.interp(time[window] - delay, time, source, left=source[0], right=source[-1])
        energy = np.dot(shifted, shifted)
        gain = np.dot(shifted, target) / energy if energy > 0 else 0.0
        return np.sum((target - gain * shifted) ** 2), gain

    # coarse scan, then refine around the best point
    step = time[1] - time[0]
    delays = np.arange(0.0, max_delay + step, step)
    errors = [misfit(delay)[0] for delay in delays]
    best = delays[int(np.argmin(errors))]
    refined = optimize.minimize_scalar(lambda delay: misfit(delay)[0], bounds=(max(0.0, best - step), best + step),
                                       method="bounded", options={"xatol": step * 1e-3})
    delay = float(refined.x)
    return misfit(delay)[1], delay


def baseline(time, response, start, length):
    """Mean of the response over the `length` before `start`."""
    time, (response,) = _check(time, response)
    before = (time >= start - length) & (time < start)
    if before.sum() < 16 or start - length < time[0]:
        raise MeasurementError("the record does not reach back over the baseline window")
    return float(np.mean(response[before]))


def burst_residual_pct(time, source, response, start, stop, max_delay=30e-9, settle=100e-9):
    """Peak departure of the response from out0 plus the fitted, scaled and delayed source, in % of the peak.

    out0 is the mean response over the `settle` before the burst, so a static offset is not counted."""
    out0 = baseline(time, response, start, settle)
    moved = np.asarray(response, dtype=float) - out0
    gain, delay = fit_delay(time, source, moved, start, stop, max_delay)
    window = (time >= start) & (time <= stop)
    shifted = np.interp(time[window] - delay, time, source, left=source[0], right=source[-1])
    residual = moved[window] - gain * shifted
    peak = np.max(np.abs(moved[window]))
    if peak <= 0:
        raise MeasurementError("the response never moves")
    return 100 * np.max(np.abs(residual)) / peak, gain, delay


def hd2_dbc(time, response, start, frequency, cycles):
    """Second harmonic against the fundamental of a burst that starts at `start`, in dBc."""
    time, (response,) = _check(time, response)
    length = cycles / frequency
    fundamental = abs(tone(time, response, frequency, start, length))
    second = abs(tone(time, response, 2 * frequency, start, length))
    if fundamental <= 0:
        raise MeasurementError("the burst has no fundamental")
    return 20 * np.log10(max(second, 1e-30) / fundamental)


def trim_code(code_a, offset_a, code_b, offset_b, low=0, high=31):
    """The code that brings the offset nearest zero, from the offsets measured at two codes."""
    if code_a == code_b:
        raise MeasurementError("the two codes must differ")
    if not all(np.isfinite([offset_a, offset_b])):
        raise MeasurementError("an offset is not a number")
    slope = (offset_b - offset_a) / (code_b - code_a)
    if slope == 0:
        raise MeasurementError("the trim does not move the offset")
    code = int(round(code_a - offset_a / slope))
    return min(max(code, low), high), slope


def second_trim_code(first_code, first_offset, step, margin, min_step, low=0, high=31):
    """The second code of a trim, a little beyond the code that the design step predicts.

    first_offset and step are in the same unit, step being the change of the offset for one code."""
    if not all(np.isfinite([first_offset, step])) or step == 0:
        raise MeasurementError("the offset and the design step must be finite and the step nonzero")
    predicted = -first_offset / step
    direction = 1 if predicted >= 0 else -1
    reach = max(min_step, round(abs(predicted)) + margin)
    return min(max(first_code + direction * reach, low), high)


def inm_current(out, inm, vmid, switch, r2, r1a, r1b):
    """Current that the feedback network draws out of inm, from its node voltages and resistors."""
    values = [out, inm, vmid, switch, r2, r1a, r1b]
    if not all(np.isfinite(values)) or min(r2, r1a, r1b) <= 0:
        raise MeasurementError("the feedback network needs finite node voltages and positive resistors")
    return (inm - out) / r2 + (inm - vmid) / r1a + (inm - switch) / r1b


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasurementError("no finite values to choose from")
    return max(values, key=abs)


def inband(time, values, step=1e-9, band=BAND_HZ):
    """values through a fourth-order Butterworth band-pass, on a uniform grid of `step`, from rest at the start."""
    grid, (resampled,) = uniform(np.asarray(time, dtype=float), [np.asarray(values, dtype=float)], step)
    grid, (resampled,) = _check(grid, resampled)
    if band[1] >= 0.5 / step or band[0] <= 0 or band[0] >= band[1]:
        raise MeasurementError(f"a band of {band[0]:g} to {band[1]:g} Hz can't be taken at a step of {step:g} s")
    sections = signal.butter(2, band, btype="bandpass", fs=1 / step, output="sos")

    # start from the record's first value, so a constant offset gives no edge
    return grid, signal.sosfilt(sections, resampled - resampled[0])


# A window end may pass the record's end by float rounding of the stop time, never by more.
ROUNDING_S = 1e-12


def check_window(time, start, stop):
    """Fail unless [start, stop] is a window inside the record, to within ROUNDING_S."""
    if start < time[0] - ROUNDING_S or stop > time[-1] + ROUNDING_S or stop <= start:
        raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside the record")


def inband_peak(time, values, start, stop, step=1e-9, band=BAND_HZ):
    """Peak of |values| in band over the window [start, stop]."""
    time = np.asarray(time, dtype=float)
    check_window(time, start, stop)
    grid, filtered = inband(time, values, step, band)
    inside = (grid >= start) & (grid <= stop)
    return float(np.max(np.abs(filtered[inside])))


def window_mean(time, values, start, stop):
    """Time average of values over [start, stop]."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    check_window(time, start, stop)
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, values)))


def settled_after(time, values, final, tolerance, start, stop):
    """The time after which values stay within tolerance of final up to stop, or start if they never leave it."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    check_window(time, start, stop)
    if tolerance <= 0:
        raise MeasurementError(f"the settling tolerance {tolerance:g} is not positive")
    inside = (time >= start) & (time <= stop)
    outside = np.flatnonzero(inside & (np.abs(values - final) > tolerance))
    if outside.size == 0:
        return float(start)
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > stop:
        raise MeasurementError(f"values have not settled within {tolerance:g} by {stop:g} s")
    return float(time[last + 1])


def window_peak(time, values, start, stop):
    """Peak of |values| over [start, stop], with the ends interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return float(max(np.max(np.abs(values[inside]), initial=0.0), *np.abs(ends)))


def first_crossing(time, values, level, start, stop):
    """The first time in [start, stop] at which values rise through level, interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    check_window(time, start, stop)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    below = values[inside[:-1]] < level
    above = values[inside[1:]] >= level
    rising = np.flatnonzero(below & above)
    if rising.size == 0:
        raise MeasurementError(f"the record does not rise through {level:g} between {start:g} and {stop:g} s")
    first, second = inside[rising[0]], inside[rising[0] + 1]
    return float(np.interp(level, values[[first, second]], time[[first, second]]))
