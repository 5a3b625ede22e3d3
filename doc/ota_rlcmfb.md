# ota_rlcmfb: schematic design note

The RLCMFB OTA is the paper's Figure 1b on the 5 V devices of SKY130: an NMOS pair into PMOS loads M3 and M4 whose gates sit at c, triode-MOS resistors MR1 and MR2 from a and b to c, output devices M3P and M4P driven from a and b, and an NMOS mirror M5/M6 that folds M4P's current to vo. Rs runs from vo to vout and CL = 2 pF hangs on vout. The reference is "Simple Technique to Improve Essentially the Performance of One-Stage Op-Amps in Deep Submicrometer CMOS Technologies", Sections 2 to 4.

All figures below are of the schematic (`cells/ota_rlcmfb.spice`). The layout does not exist yet, so no row is signed off.

## Sizing

`python -m orogen_analog.sizing` writes `designs/ota_rlcmfb.toml` and `designs/ota_conventional.toml` from the device tables in `src/orogen_analog/tables/` (made by `python -m orogen_analog.tables.sweep`, tt, ss and ff at -40, 27 and 125 C). Its hand analysis uses the paper's relations of Section 2 (Aol = Kenh gm ro/2, GB = Kenh gm/(2 pi CL), the zero 1/(Rs CL) against the pole 1/(R Cpar) at a and b) with channel-length modulation in every branch current, and writes its figures at every corner under `[analysis.CORNER]`.

| device | W / L (um) | finger (um) | note |
|---|---|---|---|
| M1, M2 | 20 / 1 | 2.5 | `pair_nmos` |
| MB, MT | 20 / 8, 400 / 8 | 10 | 1:20, IREF = 0.25 uA into a 5 uA tail |
| M3, M4, M3P, M4P | 10 / 2 | 5 | |
| M5, M6 | 10 / 1 | 2.5 | their gates set the mirror pole at d |
| MR1, MR2 | 4 / 8 | 1 | n-well on c |
| MC1 | 1 / 2 | 0.5 | at M3's current density, so c' follows c |
| MC2 | 6 / 8 | 1 | n-well on c' |
| MN and the NMOS switches | 20 / 8 | 10 | |
| PMOS switches | 1 / 1 | 0.5 | |
| Rs | 0.69 / 14 res_high_po | | 7.1 kohm at nominal sheet |

The replica chain runs at 0.25 uA. MR and MC2 work in weak inversion, where R is set by the ratio of MC2 to MR and by the chain current rather than by the threshold, and gm of the loads scales the same way with temperature, so Kenh stays at 16.7 to 23.0 over the 12 corners in the hand analysis. Of the MR/MC2 pairs tried by the sizing code, 4 um against 6 um puts Kenh nearest the middle of the 14 to 30 band. The chain's sink keeps 0.27 V at ss_2v7_cold, which is its least.

Rs is the length that gives the best hand phase margin at ss_2v7_cold. The hand loop model holds the pole of a and b, the zero of Rs and CL, the mirror pole at d and the capacitance at vo. The zero sits above the pole of a, short of exact cancellation, because at the cancelling value the UGF rises towards the mirror pole. The hand model leaves out the drain junctions, so it places the pole of a too high and reads the UGF 1.4 times high at tt. The test `tests/test_hand_analysis.py` holds the hand figures at tt against the openloop bench: iq within 10 %, gain within 3 dB, UGF within a factor of 1.5 and the zero within 10 %.

| tt | hand (`designs/ota_rlcmfb.toml`) | openloop bench |
|---|---|---|
| iq (uA) | 10.97 | 10.73 |
| gain (dB) | 69.4 | 70.8 |
| UGF (MHz) | 33.5 | 24.2 |
| zero (MHz) | 11.18 | 11.17 |

## Quiescent current under mismatch

The own row `iq_mismatch` (mean plus three sigma of iq over 40 samples at ff_3v6_cold) took four runs of `signoff sim signoff/ota.toml mismatch --schematic --samples 40 --corner ff_3v6_cold` on trial netlists, with MR and MC2 at 2 um and Rs at 8.5 um:

| run | change | iq, mean plus 3 sigma (uA) |
|---|---|---|
| 1 | MB/MT 10/4 and 200/4, loads 10/1 | 13.13 |
| 2 | MB/MT 20/8 and 400/8 | 12.92 |
| 3 | loads 10/2, MB/MT at 10/4, bench IREF source enlarged | 12.10 |
| 4 | loads 10/2 and MB/MT 20/8, bench IREF source enlarged | 11.67 |

A probe of the branch currents per sample showed that the bench's own PMOS source (W = 10 um, L = 8 um) spread IREF by 4 %, which no OTA can follow. Its devices are now W = 40 um, L = 20 um, and IREF spreads by 1.4 %. After that the tail ratio and the output mirrors M3P/M3 and M4P/M4 set the spread. The design as committed gives 11.76 uA.

## Figures at every corner

Run: `signoff run signoff/ota.toml` at commit 1991d3b, values from its `spec/values.csv`. Every binding row is met on the schematic at all 12 corners.

