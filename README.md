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
| `make` | installs what is missing, builds, extracts every cell's layout into `build/extracted/`, characterises every cell in `cells/` at tt, writes `build/lib/tt/alcurve_tt.lib`, the Verilog models in `build/verilog/`, the mapped counter with its SDF in `build/counter/` and the datasheet `build/datasheet-tt.md`; a cell whose stored results were made by the same netlist, deck and grid is not simulated again |
| `make check` | the tests: the build of the tool and its test binaries, the RC proof, the Magic extraction and the characterisation of every cell in `cells/` (`CHECK_CELLS`), the direct runs of the six central cells at unseen points, the library, the Verilog models, the counter mapped onto it and simulated, its SDF, OpenSTA on every written file and Icarus with the SDF, the counter's timed paths against a transistor-level run, its power against OpenSTA (`check power`), the energy check, the datasheet, the ECSM check, the playback check, the half-TMAX proof, the plots, `cargo test`, `signoff run signoff/alcurve.toml`, the error histograms and their plots, then the pending list |

Neither command modifies a committed file. The committed datasheet `docs/datasheet-tt.md` is
written from the library in `build/` only by `make datasheet-doc RUN="..."`, whose RUN names
the run on its first line and must be given. The binary is `target/release/alcurve`, and the
commands of section 3 call it from the project's root. On two cores `make check` took
3099 s in run C1 of the CI budget (commit 1f1c0d9, with other jobs on the machine's other six
cores), and the steps that `make` runs (build, extract, sim, lib, verilog, counter, sdf and
datasheet) took 874 s of it. A second `make`, which found every cell's stored results up to
date and wrote the same library byte for byte, took 13 s on two cores (commit f409b9a, cores 2
and 3 of the project's machine, shared with other jobs).

`make check` runs every step even after one fails, prints each step's status and wall time,
and fails when any step failed. CI calls it through `.ci/run`. The test binaries are compiled
in the build-fault step, at the `fault` profile of `Cargo.toml` (opt-level 0) that signoff's
fault copies rebuild too, so the `cargo test` step only runs them. The integration tests form one
binary (`tests/suite/`), and each test is named by its module, for example
`sdf::gate_output_slew_is_the_greatest_over_its_inputs`.

## 2. Tools

The flow calls the following tools. Each is taken as the machine has it, except where the table
names what `scripts/setup.sh` installs.

| tool | used for |
|---|---|
| ngspice | every simulation |
| Magic (`magic`) | the extraction of each cell's layout, under the kit's own rc file |
| OpenSTA (`sta`) | reading every written Liberty and SDF file, and its own delay calculation against the SDF |
| Yosys with its ABC | the mapping of the counter and the clock-gate test |
| Icarus Verilog (`iverilog`, `vvp`) | the counter's testbench, with the kit's functional models and with the written models and SDF |
| `signoff` | sign-off of the written library |
| cargo (rustup in `/root/.rustup`) | the build; crates go into `.cargo-home/` of the clone |
| GNU patch | the planted counter netlists of the tests, and `signoff`'s faults (Debian's package `patch`, installed where missing) |
| python3 with matplotlib | the plots only, run by `.venv/bin/python` of the clone; `scripts/setup.sh` makes `.venv` with `python3 -m venv` (on Debian's python3 with the package `python3-venv`, installed where missing) and installs matplotlib into it from PyPI |

The kit is read from `$PDK_ROOT/sky130A`, and from `/opt/pdk/sky130A` where PDK_ROOT is unset
or empty. A folder without the kit fails every command that reads it, naming the path.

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
| `alcurve extract [--cell C]` | `cells/*.toml`, the kit's layouts (`mag/CELL.mag`) and SPICE netlist, `extract/extract.tcl` | `build/extracted/CELL.spice`, `build/extracted/ext/` (Magic's `.ext` files, raw netlists and logs); prints each cell's time, ports, devices and capacitors, and fails naming every cell whose ports or device count differ from the kit's subcircuit, whose netlist holds no capacitor, whose layout is missing or whose Magic run reports an error |
| `alcurve sim [--cell C] [--jobs N] [--force]` | `cells/*.toml`, the netlist of `signoff/alcurve.toml`, `build/tt/raw/` | `build/tt/run/CELL/` (deck, log), `build/tt/raw/CELL.json`; a cell whose stored results read and carry today's key (netlist, deck and grid) is not simulated again and gets one line saying so, and `--force` simulates every cell given |
| `alcurve lib` | `build/tt/raw/`, `signoff/pending`, the kit's LEF | `build/lib/tt/alcurve_tt.lib` |
| `alcurve rc` | the kit's tt Liberty and models, `templates/rc.sp` | `build/tt/rc/` (deck, log, waveforms, `rc.json`); prints each crossing, the 50 %, 10-90 % and energy figures against the closed form of an ideal RC, and fails naming every miss |
| `alcurve direct [--cell C] [--jobs N] [--force]` | as `alcurve sim`, `build/tt/direct/` | `build/tt/direct/run/CELL/`, `build/tt/direct/CELL.json`; stored runs are kept by key as in `alcurve sim`, and `--force` runs every cell given |
| `alcurve refine [--cell C] [--jobs N]` | as `alcurve sim`, `build/tt/raw/` | `build/tt/refine/CELL.json` (every run refine made), `build/tt/refine/intervals.csv` (the figure judged: a crossing or the transition, or an NLDM-only cell's delay or transition), the `[[grid]]` tables at the end of `cells/CELL.toml`; prints a line a round and a table per arc, and fails at the point budget naming the interval it did not split; without `--cell` it takes the cells with ECSM |
| `alcurve check tmax [--cell C] [--jobs N]` | as `alcurve sim`, `build/tt/raw/`, and for playback as `alcurve check playback` with `build/check/playback.csv` | `build/tt/step/CELL/`, `build/tt/step/playback/CELL/`; prints each edge's largest share of a tenth of the ECSM bound with its point, level and both times, and each played-back edge's largest share of a tenth of the playback bound with both path delays, and fails past 0.5 naming every miss, on raw results that are missing or of another deck, and on a missing or garbled playback CSV or a point it lacks (the CSV carries no key, so it must come from the last `alcurve check playback`); without `--cell` it takes the sample of dfrtp_4, dlxtn_1, dlclkp_1 and xor2_1 |
| `alcurve check energy [--cell C] [--jobs N]` | the written library, `build/tt/raw/`, `signoff/pending`, as `alcurve sim` | `build/tt/energy/CELL/`, `build/check/energy_tt.csv`; prints, at the largest load at the fastest and slowest slew and at the smallest load at the fastest slew, each point's internal energy from the grid run and from a run with a window three times as long, and the sum of the written groups of the event; fails past 2 fJ on either |
| `alcurve check ecsm [--cell C]` | the written library, `build/tt/direct/`, `build/tt/raw/`, `signoff/pending` | prints each edge's worst ECSM error and the worst share of the bound of each NLDM table; `build/check/ecsm_tt.csv`, `build/check/nldm_tt.csv` |
| `alcurve check playback [--cell C] [--jobs N]` | the written library, as `alcurve direct`, the netlists of buf_2 and dfxbp_2 | `build/tt/playback/run/CELL/` (deck, log), `build/check/playback.csv`; prints each edge's worst error and where, and the points where buf_2 was driven alone, and fails naming every edge that misses |
| `scripts/plot_ecsm.py` | `build/tt/raw/`, the plot waveforms of `build/tt/run/`, `build/tt/rc/rc.json` | `build/plots/CELL_ARC_EDGE_waves.png`, the ngspice waveform and the ECSM crossings at the four plot points of each arc and edge; `build/plots/rc_tt_*.png`, the RC proof |
| `alcurve histo [--report PATH --run TEXT]` | the written library, `build/signoff/alcurve/report.json`, `build/signoff/alcurve/models/reference.tt.csv`, `build/check/ecsm_tt.csv`, `build/check/nldm_tt.csv`, `build/check/playback.csv`, `build/check/paths.csv` | prints a histogram of signed errors for each arc class and source with its count, medians and worst; `build/check/histo_tt.txt`, `build/check/histo_tt.csv`, and with `--report` the same text in PATH under a line naming the run; fails naming every miss, and on a missing or garbled input or an arc of no class |
| `scripts/plot_histograms.py` | `build/check/histo_tt.csv` | `build/plots/histo_CLASS.png`, one panel a source |
| `alcurve sample --cell C --run TEXT` | as `alcurve lib` | `docs/samples/CELL_tt.lib`: the library's header, the templates the cell uses and the cell, under a first line that names the command and the run |
| `alcurve datasheet [--run TEXT] [--out PATH]` | as `alcurve lib` | `build/datasheet-tt.md` (or PATH), whose first line names the command and the run; `build/check/datasheet_tt.csv`; fails naming every arc with a missing table |
| `scripts/plot_energy.py` | `build/check/datasheet_tt.csv` | `build/plots/energy_CLASS.png`, one panel an arc and edge |
| `alcurve compare OLD NEW [--report PATH --run TEXT]` | two written libraries | prints, for each edge in both, the largest change of delay, transition and ECSM crossing with its point and how many entries changed, and names the edges of one library only; with `--report` the same text in PATH under a line naming the run; fails on a grid that differs, a table that one library lacks, time units that differ, and a missing or garbled library |
| `alcurve verilog` | the written library | `build/verilog/CELL.v`, one model a cell of the library with its function and a `specify` block at the reference point of the datasheet |
| `alcurve sdf [--netlist V] [--sdc SDC] [--out SDF] [--liberty LIB]` | the written library, `build/counter/counter_mapped.v`, `sta/counter.sdc` | `build/counter/counter.sdf` (with COND), `build/counter/counter_icarus.sdf` (without), `build/counter/counter.csv` (every instance arc and edge with its slew, load, delay and transition); prints each table lookup beyond a grid |
| `alcurve check sta [--netlist V] [--top MODULE] [--sdf SDF] [--sdc SDC] [--out DIR]` | the written library, `docs/samples/*.lib`, the counter (or V, linked as its module or MODULE), both SDF files, `sta/counter.sdc` (or SDC), `sta/*.tcl` | `build/check/sta_*.log`, `build/check/sdf_dcalc.csv`; fails on any OpenSTA warning or error, an arc not annotated, an SDF delay more than 1 % from OpenSTA's own, and a netlist that cannot be read without `--top` |
| `alcurve check icarus [--sdf SDF]` | `build/verilog/`, the counter, `build/counter/counter_icarus.sdf`, `tests/cases/counter.v`, `tests/cases/counter_tb.v`, `tests/cases/counter_sdf_probe.v` | `build/counter/icarus/` (image, logs, the shifted SDF); fails on an SDF error or warning, a mismatch against the RTL, a measured delay more than 1 ps from the SDF, or a shift that does not move the flop's delay by 10 ps |
| `alcurve check paths [--netlist V] [--sdf SDF] [--sdc SDC] [--out DIR]` | the written library, the kit's netlists and models, the counter, `build/counter/counter.sdf`, `sta/counter.sdc`, `sta/paths.tcl` | `build/tt/paths/` (deck, subcircuits, log, waveforms, the run's key), `build/check/paths.csv`, `build/check/paths.txt`, `build/check/sta_paths_*.log`; prints each flop's output edges, each glitch, each path in each cycle with its ngspice and OpenSTA arrivals, OpenSTA's worst arrival at each endpoint for information, and one flop stage against its table; fails on any path more than 10 % from ngspice, a stage past 5 % or 2 ps, and a run, report or path that cannot be read |
| `alcurve check power [--netlist V] [--sdf SDF] [--sdc SDC] [--out DIR]` | the written library, the kit's netlists and models, the counter, `build/verilog/`, `build/counter/counter_icarus.sdf`, `sta/counter.sdc`, `templates/power_tb.v`, `sta/power.tcl` | `build/tt/power/` (deck, subcircuits, log, waveforms, the run's key, the bench with its image and logs, `counter.vcd`, `sta_power.log`), `build/check/power_tt.csv`; prints each cell type's energy over the window from ngspice and from OpenSTA with their ratio, the total with its ratio, and each net whose toggles in the VCD differ from its threshold crossings in ngspice; fails past 10 % on the total, and on a run, VCD or report that cannot be read |
| `scripts/counter.sh all LIB OUT` (`make counter`) | `tests/cases/counter.v`, LIB, the kit's Verilog models, `tests/cases/counter_tb.v` | `OUT/counter_mapped.v`, `OUT/counter_stat.txt`, the Yosys scripts and logs, `OUT/counter_tb.log`; prints the cells used and the testbench's summary, and fails on a mapping error, a failed check or a mismatch; `map`, `check` and `simulate` run one stage |

