# Gavot datasheet

Gavot drives one ultrasound transducer element, 1 kOhm in parallel with 20 pF returned to vmid, at a gain of 2 or 8 from a single 4.5 to 5.5 V supply. You set the gain with g8, trim the offset once at test with trim[4:0], and turn the amplifier on and off with en. The limits and the measured worst cases are in the table of results in the README. Every figure here comes from the signoff run named in that table, with the drawn core (input buffer and transimpedance stage) extracted from its layout and the other blocks as transistor schematics. The plots are written by `python3 -m gavot.plots` from the records of that run at tt, and the layout picture by `make layout-figure`.

## Closed-loop response

![Closed-loop response at tt](figures/closed_loop.png)

The bandwidth is set by R2 (10 kOhm) and the gain-node capacitance (about 1 pF), so it changes less with the gain than in a voltage-feedback amplifier. The response has a second, slower roll-off above the first knee, which is why the -3 dB point at gain 2 lies well above the loop's crossover. The ratio of the two bandwidths is 1.36 to 1.72 over the corners (ac bench, extracted core), above the stretch goal of 1.3.

## Burst response

![Hann burst at gain 8](figures/burst_g8.png)

A six-cycle Hann burst at 5 MHz and 1.2 Vpp out shows an HD2 of -66 dBc or better at 4.5 V over the corners. The residual is the departure of out from its level before the burst plus the fitted, scaled and delayed input, and it stays under 1 % of the peak output at both gains and every corner, so the output settles cleanly after the burst. The static offset is not part of it.

## Enable and disable

![Enable and disable at gain 8](figures/enable.png)

With en high, the bias starts at once while the output stage is clamped and G and inm are held at vmid. The clamps open 0.5 us later, the stage bias ramps up about 2 us after that, and G is released with a slow edge about 2 us after the ramp starts, so the loop closes only on a fully biased stage. The whole order takes about 5 us. With en low, the ramp down runs with the loop closed. About 3.5 us after en falls, weak clamps take the output gates off over a few hundred ns while the loop still holds out, and about 1 us later G and inm are held and the bias goes off. You can raise en again at any point of the disable order. The peak glitch at each edge, on nominal devices and on five mismatch samples at tt, ss_hot and ff_cold, is in the table of results.

## Offset trim

The trim adds about 1.6 mV at the input for each code above 16 and removes it for each code below, from about -24 to +27 mV, at 27 C and 4.5 V. The step bends by about 10 % across the range, so the production procedure measures the output offset at gain 8 at code 16 and at a second code on the side the offset asks for, computes the code by interpolation, applies it and measures again. The offset bench prints the step (lsb_mv) and the span of each part. After trim, the offset moves with supply and temperature by the drift in the table of results. On nominal devices it stays within 8 mV at out at every corner, but on some mismatch samples at ff_cold it reaches 10 to 12 mV, which is still an open item.

## Layout

![The drawn core](figures/gavot_core_layout.png)

The input buffer and the transimpedance stage with C_G are drawn as one cell, gavot_core, by `layout/gavot_core.py`. Matched groups are interdigitated about a common centroid with dummies and guard rings, and M1, M2, their cascodes and replicas sit in p-well pockets over one deep n-well tied to vdd. The cell passes KLayout's and Magic's DRC and netgen's LVS, and its capacitance-only extraction is what every amplifier bench simulates.

## Supply

The quiescent power is about 18 mW at 5.0 V and typical process. With en low the supply current is below 20 nA at 85 C and 5.5 V, with the logic pins driven or left at mid-rail.
