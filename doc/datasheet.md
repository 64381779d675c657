# Gavot datasheet

Gavot drives one ultrasound transducer element, 1 kOhm in parallel with 20 pF returned to vmid, at a gain of 2 or 8 from a single 4.5 to 5.5 V supply over 0 to 85 C. It is a current-feedback amplifier, so R2 and the gain-node capacitance set its bandwidth, and the bandwidth stays above 15 MHz at both gains. You set the gain with g8, trim the offset once at test with trim[4:0], and turn the amplifier on and off with en, which a turn-on sequencer clocked from clk carries out in small steps.

Every figure in this datasheet comes from the signoff run named in the table of results, with the drawn core (input buffer and transimpedance stage) extracted from its layout and the other blocks as transistor schematics, unless it says otherwise. The plots are written by `python3 -m gavot.plots` from the records of that run, and the layout picture by `make layout-figure`.

## Pins

| pin | kind | range | function |
|---|---|---|---|
| vdd, vss | supply | 4.5 to 5.5 V, 0 V | |
| vmid | analog input | vdd/2 | return of R1 and of the element, servo reference; drive it from a low impedance (the benches use 0.5 Ohm) |
| inp | analog input | vmid +- 0.3 V | non-inverting input |
| out | analog output | vmid +- 0.6 V at 4.5 V | drives the element |
| iref | analog input | 20 uA into the pin | bias reference |
| en | 5 V logic | | 1 turns the amplifier on; pulled down by about 40 nA |
| g8 | 5 V logic | | 1 selects gain 8, 0 gain 2 |
| trim[4:0] | 5 V logic | | offset trim, offset binary, about 1.6 mV input-referred per code at 27 C and 4.5 V, code 16 is no correction |
| vccd | supply | 1.62 to 1.98 V | logic supply of the turn-on sequencer; with vccd below about 1 V the macro stays off |
| clk | 1.8 V logic | 16 to 25 MHz, 20 MHz nominal | sequencer clock |
| rst_n | 1.8 V logic | | 0 forces the off state at once; for chip power-up only, not glitch-free |

Timing rules for the system that drives the pins:

- clk must keep running for 139 cycles after the last change of en, and after iref reaches the part: 8.7 us at 16 MHz, 7.0 us at 20 MHz. With clk stopped the order freezes where it is.
- vccd must stay up from en rising until the order is back in OFF, 122 cycles after en falls. Losing vccd while enabled closes the holds at once with out free; it is a fault condition with no glitch bound.
- iref must reach 20 uA for the amplifier to turn on. Until the bias-good detector sees it, the order waits in BIAS with out held at vmid.
- en may change at any time; the order never skips a step.

g8 and trim[4:0] are read only while the bias is on, so a pin left floating draws no current with en low, and the gain and code hold until the output stage is clamped at disable.

## Operation

Drive inp about vmid. The output follows at 1 + R2/R1, with R2 = 10 kOhm and R1 = 10 kOhm at gain 2 or 1.43 kOhm at gain 8.

The sequencer runs the enable and disable orders in cycles of clk, and out is held at vmid by the out hold whenever the output stage changes its bias or its clamps. At 20 MHz:

| step | cycles | time | what moves |
|---|---|---|---|
| en to the order | 2 | 0.1 us | en passes two flops on clk |
| GRIP | 20 | 1.0 us | the out hold's common switch closes (its gate rises in about 0.6 us), the bias still off |
| BIAS | 20 or more | 1.0 us | bias, servo and core start with inm and G held at vmid; the state lasts until the bias-good detector has seen iref for 20 cycles in a row |
| OPEN | 16 | 0.8 us | the start holds let go, G stays on the G hold and out on the out hold, and the 16 clamp units open one a cycle |
| TRICKLE | 6 | 0.3 us | a trickle brings the output gates to conduction |
| RAMP_UP | 32 | 1.6 us | the stage bias ramps up one of 32 units a cycle |
| SETTLE | 10 | 0.5 us | the ramp filter settles |
| RELEASE | 32 | 1.6 us | the 16 G hold legs and 16 out hold legs open in pairs, one pair every 2 cycles, and the loop takes out over |
| en high to ON | 138 | 6.9 us | |
| en low to the order | 2 | 0.1 us | en passes the same two flops |
| GRAB | 32 | 1.6 us | the legs close again in pairs, one pair every 2 cycles |
| RAMP_DOWN, TAIL | 42 | 2.1 us | the stage bias ramps down, then 10 cycles of wait |
| CLAMP | 16 | 0.8 us | the clamp units close one a cycle |
| STOP | 10 | 0.5 us | the start holds close, and the bias goes off after 5 cycles |
| LOOSE | 20 | 1.0 us | the out hold's common switch opens (its gate falls in about 2 us) |
| en low to OFF | 122 | 6.1 us | |