`alcurve sim` fails, naming cell, arc, edge, slew and load, on a failed measurement, an ngspice
error, a glitch after a crossing, a wrong state before the event, an unsettled window, a cell
not quiet by the stop time or a missing point. `alcurve lib` writes every arc except those listed by name in `signoff/pending`.

Every input pin of the written library carries a `max_transition` and every output pin a
`max_capacitance`, so that OpenSTA's `report_check_types -max_slew -max_capacitance` flags a
slew or load beyond the characterised range. The value is the least, over the pin's tables, of
each table's last index value: index_1 of the timing and `internal_power` tables related to an
input and of the input's own `internal_power`, index_2 of an output's tables. The header's
`default_max_transition` is the least input value. An output also carries a `max_transition`,
the slowest entry of its transition tables, because within its inputs' limits and its own load
limit it reaches that value, and OpenSTA would otherwise hold it to the default (inv_1 Y reaches
1.9 ns at its largest load against the default of 1.5 ns). A pin with no table gets no limit of its own,
and `alcurve lib` fails on an index that is empty, does not ascend or ends at zero or below.

`alcurve compare` matches timing groups by cell, pin, related_pin, timing_type and `when`, and
ECSM crossings by grid point and level index. Index values, levels and time units are compared
as every other command compares index values, allowing rounding noise only. The relative change is taken over |old|, because an ECSM fall crossing can
precede the input threshold and so be negative. An entry counts as changed where |new - old|
exceeds 0.0005 ps, which is beyond print rounding.

`make counter` maps a 4-bit up counter onto the written library and simulates the result. Its
ports are listed below.

| port | direction | function |
|---|---|---|
| `clk` | input | rising-edge clock |
| `rst_n` | input | asynchronous clear, active low |
| `en` | input | count enable |
| `q[3:0]` | output | count |

Yosys runs `synth`, then `clockgate` (the enable becomes one dlclkp_1), `dfflibmap` and `abc`,
each with `-liberty` on the library, then `splitnets` and `opt_clean -purge`. The netlist is
then read back with the library as blackboxes and must hold no internal cell, exactly one
dlclkp_1 and four dfrtp_4, and only instances of cells that the library defines, with their
pins. It is kept as `counter_mapped.v` only when it passes. Yosys runs with a TMPDIR of its own,
a short folder under /tmp removed at the end. Its cache of the library for ABC is keyed by path
and reused while it is no older than the library in whole seconds, so a library copied in with
an older mtime would otherwise be mapped from the cache of the one before. The folder is kept
short because ABC, driven through a pipe without TERM, drops the start of an echoed command
line past about 60 columns, and Yosys then waits for ever for the echo of its `source` command.
A run under `cargo test` with the folder in `target/tmp` hung so.

The testbench simulates the mapped netlist with the kit's functional models (`FUNCTIONAL`, a
`UNIT_DELAY` of 1 ns) beside the RTL in Icarus Verilog and compares `q` in each of 64 cycles.
Its fixed stimulus resets with the enable high, counts through a wrap from 15 to 0, holds,
toggles the enable, clears the counter between two edges and counts through a second wrap. It
fails on any mismatch, on fewer cycles compared than planned, and where no wrap, hold or clear
while counting was seen.

### 3.1 Counter flow

The counter runs through the following commands in this order, each after `alcurve lib`. `make
check` runs them as its steps `verilog`, `counter`, `sdf`, `check-sta`, `check-icarus`,
`check-paths` and `check-power`.

```
alcurve verilog
bash scripts/counter.sh all build/lib/tt/alcurve_tt.lib build/counter
alcurve sdf
alcurve check sta
alcurve check icarus
alcurve check paths
alcurve check power
```

`alcurve verilog` writes one module a cell of the written library into `build/verilog/`, read
from the Liberty text itself. The function is plain Verilog as the Liberty groups state it: a
clocked block for an `ff` without clear or preset, a master and a slave latch for an `ff` with
them, a latch for `latch` and for the clock gate's `statetable`, and each output driven through
a `buf` of its `function` or `state_function`. The `specify` block holds one delay pair an arc, taken from the
arc's NLDM tables at the datasheet's reference point (0.1 ns and four buf_2 A inputs as
written, 7.683 fF in the library of run C1 of the CI budget, commit 1f1c0d9), in ns to 1 fs.
A combinational arc is written `(A +=> X)` (or `-=>`, `=>`), a clock arc
`(posedge CLK => (Q +: D))`, and a clear, which has
only a fall table, with its one figure `(negedge RESET_B => (Q +: RESET_B)) = (fall)`. An arc
with `when` becomes an `if` path, and each pin pair with `when` arcs also gets an `ifnone`
path with the slower state's figure on each edge. `signoff` reads the models (its logic check
simulates each against the transistors, and its liberty check holds each specify delay within
its tables' range), and `tests/suite/verilog_specify.rs` finds each written pair at the
reference point by its own interpolation of the tables.

Every latch of the models is an `always_latch` block, which runs once at time zero, so a clear
held low from the start keeps Q at 0 and an open latch follows D before any input has moved. An
`always @*` or edge block would wait for a change that a level set at time zero never gives, and
leave Q at x. The models therefore need SystemVerilog (`iverilog -g2012`). The master of a flop
is open while the clock is low and the slave while it is high. The clear and preset act on both,
so that a clear released while the clock is high keeps Q until the next rising edge.
`tests/suite/time_zero.rs` runs the benches of `tests/cases/time_zero/` with and without the
specify block: dfrtp_4 cleared from time zero, dlxtn_1 open from time zero, and dlclkp_1 with
its clock low from time zero, whose GCLK must pass the first pulse where GATE is high.

`sta/counter.sdc` gives the clock (10 ns, propagated through the clock gate), an input slew of
0.05 ns on every input and a load of 5 fF on every output. `alcurve sdf` reads its
`set_input_transition` and `set_load` lines, so the SDF, OpenSTA and the transistor-level run of
the counter share one slew and one load. It refuses any other form of those two commands.

The SDF gives one IOPATH a timing arc of each instance, in the header's time unit, at that
instance's own load and input slew. The load of a net is the sum of its fanout pins'
`rise_capacitance` on an output rise and `fall_capacitance` on a fall, plus the port load, as
OpenSTA sums them. A primary input takes the SDC's slew. Every other net takes, per edge, the
greatest transition over the combinational and clock arcs into its driver pin, because OpenSTA
propagates that figure. Clear and preset arcs are timed but their transition is not passed on.
On the counter this takes CLK to Q alone at Q0 (RESET_B to Q is slower), and both inputs at a
nand2_1 Y. A clock edge is written as `(posedge CLK)`, a clear as `(negedge RESET_B)` with an
empty rise. An arc with `when` carries its `sdf_cond` as COND (`B == 1'b0`). A point beyond a
table is extrapolated from the end interval, as OpenSTA does, and printed.

