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
{%- macro delay(name, out, inp, stage) %}
{{- inv(name ~ "A", (name ~ "_a")|lower, inp, 1.0, 2.0) }}
XR{{ name }} {{ (name ~ "_a")|lower }} {{ (name ~ "_x")|lower }} VSS {{ r }} L={{ stage.resistor_l_um }}
XC{{ name }} {{ (name ~ "_x")|lower }} VSS {{ c }} W={{ stage.mim_um }} L={{ stage.mim_um }}
{{- inv(name ~ "B", out, (name ~ "_x")|lower, 1.0, 2.0) }}
{%- endmacro %}
{%- set segments = ctrl.gates|length %}
{%- set gates = [] %}{% for k in range(segments) %}{% set _ = gates.append('G%d' % (k + 1)) %}{% endfor %}
{%- set plates = ctrl.plates %}
.subckt scsr_ctrl VDD VSS CK0 CK90 CK180 CK270 D RST BREFP BSSP BREFN BSSN PREFP PSSP PREFN PSSN {{ gates|join(' ') }}
* The layout finds each device's group by its name and draws the groups to the floorplan of
* layout/scsr_ctrl.tcl, so a renamed device needs its group there.

* bit latch, open while CK0 and CK270
{{- pmos("BITA", "bit_a", "CK180", "VDD", 2.0) }}
{{- pmos("BITB", "bit_b", "CK90", "bit_a", 2.0) }}
{{- pmos("BITC", "bit_x", "D", "bit_b", 2.0) }}
{{- nmos("BITC", "bit_x", "D", "bit_c", 1.0) }}
{{- nmos("BITB", "bit_c", "CK0", "bit_d", 1.0) }}
{{- nmos("BITA", "bit_d", "CK270", "VSS", 1.0) }}
{{- inv("BIT", "bit", "bit_x", 2.0, 4.0) }}
{{- inv("BITKEEP", "bit_x", "bit", 0.42, 0.42, 2.0) }}
{{- inv("BITN", "bit_n", "bit", 2.0, 4.0) }}

* held bit for the discharge, open from late to T/4, while no discharge select is on
{{- nor("OPEN", "held_open", ["CK90", "late_n"], 1.0, 2.0) }}
{{- inv("SHUT", "held_shut", "held_open", 0.65, 1.3) }}
{{- pmos("HELDA", "held_a", "held_shut", "VDD", 2.0) }}
{{- pmos("HELDB", "held_x", "bit", "held_a", 2.0) }}
{{- nmos("HELDB", "held_x", "bit", "held_c", 1.0) }}
{{- nmos("HELDA", "held_c", "held_open", "VSS", 1.0) }}
{{- inv("HELD", "held", "held_x", 2.0, 4.0) }}
{{- inv("HELDKEEP", "held_x", "held", 0.42, 0.42, 2.0) }}
{{- inv("HELDN", "held_n", "held", 2.0, 4.0) }}

* reset: not CK90 and later, so that it stops one gate after the rise of CK90, and starts after
* the discharge drives have stopped at T
{{- nor("RST", "RST", ["CK90", "later_n"], ctrl.reset.n_um, ctrl.reset.p_um) }}

* bottom-plate drives and precharge switches. Each precharge switch is on while later, CK270 and
* its bit are, through a NAND and an inverter sized to stop it fast at T/4. Each wide drive serves
* the discharge alone, from its select (CK90 or not late, and the held bit). The discharge holds
* past T until branch M has stopped conducting, since a drive that lets go first kicks the
* floating bottom plate with its channel charge while branch M still carries the top plate's
* current (2% of the charge on the schematic at tt).
{%- for drive, precharge, bit, held in (("BREFP", "PREFP", "bit", "held_n"), ("BSSP", "PSSP", "bit_n", "held"), ("BREFN", "PREFN", "bit_n", "held"), ("BSSN", "PSSN", "bit", "held_n")) %}
{%- set kind = "ref" if "REF" in drive else "vss" %}
{%- set pre = (precharge ~ "_pre")|lower %}
{%- set dis = (drive ~ "_dis")|lower %}
{{- nmos("PRE" ~ precharge ~ 1, pre, "later", pre ~ "_a", plates.precharge.n_um) }}
{{- nmos("PRE" ~ precharge ~ 2, pre ~ "_a", "CK270", pre ~ "_b", plates.precharge.n_um) }}
{{- nmos("PRE" ~ precharge ~ 3, pre ~ "_b", bit, "VSS", plates.precharge.n_um) }}
{{- pmos("PRE" ~ precharge ~ 1, pre, "later", "VDD", plates.precharge.hold_p_um) }}
{{- pmos("PRE" ~ precharge ~ 2, pre, "CK270", "VDD", plates.precharge.p_um) }}
{{- pmos("PRE" ~ precharge ~ 3, pre, bit, "VDD", plates.precharge.hold_p_um) }}
{{- inv("DRV" ~ precharge, precharge, pre, plates.precharge_switches[kind].n_um, plates.precharge_switches[kind].p_um) }}
{{- nmos("DIS" ~ drive ~ 1, dis, "CK90", dis ~ "_a", plates.discharge.n_um) }}
{{- nmos("DIS" ~ drive ~ 2, dis, "late_n", dis ~ "_a", plates.discharge.hold_n_um) }}
{{- nmos("DIS" ~ drive ~ 3, dis ~ "_a", held, "VSS", plates.discharge.n_um) }}
{{- pmos("DIS" ~ drive ~ 1, dis ~ "_b", "CK90", "VDD", plates.discharge.p_um) }}
{{- pmos("DIS" ~ drive ~ 2, dis, "late_n", dis ~ "_b", plates.discharge.p_um) }}
{{- pmos("DIS" ~ drive ~ 3, dis, held, "VDD", plates.discharge.hold_p_um) }}
{{- inv("DRV" ~ drive, drive, dis, plates[kind].n_um, plates[kind].p_um) }}
{%- endfor %}

