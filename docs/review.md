# Review table

Each finding of the design review (Alcurve design review, round 1) and of the second review of
the plan is listed below with the test or run that covers it and its status. A finding whose
part is not built yet names the part that will carry it; its row stands in `signoff/pending`.
Section 6 lists changes to the plan that runs of Release 3 found, section 7 the repair that
holds the NLDM tables to the bound at the unseen points, and section 8 the repair that closes
every energy window on a quiet cell, with the counter's power check. Section 9 lists the repair
of CI time, section 10 Release 4, which moves every cell onto its extracted netlist, and
section 11 the repairs of Release 3 that its use as a new user found.

## 1. Findings of round 1

The table gives, for each finding, the test or run that covers it.

| finding | test or run | status |
|---|---|---|
| DR-1 measures timed from the setup edge | `engine::every_measure_is_anchored_at_the_event` (every `when` measure has `td=$&tpre`, every min/max starts at its crossing); `alcurve sim` refuses a point whose input threshold crossing is more than 0.1 ps from the ramp's own (`measure::tests::tin_off_the_ramp_fails`; rise and fall events run in `engine::ideal_cell_tables_match_the_closed_form`); `qpre` within 1 % of VDD (`measure::tests::state_before_event_within_one_percent`) | built |
| DR-2 the library decided misses it could not see | `alcurve lib` writes every edge except those listed by name; `assemble::tests::a_listed_edge_is_left_out`, `an_edge_neither_written_nor_listed_fails`, `a_listed_edge_that_is_written_fails`, `a_cell_with_every_edge_listed_fails`, `a_row_naming_no_arc_fails` | built |
| DR-3 unseen points were the refinement's own points | `alcurve direct` draws 24 points an arc with a fixed seed (6 off the grid in slew only, 6 in load only, 8 in both, 2 in the last slew interval, 2 in the last load interval), each off-grid coordinate at least 1 % of its interval from every grid and refine value of its axis, and checks every point before the deck is written: `direct::tests::a_point_within_the_margin_of_a_grid_value_is_refused`, `a_refine_point_is_refused`, `grid_points_and_outside_points_are_refused`, `the_draw_covers_every_kind_and_both_last_intervals`, `the_draw_keeps_clear_of_refine_points`. The runs also keep clear of the 84 refine points an arc that the cell files list | built |
| DR-4 no clock gate in the counter, ideal clock in STA | the counter is mapped with `synth`, `clockgate`, `dfflibmap` and `abc` and must hold exactly one dlclkp_1 (`counter::planted_netlists_fail_the_check`, cases `no_clock_gate` and `two_clock_gates`); `sta/counter.sdc` propagates the clock through GCLK and gives every input 0.05 ns, and `alcurve sdf` reads the same slew and port load from it (`sdf::tests::sdc_gives_slew_and_load`, `sdc_in_another_form_fails`); the SDF writer extrapolates from the end interval and names each such lookup (`sdf::a_point_beyond_the_grid_is_extrapolated_and_named`, `interp::tests::extended_beyond_each_end_takes_the_end_interval`); `alcurve check sta` compares the SDF with OpenSTA timing the netlist without `read_sdf`. The ngspice deck of `alcurve check paths` takes the same SDC: its input slew on every input port and its load on every output port (`paths::the_deck_loads_each_port_with_the_sdc_load`, `paths::tests::the_clock_is_read_from_the_sdc`) | built |
| DR-5 derate the wrong way round | `liberty::header::tests::derate_half_ramp` (derate 0.5, thresholds 30/70, hand values); `engine::derate_half_header_ramp_in_the_deck`; `engine::ideal_cell_tables_match_the_closed_form` (every rise and fall threshold different, derate 0.6, each NLDM entry of an ideal RC cell against the closed-form ramp response to 0.5 %) | built |
| DR-6 a failed run shipped as a smaller library | `alcurve sim` fails naming cell, arc, edge, slew and load: `measure::tests::one_point_short_fails`, `failed_value_fails_naming_point`, `solver_error_names_the_next_point`, `glitch_just_past_the_limit_fails`, `unsettled_window_fails`, `session_cut_short_fails`; a non-zero exit of ngspice fails the session | built |
| DR-7 internal energy low by 0.01·C·VDD² | the window ends where every switching output has entered 1 % of its rail (or at the ramp's end, if later) and, since the repair of section 8, not before the cell is quiet, and C_load x VDD x v_out there is taken off for each output that rose: `power::tests::rise_less_its_load_by_hand`, `fall_keeps_its_whole_supply_energy`, `two_outputs_one_rising`; the window rule: `measure::tests::window_closing_before_an_output_settles_fails`, `missing_or_garbled_supply_measure_fails`, `garbled_output_levels_fail`; `alcurve check energy` runs both edges of each cell's first arc again at the largest load, at the fastest and slowest slew, with a window three times as long: 28 points, the largest move 0.25 fJ (dfrtp_4 CLK->Q rise, slew 10 ps, 551 fF) against 2 fJ (`alcurve check energy` in run G of the CI budget, commit c87b3d1, 2026-12-20); section 8 adds the smallest load and gives the figures of run U | built |
| DR-8 faults caught only at the right point | `load_index_x1000`, `reversed_ladder`, `swapped_rise_fall`, `doubled_length_dfrtp4` and `swapped_when_xor2_1` recorded below, each with its shift and the clean residual at the same point; every catch lies more than 1 ps beyond the bound. On the extracted netlists the doubled-length patch names its transistor by connection, the first pfet in file order of dfrtp_4's netlist with drain and source on Q and VPWR (X6), written at `l=0.3`, and the patch fails when none is found. `negative_unate_latch_d` is caught by the sense check of signoff liberty, which holds no margin in ps | built |
| DR-9 refinement at its limits | `alcurve refine` splits every interval whose worst test point (its arithmetic midpoint at each grid value of the other axis, every level and edge) exceeds half the ECSM bound, and repeats until none does: `refine::tests::an_interval_over_half_the_bound_is_split_and_one_under_is_not`, `judged_intervals_carry_the_worst_edge_and_level`, `a_three_by_three_grid_has_six_slew_and_six_load_test_points`. On the six central cells the first round split two slew intervals of dlclkp_1 CLK->GCLK (0.76 and 0.58 of the bound) and the second round left no interval above half the bound (worst 0.48, edfxtp_1 CLK->Q slew 0.6507..1.5 ns; `alcurve refine --jobs 4`, 2026-12-19) | built |
| DR-10 levels typed for tt | `engine::levels_scale_with_the_corner_voltage` (a 1.6 V header gives 0.032 V to 1.568 V); every level in the deck is computed from the header's VDD | built |
| DR-11 refinement multiplied every later step | a budget of 64 grid points a table on average over the edges refined, for the whole library, spent worst interval first; at the budget refine writes what it chose and fails naming cell, arc, axis and interval; no point is simulated twice (`build/tt/refine/CELL.json`): `refine::tests::the_worse_interval_is_split_first_in_either_order`, `the_budget_reached_names_the_interval`, `a_garbled_store_fails_and_another_key_starts_afresh`, `missing_or_garbled_cell_files_fail`, `the_rewritten_cell_file_keeps_the_text_above_and_reads_back`. the six central cells use 861 of their 1088 points (same run) | built |
| DR-12 playback undercounted | ECSM is written for the six central cells only, and buf_2 carries NLDM alone (`ecsm = false`). `alcurve check playback` runs one session a cell with the receiver flop held with CLK low, each point's window ending 0.3 ns after the played-back waveform reaches its rail, since the CI-time repair at twice the step rule below its 10 ps cap: 892 points of 17 edges in 597 s on two cores (run Z' of the CI budget, against 1025 s in run Z beside it). Tests: `playback::tests::ten_percent_of_the_transistor_path`, `the_worst_of_an_edge_in_either_order`, `a_missing_or_garbled_playback_result_fails`, `the_step_scale_is_the_ratio_of_the_bounds`, `a_csv_reads_back_its_rows`, `a_garbled_or_empty_csv_fails`, the PWL builder's three tests, and `written_library::playback_path_against_two_written_delays` | built |
| DR-13 the 2 ps step was missing from the budget | TMAX is set per point from the load and the stop time from the slew and the load. `alcurve check tmax` runs the fastest and slowest point of each arc of dfrtp_4, dlxtn_1, dlclkp_1 and xor2_1 (every arc class) again at half TMAX, and every crossing must stay within half of a tenth of the ECSM bound; it plays back the extreme points of their ECSM edges at half the playback step and holds both path delays to half of a tenth of the playback bound (`step::tests::half_of_a_tenth_of_the_bound_is_the_limit`, `the_worst_is_found_in_either_order`, `missing_points_or_levels_fail`, `half_of_a_tenth_of_the_playback_bound_is_the_limit`, `the_worst_playback_row_in_either_order`, `a_playback_row_missing_from_the_run_fails`; `engine::a_wider_proof_doubles_the_rule_under_the_same_cap`). With TMAX capped at 20 ps the first proof failed: CLK->Q fall at slew 1.5 ns and 0.551 pF moved 2.39 ps at 1.764 V, 1.09 of a tenth of the bound, so the cap is 10 ps. The largest shares are 0.318 of the cells' crossings (dlclkp_1 CLK->GCLK fall, fastest point) and 0.111 of the played-back paths (the same edge), `alcurve check tmax` of commit 8d1c040 (2026-12-21) | built |
| DR-14 fault runs repeated the direct simulations | `alcurve direct` runs once after `sim` into `build/tt/direct/CELL.json`, keyed by a hash of the netlist, the deck and the grid, and runs a cell again only when its key changes (`direct::tests::the_key_follows_every_part`); `alcurve check ecsm` only reads the written library and the stored runs, so the reversed-ladder fault rebuilds with `alcurve lib` alone and its check takes under a second | built |
| DR-15 fault copies recompiled cold and copied bulk waveforms | monotonicity is measured in the `.control` block; `wrdata` writes four plot points an arc and edge, named by arc, edge and grid position; the fault build is `cargo build --profile fault --locked --offline` into the copy's relative `target/`, at opt-level 0 (the crate's rebuild 14 s against 53 s at the release profile's opt-level 1 and 81 s at opt-level 3, on two cores; an incremental cache is not reused in signoff's copy, which lies in another folder) | built |

