# Four held-back inverters, the phase logic timed from the clock edges

An attempt at the row phases_gap_tm, which holds the conduction gap at t_M to 0 to 100 ps in both halves.

With the phase logic redesigned so that every critical edge comes from a clock edge, four inverters held branch M's pull-up back. On the schematic the falling half read -17 ps at ff_1v98, 125 C and the rising half 437 ps at ss_1v62, -40 C.
