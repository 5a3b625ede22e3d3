* mirror bench: {{ cell }} outputs held at their input voltages, reference from vdd through bench PMOS sources
{#- generated deck; the template is src/orogen_analog/templates/mirror.sp.j2 #}

vdd vdd 0 {vdd}
vss vss 0 0

* BENCH PMOS SOURCES
{%- for pair in pairs %}
iset_{{ pair.input }} pset_{{ pair.input }} 0 {{ pair.iref_ua }}u
xpset_{{ pair.input }} pset_{{ pair.input }} pset_{{ pair.input }} vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
xpref_{{ pair.input }} feed_{{ pair.input }} pset_{{ pair.input }} vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
vin_{{ pair.input }} feed_{{ pair.input }} {{ pair.input }} 0
{%- endfor %}

* OUTPUTS HELD AT THE INPUT VOLTAGE
{%- for pair in pairs %}
ehold_{{ pair.output }} hold_{{ pair.output }} 0 {{ pair.input }} 0 1
vout_{{ pair.output }} hold_{{ pair.output }} {{ pair.output }} 0
{%- endfor %}

xdut {{ ports | join(' ') }} {{ cell }}

.control
op
{%- for pair in pairs %}
print i(vin_{{ pair.input }}) i(vout_{{ pair.output }})
let ratio_error_pct = (i(vout_{{ pair.output }}) / i(vin_{{ pair.input }}) / {{ pair.ratio }} - 1) * 100
print ratio_error_pct
{%- endfor %}
.endc

.end
