# Sizing report of scsr_dac

Made by pukeko-shaper size (analytic first pass) from design/scsr_dac.toml; generated, do not edit.

The search chose M = 4, gamma = 0.16 and tau/T = 0.075 (ripple 0.2909). The SCR reference has tau/T = 0.10036 at tt.

| worst over the spread | value | RC | tracking |
|---|---|---|---|
| supp_db | 31.24258 | 1.59 | 1.15 |
| charge | 0.99351 | 1.59 | 1.15 |
| peak_ratio | 0.57338 | 1.59 | 1.15 |

| branch | switch W (um) | resistor L (um) | branch (ohm) | switch at tt (ohm) | mean source (V) |
|---|---|---|---|---|---|
| 1 | 4.13 | 6.29 | 9683.1 | 350.2 | 0.4832 |
| 2 | 1.46 | 15.07 | 23223.2 | 912.9 | 0.4439 |
| 3 | 1.94 | 10.55 | 16281.0 | 654.1 | 0.416 |
| 4 | 13.14 | 1.49 | 2333.5 | 83.5 | 0.3129 |

Each half has 4 MIM units of 37.845 fF and an estimated 63.452 fF on its top plate. The tail's time constant is 0.5249 ns, and the pulse model gives 83.538 dB and a peak of 6.7914 Q/T at tt for these sizes.

At an OSR of 81 the capacitor's kT/C noise reads -81.24 dBFS in band at 27 C, beside -84.29 dBFS of quantization noise from the modulator's 1-bit loop of order 2.

Over the spread the pulse model gives the drawn tail 43.8081 dB at worst (RC 1.59, tracking 1.15). With branch M's resistor doubled, a tail of 1.0082 ns, it gives 24.3756 dB at worst (RC 1.59, tracking 1.15), and with branch M open a charge of 0.57 to 0.6946.

The delay line of scsr_ctrl puts each tap after a pair of stages, at the nominal delay after the start of the discharge times the line's typical speed.

| tap | target (ns) | expected by the model (ns) | resistor L of its pair (um) | MIM side (um) |
|---|---|---|---|---|
| 2 | 0.5881 | 0.5881 | 6.48 | 2.0 |
| 3 | 1.0051 | 1.005 | 5.15 | 2.0 |
| 4 | 1.3008 | 1.3004 | 3.82 | 2.0 |

Each segment gate is driven through a res_xhigh_po_1p41 for a fall of 420 ps at tt; the greatest edge that the shortest segment allows at ss, 1.62 V, is 520 ps.

| gate | driver nfet W/L (um) | driver pfet W (um) | resistor L (um) |
|---|---|---|---|
| G1 | 0.42/0.22 | 2.0 | 7.26 |
| G2 | 0.42/0.63 | 2.0 | 20.47 |
| G3 | 0.42/0.47 | 2.0 | 15.47 |
| G4 | 12.1/0.15 | 6.05 | 4.72 |

Each bottom plate precharges through small switches of 4.73 um to VREF and 3.24 um to VSS, and its wide drives of 24.09 and 16.49 um serve the discharge alone. The reset is 4.73 um.

The reset, the drives and the precharge switches are tapered from the switch gates that they drive. Branch M's gate falls through two nfets in series as wide as its driver nfet above.

| stage | nfet W (um) | pfet W (um) |
|---|---|---|
| reset NOR | 1.95 | 5.85 |
| VREF drive inverter | 3.79 | 7.58 |
| VSS drive inverter | 2.95 | 5.89 |
| VREF precharge inverter | 3.28 | 1.64 |
| VSS precharge inverter | 2.95 | 1.48 |
| precharge select | 3.32 | 6.64 |
| discharge select | 2.93 | 5.86 |
| last held-back inverter of 4 | 0.5 | 1.0 |

The reset and the precharge wait for CK0 through one RC stage (resistor L 0.9 um, MIM 2.0 um), and branch 1 through a second (resistor L 5.93 um, MIM 2.0 um). The core's gates and these drives take 38.4 uA by the design's budget.
