# Turn-on sequencer

The turn-on sequencer replaces the current-starved MIM delays of gavot_ctl with counted clock cycles, so that the enable order no longer moves with process, supply and temperature. Every control that moves out does so in small steps at the clock rate. A step train at 10 to 20 MHz puts its energy at and above the top of the transducer band (2 to 8 MHz), and an envelope of 1.6 us or longer puts its energy below 1 MHz. A single switch that moves out, even with a 60 ns edge, keeps about 85 % of a hard step's in-band peak, while a 16-unit thermometer stepped every 2 cycles keeps about 6 % of it. The in-band peak of each edge (out − vmid through a fourth-order Butterworth band-pass of 2 to 8 MHz) must stay within 3 mV at every corner.

The output stage changes its bias or its clamps only while out is held at vmid by the out hold. At enable the out hold's common switch closes first, with the bias still off. The bias then starts with inm and G held, and the order waits until the bias-good detector reports the reference current. The clamps open, the trickle brings both output gates to conduction and the stage bias ramps up, all with out and G held. Only then do the G hold and out hold legs open together, step by step, so that the loop and not the stage sets out when it is let go. Disable runs the same steps backwards and opens the out hold last, so that the disabled output is free.

## Ports

gavot_seq is synthesisable SystemVerilog on sky130_fd_sc_hd at vccd (1.62 to 1.98 V). Every output comes from a flop, and a 1 on clamp or hold closes that unit.

| port | direction | function |
|---|---|---|
| clk | in | clock, 20 MHz nominal, 16 to 25 MHz allowed |
| rst_n | in | 0 forces OFF at once |
| en_1v8 | in | en, shifted down, taken through two flops inside |
| bias_good_1v8 | in | the bias-good detector, shifted down, taken through two flops inside |
| bias_on | out | 1 biases the core, the trim and the receivers |
| start_hold | out | 1 closes the G start hold (G to vmid) |
| inm_hold | out | 1 closes the inm hold (inm to vmid) |
| grip | out | 1 closes the out hold's common switch; its slow edges (about 0.6 us rising, 2 us falling) are made on the 5 V side |
| clamp[15:0] | out | clamp units, one unit a cycle |
| hold[15:0] | out | G hold leg k and out hold leg k, on one line each, one leg every 2 cycles |
| ramp[31:0] | out | ramp units of nref/32 each, one a cycle, before the 29 kOhm and 10 pF filter |

Each thermometer is a shift register that shifts in a 1 or a 0 on each of its steps, so exactly one unit changes a step and no decoder can glitch. Opening shifts a 0 in at unit 0 and closing shifts a 1 back in at unit 15, so the last unit opened is the first to close, and a thermometer that reverses halfway still changes one unit a step.

## Order

| state | bias_on | start_hold | inm_hold | grip | clamp | hold | ramp | leaves when |
|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 1 | 0 | 0 | closed | closed | 0 | en high |
| GRIP | 0 | 1 | 1 | 1 | closed | closed | 0 | 20 cycles: out held before any bias moves |
| BIAS | 1 | 1 | 1 | 1 | closed | closed | 0 | 20 cycles of bias good in a row |
| OPEN | 1 | 0 | 0 | 1 | one unit opens a cycle | closed | 0 | every clamp unit open |
| TRICKLE | 1 | 0 | 0 | 1 | open | closed | 0 | 6 cycles |
| RAMP_UP | 1 | 0 | 0 | 1 | open | closed | one more unit a cycle | all 32 units on |
| SETTLE | 1 | 0 | 0 | 1 | open | closed | all | 10 cycles: the ramp filter settles |
| RELEASE | 1 | 0 | 0 | 1 | open | one leg opens every 2 cycles | all | every leg open |
| ON | 1 | 0 | 0 | 1 | open | open | all | en low |
| GRAB | 1 | 0 | 0 | 1 | open | one leg closes every 2 cycles | all | every leg closed |
| RAMP_DOWN | 1 | 0 | 0 | 1 | open | closed | one less unit a cycle | every unit off |
| TAIL | 1 | 0 | 0 | 1 | open | closed | 0 | 10 cycles |
| CLAMP | 1 | 0 | 0 | 1 | one unit closes a cycle | closed | 0 | every clamp unit closed |
| STOP | 1 for 5 cycles, then 0 | 1 | 1 | 1 | closed | closed | 0 | 10 cycles |
| LOOSE | 0 | 1 | 1 | 0 | closed | closed | 0 | 20 cycles, then OFF |

A change of en never skips a step. en falling in GRIP goes to LOOSE, and en rising in LOOSE goes back to GRIP. en falling in BIAS goes to STOP with the bias still on, and en rising in STOP goes back to BIAS. en falling in OPEN or TRICKLE goes to CLAMP, which closes only what is open, and en rising in CLAMP goes back to OPEN. en falling in RAMP_UP or SETTLE ramps down from the unit reached, and en rising in RAMP_DOWN or TAIL ramps up again. en falling in RELEASE or ON runs GRAB from the legs as found, and en rising in GRAB runs RELEASE from them. So the stage only ever changes its bias or its clamps with grip at 1 and every leg closed, and the legs only move on a stage that is unclamped and fully biased.

