# Primitives

The OTAs are laid out from five primitives. Each is written by the library as a Magic script from a
record in `designs/`, and each is signed off alone by `signoff run signoff/primitives.toml`, so that
the copy placed in an OTA carries the same drawing. The MOS arrays are rows of two-finger units
(source, drain, source), so every shared strip and both row ends are a source net. Each row ends in
a dummy finger whose diffusion is on that source net and whose gate is tied to the ring, which is the
off rail of every array here. The schematic netlists in `cells/` list every dummy.

| cell | devices | pattern | well and ring | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|
| `pair_nmos` | M1, M2 (W = 20 um, L = 1 um) | ABBA over BAAB | substrate, p+ on vss | 21.2 x 17.3 | 366 | 38.6 |
| `mirror_nmos` | MB, MT (1:20, L = 8 um); M5, M6 (L = 1 um) | interdigitated, two rows | substrate, p+ on vss | 374.7 x 23.4 | 8753 | 403.0 |
| `mirror_pmos` | M3P, M3, M4, M4P (W = 10 um, L = 2 um) | one row, outputs outside | n-well, n+ on vdd | 29.5 x 14.7 | 432 | 90.5 |
| `triode_resistor` | MR1, MR2 (W = 4 um, L = 8 um) | AB over BA | own n-well, n+ on c | 56.6 x 13.3 | 750 | 152.0 |
| `poly_resistor` | Rs, res_high_po 0.69 um by 14 um | one strip, a dummy strip on each side | substrate, p+ on vss | 7.3 x 21.4 | 157 | 1.4 |

Sizes, areas and wiring capacitance are from `signoff run signoff/primitives.toml` at commit 7a09d00
(SIGNOFF PASS), which also ran DRC (the kit's KLayout deck and Magic's full rules), LVS with pins and
sizes, extraction and the three layout faults below.

In `mirror_pmos` the M3 and M4 units sit in the middle and each output device on its own side, so the
a side and the b side mirror each other about the OTA's axis. MR1 and MR2 sit in one n-well tied to
c, with their own n+ ring on c, because with their bulk on vdd the replica chain runs out of headroom
at ss_2v7_cold. Rs is drawn as one strip. The record also takes several strips in series (turning at
alternate ends) or in parallel. Magic reports a res_high_po body 0.16 um longer than its drawn
xhrpoly, so the writer draws the body that much shorter, and the extracted strip is 14 um long.

In every array the strip tracks run with the source track between the two halves of the drains, so
that a and b never run side by side. In the triode array this cut the extracted a to b capacitance
from 12.1 fF to 4.2 fF, in the pair from 4.6 fF to 1.9 fF and in `mirror_pmos` from 2.3 fF to 0.4 fF
(extracted netlists of the runs at 3c88196 and 7a09d00).

## Benches

| bench | set-up | figure |
|---|---|---|
| mirror | both mirrors of `mirror_nmos`, outputs held at their input voltage | ratio_error_pct |
| pair | tail from a 5 uA bench source, drains held 1.1 V below vdd, differential input swept over +-50 mV | offset_mv, the input that balances the drain currents |
| poly_resistor | ends held 0.1 V apart about vdd/2 | r_ohm, and error_pct against the drawn 7119.39 ohm |
| triode | c from one load diode at 2.5 uA, vbr from the replica chain (MC1, MC2) with a 0.25 uA bench sink, each drain held at c with 1 V of ac at 1 Hz | r_kohm of MR1 and of MR2 |

The figures after extraction, from the same run:

| corner | poly_resistor error (%) | triode r (kohm) | triode r by hand (kohm) |
|---|---|---|---|
| tt | 0.00 | 1022 | 1001 |
| tt_2v7 | 0.00 | 1022 | 993 |
| tt_3v6 | 0.00 | 1022 | 1004 |
| ss_2v7_hot | 18.49 | 1077 | 1054 |
| ss_2v7_cold | 8.99 | 853 | 842 |
| ss_3v6_hot | 18.49 | 1077 | 1061 |
| ff_2v7_hot | -8.25 | 1169 | 1149 |
| ff_3v6_cold | -15.60 | 1007 | 980 |
| sf_2v7_hot | 5.79 | 1167 | 1146 |
| sf_3v6_cold | -2.69 | 977 | 977 |
| fs_2v7_hot | 5.79 | 1101 | 1057 |
| fs_3v6_cold | -2.69 | 907 | 854 |

The poly_resistance row (at most 30 % either way) is met at every corner, with 18.49 % at the
ss corners where the kit's sheet resistance is high and the temperature adds to it. The hand column
of the triode is the sizing code's r at each corner (`designs/ota_rlcmfb.toml`). The triode spreads
only from 853 to 1169 kohm, because vbr tracks c through the replica chain. Both devices read the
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
it cannot run (a missing or garbled file, no top cell, no gate). `make layout-check` runs it on the four
MOS arrays after building them from this folder's sources, and `make test` runs it in CI. It does not
apply to `poly_resistor`, which has no gate.

| fault | patch | caught by |
|---|---|---|
| ring_removed | the guard-ring writer paints no tap and no tap contact | `make layout-check`: no closed p+ tap ring around nmos gate |
| dummies_removed | the array writer leaves out the dummy finger at each row end | `make layout-check`: not a dummy tied to the ring |
| spacing_cut | poly.8 cut from 0.13 um to 0.10 um in `pdk.py` | the kit's DRC (Magic: 56 poly.8 errors in `mirror_nmos`, among others) |

`tests/test_layout_check.py` runs the check on each MOS array and on copies of them with the ring
removed, the dummy fingers removed, the dummy ties cut, a slot across one side of the ring and the
ring's implant swapped, each of which must fail with its message, and on a missing and a garbled GDS.
Two of the arrays, placed as subcells of one top cell with one turned by 90 degrees, pass as well.

## Open points for the OTA layout

The in-array wiring on a is 9.8 fF in the pair, 13.5 fF in `mirror_pmos` and 17.2 fF in the triode
array (run at 7a09d00), about 40 fF in all against some 45 fF of device capacitance. Most of it is
the met2 tracks, which run the full width of their array. The OTA layout has to count it when Rs is
sized, and may shorten the tracks of a and b to the span of their strips.
