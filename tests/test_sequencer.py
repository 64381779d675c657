"""Reading the sequencer testbench results."""

import pytest

from gavot.sequencer import BENCH_RESULT, RESET_RESULT, BenchError, read_result


def test_bench_result_is_read():
    lines = ["sequencer bench: clock period 50.0 ns, seed 2020\n", "sequencer bench result: 7 failed checks\n"]
    assert read_result(lines, BENCH_RESULT) == [7]


def test_reset_result_keeps_its_order():
    line = "reset bench result: 3 unknown output bits, 5 wrong output bits, 1 restart misses, 2 target misses, 4 assertion failures"
    assert read_result([line], RESET_RESULT) == [3, 5, 1, 2, 4]


def test_missing_result_fails():
    with pytest.raises(BenchError, match="found 0"):
        read_result(["sequencer bench: change sweep done, 141017 cycles so far\n"], BENCH_RESULT)


def test_repeated_or_garbled_result_fails():
    line = "sequencer bench result: 0 failed checks\n"
    with pytest.raises(BenchError, match="found 2"):
        read_result([line, line], BENCH_RESULT)
    with pytest.raises(BenchError):
        read_result(["sequencer bench result: -1 failed checks\n"], BENCH_RESULT)
    with pytest.raises(BenchError):
        read_result(["sequencer bench result: 0 failed checks, cut short\n"], BENCH_RESULT)
