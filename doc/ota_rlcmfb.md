# ota_rlcmfb: design note

The RLCMFB OTA is the paper's Figure 1b on the 5 V devices of SKY130: an NMOS pair into PMOS loads M3 and M4 whose gates sit at c, triode-MOS resistors MR1 and MR2 from a and b to c, output devices M3P and M4P driven from a and b, and an NMOS mirror M5/M6 that folds M4P's current to vo. Rs runs from vo to vout and CL = 2 pF hangs on vout. The reference is "Simple Technique to Improve Essentially the Performance of One-Stage Op-Amps in Deep Submicrometer CMOS Technologies", Sections 2 to 4.

The OTA is laid out whole and signed off on its extracted netlist with wire resistance. Every binding row is met after extraction at all 12 corners and over the mismatch samples, in `signoff run signoff/ota.toml` at commit 05c6766. The verdict of that run is SIGNOFF OPEN, because the fault `rs_short_pm` cannot be run by the sign-off tool (see Faults). The stretch rows that it misses are listed in `signoff/pending` with their attempts (see Stretch rows).

## Sizing

`python -m orogen_analog.sizing` writes `designs/ota_rlcmfb.toml` and `designs/ota_conventional.toml` from the device tables in `src/orogen_analog/tables/` (made by `python -m orogen_analog.tables.sweep`, tt, ss, ff, sf and fs at -40, 27 and 125 C). Its hand analysis uses the paper's relations of Section 2 (Aol = Kenh gm ro/2, GB = Kenh gm/(2 pi CL), the zero 1/(Rs CL) against the pole 1/(R Cpar) at a and b) with channel-length modulation in every branch current, and writes its figures at every corner under `[analysis.CORNER]`.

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
| Rs | 0.69 / 17 res_high_po | | 8.53 kohm at nominal sheet |

The replica chain runs at 0.25 uA. MR and MC2 work in weak inversion, where R is set by the ratio of MC2 to MR and by the chain current rather than by the threshold, and gm of the loads scales the same way with temperature, so Kenh stays at 20.2 to 29.0 over the 12 corners in the hand analysis. Of the MR/MC2 pairs tried by the sizing code, 2 um against 4 um at L = 4 um puts Kenh nearest the middle of the 14 to 30 band. The chain's sink keeps 0.29 V at ss_2v7_cold, which is its least. MR and MC2 were at L = 8 um until the layout showed that the n-well of the triode array, which is on c, slows the settling of c (see "What moved after extraction").

The edge at vout sets Rs. A step at vout rises from 20 % to 80 % in ln 4 Rs CL once vo has moved, so the follower bandwidth, the slew at vout and fom_ls all fall as Rs grows. The sizing code takes the longest strip, in 0.5 um steps, whose ln 4 Rs CL at the high sheet stays within 27 ns (`sizing.ota.RS_EDGE_NS`), which gives 17 um (26.8 ns). Over those lengths the hand phase margin at ss_2v7_cold still rises with Rs, so the edge is the bound that decides. Before this, Rs was the length of the best hand margin, 18 um (see "Stretch rows").

The hand loop model holds the pole of a and b, the zero of Rs and CL, the mirror pole at d and the capacitance at vo. The capacitance at a and b is the device capacitance from the tables, half of MR's channel (at the gate oxide's 2.94 fF/um2) and 22.52 fF of wiring, the mean of a and b in the extracted netlist of the layout at commit cfe7be9 (`sizing.ota.WIRING_AB_FF`). It leaves out the drain junctions. Until 05c6766 the oxide capacitance in `pdk.py` was 1000 times low, so MR's channel counted for nothing and the hand pole of a and b read 2.64 MHz at tt instead of 2.25 MHz.

The hand figures at tt against simulation at 05c6766. The schematic column is `signoff sim signoff/ota.toml openloop slew --schematic`, the extracted column the run at 05c6766. The pole of a and b is read by the probe of `tests/test_hand_analysis.py`, which drives a and b apart in the openloop bench on the extracted netlist.

| tt | hand (`designs/ota_rlcmfb.toml`) | schematic | extracted | test |
|---|---|---|---|---|
| iq (uA) | 10.97 | 10.73 | 10.74 | within 10 % of the schematic |
| gain (dB) | 71.2 | 72.67 | 72.69 | within 3 dB of the schematic |
| UGF (MHz) | 23.7 | 35.49 | 23.32 | extracted within 0.67 to 1.5 times the hand figure |
| zero (MHz) | 9.33 | 9.32 | 9.25 | within 10 % of the schematic |
| pole of a and b (MHz) | 2.25 | | 2.05 | extracted within 0.67 to 1.5 times |
| slew at vout (V/us) | 10.15 | 10.57 | 8.95 | extracted within 0.67 to 1.1 times |

The hand slew is the most that an edge of ln 4 Rs CL allows, 0.6 of the 0.4 V step in 23.6 ns at the nominal 8.53 kohm. The hand UGF counts the extracted wiring at a and b, so it is held against the extracted netlist. The schematic's UGF is 1.5 times higher, because it has no wiring there.

## Layout

The top cell is written by the placer in `src/orogen_analog/blocks/placer.py` from the floorplan record `designs/ota_rlcmfb_floorplan.toml`. Each array is the drawing of its own record in `designs/`, placed as a subcell at a fixed offset, and the five primitives are the same drawings that `signoff run signoff/primitives.toml` signs off (`doc/primitives.md`). A route is one met1 trunk with a met2 stub from each array that it taps. The stubs continue the arrays' own met2 tracks over their rings. vdd and vss run on met3 rails across the top and bottom, and each ring on a supply reaches its rail through a met3 strap. Every pin is labelled in the top cell: vdd and vss on met3, the others on their trunk or stub.

![ota_rlcmfb layout](ota_rlcmfb.png)

The picture is rendered from `build/gds/ota_rlcmfb.gds` at commit 05c6766 by `make picture` (`src/orogen_analog/picture.py`, KLayout).

| array | devices | size (um) |
|---|---|---|
| `mirror_nmos` | MB, MT, M5, M6 | 140.2 x 51.5 |
| `pair_nmos` | M1, M2 | 21.2 x 17.3 |
| `mirror_pmos` | M3, M4, M3P, M4P | 29.5 x 14.7 |
| `triode_resistor` | MR1, MR2 | 23.1 x 11.9 |
| `poly_resistor` | Rs | 7.3 x 24.4 |
| `bias_nmos` | MN, SIB, SNB, SVB, SD | 72.3 x 33.0 |
| `replica_pmos` | MC2 | 23.1 x 11.9 |
| `supply_pmos` | MC1, SCH, SC | 15.1 x 12.3 |

