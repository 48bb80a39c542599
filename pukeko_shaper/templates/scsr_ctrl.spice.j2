* scsr_ctrl: phase logic, delay line and segment gate drivers of the SCSR DAC
* Written by pukeko-shaper from {{ source }}; do not edit.
{%- set n = "sky130_fd_pr__nfet_01v8" %}
{%- set p = "sky130_fd_pr__pfet_01v8" %}
{%- set r = "sky130_fd_pr__res_xhigh_po_1p41" %}
{%- set c = "sky130_fd_pr__cap_mim_m3_1" %}
{%- macro nmos(name, d, g, s, w, l=0.15) %}
XN{{ name }} {{ d }} {{ g }} {{ s }} VSS {{ n }} W={{ w }} L={{ l }}
{%- endmacro %}
{%- macro pmos(name, d, g, s, w, l=0.15) %}
XP{{ name }} {{ d }} {{ g }} {{ s }} VDD {{ p }} W={{ w }} L={{ l }}
{%- endmacro %}
{%- macro inv(name, out, inp, wn, wp, l=0.15) %}
{{- nmos(name, out, inp, "VSS", wn, l) }}
{{- pmos(name, out, inp, "VDD", wp, l) }}
{%- endmacro %}
{%- macro nand(name, out, inputs, wn, wp) %}
{%- for input in inputs %}
{{- nmos(name ~ loop.index, out if loop.first else (name ~ "_" ~ loop.index0)|lower, input, "VSS" if loop.last else (name ~ "_" ~ loop.index)|lower, wn) }}
{%- endfor %}
{%- for input in inputs %}
{{- pmos(name ~ loop.index, out, input, "VDD", wp) }}
{%- endfor %}
{%- endmacro %}
{%- macro nor(name, out, inputs, wn, wp) %}
{%- for input in inputs %}
{{- nmos(name ~ loop.index, out, input, "VSS", wn) }}
{%- endfor %}
{%- for input in inputs %}
{{- pmos(name ~ loop.index, out if loop.last else (name ~ "_" ~ loop.index)|lower, input, "VDD" if loop.first else (name ~ "_" ~ loop.index0)|lower, wp) }}
{%- endfor %}
{%- endmacro %}
{%- macro aoi22(name, out, a, b, c2, d) %}
{{- nmos(name ~ 1, out, a, (name ~ "_a")|lower, 1.3) }}
{{- nmos(name ~ 2, (name ~ "_a")|lower, b, "VSS", 1.3) }}
{{- nmos(name ~ 3, out, c2, (name ~ "_b")|lower, 1.3) }}
{{- nmos(name ~ 4, (name ~ "_b")|lower, d, "VSS", 1.3) }}
{{- pmos(name ~ 1, (name ~ "_c")|lower, a, "VDD", 1.3) }}
{{- pmos(name ~ 2, (name ~ "_c")|lower, b, "VDD", 1.3) }}
{{- pmos(name ~ 3, out, c2, (name ~ "_c")|lower, 1.3) }}
{{- pmos(name ~ 4, out, d, (name ~ "_c")|lower, 1.3) }}
{%- endmacro %}
{%- set segments = ctrl.gates|length %}
{%- set gates = [] %}{% for k in range(segments) %}{% set _ = gates.append('G%d' % (k + 1)) %}{% endfor %}
.subckt scsr_ctrl VDD VSS VCM CK0 CK90 CK180 CK270 D RST BREFP BSSP BREFN BSSN {{ gates|join(' ') }}

