Design review findings
======================

We keep one row for each finding of the design review of the architecture, in our words.
A finding is covered by the test or run named in its row. Until that test exists, the row
names the entry of ``signoff/pending`` that stands for it. The second table holds the cases
of the second review of the plan, the third the review of the OTA layout, the fourth the review
of the level shifter, the stretch rows and the views, the fifth the review of the next release
with the probes that the review of 8bf8773 ran, the sixth the review of 5 V operation, the stress
check and the corner crossings, and the last what we found ourselves while building. "The run at
106dc2c" and "the run at 05c6766" are ``signoff run signoff/ota.toml`` at those commits
(``doc/ota_rlcmfb.md``).

.. list-table:: First review
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Dummies of an ABBA/BAAB pair share an end strip that is a drain, so a or b is tied to vss.
     - serious
     - Every matched device is drawn as two-finger units (S D S), so every shared strip and
       both row ends carry the source net. A dummy takes the net of the strip that it shares on
       both sides and has its gate on the off rail. The schematic netlists list the dummies too,
       because LVS keeps a dummy whose diffusion and gate are on different nets (seen on
       ``pair_nmos``, whose dummies sit on t with their gates on vss).
     - LVS of the four MOS arrays (``pair_nmos``, ``mirror_nmos``, ``mirror_pmos`` with vdd on every
       shared strip, ``triode_resistor``) in ``signoff run signoff/primitives.toml``;
       ``tests/test_layout_writer.py`` (dummies at both ends, two sources on one strip refused). The
       own layout check (``make layout-check``) finds a dummy at both ends of every row of the four
       arrays by its gate tie to the ring, and the faults ``ring_removed`` and ``dummies_removed`` in
       ``signoff/primitives.toml`` are caught by it (``doc/primitives.md``).
   * - R2
     - At ss_2v7_cold the triode-gate replica stack needs about 2.96 V, so R rises and the phase
       margin falls to 34 to 44 degrees.
     - serious
     - MR1 and MR2 in their own n-well tied to c; vbr from a replica chain; the hand analysis
       reports the sink's headroom at every corner and fails below 0.1 V.
     - ``sizing.ota.check`` refuses a sink under 0.1 V at any corner (``tests/test_sizing.py``, a case
       just past the limit); the sized design keeps 0.29 V at ss_2v7_cold. MR1 and MR2 on c and
       MC2 on c' (net cr) are held by ``tests/test_ota_netlist.py``. ``triode_resistor`` draws MR1
       and MR2 in one n-well with an n+ ring on c; the triode bench biases it from the replica chain
       and reads 1153 to 1550 kohm after extraction over the 12 corners, against 1112 to 1520 kohm by
       hand (``signoff run signoff/primitives.toml`` at 106dc2c). The pm row is met after extraction
       at every corner, 47.98 deg at least, in the run at 106dc2c.
   * - R3
     - Channel-length modulation at 3.6 V pushes iq to 13.7 uA with the planned reference and
       replica currents.
     - serious
     - IREF of 0.25 uA (MT = 20 units of MB), a replica chain of at most 0.25 uA, iq computed
       with gds at every 3.6 V corner and 0.5 uA of margin.
     - ``sizing.ota.check`` refuses less than 0.5 uA of margin (``tests/test_sizing.py``). After
       extraction the iq row reads 11.17 uA at most and the own row ``iq_mismatch`` (40 samples at
       ff_3v6_cold) 11.52 uA, in the run at 106dc2c.
   * - R4
     - In power-down the reference keeps flowing and a and b float, so ioff reaches tens of
       microamps.
     - serious
     - Series switch on ibias, nb, vbr and d pulled down, c tied to vdd, the replica chain
       opened; every bench feeds IREF from vdd through a bench PMOS source.
     - The switches of the netlist are held by ``tests/test_ota_netlist.py``; every OTA bench feeds
       IREF through the bench PMOS source of ``templates/ota_common.j2``. The row ioff of
       ``signoff/level_shifter.toml`` reads 0.15 to 4.56 nA on the extracted ``ota_buffer``
       (``doc/level_shifter.md``).
   * - R5
     - The 20-80 % slew measure never completes on the conventional OTA, which voids the compare
       run.
     - serious
     - Rates between 20 % and 80 % of each edge's own excursion within its half-period.
     - ``tests/test_slew_macro.py`` (a step that does not complete still reads 2 V/us); the compare
       bench over 12 corners in ``signoff run signoff/ota.toml``, where the conventional OTA reads
       about 2.5 V/us.
   * - R6
     - A case that fails voids the run (pulldown_small, a mismatch sample that never reaches
       80 %) instead of failing the row.
     - serious
     - Gating figures only from always-defined measures; crossing measures in may_fail; one OTA
       in the mismatch deck.
     - ``benches/mismatch.sp`` builds together from values at fixed frequencies, whole-sweep
       extremes and the slew macro, and every crossing measure is listed in ``may_fail`` in
       ``signoff/ota.toml``. The yield row on the schematic (40 of 40 samples at both corners). The
       level shifter's switching and switching_mismatch rows are met after extraction
       (``doc/level_shifter.md``), with its crossing measures in ``may_fail``; the fault stays
       pending as ``plan:fault:pulldown_small``.
   * - R7
     - A metal strap over Rs may merge vo and vout, so the fault crashes instead of failing pm.
     - serious
     - Extract the patched copy first and draw the strap under the metal-resistor marker if the
       ports merge. They merged (``signoff extract`` refused the copy with a plain met2 strap), so the
       strap's middle is rmetal2, and the patch's first lines say so.
     - Fault ``rs_short_lvs`` is caught by LVS (the extra res_generic_m2) in the run at 106dc2c.
       Fault ``rs_short_pm`` is not run, because Magic's resistance extraction exits with -11 on the
       patched layout (rmetal2 and rmetal1 tried); it stands in ``signoff/pending`` as a tool row,
       and ``tests/test_rs_short.py`` shorts Rs in the extracted netlist instead.
   * - R8
     - The SR swap test covers only the slew deck, while min(SR+, SR-) also feeds fom_ls,
       slew_ratio and together.
     - serious
     - One shared macro for the rates and their minimum, tested in all three decks in both
       orders.
     - ``tests/test_slew_macro.py`` renders the slew, compare and mismatch decks against stand-ins
       with SR+ = 12 and SR- = 4 V/us and the reverse; the fault ``sr_swapped`` in
       ``signoff/ota.toml`` is caught by it.
   * - R9
     - About 440 simulation runs and the layout checks overrun the CI budget.
     - serious
     - Combined decks, layout faults that rebuild only their cells, CI timed under
       ``taskset -c 0,1`` whenever load is added.
     - The timed run named in ``README.md`` for today's load; timed again as benches are added.
   * - R10
     - With Kenh of 4 to 8 a shorted Rs need not fail pm.
     - serious
     - Kenh of 14 to 30 at every corner after extraction.
     - ``sizing.ota.check`` refuses Kenh outside 14 to 30 (``tests/test_sizing.py``); the sized design
       reads 20.2 to 29.0 by hand. ``tests/test_rs_short.py`` runs the loopgain bench on the
       extracted netlist with Rs shorted: -1.0 to 3.1 degrees over the 12 corners at 05c6766, with
       Rs at 17 um, so the pm row fails at every corner. The fault ``rs_short_pm`` itself stands in ``signoff/pending`` (R7).
   * - R11
     - Shrinking the W/L of a triode MOS raises R and Kenh, so the kenh_low fault would pass.
     - minor
     - The patch raises the W/L of MR (a shorter L) and says so in its first lines.
     - Fault ``kenh_low`` (MR1 and MR2 from L = 4 um to 0.5 um) is caught by the gain row in the run
       at 106dc2c, under 50 dB at 10 of 12 corners.
   * - R12
     - Thick-oxide NMOS mismatch was read as 41 mV of Vgs sigma; our probe gave 2.66 mV, but the
       pair and loads still give about 5 mV of offset sigma against the 3 mV stretch row.
     - partly confirmed
     - The pair is W = 20 um per side, because a W = 40 um pair cost about 7 degrees of phase margin
       in an exploratory deck at tt (not kept); the loads are 10/2 um for area against mismatch.
     - The stretch row offset_sigma read 2.72 mV at tt over 40 samples after extraction in the run
       at 106dc2c, but 3.42 mV over 200 samples at de98753 and 3.41 mV over the 40 samples in the
       run at 05c6766. It stands in ``signoff/pending`` with its attempts (``doc/ota_rlcmfb.md``). The pair alone reads 2.68 mV over 40 samples at tt after extraction (stretch row
       pair_offset_sigma in ``signoff run signoff/primitives.toml`` at 106dc2c).

