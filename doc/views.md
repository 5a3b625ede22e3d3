# Hand-over views

We hand over `ota_rlcmfb`, `level_shifter` and `ota_buffer` with an xschem symbol and testbench, a LEF, a datasheet and, for the two OTA cells, a Verilog-A model. The conventional OTA is a reference and gets none. Every view is built from the cells as they are signed off, and the design notes (`doc/ota_rlcmfb.md`, `doc/level_shifter.md`) hold the history behind the figures.

| view | files | written by | held by |
|---|---|---|---|
| symbol | `views/NAME.sym` | `python -m orogen_analog.symbol`, from the `.subckt` line of `cells/NAME.spice` | `tests/test_symbols.py` |
| testbench | `views/NAME_tb.sch`, `views/xschemrc` | by hand in xschem's format | `tests/test_xschem_tb.py` |
| LEF | `views/NAME.lef` | `make lef-views`, Magic's `lef write` on the GDS, pin roles from `src/orogen_analog/pins.py` | signoff's `lef` and `rebuilt` checks, `tests/test_lef.py`, `tests/test_pin_access.py` |
| Verilog-A | `views/ota_rlcmfb.va`, `views/ota_buffer.va`, `views/NAME_table.vams` | the models by hand, their corner tables by `python -m orogen_analog.model_table` | `make model-test`, `tests/test_verilog_a.py` |
| datasheet | `doc/NAME_datasheet.md` and its plots | `python -m orogen_analog.datasheet NAME` | `tests/test_datasheet.py` |

## Symbols and testbenches

Inputs sit on the left of a symbol, outputs on the right, vdd and vddl on top and vss at the bottom, and the pins keep the order of the `.subckt` line. The symbols of `ota_rlcmfb` and `level_shifter` include their cell's netlist when xschem netlists them (`spice_sym_def`), so a testbench needs only the kit's corner symbol.

The `ota_buffer` symbol has no `spice_sym_def`. xschem netlists it from `views/ota_buffer.sch`, which places the `level_shifter` and `ota_rlcmfb` symbols as `xshifter` and `xota`, wired as in `cells/ota_buffer.spice`. `python -m orogen_analog.symbol` (`make symbols`) writes this schematic from the `.subckt ota_buffer` block of that netlist, together with the symbols. xschem emits the `spice_sym_def` of a symbol once per netlist, however often and at whatever level of the hierarchy it is placed. A placed `ota_buffer` therefore brings both cells it needs, and a schematic that also places `ota_rlcmfb` or `level_shifter` still includes `cells/ota_rlcmfb.spice` and `cells/level_shifter.spice` once each.

`cells/ota_buffer.spice` is unchanged and still carries a copy of `ota_rlcmfb`. signoff's `level_shifter` configuration takes subcircuits only from the files of its own cells and from the kit, and `ota_rlcmfb` is not one of its cells. Without the copy, `signoff sim signoff/level_shifter.toml enable --schematic` stops with "the schematic of ota_buffer has no .subckt ota_rlcmfb". No symbol includes that file, so the copy never reaches an xschem netlist.

Note that ngspice 45 does not refuse a subcircuit defined twice. It prints "Warning: redefinition of .subckt NAME, ignored", keeps the first definition and runs on, and it does the same when one file is included twice. A second copy that differed would be dropped without an error, so the test fails on that warning.

| testbench | set-up | prints | project bench at tt, schematic |
|---|---|---|---|
| `ota_rlcmfb_tb.sch` | follower into 2 pF, 0.25 uA into ibias, en high | `bw_mhz` 11.178 | follower, 11.178 |
| `ota_buffer_tb.sch` | the enable bench: follower into 2 pF, en_1v8 low at the operating point and rising to 1.8 V at 1 us, vout held at vss by a switch until the edge, IREF from the bench's small PMOS copy, vdd and vddl metered | `ioff_na` 0.2070, `settle_us` 8.908 | enable, 0.2071 and 8.926 |
| `level_shifter_tb.sch` | pulse on in, the switching bench's load on out and out_b | `delay_ns` 8.732 | switching, 8.732 |