* bit latch, open while CK0 and CK270
{{- nand("LOAD", "load_n", ["CK0", "CK270"], 0.65, 1.0) }}
{{- inv("LOAD", "load", "load_n", 1.0, 2.0) }}
{{- pmos("BITA", "bit_a", "CK180", "VDD", 2.0) }}
{{- pmos("BITB", "bit_b", "CK90", "bit_a", 2.0) }}
{{- pmos("BITC", "bit_x", "D", "bit_b", 2.0) }}
{{- nmos("BITC", "bit_x", "D", "bit_c", 1.0) }}
{{- nmos("BITB", "bit_c", "CK0", "bit_d", 1.0) }}
{{- nmos("BITA", "bit_d", "CK270", "VSS", 1.0) }}
{{- inv("BIT", "bit", "bit_x", 0.65, 1.3) }}
{{- inv("BITKEEP", "bit_x", "bit", 0.42, 0.42, 2.0) }}
{{- inv("BITN", "bit_n", "bit", 0.65, 1.3) }}

* discharge: the reset's gate below its conduction level (an nfet with its source at VCM) and not the latch window
{{- nmos("DISR", "discharge", "RST", "VCM", 3.0) }}
{{- nmos("DISL", "discharge", "load", "VSS", 1.0) }}
{{- pmos("DISL", "discharge_a", "load", "VDD", 3.0) }}
{{- pmos("DISR", "discharge", "RST", "discharge_a", 3.0) }}
{{- inv("DISN", "discharge_n", "discharge", 1.0, 2.0) }}

* held bit for the discharge, open while the discharge is off
{{- pmos("HELDA", "held_a", "discharge", "VDD", 2.0) }}
{{- pmos("HELDB", "held_x", "bit", "held_a", 2.0) }}
{{- nmos("HELDB", "held_x", "bit", "held_c", 1.0) }}
{{- nmos("HELDA", "held_c", "discharge_n", "VSS", 1.0) }}
{{- inv("HELD", "held", "held_x", 0.65, 1.3) }}
{{- inv("HELDKEEP", "held_x", "held", 0.42, 0.42, 2.0) }}
{{- inv("HELDN", "held_n", "held", 0.65, 1.3) }}

* reset window: CK0 and CK270, the discharge off, and branch M's gate below its conduction level
{{- nmos("RSTA", "reset", "CK180", "VSS", 2.0) }}
{{- nmos("RSTB", "reset", "CK90", "VSS", 2.0) }}
{{- nmos("RSTC", "reset", "discharge", "VSS", 1.0) }}
{{- nmos("RSTM", "reset", "G" ~ segments, "VCM", 4.0) }}
{{- pmos("RSTA", "reset_a", "CK180", "VDD", 3.0) }}
{{- pmos("RSTB", "reset_b", "CK90", "reset_a", 3.0) }}
{{- pmos("RSTC", "reset", "discharge", "reset_b", 3.0) }}
{{- inv("RSTN", "reset_n", "reset", 1.5, 3.0) }}
{{- inv("RST", "RST", "reset_n", ctrl.reset_n_um, 2 * ctrl.reset_n_um) }}

* bottom-plate drives: precharge from the reset window and the bit, discharge from the discharge and the held bit
{{- aoi22("BREFP", "brefp_x", "reset", "bit", "discharge", "held_n") }}
{{- inv("BREFP", "BREFP", "brefp_x", ctrl.ref_n_um, 2 * ctrl.ref_n_um) }}
{{- aoi22("BSSP", "bssp_x", "reset", "bit_n", "discharge", "held") }}
{{- inv("BSSP", "BSSP", "bssp_x", ctrl.vss_n_um, 2 * ctrl.vss_n_um) }}
{{- aoi22("BREFN", "brefn_x", "reset", "bit_n", "discharge", "held") }}
{{- inv("BREFN", "BREFN", "brefn_x", ctrl.ref_n_um, 2 * ctrl.ref_n_um) }}
{{- aoi22("BSSN", "bssn_x", "reset", "bit", "discharge", "held_n") }}
{{- inv("BSSN", "BSSN", "bssn_x", ctrl.vss_n_um, 2 * ctrl.vss_n_um) }}

