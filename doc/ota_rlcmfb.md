# ota_rlcmfb: design note

The RLCMFB OTA is the paper's Figure 1b on the 5 V devices of SKY130: an NMOS pair into PMOS loads M3 and M4 whose gates sit at c, triode-MOS resistors MR1 and MR2 from a and b to c, output devices M3P and M4P driven from a and b, and an NMOS mirror M5/M6 that folds M4P's current to vo. Rs runs from vo to vout and CL = 2 pF hangs on vout. The reference is "Simple Technique to Improve Essentially the Performance of One-Stage Op-Amps in Deep Submicrometer CMOS Technologies", Sections 2 to 4.

The OTA is laid out whole and signed off on its extracted netlist with wire resistance. Every binding row is met after extraction at all 12 corners and over the mismatch samples, in `signoff run signoff/ota.toml` at commit 106dc2c. The verdict of that run is SIGNOFF OPEN, because the fault `rs_short_pm` cannot be run by the sign-off tool (see Faults).

## Sizing

`python -m orogen_analog.sizing` writes `designs/ota_rlcmfb.toml` and `designs/ota_conventional.toml` from the device tables in `src/orogen_analog/tables/` (made by `python -m orogen_analog.tables.sweep`, tt, ss and ff at -40, 27 and 125 C). Its hand analysis uses the paper's relations of Section 2 (Aol = Kenh gm ro/2, GB = Kenh gm/(2 pi CL), the zero 1/(Rs CL) against the pole 1/(R Cpar) at a and b) with channel-length modulation in every branch current, and writes its figures at every corner under `[analysis.CORNER]`.

| device | W / L (um) | finger (um) | note |
|---|---|---|---|
| M1, M2 | 20 / 1 | 2.5 | `pair_nmos` |
| MB, MT | 20 / 8, 400 / 8 | 10 | 1:20, IREF = 0.25 uA into a 5 uA tail |
| M3, M4, M3P, M4P | 10 / 2 | 5 | |
| M5, M6 | 10 / 1 | 2.5 | their gates set the mirror pole at d |
| MR1, MR2 | 2 / 4 | 1 | n-well on c |
| MC1 | 1 / 2 | 0.5 | at M3's current density, so c' follows c |
| MC2 | 4 / 4 | 1 | n-well on c' |
| MN and the NMOS switches | 20 / 8 | 10 | |
| PMOS switches | 1 / 1 | 0.5 | |
| Rs | 0.69 / 18 res_high_po | | 9.0 kohm at nominal sheet |

The replica chain runs at 0.25 uA. MR and MC2 work in weak inversion, where R is set by the ratio of MC2 to MR and by the chain current rather than by the threshold, and gm of the loads scales the same way with temperature, so Kenh stays at 19.7 to 29.6 over the 12 corners in the hand analysis. Of the MR/MC2 pairs tried by the sizing code, 2 um against 4 um at L = 4 um puts Kenh nearest the middle of the 14 to 30 band. The chain's sink keeps 0.29 V at ss_2v7_cold, which is its least. MR and MC2 were at L = 8 um until the layout showed that the n-well of the triode array, which is on c, slows the settling of c (see "What moved after extraction").

Rs is the length that gives the best hand phase margin at ss_2v7_cold. The hand loop model holds the pole of a and b, the zero of Rs and CL, the mirror pole at d and the capacitance at vo. The capacitance at a and b is the device capacitance from the tables plus 22.52 fF of wiring, the mean of a and b in the extracted netlist of the layout at commit cfe7be9 (`sizing.WIRING_AB_FF`). The zero sits above the pole of a, short of exact cancellation, because at the cancelling value the UGF rises towards the mirror pole. The hand model leaves out the drain junctions. The test `tests/test_hand_analysis.py` holds the hand figures at tt against the openloop bench on the schematic: iq within 10 %, gain within 3 dB, UGF within a factor of 1.5 and the zero within 10 %.

| tt | hand (`designs/ota_rlcmfb.toml`) | openloop bench, extracted |
|---|---|---|
| iq (uA) | 10.97 | 10.75 |
| gain (dB) | 71.2 | 72.6 |
| UGF (MHz) | 28.4 | 24.2 |
| zero (MHz) | 8.84 | 8.78 |

