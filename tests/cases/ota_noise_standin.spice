* Stand-in for the noise bench: an ideal follower behind a -10 kohm input resistor, whose thermal
* noise power is negative. The guard test swaps in +10 kohm for the positive case.
.subckt ota_rlcmfb vdd vss inp inn vo vout ibias en en_b
rnoise inp noisy -10k
eamp vo vss noisy inn 1e5
vs vo vout 0
rbias ibias vss 1Meg
.ends ota_rlcmfb
