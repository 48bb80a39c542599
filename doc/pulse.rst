The top cell and its pulse bench
================================

``scsr_dac`` is the DAC that the specification judges: ``scsr_ctrl`` makes the gates of ``scsr_core`` from the four clock phases and the bit. Its netlist comes from ``pukeko_shaper/templates/scsr_dac.spice.j2`` and its layout from ``layout/scsr_dac.tcl``, which places both cells whole, the core standing on the phase cell, and wires the seventeen shared nets through a channel between them. The gate lines G1 to G4 climb on met4 straight from the phase cell to the core's pins, with one or two jogs where a MIM block of the delay line is in the way. No shared net couples into the core's top-plate side: the top plates, branch nodes and outputs carry the same capacitance as in the core's own extraction.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V nominal, 1.62 to 1.98 V
   * - CK0, CK90, CK180, CK270
     - input
     - four-phase clock, 100 MHz
   * - D
     - input
     - the bit, latched while CK0 and CK270
   * - VREF
     - input
     - bottom-plate reference, 0.3 V above VSS, decoupled at the pin. The rows were met with an ideal VREF, and series resistance on VREF lowers the charge at the fast corner
   * - VCM
     - input
     - top-plate reset level, 0.3 V
   * - OUTP, OUTN
     - output
     - currents into the integrator's virtual grounds at VCM

The top cell also labels the shared nets RST, BREFP, BSSP, BREFN, BSSN, PREFP, PSSP, PREFN, PSSN and G1 to G4, so that a bench can probe them on any extraction. The xschem symbol is ``xschem/scsr_dac.sym``.

The bench
---------

``xschem/pulse_tb.sch`` feeds the extracted DAC from ideal supplies, VREF, VCM, clock phases with 50 ps edges and virtual grounds. The stimuli and measures come from ``build/bench/pulse_bench.spice``, which the tool writes from the sizes. The bits are 1, 1, 0, 1, each changing at 3T/4 of the period before its own, and the bench measures the third and fourth periods, each a change of the bit. The run starts inside the third period's reset, 1 ns after its CK0 rise, from an operating point with VDD on and every clock at its level there, and it lasts 21.5 ns. The deck before started 7 ns into the first period from a quiet operating point with VDD ramping up, ran 35.5 ns, and measured only periods after a whole one, since a period right after its cut first one had read up to 1.1% more charge. Started inside the reset, the measured periods read within 0.07% of that deck's charge ratios and within 0.15 dB of its suppression below 60 dB at the nine points, and a run takes about a third less time. A period's charge is read from T/8 to T/8 of the next period, once the top plates sit on VCM at both ends. The supply current is the mean over the fourth period, a 1 after a 0, from one CK0 rise to the next. It reads 0.5 to 1.1% below the earlier deck's mean over both measured periods, since a period of bit 0 draws a little more. Each charge, the supply's included, is read from an integrator, a current-controlled source of the bench into a 1 pF capacitor, so that ngspice integrates it under its own truncation-error control. A measure's trapezoid over the stored points had read a half's charge 0.7% off at tt, 125 °C. With the integrators the bench runs at a relative tolerance of 3e-4 and a largest step of 100 ps, a third faster than the project's 1e-4 and 50 ps. Against those, on the extractions of all nine points, it moved no charge ratio by more than 0.03%, the suppression at ss_1v62 by 0.03 dB at -40 and 27 °C, and that at tt, -40 °C by 0.33 dB. Above 60 dB the suppression scatters by several dB with either tolerance, since the current at the reset edge is then a few nA. Both comparisons ran ``pukeko_shaper.bench pulse`` on the netlists and headers of the clean-clone run of 3476aed.

