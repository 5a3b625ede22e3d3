# orogen-analog

orogen-analog is a Python library that sizes, draws, simulates and hands over 3.3 V interface
circuits on the SKY130 thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5` and
`sky130_fd_pr__pfet_g5v0d10v5`. It writes schematic netlists from sizing records, paints every
layout shape itself in Magic Tcl, and renders ngspice benches from Jinja2 templates. The first
product is a class-AB buffer OTA with resistive local common-mode feedback, built from a set of
matched primitives, and a level shifter that drives its power-down.

The OTAs `ota_rlcmfb` and `ota_conventional` are laid out whole: a placer under
`src/orogen_analog/blocks/` places the arrays of each as subcells from a floorplan record in
`designs/` and routes between them, and both pass DRC and LVS and are extracted with wire
resistance (`doc/ota_rlcmfb.md`). The five primitives (`pair_nmos`, `mirror_nmos`, `mirror_pmos`,
`triode_resistor` and `poly_resistor`) sign off alone as well (`doc/primitives.md`). The level
shifter is drawn by the same placer, passes DRC and LVS and is extracted with wire resistance.
`ota_buffer` is the OTA with the level shifter in front of its enable. The placer places the two
blocks side by side and joins en and en_b on met4, and the cell passes DRC and LVS and is
extracted with capacitance only (`doc/level_shifter.md`). The three cells are handed over with
xschem symbols and testbenches, LEF, datasheets and, for the two OTA cells, Verilog-A models
(`doc/views.md`). Everything not built or not met yet is listed in `signoff/pending`.

## Commands

On a fresh machine, from the project's root:

```
make            # builds every netlist, layout and deck, then signoff run signoff/ota.toml
make test       # pytest, the own layout check, then signoff run on every configuration under signoff/
```

`make layout-check` builds the layouts and runs the own guard-ring and dummy check,
`checks/layout_check.py`, on every MOS array, on both OTAs, on the level shifter and on
`ota_buffer`, and `checks/hvi_spacing.py`, the spacing of the 1.8 V devices to the thick ones, on
the level shifter and on `ota_buffer`. `make picture` renders the layouts of `ota_rlcmfb` and
`ota_buffer` to `doc/` with KLayout.

Three small commands derive the figures of the design note:

```
.venv/bin/python -m orogen_analog.wiring build/extracted/ota_rlcmfb.spice a b vo vout   # extracted C per net
.venv/bin/python -m orogen_analog.shifts --schematic S.csv --extracted E.csv --limits signoff/ota.limits.toml
.venv/bin/python -m orogen_analog.picture build/gds/ota_rlcmfb.gds doc/ota_rlcmfb.png
```

The follower's 1 V step is the bench `large_step` of `signoff/ota.toml`. No row reads it, so
`signoff run` leaves it out, and `signoff sim signoff/ota.toml large_step --samples 0` runs it
(`doc/ota_rlcmfb.md`, Large step).

The sizing records of the OTAs and the device tables under them are committed. They are written
again, when a sizing choice changes, by

```
.venv/bin/python -m orogen_analog.tables.sweep    # gm/Id, gds, capacitance and logic drive tables, 15 ngspice runs
.venv/bin/python -m orogen_analog.sizing          # designs/ota_rlcmfb.toml, ota_conventional.toml and level_shifter.toml
```

and a test fails when a committed record differs from what the sizing code writes.

## Hand-over views

The views of `ota_rlcmfb`, `level_shifter` and `ota_buffer` are under `views/`, and
`doc/views.md` describes each. `make` builds the LEF files and compiles the Verilog-A models, and
these commands write the rest again after a change:

```
make symbols                  # views/NAME.sym from the ports of cells/NAME.spice, and views/ota_buffer.sch, which the buffer's symbol is netlisted from
make lef-views                # views/NAME.lef from the GDS, which signoff holds equal to build/lef
make pin-access               # the LEFs in build/lef placed and routed in a small OpenROAD floorplan
make model-test               # the Verilog-A models against the extracted netlists at tt, ss_2v7_cold, ff_2v7_hot and sf_3v6_cold
.venv/bin/python -m orogen_analog.datasheet record -- signoff sim signoff/ota.toml openloop loopgain slew mismatch_dc --samples 0 -j 2 --out build/signoff/ota.corners
.venv/bin/python -m orogen_analog.datasheet record -- signoff sim signoff/level_shifter.toml enable --samples 0 -j 2 --out build/signoff/level_shifter.corners
.venv/bin/python -m orogen_analog.model_table   # views/ota_rlcmfb_table.vams and views/ota_buffer_table.vams from the two runs above
.venv/bin/python -m orogen_analog.datasheet record -- signoff run signoff/ota.toml --only spec -j 3
.venv/bin/python -m orogen_analog.datasheet record -- signoff sim signoff/ota.toml openloop loopgain follower slew large_step psrr cmrr noise compare --schematic --samples 0 --out build/signoff/ota.schematic
.venv/bin/python -m orogen_analog.datasheet record -- signoff sim signoff/ota.toml loopgain --at cload=0.5p,1p,2p,5p,10p --samples 0 --out build/signoff/ota.load
.venv/bin/python -m orogen_analog.datasheet record -- signoff sim signoff/ota.toml loopgain --at feedback_at_vout=1 --samples 0 --out build/signoff/ota.vout
.venv/bin/python -m orogen_analog.datasheet record -- signoff sim signoff/study/ota_datasheet.toml dc_range swing --samples 0 --out build/signoff/ota.dc
.venv/bin/python -m orogen_analog.datasheet record -- signoff sim signoff/ota.toml large_step --samples 0 --out build/signoff/ota.step
.venv/bin/python -m orogen_analog.datasheet record -- signoff sim signoff/study/level_shifter_datasheet.toml thresholds --samples 0 --out build/signoff/level_shifter.thresholds
.venv/bin/python -m orogen_analog.datasheet ota_rlcmfb   # reads build/signoff/ota{,.schematic,.load,.vout,.dc,.step} and build/signoff/level_shifter
```

The level shifter's datasheets take the same two runs of `signoff/level_shifter.toml` (benches
switching and enable, folder `build/signoff/level_shifter.schematic`) and the thresholds run. The
configurations under `signoff/study/` hold the datasheet's own benches, and `make test` does not run them.
A run that takes more than a few minutes is made in a worktree of its commit (`git worktree add --detach
build/ds/wt COMMIT`), because a run during which HEAD moves names no commit, and its folders are passed
with `--extracted`, `--schematic`, `--load`, `--vout`, `--dc`, `--step`, `--powerdown` and `--thresholds`. To open a symbol or testbench,
start xschem in `views/` with `PDK_ROOT` set (`cd views && xschem ota_rlcmfb_tb.sch`). In ngspice a
model is loaded with `osdi build/osdi/ota_rlcmfb.osdi` in `.spiceinit` and placed as
`N1 vdd vss inp inn vo vout ibias en en_b ota_rlcmfb_va` with `.model ota_rlcmfb_va ota_rlcmfb process="tt"`, where
`process` is one of tt, ss, ff, sf and fs. `ota_buffer` may be placed beside `ota_rlcmfb` and `level_shifter` in one
schematic, and each cell's netlist is then included once.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

## Tools

| tool | use |
|---|---|
| `signoff` | DRC, LVS, extraction, benches over corners and mismatch, and the project's sign-off |
| ngspice | benches and the tests' hand checks |
| Magic | runs the layout scripts and writes GDS and LEF, with the kit's `sky130A.magicrc` |
| OpenROAD | places each LEF view in a small sky130hd floorplan and routes every pin (`tests/test_pin_access.py`) |
| Netgen | LVS, run by signoff |
| KLayout | DRC deck, run by signoff; its Python module (`klayout` from PyPI) runs the own layout check |
| xschem | netlists the testbenches in `views/` |
| OpenVAF | compiles the Verilog-A models to `build/osdi/` |
| Python 3.11 | the library, with Jinja2, klayout, matplotlib and pytest from PyPI; `.ci/run` installs python3-venv for the Makefile's venv |

The kit is taken from `$PDK_ROOT/sky130A`. The Makefile installs the package in `.venv`.

## Layout

| path | contents |
|---|---|
| `designs/` | sizing records, one per cell, and the floorplans of the OTAs, the level shifter and `ota_buffer` |
| `src/orogen_analog/tables/` | device tables and the sweep that writes them |
| `src/orogen_analog/sizing/` | hand sizing, a module per block (`ota.py`, `level_shifter.py`), and the corners and device tables they share (`common.py`) |
| `cells/` | schematic netlists, generated from the records |
| `benches/` | ngspice decks, rendered from `src/orogen_analog/templates/` |
| `signoff/` | configurations, locked limits and the pending list |
| `checks/` | the own layout checks |
| `views/` | symbols, xschem testbenches, LEF and Verilog-A of the handed-over cells |
| `doc/design_review.rst` | review findings and what covers each |
| `doc/ota_rlcmfb.md` | the OTA's sizing, layout and figures over the corners, schematic and extracted |
| `doc/primitives.md` | the primitives, their benches and figures after extraction, and the own layout check |
| `doc/level_shifter.md` | the level shifter and `ota_buffer`: sizing, layout, benches and figures |
| `doc/views.md`, `doc/NAME_datasheet.md` | the hand-over views, and the generated datasheets of the three cells |
| `build/` | GDS and sign-off runs, never committed |

## CI time

`.ci/run` took 46 min 42 s of wall time under `taskset -c 0,1`, measured once on 2026-12-26 on a
clean clone of commit 834ee30 with `CI=true`, an empty HOME and the shared folder beside it, while
other runs used the remaining cores of the machine. That commit added the locked corner
`ss_2v7_hot_rlow` to `ota` and the row `yield_rlow`, which samples it 40 times. The same
measurement took 38 min 34 s at 234b819, 36 min 49 s at 1d59153, after `mismatch_dc` and before the
datasheet tests, and 43 min 34 s at 8bf8773, with the lock as it stood at that commit. The groups:

| group | 8bf8773 | 1d59153 | 234b819 | 834ee30 | runs at 834ee30 |
|---|---|---|---|---|---|
| pytest | 437 s (491 tests) | 507 s (735 tests) | 540 s (769 tests) | 546 s (772 tests) | |
| `level_shifter` benches | 272 s | 231 s | 259 s | 248 s | 12 enable, 12 switching, 80 switching mismatch |
| `level_shifter` faults | 26 s | 35 s | 42 s | 45 s | pulldown_small, lef_pin_walled |
| `ota` benches | 1618 s | 1088 s | 1132 s | 1589 s | 104 corner runs, 120 mismatch, 80 mismatch_dc |
| `ota` faults | 167 s | 254 s | 255 s | 276 s | five faults |
| `primitives` benches and faults | 50 s | 51 s | 48 s | 51 s | 36 corner runs, 40 pair mismatch |

At 8bf8773 the OTA ran its whole mismatch deck, with loop gain and a slew transient, for 160
samples. The offset row and `iq_mismatch` now read `mismatch_dc`, an operating point of the same
follower, so 80 of those runs take about 1.6 s each instead of 12.4 s. The new corner adds eight
corner runs and the 40 samples of `yield_rlow`, each a whole mismatch deck, which is most of the
457 s that the OTA's benches grew by. The compare bench is the costliest corner bench, 47 s a run.
pytest grew with the OpenROAD pin access test, the xschem test of the buffer's enable, the
Verilog-A models at four corners, which the fault `va_limits_swapped` runs again in its own copy,
and the datasheet benches' tests. The benches of the datasheets and `large_step` run only under
`signoff sim`, outside CI. The budget is 60 minutes on two cores, and the run is timed again
whenever benches, corners or cells are added.
