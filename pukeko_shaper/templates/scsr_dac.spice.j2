* scsr_dac: the SCSR feedback DAC, its core driven by its phase cell
* Written by pukeko-shaper from {{ source }}; do not edit.
{% set gates = [] %}{% for k in range(segments) %}{% set _ = gates.append('G%d' % (k + 1)) %}{% endfor -%}
.subckt scsr_dac VDD VSS CK0 CK90 CK180 CK270 D VREF VCM OUTP OUTN
xctrl VDD VSS CK0 CK90 CK180 CK270 D RST BREFP BSSP BREFN BSSN PREFP PSSP PREFN PSSN {{ gates|join(' ') }} scsr_ctrl
xcore OUTP OUTN VCM VREF VSS RST BREFP BSSP BREFN BSSN PREFP PSSP PREFN PSSN {{ gates|join(' ') }} scsr_core
.ends scsr_dac