signoff runs the bench as a command, ``pukeko_shaper.bench pulse``, which restores the res_xhigh_po temperature coefficient in the extracted netlist before it runs ngspice, at the three corners and -40, 27 and 125 °C, and for each mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - supp_db
     - ``20 log10(2 Q / (T i_reset))``, the worse period, with Q the differential charge and i_reset the differential current as CK180 starts to fall at T. Branch M's gate falls on the rise of CK0, which the bench's ideal clocks make coincide with the fall of CK180
   * - charge_ratio
     - Q over ``2 C_corner VREF``, the period farther from 1. C_corner is measured in the same run on four kit MIM units of the drawn size, stepped by VREF
   * - charge_p, charge_n
     - each half's charge over C_corner times the step, for each period
   * - idd_ua
     - mean current from VDD over the fourth period, a 1 after a 0
   * - mc_pass
     - 1 when supp_db and charge_ratio meet the corner parameters supp_min_db and charge_tol
   * - peak_ua, peak_tq, tpeak_ns
     - the greatest differential current, glitches included, in µA and in Q/T, and its time after the period's start
   * - lag_ps, gap_t4_ps, gap_tm_ps, gap_t_ps
     - as in the phases bench, on the DAC's own gates
   * - switch_ratio
     - each branch switch's voltage over its resistor's where the switch's gate peaks, in the half whose top plate rises
   * - tail_ns
     - the tail's time constant from two points 1.5 and 0.5 ns before T, where the tail is above the floor of leakage and numerical noise

The current at the reset edge is read as CK180 starts to fall rather than at its 50% point. The clock edges at T couple into the top plates through the phase cell, and at ff_1v98, 125 °C this glitch read -0.7 µA at the 50% point against 3 nA of tail. The glitch moves with the edge, so it moves no charge when the edge does, and the jitter error is the tail current that the edge cuts off.

Two hazards of the operating point shaped the deck. The branch nodes behind open switches float at the operating point, and the kit's voltage coefficient of a res_xhigh_po body turns negative past about 20 V. ngspice found a solution with one of them at 151 V and 5.7 mA through OUTN. With VDD on at the operating point it also found a top plate at -1 V on the schematic, and on the extraction at ss_1v62, 27 °C pieces of VSS at -0.7 V and a top plate at -2 V, with node sets on every top plate and branch node. So the operating point holds each of them at VCM by ``.ic``, where the reset holds them as the run starts, and lets go when the run begins. All 40 mismatch samples ran with it and met both limits, at 53.9 to 59.4 dB and charge ratios of 0.9931 to 1.0029 (``signoff sim signoff/scsr_dac.toml pulse --corner tt --at vdd=1.62 --samples 40`` on 29a9df5). The bench script finds the branch nodes of an extraction by what they connect to, the far end of each resistor on OUTP or OUTN, so that an extraction of a layout fault, which loses the schematic's inner names, still gets them. Such a run holds no top plate and prints no switch figures.

We check the figures at ss_1v62, -40 °C on the schematic netlists (``pytest tests/test_pulse_bench.py -k second_run``), where the suppression lies nearest its row. The charge ratio must agree with the core bench's, with ideal phases, within 0.01, and each period's suppression within 1 dB with a hand calculation that carries the tail's two points to the start of the fall of CK180. On the sizes of 94bd211 they read 1.0000 against 0.9999, and 56.92 and 57.02 dB against 56.91 and 56.90 dB. The check used to run at tt, 27 °C, where the schematic reads 96 to 99 dB and the reset edge's current is about a nanoamp. There the bench's tolerance of 3e-4 moved the bench and the hand figure 3 dB apart, in the first CI run with it.

The resized tail
----------------

