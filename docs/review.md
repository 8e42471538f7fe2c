# Review table

Each finding of the design review (Alcurve design review, round 1) and of the second review of
the plan is listed below with the test or run that covers it and its status. A finding whose
part is not built yet names the part that will carry it; its row stands in `signoff/pending`.

## 1. Findings of round 1

The table gives, for each finding, the test or run that covers it.

| finding | test or run | status |
|---|---|---|
| DR-1 measures timed from the setup edge | `engine::every_measure_is_anchored_at_the_event` (every `when` measure has `td=$&tpre`, every min/max starts at its crossing); `alcurve sim` refuses a point whose input threshold crossing is more than 0.1 ps from the ramp's own (`measure::tests::tin_off_the_ramp_fails`; rise and fall events run in `engine::ideal_cell_tables_match_the_closed_form`); `qpre` within 1 % of VDD (`measure::tests::state_before_event_within_one_percent`) | built |
| DR-2 the library decided misses it could not see | `alcurve lib` writes every edge except those listed by name; `assemble::tests::a_listed_edge_is_left_out`, `an_edge_neither_written_nor_listed_fails`, `a_listed_edge_that_is_written_fails`, `a_cell_with_every_edge_listed_fails`, `a_row_naming_no_arc_fails` | built |
| DR-3 unseen points were the refinement's own points | not built yet: `alcurve direct` and `alcurve check ecsm` | open (`release2:ecsm-unseen-points`) |
| DR-4 no clock gate in the counter, ideal clock in STA | not built yet: the counter flow | open (`release3:counter`) |
| DR-5 derate the wrong way round | `liberty::header::tests::derate_half_ramp` (derate 0.5, thresholds 30/70, hand values); `engine::derate_half_header_ramp_in_the_deck`; `engine::ideal_cell_tables_match_the_closed_form` (every rise and fall threshold different, derate 0.6, each NLDM entry of an ideal RC cell against the closed-form ramp response to 0.5 %) | built |
| DR-6 a failed run shipped as a smaller library | `alcurve sim` fails naming cell, arc, edge, slew and load: `measure::tests::one_point_short_fails`, `failed_value_fails_naming_point`, `solver_error_names_the_next_point`, `glitch_just_past_the_limit_fails`, `unsettled_window_fails`, `session_cut_short_fails`; a non-zero exit of ngspice fails the session | built |
| DR-7 internal energy low by 0.01·C·VDD² | not built yet: internal power; the raw results keep the supply charge and the output at the window's end | open (`release3:internal-power`, `release3:energy-check`) |
| DR-8 faults caught only at the right point | `load_index_x1000` recorded below; the other four faults are not built yet | partly built |
| DR-9 refinement at its limits | not built yet: `alcurve refine` | open (`release2:grid-refinement`) |
| DR-10 levels typed for tt | `engine::levels_scale_with_the_corner_voltage` (a 1.6 V header gives 0.032 V to 1.568 V); every level in the deck is computed from the header's VDD | built |
| DR-11 refinement multiplied every later step | not built yet: `alcurve refine` with its point budget | open (`release2:grid-refinement`) |
| DR-12 playback undercounted | not built yet: `alcurve check playback` | open (`release2:playback`) |
| DR-13 the 2 ps step was missing from the budget | TMAX is set per point from the load (1 to 20 ps) and the stop time from the slew and the load; the second run at half TMAX is not built yet | partly built (`proof:half-tmax`) |
| DR-14 fault runs repeated the direct simulations | not built yet: `alcurve direct` | open (`release2:ecsm-unseen-points`) |
| DR-15 fault copies recompiled cold and copied bulk waveforms | monotonicity is measured in the `.control` block; `wrdata` writes four plot points an arc and edge, named by arc, edge and grid position; the fault build is `cargo build --release --locked --offline` into the copy's relative `target/` | built |

## 2. Cases of the second review

The second review of the plan gave two cases, both on parts not built yet.

| case | test or run | status |
|---|---|---|
| internal power of dfxbp_2 counted twice (Q and Q_N share a capture's energy) | to be built with internal power: a capture's internal energy is divided between the Q and Q_N groups, and their sum is held against the supply energy of one simulated capture | open (`review:energy-split-q-qn`) |
| the reversed-ladder fault stops the build before its check | to be built with `alcurve check ecsm`: `alcurve lib` does not check the order of written waveforms (`alcurve sim` refuses a non-monotone raw waveform), and the order check of written waveforms goes into an `alcurve check` step that CI always runs | open (`review:ladder-fault-order`) |

## 3. Fault margins

The margin of each planted fault at signoff's own points, from `build/signoff/alcurve/report.json`
of the run named in the row, is given below.

| fault | item that caught it | faulted | clean residual at the same arc | run |
|---|---|---|---|---|
| load_index_x1000 | arcs: dfxbp_2 delay CLK-Q_N fall, slew 282.3 ps | table 320.8 ps at 500 fF, ngspice 1144 ps (−71.9 %, allowed 57.2 ps) | 320.8 ps against 320.8 ps at 0.5 fF (under 0.01 %) | `signoff run signoff/alcurve.toml --only faults`, 2026-12-19 |