Icarus 13 stops annotating at `COND !B` and skips every COND IOPATH in the `B == 1'b0` form
without a word. It therefore reads `counter_icarus.sdf`, which has one IOPATH a pin pair carrying
the slower state's figure on each edge. OpenSTA applies such a plain IOPATH to both `when` arcs,
and `alcurve check sta` reads that copy as well.

`alcurve check sta` runs OpenSTA once for each file: each sample alone (a sample shares the
library's name), then the library with the counter and each SDF (`sta/read_sdf.tcl`), and last
the library with the counter and no SDF (`sta/sdf_vs_dcalc.tcl`). Any line that OpenSTA starts
with `Warning` or `Error` fails the step. `report_annotated_delay` must list every cell arc as
annotated, and exactly the arcs that the SDF names: the arc of each COND IOPATH, and every arc
between the pins of a plain one. The last run prints `report_dcalc` for every instance arc, and
each SDF delay must lie within 1 % of OpenSTA's delay of the same arc, input edge and sense.

The same check runs on a user's own mapped design. OpenSTA links the module that the netlist
defines, or the one that `--top` names, which a netlist the reader refuses (one with `assign`,
for example) must be given. It reads the SDC of `--sdc`, whose clock must name a port of the
design. `alcurve check paths` hands its own `--sdc` to OpenSTA in the same way. An example:

```
alcurve sdf --netlist tests/cases/sta_top/shift_pair.v --sdc tests/cases/sta_top/shift_pair.sdc --out build/shift_pair/shift_pair.sdf
alcurve check sta --netlist tests/cases/sta_top/shift_pair.v --sdc tests/cases/sta_top/shift_pair.sdc --sdf build/shift_pair/shift_pair.sdf --out build/shift_pair
```

`alcurve check icarus` compiles the models of the netlist's cells, the netlist, the RTL and
`counter_tb.v` with `iverilog -g2012 -gspecify`, beside `counter_sdf_probe.v`, which annotates
the SDF copy with `$sdf_annotate`. The counter testbench compares `q` with the RTL in each of its
64 cycles. The probe measures two instances: the flop that drives `q[0]` (CLK rise to Q, where
no clear came after the edge) and the first instance with a COND IOPATH, an xor2_1 (an input
to X where that input moved once and the other had been still for 2 ns). Each delay must equal
its SDF figure within 1 ps. At the counter's load the flop's SDF delay can lie close to its
specify figure (within 0.5 ps on the kit's plain netlists, 22.1 ps over it on the rise and
20.6 ps on the fall in run C1), so a second run annotates a copy with the flop's IOPATH 10 ps
later, and the flop's mean delay on each edge must move by 10 ps within 1 ps.

### 3.2 Timed paths

`alcurve check paths` holds OpenSTA's path arrivals on the written library against the same
mapped counter run at the transistor level. The deck (`templates/design.sp`) places each
instance as the kit's subcircuit of its cell, from the netlist that the characterisation uses,
with the supplies of the header's voltage map, the SDC's load of 5 fF on every output port and
a ramp at the SDC's slew of 0.05 ns on every input port. The clock ramp drives the dlclkp_1 CLK
pin directly, as OpenSTA's propagated clock sees it. One ngspice session runs the whole
stimulus with a step bound of 2 ps and writes every probed net at each time point.

The stimulus is fixed. Its clock period is 2.5 ns, a quarter of the SDC's, because every net of
the counter settles within 1.02 ns of its clock edge (run C1 of the CI budget, commit 1f1c0d9)
and an unconstrained arrival does not depend on the period. The ports move as the table below
gives them.

| clock edge | `rst_n` | `en` | count after the edge |
|---|---|---|---|
| before edge 1 | low from time zero, released 0.625 ns before edge 1 | high | 0 |
| 1 to 16 | high | high | 1 to 15, then 0 |
| 17 | high | low, from 0.625 ns before the edge to 0.625 ns before edge 18 | 0 (gated) |
| 18 | high | high | 1 |

Cycle k runs from the clock port's threshold crossing of edge k to that of edge k + 1, the last
to the end of the run. Each probed net other than a clock must lie within 10 % of VDD of a rail
at both ends of every cycle. A net that ends a cycle at its other level has settled there, and its arrival is
its last crossing of the output threshold of that edge, from the clock port's crossing. A net
that leaves its rail by more than 10 % of VDD and comes back within the cycle has glitched. It
is listed with its depth and the times at which it passed the 10 % level, and is never judged
as an edge.

The endpoints are the data pins of every flop and every output port. For each settled edge of
an endpoint, the edges of the flop outputs in its fan-in are applied in the order in which they
arrived, and the endpoint's function is evaluated from the written library after each one. The
last edge after which its value changed is the launching edge. The evaluated levels must equal
the measured ones before and after, or the check fails. OpenSTA then reports each path once
with the counter's SDF annotated and once with its own delay calculation (`sta/paths.tcl`,
`report_checks -unconstrained -rise_through Q -fall_to D` and the other combinations). No setup
arc is written yet, so every path is unconstrained. The reported path must pass the launching
pin's edge and end at the endpoint's edge. Every occurrence of a path, in every cycle, must lie
within 10 % of the ngspice arrival with either calculation. OpenSTA's worst arrival at each
endpoint edge, which runs through both `when` states of an xor2_1 and through glitches, is
printed for information only.

One flop stage is also held against its written table. The flop that drives `q[0]` is timed in
the same run from its CLK pin's input threshold to Q's output threshold, at its CLK pin's
measured slew and at the load of its real fanout as the SDF writer sums it. Each edge must lie
within 5 % or 2 ps, whichever is larger, of `cell_rise` or `cell_fall` interpolated there, so
that a load scaled wrongly or an edge swapped in the deck writer is caught.

The figures below come from run C1 of the CI budget (commit 1f1c0d9). The run timed 63 settled
edges on 16 paths. OpenSTA gave the same arrival with the SDF and with its own delay calculation
on every path but `q[1]` rise, where the two differ by 0.1 ps. Every data path is launched by
`q[0]`'s flop, because the count's lowest bit moves on every edge. The worst error is +1.49 %
(`_18_/D` rise in cycle 11, 821.2 ps in ngspice against 833.4 ps), against the bound of 10 %.

The table gives each path with its arrivals. A range covers the cycles in which the path settled.

| launch | endpoint | cycles | ngspice (ps) | OpenSTA with SDF (ps) | OpenSTA own (ps) | worst error |
|---|---|---|---|---|---|---|
| `_16_/Q` rise | `_16_/D` fall | 9 | 654.1 to 654.9 | 659.9 | 659.9 | +0.89 % |
| `_16_/Q` fall | `_16_/D` rise | 8 | 770.8 to 771.0 | 781.9 | 781.9 | +1.44 % |
| `_16_/Q` rise | `_17_/D` fall | 4 | 682.8 to 682.9 | 688.3 | 688.3 | +0.80 % |
| `_16_/Q` rise | `_17_/D` rise | 5 | 750.6 to 751.5 | 758.7 | 758.7 | +1.08 % |
| `_16_/Q` rise | `_18_/D` fall | 2 | 851.5 to 851.6 | 854.1 | 854.1 | +0.31 % |
| `_16_/Q` rise | `_18_/D` rise | 2 | 821.2 to 824.5 | 833.4 | 833.4 | +1.49 % |
| `_16_/Q` rise | `_19_/D` fall | 1 | 907.1 | 914.7 | 914.7 | +0.84 % |
| `_16_/Q` rise | `_19_/D` rise | 1 | 996.4 | 989.8 | 989.8 | -0.66 % |
| `_16_/Q` fall | `q[0]` fall | 8 | 706.7 to 707.4 | 714.3 | 714.3 | +1.07 % |
| `_16_/Q` rise | `q[0]` rise | 9 | 618.4 to 619.1 | 621.8 | 621.8 | +0.54 % |
| `_17_/Q` fall | `q[1]` fall | 4 | 702.8 to 703.0 | 707.2 | 707.2 | +0.62 % |
| `_17_/Q` rise | `q[1]` rise | 4 | 611.5 to 611.8 | 614.0 | 614.1 | +0.43 % |
| `_18_/Q` fall | `q[2]` fall | 2 | 691.8 to 692.0 | 695.0 | 695.0 | +0.46 % |
| `_18_/Q` rise | `q[2]` rise | 2 | 599.6 to 599.8 | 601.1 | 601.1 | +0.26 % |
| `_19_/Q` fall | `q[3]` fall | 1 | 697.6 | 700.6 | 700.6 | +0.42 % |
| `_19_/Q` rise | `q[3]` rise | 1 | 606.5 | 607.1 | 607.1 | +0.10 % |

Twelve glitches were listed and not judged. Cycle k holds the count reached at edge k. In
cycles 2, 6, 10 and 14 (counts 1 to 2, 5 to 6, 9 to 10 and 13 to 14) `_17_/D`, the xor2_1 of
`q[0]` and `q[1]`, falls to 0.57 V and is back above 1.62 V 244 ps later. In cycles 4, 8, 12
and 16 it rises to 0.45 V. `_19_/D` falls through its whole swing to -0.12 V for 380 ps in
cycle 8 and rises to 1.23 V in cycle 16, and `_18_/D` dips to 1.60 V in cycles 4 and 12.
OpenSTA's worst arrival at an endpoint lies up to 30 % over the latest settled edge there
(`_17_/D` fall, 886.0 ps through `q[0]` falling, against 682.9 ps), as the design review found.
In the flop stage (`_16_`, CLK to Q at 100.5 ps of CLK slew into 14.33 fF) the table lies up to
10.79 ps under ngspice on the rise (451.01 ps against 461.80 ps) and up to 6.67 ps under on the
fall (543.66 ps against 550.33 ps), against bounds of 23.09 and 27.52 ps.

