* stand-in of the level shifter's netlist, ports on a continuation line
.subckt level_shifter in out
+ out_b vdd vddl vss
.ends level_shifter
