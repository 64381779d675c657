# Turn-on sequencer

The turn-on sequencer replaces the current-starved MIM delays of gavot_ctl with counted clock cycles, so that the enable order no longer moves with process, supply and temperature. Every control that moves out does so in small steps at the clock rate. A step train at 10 to 20 MHz puts its energy at and above the top of the transducer band (2 to 8 MHz), and an envelope of 1.6 us or longer puts its energy below 1 MHz. A single switch that moves out, even with a 60 ns edge, keeps about 85 % of a hard step's in-band peak, while a 16-unit thermometer stepped every 2 cycles keeps about 6 % of it. The in-band peak of each edge (out − vmid through a fourth-order Butterworth band-pass of 2 to 8 MHz) must stay within 3 mV at every corner.

The enable order is the disable order run backwards. At enable, inm and G are held at vmid by the start hold while the bias, the servo and the core start, and the start hold is released while the output stage is still clamped. The clamps then open and the trickle brings both output gates to conduction with G held by the G hold. The G hold is released at trickle bias, and the stage bias ramps up with the loop closed. At disable, the stage bias ramps down first with the loop closed, then the clamps close while G and inm stay free, and only then are G and inm held and the bias turned off.

The first cut held G through the whole ramp, as the analog order did. Its run at tt showed out moving by +14.6 and −7.2 mV halfway up the ramp, 11.3 mV in band, because the gp side's bias follows the gn side's through a turnaround that lags at low current, and a held G leaves that imbalance uncorrected. The bias current of the output stage only scales its followers, so G at trickle bias is within a few mV of G at full bias, and the loop can take over there.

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
| BIAS | 1 | 1 | closed | closed | 0 | 20 cycles: bias, servo and core start with inm and G held |
| OPEN | 1 | 0 | one unit opens every 2 cycles | closed | 0 | every clamp unit open (32 cycles) |
| TRICKLE | 1 | 0 | open | closed | 0 | 30 cycles: the trickle brings the output gates to conduction |
| RELEASE | 1 | 0 | open | one leg opens every 2 cycles | 0 | every leg open (32 cycles) |
| RAMP_UP | 1 | 0 | open | open | one more unit a cycle | all 32 units on |
| SETTLE | 1 | 0 | open | open | all | 20 cycles: the ramp filter settles |
| ON | 1 | 0 | open | open | all | en_sync = 0 |
| RAMP_DOWN | 1 | 0 | open | as found | one less unit a cycle | every unit off |
| TAIL | 1 | 0 | open | as found | 0 | 20 cycles |
| CLAMP | 1 | 0 | one unit closes every 2 cycles | as found, G free | 0 | every clamp unit closed |
| HOLD | 1 | 0 | closed | one leg closes every 2 cycles | 0 | every leg closed |
| STOP | 1 | 1 | closed | closed | 0 | 5 cycles |

Mode changes never skip a step:

- en falling in BIAS goes straight to STOP, with the start hold kept on.
- en falling in OPEN or TRICKLE goes to CLAMP, which closes only what is open. HOLD then finds every leg closed and leaves at once, but for STOP only once the start hold has been off for 10 cycles. The wait only delays a disable that arrives in the first four cycles of OPEN, where the start hold would otherwise rise again after 4 to 9 cycles.
- en falling in RELEASE goes to CLAMP with the legs as found, and HOLD closes those that had opened.
- en falling in RAMP_UP or SETTLE ramps down from the unit reached.
- en rising in RAMP_DOWN or TAIL ramps up again from the unit reached. Every leg is open there, because every path into RAMP_UP runs through RELEASE.
- en rising in CLAMP or HOLD lets the disable run to the end of HOLD, with the clamps and legs all closed and G held, and then enters OPEN with the bias and the start hold as they are.
- en rising in STOP goes to BIAS.
- rst_n = 0 forces OFF at once. It is meant for chip power-up and is not covered by the glitch rows.

From OFF to ON takes 2 + 20 + 32 + 30 + 32 + 32 + 20 = 168 cycles (8.4 us at 20 MHz, 10.5 us at 16 MHz), and from ON to OFF 2 + 32 + 20 + 32 + 32 + 5 = 123 cycles. The longest order is en rising early in CLAMP, which takes 2 + 32 + 32 + 32 + 30 + 32 + 32 + 20 = 212 cycles, 13.2 us at 16 MHz; the testbench's longest was 211 cycles. Keep clk running for 14 us after the last change of en.

