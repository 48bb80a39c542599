# pukeko-shaper

pukeko-shaper sizes a switched-capacitor switched-resistor (SCSR) feedback DAC for the first integrator of a continuous-time delta-sigma modulator, and proves it on a drawn DAC in SKY130 with the 1.8 V devices. Each half of the DAC steps the bottom plate of a MIM capacitor by VREF and lets its top plate discharge into the integrator's virtual ground through a bank of switched res_xhigh_po branches. The branches switch in one after another so that the current stays nearly constant, and the last branch alone leaves a short exponential tail, so little current is left at the reset edge and clock jitter moves little charge. The tool follows "Design and Measurement of a CT delta-sigma ADC With Switched-Capacitor Switched-Resistor Feedback" (Anderson and Sundström, IEEE JSSC, February 2009), Sections III and IV.

The design runs at 100 MHz from a four-phase clock, with VCM = VREF = 0.3 V, about 150 fF a half and 90 fC of differential charge per period. The capacitor is a sizing choice of the design file. At 150 fF its kT/C noise reads -81.2 dBFS in band at an OSR of 81, beside -84.3 dBFS of quantization noise from the modulator's second-order, 1-bit loop, and the sizing report prints both.

## Getting started

On a fresh machine with the kit under `PDK_ROOT` and the open EDA tools on the path, two commands do all of the set-up:

```
make          # a local virtual environment, then every netlist, layout and bench deck from source
make check    # pytest, then the sign-off, then the list of open items
```