The sizes are the bounding boxes of the subcells in the GDS at 05c6766, labels included.

`mirror_nmos` holds MT as three rows of seven units at L = 8 um with MB in the middle of the middle row, so the centroids of MB and MT coincide in both directions, and M5 and M6 in a short row on top, at its left end. Every row ends in a dummy at both sides. The array writer refuses a record whose devices listed under `centroid` are not centred on the box of their units, and it pads the gaps between the rows of a centroid group equally. A p+ tap strip, joined to the ring at both ends, runs between rows of MT, because without it the middle row lies more than 15 um from a tap and the kit's DRC deck reports LU.2.

`mirror_nmos` spans the bottom right of the cell. The pair, `mirror_pmos` and the triode array are stacked on the axis of symmetry above its left part, the bias array with the replica and supply arrays above it fills the right, and Rs sits at the left. a and b run from the pair's drains to M3, M3P, MR1 (a) and M4, M4P, MR2 (b) on trunks left and right of that stack, and each crosses no array. Both paths are equally long, and `tests/test_placer.py` holds the two lengths equal. t, vo and d rise in a channel left of the stack, t nearest to it. Other nets cross a and b only at right angles, on the other metal.

The M5/M6 row was first drawn at the bottom of `mirror_nmos`. d and vo then ran the height of the array, the extracted wiring on vo rose from 13.2 to 19.0 fF and on d from 26.9 to 32.1 fF, and the yield fell to 0.825, each failing sample on pm, at aa81210. With the row on top and the mirror moved right, d and vo leave at the corner nearest M4P and M3P and keep their earlier lengths (13.6 and 26.9 fF at 05c6766).

The cell is 157.8 um by 114.3 um, 18033 um2, which meets the stretch row `area` (at most 20000 um2), and it is 1.38 times as wide as it is high. Folding `mirror_nmos` took it from 397.3 um by 98.8 um (39239 um2).

`ota_conventional` is drawn by the same placer from `designs/ota_conventional_floorplan.toml`, with the same pair and `mirror_nmos` at the same places and its own `mirror_pmos_diode`. It is 144.6 um by 98.7 um, 14267 um2.

Both cells pass the kit's KLayout DRC deck, Magic's full rules and LVS with pins and sizes (132 devices in `ota_rlcmfb`, 88 in `ota_conventional`, dummies included) in the run at 05c6766, and the own layout check (`make layout-check`) passes on both.

## Extracted capacitance

Wiring capacitance per net is the sum of the capacitors on every piece of the net in the extracted netlist (`signoff extract signoff/ota.toml ota_rlcmfb` at 05c6766, summed by `python -m orogen_analog.wiring`). The device capacitance at a and b is the hand analysis's at tt (gate and drain capacitance from the tables, and half of MR's channel), and the junctions are the drawn drain strips at the kit's zero-bias cjs and cjsws.

| net | wiring, extracted (fF) | wiring, hand (fF) | drain junctions (fF) | device capacitance (fF) | wiring over devices and junctions |
|---|---|---|---|---|---|
| a | 22.10 | 13.0 | 8.6 | 45.0 | 0.41 |
| b | 22.93 | 12.8 | 8.6 | 45.0 | 0.43 |
| vo | 13.61 | 8.7 | 5.3 | 31.4 | 0.37 |
| vout | 1.96 | 1.2 | 0 | 2000 (CL) | 0.001 |

The hand wiring counts the met2 tracks and stubs and the met1 trunk of each net at Magic's area and fringe values, with one neighbour track on each side inside the arrays. It leaves out risers, edge columns, gate poly and the met1 that the tracks cross, so it reads low. `tests/test_wiring.py` requires the extracted wiring at a and b to lie between 1 and 2 times the hand figure, which a factor of 2 either way would leave, and the extracted drain areas and perimeters on a and b to match the drawn strips within 1 %. The largest couplings at a are to vdd (5.5 fF, the n-well of `mirror_pmos`), vss (4.5 fF), t (4.5 fF) and c (2.9 fF, the n-well of the triode array). At a and b the wiring stays under half of the device and junction capacitance there. The folded layout left a, b and vout as they were at 106dc2c. d carries 26.89 fF of wiring and c 60.75 fF.

## Figures at every corner

Each cell reads schematic / extracted. The extracted column is `signoff run signoff/ota.toml` at commit 05c6766 (its `spec/values.csv`). The schematic column is `signoff sim signoff/ota.toml openloop loopgain follower slew psrr cmrr noise compare mismatch --schematic` at the same commit. Binding rows:

| corner | iq (uA) | gain (dB) | ugf (MHz) | pm (deg) | slew (V/us) |
|---|---|---|---|---|---|
| tt | 10.73 / 10.74 | 72.67 / 72.69 | 35.49 / 23.32 | 57.65 / 52.14 | 10.57 / 8.95 |
| tt_2v7 | 10.56 / 10.56 | 71.28 / 71.3 | 33.32 / 22.08 | 57.54 / 51.84 | 9.907 / 9.316 |
| tt_3v6 | 10.81 / 10.81 | 73.21 / 73.23 | 36.29 / 23.8 | 57.53 / 52.12 | 10.62 / 8.598 |
| ss_2v7_hot | 10.72 / 10.72 | 66.57 / 66.59 | 26.8 / 17.51 | 59.56 / 53.03 | 9.006 / 8.318 |
| ss_2v7_cold | 10.49 / 10.49 | 70.41 / 70.44 | 48.44 / 31.57 | 50.58 / 48.94 | 7.888 / 8.702 |
| ss_3v6_hot | 11.17 / 11.16 | 66.93 / 66.95 | 29.82 / 19.31 | 59.12 / 53.16 | 9.479 / 8.326 |
| ff_2v7_hot | 10.68 / 10.68 | 69.27 / 69.29 | 22.58 / 15.59 | 56.74 / 48.54 | 12.48 / 9.668 |
| ff_3v6_cold | 10.81 / 10.82 | 75.47 / 75.5 | 45.29 / 30 | 56.34 / 51.54 | 12.1 / 10.79 |
| sf_2v7_hot | 10.66 / 10.65 | 69.2 / 69.21 | 24.72 / 16.66 | 58.5 / 51.37 | 10.44 / 7.723 |
| sf_3v6_cold | 10.78 / 10.78 | 75.32 / 75.34 | 50.23 / 32.75 | 55.19 / 51.63 | 10.45 / 10.38 |
| fs_2v7_hot | 10.64 / 10.64 | 68.99 / 69.01 | 24.51 / 16.33 | 58.62 / 51.01 | 10.09 / 9.159 |
| fs_3v6_cold | 10.78 / 10.78 | 74.85 / 74.87 | 50.24 / 32.33 | 55.23 / 51.33 | 10.21 / 9.519 |