## 2. Cases of the second review

The second review of the plan gave two cases.

| case | test or run | status |
|---|---|---|
| internal power of dfxbp_2 counted twice (Q and Q_N share a capture's energy) | each output's group holds the event less its related input's group, divided among the outputs that switched: `power::tests::two_outputs_one_rising`; `written_library::dfxbp2_capture_is_shared_by_q_and_q_n` (CLK rise plus Q rise plus Q_N fall as written against one capture of the raw record, by hand, within 0.01 fJ, and Q equal to Q_N); `alcurve check energy` holds CLK's group plus the Q and Q_N entries against a second simulation of one capture: 39.438 fJ written against 39.587 fJ at slew 10 ps, 292 fF (`alcurve check energy` in run G of the CI budget, commit c87b3d1, 2026-12-20). signoff judges Q and Q_N of dfxbp_2 within its bound | built |
| the reversed-ladder fault stops the build before its check | `alcurve lib` does not check the order of written waveforms (`alcurve sim` refuses a non-monotone raw waveform); `alcurve check ecsm` reads each written waveform and fails when it is not monotone (`ecsm::tests::a_reversed_waveform_is_not_monotone`), and CI runs it as the step `check-ecsm` | built |

## 3. Findings of round 2

The second round of the design review found five faults between the parts planned after
Release 2. Three lie in parts that later issues build, and their rows stand in `signoff/pending`.

| finding | test or run | status |
|---|---|---|
| DR-16 timed paths compared with a path the counter never drives | `alcurve check paths` (step `check-paths` of `make check`) times each settled edge of every flop data pin and output port in one transistor-level run of the mapped counter, finds its launching flop edge from the written functions, and asks OpenSTA for that path alone, with and without the SDF. Glitches are listed and never judged. Tests: `paths::tests::settled_edges_and_glitches_are_told_apart`, `a_small_dip_is_no_glitch_and_an_unsettled_net_fails`, `the_last_source_edge_that_moves_the_endpoint_launches_it`, `the_later_of_two_source_edges_launches_a_nand_in_either_order`, `ten_percent_of_the_ngspice_arrival_is_the_bound`, `the_worst_path_is_found_in_either_order`, `a_missing_or_garbled_report_fails`, `an_ngspice_failure_fails`; `paths::a_flop_delay_thirty_percent_late_in_the_sdf_fails_its_paths`. In run P of the CI budget it timed 63 settled edges on 16 paths; the worst error was −1.88 % (`_16_/Q` rise to `_19_/D` rise in cycle 7, 641.9 ps against 654.2 ps in ngspice), 12 glitches were listed, and OpenSTA's worst arrival lay up to 31 % over the settled edges (`_17_/D` fall, 576.1 ps against 441.1 ps) | built |
| DR-17 negative fall energies refused | a negative internal energy is written as it is, and only a failed window or measure is refused: `power::tests::negative_energy_is_kept`; `written_library::negative_energy_is_written_as_it_is` (dfrtp_4 RESET_B rise_power at 10 ps, written negative and equal to the mean of its runs); `energy::inv_1_fastest_fall_returns_charge_to_vpwr` (inv_1 Y fall_power from A at 10 ps and 0.5 fF is written negative, −1.896 fJ in the library of `alcurve sim` and `alcurve lib`, 2026-12-20) | built |
| DR-18 Icarus and SDF COND | COND in the `sdf_cond` form for OpenSTA only; Icarus reads `counter_icarus.sdf`, one IOPATH a pin pair at the slower state on each edge (`sdf::copy_without_cond_carries_the_slower_state_on_each_edge`); `alcurve check icarus` fails on any SDF ERROR or WARNING line (`icarus::tests::sdf_complaints_are_found`, `counter_sdf::icarus_fails_on_an_instance_it_cannot_find`) and on a copy with COND (`counter_sdf::icarus_refuses_a_copy_with_cond`), measures the flop that drives q[0] and one xor2_1 against the SDF within 1 ps (`icarus::tests::one_ps_is_the_bound`), and runs again with the flop's IOPATH 10 ps later, which must move its delay by 10 ps (`icarus::tests::the_shifted_run_must_move_the_flop`, `the_shift_lands_on_the_flop_posedge_iopath`). `alcurve check sta` reads the copy too and finds both `when` arcs annotated by each plain IOPATH (`sta::tests::annotation_is_every_arc_the_sdf_names`). The failing case was run again here on the image of `alcurve check icarus` (2026-12-20): annotated with the full SDF, Icarus printed nothing and xor2_1 `_12_` kept its specify `ifnone` figures (B to X 162.0 ps rise and 140.0 ps fall, against 87.9 and 96.1 ps in the SDF); with `COND !B` it printed `SDF ERROR ... Invalid/malformed COND` | built |
| DR-19 input pin energy counted twice | each output group holds the event less its related input's no-output group at the same slew and edge: `power::tests::input_group_is_the_mean_of_its_states` (both orders), `input_group_refuses_unequal_or_missing_runs`; `energy::tests::capture_sums_the_input_and_both_outputs`, `missing_or_garbled_groups_fail`; `alcurve check energy` holds the input's group plus the output groups against one simulated event at 28 points within 2 fJ (dfrtp_4 at 551 fF and 10 ps: CLK rise 6.527 fJ plus Q rise 27.868 fJ against 34.645 fJ; `alcurve check energy` in run G of the CI budget, commit c87b3d1, 2026-12-20) | built |
| DR-20 SDF slew rule not OpenSTA's | per pin and edge, the greatest transition over the combinational and clock arcs into the driver pin, clear and preset arcs left out, on the hand-chosen tables of `tests/cases/sdf/chain.lib`: `sdf::flop_output_slew_leaves_the_clear_arc_out` (dfrtp_4 -> inv_1, where the clear's transition is more than twice CLK's) and `sdf::gate_output_slew_is_the_greatest_over_its_inputs` (nand2_1 -> nor2_1, where the B arc's transition is the greater); OpenSTA's `report_dcalc` on the same two cases gives the same slews and delays. On the counter, nand2_1 `_10_` Y rises with 66.1 ps via A and 72.3 ps via B, and the SDF takes 72.3 ps into nor2_1 `_11_`; `alcurve check sta` finds all 50 IOPATH edges of the counter equal to `report_dcalc` to the printed 1 fs, against its bound of 1 % (run M of the CI budget, commit 45c186c) | built |

