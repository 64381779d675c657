# Design failures

Each entry gives what failed, why, and what was changed. Figures name the run that showed them; all are from the transistor schematics.

## Isolated p-well junctions stop the transient

With the kit's pwell-to-deep-nwell diode (sky130_fd_pr__model__parasitic__diode_pw2dn) at its drawn area, the transients of the output stage and of the whole amplifier stopped near t = 0 with "Timestep too small" (signoff sim of main at tt). A token area moved the failure to the diode's internal node in the glitch run. The same diode alone, reverse biased in a small deck, simulated cleanly, so the cause was not pinned down further. The junctions are now plain capacitors to vdd, 0.25 fF per um of well edge at 2.5 V, and their leakage is left out of the standby figures.

## The amplifier pulled out low while disabled

In the first glitch run at tt, out sat 120 mV below vmid after the bias went off. Node B of the input buffer floated low, so M3 conducted from inm into the bottom turnaround diode, inm fell to 1.2 V, and R2 pulled out with it. Off clamps in the input buffer now pull A to vss and B to vdd while the bias enable is low.

## Gain and code changed at the en edge

In the same run, out moved 38 mV as soon as en fell, while the output stage was still ramping down. The g8 and trim receivers were gated by en, so the gain fell to 2 and the code to 0 at once. They are now gated by the bias enable, which falls only at the end of the disable order.

## The transimpedance stage rested at zero current

After the first fixes, G stayed at vmid for 1.4 us after the hold opened and then ran to 4.3 V, and out followed by 1.5 V (glitch at tt). Every node of the turnaround and Wilson mirrors sat at a rail. The turnaround cascodes take their gates from the Wilson inputs, so the stage has a state with no current, and it settles there from standby. A 2 MOhm bleed into each Wilson input fixed the start-up but drew current while disabled. The bleeds are now 0.1 uA mirrors from nb and pb, so they vanish with the bias.

## Offset trim yield, attempt 1

The first 30-sample offset run gave 21 passes in 30 (0.70 against 0.966). The offset before trim had a sigma of 15.4 mV input-referred, and 9 samples sat beyond the 1 mV trim step's span of -16 to +15 mV. The DAC unit was doubled to 4 uA, which makes the step 1.8 mV and the span -28 to +27 mV. The yield rose to 28 in 30 (0.93), still short.

## Offset trim yield, attempt 2

The transimpedance mirrors were given twice the area (W 60 and 30 at L 0.5) to halve their mismatch power. The spread did not fall (sigma 15.6 mV, yield 0.87). A 30-sample sweep of the offset probe showed why: the input buffer contributes a sigma of 8 mV on its own and its replica servo 6.7 mV, as much as the mirrors. The wider mirrors are kept, because they cost little phase margin at ff_cold (69 degrees at gain 2).

## Offset trim yield, attempt 3

The eight-unit devices of the input buffer's diamond were written with m=8, which draws one mismatch sample for all eight, so their simulated mismatch was that of a single unit. They are now eight separate instances each, and the servo pair and its mirror have four times the area. The buffer's own spread fell from 8.0 to 5.3 mV and the replica's from 6.7 to 2.5 mV, but the total stayed at a sigma of 17 mV and the yield at 0.87. The rest, about 16 mV input-referred, is an inverting-input current of about 13 uA that neither wider transimpedance mirrors nor a better buffer removed, so its source still has to be found. The row stays open after three attempts.

## Enable glitch, attempt 1

The first glitch run at tt gave 252 mV at enable and 425 mV at disable. At enable, G was released while the output stage was still off, so it slewed open loop from 2.50 to 1.97 V until the stage conducted, and out then jumped. The disable figure came from the two faults above.

## Enable glitch, attempt 2

A trickle bias of about 2 uA in the output followers now closes the loop as soon as the hold opens, and the disable kick fell to 28 to 43 mV over the corners. The enable kick is still 0.2 to 0.8 V. It comes from the output gates, which start from their clamp rails and arrive at their conduction points one after the other. The planned fix clamps each gate to its conduction edge during the hold.

## Enable glitch, attempt 3

The kick of attempt 2 came from the loop closing through a stage whose output gates were still on their way from the clamp rails. Four changes, each checked in the glitch bench at tt, brought both edges under 30 mV there:

- G is held at a reference of vmid + Vgs_n - Vsg_p, made by two diodes at the output stage's current densities, instead of at vmid, and it stays held until a second delay about 2 us after the ramp starts. The loop therefore closes only on a fully biased stage. Enable kick 912 to 84 mV.
- The clamps open 0.5 us after en rises, and a trickle of about 10 uA in the output followers brings the gates to conduction while G is held.
- A switch holds inm at vmid while the clamps are closed, because the input buffer drives inm alone for about 100 ns when its bias starts or stops, and out followed through R2. Enable kick 84 to 23 mV.
- The two clamp lines get slow edges from separate inverters. With one slow line driving the other, the PMOS clamp closed well before the NMOS one and out jumped 90 mV at disable. Disable kick 27 mV.

At ff_cold the enable kick was still 34 mV, so the inm hold was widened to W 30 and 60. The full run then gave 16 to 25 mV at enable and 23 to 30 mV at disable over the four corners, with 29.9 mV at ff_cold as the thinnest margin.

## Burst residual at gain 8

The burst residual at gain 8 is 4.0 % at tt and 6.2 % at ff_cold against 3 %. The residual includes the untrimmed output offset at code 16 (23 mV at tt and 37 mV at ff_cold, against a 600 mV peak), which is 2.0 to 3.9 mV input-referred in the buffer itself. The ringing part is under 1 %.

The residual is now taken against out0, the mean of out over the 100 ns before the burst, and a and tau are fitted to out − out0, so the static offset is judged by the offset and glitch rows alone. With that change the burst bench gives 0.17 % at gain 8 and 0.19 % at gain 2 at tt, and 0.11 % and 0.15 % at ff_cold (signoff sim of burst, schematic). A measurement test adds a constant to a clean burst and checks that the residual does not move, and another checks that a planted 20 MHz ring on an offset output still reads in full.

## Isolated p-well junctions stop the transient, cause

A single pocket (an nfet_g5v0d10v5 of W 5 and L 1 in p-well over deep n-well, its p-tap ring, and an n-well ring over the deep n-well edge tied to vdd) was drawn and extracted with `signoff extract`. Magic writes no device for the p-well to deep n-well junction. It writes the junction as a parasitic capacitance from the p-well's net to vdd (6.5 fF for this pocket), and netgen matches the pocket against a schematic that holds only the transistor.

