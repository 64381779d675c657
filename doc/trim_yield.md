# Gavot trim yield

Written by `make trim-yield` (`python3 -m gavot.trim_yield record`) from the offset bench's 30 mismatch samples at tt, 27 C and 4.5 V, at 73c147c; do not edit by hand. The figures below come from a statistical model of the trim, not from a run of the amplifier.

Each measured sample gives its input offset at code 16 and the two spans of the trim, which fix a curve offset(c) = v0 + s x + k x^2 with x = c - 16. The model draws samples of (v0, s, k) from a normal distribution with the measured means and covariance, runs the production procedure on each (the offset at code 16 and at a second code on the side the offset asks for, a linear interpolation, then the code applied), and counts the share whose input offset after trim lies within 1.5 mV.

| quantity | mean | sigma |
|---|---|---|
| input offset at code 16 | 0.391 mV | 4.44 mV |
| step at code 16 | 1.64 mV | 0.0774 mV |
| bend | -0.00313 mV | 0.000588 mV |

| result | value |
|---|---|
| measured samples within 1.5 mV on their fitted curves | 30 of 30 |
| model samples within 1.5 mV | 100.000 % of 100000 (seed 20261220) |
| worst model sample after trim | 1.02 mV |
| probability that 29 or more of 30 parts pass | 1.0000 |

The curve through three points leaves out the steps of the DAC's individual units, so the model gives the share lost to the offset's spread, the span and the bend of the step, and not to mismatch between units.
