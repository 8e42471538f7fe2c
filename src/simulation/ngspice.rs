// ---------------------------------------------------------------------------
// ngspice.rs: ngspice sessions, one a cell, on a pool of workers
// ---------------------------------------------------------------------------

use std::io::{BufRead, BufReader};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{Context, Result, bail};

/// One session: a deck in its own folder, and the number of echoed points it
/// should print, for the progress line.
pub struct Session {
    pub name: String,
    pub folder: PathBuf,
    pub deck: String,
    pub points: usize,
}

pub struct Outcome {
    pub name: String,
    pub log: String,
    pub result: Result<()>,
}

/// Runs `ngspice -b deck.sp` in the session's folder; the log is stdout and
/// stderr merged, kept as deck.log.
pub fn run_session(session: &Session) -> Result<String> {
    std::fs::create_dir_all(&session.folder)
        .with_context(|| format!("{}: cannot make the run folder", session.folder.display()))?;
    let deck = session.folder.join("deck.sp");
    std::fs::write(&deck, &session.deck).with_context(|| format!("{}: cannot write", deck.display()))?;

    // stderr joins stdout so that error lines stay next to their point
    let mut child = Command::new("sh")
        .arg("-c")
        .arg("exec stdbuf -oL -eL ngspice -b deck.sp 2>&1")
        .current_dir(&session.folder)
        // no user's .spiceinit: HOME is the run folder
        .env("HOME", &session.folder)
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .spawn()
        .context("cannot start ngspice")?;
    let stdout = child.stdout.take().context("ngspice: no output pipe")?;
    let mut log = String::new();
    let mut done = 0usize;
    let step = (session.points / 10).max(1);
    for line in BufReader::new(stdout).lines() {
        let line = line.context("ngspice: unreadable output")?;
        if ["POINT ", "PINCAP ", "LEAKAGE ", "PLAYBACK ", "INPUT "].iter().any(|tag| line.starts_with(tag)) {
            done += 1;
            if done.is_multiple_of(step) || done == session.points {
                eprintln!("  {}: {done}/{} points", session.name, session.points);
            }
        }
        log.push_str(&line);
        log.push('\n');
    }
    let status = child.wait().context("ngspice: lost the process")?;
    std::fs::write(session.folder.join("deck.log"), &log)
        .with_context(|| format!("{}: cannot write deck.log", session.folder.display()))?;
    if !status.success() {
        bail!("{}: ngspice exited with {status}", session.name);
    }
    Ok(log)
}

/// Sessions by their weight, most first; equal weights keep their order.
pub fn start_order(weights: &[usize]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..weights.len()).collect();
    order.sort_by_key(|k| std::cmp::Reverse(weights[*k]));
    order
}

/// Instances (M and X lines) in a netlist's text.
pub fn device_count(netlist: &str) -> usize {
    netlist
        .lines()
        .filter(|line| matches!(line.trim_start().chars().next(), Some('m' | 'M' | 'x' | 'X')))
        .count()
}

// A session's run time grows with the devices that each point solves as
// much as with the count of points, so it is weighed by points times the
// instances of the netlist in its folder.
fn weight(session: &Session) -> usize {
    let devices = std::fs::read_to_string(session.folder.join("netlist.sp")).map_or(1, |text| device_count(&text));
    session.points.max(1) * devices.max(1)
}

/// Runs every session on at most `jobs` workers, the heaviest first so that
/// it does not finish last alone; the outcomes come back in the sessions' order.
pub fn run_all(sessions: &[Session], jobs: usize) -> Vec<Outcome> {
    let order = start_order(&sessions.iter().map(weight).collect::<Vec<_>>());
    let next = AtomicUsize::new(0);
    let outcomes: Mutex<Vec<Option<Outcome>>> = Mutex::new((0..sessions.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1).min(sessions.len().max(1)) {
            scope.spawn(|| loop {
                let Some(&index) = order.get(next.fetch_add(1, Ordering::SeqCst)) else { break };
                let session = &sessions[index];
                let outcome = match run_session(session) {
                    Ok(log) => Outcome { name: session.name.clone(), log, result: Ok(()) },
                    Err(error) => Outcome { name: session.name.clone(), log: String::new(), result: Err(error) },
                };
                eprintln!("{}: {}", session.name, if outcome.result.is_ok() { "finished" } else { "failed" });
                outcomes.lock().unwrap()[index] = Some(outcome);
            });
        }
    });
    outcomes.into_inner().unwrap().into_iter().map(|o| o.expect("every session ran")).collect()
}

pub fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

pub fn folder(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join(corner).join("run").join(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_longest_session_starts_first_in_either_order() {
        assert_eq!(start_order(&[99, 397, 199]), [1, 2, 0]);
        assert_eq!(start_order(&[397, 199, 99]), [0, 1, 2]);
        assert_eq!(start_order(&[99, 199, 397]), [2, 1, 0]);

        // equal counts keep their order
        assert_eq!(start_order(&[199, 397, 199]), [1, 0, 2]);
        assert!(start_order(&[]).is_empty());
    }

    #[test]
    fn devices_are_the_instance_lines() {
        let text = ".subckt c A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
                    + ad=0 as=0\n  M1 Y A VPWR VPWR pmos\n* X2 a comment\nc1 Y 0 1f\n.ends\n";
        assert_eq!(device_count(text), 2);
        assert_eq!(device_count(""), 0);
    }

    #[test]
    fn a_session_weighs_points_times_devices() {
        let folder = std::env::temp_dir().join(format!("alcurve-weight-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("netlist.sp"), "X0 a b c d n\nX1 a b c d p\nX2 a b c d n\n").unwrap();
        let session = |points| Session { name: "c".into(), folder: folder.clone(), deck: String::new(), points };
        assert_eq!(weight(&session(10)), 30);
        assert_eq!(weight(&session(0)), 3);
        let missing = Session { name: "c".into(), folder: folder.join("absent"), deck: String::new(), points: 10 };
        assert_eq!(weight(&missing), 10);
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
