{#- Slew rates between 20 % and 80 % of each edge's own excursion, the output's minimum and maximum
    within its half-period, so that a step which does not complete still gives a rate. The levels lie
    inside the window's own range, so each crossing exists. -#}

{% macro rates(node, rise_from, fall_from, half, prefix="") -%}
{%- for edge, start in (("rise", rise_from), ("fall", fall_from)) %}
meas tran {{ prefix }}{{ edge }}_low min v({{ node }}) from={{ start }}n to={{ start + half }}n
meas tran {{ prefix }}{{ edge }}_high max v({{ node }}) from={{ start }}n to={{ start + half }}n
let {{ prefix }}{{ edge }}_20 = {{ prefix }}{{ edge }}_low + 0.2 * ({{ prefix }}{{ edge }}_high - {{ prefix }}{{ edge }}_low)
let {{ prefix }}{{ edge }}_80 = {{ prefix }}{{ edge }}_low + 0.8 * ({{ prefix }}{{ edge }}_high - {{ prefix }}{{ edge }}_low)
meas tran {{ prefix }}{{ edge }}_t20 when v({{ node }})=$&{{ prefix }}{{ edge }}_20 cross=1 from={{ start }}n to={{ start + half }}n
meas tran {{ prefix }}{{ edge }}_t80 when v({{ node }})=$&{{ prefix }}{{ edge }}_80 cross=1 from={{ start }}n to={{ start + half }}n
{%- endfor %}
let {{ prefix }}sr_rise = 0.6 * ({{ prefix }}rise_high - {{ prefix }}rise_low) / ({{ prefix }}rise_t80 - {{ prefix }}rise_t20) / 1e6
let {{ prefix }}sr_fall = 0.6 * ({{ prefix }}fall_high - {{ prefix }}fall_low) / ({{ prefix }}fall_t20 - {{ prefix }}fall_t80) / 1e6
let {{ prefix }}sr_min = ({{ prefix }}sr_rise + {{ prefix }}sr_fall - abs({{ prefix }}sr_rise - {{ prefix }}sr_fall)) / 2
{%- endmacro %}

{#- The follower's input: 0.4 Vpp at 5 MHz centred on vdd/2 with 1 ns edges; the second period is measured. -#}
{% macro pulse(name, node) -%}
{{ name }} {{ node }} 0 dc {vdd/2} pulse({vdd/2-0.2} {vdd/2+0.2} 0 1n 1n 99n 200n)
{%- endmacro %}

{% set rise_from = 200 %}
{% set fall_from = 300 %}
{% set half = 100 %}
{#- A 0.5 ns step read a mismatch sample's sr_min within 0.2 % of a 0.1 ns step on the extracted netlist, in half the time. -#}
{% set step = 0.5 %}