The test netlists each testbench in batch (`xschem -n -s -q -x -r --rcfile views/xschemrc -o DIR views/NAME_tb.sch`), runs it in ngspice at tt and requires each figure to lie within 5 % of the project's bench, run by `signoff sim ... --schematic --corner tt --samples 0` in the same test and beside the testbench. The load of `level_shifter_tb.sch` is copied from `benches/switching.sp`, and the whole set-up of `ota_buffer_tb.sch` from `benches/enable.sp`, with its window of 57.3 us and its 2 ns step. A change of either bench must be copied too, and the 5 % comparison catches a larger drift. The bench runs under KLU and the testbench under ngspice's default solver. Enabled, the buffer is `ota_rlcmfb` behind the level shifter, whose bandwidth `ota_rlcmfb_tb.sch` already holds, so the buffer's testbench measures what the level shifter adds.

The test also netlists the schematics in `tests/cases/xschem/`, typed out by `make_cases.py` beside them, and checks the output of every ngspice run for a redefined or an unknown subcircuit. `three_cells.sch` places all three symbols, the level shifter enabling `ota_rlcmfb`. Its netlist must include each cell's netlist once, the drawn `ota_buffer` must hold the same instances as `cells/ota_buffer.spice`, and both followers must sit within 10 mV of 1.65 V at tt (both read 1.6498 V). Three cases must fail:

- `shifter_twice.sch` places `ota_buffer` and includes `cells/level_shifter.spice` by hand, as its testbench did before the buffer was drawn (level_shifter defined twice).
- `ota_twice.sch` places `ota_rlcmfb` and includes `cells/ota_buffer.spice`, which is what the first `ota_buffer` symbol brought (ota_rlcmfb defined twice).
- `shifter_unknown.sch` places `ota_buffer` by hand from `cells/ota_buffer.spice` alone (level_shifter unknown).

The figures above are from `timeout 1800 taskset -c 2,3 .venv/bin/python -m pytest -q --durations=0 tests/test_symbols.py tests/test_xschem_tb.py`, which passed 51 tests in 61 and 71 s in two runs on a machine busy with other simulations, against 16.0 s before the buffer's testbench switched en_1v8. The buffer's testbench took 32 and 46 s of that, because the enable transient runs twice, once in the testbench and once in the bench, each about 22 to 24 s alone. The other testbenches and cases took 3.8 to 5.7 s each. To open a testbench, start xschem in `views/` with `PDK_ROOT` set, so that `views/xschemrc` is read.

## LEF

`make lefs` writes `build/lef/NAME.lef` with Magic from the GDS (`lef write -toplayer -nomaster`). Each pin is the top metal of its net, and every other piece of li1 to met4 in the cell is an obstruction of its own shape, so the LEF holds metal exactly where the GDS does. A router reaches a pin from above, or along the pin's own layer, wherever the cell leaves that metal free. The wells are left out. `tests/test_lef.py` requires that the LEF holds no metal that the GDS lacks, layer by layer, and signoff's `lef` check requires the converse, so between them the two hold the LEF's metal equal to the GDS's.

The pins take their direction and use from the pin table in `src/orogen_analog/pins.py`, which the symbols read as well. Magic sets them (`port NAME class` and `port NAME use`) before it writes, and the writer fails on a port without a role, on a role without a port and on a written pin whose DIRECTION or USE differs from the table.

| pin | cells | DIRECTION | USE | layer |
|---|---|---|---|---|
| vdd, vddl | all, vddl in `level_shifter` and `ota_buffer` | INOUT | POWER | met3 |
| vss | all | INOUT | GROUND | met3 |
| inp, inn, ibias | `ota_rlcmfb`, `ota_buffer` | INPUT | ANALOG | met2 |
| vo, vout | `ota_rlcmfb`, `ota_buffer` | OUTPUT | ANALOG | met2 |
| en, en_b | `ota_rlcmfb` | INPUT | SIGNAL | met2 |
| en_1v8 | `ota_buffer` | INPUT | SIGNAL | met2 |
| in | `level_shifter` | INPUT | SIGNAL | met2 |
| out, out_b | `level_shifter` | OUTPUT | SIGNAL | met2 |

