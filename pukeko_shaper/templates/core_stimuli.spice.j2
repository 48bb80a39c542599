* core bench stimuli: ideal phase sources at the nominal switch instants
* Written by pukeko-shaper from {{ source }}; do not edit.
.param period={{ period }} step={{ step }}
.param units={{ units }} unit_w={{ unit_w }} unit_l={{ unit_l }}
.param measured_from={{ measured_from }} measured_to={{ measured_to }} period_start={{ period_start }}
.param reset_at={{ reset_at }} stop={{ stop }}
.param supp_model_db={{ supp_model_db }}
{% for window in windows -%}
.param sw{{ loop.index }}_from={{ window[0] }} sw{{ loop.index }}_to={{ window[1] }}
{% endfor -%}
.param plate_from={{ plate_window[0] }} plate_to={{ plate_window[1] }}
{% for source in sources -%}
v{{ source.name|lower }} {{ source.name }} 0 pwl({{ source.points }})
{% endfor -%}