## Layout

The top cell is written by the placer in `src/orogen_analog/blocks/placer.py` from the floorplan record `designs/ota_rlcmfb_floorplan.toml`. Each array is the drawing of its own record in `designs/`, placed as a subcell at a fixed offset, and the five primitives are the same drawings that `signoff run signoff/primitives.toml` signs off (`doc/primitives.md`). A route is one met1 trunk with a met2 stub from each array that it taps. The stubs continue the arrays' own met2 tracks over their rings. vdd and vss run on met3 rails across the top and bottom, and each ring on a supply reaches its rail through a met3 strap. Every pin is labelled in the top cell: vdd and vss on met3, the others on their trunk or stub.

![ota_rlcmfb layout](ota_rlcmfb.png)

The picture is rendered from `build/gds/ota_rlcmfb.gds` at commit 106dc2c by `make picture` (`src/orogen_analog/picture.py`, KLayout).

| array | devices | size (um) |
|---|---|---|
| `mirror_nmos` | MB, MT, M5, M6 | 140.2 x 51.5 |
| `pair_nmos` | M1, M2 | 20.8 x 16.9 |
| `mirror_pmos` | M3, M4, M3P, M4P | 29.5 x 14.7 |
| `triode_resistor` | MR1, MR2 | 23.1 x 11.9 |
| `poly_resistor` | Rs | 7.1 x 25.0 |
| `bias_nmos` | MN, SIB, SNB, SVB, SD | 71.9 x 32.6 |
| `replica_pmos` | MC2 | 23.1 x 11.9 |
| `supply_pmos` | MC1, SCH, SC | 15.1 x 12.3 |

`mirror_nmos` holds MT as three rows of seven units at L = 8 um with MB in the middle of the middle row, so the centroids of MB and MT coincide in both directions, and M5 and M6 in a short row below them. The array writer spaces the three rows at one pitch and refuses a record whose devices listed under `centroid` are not centred on the box of their units. A p+ tap strip, joined to the ring at both ends, runs between the lower two rows of MT, because the middle row otherwise lies more than 15 um from a tap (rule LU.2).

`mirror_nmos` spans the bottom of the cell. The pair, `mirror_pmos` and the triode array are stacked above it on the axis of symmetry, Rs sits at the lower left beside `mirror_nmos`, and the bias array with the replica and supply arrays above it fills the right. a and b run from the pair's drains to M3, M3P, MR1 (a) and M4, M4P, MR2 (b) on trunks left and right of that stack, and each crosses no array. Both paths are 52.1 um long; the trunk of b sits 0.465 um nearer the axis to make up for the pair's extra edge column on its left and the triode array's track offset, and `tests/test_placer.py` holds the two lengths equal. t, vo and d rise in a channel left of the stack, t nearest to it. Other nets cross a and b only at right angles, on the other metal: t, vo and d cross the trunk of a, and c, d and vbr the trunk of b. vo is crossed by a and by the stub of d from the M5/M6 row. M5 and M6 sit at the left end of their row, where d and vo leave the array below every track of t.

The cell is 156.0 um by 114.3 um, 17827 um2, which meets the stretch row `area` (at most 20000 um2), and it is 1.37 times as wide as it is high. Folding `mirror_nmos` took it from 397.3 um by 98.8 um (39239 um2).

`ota_conventional` is drawn by the same placer from `designs/ota_conventional_floorplan.toml`, with the same pair and `mirror_nmos` at the same places and its own `mirror_pmos_diode`. It is 144.8 um by 98.7 um, 14286 um2.

Both cells pass the kit's KLayout DRC deck, Magic's full rules and LVS with pins and sizes (132 devices in `ota_rlcmfb`, 88 in `ota_conventional`, dummies included), and the own layout check (`make layout-check`) passes on both.

## Extracted capacitance

Wiring capacitance per net is the sum of the capacitors on every piece of the net in the extracted netlist (`signoff extract signoff/ota.toml ota_rlcmfb` at 106dc2c, summed by `python -m orogen_analog.wiring`). The device capacitance at a and b is the hand analysis's at tt (gate and drain capacitance from the tables, and half of MR's channel), and the junctions are the drawn drain strips at the kit's zero-bias cjs and cjsws.