The phase cell's first version started the pulse about 1.2 ns after T/4 at ss_1v62, -40 °C and opened branch M about 0.6 ns after the others closed, so the tail had to be drawn at 0.65 of the search's tau. The phase cell now times every edge from a clock edge (``doc/phases.rst``), and we drew the tail back towards the search's tau in steps, each run on the extraction with ``signoff sim signoff/scsr_dac.toml pulse --corner ss_1v62``. The tool sizes branch M's switch and the bottom-plate drives to the same shares of whatever tail is drawn.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - tail_scale
     - design
     - at ss_1v62, -40 °C
   * - 1.0
     - 300 fF, the stripe placer's phase cell, the line started from a window of CK0 and CK270
     - 25.5 dB
   * - 0.8
     - the same
     - 30.1 dB
   * - 0.9
     - the line started from one NOR of CK180 and CK270
     - 28.1 dB
   * - 0.85
     - the same, and the last held-back inverter before branch M's pull-up tapered from its pfet
     - 30.1 dB
   * - 0.8
     - the same, with the line recentred
     - 32.0 dB
   * - 0.75
     - 150 fF, small precharge switches, the floorplanned phase cell, the parasitics refitted
     - 29.2 dB
   * - 0.7
     - the same (committed)
     - 32.0 dB
   * - 0.68
     - the same
     - 31.9 dB

The first five rows are the 300 fF design. Its parasitics, fitted to 6 um units, overstated the 150 fF core's top plate, whose drawn tail read 0.529 ns where the tool sized 0.601 ns at 0.8, so that design's 0.8 drew what 0.7 draws with the refit (``design/scsr_dac.toml``). The 0.7 run above used the edge fit before the last one, and the nine-point run of the committed design reads 31.3 dB there, 1.3 dB of margin, where the pulse model gives the drawn tail 43.8 dB (``design/scsr_dac.sizing.md``). The model takes the break at T/4 as 150 ps and no gap at t_M. On the extraction at ss_1v62, -40 °C the break reads 256 ps and the rising half's gap at t_M 805 ps in the phases bench.

Results at the nine points
--------------------------

The pulse bench's figures at each point, from ``signoff run signoff/scsr_dac.toml`` on the tree of ee12d74. The suppression and the charge are the worse of the two measured periods, the halves' charges those of the period of bit 0, and the gap at t_M the lesser of the two halves'.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 13 9 16 9 9

   * - Point
     - supp (dB)
     - charge
     - halves P, N
     - idd (µA)
     - peak (Q/T)
     - tail (ns)
     - gap t_M (ps)
   * - tt, -40 °C
     - 55.2
     - 1.0079
     - 1.07, 0.94
     - 283
     - 5.15 at 2.73 ns
     - 0.607
     - 227
   * - tt, 27 °C
     - 66.7
     - 1.0078
     - 1.08, 0.94
     - 295
     - 5.80 at 2.74 ns
     - 0.535
     - 200
   * - tt, 125 °C
     - 80.0
     - 1.0069
     - 1.09, 0.93
     - 310
     - 6.83 at 2.75 ns
     - 0.582
     - 21
   * - ss, 1.62 V, -40 °C
     - 31.3
     - 1.0037
     - 1.04, 0.97
     - 251
     - 3.83 at 2.83 ns
     - 0.798
     - 526
   * - ss, 1.62 V, 27 °C
     - 40.5
     - 1.0058
     - 1.04, 0.97
     - 261
     - 4.28 at 2.84 ns
     - 0.691
     - 270
   * - ss, 1.62 V, 125 °C
     - 58.8
     - 1.0063
     - 1.04, 0.97
     - 269
     - 5.16 at 2.84 ns
     - 0.546
     - 93
   * - ff, 1.98 V, -40 °C
     - 73.2
     - 1.0073
     - 1.12, 0.89
     - 321
     - 7.13 at 2.69 ns
     - 0.496
     - 95
   * - ff, 1.98 V, 27 °C
     - 70.9
     - 1.0073
     - 1.12, 0.89
     - 333
     - 7.82 at 2.70 ns
     - 0.459
     - 21
   * - ff, 1.98 V, 125 °C
     - 76.1
     - 1.0052
     - 1.12, 0.89
     - 365
     - 8.94 at 2.71 ns
     - not read
     - -95

