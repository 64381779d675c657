// Order assertions on the sequencer outputs

`timescale 1ns / 1ps

module sequencer_checks (
  input logic        clk,
  input logic        rst_n,
  input logic        en,
  input logic        bias_good,
  input logic        bias_on,
  input logic        start_hold,
  input logic        inm_hold,
  input logic        grip,
  input logic [15:0] clamp,
  input logic [15:0] hold,
  input logic [31:0] ramp
);

  localparam int LONG = 1_000_000;
  localparam int GRIP_CYCLES = 20;
  localparam int BIAS_GOOD_CYCLES = 20;
  localparam int LEG_SPACING = 2;
  localparam int TRICKLE_CYCLES = 6;
  localparam int SETTLE_CYCLES = 10;
  localparam int TAIL_CYCLES = 10;
  localparam int REPORTED = 20;

  // Two flops of synchroniser, then the longest order of the interface's counts:
  // GRIP 20, BIAS 20, OPEN 16, TRICKLE 6, RAMP_UP 32, SETTLE 10 and RELEASE 32.
  localparam int COMPLETION_CYCLES = 2 + 20 + 20 + 16 + 6 + 32 + 10 + 32;

  typedef enum int {
    CLAMP_ONE_UNIT, HOLD_ONE_UNIT, RAMP_ONE_UNIT, THERMOMETER_SHAPE, LEGS_TWO_CYCLES_APART,
    STAGE_MOVES_WITH_OUT_HELD, LEGS_MOVE_ON_FULL_STAGE, RAMP_RISES_ON_SETTLED_CLAMPS, LEGS_OPEN_ON_SETTLED_RAMP,
    CLAMPS_CLOSE_ON_SETTLED_RAMP, BIAS_EDGE_WITH_ALL_HELD, GRIP_EDGE_WITH_STAGE_OFF, HOLDS_ON_CLAMPED_STAGE,
    OFF_LEVELS, BIAS_ENDS_AFTER_GOOD, ORDER_COMPLETE
  } check_e;
  localparam int CHECKS = 16;

  int failures = 0;
  int failures_by_check[CHECKS];

  logic        was_bias_on, was_start_hold, was_inm_hold, was_grip;
  logic [15:0] was_clamp, was_hold;
  logic [31:0] was_ramp;
  int          input_events = 0;
  int          input_events_at_edge = 0;

  int  armed;
  int  grip_for, since_leg_move, since_input_change, good_in_bias;
  int  open_clamps_for, full_ramp_for, zero_ramp_for;
  logic [1:0] good_samples;

  function automatic bit all_closed(logic [15:0] units);
    return units === 16'hffff;
  endfunction

  function automatic bit all_open(logic [15:0] units);
    return units === 16'h0000;
  endfunction

  // closed units on top, open ones from unit 0 up
  function automatic bit thermometer(logic [31:0] units, int width, bit ones_low);
    logic [31:0] filled;
    if ($isunknown(units)) return 0;
    for (int count = 0; count <= width; count++) begin
      filled = ones_low ? (64'h1 << count) - 1 : ~((64'h1 << count) - 1) & ((64'h1 << width) - 1);
      if (units == filled) return 1;
    end
    return 0;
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
    return bias_on === 1'b1 && start_hold === 1'b0 && inm_hold === 1'b0 && grip === 1'b1
           && all_open(clamp) && all_open(hold) && ramp === '1;
  endfunction

  function automatic bit at_off();
    return bias_on === 1'b0 && start_hold === 1'b1 && inm_hold === 1'b0 && grip === 1'b0
           && all_closed(clamp) && all_closed(hold) && ramp === '0;
  endfunction

  // the bias on and the stage clamped with out held, waiting for the bias good
  function automatic bit held_waiting();
    return bias_on === 1'b1 && start_hold === 1'b1 && inm_hold === 1'b1 && grip === 1'b1
           && all_closed(clamp) && all_closed(hold) && ramp === '0;
  endfunction

  function automatic bit stage_off(logic [15:0] clamps, logic [15:0] legs, logic [31:0] units);
    return all_closed(clamps) && all_closed(legs) && units === '0;
  endfunction

  // count every change of en and bias good, including pulses between two samples
  always @(en or bias_good) input_events++;

  // Keep the bias good as the order sees it, two edges late, and count the cycles with the bias
  // on in which it was true. Count the edges since the first one that samples a change of en or
  // bias good, which is edge 0.
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      good_samples <= 2'b00;
      good_in_bias <= 0;
      since_input_change <= 0;
    end else begin
      good_samples <= {good_samples[0], bias_good};
      good_in_bias <= bias_on === 1'b1 && good_samples[1] === 1'b1 ? good_in_bias + 1 : 0;
      since_input_change <= input_events != input_events_at_edge ? 0 : since_input_change + 1;
      input_events_at_edge <= input_events;
    end

  always @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      armed <= 0;
      grip_for <= 0;
      since_leg_move <= LONG;
      // reset is power-up, so the ramp filter has settled at 0
      open_clamps_for <= 0;
      full_ramp_for <= 0;
      zero_ramp_for <= LONG;
    end else begin
      armed <= armed < 2 ? armed + 1 : 2;

      // assertions from the second cycle after reset
      if (armed == 2) begin
        // one unit a step, and the legs two cycles apart
        if (changed_units({16'h0, was_clamp}, {16'h0, clamp}) > 1) fail(CLAMP_ONE_UNIT, $sformatf("%h to %h", was_clamp, clamp));
        if (changed_units({16'h0, was_hold}, {16'h0, hold}) > 1) fail(HOLD_ONE_UNIT, $sformatf("%h to %h", was_hold, hold));
        if (changed_units(was_ramp, ramp) > 1) fail(RAMP_ONE_UNIT, $sformatf("%h to %h", was_ramp, ramp));
        if (!thermometer({16'h0, clamp}, 16, 0) || !thermometer({16'h0, hold}, 16, 0) || !thermometer(ramp, 32, 1))
          fail(THERMOMETER_SHAPE, $sformatf("clamp %h, hold %h, ramp %h", clamp, hold, ramp));
        if (hold !== was_hold && since_leg_move < LEG_SPACING)
          fail(LEGS_TWO_CYCLES_APART, $sformatf("legs moved %0d cycle after the last move", since_leg_move));

        // the ramp and the clamps move only with out held
        if ((ramp !== was_ramp || clamp !== was_clamp)
            && !(was_grip === 1'b1 && grip === 1'b1 && all_closed(was_hold) && all_closed(hold)))
          fail(STAGE_MOVES_WITH_OUT_HELD, $sformatf("grip %b, hold %h", grip, hold));

        // legs move only on a fully biased, unclamped stage
        if (hold !== was_hold
            && !(was_grip === 1'b1 && grip === 1'b1 && all_open(was_clamp) && all_open(clamp) && was_ramp === '1 && ramp === '1))
          fail(LEGS_MOVE_ON_FULL_STAGE, $sformatf("grip %b, clamp %h, ramp %h", grip, clamp, ramp));

        // each move of the stage waits for the one before it to settle
        if (ramp !== was_ramp && ramp !== '0 && was_ramp === '0 && open_clamps_for < TRICKLE_CYCLES)
          fail(RAMP_RISES_ON_SETTLED_CLAMPS, $sformatf("clamps open for %0d cycles", open_clamps_for));
        if ((was_hold & ~hold) !== 16'h0 && full_ramp_for < SETTLE_CYCLES)
          fail(LEGS_OPEN_ON_SETTLED_RAMP, $sformatf("ramp full for %0d cycles", full_ramp_for));
        if ((~was_clamp & clamp) !== 16'h0 && zero_ramp_for < TAIL_CYCLES)
          fail(CLAMPS_CLOSE_ON_SETTLED_RAMP, $sformatf("ramp at 0 for %0d cycles", zero_ramp_for));

        // bias edges only with the stage clamped, inm and G held and out held long enough
        if (bias_on !== was_bias_on
            && !(stage_off(was_clamp, was_hold, was_ramp) && stage_off(clamp, hold, ramp)
                 && was_start_hold === 1'b1 && start_hold === 1'b1 && was_inm_hold === 1'b1 && inm_hold === 1'b1
                 && grip === 1'b1 && grip_for >= GRIP_CYCLES))
          fail(BIAS_EDGE_WITH_ALL_HELD, $sformatf("start_hold %b, inm_hold %b, grip %b for %0d cycles, clamp %h, hold %h",
                                                  start_hold, inm_hold, grip, grip_for, clamp, hold));

        // grip edges only with the bias off and the stage clamped
        if (grip !== was_grip
            && !(was_bias_on === 1'b0 && bias_on === 1'b0 && stage_off(was_clamp, was_hold, was_ramp) && stage_off(clamp, hold, ramp)))
          fail(GRIP_EDGE_WITH_STAGE_OFF, $sformatf("bias_on %b, clamp %h, hold %h", bias_on, clamp, hold));

        // G and inm are held only on a clamped stage
        if ((start_hold !== 1'b0 || inm_hold !== 1'b0) && !stage_off(clamp, hold, ramp))
          fail(HOLDS_ON_CLAMPED_STAGE, $sformatf("start_hold %b, inm_hold %b, clamp %h", start_hold, inm_hold, clamp));

        // with inm free and G held, every output is idle
        if (start_hold === 1'b1 && inm_hold === 1'b0 && !at_off())
          fail(OFF_LEVELS, $sformatf("bias_on %b, grip %b, clamp %h, hold %h, ramp %h", bias_on, grip, clamp, hold, ramp));

        // the clamps open only after the bias good has been seen for its count
        if (was_start_hold === 1'b1 && start_hold === 1'b0 && good_in_bias < BIAS_GOOD_CYCLES)
          fail(BIAS_ENDS_AFTER_GOOD, $sformatf("bias good for %0d cycles of bias", good_in_bias));

        // ON, OFF or the held wait within the longest order of the last change of en or bias good
        if (input_events == input_events_at_edge && since_input_change >= COMPLETION_CYCLES
            && !(en === 1'b0 ? at_off() : at_on() || (bias_good === 1'b0 && held_waiting())))
          fail(ORDER_COMPLETE, $sformatf("%0d cycles after en %b and bias good %b", since_input_change, en, bias_good));
      end

      // dwell counts, over the cycle that just ended
      grip_for <= grip === 1'b1 && was_grip === 1'b1 ? (grip_for < LONG ? grip_for + 1 : LONG) : grip === 1'b1;
      since_leg_move <= hold !== was_hold ? 1 : (since_leg_move < LONG ? since_leg_move + 1 : LONG);
      open_clamps_for <= all_open(clamp) ? (open_clamps_for < LONG ? open_clamps_for + 1 : LONG) : 0;
      full_ramp_for <= ramp === '1 ? (full_ramp_for < LONG ? full_ramp_for + 1 : LONG) : 0;
      zero_ramp_for <= ramp === '0 ? (zero_ramp_for < LONG ? zero_ramp_for + 1 : LONG) : 0;

      // outputs of this cycle, for the next
      was_bias_on <= bias_on;
      was_start_hold <= start_hold;
      was_inm_hold <= inm_hold;
      was_grip <= grip;
      was_clamp <= clamp;
      was_hold <= hold;
      was_ramp <= ramp;
    end

endmodule