The kit's diode was then run alone in small decks through `signoff sim`, which takes its models from the kit's combined library. There the pw2dn diode is a subcircuit whose model gives a series resistance of 900e-12 Ohm, and ngspice divides it by the area. At the drawn area of 392 um2 that is about 2e-12 Ohm, a conductance of about 4e11 S between the anode and the junction. Rounding in the solver then leaves tens of uA of false current at that node. A 1 V node fed through 10 kOhm settled at 0.55 V with the diode at 392 um2, and at 1.00 V with the diode at 1e-6 um2. A 1 uA source into 1 MOhm read 0.016 V instead of 1 V. In the whole amplifier the same error keeps Newton from converging, and the transient stops with "Timestep too small". The token area of the first cut still leaves 9e-4 Ohm, which is why the glitch run then stopped at the diode's internal node.

The core's schematic therefore holds no diode and no junction capacitor, exactly as Magic extracts it. The junction capacitance comes from the extracted core. Its leakage (about 1e-17 A per um2) is negligible in the standby figures.

## Extracted core put 20 uA into G

The first extraction of the drawn core passed LVS, but the core's own bench (core_ri at tt, G held at vmid by 10 kOhm) put G 0.199 V above vmid against -2 mV on the schematic, a net 20 uA into G. The layout script had split each device into fingers of at most 10 um, with an even count wherever a device was halved for a common centroid. The bottom Wilson's feedback device was therefore drawn with 7.5 um fingers and its two diodes with 10 um fingers. The kit's models are binned by W, so the Wilson's ratio moved. The finger count is now a function of W and L alone, every device of one size has the same finger width, and a device that fits in one finger is drawn as one. G then sat at -2.2 mV at tt, and the input offset at inm (7.6 mV) and the input resistance (228 Ohm against 222 Ohm) agreed with the schematic.

## Disable glitch at tt on the extracted core

With the drawn core in the amplifier, the glitch bench at tt (no mismatch samples) gave 30.7 mV at disable against 30 mV, where the core's schematic gave 26.4 mV in the same bench. The extracted core moves the untrimmed input offset only from -2.62 to -2.71 mV, but that crosses a trim code boundary. The tester then picks code 18 instead of 17, and the residual changes from -0.81 to +0.93 mV (from -9.8 to +4.6 mV at out before en falls). The step of about 26 mV when the clamps close, 3.7 us after en falls, adds to a positive offset, so the peak rises. At ff_cold the extracted core gave 29.99 mV at disable, as the schematic did. The cause is the disable kick itself, which leaves no room for a trim residual of up to half a step (about 7 mV at out), not a fault of the drawing. The row stays missed until the disable kick is reduced.

## Offset trim yield, attempt 4

The last full run left offset_trimmed at 0.87 with a sigma of 17 mV before trim, most of it an inverting-input current from the six mirrors between M2, M3 and G, all at L = 0.5 um (3.3 to 3.6 % copy sigma each). A one-mirror testbench (mirror_match and a wider sweep of the same form, 200 samples at tt, 4.5 V, 27 C) showed that the copy sigma of both g5v0d10v5 devices follows L and barely moves with W: about 1.3 % at L = 1, 0.8 % at L = 1.5 and 0.6 % at L = 2. Width therefore buys headroom, and length is limited by the mirror pole.

The matched devices of each mirror were lengthened to the limit that headroom at ss_cold and a pole of 300 MHz at ss_hot allow, while cascodes, level diodes and Wilson outputs stay at L = 0.5 um. The first sizing put the top turnaround at W 60, L 1.5. It met main and phase margin, but block_tia placed the dtop pole at 292 MHz at tt with no input-buffer load on dtop. The top pfet unit is now W 70, L 1.25 (dtop pole 326 MHz at ss_hot in block_tia), at a cost of about 0.1 % of copy sigma.

| mirror | matched devices | copy sigma, mirror_match, 200 samples at tt and 4.5 V | pole of the bare pair at ss_hot |
|---|---|---|---|
| top turnaround | pfet W 70 L 1.25 | 1.00 % | 383 MHz |
| top handover | nfet W 30 L 2 | 0.59 % | 380 MHz |
| top Wilson, two diode units against the feedback unit | pfet W 70 L 1.25 | 0.76 % | |
| bottom turnaround | nfet W 70 L 1.5 | 0.85 % | 399 MHz |
| bottom handover | pfet W 50 L 1.4 | 0.79 % | 359 MHz |
| bottom Wilson, as on top | nfet W 70 L 1.5 | 0.68 % | |

The 30-sample offset run at tt gives a sigma of 3.19 uA for the inverting-input current, against about 3.3 uA expected from the units, and 6.5 mV for the offset before trim. The plan's 2 uA needs about 0.5 % a mirror, which the pfets reach only at L = 2, where their pole drops to 260 MHz or less. The tightest headroom at ss_cold and 4.5 V is now at the Wilson outputs, 0.12 V above saturation at out = vmid - 0.6 V and 0.15 V at vmid + 0.6 V (tia_headroom).

## Trim code extrapolated across a bent transfer

With the mirrors resized, the same offset run passed 29 of 30 samples. Sample 3 started at +9.6 mV, and the code computed from codes 16 and 24 left it at -1.77 mV. A sweep of all 32 codes on one mismatch draw showed why: the step is about 1.88 mV near code 0 and 1.67 mV near code 31, so a slope taken between codes 16 and 24 is up to 10 % off for the codes below 16. The tester now takes its second code on the side that the offset asks for, a little beyond the code that the design step predicts, so the code is found by interpolation. R_t was shortened to bring the step to 1.6 mV, and part of the replica's mid-scale share was moved from the top to the bottom of its R_t to center the untrimmed offset (0.3 mV at tt on nominal devices). The 30-sample run then passed all 30 samples with at most 0.97 mV left after trim.

## Burst residual at gain 8 after centering the trim

Centering the untrimmed offset at 27 C and 4.5 V moved the offset at code 16 by about +3.5 mV input-referred at every corner. The burst bench runs at code 16 and still counts that offset, so burst_residual_g8 fell from 6.9 % to 2.94 % at ff_cold and to 0.29 % at tt, and is now 3.25 % at ss_cold and 3.71 % at ss_hot, where it was 2.13 % before the centering (burst, one run at each corner, nominal devices). The row stays open. It closes when the residual is taken against the output before the burst, which is the fix already planned for it.

With the residual taken against the output before the burst and the core extracted, the full sign-off run gives 0.17 to 0.41 % at gain 8 and 0.24 to 0.52 % at gain 2 over the four corners, so both rows are met.

