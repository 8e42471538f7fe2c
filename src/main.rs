// ---------------------------------------------------------------------------
// main.rs: alcurve command line
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};

use alcurve::assemble;
use alcurve::cells::{self, CellDesc};
use alcurve::deck::{self, Setup};
use alcurve::kit::{self, Kit};
use alcurve::ladder;
use alcurve::liberty::header::Header;
use alcurve::liberty::write::write_library;
use alcurve::measure::{self, RawCell};
use alcurve::ngspice::{self, Session};
use alcurve::project::{self, Settings};

#[derive(Parser)]
#[command(name = "alcurve", about = "Characterises sky130_fd_sc_hd cells with ngspice")]
struct Cli {
    /// build folder
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    /// kit corner
    #[arg(long, default_value = "tt", global = true)]
    corner: String,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Print what the method takes from the kit's Liberty header
    Header,
    /// Simulate cells, one ngspice session a cell, into BUILD/CORNER/raw/
    Sim {
        /// cells by full or short name (default: every cells/*.toml)
        #[arg(long)]
        cell: Vec<String>,
        /// sessions at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Write BUILD/lib/CORNER/alcurve_CORNER.lib from the raw results
    Lib,
}

struct Inputs {
    kit: Kit,
    corner: &'static kit::Corner,
    header: Header,
    cells: Vec<CellDesc>,
}

fn load(corner: &str) -> Result<Inputs> {
    let kit = Kit::from_env()?;
    let corner = kit::corner(corner)?;
    let header = Header::from_file(&kit.liberty(corner))?;
    let cells = cells::load_all(Path::new("cells"))?;
    if cells.is_empty() {
        bail!("cells/: no cell description");
    }
    Ok(Inputs { kit, corner, header, cells })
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

fn raw_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join(corner).join("raw").join(format!("{cell}.json"))
}

fn sim_command(context: &Inputs, build: &Path, names: &[String], jobs: Option<usize>) -> Result<()> {
    let settings = Settings::read(Path::new("."), &context.kit)?;
    let netlist_text = kit::read(&settings.netlist)?;
    let origin = settings.netlist.display().to_string();
    let chosen = select(&context.cells, names)?;

    let mut sessions = Vec::new();
    let mut decks = Vec::new();
    for cell in &chosen {
        let folder = ngspice::folder(build, context.corner.name, &cell.cell);
        if folder.exists() {
            std::fs::remove_dir_all(&folder).with_context(|| format!("{}: cannot empty", folder.display()))?;
        }
        std::fs::create_dir_all(&folder).with_context(|| format!("{}: cannot make", folder.display()))?;
        let subcircuit = kit::subcircuit(&netlist_text, &cell.cell, &origin)?;
        std::fs::write(folder.join("netlist.sp"), &subcircuit.text)?;
        let setup = Setup {
            header: &context.header,
            models: context.kit.models().display().to_string(),
            section: context.corner.section.to_string(),
            netlist: "netlist.sp".to_string(),
            scale: settings.scale.clone(),
            options: settings.options.clone(),
            ports: subcircuit.ports.clone(),
        };
        let deck = deck::cell_deck(&setup, cell, &context.header.grids)?;
        let points = deck.edges.iter().map(|e| e.index_1.len() * e.index_2.len()).sum::<usize>() + deck.pincaps.len();
        eprintln!("{}: {points} points", cell.cell);
        sessions.push(Session { name: cell.cell.clone(), folder, deck: deck.text.clone(), points });
        decks.push(deck);
    }

    let jobs = jobs.unwrap_or_else(ngspice::default_jobs);
    let outcomes = ngspice::run_all(&sessions, jobs);
    let levels = ladder::fractions(&context.header);
    let mut failures = Vec::new();
    for ((outcome, deck), cell) in outcomes.iter().zip(&decks).zip(&chosen) {
        let raw = outcome.result.as_ref().map_err(|e| anyhow::anyhow!("{e:#}")).and_then(|_| {
            measure::read_log(
                &outcome.log,
                &cell.cell,
                context.corner.name,
                context.header.vdd(),
                &levels,
                &deck.edges,
                &deck.pincaps,
            )
        });
        match raw {
            Ok(raw) => {
                let path = raw_path(build, context.corner.name, &cell.cell);
                std::fs::create_dir_all(path.parent().unwrap())?;
                std::fs::write(&path, serde_json::to_string_pretty(&raw)?)?;
                eprintln!("{}: raw results in {}", cell.cell, path.display());
            }
            Err(error) => failures.push(format!("{}: {error:#}", outcome.name)),
        }
    }
    if !failures.is_empty() {
        for failure in &failures {
            eprintln!("FAIL {failure}");
        }
        bail!("alcurve sim: {} of {} cells failed", failures.len(), chosen.len());
    }
    Ok(())
}

fn lib_command(context: &Inputs, build: &Path) -> Result<()> {
    let pending_text = std::fs::read_to_string(project::PENDING).context("signoff/pending: cannot read")?;
    let pending = project::read_pending(&pending_text)?;
    let corner = context.corner.name;
    let lef_text = kit::read(&context.kit.lef())?;
    let lef_origin = context.kit.lef().display().to_string();
    let raw = |desc: &CellDesc| -> Result<RawCell> {
        let path = raw_path(build, corner, &desc.cell);
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("{}: no raw results (run alcurve sim)", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("{}: garbled", path.display()))
    };
    let area = |desc: &CellDesc| kit::lef_area(&lef_text, &desc.cell, &lef_origin);
    let library = assemble::library(&context.header, corner, &context.cells, &pending, &raw, &area)?;

    let text = write_library(&context.header, &library);
    let path = build.join("lib").join(corner).join(format!("alcurve_{corner}.lib"));
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, text)?;
    eprintln!("{}: {} cells", path.display(), library.cells.len());
    Ok(())
}

fn main() {
    let cli = Cli::parse();
    let result = load(&cli.corner).and_then(|context| match &cli.command {
        Command::Header => header_command(&context),
        Command::Sim { cell, jobs } => sim_command(&context, &cli.build, cell, *jobs),
        Command::Lib => lib_command(&context, &cli.build),
    });
    if let Err(error) = result {
        eprintln!("alcurve: {error:#}");
        std::process::exit(1);
    }
}