| corner | iq (uA) | gain (dB) | ugf (MHz) | pm (deg) | slew (V/us) | fom_ss | fom_ls | follower bw (MHz) | iout+ (uA) | iout- (uA) | psrr (dB) | cmrr (dB) | noise (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.73 | 70.78 | 24.24 | 57.98 | 14.02 | 1.369 | 0.792 | 15.03 | 48.88 | 40.16 | 92.09 | 102.4 | 34.78 |
| tt_2v7 | 10.56 | 69.45 | 23.10 | 58.04 | 12.71 | 1.621 | 0.892 | 15.03 | 77.66 | 34.92 | 91.01 | 103.9 | 35.21 |
| tt_3v6 | 10.81 | 71.30 | 24.72 | 58.05 | 14.13 | 1.271 | 0.726 | 15.02 | 48.00 | 40.74 | 92.95 | 101.5 | 34.60 |
| ss_2v7_hot | 10.72 | 64.97 | 18.27 | 58.98 | 11.58 | 1.262 | 0.800 | 12.29 | 43.41 | 32.85 | 86.00 | 99.99 | 46.11 |
| ss_2v7_cold | 10.49 | 68.64 | 32.76 | 61.47 | 10.17 | 2.314 | 0.718 | 12.72 | 91.92 | 27.42 | 88.62 | 98.47 | 28.56 |
| ss_3v6_hot | 11.16 | 65.25 | 20.02 | 59.41 | 12.21 | 0.996 | 0.608 | 12.32 | 38.96 | 35.41 | 84.78 | 95.27 | 45.32 |
| ff_2v7_hot | 10.68 | 67.57 | 16.24 | 51.65 | 17.64 | 1.126 | 1.223 | 15.59 | 47.63 | 39.29 | 85.91 | 108.0 | 45.25 |
| ff_3v6_cold | 10.81 | 73.40 | 31.15 | 57.37 | 16.32 | 1.601 | 0.839 | 18.11 | 59.76 | 45.78 | 96.37 | 103.4 | 27.46 |
| sf_2v7_hot | 10.66 | 67.54 | 17.23 | 55.41 | 14.45 | 1.197 | 1.004 | 13.99 | 41.75 | 36.81 | 83.95 | 106.6 | 45.42 |
| sf_3v6_cold | 10.78 | 73.31 | 33.87 | 59.36 | 13.71 | 1.746 | 0.707 | 14.78 | 52.74 | 42.48 | 94.80 | 105.9 | 27.67 |
| fs_2v7_hot | 10.64 | 67.30 | 17.17 | 55.81 | 13.20 | 1.195 | 0.919 | 13.92 | 52.37 | 34.48 | 88.20 | 98.63 | 45.96 |
| fs_3v6_cold | 10.78 | 72.82 | 33.92 | 59.81 | 13.43 | 1.748 | 0.692 | 14.67 | 58.34 | 41.69 | 97.91 | 100.5 | 27.89 |

The same run gives, over 40 mismatch samples:

| row | where | figure |
|---|---|---|
| yield | ss_2v7_hot and ss_2v7_cold | 1 (40 of 40 samples) at both |
| offset_sigma (stretch) | tt | 2.91 mV |
| iq_mismatch (own row) | ff_3v6_cold | 11.76 uA |

Two stretch rows are missed: FOM_SS reads 0.996 at ss_3v6_hot against 1, and the slew ratio to the conventional OTA reads 3.25 to 4.91 at four corners against 5 (least at ss_2v7_cold, where SR- falls to 10.2 V/us). Both stand in `signoff/pending`.

## Against the conventional OTA

`ota_conventional` holds the same pair, tail, loads and mirror with M3 and M4 diode-connected, and no MR, Rs, replica chain or switches. The compare bench of the same run gives:

| corner range | gain above (dB) | UGF ratio | slew ratio |
|---|---|---|---|
| all 12 corners | 24.77 to 27.15 | 5.39 to 6.81 | 3.25 to 7.40 |

## Rs shorted

With Rs replaced by a 0 V source in a copy of `cells/ota_rlcmfb.spice` (in `build/study/`, not committed), `signoff sim` of the loopgain bench on that copy gave these phase margins, against 51.7 to 61.5 degrees with Rs:

| corner | tt | tt_2v7 | tt_3v6 | ss_2v7_hot | ss_2v7_cold | ss_3v6_hot | ff_2v7_hot | ff_3v6_cold | sf_2v7_hot | sf_3v6_cold | fs_2v7_hot | fs_3v6_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pm (deg) | 4.9 | 5.6 | 4.7 | 7.9 | 6.1 | 7.0 | 6.5 | 2.8 | 6.7 | 3.2 | 7.2 | 3.7 |

So a strap over Rs fails the pm row at every corner on the schematic. The layout's extracted capacitance at a and b will move these figures, and the fault is only planted with the layout.

## Against the paper's Table 1

Our tt figures beside the paper's 180 nm rows (Section 4, Table 1), which are the nearest in supply. The paper's GB column is the UGF; its fz and fpab are the zero and the pole of a and b.

| | Aol (dB) | PM (deg) | GB / fz / fpab (MHz) | SR+ / SR- (V/us) | Io+ / Io- peak (uA) | Rs (kohm) | FOM SS / LS |
|---|---|---|---|---|---|---|---|
| paper, 180 nm, RLCMFB | 58.3 | 53 | 29 / 26.5 / 20.4 | 43.8 / 24.9 | 99.3 / 52.1 | 3 | 6.5 / 5.6 |
| paper, 180 nm, CNV | 34.3 | 87 | 5 | 2.2 / 2.1 | 5 / 5 | 0 | 0.55 / 0.24 |
| ours, tt, RLCMFB | 70.8 | 58.0 | 24.2 / 11.2 / 4.8 | 14.0 / 17.4 | 48.9 / 40.2 | 7.1 | 1.37 / 0.79 |
| ours, tt, conventional | 44.7 | not measured | 4.03 | 2.55 / 2.56 | not measured | 0 | not measured |

Our fz is the openloop bench's, and fpab is the hand analysis's (the drain junctions left out). The paper's figures of merit divide by 9 uW at 1.8 V and ours by about 35 uW at 3.3 V, so ours are four times lower from power alone. The gain above the conventional OTA (26 dB) and the UGF ratio (6.0) are close to the paper's 180 nm pair of rows (24 dB and 5.8).
