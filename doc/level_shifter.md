# level_shifter and ota_buffer: design note

`level_shifter` turns `in`, a 1.8 V logic signal on `vddl`, into the 3.3 V `out` (en) and `out_b` (en_b) that switch `ota_rlcmfb` on and off. `ota_buffer` is the OTA with the shifter in front of its enable: its pins are the OTA's, with `en_1v8` and `vddl` in place of `en` and `en_b`.

Both cells exist as schematics. Neither has a layout yet, so every binding row of `signoff/level_shifter.toml` stands in `signoff/pending` with its figure on the schematic. The figures below are from `signoff run signoff/level_shifter.toml` at commit 8421ef0, which simulates the schematic where a cell has no layout.

## Circuit

| device | type | drain | gate | source, bulk | W / L (um) | role |
|---|---|---|---|---|---|---|
| MIN | nfet_01v8 | in_b | in | vss | 1 / 0.15 | input inverter on vddl |
| MIP | pfet_01v8 | in_b | in | vddl | 2 / 0.15 | |
| MD1, MD2 | nfet_g5v0d10v5 | xb, x | in, in_b | vss | 5 / 1 | pull-downs |
| MX1, MX2 | pfet_g5v0d10v5 | xb, x | x, xb | vdd | 2 / 2 | cross-coupled latch |
| MON, MOP | nfet, pfet_g5v0d10v5 | out | xb | vss, vdd | 10 / 1, 20 / 1 | output inverter, out follows in |
| MBN, MBP | nfet, pfet_g5v0d10v5 | out_b | x | vss, vdd | 10 / 1, 20 / 1 | output inverter, out_b |
| MSB | pfet_g5v0d10v5 | vdd | xb | vdd | 10 / 4 | skew capacitor, xb to vdd |
| MSX | nfet_g5v0d10v5 | vss | x | vss | 10 / 4 | skew capacitor, x to vss |

There is no static current in either state. With vddl absent, `in` and `in_b` are both low, both pull-downs are off, and the latch keeps the state that it powers up in. MSB pulls xb up with vdd and MSX holds x at vss, so the latch comes up with xb high and `out` low, and the OTA comes up off.

## Sizing

`python -m orogen_analog.sizing` writes `designs/level_shifter.toml` (`src/orogen_analog/sizing/level_shifter.py`). The pull-down must win against the latch PMOS when its gate sees only vddl and the PMOS sees the whole of vdd. The sizing code takes both currents from the logic drive table of `src/orogen_analog/tables/` (vgs at vddl or vdd, vds at vdd/2) at every corner of the level shifter's limits, and requires their ratio to cover three sigma of mismatch. The spread of one device is 13.2 % um over the square root of its W L (4.2 % at 10 um2), taken from the mirror bench, which read 5.9 % for M6 against M5 (10/1 um each) in weak inversion, the worst case for the kit's voff term (design review, second review case 2). So the ratio needed is 1.27.

The output inverters drive the gates of the OTA's switches, 0.47 pF on `out` (SIB and SC) and 1.41 pF on `out_b` (SNB, SVB, SD and SCH) at the oxide's full capacitance. The sizing code takes the fewest 5 um fingers that reach half of vdd within 3 ns at every corner, with the PMOS twice the NMOS. The slow edges run through a latch PMOS charging every gate on x or xb (MX, the inverter and the skew capacitor), which the hand analysis reports as `x_rise_ns`.

The kit's sf corner gives nfet_g5v0d10v5 a lower and pfet_g5v0d10v5 a higher threshold, the opposite of what the name says (design review P10), so the tables hold sf and fs themselves. The weakest pull-down by hand is at ss_3v6_hot, not at sf_3v6_cold as the plan assumed. `tests/test_level_shifter_sizing.py` holds the two currents at sf_3v6_cold against a DC simulation of kit devices within a factor of 1.5, and the delay at tt against the hand x rise plus the out_b edge within a factor of 2 (10.6 ns against 6.6 ns).