The step bound was tried on a stored deck of the kit's plain netlists, with TMAX edited. Run
again at 1 ps, no arrival moved by more than 0.141 ps and no stage delay by more than 0.05 ps.
At 5 ps the largest move was 1.04 ps, and two of the shallow glitches were not seen. The same
check at the SDC's period of 10 ns gave the same 126 rows within 0.68 ps. It has not been
repeated on the extracted netlists.

The run folder keeps a hash of the deck and the subcircuits. While they are unchanged, a later
check reads the stored run again and says so, which lets the tests judge planted copies of the
SDF without a second transistor-level run.

### 3.3 Power of the counter

`alcurve check power` holds OpenSTA's `report_power` on the written library against the supply
energy of the same mapped counter at the transistor level, over the same stimulus.

The deck is the deck of `alcurve check paths` (`templates/design.sp`): the kit's subcircuits,
the supplies of the header's voltage map, the SDC's load on every output port and a ramp at the
SDC's slew on every input port. The VPWR pins of each cell type are joined to a source of their
own, so that each type's supply charge is integrated apart; the other supplies are shared. One
ngspice session on one thread runs the stimulus with a step bound of 10 ps, writes every net at
each time point, and integrates each VPWR source's current over the window (`meas tran ...
integ`). A type's energy is VDD times the charge that its source delivered, and the total is
their sum. Run on the deck of check paths stretched to the SDC's period, on the kit's plain
netlists, the total moved by 0.014 % from 10 ps to 2 ps and by 0.7 % from 10 ps to 50 ps. A
failed measure, a missing or garbled figure, a charge that the supply did not deliver, an
ngspice error line and a missing end of the deck each fail the step, naming the source.

The stimulus is that of check paths, at the SDC's period of 10 ns and over 20 rising edges.

| clock edge | `rst_n` | `en` | count after the edge |
|---|---|---|---|
| before edge 1 | low from time zero, released 2.5 ns before edge 1 | high | 0 |
| 1 to 16 | high | high | 1 to 15, then 0 |
| 17 | high | low, from 2.5 ns before the edge to 2.5 ns before edge 18 | 0 (gated) |
| 18 to 20 | high | high | 1 to 3 |

The period is the SDC's, because OpenSTA takes the activity of the clock gate's CLK pin from the
SDC's clock, not from the VCD, and warns where the VCD's clock period differs from the SDC's by
more than 10 %. The step fails where the SDC gives another period. The window runs from the
start of edge 1's ramp to the start of the ramp that edge 21 would have, 20 whole cycles
(200 ns) after the reset. The transistor-level run takes about a minute of one core.

Icarus (`iverilog -g2012 -gspecify`) runs the same netlist with the written Verilog models,
annotated with `build/counter/counter_icarus.sdf` as in `alcurve check icarus`. The bench is
written into the run folder from `templates/power_tb.v`. Each input port moves at the time at
which its ngspice ramp crosses the input threshold, to 1 fs, and takes its level at time zero
one delta after the models' always blocks wait, so that the clear and the clock gate's latch
see it. The VCD (`build/tt/power/counter.vcd`) covers the window alone: it opens at the
window's start, and a marker of the bench moves at its end, so that its first and last time
stamps bound the window. A net of the design that is x or z in it fails the step. Under the SDF,
paths of unequal delay glitch in the VCD, and OpenSTA counts each glitch as two toggles. Each net
whose toggles in the VCD differ from its threshold crossings in ngspice is printed for
information.

OpenSTA (`sta/power.tcl`) reads the written library, the netlist and the same SDC, then the VCD
with `read_vcd -scope counter_power_tb/dut`, and prints `report_activity_annotation`,
`report_power` and `report_power -instances` of every instance. Every pin of the design must
take its activity from the VCD. Every line of the three reports is read: a line of no known
form, a row whose total is not the sum of its parts, an instance missing or listed twice,
instances that do not sum to the design's total, and any line that OpenSTA starts with
`Warning` or `Error` fail the step. Each instance's power times the window's length is its
energy over the window, summed by cell type.

The bound is 10 % of ngspice's total energy on either side, |OpenSTA - ngspice| / ngspice. Each
cell type's two figures and their ratio, and those of the logic cells together, are printed for
information. `build/check/power_tt.csv` holds one row a cell type and one total row: the window,
ngspice's energy, OpenSTA's energy with its internal, switching and leakage parts, in fJ, and
their ratio.

The check of run C1 of the CI budget (commit 1f1c0d9) gave the figures below, over 200 ns.

| cell type | instances | ngspice (fJ) | OpenSTA (fJ) | ratio |
|---|---|---|---|---|
| dfrtp_4 | 4 | 5926.0 | 5595.1 | 0.944 |
| dlclkp_1 | 1 | 1490.6 | 1506.6 | 1.011 |
| inv_1 | 2 | 168.5 | 176.5 | 1.047 |
| nand2_1 | 1 | 172.7 | 293.4 | 1.699 |
| nor2_1 | 1 | 62.5 | 87.5 | 1.400 |
| xor2_1 | 3 | 448.6 | 331.2 | 0.738 |
| total | 12 | 8268.9 | 7990.4 | 0.966 (-3.37 %) |

On the kit's plain netlists, run U of the CI budget (commit c05628c) gave 4538.1 fJ from ngspice
and a total ratio of 0.991, and the library of run R, before the energy window closed on a quiet
cell, gave 0.952, with dfrtp_4 at 0.908. In run C1 the logic cells together come to 1.043, and
nand2_1 and nor2_1 lie far over, because the VCD and ngspice do not see the same glitches. Net
`_05_`, the output of nand2_1, toggles 19 times in the VCD and crosses its threshold 9 times in
ngspice, `_06_`, the output of nor2_1, 8 against 4 times, and `_02_` 9 against 5 times. OpenSTA
counts each glitch of the VCD as two full toggles, while in ngspice some of them never reach the
threshold. Nets `_01_` and `_03_` go the other way, 10 and 4 toggles in the VCD against 20 and 6
crossings in ngspice, and xor2_1, which drives both, lies 26 % under. Why the VCD holds fewer
there was not looked into.

The run folder keeps a hash of the deck and the subcircuits, as that of check paths does. While
they are unchanged, a later check reads the stored run again, and Icarus and OpenSTA run anew.
`cargo test` holds the integration against a hand calculation: an ideal cell of switched
conductances (`tests/cases/power/charger.sp`) charges a 100 fF port load from VPWR on each
rising clock edge of the same stimulus and empties it into VGND on each fall, and the window's
energy must lie within 1 % of 20 C VDD².

## 4. Cells

The eleven cells of the statement of work are described in `cells/` and written to the
library, as the table below lists them. The six central cells carry ECSM waveforms beside their
NLDM tables. buf_2 and the four counter support cells are NLDM only.

| cell | pin | related_pin | timing_type | timing_sense | edges | side states |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | Q | CLK | rising_edge | non_unate | rise, fall | none |
| sky130_fd_sc_hd__dfrtp_4 | Q | RESET_B | clear | positive_unate | fall | CLK and D, four states |
| sky130_fd_sc_hd__dfxbp_2 | Q, Q_N | CLK | rising_edge | non_unate | rise, fall | none |
| sky130_fd_sc_hd__edfxtp_1 | Q | CLK | rising_edge | non_unate | rise, fall | none (only DE = 1 moves Q) |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK | rising_edge | non_unate | rise, fall | D, SCD and SCE, four states an edge |
| sky130_fd_sc_hd__buf_2 | X | A | combinational | positive_unate | rise, fall, NLDM only | none |
| sky130_fd_sc_hd__inv_1 | Y | A | combinational | negative_unate | rise, fall, NLDM only | none |
| sky130_fd_sc_hd__nand2_1 | Y | A, B | combinational | negative_unate | rise, fall, NLDM only | none (the other input high) |
| sky130_fd_sc_hd__nor2_1 | Y | A, B | combinational | negative_unate | rise, fall, NLDM only | none (the other input low) |
| sky130_fd_sc_hd__xor2_1 | X | A (B) | combinational | positive_unate `when "!B"` (`"!A"`) | rise, fall, NLDM only | none |
| sky130_fd_sc_hd__xor2_1 | X | A (B) | combinational | negative_unate `when "B"` (`"A"`) | rise, fall, NLDM only | none |
| sky130_fd_sc_hd__dlxtn_1 | Q | D | combinational | positive_unate | rise, fall | none (GATE_N low) |
| sky130_fd_sc_hd__dlxtn_1 | Q | GATE_N | falling_edge | non_unate | rise, fall | none (D opposite to the stored Q) |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK | combinational | positive_unate | rise, fall | the fall with GATE high or low, two states |

Every cell is simulated on its own Magic extraction of the kit's layout, which carries the
diffusion areas and perimeters of every device and the wiring capacitance that the kit's SPICE
netlist lacks. `alcurve extract` runs `extract/extract.tcl` in Magic under the kit's
`sky130A.magicrc` and writes `build/extracted/CELL.spice` (`ext2spice lvs`, `cthresh 0`,
format ngspice, scale off). Sizes are in um and are read under the decks' `.option
scale=1.0u`, as the kit's netlist is. The extract path is set to `build/extracted/ext/` before
`extract all`, because Magic would otherwise write each `.ext` file beside the kit's layout.
Magic numbers and orders the capacitors differently from run to run, and the netlist's hash
keys every result taken on it, so the capacitors are written sorted by their two nets (each
pair in name order, then by the value's text) and numbered again from C0, with values as Magic
gives them. A netlist whose ports or device count differ from the kit's subcircuit, or that
holds no capacitor, is not written.

The netlist is one setting. `[library] extracted = "build/extracted/{cell}.spice"` in
`signoff/alcurve.toml` gives signoff the same files and makes them the default of every deck
of the flow (sim, direct, refine, pin capacitance, input energy, leakage, check energy,
playback, half TMAX, and the counter's paths and power decks). `alcurve --netlist plain` takes
the kit's SPICE instead, for a comparison. This option goes before the command, because `sdf`
and the checks of a mapped design take a `--netlist` of their own. On dfxbp_2 CLK->Q rise at 0.122474 ns and 12.0844 fF
the 50 % delay is 382.67 ps on the extracted netlist and 271.93 ps on the kit's
(`extracted::dfxbp_2_on_each_netlist_against_an_independent_deck`, within 0.1 % of an
independent deck at reltol 1e-5, which gave 382.8 and 271.8 ps).

Every cell carries `internal_power` on each output for each related pin (on xor2_1, for each
related pin and `when`), on each input that
has events moving no output (every input but those of buf_2, inv_1 and xor2_1, whose output follows
them in every state), `cell_leakage_power` and a
`leakage_power` group with `when` for each state of its inputs and stored value. The written
dlxtn_1 is kept in `docs/samples/sky130_fd_sc_hd__dlxtn_1_tt.lib`, generated by `alcurve sample`
from the run that its first line names, so that every group can be read without running the
flow. The datasheet gives delay, slew, energy and power-delay product of every arc, and names
its run on its first line. `make` writes it as `build/datasheet-tt.md`, and the committed copy
`docs/datasheet-tt.md` changes only through `make datasheet-doc`.

dlxtn_1 carries a `latch ("IQ", "IQ_N")` group with enable `!GATE_N` and data_in `D`, and
GATE_N is its clock pin. dlclkp_1 is written as Yosys's `clockgate -liberty` and OpenSTA read
an integrated clock gate: `clock_gating_integrated_cell : "latch_posedge"`, the attributes
clock_gate_clock_pin, clock_gate_enable_pin and clock_gate_out_pin on CLK, GATE and GCLK, an
internal pin M0 for the latch node, a statetable that makes M0 follow GATE while CLK is low
and hold while it is high, and GCLK's state_function `CLK & M0`. Its rising edge is taken with
the enable latched high. A test maps one register with enable through `clockgate -liberty` on
the written library and finds exactly one dlclkp_1.

xor2_1 has one arc a level of the other input, and each is simulated in exactly the state that
its `when` names. Its `sdf_cond` gives the same condition in SDF's form (`B == 1'b0`), as
OpenSTA matches it. Inside the project such an arc is named by its pins and the levels of its
condition (`X-A.B0`), in run labels, raw results, cell file grids and pending keys alike. The
cell files and the writer both refuse a `when` that is not a conjunction of other inputs, an
`sdf_cond` that names another condition, an arc whose `timing_sense` is not the one that the
output's function gives under its `when` (or that the function does not allow there at all), and
an edge whose init phases leave the cell in another state or give another output edge. Liberty's
precedence is followed in the functions: inversion, then XOR, then AND, then OR. The two states
of xor2_1 give tables far apart, which `tests/suite/when_arcs.rs` holds in the written library
at grid points both grids share. In the library of run C1 of the CI budget (commit 1f1c0d9),
with the other input high X falls through the series nfets 3.7 to 3.8 times as fast as through
the internal NOR stage at 10 ps and 0.5 fF (3.715 from A, 3.785 from B), the order turns at
76.9 fF (1.108 and 1.131 the other way), and at 1.5 ns and 0.5 fF X rises 2.5 times as fast
with the other input low (2.455 and 2.508). A swap of the two states' tables is the `[[fault]]`
`swapped_when_xor2_1`. No arc without `when` is written beside the split ones. OpenSTA and Yosys
read the split arcs as they are. ABC reads every timing group of a pin pair, keeps the worst of
each table and takes the first group's sense, so it sees xor2_1 as positive_unate. The counter's
mapping and simulation are correct with it.

