Design review
=============

The table keeps the 81 faults found so far. Rows 1 to 37 are the design review's findings under its own numbers, found by working concrete cases through the plan (27 to 30 from a second reading of the plan, and 31 to 37 from the review of build step 2). Rows 38 to 54 are faults found while building step 2 in the plain view, and rows 55 to 59 while building it in the extracted view. Rows 60 to 65 are the findings of the review of step 2's cost and of build step 3, under its own numbers, rows 66 to 68 are faults found while halving step 2's cost, rows 69 to 74 while building the tau fit of step 3, rows 75 to 78 while building its small-signal estimate, the slave pair and the playback across the opening edge, and rows 79 to 81 in repairs of the starting state and of the scan mux's state. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it, or the build step that will. Tests are named by file and function, runs by their command, and parts not built yet by their row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - The hdll CDL does not simulate. hdll dfrtp_4's latch pass gates are ``nfet_01v8`` at w = 0.36 um, below the 0.42 um bin, and ngspice stops with "could not find a valid modelname".
     - serious
     - Each hdll cell is converted to an ngspice netlist in which such devices are ``special_nfet_01v8``, as in the hd netlists. signoff's hdll configuration simulates the same files through its ``netlist`` key.
     - ``tests/test_kit.py::test_hdll_conversion``, ``tests/test_kit.py::test_cdl_limits``, ``tests/test_kit.py::test_cdl_garbled``, ``tests/test_kit.py::test_converted_cells_operating_point``, and ``signoff run signoff/hdll.toml``
   * - 2
     - CDL fingers carry one mismatch draw. hdll dfrtp_4's MI653 and MI660 are ``m=4 mult=1``, so one draw with a single finger's sigma covers four fingers (spread 0.59 against 0.28 for four devices).
     - serious
     - ``mult`` is set equal to ``m`` on conversion.
     - Now ``tests/test_kit.py::test_hdll_conversion`` and ``tests/test_kit.py::test_cdl_limits`` require ``mult`` equal to ``m`` on every converted device. The Monte Carlo test that the hd and hdll dfrtp_4 output stages spread equally comes with build step 5.
   * - 3
     - The latch has no push-out reference. With D set 2 ns before GATE_N rises, hdll dlxtn_1 is transparent and Q follows D early, so the closing edge launches nothing.
     - serious
     - The reference is the D to Q delay with D arriving while the latch is transparent. Setup is its 10 percent push-out, and hold is Q staying within 10 percent of its rail.
     - ``tests/test_second_simulation.py::test_second_simulation`` compares the latch's setup by D to Q push-out and its hold by glitch bound with an independent deck. ``tests/test_constraints.py::test_search_layout`` covers the latch's stimulus on both edges. ``signoff run signoff/hdll.toml`` judges the hdll dlxtn_1 setup and hold tables that CI writes, and CI's run fails if a search deck leaves a figure unprinted.
   * - 4
     - A failed measure steers the search. A ``trig``/``targ`` measure with no crossing prints "Error: measure ... out of interval", ngspice exits 0, and the next ``if`` takes its else branch, so a non-capture reads as "not pushed out".
     - serious
     - Capture is read from Q's voltage at the window's end, and a delay is measured only after a capture. Only the measures listed with a deck may fail, and any other error line fails the run.
     - ``tests/test_ngspice.py::test_error_line``, ``tests/test_ngspice.py::test_listed_measure_failure``, ``tests/test_ngspice.py::test_listed_measure_without_vector``, ``tests/test_ngspice.py::test_missing_figure``, ``tests/test_ngspice.py::test_garbled_figure``, ``tests/test_ngspice.py::test_nonzero_exit``, ``tests/test_ngspice.py::test_missing_figure_is_not_cached``. ``tests/test_searches.py::test_agreeing_bracket`` and ``tests/test_searches.py::test_reference_not_stored`` run searches whose bracket ends agree or whose reference does not capture, and require the run to fail with the search named and nothing cached.
   * - 5
     - The tau search cannot reach its resolution. ``echo $&x`` and ``alterparam`` keep six digits, so the offset moves in 1e-16 s steps and leaves about 2.5 decades, and Q does not move on the side that keeps the old value.
     - serious
     - A fine offset is added to a coarse one, figures are printed under ``numdgt=15``, the search stops after 28 halvings from a 2 ps bracket (row 65), and settling is taken from the storage pair's separation, which exists on both sides. The fine offset is split into a multiple of 1 uV of D's level and the rest, each within six digits (row 69).
     - ``tests/test_settling.py::test_settling_log_linear``, where hd dfxtp_1's settling in the plain view stays log-linear from 1e-13 to 1e-18 s with every residual under 2 ps (1.54 ps in the run of 2026-12-20), and the fit of every CI run, whose extracted view's worst residual was 1.60 ps.
   * - 6
     - The balance-point stop rule cannot fire. Both ends staying unresolved to the window's end needs an offset near 1e-22 to 1e-29 s, below a double's resolution at 1.5 ns.
     - serious
     - A fixed count of 28 halvings, with ``reltol=1e-6`` and ``vntol=1e-9`` in the tau deck.
     - ``tests/test_settling.py::test_settling_log_linear`` as in row 5, and ``tests/test_settling.py::test_balance_just_past_its_resolution_fails``, which refuses a balance point known less well than 28 halvings give.
   * - 7
     - The solver and its ngspice circuit differ. The master's feedback is a clocked inverter with a stacked internal node (hd dfxtp_1 X10 and X2, hdll dfrtp_4 MI4, MI34 and MI33), which a per-device table over gate and drain cannot hold, and the ngspice side counted the devices' charge twice.
     - serious
     - Each stage is one tabulated element over its input and output voltages, and the reduced ngspice circuit gets only the capacitance outside the pair.
     - The stages as whole elements: the dc deck forces both nodes of the pair and leaves the clocked inverter's stacked node free inside each stage, and its current tables are the ones the solver will take (``tests/test_stages.py::test_deck_forces_the_pair``, ``tests/test_stages.py::test_dc_deck`` on hd dfxtp_1 and hdll dfrtp_4). The solver against ngspice on the reduced pair comes with build step 4 (``uvtau:solver:two_node``).
   * - 8
     - The sensitivity sigma uses the wrong threshold spread. For ``nfet_01v8`` at 0.42 by 0.15 um the kit's size terms add a factor of about 4.15 (58 mV against 13.4 mV), and ``special_nfet_01v8`` draws vth0, voff and toxe separately (22 mV against 14.4 mV).
     - serious
     - Each sigma is taken from the kit's expression as ngspice evaluates it, and each of ``special_nfet_01v8``'s draws is moved alone.
     - Build step 5, each device type's one-sigma value against 200 Monte Carlo instances of the isolated device within 10 percent (``uvtau:sigma:sensitivity``).
   * - 9
     - The sampled mismatch can be drawn again or shared. ``setseed`` and ``rndseed`` draw again at every ``reset`` (an nfet went from 19.85 to 16.77 uA), and a seed kept outside the deck text gives all samples one hash and one cached result.
     - serious
     - ``.option seed=`` 1000 + k in each sample deck, which keeps the draw across ``reset``. The hash also covers ``.spiceinit`` and ``ngspice -v``.
     - Now ``tests/test_ngspice.py::test_hash_follows_seed``, ``tests/test_ngspice.py::test_hash_follows_spiceinit``, ``tests/test_ngspice.py::test_hash_follows_ngspice_version``, and ``tests/test_models.py::test_mismatch_section_loads`` for the ``_mm`` section with a deck seed. The test that one device's current is equal before and after ``alterparam`` and ``reset``, and differs between two seeds, comes with build step 5 (``uvtau:sigma:monte_carlo``).
   * - 10
     - The LVF check compares against the wrong reference. Written ocv_sigma comes from sensitivity but was compared with Monte Carlo within 1 percent, while 200 samples carry a 5 percent standard error and most grid points have no samples.
     - serious
     - ocv_sigma is compared with the root sum of squares recomputed from the sensitivity deck's per-device figures, and the Monte Carlo comparison stands apart.
     - Build step 6, where the sigma-as-variance fault must fail this check (``uvtau:liberty:lvf``, ``uvtau:fault:sigma_as_variance``).
   * - 11
     - An "undecided" rule makes the sigma gate fail by chance. At 200 samples the 95 percent bootstrap half-width of sigma is about 9.7 percent for normal data and passes 10 percent in a third of seeds, so one of eight classes is almost surely undecided.
     - serious
     - The comparison is decided by the two sigmas against 10 percent or 2 ps, and the bootstrap interval is reported beside it. A class that misses stands on the pending list with its numbers, and its LVF tables are left out.
     - Build step 5, a case just past 10 percent and one inside, in both orders (``uvtau:sigma:sensitivity``).
   * - 12
     - The CI budget rested on an unmeasured 0.1 s transient. A 2 ns search step costs 0.23 s plus 0.05 s for ``reset``, large-slew windows are near 5 ns, and a sample needs about 150 steps, which gives 62 to 85 minutes on two cores.
     - serious
     - The budget uses 0.3 s a step. Sample searches are bracketed at the nominal figure plus and minus 20 ps (9 halvings) with one shared reference, and pulse width and tau go to the release Monte Carlo.
     - CI's time on two cores in the closing note, against the budget as each build step adds its decks. The bracketed sample searches come with ``uvtau:sigma:monte_carlo``.
   * - 13
     - A fault in a deck template reruns all of CI. The 1 percent fault changes the push-out loop's text, so every nominal, sample and sensitivity deck gets a new hash, about 30,000 transients.
     - serious
     - Each fault's build is scoped to one cell at one point.
     - ``signoff run signoff/hd.toml`` and ``signoff run signoff/hdll.toml``, whose ``push_out_one_percent`` entries run ``uvtau check`` at one point (setup rise at the smallest slews), with each entry's time in signoff's report. The other faults come with their parts (``uvtau:fault:*``).
   * - 14
     - The release does not fit in two hours. 252 transistors with full-grid sensitivity and 1,800 Monte Carlo samples come to about 120,000 core-seconds, over four hours on eight cores.
     - serious
     - The plan states about four hours a view, sensitivity searches are bracketed, and a Dask backend serves users who need it shorter.
     - The release run's time once sensitivity and Monte Carlo are in it (build steps 5 and 6, ``uvtau:release:library``), and the Dask backend (build step 7, ``uvtau:backend:dask``).
   * - 15
     - Sizes were labelled as metres. ``w=420000u`` is 0.42 in the models' um convention, the unit of the CDL too.
     - minor
     - Both netlists are read and labelled in um.
     - ``tests/test_kit.py::test_hd_subckt_verbatim``, ``tests/test_kit.py::test_hdll_size_in_um``
   * - 16
     - Kit paths did not resolve as written, and hdll ships ss only at 1.44 V.
     - minor
     - Full paths in ``uvtau.toml`` are checked at start. A corner with no shipped file of its library takes units, thresholds and derate from that library's file of the same process.
     - ``tests/test_kit.py::test_config``, ``tests/test_kit.py::test_config_missing_file``, ``tests/test_kit.py::test_config_unset_variable``, ``tests/test_kit.py::test_header_file_of_same_process``
   * - 17
     - Pulses below their own ramps are malformed. At 0.5 and 1.5 ns slews the kit's pulse width equals the ramp, and PULSE clamps a negative width silently.
     - minor
     - Explicit PWL sources, triangles at the table's slope for short pulses, and a PWL warning is an error.
     - Every source is PWL, with ``tests/test_ngspice.py::test_pwl_going_back``, ``tests/test_decks.py::test_pwl_times_increase``, ``tests/test_decks.py::test_pulses_overlap``, and for the search decks ``tests/test_constraints.py::test_pwl_points_overlap`` and ``tests/test_constraints.py::test_pwl_points_edge_at_zero``. Partial-swing pulses are trapezoids at the table's slope, covered by ``tests/test_pulses.py::test_partial_swing``, ``tests/test_pulses.py::test_width_between_thresholds`` and ``tests/test_pulses.py::test_second_simulation`` (a 0.5 ns high clock pulse against an independent deck).
   * - 18
     - A pass-fail check at 0.5 ps equals the step error.
     - minor
     - The check runs in the search's own deck and window at 1 ps either side, and the step error is proven under 0.25 ps.
     - ``tests/test_searches.py::test_checks_at_written_value`` runs the check 1 ps either side of a pass-fail value in the search's own stimulus and window, ``tests/test_checks.py::test_either_side`` and ``tests/test_checks.py::test_either_side_garbled`` judge its verdicts, and every CI run checks the first point of each table. ``tests/test_searches.py::test_maximum_step`` and ``tests/test_decks.py::test_maximum_step`` bound the step error. The full grids come with the release library (``uvtau:arc:pass_fail_grids``).
   * - 19
     - The kit median has almost no margin. Probes pooled delays and slews to 21.2 percent for hd and 25.1 percent for hdll, and four cells' constraints to 27.0 percent, against 25 percent.
     - minor
     - Every cell's median and each library's pooled median are measured, and the part of a library that pushes its corner over is left out and listed with its error. The constraint goal enters with the constraints.
     - ``signoff run signoff/hd.toml`` and ``signoff run signoff/hdll.toml`` with the reference check, the ``[[goal]]`` on ``kit_median_error_tt_constraints_pct`` (at most 25) in ``signoff/hdll.toml``, whose Liberty holds constraints, and the kit gap report from the probe of every part (``uvtau run --probe``). The leave-out rule is covered by ``tests/test_report.py::test_leave_out_order_at_and_just_past_bound``, ``tests/test_report.py::test_leave_out_order_picks_largest_in_both_orders`` and ``tests/test_report.py::test_constraint_section_over_bound``. Every cell's median comes with the release library (``uvtau:release:library``).
   * - 20
     - The plain view's constraints cannot leave the list. Pooled at 27 percent against 25 percent, they are left out and listed, and no release is cut while they stand.
     - serious
     - None while the specification asks for plain netlists and 25 percent against tables of the layout. The conflict is stated in the plan, and the report gives both views' numbers.
     - The probe of 2026-12-20 in the kit gap report. hd dfxtp_1's setup (29.1 percent) and hold (38.9 percent) each miss on their own, so the hd library holds no constraint and its configuration no constraint goal, and the parts stand on the pending list (``uvtau:constraint:*``). The extracted release probe of 2026-12-20 gives the same parts between 5.7 and 22.7 percent against the extracted view's bound of 10, and each plain row of the pending list now carries that figure. The kit gap report opens with this conflict in both views' numbers.
   * - 21
     - The extracted view's constraints were held to 25 percent, while the specification's bound for extracted netlists is 10 percent. hd dfxtp_1's extracted constraints measured 11.3 percent (setup rise 21.8 percent).
     - serious
     - 10 percent in the extracted configurations, and a part that misses is left out and listed.
     - The constraint goal at 10 percent in ``signoff/hd_extracted_release.toml`` and ``signoff/hdll_extracted_release.toml``, which judge the extracted release library in CI, and the leave-out rule at 10 percent for the extracted view (``reference_extracted_pct``). ``signoff/hd_extracted.toml`` has no goal, because hd dfxtp_1's extracted constraints each miss 10 percent (16.2 to 20.3 percent in the CI sample's probe of 2026-12-20) and are left out, and a goal on a library without constraints fails with "this run measured no figure".
   * - 22
     - A configuration with nothing freshly built fails CI. With only hd dfxtp_1 extracted in CI, ``hdll_extracted.toml`` names a Liberty file that CI never writes.
     - serious
     - hdll dfrtp_4's extracted view joins the CI sample.
     - Finding 32 replaces the fix: ``signoff/hdll_extracted_release.toml`` judges the committed extracted hdll release library, and only hd dfxtp_1 is rebuilt in the extracted view (``signoff/hd_extracted.toml``). CI runs every configuration under ``signoff/``.
   * - 23
     - The extracted configurations stood outside the lock.
     - minor
     - The lock holds ``hd_extracted.limits.toml`` and ``hdll_extracted.limits.toml``, which the configurations include.
     - ``signoff/hd_extracted.toml`` and ``signoff/hd_extracted_release.toml`` include ``hd_extracted.limits.toml``, and ``signoff/hdll_extracted_release.toml`` includes ``hdll_extracted.limits.toml``; signoff's lock check in each of their runs compares them with the lock.
   * - 24
     - The capacitance between the two storage nodes had no place. Extracted hd dfxtp_1 has 0.24 fF of wiring between its master nodes, which counts twice in the regenerative mode.
     - serious
     - A two by two capacitance in the solver's charge form and in the small-signal equation, kept between the nodes in the reduced ngspice circuit.
     - The small-signal equation: ``tests/test_stages.py::test_pair_with_cc``, ``test_cc_counts_twice`` and ``test_unequal_off_diagonal_terms_in_both_orders``, and the dc deck of the extracted hd dfxtp_1 master pair in ``tests/test_stages.py::test_dc_deck`` (C_ab -1.56 fF and C_ba -0.90 fF). The solver check on the extracted pair comes with build step 4 (``uvtau:solver:two_node``).
   * - 25
     - The CI budget left out the extracted decks (13 to 19 percent slower a step) and two more signoff runs.
     - serious
     - The budget counts them, the CI Monte Carlo covers clock to Q and setup, and the first cut is named (hdll dlxtn_1's plain view, 5 minutes).
     - CI's time on two cores in the closing note and in the reference manual's CI section, with hd dfxtp_1's extracted view in CI and seven signoff runs: 3260 s on 2026-12-20 at b193d26 (128 s for the extracted view, 392 s for the seven signoff runs), over the 50-minute working budget, and 1243 s at ce1d9bd after the row decks (the reference manual's CI section).
   * - 26
     - Device names mean different transistors in the two views. Plain X7 is a master nfet and extracted X7 a slave pfet, and node names differ by a trailing "#".
     - serious
     - Per-device figures are keyed by view, model, terminals and size, and nodes are resolved from each view's netlist.
     - ``tests/test_extracted.py::test_extracted_matches_plain`` requires the same ports, device models and total width per model in both views of hd dfxtp_1 and shows X7 to be a different device in each, and ``test_extracted_fingers_of_hdll`` the same of hdll dfrtp_4, whose four fingers are one CDL device. uvtau reads each view's ports from its own netlist and names no inner node. ``tests/test_pairs.py::test_views_find_the_same_pair`` finds the same electrical pair in both views of hd dfxtp_1 by the devices that touch each node, and ``tests/test_pairs.py::test_pairs_of_every_cell`` one master and one slave pair in every cell of the release in both views.
   * - 27
     - MTBF uses only the master's tau. A dfxtp_1 synchronizer at 1 GHz and 50 percent duty hands an undecided value to the slave pair when the clock falls. With a master tau of 45 ps and a slave tau of 60 ps, the second 500 ps is overstated about 16 times, and playback and the small-signal estimate both use the master.
     - serious
     - For flip-flops the slave pair's tau is measured with the clock low, MTBF takes the clock's high time at the master's tau and the rest of t at the slave's, and one playback runs across the edge that opens the master again.
     - ``tests/test_mtbf.py::test_two_taus_by_hand``, ``tests/test_tau_fit.py::test_two_tau_mtbf_rows_by_hand`` and ``tests/test_tau_fit.py::test_edge_playback_by_hand``, and ``uvtau tau`` in CI (``make run``), which fits hd dfxtp_1's slave pair (48.14 ps against the master's 46.30 ps in the plain view) and plays the model back across the opening edge. The release found hdll dfrtp_4's slave at more than twice its master's tau (``reports/tau.md``).
   * - 28
     - The 2 ps alternative passes a sigma that is wrong by a factor of 2, or zero. A Monte Carlo sigma of 1.8 ps passes a sensitivity sigma of 3.6 ps or 0, and a clock-to-Q sigma of 3 ps passes 1.5 ps, so LVF is written at half the spread.
     - serious
     - Not built yet. Beside the 10 percent or 2 ps bound, the ratio of sensitivity to Monte Carlo sigma must lie between 0.8 and 1.25.
     - Build step 5, a 2 ps Monte Carlo sigma against a sensitivity sigma doubled and halved, both of which must fail (``uvtau:sigma:ratio``).
   * - 29
     - The solver's one-voltage charge tables lose the gate-drain coupling. If 0.3 fF of a node's 3.0 fF is gate-drain, it loads as 0.6 fF while the nodes move apart, and the solver's tau comes out 9 percent short (about 41 ps against 45 ps), which no finer table or step corrects.
     - serious
     - Not built yet. Each node's device charge is tabulated against both node voltages, and both partial derivatives enter the trapezoidal and Newton steps.
     - Build step 4, the solver against ngspice on the reduced circuit (``uvtau:solver:gate_drain_charge``).
   * - 30
     - T_w is timed to the master's nodes, so MTBF leaves out the delay to Q. At a 1 ns period and 80 ps setup a master that separates at 920 ps counts as resolved, while Q needs 100 ps more, which overstates MTBF about 9 times.
     - serious
     - t runs from the clock edge to the next stage's setup (the report takes the clock period less the pair's own pass-fail setup), and the largest measured delay from the pair's separation to Q is added to each side's intercept before T_w is derived (row 72).
     - ``tests/test_mtbf.py::test_usual_form_by_hand`` against a hand calculation from both sides' intercepts, and ``tests/test_mtbf.py::test_usual_form_without_master_to_q``, which shows the MTBF more than 8 times too high without the delay.
   * - 31
     - The committed library cannot hold more cells than CI rebuilds. signoff's ``[[rebuilt]]`` compares whole files, so a committed hd library with one cell more than the fresh CI build fails with "1 entries differ (its groups)", as a trial on a copy showed.
     - serious
     - The CI sample and the release library are separate files. CI rebuilds the sample and holds it equal to its committed copy, and judges the committed release library of all nine cells in a configuration of its own without ``[[rebuilt]]``.
     - The ``[[rebuilt]]`` entries of ``signoff run signoff/hd.toml`` and ``signoff run signoff/hdll.toml`` name the sample's files only. The release library and its configuration come with ``uvtau:release:library``.
   * - 32
     - The CI budget was over 60 minutes. The plan priced every search step at the smallest-slew cost and left out the delay tables, while steps measured 0.29 to 0.76 s over the 3 by 3 grid (1.76 times the smallest on average), the tables 1.44 s a transient, and 6,400 plain and 1,910 extracted steps came to 76 minutes.
     - serious
     - The budget is priced per point. hd dfrtp_4 leaves the CI sample, the pass-fail method runs at the first point of each table in CI and on full grids in the release, hdll's extracted configuration judges the committed release library, windows are cut first, and every CI run on two cores is compared with the budget.
     - CI's time on two cores in the closing note. hd dfrtp_4 returns with the release library (``uvtau:release:library``), the full pass-fail grids with ``uvtau:arc:pass_fail_grids``, and the extracted view is built (hd dfxtp_1 rebuilt in CI, both extracted release libraries judged as committed). Findings 40 and 42 cut the search transients further.
   * - 33
     - The kit's 3 by 3 constraint grid misses between points. hd dfxtp_1 setup (D rising, 10 percent, 0.01 ns clock) measured 93.8 ps at a data slew of 0.255 ns, where the grid gives 77.8 ps (17 percent against a 4.7 ps bound), and with that point added the error at 0.1325 ns was still 9.6 percent. A point keyed by cell and related pin alone would land on clock to Q's load axis and stop the run.
     - serious
     - The unseen-point check adds points until every centre passes, and an added point is keyed by cell, pin, related pin and timing type.
     - The unseen constraint check of every CI run, ``tests/test_characterise.py::test_added_points`` (setup and clock to Q on CLK), ``tests/test_characterise.py::test_added_points_key_missing`` and ``tests/test_characterise.py::test_index_points_name_known_parts``. Finding 41 found misses along the clock slew too.
   * - 34
     - Removal has no push-out reference. With RESET_B released 2 ns after the clock, Q stays at 0 (2.9 mV peak on hd dfrtp_4, 4.4 mV on hdll), so there is no clock-to-Q crossing and the deck leaves the figure unprinted. Recovery is negative (about -110 ps on hdll), so a bracket wholly before the clock has ends that agree.
     - serious
     - Removal is written by a glitch bound (Q within 10 percent of its rail). The recovery and removal brackets (-1 to 1 ns and -0.5 to 1.5 ns) span the clock edge with signed offsets.
     - ``tests/test_constraints.py::test_hand_worked_asynchronous``, ``tests/test_constraints.py::test_search_body_glitch``, ``tests/test_second_simulation.py::test_second_simulation`` for hdll dfrtp_4's recovery and removal against an independent deck, and ``signoff run signoff/hdll.toml`` on the tables that CI writes. hd dfrtp_4 returns with the release library (``uvtau:release:library``).
   * - 35
     - The constraint median pools kinds that the plan never measured. signoff's figure includes pulse widths, recovery and removal. At 0.5 and 1.5 ns the kit's pulse width is the full ramp (0.833 and 2.5 ns on hd) while the probe's 10 percent point is about 0.2 ns, 80 to 90 percent off, and hdll dfrtp_4's recovery and removal were 38 to 54 percent off at the smallest slews.
     - serious
     - The written pulse width is the larger of the measured value and the pin's full-swing ramp, with the measured value reported and the floored entries counted. Each cell's median is measured with every constraint kind before a goal is set, and parts are left out by cell and timing type.
     - Leave-out by timing type in ``tests/test_characterise.py::test_left_out``, ``tests/test_characterise.py::test_left_out_unknown_timing_type``, ``tests/test_characterise.py::test_kept_constraints`` and ``tests/test_report.py::test_leave_out_order_picks_largest_in_both_orders``. The pulse floor comes with ``uvtau:arc:min_pulse_width``, and every cell's median with all kinds with ``uvtau:release:library``.
   * - 36
     - The release configuration for hdll fails in CI. CI empties ``build/`` and converts only the sample's hdll netlists, so a configuration that names ``build/netlists/sky130_fd_sc_hdll__dfstp_2.sp`` stops signoff with a missing file.
     - serious
     - CI writes the netlist of every cell that any configuration names before signoff runs.
     - ``tests/test_release.py::test_netlists_of_every_configuration`` requires every configured cell's netlist after ``uvtau netlists``, the extracted netlist of every cell that a configuration simulates with ``parasitics = "c"`` among them, and CI runs ``make netlists`` before signoff.
   * - 37
     - A pulse search below the ramp trips the PWL rule. ``alterparam`` cannot change the number of PWL points, so a triangle becomes a trapezoid with a zero-length top, and ngspice 45 warns of non-increasing PWL times.
     - minor
     - A fixed top of 1 fs, with the apex set from the width.
     - ``tests/test_pulses.py::test_partial_swing``, ``tests/test_pulses.py::test_continuity_at_full_swing``, ``tests/test_pulses.py::test_alter_matches_corners``, and every pulse search, whose PWL warnings fail the run.
   * - 38
     - Twelve halvings cannot meet the push-out check. Near the balance point the ratio of clock to Q over its reference grows by up to 0.05 a picosecond, and in the runs of 2026-12-19 a 12-halving search ended at 1.077 to 1.090 times the reference at eight points of three arcs at the smallest slews of hd dfxtp_1, which the 1.10 within 0.01 check rejects.
     - serious
     - The push-out search halves 16 times (0.03 ps). Pass-fail and glitch searches, which are checked 1 ps either side, keep 12.
     - The push-out check of every CI run, and ``tests/test_searches.py::test_checks_at_written_value``, which also requires a miss 5 ps below the written setup.
   * - 39
     - A reset asserted too soon after D froze a node. With RESET_B asserted 0.1 ns after D's edge, an inner node of dfrtp_4 stayed half way, and in the runs of 2026-12-19 removal came out 3.4 ps optimistic against an independent deck.
     - serious
     - RESET_B is asserted 0.3 ns after D's edge, which cured it in the same runs.
     - ``tests/test_second_simulation.py::test_second_simulation``, the removal case, within 3 ps of the independent deck.
   * - 40
     - Search transients at the delay decks' 2 ps step took 1.6 to 2.1 times as long as at 5 ps in the step comparison of 2026-12-19 (six search decks), against a CI budget that was already tight (finding 32).
     - serious
     - Search and check transients run with a 5 ps maximum step, proven by halving. In the runs of 2026-12-19 halving moved push-out values by at most 0.12 ps and a glitch value by one bisection step (0.488 ps).
     - ``tests/test_searches.py::test_maximum_step``, which allows 0.25 ps, plus one bisection step for pass-fail and glitch values.
   * - 41
     - The kit's grid misses between points along both axes, not only along the data slew that finding 33 expected. In the runs of 2026-12-19 hd dfxtp_1 setup rise missed by 9.28 ps (13.67 percent) at 1 and 0.255 ns, and with a data-slew point added, by 14.63 ps at 0.255 and 0.3775 ns along the clock slew.
     - serious
     - Points are added on both axes, each entry keyed by cell, pin, related pin and timing type, and every entry must name an arc or constraint that its cell has.
     - The unseen constraint check of every CI run, ``tests/test_characterise.py::test_added_points``, ``tests/test_characterise.py::test_added_points_two_entries``, ``tests/test_characterise.py::test_added_points_key_missing`` and ``tests/test_characterise.py::test_index_points_name_known_parts``.
   * - 42
     - Every push-out transient carried the 1 ns settling allowance after the clock, which a capture within the 10 percent limit does not need. Once transients are moved by ``alter`` (finding 45), a transient's cost follows its length.
     - minor
     - Once the reference is known, a push-out window ends 1.1 times the reference plus twice its swing from threshold to rail after the later crossing, where a capture at the limit has reached its rail.
     - ``tests/test_second_simulation.py::test_second_simulation``, which agrees with an independent deck of fixed windows within 3 ps at nine cases, and the push-out check of every CI run.
   * - 43
     - At the pass end of a removal bracket the release comes 1.5 ns after the clock, after the end of a window set by the clock's settling, so a glitch caused by the release itself would go unseen.
     - serious
     - Glitch windows, and the pass-fail windows of glitch-bound constraints, end at the later of the clock's settling and the moving edge's settling.
     - ``tests/test_constraints.py::test_search_body_glitch``.
   * - 44
     - Every search transient ran twice. The stop time passes through six digits into ``tran``, so a transient ended up to 5 fs short of the time that the aborted-transient test expected, and the test ran it again at three quarters of the step. A search deck's log of 2026-12-20 held 18 reruns in 19 transients.
     - serious
     - The test takes a transient as aborted only when it ends short of Q's read time, the last reading of the run (since finding 58's fix; before it, the read time plus half of the 10 ps that follow).
     - ``tests/test_searches.py::test_no_reruns``, which reads the logs of the decks that the file runs.
   * - 45
     - ``reset`` loads the models again at every transient. On hdll dfrtp_4's recovery deck, 20 resets took 2.95 s and 20 transients of 2.5 ns 1.73 s more (2026-12-20).
     - serious
     - The sources' late corners are moved by ``alter``, which takes effect without a reset. Its values pass through six digits, so a corner lands within 5 fs of its time.
     - ``tests/test_constraints.py::test_alter_matches_corners``, and ``tests/test_second_simulation.py::test_second_simulation``, whose independent decks set their sources in the netlist.
   * - 46
     - ``alter`` with a bracketed list of ``$&`` values passes each time through six digits, so above 1 ns a 1 fs top merges with its apex and the PWL times no longer increase.
     - serious
     - The pulsed pin's corners are held in a control-language vector, which ``alter @v<pin>[pwl]`` takes with its doubles.
     - ``tests/test_pulses.py::test_alter_matches_corners``, and ``tests/test_pulses.py::test_second_simulation``, whose independent deck sets its pulse by ``alterparam`` and ``reset``.
   * - 47
     - Sixteen halvings cannot meet the push-out check on a partial-swing pulse. Near the boundary of hd dfxtp_1's low clock pulse at 1.5 ns, clock to Q grew by 0.02 of the reference in 0.01 ps of width, and a 16-halving search on its 3.5 ns bracket ended at 1.0804 times the reference in the runs of 2026-12-20.
     - serious
     - Pulse searches halve 19 times for push-out and 12 for pass-fail on a 2 ns bracket, and once more for every doubling beyond it.
     - ``tests/test_pulses.py::test_halvings``, and the push-out check of every pulse point.
   * - 48
     - One stored value understates a clock pulse. On hd dfxtp_1 at 0.01 ns the low pulse needs 93 ps to store 1 and 129 ps to store 0, and the high pulse 97 ps and 53 ps.
     - serious
     - Clock and gate pulses are searched storing either value, and the longer width is written and checked.
     - ``tests/test_pulses.py::test_measured_tables_take_the_longer_value`` in both orders, and ``tests/test_pulses.py::test_second_simulation``, which compares a high pulse storing 1 and a low pulse storing 0.
   * - 49
     - The asynchronous pins' pulses have no 10 percent point at small slews. On hdll dfrtp_4, RESET_B pulls Q to its rail 222 ps after its fall whatever the width, and a pulse shorter than 259 ps lets Q return after the release, so the delay never grows before the pulse fails. The push-out check found 1.000, 1.022 and 1.075 times the reference at 0.01, 0.25 and 0.4 ns in the runs of 2026-12-20.
     - serious
     - RESET_B and SET_B pulses are written by pass-fail, the last pulse that still stores, as removal is written by its glitch bound. Pass-fail runs at every point of their tables and is checked 1 ps either side of each written width. Their 10 percent width is still searched and reported beside it. This departs from the specification's wording, which names the 10 percent method for every pulse, because that method has no value here.
     - ``tests/test_pulses.py::test_asynchronous_pulses_by_pass_fail`` and ``tests/test_pulses.py::test_plan_cell_pulses``, and the pass-fail check of every RESET_B point in CI.
   * - 50
     - The constraint searches' 5 ps step is too coarse for a pulse's sharp edges. Halving it moved hd dfxtp_1's 10 percent width of the high clock pulse at 0.01 ns from 96.636 to 96.382 ps, 0.254 ps against the 0.25 ps allowed, in the runs of 2026-12-20.
     - minor
     - Pulse transients run with a 2.5 ps maximum step.
     - ``tests/test_pulses.py::test_maximum_step``, and ``tests/test_pulses.py::test_second_simulation``, whose independent deck runs at 2 ps.
   * - 51
     - sdfxtp_1's scan pins SCD and SCE are moved by no delay arc, so its nominal deck took no charge for them and writing the cell stopped with "no transient pulses input SCD" (release probe of 2026-12-20).
     - serious
     - An input that no arc moves gets a pulse of its own in the nominal deck, at the charge slew, with Q held.
     - ``tests/test_delays.py::test_every_input_has_a_charge_source``, and the pin capacitances of sdfxtp_1 in the release library, which signoff's arcs check compares.
   * - 52
     - A select pin's setup and hold depend on the level that the newly selected input holds. signoff's arcs check stores either level at a select pin's written setup and hold, so a value searched with one level could be too short for the other.
     - serious
     - SCE is searched storing 0 and storing 1 at every point, and the larger value is written. The search whose value is written gets the push-out check at 1.10 within 0.01, and the other must store at that value with no more than 1.10 times its reference.
     - ``tests/test_constraints.py::test_search_stores_the_new_value``, ``tests/test_constraints.py::test_select_table_takes_the_larger``, ``tests/test_constraints.py::test_deciding_search``, ``tests/test_checks.py::test_push_out_margin_just_past``, and ``signoff run signoff/hd_release.toml``.
   * - 53
     - An asynchronous arc was measured at one side state only, with the clock low and D at the stored value. signoff's arcs check takes the slowest side state, and on the release probe of 2026-12-20 found hdll dfstp_2's SET_B to Q rise at 282.4 ps with CLK=1 and D=1, against 257.3 ps in the table at a 53.13 ps slew and 10.25 fF (8.9 percent, 14.1 ps allowed).
     - serious
     - Every point of a clear or preset arc is simulated at the four clock and D levels, with the clock raised again on the stored value before D moves, and the largest delay and the largest transition of the four are written.
     - ``tests/test_delays.py::test_asynchronous_side_state``, ``tests/test_delays.py::test_asynchronous_takes_the_slowest``, and ``signoff run signoff/hdll_release.toml``.
   * - 54
     - Two ``uvtau run`` processes on one build folder ran the same deck at once in the same ``build/runs/<hash>.tmp`` folder, and one stopped with "No such file or directory" on its ngspice log (a CI sample and a release started together on 2026-12-20).
     - minor
     - None yet. One run at a time uses a build folder, as ``make`` and CI do. A work folder of each process's own would lift the limit.
     - Not covered by a test.
   * - 55
     - The sweep files of a cell were named by cell and corner only, so the extracted view's clock-to-Q curve and trade-off of hd dfxtp_1 would overwrite the plain view's in the same run of the CI sample.
     - minor
     - Each sweep file is named by cell, view and corner, and the committed plots of hd dfxtp_1 were renamed to match.
     - ``tests/test_sweeps.py::test_sweep_files``.
   * - 56
     - A ``[[leave_out]]`` entry named no view, so a part that misses the kit's tables in the plain view would also have been left out of the extracted Liberty, where the bound is 10 percent and the figures differ.
     - serious
     - Every entry names its view, and each view's run and report take only that view's entries. An entry without a view or with an unknown one stops the run.
     - ``tests/test_characterise.py::test_left_out``, ``test_left_out_garbled``, ``test_left_out_unknown_view`` and ``tests/test_report.py::test_configured_leave_out``.
   * - 57
     - The starting reset or set of a recovery search lasted 0.3 ns before the release at the bracket's far end. In the extracted hd dfrtp_4 at 0.01 ns that left the master half reset: Q fell, rose again 0.1 ns after RESET_B's release and ahead of the clock, the reference delay came out at -1.9 ns, and its push-out window gave ngspice a negative stop time ("TSTOP is invalid"), which stopped the extracted release probe of 2026-12-20.
     - serious
     - An asynchronous pin is held asserted for at least 1 ns (``ASSERTED``) before its release, at every offset of the bracket and in the reference run. Removal, which already waited for Q to settle, keeps its longer wait.
     - ``tests/test_constraints.py::test_asserted_before_release`` at the bracket's ends and the reference, on both asynchronous cells at both slews, and ``tests/test_constraints.py::test_hand_worked_asynchronous``.
   * - 58
     - One search deck that ngspice ends with an error stopped a whole run. In the extracted release probe of 2026-12-20 a pass-fail step of hdll dfrtp_4's setup (D falling, 0.01 and 0.07125 ns) ended with "Timestep too small" at the transient's stop, with a timestep of 0 and the last stored time 4.6e-23 s short of the stop, 10 ps after Q was read; the deck printed every figure, but ngspice exited 1, and the probe of nine cells stopped after 1,860 decks. ngspice 45 exits 1 whenever the last transient of a deck aborted, and exits 0 with no error line when a clean transient follows an abort. The same abort comes back on an rc deck with that transient's two sources, and ending the transient at the reading point moves the abort there too.
     - serious
     - A search or check deck that does not run cleanly takes its part (cell and timing type) out of the Liberty, is printed as a miss with ngspice's message, and makes the run exit 1, while the other decks run on. A cell's own delay decks still stop the run. No figure of a failed deck is used. Every transient stops after its last reading (Q's read time plus 10 ps in a search, the latest measure plus at least 1 ps in a delay deck). One that ngspice aborts before that reading is run once more at three quarters of the step and fails its deck if it stops short again. One that aborts after it keeps its figures and clears ngspice's ``sim_status``. The parser fails a log in which ngspice aborted a transient that the deck did not answer.
     - ``tests/test_ngspice.py::test_run_all_keeps_going_when_asked``, ``tests/test_characterise.py::test_broken_parts``, ``tests/test_ngspice.py::test_abort_exit_status``, ``test_unanswered_abort``, ``test_answer_without_abort``, ``test_abort_at_stop_after_reading``, ``test_reading_at_stop``, ``test_abort_just_after_reading``, ``test_abort_just_before_reading``, ``tests/test_decks.py::test_read_before_stop``, ``test_read_at_stop``, ``test_read_nothing``, and ``tests/test_searches.py::test_abort_after_reading`` on the deck of the finding at its 5 ps step.
   * - 59
     - The latch's setup search opens the latch only 0.3 ns (``START``) before the constrained edge can come. With D high and GATE_N low from 0.21 ns, the extracted hdll dlxtn_1 still held Q at 0 V when D fell at 0.525 ns in the reference run (D 2 ns ahead of GATE_N), so Q never fell after D and the reference delay's measure found no crossing. Every setup search of D falling at the smallest D slew failed so in the extracted release probe of 2026-12-20; the plain view, whose latch is faster, passed its checks with the same layout.
     - serious
     - The latch stays open at least 1 ns (``ASSERTED``) before the constrained edge can come, in every search and check deck of both views, and the latch's pulse-width decks open it for 1 ns to store the starting value. The committed release libraries keep the dlxtn_1 tables of the old decks until the release is rebuilt.
     - ``tests/test_constraints.py::test_latch_open_before_constrained_edge`` on both timing types, both edges and two slews, at both ends of the bracket and in the reference run, and the CI sample's hdll dlxtn_1 in ``signoff run signoff/hdll.toml``.
   * - 60
     - The budget had no room for a slow day. The same decks took 22.8 and 38.2 minutes on two cores on two days, and the budget column summed to 46.5 minutes, 78 minutes on a slow day. One search deck a point, with its own reference and the full 2 ns bracket, cost 19 transients a push-out point.
     - serious
     - The budget is 35 minutes on an ordinary day. Searches run by row with one reference and narrow brackets after the first point, unseen searches start in a window about the written value, checks run by row with the row's reference, each template's step is the largest that its halving test allows, with the tests' points widened where a larger step failed (5 ps for constraint searches as before, 3 ps for pulse widths, 2.5 ps for the delay decks), the sweeps run on hd dfxtp_1 alone in CI, and each fault command runs once a view.
     - ``tests/test_rows.py`` (rows rising and falling, the extrapolated centre, the fallback just past and just inside 32 ps, windows whose ends agree), ``tests/test_searches.py::test_maximum_step``, ``tests/test_pulses.py::test_maximum_step``, and ``.ci/run`` pinned to two cores, whose time the README's CI table gives.
   * - 61
     - Full-grid ``ocv_sigma`` tables in the CI sample cannot fit: the three CI cells hold 90 mismatch variables, 4,410 transients for clock to Q alone and 35,640 for setup and hold.
     - serious
     - The CI sample's ``ocv_sigma`` tables belong to the Monte Carlo cell alone, on a template of their own, and the release writes full grids with the sensitivity deck split by variable.
     - Build steps 5 and 6 (``uvtau:sigma:sensitivity`` and ``uvtau:liberty:lvf`` in ``signoff/pending``).
   * - 62
     - The slave pair's ``.ic`` release had no balance point. An error in the dc deck's metastable point shifts settling time by opposite amounts on the two sides, and a double at 0.9 V cannot hold offsets of 1e-13 V.
     - serious
     - The ``.ic`` differential offset is bisected to the balance point with coarse and fine parameters, settling is fitted over 1e-4 to 1e-9 V above that resolution, and the slave gives no T_w.
     - ``tests/test_settling.py::test_slave_bracket_ends_agree``, ``test_slave_offsets_above_the_resolution`` and ``test_slave_balance_just_past_its_resolution_fails``, and ``uvtau tau`` in CI, which fits and plays back hd dfxtp_1's slave pair (worst residual 0.04 ps, worst playback 0.01 ps at d5dcae0), and the release run, which does so for every flip-flop in both views (``reports/tau.md``).
   * - 63
     - A lead that followed the bracket overlapped the start pulse. At a 1.5 ns clock slew hd dfxtp_1's setup fall is -63 ps, so a bracket of -95 to -31 ps gives a lead of 27 ps against a 1.25 ns half ramp, and a point's value would depend on the bracket that found it.
     - serious
     - The stimulus layout of a point is the same for every bracket, sized for the 2 ns bracket, and a narrow bracket changes only the offsets searched.
     - ``tests/test_searches.py::test_narrow_and_full_bracket_agree``, where hd dfxtp_1's setup at 0.01 and 0.04062 ns searched as the second point of its row and alone agree within 0.031 ps, and ``tests/test_constraints.py::test_leads``.
   * - 64
     - The MTBF hand values failed their own 0.1 percent bound: 14.0, 7.0 and 2.8 ns are each 0.113 percent from exp(100/30)/(2 f), and 1.30 ns is 0.103 percent from 1.2987 ns.
     - minor
     - The hand values are 14.016, 7.0079 and 2.8032 ns and 1.2987 ns, with a year of 365.25 days.
     - ``tests/test_mtbf.py::test_paper_form_by_hand`` and ``tests/test_mtbf.py::test_century_by_hand``, within 0.1 percent.
   * - 65
     - Cutting hdll dlxtn_1's constraints from CI would remove the pass-fail setup that a tau deck brackets, the setup section gave 12 halvings where push-out uses 16, and a 1 ps tau bracket about a setup known to 0.49 ps left 0.01 ps of margin.
     - minor
     - Each tau deck searches its own pass-fail start, both counts are stated, and the tau bracket is 2 ps with 28 halvings.
     - The tau deck (``decks/tau.sp``) searches its own pass-fail setup and brackets the balance point with 2 ps about it, and ``tests/test_settling.py::test_balance_just_past_its_resolution_fails`` holds the 28 halvings. No constraint of the CI sample was cut.
   * - 66
     - Once searches ran by row, the sweeps' one-point setup deck no longer matched any deck of the run, so every swept cell would have searched its setup twice.
     - minor
     - The sweeps take the setup figures of the run's own row deck, in which that point comes first and is searched from the full bracket with pass-fail. A cell whose setup is left out (hd dfxtp_1) is still searched for the sweeps alone.
     - ``tests/test_sweeps.py::test_setup_search_shared``.
   * - 67
     - A row's one reference is not exactly each point's own. On hdll dfrtp_4's hold (D falling, 0.01 ns clock) the references of the old one-point decks fell from 241.867 to 241.825 ps along the D slew, and with the row's first reference the 10 percent hold at 1.5 ns moved from -370.483 to -370.592 ps, 0.108 ps against the push-out search's 0.031 ps resolution. Along a recovery row the released RESET_B's slew moved the extracted hdll dfrtp_4's reference from 415.12 to 413.37 ps, and the 10 percent recovery at 0.01 and 1.5 ns from 164.19 ps with its own reference to 155.44 ps with the row's (runs of 2026-12-20).
     - serious
     - Recovery points keep a reference of their own in their row's search, unseen and check decks, and still take their narrow brackets from the row. The data inputs' rows share one reference, whose spread along a row was at most 0.094 ps on the CI sample, and every point's check at its written value simulates the same reference as its search, so each written value meets its own 10 percent criterion.
     - ``tests/test_constraints.py::test_row_references``, and the constraint checks of every CI run. In the extracted probe of hdll dfrtp_4 of 2026-12-20, recovery's unseen points missed at 3.94 ps (11.47 percent, at 0.04062 and 1.125 ns) with the row's reference and passed at 1.77 ps (3.69 percent) with each point's own.
   * - 68
     - The halving tests' points did not hold the worst cases. The constraint test's four points passed at 7 ps (the worst, hd dfxtp_1's hold reference at 1.5 ns, moved 0.249 ps), while hdll dfrtp_4's setup fall at 0.255 and 0.01 ns moved 0.610 ps when 7 ps was halved, and its hold fall at 0.01 and 0.5 ns 0.275 ps when 6 ps was halved. The pulse test passed at 4 ps on hd dfxtp_1 while hdll dfrtp_4's RESET_B at 0.01 ns moved 0.309 ps, and the delay test passed at 3 ps while hdll dlxtn_1's fall transition at the smallest load moved 0.271 ps (runs of 2026-12-20).
     - serious
     - The failing points joined each test, and each template keeps the largest step that its widened test allows: 5 ps for constraint searches, 3 ps for pulse widths, 2.5 ps for the delay decks.
     - ``tests/test_searches.py::test_maximum_step``, ``tests/test_pulses.py::test_maximum_step`` and ``tests/test_decks.py::test_maximum_step`` with their added points.
   * - 69
     - Moving D's PWL corners for the fine offset moved a breakpoint, and with it every step around it. On hd dfxtp_1 in the plain view, with 0.01 ns slews and a 1 ps step, settling times scattered by up to 27 ps about the fit at 1e-16 s, and from 1e-16 to 1.1e-16 s the settling time rose by 12.8 ps where the fit falls (probe of 2026-12-20).
     - serious
     - D's corners move only with the coarse offset. The fine offset raises D's level by its slope times the offset during its ramp, which to first order is the same shift in time, so that no breakpoint moves.
     - ``tests/test_settling.py::test_fine_shift_keeps_every_breakpoint`` and ``tests/test_settling.py::test_settling_log_linear``.
   * - 70
     - A 0.01 ns clock edge couples through the extracted wiring into the pair. On the extracted hd dfxtp_1 with a 1 ps step the late side's residuals reached 13.6 ps at 3.16e-18 s and a playback error 25.7 ps, and none of a 2 ps step, gear integration, ``trtol=1``, ``reltol=1e-7`` or a smaller ``abstol`` brought every residual under 2 ps (their worst were 8.4 to 120.7 ps, probes of 2026-12-20).
     - serious
     - Clock and D take the point of the kit's clock slew index nearest 0.1 ns (0.1225 ns in both libraries), a clock tree's slew rather than the table's sharpest, after which the worst residual was 1.60 ps and the worst playback error 0.69 ps. Halving the 1 ps step moved no tau of the CI pairs by more than 0.017 ps.
     - The extracted fit of every CI run, and ``tests/test_settling.py::test_maximum_step`` on hd dfxtp_1 in the plain view (the extracted view and hdll dfrtp_4 by the runs of 2026-12-20).
   * - 71
     - A latch's Q crosses its threshold before its pair is half a supply apart (hdll dlxtn_1: -112 ps), so a delay from separation to Q that had to be positive stopped the latch's fit.
     - minor
     - The delay may be negative, and T_w takes it as it is.
     - ``tests/test_tau_fit.py::test_q_ahead_of_the_pair`` and ``tests/test_settling.py::test_q_ahead_of_the_pair_is_read``.
   * - 72
     - The delay from the pair's separation to Q is not one number. On hd dfxtp_1 in the plain view it fell from 75.7 ps at 1e-13 s to 60.7 ps at 1e-18 s.
     - minor
     - T_w takes the largest, which gives the shorter MTBF, and the report's csv gives the least beside it.
     - ``build/reports/tau_<view>_<corner>.csv`` of every run (``master_to_q_ps`` and ``master_to_q_least_ps``).
   * - 73
     - The usual form with the mean of the two sides' taus gave a longer MTBF than the sum of each side's own failure rate: 1.5 times at taus of 45 and 47 ps and t = 920 ps.
     - minor
     - The MTBF forms take the slower side's tau, which never gives a longer MTBF than each side's own.
     - ``tests/test_tau_fit.py::test_slower_side_tau_in_both_orders`` and ``tests/test_mtbf.py::test_usual_form_by_hand``.
   * - 74
     - A fault's copy of the project ran again every deck that its command needs, since a deck's hash held the project's absolute path. In the CI run of 4f398d4 the ``tau_log10`` fault's clean and patched runs each ran hd dfxtp_1's tau deck afresh, 76 s a run, though its patch changes no deck.
     - minor
     - The hash names the project's own folder as ``$PROJECT`` in the deck text and the netlist paths, so that the copy finds the results of the original's decks in its copied cache.
     - ``tests/test_ngspice.py::test_hash_equal_in_a_copy_of_the_project``, and the fault times in signoff's report of every CI run.
   * - 75
     - The balance point across the opening edge had bracket ends that agreed. The master deck judges a run by the sign of the master pair 3 ns after the clock edge, but once the clock opens the master again it follows D, which is high at both ends.
     - minor
     - The deck across the opening edge judges by Q's level at the same time.
     - ``tests/test_settling.py::test_edge_deck_measures_the_slave``, and ``uvtau tau`` in CI.
   * - 76
     - Q's crossing is no settling time across the opening edge. In a probe with the edge 250 ps after the closing edge, the slave sat near its metastable point (0.80 and 0.78 V) from 375 ps on, and Q rested near its own threshold and crossed 0.9 V at about 570 ps, with the slave's nodes still 0.023 V apart.
     - serious
     - The deck times the slave pair's separation, and takes the slave's delay behind the master at 1e-13 s, where the master resolves before the edge. The edge opens the master 500 ps after it closes (a 1 GHz clock), at which the master's difference is still small at the three offsets. At 250 ps, only 50 ps after the clock's ramp ends, the slave's time grew by 38 and then 11.5 ps a decade instead of its tau's 111.
     - ``tests/test_settling.py::test_edge_read``, ``test_edge_reference_out_of_order``, ``tests/test_tau_fit.py::test_edge_playback_by_hand``, ``test_edge_playback_just_past`` and ``test_edge_playback_resolved_before_the_edge``, and ``uvtau tau`` in CI (worst error 21.1 ps of 39.1 ps at d5dcae0).
   * - 77
     - The small-signal estimate lies 1.28 to 1.54 times above the fit. With the clock at its hold level the master drives the open slave, whose first inverter sits near its threshold, so its gain multiplies the coupling into node B. The settled charge of node B gives 8.81 fF on hd dfxtp_1 in the plain view and 17.2 fF in the extracted view, where the admittance at about 3 GHz, the pair's rate of resolving, gives 3.67 and 5.2 fF. The extracted hd dfxtp_1 master misses the factor of 1.5 (1.540).
     - serious
     - None in this build. The specification takes each node's capacitance from its charge, and the bound is the design's own, so neither is changed. The miss stands on the pending list with its ratio.
     - ``uvtau:tau:sky130_fd_sc_hd__dfxtp_1/master/extracted`` in ``signoff/pending``, and the small-signal column of ``reports/tau.md``.
   * - 78
     - Integrating a forcing source's current with ``meas integ`` moved the dc deck's capacitances by up to 60 percent with the ramp and the time step, since the conductive current at the metastable point dwarfs the charging current after the step.
     - minor
     - A charge meter: a capacitor fed by each source's current less its conductive part, integrated by the transient's own method (Gear), which holds its charge however coarse the steps are.
     - ``tests/test_stages.py::test_charges_hold_with_step_and_ramp`` and ``tests/test_stages.py::test_admittance_agrees`` (within 0.018 percent of the admittance at 100 kHz).
   * - 79
     - Searches from the dc operating point were optimistic once clocked (hdll dfrtp_4 recovery by 36 ps).
     - serious
     - Each point is also searched after a clock cycle, recovery and removal with the clock running; the largest is written.
     - ``tests/test_history.py``
   * - 80
     - sdfxtp_1's SCD and SCE holds held one mux state (hdll SCD hold with D high: 6.4 ps optimistic).
     - serious
     - Both levels of the other input searched, SCE's hold with SCE moving too; hdll plain hold left out (unseen miss).
     - ``tests/test_scan_levels.py``
   * - 81
     - The plain hdll latch's setup failed after a long transparency on D low (1.13 times the reference at its bound's edge).
     - serious
     - The latch is also searched starting transparent at the operating point.
     - ``tests/test_history.py::test_long_transparency``
