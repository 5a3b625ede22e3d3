{#- Shared pieces of the OTA testbenches. -#}

{% macro supply() -%}
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb en_b 0 0
{%- endmacro %}

{#- IREF from vdd through a cascoded bench PMOS mirror; one reference stack serves every copy. -#}
{% macro iref_reference(iref_ua) -%}
iset_ref pref_cas 0 {{ iref_ua }}u
xpref_top pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=20
xpref_cas pref_cas pref_cas pref vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=20
{%- endmacro %}

{#- One IREF output into node; i(vref_TAG) is the reference current that the copy draws. -#}
{% macro iref_output(tag, node, size="W=40 L=20") -%}
xpout_{{ tag }} pout_{{ tag }} pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size }}
xpcas_{{ tag }} pcas_{{ tag }} pref_cas pout_{{ tag }} vdd sky130_fd_pr__pfet_g5v0d10v5 {{ size }}
vref_{{ tag }} pcas_{{ tag }} {{ node }} 0
{%- endmacro %}

{#- The DUT's own supply pin behind a meter, so that iq = i(vsup_TAG) + i(vref_TAG). -#}
{% macro supply_meter(tag) -%}
vsup_{{ tag }} vdd vdd_{{ tag }} 0
{%- endmacro %}

{#- An instance by port name, in the cell's own port order; a port left out is an error. -#}
{% macro dut(name, cell, ports, nodes) -%}
{{ name }} {% for port in ports %}{{ nodes[port] }} {% endfor %}{{ cell }}
{%- endmacro %}
