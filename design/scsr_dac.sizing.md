# Sizing report of scsr_dac

Made by pukeko-shaper size (analytic first pass) from design/scsr_dac.toml; generated, do not edit.

The search chose M = 4, gamma = 0.16 and tau/T = 0.075 (ripple 0.2909). The SCR reference has tau/T = 0.10163 at tt.

| worst over the spread | value | RC | tracking |
|---|---|---|---|
| supp_db | 31.74988 | 1.5702 | 1.15 |
| charge | 0.99395 | 1.5702 | 1.15 |
| peak_ratio | 0.57022 | 1.5702 | 1.15 |

| branch | switch W (um) | resistor L (um) | branch (ohm) | switch at tt (ohm) | mean source (V) |
|---|---|---|---|---|---|
| 1 | 9.29 | 2.94 | 4550.8 | 155.7 | 0.4832 |
| 2 | 3.2 | 7.01 | 10824.7 | 416.5 | 0.4439 |
| 3 | 4.33 | 4.88 | 7544.2 | 293.1 | 0.416 |
| 4 | 45.64 | 0.62 | 994.1 | 24.0 | 0.3129 |

Each half has 4 MIM units of 75.645 fF and an estimated 151.895 fF on its top plate. The tail's time constant is 0.485 ns, and the pulse model gives 90.597 dB and a peak of 7.35 Q/T at tt for these sizes.

The drawn tail is shorter than the search's tau by the design's resize. Over the spread the pulse model gives it 48.1609 dB at worst (RC 1.5702, tracking 1.15). With branch M's resistor doubled, a tail of 0.9234 ns, it gives 26.5673 dB at worst (RC 1.5702, tracking 1.15), and with branch M open a charge of 0.5775 to 0.6946.

The delay line of scsr_ctrl puts each tap after a pair of stages, at the nominal delay after the start of the discharge times the line's typical speed.

| tap | target (ns) | expected by the model (ns) | resistor L of its pair (um) | MIM side (um) |
|---|---|---|---|---|
| 2 | 0.5896 | 0.5898 | 7.15 | 2.0 |
| 3 | 1.0076 | 1.0079 | 5.17 | 2.0 |
| 4 | 1.304 | 1.3044 | 3.84 | 2.0 |

Each segment gate is driven through a res_xhigh_po_1p41 for a fall of 400 ps at tt; the greatest edge that the shortest segment allows at ss, 1.62 V, is 520 ps.

| gate | driver nfet W/L (um) | driver pfet W (um) | resistor L (um) |
|---|---|---|---|
| G1 | 0.42/0.15 | 2.0 | 4.3 |
| G2 | 0.42/0.4 | 2.0 | 13.16 |
| G3 | 0.42/0.3 | 2.0 | 9.64 |
| G4 | 8.0/0.15 | 16.0 | 1.11 |