.. list-table:: Second review
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - If ``reset`` redraws the mismatch inside a sample, each set-up of the mismatch deck sees
       another circuit and ``together`` describes no real OTA.
     - does not hold under signoff
     - A probe of the mirror bench with ``op``, ``reset`` and ``op`` again, run by
       ``signoff sim --schematic --samples 3`` at ff_3v6_cold, printed the same MT current before
       and after ``reset`` in each sample and different currents between samples, as signoff's
       help states. The mismatch deck still reads v(xdut.nb) in every set-up and fails the
       sample (together = 0) if it moves by a microvolt.
     - ``benches/mismatch.sp`` (``redraw_uv``), and ``tests/test_slew_macro.py``, which reads it as
       zero on a stand-in.
   * - 2
     - The fixed 0.5 uA margin on iq ignores the mismatch of the 1:20 bias mirror, and no bench
       samples iq.
     - serious, holds
     - The mirror bench with 40 samples at ff_3v6_cold on the schematic (``signoff sim
       signoff/primitives.toml mirror --corner ff_3v6_cold --samples 40 --schematic``) gave a
       sigma of 6.9 % for the MT/MB ratio and 5.9 % for M6/M5, so iq spreads by about 0.7 uA as
       the case says. The fix is to report iq from the mismatch deck and size MB, MT and the
       nominal current so that iq plus three sigma stays below the iq row.
     - Own row ``iq_mismatch`` in ``signoff/ota.toml`` (mean plus three sigma of 40 samples at
       ff_3v6_cold, at most 12 uA), met on the schematic at 11.76 uA after MB and MT went to
       W = 20 and 400 um at L = 8 um and the loads to L = 2 um (four runs in
       ``doc/ota_rlcmfb.md``); 11.52 uA after extraction in the run at 106dc2c.

