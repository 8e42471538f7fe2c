// ---------------------------------------------------------------------------
// main.rs: alcurve command line
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};

use alcurve::data::axis::same;
use alcurve::data::cells::{self, CellDesc};
use alcurve::data::header::Header;
use alcurve::data::ladder;
use alcurve::data::raw::{RawCell, SideStates};
use alcurve::extract;
use alcurve::kit::{self, Kit};
use alcurve::liberty::header::Reading;
use alcurve::liberty::parse::parse_liberty;
use alcurve::liberty::read::read_library;
use alcurve::library::assemble;
use alcurve::library::power;
use alcurve::library::tables;
use alcurve::project::{self, PendingRow, Settings, Source};
use alcurve::proofs::direct::{self, DirectCell};
use alcurve::proofs::ecsm;
use alcurve::proofs::nldm;
use alcurve::proofs::energy;
use alcurve::proofs::histo;
use alcurve::proofs::playback::{self, PlaybackEdge};
use alcurve::proofs::rc;
use alcurve::proofs::refine;
use alcurve::proofs::step;
use alcurve::simulation::deck::{self, Sample, Setup};
use alcurve::simulation::measure;
use alcurve::simulation::ngspice::{self, Session};
use alcurve::simulation::states;
use alcurve::writers::datasheet;
use alcurve::writers::liberty::write_library;

