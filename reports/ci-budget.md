# CI budget

The CI budget is 60 minutes on a 2-core machine, and `make check` aims at 45. The figures
below come from one run of `.ci/run` on a fresh clone of main, with an empty HOME and shared/
beside the clone, pinned to two cores (`taskset -c 0,1`, so `nproc` gave 2), on 2026-12-19.
Each figure is the wall time that `scripts/check.sh` printed for its step.

## 1. Steps

The table gives the wall time of each step of that run.

| step | command | wall time, 2 cores |
|---|---|---|
| build | `cargo build --release --locked` (cold, crates fetched into the clone) | 57 s |
| sim | `alcurve sim --cell sky130_fd_sc_hd__dfxbp_2` (one session, 199 points) | 85 s |
| lib | `alcurve lib` | 1 s |
| cargo-test | `cargo test --release --locked` | 14 s |
| signoff | `signoff run signoff/alcurve.toml`, with the fault `load_index_x1000` (25 s of it) | 31 s |
| total | `.ci/run`, set-up included | 189 s |

## 2. Simulation cost

The session of dfxbp_2 runs 4 edges over the kit's 7 x 7 grid (196 points) and 3 pin
capacitance runs in one ngspice process. Loading the combined tt models and solving one
operating point of the cell took 7.0 s and 8.4 s in two runs of a deck that does nothing else,
on the same machine. That leaves about 0.39 s a point (85 s less 8 s, over 199 points), with
TMAX between 1 and 20 ps and `[spice] options = "method=gear reltol=1e-4"`.