| net | wiring, extracted (fF) | wiring, hand (fF) | drain junctions (fF) | device capacitance (fF) | wiring over devices and junctions |
|---|---|---|---|---|---|
| a | 22.10 | 13.0 | 8.6 | 45.0 | 0.41 |
| b | 22.93 | 12.8 | 8.6 | 45.0 | 0.43 |
| vo | 13.20 | 8.7 | 5.3 | 31.4 | 0.36 |
| vout | 1.96 | 1.2 | 0 | 2000 (CL) | 0.001 |

The hand wiring counts the met2 tracks and stubs and the met1 trunk of each net at Magic's area and fringe values, with one neighbour track on each side inside the arrays. It leaves out risers, edge columns, gate poly and the met1 that the tracks cross, so it reads low. `tests/test_wiring.py` requires the extracted wiring at a and b to lie between 1 and 2 times the hand figure, which a factor of 2 either way would leave, and the extracted drain areas and perimeters on a and b to match the drawn strips within 1 %. The largest couplings at a are to vdd (5.5 fF, the n-well of `mirror_pmos`), vss (4.5 fF), t (4.5 fF) and c (2.9 fF, the n-well of the triode array). At a and b the wiring stays under half of the device and junction capacitance there.

## Figures at every corner

Each cell reads schematic / extracted. The extracted column is `signoff run signoff/ota.toml` at commit 106dc2c (its `spec/values.csv`). The schematic column is `signoff sim signoff/ota.toml BENCH --schematic` for each bench at the same commit. Binding rows:

| corner | iq (uA) | gain (dB) | ugf (MHz) | pm (deg) | slew (V/us) |
|---|---|---|---|---|---|
| tt | 10.73 / 10.75 | 72.67 / 72.65 | 37.06 / 24.22 | 57.29 / 52.39 | 9.894 / 9.07 |
| tt_2v7 | 10.56 / 10.57 | 71.28 / 71.26 | 34.75 / 22.92 | 57.16 / 52.12 | 9.181 / 9.205 |
| tt_3v6 | 10.81 / 10.82 | 73.21 / 73.19 | 37.9 / 24.74 | 57.14 / 52.33 | 9.945 / 9.754 |
| ss_2v7_hot | 10.72 / 10.73 | 66.57 / 66.56 | 27.94 / 18.16 | 59.31 / 53.41 | 8.423 / 7.949 |
| ss_2v7_cold | 10.49 / 10.5 | 70.41 / 70.39 | 50.67 / 32.95 | 48.83 / 47.98 | 7.592 / 8.369 |
| ss_3v6_hot | 11.17 / 11.17 | 66.93 / 66.92 | 31.14 / 20.05 | 58.76 / 53.39 | 8.846 / 7.797 |
| ff_2v7_hot | 10.68 / 10.68 | 69.27 / 69.26 | 23.42 / 16.04 | 57.45 / 49.69 | 11.6 / 9.547 |
| ff_3v6_cold | 10.81 / 10.83 | 75.47 / 75.44 | 47.33 / 31.21 | 55.88 / 51.68 | 11.32 / 10.64 |
| sf_2v7_hot | 10.66 / 10.66 | 69.2 / 69.19 | 25.74 / 17.23 | 58.74 / 52.16 | 9.732 / 7.636 |
| sf_3v6_cold | 10.78 / 10.8 | 75.32 / 75.29 | 52.54 / 34.15 | 54.21 / 51.24 | 9.813 / 10.15 |
| fs_2v7_hot | 10.64 / 10.65 | 68.99 / 68.98 | 25.5 / 16.87 | 58.79 / 51.76 | 9.386 / 9.037 |
| fs_3v6_cold | 10.78 / 10.8 | 74.85 / 74.81 | 52.55 / 33.7 | 54.19 / 50.88 | 9.526 / 9.478 |

Stretch rows:

| corner | fom_ss (MHz pF/uW) | fom_ls ((V/us) pF/uW) | follower_bw (MHz) | iout_source (uA) | iout_sink (uA) |
|---|---|---|---|---|---|
| tt | 2.093 / 1.366 | 0.5587 / 0.5115 | 10.35 / 11.62 | 53.35 / 68.37 | 34.96 / 23.34 |
| tt_2v7 | 2.439 / 1.606 | 0.6443 / 0.6451 | 10.42 / 11.59 | 74.97 / 58.72 | 30.66 / 20.93 |
| tt_3v6 | 1.948 / 1.27 | 0.5111 / 0.5007 | 10.33 / 11.59 | 51.32 / 69.47 | 35.38 / 23.63 |
| ss_2v7_hot | 1.93 / 1.254 | 0.5819 / 0.549 | 8.619 / 9.675 | 43.03 / 46.1 | 28.88 / 21.63 |
| ss_2v7_cold | 3.579 / 2.323 | 0.5362 / 0.5902 | 8.772 / 9.487 | 74.4 / 71.63 | 23.05 / 19.51 |
| ss_3v6_hot | 1.549 / 0.9971 | 0.4401 / 0.3878 | 8.552 / 9.661 | 34.78 / 53.67 | 30.83 / 23.06 |
| ff_2v7_hot | 1.624 / 1.112 | 0.8041 / 0.6619 | 12.63 / 13.37 | 50.74 / 49.73 | 34.96 / 21.57 |
| ff_3v6_cold | 2.432 / 1.601 | 0.5816 / 0.5458 | 12.35 / 13.8 | 73.3 / 85.32 | 39.74 / 23.73 |
| sf_2v7_hot | 1.789 / 1.197 | 0.6763 / 0.5306 | 10.28 / 11.42 | 42.29 / 37.08 | 32.47 / 21.51 |
| sf_3v6_cold | 2.708 / 1.758 | 0.5058 / 0.5222 | 10.18 / 11.18 | 62.09 / 76.27 | 36.61 / 24.06 |
| fs_2v7_hot | 1.775 / 1.174 | 0.6533 / 0.6288 | 10.25 / 11.25 | 54.17 / 55.83 | 30.56 / 21 |
| fs_3v6_cold | 2.709 / 1.734 | 0.491 / 0.4878 | 10.13 / 11.13 | 64.63 / 79.59 | 35.83 / 24.56 |

| corner | psrr (dB) | cmrr (dB) | noise (nV/rtHz) | gain_over_conventional (dB) | ugf_over_conventional () | slew_over_conventional () |
|---|---|---|---|---|---|---|
| tt | 92.75 / 92.72 | 109.2 / 109.1 | 35.16 / 35.24 | 27.92 / 27.9 | 9.186 / 6.077 | 3.883 / 3.682 |
| tt_2v7 | 91.45 / 91.45 | 112.8 / 112.5 | 35.59 / 35.67 | 27.61 / 27.6 | 9.036 / 6.029 | 3.547 / 3.685 |
| tt_3v6 | 93.62 / 93.58 | 107.5 / 107.2 | 34.99 / 35.07 | 28.02 / 28 | 9.208 / 6.081 | 3.886 / 3.894 |
| ss_2v7_hot | 89.06 / 89.12 | 109 / 108.9 | 46.54 / 46.64 | 26.37 / 26.37 | 9.335 / 6.137 | 3.503 / 3.425 |
| ss_2v7_cold | 92.33 / 92.23 | 102.7 / 102.5 | 28.98 / 29.04 | 27.16 / 27.14 | 10.54 / 6.935 | 2.429 / 2.784 |
| ss_3v6_hot | 87.52 / 87.56 | 100.4 / 100.4 | 45.76 / 45.86 | 26.79 / 26.79 | 9.45 / 6.157 | 3.563 / 3.26 |
| ff_2v7_hot | 86.53 / 86.51 | 119 / 119.2 | 45.58 / 45.69 | 27.3 / 27.3 | 7.78 / 5.387 | 4.867 / 4.111 |
| ff_3v6_cold | 96.92 / 96.88 | 110.1 / 110 | 27.79 / 27.86 | 29.21 / 29.19 | 9.012 / 6.013 | 4.241 / 4.106 |
| sf_2v7_hot | 84.4 / 84.39 | 100.2 / 100.3 | 45.81 / 45.92 | 27.04 / 27.03 | 8.555 / 5.791 | 4.103 / 3.309 |
| sf_3v6_cold | 95.26 / 95.22 | 116.8 / 116.4 | 28.05 / 28.12 | 28.81 / 28.78 | 10.02 / 6.591 | 3.714 / 3.927 |
| fs_2v7_hot | 88.99 / 88.97 | 103.3 / 103.2 | 46.34 / 46.44 | 26.97 / 26.97 | 8.621 / 5.77 | 3.936 / 3.902 |
| fs_3v6_cold | 98.66 / 98.61 | 104.5 / 104.5 | 28.26 / 28.33 | 28.51 / 28.48 | 10.16 / 6.598 | 3.596 / 3.732 |