## 4. Fault margins

The margin of each planted fault is given below. A fault caught by a signoff check is read at
signoff's own points from `build/signoff/alcurve/report.json`; one caught by an own command is
read from that command's log in the fault's folder under `build/signoff/alcurve/faults/`.

| fault | item that caught it | faulted | clean residual at the same arc | run |
|---|---|---|---|---|
| load_index_x1000 | arcs: dfxbp_2 delay CLK-Q_N fall, slew 282.3 ps | table 468.2 ps at 500 fF, ngspice 1297 ps (−63.9 %, allowed 64.8 ps) | 468.2 ps against 468.3 ps at 0.5 fF | run C1 of the CI budget (commit 1f1c0d9, 2026-12-21) |
| reversed_ladder | `alcurve check ecsm --cell sky130_fd_sc_hd__dfxbp_2`: CLK->Q rise out of tolerance (also not monotone), and so are the other three edges | 3074 ps off at slew 0.01, load 0.2587 pF, 0.036 V (direct 326.8 ps, ECSM 3400.9 ps), 188 times the 16.3 ps bound | worst 7.85 ps against 24.7 ps (0.32 of the bound) on CLK->Q rise | run C1 of the CI budget (commit 1f1c0d9, 2026-12-21) |
| swapped_rise_fall | arcs: dfrtp_4 delay CLK-Q fall, slew 650.7 ps, load 16.6 fF | table 575.6 ps, ngspice 663.3 ps (−13.2 %, allowed 33.2 ps), 54 ps beyond the bound | 663.5 ps against 663.3 ps | run C1 of the CI budget (commit 1f1c0d9, 2026-12-21) |
| doubled_length_dfrtp4 | arcs: dfrtp_4 delay CLK-Q rise, slew 23.05 ps, load 53.35 fF, and the slew item at the same point | delay: table 536.8 ps, ngspice 510.8 ps (+5.1 %, allowed 25.5 ps), 0.5 ps beyond the bound; slew: table 192.5 ps, ngspice 172.8 ps (+11.4 %, allowed 8.64 ps), 11.1 ps beyond it | delay 509.8 ps against 510.2 ps; slew 172.4 ps against 172.8 ps | run C1 of the CI budget (commit 1f1c0d9, 2026-12-21) |
| swapped_when_xor2_1 | arcs: xor2_1 energy X (first named), and 20 delay and slew items of its four when arcs; the delay item on X from A when !B, fall, slew 650.7 ps, load 14.35 fF | energy 18.54 fJ against 29.06 fJ in ngspice (past the factor of 1.35); delay 269.3 ps against 412.6 ps (−34.7 %, allowed 20.6 ps) | energy 29.32 fJ against 29.06 fJ | run C1 of the CI budget (commit 1f1c0d9, 2026-12-21) |
| negative_unate_latch_d | liberty: dlxtn_1 senses, "2 arcs go against the function: D-Q is combinational negative_unate, and by the function Q rises as D rises", and the same for the fall | timing_sense negative_unate on D->Q | the clean library's dlxtn_1 senses item passes | run C1 of the CI budget (commit 1f1c0d9, 2026-12-21) |

