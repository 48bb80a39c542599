Design review of the SCSR DAC
=============================

This table carries each finding of the design review of the plan ("pukeko-shaper architecture" and its review, with its sections "Review of the phase cell, the top cell and the SCR reference" and "Review of the drawn DAC"), and the cases of the second reading of the plan, into the project. A covering test or run that belongs to a part not built yet is named as such, and that part stands in ``signoff/pending``.

Findings of the review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Case that failed
     - Severity
     - What we did
     - Covered by
   * - 1
     - Transmission gates at a 0.9 V virtual ground barely conduct at ss, 1.62 V, -40 °C, so the tail loses far more than its margin.
     - blocker
     - Virtual grounds, VCM and VREF sit at 0.3 V and every switch in ``scsr_core`` is an nfet_01v8 whose terminals stay at 0.6 V or below. Each switch is sized from its on-resistance at ss, 1.62 V, -40 °C and at ss, 1.62 V, 125 °C, against its resistor at the same point with the coefficient restored. The hot point binds, because the switch is weaker there and the resistor 35% smaller than at -40 °C.
     - ``tests/test_sizing.py`` holds each switch to its share at both points. The rows ``core_switches`` and ``core_plate_drive`` hold the extracted core at the nine points.
   * - 2
     - Parasitics on a swinging top plate and precharge injection add charge that the charge row does not count.
     - blocker
     - The top plate is reset to VCM and the bottom plate is stepped, so the top plate and resistor nodes start and end each period at VCM. The reset switch injects the same charge for either bit.
     - The core bench's row ``core_charge`` and the specification's row charge on the extracted ``scsr_dac`` at the nine points, with each half's charge printed by both benches.
   * - 3
     - Delay-line taps keep a branch on past T when the line is slow, and there is no break at T/4.
     - major
     - ``scsr_ctrl`` gates every segment with CK0, so branches 1 to M-1 are off by T/2, and holds branch M with CK180, which it releases through one nfet stack on the rise of CK0. At T the discharge drives hold until a held-back copy of CK0 has risen, past branch M's conduction, and the reset and the precharge start from a later copy. At T/4 the bottom plate breaks before it makes, each step one gate after the one before.
     - The rows ``phases_lag``, ``phases_gap_t4`` and ``phases_gap_t`` of the phases bench at the nine points, and its run at the crossings (``doc/phases.rst``). A run with the line forced 1.5 times slow was not made.
   * - 4
     - With branches adding in parallel to the end, a doubled last resistor or an open branch passes the rows.
     - major
     - Branches 1 to M-1 open when branch M closes, so branch M alone carries the tail.
     - ``tests/test_pulse.py`` and ``tests/test_sizing.py`` show both faults crossing their limits in the pulse model while the clean sizes pass, and the sizing report gives the model's figures for the drawn tail. The planted faults ``tests/faults/last_resistor_doubled.patch`` and ``tests/faults/branch_m_open.patch`` must fail the rows suppression and charge on the extracted ``scsr_dac`` (``doc/pulse.rst``).
   * - 5
     - ngspice 45 drops the res_xhigh_po temperature coefficient, so the -40 and 125 °C points do not move the resistor.
     - major
     - The tool's deck writer restores the coefficient by changing each resistor's length, and the sizing takes its RC spread from the model card.
     - ``tests/test_spice.py`` reads one resistor at 1.17 and 0.78 of its 27 °C value, and ``tests/test_bench.py`` does the same through the bench script on a netlist in the form that Magic writes. The core, phases and pulse benches all run through that script, so every row is judged with the coefficient restored. The 'tool:' row stays in ``signoff/pending``, since signoff's own deck runs still drop it.
   * - 6
     - Against the SCR that the specification defines, gamma = 0.15 with tau = 0.07 T fails the peak row.
     - major
     - The sizing judges each candidate pulse against the suppression, charge and peak rows at once, over the full spread.
     - ``tests/test_sizing.py`` rejects gamma = 0.15, tau/T = 0.07 on the peak row for M = 4 and 5.
   * - 7
     - A jittered run minus a nominal run buries the jitter term in numerical noise.
     - major
     - The jitter bench will take the first-order form from one jittered run.
     - The jitter bench, not built yet.
   * - 8
     - The CI time does not close on two cores.
     - major
     - ``make check`` prints the wall time of its stages. The core bench starts its run as a period ends, so it measures one period of each bit in four periods of simulation, at a largest step of 5 ps.
     - The stage times of ``make check``, and the time of ``.ci/run`` on a clean clone pinned to two cores in the closing note of the top cell's work. Every bench runs with ngspice's KLU solver, which took a quarter of the default solver's time on the extracted phase cell, and the pulse bench at a relative tolerance of 3e-4 and a largest step of 100 ps ("The top cell and its pulse bench", section "The bench").
   * - 9
     - Switches at the virtual-ground end dump their node's charge into the virtual ground, so glitches set the peak.
     - major
     - The switches sit at the top-plate end of each branch and every resistor ends at the virtual ground.
     - The core bench prints the peak and its time at tt. The peak row waits for ``scsr_dac`` and ``scr_dac``.
   * - 10
     - At t_M the branches make before they break.
     - major
     - Branches 1 to M-1 fall directly on tap M or on the fall of CK0, each through one NAND and its driver, and branch M's pull-up waits for copies of the same two signals held back by two inverters.
     - The row ``phases_gap_tm_min`` at the nine points, and ``phases_gap_tm``, out of reach by finding 21.
   * - 11
     - The slow RC corner was never run, and the tail is longer than a MIM-only sizing.
     - major
     - The tail is sized on the resistor, its switch at its source voltage and the bottom-plate drive, times the MIM plus an estimate of the top-plate parasitics. The search runs the full res and cap corners.
     - ``tests/test_sizing.py`` holds the tail to its time constant. The pulse bench on the extracted ``scsr_dac`` at the nine points found the slowest point 9 dB short with the tail as modelled, and the tail is now drawn shorter (``doc/pulse.rst``).
   * - 12
     - The nodes of branches that open at t_M drain into the virtual ground at the peak.
     - major
     - Each switch is sized for its own branch at the source voltage it sees while it conducts. The segment gates of ``scsr_ctrl`` are driven through res_xhigh_po resistors for a 400 ps fall at tt, and the tool refuses a pulse whose shortest segment at ss cannot take the greatest edge it states, 520 ps.
     - The rows ``phases_edge_min``, ``phases_edge_max`` and ``phases_full_on`` at the nine points. The peak and its time are in the core bench at tt; the peak row waits for the pulse bench.
   * - 13
     - A plain pfet_01v8 input pair does not fit a 0.3 V virtual ground.
     - minor
     - A matter for the next release's integrator, which is to use a pfet_01v8_lvt pair.
     - An operating point of the input stage, when the integrator is built.
   * - 14
     - The top-plate reset does not settle at ss, 1.62 V, 125 °C, and the charge row holds at tt only because a settling loss and extra wiring coupling cancel.
     - blocker
     - The reset now runs from a gap after T to T/4, and the tool sizes its switch from the switch table at ss, 1.62 V, 125 °C so that the bottom plate's kick settles to 0.1% in three quarters of that window, with the bottom-plate drive in series. The layout keeps the wiring between each bottom plate and its half's top-plate side small, and the core bench reads that coupling from the extraction.
     - The rows ``core_charge`` and ``core_settling`` at the nine points, with each half's charge printed, and the row ``core_coupling``. ``doc/core_charge.rst`` splits the charge error at tt. The charge row of the extracted ``scsr_dac`` holds at the nine points.
   * - 15
     - A break at t_M timed between 50% points leaves about half a nanosecond with no branch conducting.
     - major
     - The phases bench measures every gap as conduction, each gate against its switch's source plus a threshold read in the same run from a diode-connected nfet at 100 nA times W/L. At t_M it reads both halves, whose top plates sit at 0.40 and 0.19 V. The pulse model does not take the measured gap yet.
     - The rows ``phases_gap_tm_min``, ``phases_gap_tm`` and ``phases_edge_max`` at the nine points. "Found while building the phase cell" below and finding 21 give the reason that the window cannot hold.
   * - 16
     - The bit D is not latched, so a change that the port timing allows returns most of the charge.
     - major
     - ``scsr_ctrl`` latches D while CK0 and CK270, which closes at T/4, and the discharge selects take a second latch, open from a held-back copy of CK0 to T/4, that closes as the discharge starts, so both halves' levels come from the latches.
     - The row ``phases_d_hold`` on a period whose D changes at 3T/4, at the nine points, and the planted fault ``tests/faults/bit_not_latched.patch``, which holds both latches open and must fail the same bench on the schematic at tt (``tests/test_ctrl.py``).
   * - 17
     - A reset window that ends before T/4 cannot be built from the four phases.
     - major
     - The core bench follows the revised timing. The reset ends at T/4, the precharge half an edge later, and the discharge and branch 1 start a break b of 150 ps after T/4. The tool's search and instants count from T/4 + b.
     - ``tests/test_netlist.py`` holds the bench's edges at T/4 and T/4 + b, and ``tests/test_sizing.py`` the search's start. The phases bench measures b as the last of the discharge drives and branch 1 to conduct after the fall of CK270, and the row ``phases_break`` holds it to the sizing's 150 ps, which the present layout's wiring keeps it from meeting (``signoff/pending``).
   * - 18
     - A sizing loop on schematic netlists misses about a fifth of the tail, and the SCR's suppression window needs its time constant within 1%.
     - major
     - Not built yet. The analytic pass takes its parasitic estimate from the extracted core's tail, and the loop that runs each candidate on its own extraction stands in ``signoff/pending``.
     - The sizing loop's report and the ``scr_*`` rows, when they are built.

   * - 19
     - The phase cell's break at T/4 is a chain, so the tail had to be drawn short, which raised the peak, the switch widths and the common-mode charge.
     - blocker
     - ``scsr_ctrl`` is redesigned so that every critical edge comes from a clock edge through one to three gates, with no replica of a switch in any path (``doc/phases.rst``). Every driver of a core gate is tapered from the gate load that it drives. The phase cell is drawn to a floorplan (``doc/floorplan.rst``). The tail is drawn at 0.7 of the search's time constant with the top-plate parasitics refitted to the 150 fF capacitor's units, the same drawn tail as the 0.8 of the earlier fit, which the earlier layout's parasitics had overstated.
     - The rows ``phases_break``, ``phases_gap_t4``, ``phases_gap_t``, ``phases_lag`` and ``phases_gap_tm_min`` at the nine points, and ``suppression`` at every point.
   * - 20
     - The supply-current budget left out the core's switch gates and the wiring.
     - blocker
     - ``pukeko-shaper budget`` counts the charge a period of each net group from the netlists' device sizes and an extraction's net capacitances, with the charge per unit of each kind of load measured on kit devices in the same run.
     - ``tests/test_budget.py``, and the budget against the pulse bench's ``idd_ua`` at tt, 27 °C in ``doc/floorplan.rst``. ``supply_current`` stays in ``signoff/pending``, with the capacitor halved, the precharge on small switches and the floorplan drawn.
   * - 21
     - ``phases_gap_tm`` and ``phases_edge_min`` cannot both hold.
     - major
     - ``phases_gap_tm`` carries the analysis and three recorded attempts as out of reach, and the benches print each half's gap at t_M.
     - ``gap_tm_rising_ps`` and ``gap_tm_falling_ps`` in the phases and pulse benches; the suppression row.
   * - 22
     - The pulse rows are blind to several small layout faults.
     - major
     - The long first line resistor is planted against the floorplanned phase cell and caught by ``phases_tracking_max``. The other two survivors stand in ``signoff/pending`` as ``pukeko-shaper:draw:*`` until a row catches them.
     - ``signoff/pending``.
   * - 23
     - The CI time budget does not hold once the SCR reference joins the pulse bench.
     - major
     - The floorplanned phase cell and the smaller capacitor shrink every extraction, and ``make check`` prints each stage's time (the README). The top cell's router now files the phase cell's met4 and capm by column, since a gate line that detours asked Magic thousands of questions, and the phases bench's step went from 10 to 25 ps, which moved no edge or gap by more than 0.5 ps at the nine points and took a phases run at tt, 27 °C from 254 to 97 s (``signoff sim signoff/scsr_dac.toml phases --corner tt`` with each step, other runs sharing the machine).
     - The stage times of ``make check``.
   * - 24
     - Branch 1's slow gate edge starts the pulse after the break, and no row sees it.
     - blocker
     - Branch 1 rises inside the reset window from a second held-back edge, once the kick has settled, and the break is the later of the discharge drives' and branch 1's conduction.
     - ``phases_break`` and the printed ``branch1_ns``.
   * - 25
     - The study behind the break left out the precharge drive.
     - major
     - At T/4 the reset stops one gate after the clock edge, the precharge two, and the discharge starts two gates after it through a select sized weaker for a designed delay.
     - ``phases_gap_t4`` at the nine points.
   * - 26
     - The supply budget does not close with the drivers that a fast break needs.
     - blocker
     - The tool sizes the drives with stated tapers and refuses sizes whose switch gates and drive inputs pass a stated budget at ff, 1.98 V. The bottom plates precharge through small switches, so one wide drive a half toggles each period, and the capacitor is 150 fF a half with its kT/C noise printed in the sizing report. The paper budget, with ``--allowance`` for the wiring, still does not close at ff, 1.98 V, 125 °C (``doc/floorplan.rst``).
     - ``tests/test_sizing.py`` on the refusal; ``pukeko-shaper budget``; ``supply_current`` in ``signoff/pending``.
   * - 27
     - The CI levers named in the plan do not recover the time.
     - major
     - Every fault keeps the nine points of its row. A command fault through ``signoff sim`` at one point must pass on a clean copy, and sim exits non-zero there on the pulse bench while ``supply_current`` is open, on the phases bench's open rows, and on the core bench at ss_1v62, 125 °C, where it judges ``core_suppression`` against the tt model. The smaller extractions bought the time back instead.
     - The stage times of ``make check`` in the README.
   * - 28
     - Declaring ``phases_gap_tm`` out of reach would free its reachable lower bound.
     - minor
     - The row is split, and ``phases_gap_tm_min`` holds no overlap at t_M in either half.
     - ``phases_gap_tm_min`` at the nine points.
   * - 29
     - An undecoupled resistive VREF lowers the schematic's charge below its row at ff_1v98.
     - minor
     - The port table asks for VREF decoupled at the pin.
     - "The top cell and its pulse bench", Ports.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - What we did
     - Covered by
   * - 1
     - An SCR reference faster than needed lowers the peak ratio, and the peak row's margin is small.
     - Not built yet. The sizing already sizes the model's SCR to meet the suppression requirement exactly at the slowest RC point. The rule for ``scr_dac`` is in its pending row: its worst-point suppression with the coefficient restored lies between 30 and 30.3 dB.
     - A goal on the extracted ``scr_dac``, when it is built.
   * - 2
     - The extracted jitter figure counts only the reset edge's offset, though CK90 starts the pulse, so it reads about 3 dB low.
     - Not built yet. The rule for the jitter bench is in its pending row: the reset-edge current is multiplied by the CK180 fall offset less the same period's CK90 rise offset.
     - A run of the jitter bench that shifts CK90 alone by a large known amount, when it is built.

