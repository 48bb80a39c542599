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
