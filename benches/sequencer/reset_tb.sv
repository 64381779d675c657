// Sequencer reset testbench

`timescale 1ns / 1ps

module reset_tb;

  localparam int SEED_RESETS = 4242;
  localparam int RESETS = 300;
  localparam int STATE_LIMIT = 400;
  localparam int REPORTED = 20;
  localparam int OUTPUT_BITS = 4 + 16 + 16 + 32;

  // the longest order, 138 cycles, and the edge on which the loop looks
  localparam int RESTART_LIMIT = 140;

  typedef enum int {ANYWHERE, IN_ON, IN_RAMP_UP, IN_BIAS_WAITING, CLOCK_STOPPED} target_e;

  logic        clk = 1'b0;
  logic        clock_running = 1'b1;
  logic        rst_n;
  logic        en = 1'b0;
  logic        bias_good = 1'b0;
  realtime     period = 50.0;
  logic        bias_on, start_hold, inm_hold, grip;
  logic [15:0] clamp, hold;
  logic [31:0] ramp;

  int          seed = SEED_RESETS;
  int          unknown_bits = 0;
  int          wrong_bits = 0;
  int          restart_misses = 0;
  int          target_misses = 0;
  int          resets_by_target[5];

  gavot_seq dut (.en_1v8(en), .bias_good_1v8(bias_good), .*);
  sequencer_checks checks (.*);

  always begin
    #(period / 2.0);
    if (clock_running) clk = ~clk;
  end

  function automatic int pick(int low, int high);
    return low + {$random(seed)} % (high - low + 1);
  endfunction

  function automatic bit at_on();
    return bias_on === 1'b1 && start_hold === 1'b0 && inm_hold === 1'b0 && grip === 1'b1
           && clamp === 16'h0 && hold === 16'h0 && ramp === '1;
  endfunction

  function automatic bit at_off();
    return bias_on === 1'b0 && start_hold === 1'b1 && inm_hold === 1'b0 && grip === 1'b0
           && clamp === 16'hffff && hold === 16'hffff && ramp === '0;
  endfunction

  // waiting in BIAS for the bias good, with out held
  function automatic bit held_waiting();
    return bias_on === 1'b1 && start_hold === 1'b1 && inm_hold === 1'b1 && grip === 1'b1
           && clamp === 16'hffff && hold === 16'hffff && ramp === '0;
  endfunction

  // a point inside the cycle, clear of both clock edges
  task automatic into_cycle();
    #(period * pick(10, 40) / 100.0);
  endtask

  // count output bits that are unknown, or known but not at their OFF value
  task automatic check_off(string when);
    logic [OUTPUT_BITS - 1:0] outputs, off;
    int unknown, wrong;
    outputs = {bias_on, start_hold, inm_hold, grip, clamp, hold, ramp};
    off = {1'b0, 1'b1, 1'b0, 1'b0, 16'hffff, 16'hffff, 32'h0};
    unknown = 0;
    wrong = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
      else if (outputs[i] !== off[i]) wrong++;
    unknown_bits += unknown;
    wrong_bits += wrong;
    if ((unknown || wrong) && unknown_bits + wrong_bits <= REPORTED)
      $display("reset check %s at %0d ns: %0d unknown and %0d wrong output bits", when, $time, unknown, wrong);
  endtask

  // run the order to the chosen point, with en pulses on the way
  task automatic approach(target_e target);
    int cycles;
    case (target)
      IN_ON: begin
        en = 1'b1;
        bias_good = 1'b1;
        cycles = 0;
        while (!at_on() && cycles < STATE_LIMIT) begin
          @(posedge clk);
          cycles++;
        end
        if (!at_on()) target_misses++;
        repeat (pick(0, 30)) @(posedge clk);
      end
      IN_RAMP_UP: begin
        en = 1'b0;
        bias_good = 1'b0;
        cycles = 0;
        while (!at_off() && cycles < STATE_LIMIT) begin
          @(posedge clk);
          cycles++;
        end
        into_cycle();
        en = 1'b1;
        bias_good = 1'b1;
        cycles = 0;
        while (ramp === '0 && cycles < STATE_LIMIT) begin
          @(posedge clk);
          cycles++;
        end
        if (cycles >= STATE_LIMIT) target_misses++;
        repeat (pick(0, 20)) begin
          if (ramp === '1) break;
          @(posedge clk);
        end
      end
      IN_BIAS_WAITING: begin
        en = 1'b0;
        bias_good = 1'b0;
        cycles = 0;
        while (!at_off() && cycles < STATE_LIMIT) begin
          @(posedge clk);
          cycles++;
        end
        into_cycle();
        en = 1'b1;
        cycles = 0;
        while (!held_waiting() && cycles < STATE_LIMIT) begin
          @(posedge clk);
          cycles++;
        end
        if (!held_waiting()) target_misses++;
        repeat (pick(0, 60)) @(posedge clk);
      end
      default: begin
        repeat (pick(0, 4)) begin
          if (pick(0, 3) == 0) bias_good = ~bias_good;
          else en = ~en;
          repeat (pick(1, 120)) @(posedge clk);
          into_cycle();
        end
        repeat (pick(0, 60)) @(posedge clk);
      end
    endcase
    into_cycle();
  endtask

  task automatic reset_once(target_e target);
    resets_by_target[target]++;
    approach(target);

    // assert reset off the clock edges, and look one cycle later
    if (target == CLOCK_STOPPED) begin
      @(negedge clk);
      clock_running = 1'b0;
      rst_n = 1'b0;
      #(period);
      check_off("with the clock stopped");
      clock_running = 1'b1;
    end else begin
      rst_n = 1'b0;
      #(period);
      check_off("one cycle after reset");
    end

    // hold reset for a while, then release it off the clock edges
    repeat (pick(0, 5)) @(posedge clk);
    into_cycle();
    check_off("before release");
    en = pick(0, 1);
    bias_good = pick(0, 1);
    rst_n = 1'b1;
    @(posedge clk);
    into_cycle();
    if (en === 1'b0) check_off("after release with en low");

    // the order must start again from OFF
    en = 1'b1;
    bias_good = 1'b1;
    begin
      int cycles = 0;
      while (!at_on() && cycles < RESTART_LIMIT) begin
        @(posedge clk);
        cycles++;
      end
      if (!at_on()) begin
        restart_misses++;
        $display("no restart to ON within %0d cycles after reset at %0d ns", RESTART_LIMIT, $time);
      end
    end
    en = pick(0, 1);
    bias_good = pick(0, 1);
    repeat (pick(1, 150)) @(posedge clk);
  endtask

  initial begin
    foreach (resets_by_target[i]) resets_by_target[i] = 0;

    // power-up: every flop starts unknown
    rst_n = 1'b0;
    #(period * 0.3);
    check_off("at power-up");
    #(period);
    check_off("one cycle after power-up");
    rst_n = 1'b1;
    into_cycle();

    for (int index = 0; index < RESETS; index++) begin
      case (index % 10)
        0, 1, 2: reset_once(ANYWHERE);
        3, 4: reset_once(IN_ON);
        5, 6: reset_once(IN_RAMP_UP);
        7, 8: reset_once(IN_BIAS_WAITING);
        default: reset_once(CLOCK_STOPPED);
      endcase
      if (index % 60 == 59) $display("reset bench: %0d resets done", index + 1);
    end

    $display("reset bench: %0d anywhere, %0d in ON, %0d in RAMP_UP, %0d waiting in BIAS, %0d with the clock stopped",
             resets_by_target[ANYWHERE], resets_by_target[IN_ON], resets_by_target[IN_RAMP_UP],
             resets_by_target[IN_BIAS_WAITING], resets_by_target[CLOCK_STOPPED]);
    checks.report();
    $display("reset bench result: %0d unknown output bits, %0d wrong output bits, %0d restart misses, %0d target misses, %0d assertion failures",
             unknown_bits, wrong_bits, restart_misses, target_misses, checks.failures);
    $finish;
  end

endmodule
