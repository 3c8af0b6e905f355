.. ---------------------------------------------------------------------------
.. design_review.rst
.. Findings on the plan and what covers them
.. ---------------------------------------------------------------------------

=====================================
runway-ibis design review findings
=====================================

1. Findings of the first review
===============================

The plan's design review, "Design review of the architecture", section 1,
lists ten findings. The table below keeps the project's own record of each:
the failing case, its severity, the fix or the reason for none, and the test
or run that covers it. A row whose part is not built yet names that part and
its row on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The switching-coefficient equations carried the fixture current with
       the wrong sign, so every played-back edge would drive the wrong way.
     - high
     - KCL with currents into the buffer positive; [POWER Clamp] read
       against VDDIO minus PAD.
     - tests/playback_vt.rs,
       typ_rising_edge_rises_into_fixture_a_and_ku_settles_at_one: the typ
       rising edge played back into fixture A settles within
       settle_tolerance of its table's last row and within the level bound
       of the I-V load line, and Ku ends at 1 and Kd at 0 within the
       solve's error, the condition number times the relative residual of
       the settled state. The four fixture playback rows of signoff bound
       every table played back into its own fixture at every corner. At DC,
       played back high into 100 ohm to ground, the model sources current
       out of the pad at every corner (tests/playback.rs,
       high_into_100_ohm_to_ground_agrees_in_sign_and_level).
   * - R2
     - Settling judged by flatness accepts a min-corner run still 249 mV
       short.
     - high
     - Settle against the operating point of the final state into the same
       load, 2 mV, count-limited doubling.
     - tests/model.rs, three_corner_file_reads_back_and_matches_the_transistors.
       At min, the rising run into fixture A and the falling run into
       fixture B end more than 2 mV short at the 45 ns probe stop and are
       refused, the same traces cut at 45 ns are refused again at the last
       round, and the runs that follow settle within 2 mV. Every corner's
       four tables meet the I-V load line within 1% of vdd, and the
       vt_load_line row of signoff bounds it at each corner. The min_cut
       fault, which keeps the min corner's fine parts as its whole runs, is
       caught by that row.
   * - R3
     - Thresholds fixed as shares of vdd do not exist on a 50 ohm fixture.
     - high
     - Every threshold a share of the waveform's own swing.
     - tests/vt_measure.rs: a waveform from 0 to 1.08 V at vdd 3.0 V, which
       never reaches 50% of vdd, gives its 20%, 50% and 80% crossings and
       its ramp without error, at their analytic values. The model bench
       takes each table's 50% crossing of its own swing. The correlation's
       absolute levels come with the correlation bench.
   * - R4
     - A bench that never opens $SIGNOFF_NETLIST or $SIGNOFF_HEADER is void
       at every corner.
     - high
     - The session deck includes both under signoff and takes the corner
       from $SIGNOFF_CORNER.
     - CI's signoff run: every [[spec]] row reports three values, one at
       each of typ, min and max.
   * - R5
     - Benches started at all corners at once race on fixed output paths.
     - high
     - Each bench run writes in its own $SIGNOFF_DIR; only the main job
       writes build/ibis.
     - tests/model.rs, two_bench_runs_at_once_give_identical_figures: two
       model benches at min run at once in two $SIGNOFF_DIR folders, each
       writes its own .ibs, and both print the same figures, the fixture
       playback's among them. The correlation bench is not built yet
       (pending rows runway-ibis:correlation_cap and the two line
       classes).
   * - R6
     - A lossless TRA line aborts with "timestep too small".
     - high
     - LTRA with r = 0 and g = 0.
     - tests/playback_vt.rs, every_line_load_plays_back_to_its_full_stop:
       the played-back model drives the line open and with 5 pF and 30 pF
       at its far end, at every corner and edge, to the end of the edge's
       longest waveform table, and each run reaches its stop without an
       error line. That test first found the operating point singular at
       the open far end, so decks/loads.cir holds the far end at 1e15 ohm
       to ground like its open switches. The transistor session's line
       runs come with the line classes (pending rows
       runway-ibis:correlation_line and runway-ibis:correlation_line_cap).
   * - R7
     - Path-keyed caches miss in signoff's copies and CI runs past 60
       minutes.
     - high
     - Content-keyed cache shared by the main job, signoff and fault copies,
       per-key file lock, tmax from a convergence study.
     - The content-keyed part: tests/worker.rs,
       a_copy_in_another_folder_hits_the_cache and
       two_workers_on_one_key_simulate_it_once; signoff's model bench hits
       the cache that the tests filled. The tmax study is examples/tmax_study.rs,
       with its figures in the README, section 5.4. No candidate down to
       5 ps meets its crossing bound, and 5 ps doubled the V-t cost (CI on
       two cores stopped after 38 minutes 25 s still in the model tests), so
       the option set keeps 10 ps and the unmet figure stands on
       signoff/pending as runway-ibis:tmax_convergence. With the V-t runs at
       10 ps, CI on two cores at commit 2f38eca took 30 minutes 43 s, the
       model tests 1,627 s of it (README, section 5.5).
   * - R8
     - A 33 mA clamp step needs 151 rows of the shared three-column table.
     - medium
     - The spec file states 75 mA.
     - tests/model.rs holds every shared table within 100 rows; the
       iv_rows row of signoff bounds it at every corner.
   * - R9
     - Caching every vector of the circuit takes gigabytes.
     - medium
     - Workers save only the vectors they read and destroy each plot.
     - The cache size after one whole run is in the README, section 5.
   * - R10
     - Two sessions in one process share ngspice's global state.
     - medium
     - Every use of ngspice goes through a worker process, tests included.
     - tests/worker.rs, two_sessions_at_once_each_get_their_own_result.

