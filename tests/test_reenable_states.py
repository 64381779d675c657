"""The reenable bench's en changes, run on the RTL, land in the states that their labels name."""

import re
import subprocess

import pytest

from gavot import sequencer, tester

# receiver, down-shifter and bridge between the en pin and the logic
EN_PATH_NS = 5.0
PERIODS = {"16MHz": 62.5e-9, "20MHz": 50e-9, "25MHz": 40e-9}
LATE = re.compile(r"(\d+) ns after the clamps close")

# The bias good is 1 from the first cycle of GRIP on, or follows en with it.
BIAS_GOOD = {
    "held": "always @(posedge grip) bias_good_1v8 = 1'b1;",
    "following_en": "always @(en_1v8) bias_good_1v8 = en_1v8;",
}


def bench_text(times, period_ns, bias_good):
    changes = "\n".join(f"    #({(time - previous) * 1e9:.4f}) en_1v8 = {index % 2 == 0 and 1 or 0};"
                        for index, (time, previous) in enumerate(zip(times, [0.0] + times[:-1])))
    return f"""`timescale 1ns / 1ps
module reenable_tb;
  logic clk = 0, rst_n = 0, en_1v8 = 0, bias_good_1v8 = 0;
  logic bias_on, start_hold, inm_hold, grip;
  logic [15:0] clamp, hold;
  logic [31:0] ramp;
  logic seen = 0;
  gavot_seq dut (.*);

  // rising edges half a period and half of the 1 ns edge after each multiple of the period
  initial begin
    #({period_ns / 2 + 0.5:.4f}) clk = 1;
    forever #({period_ns / 2:.4f}) clk = ~clk;
  end
  initial begin
    #100 rst_n = 1;
  end
  {BIAS_GOOD[bias_good]}
  initial begin
    #({EN_PATH_NS:.4f});
{changes}
    #{300 * period_ns:.1f};
    if (dut.state.name() == "OFF") $display("ends in OFF at %0.3f ns", $realtime);
    $finish;
  end

  // report the state in which the order first acts on each change, once reset is over
  always @(posedge clk)
    if (rst_n && dut.en_sync !== seen) begin
      $display("acts in %s at %0.3f ns", dut.state.name(), $realtime);
      seen = dut.en_sync;
    end
  always @(posedge clamp[0]) if (rst_n) $display("clamps closed at %0.3f ns", $realtime);
endmodule
"""


def run_changes(folder, period, bias_good="held"):
    """The RTL run through the reenable bench's changes at a clock period, with the times of the changes and what it printed."""
    _, times = tester.en_pwl(tester.REENABLE_CHANGES, tester.START_US, period)
    bench = folder / "reenable_tb.sv"
    bench.write_text(bench_text(times, period * 1e9, bias_good))
    program = folder / "reenable_tb.vvp"
    files = [str(sequencer.RTL), str(bench)] + [str(path) for path in sequencer.cell_models()]
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "reenable_tb", "-o", str(program)] + files,
                   check=True, capture_output=True, text=True)
    return times, subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout


@pytest.mark.parametrize("bias_good", list(BIAS_GOOD))
@pytest.mark.parametrize("clock", list(PERIODS))
def test_each_change_acts_in_its_labelled_state(tmp_path, clock, bias_good):
    _, printed = run_changes(tmp_path, PERIODS[clock], bias_good)
    states = re.findall(r"^acts in (\w+) at", printed, re.MULTILINE)
    expected = [re.search(r"in (\w+)", label)[1] for *_, label in tester.REENABLE_CHANGES]
    assert states == expected
    assert "ends in OFF" in printed


@pytest.mark.parametrize("clock", list(PERIODS))
def test_late_changes_follow_the_last_clamp_unit_by_their_delay(tmp_path, clock):
    times, printed = run_changes(tmp_path, PERIODS[clock])
    closed = [float(value) * 1e-9 for value in re.findall(r"^clamps closed at ([\d.]+) ns$", printed, re.MULTILINE)]
    late = [(time, int(LATE.search(label)[1])) for time, (*_, label) in zip(times, tester.REENABLE_CHANGES) if LATE.search(label)]
    assert [delay for _, delay in late] == [10, 300, 700]
    for time, delay_ns in late:
        last = max(moment for moment in closed if moment < time)
        assert (time - last) * 1e9 == pytest.approx(delay_ns, abs=0.01)