Stretch rows:

| corner | fom_ss (MHz pF/uW) | fom_ls ((V/us) pF/uW) | follower_bw (MHz) | iout_source (uA) | iout_sink (uA) |
|---|---|---|---|---|---|
| tt | 2.004 / 1.316 | 0.5971 / 0.5053 | 11.18 / 12.53 | 54.63 / 70.64 | 36.1 / 23.58 |
| tt_2v7 | 2.338 / 1.549 | 0.6952 / 0.6535 | 11.26 / 12.47 | 76.68 / 60.14 | 31.65 / 21.2 |
| tt_3v6 | 1.865 / 1.223 | 0.5458 / 0.4418 | 11.15 / 12.52 | 52.58 / 71.97 | 36.58 / 23.87 |
| ss_2v7_hot | 1.851 / 1.21 | 0.6222 / 0.5749 | 9.298 / 10.37 | 43.98 / 47.08 | 29.89 / 22.04 |
| ss_2v7_cold | 3.422 / 2.229 | 0.5571 / 0.6144 | 9.388 / 10.18 | 77.4 / 74.08 | 23.89 / 20.03 |
| ss_3v6_hot | 1.484 / 0.9612 | 0.4716 / 0.4144 | 9.216 / 10.4 | 35.89 / 55.63 | 31.95 / 23.49 |
| ff_2v7_hot | 1.566 / 1.081 | 0.8653 / 0.6707 | 13.57 / 14 | 51.97 / 50.41 | 36.02 / 21.72 |
| ff_3v6_cold | 2.327 / 1.541 | 0.6215 / 0.5542 | 13.33 / 14.94 | 75.11 / 88.08 | 41 / 23.7 |
| sf_2v7_hot | 1.718 / 1.159 | 0.7256 / 0.537 | 11.11 / 12.16 | 43.29 / 37.32 | 33.53 / 21.75 |
| sf_3v6_cold | 2.589 / 1.687 | 0.5388 / 0.5347 | 10.92 / 12.08 | 63.89 / 78.99 | 37.84 / 24.2 |
| fs_2v7_hot | 1.706 / 1.137 | 0.7023 / 0.6378 | 11.08 / 11.97 | 55.34 / 57.2 | 31.56 / 21.32 |
| fs_3v6_cold | 2.59 / 1.666 | 0.5262 / 0.4904 | 10.87 / 12.01 | 66.47 / 82.19 | 37.04 / 24.86 |

| corner | psrr (dB) | cmrr (dB) | noise (nV/rtHz) | gain_over_conventional (dB) | ugf_over_conventional () | slew_over_conventional () |
|---|---|---|---|---|---|---|
| tt | 92.75 / 93.44 | 109.2 / 109.4 | 35.05 / 35.14 | 27.92 / 27.94 | 8.797 / 5.853 | 4.149 / 3.635 |
| tt_2v7 | 91.45 / 92.1 | 112.8 / 112.7 | 35.48 / 35.57 | 27.61 / 27.64 | 8.663 / 5.813 | 3.828 / 3.734 |
| tt_3v6 | 93.62 / 94.37 | 107.5 / 107.7 | 34.88 / 34.97 | 28.02 / 28.04 | 8.815 / 5.854 | 4.149 / 3.437 |
| ss_2v7_hot | 89.06 / 88.38 | 109 / 109.1 | 46.41 / 46.52 | 26.37 / 26.4 | 8.951 / 5.921 | 3.745 / 3.585 |
| ss_2v7_cold | 92.33 / 91.13 | 102.7 / 102.6 | 28.86 / 28.94 | 27.16 / 27.19 | 10.07 / 6.649 | 2.524 / 2.899 |
| ss_3v6_hot | 87.52 / 86.75 | 100.4 / 100.6 | 45.63 / 45.74 | 26.79 / 26.82 | 9.051 / 5.932 | 3.818 / 3.483 |
| ff_2v7_hot | 86.53 / 86.85 | 119 / 118.5 | 45.48 / 45.59 | 27.3 / 27.33 | 7.501 / 5.237 | 5.238 / 4.166 |
| ff_3v6_cold | 96.92 / 98.25 | 110.1 / 110.4 | 27.7 / 27.78 | 29.21 / 29.24 | 8.624 / 5.784 | 4.532 / 4.172 |
| sf_2v7_hot | 84.4 / 84.64 | 100.2 / 100.2 | 45.69 / 45.81 | 27.04 / 27.06 | 8.217 / 5.602 | 4.401 / 3.348 |
| sf_3v6_cold | 95.26 / 96.31 | 116.8 / 117.4 | 27.95 / 28.02 | 28.81 / 28.83 | 9.579 / 6.325 | 3.956 / 4.023 |
| fs_2v7_hot | 88.99 / 89.41 | 103.3 / 103.3 | 46.22 / 46.34 | 26.97 / 26.99 | 8.287 / 5.586 | 4.232 / 3.959 |
| fs_3v6_cold | 98.66 / 100.3 | 104.5 / 104.6 | 28.16 / 28.24 | 28.51 / 28.54 | 9.718 / 6.334 | 3.853 / 3.754 |

Over 40 mismatch samples in the same runs:

| row | where | schematic | extracted |
|---|---|---|---|
| yield | ss_2v7_hot and ss_2v7_cold | 1 and 1 | 1 and 1 (40 of 40 samples at each) |
| offset_sigma (stretch) | tt | 2.90 mV | 3.41 mV |
| iq_mismatch (own row) | ff_3v6_cold | 11.78 uA | 11.73 uA |

