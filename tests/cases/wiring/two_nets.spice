* Hand-written extracted netlist for tests/test_wiring.py: net a in two pieces, 1.5 fF to b and 2 fF to vss.
.subckt two_nets a b vss
X0 a__n1 b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=2.5 l=1
R0 a__n1 a 12.5
C0 a__n1 b 1.0e-15
C1 a b 0.5f
C2 a vss 2000a
C3 b vss 3.0e-15
.ends
