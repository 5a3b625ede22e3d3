# Primitives

The OTAs are laid out from five primitives. Each is written by the library as a Magic script from a
record in `designs/`, and each is signed off alone by `signoff run signoff/primitives.toml`, so that
the copy placed in an OTA carries the same drawing. The MOS arrays are rows of two-finger units
(source, drain, source), so every shared strip and both row ends are a source net. Each row ends in
a dummy finger whose diffusion is on that source net and whose gate is tied to the ring, which is the
off rail of every array here. The schematic netlists in `cells/` list every dummy.

| cell | devices | pattern | well and ring | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|
| `pair_nmos` | M1, M2 (W = 20 um, L = 1 um) | ABBA over BAAB | substrate, p+ on vss | 21.2 x 17.3 | 366 | 32.2 |
| `mirror_nmos` | MB, MT (1:20, L = 8 um); M5, M6 (L = 1 um) | MT in three rows around MB, M5 and M6 in a fourth | substrate, p+ on vss | 140.2 x 51.5 | 7214 | 245.3 |
| `mirror_pmos` | M3P, M3, M4, M4P (W = 10 um, L = 2 um) | one row, outputs outside | n-well, n+ on vdd | 29.5 x 14.7 | 432 | 80.0 |
| `triode_resistor` | MR1, MR2 (W = 2 um, L = 4 um) | MR1 over MR2, one unit each | own n-well, n+ on c | 23.1 x 11.9 | 273 | 47.1 |
| `poly_resistor` | Rs, res_high_po 0.69 um by 17 um | one strip, a dummy strip on each side | substrate, p+ on vss | 7.3 x 24.4 | 178 | 3.3 |

Areas and wiring capacitance are from `signoff run signoff/primitives.toml` at commit 05c6766
(SIGNOFF PASS), and sizes are the cells' bounding boxes in the GDS. The run also ran DRC (the kit's KLayout deck and Magic's full rules), LVS with pins and
sizes, extraction and the three layout faults below.

In `mirror_pmos` the M3 and M4 units sit in the middle and each output device on its own side, so the
a side and the b side mirror each other about the OTA's axis. MR1 and MR2 sit in one n-well tied to
c, with their own n+ ring on c, because with their bulk on vdd the replica chain runs out of headroom
at ss_2v7_cold. The well's capacitance to the substrate hangs on c, so the triode array is kept small
(`doc/ota_rlcmfb.md`). Rs is drawn as one strip, and each end also reaches both sides of the ring on
a met2 track. The record also takes several strips in series (turning at alternate ends) or in
parallel. Magic reports a res_high_po body 0.16 um longer than its drawn xhrpoly, so the writer draws
the body that much shorter, and the extracted strip is as long as the record says.

In every array the strip tracks run with the source track between the two halves of the drains, so
that a and b never run side by side. In the earlier triode array this cut the extracted a to b
capacitance from 12.1 fF to 4.2 fF, in the pair from 4.6 fF to 1.9 fF and in `mirror_pmos` from 2.3 fF
to 0.4 fF (extracted netlists of the runs at 3c88196 and 7a09d00).

The record of an array may also give each port the side where its tracks leave the array (`exits`).
A track then runs from its own landings to that side only, which keeps a and b short. A row may be
aligned to the left or right end of the longer row (`align`), which `mirror_nmos` uses to put M5 and
M6 at the end where d and vo leave. An array has one to six rows. `mirror_nmos` folds MT into three
rows of seven units with MB in the middle of the middle row, and its record lists MB and MT under
`centroid`. The writer pads the gaps between those rows equally and refuses the record if the units
of any listed device are not centred on the box of the group, so both mirrors share one centroid in
both directions. Between rows of MT a p+ tap strip, joined to the ring at both ends, keeps every
diffusion within 15 um of a tap (rule LU.2), and the writer refuses a record whose gate region has no
room for it. `tests/test_layout_writer.py` gives it an off-centre MB and a pattern whose MT centroid
is off the array's centre, and both are refused. An inner dummy, with its gate on the off rail, may stand between
two units whose facing strips are on different nets, and the writer refuses one between strips of a
single net. On fingers narrower than 0.57 um the mcon keeps its full height above the diffusion, which
the 0.5 um fingers of the supply switches need (LVS found their strips open before).

