// Order assertions on the sequencer outputs

`timescale 1ns / 1ps

module sequencer_checks (
  input logic        clk,
  input logic        rst_n,
  input logic        en,
  input logic        bias_on,
  input logic        start_hold,
  input logic [15:0] clamp,
  input logic [15:0] hold,
  input logic [31:0] ramp
);

  localparam int LONG = 1_000_000;
  localparam int COMPLETION_CYCLES = 238;
  localparam int REPORTED = 20;

  typedef enum int {
    CLAMP_ONE_UNIT, HOLD_ONE_UNIT, RAMP_ONE_UNIT, HOLD_OPENS_ON_SETTLED_RAMP,
    RAMP_MOVES_WITH_CLAMPS_OPEN, CLAMPS_CLOSE_ON_SETTLED_ZERO_RAMP, HOLD_CLOSES_WITH_CLAMPS_CLOSED,
    FIRST_CLAMP_OPENS_AFTER_START_HOLD, START_HOLD_FALLS_AFTER_BIAS, START_HOLD_LEVEL_LENGTH,
    BIAS_OFF_WITH_ALL_HELD, ORDER_COMPLETE
  } check_e;
  localparam int CHECKS = 12;

  int failures = 0;
  int failures_by_check[CHECKS];

  logic        was_bias_on, was_start_hold;
  logic [15:0] was_clamp, was_hold;
  logic [31:0] was_ramp;
  int          en_events = 0;
  int          en_events_seen = 0;

  int  armed;
  int  full_ramp_for, zero_ramp_for, bias_on_for, start_hold_level_for, since_en_change;
  bit  first_clamp_due;

  function automatic bit all_closed(logic [15:0] units);
    return units === 16'hffff;
  endfunction

  function automatic bit all_open(logic [15:0] units);
    return units === 16'h0000;
  endfunction

  // an unknown bit counts as a change of every unit
  function automatic int changed_units(logic [31:0] earlier, logic [31:0] later);
    logic [31:0] flipped;
    flipped = earlier ^ later;
    if ($isunknown(flipped)) return 32;
    return $countones(flipped);
  endfunction

  initial foreach (failures_by_check[i]) failures_by_check[i] = 0;

  task automatic fail(check_e check, string detail);
    failures++;
    failures_by_check[check]++;
    if (failures <= REPORTED) $display("check failed: %s at %0d ns, %s", check.name(), $time, detail);
  endtask

  task automatic report();
    check_e check;
    for (int i = 0; i < CHECKS; i++) begin
      check = check_e'(i);
      $display("assertion %s: %0d failed", check.name(), failures_by_check[i]);
    end
  endtask

  function automatic bit at_on();
    return bias_on === 1'b1 && start_hold === 1'b0 && all_open(clamp) && all_open(hold) && ramp === '1;
  endfunction

  function automatic bit at_off();
    return bias_on === 1'b0 && start_hold === 1'b1 && all_closed(clamp) && all_closed(hold) && ramp === '0;
  endfunction

  // count every change of en, including pulses between two samples
  always @(en) en_events++;

  // Reset is power-up, so the dwell counts start long: the ramp filter and the start hold have settled.
  always @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      armed <= 0;
      full_ramp_for <= 0;
      zero_ramp_for <= LONG;
      bias_on_for <= 0;
      start_hold_level_for <= LONG;
      since_en_change <= 0;
      first_clamp_due <= 0;
    end else begin
      armed <= armed < 2 ? armed + 1 : 2;

      // assertions from the second cycle after reset
      if (armed == 2) begin
        // one unit a step
        if (changed_units({16'h0, was_clamp}, {16'h0, clamp}) > 1) fail(CLAMP_ONE_UNIT, $sformatf("%h to %h", was_clamp, clamp));
        if (changed_units({16'h0, was_hold}, {16'h0, hold}) > 1) fail(HOLD_ONE_UNIT, $sformatf("%h to %h", was_hold, hold));
        if (changed_units(was_ramp, ramp) > 1) fail(RAMP_ONE_UNIT, $sformatf("%h to %h", was_ramp, ramp));

        // hold opens on a full ramp after its settling time
        if ((was_hold & ~hold) !== 16'h0 && !(was_ramp === '1 && ramp === '1 && full_ramp_for >= 20))
          fail(HOLD_OPENS_ON_SETTLED_RAMP, $sformatf("ramp %h, full for %0d cycles", ramp, full_ramp_for));

        // ramp moves only with the clamps open
        if (ramp !== was_ramp && !(all_open(was_clamp) && all_open(clamp)))
          fail(RAMP_MOVES_WITH_CLAMPS_OPEN, $sformatf("clamp %h", clamp));

        // clamps close on a ramp that has been off for its settling time
        if ((~was_clamp & clamp) !== 16'h0 && !(was_ramp === '0 && ramp === '0 && zero_ramp_for >= 20))
          fail(CLAMPS_CLOSE_ON_SETTLED_ZERO_RAMP, $sformatf("ramp at 0 for %0d cycles", zero_ramp_for));

        // hold closes only with the clamps closed
        if ((~was_hold & hold) !== 16'h0 && !(all_closed(was_clamp) && all_closed(clamp)))
          fail(HOLD_CLOSES_WITH_CLAMPS_CLOSED, $sformatf("clamp %h", clamp));

        // start hold falls after the bias has run, and the first clamp unit opens a cycle later
        if (first_clamp_due && !(all_closed(was_clamp) && changed_units({16'h0, was_clamp}, {16'h0, clamp}) == 1))
          fail(FIRST_CLAMP_OPENS_AFTER_START_HOLD, $sformatf("clamp %h", clamp));
        if (was_start_hold === 1'b1 && start_hold === 1'b0) begin
          if (!(all_closed(clamp) && ramp === '0 && bias_on_for >= 20))
            fail(START_HOLD_FALLS_AFTER_BIAS, $sformatf("clamp %h, ramp %h, bias on for %0d cycles", clamp, ramp, bias_on_for));
        end

        // no short start hold level
        if (start_hold !== was_start_hold && start_hold_level_for < 10)
          fail(START_HOLD_LEVEL_LENGTH, $sformatf("level of %0d cycles", start_hold_level_for));

        // bias goes off only with everything held
        if (was_bias_on === 1'b1 && bias_on === 1'b0
            && !(was_start_hold === 1'b1 && start_hold === 1'b1 && all_closed(clamp) && all_closed(hold)))
          fail(BIAS_OFF_WITH_ALL_HELD, $sformatf("start_hold %b, clamp %h, hold %h", start_hold, clamp, hold));

        // order complete within its time after the last change of en
        if (en_events == en_events_seen && since_en_change >= COMPLETION_CYCLES && !(en ? at_on() : at_off()))
          fail(ORDER_COMPLETE, $sformatf("%0d cycles after en went %b", since_en_change, en));
      end

      // dwell counts, over the cycle that just ended
      full_ramp_for <= ramp === '1 ? full_ramp_for + 1 : 0;
      zero_ramp_for <= ramp === '0 ? (zero_ramp_for < LONG ? zero_ramp_for + 1 : LONG) : 0;
      bias_on_for <= bias_on === 1'b1 ? bias_on_for + 1 : 0;
      start_hold_level_for <= start_hold === was_start_hold ? (start_hold_level_for < LONG ? start_hold_level_for + 1 : LONG) : 1;
      since_en_change <= en_events != en_events_seen ? 1 : since_en_change + 1;
      en_events_seen <= en_events;
      first_clamp_due <= armed == 2 && was_start_hold === 1'b1 && start_hold === 1'b0;

      // outputs of this cycle, for the next
      was_bias_on <= bias_on;
      was_start_hold <= start_hold;
      was_clamp <= clamp;
      was_hold <= hold;
      was_ramp <= ramp;
    end


endmodule