The bias good counts only in BIAS. Its count starts again at every false sample, so a bias that arrives late, or drops and comes back, keeps the order in BIAS with out held until it has been good for 20 cycles in a row. A bias lost after BIAS is a fault condition that the order does not follow. rst_n = 0 forces OFF at once. It is meant for chip power-up and is not covered by the glitch rows.

Both orders are drawn below, in rising edges of clk from edge 0, the first edge that samples the change of en. The thermometer rows give the units open or on during each state.

```
enable
entry edge  -         2         22        42        58        64        96        106       138
state       OFF       GRIP      BIAS      OPEN      TRICKLE   RAMP_UP   SETTLE    RELEASE   ON
grip        __________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
inm_hold    __________/~~~~~~~~~~~~~~~~~~~\___________________________________________________________
start_hold  ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\___________________________________________________________
bias_on     ____________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
clamps open 0         0         0         0 to 15   16        16        16        16        16
ramp units  0         0         0         0         0         0 to 31   32        32        32
legs open   0         0         0         0         0         0         0         0 to 16   16

disable
entry edge  -         2         34        66        76        92        102       122
state       ON        GRAB      RAMP_DOWN TAIL      CLAMP     STOP      LOOSE     OFF
grip        ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\___________________
inm_hold    __________________________________________________/~~~~~~~~~~~~~~~~~~~\_________
start_hold  __________________________________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
bias_on     ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\________________________
clamps open 16        16        16        16        16 to 1   0         0         0
ramp units  32        32        32 to 1   0         0         0         0         0
legs open   16        16 to 0   0         0         0         0         0         0
```

From OFF to ON takes 2 + 20 + 20 + 16 + 6 + 32 + 10 + 32 = 138 cycles (6.9 us at 20 MHz, 8.6 us at 16 MHz), and from ON to OFF 2 + 32 + 32 + 10 + 16 + 10 + 20 = 122 cycles (6.1 us at 20 MHz). A bias good that arrives late ends BIAS 21 edges after the first edge that samples it, and ON follows 96 cycles later. No order after the last change of en is longer than the one from OFF: a change in any other state starts from a point further along.

The clock must keep running for 139 cycles after the last change of en or of the bias good (138 from the first edge that samples it), which is 8.7 us at 16 MHz, the longest order at the slowest clock. With clk stopped the state freezes where it is.

## Logic as built

The RTL is rtl/gavot_seq.sv. The dwell counts are localparams at the top (GRIP_LAST and the others, each the last count of its state), so that the amplifier runs can retune them. The 5-bit counter holds states of up to 32 cycles. The cycle timing that the table leaves open follows these rules, which the testbench's model follows too:

- The first edge that samples a change of en_1v8 or bias_good_1v8 is edge 0. The second flop holds it after edge 1, and the order acts on it at edge 2.
- bias_on, start_hold, inm_hold and grip take the levels of a state at the edge that enters it, except bias_on in STOP, which falls at the fifth edge after STOP is entered.
- A state of N cycles (GRIP, TRICKLE, SETTLE, TAIL, STOP, LOOSE) is left at the Nth edge after the one that entered it. BIAS is left at the first edge at which the synchronised bias good has been true at 20 edges in a row, not counting the edge that entered BIAS.
- OPEN, CLAMP, RAMP_UP and RAMP_DOWN move one unit at each of their edges, the one that leaves them included, and leave at the edge that moves their last unit.
- RELEASE and GRAB move one leg at the 1st, 3rd, 5th and later odd edges after they are entered from another state, and leave one cycle after their last leg moves. A turn between RELEASE and GRAB keeps that pace, so two leg steps are always at least two cycles apart, whatever en does.
- A change of en takes priority over the end of a state, and a step that is due at an edge is taken even when en turns the order at that edge.

Every flop, the two synchronisers included, runs on state_clk from the kit's latch-based clock gate (sky130_fd_sc_hd__dlclkp_1). Its enable is 1 while the state is not OFF, while either flop of the en synchroniser holds a 1, and while en_seen is set. en_seen is the kit's flop with both a set and a reset (sky130_fd_sc_hd__dfbbp_1), placed by hand because the synthesis front end takes one asynchronous load a process. en sets it at once, without a clock, and it samples en on state_clk, so the first gated edge after en falls clears it. In OFF with en low every term of the enable is 0, and only the gate's clock pin sees clk.

The gate's latch is transparent while clk is low and holds while clk is high, and state_clk is clk gated by the latch's output. Every term of the enable but the set of en_seen comes from a flop on state_clk, so the enable can only fall just after a rising edge, while the latch holds, and a falling enable never shortens a pulse. The enable rises without a clock when en rises. If that happens within the latch's setup window at a rising edge of clk, the latch can resolve late and pass one shortened pulse, and only at that moment: the order is then in OFF with both en flops at 0. In that state every other flop holds its D. The state stays OFF and the count 0, every output flop takes its OFF level again, and en_sync takes the 0 of en_meta. good_sync is cleared on the edge that enters OFF and takes 0 there. en_seen has just been set by the same rise of en, so its D and Q are both 1. Only en_meta and good_meta, the first flop of each synchroniser, can take a new value or go metastable on the short pulse, which is what a synchroniser is built for, and the next full edge passes them on as usual. Once en_seen or en_meta holds the enable, the gate runs whole pulses until the order is back in OFF. So no shortened pulse reaches a flop whose D differs from its Q. (An en pulse as short as the latch's window can also leave en_seen either way; it feeds only the gate's enable, which it holds for at most one more cycle.)

