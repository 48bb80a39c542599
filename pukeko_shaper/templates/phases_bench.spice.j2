* phases bench: four-phase clock, the bit, and the measures of two periods
* Written by pukeko-shaper from {{ source }}; do not edit.
.param period={{ period }} stop={{ stop }}
.param vs_rising={{ rising }} vs_falling={{ falling }} vs_tail={{ vcm }}
.param reference_l={{ reference_l }} unit_w={{ unit_w }} unit_l={{ unit_l }} step={{ step }}

* clock phases, 50% points on multiples of T/4
{% for clock in clocks -%}
v{{ clock.name|lower }} {{ clock.name }} 0 pulse(0 {vdd} {{ clock.delay }} {{ edge }} {{ edge }} {{ clock.width }} {{ period }})
{% endfor -%}
* gate loads: kit nfets of the core's switch sizes, both halves, channels at their levels
{% for load in loads -%}
xload_{{ load.name }} {{ load.level }} {{ load.gate }} {{ load.level }} VSS sky130_fd_pr__nfet_01v8 W={{ load.w }} L={{ load.l }}
{% endfor -%}
* RC reference: a resistor of branch 1, its length written out so that the bench script restores it
xrref rref VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L={{ reference_l }}
* the bit changes at 3T/4 of the period before its own
vd D 0 pwl({{ bit_points }})

* The measures run in a control block, so that a crossing can be taken at a level measured
* earlier in the same run.
.control
run
meas tran ref_amps avg i(vrref) from={{ reference_window[0] }} to={{ reference_window[1] }}
meas tran ref_charge integ i(vcref) from={{ reference_window[1] }} to={{ charge_end }}
{% for name in thresholds -%}
meas tran vx_{{ name }} find v(th_{{ name }}) at={{ reference_window[1] }}
{% endfor -%}
meas tran idd avg i(vvdd) from={{ supply_window[0] }} to={{ supply_window[1] }}
{%- for p in periods %}

* period of bit {{ p.bit }} from {{ p.start }} s
meas tran start_{{ p.tag }} when v(xdut.tap1)='vdd/2' rise=1 from={{ p.start }}
{% for k in taps -%}
meas tran tap{{ k }}_{{ p.tag }} when v(xdut.tap{{ k }})='vdd/2' rise=1 from={{ p.quarter }}
{% endfor -%}
meas tran ck270_{{ p.tag }} when v(CK270)='vdd/2' fall=1 from={{ p.start }}
meas tran ck180_{{ p.tag }} when v(CK180)='vdd/2' fall=1 from={{ p.half }}
{% for k in gates -%}
{% for level in (10, 50, 90) -%}
meas tran g{{ k }}_rise{{ level }}_{{ p.tag }} when v(G{{ k }})='vdd*{{ level / 100 }}' rise=1 from={{ p.start if k == 1 else p.quarter }}
{%- if level == 90 %}
meas tran g{{ k }}_fall{{ level }}_{{ p.tag }} when v(G{{ k }})='vdd*{{ level / 100 }}' fall=LAST from={{ p.quarter }} to={{ p.fall_end }}
{%- else %}
meas tran g{{ k }}_fall{{ level }}_{{ p.tag }} when v(G{{ k }})='vdd*{{ level / 100 }}' fall=1 from={{ p.quarter }}
{%- endif %}
{% endfor -%}
meas tran g{{ k }}_peak_{{ p.tag }} max v(G{{ k }}) from={{ p.quarter }} to={{ p.end }}
{% endfor -%}
* conduction: each gate against its switch's source plus the threshold
{% for gate, level in p.off_quarter -%}
meas tran off4_{{ gate|lower }}_{{ p.tag }} when v({{ gate }})=vx_{{ level }} fall=1 from={{ p.eighth }}
{% endfor -%}
{% for gate, level in p.on_quarter -%}
meas tran on4_{{ gate|lower }}_{{ p.tag }} when v({{ gate }})=vx_{{ level }} rise=1 from={{ p.eighth }}
{% endfor -%}
* branch 1 rises inside the reset window, once the kick has settled, its top plate at VCM
meas tran ong1_{{ p.tag }} when v(G1)=vx_mid rise=1 from={{ p.start }}
{% for half in ("rising", "falling") -%}
{% for k in gates[:-1] -%}
meas tran offm_g{{ k }}_{{ half }}_{{ p.tag }} when v(G{{ k }})=vx_{{ half }} fall=1 from={{ p.quarter }} to={{ p.end }}
{% endfor -%}
meas tran onm_g{{ gates[-1] }}_{{ half }}_{{ p.tag }} when v(G{{ gates[-1] }})=vx_{{ half }} rise=1 from={{ p.quarter }} to={{ p.end }}
{% endfor -%}
{% for gate, level in p.off_end -%}
meas tran offt_{{ gate|lower }}_{{ p.tag }} when v({{ gate }})=vx_{{ level }} fall=1 from={{ p.late }}
{% endfor -%}
{% for gate, level in p.on_end -%}
meas tran ont_{{ gate|lower }}_{{ p.tag }} when v({{ gate }})=vx_{{ level }} rise=1 from={{ p.late }}
{% endfor -%}
meas tran lag_{{ p.tag }} when v(G{{ gates[-1] }})='0.9*vdd' fall=1 from={{ p.late }}
* drive levels held from the bit's change at 3T/4 to T
{% for gate in p.held_on -%}
meas tran heldon_{{ gate|lower }}_{{ p.tag }} min v({{ gate }}) from={{ p.change }} to={{ p.end }}
{% endfor -%}
{% for gate in p.held_off -%}
meas tran heldoff_{{ gate|lower }}_{{ p.tag }} max v({{ gate }}) from={{ p.change }} to={{ p.end }}
{% endfor -%}
{%- endfor %}
.endc