The ff group of each flop carries the project's own next_state (and clear for dfrtp_4), which
the logic check of `signoff` holds against the transistors. The scan pins of sdfxtp_1 carry
`nextstate_type`, and the cell has a `test_cell` group that holds the flop without its scan mux.

## 5. Method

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

An NLDM-only cell is measured at the header's thresholds alone (20, 50 and 80 % at tt), which is
all that its tables read. The ladder's outer levels are not crossed once by every such output.
In the `alcurve sim` run of 2026-12-20 on the kit's plain netlists, an A fall of xor2_1 with B
low at 10 ps into 0.5 fF first pulled X down to 1.674 V by coupling, then lifted it to 1.973 V
as the internal NOR node rose, and only then let it fall. The 95 % level was crossed twice and
the run refused as a glitch, while the thresholds are each crossed once.

The engine is proved on an ideal resistor that charges a load capacitor from VPWR, with a
conductance that follows the input ramp (`templates/rc.sp`). `alcurve rc` runs it through the
same deck templates, runner and log reader as the cells, with R = 10 kohm, loads of 0.1 and
0.2 pF (RC of 1 and 2 ns) and input ramps of 5 and 9 ps. Every ladder crossing must lie within
1 % of the closed-form response of an RC to a ramp, the 50 % crossing within 1 % of ln2·RC,
the 10-90 % time within 1 % of ln9·RC, and the supply energy within 2 % of C·VDD².

The ECSM waveforms are held against direct ngspice runs at points that no grid holds.
`alcurve direct` draws 24 points an arc with a fixed seed: 6 off the grid in slew only, 6 in
load only, 8 in both axes, and 2 in the last interval of each axis. An off-grid coordinate
keeps at least 1 % of its interval from every grid value. The runs are keyed by a hash of the
netlist, the deck and the grid, and are not made again while the key holds. `alcurve check
ecsm` interpolates each level's crossing time bilinearly in slew and load, as OpenSTA reads a
table, and compares it with the direct run. The worst error of an edge must not exceed 5 % of
the direct crossing's magnitude or 2 ps, whichever is larger. The check also fails on a
written waveform that is not monotone, and names each edge that misses.

The same points hold the NLDM tables. At each unseen point the check interpolates the edge's
cell_rise or cell_fall and rise_transition or fall_transition as the library is read, and
compares them with the direct run's delay (the crossing of the output threshold) and transition
(the time between the slew thresholds divided by slew_derate_from_library). Thresholds, derate
and time unit are read from the written library. A point folded from side states is held to
the widest transition over them, as the tables are written. The bound is the ECSM bound, 5 %
of the direct value or 2 ps. The check prints each edge's worst share of the bound for each
table beside its ECSM line, fails naming the cell, arc, edge, table, point and both values, and
writes every comparison to `build/check/nldm_tt.csv`.

The table below gives each ECSM edge's worst error at the unseen points as a share of the
bound, for the waveform (any level) and for the delay and transition tables. The figures are
those of the check-ecsm step of run C1 of the CI budget (commit 1f1c0d9). A share above 1 is a
miss.

| cell | arc | edge | ECSM | delay | transition |
|---|---|---|---|---|---|
| dfrtp_4 | CLK->Q | rise | 0.28 | 0.20 | 0.14 |
| dfrtp_4 | CLK->Q | fall | 0.29 | 0.20 | 0.26 |
| dfrtp_4 | RESET_B->Q | fall | 0.30 | 0.12 | 0.38 |
| dfxbp_2 | CLK->Q | rise | 0.32 | 0.28 | 0.07 |
| dfxbp_2 | CLK->Q | fall | 0.33 | 0.28 | 0.10 |
| dfxbp_2 | CLK->Q_N | rise | 0.27 | 0.19 | 0.10 |
| dfxbp_2 | CLK->Q_N | fall | 0.28 | 0.23 | 0.16 |
| dlclkp_1 | CLK->GCLK | rise | 0.26 | 0.24 | 0.17 |
| dlclkp_1 | CLK->GCLK | fall | 0.30 | 0.18 | 0.41 |
| dlxtn_1 | D->Q | rise | 0.19 | 0.15 | 0.08 |
| dlxtn_1 | D->Q | fall | 0.23 | 0.20 | 0.08 |
| dlxtn_1 | GATE_N->Q | rise | 0.25 | 0.22 | 0.07 |
| dlxtn_1 | GATE_N->Q | fall | 0.32 | 0.29 | 0.06 |
| edfxtp_1 | CLK->Q | rise | 0.33 | 0.30 | 0.05 |
| edfxtp_1 | CLK->Q | fall | 0.37 | 0.31 | 0.40 |
| sdfxtp_1 | CLK->Q | rise | 0.26 | 0.20 | 0.02 |
| sdfxtp_1 | CLK->Q | fall | 0.27 | 0.22 | 0.09 |

The largest transition share, 0.41, lies on the 2 ps floor of the bound (dlclkp_1 CLK->GCLK
fall at 0.2184 ns and 1.30 fF, direct 24.68 ps against 25.49 ps in the table). On the kit's
plain netlists, the check of commit f88e0cf on the build folder of run Q (commit 3edc2cc) gave
the largest transition share as 0.69, at dfrtp_4 RESET_B->Q fall (slew 0.1083 ns, 22.1 fF,
direct 74.24 ps against 71.68 ps in the table), and the largest delay share as 0.43 (edfxtp_1
CLK->Q rise). These equal the figures of the repair request for the NLDM tables (section 4,
from the CI build of d3d88af) to the second decimal.