2. Cases of the second review
=============================

A second reading of the plan and the specification, "Cases from a second
review of the plan", raised five cases. Each is entered below with its state
in this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 40

   * - No.
     - Case
     - State
     - What was done
   * - S1
     - No sign-off row judges the three-corner file. Each bench read back a
       file of its own corner only, so a writer that exchanged the min and
       max columns on merging would pass.
     - fixed for the model figures
     - The model bench extracts every corner through the cache, writes the
       three-corner file in $SIGNOFF_DIR, reads it back and takes its
       figures from its own column. iv_readback compares that column with
       the corner's own sweep, so exchanged columns fail it. Drift and
       correlation will take the same route (pending rows
       runway-ibis:baseline_drift and runway-ibis:correlation_report).
   * - S2
     - The cache key omitted simulator settings made outside the deck.
     - fixed
     - The key holds the resolved option set, the run folder's .spiceinit
       and ngspice's spinit text besides the flattened deck. The worker
       writes its own .spiceinit, which ngspice reads before any in HOME.
       tests/worker.rs, warm_cache_hits_and_reltol_alone_misses.
   * - S3
     - The 5 pF load was marked as seen in extraction and escaped the bound.
     - not built yet
     - The pending row runway-ibis:correlation_cap states that 5 pF and
       30 pF to ground both count as unseen loads.
   * - S4
     - Shared [GND Clamp] rows up to vdd(max) count the upper clamp current
       twice at the min corner.
     - fixed
     - [GND Clamp] ends at the lowest vdd of the set. The clamp_sum row
       compares both parsed clamp tables with the three-stated sweep beyond
       both rails at every corner.
   * - S5
     - The V-t tables of different corners have no shared time column.
     - fixed
     - A table's time column runs to the latest corner's stop, and its rows
       come from the union of the corners' simulated times. A corner's
       value at another corner's time is the straight line between its own
       samples, and a corner that settled earlier is simulated on to the
       table's last row (T4 below). The vt_row_error row
       compares each parsed table with every simulated sample of its
       corner, and vt_rows bounds the rows at 1000.

3. Cases of the extracted-netlist review
========================================