The timing diagram below counts rising edges of clk from edge 0, the first edge that samples the change of en. The thermometer rows give the units open or on in each state.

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

ON is reached 138 cycles after en rises, 6.9 us at 20 MHz and 8.6 us at 16 MHz. The turn_on row gives the measured time from en to the last hold leg open with out settled. A change of en partway through either order never skips a step: en falling partway up turns the order back from the step it has reached, with out held again before the stage moves.

With en low and the order in OFF, the out hold and the inm hold are open and the stage is off, so out presents the feedback network and a few tenths of a pF. An element that also receives through the same node loses at most the disabled_loss figure of the table of results (a signal from the element into out, 2 to 8 MHz, the worse of gains 2 and 8).

![Enable and disable at gain 8](figures/enable.png)

The plot shows out − vmid at each edge, the same through a fourth-order Butterworth band-pass of 2 to 8 MHz (the in-band part, which the glitch bench prints as inband_on_mv and inband_off_mv), and the gain node with the ramp and clamp lines. The plot comes from the glitch bench, which runs the sequencer's gate-level netlist in ngspice's d_cosim with the transistor level shifters.

## Offset trim

The trim adds about 1.6 mV at the input for each code above 16 and removes it for each code below, from about −24 to +27 mV, at 27 C and 4.5 V. The step bends by about 10 % across the range, so the production procedure measures the output offset at gain 8 at code 16 and at a second code on the side the offset asks for, computes the code by interpolation, applies it and measures again. The offset bench runs this procedure on 30 fixed mismatch samples and prints the input offset of each before and after trim.

![Offset trim histograms](figures/trim.png)

After trim, the offset moves with supply and temperature by the drift in the table of results. On nominal devices it stays within 8 mV at out at every corner, while on some mismatch samples at ff_cold and ss_hot it exceeds 8 mV, which is an open item.

## Results

<!-- results: generated by python3 -m gavot.results; do not edit by hand -->

Figures from the clean-clone CI run of cefc758 (2026-12-21). Each is the worst over the corners that its row names.