Found while drawing the core
----------------------------

The first extraction of ``scsr_core`` read a charge ratio of 1.043 and a tail 22% longer than designed, on the first-light bench at tt (run: ``signoff run signoff/scsr_dac.toml`` on the first layout, with the tail's time constant read from two points of that run's deck). Two causes stood out.

Magic's extraction style for sky130A puts the MIM plane after metal5 in its plane order, so it counts the met4-over-met3 overlap across the capm area, where in silicon the top plate shields met3 from met4. On one 6 um unit drawn by the kit's generator, Magic reported 3.65 fF between the plates on top of the device at the generator's default contact coverage, and 0.69 fF from a copy of the technology file with the planes in their physical order (runs made by hand: a Magic script that draws the unit with ``sky130::sky130_fd_pr__cap_mim_m3_1_draw`` and extracts it with ``extract all`` and ``ext2spice cthresh 0``, once with the kit's technology file and once with a copy whose ``planeorder`` puts cap1 between metal3 and metal4; the script is not kept in the repository). The kit's file is not ours to change, so we keep it in this list and keep met4 off the capm instead.

The rest was real wiring. We moved the met4 top-plate tracks away from the met3 bottom-plate tracks and doubled the vias in the tail path. The sizing's estimate of the top-plate parasitics and of the series wiring resistance is now fitted to the tail's time constant that the core bench reads on the schematic and on the extraction, and the extracted tail then came within 0.3% of the designed one.

