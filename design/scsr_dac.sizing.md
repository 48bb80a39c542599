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
| 1 | 8.74 | 3.11 | 4809.1 | 165.5 | 0.4832 |
| 2 | 3.03 | 7.41 | 11429.2 | 439.9 | 0.4439 |
| 3 | 4.09 | 5.15 | 7960.4 | 310.3 | 0.416 |
| 4 | 28.83 | 0.83 | 1309.9 | 38.0 | 0.3129 |

Each half has 4 MIM units of 75.645 fF and an estimated 127.221 fF on its top plate. The tail's time constant is 0.6012 ns, and the pulse model gives 72.767 dB and a peak of 5.9296 Q/T at tt for these sizes.

Over the spread the pulse model gives the drawn tail 38.9909 dB at worst (RC 1.5702, tracking 1.15). With branch M's resistor doubled, a tail of 1.1491 ns, it gives 22.468 dB at worst (RC 1.5702, tracking 1.15), and with branch M open a charge of 0.5775 to 0.6946.

The delay line of scsr_ctrl puts each tap after a pair of stages, at the nominal delay after the start of the discharge times the line's typical speed.

| tap | target (ns) | expected by the model (ns) | resistor L of its pair (um) | MIM side (um) |
|---|---|---|---|---|
| 2 | 0.5881 | 0.5881 | 6.48 | 2.0 |
| 3 | 1.0051 | 1.005 | 5.15 | 2.0 |
| 4 | 1.3008 | 1.3004 | 3.82 | 2.0 |

Each segment gate is driven through a res_xhigh_po_1p41 for a fall of 400 ps at tt; the greatest edge that the shortest segment allows at ss, 1.62 V, is 520 ps.

| gate | driver nfet W/L (um) | driver pfet W (um) | resistor L (um) |
|---|---|---|---|
| G1 | 0.42/0.15 | 2.0 | 4.73 |
| G2 | 0.42/0.42 | 2.0 | 13.94 |
| G3 | 0.42/0.31 | 2.0 | 10.34 |
| G4 | 22.56/0.15 | 11.28 | 2.12 |

The reset and the bottom-plate drives are tapered from the switch gates that they drive. Branch M's gate falls through two nfets in series as wide as its driver nfet above.

| stage | nfet W (um) | pfet W (um) |
|---|---|---|
| reset NOR | 2.04 | 6.12 |
| VREF drive NAND | 13.2 | 13.2, precharge 6.6 |
| VSS drive NAND | 9.74 | 9.74, precharge 4.87 |
| precharge select | 5.8 | 11.6 |
| discharge select | 4.6 | 9.2 |
| last held-back inverter of 2 | 0.94 | 1.88 |

The reset and the precharge wait for CK0 through one RC stage (resistor L 0.9 um, MIM 2.0 um), and branch 1 through a second (resistor L 5.93 um, MIM 2.0 um). The core's gates and these drives take 96.5 uA by the design's budget.
