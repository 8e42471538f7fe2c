# Alcurve

Alcurve characterises cells of the SkyWater sky130_fd_sc_hd library with ngspice and writes
the models that timing tools read: Liberty with NLDM tables and ECSM output-voltage waveforms
beside them. Each cell runs in one ngspice session whose `.control` block loops over input
transition and output load, so the device models load once a cell. Every number in the written
library comes from these runs; the kit's shipped Liberty is read only for its header values and
its index grids.

## 1. Use

Two commands do all the set-up on a fresh machine of the project's kind.

| command | does |
|---|---|
| `make` | installs what is missing, builds, characterises every cell in `cells/` at tt and writes `build/lib/tt/alcurve_tt.lib` |
| `make check` | the tests: the build, the characterisation of the check cells, `cargo test`, `signoff run signoff/alcurve.toml`, then the pending list |

`make check` runs every step even after one fails, prints each step's status and wall time,
and fails when any step failed. CI calls it through `.ci/run`.

## 2. Tools

The flow calls the following tools, which are on the machine and are not installed from a registry.

| tool | used for |
|---|---|
| ngspice | every simulation |
| OpenSTA (`sta`) | delay calculation on the written library in the tests |
| `signoff` | sign-off of the written library |
| cargo (rustup in `/root/.rustup`) | the build; crates go into `.cargo-home/` of the clone |

The kit is read from `$PDK_ROOT/sky130A` (default `/opt/pdk`).

`signoff` is the project's sign-off, and the project needs it. `make check` runs
`signoff run signoff/alcurve.toml` whole on what it has just built. Only a run whose last line
is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that all that failed is
on `signoff/pending`, which lists every figure of the statement of work not met yet with its
reason.

## 3. Commands

The `alcurve` command line runs from the project's root.

| command | reads | writes |
|---|---|---|
| `alcurve header` | the kit's tt Liberty | prints units, thresholds, derate, conditions, ladder and grids |
| `alcurve sim [--cell C] [--jobs N]` | `cells/*.toml`, the netlist of `signoff/alcurve.toml` | `build/tt/run/CELL/` (deck, log), `build/tt/raw/CELL.json` |
| `alcurve lib` | `build/tt/raw/`, `signoff/pending`, the kit's LEF | `build/lib/tt/alcurve_tt.lib` |

`alcurve sim` fails, naming cell, arc, edge, slew and load, on a failed measurement, an ngspice
error, a glitch after a crossing, a wrong state before the event, an unsettled window or a
missing point. `alcurve lib` writes every arc except those listed by name in `signoff/pending`.

## 4. Method

Each edge of an arc is simulated at every point of the kit's index grid for that arc. Init
phases from the cell description set the stored state with fast edges, the output is left to
settle, and the event input then ramps at the grid's slew. The ramp runs 0 to 100 % in
index x slew_derate_from_library / (upper - lower slew threshold), so that the time between
the slew thresholds is the index times the derate. Every output of the cell carries the grid's
load during the edge, because the re-simulation of `signoff` loads them so too.

The output's crossing times are measured at a fixed ladder of levels (2, 5, 10, 20 to 80 in
steps of 10, 90, 95 and 98 % of VDD, joined with the header's thresholds), each from the
event input's threshold crossing. A `min` (rise) or `max` (fall) measure after each crossing
proves that the output does not come back. The NLDM delay is the crossing at the output
threshold; the transition is the time between the slew thresholds divided by the derate. The
ECSM waveform of a point is the list of its crossing times against the ladder in volts.

Pin capacitance is the charge that the pin's source delivers over a 100 ps ramp, divided by
VDD, rise and fall apart, with the cell in a state where the pin switches no output. A clock
pin is taken in both stored states and the larger value is kept.

## 5. Repository

| path | holds |
|---|---|
| `src/` | the Rust crate |
| `templates/` | SPICE deck templates |
| `cells/` | cell descriptions, one TOML file a cell |
| `sta/` | OpenSTA Tcl scripts of the tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/cases/` | test inputs written by the project |
| `docs/` | the review table and the CI budget |