## Kick at en falling

The glitch bench at tt showed out falling 17 mV below its static offset within 15 ns of en falling, 26.7 mV peak in all. A probe of the inner nodes (the glitch_probe bench at tt) traced it. The ramp switch xmon cut the output stage's reference branch, so the drain of xmref fell 3.5 V in 2 ns and its Cgd pulled nb down by 6 mV. The input buffer's current regulation followed, node A fell by 7 mV, and inm fell by 2.4 mV, which the loop amplified by the gain of 8. The reference current is now steered to vdd by xmoff while the ramp is off, so nref moves by a few hundred mV only. The kick fell to under 1 mV (glitch_probe at tt).

## Clamp step at disable

When the clamps closed, out jumped 32 mV at tt (glitch_probe) and 30 mV at ss_hot (glitch bench). The strong clamps turned both followers off in about 10 ns, out was left floating on the element, and the charge of the two output gates, which swing by about 3 V in opposite directions, landed on the 20 pF load. The first fix, weak long-channel clamps of 6 and 8 uA with the G hold and the inm hold still tied to the clamp line, failed at once. The held inm opened the loop while the followers still conducted, G wandered, and the booster drove out to -300 mV (glitch_probe at tt). The working form keeps G and inm free while the weak clamps, now about 12 and 16 uA, take the gates off, so the loop holds out until both followers are off. A fourth delay (xd4, about 1 us) then closes both holds about 0.25 us before the bias keeper ends. The disable edge now peaks at 8 to 15 mV over the four corners, including the static offset.

## Bias start at enable

At enable, node A of the input buffer rises to near vdd in about 300 ns while node B, held at vdd while off, falls slowly through its 2 pF. M2 then drives about 5 mA into inm at ff_cold, and the TIA pulls G towards vdd against the small hold switch. With the 40 Ohm inm hold, out followed by 26 mV at tt with 27 C and 31 mV at ff_cold (glitch bench). The inm hold is now about 13 Ohm (w 90 and 180), which brought the tt enable edge to 15 mV, but ff_cold stayed at 21 mV. The probe at ff_cold showed why. The stage drives G with up to 1 mA for about 150 ns, G jumped from 1.2 to 4.5 V against its small hold switch, and the jump coupled into the output gates, which the weak clamps now hold only loosely. A second G switch to vmid (xgsn, xgsp) closes with the inm hold and opens while the stage is still clamped. The ff_cold enable edge fell to 13.7 mV and the ss_cold start-up kick to 3.8 mV. The start-up itself is unchanged. Node A rises through M4 in about 300 ns while the regulation's sink M9 is already off and node B is still near vdd, so a start order in the input buffer that holds A until B has come down would remove it at its source.

## Hold release at enable

With the bias-start kick gone, ss_cold still gave a 20.7 mV enable edge (glitch bench). The probe showed out 18.8 mV below vmid while G was held, against a static -8.1 mV, so the edge was the held level itself. The G hold reference sat 13 mV below the loop's G at ss_cold and 17 mV below at tt. The reference's PMOS diode was widened from 7.8 to 8.8 um, which raises ghold by a few mV. The enable edge is now 13.5 to 18.7 mV over the four corners (glitch bench, nominal devices), with tt the highest.

## Offset drift from the trim

The probe's operating points split the drift of the static output offset from the 27 C, 4.5 V trim. At ff_cold it was -8.3 mV, half from the supply and half from temperature, and almost all of it is the input buffer's offset against its replica. Node A of the main buffer moves 2.4 mV against the replica's, mostly from M0, whose source-gate voltage differs from the replica's by 5 to 7 mV because the replica's mid-scale DAC share (xr7, xr8) was sized for the 2 uA unit and carries half of the main diamond's share per unit at the 4 uA unit. Doubling xr7 and xr8 alone moved the main currents from 0.17 to 0.10 mA and the offset by 33 mV, so the share cannot be corrected by itself. The replica's dtop diode xr9 was left at half the density of the widened turnaround diode, and is now at the same density (w 7.5), which takes 0.5 mV off the drift. The drift is now 7.8 mV at ff_cold and under 2.6 mV elsewhere (glitch bench, nominal devices).

The trimmed correction drifts as well. On mismatch samples whose code lies far from 16 the drift reaches 8.1 and 9.2 mV at tt (codes 7 and 4) and 10.4 to 12.5 mV at ff_cold (codes 30, 5 and 8), against 2.6 and 7.8 mV on nominal devices (glitch bench, five samples each). At tt only the supply changes, so the DAC unit current moves by about 4 % between 4.5 and 5.0 V. The offset_drift row therefore holds on nominal devices only, and the trim DAC's supply dependence remains to be removed.

## Trim step moving with the supply

The trimmed correction drifted with the supply, so samples trimmed far from code 16 exceeded the 8 mV drift row (glitch bench, five samples: 8.1 to 9.2 mV at tt and 10.4 to 12.5 mV at ff_cold). The trim_drift testbench runs gavot_trim alone with the ends of R_t held at vdd/2 + 1.2 V. At tt and 27 C the unit current rose by 2.7 % from 4.5 to 5.0 V and by 6.4 % to 5.5 V, and the pb reference by 1.5 % and 4.0 %. Temperature moved the unit by less than 0.5 % from 0 to 85 C. About 60 % of the supply dependence came from xpsink, whose drain sits at vdd − Vsg of xpref (3.3 to 4.3 V), and the rest from the units' own Vsd, which follows node A (0.84 to 1.34 V).

An nfet cascode now holds the drain of xpsink near Vgs of xref, and its gate (about 2.3 V) comes from a mirror of its own. pb then moves by 0.2 % and 0.5 %, and the unit by 1.45 % and 2.9 %, from its own Vsd alone (trim_drift at tt). xpsink was widened from 10 to 10.63 um, so pb and the unit current at 27 C and 4.5 V are unchanged (3.455 uA a unit) and the trim stays centred.

The trim_static testbench takes the operating point of the trimmed amplifier at several codes, at 27 C and 4.5 V and again at the corner, and gives the same drift as the glitch bench's quiet window to 0.01 mV. On the extracted core with nominal devices, the drift at codes 0 and 31, less that at code 16, fell from −7.2 and +6.7 mV to −4.5 and +4.4 mV at tt, and from −13.1 and +11.2 mV to −5.6 and +4.8 mV at ff_cold. The drift at code 16 stayed at −2.4 mV at tt and −7.9 mV at ff_cold.

