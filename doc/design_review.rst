Design review
=============

The plan was reviewed before any design work, in two rounds, by readers who had only the
requirements and the plan, and the built Release 2 was reviewed again on a fresh clone. The
table keeps each failing case with its severity, the fix and the test or run that covers it.
The rows headed Release 3 are changes to the plan that runs found while the support cells were
built, not findings of a review. Status per finding is kept in the project's review table
(Review table, sections 1 to 3 and 6).

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - dfxbp_2 CLK to Q rise after a first capture: the measure finds the setup edge
     - high
     - every measure anchored at the event time; state before the event checked
     - engine::every_measure_is_anchored_at_the_event; tin check in alcurve sim
   * - DR-2
     - alcurve lib dropped arcs before any check had run
     - high
     - alcurve lib writes all but the arcs listed by name in signoff/pending
     - assemble tests
   * - DR-3
     - unseen points equal to the refinement's own midpoints
     - high
     - fixed-seed draw kept 1 % of an axis step from every grid and refine point
     - direct::tests (the draw refuses a point within the margin, and a refine point)
   * - DR-4
     - counter without a clock gate; STA with an ideal clock
     - medium
     - clockgate before dfflibmap; propagated clock and a port slew of 0.05 ns
     - counter::planted_netlists_fail_the_check; sta/counter.sdc read by alcurve sdf (sdf::tests::sdc_gives_slew_and_load) and by alcurve check paths; sdf::a_point_beyond_the_grid_is_extrapolated_and_named; alcurve check sta; the ngspice deck of alcurve check paths (paths::the_deck_loads_each_port_with_the_sdc_load)
   * - DR-5
     - derate 0.5 gives ramps and transitions 4 times off
     - high
     - ramp = index x derate / (upper - lower); transition = trip time / derate
     - liberty::header::tests::derate_half_ramp
   * - DR-6
     - a failed run at the largest point left out silently
     - high
     - alcurve sim fails naming cell, arc, edge, slew and load
     - measure tests
   * - DR-7
     - internal energy 0.01 C VDD squared low at large loads
     - medium
     - subtract C times the output voltage at the window's end
     - power::tests; measure::tests (window rule); alcurve check energy (a window three times as long, 2 fJ)
   * - DR-8
     - planted faults caught only at a favourable point
     - medium
     - shift and clean residual recorded at signoff's points for each fault
     - Review table, section 4
   * - DR-9
     - refinement left intervals above the bound
     - medium
     - split at half the bound; exit non-zero at the budget
     - refine::tests (a split at 0.6 of the bound and none at 0.4; the budget names the interval)
   * - DR-10
     - levels typed for 1.8 V
     - medium
     - levels computed from the corner's VDD
     - engine::levels_scale_with_the_corner_voltage
   * - DR-11
     - refinement multiplied every later step
     - medium
     - a point budget for the whole library
     - refine::tests (worst interval first; the budget reached; runs kept in build/tt/refine)
   * - DR-12
     - playback cost five times the budget
     - medium
     - ECSM and playback for the 17 sequential edges only
     - alcurve check playback (861 points in 625 s on two cores); playback::tests
   * - DR-13
     - one TMAX for the whole transient
     - medium
     - TMAX and stop time per point; second run at half TMAX
     - step::tests; alcurve check tmax on dfrtp_4 (the cap went from 20 ps to 10 ps when the first proof run failed)
   * - DR-14
     - fault runs repeated the direct simulations
     - low
     - direct runs once, keyed by netlist, deck and grid
     - direct::tests::the_key_follows_every_part; the reversed_ladder fault rebuilds with alcurve lib only
   * - DR-15
     - fault copies recompiled cold and copied gigabytes of waveforms
     - medium
     - monotonicity measured in the control block; four plot points an arc
     - the load_index_x1000 fault run
   * - Second review, case 1
     - dfxbp_2 capture energy written in both the Q and the Q_N groups, so a power tool counts it twice
     - medium
     - divide a capture's internal energy between Q and Q_N; hold their sum against one capture's supply energy
     - written_library::dfxbp2_capture_is_shared_by_q_and_q_n; alcurve check energy
   * - Second review, case 2
     - the reversed-ladder fault fails alcurve lib, so check ecsm never sees a faulty library
     - medium
     - order check of written waveforms in an alcurve check step that CI always runs; alcurve lib checks no order
     - ecsm::tests::a_reversed_waveform_is_not_monotone; the check-ecsm step of make check
   * - DR-16
     - the counter's D1 glitches at count 1 to 2, and STA's worst arrival takes the glitch's tail
     - high
     - ask OpenSTA for the launching edge of each settled D edge; glitches listed apart
     - alcurve check paths (step check-paths of make check); paths::tests::settled_edges_and_glitches_are_told_apart, the_last_source_edge_that_moves_the_endpoint_launches_it
   * - DR-17
     - an output fall of a single-stage cell at the fastest slew draws negative energy, which the plan refused
     - high
     - negative entries written as they are; only a failed window or measure is refused
     - power::tests::negative_energy_is_kept; written_library::negative_energy_is_written_as_it_is (inv_1 with the support cells)
   * - DR-18
     - Icarus stops annotating at a COND it cannot parse
     - high
     - COND for OpenSTA only; Icarus reads a copy without COND
     - sdf::copy_without_cond_carries_the_slower_state_on_each_edge; icarus::tests; counter_sdf::icarus_refuses_a_copy_with_cond; alcurve check icarus (1 ps, and the 10 ps shift)
   * - DR-19
     - a CLK rise that moves nothing becomes CLK's group, and a power tool adds it to every capture again
     - medium
     - each output group holds the event less its related input's no-output group at the same slew
     - energy::tests; alcurve check energy (input group plus output groups against one simulated event)
   * - DR-20
     - the SDF slew read as the worst over all arcs, or as the launching arc's
     - medium
     - per pin and edge, the greatest transition over the combinational and clock arcs into it
     - sdf::flop_output_slew_leaves_the_clear_arc_out; sdf::gate_output_slew_is_the_greatest_over_its_inputs; alcurve check sta (report_dcalc within 1 %)
   * - Release 2 review, item 1
     - a new user's PATH puts Debian's externally managed python3 first, so pip refuses matplotlib and make check never starts
     - high
     - matplotlib in a virtual environment of the clone, which every plot step runs
     - .ci/run on fresh clones with PATH=/usr/local/bin:/usr/bin:/bin and with the usual PATH (CI budget, section 1)
   * - Release 2 review, item 2
     - one side state chosen for a whole edge from its four corners: dfrtp_4 RESET_B to Q written 0.8 % fast at fast slews
     - medium
     - every side state at every point; each point takes all its figures from the state whose output crosses the output threshold last
     - states::tests; engine::clear_arc_deck_events_and_side_states; written_library::dfrtp4_clear_arc_as_written
   * - Release 2 review, item 3
     - dlclkp_1 GATE capacitance taken with CLK low only
     - low
     - every input with each other clock at each level in each listed state; the state of largest mean written whole
     - cells::tests (clock levels, skips); tables::tests::largest_mean_state_is_written_whole
   * - Release 2 review, item 4
     - refine imported raw results made by an older netlist or deck
     - medium
     - raw results keyed by a hash of netlist, deck and grids; refine imports only today's key
     - refine::tests::raw_results_under_another_key_are_not_imported
   * - Release 2 review, item 5
     - 22 source files in one folder, with an import circle between the log reader and the side states
     - low
     - folders by stage; raw result types in a module of their own
     - the use lines of src/ (no stage folder imports a later one)
   * - Release 3 change 1
     - support cells on the kit's 7x7 grids: signoff's between-point check gives nand2_1 A to Y fall 72.9 ps against 77.43 ps in ngspice (5.8 %) at 466.5 ps and 2.392 fF
     - medium
     - the support cells refined apart from the central cells, on their delay and transition, with a budget of their own of 64 points a table; the plan's 49 a table for them is replaced
     - signoff arcs on the four cells (between points); refine::tests::nldm_figures_by_hand; the sim step's time in the CI budget
   * - Release 3 change 2
     - xor2_1 A fall with B low at 10 ps into 0.5 fF: X dips to 1.674 V, rises to 1.973 V and then falls, so the 95 % ladder level is crossed twice and the run is refused as a glitch
     - medium
     - an NLDM-only cell measures the header's thresholds alone, which are each crossed once; the glitch measure stays on them
     - refine::tests::nldm_figures_by_hand (the thresholds of an NLDM-only cell); the sim step of make check on xor2_1
   * - Release 3 change 3
     - nand2_1 A taken with B low, where Y holds: 1.443 fF, against 2.056 fF with B high, where Y switches and its gate-drain charge adds in
     - medium
     - the inputs of a gate also taken in the states that let them switch the output, the output unloaded and left to follow; the largest mean written
     - cells::tests::follow_states_run_after_the_held_ones; engine::a_follow_state_echoes_no_output_to_hold; signoff arcs capacitance items of nand2_1 and nor2_1
   * - Release 3 repair 1
     - the transition is the difference of two crossings over the derate, so the ECSM bound on each crossing does not bound it: dfrtp_4 RESET_B to Q fall at slew 0.1083 ns and 22.1 fF is written 71.68 ps against 74.24 ps in the direct run (0.69 of the bound), and was held to the bound only at signoff's one point between grid points an arc
     - medium
     - the unseen-point check holds cell_rise, cell_fall, rise_transition and fall_transition of every ECSM edge to the bound; refine judges the transition at each test point as it judges a crossing
     - nldm::tests (2.01 and 1.99 ps on 30 ps, 5.01 and 4.99 % of 100 ps, a direct point and a derate of 0.5 by hand, a folded point, missing and garbled inputs); refine::tests::a_transition_over_half_the_bound_splits_though_every_crossing_is_inside; the check-ecsm step
   * - Release 3 change 4
     - dfrtp_4 clear into 1.6 fF: CLK high is the slowest state up to about 0.47 ns of slew and D low beyond, with 432.1 against 430.8 ps of delay but 32.2 against 42.7 ps of transition at 0.4665 ns, so the transition of the slowest state jumps by a third and refine cannot close the interval (6.03 of the bound, split again each round)
     - medium
     - each point keeps the delay, waveform and energy of its slowest state and writes the widest transition over the states; raw, direct and refine keys name the fold rule
     - states::tests::each_point_takes_its_delay_from_the_slowest_state_and_its_transition_from_the_widest (both orders), a_fall_takes_the_widest_trip_read_downward, a_garbled_transition_of_any_state_fails; tables::tests::a_folded_point_writes_the_widest_transition; written_library::dfrtp4_clear_arc_as_written
   * - Release 3 repair 2
     - the energy window closed where the outputs entered their 1 % bands while the cell still drew current from VPWR: dfrtp_4 CLK to Q fall at slew 0.1225 ns and 5.17 fF was written 16.66 fJ against 25.19 fJ with the event run until the cell is quiet, and edfxtp_1's Q rise plus fall and two CLK rises at 10 ps and 0.5 fF gave 30.16 fJ against 41.33 fJ of two captures; the long-window check ran at the largest load only, where the output's own transition outlasts the cell's activity
     - high
     - the window closes when the VPWR current stays within 0.2 uA of the leakage of the state the event ends in, to the run's end, as well as when the outputs are in their bands; the run's latest end grows per point (two output time constants) and per cell (quiet_ns); a run not quiet by then fails by name; the input events hold the same rule; check energy also runs the smallest load at the fastest slew
     - engine::energy_window_waits_for_a_supply_tail, a_cell_not_quiet_by_the_stop_time_fails_by_name; measure::tests::supply_busy_past_the_latest_end_fails_naming_the_point, input_window_busy_into_its_rest_stretch_fails, missing_or_failed_quiet_measures_fail; power::tests::rest_current_just_past_half_the_margin_fails_either_way, input_group_refuses_a_window_closed_on_a_busy_cell; energy::edfxtp_1_two_captures_against_the_written_groups; energy::tests::check_points_take_both_ends_of_the_load_axis; the check-energy and signoff steps
   * - Release 3 repair 3
     - CI of commit 37db568 took 2761 s on the review's machine, past the aim of 45 minutes; every point ran at the step rule of the unseen-point bound, playback too, whose bound is twice as wide; the sessions started by points alone, so the dearest flops started last; the plots drew three figures an edge; each fault copy rebuilt the crate at opt-level 3
     - medium
     - playback at twice the step rule below the 10 ps cap, proved at half of it; the half-TMAX proof over every arc class at half of its allowance; sessions by points times devices; single-core checks and the plot scripts side by side; the plot sample alone; one integration-test binary built in the build step; release at opt-level 1; the tests and the fault copies at a profile of opt-level 0. Shorter init phases, the KLU solver and a playback transient of its own were tried and not kept. CI took 0.876 of its time before the repair (runs Z and Z'), and 0.947 with the fault profile (runs B1 and A1), short of two thirds
     - step::tests; engine::a_wider_proof_doubles_the_rule_under_the_same_cap; ngspice::tests; runs Z, Z', B1 and A1 of the CI budget
   * - Release 4
     - the formats stood on the kit's SPICE netlists, with no diffusion areas and no wiring capacitance, 13.3 % from the kit's tables at the median; Magic's extract all writes beside the kit's layout, and its capacitor order changes from run to run
     - high
     - alcurve extract under the kit's rc file with the extract path under build/, capacitors in a canonical order, netlists refused on ports, device count or no capacitor; one netlist setting read by every deck and given to signoff as [library] extracted; every grid refined again; quiet_ns raised for five cells; the doubled-length fault names its pfet by connection
     - extract::tests and the extract module of the suite; project::tests; extracted::dfxbp_2_on_each_netlist_against_an_independent_deck; run C1 of the CI budget, SIGNOFF PASS with the kit median at 6.644 %
   * - Release 3 repair 4
     - a new user's trial found no max_transition or max_capacitance for OpenSTA to check, a flop model left at x by a clear low from time zero, every cell simulated again by a second make, a committed datasheet rewritten by make, PDK_ROOT required against the README, check sta bound to the counter's top, Liberty faults reported at the wrong line, and a circle in the simulation stage
     - medium
     - pin limits from the tables' grids and the outputs' slowest transitions; latches and controlled flops evaluated at time zero; stored results reused by key with --force; the datasheet under build/ and make datasheet-doc; the default kit location; check sta --top and --sdc; the parser's own line of each value; leakage's deck and reading split as the other runs, the arc classes and header types moved down to data/
     - library::limits::tests; limits, time_zero, reuse, pdk_root and sta_top modules of the suite; parse::tests; farm-studio look
   * - Documents
     - README section 5 let the written pin capacitance read as the worst state, and left unsaid that a folded energy follows whichever tied state is slowest
     - low
     - the README says both; dlclkp_1's datasheet section says the second
     - datasheet::tests::a_cell_note_stands_under_its_own_table
