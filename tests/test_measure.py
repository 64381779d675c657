"""Known answers and bad records for the burst and trim measurements."""

import numpy as np
import pytest

from gavot import measure

STEP = 0.1e-9
START = 200e-9
FREQUENCY = 5e6
CYCLES = 6
AMPLITUDE = 0.6


def burst(delay=0.0, amplitude=AMPLITUDE):
    time = np.arange(0, 1.8e-6, STEP)
    return time, measure.hann_burst(time, START + delay, CYCLES, FREQUENCY, amplitude)


@pytest.mark.parametrize("a2", [0.05, 0.1, -0.05])
def test_hd2_reads_three_eighths_of_a2_times_peak(a2):
    time, x = burst()
    y = x + a2 * x**2
    expected = 20 * np.log10(3 / 8 * abs(a2) * AMPLITUDE)
    assert measure.hd2_dbc(time, y, START, FREQUENCY, CYCLES) == pytest.approx(expected, abs=0.05)


def test_hd2_doubles_with_a2():
    time, x = burst()
    low = measure.hd2_dbc(time, x + 0.02 * x**2, START, FREQUENCY, CYCLES)
    high = measure.hd2_dbc(time, x + 0.04 * x**2, START, FREQUENCY, CYCLES)
    assert high - low == pytest.approx(20 * np.log10(2), abs=0.05)


def test_hd2_follows_a_delayed_burst():
    delay = 3.3e-9
    time, x = burst(delay)
    y = x + 0.05 * x**2
    expected = 20 * np.log10(3 / 8 * 0.05 * AMPLITUDE)
    assert measure.hd2_dbc(time, y, START + delay, FREQUENCY, CYCLES) == pytest.approx(expected, abs=0.1)


def test_residual_of_a_clean_delayed_copy_is_small():
    time, source = burst(amplitude=0.075)
    _, response = burst(delay=4e-9)
    residual, gain, delay = measure.burst_residual_pct(time, source, response, START, START + 1.5e-6)
    assert residual < 0.2
    assert gain == pytest.approx(8.0, rel=1e-3)
    assert delay == pytest.approx(4e-9, abs=0.05e-9)


def test_residual_keeps_the_sign_of_the_gain():
    time, source = burst(amplitude=0.075)
    _, response = burst(delay=4e-9)
    _, gain, _ = measure.burst_residual_pct(time, source, -response, START, START + 1.5e-6)
    assert gain == pytest.approx(-8.0, rel=1e-3)


@pytest.mark.parametrize("offset", [0.0, -0.025])
def test_residual_sees_a_planted_20_mhz_ring(offset):
    time, source = burst(amplitude=0.075)
    _, response = burst(delay=4e-9)
    end = START + CYCLES / FREQUENCY
    after = np.clip(time - end, 0, None)
    ring = 0.05 * AMPLITUDE * np.sin(2 * np.pi * 20e6 * after) * np.exp(-after / 100e-9) * (time > end)
    residual, _, _ = measure.burst_residual_pct(time, source, response + ring + offset, START, end + 300e-9)
    assert residual == pytest.approx(5 * 0.98, rel=0.1)


def test_residual_ignores_a_constant_offset():
    time, source = burst(amplitude=0.075)
    _, response = burst(delay=4e-9)
    clean, _, _ = measure.burst_residual_pct(time, source, response, START, START + 1.5e-6)
    shifted, gain, _ = measure.burst_residual_pct(time, source, response + 0.037, START, START + 1.5e-6)
    assert shifted == pytest.approx(clean, abs=1e-6)
    assert gain == pytest.approx(8.0, rel=1e-3)


def test_residual_counts_a_step_that_comes_after_the_baseline():
    time, source = burst(amplitude=0.075)
    _, response = burst(delay=4e-9)
    step = 0.03 * (time > START + 0.5e-6)
    residual, _, _ = measure.burst_residual_pct(time, source, response + step, START, START + 1.5e-6)
    assert residual == pytest.approx(100 * 0.03 / AMPLITUDE, rel=0.15)


