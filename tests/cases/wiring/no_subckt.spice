* Hand-written file for tests/test_wiring.py that holds capacitors but no subcircuit.
C0 a vss 1f