BIAS and TRICKLE were 10 cycles in the first plan. The amplifier runs at tt showed the input buffer still driving about 1.4 mA into the inm hold 0.5 us after the bias started, and inm stepped by 110 mV when the hold let go, and the gp side reached conduction about 0.4 us after gn, which was after the ramp had begun. With clk stopped the state freezes. In OFF the sequencer gates the clock of its state flops, and only the two flops of en and the clock gate see the running clock.

## Logic as built

The sequencer is rtl/gavot_seq.sv. A 1 on clamp or hold closes that unit, so OFF holds every bit of both at 1. Opening shifts a 0 in at unit 0, so unit 0 opens first, and closing shifts a 1 back in at unit 15, which moves the boundary back down, so the last unit opened is the first to close and a thermometer that reverses halfway still changes one unit a step.

The table leaves the cycle timing open. The RTL and the testbench's model follow these rules:

- The first clock edge that samples a change of en_1v8 is edge 0. The second en flop holds it after edge 1, and the order acts on it at edge 2, so ON is entered at edge 168 and OFF at edge 123.
- bias_on and start_hold change at the edge that enters a state. A thermometer moves at the end of the first cycle of each of its steps. A clamp or hold state leaves one cycle after its last unit moves, while RAMP_UP and RAMP_DOWN leave with their last unit.
- A step that is due at an edge is taken even when en changes the state at that edge, so the first clamp unit always opens one cycle after start_hold falls.

The state, the dwell count and every output run on a clock gated by the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1). Its enable is 1 in every state but OFF, and in OFF while the synchronised en is 1, so only the two en flops and the gate see the free-running clock in OFF. Every flop is cleared or set by rst_n without a clock, so the outputs take their OFF values at once. The routed block holds 81 flops, the clock gate and about 300 other logic cells. To simulate the RTL, compile it with the kit's functional cell models (primitives.v and sky130_fd_sc_hd.v with FUNCTIONAL defined and UNIT_DELAY empty), as the testbenches do.

The flow script runs the stock OpenROAD flow on sky130hd at a 40 ns clock. It times the slow corner on the kit's ss_100C_1v60 Liberty and the fast one on ff_n40C_1v95, the views nearest to vccd of 1.62 and 1.98 V, whose temperatures lie outside 0 to 85 C. The constraints derate every delay by 5 % (0.95 early, 1.05 late), add 0.25 ns of setup uncertainty and ask for 0.05 ns of hold margin. en_1v8 and rst_n are false paths, because en goes through the two en flops and rst_n only sets the power-up state. The outputs carry an 8 ns output delay and 20 fF each. The core is sized for 35 % utilisation (a die of about 110 um square). The slack of each corner comes from the flow's own timing of the routed design with its extracted parasitics, and the routing violations from the detailed router's count, checked against its DRC report.

## 5 V side

A vccd-good detector on vdd forces bias_on = 0 and start_hold = 1 while vccd is below about 1 V, which leaves the whole amplifier unbiased with inm and G at vmid. Its pull-up draws at most 100 nA. The clamp units are driven at vccd straight from the flops, so the detector also drives one NMOS clamp on gn and one PMOS clamp on gp, and a missing vccd closes both sides of the output stage.

The level shifters are cross-coupled g5v0d10v5 PMOS loads on vdd with g5v0d10v5 NMOS pull-downs driven from vccd. They are sized to switch within one clock cycle, with a factor of 2 of margin, at ss_cold with vccd = 1.62 V and vdd = 5.5 V, where the PMOS that must be overpowered is strongest. en reaches the 1.8 V domain through the 5 V receiver and two g5v0d10v5 inverters on vccd. The g8 and trim receivers stay as they are, gated by bias_on.

The level shifter (gavot_shift), the en down-shifter (gavot_down) and the detector (gavot_vgood) are transistor schematics, measured alone by the shift bench. The hold lines use gavot_shift_bare, the same latch without enable and forced state, whose latch keeps its state while vccd is missing.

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

The detector's pull-up is a diode-connected PMOS and eight PMOS of 0.42 by 20 um in series, gated by vccd, so it weakens as vccd rises. A single 0.42 by 20 um NMOS gated by vccd pulls against it, and a second one joins it while good is high, which gives the trip a hysteresis of about 0.2 V. The shifters of bias_on and start_hold take enable from good and their forced state from good_b.

## Co-simulation

