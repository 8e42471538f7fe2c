# CI budget

The CI budget is 60 minutes on a 2-core machine, also on the slower machine of the last review,
and `make check` aims at 45. The figures below come from runs of `.ci/run` on fresh clones with
an empty HOME and shared/ beside the clone, each pinned to two cores (`taskset`, so `nproc` gave
2) unless the table says otherwise. Each figure is the wall time that `scripts/check.sh` printed
for its step; the total is the wall time of `.ci/run`, from the clone's checkout to its last
line.

## 1. Runs

The table lists the runs of 2026-12-20 that add the energy and leakage figures of Release 3
(runs F to H), the run of the tree before the Release 2 repairs beside one of them for
calibration (run D'), the runs that add the four support cells and the counter (run I)
with the last commit of the energy issue beside it (run J), and the runs that add the counter's
SDF and Verilog models (runs M and N). Runs O and P add the timed paths of the counter, and run
O' is the last commit of the SDF issue beside run O. Run Q is the last commit of the timed
paths, and runs R and S, side by side, add the NLDM tables at the unseen points. Runs U and V,
side by side, add the energy window that closes on a quiet cell and the counter's power check. Runs F and G, runs D' and H, runs I and J,
and runs O and O' ran side by side on other cores of the same machine. Runs M and N overlapped
for 330 s, and run P overlapped runs O and O' for its first 9 and 25 minutes.

| run | commit | cores | PATH | beside it | total | result |
|---|---|---|---|---|---|---|
| F | c87b3d1 | 2 | `/usr/local/bin:/usr/bin:/bin` | run G | 1032 s | green, SIGNOFF OPEN |
| G | c87b3d1 | 6 | `/usr/local/bin:/usr/bin:/bin` | run F | 689 s | green, SIGNOFF OPEN |
| D' | cfa9d94, before the repairs | 2 | a venv of pyenv's python3 first, then `/usr/local/bin:/usr/bin:/bin` | run H | 740 s | green |
| H | 960a931 (c87b3d1 and a refactor of two lookups) | 2 | as run D' | run D' | 982 s | green, SIGNOFF OPEN |
| I | 67750d1, the support cells and the counter | 2 | `/usr/local/bin:/usr/bin:/bin` | run J | 1097 s | green, SIGNOFF OPEN |
| J | 3611515, the last of the energy issue | 2 | `/usr/local/bin:/usr/bin:/bin` | run I | 1028 s | green, SIGNOFF OPEN |
| K | 236380f (67750d1, gate inputs taken while they switch the output, docs) | 2 | `/usr/local/bin:/usr/bin:/bin` | run L, then `make` in run L's clone | 1111 s | green, SIGNOFF OPEN |
| L | 236380f | 6 | the usual PATH of the machine (pyenv shims first) | run K | 695 s | green, SIGNOFF OPEN |
| M | 45c186c, the Verilog models, the SDF and the OpenSTA and Icarus checks | 2 | `/usr/local/bin:/usr/bin:/bin` | run N for its last 330 s | 1168 s | green, SIGNOFF OPEN |
| N | fc3d72f (45c186c, a shared table reader, `make` writing the models and the SDF, docs) | 2 | `/usr/local/bin:/usr/bin:/bin` | run M for its first 330 s | 1130 s | green, SIGNOFF OPEN |
| O' | 37db568, the last of the SDF issue | 2 | `/usr/local/bin:/usr/bin:/bin` | run O, then run P | 3652 s | red: signoff's lock check found no copy of the corners' locked limits file |
| O | 6799246, the timed paths | 2 | `/usr/local/bin:/usr/bin:/bin` | run O', then run P | 3705 s | red, for the same lock check alone |
| P | bbc97bf (6799246, the corners' limits file copied from the lock, the check in named steps, docs) | 2 | `/usr/local/bin:/usr/bin:/bin` | runs O and O', then alone | 3704 s | green, SIGNOFF OPEN |
| Q | 3edc2cc, the last of the timed paths | 2 | `/usr/local/bin:/usr/bin:/bin` | the session's own builds and ngspice runs on other cores | 3032 s | green, SIGNOFF OPEN |
| R | a78c695, the NLDM tables at the unseen points, the widest transition over side states, dfrtp_4's clear on an 8x10 grid | 2 | `/usr/local/bin:/usr/bin:/bin` | run S | 2954 s | green, SIGNOFF OPEN |
| S | ff7be18 (a78c695, two refactors of the check, docs) | 2 | `/usr/local/bin:/usr/bin:/bin` | run R | 2966 s | green, SIGNOFF OPEN |
| U | c05628c, the quiet energy window and `check power` | 2 | `/usr/local/bin:/usr/bin:/bin` | run V | 3375 s | green, SIGNOFF PASS |
| V | 9133365 (c05628c, a shared tool runner, a test helper, one more test, docs) | 2 | `/usr/local/bin:/usr/bin:/bin` | run U | 3460 s | green, SIGNOFF PASS |
| Y | 24dad8f, the last of the power issue | 2 | `/usr/local/bin:/usr/bin:/bin` | builds and ngspice runs of the session on other cores | 3404 s | green, SIGNOFF PASS |
| Z | 24dad8f | 2 | `/usr/local/bin:/usr/bin:/bin` | run Z' | 3123 s | green, SIGNOFF PASS |
| Z' | 368d786, the CI-time repair before its last two changes (section 6) | 2 | `/usr/local/bin:/usr/bin:/bin` | run Z | 2737 s | green, SIGNOFF PASS |
| B1 | 63a7346, the CI-time repair of the previous stop | 2 | `/usr/local/bin:/usr/bin:/bin` | run A1, and the session's builds and ngspice runs on cores 4 to 7 | 2462 s | green, SIGNOFF PASS |
| A1 | 8c8d0f8, the fault profile (section 6.1) | 2 | `/usr/local/bin:/usr/bin:/bin` | run B1, as run B1 | 2331 s | green, SIGNOFF PASS |
| C1 | 1f1c0d9, Release 4 on the extracted netlists (section 7) | 2 | `/usr/local/bin:/usr/bin:/bin` | builds, tests and ngspice runs of the session on cores 2 to 7 throughout | 3099 s | green, SIGNOFF PASS |

Runs D' and H put a virtual environment first on the PATH because cfa9d94 installs matplotlib
with pip into whatever python3 the PATH gives, and Debian's python3 refuses that. The earlier
runs A to E, of the Release 2 repairs, took 1978 to 2349 s on two cores on a slower day of the
machine (run C, of c000849, 2275 s alone).

Runs Z and Z' ran side by side on 2026-12-21 on cores 0 and 1 and cores 2 and 3, and are the
before and after of the CI-time repair; section 6 gives their steps. Runs B1 and A1 ran side by
side on the same cores later that day, and section 6.1 gives their steps. From 11:36 to 11:43
an `alcurve sim` of the session ran on all eight cores, during the direct, paths, power and
energy steps of both runs, and other ngspice runs of the session held cores 4 to 7 for most of
the two runs, so their figures are comparable with each other and not with runs Z and Z'.

## 2. Steps

The table gives the wall time of each step of runs V, U, S, R, Q, P, O, O', M, I, J, F, H and D'. Runs J, F and
H ran the same steps on the same seven cells.

| step | command | V | U | S | R | Q | P | O | O' | M | I | J | F | H | D' |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| build | `cargo build --release --locked` (cold, crates fetched into the clone) | 117 s | 126 s | 123 s | 115 s | 138 s | 149 s | 133 s | 145 s | 54 s | 54 s | 50 s | 48 s | 46 s | 38 s |
| rc | `alcurve rc` (one session, 4 points) | 7 s | 7 s | 9 s | 10 s | 12 s | 15 s | 10 s | 12 s | 3 s | 3 s | 3 s | 4 s | 4 s | 3 s |
| sim | `alcurve sim` (J, F, H: the six central cells and buf_2 in seven sessions, 1463 grid runs of every side state, 31 pin capacitance runs, 314 input energy events, 90 leakage runs; I: eleven sessions, with 1198 runs of the four support cells; D': 981 grid and pin capacitance runs and 56 corner runs) | 616 s | 621 s | 602 s | 633 s | 670 s | 756 s | 735 s | 740 s | 232 s | 233 s | 211 s | 214 s | 203 s | 117 s |
| direct | `alcurve direct` on the six central cells (648 runs; D': 408) | 198 s | 183 s | 157 s | 157 s | 220 s | 249 s | 221 s | 237 s | 75 s | 74 s | 72 s | 75 s | 71 s | 47 s |
| lib | `alcurve lib` | 1 s | 0 s | 1 s | 1 s | 1 s | 1 s | 1 s | 1 s | 0 s | 1 s | 0 s | 1 s | 0 s | 1 s |
| verilog | `alcurve verilog` (eleven models) | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | | | | | |
| counter | `scripts/counter.sh all` (Yosys mapping, its check, the Icarus testbench) | 1 s | 1 s | 0 s | 1 s | 1 s | 1 s | 1 s | 0 s | 1 s | 0 s | | | | |
| sdf | `alcurve sdf` (12 instances, 27 arcs) | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 1 s | 0 s | | | | | |
| check-sta | `alcurve check sta` (four OpenSTA runs) | 0 s | 1 s | 0 s | 0 s | 1 s | 1 s | 1 s | 0 s | 0 s | | | | | |
| check-icarus | `alcurve check icarus` (one compile, two runs) | 0 s | 0 s | 1 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | | | | | |
| check-paths | `alcurve check paths` (one ngspice session of the counter, 19 cycles, two OpenSTA runs) | 64 s | 78 s | 60 s | 64 s | 100 s | 132 s | 117 s | | | | | | | |
| check-power | `alcurve check power` (one ngspice session of the counter, 20 cycles of 10 ns, one Icarus run, one OpenSTA run) | 55 s | 52 s | | | | | | | | | | | | |
| check-energy | `alcurve check energy` (V and U: eleven sessions, 66 points; I: eleven sessions, 44 points; J, F, H: seven sessions, 28 points; a window three times as long, with every side state) | 82 s | 70 s | 49 s | 54 s | 70 s | 94 s | 90 s | 84 s | 24 s | 26 s | 18 s | 19 s | 17 s | |
| datasheet | `alcurve datasheet` | 1 s | 1 s | 1 s | 0 s | 0 s | 1 s | 1 s | 1 s | 1 s | 0 s | 0 s | 0 s | 0 s | |
| check-ecsm | `alcurve check ecsm` (17 edges, 5304 ECSM comparisons; S and R: and 816 NLDM comparisons) | 0 s | 1 s | 0 s | 1 s | 1 s | 0 s | 1 s | 1 s | 0 s | 1 s | 1 s | 0 s | 1 s | 0 s |
| playback | `alcurve check playback` (17 edges, 861 points in six sessions) | 1043 s | 971 s | 896 s | 886 s | 978 s | 1265 s | 1186 s | 1169 s | 364 s | 329 s | 343 s | 360 s | 332 s | 340 s |
| check-tmax | `alcurve check tmax --cell sky130_fd_sc_hd__dfrtp_4` (12 runs at half TMAX; D': 6) | 36 s | 32 s | 26 s | 23 s | 22 s | 31 s | 30 s | 34 s | 11 s | 9 s | 9 s | 9 s | 9 s | 6 s |
| plots | `scripts/plot_ecsm.py` (I: 113 PNG files; J: 59) | 126 s | 114 s | 113 s | 79 s | 87 s | 119 s | 115 s | 129 s | 29 s | 31 s | 17 s | 17 s | 16 s | 16 s |
| plot-energy | `scripts/plot_energy.py` (6 PNG files) | 22 s | 18 s | 22 s | 15 s | 19 s | 19 s | 23 s | 24 s | 6 s | 6 s | 4 s | 3 s | 4 s | |
| cargo-test | `cargo test --release --locked` (with the leakage window test, 12 s) | 207 s | 186 s | 140 s | 131 s | 118 s | 152 s | 165 s | 158 s | 61 s | 51 s | 44 s | 42 s | 43 s | 17 s |
| signoff | `signoff run signoff/alcurve.toml`; `doubled_length_dfrtp4` simulates dfrtp_4 again (I: eleven cells and six faults; the others five faults) | 846 s | 878 s | 730 s | 743 s | 559 s | 682 s | 841 s (red) | 872 s (red) | 294 s | 265 s | 242 s | 228 s | 221 s | 143 s |
| histo | `alcurve histo` (P and O: five sources; the others four) | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s |
| plot-histo | `scripts/plot_histograms.py` (P and O: 7 PNG files; the others 6) | 12 s | 15 s | 15 s | 14 s | 8 s | 9 s | 13 s | 15 s | 4 s | 4 s | 3 s | 3 s | 4 s | 4 s |
| total | `.ci/run`, set-up included | 3460 s | 3375 s | 2966 s | 2954 s | 3032 s | 3704 s | 3705 s | 3652 s | 1168 s | 1097 s | 1028 s | 1032 s | 982 s | 740 s |

## 3. Against the aim and the slower machine

Runs U and V add the energy window that closes on a quiet cell and the counter's power check.
They ran side by side on two cores each, and took 3375 s and 3460 s, 1.14 and 1.17 times as
long as run S of the day before. The sim step took 621 s against 602 s: every point's run now
ends two output time constants, the cell's `quiet_ns` and 0.1 ns later than t1, where the step
bound is largest, and the sessions of five cells add 0.3 or 0.6 ns to each input event. The
energy check took 70 s against 49 s, with 66 points where it had 44, and the new check-power
step 52 s, almost all of it one ngspice session on one core. The rest of the rise lies in steps
that the change did not touch (playback 971 s against 896 s, signoff 878 s against 730 s, cargo
test 186 s against 140 s, with the new engine and energy tests), which points at the load of
the two runs side by side as much as at the change. The landing CI of 0d39608, the last
commit of the NLDM issue, passed in 2104 s, and a fresh-clone run of that commit here took
3041 s (alone on two cores, 2026-12-20), so the estimate for run U's work there is
2104 s x 3375 / 3041 = 2335 s (39 minutes), under the budget of 60 minutes and the aim of 45.

Run R adds the NLDM tables to the unseen-point check and refine's transition rule. The check
reads what the direct runs already hold, so its step took 1 s as before, and CI runs no new
simulation for it. The sim step runs 124 more grid runs than run Q (31 points of dfrtp_4's
clear arc, four side states each), and playback 31 more points, yet run R took 2954 s against
run Q's 3032 s on the same day. The signoff step alone grew, to 743 s against 559 s. Its cause
was not measured: run R shared the machine with run S, and the dfrtp_4 that signoff builds again
holds the larger clear grid. The landing CI of
3edc2cc, run Q's commit, passed in 1517 s, so the estimate for run R's
work there is 1517 s x 2954 / 3032 = 1478 s (25 minutes), under the aim of 45 minutes. Run S,
side by side with run R on two other cores, ran the commit with two refactors of the check in
2966 s, green with the same ECSM and NLDM figures.

Runs O and P add the timed paths. The machine of that day ran the last commit of the SDF issue
in 3652 s (run O'), 3.2 times as long as run N of the same work, so the runs of that day are
compared with each other alone. Run O took 3705 s beside run O', 1.015 times as long. Its new
step, `check-paths`, took 117 s, almost all of it one ngspice session on one core. The other
steps moved by up to 3 % either way between the two runs. The review's machine ran 37db568, the commit
of run O', in 2761 s, so the estimate for it is 2761 s x 3705 / 3652 = 2801 s (47 minutes),
under the budget of 60 minutes and past the aim of 45. Runs O and O' both failed signoff's lock check
alone, because the locked limits file of the ss and ff corners had no copy in the project. Run
P carries the copy and was green in 3704 s, with signoff OPEN on the edfxtp_1 energy 'tool:' row
alone. It ran beside the other two for its first 25 minutes and alone after that, and its
check-paths step took 132 s.

Runs M and N add the Verilog models, the SDF of the counter and the OpenSTA and Icarus checks.
Each of the four new steps took under a second, and the counter step 1 s. The rest of the rise
over run I lies in cargo test (61 s against 51 s, with the SDF, Verilog and planted-SDF tests),
in signoff (294 s against 265 s, now with the logic check of the eleven models) and in
playback (364 s against 329 s, a step that these runs did not change). Taken as 1.7 times run
M, the slower of the two, the estimate for the slower machine is 1.7 x 1168 s = 1986 s (33
minutes), under the budget of 60 minutes and the aim of 45. The figures of the support cells
follow.


Run I took 1097 s, 1.07 times as long as run J beside it, and run K of the last commit took
1111 s (1.7 x 1111 s = 1889 s, 31 minutes). The support cells added 22 s to the
sim step, 8 s to the energy check, 14 s to the ECSM plots (the waveforms of their sim runs) and
23 s to signoff (their items and the sixth fault); the counter step took under a second. Taken
as 1.7 times run I, the estimate for the slower machine is 1.7 x 1097 s = 1865 s (31 minutes).
Taken through the runs below, with run J standing for run H (both run the same steps on the
same cells), it is 2667 s x 1.07 = 2846 s (47 minutes). Both are under the budget of 60
minutes; the second is past the aim of 45. The figures of the energy issue follow.

The review of Release 2 ran commit cfa9d94 in 33.5 minutes (2010 s) on its machine. On this
machine today the same commit took 740 s in run D', and the tree of this release took 982 s
beside it in run H, 1.33 times as long. The release is therefore estimated at
2010 s x 1.33 = 2667 s (44 minutes) on the review's machine, under the budget of 60 minutes
and just under the aim of 45. Taken instead as 1.7 times today's slowest run, run F, the
estimate is 1.7 x 1032 s = 1754 s (29 minutes). The machine ran 2.7 times as fast today as
during runs A to E, so figures of different days are compared only through a run of the same
commit on the same day.

Most of the rise over cfa9d94 comes from the side states (sim and direct), from the energy and
leakage runs of the sim step and of the signoff step, and from cargo test. The 314 input energy
events and 90 leakage runs add 404 runs to the seven sessions of `alcurve sim`, and the dfrtp_4
session that `doubled_length_dfrtp4` simulates again inside signoff holds 358 runs where it
held 300. The cost of a leakage run alone (2 ms at rest with a step bound of 10 us) was not
measured.

## 4. Simulation cost

The sim step of the run of commit b39764a made six ngspice sessions on the two cores: the
side-state sessions of dfrtp_4 and sdfxtp_1 (48 corner runs), then one session a flop (555
grid points and pin capacitance runs). Loading the combined tt models and solving one operating
point took 7.0 s and 8.4 s in two runs of a deck that does nothing else, on the same machine.
Taking 8 s a session, the step spent about 0.35 core-seconds a point (128 s on two cores, less
six model loads, over 603 points), with TMAX between 1 and 10 ps and
`[spice] options = "method=gear reltol=1e-4"`. In the run of 0dee2c2 the step took 163 s for
nine sessions and 938 points (56 corner runs, 882 grid points and pin capacitance runs), again
about 0.27 core-seconds a point after nine model loads. In run C the step took 398 s for seven
sessions and 1494 runs, about 0.49 core-seconds a run on the slower machine of that day. In run
F it took 214 s for seven sessions and 1898 runs (1463 grid runs, 31 pin capacitance runs, 314
input energy events and 90 leakage runs), about 0.2 core-seconds a run. Sessions start longest
first, so that sdfxtp_1 (544 runs) does not run alone at the end.

## 5. Playback cost

A playback point simulates the cell with its stimulus, a buf_2 and a dfxbp_2 on each output,
and the played-back buf_2 and dfxbp_2, so its circuit holds three to four times the
transistors of the cell alone. With each point's window ending 0.3 ns after the played-back
waveform reaches its rail, the six sessions took 241 s (dfrtp_4, 147 points), 373 s (dfxbp_2,
196 points, two outputs), 87 s (dlclkp_1, 126), 181 s (dlxtn_1, 196), 146 s (edfxtp_1, 98)
and 115 s (sdfxtp_1, 98), 625 s in all on two cores (`alcurve check playback --jobs 2`,
2026-12-20, pinned to two cores). With the cell deck's window, which ends six drive time
constants after the event's ramp, the dlclkp_1 session took 134 s with four sessions running on
four cores; with the shorter window it took 79 s alone on one core. The two figures were taken
under different loads of the machine, so they show the size of the saving only roughly. The
side-state rule changes no playback point's count. In runs C, D and E the step took 900 to
973 s, and in runs F, H and D' of a faster day 332 to 360 s.

## 6. The CI-time repair

The review's machine ran commit 37db568 in 2761 s, 2.4 times the 1130 s of run N, and the
repair aimed at two thirds of run N's time with every proof kept. Runs Z (24dad8f, before)
and Z' (368d786, after) ran side by side. The table gives their steps.

| step | Z | Z' | what changed |
|---|---|---|---|
| build | 131 s | 139 s | incremental release builds (since reverted, see below) |
| rc | 10 s | 9 s | |
| sim | 625 s | 584 s | sessions start by points times devices |
| direct | 173 s | 170 s | the same order |
| check-paths, check-power | 73 s, 61 s | 73 s beside 54 s | run side by side, one core each |
| check-energy | 81 s | 70 s | the same order |
| playback | 1025 s | 597 s | twice the step rule below the 10 ps cap |
| check-tmax | 23 s | 83 s | four cells for the six arc classes, and playback at half its step |
| plots, plot-energy | 100 s, 20 s | 55 s beside 22 s | the plot sample alone, on a fixed layout; side by side |
| cargo-test | 156 s | 151 s | one integration-test binary |
| signoff | 609 s | 769 s | the fault builds were slower with the incremental profile |
| histo, plot-histo | 10 s | 13 s | |
| total | 3123 s | 2737 s | 0.876 of run Z |

The sum of the two runs' listed steps differs from the totals by the set-up and the short
steps not listed.

Each change was also measured on its own, before and after, on the same two cores.

| change | before | after | how it was measured |
|---|---|---|---|
| plots: the four plot points of each arc and the RC plots, no families of every edge, no second layout pass | 113 PNG files in 119 s | 39 in 52 s | `scripts/plot_ecsm.py` on a copy of run Y's build folder, one core |
| playback at twice the step rule below the cap | 1025 s | 597 s | runs Z and Z' |
| sessions by points times devices | 625 s (sim) | 584 s | runs Z and Z' (the replay of run Y's session times estimated 775 s against 632 s) |
| one integration-test binary, and the test binaries built in the build step | 345 s build and test steps | 255 s | three cold builds of each variant, cores 4 and 5 (Build and test steps on two cores, section 2) |
| release at opt-level 1, for the fault copies | 81 s to rebuild the crate | 50 s | `cargo build --release` after a touch of `src/library/tables.rs`, two cores |

The incremental profile of commit bc30693 was reverted. In the copy that signoff makes for
each fault, rustc reused nothing of the incremental cache, because the copy lies in another
folder (a copy of an incremental target/ at another path, patched with the reversed-ladder
patch, rebuilt in 70 s against 35 s in place), and its faults took 718 s in run Z' against
558 s in run Z. Release builds at opt-level 1 took its place. Every file that `alcurve lib`,
`verilog`, `sdf`, `check ecsm` and `histo` wrote from run Z''s build folder was the same byte
for byte at opt-level 1 and 3, and each command's time was within 0.1 s.

Three further changes were tried and not kept.

| trial | result |
|---|---|
| shorter init phases (0.2 ns) and settling base (0.15 ns) before the event, dfrtp_4 and dlxtn_1 | the sim of the two cells took 254 s against 304 s, but crossings moved by up to 0.48 of a tenth of the unseen-point bound, and dfrtp_4 RESET_B->Q fall at 0.0531 ns and 16.6 fF by 6.5 of it (332.7 ps against 343.6 ps, with 10.2 fJ more energy), so the state before the event was not the same |
| the KLU solver (`.options klu`) | dfrtp_4's sim session took 354 s against 357 s with the default solver |
| the played-back path in a transient of its own | on 10 points of dfxbp_2 the two transients took 14 % less than one, and on dlclkp_1 nothing |

The step rule itself has no room: at 1.5 times TMAX the clock gate's and xor2_1's fastest
points moved by 0.92 and 0.54 of a tenth of the bound, past the limit of 0.5 (Alcurve,
section 5). Every written table is the same as before the repair: the library of run
Z' is the library of run Z byte for byte, because no deck of `alcurve sim` changed, and
`alcurve compare` of the two found no change.

Run Z' took 0.876 of run Z, against the aim of two thirds. The largest steps left are the
sim step (584 s), the playback step (597 s) and the signoff step, whose faults rebuild the
crate six times and characterise dfrtp_4 once more in the doubled-length copy, and none of
them has a change left that keeps every figure within half of its allowance. The last commit's
own run is named in the closing note of the repair, because this report is part of it.

### 6.1 The fault profile

The test binaries and signoff's fault copies build at a profile of their own, `fault`, which
inherits the release profile at opt-level 0. The build step writes the release binary, and a
second step (`build-fault`) the fault profile's binary and test binaries, which `cargo test
--profile fault` runs and which each fault copy rebuilds after its patch. The release binary
stays at opt-level 1. Runs B1 (before) and A1 (after) give the steps that changed.

| step | B1 | A1 |
|---|---|---|
| build, build-fault | 126 s | 82 s, 45 s |
| cargo-test | 33 s | 46 s |
| signoff | 661 s (faults 618 s) | 538 s (faults 498 s) |
| total | 2462 s | 2331 s (0.947 of run B1) |

The steps were also measured one by one on cores 0 and 1, in a copy of the tree.

| measurement | release (opt-level 1) | fault profile (opt-level 0) |
|---|---|---|
| rebuild after the load-index patch of `src/library/tables.rs` | 53 s (the library crate 50.3 s, of which 41 s of code generation) | 14 s |
| cold build of the binary and the test binaries | 141 s | 99 s release binary, then 50 s |
| `cargo test` run | 33 s | 44 s |
| `alcurve lib` | 0.57 s | 2.94 s |
| `alcurve check ecsm --cell dfxbp_2` | 0.48 s | 2.41 s |
| `alcurve sim --cell dfrtp_4`, one core | 250 s | 248 s |

The library that `alcurve lib` wrote and the raw results of `alcurve sim` for dfrtp_4 were the
same byte for byte under both profiles.

Run A1 took 0.947 of run B1. The two pairs did not run side by side, so their ratios only
give an estimate: 0.876 times 0.947 is 0.83 of run Z, above the aim of two thirds. The largest
steps left are simulations whose step rule has no room: the sim step (603 s in run A1), the
playback step (547 s) and the fault copies (498 s), where the doubled-length fault
characterises dfrtp_4 again in one ngspice session of about 250 s.

## 7. Release 4: the extracted netlists

Run C1 is the first CI run on the extracted netlists. Its steps are given beside those of run
A1, the last run on the kit's plain netlists. The two did not run side by side, and other jobs
of the session held cores 2 to 7 for the whole of run C1, so a step that does no more work (the
build, at 116 s against 82 s for the same crate) took up to 1.4 times as long there. The
growth that the netlists themselves cause is the part of each ratio above that.

| step | A1 | C1 | ratio | what changed |
|---|---|---|---|---|
| build, build-fault | 82 s, 45 s | 116 s, 57 s | 1.41, 1.27 | the same crate |
| extract | | 7 s | | eleven cells through Magic |
| sim | 603 s | 748 s | 1.24 | extracted netlists, longer quiet windows (`quiet_ns`), grids refined again (dfrtp_4 clear 9x9 against 8x10, the NLDM-only cells 7x7 to 9x11) |
| direct | 183 s | 190 s | 1.04 | extracted netlists |
| check-power, check-paths | 62 s, 71 s | 93 s, 107 s | 1.50, 1.51 | the counter's decks on the extracted netlists |
| check-energy | 71 s | 96 s | 1.35 | |
| playback | 547 s | 764 s | 1.40 | |
| check-tmax | 65 s | 95 s | 1.46 | |
| plots, plot-energy | 37 s, 17 s | 50 s, 25 s | 1.35, 1.47 | the same scripts |
| cargo-test | 46 s | 77 s | 1.67 | the extracted test's two ngspice sessions |
| signoff | 538 s | 742 s | 1.38 | signoff simulates the extracted netlists; the doubled-length fault characterises the extracted dfrtp_4 |
| total | 2331 s | 3099 s | 1.33 | |

Run C1 took 52 minutes, within the limit of 60 minutes on two cores and past the aim of 45.
The sim, playback and signoff steps grew most. Under the same load the build grew by 1.41 with
no more work, so these figures bound the netlists' own cost from above, and the review's
measure of 1.16 times a grid point is not separated from the load here.
