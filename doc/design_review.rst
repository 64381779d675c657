Gavot design review
===================

The plan was reviewed before any transistor was sized, by reviewers who got only the specification and the plan, and again after the first transistor runs changed it. This table keeps every finding in the project's own words, with what was done and which test or run shows it. A finding marked open is still listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - In the substrate, the body effect of M1 and M2 cuts the buffer gain to about 0.83, a 17 % gain error outside the loop, and node A reaches 4.35 to 4.50 V at ss_cold against a 4.30 V ceiling.
     - serious
     - M1, M2, their replicas and the output NMOS sit in isolated p-wells with the body at the source.
     - Rows main and main_typical at every corner; the main bench prints node_a_max_v (at most 3.99 V, at ff_cold).
   * - At ff_cold and gain 2 the loop crosses near 39 MHz, where an output pole at 133 MHz and three mirror poles at the old floor leave 33 degrees.
     - serious
     - Output followers with 1/gm at or below 50 Ohm (42 Ohm at tt, 50 Ohm at ss_hot) and mirror poles near or above 250 MHz.
     - Rows pm_g2_low to pm_g8_high and overshoot_g2, overshoot_g8 at ff_cold.
   * - HD2 made after the input buffer is suppressed only by the loop gain at 10 MHz, 7 to 9 dB, and a Hann burst reads 2.5 dB below a tone.
     - serious
     - Open-loop HD2 of the output stage below -55 dBc and of the input buffer below -80 dBc (block benches).
     - Row hd2_g8 at every corner at 4.5 V; test_hd2_reads_three_eighths_of_a2_times_peak.
   * - A model with a one-pole transimpedance reads the bandwidth 23 to 36 % low.
     - serious
     - The model will take its poles from block AC runs.
     - Rows model_bw_g2 and model_bw_g8, open: the model is not built yet.
   * - The glitch budget summed to 33 mV against 30.
     - serious
     - The trim is a drop across R_t with M0's current constant; the budget was rewritten to 24 mV.
     - Rows glitch_on and glitch_off at every corner, and the mismatch rows at tt and ff_cold (met, see the review of the first cut).
   * - Holding G at vmid while the stage starts puts the stage offset on out, and releasing it early leaves the loop open.
     - serious
     - G is now held at the stage's own offset, not at vmid, through the whole ramp, and released on a fully biased stage.
     - Row glitch_on at every corner (met, 16 to 25 mV).
   * - Snapping the output gates from their rails moves out by 50 mV for each nanosecond of skew.
     - serious
     - The output-stage bias is ramped over about 1.2 us by a res_high_po and a MIM, and the clamps close only after the ramp down.
     - Rows glitch_on and glitch_off at every corner.
   * - A spur band of 30 to 300 MHz cannot see the main loop ringing near 20 MHz.
     - serious
     - The burst rows take the peak residual of out against the fitted, scaled and delayed input.
     - Rows burst_residual_g2 and burst_residual_g8; test_residual_sees_a_planted_20_mhz_ring.
   * - A 5 Ohm vmid source costs 3.8 % of gain at gain 8.
     - serious
     - Every bench drives vmid through 0.5 Ohm.
     - Rows main and main_typical; test_fixture_sources_have_the_planned_impedances.
   * - Offset binary with code 16 as zero spans -16 to +15 steps, not +-15.5.
     - minor
     - The span is stated as -16 to +15 steps.
     - test_trim_code_stops_at_both_end_codes.
   * - A floating g8 or trim pin at mid-rail makes its receiver draw about 0.1 mA at 5.5 V.
     - minor
     - The receivers are NAND gates with the bias enable, and en has a keeper and a 40 nA pull-down.
     - Project row standby_floating at 85 C and 5.5 V at every corner.

Second reading of the plan
--------------------------

Each case was run in the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - G is released while the output stage is still off, so it slews open loop and out kicks at enable.
     - serious
     - Held. In the glitch bench at tt, G slewed from 2.50 to 1.97 V in the first microsecond of the ramp and out then jumped by 252 mV. Fixed: G is held at a reference of vmid + Vgs_n - Vsg_p until about 2 us after the ramp starts, and the clamps open early so that a trickle brings the output gates to conduction first.
     - Row glitch_on at every corner (met, 16 to 25 mV).
   * - The glitch rows run without mismatch, so they pass parts whose trimmed offset and its drift use up the limit.
     - serious
     - Held as a gap in the rows.
     - Project rows glitch_on_mismatch and glitch_off_mismatch, five fixed samples at tt and ff_cold, each trimmed at 27 C and 4.5 V (met, see the review of the first cut).
   * - The input-buffer servo can rest at zero current after enable.
     - serious
     - Both level shifters carry a fixed minimum current mirrored from nb and pb, and the servo only adds. The transimpedance stage had the same fault (its turnaround cascodes take their gates from the Wilson inputs); it now has start-up bleeds of 0.1 uA mirrored from nb and pb.
     - block_inbuf prints startup_low_ok and startup_high_ok from each rail at every corner; every glitch run starts from standby.
   * - Re-enabling during the ramp down closes the G hold while the stage still conducts.
     - serious
     - Already handled by the enable order: the hold closes only when the first delay has run down, after the ramp, so a re-enable during the ramp restarts the ramp without closing the hold.
     - Project row glitch_reenable (en low for 0.3 us after the disable starts) at every corner, met since the new disable order (see the review of the drawn core and the new disable order).

