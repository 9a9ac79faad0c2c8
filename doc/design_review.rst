Design review
=============

Before any design work, the plan of Wulex went to reviewers who had no part in it and got only the requirements and the plan. They worked concrete cases through it and reported each fault with its failing case, and the plan was fixed for every finding. A second review of the plan found two more faults in the drivers bench, listed as S1 and S2. A review of the changed drivers design found four faults, listed as R1 to R4, and R1 replaces the fix of S2. A review of the eye-model study found five faults, listed as E1 to E5. A review of the Liberty, run-reuse and stacked-resistance design found six faults, listed as L1 to L6. L1 is fixed by run reuse, L2 and L4 by the driver-cell Liberty, L3 and L6 by the mapping bench, and L5 by the stacked-resistance model of the drivers bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Driver resistance read as tau g/(C_in ln 2) is one value for every Z0. For sg13g2_inv_8 it is 50% to 81% above the launched-step resistance into 25 to 150 ohm, and no value that ignores Z0 comes within 9.3%.
     - high
     - The driver is read as a saturated current source with a small output conductance: R(Z0) = k - (1 - e) Z0, with k = tau g/C_in from the fit and 1 - e the slope of sg13g2_inv_1's resistance between 25 and 150 ohm (R1).
     - The drivers bench and its spec row ``resistance_worst`` at typ, slow and fast. In the study named in doc/results/drivers.md both inverters are within 1% at typ and slow and within 3.5% at fast, and sg13g2_inv_8 reads 540.0 ohm predicted against 536.1 ohm launched at 50 ohm. The stacked and two-stage cells read 8% to 22% low and stand in signoff/pending by name with their errors. The report prints k/ln 2 beside k.
   * - 2
     - A row asking for g of sg13g2_inv_8 within 10% of 1 fails on correct physics, because shared diffusion gives the cell 6.5 times the input capacitance of sg13g2_inv_1 rather than 8. An accuracy row cannot be pending, so CI would fail.
     - high
     - Row removed. The g of every cell is a recorded figure.
     - The stretch rows ``g_*`` of the drivers bench record g at every corner, gating nothing. sg13g2_inv_8 reads g = 0.82 at typ in the study named in doc/results/drivers.md.
   * - 3
     - At G' = 0 a shunt resistor of 3/(G'l) is infinite, and ngspice stops on "unknown parameter" yet can exit 0. An ``alter`` undone by a later ``reset`` makes a run measure one configuration under another's name.
     - high
     - Shunts are ``G`` elements of G'l/3, which accept zero. Every parameter is set with ``alterparam`` and one ``reset`` per configuration, and any ngspice error line fails the run whatever its exit status.
     - tests/spice_runner.rs reads element values back after ``reset`` for two configurations in both orders, and fails a run that prints "unknown parameter" and exits 0. The ladder bench prints its worst G' = 0 point against R_t/(Z0 + R'l + R_t) as ``zero_conductance_error_pct`` (recorded in the spec row ``vmax_zero_g``) and checks the shunt, termination and segment values that ngspice reads back after each ``reset``. The unit test ``no_conductance_is_a_divider`` in src/ladder.rs holds the formula to the divider. The eye bench reads back the shunt, termination, first segment and time of the first source edge after each ``reset``, and tests/eye_bench.rs runs two eye configurations of one segment count four times each, alternating, and gets the same eye for each wherever it stands in its session.
   * - 4
     - With the three lumped shunts in the deck, the DC check compares the V_max formula with its own circuit. For 4 S/m over 20 mm of TopMetal1 spread over 160 segments, the formula reads 76% above ngspice, and 135 of 300 DC points differ by more than 1%.
     - high
     - The link keeps the paper's three shunts, which the formula describes, and the user guide states the shunt count ("Eye model", Inserted conductance). The DC gate checks the implementation of eq. 6 to 8. A distributed-shunt study lists where the formula and the eye move.
     - The ladder bench checks eq. 6 to 8 on the three-shunt circuit, and the planted fault ``vmax_without_g`` must fail ``spec:vmax_dc``. The unit test ``shunt_count_matters_only_with_conductance`` holds the effect of the count. The distributed-shunt study (doc/results/distributed_shunt.md, run named there) spreads G' over every segment of the grid's 1000 links with G' > 0. V_max moved by more than 1% at 557 of them and by up to 78%, and the eye moved by more than 20% at 126.
   * - 5
     - Re-timed runs exceed the plan's costs, and the budget rows left almost no time to spare within the 60 minutes of CI, with no row for installing the toolchain.
     - medium
     - Output step T/50, eye sessions cut by the job count (first one session per cross-section, which left one core idle for most of the run), a reduced drivers sample at the slow and fast corners, a toolchain row, and at least 10 minutes to spare on 2 cores.
     - CI timing on 2 cores, given in the closing note of each landing. The ladder and eye benches are timed. The eye bench took 196 s on 2 cores at the CI setting of twice the segments and T/200, with its sessions cut by job count (``taskset -c 0,1 wulex bench eye --jobs 2`` in the run-reuse landing, 373.5 s of session time). The run named in doc/results/eye_sweep.md shared its machine with other runs, so its time is not a budget figure. The drivers bench's CI sample took 604 s on 2 cores (``taskset -c 0,1 wulex bench drivers --corner CORNER --jobs 2``, one corner after another: 347 s at typ, 131 s at slow and 126 s at fast), and build/drivers/CORNER/run_times.csv lists each run's time. With the pull-network sessions of the stacked-resistance landing it took 497 s on 2 cores (``taskset -c 2,3 wulex bench drivers --corner CORNER --jobs 2`` from an empty build folder: 295 s at typ, 93 s at slow and 109 s at fast), while a CI run held two other cores of the same machine. The paths bench, which times every link with both libraries, took 116 s on 2 cores for its three corners (``taskset -c 0,1 wulex bench paths --corner CORNER --jobs 2`` from an empty build folder in the landing of the design bench: 41 s at typ, 45 s at slow and 31 s at fast). In the same runs the design bench took 153 s (32 s at typ, 42 s at slow and 78 s at fast, where its step was halved once more) and the mapping bench 2 s. With the ripple-carry adder, the stage measurements and the side-input swings it took 374 s in the signoff part of a CI run on 2 cores of the change that added the SAT sensitisation, before its print lines were split (112 s at typ, 168 s at slow and 94 s at fast, from the times that the bench printed for each design), and that whole CI run took 2300 s.
   * - 6
     - sg13g2_nand2_1 driving 4 mm of 2 um TopMetal2 exceeds its max_capacitance, and OpenSTA extrapolates 21.5% high without a warning.
     - high
     - Each cell gets only lengths that it can legally drive at every corner, and the paths bench fails on any max_capacitance or max_transition violation.
     - The paths bench prints ``electrical_violations``, held to 0 by its spec row at typ, slow and fast, and fails after printing when OpenSTA reports one. ``timing_set_is_legal_at_every_corner`` in tests/link_paths.rs checks every link of tests/cases/timing_set.toml at every corner. In the run named in doc/results/link_timing.md no path reported a violation, and every path is within 4.7% of ngspice. sg13g2_nand2_1 drives at most 3 mm there.
   * - 7
     - A sample of every tenth configuration reaches only two (length, rate) pairs and misses the long, fast links where the errors are. A jitter 12 times too large moves the time opening by only 15%.
     - medium
     - A stratified CI sample over every cross-section, length and rate, plus the region set. Medians within the ISI branch and each region, and the jitter error in picoseconds, are recorded figures.
     - The eye bench's CI sample takes two (G', R_t) pairs for every cross-section, length and rate, plus the region set (unit test ``stratified_sample_reaches_every_length_and_rate``). Its recorded spec rows hold the branch and region medians and the median jitter error in picoseconds, and doc/results/eye_sweep.md gives them for the run named there.
   * - 8
     - On 20 mm of 2 um TopMetal2 at 20 Gb/s, the runs of PRBS7 are too short for the line to settle, so ngspice reads the eye too open against eq. 1.
     - medium
     - The stimulus adds isolated bits after 40-bit runs, longer than three times 2 t_tof + R'C'l^2/2 for every configuration.
     - The unit test ``pattern_layout`` holds the pattern, and ``isolation_runs_outlast_the_settling_time`` in tests/eye_bench.rs checks the 40-bit runs against every configuration of the grid and of the region-set candidates. ``height_matches_the_isolated_pulses`` holds the measured height of 20 mm of TopMetal1 at 20 Gb/s to its isolated-pulse samples. The eye bench runs the 20 mm configurations of the sample (doc/results/eye_sweep.md).
   * - 9
     - A link with V_max below 1% of the swing agrees with ngspice, yet an eye below 1% of the swing counted as closed in ngspice only, so the link was listed with an infinite error.
     - medium
     - An eye is closed below 1% of its own V_max in height or 1% of T in time, by the same rule for the model and ngspice.
     - Unit tests ``closure_rule_just_past_its_limits`` and ``closure_follows_own_settled_level`` in src/eye.rs. The eye bench applies the same rule to each ngspice eye with the run's own V_max, and the unit test ``one_sided_closure_is_an_infinite_error`` in src/bench/eye.rs holds the error of a one-sided closure.
   * - S1
     - The driver accuracy rows cannot fail if a cell that misses is dropped from them, because the rows then judge only the cells that pass.
     - high
     - The drivers bench may leave out only the cells named in the committed pending list. Any other cell that misses or prints no figure fails the row.
     - The drivers bench reads signoff/pending and leaves a cell out of a row only under ``cell:CELL/CORNER/ROW`` with its measured error in percent. Unit tests in src/bench/drivers.rs: ``listed_cell_is_left_out_and_reported``, ``listed_cell_that_passes_fails_the_bench``, ``cell_just_past_the_bound_fails_its_row``, ``worst_error_in_either_order`` and ``bad_cell_rows_fail``. ``cells_left_out_of_a_row_stand`` in src/pending.rs holds the guard, which refuses a cell row without a percent figure.
   * - S2
     - The form R(Z0) = k - (1 - e) Z0 with e fitted on sg13g2_inv_1 does not carry over to the other named cells, for example sg13g2_mux2_1, whose output stage is driven by an internal edge.
     - high
     - Replaced by R1. The fix first planned here fitted one factor per cell on its launched step at Z0 = 25 ohm, which R1 shows would let a wrong fit pass.
     - See R1. In the study named in doc/results/drivers.md sg13g2_mux2_1 reads 13% to 16% low at every corner and stands in signoff/pending by name.
   * - R1
     - A factor fitted for each cell and edge on its own launched step at 25 ohm turns the prediction into R(25) - (1 - e)(Z0 - 25), so k, g and tau cancel. A factor of 2 in tau passes, and a prediction with no Z0 term is within 1.9% for the X1 cells.
     - high
     - The prediction is R(Z0) = k - (1 - e) Z0 with k from the fit, and only 1 - e is taken from launched steps, those of sg13g2_inv_1 at 25 and 150 ohm. Every other cell and Z0 is judged, and sg13g2_inv_1 at 50, 75 and 100 ohm.
     - The planted fault ``k_doubled`` (tests/faults/k_doubled.patch) must fail ``spec:resistance_worst``. ``launched_step_matches_a_resistor_at_dc`` in tests/drivers_bench.rs holds the launched step of sg13g2_nor3_1 into 50 ohm to an operating point into 50 ohm within 2%, and checks that its rising output is the weaker edge.
   * - R2
     - sg13g2_nor3_1 on 2 mm of 2 um TopMetal2 at the slow corner reads a 3.50 ns transition against its max_transition of 2.51 ns, so the paths row fails on every run.
     - high
     - Lengths are chosen against max_capacitance and max_transition at every corner, the slow corner setting the limit.
     - tests/cases/timing_set.toml gives sg13g2_nor3_1 0.5, 1 and 1.25 mm. ``timing_set_is_legal_at_every_corner`` in tests/link_paths.rs times every link at every corner through OpenSTA with no violation, and finds a violation at one corner or more for each X1 cell 0.25 mm beyond its longest length (1.5 mm for sg13g2_nor3_1). The paths bench ran the set at the three corners with no violation (doc/results/link_timing.md, run named there).
   * - R3
     - Rings with h - 1 separate dummies cost 28 to 32 minutes on 2 cores for the CI sample, twice the drivers row.
     - high
     - One dummy instance with m = h - 1, periods and step chosen by a convergence run, and the bench timed on 2 cores before it lands.
     - ``one_dummy_loads_as_separate_copies`` in tests/drivers_bench.rs (sg13g2_nand2_1 at h = 4, where both delays agreed to the seven digits printed) and ``ring_settings_converge`` (half the step and twice the periods move the sg13g2_inv_1 ring at h = 3 by 0.014%). The drivers bench's CI sample took 604 s on 2 cores for the three corners (finding 5).
   * - R4
     - The lock was to hold the landed spec rows while rows are added with their bench, so a new row either edits the lock or stays unlocked.
     - medium
     - A new row lands in signoff/wulex.toml with its bench, the shared lock takes it over at the next review, and the next change copies the lock and drops the row.
     - ``signoff run`` compares the project's copy of signoff/wulex.limits.toml with the lock on every CI run. The eye, drivers and paths rows landed in signoff/wulex.toml, and the run-reuse landing copied the lock that took them over and dropped them from signoff/wulex.toml.
   * - E1
     - Convergence shown only at G' >= 3 S/m, where the eye is 99% of V_max, says nothing about the links that move. At G' = 0.5 S/m and R_t = 400 ohm on 20 mm of TopMetal1 at 20 Gb/s, T/50 to T/200 moves the opening from 0.856 to 0.771 of T, while doubling the segments moves it 0.4%, because without a maximum step ngspice steps at the output step.
     - high
     - The transient has a maximum step apart from its output step. The segments are doubled and the step halved together, on every G' and R_t of each cross-section's longest, fastest link.
     - The convergence study (doc/results/eye_convergence.md, run named there) refines each study link and each CI configuration from the segments for t_r/10 at T/100 until its height and opening move by under 1%. 171 of 176 configurations settled, and the 5 that did not are listed there. The unit tests ``series_settles_at_the_known_doubling`` and ``series_that_never_settles_fails`` in src/bench/study.rs hold the rule.
   * - E2
     - A converged reference costs about 24 times the CI run, so the TopMetal1 session alone would take about 32 minutes, and the session split by cross-section idles one core for half the run.
     - high
     - The converged reference is a study. The CI reference's error against it is measured at every CI configuration and held within 2%, a tenth of the 20% gate. CI sessions are cut by job count.
     - The CI reference runs twice the segments for t_r/10 at T/200. The eye bench reads tests/cases/eye_reference.csv and prints ``reference_error_max_pct``, judged by the spec row ``reference_error_max`` over the configurations that the open-item list does not name. In the convergence study 9 of 119 settled CI configurations were past 2% (2.0% to 3.4% in height) and one did not settle, and these ten stand in signoff/pending by name. Unit tests in src/bench/reference.rs hold the check just past 2%, in both orders and with missing or garbled input. ``sessions_follow_the_job_count`` in src/bench/eye.rs holds the session plan.
   * - E3
     - The default link's best eye area is in the grid corner at G' = 0 and the largest R_t, so two of four neighbours do not exist and no trade-off is tested.
     - medium
     - Edge and corner optima are reported as such and only in-grid neighbours are simulated. The trade-off is checked on 20 mm of 1.64 um TopMetal1 at 10 and 20 Gb/s.
     - Unit tests of src/optimum.rs (peaks in both orders, edge and corner, empty and one-point grids), and the optimum study (doc/results/optimum.md, run named there). The lumped form's eye-area optima lie on the R_t = 400 ohm edge and are reported as such. In all eight checks ngspice put the best point one step of G' below the model's optimum.
   * - E4
     - Eye area per static current with V_max/R_t ignores the current of the shunts. On the default link the source draws 6.04 mA per volt at G' = 1 S/m against V_max/R_t of 3.45 mA, and the figure reads almost the same for every G'.
     - medium
     - The static current is the source's DC current from the ladder solution.
     - Unit tests of ``source_current`` in src/ladder.rs at G' = 0 and at the hand-worked point, and the optimum study, which compares it with the source current of ngspice's ``op`` at every simulated point (within 2.1e-10%).
   * - E5
     - A 5% check of the lumped V_r against "the first arrival" has no read time. At t_tof + t_r the lumped V_r is 4.6% to 6.5% above ngspice on five G' = 3 S/m links, and a later read moves the level by 4%.
     - low
     - The read is the far-end voltage at t_tof + t_r of one edge with the link's t_r, from a converged run, on a named link, within 15%.
     - ``lumped_rise_voltage_against_the_first_level`` in tests/lumped_rise.rs (20 mm of 1.64 um TopMetal1, G' = 3 S/m, R_t = 200 ohm, t_r = 20 ps), which also fails the published form, and the planted fault ``lumped_shunts_spread``.
   * - L1
     - The reuse key hashed the rendered deck, which names ``$SIGNOFF_HEADER`` by its path. A planted fault's copy gets the same header at another path, so no key matches there and k_doubled still repeats the whole drivers bench.
     - high
     - The key replaces each included path by the hash of the file's contents, recursively, and adds the kit's .spiceinit, the OSDI files that it loads and the ngspice version.
     - Tests in tests/spice_runner.rs: one header at two paths gives one key, a changed header or a changed line of a copied model file gives another, and two ngspice versions are kept apart in either order. In the clean-clone CI run of the run-reuse landing on 2 cores, k_doubled reused all 154 drivers runs at the three corners and failed ``resistance_worst`` at 115.9% to 137.5%, and the faults group took 150 s.
   * - L2
     - ``signoff`` compares ``[[rebuilt]]`` views at the start of its run, so a library that a bench writes is missing on a clean clone and stale in a working copy.
     - high
     - .ci/run rebuilds the typ library after the build and before ``signoff run``, and no bench rebuilds it.
     - .ci/run runs ``wulex liberty --corner typ --out build/liberty`` as its own part after the build and before ``signoff run``, so a clean clone has the file when ``signoff`` starts. In ``signoff run signoff/wulex.toml --only logic,liberty,arcs,reference,rebuilt`` on the committed libraries, the ``rebuilt`` check found 0 entries of build/liberty/wulex_typ.lib that differ from lib/wulex_typ.lib.
   * - L3
     - The seven driver cells alone cannot be mapped, because ABC finds no buffer gate, and with a buffer ABC picks only three of them.
     - high
     - sg13g2_buf_1 joins the library and the lock's ``[library]``, and the cells that ABC never picks are instantiated by name in the mapped design.
     - sg13g2_buf_1 is in the lock's ``[library]`` and in the three committed libraries, which ``signoff`` judges. The mapping bench maps tests/cases/mapping_design.v to each committed library with all eight cells in the mapped netlist, and its spec rows ``mapped_cell_kinds_CORNER`` ask for at least 8. ``library_without_the_buffer_fails`` in tests/mapping.rs maps to a copy of the typ library without sg13g2_buf_1 and gets an error that names the missing buffer, both for the committed design and for one whose buffer is a plain assignment, where Yosys stops with "ABC failed with status B". The design bench holds the other inputs of each path of the mapped design at levels under which every cell on the path sees one of its Boolean-difference states, found by ``stimuli`` in src/mapping/sensitise.rs (tests ``states_follow_the_boolean_difference``, ``a_state_that_blocks_the_path_fails`` and, in tests/design_paths.rs, ``levels_that_block_the_path_fail``). Finding L7 replaced its search over input levels by SAT queries.
   * - L4
     - Every cell on the X1 load index gets a max_capacitance of 0.3 pF, while inv_8 drives 4 mm and 8 mm links in the timing set, so the paths timed with Wulex's library would fail ``electrical_violations``.
     - high
     - Each cell's load index is the X1 index scaled by k of inv_1 over the cell's k, and the legality test runs against Wulex's libraries too. Scaled alone, the index of the weaker X1 cells ends below 0.3 pF (nand2_1 at 0.23 pF, a21oi_1 and xnor2_1 at 0.18 pF) and nand2_1 on 3 mm, a21oi_1 on 2 mm and xnor2_1 on 2 mm exceed it, so the scale never falls below 1.
     - The test ``inv_8_load_index_covers_its_longest_link`` in tests/link_paths.rs holds inv_8's largest load index (2.39 pF at each corner) above its 8 mm link (0.73 pF), and ``timing_set_is_legal_with_wulex_libraries`` times all 21 links at each corner with the committed libraries through OpenSTA with no violation or warning. The paths bench times every link with Wulex's library of the corner as well, and in the run named in doc/results/link_timing.md it printed ``own_electrical_violations = 0`` at typ, slow and fast.
   * - L5
     - A load-line resistance read from the cell's own DC current at the rail is the launched step itself, so it holds no fitted number and cannot fail.
     - high
     - DC runs are diagnostics only. A gated model takes its cell-specific numbers only from the logical-effort fit, inv_1 and the cell's topology, and k_doubled must fail its row.
     - Drivers bench: each cell's DC sweeps are reported and enter no prediction. The stacked model s k - (1 - e) Z0 takes s from stacks of sg13g2_inv_1's transistors with the cell's series counts and switching positions, and is judged by stack_resistance_worst_error_pct at every corner. The planted fault k_doubled_stacked fails that row. sg13g2_nor3_1 and sg13g2_mux2_1 miss it and stand in signoff/pending by name.
   * - L6
     - A mapping bench that runs at every corner never reads the corner header at slow and fast and prints the same counts at each, which ``signoff`` rejects.
     - medium
     - The mapping bench is ``no_corners`` with a reason and loops over the three committed libraries itself.
     - The mapping bench is ``no_corners`` in signoff/wulex.toml and names each count after its library's corner (``unmapped_cells_slow``). Its twelve spec rows are judged at typ only, with a reason, and ``signoff sim signoff/wulex.toml mapping`` printed all twelve met.

   * - L7
     - The design bench timed only OpenSTA's worst path of each input and output pair and searched every level of the other inputs. It stopped on a ripple-carry adder, whose worst path from a[3] to cout is false because a[3] also reaches a side pin of that path, and it refused designs of more than 16 inputs. Its report named the project's design whatever ``--design`` gave, it had no ``--top``, and the mapping bench failed every design that left a library cell unused.
     - high
     - OpenSTA lists up to 20 paths of each pair. SAT queries (the splr solver) over two copies of the netlist find levels that sensitise each path statically or prove that none exist, the latest sensitisable path is timed, and each later one skipped is named as a false path. ``--top`` names the module, the report names the file and module, and only the project's own design must use every library cell. CI's design bench times a 4-bit ripple-carry adder beside the mapping design.
     - Unit tests ``contradicting_side_conditions_are_proved_false``, ``side_inputs_get_both_levels``, ``broken_paths_and_netlists_fail`` and ``stimuli_have_no_cap_on_inputs`` in src/mapping/sensitise.rs, ``false_worst_path_gives_way_to_the_next``, ``pair_without_a_sensitised_path_is_kept_with_its_false_paths`` and ``latest_sensitised_path_is_timed_in_either_order`` in src/bench/design.rs, ``design_bench_refuses_a_missing_library_design_or_top`` in tests/cli.rs, ``design_with_unused_cells_passes`` and ``syntax_error_names_its_file_and_line`` in tests/mapping.rs. The spec row ``design_paths_judged_own`` asks for all 218 path edges of the three project designs at every corner, and ``design_false_paths`` records the false paths. ``cargo bench --bench sensitise`` mapped, listed and sensitised the 16-bit adder (33 inputs, 109 cells, 321 pairs) in 10.2 s on one core.
   * - L8
     - A side input that is held logically can still glitch where two switching signals reconverge in its fan-in cone. On a 4-bit comparator that is not in the project, ngspice then read a stage at -15.8 ps and the path 72% away from OpenSTA, because the glitch and not the path switched the output.
     - high
     - The first SAT query of each path asks that no cell in the side cones hold its output while two of its inputs switch, and only where that fails does a second query drop the condition. ngspice records every side input's swing from its held level, and a path edge whose side input swings past mid-rail is named in the report and not judged. Every net along a path must also cross mid-rail exactly once after each edge.
     - Unit tests ``levels_keep_the_side_cones_free_of_reconvergence_where_they_can`` in src/mapping/sensitise.rs, ``net_that_crosses_more_than_once_fails``, ``output_that_never_settles_fails`` and ``listed_path_is_left_out_until_it_passes`` in src/bench/design.rs. The printed figures ``glitched_path_edges`` and ``side_swing_worst_pct`` give the count and the largest swing of the judged edges. On the comparator 8 of 32 path edges still glitched, because no levels keep their cones free of reconvergence, and the other 24 were within 6.5% at typ.
   * - L9
     - ngspice writes notes such as "Starting dynamic gmin stepping" to stderr, and with stdout block-buffered into the same log a note landed inside a printed value, so a design run failed with values "not printed".
     - medium
     - The runner starts ngspice under ``stdbuf -oL``, so every printed line reaches the log whole.
     - Unit test ``programs_are_found_on_the_path_or_by_their_own_path`` in src/spice/runner.rs and ``missing_program_fails`` in tests/spice_runner.rs. The adder's session at typ, which had failed with three values cut, passed in the run named in doc/results/design_paths.md.
   * - L10
     - Pin capacitance as charge over the whole swing read short pin-loaded paths up to 15.6% slow.
     - high
     - The half swing up to mid-rail counts twice.
     - Design bench, tests/cases/pin_loaded_paths.v; tests/cell_power.rs.

The parts that are not built yet stand in signoff/pending, which CI prints on every run.
