Charge of the core at tt
========================

The core bench drives ``scsr_core`` with ideal phases and reads the differential charge of one period of each bit. It divides that charge by twice the step times the capacitance of the drawn units, which it measures in the same run on one kit MIM unit of the drawn size. A ratio of 1 is a core that delivers exactly what its capacitors take from the bottom-plate step. This note splits the ratio at tt, 1.8 V, 27 °C into its parts, for the sizes that drew the tail at 0.65 of the search's tau. The present core, with the 150 fF capacitor of 4.2 um units, reads 1.0101 for bit 1 and 1.0099 for bit 0 there (``signoff run signoff/scsr_dac.toml`` on the tree of ee12d74), and the split has not been run again on it. Its coupling figure is 0.27% of C against 0.15% with the 300 fF capacitor, so the wiring's share of the charge has grown with the smaller capacitor.

How the ratio splits
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - part
     - share
     - read from
   * - pulse left at T, top-plate settling, switch charge and time step
     - -0.13%
     - the core bench on the schematic netlist, which has no wiring, charge ratio 0.9987
   * - Magic's overcount of the MIM
     - +0.35%
     - four units of 0.264 fF each over 302.6 fF, from the lone unit that ``make layout`` extracts
   * - bottom-plate wiring coupled to the top-plate side
     - +0.11%
     - ``coupling_pct`` of the core bench
   * - the rest of the wiring
     - +0.07%
     - what remains of the extracted figure
   * - the extracted core
     - 1.0040
     - the core bench on the R+C extraction

The pulse model leaves 0.02% of the charge on the capacitor at T, where the next reset dumps it. The top plates settle to within 1.3e-7 of the step by the end of the reset, so settling costs nothing at tt. The rest of the first row comes from the switches' own charge and from the bench's 5 ps time step, which read 0.07% lower than a 2 ps step on the extracted core. The two bits read the same within 0.01%, so the halves carry no differential offset.

Magic's overcount is not in silicon. Magic's extraction style for sky130A orders the MIM plane after metal5, so it counts the met4 of each top-plate contact as capacitance to the bottom plate, which the capm shields in silicon. We draw each unit's top contact as three via3 cuts at one end of the capm, where the kit's generator draws a column the length of the unit, and that took the overcount from 1.031 to 0.264 fF a unit. The drawn core therefore delivers about 0.35% less than the bench reads.

Before the repair
-----------------

With the earlier 2 um reset switch and wiring, the same bench read 1.010 at tt. That was a settling loss of about 1% against about 2% of extra coupling, of which 1.2% was Magic's overcount. At ss, 1.62 V, 125 °C the settling loss alone brought it to 0.944. The reset switch is now sized to settle the kick to 0.1% in three quarters of the reset window at that point, and the wiring keeps the two plates apart, so neither error depends on the other any more.

Runs
----

All figures come from the sizes and layout with the tail at 0.65. The extracted figures are from ``signoff run signoff/scsr_dac.toml``, the schematic figure from the log of ``signoff sim signoff/scsr_dac.toml core --corner tt --schematic`` (the bench script stops there at the coupling figure, which needs an extraction, after ngspice has written its measures), and the lone unit from ``make layout``. The step comparison ran the tt deck of a ``signoff sim`` run with its largest step at 2 ps and at 5 ps, by hand, on an earlier state of the core whose reset switch was 4.98 um wide. The figures before the repair were recorded when the repair was asked for, from the core bench's deck with each corner's header and the coefficient restored.