## 5. Repairs from the review of Release 2

The review of the built Release 2 found five defects. Each repair is listed below with its test
or run. The runs are the fresh-clone `.ci/run` of commit 027c6bd on two cores with an empty HOME,
once with `PATH=/usr/local/bin:/usr/bin:/bin` and once with the usual PATH (both green,
2026-12-20), and the figures are those of Release 2 repairs at tt (`reports/release2-repairs-tt.md`).

| repair | test or run | status |
|---|---|---|
| matplotlib in a virtual environment of the clone (`.venv`), made by `scripts/setup.sh`; every plot step runs its interpreter | the two runs above; the plots and plot-histo steps passed in both | built |
| every side state at every point, each point's delay, waveform and energy from the state whose output crosses the output threshold last (its transition is the widest over the states since the change in section 7); direct, refine and the half-TMAX proof fold the states at their points in the same way; playback runs the state chosen at its grid point | `states::tests::the_slowest_state_is_chosen_at_each_point_in_either_order` (two states that cross inside the grid, both orders), `each_point_takes_its_delay_from_the_slowest_state_and_its_transition_from_the_widest`, `states_run_at_other_points_fail`, `missing_or_garbled_delays_fail`; `engine::clear_arc_deck_events_and_side_states`; `written_library::dfrtp4_clear_arc_as_written` (two corners, each against the waveform of its chosen state, no state slower). signoff arcs: dfrtp_4 RESET_B-Q fall 263.1 ps against 260.7 to 262.0 ps over the states, where the review measured the table 0.8 % fast | built |
| every input's capacitance with each other clock at each level in each listed state, the state of largest mean written with its own rise and fall | `cells::tests::flop_data_pin_runs_at_both_clock_levels`, `transparent_latch_level_is_skipped`, `bad_skips_are_refused`; `tables::tests::largest_mean_state_is_written_whole` (both orders), `pin_without_a_run_fails`. dlclkp_1 GATE: 1.2752 fF with CLK low, 1.1729 fF with CLK high | built |
| raw results keyed by a hash of the netlist, the deck and the grids; refine imports only results under today's key | `refine::tests::raw_results_under_another_key_are_not_imported` (another key, a file from before keys, the same key, a garbled file) | built |
| the source tree by stage (`liberty`, `data`, `simulation`, `library`, `writers`, `proofs`), the raw result types in `data/raw.rs` so that the log reader and the side states no longer import each other; the histogram report prints a class's bins from its first to its last sample | no stage folder imports a later one (read from the `use crate::` lines of every file); `histo::tests::histogram_rows_span_the_samples`, `histogram_rows_keep_the_bin_edges`, `histo::histo_report_rows_run_from_the_first_to_the_last_sample`; the histogram report of the first run is 246 lines, against 620 before | built |