.. list-table:: OTA layout review
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - An ``@m`` threshold probe in the mismatch deck is an ngspice error on the extracted netlist,
       whose devices signoff renumbers, so every extracted sample is void.
     - serious
     - The deck reads v(xdut.nb) in every set-up to show the same draw.
     - ``benches/mismatch.sp`` holds no ``@m`` probe (``redraw_uv`` from v(xdut.nb)); all 160
       mismatch samples ran on the extracted netlist in the run at 106dc2c, with redraw_uv = 0.
   * - L2
     - MN in the shared ``mirror_nmos`` leaves ``ota_conventional`` with a stray device.
     - serious
     - MN in the bias array with the NMOS switches, MC1 in the supply-switch array.
     - ``designs/bias_nmos.toml`` and ``designs/supply_pmos.toml``; ``ota_conventional`` places the
       same ``mirror_nmos`` and passes LVS (84 devices) in the run at 106dc2c;
       ``tests/test_arrays_match_sizing.py`` places every sized device exactly once in each OTA.
   * - L3
     - With MC2 shortened along with MR, kenh_low keeps the gain above the row.
     - serious
     - The patch shortens MR1 and MR2 only; the hand analysis predicts the patched gain.
     - ``tests/faults/kenh_low.patch`` leaves MC2 at L = 4 um; ``sizing.ota.kenh_low_gain`` predicts
       42.4 to 54.3 dB; the fault is caught in the run at 106dc2c (``doc/ota_rlcmfb.md``).
   * - L4
     - The series switch of the replica chain has no working place, and at the top of the chain
       MC1's source is a net of its own beside a vdd strip.
     - serious
     - The switch between vdd and MC1's source; the writer accepts an inner dummy between strips
       of two nets.
     - ``supply_pmos`` holds SCH from vdd to sr and MC1 from sr in its own row, because MC1 is
       longer than the switches, so no inner dummy is needed there. The inner dummy parts SNB (vss)
       from SIB (nb) in ``bias_nmos``. ``tests/test_layout_writer.py`` covers an inner dummy between
       two nets and refuses one between strips of one net; LVS of ``ota_rlcmfb`` with the dummy in
       the schematic, in the run at 106dc2c.
   * - L5
     - a and b cannot cross the wide triode array, so routes round it add 20 to 25 fF.
     - minor
     - No net crosses an array it does not connect to; the triode array where a and b reach it
       straight; wiring under half of the device capacitance; Rs sized on the extracted values.
     - The placer refuses a route that crosses an array (``tests/test_placer.py``); a and b are
       52.1 um each. Extracted wiring 22.1 fF at a and 22.9 fF at b against 45.0 fF of device
       and 8.6 fF of junction capacitance (``tests/test_wiring.py`` against a hand estimate);
       ``sizing.ota.WIRING_AB_FF`` adds it before Rs is chosen.

