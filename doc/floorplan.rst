The floorplan of the phase cell
===============================

``layout/scsr_ctrl.tcl`` draws ``scsr_ctrl`` to a fixed floorplan. Every device of ``build/netlist/scsr_ctrl.spice`` belongs to a group, found from its name as the netlist template writes it, and the groups stand in four stripes from the top edge, the one nearest the core, down. Each stripe is an nfet row, a routing channel and a pfet row, as in the placer that came before, and every stripe is centred on the widest. The script still takes every size from the netlist, so the same floorplan draws any sizing of the tool.

The plan
--------

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - stripe
     - groups, left to right
     - why there
   * - 1
     - the output stages of BREFP and BSSP, the four drives' selects, the output stages of BSSN and BREFN, mirrored
     - each wide drive and precharge switch sits under the core's pin that it drives, and the selects share the held-back clocks and the bit in a short run between them
   * - 2
     - the reset NOR, the gates of segments 1 to M-1 with their slew resistors, branch M's stack
     - under the gate lines' pins on the core's bottom edge
   * - 3
     - kick, late and later with their RC stages, the bit latch, the held bit
     - the logic that feeds the first two stripes
   * - 4
     - the delay line, its resistors and MIM units in blocks beside the inverters that drive them
     - its taps reach only stripe 2

A net that stays in one row of one stripe, such as a node inside a stack, runs on a met2 bar through that row and never enters the channel. A net in several channels climbs on a met4 spine over the rows, placed where its tracks come out shortest, and the met3 spines at the cell's edges now carry only VDD and VSS. Each output to the core runs its track to a clear spot under its pin, whose x the core's script writes into ``build/layout/scsr_core.pins``, so that the top cell's met4 line climbs straight up. The gate drives of the segments and of branch M keep fingers of at most 4 um. With 8 um fingers there the phases bench at tt, 27 °C read 74 ps of lag and 873 ps of longest edge against 61 and 816 ps (``signoff sim signoff/scsr_dac.toml phases --corner tt --at temp=27`` on the 300 fF sizes of 178f72e, once with each finger limit), and we have not traced why.

Wiring
------

On the flat extraction of ``scsr_dac`` at 3636d55 (``signoff extract signoff/scsr_dac.toml scsr_dac``), the nets that VDD charges carry 892 fF of wiring, 706 fF when each is weighted by how often it rises. The stripe placer's layout at 178f72e carried 1624 and 1307 fF. Of the phase cell's 101 inner nets, 44 carry 4 fF or less and 23 more than 8 fF, with a median of 4.2 fF. The top cell is 71 by 174 um, 12,431 um2.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - net
     - wiring (fF)
     - why it runs far
   * - late_n, later, later_n
     - 36, 36, 20
     - held-back clocks that reach all four selects in stripe 1, the reset and the held bit
   * - bit, bit_n, held, held_n
     - 31, 25, 25, 24
     - the bit reaches the four selects from stripe 3
   * - last_n
     - 30
     - tap M gates every segment's NAND and branch M's stack along stripe 2
   * - RST
     - 30
     - runs to both halves' reset switches, 20 fF of it inside the core
   * - BREFP, BREFN, BSSP, BSSN
     - 12 to 15
     - the wide drives' lines, about 8 fF of each inside the core
   * - PREFP, PREFN, PSSP, PSSN
     - 12 to 14
     - the precharge switches' lines, most of it inside the core
   * - G1 to G4
     - 13 to 15
     - the gate lines, most of it on the core's gate buses under the array

What remains comes from the drawing style more than from where the groups sit. Every transistor finger still sends a stub across a channel that the whole stripe shares, so a net that joins three groups crosses the stripe. A cut of several times would take leaf cells whose local nets never leave their row.

Supply current
--------------

``pukeko-shaper budget --extracted`` on that extraction counts 294.3 µA at tt, 1.8 V, 27 °C, against 294.5 µA that the pulse bench read there in ``signoff run signoff/scsr_dac.toml`` on the tree of ee12d74, which draws the same layout, and 354 µA at ff, 1.98 V, 125 °C against the bench's 365 µA. Its wiring group is 123 µA at tt. The paper budget of the same netlists at ff, 1.98 V, 125 °C is 218 µA without wiring and 305 µA with an allowance of 4 fF on every inner net and 15 fF on every net to the core (``pukeko-shaper budget --process ff --temp 125 --vdd 1.98 --allowance 4,15``), so the floorplan alone cannot bring the DAC under 200 µA. The logic takes 119 µA of the paper budget there, and the held-back clocks, the bit and branch M's stack most of it.

Two cheaper levers were tried on the tree of 94bd211 and left out. Counting 8 um rather than 15 um of wiring on each select's output brought the pulse bench's supply current at ff, 1.98 V, 125 °C from 365 to 356 µA, and with 6 um rather than 10 um on each drive's line as well to 344 µA, but the phases bench then read a gap at T of -23 and -5 ps at ff, 1.98 V, 125 °C, below the row that the floorplan repair met (``signoff sim signoff/scsr_dac.toml phases --corner ff_1v98 --at temp=125`` and the pulse bench at the same point, with each edit of ``design/scsr_dac.toml``).