Every flop is cleared or set by rst_n without a clock, en_seen included, so the outputs take their OFF levels at once. The routed block holds 82 flops, the clock gate, 9 clock buffers, 70 port buffers and about 360 other cells. To simulate the RTL, compile it with the kit's functional cell models (primitives.v and sky130_fd_sc_hd.v with FUNCTIONAL defined and UNIT_DELAY empty), as the testbenches do.

The flow script runs the stock OpenROAD flow on sky130hd at a 40 ns clock. It times the slow corner on the kit's ss_100C_1v60 Liberty and the fast one on ff_n40C_1v95, the views nearest to vccd of 1.62 and 1.98 V, whose temperatures lie outside 0 to 85 C. The constraints derate every delay by 5 % (0.95 early, 1.05 late), add 0.25 ns of setup uncertainty and ask for 0.05 ns of hold margin. en_1v8, bias_good_1v8 and rst_n are false paths, because en and the bias good go through their synchronisers and rst_n only sets the power-up state. The outputs carry an 8 ns output delay and 20 fF each. The hand-placed cells need no constraint of their own: the clock tree is built below the gate (two buffers on every path), and the tool times the gate's enable against clk with the kit's clock-gating check. The core is sized for 35 % utilisation (a die of about 113 um square). The slack of each corner comes from the flow's own timing of the routed design with its extracted parasitics, and the routing violations from the detailed router's count, checked against its DRC report.

## 5 V side

A vccd-good detector on vdd forces bias_on = 0, start_hold = 1, inm_hold = 0 and grip = 0 while vccd is below about 1 V, which leaves the whole amplifier unbiased with G at vmid and out free. Its pull-up draws at most 100 nA. The clamp units are driven at vccd straight from the flops, so the detector also drives one NMOS clamp on gn and one PMOS clamp on gp, and a missing vccd closes both sides of the output stage.

The level shifters are cross-coupled g5v0d10v5 PMOS loads on vdd with g5v0d10v5 NMOS pull-downs driven from vccd. They are sized to switch within one clock cycle, with a factor of 2 of margin, at ss_cold with vccd = 1.62 V and vdd = 5.5 V, where the PMOS that must be overpowered is strongest. en, after the 5 V receiver, and bgood from the bias-good detector each reach the 1.8 V domain through a down-shifter of their own, two g5v0d10v5 inverters on vccd. The g8 and trim receivers stay as they are, gated by bias_on.

The level shifter (gavot_shift), the down-shifter (gavot_down) and the detector (gavot_vgood) are transistor schematics, measured alone by the shift bench. The hold lines use gavot_shift_bare, the same latch without enable and forced state, whose latch keeps its state while vccd is missing.

| cell | port | function |
|---|---|---|
| gavot_shift | in | from a sky130_fd_sc_hd output at vccd, with the complement made inside by a g5v0d10v5 inverter on vccd |
| | out, out_b | in and its complement at vdd |
| | enable | 5 V from good, and low opens both pull-downs |
| | clear | 5 V from good_b where the off state is out low, otherwise tied to vss |
| | preset | 5 V from good_b where the off state is out_b low, otherwise tied to vss |
| gavot_down | in, out | en from the 5 V receiver or bgood from the detector, and the same at vccd for its synchroniser |
| gavot_vgood | vccd | the sensed supply, which draws only gate current |
| | good, good_b | 5 V, with good high while vccd is above the trip |

The detector's pull-up is a diode-connected PMOS and eight PMOS of 0.42 by 20 um in series, gated by vccd, so it weakens as vccd rises. A single 0.42 by 20 um NMOS gated by vccd pulls against it, and a second one joins it while good is high, which gives the trip a hysteresis of about 0.2 V. The shifters of bias_on, start_hold, inm_hold and grip take enable from good and their forced state from good_b.

## Out hold and bias good

The out hold in gavot_ctl is a common switch of 600/0.5 um from out to a common node, and 16 legs from that node to vmid, leg k on hold line k beside G hold leg k. The common switch takes grip through an inverter and two RC sections, so its gate rises in about 0.6 us, inside GRIP at 25 MHz (0.8 us), and falls in about 2 us, the edge that lets out go at the end of the disable order; its overlap and channel charge then move the free out by a few mV at most (block_ctl prints grip_kick_mv). With j legs open the hold stands for

    R_hold(j) = R_cl(j) (1 - h) / h,   h = h0 (16 - j) / 16

from out to vmid, where h is the share of the stage's error still held and R_cl(j) the amplifier's output resistance with the G hold at the same step and out free, plus 8 times the source resistance of vmid. So each leg hands the loop an equal share of the error, and the widths come from R_cl(j) at tt; each leg's on-resistance at ss_cold and its capacitance on the common node are written beside it in circuits/ctl.sp. While disabled, out sees only the common switch's drain, about 0.23 pF. In ON the open common switch and legs add about 1.2 to 1.6 pF on out, inside the loop with the element's 20 pF.

