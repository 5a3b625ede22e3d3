* Stand-in for ota_buffer, ideal elements for the enable bench's test only. Off, it draws {vdd_na} nA
* from vdd and {vddl_na} nA from vddl, and ibias sees 1 Gohm to vss. On, vout settles through
* {r_kohm} kohm into the bench's load.
.subckt ota_buffer vdd vss inp inn vo vout ibias en_1v8 vddl
bsupply vdd vss i = v(en_1v8) > 0.9 ? 10u : {vdd_na}n
blogic vddl vss i = {vddl_na}n
rbias ibias vss 1g
bdrive drive vss v = v(en_1v8) > 0.9 ? v(inp) : 0
rdrive drive vout {r_kohm}k
rvo vo vout 1
.ends ota_buffer
