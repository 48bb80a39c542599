The phase cell
==============

``scsr_ctrl`` turns the four clock phases and the bit D into the gates of ``scsr_core``. It latches D, opens the top-plate reset and the bottom-plate precharge, steps the bottom plate, switches the branches in one after another from a delay line whose stages track the branches' RC, and drives the segment gates with slew-controlled edges. Every device is a kit nfet_01v8, pfet_01v8, res_xhigh_po_1p41 or cap_mim_m3_1, and the netlist comes from ``pukeko_shaper/templates/scsr_ctrl.spice.j2`` with the sizes that ``pukeko-shaper size`` writes into ``design/scsr_dac.sizes.json``.

Every critical edge comes from a clock edge through a short path. The first version of the cell made the break at T/4 from a chain that waited for replicas of the switches to stop conducting, and it read 615 to 1248 ps on the extraction against the 150 ps that the sizing assumes. That is the design review's finding 19.

How a period runs
-----------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Net
     - Logic
     - Timed by
   * - bit
     - D through a latch open while CK0 and CK270
     - closes on the fall of CK270 at T/4
   * - late, later
     - CK0 through one RC stage and inverters
     - the rise of CK0 at T, held back past branch M's conduction
   * - RST
     - not CK90 and later, one NOR
     - stops one gate after the rise of CK90, starts after the discharge drives stop
   * - precharge switches PREFP, PSSP, PREFN, PSSN
     - later and CK270 and the bit, a NAND and an inverter
     - stop two gates after the fall of CK270
   * - discharge select
     - CK90 or not late, and the held bit
     - starts one gate after the rise of CK90, stops once late has risen
   * - wide drives BREFP, BSSP, BREFN, BSSN
     - the discharge select through an inverter
     - one gate after the select
   * - held
     - bit through a latch open from late to T/4
     - closes as the discharge select opens, so a change of D at 3T/4 cannot reach the bottom plate
   * - G1
     - kick and CK0 and not tap M
     - rises inside the reset window, once the bottom plates' kick has settled
   * - G2 to G(M-1)
     - tap k and CK90 and CK0 and not tap M
     - fall directly on tap M or on the fall of CK0
   * - G(M)
     - (tap M and CK90) or CK180
     - rises a few inverters after the others fall, falls with CK0 through one stack of nfets

At T/4 three things happen in order, each one gate later than the one before. The reset stops, one NOR after the rise of CK90. The precharge switch stops, one NAND and one inverter after the fall of CK270. The discharge drive starts one select and one drive pfet after the rise of CK90, and the select's nfets are sized weaker than the precharge path for a designed delay. Branch 1 already conducts by then. It carries no current while the reset holds the top plate at VCM, so its slow edge costs the pulse nothing, and the break b is the later of the discharge drive's conduction and branch 1's.

At T branch M falls on the rise of CK0 through one stack. The discharge drive holds the bottom plate until late has risen, past branch M's conduction, and only then do the reset and the precharge start from later. A drive that lets go while branch M still conducts kicks the floating bottom plate with its channel charge into the virtual ground, and on the schematic at tt that cost 2% of the charge.

Each bottom plate precharges through small switches in the core, PREF to VREF and PSS to VSS, and its wide drives BREF and BSS serve the discharge alone. Each half therefore raises one wide gate and one small one a period, whatever the bit, where the NAND drives before raised two wide gates. The precharge switches and the reset share the settling of the top plate's kick in the reset window, half each, which the tool found to toggle the least gate for the two together. That makes them 5.4 and 3.7 um and the reset 5.4 um, against wide drives of 24 and 17 um. A wide drive is an inverter of its discharge select, its pfet tapered from the switch gate and its nfet half that, since it lets go only after T. A precharge switch's inverter stops it at T/4 through an nfet of the same taper, and its pfet, which only starts the precharge after T, takes half of that. On the schematic at ss, 1.62 V, -40 °C the split cut the cell's supply current in the phases bench from 186 to 124 µA together with the 150 fF capacitor, the break from 147 to 106 ps and the gap at T from 301 to 58 ps (``signoff sim signoff/scsr_dac.toml phases --corner ss_1v62 --at temp=-40 --schematic`` on 178f72e and on 71655af).

The delay line
--------------