A second attempt gave the DAC a line of its own: 31 units of W 32, L 8 mirrored from six such units as a diode, on a cascoded sink. The unit then moved by only 0.7 % and 1.6 %, but the drift at code 16 grew to −5.2 mV at tt and −12.2 mV at ff_cold (trim_static, extracted core). The drift splits into a part that does not depend on the code and a part that grows with the number of units steered above R_t. The units set only the second part, and the replica's mid-scale share (xr7, xr8 on pb, at L = 1) sets the first. When the units stop following pb and the share does not, the two no longer cancel at code 16. The separate line was therefore dropped.

The code-independent part is −6.9 mV at tt and −13.5 mV at ff_cold at code 0 (trim_static, extracted core), and trim.sp does not reach it. Giving xr7 and xr8 a length of 2 um, for a smaller supply dependence of the share, moved the untrimmed output offset to +160 mV (trim_static on the schematic), so the share must be re-sized and re-centred together with the replica's current regulation. Until then, samples trimmed to low codes at ff_cold stay above 8 mV.

With the cascoded sink, the glitch bench on nominal devices gives a drift of 2.38 mV at tt, 1.69 mV at ss_hot, 1.28 mV at ss_cold and 7.58 mV at ff_cold, with enable and disable edges of at most 24.3 and 18.6 mV (ss_hot). On the five mismatch samples the drift at the tester's code is 1.8 to 4.0 mV at tt (codes 12 to 19), and 10.4, 12.3 and 5.5 mV at ff_cold for the first three samples (codes 13, 20 and 18, trim_static on the extracted core). At ff_cold the drift at code 16 alone is −9.0, −13.7 and −6.1 mV on those samples, so the miss there is the code-independent part, which mismatch between the buffer and its replica spreads, and not the trim step. The mismatch row for the drift is therefore not added yet.

## Offset drift on mismatch samples, three attempts

The offset_drift_mismatch row holds the drift of the trimmed static offset to 8 mV at out on the glitch bench's five mismatch samples at tt, ss_hot and ff_cold. Three attempts are recorded above: the replica's drain diode at the turnaround diode's density ("Offset drift from the trim"), the cascoded pb sink, and a DAC line of its own ("Trim step moving with the supply"). On nominal devices the drift now meets 8 mV at every corner, but on mismatch samples at ff_cold it stays at 10.4 to 12.3 mV on three of five samples (trim_static, extracted core), because the part that does not depend on the code is the input buffer's offset against its replica, which mismatch spreads. At ss_hot the inverting-input current's own temperature drift adds to it (one sample read 11 mV at ss_hot on the extracted core). The row stays open. The next step is to re-size the replica's mid-scale share together with its current regulation, which also changes the drawn core.

## Sign-off run time on the extracted core

The extracted core holds about 500 transistors, one for each drawn finger, against 141 in its schematic, and the transient benches ran three to four times longer on it (a glitch run took about 6 minutes at one corner against about 1.5 minutes on the schematic). With the glitch rows on mismatch samples at three corners and the late re-enable bench, the sign-off of the amplifier took 54 minutes on 8 cores, against a goal of 30.

`make extracted` now takes Magic's extraction of the drawn core and writes each group of parallel fingers (same model, width, length, gate, body and pair of source and drain nets) as one device with m copies, by layout/merge_fingers.py. Every capacitor of the extraction is kept. The device also gets mult equal to m, because the kit's mismatch terms divide by the root of l·w·mult, while m alone would give every copy the draw of a single finger. signoff checks the merged netlist against the schematic and against Magic's capacitance (pex of gavot_core.toml) and then simulates it. The 502 fingers become 81 devices. At tt the main and ac benches give the same figures to six digits as the unmerged netlist (1.54858 % gain error, 53.0217 and 31.3422 MHz), and the whole `signoff run signoff/gavot.toml` took 11 minutes 40 seconds on 8 cores. Mismatch samples draw anew on the merged netlist, so the mismatch figures moved by their sampling spread (offset_drift_mismatch from 12.3 to 8.9 mV worst).

## Spread of the inverting-input current

inm_current_sigma read 3.95 uA in the clean-clone run of 64b2ca7, against 3.2 to 3.3 uA before, and its 3.5 uA limit. The same design gives 3.18 uA on the schematic (`signoff sim ... offset --schematic --samples 30`), 3.24 uA on the merged extraction and 3.95 uA on Magic's netlist with one device a finger, where every finger draws its own mismatch. A sigma taken from 30 samples has a standard error of about 13 %, so the three figures agree within the spread of their draws, and the rise was a new draw, not a change of the design. The limit sits close to the true spread, so another draw of samples can exceed it. The row stands, and the sign-off reads it on the merged extraction.

## Input buffer at fast NMOS, slow PMOS and 85 C

Each block's shortest bench, and the main, ac, loop and glitch benches, were run once at corners that cross the locked ones (`make crossed`, the configuration in signoff/crossed). At fs, 85 C and 4.5 V with low resistors, the input buffer's replica servo rails at its floor (servo gate 0.27 V), M2 and M3 carry 94 uA, and the replica output stays 6.4 mV below vmid (block_inbuf). The probe of that run gives 0.928 V from vmid to the replica's node A, 0.781 V of it the source-gate voltage of the PMOS level shift and 0.147 V the drop on R_t, while the NMOS output device needs 0.934 V at 12 uA. The top level shift, a PMOS and R_t, falls further with temperature than the NMOS output device's gate voltage on that skew, and the current regulation can only take current back from the top, so nothing raises node A. The input resistance is 421 Ohm (core_ri), the enable and disable edges 163 and 61 mV and the drift 60 mV (glitch bench), while the gain error, bandwidth and phase margin still meet. With high resistors the same corner gives 311 Ohm and 13.7 mV of drift, and fs at 0 C gives 14.0 mV of drift. Every other crossed corner meets every row its benches print. A fix needs a regulation that can add top current as well as take it back, or more top current with a stronger take-back, and it changes the drawn core and the trim centring. A first attempt widened the top current sources xm4 and the replica's xr4 from 66 to 105 um (about 155 uA instead of 97 uA), so that the regulation always has current to take back. At fs and 85 C the servo then stayed in range (gate 0.82 V), M2 and M3 carried 172 uA, the input resistance was 270 Ohm and the drift 3.4 mV, and the other corners moved little in the input buffer's bench. But the amplifier lost bandwidth to the larger devices on node A (gain 8 at sf_cold fell from 18.2 to 15.9 MHz, 21.5 MHz at ss_cold among the locked corners), and with the regulation's slow loop the extra current now overshoots node A when the bias starts: the enable edge grew to 931 mV at fs and 85 C, 646 mV with high resistors, and 66 mV at ff, 85 C and 4.5 V, where it had met (`make crossed`, 2026-12-20). The input buffer's start-up bench no longer converged at fs, 85 C with high resistors. The change was taken back. A fix must make the regulation fast enough at bias start, or start the top current low and raise it with the regulation. The case stays listed as open.