"Design review of the architecture", section 3, reviewed the change to a
magic-extracted netlist and raised five cases. The extracted output path,
sky130_fd_io__gpio_opathv2, is now the cell under test. The table gives each
case's state in this tree and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 40

   * - No.
     - Case
     - State
     - What was done
   * - E1
     - Metal nets that touch only capacitors leave the extracted matrix
       singular.
     - fixed
     - The netlist step gives every net that touches only capacitors a
       1e12 ohm resistor to ground (src/netlist/extracted.rs), and every
       worker appends ngspice's output to ngspice.log in its run folder.
       tests/extraction.rs,
       extracted_operating_point_at_minus_vdd_takes_no_fallback, solves
       the operating point of the built netlist at typ, driver low, pad at
       -3.6 V, and finds no gmin, source-stepping or transient-op line in
       that log.
       canonical_netlist_sorts_drops_zero_capacitors_and_shunts_capacitor_only_nets
       checks which nets get the path on a small case. The failing run
       without the path was not repeated here.
   * - E2
     - signoff's [[cell]] named the plain cut while the main job would
       write the extracted model.
     - fixed in part
     - signoff/gpio.toml's [[cell]] and both benches name
       sky130_fd_io__gpio_opathv2 with netlist
       build/netlist/{cell}.spice, the file that the main job writes, so
       the benches simulate that netlist and take the main job's runs from
       the cache. In the CI run of commit 23022d7 signoff's spec check
       noted "run with the configured netlist: sky130_fd_io__gpio_opathv2",
       and its kit_median row read 8.18% at typ. The length fault on the
       extracted pull-down is not built yet (pending row
       runway-ibis:fault_length).
   * - E3
     - A quasi-static ramp costs more than the DC sweep it was to replace.
     - fixed
     - No ramp. Each I-V table has an adaptive grid that refines where a
       midpoint leaves the straight line by more than the row tolerance or
       neighbours jump. tests/model.rs,
       adaptive_table_reproduces_the_dense_sweep_at_max, sweeps the max
       corner at 10 mV over the whole range and finds no dense point off
       the written table by more than the row tolerance. The README,
       section 5, gives the study at every corner with its point counts
       and times.
   * - E4
     - The budget did not close with 1,081-point sweeps.
     - in part
     - The adaptive grid of E3, and the budget of the README, section 5.6,
       counted from unit costs measured on the extracted netlist with every
       simulation of a CI run listed. The README, section 5.5, gives CI's
       time on 2 cores with the extracted netlist. The split of the benches
       into `iv` and `model` waits for the baseline (pending row
       runway-ibis:baseline_drift).
   * - E5
     - The extraction key did not cover the technology file and script.
     - fixed
     - The key covers the cell, magic's version, decks/extract.tcl, and the
       contents of the magicrc, the technology file and Tcl script that the
       magicrc loads, and every layout file of the cell's hierarchy.
       tests/extraction.rs,
       one_changed_byte_in_a_copied_technology_file_changes_the_key, keys
       a byte-equal copy alike and a copy with one byte changed apart. A
       run fails when magic's log names a layout file outside the key.

4. Cases of the restart review
==============================