#[derive(Parser)]
#[command(name = "alcurve", about = "Characterises sky130_fd_sc_hd cells with ngspice")]
struct Cli {
    /// build folder
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    /// kit corner
    #[arg(long, default_value = "tt", global = true)]
    corner: String,
    /// netlist the decks instantiate, extracted or plain (default: extracted
    /// where signoff/alcurve.toml names the extracted files); given before the
    /// command, since sdf and the checks of a mapped design take a --netlist of their own
    #[arg(long)]
    netlist: Option<String>,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Print what the method takes from the kit's Liberty header
    Header,
    /// Extract each cell's layout with Magic into BUILD/extracted/CELL.spice
    Extract {
        /// cells by full or short name (default: every cells/*.toml)
        #[arg(long)]
        cell: Vec<String>,
    },
    /// Simulate cells, one ngspice session a cell, into BUILD/CORNER/raw/;
    /// a cell whose stored results carry today's key is not simulated again
    Sim {
        /// cells by full or short name (default: every cells/*.toml)
        #[arg(long)]
        cell: Vec<String>,
        /// sessions at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
        /// simulate every cell given, stored results or not
        #[arg(long)]
        force: bool,
    },
    /// Write BUILD/lib/CORNER/alcurve_CORNER.lib from the raw results
    Lib,
    /// Write one cell of the library, with its header and templates, as docs/samples/CELL_CORNER.lib
    Sample {
        /// the cell by full or short name
        #[arg(long)]
        cell: String,
        /// the run that the sample's first line names
        #[arg(long)]
        run: String,
    },
    /// Judge an ideal RC through the engine against its closed form, into BUILD/CORNER/rc/
    Rc,
    /// Simulate each arc at unseen points into BUILD/CORNER/direct/; a cell
    /// whose stored runs carry today's key is not simulated again
    Direct {
        /// cells by full or short name (default: every cell with ECSM)
        #[arg(long)]
        cell: Vec<String>,
        /// sessions at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
        /// simulate every cell given, stored runs or not
        #[arg(long)]
        force: bool,
    },
    /// Split grid intervals whose midpoints miss half the ECSM bound, into cells/CELL.toml
    Refine {
        /// cells by full or short name (default: every cell with ECSM); a
        /// named NLDM-only cell is judged on its delay and transition
        #[arg(long)]
        cell: Vec<String>,
        /// sessions at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Hold the written library against direct runs
    Check {
        #[command(subcommand)]
        what: CheckCommand,
    },
    /// Error histograms per arc class into BUILD/check/histo_CORNER.txt and .csv
    Histo {
        /// also write the histograms to this file, under a line naming the run
        #[arg(long, requires = "run")]
        report: Option<PathBuf>,
        /// the run that the report names
        #[arg(long, requires = "report")]
        run: Option<String>,
    },
    /// Datasheet of the library as alcurve lib writes it, into BUILD/datasheet-CORNER.md and BUILD/check/
    Datasheet {
        /// the run that the datasheet names
        #[arg(long)]
        run: Option<String>,
        /// datasheet to write (default: BUILD/datasheet-CORNER.md)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Verilog models with specify delays from the written library, into BUILD/verilog/CELL.v
    Verilog,
    /// Largest change of each edge's delay, transition and ECSM between two written libraries
    Compare {
        /// the library written before the change
        old: PathBuf,
        /// the library written after it
        new: PathBuf,
        /// also write the comparison to this file, under a line naming the run
        #[arg(long, requires = "run")]
        report: Option<PathBuf>,
        /// the run that the report names
        #[arg(long, requires = "report")]
        run: Option<String>,
    },
    /// SDF of a mapped netlist from the written library, its copy without COND (NAME_icarus.sdf) and a CSV of every arc
    Sdf {
        /// mapped netlist (default: BUILD/counter/counter_mapped.v)
        #[arg(long)]
        netlist: Option<PathBuf>,
        /// the SDC that gives the input slew and port load
        #[arg(long, default_value = "sta/counter.sdc")]
        sdc: PathBuf,
        /// SDF to write (default: BUILD/counter/counter.sdf)
        #[arg(long)]
        out: Option<PathBuf>,
        /// library (default: BUILD/lib/CORNER/alcurve_CORNER.lib)
        #[arg(long)]
        liberty: Option<PathBuf>,
    },
}

#[derive(Subcommand)]
enum CheckCommand {
    /// ECSM crossing times at the unseen points, and monotone waveforms
    Ecsm {
        /// cells by full or short name (default: every cell with ECSM)
        #[arg(long)]
        cell: Vec<String>,
    },
    /// Each ECSM waveform played back through buf_2 into a flop, against the transistor path
    Playback {
        /// cells by full or short name (default: every cell with ECSM)
        #[arg(long)]
        cell: Vec<String>,
        /// sessions at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Internal energy against a window three times as long, and the written groups against one event
    Energy {
        /// cells by full or short name (default: every cell)
        #[arg(long)]
        cell: Vec<String>,
        /// sessions at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Numerical error: each arc's fastest and slowest points again at half TMAX
    Tmax {
        /// cells by full or short name (default: a fixed sample that holds every arc class)
        #[arg(long)]
        cell: Vec<String>,
        /// sessions at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// OpenSTA reads every written Liberty and SDF file with no warning, annotates every arc, and its own delays meet the SDF within 1 %
    Sta {
        /// mapped netlist (default: BUILD/counter/counter_mapped.v)
        #[arg(long)]
        netlist: Option<PathBuf>,
        /// top module that OpenSTA links (default: the netlist's module)
        #[arg(long)]
        top: Option<String>,
        /// SDF with COND; its copy NAME_icarus.sdf is read too (default: BUILD/counter/counter.sdf)
        #[arg(long)]
        sdf: Option<PathBuf>,
        /// the SDC that OpenSTA reads with the netlist
        #[arg(long, default_value = "sta/counter.sdc")]
        sdc: PathBuf,
        /// folder of the logs and the CSV (default: BUILD/check)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// The mapped counter at the transistor level in ngspice, each settled edge against OpenSTA's path with and without the SDF
    Paths {
        /// mapped netlist (default: BUILD/counter/counter_mapped.v)
        #[arg(long)]
        netlist: Option<PathBuf>,
        /// SDF that OpenSTA annotates (default: BUILD/counter/counter.sdf)
        #[arg(long)]
        sdf: Option<PathBuf>,
        /// the SDC that gives the clock, the input slew and the port load
        #[arg(long, default_value = "sta/counter.sdc")]
        sdc: PathBuf,
        /// folder of the OpenSTA logs, the report and the CSV (default: BUILD/check)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// The mapped counter's supply energy over whole cycles in ngspice, one VPWR source a cell type, against OpenSTA's report_power on the VCD of Icarus with the SDF
    Power {
        /// mapped netlist (default: BUILD/counter/counter_mapped.v)
        #[arg(long)]
        netlist: Option<PathBuf>,
        /// SDF copy without COND that Icarus annotates (default: BUILD/counter/counter_icarus.sdf)
        #[arg(long)]
        sdf: Option<PathBuf>,
        /// the SDC that gives the clock, the input slew and the port load, read by ngspice and OpenSTA
        #[arg(long, default_value = "sta/counter.sdc")]
        sdc: PathBuf,
        /// folder of the CSV (default: BUILD/check)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Icarus -gspecify runs the mapped counter with the written models and the SDF copy without COND, against its RTL, and measures a flop and an xor
    Icarus {
        /// SDF with COND, beside its copy NAME_icarus.sdf (default: BUILD/counter/counter.sdf)
        #[arg(long)]
        sdf: Option<PathBuf>,
        /// folder of the image, the logs and the shifted SDF (default: BUILD/counter/icarus)
        #[arg(long)]
        out: Option<PathBuf>,
    },
}

struct Inputs {
    kit: Kit,
    corner: &'static kit::Corner,
    header: Header,
    cells: Vec<CellDesc>,
    source: Option<Source>,
}

fn load(corner: &str, netlist: Option<&str>) -> Result<Inputs> {
    let source = netlist.map(Source::from_word).transpose()?;
    let kit = Kit::from_env()?;
    let corner = kit::corner(corner)?;
    let header = Header::from_file(&kit.liberty(corner))?;
    let cells = cells::load_all(Path::new("cells"))?;
    if cells.is_empty() {
        bail!("cells/: no cell description");
    }
    Ok(Inputs { kit, corner, header, cells, source })
}

fn header_command(context: &Inputs) -> Result<()> {
    let h = &context.header;
    let t = &h.thresholds;
    println!("library                  {}", h.library);
    println!("time_unit                {}", h.time_unit.text);
    println!("voltage_unit             {}", h.voltage_unit.text);
    println!("current_unit             {}", h.current_unit.text);
    println!("pulling_resistance_unit  {}", h.pulling_resistance_unit.text);
    println!("leakage_power_unit       {}", h.leakage_power_unit.text);
    println!("capacitive_load_unit     {}", h.capacitive_load_unit.text);
    println!("input_threshold_pct      rise {} fall {}", t.input_rise, t.input_fall);
    println!("output_threshold_pct     rise {} fall {}", t.output_rise, t.output_fall);
    println!("slew_lower_threshold_pct rise {} fall {}", t.slew_lower_rise, t.slew_lower_fall);
    println!("slew_upper_threshold_pct rise {} fall {}", t.slew_upper_rise, t.slew_upper_fall);
    println!("slew_derate_from_library {}", h.slew_derate_from_library);
    let c = &h.operating_conditions;
    println!("operating_conditions     {} process {} voltage {} temperature {}", c.name, c.process, c.voltage, c.temperature);
    println!("nom                      process {} voltage {} temperature {}", h.nom_process, h.nom_voltage, h.nom_temperature);
    for (name, volts) in &h.voltage_map {
        println!("voltage_map              {name} {volts}");
    }
    println!("driver_model             {}", h.driver_model);
    let levels: Vec<String> = ladder::volts(h).iter().map(|v| format!("{v:.4}")).collect();
    println!("ladder (V)               {}", levels.join(" "));
    for cell in &context.cells {
        for arc in &cell.arcs {
            let grid = h.grid(&cell.cell, &arc.pin, &arc.related_pin)?;
            println!("grid {} {}", cell.cell, arc.name());
            println!("  index_1 {:?}", grid.index_1);
            println!("  index_2 {:?}", grid.index_2);
        }
    }
    Ok(())
}

fn select<'a>(cells: &'a [CellDesc], names: &[String]) -> Result<Vec<&'a CellDesc>> {
    if names.is_empty() {
        return Ok(cells.iter().collect());
    }
    names
        .iter()
        .map(|n| {
            cells
                .iter()
                .find(|c| &c.cell == n || c.short_name() == n)
                .with_context(|| format!("cell '{n}': no cells/*.toml describes it"))
        })
        .collect()
}

/// The cells that carry ECSM, of those named (default: every cell). A
/// named cell without ECSM is left out with a line saying so; none left fails.
fn select_ecsm<'a>(cells: &'a [CellDesc], names: &[String]) -> Result<Vec<&'a CellDesc>> {
    let mut chosen = Vec::new();
    for cell in select(cells, names)? {
        if cell.ecsm {
            chosen.push(cell);
        } else if !names.is_empty() {
            println!("{}: NLDM only (ecsm = false in its cell file), no ECSM to run or check", cell.cell);
        }
    }
    if chosen.is_empty() {
        bail!("no cell with ECSM among those given");
    }
    Ok(chosen)
}

fn raw_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join(corner).join("raw").join(format!("{cell}.json"))
}

/// The netlist that the decks and signoff share, and the solver settings.
struct Netlist {
    settings: Settings,
}

impl Netlist {
    fn open(context: &Inputs) -> Result<Netlist> {
        let settings = Settings::read(Path::new("."), &context.kit, context.source)?;
        Ok(Netlist { settings })
    }

    fn of(&self, cell: &CellDesc) -> Result<kit::Subcircuit> {
        self.settings.subcircuit(&cell.cell)
    }
}

fn setup<'a>(context: &'a Inputs, settings: &Settings, ports: &[String]) -> Setup<'a> {
    Setup {
        header: &context.header,
        models: context.kit.models().display().to_string(),
        section: context.corner.section.to_string(),
        netlist: "netlist.sp".to_string(),
        scale: settings.scale.clone(),
        options: settings.options.clone(),
        ports: ports.to_vec(),
        step_scale: 1.0,
        tmax_scale: 1.0,
        window_scale: 1.0,
    }
}

/// An emptied run folder holding the cell's netlist.
fn fresh_folder(folder: &Path, netlist: &str) -> Result<()> {
    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("{}: cannot empty", folder.display()))?;
    }
    std::fs::create_dir_all(folder).with_context(|| format!("{}: cannot make", folder.display()))?;
    std::fs::write(folder.join("netlist.sp"), netlist).with_context(|| format!("{}: cannot write the netlist", folder.display()))
}

/// One session a deck on `jobs` workers, each log read into raw results with
/// every edge's side states folded point by point.
fn run_decks(context: &Inputs, runs: &[(&CellDesc, deck::Deck, PathBuf)], jobs: usize) -> Vec<Result<RawCell>> {
    let sessions: Vec<Session> = runs
        .iter()
        .map(|(cell, deck, folder)| {
            let points = deck.edges.iter().map(|e| e.points.len()).sum::<usize>()
                + deck.pincaps.len()
                + deck.inputs.iter().map(|i| i.slews.len()).sum::<usize>()
                + deck.leakages.len();
            eprintln!("{}: {points} points", cell.cell);
            Session { name: cell.cell.clone(), folder: folder.clone(), deck: deck.text.clone(), points }
        })
        .collect();
    ngspice::run_all(&sessions, jobs)
        .iter()
        .zip(runs)
        .map(|(outcome, (cell, deck, _))| {
            outcome.result.as_ref().map_err(|e| anyhow::anyhow!("{e:#}"))?;
            let levels = ladder::cell_fractions(&context.header, cell.ecsm);
            let raw = measure::read_log(&outcome.log, &cell.cell, context.corner.name, context.header.vdd(), &levels, &deck.edges, &deck.pincaps, &deck.inputs, &deck.leakages)?;
            states::merge(&context.header, cell, raw)
        })
        .collect()
}

