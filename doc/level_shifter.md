# level_shifter and ota_buffer: design note

`level_shifter` turns `in`, a 1.8 V logic signal on `vddl`, into the 3.3 V `out` (en) and `out_b` (en_b) that switch `ota_rlcmfb` on and off. `ota_buffer` is the OTA with the shifter in front of its enable: its pins are the OTA's, with `en_1v8` and `vddl` in place of `en` and `en_b`.

`level_shifter` is laid out and signed off after extraction with wire resistance: `signoff run signoff/level_shifter.toml` at commit 24f1d09 ends SIGNOFF OPEN, with the switching, switching_mismatch and both power-up rows met at every corner and in every sample, and only `ioff` open, because `ota_buffer` has no layout yet. The figures of `ota_buffer` below are from its schematic, which signoff simulates where a cell has no layout.

## Circuit

| device | type | drain | gate | source, bulk | W / L (um) | role |
|---|---|---|---|---|---|---|
| MIN | nfet_01v8 | in_b | in | vss | 1 / 0.15 | input inverter on vddl |
| MIP | pfet_01v8 | in_b | in | vddl | 2 / 0.15 | |
| MD1, MD2 | nfet_g5v0d10v5 | xb, x | in, in_b | vss | 5 / 1 | pull-downs |
| MX1, MX2 | pfet_g5v0d10v5 | xb, x | x, xb | vdd | 2 / 2 | cross-coupled latch |
| MON, MOP | nfet, pfet_g5v0d10v5 | out | xb | vss, vdd | 10 / 1, 20 / 1 | output inverter, out follows in |
| MBN, MBP | nfet, pfet_g5v0d10v5 | out_b | x | vss, vdd | 10 / 1, 20 / 1 | output inverter, out_b |
| MSB | pfet_g5v0d10v5 | vdd | xb | vdd | 10 / 2 | skew capacitor, xb to vdd |
| MSX | nfet_g5v0d10v5 | vss | x | vss | 10 / 2 | skew capacitor, x to vss |

There is no static current in either state. With vddl absent, `in` and `in_b` are both low, both pull-downs are off, and the latch keeps the state that it powers up in. MSB pulls xb up with vdd and MSX holds x at vss, so the latch comes up with xb high and `out` low, and the OTA comes up off.

## Sizing

`python -m orogen_analog.sizing` writes `designs/level_shifter.toml` (`src/orogen_analog/sizing/level_shifter.py`). The pull-down must win against the latch PMOS when its gate sees only vddl and the PMOS sees the whole of vdd. The sizing code takes both currents from the logic drive table of `src/orogen_analog/tables/` (vgs at vddl or vdd, vds at vdd/2) at every corner of the level shifter's limits, and requires their ratio to cover three sigma of mismatch. The spread of one device is 13.2 % um over the square root of its W L (4.2 % at 10 um2), taken from the mirror bench, which read 5.9 % for M6 against M5 (10/1 um each) in weak inversion, the worst case for the kit's voff term (design review, second review case 2). So the ratio needed is 1.27.

The output inverters drive the gates of the OTA's switches, 0.47 pF on `out` (SIB and SC) and 1.41 pF on `out_b` (SNB, SVB, SD and SCH) at the oxide's full capacitance. The sizing code takes the fewest 5 um fingers that reach half of vdd within 3 ns at every corner, with the PMOS twice the NMOS. The slow edges run through a latch PMOS charging every gate on x or xb (MX, the inverter and the skew capacitor), which the hand analysis reports as `x_rise_ns`.

The kit's sf corner gives nfet_g5v0d10v5 a lower and pfet_g5v0d10v5 a higher threshold, the opposite of what the name says (design review P10), so the tables hold sf and fs themselves. The weakest pull-down by hand is at ss_3v6_hot, not at sf_3v6_cold as the plan assumed. `tests/test_level_shifter_sizing.py` holds the two currents at sf_3v6_cold against a DC simulation of kit devices within a factor of 1.5, and the delay at tt against the hand x rise plus the out_b edge within a factor of 2 (8.7 ns on the schematic against 5.4 ns). The delay columns are `signoff sim signoff/level_shifter.toml switching --schematic --samples 0` and the run at 24f1d09.

