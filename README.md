# pukeko-shaper

pukeko-shaper sizes a switched-capacitor switched-resistor (SCSR) feedback DAC for the first integrator of a continuous-time delta-sigma modulator, and proves it on a drawn DAC in SKY130 with the 1.8 V devices. Each half of the DAC steps the bottom plate of a MIM capacitor by VREF and lets its top plate discharge into the integrator's virtual ground through a bank of switched res_xhigh_po branches. The branches switch in one after another so that the current stays nearly constant, and the last branch alone leaves a short exponential tail, so little current is left at the reset edge and clock jitter moves little charge. The tool follows "Design and Measurement of a CT delta-sigma ADC With Switched-Capacitor Switched-Resistor Feedback" (Anderson and Sundström, IEEE JSSC, February 2009), Sections III and IV.

The design runs at 100 MHz from a four-phase clock, with VCM = VREF = 0.3 V, about 300 fF a half and 180 fC of differential charge per period.

## Getting started

On a fresh machine with the kit under `PDK_ROOT` and the open EDA tools on the path, two commands do all of the set-up:

```
make          # a local virtual environment, then every netlist, layout and bench deck from source
make check    # pytest, then the sign-off, then the list of open items
```

`make` installs the Python package into `.venv` and builds into `build/` from the committed sizes in `design/scsr_dac.sizes.json`. `make size` reruns the analytic first pass of the sizing tool, which writes those sizes, a short report beside them and the schematic netlist of `scsr_core`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on our machines. `make check` runs `signoff run signoff/scsr_dac.toml` whole, after pytest. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make check` prints, and no release is cut while that list holds a row. The specification's limits are locked in `signoff/scsr_dac.limits.toml`.

## First light of the core

The bench `core` (`xschem/core_tb.sch`) drives `scsr_core` with ideal phases at the tool's nominal switch instants for the bit pattern 1, 0, 0 and reads the third period. These figures come from `signoff run signoff/scsr_dac.toml` on the Magic R+C extraction at tt, 1.8 V, 27 °C, for the committed sizes.

| figure | value | limit or budget |
|---|---|---|
| charge over the drawn capacitor times the step | 1.0104 | 0.98 to 1.02 |
| PW-jitter suppression | 58.59 dB | within 3 dB of the pulse model's 59.13 dB |
| peak differential current | 83.5 uA, 4.55 Q/T, 2.63 ns into the period | |
| time constant of the tail | 0.750 ns | 0.752 ns designed |
| switch over resistor, branches 1 to 4 | 0.058, 0.064, 0.070, 0.083 | 0.1 |
| bottom-plate drive over branch 4 | 0.049 | 0.05 |
| area of scsr_core | 4415 um2 | |

The limits of the first two rows are the project's own, on top of the specification. The switch figures are the half whose top plate rises to 0.6 V, which sees the higher source voltage. The bench's measures are checked against an ideal stand-in of the core in `tests/test_core_bench.py`.

## Cells

| cell | holds | state |
|---|---|---|
| scsr_core | both halves: capacitors, top-plate reset, bottom-plate drive, branch banks | sized, drawn, first-light bench |
| scsr_ctrl | phase logic, delay line and switch drivers | not built |
| scsr_dac | the top | not built |
| scr_dac | the SCR reference | not built |

## Layout of the repository

| path | holds |
|---|---|
| design/ | the design targets, the committed sizes and the sizing report |
| pukeko_shaper/ | the tool |
| layout/ | Magic Tcl generators |
| xschem/ | symbols and benches |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest, fault patches in tests/faults/ |
| doc/ | design notes and the project's review table |