Each tap comes after a pair of stages. A stage is an inverter that drives a res_xhigh_po_1p41 into a 2 um MIM unit, with the next stage's inverter on that node. The first stage of a pair pulls its node down and the second pulls it up, so a shift of the inverters' switching point moves the two in opposite directions. The drives grow along the line (1.5, 2 and 2 um nfets), and the tool sizes one resistor for each pair so that each tap lands at its target, the nominal delay after the start of the discharge times the typical line speed in the design file. The line starts from one NOR of CK180 and CK270, on the fall of CK270 at T/4, and CK270 keeps it from starting again at T, where CK180 falls. An earlier version also waited for a discharge window made from CK0 and CK270, whose 25 fF of drawn wiring on a small inverter started the line 611 ps after T/4 at tt, 27 °C on the extraction, some 370 ps behind the discharge drives (``signoff sim signoff/scsr_dac.toml phases --corner tt`` on that version).

The tool's model of a stage is ``R C ln(VDD / V_M)`` for a node that falls to the next inverter's switching point and ``R C ln(VDD / (VDD - V_M))`` for one that rises, where C is the MIM unit, the next inverter's gates, the tap's sense inverter and the drawn wiring. An inverter that reads a slow RC node switches ``slow_input_ps`` late, and the first tap carries a fixed offset. Both constants and the typical line speed are fitted to the phases bench at tt, 27 °C. ``tests/test_ctrl.py`` holds the model against a hand calculation, and one stage simulated with the kit's models at tt, 27 °C against ``(R + driver) C ln(VDD / V_M)`` with V_M read from the next inverter's transfer curve in the same deck (run: ``pytest tests/test_ctrl.py -k stage``). The two held-back clock edges, late and kick, are one such stage each, sized by the tool for a target at tt with a fixed part for the gates around them.

The segment drivers
-------------------

Each segment gate is driven through a res_xhigh_po_1p41. The driver's nfet takes about a third of the fall's resistance, with a long channel where the gate load is small, so that the edge moves with the transistors as well as with the resistor, whose temperature coefficient runs the other way. The tool sizes the resistor for a fall of 420 ps at tt, 27 °C, with 1.4 fF per um of switch gate. That figure is fitted to the floorplanned cell, where the 0.95 fF per um of the first pass left G1's fall at 596 ps and the longest edge at 1532 ps. Branch M's gate takes its own target of 590 ps, which keeps its drive as it was, since its fall sets the shortest edge at ff, 1.98 V, 125 °C. It states 520 ps as the greatest edge that the shortest segment allows at ss, 1.62 V, where a switch is fully on 0.6 of an edge after its instant, and it refuses a pulse whose shortest segment at the fastest line of the spread at ss would not leave that time. Branch M's gate falls through two nfets in series, each as wide as its load and wiring over ``last_taper``.

The bench
---------

``xschem/phases_tb.sch`` drives ``scsr_ctrl`` with ideal clock phases of 50 ps edges and loads each gate with kit nfets of the core's switch sizes, both halves, their channels at the levels they switch. VDD rises over the first 0.5 ns. A gate's fall is timed from its last 90% crossing before an eighth of a period past T, since the fall of CK0 at T/2 couples through the stack into branch M's gate a dip of a few mV below 90% at ff, 1.98 V. The run plays the bits 1, 0, 0, 1, 1 and measures the third period, a 0 whose D changes to 1 at 3T/4, and the fourth, a 1 followed by a 1. Every period comes 5 ns early, so the first is cut to the half in which CK270 rises, and each measured period follows a whole one. In the same run it measures a branch-1 resistor and a MIM unit for the RC ratio of the point, and four diode-connected nfets at 100 nA times W/L with their sources at 0 V, VCM and the rising and falling halves' top plates at t_M, for the conduction levels. signoff runs it through ``pukeko_shaper.bench phases``, which restores the res_xhigh_po coefficient in the cell and in the bench's reference resistor.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - tracking_min, tracking_max
     - each tap's delay after the line's start over its nominal delay times the RC ratio of the point
   * - edge_min_ps, edge_max_ps
     - the 10 to 90% edges of the segment gates, rises and falls
   * - full_on
     - the least peak of a segment gate within its segment, over VDD
   * - lag_ps
     - from the 50% fall of CK180 to the 90% point of branch M's falling gate
   * - gap_t4_ps, gap_tm_ps, gap_t_ps
     - conduction gaps, each gate against its switch's source plus the threshold, the one farthest from 50 ps
   * - gap_tm_rising_ps, gap_tm_falling_ps, gap_tm_min_ps
     - the gap at t_M in each half, and the least of both
   * - break_ps
     - from the fall of CK270 to the last of the discharge drives and branch 1 to conduct
   * - branch1_ns
     - from the rise of CK0 to branch 1's conduction, inside the reset window
   * - d_hold
     - 1 when the period whose D changes at 3T/4 keeps its drive levels to T
   * - idd_ua
     - the cell's mean supply current