.. list-table:: Review of the level shifter, the stretch rows and the views
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - In power-down nb sits at vss and only IREF recharges its 7 pF of gate, so the bias takes
       13 to 25 us to wake, and an enable window sized to 2 us never sees vout settle.
     - serious
     - The sizing code reports C(nb) Vgs(MB)/IREF at every corner and the enable deck takes its
       window and step from it; reaching 2 us needs a start-up aid, recorded as attempts.
     - The sizing code writes C(nb), Vgs(MB) and the start-up time to every corner of
       ``designs/ota_rlcmfb.toml``: 7.3 to 7.8 pF and 17.4 to 27.4 us by hand, the longest at
       ss_2v7_cold (``tests/test_sizing.py`` holds C(nb) within 0.6 to 0.9 of Cox over the gate
       area). ``benches/enable.sp`` takes its window (twice the longest estimate, 57 us) and a 2 ns
       step from it; the settle reads 5.8 to 12.1 us on the schematic and 6.4 to 13.3 us on the
       extracted ``ota_buffer``, where a run takes about 20 s. Three attempts with a kick
       capacitor from en to nb (``doc/level_shifter.md``) brought it to 7.3 us at best, and none is
       kept: ``stretch:level_shifter:enable_settle`` in ``signoff/pending``.
   * - V2
     - The edges at vout follow Rs and CL, so a Verilog-A model with SR+ and SR- swapped still
       matches both edges at tt.
     - serious
     - The model's limits and the swap case are checked on the peak output currents, where a
       swap is a factor of three.
     - ``make model-test`` and ``tests/test_verilog_a.py`` judge the model's limits on
       ``iout_pos_ua`` and ``iout_neg_ua`` (30 %) and SR+ and SR- at 0.45 V/us each, under half of
       their 1.05 V/us gap, and refuse wider slew tolerances. The fault ``va_limits_swapped`` in
       ``signoff/ota.toml`` swaps the limits, and the check fails on iout_pos_ua (22.4 against
       70.6 uA) and SR+ (``doc/views.md``).
   * - V3
     - The extracted OTA holds wiring only, so a switching bench loaded by it sees some twenty
       times too little gate charge on en and en_b.
     - serious
     - The bench loads the shifter with kit MOS instances of the switches, sized from
       ``designs/ota_rlcmfb.toml``, plus the extracted wiring on en and en_b.
     - ``benches/switching.sp`` loads ``out_b`` with kit instances of SNB, SVB, SD and SCH and
       ``out`` with SIB and SC, sized from ``designs/ota_rlcmfb.toml``, plus 47.61 and 60.30 fF of
       wiring from the extracted ``ota_buffer`` (the OTA's and the met4 links'). The switching rows
       with that load are met on the extracted level shifter at every corner and in the 80 mismatch
       samples, in the run that added the ``ota_buffer`` layout (``doc/level_shifter.md``).
   * - V4
     - slew_over_conventional, fom_ls and follower_bw cannot move with the M5/M6 mirror, because
       the edge at vout is ln 4 Rs CL; out_of_reach is a key of a locked row.
     - serious
     - The analysis of these rows starts from Rs CL, and each attempt re-balances Rs against the
       pole of a and b at every corner. Attempts are recorded in the design note and in
       ``signoff/pending``, and the project's copy of the limits is left as locked.
     - ``sizing.ota.RS_EDGE_NS`` bounds ln 4 Rs CL at the high sheet (``tests/test_sizing.py``);
       ``tests/test_hand_analysis.py`` holds the edges at vout within 0.67 to 1.1 of the ln 4 Rs CL
       bound and the pole of a and b within 0.67 to 1.5 of the hand figure on the extracted netlist.
       Attempts T1 to T8 in ``doc/ota_rlcmfb.md``; follower_bw is met at 10.18 MHz in the run at
       05c6766, and the missed rows stand in ``signoff/pending`` with their attempts named.
   * - V5
     - The datasheet generator would write ``doc/ota_rlcmfb.md`` over the design note.
     - serious
     - Datasheets are written as ``doc/NAME_datasheet.md``; the level shifter's testbench pulses
       ``in`` and carries the switching bench's load.
     - ``python -m orogen_analog.datasheet`` writes ``doc/NAME_datasheet.md`` and its plots, and
       ``views/level_shifter_tb.sch`` pulses ``in`` with the switching bench's load, held within 5 %
       of that bench by ``tests/test_xschem_tb.py`` (``doc/views.md``).