ibias is an analog input that sinks IREF. A supply pin is its whole met3 rail with the straps that hang from it, and a signal pin is every met2 wire of its net, some of which join only on a lower layer inside the cell (DRT warns that such a pin has more than one polygon). `vout` of `ota_rlcmfb` reaches the cell's left edge on met2.

| cell | size (um) | LEF size (kB) |
|---|---|---|
| `ota_rlcmfb` | 157.82 x 114.26 | 35 |
| `level_shifter` | 67.35 x 32.37 | 15 |
| `ota_buffer` | 228.17 x 116.38 | 51 |

The first LEF was written with `-hide -pinonly`. There each signal pin was its label's 0.32 um square in a 0.88 um hole of an obstruction that covered the whole cell on each of its metals, and OpenROAD's `pin_access` stopped with DRT-0073 on inp of `ota_rlcmfb`, in of `level_shifter` and inp of `ota_buffer`. Note that a router may now also run other nets over the free tracks of the cell. Where the OTA's inputs must be kept clear of foreign wires, the integrator places a routing blockage over the cell.

Both configurations name the committed LEF, so signoff's `lef` check judges it, and `[[rebuilt]]` requires it to equal the one just built. After a layout change, `make lef-views` refreshes the committed copies.

### Pin access in OpenROAD

`tests/test_pin_access.py` places each cell alone in a small floorplan and routes every pin to the edge of the die, with `tests/cases/openroad/pin_access.tcl` and the kit's sky130hd technology LEF (`sky130_fd_sc_hd__nom.tlef`). It reads the committed LEF in `views/`, and `make pin-access` runs it on `build/lef`.

- The netlist is the macro alone, with each pin on a port of the floorplan of the same name and direction. The die is the macro with 10 um on each side, and the tracks are those of the technology LEF. The macro is placed fixed at (10, 10) um.
- A net on a POWER or GROUND pin becomes a supply net, because the router refuses a signal net there. For each supply, pdngen draws one 1.2 um met4 strap from the bottom edge of the die to the top, over a met3 shape of the supply's pin, in the first column from the left end of that shape that keeps 1 um from the macro's own met4 and from the other straps, with vias onto the shape. The strap is the supply's pin of the floorplan.
- The signal pins of the floorplan are placed on the die edge on met2 and met3 (`place_pins`), and `pin_access`, `global_route` and `detailed_route` follow, on one thread.
- The test fails on any error (DRT-0073 among them), a non-zero exit, a pin without an access point, a DRC violation left by `detailed_route`, and any net whose floorplan pin, wires and macro pin are not one piece. The last is checked on the routed shapes themselves, the macro's pin counting as one piece. It also fails when `openroad` is not on the PATH.

| cell | access points (generated, planar, via, pins without) | nets routed | violations | run time (s) |
|---|---|---|---|---|
| `ota_rlcmfb` | 466, 466, 229, 0 | 9 of 9 | 0 | 1.4 |
| `level_shifter` | 66, 66, 0, 0 | 6 of 6 | 0 | 3.1 |
| `ota_buffer` | 222, 222, 0, 0 | 9 of 9 | 0 | 1.3 |

The access points are the totals that `pin_access -verbose 1` prints, read from the OpenROAD logs of a run with `--basetemp`. The run times are from `pytest -q --durations=3 tests/test_pin_access.py` under `taskset -c 6,7` on the tree of this change, which took 5.9 s in all (4.8 to 6.3 s over three runs), and `make pin-access` took 6.7 s. The fault `lef_pin_walled` (`tests/faults/lef_pin_walled.patch`) writes the LEF with `-hide -pinonly` again. The test then stops on DRT-0073 for all three cells, and the `faults` check of `signoff run signoff/level_shifter.toml --only faults` catches it on the line for in of `level_shifter`. By the times of its log files in that run, the fault took 11 s for the clean run of `make pin-access`, 16 s to rebuild the layouts and LEF and 2 s for the failing run.

