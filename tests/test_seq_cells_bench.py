"""The sequencer's netlist over the kit's transistor cells against Icarus."""

import shutil
from pathlib import Path

import kit_header
import pytest

from gavot import seq_cells_bench
from gavot.seq_cells import NetlistError

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def changes(extra=()):
    return ["en rise 1000.000", "change 1025.100 0 1", "change 1075.100 1 0", "change 1125.100 0 0",
            "change 1175.100 0 1", "en fall 3950.000", "change 3975.100 0 0", "change 4025.100 1 1",
            "done 6050.000", *extra]


def test_first_and_last_changes_after_each_en_edge():
    rise, fall, done, found = seq_cells_bench.read_changes(changes(), 2)
    assert (rise, fall, done) == (1000, 3950, 6050)
    events = seq_cells_bench.events(rise, fall, done, found)
    assert events == {"on_first": (0, 1, 1025.1), "on_last": (0, 3, 1175.1),
                      "off_first": (0, 1, 3975.1), "off_last": (1, 1, 4025.1)}


def test_a_bad_testbench_record_fails():
    with pytest.raises(NetlistError, match="went to x"):
        seq_cells_bench.read_changes(changes(["change 2000.000 1 x"]), 2)
    with pytest.raises(NetlistError, match="did not settle"):
        seq_cells_bench.read_changes(changes(["timeout"]), 2)
    with pytest.raises(NetlistError, match="en fall"):
        seq_cells_bench.read_changes([line for line in changes() if not line.startswith("en fall")], 2)
    with pytest.raises(NetlistError, match="does not have"):
        seq_cells_bench.read_changes(changes(["change 2000.000 7 1"]), 2)
    rise, fall, done, found = seq_cells_bench.read_changes(changes()[:6] + changes()[8:], 2)
    with pytest.raises(NetlistError, match="fell"):
        seq_cells_bench.events(rise, fall, done, found)


def printed(**values):
    names = [f"{edge}_{which}_cycles" for edge in ("on", "off") for which in ("first", "last")]
    names += ["off_running_vccd_na", "on_running_vccd_na", "off_stopped_vccd_na"]
    return "\n".join(f"{name} = {values.get(name, 1.5)}" for name in names) + "\n"


def test_every_figure_is_read_once_as_a_number():
    assert seq_cells_bench.figures(printed(on_first_cycles=2.5))["on_first_cycles"] == 2.5
    with pytest.raises(NetlistError, match="as ''"):
        seq_cells_bench.figures(printed(on_last_cycles=""))
    with pytest.raises(NetlistError, match="2 times"):
        seq_cells_bench.figures(printed() + "off_first_cycles = 3\n")
    with pytest.raises(NetlistError, match="0 times"):
        seq_cells_bench.figures(printed().replace("off_stopped_vccd_na", "stopped"))


@pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("iverilog")), reason="ngspice or Icarus is missing")
def test_a_two_flop_order_on_transistors_keeps_its_icarus_cycles(tmp_path, monkeypatch):
    header = kit_header.write(tmp_path, temp=27)
    header.write_text(header.read_text() + ".param vccd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setattr(seq_cells_bench, "NETLIST", CASES / "order.v")
    found = seq_cells_bench.run(tmp_path)
    assert found["on_first_icarus_cycles"] == pytest.approx(0.502, abs=1e-3)
    assert found["on_last_icarus_cycles"] == pytest.approx(1.502, abs=1e-3)
    assert found["off_last_icarus_cycles"] == pytest.approx(1.502, abs=1e-3)
    for name in ("on_first", "on_last", "off_first", "off_last"):
        assert found[f"{name}_cycles"] == pytest.approx(found[f"{name}_icarus_cycles"], abs=0.1)
    assert found["order_error_cycles"] < 0.1
    assert found["on_running_vccd_na"] > found["off_stopped_vccd_na"] > 0
    assert found["cpu_minutes"] > 0
