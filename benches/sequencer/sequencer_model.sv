// Cycle model of the sequencer order

package sequencer_model_pkg;

  typedef enum int {
    OFF, GRIP, BIAS, OPEN, TRICKLE, RAMP_UP, SETTLE, RELEASE, ON,
    GRAB, RAMP_DOWN, TAIL, CLAMP, STOP, LOOSE
  } phase_e;

  localparam int PHASES = 15;
  localparam int UNITS = 16;
  localparam int RAMP_UNITS = 32;
  localparam int BIAS_GOOD_CYCLES = 20;
  localparam int STOP_BIAS_CYCLES = 5;

  class sequencer_model;
    phase_e phase;
    int     age;
    int     good_run;
    int     leg_pace;
    int     clamps_open;
    int     legs_open;
    int     units_on;
    bit     bias_on;
    bit     start_hold;
    bit     inm_hold;
    bit     grip;
    bit     en_first, en_second, en_seen;
    bit     good_first, good_second;

    function new();
      reset();
    endfunction

    function void reset();
      phase = OFF;
      age = 0;
      good_run = 0;
      leg_pace = 0;
      clamps_open = 0;
      legs_open = 0;
      units_on = 0;
      en_first = 0;
      en_second = 0;
      en_seen = 0;
      good_first = 0;
      good_second = 0;
      set_levels(OFF, 0);
    endfunction

    // fixed dwell of the timed phases, in cycles
    function int dwell(phase_e p);
      case (p)
        GRIP:    return 20;
        TRICKLE: return 6;
        SETTLE:  return 10;
        TAIL:    return 10;
        STOP:    return 10;
        LOOSE:   return 20;
        default: return 0;
      endcase
    endfunction

    // phases that move the hold legs
    function bit on_legs(phase_e p);
      return p == RELEASE || p == GRAB;
    endfunction

    // levels of the single lines in a phase, after its given number of cycles
    function void set_levels(phase_e p, int cycles);
      bit held;
      held = p == GRIP || p == BIAS || p == STOP || p == LOOSE;
      bias_on = !(p == OFF || p == GRIP || p == LOOSE) && !(p == STOP && cycles >= STOP_BIAS_CYCLES);
      start_hold = held || p == OFF;
      inm_hold = held;
      grip = p != OFF && p != LOOSE;
    endfunction

    // en as the order sees it at the coming edge, if it differs from the last
    function bit change_due();
      return en_second != en_seen;
    endfunction

    // settled at ON or OFF for these pin levels; with en high and no bias good, waiting in BIAS
    function bit steady(bit en_level, bit good_level);
      if (en_first != en_level || en_second != en_level) return 0;
      if (!en_level) return phase == OFF;
      if (good_first != good_level || good_second != good_level) return 0;
      return phase == ON || (!good_level && phase == BIAS && age > 0);
    endfunction

    // one rising clock edge, with the pin levels of en and bias good
    function void clock_edge(bit en_pin, bit good_pin);
      bit     en, good, lasted, legs_step, all_open_before, all_closed_before;
      int     cycles;
      phase_e next;

      en = en_second;
      en_second = en_first;
      en_first = en_pin;
      en_seen = en;
      good = good_second;
      good_second = good_first;
      good_first = good_pin;

      cycles = age + 1;
      lasted = cycles >= dwell(phase);
      next = phase;

      // legs step on every second edge of RELEASE and GRAB taken together
      legs_step = on_legs(phase) && leg_pace % 2 == 0;
      all_open_before = legs_open == UNITS;
      all_closed_before = legs_open == 0;

      case (phase)
        OFF:
          if (en) next = GRIP;
        GRIP:
          if (!en) next = LOOSE;
          else if (lasted) next = BIAS;
        BIAS: begin
          good_run = good ? good_run + 1 : 0;
          if (!en) next = STOP;
          else if (good_run >= BIAS_GOOD_CYCLES) next = OPEN;
        end
        OPEN: begin
          if (clamps_open < UNITS) clamps_open++;
          if (!en) next = CLAMP;
          else if (clamps_open == UNITS) next = TRICKLE;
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
          if (!en) next = RAMP_DOWN;
          else if (lasted) next = RELEASE;
        RELEASE: begin
          if (legs_step && legs_open < UNITS) legs_open++;
          if (!en) next = GRAB;
          else if (all_open_before) next = ON;
        end
        ON:
          if (!en) next = GRAB;
        GRAB: begin
          if (legs_step && legs_open > 0) legs_open--;
          if (en) next = RELEASE;
          else if (all_closed_before) next = RAMP_DOWN;
        end
        RAMP_DOWN: begin
          if (units_on > 0) units_on--;
          if (en) next = RAMP_UP;
          else if (units_on == 0) next = TAIL;
        end
        TAIL:
          if (en) next = RAMP_UP;
          else if (lasted) next = CLAMP;
        CLAMP: begin
          if (clamps_open > 0) clamps_open--;
          if (en) next = OPEN;
          else if (clamps_open == 0) next = STOP;
        end
        STOP:
          if (en) next = BIAS;
          else if (lasted) next = LOOSE;
        LOOSE:
          if (en) next = GRIP;
          else if (lasted) next = OFF;
        default:
          next = OFF;
      endcase

      // the leg pace runs on through a turn between RELEASE and GRAB
      if (on_legs(next)) leg_pace = on_legs(phase) ? leg_pace + 1 : 0;
      if (next != phase) good_run = 0;

      age = next == phase ? cycles : 0;
      phase = next;
      set_levels(phase, age);
    endfunction

    function string name_of(int index);
      phase_e named;
      named = phase_e'(index);
      return named.name();
    endfunction

    function string phase_name();
      return name_of(phase);
    endfunction

    // unit 0 opens first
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