* delay line, started by the discharge while CK90 and CK0
{{- nor("START", "start", ["CK180", "CK270", "discharge_n"], 1.0, 6.0) }}
{%- set line = ctrl.line %}
{{- inv("SENSE1", "sense1", "start", line.sense_n_um, line.sense_p_um) }}
{{- inv("TAP1", "tap1", "sense1", 1.0, 2.0) }}
{%- for stage in line.stages %}
{%- set k = loop.index %}
{{- inv("LINE" ~ k, "drive" ~ k, "start" if k == 1 else "node" ~ (k - 1), stage.driver_n_um, stage.driver_p_um) }}
XR{{ k }} drive{{ k }} node{{ k }} VSS {{ r }} L={{ stage.resistor_l_um }}
XC{{ k }} node{{ k }} VSS {{ c }} W={{ stage.mim_um }} L={{ stage.mim_um }}
{%- if k is even %}
{%- set tap = k // 2 + 1 %}
{{- inv("SENSE" ~ tap, "sense" ~ tap, "node" ~ k, line.sense_n_um, line.sense_p_um) }}
{{- inv("TAP" ~ tap, "tap" ~ tap, "sense" ~ tap, 1.0, 2.0) }}
{%- endif %}
{%- endfor %}
{{- inv("LAST", "last_n", "tap" ~ segments, 2.0, 4.0) }}

* segment gates 1 to M-1: tap k and CK90 and CK0 and not tap M; branch 1 opens with CK90,
* since it carries no current until the bottom plate steps
{%- for gate in ctrl.gates[:-1] %}
{%- set k = loop.index %}
{{- nand("GATE" ~ k, "gate" ~ k ~ "_x", ["last_n", "CK0", "CK90"] + ([] if k == 1 else ["tap" ~ k]), 3.0, 1.0) }}
{{- nmos("DRV" ~ k, "gate" ~ k ~ "_drive", "gate" ~ k ~ "_x", "VSS", gate.driver_n_um, gate.driver_n_l_um) }}
{{- pmos("DRV" ~ k, "gate" ~ k ~ "_drive", "gate" ~ k ~ "_x", "VDD", gate.driver_p_um) }}
XRG{{ k }} gate{{ k }}_drive G{{ k }} VSS {{ r }} L={{ gate.resistor_l_um }}
{%- endfor %}

* branch M: (tap M and CK90) or CK180; it falls directly on CK0 and rises after held-back copies
{%- set held_tap = ["last_n"] %}
{%- for i in range(ctrl.hold_inverters) %}
{{- inv("TAPHOLD" ~ (i + 1), "tap_hold" ~ (i + 1), held_tap[-1], 0.42, 0.84) }}
{%- set _ = held_tap.append("tap_hold" ~ (i + 1)) %}
{%- endfor %}
{%- set held_clock = ["CK0"] %}
{%- for i in range(ctrl.hold_inverters) %}
{{- inv("CLKHOLD" ~ (i + 1), "clock_hold" ~ (i + 1), held_clock[-1], 0.42, 0.84) }}
{%- set _ = held_clock.append("clock_hold" ~ (i + 1)) %}
{%- endfor %}
{%- set last = ctrl.gates[-1] %}
{%- set drive = "gate" ~ segments ~ "_drive" %}
{{- nmos("DRVC", drive, "CK0", drive ~ "_a", last.driver_n_um) }}
{{- nmos("DRVT", drive ~ "_a", "last_n", "VSS", last.driver_n_um) }}
{{- nmos("DRVQ", drive ~ "_a", "CK270", "VSS", last.driver_n_um) }}
{{- pmos("DRVT", drive ~ "_b", held_tap[-1], "VDD", last.driver_p_um) }}
{{- pmos("DRVQ", drive, "CK270", drive ~ "_b", last.driver_p_um) }}
{{- pmos("DRVC", drive ~ "_c", "CK0", "VDD", last.driver_p_um) }}
{{- pmos("DRVH", drive, held_clock[-1], drive ~ "_c", last.driver_p_um) }}
XRG{{ segments }} {{ drive }} G{{ segments }} VSS {{ r }} L={{ last.resistor_l_um }}
.ends scsr_ctrl