circuits/seq.sp defines gavot_sequencer: the gate-level netlist in ngspice's d_cosim with its bridges, the en down-shifter, the vccd-good detector and a level shifter on every line that goes to 5 V. `make cosim` synthesises rtl/gavot_seq.sv with Yosys over the kit's tt_025C_1v80 Liberty and compiles the netlist with Icarus into build/cosim/gavot_seq.vvp, which the deck's model seq_logic names. Run `make cosim` before a bench that runs the logic, because signoff builds nothing. `python3 -m gavot.seq_netlist` writes both circuits/seq.sp and the held stand-in benches/seq_held.sp.

| port | level | function |
|---|---|---|
| clk, rst_n | vccd | to the logic through adc bridges at half of vccd |
| en | vdd | from the 5 V receiver, through gavot_down |
| bias_on, bias_on_b, start_hold, start_hold_b | vdd | shifted, both polarities, forced to OFF while vccd is low |
| hold0 to hold15 | vdd | shifted, high closes a G hold leg |
| clamp_n0 to clamp_n15 | vccd | clamp from the logic, high closes a clamp unit of each side |
| ramp0 to ramp31 | vccd | ramp from the logic |
| good, good_b | vdd | from gavot_vgood, for the detector's clamps |

The dac bridges give 0 or 1, and a behavioural source scales each line by vccd, so the 1.8 V lines follow vccd at every corner and fall with it to 0 V. The logic itself draws nothing from vccd in ngspice, so the standby bench adds its current from the kit's transistor cells (Logic on the kit's cells, below). The subcircuit stays below about 100 ports, because ngspice 45 disconnects nodes named like a parameter (vccd, vdd) inside a larger subcircuit.

### Logic on the kit's cells

Every instance of a kit cell copies all the binned model cards of each of its transistors, so the setup of a deck grows with the square of its transistor count: 1,280 transistors took 48 s and 4,375 about 10 minutes. The benches that put the kit's cells into a deck (standby, glitch_drivers and seq_cells) take them from gavot/cell_models.py instead. It gives every transistor size of the cells its own copy of the kit's cards, with the width and length written into their expressions, and turns each transistor into a plain M line on those cards. For dfrtp_1 the leakage and the clock-to-Q delay agree with the kit's own subcircuits within 0.1 % (a test checks this), and setup takes seconds. The kit draws its mismatch once per instance, which shared cards cannot do, so they refuse a header whose MC_MM_SWITCH is not 0, and these benches run on nominal devices only.

The standby bench takes the logic's own vccd current in OFF from the kit's cells at the corner's process, 85 C and vccd = 1.98 V (gavot/logic_current.py). An Icarus run of the gate-level netlist (reset, en and bias_good low, clk at 25 MHz, then clk stopped low) gives every net's value in OFF and counts the nets that toggle while clk runs, and it fails unless every output sits at its OFF level. Each distinct cell state (the cell, its pin values and the bit that a flop or latch holds) is simulated once, on a supply of its own, and weighted by its instance count. A flop is loaded by one clock edge with D at the bit it holds and then left at its OFF inputs, and the run holds for 1 ms so that the stacked nodes settle. The cells that clk still reaches in OFF (the clock gate alone) run as connected, with clk at 25 MHz and 1 ns edges through 50 Ohm, and their average current over four cycles takes the place of their static share while clk runs. A cell without a Verilog or SPICE model, a net that Icarus leaves unknown, a cell output that does not reach its Icarus level, a static current that moves by more than 2 % over the hold, or a failed simulation fails the run. The logic's share takes about 15 s of CPU a corner.

| at 85 C and vccd = 1.98 V | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| logic, clk running at 25 MHz (nA) | 334 | 238 | 238 | 473 |
| of which the clock gate (nA) | 325 | 231 | 231 | 423 |
| logic, clk stopped (nA) | 9.8 | 7.4 | 7.4 | 50 |
| standby idd_ua, amplifier and logic, at 5.5 V (uA) | 0.400 | 0.317 | 0.317 | 0.566 |

The ss_hot and ss_cold columns are the same run, because the standby rows sit at 85 C and 5.5 V. The kit's Liberty gives far more leakage than its transistor models: `make seq-leakage` sums 0.89 nA in tt_025C_1v80, 296 nA in tt_100C_1v80, 1,566 nA in ss_100C_1v60 and 2,433 nA in ff_100C_1v95. A single inv_1 at tt and 1.8 V draws 10 pA on the models against 643 pA in tt_100C_1v80 at 100 C, and 2 to 3 pA against 3 pA at 25 C, so the two views part in their temperature slope. ngspice's gmin of 1e-12 S across each junction adds about 1.8 pA a transistor, 3.7 nA of the 9.8 nA at tt, which the figure keeps.

