* Stand-in for pair_nmos with 9 fingers of M1 against 8 of M2, W = 2.5 um, L = 1 um.
* Typed out by make_primitive_standins.py beside it.
.subckt pair_nmos a b inp inn t vss
XM1_0 a inp t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM1_1 a inp t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM1_2 a inp t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM1_3 a inp t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM1_4 a inp t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM1_5 a inp t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM1_6 a inp t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM1_7 a inp t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM1_8 a inp t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM2_0 b inn t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM2_1 b inn t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM2_2 b inn t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM2_3 b inn t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM2_4 b inn t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM2_5 b inn t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM2_6 b inn t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
XM2_7 b inn t vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
.ends pair_nmos