fn sim_command(context: &Inputs, build: &Path, names: &[String], jobs: Option<usize>, force: bool) -> Result<()> {
    let netlist = Netlist::open(context)?;
    let corner = context.corner.name;
    let jobs = jobs.unwrap_or_else(ngspice::default_jobs);

    let mut runs = Vec::new();
    let mut keys = Vec::new();
    for cell in select(&context.cells, names)? {
        let subcircuit = netlist.of(cell)?;
        let setup = setup(context, &netlist.settings, &subcircuit.ports);
        let (deck, key) = deck::grid_deck(&setup, cell, &cell.arc_grids(&context.header)?, &subcircuit.text)?;
        let folder = ngspice::folder(build, corner, &cell.cell);

        // stored results of the same netlist, deck and grid are kept
        let path = raw_path(build, corner, &cell.cell);
        if !force && RawCell::stored_key(&path, &cell.cell, corner).as_deref() == Some(key.as_str()) {
            eprintln!("{}: raw results up to date ({}), not simulated again (--force runs it)", cell.cell, path.display());
            continue;
        }
        fresh_folder(&folder, &subcircuit.text)?;
        runs.push((cell, deck, folder));
        keys.push(key);
    }

    let mut failures = Vec::new();
    for (((cell, _, _), raw), key) in runs.iter().zip(run_decks(context, &runs, jobs)).zip(keys) {
        match raw {
            Ok(mut raw) => {
                for edge in &raw.edges {
                    if let Some(side) = &edge.side_states {
                        eprintln!("{} {} {}: {}", cell.cell, edge.arc, edge.edge, side_state_summary(side));
                    }
                }
                let runs = raw.leakage.iter().map(|s| s.runs).sum::<usize>();
                eprintln!("{}: {} leakage states from {runs} runs", cell.cell, raw.leakage.len());
                for state in &raw.leakage {
                    eprintln!("{} leakage {}: {} runs, VPWR {:.4e} A, VPB {:.4e} A", cell.cell, state.when, state.runs, state.vpwr, state.vpb);
                }
                raw.key = key;
                let path = raw_path(build, corner, &cell.cell);
                std::fs::create_dir_all(path.parent().unwrap())?;
                std::fs::write(&path, serde_json::to_string_pretty(&raw)?)?;
                eprintln!("{}: raw results in {}", cell.cell, path.display());
            }
            Err(error) => failures.push(format!("{}: {error:#}", cell.cell)),
        }
    }
    if !failures.is_empty() {
        for failure in &failures {
            eprintln!("FAIL {failure}");
        }
        bail!("alcurve sim: {} failures", failures.len());
    }
    Ok(())
}

/// How often each side state was the slowest, and the largest spread.
fn side_state_summary(side: &SideStates) -> String {
    let counts: Vec<String> = (0..side.states.len())
        .map(|state| {
            let count = side.chosen.iter().filter(|k| **k == state).count();
            format!("state {state} {:?} slowest at {count}", side.states[state])
        })
        .collect();
    format!("{} of {} points; largest spread {:.2} %", counts.join(", "), side.chosen.len(), side.spread * 100.0)
}

/// The library from the raw results and the pending list, as written.
fn assembled_library(context: &Inputs, build: &Path) -> Result<alcurve::data::model::Library> {
    let pending_text = std::fs::read_to_string(project::PENDING).context("signoff/pending: cannot read")?;
    let pending = project::read_pending(&pending_text)?;
    let corner = context.corner.name;
    let lef_text = kit::read(&context.kit.lef())?;
    let lef_origin = context.kit.lef().display().to_string();
    let raw = |desc: &CellDesc| read_raw(build, corner, &desc.cell);
    let area = |desc: &CellDesc| kit::lef_area(&lef_text, &desc.cell, &lef_origin);
    let library = assemble::library(&context.header, corner, &context.cells, &pending, &raw, &area)?;
    alcurve::writers::liberty::check_logic(&library)?;
    Ok(library)
}

fn lib_command(context: &Inputs, build: &Path) -> Result<()> {
    let corner = context.corner.name;
    let library = assembled_library(context, build)?;
    let text = write_library(&context.header, &library)?;
    let path = build.join("lib").join(corner).join(format!("alcurve_{corner}.lib"));
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, text)?;
    eprintln!("{}: {} cells", path.display(), library.cells.len());
    Ok(())
}

fn datasheet_command(context: &Inputs, build: &Path, run: Option<&str>, out: Option<&Path>) -> Result<()> {
    let corner = context.corner.name;
    let paths = datasheet::Paths::new(build, corner, out);
    paths.clear()?;

    let library = assembled_library(context, build)?;
    datasheet::write(&context.header, &library, corner, run.unwrap_or("not named"), &paths)
}

fn sample_command(context: &Inputs, build: &Path, name: &str, run: &str) -> Result<()> {
    let corner = context.corner.name;
    let cell = select(&context.cells, &[name.to_string()])?[0].cell.clone();
    let mut library = assembled_library(context, build)?;
    library.cells.retain(|c| c.name == cell);
    if library.cells.is_empty() {
        bail!("{cell}: not in the written library (listed in signoff/pending?)");
    }
    let text = format!("/* generated by alcurve sample --cell {cell}: one cell of alcurve_{corner}.lib; run: {run} */\n{}", write_library(&context.header, &library)?);
    let path = Path::new("docs").join("samples").join(format!("{cell}_{corner}.lib"));
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, text)?;
    eprintln!("{}: {cell}", path.display());
    Ok(())
}

fn direct_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join(corner).join("direct").join(format!("{cell}.json"))
}

