# CI budget

The CI budget is 60 minutes on a 2-core machine, and `make check` aims at 45. The figures
below come from one run of `.ci/run` on a fresh clone of commit 0dee2c2, with an empty HOME
and shared/ beside the clone, pinned to two cores (`taskset -c 0,1`, so `nproc` gave 2), on
2026-12-19. Each figure is the wall time that `scripts/check.sh` printed for its step; the
total is the wall time of `.ci/run`, from the clone's checkout to its last line.

## 1. Steps

The table gives the wall time of each step of that run.

| step | command | wall time, 2 cores |
|---|---|---|
| build | `cargo build --release --locked` (cold, crates fetched into the clone) | 46 s |
| rc | `alcurve rc` (one session, 4 points) | 7 s |
| sim | `alcurve sim` on the six central cells (three side-state sessions of 16, 32 and 8 corner runs, then six sessions of 102 to 199 points) | 163 s |
| direct | `alcurve direct` on the six central cells (408 unseen points in six sessions) | 67 s |
| lib | `alcurve lib` | 0 s |
| check-ecsm | `alcurve check ecsm` (17 edges, 5304 comparisons) | 0 s |
| check-tmax | `alcurve check tmax --cell sky130_fd_sc_hd__dfrtp_4` (6 runs at half TMAX) | 10 s |
| plots | `scripts/plot_ecsm.py` (53 PNG files) | 21 s |
| cargo-test | `cargo test --release --locked` | 19 s |
| signoff | `signoff run signoff/alcurve.toml`, with five faults; `doubled_length_dfrtp4` simulates dfrtp_4 again | 215 s |
| histo | `alcurve histo` (68 arc, 1722 reference and 5304 ECSM errors) | 0 s |
| plot-histo | `scripts/plot_histograms.py` (6 PNG files) | 5 s |
| total | `.ci/run`, set-up included | 555 s |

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