## 6. Changes of Release 3

Runs made while the support cells were built changed three parts of the plan, and the timed
paths two more. Each change is listed below with its test or run.

| change | test or run | status |
|---|---|---|
| the support cells are refined apart from the central cells, on the delay and transition of their tables, with a budget of their own of 64 points a table (1152 over 18 edges); the plan had kept them on the kit's 7x7 grids, where signoff's between-point check gave nand2_1 A->Y fall 5.8 % from ngspice | `refine::tests::nldm_figures_by_hand` (a rise, a fall and a derate of one half by hand; a missing level, a short list and an unknown edge fail); `engine::when_arcs_run_on_their_own_grids`; signoff arcs on the four cells, every delay and slew item passed on and between grid points (`signoff run signoff/alcurve.toml --only arcs,liberty,logic`, 2026-12-20) | built |
| a gate's input is also taken in the states in which it switches the output (`follow_states`), and the largest mean is written; the plan took every input where it switches no output, which gave nand2_1 A 1.443 fF against 2.056 fF with B high | `cells::tests::follow_states_run_after_the_held_ones` (order and flags of the runs; a follow state equal to a held one, one that leaves the pin high, and one on a pin that always follows are refused); `engine::a_follow_state_echoes_no_output_to_hold`; `tables::tests::largest_mean_state_is_written_whole`; signoff arcs: nand2_1 and nor2_1 capacitance items, the written figure at the top of ngspice's range over the states (nand2_1 A 2.056 fF against 1.421 to 2.057 fF) | built |
| an NLDM-only cell is measured at the header's thresholds alone; on the full ladder xor2_1's A fall with B low crossed the 95 % level twice (a dip to 1.674 V by coupling, then 1.973 V before the fall) and was refused as a glitch | `refine::tests::nldm_figures_by_hand` (the levels of an NLDM-only cell are 20, 50 and 80 %); the sim step of `make check`, whose xor2_1 run holds the glitch measure at each threshold | built |
| the transistor-level run of the counter clocks at 2.5 ns, a quarter of the SDC's 10 ns, since an unconstrained arrival does not depend on the period and the run's cost grows with its length (4 min 27 s at 10 ns against 1 min 20 s, one core) | the same check with the period set to the SDC's 10 ns in the stored deck, run on 2026-12-20, gave the same 126 rows within 0.68 ps; the stimulus test `paths::tests::the_stimulus_counts_gates_one_edge_and_counts_again` | built |
| the launching edge of a settled endpoint edge is found from the written functions of its fan-in, with the flop output edges applied in the order they arrived, rather than from a table of counts; the evaluated levels must equal the measured ones before and after | `paths::tests::the_last_source_edge_that_moves_the_endpoint_launches_it`, `the_later_of_two_source_edges_launches_a_nand_in_either_order`; the check-paths step, where every one of the 63 settled edges passed that test | built |

## 7. NLDM tables at the unseen points

The repair request for the NLDM tables found that the unseen-point check bounded every crossing
but not the transition taken from two of them, which signoff held to the bound at one point
between grid points an arc. Each part of the repair is listed below with its test or run. The
run named is run R of the CI budget (commit a78c695), and the refine run is that of the cell
files, `alcurve refine --jobs 6` of 2026-12-20.