Over 40 mismatch samples in the same runs:

| row | where | schematic | extracted |
|---|---|---|---|
| yield | ss_2v7_hot and ss_2v7_cold | 1 and 1 | 1 and 1 (40 of 40 samples at each) |
| offset_sigma (stretch) | tt | 2.90 mV | 2.72 mV |
| iq_mismatch (own row) | ff_3v6_cold | 11.78 uA | 11.52 uA |

The mismatch deck shows that each set-up of a sample saw the same draw by reading v(xdut.nb) in each and failing the sample if it moves by a microvolt, with no `@m` probe, so all 160 samples ran on the extracted netlist (design review L1).

Stretch rows missed after extraction, all in `signoff/pending`: fom_ss (0.997 at ss_3v6_hot), fom_ls (0.388 at ss_3v6_hot), area, slew_over_conventional (2.78 at ss_2v7_cold), follower_bw (9.49 MHz at ss_2v7_cold) and iout_sink (19.5 uA at ss_2v7_cold).

## Shift of the binding rows

`python -m orogen_analog.shifts` on the two columns above, at the corner of least margin after extraction:

| row | limit | worst corner | schematic | extracted | shift | schematic margin | shift / margin |
|---|---|---|---:|---:|---:|---:|---:|
| iq | <= 12 uA | ss_3v6_hot | 11.17 | 11.17 | 0.002705 | 0.8344 | -0.3242% |
| gain | >= 50 dB | ss_2v7_hot | 66.57 | 66.56 | -0.00713 | 16.57 | -0.04302% |
| ugf | >= 10 MHz | ff_2v7_hot | 23.42 | 16.04 | -7.384 | 13.42 | -55% |
| pm | >= 45 deg | ss_2v7_cold | 48.83 | 47.98 | -0.8478 | 3.829 | -22.14% |
| slew | >= 5 V/us | sf_2v7_hot | 9.732 | 7.636 | -2.096 | 4.732 | -44.29% |
| yield | >= 0.95 | ss_2v7_hot | 1 | 1 | 0 | 0.05 | 0% |
| iq_mismatch | <= 12 uA | ff_3v6_cold | 11.78 | 11.52 | -0.2635 | 0.2196 | 120% |

The UGF falls by a third, because the wiring and the drain junctions add about 70 % to the capacitance at a and b, where the pole sits below the UGF. Rs was sized against that capacitance, so on the schematic the zero is placed for more capacitance than there is, and the schematic's pm is lowest at ss_2v7_cold (48.8 deg). Slew falls most at the hot corners.

## Systematic offset

The input offset of the mismatch deck without mismatch (`signoff sim signoff/ota.toml mismatch --samples 0`, and with `--schematic`, at 106dc2c) is -0.13 to -0.57 mV over the 12 corners after extraction (-0.21 mV at tt, -0.57 mV at ss_3v6_hot), within 1.1 uV of the schematic at every corner. The wiring carries no systematic offset that the bench resolves.

## What moved after extraction

Three runs of `signoff run signoff/ota.toml` after extraction led to the committed sizing. The first was stopped once its corner benches had run, and it used SPARSE 1.3 and a 0.1 ns transient step; the others used KLU and a 0.5 ns step.