The G hold reference ghold is a class-AB buffer of vmid + Vgs_n − Vsg_p, because when the start hold lets go the core's current into G is unbalanced until its mirrors and servo have settled, and G must be held against more current than the buffer's bias. With the bias off, switches take both of the buffer's output gates to ghold, so that neither output conducts while disabled. G hold leg 0 (100/0.5 um, no resistor) closes only while the start hold is open, and the start hold follows its line about 40 ns late, so that leg 0 holds G before the start hold lets go (finding 36 of the design review; glitch.g_departure_mv).

The bias-good detector copies the reference current 1:1 into a 100 um high-resistance poly resistor from vdd, and a PMOS turns on once the drop passes its threshold, at about 11 uA at tt; a fifth more current joins while bgood is high, for hysteresis. block_ctl prints the trip currents each way (trip_rise_ua, trip_fall_ua). The detector runs while en or the bias is on, so it turns on and off only while the bias line is cut from iref. Its output reaches the logic through a down-shifter and a synchroniser of its own, and BIAS ends only after 20 clock cycles of bias good in a row.

## Co-simulation

circuits/seq.sp defines gavot_sequencer: the gate-level netlist in ngspice's d_cosim with its bridges, the down-shifters of en and bgood, the vccd-good detector and a level shifter on every line that goes to 5 V. `make cosim` synthesises rtl/gavot_seq.sv with Yosys over the kit's tt_025C_1v80 Liberty and compiles the netlist with Icarus into build/cosim/gavot_seq.vvp, which the deck's model seq_logic names. Run `make cosim` before a bench that runs the logic, because signoff builds nothing. `python3 -m gavot.seq_netlist` writes both circuits/seq.sp and the held stand-in benches/seq_held.sp.

| port | level | function |
|---|---|---|
| clk, rst_n | vccd | to the logic through adc bridges at half of vccd |
| en | vdd | from the 5 V receiver, through gavot_down |
| bgood | vdd | from the bias-good detector, through a gavot_down of its own |
| bias_on, start_hold, inm_hold, grip, each with its complement (_b) | vdd | shifted, both polarities, forced while vccd is low: bias_on, inm_hold and grip cleared, start_hold preset |
| hold0 to hold15 | vdd | shifted, high closes G hold leg k and out hold leg k |
| clamp_n0 to clamp_n15 | vccd | clamp from the logic, high closes a clamp unit of each side |
| ramp0 to ramp31 | vccd | ramp from the logic |
| good, good_b | vdd | from gavot_vgood, for the detector's clamps |

The dac bridges give 0 or 1, and a behavioural source scales each line by vccd, so the 1.8 V lines follow vccd at every corner and fall with it to 0 V. The logic itself draws nothing from vccd in ngspice, so the standby bench adds its current from the kit's transistor cells (Logic on the kit's cells, below). The subcircuit has 81 ports and must stay below about 100, because ngspice 45 disconnects nodes named like a parameter (vccd, vdd) inside a larger subcircuit.

### Logic on the kit's cells

Every instance of a kit cell copies all the binned model cards of each of its transistors, so the setup of a deck grows with the square of its transistor count: 1,280 transistors took 48 s and 4,375 about 10 minutes. The benches that put the kit's cells into a deck (standby, glitch_drivers and seq_cells) take them from gavot/cell_models.py instead. It gives every transistor size of the cells its own copy of the kit's cards, with the width and length written into their expressions, and turns each transistor into a plain M line on those cards. For dfrtp_1 the leakage and the clock-to-Q delay agree with the kit's own subcircuits within 0.1 % (a test checks this), and setup takes seconds. The kit draws its mismatch once per instance, which shared cards cannot do, so they refuse a header whose MC_MM_SWITCH is not 0, and these benches run on nominal devices only.

The standby bench takes the logic's own vccd current in OFF from the kit's cells at the corner's process, 85 C and vccd = 1.98 V (gavot/logic_current.py). An Icarus run of the gate-level netlist (reset, en and bias_good low, clk at 25 MHz, then clk stopped low) gives every net's value in OFF and counts the nets that toggle while clk runs, and it fails unless every output sits at its OFF level. Each distinct cell state (the cell, its pin values and the bit that a flop or latch holds) is simulated once, on a supply of its own, and weighted by its instance count. A flop is loaded by one clock edge with D at the bit it holds and then left at its OFF inputs, and the run holds for 1 ms so that the stacked nodes settle. The cells that clk still reaches in OFF (the clock gate alone) run as connected, with clk at 25 MHz from a source at vccd with 1 ns edges through 50 Ohm, and their average current over four cycles takes the place of their static share while clk runs. A cell without a Verilog or SPICE model, a net that Icarus leaves unknown, a cell output that does not reach its Icarus level, a static current that moves by more than 2 % over the hold, or a failed simulation fails the run. The logic's share takes about 15 s of CPU a corner.

| at 85 C and vccd = 1.98 V | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| logic, clk running at 25 MHz (nA) | 337 | 240 | 240 | 496 |
| logic, clk stopped (nA) | 12.4 | 9.0 | 9.0 | 72.4 |
| standby idd_ua, amplifier and logic, at 5.5 V (uA) | 0.402 | 0.309 | 0.309 | 0.590 |