SEQ_CELLS_RESULTS

GLITCH_DRIVERS_RESULTS

A bench of its own (seq_cosim) ran the first cut of the sequencer with its shifters at every locked corner, and its order delays agreed with the cycle counts within 0.6 cycles. It was removed when the sequencer went into the amplifier, whose glitch, reenable and standby benches run the same netlist.

## Verification

| what | how | figure |
|---|---|---|
| function | a self-checking SystemVerilog bench in Icarus around a cycle model of the order, written apart from the RTL, with random en pulses down to one cycle, a change of en in every state and in every cycle of BIAS, and clocks of 16, 20 and 25 MHz | sequencer.failures |
| independent assertions | at most one unit of each thermometer changes a step; the hold opens only with the ramp at 0 and every clamp unit open, after 30 cycles of open clamps; the ramp rises only with every hold leg open; the ramp changes only with every clamp unit open; the clamps close only with the ramp at 0 for 20 cycles; the hold closes only with every clamp unit closed; start_hold falls only with every clamp unit closed and the ramp at 0, after 20 cycles of bias_on, and one cycle before the first clamp unit opens; no start_hold level lasts less than 10 cycles; bias_on falls only with start_hold at 1 and every clamp unit and hold leg closed; ON or OFF is reached within 238 cycles of the last change of en. The assertions are off while rst_n is low and for one cycle after it | sequencer.failures |
| planted table fault | a copy with TAIL of 0 cycles, which the bench must fail | the logic fault |
| reset | an Icarus run that asserts rst_n at random points, including ON and RAMP_UP, and fails on any unknown output one cycle after it | sequencer_reset.unknown_outputs |
| implementation | the kit's stock OpenROAD flow on sky130hd by one short script, clock period 40 ns (25 MHz), slow and fast corners with a 5 % derate | sequencer_flow slacks and route_violations |
| in the amplifier, every corner | the gate-level netlist that Yosys makes from the RTL, run by ngspice's d_cosim in Icarus, its bridges at 1.8 V feeding the transistor level shifters and switches; clk at 20 MHz from a 1.8 V source with 1 ns edges through 50 Ohm; the in-band window runs to 2 us after OFF | glitch rows, inband_on_mv and inband_off_mv (at most 3 mV), the turn-on time (printed) |
| transistor logic | the same netlist over the kit's sky130_fd_sc_hd SPICE cells alone at tt, against the netlist in Icarus (`make seq-cells`); in the amplifier at tt, the cells that drive the lines on the kit's transistors and the rest in d_cosim | seq_cells and glitch_drivers benches (no rows) |
| mode changes | the reenable bench changes en once in each state of both orders at 20 MHz at every corner, placed by cycle count, and re-enables 10, 300 and 700 ns after the last clamp unit closes; a test runs the same changes on the RTL and checks the state each lands in; 16 and 25 MHz are not built | reenable.reenable_mv and late_reenable_mv |
| standby | vdd and vccd summed at 85 C and 5.5 V, with vccd at 1.98 V and clk running at 25 MHz, with clk stopped, and with vccd at 0 V, the logic's own vccd current in OFF added from the kit's transistor cells | standby rows, and the logic's share of each case (printed) |
| disabled output | with en low and the sequencer held at its OFF levels, an AC current source beside the fixture's element (its Norton equivalent), against the element alone, from 2 to 8 MHz at gains 2 and 8, every corner | disabled.loss_db, at most 1 dB |
| CPU time | the run times of the logic benches in the CI run | recorded in the failures notes |

## Testbenches and results

The function testbench (benches/sequencer) compares the RTL every cycle with a cycle model written from the table and rules above, and checks the assertions of the Verification table on the outputs alone. The model counts units, while the RTL shifts bits. At each clock (16, 20 and 25 MHz) the testbench changes en at every delay from 1 to 200 cycles after a rising and a falling edge, places a one-cycle pulse against the running order at every such delay in both directions, and then applies 300 random en changes 1 to 260 cycles apart. Every change lands 10 to 40 % or 60 to 90 % into a cycle, clear of both edges. The seeds are named in the testbench. Each clock also checks the model's totals of 168 and 123 cycles. A state or a cycle of BIAS in which no change of en arrives counts as a failed check, as does a run that does not settle. The dwell counts of the assertions start long at reset, because reset is chip power-up and the ramp filter has settled by then.

