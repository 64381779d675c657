"""Reading the sequencer testbench results."""

import pytest

from gavot import sequencer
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


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="missing"):
        sequencer.cell_models()


def test_rtl_that_does_not_compile_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "gavot_seq.sv"
    garbled.write_text("module gavot_seq (input logic clk;\nendmodule\n")
    monkeypatch.setattr(sequencer, "RTL", garbled)
    with pytest.raises(BenchError, match="iverilog failed"):
        sequencer.compile_bench("bench", tmp_path)


def run_main(monkeypatch, tmp_path, name, lines, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sequencer, "run", lambda *_: lines)
    status = sequencer.main(["sequencer", name])
    return status, capsys.readouterr().out


def test_bench_prints_its_failures(monkeypatch, tmp_path, capsys):
    status, printed = run_main(monkeypatch, tmp_path, "bench", ["sequencer bench result: 7 failed checks\n"], capsys)
    assert status == 0 and "failures = 7" in printed


def test_reset_run_with_wrong_bits_fails(monkeypatch, tmp_path, capsys):
    line = "reset bench result: 0 unknown output bits, 2 wrong output bits, 0 restart misses, 0 target misses, 0 assertion failures\n"
    status, printed = run_main(monkeypatch, tmp_path, "reset", [line], capsys)
    assert status == 1 and "unknown_outputs = 0" in printed and "wrong_outputs = 2" in printed


def test_reset_run_without_a_result_fails(monkeypatch, tmp_path, capsys):
    status, printed = run_main(monkeypatch, tmp_path, "reset", ["reset bench: 60 resets done\n"], capsys)
    assert status == 1 and "unknown_outputs" not in printed
