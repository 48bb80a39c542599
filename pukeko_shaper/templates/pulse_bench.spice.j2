* pulse bench: four-phase clock, the bit, and the measures of the periods after each change
* Written by pukeko-shaper from {{ source }}; do not edit.
.param period={{ period }} stop={{ stop }}
.param vs_rising={{ rising }} vs_falling={{ falling }} vs_tail={{ vcm }}

* clock phases, 50% points on multiples of T/4, each at its level of the run's first instant
{% for clock in clocks -%}
v{{ clock.name|lower }} {{ clock.name }} 0 pulse({{ '{vdd} 0' if clock.high else '0 {vdd}' }} {{ clock.delay }} {{ edge }} {{ edge }} {{ clock.width }} {{ period }})
{% endfor -%}
* the bit changes at 3T/4 of the period before its own
vd D 0 pwl({{ bit_points }})
* The drawn capacitor of one half, its units in kit MIM capacitors, stepped by VREF. The step
* takes 1 ns, and its charge reads within 0.1% of a run at a largest step of 10 ps. Stepped in
* 0.1 ns it read 0.3 to 0.6% high, and in 0.5 ns 0.25% high.
{% for unit in range(units) -%}
xcref{{ unit + 1 }} cref 0 sky130_fd_pr__cap_mim_m3_1 W={{ unit_w }} L={{ unit_l }}
{% endfor -%}
vcref cref 0 pwl(0 0 {{ reference_window[0] }} 0 {{ reference_ramp }} {vref_level})

* The branch nodes of open switches float at the operating point, where the kit's voltage
* coefficient of a res_xhigh_po body turns negative past about 20 V. ngspice found a solution
* with one of them at 151 V and 5.7 mA through OUTN. With the supply on it also found VSS's
* substrate pieces at -0.7 V and a top plate at -2 V at ss_1v62, 27 C, under node sets alone.
* So the operating point holds every top plate and branch node at VCM, where the reset holds
* them, and lets go when the run starts.
{% for half in halves -%}
.ic v({{ core }}.top{{ half }})={{ vcm }}
{% for k in gates -%}
.ic v({{ core }}.m{{ half }}{{ k }})={{ vcm }}
{% endfor -%}
{% endfor %}
* Charge integrators. Each current drives a 1 pF bench capacitor, so that ngspice integrates the
* charge under its own truncation-error control. A measure's trapezoid over the stored points
* read a half's charge 0.7% off at the bench's tolerance at tt, 125 C, while the integrators
* moved no charge ratio of the nine points by more than 0.03% against a run at 1e-4 and 50 ps.
{% for name, source in integrators -%}
fq{{ name }} 0 charge_{{ name }} {{ source }} 1
cq{{ name }} charge_{{ name }} 0 1p
.ic v(charge_{{ name }})=0
{% endfor %}
* The measures run in a control block, so that a crossing can be taken at a level measured
* earlier in the same run and a window can end on a crossing.
.control
run
meas tran qref_from find v(charge_ref) at={{ reference_window[0] }}
meas tran qref_to find v(charge_ref) at={{ reference_window[1] }}
let qref = (qref_to - qref_from) * 1e-12
print qref
{% for name in thresholds -%}
meas tran vx_{{ name }} find v(th_{{ name }}) at={{ reference_window[1] }}
{% endfor -%}
meas tran idd_from find v(charge_vdd) at={{ supply_window[0] }}
meas tran idd_to find v(charge_vdd) at={{ supply_window[1] }}
let idd = (idd_to - idd_from) * 1e-12 / ({{ supply_window[1] }} - {{ supply_window[0] }})
print idd
{%- for p in periods %}

* period of bit {{ p.bit }} from {{ p.start }} s
{% for half in halves -%}
meas tran q_{{ half }}_from_{{ p.tag }} find v(charge_{{ half }}) at={{ p.charge_window[0] }}
meas tran q_{{ half }}_to_{{ p.tag }} find v(charge_{{ half }}) at={{ p.charge_window[1] }}
let q_{{ half }}_{{ p.tag }} = (q_{{ half }}_to_{{ p.tag }} - q_{{ half }}_from_{{ p.tag }}) * 1e-12
print q_{{ half }}_{{ p.tag }}
{% endfor -%}
meas tran ireset_{{ p.tag }} find v(idiff) at={{ p.reset_edge }}
meas tran tail_early_{{ p.tag }} find v(idiff) at={{ p.tail[0] }}
meas tran tail_late_{{ p.tag }} find v(idiff) at={{ p.tail[1] }}
meas tran peak_{{ p.tag }} {{ p.extreme }} v(idiff) from={{ p.charge_window[0] }} to={{ p.charge_window[1] }}
meas tran tpeak_{{ p.tag }} {{ p.extreme }}_at v(idiff) from={{ p.charge_window[0] }} to={{ p.charge_window[1] }}
meas tran lag_{{ p.tag }} when v(xdut.G{{ gates[-1] }})='0.9*vdd' fall=1 from={{ p.late }}
* conduction: each gate against its switch's source plus the threshold
{% for gate, level in p.off_quarter -%}
meas tran off4_{{ gate|lower }}_{{ p.tag }} when v(xdut.{{ gate }})=vx_{{ level }} fall=1 from={{ p.eighth }}
{% endfor -%}
{% for gate, level in p.on_quarter -%}
meas tran on4_{{ gate|lower }}_{{ p.tag }} when v(xdut.{{ gate }})=vx_{{ level }} rise=1 from={{ p.eighth }}
{% endfor -%}
{% for half in ("rising", "falling") -%}
{% for k in gates[:-1] -%}
meas tran offm_g{{ k }}_{{ half }}_{{ p.tag }} when v(xdut.G{{ k }})=vx_{{ half }} fall=1 from={{ p.quarter }} to={{ p.end }}
{% endfor -%}
meas tran onm_g{{ gates[-1] }}_{{ half }}_{{ p.tag }} when v(xdut.G{{ gates[-1] }})=vx_{{ half }} rise=1 from={{ p.quarter }} to={{ p.end }}
{% endfor -%}
{% for gate, level in p.off_end -%}
meas tran offt_{{ gate|lower }}_{{ p.tag }} when v(xdut.{{ gate }})=vx_{{ level }} fall=1 from={{ p.late }}
{% endfor -%}
{% for gate, level in p.on_end -%}
meas tran ont_{{ gate|lower }}_{{ p.tag }} when v(xdut.{{ gate }})=vx_{{ level }} rise=1 from={{ p.late }}
{% endfor -%}
* each switch and its resistor in the half whose top plate rises, where the gate peaks
{% for k in gates -%}
meas tran g{{ k }}_peak_{{ p.tag }} max v(xdut.G{{ k }}) from={{ p.quarter }} to={{ p.end }}
meas tran g{{ k }}_top_{{ p.tag }} max_at v(xdut.G{{ k }}) from={{ p.quarter }} to={{ p.end }}
let across_switch = v({{ p.top }}) - v({{ p.nodes[loop.index0] }})
let across_resistor = v({{ p.nodes[loop.index0] }}) - v(OUT{{ p.rising|upper }})
meas tran sw{{ k }}_switch_{{ p.tag }} find across_switch at=$&g{{ k }}_top_{{ p.tag }}
meas tran sw{{ k }}_resistor_{{ p.tag }} find across_resistor at=$&g{{ k }}_top_{{ p.tag }}
{% endfor -%}
{%- endfor %}
.endc
