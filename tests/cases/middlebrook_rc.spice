* Two copies of an inverting VCVS amplifier, 1000 with a pole at 10 kHz and 10 kohm out,
* driving 10 kohm || 3.183 pF, broken and injected as the loopgain bench breaks the OTA.
.subckt inverting_amplifier in out
eamp gain 0 0 in 1000
rpole gain pole 1k
cpole pole 0 15.9155n
ebuffer buffer 0 pole 0 1
rout buffer out 10k
.ends inverting_amplifier

* VOLTAGE INJECTION
vinj y x dc 0 ac 1
xvoltage y x inverting_amplifier
rload_voltage y 0 10k
cload_voltage y 0 3.183p

* CURRENT INJECTION
vbri yi xi 0
iinj 0 xi dc 0 ac 1
xcurrent yi xi inverting_amplifier
rload_current yi 0 10k
cload_current yi 0 3.183p