The mismatch deck shows that each set-up of a sample saw the same draw by reading v(xdut.nb) in each and failing the sample if it moves by a microvolt, with no `@m` probe, so all 160 samples ran on the extracted netlist (design review L1).

The offset row and the own row `iq_mismatch` need only the operating point, so they read the `mismatch_dc` bench, and only the yield row runs the whole mismatch deck with its loop gain and slew. Both decks include one template of the follower (`templates/mismatch_circuit.j2`), so they hold the same kit devices in the same order, and `tests/test_large_step.py` fails if their circuits differ. signoff seeds a sample alike in every bench, so a sample draws the same mismatch in both. `signoff sim signoff/ota.toml mismatch mismatch_dc --corner tt --samples 2` on the extracted netlist at 16d414a read offset_mv -0.4899863295 and -4.781432524 mV in both decks, the same to all ten printed digits, and iq_ua 10.824870767 and 10.871796357 uA in both. The figures above were read from the mismatch deck before the change (run at 05c6766), and the same samples give the same figures from `mismatch_dc`.

Over 200 samples of our own draw on the extracted netlist at 05c6766 (`signoff sim signoff/ota.toml mismatch --corner ff_3v6_cold,ss_2v7_cold,tt --samples 200 --seed 20261225`):

| corner | samples failing `together` | least pm of a sample (deg) | least slew of a sample (V/us) | offset sigma (mV) | iq, mean plus 3 sigma (uA) |
|---|---|---|---|---|---|
| tt | 1 of 200 | 44.82 (sample 612250142) | 8.54 | 3.30 | 11.42 |
| ss_2v7_cold | 0 of 200 | 46.09 | 6.48 | 3.19 | 11.29 |
| ff_3v6_cold | 39 of 200, each on pm | 41.47 (sample 612250142) | 8.91 | 3.16 | 11.66 |
| ff_2v7_hot | 92 of 200, each on pm | 41.75 (sample 612250142) | 7.37 | 3.55 | 11.24 |

The ff_2v7_hot row is a second draw with the same seed (`--corner ff_2v7_hot`).

A fresh draw with seed 20261272, on the extracted netlist of the same layout at 16d414a, reads the same picture (`signoff sim signoff/ota.toml mismatch mismatch_dc --corner ff_2v7_hot,ff_3v6_cold,tt --samples 200 --seed 20261272`). Offset sigma and iq come from `mismatch_dc`, and the sigma is that of the samples, as signoff takes it:

| corner | samples failing `together` | least pm of a sample (deg) | least slew of a sample (V/us) | offset sigma (mV) | iq, mean plus 3 sigma (uA) |
|---|---|---|---|---|---|
| tt | 1 of 200, on pm | 44.99 (sample 612720106) | 8.57 | 3.69 | 11.40 |
| ff_3v6_cold | 42 of 200, each on pm | 41.44 (sample 612720010) | 8.78 | 3.56 | 11.63 |
| ff_2v7_hot | 98 of 200, each on pm | 41.83 (sample 612720106) | 6.92 | 3.92 | 11.22 |

At the two corners of the yield row a draw with seed 20261271 failed no sample (`signoff sim signoff/ota.toml mismatch mismatch_dc --corner ss_2v7_cold,ss_2v7_hot --samples 200 --seed 20261271`, same netlist):

| corner | samples failing `together` | least pm of a sample (deg) | least slew of a sample (V/us) | offset sigma (mV) | iq, mean plus 3 sigma (uA) |
|---|---|---|---|---|---|
| ss_2v7_cold | 0 of 200 | 46.70 | 6.18 | 3.22 | 11.29 |
| ss_2v7_hot | 0 of 200 | 49.18 | 6.88 | 3.50 | 11.27 |

Both draws agree with the figures that the review of 8bf8773 reported for the same seeds.

The deck's pm is the least phase margin anywhere the loop gain is above one, which is stricter than the loopgain bench's margin at the crossover. Between the pole of a and b and the zero of Rs and CL the phase dips, and the dip is deepest where the sheet is lowest. Without mismatch (`signoff sim signoff/ota.toml mismatch --samples 0`) it reads, for three lengths of Rs on the layout of 05c6766:

| Rs (um) | tt | ss_2v7_cold | ff_3v6_cold | ff_2v7_hot |
|---|---|---|---|---|
| 18 | 50.76 | 49.07 | 48.09 | 46.33 |
| 17.5 | 50.13 | 48.98 | 47.49 | 45.71 |
| 17 (kept) | 49.49 | 50.08 | 46.88 | 45.08 |

Over the samples at ff_3v6_cold the least pm spreads with a sigma of 2.0 degrees and follows the loop's gain (correlation -0.98), so a sample with a higher Kenh has less margin. With Rs at 17 um the samples' mean is 46.7 degrees, 0.9 sigma above 45, and 39 of 200 samples fail, against 12 of 200 with seed 20261226 at de98753 with Rs at 18 um. The own row `mismatch:ota:pm_ff_3v6_cold` stands in `signoff/pending` with these figures. At ff_2v7_hot, which no row of the specification samples, the dip without mismatch sits 0.08 degrees above 45, and 92 of 200 samples fail. It was 46.33 degrees there with Rs at 18 um, so this corner was thin before the change too. The own row `mismatch:ota:pm_ff_2v7_hot` stands in `signoff/pending` for it. Shortening Rs traded this margin for follower_bw and for the nominal pm at ss_2v7_cold that the margin to keep asks for. A lower Kenh raises the dip (T8 under Stretch rows) but costs slew.

### The crossing ss_2v7_hot_rlow

The lock now holds ss devices at 2.7 V and 125 C with res and cap low as a corner of its own, and the row `yield_rlow` samples mismatch there (design review S4). The figures are from `signoff run signoff/ota.toml --only spec` on the lock copy of e4df0fe, extracted, beside ss_2v7_hot of the same run. The CI run of 834ee30 read the same figures at the new corner.

| corner | iq (uA) | gain (dB) | ugf (MHz) | zero (MHz) | pm (deg) | slew (V/us) |
|---|---|---|---|---|---|---|
| ss_2v7_hot | 10.72 | 66.59 | 17.51 | 7.81 | 53.03 | 8.318 |
| ss_2v7_hot_rlow | 10.72 | 66.59 | 14.94 | 10.40 | 48.46 | 10.61 |