"Design review of the architecture", section 4, reviewed the change that
runs a V-t run's edge at tmax and carries its tail by .ic restarts at
tail_tmax, and raised five cases. The table gives each case's state in this
tree and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 40

   * - No.
     - Case
     - State
     - What was done
   * - T1
     - An .ic set that left out every name with '#' would drop magic's
       unlabelled nets, such as a_27_47#, and solve them anew at the
       restart.
     - fixed
     - The held nets are read from the session deck, the cell netlist and
       the loads, and named as ngspice names them inside subcircuits, so
       only the simulator's own internal nodes stay free.
       tests/restart.rs, magic_nets_are_held_and_the_driven_net_is_not and
       a_missing_or_non_finite_voltage_fails_by_name, give the writer a
       netlist with magic-style nets and a driven net.
       ladder_restart_follows_the_single_run_and_its_seam_needs_the_magic_net
       restarts an RC ladder whose middle net is a_27_47# in ngspice, with
       that net held and without it, against a single run. Holding the
       lossless line's far end as well left the line's current in no
       equation, and every continuation stopped on a singular matrix at
       oline#i2, so the far end of a line is left to the solver like a
       driven net. tests/model.rs,
       restart_meets_a_single_run_typ_falling_into_fixture_b, runs on the
       extracted netlist since it became the default, so every magic net
       of the cell is held at each restart. It simulates typ falling into
       fixture B once whole at tmax 10 ps to its 200 ns stop (20,014
       points) and finds the fine part and continuations within 26.42 uV
       of it, at 17.72 ns, against its bound of 0.1 mV (README, section
       5.7).
   * - T2
     - A probe served from the cache held only its saved vectors, so a
       bench after the main job would simulate every probe again to
       continue it.
     - fixed
     - A fine part's and a continuation's cache entry keep the voltages of
       the held nets at their restart point (section 5, A2). tests/model.rs,
       three_corner_file_reads_back_and_matches_the_transistors, extracts
       every corner again in other folders, through a netlist that only
       includes the project's as signoff's does, and finds no analysis
       simulated, continuations included, and every trace unchanged. The
       first CI run of the restart showed why the include matters: the net
       set was read without it, so signoff's benches held only the top-level
       nets and simulated their continuations again. The netlist is now read
       with its includes in place, and a netlist that does not define the
       cell fails by name (tests/restart.rs,
       session_nets_follow_an_included_netlist_and_refuse_a_missing_cell).
   * - T3
     - The budget did not close on the extracted netlist with every run at
       tmax.
     - fixed on the plain netlist
     - The fine part ends edge_margin after the 80% crossing, and the tail
       runs at tail_tmax. tests/model.rs,
       restart_meets_a_single_run_typ_falling_into_fixture_b, compares typ
       falling into fixture B with a single run at tmax to the same stop at
       every continuation point. The README, sections 5.3 and 5.6, gives
       the measured cost before and after and the budget as step counts.
       The projection to the extracted netlist is arithmetic until that
       netlist is built.
   * - T4
     - A three-corner table ran to the latest corner's stop while a faster
       corner's run ended earlier, so its later rows held no simulated
       value.
     - fixed
     - Every waveform run is continued by one more restart to the latest
       stop of its table, and that continuation must end on the stop and
       still lie within settle_tolerance of its level, or the run fails by
       name (tests/vt_measure.rs,
       last_row_extension_must_reach_its_row_and_stay_settled).
       tests/model.rs,
       three_corner_file_reads_back_and_matches_the_transistors, checks
       that the last row of every parsed waveform table lies within each
       column's own run and that each continuation overlaps its
       predecessor by seam_overlap with its seam within bound.
   * - T5
     - With tail_tmax in the keyed option set, changing the tail step alone
       would miss the cache for every I-V point, AC run and probe.
     - fixed
     - An analysis is keyed on the options it passes to ngspice. tests/restart.rs,
       tail_tmax_alone_keys_only_continuations, halves tail_tmax and finds
       every I-V, AC, DC-level, transient-level and fine-part key
       unchanged and every continuation key changed, and halves tmax and
       finds the six fine parts' keys alone changed.

5. Cases of the read of the landed code
=======================================