## Verilog-A models

`views/ota_rlcmfb.va` and `views/ota_buffer.va` are behavioural models for system simulation, compiled by OpenVAF to `build/osdi/` in `make build`. `ota_buffer.va` holds the same OTA model with the level shifter's enable and a start-up timer added, because OpenVAF takes one module per file. ngspice loads a model with `osdi FILE` in `.spiceinit`, and an instance is written as `N1 ... ota_rlcmfb_va` with `.model ota_rlcmfb_va ota_rlcmfb process="ss"`, with the ports of the `.subckt` line. The string parameter `process` is one of tt, ss, ff, sf and fs and defaults to tt. As in the locked corners, ss stands for ss devices with resistors and capacitors high and ff for ff devices with both low. The model takes vdd from its own supply pins and the temperature from the simulator (`.temp`), so nothing else has to be set for a corner.

### Structure

The OTA model is built as follows:

- Each input device is exponential in its Vgs, with gm_pair at itail/2 and the offset vos added at inp. The tail node t holds c_t, so a fast step on one gate draws more than the tail current until t follows.
- The pair's difference current, scaled to volts at the input, charges a node ab with the pole f_ab of a and b. A second node hf follows ab with the pole f_hf, which stands for the phase that the extracted netlist loses above the UGF.
- M3P and M4P are logistic functions of hf. Each rises from zero to its peak (isrc for M3P, isnk for M4P) with a slope of gm/2 at ibranch.
- A node cm stands for the joint fall of a and b. It is charged by the pair current in excess of itail, through a drive with zero slope at rest, and recovers with tau_cm. It opens M3P and M4P together, which gives the stall of the rising edge that the extracted netlist shows after the tail node's spike.
- M4P charges the mirror node d, and M6 is exponential in V(d) with the pole f_d at rest. M6 lets go more slowly than it takes hold.
- The currents of M3P and M6 into vo are multiplied by tanh(V/v_sat), where V is the voltage from vo to their own rail and v_sat is 0.2 V. Near a rail the device runs out of headroom, and past it the current reverses, so vo and vout stay between vss and vdd without a hard clip. At rest the factor differs from 1 by less than 3e-6 at every corner.
- vo has ro to mid-supply and c_vo to vss, and Rs is a real resistor from vo to vout.
- vdd carries iq less IREF, and ibias sinks IREF while en is high and en_b low.
- In `ota_buffer`, en_1v8 is compared with vddl/2. With it low the output, the bias and ibias are off and vdd draws ioff. After the rising edge a timer holds the bias off for t_start. A constant-rate timer is used, because an exponential one with a 14 us time constant switched on at about 7 us under KLU and at 9.9 us under ngspice's default solver. The model does not represent `vddl` absent, where the level shifter draws static current.

These parameters are held over the corners:

| parameter | value | source |
|---|---|---|
| itail, gm_pair, ibranch | 5.01 uA, 45.7 uS, 2.5 uA | hand analysis at tt, `designs/ota_rlcmfb.toml` |
| c_t | 0.2 pF | 109 fF of extracted wiring on t and the junctions of MT, by hand |
| f_ab | 2.05 MHz | pole of a and b on the extracted netlist at tt |
| f_d | 100 MHz | high enough that f_hf can place the phase margin of every table corner (30 MHz left ss_2v7_cold 1.5 deg short) |
| c_vo | 50.3 fF | devices, junctions and wiring at vo |
| v_sat | 0.2 V | headroom of M3P and M6 at their rail |
| c_cm | 152.2 fF | a and b together, from the extracted capacitance table of `doc/ota_rlcmfb.md` |
| tau_cm | 13 ns | recovery of the mean of a and b on the extracted slew bench at tt |
| v_cm | 0.11 V | set against the extracted SR+ at tt, so SR+ agrees there partly by construction |

### Corner table

The figures that move with the corner come from `views/ota_rlcmfb_table.vams` and `views/ota_buffer_table.vams`, which both models include. Each entry holds a value for each process at 3.3 V and 27 C and two slopes, so that at a corner

    q = q(process) * exp(k_vdd (vdd - 3.3) + k_temp (T - 27))

