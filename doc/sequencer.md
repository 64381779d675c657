# Turn-on sequencer

The turn-on sequencer replaces the current-starved MIM delays of gavot_ctl with counted clock cycles, so that the enable order no longer moves with process, supply and temperature. Every control that moves out does so in small steps at the clock rate. A step train at 10 to 20 MHz puts its energy at and above the top of the transducer band (2 to 8 MHz), and an envelope of 1.6 us or longer puts its energy below 1 MHz. A single switch that moves out, even with a 60 ns edge, keeps about 85 % of a hard step's in-band peak, while a 16-unit thermometer stepped every 2 cycles keeps about 6 % of it. The in-band peak of each edge (out − vmid through a fourth-order Butterworth band-pass of 2 to 8 MHz) must stay within 3 mV at every corner.

The sequencer follows the analog order of the first cut. At enable, inm and G are held at vmid by the start hold while the bias, the servo and the core start, and the start hold is released while the output stage is still clamped. G stays held through the G hold until the stage bias has ramped up. At disable, the stage bias ramps down first with the loop closed, then the clamps close while G and inm stay free, and only then are G and inm held and the bias turned off.

This document is the plan for the logic and its level shifters. It is not built yet.

## Ports

gavot_seq is synthesisable SystemVerilog on sky130hd at vccd (1.62 to 1.98 V). Its inputs are clk (20 MHz nominal, 16 to 25 MHz allowed), rst_n and en_1v8 (en shifted down, taken through two flops inside on the free-running clock). Every output comes from a flop.

| output | drives | level | function |
|---|---|---|---|
| bias_on | trim bias enable, ctl receivers | 5 V through a level shifter | 1 from the first cycle of the order to its last |
| start_hold | inm start hold and G start hold | 5 V through a level shifter, slow edge of about 1 us | 1 holds inm and G at vmid |
| clamp[15:0] | output-stage clamps | NMOS units at 1.8 V, PMOS units through level shifters | thermometer, one unit every 2 cycles (1.6 us each way) |
| hold[15:0] | G hold legs | 5 V through level shifters | thermometer, one leg every 2 cycles (1.6 us each way) |
| ramp[31:0] | output-stage bias reference | 1.8 V to NMOS switch gates | thermometer of 32 units of nref/32, one a cycle, before the 29 kOhm and 10 pF filter |

Each thermometer is a shift register that shifts in a 1 or a 0 on each of its steps, so exactly one unit changes a step and no decoder can glitch. The legs and units are sized so that each step moves out by about the same amount.

## Order

Cycles are of a 20 MHz clock.

| state | bias_on | start_hold | clamp | hold | ramp | leaves when |
|---|---|---|---|---|---|---|
| OFF | 0 | 1 | closed | closed | 0 | en_sync = 1 |
| BIAS | 1 | 1 | closed | closed | 0 | 10 cycles: bias, servo and core start with inm and G held |
| OPEN | 1 | 0 | one unit opens every 2 cycles | closed | 0 | every clamp unit open (32 cycles) |
| TRICKLE | 1 | 0 | open | closed | 0 | 10 cycles: the trickle brings the output gates to conduction |
| RAMP_UP | 1 | 0 | open | as found | one more unit a cycle | all 32 units on |
| SETTLE | 1 | 0 | open | as found | all | 20 cycles: the ramp filter settles |
| RELEASE | 1 | 0 | open | one leg opens every 2 cycles | all | every leg open |
| ON | 1 | 0 | open | open | all | en_sync = 0 |
| RAMP_DOWN | 1 | 0 | open | as found | one less unit a cycle | every unit off |
| TAIL | 1 | 0 | open | as found | 0 | 20 cycles |
| CLAMP | 1 | 0 | one unit closes every 2 cycles | as found, G free | 0 | every clamp unit closed |
| HOLD | 1 | 0 | closed | one leg closes every 2 cycles | 0 | every leg closed |
| STOP | 1 | 1 | closed | closed | 0 | 5 cycles |

Mode changes never skip a step:

- en falling in BIAS goes straight to STOP, with the start hold kept on.
- en falling in OPEN or TRICKLE goes to CLAMP, which closes only what is open. HOLD then finds every leg closed and leaves at once.
- en falling in RAMP_UP ramps down from the unit reached, with G still held.
- en falling in SETTLE or RELEASE lets the release finish and then ramps down, so the stage always ramps down with the loop closed.
- en rising in RAMP_DOWN or TAIL ramps up again from the unit reached, with the hold as it was. RELEASE then opens whatever legs are still closed.
- en rising in CLAMP or HOLD lets the disable run to the end of HOLD, with the clamps and legs all closed and G held, and then enters OPEN with the bias and the start hold as they are.
- en rising in STOP goes to BIAS.
- rst_n = 0 forces OFF at once. It is meant for chip power-up and is not covered by the glitch rows.

