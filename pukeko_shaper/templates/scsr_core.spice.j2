* scsr_core: both halves of the SCSR DAC
* Written by pukeko-shaper from {{ source }}; do not edit.
{% set gates = [] %}{% for k in range(branches|length) %}{% set _ = gates.append('G%d' % (k + 1)) %}{% endfor -%}
.subckt scsr_core OUTP OUTN VCM VREF VSS RST BREFP BSSP BREFN BSSN PREFP PSSP PREFN PSSN {{ gates|join(' ') }}
{% for half in ['P', 'N'] %}
* half {{ half }}
{% for unit in range(capacitor.units_per_half) -%}
XC{{ half }}{{ unit + 1 }} TOP{{ half }} BOT{{ half }} sky130_fd_pr__cap_mim_m3_1 W={{ capacitor.unit_w_um }} L={{ capacitor.unit_l_um }}
{% endfor -%}
XRST{{ half }} TOP{{ half }} RST VCM VSS sky130_fd_pr__nfet_01v8 W={{ reset.w_um }} L={{ reset.l_um }}
XBREF{{ half }} BOT{{ half }} BREF{{ half }} VREF VSS sky130_fd_pr__nfet_01v8 W={{ plate.ref_w_um }} L={{ plate.l_um }}
XBSS{{ half }} BOT{{ half }} BSS{{ half }} VSS VSS sky130_fd_pr__nfet_01v8 W={{ plate.vss_w_um }} L={{ plate.l_um }}
XPREF{{ half }} BOT{{ half }} PREF{{ half }} VREF VSS sky130_fd_pr__nfet_01v8 W={{ precharge.ref_w_um }} L={{ precharge.l_um }}
XPSS{{ half }} BOT{{ half }} PSS{{ half }} VSS VSS sky130_fd_pr__nfet_01v8 W={{ precharge.vss_w_um }} L={{ precharge.l_um }}
{% for branch in branches -%}
XS{{ half }}{{ loop.index }} TOP{{ half }} G{{ loop.index }} M{{ half }}{{ loop.index }} VSS sky130_fd_pr__nfet_01v8 W={{ branch.switch_w_um }} L={{ branch.switch_l_um }}
XR{{ half }}{{ loop.index }} M{{ half }}{{ loop.index }} OUT{{ half }} VSS sky130_fd_pr__res_xhigh_po_1p41 L={{ branch.resistor_l_um }}
{% endfor -%}
{% endfor -%}
.ends scsr_core
