* Stand-in for level_shifter, ideal elements for the switching bench's test only. in reaches each output
* through its own RC of {out_ns} ns and {out_b_ns} ns into an ideal buffer scaled from 1.8 V to vdd;
* out is offset by {offset} of vdd, and out_b is the complement.
.subckt level_shifter in out out_b vdd vddl vss
rout in in_out {out_ns}k
cout in_out vss 1p
rout_b in in_out_b {out_b_ns}k
cout_b in_out_b vss 1p
bout out vss v = v(vdd) * (v(in_out) / 1.8 + {offset})
bout_b out_b vss v = v(vdd) * (1 - v(in_out_b) / 1.8)
.ends level_shifter