The 40 mismatch samples at tt, 1.62 V, 27 °C read 57.0 to 62.8 dB and charge ratios of 1.0070 to 1.0106, and all of them pass. At ff, 1.98 V, 125 °C and in sample 5 KLU refused the first time step from the operating point, and the bench ran the deck again on ngspice's own solver, which keeps the first run's log beside the second. The tail at ff, 1.98 V, 125 °C falls under the floor of the measure before its second point, so the bench prints no time constant there. In the falling half the conduction of branch M overlaps that of the others at t_M by up to 95 ps at ff, 1.98 V, 125 °C, where the phases bench reads 40 ps. We have not traced the difference yet.

The halves' charges differ by a common-mode charge of 2 to 5 fC a period, which the switches and the drives send into both virtual grounds and the next release's integrator must absorb. The peak sits at 3.83 to 8.94 Q/T, 2.7 to 2.8 ns into the period at every point, where the bottom plates step and branch 1 alone carries the current. The peak row is judged against ``scr_dac`` when that cell exists.

Supply current
--------------

The supply current misses its row at every point, from 251 µA at ss_1v62, -40 °C to 365 µA at ff_1v98, 125 °C, against 200 µA. Before the floorplan repair it read 392 to 568 µA. ``pukeko-shaper budget`` counts the charge that VDD spends each period on each group of the phase cell's nets and on the core's gates, from the netlists and, given an extraction, its wiring. At tt, 27 °C on the extraction of the committed layout it splits the current like this.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Group
     - µA
     - before the repair
   * - core switch gates
     - 20.2
     - 54.1
   * - their drivers
     - 26.0
     - 56.8
   * - delay line and slew resistors
     - 35.4
     - 38.6
   * - logic
     - 90.0
     - 118.6
   * - wiring
     - 122.7
     - 220.7
   * - total
     - 294.3
     - 488.8

The pulse bench reads 294.5 µA at the same point in the run of ee12d74, so the budget and the bench agree within 0.1%. Before the repair the budget lay 4.4% above the bench. The capacitor at half its size halved the switch gates and their drivers, the precharge on small switches took one wide gate a half out of each period, and the floorplan cut the wiring by 45%. What is left is mostly the logic and its wiring, which ``doc/floorplan.rst`` splits by net.

Planted faults
--------------

Both resistor faults of the plan are planted as patches in ``tests/faults/`` and run by signoff on every ``.ci/run``. The tool's pulse model gives its figures for each first, in the sizing report, over the spread with the drawn tail.

.. list-table::
   :header-rows: 1
   :widths: 28 18 27 27

   * - Fault
     - Row
     - Pulse model, worst
     - Extracted DAC, nine points
   * - Branch M's resistor doubled, a patch to the sizes with the netlist and layout rebuilt
     - suppression
     - 24.4 dB at RC 1.59, line 15% slow
     - 18.3 dB at ss_1v62, -40 °C, and 2 of 9 points under 30 dB
   * - Branch M opened between its switch and its resistor in both halves, a patch to ``layout/scsr_core.tcl``
     - charge
     - 0.57 to 0.69
     - 0.64 to 0.81, all nine points outside

The doubled resistor reads 6.1 dB under the model at the slowest point, since the phase cell's break and gap at t_M leave the tail more charge and less time than the model assumes, the cause for which the tail is still drawn short. With branch M open, the charge spreads a little wider than the model's, from 0.64 at ss_1v62, -40 °C to 0.81 at the fast points. The three layout faults of the core stay caught by their rows at the nine points: half N's VREF drive at half width reads 0.066 on ``core_plate_drive``, half N's branch-2 switch at half width 0.188 on ``core_switches`` and half P's long branch-3 resistor 0.107 on ``core_segments``. The long first resistor of the delay line reads 1.287 on ``phases_tracking_max`` at ss_1v62, -40 °C, 5 of 9 points over 1.15. The figures of this section are from the faults of the same run.