.. list-table:: Review of the next release, with the probes of the review of 8bf8773
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The OTA as drawn is the pad driver's first stage. Above the pole of a and b its
       transconductance falls, so inside a Miller loop pm stays at 26 to 39 deg into 20 pF for any
       Cc, and its 20 uA sink peak slews Cc at about 1 V/us.
     - serious
     - A first stage of its own, ``pad_input``, with the pole of a and b three times above the
       loop's crossing and branch currents sized for SR = I peak / Cc, and Cc with its own Rz.
     - Not built. ``plan:pad_driver:cell``, ``plan:pad_driver:spec:pm`` and
       ``plan:pad_driver:spec:slew`` in ``signoff/pending``.
   * - N2
     - An NMOS-input follower cannot take the output near the low rail, so headroom_low, iout_sink
       and the falling edge of the pad step fail at the 2.7 V corners.
     - serious
     - Swing and drive open loop with 50 mV of overdrive, the large step in an inverting gain of
       -1, the input range a datasheet figure.
     - Not built. ``plan:pad_driver:spec:headroom_low``, ``plan:pad_driver:spec:iout_sink`` and
       ``plan:pad_driver:spec:slew``. The same input floor sets the OTA's large-step undershoot (Q1).
   * - N3
     - The next release as first drawn comes to some 1,720 runs, 63 minutes of kit loading alone on
       two cores, and the review of 8bf8773 timed CI at 44 min 25 s, 1626 s of it the OTA's spec group.
     - serious
     - The offset row and the own iq row read ``mismatch_dc``, an operating point per sample, so
       the OTA's 160 mismatch transients become 80. Distortion is a study, a 5 V twin has five
       corners, and every configuration added counts its runs and is timed.
     - ``benches/mismatch_dc.sp`` in ``signoff/ota.toml``; the counts and the timed run in the
       README (CI time). ``tests/test_large_step.py`` holds that the two mismatch decks hold the
       same circuit, and one sample at tt read the same offset in both to ten digits (``doc/ota_rlcmfb.md``).
   * - N4
     - At 5.5 V a MIM Cc sees the whole rail in power-down, every rail-to-rail gate sits at its
       rating, and ``wrdata`` of every node of an rc netlist is some 40,000 columns.
     - serious
     - The stress check judges the operating point against the rating and the transient against
       the rating plus 2 %, a MIM that can see the rail is two in series, and benches save only
       the nets at device terminals.
     - Not built. ``plan:stress:check``, ``plan:stress:faults:stress_rating_raised`` and the
       ``stress_margin`` rows of every configuration in ``signoff/pending``.
   * - N5
     - A ramp alone starts a PTAT core without its start-up branch, so ``startup_removed`` is not
       caught.
     - serious
     - The start-up bench holds the core's gates off with ``.ic`` at the final vdd and releases them.
     - Not built. ``plan:bias_gen:spec:startup`` and ``plan:bias_gen:faults:startup_removed``.
   * - N6
     - Minor: pad_openloop without CF closes the loop through RF; a Verilog-A model compared only
       at corners in its table; ``pad_buffer`` trimmed at the tt code.
     - minor
     - CF = 1 F in pad_openloop, one corner outside the model's table, a trim search per corner.
     - Not built. ``plan:pad_driver:spec:gain``, ``views:verilog_a:corners`` and
       ``plan:pad_buffer:cell``.
   * - Q1
     - A follower step of 1 V around vdd/2 into 2 pF undershoots on its falling edge, 9.2 % at tt
       and 29.2 % at ff_2v7_hot in the review's probe.
     - serious for a user of large steps
     - Not fixed. The cause is written in the design note (Large step).
     - The bench ``large_step`` in ``signoff/ota.toml`` and ``tests/test_large_step.py``; the own
       row ``step:ota:undershoot`` in ``signoff/pending``.
   * - Q2
     - Fresh mismatch draws: 98 of 200 samples fail ``together`` on pm at ff_2v7_hot, 42 of
       200 at ff_3v6_cold and one at tt, and offset sigma reads 3.69 mV at tt (seeds 20261271 and
       20261272).
     - serious, outside the specification's corners
     - Not fixed (P9).
     - Own rows ``mismatch:ota:pm_ff_2v7_hot``, ``mismatch:ota:pm_ff_3v6_cold``,
       ``mismatch:ota:pm_tt`` and ``mismatch:ota:offset_sigma_tt``, each with its draw and command.
   * - Q3
     - The kit's older KLayout deck with its front-end rules on flags hvpoly.14, licon.12 and
       licon.7 on our arrays.
     - none, traced
     - No change to the layouts (P11).
     - P11 below.
   * - Q4
     - OpenROAD's pin_access finds no access point on the signal pins of the three LEFs, and no
       pin has DIRECTION or USE.
     - serious for a chip flow
     - The LEF is written with ``lef write -toplayer -nomaster``, so each pin is the top metal of
       its net and the obstructions are the drawn metal only. Direction and use come from the pin
       table in ``pins.py``.
     - ``tests/test_pin_access.py`` (each cell placed and routed in a small sky130hd floorplan),
       ``tests/test_lef.py`` (the LEF holds no metal that the GDS lacks) and the fault
       ``lef_pin_walled`` in ``signoff/level_shifter.toml`` (``doc/views.md``, LEF).
   * - Q5
     - The Verilog-A models give their tt figures at every corner and their outputs leave the
       rails open loop.
     - serious for a user of the models
     - A corner table that ``model_table`` fits to a recorded extracted run, with sf_3v6_cold left
       out, and a tanh limit of the output currents near the rails.
     - ``make model-test`` and ``tests/test_verilog_a.py`` at tt, ss_2v7_cold, ff_2v7_hot and
       sf_3v6_cold, with a rail case that a model without the limit fails (``doc/views.md``).
       Four edge rates away from tt miss their bounds and stand as ``views:verilog_a:*`` rows in
       ``signoff/pending``.
   * - Q6
     - The datasheets give no load range, swing, input range, typical values or power-down state,
       and the ``ota_buffer`` views do not bring the level shifter's netlist with them.
     - serious for a user
     - The buffer's symbol is netlisted from ``views/ota_buffer.sch``, which places both cells'
       symbols, so each cell's netlist is included once. The datasheets gain a typical column, the
       load range from a loopgain run swept over cload, the loop broken at vout, offset, swing and
       input range, the large step, the phase dips of ``signoff/pending``, the power-down states
       and the IREF source, and for the level shifter its thresholds, edge times, rated load and
       typical delay, each naming its recorded run.
     - ``tests/test_xschem_tb.py`` (all three symbols in one schematic, and cases with a
       subcircuit defined twice or unknown, which must fail); ``tests/test_datasheet.py``,
       ``tests/test_datasheet_figures.py`` and ``tests/test_datasheet_benches.py``
       (``doc/views.md``, Datasheets).