The devices are the same, so iq and gain do not move. The low sheet shortens Rs, and the zero 1/(2 pi Rs CL) moves up from 7.8 to 10.4 MHz, further above the pole of a and b, so it gives back less phase at the crossover. pm falls by 4.6 degrees to 48.46, the least of the 13 corners, and the faster edge at vout raises the slew. Every binding row is met there without mismatch. Under mismatch 6 of 40 samples fail `together`, each on pm (least 43.66 deg, sample 6 of the run), so `yield_rlow` reads 0.85 against 0.95 and stands in `signoff/pending` until the OTA is mended. The review's probe found 28 of 40 at this corner. ugf_over_conventional (stretch) is least here, 5.05 against at least 5.

The Verilog-A tables have no res or cap axis, so `model_table` leaves this corner out of the fit.

## Shift of the binding rows

`python -m orogen_analog.shifts` on the two columns above, at the corner of least margin after extraction:

| row | limit | worst corner | schematic | extracted | shift | schematic margin | shift / margin |
|---|---|---|---:|---:|---:|---:|---:|
| iq | <= 12 uA | ss_3v6_hot | 11.17 | 11.16 | -0.00515 | 0.8344 | 0.6172% |
| gain | >= 50 dB | ss_2v7_hot | 66.57 | 66.59 | 0.02033 | 16.57 | 0.1227% |
| ugf | >= 10 MHz | ff_2v7_hot | 22.58 | 15.59 | -6.996 | 12.58 | -55.59% |
| pm | >= 45 deg | ff_2v7_hot | 56.74 | 48.54 | -8.197 | 11.74 | -69.81% |
| slew | >= 5 V/us | sf_2v7_hot | 10.44 | 7.723 | -2.717 | 5.44 | -49.95% |
| yield | >= 0.95 | ss_2v7_hot | 1 | 1 | 0 | 0.05 | 0% |
| iq_mismatch | <= 12 uA | ff_3v6_cold | 11.78 | 11.73 | -0.05445 | 0.2196 | 24.79% |

The UGF falls by a third, because the wiring and the drain junctions add about 70 % to the capacitance at a and b, where the pole sits below the UGF. pm falls most at ff_2v7_hot (8.2 degrees), where the low sheet resistance puts the zero of Rs and CL highest above the pole of a and b, and least at ss_2v7_cold (50.6 to 48.9 degrees). Slew falls most at the hot corners.

## Stretch rows

The stretch rows that the layout at 106dc2c missed each start from what sets them.

- follower_bw, slew_over_conventional and fom_ls. The edge at vout follows Rs and CL once vo has moved, ln 4 Rs CL from 20 % to 80 %, and the follower's bandwidth sits near 1/(2 pi Rs CL). Even a vo that followed its input at once gives 0.6 of the 0.4 V step in 28.3 ns at the high sheet with Rs at 18 um (8.5 V/us), so these rows move only with Rs (design review V4). slew_over_conventional needs 5 times the conventional OTA's 2.3 to 3.0 V/us, 15 V/us at ss_2v7_cold, and fom_ls needs 10.1 V/us at ss_3v6_hot.
- pm. A shorter Rs moves the zero up, away from the pole of a and b, and costs pm, most at ff_2v7_hot where the sheet is lowest. The pole must move up to buy it back: a smaller R (a smaller Kenh) or less capacitance at a and b.
- ugf, read at vo, falls as the zero moves up, and so do fom_ss (UGF CL over the power at ss_3v6_hot) and ugf_over_conventional, which was met and must stay met.
- iout_sink moves with the M5/M6 mirror, whose gate capacitance at d also sets a pole of the loop.

Each attempt below is a run of `signoff sim signoff/ota.toml openloop loopgain slew follower compare` on the extracted netlist of its own layout, the floorplan of 7250baf with the attempt's sizes. The hand columns are the sizing code at 05c6766, run afterwards on each attempt's sizes: the least hand pm over the 12 corners and the hand follower bandwidth 1/(2 pi Rs CL) at the high sheet. The margins to keep at the worst corner are those of the run at 106dc2c: pm 47.98 degrees and slew 7.64 V/us.

| attempt | sizes | hand pm, least (deg) | hand 1/(2 pi Rs CL) (MHz) | pm, least (deg) | slew, least (V/us) | ugf_over_conventional | follower_bw (MHz) | fom_ss | fom_ls | slew_over_conventional | iout_sink (uA) | outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| as drawn at 7250baf | Rs 18 um | 58.8 | 7.81 | 47.87 | | 5.38 | 9.48 | 0.997 | 0.383 | 2.76 | 19.5 | pm under its margin at ss_2v7_cold |
| T1 | MR and MC2 both 2 um (Kenh 13.2 to 17.5), M5 and M6 5 um, Rs 13 um | 54.8 | 10.59 | 48.6 | 9.72 | 4.68 | 12.4 | 0.82 | 0.576 | 3.25 | 21.4 | ugf_over_conventional missed |
| T2 | as T1, Rs 14 um | 57.0 | 9.89 | 50.4 | 9.36 | 4.80 | 11.67 | 0.86 | 0.512 | 3.13 | 20.7 | ugf_over_conventional missed |
| T3 | as T2, pair in 5 um fingers | | | | | 4.88 | | | 0.46 | | | ugf_over_conventional missed; wiring at a 20.3 fF |
| T4 | MR and MC2 as drawn, M5 and M6 5 um, Rs 15 um | 54.9 | 9.27 | 47.67 | | 5.005 | 11.85 | | 0.40 | | | pm under its margin |
| T5 | as T1, Rs 16 um | 61.0 | 8.72 | 53.4 | 7.53 | 5.066 | 10.22 | | 0.389 | | 19.4 | slew under its margin at fs_3v6_cold |
| T6 | as drawn, Rs 16.5 um | 56.2 | 8.48 | 47.93 | 7.83 | 5.17 | 10.57 | 0.944 | 0.432 | 2.97 | 20.3 | pm under its margin at ff_2v7_hot |
| T7, kept | as drawn, Rs 17 um | 57.1 | 8.24 | 48.54 | 7.72 | 5.24 | 10.18 | 0.961 | 0.414 | 2.90 | 20.0 | every binding row and its margin kept, follower_bw met |
| T8 | MR and MC2 both 2 um (Kenh band 10 to 24), Rs 17 um | 61.0 | 8.24 | 51.32 | 6.55 | 5.16 | 9.63 | 0.946 | 0.337 | 2.58 | 18.9 | slew under its margin at fs_3v6_cold, where the rise settles slowly; the deck's least pm without mismatch is 54.6 degrees at ff_3v6_cold |