That layout still coupled 0.96% of C from the bottom-plate wiring to the top-plate side beyond the overcount, where the plan allows 0.5%. Each channel between the rows ran a half's met4 top-plate track 0.89 um from its own met3 bottom-plate track, every bottom-plate stub crossed under a top-plate track, and under the array the buses of the two plates ran side by side on met3. We redrew the wiring so that the two never run together. Top plates gather on met4 in the channels between the rows, 1.75 um clear of the plates, and go down spines beside the dummy columns to met4 buses over the switch row. Bottom plates gather on met2 under the plates, which shield them from above, and leave by trunks under the dummy columns to the plate switches at the ends of the row. The coupling fell to 0.10% of C, with TOPP to BOTP from 8.56 to 5.15 fF and TOPN to BOTN from 9.19 to 5.47 fF (``signoff extract signoff/scsr_dac.toml scsr_core`` on both layouts, summed as the core bench's ``coupling_pct`` sums them).

The generator always runs its top-plate contact the length of the unit, so ``layout/scsr_core.tcl`` now draws the unit itself from the generator's layers for sky130_fd_pr__cap_mim_m3_1 at the same W and L, with a contact of three via3 cuts at the end of the capm that faces the unit's channel. Units whose channel lies below are placed upside down, and the dummies are the same cell. The gate lines of the tail switch and the reset coupled unequally to the halves because the N switches were copies of the P switches rather than mirror images. They are now mirror images, every gate line crosses both output buses, each switch ties its two rows of gate contacts on met2 rather than on a met1 bar beside its last strip, and the resets face the branch switches with their top-plate strip. The bench's coupling_pct rose because the shorter contact also lost 0.35 fF of coupling to the other half's plates, which the figure subtracts.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Column contact
     - Three cuts, mirrored switches
   * - Lone unit between the plates beside the device
     - 1.031 fF
     - 0.264 fF
   * - coupling_pct
     - 0.109%
     - 0.136%
   * - G4 to the P side
     - 1.543 fF
     - 1.404 fF
   * - G4 to the N side
     - 2.029 fF
     - 1.448 fF
   * - RST to the P side
     - 0.690 fF
     - 0.395 fF
   * - RST to the N side
     - 0.568 fF
     - 0.396 fF
   * - Largest difference between the halves for G1 to G3
     - 0.064 fF
     - 0.043 fF
   * - TOPP and TOPN in all
     - 28.90 and 30.14 fF
     - 25.02 and 26.26 fF
   * - Charge ratio over the nine points
     - 1.0095 to 1.0199
     - 1.0001 to 1.0065
   * - Area of scsr_core
     - 4997 um2
     - 4997 um2

