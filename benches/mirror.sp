* mirror bench: mirror_nmos outputs held at their input voltages, reference from vdd through bench PMOS sources

vdd vdd 0 {vdd}
vss vss 0 0

* BENCH PMOS SOURCES
iset_nb pset_nb 0 0.25u
xpset_nb pset_nb pset_nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
xpref_nb feed_nb pset_nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
vin_nb feed_nb nb 0
iset_d pset_d 0 2.5u
xpset_d pset_d pset_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
xpref_d feed_d pset_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
vin_d feed_d d 0

* OUTPUTS HELD AT THE INPUT VOLTAGE
ehold_t hold_t 0 nb 0 1
vout_t hold_t t 0
ehold_vo hold_vo 0 d 0 1
vout_vo hold_vo vo 0

xdut nb t d vo vss mirror_nmos

.control
op
print i(vin_nb) i(vout_t)
let ratio_error_pct = (i(vout_t) / i(vin_nb) / 20 - 1) * 100
print ratio_error_pct
print i(vin_d) i(vout_vo)
let ratio_error_pct = (i(vout_vo) / i(vin_d) / 1 - 1) * 100
print ratio_error_pct
.endc

.end
