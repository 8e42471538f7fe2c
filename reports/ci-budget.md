# CI budget

The CI budget is 60 minutes on a 2-core machine, and `make check` aims at 45. The figures
below come from one run of `.ci/run` on a fresh clone of commit 2d04645, with an empty HOME
and shared/ beside the clone, pinned to two cores (`taskset -c 0,1`, so `nproc` gave 2), on
2026-12-20. Each figure is the wall time that `scripts/check.sh` printed for its step; the
total is the wall time of `.ci/run`, from the clone's checkout to its last line. Other
simulations ran on the machine's other cores during that run.

## 1. Steps

The table gives the wall time of each step of that run.

| step | command | wall time, 2 cores |
|---|---|---|
| build | `cargo build --release --locked` (cold, crates fetched into the clone) | 50 s |
| rc | `alcurve rc` (one session, 4 points) | 4 s |
| sim | `alcurve sim` on the six central cells and buf_2 (three side-state sessions of 16, 32 and 8 corner runs, then seven sessions of 99 to 199 points) | 244 s |
| direct | `alcurve direct` on the six central cells (408 unseen points in six sessions) | 69 s |
| lib | `alcurve lib` | 1 s |
| check-ecsm | `alcurve check ecsm` (17 edges, 5304 comparisons) | 0 s |
| playback | `alcurve check playback` (17 edges, 861 points in six sessions; the plan allows 13 minutes) | 523 s |
| check-tmax | `alcurve check tmax --cell sky130_fd_sc_hd__dfrtp_4` (6 runs at half TMAX) | 11 s |
| plots | `scripts/plot_ecsm.py` | 24 s |
| cargo-test | `cargo test --release --locked` | 21 s |
| signoff | `signoff run signoff/alcurve.toml`, with five faults; `doubled_length_dfrtp4` simulates dfrtp_4 again | 228 s |
| histo | `alcurve histo` (four sources) | 0 s |
| plot-histo | `scripts/plot_histograms.py` (6 PNG files) | 7 s |
| total | `.ci/run`, set-up included | 1183 s |

## 2. Simulation cost

The sim step of the run of commit b39764a made six ngspice sessions on the two cores: the
side-state sessions of dfrtp_4 and sdfxtp_1 (48 corner runs), then one session a flop (555
grid points and pin capacitance runs). Loading the combined tt models and solving one operating
point took 7.0 s and 8.4 s in two runs of a deck that does nothing else, on the same machine.
Taking 8 s a session, the step spent about 0.35 core-seconds a point (128 s on two cores, less
six model loads, over 603 points), with TMAX between 1 and 10 ps and
`[spice] options = "method=gear reltol=1e-4"`. In the run of 0dee2c2 the step took 163 s for
nine sessions and 938 points (56 corner runs, 882 grid points and pin capacitance runs), again
about 0.27 core-seconds a point after nine model loads.

## 3. Playback cost

A playback point simulates the cell with its stimulus, a buf_2 and a dfxbp_2 on each output,
and the played-back buf_2 and dfxbp_2, so its circuit holds three to four times the
transistors of the cell alone. With each point's window ending 0.3 ns after the played-back
waveform reaches its rail, the six sessions took 241 s (dfrtp_4, 147 points), 373 s (dfxbp_2,
196 points, two outputs), 87 s (dlclkp_1, 126), 181 s (dlxtn_1, 196), 146 s (edfxtp_1, 98)
and 115 s (sdfxtp_1, 98), 625 s in all on two cores (`alcurve check playback --jobs 2`,
2026-12-20, pinned to two cores). With the cell deck's window, which ends six drive time
constants after the event's ramp, the dlclkp_1 session took 134 s with four sessions running on
four cores; with the shorter window it took 79 s alone on one core. The two figures were taken
under different loads of the machine, so they show the size of the saving only roughly.
