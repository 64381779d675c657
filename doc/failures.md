# Design failures

Each entry gives what failed, why, and what was changed. Figures name the run that showed them.

## Isolated p-well junctions stop the transient

With the pwell-to-deep-nwell diode (sky130_fd_pr__model__parasitic__diode_pw2dn) given its drawn area, the transients of the output stage and of the whole amplifier stopped near t = 0 with "Timestep too small" on a supply branch (signoff sim of main at tt, schematic). The same diode alone, reverse biased in a small deck, simulates cleanly, so the cause lies in the diode's area-scaled parameters inside a large circuit, and it was not pinned down further. Each isolated p-well now carries the diode with a token area and its true perimeter, and its area capacitance (0.39 fF/um^2) as a plain capacitor beside it. The junction's leakage at 85 C is then underestimated by the area part, which the standby figures must allow for.