| repair | test or run | status |
|---|---|---|
| `alcurve check ecsm` holds cell_rise or cell_fall and rise_transition or fall_transition of every ECSM edge to the ECSM bound at each unseen point, interpolated as the library is read, under the written library's thresholds, derate and time unit; it prints each edge's worst share of the bound for each table beside its ECSM line and writes `build/check/nldm_tt.csv` | `nldm::tests::two_picoseconds_rule_a_short_transition` (2.01 and 1.99 ps on 30 ps, both senses), `five_percent_rules_a_long_transition` (5.01 and 4.99 % of 100 ps), `the_worst_of_each_kind_is_found_in_either_order`, `a_direct_point_by_hand` (a 250 ps delay and a 240 ps transition from the 20, 50 and 80 % crossings, the table at the centre and off the grid in both axes, and 480 ps under `slew_derate_from_library : 0.5`), `a_fall_reads_its_trip_the_other_way`, `a_folded_direct_point_is_held_to_its_widest_trip`, `missing_or_garbled_inputs_fail_naming_what_is_missing` (no direct point, a missing 80 % crossing, a garbled crossing, a point off the table, a short row of values); the check-ecsm step of run R, 17 edges within the bound, the largest transition share 0.33 (edfxtp_1 CLK->Q fall) and the largest delay share 0.43 (edfxtp_1 CLK->Q rise). The same check on the build of run Q gave 0.69 (dfrtp_4 RESET_B->Q fall) and 0.43, the figures of the request | built |
| `alcurve histo` reads the NLDM source for each arc class, binned as the ECSM source | `histo::histo_an_nldm_error_just_past_the_bound_misses`, `histo_the_worst_nldm_miss_of_an_edge_is_found_in_both_orders`, `histo_bad_nldm_inputs_fail`, `histo_command_fails_on_a_missing_nldm_csv`; `histo::tests::nldm_follows_ecsm_and_lists_its_misses_by_edge`; the histo step of run R | built |
| `alcurve refine` judges the transition at each test point as it judges a crossing, and splits at half the bound | `refine::tests::a_transition_over_half_the_bound_splits_though_every_crossing_is_inside` (a transition at 0.6 of the bound splits and one at 0.4 does not, with every crossing under 0.2 of its bound); the refine run split three intervals of dfrtp_4 RESET_B->Q in its first round (worst 1.33) and one in its second (0.50), and left the worst interval at 0.48 of the bound; the clear arc's grid is 8x10 and 892 of the 1088 points are used | built |
| each point keeps the delay, waveform and energy of its slowest side state and writes the widest transition over the states (a change to the plan); raw, direct and refine keys name the fold rule | `states::tests::each_point_takes_its_delay_from_the_slowest_state_and_its_transition_from_the_widest` (both orders), `a_fall_takes_the_widest_trip_read_downward`, `a_garbled_transition_of_any_state_fails`; `tables::tests::a_folded_point_writes_the_widest_transition`; `written_library::dfrtp4_clear_arc_as_written` (the fall_transition entry at two corners against the widest waveform over the four states). Under the slowest state's transition the first refine round found 6.03 of the bound on dfrtp_4 RESET_B->Q (32.26 ps against 44.33 ps at 0.4665 ns and 1.6 fF) and split it again each round | built |
| an edge whose transition misses after refine is left out of the written library and listed in `signoff/pending` with its error | no edge missed in run R, so none is listed; a listed edge's tables are read from the raw results as its waveform is | built, not exercised |

## 8. Energy windows closed on a quiet cell

The repair request for the energy window found, with decks of its own, that the window closed
where the outputs entered their 1 % bands while the cell still drew current from VPWR, and that
the long-window check missed it because it ran at the largest load only. The same request
asked for a power check of the whole counter. The run named below is run U of the CI budget
(commit c05628c).

