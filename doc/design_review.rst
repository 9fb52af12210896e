Design review
=============

The table lists every failing case raised against the design (R1 to R18 from the
CANARD design review, cases 1 to 5 from the second review of the plan, then the cases
found while building), with its severity, the fix or the reason for none, and the test
or run that covers it. Severity is high where a signed-off figure could be wrong or a
block fail, medium where a figure is optimistic or pessimistic or a check is weaker than
needed, and low for documentation or cost.

.. list-table::
   :header-rows: 1
   :widths: 26 8 40 26

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1. The loop-gain bench has no DC operating point and no place for a probe.
     - high
     - Partly fixed. The opamp is its own cell with the CMFB node as a port (the opamp
       page, Ports). Its bench holds it in the amplify-phase network of the extracted
       capacitor array, sets the DC point with series 1 GOhm and 1 GH from each summing
       node and a bench-only source on cmfb through 1 GH, and the probe is a differential
       double injection swept from 100 Hz, with the loop's unity-gain frequency and phase
       margin. The stage's own bench on the extracted stage is not built yet.
     - benches/opamp_loop.py at three corners in CI, and tests/test_opamp_loop.py (a
       resistive load against its hand value, the gain from the static error at tt within
       1 dB of the injection's, T0 against A0 times the feedback factor, the extracted
       array's instance). The signoff bench on the extracted stage is not built yet
       (pending ``stage:spec:loop_gain*``).
   * - R2. In-spec comparator offsets push the residue to +-0.38 V.
     - high
     - T0 and settling are designed for +-0.38 V (0.5 Vr plus twice the offset row's
       bound) at every corner, with the output common mode on target and 30 mV off it
       either way (R16). The least T0 is 66.7 dB at ss_hot at the ends of the swing with
       the common mode 30 mV low, and 74.8 dB at the middle (the generated sizing page,
       Opamp).
     - Sizing model (the generated sizing page). On the stage's schematic, the transfer
       bench's shifted run moves the +-0.25 Vr thresholds by 40 mV through their reference
       pins, and the residue reaches +-377.93 mV at ss_hot and +-377.96 mV at tt, 1 mV
       inside the thresholds, and no further (the stage page, Transfer test; CI runs it at
       ss_hot). Settle cases at the +-0.38 V residues and the least T0 on the extracted
       stage are not built yet (pending ``stage:spec:settling*`` and
       ``stage:spec:loop_gain*``).
   * - R3. The prediction test compares errors that nominal capacitor ratios cannot
       predict.
     - high
     - The model takes Cs1, Cs2, Cf and Cp from the extraction and A0 from the loop-gain
       bench. The ratio bench already prints each group's capacitance from its summing
       node on the extracted array (``c_cs1_p_ff`` and the others).
     - Ratio bench in ``signoff run signoff/stage.toml``. Prediction test over four
       cases, one point at reltol 1e-7 and by hand (not built yet, pending
       ``brief:prediction_test``).
   * - R4. A correctly scaled correlation estimate has 4x the variance Vr^2/(48M).
     - high
     - Only unbiased estimates are reported, and the correlator removes the residue's
       conditional mean within each half of its range.
     - Extractor study with both correlators and repeated fixed-seed runs (not built
       yet, pending ``brief:extractor_variance``).
   * - R5. The settling model leaves out about 40 % of the load and the booster doublet.
     - high
     - The load holds C_next, the next stage's comparator inputs, (1-beta)Cf, the CMFB
       sense capacitor, wiring and the output junctions (3.86 pF at ss_hot). The doublet
       is in the small-signal network, 8 ns for the comparator and q logic is taken off
       the 40 ns, and settling is held to a third of the row's bound (the sizing model
       page, Stage and Opamp).
     - Predicted settling error against the settle bench at each corner (settle bench
       not built yet, pending ``stage:spec:settling*``).
   * - R6. One unlatched isel pin cannot follow the fragment swap.
     - high
     - Built in the q logic cell. isel_pos and isel_neg are chosen by the 0 comparator,
       and qr1, qr2 and both selects pass transmission-gate latches that close on the
       falling edge of phase 1; the DAC controls are gated by the DAC phase phi2d (the q
       logic's section of the stage page).
     - tests/test_qlogic.py (the truth table at tt and ss_hot with every pin turned over
       10 ns into phase 2, and each failure on waveforms drawn by hand), and the stage's
       transfer bench, whose pins change inside phase 2 of the conversion before each one
       (72 conversions at tt and at ss_hot in CI, every Dj, q and fragment as the table).
       Settle cases with isel_pos != isel_neg on the whole stage are not built yet
       (pending ``stage:spec:settling*``).
   * - R7. The offset Monte Carlo cannot fit CI on the whole stage.
     - medium
     - Built. The comparator bank (cmp_bank) is extracted alone, and the offset bench runs
       the five trip-point searches in one ngspice session per sample, every comparator in
       every decision. The session runs ngspice's shared library in the bench's process:
       it parses the deck once, sets each latch's held state with bench-only switches (no
       reset), and aims each comparator's next input from its last decisions' waveforms. A
       session took 7 to 14 decisions in signoff's run, and 5.0 to 9.0 s on one core
       against 9.8 to 19.2 s for the earlier bisection on the same six samples (the
       comparator page, Cost, and the time ledger, Other measurements).
     - The offset and fault lines of the CI time ledger on 2 cores,
       tests/test_offset_bench.py (the aimed search against a plain bisection at ss_hot
       and ff_cold) and tests/test_ngshared.py.
   * - R8. Whole-stage transients and RC extractions overrun the CI budget.
     - medium
     - Each layout fault re-extracts only its own small cell. Both faults of cap_array
       rebuild and re-extract cap_array alone.
     - CI time ledger under 60 minutes on 2 cores, which measures every CI step, with the
       stage's transfer sweeps at tt and ss_hot in the bench step (about 10 minutes of one
       core each).
   * - R9. Stacked cascodes do not fit 1.08 V, and the input-length fault may not fail.
     - high
     - Stacked cascodes are dropped, and the sizing study picks the PMOS-input
       gain-boosted folded cascode. Since the model was repaired (R16) no NMOS-input
       candidate meets T0 at the ends of the swing (the generated sizing page, The study).
       At tt and VDS = 0.6 V, gm/gds for L = 0.5 to 2 um is 26.4 to 40.7 (NMOS) and 83.7
       to 315.2 (PMOS) (the generated gm/ID page, gm/gds at gm/ID 10 and 15). The chosen
       0.13 um pair halves to 65 nm, outside the kit, so that fault run is invalid (R15).
       No 0.26 um candidate meets the binding rows within the current margin, so the page
       gives no runnable comparison. Without the margin the best 0.26 um candidate moved
       by under 1 dB when halved (67.8 to 68.6 dB at ss_hot, CI run of 008e5bd).
     - Sizing study (the generated sizing page) and the generated gm/ID page, both
       compared by signoff's rebuilt check. The opamp and the [[fault]] run are not built
       yet (pending ``brief:fault:input_pair_length_halved``).
   * - R10. A sine-transient snr_ktc costs hours and cannot see thermal noise.
     - medium
     - The noise is taken by .noise of both phases, integrated and referred to the input.
       The sizing model predicts both phases' thermal noise from the tables' sid (70.3 dB
       at ss_hot, the generated sizing page, Opamp).
     - tests/test_sizing.py against a single-pole hand value and 2kT/C. Noise bench not
       built yet (pending ``brief:stretch:snr_ktc``).
   * - R11. The boosters' common-mode loops are ideal in every figure the plan quotes.
     - high
     - Fixed in the schematic. Each booster holds its sensed nodes at a replica reference
       with two transistor pairs that drive a quarter of its fold devices, and the bias
       network is transistors from one reference current. The loops' phase margins are 51
       to 72 degrees at the three corners, and the opamp starts from 0 V into its
       operating point within 10.1 mV (the opamp page, Common-mode loops and Start-up). T0
       at ss_hot at +-0.38 V is 68.3 dB with these loops against 69.4 dB with ideal ones.
     - benches/opamp_cmloop.py and benches/opamp_startup.py at three corners in CI, and
       tests/test_opamp_loop.py.
   * - R12. The switched-capacitor CMFB node has no DC path, and its capacitors load the
       output.
     - high
     - Fixed for the opamp. The cell's sense and refresh capacitors are 38 fF each,
       against the 40 fF a side that the sizing model counts, and they drive a quarter of
       the sources' fingers (the opamp page, Main common-mode loop). The loop-gain bench
       holds cmfb with a bench-only source at the loop's steady state, and the settling
       bench with a servo that lets go before phi1 ends, the refresh capacitors preset by
       phi1. The case of -0.38 V from +0.38 V at ss_hot from that start agrees with the
       same case after 40 clocked periods from a 1 us supply ramp within 7.1 uV
       differential and 3.5 mV common mode (bounds 30 uV and 5 mV). The stage's settling
       cases are not built yet.
     - ``benches/opamp_settle.py --clocked to_neg`` at ss_hot in CI, failing beyond 30 uV
       differential or 5 mV common mode at 32 or 40 ns, and tests/test_opamp_loop.py (the
       bounds just past, either time, the start's state file missing, garbled or short).
       The stage's cases are pending ``stage:spec:settling*``.
   * - R13. The fast transient method was checked on one case at one corner, and tt
       breaks.
     - high
     - Partly fixed. On the transistor-level opamp the settling bench's method (10 ps
       steps, default tolerances) agrees with a reference (2 ps, relative tolerance 1e-5)
       within 1.6 uV at 32 ns for each case at all three corners, and a run is marked
       broken when a watched node leaves -0.1 V to VDD + 0.1 V or the supply current moves
       by more than 10 % after the first 5 ns (the opamp page, Settling of the amplify
       phase). The stage's cases are not built yet.
     - ``benches/opamp_settle.py --compare`` at three corners in CI, failing beyond 20 uV,
       and tests/test_opamp_loop.py (the bounds just past). The stage's cases are pending
       ``stage:spec:settling*``.
   * - R14. Whole-stage settling cases overrun the CI budget.
     - medium
     - Each case's cost is to be measured on the first transistor-level stage before the
       case list is fixed. The opamp alone takes about 8 s a case on one core with the
       bench's method and 40 s with the reference (time ledger). The stage's schematic
       takes about 8 s of one core a conversion (500 devices, about 7.6 ms a Newton
       iteration and 1,100 to 1,500 iterations a period at a relative tolerance of 1e-4)
       and 12 s for its operating point (the stage page, Transfer test). A settling case
       on the stage, a conversion before it and the case itself, will cost about 30 s, 3.5
       times the opamp's.
     - The time ledger's settling line on 2 cores (pending ``stage:spec:settling*``).
   * - R15. Halving a 0.13 um input pair leaves the model, so the fault says nothing.
     - medium
     - A fault run whose device leaves the kit's lengths is reported invalid. The opamp's
       loop-gain bench refuses a device under the kit's 0.13 um as an invalid run, so the
       opamp's halved pair (65 nm) gives no T0. The sizing page reports the halved pair of
       the chosen design as invalid (65 nm), and has no runnable 0.26 um candidate to halve
       (the generated sizing page, Input-pair length halved, and PMOS gds at the NMOS
       self-gain).
     - tests/test_opamp_loop.py (65 and 129 nm refused, 130 nm run). The fault run on the
       stage (pending ``brief:fault:input_pair_length_halved``).
   * - Case 1. The offset bench redraws mismatch at every bisection step.
     - low
     - Built as required. Each sample's searches run in one session under signoff's
       seeded header, which draws the sample when the deck is sourced, and the decisions
       move the input sources and the held-state switches with ``alter``, which keeps the
       devices. With the seeded header reset too kept delvto and the drain current
       identical at all three steps, and seed 8 gave another device than seed 7. Without
       ``.option seed`` reset drew a new device (probe decks run by hand, not kept).
     - tests/test_ngshared.py (delvto kept across ``alter`` and three operating points),
       tests/test_reset_probe.py with tests/cases/reset_keeps_mismatch.sp, and the seed
       test of tests/test_offset_bench.py (one seed twice gives the same figures, another
       seed other figures).
   * - Case 2. The stage does not tell the back end which q it applied.
     - high
     - Partly built. The q logic cell brings the applied q (qp, qm) and the selected
       fragment (frag) out as pins beside Dj (djp, djm), held through phase 2.
     - tests/test_qlogic.py (the pins against the scheme's table in every region), and the
       stage's transfer bench in CI at tt and ss_hot: the input rebuilt from Dj, q and the
       residue lies within the stage's gain error plus half the settling allowance of the
       applied input at every conversion (the stage page, Transfer test).
   * - Case 3. cap_ratio read on the array alone misses the coupling added by the stage.
     - medium
     - cap_ratio is to be read on the whole extracted stage, and the array-only figure
       kept as a layout check. Inside the 4/4/8 array with its first wiring the coupling
       from sum_p to cs1_p, cs2_p and cf_p was 3.66, 3.62 and 7.16 fF, in proportion to 4,
       4 and 8 units (extracted netlist of the CI run of 8a8c65a).
     - Ratio bench on the extracted array. The whole-stage reading is not built yet
       (pending ``brief:stage_layout``).
   * - Case 4. Reading a weight while it is written returns a value never stored.
     - high
     - A read and a write of the same word return the whole old or the whole new word.
     - Pattern bench with overlapping 0x7F/0x80 accesses (not built yet, pending
       ``regfile:spec:pattern_*``).
   * - Case 5. Settling cases leave out the previous residue on the next stage's
       capacitors.
     - medium
     - Each case is preceded by a conversion to the opposite extreme residue on a
       switched C_next that keeps its charge. The row holds only for a next stage whose
       sampling network settles several times faster than this stage's 2.5 ns at ss_hot.
       One drawn by this stage's switch rules at half size fails it at ss_hot (the stage
       page, Ports).
     - Settle bench (not built yet, pending ``stage:spec:settling*``).
   * - ID/W of the lv devices depends on the finger width, so per-W tables do not scale
       to other fingers.
     - medium
     - Fixed. The tables are swept at one finger width (5 um), which each table records,
       and a device sized from them is drawn in 5 um fingers. At equal gm/ID a 1 um
       finger carries up to 12.5 % less current per um (NMOS) or 11 % more (PMOS) than a
       5 um finger, and scaling by the number of fingers of one width holds within 2 %.
     - tests/test_gmid.py (``test_width_scaling_across_finger_widths`` stays as a listed
       expected failure) and the check tables at 1, 2 and 10 um fingers (the generated
       gm/ID page, Finger width).
   * - The whole T0 margin rests on the PMOS model's gds.
     - high
     - Open. With every PMOS's gm/gds held to the NMOS's the least T0 is 50.8 dB at ss_hot
       against 66.7 dB with the kit's model (the generated sizing page, Input-pair length
       halved, and PMOS gds at the NMOS self-gain). The lecture notes "Analog Circuit
       Design" (JKU) call this gds non-physical. A second check of PMOS output conductance
       is to be chosen with the opamp.
     - ``canard size`` (the generated sizing page). The opamp's ``loopgain`` bench on
       transistors (not built yet, pending ``stage:spec:loop_gain*``).
   * - snr_ktc is predicted 1.7 dB short within the supply_current row.
     - low
     - None within the row. A larger array needs more current than the row allows, because
       the current sources' noise at the gm/ID that 1.08 V leaves is several times the
       input pair's. The prediction stays printed (70.3 dB at ss_hot with 3.67 pF a side
       and 1.216 mA, the generated sizing page).
     - Capacitor rounds of the sizing study (the generated sizing page, The study).
       Stretch row not measured yet (pending ``brief:stretch:snr_ktc``).
   * - The output window at ss_hot is narrower than the swing.
     - medium
     - Designed for. The cascodes keep Vdsat plus 30 mV only from 0.416 to 0.674 V a side
       against 0.38 V of swing, and at the ends the low side's NMOS cascode runs 36 mV
       under its Vdsat (68 mV with the common mode 30 mV low). The boosters hold T0 over
       the row plus its margin there (74.8 dB at the middle, 66.7 dB at the ends, the
       generated sizing page, Opamp).
     - Sizing study, with each device's Vds - Vdsat and the netlist check (the generated
       sizing page, Vds - Vdsat of the current sources and cascodes, and The model against
       a transistor netlist). The ``loopgain`` bench is to read T0 at the ends (R2).
   * - The NMOS-input pair sits at 0.96 V input common mode.
     - high
     - No longer applies. The study now chooses the PMOS-input version, whose input
       common mode is 0.179 V at every corner, where an NMOS switch conducts. The
       summing-node switch is an NMOS of 3.18 um, 455 ohm at ss_hot (the stage page,
       Switches).
     - Sizing study (the generated sizing page, Opamp and Switches), the stage's transfer
       bench at tt and ss_hot, and tests/test_switches.py (the input switch's resistance
       in ngspice against the tables').
   * - ``make signoff SPEC=my.toml`` always failed, because SPEC leaked into signoff's
       fault builds through MAKEFLAGS.
     - high
     - Fixed. ``make signoff`` runs signoff without the caller's make variables and
       SPEC, and each fault build keeps the copy's design stamp and sizing result, so the
       fault is planted in the design that the main run signed off. The sizing page names
       the design file by its content, so an identical copy passes the rebuilt check.
       ``make signoff SPEC=my.toml`` with a copy of spec/stage.toml ended in SIGNOFF OPEN
       with both faults caught (run on commit 59a7e1c).
     - tests/test_make.py and tests/test_sizing.py
       (``test_page_names_the_design_file_by_content_only``).
   * - A missing design file was ignored by make.
     - medium
     - Fixed. make stops and names the file.
     - tests/test_make.py
   * - The build did not follow the design file's path or content, and a failed build
       left earlier views.
     - high
     - Fixed. Every view depends on a stamp of the design file's path and sha256, and a
       changed stamp or a failed step removes the old views.
     - tests/test_make.py
   * - params accepted n_cs1 != n_cs2 and n_cf != n_cs1 + n_cs2.
     - high
     - Fixed. The counts of the sizing result are checked, and an error names the key.
     - tests/test_params_kit.py
   * - With PDK_ROOT unset the kit tests failed with a KeyError.
     - low
     - Fixed. They fail with a message that names PDK_ROOT.
     - tests/test_params_kit.py
   * - A sum_p to sum_n bridge of 56.2 fF (extracted 4/4/8 array, CI run of 8a8c65a)
       came from line-to-line coupling of neighbouring columns' TopMetal2 lines.
     - medium
     - Fixed. The TopMetal2 line order is mirrored in odd columns. On the 5/5/10 array of
       11.4 um units the bridge fell from 92.4 to 55.5 fF and Cp from 312.5 to 237.9 fF,
       and beta rose from 0.4634 to 0.4717 at tt (the capacitor array page, Parasitics of
       each side). The sizing model takes the new Cp. The ratio bench prints Cp and beta
       of each side.
     - ``signoff run signoff/stage.toml`` (ratio bench, ``canard ratio-stats``) and
       tests/test_ratio_bench.py (each printed parasitic against hand sums).
   * - The p and n sides were wired unalike (cf to vss 16.2 against 86.3 fF on the 4/4/8
       array).
     - medium
     - Fixed. The Metal3 tracks are mirrored about a middle vss track with vss at both
       edges, each side's stubs cross only its own tracks, the trunks sit on each side's
       own edge, and both summing buses have a vss bus beyond them. Every p/n difference
       is now 1.0 % or less (the capacitor array page, Parasitics of each side).
     - ``signoff run signoff/stage.toml`` with ``canard ratio-stats``, which marks a
       difference above 10 % as a miss. tests/test_cap_array.py and
       tests/test_ratio_stats.py.
   * - The bridge that remains (55.5 fF) comes from top plates of the two sides side by
       side (38 pairs, about 30 fF) and summing lines over the other side's plates (40
       crossings, about 21 fF).
     - low
     - None. A placement that keeps the sides apart would put one side next to the dummy
       ring and make the sides unlike. The estimates come from Magic extractions of a
       two-unit layout that is not kept.
     - Ratio bench (``bridge_ff``) in every signoff run.
   * - Side n reads about 0.03 % above side p at every corner, with both wirings.
     - low
     - Open. The difference is about 0.6 fF on 2 pF, under a fifth of the cap_ratio bound, and its
       cause has not been found.
     - Ratio bench (``err_p_pct``, ``err_n_pct``) in every signoff run.
   * - cap_ratio_mismatch reads the worse side of each sample, which makes its sigma 1.3
       to 1.5 times one side's (0.0570 against 0.0389 and 0.0427 % over 40 samples).
     - low
     - None for the row, whose figure the specification defines. Each side's statistic is
       computed from the sample logs by ``canard ratio-stats`` (0.127 and 0.162 % at the
       larger end of mean +- 3 sigma, against the row's 0.189 %, the capacitor array page,
       Mismatch).
     - tests/test_ratio_stats.py, and the CI step that runs ``canard ratio-stats``.
   * - The sizing study had no current margin, so a lower Cp moved its pick towards the
       supply_current row (6/6/12 at 1.479 mA, 1.4 % under the row, with 11.8 fF a unit
       for Cp).
     - medium
     - Fixed. The study keeps ``current_margin`` (10 %) of the row free. With 11.9 fF a
       unit for Cp, the largest of three extracted arrays, it picks 5/5/10 units of 11 um
       at 1.216 mA (the generated sizing page, The study). That array extracts 9.58 fF a
       unit, so the model's Cp is on the safe side (the capacitor array page, Parasitics
       of each side).
     - ``canard size`` (the generated sizing page, compared by signoff's rebuilt check)
       and tests/test_sizing.py (``test_current_margin_just_past``).
   * - A NAND latch hung on the StrongARM's outputs pulled the trip point towards the
       held decision (+-9.6 mV at comparator 0, +15.5 and -15.1 mV at comparator 3, tt,
       provisional sizes).
     - high
     - Fixed. Two inverters sit between xp, xn and a NOR latch, so xp and xn see the same
       load before every evaluation. The held decisions then agree within the search's 0.1
       mV at every comparator on the same sizes (the comparator page, Hysteresis: the held
       decision).
     - The offset bench's held-high check at every search's bracket, and
       tests/test_offset_bench.py.
   * - The offset bench stalled ("Timestep too small" at a regenerating node) in 3 of 120
       extracted sessions, and in 7 more a probe held high decided against holding low at
       both ends of one 0.1 mV bracket (11 searches).
     - medium
     - A stalled decision runs again with a 0.05 ns maximum step and is counted in
       ``stalled_decisions``. A probe against both ends of one bracket is taken as noise
       within the resolution and printed as ``probe_against_both_ends_<name>``. In the
       run of the aimed bench no decision stalled and no probe went against both ends,
       and its fault run had one of each.
     - tests/test_offset_bench.py (a stalled decision, one that stalls twice, another
       failure, and the probe against both ends on a synthetic bank).
   * - Matched pairs taken as any two devices of one size on one source misread the
       bank (its input and reference devices share the tail and the size).
     - medium
     - Fixed. The schematic names each matched pair in a ``*.pair`` line, which the
       guard-ring check reads.
     - tests/test_guard_check.py.
   * - signoff does not run a bench that no row uses, so the comparators' timing figures
       are not re-simulated by signoff.
     - low
     - None. The timing bench runs with ``signoff sim`` or by hand on the extracted bank.
       Its figures name their run in the comparator page, Timing, kickback and current,
       and its tests compare each kind with a hand value or a second simulation.
     - tests/test_cmp_timing.py.
   * - The PMOS cascodes' booster loop, driving the whole fold device, had a phase margin
       of -4 degrees at ff_cold, and the opamp oscillated at 2.5 MHz after start-up.
     - high
     - Fixed. Each booster's loop drives a quarter of its fold devices and the rest sits
       at a fixed bias: 51 to 58 degrees at the three corners (the opamp page, Common-mode
       loops).
     - benches/opamp_cmloop.py and benches/opamp_startup.py at three corners in CI.
   * - A booster's common-mode pairs with their sensing drains on a rail held q 30 mV off
       its reference, from the pairs' unequal drain voltages.
     - medium
     - Fixed. The sensing drains meet in a diode of the same size as the reference side's.
     - benches/opamp_loop.py (q at each corner, the opamp page, Operating point).
   * - The opamp's DC supply current is 1.322 to 1.405 mA against the model's 1.216 mA.
     - medium
     - Open. The bias network draws 118 uA against the design file's 60 uA, and the tails'
       references see 0.2 V of Vds against the tails' 0.5 V, so the tails run 4 to 19 %
       high. The row's 1.5 mA holds, but ff_cold lies over the study's 1.35 mA. The clocked
       mean over one period lies within 0.7 % of the operating point's.
     - benches/opamp_loop.py (the branches at each corner) and benches/opamp_startup.py
       (the clocked mean), the opamp page, Supply current. The signoff supply bench is not
       built yet (pending ``stage:spec:supply_current*``).
   * - q sits 23 to 59 mV below the model's level.
     - low
     - Open. The PMOS cascodes' booster loop has 12 to 14 dB of gain and leaves most of the
       mismatch between its fixed fold bias and the current it needs. The sources get the
       room the PMOS cascode loses at the high end of the swing.
     - benches/opamp_loop.py, the opamp page, Operating point.
   * - The main common-mode loop has 10 to 12 dB of gain between refreshes.
     - medium
     - Open. Its 38 fF sense capacitors are small against the gates they drive. The
       refresh sets the DC level, and the start-up bench reaches it at every corner. The
       output common mode at 40 ns of the amplify phase lies within 3 mV of its operating
       point at every corner (the opamp page, Settling of the amplify phase). A second
       simulation (a common-mode current with the loop and with cmfb shorted) agrees with
       the double injection within 0.08 dB.
     - benches/opamp_cmloop.py at three corners (both methods), benches/opamp_settle.py.
       The stage's settling bench is pending ``stage:spec:settling*``.
   * - The refresh switches' charge injection kicks vocm by 31 mV when phi1 ends, and vocm
       takes about 40 ns to recover.
     - medium
     - Open. vocm comes from two long diode-connected devices and has little to hold it. A
       settling bench whose servo let go after the kick put cmfb 32 mV low and the output
       common mode ran up by 0.16 V within 40 ns. The bench now lets go before phi1 ends.
       In clocked operation the kick reaches the refresh capacitors every period; after 40
       clocked periods the output common mode during the amplify phase lies 3.3 to 3.5 mV
       under the servo start's at ss_hot, within the bench's 5 mV.
     - benches/opamp_settle.py (settling from the servo, and ``--clocked``), the opamp
       page, Settling of the amplify phase.
   * - The opamp's settling error at 32 ns is 201 uV at ss_hot before layout on the
       extracted array (136.5 uV on the sizing page's capacitances), twice the third of the
       row (100 uV) that the study keeps, against the model's 94.5 uV.
     - medium
     - Open. The row's 300 uV holds for the opamp alone; the stage's own settling bench
       reads the row. Part of the difference is the array's output side (next row).
     - benches/opamp_settle.py at three corners in CI, the opamp page, Settling of the
       amplify phase (pending ``stage:spec:settling*``).
   * - The sizing model's load leaves out the array's output side: Cf's bottom plate
       (107 fF a side to vss) and its couplings to the other side's plates.
     - medium
     - Open. On the extracted array the settling error at ss_hot at 32 ns is 201 uV
       against 136.5 uV on the sizing page's capacitances; 107 fF more on each output of
       that network gives 164.9 uV. The model's load is to take the extracted output-side
       capacitance when the study is next run.
     - benches/opamp_settle.py on the extracted array and on the sizing page's
       capacitances (the opamp page, Settling of the amplify phase).
   * - The opamp's amplify-phase noise lies 18 to 19 % over the sizing model's from 1 MHz
       up (97.2 against 82.3 uV at ss_hot) and 25 to 26 % from 1 kHz.
     - medium
     - Open. The model takes only the main amplifier's thermal noise; the cell adds the
       boosters', the loops' and the bias network's devices and the kit's flicker noise.
       The stage's noise by the model's sum would give 68.8 dB of SNR at ss_hot against the
       model's 70.3 dB; snr_ktc is a stretch row (72 dB).
     - benches/opamp_noise.py at three corners in CI, and tests/test_opamp_loop.py (a hand
       value of the referral, and the bench within a third over the model at tt).
   * - The loop-gain and settling benches counted the common-mode sense capacitor twice
       (in the cell and in the sizing page's load, 40 fF a side).
     - low
     - Fixed. The benches take the load outside the array less the sense capacitor.
     - benches/opamp_loop.py and opamp_settle.py (``network_figures``).
   * - T0 from the static error, read from the outputs (24 uV of 0.38 V), was not resolved
       by ngspice at ff_cold (1.9 dB under both points).
     - low
     - Fixed. The gain is read from the error across the input pair's gates, which lies
       between the injection's figures at both points at every corner.
     - tests/test_opamp_loop.py (a hand value, an error that is no gain, and the agreement
       at tt).
   * - Files cited documents by file name.
     - low
     - Fixed. Every file cites a document by its title and section.
     - A read of every file.
   * - R16. The sizing model averages its two half circuits, and the pick misses T0 at the
       swing ends (59.9 against 66.5 dB at ss_hot at +-0.38 V).
     - high
     - Fixed. At the ends of the swing the two half circuits, each at its own operating
       point, form one differential network with ideal common-mode loops, so their output
       conductances add. Each booster's transconductance counts the share of its signal
       current lost at its fold node. T0 is judged with the output common mode 30 mV off
       target either way, and every current source keeps Vdsat plus 50 mV. The first
       sizing's design now reads 60.2 dB by the model against 59.9 dB by its netlist. The
       study chose again, the PMOS-input version with longer booster inputs and loads:
       66.7 dB by the model and 66.3 dB by its netlist at ss_hot at +-0.38 V with the
       common mode 30 mV low, at 1.216 mA (the generated sizing page, The model against a
       transistor netlist).
     - tests/test_sizing.py (``test_model_against_a_transistor_netlist_at_ss_hot`` for
       both designs within 1.5 dB, ``test_the_weaker_half_sets_the_combined_loop_gain`` in
       both orders), and the netlist check of every corner on the sizing page, compared
       by signoff's rebuilt check.
   * - R17. The offset rows hold for the seeds they were run on, by 1.7 mV, and the
       extracted bank trips +1.2 to +1.7 mV high without mismatch.
     - high
     - Partly fixed. The pairs grew from 2.6 to 3.8 um (0.5 um long): the sizing raises
       the hand sigma by 15 % and adds the layout's 1.1 mV before the 32 mV budget. Pooled
       over three 40-sample seed sets every comparator lies within +-32 mV at every
       corner, on the sets it was sized on (largest +31.4 mV) and on three sets drawn
       afterwards (largest +30.9 mV), so ``review:cmp_offset_fresh_seed`` left the pending
       list. The pairs' input pin, 10.0 fF, lies within the 15 fF that the opamp's load
       counts, which the sizing checks; the kickback charge rose about 40 % (to 10 fC).
       The dp and dn buses are bars over one span and the tail track crosses both alike:
       dp and dn differ by 0.91 % (2.05 % before) and the trip points without mismatch are
       +0.59 to +0.94 mV (+1.14 to +1.58 mV before), not yet the wanted +-0.3 mV. What
       remains comes from the reference pair's gate straps, vss and the tail. Mirrored
       straps of equal length, and straps crossed at the comparator's middle, were tried
       and not kept: the first made the pins less alike, the second left dp and dn 0.081
       fF apart. The four pins still differ by up to 9 %. Over 240 samples the hand sigma
       lies within 10 % of the Monte Carlo's except at -0.25 Vr (up to 17 % under), whose
       cause was not found (the comparator page, Monte Carlo over three seed sets).
     - ``canard balance`` on the extracted bank in CI's build step (a pair over 1 % is a
       listed miss), tests/test_balance.py (each pair just past 1 % in both orders, a
       missing, garbled or incomplete netlist), tests/test_comparator_sizing.py (the
       allowance and shift against a hand value, the keys just past their limits, the pin
       load just past 15 fF), and the Monte Carlo over six seed sets (the comparator page,
       Monte Carlo over three seed sets).
   * - R18. The offset bench and its fault take half of CI with two cells built.
     - medium
     - Partly fixed. The aimed search takes 7 to 14 decisions where the bisection took 13
       to 20, each 5 ns instead of 8.1 ns, and needs no reset: 58 % of the earlier CPU
       time over six samples at three corners on one core (tt 52 %, ss_hot 82 %, ff_cold
       48 %); CI on 2 cores went from 50.62 minutes (commit 7009caf) to 33.33 minutes
       (commit 250e0ec). Reading each decision at the first pause at which every
       comparator it reads has settled then gave 9.4 % fewer Newton iterations and 4 to
       8 % less CPU time on 15 sessions with every figure the same. The 40 % that the
       third review asks is out of reach while the figures must stay within one step of
       the bench before, because the neighbours' pull ties each figure to the order of the
       bench's decisions (a shorter reset moved figures by up to 0.29 mV), and no other
       part of a session's time was found to shrink (the comparator page, Cost). The test
       suite runs on as many workers as there are cores (pytest-xdist, one module a
       worker), and the comparator timing tests' fixture simulates comparators 0 and 3
       alone. The time ledger holds the budget table; signoff still runs the fault's 120
       sessions on one worker.
     - The CI time ledger on 2 cores, tests/test_offset_bench.py (the read at a pause, a
       latch still regenerating at the window's end, the same figures with and without
       pauses) and tests/test_cmp_timing.py (``--comparator``).
   * - Comparators of the bank pull each other's trip points when they regenerate slowly
       at the same time (comparator 3, ff_cold, seed 1: 7.114 mV with its neighbours
       0.5 mV from their own trip points, 6.908 mV with them 0.05 mV above).
     - low
     - None for the design: in the stage the five comparators see one input and never sit
       near their trip points together, and 0.2 mV is under 1 % of the offset rows. A bench
       that searches all five at once carries the pull in its figures. The offset bench
       parks a finished comparator 2 mV above its trip point, and its comparison against a
       bisection runs one comparator with the others parked. The earlier and the aimed
       bench differ by more than one 0.0977 mV step in 54 of 600 figures, by at most
       0.33 mV.
     - A hand probe (deck not kept), and signoff's 120 samples of both benches (the
       comparator page, Agreement with the earlier bench).
   * - A design-file value of nan, inf, zero or a negative number was accepted, or failed
       late in a pool worker or the page writer (``branch_ua = 0``, ``decision_ns = nan``,
       ``amplify_ns = inf``, ``vr = nan``), and a failed page left stage.json.tmp behind.
     - medium
     - Fixed. Every numeric key of the design file and every limit that the sizing reads is
       checked for a finite value within its range when the file is read, naming the key and
       the value, before any table is read or any file written. The page writer makes the
       record and the page before writing either, refuses NaN, and removes its staged file.
     - tests/test_design_values.py (nan, inf, 0 and a negative value for every numeric key,
       each bound just past, four ``canard size`` runs that leave nothing in their folder)
       and tests/test_sizing.py (a page that cannot be written).
   * - The gm/ID limits reader named no key or value of a bad corner, and the gm/ID modules
       imported each other in a circle.
     - low
     - Fixed. The reader names the corner, the key and the value; the table module defines
       the quantities and the sweep imports it, one way only.
     - tests/test_gmid.py (22 bad corner values, a garbled corner list, the import walk).
   * - PDK=nokit had no effect.
     - medium
     - Fixed in part. A PDK that names no kit under PDK_ROOT stops every entry point at once
       with one line naming PDK and ihp-sg13g2. A PDK naming another installed kit is still
       accepted, because this machine's default environment names one; the project always
       gives ngspice PDK=ihp-sg13g2 and klayout the kit's own folder.
     - tests/test_kit_choice.py (eight entry points with PDK=nokit).
   * - A build folder that could not be written gave tracebacks, and make printed the design
       stamp it had not written.
     - low
     - Fixed. Each command checks its output folder before it starts and fails with one line
       naming the path; the stamp rule stops when the stamp cannot be written.
     - tests/test_cli.py, tests/test_cli_layout.py and tests/test_make.py.
   * - Killing make during ``canard size`` left its pool workers running.
     - medium
     - Fixed. The sizing's pool workers, every ngspice run (canard.spice, the gm/ID sweep,
       the ratio and timing benches) and the layout's klayout run ask the kernel to end them
       with their parent. ``canard size`` itself is not tied to make.
     - tests/test_workers.py (a real ``canard size``, and ngspice under the batch runner, the
       sweep and both benches, each killed).
   * - The command line took any text where the set is fixed, accepted ``--jobs 0``, and
       several options had no help, unit or default.
     - low
     - Fixed. Fixed sets are choices, corners are checked against the limits file, counts
       and bounds are checked, and every option shows its help and default.
     - tests/test_cli.py.
   * - Documents held figures without their run, figures that disagreed, and citations of
       other documents by file name.
     - low
     - Fixed. Each figure names its run or says it was a probe run that is not kept, and the
       documents cite each other by title and section.
     - A read of every document.
   * - A wide summing-node switch puts a charge that follows the input on the summing
       nodes: its channel charge divides by the impedance on either side, and on the
       summing node's side that is the input switches' level-dependent resistance.
     - medium
     - Fixed. The switch was first sized for a 0.5 ns time constant (12.72 um), which gave
       a differential step of 24 to 60 uV on four inputs at tt and residue errors up to
       150 uV. Sized for 2 ns (3.18 um, still 19 time constants in phase 1) it gives 3 uV
       on the same inputs, and over the sweeps at most 14.4 uV at ss_hot, 6.2 uV at tt
       and 10.9 uV at ff_cold (the stage page, Charge injection on the summing nodes).
     - The transfer bench's ``transfer.sum_diff_step_uv`` and its rebuilt-input rule at tt
       and ss_hot in CI; the design file's reason beside ``reset_tau_ns``.
   * - The stage's transfer sweeps at tt and ss_hot cost about 20 minutes of one core,
       where the budget table kept 1.5 minutes on 2 cores for the stage's netlists and
       the q logic's tests.
     - medium
     - None for the test: 61 inputs and the ten inputs by the thresholds at two corners
       are the least the stage needs, and a looser tolerance moved the residue by 16 to 25
       uV (relative tolerance 1e-3 against 1e-4, the stage page, Transfer test). The
       sweeps run beside the opamp's benches in one pool, and the time ledger's budget
       table carries the new minutes and what they take from the items not built yet.
     - The CI time ledger on 2 cores.
   * - Threshold references at another common mode than the input's scale the trip
       points of comparators 1 to 4.
     - low
     - Documented. Both sit at VDD/2 in the stage (the stage page, Ports, and the
       comparator page, Ports).
     - No bench. The offset and transfer benches hold both at one level.