fn read_raw(build: &Path, corner: &str, cell: &str) -> Result<RawCell> {
    let path = raw_path(build, corner, cell);
    let text = std::fs::read_to_string(&path).with_context(|| format!("{}: no raw results (run alcurve sim)", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("{}: garbled", path.display()))
}

fn direct_command(context: &Inputs, build: &Path, names: &[String], jobs: Option<usize>, force: bool) -> Result<()> {
    let netlist = Netlist::open(context)?;
    let corner = context.corner.name;

    let mut runs = Vec::new();
    let mut keys = Vec::new();
    for cell in select_ecsm(&context.cells, names)? {
        let arc_grids = cell.arc_grids(&context.header)?;
        let points = direct::cell_points(cell, &arc_grids)?;
        let subcircuit = netlist.of(cell)?;
        let setup = setup(context, &netlist.settings, &subcircuit.ports);

        // every side state at every point; the slowest is kept
        let deck = deck::deck(&setup, cell, &arc_grids, &Sample::Points(&points))?;
        let key = deck::run_key(&subcircuit.text, &deck, &arc_grids);

        // runs of the same netlist, deck and grid are not made again
        let path = direct_path(build, corner, &cell.cell);
        if !force
            && let Ok(old) = DirectCell::read(&path)
            && old.key == key
        {
            eprintln!("{}: direct runs up to date ({}), not simulated again (--force runs it)", cell.cell, path.display());
            continue;
        }
        let folder = build.join(corner).join("direct").join("run").join(&cell.cell);
        fresh_folder(&folder, &subcircuit.text)?;
        runs.push((cell, deck, folder));
        keys.push((key, path));
    }

    let mut failures = Vec::new();
    let outcomes = run_decks(context, &runs, jobs.unwrap_or_else(ngspice::default_jobs));
    for ((raw, (key, path)), (cell, _, _)) in outcomes.into_iter().zip(&keys).zip(&runs) {
        match raw {
            Ok(raw) => {
                let direct = DirectCell {
                    key: key.clone(),
                    cell: raw.cell,
                    corner: raw.corner,
                    vdd: raw.vdd,
                    levels: raw.levels,
                    edges: raw.edges,
                };
                std::fs::create_dir_all(path.parent().unwrap())?;
                std::fs::write(path, serde_json::to_string_pretty(&direct)?)?;
                eprintln!("{}: direct runs in {}", cell.cell, path.display());
            }
            Err(error) => failures.push(format!("{}: {error:#}", cell.cell)),
        }
    }
    if !failures.is_empty() {
        for failure in &failures {
            eprintln!("FAIL {failure}");
        }
        bail!("alcurve direct: {} of {} cells failed", failures.len(), runs.len());
    }
    Ok(())
}

fn refine_command(context: &Inputs, build: &Path, names: &[String], jobs: Option<usize>) -> Result<()> {
    let netlist = Netlist::open(context)?;
    let mut inputs = Vec::new();
    let chosen = if names.is_empty() { select_ecsm(&context.cells, names)? } else { select(&context.cells, names)? };
    for cell in chosen {
        let subcircuit = netlist.of(cell)?;
        inputs.push(refine::CellInput {
            desc: cell,
            path: Path::new("cells").join(format!("{}.toml", cell.cell)),
            setup: setup(context, &netlist.settings, &subcircuit.ports),
            netlist: subcircuit.text,
            raw: raw_path(build, context.corner.name, &cell.cell),
        });
    }
    let command_line = std::iter::once("alcurve".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ");
    let jobs = jobs.unwrap_or_else(ngspice::default_jobs);
    refine::command(&context.header, context.corner.name, build, &inputs, jobs, &command_line)
}

/// An edge's raw results and the tables that `alcurve lib` would write of
/// them under the kit's header.
fn raw_tables<'a>(context: &Inputs, raw: &'a RawCell, arc: &cells::ArcDesc, edge: cells::Sense) -> Result<(&'a alcurve::data::raw::EdgeResult, tables::EdgeTables)> {
    let result = raw
        .edges
        .iter()
        .find(|e| e.arc == arc.name() && e.edge == edge.name())
        .with_context(|| format!("{} {}: no raw results", arc.name(), edge.name()))?;
    Ok((result, tables::edge_tables(&context.header, raw, result)?))
}

/// ECSM of an edge: from the written library, or from the raw results when
/// the pending list leaves it out.
fn edge_ecsm(
    context: &Inputs,
    library: &alcurve::liberty::parse::Group,
    time_unit: f64,
    raw: &RawCell,
    arc: &cells::ArcDesc,
    edge: cells::Sense,
    listed: bool,
) -> Result<ecsm::EdgeEcsm> {
    if listed {
        let (result, tables) = raw_tables(context, raw, arc, edge)?;
        return ecsm::from_waveforms(&result.index_1, &result.index_2, &tables.ecsm, context.header.time_unit.si);
    }
    ecsm::from_library(library, time_unit, &raw.cell, &arc.pin, &arc.related_pin, edge)?
        .with_context(|| "not in the written library, and not listed in signoff/pending".to_string())
}

/// NLDM tables of an edge and the header they were written under: from the
/// written library, or from the raw results under the kit's header when the
/// pending list leaves the edge out.
fn edge_nldm(
    context: &Inputs,
    written: &(&alcurve::data::model::Library, &Reading),
    raw: &RawCell,
    arc: &cells::ArcDesc,
    edge: cells::Sense,
    listed: bool,
) -> Result<(nldm::EdgeNldm, Reading)> {
    if listed {
        let (_, tables) = raw_tables(context, raw, arc, edge)?;
        return Ok((nldm::EdgeNldm { delay: tables.delay, transition: tables.transition }, Reading::of(&context.header)));
    }
    let tables = nldm::from_library(written.0, &raw.cell, &arc.pin, &arc.related_pin, arc.when.as_deref(), edge)?
        .with_context(|| format!("no {} in the written library, and not listed in signoff/pending", nldm::table_name(nldm::Kind::Delay, edge)))?;
    Ok((tables, written.1.clone()))
}

fn check_ecsm_command(context: &Inputs, build: &Path, names: &[String]) -> Result<()> {
    let corner = context.corner.name;
    // files of an earlier run go first, so that a check that stops leaves none
    for name in ["ecsm", "nldm"] {
        let stale = build.join("check").join(format!("{name}_{corner}.csv"));
        if stale.exists() {
            std::fs::remove_file(&stale).with_context(|| format!("{}: cannot remove", stale.display()))?;
        }
    }
    let (library, time_unit) = written_library(build, corner)?;
    let pending_text = std::fs::read_to_string(project::PENDING).context("signoff/pending: cannot read")?;
    let pending: Vec<PendingRow> = project::read_pending(&pending_text)?;
    let listed = |key: &str| pending.iter().any(|r| r.key == key);

    let written = read_library(&library)?;
    let written_header = Reading::from_library(&library).context("the written library's thresholds, derate and time unit")?;
    let written = (&written, &written_header);
    let mut csv = String::from("cell,arc,edge,slew,load,level_v,reference_ps,model_ps,error_ps,bound_ps,listed\n");
    let mut nldm_csv = String::from(nldm::CSV_HEADER);
    let mut failures = Vec::new();
    let mut judged = 0;
    for cell in select_ecsm(&context.cells, names)? {
        if listed(&project::cell_key(&cell.cell, corner)) {
            println!("{}: not characterised, listed in signoff/pending", cell.cell);
            continue;
        }
        let outcome = (|| -> Result<()> {
            let direct = DirectCell::read(&direct_path(build, corner, &cell.cell))?;
            let raw = read_raw(build, corner, &cell.cell)?;
            let direct_levels: Vec<f64> = direct.levels.iter().map(|f| f * direct.vdd).collect();
            for arc in &cell.arcs {
                for edge in &arc.edges {
                    let name = format!("{} {}->{} {}", cell.cell, arc.related_pin, arc.pin, edge.out.name());
                    let is_listed = listed(&project::arc_key(&cell.cell, &arc.name(), edge.out.name()));
                    let judged_edge = (|| -> Result<Vec<String>> {
                        let model = edge_ecsm(context, &library, time_unit, &raw, arc, edge.out, is_listed)?;
                        let mut misses = Vec::new();
                        if let Err(error) = ecsm::monotone(&model, edge.out) {
                            misses.push(format!("{error}"));
                        }
                        let comparisons = ecsm::compare(&model, direct.edge(&arc.name(), edge.out.name())?, &direct_levels)?;
                        for c in &comparisons {
                            csv.push_str(&format!(
                                "{},{},{},{},{},{:.4},{:.4},{:.4},{:.4},{:.4},{}\n",
                                cell.cell,
                                arc.name(),
                                edge.out.name(),
                                c.slew,
                                c.load,
                                c.level,
                                c.reference * 1e12,
                                c.model * 1e12,
                                c.error() * 1e12,
                                ecsm::bound(c.reference) * 1e12,
                                is_listed
                            ));
                        }
                        let worst = ecsm::worst(&comparisons).context("no comparison")?;
                        let figure = format!(
                            "ECSM worst {:.3} ps against a bound of {:.3} ps ({:.2} of it) at slew {} load {} level {:.4} V \
                             (direct {:.2} ps, ECSM {:.2} ps); {} comparisons",
                            worst.error() * 1e12,
                            ecsm::bound(worst.reference) * 1e12,
                            worst.ratio(),
                            worst.slew,
                            worst.load,
                            worst.level,
                            worst.reference * 1e12,
                            worst.model * 1e12,
                            comparisons.len()
                        );
                        if worst.ratio() > 1.0 {
                            misses.push(format!("out of tolerance: {figure}"));
                        }

                        // the NLDM tables at the same points
                        let (tables, header) = edge_nldm(context, &written, &raw, arc, edge.out, is_listed)?;
                        let result = direct.edge(&arc.name(), edge.out.name())?;
                        let nldm_comparisons = nldm::compare(&tables, &header, result, &direct.levels, edge.out)?;
                        let mut shares = Vec::new();
                        for c in &nldm_comparisons {
                            nldm_csv.push_str(&nldm::csv_row(&cell.cell, &arc.name(), edge.out, c, is_listed));
                        }
                        for kind in nldm::KINDS {
                            let table = nldm::table_name(kind, edge.out);
                            let worst = nldm::worst(&nldm_comparisons, kind).with_context(|| format!("{table}: no comparison"))?;
                            let at = format!(
                                "{table} worst {:.2} of the bound at slew {} load {} (direct {:.2} ps, table {:.2} ps, bound {:.3} ps)",
                                worst.ratio(),
                                worst.slew,
                                worst.load,
                                worst.direct * 1e12,
                                worst.table * 1e12,
                                ecsm::bound(worst.direct) * 1e12
                            );
                            if worst.ratio() > 1.0 {
                                misses.push(format!("out of tolerance: {at}"));
                            }
                            shares.push(at);
                        }
                        if misses.is_empty() {
                            println!("{name}: {figure}; {}{}", shares.join("; "), if is_listed { "; passes now, so its pending row can go" } else { "" });
                        }
                        Ok(misses)
                    })();
                    judged += 1;
                    match judged_edge {
                        Ok(misses) if misses.is_empty() => {}
                        Ok(misses) if is_listed => {
                            for miss in misses {
                                println!("{name}: listed in signoff/pending, still {miss}");
                            }
                        }
                        Ok(misses) => failures.extend(misses.into_iter().map(|m| format!("{name}: {m}"))),
                        Err(error) => failures.push(format!("{name}: {error:#}")),
                    }
                }
            }
            Ok(())
        })();
        if let Err(error) = outcome {
            failures.push(format!("{}: {error:#}", cell.cell));
        }
    }
    let csv_path = build.join("check").join(format!("ecsm_{corner}.csv"));
    std::fs::create_dir_all(csv_path.parent().unwrap())?;
    std::fs::write(&csv_path, csv)?;
    println!("comparisons in {}", csv_path.display());
    let nldm_path = build.join("check").join(format!("nldm_{corner}.csv"));
    std::fs::write(&nldm_path, nldm_csv)?;
    println!("NLDM comparisons in {}", nldm_path.display());
    if judged == 0 && failures.is_empty() {
        bail!("alcurve check ecsm: no arc was judged");
    }
    if !failures.is_empty() {
        for failure in &failures {
            println!("FAIL {failure}");
        }
        bail!("alcurve check ecsm: {} misses", failures.len());
    }
    println!("alcurve check ecsm: {judged} edges within the bound");
    Ok(())
}

fn check_tmax_command(context: &Inputs, build: &Path, names: &[String], jobs: Option<usize>) -> Result<()> {
    let netlist = Netlist::open(context)?;
    let corner = context.corner.name;
    let sample: Vec<String> = step::SAMPLE.iter().map(|name| name.to_string()).collect();
    let chosen = select(&context.cells, if names.is_empty() { &sample } else { names })?;

    // half-step decks at each arc's extreme points
    let mut failures = Vec::new();
    let mut runs = Vec::new();
    let mut firsts = Vec::new();
    for cell in chosen.iter().copied() {
        let prepared = (|| -> Result<_> {
            let raw = read_raw(build, corner, &cell.cell)?;
            let grids = cell.arc_grids(&context.header)?;
            let subcircuit = netlist.of(cell)?;
            let mut setup = setup(context, &netlist.settings, &subcircuit.ports);

            // raw results of another deck are not the first run of this one
            let (_, key) = deck::grid_deck(&setup, cell, &grids, &subcircuit.text)?;
            if raw.key != key {
                bail!("raw results made by another netlist, deck or grid (key '{}', today's '{key}'); run alcurve sim", raw.key);
            }

            let named: Vec<(String, _)> = cell.arcs.iter().map(|a| a.name()).zip(grids.iter().cloned()).collect();
            let points = step::extreme_points(&named);
            setup.tmax_scale = step::TMAX_SCALE;
            let deck = deck::deck(&setup, cell, &grids, &Sample::Points(&points))?;
            Ok((raw, points, deck, subcircuit.text))
        })();
        match prepared {
            Ok((raw, points, deck, text)) => {
                let folder = build.join(corner).join("step").join(&cell.cell);
                fresh_folder(&folder, &text)?;
                runs.push((cell, deck, folder));
                firsts.push((raw, points));
            }
            Err(error) => failures.push(format!("{}: {error:#}", cell.cell)),
        }
    }

    // every edge's worst share
    let mut judged = 0;
    for ((half, (raw, points)), (cell, _, _)) in run_decks(context, &runs, jobs.unwrap_or_else(ngspice::default_jobs)).into_iter().zip(&firsts).zip(&runs) {
        let edges: Vec<(String, String)> = cell.arcs.iter().flat_map(|a| a.edges.iter().map(move |e| (a.name(), e.out.name().to_string()))).collect();
        let outcome = half.and_then(|half| {
            let volts = step::levels(raw, &half)?;
            for (grid, half) in step::pairs(raw, &half, &edges)? {
                let listed = points.get(&grid.arc).with_context(|| format!("{}: no points listed", grid.arc))?;
                let comparisons = step::compare(grid, half, listed, &volts)?;
                let (worst, share) = step::worst(&comparisons)?;
                let line = step::line(&cell.cell, half, &worst, share);
                if step::passes(share) {
                    println!("{line}");
                } else {
                    failures.push(format!("{line}: past {}", step::SHARE_LIMIT));
                }
                judged += 1;
            }
            Ok(())
        });
        if let Err(error) = outcome {
            failures.push(format!("{}: {error:#}", cell.cell));
        }
    }
    // playback at half of its own step, at each edge's extreme points,
    // against the rows of alcurve check playback
    let played: Vec<&CellDesc> = chosen.iter().copied().filter(|c| c.ecsm).collect();
    if !played.is_empty() {
        let judged_playback = check_tmax_playback(context, build, played, jobs, &mut failures)?;
        judged += judged_playback;
    }

    if !failures.is_empty() {
        for failure in &failures {
            println!("FAIL {failure}");
        }
        bail!("alcurve check tmax: {} misses", failures.len());
    }
    if judged == 0 {
        bail!("alcurve check tmax: no edge was judged");
    }
    println!("alcurve check tmax: {judged} edges, every share of a tenth of the bound at most {}", step::SHARE_LIMIT);
    Ok(())
}

fn check_tmax_playback(context: &Inputs, build: &Path, cells: Vec<&CellDesc>, jobs: Option<usize>, failures: &mut Vec<String>) -> Result<usize> {
    let corner = context.corner.name;
    let csv_path = build.join("check").join("playback.csv");
    let text = std::fs::read_to_string(&csv_path).with_context(|| format!("{}: no playback rows (run alcurve check playback)", csv_path.display()))?;
    let run_rows = playback::read_csv(&text).with_context(|| csv_path.display().to_string())?;

    let extreme = |slews: &[f64], loads: &[f64], slew: f64, load: f64| {
        let first = same(slew, slews[0]) && same(load, loads[0]);
        let last = same(slew, slews[slews.len() - 1]) && same(load, loads[loads.len() - 1]);
        first || last
    };
    let folder = build.join(corner).join("step").join("playback");
    let (sessions, runs) = playback_runs(context, build, cells, &extreme, step::TMAX_SCALE, &folder)?;

    let mut judged = 0;
    let vdd = context.header.vdd();
    for (outcome, (cell, edges)) in ngspice::run_all(&sessions, jobs.unwrap_or_else(ngspice::default_jobs)).iter().zip(&runs) {
        let compared = outcome
            .result
            .as_ref()
            .map_err(|e| anyhow::anyhow!("{e:#}"))
            .and_then(|_| playback::read_log(&outcome.log, &cell.cell, vdd, edges))
            .and_then(|half| {
                let mut lines = Vec::new();
                for (run, fine, share) in step::playback_worst(&run_rows, &half)? {
                    lines.push((step::playback_line(run, fine, share), share));
                }
                Ok(lines)
            });
        match compared {
            Ok(lines) => {
                for (line, share) in lines {
                    if step::passes(share) {
                        println!("{line}");
                    } else {
                        failures.push(format!("{line}: past {}", step::SHARE_LIMIT));
                    }
                    judged += 1;
                }
            }
            Err(error) => failures.push(format!("{} playback: {error:#}", cell.cell)),
        }
    }
    Ok(judged)
}

fn check_energy_command(context: &Inputs, build: &Path, names: &[String], jobs: Option<usize>) -> Result<()> {
    let netlist = Netlist::open(context)?;
    let corner = context.corner.name;
    let (library, _) = written_library(build, corner)?;
    let energy_unit = alcurve::liberty::header::energy_unit(&library)?;
    let pending_text = std::fs::read_to_string(project::PENDING).context("signoff/pending: cannot read")?;
    let pending: Vec<PendingRow> = project::read_pending(&pending_text)?;
    let vdd = context.header.vdd();
    let cap_unit = context.header.capacitive_load_unit.si;

    let mut runs = Vec::new();
    let mut raws = Vec::new();
    for cell in select(&context.cells, names)? {
        if pending.iter().any(|r| r.key == project::cell_key(&cell.cell, corner)) {
            println!("{}: not characterised, listed in signoff/pending", cell.cell);
            continue;
        }
        let raw = read_raw(build, corner, &cell.cell)?;
        let (part, grids, points) = energy::check_part(cell, &cell.arc_grids(&context.header)?)?;
        let subcircuit = netlist.of(cell)?;
        let mut setup = setup(context, &netlist.settings, &subcircuit.ports);
        setup.window_scale = energy::WINDOW_SCALE;
        let deck = deck::deck(&setup, &part, &grids, &Sample::Points(&points))?;
        let folder = build.join(corner).join("energy").join(&cell.cell);
        fresh_folder(&folder, &subcircuit.text)?;
        runs.push((part, deck, folder));
        raws.push(raw);
    }
    if runs.is_empty() {
        bail!("alcurve check energy: no cell to check");
    }
    let sessions: Vec<Session> = runs
        .iter()
        .map(|(cell, deck, folder)| Session {
            name: cell.cell.clone(),
            folder: folder.clone(),
            deck: deck.text.clone(),
            points: deck.edges.iter().map(|e| e.points.len()).sum(),
        })
        .collect();
    let mut rows = Vec::new();
    let mut failures = Vec::new();
    for ((outcome, (part, deck, _)), raw) in ngspice::run_all(&sessions, jobs.unwrap_or_else(ngspice::default_jobs)).iter().zip(&runs).zip(&raws) {
        let judged = (|| -> Result<Vec<energy::Row>> {
            outcome.result.as_ref().map_err(|e| anyhow::anyhow!("{e:#}"))?;

            // every side state is kept: the check takes the state that the grid run chose
            let levels = ladder::cell_fractions(&context.header, part.ecsm);
            let long = measure::read_log(&outcome.log, &part.cell, corner, vdd, &levels, &deck.edges, &[], &[], &[])?;
            let arc = &part.arcs[0];
            let leakage = power::leakage_lookup(raw);
            let mut cell_rows = Vec::new();
            for edge in &arc.edges {
                let grid = raw
                    .edges
                    .iter()
                    .find(|e| e.arc == arc.name() && e.edge == edge.out.name())
                    .with_context(|| format!("{} {}: no raw results", arc.name(), edge.out.name()))?;

                // every side state runs at the same points
                let points = &deck.edges.iter().find(|e| e.edge == edge.out).context("no run of the edge in the deck")?.points;
                for (slew, load) in points {
                    let grid_point = energy::find_point(grid, *slew, *load)?;
                    let long_point = energy::long_point(&long.edges, grid, *slew, *load)?;
                    let chosen = states::chosen_at(grid, *slew, *load)?;
                    let phases = edge.in_state(chosen)?.init;
                    let capacitance = load * cap_unit;
                    let event_rise = edge.event_sense()? == cells::Sense::Rise;
                    let internal = |point: &alcurve::data::raw::Point| -> Result<f64> {
                        let state = power::state_before(&phases, &point.outputs, vdd);
                        let after = power::state_after(&phases, edge.event_pin(), event_rise, &point.outputs, vdd);
                        power::check_rest(point.rest_current, leakage(&after)?).with_context(|| format!("{} {} slew {slew} load {load}", arc.name(), edge.out.name()))?;
                        power::internal_energy(vdd, capacitance, point, leakage(&state)?)
                    };
                    let (written, terms) = energy::written_sum(&library, energy_unit, &part.cell, edge.event_pin(), arc.when.as_deref(), edge.event_sense()?, *slew, *load, &long_point.outputs, vdd)?;
                    cell_rows.push(energy::Row {
                        name: format!("{} {}->{} {}", part.cell, arc.related_pin, arc.pin, edge.out.name()),
                        slew: *slew,
                        load: *load,
                        grid: internal(grid_point)?,
                        long: internal(long_point)?,
                        written,
                        terms,
                    });
                }
            }
            Ok(cell_rows)
        })();
        match judged {
            Ok(cell_rows) => rows.extend(cell_rows),
            Err(error) => failures.push(format!("{}: {error:#}", part.cell)),
        }
    }
    let csv_path = build.join("check").join(format!("energy_{corner}.csv"));
    std::fs::create_dir_all(csv_path.parent().unwrap())?;
    std::fs::write(&csv_path, energy::csv(&rows))?;
    for row in &rows {
        let misses = row.misses();
        if misses.is_empty() {
            println!("{}", row.line());
        }
        failures.extend(misses);
    }
    println!("rows in {}", csv_path.display());
    if !failures.is_empty() {
        for failure in &failures {
            println!("FAIL {failure}");
        }
        bail!("alcurve check energy: {} misses", failures.len());
    }
    println!("alcurve check energy: {} points within {:.0} fJ", rows.len(), energy::BOUND_JOULES * 1e15);
    Ok(())
}

fn run(cli: &Cli) -> Result<()> {
    // histo and verilog read the build folder only, not the kit
    if let Command::Histo { report, run } = &cli.command {
        let corner = kit::corner(&cli.corner)?;
        return histo::command(&cli.build, corner.name, report.as_deref().zip(run.as_deref()));
    }
    if let Command::Verilog = &cli.command {
        let corner = kit::corner(&cli.corner)?;
        return alcurve::writers::verilog::command(&cli.build, corner.name);
    }
    // extract reads the kit's layouts and SPICE, not its Liberty
    if let Command::Extract { cell } = &cli.command {
        let kit = Kit::from_env()?;
        let cells = cells::load_all(Path::new("cells"))?;
        let chosen: Vec<&str> = select(&cells, cell)?.iter().map(|c| c.cell.as_str()).collect();
        if chosen.is_empty() {
            bail!("cells/: no cell description");
        }
        return extract::command(&kit, Path::new(extract::SCRIPT), &cli.build, &chosen);
    }
    if let Command::Compare { old, new, report, run } = &cli.command {
        return alcurve::proofs::compare::command(old, new, report.as_deref().zip(run.as_deref()));
    }
    // sdf reads the written library, the netlist and the SDC only
    if let Command::Sdf { netlist, sdc, out, liberty } = &cli.command {
        let corner = kit::corner(&cli.corner)?;
        let library = liberty.clone().unwrap_or_else(|| cli.build.join("lib").join(corner.name).join(format!("alcurve_{}.lib", corner.name)));
        let netlist = netlist.clone().unwrap_or_else(|| cli.build.join("counter").join("counter_mapped.v"));
        let out = out.clone().unwrap_or_else(|| cli.build.join("counter").join("counter.sdf"));
        return alcurve::writers::sdf::command(&library, &netlist, sdc, &out);
    }
    if let Command::Check { what: CheckCommand::Sta { netlist, top, sdf, sdc, out } } = &cli.command {
        let files = StaFiles { netlist: netlist.as_deref(), top: top.as_deref(), sdf: sdf.as_deref(), sdc, out: out.as_deref() };
        return check_sta_command(&cli.build, &cli.corner, &files);
    }
    if let Command::Check { what: CheckCommand::Icarus { sdf, out } } = &cli.command {
        let counter = cli.build.join("counter");
        let inputs = alcurve::proofs::icarus::Inputs {
            netlist: counter.join("counter_mapped.v"),
            models: cli.build.join("verilog"),
            sdf: sdf.clone().unwrap_or_else(|| counter.join("counter.sdf")),
            rtl: PathBuf::from("tests/cases/counter.v"),
            bench: PathBuf::from("tests/cases/counter_tb.v"),
            probe: PathBuf::from("tests/cases/counter_sdf_probe.v"),
            out: out.clone().unwrap_or_else(|| counter.join("icarus")),
        };
        return alcurve::proofs::icarus::command(&inputs);
    }
    let context = load(&cli.corner, cli.netlist.as_deref())?;
    match &cli.command {
        Command::Header => header_command(&context),
        Command::Sim { cell, jobs, force } => sim_command(&context, &cli.build, cell, *jobs, *force),
        Command::Lib => lib_command(&context, &cli.build),
        Command::Sample { cell, run } => sample_command(&context, &cli.build, cell, run),
        Command::Rc => rc::command(&context.kit, context.corner, &context.header, &cli.build),
        Command::Direct { cell, jobs, force } => direct_command(&context, &cli.build, cell, *jobs, *force),
        Command::Refine { cell, jobs } => refine_command(&context, &cli.build, cell, *jobs),
        Command::Check { what: CheckCommand::Ecsm { cell } } => check_ecsm_command(&context, &cli.build, cell),
        Command::Check { what: CheckCommand::Playback { cell, jobs } } => check_playback_command(&context, &cli.build, cell, *jobs),
        Command::Check { what: CheckCommand::Tmax { cell, jobs } } => check_tmax_command(&context, &cli.build, cell, *jobs),
        Command::Check { what: CheckCommand::Energy { cell, jobs } } => check_energy_command(&context, &cli.build, cell, *jobs),
        Command::Check { what: CheckCommand::Paths { netlist, sdf, sdc, out } } => {
            check_paths_command(&context, &cli.build, netlist.as_deref(), sdf.as_deref(), sdc, out.as_deref())
        }
        Command::Check { what: CheckCommand::Power { netlist, sdf, sdc, out } } => {
            alcurve::proofs::power::check(&context.kit, context.source, context.corner, &context.header, &cli.build, netlist.as_deref(), sdf.as_deref(), sdc, out.as_deref())
        }
        Command::Datasheet { run, out } => datasheet_command(&context, &cli.build, run.as_deref(), out.as_deref()),
        Command::Extract { .. } => unreachable!("extract runs before the Liberty is read"),
        Command::Histo { .. } => unreachable!("histo runs before the kit is loaded"),
        Command::Compare { .. } => unreachable!("compare runs before the kit is loaded"),
        Command::Sdf { .. } => unreachable!("sdf runs before the kit is loaded"),
        Command::Check { what: CheckCommand::Sta { .. } } => unreachable!("check sta runs before the kit is loaded"),
        Command::Check { what: CheckCommand::Icarus { .. } } => unreachable!("check icarus runs before the kit is loaded"),
        Command::Verilog => unreachable!("verilog runs before the kit is loaded"),
    }
}

/// What `alcurve check sta` was given on its command line.
struct StaFiles<'a> {
    netlist: Option<&'a Path>,
    top: Option<&'a str>,
    sdf: Option<&'a Path>,
    sdc: &'a Path,
    out: Option<&'a Path>,
}