| corner | vddl (V) | pull-down (uA) | latch (uA) | ratio | needed | x rise, hand (ns) | out_b edge, hand (ns) | delay, schematic (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 229 | 73.2 | 3.14 | 1.27 | 4.9 | 1.75 | 10.6 |
| tt_2v7 | 1.8 | 226 | 44.4 | 5.09 | 1.27 | 6.6 | 2.32 | 12.6 |
| tt_3v6 | 1.8 | 231 | 89.3 | 2.58 | 1.27 | 4.4 | 1.57 | 10.2 |
| ss_2v7_hot | 1.62 | 123 | 33.5 | 3.67 | 1.27 | 8.8 | 2.83 | 17.9 |
| ss_2v7_cold | 1.62 | 166 | 45.1 | 3.69 | 1.27 | 6.5 | 2.16 | 12.8 |
| ss_3v6_hot | 1.62 | 126 | 65.0 | 1.94 | 1.27 | 6.0 | 1.96 | 16.2 |
| ff_2v7_hot | 1.98 | 256 | 42.4 | 6.05 | 1.27 | 6.9 | 2.53 | 13.3 |
| ff_3v6_cold | 1.98 | 397 | 121.2 | 3.28 | 1.27 | 3.2 | 1.29 | 7.1 |
| sf_2v7_cold | 1.62 | 224 | 46.8 | 4.78 | 1.27 | 6.3 | 2.25 | 11.3 |
| sf_3v6_cold | 1.62 | 228 | 101.9 | 2.23 | 1.27 | 3.8 | 1.43 | 9.4 |
| fs_2v7_hot | 1.62 | 115 | 40.8 | 2.83 | 1.27 | 7.2 | 2.47 | 17.0 |
| fs_3v6_cold | 1.98 | 322 | 115.7 | 2.79 | 1.27 | 3.4 | 1.26 | 7.9 |

## Benches

| bench | set-up | figures |
|---|---|---|
| switching | vdd ramps in 1 us with vddl and `in` at 0 V, vddl ramps at 3 us, `in` rises at 6 us and falls at 8 us; `out` and `out_b` loaded with kit instances of the OTA's switches, sized from `designs/ota_rlcmfb.toml`, and the extracted wiring of en and en_b (18.45 and 37.27 fF at 05c6766) | `powerup_off`, `polarity_ok` (both outputs within 10 % of their rails at fixed times), `delay_ns` (the slowest of the four output edges) |
| enable | `ota_buffer` as a follower into 2 pF, `en_1v8` low at the operating point, then rising at 1 us with vout held at vss by a bench switch until the edge; a window of twice the longest hand start-up at a 2 ns step | `ioff_na` (vdd and vddl pins and the bench's IREF copy), `settle_us` (the last time that vout lies outside 1 % of its final value) |

The enable bench feeds ibias from an IREF copy of W = 4 um, L = 2 um. In power-down ibias rises to vdd, and the 40/20 um copy of the OTA's benches then holds enough charge on its own nodes to hand nb some 0.5 mA at the edge. Before the latch was widened, vout settled in 1.15 us at tt with the 40/20 um copy and in 9.65 us with the small one. The first figure is the bench's, not the OTA's, so the small copy stays. `tests/test_shifter_benches.py` holds ioff at ff_2v7_hot against a second deck in which each device of the buffer stands alone between sources at the bench's power-down node voltages, and the currents of all devices into vss add up to 1.05 nA against the bench's 1.06 nA. It also runs both decks on ideal stand-ins: the slower output in both orders, outputs just inside and just outside the 10 % rail band, ioff summed from known currents, settle against ln 100 R C, and a stand-in with a port missing, which must fail.

## Figures on the schematic

All rows below are met on the schematic at every corner and in all 80 mismatch samples (40 at each of ss_2v7_cold and sf_2v7_cold). `powerup_off` and `powerup_off_mismatch` are rows of our own.

| corner | switching | powerup_off | delay (ns) | ioff (nA) | start-up by hand (us) | enable_settle (us) |
|---|---|---|---|---|---|---|
| tt | 1 | 1 | 10.6 | 0.21 | 23.1 | 9.14 |
| tt_2v7 | 1 | 1 | 12.6 | 0.17 | 23.2 | 9.16 |
| tt_3v6 | 1 | 1 | 10.2 | 0.23 | 23.1 | 9.12 |
| ss_2v7_hot | 1 | 1 | 17.9 | 0.47 | 18.6 | 6.77 |
| ss_2v7_cold | 1 | 1 | 12.8 | 0.15 | 27.4 | 12.33 |
| ss_3v6_hot | 1 | 1 | 16.2 | 0.54 | 18.5 | 6.45 |
| ff_2v7_hot | 1 | 1 | 13.3 | 1.06 | 17.4 | 5.93 |
| ff_3v6_cold | 1 | 1 | 7.1 | 0.21 | 26.2 | 10.99 |
| sf_2v7_cold | 1 | 1 | 11.3 | 0.15 | | 11.87 |
| sf_3v6_cold | 1 | 1 | 9.4 | 0.21 | 25.4 | 11.89 |
| fs_2v7_hot | 1 | 1 | 17.0 | 0.37 | 19.3 | 6.68 |
| fs_3v6_cold | 1 | 1 | 7.9 | 0.21 | 28.2 | 11.51 |

The start-up by hand is C(nb) Vgs(MB)/IREF from `designs/ota_rlcmfb.toml` (the OTA's limits have no sf_2v7_cold). It reads about twice the settle, because it counts the gate capacitance at the final bias and the gates on nb hold less while they are still off.

## Delay attempts

The stretch row `delay` (at most 20 ns) read 26.0 ns at ss_2v7_hot with the first sizing. Each attempt is `signoff sim signoff/level_shifter.toml switching --schematic` on a copy with the sizes changed:

| attempt | latch PMOS (um) | skew capacitors (um) | delay, worst (ns) | least ratio by hand | power-up |
|---|---|---|---|---|---|
| first sizing | 1 / 2 | 10 / 4 | 26.0 at ss_2v7_hot | 3.88 | every corner and sample |
| D1 | 1 / 2 | 10 / 2 | 20.8 at ss_2v7_hot | 3.88 | every corner and sample |
| D2, kept | 2 / 2 | 10 / 4 | 17.9 at ss_2v7_hot | 1.94 | every corner and sample |
| D3 | 2 / 2 | 10 / 2 | 14.5 at ss_2v7_hot | 1.94 | every corner and sample |

D2 keeps the skew capacitors of the first sizing, because the wiring of a layout will add its own imbalance between x and xb.

## Start-up attempts

The stretch row `enable_settle` (at most 2 us) reads 5.9 to 12.3 us. The hand start-up C(nb) Vgs(MB)/IREF says why: after the edge only IREF charges the 7.3 to 7.8 pF of gates on nb (design review V1). Three attempts put a bounded charge onto nb at the edge through a MOS capacitor from en to nb inside `ota_rlcmfb` (nfet_g5v0d10v5 fingers of 10/8 um, gate on en, source and drain on nb). Each is `signoff sim signoff/level_shifter.toml enable --schematic` on a copy whose `cells/ota_buffer.spice` carries the fingers; none is kept, because each changes the signed-off OTA and none meets the row at every corner.

| attempt | kick capacitor | settle, worst (us) | corners over 2 us |
|---|---|---|---|
| none | | 12.3 at ss_2v7_cold | 12 of 12 |
| K3 | 3 fingers, about 0.7 pF | 12.0 at ss_2v7_cold | 12 of 12 |
| K6 | 6 fingers, about 1.4 pF | 10.9 at ss_2v7_cold | 11 of 12 |
| K12 | 12 fingers, about 2.8 pF | 7.3 at ss_2v7_cold | 4 of 12 (ss_2v7_cold, sf_2v7_cold, tt_2v7, fs_3v6_cold) |

With K12 the settle is 0.15 to 0.8 us at eight corners, so the charge is of the right size where it reaches nb. At the cold corners and at 2.7 V it does not. en rises 2 to 5 ns after `in`, but en_b falls only after x has risen, 7 to 18 ns after `in`, and SNB holds nb at vss until then and drains part of the kick. The charge that nb needs is also largest cold, where Vgs(MB) is highest. An aid that acts after SNB has let go (a kick from the falling en_b through an inverting stage, or en_b taken from en so that the two edges meet) is the next attempt.

## Open

- Neither cell has a layout, so no row is met after extraction. The area row, the own check of the 1.8 V spacing to the HVI marker (which signoff's DRC does not check, design review P11) and the extraction wait for it.
- `enable_settle` (at most 2 us) reads 5.9 to 12.3 us, and the best of three attempts 7.3 us (see Start-up attempts). A kept aid changes the signed-off OTA.
- The fault `pulldown_small` needs the layout, because a fault must turn a met row into a failed one.
