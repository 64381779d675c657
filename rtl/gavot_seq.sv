// Gavot turn-on sequencer

module gavot_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en_1v8,
  output logic        bias_on,
  output logic        start_hold,
  output logic [15:0] clamp,
  output logic [15:0] hold,
  output logic [31:0] ramp
);

  typedef enum logic [3:0] {
    OFF, BIAS, OPEN, TRICKLE, RAMP_UP, SETTLE, RELEASE, ON,
    RAMP_DOWN, TAIL, CLAMP, HOLD, STOP
  } state_t;

  localparam logic [4:0] BIAS_LAST    = 5'd19;
  localparam logic [4:0] TRICKLE_LAST = 5'd29;
  localparam logic [4:0] SETTLE_LAST  = 5'd19;
  localparam logic [4:0] TAIL_LAST    = 5'd19;
  localparam logic [4:0] STOP_LAST    = 5'd4;

  logic       en_meta, en_sync;
  logic       state_clk;
  state_t     state, next_state;
  logic [4:0] count;
  logic [3:0] start_hold_off_cycles;
  logic       start_hold_off_long;
  logic       clamps_open, clamps_closed, legs_open, legs_closed;
  logic       ramp_nearly_full, ramp_nearly_empty;

  // thermometer ends, with one unit still to move for the ramp
  assign clamps_open       = !clamp[15];
  assign clamps_closed     = clamp[0];
  assign legs_open         = !hold[15];
  assign legs_closed       = hold[0];
  assign ramp_nearly_full  = ramp[30];
  assign ramp_nearly_empty = !ramp[1];

  // synchronise en on the free-running clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {en_sync, en_meta} <= 2'b00;
    else        {en_sync, en_meta} <= {en_meta, en_1v8};

  // stop the state clock in OFF until en arrives
  sky130_fd_sc_hd__dlclkp_1 state_clock_gate (
    .CLK  (clk),
    .GATE (state != OFF || en_sync),
    .GCLK (state_clk)
  );

  // next state
  always_comb begin
    next_state = state;
    case (state)
      OFF:       if (en_sync) next_state = BIAS;
      BIAS:      if (!en_sync) next_state = STOP;
                 else if (count == BIAS_LAST) next_state = OPEN;
      OPEN:      if (!en_sync) next_state = CLAMP;
                 else if (clamps_open) next_state = TRICKLE;
      TRICKLE:   if (!en_sync) next_state = CLAMP;
                 else if (count == TRICKLE_LAST) next_state = RAMP_UP;
      RAMP_UP:   if (!en_sync) next_state = RAMP_DOWN;
                 else if (ramp_nearly_full) next_state = SETTLE;
      SETTLE:    if (count == SETTLE_LAST) next_state = RELEASE;
      RELEASE:   if (legs_open) next_state = ON;
      ON:        if (!en_sync) next_state = RAMP_DOWN;
      RAMP_DOWN: if (en_sync) next_state = RAMP_UP;
                 else if (ramp_nearly_empty) next_state = TAIL;
      TAIL:      if (en_sync) next_state = RAMP_UP;
                 else if (count == TAIL_LAST) next_state = CLAMP;
      CLAMP:     if (clamps_closed) next_state = HOLD;
      HOLD:      if (legs_closed && en_sync) next_state = OPEN;
                 else if (legs_closed && start_hold_off_long) next_state = STOP;
      STOP:      if (en_sync) next_state = BIAS;
                 else if (count == STOP_LAST) next_state = OFF;
      default:   next_state = OFF;
    endcase
  end

  // state and dwell count
  always_ff @(posedge state_clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
    end else begin
      state <= next_state;
      if (next_state != state || next_state == ON) count <= '0;
      else count <= count + 5'd1;
    end

  // A disable that starts in the first cycles of OPEN waits in HOLD until the
  // start hold has been off for 10 cycles, to avoid a short start_hold pulse.
  assign start_hold_off_long = start_hold_off_cycles == 4'd9;

  always_ff @(posedge state_clk or negedge rst_n)
    if (!rst_n) start_hold_off_cycles <= '0;
    else if (start_hold) start_hold_off_cycles <= '0;
    else if (!start_hold_off_long) start_hold_off_cycles <= start_hold_off_cycles + 4'd1;

  // Clamp and hold units move on even counts, so each takes two cycles.
  // Opening shifts a 0 in from unit 0 and closing shifts a 1 back from unit 15,
  // so a reversed thermometer still changes one unit a step.
  always_ff @(posedge state_clk or negedge rst_n)
    if (!rst_n) begin
      bias_on    <= 1'b0;
      start_hold <= 1'b1;
      clamp      <= '1;
      hold       <= '1;
      ramp       <= '0;
    end else begin
      bias_on    <= next_state != OFF;
      start_hold <= next_state == OFF || next_state == BIAS || next_state == STOP;
      case (state)
        OPEN:      if (!count[0]) clamp <= {clamp[14:0], 1'b0};
        CLAMP:     if (!count[0]) clamp <= {1'b1, clamp[15:1]};
        RELEASE:   if (!count[0]) hold <= {hold[14:0], 1'b0};
        HOLD:      if (!count[0]) hold <= {1'b1, hold[15:1]};
        RAMP_UP:   ramp <= {ramp[30:0], 1'b1};
        RAMP_DOWN: ramp <= {1'b0, ramp[31:1]};
        default: ;
      endcase
    end

endmodule