The layouts come from ``make layout`` and pass ``signoff run signoff/scsr_dac.toml --only drc,lvs,pex``. The couplings are from ``signoff extract signoff/scsr_dac.toml scsr_core`` and then ``.venv/bin/python -m pukeko_shaper.cli couplings``, and the charge ratios from ``signoff sim signoff/scsr_dac.toml core --corner CORNER --at temp=-40,27,125`` for each of tt, ss_1v62 and ff_1v98. A switch row wider than the array now moves the bottom-plate trunks outward, and a scratch edit of the sizes with branch switches of 25, 2.9, 6.1 and 13.3 um and a 9.9 um reset passed DRC and LVS with every gate line within 0.065 fF between the halves.

Found while repairing the core
------------------------------

The switch shares bind at ss, 1.62 V, 125 °C, not at -40 °C as the plan has it. There the nfet is weaker, and the restored resistor is 35% smaller than at -40 °C. With the widths sized at -40 °C, the branch switches read up to 0.121 of their resistors, which puts about 38 ohm of wiring beside half N's tail switch against the switch table (run: ``signoff sim signoff/scsr_dac.toml core --corner ss_1v62 --at temp=-40,27,125`` on the layout before its redraw). The tool now sizes every switch at both points and counts 40 ohm of wiring with each branch switch and 15 ohm with each bottom-plate drive.