An empty cell is a figure that was not noted from that run. T3 was dropped on its extracted wiring and its two rows. In T1 to T5 the length of Rs was set for each run. The hand pm reads 6 to 11 degrees above the extracted one, because the hand model leaves out the drain junctions and counts the wiring of 106dc2c, and it ranked T4, T6 and T7 in the order that the runs did. The attempts that missed a row or a margin at their corners were not run under mismatch, except that T8's least pm was read without mismatch. The kept T7 is in the 200-sample draw above.

A schematic study at de98753 came before these runs. It tried MR wider with Rs at 8 um (A1), MC2 at 2 um with Rs at 8 and 12 um (A2), loads at 10/1 um (A3) and A3 with M5 and M6 at 5 um (A4). The figures of A1 to A3 were not written down. A4 met fom_ss, fom_ls, slew_over_conventional, follower_bw and iout_sink on the schematic, but gave iq_mismatch 12.42 uA (limit 12) and an offset sigma of 4.26 mV, so it was not carried to a layout. The study also found the oxide capacitance 1000 times low in `pdk.py`.

After these attempts:

| row | limit | kept design, run at 05c6766 | best of the attempts | state |
|---|---|---|---|---|
| area | at most 20000 um2 | 18033 um2 | | met |
| follower_bw | at least 10 MHz | 10.18 MHz at ss_2v7_cold | 12.4 (T1) | met |
| fom_ss | at least 1 MHz pF/uW | 0.961 at ss_3v6_hot | 0.997 (as drawn) | missed, attempts T1, T2, T6, T7, T8 |
| fom_ls | at least 0.5 (V/us) pF/uW | 0.414 at ss_3v6_hot | 0.576 (T1, which missed ugf_over_conventional) | missed, attempts T1 to T8 |
| slew_over_conventional | at least 5 | 2.90 at ss_2v7_cold | 3.25 (T1) | missed, attempts T1, T2, T6, T7, T8 |
| iout_sink | at least 25 uA | 20.0 uA at ss_2v7_cold | 21.4 uA (T1) | missed, attempts T1, T2, T5, T6, T7, T8 |
| offset_sigma | at most 3 mV | 3.41 mV at tt | 3.28 mV (O1, schematic, which lost 2.7 degrees of pm) | missed, attempts O1, the pair at W = 40 um (design review R12) and A4 |

fom_ss falls with every shorter Rs, because the UGF at vo falls as the zero moves up. slew_over_conventional would need Rs near 10 um even with an ideal vo (15 V/us from 0.6 of 0.4 V in ln 4 Rs CL at the high sheet), and at 13 um T1 already lost ugf_over_conventional. The M5/M6 mirror at 5 um moved iout_sink by less than 2 uA after extraction (T1, T5), against the 5 uA that the row needs.

offset_sigma read 2.72 mV over the 40 samples of the run at 106dc2c, but the 200-sample draw with seed 20261226 at de98753 gave 3.42 mV, and the 40 samples read 3.41 mV once the folded mirror changed the order in which the samples are drawn. So the row was not met by the design at 106dc2c either, only by that set of 40 samples. The pair alone reads 2.68 mV over 40 samples (`pair_offset_sigma` in `signoff run signoff/primitives.toml`), so the pair and the loads share the offset. A schematic study at 05c6766 drew 200 samples at tt with seed 20261227 (`signoff sim signoff/ota.toml mismatch --schematic --corner tt --samples 200 --seed 20261227`, and loopgain, openloop, slew and compare on the schematic for the other rows):

| attempt | sizes | hand offset sigma (mV) | offset sigma, 200 samples (mV) | pm, least (deg) | iq_mismatch (uA) | outcome |
|---|---|---|---|---|---|---|
| schematic at 05c6766 | pair 20/1 um, loads 10/2 um | | 3.52 | 50.58 at ss_2v7_cold | 11.78 | |
| O1 | pair 30/1 um | 3.14 | 3.28 | 47.87 at ss_2v7_cold | 11.62 | row missed, and 2.7 degrees of pm lost where the kept design stands 0.56 degrees above its margin |
| O2 | loads 10/3 um | 3.26 | | | | refused by the sizing code, which has no table at L = 3 um |
| O3 | pair 30/1 um, loads 10/3 um | 2.85 | | | | refused as O2 |

The hand figure scales the pair's 2.68 mV by 1/sqrt(W L) and the remainder of the 3.52 mV by 1/sqrt(W L) of the loads and by the ratio of their gm to the pair's. An earlier pair of W = 40 um cost about 7 degrees of pm at tt (design review R12), and loads at 10/1 um (A4 above) raised the offset to 4.26 mV. The row stays in `signoff/pending`. Longer loads need device tables at that length and would add gate capacitance at a and b, which the 0.56 degrees that the kept design holds above its pm margin cannot pay for.

## Systematic offset

The input offset of the mismatch deck without mismatch (`signoff sim signoff/ota.toml mismatch --samples 0`, and with `--schematic`, at 05c6766) is -0.13 to -0.56 mV over the 12 corners after extraction (-0.21 mV at tt, -0.56 mV at ss_3v6_hot), within 2.7 uV of the schematic at every corner. The wiring carries no systematic offset that the bench resolves.

## Large step

The `large_step` bench drives the follower with 1 Vpp at 1 MHz around vdd/2 into 2 pF and reads the overshoot of the rising edge and the undershoot of the falling edge against the level at the end of each half-period, in % of the step. The rising edge is clean at every corner (under 0.04 %). The falling edge undershoots at the hot 2.7 V corners, where its low level of vdd/2 - 0.5 V = 0.85 V lies near the input floor. `signoff sim signoff/ota.toml large_step --samples 0` on the extracted netlist at 16d414a:

| corner | undershoot (%) | vout trough (V) | vo trough (V) | SR+ (V/us) | SR- (V/us) |
|---|---|---|---|---|---|
| tt | 6.45 | 1.085 | 0.932 | 24.8 | 18.2 |
| tt_2v7 | 5.45 | 0.796 | 0.773 | 4.37 | 17.2 |
| ss_2v7_hot | 12.88 | 0.721 | 0.641 | 8.76 | 16.6 |
| ss_2v7_cold | 0.16 | 0.848 | 0.848 | 2.09 | 8.69 |
| ff_2v7_hot | 25.55 | 0.594 | 0.504 | 14.6 | 19.4 |
| ff_3v6_cold | 4.32 | 1.257 | 1.106 | 29.5 | 19.2 |
| sf_2v7_hot | 15.93 | 0.691 | 0.557 | 12.7 | 18.7 |
| fs_2v7_hot | 16.82 | 0.682 | 0.631 | 7.88 | 17.1 |
| fs_3v6_cold | 4.68 | 1.253 | 1.126 | 26.2 | 17.4 |
| tt_3v6, ss_3v6_hot, sf_3v6_cold | 0.05 to 0.74 | | | 20.7 to 26.1 | 16.9 to 18.7 |

The review of 8bf8773 read 9.2 % at tt and 29.2 % at ff_2v7_hot with a probe of its own. A copy of our extracted ff_2v7_hot deck run alone in ngspice read 24.59 % against the 25.55 % that signoff printed, and ss_2v7_hot and ff_3v6_cold differ by a similar amount; tt and the sf and fs corners agree. We have not found why.

The cause is the tail node t. A study on copies of the bench's decks (schematic at every corner, extracted at tt and ff_2v7_hot, with probes of every device's drain current) found this at ff_2v7_hot:
- At the 0.85 V level v(t) is 0.176 V, 2.4 times the Vdsat of MT (40 units of 10/8 um). MT still carries 96 % of its current, but its long channel's drain charge puts 1.96 pF on t, against 0.05 pF at the high level.
- On the falling edge t must follow vo down by about 0.75 V. The tail current goes into t, and the pair carries 0.56 uA of it.
- When vo reaches its target at 30.8 ns, t is still 102 mV above its settled level, M1 and M2 carry 0.26 and 0.31 uA, a sits at 2.03 V with M3P off, and M6 sinks 60.6 uA out of CL with nothing against it. M1 takes 40 % of the tail 19 ns later, and vo bottoms at 0.49 V on the schematic.

The experiments that separate the two suspects:

| change to the study deck | undershoot at ff_2v7_hot, schematic / extracted (%) |
|---|---|
| none | 20.3 / 24.6 |
| ideal 5 uA tail in place of MT | 0.06 at most, at every corner tried / 0.14 at most |
| ideal 4.1 uA tail, MT's least current on the edge | 0.09 / not run |
| MT's source 0.5 V below vss, same current | 0.06 at most at every 2.7 V corner / 8.9 |
| input 0.5 V higher | 0.01 at most / 6.4 |
| ideal mirror without the pole at d | 22.0 / 25.6 |
| 100 fF more on d | 0.4 to 2.3 points more |

So the undershoot comes from MT's headroom and the charge on t, not from the pair's current or the sink mirror's recovery, which follows M4P within 2 ns. The hand input floor, Vgs of the pair from the device tables plus the Vdsat of MT, agrees with simulation within 10 mV: 0.84 V at tt, 0.68 V at ff_2v7_hot and 0.96 V at ss_2v7_cold. The tail is 5 % down 0.13 V above it (1.09 V at ss_2v7_cold, the architecture's 1.1 V), and t carries 0.5 pF about 0.35 V above it. The 0.85 V level lies below that point at every 2.7 V corner.

The slow rise at ss_2v7_cold has the same root. There 0.85 V is under the floor, MT is in triode (v(t) 14 mV) and the tail carries 0.77 uA. On the step a and b collapse to t, M3P sources about 200 uA against about 190 uA in M6, and only 2.5 to 14 uA reaches CL until c has moved, about 250 ns later. With MT's source 0.5 V lower the edge reads 22.6 V/us.

A shorter MT or one at lower Vdsat would shrink the charge on t but moves the bias mirror that the yield, iq and offset rows rest on, so the undershoot is not fixed and stands as the own row `step:ota:undershoot` in `signoff/pending`. The study decks were in build/study and are not committed. The extracted 3.3 V and 3.6 V residual (6.45 % at tt) was not reproduced on the schematic by adding the extracted 190 fF at t, although the ideal tail removes it too, and the extracted experiments outside tt and ff_2v7_hot were not run.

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

| fault | patch | result in the run at 05c6766 |
|---|---|---|
| sr_swapped | the slew macro takes the larger rate | caught by `make slew-test` |
| kenh_low | MR1 and MR2 at L = 0.5 um, MC2 as sized | caught: gain 43.9 to 55.6 dB, under 50 dB at 10 of 12 corners (43.9 at fs_2v7_hot) |
| rs_short_lvs | Rs strapped in met2, with its middle 1 um as rmetal2 | caught: LVS finds the extra res_generic_m2 |
| rs_short_pm | the same patch | not run: Magic's resistance extraction exits with -11 on this layout, as at 106dc2c |

For kenh_low the W/L of MR rises eightfold while MC2 keeps its size, so R and Kenh fall (design review R11 and L3). `sizing.ota.kenh_low_gain` predicts the patched gain at each corner by hand, on the tables' 1 um finger at L = 0.5 um:

| corner | tt | tt_2v7 | tt_3v6 | ss_2v7_hot | ss_2v7_cold | ss_3v6_hot | ff_2v7_hot | ff_3v6_cold | sf_2v7_hot | sf_3v6_cold | fs_2v7_hot | fs_3v6_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gain by hand (dB) | 48.3 | 46.8 | 48.5 | 46.2 | 50.7 | 48.2 | 43.1 | 48.5 | 47.4 | 54.3 | 42.4 | 47.2 |
| gain extracted (dB) | 49.4 | 48.3 | 49.9 | 45.6 | 50.2 | 45.6 | 44.7 | 49.8 | 49.0 | 55.7 | 43.9 | 48.6 |

