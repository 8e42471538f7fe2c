# CI budget

The CI budget is 60 minutes on a 2-core machine, and `make check` aims at 45. The figures
below come from one run of `.ci/run` on a fresh clone of commit b39764a, with an empty HOME
and shared/ beside the clone, pinned to two cores (`taskset -c 0,1`, so `nproc` gave 2), on
2026-12-19. Each figure is the wall time that `scripts/check.sh` printed for its step; the
total is the wall time of `.ci/run`.

## 1. Steps

The table gives the wall time of each step of that run.

| step | command | wall time, 2 cores |
|---|---|---|
| build | `cargo build --release --locked` (cold, crates fetched into the clone) | 49 s |
| rc | `alcurve rc` (one session, 4 points) | 7 s |
| sim | `alcurve sim` on the four flops (two side-state sessions of 16 and 32 corner runs, then four sessions of 102 to 199 points) | 128 s |
| direct | `alcurve direct` on the four flops (264 unseen points in four sessions) | 55 s |
| lib | `alcurve lib` | 1 s |
| check-ecsm | `alcurve check ecsm` (11 edges, 3432 comparisons) | 0 s |
| check-tmax | `alcurve check tmax --cell sky130_fd_sc_hd__dfrtp_4` (6 runs at half TMAX) | 10 s |
| plots | `scripts/plot_ecsm.py` (35 PNG files) | 15 s |
| cargo-test | `cargo test --release --locked` | 17 s |
| signoff | `signoff run signoff/alcurve.toml`, with four faults; `doubled_length_dfrtp4` simulates dfrtp_4 again | 168 s |
| total | `.ci/run`, set-up included | 453 s |

## 2. Simulation cost

The sim step of that run made six ngspice sessions on the two cores: the side-state sessions of
dfrtp_4 and sdfxtp_1 (48 corner runs), then one session a flop (555 grid points and pin
capacitance runs). Loading the combined tt models and solving one operating point took 7.0 s
and 8.4 s in two runs of a deck that does nothing else, on the same machine. Taking 8 s a
session, the step spent about 0.35 core-seconds a point (128 s on two cores, less six model
loads, over 603 points), with TMAX between 1 and 10 ps and
`[spice] options = "method=gear reltol=1e-4"`.