The half whose top plate falls is a poor place to read a switch. The branch switches' own charge sends 13 to 26 fC into each virtual ground every period, the same for both halves, and late in the pulse the falling half's current can be mostly that charge. Its switch ratio read 0.157 where the rising half read 0.08 at ff, 1.98 V, 125 °C (the same run at ff_1v98, with both halves measured). The bench therefore reads switches, drive and segment networks on the rising half of each period, which also sees the higher source voltage, and the two measured periods give each half its turn. For the same reason it reads each segment's network, top plate to output, rather than its starting current, which the switch charge moved by up to 25% at tt (the core bench's deck on the schematic netlist, run by hand with the tt header).

A period's charge must be read between two equal states of every gate, and with the bits 1, 1, 0, 0 the last measured period had no following reset to undo its gate edges. The bench now starts as a period of bit 1 ends, with that period's discharge levels on and the top plates held, and plays 1, 1, 0, 0, 0, so each measured period is followed by one of its own bit. The two bits still read 1.0165 and 1.0117 at tt after that change (run: ``signoff sim signoff/scsr_dac.toml core --corner tt`` on the first redrawn layout). The difference was a differential offset, because the gate lines of G4 and RST coupled 0.49 and 0.12 fF more to one half's top-plate side than to the other's. Once those lines were drawn to couple equally, the two bits read within 0.01% of each other.