The hand gain reads 1.5 dB under the extracted one at tt for the design as sized, so the row must fail at ff_2v7_hot, fs_2v7_hot, ss_2v7_hot and tt_2v7, where the prediction is 3.2 dB or more under the 50 dB limit. It failed there and at six more corners. The extracted row is from the fault's own run in the run at 05c6766 (openloop on the patched, extracted netlist), within 0.1 dB of its run at 9863acf, before the mirror was folded and Rs shortened. Until the tables held the kit's own sf and fs models, the hand figures missed by 6.9 dB at sf_3v6_cold and by 3.6 dB at fs_3v6_cold and named the wrong side of the limit there. The sizing code had read sf as the ss nfet with the ff pfet, but the kit's sf parameters give nfet_g5v0d10v5 a lower and pfet_g5v0d10v5 a higher threshold, the opposite of the name (`tests/test_device_tables.py`). With sf and fs tabulated the hand gain lies 1.4 to 1.6 dB under the extracted one at the four sf and fs corners.

A plain met2 strap over Rs merged vo and vout, and `signoff extract` refused the patched copy ("the ports vo and vout are shorted"), so the strap's middle is drawn as the kit's metal resistor (design review R7). LVS then fails as it must. Magic's resistance extraction, which `parasitics = "rc"` needs, exits with signal 11 on that layout, with the middle drawn as rmetal2 and as rmetal1 alike, so pm is never simulated. This stands in `signoff/pending` as a tool row. In its place `tests/test_rs_short.py` replaces Rs by a 0 V source in the extracted netlist and runs the loopgain bench on it (at 05c6766):

| corner | tt | tt_2v7 | tt_3v6 | ss_2v7_hot | ss_2v7_cold | ss_3v6_hot | ff_2v7_hot | ff_3v6_cold | sf_2v7_hot | sf_3v6_cold | fs_2v7_hot | fs_3v6_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pm with Rs shorted (deg) | 0.5 | 1.0 | 0.3 | 3.1 | 1.1 | 2.2 | 1.8 | -1.0 | 2.1 | -0.7 | 2.3 | -0.3 |

So a short of Rs fails the pm row at every corner after extraction (design review R10).

## Quiescent current under mismatch

The own row `iq_mismatch` (mean plus three sigma of iq over 40 samples at ff_3v6_cold) took four runs of `signoff sim signoff/ota.toml mismatch --schematic --samples 40 --corner ff_3v6_cold` on trial netlists, with MR and MC2 at 2 um and Rs at 8.5 um:

| run | change | iq, mean plus 3 sigma (uA) |
|---|---|---|
| 1 | MB/MT 10/4 and 200/4, loads 10/1 | 13.13 |
| 2 | MB/MT 20/8 and 400/8 | 12.92 |
| 3 | loads 10/2, MB/MT at 10/4, bench IREF source enlarged | 12.10 |
| 4 | loads 10/2 and MB/MT 20/8, bench IREF source enlarged | 11.67 |

A probe of the branch currents per sample showed that the bench's own PMOS source (W = 10 um, L = 8 um) spread IREF by 4 %, which no OTA can follow. Its devices are now W = 40 um, L = 20 um, and IREF spreads by 1.4 %. After that the tail ratio and the output mirrors M3P/M3 and M4P/M4 set the spread. The design gave 11.52 uA after extraction at 106dc2c and gives 11.73 uA at 05c6766, where the folded mirror draws its samples in another order.

## Against the conventional OTA

`ota_conventional` holds the same pair, tail, loads and mirror with M3 and M4 diode-connected, and no MR, Rs, replica chain or switches. The compare bench of the run at 05c6766 gives a gain 26.4 to 29.2 dB above it, a UGF ratio of 5.24 to 6.65 and a slew ratio of 2.90 to 4.17 over the 12 corners. The same bench measures the conventional OTA's own loop gain and phase margin (a loop as the loopgain bench's), its supply current and its peak output currents, so that its figures of merit are measured too. `tests/test_hand_analysis.py` holds these at tt against the hand analysis of `designs/ota_conventional.toml`: pm within 10 degrees, iq within 10 %, the sink peak within 25 % of the tail current and the source peak between one and three tails.

| tt, extracted (run at 05c6766) | conventional | hand |
|---|---|---|
| gain (dB) | 44.7 | 43.4 |
| UGF (MHz) | 3.98 | 3.82 |
| pm (deg) | 83.1 | 87.2 |
| iq (uA) | 10.47 | 10.72 |
| slew, least of both edges (V/us) | 2.46 | |
| peak output current, source / sink (uA) | 14.7 / 5.06 | tail 5.01 |
| fom_ss (MHz pF/uW) | 0.231 | |
| fom_ls ((V/us) pF/uW) | 0.143 | |

Slewing, the conventional OTA sinks the tail current through its mirror. Sourcing, the step couples through the pair's gate capacitance and adds a spike of about 2 ns to a plateau of about one tail current, and the peak is that spike's.

## Against the paper's Table 1

Our tt figures beside the paper's 180 nm rows (Section 4, Table 1), which are the nearest in supply. The paper's GB column is the UGF; its fz and fpab are the zero and the pole of a and b. Our figures are from the run at 05c6766, extracted. fz is the openloop bench's and fpab the probe of a and b in `tests/test_hand_analysis.py` on the same netlist.

| | Aol (dB) | PM (deg) | GB / fz / fpab (MHz) | SR+ / SR- (V/us) | Io+ / Io- peak (uA) | Rs (kohm) | FOM SS / LS |
|---|---|---|---|---|---|---|---|
| paper, 180 nm, RLCMFB | 58.3 | 53 | 29 / 26.5 / 20.4 | 43.8 / 24.9 | 99.3 / 52.1 | 3 | 6.5 / 5.6 |
| paper, 180 nm, CNV | 34.3 | 87 | 5 | 2.2 / 2.1 | 5 / 5 | 0 | 0.55 / 0.24 |
| ours, tt, RLCMFB, extracted | 72.7 | 52.1 | 23.3 / 9.25 / 2.05 | 8.95 / 10.0 | 70.6 / 23.6 | 8.53 | 1.32 / 0.505 |
| ours, tt, conventional, extracted | 44.7 | 83.1 | 3.98 | 2.46 (least of both) | 14.7 / 5.06 | 0 | 0.231 / 0.143 |

The paper's figures of merit divide by 9 uW at 1.8 V and ours by about 35 uW at 3.3 V, so ours are four times lower from power alone. The gain above the conventional OTA (27.9 dB), the UGF ratio (5.85) and the slew ratio (3.63) at tt compare with 24 dB, 5.8 and 11.9 (the lesser edges, 24.9 against 2.1 V/us) in the paper's 180 nm pair of rows. Our slew ratio is low because Rs is three times the paper's and sets the edges at vout (design review V4).