| row | figure | limit | value | corner | source | status |
|---|---|---|---|---|---|---|
| main_typical | main.gain_error_pct | at most 5 % | 1.567 % | tt | extracted core, other blocks schematic | met |
| main | main.gain_error_pct | at most 5 % | 2.022 % | ss_cold | extracted core, other blocks schematic | met |
| bw_g2 | ac.bw_g2_mhz | at least 15 MHz | 28.64 MHz | ss_cold | extracted core, other blocks schematic | met |
| bw_g8 | ac.bw_g8_mhz | at least 15 MHz | 21.54 MHz | ss_cold | extracted core, other blocks schematic | met |
| bw_ratio | ac.bw_ratio | at most 1.3 | 1.683  | ff_cold | extracted core, other blocks schematic | missed (stretch) |
| pm_g2_low | loop.pm_g2_low_deg | at least 40 deg | 62.49 deg | ff_cold | extracted core, other blocks schematic | met |
| pm_g2_mid | loop.pm_g2_mid_deg | at least 40 deg | 62.42 deg | ff_cold | extracted core, other blocks schematic | met |
| pm_g2_high | loop.pm_g2_high_deg | at least 40 deg | 63.21 deg | ff_cold | extracted core, other blocks schematic | met |
| pm_g8_low | loop.pm_g8_low_deg | at least 40 deg | 66.03 deg | ff_cold | extracted core, other blocks schematic | met |
| pm_g8_mid | loop.pm_g8_mid_deg | at least 40 deg | 66.06 deg | ff_cold | extracted core, other blocks schematic | met |
| pm_g8_high | loop.pm_g8_high_deg | at least 40 deg | 66.9 deg | ff_cold | extracted core, other blocks schematic | met |
| overshoot_g2 | step.overshoot_g2_pct | at most 20 % | 3.787 % | ff_cold | extracted core, other blocks schematic | met |
| overshoot_g8 | step.overshoot_g8_pct | at most 20 % | 0.0002037 % | ss_cold | extracted core, other blocks schematic | met |
| burst_residual_g2 | burst.residual_g2_pct | at most 3 % | 0.5416 % | ss_cold | extracted core, other blocks schematic | met |
| burst_residual_g8 | burst.residual_g8_pct | at most 3 % | 0.4681 % | ss_hot | extracted core, other blocks schematic | met |
| hd2_g8 | burst.hd2_g8_dbc | at most -40 dBc | -65.76 dBc | ss_hot vdd=4.5 | extracted core, other blocks schematic | met |
| hd2_g8_stretch | burst.hd2_g8_dbc | at most -46 dBc | -65.76 dBc | ss_hot vdd=4.5 | extracted core, other blocks schematic | met (stretch) |
| offset_trimmed | offset.trimmed_ok | at least 0.966 | 1  | tt temp=27 vdd=4.5, mean of 30 samples | extracted core, other blocks schematic | met |
| glitch_on | glitch.on_mv | at most 30 mV | 10.34 mV | ss_hot | extracted core, other blocks schematic | met |
| glitch_off | glitch.off_mv | at most 30 mV | 10.41 mV | ss_hot | extracted core, other blocks schematic | met |
| power | quiescent.power_mw | at most 22 mW | 20.23 mW | tt | extracted core, other blocks schematic | met |
| standby | standby.idd_ua | at most 2 uA | 0.5903 uA | ff_cold temp=85 vdd=5.5 | extracted core, other blocks schematic | met |
| model_bw_g2 | model.bw_error_g2_pct | at most 15 % | 0.983 % | tt | model, against the extracted core | met |
| model_bw_g8 | model.bw_error_g8_pct | at most 15 % | 2.621 % | ff_cold | model, against the extracted core | met |
| sequencer_bench | sequencer.failures | at most 0 | 0  | tt | RTL in Icarus | met |
| sequencer_reset | sequencer_reset.unknown_outputs | at most 0 | 0  | tt | RTL in Icarus | met |
| flow_setup_slow | sequencer_flow.setup_slack_slow_ns | at least 0 ns | 28.49 ns | tt | OpenROAD flow on sky130hd | met |
| flow_hold_slow | sequencer_flow.hold_slack_slow_ns | at least 0 ns | 0.7255 ns | tt | OpenROAD flow on sky130hd | met |
| flow_setup_fast | sequencer_flow.setup_slack_fast_ns | at least 0 ns | 30.65 ns | tt | OpenROAD flow on sky130hd | met |
| flow_hold_fast | sequencer_flow.hold_slack_fast_ns | at least 0 ns | 0.2236 ns | tt | OpenROAD flow on sky130hd | met |
| flow_routing | sequencer_flow.route_violations | at most 0 | 0  | tt | OpenROAD flow on sky130hd | met |
| transistor_logic_glitch | glitch_drivers.peak_mv | at most 30 mV | 3.369 mV | tt | extracted core, other blocks schematic | met |
| transistor_logic_inband | glitch_drivers.inband_peak_mv | at most 3 mV | 1.699 mV | tt | extracted core, other blocks schematic | met |
| glitch_reenable_16mhz | reenable_16mhz.reenable_mv | at most 30 mV | 10.39 mV | ss_hot | extracted core, other blocks schematic | met |
| glitch_reenable_late_16mhz | reenable_16mhz.late_reenable_mv | at most 30 mV | 0.6428 mV | ss_hot | extracted core, other blocks schematic | met |
| glitch_reenable_25mhz | reenable_25mhz.reenable_mv | at most 30 mV | 10.44 mV | ss_hot | extracted core, other blocks schematic | met |
| glitch_reenable_late_25mhz | reenable_25mhz.late_reenable_mv | at most 30 mV | 4.45 mV | ss_hot | extracted core, other blocks schematic | met |
| glitch_reenable_late | reenable.late_reenable_mv | at most 30 mV | 1.292 mV | ss_hot | extracted core, other blocks schematic | met |
| glitch_reenable | reenable.reenable_mv | at most 30 mV | 10.41 mV | ss_hot | extracted core, other blocks schematic | met |
| glitch_late_iref | glitch_late_iref.peak_mv | at most 30 mV | 10.41 mV | ss_hot | extracted core, other blocks schematic | met |
| glitch16_on | glitch_16mhz.on_mv | at most 30 mV | 10.34 mV | ss_hot | extracted core, other blocks schematic | met |
| glitch16_off | glitch_16mhz.off_mv | at most 30 mV | 10.39 mV | ss_hot | extracted core, other blocks schematic | met |
| inband16_on | glitch_16mhz.inband_on_mv | at most 3 mV | 1.511 mV | ss_hot | extracted core, other blocks schematic | met |
| inband16_off | glitch_16mhz.inband_off_mv | at most 3 mV | 0.9489 mV | ss_hot | extracted core, other blocks schematic | met |
| standby_after_disable | standby_after_disable.after_disable_ua | at most 2 uA | 0.6372 uA | ff_cold temp=85 vdd=5.5 | extracted core, other blocks schematic | met |
| glitch_on_85c_5v5 | glitch.on_mv | at most 30 mV | 13.38 mV | ss_hot temp=85 vdd=5.5 | extracted core, other blocks schematic | met |
| glitch_off_85c_5v5 | glitch.off_mv | at most 30 mV | 12.65 mV | ss_hot temp=85 vdd=5.5 | extracted core, other blocks schematic | met |
| inband_on_85c_5v5 | glitch.inband_on_mv | at most 3 mV | 1.612 mV | tt temp=85 vdd=5.5 | extracted core, other blocks schematic | met |
| inband_off_85c_5v5 | glitch.inband_off_mv | at most 3 mV | 0.9378 mV | ss_hot temp=85 vdd=5.5 | extracted core, other blocks schematic | met |
| servo_pm | block_inbuf.servo_pm_deg | at least 45 deg | 80.61 deg | ss_hot | schematic | met |
| servo_startup_low | block_inbuf.startup_low_ok | at least 1 | 1  | tt | schematic | met |
| servo_startup_high | block_inbuf.startup_high_ok | at least 1 | 1  | tt | schematic | met |
| glitch_on_mismatch | glitch.on_mv | at most 30 mV | 17.22 mV | ff_cold sample 2 | extracted core, other blocks schematic | met |
| glitch_off_mismatch | glitch.off_mv | at most 30 mV | 15.12 mV | ss_hot sample 5 | extracted core, other blocks schematic | met |
| inband_on_mismatch | glitch.inband_on_mv | at most 3 mV | 2.039 mV | ss_hot sample 3 | extracted core, other blocks schematic | met |
| inband_off_mismatch | glitch.inband_off_mv | at most 3 mV | 1.056 mV | ss_hot sample 2 | extracted core, other blocks schematic | met |
| offset_drift_mismatch | glitch.drift_mv | at most 8 mV | 11.87 mV | ff_cold sample 5 | extracted core, other blocks schematic | missed, pending |
| inm_current_sigma | offset.inm_current_ua | at most 3.5 uA | 3.6 uA | tt temp=27 vdd=4.5, sigma of 30 samples | extracted core, other blocks schematic | missed, pending |
| standby_floating | standby.idd_floating_ua | at most 2 uA | 0.5891 uA | ff_cold temp=85 vdd=5.5 | extracted core, other blocks schematic | met |
| inband_on | glitch.inband_on_mv | at most 3 mV | 1.994 mV | ss_hot | extracted core, other blocks schematic | met |
| inband_off | glitch.inband_off_mv | at most 3 mV | 0.911 mV | ss_hot | extracted core, other blocks schematic | met |
| offset_drift | glitch.drift_mv | at most 8 mV | 7.582 mV | ff_cold | extracted core, other blocks schematic | met |
| turn_on | glitch.turn_on_us | at most 7 us | 6.879 us | ss_cold | extracted core, other blocks schematic | met (stretch) |
| g_hold_departure | glitch.g_departure_mv | at most 50 mV | 19.11 mV | ss_hot | extracted core, other blocks schematic | met |
| disabled_loss | disabled.loss_db | at most 1 dB | 0.9634 dB | ff_cold | extracted core, other blocks schematic | met |
| core_ri | core_ri.ri_ohm | at most 300 Ohm | 262.5 Ohm | ss_hot | layout | met |