## Level shifters and the vccd-good detector

These failures were met while sizing circuits/shift.sp on the shift bench.

- A PMOS that shorted the detector's pull-up diode while vccd was low raised the rising trip to 1.33 to 1.48 V, only 0.14 V under 1.62 V at ss_cold and 5.5 V. The bypass was removed, and the hysteresis now comes from a second sense NMOS switched in while good is high.
- Without the bypass, the sense node creeps up to a diode drop below vdd over tens of us with vccd at 0 V, and a 2/0.5 PMOS in the first inverter then drew 2.4 uA at tt. That PMOS now matches the diode (0.42/20), which brings it to about 1 nA.
- ngspice reads `>` in a `let` as output redirection, so `a > b ? a : b` silently returned a, and shift_rise_ns read 1.93 ns instead of 2.28 ns. The bench uses `gt`, and its measurement tests catch the case.
- Values from `let` and `meas` are lost at the next `tran`, so the bench carries them across runs with `set`.
- The down-shifter switches before its 5 V input reaches vdd/2 (about −0.1 ns of delay), so a `from=` window skipped the edge. It is now measured on the first edges.
- With only a clear device, the shifter's input pull-down fought the forced output between the NMOS threshold and the detector's trip while vccd rose, 61 uA at the peak and 5.2 uA on average per shifter over a 100 us ramp. A series NMOS driven by good now opens both pull-downs while vccd is low, which leaves about 2 nA on average and 3.3 uA at the peak of the trip edge.
- The output stage's NMOS clamp is 0.42/20 today. Driven at 1.6 V, as the sequencer's NMOS clamp units would be, a device of that size gives about 0.5 uA at ss_cold, below the 1 uA trickle on the output NMOS gate, against about 12 uA with a 5 V gate. The NMOS clamp units need new sizes when the sequencer is wired in.

## Turn-on sequencer logic

These were met while building rtl/gavot_seq.sv, its benches and its flow.

- The plan let the start hold come back after 4 to 9 cycles when en fell early in OPEN, against its own assertion of at least 10 cycles a level. HOLD now waits until the start hold has been off for 10 cycles.
- A change of en at the edge of the first clamp step skipped the step. A step that is due is now always taken.
- In the bench, an en change at mid-cycle raced the sampling edge and gave false failures of the completion check, a one-cycle pulse between two samples was missed until en changes were counted as events, and the model let the hold-leg count go negative in the new HOLD wait (the comparison with the RTL caught it). This Icarus mishandles arrays held inside a class, so the coverage counts live in the bench module.
- In the flow, a clock uncertainty of 0.25 ns that applied to hold as well, with a hold margin of 0.2 ns, made the clock-tree repair insert 117 hold buffers. With the uncertainty on setup only and a 0.05 ns hold margin, none were needed.
- This OpenROAD's report_worst_slack refuses -corner, so the slack of each corner is read from report_checks -scenes.

## The sequencer's gate-level netlist in ngspice

These were met while putting the gate-level netlist of the sequencer into ngspice through d_cosim, with its level shifters, on the seq_cosim bench.

- signoff replaces $ROOT in a deck but not in a cell's schematic file, so the d_cosim model in circuits/seq.sp pointed at a path that did not exist. Icarus reported that it could not open its input, ngspice only warned and ran on with a logic block that had no ports. The model line now sits in the deck, and a missing compiled netlist fails the run through its failed measures.
- In ngspice 45, inside a subcircuit of about 100 ports or more, a node named like a parameter (vccd, vdd) becomes a separate floating node, which left the down-shifter and the detector unpowered with no error. A small deck showed 99 ports working and 102 failing, whatever the ports were named. The subcircuit now brings out one polarity of hold and clamp, 92 ports, and a test keeps the count under 95.
- signoff refused the cell until its schematic also listed circuits/shift.sp, which holds gavot_down.
- Yosys's `splitnets -ports` put clamp[0] first, against the most-significant-first order that d_cosim expects. It was removed.
- The logic runs in Icarus and its 1.8 V lines come from the bridges, so the bench's vccd current holds only the shifters' input inverters and the down-shifter, not the logic. The standby rows with vccd need the logic's own share, from the kit's cells or their Liberty.

## The sequencer in the amplifier

These were met while wiring the sequencer into the amplifier. The glitch bench figures are from `signoff sim signoff/gavot.toml glitch --corner tt --samples 0` on the extracted core with the other blocks as schematic.

- With the 34 level shifters and the detector inside gavot_ctl, the held benches of the enabled amplifier slowed from 38 s to 146 s (main at tt): the operating point took 6,500 iterations where it took 760, and every transient iteration cost three times as much. The shifters moved back into gavot_sequencer, which the enabled benches replace with a held stand-in, and main came back to 39 s.
- With the PMOS clamp units on level shifters, the decks that run the logic held about 510 devices. The PMOS half of each clamp unit became an NMOS unit on the same 1.8 V line, mirrored onto gp by a PMOS pair, which removed 16 shifters and left the two sides of every unit tracking over the corners.
- The first run of the logic deck at tt failed on a singular matrix, because the removed delay cells left a wire capacitor on an unconnected node in gavot_ctl.
- The tester trims each part on the held deck and runs its edges on the logic deck. The sequencer is the top's last instance, so the amplifier's devices take the same mismatch draws in both decks.
- The first order at tt gave on_mv 22.7, off_mv 11.7, inband_on_mv 12.0 and inband_off_mv 4.5. Three causes were found by probing the run:
  - The input buffer still drove about 1.4 mA into the inm hold 0.5 us after the bias started, and inm stepped by 110 mV when the hold let go with out floating, 12 mV in band. BIAS went from 10 to 20 cycles.
  - The gates reached conduction in TRICKLE 0.4 us apart (gn first), so the NMOS follower alone drove out up by 7.9 mV. TRICKLE went from 10 to 30 cycles, and the gp trickle was raised.
  - Partway up the ramp, the gp side's turnaround switched on from subthreshold within 50 ns and pulled out by +14.6 and −7.2 mV with G held. A standing unit of 0.28 uA into the ramp diode now keeps every mirror of the stage at about 1/115 of its full current before the ramp, so the ramp only scales them.