| repair | test or run | status |
|---|---|---|
| every window closes where the VPWR current stays within 0.2 µA of the leakage of the state the event ends in, to the run's end, as well as where the outputs are in their bands; the latest end grows by two output time constants a point and by `quiet_ns` a cell; a run not quiet by then fails by name; the inputs' no-output events hold the same rule | `engine::energy_window_waits_for_a_supply_tail` (an ideal buffer whose rise charges 20 fF through 50 kΩ from VPWR: the window holds its C·VDD² of 64.8 fJ to 1 %, where Y's own settling holds under half); `engine::a_cell_not_quiet_by_the_stop_time_fails_by_name`; `measure::tests::supply_busy_past_the_latest_end_fails_naming_the_point`, `input_window_busy_into_its_rest_stretch_fails`, `missing_or_failed_quiet_measures_fail`, `quiet_fields_read`, `current_at_rest_is_held_to_the_leakage_of_the_end_state` (0.0999 µA either side of the leakage passes and 0.1001 µA fails, naming the point or the input event); `power::tests::rest_current_just_past_half_the_margin_fails_either_way` (0.0999 and 0.1001 µA above and below the leakage), `input_group_refuses_a_window_closed_on_a_busy_cell`, `state_after_moves_the_event_pin_and_takes_the_outputs_at_t1`; `cells::tests::quiet_time_just_outside_its_range_is_refused`; the sim step of run U on the eleven cells | built |
| `alcurve check energy` runs the smallest load at the fastest slew as well as the largest load at the fastest and slowest slew, on every cell | `energy::tests::check_points_take_both_ends_of_the_load_axis`; the check-energy step of run U, 66 points within 2 fJ, the largest move 0.085 fJ (edfxtp_1 CLK->Q fall, slew 1.5 ns, 171 fF), at the smallest load 0.069 fJ (sdfxtp_1 CLK->Q fall, 10 ps) | built |
| edfxtp_1 at 10 ps and 0.5 fF: the written Q rise and fall and two CLK rises against two captures run until the cell is quiet | `energy::edfxtp_1_two_captures_against_the_written_groups` (a deck of its own, each window 2 ns after its edge): 41.49 fJ written against 41.36 fJ (0.3 %, bound 2 %, as the test printed under `--nocapture` on the library of the same tree, 2026-12-21), where the repair request gave 41.33 fJ from its own decks; these figures are of the kit's netlists, and section 10 gives those of the extracted ones | built |
| signoff's energy item on every cell, and the 'tool:' row on edfxtp_1's Q energy taken off `signoff/pending` | the signoff step of run U, SIGNOFF PASS; edfxtp_1 Q reads 28.11 fJ of written rise plus fall against 40.82 fJ in its ngspice run, and passes | built |
| `alcurve check power`: the mapped counter's VPWR energy over 20 cycles of 10 ns in ngspice, one supply a cell type, against OpenSTA's `report_power` with the activities of a VCD from Icarus on the written models and the counter's SDF, to 10 % of the total | `power::tests::a_failed_missing_or_garbled_measure_fails_naming_it`, `the_counter_run_log_is_read_and_a_failed_measure_in_it_fails`, `a_garbled_or_unread_report_line_fails`, `an_unknown_value_or_a_garbled_vcd_fails`, `ten_percent_of_the_ngspice_total_is_the_bound_on_either_side`, `the_worst_type_is_found_in_either_order`; `power::a_missing_vcd_fails_before_opensta_runs`, `a_capacitor_charged_once_a_cycle_draws_c_vdd_squared_a_cycle` (an ideal charger of 100 fF, within 1 % of 20 C·VDD²); the check-power step of run U: 4499.1 fJ against 4538.1 fJ (0.991), dfrtp_4 0.955, dlclkp_1 0.992, the logic cells 1.213 (nand2_1 1.817, nor2_1 1.415, where the VCD holds glitches that ngspice does not cross) | built |

## 9. CI time

The review's machine ran commit 37db568 in 2761 s, past the aim of 45 minutes. The repair kept
every proof on every cell and point and moved no written table (the libraries of runs Z and Z'
of the CI budget are the same byte for byte). The runs named below are runs Z (24dad8f) and
Z' (368d786), side by side on two cores each.

| repair | test or run | status |
|---|---|---|
| a proof whose bound is k times the unseen-point bound runs at k times the step rule below the same cap; playback runs at twice it | `engine::a_wider_proof_doubles_the_rule_under_the_same_cap`; `playback::tests::the_step_scale_is_the_ratio_of_the_bounds`; the playback step, 597 s against 1025 s; over all 892 points the path delays moved by at most 0.431 of a tenth of the playback bound against the old step (dlclkp_1 CLK->GCLK fall at 0.0230506 ns and 8.74 fF) | built |
| the half-TMAX proof over every arc class and over playback, limit 0.5 | the step tests of DR-13; the check-tmax step, 26 edges within 0.5 | built |
| sessions start by points times the devices of their netlist | `ngspice::tests::devices_are_the_instance_lines`, `a_session_weighs_points_times_devices`, `the_longest_session_starts_first_in_either_order`; the sim step, 584 s against 625 s | built |
| the two single-core checks side by side, and the two plot scripts side by side | the check-paths and check-power steps (73 s beside 54 s against 73 s and 61 s one after the other) and the plots steps of run Z' | built |
| the plot sample alone, on a fixed layout | 39 PNG files in 52 s against 113 in 119 s on one core | built |
| one integration-test binary, the test binaries built in the build step | every test of the suite ran under its module's name in run Z'; Build and test steps on two cores, section 2 | built |
| fault builds at opt-level 1 | every file written from run Z''s build folder the same at opt-level 1 and 3; the crate's rebuild 50 s against 81 s | built |
| the tests and the fault copies at a profile of their own, opt-level 0 | the library and dfrtp_4's raw results the same byte for byte under both profiles; the crate's rebuild 14 s against 53 s; the signoff step 538 s against 661 s in runs A1 and B1 of the CI budget, side by side (section 6.1) | built |
| CI in two thirds of run N's time | run Z' took 0.876 of run Z and run A1 0.947 of run B1, an estimate of 0.83 of run Z; the aim is not reached (CI budget, section 6) | open |

## 10. Release 4: extracted netlists

Every cell is now characterised on its own Magic extraction of the kit's layout, and signoff
simulates the same files. The run named below is run C1 of the CI budget (`.ci/run` of commit
1f1c0d9 on two cores, 2026-12-21). A `make check` on eight cores of the same cells, decks and
code wrote the same raw results, direct runs, library and check files byte for byte.

| finding or item | test or run | status |
|---|---|---|
| DR-21 the ss and ff corners are shifted from the kit's tables | part of the corners release; its rows `later:ss-corner` and `later:ff-corner` stand in `signoff/pending` | open |
| DR-22 extraction wrote into the kit, and its output changed from run to run | `alcurve extract` sets Magic's extract path to `build/extracted/ext/` before `extract all` and writes the capacitors sorted by their two nets and numbered again: `extract::two_extractions_are_equal_byte_for_byte`, `extract::the_kit_is_left_as_it_was` (the kit's `mag/` and `libs.tech/magic/` listed with sizes and modification times before and after, and no `.ext` there), `extract::a_cell_the_kit_refuses_leaves_no_netlist`, `extract::a_missing_layout_fails_naming_its_path`, and the unit tests of `src/extract.rs` on sorting, ties in both orders, reordered or missing ports, a device fewer or more, no capacitor, Magic's error lines and a missing layout; the extract step of run C1 of the CI budget (commit 1f1c0d9, 2026-12-21): eleven cells with the kit's ports and device counts, 15 to 154 capacitors a cell | built |
| DR-23 constraint search with no reference and no bracket | part of the constraints release (`later:constraints`) | open |
| DR-24 the corner sample could not be assembled or played back | part of the corners release | open |
| DR-25 constraints and the kit's sequential cells would take CI past 60 minutes | the extraction's own cost is measured in the CI budget (run C1); the fixed sample of the later releases is not built | open |
| one netlist setting | `[library] extracted = "build/extracted/{cell}.spice"` in `signoff/alcurve.toml`, read by every deck of the flow through `Settings`, and `alcurve --netlist plain` for the kit's SPICE: `project::tests::netlist_words` (nokit refused), `extracted_key_chooses_a_file_a_cell`, `each_source_gives_its_own_subcircuit` | built |
| the key that signoff reads | `[library] extracted` was chosen. With it signoff judged the median as `tt/extracted` against 10 % in the signoff step of the `make check` run: 6.644 % over 4334 entries, nor2_1 furthest at 9.36 %. The trial on the library of 37db568 with `signoff run --only reference` that the issue describes was not run here | built |
| a hand check at one point | `extracted::dfxbp_2_on_each_netlist_against_an_independent_deck`: dfxbp_2 CLK->Q rise at 0.122474 ns and 12.0844 fF, 382.67 ps on the extracted netlist and 271.93 ps on the kit's, against 382.8 and 271.8 ps from an independent deck at reltol 1e-5 (bound 2 %) | built |
| grids refined again from the kit's | `alcurve refine --jobs 4` on the six central cells: 893 of 1088 points, worst interval 0.46 of the bound (dlclkp_1 CLK->GCLK), dfrtp_4 RESET_B->Q 9x9 and dlclkp_1 9x7, the rest 7x7; `alcurve refine --jobs 3` on the five NLDM-only cells, buf_2 included: the budget of 1280 points was reached with nor2_1 B->Y slew 0.1225..0.2823 ns at 0.66 of the bound not split (2026-12-21) | built |
| quiet windows on the extracted netlists | `quiet_ns` of dfrtp_4 and dlclkp_1 0.6 ns (was 0.3), dlxtn_1 0.3 ns (was none), edfxtp_1 and sdfxtp_1 1.0 ns (was 0.6): with the old values `alcurve sim` failed five points by name, each reason in its cell file | built |
| the capture test's deck | `energy::edfxtp_1_two_captures_against_the_written_groups` stores 0 with a first CLK pulse of 0.6 ns and asserts Q low before the first capture, because on the extracted netlist Q kept its power-up 1 through the old 0.2 ns pulse and the first capture moved nothing: written 93.00 fJ against 92.93 fJ simulated | built |
| dlclkp_1's fall energy past a tenth of C·VDD² | `energy::falling_output_carries_no_load_term` lists GCLK-CLK fall as a miss: 49 to 50 fJ at every slew at 152.9 fF, 0.099 to 0.102 of C·VDD² (29 fJ on the kit's netlist), flat in slew, so no load term | listed miss |
| the doubled-length fault by connection | the table of section 4 | built |
| signoff on the extracted netlists | SIGNOFF PASS: arcs 243 of 243, reference 6.644 %, faults 6 of 6; `later:magic-extraction` taken off `signoff/pending` | built |

