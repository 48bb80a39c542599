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
| 1 | 7.74 | 3.48 | 5370.4 | 186.9 | 0.4832 |
| 2 | 2.7 | 8.27 | 12754.2 | 493.6 | 0.4439 |
| 3 | 3.65 | 5.74 | 8878.7 | 347.7 | 0.416 |
| 4 | 17.68 | 1.18 | 1850.8 | 62.0 | 0.3129 |

Each half has 4 MIM units of 75.645 fF and an estimated 82.103 fF on its top plate. The tail's time constant is 0.7511 ns, and the pulse model gives 58.293 dB and a peak of 4.7539 Q/T at tt for these sizes.

The delay line of scsr_ctrl puts each tap after a pair of stages, at the nominal delay after the start of the discharge times the line's typical speed.

| tap | target (ns) | expected by the model (ns) | resistor L of its pair (um) | MIM side (um) |
|---|---|---|---|---|
| 2 | 0.5896 | 0.5898 | 7.15 | 2.0 |
| 3 | 1.0076 | 1.0079 | 5.17 | 2.0 |
| 4 | 1.304 | 1.3044 | 3.84 | 2.0 |

Each segment gate is driven through a res_xhigh_po_1p41 for a fall of 400 ps at tt; the greatest edge that the shortest segment allows at ss, 1.62 V, is 520 ps.

| gate | driver nfet W/L (um) | driver pfet W (um) | resistor L (um) |
|---|---|---|---|
| G1 | 0.42/0.17 | 2.0 | 5.34 |
| G2 | 0.42/0.48 | 2.0 | 15.5 |
| G3 | 0.42/0.35 | 2.0 | 11.54 |
| G4 | 8.0/0.15 | 16.0 | 3.35 |
