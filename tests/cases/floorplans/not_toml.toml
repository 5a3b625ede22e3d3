# Garbled on purpose, for tests/test_placer.py.
cell = "ota_conventional"
[[array]
cell = 