- Releasing G at trickle bias, before the ramp, was tried and taken back. The loop closed at trickle bias moved G by 350 mV while the stage ramped and then lost control partway up the ramp at tt (out −156 and +225 mV, 50 mV in band). The order is the planned one again: G is held through the ramp and released at full bias.
- A reviewer found that the clamp mirror drew 6 to 25 uA from vdd in OFF, where every clamp unit conducts. The mirror is now cut while the bias is off, and a PMOS on the bias enable holds gp at vdd.
- The first version of the reenable chain's Icarus check started the clock half a cycle late, because `forever #25` waits before its first toggle, and it printed times rounded to whole ns.

## In-band peak at enable, attempts

The in-band rows ask for at most 3 mV. Each attempt below was run with `signoff sim signoff/gavot.toml glitch --samples 0` on the extracted core, on a copy of the project with the one change, at tt unless named. inband_off_mv met 3 mV in every attempt after the clamp mirror was set, and inband_on_mv did not.

| attempt | change | inband_on_mv | inband_off_mv |
|---|---|---|---|
| first cut | the planned order, BIAS 10 and TRICKLE 10 cycles | 12.0 | 4.5 |
| 1 | BIAS 20 and TRICKLE 30 cycles, gp clamp through the mirror, gn trickle 0.7 of before | 11.3 | 4.5 |
| 2 | G released at trickle bias before the ramp | 5.2, then 50 with the standing unit | 2.4 |
| 3 | planned order again, standing unit of 0.28 uA | 6.1 (14.7 at ss_hot, where glitch_on read 32.6 mV) | 1.9 |
| 4 | standing unit of 1 uA, gp trickle from 0 to 3.3 um, mirror from 2 to 3.5 (seven runs) | 4.3 to 12.3 | 1.8 to 7.3 |
| 5 | standing unit of 1 uA, gp trickle 1.1 um, mirror 3.3 (kept) | 5.3 (11.7 at ss_hot, 10.1 at ff_cold) | 1.8 (2.5 at ss_hot, 2.6 at ff_cold) |
| 6 | the same with the 32 ramp units in a geometric series, each adding 11.5 % of the current before it | 5.3 | 1.8 |

Attempt 3 found the cause of the largest edge at ss_hot: with a standing unit of only 0.28 uA the ramp filter had not settled when the ramp began, gn had no trickle of its own and stayed at 0 V, and it reached conduction partway up the ramp. The kept design leaves two causes, which the probes show and none of the attempts removed at every corner:

- The two output gates reach conduction at different times in TRICKLE, and the follower that conducts first drives out alone, by 10 to 28 mV at ff_cold where gp arrives first. Their slews come from the trickle currents and gate charges, which move apart over the corners.
- At the first units of the ramp, and at ss_hot halfway up it, out moves by 12 to 24 mV with G held, as the gp side's turnaround follows the gn side. A geometric ramp did not change it, so it is not the size of the first steps.

A fix needs the output stage's bias path reworked so that both sides follow one current from the trickle up, which is beyond this session. inband_on stayed listed in signoff/pending with these attempts until the out hold (below, The out hold) held out while the stage changes its bias, which met it at every corner without a change to the stage.

## The logic in a folder with capitals

The first clean-clone CI run after the sequencer went in had every glitch, reenable and standby run fail with "Unable to open input file", because ngspice lowers the case of a d_cosim model's sim_args and the clone sat in a temporary folder whose name held capitals. The decks written on this machine's own folders had none, so the runs during the work did not show it. The tester and the standby bench now link the compiled netlist into their run folder under a lower-case name and give the link relative to the deck, as signoff does for plain decks, and a test checks the link. ngspice ran each transient to its end without the logic before it reported the error, so that run still gave the run times: 107 CPU minutes for the 19 glitch runs and 78 for the 4 reenable runs, and 34 minutes for the sign-off of gavot.toml on 8 cores.

## The logic over the kit's transistor cells

These were met while running the sequencer's gate-level netlist over the kit's sky130_fd_sc_hd SPICE cells (`make seq-cells`, the seq_cells bench).

- The bench at tt ran past its 30-minute limit. About 7.5 minutes went to subcircuit and parameter expansion and 2 minutes to parsing, with 2.7 GB of memory, because each of the 4,375 instances of the kit's nfet_01v8 and pfet_01v8_hvt copies the 48 binned model cards of its subcircuit. Each time point then took about 0.2 s, about 5 iterations on 23,601 equations, the body nodes of rbodymod=1 included. The time step was left free and the clock-stopped tail shortened, and the limit raised to 90 minutes. A second run at tt stopped after its operating point without writing figures, so the bench has no full run on record.
- A probe of the same deck cut to 2.5 us, run by hand with `ngspice -b`, took 19 minutes (9.8 of setup, 690 s of transient for 3,411 time points). It gave 2.514 cycles from en to bias_on, against 2.58 after the level shifters in the co-simulation, and 505 nA from vccd in OFF with clk running at tt.
- `rusage cputime` prints nothing in ngspice 45, and `@rusage[...]` is an error that voids a run. The bench's post script reads the "Total analysis time" line of `rusage time`.
- On the netlist with its ports buffered (37dfff5), the bench at tt was stopped after 87 minutes of CPU, still in its transient, to leave the machine to the last CI run, and gave no figures. Its first try on that netlist failed at once on the check that wanted every output on a flop's Q (Interface slips).
- The kit's Liberty views disagree on leakage: ss_100C_1v60 gives 1,531 nA for the netlist and tt_100C_1v80 288 nA, so the slow view leaks five times more than the typical one at the same temperature.

## Enable edge at ff_cold, attempts

The clean-clone CI run of cfb94d9 failed glitch_reenable (32.9 mV), glitch_reenable_late (33.7 mV) and glitch_on_mismatch (40.4 mV on sample 3) at ff_cold, all through the edge at which the output gates reach conduction in TRICKLE: gp arrives first there, and the PMOS follower alone pulls out down by about 28 mV on the nominal part. Each attempt below ran the glitch bench with `--samples 0` at tt, ss_hot and ff_cold on a copy of the project with the one change, and none was kept.