<!-- end of results -->

## Closed-loop response

![Closed-loop response at every corner](figures/closed_loop.png)

The bandwidth changes less with the gain than in a voltage-feedback amplifier. The response has a second, slower roll-off above the first knee, which is why the −3 dB point at gain 2 lies well above the loop's crossover, and why the ratio of the two bandwidths stays above the stretch goal of 1.3.

## Step and burst

![Output step at tt](figures/step.png)

![Hann burst at gain 8](figures/burst_g8.png)

A six-cycle Hann burst at 5 MHz and 1.2 Vpp out shows the HD2 of the table of results at 4.5 V. The residual is the departure of out from its level before the burst plus the fitted, scaled and delayed input, and it stays under 1 % of the peak output at both gains and every corner, so the output settles cleanly after the burst. The static offset is not part of it.

## Linearity and noise from the model

![HD2 against amplitude and frequency, model](figures/hd2_model.png)

These curves come from the model (document Gavot model), fitted at each corner to block runs with the drawn core extracted, and not from a run of the whole amplifier. They were written by `make model-sweeps` at 4c62ee5, before the extraction's fingers were merged, and the numbers are in the document Gavot model sweeps. Each point is a steady tone at gain 8, with the stage's second-harmonic source taken from a transient of the output stage into the element and suppressed by the loop gain at twice the frequency. At ss_hot, 1.2 Vpp and 5 MHz the model reads −62.6 dBc as a steady tone. The burst bench on the transistors read −66.7 dBc there for a Hann burst (the CI run of c206781), which is about −64 dBc as a steady tone, because a Hann burst reads about 2.5 dB below a tone, so the model is about 1.5 dB pessimistic at that point.