The reset testbench asserts rst_n at random points off the clock edges, 90 times anywhere in random en traffic, 60 times in ON, 60 times in RAMP_UP and 30 times with the clock stopped, and once at power-up with every flop unknown. One cycle later it counts output bits that are unknown and bits at a wrong level. It then releases rst_n and checks that the order reaches ON again within 238 cycles. The assertions run alongside it.

A compile error, a missing file or cell model, the testbench's cycle limit, a failing simulator or a missing result line fails the run rather than printing a figure.

| run | command | figures | time |
|---|---|---|---|
| function | `signoff sim signoff/gavot.toml sequencer` | failures = 0 over 729,837 cycles, en changes arriving in all 13 states and all 20 cycles of BIAS, longest order 211 cycles after the last change of en | about 1 minute |
| reset | `signoff sim signoff/gavot.toml sequencer_reset` | unknown_outputs = 0, wrong_outputs = 0 | about 6 s |
| flow | `signoff sim signoff/gavot.toml sequencer_flow` | setup slack 28.13 ns (slow) and 30.51 ns (fast), hold slack 0.647 ns (slow) and 0.193 ns (fast), 0 routing violations | about 5 minutes |
| planted fault | the function testbench on a copy patched with TAIL of 0 cycles | caught by the faults check of `signoff run` (sequencer.failures above 0); the count of the first plan's order was 248,777 | about 1 minute |

The flow's routed netlist (6_final.v), compiled with the same cell models and a UNIT_DELAY of #0.1, was run by hand through both testbenches for the first plan's order and gave 0 failed checks and 0 unknown or wrong output bits. It has not been rerun for the present order, and it is not part of CI. `make sequencer` runs both testbenches and `make sequencer-flow` the flow, into build/.

## Wiring into the amplifier

The top, gavot, takes the pins vccd, clk and rst_n and instantiates gavot_sequencer (the logic in d_cosim with its level shifters, the en down-shifter and the vccd-good detector) as its last instance. Every bench drives the three pins from benches/fixture.sp: vccd from the corner's parameter through 0.5 Ohm, and clk at 20 MHz and rst_n (low for the first 100 ns) from 1.8 V sources with 1 ns edges through 50 Ohm.

| line | from | to | unit |
|---|---|---|---|
| en_rx | the 5 V en receiver in gavot_ctl | gavot_down, then the two en flops | |
| bias_on, bias_on_b | a forced gavot_shift | two inverters in gavot_ctl, which drive the core, the trim and the receivers | |
| start_hold, start_hold_b | a forced gavot_shift | two inverters in gavot_ctl, which drive the inm hold and the G start hold | |
| hold0 to hold15 | a gavot_shift_bare each | a G hold leg each: an NMOS switch with a 5 V gate from ghold, in series with R2 k (k + 1) / 16 for leg k from 1 to 15; leg 0 is the switch alone | an equal share of the held error a step |
| clamp_n0 to clamp_n15 | the logic at vccd | an NMOS clamp unit of 0.42 by 20 um on gn, and a second one into a PMOS mirror of 3.5 onto gp | 0.44 to 1.5 uA each on gn over the corners, 3.5 times that on gp |
| ramp0 to ramp31 | the logic at vccd | a 1 uA NMOS mirror unit from nb, switched into the 32 um ramp diode, before the 29 kOhm and 10 pF filter | 1/32 of the ramp reference |
| good, good_b | the detector | a PMOS clamp on gp and an NMOS clamp on gn, so that a missing vccd closes both sides | |
| bias_on, bias_on_b | gavot_ctl's buffers | a PMOS that cuts the gp clamp mirror while the bias is off, and a PMOS that holds gp at vdd then | |

The MIM delays, the slow inverters and the gates of the analog order are removed from gavot_ctl. Only bias_on and start_hold keep a forced state while vccd is low. The forced bias enable leaves the whole amplifier unbiased, so the thermometer lines can keep whatever their latches held.

