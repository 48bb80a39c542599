The top cell and its pulse bench
================================

``scsr_dac`` is the DAC that the specification judges: ``scsr_ctrl`` makes the gates of ``scsr_core`` from the four clock phases and the bit. Its netlist comes from ``pukeko_shaper/templates/scsr_dac.spice.j2`` and its layout from ``layout/scsr_dac.tcl``, which places both cells whole, the core standing on the phase cell, and wires the thirteen shared nets through a channel between them. The gate lines G1 to G4 climb on met4 straight from the phase cell to the core's pins, with one or two jogs where a MIM block of the delay line is in the way. No shared net couples into the core's top-plate side: the top plates, branch nodes and outputs carry the same capacitance as in the core's own extraction.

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
     - bottom-plate reference, 0.3 V above VSS
   * - VCM
     - input
     - top-plate reset level, 0.3 V
   * - OUTP, OUTN
     - output
     - currents into the integrator's virtual grounds at VCM

The top cell also labels the shared nets RST, BREFP, BSSP, BREFN, BSSN and G1 to G4, so that a bench can probe them on any extraction. The xschem symbol is ``xschem/scsr_dac.sym``.

The bench
---------

``xschem/pulse_tb.sch`` feeds the extracted DAC from ideal supplies, VREF, VCM, clock phases with 50 ps edges and virtual grounds. The stimuli and measures come from ``build/bench/pulse_bench.spice``, which the tool writes from the sizes. VDD rises over the first 0.5 ns, and the clock starts low, as in the phases bench, with every period 7 ns early, so the run opens on the last 3 ns of a period in which CK270 rises. The bits are 1, 1, 0, 1, each changing at 3T/4 of the period before its own. The second period is the first whole one, and the bench measures the third and fourth, each a change of the bit after a whole period. A period right after the cut one read up to 1.1% more charge than the same period after a whole one, which is why that period is not measured. A period's charge is read from T/8 to T/8 of the next period, once the top plates sit on VCM at both ends. The largest step is 50 ps, which moved the charge ratio by 0.2% and the suppression by 0.1 dB against 25 ps at ss_1v62, 27 °C.

signoff runs the bench as a command, ``pukeko_shaper.bench pulse``, which restores the res_xhigh_po temperature coefficient in the extracted netlist before it runs ngspice, at the three corners and -40, 27 and 125 °C, and for each mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - supp_db
     - ``20 log10(2 Q / (T i_reset))``, the worse period, with Q the differential charge and i_reset the differential current as CK180 starts to fall at T
   * - charge_ratio
     - Q over ``2 C_corner VREF``, the period farther from 1. C_corner is measured in the same run on four kit MIM units of the drawn size, stepped by VREF
   * - charge_p, charge_n
     - each half's charge over C_corner times the step, for each period
   * - idd_ua
     - mean current from VDD over the two measured periods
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

Two hazards of the operating point shaped the deck. The branch nodes behind open switches float at the operating point, and the kit's voltage coefficient of a res_xhigh_po body turns negative past about 20 V. ngspice found a solution with one of them at 151 V and 5.7 mA through OUTN, so every branch node starts at VCM by ``.nodeset``. With VDD on at the operating point it also found a top plate at -1 V on the schematic, and two of 40 mismatch samples stopped with a time step too small, so VDD now ramps up. The bench script finds the branch nodes of an extraction by what they connect to, the far end of each resistor on OUTP or OUTN, so that an extraction of a layout fault, which loses the schematic's inner names, still gets its node sets. Such a run prints no switch figures.

We checked the figures at tt, 27 °C on the schematic netlists (``pytest tests/test_pulse_bench.py -k second_run``). The charge ratio agrees with the core bench's, with ideal phases, within 0.01, and each period's suppression agrees within 1 dB with a hand calculation that carries the tail's two points to the start of the fall of CK180.

The resized tail
----------------

With the tail as the pulse model sizes it, the extracted DAC read 21.0 dB at ss_1v62, -40 °C. The phase cell starts the pulse about 1.2 ns after T/4 there and opens branch M about 0.6 ns after the others close, so more charge is left for the tail and the tail has less time than the model gives it. The design file therefore draws the tail shorter than the search's tau, by ``resize.tail_scale``, and the tool sizes branch M's switch and the bottom-plate drives to the same shares of the shorter resistor. Each attempt was run on the extraction at ss_1v62 with ``signoff sim signoff/scsr_dac.toml pulse --corner ss_1v62``.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 48

   * - tail_scale
     - tail at tt, 27 °C (ns)
     - at ss_1v62, -40 °C
     - note
   * - 1.0
     - 0.756
     - 21.0 dB
     - current read at the 50% point of the fall of CK180
   * - 0.68
     - 0.547
     - 29.9 dB
     -
   * - 0.60
     - 0.496
     - 33.9 dB
     - the tool expected 0.448 ns, and the core bench then read 10 dB from the pulse model at tt
   * - 0.65
     - 0.490
     - 34.7 dB
     - parasitics fitted again to the wider switches, so the tool expects 0.485 ns