Review of the changed plan
--------------------------

The changes after the first transistor runs (off clamps in the input buffer, the output-stage trickle, receivers gated by the bias enable, start-up bleeds) were reviewed in the same way.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Mirror mismatch gives an inverting-input current of sigma 12.7 uA, 16 mV input-referred at gain 8, so the trim span reaches only about 70 % of samples.
     - serious
     - Held (0.70 in the first run). The trim step is now 1.8 mV (span -28 to +27 mV), the mirrors have twice the area, and the input buffer's diamond is drawn as separate units with a larger servo pair. The buffer's share of the spread fell to 5.3 mV, but the total stayed at 17 mV and the yield at 0.87, after three recorded attempts.
     - Row offset_trimmed, closed later by longer mirrors (see the review of the first cut).
   * - An inverting-input current trimmed at 27 C drifts 9 to 13 % by 85 C, 12 to 17 mV at out for a one-sigma sample.
     - serious
     - Not fixed: the mismatch itself must fall.
     - Project rows glitch_on_mismatch and glitch_off_mismatch (met since the longer mirrors), and the drift rows (see the review of the drawn core and the new disable order).
   * - The output gates start from their clamp rails, so the first side to conduct kicks out.
     - serious
     - The clamps now open 0.5 us after en rises, while G is held, and a trickle of about 10 uA brings the gates to conduction before the ramp starts.
     - Row glitch_on at every corner (met).
   * - The standby row never runs at 85 C and 5.5 V on the fast process.
     - minor
     - Wrong: the row's conditions apply at each corner, so the ff process runs at 85 C and 5.5 V (0.014 uA).
     - Row standby.
   * - Thirty offset samples spend most of their time loading the models.
     - minor
     - signoff runs the samples in parallel; the whole sign-off run, with the 30 offset samples and 5 glitch samples, took about 9 minutes on seven cores.
     - Recorded in the sign-off log.

Review of the G hold reference
------------------------------

The G hold moved from vmid to a reference of vmid + Vgs_n - Vsg_p and is released only after the ramp.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The reference diodes sit at about 1 V of drain voltage where the real devices sit at 2 to 3.75 V, and the stage's offset at part of its bias differs from its final one, so out dips 17 to 24 mV during the ramp with G held, and about 36 mV at ss_cold for a two-sigma sample with the trim residual.
     - serious
     - Not fixed. A scaled replica of both halves of the stage, fed from the ramped mirror gate, with a servo that holds its output at vmid, is the planned fix.
     - Rows glitch_on and glitch_on_mismatch.
   * - A re-enable just after the clamps close reopens them with G free and the gates at their rails.
     - serious
     - G is held whenever the clamps are closed, and the first two delays are reset while the clamps are closed, so a re-enable runs the whole order again.
     - Project row glitch_reenable covers a re-enable during the ramp down only; a sweep of re-enable times after the clamps close is not built yet and is listed.

Review of the inm hold
----------------------

A switch holds inm at vmid while the clamps are closed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A switch of W 4 and 8 has 420 to 840 Ohm; against 0.7 mA from M2 at start-up, out still rises 25 to 30 mV.
     - serious
     - Held in simulation (56 mV at tt, 34 mV at ff_cold with W 20 and 40). The switch is now W 30 and 60, about 40 Ohm; the enable kick is 16 to 25 mV over the corners.
     - Row glitch_on at every corner.
   * - With the bias going off on the edge that closes the clamps, the first delay stays charged, and a re-enable then starts the ramp with the clamps still closed.
     - serious
     - The first two delays are reset while the clamps are closed, and the bias is kept on by a third delay for about 1.2 us after the clamps close.
     - Project row glitch_reenable; the re-enable sweep after the clamps close is listed as not built.

Own findings
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - With the bias off, node B of the input buffer floats low, M3 drains inm into the next stage, and R2 pulls out 120 mV below vmid.
     - serious
     - Off clamps pull A to vss and B to vdd while the bias enable is low.
     - Row glitch_off. A kick of 40 to 83 mV remained when the bias started and stopped, because A and B do not move together; inm is now held at vmid while the clamps are closed (see the review of the inm hold).
   * - With the receivers gated by en, the gain fell to 2 and the code to 0 at the en edge, moving out by 38 mV during the ramp down.
     - serious
     - The receivers are gated by the bias enable, which outlasts en.
     - Row glitch_off.
   * - The kit's pwell-to-deep-nwell diode stops the whole amplifier's transients.
     - minor
     - Cause found with the drawn core: the kit's diode model scales a 900e-12 Ohm series resistance by the area, so the solver fails. Magic extracts the pocket junction as capacitance only, and no schematic holds the diode.
     - lvs of gavot_core; every transient bench on the extracted core.