![Output noise density, model](figures/noise_model.png)

The noise density is an estimate from .noise of the blocks, carried to out by the model. ngspice has no periodic noise analysis and its devices are silent in transient.

## Layout

![The drawn core](figures/gavot_core_layout.png)

The input buffer and the transimpedance stage with C_G are drawn as one cell, gavot_core, by `layout/gavot_core.py`. Matched groups are interdigitated about a common centroid with dummies and guard rings, and M1, M2, their cascodes and replicas sit in p-well pockets over one deep n-well tied to vdd. The cell passes KLayout's and Magic's DRC and netgen's LVS. Its capacitance-only extraction, with the parallel fingers of each device merged, is what every amplifier bench simulates.

## Supply

The quiescent power at 5.0 V and typical process, and the supply current with en low at 85 C and 5.5 V (vdd and vccd summed, with vccd at 1.98 V and clk running at 25 MHz or stopped, or vccd at 0 V, and with the logic pins driven or left at mid-rail) are in the table of results. The supply current is taken both from a part that powers up with en low (standby, standby_floating) and from one that has been enabled at gain 8 and disabled, 300 to 320 us after en fell, with the order in OFF and clk stopped (standby_after_disable, at the tt, ss and ff processes). With the bias off the servo's output goes to vss and the G hold buffer's output gates to its output, so no node keeps a device on with the charge that it had while enabled. The standby figures hold the amplifier, the level shifters, the detectors and the logic's own vccd current in OFF, which comes from the kit's transistor cells at each corner. With clk running the clock gate draws most of the logic's share, so stopping clk while disabled saves it. The kit's Liberty views give the logic far more leakage at 100 C than its transistor models do (the document Turn-on sequencer, Logic on the kit's cells); the figures here follow the transistor models.

## Turn-on sequencer

The sequencer's logic (rtl/gavot_seq.sv) passes its self-checking testbench, its reset test and the stock OpenROAD flow on sky130hd at a 40 ns clock. In the amplifier, its gate-level netlist runs in ngspice's d_cosim with transistor level shifters, the down-shifters of en and of the bias good and a vccd-good detector, which holds the macro off while vccd is below about 1 V. The glitch_drivers row runs the netlist's port buffers, which drive every line out of the logic, on the kit's transistor cells at tt. The plan, the order and the results of its benches are in the document Turn-on sequencer.