`alcurve refine` chooses each arc's grid. Its test points are the midpoint of every slew
interval at each grid load and the midpoint of every load interval at each grid slew. At each
test point, level and edge, the crossing time interpolated bilinearly from the grid is held
against a direct run. An interval whose worst error exceeds half the ECSM bound gets its
midpoint added to its axis (the new row or column was already run as test points), and the
rounds go on until no interval exceeds half the bound. The midpoint is the arithmetic one,
rounded to six digits as the kit's indices are. The kit's axes step roughly geometrically,
but the table is interpolated linearly in the index, and the error of a linear interpolation
of a smooth curve peaks at the arithmetic midpoint of its interval; a geometric midpoint would
sit at about a third of a kit interval and miss that peak. Splits are spent worst first across
the cells given, under a budget of 64 grid points a table on average over the edges refined,
for the whole library. When the next split would pass it, refine writes what it chose and
fails naming the cell, arc, axis and interval. Every run is kept in `build/tt/refine/CELL.json`,
keyed like the direct runs, so that no point is simulated twice. The grid points come from
`build/tt/raw/` where the raw results carry the key of the deck that `alcurve sim` would write
today (a hash of the netlist, the deck and the grids) and their grid is the arc's. Raw results
under another key, or from before keys, are not used. The chosen grids and every test point run (as
`refine_points`, which the unseen points keep clear of) go below a ruled line at the end of the
cell file, which names the date, the command, the worst ratio left and the points used; the
text above that line is kept byte for byte.

The grids of the six central cells were chosen on the extracted netlists, from the kit's grids,
by `alcurve refine --jobs 4` (2026-12-21, 682 s). Its first round of 1428 runs found 5 of 108
intervals over half the bound and split them: the load intervals 16.6..53.35 fF (0.73, the
worst, on the transition at 1.5 ns and 35.0 fF, direct 135.91 ps against 130.96 ps
interpolated) and 53.35..171.5 fF (0.59) and the slew interval 0.6507..1.5 ns (0.55) of dfrtp_4
RESET_B->Q fall, and the slew intervals 0.6507..1.5 ns (0.65) and 0.2823..0.6507 ns (0.51) of
dlclkp_1 CLK->GCLK. The second round of 146 runs split the clear arc's slew interval
0.6507..1.075 ns (0.71), and the third, of 26 runs, split nothing. The worst interval left is
0.46 of the bound (dlclkp_1 CLK->GCLK fall, slew 0.1225..0.2823 ns). The clear arc therefore
has a 9x9 grid (slews by loads) and dlclkp_1 a 9x7 grid, every other arc keeps the kit's 7x7
indices, and 893 of the 1088 points of the budget are used. The cell files hold 84 refine
points an arc (110 for dlclkp_1 and 144 for the clear arc).

Refine also judges each edge's transition at every test point (the time between the slew
thresholds divided by the derate) against its own bound, as it judges a crossing. Two
crossings that each stay inside their bound can still move a transition past its own, because a
transition is short against the crossings it is taken from. Three of the six splits above, and
the worst interval left, are on the transition. On the kit's plain netlists, the first round of
`alcurve refine --jobs 6` (2026-12-20) had found three intervals of dfrtp_4 RESET_B->Q fall over
half the bound on the transition, the worst at 1.33 (slew 0.2823..0.6507 ns at 0.5 fF,
direct 39.21 ps against 41.87 ps interpolated).

A named NLDM-only cell is refined too. Its test points are judged on the delay and the
transition that its tables hold, against the same bound, in place of each crossing. On the kit's
plain netlists and 7x7 grids `signoff` found nand2_1 A->Y fall between points 5.8 % from ngspice
(72.9 ps against 77.43 ps at 466.5 ps and 2.392 fF), so the support cells are refined apart from
the central cells, with a budget of their own of 64 points a table. On the extracted netlists
`alcurve refine --jobs 3 --cell inv_1 --cell nand2_1 --cell nor2_1 --cell xor2_1 --cell buf_2`
(2026-12-21) refined the four support cells and buf_2 from the kit's grids, with 1280 points
over their 20 edges. Its first round of 1680 runs found 48 of 120 intervals over half the
bound (worst 1.85, the delay of nor2_1 B->Y fall, slew 0.6507..1.5 ns) and split 19 of them.
The second round of 844 runs left 31 of 139 intervals over half the bound, the worst at 0.66
(nor2_1 B->Y fall, slew 0.1225..0.2823 ns), and stopped at the budget with 1274 of 1280 points
used. The table gives each arc's grid and its worst interval left as a share of the bound.

| cell | arc | grid | worst left |
|---|---|---|---|
| inv_1 | A->Y | 9x11 | 0.63 |
| nand2_1 | A->Y | 9x8 | 0.63 |
| nand2_1 | B->Y | 9x7 | 0.63 |
| nor2_1 | A->Y | 9x7 | 0.61 |
| nor2_1 | B->Y | 9x9 | 0.66 |
| xor2_1 | A->X when !B | 7x7 | 0.60 |
| xor2_1 | A->X when B | 8x7 | 0.64 |
| xor2_1 | B->X when !A | 7x7 | 0.57 |
| xor2_1 | B->X when A | 8x7 | 0.66 |
| buf_2 | A->X | 7x7 | 0.62 |

buf_2 keeps the kit's indices only because the budget ran out before its worst interval,
0.62 of the bound, was reached. The NLDM-only cells have no unseen points. The arc checks of
`signoff` hold them, and in run C1 of the CI budget (commit 1f1c0d9) their worst error there
was +3.43 % (nor2_1 B->Y fall, the transition between grid points).

Each ECSM waveform is played back in ngspice against the transistor netlist, because neither
OpenSTA nor Yosys reads it. `alcurve check playback` runs one session a cell over every grid
point of every ECSM edge, with the cell's stimulus and the side state characterised at that
point. Each output of the
cell drives the A pin of a buf_2 and a capacitor that makes up the grid load (the grid load
less buf_2's A capacitance in the written library), and each buf_2 drives the D pin of a
dfxbp_2 held with CLK low. Beside it in the same transient, a PWL source drives another buf_2
and dfxbp_2. Its breakpoints are the point's ECSM crossing times, placed from the event input's
threshold crossing, with a rail point before the first level and after the last on the line
through the two nearest crossings. Where the grid load is below buf_2's input capacitance, no
capacitor is added and the waveform is the ECSM interpolated bilinearly at that capacitance;
the check names these points. The path delay runs from the event input's threshold crossing
to buf_2's X at the output threshold, and the played-back path must lie within 10 % of the
transistor path's. The buf_2 stage alone (its input at the output threshold to X at the
output threshold) is reported beside each path. Each point runs at twice the cell deck's
step rule under the same 10 ps cap, because the playback bound holds the cell's delay and
buf_2's and so is at least twice the unseen-point bound of the cell's own crossing. Its
window ends 0.3 ns after the played-back waveform reaches its rail, which is well after X
crosses its threshold. buf_2 is characterised as a support cell,
with NLDM tables only and its A capacitance taken while X follows the ramp.

