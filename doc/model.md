# Gavot model

The model holds the amplifier as three nodes, inm, G and out, joined by the fitted two-ports of its blocks, and solves the closed loop from their nodal equations. Every response in it comes from block runs at the corner that it describes, with the drawn core taken from its extraction, so you rebuild the model at each corner rather than scaling one. The model bench (`python3 -m gavot.model_bench`, bench `model` in `signoff/gavot.toml`) runs the blocks, fits the model and compares its closed-loop bandwidth at both gains with a transistor run of the whole amplifier.

## Blocks and their equations

The input buffer and the transimpedance stage (gavot_core) are seen from inm and G. At inm the buffer is a source a(s) inp behind Ri(s), so the error current i_e = (a inp - inm) / Ri leaves inm. The stage puts ratio(s) i_e into G, whose own admittance Y_G(s) is 1/R_G + s C_G at low frequency, so the transimpedance is Z_t(s) = ratio(s) / Y_G(s). The ratio is 2 at low frequency, and its fitted poles are the non-dominant poles of the turnaround and Wilson mirrors. Apart from i_e, the core draws feedforward(s) inp from G and reverse(s) v_G from inm.

The output stage (gavot_outstage) gives out = A_o(s) v_G - Z_o(s) i_out and draws input(s) v_G and reverse(s) v_out from G. The feedback network (gavot_fbnet) is R2 from out to inm, the R1 leg from inm to vmid with its parasitics, and a small shunt at out. The control cell (gavot_ctl), enabled, adds shunt admittances on G and inm, and the top cell's wire loads (the cw_ lines of `circuits/gavot.sp`) add capacitance on inm, G and out. The element, 1 kOhm parallel 20 pF, loads out.

With inp = 1 V, the currents leaving each node sum to zero:

| node | equation |
|---|---|
| inm | (inm - a inp) / Ri + reverse v_G + (inm - out) / R2 + Y_leg inm + Y_shunts inm = 0 |
| G | ratio (inm - a inp) / Ri + feedforward inp + (Y_G + input + Y_shunts) v_G + reverse_stage out = 0 |
| out | (out - A_o v_G) / Z_o + (out - inm) / R2 + (Y_network + Y_element + Y_shunts) out = 0 |

The bandwidth is the last frequency where |out / inp| falls 3 dB below its value at 100 kHz, as the ac bench measures it.

## Block runs

Each run drives one port of a block at a time through an ideal source, measures every port's voltage and current, and the model forms the block's admittance matrix from them. A port that must be free at DC (inm, and out of the stage) is driven through 1 uF.

| deck | block and operating point | records |
|---|---|---|
| benches/model_stage.sp | output stage biased from its own trim cell at code 16, G set by five operating points so that out sits at vmid | ac from G and from out; short-circuit noise current at out with G held; out against G into 1 kOhm over G +- 0.7 V |
| benches/model_core.sp | drawn core with G at the stage's G, inp at vmid, inm free at DC | ac from inp, inm and G; short-circuit noise current at G with inm shorted and with inm open; a 20 us transient that ramps inp by +- 0.3 V with inm open, then the current drawn from inm by +- 40 uA |
| benches/model_loads.sp | feedback network at gains 2 and 8; control cell enabled with its own trim cell, G at the stage's G | ac from out and G, then from inm |

The core's static curves come from a slow transient because a dc sweep of the extracted core falls back to gmin stepping at every point under the sign-off's ngspice settings and takes minutes.

## Fits

Each response is fitted by vector fitting, with its poles kept in the left half plane, using the fewest poles (up to 10) that match it within 0.1 % of its magnitude over 100 kHz to 300 MHz. For the small admittances of the reverse and stage input paths, 1 fF is added to that magnitude. The feed-forward path is the small difference of two large terms, so it is matched within 0.3 % of G's own admittance, and the shunts of the control cell and of the network at out within 1 %. A fit that misses by more than 1 % (2 % for the feed-forward path, 5 % for the shunts) fails the bench. The bench also solves the loop with every response as simulated, interpolated between the simulated frequencies, and fails if the fits move either bandwidth by more than 2 % from that.

`model.json` in the bench's run folder holds each fitted response with its poles, zeros and misfit, and the static coefficients.

## Results

These figures come from one `signoff sim signoff/gavot.toml model --corner tt,ss_hot,ss_cold,ff_cold` run of this bench, with Magic's extraction of the core and the other blocks as transistor schematics. The transistor bandwidths are the ac bench's, and the specification allows the model 15 %.

| corner | model, gain 2 | transistors, gain 2 | error | model, gain 8 | transistors, gain 8 | error |
|---|---|---|---|---|---|---|
| tt | 53.55 MHz | 53.02 MHz | 1.0 % | 31.98 MHz | 31.34 MHz | 2.0 % |
| ss_hot | 37.07 MHz | 36.77 MHz | 0.8 % | 23.98 MHz | 23.66 MHz | 1.4 % |
| ss_cold | 31.64 MHz | 31.54 MHz | 0.3 % | 23.29 MHz | 23.22 MHz | 0.3 % |
| ff_cold | 77.81 MHz | 77.18 MHz | 0.8 % | 46.15 MHz | 44.86 MHz | 2.9 % |