`make` installs the Python package into `.venv` and builds into `build/` from the committed sizes in `design/scsr_dac.sizes.json`. `make size` reruns the analytic first pass of the sizing tool, which writes those sizes, a short report beside them and the schematic netlist of `scsr_core`. `.venv/bin/pukeko-shaper budget` counts the charge that VDD spends each period on the phase cell's nets and the core's gates, by group, from the netlists in `build/netlist/` and, with `--extracted`, the wiring of an extraction, or with `--allowance LOGIC,SHARED` a wiring allowance in fF a net for a paper budget before the layout is drawn.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on our machines. `make check` runs `signoff run signoff/scsr_dac.toml` whole, after pytest. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make check` prints, and no release is cut while that list holds a row. The specification's limits are locked in `signoff/scsr_dac.limits.toml`. `make check` prints the wall time of each stage. On a clean clone of 50e3ae5 pinned to two cores, `.ci/run` took 25 minutes (1528 s): netlists 18 s, layouts 11 s, pytest 98 s and the sign-off 1401 s, of which 739 s for the rows and 662 s for the planted faults. The 67 runs of the pulse bench on the extraction take most of that time, about 20 s each with the floorplanned phase cell, against 34 s before the floorplan repair.

## The core bench

The bench `core` (`xschem/core_tb.sch`) drives `scsr_core` with ideal phases at the tool's nominal switch instants. The reset ends at T/4, and the discharge and branch 1 start a break of 150 ps later, the break that the sizing assumes. The phase cell opens branch 1 earlier, inside the reset window, where it carries no current, so the two agree from the break on. The run starts as a period of bit 1 ends and plays the bits 1, 1, 0, 0, 0. It reads the first period, a 1 after a 1, and the fourth, a 0 after a 0, so that both plates flip at each measured reset and each period's charge is taken between two equal states of every gate. signoff runs the bench as a command, `pukeko_shaper.bench`, which restores the res_xhigh_po temperature coefficient that ngspice drops before it runs the deck on the R+C extraction, at the three corners and -40, 27 and 125 °C. The ss corner runs with res and cap high, the ff corner with both low.

These are the worst figures over the nine points from `signoff run signoff/scsr_dac.toml` on the tree of ee12d74, for the committed sizes.

| row | figure | worst | at | limit |
|---|---|---|---|---|
| core_charge | charge over the drawn capacitor times the step, the worse bit | 1.0124 | ff, 1.98 V, 125 °C | 0.98 to 1.02 |
| core_settling | top plate's distance from VCM at the end of the reset, over the step | 2.9e-5 | ss, 1.62 V, 125 °C | 0.001 |
| core_switches | branch switch over its resistor, half whose top plate rises | 0.084 | ss, 1.62 V, 125 °C | 0.1 |
| core_plate_drive | bottom-plate drive over branch 4's resistor | 0.037 | ss, 1.62 V, 125 °C | 0.05 |
| core_segments | each segment's network over the first's, against the sizes | 0.030 | tt, 1.8 V, 27 °C | 0.06 |
| core_coupling | bottom-plate wiring coupled to the top-plate side, beyond the MIM | 0.27% of C | layout | 0.5% |
| core_suppression | distance from the pulse model's figure for the same sizes | 1.63 dB | tt, 1.8 V, 27 °C | 3 dB |

The limits of these rows are the project's own, on top of the specification. The segment tolerance is the tool's, stated in `design/scsr_dac.toml`. The charge of each point, from the same run:

| point | bit 1 | bit 0 | half P, half N in the period of bit 0 | suppression (dB) | tail (ns) |
|---|---|---|---|---|---|
| tt, -40 °C | 1.0100 | 1.0098 | 1.284, 0.736 | 70.2 | 0.594 |
| tt, 27 °C | 1.0101 | 1.0099 | 1.282, 0.738 | 81.9 | 0.524 |
| tt, 125 °C | 1.0102 | 1.0100 | 1.276, 0.744 | 104.8 | 0.424 |
| ss, 1.62 V, -40 °C | 1.0080 | 1.0078 | 1.189, 0.826 | 51.3 | 0.767 |
| ss, 1.62 V, 27 °C | 1.0083 | 1.0081 | 1.193, 0.823 | 60.4 | 0.675 |
| ss, 1.62 V, 125 °C | 1.0084 | 1.0082 | 1.194, 0.823 | 79.0 | 0.542 |
| ff, 1.98 V, -40 °C | 1.0121 | 1.0120 | 1.398, 0.626 | 98.4 | 0.447 |
| ff, 1.98 V, 27 °C | 1.0123 | 1.0120 | 1.387, 0.637 | 111.8 | 0.398 |
| ff, 1.98 V, 125 °C | 1.0124 | 1.0121 | 1.369, 0.655 | 120.8 | 0.328 |

The halves differ by a common-mode charge of 8 to 18 fC each period with these ideal phases, which the branch switches and the bottom-plate drives send into both virtual grounds through their own charge, and which the integrator of the next release must absorb. It cancels in the differential charge. The charge ratio sits about 0.5% higher than with the 300 fF capacitor, since the same kind of wiring and MIM overcount is a larger share of the smaller capacitor. `doc/core_charge.rst` splits the figure at tt. The bench's measures are checked against an ideal stand-in of the core in `tests/test_core_bench.py`, and three layout faults from a random fault draw on the core are planted in `tests/faults/` and caught by their rows.

## The phase cell

`scsr_ctrl` makes the core's gates from the four clock phases and the bit. Every critical edge comes from a clock edge through a short path. At T/4 the reset stops one NOR after the rise of CK90, then the small precharge switch, then the wide discharge drive starts, and branch 1 has already risen inside the reset window once the bottom plates' kick has settled. A delay line of res_xhigh_po and MIM stages that tracks the branches' RC switches branches 2 to M, branch M's gate falls on the rise of CK0 through one stack, and the reset at T waits for a held-back copy of CK0. Every drive of a core gate is tapered from the gate that it drives, within a current budget that the tool checks. `doc/phases.rst` explains the cell and its bench, `doc/floorplan.rst` its layout, and `pukeko-shaper size` sizes it into `design/scsr_dac.sizes.json`.

The bench `phases` (`xschem/phases_tb.sch`) drives the extracted cell into kit nfets of the core's switch sizes and runs through `pukeko_shaper.bench`, which restores the res_xhigh_po coefficient, at the nine points. Its rows are the project's own, named `phases_*`. Those not met stand in `signoff/pending` with their worst figures.

These are the worst figures over the nine points from `signoff run signoff/scsr_dac.toml` on the tree of ee12d74, on the R+C extraction of the committed layout.

| row | worst | at | best | limit | state |
|---|---|---|---|---|---|
| phases_tracking_min | 0.882 | ff, 1.98 V, -40 °C | 1.031 | at least 0.85 | met |
| phases_tracking_max | 1.113 | ss, 1.62 V, 125 °C | 0.951 | at most 1.15 | met |
| phases_edge_min | 345 ps | ff, 1.98 V, 125 °C | 561 ps | at least 300 ps | met |
| phases_edge_max | 1208 ps | ss, 1.62 V, -40 °C | 717 ps | at most 520 ps | pending |
| phases_full_on | 0.80 | ff, 1.98 V, -40 °C | 0.92 | at least 0.9 | pending |
| phases_lag | 70 ps | ss, 1.62 V, -40 °C | 44 ps | at most 50 ps | pending |
| phases_gap_t4 | 21 ps | ff, 1.98 V, -40 °C | 71 ps at ss, 1.62 V, 125 °C | 0 to 100 ps | met |
| phases_gap_tm_min | -40 ps | ff, 1.98 V, 125 °C | 335 ps | at least 0 ps | pending |
| phases_gap_tm | 805 ps | ss, 1.62 V, -40 °C | -40 ps at ff, 1.98 V, 125 °C | 0 to 100 ps | out of reach |
| phases_gap_t | 88 ps | ss, 1.62 V, -40 °C | 13 ps at ff, 1.98 V, 125 °C | 0 to 100 ps | met |
| phases_break | 256 ps | ss, 1.62 V, -40 °C | 140 ps | at most the sizing's 150 ps | pending |
| phases_d_hold | 1 | all points | 1 | 1 | met |

The cell draws 228 to 334 µA from VDD in this bench, against 356 to 517 µA in the clean-clone run of 29a9df5, before the capacitor was halved, the precharge moved to small switches and the cell was drawn to a floorplan (`doc/floorplan.rst`). Against that run the gap at T is now met and the break, the lag, the gap at T/4 and the overlap at t_M are better, while the longest edge is worse (923 ps then) and the least peak of a gate moved from 0.78 to 0.80.

## The top cell

`scsr_dac` puts the phase cell and the core together, laid out whole by `layout/scsr_dac.tcl`, with the ports of the plan and the symbol `xschem/scsr_dac.sym`. The bench `pulse` (`xschem/pulse_tb.sch`) feeds it from ideal supplies, references, clock phases and virtual grounds, plays the bits 1, 1, 0, 1 and measures the two periods that follow a change of the bit, from an operating point inside the reset of the first of them. It runs through `pukeko_shaper.bench`, which restores the res_xhigh_po coefficient, at the nine points and for 40 mismatch samples at tt and 1.62 V. `doc/pulse.rst` explains the bench, the resized tail and the planted faults.

These are the worst figures of the specification's rows over the nine points and the 40 samples, from `signoff run signoff/scsr_dac.toml` on the tree of ee12d74, on the R+C extraction of the committed layout.

| row | worst | at | best | limit | state |
|---|---|---|---|---|---|
| suppression | 31.3 dB | ss, 1.62 V, -40 °C | 80.0 dB | at least 30 dB | met |
| charge | 1.0079 | tt, 1.8 V, -40 °C | 1.0037 | 0.98 to 1.02 | met |
| mismatch_yield | 1 | tt, 1.62 V, 40 samples | 1 | at least 0.95 | met |
| supply_current | 365 µA | ff, 1.98 V, 125 °C | 251 µA | at most 200 µA | pending |
| area | 12,430 µm² | layout | | at most 20,000 µm² | met |
| peak_vs_scr | | | | at most 0.6 | pending, waits for `scr_dac` |

The rows of the Verilog-A model, the jitter study and the behavioural loop wait for their benches and stand in `signoff/pending`. The tail is drawn at 0.7 of the pulse model's tau so that the slowest point meets the suppression row with the phase cell's drawn timing. The supply current fell from 568 µA to 365 µA at its worst point with the floorplan repair and still misses. `doc/pulse.rst` explains the tail, and `doc/floorplan.rst` the supply current's split.

## Cells

| cell | holds | state |
|---|---|---|
| scsr_core | both halves: capacitors, top-plate reset, bottom-plate drive, branch banks | sized, drawn, core bench at nine points |
| scsr_ctrl | phase logic, delay line and switch drivers | sized, drawn, phases bench at nine points |
| scsr_dac | the top: scsr_core standing on scsr_ctrl | sized, drawn, pulse bench at nine points and 40 mismatch samples |
| scr_dac | the SCR reference | not built |

## Layout of the repository

| path | holds |
|---|---|
| design/ | the design targets, the committed sizes and the sizing report |
| pukeko_shaper/ | the tool |
| layout/ | Magic Tcl generators, and one MIM unit extracted alone |
| xschem/ | symbols and benches |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest, fault patches in tests/faults/ |
| doc/ | design notes and the project's review table |