.. list-table:: Review of 5 V operation, the stress check and the corner crossings
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - The level shifter's input inverter is built from 1.8 V devices on vddl, which is 1.98 V at
       ff_2v7_hot, ff_3v6_cold and fs_3v6_cold, past their 1.95 V rating.
     - serious
     - A level shifter without 1.8 V devices past their rating, checked against switching and delay
       at ss_2v7_cold with vddl at 1.62 V, or the miss listed with its figure.
     - Not built. ``level_shifter:spec:stress_margin`` in ``signoff/pending``.
   * - S1
     - A stress check that does not know ``res_high_po``, or reads only the named piece of an rc
       net, fails every sound block or judges the wrong voltage.
     - serious
     - Poly resistors are known and not judged, only the cell under test is judged, and the bench
       saves every node that a device terminal touches.
     - Not built. ``plan:stress:check``.
   * - S2
     - At ff and 5.5 V the enable edge drops d below vss through the charge of a 20/8 um switch,
       and the gate of M4P sees past its rating.
     - serious
     - Power-down switches sized for the charge that they release; the stress bench drives the
       enable edge with the level shifter's own edge.
     - Not built. ``plan:ota_5v:spec:stress_margin``.
   * - S3
     - iq at mean plus three sigma exceeds the row at ff, 5.5 V and -40 C for a design at the
       sizing rule's edge.
     - serious
     - The hand analysis holds mean plus three sigma under the row at that corner.
     - Not built. ``plan:ota_5v:spec:iq_mismatch``.
   * - S4
     - The yield row with ss_2v7_hot_rlow among its corners would fail from the copy of the lock.
     - serious
     - The crossing is a locked corner with its own row ``yield_rlow``, which is listed until the
       OTA is mended. The yield row keeps its two corners.
     - ``signoff run signoff/ota.toml``, where every binding row is met at the new corner and
       ``yield_rlow`` reads 0.85; ``ota:spec:yield_rlow`` in ``signoff/pending`` (``doc/ota_rlcmfb.md``,
       The crossing ss_2v7_hot_rlow).
   * - S5
     - The whole release, about 1,200 runs, does not fit the CI budget.
     - serious
     - pytest over the cores, the Verilog-A check reading signoff's report, transients cut to
       the edges, shared operating points; a configuration that would pass 50 minutes waits.
     - The timed run in the README (CI time) for the configurations that exist.