"Design review of the architecture", section 6, read the product code at
commit 82f65f8 and found six checks that passed what they exist to refuse.
The table gives each case, its severity, the repair and the test that covers
it. Each covering test was also run against the code of 82f65f8, where it
failed, or an adapted copy of it failed where the old code lacked the
function it calls.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Repair
     - Covering test
   * - A1
     - I-V row selection widened the clamp step and the fit tolerance by
       1.05 at a time until a table fitted 100 rows, and returned Ok.
     - high
     - A table that needs more rows than the limit fails by name with the
       count it needs. The rule is never widened.
     - tests/extract_iv.rs,
       table_needing_101_rows_fails_and_one_needing_100_passes and
       sine_table_beyond_the_row_limit_fails_by_name. build_table names the
       table, such as [Pulldown], in the failure.
   * - A2
     - The restart seam compared a continuation's first sample with the
       value that .ic holds it at, so it read 0 for any restart, and a
       300 mV jump at the second sample passed.
     - high
     - A continuation restarts from its predecessor's accepted point
       nearest seam_overlap before that one's end, and its samples over
       the overlap must stay within seam_share of settle_tolerance of the
       predecessor's trace. The cache keeps the node voltages of that
       point.
     - tests/restart.rs, a_jump_at_the_second_sample_fails_the_seam,
       seam_passes_just_inside_its_limit_and_fails_just_past_it and
       ladder_restart_follows_the_single_run_and_its_seam_needs_the_magic_net.
       In ngspice, the RC ladder restarted without its a_27_47# net is
       4.58 mV off its fine part over the overlap and fails the seam, and
       with it 2.13 uV. tests/model.rs bounds every seam of the model.
   * - A3
     - The restart's history check skipped alter lines it could not read,
       so `alter rline=1e-06`, `alter rline = 1k` and
       `alter lfixture = 2n` passed.
     - medium
     - Alter lines are read with SPICE scale suffixes and '=' attached to
       either side, and a line that still cannot be read is refused by its
       text.
     - tests/restart.rs, alter_values_in_every_spelling_are_read and
       alter_lines_that_cannot_be_read_are_refused_by_their_text.
   * - A4
     - The accuracy-gate guard of scripts/check matched only the key form
       `gpio:spec:NAME`, so `gpio:spec`, `gpio:spec:*`,
       `gpio*:spec:dc_level` and `gpio:spec:dc_*` left a gate pending.
     - high
     - The guard reads every key form that signoff accepts and fails on a
       row it cannot read. It is now `runway-ibis gate-guard` (case C2).
     - tests/gate_guard.rs, one case for each key form, keys of other
       checks and owners, and garbled rows.
   * - A5
     - Spec values were read without ranges. `interpolation_share = nan`
       turned the row tolerance into its floor, since f64::max drops NaN,
       and `frequency = -10e6` was accepted.
     - medium
     - Every number of the spec file, corner file and option set is
       finite and in its range, or the file is refused with the key's
       name. The folds that pick a worst figure fail on NaN.
     - tests/config.rs, from nan_interpolation_share_is_refused_by_name to
       option_set_with_negative_or_nan_reltol_is_refused, and
       tests/figures.rs, greatest_fails_on_nan_first_or_last and
       clamp_sum_with_a_nan_row_fails.
   * - A6
     - The DC playback's source-stepping fallback was said to be checked
       against the load-line solve, but that figure had no row, and a
       playback level of 1.070 V against a solve of 0.570 V passed.
     - medium
     - The dc_solver row bounds the worst playback level against the
       solve at ngspice's vntol of 1 uV, an accuracy gate. The
       pulldown_scaled fault is still caught by dc_level.
     - tests/playback.rs,
       a_playback_level_off_its_load_line_fails_the_solver_row.

6. Cases of the fixture, kit corner and seam review
===================================================

"Design review of the architecture", section 5, reviewed the fixture
choice, the kit corners and the seam overlap, and raised five cases. The
table gives each case's state in this tree and the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 40

   * - No.
     - Case
     - State
     - What was done
   * - F1
     - The seam overlap restarted before the fine part's end while the
       cache kept only the last point's voltages, so every bench would
       simulate its fine parts again.
     - fixed
     - The cache keeps the held nets at the restart point, seam_overlap
       before the end, and seam_overlap must be shorter than edge_margin.
       tests/restart.rs,
       ladder_restart_follows_the_single_run_and_its_seam_needs_the_magic_net,
       and tests/config.rs, seam_overlap_is_positive_and_shorter_than_the_edge_margin.
       signoff's `model` bench after the main job of commit fcd3fd8 took
       its spec check in 1 s, every part from the cache.
   * - F2
     - A corner written NA by the own run would still be judged by
       signoff's bench, or its gate would stand on the pending list.
     - fixed
     - The spec file's [model] left_out decides. The writer writes the
       column NA, the kit_median row lists the kit corners of the written
       columns, the column stands on signoff/pending, and the main job
       fails once a left-out column meets its gates.
       tests/ibis_roundtrip.rs, left_out_column_written_na_and_read_back,
       tests/left_out.rs for the pending row and the gate rows, and
       src/left_out.rs, left_out_corner_meeting_its_gate_fails.
   * - F3
     - The ss kit median would stand on the pending list while the min
       column built from the same models was written unjudged.
     - fixed
     - signoff/gpio_kit.toml runs the `kit` bench at tt, ss and ff, each
       against its own table. The medians of the main job of commit
       fcd3fd8 are 8.18%, 15.72% and 6.23%, so min is written NA and
       listed with 15.72% (README, section 5.8).
   * - F4
     - The fixture candidates came from runs into the correlation loads.
     - open
     - The tuning loads and the stage fit over them wait for the load runs
       (pending row runway-ibis:stage_fit).
   * - F5
     - A full model at the kit's ff corner needs about 98 clamp rows at
       75 mA steps.
     - fixed
     - No model is built at a kit corner. A table that needs more rows
       than the limit fails with the count it needs (tests/extract_iv.rs,
       table_needing_101_rows_fails_and_one_needing_100_passes).

