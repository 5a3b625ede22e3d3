# level_shifter and ota_buffer: design note

`level_shifter` turns `in`, a 1.8 V logic signal on `vddl`, into the 3.3 V `out` (en) and `out_b` (en_b) that switch `ota_rlcmfb` on and off. `ota_buffer` is the OTA with the shifter in front of its enable: its pins are the OTA's, with `en_1v8` and `vddl` in place of `en` and `en_b`.

Both cells are laid out. `level_shifter` is extracted with wire resistance and `ota_buffer` with capacitance only (see Extraction of ota_buffer). In the run of this change (`signoff run signoff/level_shifter.toml`, the commit that added the `ota_buffer` layout) switching, switching_mismatch, both power-up rows, ioff and the stretch row delay are met after extraction at every corner and in every sample. The stretch rows enable_settle and area are missed and stand in `signoff/pending`.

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

There is no static current in either state while vddl is present. With vddl absent, `in` and `in_b` are both low, both pull-downs are off, and the latch keeps the state that it powers up in. MSB pulls xb up with vdd, so `out` comes up low and the OTA comes up off. Nothing holds x, though. It is left between the rails, so `out_b` is not at a logic level and the out_b inverter draws current from vdd until vddl comes up.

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
devices, dummies included), and the own layout check passes on the cell and on each of its arrays.

### ota_buffer

![ota_buffer](ota_buffer.png)

`ota_buffer` is written by the same placer from `designs/ota_buffer_floorplan.toml`, which places whole blocks, each by the origin of its own floorplan. The level shifter sits left of the OTA, 3 um from its box, with its vdd rail at the height of the OTA's. The OTA's en and en_b pins lie near its top edge, so the drops from the shifter's outputs up to the link tracks stay under 23 um. The shifter's vss rail reaches the OTA's by a met3 strap from its right end, and the vddl rail stays on the outer edge.

en and en_b run on met4, which no block uses. Each net is a horizontal met4 track with a drop to each pin, and a via stack from the pin's met1 trunk up to met4. en runs over the OTA's vdd rail, which shields it from the OTA's nodes beneath. en_b runs 3.4 um above it, because a first layout with the two tracks 1 um apart over 95 um put 20.8 fF between them, and the two switch in opposite directions. A second layout with the shifter at the bottom had 100 um long drops 0.7 um apart at the shifter's end and still coupled 15.8 fF. The kept layout couples 6.9 fF:

| net | wiring (fF) | largest couplings (fF) |
|---|---|---|
| en | 47.61 | vss 17.65, vdd 15.69, en_b 6.90 |
| en_b | 60.30 | vss 35.54, en 6.90, vdd 6.70, nb 3.75 |

These are the wiring of the OTA and of the links together (`python -m orogen_analog.wiring` on the extracted `ota_buffer`), and the switching bench adds them to its load.

The cell is 228.2 um by 116.4 um, 26554 um2. It passes the kit's KLayout DRC deck, Magic's full rules and LVS with pins and sizes (180 devices and 9 pins). The own layout check finds 113 NMOS and 64 PMOS gates, every row with a dummy at both ends, and closed rings. `checks/hvi_spacing.py` measures 5.415 um from 1.8 V diffusion to HVI and 27.33 um from the vddl n-well to the thick n-wells, as in the shifter alone. `tests/test_placer.py` holds the rails, the links and the pin labels of the placed blocks, and eight bad floorplans that must each be refused with their own message.

### Extraction of ota_buffer

The OTA's own configuration extracts it with wire resistance, which gives 20,044 resistors in `ota_buffer`. On that netlist the enable transient did not run. ngspice stopped with "timestep too small" on a gate node of MT or on t, in power-down before the edge, at ff_2v7_hot, ff_3v6_cold, ss_3v6_hot, tt_2v7 and tt_3v6. The six runs that went on had not ended after 7 to 14 minutes, and were stopped. Sparse in place of KLU, gear integration, itl4 = 100 and cshunt = 1e-17 F each failed at tt_3v6 in the same way. rshunt = 1e12 ohm and gmin = 1e-10 S failed or add leakage of their own to ioff (2.46 and 20.9 nA at tt_3v6 against 0.23 nA). The extracted `ota_rlcmfb` alone, with en and en_b from ideal sources, ran 3 us of the same power-down in 48 s, so even a run that works takes about 15 minutes for the 57 us window.

With capacitance only, a run takes about 20 s, so `ota_buffer` is extracted that way, and the item stays in `signoff/pending` (`extraction:ota_buffer:rc`). Both rows of `ota_buffer` depend little on wire resistance. ioff is a DC current, and the settle of 6 to 13 us is some thousand times longer than any RC of the wiring. ioff does differ between the two extractions, because they assign the shared diffusion strips differently: the source area of the thick NMOS adds up to 426 um2 in one and 124 um2 in the other, and the junction leakage at 125 C follows it. ioff with wire resistance, from the op of the stopped runs, reads 0.15 to 2.45 nA at eleven corners, against 0.15 to 4.56 nA with capacitance only.