Review of the first cut
-----------------------

The first cut of the whole amplifier was read as a designer would, its figures were rerun on a clean clone, and a one-mirror bench with 30 mismatch samples was run beside it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The offset before trim had a sigma of 17 mV input-referred against 3 mV, and 4 of 30 samples failed the trim. The six mirrors between M2, M3 and G were all at L = 0.5 um, each with a copy sigma of 3.3 to 3.6 %.
     - serious
     - The matched devices of each mirror have the longest L that headroom at ss_cold and a 300 MHz pole allow (pfet L 1.25 and 1.4, nfet L 1.5 and 2), with 0.6 to 1.0 % copy sigma each. The inverting-input current now has a sigma of about 3.3 uA, not the plan's 2 uA, which would need L = 2 pfets with their pole near 260 MHz. The trim step is about 1.6 mV with a span of about -24 to +27 mV, and the tester takes its second code on the side the offset asks for.
     - Row offset_trimmed (30 of 30); project row inm_current_sigma (at most 3.5 uA over 30 samples); the mirror_match and tia_headroom benches.
   * - The gain-8 burst residual was the untrimmed output offset, not ringing, because the residual had no baseline.
     - serious
     - The residual is taken against out0, the mean of out over the 100 ns before the burst.
     - Rows burst_residual_g2 and burst_residual_g8; test_residual_ignores_a_constant_offset and test_residual_sees_a_planted_20_mhz_ring with an offset.
   * - glitch_off was 29.9 mV at ff_cold on nominal devices, with a -26.7 mV kick 15 ns after en fell and a +33 mV step when the clamps closed.
     - serious
     - The kick came from the output stage's reference, whose drain fell 3.5 V and coupled into nb; the reference is now steered to vdd instead of cut. The step came from strong clamps that left out floating with the gates' charge; the clamps are now weak and the loop holds out while they work, with G and inm held only after a loop-keeper delay. A G start hold and a wider inm hold take the bias-start surge.
     - Rows glitch_on and glitch_off at every corner; glitch_on_mismatch and glitch_off_mismatch on five samples at tt, ss_hot and ff_cold; the glitch_probe bench.
   * - The output offset at code 16 drifted from the 27 C, 4.5 V trim to the corners by more than 8 mV at out.
     - serious
     - The replica's drain diode follows the turnaround diode's density, and the drift on nominal devices is under 8 mV at every corner. On mismatch samples the trimmed correction and the inverting-input current still drift (see the next review).
     - Project row offset_drift (glitch bench, every corner, nominal devices).
   * - The p-well junctions and wire loads were ideal capacitors, which LVS refuses, and the kit's pw2dn diode had stopped the transients for a reason not found.
     - serious
     - Magic extracts a pocket junction as capacitance to vdd only. The diode's model scales a 900e-12 Ohm series resistance by the area, about 2e-12 Ohm at the drawn size, and the solver fails. The core's schematic holds no junction, diode or wire load, and the amplifier simulates the extracted core.
     - lvs and drc of gavot_core; project row core_ri at every corner; every amplifier row on the extracted core.
   * - The gain-2 response has a shoulder above its first knee, so a one-line loop model would miss its bandwidth by about 30 %.
     - moderate
     - Open. The model that solves the closed loop from the blocks' two-ports is not built yet, and the shoulder's source is not removed.
     - Rows model_bw_g2 and model_bw_g8, pending; the stretch row bw_ratio.
   * - The README gave the trim step as 1.0 mV where the circuit gave 1.8 mV.
     - minor
     - The pin table gives the step that the offset bench prints (about 1.6 mV at 27 C and 4.5 V).
     - Reading the README against lsb_mv of the offset bench.

Review of the drawn core and the new disable order
--------------------------------------------------