Where several side states give the same edge (the other inputs of a scan flop, the clock and
data while a clear is asserted, the enable while a clock gate's output falls), every state is
run at every grid point in the cell's session. At each point the state whose output crosses the
output threshold last is the slowest, and the point takes its delay, ECSM waveform and energy
from that state. Where states tie in delay but differ in energy, the written energy follows
whichever state is slowest at each grid point, and between grid points it matches no state.
dlclkp_1's GCLK fall is such a case, and draws far more with GATE low, where the latch opens,
than with GATE high. The point's transition is the widest over the states, which may be another
state's.
States whose delays nearly tie can differ by a third in transition, so a transition taken from
the slowest state would jump where that state changes. On dfrtp_4's clear into 1.6 fF, CLK high
is slowest up to a slew of about 0.47 ns and D low beyond it, and at 0.4665 ns the two give
432.1 ps and 430.8 ps of delay but 32.2 ps and 42.7 ps of transition (the four states at five
slews and two loads, cut from the deck of `alcurve refine` and run with ngspice on the kit's
plain netlists on 2026-12-20). Under the earlier rule, which
took the transition from the slowest state too, `alcurve refine` found that interval 6.03 times
the bound and split it again each round without closing it. Note that the ECSM waveform of a
folded point stays the slowest state's, so near such a change its time between the slew
thresholds can be shorter than the written transition. In the raw results of run C1 of the CI
budget (commit 1f1c0d9) the largest gap is 31.42 ps (dfrtp_4 RESET_B->Q fall at 1.5 ns and
5.17 fF, 63.61 ps against 95.03 ps), then 0.17 ps on dlclkp_1 CLK->GCLK fall, and sdfxtp_1's
gaps are 0.03 ps at most. The raw results keep each state's delay at every point, the
state chosen at each point, the widest transition trip and the largest spread between states
at a point, and the log of `alcurve sim` prints how often each state was the slowest.
`alcurve direct`, `alcurve refine` and `alcurve check tmax` run every state at their own points
and fold them in the same way. Raw results carry a key, a hash of the netlist, the deck, the
grids and the fold rule, as the direct runs do.

Each point's transient runs with a step bound TMAX of 1 ps plus a 40th of the output's expected
10-90 % time (2.2 times the drive estimate times the load), at most 10 ps. `alcurve check tmax`
proves the numerical error. It runs the fastest and the slowest point of every arc (first slew
and load, last slew and load) again at half TMAX and judges every crossing that the raw results
hold, which is the whole ladder for a cell with ECSM and the header's thresholds for an
NLDM-only cell. A crossing's share is its move over a tenth of the ECSM bound at its half-TMAX
time, and no share may exceed 0.5, because the step bound may grow only while its error stays
within half of what the unseen-point proof allows it. Without `--cell` the command runs a fixed
sample that holds every arc class: dfrtp_4 (flop and clear), dlxtn_1 (latch-d and latch-enable),
dlclkp_1 (clock-gate) and xor2_1 (combinational, NLDM only). A cell whose raw results are
missing, or were made by another deck, fails. On the kit's plain netlists a cap of 20 ps failed
the earlier form of this proof, in which a share of 1 passed (2.4 ps at the first crossing of
CLK->Q fall at slew 1.5 ns and 0.551 pF, against 2.2 ps allowed; `alcurve check tmax --cell
sky130_fd_sc_hd__dfrtp_4`, 2026-12-19), so the cap is 10 ps.

A proof whose bound is k times the unseen-point bound runs its points at k times the rule's
step bound below the same cap, and at most at twice it. Playback is the one such proof
(10 % of the path against 5 % of the cell's crossing, k = 2). `alcurve check tmax` plays
back the fastest and the slowest grid point of every ECSM edge of its sample again at half
of the playback step, cap included, and holds the transistor path and the played-back path
to half of a tenth of the playback bound against the rows of `alcurve check playback`.

In run C1 of the CI budget (commit 1f1c0d9), `alcurve check tmax` passed on all 17 crossing
edges of its sample and on the 9 played-back edges, and the largest crossing share is 0.241.
The table gives the largest share of each class with its point, level and both times.

| class | edge | slew (ns) | load (pF) | level (V) | crossing at TMAX (ps) | crossing at half TMAX (ps) | share |
|---|---|---|---|---|---|---|---|
| flop | dfrtp_4 CLK->Q fall | 1.5 | 0.551157 | 1.620 | 843.976 | 843.634 | 0.081 |
| clear | dfrtp_4 RESET_B->Q fall | 1.5 | 0.551157 | 1.764 | 959.854 | 960.129 | 0.057 |
| latch-d | dlxtn_1 D->Q rise | 1.5 | 0.162058 | 0.036 | 439.039 | 438.640 | 0.182 |
| latch-enable | dlxtn_1 GATE_N->Q rise | 1.5 | 0.162058 | 0.036 | 858.605 | 857.963 | 0.150 |
| clock-gate | dlclkp_1 CLK->GCLK fall | 0.01 | 0.0005 | 1.764 | 75.049 | 75.124 | 0.200 |
| combinational | xor2_1 B->X fall when A | 0.01 | 0.0005 | 1.440 | 17.723 | 17.771 | 0.241 |

On the kit's plain netlists the rule had little room left. In decks of the same four cells at
their extreme points, made by the deck generator with the rule's three numbers scaled (scratch
runs of 2026-12-21 on commit 24dad8f, not committed), the largest share at 1.5 times TMAX
against a run at 0.75 times was 0.92 on dlclkp_1 CLK->GCLK fall and 0.54 on xor2_1 A->X fall
when B, both at the fastest point, so the rule itself stays as it is. This trial has not been
repeated on the extracted netlists.

The largest share of the played-back edges in run C1 is 0.078 (dlclkp_1 CLK->GCLK fall at the
fastest point, 217.080 ps against 217.250 ps on the transistor path). `alcurve check playback`
passed on all 893 points of the 17 ECSM edges, and the worst error is +1.57 % (dlclkp_1
CLK->GCLK rise at 0.01 ns and 1.30 fF, buf_2 driven alone). The extreme points are not where
the playback step moves a path most. On the kit's plain netlists, the rows of `alcurve check
playback` on commit 8d1c040 (2026-12-21, on a copy of the build folder of a CI run of 24dad8f)
against the rows of that CI run (the old step, half of the new one below the cap) moved by at
most 0.431 of a tenth of the playback bound over all 892 points, on the transistor path of
dlclkp_1 CLK->GCLK fall at 0.0230506 ns and 8.74 fF, whose error went from +0.56 % to +1.01 %.
The worst error of any point went from +1.34 % to +1.51 % (dlclkp_1 CLK->GCLK rise at 0.01 ns
and 1.30 fF).

Errors are reported for each arc class. The class of an arc comes from the written library.
An arc of timing_type rising_edge or falling_edge in a cell with an ff group is a `flop` arc;
an arc of timing_type clear or preset in a cell with an ff or latch group is a `clear` arc; in
a cell with a latch group a combinational arc is `latch-d` and an edge arc `latch-enable`; a
combinational arc of a cell with clock_gating_integrated_cell is `clock-gate`; and a
combinational arc of a cell with none of these is `combinational`. A cell with more than one
of them, and any other combination, has no class. `alcurve histo` takes signed errors, in
percent of the reference's magnitude, from three sources: the arc checks of `signoff`,
(table - ngspice) / ngspice, against the end of ngspice's range over side states that gives the
larger error; the reference comparison of `signoff`, (own - kit) / kit over every table entry;
and the ECSM check, (ECSM - direct) / direct at every unseen point and level. The bins are
0.5 % wide from -5 to +5 % for the arc checks and the ECSM check, and 5 % wide from -60 to
+60 % for the reference comparison, each with an underflow and an overflow bin; the last bin
holds its upper edge. The median of an even count is the mean of the two middle values. An arc
misses where the status of `signoff` for it is not pass, or where an ECSM crossing's error
exceeds its bound (an error at the bound is within); each ECSM edge that misses is named once,
at its largest error against the bound. The reference comparison names no misses here: its
gate is the kit median of `signoff`. A fourth source is the playback check, (playback -
transistor) / transistor path delay at every grid point of every ECSM edge, computed from the
two delays of `build/check/playback.csv` and binned 1 % wide from -10 to +10 % with an
underflow and an overflow bin. A playback point misses where its error exceeds 10 % of the
transistor path delay (10 % is within), and each playback edge that misses is named once, at
its largest error, with its point and whether buf_2 was driven alone. A fifth source is the
paths check, (STA - ngspice) / ngspice arrival for every timed path of the counter, cycle and
delay calculation (`sdf` or `dcalc`), computed from the two arrivals of `build/check/paths.csv`
and binned as playback is. Paths form a class of their own, `path`, which no other source
fills, so the arc classes do not list the paths source and the path class lists nothing else.
A path misses where its error exceeds 10 % of the ngspice arrival (10 % is within), and each
path that misses is named once for each calculation, at its worst cycle. A sixth source is the
NLDM part of the ECSM check, (table - direct) / direct delay and transition at every unseen
point, read from `build/check/nldm_tt.csv` and binned as the ECSM check is. It follows the ECSM
check in the report. A table value misses where its error exceeds the ECSM bound of the direct
value (an error at the bound is within), and each NLDM edge that misses is named once, at its
largest error against the bound, with the table it came from. In the text report,
the rows of each class and source run from the first non-empty bin to the last.

The reference comparison of `signoff` gates the library on its kit median, the median of
|own - kit| / |kit| over every table entry, which must not exceed 10 %. In run C1 of the CI
budget (commit 1f1c0d9), on the extracted netlists, `signoff` gave SIGNOFF PASS with a kit
median of 6.644 % over 4334 entries, nor2_1 furthest from the kit at 9.36 %, 243 of 243 arcs
and 6 of 6 faults. The table gives the kit median of each arc class from the reference rows of
`alcurve histo` in the same run, and that of the whole library from `signoff` (its signed
median from the same rows of `build/check/histo_tt.csv`).

| arc class | entries | median of \|error\| | signed median |
|---|---|---|---|
| flop | 980 | 4.220 % | +3.300 % |
| clear | 162 | 2.063 % | +0.719 % |
| latch-d | 196 | 6.811 % | +6.811 % |
| latch-enable | 196 | 9.210 % | +9.210 % |
| clock-gate | 252 | 3.336 % | +2.077 % |
| combinational | 2548 | 8.844 % | +8.437 % |
| library | 4334 | 6.644 % | +6.164 % |

Pin capacitance is the charge that the pin's source delivers over a 100 ps ramp, divided by VDD,
rise and fall apart, with the cell in a state where the pin switches no output. Each input is
taken in every stored state that its cell file lists, once with each other clock pin of the cell
at 0 and once at 1. Where the listed state leaves the clock at the other level, one more phase
sets it, and equal states are run once. A clock's own level is the ramp, so a cell's only clock
is taken in its listed states alone. A clock level at which the pin's ramp would move an output
by the cell's logic is left out in the cell file (`skip_clock_levels`), with a one-line
`skip_reason`. The only such level is GATE_N low for D of dlxtn_1, where the latch is
transparent. No state is left out on a simulation result, and a run fails where an output,
sampled before the rise, before the fall and after it, moves by more than 1 % of VDD. An input
of a gate is also taken where the other inputs let it switch the output (`follow_states`,
nand2_1 and nor2_1), with the output unloaded and left to follow. The gate-drain charge of the
switching output then adds in, so these states give the larger figure. In run C1 of the CI
budget (commit 1f1c0d9) nand2_1 A took 1.792 fF with B low and 2.483 fF with B high, and nor2_1
B 1.649 fF with A high and 2.500 fF with A low. inv_1, buf_2 and xor2_1 have no state in which
the output holds, so their inputs are taken with the output following alone. The state with the
largest mean of rise and fall is written, its `rise_capacitance` and `fall_capacitance` with it,
and every state stays in the raw results with the phases that set it. The other inputs keep the
levels that the cell file lists, so a pin can draw more in a state that is not listed: edfxtp_1
D is taken with DE low alone and draws more with DE high, and sdfxtp_1 SCE draws more with D and
SCD unequal. The states in which the output holds are also those of the pin's no-output energy.

Energy comes from the same runs as the timing tables. At every point the VPWR current is
integrated from the start of the event's ramp to the end of its window, so that the supply
energy is VDD times that charge. The window closes when the cell is quiet, never at a fixed
time. It ends at the latest of the ramp's end, the last entry of every switching output into 1 %
of its rail (`meas ... cross=last` at 99 % or 1 % of VDD), and the last step at which the VPWR
current lies more than 0.1 µA from its current at rest, which is its mean over the run's last
0.1 ns. Each point's run stops 0.1 ns after the window's latest end, which is t1 (the ramp's
end, 0.5 ns and the settling window) plus two of the output's estimated time constants and the
cell file's `quiet_ns`. A point fails, naming cell, arc, edge, slew and load, where the current
leaves its band after that latest end, or where the current at rest lies more than 0.1 µA from
the VPWR current of the leakage run of the state the event ends in. From the window's end to the
end of the run the current therefore stays within 0.2 µA (`QUIET_AMPS` in the deck) of the
state's leakage. On the kit's plain netlists the flops' internal tails decayed in about 0.1 ns,
so a window left out about 0.2 µA x 1.8 V x 0.1 ns, 0.04 fJ, at most, and a rising output at
the largest loads still drew 0.2 to 0.4 µA where it entered its band, which is why the two time
constants are there. The extracted netlists' tails are longer. `quiet_ns` is set for the six
cells of the table below, and each cell file names the event that set it. The other cells need
none.

| cell | `quiet_ns` (ns) | on the kit's plain netlists (ns) |
|---|---|---|
| dfrtp_4 | 0.6 | 0.3 |
| dfxbp_2 | 0.3 | 0.3 |
| dlclkp_1 | 0.6 | 0.3 |
| dlxtn_1 | 0.3 | none |
| edfxtp_1 | 1.0 | 0.6 |
| sdfxtp_1 | 1.0 | 0.6 |

An output switches where it moves by more than half of VDD between the start of the event and
t1, and a point fails where one does not lie within its band where the window ends, or settles
after the window's latest end. The internal energy of a point is the supply energy less leakage
over the window (the VPWR current of the state before the event, from the leakage runs below),
less C_load x VDD x v_out at the window's end for each output that rose. That term is the charge
delivered into the load so far, so what a load still lacks at the window's end is not taken off
as well. A falling output discharges its load into VGND, so nothing is taken off for it.
`energy::falling_output_carries_no_load_term` holds the supply energy of every fall at the
largest load, less the load term of any output that rose, under a tenth of C_load x VDD².
dlclkp_1 CLK->GCLK fall is listed as a miss with its reason in that test. In the raw results of
run C1 of the CI budget (commit 1f1c0d9) it draws 0.099 to 0.102 of C_load x VDD² at 152.9 fF
(49 to 50 fJ at every slew, against 29 fJ on the kit's plain netlist).
Nothing is read from the kit's power tables.

On the kit's plain netlists the quiet window raised every internal energy of the library. The
table gives the datasheet's internal energies at its reference point of that library (100 ps,
5.32 fF) before the change, in run R of the CI budget (commit a78c695), and after it, in run U
(commit c05628c), for the arcs that moved by more than 5 %. The other entries rose by 0.9 to
3.4 %, and the supply energies, average powers and products rose with them.

| arc | E_int,rise before (fJ) | after (fJ) | E_int,fall before (fJ) | after (fJ) |
|---|---|---|---|---|
| dfrtp_4 CLK->Q | 22.48 | 24.54 (+9.2 %) | 16.69 | 25.20 (+51.0 %) |
| dfrtp_4 RESET_B->Q clear | | | 27.48 | 35.75 (+30.1 %) |
| edfxtp_1 CLK->Q | 13.66 | 13.81 (+1.1 %) | 11.26 | 14.58 (+29.5 %) |
| buf_2 A->X | 8.24 | 8.39 (+1.8 %) | 10.69 | 12.37 (+15.7 %) |
| xor2_1 A->X when !B | 1.00 | 1.10 (+10.0 %) | 16.01 | 16.85 (+5.2 %) |
| xor2_1 B->X when !A | 2.34 | 2.47 (+5.6 %) | 12.62 | 13.47 (+6.7 %) |
| dfxbp_2 CLK->Q | 14.00 | 14.94 (+6.7 %) | 15.38 | 15.53 (+1.0 %) |
| dfxbp_2 CLK->Q_N | 15.39 | 15.53 (+0.9 %) | 14.00 | 14.95 (+6.8 %) |
| dlclkp_1 CLK->GCLK | 6.57 | 6.64 (+1.1 %) | 6.52 | 6.95 (+6.6 %) |

dfrtp_4's capture into Q low and its clear moved most. In a point of the capture cut from its
grid deck on the kit's plain netlist and run to 6 ns after the event (slew 0.1225 ns, 5.17 fF,
2026-12-21), VPWR delivered
12.63 fC until Q entered its band and 17.43 fC until the cell was quiet, 0.6 ns later.

Each input also runs its events that move no output, in the cell's session: a rise, then a
fall, at every slew of its power index, each window running from the ramp's start to 0.5 ns
(and the cell's `quiet_ns`) after its end. The VPWR current must stay within 0.1 µA of its mean
over each window's last 0.1 ns from there on, and that mean within 0.1 µA of the leakage of the
state the event ends in, or the run fails naming cell, pin, state, slew and edge. The states are those of the pin capacitance, or `energy_states` where the cell
file gives them (the scan and enable flops take each select at both levels, because a toggle of
the unselected input is the common case). The index is the union of index_1 of the arcs on the
pin, or of every arc of the cell where none is. An input's `internal_power` holds, at each
slew, the mean over its states of the internal energy of a rise and of a fall. buf_2's A moves
X on every toggle, so A has no group.

A power tool adds an input's group on every toggle of that pin and an output's group on every
toggle of that output. Each output's `internal_power` on a related pin therefore holds, at each
grid point, the event's internal energy less the related input's group at the same slew and
edge, divided among the outputs that switched in the event. A capture of dfxbp_2 moves Q and
Q_N, so each of their groups holds half of it, and CLK's group plus the Q and Q_N entries give
the one simulated capture. A negative entry is written as it is. The tables are in the
library's energy unit, voltage_unit times capacitive_load_unit (1 pJ for the kit's header), and
the leakage figures in its leakage_power_unit (1 nW). The `power_lut_template`s are named for
their indices like the timing templates.

`alcurve check energy` runs the first edge of every cell again at three points, the largest
load at the fastest and the slowest slew and the smallest load at the fastest slew, where the
output settles first and the cell's own tail is the larger share, with a window three times as
long (the integral and every output
level taken there, the simulation stopped three times as late). The internal energy of the
second run must lie within 2 fJ of the first. At the same points the written groups of the
event, the input's group at the event's edge plus the entry of each output that switched, must
lie within 2 fJ of the second run's internal energy. The RC proof holds the internal energy of
an ideal RC, in which every coulomb drawn goes into the load, within 1 % of C x VDD^2 of zero.

Leakage power is taken in every state of a cell's inputs and stored value, in the cell's own
session after the pin capacitance runs. The `[leakage]` table of the cell file lists under
`store` the phases that set each stored value (the first phase sets every input) and under
`order` every input once, in the order in which the inputs are then set to a vector, one phase
a pin. Every stored value is run with every input vector, which gives 32 runs for sdfxtp_1.
Clocks come first in `order`, so that a rising clock captures the stored value again rather
than new data, and an opening latch passes it before D moves. Outputs carry no load. After the
last phase the cell rests for 1 ms, and the currents drawn from VPWR and VPB are averaged over
the next 1 ms with a step bound of 10 µs. The rest is long because a node between two off
transistors of a stack charges through leakage alone and takes some hundred microseconds to
settle. ngspice places gmin across every junction, and at its default of 1e-12 S a
reverse-biased junction carries 1.8 pA, about what a whole flop leaks. gmin is therefore
1e-18 S during these runs, and the session's own value is set back after each. A test runs
dfxbp_2 again with a 2 ms window and with a 1 µs step bound, and every current of every state
must agree within 5 %.

Every input and output is measured at the end of the window. A run fails, naming its state,
where an output is not within 10 % of a rail, an input is off its rail by more than that, or
the VPWR current is not drawn from the supply (zero or negative). The `when` of a run holds
the inputs and the measured outputs in the cell's pin order, inputs first (for example
`!CLK&D&!Q&Q_N`). Runs that give the same `when`, such as every clear of dfrtp_4 or an open
latch, are kept once (the first), and `alcurve sim` prints how many runs each state had. A
state's `leakage_power` is the sum over VPWR and VPB of the supply's voltage_map value times
its current, in the header's leakage_power_unit, and `cell_leakage_power` is the mean over the
states. The raw results keep each state's input vector, measured outputs, phases and both
currents. `alcurve lib` fails on a cell with no leakage state.

## 6. Repository

| path | holds |
|---|---|
| `src/main.rs`, `src/kit.rs`, `src/project.rs` | the command line, the kit's files, the project's settings and pending list |
| `src/extract.rs`, `extract/extract.tcl` | the Magic extraction, the order of its capacitors and its checks against the kit's subcircuits |
| `src/liberty/` | the Liberty reader, the kit header's reader and the written library read back |
| `src/data/` | cell descriptions, Liberty functions and `when` conditions, raw results, the header values of a Liberty file, the ladder, axes, interpolation, the library's data types, the arc classes and the mapped netlist reader |
| `src/simulation/` | decks, ngspice sessions, log reading, side states and leakage runs |
| `src/library/` | NLDM and ECSM tables, and the library assembled from raw results and the pending list |
| `src/writers/` | the Liberty, Verilog and SDF writers and the datasheet |
| `src/proofs/` | the RC proof, unseen points, the ECSM and NLDM checks at them, playback, the half-TMAX proof, refine, the histograms, the library comparison, and the OpenSTA and Icarus checks of the counter and its power check |
| `templates/` | SPICE deck templates, and the Verilog bench of the power check |
| `cells/` | cell descriptions, one TOML file a cell |
| `sta/` | OpenSTA Tcl scripts of the tests, and the counter's SDC |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/suite/` | the integration tests, one module a subject, built as a single test binary |
| `tests/cases/` | test inputs written by the project |
| `tests/faults/` | patches that plant a deliberate test bug, one a `[[fault]]` of the sign-off configuration |
| `scripts/` | set-up, the steps of `make check`, the pending guard, the counter's mapping and testbench, and the plots |
| `docs/` | the review table, the generated datasheet and the Liberty sample (`docs/samples/`) |
| `reports/` | short reports of runs: the CI budget, histograms, the side-state change, the Release 2 repairs, the leakage window and the build and test steps |