From OFF to ON takes 2 + 10 + 32 + 10 + 32 + 20 + 32 = 138 cycles (6.9 us at 20 MHz, 8.6 us at 16 MHz), and from ON to OFF 2 + 32 + 20 + 32 + 32 + 5 = 123 cycles. The longest order is en rising early in CLAMP, which takes 2 + 32 + 32 + 32 + 10 + 32 + 20 + 32 = 192 cycles, 12.0 us at 16 MHz. Keep clk running for 13 us after the last change of en. With clk stopped the state freezes. In OFF the sequencer gates the clock of its state flops, and only the two flops of en and the clock gate see the running clock.

## 5 V side

A vccd-good detector on vdd forces bias_on = 0, start_hold = 1 and every clamp and hold unit closed while vccd is below about 1 V. Its pull-up draws at most 100 nA. Because the NMOS clamp units are driven at 1.8 V straight from the flops, each clamp leg also gets a g5v0d10v5 NMOS driven by the detector, so that a missing vccd closes both halves of the clamps.

The level shifters are cross-coupled g5v0d10v5 PMOS loads on vdd with g5v0d10v5 NMOS pull-downs driven from vccd. They are sized to switch within one clock cycle, with a factor of 2 of margin, at ss_cold with vccd = 1.62 V and vdd = 5.5 V, where the PMOS that must be overpowered is strongest. en reaches the 1.8 V domain through the 5 V receiver and two g5v0d10v5 inverters on vccd. The g8 and trim receivers stay as they are, gated by bias_on.

The level shifter (gavot_shift), the en down-shifter (gavot_down) and the detector (gavot_vgood) are built as transistor schematics and measured alone by the shift bench. They are not yet wired into the amplifier.

| cell | port | function |
|---|---|---|
| gavot_shift | in | from a sky130_fd_sc_hd output at vccd, with the complement made inside by a g5v0d10v5 inverter on vccd |
| | out, out_b | in and its complement at vdd |
| | enable | 5 V from good, and low opens both pull-downs |
| | clear | 5 V from good_b where the off state is out low, otherwise tied to vss |
| | preset | 5 V from good_b where the off state is out_b low, otherwise tied to vss |
| gavot_down | in, out | en from the 5 V receiver, and the same at vccd for the two en flops |
| gavot_vgood | vccd | the sensed supply, which draws only gate current |
| | good, good_b | 5 V, with good high while vccd is above the trip |

The detector's pull-up is a diode-connected PMOS and eight PMOS of 0.42 by 20 um in series, gated by vccd, so it weakens as vccd rises. A single 0.42 by 20 um NMOS gated by vccd pulls against it, and a second one joins it while good is high, which gives the trip a hysteresis of about 0.2 V. Every shifter of bias_on, start_hold, clamp and hold takes enable from good and its forced state from good_b.

## Verification

| what | how | figure |
|---|---|---|
| function | a self-checking SystemVerilog bench in Icarus around a cycle model of the order, written apart from the RTL, with random en pulses down to one cycle, a change of en in every state and in every cycle of BIAS, and clocks of 16, 20 and 25 MHz | sequencer.failures |
| independent assertions | at most one unit of each thermometer changes a step; the hold opens only with every ramp unit on, after 20 cycles of full ramp; the ramp changes only with every clamp unit open; the clamps close only with the ramp at 0 for 20 cycles; the hold closes only with every clamp unit closed; start_hold falls only with every clamp unit closed and the ramp at 0, after 10 cycles of bias_on, and one cycle before the first clamp unit opens; no start_hold level lasts less than 10 cycles; bias_on falls only with start_hold at 1 and every clamp unit and hold leg closed; ON or OFF is reached within 208 cycles of the last change of en. The assertions are off while rst_n is low and for one cycle after it | sequencer.failures |
| planted table fault | a copy with TAIL of 0 cycles, which the bench must fail | the logic fault |
| reset | an Icarus run that asserts rst_n at random points, including ON and RAMP_UP, and fails on any unknown output one cycle after it | sequencer_reset.unknown_outputs |
| implementation | the kit's stock OpenROAD flow on sky130hd by one short script, clock period 40 ns (25 MHz), slow and fast corners with a 5 % derate | sequencer_flow slacks and route_violations |
| in the amplifier, every corner | the gate-level netlist that Yosys makes from the RTL, run by ngspice's d_cosim in Icarus, its bridges at 1.8 V feeding the transistor level shifters and switches; clk at 20 MHz from a 1.8 V source with 1 ns edges through 50 Ohm; the in-band window runs to 2 us after OFF | glitch rows, inband_on_mv and inband_off_mv (at most 3 mV), the turn-on time (printed) |
| transistor logic | the same netlist over the kit's sky130_fd_sc_hd SPICE cells, at tt | a project row of both glitch edges at tt |
| mode changes | the reenable bench places its en edges by sequencer state at 20 MHz at every corner, and at 16 and 25 MHz in BIAS, CLAMP, HOLD and SETTLE; the full matrix of states and clocks is a make target | reenable rows, inband rows at 16 MHz |
| standby | vdd and vccd summed, with vccd at 1.98 V and clk stopped, with clk running, and with vccd at 0 V; vccd swept from 0 to 1.98 V | standby rows |
| CPU time | a 20-cycle slice of each run is timed before the rows are written | recorded in the failures notes |