* CK0 held back past branch M's conduction, which ends the discharge at T, and again for the
* reset and the precharge
{{- delay("LATE", "late_b", "CK0", ctrl.late) }}
{{- inv("LATEN", "late_n", "late_b", ctrl.late.driver_n_um, 2 * ctrl.late.driver_n_um) }}
{{- inv("LATED", "late", "late_n", ctrl.late.buffer_n_um, 2 * ctrl.late.buffer_n_um) }}
{{- inv("LATERN", "later_n", "late", ctrl.late.buffer_n_um, 2 * ctrl.late.buffer_n_um) }}
{{- inv("LATER", "later", "later_n", ctrl.late.driver_n_um, 2 * ctrl.late.driver_n_um) }}

* held back again until the kick of the bottom plates has settled, for branch 1
{{- delay("KICK", "kick_b", "later", ctrl.kick) }}
{{- inv("KICKN", "kick_n", "kick_b", 1.0, 2.0) }}
{{- inv("KICKD", "kick", "kick_n", 2.0, 4.0) }}

* delay line, started on the fall of CK270 while CK180 is low; CK270 keeps it from starting
* again at T, where CK180 falls
{{- nor("START", "start", ["CK180", "CK270"], 1.0, 6.0) }}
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

* segment gates 1 to M-1, each off at tap M or at the fall of CK0: branch 1 from the kick's end,
* inside the reset window, where it carries no current, and branch k from tap k while CK90
{%- for gate in ctrl.gates[:-1] %}
{%- set k = loop.index %}
{{- nand("GATE" ~ k, "gate" ~ k ~ "_x", ["last_n", "CK0"] + (["kick"] if k == 1 else ["CK90", "tap" ~ k]), 3.0, 1.0) }}
{{- nmos("DRV" ~ k, "gate" ~ k ~ "_drive", "gate" ~ k ~ "_x", "VSS", gate.driver_n_um, gate.driver_n_l_um) }}
{{- pmos("DRV" ~ k, "gate" ~ k ~ "_drive", "gate" ~ k ~ "_x", "VDD", gate.driver_p_um) }}
XRG{{ k }} gate{{ k }}_drive G{{ k }} VSS {{ r }} L={{ gate.resistor_l_um }}
{%- endfor %}

* branch M: (tap M and CK90) or CK180; it falls directly on CK0 and rises after held-back copies
{%- macro held(name, out, inp) %}
{%- for i in range(ctrl.hold_inverters) %}
{{- inv(name ~ (i + 1), out ~ (i + 1), inp if loop.first else out ~ i, ctrl.hold_last_n_um if loop.last else 0.42, ctrl.hold_last_p_um if loop.last else 0.84) }}
{%- endfor %}
{%- endmacro %}
{{- held("TAPHOLD", "tap_hold", "last_n") }}
{{- held("CLKHOLD", "clock_hold", "CK0") }}
{%- set held_tap = "tap_hold" ~ ctrl.hold_inverters if ctrl.hold_inverters else "last_n" %}
{%- set held_clock = "clock_hold" ~ ctrl.hold_inverters if ctrl.hold_inverters else "CK0" %}
{%- set last = ctrl.gates[-1] %}
{%- set drive = "gate" ~ segments ~ "_drive" %}
{{- nmos("DRVC", drive, "CK0", drive ~ "_a", last.driver_n_um) }}
{{- nmos("DRVT", drive ~ "_a", "last_n", "VSS", last.driver_n_um) }}
{{- nmos("DRVQ", drive ~ "_a", "CK270", "VSS", last.driver_n_um) }}
{{- pmos("DRVT", drive ~ "_b", held_tap, "VDD", last.driver_p_um) }}
{{- pmos("DRVQ", drive, "CK270", drive ~ "_b", last.driver_p_um) }}
{{- pmos("DRVC", drive ~ "_c", "CK0", "VDD", last.driver_p_um) }}
{{- pmos("DRVH", drive, held_clock, drive ~ "_c", last.driver_p_um) }}
XRG{{ segments }} {{ drive }} G{{ segments }} VSS {{ r }} L={{ last.resistor_l_um }}
.ends scsr_ctrl