The changed plan (the drawn core, the longer mirrors, the steered output-stage reference, the weak clamps, the loop keeper, the G start hold and the wider inm hold) was given to a reviewer who had no part in it, with the specification and the plan only. The reviewer worked the cases by hand and in small decks of its own, with ideal stand-ins for the buffer and the transimpedance stage, so its figures show the size of each effect rather than the design's values.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A re-enable inside the loop-keeper window, after the clamps have closed but before G and inm are held, would reopen the clamps with G free. A trimmed offset of 5 mV slews G at about 1 V/us there, and the reviewer's deck put 35 to 156 mV on out.
     - serious
     - Held in the design: the G hold's release is gated by en, so G, inm and the G start hold are held as soon as en rises while the clamps are closed, and the clamps open only 0.5 us later. The description given to the reviewer left that gate out.
     - Project row glitch_reenable_late (en back 10, 300 and 700 ns after the clamps close, every corner). The longer sweep to 2.5 us runs by ``make late-sweep``.
   * - The glitch budget does not close at ss_hot on mismatch samples: the inverting-input current drifts with temperature (a sigma of about 0.24 uA from 27 to 85 C, 8 mV at out at three sigma), and the mismatch glitch rows did not run at ss_hot.
     - moderate
     - The mismatch glitch rows now run at tt, ss_hot and ff_cold. The drift of each mismatch sample is held by its own row.
     - glitch_on_mismatch and glitch_off_mismatch at ss_hot; offset_drift_mismatch.
   * - With a 1.6 mV step, half a step plus a DNL of half a step can leave 1.6 mV, over the 1.5 mV limit.
     - minor
     - Not changed. The tester interpolates between two measured codes on the side the offset asks for, and the 30 samples leave at most 0.97 mV.
     - Row offset_trimmed.
   * - The inm hold is 24 Ohm at tt and 43 Ohm at ss_hot, not about 13 Ohm as first written, so the bias-start surge moves inm by up to about 0.1 V.
     - minor
     - The comment now gives the reviewer's figures. The enable edge on the extracted core stays under 30 mV at every corner, on nominal devices and on five mismatch samples.
     - Rows glitch_on and glitch_on_mismatch.
   * - The turn-on sequencer section of the plan still closes the G hold before the clamps, drives the inm hold from the clamp thermometer, has no G start hold output, and returns from CLAMP to OPEN without holding G first.
     - moderate
     - The sequencer's plan now follows the new disable order (Turn-on sequencer, "Order"), and the changed plan was reviewed again (below). The sequencer is not built yet.
     - The sequencer rows, pending.

Review of the turn-on sequencer
-------------------------------

The sequencer section of the plan was reviewed by one reviewer who had no part in it and read only the specification, the plan and the control and output-stage netlists of the first cut. The figures come from hand arithmetic and a model of the 2 to 8 MHz band-pass, and nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The clamps kept their 60 ns edges and the G hold was released in three steps 1 us apart. A 60 ns edge keeps about 85 % of a hard step's in-band peak, so the clamp edges stay near 8 and 10 mV, and the largest hold step keeps at least 3.8 mV, against in-band rows of 3 mV.
     - serious
     - The clamps and the G hold are thermometers of 16 units, one unit every 2 cycles.
     - inband_on_mv and inband_off_mv at every corner (pending, not built).
   * - The order from OFF to ON took 194 cycles, 12.1 us at 16 MHz, against a clock rule of 6 us after en. A chip that stops clk at 6 us leaves G held for good, or the stage half ramped.
     - serious
     - A shorter order and a clock rule that covers the longest order.
     - The reenable bench at 16 MHz, and the clock rule in the datasheet (pending, not built).
   * - With vccd at 0 V both pull-downs of each level shifter are off and the latches keep their state, so bias_on at 1 draws about 1.7 mA. With vccd on and clk running, about 50 flops draw about 25 uA. The standby rows measured vdd only.
     - serious
     - A vccd-good detector forces bias off and every clamp and hold unit closed while vccd is low. The sequencer gates its clock in OFF, and standby sums vdd and vccd.
     - Standby rows with vccd at 1.98 V (clk stopped and running) and at 0 V (pending, not built).
   * - An aborted ramp-up entered TAIL, which set the hold open in one step onto a stage biased by the trickle alone, and a cycle model written from the same table agreed. The glitch bench's fixed en edges landed in RELEASE at 20 MHz, so neither a disable from ON nor a re-enable was exercised.
     - serious
     - The hold changes only in RELEASE and HOLD. The bench adds assertions that do not come from the table, and the benches place en edges by sequencer state at 16, 20 and 25 MHz.
     - sequencer.failures (0 over about 692,000 cycles at 16, 20 and 25 MHz) with the logic fault sequencer_tail_zero, which the bench catches. The reenable rows by sequencer state are pending, not built.
   * - Gate-level logic at transistor level in every glitch run raises each run from about 400 to 1,900 devices with 1,760 clock breakpoints, about 18 minutes a run and 36 minutes of CI.
     - serious
     - The corner runs take the gate-level netlist through d_cosim in Icarus. One project row runs the logic on the kit's cell SPICE at tt.
     - CI wall time, and the transistor-logic glitch row at tt (pending, not built).

Review of the changed sequencer plan
------------------------------------