## Benches

| bench | set-up | figures |
|---|---|---|
| switching | vdd ramps in 1 us with vddl and `in` at 0 V, vddl ramps at 3 us, `in` rises at 6 us and falls at 8 us; `out` and `out_b` loaded with kit instances of the OTA's switches, sized from `designs/ota_rlcmfb.toml`, and the extracted wiring of en and en_b (47.61 and 60.30 fF in `ota_buffer`) | `powerup_off`, `polarity_ok` (both outputs within 10 % of their rails at fixed times), `delay_ns` (the slowest of the four output edges) |
| enable | `ota_buffer` as a follower into 2 pF, `en_1v8` low at the operating point, then rising at 1 us with vout held at vss by a bench switch until the edge; a window of twice the longest hand start-up at a 2 ns step | `ioff_na` (vdd and vddl pins and the bench's IREF copy), `settle_us` (the last time that vout lies outside 1 % of its final value) |

The enable bench feeds ibias from an IREF copy of W = 4 um, L = 2 um. In power-down ibias rises to vdd, and the 40/20 um copy of the OTA's benches then holds enough charge on its own nodes to hand nb some 0.5 mA at the edge. Before the latch was widened, vout settled in 1.15 us at tt with the 40/20 um copy and in 9.65 us with the small one. The first figure is the bench's, not the OTA's, so the small copy stays. `tests/test_shifter_benches.py` holds ioff at ff_2v7_hot against a second deck in which each device of the buffer stands alone between sources at the bench's power-down node voltages, and the currents of all devices into vss add up to 1.05 nA against the bench's 1.06 nA. It also runs both decks on ideal stand-ins: the slower output in both orders, outputs just inside and just outside the 10 % rail band, ioff summed from known currents, settle against ln 100 R C, and a stand-in with a port missing, which must fail.

## Figures

The extracted columns are from the run of this change and the schematic columns from `signoff sim signoff/level_shifter.toml switching enable --schematic --samples 0` on the same tree. switching, switching_mismatch, powerup_off and powerup_off_mismatch are met at every corner and in all 80 mismatch samples (40 at each of ss_2v7_cold and sf_2v7_cold), on both. `powerup_off` and `powerup_off_mismatch` are rows of our own.

| corner | switching, powerup_off | delay, schematic (ns) | delay, extracted (ns) | ioff, schematic (nA) | ioff, extracted (nA) | start-up by hand (us) | enable_settle, schematic (us) | enable_settle, extracted (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 1, 1 | 8.73 | 10.81 | 0.21 | 0.21 | 23.1 | 8.93 | 9.83 |
| tt_2v7 | 1, 1 | 10.27 | 12.78 | 0.17 | 0.17 | 23.2 | 8.99 | 9.88 |
| tt_3v6 | 1, 1 | 8.37 | 10.34 | 0.23 | 0.23 | 23.1 | 8.89 | 9.82 |
| ss_2v7_hot | 1, 1 | 14.54 | 18.02 | 0.47 | 3.97 | 18.6 | 6.62 | 7.27 |
| ss_2v7_cold | 1, 1 | 10.38 | 13.15 | 0.15 | 0.15 | 27.4 | 12.14 | 13.30 |
| ss_3v6_hot | 1, 1 | 13.01 | 16.19 | 0.54 | 4.04 | 18.5 | 6.26 | 6.91 |
| ff_2v7_hot | 1, 1 | 10.95 | 13.43 | 1.06 | 4.56 | 17.4 | 5.80 | 6.36 |
| ff_3v6_cold | 1, 1 | 5.85 | 7.24 | 0.21 | 0.21 | 26.2 | 10.74 | 11.77 |
| sf_2v7_cold | 1, 1 | 9.25 | 11.70 | 0.15 | 0.15 |  | 11.67 | 12.74 |
| sf_3v6_cold | 1, 1 | 7.65 | 9.55 | 0.21 | 0.21 | 25.4 | 11.55 | 12.67 |
| fs_2v7_hot | 1, 1 | 13.83 | 17.03 | 0.37 | 3.87 | 19.3 | 6.52 | 7.12 |
| fs_3v6_cold | 1, 1 | 6.53 | 8.14 | 0.21 | 0.21 | 28.2 | 11.28 | 12.46 |

At the hot corners ioff grows from the schematic to the extracted cell, because the schematic carries no diffusion areas and the extracted netlist does, with their junction leakage. Cold, the extracted figure equals the schematic one to 2 %.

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

- `enable_settle` (at most 2 us) reads 6.4 to 13.3 us after extraction, and the best of three attempts 7.3 us on the schematic (see Start-up attempts). A kept aid changes the signed-off OTA.
- The stretch row `area` reads 2180 um2 against 1000 um2, with no attempt yet.
- `ota_buffer` is extracted with capacitance only (see Extraction of ota_buffer).