or, for the offset, q(process) + k_vdd (vdd - 3.3) + k_temp (T - 27). The form is separable, so a process that the table holds at one corner only is moved to another vdd and temperature by the slopes that all the other corners share. The slopes are fitted by least squares over the table corners, with tt weighted a thousand times so that the model holds tt to the fourth digit.

| quantity | tt | ss | ff | sf | fs | k_vdd (/V) | k_temp (/K) | taken from |
|---|---|---|---|---|---|---|---|---|
| gm (mS) | 1.316 | 1.387 | 1.446 | 1.421 | 1.391 | +0.118 | -0.00463 | UGF of the open-loop bench |
| ro (Mohm) | 3.384 | 2.236 | 3.206 | 3.182 | 3.161 | +0.0606 | +0.00151 | gain of the open-loop bench |
| f_hf (MHz) | 131.7 | 123.8 | 147.9 | 137.6 | 134.8 | +0.170 | -0.00252 | pm of the loop-gain bench |
| rs (kohm) | 8.599 | 9.691 | 7.513 | 8.657 | 8.657 | +0.0002 | +0.000508 | zero 1/(2 pi Rs CL) of the open-loop bench |
| isrc (uA) | 70.63 | 66.59 | 70.50 | 50.72 | 72.54 | +0.143 | -0.00226 | iout_pos_ua of the slew bench |
| isnk (uA) | 23.58 | 22.60 | 23.12 | 23.30 | 23.46 | +0.145 | +0.000188 | iout_neg_ua of the slew bench |
| iq (uA) | 10.74 | 10.85 | 10.79 | 10.75 | 10.75 | +0.0378 | +0.000135 | iq_ua of the open-loop bench |
| vos (mV) | -0.207 | -0.333 | -0.218 | -0.248 | -0.187 | -0.175 mV | -0.00142 mV | offset_mv of `mismatch_dc` |
| t_start (us) | 9.830 | 10.17 | 9.123 | 9.743 | 9.934 | -0.031 | -0.00373 | settle_us of the enable bench |
| ioff (nA) | 0.206 | 0.619 | 0.754 | 0.634 | 0.686 | +0.206 | +0.0193 | ioff_na of the enable bench |

gm, ro and f_hf are solved together at each corner so that the model's own small-signal loop gives the netlist's gain, UGF and phase margin, and then fitted. The generator holds a copy of that loop and reads the model's fixed parameters from `views/ota_rlcmfb.va`. At tt the solved loop and the compiled model agree to 0.001 dB, 0.03 % and 0.01 deg.

The tables are written by `python -m orogen_analog.model_table` from two recorded runs on the extracted netlists, made at 16d414a with `--samples 0`:

```
.venv/bin/python -m orogen_analog.datasheet record -- signoff sim signoff/ota.toml openloop loopgain slew mismatch_dc --samples 0 -j 2 --out build/signoff/ota.corners
.venv/bin/python -m orogen_analog.datasheet record -- signoff sim signoff/level_shifter.toml enable --samples 0 -j 2 --out build/signoff/level_shifter.corners
.venv/bin/python -m orogen_analog.model_table
```

The generator reads every locked corner of the run's configuration except sf_3v6_cold, which it leaves out so that only the fit answers there. It also leaves out ss_2v7_hot_rlow, ss devices with res and cap low, because the table has no res or cap axis and the corner sits at the coordinates of ss_2v7_hot with a shorter Rs. A change to that corner alone does not stale the recorded run, and the model is not yet checked there. The recorded run printed the netlist's figures at sf_3v6_cold too, and they were on screen before the bounds there were set, so those bounds rest on the leave-one-out errors below rather than on a corner nobody had seen. The OTA's table has the corners of `signoff/ota.limits.toml`, whose sf corner is sf_2v7_hot, and the buffer's table those of `signoff/level_shifter.limits.toml`, whose sf corner is sf_2v7_cold. It refuses a run without a record or commit, a `values.csv` that is not the recorded one, a run that did not end cleanly, a command with other benches, samples, corners, `--schematic` or `--at`, a log that disagrees with `values.csv`, and a run whose cells, designs, benches, bench settings or corners differed from its commit or have changed since. Each table names the run, the command, the commit and the hash of `values.csv`. `python -m orogen_analog.model_table --analysis` prints the error that the fit leaves at each table corner, and the error when that corner is left out of the fit.