After the disable order changed, the sequencer's plan (Turn-on sequencer) was given to a reviewer who had no part in it, with the specification only. The reviewer worked the orders in a small cycle model and the in-band fractions in a numerical band-pass of its own, and ran no circuit simulation. Every fix below is in the plan, and none is built yet.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - en falling in BIAS, or a one-cycle en pulse, went through CLAMP and HOLD, where the start hold was 0, so the start hold dropped for one or two cycles while the core was still starting and M2 was driving several mA into inm. Such a pulse keeps 0.9 to 1.5 times a hard step's in-band peak, and the assertions passed it.
     - serious
     - en falling in BIAS goes straight to STOP with the start hold kept on.
     - sequencer.failures, whose bench changes en in every cycle of BIAS and sends one-cycle pulses from OFF and STOP. The reenable row in BIAS is pending, not built.
   * - A re-enable through CLAMP or HOLD set the start hold on leaving HOLD and cleared it again in OPEN, a one-cycle pulse that keeps about the in-band peak of a hard step and serves no purpose with the bias on.
     - moderate
     - The start hold rises only on entering STOP, so HOLD leaves for OPEN with the start hold off.
     - sequencer.failures for the logic. The reenable rows in CLAMP and HOLD with the in-band figures are pending, not built.
   * - en rising in the first cycle of CLAMP takes 192 cycles to reach ON, 12.0 us at 16 MHz, beyond a 12 us clock rule. The longest falling case starts in SETTLE, not RELEASE.
     - moderate
     - The clock rule is 13 us after the last change of en.
     - sequencer.failures, whose assertion holds ON or OFF within 208 cycles of the last change of en (longest seen: 191 cycles).
   * - Clamp and hold steps come every 2 cycles, at 8 to 12.5 MHz, and a 16-unit staircase keeps 6.25 % of a hard step's in-band peak, not 4 %. The amplifier rows run at 20 MHz only.
     - moderate
     - The plan budgets 6 % for each thermometer. The reenable bench runs at 16 MHz as well.
     - In-band figures at 16 MHz (pending, not built).
   * - The controls that still move in one step (start_hold, bias_on) had no budget. A single 60 ns step at out must stay within 7 mV to keep 3 mV in band, and the in-band window was not given.
     - moderate
     - start_hold gets a slow edge of about 1 us in the 5 V domain, and the in-band window runs to 2 us after OFF.
     - inband_on_mv and inband_off_mv at ss_hot (pending, not built).
   * - The independent assertions checked order only. A table with TAIL of 0 cycles passed them, while the ramp filter still holds 18 % of the bias when the clamps start closing.
     - moderate
     - Dwell assertions: 20 cycles of ramp at 0 before any clamp closes, 20 cycles of full ramp before any leg opens, 10 cycles of bias before the start hold falls, no start_hold level under 10 cycles.
     - The logic fault sequencer_tail_zero (TAIL of 0 cycles), which the bench catches through the dwell assertion on the clamps.
   * - rst_n low in ON changes 64 thermometer bits in one cycle and trips the one-unit assertions.
     - minor
     - The assertions are off while rst_n is low and for one cycle after, and the reset run checks that every output takes its OFF value within one cycle.
     - sequencer_reset.unknown_outputs (0 over 240 resets, 60 of them in ON and 60 in RAMP_UP).
   * - If the en flops run on the gated clock, OFF can never be left. If they run on the free clock, they and the clock gate switch in OFF, about 2.5 uA on vccd at 25 MHz (estimate).
     - minor
     - The two en flops and the clock gate run on the free clock, and the gate opens on a state other than OFF or on en. The clk-running standby case is measured.
     - Standby rows (pending, not built).
   * - The vccd-good inverter on vdd conducts whenever vccd is up, because its PMOS sees 2.5 to 3.9 V of source-gate voltage, tens of uA at small sizes.
     - serious
     - The detector's pull-up is starved to at most 100 nA and its trip point is checked at ss_cold and at fast, hot corners.
     - Standby rows at vccd 1.62 and 1.98 V, 85 C and 5.5 V, and a vccd sweep (pending, not built).
   * - With vccd at 0 V the NMOS clamp units, driven at 1.8 V straight from the flops, are open, so only the PMOS half of the clamps is forced closed.
     - serious
     - Each clamp leg gets a g5v0d10v5 NMOS driven by the detector.
     - The standby row with vccd at 0 V, with the output gate voltages (pending, not built).
   * - The level shifters were sized at vdd = 4.5 V, but the PMOS that must be overpowered is strongest at 5.5 V.
     - moderate
     - Sized at ss_cold with vccd = 1.62 V and vdd = 5.5 V with a factor of 2 of margin.
     - A level-shifter bench at that corner (pending, not built).
   * - The CPU time of the by-state reenable runs was not budgeted: each state at three clocks and five corners is about 456 us of transient a corner, about 30 minutes of CI (estimate).
     - moderate
     - Every state at tt and 20 MHz, and BIAS, CLAMP, HOLD and SETTLE at 16 and 25 MHz at the corners, in CI. The full matrix is a make target.
     - Recorded CPU times (pending, not built).

