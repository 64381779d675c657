// Sequencer function testbench

`timescale 1ns / 1ps

module sequencer_tb;
  import sequencer_model_pkg::*;

  localparam int SEED_PULSES_16MHZ = 1616;
  localparam int SEED_PULSES_20MHZ = 2020;
  localparam int SEED_PULSES_25MHZ = 2525;
  localparam int SWEEP_CYCLES = 200;
  localparam int RANDOM_PULSES = 300;
  localparam int SETTLE_LIMIT = 400;
  localparam int CYCLE_LIMIT = 5_000_000;
  localparam int REPORTED = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  realtime     half_period = 25.0;
  logic        bias_on, start_hold;
  logic [15:0] clamp, hold;
  logic [31:0] ramp;

  int          seed;
  int          cycles = 0;
  int          mismatches = 0;
  int          settle_misses = 0;
  int          coverage_misses = 0;
  int          length_misses = 0;
  int          since_change = 0;
  int          longest_order = 0;
  int          en_events = 0;
  int          en_events_seen = 0;
  bit          order_done = 1'b1;
  int          changes_seen[PHASES];
  int          bias_changes_seen[20];
  int          failed;

  sequencer_model model;

  gavot_seq dut (.en_1v8(en), .*);
  sequencer_checks checks (.*);

  always #(half_period) clk = ~clk;

  always @(en) en_events++;

  // Step the model on the same edges as the sequencer. Note the phase and cycle
  // in which each change of en arrives, and the time from the last change to ON or OFF.
  always @(posedge clk or negedge rst_n)
    if (model != null) begin
      if (!rst_n) model.reset();
      else begin
        if (model.change_due()) begin
          changes_seen[model.phase]++;
          if (model.phase == BIAS && model.age < 20) bias_changes_seen[model.age]++;
        end
        if (en_events != en_events_seen) begin
          en_events_seen = en_events;
          since_change = 0;
          order_done = 0;
        end
        else since_change++;
        model.clock_edge(en);
        if (!order_done && model.steady(en)) begin
          order_done = 1;
          if (since_change > longest_order) longest_order = since_change;
        end
      end
    end

  // compare with the model each cycle
  always @(negedge clk)
    if (rst_n && model != null) begin
      cycles++;
      if (cycles > CYCLE_LIMIT) $fatal(1, "sequencer bench: cycle limit of %0d reached", CYCLE_LIMIT);
      if (bias_on !== model.bias_on || start_hold !== model.start_hold || clamp !== model.clamp_bits()
          || hold !== model.hold_bits() || ramp !== model.ramp_bits()) begin
        mismatches++;
        if (mismatches <= REPORTED)
          $display("model mismatch at %0d ns in %s cycle %0d: bias_on %b/%b start_hold %b/%b clamp %h/%h hold %h/%h ramp %h/%h",
                   $time, model.phase_name(), model.age, bias_on, model.bias_on, start_hold, model.start_hold,
                   clamp, model.clamp_bits(), hold, model.hold_bits(), ramp, model.ramp_bits());
      end
    end

  // Wait whole cycles, then move to a random point inside the next one.
  // The point keeps clear of both edges, so en never races a sampling edge.
  task automatic wait_cycles(int count);
    int fraction;
    repeat (count) @(posedge clk);
    fraction = 10 + {$random(seed)} % 30;
    if ({$random(seed)} % 2) fraction += 50;
    #(2.0 * half_period * fraction / 100.0);
  endtask

  task automatic settle();
    int waited = 0;
    while (!model.steady(en) && waited < SETTLE_LIMIT) begin
      wait_cycles(1);
      waited++;
    end
    if (!model.steady(en)) begin
      settle_misses++;
      $display("model did not settle with en %b at %0d ns", en, $time);
    end
    wait_cycles(5);
  endtask

  // en dropped at each delay on the way up, and raised at each delay on the way down
  task automatic sweep_changes();
    for (int delay = 1; delay <= SWEEP_CYCLES; delay++) begin
      en = 1'b1;
      settle();
      en = 1'b0;
      wait_cycles(delay);
      en = 1'b1;
      settle();
      en = 1'b0;
      settle();
      en = 1'b1;
      wait_cycles(delay);
      en = 1'b0;
      settle();
    end
  endtask

  // one-cycle pulses against the running order, in both directions
  task automatic sweep_pulses();
    for (int delay = 1; delay <= SWEEP_CYCLES; delay++) begin
      en = 1'b1;
      wait_cycles(delay);
      en = 1'b0;
      wait_cycles(1);
      en = 1'b1;
      settle();
      en = 1'b0;
      wait_cycles(delay);
      en = 1'b1;
      wait_cycles(1);
      en = 1'b0;
      settle();
    end
  endtask

  // edges from the first one that samples en to the one that enters ON or OFF
  task automatic order_length(bit level, int expected);
    int edges = -1;
    en = level;
    while (!(model.phase == (level ? ON : OFF)) && edges < SETTLE_LIMIT) begin
      @(posedge clk);
      #1;
      edges++;
    end
    $display("sequencer bench: order to %s in %0d cycles", level ? "ON" : "OFF", edges);
    if (edges != expected) begin
      length_misses++;
      $display("order length: %0d cycles to %s, expected %0d", edges, level ? "ON" : "OFF", expected);
    end
    wait_cycles(5);
  endtask

  task automatic random_pulses(int pulses);
    int width;
    for (int pulse = 0; pulse < pulses; pulse++) begin
      case ({$random(seed)} % 4)
        0: width = 1 + {$random(seed)} % 4;
        1: width = 5 + {$random(seed)} % 36;
        2: width = 41 + {$random(seed)} % 120;
        default: width = 161 + {$random(seed)} % 100;
      endcase
      en = ~en;
      wait_cycles(width);
    end
    en = 1'b0;
    settle();
  endtask

  task automatic run_clock(realtime period, int pulse_seed);
    half_period = period / 2.0;
    seed = pulse_seed;
    $display("sequencer bench: clock period %0.1f ns, seed %0d", period, pulse_seed);
    wait_cycles(2);
    order_length(1'b1, 168);
    order_length(1'b0, 123);
    sweep_changes();
    $display("sequencer bench: change sweep done, %0d cycles so far", cycles);
    sweep_pulses();
    $display("sequencer bench: pulse sweep done, %0d cycles so far", cycles);
    random_pulses(RANDOM_PULSES);
    $display("sequencer bench: random pulses done, %0d cycles so far", cycles);
  endtask

  initial begin
    foreach (changes_seen[i]) changes_seen[i] = 0;
    foreach (bias_changes_seen[i]) bias_changes_seen[i] = 0;
    model = new();
    seed = SEED_PULSES_20MHZ;
    #(3.3 * half_period);
    rst_n = 1'b1;

    run_clock(62.5, SEED_PULSES_16MHZ);
    run_clock(50.0, SEED_PULSES_20MHZ);
    run_clock(40.0, SEED_PULSES_25MHZ);

    // every phase must see en change, and BIAS in each of its cycles
    for (int phase = 0; phase < PHASES; phase++)
      if (changes_seen[phase] == 0) begin
        coverage_misses++;
        $display("coverage: no en change seen in %s", model.name_of(phase));
      end
    for (int age = 0; age < 20; age++)
      if (bias_changes_seen[age] == 0) begin
        coverage_misses++;
        $display("coverage: no en change seen in cycle %0d of BIAS", age);
      end
    for (int phase = 0; phase < PHASES; phase++)
      $display("coverage: %0d en changes seen in %s", changes_seen[phase], model.name_of(phase));

    checks.report();
    $display("sequencer bench: longest order after the last change of en took %0d cycles", longest_order);
    failed = mismatches + settle_misses + coverage_misses + length_misses + checks.failures;
    $display("sequencer bench: %0d cycles, %0d model mismatches, %0d settle misses, %0d coverage misses, %0d order length misses, %0d assertion failures",
             cycles, mismatches, settle_misses, coverage_misses, length_misses, checks.failures);
    $display("sequencer bench result: %0d failed checks", failed);
    $finish;
  end

endmodule