/// OpenSTA on the written library, its samples, a mapped netlist and its SDF.
fn check_sta_command(build: &Path, corner: &str, files: &StaFiles) -> Result<()> {
    let corner = kit::corner(corner)?.name;
    let netlist = files.netlist.map_or_else(|| build.join("counter").join("counter_mapped.v"), Path::to_path_buf);
    let top = match files.top {
        Some(top) => top.to_string(),
        None => alcurve::data::netlist::Netlist::read(&netlist).context("the top module (--top names it where the netlist cannot be read)")?.module,
    };
    let mut samples = Vec::new();
    for entry in std::fs::read_dir("docs/samples").context("docs/samples: cannot read")? {
        let path = entry?.path();
        if path.extension().is_some_and(|e| e == "lib") {
            samples.push(path);
        }
    }
    samples.sort();
    let inputs = alcurve::proofs::sta::Inputs {
        library: build.join("lib").join(corner).join(format!("alcurve_{corner}.lib")),
        samples,
        netlist,
        top,
        sdf: files.sdf.map_or_else(|| build.join("counter").join("counter.sdf"), Path::to_path_buf),
        sdc: files.sdc.to_path_buf(),
        scripts: PathBuf::from("sta"),
        out: files.out.map_or_else(|| build.join("check"), Path::to_path_buf),
    };
    alcurve::proofs::sta::command(&inputs)
}