### Check over the corners

`make model-test` (and `tests/test_verilog_a.py`) runs the openloop, loopgain, slew and enable decks, and a follower operating point for the offset, at tt, ss_2v7_cold, ff_2v7_hot and sf_3v6_cold on both the models and the extracted netlists. Each run gets the kit's section of its corner with the resistor and capacitor files of the limits file, as signoff writes it, with vdd, temperature and, for the buffer, vddl. The model is given the corner's process. The netlists read the same figures as the recorded runs to the last printed digit.

The tt bounds are those of the first model. ss_2v7_cold and ff_2v7_hot are table corners, where the fit leaves at most 0.14 dB, 0.5 % of UGF, 0.64 deg, 0.15 % of iq, 4 % of a peak current, 0.01 mV, 1.5 % of settle_us and 3 % of ioff, so the tt bounds hold there. sf_3v6_cold is predicted as ff_3v6_cold and fs_3v6_cold are when they are left out of the fit, and where 1.5 times that error exceeds the tt bound, the bound is widened to it. The peak currents keep 30 %, although fs_3v6_cold left out reads +26 %, because a wider band on a peak current says little. The source and sink limits are judged on the peak currents, because at vout both edges follow Rs CL (design review V2), and at every corner the SR+ and SR- bounds are as wide as V2 allows, just under half of the netlist's gap between them there.

| figure | tt | ss_2v7_cold | ff_2v7_hot | sf_3v6_cold | reason at sf_3v6_cold |
|---|---|---|---|---|---|
| iq | 2 % | 2 % | 2 % | 2 % | left out -0.3 % |
| gain | 0.5 dB | 0.5 dB | 0.5 dB | 0.75 dB | left out -0.47 dB at ff_3v6_cold |
| UGF | 5 % | 5 % | 5 % | 5 % | left out -1.2 % |
| pm | 2 deg | 2 deg | 2 deg | 2 deg | left out -1.1 deg |
| iout_pos_ua, iout_neg_ua | 30 % | 30 % | 30 % | 30 % | held at the tt bound |
| SR+, SR- | 0.45 V/us | 0.25 V/us | 0.30 V/us | 0.20 V/us | gap 0.42 V/us (V2) |
| offset | 0.02 mV | 0.02 mV | 0.02 mV | 0.05 mV | left out +0.030 mV at fs_3v6_cold |
| ioff, buffer | 10 % | 10 % | 10 % | 20 % | left out -12 % and +10 % at the cold 3.6 V corners |
| start-up, buffer | 5 % | 5 % | 5 % | 7.5 % | left out +4.8 % at fs_3v6_cold |

The figures below are from `make model-test` under `taskset -c 4,5` at 0066619, with the extracted netlists of that tree.

| figure | tt model / netlist | ss_2v7_cold | ff_2v7_hot | sf_3v6_cold |
|---|---|---|---|---|
| iq (uA) | 10.74 / 10.74 | 10.51 / 10.49 | 10.68 / 10.68 | 10.78 / 10.78 |
| gain (dB) | 72.69 / 72.69 | 70.55 / 70.44 | 69.43 / 69.29 | 75.14 / 75.34 |
| UGF (MHz) | 23.33 / 23.32 | 31.73 / 31.57 | 15.59 / 15.59 | 32.82 / 32.75 |
| pm (deg) | 52.14 / 52.14 | 49.58 / 48.94 | 48.85 / 48.54 | 51.14 / 51.63 |
| iout_pos_ua (uA) | 65.17 / 70.64 | 66.19 / 74.08 | 47.03 / 50.41 | 58.92 / 78.99 |
| iout_neg_ua (uA) | 20.54 / 23.58 | 19.11 / 20.03 | 18.60 / 21.72 | 21.91 / 24.20 |
| SR+ (V/us) | 8.97 / 8.95 | 6.64 / 8.70, listed | 15.13 / 10.34, listed | 9.69 / 10.80, listed |
| SR- (V/us) | 9.68 / 10.00 | 9.20 / 9.26 | 8.82 / 9.67, listed | 10.37 / 10.38 |
| offset (mV) | -0.207 / -0.207 | -0.132 / -0.130 | -0.252 / -0.259 | -0.206 / -0.181 |
| ioff, buffer (nA) | 0.206 / 0.206 | 0.150 / 0.149 | 4.42 / 4.56 | 0.185 / 0.213 |
| start-up, buffer (us) | 9.90 / 9.83 | 13.36 / 13.30 | 6.56 / 6.36 | 12.47 / 12.67 |

