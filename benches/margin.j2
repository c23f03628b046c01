{#- ---------------------------------------------------------------------------
    margin.j2: gain and phase margin of a broken loop
    ---------------------------------------------------------------------------
    The loop gain t is -v(return)/v(inject) of a series source at a gate, so
    t is real and positive at low frequency for negative feedback. The phase
    is taken continuous from there, and the margin is 180 degrees plus the
    phase where |t| falls through 1. -#}
{% macro loop_margin(inject, back, low, high, points) -%}
ac dec {{ points }} {{ low }} {{ high }}
let loop_t   = -v({{ back }})/v({{ inject }})
let loop_db  = db(loop_t)
let loop_deg = 180/PI*cph(loop_t)
meas ac loop_fu when loop_db=0 fall=1
meas ac loop_phase find loop_deg when loop_db=0 fall=1
meas ac loop_dc find loop_db at={{ low }}
let pm_deg    = 180+loop_phase
let fu_mhz    = loop_fu/1e6
let t0_db     = loop_dc
{%- endmacro %}