7. Cases of the second read of the landed code
==============================================

"Design review of the architecture", section 8, read the code from commit
82f65f8 to 6076e96 and played the two-waveform model back at nine unseen
loads with a second implementation. It found the cases C1 to C4. The same
issue raised C5 and C6 from the read. The table gives each case, its
severity, the repair and the test that covers it. Each covering test was
run against the code of 6076e96, where it failed, or an adapted copy of it
failed where the old code lacked the function it calls.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Repair
     - Covering test
   * - C1
     - The `model` bench wrote a failed fixture playback to stderr, left
       the edge's rows without a value and exited 0. signoff reads a
       missing figure as a failed row, and its faults check counts that
       row as a catch.
     - high
     - A bench that cannot compute a figure exits with status 1 and
       prints no figure. The fixture playback is a bench of its own,
       `fixture`, so the pulldown_scaled fault, which makes every solve
       ill-conditioned, is still caught by dc_level on `model`. The kit
       bench and the DC playback already failed on their first failed run.
     - tests/model.rs,
       bench_whose_rising_solve_is_refused_fails_without_its_figures. On
       6076e96 the `model` bench at max with an axis limit of 4,985 steps
       refused the rising solve (5,159 steps) and exited 0.
   * - C2
     - The gate guard found accuracy gates by three line patterns. A
       single-quoted about, an about before its name, indented keys or an
       included file hid a gate, and it passed on an empty gate list.
     - medium
     - `runway-ibis gate-guard` reads each configuration and every file it
       includes as TOML, and fails on a configuration whose [[spec]] rows
       hold no gate.
     - tests/gate_guard.rs, one case per form, with
       three_forms_on_one_list_fail_by_each_gate and
       rows_without_an_accuracy_gate_fail. The old script exited 0 on
       each.
   * - C3
     - The released file's [Notes] carried the left-out min column's
       supply, temperature and C_comp.
     - low
     - The notes of a left-out column name it and its gate and hold none of
       its numbers. The writer reads the released notes for the column's
       numbers at the digits each is printed with.
     - tests/ibis_roundtrip.rs,
       notes_naming_a_left_out_columns_number_fail_the_write and
       number_in_text_reads_the_printed_digits.
   * - C4
     - No I-V table had a row at 0 V, so the tables at rest gave about
       -100 uA and +88 uA by interpolation at typ, and the playback into
       an open pad started 0.43 to 3.84 mV off its rail.
     - low
     - The grid asks for 0 V of each table's own axis at every corner, and
       the row selection keeps it.
     - tests/playback_vt.rs,
       parsed_tables_at_rest_into_an_open_pad_sit_on_each_rail, with
       tests/grid.rs, every_table_asks_for_its_rest_point, and
       tests/extract_iv.rs, rest_point_stays_a_row.
   * - C5
     - The figure of a left-out column in the spec file's [model] left_out
       and in its pending row was never compared with the measured one,
       so a stale figure stood while the column still missed.
     - low
     - The main job fails when the listed figure differs from the
       measured one by more than a hundredth, naming both.
     - src/left_out.rs, stale_listed_figure_fails_naming_both.
   * - C6
     - A kit library was accepted on an empty voltage map, so a library at
       another VDDIO passed on temperature alone.
     - medium
     - The spec reader refuses a [kit.voltage_map] that does not map vdd
       and vccd exactly once each.
     - tests/config.rs,
       voltage_map_missing_or_repeating_a_level_is_refused_by_level (an
       empty map, one without vccd, one with vdd twice), and tests/kit.rs,
       conditions_refuse_a_voltage_map_without_vdd.