.. list-table:: Found in our own work
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - In ``triode_resistor`` the met2 tracks of a and b ran side by side over the array's full
       width, 12.1 fF from a to b after extraction (``signoff run signoff/primitives.toml`` at
       3c88196). For a differential signal that counts about twice, against some 45 fF of device
       capacitance at a.
     - serious for the OTA layout
     - The array writer puts the source track between the two halves of the drains, which gives
       4.2 fF in the triode array, 1.9 fF in the pair and 0.4 fF in ``mirror_pmos`` (run at
       7a09d00). The in-array wiring on a was still about 40 fF over the three arrays, so each
       port's tracks now end at the side where it leaves the array, and Rs is sized on the
       extracted wiring.
     - ``tests/test_layout_writer.py`` (track order of the pair and PMOS arrays, c between a and b
       in the triode array). In the OTA the tracks of a and b end at their exit side, and the
       extracted wiring at a is 22.1 fF in all (``doc/ota_rlcmfb.md``).
   * - P2
     - The n-well of the triode array is on c. With MR at L = 8 um the wiring on c was 102 fF
       after extraction, c settled slowly, and six of 40 samples at ss_2v7_cold missed 5 V/us, so
       yield read 0.85 (run at 9ebf5f7).
     - serious
     - MR and MC2 at L = 4 um and W = 2 and 4 um, which halves the triode array and gives 62.2 fF
       on c. A study on copies of the extracted netlist gave yield 1 with 0.6 of the capacitance
       on c and 0.925 with 0.75.
     - Yield 1 at ss_2v7_hot and ss_2v7_cold after extraction in the run at 106dc2c.
   * - P3
     - On 0.5 um fingers the array writer drew an mcon shorter than its rule, Magic left it out,
       and the strips of ``supply_pmos`` were open. DRC passed.
     - serious
     - On fingers under 0.57 um the mcon keeps its full height over the diffusion's end.
     - LVS of ``ota_rlcmfb`` in the run at 106dc2c.
   * - P4
     - The tie of a row's end dummy ran to the side of the ring given by the sign of its x, so
       in a row aligned to the left it crossed the row's gate contacts and shorted d to vss in
       ``mirror_nmos``.
     - serious
     - The first gate of a row ties left and the last ties right.
     - LVS of both OTAs and of ``mirror_nmos`` in ``signoff run signoff/primitives.toml``.
   * - P5
     - ngspice refuses .noise under KLU, which the OTA's configuration sets for speed.
     - minor
     - The noise deck sets SPARSE 1.3 for itself.
     - The noise row (stretch) is measured at every corner in the run at 106dc2c.
   * - P6
     - With MT folded into three rows, the middle row lay more than 15 um from a p+ tap, and the
       kit's DRC deck reported LU.2 on ``mirror_nmos``.
     - serious
     - A p+ tap strip, joined to the ring at both ends, between rows of MT. The array writer
       refuses a record whose gate region has no room for it.
     - DRC of ``mirror_nmos`` in ``signoff run signoff/primitives.toml`` and of both OTAs in the run
       at 05c6766; ``tests/test_layout_writer.py`` (tap strip drawn, and refused without room).
   * - P7
     - The gate oxide capacitance in ``pdk.py`` took the oxide thickness in nm as um, so it read
       1000 times low, and the hand capacitance at a and b left out MR's channel. The hand pole of
       a and b read 2.64 MHz against 2.05 MHz extracted at tt.
     - serious for the hand analysis
     - 2.94 fF/um2 from toxe = 11.75 nm. The hand pole now reads 2.25 MHz.
     - ``tests/test_hand_analysis.py`` (pole of a and b on the extracted netlist within 0.67 to 1.5
       of the hand figure).
   * - P8
     - With the M5/M6 row at the bottom of the folded ``mirror_nmos``, d and vo ran the array's
       height. Their wiring rose to 32.1 and 19.0 fF and the yield fell to 0.825 on pm (aa81210).
     - serious
     - The M5/M6 row on top of the array, at the corner nearest M4P and M3P, and the mirror moved
       right.
     - Wiring 26.9 fF on d and 13.6 fF on vo, and yield 1 at both corners, in the run at 05c6766.
   * - P9
     - The mismatch deck's pm is the least margin wherever the loop gain is above one. Between the
       pole of a and b and the zero of Rs and CL the phase dips, deepest at the fast corners. With
       Rs at 17 um the dip reads 45.08 degrees at ff_2v7_hot without mismatch, and 92 of 200
       samples fail there and 39 of 200 at ff_3v6_cold (seed 20261225). The specification samples
       only the ss corners, where every sample passes.
     - serious
     - Not fixed. A lower Kenh lifts the dip to 53 to 55 degrees (attempt T8, MR and MC2 both at
       2 um) but slows the rise at fs_3v6_cold to 6.55 V/us, under the slew margin that the kept
       design must hold.
     - Own rows ``mismatch:ota:pm_ff_2v7_hot`` and ``mismatch:ota:pm_ff_3v6_cold`` in
       ``signoff/pending``; the draws in ``doc/ota_rlcmfb.md``.
   * - P10
     - The sizing code read the sf corner as the ss nfet with the ff pfet. The kit's sf parameters
       move vth0 of nfet_g5v0d10v5 by -45 mV and of pfet_g5v0d10v5 by -80 mV, so its sf has a fast
       nfet and a slow pfet, and fs the reverse. The hand gain of kenh_low missed by 6.9 dB at
       sf_3v6_cold, and the level shifter's ratio read 2.79 at sf_3v6_cold where a DC simulation
       gives 4.46.
     - serious for the hand analysis
     - The device tables hold sf and fs themselves, and each corner reads its own process. The OTA's
       sizing choices did not move. By hand the level shifter's weakest corner is ss_3v6_hot, not
       sf_3v6_cold as the plan assumed, and at 2.7 V sf_2v7_cold is not the weakest pull-down.
     - ``tests/test_device_tables.py`` (the order of the five processes for both devices);
       ``tests/test_level_shifter_sizing.py`` (weakest corner, and the two currents against a DC
       simulation at sf_3v6_cold within a factor of 1.5).
   * - P11
     - The kit's KLayout deck with its front-end rules switched on (``FEOL = true`` in a copy,
       outside signoff) flags hvpoly.14, licon.12 and licon.7 on our arrays, which signoff's DRC
       passes.
     - none, traced
     - No change to the layouts. We ran the copy on all 17 GDS files of 8bf8773, whose layouts
       this change leaves as they are (``klayout -b -r sky130A.lydrc -rd input=CELL.gds -rd
       report=CELL.xml``, KLayout 0.30.8), and read the rules in the SkyWater SKY130 PDK
       documentation, Periphery Rules. Each marker lies in a primitive, and a block's count is the
       sum of its arrays'.

       hvpoly.14, "(poly and diff) cannot straddle Hvi" (section hvpoly), flags pair_nmos (20),
       mirror_nmos (58), bias_nmos (15) and shifter_nmos (16). The deck codes it as
       ``hvi.and(poly).edges.not(poly.edges)``, which tests poly alone. Every marker is an NMOS
       gate leg where it leaves the HVI marker, 0.185 um outside the diffusion, on its way to the
       gate's poly bar and licon. The channel lies inside HVI. A gate-based test (edges of
       ``(diff & poly) & hvi`` that are not gate edges) gives 0 on all 17 cells, and 1 on a test
       gate drawn with the HVI edge across its channel. The review of 8bf8773 found 78 markers of
       the same kind on SkyWater's ``sky130_fd_io__top_gpiov2``.

       licon.12, "Max SD width without licon" (section licon, flagged NC, 5.7 um, a guideline
       that DRC does not check), flags mirror_nmos (3) and bias_nmos (2). The deck marks any
       diffusion with a gate that is 5.7 um or more in both directions and never looks at licon.
       Every source and drain strip carries licon from end to end, and no point of source or
       drain diffusion lies more than 0.271 um from a licon.

       licon.7, "Enclosure of licon by one of two adjacent edges of isolated tap" (section
       licon), flags six licons on poly_resistor. They are the 0.19 by 2.0 um slotted licons of
       the res_high_po heads, on poly inside the resistor marker, and touch no tap. The deck
       applies the tap rule to every licon.

       hvdifftap.23, "Space between diff or tap outside Hvi and Hvi" (section hvdifftap, 0.18 um),
       is a real rule that neither Magic's rules nor signoff's deck checks. The old deck finds no
       marker, and our own check measures 5.415 um on the level shifter and ``ota_buffer``.
     - ``checks/hvi_spacing.py`` in ``make layout-check`` for hvdifftap.23 (written difftap.23
       there) and nwell.8, with cases just either side of each limit in
       ``tests/test_hvi_spacing.py``. The older deck stays out of CI, because DRC is signoff's
       check.
   * - P12
     - The enable bench first fed ibias from the 40/20 um IREF copy of the OTA's benches. In
       power-down ibias rises to vdd, and at the edge that copy handed nb some 0.5 mA from its own
       nodes, so vout settled in 1.15 us at tt, a figure of the bench rather than of the OTA.
     - serious for the enable row
     - The enable bench takes an IREF copy of 4/2 um (9.65 us at tt with it).
     - ``benches/enable.sp`` and ``doc/level_shifter.md``.
   * - P13
     - With the pull-downs shrunk, an output never crossed, the delay arithmetic read a vector that
       a failed crossing had not made, ngspice stopped, and the fault pulldown_small found no value
       instead of a failed switch.
     - serious for the fault
     - Each crossing starts at 1 s, and the delay is printed only when all four were found.
     - ``tests/test_shifter_benches.py`` (an output that never crosses reads polarity_ok 0 and no
       delay); the fault is caught in the run at 24f1d09.
   * - P14
     - The enable transient on ``ota_buffer`` extracted with wire resistance (20,044 resistors)
       stopped with "timestep too small" in power-down at five corners, and the runs that went on
       had not ended after 7 to 14 minutes, against about 20 s with capacitance only.
     - serious for the CI budget
     - ``ota_buffer`` is extracted with capacitance only. ioff is a DC current and the settle is
       thousands of times longer than any wiring RC. ioff with wire resistance read 0.15 to 2.45 nA
       at eleven corners from the op of the stopped runs.
     - ``extraction:ota_buffer:rc`` in ``signoff/pending``; ``doc/level_shifter.md`` (Extraction of
       ota_buffer).
   * - P15
     - In the first ``ota_buffer`` layout, en and en_b ran on met4 tracks 1 um apart over 95 um and
       coupled 20.8 fF, and the two switch in opposite directions.
     - minor
     - The shifter sits at the OTA's top edge, near its en and en_b pins, and en_b runs 3.4 um
       above en. They couple 6.9 fF.
     - ``python -m orogen_analog.wiring`` on the extracted ``ota_buffer``, whose wiring the switching
       bench adds to its load.
   * - P16
     - With vddl absent nothing holds x, so out_b is not at a logic level and its inverter draws
       current from vdd.
     - minor
     - The design note, datasheets and views note say so.
     - No bench; no locked corner has vddl absent.
