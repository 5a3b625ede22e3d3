* Stand-in for level_shifter, ideal elements for the switching bench's test only. out follows in after
* {out_ns} ns, offset by {offset} of vdd, and out_b follows its complement after {out_b_ns} ns.
.subckt level_shifter in out out_b vdd vddl vss
tout in 0 in_out 0 z0=50 td={out_ns}n
rout in_out 0 50
tout_b in 0 in_out_b 0 z0=50 td={out_b_ns}n
rout_b in_out_b 0 50
bout out vss v = (v(in_out) > 0.9 ? v(vdd) : 0) + {offset} * v(vdd)
bout_b out_b vss v = v(in_out_b) > 0.9 ? 0 : v(vdd)
.ends level_shifter
