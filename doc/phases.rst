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

``xschem/phases_tb.sch`` drives ``scsr_ctrl`` with ideal clock phases of 50 ps edges and loads each gate with kit nfets of the core's switch sizes, both halves, their channels at the levels they switch. The run plays the bits 1, 0, 0, 1, 1 and measures the third period, a 0 whose D changes to 1 at 3T/4, and the fourth, a 1 followed by a 1. In the same run it measures a branch-1 resistor and a MIM unit for the RC ratio of the point, and four diode-connected nfets at 100 nA times W/L with their sources at 0 V, VCM and the rising and falling halves' top plates at t_M, for the conduction levels. signoff runs it through ``pukeko_shaper.bench phases``, which restores the res_xhigh_po coefficient in the cell and in the bench's reference resistor.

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