/// The counter in ngspice on the characterised netlists, against OpenSTA.
fn check_paths_command(context: &Inputs, build: &Path, netlist: Option<&Path>, sdf: Option<&Path>, sdc: &Path, out: Option<&Path>) -> Result<()> {
    let corner = context.corner.name;
    let spice = Netlist::open(context)?;
    let netlist_path = netlist.map_or_else(|| build.join("counter").join("counter_mapped.v"), Path::to_path_buf);
    let mapped = alcurve::data::netlist::Netlist::read(&netlist_path)?;
    let mut subcircuits = std::collections::BTreeMap::new();
    for instance in &mapped.instances {
        if !subcircuits.contains_key(&instance.cell) {
            subcircuits.insert(instance.cell.clone(), spice.settings.subcircuit(&instance.cell)?);
        }
    }
    let inputs = alcurve::proofs::paths::Inputs {
        library: build.join("lib").join(corner).join(format!("alcurve_{corner}.lib")),
        netlist: netlist_path,
        sdc: sdc.to_path_buf(),
        sdf: sdf.map_or_else(|| build.join("counter").join("counter.sdf"), Path::to_path_buf),
        scripts: PathBuf::from("sta"),
        run: build.join(corner).join("paths"),
        out: out.map_or_else(|| build.join("check"), Path::to_path_buf),
        setup: alcurve::simulation::design::DesignSetup {
            header: &context.header,
            models: context.kit.models().display().to_string(),
            section: context.corner.section.to_string(),
            netlist: "netlist.sp".to_string(),
            scale: spice.settings.scale.clone(),
            options: spice.settings.options.clone(),
        },
        subcircuits,
    };
    alcurve::proofs::paths::command(&inputs)
}