| run | layout and sizing | result after extraction |
|---|---|---|
| 1 (first layout, not committed) | MR 4/8 um in 1 um fingers, AB over BA, 57 um wide; Rs 14 um, sized without wiring | pm 41.5 deg at ff_2v7_hot, UGF 11.7 to 22.5 MHz; wiring at a 31.4 fF |
| 2 (9ebf5f7) | MR in 2 um fingers, one unit a row (39 um wide), tracks that end at their exit side; Rs 18.5 um against 24.45 fF of extracted wiring | every corner row met, slew 6.12 V/us at ss_2v7_cold; yield 0.85 at ss_2v7_cold |
| 3 (106dc2c) | MR and MC2 at L = 4 um in 1 um fingers (23 um wide); Rs 18 um against 22.52 fF | every binding row met, yield 1 at both corners |

In run 2 six samples at ss_2v7_cold failed, each only on slew (4.56 to 4.99 V/us). c is the common node of MR1, MR2 and the gates of M3 and M4, and it sees R/2 of about 0.5 Mohm, so its capacitance sets a slow common-mode time constant. The extracted netlist put 102 fF of wiring on c, 72 fF of it to vss, against about 80 fF of gate capacitance of M3 and M4 (hand estimate). Most of the 72 fF is the n-well of the triode array, which is on c: the earlier triode array alone, 758 um2, extracted 97 fF from c to the substrate. A study outside CI ran the 40 samples at ss_2v7_cold on copies of that extracted netlist (`signoff sim` on a configuration that takes the copy as its schematic):

| capacitors on c | yield |
|---|---|
| as extracted | 0.85 |
| times 0.75 | 0.925 |
| times 0.6 | 1 |
| none | 1 |
| none on a and b instead | 0.05 |
| none on d instead | 0.9 |

So the triode array was made smaller. At L = 4 um and W = 2 um, MR keeps about its W/L, the array is 273 um2 against 543 um2, and the wiring on c is 62.2 fF (0.61 of run 2). Kenh rose to 19.7 to 29.6 with the shorter channel, still inside its band.

## Faults

| fault | patch | result in the run at 106dc2c |
|---|---|---|
| sr_swapped | the slew macro takes the larger rate | caught by `make slew-test` |
| kenh_low | MR1 and MR2 at L = 0.5 um, MC2 as sized | caught: gain 43.9 to 55.6 dB, under 50 dB at 10 of 12 corners (43.9 at fs_2v7_hot) |
| rs_short_lvs | Rs strapped in met2, with its middle 1 um as rmetal2 | caught: LVS finds the extra res_generic_m2 |
| rs_short_pm | the same patch | not run: Magic's resistance extraction exits with -11 on this layout |

For kenh_low the W/L of MR rises eightfold while MC2 keeps its size, so R and Kenh fall (design review R11 and L3). `sizing.kenh_low_gain` predicts the patched gain at each corner by hand, on the tables' 1 um finger at L = 0.5 um:

| corner | tt | tt_2v7 | tt_3v6 | ss_2v7_hot | ss_2v7_cold | ss_3v6_hot | ff_2v7_hot | ff_3v6_cold | sf_2v7_hot | sf_3v6_cold | fs_2v7_hot | fs_3v6_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gain by hand (dB) | 48.3 | 46.8 | 48.5 | 46.2 | 50.7 | 48.2 | 43.1 | 48.5 | 43.3 | 48.7 | 45.9 | 52.1 |
| gain extracted (dB) | 49.4 | 48.3 | 49.8 | 45.6 | 50.1 | 45.6 | 44.7 | 49.8 | 48.9 | 55.6 | 43.9 | 48.5 |

The hand gain read 1.5 dB under the extracted one at tt for the design as sized, so the row must fail at ff_2v7_hot, sf_2v7_hot, fs_2v7_hot, ss_2v7_hot and tt_2v7, where the prediction is 3.2 dB or more under the 50 dB limit. It failed there and at five more corners. The extracted row is from the fault's own run in the timed `.ci/run` at 9863acf (openloop on the patched, extracted netlist). The hand figures miss by 6.9 dB at sf_3v6_cold and by 3.6 dB at fs_3v6_cold, and at those two corners the prediction named the wrong side of the limit. We have not traced the cause of those two misses.