Every figure is within its bound but for four edge rates, which stand in `LISTED_MISSES` of `model_check.py`, are printed by every run and stand in `signoff/pending`. The closest of the rest to its bound is iout_pos_ua at sf_3v6_cold, at 85 % of it. The model's edges follow its tt tuning of cm and of the ab node, whose unwinding after the class-AB spike scales with gm. At ss_2v7_cold (gm 1.76 mS) the rising edge rings, and at ff_2v7_hot (gm 0.86 mS) the source stays on some 10 ns past the target and vout rises at isrc/CL. We tried v_cm from 0.07 to 0.13 V, a soft clamp of ab at the logistic's full drive, f_ab scaled with 1/gm and the excess phase put into c_vo in place of f_hf. The best of them moved SR+ at ff_2v7_hot to 11.5 V/us at the cost of SR- there and at tt, and none met the bounds of 0.2 to 0.3 V/us that V2 leaves at these corners.

`make model-test` took 47.5 s at 16d414a with one corner and takes 109 s with four (`taskset -c 4,5`, both times with other runs on the machine), of which 102 s are the 40 runs and the rest the two extractions. The four enable runs on the extracted buffer take 27 to 42 s each and are most of it. The kit's section is written out in full for every corner, because an operating point of the extracted OTA took 1.25 s with it against 4.89 s with `.lib`. A model run now takes 0.2 to 1.5 s, and the slew bench runs 30 to 40 times faster on the model than on the netlist.

The fault `va_limits_swapped` (`tests/faults/va_limits_swapped.patch`) swaps the table entries of isrc and isnk. The check then reads iout_pos_ua 22.6 uA against 70.6 uA at tt and fails on iout_pos_ua at all four corners. `tests/test_verilog_a.py` also runs both models open loop at 3.3 V with inp 100 mV above and below inn at vdd/2, where vo and vout lie within 5 mV of the rails, and requires a copy of each model without the rail limit to fail that case. Without the limit vo reaches 241 V and -78 V.

The model does not carry the memory of the previous edge: on the extracted netlist a and b are still about 0.6 V low 100 ns after a falling edge, and recover with about 80 ns.

## Datasheets

A datasheet takes its specification table from one `signoff run` of the cell's configuration and one `signoff sim --schematic` run. signoff's report names its inputs by hash but no commit, so each run is made through `python -m orogen_analog.datasheet record -- COMMAND`, which writes the commit, the state of the tree before and after, the command and the hash of `spec/values.csv` into the run folder. The generator refuses a run without that record, a garbled or missing `values.csv` and a row without a figure. Beside each row's worst figure it prints the extracted figure at tt. The Bode, step, large-step and switching plots are drawn from the files that the openloop, slew, large_step and switching benches write into their run folders (`bode.data`, `step.data`, `large_step.data`, `switching.data`).

The figures that no row holds are read from the `name = number` lines of each bench's `run.log`, in recorded `signoff sim` runs made outside CI. A run during which HEAD moves names no commit, and others commit on main while a run goes on, so we make these runs in a git worktree of the commit (`git worktree add --detach build/ds/wt COMMIT`, then `orogen_analog layouts` there with `PYTHONPATH=src`) and point the generator at its folders with `--extracted`, `--schematic`, `--load`, `--vout`, `--dc`, `--step`, `--powerdown` and `--thresholds`.

