* Written by tests/cases/make_edge_standins.py; SR+ = 4 V/us and SR- = 12 V/us.
.subckt ota_rlcmfb vdd vss inp inn vo vout ibias en en_b
bout 0 vo i = max(min(1m * (v(inp) - v(inn)), 8u), -24u)
rout vo vss 1G
rs vo vout 100
cout vo vss 5f
cin inn vss 5f
rsupply vdd vss 330k
rnb ibias nb 1k
rbias nb vss 1Meg
.ends ota_rlcmfb