## 11. Repairs of Release 3 found by use

A fresh clone of Release 3 was used as a new user would use it, with a design that the project
never saw. The repairs below answer what failed or surprised in that use, and a regression of
the source layout.

| repair | test or run | status |
|---|---|---|
| `max_transition` on every input, the least last slew of the tables that the input's transition indexes; `max_capacitance` on every output, the least last load of its tables; `max_transition` on every output, the slowest entry of its transition tables, because OpenSTA otherwise holds an output to the inputs' default; `default_max_transition`, the least input value; no value from the kit's Liberty | `library::limits::tests` (the least and the greatest in both orders, a pin with no table, garbled grids); `limits::a_slew_just_past_max_transition_is_reported`, `a_load_just_past_max_capacitance_is_reported`, `just_inside_both_limits_nothing_is_reported` (0.1 % either side, OpenSTA `report_check_types -max_slew -max_capacitance`), `three_ns_and_one_pf_report_three_violations` (the issue's case, three violations as with the kit's library), `every_pin_carries_the_least_end_of_its_grids`, `a_garbled_report_fails` | built |
| every asynchronous control of the written models acts on its level from time zero: latches and the clock gate as `always_latch`, flops with a clear or preset as a master and a slave latch | `time_zero::dfrtp_4_cleared_from_time_zero_holds_q_low_until_its_first_edge`, `dlxtn_1_open_from_time_zero_follows_d`, `dlclkp_1_latches_gate_while_its_clock_is_low_from_time_zero`, each with and without `-gspecify`; each failed on the models of the old writer (x at 1 ns); `alcurve check icarus` and `check power` unchanged | built |
| `alcurve sim` and `alcurve direct` reuse a cell's stored results while their key holds, say so on one line, and run again with `--force` | `reuse::a_second_sim_starts_no_ngspice_and_a_changed_grid_or_force_does`; `raw::tests` on the stored key; a second `make` wrote the same library in 13 s | built |
| `make` writes the datasheet under `build/`; `make datasheet-doc RUN=...` alone refreshes the committed copy | `datasheet::tests`; `git status` clean after `make`, `make datasheet` and the check step | built |
| the kit's default location `/opt/pdk` where PDK_ROOT is unset, as the README says | `pdk_root::an_unset_or_empty_pdk_root_takes_the_default_kit`, `a_pdk_root_without_the_kit_fails_naming_the_path` | built |
| `alcurve check sta` takes the top module from the netlist or `--top`, and `--sdc` | `sta_top::the_top_module_is_taken_from_the_netlist`, `a_top_the_netlist_lacks_fails`, `the_sdc_given_is_the_one_read`, `a_netlist_that_cannot_be_read_needs_top` | built |
| a garbled Liberty number is reported at its own line, and a group left open names the line where the fault was found and the line that opened it | `parse::tests::a_garbled_number_names_its_own_line`, `unclosed_group_names_line`, `stray_text_names_line` | built |
| no circle in `src/simulation/` and no import back up a stage: leakage's deck in `deck.rs` and its reading in `measure.rs`, the arc classes in `data/classes.rs`, the header's types in `data/header.rs` | `farm-studio look`: 0 circles, 0 arrows that run back up; decks, raw results, library, models, datasheet and histograms written the same byte for byte before and after the move | built |
