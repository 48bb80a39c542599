# Held-back chains before branch M's pull-up, the phase cell as first drawn

An attempt at the row phases_gap_tm, which holds the conduction gap at t_M to 0 to 100 ps in both halves.

We held branch M's pull-up back by chains of 2, 4, 6 and 8 inverters, and by chains of long-channel inverters. On the schematic the two halves' gaps moved together and stayed 100 to 190 ps apart. On the extraction one half read -123 ps at ff_1v98, 125 C and the other 644 ps at ss_1v62, -40 C.