ngspice with KLU sometimes takes a node far enough in the first Newton steps of the operating point that the kit's voltage coefficient of a res_xhigh_po body overflows, and then finds the operating point another way. The bench script drops such an overflow only when the log goes on to the initial transient solution, and every other error still fails the run.

Results on the extraction
-------------------------

These are the figures of the phases bench over the nine points on the R+C extraction of the committed layout, from ``signoff run signoff/scsr_dac.toml`` on the tree of ee12d74. The rows are the project's own. Those not met stand in ``signoff/pending`` with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 22 16 24 16 12 10

   * - Row
     - Worst
     - At
     - Best
     - Limit
     - State
   * - phases_tracking_min
     - 0.882
     - ff, 1.98 V, -40 °C
     - 1.031
     - 0.85
     - met
   * - phases_tracking_max
     - 1.113
     - ss, 1.62 V, 125 °C
     - 0.951
     - 1.15
     - met
   * - phases_edge_min
     - 345 ps
     - ff, 1.98 V, 125 °C
     - 561 ps
     - 300 ps
     - met
   * - phases_edge_max
     - 1208 ps
     - ss, 1.62 V, -40 °C
     - 717 ps
     - 520 ps
     - pending
   * - phases_full_on
     - 0.80
     - ff, 1.98 V, -40 °C
     - 0.92
     - 0.9
     - pending
   * - phases_lag
     - 70 ps
     - ss, 1.62 V, -40 °C
     - 44 ps
     - 50 ps
     - pending
   * - phases_gap_t4
     - 21 ps
     - ff, 1.98 V, -40 °C
     - 71 ps at ss, 1.62 V, 125 °C
     - 0 to 100 ps
     - met
   * - phases_gap_tm_min
     - -40 ps
     - ff, 1.98 V, 125 °C
     - 335 ps
     - 0 ps
     - pending
   * - phases_gap_tm
     - 805 ps
     - ss, 1.62 V, -40 °C
     - -40 ps at ff, 1.98 V, 125 °C
     - 0 to 100 ps
     - out of reach
   * - phases_gap_t
     - 88 ps
     - ss, 1.62 V, -40 °C
     - 13 ps at ff, 1.98 V, 125 °C
     - 0 to 100 ps
     - met
   * - phases_break
     - 256 ps
     - ss, 1.62 V, -40 °C
     - 140 ps
     - 150 ps
     - pending
   * - phases_d_hold
     - 1
     - every point
     - 1
     - 1
     - met

Branch 1 conducts 0.90 to 1.98 ns after the rise of CK0, always before T/4, so the discharge drives set the break at every point. The cell draws 228 to 334 µA from VDD in this bench, least at ss, 1.62 V, -40 °C. Against the clean-clone run of 29a9df5, before the floorplan repair, the gap at T is now met, and the break, the lag, the gap at T/4 and the overlap at t_M are better. The longest edge is worse, 1208 against 923 ps, since the 150 fF capacitor's smaller switches leave small gates whose long-channel drivers take more of the edges' spread, and the least peak moved from 0.78 to 0.80.

The gap at T
------------

Branch M's gate falls with an edge of at least 300 ps, and its switch stops conducting when the gate passes VCM plus the threshold, 55 to 67% of VDD over the nine points. At ss, 1.62 V that happens early in the fall and at ff, 1.98 V late, so the moment moves little, while any designed delay, of gates or of an RC stage, runs about 2.5 times longer at ss, -40 °C than at ff. A reset that starts after branch M at ff would therefore start several hundred ps after it at ss, and the gap read up to 786 ps at ss, 1.62 V, -40 °C while the wide NAND drives made the precharge. With the precharge on small switches, one NAND and one inverter after later, and the floorplan's shorter held-back clocks, the gap lies inside its window at all nine points. It read 58 ps on the schematic at ss, 1.62 V, -40 °C with the split alone, so most of the change comes from the split, but we have not separated the two on the extraction.
