# level_shifter

`level_shifter` turns the 1.8 V input `in` into the 3.3 V `out` (en) and `out_b` (en_b) of the OTA's
power-down. Its schematic comes from the sizing code (`designs/level_shifter.toml`), and the
devices and their roles are listed in the architecture note. This note covers the layout and the
figures after extraction.

## Layout

The top cell is written by the placer from `designs/level_shifter_floorplan.toml`, as the OTAs are
(`doc/ota_rlcmfb.md`). It places four arrays of the array writer as subcells (`doc/primitives.md`):

| array | devices | well and ring | size (um) |
|---|---|---|---|
| `shifter_nmos` | MD1, MD2, MON, MBN, MSX | substrate, p+ on vss | 23.4 x 27.8 |
| `shifter_pmos` | MX1, MX2, MOP, MBP, MSB | n-well, n+ on vdd | 23.8 x 26.2 |
| `shifter_nmos_1v8` | MIN | substrate, p+ on vss | 7.1 x 6.1 |
| `shifter_pmos_1v8` | MIP | own n-well, n+ on vddl | 7.4 x 6.9 |

The thick NMOS sits in the middle and the thick PMOS on its right. The 1.8 V arrays stand in a
column on the left, MIP above MIN. in and in_b run in the channel between that column and the thick
NMOS, and out, out_b, x and xb in the channel between the thick arrays. x and xb take the tracks of
the two arrays that face each other, so each has 6 um of top-level wire. vdd and vss run on met3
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
| 1.8 V diffusion or tap to the HVI marker | 0.18 um (difftap.23) | 1.415 um |
| vddl n-well to the vdd n-well | 2.0 um (nwell.8) | 27.33 um |

The cell is 60.95 um by 32.37 um, 1973 um2, so the stretch row `area` (at most 1000 um2) is missed.
The boxes of the four arrays alone take 1365 um2. The skew capacitors MSX and MSB are 10/4 um in
5 um fingers, and a row of one unit between two dummies at L = 4 um is 18 um wide, about twice the
width of the other rows of the thick NMOS. No attempt at the area has been made yet.

The cell passes the kit's KLayout DRC deck, Magic's full rules and LVS with pins and sizes (44
devices, dummies included), and the own layout check passes on the cell and on each of its arrays.

## Figures after extraction

The extracted column is `signoff run signoff/level_shifter.toml` (wire resistance included), and
the schematic column is `signoff sim signoff/level_shifter.toml switching --schematic --samples 0`,
both on the drawing described here. The switching and powerup_off rows read 1 at every corner in
both columns.

| corner | delay, schematic (ns) | delay, extracted (ns) |
|---|---|---|
| tt | 14.98 | 17.72 |
| tt_2v7 | 18.95 | 22.45 |
| tt_3v6 | 13.89 | 16.43 |
| ss_2v7_hot | 26.03 | 30.71 |
| ss_2v7_cold | 18.75 | 22.43 |
| ss_3v6_hot | 20.45 | 24.12 |
| ff_2v7_hot | 20.21 | 23.72 |
| ff_3v6_cold | 9.96 | 11.80 |
| sf_2v7_cold | 16.94 | 20.21 |
| sf_3v6_cold | 12.12 | 14.41 |
| fs_2v7_hot | 23.73 | 27.93 |
| fs_3v6_cold | 10.91 | 12.96 |

switching_mismatch and powerup_off_mismatch read 1 in all 40 samples at ss_2v7_cold and at
sf_2v7_cold. The stretch row `delay` (at most 20 ns) is missed at seven corners after extraction and
at four on the schematic. The slower edge is always out_b falling, which waits for x to rise through
the weak latch PMOS MX2. Extraction adds 17 to 20 % to the delay, because x and xb carry 28.7 and
25.8 fF of wiring (`python -m orogen_analog.wiring build/extracted/level_shifter.spice x xb`)
against about 210 fF of gate oxide on each (72 um2 at 2.94 fF/um2). Most of that wiring lies inside
the arrays. In the first floorplan x and xb had 7.9 and 20.7 um of top-level wire and the delay read
30.73 ns at ss_2v7_hot. With the facing tracks they have 6 um each, and it reads 30.71 ns.

| net | wiring (fF) | largest couplings (fF) |
|---|---|---|
| x | 28.69 | vss 11.83, vdd 7.20, xb 6.33, out_b 2.77 |
| xb | 25.75 | vdd 11.79, x 6.33, vss 5.03, out 2.01 |
| in | 6.43 | vss 3.35, in_b 1.74, vddl 0.96 |
| in_b | 7.07 | vss 3.64, in 1.74, vddl 1.11 |
| out | 7.79 | vdd 2.97, vss 2.42, xb 2.01 |
| out_b | 9.50 | vdd 3.61, vss 2.86, x 2.77 |

With wire resistance a switching run of the extracted cell took 49.6 s alone on one core under the
default SPARSE solver and 17.6 s under KLU, so the configuration runs KLU as the OTA's does. Whole
runs under both solvers gave the same figures at every corner and in every sample. Under KLU the
whole run took 7.5 minutes on three cores.
