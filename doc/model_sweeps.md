# Gavot model sweeps

Written by `make model-sweeps` (`python3 -m gavot.model_sweeps record`) from the model_sweeps bench at 4c62ee5; do not edit by hand. Every figure comes from the model, fitted to block runs at the corner with the drawn core extracted; none comes from a run of the whole amplifier.

## Runs

| corner | result |
|---|---|
| tt | recorded |
| ss_hot | recorded |
| ss_cold | recorded |
| ff_cold | recorded |

## HD2 at gain 8

HD2 of a steady tone at out, in dBc. At each point a transient of the output stage into the element gives the stage's second-harmonic source, and the model carries it, with the static second-order terms of the buffer and the transimpedance stage, to out through the loop at twice the frequency. The specification's HD2 row is judged on the transistors by the burst bench, whose Hann burst reads about 2.5 dB below a steady tone.

### tt

| out | 1 MHz | 2 MHz | 5 MHz | 10 MHz |
|---|---|---|---|---|
| 0.2 Vpp | -98.4 | -92.8 | -79.0 | -65.2 |
| 0.5 Vpp | -90.4 | -84.7 | -71.0 | -57.5 |
| 1 Vpp | -84.5 | -79.0 | -66.0 | -54.5 |
| 1.2 Vpp | -83.1 | -77.8 | -65.2 | -54.5 |
| 1.5 Vpp | -81.4 | -76.6 | -64.8 | -55.2 |
| 2 Vpp | -79.4 | -75.3 | -64.9 | -57.2 |

### ss_hot

| out | 1 MHz | 2 MHz | 5 MHz | 10 MHz |
|---|---|---|---|---|
| 0.2 Vpp | -101.9 | -93.8 | -78.9 | -65.9 |
| 0.5 Vpp | -93.4 | -85.0 | -70.0 | -56.9 |
| 1 Vpp | -86.4 | -77.9 | -63.4 | -52.9 |
| 1.2 Vpp | -84.8 | -76.5 | -62.6 | -53.2 |
| 1.5 Vpp | -83.2 | -75.3 | -62.3 | -53.8 |
| 2 Vpp | -72.9 | -66.7 | -58.1 | -51.9 |

### ss_cold

| out | 1 MHz | 2 MHz | 5 MHz | 10 MHz |
|---|---|---|---|---|
| 0.2 Vpp | -99.5 | -91.2 | -75.8 | -62.5 |
| 0.5 Vpp | -91.5 | -83.1 | -67.9 | -55.0 |
| 1 Vpp | -85.9 | -77.8 | -63.5 | -52.8 |
| 1.2 Vpp | -84.7 | -76.8 | -63.0 | -53.2 |
| 1.5 Vpp | -83.0 | -75.6 | -62.5 | -53.4 |
| 2 Vpp | -66.8 | -60.7 | -52.4 | -46.6 |

### ff_cold

| out | 1 MHz | 2 MHz | 5 MHz | 10 MHz |
|---|---|---|---|---|
| 0.2 Vpp | -98.1 | -93.9 | -81.3 | -67.2 |
| 0.5 Vpp | -90.2 | -86.1 | -73.8 | -60.3 |
| 1 Vpp | -84.5 | -80.7 | -69.4 | -57.4 |
| 1.2 Vpp | -83.0 | -79.5 | -68.6 | -57.2 |
| 1.5 Vpp | -81.3 | -78.1 | -67.9 | -56.8 |
| 2 Vpp | -79.1 | -76.4 | -67.1 | -57.6 |

## Output noise

Output noise density in nV/rtHz and its rms over 2 to 8 MHz in uV, an estimate from .noise runs of the blocks, without the element's and the source's noise.

| corner | gain | 1 MHz | 2 MHz | 5 MHz | 8 MHz | 10 MHz | 2 to 8 MHz |
|---|---|---|---|---|---|---|---|
| tt | 2 | 214 | 186 | 166 | 160 | 157 | 411 |
| tt | 8 | 352 | 321 | 302 | 296 | 291 | 744 |
| ss_hot | 2 | 243 | 214 | 193 | 185 | 181 | 478 |
| ss_hot | 8 | 398 | 368 | 349 | 336 | 322 | 857 |
| ss_cold | 2 | 240 | 206 | 180 | 171 | 167 | 447 |
| ss_cold | 8 | 372 | 333 | 304 | 293 | 286 | 752 |
| ff_cold | 2 | 186 | 161 | 143 | 138 | 136 | 354 |
| ff_cold | 8 | 317 | 287 | 270 | 266 | 263 | 666 |
