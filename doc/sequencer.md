# Turn-on sequencer

The turn-on sequencer replaces the current-starved MIM delays of gavot_ctl with counted clock cycles, so that the enable order no longer moves with process, supply and temperature. Every control that moves out does so in small steps at the clock rate. A step train at 10 to 20 MHz puts its energy at and above the top of the transducer band (2 to 8 MHz), and an envelope of 1.6 us or longer puts its energy below 1 MHz. A single switch that moves out, even with a 60 ns edge, keeps about 85 % of a hard step's in-band peak, while a 16-unit thermometer stepped every 2 cycles keeps about 6 % of it. The in-band peak of each edge (out − vmid through a fourth-order Butterworth band-pass of 2 to 8 MHz) must stay within 3 mV at every corner.

The sequencer follows the analog order of the first cut. At enable, inm and G are held at vmid by the start hold while the bias, the servo and the core start, and the start hold is released while the output stage is still clamped. G stays held through the G hold until the stage bias has ramped up. At disable, the stage bias ramps down first with the loop closed, then the clamps close while G and inm stay free, and only then are G and inm held and the bias turned off.

This document is the plan for the logic and its level shifters. The logic is built and run as described under "Logic as built". The level shifters, the vccd-good detector and the amplifier runs are not built yet.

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
- en falling in OPEN or TRICKLE goes to CLAMP, which closes only what is open. HOLD then finds every leg closed and leaves at once, but for STOP only once the start hold has been off for 10 cycles. The wait only delays a disable that arrives in the first four cycles of OPEN, where the start hold would otherwise rise again after 4 to 9 cycles.
- en falling in RAMP_UP ramps down from the unit reached, with G still held.
- en falling in SETTLE or RELEASE lets the release finish and then ramps down, so the stage always ramps down with the loop closed.
- en rising in RAMP_DOWN or TAIL ramps up again from the unit reached, with the hold as it was. RELEASE then opens whatever legs are still closed.
- en rising in CLAMP or HOLD lets the disable run to the end of HOLD, with the clamps and legs all closed and G held, and then enters OPEN with the bias and the start hold as they are.
- en rising in STOP goes to BIAS.
- rst_n = 0 forces OFF at once. It is meant for chip power-up and is not covered by the glitch rows.

From OFF to ON takes 2 + 10 + 32 + 10 + 32 + 20 + 32 = 138 cycles (6.9 us at 20 MHz, 8.6 us at 16 MHz), and from ON to OFF 2 + 32 + 20 + 32 + 32 + 5 = 123 cycles. The longest order is en rising early in CLAMP, which takes 2 + 32 + 32 + 32 + 10 + 32 + 20 + 32 = 192 cycles, 12.0 us at 16 MHz. Keep clk running for 13 us after the last change of en. With clk stopped the state freezes. In OFF the sequencer gates the clock of its state flops, and only the two flops of en and the clock gate see the running clock.

## Logic as built

The sequencer is rtl/gavot_seq.sv. A 1 on clamp or hold closes that unit, so OFF holds every bit of both at 1. Opening shifts a 0 in at unit 0, so unit 0 opens first, and closing shifts a 1 back in at unit 15, which moves the boundary back down, so the last unit opened is the first to close and a thermometer that reverses halfway still changes one unit a step.

The table leaves the cycle timing open. The RTL and the testbench's model follow these rules:

- The first clock edge that samples a change of en_1v8 is edge 0. The second en flop holds it after edge 1, and the order acts on it at edge 2, so ON is entered at edge 138 and OFF at edge 123.
- bias_on and start_hold change at the edge that enters a state. A thermometer moves at the end of the first cycle of each of its steps. A clamp or hold state leaves one cycle after its last unit moves, while RAMP_UP and RAMP_DOWN leave with their last unit.
- A step that is due at an edge is taken even when en changes the state at that edge, so the first clamp unit always opens one cycle after start_hold falls.
- A disable that arrives in SETTLE or RELEASE spends one cycle in ON before RAMP_DOWN.

The state, the dwell count and every output run on a clock gated by the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1). Its enable is 1 in every state but OFF, and in OFF while the synchronised en is 1, so only the two en flops and the gate see the free-running clock in OFF. Every flop is cleared or set by rst_n without a clock, so the outputs take their OFF values at once. The routed block holds 81 flops, the clock gate and about 300 other logic cells. To simulate the RTL, compile it with the kit's functional cell models (primitives.v and sky130_fd_sc_hd.v with FUNCTIONAL defined and UNIT_DELAY empty), as the testbenches do.