## Paths that matter

The bench prints the change of each bandwidth when one path is left out of the model (without_NAME_gN_pct). Every path below moves a bandwidth by more than 1 % at tt, so the model keeps them all.

| path | gain 2 | gain 8 |
|---|---|---|
| feed-forward from inp to G through the core | -15.2 % | -3.9 % |
| R1 leg parasitics and the shunt at out | -10.9 % | -0.1 % |
| reverse from out to G through the stage | +8.0 % | +4.7 % |
| stage input admittance at G | -3.5 % | +0.6 % |
| control cell's shunts on inm and G | -3.2 % | +4.4 % |
| wire loads | +1.7 % | +3.0 % |
| reverse from G to inm through the core | +1.3 % | -1.9 % |

The one-line formula, ratio / (2 pi C_G (R2 + G Ri)), gives 28.2 and 24.7 MHz at tt against 53.0 and 31.3 MHz on the transistors. The gain-2 response holds up above the loop's crossover because of the capacitance on inm, which makes the signal gain 1 + R2/R1 + s R2 C_inm. At gain 2 the off gain-8 switch hangs its junction (about 0.12 pF) on inm through R1b, the control cell's inm holds add about 0.14 pF and the wire 30 fF, which puts the zero near 100 MHz. At gain 8 the switch is on, its junction sits at vmid, and the zero moves far above the band. The core's feed-forward into G adds to the same rise.

## Offset, static coefficients and noise

The output offset (offset_gN_mv) is G (V_os - Ri I_G / ratio) - R2 I_G / ratio, from the buffer's open-circuit offset V_os and the current I_G that the core draws from G at zero error current. At tt it gives -0.29 and 2.62 mV at gains 2 and 8, against -0.32 and 2.52 mV from an operating point of the whole amplifier. These are nominal devices at code 16; the trim and its spread are the offset bench's.

The static coefficients are the second-order terms of the buffer (v_inm in v_inp), the transimpedance stage (the current into G in the error current) and the stage into 1 kOhm (v_out in v_G), each printed as a2/a1 (buffer_a2_per_v, ratio_a2_per_ma, stage_a2_per_v). The stage's static term badly underestimates its distortion into the element, because at 5 MHz most of the stage's current goes into the 20 pF: at tt the stage alone into the element reads -57.5 dBc at 1.2 Vpp (the block_outstage bench) against about -89 dBc from its static curve. The HD2 sweep therefore takes the stage's term from transients.

The noise figures are an estimate. The buffer's voltage noise in series with inp is the core's G noise with inm shorted less that with inm open, divided by the transfer from inp to G, and the core's noise with inm open is taken as a current into G. These two are treated as uncorrelated. The stage's noise is its short-circuit current at out, and the feedback network adds its thermal currents. The element's and the source's noise are left out. The bench prints the output density at 5 MHz (noise_gN_nv, nV/rtHz) and the rms over 2 to 8 MHz (noise_band_gN_uv). At tt the model gives 166 and 302 nV/rtHz at gains 2 and 8, and one transistor-level .noise run of the whole amplifier at each gain, with the element and the 50 Ohm source, gave 166 and 302 nV/rtHz. Note that the bias paths hold fully-on NMOS switches (the trim cell's nb pass device and the stage's reference switch), whose thermal noise the kit makes negative, so both may read low.

## Sweeps

`make model-sweeps` runs the bench model_sweeps at every corner and writes doc/model_sweeps.md, which records a failed corner as well. At each corner it fits the model as the model bench does, then runs a transient of the output stage into the element at each output amplitude (0.2 to 2 Vpp) and frequency (1 to 10 MHz) of the sweep. The second harmonic at out is referred back through the element and Z_o to a source k v_G^2 in series with the stage, and the model carries that source, with the static terms of the buffer and the transimpedance stage, to out through the loop at twice the frequency. A term k x^2 of a fundamental phasor X gives k X^2 / 2 at 2f, so the terms add with their phases. The record also holds the output noise density at 1 to 10 MHz and its rms over 2 to 8 MHz at both gains. At ss_hot and 4.5 V, the condition of the specification's HD2 row, the sweep gives -62.6 dBc at 1.2 Vpp and 5 MHz, while the burst bench on the transistors reads -66.7 dBc in the table of results, about -64 dBc as a steady tone. A sweep takes about 2.5 minutes a corner. The trim yield over model samples is not built.

## Running it

`signoff sim signoff/gavot.toml model --corner tt` runs the model at one corner in about 1.5 minutes on one core with Magic's extraction of the core, of which the core's runs take about a minute and the transistor ac run about 20 s. The figures judged are bw_error_g2_pct and bw_error_g8_pct, at most 15 % at every corner.