| attempt | change | on_mv at tt, ss_hot, ff_cold |
|---|---|---|
| kept design | standing unit 1 uA, gp trickle 1.1 um | 12.4, 23.9, 28.0 |
| 1 | gp trickle 0.8 um | 10.1, 25.0, 24.1 |
| 2 | standing unit 0.5 uA, gp trickle 0.55 um | 37.4, 35.8, 28.8 |
| 3 | standing unit 0.5 uA, gp trickle 0.42 um | 51.0, 43.0, 51.4 |
| 4 | attempt 1 with the turnaround at twice its current | 18.2, 22.2, 28.6 |
| 5 | the kept design with the turnaround at twice its current | 18.9, 22.7, 29.0 |
| 6 | attempt 1 with the turnaround at three times its current | 18.3, 24.1, 28.9 |

Attempt 1 took 4 mV off ff_cold and put 1 mV on ss_hot, which would not bring sample 3 under 30 mV, and it doubled inband_on at tt, so the kept design stays. The arrival of the two gates needs a trickle that tracks their charge over the corners, the same rework that the in-band row needs. The out hold (below) met these rows instead: with out held at vmid while the gates reach conduction, the edge no longer reaches out.

## The out hold

The design review of the sequencer in the amplifier (findings 24 to 27 and 36) showed that neither edge could meet its rows while out was free during the stage's bias and clamp changes. The order gained GRIP and LOOSE, a bias-good wait and an out hold (the document Turn-on sequencer, Order). These were met on the way. Figures are from `signoff sim signoff/gavot.toml glitch --samples 0` on the extracted core with the other blocks as schematic, nominal devices, gain 8, during the sizing on 2026-12-20.

- The new order run without the out hold drawn (grip going nowhere) gave on_mv 54.6 and inband_on_mv 19.9 mV at tt, against 12.4 and 5.3 on the old order: the new states only help once out is held.
- The first sizes of the out hold, the bias-good detector and a buffered G hold reference (aded498) gave off_mv 10.3 mV at ff_cold and 17.8 and 20.3 mV at ss_cold and ss_hot. G left its hold reference by up to 0.53 V at tt while the start hold let go (the departure then measured from the start of OPEN). In 3a9d658 the common switch went to 600 um, with its gate moved through two RC sections; the out hold legs were sized again from the measured hand-over, with equal shares of the held error a step; G hold leg 0 got its own buffer, closing in about 15 ns and opening in about 60 ns; the start hold follows its line about 40 ns late, so that leg 0 has closed before the start hold opens; the en pull-down's gate is filtered from nref, because en's edge reached nb through its channel; and the bias-good detector stays on while the bias is on, because its copy's drain swing kicked nref when it turned off with the bias running. off_mv became 3.3, 7.5, 10.5 and 5.5 mV at tt, ss_cold, ss_hot and ff_cold.
- GRIP went from 20 to 30 cycles with the first sizes and back to 20 with the final ones (3a9d658).
- A reviewer of the as-built plan found that at 25 MHz GRIP lasts 0.8 us, while the common switch's gate took about 1.1 us to rise, so the bias could start before the out hold had closed. The gate's rising resistor went from 150 to 30 um of length, so it rises in about 0.6 us (10 to 90 %, block_ctl.grip_rise_us) and falls in about 2 us. The reenable row at 25 MHz runs this case at tt and ss_hot.
- G's departure from its hold reference is now taken from the first clamp unit's opening to the first leg's opening, where the hold reference must hold G; the row g_hold_departure asks for at most 50 mV.

## Run time of the glitch runs

The glitch, reenable and mismatch rows make up most of the sign-off's CPU time. Measured on single runs at tt with `signoff sim`:

- A maximum time step of 5 ns took a glitch run from about 5.5 to 3.5 minutes, with the figures within 2 % of the 1 ns run's.
- ngspice sets the transient tolerance factor trtol to 1, in place of its usual 7, in a deck that holds XSPICE devices such as d_cosim, and `option xtrtol=7` gives it back. That took 30 % more off the run, the figures within 1.6 %.
- A clock with tanh edges in place of the pulse source, tried to spare the solver the 1 ns corners, made the run slower, and was taken back.
- A maximum step of 10 ns took 203 s of CPU at tt against 173 s at 5 ns, though on a machine loaded a little more; on_mv moved by 0.1 %, off_mv by 3 % and g_departure_mv from 0.55 to 0.40 mV. The clock's edges and not the step limit set most time points. ngspice's KLU solver (`.options klu`) was still running after 214 s when the same run on its default solver had ended in 173 s beside it, and was stopped. Neither was kept.
- The glitch run with the sequencer's line drivers on the kit's transistors (glitch_drivers) took 52 minutes at tt when the netlist's output ports were driven straight from its flops, because the flops then went onto transistors with their clock. The flow buffers every output port (its routed netlist drives each through a buffer), so `make cosim` now does the same with sky130_fd_sc_hd__buf_4, and only those buffers go onto transistors.

## Interface slips

- The reenable run at 16 MHz stopped at tt and ss_hot in the sign-off run of c8e4c95 with "the window 2.1125e-05 to 2.42e-05 s lies outside the record": the window's end, summed in Python from the cycle counts, passed the end of ngspice's linearised record by float rounding alone. The windows of gavot/measure.py now take an end that passes the record by at most 1 ps, and a test runs that very sum. The previous submission's CI run failed in its spec part, where this error and four pending rows that had since been met (a row under which nothing fails must leave the pending list) would each fail it.
- With the port buffers in the netlist, the transistor-cell bench (seq_cells) refused it, because its check wanted every output on a flop's Q; the check now takes one port buffer between the flop and the output, and refuses a buffer after a gate (two tests).

- The first commit of the sequencer interface for the out hold named a wire load cw_good in circuits/seq.sp, which clashed with the detector's line of the same name; the down-shifted bias good got a name of its own.
- The model's load bench (benches/model_loads.sp) still instantiated the top with the old port list after bgood, inm_hold and grip were added, and failed to parse; its ports were updated with the top's.

## CI time

The clean-clone CI run of 37dfff5 passed but took 31 minutes 48 s on this 8-core machine, over the 30 minutes asked for: 1,622 s of spec runs packed eight at a time, 155 s of planted faults, about 60 s of the core's sign-off after it, and about 70 s of set-up, builds and pytest before it. The spec runs added up to 12,420 s (207 minutes), the glitch family 8,300 s of it. The time per run could not be cut much (Run time of the glitch runs), so the changes were to the order and the overlap: the rows of the longest runs come first in signoff/gavot.toml, since the runs start in the order of their rows; `make test` runs pytest and the core's sign-off beside the main one; and the input buffer's start-up transient runs at a 1 ns step in place of 0.5 ns, which took its run from about 146 to 102 s with its row figures unchanged and its tone's HD2 (no row) moved from −95.2 to −95.0 dBc.

## Supply current after a disable