def test_residual_refuses_a_record_without_a_baseline():
    time, source = burst(amplitude=0.075)
    _, response = burst(delay=4e-9)
    with pytest.raises(measure.MeasurementError):
        measure.burst_residual_pct(time, source, response, 50e-9, START + 1.5e-6)


def test_trim_code_from_either_order():
    # 8 mV at out for each code, 40 mV of offset at code 16: code 11 corrects it
    def offset(code):
        return 0.040 + 0.008 * (code - 16)

    assert measure.trim_code(16, offset(16), 24, offset(24))[0] == 11
    assert measure.trim_code(24, offset(24), 16, offset(16))[0] == 11


def test_trim_code_follows_the_sign_of_the_slope():
    def offset(code):
        return 0.040 - 0.008 * (code - 16)

    assert measure.trim_code(16, offset(16), 24, offset(24))[0] == 21


def test_trim_code_stops_at_both_end_codes():
    assert measure.trim_code(16, 0.2, 24, 0.264)[0] == 0
    assert measure.trim_code(16, -0.2, 24, -0.136)[0] == 31


@pytest.mark.parametrize("bad", [(16, 0.01, 16, 0.02), (16, 0.01, 24, 0.01), (16, float("nan"), 24, 0.01)])
def test_trim_code_refuses_bad_measurements(bad):
    with pytest.raises(measure.MeasurementError):
        measure.trim_code(*bad)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([3.0, -5.0]) == -5.0
    assert measure.worst([-5.0, 3.0]) == -5.0
    assert measure.worst([2.0, 7.0]) == 7.0
    assert measure.worst([7.0, 2.0]) == 7.0


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(measure.MeasurementError):
        measure.worst([])
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0, float("nan")])


def write(path, rows):
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_read_columns_reads_pairs(tmp_path):
    rows = [(k * 1e-9, 2.0 + k, k * 1e-9, 2.5) for k in range(20)]
    write(tmp_path / "r.txt", rows)
    time, (first, second) = measure.read_columns(tmp_path / "r.txt", 2)
    assert time[3] == pytest.approx(3e-9)
    assert first[3] == 5.0 and second[3] == 2.5


def test_read_columns_fails_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(tmp_path / "absent.txt", 2)