/// The written library, parsed, and its time unit in seconds.
fn written_library(build: &Path, corner: &str) -> Result<(alcurve::liberty::parse::Group, f64)> {
    let lib_path = build.join("lib").join(corner).join(format!("alcurve_{corner}.lib"));
    let text = std::fs::read_to_string(&lib_path).with_context(|| format!("{}: no library (run alcurve lib)", lib_path.display()))?;
    let library = parse_liberty(&text).with_context(|| lib_path.display().to_string())?;
    let time_unit = alcurve::liberty::header::time_unit(&library).with_context(|| lib_path.display().to_string())?.si;
    Ok((library, time_unit))
}

/// A pin's capacitance in the written library, in library units.
fn written_capacitance(library: &alcurve::liberty::parse::Group, cell: &str, pin: &str) -> Result<f64> {
    let pin_group = library.cell_pin(cell, pin).context("the written library")?;
    let text = pin_group.simple("capacitance").with_context(|| format!("{cell} {pin}: no capacitance"))?;
    text.parse().with_context(|| format!("{cell} {pin}: capacitance '{text}'"))
}

/// Playback sessions of the cells given, each edge at the grid points that
/// `keep` accepts, at playback's step scale and every TMAX times
/// `tmax_scale`, into FOLDER/CELL. The pending list's cells and arcs are
/// left out.
fn playback_runs<'a>(
    context: &Inputs,
    build: &Path,
    cells: Vec<&'a CellDesc>,
    keep: &dyn Fn(&[f64], &[f64], f64, f64) -> bool,
    tmax_scale: f64,
    folder: &Path,
) -> Result<(Vec<Session>, Vec<(&'a CellDesc, Vec<PlaybackEdge>)>)> {
    let netlist = Netlist::open(context)?;
    let corner = context.corner.name;
    let (library, time_unit) = written_library(build, corner)?;
    let pending_text = std::fs::read_to_string(project::PENDING).context("signoff/pending: cannot read")?;
    let pending: Vec<PendingRow> = project::read_pending(&pending_text)?;
    let listed = |key: &str| pending.iter().any(|r| r.key == key);
    let buffer_load = written_capacitance(&library, playback::BUFFER, "A")?;
    let buffer = netlist.settings.subcircuit(playback::BUFFER)?;
    let receiver = netlist.settings.subcircuit(playback::RECEIVER)?;
    let vdd = context.header.vdd();
    let cap_unit = context.header.capacitive_load_unit.si;

    let mut runs = Vec::new();
    let mut sessions = Vec::new();
    for cell in cells {
        if listed(&project::cell_key(&cell.cell, corner)) {
            println!("{}: not characterised, listed in signoff/pending", cell.cell);
            continue;
        }
        let raw = read_raw(build, corner, &cell.cell)?;
        let mut edges = Vec::new();
        for arc in &cell.arcs {
            for edge in &arc.edges {
                let name = format!("{} {}->{} {}", cell.cell, arc.related_pin, arc.pin, edge.out.name());
                if listed(&project::arc_key(&cell.cell, &arc.name(), edge.out.name())) {
                    println!("{name}: left out of the library, listed in signoff/pending");
                    continue;
                }
                let ecsm = ecsm::from_library(&library, time_unit, &cell.cell, &arc.pin, &arc.related_pin, edge.out)?
                    .with_context(|| format!("{name}: no ECSM in the written library"))?;
                let mut points = playback::edge_points(&ecsm, edge.out, vdd, cap_unit, buffer_load).with_context(|| name.clone())?;
                points.retain(|p| keep(&ecsm.index_1, &ecsm.index_2, p.slew, p.load));

                // the transistor path in the side state characterised at each point
                let result = raw
                    .edges
                    .iter()
                    .find(|e| e.arc == arc.name() && e.edge == edge.out.name())
                    .with_context(|| format!("{name}: no raw results"))?;
                for point in &mut points {
                    point.state = states::chosen_at(result, point.slew, point.load).with_context(|| name.clone())?;
                }
                edges.push(PlaybackEdge {
                    arc: arc.name(),
                    pin: arc.pin.clone(),
                    related_pin: arc.related_pin.clone(),
                    edge: edge.out,
                    desc: edge.clone(),
                    points,
                });
            }
        }
        let subcircuit = netlist.of(cell)?;
        let mut setup = setup(context, &netlist.settings, &subcircuit.ports);
        setup.step_scale = playback::STEP_SCALE;
        setup.tmax_scale = tmax_scale;
        let deck = playback::deck(&setup, cell, &edges, &buffer, &receiver)?;

        // the cell, buf_2 and the receiving flop, each once
        let mut text = subcircuit.text.clone();
        for other in [&buffer, &receiver] {
            if other.name != cell.cell {
                text.push_str(&other.text);
            }
        }
        let cell_folder = folder.join(&cell.cell);
        fresh_folder(&cell_folder, &text)?;
        let points = edges.iter().map(|e| e.points.len()).sum();
        sessions.push(ngspice::Session { name: cell.cell.clone(), folder: cell_folder, deck, points });
        runs.push((cell, edges));
    }
    Ok((sessions, runs))
}

fn check_playback_command(context: &Inputs, build: &Path, names: &[String], jobs: Option<usize>) -> Result<()> {
    let corner = context.corner.name;
    let vdd = context.header.vdd();
    let folder = build.join(corner).join("playback").join("run");
    let every = |_: &[f64], _: &[f64], _: f64, _: f64| true;
    let (sessions, runs) = playback_runs(context, build, select_ecsm(&context.cells, names)?, &every, 1.0, &folder)?;
    if runs.is_empty() {
        bail!("alcurve check playback: no cell to play back");
    }

    let mut rows = Vec::new();
    let mut failures = Vec::new();
    for (outcome, (cell, edges)) in ngspice::run_all(&sessions, jobs.unwrap_or_else(ngspice::default_jobs)).iter().zip(&runs) {
        let read = outcome.result.as_ref().map_err(|e| anyhow::anyhow!("{e:#}")).and_then(|_| playback::read_log(&outcome.log, &cell.cell, vdd, edges));
        match read {
            Ok(cell_rows) => rows.extend(cell_rows),
            Err(error) => failures.push(format!("{}: {error:#}", cell.cell)),
        }
    }
    let csv_path = build.join("check").join("playback.csv");
    std::fs::create_dir_all(csv_path.parent().unwrap())?;
    std::fs::write(&csv_path, playback::csv(&rows))?;

    for worst in playback::worst_by_edge(&rows) {
        let edge_rows: Vec<_> = rows.iter().filter(|r| r.edge_name() == worst.edge_name()).collect();
        let alone: Vec<String> = edge_rows.iter().filter(|r| r.alone).map(|r| format!("{}/{}", r.slew, r.load)).collect();
        let misses = edge_rows.iter().filter(|r| r.misses()).count();
        let line = format!(
            "{}: worst {:+.2} % of the transistor path at slew {} load {} (transistor {:.1} ps, played back {:.1} ps; buf_2 stage {:.1} against {:.1} ps){}; {} points{}",
            worst.edge_name(),
            worst.error() * 100.0,
            worst.slew,
            worst.load,
            worst.transistor * 1e12,
            worst.playback * 1e12,
            worst.stage_transistor * 1e12,
            worst.stage_playback * 1e12,
            if worst.alone { ", buf_2 alone" } else { "" },
            edge_rows.len(),
            if alone.is_empty() { String::new() } else { format!(", buf_2 alone at {}", alone.join(" ")) }
        );
        if misses > 0 {
            failures.push(format!("{line}; {misses} points beyond {:.0} %", playback::BOUND_SHARE * 100.0));
        } else {
            println!("{line}");
        }
    }
    println!("rows in {}", csv_path.display());
    if !failures.is_empty() {
        for failure in &failures {
            println!("FAIL {failure}");
        }
        bail!("alcurve check playback: {} failures", failures.len());
    }
    println!("alcurve check playback: {} edges, {} points within {:.0} %", playback::worst_by_edge(&rows).len(), rows.len(), playback::BOUND_SHARE * 100.0);
    Ok(())
}

fn main() {
    let cli = Cli::parse();
    if let Err(error) = run(&cli) {
        eprintln!("alcurve: {error:#}");
        std::process::exit(1);
    }
}