The flow script runs the stock OpenROAD flow on sky130hd at a 40 ns clock. It times the slow corner on the kit's ss_100C_1v60 Liberty and the fast one on ff_n40C_1v95, the views nearest to vccd of 1.62 and 1.98 V, whose temperatures lie outside 0 to 85 C. The constraints derate every delay by 5 % (0.95 early, 1.05 late), add 0.25 ns of setup uncertainty and ask for 0.05 ns of hold margin. en_1v8 and rst_n are false paths, because en goes through the two en flops and rst_n only sets the power-up state. The outputs carry an 8 ns output delay and 20 fF each. The core is sized for 35 % utilisation (a die of about 110 um square). The slack of each corner comes from the flow's own timing of the routed design with its extracted parasitics, and the routing violations from the detailed router's count, checked against its DRC report.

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

## Co-simulation with the level shifters

gavot_sequencer (circuits/seq.sp) wraps the gate-level netlist in ngspice's d_cosim with the en down-shifter, the vccd-good detector and a gavot_shift on every line that goes to 5 V. It is not yet in the amplifier. `make cosim` synthesises rtl/gavot_seq.sv with Yosys over the kit's tt_025C_1v80 Liberty and compiles the netlist with Icarus into build/cosim/gavot_seq.vvp, which the deck's model seq_logic names through $ROOT. Run `make cosim` before the bench, because signoff builds nothing.

| port | level | function |
|---|---|---|
| clk, rst_n | vccd | to the logic through adc bridges at half of vccd |
| en | vdd | from the 5 V receiver, through gavot_down |
| bias_on, bias_on_b, start_hold, start_hold_b | vdd | shifted, both polarities |
| hold0 to hold15 | vdd | shifted, high closes a G hold leg |
| clamp_b0 to clamp_b15 | vdd | shifted complement of clamp, low closes a PMOS clamp unit |
| clamp_n0 to clamp_n15 | vccd | clamp from the logic, high closes an NMOS clamp unit |
| ramp0 to ramp31 | vccd | ramp from the logic |
| good, good_b | vdd | from gavot_vgood, for the detector-driven clamp devices |

The dac bridges give 0 or 1, and a behavioural source scales each line by vccd, so the 1.8 V lines fall with vccd. The logic itself draws nothing from vccd in this bench, so the vccd current covers the shifters' input inverters and the down-shifter alone. The subcircuit stays below about 100 ports, because ngspice 45 disconnects nodes named like a parameter (vccd, vdd) inside a larger subcircuit.

The bench (benches/seq_cosim.sp, `signoff sim signoff/gavot.toml seq_cosim --corner tt`) raises en at 1 us, lowers it at 11 us, raises it again at 19.5 us and takes vccd to 0 V at 27 us while in ON. It prints the delay of each step of both orders from en at mid-rail in ns and cycles, the worst 5 V levels over 2 us of ON, of OFF and of the forced state, and the mean vccd current over the ON and OFF windows. Both files are written by `python3 -m gavot.seq_netlist`.

The runs of the first cut gave these figures. Cycles are counted from en at mid-rail, which lands half a cycle before the next clock edge, so the order's edges 137 (last hold leg) and 123 (bias_on off) read about 137.56 and 123.55.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| en to bias_on (cycles) | 2.58 | 2.60 | 2.59 | 2.57 |
| en to first and last clamp unit open (cycles) | 13.58, 43.58 | 13.59, 43.59 | 13.59, 43.59 | 13.57, 43.57 |
| en to last ramp unit on (cycles) | 86.53 | 86.54 | 86.54 | 86.54 |
| en to last hold leg open (cycles) | 137.56 | 137.57 | 137.56 | 137.56 |
| en to last ramp unit off (cycles) | 34.54 | 34.53 | 34.53 | 34.54 |
| en to first and last clamp unit closed (cycles) | 55.55, 85.54 | 55.55, 85.55 | 55.55, 85.55 | 55.55, 85.55 |
| en to last hold leg closed (cycles) | 117.57 | 117.58 | 117.58 | 117.56 |
| en to bias_on off (cycles) | 123.55 | 123.56 | 123.56 | 123.55 |
| lowest high and highest low 5 V level, ON, OFF and forced (V) | 5.00, below 0.1 uV | 4.50, below 0.2 uV | 4.50, below 0.1 uV | 5.50, below 0.1 uV |
| vccd current in ON and OFF (nA) | 0.15, 0.07 | 0.74, 0.10 | 0.06, 0.06 | 0.12, 0.07 |
| CPU time (minutes) | 10.0 | 10.1 | 8.1 | 8.0 |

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