Cases that held: the full orders of 138 and 123 cycles, the 1.6 us thermometers, the ramp steps through the 290 ns filter (1.0 to 1.6 % of a hard step in band), the bias within 1.4 % of full when the first leg opens, a one-cycle en low in ON, en falling in RAMP_UP with the hold closed, en rising in RAMP_DOWN or TAIL after ON, en rising in STOP, the release of rst_n with the en flops reset, the detector's forced state while vccd rises, and a 40 ns clock period for the flow.

Findings of the sequencer's testbench
-------------------------------------

The function bench and its cycle model, written from the changed plan, found two places where the plan contradicted its own assertions. Both rules are now in the plan (Turn-on sequencer, "Order" and "Logic as built"), in the RTL and in the model. Neither changes a block or a pin.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - en falling in the first four cycles of OPEN went through an empty HOLD to STOP, so the start hold came back after 4, 5, 8 or 9 cycles, against the assertion that no start_hold level lasts less than 10 cycles (22 failures over the three clocks).
     - moderate
     - HOLD leaves for STOP only once the start hold has been off for 10 cycles. Only a disable in those first four cycles is slowed, by up to 6 cycles.
     - sequencer.failures.
   * - A change of en at the edge of the first clamp step skipped that step, so the first clamp unit did not open one cycle after the start hold fell.
     - minor
     - A step that is due at an edge is always taken, even when en changes the state at that edge.
     - sequencer.failures.

Review of the wiring into the amplifier
---------------------------------------

Before the sequencer went into the amplifier, the changed plan (Turn-on sequencer, "Wiring into the amplifier") was given to a reviewer who had no part in it, with the specification, the architecture's sequencer section and the netlists. The reviewer read the kit's Liberty files and worked the band-pass numerically, and ran no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - With clk running in OFF, the two en flops and the clock gate draw about 0.129 pJ a cycle, 1.3 uA from vccd at 20 MHz and 1.98 V, which the d_cosim runs cannot show, and the cells' leakage adds 0.65 to 1.5 uA at 85 C.
     - serious
     - The standby bench sums vdd and vccd in three cases, and the logic's own share comes from the transistor-level cells.
     - The standby rows in CI hold the amplifier and the shifters; the logic's own vccd current is listed in signoff/pending until the transistor-level run adds it.
   * - No bench shows that the real sequencer reached ON, so a stuck order would read about 0 mV on every glitch figure.
     - serious
     - The glitch bench fails unless the last hold leg is open, the last ramp unit on and the bias enable high over its quiet window, and the turn-on time ends no earlier than the last ramp unit.
     - glitch rows and turn_on_us at every corner.
   * - The disable order releases the whole trimmed output offset at CLAMP, up to 12 mV at the trim limit, as one edge of 60 to 300 ns, 1.5 to 5.2 mV in band.
     - moderate
     - The clamp units of both sides track each other, so both followers turn off together and the edge is set by the loop.
     - inband_off at every corner; the mismatch samples of the glitch bench print inband_off_mv too.
   * - The bridges would hold every 1.8 V line at 1.8 V whatever vccd is.
     - none
     - Each bridge output is scaled by vccd in circuits/seq.sp, so the lines follow the corner's vccd and fall to 0 V with it.
     - The standby bench's case with vccd at 0 V, which also exercises the detector's clamps.
   * - TRICKLE of 10 cycles is about four times too short for the trickle to bring gn and gp to conduction, so the ramp would pull them up unevenly with G held.
     - serious
     - TRICKLE is 30 cycles and BIAS 20, and a standing unit of 1 uA keeps the stage's mirrors at 1/33 of full current before the ramp, which also gives gn its trickle.
     - inband_on at every corner, which is not met and is listed in signoff/pending with its attempts (failures notes, "In-band peak at enable, attempts").
   * - Clocks of 16 and 25 MHz are not run in the amplifier.
     - moderate
     - None yet.
     - Listed in signoff/pending.
   * - The architecture's assertion that the clamps close only with every hold leg closed contradicts the changed disable order.
     - minor
     - The plan states its own assertions (Turn-on sequencer, Verification).
     - sequencer.failures.
   * - The clock rule grew beyond the architecture's 12 us.
     - moderate
     - The datasheet gives 14 us after the last change of en; the longest order is 212 cycles, 13.25 us at 16 MHz.
     - sequencer.failures, whose completion assertion allows 238 cycles.
   * - The turn-on time read about 0 when out never left 5 mV.
     - minor
     - It is the later of the last ramp unit on and out settled within 5 mV.
     - glitch.turn_on_us.
   * - The lines between the sequencer and the blocks had no wire loads.
     - minor
     - 15 fF on every line in circuits/seq.sp.
     - The glitch and reenable runs.

Review of the changed order
---------------------------