The three survivors of the random fault draw on the core are planted in ``tests/faults/`` as layout patches. Half N's VREF drive at half width reads 0.070 on ``core_plate_drive``, half N's branch-2 switch at half width 0.170 on ``core_switches`` and half P's branch-3 resistor at 1.5 times its length 0.108 on ``core_segments``, each against its row's limit (run: ``signoff run signoff/scsr_dac.toml``, faults). The draw's sixth mutant removed a dummy, which no row can see and no figure of the core depends on.

Found while building the phase cell
-----------------------------------

At t_M the two halves' switches see sources of 0.40 and 0.19 V (the pulse model at nominal, for the rising and the falling top plate), so the gate voltage at which a switch starts or stops conducting differs by about 0.24 V between the halves. With gate edges of 300 ps and more, a conduction gap timed for one half is 100 to 190 ps away from the other's (run: ``signoff sim signoff/scsr_dac.toml phases --corner CORNER --schematic``). The row ``phases_gap_tm`` therefore reads the worse half and stays open. Meeting it needs either faster edges through the conduction region, which finding 12 forbids, or a rise of branch M that follows each half's own level.

The kit's res_xhigh_po body carries its voltage coefficient as an expression with a square, and ngspice stopped with a time step too small inside it in about one run in ten at a largest step of 5 ps, at points that moved with any change of the deck. Replacing the slew resistors by ideal ones made the runs pass at three step limits where the kit's resistors failed at all three (run: the ss, 1.62 V, 125 °C deck of the phases bench, edited by hand). The bench runs at a largest step of 10 ps, where none of the nine points failed in the runs of this issue.

Held-back copies made by an odd number of inverters turned branch M's pull-up on while the line was idle, which doubled the supply current and took branch M's gate to a 4 ns edge. The design file now refuses an odd count.

The ratioed latches failed to write at tt, -40 °C with keepers of 0.42 by 1 um, and hold with 0.42 by 2 um and 2 um input pfets. The phases bench caught it, reading d_hold = 0 and a gap at T/4 of -7.4 ns.

Found while building the top cell
---------------------------------

The phase cell cost the slowest point 9 dB. With the tail as the pulse model sizes it, the extracted DAC read 21.0 dB at ss_1v62, -40 °C (run: ``signoff sim signoff/scsr_dac.toml pulse --corner ss_1v62``), where the sizing report's worst point gave 31.7 dB. The pulse starts about 1.2 ns after T/4 there, and branch M conducts about 0.6 ns after the other branches stop, so the tail has more charge and less time than the model assumes. The design file now draws the tail shorter than the search's tau, and ``doc/pulse.rst`` records each attempt. The shorter tail widens branch M's switch and the bottom-plate drives, which raises the peak, the common-mode charge into the virtual grounds and the supply current.

The parasitic estimate did not carry over to the wider switches. Fitted on the first core, it put the resized tail at 0.448 ns, where the extraction read 0.488 ns, and the core bench then read 10 dB from the pulse model at tt. We fitted both coefficients again, on the schematic and on the extraction.

The supply current row is not met. The phase cell alone drew 203 to 332 µA on its extraction before the resize, and about 750 fF of drawn wiring on its logic nets switches at 100 MHz. The review estimated 30 µA for the delay line and the logic. A floorplan with short logic nets is the first step, and the wider gates that the resized tail asks for work against it.

The operating point of the whole DAC was not sound by default. The branch nodes behind open switches float, and the kit's res_xhigh_po body turns its resistance negative past about 20 V through its voltage coefficient. ngspice found a solution with one branch node at 151 V and 5.7 mA through OUTN. With VDD on at the operating point it also found a top plate at -1 V on the schematic, and two of 40 mismatch samples stopped with a time step too small. The pulse bench now takes its operating point inside the reset, with VDD on, and holds every top plate and branch node at VCM there ("The top cell and its pulse bench", section "The bench").

The clock edges at T couple into the top plates through the phase cell. At the 50% point of the fall of CK180 the differential current read -0.7 µA at ff_1v98, 125 °C, against 3 nA of tail just before the edge (run: ``signoff sim signoff/scsr_dac.toml pulse --corner ff_1v98`` with the waveform written out, on the sizes before the resize). The glitch moves with the edge and moves no charge when the edge does, so the bench reads the reset-edge current as CK180 starts to fall.

The reference capacitor's charge read 0.3 to 0.6% high when it was stepped in 0.1 ns at the pulse bench's largest step, which biased every charge ratio low by as much. It now steps over 1 ns, after the supply has risen, and reads within 0.1% of a run at a largest step of 10 ps (ss_1v62, 27 °C).
