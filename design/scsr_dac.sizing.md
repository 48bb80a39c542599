# Sizing report of scsr_dac

Made by pukeko-shaper size (analytic first pass) from design/scsr_dac.toml; generated, do not edit.

The search chose M = 4, gamma = 0.17 and tau/T = 0.075 (ripple 0.2993). The SCR reference has tau/T = 0.10428 at tt.

| worst over the spread | value | RC | tracking |
|---|---|---|---|
| supp_db | 31.98376 | 1.5702 | 1.15 |
| charge | 0.99411 | 1.5702 | 1.15 |
| peak_ratio | 0.5694 | 1.5702 | 1.15 |

| branch | switch W (um) | resistor L (um) | branch (ohm) | switch at tt (ohm) | mean source (V) |
|---|---|---|---|---|---|
| 1 | 4.71 | 3.71 | 5836.9 | 306.1 | 0.4814 |
| 2 | 1.65 | 8.36 | 13197.7 | 803.7 | 0.441 |
| 3 | 2.16 | 5.67 | 9013.2 | 584.3 | 0.4127 |
| 4 | 7.7 | 1.17 | 1914.3 | 142.3 | 0.3123 |

Each half has 4 MIM units of 75.645 fF and an estimated 62.101 fF on its top plate. The tail's time constant is 0.7518 ns, and the pulse model gives 59.128 dB and a peak of 4.5869 Q/T at tt for these sizes.
