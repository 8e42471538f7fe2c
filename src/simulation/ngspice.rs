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

/// Sessions by the number of points, most first; equal counts keep their order.
pub fn start_order(points: &[usize]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..points.len()).collect();
    order.sort_by_key(|k| std::cmp::Reverse(points[*k]));
    order
}

/// Runs every session on at most `jobs` workers, the longest first so that it
/// does not finish last alone; the outcomes come back in the sessions' order.
pub fn run_all(sessions: &[Session], jobs: usize) -> Vec<Outcome> {
    let order = start_order(&sessions.iter().map(|s| s.points).collect::<Vec<_>>());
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
}
