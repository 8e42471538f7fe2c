# CI budget

The CI budget is 60 minutes on a 2-core machine, also on the slower machine of the last review,
and `make check` aims at 45. The figures below come from runs of `.ci/run` on fresh clones with
an empty HOME and shared/ beside the clone, each pinned to two cores (`taskset`, so `nproc` gave
2), on 2026-12-20. Each figure is the wall time that `scripts/check.sh` printed for its step;
the total is the wall time of `.ci/run`, from the clone's checkout to its last line.

## 1. Runs

The table lists the runs. Runs A and B, and runs D and E, ran side by side on two other cores
each, so each pair shared the machine. Run C ran alone.

| run | commit | PATH | beside it | total | result |
|---|---|---|---|---|---|
| A | 027c6bd | `/usr/local/bin:/usr/bin:/bin` | run B | 2289 s | green |
| B | 027c6bd | the usual one (pyenv, cargo) | run A | 2349 s | green |
| C | c000849 (027c6bd and documents) | `/usr/local/bin:/usr/bin:/bin` | nothing | 2275 s | green |
| D | cfa9d94, before the repairs | the usual one | run E | 1978 s | green |
| E | c000849 with `incremental = true` in the release profile | the usual one | run D | 2227 s | green |

In runs A and C, the clone's python3 is Debian's 3.13, and `scripts/setup.sh` made `.venv` with
it and installed matplotlib there. In runs B and E it is pyenv's 3.11. Run E tried incremental
release builds, which rebuilt one planted fault in place in 20 s instead of 51 s on two cores.
Inside signoff's copies the five fault builds still took 51 to 70 s (203 s for
`doubled_length_dfrtp4` with its simulation), so the setting was dropped, and the tree under
sign-off is that of run C.

## 2. Steps

The table gives the wall time of each step of runs C, E and D.

| step | command | C | E | D |
|---|---|---|---|---|
| build | `cargo build --release --locked` (cold, crates fetched into the clone) | 76 s | 98 s | 90 s |
| rc | `alcurve rc` (one session, 4 points) | 7 s | 10 s | 10 s |
| sim | `alcurve sim` on the six central cells and buf_2 (seven sessions, 1494 runs, every side state at every grid point; D: three side-state sessions of 56 corner runs, then seven sessions of 981 runs) | 398 s | 477 s | 360 s |
| direct | `alcurve direct` on the six central cells (six sessions, 648 runs; D: 408) | 194 s | 218 s | 134 s |
| lib | `alcurve lib` | 0 s | 1 s | 0 s |
| check-ecsm | `alcurve check ecsm` (17 edges, 5304 comparisons) | 1 s | 0 s | 1 s |
| playback | `alcurve check playback` (17 edges, 861 points in six sessions) | 973 s | 900 s | 938 s |
| check-tmax | `alcurve check tmax --cell sky130_fd_sc_hd__dfrtp_4` (12 runs at half TMAX; D: 6) | 26 s | 27 s | 17 s |
| plots | `scripts/plot_ecsm.py` | 58 s | 46 s | 57 s |
| cargo-test | `cargo test --release --locked` | 39 s | 40 s | 38 s |
| signoff | `signoff run signoff/alcurve.toml`, with five faults; `doubled_length_dfrtp4` simulates dfrtp_4 again | 473 s | 375 s | 309 s |
| histo | `alcurve histo` (four sources) | 0 s | 0 s | 0 s |
| plot-histo | `scripts/plot_histograms.py` (6 PNG files) | 11 s | 10 s | 11 s |
| total | `.ci/run`, set-up included | 2275 s | 2227 s | 1978 s |

## 3. Against the aim and the slower machine

The machine ran slower during these runs than when the budget was last measured. Commit cfa9d94
took 1237 s in the fresh-clone run recorded when it landed and 1978 s in run D, 1.6 times as
long. The review of Release 2 ran the same commit in 33.5 minutes (2010 s) on a machine about 1.7
times slower than the one that the budget was last measured on. Run E took 1.126 times as long as run D beside it, so the
repaired tree (run C's, whose steps differ from run E's only in the build profile) is estimated
at 2010 s × 1.126 = 2263 s (38 minutes) on the review's machine, under the aim of 45 minutes.
Taken instead as 1.7 times the wall time of this machine during run E, the estimate is
1.7 × 2227 s = 3786 s (63 minutes), past the budget of 60.

Most of the rise comes from the side states. The sim step makes 1494 runs where it made 1037
(981 and 56 corner runs), and direct makes 648 where it made 408. The sdfxtp_1 session alone
holds 400 runs, 392 of them its four scan states at both edges, and the dfrtp_4 session holds
196 runs of its four clear states. Playback is unchanged in points. In the signoff step,
`doubled_length_dfrtp4` simulates the 300 runs of dfrtp_4 again, where it simulated 167 (151
grid and pin capacitance runs and 16 corner runs).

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
sessions and 1494 runs, about 0.49 core-seconds a run on the slower machine of that day.
Sessions start longest first, so that sdfxtp_1 does not run alone at the end.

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
973 s.