| section | cell | run | what it reads |
|---|---|---|---|
| load range | `ota_rlcmfb` | `signoff sim signoff/ota.toml loopgain --at cload=0.5p,1p,2p,5p,10p --samples 0` | pm and loop UGF at every corner and load, the smallest load that keeps the pm row's limit at every corner |
| feedback from vo | `ota_rlcmfb` | `signoff sim signoff/ota.toml loopgain --at feedback_at_vout=1 --samples 0` | the loop's phase at its unity crossing with the loop broken at `vout` |
| offset, swing and input range | `ota_rlcmfb` | `signoff sim signoff/study/ota_datasheet.toml dc_range swing --samples 0` | follower offset at vdd/2, the ends of the input range, open-loop swing at 50 mV of overdrive |
| large step | `ota_rlcmfb` | `signoff sim signoff/ota.toml large_step --samples 0` | SR and overshoot or undershoot of each edge at tt and worst, and `large_step.data` |
| phase margin under mismatch | `ota_rlcmfb` | `signoff/pending` | the `mismatch:ota:pm*` rows, quoted |
| power-down | `ota_rlcmfb` (`--powerdown`), `ota_buffer` | the `signoff run` of `level_shifter` | `ioff`, and the IREF copy of `benches/enable.sp` |
| input thresholds | `level_shifter` | `signoff sim signoff/study/level_shifter_datasheet.toml thresholds --samples 0` | `in` where `out` and `out_b` cross vdd/2, rising and falling |
| edges and rated load | `level_shifter` | the `signoff run`, `benches/switching.sp` | 10 % to 90 % times from `switching.data`, and the load devices and wiring of the bench |

`signoff run` leaves the large_step bench out, because no row uses it ("not run, as no row uses them" in its report), so the large step comes from its own `signoff sim` run. The loopgain bench takes CL as the deck parameter `cload` (`.param cload=2p`), and signoff writes its `--at` value after the deck's own line, so the later one holds. Without `--at` the bench runs at 2 pF as before (pm 52.1447 deg at tt, extracted). `feedback_at_vout` swaps two resistors of 1 milliohm and 1 Tohm, so the CI deck keeps its figures.

The study benches are in `signoff/study/ota_datasheet.toml` and `signoff/study/level_shifter_datasheet.toml`. They include the locked limits files for the corners, and `make test` runs only `signoff/*.toml`, so they add nothing to CI. dc_range finds each end of the input range by twelve halvings between vdd/2 and the rail, each an operating point, in about 19 s of CPU a corner on the extracted netlist. A DC sweep needs gmin stepping at every point under signoff's HSPICE compatibility mode and takes some 4 minutes a corner, and a slow ramp of the follower is no substitute, because near the lower end the loop slows down and a ramp of 0.09 V/us read the end 0.15 V high. At tt the halvings read 0.5128 V and 3.2666 V, and a DC sweep of the same netlist without that mode 0.5127 V and 3.268 V. The thresholds are read from a ramp of 40 us instead, because a DC sweep of the latch lands on the other state early (0.27 V low at tt on the schematic).

The generator checks what it reads against a second reading. Each pm in a run.log must equal the figure in that run's `values.csv`, and the load range at 2 pF must equal the pm row of the `signoff run` within 0.01 deg, so a load that did not reach the deck fails. The slowest 50 % delay read from each switching waveform must equal the bench's `delay_ns` within 0.5 ns. `tests/test_datasheet_benches.py` runs the study benches on the schematic at tt: the offset equals the offset bench's within 0.01 mV, operating points at each end of the input range read 10 mV of error within 10 % and well under it 50 mV inside, the swing lies within 0.1 V of each rail, the thresholds move by under 10 mV at half the ramp rate, and the rising edge times of `out` and `out_b` read from `switching.data` equal ngspice's own 10 % and 90 % measures of the same run within 0.05 ns. `tests/test_datasheet_figures.py` covers the readers on stand-in runs in `tests/cases/datasheet/load/`.
