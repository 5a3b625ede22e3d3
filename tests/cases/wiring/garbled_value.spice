* Hand-written extracted netlist for tests/test_wiring.py with a capacitor value that is not a number.
.subckt garbled a vss
C0 a vss twelve
.ends