A plain met2 strap over Rs merged vo and vout, and `signoff extract` refused the patched copy ("the ports vo and vout are shorted"), so the strap's middle is drawn as the kit's metal resistor (design review R7). LVS then fails as it must. Magic's resistance extraction, which `parasitics = "rc"` needs, exits with signal 11 on that layout, with the middle drawn as rmetal2 and as rmetal1 alike, so pm is never simulated. This stands in `signoff/pending` as a tool row. In its place `tests/test_rs_short.py` replaces Rs by a 0 V source in the extracted netlist and runs the loopgain bench on it:

| corner | tt | tt_2v7 | tt_3v6 | ss_2v7_hot | ss_2v7_cold | ss_3v6_hot | ff_2v7_hot | ff_3v6_cold | sf_2v7_hot | sf_3v6_cold | fs_2v7_hot | fs_3v6_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pm with Rs shorted (deg) | 0.5 | 1.0 | 0.3 | 3.0 | 1.0 | 2.1 | 1.7 | -1.1 | 2.0 | -0.8 | 2.3 | -0.4 |

So a short of Rs fails the pm row at every corner after extraction (design review R10).

## Quiescent current under mismatch

The own row `iq_mismatch` (mean plus three sigma of iq over 40 samples at ff_3v6_cold) took four runs of `signoff sim signoff/ota.toml mismatch --schematic --samples 40 --corner ff_3v6_cold` on trial netlists, with MR and MC2 at 2 um and Rs at 8.5 um:

| run | change | iq, mean plus 3 sigma (uA) |
|---|---|---|
| 1 | MB/MT 10/4 and 200/4, loads 10/1 | 13.13 |
| 2 | MB/MT 20/8 and 400/8 | 12.92 |
| 3 | loads 10/2, MB/MT at 10/4, bench IREF source enlarged | 12.10 |
| 4 | loads 10/2 and MB/MT 20/8, bench IREF source enlarged | 11.67 |

A probe of the branch currents per sample showed that the bench's own PMOS source (W = 10 um, L = 8 um) spread IREF by 4 %, which no OTA can follow. Its devices are now W = 40 um, L = 20 um, and IREF spreads by 1.4 %. After that the tail ratio and the output mirrors M3P/M3 and M4P/M4 set the spread. The committed design gives 11.52 uA after extraction.

## Against the conventional OTA

`ota_conventional` holds the same pair, tail, loads and mirror with M3 and M4 diode-connected, and no MR, Rs, replica chain or switches. The compare bench of the extracted run gives a gain 26.4 to 29.2 dB above it, a UGF ratio of 5.39 to 6.94 and a slew ratio of 2.78 to 4.11 over the 12 corners.

## Against the paper's Table 1

Our tt figures beside the paper's 180 nm rows (Section 4, Table 1), which are the nearest in supply. The paper's GB column is the UGF; its fz and fpab are the zero and the pole of a and b.

| | Aol (dB) | PM (deg) | GB / fz / fpab (MHz) | SR+ / SR- (V/us) | Io+ / Io- peak (uA) | Rs (kohm) | FOM SS / LS |
|---|---|---|---|---|---|---|---|
| paper, 180 nm, RLCMFB | 58.3 | 53 | 29 / 26.5 / 20.4 | 43.8 / 24.9 | 99.3 / 52.1 | 3 | 6.5 / 5.6 |
| paper, 180 nm, CNV | 34.3 | 87 | 5 | 2.2 / 2.1 | 5 / 5 | 0 | 0.55 / 0.24 |
| ours, tt, RLCMFB, extracted | 72.6 | 52.4 | 24.2 / 8.8 / 2.6 | 9.1 / 9.9 | 68.4 / 23.3 | 9.0 | 1.37 / 0.51 |
| ours, tt, conventional, extracted | 44.7 | not measured | 3.99 | 2.47 (least) | not measured | 0 | not measured |

Our fz is the openloop bench's, and fpab is the hand analysis's with the extracted wiring (the drain junctions left out). The paper's figures of merit divide by 9 uW at 1.8 V and ours by about 35 uW at 3.3 V, so ours are four times lower from power alone. The gain above the conventional OTA (27.9 dB) and the UGF ratio (6.1) at tt are close to the paper's 180 nm pair of rows (24 dB and 5.8).
