// Gavot turn-on sequencer

module gavot_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en_1v8,
  input  logic        bias_good_1v8,
  output logic        bias_on,
  output logic        start_hold,
  output logic        inm_hold,
  output logic        grip,
  output logic [15:0] clamp,
  output logic [15:0] hold,
  output logic [31:0] ramp
);

  typedef enum logic [3:0] {
    OFF, GRIP, BIAS, OPEN, TRICKLE, RAMP_UP, SETTLE, RELEASE, ON,
    GRAB, RAMP_DOWN, TAIL, CLAMP, STOP, LOOSE
  } state_t;

  // dwell counts, each the last count of its state
  localparam logic [4:0] GRIP_LAST      = 5'd19;
  localparam logic [4:0] BIAS_LAST      = 5'd19;
  localparam logic [4:0] TRICKLE_LAST   = 5'd5;
  localparam logic [4:0] SETTLE_LAST    = 5'd9;
  localparam logic [4:0] TAIL_LAST      = 5'd9;
  localparam logic [4:0] STOP_BIAS_LAST = 5'd4;
  localparam logic [4:0] STOP_LAST      = 5'd9;
  localparam logic [4:0] LOOSE_LAST     = 5'd19;

  logic       en_seen, en_meta, en_sync;
  logic       good_meta, good_sync;
  logic       clock_on, state_clk;
  state_t     state, next_state;
  logic [4:0] count, next_count;
  logic       clamps_nearly_open, clamps_nearly_closed, legs_open, legs_closed, legs_turn;
  logic       ramp_nearly_full, ramp_nearly_empty;

  // thermometer ends, with one unit still to move where a state leaves with its last unit
  assign clamps_nearly_open   = !clamp[14];
  assign clamps_nearly_closed = clamp[1];
  assign legs_open            = !hold[15];
  assign legs_closed          = hold[0];
  assign ramp_nearly_full     = ramp[30];
  assign ramp_nearly_empty    = !ramp[1];

  // Gate the clock of every flop, the synchronisers included. en_seen is set at once by en and
  // cleared only on a gated edge, so the gate's enable falls only just after an edge, while the
  // gate's latch is closed. Its rise can come at any time and may shorten the first pulse, so in
  // OFF every flop but the first of each synchroniser holds its D.
  assign clock_on = en_seen || en_meta || en_sync || state != OFF;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (clock_on),
    .GCLK (state_clk)
  );

  // en seen, set while en is high
  // The kit's flop with both a set and a reset is placed by hand, because the synthesis front end
  // takes one asynchronous load a process.
  sky130_fd_sc_hd__dfbbp_1 en_seen_flop (
    .CLK     (state_clk),
    .D       (en_1v8),
    .SET_B   (!(en_1v8 && rst_n)),
    .RESET_B (rst_n),
    .Q       (en_seen),
    .Q_N     ()
  );

  // synchronise en and the bias-good detector
  // good_sync is cleared on entering OFF, so that it holds its D there like every later flop.
  always_ff @(posedge state_clk or negedge rst_n)
    if (!rst_n) {en_sync, en_meta, good_sync, good_meta} <= 4'b0000;
    else        {en_sync, en_meta, good_sync, good_meta} <=
                  {en_meta, en_1v8, good_meta && next_state != OFF, bias_good_1v8};

  // next state
  always_comb begin
    next_state = state;
    case (state)
      OFF:       if (en_sync) next_state = GRIP;
      GRIP:      if (!en_sync) next_state = LOOSE;
                 else if (count == GRIP_LAST) next_state = BIAS;
      BIAS:      if (!en_sync) next_state = STOP;
                 else if (good_sync && count == BIAS_LAST) next_state = OPEN;
      OPEN:      if (!en_sync) next_state = CLAMP;
                 else if (clamps_nearly_open) next_state = TRICKLE;
      TRICKLE:   if (!en_sync) next_state = CLAMP;
                 else if (count == TRICKLE_LAST) next_state = RAMP_UP;
      RAMP_UP:   if (!en_sync) next_state = RAMP_DOWN;
                 else if (ramp_nearly_full) next_state = SETTLE;
      SETTLE:    if (!en_sync) next_state = RAMP_DOWN;
                 else if (count == SETTLE_LAST) next_state = RELEASE;
      RELEASE:   if (!en_sync) next_state = GRAB;
                 else if (legs_open) next_state = ON;
      ON:        if (!en_sync) next_state = GRAB;
      GRAB:      if (en_sync) next_state = RELEASE;
                 else if (legs_closed) next_state = RAMP_DOWN;
      RAMP_DOWN: if (en_sync) next_state = RAMP_UP;
                 else if (ramp_nearly_empty) next_state = TAIL;
      TAIL:      if (en_sync) next_state = RAMP_UP;
                 else if (count == TAIL_LAST) next_state = CLAMP;
      CLAMP:     if (en_sync) next_state = OPEN;
                 else if (clamps_nearly_closed) next_state = STOP;
      STOP:      if (en_sync) next_state = BIAS;
                 else if (count == STOP_LAST) next_state = LOOSE;
      LOOSE:     if (en_sync) next_state = GRIP;
                 else if (count == LOOSE_LAST) next_state = OFF;
      default:   next_state = OFF;
    endcase
  end

  // Count cycles in the entered state; BIAS counts only cycles with the bias good.
  // A turn between RELEASE and GRAB keeps counting, so the legs stay two cycles apart.
  assign legs_turn = (state == RELEASE && next_state == GRAB) || (state == GRAB && next_state == RELEASE);

  always_comb
    if (legs_turn) next_count = count + 5'd1;
    else if (next_state != state || next_state == OFF || next_state == ON) next_count = '0;
    else if (next_state == BIAS && !good_sync) next_count = '0;
    else next_count = count + 5'd1;

  always_ff @(posedge state_clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
    end else begin
      state <= next_state;
      count <= next_count;
    end

  // Levels follow the entered state. Clamp units move every cycle and hold legs every two.
  // Opening shifts a 0 in from unit 0 and closing shifts a 1 back from unit 15, so a
  // reversed thermometer still changes one unit a step.
  always_ff @(posedge state_clk or negedge rst_n)
    if (!rst_n) begin
      bias_on    <= 1'b0;
      start_hold <= 1'b1;
      inm_hold   <= 1'b0;
      grip       <= 1'b0;
      clamp      <= '1;
      hold       <= '1;
      ramp       <= '0;
    end else begin
      bias_on    <= !(next_state == OFF || next_state == GRIP || next_state == LOOSE) &&
                    !(next_state == STOP && next_count > STOP_BIAS_LAST);
      start_hold <= next_state == OFF || next_state == GRIP || next_state == BIAS ||
                    next_state == STOP || next_state == LOOSE;
      inm_hold   <= next_state == GRIP || next_state == BIAS || next_state == STOP ||
                    next_state == LOOSE;
      grip       <= !(next_state == OFF || next_state == LOOSE);
      case (state)
        OPEN:      clamp <= {clamp[14:0], 1'b0};
        CLAMP:     clamp <= {1'b1, clamp[15:1]};
        RELEASE:   if (!count[0]) hold <= {hold[14:0], 1'b0};
        GRAB:      if (!count[0]) hold <= {1'b1, hold[15:1]};
        RAMP_UP:   ramp <= {ramp[30:0], 1'b1};
        RAMP_DOWN: ramp <= {1'b0, ramp[31:1]};
        default: ;
      endcase
    end

endmodule