After the first amplifier runs, the changes (G released at trickle bias before the ramp, BIAS of 20 and TRICKLE of 30 cycles, the gp clamp through a PMOS mirror, a lower gn trickle, NMOS hold legs) went to a second reviewer with the specification and the plans. The reviewer ran a few operating points of the output stage in decks of its own and nothing else.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - In OFF every clamp unit conducts, so the mirror drew 6 to 25 uA from vdd at 85 C and 5.5 V against the 2 uA standby row.
     - serious
     - The mirror is cut by a PMOS on the bias enable, and a second PMOS holds gp at vdd while the bias is off.
     - standby at every corner.
   * - The loop closed at trickle bias may lack phase margin, with poles near 10 to 19 MHz at about 1 uA in the input followers.
     - serious
     - The release before the ramp was taken back after the run at tt lost control partway up the ramp. G is released at full bias again. The loop still runs at trickle bias in TAIL and CLAMP, as in the analog order.
     - inband_off and glitch_off at every corner.
   * - The G hold reference is centred on full bias, and G at trickle differs from it by 4 to 50 mV.
     - moderate
     - With the release at full bias again, the hold reference keeps its full-bias centring. With G held, out still moves by 7 to 28 mV in TRICKLE and early in the ramp at some corners.
     - inband_on at every corner, listed in signoff/pending.
   * - At ff one clamp unit outweighs the whole gn trickle, so the thermometer acts as one edge.
     - moderate
     - None beyond the tracking of both sides.
     - inband_off at ff_cold.
   * - The hold legs' steps are unequal at trickle bias, because the switch resistance and the stage gain are left out.
     - minor
     - The release is at full bias again.
     - inband_on at every corner.
   * - Mismatch of the small gp trickle source may undo the gates' arrival timing tuned at tt.
     - moderate
     - None. The arrival already differs over the corners on nominal devices.
     - The glitch bench's mismatch samples print inband_on_mv; inband_on is listed in signoff/pending.
   * - The plan's tables still named PMOS clamp units on shifters and forced hold shifters.
     - minor
     - The plan's wiring table and 5 V side follow the netlists.
     - Read against circuits/seq.sp and circuits/outstage.sp.
   * - The turn-on grew to 168 cycles, 8.4 us at 20 MHz, and the clock rule to 14 us.
     - minor
     - Stated in the datasheet.
     - glitch.turn_on_us.

Review of the sequencer in the amplifier
----------------------------------------

