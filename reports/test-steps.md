# Build and test steps on two cores

The integration tests are modules of one test binary (`tests/suite/main.rs`), and the build
step of `make check` compiles the test binaries beside the tool, so the `cargo-test` step only
runs them. The test names, their count (300 unit tests of the library and 112 integration
tests) and their inputs are those of commit 24dad8f, with each integration test now named by
its module.

## 1. Method

Every figure comes from a cold build on 2026-12-21: `target/` removed, the crates already in
`.cargo-home/`, every cargo call pinned to two cores of the shared 8-core machine
(`taskset -c 4,5`). Before each test run the worktree held a copy of the `build/` folder that
CI wrote for commit 24dad8f, so every test ran on its real inputs. Each variant ran three
times, once with `CARGO_PROFILE_RELEASE_INCREMENTAL=true` and once without in each round. The
order of the variants was reversed in the third round. The three variants are listed below.

| variant | commit | build step | test step |
|---|---|---|---|
| before | 24dad8f | `cargo build --release --locked` | `cargo test --release --locked`, 17 integration-test binaries |
| one binary | 17824be | `cargo build --release --locked` | `cargo test --release --locked`, one integration-test binary |
| tests in the build | 17824be | `cargo build --release --locked --bins --tests` | `cargo test --release --locked` |

The test step is given as two figures: `cargo test --release --locked --no-run` (the compile)
and the `cargo test` call after it (the run). The committed build step adds `--keep-going`,
which changes nothing in a build that succeeds.

## 2. Results

The table gives the mean wall time of the three runs of each variant, in seconds. All 412
tests passed in every run.

| variant | incremental | build | no-run | run | total |
|---|---|---|---|---|---|
| before | on | 159.2 | 115.4 | 70.5 | 345.1 |
| one binary | on | 139.9 | 91.5 | 42.4 | 273.8 |
| tests in the build | on | 213.3 | 0.2 | 41.2 | 254.7 |
| before | off | 128.1 | 101.9 | 69.6 | 299.6 |
| one binary | off | 132.8 | 85.5 | 43.5 | 261.7 |
| tests in the build | off | 198.8 | 0.2 | 41.0 | 239.9 |

The single runs follow, as build, no-run and run in seconds. The build step of the first two
variants compiles the same units, so its spread (114.6 to 183.4 s) is that of the machine,
whose load average over the runs was 1.5 to 6.

| variant | incremental | round 1 | round 2 | round 3 |
|---|---|---|---|---|
| before | on | 164.2 + 118.3 + 71.5 = 354.0 | 183.4 + 126.6 + 80.2 = 390.2 | 130.1 + 101.3 + 59.8 = 291.2 |
| one binary | on | 137.8 + 93.2 + 45.5 = 276.5 | 141.7 + 95.2 + 43.0 = 280.0 | 140.2 + 86.0 + 38.7 = 264.9 |
| tests in the build | on | 224.2 + 0.2 + 43.0 = 267.4 | 214.2 + 0.2 + 40.1 = 254.4 | 201.6 + 0.2 + 40.5 = 242.3 |
| before | off | 131.2 + 97.0 + 67.1 = 295.3 | 114.6 + 98.2 + 71.9 = 284.7 | 138.6 + 110.4 + 69.8 = 318.9 |
| one binary | off | 132.0 + 85.5 + 43.7 = 261.2 | 128.8 + 84.7 + 39.2 = 252.7 | 137.5 + 86.2 + 47.5 = 271.2 |
| tests in the build | off | 201.0 + 0.2 + 45.6 = 246.8 | 205.6 + 0.1 + 39.5 = 245.2 | 189.7 + 0.2 + 37.9 = 227.8 |

## 3. Findings

The one binary cut the test step (no-run and run) from 185.9 to 133.9 s with incremental
builds and from 171.5 to 129.0 s without. The library compiled with `cfg(test)` is the
longest unit of the test step (85 to 108 s in `cargo --timings` runs of the separate steps).
In one such run the 17 integration-test binaries took 58 s of compile time beside it, and the
one binary takes 28 to 35 s, so the library's compile gets the second core sooner.

Before the change, cargo ran the 19 test binaries one after another. The leakage window test
took 28 to 38 s alone in its binary while the second test thread had nothing to run. In the
one binary it runs beside the tests of the other files and is the last to finish, and the
binary's run took 36 to 45 s. Besides it, only the library's unit tests (0.7 s), the binary's
harness (no tests) and the doc-tests (no tests, 1.2 s for rustdoc) are left, so running the
binaries side by side would gain about 2 s and was not done.

Compiling the test binaries in the build step lets the library's two compiles overlap. It
saved a further 19.1 s with incremental builds and 21.8 s without. The build step is about
70 s longer, and every later step of `make check` starts that much later.

An incremental release profile made the cold build step longer by 7.1 s (one binary), 14.5 s
(tests in the build) and 31.1 s (before), and the total by 12.1, 14.8 and 45.5 s.

`doctest = false` on the library and `test = false` on the binary would save about 1.2 s and
1.3 s, but a test added later to either would then never run, so neither was set. No key of a
`[profile]` section is needed. After these runs the release profile was set to opt-level 1 for
the fault copies of signoff (CI budget, section 6), so the figures above are of opt-level 3.
