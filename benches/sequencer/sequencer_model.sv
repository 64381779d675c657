// Cycle model of the sequencer order

package sequencer_model_pkg;

  typedef enum int {
    OFF, BIAS, OPEN, TRICKLE, RAMP_UP, SETTLE, RELEASE, ON,
    RAMP_DOWN, TAIL, CLAMP, HOLD, STOP
  } phase_e;

  localparam int PHASES = 13;
  localparam int UNITS = 16;
  localparam int RAMP_UNITS = 32;

  class sequencer_model;
    phase_e phase;
    int     age;
    int     clamps_open;
    int     legs_open;
    int     units_on;
    bit     bias_on;
    bit     start_hold;
    int     start_hold_off_for;
    bit     en_first;
    bit     en_second;
    bit     en_seen;

    function new();
      reset();
    endfunction

    function void reset();
      phase = OFF;
      age = 0;
      clamps_open = 0;
      legs_open = 0;
      units_on = 0;
      bias_on = 0;
      start_hold = 1;
      start_hold_off_for = 0;
      en_first = 0;
      en_second = 0;
      en_seen = 0;
    endfunction

    // fixed dwell of the timed phases, in cycles
    function int dwell(phase_e p);
      case (p)
        BIAS:    return 20;
        TRICKLE: return 30;
        SETTLE:  return 20;
        TAIL:    return 20;
        STOP:    return 5;
        default: return 0;
      endcase
    endfunction

    // en as the order sees it at the coming edge, if it differs from the last
    function bit change_due();
      return en_second != en_seen;
    endfunction

    function bit steady(bit en_level);
      if (en_first != en_level || en_second != en_level) return 0;
      return en_level ? phase == ON : phase == OFF;
    endfunction

    // one rising clock edge, with en_pin the level at the input pin
    function void clock_edge(bit en_pin);
      bit     en;
      bit     first_of_pair;
      bit     lasted;
      phase_e next;

      en = en_second;
      en_second = en_first;
      en_first = en_pin;
      en_seen = en;

      start_hold_off_for = start_hold ? 0 : start_hold_off_for + 1;

      // thermometers step on the first cycle of each pair, the ramp every cycle
      first_of_pair = age % 2 == 0;
      lasted = age + 1 >= dwell(phase);
      next = phase;

      case (phase)
        OFF:
          if (en) next = BIAS;
        BIAS:
          if (!en) next = STOP;
          else if (lasted) next = OPEN;
        OPEN: begin
          if (!en) next = CLAMP;
          else if (clamps_open == UNITS) next = TRICKLE;
          if (first_of_pair && clamps_open < UNITS) clamps_open++;
        end
        TRICKLE:
          if (!en) next = CLAMP;
          else if (lasted) next = RAMP_UP;
        RAMP_UP: begin
          if (units_on < RAMP_UNITS) units_on++;
          if (!en) next = RAMP_DOWN;
          else if (units_on == RAMP_UNITS) next = SETTLE;
        end
        SETTLE:
          if (lasted) next = RELEASE;
        RELEASE:
          if (legs_open == UNITS) next = ON;
          else if (first_of_pair) legs_open++;
        ON:
          if (!en) next = RAMP_DOWN;
        RAMP_DOWN: begin
          if (units_on > 0) units_on--;
          if (en) next = RAMP_UP;
          else if (units_on == 0) next = TAIL;
        end
        TAIL:
          if (en) next = RAMP_UP;
          else if (lasted) next = CLAMP;
        CLAMP:
          if (clamps_open == 0) next = HOLD;
          else if (first_of_pair) clamps_open--;
        // STOP only once the start hold has been off for 10 cycles
        HOLD:
          if (legs_open > 0) begin
            if (first_of_pair) legs_open--;
          end
          else if (en) next = OPEN;
          else if (start_hold_off_for >= 10) next = STOP;
        STOP:
          if (en) next = BIAS;
          else if (lasted) next = OFF;
        default:
          next = OFF;
      endcase

      // bias is on from BIAS to STOP, and the start hold on only in OFF, BIAS and STOP
      bias_on = next != OFF;
      start_hold = next == OFF || next == BIAS || next == STOP;

      age = next == phase ? age + 1 : 0;
      phase = next;
    endfunction

    function string name_of(int index);
      phase_e named;
      named = phase_e'(index);
      return named.name();
    endfunction

    function string phase_name();
      return name_of(phase);
    endfunction

    // unit 0 moves first
    function logic [15:0] clamp_bits();
      return ~((32'h1 << clamps_open) - 1);
    endfunction

    function logic [15:0] hold_bits();
      return ~((32'h1 << legs_open) - 1);
    endfunction

    function logic [31:0] ramp_bits();
      return (64'h1 << units_on) - 1;
    endfunction

  endclass

endpackage