A part that had been enabled and then disabled drew 30.2 uA at ff, 85 C and 5.5 V, 300 to 320 us after en fell (standby_after_disable, extracted core), against 2 uA, while the standby rows, which start from the operating point with en low, read 0.59 uA. Two nodes kept the charge that they had in ON, and nothing but leakage discharged them. The servo's output servo_gate, on its 20 by 20 um MIM, still sat at 0.78 V at 300 us and kept M6 conducting from node B, which the off clamp holds at vdd. The G hold buffer's gb_up, on its 0.5 pF MIM, stayed at 3.37 V, so xgbon sourced from vdd into ghold and through the closed G hold legs and the G start hold into vmid. The first fix pulled servo_gate and gb_up to vss with the bias off and read 195 uA (operating points of the schematic): with gb_up at vss the buffer's pair conducted from its PMOS load through gb_tail into the new switch, and gb_down fell to 0.3 V, so xgbop sank 0.73 mA from ghold. The fix that holds takes servo_gate to vss (xclamp_s) and both of the buffer's output gates to ghold, their source (xgbzn, xgbzp), so that neither output conducts and the pair has no path to a rail. It read 0.64 uA at ff, 85 C and 5.5 V on the schematic, 0.50 uA of it the logic's share.

In the clean-clone CI run of f494e6b (extracted core) standby_after_disable reads 0.637 uA at ff, 0.457 uA at tt and 0.351 uA at ss, at 85 C and 5.5 V, and every row meets but the pending drift row. Some figures moved. The enable edge at ff_cold rose from 5.2 to 25.3 mV (glitch bench, nominal devices), a spike of 5 ns in RAMP_UP at 4.93 us: the top Wilson of the transimpedance stage left its zero-current state only then, through its 0.1 uA bleed, and its start drove G while the G hold held it. The tester run by hand on the same netlists at ff_cold, with a 2 ns step or with xtrtol 1, gave 26.1 and 26.0 mV at the same moment (its trim chose code 16 there, the sign-off run 17), so it is the circuit and not the solver; in a batch run of the sign-off's deck, whose steps differ, the Wilson started at 3.8 us instead. The section below mends when the top Wilson starts, and gives 5.2 mV at ff_cold again. The added switch also moved eleven devices of the extracted core in the netlist, so they draw other mismatch: offset_drift_mismatch reads 11.68 mV at ff_cold sample 2 (pending), glitch_on_mismatch 21.7 mV at ff_cold sample 3 (14.2 mV before), and inm_current_sigma 3.225 uA. transistor_logic_inband moved from 1.50 to 1.70 mV at tt, which was not looked into. With the three new runs the clean-clone CI run of f494e6b took 32 min 28 s (229 CPU minutes), over the 30 minutes aimed at, and that of b401213, which runs the same benches on the same circuits, 23 min 23 s (164 CPU minutes), so this machine's speed moves far more from run to run than the new runs add. An after-disable run takes about 135 s alone and 250 s beside the other runs, most of it the 11 us of the enable and disable orders at 25 MHz.

## Enable edge at 85 C and 5.5 V

The glitch rows ran only at the four locked corners, none of which joins 85 C with 5.5 V. There the enable edge reached 227.5 mV at ff (glitch bench at 85 C and 5.5 V, extracted core, code 17), against 30 mV. The top Wilson did not start until RELEASE. Its input top_wilson floats while the part is off and sat at 5.75 V, above the supply; the bias start kicked it to 6.44 V, and the 0.1 uA bleed brought it down at about 0.37 V/us, so it reached its conducting level (3.25 V) only at 6.1 us, after the first G hold legs had opened on a stage that had not started. The first attempt made both bleeds about ten times stronger (0.9 and 1.3 uA). The top Wilson then conducted 0.4 us after the bias start, but the difference of the two bleeds moves with the supply: the static output offset's drift from the trim point went from +1.4 to -11.1 mV at ff, 0 C and 5.5 V and from -0.5 to -10.0 mV at ss, 85 C and 5.5 V (operating points at code 16, schematic), so it was taken back. The fix is a start circuit in the transimpedance stage: while the top handover carries nothing, a 1 uA copy of pb into a diode makes a mirror sink 4 uA from top_wilson, and once the handover conducts a 1/30 copy of its current takes the 1 uA away, so the start device carries about 5 pA in ON and the drift at those operating points did not move. The tester was then run by hand on the extracted core, with top_wilson recorded, from en to the first hold leg at tt, ss and ff (each with its locked resistors and capacitors), 0 and 85 C and 4.5 and 5.5 V with clk at 25 MHz, and at ss, 0 C, 4.5 V and ff, 85 C, 5.5 V with clk at 16 MHz. top_wilson came within 0.5 V of its level in ON 0.34 to 0.38 us after the bias line rose, at every one of the 14 runs, while BIAS lasted 0.80 us at 25 MHz and 1.25 us at 16 MHz. On the schematic the enable edge at 85 C and 5.5 V was at most 13.8 mV over tt, ss and ff. In a local run of the whole configuration with the off switches above and this start circuit (`signoff run -j 8 signoff/gavot.toml`, working tree, 2026-12-21), the glitch and in-band rows at 85 C and 5.5 V read at most 13.4 and 1.6 mV (ss), the enable edge at ff_cold 5.2 mV, standby_after_disable 0.637 uA, and every row met but two. The pending drift row read 11.87 mV at ff_cold sample 5, and inm_current_sigma 3.60 uA against 3.5, 3.225 uA before. The start devices moved most of the extracted core's devices in Magic's netlist, so the row's 30 fixed samples are a new draw. Five further draws of 30 samples each (`signoff sim ... offset --corner tt --at temp=27 --at vdd=4.5 --samples 30 --seed N`, N from 1 to 5) gave 2.26, 2.57, 2.83, 3.35 and 3.42 uA with the start circuit and 2.99, 3.14, 3.25, 3.31 and 3.34 uA without it. Over all 180 samples with it, the row's draw included, and the 150 without it, the spread is 3.04 and 3.21 uA, so the circuit did not widen it, and as the section on the spread of the inverting-input current says, the limit sits inside the sampling spread of a 30-sample sigma. The row is listed as unmet, because the start circuit is kept and the row's draw is not chosen. The clean-clone CI run of cefc758 gave the same figures (gavot.toml SIGNOFF OPEN with only these two rows failing, gavot_core.toml SIGNOFF PASS) in 30 min 47 s, 47 s over the 30 minutes aimed at; its three new glitch runs at 85 C and 5.5 V run beside the others, and without them the same benches took 23 to 32 minutes from run to run.