| corner | vddl (V) | pull-down (uA) | latch (uA) | ratio | needed | x rise, hand (ns) | out_b edge, hand (ns) | delay, schematic / extracted (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 229 | 73.2 | 3.14 | 1.27 | 3.6 | 1.75 | 8.7 / 10.8 |
| tt_2v7 | 1.8 | 226 | 44.4 | 5.09 | 1.27 | 4.8 | 2.32 | 10.2 / 12.9 |
| tt_3v6 | 1.8 | 231 | 89.3 | 2.58 | 1.27 | 3.2 | 1.57 | 8.3 / 10.3 |
| ss_2v7_hot | 1.62 | 123 | 33.5 | 3.67 | 1.27 | 6.4 | 2.83 | 14.6 / 18.1 |
| ss_2v7_cold | 1.62 | 166 | 45.1 | 3.69 | 1.27 | 4.7 | 2.16 | 10.4 / 13.1 |
| ss_3v6_hot | 1.62 | 126 | 65.0 | 1.94 | 1.27 | 4.4 | 1.96 | 13.0 / 16.2 |
| ff_2v7_hot | 1.98 | 256 | 42.4 | 6.05 | 1.27 | 5.1 | 2.53 | 10.9 / 13.4 |
| ff_3v6_cold | 1.98 | 397 | 121.2 | 3.28 | 1.27 | 2.4 | 1.29 | 5.8 / 7.3 |
| sf_2v7_cold | 1.62 | 224 | 46.8 | 4.78 | 1.27 | 4.6 | 2.25 | 9.1 / 11.6 |
| sf_3v6_cold | 1.62 | 228 | 101.9 | 2.23 | 1.27 | 2.8 | 1.43 | 7.6 / 9.5 |
| fs_2v7_hot | 1.62 | 115 | 40.8 | 2.83 | 1.27 | 5.3 | 2.47 | 13.8 / 17.1 |
| fs_3v6_cold | 1.98 | 322 | 115.7 | 2.79 | 1.27 | 2.5 | 1.26 | 6.5 / 8.1 |

## Layout

The top cell is written by the placer from `designs/level_shifter_floorplan.toml`, as the OTAs are
(`doc/ota_rlcmfb.md`). It places four arrays of the array writer as subcells (`doc/primitives.md`):

| array | devices | well and ring | size (um) |
|---|---|---|---|
| `shifter_nmos` | MD1, MD2, MON, MBN, MSX | substrate, p+ on vss | 23.4 x 27.8 |
| `shifter_pmos` | MX1, MX2, MOP, MBP, MSB | n-well, n+ on vdd | 30.2 x 26.2 |
| `shifter_nmos_1v8` | MIN | substrate, p+ on vss | 7.1 x 6.1 |
| `shifter_pmos_1v8` | MIP | own n-well, n+ on vddl | 7.4 x 6.9 |

The thick NMOS sits in the middle and the thick PMOS on its right. The 1.8 V arrays stand in a
column on the left, MIP above MIN. in and in_b run in the channel between that column and the thick
NMOS, and out, out_b, x and xb in the channel between the thick arrays. x and xb take the tracks of
the two arrays that face each other, so each runs only across the channel between them. vdd and vss run on met3
rails across the top and bottom. vddl is the placer's third supply, a met3 rail down the left edge
that the ring of MIP reaches by a met3 strap from its top left corner. Every pin is labelled in the
top cell: vdd, vss and vddl on met3, in, out and out_b on the top of their trunks.

The 1.8 V devices keep clear of the thick ones. Magic draws the HVI marker 0.215 um outside the ring
of a thick NMOS and over the whole n-well of a thick PMOS, and the kit's rule difftap.23 asks 0.18 um
from 1.8 V diffusion to the marker. The vddl
n-well must lie 2.0 um from the vdd n-well (nwell.8). signoff's decks do not check difftap.23, so
`checks/hvi_spacing.py` measures both on the GDS (`doc/primitives.md`):

| spacing | rule | drawn |
|---|---|---|
| 1.8 V diffusion or tap to the HVI marker | 0.18 um (difftap.23) | 5.415 um |
| vddl n-well to the vdd n-well | 2.0 um (nwell.8) | 27.33 um |

The cell is 67.4 um by 32.4 um, 2180 um2, so the stretch row `area` (at most 1000 um2) is missed. The boxes of the four arrays alone take 1532 um2. The latch PMOS went from 1/2 um to 2/2 um in 0.5 um fingers (attempt D2), which widened its row and moved `shifter_pmos` 3.2 um to the right, and the skew capacitors from L = 4 um to 2 um (D3) left the floorplan as it was. No attempt at the area has been made yet.

The cell passes the kit's KLayout DRC deck, Magic's full rules and LVS with pins and sizes (48
devices, dummies included) in the run at 24f1d09, and the own layout check passes on the cell and on each of its arrays.

## Benches

| bench | set-up | figures |
|---|---|---|
| switching | vdd ramps in 1 us with vddl and `in` at 0 V, vddl ramps at 3 us, `in` rises at 6 us and falls at 8 us; `out` and `out_b` loaded with kit instances of the OTA's switches, sized from `designs/ota_rlcmfb.toml`, and the extracted wiring of en and en_b (18.45 and 37.27 fF at 05c6766) | `powerup_off`, `polarity_ok` (both outputs within 10 % of their rails at fixed times), `delay_ns` (the slowest of the four output edges) |
| enable | `ota_buffer` as a follower into 2 pF, `en_1v8` low at the operating point, then rising at 1 us with vout held at vss by a bench switch until the edge; a window of twice the longest hand start-up at a 2 ns step | `ioff_na` (vdd and vddl pins and the bench's IREF copy), `settle_us` (the last time that vout lies outside 1 % of its final value) |

The enable bench feeds ibias from an IREF copy of W = 4 um, L = 2 um. In power-down ibias rises to vdd, and the 40/20 um copy of the OTA's benches then holds enough charge on its own nodes to hand nb some 0.5 mA at the edge. Before the latch was widened, vout settled in 1.15 us at tt with the 40/20 um copy and in 9.65 us with the small one. The first figure is the bench's, not the OTA's, so the small copy stays. `tests/test_shifter_benches.py` holds ioff at ff_2v7_hot against a second deck in which each device of the buffer stands alone between sources at the bench's power-down node voltages, and the currents of all devices into vss add up to 1.05 nA against the bench's 1.06 nA. It also runs both decks on ideal stand-ins: the slower output in both orders, outputs just inside and just outside the 10 % rail band, ioff summed from known currents, settle against ln 100 R C, and a stand-in with a port missing, which must fail.

## Figures

switching, switching_mismatch, powerup_off and powerup_off_mismatch are met after extraction at every corner and in all 80 mismatch samples (40 at each of ss_2v7_cold and sf_2v7_cold) in the run at 24f1d09. `powerup_off` and `powerup_off_mismatch` are rows of our own. ioff and enable_settle are read on the schematic of `ota_buffer`.

| corner | switching | powerup_off | ioff, schematic (nA) | start-up by hand (us) | enable_settle, schematic (us) |
|---|---|---|---|---|---|
| tt | 1 | 1 | 0.21 | 23.1 | 8.93 |
| tt_2v7 | 1 | 1 | 0.17 | 23.2 | 8.99 |
| tt_3v6 | 1 | 1 | 0.23 | 23.1 | 8.89 |
| ss_2v7_hot | 1 | 1 | 0.47 | 18.6 | 6.62 |
| ss_2v7_cold | 1 | 1 | 0.15 | 27.4 | 12.14 |
| ss_3v6_hot | 1 | 1 | 0.54 | 18.5 | 6.26 |
| ff_2v7_hot | 1 | 1 | 1.06 | 17.4 | 5.80 |
| ff_3v6_cold | 1 | 1 | 0.21 | 26.2 | 10.74 |
| sf_2v7_cold | 1 | 1 | 0.15 |  | 11.67 |
| sf_3v6_cold | 1 | 1 | 0.21 | 25.4 | 11.55 |
| fs_2v7_hot | 1 | 1 | 0.37 | 19.3 | 6.52 |
| fs_3v6_cold | 1 | 1 | 0.21 | 28.2 | 11.28 |

The slow edge is out_b falling, which waits for x to rise through the latch PMOS MX2. Extraction adds about 25 % to the delay, because x and xb carry 30.8 and 28.8 fF of wiring (`python -m orogen_analog.wiring build/extracted/level_shifter.spice x xb`), most of it inside the arrays. With wire resistance a switching run of the extracted cell took 49.6 s on one core under ngspice's default solver and 17.6 s under KLU with the same figures, so the configuration runs KLU as the OTA's does, and the bench's 5 ns step shortens it further.

The start-up by hand is C(nb) Vgs(MB)/IREF from `designs/ota_rlcmfb.toml` (the OTA's limits have no sf_2v7_cold). It reads about twice the settle, because it counts the gate capacitance at the final bias and the gates on nb hold less while they are still off.

## Delay attempts

The stretch row `delay` (at most 20 ns) read 26.0 ns at ss_2v7_hot on the schematic with the first sizing. Each attempt is `signoff sim signoff/level_shifter.toml switching --schematic` on a copy with the sizes changed, and the last two also the whole run on the layout:

| attempt | latch PMOS (um) | skew capacitors (um) | delay on the schematic, worst (ns) | after extraction (ns) | least ratio by hand | power-up |
|---|---|---|---|---|---|---|
| first sizing | 1 / 2 | 10 / 4 | 26.0 at ss_2v7_hot | 30.7 (first layout) | 3.88 | every corner and sample |
| D1 | 1 / 2 | 10 / 2 | 20.8 at ss_2v7_hot | | 3.88 | every corner and sample |
| D2 | 2 / 2 | 10 / 4 | 17.9 at ss_2v7_hot | 21.4 at ss_2v7_hot | 1.94 | every corner and sample |
| D3, kept | 2 / 2 | 10 / 2 | 14.6 at ss_2v7_hot | 18.1 at ss_2v7_hot | 1.94 | every corner and sample, also after extraction |

D2 was kept on the schematic, because it held the larger skew capacitors, but it missed the row after extraction at two corners, so D3 replaced it.

## Start-up attempts

The stretch row `enable_settle` (at most 2 us) read 5.9 to 12.3 us with the skew capacitors at L = 4 um, when these attempts ran, and reads 5.8 to 12.1 us now. The hand start-up C(nb) Vgs(MB)/IREF says why: after the edge only IREF charges the 7.3 to 7.8 pF of gates on nb (design review V1). Three attempts put a bounded charge onto nb at the edge through a MOS capacitor from en to nb inside `ota_rlcmfb` (nfet_g5v0d10v5 fingers of 10/8 um, gate on en, source and drain on nb). Each is `signoff sim signoff/level_shifter.toml enable --schematic` on a copy whose `cells/ota_buffer.spice` carries the fingers; none is kept, because each changes the signed-off OTA and none meets the row at every corner.

| attempt | kick capacitor | settle, worst (us) | corners over 2 us |
|---|---|---|---|
| none | | 12.3 at ss_2v7_cold | 12 of 12 |
| K3 | 3 fingers, about 0.7 pF | 12.0 at ss_2v7_cold | 12 of 12 |
| K6 | 6 fingers, about 1.4 pF | 10.9 at ss_2v7_cold | 11 of 12 |
| K12 | 12 fingers, about 2.8 pF | 7.3 at ss_2v7_cold | 4 of 12 (ss_2v7_cold, sf_2v7_cold, tt_2v7, fs_3v6_cold) |

With K12 the settle is 0.15 to 0.8 us at eight corners, so the charge is of the right size where it reaches nb. At the cold corners and at 2.7 V it does not. en rises 2 to 5 ns after `in`, but en_b falls only after x has risen, 7 to 18 ns after `in`, and SNB holds nb at vss until then and drains part of the kick. The charge that nb needs is also largest cold, where Vgs(MB) is highest. An aid that acts after SNB has let go (a kick from the falling en_b through an inverting stage, or en_b taken from en so that the two edges meet) is the next attempt.

## Fault

`pulldown_small` (`tests/faults/pulldown_small.patch`) draws MD1 and MD2 at 1/1 um in 0.5 um fingers in place of 5/1 um, in the sizing record and in `shifter_nmos`, so that the latch wins. In the run at 24f1d09 it is caught by the switching row, which fails at eight corners. The hand ratio of the patched pull-down to the latch PMOS, from the same tables, named eleven of the twelve corners right: it is under 1 at every corner that failed, and at ff_3v6_cold (0.73), which switched.

| corner | tt | tt_2v7 | tt_3v6 | ss_2v7_hot | ss_2v7_cold | ss_3v6_hot | ff_2v7_hot | ff_3v6_cold | sf_2v7_cold | sf_3v6_cold | fs_2v7_hot | fs_3v6_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ratio by hand | 0.65 | 1.04 | 0.53 | 0.68 | 0.70 | 0.36 | 1.32 | 0.73 | 1.06 | 0.50 | 0.54 | 0.55 |
| switching, patched and extracted | 0 | 1 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 0 |

## Open

- `ota_buffer` has no layout, so `ioff` is met on the schematic only.
- `enable_settle` (at most 2 us) reads 5.8 to 12.1 us, and the best of three attempts 7.3 us (see Start-up attempts). A kept aid changes the signed-off OTA.
- The stretch row `area` reads 2180 um2 against 1000 um2, with no attempt yet.
