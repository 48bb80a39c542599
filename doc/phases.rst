The phase cell
==============

``scsr_ctrl`` turns the four clock phases and the bit D into the gates of ``scsr_core``. It latches D, opens the top-plate reset and the bottom-plate precharge, steps the bottom plate, switches the branches in one after another from a delay line whose stages track the branches' RC, and drives the segment gates with slew-controlled edges. Every device is a kit nfet_01v8, pfet_01v8, res_xhigh_po_1p41 or cap_mim_m3_1, and the netlist comes from ``pukeko_shaper/templates/scsr_ctrl.spice.j2`` with the sizes that ``pukeko-shaper size`` writes into ``design/scsr_dac.sizes.json``.

How a period runs
-----------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Net
     - Logic
     - Timed by
   * - bit
     - D through a latch open while CK0 and CK270
     - closes on the fall of CK270 at T/4
   * - reset (RST, and the precharge)
     - CK0 and CK270, the discharge off, and branch M's gate below its conduction level
     - an nfet with its source at VCM reads G4, so the reset waits for branch M to stop conducting
   * - discharge
     - the reset's gate below its conduction level, and not CK0 and CK270
     - an nfet with its source at VCM reads RST
   * - held
     - bit through a latch open while the discharge is off
     - closes as the discharge starts, so a change of D at 3T/4 cannot reach the bottom plate
   * - start of the line
     - discharge and CK90 and CK0
     - falls at T/2, so the line has reset well before the next period
   * - G1 to G(M-1)
     - tap k and CK90 and CK0 and not tap M
     - fall directly on tap M or on the rise of CK180
   * - G(M)
     - (tap M and CK90) or CK180
     - rises a few inverters after the others fall, falls with CK0 through one stack of nfets

The bottom-plate drives are AND-OR gates of the reset window with the bit, for the precharge, and of the discharge with the held bit. Where the next bit differs from the present one, the discharge level of one period is the precharge level of the next, so that switch simply stays on over T.

The delay line
--------------

Each tap comes after a pair of stages. A stage is an inverter that drives a res_xhigh_po_1p41 into a 2 um MIM unit, with the next stage's inverter on that node. The first stage of a pair pulls its node down and the second pulls it up, so a shift of the inverters' switching point moves the two in opposite directions. The drives grow along the line (1.5, 2 and 2 um nfets), and the tool sizes one resistor for each pair so that each tap lands at its target, the nominal delay after the start of the discharge times the typical line speed in the design file.

The tool's model of a stage is ``R C ln(VDD / V_M)`` for a node that falls to the next inverter's switching point and ``R C ln(VDD / (VDD - V_M))`` for one that rises, where C is the MIM unit, the next inverter's gates, the tap's sense inverter and the drawn wiring. An inverter that reads a slow RC node switches ``slow_input_ps`` late, and the first tap carries a fixed offset. Both constants and the typical line speed are fitted to the phases bench at tt, 27 °C. ``tests/test_ctrl.py`` holds the model against a hand calculation, and one stage simulated with the kit's models at tt, 27 °C against ``(R + driver) C ln(VDD / V_M)`` with V_M read from the next inverter's transfer curve in the same deck (240 ps against 252 ps by hand, run: ``pytest tests/test_ctrl.py -k stage``).

The segment drivers
-------------------

Each segment gate is driven through a res_xhigh_po_1p41. The driver's nfet takes about a third of the fall's resistance, with a long channel where the gate load is small, so that the edge moves with the transistors as well as with the resistor, whose temperature coefficient runs the other way. The tool sizes the resistor for a fall of 400 ps at tt, 27 °C. It states 520 ps as the greatest edge that the shortest segment allows at ss, 1.62 V, where a switch is fully on 0.6 of an edge after its instant, and it refuses a pulse whose shortest segment at the fastest line of the spread at ss would not leave that time. The committed pulse passes with 2 ps to spare.

The bench
---------

``xschem/phases_tb.sch`` drives ``scsr_ctrl`` with ideal clock phases of 50 ps edges and loads each gate with kit nfets of the core's switch sizes, both halves, their channels at the levels they switch. The run plays the bits 1, 0, 0, 1, 1 and measures the third period, a 0 whose D changes to 1 at 3T/4, and the fourth, a 1 followed by a 1. Every period comes 5 ns early, so the first is cut to the half in which CK270 rises, and each measured period follows a whole one. At ss_1v62 and ff_1v98, -40 °C the figures matched those of the full first period to every printed digit. In the same run it measures a branch-1 resistor and a MIM unit for the RC ratio of the point, and four diode-connected nfets at 100 nA times W/L with their sources at 0 V, VCM and the rising and falling halves' top plates at t_M, for the conduction levels. signoff runs it through ``pukeko_shaper.bench phases``, which restores the res_xhigh_po coefficient in the cell and in the bench's reference resistor.