The tail's time constants are the pulse bench's ``tail_ns`` at tt, 27 °C, except the first, which is the core bench's from the previous sign-off run. A shorter tail raises the peak, and the pulse model now puts the typical peak at 0.75 of the SCR's. The peak row waits for ``scr_dac``.

Results at the nine points
--------------------------

The pulse bench's figures at each point, from ``signoff run signoff/scsr_dac.toml`` in ``.ci/run`` on a clean clone. The suppression and the charge are the worse of the two measured periods, the halves' charges those of the period of bit 0, and the gap at t_M the worse half's.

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
     - 0.9947
     - 1.50, 0.50
     - 289
     - 5.87 at 3.46 ns
     - 0.554
     - 251
   * - tt, 27 °C
     - 64.8
     - 0.9933
     - 1.50, 0.50
     - 304
     - 6.53 at 3.46 ns
     - 0.496
     - 191
   * - tt, 125 °C
     - 82.7
     - 0.9940
     - 1.49, 0.51
     - 320
     - 7.54 at 3.45 ns
     - 0.414
     - -87
   * - ss, 1.62 V, -40 °C
     - 34.7
     - 0.9984
     - 1.36, 0.63
     - 246
     - 5.05 at 6.39 ns
     - 0.710
     - 587
   * - ss, 1.62 V, 27 °C
     - 42.2
     - 0.9993
     - 1.37, 0.63
     - 251
     - 4.92 at 6.28 ns
     - 0.626
     - 473
   * - ss, 1.62 V, 125 °C
     - 58.9
     - 1.0012
     - 1.38, 0.63
     - 267
     - 5.66 at 3.77 ns
     - 0.488
     - 328
   * - ff, 1.98 V, -40 °C
     - 80.4
     - 0.9968
     - 1.65, 0.35
     - 337
     - 8.12 at 3.22 ns
     - 0.453
     - -48
   * - ff, 1.98 V, 27 °C
     - 85.6
     - 0.9959
     - 1.64, 0.36
     - 351
     - 8.70 at 3.22 ns
     - 0.442
     - -97
   * - ff, 1.98 V, 125 °C
     - 87.6
     - 0.9943
     - 1.62, 0.38
     - 386
     - 9.90 at 3.25 ns
     - 0.474
     - -182

The 40 mismatch samples at tt, 1.62 V, 27 °C read 52.3 to 63.6 dB and charge ratios of 0.9942 to 1.0049, and all of them pass. The slowest point holds 4.7 dB of margin. Every point that meets the suppression row by less than 20 dB is one with slow RC, where the tail starts late.

The supply current misses at every point. The phase cell draws most of it, through about 750 fF of drawn wiring on its logic nets that switches at 100 MHz, and through the gates of branch M's switch and the bottom-plate drives, which the resized tail made wider. The halves' charges differ by a common-mode charge of 35 to 67 fC a period, which the switches and the drives send into both virtual grounds and the next release's integrator must absorb. The peak sits at 4.9 to 9.9 Q/T, 3.2 to 3.8 ns into the period at tt, at ff and at ss, 125 °C, and 6.3 to 6.4 ns in at ss, -40 and 27 °C, where branch M's tail starts late. The peak row is judged against ``scr_dac`` when that cell exists.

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
   * - Branch M's resistor doubled, 1.27 um for 0.62 um, a patch to the sizes with the netlist and layout rebuilt
     - suppression
     - 26.6 dB at RC 1.57, line 15% slow
     - 18.2 dB at ss_1v62, -40 °C, and 3 of 9 points under 30 dB
   * - Branch M opened between its switch and its resistor in both halves, a patch to ``layout/scsr_core.tcl``
     - charge
     - 0.58 to 0.69
     - 0.49 to 0.83, all nine points outside

The doubled resistor reads 8 dB under the model at the slowest point, since the phase cell's late start and gap at t_M leave the tail more charge and less time than the model assumes, the cause for which the tail was resized. With branch M open, the charge spreads wider than the model's, from 0.49 at ss_1v62, -40 °C, where the pulse starts late, to 0.83 at the fast points. The three layout faults of the core stay caught by their rows, but one of them narrowly. Half N's VREF drive at half width read 0.05008 on ``core_plate_drive`` against the row's 0.05, since the resized tail made that drive wider and its clean share smaller.