## Testbenches and results

The function testbench (benches/sequencer) compares the RTL every cycle with a cycle model written from the table and rules above, and checks the assertions of the Verification table on the outputs alone. The model counts units, while the RTL shifts bits. At each clock (16, 20 and 25 MHz) the testbench changes en at every delay from 1 to 200 cycles after a rising and a falling edge, places a one-cycle pulse against the running order at every such delay in both directions, and then applies 300 random en changes 1 to 260 cycles apart. Every change lands 10 to 40 % or 60 to 90 % into a cycle, clear of both edges. The seeds are named in the testbench. Each clock also checks the model's totals of 138 and 123 cycles. A state or a cycle of BIAS in which no change of en arrives counts as a failed check, as does a run that does not settle. The dwell counts of the assertions start long at reset, because reset is chip power-up and the ramp filter has settled by then.

The reset testbench asserts rst_n at random points off the clock edges, 90 times anywhere in random en traffic, 60 times in ON, 60 times in RAMP_UP and 30 times with the clock stopped, and once at power-up with every flop unknown. One cycle later it counts output bits that are unknown and bits at a wrong level. It then releases rst_n and checks that the order reaches ON again within 208 cycles. The assertions run alongside it.

A compile error, a missing file or cell model, the testbench's cycle limit, a failing simulator or a missing result line fails the run rather than printing a figure.

| run | command | figures | time |
|---|---|---|---|
| function | `signoff sim signoff/gavot.toml sequencer` | failures = 0 over 691,938 cycles, en changes arriving in all 13 states and all 10 cycles of BIAS, longest order 191 cycles after the last change of en | about 1 minute |
| reset | `signoff sim signoff/gavot.toml sequencer_reset` | unknown_outputs = 0, wrong_outputs = 0 | about 6 s |
| flow | `signoff sim signoff/gavot.toml sequencer_flow` | setup slack 28.13 ns (slow) and 30.51 ns (fast), hold slack 0.647 ns (slow) and 0.193 ns (fast), 0 routing violations | about 5 minutes |
| planted fault | the function testbench on a copy patched with TAIL of 0 cycles | failures = 248,777, among them 22,430 of the assertion that the clamps close only after 20 cycles of ramp at 0 | about 1 minute |

The fault was run on a patched copy by hand, not through the faults check of `signoff run`, which also reruns the circuit fault. The flow's routed netlist (6_final.v), compiled with the same cell models and a UNIT_DELAY of #0.1, was also run by hand through both testbenches and gave 0 failed checks and 0 unknown or wrong output bits. That run is not part of CI. `make sequencer` runs both testbenches and `make sequencer-flow` the flow, into build/.

## Wiring into the amplifier

The sequencer is not yet in the amplifier. These steps remain, in this order:

- The top gets pins vccd, clk and rst_n, and benches/fixture.sp drives them (vccd from the corner's parameter, clk at 20 MHz from a 1.8 V source with 1 ns edges through 50 Ohm).
- gavot_ctl loses its MIM delays and takes bias_on, start_hold and the hold legs from gavot_sequencer, and gavot_outstage takes the clamp and ramp units. The NMOS clamp units need new sizes, because the present 0.42/20 clamp passes only about 0.5 uA at ss_cold with a 1.6 V gate, below the 1 uA trickle.
- An operating point with d_cosim starts with the logic in OFF, so the ac, loop, main and step benches cannot reach ON through it. They will take the analog part of the top with its control lines held at their ON levels, while the glitch, reenable, late and standby benches take the whole top with the logic.
- The in-band rows (at most 3 mV), the transistor-logic glitch row at tt, the reenable bench by sequencer state at 16, 20 and 25 MHz and the standby rows with vccd come with that step. The logic's own vccd current needs the kit's cells, or their Liberty, because the bridges draw nothing.
