* device sweep: every g5v0d10v5 geometry of the tables at one corner, gates and drains from shared sources
{%- set probes %}
{%- for device in devices %}{% for parameter in parameters %} @m.{{ device.name }}.m{{ device.model }}[{{ parameter }}]{% endfor %}{% endfor %}
{%- endset %}

* SOURCES
vtop top 0 {vdd}
vgate gate 0 0
vdrain offset 0 0

* DRAINS AND PFET GATES
* Gain 0 holds every drain at the offset from its source; gain 1 adds the gate voltage, for the diode sweep.
endrain ndrain offset gate 0 0
epgate top pgate gate 0 1
epoffset top poffset offset 0 1
epdrain poffset pdrain gate 0 0

* NFET
{%- for device in devices if device.kind == "nfet" %}
{{ device.name }} ndrain gate 0 0 {{ device.model }} W={{ device.w }} L={{ device.l }}
{%- endfor %}

* PFET
{%- for device in devices if device.kind == "pfet" %}
{{ device.name }} pdrain pgate top top {{ device.model }} W={{ device.w }} L={{ device.l }}
{%- endfor %}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save{{ probes }}

* SATURATION
{%- for sweep in saturation %}
alter vdrain dc={{ sweep.vds }}
dc vgate 0 {{ vdd }} {{ vgs_step }}
wrdata {{ sweep.file }}{{ probes }}
{%- endfor %}

* TRIODE
alter vdrain dc=0
dc vgate {{ triode.sweep }}
wrdata {{ triode.file }}{{ probes }}
alter vdrain dc={{ triode.check_vds }}
dc vgate {{ triode.sweep }}
wrdata {{ triode.check_file }}{{ probes }}

* DIODE
alter vdrain dc=0
alter endrain gain=1
alter epdrain gain=1
dc vgate {{ triode.sweep }}
wrdata {{ triode.diode_file }}{{ probes }}

* DRIVE
* The PMOS sources move up to the highest gate voltage, so that the pfets see it too.
alter endrain gain=0
alter epdrain gain=0
alter vtop dc={{ drive.top }}
{%- for run in drive.runs %}
alter vdrain dc={{ run.vds }}
dc vgate {{ drive.sweep }}
wrdata {{ run.file }}{{ probes }}
{%- endfor %}
.endc

.end
