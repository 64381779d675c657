// Sequencer function testbench

`timescale 1ns / 1ps

module sequencer_tb;
  import sequencer_model_pkg::*;

  localparam int SEED_PULSES_16MHZ = 1616;
  localparam int SEED_PULSES_20MHZ = 2020;
  localparam int SEED_PULSES_25MHZ = 2525;
  localparam int SWEEP_CYCLES = 145;
  localparam int RANDOM_CHANGES = 400;
  localparam int SETTLE_LIMIT = 400;
  localparam int CYCLE_LIMIT = 5_000_000;
  localparam int REPORTED = 20;
  localparam int ORDER_UP_CYCLES = 138;
  localparam int ORDER_DOWN_CYCLES = 122;
  localparam int LATE_GOOD_CYCLES = 40;
  localparam int ABSENT_GOOD_CYCLES = 300;
  localparam int BIAS_CYCLES = 20;
  localparam real NARROWEST_PULSE = 0.4;

  localparam int OFFSETS = 9;
  localparam int FORCED_PULSES = 24;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        bias_good = 1'b0;
  realtime     half_period = 25.0;
  logic        bias_on, start_hold, inm_hold, grip;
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
  int          input_events = 0;
  int          input_events_seen = 0;
  bit          order_done = 1'b1;
  int          changes_seen[PHASES];
  int          cycle_changes_seen[PHASES][32];
  int          late_goods = 0;
  int          returned_goods = 0;
  int          absent_goods = 0;
  bit          good_seen = 1'b0;
  bit          good_dropped_in_bias = 1'b0;
  int          gated_pulses = 0;
  int          short_pulses = 0;
  int          forced_pulse_changes = 0;
  bit          forcing = 1'b0;
  real         narrowest = 1.0;
  realtime     gated_rise = 0.0;
  realtime     last_rise = 0.0;
  int          failed;

  sequencer_model model;

  gavot_seq dut (.en_1v8(en), .bias_good_1v8(bias_good), .*);
  sequencer_checks checks (.*);

  always #(half_period) clk = ~clk;

  always @(posedge clk) last_rise = $realtime;

  // offsets of an en change from a clock edge, in ps
  function automatic int offset_ps(int index);
    case (index)
      0: return 10;
      1: return 20;
      2: return 50;
      3: return 100;
      4: return 200;
      5: return 500;
      6: return 1000;
      7: return 2000;
      default: return 5000;
    endcase
  endfunction

  always @(en or bias_good) input_events++;

  // Step the model on the same edges as the sequencer. Note the phase and cycle in which each
  // change of en arrives, what the bias good does in BIAS, and the time from the last change to
  // ON or OFF.
  always @(posedge clk or negedge rst_n)
    if (model != null) begin
      if (!rst_n) model.reset();
      else begin
        if (model.change_due()) begin
          changes_seen[model.phase]++;
          if (model.age < 32) cycle_changes_seen[model.phase][model.age]++;
        end
        note_bias_good();
        if (input_events != input_events_seen) begin
          input_events_seen = input_events;
          since_change = 0;
          order_done = 0;
        end
        else since_change++;
        model.clock_edge(en, bias_good);
        if (!order_done && model.steady(en, bias_good)) begin
          order_done = 1;
          if (since_change > longest_order) longest_order = since_change;
        end
      end
    end

  // late, dropped and absent bias good as the order sees it in BIAS
  task automatic note_bias_good();
    bit good;
    good = model.good_second;
    if (model.phase == BIAS) begin
      if (good && !good_seen && model.age > 0) begin
        late_goods++;
        if (good_dropped_in_bias) returned_goods++;
      end
      if (!good && good_seen && model.age > 0) good_dropped_in_bias = 1'b1;
      if (!good && model.age == ABSENT_GOOD_CYCLES) absent_goods++;
    end
    else good_dropped_in_bias = 1'b0;
    good_seen = good;
  endtask

  // compare with the model each cycle
  always @(negedge clk)
    if (rst_n && model != null) begin
      cycles++;
      if (cycles > CYCLE_LIMIT) $fatal(1, "sequencer bench: cycle limit of %0d reached", CYCLE_LIMIT);
      if (bias_on !== model.bias_on || start_hold !== model.start_hold || inm_hold !== model.inm_hold
          || grip !== model.grip || clamp !== model.clamp_bits() || hold !== model.hold_bits()
          || ramp !== model.ramp_bits()) begin
        mismatches++;
        if (mismatches <= REPORTED)
          $display("model mismatch at %0d ns in %s cycle %0d: bias_on %b/%b start_hold %b/%b inm_hold %b/%b grip %b/%b clamp %h/%h hold %h/%h ramp %h/%h",
                   $time, model.phase_name(), model.age, bias_on, model.bias_on, start_hold, model.start_hold,
                   inm_hold, model.inm_hold, grip, model.grip, clamp, model.clamp_bits(), hold, model.hold_bits(),
                   ramp, model.ramp_bits());
      end
    end

  // Every pulse of the gated clock must be a whole pulse of clk: it rises with clk and lasts
  // at least 40 % of the period.
  always @(posedge dut.state_clk)
    if (rst_n && !forcing) begin
      gated_pulses++;
      gated_rise = $realtime;
      if (clk !== 1'b1) begin
        short_pulses++;
        $display("gated clock rose at %0.3f ns with clk %b", $realtime, clk);
      end
    end

  always @(negedge dut.state_clk)
    if (rst_n && !forcing && gated_rise > 0.0) begin
      real width;
      width = ($realtime - gated_rise) / (2.0 * half_period);
      if (width < narrowest) narrowest = width;
      if (width < NARROWEST_PULSE) begin
        short_pulses++;
        if (short_pulses <= REPORTED) $display("gated clock pulse of %0.1f %% of the period at %0.3f ns", 100.0 * width, $realtime);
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

  // en, with a bias good that follows it
  task automatic enable(bit level);
    en = level;
    bias_good = level;
  endtask

  task automatic settle();
    int waited = 0;
    while (!model.steady(en, bias_good) && waited < SETTLE_LIMIT) begin
      wait_cycles(1);
      waited++;
    end
    if (!model.steady(en, bias_good)) begin
      settle_misses++;
      $display("model did not settle with en %b and bias good %b at %0d ns", en, bias_good, $time);
    end
    wait_cycles(5);
  endtask

  task automatic wait_for_phase(phase_e phase, int age);
    int waited = 0;
    while (!(model.phase == phase && model.age == age) && waited < SETTLE_LIMIT) begin
      @(posedge clk);
      #1;
      waited++;
    end
    if (waited >= SETTLE_LIMIT) begin
      settle_misses++;
      $display("model did not reach %s cycle %0d at %0d ns", model.name_of(phase), age, $time);
    end
  endtask

  // en dropped at each delay on the way up, and raised at each delay on the way down
  task automatic sweep_changes();
    for (int delay = 1; delay <= SWEEP_CYCLES; delay++) begin
      enable(1'b1);
      settle();
      enable(1'b0);
      wait_cycles(delay);
      enable(1'b1);
      settle();
      enable(1'b0);
      settle();
      enable(1'b1);
      wait_cycles(delay);
      enable(1'b0);
      settle();
    end
  endtask

  // one-cycle pulses against the running order, in both directions
  task automatic sweep_pulses();
    for (int delay = 1; delay <= SWEEP_CYCLES; delay++) begin
      enable(1'b1);
      wait_cycles(delay);
      enable(1'b0);
      wait_cycles(1);
      enable(1'b1);
      settle();
      enable(1'b0);
      wait_cycles(delay);
      enable(1'b1);
      wait_cycles(1);
      enable(1'b0);
      settle();
    end
  endtask

  // edges from the first one that samples en to the one that enters ON or OFF
  task automatic order_length(bit level, int expected);
    int edges = -1;
    enable(level);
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

  // the bias good arriving at each cycle of BIAS and later, then a long wait without it
  task automatic bias_good_late();
    for (int delay = 0; delay <= LATE_GOOD_CYCLES; delay++) begin
      en = 1'b1;
      wait_for_phase(BIAS, 0);
      wait_cycles(delay);
      bias_good = 1'b1;
      settle();
      enable(1'b0);
      settle();
    end
    for (int delay = 60; delay <= ABSENT_GOOD_CYCLES + 20; delay += 60) begin
      en = 1'b1;
      wait_cycles(delay);
      bias_good = 1'b1;
      settle();
      enable(1'b0);
      settle();
    end
  endtask

  // The bias good drops for a few cycles, the order seeing the drop at each edge of BIAS. A change
  // of the pin before edge k of GRIP reaches the order at edge k + 2, and BIAS begins at edge 20.
  task automatic bias_good_dropping();
    int width;
    for (int index = 0; index < 5; index++)
      for (int edge_seen = 0; edge_seen <= BIAS_CYCLES + 1; edge_seen++) begin
        case (index)
          0: width = 1;
          1: width = 2;
          2: width = 3;
          3: width = 7;
          default: width = 25;
        endcase
        enable(1'b1);
        wait_for_phase(GRIP, 17);
        wait_cycles(edge_seen);
        bias_good = 1'b0;
        wait_cycles(width);
        bias_good = 1'b1;
        settle();
        enable(1'b0);
        settle();
      end
  endtask

  // no bias good: the order waits in BIAS with out held, and leaves by en or a late bias good
  task automatic bias_good_absent();
    for (int exit = 0; exit < 2; exit++) begin
      en = 1'b1;
      bias_good = 1'b0;
      wait_cycles(ABSENT_GOOD_CYCLES + 40);
      if (!model.steady(en, bias_good) || model.phase != BIAS) begin
        settle_misses++;
        $display("no bias good: the model is in %s at %0d ns", model.phase_name(), $time);
      end
      if (exit == 0) enable(1'b0);
      else bias_good = 1'b1;
      settle();
      enable(1'b0);
      settle();
    end
  endtask

  // move to offset_ps from the first rising or falling clock edge that leaves it in the future
  task automatic near_edge(bit rising, int offset_ps);
    realtime target;
    target = last_rise + (rising ? 0.0 : half_period) + offset_ps / 1000.0;
    while (target <= $realtime) target += 2.0 * half_period;
    #(target - $realtime);
  endtask

  // en changes close to both clock edges while the clock gate opens and closes
  task automatic edge_offsets();
    int offset;
    for (int rising = 0; rising < 2; rising++)
      for (int index = 0; index < OFFSETS; index++)
        for (int sign = -1; sign <= 1; sign += 2) begin
          offset = sign * offset_ps(index);

          // from OFF with the clock stopped, pulses across one edge or of 1 to 3 cycles
          if (sign < 0) begin
            near_edge(rising, offset);
            enable(1'b1);
            near_edge(rising, -offset);
            enable(1'b0);
            settle();
          end
          for (int width = 1; width <= 3; width++) begin
            near_edge(rising, offset);
            enable(1'b1);
            repeat (width) near_edge(rising, offset);
            enable(1'b0);
            near_edge(rising, offset);
            enable(1'b1);
            near_edge(rising, offset);
            enable(1'b0);
            settle();
          end

          // a pulse between two edges, which the order must ignore
          if (sign > 0) begin
            near_edge(rising, offset);
            enable(1'b1);
            #(half_period / 2.0);
            enable(1'b0);
            settle();
          end

          // en rising at the edge that enters OFF, as the clock gate closes
          enable(1'b1);
          wait_cycles(25);
          enable(1'b0);
          wait_for_phase(LOOSE, 19);
          #((rising ? 2.0 * half_period : 3.0 * half_period) - 1.0 + offset / 1000.0);
          enable(1'b1);
          settle();
          enable(1'b0);
          settle();
        end
  endtask

  // A short pulse forced onto the gated clock in OFF as en rises, as the gate can give when en
  // rises within its latch's window. It may change only the first flop of each synchroniser.
  task automatic forced_short_pulses();
    logic [79:0] earlier, later;
    for (int trial = 0; trial < FORCED_PULSES; trial++) begin
      enable(1'b1);
      wait_cycles(25);
      enable(1'b0);
      wait_for_phase(LOOSE, 19);
      #(2.0 * half_period - 2.0 - trial % 3);
      bias_good = ~bias_good;
      wait_cycles(1 + trial % 4);
      if (dut.clock_on !== 1'b0 || model.phase != OFF) begin
        settle_misses++;
        $display("forced pulse: the clock gate is not closed in OFF at %0d ns", $time);
      end
      near_edge(1'b1, 1);
      en = 1'b1;
      #0.001;
      earlier = {dut.state, dut.count, dut.en_seen, dut.en_sync, dut.good_sync, outputs()};
      forcing = 1'b1;
      force dut.clock_gate.m0 = 1'b1;
      #(0.2 * half_period);
      release dut.clock_gate.m0;
      #0.001;
      forcing = 1'b0;
      later = {dut.state, dut.count, dut.en_seen, dut.en_sync, dut.good_sync, outputs()};
      if (later !== earlier) begin
        forced_pulse_changes++;
        if (forced_pulse_changes <= REPORTED)
          $display("forced pulse at %0d ns changed state, count, en_seen, en_sync, good_sync or an output: %h to %h",
                   $time, earlier, later);
      end

      // the first en flop took en one edge early
      model.en_first = dut.en_meta;
      settle();
      enable(1'b0);
      settle();
    end
  endtask

  function automatic logic [67:0] outputs();
    return {bias_on, start_hold, inm_hold, grip, clamp, hold, ramp};
  endfunction

  // random changes of en, with the bias good following it, late, or dropping
  task automatic random_changes(int changes);
    int width;
    for (int change = 0; change < changes; change++) begin
      case ({$random(seed)} % 4)
        0: width = 1 + {$random(seed)} % 4;
        1: width = 5 + {$random(seed)} % 36;
        2: width = 41 + {$random(seed)} % 120;
        default: width = 161 + {$random(seed)} % 100;
      endcase
      case ({$random(seed)} % 8)
        0: bias_good = ~bias_good;
        1: begin
          en = ~en;
          bias_good = 1'b0;
        end
        default: enable(~en);
      endcase
      wait_cycles(width);
    end
    enable(1'b0);
    settle();
  endtask

  task automatic run_clock(realtime period, int pulse_seed);
    half_period = period / 2.0;
    seed = pulse_seed;
    $display("sequencer bench: clock period %0.1f ns, seed %0d", period, pulse_seed);
    wait_cycles(2);
    order_length(1'b1, ORDER_UP_CYCLES);
    order_length(1'b0, ORDER_DOWN_CYCLES);
    sweep_changes();
    $display("sequencer bench: change sweep done, %0d cycles so far", cycles);
    sweep_pulses();
    $display("sequencer bench: pulse sweep done, %0d cycles so far", cycles);
    bias_good_late();
    bias_good_dropping();
    bias_good_absent();
    $display("sequencer bench: bias good runs done, %0d cycles so far", cycles);
    edge_offsets();
    forced_short_pulses();
    $display("sequencer bench: edge offsets and forced pulses done, %0d cycles so far", cycles);
    random_changes(RANDOM_CHANGES);
    $display("sequencer bench: random changes done, %0d cycles so far", cycles);
  endtask

  task automatic check_coverage();
    int dwell;
    for (int phase = 0; phase < PHASES; phase++) begin
      if (changes_seen[phase] == 0) begin
        coverage_misses++;
        $display("coverage: no en change seen in %s", model.name_of(phase));
      end
      dwell = phase == BIAS ? BIAS_CYCLES : model.dwell(phase_e'(phase));
      for (int age = 0; age < dwell; age++)
        if (cycle_changes_seen[phase][age] == 0) begin
          coverage_misses++;
          $display("coverage: no en change seen in cycle %0d of %s", age, model.name_of(phase));
        end
    end
    if (late_goods == 0 || returned_goods == 0 || absent_goods == 0) begin
      coverage_misses++;
      $display("coverage: bias good late %0d, returned %0d, absent %0d times", late_goods, returned_goods, absent_goods);
    end
    if (gated_pulses == 0) begin
      coverage_misses++;
      $display("coverage: no gated clock pulse seen");
    end
  endtask

  initial begin
    foreach (changes_seen[i]) changes_seen[i] = 0;
    foreach (cycle_changes_seen[i, j]) cycle_changes_seen[i][j] = 0;
    model = new();
    seed = SEED_PULSES_20MHZ;
    #(3.3 * half_period);
    rst_n = 1'b1;

    run_clock(62.5, SEED_PULSES_16MHZ);
    run_clock(50.0, SEED_PULSES_20MHZ);
    run_clock(40.0, SEED_PULSES_25MHZ);

    check_coverage();
    for (int phase = 0; phase < PHASES; phase++)
      $display("coverage: %0d en changes seen in %s", changes_seen[phase], model.name_of(phase));
    $display("coverage: bias good late in BIAS %0d times, back after a drop %0d times, absent for %0d cycles %0d times",
             late_goods, returned_goods, ABSENT_GOOD_CYCLES, absent_goods);
    $display("sequencer bench: %0d gated clock pulses, the narrowest %0.1f %% of the period, %0d short",
             gated_pulses, 100.0 * narrowest, short_pulses);
    $display("sequencer bench: %0d forced short pulses in OFF, %0d of them changed a flop beyond the synchronisers' first",
             3 * FORCED_PULSES, forced_pulse_changes);

    checks.report();
    $display("sequencer bench: longest order after the last change of en or bias good took %0d cycles", longest_order);
    failed = mismatches + settle_misses + coverage_misses + length_misses + short_pulses + forced_pulse_changes + checks.failures;
    $display("sequencer bench: %0d cycles, %0d model mismatches, %0d settle misses, %0d coverage misses, %0d order length misses, %0d short clock pulses, %0d forced pulse changes, %0d assertion failures",
             cycles, mismatches, settle_misses, coverage_misses, length_misses, short_pulses, forced_pulse_changes, checks.failures);
    $display("sequencer bench result: %0d failed checks", failed);
    $finish;
  end

endmodule
