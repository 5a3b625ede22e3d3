* Written by tests/cases/make_edge_standins.py; 2 V/us on both edges.
.subckt ota_conventional vdd vss inp inn vo ibias
bout 0 vo i = max(min(1m * (v(inp) - v(inn)), 4u), -4u)
rout vo vss 1G
cout vo vss 5f
cin inn vss 5f
rsupply vdd vss 330k
rnb ibias nb 1k
rbias nb vss 1Meg
.ends ota_conventional
