# Gavot datasheet

Gavot drives one ultrasound transducer element, 1 kOhm in parallel with 20 pF returned to vmid, at a gain of 2 or 8 from a single 4.5 to 5.5 V supply. You set the gain with g8, trim the offset once at test with trim[4:0], and turn the amplifier on and off with en. The limits and the measured worst cases are in the table of results in the README. Every figure here comes from the transistor schematics, in the signoff run named in that table; no layout is drawn yet.  The plots are written by `python3 -m gavot.plots` from the records of that run at tt.

## Closed-loop response

![Closed-loop response at tt](figures/closed_loop.png)

The bandwidth is set by R2 (10 kOhm) and the gain-node capacitance (about 1 pF), so it changes less with the gain than in a voltage-feedback amplifier. The response has a second, slower roll-off above the first knee, which is why the -3 dB point at gain 2 lies well above the loop's crossover. The ratio of the two bandwidths is 1.4 to 1.9 over the corners, above the stretch goal of 1.3.

## Burst response

![Hann burst at gain 8](figures/burst_g8.png)

A six-cycle Hann burst at 5 MHz and 1.2 Vpp out shows an HD2 of -66 dBc or better at 4.5 V over the corners. The residual against the scaled and delayed input stays under 1 % once the output offset is removed, but the burst benches run at code 16, so the untrimmed offset counts in the residual figure.

## Enable and disable

![Enable and disable at gain 8](figures/enable.png)

With en high, the bias starts at once while G and inm are held and the output stage is clamped. The clamps open 0.5 us later, the stage bias ramps up about 2 us after that, and G is released about 2 us after the ramp starts, so the loop closes only on a fully biased stage. The whole order takes about 5 us. The disable order runs the ramp down with the loop closed and clamps the stage about 3.5 us after en falls. The peak glitch at each edge is in the table of results: 16 to 25 mV at enable and 23 to 30 mV at disable over the four corners, with little margin at ff_cold. On mismatch samples whose offset the trim cannot reach, the trimmed offset adds to the kick, and those rows are open.

## Offset trim

The trim adds 1.8 mV at the input for each code above 16 and removes it for each code below, from -28 to +27 mV. The production procedure measures the output offset at gain 8 at codes 16 and 24, computes the code by a straight line through the two points, applies it and measures again, at 27 C and 4.5 V. On 30 mismatch samples the trimmed offset is within 1.5 mV in 26 of them. Two lie beyond the span, and two near its ends are left 1.5 and 2.5 mV off by the straight-line estimate.

## Supply

The quiescent power is about 17 mW at 5.0 V and typical process. With en low the supply current is below 20 nA at 85 C and 5.5 V, with the logic pins driven or left at mid-rail.