The figures are from the sign-off run of c8e4c95 on a clean clone, with the port buffers in the netlist. In the run of 54b777a, before the ports were buffered, the clock gate drew 325, 231 and 423 nA of the running figure at tt, ss and ff, so it draws most of the logic's share while clk runs. The ss_hot and ss_cold columns agree, because the standby rows sit at 85 C and 5.5 V. The kit's Liberty gives far more leakage than its transistor models: `make seq-leakage` summed 0.89 nA in tt_025C_1v80, 296 nA in tt_100C_1v80, 1,566 nA in ss_100C_1v60 and 2,433 nA in ff_100C_1v95 for the netlist before its ports were buffered. A single inv_1 at tt and 1.8 V draws 10 pA on the models against 643 pA in tt_100C_1v80 at 100 C, and 2 to 3 pA against 3 pA at 25 C, so the two views part in their temperature slope. ngspice's gmin of 1e-12 S across each junction adds about 1.8 pA a transistor (3.7 nA of the 9.8 nA at tt before the ports were buffered), which the figure keeps.

The seq_cells bench (`make seq-cells`) runs the whole netlist, 497 cells after the port buffers went in, over the kit's cells at tt against the same netlist in Icarus, with en raised at 1 us and lowered at 9.95 us and OFF reached at 18.15 us. It has no full run on record. On the netlist with its ports buffered (commit 37dfff5) it was started with `signoff sim signoff/gavot.toml seq_cells --corner tt --samples 0`, and was stopped after 87 minutes of CPU, still in its 19 us transient, so that the last CI run could have the machine to itself; it printed nothing before that. The earlier runs on the netlist without the buffers are in the failures notes (The logic over the kit's transistor cells). The glitch_drivers rows below put the cells that drive the analog on transistors in the amplifier, and the standby rows the cells that carry the current in OFF, so what is left only to this bench is the timing of the logic's inner cells, which the flow's static timing covers.

The glitch_drivers bench (`python3 -m gavot.tester glitch_drivers`) runs the glitch procedure at tt with every line from the logic into the analog driven by the kit's cell that drives it in the gate-level netlist. `make cosim` buffers every output port of the netlist with sky130_fd_sc_hd__buf_4, as the flow does when it buffers the ports of the routed block, so those cells are the 68 port buffers. They sit on vccd over shared cards; their inputs come from d_cosim through dac bridges scaled by vccd, and their outputs go back into the logic through adc bridges. `make cosim` writes the netlist without the buffers (build/cosim/gavot_seq_drivers.v, by gavot/drivers.py), whose ports are the logic's inputs, the 68 outputs taken back and the nets that feed the buffers, and compiles it for d_cosim. The deck lines come from gavot/drivers.py, which fails unless the compiled split is the split of the present netlist. The bench prints peak_mv, the worse of on_mv and off_mv, and inband_peak_mv, the worse in-band peak, for the project rows transistor_logic_glitch and transistor_logic_inband at tt.