## Arrays placed only in the OTAs

These arrays are drawn by the same writer and are checked in the OTAs, by DRC, LVS and the own layout
check. They have no sign-off of their own.

| cell | devices | pattern | well and ring |
|---|---|---|---|
| `bias_nmos` | SD, MN, SVB over SNB and SIB (W = 20 um, L = 8 um) | SIB behind an inner dummy, because its sources are on nb | substrate, p+ on vss |
| `replica_pmos` | MC2 (W = 4 um, L = 4 um) | one unit in each row | own n-well, n+ on cr (c') |
| `supply_pmos` | SCH and SC (L = 1 um) over MC1 (L = 2 um) | MC1 in its own row, its source sr inside the array | n-well, n+ on vdd |
| `mirror_pmos_diode` | M3, M4 diode-connected, M3P, M4P | as `mirror_pmos` | n-well, n+ on vdd |

## Arrays of the level shifter

`level_shifter` places four arrays of the same writer (`doc/level_shifter.md`). Each row of a thick
array has its own L and finger width, so the records give them as `[[row]]` tables. The skew
capacitors MSX and MSB have every strip on the ring's net, so their dummies sit on it on both sides.

| cell | devices | rows, bottom first | well and ring | size (um) |
|---|---|---|---|---|
| `shifter_nmos` | MSX (10/4); MON, MBN (10/1); MD1, MD2 (5/1, 2.5 um fingers) | `DSD`, `DOBD`, `DAED` | substrate, p+ on vss | 23.4 x 27.8 |
| `shifter_pmos` | MX1, MX2 (1/2, 0.5 um fingers); MOP, MBP (20/1); MSB (10/4) | `DXYD`, `DOOBBD`, `DSD` | n-well, n+ on vdd | 23.8 x 26.2 |
| `shifter_nmos_1v8` | MIN (1/0.15, 0.5 um fingers) | `DAD` | substrate, p+ on vss | 7.1 x 6.1 |
| `shifter_pmos_1v8` | MIP (2/0.15, 1 um fingers) | `DAD` | own n-well, n+ on vddl | 7.4 x 6.9 |

The sizes are the bounding boxes of the subcells in `build/gds/level_shifter.gds`, HVI marker and
implants included.

## Benches

| bench | set-up | figure |
|---|---|---|
| mirror | both mirrors of `mirror_nmos`, outputs held at their input voltage | ratio_error_pct |
| pair | tail from a 5 uA bench source, drains held 1.1 V below vdd, differential input swept over +-50 mV | offset_mv, the input that balances the drain currents |
| poly_resistor | ends held 0.1 V apart about vdd/2 | r_ohm, and error_pct against the drawn resistance (8532.43 ohm at 17 um) |
| triode | c from one load diode at 2.5 uA, vbr from the replica chain (MC1, MC2) with a 0.25 uA bench sink, each drain held at c with 1 V of ac at 1 Hz | r_kohm of MR1 and of MR2 |

The figures after extraction, from the run at 05c6766:

| corner | poly_resistor error (%) | triode r (kohm) | triode r by hand (kohm) |
|---|---|---|---|
| tt | 0.00 | 1382 | 1337 |
| tt_2v7 | 0.00 | 1382 | 1327 |
| tt_3v6 | 0.00 | 1382 | 1341 |
| ss_2v7_hot | 18.56 | 1403 | 1366 |
| ss_2v7_cold | 8.97 | 1153 | 1112 |
| ss_3v6_hot | 18.56 | 1403 | 1377 |
| ff_2v7_hot | -8.22 | 1550 | 1520 |
| ff_3v6_cold | -15.64 | 1410 | 1402 |
| sf_2v7_hot | 5.85 | 1540 | 1515 |
| sf_3v6_cold | -2.72 | 1351 | 1398 |
| fs_2v7_hot | 5.85 | 1446 | 1370 |
| fs_3v6_cold | -2.72 | 1246 | 1129 |

The poly_resistance row (at most 30 % either way) is met at every corner, with 18.56 % at the
ss corners where the kit's sheet resistance is high and the temperature adds to it. The hand column
of the triode is the sizing code's r at each corner (`designs/ota_rlcmfb.toml`). The triode spreads
from 1153 to 1550 kohm, because vbr tracks c through the replica chain. Both devices read the
same value at each corner, as they must without mismatch. The pair's offset sigma is 2.68 mV over 40
samples at tt, inside the 3 mV stretch row.

`tests/test_primitive_benches.py` compares the figures with hand calculations at tt on the schematic
netlists. The strip resistance is compared with one head of 345.8 ohm um over w + 0.156 um and 325
ohm/sq over l + 0.247 um by w, within 3 %. The triode is compared with the sizing code's r within a
factor of 1.33. The pair with one more finger on one side of nine must read ln(9/8) over gm/Id of the
pair, against that side, within a factor of 0.7 to 1.4. Stand-ins at 1.31 and 0.69 times the drawn
resistance read just past each limit of the poly_resistance row.

## Own layout check

`checks/layout_check.py` reads a GDS with KLayout, flattens it and finds every gate (poly over
diffusion). Each NMOS gate must lie in the hole of a closed p+ tap ring outside n-well, and each PMOS
gate in the hole of a closed n+ tap ring inside n-well. The gates that cut one diffusion island form a
row, and the first and last gate of every row must be dummies, which the check finds by their poly
being on the net of the enclosing ring. It prints one line per cell and exits 1 on a miss, and 2 when
it cannot run (a missing or garbled file, no top cell, no gate). `make layout-check` runs it on the twelve
MOS arrays, on both OTAs and on `level_shifter` after building them from this folder's sources, and
`make test` runs it in CI. It does not apply to `poly_resistor`, which has no gate.

| fault | patch | caught by |
|---|---|---|
| ring_removed | the guard-ring writer paints no tap and no tap contact | `make layout-check`: no closed p+ tap ring around nmos gate |
| dummies_removed | the array writer leaves out every dummy finger | `make layout-check`: not a dummy tied to the ring |
| spacing_cut | poly.8 cut from 0.13 um to 0.10 um in `pdk.py` | the kit's DRC (Magic: 56 poly.8 errors in `mirror_nmos`, among others) |

`tests/test_layout_check.py` runs the check on each MOS array and on copies of them with the ring
removed, the dummy fingers removed, the dummy ties cut, a slot across one side of the ring and the
ring's implant swapped, each of which must fail with its message, and on a missing and a garbled GDS.
Two of the arrays, placed as subcells of one top cell with one turned by 90 degrees, pass as well.

signoff's decks do not check the spacing of 1.8 V diffusion to the HVI marker (difftap.23, 0.18 um),
so `checks/hvi_spacing.py` measures it on the GDS, together with the spacing of a 1.8 V n-well to an
n-well inside the marker (nwell.8, 2.0 um). Diffusion or tap outside the marker counts as 1.8 V, and
so does an n-well that does not touch it. Diffusion that crosses the marker's edge fails. `make
layout-check` runs it on `level_shifter`. `tests/test_hvi_spacing.py` moves the 1.8 V NMOS towards the
thick NMOS, and the 1.8 V PMOS to the right of the thick PMOS, to each limit and one grid step
(0.005 um) past it, and the copies past the limits fail.

## In the OTA

The OTA layout (`doc/ota_rlcmfb.md`) places these drawings unchanged. There, the extracted wiring on a
is 22.1 fF, against about 40 fF in the arrays alone before the tracks were given their exits.