The landing that wired the sequencer into the amplifier was read with its netlists, benches and glitch records, its CI was rerun on a clean clone, and cases its benches did not run were run beside it (the design review, "Review of the sequencer in the amplifier", findings 24 to 36). Findings 30, 32 and 35 belong to the next piece of work, on the servo rows and the tester, and are listed here with what has been done so far. The plan was changed (the document Turn-on sequencer, Order and 5 V side), and the changed plan went to a fresh reviewer before it was built; that review follows this table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - At enable the two output gates reach conduction at different times, and the follower that conducts first drives the free out alone: 27.9 mV at ff_cold (40.4 mV on mismatch sample 3), 11.7 mV in band at ss_hot, with G held and nothing to correct it.
     - serious
     - The out hold: a common switch and 16 legs from out to vmid in gavot_ctl, stepped with the G hold legs on the same hold lines, so the stage changes its bias or its clamps only with out held. The order gained GRIP and LOOSE around the bias.
     - glitch_on, glitch_off, inband_on, inband_off at every corner; glitch_on_mismatch, glitch_off_mismatch, inband_on_mismatch, inband_off_mismatch on five samples at tt, ss_hot and ff_cold; glitch_reenable and glitch_reenable_late at every corner. Figures in the README's table of results.
   * - 25
     - An out hold on the hold lines alone would stay closed in OFF and short the element to vmid while disabled.
     - serious
     - The common switch takes grip, which is 0 in OFF, and the inm hold is open in OFF.
     - disabled_loss at every corner (at most 1 dB from 2 to 8 MHz, gains 2 and 8).
   * - 26
     - The input buffer drives several mA into inm for about 100 ns at each bias edge, and moves out if the out hold closes during BIAS or is open in STOP.
     - serious
     - GRIP (20 cycles) before BIAS and LOOSE (20 cycles) after STOP, with the bias off, and the common switch's gate moved through two RC sections (about 0.6 us rising, 2 us falling).
     - The in-band rows at every corner; the sequencer's assertions that bias_on changes only with grip at 1 for at least 20 cycles and that grip changes only with bias_on at 0; block_ctl prints grip_rise_us and grip_fall_us.
   * - 27
     - With iref 5 us late the order reached the ramp on an unbiased stage, and out sat 1.0 to 1.5 V from vmid until RELEASE.
     - serious
     - A bias-good detector in gavot_ctl (a 1:1 copy of the reference current into a PMOS trip with hysteresis, trips between about 9 and 12 uA rising); BIAS ends only after 20 cycles of bias good in a row.
     - glitch_late_iref at every corner (at most 30 mV); the sequencer testbench's late, dropping and absent bias-good cases; block_ctl prints trip_rise_ua and trip_fall_ua.
   * - 28
     - The standby rows left out the logic's own vccd current, which the d_cosim bridges do not draw.
     - serious
     - One clock gate (sky130_fd_sc_hd__dlclkp_1) ahead of every flop, enabled by en; the standby bench adds the logic's current in OFF from the kit's transistor cells at each corner, clk running at 25 MHz and stopped.
     - standby and standby_floating at every corner; the logic's share is printed as logic_running_ua and logic_stopped_ua.
   * - 29
     - The held stand-in drove its OFF-level lines to -4 V and -0.8 V, because ngspice drops braces inside a B source.
     - moderate
     - The B sources are parenthesised, and the stand-in's test simulates it in both states.
     - tests/test_seq_netlist.py.
   * - 30
     - The servo rows come from a bench with an ideal loop around the input buffer.
     - moderate
     - Not done here: servo rows on the drawn core with the real stages around it are the next piece of work.
     - servo_pm and the start-up rows still run on block_inbuf.
   * - 31
     - The document Turn-on sequencer described an order the RTL did not run.
     - moderate
     - The document's Order section and its two drawn orders were rewritten from rtl/gavot_seq.sv as built, and every ramp and clamp change now happens with out held.
     - The document was read against the RTL; the sequencer testbench checks the same order against a cycle model written apart from the RTL.
   * - 32
     - The tester reads .meas windows without checking that they lie inside the run, misses a transient-fallback operating point in the trim, and never tries the neighbouring codes.
     - moderate
     - Not done here: it is the next piece of work.
     - None yet.
   * - 33
     - vccd lost while enabled closes every G hold leg at once with out free.
     - moderate
     - A fault condition with no glitch bound. The datasheet and the README's pin table require vccd to stay up until the order is back in OFF.
     - The shift bench's detector figures; the datasheet's pin rules.
   * - 34
     - At 16 MHz the legs step at 8 MHz, the top of the band, and the in-band rows ran only at 20 MHz.
     - minor
     - Rows at 16 MHz.
     - glitch16_on, glitch16_off, inband16_on and inband16_off at tt and ss_hot (the corners with the thinnest margins at 20 MHz; the other two are left out for CI time).
   * - 35
     - Stale texts: a pending reason, the README's note on transient-fallback operating points, the pin table without vccd, clk and rst_n, and a turn-on time over the 7 us goal unsaid.
     - minor
     - The pending list was rewritten from the last run; the pin table has the three pins; turn-on is a stretch row of at most 7 us; the note on transient-fallback operating points now says what the logs of the sign-off run of c8e4c95 show.
     - turn_on (stretch); the README read against the run's report.
   * - 36
     - G fell from about 2.5 to 0.85 V when the start hold let go, for 0.7 to 0.9 us, with the G hold legs closed.
     - moderate
     - A buffered class-AB G hold reference, G hold leg 0 at 100/0.5 closed only once the start hold lets go, and the start hold about 40 ns behind its line, so that leg 0 holds G before the start hold opens.
     - g_hold_departure at every corner (at most 50 mV from the first clamp unit's opening to the first leg's).

Review of the plan as built
---------------------------

The plan as built (the out hold, the bias-good detector, the buffered G hold, GRIP and LOOSE, the clock gate, the 16 and 25 MHz runs) went to a fresh reviewer with the specification and nothing else. The reviewer worked the numbers from the plan and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - With the out hold's capacitance on out and inm held open, the disabled output would cost 0.96 dB at 8 MHz at the low-resistance corner, against 1 dB.
     - serious
     - None: the figure meets 1 dB with little to spare. Opening R1 in OFF would leave more margin and was not done.
     - disabled_loss at every corner.
   * - At 25 MHz GRIP lasts 0.8 us, while the common switch's gate took about 1.1 us to rise, so the bias could start with the out hold not yet closed.
     - moderate
     - The gate's rising resistor went from 150 to 30 um of length, so it rises in about 0.6 us; the fall stays about 2 us.
     - glitch_reenable_25mhz and glitch_reenable_late_25mhz at tt and ss_hot; block_ctl.grip_rise_us.
   * - In ON the common switch adds about 1.2 to 1.6 pF on out.
     - minor
     - None: it sits inside the loop like the element's 20 pF.
     - ac, loop, step and model rows, whose held stand-in has grip at 1.

Faults found in use
-------------------

Two faults were filed against the amplifier as built, each with a failing case, and fixed in its circuit. The story of each is in the failure notes.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Disabled after use, 30 uA at ff, 85 C, 5.5 V: servo_gate and gb_up kept their charge.
     - serious
     - With the bias off, servo_gate goes to vss and both G hold buffer output gates to ghold.
     - standby_after_disable at tt, ss, ff.
   * - Enable edge 228 mV at ff, 85 C, 5.5 V: top Wilson started only after RELEASE.
     - serious
     - A start circuit sinks 4 uA from top_wilson while the top handover carries nothing.
     - Glitch and in-band rows, 85 C, 5.5 V.