Before the ports were buffered, the cells that drive the lines were the 68 output flops, whose 2,036 transistors with their clock took the run to about 52 minutes of CPU at tt (runs of 54b777a). With the buffers it takes about 9 minutes. Letting unchanged devices keep their last evaluation (ngspice's bypass) saved 11 % of the time with the flops but moved on_mv by 4 %, so it is not used.

| figure at tt, `--samples 0` | glitch (logic in d_cosim) | glitch_drivers (port buffers on the kit's cells) |
|---|---|---|
| on_mv (mV) | 2.876 | 2.879 |
| off_mv (mV) | 3.392 | 3.371 |
| inband_on_mv (mV) | 1.503 | 1.501 |
| inband_off_mv (mV) | 0.660 | 0.662 |
| drift_mv (mV) | 2.378 | 2.378 |
| turn_on_us (us) | 6.879 | 6.879 |
| g_departure_mv (mV) | 0.549 | 0.562 |
| run time (s, one thread, beside seven other runs) | 231 | 580 |

Both columns are from the clean-clone CI run of 37dfff5. The kit's buffers move off_mv by 0.02 mV and the other figures by less, so the bridges are a fair stand-in for the drivers at every corner.

A bench of its own (seq_cosim) ran the first cut of the sequencer with its shifters at every locked corner, and its order delays agreed with the cycle counts within 0.6 cycles. It was removed when the sequencer went into the amplifier, whose glitch, reenable and standby benches run the same netlist.

## Verification

| what | how | figure |
|---|---|---|
| function | a self-checking SystemVerilog testbench in Icarus around a cycle model of the order, written apart from the RTL from the table and rules above, with random en pulses down to one cycle, a change of en in every state and in every cycle of the timed states, a late, dropping and absent bias good, and clocks of 16, 20 and 25 MHz | sequencer.failures |
| independent assertions | each thermometer stays a thermometer and changes at most one unit a step, and the legs move at least two cycles apart; the ramp and the clamps move only with grip at 1 and every leg closed; the legs move only with grip at 1, every clamp unit open and the ramp full; the ramp first rises after 6 cycles of open clamps, the legs open after 10 cycles of full ramp, and the clamps close after 10 cycles of ramp at 0; bias_on changes only with every clamp unit and leg closed, the ramp at 0, start_hold and inm_hold at 1, and grip at 1 for at least 20 cycles; grip changes only with bias_on at 0, every clamp unit and leg closed and the ramp at 0; start_hold or inm_hold at 1 only on a clamped stage with every leg closed; start_hold at 1 with inm_hold at 0 (OFF) only with every other output idle; start_hold falls only after 20 cycles of bias_on with the bias good seen; within 138 cycles of the last change of en or bias good the outputs are at ON, at OFF, or (en high without bias good) held in BIAS. The assertions are off while rst_n is low and for two cycles after it | sequencer.failures |
| gated clock | en changes 10 ps to 5 ns before and after both edges of clk while the gate opens and closes, each gated pulse at least 40 % of the period and in step with clk; a shortened pulse forced onto the gate in OFF as en rises changes no flop but the first of each synchroniser | sequencer.failures |
| planted table fault | a copy with TAIL of 0 cycles, which the testbench must fail | the logic fault |
| reset | an Icarus run that asserts rst_n at random points, including ON, RAMP_UP and the wait for bias good, and fails on any unknown or wrong output bit one cycle after it | sequencer_reset.unknown_outputs |
| implementation | the kit's stock OpenROAD flow on sky130hd by one short script, clock period 40 ns (25 MHz), slow and fast corners with a 5 % derate | sequencer_flow slacks and route_violations |
| in the amplifier, every corner | the gate-level netlist that Yosys makes from the RTL, run by ngspice's d_cosim in Icarus, its bridges at 1.8 V feeding the transistor level shifters and switches; clk at 20 MHz from a 1.8 V source with 1 ns edges through 50 Ohm; the in-band window runs to 2 us after OFF | glitch rows, inband_on_mv and inband_off_mv (at most 3 mV), the turn-on time (printed) |
| transistor logic | the same netlist over the kit's sky130_fd_sc_hd SPICE cells alone at tt, against the netlist in Icarus (`make seq-cells`); in the amplifier at tt, the cells that drive the lines on the kit's transistors and the rest in d_cosim | seq_cells and glitch_drivers benches (no rows) |
| mode changes | the reenable bench changes en once in each state of both orders, placed by cycle count, and re-enables 10, 300 and 700 ns after the last clamp unit closes; a test runs the same changes on the RTL at 16, 20 and 25 MHz, with the bias good held at 1 from GRIP on and with it following en, and checks the state each lands in | reenable.reenable_mv and late_reenable_mv |
| standby | vdd and vccd summed at 85 C and 5.5 V, with vccd at 1.98 V and clk running at 25 MHz, with clk stopped, and with vccd at 0 V, the logic's own vccd current in OFF added from the kit's transistor cells | standby rows, and the logic's share of each case (printed) |
| disabled output | with en low and the sequencer held at its OFF levels, an AC current source beside the fixture's element (its Norton equivalent), against the element alone, from 2 to 8 MHz at gains 2 and 8, every corner | disabled.loss_db, at most 1 dB |
| CPU time | the run times of the logic benches in the CI run | recorded in the failures notes |

## Testbenches and results

The function testbench (benches/sequencer) compares the RTL every cycle with the cycle model and checks the assertions of the Verification table on the outputs alone. The model counts units, while the RTL shifts bits. At each clock (16, 20 and 25 MHz) the testbench first checks the model's totals of 138 and 122 cycles. It then changes en at every delay from 1 to 145 cycles after a rising and a falling edge, and places a one-cycle pulse against the running order at every such delay in both directions. The bias good then arrives at each of the first 40 cycles of BIAS and up to 320 cycles late, drops for 1, 2, 3, 7 and 25 cycles at each edge of BIAS, and stays away for 340 cycles before en falls or the bias good comes. The edge runs place en changes 10 ps to 5 ns before and after both clock edges, as one pulse across an edge, as pulses of 1 to 3 cycles, as a pulse between two edges and at the edge that enters OFF, and 24 short pulses are forced onto the gate in OFF. Last come 400 random changes 1 to 260 cycles apart, of en with the bias good following it, of en with the bias good late, and of the bias good alone. Every change away from the edge runs lands 10 to 40 % or 60 to 90 % into a cycle. The seeds are named in the testbench. A state without a change of en, a cycle of a timed state without one, a bias-good case that never happened and a run that does not settle each count as a failed check.

The reset testbench asserts rst_n at random points off the clock edges, 90 times anywhere in random en and bias-good traffic, 60 times in ON, 60 times in RAMP_UP, 60 times while the order waits in BIAS for the bias good and 30 times with the clock stopped, and once at power-up with every flop unknown. One cycle later it counts output bits that are unknown and bits at a wrong level. It then releases rst_n and checks that the order reaches ON again within 140 cycles. The assertions run alongside it.

A compile error, a missing file or cell model, the testbench's cycle limit, a failing simulator or a missing result line fails the run rather than printing a figure.

| run | command | figures | time |
|---|---|---|---|
| function | `signoff sim signoff/gavot.toml sequencer` | failures = 0 over 694,826 cycles, with en changes arriving in all 15 states and in every cycle of the timed states, the bias good late in BIAS 458 times and back after a drop 286 times, the narrowest gated pulse at 50 % of the period, 72 forced short pulses that changed no later flop, and the longest order 138 cycles after the last change of en or bias good | about 3 minutes |
| reset | `signoff sim signoff/gavot.toml sequencer_reset` | unknown_outputs = 0, wrong_outputs = 0 over 301 resets | about 20 s |
| flow | `signoff sim signoff/gavot.toml sequencer_flow` | setup slack 28.49 ns (slow) and 30.65 ns (fast), hold slack 0.726 ns (slow) and 0.224 ns (fast), 0 routing violations | about 5 minutes |
| planted fault | the function testbench on a copy patched with TAIL of 0 cycles | failures = 133,361 (113,964 model mismatches and 19,397 failures of the assertion that the clamps close after 10 cycles of ramp at 0), which the faults check of `signoff run` counts as caught | about 3 minutes |

Outside CI, the Yosys netlist that the amplifier runs (build/cosim/gavot_seq_gates.v) was compiled with the same cell models at zero delay and run through both testbenches, with 0 failed checks and 0 unknown or wrong output bits. The flow's routed netlist (6_final.v) gave the same in the reset testbench and in the function testbench without its forced pulses, which need the RTL's vectors.

`make sequencer` runs both testbenches and `make sequencer-flow` the flow, into build/.

## Wiring into the amplifier

The top, gavot, takes the pins vccd, clk and rst_n and instantiates gavot_sequencer (the logic in d_cosim with its level shifters, the down-shifters of en and bgood and the vccd-good detector) as its last instance. Every bench drives the three pins from benches/fixture.sp: vccd from the corner's parameter through 0.5 Ohm, and clk at 20 MHz and rst_n (low for the first 100 ns) from 1.8 V sources with 1 ns edges through 50 Ohm.

| line | from | to | unit |
|---|---|---|---|
| en_rx | the 5 V en receiver in gavot_ctl | gavot_down, then the en synchroniser | |
| bgood | the bias-good detector in gavot_ctl, a 1:1 copy of the reference current into a PMOS trip | gavot_down, then the bias-good synchroniser | |
| bias_on, bias_on_b | a forced gavot_shift | two inverters in gavot_ctl, which drive the core, the trim and the receivers | |
| start_hold, start_hold_b | a forced gavot_shift | two inverters in gavot_ctl, which drive the G start hold | |
| inm_hold, inm_hold_b | a forced gavot_shift | two inverters in gavot_ctl, which drive the inm hold | |
| grip_b | a forced gavot_shift | gavot_ctl, where an inverter drives the common switch's gate through two RC sections (about 0.6 us rising, 2 us falling); grip itself drives only its shifter's load | |
| hold0 to hold15 | a gavot_shift_bare each | a G hold leg each (an NMOS switch to ghold, in series with a resistor for legs 1 to 15; leg 0 is 100/0.5 alone, closed only while the start hold is open) and an out hold leg each (an NMOS from the common node to vmid, its gate through 200 kOhm) | an equal share of the held error a step |
| clamp_n0 to clamp_n15 | the logic at vccd | an NMOS clamp unit of 0.42 by 20 um on gn, and a second one into a PMOS mirror of 3.5 onto gp | 0.44 to 1.5 uA each on gn over the corners, 3.5 times that on gp |
| ramp0 to ramp31 | the logic at vccd | a 1 uA NMOS mirror unit from nb, switched into the 32 um ramp diode, before the 29 kOhm and 10 pF filter | 1/32 of the ramp reference |
| good, good_b | the detector | a PMOS clamp on gp and an NMOS clamp on gn, so that a missing vccd closes both sides | |
| bias_on, bias_on_b | gavot_ctl's buffers | a PMOS that cuts the gp clamp mirror while the bias is off, and a PMOS that holds gp at vdd then | |

The MIM delays, the slow inverters and the gates of the analog order are removed from gavot_ctl. Only bias_on, start_hold, inm_hold and grip keep a forced state while vccd is low. The forced bias enable leaves the whole amplifier unbiased, so the thermometer lines can keep whatever their latches held.

An operating point with d_cosim finds the logic in OFF, so the benches of the enabled amplifier (main, ac, loop, step, burst, quiescent, model, offset and the trim) include benches/seq_held.sp instead of circuits/seq.sp. It defines gavot_sequencer with every line held at its ON level by ideal sources. The units, switches and receivers are the amplifier's own, and only the logic, its 20 level shifters and the detector are left out, which would triple those benches' run time while they sit still. The glitch, reenable, late and standby benches include circuits/seq.sp and run the logic. The tester trims each part in a session on the held deck and then runs the edges in a session on the logic deck. Both decks hold the same devices in the same order up to the sequencer, which comes last, so each takes the same mismatch draws.

The glitch bench raises en at 0.5 us, after the power-up reset, lowers it 1.2 us after the enable order's 140 cycles and runs to 1.2 us after the disable order's 124 cycles. It prints the peak edges on_mv and off_mv, the in-band peaks inband_on_mv and inband_off_mv of out − vmid through a fourth-order Butterworth band-pass of 2 to 8 MHz (project rows of at most 3 mV at every corner), the drift, the turn-on time from en to the last hold leg open and out settled within 5 mV, and g_departure_mv, G's largest departure from its hold reference between the first clamp unit's opening and the first leg's, and it fails unless the order reached ON and OFF. glitch_16mhz runs the same at a 16 MHz clock, and glitch_late_iref with iref arriving 5 us after en. The reenable bench runs one transient a corner in which en changes once in each state of both orders, each change placed by its cycle count from the previous one, and then re-enables 10, 300 and 700 ns after the last clamp unit closes; it prints the worst peak of each group (reenable_mv and late_reenable_mv) and the in-band peak. The standby bench runs the logic with en low at 85 C and 5.5 V and prints the sum of the vdd and vccd currents with vccd at 1.98 V and clk running at 25 MHz, with clk stopped, and with vccd at 0 V. Since the bridges draw nothing, each case adds the logic's own current from the kit's cells (Logic on the kit's cells), which it prints as logic_running_ua, logic_stopped_ua and logic_unpowered_ua (0, since the logic has no supply then). The disabled bench (benches/disabled.sp) holds the sequencer at its OFF levels with the held stand-in, drives an AC current beside the fixture's element and prints the largest loss of out − vmid against the element alone from 2 to 8 MHz, at gains 2 and 8 (loss_g2_db and loss_g8_db) and the worse of the two (loss_db).

## Amplifier runs

The sign-off run of c8e4c95 on a clean clone (2026-12-21, `signoff run -j 7 signoff/gavot.toml`) gave these figures with the logic in d_cosim, on the extracted core with the other blocks as schematic, nominal devices, gain 8, clk at 20 MHz unless named. The design has not changed since that commit. Every row that these figures feed is met; offset_drift_mismatch, which is not in this table, is not (signoff/pending).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| on_mv, peak at enable (mV) | 2.88 | 10.3 | 7.19 | 5.20 |
| off_mv, peak at disable (mV) | 3.39 | 10.4 | 7.41 | 5.43 |
| inband_on_mv (mV) | 1.50 | 2.00 | 1.85 | 1.58 |
| inband_off_mv (mV) | 0.660 | 0.911 | 0.711 | 0.628 |
| drift_mv (mV) | 2.38 | 1.69 | 1.28 | 7.58 |
| turn_on_us, en to the last hold leg open and out settled (us) | 6.88 | 6.88 | 6.88 | 6.88 |
| g_departure_mv, G from its hold reference through OPEN to RELEASE (mV) | 0.55 | 19.1 | 13.8 | 8.12 |
| reenable_mv (mV) | 3.39 | 10.4 | 7.41 | 5.76 |
| late_reenable_mv (mV) | 0.42 | 1.29 | 0.46 | 0.36 |
| reenable_inband_mv (mV) | 1.23 | 1.47 | 1.63 | 1.48 |
| glitch_late_iref peak_mv, iref 5 us after en (mV) | 3.39 | 10.4 | 7.41 | 5.43 |
| glitch_late_iref turn_on_us (us) | 10.9 | 10.9 | 10.9 | 11.0 |
| disabled loss_db, 2 to 8 MHz, worse gain (dB) | 0.916 | 0.869 | 0.888 | 0.963 |
| standby idd_ua, vccd 1.98 V and clk at 25 MHz, 85 C and 5.5 V (uA) | 0.402 | 0.309 | 0.309 | 0.590 |
| of which the logic (uA) | 0.337 | 0.240 | 0.240 | 0.496 |
| standby, clk stopped (uA) | 0.0773 | 0.0779 | 0.0779 | 0.167 |
| standby, vccd at 0 V (uA) | 0.0214 | 0.0144 | 0.0144 | 0.0379 |

At 16 and 25 MHz the rows run at tt and ss_hot, the corner with the thinnest margins at 20 MHz, to keep CI within its time. The reenable run at 16 MHz comes from the clean-clone CI run of 37dfff5, because in the run of c8e4c95 it stopped on a window end that passed the record's end by float rounding (the failures notes, Interface slips).

| figure | tt | ss_hot |
|---|---|---|
| 16 MHz on_mv, off_mv (mV) | 2.89, 3.39 | 10.3, 10.4 |
| 16 MHz inband_on_mv, inband_off_mv (mV) | 1.31, 0.646 | 1.51, 0.949 |
| 16 MHz turn_on_us (us) | 8.60 | 8.60 |
| 16 MHz reenable_mv, late_reenable_mv (mV) | 3.36, 0.41 | 10.4, 0.62 |
| 25 MHz reenable_mv, late_reenable_mv (mV) | 3.41, 0.45 | 10.4, 4.45 |

On the five mismatch samples at tt, ss_hot and ff_cold, each trimmed at 27 C and 4.5 V, the worst figures were 14.2 mV at enable and 11.7 mV at disable (ff_cold, sample 2), 2.08 mV in band at enable (ss_hot, sample 1) and 0.94 mV in band at disable (ss_hot, sample 3). The drift on sample 4 at ff_cold was 8.93 mV against 8 mV, the one row still open.

The spec part of that run took 1,807 s with 7 jobs beside one other simulation on this 8-core machine, and the runs of gavot.toml, the planted faults included, used 11,822 s of CPU (197 minutes). The 19 glitch runs took about 4,200 s of it, the reenable runs at three clocks about 2,000 s, and the late-iref runs about 940 s. A glitch run takes about 175 s alone: about 15 s for the trim on the held deck, and the rest for 16.1 us of transient with the logic, most of whose time points sit at the clock's edges. Two trials to cut it further did not: a maximum step of 10 ns in place of 5 ns, and ngspice's KLU solver in place of its default, each took longer at tt (the failures notes, Run time of the glitch runs).

The held stand-in and the logic deck take the same mismatch draws: on two mismatch samples at the trim conditions (`signoff sim signoff/gavot.toml glitch --corner tt --at temp=27 --at vdd=4.5 --samples 2`), the ON offset of the logic deck matched the trimmed offset of the held deck within 3e-6 mV, in a run made before the out hold was drawn.
