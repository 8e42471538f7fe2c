# CI budget

The CI budget is 60 minutes on a 2-core machine, and `make check` aims at 45. The figures
below come from one run of `.ci/run` on a fresh clone of commit 846b6b2, with an empty HOME
and shared/ beside the clone, pinned to two cores (`taskset -c 0,1`, so `nproc` gave 2), on
2026-12-19. Each figure is the wall time that `scripts/check.sh` printed for its step; the
total is the wall time of `.ci/run`.

## 1. Steps

The table gives the wall time of each step of that run.

| step | command | wall time, 2 cores |
|---|---|---|
| build | `cargo build --release --locked` (cold, crates fetched into the clone) | 43 s |
| rc | `alcurve rc` (one session, 4 points) | 5 s |
| sim | `alcurve sim` on the four flops (two side-state sessions of 16 and 32 corner runs, then four sessions of 102 to 199 points) | 107 s |
| direct | `alcurve direct` on the four flops (264 unseen points in four sessions) | 43 s |
| lib | `alcurve lib` | 0 s |
| check-ecsm | `alcurve check ecsm` (11 edges, 3432 comparisons) | 0 s |
| plots | `scripts/plot_ecsm.py` (35 PNG files) | 13 s |
| cargo-test | `cargo test --release --locked` | 14 s |
| signoff | `signoff run signoff/alcurve.toml`, with four faults; `doubled_length_dfrtp4` simulates dfrtp_4 again | 156 s |
| total | `.ci/run`, set-up included | 382 s |

## 2. Simulation cost

The session of dfxbp_2 runs 4 edges over the kit's 7 x 7 grid (196 points) and 3 pin
capacitance runs in one ngspice process. Loading the combined tt models and solving one
operating point of the cell took 7.0 s and 8.4 s in two runs of a deck that does nothing else,
on the same machine. That leaves about 0.4 s a point, with TMAX between 1 and 20 ps and
`[spice] options = "method=gear reltol=1e-4"`. Sessions run one a core, so the four flops
take about half their summed time on two cores.