def test_read_columns_fails_on_garbled_text(tmp_path):
    (tmp_path / "g.txt").write_text("time v(out)\n1e-9 2.5 oops\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(tmp_path / "g.txt", 2)


def test_read_columns_fails_on_wrong_columns(tmp_path):
    write(tmp_path / "c.txt", [(k * 1e-9, 2.0) for k in range(20)])
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(tmp_path / "c.txt", 2)


def test_read_columns_fails_on_nan(tmp_path):
    rows = [(k * 1e-9, float("nan") if k == 5 else 2.0, k * 1e-9, 2.5) for k in range(20)]
    write(tmp_path / "n.txt", rows)
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(tmp_path / "n.txt", 2)


def test_read_columns_fails_on_time_going_back(tmp_path):
    rows = [(k * 1e-9, 2.0, k * 1e-9, 2.5) for k in range(20)]
    rows[7] = (1e-9, 2.0, 1e-9, 2.5)
    write(tmp_path / "t.txt", rows)
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(tmp_path / "t.txt", 2)


def test_hd2_refuses_a_window_outside_the_record():
    time, x = burst()
    with pytest.raises(measure.MeasurementError):
        measure.hd2_dbc(time, x, 1.7e-6, FREQUENCY, CYCLES)


def test_hd2_refuses_an_uneven_time_axis():
    time, x = burst()
    time = time.copy()
    time[100] += STEP / 2
    with pytest.raises(measure.MeasurementError):
        measure.hd2_dbc(time, x, START, FREQUENCY, CYCLES)


def test_second_trim_code_lands_beyond_the_predicted_code_on_either_side():
    # 1.6 mV a code: +8 mV asks for code 11, -8 mV for code 21, and the margin adds two codes
    assert measure.second_trim_code(16, 8.0, 1.6, 2, 4) == 9
    assert measure.second_trim_code(16, -8.0, 1.6, 2, 4) == 23


def test_second_trim_code_keeps_its_least_step_and_stops_at_the_end_codes():
    assert measure.second_trim_code(16, 0.5, 1.6, 2, 4) == 12
    assert measure.second_trim_code(16, -0.5, 1.6, 2, 4) == 20
    assert measure.second_trim_code(16, 40.0, 1.6, 2, 4) == 0
    assert measure.second_trim_code(16, -40.0, 1.6, 2, 4) == 31


@pytest.mark.parametrize("bad", [(16, float("nan"), 1.6, 2, 4), (16, 1.0, 0.0, 2, 4), (16, 1.0, float("inf"), 2, 4)])
def test_second_trim_code_refuses_bad_inputs(bad):
    with pytest.raises(measure.MeasurementError):
        measure.second_trim_code(*bad)


def test_inm_current_from_the_feedback_network():
    # 50 mV across R2 into inm, then 10 mV above vmid on both legs at gain 8
    assert measure.inm_current(2.30, 2.25, 2.25, 2.25, 10e3, 10e3, 1.62e3) == pytest.approx(-5e-6)
    expected = 0.01 / 10e3 + 0.01 / 1.62e3
    assert measure.inm_current(2.26, 2.26, 2.25, 2.25, 10e3, 10e3, 1.62e3) == pytest.approx(expected)
    assert measure.inm_current(2.24, 2.24, 2.25, 2.25, 10e3, 10e3, 1.62e3) == pytest.approx(-expected)


@pytest.mark.parametrize("bad", [(float("nan"), 2.25, 2.25, 2.25, 10e3, 10e3, 1.62e3),
                                 (2.3, 2.25, 2.25, 2.25, 0.0, 10e3, 1.62e3),
                                 (2.3, 2.25, 2.25, 2.25, 10e3, 10e3, -1.62e3)])
def test_inm_current_refuses_bad_inputs(bad):
    with pytest.raises(measure.MeasurementError):
        measure.inm_current(*bad)


# In-band peak, 2 to 8 MHz
BAND_TIME = np.arange(0, 20e-6, 0.5e-9)
BAND_END = 19.9e-6


def edge(height, rise, at=5e-6):
    return height * np.clip((BAND_TIME - at) / rise, 0, 1) if rise else np.where(BAND_TIME > at, height, 0.0)


@pytest.mark.parametrize("frequency, gain", [(4e6, 1.0), (2e6, 0.7071), (8e6, 0.7071)])
def test_inband_passes_the_band_with_its_edges_at_3_db(frequency, gain):
    tone = np.sin(2 * np.pi * frequency * BAND_TIME)
    assert measure.inband_peak(BAND_TIME, tone, 10e-6, BAND_END) == pytest.approx(gain, abs=0.01)


@pytest.mark.parametrize("frequency", [0.5e6, 30e6])
def test_inband_stops_tones_outside_the_band(frequency):
    tone = np.sin(2 * np.pi * frequency * BAND_TIME)
    assert measure.inband_peak(BAND_TIME, tone, 10e-6, BAND_END) < 0.05


def test_inband_peak_follows_the_step_and_not_its_sign():
    small = measure.inband_peak(BAND_TIME, edge(0.01, 0), 4e-6, BAND_END)
    large = measure.inband_peak(BAND_TIME, edge(0.02, 0), 4e-6, BAND_END)
    falling = measure.inband_peak(BAND_TIME, edge(-0.02, 0), 4e-6, BAND_END)
    assert large == pytest.approx(2 * small, rel=1e-6)
    assert falling == pytest.approx(large, rel=1e-6)


@pytest.mark.parametrize("rise, kept", [(60e-9, 0.85), (1.6e-6, 0.04)])
def test_inband_keeps_a_share_of_a_hard_step_that_falls_with_the_edge_time(rise, kept):
    hard = measure.inband_peak(BAND_TIME, edge(1.0, 0), 4e-6, BAND_END)
    slow = measure.inband_peak(BAND_TIME, edge(1.0, rise), 4e-6, BAND_END)
    assert slow / hard == pytest.approx(kept, abs=0.02)


def test_inband_ignores_a_constant_offset():
    assert measure.inband_peak(BAND_TIME, np.full_like(BAND_TIME, 0.3), 1e-6, BAND_END) < 1e-9


@pytest.mark.parametrize("start, stop", [(-1e-6, 5e-6), (5e-6, 25e-6), (8e-6, 6e-6)])
def test_inband_window_outside_the_record_fails(start, stop):
    with pytest.raises(measure.MeasurementError):
        measure.inband_peak(BAND_TIME, edge(1.0, 0), start, stop)


def test_inband_record_with_a_gap_in_its_values_fails():
    values = edge(1.0, 0)
    values[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.inband_peak(BAND_TIME, values, 4e-6, BAND_END)


def test_inband_band_above_the_grid_fails():
    with pytest.raises(measure.MeasurementError):
        measure.inband_peak(BAND_TIME, edge(1.0, 0), 4e-6, BAND_END, step=100e-9)


def test_window_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.window_mean(time, 3 * time / 1e-6, 0.2e-6, 0.6e-6) == pytest.approx(1.2, rel=1e-3)


def test_window_mean_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(time, time, 0.5e-6, 1.5e-6)


def test_settled_after_finds_the_last_excursion():
    time = np.linspace(0, 10e-6, 10001)
    values = np.where((time > 2e-6) & (time < 3e-6), 0.02, 0.0) + np.where((time > 5e-6) & (time < 5.5e-6), -0.008, 0.0)
    assert measure.settled_after(time, values, 0.0, 5e-3, 1e-6, 9e-6) == pytest.approx(5.5e-6, abs=2e-9)
    assert measure.settled_after(time, values, 0.0, 10e-3, 1e-6, 9e-6) == pytest.approx(3e-6, abs=2e-9)


def test_settled_after_a_quiet_record_is_its_start():
    time = np.linspace(0, 1e-6, 101)
    assert measure.settled_after(time, np.zeros_like(time), 0.0, 1e-3, 0.2e-6, 0.8e-6) == pytest.approx(0.2e-6)


def test_settled_after_a_record_that_never_settles_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasurementError):
        measure.settled_after(time, np.ones_like(time), 0.0, 1e-3, 0.2e-6, 0.8e-6)


def test_window_peak_takes_either_sign():
    time = np.linspace(0, 1e-6, 1001)
    values = np.where(time < 0.5e-6, 0.003, -0.007)
    assert measure.window_peak(time, values, 0.1e-6, 0.4e-6) == pytest.approx(0.003)
    assert measure.window_peak(time, values, 0.1e-6, 0.9e-6) == pytest.approx(0.007)
    assert measure.window_peak(time, -values, 0.1e-6, 0.9e-6) == pytest.approx(0.007)


def test_first_crossing_interpolates_the_rising_edge():
    time = np.linspace(0, 1e-6, 11)
    values = np.array([0, 0, 0, 0.5, 1.5, 1.8, 1.8, 0, 0, 1.8, 1.8])
    assert measure.first_crossing(time, values, 0.9, 0, 1e-6) == pytest.approx(0.34e-6)
    assert measure.first_crossing(time, values, 0.9, 0.6e-6, 1e-6) == pytest.approx(0.85e-6)


def test_first_crossing_without_an_edge_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasurementError):
        measure.first_crossing(time, np.zeros(11), 0.9, 0, 1e-6)


def test_a_window_end_past_the_record_by_rounding_alone_is_taken():
    time = np.linspace(0, 24.2e-6, 24201)
    values = np.zeros_like(time)
    values[-1] = 1.0
    # 21.125 us + 30 cycles of 62.5 ns + 1.2 us, as the reenable run at 16 MHz adds it
    stop = 2.1125e-05 + 30 * 62.5e-9 + 1.2e-6
    assert measure.window_peak(time, values, 21.125e-6, stop + 0.5e-12) == pytest.approx(1.0)
    with pytest.raises(measure.MeasurementError, match="outside the record"):
        measure.window_peak(time, values, 21.125e-6, 24.2e-6 + 1e-9)