An operating point with d_cosim finds the logic in OFF, so the benches of the enabled amplifier (main, ac, loop, step, burst, quiescent, model, offset and the trim) include benches/seq_held.sp instead of circuits/seq.sp. It defines gavot_sequencer with every line held at its ON level by ideal sources. The units, switches and receivers are the amplifier's own, and only the logic, its 18 level shifters and the detector are left out, which would triple those benches' run time while they sit still. The glitch, reenable, late and standby benches include circuits/seq.sp and run the logic. The tester trims each part in a session on the held deck and then runs the edges in a session on the logic deck. Both decks hold the same devices in the same order up to the sequencer, which comes last, so each takes the same mismatch draws.

The glitch bench raises en at 1 us and lowers it at 11.5 us, 2 us after ON is reached, and runs to 2 us after OFF. It prints the peak edges on_mv and off_mv, the in-band peaks inband_on_mv and inband_off_mv of out − vmid through a fourth-order Butterworth band-pass of 2 to 8 MHz (project rows of at most 3 mV at every corner), the drift, and the turn-on time from en to the last hold leg open and out settled within 5 mV, and it fails unless the order reached ON before its quiet window. The reenable bench runs one transient a corner in which en changes once in each state of both orders, each change placed by its cycle count from the previous one, and then re-enables 10, 300 and 700 ns after the last clamp unit closes; it prints the worst peak of each group (reenable_mv and late_reenable_mv) and the in-band peak. The standby bench runs the logic with en low at 85 C and 5.5 V and prints the sum of the vdd and vccd currents with vccd at 1.98 V and clk running at 25 MHz, with clk stopped, and with vccd at 0 V. Since the bridges draw nothing, each case adds the logic's own current from the kit's cells (Logic on the kit's cells), which it prints as logic_running_ua, logic_stopped_ua and logic_unpowered_ua (0, since the logic has no supply then). The disabled bench (benches/disabled.sp) holds the sequencer at its OFF levels with the held stand-in, drives an AC current beside the fixture's element and prints the largest loss of out − vmid against the element alone from 2 to 8 MHz, at gains 2 and 8 (loss_g2_db and loss_g8_db) and the worse of the two (loss_db).

## Amplifier runs

The clean-clone CI run of 670486b gave these figures with the logic in d_cosim, on the extracted core with the other blocks as schematic, nominal devices, gain 8. The in-band row at enable and the ff_cold re-enable rows are not met; they are listed in signoff/pending with their attempts.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| on_mv, peak at enable (mV) | 12.4 | 23.9 | 8.65 | 28 |
| off_mv, peak at disable (mV) | 5.92 | 12.5 | 9.92 | 10.8 |
| inband_on_mv (mV) | 5.26 | 11.7 | 4.52 | 10.2 |
| inband_off_mv (mV) | 1.8 | 2.5 | 1.85 | 2.61 |
| drift_mv (mV) | 2.38 | 1.69 | 1.28 | 7.58 |
| turn_on_us, en to the last hold leg open and out settled (us) | 8.38 | 8.38 | 8.38 | 8.38 |
| reenable_mv (mV) | 26.7 | 18.5 | 20.5 | 32.9 |
| late_reenable_mv (mV) | 24.4 | 15.5 | 20.1 | 33.7 |
| reenable_inband_mv (mV) | 12.4 | 11.6 | 10.6 | 13.4 |
| standby, vccd 1.98 V and clk running, at 85 C and 5.5 V (uA) | 0.0641 | 0.0783 | 0.0783 | 0.0896 |
| standby, clk stopped (uA) | 0.0641 | 0.0783 | 0.0783 | 0.0896 |
| standby, vccd at 0 V (uA) | 0.0194 | 0.0132 | 0.0132 | 0.0339 |

The disabled bench ran on the sequencer interface for the out hold (5c6cb09), before the out hold was drawn, with `signoff sim signoff/gavot.toml disabled --samples 0`. Gains 2 and 8 gave the same loss at every corner.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| loss_db, element signal into the disabled output, 2 to 8 MHz (dB) | 0.875 | 0.827 | 0.846 | 0.923 |

In the clean-clone CI run of cfb94d9 the spec part of `signoff run signoff/gavot.toml` took 40 minutes on 8 cores, most of it in the 19 glitch runs (about 5 to 6 minutes each) and the 4 reenable runs (about 20 minutes each), so the whole CI job takes about 45 minutes. The held stand-in and the logic deck take the same mismatch draws: on two mismatch samples at the trim conditions (`signoff sim signoff/gavot.toml glitch --corner tt --at temp=27 --at vdd=4.5 --samples 2`), the ON offset of the logic deck matched the trimmed offset of the held deck within 3e-6 mV.
