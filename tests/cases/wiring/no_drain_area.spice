* Hand-written extracted netlist for tests/test_wiring.py: a device on net a without ad and pd.
.subckt no_drain_area a b vss
X0 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
C0 a vss 1f
.ends
