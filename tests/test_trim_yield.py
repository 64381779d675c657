"""Known answers and bad records for the trim yield model."""

import numpy as np
import pytest

from gavot import measure, trim_yield


def spans(offset, slope, bend):
    at = lambda code: offset + slope * (code - 16) + bend * (code - 16) ** 2  # noqa: E731
    return [offset, at(16) - at(31), at(16) - at(0)]


def test_curve_recovers_offset_slope_and_bend():
    records = np.array([spans(3.0, 1.6, 0.004), spans(-7.0, 1.5, -0.006)])
    assert trim_yield.curve(records) == pytest.approx(np.array([[3.0, 1.6, 0.004], [-7.0, 1.5, -0.006]]))


@pytest.mark.parametrize("offset", [-20.0, -7.3, -0.4, 0.5, 6.1, 22.0])
def test_straight_trim_leaves_at_most_half_a_step(offset):
    assert abs(trim_yield.trimmed(offset, 1.6, 0.0)) <= 0.8 + 1e-9


def test_offset_beyond_the_span_is_left_over():
    assert trim_yield.trimmed(40.0, 1.6, 0.0) == pytest.approx(40.0 - 16 * 1.6)


def test_bent_trim_by_hand():
    # second code 9 reads -2.22 mV, the slope 1.46 mV a code puts the code at 11, which reads 0.5 mV
    assert trim_yield.trimmed(8.0, 1.6, 0.02) == pytest.approx(0.5)
    assert trim_yield.trimmed(-8.0, 1.6, -0.02) == pytest.approx(-0.5)


@pytest.mark.parametrize("share, expected", [(1.0, 1.0), (0.9, 0.9**30 + 30 * 0.9**29 * 0.1), (0.0, 0.0)])
def test_pass_probability_of_29_of_30(share, expected):
    assert trim_yield.pass_probability(share) == pytest.approx(expected)


def test_model_yield_of_a_tight_population_is_whole():
    parameters = np.array([[0.5 * k - 3, 1.6 + 0.001 * k, 0.0] for k in range(12)])
    share, after = trim_yield.model_yield(parameters, count=500)
    assert share == 1.0 and np.max(np.abs(after)) <= 0.85


def write_samples(folder, count, drop=None):
    for index in range(count):
        log = folder / "offset" / f"tt_sample_{index + 1}" / "command.log"
        log.parent.mkdir(parents=True)
        lines = [f"{name} = {value}" for name, value in zip(trim_yield.FIGURES, spans(index - 5.0, 1.6, 0.0))]
        log.write_text("\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n")


def test_records_are_read_in_order(tmp_path):
    write_samples(tmp_path, 12)
    assert trim_yield.read_records(tmp_path).shape == (12, 3)


def test_too_few_samples_fail(tmp_path):
    write_samples(tmp_path, 4)
    with pytest.raises(measure.MeasurementError):
        trim_yield.read_records(tmp_path)


def test_a_missing_figure_fails(tmp_path):
    write_samples(tmp_path, 12, drop="span_positive_mv")
    with pytest.raises(measure.MeasurementError):
        trim_yield.read_records(tmp_path)