.. list-table::
   :header-rows: 1
   :widths: 22 78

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
   * - d_hold
     - 1 when the period whose D changes at 3T/4 keeps its drive levels to T
   * - idd_ua, break_ps
     - the cell's mean supply current, and the time from T/4 to the 50% rise of G1

Results at the nine points
--------------------------

The worst figures of each row are in the README, from ``signoff run signoff/scsr_dac.toml`` on the R+C extraction. The tracking and the shortest edge hold, and so does a period whose D changes at 3T/4. The gaps, the lag, the longest edge, the full-on figure and the break do not, and stand in ``signoff/pending``.

The same cell on its schematic netlist held every gap at T/4 within 1 to 31 ps and drew 106 to 188 µA (run: ``signoff sim signoff/scsr_dac.toml phases --corner CORNER --schematic`` for each corner, before the line's typical speed was refitted to the extraction). The extraction adds 17 to 39 fF of wiring to each of the shared logic nets (discharge, reset, bit, held, the taps and last_n), which roughly triples the logic's delay and doubles the supply current. The layout generator draws each net on its own channel track, and these nets feed gates spread along a 90 um stripe.

Two misses are not the wiring's. At t_M the switches of the two halves see sources of 0.40 and 0.19 V, so their conduction levels differ by about 0.24 V. With edges of 300 ps and more, the gap of one half then exceeds the other's by 100 to 190 ps, and no timing of branch M's rise holds both in a 100 ps window. And the break from the fall of CK270 to the bottom-plate step was already 220 to 420 ps on the schematic, against the 150 ps that the sizing assumes. With the break at 200 ps the search keeps M = 4 with less margin, at 250 ps it finds no pulse, at 300 and 350 ps it picks M = 3, and at 500 ps none (``sizing.choose_pulse`` with ``timing.break_ps`` set by hand). So the chain from CK270 through the reset and its replica to the bottom-plate drive has to shorten, or the core be resized for M = 3, before the top cell can meet its rows.

The crossings
-------------

We ran the phases bench on the extraction at the crossings of the specification's ranges, outside CI, on the phase cell as it stood before the tail of ``scsr_dac`` was resized (run: ``signoff sim signoff/crossings.toml phases --corner NAME``, with ``--at temp=-40,125`` for the last two).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Crossing
     - tracking
     - edges (ps)
     - full on
     - gap at t_M (ps)
     - break (ps)
     - idd (µA)
   * - ss, 1.62 V, -40 °C, res and cap high
     - 1.03 to 1.14
     - 586 to 1325
     - 1.01
     - 644
     - 1197
     - 203
   * - ff, 1.62 V, 125 °C, res and cap low
     - 1.18 to 1.28
     - 393 to 638
     - 0.89
     - -47
     - 775
     - 246
   * - ss, 1.62 V, -40 °C, res and cap low
     - 1.32 to 1.48
     - 489 to 986
     - 1.01
     - 565
     - 1197
     - 201
   * - ss, 1.62 V, 125 °C, res and cap low
     - 1.37 to 1.52
     - 411 to 779
     - 0.93
     - 192
     - 1029
     - 225
   * - ff, 1.98 V, -40 °C, res and cap high
     - 0.70 to 0.76
     - 533 to 1160
     - 0.74
     - -73
     - 591
     - 286
   * - ff, 1.98 V, 125 °C, res and cap high
     - 0.80 to 0.85
     - 456 to 805
     - 0.85
     - -155
     - 601
     - 342

The line tracks within the sizing's spread only where transistors and RC move together. With ss transistors and low RC it runs 32 to 52% slow, because the inverters' and the logic's delay, untracked and larger on the extraction, then weighs more against the shortened RC. At ff and 1.62 V it runs 18 to 28% slow for the same reason, and with ff transistors and high RC it runs 15 to 30% fast. The mend is the one that the nine points already ask for, a layout with short logic nets and a larger share of each stage's delay in its RC, so we list these cases rather than keep them as rows now.
