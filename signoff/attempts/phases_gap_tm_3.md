# Six held-back inverters, the same logic

An attempt at the row phases_gap_tm, which holds the conduction gap at t_M to 0 to 100 ps in both halves.

With the same logic, six inverters held branch M's pull-up back. On the schematic the falling half read 37 to 338 ps and the rising half 114 to 553 ps over the nine points, so no point held both halves in the window.
