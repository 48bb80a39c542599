* core bench: ideal phase sources at the nominal switch instants, and the measures of two periods
* Written by pukeko-shaper from {{ source }}; do not edit.
.param period={{ period }} stop={{ stop }}
.param step={{ step }} units={{ units }} unit_w={{ unit_w }} unit_l={{ unit_l }}

* gate drives
{% for source in sources -%}
v{{ source.name|lower }} {{ source.name }} 0 pwl({{ source.points }})
{% endfor %}
{%- for period in measured %}
* period of bit {{ period.bit }} from {{ period.start }} s
.meas tran start_b{{ period.bit }} param='{{ period.start }}'
{% for half in halves -%}
.meas tran q_{{ half }}_b{{ period.bit }} integ i(vout{{ half }}) from={{ period.charge_window[0] }} to={{ period.charge_window[1] }}
{% endfor -%}
.meas tran ireset_b{{ period.bit }} find v(idiff) at={{ period.reset_edge }}
.meas tran peak_b{{ period.bit }} {{ 'min' if period.bit else 'max' }} v(idiff) from={{ period.charge_window[0] }} to={{ period.charge_window[1] }}
.meas tran tpeak_b{{ period.bit }} {{ 'min' if period.bit else 'max' }}_at v(idiff) from={{ period.charge_window[0] }} to={{ period.charge_window[1] }}
{% for half in halves -%}
.meas tran settle_{{ half }}_b{{ period.bit }} find par('v(xdut.top{{ half }}) - v(vcm)') at={{ period.reset_end }}
{% endfor -%}
{% set half = period.rising -%}
{% for window in period.windows -%}
{% set k = loop.index -%}
.meas tran sw{{ k }}_b{{ period.bit }}_switch avg par('v(xdut.top{{ half }}) - v(xdut.m{{ half }}{{ k }})') from={{ window[0] }} to={{ window[1] }}
.meas tran sw{{ k }}_b{{ period.bit }}_resistor avg par('v(xdut.m{{ half }}{{ k }}) - v(out{{ half }})') from={{ window[0] }} to={{ window[1] }}
{% endfor -%}
{% for window in period.segment_windows -%}
.meas tran seg{{ loop.index }}_b{{ period.bit }}_volts avg par('v(xdut.top{{ half }}) - v(out{{ half }})') from={{ window[0] }} to={{ window[1] }}
.meas tran seg{{ loop.index }}_b{{ period.bit }}_amps avg i(vout{{ half }}) from={{ window[0] }} to={{ window[1] }}
{% endfor -%}
{% set tail = period.windows[-1] -%}
.meas tran plate_b{{ period.bit }}_drive avg par('v(xdut.bot{{ half }}) - v(vref)') from={{ tail[0] }} to={{ tail[1] }}
.meas tran tail_start_b{{ period.bit }} find v(idiff) at={{ period.tail_fit[0] }}
.meas tran tail_end_b{{ period.bit }} find v(idiff) at={{ period.tail_fit[1] }}
.meas tran tail_from_b{{ period.bit }} param='{{ period.tail_fit[0] }}'
.meas tran tail_to_b{{ period.bit }} param='{{ period.tail_fit[1] }}'
{% endfor -%}
